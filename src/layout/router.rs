//! The top cell: the rows stacked on the axis, one Metal3 column a net over them, Via2 where a
//! column crosses a Metal2 track of its own net, and the pins at the cell's edge.

use crate::layout::cell::{Cell, Label, Pin, Rect};
use crate::layout::floorplan::Floorplan;
use crate::layout::rules::{to_nm, Rules};
use crate::layout::tiler::{snap_down, spread};
use anyhow::{bail, Result};
use std::collections::BTreeMap;

/// Draws the top cell from the floorplan and the drawn rows.
pub fn draw(name: &str, floorplan: &Floorplan, rows: &[Cell], rules: &Rules) -> Result<Cell> {
    let r = rules;
    let placed = floorplan.rows(r)?;
    floorplan.check_pins()?;
    check_choices(r, floorplan)?;
    let find_row = |cell: &str| rows.iter().find(|row| row.name == cell);
    let mut top = Cell::new(name);

    // rows from the top down, each centred on the axis x = 0
    let mut y_top = 0;
    // each net's Metal2 track in every placed row that has it, in the top cell's coordinates
    let mut tracks: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for entry in &placed {
        let Some(row) = find_row(entry.array.cell) else {
            bail!("{name}: row {} is not drawn", entry.array.cell);
        };
        let bbox = row.bbox().expect("rows have shapes");
        let x = -snap_down(bbox.width() / 2, r.grid) - bbox.x0;
        let y = y_top - bbox.height() - bbox.y0;
        top.place(row, x, y);
        y_top -= bbox.height() + entry.gap;

        // a diode net has a track on each side of its row, joined in the row: take the lower
        let mut lowest: BTreeMap<&str, Rect> = BTreeMap::new();
        for pin in row.pins.iter().filter(|pin| pin.layer == r.layers.metal2) {
            let rect = pin.rect.shift(x, y);
            lowest.entry(pin.net.as_str()).and_modify(|kept| if rect.y0 < kept.y0 { *kept = rect }).or_insert(rect);
        }
        for (net, rect) in lowest {
            tracks.entry(net.to_string()).or_default().push(rect);
        }
    }
    let outline = top.bbox().expect("rows placed");
    let (bottom_edge, top_edge) = (outline.y0, outline.y1);

    // columns
    let slots = floorplan.column_slots(r)?;
    let band = slots.first().map(|(_, x, width)| x - width / 2).unwrap_or(0)..slots.last().map(|(_, x, width)| x + width / 2).unwrap_or(0);
    if band.end - band.start > outline.width() {
        bail!(
            "{name}: the column band is {:.3} um wide, wider than every row ({:.3} um at most)",
            (band.end - band.start) as f64 / 1000.0,
            outline.width() as f64 / 1000.0
        );
    }
    let pin_length = floorplan.pin_length(r)?;
    let is_pin = |net: &str| floorplan.pins.top.iter().chain(&floorplan.pins.bottom).any(|pin| pin == net);
    for (net, row_tracks) in &tracks {
        let has_column = slots.iter().any(|(slot, _, _)| slot == net);
        if !has_column && (row_tracks.len() > 1 || is_pin(net)) {
            bail!("{name}: net {net} leaves its row but the floorplan gives it no column");
        }
    }
    for (net, x, width) in &slots {
        let Some(row_tracks) = tracks.get(net) else {
            bail!("{name}: the floorplan gives {net} a column, but no row has a track of it");
        };
        let on_top = floorplan.pins.top.contains(net);
        let on_bottom = floorplan.pins.bottom.contains(net);
        if row_tracks.len() < 2 && !on_top && !on_bottom {
            bail!("{name}: the column of {net} would join nothing: one row has it and it is no pin");
        }
        let mut y0 = row_tracks.iter().map(|track| track.y0).min().expect("tracks");
        let mut y1 = row_tracks.iter().map(|track| track.y1).max().expect("tracks");
        if on_top {
            y1 = top_edge;
        }
        if on_bottom {
            y0 = bottom_edge;
        }
        let mut column = Rect::new(x - width / 2, y0, x + width / 2, y1);
        top.add_wire(net, r.layers.metal3, column);
        let (shape, wire) = (top.shapes.len() - 1, top.wires.len() - 1);
        let mut cuts = Vec::new();
        for track in row_tracks {
            cuts.push(via2_array(&mut top, r, net, column, *track).map_err(|error| anyhow::anyhow!("{name}: column {net}: {error}"))?);
        }
        // the column's ends keep Metal3's enclosure past its outermost cuts
        let reach = r.metal3_via2_endcap.max(r.metal3_via2_enclosure);
        column.y0 = column.y0.min(cuts.iter().map(|cut| cut.y0).min().expect("tracks") - reach);
        column.y1 = column.y1.max(cuts.iter().map(|cut| cut.y1).max().expect("tracks") + reach);
        top.shapes[shape].1 = column;
        top.wires[wire].rect = column;

        if on_top || on_bottom {
            let pin = if on_top { Rect::new(column.x0, y1 - pin_length, column.x1, y1) } else { Rect::new(column.x0, y0, column.x1, y0 + pin_length) };
            top.add(r.layers.metal3_pin, pin);
            let (label_x, label_y) = ((pin.x0 + pin.x1) / 2, (pin.y0 + pin.y1) / 2);
            for layer in [r.layers.metal3_pin, r.layers.metal3_text] {
                top.labels.push(Label { layer, text: net.clone(), x: label_x, y: label_y });
            }
            top.pins.push(Pin { net: net.clone(), layer: r.layers.metal3, rect: pin });
        } else {
            top.labels.push(Label { layer: r.layers.metal3_text, text: net.clone(), x: *x, y: (y0 + y1) / 2 });
        }
    }

    let bbox = top.bbox().expect("top cell has shapes");
    top.shift(-bbox.x0, -bbox.y0);
    Ok(top)
}

