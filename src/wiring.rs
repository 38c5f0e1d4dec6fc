//! Wiring capacitance of each net, from the rows and columns that the tiler and router draw for
//! a sizing, with the layer coefficients of the kit's extraction rules (kits/KIT/capacitance.toml).
//!
//! Each counted shape gets its area to the substrate, or to the nearest shape under it where
//! one overlaps; each of its edges gets a side-wall coupling to the nearest facing shape on its
//! layer within the halo, or a fringe to the substrate where none faces it. A shape of the same
//! net shields without adding anything, and a coupling to a shape that is not counted is added
//! to that shape's net as well.

use crate::kit::Kit;
use crate::layout::cell::{Cell, Rect, Wire};
use crate::layout::floorplan::Floorplan;
use crate::layout::rules::{Layer, Rules};
use crate::layout::{draw_rows, router, TOP};
use crate::sizing::Sizing;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LayerCapacitance {
    /// aF/um2
    pub area: f64,
    /// aF/um
    pub perimeter: f64,
    /// aF/um, over (space + offset) in um
    pub sidewall: f64,
    pub sidewall_offset: f64,
}

#[derive(Debug, Clone)]
pub struct Capacitance {
    /// nm
    pub halo: i64,
    /// Layer names, lowest first
    pub order: Vec<String>,
    /// Plane of each layer of `order`, lowest 0; layers on one plane block each other's edges
    pub plane: Vec<usize>,
    pub layers: BTreeMap<String, LayerCapacitance>,
    /// Layers that only shield (a device's own diffusion)
    pub shield_only: Vec<String>,
    /// (upper, lower) -> aF/um2
    pub overlap: BTreeMap<(String, String), f64>,
    /// (edge's layer, layer in front of it) -> aF/um of the fringe
    pub side_overlap: BTreeMap<(String, String), f64>,
}

fn number(table: &toml::Table, key: &str, what: &str) -> Result<f64> {
    match table.get(key) {
        Some(toml::Value::Float(value)) if value.is_finite() => Ok(*value),
        Some(toml::Value::Integer(value)) => Ok(*value as f64),
        Some(other) => bail!("{what}: {key} = {other} is not a number"),
        None => bail!("{what}: no {key}"),
    }
}

