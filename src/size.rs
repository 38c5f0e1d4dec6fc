//! The amplifier's sizing search: the genome and its decoding into a drawable sizing, the
//! worst case over corners, input offsets and mirror errors, and the files of temvc size.

use crate::layout::arrays::{self, ARRAYS};
use crate::kit::Kit;
use crate::model::{Case, CornerTables, Detail, Figures, Method, Model, OperatingPoint, GROUPS};
use crate::nsga::{self, Evaluation, Individual, Problem, Settings};
use crate::sweep;
use crate::pelgrom::Coefficients;
use crate::report::{self, SpecRow};
use crate::sizing::{Amplifier, DeviceSize, Sizing};
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use crate::wiring::{estimate_sizing, Drawing, Part, Wiring};
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// Binding rows that the search holds, by name in the limits file, with the model's figure.
pub const ROWS: [(&str, &str); 6] = [
    ("dc_gain", "gain_db"),
    ("gbw", "gbw_mhz"),
    ("phase_margin", "pm_deg"),
    ("supply_current", "idd_ua"),
    ("offset_sigma", "vos_mv"),
    ("output_range", "out_range_vdd"),
];

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Kind {
    /// A length or width in um, put on the kit's grid, or vcm in V
    Real,
    /// A whole number
    Count,
}

/// Genes in order, with their kind.
pub const VARIABLES: [(&str, Kind); 19] = [
    ("vcm", Kind::Real),
    ("k", Kind::Real),
    ("input_l_um", Kind::Real),
    ("input_w_um", Kind::Real),
    ("n0_half_fingers", Kind::Count),
    ("n1_half_fingers", Kind::Count),
    ("p3_l_um", Kind::Real),
    ("p3_w_um", Kind::Real),
    ("p3_half_fingers", Kind::Count),
    ("mirror_l_um", Kind::Real),
    ("mirror_w_um", Kind::Real),
    ("p1_half_fingers", Kind::Count),
    ("n3_l_um", Kind::Real),
    ("n3_w_um", Kind::Real),
    ("n3_half_fingers", Kind::Count),
    ("bias_l_um", Kind::Real),
    ("bias_w_um", Kind::Real),
    ("n2_half_fingers", Kind::Count),
    ("p2_half_fingers", Kind::Count),
];

/// Fingers of the bias diodes NB and PB, and of NP, which copies NB: two in each half-row, so
/// that ibias and pbias meet an even number of finger ends there and N2 and P2 may take any
/// count.
pub const BIAS_FINGERS: u32 = 4;

/// Extraction margins: how far inside its limit each row is held.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Margins {
    pub dc_gain_db: f64,
    pub gbw_fraction: f64,
    pub phase_margin_deg: f64,
    pub supply_current_fraction: f64,
    pub output_range_vdd: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Search {
    pub population: usize,
    pub generations: usize,
    pub seed: u64,
    pub ibias_ua: f64,
    /// Input offsets from vcm at which every row is held, V
    pub dvcm_v: f64,
    /// Combined mirror error of N2 and P2 at which every row is held, in sigma
    pub mirror_sigmas: f64,
    /// Offset sigma that the model must not pass, mV
    pub offset_hold_mv: f64,
    /// Least VDS less Vdsat of every device, V
    pub saturation_v: f64,
    /// Least ratio of the mirror pole at ob to the GBW. The model's GBW leaves out the mirror
    /// doublet, which halves the gain above it, so it holds only where that pole lies well
    /// above the unity-gain frequency.
    pub mirror_pole_gbw: f64,
    pub margin: Margins,
    /// Device of each group
    pub models: BTreeMap<String, String>,
    /// Range of each variable, [least, greatest]
    pub variables: BTreeMap<String, [f64; 2]>,
    /// Crossing corners of the kit's tables at which the output range is held too
    #[serde(default)]
    pub crossing: Vec<CrossingHold>,
    /// Wiring that the model adds at its nodes; none without this section
    pub wiring: Option<WiringHold>,
    /// Gains held at a lower supply than a corner's own
    #[serde(default)]
    pub low_supply: Vec<LowSupplyHold>,
    /// What the kit's drawing rules allow each length and width variable, from rules.toml
    #[serde(skip)]
    pub drawn: DrawnLimits,
}

/// The least gate length and the widest finger that the tiler can draw for each length and
/// width variable, over the rows that the variable sizes. The decode holds the genes to them.
#[derive(Debug, Clone, Default)]
pub struct DrawnLimits {
    pub least_l_um: BTreeMap<String, f64>,
    pub widest_w_um: BTreeMap<String, f64>,
}

/// Rows that each length and width variable sizes
const VARIABLE_ROWS: [(&str, &str, &[&str]); 5] = [
    ("input_l_um", "input_w_um", &["vc_row"]),
    ("p3_l_um", "p3_w_um", &["p3_row"]),
    ("mirror_l_um", "mirror_w_um", &["p1p0_row"]),
    ("n3_l_um", "n3_w_um", &["n3_row"]),
    ("bias_l_um", "bias_w_um", &["n2_row", "p2_row"]),
];

/// The drawn limits of a kit with drawing rules; none without.
pub fn drawn_limits(kit: &Kit) -> Result<DrawnLimits> {
    let path = kit.dir.join("rules.toml");
    if !path.exists() {
        return Ok(DrawnLimits::default());
    }
    let rules = crate::layout::rules::Rules::load(&path)?;
    let mut limits = DrawnLimits::default();
    for (l_name, w_name, rows) in VARIABLE_ROWS {
        for row in rows {
            let array = ARRAYS.iter().find(|array| array.cell == *row).with_context(|| format!("no row {row}"))?;
            let least = crate::layout::tiler::least_length(&rules, array.polarity)? as f64 / 1000.0;
            let entry = limits.least_l_um.entry(l_name.to_string()).or_insert(least);
            *entry = entry.max(least);
            if let Some(widest) = crate::layout::tiler::widest_finger(&rules, array).with_context(|| format!("widest finger of {row}"))? {
                let widest = widest as f64 / 1000.0;
                let entry = limits.widest_w_um.entry(w_name.to_string()).or_insert(widest);
                *entry = entry.min(widest);
            }
        }
    }
    Ok(limits)
}

/// A row of the specification that holds the gain at a corner's process and temperature and a
/// lower supply; only the gain is held there, not the saturation margins of the nominal supply.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LowSupplyHold {
    /// A corner of the limits file
    pub corner: String,
    pub vdd: f64,
    pub dc_gain_db: f64,
}

/// The model's wiring: estimated from the drawn rows (and the top cell's columns), or a fixed
/// allowance a net where the kit has no estimate of its own.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct WiringHold {
    /// "rows" or "top"
    pub estimate: Option<String>,
    /// Top cell's floorplan, for the estimate of "top"
    pub floorplan: Option<PathBuf>,
    /// fF at each of da, db, xa, xb, ob and out
    pub allowance_ff: Option<BTreeMap<String, f64>>,
}

/// Nets that the model's nodes carry.
pub const WIRING_NETS: [&str; 6] = ["da", "db", "xa", "xb", "ob", "out"];

pub enum WiringSource {
    None,
    Allowance(Wiring),
    Drawn(Drawing, Part),
}

impl WiringSource {
    pub fn of(hold: Option<&WiringHold>, kit: &Kit) -> Result<WiringSource> {
        let Some(hold) = hold else { return Ok(WiringSource::None) };
        match (&hold.estimate, &hold.allowance_ff) {
            (Some(_), Some(_)) => bail!("[wiring] gives both an estimate and an allowance"),
            (None, None) => bail!("[wiring] gives neither an estimate nor an allowance_ff"),
            (None, Some(allowance)) => {
                for name in allowance.keys() {
                    if !WIRING_NETS.contains(&name.as_str()) {
                        bail!("[wiring] allowance_ff has {name}, which is none of {}", WIRING_NETS.join(", "));
                    }
                }
                let mut farads = [0.0; 6];
                for (index, net) in WIRING_NETS.iter().enumerate() {
                    let value = *allowance.get(*net).with_context(|| format!("[wiring] allowance_ff has no {net}"))?;
                    if !(value.is_finite() && value >= 0.0) {
                        bail!("[wiring] allowance_ff {net} = {value} must be zero or positive");
                    }
                    farads[index] = value * 1e-15;
                }
                let [da, db, xa, xb, ob, out] = farads;
                Ok(WiringSource::Allowance(Wiring { da, db, xa, xb, ob, out, ..Wiring::default() }))
            }
            (Some(estimate), None) => {
                let part = match estimate.as_str() {
                    "rows" => Part::Rows,
                    "top" => Part::Top,
                    other => bail!("[wiring] estimate = '{other}' is neither rows nor top"),
                };
                if part == Part::Top && hold.floorplan.is_none() {
                    bail!("[wiring] estimate = 'top' needs the floorplan");
                }
                let drawing = Drawing::load(&kit.dir, hold.floorplan.as_deref()).context("[wiring] estimate")?;
                Ok(WiringSource::Drawn(drawing, part))
            }
        }
    }

    pub fn wiring(&self, kit: &Kit, sizing: &Sizing) -> Result<Wiring> {
        match self {
            WiringSource::None => Ok(Wiring::default()),
            WiringSource::Allowance(wiring) => Ok(*wiring),
            WiringSource::Drawn(drawing, part) => Ok(estimate_sizing(kit, sizing, drawing)?.wiring(*part)),
        }
    }

