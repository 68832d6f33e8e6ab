//! The frame every slice shares: supply rails, NWell and pSD bands, the NWell tie under VDD,
//! a substrate tie under each VSS rail, and the supply pins.

use crate::draw::{Half, Slice};
use crate::tech::*;
use geom::lef::{Direction, Use};
use geom::{Coord, Rect};

/// Draw the frame. `ptap_left` gives the left edge of the substrate tie's Activ in each half.
pub fn draw(slice: &mut Slice, bottom_ptap_left: Coord, top_ptap_left: Coord) {
    let template = slice.template.clone();
    let (width, height, middle) = (slice.width, template.height, template.middle());
    let rail = template.rail_width / 2;

    // rails and their pins
    let vss_bottom = Rect::new(METAL1, 0, -rail, width, rail);
    let vss_top = Rect::new(METAL1, 0, height - rail, width, height + rail);
    let vdd = Rect::new(METAL1, 0, middle - rail, width, middle + rail);
    for shape in [vss_bottom, vss_top, vdd] {
        slice.cell.rect(shape);
    }
    slice.pin("VDD", Direction::Inout, Use::Power, METAL1, &[vdd]);
    slice.pin("VSS", Direction::Inout, Use::Ground, METAL1, &[vss_bottom, vss_top]);

    // wells: one NWell band edge to edge, a pSD band for the PMOS of each half
    slice.put(NWELL, 0, middle - template.nwell_reach, width, middle + template.nwell_reach);
    slice.put(PSD, 0, middle - template.psd_outer, width, middle - template.psd_inner);
    slice.put(PSD, 0, middle + template.psd_inner, width, middle + template.psd_outer);

    // NWell tie under VDD, contacted along its length
    let tap = template.ntap_height / 2;
    let (left, right) = (template.ntap_inset, width - template.ntap_inset);
    slice.put(ACTIV, left, middle - tap, right, middle + tap);
    let pitch = CNT_A + CNT_B + 100;
    let count = (right - left - 2 * CNT_C + CNT_B) / pitch;
    let start = (left + right) / 2 - (count - 1) * pitch / 2;
    for n in 0..count {
        let x = start + n * pitch;
        let x = x - x % GRID;
        slice.put(CONT, x - CNT_A / 2, middle - CNT_A / 2, x + CNT_A / 2, middle + CNT_A / 2);
    }

    // substrate ties, one under each VSS rail, strapped to the rail by a Metal1 tab
    for (half, left) in [(Half::Bottom, bottom_ptap_left), (Half::Top, top_ptap_left)] {
        let (x0, x1) = (left, left + template.ptap_width);
        let (y0, y1) = (template.ptap_from_edge, template.ptap_from_edge + template.ptap_height);
        slice.rect(half, ACTIV, x0, y0, x1, y1);
        let psd_left = x0 - (template.ptap_psd_width - template.ptap_width) / 2;
        slice.rect(half, PSD, psd_left, 0, psd_left + template.ptap_psd_width, template.ptap_psd_height);
        let (cx, cy) = ((x0 + x1) / 2, (y0 + y1) / 2);
        let (cx, cy) = (cx - cx % GRID, cy - cy % GRID);
        slice.rect(half, CONT, cx - CNT_A / 2, cy - CNT_A / 2, cx + CNT_A / 2, cy + CNT_A / 2);
        slice.rect(half, METAL1, cx - CNT_A / 2 - M1_C1, 0, cx + CNT_A / 2 + M1_C1, cy + CNT_A / 2 + M1_C1);
    }
}
