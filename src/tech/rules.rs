// ------------------------------------------------------------------------------
// tech/rules.rs            SkyWater periphery rule values
// ------------------------------------------------------------------------------

use crate::error::{Error, Result};

// ==== Grid ====================================================================

pub const X_1A_GRID: i64 = 5;

// ==== Diffusion and tap =======================================================

pub const DIFFTAP_1_WIDTH:                 i64 = 150;
pub const DIFFTAP_2_TRANSISTOR_WIDTH:      i64 = 420;
pub const DIFFTAP_3_SPACING:               i64 = 270;
pub const DIFFTAP_8_NWELL_ENCLOSURE_PDIFF: i64 = 180;
pub const DIFFTAP_9_NWELL_SPACING_NDIFF:   i64 = 340;
pub const DIFFTAP_10_NWELL_ENCLOSURE_NTAP: i64 = 180;
pub const DIFFTAP_11_NWELL_SPACING_PTAP:   i64 = 130;

// ==== Poly ====================================================================

pub const POLY_1A_WIDTH:         i64 = 150;
pub const POLY_2_SPACING:        i64 = 210;
pub const POLY_4_SPACING_DIFF:   i64 = 75;
pub const POLY_5_SPACING_TAP:    i64 = 55;
pub const POLY_7_DIFF_EXTENSION: i64 = 250;
pub const POLY_8_ENDCAP:         i64 = 130;

// ==== Local interconnect contact ==============================================

pub const LICON_1_SIZE:                        i64 = 170;
pub const LICON_2_SPACING:                     i64 = 170;
pub const LICON_5A_DIFF_ENCLOSURE:             i64 = 40;
pub const LICON_5C_DIFF_ENCLOSURE_DIRECTIONAL: i64 = 60;
pub const LICON_7_TAP_ENCLOSURE_DIRECTIONAL:   i64 = 120;
pub const LICON_8_POLY_ENCLOSURE:              i64 = 50;
pub const LICON_8A_POLY_ENCLOSURE_DIRECTIONAL: i64 = 80;
pub const LICON_9_POLY_CONTACT_SPACING_PDIFF:  i64 = 235;
pub const LICON_11_SPACING_GATE:               i64 = 55;
pub const LICON_13_NPC_SPACING_DIFF_CONTACT:   i64 = 90;
pub const LICON_14_POLY_CONTACT_SPACING_DIFF:  i64 = 190;
pub const LICON_15_NPC_ENCLOSURE:              i64 = 100;

// ==== Implants and wells ======================================================

pub const NPC_1_WIDTH:                     i64 = 270;
pub const NPC_2_SPACING:                   i64 = 270;
pub const NSD_1_WIDTH:                     i64 = 380;
pub const NSD_2_SPACING:                   i64 = 380;
pub const NSD_5A_DIFF_ENCLOSURE:           i64 = 125;
pub const NSD_5B_TAP_ENCLOSURE:            i64 = 125;
pub const PSD_1_WIDTH:                     i64 = 380;
pub const PSD_2_SPACING:                   i64 = 380;
pub const PSD_5A_DIFF_ENCLOSURE:           i64 = 125;
pub const PSD_5B_TAP_ENCLOSURE:            i64 = 125;
pub const NWELL_1_WIDTH:                   i64 = 840;
pub const NWELL_2A_SPACING:                i64 = 1270;
pub const NWELL_5A_NWELL_ENCLOSURE_DNWELL: i64 = 400;
pub const NWELL_6_DNWELL_ENCLOSURE_NWELL:  i64 = 1030;
pub const DNWELL_2_WIDTH:                  i64 = 3000;

// ==== Local interconnect ======================================================

pub const LI_1_WIDTH:                       i64 = 170;
pub const LI_3_SPACING:                     i64 = 170;
pub const LI_5_LICON_ENCLOSURE_DIRECTIONAL: i64 = 80;
pub const LI_6_AREA:                        i64 = 56_100;

// ==== Metal 1 and its contact =================================================

pub const CT_1_SIZE:                        i64 = 170;
pub const CT_2_SPACING:                     i64 = 190;
pub const M1_1_WIDTH:                       i64 = 140;
pub const M1_2_SPACING:                     i64 = 140;
pub const M1_4_MCON_ENCLOSURE:              i64 = 30;
pub const M1_5_MCON_ENCLOSURE_DIRECTIONAL:  i64 = 60;
pub const M1_6_AREA:                        i64 = 83_000;

// ==== Via and metal 2 =========================================================