    pub fn describe(&self) -> String {
        match self {
            WiringSource::None => "no wiring".to_string(),
            WiringSource::Allowance(_) => "the wiring allowance of the search file".to_string(),
            WiringSource::Drawn(_, Part::Rows) => "the estimated wiring of the drawn rows".to_string(),
            WiringSource::Drawn(_, Part::Top) => "the estimated wiring of the drawn rows and the top cell's columns".to_string(),
        }
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CrossingHold {
    /// A crossing corner of kits/KIT/devices.toml
    pub corner: String,
    /// Supplies at which the output range is held there, V
    pub vdd: Vec<f64>,
    /// How far the model's output range reads under the range bench at this crossing, VDD; the
    /// range is held at the row's limit less this
    #[serde(default)]
    pub model_low_vdd: f64,
}

pub fn load_search(path: &Path, kit: &Kit) -> Result<Search> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read search file {}", path.display()))?;
    let mut search: Search = toml::from_str(&text).with_context(|| format!("cannot parse search file {}", path.display()))?;
    check_search(&search, kit).with_context(|| format!("search file {}", path.display()))?;
    search.drawn = drawn_limits(kit).with_context(|| format!("drawing rules of {}", kit.name))?;
    Ok(search)
}

fn check_search(search: &Search, kit: &Kit) -> Result<()> {
    if search.population < 4 || search.population % 2 != 0 {
        bail!("population = {} must be even and at least 4", search.population);
    }
    if search.generations < 1 {
        bail!("generations = 0; at least one is needed");
    }
    for (name, value) in [
        ("ibias_ua", search.ibias_ua),
        ("mirror_sigmas", search.mirror_sigmas),
        ("offset_hold_mv", search.offset_hold_mv),
        ("mirror_pole_gbw", search.mirror_pole_gbw),
    ] {
        if !(value.is_finite() && value > 0.0) {
            bail!("{name} = {value} must be a positive number");
        }
    }
    let margin = &search.margin;
    for (name, value) in [
        ("dc_gain_db", margin.dc_gain_db),
        ("gbw_fraction", margin.gbw_fraction),
        ("phase_margin_deg", margin.phase_margin_deg),
        ("supply_current_fraction", margin.supply_current_fraction),
        ("output_range_vdd", margin.output_range_vdd),
    ] {
        // a negative margin would hold a row outside its limit
        if !(value.is_finite() && value >= 0.0) {
            bail!("[margin] {name} = {value} must be zero or positive");
        }
    }
    for (name, value) in [("dvcm_v", search.dvcm_v), ("saturation_v", search.saturation_v)] {
        if !(value.is_finite() && value >= 0.0) {
            bail!("{name} = {value} must be zero or positive");
        }
    }
    for name in GROUPS {
        let Some(model) = search.models.get(name) else {
            bail!("[models] has no {name}");
        };
        if kit.model(model).is_none() {
            bail!("[models] {name} = '{model}' is not a device of {}", kit.name);
        }
    }
    for name in search.models.keys() {
        if !GROUPS.contains(&name.as_str()) {
            bail!("[models] has {name}, which the amplifier does not have");
        }
    }
    for (row, first, second) in [
        ("vc_row", "N0", "N1"),
        ("p1p0_row", "P1", "P0"),
        ("n2_row", "N2", "NB"),
        ("n2_row", "N2", "NP"),
        ("p2_row", "P2", "PB"),
    ] {
        if search.models[first] != search.models[second] {
            bail!("[models] {first} and {second} share {row}, so they must be one device");
        }
    }
    for (name, _) in VARIABLES {
        let Some(&[least, greatest]) = search.variables.get(name) else {
            bail!("[variables] has no {name}");
        };
        if !(least.is_finite() && greatest.is_finite()) || least > greatest {
            bail!("[variables] {name} = [{least}, {greatest}]: the least must not exceed the greatest");
        }
    }
    for name in search.variables.keys() {
        if !VARIABLES.iter().any(|(known, _)| known == name) {
            bail!("[variables] has {name}, which is not a variable of the search");
        }
    }
    for (name, kind) in VARIABLES {
        let [least, greatest] = search.variables[name];
        if kind == Kind::Count && (least < 1.0 || least.fract() != 0.0 || greatest.fract() != 0.0) {
            bail!("[variables] {name} = [{least}, {greatest}] must be whole numbers from 1");
        }
    }
    let supply = kit.devices.supply_v;
    let [vcm_least, vcm_greatest] = search.variables["vcm"];
    if vcm_least - search.dvcm_v <= 0.0 || vcm_greatest + search.dvcm_v >= supply {
        bail!("[variables] vcm with dvcm_v {} leaves 0 to {supply} V", search.dvcm_v);
    }

    // rows that the tiler draws, at the greatest counts of the box; P0 takes what P1 leaves
    let row_max = f64::from(kit.devices.row_fingers_max);
    let greatest = |name: &str| search.variables[name][1];
    let bias = f64::from(BIAS_FINGERS);
    for (row, fingers, names) in [
        ("vc_row", 4.0 * (greatest("n0_half_fingers") + greatest("n1_half_fingers")) + 2.0, "n0_half_fingers and n1_half_fingers"),
        ("p3_row", 4.0 * greatest("p3_half_fingers") + 2.0, "p3_half_fingers"),
        ("p1p0_row", 4.0 * (greatest("p1_half_fingers") + 1.0) + 2.0, "p1_half_fingers with one P0 finger a half"),
        ("n3_row", 4.0 * greatest("n3_half_fingers") + 2.0, "n3_half_fingers"),
        ("n2_row", 4.0 * greatest("n2_half_fingers") + 2.0 * bias + 2.0, "n2_half_fingers"),
        ("p2_row", 2.0 * greatest("p2_half_fingers") + bias + 2.0, "p2_half_fingers"),
    ] {
        if fingers > row_max {
            bail!("[variables] {names} can reach {fingers} fingers in {row}, over row_fingers_max {row_max}");
        }
    }
    let [n1_least, n1_greatest] = search.variables["n1_half_fingers"];
    let [n0_least, n0_greatest] = search.variables["n0_half_fingers"];
    if n1_least == n1_greatest && n1_least % 2.0 == 0.0 && n0_least == n0_greatest && n0_least % 2.0 == 1.0 {
        bail!("[variables] an odd n0_half_fingers with an even n1_half_fingers can't be drawn, and the ranges allow nothing else");
    }
    if search.variables["p1_half_fingers"][0] < 2.0 {
        bail!("[variables] p1_half_fingers must start at 2: P1's diode net joins its gate through a column between two P1 fingers of one half-row");
    }
    for hold in &search.crossing {
        if !kit.devices.tables.crossings.iter().any(|crossing| crossing.name == hold.corner) {
            let known: Vec<&str> = kit.devices.tables.crossings.iter().map(|crossing| crossing.name.as_str()).collect();
            bail!("[[crossing]] {} is not a crossing corner of {} (it has: {})", hold.corner, kit.name, known.join(", "));
        }
        if !(hold.model_low_vdd.is_finite() && (0.0..0.1).contains(&hold.model_low_vdd)) {
            bail!("[[crossing]] {}: model_low_vdd = {} must lie from 0 to under 0.1", hold.corner, hold.model_low_vdd);
        }
        if hold.vdd.is_empty() || hold.vdd.iter().any(|&vdd| !(vdd.is_finite() && vdd > 0.0 && vdd <= kit.devices.supply_v)) {
            bail!("[[crossing]] {}: vdd = {:?} must be supplies above 0 and at most {} V", hold.corner, hold.vdd, kit.devices.supply_v);
        }
    }
    for hold in &search.low_supply {
        if !(hold.vdd.is_finite() && hold.vdd > 0.0 && hold.vdd <= kit.devices.supply_v) {
            bail!("[[low_supply]] {}: vdd = {} must be above 0 and at most {} V", hold.corner, hold.vdd, kit.devices.supply_v);
        }
        if !(hold.dc_gain_db.is_finite() && hold.dc_gain_db > 0.0) {
            bail!("[[low_supply]] {}: dc_gain_db = {} must be a positive number", hold.corner, hold.dc_gain_db);
        }
    }
    let [k_least, _] = search.variables["k"];
    if k_least <= 0.0 {
        bail!("[variables] k = [{k_least}, ...] must be a positive ratio");
    }
    Ok(())
}

/// Bounds of the genes: a count gene spans [least, greatest + 1) and is floored.
pub fn bounds(search: &Search) -> Vec<(f64, f64)> {
    VARIABLES
        .iter()
        .map(|(name, kind)| {
            let [least, greatest] = search.variables[*name];
            match kind {
                Kind::Real if least == greatest => (least, least + 1e-9),
                Kind::Real => (least, greatest),
                Kind::Count => (least, greatest + 1.0 - 1e-9),
            }
        })
        .collect()
}

fn on_grid(value: f64, grid: f64, least: f64, greatest: f64) -> f64 {
    let snapped = ((value / grid).round() * grid).clamp(least, greatest);
    // a clean decimal, so that the sizing file reads the same on every machine
    (snapped * 1e6).round() / 1e6
}

/// The nearest whole count to `target` inside [least, greatest], and of the other parity when
/// `odd_allowed` is false and the nearest is odd.
fn nearest_count(target: f64, least: u32, greatest: u32, odd_allowed: bool) -> u32 {
    let nearest = (target.round().max(f64::from(least)) as u32).min(greatest);
    if odd_allowed || nearest % 2 == 0 {
        return nearest;
    }
    let below = nearest.checked_sub(1).filter(|&count| count >= least);
    let above = Some(nearest + 1).filter(|&count| count <= greatest);
    match (below, above) {
        (Some(below), Some(above)) => {
            if (target - f64::from(below)).abs() <= (f64::from(above) - target).abs() {
                below
            } else {
                above
            }
        }
        (Some(below), None) => below,
        (None, Some(above)) => above,
        (None, None) => nearest,
    }
}

/// The sizing of one genome. Every count decodes to a row that the tiler can draw: an odd
/// N0 half-row count with an even N1 one moves N1 by one finger a half-row, and P0 takes the
/// count nearest k times P1 that the P1/P0 row holds and that leaves at most two odd nets there.
pub fn decode(genome: &[f64], search: &Search, kit: &Kit) -> Sizing {
    let gene = |name: &str| -> f64 {
        let index = VARIABLES.iter().position(|(known, _)| *known == name).expect("known variable");
        let value = genome[index];
        match (search.drawn.least_l_um.get(name), search.drawn.widest_w_um.get(name)) {
            (Some(least), _) if value < *least => *least,
            (_, Some(widest)) if value > *widest => *widest,
            _ => value,
        }
    };
    let count = |name: &str| -> u32 {
        let [least, greatest] = search.variables[name];
        gene(name).floor().clamp(least, greatest) as u32
    };
    let grid = kit.devices.w_grid_um;
    let size = |group: &str, w: f64, l: f64, fingers: u32| -> DeviceSize {
        let model = search.models[group].clone();
        let device = kit.model(&model).expect("checked in the search file");
        DeviceSize {
            w_um: on_grid(w, grid, device.w_min_um, device.w_max_um),
            l_um: on_grid(l, grid, device.l_min_um, device.l_max_um),
            model,
            fingers,
        }
    };

    let h0 = count("n0_half_fingers");
    let mut h1 = count("n1_half_fingers");
    if h0 % 2 == 1 && h1 % 2 == 0 {
        let [least, _] = search.variables["n1_half_fingers"];
        h1 = if f64::from(h1) > least { h1 - 1 } else { h1 + 1 };
    }

    // P1/P0: two half-rows of P1a, P0a, P1b and P0b, and the end dummies
    let p1_half = count("p1_half_fingers");
    let p0_room = (kit.devices.row_fingers_max - 2) / 4 - p1_half;
    let [k_least, k_greatest] = search.variables["k"];
    let k = gene("k").clamp(k_least, k_greatest);
    let p0_half = nearest_count(k * f64::from(p1_half), 1, p0_room, p1_half % 2 == 0);

    let (input_w, input_l) = (gene("input_w_um"), gene("input_l_um"));
    let (mirror_w, mirror_l) = (gene("mirror_w_um"), gene("mirror_l_um"));
    let (bias_w, bias_l) = (gene("bias_w_um"), gene("bias_l_um"));
    let mut device = BTreeMap::new();
    device.insert("N0".to_string(), size("N0", input_w, input_l, 2 * h0));
    device.insert("N1".to_string(), size("N1", input_w, input_l, 2 * h1));
    device.insert("P3".to_string(), size("P3", gene("p3_w_um"), gene("p3_l_um"), 2 * count("p3_half_fingers")));
    device.insert("P1".to_string(), size("P1", mirror_w, mirror_l, 2 * p1_half));
    device.insert("P0".to_string(), size("P0", mirror_w, mirror_l, 2 * p0_half));
    device.insert("N3".to_string(), size("N3", gene("n3_w_um"), gene("n3_l_um"), 2 * count("n3_half_fingers")));
    device.insert("NB".to_string(), size("NB", bias_w, bias_l, BIAS_FINGERS));
    device.insert("NP".to_string(), size("NP", bias_w, bias_l, BIAS_FINGERS));
    device.insert("N2".to_string(), size("N2", bias_w, bias_l, 2 * count("n2_half_fingers")));
    device.insert("PB".to_string(), size("PB", bias_w, bias_l, BIAS_FINGERS));
    device.insert("P2".to_string(), size("P2", bias_w, bias_l, 2 * count("p2_half_fingers")));
    let vcm_range = search.variables["vcm"];
    let vcm = ((gene("vcm").clamp(vcm_range[0], vcm_range[1]) / 0.001).round() * 0.001 * 1e6).round() / 1e6;
    let amplifier = Amplifier { vcm, ibias_ua: search.ibias_ua, swing_mv: Some((search.dvcm_v * 1e6).round() / 1e3) };
    Sizing { amplifier: Some(amplifier), device }
}

/// Whether the tiler can draw every row of a sizing: the walk of each row, its diode joins,
/// one unit finger a row and the row's length.
pub fn drawable(sizing: &Sizing, kit: &Kit) -> Result<()> {
    for array in ARRAYS {
        let mut fingers = BTreeMap::new();
        let mut total = 2;
        for group in array.groups() {
            let size = sizing.group(group)?;
            let first = sizing.group(array.links[0].group)?;
            if (&size.model, size.w_um, size.l_um) != (&first.model, first.w_um, first.l_um) {
                bail!("{}: {group} is not drawn from the unit finger of {}", array.cell, array.links[0].group);
            }
            fingers.insert(group, size.fingers);
        }
        for link in array.links {
            total += fingers[link.group];
        }
        arrays::row(array, &fingers)?;
        if total > kit.devices.row_fingers_max {
            bail!("{}: {total} fingers, over row_fingers_max", array.cell);
        }
    }
    Ok(())
}

/// Whether the tiler draws every row of a sizing under the kit's drawing rules.
pub fn draws(sizing: &Sizing, kit: &Kit, rules: &crate::layout::rules::Rules) -> Result<()> {
    crate::layout::draw_rows(kit, sizing, rules, None, None).map(|_| ())
}

/// Current mismatch sigma (a fraction) between a mirror's output and its diode, from the
/// Pelgrom coefficients: threshold spread times gm/ID, and the current factor, of both.
pub fn mirror_sigma(pelgrom: &[Coefficients], devices: [(&DeviceSize, f64); 2]) -> Result<f64> {
    let mut variance = 0.0;
    for (size, gm_over_id) in devices {
        let (sigma_vt, sigma_beta) = crate::pelgrom::single_sigmas(pelgrom, size)?;
        variance += (gm_over_id * sigma_vt).powi(2) + sigma_beta.powi(2);
    }
    Ok(variance.sqrt())
}

/// Errors of N2 and P2 at `sigmas` of the combined shift of the input pair's current, which
/// is I_N2 e_N2 - I_P3 e_P2 a side. The direction that moves it most for a given distance
/// weights each error by its variance and its current; `sign` picks up or down.
pub fn mirror_errors(sigmas: f64, sign: f64, n2: (f64, f64), p3: (f64, f64)) -> (f64, f64) {
    let (current_n2, sigma_n2) = n2;
    let (current_p3, sigma_p3) = p3;
    let combined = ((current_n2 * sigma_n2).powi(2) + (current_p3 * sigma_p3).powi(2)).sqrt();
    if combined == 0.0 {
        return (0.0, 0.0);
    }
    let n2_error = sign * sigmas * sigma_n2 * sigma_n2 * current_n2 / combined;
    let p2_error = -sign * sigmas * sigma_p3 * sigma_p3 * current_p3 / combined;
    (n2_error, p2_error)
}

/// Current of N0 plus N1 a side when N2 and P2 move by their errors.
#[cfg(test)]
pub fn input_pair_current(current_n2: f64, current_p3: f64, n2_error: f64, p2_error: f64) -> f64 {
    current_n2 * (1.0 + n2_error) - current_p3 * (1.0 + p2_error)
}

/// One evaluated case: its label and the figures that the rows read.
#[derive(Debug, Clone)]
pub struct CaseFigures {
    pub label: String,
    pub gain_db: f64,
    pub gbw_mhz: f64,
    pub pm_deg: f64,
    pub idd_ua: f64,
    pub vos_mv: f64,
    pub out_range_vdd: f64,
    pub fom: f64,
    pub least_margin_v: f64,
    pub least_margin_device: &'static str,
    /// Mirror pole at ob over the GBW
    pub ob_pole_ratio: f64,
}

impl CaseFigures {
    fn from(label: String, figures: &Figures) -> CaseFigures {
        let (device, margin) = least(&figures.op);
        CaseFigures {
            label,
            gain_db: figures.gain_db,
            gbw_mhz: figures.gbw_mhz,
            pm_deg: figures.pm_deg,
            idd_ua: figures.idd_ua,
            vos_mv: figures.vos_mv,
            out_range_vdd: figures.out_range_vdd,
            fom: figures.fom,
            least_margin_v: margin,
            least_margin_device: device,
            ob_pole_ratio: figures.pole_ob_hz / (figures.gbw_mhz * 1e6),
        }
    }

