// ------------------------------------------------------------------------------
// catalogue.rs             Every named cell that the build writes
// ------------------------------------------------------------------------------

use std::rc::Rc;

use crate::check::rings::Stated;
use crate::devices::contacts::VIA_PAD;
use crate::devices::mim::MimParams;
use crate::devices::mos::{mos, MosParams, MosType};
use crate::devices::pnp::pnp;
use crate::error::{Error, Result};
use crate::geom::{Rect, Transform};
use crate::layout::{Cell, Part};
use crate::netlist::Subckt;
use crate::prims::array::{within_array_range, ArrayDevice, MosArray};
use crate::prims::mim_array::{mim_array, MimArrayParams};
use crate::prims::pocket::deep_nwell_pocket;
use crate::prims::ring::{guard_ring, inner_box, RingKind};
use crate::prims::string::{resistor_string, StringParams};
use crate::route::{risers, route_row, via_stack};
use crate::tech::{Layer, LI1, MET1, MET2, MET4, POLY_9_RESISTOR_SPACING, PSDM, VIA, VIA_1A_SIZE};
use crate::tile::stack;

/// A catalogue cell: one value gives both its layout and its netlist.
pub trait Generator {
    fn name(&self) -> &str;
    fn layout(&self) -> Result<Cell>;
    fn netlist(&self) -> Result<Vec<Subckt>>;

    /// The tap rings that the ring check proves, nested or side by side,
    /// each with the netlist instances that it guards.
    fn rings(&self) -> Result<Vec<Stated>>;
}

/// The instance names of a cell's netlist, in card order.
fn instances(subckts: &[Subckt]) -> Vec<String> {
    let mut names = Vec::new();
    for subckt in subckts {
        names.extend(subckt.devices.iter().map(|card| card.name.clone()));
        names.extend(subckt.resistors.iter().map(|card| card.name.clone()));
        names.extend(subckt.capacitors.iter().map(|card| card.name.clone()));
        names.extend(subckt.bipolars.iter().map(|card| card.name.clone()));
    }
    names
}

/// One guard ring round every instance of a cell.
fn guard_ring_round(generator: &dyn Generator, kind: RingKind) -> Result<Vec<Stated>> {
    Ok(vec![Stated::new("guard", kind, &instances(&generator.netlist()?))])
}

// ==== MOS unit in its ring ====================================================

/// One finger device inside its guard ring, ports D, G, S and B.
#[derive(Debug, Clone)]
pub struct MosUnit {
    pub name:   String,
    pub device: MosParams,
    pub ring:   RingKind,
}

pub const MOS_UNIT_PORTS: [&str; 4] = ["D", "G", "S", "B"];

/// The instance name of the unit's one device.
pub const MOS_UNIT_DEVICE: &str = "M1";

impl MosUnit {
    /// The unit takes the sizes of the array generator's range only.
    fn device(&self) -> Result<crate::devices::mos::MosDevice> {
        within_array_range(self.device).map_err(|error| Error::Parameter(format!("{}: {error}", self.name)))?;
        mos(self.device)
    }
}

impl Generator for MosUnit {
    fn name(&self) -> &str {
        &self.name
    }

    fn layout(&self) -> Result<Cell> {
        let device = self.device()?;
        let extent = device
            .cell
            .bbox()
            .ok_or_else(|| Error::Parameter(format!("{} draws nothing", device.cell.name)))?;
        let ring = guard_ring(self.ring, inner_box(extent))?;

        let mut top = Cell::new(self.name.clone());
        top.place(device.cell.clone(), Transform::default());
        top.place(ring.cell.clone(), Transform::default());
        top.add_pin("D", MET1, device.drain);
        top.add_pin("G", MET1, device.gate);
        top.add_pin("S", MET1, device.source);
        top.add_pin("B", MET1, ring.segments[0]);
        for channel in &device.channels {
            top.mark(MOS_UNIT_DEVICE, Part::Channel, *channel);
        }
        Ok(at_origin(top))
    }

    fn netlist(&self) -> Result<Vec<Subckt>> {
        let device = self.device()?;
        let mut subckt = Subckt::new(self.name.clone(), &MOS_UNIT_PORTS);
        subckt.devices.push(device.card(MOS_UNIT_DEVICE, "D", "G", "S", "B"));
        Ok(vec![subckt])
    }

