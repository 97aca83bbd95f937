// ------------------------------------------------------------------------------
// route/mod.rs             Straps, trunks and risers on met1 and met2
// ------------------------------------------------------------------------------
//
// Straps and risers run vertically on met1 and trunks horizontally on met2.
// Every crossing of a strap with the trunk of its own net carries a via
// array whose met1 and met2 pads enclose it by the directional enclosure on
// all sides.

use std::collections::BTreeMap;

use crate::devices::contacts::{self, VIA_PAD};
use crate::geom::Rect;
use crate::layout::Cell;
use crate::prims::array::{Role, RowDevices};
use crate::tile::{Reach, DRAIN_GAP};
use crate::tech::*;

/// Width of the met1 source bus of a row.
pub const BUS_WIDTH: i64 = 480;

/// Width of a met2 trunk, which holds two vias across.
pub const TRUNK_WIDTH: i64 = 2 * VIA_1A_SIZE + VIA_2_SPACING + 2 * VIA_5A_M1_ENCLOSURE_DIRECTIONAL;

// ==== Vias ====================================================================

/// Vias where a vertical met1 line crosses a horizontal met2 band, with pads
/// on both metals. Returns the met1 pad.
pub fn via_stack(cell: &mut Cell, line: Rect, band: Rect) -> Rect {
    let enclosure = VIA_5A_M1_ENCLOSURE_DIRECTIONAL.max(M2_5_VIA_ENCLOSURE_DIRECTIONAL);
    let center = (line.x0 + line.x1) / 2;
    let half = ((line.width() - 2 * enclosure).max(VIA_1A_SIZE)) / 2;
    let area = Rect::new(
        grid_down(center - half),
        band.y0 + enclosure,
        grid_down(center - half) + 2 * half,
        band.y1 - enclosure,
    );
    let vias = contacts::fill(area, VIA_1A_SIZE, VIA_2_SPACING);
    let pad = contacts::extent(&vias).expect("a trunk holds a via").expand(enclosure);
    cell.add_all(VIA, vias);
    cell.add(MET1, pad);
    cell.add(MET2, pad);
    pad
}

// ==== One row =================================================================

/// The least depth of a shared source bus's centre line below the diffusion,
/// so that two rows facing across it keep their implants (nsdm.2, psdm.2)
/// and poly ends (poly.2) apart, whatever the contact pads of the row.
pub const SOURCE_DEPTH: i64 = max3(
    NSD_5A_DIFF_ENCLOSURE + NSD_2_SPACING / 2,
    PSD_5A_DIFF_ENCLOSURE + PSD_2_SPACING / 2,
    POLY_8_ENDCAP + POLY_2_SPACING / 2,
);

const fn max3(a: i64, b: i64, c: i64) -> i64 {
    let ab = if a > b { a } else { b };
    if ab > c { ab } else { c }
}

/// A row with its straps, its source bus or source trunks, and its trunks.
#[derive(Debug, Clone)]
pub struct RoutedRow {
    pub cell:          Cell,
    pub trunks:        Vec<(String, Rect)>,
    /// The met1 bus of a row whose fingers share one source net.
    pub bus:           Option<Rect>,
    /// The met2 trunks below a row whose fingers have several source nets.
    pub source_trunks: Vec<(String, Rect)>,
    /// The li1 of each dummy's outer column that the ring must tie.
    pub body:          Vec<Rect>,
    pub reach:         Reach,
}

pub fn route_row(row: RowDevices, trunk_nets: &[String], source_nets: &[String]) -> RoutedRow {
    let RowDevices { mut cell, plan, column_pads, column_li, gate_pads } = row;
    let pad_bottom = column_pads.iter().flatten().map(|r| r.y0).min().expect("a row has contacts");

    // Source straps down to the bus or to their trunks
    let sources: Vec<(String, Rect)> = plan
        .columns
        .iter()
        .zip(&column_pads)
        .filter(|(column, _)| column.role == Role::Source)
        .filter_map(|(column, pad)| pad.map(|pad| (column.net.clone(), pad)))
        .collect();
    let mut bus = None;
    let mut source_trunks = Vec::new();
    if let [_] = source_nets {
        let bus_top = (pad_bottom - M1_2_SPACING).min(BUS_WIDTH / 2 - SOURCE_DEPTH);
        let shared = Rect::new(
            sources.iter().map(|(_, r)| r.x0).min().expect("a row has a source"),
            bus_top - BUS_WIDTH,
            sources.iter().map(|(_, r)| r.x1).max().expect("a row has a source"),
            bus_top,
        );
        for (_, pad) in &sources {
            cell.add(MET1, Rect::new(pad.x0, shared.y0, pad.x1, pad.y1));
        }
        cell.add(MET1, shared);
        bus = Some(shared);
    } else {
        let top = pad_bottom - M1_2_SPACING;
        let bands = |k: usize| {
            let y1 = top - k as i64 * (TRUNK_WIDTH + M2_2_SPACING);
            (y1 - TRUNK_WIDTH, y1)
        };
        source_trunks = lay_trunks(&mut cell, &sources, source_nets, bands, Direction::Down);
    }

    // Drain and gate lines up to their trunks
    let mut lines: Vec<(String, Rect)> = Vec::new();
    for (column, pad) in plan.columns.iter().zip(&column_pads) {
        if let (Role::Trunk, Some(pad)) = (column.role, pad) {
            lines.push((column.net.clone(), *pad));
        }
    }
    for (gate, pad) in plan.gates.iter().zip(&gate_pads) {
        if let Some(pad) = pad {
            lines.push((gate.net.clone(), *pad));
        }
    }
    let base = lines.iter().map(|(_, r)| r.y1).max().expect("a row has drains") + M1_2_SPACING;
    let bands = |k: usize| {
        let y0 = base + k as i64 * (TRUNK_WIDTH + M2_2_SPACING);
        (y0, y0 + TRUNK_WIDTH)
    };
    let trunks = lay_trunks(&mut cell, &lines, trunk_nets, bands, Direction::Up);

    let body = plan
        .columns
        .iter()
        .zip(&column_li)
        .filter(|(column, _)| column.role == Role::Body)
        .map(|(_, li)| *li)
        .collect();
    let extent = cell.bbox().expect("a drawn row");
    let source = match bus {
        Some(bus) => -(bus.y0 + bus.y1) / 2,
        None => -extent.y0 + DRAIN_GAP / 2,
    };
    let reach = Reach { source, drain: extent.y1 };
    RoutedRow { cell, trunks, bus, source_trunks, body, reach }
}

