// ------------------------------------------------------------------------------
// netlist/opamp.rs         Amplifier and bias subcircuits from a sizes file
// ------------------------------------------------------------------------------
//
// The sizes file gives every device of size/topology.rs its size, and the
// topology gives its nets. Each MOS device is one finger, repeated m times.
// Keys that the netlister does not read, as a device's gm_id, are ignored.

use std::path::Path;

use crate::devices::mim::{MimParams, MIM_MODEL};
use crate::devices::mos::{MosParams, MosType};
use crate::devices::resistor::{check_length, XHIGH_PO_MODEL};
use crate::error::{Error, Result};
use crate::netlist::{spice_in, CapacitorCard, Form, MosCard, ResistorCard, Subckt, SubcktInstance};
use crate::size::topology::{Block, PassiveRole, BIAS_INSTANCE, BIAS_PORTS, OPAMP_PORTS, PASSIVES, ROLES};

/// One MOS device: the width of its one finger, its length and m.
#[derive(Debug, Clone, PartialEq)]
pub struct MosSize {
    pub name:       String,
    pub mos:        MosType,
    pub width:      i64,
    pub length:     i64,
    pub multiplier: u32,
}

/// One res_xhigh_po_0p69 segment and the resistance that the sizing expects.
#[derive(Debug, Clone, PartialEq)]
pub struct ResistorSize {
    pub name:   String,
    pub length: i64,
    pub ohm:    f64,
}

/// One MIM capacitor and the capacitance that the sizing expects.
#[derive(Debug, Clone, PartialEq)]
pub struct CapacitorSize {
    pub name:   String,
    pub width:  i64,
    pub length: i64,
    pub pf:     f64,
}

/// A read sizes file, with its devices in the order of the topology.
#[derive(Debug, Clone, PartialEq)]
pub struct Sizes {
    pub file:            String,
    pub bias_current_ua: f64,
    pub bias_ratio:      f64,
    pub devices:         Vec<MosSize>,
    pub resistors:       Vec<ResistorSize>,
    pub capacitors:      Vec<CapacitorSize>,
}

/// The capacitor is the passive without a body net.
fn is_capacitor(passive: &PassiveRole) -> bool {
    passive.nets[2].is_empty()
}

// ==== Reader ==================================================================

pub fn read(path: &Path) -> Result<Sizes> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path)
        .map_err(|error| Error::Io(format!("cannot read sizes file {file}: {error}")))?;
    parse(&text, &file)
}

/// One [[device]], [[resistor]] or [[capacitor]] entry and its name.
struct Entry<'a> {
    file:  &'a str,
    item:  String,
    table: &'a toml::Table,
}

impl Entry<'_> {
    fn refused(&self, what: String) -> Error {
        Error::Parameter(format!("{}: {} {what}", self.file, self.item))
    }

    fn positive(&self, key: &str) -> Result<f64> {
        let value = match self.table.get(key) {
            None => return Err(self.refused(format!("has no {key}"))),
            Some(toml::Value::Float(value)) => *value,
            Some(toml::Value::Integer(value)) => *value as f64,
            Some(other) => return Err(self.refused(format!("has {key} = {other}, which is not a number"))),
        };
        if !(value.is_finite() && value > 0.0) {
            return Err(self.refused(format!("has {key} = {value}, which is not a positive size")));
        }
        Ok(value)
    }

    /// A length in microns as whole nanometres.
    fn nanometres(&self, key: &str) -> Result<i64> {
        let microns = self.positive(key)?;
        let nanometres = (microns * 1000.0).round();
        if (microns * 1000.0 - nanometres).abs() > 1e-6 {
            return Err(self.refused(format!("has {key} = {microns}, which is not a whole number of nm")));
        }
        Ok(nanometres as i64)
    }

    fn count(&self, key: &str) -> Result<u32> {
        match self.table.get(key) {
            None => Err(self.refused(format!("has no {key}"))),
            Some(toml::Value::Integer(count)) if *count > 0 && *count <= u32::MAX as i64 => Ok(*count as u32),
            Some(other) => Err(self.refused(format!("has {key} = {other}, which is not a positive whole count"))),
        }
    }

    /// A size that breaks a rule of the kit, named with the entry.
    fn drawable(&self, check: Result<()>) -> Result<()> {
        check.map_err(|error| self.refused(format!("cannot be drawn: {error}")))
    }
}

