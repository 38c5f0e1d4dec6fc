//! Device arrays: a row of unit fingers on shared diffusion, its metal2 tracks, and a guard ring.
//!
//! Gates run vertically. Each diffusion column carries a stack of contacts and a metal1 stripe
//! that drops to its net's metal2 track under the row; each gate has a contacted head above the
//! row, and the heads of neighbouring fingers with one gate net share a metal1 strap that rises
//! to that net's track above. The end dummies' straps run out to the ring, which is the row's
//! off rail.

use crate::layout::arrays::{diode_columns, ArrayDef, Finger};
use crate::kit::Polarity;
use crate::layout::cell::{Cell, Label, Pin, Rect, Wire};
use crate::layout::rules::{Layer, Rules};
use anyhow::{bail, Result};

#[derive(Debug, Clone, Copy)]
pub struct Unit {
    pub w: i64,
    pub l: i64,
}

/// Positions along the row, all in nm, with the diffusion's lower-left corner at the origin.
pub struct RowGeometry<'a> {
    rules: &'a Rules,
    pub unit: Unit,
    pub fingers: usize,
    outer: i64,
    inner: i64,
}

impl<'a> RowGeometry<'a> {
    pub fn new(rules: &'a Rules, unit: Unit, fingers: usize) -> Result<RowGeometry<'a>> {
        let r = rules;
        let one_contact = 2 * r.diff_contact_enclosure + r.contact_size;
        if unit.w < one_contact.max(r.diff_width) {
            bail!("finger width {} nm is under the {} nm that one contact needs", unit.w, one_contact.max(r.diff_width));
        }
        if unit.l < r.poly_width {
            bail!("gate length {} nm is under the least poly width {} nm", unit.l, r.poly_width);
        }
        let inner = (r.contact_size + 2 * r.diff_contact_to_gate).max(r.poly_space);
        let outer = (r.diff_contact_enclosure + r.contact_size + r.diff_contact_to_gate).max(r.diff_extension);
        let geometry = RowGeometry { rules, unit, fingers, outer, inner };
        let pad = geometry.head_pad(0);
        let gap = geometry.head_pad(1).x0 - pad.x1;
        if gap < r.poly_space {
            bail!("gate heads {gap} nm apart, under the poly space {} nm", r.poly_space);
        }
        Ok(geometry)
    }

    pub fn pitch(&self) -> i64 {
        self.unit.l + self.inner
    }

    pub fn diff(&self) -> Rect {
        let n = self.fingers as i64;
        Rect::new(0, 0, 2 * self.outer + n * self.unit.l + (n - 1) * self.inner, self.unit.w)
    }

    pub fn gate_x(&self, finger: usize) -> i64 {
        self.outer + finger as i64 * self.pitch()
    }

    /// Left edge of the contacts of diffusion column `column` (0 to fingers).
    pub fn column_x(&self, column: usize) -> i64 {
        if column == 0 {
            self.rules.diff_contact_enclosure
        } else {
            self.gate_x(column - 1) + self.unit.l + self.rules.diff_contact_to_gate
        }
    }

    pub fn column_centre(&self, column: usize) -> i64 {
        self.column_x(column) + self.rules.contact_size / 2
    }

    /// Lower edges of the contacts in one diffusion column.
    pub fn column_contacts(&self) -> Vec<i64> {
        let r = self.rules;
        spread(r.diff_contact_enclosure, self.unit.w - r.diff_contact_enclosure, r.contact_size, r.contact_space, r.grid)
    }

    pub fn stripe_top(&self) -> i64 {
        let top = self.column_contacts().last().copied().unwrap_or(0) + self.rules.contact_size;
        top + self.rules.metal1_contact_endcap
    }

    /// Lower edge of the gate-head contacts, high enough that the head straps clear the stripes.
    pub fn head_y(&self) -> i64 {
        let r = self.rules;
        (self.unit.w + r.poly_contact_to_diff)
            .max(self.stripe_top() + r.metal1_space + r.metal1_contact_endcap)
    }

    pub fn head_contact(&self, finger: usize) -> Rect {
        let r = self.rules;
        let x0 = snap_down(self.gate_x(finger) + (self.unit.l - r.contact_size) / 2, r.grid);
        let y0 = self.head_y();
        Rect::new(x0, y0, x0 + r.contact_size, y0 + r.contact_size)
    }

    pub fn head_pad(&self, finger: usize) -> Rect {
        let r = self.rules;
        let contact = self.head_contact(finger).grow(r.poly_contact_enclosure, r.poly_contact_enclosure);
        let gate = self.gate_x(finger);
        Rect::new(contact.x0.min(gate), contact.y0, contact.x1.max(gate + self.unit.l), contact.y1)
    }

    pub fn gate(&self, finger: usize) -> Rect {
        let x = self.gate_x(finger);
        Rect::new(x, -self.rules.poly_endcap, x + self.unit.l, self.head_pad(finger).y0)
    }
}

pub fn snap_down(value: i64, grid: i64) -> i64 {
    value.div_euclid(grid) * grid
}

/// Lower edges of as many cuts of `size` at `space` as fit in [low, high], centred on the grid.
pub fn spread(low: i64, high: i64, size: i64, space: i64, grid: i64) -> Vec<i64> {
    if high - low < size {
        return Vec::new();
    }
    let count = (high - low + space) / (size + space);
    let span = count * size + (count - 1) * space;
    let start = low + snap_down((high - low - span) / 2, grid);
    (0..count).map(|index| start + index * (size + space)).collect()
}

fn first_seen<'n>(nets: impl Iterator<Item = &'n str>) -> Vec<&'n str> {
    let mut seen: Vec<&str> = Vec::new();
    for net in nets {
        if !seen.contains(&net) {
            seen.push(net);
        }
    }
    seen
}

