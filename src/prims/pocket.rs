// ------------------------------------------------------------------------------
// prims/pocket.rs          Deep n-well pocket with its two rings
// ------------------------------------------------------------------------------

use std::rc::Rc;

use crate::error::Result;
use crate::geom::Rect;
use crate::layout::Cell;
use crate::netlist::microns;
use crate::prims::ring::{band, tap_ring, Ring, RingKind};
use crate::tech::*;

#[derive(Debug, Clone)]
pub struct Pocket {
    pub cell:   Rc<Cell>,
    /// The p-tap ring of the pocket's body.
    pub body:   Ring,
    /// The n-tap ring in the n-well on the deep n-well's edge.
    pub well:   Ring,
    pub dnwell: Rect,
}

// ==== Generator ===============================================================

/// A pocket whose body ring has the given inner box.
pub fn deep_nwell_pocket(inner: Rect) -> Result<Pocket> {
    let body = tap_ring(RingKind::PTap, inner)?;

    // N-well ring, from the p-tap spacing outwards
    let hole = body.outer.expand(DIFFTAP_11_NWELL_SPACING_PTAP);
    let well = tap_ring(RingKind::NWell, hole.expand(DIFFTAP_10_NWELL_ENCLOSURE_NTAP))?;
    let dnwell = hole.expand(NWELL_6_DNWELL_ENCLOSURE_NWELL);
    let nwell = dnwell.expand(NWELL_5A_NWELL_ENCLOSURE_DNWELL);

    let name = format!(
        "dnw_pocket_{}x{}",
        microns(inner.width()).replace('.', "p"),
        microns(inner.height()).replace('.', "p")
    );
    let mut cell = Cell::new(name);
    cell.place(body.cell.clone(), Default::default());
    cell.place(well.cell.clone(), Default::default());
    cell.add(DNWELL, dnwell);
    cell.add_all(NWELL, band(nwell, hole));

    Ok(Pocket { cell: Rc::new(cell), body, well, dnwell })
}
