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
use crate::tile::Reach;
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

/// A row with its straps, its source bus and its trunks.
#[derive(Debug, Clone)]
pub struct RoutedRow {
    pub cell:   Cell,
    pub trunks: Vec<(String, Rect)>,
    pub bus:    Rect,
    /// The li1 of each dummy's outer column that the ring must tie.
    pub body:   Vec<Rect>,
    pub reach:  Reach,
}

pub fn route_row(row: RowDevices, trunk_nets: &[String]) -> RoutedRow {
    let RowDevices { mut cell, plan, column_pads, column_li, gate_pads } = row;

    // Source straps down to the bus
    let source_pads: Vec<Rect> = plan
        .columns
        .iter()
        .zip(&column_pads)
        .filter(|(column, _)| column.role == Role::Source)
        .filter_map(|(_, pad)| *pad)
        .collect();
    let pad_bottom = column_pads.iter().flatten().map(|r| r.y0).min().expect("a row has contacts");
    let bus_top = pad_bottom - M1_2_SPACING;
    let bus = Rect::new(
        source_pads.iter().map(|r| r.x0).min().expect("a row has a source"),
        bus_top - BUS_WIDTH,
        source_pads.iter().map(|r| r.x1).max().expect("a row has a source"),
        bus_top,
    );
    for pad in &source_pads {
        cell.add(MET1, Rect::new(pad.x0, bus.y0, pad.x1, pad.y1));
    }
    cell.add(MET1, bus);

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
    let enclosure = M2_5_VIA_ENCLOSURE_DIRECTIONAL;
    let span = (
        lines.iter().map(|(_, r)| r.x0).min().expect("a row has drains") - enclosure,
        lines.iter().map(|(_, r)| r.x1).max().expect("a row has drains") + enclosure,
    );
    let mut trunks = Vec::new();
    let mut band_of = BTreeMap::new();
    for (k, net) in trunk_nets.iter().enumerate() {
        let y0 = base + k as i64 * (TRUNK_WIDTH + M2_2_SPACING);
        let band = Rect::new(span.0, y0, span.1, y0 + TRUNK_WIDTH);
        cell.add(MET2, band);
        trunks.push((net.clone(), band));
        band_of.insert(net.clone(), band);
    }
    for (net, pad) in &lines {
        let band = band_of[net];
        let line = Rect::new(pad.x0, pad.y0, pad.x1, band.y1);
        cell.add(MET1, line);
        via_stack(&mut cell, line, band);
    }

    let body = plan
        .columns
        .iter()
        .zip(&column_li)
        .filter(|(column, _)| column.role == Role::Body)
        .map(|(_, li)| *li)
        .collect();
    let top = cell.bbox().expect("a drawn row").y1;
    let reach = Reach { source: -(bus.y0 + bus.y1) / 2, drain: top };
    RoutedRow { cell, trunks, bus, body, reach }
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
