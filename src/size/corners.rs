// ------------------------------------------------------------------------------
// size/corners.rs          Amplifier corners and the kit's passives
// ------------------------------------------------------------------------------
//
// The poly resistor and the MIM capacitor follow the kit's equations for
// res_xhigh_po_0p69 and cap_mim_m3_1, with the body temperature coefficient
// that ngspice drops applied here (finding R12). The resistor's voltage and
// substrate terms are left out, as they move it by well under 1 % at the
// volts across these resistors.

use std::path::Path;

use crate::error::{Error, Result};
use crate::size::tables::Corner;

/// A passive corner of the kit.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Level {
    Low,
    Typical,
    High,
}

/// One corner of the amplifier's specification.
#[derive(Debug, Clone, PartialEq)]
pub struct OpampCorner {
    pub name:    String,
    pub process: String,
    pub temp:    i64,
    pub vdd:     f64,
    pub res:     Level,
    pub cap:     Level,
}

impl OpampCorner {
    /// The corner of the gm/ID tables.
    pub fn devices(&self) -> Corner {
        Corner { process: self.process.clone(), temp: self.temp }
    }

    pub fn kelvin(&self) -> f64 {
        self.temp as f64 + 273.15
    }

    pub fn typical() -> OpampCorner {
        OpampCorner {
            name:    "tt".to_string(),
            process: "tt".to_string(),
            temp:    27,
            vdd:     1.8,
            res:     Level::Typical,
            cap:     Level::Typical,
        }
    }
}

// ==== Corners of the specification ============================================

fn level(value: Option<&toml::Value>, key: &str, corner: &str, file: &str) -> Result<Level> {
    match value.map(|value| value.as_str()) {
        None => Ok(Level::Typical),
        Some(Some("low")) => Ok(Level::Low),
        Some(Some("high")) => Ok(Level::High),
        Some(other) => Err(Error::Parameter(format!("{file}: corner {corner} has {key} = {other:?}, not low or high"))),
    }
}

/// The [[corner]] entries of a limits file, in its order.
pub fn read_corners(path: &Path) -> Result<Vec<OpampCorner>> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| Error::Io(format!("cannot read {file}: {error}")))?;
    let table: toml::Table = text.parse().map_err(|error| Error::Parameter(format!("{file}: {error}")))?;
    let entries = table
        .get("corner")
        .and_then(|value| value.as_array())
        .ok_or_else(|| Error::Parameter(format!("{file} holds no [[corner]]")))?;

    let mut corners = Vec::new();
    for entry in entries {
        let field = |key: &str| entry.get(key).ok_or_else(|| Error::Parameter(format!("{file}: a corner has no {key}")));
        let name = field("name")?.as_str().unwrap_or_default().to_string();
        let process = field("process")?.as_str().unwrap_or_default().to_string();
        let temp = field("temp")?
            .as_integer()
            .ok_or_else(|| Error::Parameter(format!("{file}: corner {name} has no whole temperature")))?;
        let vdd = field("vdd")?
            .as_float()
            .ok_or_else(|| Error::Parameter(format!("{file}: corner {name} has no vdd in volts")))?;
        if name.is_empty() || process.is_empty() {
            return Err(Error::Parameter(format!("{file}: a corner has an empty name or process")));
        }
        let res = level(entry.get("res"), "res", &name, &file)?;
        let cap = level(entry.get("cap"), "cap", &name, &file)?;
        corners.push(OpampCorner { name, process, temp, vdd, res, cap });
    }
    if !corners.iter().any(|corner| corner.name == "tt") {
        return Err(Error::Parameter(format!("{file} holds no corner named tt")));
    }
    Ok(corners)
}

// ==== Resistor ================================================================

/// Drawn width of the kit's res_xhigh_po_0p69, in um.
pub const RESISTOR_WIDTH: f64 = 0.69;

const BODY_SHEET:        f64 = 2000.0;
const BODY_SHEET_STEP:   f64 = 300.0;
const HEAD_STEP:         f64 = 0.125;
const BODY_TC2:          f64 = 2.7e-6;
const HEAD_TC1:          f64 = -4.3e-4;
const HEAD_TC2:          f64 = -1.3e-5;
const REFERENCE_CELSIUS: f64 = 25.0;

/// Sheet resistance of the body in ohm per square at a resistor corner.
pub fn sheet(res: Level) -> f64 {
    match res {
        Level::Low => BODY_SHEET - BODY_SHEET_STEP,
        Level::Typical => BODY_SHEET,
        Level::High => BODY_SHEET + BODY_SHEET_STEP,
    }
}

/// The kit's body coefficient, which depends on the sheet resistance.
pub fn body_tc1(res: Level) -> f64 {
    -1.47e-3 - 5e-7 * sheet(res)
}

/// Resistance in ohm of one res_xhigh_po_0p69 of a drawn length in nm.
pub fn resistance(length: i64, res: Level, temp: i64) -> f64 {
    let weff = RESISTOR_WIDTH - 0.056;
    let leff = length as f64 / 1000.0 - 0.0592;
    let dt = temp as f64 - REFERENCE_CELSIUS;
    let head_scale = match res {
        Level::Low => 1.0 - HEAD_STEP,
        Level::Typical => 1.0,
        Level::High => 1.0 + HEAD_STEP,
    };
    let head = 188.2 / (weff + 1.41) * head_scale * (1.0 + HEAD_TC1 * dt + HEAD_TC2 * dt * dt);
    let body = sheet(res) * leff / weff * (1.0 + body_tc1(res) * dt + BODY_TC2 * dt * dt);
    2.0 * head + body
}

/// The shortest drawn length on the 5 nm grid whose typical resistance at
/// 27 C reaches a value.
pub fn resistor_length(ohms: f64) -> i64 {
    let per_nm = resistance(2_000_000, Level::Typical, 27) - resistance(1_000_000, Level::Typical, 27);
    let start = resistance(1_000_000, Level::Typical, 27);
    let estimate = 1_000_000.0 + (ohms - start) / per_nm * 1_000_000.0;
    let mut length = ((estimate / 5.0).floor() as i64 * 5).max(5);
    while resistance(length, Level::Typical, 27) < ohms {
        length += 5;
    }
    length
}

// ==== MIM capacitor ===========================================================

/// Capacitance in F of a square cap_mim_m3_1 of a side in nm.
pub fn mim(side: i64, cap: Level) -> f64 {
    let (area, bias) = match cap {
        Level::Low => (1.78e-15, 0.055),
        Level::Typical => (2.0e-15, 0.15),
        Level::High => (2.23e-15, 0.245),
    };
    let side = side as f64 / 1000.0 + bias;
    area * side * side
}

/// The side on the 5 nm grid nearest a typical capacitance.
pub fn mim_side(farads: f64) -> i64 {
    let side = (farads / 2.0e-15).sqrt() - 0.15;
    ((side * 1000.0 / 5.0).round() as i64 * 5).max(5)
}

// ==== Bias scaling ============================================================

/// The beta multiplier's current at a corner over its value at tt, 27 C: the
/// absolute temperature over the resistance, both relative to tt.
pub fn bias_scale(length: i64, corner: &OpampCorner) -> f64 {
    let typical = OpampCorner::typical();
    let temperature = corner.kelvin() / typical.kelvin();
    let resistor = resistance(length, corner.res, corner.temp) / resistance(length, typical.res, typical.temp);
    temperature / resistor
}