    pub fn figure(&self, name: &str) -> f64 {
        match name {
            "gain_db" => self.gain_db,
            "gbw_mhz" => self.gbw_mhz,
            "pm_deg" => self.pm_deg,
            "idd_ua" => self.idd_ua,
            "vos_mv" => self.vos_mv,
            "out_range_vdd" => self.out_range_vdd,
            "fom" => self.fom,
            "margin_v" => self.least_margin_v,
            _ => f64::NAN,
        }
    }
}

/// The device with the least saturation margin; a margin that is not a number wins, so that it
/// is not passed over.
fn least(op: &OperatingPoint) -> (&'static str, f64) {
    crate::model::margins(op).into_iter().fold(("none", f64::INFINITY), |held, (name, margin)| {
        if held.1.is_nan() {
            held
        } else if margin.is_nan() || margin < held.1 || (margin == held.1 && name < held.0) {
            (name, margin)
        } else {
            held
        }
    })
}

/// The worst case of each row among the cases that give it a finite value (the output range
/// and offset are worked out in the nominal case of each corner only). Equal values go to
/// the label that sorts first, so the order of the cases does not matter.
pub fn worst_cases<'a>(rows: &[SpecRow], cases: &'a [CaseFigures]) -> Vec<(String, Option<&'a CaseFigures>)> {
    let cases: Vec<&CaseFigures> = cases.iter().filter(|case| !case.label.ends_with(CROSSING) && !case.label.ends_with(LOW_SUPPLY)).collect();
    rows.iter()
        .map(|row| {
            let figure = row.figure.rsplit('.').next().unwrap_or_default();
            let values: Vec<(&str, f64)> = cases
                .iter()
                .map(|case| (case.label.as_str(), case.figure(figure)))
                .filter(|(_, value)| !value.is_nan())
                .collect();
            let label = report::worst(row, &values);
            (row.name.clone(), label.and_then(|label| cases.iter().copied().find(|case| case.label == label)))
        })
        .collect()
}

/// Label ending of a case at a crossing corner, which holds the output range at its limit and is
/// left out of every other row.
pub const CROSSING: &str = " crossing";

/// Label ending of a case at a lower supply, which holds the gain alone.
pub const LOW_SUPPLY: &str = " low supply";

/// The least ratio of the mirror pole to the GBW over the cases that have a GBW; a ratio that
/// is not a number wins.
fn least_pole_ratio(cases: &[CaseFigures]) -> f64 {
    cases
        .iter()
        .filter(|case| !case.label.ends_with(CROSSING) && !case.label.ends_with(LOW_SUPPLY))
        .map(|case| case.ob_pole_ratio)
        .fold(f64::INFINITY, |least, ratio| if least.is_nan() || ratio.is_nan() { f64::NAN } else { least.min(ratio) })
}

/// Tables of one crossing at one supply, and how far the model reads the output range under the
/// range bench there.
pub struct CrossingTables {
    pub tables: CornerTables,
    pub model_low_vdd: f64,
}

/// What the search needs loaded before the first evaluation.
pub struct SizeProblem {
    pub kit: Kit,
    pub search: Search,
    pub rows: Vec<SpecRow>,
    pub corners: Vec<CornerTables>,
    /// Tables of each held crossing at each of its supplies
    pub crossings: Vec<CrossingTables>,
    /// Tables of each low-supply hold at its supply, with the gain held there
    pub low_supply: Vec<(CornerTables, f64)>,
    pub pelgrom: Vec<Coefficients>,
    pub wiring: WiringSource,
    /// Every evaluated genome that meets each binding row at its limit, with its worst-corner
    /// gain and FOM. Evaluations push from several threads, so the order is not kept.
    pub at_limits: Mutex<Vec<(Vec<f64>, f64, f64)>>,
}

/// Outcome of one candidate.
#[derive(Debug, Clone)]
pub struct Outcome {
    pub cases: Vec<CaseFigures>,
    /// Worst over corners of the nominal case
    pub worst_gain_db: f64,
    pub worst_fom: f64,
    /// Shortfall against the rows held inside their limits by the margins
    pub violation: f64,
    /// Shortfall against the rows' own limits
    pub limit_violation: f64,
    /// A case that the model could not solve
    pub failure: Option<String>,
}

impl SizeProblem {
    /// The six binding rows of the limits file in the order of ROWS; a missing one is an error.
    pub fn binding_rows(rows: &[SpecRow], limits: &Path) -> Result<Vec<SpecRow>> {
        ROWS.iter()
            .map(|(name, figure)| {
                let row = rows
                    .iter()
                    .find(|row| row.name == *name && row.binding())
                    .with_context(|| format!("{} has no binding row {name}", limits.display()))?;
                if !row.figure.ends_with(&format!(".{figure}")) {
                    bail!("{}: row {name} reads {}, not a .{figure} figure", limits.display(), row.figure);
                }
                Ok(row.clone())
            })
            .collect()
    }

    pub fn outcome(&self, sizing: &Sizing) -> Outcome {
        self.outcome_by(sizing, Method::Newton)
    }

    fn outcome_by(&self, sizing: &Sizing, method: Method) -> Outcome {
        match self.cases(sizing, method) {
            Ok(cases) => self.judge(cases),
            Err(error) => Outcome {
                cases: Vec::new(),
                worst_gain_db: f64::NAN,
                worst_fom: f64::NAN,
                violation: 1e3,
                limit_violation: 1e3,
                failure: Some(format!("{error:#}")),
            },
        }
    }

    fn cases(&self, sizing: &Sizing, method: Method) -> Result<Vec<CaseFigures>> {
        let wiring = self.wiring.wiring(&self.kit, sizing).context("wiring estimate")?;
        let model = Model::new(&self.kit, sizing)?.with_method(method).with_wiring(wiring);
        let search = &self.search;
        let mut cases = Vec::new();
        for tables in &self.corners {
            let corner = &tables.corner.name;
            let nominal = model.evaluate(tables, &self.pelgrom, Detail { vc_only: false, output_range: true, flicker_corner: false })?;
            cases.push(CaseFigures::from(format!("{corner} nominal"), &nominal));

            // mirror errors from this corner's gm/ID
            let devices = &nominal.op.devices;
            let ratio = |name: &str| devices[name].row.gm / devices[name].row.id;
            let sigma_n2 = mirror_sigma(&self.pelgrom, [(model.group("N2"), ratio("N2")), (model.group("NB"), ratio("NB"))])?;
            let sigma_p2 = mirror_sigma(
                &self.pelgrom,
                [(model.group("P2"), ratio("P2")), (model.group("PB"), ratio("PB"))],
            )?;
            let n2 = (devices["N2"].row.id, sigma_n2);
            let p3 = (devices["P3"].row.id, sigma_p2);
            for dvcm in [-search.dvcm_v, 0.0, search.dvcm_v] {
                for sign in [1.0, -1.0] {
                    let (n2_error, p2_error) = mirror_errors(search.mirror_sigmas, sign, n2, p3);
                    let case = Case { dvcm, n2_error, p2_error };
                    let detail = Detail { vc_only: false, output_range: false, flicker_corner: false };
                    let figures = model.with_case(case).evaluate_from(tables, &self.pelgrom, detail, Some(&nominal.op.nodes))?;
                    let label = format!("{corner} {:+.0}mV {}", dvcm * 1e3, if sign > 0.0 { "n2up" } else { "n2down" });
                    let mut case_figures = CaseFigures::from(label, &figures);
                    // offset is held at the nominal case
                    case_figures.vos_mv = f64::NAN;
                    cases.push(case_figures);
                }
            }
        }

        // the output range and every saturation margin at the crossings
        for CrossingTables { tables, .. } in &self.crossings {
            let figures = model.evaluate(tables, &self.pelgrom, Detail { vc_only: false, output_range: true, flicker_corner: false })?;
            let mut case = CaseFigures::from(format!("{}{CROSSING}", tables.corner.name), &figures);
            (case.gain_db, case.gbw_mhz, case.pm_deg, case.idd_ua, case.vos_mv, case.fom) = (f64::NAN, f64::NAN, f64::NAN, f64::NAN, f64::NAN, f64::NAN);
            cases.push(case);
        }

        // the gain alone at the lower supplies
        for (tables, _) in &self.low_supply {
            let figures = model.evaluate(tables, &self.pelgrom, Detail { vc_only: false, output_range: false, flicker_corner: false })?;
            let mut case = CaseFigures::from(format!("{}{LOW_SUPPLY}", tables.corner.name), &figures);
            (case.gbw_mhz, case.pm_deg, case.idd_ua, case.vos_mv, case.out_range_vdd, case.fom, case.ob_pole_ratio) = (f64::NAN, f64::NAN, f64::NAN, f64::NAN, f64::NAN, f64::NAN, f64::NAN);
            case.least_margin_v = f64::INFINITY;
            cases.push(case);
        }
        Ok(cases)
    }

