// ------------------------------------------------------------------------------
// devices/mos.rs           MOS finger device for nfet_01v8 and pfet_01v8
// ------------------------------------------------------------------------------
//
// Gates run vertically over horizontal diffusion islands. Every source and
// drain column is contacted along its width and strapped in met1. Source
// straps run down to a met1 bus under the device, drain straps up to a met1
// bus above it, and the gates continue up to a contacted poly bus above the
// drain bus.

use std::rc::Rc;

use crate::devices::contacts;
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::layout::Cell;
use crate::netlist::{microns, MosCard};
use crate::tech::*;

/// Width of the met1 source and drain buses; about 0.1 ohm over a few microns.
pub const BUS_WIDTH: i64 = 480;

/// Fingers that share one diffusion. Two fingers share their drain and each
/// keeps a source column of its own: Magic extracts about 185 ohm for each
/// licon on n+, and a source column shared by two gates doubles the drop.
pub const FINGERS_PER_ISLAND: i64 = 2;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum MosType {
    Nfet,
    Pfet,
}

impl MosType {
    pub fn model(&self) -> &'static str {
        match self {
            MosType::Nfet => "sky130_fd_pr__nfet_01v8",
            MosType::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }

    pub fn short_name(&self) -> &'static str {
        match self {
            MosType::Nfet => "nfet",
            MosType::Pfet => "pfet",
        }
    }

    pub fn implant(&self) -> Layer {
        match self {
            MosType::Nfet => NSDM,
            MosType::Pfet => PSDM,
        }
    }
}

/// Device type, width per finger, length and finger count.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct MosParams {
    pub kind:    MosType,
    pub width:   i64,
    pub length:  i64,
    pub fingers: u32,
}

impl MosParams {
    /// Refuse what breaks a rule, naming the rule and the value.
    pub fn check(&self) -> Result<()> {
        if self.fingers == 0 {
            return Err(Error::Parameter(format!(
                "a {} needs one finger at least, and was given {} fingers",
                self.kind.model(),
                self.fingers
            )));
        }
        on_grid("width per finger", self.width)?;
        on_grid("gate length", self.length)?;
        at_least("width per finger", self.width, DIFFTAP_2_TRANSISTOR_WIDTH, "difftap.2")?;
        at_least("gate length", self.length, POLY_1A_WIDTH, "poly.1a")?;
        Ok(())
    }

    /// A cell name unique for the parameters.
    pub fn cell_name(&self) -> String {
        let tidy = |nm: i64| microns(nm).replace('.', "p");
        format!("{}_w{}_l{}_nf{}", self.kind.short_name(), tidy(self.width), tidy(self.length), self.fingers)
    }

    pub fn total_width(&self) -> i64 {
        self.width * self.fingers as i64
    }
}

/// A drawn device and the places of its terminals.
#[derive(Debug, Clone)]
pub struct MosDevice {
    pub params:    MosParams,
    pub cell:      Rc<Cell>,
    pub diffusion: Rect,
    pub source:    Rect,
    pub drain:     Rect,
    pub gate:      Rect,
    /// The diffusion under each gate, left to right.
    pub channels:  Vec<Rect>,
}

impl MosDevice {
    pub fn card(&self, name: &str, drain: &str, gate: &str, source: &str, body: &str) -> MosCard {
        MosCard {
            name:       name.to_string(),
            model:      self.params.kind.model().to_string(),
            drain:      drain.to_string(),
            gate:       gate.to_string(),
            source:     source.to_string(),
            body:       body.to_string(),
            width:      self.params.total_width(),
            length:     self.params.length,
            fingers:    self.params.fingers,
            multiplier: 1,
        }
    }
}

// ==== Generator ===============================================================

