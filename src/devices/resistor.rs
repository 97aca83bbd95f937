// ------------------------------------------------------------------------------
// devices/resistor.rs      res_xhigh_po_0p69 precision poly resistor
// ------------------------------------------------------------------------------
//
// The body runs vertically. The poly resistor marker covers it between the
// inner edges of the two contact slots, which is the length that Magic
// extracts and the kit's model reads as l. Each head holds one licon slot of
// 0.19 by 2.0 um under li1, a column of mcons and a met1 pad.

use std::rc::Rc;

use crate::devices::contacts;
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::layout::Cell;
use crate::netlist::{microns, ResistorCard};
use crate::tech::*;

pub const XHIGH_PO_MODEL: &str = "sky130_fd_pr__res_xhigh_po_0p69";

/// The drawn width of the 0p69 device, which Magic extracts between 0.68
/// and 0.70 um.
pub const XHIGH_PO_WIDTH: i64 = 690;

/// Poly beyond the marker at each end, the slot and the poly's directional
/// enclosure of it, which makes Magic's head as long as its rule asks.
pub const HEAD_EXTENSION: i64 = RESISTOR_HEAD_LENGTH - RESISTOR_HEAD_REACH;

/// The least marker length that leaves Magic a body of its least width.
/// The kit's device generator allows 0.5 um, which Magic's rules refuse.
pub const LEAST_LENGTH: i64 = P_POLY_1A_RESISTOR_WIDTH + 2 * RESISTOR_HEAD_REACH;

/// A drawn resistor and the places of its terminals.
#[derive(Debug, Clone)]
pub struct Resistor {
    pub length: i64,
    pub cell:   Rc<Cell>,
    /// The body under the resistor marker.
    pub body:   Rect,
    /// The whole poly, heads included.
    pub poly:   Rect,
    /// The met1 pads of the lower and the upper head.
    pub heads:  [Rect; 2],
}

impl Resistor {
    pub fn card(&self, name: &str, plus: &str, minus: &str, body: &str) -> ResistorCard {
        ResistorCard {
            name:   name.to_string(),
            model:  XHIGH_PO_MODEL.to_string(),
            plus:   plus.to_string(),
            minus:  minus.to_string(),
            body:   body.to_string(),
            length: self.length,
        }
    }
}

/// Refuse a body length that the kit cannot make, naming the rule.
pub fn check_length(length: i64) -> Result<()> {
    on_grid("resistor body length", length)?;
    at_least("resistor body length", length, LEAST_LENGTH, "P+ poly.1a")
}

// ==== Generator ===============================================================

pub fn res_xhigh_po(length: i64) -> Result<Resistor> {
    check_length(length)?;
    let width = XHIGH_PO_WIDTH;
    let mut cell = Cell::new(format!("res_xhigh_po_0p69_l{}", microns(length).replace('.', "p")));

    let body = Rect::new(0, 0, width, length);
    let poly = body.expand_xy(0, HEAD_EXTENSION);
    cell.add(POLY, poly);
    cell.add(POLYRES, body);

    // Heads
    let slot_x = grid_down((width - LICON_1B_RESISTOR_CONTACT_WIDTH) / 2);
    let slots = [
        Rect::sized(slot_x, -LICON_1C_RESISTOR_CONTACT_LENGTH, LICON_1B_RESISTOR_CONTACT_WIDTH, LICON_1C_RESISTOR_CONTACT_LENGTH),
        Rect::sized(slot_x, length, LICON_1B_RESISTOR_CONTACT_WIDTH, LICON_1C_RESISTOR_CONTACT_LENGTH),
    ];
    let mut heads = [Rect::new(0, 0, 0, 0); 2];
    for (slot, head) in slots.iter().zip(heads.iter_mut()) {
        let outward = if slot.y0 < 0 { (LI_5_LICON_ENCLOSURE_DIRECTIONAL, 0) } else { (0, LI_5_LICON_ENCLOSURE_DIRECTIONAL) };
        let li = Rect::new(
            slot.x0 - LI_5_LICON_ENCLOSURE_DIRECTIONAL,
            slot.y0 - outward.0,
            slot.x1 + LI_5_LICON_ENCLOSURE_DIRECTIONAL,
            slot.y1 + outward.1,
        );
        let column = Rect::new(li.center().x - CT_1_SIZE / 2, slot.y0, li.center().x + CT_1_SIZE / 2, slot.y1);
        let mcons = contacts::fill(column, CT_1_SIZE, CT_2_SPACING);
        let extent = contacts::extent(&mcons)
            .ok_or_else(|| Error::Parameter("no mcon fits a resistor head".to_string()))?;
        *head = extent.expand_xy(M1_4_MCON_ENCLOSURE, M1_5_MCON_ENCLOSURE_DIRECTIONAL);
        cell.add(LICON1, *slot);
        cell.add(LI1, li);
        cell.add_all(MCON, mcons);
        cell.add(MET1, *head);
    }

    // Implant and markers
    cell.add(PSDM, poly.expand(RPM_4_PSDM_ENCLOSURE));
    cell.add(NPC, poly.expand(RPM_5_NPC_ENCLOSURE));
    let urpm = poly.expand(RPM_3_POLY_RESISTOR_ENCLOSURE);
    let widen = grid_up((URPM_1A_WIDTH - urpm.width()).max(0) / 2);
    cell.add(URPM, urpm.expand_xy(widen, 0));

    Ok(Resistor { length, cell: Rc::new(cell), body, poly, heads })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn head_is_the_slot_and_its_enclosure() {
        assert_eq!(HEAD_EXTENSION, LICON_1C_RESISTOR_CONTACT_LENGTH + LICON_8A_POLY_ENCLOSURE_DIRECTIONAL);
    }

    #[test]
    fn marker_spans_the_inner_slot_edges() {
        let resistor = res_xhigh_po(4000).unwrap();
        let slots = resistor.cell.flat_on(LICON1);
        assert_eq!(slots.len(), 2);
        assert_eq!(slots[0].y1, resistor.body.y0);
        assert_eq!(slots[1].y0, resistor.body.y1);
    }
}