/// The entries of one list of tables, each with its name.
fn entries<'a>(table: &'a toml::Table, list: &str, file: &'a str) -> Result<Vec<Entry<'a>>> {
    let Some(value) = table.get(list) else {
        return Ok(Vec::new());
    };
    let array =
        value.as_array().ok_or_else(|| Error::Parameter(format!("{file}: {list} is not a list of [[{list}]] tables")))?;
    let mut entries: Vec<Entry> = Vec::new();
    for (index, value) in array.iter().enumerate() {
        let table = value
            .as_table()
            .ok_or_else(|| Error::Parameter(format!("{file}: [[{list}]] entry {} is not a table", index + 1)))?;
        let name = table
            .get("name")
            .and_then(|name| name.as_str())
            .ok_or_else(|| Error::Parameter(format!("{file}: [[{list}]] entry {} has no name", index + 1)))?;
        let item = format!("{list} {name}");
        if entries.iter().any(|entry| entry.item == item) {
            return Err(Error::Parameter(format!("{file}: {item} is given twice")));
        }
        entries.push(Entry { file, item, table });
    }
    Ok(entries)
}

/// The entry of each name that the topology holds, in its order. An entry
/// that it does not hold is refused.
fn matched<'a>(
    mut entries: Vec<Entry<'a>>,
    names: &[&'static str],
    list: &str,
    file: &str,
) -> Result<Vec<(&'static str, Entry<'a>)>> {
    let item = |name: &str| format!("{list} {name}");
    if let Some(stranger) = entries.iter().find(|entry| !names.iter().any(|name| entry.item == item(name))) {
        return Err(Error::Parameter(format!("{file}: {} is not in the amplifier's topology", stranger.item)));
    }
    let mut ordered = Vec::new();
    for name in names {
        let position = entries
            .iter()
            .position(|entry| entry.item == item(name))
            .ok_or_else(|| Error::Parameter(format!("{file}: {} is missing", item(name))))?;
        ordered.push((*name, entries.remove(position)));
    }
    Ok(ordered)
}

pub fn parse(text: &str, file: &str) -> Result<Sizes> {
    let table = text
        .parse::<toml::Table>()
        .map_err(|error| Error::Parameter(format!("{file} is not TOML: {error}")))?;

    // Bias
    let bias = table
        .get("bias")
        .and_then(|bias| bias.as_table())
        .ok_or_else(|| Error::Parameter(format!("{file} has no [bias] table")))?;
    let bias = Entry { file, item: "[bias]".to_string(), table: bias };
    let bias_current_ua = bias.positive("current_ua")?;
    let bias_ratio = bias.positive("ratio")?;

    // MOS devices
    let names: Vec<&'static str> = ROLES.iter().map(|role| role.name).collect();
    let mut devices = Vec::new();
    for ((_, entry), role) in matched(entries(&table, "device", file)?, &names, "device", file)?.iter().zip(&ROLES) {
        let mos = match entry.table.get("type").and_then(|kind| kind.as_str()) {
            Some("nfet") => MosType::Nfet,
            Some("pfet") => MosType::Pfet,
            Some(other) => return Err(entry.refused(format!("has type {other:?}, which is neither nfet nor pfet"))),
            None => return Err(entry.refused("has no type".to_string())),
        };
        if mos != role.mos {
            return Err(entry.refused(format!(
                "is of type {}, where the topology has {}",
                mos.short_name(),
                role.mos.short_name()
            )));
        }
        let size = MosSize {
            name:       role.name.to_string(),
            mos,
            width:      entry.nanometres("width_um")?,
            length:     entry.nanometres("length_um")?,
            multiplier: entry.count("m")?,
        };
        entry.drawable(MosParams { kind: mos, width: size.width, length: size.length, fingers: 1 }.check())?;
        devices.push(size);
    }

    // Passives
    let resistor_names: Vec<&'static str> =
        PASSIVES.iter().filter(|passive| !is_capacitor(passive)).map(|passive| passive.name).collect();
    let mut resistors = Vec::new();
    for (name, entry) in matched(entries(&table, "resistor", file)?, &resistor_names, "resistor", file)? {
        let length = entry.nanometres("length_um")?;
        entry.drawable(check_length(length))?;
        resistors.push(ResistorSize { name: name.to_string(), length, ohm: entry.positive("ohm")? });
    }

    let capacitor_names: Vec<&'static str> =
        PASSIVES.iter().filter(|passive| is_capacitor(passive)).map(|passive| passive.name).collect();
    let mut capacitors = Vec::new();
    for (name, entry) in matched(entries(&table, "capacitor", file)?, &capacitor_names, "capacitor", file)? {
        let width = entry.nanometres("width_um")?;
        let length = entry.nanometres("length_um")?;
        entry.drawable(MimParams { width, length }.check())?;
        capacitors.push(CapacitorSize { name: name.to_string(), width, length, pf: entry.positive("pf")? });
    }

    Ok(Sizes { file: file.to_string(), bias_current_ua, bias_ratio, devices, resistors, capacitors })
}

