//! Drawing: the kit's rules, the rows' finger orders, the tiler, GDS cells and LEF.

pub mod arrays;
pub mod cell;
pub mod floorplan;
pub mod lef;
pub mod router;
pub mod rules;
pub mod tiler;

use crate::files::write_atomic;
use crate::{kit, sizing};
use anyhow::{bail, Context, Result};
use cell::Cell;
use floorplan::Floorplan;
use rules::Rules;
use std::collections::BTreeMap;
use std::path::Path;

/// Name of the amplifier's top cell.
pub const TOP: &str = "ota";

struct Tiled {
    cell: Cell,
    gds: Vec<u8>,
    lef: String,
}

pub fn tile(kits: &Path, kit_name: &str, sizing_path: &Path, out: &Path, lef_out: &Path, floorplan: Option<&Path>) -> Result<()> {
    let kit = kit::open(kits, kit_name)?;
    let sizing = sizing::load(sizing_path, &kit)?;
    let rules = Rules::load(&kit.dir.join("rules.toml"))?;
    let floorplan = floorplan.map(Floorplan::load).transpose()?;

    // every cell is drawn before any file is written
    let mut tiled = Vec::new();
    let capacitance = match &floorplan {
        Some(floorplan) if !floorplan.balance.is_empty() => Some(crate::wiring::Capacitance::load(&kit.dir.join("capacitance.toml"))?),
        _ => None,
    };
    for (cell, fingers) in draw_rows(&kit, &sizing, &rules, floorplan.as_ref(), capacitance.as_ref()).with_context(|| format!("sizing {}", sizing_path.display()))? {
        let gds = cell.gds_bytes()?;
        let lef = lef::macro_lef(&cell, &rules)?;
        let order: Vec<&str> = fingers.iter().map(|finger| finger.device.unwrap_or("dummy")).collect();
        println!("{}: {}", cell.name, order.join(" "));
        println!("{}: tracks {}", cell.name, cell.tracks.join(" "));
        tiled.push(Tiled { cell, gds, lef });
    }

    // the top cell's library holds the rows that it places
    if let Some(floorplan) = &floorplan {
        let rows: Vec<Cell> = tiled.iter().map(|item| item.cell.clone()).collect();
        let top = router::draw(TOP, floorplan, &rows, &rules)?;
        let mut cells: Vec<&Cell> = rows.iter().collect();
        cells.push(&top);
        let gds = cell::library_bytes(TOP, &cells)?;
        let lef = lef::macro_lef(&top, &rules)?;
        tiled.push(Tiled { cell: top, gds, lef });
    }

    for item in &tiled {
        write_atomic(&out.join(format!("{}.gds", item.cell.name)), &item.gds)?;
        write_atomic(&lef_out.join(format!("{}.lef", item.cell.name)), item.lef.as_bytes())?;
        let bbox = item.cell.bbox().expect("cell has shapes");
        println!("{}: {:.3} um x {:.3} um", item.cell.name, bbox.width() as f64 / 1000.0, bbox.height() as f64 / 1000.0);
    }
    write_atomic(&out.join("layers.toml"), layers_file(&rules, &kit.name).as_bytes())?;
    Ok(())
}

