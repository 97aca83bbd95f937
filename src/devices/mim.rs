// ------------------------------------------------------------------------------
// devices/mim.rs           cap_mim_m3_1 unit capacitor
// ------------------------------------------------------------------------------
//
// The capm top plate sits on a met3 bottom plate and is reached from met4
// through a full array of via3. The bottom plate reaches past the capm on
// its lower side as a tab, the only place where via2 may land, because no
// via2 may lie under or near the capm.

use std::rc::Rc;

use crate::devices::contacts;
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::layout::Cell;
use crate::netlist::{microns, CapacitorCard};
use crate::tech::*;

pub const MIM_MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

/// Depth of the tab below the capm: via2 spacing to capm, one via2 and the
/// met3 enclosure of it.
pub const TAB_DEPTH: i64 = CAPM_8_VIA2_SPACING + VIA2_1A_SIZE + M3_4_VIA2_ENCLOSURE;

/// Width and length of the capm top plate.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct MimParams {
    pub width:  i64,
    pub length: i64,
}

impl MimParams {
    pub fn check(&self) -> Result<()> {
        on_grid("MIM width", self.width)?;
        on_grid("MIM length", self.length)?;
        at_least("MIM width", self.width, CAPM_1_WIDTH, "capm.1")?;
        at_least("MIM length", self.length, CAPM_1_WIDTH, "capm.1")
    }

    pub fn cell_name(&self) -> String {
        let tidy = |nm: i64| microns(nm).replace('.', "p");
        format!("mim_m3_w{}_l{}", tidy(self.width), tidy(self.length))
    }
}

/// A drawn unit and the places of its plates.
#[derive(Debug, Clone)]
pub struct MimUnit {
    pub params: MimParams,
    pub cell:   Rc<Cell>,
    pub capm:   Rect,
    /// The met3 bottom plate, tab included.
    pub plate:  Rect,
    /// The band of the tab in which via2 and via3 may land.
    pub tab:    Rect,
    /// The met4 over the via3 array of the top plate.
    pub top:    Rect,
}

impl MimUnit {
    pub fn card(&self, name: &str, top: &str, bottom: &str, multiplier: u32) -> CapacitorCard {
        CapacitorCard {
            name:       name.to_string(),
            model:      MIM_MODEL.to_string(),
            top:        top.to_string(),
            bottom:     bottom.to_string(),
            width:      self.params.width,
            length:     self.params.length,
            multiplier,
        }
    }
}

// ==== Generator ===============================================================

pub fn mim(params: MimParams) -> Result<MimUnit> {
    params.check()?;
    let mut cell = Cell::new(params.cell_name());

    let capm = Rect::new(0, 0, params.width, params.length);
    let plate = Rect::new(
        -CAPM_3_M3_ENCLOSURE,
        -TAB_DEPTH,
        params.width + CAPM_3_M3_ENCLOSURE,
        params.length + CAPM_3_M3_ENCLOSURE,
    );
    let tab = Rect::new(
        plate.x0 + M3_4_VIA2_ENCLOSURE.max(VIA3_5_M3_ENCLOSURE_DIRECTIONAL),
        -CAPM_8_VIA2_SPACING - VIA2_1A_SIZE,
        plate.x1 - M3_4_VIA2_ENCLOSURE.max(VIA3_5_M3_ENCLOSURE_DIRECTIONAL),
        -CAPM_8_VIA2_SPACING,
    );
    cell.add(CAPM, capm);
    cell.add(MET3, plate);

    // Top plate contacts
    let vias = contacts::fill(capm.expand(-CAPM_4_VIA3_ENCLOSURE), VIA3_1_SIZE, VIA3_2_SPACING);
    let top = contacts::extent(&vias)
        .ok_or_else(|| Error::Parameter(format!("no via3 fits a {:?} MIM", params)))?
        .expand(M4_3_VIA3_ENCLOSURE);
    cell.add_all(VIA3, vias);
    cell.add(MET4, top);

    Ok(MimUnit { params, cell: Rc::new(cell), capm, plate, tab, top })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tab_keeps_via2_clear_of_the_capm() {
        let unit = mim(MimParams { width: 4000, length: 4000 }).unwrap();
        assert_eq!(unit.capm.y0 - unit.tab.y1, CAPM_8_VIA2_SPACING);
        assert_eq!(unit.tab.y0 - unit.plate.y0, M3_4_VIA2_ENCLOSURE);
        assert!(unit.capm.expand(-CAPM_4_VIA3_ENCLOSURE).contains(&unit.top.expand(-M4_3_VIA3_ENCLOSURE)));
    }
}
