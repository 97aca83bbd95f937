// ------------------------------------------------------------------------------
// sweep.rs                 Fixed parameter sets of the array generator
// ------------------------------------------------------------------------------
//
// Each line of a sweep file names a cell and gives one parameter set: the
// kind of cell, the device type, finger width and gate length in nm, the
// finger pattern, the enclosure and whether the devices share one source.
// Blank lines and lines from '#' on are ignored.

use std::path::Path;
use std::rc::Rc;

use crate::catalogue::{ArrayCell, Enclosure, Generator, MosUnit};
use crate::devices::mos::{MosParams, MosType};
use crate::error::{Error, Result};
use crate::prims::array::{ArrayDevice, MosArray};
use crate::prims::ring::RingKind;
use crate::records::records;

/// How the devices of a set are wired.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    /// Every device has its own drain and gate.
    Array,
    /// The first device in letter order is the diode, and the others mirror it.
    Mirror,
    /// Every device has its own drain, and all share one gate.
    Cascode,
    /// One device of the MOS finger generator in its guard ring, with as
    /// many fingers as the pattern has letters.
    Unit,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SweepCase {
    pub name:        String,
    pub kind:        Kind,
    pub mos:         MosType,
    pub width:       i64,
    pub length:      i64,
    pub pattern:     String,
    pub pocket:      bool,
    /// A source net per device, or one shared by all.
    pub own_sources: bool,
}

const COLUMNS: [&str; 8] = ["cell", "kind", "type", "width", "length", "pattern", "enclosure", "sources"];

// ==== Reader ==================================================================

pub fn read(path: &Path) -> Result<Vec<SweepCase>> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| Error::Io(format!("cannot read sweep file {}: {error}", path.display())))?;
    parse(&text, &path.display().to_string())
}

pub fn parse(text: &str, file: &str) -> Result<Vec<SweepCase>> {
    let mut cases: Vec<SweepCase> = Vec::new();
    for record in records(text, file, &COLUMNS)? {
        let at = |what: String| record.error(file, what);
        let fields = &record.fields;
        let number = |column: usize| {
            fields[column]
                .parse::<i64>()
                .map_err(|_| at(format!("{} {:?} is not a whole number of nm", COLUMNS[column], fields[column])))
        };
        let kind = match fields[1] {
            "array" => Kind::Array,
            "mirror" => Kind::Mirror,
            "cascode" => Kind::Cascode,
            "unit" => Kind::Unit,
            other => return Err(at(format!("kind {other:?} is none of array, mirror, cascode and unit"))),
        };
        let mos = match fields[2] {
            "nfet" => MosType::Nfet,
            "pfet" => MosType::Pfet,
            other => return Err(at(format!("type {other:?} is neither nfet nor pfet"))),
        };
        let pocket = match fields[6] {
            "ring" => false,
            "pocket" => true,
            other => return Err(at(format!("enclosure {other:?} is neither ring nor pocket"))),
        };
        let own_sources = match fields[7] {
            "one" => false,
            "each" => true,
            other => return Err(at(format!("sources {other:?} is neither one nor each"))),
        };
        let name = fields[0].to_string();
        if kind == Kind::Unit && (pocket || own_sources || fields[5].chars().any(|c| c != 'A')) {
            return Err(at(format!(
                "unit {name} takes a pattern of A alone, a ring and one source"
            )));
        }
        if cases.iter().any(|case| case.name == name) {
            return Err(at(format!("cell {name} is named twice")));
        }
        cases.push(SweepCase {
            name,
            kind,
            mos,
            width: number(3)?,
            length: number(4)?,
            pattern: fields[5].to_string(),
            pocket,
            own_sources,
        });
    }
    if cases.is_empty() {
        return Err(Error::Parameter(format!("{file} holds no parameter set")));
    }
    Ok(cases)
}

// ==== Cells ===================================================================

impl SweepCase {
    /// The device letters of the pattern in alphabetical order.
    fn letters(&self) -> Vec<char> {
        let mut letters: Vec<char> = self.pattern.chars().filter(|c| *c != '/').collect();
        letters.sort_unstable();
        letters.dedup();
        letters
    }

