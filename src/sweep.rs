use crate::kit::{DeviceModel, Kit, Noise, Polarity, OP_COLUMNS};
use crate::spice::{self, Columns};
use crate::table::{Header, Row, Table, COLUMNS};
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::fs;
use std::path::{Path, PathBuf};

/// One corner of the locked limits file; the keys that the tables do not use are ignored.
#[derive(Debug, Clone, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Deserialize)]
struct Limits {
    #[serde(default)]
    corner: Vec<Corner>,
}

pub fn corners(limits: &Path) -> Result<Vec<Corner>> {
    let text = fs::read_to_string(limits).with_context(|| format!("cannot read limits file {}", limits.display()))?;
    let parsed: Limits = toml::from_str(&text).with_context(|| format!("cannot parse {}", limits.display()))?;
    if parsed.corner.is_empty() {
        bail!("{} has no [[corner]]", limits.display());
    }
    for corner in &parsed.corner {
        if !(corner.vdd.is_finite() && corner.vdd > 0.0 && corner.temp.is_finite()) {
            bail!("{}: corner {} has vdd {} and temp {}", limits.display(), corner.name, corner.vdd, corner.temp);
        }
    }
    Ok(parsed.corner)
}

/// The corners of the limits file and the kit's crossing corners, each swept at its supply.
pub fn table_corners(limits: &Path, kit: &crate::kit::Kit) -> Result<Vec<Corner>> {
    let mut corners = corners(limits)?;
    for crossing in &kit.devices.tables.crossings {
        if corners.iter().any(|corner| corner.name == crossing.name) {
            bail!("crossing corner {} of {} is also a corner of {}", crossing.name, kit.name, limits.display());
        }
        corners.push(Corner { name: crossing.name.clone(), process: crossing.process.clone(), vdd: kit.devices.supply_v, temp: crossing.temp });
    }
    Ok(corners)
}

pub fn table_name(device: &str, corner: &str) -> String {
    format!("{device}_{corner}.tsv")
}

/// Evenly spaced points from 0 to `end`, which must be a whole number of steps.
fn ramp(end: f64, step: f64) -> Result<Vec<f64>> {
    let count = end / step;
    if (count - count.round()).abs() > 1e-6 {
        bail!("{end} V is not a whole number of {step} V steps");
    }
    let count = count.round() as usize;
    Ok((0..=count).map(|index| round_mv(index as f64 * step)).collect())
}

fn round_mv(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

struct Plan<'a> {
    kit: &'a Kit,
    device: &'a DeviceModel,
    corner: &'a Corner,
    lengths: &'a [f64],
    vsb: &'a [f64],
    vds: &'a [f64],
    vgs: Vec<f64>,
    sign: f64,
}

