//! Device arrays: a row of unit fingers on shared diffusion, its metal2 tracks, and a guard ring.
//!
//! Gates run vertically. Each diffusion column carries the kit's contact stack up to a metal1
//! stripe that drops to its net's metal2 track under the row; each gate has a contacted head
//! above the row, and the heads of neighbouring fingers with one gate net share a strap on each
//! metal of the stack, whose metal1 rises to that net's track above. The end dummies' straps run
//! out to the ring, which is the row's off rail.

use crate::layout::arrays::{diode_columns, ArrayDef, Finger};
use crate::kit::Polarity;
use crate::layout::cell::{Cell, Label, Pin, Rect, Wire};
use crate::layout::rules::{Layer, Marker, Rules};
use anyhow::{bail, Result};

#[derive(Debug, Clone, Copy)]
pub struct Unit {
    pub w: i64,
    pub l: i64,
    /// The threshold marker that the row's device model needs, if any.
    pub marker: Option<Marker>,
}

/// Positions along the row, all in nm, with the diffusion's lower-left corner at the origin.
pub struct RowGeometry<'a> {
    rules: &'a Rules,
    pub unit: Unit,
    pub fingers: usize,
    polarity: Polarity,
    outer: i64,
    inner: i64,
}

impl<'a> RowGeometry<'a> {
    pub fn new(rules: &'a Rules, unit: Unit, fingers: usize, polarity: Polarity) -> Result<RowGeometry<'a>> {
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
        let geometry = RowGeometry { rules, unit, fingers, polarity, outer, inner };
        let pad = geometry.head_pad(0);
        let gap = geometry.head_pad(1).x0 - pad.x1;
        if gap < r.poly_space {
            bail!("gate heads {gap} nm apart, under the poly space {} nm", r.poly_space);
        }
        for level in 0..r.contacts.len() {
            let (strap, next) = (geometry.head_strap(level, 0, 0), geometry.head_strap(level, 1, 1));
            let space = r.contacts[level].metal_space;
            if next.x0 - strap.x1 < space {
                bail!("gate heads' straps {} nm apart on one metal of the contact stack, under its space {space} nm", next.x0 - strap.x1);
            }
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

    /// Lower edges of the cuts of one level of the contact stack in a diffusion column: the
    /// contacts, then each cut above spread over the metal stripe under it.
    pub fn column_cuts(&self, level: usize) -> Vec<i64> {
        if level == 0 {
            return self.column_contacts();
        }
        let cut = &self.rules.contacts[level];
        let (y0, y1) = self.column_metal(level - 1);
        spread(y0 + cut.lower_enclosure, y1 - cut.lower_enclosure, cut.size, cut.space, self.rules.grid)
    }

    /// Lower and upper edge of a local metal's stripe in a diffusion column, round its cuts.
    pub fn column_metal(&self, level: usize) -> (i64, i64) {
        let cut = &self.rules.contacts[level];
        let cuts = self.column_cuts(level);
        let first = cuts.first().copied().unwrap_or(0);
        let last = cuts.last().copied().unwrap_or(0) + cut.size;
        (first - cut.metal_endcap, last + cut.metal_endcap)
    }

    /// Width of a local metal's stripe in a diffusion column.
    pub fn column_metal_width(&self, level: usize) -> i64 {
        let cut = &self.rules.contacts[level];
        (cut.size + 2 * cut.metal_enclosure).max(cut.metal_width)
    }

    pub fn stripe_top(&self) -> i64 {
        let last = self.rules.contacts.len() - 1;
        self.column_metal(last).1
    }

    /// Lower edge of the gate-head contacts: clear of the diffusion, of every column stripe of
    /// the stack by its metal's space, and of the implants that the kit keeps off poly contacts.
    pub fn head_y(&self) -> i64 {
        let r = self.rules;
        let w = self.unit.w;
        let mut least = w + r.poly_contact_to_diff;
        for (level, cut) in r.contacts.iter().enumerate() {
            least = least.max(self.column_metal(level).1 + cut.metal_space + cut.metal_endcap);
        }
        if let Some(npc) = &r.npc {
            least = least.max(w + npc.gate_space + npc.contact_enclosure);
        }
        if let (Polarity::P, Some(space)) = (self.polarity, r.poly_contact_to_pimplant) {
            least = least.max(w + pimplant_growth(r, self).1 + space);
        }
        least
    }

    pub fn head_contact(&self, finger: usize) -> Rect {
        let r = self.rules;
        let x0 = snap_down(self.gate_x(finger) + (self.unit.l - r.contact_size) / 2, r.grid);
        let y0 = self.head_y();
        Rect::new(x0, y0, x0 + r.contact_size, y0 + r.contact_size)
    }

    /// The cut of one level of the stack on a gate head, centred on the contact.
    pub fn head_cut(&self, level: usize, finger: usize) -> Rect {
        let contact = self.head_contact(finger);
        if level == 0 {
            return contact;
        }
        let size = self.rules.contacts[level].size;
        let x0 = snap_down((contact.x0 + contact.x1 - size) / 2, self.rules.grid);
        let y0 = snap_down((contact.y0 + contact.y1 - size) / 2, self.rules.grid);
        Rect::new(x0, y0, x0 + size, y0 + size)
    }

    /// The strap of one level's metal over the heads of fingers `first` to `last`. Metal1 ends
    /// an endcap past the end cuts; a local metal as far as the space to its neighbours allows,
    /// up to its endcap, and an endcap above and below.
    pub fn head_strap(&self, level: usize, first: usize, last: usize) -> Rect {
        let r = self.rules;
        let cut = &r.contacts[level];
        let top = level + 1 == r.contacts.len();
        let ends = if top {
            cut.metal_endcap
        } else {
            let room = snap_down((self.pitch() - cut.size - cut.metal_space) / 2, r.grid);
            room.min(cut.metal_endcap).max(cut.metal_enclosure)
        };
        let (low, high) = (self.head_cut(level, first), self.head_cut(level, last));
        Rect::new(low.x0 - ends, low.y0 - cut.metal_endcap, high.x1 + ends, high.y1 + cut.metal_endcap)
    }

    pub fn head_pad(&self, finger: usize) -> Rect {
        let r = self.rules;
        let contact = self.head_contact(finger).grow(r.poly_contact_enclosure, r.poly_contact_endcap);
        let gate = self.gate_x(finger);
        Rect::new(contact.x0.min(gate), contact.y0, contact.x1.max(gate + self.unit.l), contact.y1)
    }

    pub fn gate(&self, finger: usize) -> Rect {
        let x = self.gate_x(finger);
        Rect::new(x, -self.rules.poly_endcap, x + self.unit.l, self.head_pad(finger).y0)
    }
}

/// How far the p-implant reaches past a PMOS row's diffusion, along and across the row.
fn pimplant_growth(r: &Rules, row: &RowGeometry) -> (i64, i64) {
    let well = r.pimplant_diff_enclosure_well;
    match r.pimplant_pgate_enclosure {
        Some(gate) => (well.max(gate - row.gate_x(0)), well.max(gate)),
        None => (well, well),
    }
}

/// Farthest that a point of `diff` lies from the nearest side of `ring` (the centre lines of the
/// ring's contacts), along x and along y; a point's distance is the less of the two.
pub fn tap_reach(diff: Rect, ring: Rect) -> (i64, i64) {
    let farthest = |low: i64, high: i64, ring_low: i64, ring_high: i64| -> i64 {
        let middle = (ring_low + ring_high) / 2;
        let x = middle.clamp(low, high);
        (x - ring_low).min(ring_high - x)
    };
    (farthest(diff.x0, diff.x1, ring.x0, ring.x1), farthest(diff.y0, diff.y1, ring.y0, ring.y1))
}

/// Widest unit finger of a row whose diffusion stays within the kit's latch-up distance of its
/// ring across the row, whatever its length; None where the kit has no such rule.
pub fn widest_finger(rules: &Rules, array: &ArrayDef) -> Result<Option<i64>> {
    let limit = match array.polarity {
        Polarity::N => rules.latchup_ndiff_tap_distance,
        Polarity::P => rules.latchup_pdiff_tap_distance,
    };
    let Some(limit) = limit else { return Ok(None) };
    let l = least_length(rules, array.polarity)?;
    let per_side = array.groups().into_iter().map(|group| (group, 4)).collect();
    let fingers = crate::layout::arrays::row(array, &per_side)?;
    let across = |w: i64| -> Result<i64> {
        let cell = draw(array, &fingers, Unit { w, l, marker: None }, rules)?;
        Ok(cell.tap_reach.expect("a drawn row has its reach").1)
    };
    let least = (2 * rules.diff_contact_enclosure + rules.contact_size).max(rules.diff_width);
    if across(least)? > limit {
        bail!("{}: even a finger of {least} nm lies farther than {limit} nm from the ring", array.cell);
    }
    // The reach grows by about half the width, with a ripple of a fraction of a contact pitch
    // where a column's contacts and the gate heads above them move by a step. A bisection finds
    // the edge, and every width of the last micron under it is drawn, so that each narrower
    // finger is drawable too.
    let (mut low, mut high) = (least / rules.grid, 2 * limit / rules.grid + 1);
    while high - low > 1 {
        let middle = (low + high) / 2;
        if across(middle * rules.grid)? <= limit { low = middle } else { high = middle }
    }
    let mut widest = low * rules.grid;
    let mut w = widest;
    while w > least && w > widest - 1000 {
        if across(w)? > limit {
            widest = w - rules.grid;
        }
        w -= rules.grid;
    }
    Ok(Some(widest))
}

/// Width of each side of the guard ring: one contact, and the via1 that lands the rail's track.
pub fn ring_width(r: &Rules) -> i64 {
    let contact = r.contact_size + 2 * r.diff_contact_enclosure;
    let via = r.via1_size + 2 * r.metal1_via1_enclosure.max(r.metal2_via1_endcap);
    let step = 2 * r.grid;
    (contact.max(via) + step - 1) / step * step
}

/// The shortest gate that a row can be drawn with: its heads and their straps must clear
/// their neighbours'.
pub fn least_length(rules: &Rules, polarity: Polarity) -> Result<i64> {
    let w = (2 * rules.diff_contact_enclosure + rules.contact_size).max(rules.diff_width);
    let mut l = rules.poly_width;
    loop {
        match RowGeometry::new(rules, Unit { w, l, marker: None }, 2, polarity) {
            Ok(_) => return Ok(l),
            Err(error) if l > 10 * rules.poly_width => bail!("no gate up to {l} nm can be drawn: {error:#}"),
            Err(_) => l += rules.grid,
        }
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
pub fn draw(array: &ArrayDef, fingers: &[Finger], unit: Unit, rules: &Rules) -> Result<Cell> {
    draw_with_tracks(array, fingers, unit, rules, &[])
}

/// As `draw`, with the Metal2 tracks of `nearest` closest under the row, in that order; the
/// other diffusion nets follow in the row's order, and the off rail comes last unless the
/// devices use it.
pub fn draw_with_tracks(array: &ArrayDef, fingers: &[Finger], unit: Unit, rules: &Rules, nearest: &[String]) -> Result<Cell> {
    let r = rules;
    let layers = &r.layers;
    let row = RowGeometry::new(r, unit, fingers.len(), array.polarity)?;
    let mut drawing = Drawing { cell: Cell::new(array.cell), rules: r };
    let diff = row.diff();
    drawing.add(layers.diff, diff);

    // diffusion columns
    let columns: Vec<&str> = std::iter::once(fingers[0].left).chain(fingers.iter().map(|finger| finger.right)).collect();
    let top_level = r.contacts.len() - 1;
    for column in 0..columns.len() {
        let left = if column == 0 { diff.x0 } else { row.gate_x(column - 1) + unit.l };
        let right = if column == fingers.len() { diff.x1 } else { row.gate_x(column) };
        drawing.tag(columns[column], layers.diff, Rect::new(left, diff.y0, right, diff.y1));
        let centre = row.column_centre(column);
        for (level, cut) in r.contacts.iter().enumerate() {
            let x0 = if level == 0 { row.column_x(column) } else { snap_down(centre - cut.size / 2, r.grid) };
            for y0 in row.column_cuts(level) {
                drawing.add(cut.cut, Rect::new(x0, y0, x0 + cut.size, y0 + cut.size));
            }
            // a local metal under metal1 covers its cuts; metal1's stripe is drawn with the tracks
            if level < top_level {
                let (y0, y1) = row.column_metal(level);
                let half = row.column_metal_width(level) / 2;
                drawing.wire(columns[column], cut.metal, Rect::new(centre - half, y0, centre - half + row.column_metal_width(level), y1));
            }
        }
    }

    // gates and their heads
    for finger in 0..fingers.len() {
        let (gate, net) = (row.gate(finger), fingers[finger].gate);
        // the gate over diffusion too: Magic's extraction counts all poly, fets included
        drawing.wire(net, layers.poly, gate);
        drawing.wire(net, layers.poly, row.head_pad(finger));
        for (level, cut) in r.contacts.iter().enumerate() {
            drawing.add(cut.cut, row.head_cut(level, finger));
        }
    }
    if let Some(npc) = &r.npc {
        let (first, last) = (row.head_contact(0), row.head_contact(fingers.len() - 1));
        let band = Rect::new(first.x0, first.y0, last.x1, last.y1).grow(npc.contact_enclosure, npc.contact_enclosure);
        drawing.add(npc.layer, band);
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
    let head_strap = row.head_strap(top_level, 0, 0);
    let (strap_y0, strap_y1) = (head_strap.y0, head_strap.y1);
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
        for level in 0..top_level {
            drawing.wire(fingers[first].gate, r.contacts[level].metal, row.head_strap(level, first, last));
        }
        let strap = row.head_strap(top_level, first, last);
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

    // implant of the devices, and the marker that their model needs
    match (array.polarity, &r.nimplant) {
        (Polarity::P, _) => {
            let (grow_x, grow_y) = pimplant_growth(r, &row);
            drawing.add(layers.pimplant, diff.grow(grow_x, grow_y));
        }
        (Polarity::N, Some(nimplant)) => drawing.add(nimplant.layer, diff.grow(nimplant.diff_enclosure, nimplant.diff_enclosure)),
        (Polarity::N, None) => {}
    }
    if let Some(marker) = &unit.marker {
        drawing.add(marker.layer, diff.grow(marker.gate_enclosure, marker.gate_enclosure));
    }

    check_choices(r, &row, stripe_width)?;

    // guard ring
    let clearance = r.ring_clearance;
    let content = drawing.cell.bbox().expect("row has shapes");
    let inside = content.grow(clearance, clearance);
    let ring_width = ring_width(r);
    let outside = inside.grow(ring_width, ring_width);
    let sides = [
        Rect::new(outside.x0, outside.y0, outside.x1, inside.y0),
        Rect::new(outside.x0, inside.y1, outside.x1, outside.y1),
        Rect::new(outside.x0, inside.y0, inside.x0, inside.y1),
        Rect::new(inside.x1, inside.y0, outside.x1, inside.y1),
    ];
    draw_ring(&mut drawing, array, &sides, inside, outside);
    let reach = tap_reach(diff, inside.grow(ring_width / 2, ring_width / 2));
    let limit = match array.polarity {
        Polarity::N => r.latchup_ndiff_tap_distance.map(|limit| (limit, "latchup_ndiff_tap_distance")),
        Polarity::P => r.latchup_pdiff_tap_distance.map(|limit| (limit, "latchup_pdiff_tap_distance")),
    };
    if let Some((limit, key)) = limit {
        let farthest = reach.0.min(reach.1);
        if farthest > limit {
            bail!("device diffusion lies {farthest} nm from the ring's contacts, over the {limit} nm of {}", r.rule_names[key]);
        }
    }
    drawing.cell.tap_reach = Some(reach);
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
    let ring_width = ring_width(r);
    let ring_implant = ring_width + 2 * r.pimplant_tap_enclosure;
    let via_in_ring = (ring_width - r.via1_size) / 2;
    let top = r.contacts.last().expect("the stack reaches metal1");
    let mut choices: Vec<(String, i64, i64, String)> = vec![
        ("metal2 track width".into(), r.track_width, r.metal2_width, "metal2_width".into()),
        ("metal2 track space".into(), r.track_space, r.metal2_space, "metal2_space".into()),
        ("metal2 enclosure of via1 in a track".into(), via_in_track, r.metal2_via1_enclosure, "metal2_via1_enclosure".into()),
        ("metal2 track end past its outermost via".into(), row.column_centre(0) - r.via1_size / 2 + r.track_width, r.metal2_via1_endcap, "metal2_via1_endcap".into()),
        ("metal2 of the rail track past its via1 on the ring".into(), via_in_ring, r.metal2_via1_endcap, "metal2_via1_endcap".into()),
        ("metal1 of the ring round the rail track's via1".into(), via_in_ring, r.metal1_via1_enclosure, "metal1_via1_enclosure".into()),
        ("metal1 stripe width".into(), stripe_width, r.metal1_width, "metal1_width".into()),
        ("space of stripes in neighbouring columns".into(), column_pitch - stripe_width, r.metal1_space, "metal1_space".into()),
        ("space of vias in neighbouring columns".into(), column_pitch - r.via1_size, r.via1_space, "via1_space".into()),
        ("gate head to diffusion".into(), row.head_pad(0).y0 - row.unit.w, r.poly_to_diff, "poly_to_diff".into()),
        ("p-implant width round the tap ring".into(), ring_implant, r.pimplant_width, "pimplant_width".into()),
        ("n-well over the least array, two ring sides and their clearance".into(), 2 * (r.nwell_ntap_enclosure + ring_width + r.ring_clearance), r.nwell_width, "nwell_width".into()),
        ("n-well enclosure of the devices".into(), r.ring_clearance + r.nwell_ntap_enclosure, r.nwell_pdiff_enclosure, "nwell_pdiff_enclosure".into()),
        ("ring clearance to diffusion".into(), r.ring_clearance, r.diff_space, "diff_space".into()),
        ("ring clearance to metal1".into(), r.ring_clearance, r.metal1_wide_space, "metal1_wide_space".into()),
        ("ring clearance to n-type diffusion".into(), r.ring_clearance - r.pimplant_tap_enclosure, r.pimplant_ndiff_space, "pimplant_ndiff_space".into()),
        ("ring clearance to p-implant".into(), r.ring_clearance, r.pimplant_ntap_space, "pimplant_ntap_space".into()),
    ];
    let cut_names = |level: usize| -> (String, String) {
        let names = r.names_by_layer();
        let cut = &r.contacts[level];
        (names[&cut.cut].clone(), names[&cut.metal].clone())
    };
    let (top_cut, top_metal) = cut_names(r.contacts.len() - 1);
    choices.push((format!("{top_metal} stripe round its {top_cut}"), (stripe_width - top.size) / 2, top.metal_enclosure, format!("{top_metal}_{top_cut}_enclosure")));
    for level in 0..r.contacts.len() - 1 {
        let (cut, metal) = cut_names(level);
        let width = row.column_metal_width(level);
        choices.push((format!("{metal} stripe width"), width, r.contacts[level].metal_width, format!("{metal}_width")));
        choices.push((format!("space of {metal} stripes in neighbouring columns"), column_pitch - width, r.contacts[level].metal_space, format!("{metal}_space")));
        choices.push((format!("{metal} stripe round its {cut}"), (width - r.contacts[level].size) / 2, r.contacts[level].metal_enclosure, format!("{metal}_{cut}_enclosure")));
    }
    if let Some(space) = r.pimplant_ngate_space {
        choices.push(("ring clearance to NMOS gates".into(), r.ring_clearance - r.pimplant_tap_enclosure, space, "pimplant_ngate_space".into()));
    }
    if let Some(nimplant) = &r.nimplant {
        choices.push(("n-implant width round the tap ring".into(), ring_width + 2 * nimplant.tap_enclosure, nimplant.width, "nimplant_width".into()));
        choices.push(("ring clearance to p-type diffusion".into(), r.ring_clearance - nimplant.tap_enclosure, nimplant.pdiff_space, "nimplant_pdiff_space".into()));
    }
    if let Some(npc) = &r.npc {
        choices.push(("poly-contact implant band width".into(), r.contact_size + 2 * npc.contact_enclosure, npc.width, "npc_width".into()));
    }
    if let Some(marker) = &row.unit.marker {
        choices.push(("marker width over the row".into(), row.unit.w + 2 * marker.gate_enclosure, marker.width, "marker width".into()));
    }
    for (what, drawn, least, key) in choices {
        if drawn < least {
            let rule = r.rule_names.get(&key).map(String::as_str).unwrap_or(key.as_str());
            bail!("{what} is {drawn} nm, under the {least} nm of {rule}");
        }
    }
    // the last contact of each ring side sits within one contact pitch of the corner
    let ring_contact_pitch = r.contact_size + r.contact_space;
    if let Some(extension) = r.tap_contact_extension {
        if ring_contact_pitch > extension {
            let rule = &r.rule_names["tap_contact_extension"];
            bail!("tap contacts {ring_contact_pitch} nm apart, over the {extension} nm of {rule}");
        }
    }
    Ok(())
}

/// Tap diffusion all round the array, with the contact stack and its metals up to metal1.
fn draw_ring(drawing: &mut Drawing, array: &ArrayDef, sides: &[Rect; 4], inside: Rect, outside: Rect) {
    let r = drawing.rules;
    let layers = &r.layers;
    let top_level = r.contacts.len() - 1;
    for side in sides {
        drawing.add(layers.tap, *side);
        for level in 0..top_level {
            drawing.wire(array.rail, r.contacts[level].metal, *side);
        }
        drawing.wire(array.rail, layers.metal1, *side);
        match (array.polarity, &r.nimplant) {
            (Polarity::N, _) => {
                let enclosure = r.pimplant_tap_enclosure;
                drawing.add(layers.pimplant, side.grow(enclosure, enclosure));
            }
            (Polarity::P, Some(nimplant)) => drawing.add(nimplant.layer, side.grow(nimplant.tap_enclosure, nimplant.tap_enclosure)),
            (Polarity::P, None) => {}
        }
    }
    let ring_width = ring_width(r);
    for cut in &r.contacts {
        let (size, space) = (cut.size, cut.space);
        let e = snap_down((ring_width - size) / 2, r.grid);
        // no contact in a corner where the kit wants more tap past it than the side's width gives
        let end = e.max(r.tap_contact_endcap.unwrap_or(0));
        for x0 in spread(outside.x0 + end, outside.x1 - end, size, space, r.grid) {
            for y0 in [outside.y0 + e, inside.y1 + e] {
                drawing.add(cut.cut, Rect::new(x0, y0, x0 + size, y0 + size));
            }
        }
        for y0 in spread(outside.y0 + e + size + space, outside.y1 - e - size - space, size, space, r.grid) {
            for x0 in [outside.x0 + e, inside.x1 + e] {
                drawing.add(cut.cut, Rect::new(x0, y0, x0 + size, y0 + size));
            }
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
        let row = RowGeometry::new(&rules, Unit { w: 1000, l: 130, marker: None }, 4, Polarity::N).unwrap();
        // 0.38 um between gates in a contacted row, against the 0.18 um poly space
        assert_eq!(row.gate_x(1) - row.gate_x(0) - 130, 380);
        assert_eq!(row.gate_x(0), 340);
        let gap = row.head_pad(1).x0 - row.head_pad(0).x1;
        assert!(gap >= rules.poly_space, "{gap}");
    }

    #[test]
    fn narrow_finger_is_refused() {
        let rules = rules();
        assert!(RowGeometry::new(&rules, Unit { w: 295, l: 500, marker: None }, 4, Polarity::N).is_err());
        assert!(RowGeometry::new(&rules, Unit { w: 300, l: 500, marker: None }, 4, Polarity::N).is_ok());
        assert!(RowGeometry::new(&rules, Unit { w: 1000, l: 125, marker: None }, 4, Polarity::N).is_err());
    }

    #[test]
    fn contacts_fill_the_finger() {
        let rules = rules();
        let row = RowGeometry::new(&rules, Unit { w: 1000, l: 500, marker: None }, 4, Polarity::N).unwrap();
        // (1000 - 140 + 180) / 340 = 3 contacts
        assert_eq!(row.column_contacts(), vec![80, 420, 760]);
        assert!(row.head_y() - row.stripe_top() >= rules.metal1_space + rules.contacts[0].metal_endcap);
    }

    #[test]
    fn drawing_choices_just_past_each_rule_fail() {
        let base = rules();
        let row_of = |rules: &Rules| -> Result<()> {
            let row = RowGeometry::new(rules, Unit { w: 1000, l: 500, marker: None }, 4, Polarity::N)?;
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
            ("pSD.j", |r, v| r.pimplant_ngate_space = Some(v)),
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
        // the ring is one contact wide until the rail track's via1 needs more for its endcap
        let mut at = base.clone();
        at.metal2_via1_endcap = 55;
        assert_eq!(ring_width(&at), 300);
        assert!(row_of(&at).is_ok());
        at.metal2_via1_endcap = 60;
        assert_eq!(ring_width(&at), 310);
        assert!(row_of(&at).is_ok());
        assert_eq!(ring_width(&sky130()), 320);
        let mut close = base.clone();
        close.tap_contact_extension = Some(335);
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
            let drawn = draw(array, &fingers, Unit { w: 2000, l: 500, marker: None }, &rules).unwrap();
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
        let unit = Unit { w: 2000, l: 500, marker: None };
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

    fn sky130() -> Rules {
        Rules::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("kits/sky130/rules.toml")).unwrap()
    }

    #[test]
    fn tap_reach_is_the_nearer_side_at_the_worst_point() {
        let ring = Rect::new(0, 0, 40_000, 30_000);
        // the ring's middle lies over the diffusion: half the ring each way
        assert_eq!(tap_reach(Rect::new(1_000, 2_000, 39_000, 28_000), ring), (20_000, 15_000));
        // diffusion off the middle: its edge nearest the middle, in both orders of the two sides
        assert_eq!(tap_reach(Rect::new(1_000, 2_000, 10_000, 8_000), ring), (10_000, 8_000));
        assert_eq!(tap_reach(Rect::new(30_000, 22_000, 39_000, 28_000), ring), (10_000, 8_000));
    }

    #[test]
    fn row_past_the_latchup_distance_is_refused() {
        // every row of both kits, long enough that the distance across it decides: drawn at its
        // widest finger, refused one grid wider, with the kit's rule named
        for (rules, rule_n, rule_p) in [(sky130(), "LU.2", "LU.3"), (rules(), "LU.b", "LU.a")] {
            for array in crate::layout::arrays::ARRAYS {
                let widest = widest_finger(&rules, array).unwrap().unwrap();
                let per_side = array.groups().into_iter().map(|group| (group, 40)).collect();
                let fingers = crate::layout::arrays::row(array, &per_side).unwrap();
                let drawn = draw(array, &fingers, Unit { w: widest, l: 500, marker: None }, &rules).unwrap();
                let (along, across) = drawn.tap_reach.unwrap();
                assert!(across <= along, "{}: the row is too short for the test", array.cell);
                let limit = if array.polarity == Polarity::N { rules.latchup_ndiff_tap_distance } else { rules.latchup_pdiff_tap_distance }.unwrap();
                assert!(across <= limit && across > limit - 100, "{}: {across}", array.cell);
                // every narrower finger over two microns draws too
                for step in 1..=400 {
                    let w = widest - step * rules.grid;
                    draw(array, &fingers, Unit { w, l: 500, marker: None }, &rules).unwrap_or_else(|error| panic!("{} at {w}: {error:#}", array.cell));
                }
                let error = format!("{:#}", draw(array, &fingers, Unit { w: widest + rules.grid, l: 500, marker: None }, &rules).unwrap_err());
                let rule = if array.polarity == Polarity::N { rule_n } else { rule_p };
                assert!(error.contains(&format!("over the {limit} nm of {rule}")), "{}: {error}", array.cell);
            }
        }
    }

    #[test]
    fn sky130_least_gate_is_set_by_the_heads() {
        let rules = sky130();
        assert_eq!(least_length(&rules, Polarity::N).unwrap(), 200);
        let unit = |l| Unit { w: 1000, l, marker: None };
        let error = format!("{:#}", RowGeometry::new(&rules, unit(195), 4, Polarity::N).err().unwrap());
        assert!(error.contains("gate heads"), "{error}");
        assert!(RowGeometry::new(&rules, unit(200), 4, Polarity::N).is_ok());
        assert_eq!(least_length(&super::tests::rules(), Polarity::N).unwrap(), 130);
    }

    #[test]
    fn sky130_heads_clear_the_column_stripes_and_the_pimplant() {
        let rules = sky130();
        for (w, polarity) in [(7940, Polarity::N), (3025, Polarity::P), (5765, Polarity::P)] {
            let row = RowGeometry::new(&rules, Unit { w, l: 465, marker: None }, 4, polarity).unwrap();
            let head = row.head_contact(0);
            for level in 0..rules.contacts.len() {
                let strap = row.head_strap(level, 0, 0);
                assert!(strap.y0 - row.column_metal(level).1 >= rules.contacts[level].metal_space, "{w} level {level}");
            }
            assert!(head.y0 - w >= rules.poly_contact_to_diff);
            assert!(head.y0 - w >= rules.npc.unwrap().gate_space + rules.npc.unwrap().contact_enclosure);
            if polarity == Polarity::P {
                assert!(head.y0 - (w + rules.pimplant_diff_enclosure_well) >= rules.poly_contact_to_pimplant.unwrap());
            }
        }
    }

    #[test]
    fn spread_centres_on_grid() {
        assert_eq!(spread(0, 500, 160, 180, 5), vec![0, 340]);
        assert_eq!(spread(0, 100, 160, 180, 5), Vec::<i64>::new());
        assert_eq!(spread(0, 170, 160, 180, 5), vec![5]);
    }
}
