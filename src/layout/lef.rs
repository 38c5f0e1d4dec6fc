//! LEF abstract of a drawn cell, written with lef21.

use crate::layout::cell::{Cell, Rect};
use crate::layout::rules::{Layer, Rules};
use anyhow::{bail, Context, Result};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(rect.x0), um(rect.y0)), LefPoint::new(um(rect.x1), um(rect.y1))))
}

fn layer_geometries(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries { layer_name: name.to_string(), geometries: rects.iter().map(rect).collect(), ..Default::default() }
}

/// Direction and use of a pin, the same for the rows and the top cell.
pub fn pin_kind(net: &str) -> (LefPinDirection, LefPinUse) {
    match net {
        "inp" | "inn" | "ibias" => (LefPinDirection::Input, LefPinUse::Signal),
        "out" => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
        "vdd" => (LefPinDirection::Inout, LefPinUse::Power),
        "vss" => (LefPinDirection::Inout, LefPinUse::Ground),
        _ => (LefPinDirection::Inout, LefPinUse::Signal),
    }
}

/// The parts of `rect` outside `cut`, as up to four rectangles.
fn subtract(rect: &Rect, cut: &Rect) -> Vec<Rect> {
    let x0 = rect.x0.max(cut.x0);
    let y0 = rect.y0.max(cut.y0);
    let x1 = rect.x1.min(cut.x1);
    let y1 = rect.y1.min(cut.y1);
    if x0 >= x1 || y0 >= y1 {
        return vec![*rect];
    }
    let pieces = [
        Rect::new(rect.x0, rect.y0, rect.x1, y0),
        Rect::new(rect.x0, y1, rect.x1, rect.y1),
        Rect::new(rect.x0, y0, x0, y1),
        Rect::new(x1, y0, rect.x1, y1),
    ];
    pieces.into_iter().filter(|piece| piece.width() > 0 && piece.height() > 0).collect()
}

fn subtract_all(rects: Vec<Rect>, cuts: &[Rect]) -> Vec<Rect> {
    cuts.iter().fold(rects, |pieces, cut| pieces.iter().flat_map(|piece| subtract(piece, cut)).collect())
}

/// Obstructions, lowest layer first.
///
/// The top metal that the cell draws is blocked where drawn, less its pins, so that a router can
/// still reach pins at the cell edge. Each metal under it that is drawn beyond its pins is blocked
/// over the whole inside of the cell, and each via that is drawn over the whole cell. Only the
/// boxes of placed cells are known here, so they are taken to draw on every metal and via under
/// the top metal.
fn obstructions(cell: &Cell, rules: &Rules) -> Result<Vec<(Layer, Vec<Rect>)>> {
    let bbox = cell.bbox().context("empty cell")?;
    let inside = cell.inside.unwrap_or(bbox);
    let drawn = |layer: Layer| -> Vec<Rect> {
        cell.shapes.iter().filter(|(shape_layer, _)| *shape_layer == layer).map(|(_, rect)| *rect).collect()
    };
    let placed = !cell.instances.is_empty();
    let Some(top) = rules.metals.iter().rposition(|metal| !drawn(*metal).is_empty()) else {
        if placed {
            bail!("{}: places cells but draws on no routing metal, so its top metal is unknown", cell.name);
        }
        return Ok(Vec::new());
    };
    let vias = &rules.vias;

    let mut blocked = Vec::new();
    for (index, metal) in rules.metals.iter().enumerate() {
        let pins: Vec<Rect> = cell.pins.iter().filter(|pin| pin.layer == *metal).map(|pin| pin.rect).collect();
        let open = subtract_all(drawn(*metal), &pins);
        if index == top && !open.is_empty() {
            blocked.push((*metal, open));
        } else if index < top && (placed || !open.is_empty()) {
            // the inside of the cell, and what is drawn outside it and is no pin (the ring's li1)
            let mut rects = vec![inside];
            rects.extend(subtract_all(open, &[inside]));
            blocked.push((*metal, rects));
        }

        if index + 1 < rules.metals.len() {
            let via = *vias.get(index).with_context(|| format!("no via layer above routing metal {}", index + 1))?;
            if !drawn(via).is_empty() || (placed && index < top) {
                blocked.push((via, vec![bbox]));
            }
        }
    }
    Ok(blocked)
}