    fn judge(&self, cases: Vec<CaseFigures>) -> Outcome {
        let violation = self.shortfall(&cases, true);
        let limit_violation = self.shortfall(&cases, false);
        let nominal: Vec<&CaseFigures> = cases.iter().filter(|case| case.label.ends_with(" nominal")).collect();
        let worst_gain_db = nominal.iter().map(|case| case.gain_db).fold(f64::INFINITY, f64::min);
        let worst_fom = nominal.iter().map(|case| case.fom).fold(f64::INFINITY, f64::min);
        Outcome { cases, worst_gain_db, worst_fom, violation, limit_violation, failure: None }
    }

    /// Sum of the rows' shortfalls, each divided by its target, against the held targets or
    /// against the limits themselves, with every saturation margin held in both.
    fn shortfall(&self, cases: &[CaseFigures], held: bool) -> f64 {
        let mut violation = 0.0;
        for (row, (_, worst)) in self.rows.iter().zip(worst_cases(&self.rows, cases)) {
            let Some(worst) = worst else {
                violation += 1.0;
                continue;
            };
            let figure = row.figure.rsplit('.').next().unwrap_or_default();
            let value = worst.figure(figure);
            let target = if held { self.target(row) } else { row.min.or(row.max).unwrap_or(f64::NAN) };
            let shortfall = match (row.min, row.max) {
                (Some(_), _) => (target - value) / target.abs(),
                (None, Some(_)) => (value - target) / target.abs(),
                (None, None) => 0.0,
            };
            if !value.is_finite() {
                violation += 1.0;
            } else if shortfall > 0.0 {
                violation += shortfall;
            }
            // at a crossing the output range is held at the row's limit, because the margins
            // are room for extraction at the locked corners
            if row.name == "output_range" {
                for (case, target) in self.crossing_targets(row, cases) {
                    let value = case.out_range_vdd;
                    if !value.is_finite() {
                        violation += 1.0;
                    } else if value < target {
                        violation += (target - value) / target.abs();
                    }
                }
            }
        }
        // a figure that every case must have, or that a nominal case must have, and that is not
        // a number counts as a miss; min and max below would pass over it
        for case in cases {
            let missing = if case.label.ends_with(LOW_SUPPLY) {
                !case.gain_db.is_finite()
            } else if case.label.ends_with(CROSSING) {
                !(case.out_range_vdd.is_finite() && case.least_margin_v.is_finite())
            } else {
                let nominal = case.label.ends_with(" nominal");
                let required = [case.gain_db, case.gbw_mhz, case.pm_deg, case.idd_ua, case.fom, case.least_margin_v];
                let detailed = [case.vos_mv, case.out_range_vdd];
                required.iter().any(|value| !value.is_finite()) || (nominal && detailed.iter().any(|value| !value.is_finite()))
            };
            if missing {
                violation += 1.0;
            }
        }
        for (case, target) in self.low_supply_gains(cases) {
            if !case.gain_db.is_finite() {
                violation += 1.0;
            } else if case.gain_db < target {
                violation += (target - case.gain_db) / target;
            }
        }
        let least_margin = cases.iter().map(|case| case.least_margin_v).fold(f64::INFINITY, f64::min);
        if least_margin < self.search.saturation_v {
            violation += (self.search.saturation_v - least_margin) / 0.1;
        }
        let least_ratio = least_pole_ratio(cases);
        if least_ratio.is_nan() {
            violation += 1.0;
        } else if least_ratio < self.search.mirror_pole_gbw {
            violation += (self.search.mirror_pole_gbw - least_ratio) / self.search.mirror_pole_gbw;
        }
        violation
    }

    /// Each crossing case with its output-range target: the row's limit less the model's error
    /// at that crossing.
    fn crossing_targets<'a>(&self, row: &SpecRow, cases: &'a [CaseFigures]) -> Vec<(&'a CaseFigures, f64)> {
        let limit = row.min.unwrap_or(f64::NAN);
        cases
            .iter()
            .filter(|case| case.label.ends_with(CROSSING))
            .map(|case| {
                let low = self
                    .crossings
                    .iter()
                    .find(|crossing| case.label == format!("{}{CROSSING}", crossing.tables.corner.name))
                    .map_or(f64::NAN, |crossing| crossing.model_low_vdd);
                (case, limit - low)
            })
            .collect()
    }

    /// Each low-supply case with the gain that it holds; the cases come in the order of the holds.
    pub fn low_supply_gains<'a>(&self, cases: &'a [CaseFigures]) -> Vec<(&'a CaseFigures, f64)> {
        cases.iter().filter(|case| case.label.ends_with(LOW_SUPPLY)).zip(self.low_supply.iter().map(|(_, gain)| *gain)).collect()
    }

    /// A row's limit moved inward by its extraction margin; offset is held at offset_hold_mv.
    pub fn target(&self, row: &SpecRow) -> f64 {
        let margin = &self.search.margin;
        match row.name.as_str() {
            "dc_gain" => row.min.unwrap_or(f64::NAN) + margin.dc_gain_db,
            "gbw" => row.min.unwrap_or(f64::NAN) * (1.0 + margin.gbw_fraction),
            "phase_margin" => row.min.unwrap_or(f64::NAN) + margin.phase_margin_deg,
            "supply_current" => row.max.unwrap_or(f64::NAN) * (1.0 - margin.supply_current_fraction),
            "offset_sigma" => row.max.unwrap_or(f64::NAN).min(self.search.offset_hold_mv),
            "output_range" => row.min.unwrap_or(f64::NAN) + margin.output_range_vdd,
            _ => row.min.or(row.max).unwrap_or(f64::NAN),
        }
    }
}

impl Problem for SizeProblem {
    fn bounds(&self) -> Vec<(f64, f64)> {
        bounds(&self.search)
    }

    fn evaluate(&self, genome: &[f64]) -> Evaluation {
        let sizing = decode(genome, &self.search, &self.kit);
        let outcome = self.outcome(&sizing);
        if outcome.failure.is_some() {
            return Evaluation { objectives: vec![0.0, 0.0], violation: outcome.violation };
        }
        if outcome.limit_violation == 0.0 {
            self.at_limits.lock().expect("no evaluation panics while it holds the archive").push((genome.to_vec(), outcome.worst_gain_db, outcome.worst_fom));
        }
        Evaluation { objectives: vec![-outcome.worst_gain_db, -outcome.worst_fom], violation: outcome.violation }
    }
}

/// The chosen member of a final population: the feasible one with the best worst-corner FOM,
/// or, when none is feasible, the one with the least violation. Ties go to the lower index.
pub fn choose(population: &[Individual]) -> usize {
    let mut best = 0;
    for (index, member) in population.iter().enumerate() {
        let held = &population[best].evaluation;
        let this = &member.evaluation;
        let better = match (this.violation == 0.0, held.violation == 0.0) {
            (true, false) => true,
            (false, true) => false,
            (true, true) => this.objectives[1] < held.objectives[1],
            (false, false) => this.violation < held.violation,
        };
        if better {
            best = index;
        }
    }
    best
}

pub fn settings(search: &Search, threads: usize) -> Settings {
    Settings {
        population: search.population,
        generations: search.generations,
        seed: search.seed,
        crossover_probability: 0.9,
        crossover_eta: 15.0,
        mutation_eta: 20.0,
        threads,
    }
}

/// The chosen sizing as the file that the tiler and the model read, with a header that names
/// the command, the seed and the predicted figures.
pub fn sizing_text(kit: &Kit, search_path: &Path, search: &Search, sizing: &Sizing, summary: &[String], wiring: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "# Generated by temvc size --kit {} from {} (seed {}, population {}, generations {}); do not edit.",
        kit.name,
        search_path.display(),
        search.seed,
        search.population,
        search.generations
    );
    let _ = writeln!(text, "# Predicted by the equation model with {}, worst case over corners, input offsets and mirror errors:", wiring);
    for line in summary {
        let _ = writeln!(text, "#   {line}");
    }
    let _ = writeln!(text, "# w_um is the width of one finger, fingers counts one side (N0 is N0a, and N0b has as many).");
    let _ = writeln!(text, "# The mirror ratio k is P0's fingers over P1's.");
    let _ = writeln!(text, "\nkit = \"{}\"\n", kit.name);
    let amplifier = sizing.amplifier.as_ref().expect("decoded sizings have an amplifier");
    let _ = writeln!(text, "[amplifier]\nvcm = {}\nibias_ua = {}", amplifier.vcm, amplifier.ibias_ua);
    if let Some(swing) = amplifier.swing_mv {
        let _ = writeln!(text, "swing_mv = {}", number(swing));
    }
    text.push('\n');
    for group in GROUPS {
        let size = &sizing.device[group];
        let _ = writeln!(
            text,
            "[device.{group}]\nmodel = \"{}\"\nw_um = {}\nl_um = {}\nfingers = {}\n",
            size.model,
            number(size.w_um),
            number(size.l_um),
            size.fingers
        );
    }
    text.trim_end().to_string() + "\n"
}

/// A grid value with a decimal point, so that TOML reads it as a float.
fn number(value: f64) -> String {
    let text = format!("{value}");
    if text.contains('.') || text.contains('e') {
        text
    } else {
        format!("{text}.0")
    }
}

/// Lines of the predicted figures of one outcome, one a row, with the worst case and verdict.
pub fn summary(problem: &SizeProblem, outcome: &Outcome) -> (Vec<String>, Vec<String>) {
    let mut lines = Vec::new();
    let mut misses = Vec::new();
    if let Some(failure) = &outcome.failure {
        misses.push(format!("no operating point: {failure}"));
        return (lines, misses);
    }
    for (row, (_, worst)) in problem.rows.iter().zip(worst_cases(&problem.rows, &outcome.cases)) {
        let Some(worst) = worst else { continue };
        let figure = row.figure.rsplit('.').next().unwrap_or_default();
        let value = worst.figure(figure);
        let verdict = if row.met(value) { "met" } else { "miss" };
        lines.push(format!("{} = {value:.3} {} at {} (limit {}, held at {:.3}), {verdict}", row.name, row.unit, worst.label, row.limit_text(), problem.target(row)));
        if !row.met(value) {
            misses.push(format!("{} = {value:.3} {} at {}, limit {}", row.name, row.unit, worst.label, row.limit_text()));
        }
    }
    for row in problem.rows.iter().filter(|row| row.name == "output_range") {
        for (case, target) in problem.crossing_targets(row, &outcome.cases) {
            let value = case.out_range_vdd;
            let low = row.min.unwrap_or(f64::NAN) - target;
            let verdict = if value >= target { "met" } else { "miss" };
            lines.push(format!(
                "{} = {value:.3} {} at {} (limit {}, held at {target:.3}, the model reading {low:.3} under the range bench here), {verdict}",
                row.name, row.unit, case.label, row.limit_text()
            ));
            if value < target {
                misses.push(format!("{} = {value:.3} {} at {}, held at {target:.3} for the limit {}", row.name, row.unit, case.label, row.limit_text()));
            }
        }
    }
    for (case, target) in problem.low_supply_gains(&outcome.cases) {
        let value = case.gain_db;
        let verdict = if value >= target { "met" } else { "miss" };
        lines.push(format!("dc_gain = {value:.3} dB at {} (held at {target:.3}), {verdict}", case.label));
        if !(value >= target) {
            misses.push(format!("dc_gain = {value:.3} dB at {}, held at {target:.3}", case.label));
        }
    }
    let ratio = least_pole_ratio(&outcome.cases);
    lines.push(format!("least mirror pole over GBW = {ratio:.2} (held at {:.2})", problem.search.mirror_pole_gbw));
    if !(ratio >= problem.search.mirror_pole_gbw) {
        misses.push(format!("mirror pole at ob only {ratio:.2} times the GBW, where the model's GBW does not hold"));
    }
    if let Some(case) = outcome.cases.iter().min_by(|a, b| a.least_margin_v.total_cmp(&b.least_margin_v).then(a.label.cmp(&b.label))) {
        lines.push(format!("least saturation margin = {:.1} mV, {} at {}", case.least_margin_v * 1e3, case.least_margin_device, case.label));
        if case.least_margin_v < 0.0 {
            misses.push(format!("{} out of saturation at {}", case.least_margin_device, case.label));
        }
    }
    (lines, misses)
}

