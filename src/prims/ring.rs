// ------------------------------------------------------------------------------
// prims/ring.rs            P-tap and n-well guard rings
// ------------------------------------------------------------------------------
//
// A ring is four tap segments around an inner box, contacted all round and
// covered with li1 and met1 of the same width. The n-well guard ring also
// draws the n-well over its inside; a bare tap ring draws no well.

use std::rc::Rc;

use crate::devices::contacts;
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::layout::Cell;
use crate::netlist::microns;
use crate::tech::*;

/// Tap width that gives a contact the directional tap enclosure on both sides.
pub const RING_WIDTH: i64 = LICON_1_SIZE + 2 * LICON_7_TAP_ENCLOSURE_DIRECTIONAL;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum RingKind {
    /// p+ tap in the substrate.
    PTap,
    /// n+ tap, in the n-well that the guard ring or the pocket draws.
    NWell,
}

impl RingKind {
    fn implant(&self) -> Layer {
        match self {
            RingKind::PTap => PSDM,
            RingKind::NWell => NSDM,
        }
    }

    fn short_name(&self) -> &'static str {
        match self {
            RingKind::PTap => "ptap_ring",
            RingKind::NWell => "ntap_ring",
        }
    }
}

#[derive(Debug, Clone)]
pub struct Ring {
    pub kind:     RingKind,
    pub cell:     Rc<Cell>,
    pub inner:    Rect,
    pub outer:    Rect,
    pub segments: [Rect; 4],
}

/// Space between a device's outermost shape and the ring, so that implants of
/// opposite type meet at most and li1 and met1 keep their spacing.
pub fn clearance() -> i64 {
    LI_3_SPACING.max(M1_2_SPACING).max(PSD_5B_TAP_ENCLOSURE).max(NSD_5B_TAP_ENCLOSURE)
}

/// The on-grid inner box of a ring that clears a drawn extent.
pub fn inner_box(extent: Rect) -> Rect {
    let margin = clearance();
    Rect::new(
        grid_down(extent.x0 - margin),
        grid_down(extent.y0 - margin),
        grid_up(extent.x1 + margin),
        grid_up(extent.y1 + margin),
    )
}

/// The four sides of a band between two nested boxes: bottom, top, left and
/// right, the lower and upper sides spanning the full width.
pub fn band(outer: Rect, inner: Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

// ==== Generators ==============================================================

/// A guard ring: the tap ring, and for an n-tap ring the n-well over it and
/// its inside.
pub fn guard_ring(kind: RingKind, inner: Rect) -> Result<Ring> {
    let ring = tap_ring(kind, inner)?;
    if kind == RingKind::NWell {
        let mut cell = (*ring.cell).clone();
        cell.name = cell.name.replacen("ntap_ring", "nwell_ring", 1);
        cell.add(NWELL, ring.outer.expand(DIFFTAP_10_NWELL_ENCLOSURE_NTAP));
        return Ok(Ring { cell: Rc::new(cell), ..ring });
    }
    Ok(ring)
}

/// The tap segments with their implant, contacts, li1 and met1, and no well.
pub fn tap_ring(kind: RingKind, inner: Rect) -> Result<Ring> {
    for value in [inner.x0, inner.y0, inner.x1, inner.y1] {
        on_grid("ring inner edge", value)?;
    }
    if inner.is_empty() {
        return Err(Error::Parameter(format!("ring around an empty box {inner:?}")));
    }
    let name = format!(
        "{}_{}x{}",
        kind.short_name(),
        microns(inner.width()).replace('.', "p"),
        microns(inner.height()).replace('.', "p")
    );
    let mut cell = Cell::new(name);
    let w = RING_WIDTH;
    let outer = inner.expand(w);

    let segments = band(outer, inner);
    let [bottom, top, left, right] = segments;

    for segment in segments {
        cell.add(TAP, segment);
        cell.add(kind.implant(), segment.expand(NSD_5B_TAP_ENCLOSURE.max(PSD_5B_TAP_ENCLOSURE)));
        cell.add(LI1, segment);
        cell.add(MET1, segment);
    }

    // Cuts keep the directional enclosure along the ring at its corners.
    let end = LICON_7_TAP_ENCLOSURE_DIRECTIONAL;
    for (segment, along_x) in [(bottom, true), (top, true), (left, false), (right, false)] {
        let area = if along_x { segment.expand_xy(-end, 0) } else { segment.expand_xy(0, -end) };
        let across = |enclosure: i64| {
            if along_x { area.expand_xy(0, -enclosure) } else { area.expand_xy(-enclosure, 0) }
        };
        let licons = contacts::fill(across(LICON_7_TAP_ENCLOSURE_DIRECTIONAL), LICON_1_SIZE, LICON_2_SPACING);
        let mcons = contacts::fill(across(M1_5_MCON_ENCLOSURE_DIRECTIONAL), CT_1_SIZE, CT_2_SPACING);
        if licons.is_empty() || mcons.is_empty() {
            return Err(Error::Parameter(format!("a ring side of {segment:?} holds no contact")));
        }
        cell.add_all(LICON1, licons);
        cell.add_all(MCON, mcons);
    }

    Ok(Ring { kind, cell: Rc::new(cell), inner, outer, segments })
}
