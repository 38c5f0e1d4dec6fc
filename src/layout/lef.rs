//! LEF abstract of an array cell, written with lef21.

use crate::layout::cell::{Cell, Rect};
use crate::layout::rules::{Layer, Rules};
use anyhow::{Context, Result};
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

pub fn macro_lef(cell: &Cell, rules: &Rules) -> Result<String> {
    let lef_name = |layer: &Layer| -> Result<&String> {
        rules.lef_names.get(layer).with_context(|| format!("{}: no LEF name for layer {layer:?}", cell.name))
    };
    let bbox = cell.bbox().context("empty cell")?;
    let mut lef_macro = LefMacro::new(&cell.name);
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.origin = Some(LefPoint::new(um(0), um(0)));
    lef_macro.size = Some((um(bbox.width()), um(bbox.height())));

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
        lef_macro.pins.push(LefPin {
            name: net.to_string(),
            direction: Some(if net == "inp" || net == "inn" { LefPinDirection::Input } else { LefPinDirection::Inout }),
            use_: Some(match net {
                "vdd" => LefPinUse::Power,
                "vss" => LefPinUse::Ground,
                _ => LefPinUse::Signal,
            }),
            ports: vec![LefPort { class: None, layers }],
            ..Default::default()
        });
    }

    // the inside of the ring is blocked on metal1 and via1; metal2 outside the pins is too
    let inside = cell.inside.unwrap_or(bbox);
    lef_macro.obs.push(layer_geometries(lef_name(&rules.layers.metal1)?, &[inside]));
    lef_macro.obs.push(layer_geometries(lef_name(&rules.layers.via1)?, &[bbox]));

    let library = LefLibrary { macros: vec![lef_macro], version: Some(LefDecimal::new(58, 1)), ..Default::default() };
    library.to_string().map_err(|error| anyhow::anyhow!("{}: cannot write LEF: {error:?}", cell.name))
}
