// ------------------------------------------------------------------------------
// catalogue.rs             Every named cell that the build writes
// ------------------------------------------------------------------------------

use std::rc::Rc;

use crate::devices::mos::{mos, MosParams, MosType};
use crate::error::{Error, Result};
use crate::geom::{Rect, Transform};
use crate::layout::Cell;
use crate::netlist::Subckt;
use crate::prims::ring::{clearance, guard_ring, RingKind};
use crate::tech::{grid_up, MET1};

/// A catalogue cell: one value gives both its layout and its netlist.
pub trait Generator {
    fn name(&self) -> &str;
    fn layout(&self) -> Result<Cell>;
    fn netlist(&self) -> Result<Vec<Subckt>>;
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

impl Generator for MosUnit {
    fn name(&self) -> &str {
        &self.name
    }

    fn layout(&self) -> Result<Cell> {
        let device = mos(self.device)?;
        let extent = device
            .cell
            .bbox()
            .ok_or_else(|| Error::Parameter(format!("{} draws nothing", device.cell.name)))?;
        let margin = clearance();
        let inner = Rect::new(
            -grid_up(-(extent.x0 - margin)),
            -grid_up(-(extent.y0 - margin)),
            grid_up(extent.x1 + margin),
            grid_up(extent.y1 + margin),
        );
        let ring = guard_ring(self.ring, inner)?;

        let mut top = Cell::new(self.name.clone());
        top.place(device.cell.clone(), Transform::default());
        top.place(ring.cell.clone(), Transform::default());
        top.add_pin("D", MET1, device.drain);
        top.add_pin("G", MET1, device.gate);
        top.add_pin("S", MET1, device.source);
        top.add_pin("B", MET1, ring.segments[0]);
        Ok(at_origin(top))
    }

    fn netlist(&self) -> Result<Vec<Subckt>> {
        let device = mos(self.device)?;
        let mut subckt = Subckt::new(self.name.clone(), &MOS_UNIT_PORTS);
        subckt.devices.push(device.card("M1", "D", "G", "S", "B"));
        Ok(vec![subckt])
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
    moved
}

// ==== The catalogue ===========================================================

pub fn catalogue() -> Vec<Rc<dyn Generator>> {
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
    ]
}

pub fn find(name: &str) -> Option<Rc<dyn Generator>> {
    catalogue().into_iter().find(|cell| cell.name() == name)
}
