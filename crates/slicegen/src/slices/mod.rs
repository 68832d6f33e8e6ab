pub mod fa_mirror;