impl Capacitance {
    pub fn load(path: &Path) -> Result<Capacitance> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        Capacitance::parse(&text).with_context(|| format!("capacitance file {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Capacitance> {
        let file: toml::Table = text.parse().context("not TOML")?;
        let halo = number(&file, "halo_um", "file")?;
        if halo <= 0.0 {
            bail!("halo_um = {halo} must be positive");
        }
        let Some(toml::Value::Array(planes)) = file.get("planes") else {
            bail!("no planes = [[layer names], ...], lowest first");
        };
        let (mut order, mut plane) = (Vec::new(), Vec::new());
        for (index, names) in planes.iter().enumerate() {
            let toml::Value::Array(names) = names else {
                bail!("planes holds {names}, which is not a list of layer names");
            };
            for name in names {
                let name = name.as_str().context("planes holds a layer name that is not a string")?;
                if order.iter().any(|known| known == name) {
                    bail!("layer {name} is on two planes");
                }
                order.push(name.to_string());
                plane.push(index);
            }
        }
        let shield_only: Vec<String> = match file.get("shield_only") {
            Some(toml::Value::Array(names)) => names.iter().filter_map(|name| name.as_str().map(str::to_string)).collect(),
            Some(other) => bail!("shield_only = {other} is not a list of layer names"),
            None => Vec::new(),
        };
        let empty = toml::Table::new();
        let tables = match file.get("layer") {
            Some(toml::Value::Table(tables)) => tables,
            Some(_) => bail!("[layer] is not a table"),
            None => &empty,
        };
        let mut layers = BTreeMap::new();
        for (name, value) in tables {
            if !order.contains(name) {
                bail!("layer {name} is not in order");
            }
            let toml::Value::Table(table) = value else {
                bail!("layer {name} is not a table");
            };
            let what = format!("layer {name}");
            let coefficients = LayerCapacitance {
                area: number(table, "area", &what)?,
                perimeter: number(table, "perimeter", &what)?,
                sidewall: number(table, "sidewall", &what)?,
                sidewall_offset: number(table, "sidewall_offset", &what)?,
            };
            layers.insert(name.clone(), coefficients);
        }
        for name in &order {
            if !layers.contains_key(name) && !shield_only.contains(name) {
                bail!("layer {name} has no coefficients and is not shield_only");
            }
        }
        let pairs = |section: &str| -> Result<BTreeMap<(String, String), f64>> {
            let mut values = BTreeMap::new();
            let Some(value) = file.get(section) else { return Ok(values) };
            let toml::Value::Table(pairs) = value else {
                bail!("[{section}] is not a table");
            };
            for (pair, _) in pairs {
                let (first, second) = pair.split_once('/').with_context(|| format!("{section} {pair} is not two layers"))?;
                for name in [first, second] {
                    if !order.iter().any(|known| known == name) {
                        bail!("{section} {pair}: layer {name} is not in order");
                    }
                }
                values.insert((first.to_string(), second.to_string()), number(pairs, pair, section)?);
            }
            Ok(values)
        };
        let overlap = pairs("overlap")?;
        let side_overlap = pairs("side_overlap")?;
        Ok(Capacitance { halo: (halo * 1000.0).round() as i64, order, plane, layers, shield_only, overlap, side_overlap })
    }
}

const NM2_TO_UM2: f64 = 1e-6;
const NM_TO_UM: f64 = 1e-3;

/// Magic's fringe model: the share of an edge's fringe that lands between distances a and b
/// in front of it is (2 / pi) (atan(m b) - atan(m a)), with m this factor times the area or
/// overlap capacitance of the pair (per um here).
const FRINGE_MULTIPLIER: f64 = 0.02;

fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    let (x0, y0, x1, y1) = (a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1));
    (x0 < x1 && y0 < y1).then(|| Rect::new(x0, y0, x1, y1))
}

fn area(rect: &Rect) -> f64 {
    rect.width() as f64 * rect.height() as f64
}

/// A rectangle as an edge sees it: its near and far sides along the edge's outward sense (negated
/// where that sense is negative), and its extent along the edge.
fn seen_from(rect: &Rect, horizontal: bool, sense: i64) -> (i64, i64, i64, i64) {
    match (horizontal, sense > 0) {
        (true, true) => (rect.y0, rect.y1, rect.x0, rect.x1),
        (true, false) => (-rect.y1, -rect.y0, rect.x0, rect.x1),
        (false, true) => (rect.x0, rect.x1, rect.y0, rect.y1),
        (false, false) => (-rect.x1, -rect.x0, rect.y0, rect.y1),
    }
}

/// A shape with its layer and plane.
struct Placed<'w> {
    wire: &'w Wire,
    layer: usize,
    level: usize,
    counted: bool,
}

/// Capacitance of each net in aF. Each wire comes with whether it is counted; the others only
/// shield and couple.
#[cfg(test)]
pub fn estimate(wires: &[(&Wire, bool)], names: &BTreeMap<Layer, String>, capacitance: &Capacitance) -> Result<BTreeMap<String, f64>> {
    let mut nets: BTreeMap<String, f64> = BTreeMap::new();
    for ((net, _), value) in couplings(wires, names, capacitance)? {
        *nets.entry(net).or_default() += value;
    }
    Ok(nets)
}

/// Net used in `couplings` for what goes to the substrate.
pub const SUBSTRATE: &str = "substrate";