impl SizeProblem {
    /// The search file, the binding rows and every table that the evaluations read.
    pub fn load(kits: &Path, kit_name: &str, search_path: &Path, limits: &Path, tables_dir: &Path) -> Result<SizeProblem> {
        let kit = crate::kit::open(kits, kit_name)?;
        let search = load_search(search_path, &kit)?;
        let rows = SizeProblem::binding_rows(&report::spec_rows(limits)?, limits)?;
        let mut corners = Vec::new();
        let models: Vec<&str> = search.models.values().map(String::as_str).collect();
        for corner in sweep::corners(limits)? {
            corners.push(CornerTables::load(tables_dir, &corner, &models)?);
        }
        let mut crossings = Vec::new();
        for hold in &search.crossing {
            let table_corner = sweep::table_corners(limits, &kit)?
                .into_iter()
                .find(|corner| corner.name == hold.corner)
                .expect("crossing checked against the kit");
            for &vdd in &hold.vdd {
                // the tables are swept at the kit's supply and read here at a lower one
                let mut tables = CornerTables::load(tables_dir, &table_corner, &models)?;
                tables.corner.vdd = vdd;
                tables.corner.name = format!("{} {}V", hold.corner, vdd);
                crossings.push(CrossingTables { tables, model_low_vdd: hold.model_low_vdd });
            }
        }
        let mut low_supply = Vec::new();
        let limit_corners = sweep::corners(limits)?;
        for hold in &search.low_supply {
            let Some(corner) = limit_corners.iter().find(|corner| corner.name == hold.corner) else {
                let known: Vec<&str> = limit_corners.iter().map(|corner| corner.name.as_str()).collect();
                bail!("{}: [[low_supply]] {} is not a corner of {} (it has: {})", search_path.display(), hold.corner, limits.display(), known.join(", "));
            };
            let mut tables = CornerTables::load(tables_dir, corner, &models)?;
            tables.corner.vdd = hold.vdd;
            tables.corner.name = format!("{} {}V", hold.corner, hold.vdd);
            low_supply.push((tables, hold.dc_gain_db));
        }
        let pelgrom_path = tables_dir.join("pelgrom.tsv");
        let pelgrom = crate::pelgrom::load(&pelgrom_path).context("run make tables first")?;
        let wiring = WiringSource::of(search.wiring.as_ref(), &kit).with_context(|| format!("search file {}", search_path.display()))?;
        Ok(SizeProblem { kit, search, rows, corners, crossings, low_supply, pelgrom, wiring, at_limits: Mutex::new(Vec::new()) })
    }
}

/// temvc size: the search, its front and the chosen sizing. Everything that can be refused is
/// checked before the search starts, so a refusal writes nothing.
pub fn run(kits: &Path, kit_name: &str, search_path: &Path, limits: &Path, tables_dir: &Path, out: &Path, threads: usize) -> Result<()> {
    let problem = SizeProblem::load(kits, kit_name, search_path, limits, tables_dir)?;

    println!(
        "temvc size: kit {}, {} variables, population {}, generations {}, seed {}, {} corners",
        problem.kit.name,
        VARIABLES.len(),
        problem.search.population,
        problem.search.generations,
        problem.search.seed,
        problem.corners.len()
    );
    let generations = problem.search.generations;
    let mut progress = |generation: usize, population: &[Individual]| {
        if generation % 5 == 0 || generation == generations {
            let feasible: Vec<&Individual> = population.iter().filter(|member| member.evaluation.violation == 0.0).collect();
            let best = feasible.iter().map(|member| -member.evaluation.objectives[1]).fold(f64::NAN, f64::max);
            let least = population.iter().map(|member| member.evaluation.violation).fold(f64::INFINITY, f64::min);
            println!("generation {generation:4}: {:3} feasible, best worst-corner FOM {best:.1}, least violation {least:.4}", feasible.len());
        }
    };
    let population = nsga::run(&problem, &settings(&problem.search, threads), &mut progress)?;

    let chosen_index = choose(&population);
    let chosen = decode(&population[chosen_index].genome, &problem.search, &problem.kit);
    drawable(&chosen, &problem.kit).context("the chosen sizing can't be drawn")?;
    let rules_path = problem.kit.dir.join("rules.toml");
    if rules_path.exists() {
        let rules = crate::layout::rules::Rules::load(&rules_path)?;
        draws(&chosen, &problem.kit, &rules).context("the chosen sizing can't be drawn under the kit's rules")?;
    }
    let outcome = problem.outcome(&chosen);
    let (lines, misses) = summary(&problem, &outcome);

    // front, worst-corner FOM first
    let mut front: Vec<(Sizing, Outcome, &Individual)> = nsga::first_front(&population)
        .into_iter()
        .map(|member| {
            let sizing = decode(&member.genome, &problem.search, &problem.kit);
            let outcome = problem.outcome(&sizing);
            (sizing, outcome, member)
        })
        .collect();
    front.sort_by(|a, b| {
        a.2.evaluation.objectives[1].total_cmp(&b.2.evaluation.objectives[1]).then(a.2.evaluation.objectives[0].total_cmp(&b.2.evaluation.objectives[0]))
    });
    let front: Vec<(Sizing, Outcome)> = front.into_iter().map(|(sizing, outcome, _)| (sizing, outcome)).collect();
    let csv = front_csv(&problem, &front, "first front of the final population");

    // the trade of gain against FOM among the points that meet every row at its limit, which
    // the final population no longer shows when no point meets the margins
    let at_limits = limit_front(&problem.at_limits.lock().expect("search finished").clone());
    let limit_rows: Vec<(Sizing, Outcome)> = at_limits
        .iter()
        .map(|(genome, _, _)| {
            let sizing = decode(genome, &problem.search, &problem.kit);
            let outcome = problem.outcome(&sizing);
            (sizing, outcome)
        })
        .collect();
    let limits_csv = front_csv(&problem, &limit_rows, "model figures of every evaluated point that meets each binding row at its own limit, with no margin, and every saturation margin, crossing and the mirror pole held");
    let svg = front_svg(&problem, &population, chosen_index, &at_limits)?;
    let text = sizing_text(&problem.kit, search_path, &problem.search, &chosen, &lines, &problem.wiring.describe());
    crate::sizing::parse_text(&text, &problem.kit).context("the chosen sizing does not read back")?;

    std::fs::create_dir_all(out).with_context(|| format!("cannot create {}", out.display()))?;
    crate::files::write_atomic(&out.join("front.csv"), csv.as_bytes())?;
    crate::files::write_atomic(&out.join("front_limits.csv"), limits_csv.as_bytes())?;
    crate::files::write_atomic(&out.join("front.svg"), svg.as_bytes())?;
    crate::files::write_atomic(&out.join("sizing.toml"), text.as_bytes())?;
    crate::files::write_atomic(&out.join("population.csv"), population_csv(&problem, &population).as_bytes())?;

    println!("chosen point ({}):", if population[chosen_index].evaluation.violation == 0.0 { "feasible" } else { "least violation, none is feasible" });
    for line in &lines {
        println!("  {line}");
    }
    if misses.is_empty() {
        println!("predicted misses: none");
    } else {
        println!("predicted misses: {}", misses.len());
        for miss in &misses {
            println!("  {miss}");
        }
    }
    match (at_limits.first(), at_limits.last()) {
        (Some(first), Some(last)) => println!(
            "front of the points that meet every row at its limit: {} points, gain {:.2} to {:.2} dB, worst-corner FOM {:.1} to {:.1}",
            at_limits.len(),
            first.1,
            last.1,
            last.2,
            first.2
        ),
        _ => println!("front of the points that meet every row at its limit: no such point was evaluated"),
    }
    for name in ["front.csv", "front_limits.csv", "front.svg", "sizing.toml", "population.csv"] {
        println!("{}", out.join(name).display());
    }
    Ok(())
}

/// temvc bench-size: the search of a search file on one thread, timed over its evaluations
/// alone (the tables are loaded before the clock starts). Prints ms a candidate and candidates
/// a second; a benchmark, not a test.
pub fn bench(kits: &Path, kit_name: &str, search_path: &Path, limits: &Path, tables_dir: &Path, repeats: usize) -> Result<()> {
    let problem = SizeProblem::load(kits, kit_name, search_path, limits, tables_dir)?;
    let search = &problem.search;
    let candidates = search.population * (search.generations + 1);
    let mut times = Vec::new();
    let mut chosen = Vec::new();
    for _ in 0..repeats.max(1) {
        let start = std::time::Instant::now();
        let population = nsga::run(&problem, &settings(search, 1), &mut |_, _| {})?;
        times.push(start.elapsed().as_secs_f64());
        chosen.push(population[choose(&population)].evaluation.clone());
    }
    times.sort_by(f64::total_cmp);
    let median = times[times.len() / 2];
    let per_candidate_ms = median * 1e3 / candidates as f64;
    println!(
        "{kit_name}: {} ({candidates} candidates, population {}, generations {}, seed {}), median of {} runs on one thread",
        search_path.display(),
        search.population,
        search.generations,
        search.seed,
        times.len()
    );
    println!("{kit_name}: {per_candidate_ms:.3} ms a candidate, {:.0} candidates a second", 1e3 / per_candidate_ms);
    let evaluation = &chosen[0];
    println!(
        "{kit_name}: chosen point: worst-corner gain {:.4} dB, FOM {:.3}, violation {:.6}",
        -evaluation.objectives[0],
        -evaluation.objectives[1],
        evaluation.violation
    );
    Ok(())
}

/// The genomes of the final population, one a line, as the solver tests read them back.
fn population_csv(problem: &SizeProblem, population: &[Individual]) -> String {
    let search = &problem.search;
    let mut text = format!(
        "# temvc size: kit {}, seed {}, population {}, generations {}; genomes of the final population\n",
        problem.kit.name, search.seed, search.population, search.generations
    );
    let names: Vec<&str> = VARIABLES.iter().map(|(name, _)| *name).collect();
    let _ = writeln!(text, "{}", names.join(","));
    for member in population {
        let genes: Vec<String> = member.genome.iter().map(|gene| format!("{gene:e}")).collect();
        let _ = writeln!(text, "{}", genes.join(","));
    }
    text
}

