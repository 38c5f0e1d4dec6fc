mod arrays;
mod kit;
mod layout;
mod lef;
mod rules;
mod sizing;
mod tiler;

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use std::collections::BTreeMap;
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
    },
}

struct Tiled {
    cell: layout::Cell,
    gds: Vec<u8>,
    lef: String,
}

fn tile(kits: &Path, kit_name: &str, sizing_path: &Path, out: &Path, lef_out: &Path) -> Result<()> {
    let kit = kit::open(kits, kit_name)?;
    let sizing = sizing::load(sizing_path, &kit)?;
    let rules = rules::Rules::load(&kit.dir.join("rules.toml"))?;

    // every cell is drawn before any file is written
    let mut tiled = Vec::new();
    for array in arrays::ARRAYS {
        let mut per_side: BTreeMap<&str, u32> = BTreeMap::new();
        let mut unit: Option<(String, f64, f64)> = None;
        for link in array.links {
            let size = sizing.group(link.group).with_context(|| format!("{}: {}", array.cell, sizing_path.display()))?;
            let model = kit.model(&size.model).expect("sizing checked against the kit");
            if model.polarity != array.polarity {
                bail!("{}: {} is drawn as {:?}-type, but {} is {:?}-type", array.cell, link.group, array.polarity, size.model, model.polarity);
            }
            let this = (size.model.clone(), size.w_um, size.l_um);
            match &unit {
                None => unit = Some(this),
                Some(first) if *first != this => bail!(
                    "{}: every device of one row is drawn from one unit finger, but {} is {} {} um / {} um against {} {} um / {} um",
                    array.cell, link.group, this.0, this.1, this.2, first.0, first.1, first.2
                ),
                Some(_) => {}
            }
            per_side.insert(link.group, size.fingers);
        }
        let (_, w_um, l_um) = unit.expect("array has links");
        let unit = tiler::Unit { w: (w_um * 1000.0).round() as i64, l: (l_um * 1000.0).round() as i64 };
        let fingers = arrays::row(array, &per_side)?;
        let cell = tiler::draw(array, &fingers, unit, &rules).with_context(|| format!("drawing {}", array.cell))?;
        let gds = cell.gds_bytes()?;
        let lef = lef::macro_lef(&cell, &rules)?;
        let order: Vec<&str> = fingers.iter().map(|finger| finger.device.unwrap_or("dummy")).collect();
        println!("{}: {}", array.cell, order.join(" "));
        tiled.push(Tiled { cell, gds, lef });
    }

    for item in &tiled {
        layout::write_atomic(&out.join(format!("{}.gds", item.cell.name)), &item.gds)?;
        layout::write_atomic(&lef_out.join(format!("{}.lef", item.cell.name)), item.lef.as_bytes())?;
        let bbox = item.cell.bbox().expect("cell has shapes");
        println!("{}: {:.3} um x {:.3} um", item.cell.name, bbox.width() as f64 / 1000.0, bbox.height() as f64 / 1000.0);
    }
    layout::write_atomic(&out.join("layers.toml"), layers_file(&rules, &kit.name).as_bytes())?;
    Ok(())
}

/// The layers of the drawn cells under the names that the own layout checks read.
fn layers_file(rules: &rules::Rules, kit: &str) -> String {
    let roles = [
        ("activ", "diff"),
        ("gatpoly", "poly"),
        ("cont", "contact"),
        ("metal1", "metal1"),
        ("metal1_pin", "metal1_pin"),
        ("metal1_text", "metal1_text"),
        ("via1", "via1"),
        ("metal2", "metal2"),
        ("metal2_pin", "metal2_pin"),
        ("metal2_text", "metal2_text"),
        ("psd", "pimplant"),
        ("nwell", "nwell"),
    ];
    let mut text = format!("# Layers of the {kit} arrays, written by temvc tile from kits/{kit}/rules.toml.\n\n[layers]\n");
    for (role, name) in roles {
        let layer = rules.layer_names[name];
        text.push_str(&format!("{role} = [{}, {}]\n", layer.layer, layer.datatype));
    }
    text
}

fn main() {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Tile { kit, sizing, out, lef_out } => {
            let sizing = sizing.clone().unwrap_or_else(|| PathBuf::from(format!("designs/{kit}/sizing.toml")));
            let out = out.clone().unwrap_or_else(|| PathBuf::from(format!("build/gds/{kit}")));
            let lef_out = lef_out.clone().unwrap_or_else(|| PathBuf::from(format!("build/lef/{kit}")));
            tile(&cli.kits, kit, &sizing, &out, &lef_out)
        }
    };
    if let Err(error) = result {
        eprintln!("temvc: error: {error:#}");
        std::process::exit(1);
    }
}
