//! SG13G2 layers (the kit's sg13g2.map) and the rule values the slices are drawn to, each named after
//! the kit rule it meets (SG13G2 layout rules, as the kit's KLayout deck prints them). Lengths in nm.
//! The least areas (M1.d, Mn.d) are checked by the kit's maximal rule deck only, not by its main one.

use geom::{Coord, Layer};

pub const ACTIV: Layer = Layer::new(1, 0);
pub const GATPOLY: Layer = Layer::new(5, 0);
pub const CONT: Layer = Layer::new(6, 0);
pub const METAL1: Layer = Layer::new(8, 0);
pub const METAL1_PIN: Layer = Layer::new(8, 2);
pub const METAL1_TEXT: Layer = Layer::new(8, 25);
pub const METAL2: Layer = Layer::new(10, 0);
pub const METAL2_PIN: Layer = Layer::new(10, 2);
pub const METAL2_TEXT: Layer = Layer::new(10, 25);
pub const PSD: Layer = Layer::new(14, 0);
pub const VIA1: Layer = Layer::new(19, 0);
pub const VIA2: Layer = Layer::new(29, 0);
pub const METAL3: Layer = Layer::new(30, 0);
pub const METAL3_PIN: Layer = Layer::new(30, 2);
pub const METAL3_TEXT: Layer = Layer::new(30, 25);
pub const NWELL: Layer = Layer::new(31, 0);
pub const PR_BOUNDARY: Layer = Layer::new(189, 4);

/// The kit's manufacturing grid.
pub const GRID: Coord = 5;

/// Activ
pub const ACT_A: Coord = 150; // least width
pub const ACT_B: Coord = 210; // least space
pub const ACT_C: Coord = 230; // least drain or source extension beyond a gate

/// GatPoly
pub const GAT_A: Coord = 130; // least width, the drawn channel length
pub const GAT_B: Coord = 180; // least space
pub const GAT_C: Coord = 180; // least extension over Activ

/// Cont
pub const CNT_A: Coord = 160; // width, fixed
pub const CNT_B: Coord = 180; // least space
pub const CNT_C: Coord = 70; // Activ enclosure
pub const CNT_D: Coord = 70; // GatPoly enclosure
pub const CNT_E: Coord = 140; // space of a contact on GatPoly to Activ
pub const CNT_F: Coord = 110; // space of a contact on Activ to GatPoly
pub const CNT_G1: Coord = 90; // pSD space to a contact on nSD Activ

/// pSD
pub const PSD_C1: Coord = 30; // enclosure of P+Activ in PWell
pub const PSD_D1: Coord = 30; // space to N+Activ in NWell
pub const PSD_I: Coord = 300; // enclosure of a PFET gate
pub const PSD_J: Coord = 300; // space to an NFET gate

/// NWell
pub const NW_C: Coord = 310; // enclosure of P+Activ
pub const NW_D: Coord = 310; // space to N+Activ outside it
pub const NW_E: Coord = 240; // enclosure of an NWell tie

/// Metal1
pub const M1_A: Coord = 160; // least width
pub const M1_B: Coord = 180; // least space
pub const M1_C1: Coord = 50; // end-cap enclosure of Cont
pub const M1_D: Coord = 90_000; // least area, nm2

/// Via1, Metal2, Via2, Metal3
pub const V1_A: Coord = 190; // width, fixed
pub const V1_B: Coord = 220; // least space
pub const V1_C: Coord = 10; // Metal1 enclosure
pub const V1_C1: Coord = 50; // Metal1 end-cap enclosure
pub const M2_A: Coord = 200; // least width
pub const M2_B: Coord = 210; // least space (Mn.b)
pub const M2_C: Coord = 5; // enclosure of Via1
pub const M2_C1: Coord = 50; // end-cap enclosure of Via1
pub const M2_D: Coord = 144_000; // least area, nm2 (M2.d)
pub const V2_A: Coord = 190;
pub const V2_B: Coord = 220; // least space (Vn.b)
pub const V2_C1: Coord = 50; // Metal2 end-cap enclosure of Via2
pub const M3_A: Coord = 200;
pub const M3_B: Coord = 210; // least space (Mn.b)
pub const M3_C1: Coord = 50; // end-cap enclosure of Via2
pub const M3_D: Coord = 144_000; // least area, nm2 (M3.d)

/// The width of a Metal1 line that carries a Via1: the via and its side enclosure.
pub const M1_AT_VIA: Coord = V1_A + 2 * V1_C;

#[cfg(test)]
mod tests {
    use super::*;

    fn on_grid(value: Coord) -> bool {
        value % GRID == 0
    }

    #[test]
    fn rule_values_lie_on_the_grid() {
        for value in [ACT_A, ACT_B, ACT_C, GAT_A, GAT_B, GAT_C, CNT_A, CNT_B, CNT_C, CNT_D, CNT_E, CNT_F, CNT_G1, PSD_C1, PSD_D1, PSD_I, PSD_J, NW_C, NW_D, NW_E, M1_A, M1_B, M1_C1, V1_A, V1_C, V1_C1, M2_A, M2_B, M2_C, M2_C1, V2_A, V2_C1, M3_A, M3_B, M3_C1, V1_B, V2_B] {
            assert!(on_grid(value), "{value}");
        }
    }

    #[test]
    fn a_via_fits_the_least_metal2_width() {
        assert_eq!(V1_A + 2 * M2_C, M2_A);
    }
}