/// As `estimate`, a net's capacitance to each other net and to the substrate, in aF.
pub fn couplings(wires: &[(&Wire, bool)], names: &BTreeMap<Layer, String>, capacitance: &Capacitance) -> Result<BTreeMap<(String, String), f64>> {
    let mut placed = Vec::with_capacity(wires.len());
    for &(wire, counted) in wires {
        let name = names.get(&wire.layer).with_context(|| format!("a shape of {} is on layer {:?}, which the rules do not name", wire.net, wire.layer))?;
        let layer = capacitance
            .order
            .iter()
            .position(|known| known == name)
            .with_context(|| format!("layer {name} has no coefficients in the capacitance file"))?;
        let level = capacitance.plane[layer];
        let shields_only = capacitance.shield_only.contains(name);
        if counted && !shields_only && !capacitance.layers.contains_key(name) {
            bail!("layer {name} has no coefficients in the capacitance file, and a shape of {} is drawn on it", wire.net);
        }
        placed.push(Placed { wire, layer, level, counted: counted && !shields_only });
    }
    // by left edge, so that each shape scans only those that can reach it
    let mut by_x: Vec<usize> = (0..placed.len()).collect();
    by_x.sort_by_key(|&index| placed[index].wire.rect.x0);
    let widest = placed.iter().map(|item| item.wire.rect.width()).max().unwrap_or(0);

    let halo = capacitance.halo;
    let mut pairs: BTreeMap<(String, String), f64> = BTreeMap::new();
    let mut add = |net: &str, other: &str, value: f64| *pairs.entry((net.to_string(), other.to_string())).or_default() += value;
    let mut near: Vec<usize> = Vec::new();
    for (index, item) in placed.iter().enumerate() {
        if !item.counted {
            continue;
        }
        let rect = item.wire.rect;
        let net = item.wire.net.as_str();
        let name = &capacitance.order[item.layer];
        let own = capacitance.layers[name];

        near.clear();
        let reach = rect.grow(halo, halo);
        let start = by_x.partition_point(|&other| placed[other].wire.rect.x0 < reach.x0 - widest);
        for &other in &by_x[start..] {
            let candidate = &placed[other].wire.rect;
            if candidate.x0 > reach.x1 {
                break;
            }
            if other != index && candidate.x1 >= reach.x0 && candidate.y0 <= reach.y1 && candidate.y1 >= reach.y0 {
                near.push(other);
            }
        }

        // area: less what an earlier shape of the net on this layer already counted, then the
        // nearest layer under each part
        let mut free = area(&rect);
        for &other in &near {
            let shape = &placed[other];
            if other < index && shape.layer == item.layer && shape.wire.net == net && shape.counted {
                if let Some(common) = intersection(&rect, &shape.wire.rect) {
                    free -= area(&common);
                }
            }
        }
        let mut covered: Vec<Rect> = Vec::new();
        for level in (0..item.level).rev() {
            let mut this_level = Vec::new();
            for &other in &near {
                let shape = &placed[other];
                if shape.level != level {
                    continue;
                }
                let Some(common) = intersection(&rect, &shape.wire.rect) else { continue };
                let seen = area(&common) - covered.iter().filter_map(|done| intersection(&common, done)).map(|part| area(&part)).sum::<f64>();
                if seen <= 0.0 {
                    continue;
                }
                free -= seen;
                this_level.push(common);
                if shape.wire.net != net {
                    let lower = &capacitance.order[shape.layer];
                    let coefficient = capacitance
                        .overlap
                        .get(&(name.clone(), lower.clone()))
                        .with_context(|| format!("{name} over {lower} has no overlap coefficient in the capacitance file"))?;
                    // counted once, from the upper shape, so both nets take it here
                    let value = seen * NM2_TO_UM2 * coefficient;
                    add(net, &shape.wire.net, value);
                    add(&shape.wire.net, net, value);
                }
            }
            covered.extend(this_level);
        }
        add(net, SUBSTRATE, free.max(0.0) * NM2_TO_UM2 * own.area);

        // edges: (fixed coordinate, low, high, outward sense, horizontal edge)
        let edges = [(rect.y1, rect.x0, rect.x1, 1, true), (rect.y0, rect.x0, rect.x1, -1, true), (rect.x1, rect.y0, rect.y1, 1, false), (rect.x0, rect.y0, rect.y1, -1, false)];
        for (at, low, high, sense, horizontal) in edges {
            // (space, low, high, shape)
            let mut facing: Vec<(i64, i64, i64, usize)> = Vec::new();
            for &other in &near {
                let shape = &placed[other];
                if shape.level != item.level {
                    continue;
                }
                let other_rect = &shape.wire.rect;
                let (near_side, far_side, other_low, other_high) = seen_from(other_rect, horizontal, sense);
                let edge = at * sense;
                let (from, to) = (low.max(other_low), high.min(other_high));
                if from >= to {
                    continue;
                }
                if near_side <= edge && far_side > edge {
                    // the edge runs inside or along another shape of its plane (a gate along
                    // its diffusion), which takes its fringe
                    facing.push((0, from, to, other));
                } else if near_side > edge && near_side - edge <= halo {
                    facing.push((near_side - edge, from, to, other));
                }
            }
            facing.sort_by_key(|&(space, from, _, other)| (space, from, other));
            let mut open = vec![(low, high)];
            // (low, high, reach): each stretch of the edge with how far its fringe reaches before
            // a shape of its plane, None where none is within the halo
            let mut stretches: Vec<(i64, i64, Option<i64>)> = Vec::new();
            for (space, from, to, other) in facing {
                let mut still = Vec::new();
                let mut taken = 0;
                for (open_low, open_high) in open {
                    let (a, b) = (open_low.max(from), open_high.min(to));
                    if a < b {
                        taken += b - a;
                        stretches.push((a, b, Some(space)));
                        if open_low < a {
                            still.push((open_low, a));
                        }
                        if b < open_high {
                            still.push((b, open_high));
                        }
                    } else {
                        still.push((open_low, open_high));
                    }
                }
                open = still;
                let shape = &placed[other];
                if taken == 0 || space == 0 || shape.wire.net == net || shape.layer != item.layer {
                    continue;
                }
                let value = own.sidewall * taken as f64 * NM_TO_UM / (space as f64 * NM_TO_UM + own.sidewall_offset);
                add(net, &shape.wire.net, value);
                if !shape.counted {
                    add(&shape.wire.net, net, value);
                }
            }
            stretches.extend(open.iter().map(|&(a, b)| (a, b, None)));

            // fringe onto the other layers' shapes in front of each stretch, and what is left
            // of it to the substrate
            let edge = at * sense;
            let fraction = |multiplier: f64, near: i64, far: i64| 0.6366 * ((multiplier * far as f64 * NM_TO_UM).atan() - (multiplier * near as f64 * NM_TO_UM).atan());
            let substrate_multiplier = FRINGE_MULTIPLIER * own.area;
            for (low, high, blocked) in stretches {
                if blocked == Some(0) {
                    continue;
                }
                let reach = blocked.unwrap_or(halo);
                let mut shielded = 0.0;
                for &other in &near {
                    let shape = &placed[other];
                    if shape.level == item.level {
                        continue;
                    }
                    let other_rect = &shape.wire.rect;
                    let (near_side, far_side, other_low, other_high) = seen_from(other_rect, horizontal, sense);
                    let (from, to) = (low.max(other_low), high.min(other_high));
                    let (near_distance, far_distance) = ((near_side - edge).max(0), (far_side - edge).min(reach));
                    if from >= to || far_distance <= near_distance {
                        continue;
                    }
                    let length = (to - from) as f64 * NM_TO_UM;
                    let other_name = &capacitance.order[shape.layer];
                    let (upper, lower) = if shape.level < item.level { (name, other_name) } else { (other_name, name) };
                    if shape.level < item.level {
                        shielded += fraction(substrate_multiplier, near_distance, far_distance) * length;
                    }
                    if shape.wire.net == net {
                        continue;
                    }
                    let Some(coefficient) = capacitance.side_overlap.get(&(name.clone(), other_name.clone())) else { continue };
                    let overlap = capacitance
                        .overlap
                        .get(&(upper.clone(), lower.clone()))
                        .with_context(|| format!("{upper} over {lower} has no overlap coefficient in the capacitance file"))?;
                    // each edge's fringe onto the other is one part of the pair's coupling
                    let value = coefficient * length * fraction(FRINGE_MULTIPLIER * overlap, near_distance, far_distance);
                    add(net, &shape.wire.net, value);
                    add(&shape.wire.net, net, value);
                }
                let length = (high - low) as f64 * NM_TO_UM;
                // a shape of the plane in front takes the fringe beyond it
                let reached = if blocked.is_some() { fraction(substrate_multiplier, 0, reach) * length } else { length };
                add(net, SUBSTRATE, (reached - shielded).max(0.0) * own.perimeter);
            }
        }
    }
    Ok(pairs)
}

