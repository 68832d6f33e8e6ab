//! slicechar: characterises the tunedslice slices with ngspice.

pub mod bench;
pub mod characterise;
pub mod compare;
pub mod function;
pub mod lef;
pub mod liberty;
pub mod log;
pub mod logic;
pub mod runner;
pub mod specify;
pub mod spice;
pub mod tour;
