//! Rectangles and labels of one cell, written as GDS with gds21.

use crate::layout::rules::Layer;
use anyhow::{Context, Result};
use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// A square of side `size` centred on (x, y).
    pub fn centred(x: i64, y: i64, size: i64) -> Rect {
        Rect::new(x - size / 2, y - size / 2, x - size / 2 + size, y - size / 2 + size)
    }

    pub fn grow(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
}

#[derive(Debug, Clone)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Debug, Clone)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A drawn shape of one net, which the wiring estimate reads; the GDS is written from `shapes`.
#[derive(Debug, Clone)]
pub struct Wire {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A placement of another cell, unrotated, with its box in this cell's coordinates.
#[derive(Debug, Clone)]
pub struct Instance {
    pub cell: String,
    pub x: i64,
    pub y: i64,
    pub bbox: Rect,
}

#[derive(Debug, Clone, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    /// The region inside the guard ring.
    pub inside: Option<Rect>,
    /// Shapes of this cell with their nets
    pub wires: Vec<Wire>,
    /// The wires of the placed cells, in this cell's coordinates
    pub placed_wires: Vec<Wire>,
    /// Nets of the Metal2 tracks under a row, nearest first
    pub tracks: Vec<String>,
    /// Farthest that a point of a row's device diffusion lies from the centre line of its guard
    /// ring's contacts, along the row and across it, nm
    pub tap_reach: Option<(i64, i64)>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    /// A shape that belongs to a net.
    pub fn add_wire(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
        self.wires.push(Wire { net: net.to_string(), layer, rect });
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|(_, rect)| *rect).chain(self.instances.iter().map(|instance| instance.bbox)).reduce(|a, b| a.union(&b))
    }

    /// Places `cell` with its origin at (x, y).
    pub fn place(&mut self, cell: &Cell, x: i64, y: i64) {
        let bbox = cell.bbox().unwrap_or(Rect::new(0, 0, 0, 0)).shift(x, y);
        self.instances.push(Instance { cell: cell.name.clone(), x, y, bbox });
        for wire in cell.wires.iter().chain(&cell.placed_wires) {
            self.placed_wires.push(Wire { rect: wire.rect.shift(x, y), ..wire.clone() });
        }
    }

    pub fn shift(&mut self, dx: i64, dy: i64) {
        for (_, rect) in &mut self.shapes {
            *rect = rect.shift(dx, dy);
        }
        for wire in self.wires.iter_mut().chain(self.placed_wires.iter_mut()) {
            wire.rect = wire.rect.shift(dx, dy);
        }
        for label in &mut self.labels {
            label.x += dx;
            label.y += dy;
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.shift(dx, dy);
        }
        for instance in &mut self.instances {
            instance.x += dx;
            instance.y += dy;
            instance.bbox = instance.bbox.shift(dx, dy);
        }
        self.inside = self.inside.map(|inside| inside.shift(dx, dy));
    }

    fn to_gds(&self) -> Result<GdsStruct> {
        let coordinate = |value: i64| -> Result<i32> {
            i32::try_from(value).with_context(|| format!("{}: coordinate {value} nm out of GDS range", self.name))
        };
        let mut gds = GdsStruct::new(&self.name);
        for (layer, rect) in &self.shapes {
            let (x0, y0, x1, y1) = (coordinate(rect.x0)?, coordinate(rect.y0)?, coordinate(rect.x1)?, coordinate(rect.y1)?);
            gds.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: layer.layer,
                datatype: layer.datatype,
                xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
                ..Default::default()
            }));
        }
        for label in &self.labels {
            gds.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: label.layer.layer,
                texttype: label.layer.datatype,
                xy: GdsPoint::new(coordinate(label.x)?, coordinate(label.y)?),
                ..Default::default()
            }));
        }
        for instance in &self.instances {
            gds.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.clone(),
                xy: GdsPoint::new(coordinate(instance.x)?, coordinate(instance.y)?),
                ..Default::default()
            }));
        }
        gds.dates = fixed_dates();
        Ok(gds)
    }

    /// The GDS bytes of this cell alone, in a library of its own name.
    pub fn gds_bytes(&self) -> Result<Vec<u8>> {
        library_bytes(&self.name, &[self])
    }
}

/// One GDS library of the given cells, subcells before the cells that place them.
pub fn library_bytes(name: &str, cells: &[&Cell]) -> Result<Vec<u8>> {
    let mut library = GdsLibrary::new(name);
    for cell in cells {
        for instance in &cell.instances {
            if !library.structs.iter().any(|gds| gds.name == instance.cell) {
                anyhow::bail!("{}: places {}, which is not written before it", cell.name, instance.cell);
            }
        }
        library.structs.push(cell.to_gds()?);
    }
    library.dates = fixed_dates();
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|error| anyhow::anyhow!("{name}: cannot encode GDS: {error:?}"))?;
    Ok(bytes)
}

/// The same input must give the same file byte for byte, so no clock time goes into the GDS.
fn fixed_dates() -> GdsDateTimes {
    let date = GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: date.clone(), accessed: date }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gds_round_trip() {
        let layer = Layer { layer: 8, datatype: 0 };
        let mut cell = Cell::new("probe");
        cell.add(layer, Rect::new(0, 0, 300, 160));
        cell.labels.push(Label { layer: Layer { layer: 8, datatype: 25 }, text: "vss".into(), x: 150, y: 80 });
        let bytes = cell.gds_bytes().unwrap();
        assert_eq!(bytes, cell.gds_bytes().unwrap(), "GDS must not depend on the clock");
        let library = GdsLibrary::from_bytes(&bytes).unwrap();
        assert_eq!(library.structs.len(), 1);
        assert_eq!(library.structs[0].name, "probe");
        assert_eq!(library.structs[0].elems.len(), 2);
    }

    #[test]
    fn centred_square_keeps_its_size() {
        let square = Rect::centred(105, 0, 190);
        assert_eq!((square.width(), square.height()), (190, 190));
        assert_eq!(square.x0, 10);
    }
}
