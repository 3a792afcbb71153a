//! SURA: sizing and array tiling for SiGe HBT low-noise amplifiers on IHP SG13G2.
pub mod bondwire;
pub mod design;
pub mod files;
pub mod kit;
pub mod net;
pub mod noise;
pub mod size;
pub mod spice;
pub mod sweep;
pub mod tile;
