// ------------------------------------------------------------------------------
// prims/mod.rs             Primitives built from devices
// ------------------------------------------------------------------------------

pub mod array;
pub mod mim_array;
pub mod pattern;
pub mod pocket;
pub mod ring;
pub mod string;

pub use pocket::{deep_nwell_pocket, Pocket};
pub use mim_array::{mim_array, MimArray, MimArrayParams};
pub use ring::{guard_ring, tap_ring, Ring, RingKind};
pub use string::{resistor_string, ResistorString, StringParams};