impl Plan<'_> {
    fn instance(&self, length: usize, vsb: usize) -> String {
        format!("t{}", length * self.vsb.len() + vsb)
    }

    fn op_path(&self, name: &str, param: &str) -> String {
        self.kit.devices.spice.op.replace("{name}", name).replace("{model}", &self.device.model).replace("{param}", param)
    }

    fn params(&self) -> Vec<String> {
        let mut params: Vec<String> = Vec::new();
        let mut add = |param: &str| {
            if !params.iter().any(|known| known == param) {
                params.push(param.to_string());
            }
        };
        for column in OP_COLUMNS {
            for term in &self.kit.devices.tables.columns[column] {
                add(term.trim_start_matches('-'));
            }
        }
        if let Noise::Op { thermal, flicker, .. } = &self.kit.devices.tables.noise {
            add(thermal);
            add(flicker);
        }
        params
    }

    fn instances(&self) -> Vec<(usize, usize, String)> {
        let mut names = Vec::new();
        for length in 0..self.lengths.len() {
            for vsb in 0..self.vsb.len() {
                names.push((length, vsb, self.instance(length, vsb)));
            }
        }
        names
    }

    fn noise_vgs(&self) -> Result<Option<Vec<f64>>> {
        match &self.kit.devices.tables.noise {
            Noise::Op { .. } => Ok(None),
            Noise::Analysis { vgs_step, .. } => Ok(Some(ramp(self.corner.vdd, *vgs_step)?)),
        }
    }

    fn noise_vector(&self, name: &str, part: &str) -> Option<String> {
        match &self.kit.devices.tables.noise {
            Noise::Op { .. } => None,
            Noise::Analysis { vector, .. } => {
                Some(vector.replace("{name}", name).replace("{model}", &self.device.model).replace("{part}", part))
            }
        }
    }

    fn deck(&self, template: &str) -> Result<String> {
        let spice = &self.kit.devices.spice;
        let tables = &self.kit.devices.tables;
        let mut bulk = String::new();
        for (index, vsb) in self.vsb.iter().enumerate() {
            // the bulk sits below an NMOS source and above a PMOS source
            bulk.push_str(&format!("vb{index} b{index} 0 {}\n", -self.sign * vsb));
        }
        let mut instances = String::new();
        for (length, vsb, name) in self.instances() {
            let line = spice
                .instance
                .replace("{name}", &name)
                .replace("{d}", "dm")
                .replace("{g}", "g")
                .replace("{s}", "0")
                .replace("{b}", &format!("b{vsb}"))
                .replace("{model}", &self.device.model)
                .replace("{w_um}", &tables.w_um.to_string())
                .replace("{l_um}", &self.lengths[length].to_string())
                .replace("{fingers}", &tables.fingers.to_string());
            instances.push_str(&line);
            instances.push('\n');
        }

        let mut paths = Vec::new();
        for (_, _, name) in self.instances() {
            for param in self.params() {
                paths.push(self.op_path(&name, &param));
            }
        }
        let mut control = String::from("set wr_singlescale\nset wr_vecnames\n");
        control.push_str(&format!("save {}\n", paths.join(" ")));
        let vdd = self.corner.vdd;
        for (index, vds) in self.vds.iter().enumerate() {
            control.push_str(&format!("alter vd dc = {}\n", self.sign * vds));
            control.push_str(&format!("dc vg 0 {} {}\n", self.sign * vdd, self.sign * tables.vgs_step));
            control.push_str(&format!("wrdata op{index}.txt {}\n", paths.join(" ")));
            control.push_str("destroy all\n");
        }

        if let (Some(noise_vgs), Noise::Analysis { thermal, flicker, .. }) = (self.noise_vgs()?, &tables.noise) {
            // the noise runs save every vector, and each appends two rows (1 Hz and 100 Hz) to its file
            control.push_str("delete all\nunset wr_vecnames\nset appendwrite\n");
            let mut vectors = Vec::new();
            for (_, _, name) in self.instances() {
                for part in [thermal, flicker] {
                    vectors.push(self.noise_vector(&name, part).expect("analysis noise"));
                }
            }
            for (index, vds) in self.vds.iter().enumerate() {
                control.push_str(&format!("alter vd dc = {}\n", self.sign * vds));
                for vgs in &noise_vgs {
                    control.push_str(&format!("alter vg dc = {}\n", self.sign * vgs));
                    control.push_str("noise v(out) vg lin 2 1 100 1\nsetplot noise1\n");
                    control.push_str(&format!("wrdata noise{index}.txt {}\n", vectors.join(" ")));
                    control.push_str("destroy all\n");
                }
            }
        }

        Ok(template
            .replace("{device}", &self.device.model)
            .replace("{corner}", &self.corner.name)
            .replace("{lib}", &spice::lib_line(&spice.lib, &self.corner.process))
            .replace("{temp}", &self.corner.temp.to_string())
            .replace("{bulk_sources}", bulk.trim_end())
            .replace("{instances}", instances.trim_end())
            .replace("{control}", control.trim_end()))
    }

    /// Rows in table order, from the files that the deck wrote in `dir`.
    fn rows(&self, dir: &Path) -> Result<Vec<Row>> {
        let tables = &self.kit.devices.tables;
        let params = self.params();
        let count = self.lengths.len() * self.vsb.len() * self.vds.len() * self.vgs.len();
        let mut rows = vec![Row::default(); count];
        let index = |length: usize, vsb: usize, vds: usize, vgs: usize| {
            ((length * self.vsb.len() + vsb) * self.vds.len() + vds) * self.vgs.len() + vgs
        };

        for vds in 0..self.vds.len() {
            let path = dir.join(format!("op{vds}.txt"));
            let columns = Columns::read(&path)?;
            let sweep = columns.column("v-sweep", &path)?;
            if sweep.len() != self.vgs.len() {
                bail!("{}: {} VGS points where {} were swept", path.display(), sweep.len(), self.vgs.len());
            }
            for (point, value) in sweep.iter().enumerate() {
                if (self.sign * value - self.vgs[point]).abs() > 1e-6 {
                    bail!("{}: VGS point {point} is {value} V, not {} V", path.display(), self.sign * self.vgs[point]);
                }
            }
            for (length, vsb, name) in self.instances() {
                let mut values = Vec::new();
                for param in &params {
                    values.push((param.as_str(), columns.column(&self.op_path(&name, param), &path)?));
                }
                let value = |param: &str, point: usize| values.iter().find(|(known, _)| *known == param).expect("saved")
                    .1[point];
                for point in 0..self.vgs.len() {
                    let mut row = [0.0; 13];
                    for (slot, column) in OP_COLUMNS.iter().enumerate() {
                        for term in &tables.columns[*column] {
                            row[slot] += match term.strip_prefix('-') {
                                Some(param) => -value(param, point),
                                None => value(term, point),
                            };
                        }
                    }
                    if let Noise::Op { thermal, flicker, flicker_exponent } = &tables.noise {
                        row[10] = value(thermal, point);
                        row[11] = value(flicker, point);
                        row[12] = *flicker_exponent;
                    }
                    rows[index(length, vsb, vds, point)] = Row::from_values(&row);
                }
            }
        }

        if let Some(noise_vgs) = self.noise_vgs()? {
            let stride = (tables_noise_step(tables) / tables.vgs_step).round() as usize;
            for vds in 0..self.vds.len() {
                let path = dir.join(format!("noise{vds}.txt"));
                let noise = read_plain(&path, 1 + 2 * self.lengths.len() * self.vsb.len())?;
                if noise.len() != 2 * noise_vgs.len() {
                    bail!("{}: {} rows where {} were expected", path.display(), noise.len(), 2 * noise_vgs.len());
                }
                for (slot, (length, vsb, _)) in self.instances().into_iter().enumerate() {
                    let mut thermal = Vec::new();
                    let mut flicker = Vec::new();
                    let mut exponent = Vec::new();
                    for point in 0..noise_vgs.len() {
                        let (low, high) = (&noise[2 * point], &noise[2 * point + 1]);
                        if (low[0] - 1.0).abs() > 1e-9 || (high[0] - 100.0).abs() > 1e-6 {
                            bail!("{}: noise rows of point {point} are at {} Hz and {} Hz, not 1 Hz and 100 Hz", path.display(), low[0], high[0]);
                        }
                        // the vectors are densities in V/rtHz of the output, which is 1 V per A of drain current
                        let sth = low[1 + 2 * slot].powi(2);
                        let sfl_1 = low[2 + 2 * slot].powi(2);
                        let sfl_100 = high[2 + 2 * slot].powi(2);
                        if !(sth > 0.0 && sfl_1 > 0.0 && sfl_100 > 0.0) {
                            bail!("{}: noise of {} at VGS {} V is not positive", path.display(), self.instance(length, vsb), noise_vgs[point]);
                        }
                        thermal.push(sth.ln());
                        flicker.push(sfl_1.ln());
                        exponent.push((sfl_1 / sfl_100).log10() / 2.0);
                    }
                    for point in 0..self.vgs.len() {
                        let coarse = point / stride;
                        let (from, to, fraction) = if coarse + 1 < noise_vgs.len() {
                            (coarse, coarse + 1, (point - coarse * stride) as f64 / stride as f64)
                        } else {
                            (coarse, coarse, 0.0)
                        };
                        let blend = |values: &[f64]| values[from] + (values[to] - values[from]) * fraction;
                        let row = &mut rows[index(length, vsb, vds, point)];
                        row.sth = blend(&thermal).exp();
                        row.sfl = blend(&flicker).exp();
                        row.fexp = blend(&exponent);
                    }
                }
            }
        }
        Ok(rows)
    }
}

