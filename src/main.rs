mod chart;
mod extraction;
mod kit;
mod files;
mod layout;
mod model;
#[cfg(test)]
mod model_bench;
mod netlist;
mod nsga;
mod pelgrom;
mod report;
mod size;
mod sizing;
mod spice;
mod sweep;
mod table;
mod wiring;

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "temvc", version, about = "Sizing tool and device-array compiler for the folded voltage-combiner biased OTA")]
struct Cli {
    /// Folder that holds one subfolder per kit
    #[arg(long, global = true, default_value = "kits")]
    kits: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Draw the device arrays of one kit as GDS, one cell per file, with their LEF
    Tile {
        #[arg(long)]
        kit: String,
        /// Default: designs/KIT/sizing.toml
        #[arg(long)]
        sizing: Option<PathBuf>,
        /// Default: build/gds/KIT
        #[arg(long)]
        out: Option<PathBuf>,
        /// Default: build/lef/KIT
        #[arg(long)]
        lef_out: Option<PathBuf>,
        /// Rows and columns of the top cell `ota`, drawn when given
        #[arg(long)]
        floorplan: Option<PathBuf>,
    },
    /// Sweep every device at every corner with ngspice into gm/ID tables
    Tables {
        #[arg(long)]
        kit: String,
        /// Only these devices (repeatable); default: every device of the kit
        #[arg(long)]
        device: Vec<String>,
        /// Only these corners (repeatable); default: every corner of the limits file
        #[arg(long)]
        corner: Vec<String>,
        /// Default: signoff/ota_KIT.limits.toml
        #[arg(long)]
        limits: Option<PathBuf>,
        #[arg(long, default_value = "tables/sweep.spice")]
        deck: PathBuf,
        /// Default: build/tables/KIT
        #[arg(long)]
        out: Option<PathBuf>,
        /// Only the table of this file stem (DEVICE_CORNER), as make names it
        #[arg(long)]
        only: Option<String>,
        /// Print the table files that the selection would write, and nothing else
        #[arg(long)]
        list: bool,
    },
    /// Measure the Pelgrom coefficients of every device from the kit's mismatch models
    Pelgrom {
        #[arg(long)]
        kit: String,
        #[arg(long, default_value_t = 1)]
        seed: u64,
        /// Default: build/tables/KIT
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Solve the amplifier's operating point from the tables and print every figure at every corner
    Model {
        #[arg(long)]
        kit: String,
        /// Default: designs/KIT/sizing.toml
        #[arg(long)]
        sizing: Option<PathBuf>,
        /// Only these corners (repeatable); default: every corner of the limits file
        #[arg(long)]
        corner: Vec<String>,
        /// Default: signoff/ota_KIT.limits.toml
        #[arg(long)]
        limits: Option<PathBuf>,
        /// Default: build/tables/KIT
        #[arg(long)]
        tables: Option<PathBuf>,
        /// Print row,corner,value lines of every modelled row instead of the table
        #[arg(long)]
        csv: bool,
        /// Wiring at the nodes: none, rows (the drawn rows) or top (the rows and the top cell's
        /// columns)
        #[arg(long, default_value = "none")]
        wiring: String,
        /// Default: designs/KIT/floorplan.toml
        #[arg(long)]
        floorplan: Option<PathBuf>,
        /// Read the tables at this supply instead of each corner's own, V
        #[arg(long)]
        vdd: Option<f64>,
    },
    /// Each net's estimated wiring capacitance in the drawn rows and the top cell's columns
    Wiring {
        #[arg(long)]
        kit: String,
        /// Default: designs/KIT/sizing.toml
        #[arg(long)]
        sizing: Option<PathBuf>,
        /// Default: designs/KIT/floorplan.toml
        #[arg(long)]
        floorplan: Option<PathBuf>,
        /// Print net,cell,cap_ff lines instead of the table
        #[arg(long)]
        csv: bool,
        /// Print part,net,other,cap_ff lines: a net's capacitance to each other net and to the
        /// substrate, summed over the rows and in the top cell's columns
        #[arg(long)]
        pairs: bool,
        /// Draw with this kit's rules and capacitances (a kit without rules yet, drawn as another)
        #[arg(long)]
        drawn_as: Option<String>,
    },
    /// Search the sizings with NSGA-II and write the front and the chosen sizing
    Size {
        #[arg(long)]
        kit: String,
        /// Default: designs/KIT/search.toml
        #[arg(long)]
        search: Option<PathBuf>,
        /// Default: signoff/ota_KIT.limits.toml
        #[arg(long)]
        limits: Option<PathBuf>,
        /// Default: build/tables/KIT
        #[arg(long)]
        tables: Option<PathBuf>,
        /// Default: build/size/KIT
        #[arg(long)]
        out: Option<PathBuf>,
        /// Threads for the evaluations; the result does not depend on it. Default: the cores
        #[arg(long)]
        threads: Option<usize>,
    },
    /// Time the search of a search file on one thread: ms a candidate and candidates a second
    BenchSize {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        search: PathBuf,
        /// Default: signoff/ota_KIT.limits.toml
        #[arg(long)]
        limits: Option<PathBuf>,
        /// Default: build/tables/KIT
        #[arg(long)]
        tables: Option<PathBuf>,
        /// Runs of the whole search; the median is printed
        #[arg(long, default_value_t = 3)]
        repeats: usize,
    },
    /// Write the amplifier's subcircuit and its benches from a sizing
    Netlist {
        #[arg(long)]
        kit: String,
        /// Default: designs/KIT/sizing.toml
        #[arg(long)]
        sizing: Option<PathBuf>,
        /// Default: designs/KIT/ota.spice
        #[arg(long)]
        out: Option<PathBuf>,
        /// Default: benches/KIT
        #[arg(long)]
        benches: Option<PathBuf>,
        /// When given, the subcircuit places the floorplan's rows (with a CDL beside it)
        #[arg(long)]
        floorplan: Option<PathBuf>,
    },
    /// Signoff's figures of one kit, a line a spec row with its worst figure and where it was taken
    Report {
        #[arg(long)]
        kit: String,
        /// Default: build/signoff/ota_KIT/spec/values.csv
        #[arg(long)]
        values: Option<PathBuf>,
        /// Default: signoff/ota_KIT.limits.toml
        #[arg(long)]
        limits: Option<PathBuf>,
        /// The signoff configuration, for its own rows; default: signoff/ota_KIT.toml
        #[arg(long)]
        config: Option<PathBuf>,
        /// Write the report here as Markdown; default: print it
        #[arg(long)]
        out: Option<PathBuf>,
        /// The run that made the figures, for the report's header
        #[arg(long, default_value = "a signoff run")]
        run: String,
    },
    /// Each spec row's worst figure on the schematic beside its worst after extraction, and the
    /// wiring capacitance of the paired nets
    Extraction {
        #[arg(long)]
        kit: String,
        /// signoff's values.csv of a run on the schematic
        #[arg(long)]
        schematic: PathBuf,
        /// signoff's values.csv of a run on the extracted netlist
        #[arg(long)]
        extracted: PathBuf,
        /// The extracted netlist of the top cell
        #[arg(long)]
        netlist: PathBuf,
        /// Default: signoff/ota_KIT.limits.toml
        #[arg(long)]
        limits: Option<PathBuf>,
        /// The signoff configuration, for its own rows; default: signoff/ota_KIT.toml
        #[arg(long)]
        config: Option<PathBuf>,
        /// Default: doc/extraction_KIT.md
        #[arg(long)]
        out: Option<PathBuf>,
        /// The run that made the figures, for the page's first sentence
        #[arg(long)]
        run: String,
    },
    /// Draw the gm/ID chart of every device from its typical-corner table
    Charts {
        #[arg(long)]
        kit: String,
        /// Default: build/tables/KIT
        #[arg(long)]
        tables: Option<PathBuf>,
        #[arg(long, default_value = "doc")]
        out: PathBuf,
    },
}

struct TableRequest<'a> {
    kit: &'a str,
    devices: &'a [String],
    corners: &'a [String],
    limits: &'a Path,
    deck: &'a Path,
    out: &'a Path,
    only: Option<&'a str>,
    list: bool,
}

