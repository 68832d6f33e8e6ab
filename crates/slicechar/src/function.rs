//! The logic that the walk checks an adder against, and the pins by which the benches drive and read it.

/// The subcircuit that the benches instantiate, as the benches see it.
#[derive(Debug, PartialEq, Eq)]
pub struct Interface {
    /// by bit of the input state, bit 0 first
    pub inputs: &'static [&'static str],
    pub outputs: [&'static str; 2],
    /// the subcircuit's ports in their order
    pub ports: &'static [&'static str],
}

/// The full adders of the ripple family, FA_MIRROR and FA_AMA2 among them.
pub const ADDER: Interface = Interface { inputs: &["CI", "Y", "X"], outputs: ["S", "CO"], ports: &["X", "Y", "CI", "S", "CO", "VDD", "VSS"] };

/// The partial-product cells: P from A and B, added to SI and CI.
pub const PARTIAL_PRODUCT: Interface =
    Interface { inputs: &["CI", "SI", "B", "A"], outputs: ["SO", "CO"], ports: &["A", "B", "SI", "CI", "SO", "CO", "VDD", "VSS"] };

#[derive(Clone, Copy, Debug)]
pub struct Function {
    pub name: &'static str,
    pub interface: &'static Interface,
    /// the two outputs' levels for an input state, in the interface's order
    pub outputs: fn(u8) -> [bool; 2],
}

fn bit(state: u8, bit: usize) -> bool {
    state >> bit & 1 == 1
}

/// Sum and carry of a full adder.
pub fn full_adder(first: bool, second: bool, carry: bool) -> [bool; 2] {
    let ones = first as u8 + second as u8 + carry as u8;
    [ones % 2 == 1, ones >= 2]
}

fn exact(state: u8) -> [bool; 2] {
    full_adder(bit(state, 2), bit(state, 1), bit(state, 0))
}

/// The approximate mirror adder 2, with X, Y and CI as its A, B and Cin: Cout = A, and a sum of 1
/// only for A B Cin = 001, 011 and 111.
fn ama2(state: u8) -> [bool; 2] {
    let (x, y, ci) = (bit(state, 2), bit(state, 1), bit(state, 0));
    [ci && (!x || y), x]
}

fn and_then_add(state: u8) -> [bool; 2] {
    full_adder(bit(state, 3) && bit(state, 2), bit(state, 1), bit(state, 0))
}

fn nand_then_add(state: u8) -> [bool; 2] {
    full_adder(!(bit(state, 3) && bit(state, 2)), bit(state, 1), bit(state, 0))
}

pub const FULL_ADDER: Function = Function { name: "full adder", interface: &ADDER, outputs: exact };
pub const AMA2: Function = Function { name: "approximate mirror adder 2", interface: &ADDER, outputs: ama2 };
pub const AND_FULL_ADDER: Function = Function { name: "full adder of AND(A, B), SI and CI", interface: &PARTIAL_PRODUCT, outputs: and_then_add };
pub const NAND_FULL_ADDER: Function = Function { name: "full adder of NAND(A, B), SI and CI", interface: &PARTIAL_PRODUCT, outputs: nand_then_add };

/// A slice as characterisation sees it: its function, that function in Liberty's words, and the
/// ports that only pass through it, on wires that meet no device.
#[derive(Clone, Copy, Debug)]
pub struct Slice {
    pub name: &'static str,
    pub function: Function,
    /// the two outputs' functions, in the interface's order
    pub liberty: [&'static str; 2],
    pub through: &'static [&'static str],
}

pub const SLICES: [Slice; 4] = [
    Slice { name: "FA_MIRROR", function: FULL_ADDER, liberty: ["X^Y^CI", "(X&Y)|(CI&(X|Y))"], through: &["A"] },
    Slice { name: "FA_AMA2", function: AMA2, liberty: ["CI&(!X|Y)", "X"], through: &["A"] },
    Slice { name: "PP_AND_FA", function: AND_FULL_ADDER, liberty: ["(A&B)^SI^CI", "(A&B&SI)|(CI&((A&B)|SI))"], through: &["SD"] },
    Slice { name: "PP_NAND_FA", function: NAND_FULL_ADDER, liberty: ["!(A&B)^SI^CI", "(!(A&B)&SI)|(CI&(!(A&B)|SI))"], through: &["SD"] },
];

/// The slice of a name.
pub fn slice(name: &str) -> Result<&'static Slice, String> {
    SLICES.iter().find(|slice| slice.name == name).ok_or_else(|| {
        let known: Vec<&str> = SLICES.iter().map(|slice| slice.name).collect();
        format!("slicechar knows no slice {name}; it characterises {}", known.join(", "))
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(function: &Function) -> Vec<[bool; 2]> {
        (0..1u8 << function.interface.inputs.len()).map(function.outputs).collect()
    }

    fn bits(rows: &[[u8; 2]]) -> Vec<[bool; 2]> {
        rows.iter().map(|[sum, carry]| [*sum == 1, *carry == 1]).collect()
    }

    #[test]
    fn full_adder_truth_table() {
        // X Y CI from 000 to 111
        let expected = bits(&[[0, 0], [1, 0], [1, 0], [0, 1], [1, 0], [0, 1], [0, 1], [1, 1]]);
        assert_eq!(table(&FULL_ADDER), expected);
    }

    #[test]
    fn ama2_truth_table() {
        // CO follows X, and S is 1 for X Y CI = 001, 011 and 111 only
        let expected = bits(&[[0, 0], [1, 0], [0, 0], [1, 0], [0, 1], [0, 1], [0, 1], [1, 1]]);
        assert_eq!(table(&AMA2), expected);
        let differs: Vec<u8> = (0..8).filter(|&state| ama2(state) != exact(state)).collect();
        assert_eq!(differs, [2, 3, 4]);
    }

    #[test]
    fn partial_product_truth_tables() {
        for state in 0..16u8 {
            let (a, b, si, ci) = (state >> 3 & 1, state >> 2 & 1, state >> 1 & 1, state & 1);
            let and = a * b + si + ci;
            let nand = (1 - a * b) + si + ci;
            assert_eq!(and_then_add(state), [and % 2 == 1, and >= 2], "A B SI CI = {a}{b}{si}{ci}");
            assert_eq!(nand_then_add(state), [nand % 2 == 1, nand >= 2], "A B SI CI = {a}{b}{si}{ci}");
        }
        assert_eq!(and_then_add(0b1100), [true, false]);
        assert_eq!(nand_then_add(0b1100), [false, false]);
        assert_eq!(nand_then_add(0b0000), [true, false]);
    }

    #[test]
    fn interfaces_name_their_inputs_among_the_ports() {
        for interface in [&ADDER, &PARTIAL_PRODUCT] {
            for name in interface.inputs.iter().chain(&interface.outputs) {
                assert_eq!(interface.ports.iter().filter(|port| *port == name).count(), 1, "{name}");
            }
            assert_eq!(interface.ports.len(), interface.inputs.len() + 4);
        }
    }

    #[test]
    fn every_liberty_function_equals_the_truth_table() {
        for slice in &SLICES {
            for (output, text) in slice.liberty.iter().enumerate() {
                let expression = crate::logic::Expression::parse(text).unwrap();
                for state in 0..1u8 << slice.function.interface.inputs.len() {
                    assert_eq!(expression.at_state(&slice.function, state).unwrap(), (slice.function.outputs)(state)[output], "{} {text} at {state:04b}", slice.name);
                }
            }
        }
        assert!(slice("nokit").unwrap_err().contains("knows no slice nokit"));
    }
}