    /// The set drawn as a unit or as an array cell.
    pub fn generator(&self) -> Result<Rc<dyn Generator>> {
        if self.kind != Kind::Unit {
            return Ok(Rc::new(self.cell()?));
        }
        let ring = match self.mos {
            MosType::Nfet => RingKind::PTap,
            MosType::Pfet => RingKind::NWell,
        };
        let fingers = self.pattern.len() as u32;
        let device = MosParams { kind: self.mos, width: self.width, length: self.length, fingers };
        Ok(Rc::new(MosUnit { name: self.name.clone(), device, ring }))
    }

    /// The set drawn as an array cell in its ring or pocket, with the body B
    /// and a pocket's n-well NW.
    pub fn cell(&self) -> Result<ArrayCell> {
        if self.kind == Kind::Unit {
            return Err(Error::Parameter(format!("{} is a unit, not an array", self.name)));
        }
        if self.pocket && self.mos == MosType::Pfet {
            return Err(Error::Parameter(format!(
                "{}: a deep n-well pocket holds nfet arrays only",
                self.name
            )));
        }
        let letters = self.letters();
        let outputs = letters.len() - 1;
        let mut devices = Vec::new();
        for (index, &letter) in letters.iter().enumerate() {
            let (drain, gate) = match self.kind {
                Kind::Array => (format!("D{letter}"), format!("G{letter}")),
                Kind::Cascode => (format!("D{letter}"), "G".to_string()),
                Kind::Mirror if index == 0 => ("IN".to_string(), "IN".to_string()),
                Kind::Mirror if outputs == 1 => ("OUT".to_string(), "IN".to_string()),
                Kind::Mirror => (format!("OUT{letter}"), "IN".to_string()),
                Kind::Unit => unreachable!("a unit is no array"),
            };
            let source = match (self.own_sources, self.kind) {
                (true, _) => format!("S{letter}"),
                (false, Kind::Mirror) => "B".to_string(),
                (false, _) => "S".to_string(),
            };
            let fingers = self.pattern.chars().filter(|c| *c == letter).count() as u32;
            devices.push(ArrayDevice {
                name: letter.to_string(),
                letter,
                params: MosParams { kind: self.mos, width: self.width, length: self.length, fingers },
                drain,
                gate,
                source,
            });
        }

        // Ports: drains, gates and sources in device order, then the body
        let mut ports: Vec<String> = Vec::new();
        let drains = devices.iter().map(|d| &d.drain);
        let gates = devices.iter().map(|d| &d.gate);
        let sources = devices.iter().map(|d| &d.source);
        for net in drains.chain(gates).chain(sources) {
            if net != "B" && !ports.contains(net) {
                ports.push(net.clone());
            }
        }
        ports.push("B".to_string());
        let enclosure = match (self.pocket, self.mos) {
            (true, _) => {
                ports.push("NW".to_string());
                Enclosure::Pocket { well: "NW".to_string() }
            }
            (false, MosType::Nfet) => Enclosure::Ring(RingKind::PTap),
            (false, MosType::Pfet) => Enclosure::Ring(RingKind::NWell),
        };
        let array = MosArray::new(devices, &self.pattern, "B")
            .map_err(|error| Error::Parameter(format!("{}: {error}", self.name)))?;
        Ok(ArrayCell { name: self.name.clone(), ports, array, enclosure })
    }
}

// ==== Sign-off entries ========================================================

/// The [[cell]] entries of the sign-off configuration, one for each set of
/// a sweep file. The header names the command that wrote them.
pub fn configuration(cases: &[SweepCase], sweep_file: &str, config_file: &str) -> String {
    let name = Path::new(config_file).file_name().and_then(|name| name.to_str()).unwrap_or(config_file);
    let rule = format!("# {}", "-".repeat(78));
    let mut text = format!("{rule}\n# {name:<24} Generated by trillage sweep, do not edit\n{rule}\n");
    text.push_str(&format!(
        "# Written by the command below, which make sweep-config runs. Edit the\n\
         # sweep file and run it again.\n\
         #\n\
         #   trillage sweep {sweep_file} --config {config_file}\n\
         #\n\
         # The sets have no xschem golden, so LVS compares each with the\n\
         # netlister's output. No bench simulates them, so they are extracted\n\
         # with capacitance alone.\n"
    ));
    for case in cases {
        text.push_str(&format!(
            "\n[[cell]]\nname       = \"{}\"\nschematic  = \"build/netlister/{{cell}}.spice\"\nparasitics = \"c\"\n",
            case.name
        ));
    }
    text
}