fn front_csv(problem: &SizeProblem, front: &[(Sizing, Outcome)], what: &str) -> String {
    let mut text = String::new();
    let search = &problem.search;
    let _ = writeln!(
        text,
        "# temvc size: kit {}, seed {}, population {}, generations {}; {what}, best worst-corner FOM first",
        problem.kit.name, search.seed, search.population, search.generations
    );
    let mut header = vec!["point".to_string(), "feasible".into(), "violation".into(), "worst_gain_db".into(), "worst_fom".into(), "vcm".into(), "k".into()];
    for group in GROUPS {
        for field in ["w_um", "l_um", "fingers"] {
            header.push(format!("{group}_{field}"));
        }
    }
    for row in &problem.rows {
        header.push(format!("{}_tt", row.name));
        header.push(format!("{}_worst", row.name));
        header.push(format!("{}_worst_case", row.name));
    }
    let _ = writeln!(text, "{}", header.join(","));
    for (index, (sizing, outcome)) in front.iter().enumerate() {
        let amplifier = sizing.amplifier.as_ref().expect("decoded");
        let mut fields = vec![
            index.to_string(),
            (outcome.violation == 0.0).to_string(),
            format!("{:.6}", outcome.violation),
            format!("{:.4}", outcome.worst_gain_db),
            format!("{:.4}", outcome.worst_fom),
            format!("{}", amplifier.vcm),
            format!("{:.4}", f64::from(sizing.device["P0"].fingers) / f64::from(sizing.device["P1"].fingers)),
        ];
        for group in GROUPS {
            let size = &sizing.device[group];
            fields.push(number(size.w_um));
            fields.push(number(size.l_um));
            fields.push(size.fingers.to_string());
        }
        let worst = worst_cases(&problem.rows, &outcome.cases);
        for (row, (_, case)) in problem.rows.iter().zip(worst) {
            let figure = row.figure.rsplit('.').next().unwrap_or_default();
            let typical = outcome.cases.iter().find(|case| case.label == "tt nominal").map_or(f64::NAN, |case| case.figure(figure));
            fields.push(format!("{typical:.4}"));
            fields.push(case.map_or("nan".into(), |case| format!("{:.4}", case.figure(figure))));
            fields.push(case.map_or("none".into(), |case| case.label.clone()));
        }
        let _ = writeln!(text, "{}", fields.join(","));
    }
    text
}

/// The points that no other point beats in both worst-corner gain and FOM, best FOM first.
/// Equal points are kept once, and the order of the input does not matter.
pub fn limit_front(points: &[(Vec<f64>, f64, f64)]) -> Vec<(Vec<f64>, f64, f64)> {
    let mut sorted: Vec<&(Vec<f64>, f64, f64)> = points.iter().filter(|(_, gain, fom)| gain.is_finite() && fom.is_finite()).collect();
    sorted.sort_by(|a, b| {
        b.2.total_cmp(&a.2).then(b.1.total_cmp(&a.1)).then_with(|| {
            a.0.iter().zip(&b.0).map(|(x, y)| x.total_cmp(y)).find(|order| order.is_ne()).unwrap_or(std::cmp::Ordering::Equal)
        })
    });
    let mut front: Vec<(Vec<f64>, f64, f64)> = Vec::new();
    for point in sorted {
        if front.last().is_none_or(|(_, gain, _)| point.1 > *gain) {
            front.push(point.clone());
        }
    }
    front
}

