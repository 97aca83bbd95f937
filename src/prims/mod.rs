// ------------------------------------------------------------------------------
// prims/mod.rs             Primitives built from devices
// ------------------------------------------------------------------------------

pub mod ring;

pub use ring::{guard_ring, Ring, RingKind};
