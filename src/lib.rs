// ------------------------------------------------------------------------------
// lib.rs                   Trillage library root
// ------------------------------------------------------------------------------

pub mod catalogue;
pub mod check;
pub mod datasheet;
pub mod devices;
pub mod error;
pub mod geom;
pub mod layout;
pub mod netlist;
pub mod prims;
pub mod records;
pub mod route;
pub mod size;
pub mod sweep;
pub mod tech;
pub mod tile;

pub use error::{Error, Result};
