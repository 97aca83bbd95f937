// ------------------------------------------------------------------------------
// size/device.rs           One device sized by gm/ID at each corner
// ------------------------------------------------------------------------------
//
// The sizer reads the current density at the asked gm/ID and length, and
// turns it into fingers of 1 um to 2 um, the widths that the tables hold.
// Every device is a single finger multiplied by m (finding F1).

use crate::devices::mos::MosType;
use crate::error::{Error, Result};
use crate::size::tables::{Corner, Tables};
use crate::tech::{grid_up, DIFFTAP_2_TRANSISTOR_WIDTH};

/// The widest finger that the tables hold, in nm.
pub const WIDEST_FINGER: i64 = 2000;

/// The narrowest finger that the tables hold, in nm. A narrower finger is
/// sized from the 1 um curves.
pub const NARROWEST_TABLE_FINGER: i64 = 1000;

/// What a designer asks of one device.
#[derive(Debug, Clone, PartialEq)]
pub struct Request {
    pub mos:     MosType,
    /// gm/ID in 1/V.
    pub gm_id:   f64,
    /// Gate length in nm.
    pub length:  i64,
    /// Drain current in A.
    pub current: f64,
    /// |VDS| in mV, one of the swept values.
    pub vds:     i64,
}

/// One device at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub corner:  Corner,
    /// Finger width in nm, on the grid.
    pub width:   i64,
    pub fingers: u32,
    /// |VGS| in V.
    pub vgs:     f64,
    /// Saturation voltage in V: VGS less the threshold, and no less than
    /// four thermal voltages, where weak inversion saturates.
    pub vdsat:   f64,
    /// In S.
    pub gm:      f64,
    /// In S.
    pub gds:     f64,
    /// In F.
    pub cgg:     f64,
    /// Transit frequency gm/(2 pi Cgg) in Hz.
    pub ft:      f64,
    /// The finger is narrower than the tables' narrowest curve.
    pub below_tables: bool,
}

impl Device {
    pub fn gm_gds(&self) -> f64 {
        self.gm / self.gds
    }

    /// |VDS| less the saturation voltage, in V.
    pub fn margin(&self, vds: i64) -> f64 {
        vds as f64 / 1000.0 - self.vdsat
    }
}

// ==== Sizer ===================================================================

/// The device that carries the current at the gm/ID and length asked, at
/// one corner.
pub fn size(tables: &Tables, request: &Request, corner: &Corner) -> Result<Device> {
    if !(request.current > 0.0 && request.current.is_finite()) {
        return Err(Error::Parameter(format!("a drain current of {} A cannot be sized", request.current)));
    }
    let at = |width: i64| tables.at_width(request.mos, corner, width, request.length, request.vds, request.gm_id);

    // Total width at the widest finger, then fingers of at most that width
    let total = request.current / at(WIDEST_FINGER)?.id_w * 1000.0;
    let fingers = (total / WIDEST_FINGER as f64).ceil().max(1.0);

    // The current density moves with the finger width, so settle both.
    let mut width = (total / fingers).round() as i64;
    let mut point = at(width)?;
    for _ in 0..4 {
        width = (request.current / point.id_w * 1000.0 / fingers).round() as i64;
        point = at(width)?;
    }
    let width = grid_up(width);
    if width < DIFFTAP_2_TRANSISTOR_WIDTH {
        return Err(Error::Rule {
            rule:    "difftap.2",
            what:    format!("finger width for {} A at gm/ID of {} /V", request.current, request.gm_id),
            value:   width,
            limit:   DIFFTAP_2_TRANSISTOR_WIDTH,
            meaning: "the least finger width is",
        });
    }

    let gm = request.gm_id * request.current;
    let cgg = point.cgg_w * (width as f64 / 1000.0) * fingers;
    Ok(Device {
        corner: corner.clone(),
        width,
        fingers: fingers as u32,
        vgs: point.vgs,
        vdsat: (point.vgs - point.vth).max(4.0 * thermal_voltage(corner.temp)),
        gm,
        gds: gm / point.gm_gds,
        cgg,
        ft: gm / (2.0 * std::f64::consts::PI * cgg),
        below_tables: width < NARROWEST_TABLE_FINGER,
    })
}

/// kT/q in V at a temperature in °C.
pub fn thermal_voltage(temp: i64) -> f64 {
    const BOLTZMANN_OVER_CHARGE: f64 = 8.617_333e-5;
    BOLTZMANN_OVER_CHARGE * (temp as f64 + 273.15)
}

/// The device sized at every corner that the tables hold.
pub fn size_everywhere(tables: &Tables, request: &Request) -> Result<Vec<Device>> {
    let corners = tables.corners(request.mos);
    if corners.is_empty() {
        return Err(Error::Parameter(format!("the tables hold no {}", request.mos.short_name())));
    }
    corners.iter().map(|corner| size(tables, request, corner)).collect()
}

/// The corners that bind a device drawn once for all of them.
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    /// The most fingers that any corner needs, and the first corner that needs them.
    pub fingers: (u32, Corner),
    /// The least saturation margin, and the first corner where it occurs.
    pub margin:  (f64, Corner),
}

pub fn worst(devices: &[Device], vds: i64) -> Option<Worst> {
    let first = devices.first()?;
    let mut fingers = (first.fingers, first.corner.clone());
    let mut margin = (first.margin(vds), first.corner.clone());
    for device in &devices[1..] {
        if device.fingers > fingers.0 {
            fingers = (device.fingers, device.corner.clone());
        }
        if device.margin(vds) < margin.0 {
            margin = (device.margin(vds), device.corner.clone());
        }
    }
    Some(Worst { fingers, margin })
}
