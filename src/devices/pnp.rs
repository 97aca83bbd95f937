// ------------------------------------------------------------------------------
// devices/pnp.rs           Vertical pnp_05v5 with its two rings
// ------------------------------------------------------------------------------
//
// The emitter is a square of p+ diffusion in an n-well, which is the base.
// An n-tap ring inside the well contacts the base, and a p-tap ring outside
// it contacts the substrate, which is the collector. Magic recognises the
// device where the pnp marker covers the n-well, and names it by the
// emitter's area.

use std::rc::Rc;

use crate::devices::contacts;
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::layout::Cell;
use crate::netlist::BipolarCard;
use crate::prims::ring::{guard_ring, tap_ring, Ring, RingKind};
use crate::tech::*;

pub const PNP_MODEL: &str = "sky130_fd_pr__pnp_05v5_W0p68L0p68";

/// The emitter side that the model's name fixes.
pub const EMITTER_SIDE: i64 = 680;

/// A drawn pnp and the metal of its three terminals.
#[derive(Debug, Clone)]
pub struct Pnp {
    pub cell:      Rc<Cell>,
    pub emitter:   Rect,
    /// The met1 pad over the emitter's contacts.
    pub pad:       Rect,
    pub base:      Ring,
    pub collector: Ring,
}

impl Pnp {
    pub fn card(&self, name: &str, collector: &str, base: &str, emitter: &str) -> BipolarCard {
        BipolarCard {
            name:       name.to_string(),
            model:      PNP_MODEL.to_string(),
            collector:  collector.to_string(),
            base:       base.to_string(),
            emitter:    emitter.to_string(),
            multiplier: 1,
        }
    }
}

// ==== Generator ===============================================================

/// One pnp centred on the origin.
pub fn pnp() -> Result<Pnp> {
    let half = EMITTER_SIDE / 2;
    let emitter = Rect::new(-half, -half, half, half);
    let mut cell = Cell::new("pnp_05v5_w0p68_l0p68");

    // Emitter with its contacts
    cell.add(DIFF, emitter);
    cell.add(PSDM, emitter.expand(PSD_5A_DIFF_ENCLOSURE));
    let licons = contacts::fill(emitter.expand(-LICON_5C_DIFF_ENCLOSURE_DIRECTIONAL), LICON_1_SIZE, LICON_2_SPACING);
    let licon_extent = contacts::extent(&licons)
        .ok_or_else(|| Error::Parameter("no licon fits the pnp emitter".to_string()))?;
    let li = licon_extent.expand(LI_5_LICON_ENCLOSURE_DIRECTIONAL);
    let mcons = contacts::fill(li, CT_1_SIZE, CT_2_SPACING);
    let mcon_extent = contacts::extent(&mcons)
        .ok_or_else(|| Error::Parameter("no mcon fits the pnp emitter".to_string()))?;
    let pad = mcon_extent.expand_xy(M1_4_MCON_ENCLOSURE, M1_5_MCON_ENCLOSURE_DIRECTIONAL);
    cell.add_all(LICON1, licons);
    cell.add(LI1, li);
    cell.add_all(MCON, mcons);
    cell.add(MET1, pad);

    // The base tap keeps difftap.3 from the emitter. Its implant then stays
    // clear of the emitter's.
    let base = guard_ring(RingKind::NWell, emitter.expand(DIFFTAP_3_SPACING))?;
    let well = base.outer.expand(DIFFTAP_10_NWELL_ENCLOSURE_NTAP);

    // Collector tap at the p-tap spacing from the well
    let collector = tap_ring(RingKind::PTap, well.expand(DIFFTAP_11_NWELL_SPACING_PTAP))?;

    cell.place(base.cell.clone(), Default::default());
    cell.place(collector.cell.clone(), Default::default());
    cell.add(PNPID, collector.outer);

    Ok(Pnp { cell: Rc::new(cell), emitter, pad, base, collector })
}
