// ------------------------------------------------------------------------------
// devices/mod.rs           Device generators
// ------------------------------------------------------------------------------

pub mod contacts;
pub mod mos;

pub use mos::{MosDevice, MosParams, MosType};
