// ------------------------------------------------------------------------------
// prims/mod.rs             Primitives built from devices
// ------------------------------------------------------------------------------

pub mod array;
pub mod pattern;
pub mod pocket;
pub mod ring;

pub use pocket::{deep_nwell_pocket, Pocket};
pub use ring::{guard_ring, tap_ring, Ring, RingKind};
