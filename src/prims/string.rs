// ------------------------------------------------------------------------------
// prims/string.rs          Resistor string with dummy segments
// ------------------------------------------------------------------------------
//
// Segments stand side by side and are joined in a serpentine, tap k joining
// segment k and k + 1 at the top for odd k and at the bottom for even k.
// Every strap is the same met1 bar across two neighbouring heads, so every
// tap carries the same wiring. The implant and markers are drawn once over
// the whole row, since separate markers would break their spacing rules.

use std::rc::Rc;

use crate::devices::resistor::{res_xhigh_po, Resistor};
use crate::error::{Error, Result};
use crate::geom::{Rect, Transform};
use crate::layout::{Cell, Part};
use crate::netlist::ResistorCard;
use crate::tech::*;

/// Poly space between neighbouring segments.
pub const SEGMENT_SPACING: i64 = POLY_9_RESISTOR_SPACING;

/// Segments in series, their body length and the dummies at each end.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct StringParams {
    pub segments: usize,
    pub length:   i64,
    pub dummies:  usize,
}

/// A drawn string. Node 0 is the lower end, node n the upper end, and the
/// nodes between are the taps.
#[derive(Debug, Clone)]
pub struct ResistorString {
    pub params:  StringParams,
    pub cell:    Rc<Cell>,
    pub segment: Resistor,
    /// The met1 of each node, lowest node first.
    pub nodes:   Vec<Rect>,
    /// The met1 head pads of the dummies, to be tied to the body.
    pub dummies: Vec<(Rect, bool)>,
    /// The poly of every segment, dummies included.
    pub poly:    Rect,
}

impl ResistorString {
    /// Cards for the segments and the dummies. Node names run from the
    /// lower end to the upper end.
    pub fn cards(&self, nodes: &[&str], body: &str) -> Result<Vec<ResistorCard>> {
        if nodes.len() != self.params.segments + 1 {
            return Err(Error::Parameter(format!(
                "a string of {} segments has {} nodes, and was given {}",
                self.params.segments,
                self.params.segments + 1,
                nodes.len()
            )));
        }
        let mut cards = Vec::new();
        for k in 0..self.params.segments {
            cards.push(self.segment.card(&format!("R{}", k + 1), nodes[k], nodes[k + 1], body));
        }
        for k in 0..2 * self.params.dummies {
            cards.push(self.segment.card(&format!("RD{}", k + 1), body, body, body));
        }
        Ok(cards)
    }
}

/// The card of the j-th segment from the left: R1 and on for the active
/// segments, and RD1 and on for the dummies, the left ones first.
fn segment_name(params: StringParams, j: usize) -> String {
    let active = params.dummies..params.dummies + params.segments;
    if active.contains(&j) {
        format!("R{}", j - params.dummies + 1)
    } else if j < params.dummies {
        format!("RD{}", j + 1)
    } else {
        format!("RD{}", j - params.segments + 1)
    }
}

// ==== Generator ===============================================================

pub fn resistor_string(params: StringParams, name: &str) -> Result<ResistorString> {
    if params.segments == 0 {
        return Err(Error::Parameter(format!("a resistor string needs one segment at least, and was given {}", params.segments)));
    }
    let segment = res_xhigh_po(params.length)?;
    let pitch = segment.poly.width() + SEGMENT_SPACING;
    let mut cell = Cell::new(name);

    // Segments, dummies at both ends
    let count = params.segments + 2 * params.dummies;
    let mut heads = Vec::new();
    for j in 0..count {
        let transform = Transform::translate(j as i64 * pitch, 0);
        cell.place(segment.cell.clone(), transform);
        cell.mark(&segment_name(params, j), Part::Resistor, transform.rect(&segment.body));
        heads.push([transform.rect(&segment.heads[0]), transform.rect(&segment.heads[1])]);
    }
    let poly = Rect::new(
        segment.poly.x0,
        segment.poly.y0,
        (count as i64 - 1) * pitch + segment.poly.x1,
        segment.poly.y1,
    );

    // Serpentine straps
    let active = &heads[params.dummies..params.dummies + params.segments];
    let mut nodes = vec![active[0][0]];
    for k in 1..params.segments {
        let end = if k % 2 == 1 { 1 } else { 0 };
        let strap = active[k - 1][end].union(&active[k][end]);
        cell.add(MET1, strap);
        nodes.push(strap);
    }
    let last = if params.segments % 2 == 1 { 1 } else { 0 };
    nodes.push(active[params.segments - 1][last]);

    let mut dummies = Vec::new();
    for (j, pads) in heads.iter().enumerate() {
        if j < params.dummies || j >= params.dummies + params.segments {
            let left = j < params.dummies;
            dummies.extend(pads.iter().map(|pad| (*pad, left)));
        }
    }

    // One implant and marker cover for the row
    let urpm = poly.expand(RPM_3_POLY_RESISTOR_ENCLOSURE);
    let widen = grid_up((URPM_1A_WIDTH - urpm.width()).max(0) / 2);
    cell.add(URPM, urpm.expand_xy(widen, 0));
    cell.add(PSDM, poly.expand(RPM_4_PSDM_ENCLOSURE));
    cell.add(NPC, poly.expand(RPM_5_NPC_ENCLOSURE));

    Ok(ResistorString { params, cell: Rc::new(cell), segment, nodes, dummies, poly })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn serpentine_ends_where_the_count_says() {
        let params = StringParams { segments: 8, length: 4000, dummies: 1 };
        let string = resistor_string(params, "string").unwrap();
        assert_eq!(string.nodes.len(), 9);
        assert_eq!(string.nodes[0].y1, string.nodes[8].y1);
        assert!(string.nodes[1].y0 > string.nodes[2].y1);
        assert_eq!(string.dummies.len(), 4);
    }
}