/// What the estimate of a kit reads besides the sizing.
pub struct Drawing {
    pub rules: Rules,
    pub floorplan: Option<Floorplan>,
    pub capacitance: Capacitance,
}

impl Drawing {
    /// The rules and capacitances of the kit in `dir`.
    pub fn load(dir: &Path, floorplan: Option<&Path>) -> Result<Drawing> {
        let rules = Rules::load(&dir.join("rules.toml"))?;
        let capacitance = Capacitance::load(&dir.join("capacitance.toml"))?;
        let floorplan = floorplan.map(Floorplan::load).transpose()?;
        Ok(Drawing { rules, floorplan, capacitance })
    }

    fn names(&self) -> BTreeMap<Layer, String> {
        self.rules.names_by_layer()
    }
}

/// Each net's wiring in aF: in each row on its own, and in the top cell's columns and track
/// ends (with their coupling to the rows under them).
#[derive(Debug, Clone, Default)]
pub struct Estimate {
    pub rows: BTreeMap<String, BTreeMap<String, f64>>,
    pub columns: BTreeMap<String, f64>,
    /// aF between two nets, summed over the rows, and in the columns
    pub rows_between: BTreeMap<(String, String), f64>,
    pub columns_between: BTreeMap<(String, String), f64>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Part {
    Rows,
    Top,
}

impl Estimate {
    /// A net's estimate in aF, over the rows and, for the top cell, its columns.
    pub fn net(&self, net: &str, part: Part) -> f64 {
        let rows: f64 = self.rows.values().filter_map(|nets| nets.get(net)).sum();
        match part {
            Part::Rows => rows,
            Part::Top => rows + self.columns.get(net).copied().unwrap_or(0.0),
        }
    }