    fn rings(&self) -> Result<Vec<Stated>> {
        guard_ring_round(self, self.ring)
    }
}

// ==== MOS array in its ring ==================================================

/// What surrounds an array: a guard ring, or a deep n-well pocket whose
/// n-well ring is the named net.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Enclosure {
    Ring(RingKind),
    Pocket { well: String },
}

/// A pattern-driven array inside its guard ring or pocket. Trunk nets are
/// pinned on the top row's trunk, a shared source on its bus and each of
/// several sources on its trunk, the body on its ring and a pocket's n-well
/// on the outer ring.
#[derive(Debug, Clone)]
pub struct ArrayCell {
    pub name:      String,
    pub ports:     Vec<String>,
    pub array:     MosArray,
    pub enclosure: Enclosure,
}

impl Generator for ArrayCell {
    fn name(&self) -> &str {
        &self.name
    }

    fn layout(&self) -> Result<Cell> {
        let array = &self.array;
        let shared_source = array.shared_source();
        let mut nets = array.trunk_nets();
        if shared_source.is_none() {
            nets.extend(array.source_nets());
        }
        let rows = array.pattern.rows().len();

        // Rows, routed and stacked
        let mut routed = Vec::new();
        for row in 0..rows {
            let devices = array.draw_row(row, &format!("{}_row{}", self.name, row + 1))?;
            routed.push(route_row(devices, &array.row_trunk_nets(row), &array.row_source_nets(row)));
        }
        let placements = stack(&routed.iter().map(|r| r.reach).collect::<Vec<_>>());

        let mut top = Cell::new(self.name.clone());
        let mut trunks = Vec::new();
        let mut buses = Vec::new();
        let mut body = Vec::new();
        for (row, transform) in routed.into_iter().zip(&placements) {
            for (net, r) in row.trunks.iter().chain(&row.source_trunks) {
                trunks.push((net.clone(), transform.rect(r)));
            }
            buses.extend(row.bus.iter().map(|r| transform.rect(r)));
            body.extend(row.body.iter().map(|r| transform.rect(r)));
            top.place(Rc::new(row.cell), *transform);
        }
        let mut content = top.bbox().ok_or_else(|| Error::Parameter(format!("{} draws nothing", self.name)))?;
        if rows > 1 {
            content = risers(&mut top, &trunks, &nets, content);
        }

        // Ring or pocket
        let inner = inner_box(content);
        let (ring, well) = match &self.enclosure {
            Enclosure::Ring(kind) => {
                let ring = guard_ring(*kind, inner)?;
                top.place(ring.cell.clone(), Transform::default());
                (ring, None)
            }
            Enclosure::Pocket { well } => {
                let pocket = deep_nwell_pocket(inner)?;
                top.place(pocket.cell.clone(), Transform::default());
                (pocket.body, Some((well.clone(), pocket.well.segments[0])))
            }
        };

        // Dummy diffusion tied to the ring in li1
        let middle = (inner.x0 + inner.x1) / 2;
        for li in &body {
            let tie = if li.x0 < middle {
                Rect::new(inner.x0, li.y0, li.x1, li.y1)
            } else {
                Rect::new(li.x0, li.y0, inner.x1, li.y1)
            };
            top.add(LI1, tie);
        }

        // Source bus to the ring where the source is the body
        if shared_source.as_ref() == Some(&array.body) {
            let bus = buses[0];
            if rows == 1 {
                top.add(MET1, Rect::new(bus.x0, inner.y0, bus.x1, bus.y0));
            } else {
                let [_, _, left, right] = ring.segments;
                let ends = [
                    (left, Rect::new(bus.x0, bus.y0, bus.x0 + VIA_PAD, bus.y1)),
                    (right, Rect::new(bus.x1 - VIA_PAD, bus.y0, bus.x1, bus.y1)),
                ];
                for (side, end) in ends {
                    let bar = Rect::new(side.x0, bus.y0, side.x1, bus.y1).union(&end);
                    top.add(MET2, bar);
                    via_stack(&mut top, side, bar);
                    via_stack(&mut top, end, bar);
                }
            }
        }

        // Pins in port order
        let mut pins: Vec<(String, Layer, Rect)> = Vec::new();
        for net in &nets {
            let highest = trunks.iter().filter(|(n, _)| n == net).map(|(_, r)| *r).max_by_key(|r| r.y0);
            if let Some(rect) = highest {
                pins.push((net.clone(), MET2, rect));
            }
        }
        if let (Some(source), Some(bus)) = (&shared_source, buses.last()) {
            if *source != array.body {
                pins.push((source.clone(), MET1, *bus));
            }
        }
        pins.push((array.body.clone(), MET1, ring.segments[0]));
        if let Some((net, segment)) = well {
            pins.push((net, MET1, segment));
        }
        for port in &self.ports {
            let (name, metal, rect) = pins
                .iter()
                .find(|(net, _, _)| net == port)
                .ok_or_else(|| Error::Parameter(format!("{} has no pin for its port {port}", self.name)))?;
            top.add_pin(name, *metal, *rect);
        }
        if top.pins.len() != pins.len() {
            return Err(Error::Parameter(format!("{} has pins that are not among its ports", self.name)));
        }
        Ok(at_origin(top))
    }

