// ------------------------------------------------------------------------------
// size/mod.rs              gm/ID tables and the device sizer
// ------------------------------------------------------------------------------

pub mod device;
pub mod tables;
pub mod topology;

pub use device::{size, size_everywhere, worst, Device, Request, Worst};
pub use tables::{Corner, Point, Tables};