    /// The capacitance between two nets in aF.
    pub fn between(&self, net: &str, other: &str, part: Part) -> f64 {
        let key = (net.to_string(), other.to_string());
        let rows = self.rows_between.get(&key).copied().unwrap_or(0.0);
        match part {
            Part::Rows => rows,
            Part::Top => rows + self.columns_between.get(&key).copied().unwrap_or(0.0),
        }
    }

    pub fn wiring(&self, part: Part) -> Wiring {
        let farad = |net: &str| self.net(net, part) * 1e-18;
        Wiring {
            da: farad("da"),
            db: farad("db"),
            xa: farad("xa"),
            xb: farad("xb"),
            ob: farad("ob"),
            out: farad("out"),
            da_db: self.between("da", "db", part) * 1e-18,
            xa_xb: self.between("xa", "xb", part) * 1e-18,
        }
    }
}

fn totals(pairs: &BTreeMap<(String, String), f64>) -> BTreeMap<String, f64> {
    let mut nets: BTreeMap<String, f64> = BTreeMap::new();
    for ((net, _), value) in pairs {
        *nets.entry(net.clone()).or_default() += value;
    }
    nets
}

#[cfg(test)]
fn cell_estimate(cell: &Cell, names: &BTreeMap<Layer, String>, capacitance: &Capacitance) -> Result<BTreeMap<String, f64>> {
    let wires: Vec<(&Wire, bool)> = cell.wires.iter().map(|wire| (wire, true)).collect();
    estimate(&wires, names, capacitance).with_context(|| format!("wiring of {}", cell.name))
}

/// The rows of a sizing as the tiler draws them, and the top cell's columns where the kit has a
/// floorplan.
pub fn estimate_sizing(kit: &Kit, sizing: &Sizing, drawing: &Drawing) -> Result<Estimate> {
    let names = drawing.names();
    let rows = draw_rows(kit, sizing, &drawing.rules, drawing.floorplan.as_ref(), Some(&drawing.capacitance))?;
    let mut result = Estimate::default();
    for (cell, _) in &rows {
        let wires: Vec<(&Wire, bool)> = cell.wires.iter().map(|wire| (wire, true)).collect();
        let pairs = couplings(&wires, &names, &drawing.capacitance).with_context(|| format!("wiring of {}", cell.name))?;
        for (key, value) in &pairs {
            *result.rows_between.entry(key.clone()).or_default() += value;
        }
        result.rows.insert(cell.name.clone(), totals(&pairs));
    }
    if let Some(floorplan) = &drawing.floorplan {
        let cells: Vec<Cell> = rows.into_iter().map(|(cell, _)| cell).collect();
        let top = router::draw(TOP, floorplan, &cells, &drawing.rules)?;
        let wires: Vec<(&Wire, bool)> = top.wires.iter().map(|wire| (wire, true)).chain(top.placed_wires.iter().map(|wire| (wire, false))).collect();
        result.columns_between = couplings(&wires, &names, &drawing.capacitance).context("wiring of the top cell's columns")?;
        result.columns = totals(&result.columns_between);
    }
    Ok(result)
}

/// Wiring at the model's nodes, in F.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Wiring {
    pub da: f64,
    pub db: f64,
    pub xa: f64,
    pub xb: f64,
    pub ob: f64,
    pub out: f64,
    /// Between the two sides of a pair, which move against each other
    pub da_db: f64,
    pub xa_xb: f64,
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::arrays;
    use crate::layout::tiler::{self, Unit};
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn drawing() -> Drawing {
        Drawing::load(&root().join("kits/sg13g2"), None).unwrap()
    }

