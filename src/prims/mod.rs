// ------------------------------------------------------------------------------
// prims/mod.rs             Primitives built from devices
// ------------------------------------------------------------------------------

pub mod array;
pub mod pattern;
pub mod ring;

pub use ring::{guard_ring, Ring, RingKind};
