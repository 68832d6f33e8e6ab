//! Drawing on a slice: the two halves, wires, contacts and vias, and the record of pins.

use crate::tech::*;
use crate::template::Template;
use geom::lef::{Direction, Use};
use geom::{Cell, Coord, Layer, Rect};

/// A slice is two kit rows. The bottom half is drawn as it stands; the top half is drawn in the
/// same row coordinates (VSS at y = 0, VDD at the row height) and mirrored about the middle line.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Half {
    Bottom,
    Top,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub usage: Use,
    pub shapes: Vec<Rect>,
}

pub struct Slice<'a> {
    pub template: &'a Template,
    pub width: Coord,
    pub cell: Cell,
    pub pins: Vec<Pin>,
}

pub fn lef_layer(layer: Layer) -> Option<&'static str> {
    match layer {
        METAL1 | METAL1_PIN => Some("Metal1"),
        METAL2 | METAL2_PIN => Some("Metal2"),
        METAL3 | METAL3_PIN => Some("Metal3"),
        _ => None,
    }
}

fn pin_layer(metal: Layer) -> (Layer, Layer) {
    match metal {
        METAL1 => (METAL1_PIN, METAL1_TEXT),
        METAL2 => (METAL2_PIN, METAL2_TEXT),
        METAL3 => (METAL3_PIN, METAL3_TEXT),
        other => panic!("no pin purpose for layer {other}"),
    }
}

impl<'a> Slice<'a> {
    pub fn new(name: &str, template: &'a Template, width: Coord) -> Self {
        let mut cell = Cell::new(name);
        cell.rect(Rect::new(PR_BOUNDARY, 0, 0, width, template.height));
        Slice { template, width, cell, pins: Vec::new() }
    }

    /// y in the slice from y in a half's row coordinates.
    pub fn y(&self, half: Half, y: Coord) -> Coord {
        match half {
            Half::Bottom => y,
            Half::Top => self.template.height - y,
        }
    }

    /// A rectangle given in a half's row coordinates.
    pub fn rect(&mut self, half: Half, layer: Layer, x0: Coord, y0: Coord, x1: Coord, y1: Coord) {
        let (a, b) = (self.y(half, y0), self.y(half, y1));
        self.cell.rect(Rect::new(layer, x0, a, x1, b));
    }

    /// A rectangle in slice coordinates.
    pub fn put(&mut self, layer: Layer, x0: Coord, y0: Coord, x1: Coord, y1: Coord) {
        self.cell.rect(Rect::new(layer, x0, y0, x1, y1));
    }

    /// A horizontal Metal1 line of the given height from x0 to x1 at row height y.
    pub fn metal1_line(&mut self, half: Half, y: Coord, x0: Coord, x1: Coord, height: Coord) {
        self.rect(half, METAL1, x0, y - height / 2, x1, y + height / 2);
    }

    /// A contact on GatPoly at (x, y) with its poly landing and Metal1 cover.
    pub fn poly_contact(&mut self, half: Half, x: Coord, y: Coord) {
        let half_pad = CNT_A / 2 + CNT_D;
        self.rect(half, GATPOLY, x - half_pad, y - half_pad, x + half_pad, y + half_pad);
        self.rect(half, CONT, x - CNT_A / 2, y - CNT_A / 2, x + CNT_A / 2, y + CNT_A / 2);
        let cover = CNT_A / 2 + M1_C1;
        self.rect(half, METAL1, x - cover, y - M1_AT_VIA / 2, x + cover, y + M1_AT_VIA / 2);
    }

    /// Via1 at (x, y) in row coordinates, with Metal1 and Metal2 landings long in `along`.
    pub fn via1(&mut self, half: Half, x: Coord, y: Coord, metal1_along_x: bool, metal2_along_x: bool) {
        let v = V1_A / 2;
        self.rect(half, VIA1, x - v, y - v, x + v, y + v);
        let (long, short) = (v + V1_C1, v + V1_C);
        if metal1_along_x {
            self.rect(half, METAL1, x - long, y - short, x + long, y + short);
        } else {
            self.rect(half, METAL1, x - short, y - long, x + short, y + long);
        }
        let (long, short) = (v + M2_C1, v + M2_C);
        if metal2_along_x {
            self.rect(half, METAL2, x - long, y - short, x + long, y + short);
        } else {
            self.rect(half, METAL2, x - short, y - long, x + short, y + long);
        }
    }

    /// Via2 at (x, y) in slice coordinates, on a vertical Metal2 wire and a horizontal Metal3 wire.
    pub fn via2(&mut self, x: Coord, y: Coord) {
        let v = V2_A / 2;
        self.put(VIA2, x - v, y - v, x + v, y + v);
        self.put(METAL2, x - M2_A / 2, y - v - V2_C1, x + M2_A / 2, y + v + V2_C1);
        self.put(METAL3, x - v - M3_C1, y - M3_A / 2, x + v + M3_C1, y + M3_A / 2);
    }

    /// A vertical Metal2 wire on x from y0 to y1, in slice coordinates.
    pub fn metal2_wire(&mut self, x: Coord, y0: Coord, y1: Coord) {
        self.put(METAL2, x - M2_A / 2, y0, x + M2_A / 2, y1);
    }

    /// A horizontal Metal3 wire on y from x0 to x1, in slice coordinates.
    pub fn metal3_wire(&mut self, y: Coord, x0: Coord, x1: Coord) {
        self.put(METAL3, x0, y - M3_A / 2, x1, y + M3_A / 2);
    }

    /// A pin: its shapes on the pin purpose and a label on the first, all in slice coordinates.
    pub fn pin(&mut self, name: &str, direction: Direction, usage: Use, metal: Layer, shapes: &[Rect]) {
        let (pin_purpose, text) = pin_layer(metal);
        for shape in shapes {
            self.cell.rect(shape.on(pin_purpose));
            let x = (shape.x0 + shape.x1) / 2;
            let y = (shape.y0 + shape.y1) / 2;
            self.cell.label(text, name, x - x % GRID, y - y % GRID);
        }
        self.pins.push(Pin {
            name: name.to_string(),
            direction,
            usage,
            shapes: shapes.iter().map(|shape| shape.on(metal)).collect(),
        });
    }
}