    fn wire(net: &str, layer: Layer, rect: Rect) -> Wire {
        Wire { net: net.to_string(), layer, rect }
    }

    fn nets(wires: &[Wire], drawing: &Drawing) -> BTreeMap<String, f64> {
        let counted: Vec<(&Wire, bool)> = wires.iter().map(|wire| (wire, true)).collect();
        estimate(&counted, &drawing.names(), &drawing.capacitance).unwrap()
    }

    #[test]
    fn lone_track_by_hand() {
        let drawing = drawing();
        let metal2 = drawing.rules.layers.metal2;
        // 100 um by 0.3 um: 30 um2 x 18.180 aF/um2 + 200.6 um x 34.798 aF/um
        let by_hand = 30.0 * 18.180 + 200.6 * 34.798;
        let value = nets(&[wire("da", metal2, Rect::new(0, 0, 100_000, 300))], &drawing)["da"];
        assert!((value / by_hand - 1.0).abs() < 0.01, "{value} aF against {by_hand} aF by hand");
    }

    #[test]
    fn parallel_tracks_by_hand() {
        let drawing = drawing();
        let metal2 = drawing.rules.layers.metal2;
        let pair = [wire("da", metal2, Rect::new(0, 0, 100_000, 300)), wire("db", metal2, Rect::new(0, 1_200, 100_000, 1_500))];
        let couplings = {
            let counted: Vec<(&Wire, bool)> = pair.iter().map(|wire| (wire, true)).collect();
            couplings(&counted, &drawing.names(), &drawing.capacitance).unwrap()
        };
        // 100 um facing at 0.9 um: 40.981 x 100 / (0.9 - 0.033)
        let by_hand = 40.981 * 100.0 / (0.9 - 0.033);
        let value = couplings[&("da".to_string(), "db".to_string())];
        assert!((value / by_hand - 1.0).abs() < 0.01, "{value} aF against {by_hand} aF by hand");
        // the facing edge keeps only the fringe that lands short of the other track
        let fringe = 2.0 * 0.3 * 34.798 + 100.0 * 34.798 + 100.0 * 34.798 * 0.6366 * (0.02f64 * 18.180 * 0.9).atan();
        let to_substrate = couplings[&("da".to_string(), SUBSTRATE.to_string())] - 30.0 * 18.180;
        assert!((to_substrate / fringe - 1.0).abs() < 0.01, "{to_substrate} aF of fringe against {fringe} aF by hand");
    }

