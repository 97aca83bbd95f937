// ------------------------------------------------------------------------------
// netlist/mod.rs           Subcircuits, device cards and the SPICE writer
// ------------------------------------------------------------------------------

pub mod opamp;

use std::fmt::Write as _;
use std::path::Path;

use crate::error::{Error, Result};

/// The written form of a card. The LVS form is that of the kit's LVS
/// netlists, and the simulation form that of its xschem symbols' format,
/// which adds the diffusion areas and perimeters and the mismatch's mult.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Form {
    Lvs,
    Simulation,
}

impl Form {
    pub fn name(&self) -> &'static str {
        match self {
            Form::Lvs        => "lvs",
            Form::Simulation => "simulation",
        }
    }
}

/// A kit MOS device instance: drain, gate, source, body.
#[derive(Debug, Clone, PartialEq)]
pub struct MosCard {
    pub name:       String,
    pub model:      String,
    pub drain:      String,
    pub gate:       String,
    pub source:     String,
    pub body:       String,
    pub width:      i64,
    pub length:     i64,
    pub fingers:    u32,
    pub multiplier: u32,
}

/// A kit resistor instance: its two ends and the terminal under its body.
#[derive(Debug, Clone, PartialEq)]
pub struct ResistorCard {
    pub name:   String,
    pub model:  String,
    pub plus:   String,
    pub minus:  String,
    pub body:   String,
    pub length: i64,
}

/// A kit MIM capacitor instance, top plate first.
#[derive(Debug, Clone, PartialEq)]
pub struct CapacitorCard {
    pub name:       String,
    pub model:      String,
    pub top:        String,
    pub bottom:     String,
    pub width:      i64,
    pub length:     i64,
    pub multiplier: u32,
}

/// A kit bipolar instance, in the model's order of collector, base, emitter.
#[derive(Debug, Clone, PartialEq)]
pub struct BipolarCard {
    pub name:       String,
    pub model:      String,
    pub collector:  String,
    pub base:       String,
    pub emitter:    String,
    pub multiplier: u32,
}

/// An instance of another subcircuit.
#[derive(Debug, Clone, PartialEq)]
pub struct SubcktInstance {
    pub name:        String,
    pub subckt:      String,
    pub connections: Vec<String>,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Subckt {
    pub name:       String,
    pub ports:      Vec<String>,
    pub devices:    Vec<MosCard>,
    pub resistors:  Vec<ResistorCard>,
    pub capacitors: Vec<CapacitorCard>,
    pub bipolars:   Vec<BipolarCard>,
    pub instances:  Vec<SubcktInstance>,
}

/// Nanometres as a micron figure with no trailing zeros.
pub fn microns(nanometres: i64) -> String {
    decimal(nanometres, 3)
}

/// Square nanometres as a square-micron figure with no trailing zeros.
fn square_microns(square_nanometres: i64) -> String {
    decimal(square_nanometres, 6)
}

/// A whole count of 10^-places units as a decimal with no trailing zeros.
fn decimal(value: i64, places: u32) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let scale = 10u64.pow(places);
    let magnitude = value.unsigned_abs();
    let (whole, fraction) = (magnitude / scale, magnitude % scale);
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:0width$}", width = places as usize);
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

/// A positive figure to six significant digits with no trailing zeros.
fn significant(value: f64) -> String {
    let places = (5 - value.log10().floor() as i32).max(0) as usize;
    let text = format!("{value:.places$}");
    match text.contains('.') {
        true => text.trim_end_matches('0').trim_end_matches('.').to_string(),
        false => text,
    }
}

impl MosCard {
    /// The card in the form that the kit's LVS netlists use; W is the total width.
    pub fn line(&self) -> String {
        format!(
            "X{} {} {} {} {} {} L={} W={} nf={} m={}",
            self.name,
            self.drain,
            self.gate,
            self.source,
            self.body,
            self.model,
            microns(self.length),
            microns(self.width),
            self.fingers,
            self.multiplier
        )
    }

    /// The card in the given form. The simulation form's diffusion areas,
    /// perimeters and squares are those of the kit's xschem symbol, with
    /// 0.29 um of diffusion beside each finger. It gives mult as well as m,
    /// because the kit divides the mismatch by sqrt(l*w*mult), and with m
    /// alone the m devices would share the mismatch of one.
    pub fn line_in(&self, form: Form) -> String {
        if form == Form::Lvs {
            return self.line();
        }
        let fingers = self.fingers as i64;
        let finger = self.width / fingers;
        let drains = (fingers + 1) / 2;
        let sources = (fingers + 2) / 2;
        let diffusion = 290;
        let squares = diffusion as f64 / self.width as f64;
        format!(
            "X{} {} {} {} {} {} L={} W={} nf={} ad={} as={} pd={} ps={} nrd={} nrs={} sa=0 sb=0 sd=0 mult={} m={}",
            self.name,
            self.drain,
            self.gate,
            self.source,
            self.body,
            self.model,
            microns(self.length),
            microns(self.width),
            self.fingers,
            square_microns(drains * finger * diffusion),
            square_microns(sources * finger * diffusion),
            microns(2 * drains * (finger + diffusion)),
            microns(2 * sources * (finger + diffusion)),
            significant(squares),
            significant(squares),
            self.multiplier,
            self.multiplier
        )
    }
}

