// ------------------------------------------------------------------------------
// netlist/mod.rs           Subcircuits, device cards and the SPICE writer
// ------------------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::Path;

use crate::error::{Error, Result};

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
    let sign = if nanometres < 0 { "-" } else { "" };
    let magnitude = nanometres.unsigned_abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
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
        let mut out = String::new();
        let _ = writeln!(out, ".subckt {} {}", self.name, self.ports.join(" "));
        for device in &self.devices {
            let _ = writeln!(out, "{}", device.line());
        }
        for resistor in &self.resistors {
            let _ = writeln!(out, "{}", resistor.line());
        }
        for capacitor in &self.capacitors {
            let _ = writeln!(out, "{}", capacitor.line());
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
    let top = subckts.last().map(|s| s.name.as_str()).unwrap_or("");
    let mut out = format!("* {top}\n* Written by the trillage netlister from the catalogue.\n\n");
    for subckt in subckts {
        out.push_str(&subckt.text());
        out.push('\n');
    }
    out
}

pub fn write(subckts: &[Subckt], path: &Path) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(path, spice(subckts)).map_err(|e| Error::Io(format!("cannot write {}: {e}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::microns;

    #[test]
    fn microns_trim_zeros() {
        assert_eq!(microns(500), "0.5");
        assert_eq!(microns(4000), "4");
        assert_eq!(microns(1250), "1.25");
        assert_eq!(microns(5), "0.005");
        assert_eq!(microns(-150), "-0.15");
    }
}