fn abstract_of(cell: &Cell, rules: &Rules) -> Result<LefMacro> {
    let lef_name = |layer: &Layer| -> Result<&String> {
        rules.lef_names.get(layer).with_context(|| format!("{}: no LEF name for layer {layer:?}", cell.name))
    };
    let bbox = cell.bbox().context("empty cell")?;
    let mut lef_macro = LefMacro::new(&cell.name);
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.origin = Some(LefPoint::new(um(0), um(0)));
    lef_macro.size = Some((um(bbox.width()), um(bbox.height())));

    // pins, one per net in drawing order
    let mut nets: Vec<&str> = Vec::new();
    for pin in &cell.pins {
        if !nets.contains(&pin.net.as_str()) {
            nets.push(&pin.net);
        }
    }
    for net in nets {
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for pin in cell.pins.iter().filter(|pin| pin.net == net) {
            let name = lef_name(&pin.layer)?;
            match layers.iter_mut().find(|geometries| &geometries.layer_name == name) {
                Some(geometries) => geometries.geometries.push(rect(&pin.rect)),
                None => layers.push(layer_geometries(name, &[pin.rect])),
            }
        }
        let (direction, use_) = pin_kind(net);
        lef_macro.pins.push(LefPin {
            name: net.to_string(),
            direction: Some(direction),
            use_: Some(use_),
            ports: vec![LefPort { class: None, layers }],
            ..Default::default()
        });
    }

    for (layer, rects) in obstructions(cell, rules)? {
        lef_macro.obs.push(layer_geometries(lef_name(&layer)?, &rects));
    }
    Ok(lef_macro)
}