pub const VIA_1A_SIZE:                      i64 = 150;
pub const VIA_2_SPACING:                    i64 = 170;
pub const VIA_4A_M1_ENCLOSURE:              i64 = 55;
pub const VIA_5A_M1_ENCLOSURE_DIRECTIONAL:  i64 = 85;
pub const M2_1_WIDTH:                       i64 = 140;
pub const M2_2_SPACING:                     i64 = 140;
pub const M2_4_VIA_ENCLOSURE:               i64 = 55;
pub const M2_5_VIA_ENCLOSURE_DIRECTIONAL:   i64 = 85;

// ==== Metal 3, metal 4 and their vias =========================================

pub const VIA2_1A_SIZE:                     i64 = 200;
pub const VIA2_2_SPACING:                   i64 = 200;
pub const VIA2_4_M2_ENCLOSURE:              i64 = 40;
pub const VIA2_5_M2_ENCLOSURE_DIRECTIONAL:  i64 = 85;
pub const M3_1_WIDTH:                       i64 = 300;
pub const M3_2_SPACING:                     i64 = 300;
pub const M3_4_VIA2_ENCLOSURE:              i64 = 65;
pub const VIA3_1_SIZE:                      i64 = 200;
pub const VIA3_2_SPACING:                   i64 = 200;
pub const VIA3_4_M3_ENCLOSURE:              i64 = 60;
pub const VIA3_5_M3_ENCLOSURE_DIRECTIONAL:  i64 = 90;
pub const M4_1_WIDTH:                       i64 = 300;
pub const M4_2_SPACING:                     i64 = 300;
pub const M4_3_VIA3_ENCLOSURE:              i64 = 65;
pub const M4_5AB_WIDE_SPACING:              i64 = 400;

// ==== MIM capacitor ===========================================================

pub const CAPM_1_WIDTH:                     i64 = 1000;
pub const CAPM_2A_SPACING:                  i64 = 840;
pub const CAPM_2B_BOTTOM_PLATE_SPACING:     i64 = 1200;
pub const CAPM_3_M3_ENCLOSURE:              i64 = 140;
pub const CAPM_4_VIA3_ENCLOSURE:            i64 = 140;
pub const CAPM_5_VIA3_SPACING:              i64 = 140;
pub const CAPM_8_VIA2_SPACING:              i64 = 140;

/// Magic's full rules hold unrelated met3 this far from a MIM top plate,
/// which is capm.2b plus capm.3.
pub const CAPM_11_UNRELATED_M3_SPACING:     i64 = 1340;

// ==== Precision poly resistor =================================================

pub const POLY_9_RESISTOR_SPACING:          i64 = 480;
pub const LICON_1B_RESISTOR_CONTACT_WIDTH:  i64 = 190;
pub const LICON_1C_RESISTOR_CONTACT_LENGTH: i64 = 2000;
pub const URPM_1A_WIDTH:                    i64 = 1270;
pub const URPM_2_SPACING:                   i64 = 840;
pub const RPM_3_POLY_RESISTOR_ENCLOSURE:    i64 = 200;
pub const RPM_4_PSDM_ENCLOSURE:             i64 = 110;
pub const RPM_5_NPC_ENCLOSURE:              i64 = 95;

/// Magic's full rules ask for this much head beyond the resistor body
/// (licon.1c plus li.5 at both ends of the contact).
pub const RESISTOR_HEAD_LENGTH:             i64 = 2160;

/// Magic reads each contact head as reaching this far into the resistor
/// marker, so the body that it checks is the marker less twice this.
pub const RESISTOR_HEAD_REACH:              i64 = 80;

/// Magic's least width of a p+ poly resistor body, which it holds in both
/// directions, so that it also bounds the body's length.
pub const P_POLY_1A_RESISTOR_WIDTH:         i64 = 350;

// ==== Parameter checks ========================================================

/// Refuse a length that is not on the manufacturing grid.
pub fn on_grid(what: &str, value: i64) -> Result<()> {
    if value % X_1A_GRID != 0 {
        return Err(Error::Rule {
            rule:    "x.1a",
            what:    what.to_string(),
            value,
            limit:   X_1A_GRID,
            meaning: "every coordinate lies on the manufacturing grid of",
        });
    }
    Ok(())
}

/// Refuse a length under a rule's minimum.
pub fn at_least(what: &str, value: i64, limit: i64, rule: &'static str) -> Result<()> {
    if value < limit {
        return Err(Error::Rule {
            rule,
            what: what.to_string(),
            value,
            limit,
            meaning: "the minimum is",
        });
    }
    Ok(())
}

/// Round a length up to the grid.
pub fn grid_up(value: i64) -> i64 {
    value.div_euclid(X_1A_GRID) * X_1A_GRID + if value.rem_euclid(X_1A_GRID) == 0 { 0 } else { X_1A_GRID }
}

/// Round a length down to the grid.
pub fn grid_down(value: i64) -> i64 {
    value.div_euclid(X_1A_GRID) * X_1A_GRID
}