pub fn mos(params: MosParams) -> Result<MosDevice> {
    params.check()?;
    let MosParams { kind, width, length, fingers } = params;
    let fingers = fingers as i64;
    let mut cell = Cell::new(params.cell_name());

    // Islands of two fingers along x, so that no source column feeds two gates.
    let between = 2 * LICON_11_SPACING_GATE + LICON_1_SIZE;
    let end = (LICON_5C_DIFF_ENCLOSURE_DIRECTIONAL + LICON_1_SIZE + LICON_11_SPACING_GATE).max(POLY_7_DIFF_EXTENSION);
    let pitch = length + between;
    let mut gates = Vec::new();
    let mut columns = Vec::new();
    let mut islands = Vec::new();
    let mut x = 0;
    let mut left = fingers;
    while left > 0 {
        let here = left.min(FINGERS_PER_ISLAND);
        let island = Rect::new(x, 0, x + 2 * end + here * length + (here - 1) * between, width);
        for i in 0..here {
            gates.push(x + end + i * pitch);
        }
        for j in 0..=here {
            let column = x + end - LICON_11_SPACING_GATE - LICON_1_SIZE + j * pitch;
            columns.push((column, j % 2 == 1));
        }
        islands.push(island);
        x = island.x1 + DIFFTAP_3_SPACING;
        left -= here;
    }
    let diffusion = Rect::bounding(islands.iter()).expect("one island at least");

    cell.add_all(DIFF, islands.iter().copied());
    cell.add(
        kind.implant(),
        diffusion.expand(NSD_5A_DIFF_ENCLOSURE.max(PSD_5A_DIFF_ENCLOSURE)),
    );

    // Source and drain columns
    let licon_area_y = (LICON_5A_DIFF_ENCLOSURE, width - LICON_5A_DIFF_ENCLOSURE);
    let mut straps = Vec::new();
    for &(x, is_drain) in &columns {
        let licons = contacts::fill(
            Rect::new(x, licon_area_y.0, x + LICON_1_SIZE, licon_area_y.1),
            LICON_1_SIZE,
            LICON_2_SPACING,
        );
        let licon_extent = contacts::extent(&licons).ok_or_else(|| {
            Error::Parameter(format!("no contact fits a {} nm wide finger", width))
        })?;
        let li = licon_extent.expand_xy(0, LI_5_LICON_ENCLOSURE_DIRECTIONAL);
        let mcons = contacts::fill(li, CT_1_SIZE, CT_2_SPACING);
        let mcon_extent = contacts::extent(&mcons)
            .ok_or_else(|| Error::Parameter(format!("no mcon fits a {} nm wide finger", width)))?;
        cell.add_all(LICON1, licons);
        cell.add(LI1, li);
        cell.add_all(MCON, mcons);
        straps.push((mcon_extent.expand_xy(M1_4_MCON_ENCLOSURE, M1_5_MCON_ENCLOSURE_DIRECTIONAL), is_drain));
    }

    // Source bus below, drain bus above
    let strap_bottom = straps.iter().map(|(r, _)| r.y0).min().unwrap_or(0);
    let strap_top = straps.iter().map(|(r, _)| r.y1).max().unwrap_or(width);
    let span_x = (straps[0].0.x0, straps[straps.len() - 1].0.x1);
    let source = Rect::new(span_x.0, strap_bottom - M1_2_SPACING - BUS_WIDTH, span_x.1, strap_bottom - M1_2_SPACING);
    let drain = Rect::new(span_x.0, strap_top + M1_2_SPACING, span_x.1, strap_top + M1_2_SPACING + BUS_WIDTH);
    for (strap, is_drain) in &straps {
        let reach = if *is_drain { strap.union(&drain) } else { strap.union(&source) };
        cell.add(MET1, Rect::new(strap.x0, reach.y0, strap.x1, reach.y1));
    }
    cell.add(MET1, source);
    cell.add(MET1, drain);

    // Gate bus above the drain bus
    let gate_met1_height = CT_1_SIZE + 2 * M1_5_MCON_ENCLOSURE_DIRECTIONAL;
    let gate_met1_y0 = drain.y1 + M1_2_SPACING;
    let gate_center_y = gate_met1_y0 + gate_met1_height / 2;
    let poly_bus_height = LICON_1_SIZE + 2 * LICON_8A_POLY_ENCLOSURE_DIRECTIONAL;
    let poly_bus_y0 = gate_center_y - poly_bus_height / 2;
    let gates_x = (gates[0], gates[gates.len() - 1] + length);
    let shortest_bus = LICON_1_SIZE + 2 * LICON_8A_POLY_ENCLOSURE_DIRECTIONAL;
    let widen = grid_up((shortest_bus - (gates_x.1 - gates_x.0)).max(0) / 2);
    let poly_bus = Rect::new(gates_x.0 - widen, poly_bus_y0, gates_x.1 + widen, poly_bus_y0 + poly_bus_height);
    for &gate_x in &gates {
        cell.add(POLY, Rect::new(gate_x, -POLY_8_ENDCAP, gate_x + length, poly_bus.y1));
    }
    cell.add(POLY, poly_bus);

    let poly_licons = contacts::fill(
        poly_bus.expand_xy(-LICON_8A_POLY_ENCLOSURE_DIRECTIONAL, -LICON_8A_POLY_ENCLOSURE_DIRECTIONAL),
        LICON_1_SIZE,
        LICON_2_SPACING,
    );
    let poly_licon_extent = contacts::extent(&poly_licons)
        .ok_or_else(|| Error::Parameter("no contact fits the poly bus".to_string()))?;
    let gate_li = poly_licon_extent.expand_xy(LI_5_LICON_ENCLOSURE_DIRECTIONAL, 0);
    let gate_mcons = contacts::fill(gate_li, CT_1_SIZE, CT_2_SPACING);
    let gate_mcon_extent = contacts::extent(&gate_mcons)
        .ok_or_else(|| Error::Parameter("no mcon fits the gate bus".to_string()))?;
    let gate = gate_mcon_extent.expand(M1_5_MCON_ENCLOSURE_DIRECTIONAL);
    cell.add(NPC, poly_licon_extent.expand(LICON_15_NPC_ENCLOSURE));
    cell.add_all(LICON1, poly_licons);
    cell.add(LI1, gate_li);
    cell.add_all(MCON, gate_mcons);
    cell.add(MET1, gate);

    let channels = gates.iter().map(|&x| Rect::new(x, 0, x + length, width)).collect();
    Ok(MosDevice { params, cell: Rc::new(cell), diffusion, source, drain, gate, channels })
}