/// Holds the columns' width and their Via2 enclosures to the rules; the space between columns
/// is the wide-metal space by construction (Floorplan::column_slots).
fn check_choices(r: &Rules, floorplan: &Floorplan) -> Result<()> {
    let columns = &floorplan.columns;
    let narrowest = to_nm(columns.width_um.min(columns.supply_width_um), "column width", r.grid)?;
    let endcap = r.metal3_via2_endcap.max(r.metal2_via2_endcap);
    // the endcap is held on every side, so its rule is the greater of the two metals'
    let endcap_key = if r.metal3_via2_endcap >= r.metal2_via2_endcap { "metal3_via2_endcap" } else { "metal2_via2_endcap" };
    // a track narrower than a Via2 with its endcap gets a pad round each Via2, which must keep
    // the metal2 space to the tracks beside it
    let pad_beyond = ((r.via2_size + 2 * endcap - r.track_width) / 2).max(0);
    let choices = [
        ("Metal3 column width", narrowest, r.metal3_width, "metal3_width"),
        ("Metal3 of a column round its Via2", (narrowest - r.via2_size) / 2, endcap.max(r.metal3_via2_enclosure), endcap_key),
        ("Metal2 of a track round its Via2", (r.track_width - r.via2_size) / 2 + pad_beyond, endcap.max(r.metal2_via2_enclosure), endcap_key),
        ("Metal2 space from a Via2 pad to the next track", r.track_space - 2 * pad_beyond, r.metal2_space, "metal2_space"),
    ];
    for (what, drawn, least, key) in choices {
        if drawn < least {
            let rule = r.rule_names.get(key).map(String::as_str).unwrap_or(key);
            bail!("{what} is {drawn} nm, under the {least} nm of {rule}");
        }
    }
    Ok(())
}