/// The six rows of a sizing, each with its finger order; the wiring estimate draws them too.
/// Where the floorplan names pairs to balance and the kit's capacitances are given, a row whose
/// tracks carry such a pair is drawn in its floorplan order and with the pair's sides exchanged,
/// and the choice over the rows that loads the two sides of every pair most equally is kept.
pub fn draw_rows(
    kit: &kit::Kit,
    sizing: &sizing::Sizing,
    rules: &Rules,
    floorplan: Option<&Floorplan>,
    capacitance: Option<&crate::wiring::Capacitance>,
) -> Result<Vec<(Cell, Vec<arrays::Finger>)>> {
    // each row's drawings: its floorplan order first, then the exchanged one where there is a choice
    let mut options: Vec<(Vec<Cell>, Vec<arrays::Finger>)> = Vec::new();
    for array in arrays::ARRAYS {
        let mut per_side: BTreeMap<&str, u32> = BTreeMap::new();
        let mut unit: Option<(String, f64, f64)> = None;
        for link in array.links {
            let size = sizing.group(link.group).with_context(|| array.cell.to_string())?;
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
        let (model_name, w_um, l_um) = unit.expect("array has links");
        let unit = tiler::Unit { w: (w_um * 1000.0).round() as i64, l: (l_um * 1000.0).round() as i64, marker: rules.markers.get(&model_name).copied() };
        let fingers = arrays::row(array, &per_side)?;
        let mut orders: Vec<Vec<String>> = Vec::new();
        if let Some(floorplan) = floorplan {
            orders.push(floorplan.tracks_of(array.cell).to_vec());
            let swapped = floorplan.swapped_tracks_of(array.cell);
            if capacitance.is_some() && swapped != orders[0] {
                orders.push(swapped);
            }
        } else {
            orders.push(Vec::new());
        }
        let mut cells = Vec::new();
        for order in &orders {
            cells.push(tiler::draw_with_tracks(array, &fingers, unit, rules, order).with_context(|| format!("drawing {}", array.cell))?);
        }
        options.push((cells, fingers));
    }

    let choice = match (floorplan, capacitance) {
        (Some(floorplan), Some(capacitance)) if options.iter().any(|(cells, _)| cells.len() > 1) => balanced_choice(&options, &floorplan.balance, rules, capacitance)?,
        _ => vec![0; options.len()],
    };
    Ok(options.into_iter().zip(choice).map(|((mut cells, fingers), pick)| (cells.swap_remove(pick), fingers)).collect())
}

/// The drawing of each row whose pairs' sides carry the most equal wiring over all rows: the
/// least of the greatest relative difference over the pairs, and of two equal ones the choice
/// with fewer exchanged rows.
fn balanced_choice(options: &[(Vec<Cell>, Vec<arrays::Finger>)], pairs: &[[String; 2]], rules: &Rules, capacitance: &crate::wiring::Capacitance) -> Result<Vec<usize>> {
    let names = rules.names_by_layer();
    // wiring of every pair net in each drawing of each row, aF
    let mut loads: Vec<Vec<BTreeMap<String, f64>>> = Vec::new();
    for (cells, _) in options {
        let mut row = Vec::new();
        for cell in cells {
            let wires: Vec<(&cell::Wire, bool)> = cell.wires.iter().map(|wire| (wire, true)).collect();
            let mut nets: BTreeMap<String, f64> = BTreeMap::new();
            for ((net, _), value) in crate::wiring::couplings(&wires, &names, capacitance).with_context(|| format!("wiring of {}", cell.name))? {
                if pairs.iter().any(|pair| pair.contains(&net)) {
                    *nets.entry(net).or_default() += value;
                }
            }
            row.push(nets);
        }
        loads.push(row);
    }
    Ok(pick_balanced(&loads, pairs))
}

/// Each row's pick among its drawings, from the wiring of the pair nets in each drawing.
fn pick_balanced(loads: &[Vec<BTreeMap<String, f64>>], pairs: &[[String; 2]]) -> Vec<usize> {
    let choosing: Vec<usize> = (0..loads.len()).filter(|&row| loads[row].len() > 1).collect();
    let mut best: Option<(f64, u32, Vec<usize>)> = None;
    for mask in 0u32..(1 << choosing.len()) {
        let mut choice = vec![0; loads.len()];
        for (bit, &row) in choosing.iter().enumerate() {
            choice[row] = ((mask >> bit) & 1) as usize;
        }
        let total = |net: &str| -> f64 { loads.iter().zip(&choice).map(|(row, &pick)| row[pick].get(net).copied().unwrap_or(0.0)).sum() };
        let worst = pairs
            .iter()
            .map(|[a, b]| {
                let (first, second) = (total(a), total(b));
                if first + second > 0.0 { (first - second).abs() / ((first + second) / 2.0) } else { 0.0 }
            })
            .fold(0.0, f64::max);
        let flips = mask.count_ones();
        if best.as_ref().is_none_or(|(held, held_flips, _)| worst < *held - 1e-12 || ((worst - held).abs() <= 1e-12 && flips < *held_flips)) {
            best = Some((worst, flips, choice));
        }
    }
    best.expect("one choice at least").2
}

#[cfg(test)]
mod tests {
    use super::*;

    fn load(a: f64, b: f64) -> BTreeMap<String, f64> {
        BTreeMap::from([("da".to_string(), a), ("db".to_string(), b)])
    }

    #[test]
    fn picks_the_most_equal_sides_in_both_orders() {
        let pairs = [["da".to_string(), "db".to_string()]];
        // row 0 leans to da by 4 or to db by 1; row 1 to da by 3 or to db by 3; one fixed row:
        // da leads by 1 with row 1 exchanged, the least of 7, 1, 2 and 4
        let loads = vec![vec![load(22.0, 18.0), load(19.5, 20.5)], vec![load(13.0, 10.0), load(10.0, 13.0)], vec![load(5.0, 5.0)]];
        assert_eq!(pick_balanced(&loads, &pairs), vec![0, 1, 0]);
        let swapped = vec![vec![load(19.5, 20.5), load(22.0, 18.0)], loads[1].clone(), loads[2].clone()];
        assert_eq!(pick_balanced(&swapped, &pairs), vec![1, 1, 0]);
    }

    #[test]
    fn equal_choices_keep_the_floorplan_order() {
        let pairs = [["da".to_string(), "db".to_string()]];
        let loads = vec![vec![load(20.0, 20.0), load(20.0, 20.0)], vec![load(10.0, 10.0), load(10.0, 10.0)]];
        assert_eq!(pick_balanced(&loads, &pairs), vec![0, 0]);
    }

    #[test]
    fn the_worse_pair_decides() {
        let pairs = [["da".to_string(), "db".to_string()], ["xa".to_string(), "xb".to_string()]];
        let row = |da: f64, db: f64, xa: f64, xb: f64| BTreeMap::from([("da".into(), da), ("db".into(), db), ("xa".into(), xa), ("xb".into(), xb)]);
        // flipping balances da/db exactly but leaves xa/xb 40 % apart; keeping leaves both 10 %
        let loads = vec![vec![row(21.0, 19.0, 105.0, 95.0), row(20.0, 20.0, 120.0, 80.0)]];
        assert_eq!(pick_balanced(&loads, &pairs), vec![0]);
    }
}

/// The layers of the drawn cells under the names that the own layout checks read; the roles
/// after the first sixteen are written where the kit draws them.
fn layers_file(rules: &Rules, kit: &str) -> String {
    let roles = [
        ("activ", "diff"),
        ("tap", "tap"),
        ("gatpoly", "poly"),
        ("cont", "contact"),
        ("metal1", "metal1"),
        ("metal1_pin", "metal1_pin"),
        ("metal1_text", "metal1_text"),
        ("via1", "via1"),
        ("metal2", "metal2"),
        ("metal2_pin", "metal2_pin"),
        ("metal2_text", "metal2_text"),
        ("via2", "via2"),
        ("metal3", "metal3"),
        ("metal3_pin", "metal3_pin"),
        ("metal3_text", "metal3_text"),
        ("psd", "pimplant"),
        ("nwell", "nwell"),
        ("nsd", "nimplant"),
        ("li1", "li1"),
        ("li1_pin", "li1_pin"),
        ("li1_text", "li1_text"),
        ("mcon", "mcon"),
    ];
    let mut text = format!("# Layers of the {kit} arrays, written by temvc tile from kits/{kit}/rules.toml.\n\n[layers]\n");
    for (role, name) in roles {
        if let Some(layer) = rules.layer_names.get(name) {
            text.push_str(&format!("{role} = [{}, {}]\n", layer.layer, layer.datatype));
        }
    }
    text
}
