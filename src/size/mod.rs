// ------------------------------------------------------------------------------
// size/mod.rs              gm/ID tables, the device sizer and the amplifier
// ------------------------------------------------------------------------------

pub mod compare;
pub mod corners;
pub mod device;
pub mod opamp;
pub mod report;
pub mod search;
pub mod tables;
pub mod topology;

pub use device::{size, size_everywhere, worst, Device, Request, Worst};
pub use tables::{Corner, Point, Tables};