fn front_svg(problem: &SizeProblem, population: &[Individual], chosen: usize, at_limits: &[(Vec<f64>, f64, f64)]) -> Result<String> {
    use plotters::prelude::*;
    let points: Vec<(f64, f64, bool)> = population
        .iter()
        .map(|member| (-member.evaluation.objectives[1], -member.evaluation.objectives[0], member.evaluation.violation == 0.0))
        .filter(|(fom, gain, _)| fom.is_finite() && gain.is_finite() && (*fom != 0.0 || *gain != 0.0))
        .collect();
    let limit_points: Vec<(f64, f64)> = at_limits.iter().map(|(_, gain, fom)| (*fom, *gain)).collect();
    let (mut fom_low, mut fom_high, mut gain_low, mut gain_high) = (f64::INFINITY, f64::NEG_INFINITY, f64::INFINITY, f64::NEG_INFINITY);
    for (fom, gain) in points.iter().map(|(fom, gain, _)| (fom, gain)).chain(limit_points.iter().map(|(fom, gain)| (fom, gain))) {
        fom_low = fom_low.min(*fom);
        fom_high = fom_high.max(*fom);
        gain_low = gain_low.min(*gain);
        gain_high = gain_high.max(*gain);
    }
    if points.is_empty() && limit_points.is_empty() {
        (fom_low, fom_high, gain_low, gain_high) = (0.0, 1.0, 0.0, 1.0);
    }
    let pad = |low: f64, high: f64| {
        let span = (high - low).max(1e-6);
        (low - 0.05 * span, high + 0.05 * span)
    };
    let (fom_low, fom_high) = pad(fom_low, fom_high);
    let (gain_low, gain_high) = pad(gain_low, gain_high);
    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, (720, 480)).into_drawing_area();
        root.fill(&WHITE).map_err(|error| anyhow::anyhow!("{error}"))?;
        let title = format!("{}: final population, seed {}", problem.kit.name, problem.search.seed);
        let mut chart = ChartBuilder::on(&root)
            .caption(title, ("sans-serif", 18))
            .margin(12)
            .x_label_area_size(40)
            .y_label_area_size(56)
            .build_cartesian_2d(fom_low..fom_high, gain_low..gain_high)
            .map_err(|error| anyhow::anyhow!("{error}"))?;
        chart
            .configure_mesh()
            .x_desc("worst-corner FOM (MHz pF/mW)")
            .y_desc("worst-corner DC gain (dB)")
            .draw()
            .map_err(|error| anyhow::anyhow!("{error}"))?;
        let grey = RGBColor(150, 150, 150);
        chart
            .draw_series(points.iter().filter(|point| !point.2).map(|(fom, gain, _)| Circle::new((*fom, *gain), 3, grey.stroke_width(1))))
            .map_err(|error| anyhow::anyhow!("{error}"))?
            .label("infeasible")
            .legend(move |(x, y)| Circle::new((x, y), 3, grey.stroke_width(1)));
        chart
            .draw_series(points.iter().filter(|point| point.2).map(|(fom, gain, _)| Circle::new((*fom, *gain), 3, BLUE.filled())))
            .map_err(|error| anyhow::anyhow!("{error}"))?
            .label("feasible")
            .legend(|(x, y)| Circle::new((x, y), 3, BLUE.filled()));
        let green = RGBColor(20, 150, 60);
        chart
            .draw_series(limit_points.iter().map(|(fom, gain)| TriangleMarker::new((*fom, *gain), 4, green.filled())))
            .map_err(|error| anyhow::anyhow!("{error}"))?
            .label("front at the limits, whole search")
            .legend(move |(x, y)| TriangleMarker::new((x, y), 4, green.filled()));
        let member = &population[chosen];
        let marked = (-member.evaluation.objectives[1], -member.evaluation.objectives[0]);
        chart
            .draw_series(std::iter::once(Cross::new(marked, 7, RED.stroke_width(2))))
            .map_err(|error| anyhow::anyhow!("{error}"))?
            .label("chosen")
            .legend(|(x, y)| Cross::new((x, y), 5, RED.stroke_width(2)));
        chart.configure_series_labels().border_style(BLACK).background_style(WHITE).draw().map_err(|error| anyhow::anyhow!("{error}"))?;
        root.present().map_err(|error| anyhow::anyhow!("{error}"))?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use rand::{Rng, SeedableRng};
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn kit(name: &str) -> Kit {
        crate::kit::open(&root().join("kits"), name).unwrap()
    }

    #[test]
    fn drawn_limits_follow_each_kits_rules() {
        // SG13G2: gates down to its least poly width, and LU.a and LU.b past its search box
        let kit_sg13g2 = kit("sg13g2");
        let limits = drawn_limits(&kit_sg13g2).unwrap();
        assert!(limits.least_l_um.values().all(|&l| (l - 0.13).abs() < 1e-9), "{limits:?}");
        let search = load_search(&root().join("designs/sg13g2/search.toml"), &kit_sg13g2).unwrap();
        for (name, widest) in &limits.widest_w_um {
            assert!(*widest > search.variables[name][1], "{name}: {widest}");
        }
        assert_eq!(limits.widest_w_um.len(), 5);
        // SKY130: the heads' poly and li1 set the least gate, and LU.2 and LU.3 the widest finger
        let limits = drawn_limits(&kit("sky130")).unwrap();
        println!("{limits:?}");
        for (_, value) in &limits.least_l_um {
            assert!(*value > 0.15 && *value < 0.3, "{limits:?}");
        }
        for name in ["input_w_um", "p3_w_um", "mirror_w_um", "n3_w_um", "bias_w_um"] {
            let widest = limits.widest_w_um[name];
            assert!(widest > 15.0 && widest < 30.0, "{name}: {widest}");
        }
        assert!(limits.widest_w_um["bias_w_um"] < 22.76, "{limits:?}");
    }

    #[test]
    fn every_decoded_genome_can_be_drawn() {
        for name in ["sg13g2", "sky130"] {
            let kit = kit(name);
            let search = load_search(&root().join(format!("designs/{name}/search.toml")), &kit).unwrap();
            let bounds = bounds(&search);
            let rules = crate::layout::rules::Rules::load(&kit.dir.join("rules.toml")).unwrap();
            let mut random = rand_chacha::ChaCha8Rng::seed_from_u64(7);
            for index in 0..3000 {
                let genome: Vec<f64> = bounds.iter().map(|(low, high)| random.random_range(*low..*high)).collect();
                let sizing = decode(&genome, &search, &kit);
                drawable(&sizing, &kit).unwrap_or_else(|error| panic!("{name}: {error:#} for {genome:?}"));
                // the tiler itself on every tenth, under the kit's rules
                if index % 10 == 0 {
                    draws(&sizing, &kit, &rules).unwrap_or_else(|error| panic!("{name}: {error:#} for {genome:?}"));
                }
                let text = sizing_text(&kit, Path::new("search.toml"), &search, &sizing, &[], "no wiring");
                crate::sizing::parse_text(&text, &kit).unwrap_or_else(|error| panic!("{name}: {error:#}\n{text}"));
            }
            // the corners of the box
            for corner in [0.0, 1.0] {
                let genome: Vec<f64> = bounds.iter().map(|(low, high)| low + corner * (high - low)).collect();
                let sizing = decode(&genome, &search, &kit);
                drawable(&sizing, &kit).unwrap();
                draws(&sizing, &kit, &rules).unwrap_or_else(|error| panic!("{name}: {error:#} at the box's corner {corner}"));
            }
        }
    }

    #[test]
    fn limit_front_keeps_the_trade_in_either_order() {
        let point = |tag: f64, gain: f64, fom: f64| (vec![tag], gain, fom);
        let points = vec![point(1.0, 40.0, 800.0), point(2.0, 39.0, 900.0), point(3.0, 38.5, 850.0), point(4.0, 41.0, 700.0), point(5.0, 40.0, 800.0)];
        let mut reversed = points.clone();
        reversed.reverse();
        for set in [points, reversed] {
            let front = limit_front(&set);
            let kept: Vec<(f64, f64)> = front.iter().map(|(_, gain, fom)| (*gain, *fom)).collect();
            // 38.5 dB at 850 is beaten by 39 dB at 900; the equal pair is kept once
            assert_eq!(kept, [(39.0, 900.0), (40.0, 800.0), (41.0, 700.0)]);
            assert_eq!(front[1].0, vec![1.0], "ties go to the lower genome");
        }
        assert!(limit_front(&[point(1.0, f64::NAN, 900.0)]).is_empty());
    }

    #[test]
    fn nearest_count_keeps_parity_and_range() {
        assert_eq!(nearest_count(5.4, 1, 15, true), 5);
        assert_eq!(nearest_count(5.4, 1, 15, false), 6, "5 is odd; 6 is nearer than 4");
        assert_eq!(nearest_count(4.6, 1, 15, false), 4);
        assert_eq!(nearest_count(0.2, 1, 15, false), 2, "1 is odd and the least");
        assert_eq!(nearest_count(30.0, 1, 13, false), 12, "13 is odd and the greatest");
        assert_eq!(nearest_count(30.0, 1, 13, true), 13);
        // P1 at 3 a half-row aiming at k = 3: 9 is odd, and 8 and 10 are equally near
        assert_eq!(nearest_count(9.0, 1, 12, false), 8, "a tie goes to the lower count");
        // P1 at 5 a half-row aiming at k = 2.67: 13.3 rounds to 13, odd; 14 passes the row's 10
        assert_eq!(nearest_count(13.35, 1, 10, false), 10);
    }

    #[test]
    fn least_pole_ratio_takes_a_nan_and_leaves_out_crossings() {
        let with = |label: &str, ratio: f64| CaseFigures { ob_pole_ratio: ratio, ..case(label, 40.0, 60.0, 150.0) };
        let cases = vec![with("tt nominal", 4.0), with("ss_hot nominal", 3.5), with("ff_hot 1.08V crossing", 1.0)];
        assert_eq!(least_pole_ratio(&cases), 3.5);
        let mut reversed = cases.clone();
        reversed.reverse();
        assert_eq!(least_pole_ratio(&reversed), 3.5);
        let with_nan = vec![with("tt nominal", 4.0), with("fs nominal", f64::NAN), with("sf nominal", 2.0)];
        assert!(least_pole_ratio(&with_nan).is_nan());
    }

    fn problem_with_low_supply(hold: &str) -> Result<SizeProblem> {
        let text = std::fs::read_to_string(root().join("designs/sg13g2/search.toml")).unwrap() + hold;
        // one folder a call: tests run side by side and two holds can be of one length
        static CALLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let call = CALLS.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let folder = std::env::temp_dir().join(format!("temvc_low_supply_{}_{call}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("search.toml");
        std::fs::write(&path, text).unwrap();
        let limits = root().join("signoff/ota_sg13g2.limits.toml");
        let problem = SizeProblem::load(&root().join("kits"), "sg13g2", &path, &limits, &root().join("build/tables/sg13g2"));
        std::fs::remove_dir_all(&folder).unwrap();
        problem
    }

    #[test]
    fn low_supply_gain_just_inside_and_outside() {
        let sizing = crate::sizing::load(&root().join("designs/sg13g2/sizing.toml"), &kit("sg13g2")).unwrap();
        let free = problem_with_low_supply("").unwrap().outcome(&sizing);
        let probe = problem_with_low_supply("\n[[low_supply]]\ncorner = \"tt\"\nvdd = 0.9\ndc_gain_db = 30.0\n").unwrap();
        let outcome = probe.outcome(&sizing);
        let (case, _) = *probe.low_supply_gains(&outcome.cases).last().unwrap();
        assert_eq!(case.label, "tt 0.9V low supply");
        let gain = case.gain_db;
        assert!(gain > 30.0 && gain < 45.0, "{gain}");
        // held a hair under and over the gain that the model finds there
        for (held, adds) in [(gain - 0.01, false), (gain + 0.01, true)] {
            let problem = problem_with_low_supply(&format!("\n[[low_supply]]\ncorner = \"tt\"\nvdd = 0.9\ndc_gain_db = {held}\n")).unwrap();
            let violation = problem.outcome(&sizing).violation;
            assert_eq!(violation > free.violation, adds, "held at {held} against {gain}: {violation} against {}", free.violation);
        }
        // the low-supply case stays out of the binding rows' worst cases
        assert!(worst_cases(&probe.rows, &outcome.cases).iter().all(|(_, worst)| !worst.unwrap().label.ends_with(LOW_SUPPLY)));
    }

    #[test]
    fn low_supply_holds_that_must_fail() {
        for (hold, phrase) in [
            ("corner = \"nokit\"\nvdd = 0.9\ndc_gain_db = 38.0", "[[low_supply]] nokit is not a corner of"),
            ("corner = \"tt\"\nvdd = 1.3\ndc_gain_db = 38.0", "vdd = 1.3 must be above 0 and at most 1.2 V"),
            ("corner = \"tt\"\nvdd = 0.9\ndc_gain_db = -1.0", "dc_gain_db = -1 must be a positive number"),
            ("corner = \"tt\"\nvdd = 0.9", "missing field `dc_gain_db`"),
        ] {
            let error = match problem_with_low_supply(&format!("\n[[low_supply]]\n{hold}\n")) {
                Ok(_) => panic!("{hold} was taken"),
                Err(error) => format!("{error:#}"),
            };
            assert!(error.contains(phrase), "{hold}: {error}");
        }
    }

    #[test]
    fn crossing_holds_that_must_fail() {
        let kit = kit("sg13g2");
        let text = std::fs::read_to_string(root().join("designs/sg13g2/search.toml")).unwrap();
        let with = |from: &str, to: &str| -> String {
            assert!(text.contains(from), "{from}");
            text.replace(from, to)
        };
        for (case, phrase) in [
            (with("corner = \"ff_hot\"", "corner = \"nokit_hot\""), "[[crossing]] nokit_hot is not a crossing corner of sg13g2 (it has: ff_hot)"),
            (with("vdd = [1.2, 1.08]", "vdd = [1.2, 1.205]"), "must be supplies above 0 and at most 1.2 V"),
            (with("vdd = [1.2, 1.08]", "vdd = []"), "must be supplies"),
            (with("model_low_vdd = 0.02", "model_low_vdd = 0.1"), "model_low_vdd = 0.1 must lie from 0 to under 0.1"),
            (with("model_low_vdd = 0.02", "model_low_vdd = nan"), "model_low_vdd = NaN"),
            (with("mirror_pole_gbw = 3.0", "mirror_pole_gbw = 0.0"), "mirror_pole_gbw = 0 must be a positive number"),
            (with("vdd = [1.2, 1.08]", "vdd = [1.2, 1.08]\nrows = [\"gain\"]"), "unknown field `rows`"),
        ] {
            let search: Result<Search> = toml::from_str(&case).map_err(anyhow::Error::from);
            let error = match search {
                Ok(search) => format!("{:#}", check_search(&search, &kit).unwrap_err()),
                Err(error) => format!("{error:#}"),
            };
            assert!(error.contains(phrase), "{phrase}: {error}");
        }
        let search: Search = toml::from_str(&text).unwrap();
        check_search(&search, &kit).unwrap();
    }

    /// Every planted fault that patches a sizing must still give rows that the tiler draws, or
    /// its build would stop in the tiler and signoff would count no catch.
    #[test]
    fn every_sizing_fault_can_be_drawn() {
        let mut checked = 0;
        let mut patches: Vec<PathBuf> = std::fs::read_dir(root().join("tests/faults")).unwrap().map(|entry| entry.unwrap().path()).collect();
        patches.sort();
        for patch in patches {
            let text = std::fs::read_to_string(&patch).unwrap();
            let Some(target) = text.lines().find_map(|line| line.strip_prefix("+++ b/")).map(|path| path.split_whitespace().next().unwrap().to_string()) else {
                panic!("{}: no +++ line", patch.display());
            };
            if !target.ends_with("sizing.toml") {
                continue;
            }
            let kit_name = target.split('/').nth(1).unwrap();
            let scratch = std::env::temp_dir().join(format!("temvc_fault_{}_{}", std::process::id(), patch.file_stem().unwrap().to_string_lossy()));
            let _ = std::fs::remove_dir_all(&scratch);
            std::fs::create_dir_all(scratch.join(Path::new(&target).parent().unwrap())).unwrap();
            std::fs::copy(root().join(&target), scratch.join(&target)).unwrap();
            let status = std::process::Command::new("patch").args(["-s", "-p1", "-d"]).arg(&scratch).arg("-i").arg(&patch).status().expect("patch runs");
            assert!(status.success(), "{} does not apply to {target}", patch.display());
            let kit = kit(kit_name);
            let sizing = crate::sizing::load(&scratch.join(&target), &kit).unwrap_or_else(|error| panic!("{}: {error:#}", patch.display()));
            drawable(&sizing, &kit).unwrap_or_else(|error| panic!("{}: {error:#}", patch.display()));
            let rules = crate::layout::rules::Rules::load(&kit.dir.join("rules.toml")).unwrap();
            draws(&sizing, &kit, &rules).unwrap_or_else(|error| panic!("{}: {error:#}", patch.display()));
            std::fs::remove_dir_all(&scratch).unwrap();
            checked += 1;
        }
        assert!(checked >= 4, "only {checked} sizing patches in tests/faults");
    }

    /// Second review, case 1: N2 at 60 uA and P3 at 40 uA a side give 20 uA in N0 plus N1;
    /// N2 5 % high and P2 5 % low give 63 - 38 = 25 uA.
    #[test]
    fn mirror_derating_by_hand() {
        assert!((input_pair_current(60e-6, 40e-6, 0.0, 0.0) - 20e-6).abs() < 1e-15);
        assert!((input_pair_current(60e-6, 40e-6, 0.05, -0.05) - 25e-6).abs() < 1e-15);
        assert!((input_pair_current(60e-6, 40e-6, -0.05, 0.05) - 15e-6).abs() < 1e-15);

        // at 3.7 sigma the pair's current moves by 3.7 times the combined sigma, either way
        let (n2, p3) = ((60e-6, 0.02), (40e-6, 0.03));
        let combined = ((60e-6f64 * 0.02).powi(2) + (40e-6f64 * 0.03).powi(2)).sqrt();
        for sign in [1.0, -1.0] {
            let (n2_error, p2_error) = mirror_errors(3.7, sign, n2, p3);
            assert!(n2_error * sign > 0.0 && p2_error * sign < 0.0);
            let shift = input_pair_current(60e-6, 40e-6, n2_error, p2_error) - 20e-6;
            assert!((shift - sign * 3.7 * combined).abs() < 1e-15, "{shift} against {}", sign * 3.7 * combined);
            // the point lies 3.7 sigma from the centre
            let distance = ((n2_error / 0.02).powi(2) + (p2_error / 0.03).powi(2)).sqrt();
            assert!((distance - 3.7).abs() < 1e-12, "{distance}");
        }
    }

    /// sigma of a mirror: A_VT 5 mV um and A_beta 1 % um on 2 um2 each side: single-device
    /// sigma_VT = 5 / sqrt(4) = 2.5 mV, sigma_beta = 0.5 %; at gm/ID 10 each side gives
    /// 2.5 % and 0.5 %, so sqrt(2 (2.5² + 0.5²)) = 3.606 %.
    #[test]
    fn mirror_sigma_by_hand() {
        let pelgrom = vec![Coefficients { device: "sg13_lv_nmos".into(), avt_mv_um: 5.0, abeta_pct_um: 1.0, instances: 600 }];
        let size = DeviceSize { model: "sg13_lv_nmos".into(), w_um: 2.0, l_um: 0.5, fingers: 2 };
        let sigma = mirror_sigma(&pelgrom, [(&size, 10.0), (&size, 10.0)]).unwrap();
        assert!((sigma - 0.036056).abs() < 1e-5, "{sigma}");
        let other = DeviceSize { model: "sg13_lv_pmos".into(), ..size.clone() };
        assert!(mirror_sigma(&pelgrom, [(&size, 10.0), (&other, 10.0)]).is_err());
    }

    fn case(label: &str, gain_db: f64, pm_deg: f64, idd_ua: f64) -> CaseFigures {
        CaseFigures {
            label: label.into(),
            gain_db,
            gbw_mhz: 25.0,
            pm_deg,
            idd_ua,
            vos_mv: f64::NAN,
            out_range_vdd: f64::NAN,
            fom: 1000.0,
            least_margin_v: 0.1,
            least_margin_device: "P2",
            ob_pole_ratio: 5.0,
        }
    }

    #[test]
    fn worst_cases_in_both_orders() {
        let rows = SizeProblem::binding_rows(&report::spec_rows(&root().join("signoff/ota_sg13g2.limits.toml")).unwrap(), Path::new("limits")).unwrap();
        let cases = vec![
            case("ss_hot -50mV n2down", 38.5, 66.0, 180.0),
            case("ff_cold +50mV n2up", 41.0, 58.0, 190.0),
            case("fs +0mV n2up", 40.0, 63.0, 210.0),
            case("tt +0mV n2down", 40.5, 65.0, 170.0),
        ];
        let mut reversed = cases.clone();
        reversed.reverse();
        for set in [&cases, &reversed] {
            let worst = worst_cases(&rows, set);
            let label = |name: &str| worst.iter().find(|(row, _)| row == name).unwrap().1.map(|case| case.label.as_str());
            assert_eq!(label("dc_gain"), Some("ss_hot -50mV n2down"));
            assert_eq!(label("phase_margin"), Some("ff_cold +50mV n2up"));
            assert_eq!(label("supply_current"), Some("fs +0mV n2up"));
            // no case gives an offset or output range
            assert_eq!(label("offset_sigma"), None);
        }
    }

    #[test]
    fn search_files_that_must_fail() {
        let kit = kit("sg13g2");
        for (file, phrase) in [
            ("garbled.toml", "cannot parse search file"),
            ("swapped_bounds.toml", "[variables] bias_l_um = [4, 0.5]: the least must not exceed the greatest"),
            ("missing_variable.toml", "[variables] has no p2_half_fingers"),
            ("odd_population.toml", "population = 47 must be even"),
            ("wide_row.toml", "fingers in vc_row, over row_fingers_max"),
            ("unknown_model.toml", "[models] P3 = 'nokit_pmos' is not a device of sg13g2"),
            ("negative_margin.toml", "[margin] phase_margin_deg = -0.5 must be zero or positive"),
        ] {
            let error = format!("{:#}", load_search(&root().join("tests/cases/size").join(file), &kit).unwrap_err());
            assert!(error.contains(phrase), "{file}: {error}");
        }
    }

    fn wiring_refusal(text: &str) -> String {
        let hold: WiringHold = toml::from_str(text).unwrap();
        match WiringSource::of(Some(&hold), &kit("sg13g2")) {
            Ok(_) => panic!("{text} was taken"),
            Err(error) => format!("{error:#}"),
        }
    }

    #[test]
    fn wiring_sections_that_must_fail() {
        let full = "allowance_ff = { da = 41, db = 47, xa = 107, xb = 117, ob = 50, out = 40 }";
        let WiringSource::Allowance(wiring) = WiringSource::of(Some(&toml::from_str(full).unwrap()), &kit("sg13g2")).unwrap() else {
            panic!("an allowance is an allowance");
        };
        assert!((wiring.db - 47e-15).abs() < 1e-20 && (wiring.out - 40e-15).abs() < 1e-20);
        for (text, phrase) in [
            ("allowance_ff = { da = 41, db = 47, xa = 107, xb = 117, ob = 50 }", "allowance_ff has no out"),
            ("allowance_ff = { da = 41, db = 47, xa = 107, xb = 117, ob = 50, out = 40, t = 3 }", "allowance_ff has t"),
            ("allowance_ff = { da = -1, db = 47, xa = 107, xb = 117, ob = 50, out = 40 }", "da = -1 must be zero or positive"),
            ("estimate = \"rows\"\nallowance_ff = { da = 1 }", "both an estimate and an allowance"),
            ("", "neither an estimate nor an allowance_ff"),
            ("estimate = \"routes\"", "estimate = 'routes' is neither rows nor top"),
            ("estimate = \"top\"", "needs the floorplan"),
        ] {
            let error = wiring_refusal(text);
            assert!(error.contains(phrase), "{text}: {error}");
        }
        // a kit with drawing rules but without its extraction coefficients cannot estimate
        let hold: WiringHold = toml::from_str("estimate = \"rows\"").unwrap();
        let mut bare = kit("sky130");
        let dir = std::env::temp_dir().join(format!("temvc_bare_kit_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::copy(bare.dir.join("rules.toml"), dir.join("rules.toml")).unwrap();
        bare.dir = dir.clone();
        let error = format!("{:#}", WiringSource::of(Some(&hold), &bare).err().unwrap());
        std::fs::remove_dir_all(&dir).unwrap();
        assert!(error.contains("capacitance.toml"), "{error}");
    }

    #[test]
    fn wiring_at_da_costs_phase_margin() {
        let kit = kit("sg13g2");
        let limits = root().join("signoff/ota_sg13g2.limits.toml");
        let corner = crate::sweep::corners(&limits).unwrap().into_iter().find(|corner| corner.name == "ff_cold").unwrap();
        let sizing = crate::sizing::load(&root().join("designs/sg13g2/sizing.toml"), &kit).unwrap();
        let model = Model::new(&kit, &sizing).unwrap();
        let tables = CornerTables::load(&root().join("build/tables/sg13g2"), &corner, &model.models()).unwrap();
        let pelgrom = crate::pelgrom::load(&root().join("build/tables/sg13g2/pelgrom.tsv")).unwrap();
        let pm = |wiring: Wiring| model.with_wiring(wiring).figures(&tables, &pelgrom).unwrap().pm_deg;
        let bare = pm(Wiring::default());
        // 20 fF on each of da and db, as the schematic probe of the issue: about 2 deg
        let loaded = pm(Wiring { da: 20e-15, db: 20e-15, ..Wiring::default() });
        assert!(loaded < bare - 0.5 && loaded > bare - 4.0, "{bare} deg bare, {loaded} deg with 20 fF at da and db");
        // the mean of the pair: both orders of an unequal pair give one figure
        let one = pm(Wiring { da: 30e-15, db: 10e-15, ..Wiring::default() });
        let other = pm(Wiring { da: 10e-15, db: 30e-15, ..Wiring::default() });
        assert!((one - other).abs() < 1e-9 && (one - loaded).abs() < 1e-9);
    }

    #[test]
    fn limits_without_a_binding_row_fail() {
        let limits = root().join("tests/cases/size/no_gbw.limits.toml");
        let error = format!("{:#}", SizeProblem::binding_rows(&report::spec_rows(&limits).unwrap(), &limits).unwrap_err());
        assert!(error.contains("has no binding row gbw"), "{error}");
    }

    #[test]
    fn a_margin_that_is_not_a_number_is_the_least() {
        use crate::model::{Nodes, Point};
        use crate::table::Row;
        let point = |vds: f64, vdsat: f64| Point { vds, row: Row { vdsat, ..Row::default() } };
        let devices = [("N2", point(0.3, 0.2)), ("P2", point(0.3, f64::NAN)), ("P3", point(0.3, 0.29))].into_iter().collect();
        let op = OperatingPoint { nodes: Nodes::default(), devices };
        let (name, margin) = least(&op);
        assert_eq!(name, "P2");
        assert!(margin.is_nan());
        let devices = [("N2", point(0.3, 0.2)), ("P3", point(0.3, 0.29))].into_iter().collect();
        let (name, margin) = least(&OperatingPoint { nodes: Nodes::default(), devices });
        assert_eq!(name, "P3");
        assert!((margin - 0.01).abs() < 1e-12);
    }

    #[test]
    fn choice_prefers_feasible_then_fom_then_violation() {
        let member = |violation: f64, fom: f64| Individual {
            genome: vec![],
            evaluation: Evaluation { objectives: vec![-40.0, -fom], violation },
            rank: 0,
            crowding: 0.0,
        };
        let population = vec![member(0.2, 2000.0), member(0.0, 900.0), member(0.0, 1100.0), member(0.1, 5000.0)];
        assert_eq!(choose(&population), 2);
        let mut reversed = population.clone();
        reversed.reverse();
        assert_eq!(choose(&reversed), 1);
        let none = vec![member(0.3, 2000.0), member(0.1, 100.0), member(0.2, 3000.0)];
        assert_eq!(choose(&none), 1);
    }
}

#[cfg(test)]
mod solver_tests {
    use super::*;
    use rand::{Rng, SeedableRng};
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn problem(kit: &str) -> SizeProblem {
        let root = root();
        SizeProblem::load(
            &root.join("kits"),
            kit,
            &root.join(format!("designs/{kit}/search.toml")),
            &root.join(format!("signoff/ota_{kit}.limits.toml")),
            &root.join(format!("build/tables/{kit}")),
        )
        .unwrap_or_else(|error| panic!("{error:#}; run make tables first"))
    }

    /// The genomes of tests/cases/size/population_KIT.csv, which make size copies from the
    /// committed search.
    fn last_population(kit: &str) -> Vec<Vec<f64>> {
        let path = root().join(format!("tests/cases/size/population_{kit}.csv"));
        let text = std::fs::read_to_string(&path).unwrap();
        let mut lines = text.lines().filter(|line| !line.starts_with('#'));
        let names: Vec<&str> = lines.next().unwrap().split(',').collect();
        assert_eq!(names, VARIABLES.iter().map(|(name, _)| *name).collect::<Vec<_>>(), "{}", path.display());
        let genomes: Vec<Vec<f64>> = lines.map(|line| line.split(',').map(|field| field.parse().unwrap()).collect()).collect();
        assert!(!genomes.is_empty() && genomes.iter().all(|genome| genome.len() == VARIABLES.len()), "{}", path.display());
        genomes
    }

    /// The difference of two figures against the larger of the two and a floor.
    fn gap(a: f64, b: f64, floor: f64) -> f64 {
        if a == b || (a.is_nan() && b.is_nan()) {
            0.0
        } else {
            (a - b).abs() / a.abs().max(b.abs()).max(floor)
        }
    }

    /// Each genome solved by Newton and by the bracketing search: the same solved or unsolved
    /// flag, and every figure of every case within 1e-6. A saturation margin and a phase margin
    /// are differences that can sit at zero, so they are taken against at least the search's
    /// saturation hold and 1 deg (review P5).
    fn solvers_agree(kit: &str) {
        let problem = problem(kit);
        let bounds = bounds(&problem.search);
        let mut random = rand_chacha::ChaCha8Rng::seed_from_u64(11);
        let mut genomes: Vec<Vec<f64>> =
            (0..3000).map(|_| bounds.iter().map(|(low, high)| random.random_range(*low..*high)).collect()).collect();
        let population = last_population(kit);
        genomes.extend(population.iter().cloned());

        let mut solved = [0, 0];
        let mut worst = (0.0, String::new());
        for (index, genome) in genomes.iter().enumerate() {
            let sizing = decode(genome, &problem.search, &problem.kit);
            let newton = problem.outcome_by(&sizing, Method::Newton);
            let bracket = problem.outcome_by(&sizing, Method::Bracket);
            assert_eq!(
                newton.failure.is_some(),
                bracket.failure.is_some(),
                "{kit}: genome {index}: Newton {:?}, bracketing search {:?}",
                newton.failure,
                bracket.failure
            );
            if newton.failure.is_some() {
                continue;
            }
            solved[usize::from(index >= 3000)] += 1;
            assert_eq!(newton.cases.len(), bracket.cases.len());
            for (a, b) in newton.cases.iter().zip(&bracket.cases) {
                assert_eq!(a.label, b.label);
                assert_eq!(a.least_margin_device, b.least_margin_device, "{kit}: genome {index}, {}", a.label);
                for (name, floor) in [
                    ("gain_db", 0.0),
                    ("gbw_mhz", 0.0),
                    ("pm_deg", 1.0),
                    ("idd_ua", 0.0),
                    ("vos_mv", 0.0),
                    ("out_range_vdd", 0.0),
                    ("fom", 0.0),
                    ("margin_v", problem.search.saturation_v),
                ] {
                    let (x, y) = (a.figure(name), b.figure(name));
                    let difference = gap(x, y, floor);
                    assert!(difference <= 1e-6, "{kit}: genome {index}, {} {name}: Newton {x}, bracketing search {y}", a.label);
                    if difference > worst.0 {
                        worst = (difference, format!("{} {name}", a.label));
                    }
                }
                assert!(gap(a.ob_pole_ratio, b.ob_pole_ratio, 0.0) <= 1e-6, "{kit}: genome {index}, {}", a.label);
            }
        }
        println!("{kit}: {} of 3000 random genomes and {} of {} in the last population solved; worst gap {:.2e} ({})", solved[0], solved[1], population.len(), worst.0, worst.1);
        assert_eq!(solved[1], population.len(), "{kit}: every member of the last population solves");
        assert!(solved[0] >= 300, "{kit}: only {} random genomes solved", solved[0]);
    }

    #[test]
    fn newton_solve_against_the_bracketing_search_sg13g2() {
        solvers_agree("sg13g2");
    }

    #[test]
    fn newton_solve_against_the_bracketing_search_sky130() {
        solvers_agree("sky130");
    }
}