struct Drawing<'a> {
    cell: Cell,
    rules: &'a Rules,
}

impl Drawing<'_> {
    fn add(&mut self, layer: Layer, rect: Rect) {
        self.cell.add(layer, rect);
    }

    fn wire(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.cell.add_wire(net, layer, rect);
    }

    /// A net's part of a shape drawn whole, for the wiring estimate only.
    fn tag(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.cell.wires.push(Wire { net: net.to_string(), layer, rect });
    }

    fn via1(&mut self, x: i64, y: i64) {
        let via = Rect::centred(x, y, self.rules.via1_size);
        self.add(self.rules.layers.via1, via);
    }

    fn pin(&mut self, net: &str, metal: Layer, pin: Layer, text: Layer, rect: Rect, full: Rect) {
        self.add(pin, rect);
        let (x, y) = ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2);
        for layer in [pin, text] {
            self.cell.labels.push(Label { layer, text: net.to_string(), x, y });
        }
        self.cell.pins.push(Pin { net: net.to_string(), layer: metal, rect: full });
    }
}

/// Draws one array cell from its finger order.
#[cfg(test)]
pub fn draw(array: &ArrayDef, fingers: &[Finger], unit: Unit, rules: &Rules) -> Result<Cell> {
    draw_with_tracks(array, fingers, unit, rules, &[])
}