// ==== Subcircuits =============================================================

/// The bias and the amplifier that holds it, lowest first.
pub fn subckts(sizes: &Sizes) -> Result<Vec<Subckt>> {
    let mut bias = Subckt::new("bias", &BIAS_PORTS);
    let mut opamp = Subckt::new("opamp", &OPAMP_PORTS);
    let missing = |name: &str| Error::Parameter(format!("the sizes of {} hold no {name}", sizes.file));

    // MOS devices
    for role in &ROLES {
        let size = sizes.devices.iter().find(|size| size.name == role.name).ok_or_else(|| missing(role.name))?;
        let card = MosCard {
            name:       role.name.to_string(),
            model:      role.mos.model().to_string(),
            drain:      role.drain.to_string(),
            gate:       role.gate.to_string(),
            source:     role.source.to_string(),
            body:       role.body.to_string(),
            width:      size.width,
            length:     size.length,
            fingers:    1,
            multiplier: size.multiplier,
        };
        match role.block {
            Block::Bias => bias.devices.push(card),
            Block::Opamp => opamp.devices.push(card),
        }
    }

    // Passives
    for passive in &PASSIVES {
        let holder = match passive.block {
            Block::Bias => &mut bias,
            Block::Opamp => &mut opamp,
        };
        if is_capacitor(passive) {
            let size =
                sizes.capacitors.iter().find(|size| size.name == passive.name).ok_or_else(|| missing(passive.name))?;
            holder.capacitors.push(CapacitorCard {
                name:       passive.name.to_string(),
                model:      MIM_MODEL.to_string(),
                top:        passive.nets[0].to_string(),
                bottom:     passive.nets[1].to_string(),
                width:      size.width,
                length:     size.length,
                multiplier: 1,
            });
        } else {
            let size =
                sizes.resistors.iter().find(|size| size.name == passive.name).ok_or_else(|| missing(passive.name))?;
            holder.resistors.push(ResistorCard {
                name:   passive.name.to_string(),
                model:  XHIGH_PO_MODEL.to_string(),
                plus:   passive.nets[0].to_string(),
                minus:  passive.nets[1].to_string(),
                body:   passive.nets[2].to_string(),
                length: size.length,
            });
        }
    }

    opamp.instances.push(SubcktInstance {
        name:        "bias".to_string(),
        subckt:      "bias".to_string(),
        connections: BIAS_INSTANCE.iter().map(|net| net.to_string()).collect(),
    });
    Ok(vec![bias, opamp])
}

/// The SPICE file of both subcircuits in one form.
pub fn spice(sizes: &Sizes, form: Form) -> Result<String> {
    Ok(spice_in(&subckts(sizes)?, form, &format!("{}, {} form", sizes.file, form.name())))
}