/// Via2 cuts where a column crosses a track, with the track lengthened where it stops short;
/// the box of the cuts.
fn via2_array(top: &mut Cell, r: &Rules, net: &str, column: Rect, track: Rect) -> Result<Rect> {
    let endcap = r.metal3_via2_endcap.max(r.metal2_via2_endcap);
    let xs = spread(column.x0 + endcap, column.x1 - endcap, r.via2_size, r.via2_space, r.grid);
    // across a track narrower than the Via2 and its endcap, one Via2 on the track's centre line
    let inset = endcap.min((track.height() - r.via2_size) / 2);
    let ys = spread(track.y0 + inset, track.y1 - inset, r.via2_size, r.via2_space, r.grid);
    let (Some(first), Some(last)) = (xs.first(), xs.last()) else {
        bail!("no Via2 fits across {} nm of column", column.width());
    };
    if ys.is_empty() {
        bail!("no Via2 fits across {} nm of track", track.height());
    }
    let needed = Rect::new(first - endcap, track.y0, last + r.via2_size + endcap, track.y1);
    if needed.x0 < track.x0 {
        top.add_wire(net, r.layers.metal2, Rect::new(needed.x0, track.y0, track.x0, track.y1));
    }
    if needed.x1 > track.x1 {
        top.add_wire(net, r.layers.metal2, Rect::new(track.x1, track.y0, needed.x1, track.y1));
    }
    for &x0 in &xs {
        for &y0 in &ys {
            top.add(r.layers.via2, Rect::new(x0, y0, x0 + r.via2_size, y0 + r.via2_size));
        }
    }
    // one pad over the whole array where the track is too narrow for the endcap across it
    let cuts = Rect::new(*first, ys[0], last + r.via2_size, ys[ys.len() - 1] + r.via2_size);
    let pad = cuts.grow(endcap, endcap);
    if pad.y0 < track.y0 || pad.y1 > track.y1 {
        top.add_wire(net, r.layers.metal2, pad);
    }
    Ok(cuts)
}

#[cfg(test)]
mod tests {
    use crate::layout::rules::Rules;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn every_via2_keeps_its_enclosures_on_both_kits() {
        // SKY130's 0.30 um tracks are padded round each Via2 for via2.5's 0.085 um across the
        // track, and a column's ends reach past its outermost cuts by m3.4's 0.065 um
        for kit in ["sg13g2", "sky130"] {
            let rules = Rules::load(&root().join(format!("kits/{kit}/rules.toml"))).unwrap();
            let out = crate::spice::scratch_root().join("router").join(kit);
            let _ = std::fs::remove_dir_all(&out);
            crate::layout::tile(&root().join("kits"), kit, &root().join(format!("designs/{kit}/sizing.toml")), &out.join("gds"), &out.join("lef"), Some(&root().join(format!("designs/{kit}/floorplan.toml")))).unwrap();
            let library = gds21::GdsLibrary::open(out.join("gds/ota.gds")).unwrap();
            let layout_shapes = |layer: crate::layout::rules::Layer| -> Vec<crate::layout::cell::Rect> {
                let cell = library.structs.iter().find(|cell| cell.name == "ota").unwrap();
                cell.elems
                    .iter()
                    .filter_map(|element| match element {
                        gds21::GdsElement::GdsBoundary(boundary) if boundary.layer == layer.layer && boundary.datatype == layer.datatype => {
                            let xs: Vec<i64> = boundary.xy.iter().map(|point| point.x as i64).collect();
                            let ys: Vec<i64> = boundary.xy.iter().map(|point| point.y as i64).collect();
                            Some(crate::layout::cell::Rect::new(*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap()))
                        }
                        _ => None,
                    })
                    .collect()
            };
            let vias = layout_shapes(rules.layers.via2);
            let metal2 = layout_shapes(rules.layers.metal2);
            let metal3 = layout_shapes(rules.layers.metal3);
            assert!(!vias.is_empty(), "{kit}");
            let endcap = rules.metal2_via2_endcap;
            let m3 = rules.metal3_via2_enclosure.max(rules.metal3_via2_endcap);
            for via in &vias {
                // the top cell's own metal2 (tracks lengthened and pads) or a row's track under
                // it; only the top cell's shapes are read here, so a pad is looked for where the
                // track is narrower than the Via2 and its endcap
                if rules.track_width < rules.via2_size + 2 * endcap {
                    let padded = metal2.iter().any(|pad| pad.x0 <= via.x0 - endcap && pad.x1 >= via.x1 + endcap && pad.y0 <= via.y0 - endcap && pad.y1 >= via.y1 + endcap);
                    assert!(padded, "{kit}: Via2 at {via:?} has no pad");
                }
                let held = metal3.iter().any(|column| column.x0 <= via.x0 - m3 && column.x1 >= via.x1 + m3 && column.y0 <= via.y0 - m3 && column.y1 >= via.y1 + m3);
                assert!(held, "{kit}: Via2 at {via:?} is not enclosed by its column by {m3} nm");
            }
        }
    }
}
