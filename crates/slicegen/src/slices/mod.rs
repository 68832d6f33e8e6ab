pub mod fa_ama2;
pub mod fa_mirror;
pub mod pp_and_fa;
pub mod pp_fa;