/// As `draw`, with the Metal2 tracks of `nearest` closest under the row, in that order; the
/// other diffusion nets follow in the row's order, and the off rail comes last unless the
/// devices use it.
pub fn draw_with_tracks(array: &ArrayDef, fingers: &[Finger], unit: Unit, rules: &Rules, nearest: &[String]) -> Result<Cell> {
    let r = rules;
    let layers = &r.layers;
    let row = RowGeometry::new(r, unit, fingers.len())?;
    let mut drawing = Drawing { cell: Cell::new(array.cell), rules: r };
    let diff = row.diff();
    drawing.add(layers.diff, diff);

    // diffusion columns
    let columns: Vec<&str> = std::iter::once(fingers[0].left).chain(fingers.iter().map(|finger| finger.right)).collect();
    let contacts = row.column_contacts();
    for column in 0..columns.len() {
        let x0 = row.column_x(column);
        let left = if column == 0 { diff.x0 } else { row.gate_x(column - 1) + unit.l };
        let right = if column == fingers.len() { diff.x1 } else { row.gate_x(column) };
        drawing.tag(columns[column], layers.diff, Rect::new(left, diff.y0, right, diff.y1));
        for &y0 in &contacts {
            drawing.add(layers.contact, Rect::new(x0, y0, x0 + r.contact_size, y0 + r.contact_size));
        }
    }

    // gates and their heads
    for finger in 0..fingers.len() {
        let (gate, net) = (row.gate(finger), fingers[finger].gate);
        // the gate over diffusion too: Magic's extraction counts all poly, fets included
        drawing.wire(net, layers.poly, gate);
        drawing.wire(net, layers.poly, row.head_pad(finger));
        drawing.add(layers.contact, row.head_contact(finger));
    }

    // metal2 tracks: diffusion nets under the row, gate nets above it
    let stripe_width = r.via1_size + 2 * r.metal1_via1_enclosure;
    let track_pitch = r.track_width + r.track_space;
    let track_x0 = diff.x0 - r.track_width;
    let track_x1 = diff.x1 + r.track_width;
    let diffusion_nets = first_seen(columns.iter().copied());
    let gate_nets = first_seen(fingers.iter().map(|finger| finger.gate).filter(|&gate| gate != array.rail));
    let mut lower_nets: Vec<&str> = Vec::new();
    for net in nearest {
        let known = diffusion_nets.contains(&net.as_str()) || net == array.rail;
        if !known || lower_nets.contains(&net.as_str()) {
            bail!("{}: track {net} is neither a diffusion net of the row nor its rail, or is named twice", array.cell);
        }
        lower_nets.push(net);
    }
    lower_nets.extend(diffusion_nets.iter().filter(|net| !nearest.iter().any(|near| near == *net)));
    // the off rail gets a track too, outermost under the row unless named, where it is no
    // diffusion net
    if !lower_nets.contains(&array.rail) {
        lower_nets.push(array.rail);
    }
    let mut lower_tracks: Vec<(&str, Rect)> = Vec::new();
    for (index, net) in lower_nets.iter().enumerate() {
        let y1 = -r.poly_endcap - r.track_space - index as i64 * track_pitch;
        lower_tracks.push((net, Rect::new(track_x0, y1 - r.track_width, track_x1, y1)));
    }
    let head = row.head_contact(0);
    let strap_y0 = head.y0 - r.metal1_contact_endcap;
    let strap_y1 = head.y1 + r.metal1_contact_endcap;
    let mut upper_tracks: Vec<(&str, Rect)> = Vec::new();
    for (index, net) in gate_nets.iter().enumerate() {
        let y0 = strap_y1 + r.track_space + index as i64 * track_pitch;
        upper_tracks.push((net, Rect::new(track_x0, y0, track_x1, y0 + r.track_width)));
    }
    // a diode net has a track on each side, so the side must be named
    let find = |tracks: &[(&str, Rect)], net: &str| -> Rect { tracks.iter().find(|(name, _)| *name == net).map(|(_, rect)| *rect).unwrap() };
    let lower_of = |net: &str| find(&lower_tracks, net);
    let upper_of = |net: &str| find(&upper_tracks, net);
    let tracks: Vec<(&str, Rect)> = lower_tracks.iter().chain(&upper_tracks).copied().collect();

    // column stripes down to their tracks; a diode net's column between two of its own gates
    // also rises into their strap, which joins its diffusion and gate tracks
    let joins = diode_columns(fingers);
    for (column, net) in columns.iter().enumerate() {
        let track = lower_of(net);
        let x = row.column_centre(column);
        let y = (track.y0 + track.y1) / 2;
        let bottom = y - r.via1_size / 2 - r.metal1_via1_endcap;
        let top = if joins.contains(&column) { strap_y1 } else { row.stripe_top() };
        drawing.wire(net, layers.metal1, Rect::new(x - stripe_width / 2, bottom, x - stripe_width / 2 + stripe_width, top));
        drawing.via1(x, y);
    }

    // gate straps over runs of one gate net, and stubs up to their tracks
    let mut runs: Vec<(usize, usize)> = Vec::new();
    for finger in 0..fingers.len() {
        match runs.last_mut() {
            Some((_, last)) if fingers[*last].gate == fingers[finger].gate && fingers[finger].device.is_some() && fingers[*last].device.is_some() => *last = finger,
            _ => runs.push((finger, finger)),
        }
    }
    let mut dummy_straps: Vec<(usize, Rect)> = Vec::new();
    for &(first, last) in &runs {
        let strap = Rect::new(
            row.head_contact(first).x0 - r.metal1_contact_endcap,
            strap_y0,
            row.head_contact(last).x1 + r.metal1_contact_endcap,
            strap_y1,
        );
        if fingers[first].device.is_none() {
            dummy_straps.push((first, strap));
            continue;
        }
        let net = fingers[first].gate;
        drawing.wire(net, layers.metal1, strap);
        let middle = row.head_contact((first + last) / 2);
        let x = (middle.x0 + middle.x1) / 2;
        let track = upper_of(fingers[first].gate);
        let y = (track.y0 + track.y1) / 2;
        let top = y + r.via1_size / 2 + r.metal1_via1_endcap;
        drawing.wire(net, layers.metal1, Rect::new(x - stripe_width / 2, strap_y0, x - stripe_width / 2 + stripe_width, top));
        drawing.via1(x, y);
    }
    for (net, track) in &tracks {
        drawing.wire(net, layers.metal2, *track);
    }

    // implant of the devices
    if array.polarity == Polarity::P {
        let grow_x = r.pimplant_diff_enclosure_well.max(r.pimplant_pgate_enclosure - row.gate_x(0));
        let grow_y = r.pimplant_diff_enclosure_well.max(r.pimplant_pgate_enclosure);
        drawing.add(layers.pimplant, diff.grow(grow_x, grow_y));
    }

    check_choices(r, &row, stripe_width)?;

    // guard ring
    let clearance = r.ring_clearance;
    let content = drawing.cell.bbox().expect("row has shapes");
    let inside = content.grow(clearance, clearance);
    let ring_width = r.contact_size + 2 * r.diff_contact_enclosure;
    let outside = inside.grow(ring_width, ring_width);
    let sides = [
        Rect::new(outside.x0, outside.y0, outside.x1, inside.y0),
        Rect::new(outside.x0, inside.y1, outside.x1, outside.y1),
        Rect::new(outside.x0, inside.y0, inside.x0, inside.y1),
        Rect::new(inside.x1, inside.y0, outside.x1, inside.y1),
    ];
    draw_ring(&mut drawing, array, &sides, inside, outside);
    if array.polarity == Polarity::P {
        drawing.add(layers.nwell, outside.grow(r.nwell_ntap_enclosure, r.nwell_ntap_enclosure));
    }

    // end dummies' gates to the ring
    for (finger, strap) in dummy_straps {
        let strap = if finger == 0 { Rect::new(outside.x0, strap.y0, strap.x1, strap.y1) } else { Rect::new(strap.x0, strap.y0, outside.x1, strap.y1) };
        drawing.wire(array.rail, layers.metal1, strap);
    }

    // the rail's track meets the ring at both ends
    let track = lower_of(array.rail);
    drawing.wire(array.rail, layers.metal2, Rect::new(outside.x0, track.y0, outside.x1, track.y1));
    let y = (track.y0 + track.y1) / 2;
    drawing.via1(outside.x0 + ring_width / 2, y);
    drawing.via1(inside.x1 + ring_width / 2, y);

    // pins: one label on each track, and the rail's on the ring
    for (net, track) in &tracks {
        if *net == array.rail {
            let full = Rect::new(outside.x0, track.y0, outside.x1, track.y1);
            drawing.cell.pins.push(Pin { net: net.to_string(), layer: layers.metal2, rect: full });
            continue;
        }
        let pin = Rect::new(track.x0, track.y0, track.x0 + r.track_width, track.y1);
        drawing.pin(net, layers.metal2, layers.metal2_pin, layers.metal2_text, pin, *track);
    }
    let ring_pin = Rect::new(outside.x0 + ring_width, outside.y0, outside.x0 + 2 * ring_width, inside.y0);
    drawing.pin(array.rail, layers.metal1, layers.metal1_pin, layers.metal1_text, ring_pin, sides[0]);
    for side in &sides[1..] {
        drawing.cell.pins.push(Pin { net: array.rail.to_string(), layer: layers.metal1, rect: *side });
    }
    drawing.cell.inside = Some(inside);
    drawing.cell.tracks = lower_nets.iter().map(|net| net.to_string()).collect();

    let mut cell = drawing.cell;
    let bbox = cell.bbox().expect("cell has shapes");
    cell.shift(-bbox.x0, -bbox.y0);
    Ok(cell)
}