fn tables(kits: &Path, request: &TableRequest) -> Result<()> {
    let kit = kit::open(kits, request.kit)?;
    let corners = sweep::table_corners(request.limits, &kit)?;
    for name in request.devices {
        if kit.model(name).is_none() {
            let known: Vec<&str> = kit.devices.device.iter().map(|device| device.model.as_str()).collect();
            bail!("unknown device '{name}'; {} has {}", kit.name, known.join(", "));
        }
    }
    for name in request.corners {
        if !corners.iter().any(|corner| &corner.name == name) {
            let known: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
            bail!("unknown corner '{name}'; {} has {}", request.limits.display(), known.join(", "));
        }
    }
    if let Some(stem) = request.only {
        let found = kit.devices.device.iter().any(|device| {
            corners.iter().any(|corner| sweep::table_name(&device.model, &corner.name) == format!("{stem}.tsv"))
        });
        if !found {
            bail!("no table '{stem}' in {}: a stem is DEVICE_CORNER of its devices and corners", kit.name);
        }
    }
    let template = std::fs::read_to_string(request.deck).with_context(|| format!("cannot read sweep deck {}", request.deck.display()))?;

    for device in &kit.devices.device {
        if !request.devices.is_empty() && !request.devices.contains(&device.model) {
            continue;
        }
        for corner in &corners {
            if !request.corners.is_empty() && !request.corners.contains(&corner.name) {
                continue;
            }
            if request.only.is_some_and(|stem| format!("{stem}.tsv") != sweep::table_name(&device.model, &corner.name)) {
                continue;
            }
            if request.list {
                println!("{}", request.out.join(sweep::table_name(&device.model, &corner.name)).display());
                continue;
            }
            let path = sweep::build(&kit, device, corner, &template, request.out)?;
            println!("{}", path.display());
        }
    }
    Ok(())
}