/// Which way a row's lines run to their trunks.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Direction {
    Up,
    Down,
}

/// One met2 trunk per net at the heights that `bands` gives, each line run
/// on met1 from its pad to its net's trunk and joined to it by vias.
fn lay_trunks(
    cell: &mut Cell,
    lines: &[(String, Rect)],
    nets: &[String],
    bands: impl Fn(usize) -> (i64, i64),
    direction: Direction,
) -> Vec<(String, Rect)> {
    let enclosure = M2_5_VIA_ENCLOSURE_DIRECTIONAL;
    let span = (
        lines.iter().map(|(_, r)| r.x0).min().expect("a row has lines") - enclosure,
        lines.iter().map(|(_, r)| r.x1).max().expect("a row has lines") + enclosure,
    );
    let mut trunks = Vec::new();
    let mut band_of = BTreeMap::new();
    for (k, net) in nets.iter().enumerate() {
        let (y0, y1) = bands(k);
        let band = Rect::new(span.0, y0, span.1, y1);
        cell.add(MET2, band);
        trunks.push((net.clone(), band));
        band_of.insert(net.clone(), band);
    }

    let mut landings: Vec<(Rect, Rect)> = Vec::new();
    for (net, pad) in lines {
        let band = band_of[net];
        let line = match direction {
            Direction::Up => Rect::new(pad.x0, pad.y0, pad.x1, band.y1),
            Direction::Down => Rect::new(pad.x0, band.y0, pad.x1, pad.y1),
        };
        cell.add(MET1, line);
        let via_pad = via_stack(cell, line, band);
        landings.push((band, Rect::new(line.x0.min(via_pad.x0), via_pad.y0, line.x1.max(via_pad.x1), via_pad.y1)));
    }
    bridge(cell, &mut landings);
    trunks
}

/// Join the met1 of two lines that land on one trunk closer than m1.2, as a
/// diode's drain strap and the gate line beside it do. Nothing else can pass
/// between two landings that close.
fn bridge(cell: &mut Cell, landings: &mut [(Rect, Rect)]) {
    landings.sort_by_key(|(band, landing)| (band.y0, landing.x0));
    for pair in landings.windows(2) {
        let [(band, left), (other, right)] = pair else { continue };
        let gap = right.x0 - left.x1;
        if band == other && gap > 0 && gap < M1_2_SPACING {
            cell.add(MET1, Rect::new(left.x1, left.y0.max(right.y0), right.x0, left.y1.min(right.y1)));
        }
    }
}

// ==== Between rows ============================================================

/// Met1 risers at both sides that join the trunks of each net across rows.
/// Riser k of each side lies k places out from the content. Returns the
/// outermost extent drawn.
pub fn risers(cell: &mut Cell, trunks: &[(String, Rect)], nets: &[String], content: Rect) -> Rect {
    let mut extent = content;
    for (k, net) in nets.iter().enumerate() {
        let own: Vec<Rect> = trunks.iter().filter(|(n, _)| n == net).map(|(_, r)| *r).collect();
        let (Some(low), Some(high)) = (own.iter().map(|r| r.y0).min(), own.iter().map(|r| r.y1).max()) else {
            continue;
        };
        let offset = M1_2_SPACING + k as i64 * (VIA_PAD + M1_2_SPACING);
        let left = Rect::new(content.x0 - offset - VIA_PAD, low, content.x0 - offset, high);
        let right = Rect::new(content.x1 + offset, low, content.x1 + offset + VIA_PAD, high);
        for riser in [left, right] {
            cell.add(MET1, riser);
            for trunk in &own {
                let reach = trunk.union(&Rect::new(riser.x0, trunk.y0, riser.x1, trunk.y1));
                cell.add(MET2, reach);
                via_stack(cell, riser, *trunk);
            }
            extent = extent.union(&riser);
        }
    }
    extent
}