/// Holds the tiler's own widths and spacings to the rules that they must meet.
fn check_choices(r: &Rules, row: &RowGeometry, stripe_width: i64) -> Result<()> {
    let via_in_track = (r.track_width - r.via1_size) / 2;
    let column_pitch = row.pitch();
    let ring_width = r.contact_size + 2 * r.diff_contact_enclosure;
    let ring_implant = ring_width + 2 * r.pimplant_tap_enclosure;
    let via_in_ring = (ring_width - r.via1_size) / 2;
    let ring_contact_pitch = r.contact_size + r.contact_space;
    let choices = [
        ("metal2 track width", r.track_width, r.metal2_width, "M2.a"),
        ("metal2 track space", r.track_space, r.metal2_space, "M2.b"),
        ("metal2 enclosure of via1 in a track", via_in_track, r.metal2_via1_enclosure, "M2.c"),
        ("metal2 track end past its outermost via", row.column_centre(0) - r.via1_size / 2 + r.track_width, r.metal2_via1_endcap, "M2.c1"),
        ("metal2 of the rail track past its via1 on the ring", via_in_ring, r.metal2_via1_endcap, "M2.c1"),
        ("metal1 of the ring round the rail track's via1", via_in_ring, r.metal1_via1_enclosure, "V1.c"),
        ("metal1 stripe width", stripe_width, r.metal1_width, "M1.a"),
        ("space of stripes in neighbouring columns", column_pitch - stripe_width, r.metal1_space, "M1.b"),
        ("space of vias in neighbouring columns", column_pitch - r.via1_size, r.via1_space, "V1.b"),
        ("gate head to diffusion", row.head_pad(0).y0 - row.unit.w, r.poly_to_diff, "Gat.d"),
        ("p-implant width round the tap ring", ring_implant, r.pimplant_width, "pSD.a"),
        ("n-well round the tap ring", r.nwell_ntap_enclosure * 2 + ring_implant, r.nwell_width, "NW.a"),
        ("n-well enclosure of the devices", r.ring_clearance + r.nwell_ntap_enclosure, r.nwell_pdiff_enclosure, "NW.c"),
        ("ring clearance to diffusion", r.ring_clearance, r.diff_space, "Act.b"),
        ("ring clearance to metal1", r.ring_clearance, r.metal1_wide_space, "M1.e"),
        ("ring clearance to n-type diffusion", r.ring_clearance - r.pimplant_tap_enclosure, r.pimplant_ndiff_space, "pSD.d"),
        ("ring clearance to NMOS gates", r.ring_clearance - r.pimplant_tap_enclosure, r.pimplant_ngate_space, "pSD.j"),
        ("ring clearance to p-implant", r.ring_clearance, r.pimplant_ntap_space, "pSD.d1"),
    ];
    for (what, drawn, least, rule) in choices {
        if drawn < least {
            bail!("{what} is {drawn} nm, under the {least} nm of {rule}");
        }
    }
    // the last contact of each ring side sits within one contact pitch of the corner
    if ring_contact_pitch > r.tap_contact_extension {
        bail!("tap contacts {ring_contact_pitch} nm apart, over the {} nm of LU.d1", r.tap_contact_extension);
    }
    Ok(())
}