fn pelgrom_run(kits: &Path, kit_name: &str, seed: u64, out: &Path) -> Result<()> {
    let kit = kit::open(kits, kit_name)?;
    let rows = pelgrom::measure(&kit, &out.join("run"), seed)?;
    let path = out.join("pelgrom.tsv");
    pelgrom::write(&path, &kit.name, seed, &rows)?;
    for row in &rows {
        println!("{}: A_VT {:.2} mV um, A_beta {:.2} % um, {} instances", row.device, row.avt_mv_um, row.abeta_pct_um, row.instances);
    }
    println!("{}", path.display());
    Ok(())
}

struct ModelRequest<'a> {
    kit: &'a str,
    sizing: &'a Path,
    only: &'a [String],
    limits: &'a Path,
    tables: &'a Path,
    csv: bool,
    wiring: &'a str,
    floorplan: &'a Path,
    vdd: Option<f64>,
}

fn model_run(kits: &Path, request: &ModelRequest) -> Result<()> {
    let ModelRequest { kit: kit_name, sizing: sizing_path, only, limits, tables: tables_dir, csv, wiring, floorplan, vdd } = *request;
    let kit = kit::open(kits, kit_name)?;
    let sizing = sizing::load(sizing_path, &kit)?;
    let part = match wiring {
        "none" => None,
        "rows" => Some(wiring::Part::Rows),
        "top" => Some(wiring::Part::Top),
        other => bail!("--wiring {other}: give none, rows or top"),
    };
    let mut model = model::Model::new(&kit, &sizing).with_context(|| format!("sizing file {}", sizing_path.display()))?;
    if let Some(part) = part {
        let drawing = wiring::Drawing::load(&kit.dir, Some(floorplan))?;
        model = model.with_wiring(wiring::estimate_sizing(&kit, &sizing, &drawing)?.wiring(part));
    }
    let corners = model::select_corners(sweep::corners(limits)?, only, limits)?;
    let rows = report::spec_rows(limits)?;
    let pelgrom_path = tables_dir.join("pelgrom.tsv");
    let coefficients = pelgrom::load(&pelgrom_path).with_context(|| "run make tables first".to_string())?;
    let mut figures = Vec::new();
    for corner in &corners {
        let mut tables = model::CornerTables::load(tables_dir, corner, &model.models())?;
        if let Some(vdd) = vdd {
            if !(vdd.is_finite() && vdd > 0.0 && vdd <= kit.devices.supply_v) {
                bail!("--vdd {vdd} must be above 0 and at most {} V", kit.devices.supply_v);
            }
            tables.corner.vdd = vdd;
        }
        figures.push(model.figures(&tables, &coefficients)?);
    }
    if csv {
        print!("{}", report::model_csv(&figures, &rows));
        return Ok(());
    }
    println!(
        "temvc model: kit {}, sizing {}, limits {}, tables {} (Pelgrom coefficients of tt), wiring {wiring}",
        kit.name,
        sizing_path.display(),
        limits.display(),
        tables_dir.display()
    );
    print!("{}", report::model_table(&figures, &rows));
    Ok(())
}

