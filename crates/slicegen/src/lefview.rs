//! The LEF abstract of a drawn slice: its pins as drawn, and every other piece of metal as obstruction.

use crate::draw::{lef_layer, Slice};
use crate::tech::{METAL1, METAL2, METAL3};
use geom::lef::{Macro, Pin};

pub fn abstract_of(slice: &Slice) -> Macro {
    let pins: Vec<Pin> = slice
        .pins
        .iter()
        .map(|pin| Pin {
            name: pin.name.clone(),
            direction: pin.direction,
            usage: pin.usage,
            shapes: pin.shapes.iter().map(|shape| (lef_layer(shape.layer).unwrap().to_string(), *shape)).collect(),
        })
        .collect();
    let covered = |rect: &geom::Rect| slice.pins.iter().flat_map(|pin| pin.shapes.iter()).any(|shape| shape.layer == rect.layer && shape.contains(rect));
    let obstructions = slice
        .cell
        .rects
        .iter()
        .filter(|rect| [METAL1, METAL2, METAL3].contains(&rect.layer) && !covered(rect))
        .map(|rect| (lef_layer(rect.layer).unwrap().to_string(), *rect))
        .collect();
    Macro {
        name: slice.cell.name.clone(),
        class: "BLOCK".to_string(),
        width: slice.width,
        height: slice.template.height,
        symmetry: String::new(),
        site: None,
        pins,
        obstructions,
    }
}
