//! The frame every slice shares: supply rails, NWell and pSD bands, the NWell tie under VDD,
//! a substrate tie under each VSS rail, and the supply pins.

use crate::draw::{Half, Slice};
use crate::tech::*;
use geom::lef::{Direction, Use};
use geom::{Coord, Rect};

/// Draw the frame.
pub fn draw(slice: &mut Slice) {
    let template = slice.template.clone();
    let (width, height, middle) = (slice.width, template.height, template.middle());
    let rail = template.rail_width / 2;

    // rails and their pins
    let vss_bottom = Rect::new(METAL1, 0, -rail, width, rail);
    let vss_top = Rect::new(METAL1, 0, height - rail, width, height + rail);
    let vdd = Rect::new(METAL1, 0, middle - rail, width, middle + rail);
    for (net, shape) in [("VSS", vss_bottom), ("VSS", vss_top), ("VDD", vdd)] {
        slice.net_rect(net, Half::Bottom, METAL1, shape.x0, shape.y0, shape.x1, shape.y1);
    }
    slice.pin("VDD", Direction::Inout, Use::Power, METAL1, &[vdd]);
    slice.pin("VSS", Direction::Inout, Use::Ground, METAL1, &[vss_bottom, vss_top]);

    // wells: one NWell band edge to edge, a pSD band for the PMOS of each half
    slice.put(NWELL, 0, middle - template.nwell_reach, width, middle + template.nwell_reach);
    slice.put(PSD, 0, middle - template.psd_outer, width, middle - template.psd_inner);
    slice.put(PSD, 0, middle + template.psd_inner, width, middle + template.psd_outer);

    // NWell tie under VDD
    let tap = template.ntap_height / 2;
    tie_contacts(slice, template.ntap_inset, width - template.ntap_inset, middle);
    slice.put(ACTIV, template.ntap_inset, middle - tap, width - template.ntap_inset, middle + tap);

    // substrate ties centred on the VSS edges, which abutted slices share
    let (tie, psd) = (template.ptap_height / 2, template.ptap_psd_height / 2);
    for edge in [0, height] {
        slice.put(ACTIV, 0, edge - tie, width, edge + tie);
        slice.put(PSD, -template.ptap_psd_overhang, edge - psd, width + template.ptap_psd_overhang, edge + psd);
        tie_contacts(slice, 0, width, edge);
    }
}

/// Contacts along a tie from x0 to x1 on the line y, on the pitch grid's half-pitch points, so that
/// abutted slices continue one another's rows of contacts.
fn tie_contacts(slice: &mut Slice, x0: Coord, x1: Coord, y: Coord) {
    let pitch = slice.template.pitch;
    let mut x = pitch / 2;
    while x + CNT_A / 2 + CNT_C <= x1 {
        if x - CNT_A / 2 - CNT_C >= x0 {
            slice.put(CONT, x - CNT_A / 2, y - CNT_A / 2, x + CNT_A / 2, y + CNT_A / 2);
        }
        x += pitch;
    }
}

/// A Metal2 strap on x that joins the two VSS rails through Metal1 tabs and Via1.
pub fn vss_strap(slice: &mut Slice, x: Coord) {
    let template = slice.template.clone();
    // The via sits 300 nm from the edge, so its Metal2 landing starts 155 nm in and the strap of the
    // slice abutted there ends 310 nm away.
    let via = 300;
    for half in [Half::Bottom, Half::Top] {
        slice.net_rect("VSS", half, METAL1, x - M1_AT_VIA / 2, 0, x + M1_AT_VIA / 2, via + V1_A / 2 + V1_C1);
        slice.via1("VSS", half, x, via, false, false);
    }
    slice.metal2_wire("VSS", x, via - V1_A / 2 - M2_C1, template.height - via + V1_A / 2 + M2_C1);
}