pub fn macro_lef(cell: &Cell, rules: &Rules) -> Result<String> {
    let lef_macro = abstract_of(cell, rules)?;
    let library = LefLibrary { macros: vec![lef_macro], version: Some(LefDecimal::new(58, 1)), ..Default::default() };
    let text = library.to_string().map_err(|error| anyhow::anyhow!("{}: cannot write LEF: {error:?}", cell.name))?;

    // lef21 ends the MACRO line with a semicolon, which OpenROAD refuses (ODB-0292), so it is cut here.
    let written = format!("\nMACRO {} ; \n", cell.name);
    if !text.contains(&written) {
        bail!("{}: lef21 wrote no 'MACRO {} ;' line to mend", cell.name, cell.name);
    }
    Ok(text.replacen(&written, &format!("\nMACRO {}\n", cell.name), 1))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::cell::Pin;
    use std::collections::{BTreeMap, BTreeSet};
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn rules() -> Rules {
        Rules::load(&root().join("kits/sg13g2/rules.toml")).unwrap()
    }

    fn nm(value: &LefDecimal) -> i64 {
        (value.to_string().parse::<f64>().unwrap() * 1000.0).round() as i64
    }

    fn rects_of(geometries: &LefLayerGeometries) -> Vec<Rect> {
        geometries
            .geometries
            .iter()
            .map(|geometry| match geometry {
                LefGeometry::Shape(LefShape::Rect(a, b)) => Rect::new(nm(&a.x), nm(&a.y), nm(&b.x), nm(&b.y)),
                other => panic!("unexpected geometry {other:?}"),
            })
            .collect()
    }

    /// Rectangles under a PIN and under OBS, by LEF layer name.
    fn abstract_layers(lef_macro: &LefMacro) -> (BTreeMap<String, Vec<Rect>>, BTreeMap<String, Vec<Rect>>) {
        let mut pins: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
        for pin in &lef_macro.pins {
            for port in &pin.ports {
                for geometries in &port.layers {
                    pins.entry(geometries.layer_name.clone()).or_default().extend(rects_of(geometries));
                }
            }
        }
        let mut obs: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
        for geometries in &lef_macro.obs {
            obs.entry(geometries.layer_name.clone()).or_default().extend(rects_of(geometries));
        }
        (pins, obs)
    }

    /// Every stack metal and via drawn is under a PIN or OBS, each metal shape wholly so, and
    /// no PIN or OBS names a layer that is not drawn.
    fn holds_drawn_layers(name: &str, shapes: &[(Layer, Rect)], lef_macro: &LefMacro, rules: &Rules) {
        let (pins, obs) = abstract_layers(lef_macro);
        let stack: Vec<Layer> = rules.metals.iter().chain(&rules.vias).copied().collect();
        let lef_name = |layer: &Layer| rules.lef_names[layer].clone();
        let drawn: BTreeSet<String> =
            shapes.iter().filter(|(layer, _)| stack.contains(layer)).map(|(layer, _)| lef_name(layer)).collect();
        let named: BTreeSet<String> = pins.keys().chain(obs.keys()).cloned().collect();
        assert_eq!(drawn, named, "{name}: layers drawn against layers under PIN or OBS");

        for (layer, shape) in shapes.iter().filter(|(layer, _)| rules.metals.contains(layer)) {
            let name_of = lef_name(layer);
            let cover: Vec<Rect> = pins.get(&name_of).into_iter().chain(obs.get(&name_of)).flatten().copied().collect();
            assert!(subtract_all(vec![*shape], &cover).is_empty(), "{name}: {name_of} shape {shape:?} is neither pin nor obstruction");
        }
    }

    fn is_macro_line_with_semicolon(line: &str) -> bool {
        line.trim_start().starts_with("MACRO ") && line.contains(';')
    }

    /// A column on metal3 whose lower end is a pin, a metal2 track that is a pin, and metal1 inside.
    fn small_cell(rules: &Rules) -> Cell {
        let layers = &rules.layers;
        let mut cell = Cell::new("probe");
        cell.add(layers.metal1, Rect::new(0, 0, 4000, 3000));
        cell.add(layers.via1, Rect::new(500, 500, 690, 690));
        cell.add(layers.metal2, Rect::new(0, 400, 4000, 700));
        cell.add(layers.via2, Rect::new(1500, 500, 1690, 690));
        cell.add(layers.metal3, Rect::new(1400, 0, 1800, 3000));
        cell.add(layers.metal3, Rect::new(2600, 0, 3000, 3000));
        cell.pins.push(Pin { net: "t".into(), layer: layers.metal2, rect: Rect::new(0, 400, 4000, 700) });
        cell.pins.push(Pin { net: "out".into(), layer: layers.metal3, rect: Rect::new(1400, 0, 1800, 400) });
        cell
    }

    #[test]
    fn macro_line_has_no_semicolon() {
        let rules = rules();
        let text = macro_lef(&small_cell(&rules), &rules).unwrap();
        assert!(text.lines().any(|line| line == "MACRO probe"), "{text}");
        assert!(!text.lines().any(is_macro_line_with_semicolon), "{text}");
        assert!(text.contains("END probe"), "{text}");
    }

    #[test]
    fn pins_get_their_direction_and_use() {
        let cases = [
            ("inp", LefPinDirection::Input, LefPinUse::Signal),
            ("inn", LefPinDirection::Input, LefPinUse::Signal),
            ("ibias", LefPinDirection::Input, LefPinUse::Signal),
            ("out", LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            ("vdd", LefPinDirection::Inout, LefPinUse::Power),
            ("vss", LefPinDirection::Inout, LefPinUse::Ground),
            ("pbias", LefPinDirection::Inout, LefPinUse::Signal),
            ("t", LefPinDirection::Inout, LefPinUse::Signal),
        ];
        for (net, direction, use_) in cases {
            assert_eq!(pin_kind(net), (direction, use_), "{net}");
        }
        let rules = rules();
        let text = macro_lef(&small_cell(&rules), &rules).unwrap();
        assert!(text.contains("PIN out \n        DIRECTION OUTPUT ; \n        USE SIGNAL ;"), "{text}");
    }

    #[test]
    fn every_drawn_metal_is_pin_or_obstruction() {
        let rules = rules();
        let cell = small_cell(&rules);
        let lef_macro = abstract_of(&cell, &rules).unwrap();
        holds_drawn_layers(&cell.name, &cell.shapes, &lef_macro, &rules);

        // metal1 lies under the top metal, so it is blocked over the cell, and metal2 is wholly
        // its pin; metal3 is blocked where drawn, less its pin
        let (_, obs) = abstract_layers(&lef_macro);
        let order: Vec<&str> = lef_macro.obs.iter().map(|geometries| geometries.layer_name.as_str()).collect();
        assert_eq!(order, ["Metal1", "Via1", "Via2", "Metal3"]);
        assert_eq!(obs["Metal1"], [Rect::new(0, 0, 4000, 3000)]);
        assert_eq!(obs["Metal3"], [Rect::new(1400, 400, 1800, 3000), Rect::new(2600, 0, 3000, 3000)]);
    }

    #[test]
    fn open_lower_metal_is_blocked_over_the_cell() {
        let rules = rules();
        let mut cell = small_cell(&rules);
        cell.pins.retain(|pin| pin.layer != rules.layers.metal2);
        let lef_macro = abstract_of(&cell, &rules).unwrap();
        holds_drawn_layers(&cell.name, &cell.shapes, &lef_macro, &rules);
        let (_, obs) = abstract_layers(&lef_macro);
        assert_eq!(obs["Metal2"], [Rect::new(0, 0, 4000, 3000)]);
    }

    #[test]
    fn metal3_wholly_pinned_needs_no_obstruction() {
        let rules = rules();
        let mut cell = small_cell(&rules);
        for (layer, rect) in cell.shapes.clone() {
            if layer == rules.layers.metal3 {
                cell.pins.push(Pin { net: "out".into(), layer, rect });
            }
        }
        let lef_macro = abstract_of(&cell, &rules).unwrap();
        holds_drawn_layers(&cell.name, &cell.shapes, &lef_macro, &rules);
        assert!(!abstract_layers(&lef_macro).1.contains_key("Metal3"));
    }

    #[test]
    fn check_of_drawn_layers_catches_a_missing_obstruction() {
        let rules = rules();
        let cell = small_cell(&rules);
        let mut lef_macro = abstract_of(&cell, &rules).unwrap();
        lef_macro.obs.retain(|geometries| geometries.layer_name != "Metal3");
        let caught = std::panic::catch_unwind(|| holds_drawn_layers(&cell.name, &cell.shapes, &lef_macro, &rules));
        assert!(caught.is_err());
    }

    /// Shapes of `cell` with those of the cells that it places, moved to where they are placed.
    fn flat_shapes(cell: &Cell, placed: &[&Cell]) -> Vec<(Layer, Rect)> {
        let mut shapes = cell.shapes.clone();
        for instance in &cell.instances {
            let source = placed.iter().find(|other| other.name == instance.cell).unwrap();
            shapes.extend(source.shapes.iter().map(|(layer, rect)| (*layer, rect.shift(instance.x, instance.y))));
        }
        shapes
    }

    #[test]
    fn placed_rows_are_blocked_under_the_columns() {
        let rules = rules();
        let layers = &rules.layers;
        let mut row = Cell::new("row");
        row.add(layers.metal1, Rect::new(0, 0, 3000, 1000));
        row.add(layers.via1, Rect::new(500, 500, 690, 690));
        row.add(layers.metal2, Rect::new(0, 400, 3000, 700));
        row.pins.push(Pin { net: "t".into(), layer: layers.metal2, rect: Rect::new(0, 400, 3000, 700) });

        // two rows under a column of t that ends in a pin at the lower edge, and one of vdd
        let mut top = Cell::new("top");
        top.place(&row, 0, 0);
        top.place(&row, 0, 2000);
        top.add(layers.metal3, Rect::new(1000, 0, 1400, 3000));
        top.add(layers.metal3, Rect::new(2000, 0, 2400, 3000));
        top.add(layers.via2, Rect::new(1100, 450, 1290, 640));
        top.pins.push(Pin { net: "t".into(), layer: layers.metal3, rect: Rect::new(1000, 0, 1400, 300) });

        let lef_macro = abstract_of(&top, &rules).unwrap();
        holds_drawn_layers(&top.name, &flat_shapes(&top, &[&row]), &lef_macro, &rules);
        let (pins, obs) = abstract_layers(&lef_macro);
        let whole = Rect::new(0, 0, 3000, 3000);
        let order: Vec<&str> = lef_macro.obs.iter().map(|geometries| geometries.layer_name.as_str()).collect();
        assert_eq!(order, ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]);
        for layer in ["Metal1", "Via1", "Metal2", "Via2"] {
            assert_eq!(obs[layer], [whole], "{layer}");
        }
        assert_eq!(obs["Metal3"], [Rect::new(1000, 300, 1400, 3000), Rect::new(2000, 0, 2400, 3000)]);
        assert_eq!(pins.keys().collect::<Vec<_>>(), ["Metal3"]);

        let text = macro_lef(&top, &rules).unwrap();
        assert!(!text.lines().any(is_macro_line_with_semicolon), "{text}");
    }

    #[test]
    fn placing_cell_without_metal_is_refused() {
        let rules = rules();
        let mut row = Cell::new("row");
        row.add(rules.layers.metal1, Rect::new(0, 0, 3000, 1000));
        let mut top = Cell::new("top");
        top.place(&row, 0, 0);
        let error = format!("{:#}", macro_lef(&top, &rules).unwrap_err());
        assert!(error.contains("top metal is unknown"), "{error}");
    }

    #[test]
    fn subtraction_leaves_the_outside() {
        let column = Rect::new(0, 0, 400, 3000);
        assert_eq!(subtract(&column, &Rect::new(0, 0, 400, 400)), [Rect::new(0, 400, 400, 3000)]);
        assert_eq!(subtract(&column, &Rect::new(-10, -10, 410, 3010)), []);
        assert_eq!(subtract(&column, &Rect::new(400, 0, 800, 400)), [column]);
        assert_eq!(subtract(&column, &Rect::new(100, 100, 300, 200)).len(), 4);
    }

    /// Every boundary of `name` in the GDS library, with those of the cells that it places.
    fn gds_shapes(library: &gds21::GdsLibrary, name: &str, dx: i64, dy: i64) -> Vec<(Layer, Rect)> {
        let gds = library.structs.iter().find(|gds| gds.name == name).unwrap_or_else(|| panic!("no cell {name}"));
        let mut shapes = Vec::new();
        for element in &gds.elems {
            match element {
                gds21::GdsElement::GdsBoundary(boundary) => {
                    let xs = boundary.xy.iter().map(|point| point.x as i64 + dx);
                    let ys = boundary.xy.iter().map(|point| point.y as i64 + dy);
                    let rect = Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap());
                    shapes.push((Layer { layer: boundary.layer, datatype: boundary.datatype }, rect));
                }
                gds21::GdsElement::GdsStructRef(placed) => {
                    assert!(placed.strans.is_none(), "{name} places {} turned or mirrored", placed.name);
                    shapes.extend(gds_shapes(library, &placed.name, dx + placed.xy.x as i64, dy + placed.xy.y as i64));
                }
                _ => {}
            }
        }
        shapes
    }

    #[test]
    fn committed_cells_block_every_drawn_metal() {
        let rows = ["p2_row", "p3_row", "p1p0_row", "vc_row", "n2_row", "n3_row"];
        // both kits with their top cells; SKY130's cells draw li1 and mcon under met1 (review V4)
        let kits: [(&str, Option<&str>, Vec<&str>, Vec<&str>); 2] = [
            ("sg13g2", Some("designs/sg13g2/floorplan.toml"), vec!["Metal1", "Via1"], vec!["Metal1", "Via1", "Metal2", "Via2", "Metal3"]),
            ("sky130", Some("designs/sky130/floorplan.toml"), vec!["li1", "mcon", "met1", "via"], vec!["li1", "mcon", "met1", "via", "met2", "via2", "met3"]),
        ];
        for (kit, floorplan, row_blocked, top_blocked) in kits {
            let rules = Rules::load(&root().join(format!("kits/{kit}/rules.toml"))).unwrap();
            let out = crate::spice::scratch_root().join("lef").join(format!("committed_{kit}"));
            let _ = std::fs::remove_dir_all(&out);
            let sizing = root().join(format!("designs/{kit}/sizing.toml"));
            let floorplan = floorplan.map(|path| root().join(path));
            crate::layout::tile(&root().join("kits"), kit, &sizing, &out.join("gds"), &out.join("lef"), floorplan.as_deref()).unwrap();
            let mut cells: Vec<(&str, Vec<&str>)> = rows.iter().map(|row| (*row, row_blocked.clone())).collect();
            if floorplan.is_some() {
                cells.push((crate::layout::TOP, top_blocked.clone()));
            }
            for (cell, blocked) in cells {
                let lef_path = out.join(format!("lef/{cell}.lef"));
                let text = std::fs::read_to_string(&lef_path).unwrap();
                assert!(!text.lines().any(is_macro_line_with_semicolon), "{kit} {cell}");
                let library = LefLibrary::open(&lef_path).unwrap_or_else(|error| panic!("{kit} {cell}: {error:?}"));
                assert_eq!(library.macros.len(), 1, "{kit} {cell}");
                let gds = gds21::GdsLibrary::open(out.join(format!("gds/{cell}.gds"))).unwrap();
                holds_drawn_layers(cell, &gds_shapes(&gds, cell, 0, 0), &library.macros[0], &rules);
                let order: Vec<&str> = library.macros[0].obs.iter().map(|geometries| geometries.layer_name.as_str()).collect();
                assert_eq!(order, blocked, "{kit} {cell}");
            }
        }
    }
}