    fn netlist(&self) -> Result<Vec<Subckt>> {
        let ports: Vec<&str> = self.ports.iter().map(String::as_str).collect();
        let mut subckt = Subckt::new(self.name.clone(), &ports);
        subckt.devices = self.array.cards();
        Ok(vec![subckt])
    }

    fn rings(&self) -> Result<Vec<Stated>> {
        match self.enclosure {
            Enclosure::Ring(kind) => guard_ring_round(self, kind),
            Enclosure::Pocket { .. } => {
                let devices = instances(&self.netlist()?);
                Ok(vec![
                    Stated::new("pocket body", RingKind::PTap, &devices),
                    Stated::new("pocket well", RingKind::NWell, &devices),
                ])
            }
        }
    }
}

// ==== Resistor string in its ring =============================================

/// A resistor string inside a p-tap ring. Ports are the upper end, the taps
/// from the lower end up, the lower end and the ring.
#[derive(Debug, Clone)]
pub struct StringCell {
    pub name:   String,
    pub string: StringParams,
}

impl StringCell {
    /// Node names from the lower end up: BOT, T1 and on, TOP.
    fn nodes(&self) -> Vec<String> {
        let mut nodes = vec!["BOT".to_string()];
        nodes.extend((1..self.string.segments).map(|k| format!("T{k}")));
        nodes.push("TOP".to_string());
        nodes
    }

    fn ports(&self) -> Vec<String> {
        let mut ports = vec!["TOP".to_string()];
        ports.extend((1..self.string.segments).map(|k| format!("T{k}")));
        ports.push("BOT".to_string());
        ports.push("B".to_string());
        ports
    }
}

impl Generator for StringCell {
    fn name(&self) -> &str {
        &self.name
    }

    fn layout(&self) -> Result<Cell> {
        let string = resistor_string(self.string, &format!("{}_row", self.name))?;
        let content = string
            .cell
            .bbox()
            .ok_or_else(|| Error::Parameter(format!("{} draws nothing", self.name)))?;

        // The tap keeps the poly resistor spacing from the poly.
        let inner = inner_box(content).union(&string.poly.expand(POLY_9_RESISTOR_SPACING));
        let ring = guard_ring(RingKind::PTap, inner)?;

        let mut top = Cell::new(self.name.clone());
        top.place(string.cell.clone(), Transform::default());
        top.place(ring.cell.clone(), Transform::default());

        // One p implant up to the ring, which the string and the tap share
        top.add(PSDM, inner);

        // Dummy heads to the ring
        for (pad, left) in &string.dummies {
            let tie = if *left {
                Rect::new(inner.x0, pad.y0, pad.x1, pad.y1)
            } else {
                Rect::new(pad.x0, pad.y0, inner.x1, pad.y1)
            };
            top.add(MET1, tie);
        }

        // Pins in port order
        let nodes = self.nodes();
        for port in self.ports() {
            match nodes.iter().position(|node| *node == port) {
                Some(k) => top.add_pin(&port, MET1, string.nodes[k]),
                None => top.add_pin(&port, MET1, ring.segments[0]),
            }
        }
        Ok(at_origin(top))
    }