    #[test]
    fn fringe_onto_a_gate_by_hand() {
        let drawing = drawing();
        let layers = &drawing.rules.layers;
        // a metal1 stripe 0.1 um from a poly gate 0.5 um wide, 10 um of run
        let wires = [wire("da", layers.metal1, Rect::new(0, 0, 210, 10_000)), wire("inp", layers.poly, Rect::new(310, 0, 810, 10_000))];
        let counted: Vec<(&Wire, bool)> = wires.iter().map(|wire| (wire, true)).collect();
        let couplings = couplings(&counted, &drawing.names(), &drawing.capacitance).unwrap();
        let share = |near: f64, far: f64| 0.6366 * ((0.02 * 78.653 * far).atan() - (0.02 * 78.653 * near).atan());
        let by_hand = 10.0 * (49.378 * share(0.1, 0.6) + 23.229 * share(0.1, 0.31));
        let value = couplings[&("da".to_string(), "inp".to_string())];
        assert!((value / by_hand - 1.0).abs() < 0.01, "{value} aF against {by_hand} aF by hand");
        assert_eq!(value, couplings[&("inp".to_string(), "da".to_string())]);
    }

    fn p3_row_xa(per_side: u32, drawing: &Drawing) -> f64 {
        let array = arrays::find("p3_row").unwrap();
        let fingers = arrays::row(array, &BTreeMap::from([("P3", per_side)])).unwrap();
        let cell = tiler::draw(array, &fingers, Unit { w: 5_000, l: 175, marker: None }, &drawing.rules).unwrap();
        cell_estimate(&cell, &drawing.names(), &drawing.capacitance).unwrap()["xa"]
    }

    #[test]
    fn twice_the_fingers_twice_the_wiring() {
        let drawing = drawing();
        let (small, large) = (p3_row_xa(8, &drawing), p3_row_xa(16, &drawing));
        for (first, second, ratio) in [(small, large, 2.0), (large, small, 0.5)] {
            assert!((second / first / ratio - 1.0).abs() < 0.15, "{second} aF over {first} aF, against {ratio}");
        }
    }

    fn refusal(text: &str) -> String {
        format!("{:#}", Capacitance::parse(text).unwrap_err())
    }

    #[test]
    fn missing_and_garbled_coefficients_fail_by_layer() {
        let committed = std::fs::read_to_string(root().join("kits/sg13g2/capacitance.toml")).unwrap();
        assert!(Capacitance::parse(&committed).is_ok());

        let garbled = committed.replace("area = 18.180", "area = \"18.180\"");
        assert!(refusal(&garbled).contains("layer metal2: area"), "{}", refusal(&garbled));

        let missing = committed.replace("perimeter = 31.352\n", "");
        assert!(refusal(&missing).contains("layer metal3: no perimeter"), "{}", refusal(&missing));

        // a layer drawn but given no coefficients
        let mut drawing = drawing();
        drawing.capacitance.layers.remove("metal3");
        drawing.capacitance.shield_only.clear();
        let metal3 = drawing.rules.layers.metal3;
        let wires = [wire("da", metal3, Rect::new(0, 0, 1_000, 300))];
        let counted: Vec<(&Wire, bool)> = wires.iter().map(|wire| (wire, true)).collect();
        let error = format!("{:#}", estimate(&counted, &drawing.names(), &drawing.capacitance).unwrap_err());
        assert!(error.contains("layer metal3"), "{error}");

        let no_planes = committed.replace("planes =", "layers_in_order =");
        assert!(refusal(&no_planes).contains("no planes"), "{}", refusal(&no_planes));
        assert!(refusal("halo_um = 8.0\nplanes = [[\"metal1\"]]\n").contains("layer metal1 has no coefficients"));
    }

    #[test]
    fn columns_add_to_every_signal_net() {
        let kit = crate::kit::open(&root().join("kits"), "sg13g2").unwrap();
        let sizing = crate::sizing::load(&root().join("designs/sg13g2/sizing.toml"), &kit).unwrap();
        let drawing = Drawing::load(&kit.dir, Some(&root().join("designs/sg13g2/floorplan.toml"))).unwrap();
        let estimate = estimate_sizing(&kit, &sizing, &drawing).unwrap();
        for net in ["da", "db", "xa", "xb", "ob", "out", "inp", "inn"] {
            assert!(estimate.net(net, Part::Top) > estimate.net(net, Part::Rows), "{net}");
            assert!(estimate.net(net, Part::Rows) > 0.0, "{net}");
        }
    }
}