fn wiring_run(kits: &Path, kit_name: &str, sizing_path: &Path, floorplan: &Path, drawn_as: Option<&str>, (csv, pairs): (bool, bool)) -> Result<()> {
    let kit = kit::open(kits, kit_name)?;
    let sizing = sizing::load(sizing_path, &kit)?;
    let drawing_dir = match drawn_as {
        Some(other) => kit::open(kits, other)?.dir,
        None => kit.dir.clone(),
    };
    let drawing = wiring::Drawing::load(&drawing_dir, Some(floorplan))?;
    let estimate = wiring::estimate_sizing(&kit, &sizing, &drawing)?;
    if pairs {
        println!("part,net,other,cap_ff");
        for ((net, other), value) in &estimate.rows_between {
            println!("rows,{net},{other},{:.3}", value * 1e-3);
        }
        for ((net, other), value) in &estimate.columns_between {
            println!("{},{net},{other},{:.3}", layout::TOP, value * 1e-3);
        }
        return Ok(());
    }
    let mut nets: Vec<&String> = estimate.rows.values().flat_map(|nets| nets.keys()).chain(estimate.columns.keys()).collect();
    nets.sort();
    nets.dedup();
    if csv {
        println!("net,cell,cap_ff");
        for net in &nets {
            for (cell, values) in estimate.rows.iter().map(|(cell, values)| (cell.as_str(), values)).chain([(layout::TOP, &estimate.columns)]) {
                if let Some(value) = values.get(*net) {
                    println!("{net},{cell},{:.3}", value * 1e-3);
                }
            }
        }
        return Ok(());
    }
    println!("temvc wiring: kit {}, sizing {}, floorplan {}; fF", kit.name, sizing_path.display(), floorplan.display());
    println!("| net | rows | columns | top cell |");
    println!("|---|---|---|---|");
    for net in nets {
        let rows = estimate.net(net, wiring::Part::Rows);
        let top = estimate.net(net, wiring::Part::Top);
        println!("| {net} | {:.2} | {:.2} | {:.2} |", rows * 1e-3, (top - rows) * 1e-3, top * 1e-3);
    }
    Ok(())
}

fn charts(kits: &Path, kit_name: &str, tables_dir: &Path, out: &Path) -> Result<()> {
    let kit = kit::open(kits, kit_name)?;
    let mut drawn = Vec::new();
    for device in &kit.devices.device {
        let source = tables_dir.join(sweep::table_name(&device.model, "tt"));
        let table = table::Table::load(&source)?;
        let svg = chart::device_svg(&table).with_context(|| format!("chart of {}", device.model))?;
        drawn.push((out.join(format!("gmid_{}_{}.svg", kit.name, device.model)), svg));
    }
    for (path, svg) in drawn {
        files::write_atomic(&path, svg.as_bytes())?;
        println!("{}", path.display());
    }
    Ok(())
}