    fn netlist(&self) -> Result<Vec<Subckt>> {
        let string = resistor_string(self.string, &format!("{}_row", self.name))?;
        let ports = self.ports();
        let ports: Vec<&str> = ports.iter().map(String::as_str).collect();
        let nodes = self.nodes();
        let nodes: Vec<&str> = nodes.iter().map(String::as_str).collect();
        let mut subckt = Subckt::new(self.name.clone(), &ports);
        subckt.resistors = string.cards(&nodes, "B")?;
        Ok(vec![subckt])
    }

    fn rings(&self) -> Result<Vec<Stated>> {
        guard_ring_round(self, RingKind::PTap)
    }
}

// ==== MIM array in its ring ===================================================

/// A MIM array inside a p-tap ring. Ports are the common top plate, one
/// bottom-plate net per group in bus order, and the ring, which the dummy
/// units' plates also tie to.
#[derive(Debug, Clone)]
pub struct MimArrayCell {
    pub name:  String,
    pub array: MimArrayParams,
}

impl MimArrayCell {
    fn ports(&self) -> Vec<String> {
        let mut ports = vec!["TOP".to_string()];
        ports.extend(self.array.groups.iter().map(|(_, net)| net.clone()));
        ports.push("B".to_string());
        ports
    }
}

impl Generator for MimArrayCell {
    fn name(&self) -> &str {
        &self.name
    }

    fn layout(&self) -> Result<Cell> {
        let array = mim_array(self.array.clone(), &format!("{}_units", self.name))?;
        let content = array
            .cell
            .bbox()
            .ok_or_else(|| Error::Parameter(format!("{} draws nothing", self.name)))?;
        let ring = guard_ring(RingKind::PTap, inner_box(content))?;

        let mut top = Cell::new(self.name.clone());
        top.place(array.cell.clone(), Transform::default());
        top.place(ring.cell.clone(), Transform::default());

        // Body tracks onto the ring at both ends
        let [bottom, upper, _, _] = ring.segments;
        for track in &array.body_tracks {
            top.add(MET2, Rect::new(track.x0, bottom.y0, track.x1, upper.y1));
            for segment in [bottom, upper] {
                let center = Rect::new(track.x0, segment.y0, track.x1, segment.y1).center();
                let via = Rect::new(
                    center.x - VIA_1A_SIZE / 2,
                    center.y - VIA_1A_SIZE / 2,
                    center.x + VIA_1A_SIZE / 2,
                    center.y + VIA_1A_SIZE / 2,
                );
                top.add(VIA, via);
            }
        }

        // Pins in port order
        top.add_pin("TOP", MET4, array.top);
        for (net, bus) in &array.buses {
            top.add_pin(net, MET1, *bus);
        }
        top.add_pin("B", MET1, bottom);
        if top.pins.iter().map(|p| p.name.clone()).collect::<Vec<_>>() != self.ports() {
            return Err(Error::Parameter(format!("{} pins do not follow its ports", self.name)));
        }
        Ok(at_origin(top))
    }

    fn netlist(&self) -> Result<Vec<Subckt>> {
        let array = mim_array(self.array.clone(), &format!("{}_units", self.name))?;
        let ports = self.ports();
        let ports: Vec<&str> = ports.iter().map(String::as_str).collect();
        let mut subckt = Subckt::new(self.name.clone(), &ports);
        subckt.capacitors = array.cards("TOP", "B");
        Ok(vec![subckt])
    }

    fn rings(&self) -> Result<Vec<Stated>> {
        guard_ring_round(self, RingKind::PTap)
    }
}

// ==== PNP unit ================================================================

/// One vertical pnp inside its base ring and its collector ring, ports C, B
/// and E in the kit model's order.
#[derive(Debug, Clone)]
pub struct PnpCell {
    pub name: String,
}

pub const PNP_PORTS: [&str; 3] = ["C", "B", "E"];

/// The instance name of the cell's one pnp.
pub const PNP_DEVICE: &str = "Q1";

impl Generator for PnpCell {
    fn name(&self) -> &str {
        &self.name
    }