impl ResistorCard {
    /// The card in the form of the kit's xschem symbol, which the model's
    /// wrapper reads as l in microns.
    pub fn line(&self) -> String {
        format!(
            "X{} {} {} {} {} L={} mult=1 m=1",
            self.name,
            self.plus,
            self.minus,
            self.body,
            self.model,
            microns(self.length)
        )
    }

    /// The kit's symbol has one form for LVS and simulation.
    pub fn line_in(&self, _form: Form) -> String {
        self.line()
    }
}

impl CapacitorCard {
    pub fn line(&self) -> String {
        format!(
            "X{} {} {} {} W={} L={} m={}",
            self.name,
            self.top,
            self.bottom,
            self.model,
            microns(self.width),
            microns(self.length),
            self.multiplier
        )
    }

    /// The card in the given form. The kit's simulation form repeats the
    /// multiplier as MF.
    pub fn line_in(&self, form: Form) -> String {
        match form {
            Form::Lvs => self.line(),
            Form::Simulation => format!(
                "X{} {} {} {} W={} L={} MF={} m={}",
                self.name,
                self.top,
                self.bottom,
                self.model,
                microns(self.width),
                microns(self.length),
                self.multiplier,
                self.multiplier
            ),
        }
    }
}

impl BipolarCard {
    pub fn line(&self) -> String {
        format!("X{} {} {} {} {} m={}", self.name, self.collector, self.base, self.emitter, self.model, self.multiplier)
    }
}

impl Subckt {
    pub fn new(name: impl Into<String>, ports: &[&str]) -> Self {
        Subckt { name: name.into(), ports: ports.iter().map(|p| p.to_string()).collect(), ..Default::default() }
    }

    pub fn text(&self) -> String {
        self.text_in(Form::Lvs)
    }

    pub fn text_in(&self, form: Form) -> String {
        let mut out = String::new();
        let _ = writeln!(out, ".subckt {} {}", self.name, self.ports.join(" "));
        for device in &self.devices {
            let _ = writeln!(out, "{}", device.line_in(form));
        }
        for resistor in &self.resistors {
            let _ = writeln!(out, "{}", resistor.line_in(form));
        }
        for capacitor in &self.capacitors {
            let _ = writeln!(out, "{}", capacitor.line_in(form));
        }
        for bipolar in &self.bipolars {
            let _ = writeln!(out, "{}", bipolar.line());
        }
        for instance in &self.instances {
            let _ = writeln!(out, "X{} {} {}", instance.name, instance.connections.join(" "), instance.subckt);
        }
        let _ = writeln!(out, ".ends {}", self.name);
        out
    }
}

/// A SPICE file of subcircuits, lowest first, with the top one last.
pub fn spice(subckts: &[Subckt]) -> String {
    spice_in(subckts, Form::Lvs, "the catalogue")
}

/// The same in a given form, with the source of the sizes in its heading.
pub fn spice_in(subckts: &[Subckt], form: Form, source: &str) -> String {
    let top = subckts.last().map(|s| s.name.as_str()).unwrap_or("");
    let mut out = format!("* {top}\n* Written by the trillage netlister from {source}.\n\n");
    for subckt in subckts {
        out.push_str(&subckt.text_in(form));
        out.push('\n');
    }
    out
}

pub fn write(subckts: &[Subckt], path: &Path) -> Result<()> {
    write_text(&spice(subckts), path)
}

pub fn write_text(text: &str, path: &Path) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(path, text).map_err(|e| Error::Io(format!("cannot write {}: {e}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::{microns, significant, square_microns};

    #[test]
    fn microns_trim_zeros() {
        assert_eq!(microns(500), "0.5");
        assert_eq!(microns(4000), "4");
        assert_eq!(microns(1250), "1.25");
        assert_eq!(microns(5), "0.005");
        assert_eq!(microns(-150), "-0.15");
    }

    #[test]
    fn square_microns_trim_zeros() {
        assert_eq!(square_microns(580_000), "0.58");
        assert_eq!(square_microns(2_000_000), "2");
        assert_eq!(square_microns(121_800), "0.1218");
        assert_eq!(square_microns(35_801_950), "35.80195");
    }

    #[test]
    fn significant_keeps_six_digits() {
        assert_eq!(significant(0.145), "0.145");
        assert_eq!(significant(0.29 / 1.5), "0.193333");
        assert_eq!(significant(0.29 / 0.42), "0.690476");
        assert_eq!(significant(0.29 / 100.0), "0.0029");
        assert_eq!(significant(2.9), "2.9");
        assert_eq!(significant(123456.7), "123457");
    }
}
