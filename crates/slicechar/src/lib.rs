//! slicechar: characterises the tunedslice slices with ngspice.

pub mod bench;
pub mod compare;
pub mod function;
pub mod lef;
pub mod log;
pub mod runner;
pub mod spice;
pub mod tour;