    fn layout(&self) -> Result<Cell> {
        let device = pnp()?;
        let mut top = Cell::new(self.name.clone());
        top.place(device.cell.clone(), Transform::default());
        top.add_pin("C", MET1, device.collector.segments[0]);
        top.add_pin("B", MET1, device.base.segments[0]);
        top.add_pin("E", MET1, device.pad);
        top.mark(PNP_DEVICE, Part::Diffusion, device.emitter);
        Ok(at_origin(top))
    }

    fn netlist(&self) -> Result<Vec<Subckt>> {
        let device = pnp()?;
        let mut subckt = Subckt::new(self.name.clone(), &PNP_PORTS);
        subckt.bipolars.push(device.card(PNP_DEVICE, "C", "B", "E"));
        Ok(vec![subckt])
    }

    /// The base ring and the collector ring, nested around the emitter.
    fn rings(&self) -> Result<Vec<Stated>> {
        let device = [PNP_DEVICE.to_string()];
        Ok(vec![Stated::new("base", RingKind::NWell, &device), Stated::new("collector", RingKind::PTap, &device)])
    }
}

/// The same cell moved so that its lower-left corner lies at the origin, as
/// its LEF abstract places it.
fn at_origin(cell: Cell) -> Cell {
    let Some(extent) = cell.bbox() else { return cell };
    let (dx, dy) = (-extent.x0, -extent.y0);
    let mut moved = Cell::new(cell.name.clone());
    for (layer, rect) in &cell.shapes {
        moved.add(*layer, rect.translate(dx, dy));
    }
    for instance in &cell.instances {
        let offset = instance.transform.offset;
        let transform = Transform::new(instance.transform.orientation, offset.x + dx, offset.y + dy);
        moved.place(instance.cell.clone(), transform);
    }
    for pin in &cell.pins {
        moved.pins.push(crate::layout::Pin { rect: pin.rect.translate(dx, dy), ..pin.clone() });
    }
    for label in &cell.labels {
        let at = crate::geom::Point::new(label.at.x + dx, label.at.y + dy);
        moved.labels.push(crate::layout::Label { at, ..label.clone() });
    }
    for mark in &cell.marks {
        moved.marks.push(crate::layout::Mark { rect: mark.rect.translate(dx, dy), ..mark.clone() });
    }
    moved
}

// ==== The catalogue ===========================================================

/// One device of an array: name and pattern letter, size, drain, gate and source.
#[allow(clippy::too_many_arguments)]
fn device(
    letter: char,
    kind: MosType,
    width: i64,
    length: i64,
    fingers: u32,
    drain: &str,
    gate: &str,
    source: &str,
) -> ArrayDevice {
    ArrayDevice {
        name:   letter.to_string(),
        letter,
        params: MosParams { kind, width, length, fingers },
        drain:  drain.to_string(),
        gate:   gate.to_string(),
        source: source.to_string(),
    }
}

fn array_cell(
    name: &str,
    ports: &[&str],
    devices: Vec<ArrayDevice>,
    pattern: &str,
    body: &str,
    enclosure: Enclosure,
) -> ArrayCell {
    let array = MosArray::new(devices, pattern, body)
        .unwrap_or_else(|error| panic!("catalogue cell {name} is not legal: {error}"));
    ArrayCell { name: name.to_string(), ports: ports.iter().map(|p| p.to_string()).collect(), array, enclosure }
}

/// The two sides of the pair, with or without a pocket.
fn pair_devices() -> Vec<ArrayDevice> {
    vec![
        device('A', MosType::Nfet, 2000, 1000, 8, "DA", "GA", "S"),
        device('B', MosType::Nfet, 2000, 1000, 8, "DB", "GB", "S"),
    ]
}

/// Two cascodes on one gate, each on its own source, as the folded cascode's
/// M5, M6 and M7, M8 are.
fn cascode_devices(kind: MosType, width: i64) -> Vec<ArrayDevice> {
    vec![
        device('A', kind, width, 500, 4, "DA", "G", "SA"),
        device('B', kind, width, 500, 4, "DB", "G", "SB"),
    ]
}

