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

/// The layers of the drawn cells under the names that the own layout checks read.
fn layers_file(rules: &Rules, kit: &str) -> String {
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
        ("via2", "via2"),
        ("metal3", "metal3"),
        ("metal3_pin", "metal3_pin"),
        ("metal3_text", "metal3_text"),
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