fn main() {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Tile { kit, sizing, out, lef_out, floorplan } => {
            let sizing = sizing.clone().unwrap_or_else(|| PathBuf::from(format!("designs/{kit}/sizing.toml")));
            let out = out.clone().unwrap_or_else(|| PathBuf::from(format!("build/gds/{kit}")));
            let lef_out = lef_out.clone().unwrap_or_else(|| PathBuf::from(format!("build/lef/{kit}")));
            layout::tile(&cli.kits, kit, &sizing, &out, &lef_out, floorplan.as_deref())
        }
        Command::Tables { kit, device, corner, limits, deck, out, only, list } => {
            let limits = limits.clone().unwrap_or_else(|| PathBuf::from(format!("signoff/ota_{kit}.limits.toml")));
            let out = out.clone().unwrap_or_else(|| PathBuf::from(format!("build/tables/{kit}")));
            let request = TableRequest { kit, devices: device, corners: corner, limits: &limits, deck, out: &out, only: only.as_deref(), list: *list };
            tables(&cli.kits, &request)
        }
        Command::Pelgrom { kit, seed, out } => {
            let out = out.clone().unwrap_or_else(|| PathBuf::from(format!("build/tables/{kit}")));
            pelgrom_run(&cli.kits, kit, *seed, &out)
        }
        Command::Model { kit, sizing, corner, limits, tables, csv, wiring, floorplan, vdd } => {
            let sizing = sizing.clone().unwrap_or_else(|| PathBuf::from(format!("designs/{kit}/sizing.toml")));
            let limits = limits.clone().unwrap_or_else(|| PathBuf::from(format!("signoff/ota_{kit}.limits.toml")));
            let tables = tables.clone().unwrap_or_else(|| PathBuf::from(format!("build/tables/{kit}")));
            let floorplan = floorplan.clone().unwrap_or_else(|| PathBuf::from(format!("designs/{kit}/floorplan.toml")));
            let request = ModelRequest { kit, sizing: &sizing, only: corner, limits: &limits, tables: &tables, csv: *csv, wiring, floorplan: &floorplan, vdd: *vdd };
            model_run(&cli.kits, &request)
        }
        Command::Wiring { kit, sizing, floorplan, csv, pairs, drawn_as } => {
            let sizing = sizing.clone().unwrap_or_else(|| PathBuf::from(format!("designs/{kit}/sizing.toml")));
            let floorplan = floorplan.clone().unwrap_or_else(|| PathBuf::from(format!("designs/{kit}/floorplan.toml")));
            wiring_run(&cli.kits, kit, &sizing, &floorplan, drawn_as.as_deref(), (*csv, *pairs))
        }
        Command::Size { kit, search, limits, tables, out, threads } => {
            let search = search.clone().unwrap_or_else(|| PathBuf::from(format!("designs/{kit}/search.toml")));
            let limits = limits.clone().unwrap_or_else(|| PathBuf::from(format!("signoff/ota_{kit}.limits.toml")));
            let tables = tables.clone().unwrap_or_else(|| PathBuf::from(format!("build/tables/{kit}")));
            let out = out.clone().unwrap_or_else(|| PathBuf::from(format!("build/size/{kit}")));
            let threads = threads.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |count| count.get()));
            size::run(&cli.kits, kit, &search, &limits, &tables, &out, threads)
        }
        Command::BenchSize { kit, search, limits, tables, repeats } => {
            let limits = limits.clone().unwrap_or_else(|| PathBuf::from(format!("signoff/ota_{kit}.limits.toml")));
            let tables = tables.clone().unwrap_or_else(|| PathBuf::from(format!("build/tables/{kit}")));
            size::bench(&cli.kits, kit, search, &limits, &tables, *repeats)
        }
        Command::Netlist { kit, sizing, out, benches, floorplan } => {
            let sizing = sizing.clone().unwrap_or_else(|| PathBuf::from(format!("designs/{kit}/sizing.toml")));
            let out = out.clone().unwrap_or_else(|| PathBuf::from(format!("designs/{kit}/ota.spice")));
            let benches = benches.clone().unwrap_or_else(|| PathBuf::from(format!("benches/{kit}")));
            netlist::run(&cli.kits, kit, &sizing, &out, &benches, floorplan.as_deref())
        }
        Command::Report { kit, values, limits, config, out, run } => {
            let values = values.clone().unwrap_or_else(|| PathBuf::from(format!("build/signoff/ota_{kit}/spec/values.csv")));
            let limits = limits.clone().unwrap_or_else(|| PathBuf::from(format!("signoff/ota_{kit}.limits.toml")));
            let config = config.clone().unwrap_or_else(|| PathBuf::from(format!("signoff/ota_{kit}.toml")));
            report_run(&cli.kits, kit, &values, &limits, &config, out.as_deref(), run)
        }
        Command::Extraction { kit, schematic, extracted, netlist, limits, config, out, run } => {
            let limits = limits.clone().unwrap_or_else(|| PathBuf::from(format!("signoff/ota_{kit}.limits.toml")));
            let config = config.clone().unwrap_or_else(|| PathBuf::from(format!("signoff/ota_{kit}.toml")));
            let out = out.clone().unwrap_or_else(|| PathBuf::from(format!("doc/extraction_{kit}.md")));
            let sources = extraction::Sources { schematic, extracted, netlist };
            extraction::run(&cli.kits, &extraction::Request { kit, sources, limits: &limits, config: &config, out: &out, run })
        }
        Command::Charts { kit, tables, out } => {
            let tables = tables.clone().unwrap_or_else(|| PathBuf::from(format!("build/tables/{kit}")));
            charts(&cli.kits, kit, &tables, out)
        }
    };
    if let Err(error) = result {
        eprintln!("temvc: error: {error:#}");
        std::process::exit(1);
    }
}

fn report_run(kits: &Path, kit_name: &str, values: &Path, limits: &Path, config: &Path, out: Option<&Path>, run: &str) -> Result<()> {
    kit::open(kits, kit_name)?;
    let rows = report::all_rows(limits, config)?;
    let measured = report::read_measured(values)?;
    let table = report::signoff_table(&rows, &measured).with_context(|| values.display().to_string())?;
    let text = format!(
        "# Signoff figures of {kit_name}\n\nWritten by `temvc report --kit {kit_name}` from {},\nthe figures of {run}. A row's worst figure is its least against a least limit and its greatest\nagainst a greatest one; a row without a limit shows the span of its figures. Own rows are the\nproject's, in signoff/ota_{kit_name}.toml.\n\n{table}",
        values.display()
    );
    match out {
        Some(path) => {
            if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
                std::fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
            }
            std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))?;
            println!("{}", path.display());
        }
        None => print!("{text}"),
    }
    Ok(())
}
