//! 4x4 arrays of one slice: the logical netlist from the family's port plan, its logic model and
//! vectors, the layout with its end-cap column, and the CDL, Verilog and LEF views.

pub mod circuit;
pub mod layout;
pub mod logic;
pub mod writers;

pub const ROWS: usize = 4;
pub const COLUMNS: usize = 4;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Family {
    Ripple,
    PartialProduct,
}

impl Family {
    /// The slice's ports in the order of its CDL and its [[cell]] entry.
    pub fn slice_ports(self) -> &'static [&'static str] {
        match self {
            Family::Ripple => &["A", "X", "Y", "CI", "S", "CO", "VDD", "VSS"],
            Family::PartialProduct => &["A", "B", "CI", "SI", "SD", "CO", "SO", "VDD", "VSS"],
        }
    }

    #[cfg(test)]
    pub fn slice_outputs(self) -> &'static [&'static str] {
        match self {
            Family::Ripple => &["S", "CO"],
            Family::PartialProduct => &["CO", "SO"],
        }
    }

    /// The end-cap cell of the family, on the right of the array.
    pub fn endcap(self) -> &'static str {
        match self {
            Family::Ripple => "ENDCAP_FA",
            Family::PartialProduct => "ENDCAP_PP",
        }
    }

    pub fn words(self) -> &'static str {
        match self {
            Family::Ripple => "ripple-carry",
            Family::PartialProduct => "partial-product",
        }
    }
}

/// What a slice computes from its inputs.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Function {
    /// S = X ^ Y ^ CI, CO = majority of X, Y and CI
    FullAdder,
    /// approximate mirror adder 2: CO = X, S = CI & (!X | Y)
    Ama2,
    /// P = A & B, then the full adder of P, SI and CI gives SO and CO
    AndFullAdder,
    /// P = !(A & B), then the full adder of P, SI and CI gives SO and CO
    NandFullAdder,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Kind {
    pub slice: &'static str,
    pub family: Family,
    pub function: Function,
}

impl Kind {
    pub fn array_name(&self) -> String {
        format!("ARR4X4_{}", self.slice)
    }
}

pub const KINDS: &[Kind] = &[
    Kind { slice: "FA_MIRROR", family: Family::Ripple, function: Function::FullAdder },
    Kind { slice: "FA_AMA2", family: Family::Ripple, function: Function::Ama2 },
    Kind { slice: "PP_AND_FA", family: Family::PartialProduct, function: Function::AndFullAdder },
    Kind { slice: "PP_NAND_FA", family: Family::PartialProduct, function: Function::NandFullAdder },
];

pub fn kind_of(slice: &str) -> Option<Kind> {
    KINDS.iter().find(|kind| kind.slice == slice).copied()
}

/// The kind whose array has this name.
pub fn kind_of_array(array: &str) -> Option<Kind> {
    KINDS.iter().find(|kind| kind.array_name() == array).copied()
}