fn tables_noise_step(tables: &crate::kit::Tables) -> f64 {
    match &tables.noise {
        Noise::Analysis { vgs_step, .. } => *vgs_step,
        Noise::Op { .. } => tables.vgs_step,
    }
}

/// Rows of numbers written by wrdata without a header line.
fn read_plain(path: &Path, width: usize) -> Result<Vec<Vec<f64>>> {
    let text = fs::read_to_string(path).with_context(|| format!("ngspice wrote no {}", path.display()))?;
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty()) {
        let row: Vec<f64> = line
            .split_whitespace()
            .map(str::parse)
            .collect::<std::result::Result<_, _>>()
            .with_context(|| format!("{} line {}: cannot read '{}'", path.display(), number + 1, line.trim()))?;
        // wr_singlescale writes the frequency once, then every vector
        if row.len() != width {
            bail!("{} line {}: {} values where {width} were expected", path.display(), number + 1, row.len());
        }
        rows.push(row);
    }
    Ok(rows)
}

/// Sweeps one device at one corner and writes its table to `out`.
pub fn build(kit: &Kit, device: &DeviceModel, corner: &Corner, template: &str, out: &Path) -> Result<PathBuf> {
    let tables = &kit.devices.tables;
    let plan = Plan {
        kit,
        device,
        corner,
        lengths: kit.table_lengths(device),
        vsb: &tables.vsb,
        vds: &tables.vds,
        vgs: ramp(corner.vdd, tables.vgs_step).with_context(|| format!("corner {}", corner.name))?,
        sign: match device.polarity {
            Polarity::N => 1.0,
            Polarity::P => -1.0,
        },
    };
    if let Some(vds) = tables.vds.iter().find(|vds| **vds > corner.vdd + 1e-9) {
        bail!("corner {}: VDS {vds} V is above its vdd {} V", corner.name, corner.vdd);
    }

    let stem = format!("{}_{}", device.model, corner.name);
    let run_dir = out.join("run").join(&stem);
    let deck = plan.deck(template)?;
    spice::run(kit, &run_dir, &deck)?;
    let rows = plan.rows(&run_dir).with_context(|| format!("reading the sweep of {stem}"))?;

    let header = Header {
        kit: kit.name.clone(),
        device: device.model.clone(),
        corner: corner.name.clone(),
        temp: corner.temp,
        vdd: corner.vdd,
        w_um: tables.w_um,
        fingers: tables.fingers,
    };
    let path = out.join(table_name(&device.model, &corner.name));
    let table = Table::from_grid(path.clone(), header, plan.lengths.to_vec(), plan.vsb.to_vec(), plan.vds.to_vec(), plan.vgs.clone(), rows)
        .with_context(|| format!("the sweep of {stem} in {}", run_dir.display()))?;
    table.write(&path)?;
    debug_assert_eq!(COLUMNS.len(), 13);
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn ramp_covers_the_supply() {
        let points = ramp(1.2, 0.01).unwrap();
        assert_eq!(points.len(), 121);
        assert_eq!(points[120], 1.2);
        assert_eq!(ramp(1.8, 0.05).unwrap().len(), 37);
        assert!(ramp(1.2, 0.07).unwrap_err().to_string().contains("not a whole number"));
    }

    #[test]
    fn corners_of_the_locked_limits() {
        for kit in ["sg13g2", "sky130"] {
            let corners = corners(&root().join(format!("signoff/ota_{kit}.limits.toml"))).unwrap();
            let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
            assert_eq!(names, ["tt", "ss_hot", "ff_cold", "sf", "fs"], "{kit}");
        }
        let error = corners(&root().join("tests/cases/tables/absent.toml")).unwrap_err().to_string();
        assert!(error.contains("cannot read limits file"), "{error}");
    }

    #[test]
    fn crossing_corners_follow_the_locked_ones() {
        let kit = crate::kit::open(&root().join("kits"), "sg13g2").unwrap();
        let limits = root().join("signoff/ota_sg13g2.limits.toml");
        let all = table_corners(&limits, &kit).unwrap();
        let last = all.last().unwrap();
        assert_eq!((all.len(), last.name.as_str(), last.process.as_str(), last.vdd, last.temp), (6, "ff_hot", "ff", 1.2, 125.0));
        let sky130 = crate::kit::open(&root().join("kits"), "sky130").unwrap();
        assert_eq!(table_corners(&root().join("signoff/ota_sky130.limits.toml"), &sky130).unwrap().len(), 5);

        // a crossing that takes a locked corner's name is refused
        let mut clash = crate::kit::open(&root().join("kits"), "sg13g2").unwrap();
        clash.devices.tables.crossings[0].name = "ss_hot".into();
        let error = table_corners(&limits, &clash).unwrap_err().to_string();
        assert!(error.contains("crossing corner ss_hot of sg13g2 is also a corner of"), "{error}");
    }

    #[test]
    fn deck_of_a_pmos() {
        let kit = crate::kit::open(&root().join("kits"), "sky130").unwrap();
        let device = kit.model("sky130_fd_pr__pfet_01v8_lvt").unwrap();
        let corner = Corner { name: "tt".into(), process: "tt".into(), vdd: 1.8, temp: 27.0 };
        let plan = Plan {
            kit: &kit,
            device,
            corner: &corner,
            lengths: kit.table_lengths(device),
            vsb: &kit.devices.tables.vsb,
            vds: &kit.devices.tables.vds,
            vgs: ramp(1.8, 0.01).unwrap(),
            sign: -1.0,
        };
        let template = fs::read_to_string(root().join("tables/sweep.spice")).unwrap();
        let deck = plan.deck(&template).unwrap();
        assert!(deck.contains("vb2 b2 0 0.8\n"), "{deck}");
        assert!(deck.contains("Xt0 dm g 0 b0 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1\n"));
        assert!(deck.contains("dc vg 0 -1.8 -0.01\n"));
        assert!(deck.contains("@m.xt17.msky130_fd_pr__pfet_01v8_lvt[capbd]"));
        assert!(deck.contains("onoise.m.xt17.msky130_fd_pr__pfet_01v8_lvt.1overf"));
        assert_eq!(deck.matches("noise v(out) vg lin 2 1 100 1").count(), 8 * 37);
        assert!(!deck.contains('{'), "unfilled placeholder");
    }

    // Second simulations: one device at one bias, in its own folder, against the built tables.

    struct Probe {
        kit: &'static str,
        device: &'static str,
        bias: crate::table::Bias,
    }

    fn built_table(probe: &Probe) -> Table {
        let path = root().join(format!("build/tables/{}/{}", probe.kit, table_name(probe.device, "tt")));
        Table::load(&path).unwrap_or_else(|error| panic!("{error:#}; run make tables first"))
    }

    /// Runs one instance of the table's width at the probe's bias, tt and 27 C, and returns
    /// the named vectors of the last plot as printed by ngspice.
    fn single(probe: &Probe, name: &str, control: &str, vectors: &[&str]) -> Vec<f64> {
        let kit = crate::kit::open(&root().join("kits"), probe.kit).unwrap();
        let device = kit.model(probe.device).unwrap();
        let sign = if device.polarity == Polarity::N { 1.0 } else { -1.0 };
        let tables = &kit.devices.tables;
        let instance = kit
            .devices
            .spice
            .instance
            .replace("{name}", "t0")
            .replace("{d}", "dm")
            .replace("{g}", "g")
            .replace("{s}", "0")
            .replace("{b}", "b")
            .replace("{model}", probe.device)
            .replace("{w_um}", &tables.w_um.to_string())
            .replace("{l_um}", &probe.bias.l_um.to_string())
            .replace("{fingers}", &tables.fingers.to_string());
        let mut prints = String::new();
        for vector in vectors {
            prints.push_str(&format!("let probe_value = {vector}\necho \"probe {vector} $&probe_value\"\n"));
        }
        let deck = format!(
            "* table check: {device} {name}\n{lib}\n.temp 27\nvg g 0 {vg} ac 1\nvd d 0 {vd}\nvm d dm 0\nhn out 0 vm 1\nvb b 0 {vb}\n{instance}\n.control\n{control}\n{prints}.endc\n.end\n",
            device = probe.device,
            lib = spice::lib_line(&kit.devices.spice.lib, "tt"),
            vg = sign * probe.bias.vgs,
            vd = sign * probe.bias.vds,
            vb = -sign * probe.bias.vsb,
        );
        let dir = spice::scratch_root().join("table_checks").join(format!("{}_{name}", probe.kit));
        spice::run(&kit, &dir, &deck).unwrap();
        let log = fs::read_to_string(dir.join("ngspice.log")).unwrap();
        vectors
            .iter()
            .map(|vector| {
                let line = log
                    .lines()
                    .find(|line| line.starts_with(&format!("probe {vector} ")))
                    .unwrap_or_else(|| panic!("{vector} not printed in {}", dir.display()));
                line.rsplit(' ').next().unwrap().parse::<f64>().unwrap_or_else(|_| panic!("cannot read {line}"))
            })
            .collect()
    }

    fn within(name: &str, table: f64, simulated: f64, tolerance: f64) {
        let error = (table - simulated).abs() / simulated.abs();
        println!("{name}: table {table:.4e}, simulation {simulated:.4e}, {:.2} %", 100.0 * error);
        assert!(error <= tolerance, "{name}: table {table:e} against simulation {simulated:e} ({:.1} % > {:.1} %)", 100.0 * error, 100.0 * tolerance);
    }

    fn probes() -> [Probe; 2] {
        use crate::table::Bias;
        [
            Probe { kit: "sg13g2", device: "sg13_lv_nmos", bias: Bias { l_um: 0.5, vsb: 0.13, vds: 0.37, vgs: 0.553 } },
            Probe { kit: "sky130", device: "sky130_fd_pr__pfet_01v8_lvt", bias: Bias { l_um: 0.5, vsb: 0.21, vds: 0.62, vgs: 0.717 } },
        ]
    }

    #[test]
    fn operating_point_between_grid_points() {
        for probe in probes() {
            let row = built_table(&probe).at(probe.bias).unwrap();
            let kit = crate::kit::open(&root().join("kits"), probe.kit).unwrap();
            let op = |param: &str| kit.devices.spice.op.replace("{name}", "t0").replace("{model}", probe.device).replace("{param}", param);
            let id_param = &kit.devices.tables.columns["id"][0];
            let simulated = single(&probe, "op", "op", &[&op(id_param), &op("gm")]);
            within(&format!("{} id", probe.device), row.id, simulated[0].abs(), 0.02);
            within(&format!("{} gm", probe.device), row.gm, simulated[1], 0.02);
        }
    }

    /// cgg from the gate current of an AC run, cgd from the gate current with the drain driven.
    #[test]
    fn capacitances_against_an_ac_run() {
        for probe in probes() {
            let row = built_table(&probe).at(probe.bias).unwrap();
            let control = "ac lin 1 1e6 1e6\nlet cgg_ac = -imag(i(vg))/(2*pi*1e6)\nalter vg ac = 0\nalter vd ac = 1\nac lin 1 1e6 1e6\nlet cgd_ac = imag(i(vg))/(2*pi*1e6)";
            // the second ac run opens plot ac2, so the first result is named with its plot
            let simulated = single(&probe, "ac", control, &["ac1.cgg_ac", "cgd_ac"]);
            within(&format!("{} cgg", probe.device), row.cgg, simulated[0], 0.03);
            within(&format!("{} cgd", probe.device), row.cgd, simulated[1], 0.05);
        }
    }

    /// The drain noise current of a .noise run at 10 Hz and 100 kHz against sth + sfl / f^fexp.
    #[test]
    fn noise_against_a_noise_run() {
        for probe in probes() {
            let row = built_table(&probe).at(probe.bias).unwrap();
            let control = "noise v(out) vg dec 1 10 100k\nsetplot noise1\nlet low = onoise_spectrum[0]^2\nlet high = onoise_spectrum[4]^2";
            let simulated = single(&probe, "noise", control, &["low", "high"]);
            for (frequency, value) in [(10.0, simulated[0]), (1e5, simulated[1])] {
                let table = row.sth + row.sfl / f64::powf(frequency, row.fexp);
                within(&format!("{} noise at {frequency} Hz", probe.device), table, value, 0.10);
            }
        }
    }
}