/// Tap diffusion with contacts and metal1 all round the array.
fn draw_ring(drawing: &mut Drawing, array: &ArrayDef, sides: &[Rect; 4], inside: Rect, outside: Rect) {
    let r = drawing.rules;
    let layers = &r.layers;
    for side in sides {
        drawing.add(layers.diff, *side);
        drawing.wire(array.rail, layers.metal1, *side);
        if array.polarity == Polarity::N {
            let enclosure = r.pimplant_tap_enclosure;
            drawing.add(layers.pimplant, side.grow(enclosure, enclosure));
        }
    }
    let e = r.diff_contact_enclosure;
    let (size, space) = (r.contact_size, r.contact_space);
    for x0 in spread(outside.x0 + e, outside.x1 - e, size, space, r.grid) {
        for y0 in [outside.y0 + e, inside.y1 + e] {
            drawing.add(layers.contact, Rect::new(x0, y0, x0 + size, y0 + size));
        }
    }
    for y0 in spread(outside.y0 + e + size + space, outside.y1 - e - size - space, size, space, r.grid) {
        for x0 in [outside.x0 + e, inside.x1 + e] {
            drawing.add(layers.contact, Rect::new(x0, y0, x0 + size, y0 + size));
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn rules() -> Rules {
        Rules::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("kits/sg13g2/rules.toml")).unwrap()
    }

    #[test]
    fn contacted_pitch_is_set_by_the_contact_rules() {
        let rules = rules();
        let row = RowGeometry::new(&rules, Unit { w: 1000, l: 130 }, 4).unwrap();
        // 0.38 um between gates in a contacted row, against the 0.18 um poly space
        assert_eq!(row.gate_x(1) - row.gate_x(0) - 130, 380);
        assert_eq!(row.gate_x(0), 340);
        let gap = row.head_pad(1).x0 - row.head_pad(0).x1;
        assert!(gap >= rules.poly_space, "{gap}");
    }

    #[test]
    fn narrow_finger_is_refused() {
        let rules = rules();
        assert!(RowGeometry::new(&rules, Unit { w: 295, l: 500 }, 4).is_err());
        assert!(RowGeometry::new(&rules, Unit { w: 300, l: 500 }, 4).is_ok());
        assert!(RowGeometry::new(&rules, Unit { w: 1000, l: 125 }, 4).is_err());
    }

    #[test]
    fn contacts_fill_the_finger() {
        let rules = rules();
        let row = RowGeometry::new(&rules, Unit { w: 1000, l: 500 }, 4).unwrap();
        // (1000 - 140 + 180) / 340 = 3 contacts
        assert_eq!(row.column_contacts(), vec![80, 420, 760]);
        assert!(row.head_y() - row.stripe_top() >= rules.metal1_space + rules.metal1_contact_endcap);
    }

    #[test]
    fn drawing_choices_just_past_each_rule_fail() {
        let base = rules();
        let row_of = |rules: &Rules| -> Result<()> {
            let row = RowGeometry::new(rules, Unit { w: 1000, l: 500 }, 4)?;
            check_choices(rules, &row, 210)
        };
        row_of(&base).unwrap();
        // each case: a rule set to exactly what is drawn passes, one grid more fails
        let cases: [(&str, fn(&mut Rules, i64)); 8] = [
            ("M2.a", |r, v| r.metal2_width = v),
            ("M2.b", |r, v| r.metal2_space = v),
            ("M2.c", |r, v| r.metal2_via1_enclosure = v),
            ("M1.a", |r, v| r.metal1_width = v),
            ("M1.b", |r, v| r.metal1_space = v),
            ("V1.b", |r, v| r.via1_space = v),
            ("NW.c", |r, v| r.nwell_pdiff_enclosure = v),
            ("pSD.j", |r, v| r.pimplant_ngate_space = v),
        ];
        let drawn = [300, 900, 55, 210, 880 - 210, 880 - 190, 400 + 240, 400 - 30];
        for ((rule, set), value) in cases.iter().zip(drawn) {
            let mut at = base.clone();
            set(&mut at, value);
            assert!(row_of(&at).is_ok(), "{rule} at {value}");
            let mut past = base.clone();
            set(&mut past, value + base.grid);
            let error = format!("{:#}", row_of(&past).unwrap_err());
            assert!(error.contains(rule), "{rule}: {error}");
        }
        // the rail track ends 55 nm past its via1 on the ring, well short of a column's 355 nm
        let mut at = base.clone();
        at.metal2_via1_endcap = 55;
        assert!(row_of(&at).is_ok());
        at.metal2_via1_endcap = 60;
        let error = format!("{:#}", row_of(&at).unwrap_err());
        assert!(error.contains("rail track past its via1 on the ring") && error.contains("M2.c1"), "{error}");
        let mut close = base.clone();
        close.tap_contact_extension = 335;
        assert!(format!("{:#}", row_of(&close).unwrap_err()).contains("LU.d1"));
    }

    #[test]
    fn diode_net_reaches_both_its_tracks() {
        // a diode net's gate stub must land on its gate track above the row, not on its
        // diffusion track of the same name below it
        let rules = rules();
        for (cell, sizes) in [("n3_row", vec![("N3", 4)]), ("p1p0_row", vec![("P1", 4), ("P0", 4)]), ("n2_row", vec![("N2", 6), ("NB", 4), ("NP", 4)])] {
            let array = crate::layout::arrays::find(cell).unwrap();
            let per_side = sizes.into_iter().collect();
            let fingers = crate::layout::arrays::row(array, &per_side).unwrap();
            let drawn = draw(array, &fingers, Unit { w: 2000, l: 500 }, &rules).unwrap();
            let vias: Vec<Rect> = drawn.shapes.iter().filter(|(layer, _)| *layer == rules.layers.via1).map(|(_, rect)| *rect).collect();
            let tracks: Vec<&Pin> = drawn.pins.iter().filter(|pin| pin.layer == rules.layers.metal2).collect();
            for track in &tracks {
                let landed = vias.iter().any(|via| via.x0 >= track.rect.x0 && via.x1 <= track.rect.x1 && via.y0 >= track.rect.y0 && via.y1 <= track.rect.y1);
                assert!(landed, "{cell}: the {} track at y {} has no via1", track.net, track.rect.y0);
            }
            let diodes: Vec<&str> = array.links.iter().map(|link| link.gate).filter(|gate| array.nets().contains(gate)).collect();
            assert!(!diodes.is_empty(), "{cell}");
            for net in diodes {
                assert_eq!(tracks.iter().filter(|pin| pin.net == net).count(), 2, "{cell}: {net}");
            }
        }
    }

    #[test]
    fn tracks_nearest_in_the_order_given() {
        let rules = rules();
        let array = crate::layout::arrays::find("vc_row").unwrap();
        let per_side = [("N0", 4), ("N1", 4)].into_iter().collect();
        let fingers = crate::layout::arrays::row(array, &per_side).unwrap();
        let unit = Unit { w: 2000, l: 500 };
        let top_of = |cell: &Cell, net: &str| cell.pins.iter().find(|pin| pin.net == net && pin.layer == rules.layers.metal2).unwrap().rect.y1;
        for order in [["db", "da"], ["da", "db"]] {
            let nearest: Vec<String> = order.iter().map(|net| net.to_string()).collect();
            let drawn = draw_with_tracks(array, &fingers, unit, &rules, &nearest).unwrap();
            // under the row, the nearer track is the higher one
            assert!(top_of(&drawn, order[0]) > top_of(&drawn, order[1]), "{order:?}");
            let below_pair = drawn.pins.iter().filter(|pin| pin.layer == rules.layers.metal2 && ["vdd", "xa", "xb", "vss"].contains(&pin.net.as_str())).map(|pin| pin.rect.y1);
            for y in below_pair {
                assert!(y < top_of(&drawn, order[1]), "{order:?}: a track of another net lies nearer than {}", order[1]);
            }
        }
        // the rail may be named, to stand between two tracks
        let shielded: Vec<String> = ["da", "vss", "db"].iter().map(|net| net.to_string()).collect();
        let drawn = draw_with_tracks(array, &fingers, unit, &rules, &shielded).unwrap();
        assert!(top_of(&drawn, "da") > top_of(&drawn, "vss") && top_of(&drawn, "vss") > top_of(&drawn, "db"));
        for bad in [vec!["vdd", "inp"], vec!["xc"], vec!["da", "da"]] {
            let nearest: Vec<String> = bad.iter().map(|net| net.to_string()).collect();
            let error = format!("{:#}", draw_with_tracks(array, &fingers, unit, &rules, &nearest).unwrap_err());
            assert!(error.contains("is neither a diffusion net of the row nor its rail, or is named twice"), "{bad:?}: {error}");
        }
    }

    #[test]
    fn spread_centres_on_grid() {
        assert_eq!(spread(0, 500, 160, 180, 5), vec![0, 340]);
        assert_eq!(spread(0, 100, 160, 180, 5), Vec::<i64>::new());
        assert_eq!(spread(0, 170, 160, 180, 5), vec![5]);
    }
}