pub fn catalogue() -> Vec<Rc<dyn Generator>> {
    use MosType::{Nfet, Pfet};
    vec![
        Rc::new(MosUnit {
            name:   "nmos_unit".to_string(),
            device: MosParams { kind: MosType::Nfet, width: 1000, length: 500, fingers: 4 },
            ring:   RingKind::PTap,
        }),
        Rc::new(MosUnit {
            name:   "pmos_unit".to_string(),
            device: MosParams { kind: MosType::Pfet, width: 2000, length: 500, fingers: 4 },
            ring:   RingKind::NWell,
        }),
        Rc::new(array_cell(
            "nmos_interdigitated",
            &["DA", "DB", "GA", "GB", "S", "B"],
            vec![
                device('A', Nfet, 2000, 1000, 4, "DA", "GA", "S"),
                device('B', Nfet, 2000, 1000, 4, "DB", "GB", "S"),
            ],
            "ABBAABBA",
            "B",
            Enclosure::Ring(RingKind::PTap),
        )),
        Rc::new(array_cell(
            "pmos_common_centroid",
            &["DA", "DB", "GA", "GB", "S", "B"],
            vec![
                device('A', Pfet, 2000, 1000, 4, "DA", "GA", "S"),
                device('B', Pfet, 2000, 1000, 4, "DB", "GB", "S"),
            ],
            "ABBA/BAAB",
            "B",
            Enclosure::Ring(RingKind::NWell),
        )),
        Rc::new(array_cell(
            "nmirror",
            &["IN", "OUT", "VSS"],
            vec![
                device('A', Nfet, 2000, 1000, 2, "IN", "IN", "VSS"),
                device('B', Nfet, 2000, 1000, 8, "OUT", "IN", "VSS"),
            ],
            "BBBBAABBBB",
            "VSS",
            Enclosure::Ring(RingKind::PTap),
        )),
        Rc::new(array_cell(
            "pmirror",
            &["IN", "OUT", "VDD"],
            vec![
                device('A', Pfet, 4000, 1000, 4, "IN", "IN", "VDD"),
                device('B', Pfet, 4000, 1000, 4, "OUT", "IN", "VDD"),
            ],
            "ABBA/BAAB",
            "VDD",
            Enclosure::Ring(RingKind::NWell),
        )),
        Rc::new(array_cell(
            "ndiffpair",
            &["DA", "DB", "GA", "GB", "S", "B"],
            pair_devices(),
            "ABBAABBA/BAABBAAB",
            "B",
            Enclosure::Ring(RingKind::PTap),
        )),
        Rc::new(array_cell(
            "ndiffpair_dnw",
            &["DA", "DB", "GA", "GB", "S", "B", "NW"],
            pair_devices(),
            "ABBAABBA/BAABBAAB",
            "B",
            Enclosure::Pocket { well: "NW".to_string() },
        )),
        Rc::new(array_cell(
            "ncascode_pair",
            &["DA", "DB", "G", "SA", "SB", "B"],
            cascode_devices(Nfet, 2000),
            "AABB/BBAA",
            "B",
            Enclosure::Ring(RingKind::PTap),
        )),
        Rc::new(array_cell(
            "pcascode_pair",
            &["DA", "DB", "G", "SA", "SB", "B"],
            cascode_devices(Pfet, 4000),
            "AABB/BBAA",
            "B",
            Enclosure::Ring(RingKind::NWell),
        )),
        Rc::new(StringCell {
            name:   "rstring".to_string(),
            string: StringParams { segments: 8, length: 4000, dummies: 1 },
        }),
        Rc::new(PnpCell { name: "pnp_unit".to_string() }),
        Rc::new(MimArrayCell {
            name:  "mim_array".to_string(),
            array: MimArrayParams {
                unit:    MimParams { width: 4000, length: 4000 },
                map:     "4884/8128/82T8/4884".to_string(),
                groups:  [('1', "G1"), ('2', "G2"), ('4', "G4"), ('8', "G8"), ('T', "GT")]
                    .iter()
                    .map(|(letter, net)| (*letter, net.to_string()))
                    .collect(),
                dummies: 1,
            },
        }),
    ]
}

pub fn find(name: &str) -> Option<Rc<dyn Generator>> {
    catalogue().into_iter().find(|cell| cell.name() == name)
}
