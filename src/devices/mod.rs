// ------------------------------------------------------------------------------
// devices/mod.rs           Device generators
// ------------------------------------------------------------------------------

pub mod contacts;
pub mod mim;
pub mod mos;
pub mod pnp;
pub mod resistor;

pub use mim::{mim, MimParams, MimUnit};
pub use mos::{MosDevice, MosParams, MosType};
pub use pnp::{pnp, Pnp};
pub use resistor::{res_xhigh_po, Resistor};
