//! Transistor widths by logical effort. The unit NMOS is the least Activ width; the unit PMOS is
//! wider by the P/N ratio; a device in a series stack of depth d is d units wide, so that every
//! pull network drives like a unit inverter. Output inverters are three units wide.

use crate::tech::{ACT_A, GRID};
use geom::Coord;

/// P/N width ratio of a unit inverter, the square root of the measured mobility ratio (about 2),
/// which gives the least mean of rise and fall delay.
pub const P_OVER_N: f64 = 1.4;

/// Units of the inverters that drive the slice's outputs.
pub const OUTPUT_UNITS: Coord = 3;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Sizes {
    pub unit_n: Coord,
    pub unit_p: Coord,
}

fn on_grid(value: f64) -> Coord {
    let nanometres = value.round() as Coord;
    nanometres - nanometres % GRID
}

impl Sizes {
    pub fn derived() -> Sizes {
        Sizes { unit_n: ACT_A, unit_p: on_grid(ACT_A as f64 * P_OVER_N) }
    }

    /// (NMOS, PMOS) widths of a device in a stack of the given depth.
    pub fn depth(&self, depth: Coord) -> (Coord, Coord) {
        (depth * self.unit_n, depth * self.unit_p)
    }

    pub fn output(&self) -> (Coord, Coord) {
        self.depth(OUTPUT_UNITS)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn stacks_widen_by_their_depth() {
        let sizes = Sizes::derived();
        assert_eq!(sizes.depth(1), (150, 210));
        assert_eq!(sizes.depth(2), (300, 420));
        assert_eq!(sizes.depth(3), (450, 630));
    }
}
