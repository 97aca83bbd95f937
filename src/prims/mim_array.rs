// ------------------------------------------------------------------------------
// prims/mim_array.rs       MIM unit array with groups and dummies
// ------------------------------------------------------------------------------
//
// Units sit on a pitch that keeps every bottom plate and tab clear of its
// neighbours' capm. Each active unit's met4 is strapped to the met4 spines
// in the channels on both of its sides, so every unit carries the same
// top-plate wiring whatever its group, and no top-plate metal runs over a
// gap between rows. Bottom plates drop through via2 in their tabs onto met2
// tracks under their own column, which run down to one met1 bus per group.
// Position 0 of every column is the body track, which the dummies use.

use std::collections::BTreeSet;
use std::rc::Rc;

use crate::devices::mim::{mim, MimParams, MimUnit};
use crate::error::{Error, Result};
use crate::geom::{Rect, Transform};
use crate::layout::{Cell, Part};
use crate::netlist::CapacitorCard;
use crate::tech::*;

/// Width and pitch of the met2 tracks under a column.
pub const TRACK_WIDTH: i64 = 300;
pub const TRACK_PITCH: i64 = 600;

/// Width of a met4 spine and of a strap to it.
pub const SPINE_WIDTH: i64 = 500;

/// Height and spacing of the met1 group buses, and height of the met4
/// top-plate bus.
pub const BUS_WIDTH:     i64 = 400;
pub const BUS_SPACING:   i64 = 300;
pub const TOP_BUS_WIDTH: i64 = 1000;

/// Units, their group map and the rings of dummy units around them.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct MimArrayParams {
    pub unit:    MimParams,
    /// One character per active unit, rows from the top, separated by '/'.
    pub map:     String,
    /// The net of each map character, in bus order.
    pub groups:  Vec<(char, String)>,
    pub dummies: usize,
}

/// A drawn array. The body tracks still have to be carried to the ring.
#[derive(Debug, Clone)]
pub struct MimArray {
    pub params:      MimArrayParams,
    pub cell:        Rc<Cell>,
    pub unit:        MimUnit,
    /// Every place, rows from the top, with the group net of an active unit.
    pub places:      Vec<Vec<Option<String>>>,
    pub buses:       Vec<(String, Rect)>,
    pub top:         Rect,
    pub body_tracks: Vec<Rect>,
}

impl MimArrayParams {
    /// The group net of every active unit, rows from the top.
    pub fn active(&self) -> Result<Vec<Vec<String>>> {
        let rows: Vec<&str> = self.map.split('/').collect();
        let columns = rows[0].chars().count();
        if columns == 0 || rows.iter().any(|row| row.chars().count() != columns) {
            return Err(Error::Parameter(format!("MIM map {:?} has rows of unequal or no length", self.map)));
        }
        let mut nets = Vec::new();
        for row in &rows {
            let mut line = Vec::new();
            for letter in row.chars() {
                let net = self
                    .groups
                    .iter()
                    .find(|(l, _)| *l == letter)
                    .ok_or_else(|| Error::Parameter(format!("MIM map {:?} holds {letter:?}, which names no group", self.map)))?;
                line.push(net.1.clone());
            }
            nets.push(line);
        }
        for (letter, net) in &self.groups {
            if !nets.iter().flatten().any(|n| n == net) {
                return Err(Error::Parameter(format!("group {net} ({letter:?}) has no unit in MIM map {:?}", self.map)));
            }
        }
        Ok(nets)
    }

    pub fn pitch(&self) -> (i64, i64) {
        (
            self.unit.width + 2 * CAPM_3_M3_ENCLOSURE + CAPM_2B_BOTTOM_PLATE_SPACING,
            self.unit.length + crate::devices::mim::TAB_DEPTH + CAPM_11_UNRELATED_M3_SPACING,
        )
    }
}

impl MimArray {
    /// One card per unit, active units in map order, then the dummies with
    /// both plates on the body.
    pub fn cards(&self, top: &str, body: &str) -> Vec<CapacitorCard> {
        let mut active = Vec::new();
        let mut dummies = Vec::new();
        for place in self.places.iter().flatten() {
            match place {
                Some(net) => active.push(self.unit.card(&format!("C{}", active.len() + 1), top, net, 1)),
                None => dummies.push(self.unit.card(&format!("CD{}", dummies.len() + 1), body, body, 1)),
            }
        }
        active.extend(dummies);
        active
    }
}

// ==== Generator ===============================================================

pub fn mim_array(params: MimArrayParams, name: &str) -> Result<MimArray> {
    let active = params.active()?;
    if params.dummies == 0 {
        return Err(Error::Parameter(format!("{name} needs one ring of dummy units at least, for its top-plate spines")));
    }
    let unit = mim(params.unit)?;
    let (pitch_x, pitch_y) = params.pitch();
    let d = params.dummies;
    let (rows, columns) = (active.len() + 2 * d, active[0].len() + 2 * d);
    let mut cell = Cell::new(name);

    let places: Vec<Vec<Option<String>>> = (0..rows)
        .map(|i| {
            (0..columns)
                .map(|j| {
                    let inside = (d..rows - d).contains(&i) && (d..columns - d).contains(&j);
                    inside.then(|| active[i - d][j - d].clone())
                })
                .collect()
        })
        .collect();
    let origin = |i: usize, j: usize| (j as i64 * pitch_x, (rows - 1 - i) as i64 * pitch_y);

    // Tracks under each column, the body's first
    let positions = (params.unit.width - TRACK_WIDTH) / TRACK_PITCH + 1;
    let offset = grid_down((params.unit.width - (positions - 1) * TRACK_PITCH - TRACK_WIDTH) / 2);
    let track_x = |j: usize, k: usize| origin(0, j).0 + offset + k as i64 * TRACK_PITCH;
    let mut column_nets: Vec<Vec<Option<String>>> = Vec::new();
    for j in 0..columns {
        let present: BTreeSet<&String> = places.iter().filter_map(|row| row[j].as_ref()).collect();
        let mut nets = vec![None];
        nets.extend(params.groups.iter().filter(|(_, net)| present.contains(net)).map(|(_, net)| Some(net.clone())));
        if nets.len() as i64 > positions {
            return Err(Error::Parameter(format!(
                "column {} of {name} needs {} tracks, and a {} nm unit holds {positions}",
                j + 1,
                nets.len(),
                params.unit.width
            )));
        }
        column_nets.push(nets);
    }

    // Units, their via2 and the dummies' top-plate ties, marked in the
    // order of the cards
    let mut highest: Vec<Vec<i64>> = column_nets.iter().map(|nets| vec![i64::MIN; nets.len()]).collect();
    let (mut actives, mut dummies) = (0, 0);
    for (i, row) in places.iter().enumerate() {
        for (j, place) in row.iter().enumerate() {
            let (x, y) = origin(i, j);
            let transform = Transform::translate(x, y);
            cell.place(unit.cell.clone(), transform);
            let name = match place {
                Some(_) => {
                    actives += 1;
                    format!("C{actives}")
                }
                None => {
                    dummies += 1;
                    format!("CD{dummies}")
                }
            };
            cell.mark(&name, Part::Plate, transform.rect(&unit.capm));
            let k = column_nets[j].iter().position(|net| net == place).expect("every net of a column has a track");
            let tab = transform.rect(&unit.tab);
            let via = Rect::sized(track_x(j, k) + (TRACK_WIDTH - VIA2_1A_SIZE) / 2, tab.y0, VIA2_1A_SIZE, VIA2_1A_SIZE);
            cell.add(VIA2, via);
            highest[j][k] = highest[j][k].max(via.y1 + VIA2_5_M2_ENCLOSURE_DIRECTIONAL);
            if place.is_none() {
                let top = transform.rect(&unit.top);
                let tie = Rect::new(
                    via.x0 - M4_3_VIA3_ENCLOSURE,
                    via.y0 - M4_3_VIA3_ENCLOSURE,
                    (via.x1 + M4_3_VIA3_ENCLOSURE).max(top.x0 + SPINE_WIDTH),
                    top.y0 + SPINE_WIDTH,
                );
                cell.add(VIA3, via);
                cell.add(MET4, tie);
            }
        }
    }

    // Top-plate spines, straps and bus. Each spine runs on one pitch past
    // the lowest active row, so that the lowest units see the same spine
    // beside them as the others. The bus keeps the spacing of wide met4
    // from the top row's bottom plates, and so from their met4.
    let lowest_active = origin(rows - d - 1, 0).1;
    let top_bus_y0 = grid_up(origin(0, 0).1 + params.unit.length + CAPM_3_M3_ENCLOSURE + M4_5AB_WIDE_SPACING);
    let channel = |j: usize| origin(0, j).0 + params.unit.width + (pitch_x - params.unit.width) / 2;
    let mut spines = Vec::new();
    for j in d - 1..columns - d {
        let center = grid_down(channel(j));
        let spine = Rect::new(center - SPINE_WIDTH / 2, lowest_active - pitch_y, center + SPINE_WIDTH / 2, top_bus_y0);
        cell.add(MET4, spine);
        spines.push(spine);
    }
    for (i, row) in places.iter().enumerate() {
        for (j, place) in row.iter().enumerate() {
            if place.is_none() {
                continue;
            }
            let (x, y) = origin(i, j);
            let top = Transform::translate(x, y).rect(&unit.top);
            let middle = grid_down((top.y0 + top.y1) / 2) - SPINE_WIDTH / 2;
            let (left, right) = (spines[j - d], spines[j - d + 1]);
            cell.add(MET4, Rect::new(left.x0, middle, top.x0 + SPINE_WIDTH, middle + SPINE_WIDTH));
            cell.add(MET4, Rect::new(top.x1 - SPINE_WIDTH, middle, right.x1, middle + SPINE_WIDTH));
        }
    }
    let top = Rect::new(spines[0].x0, top_bus_y0, spines[spines.len() - 1].x1, top_bus_y0 + TOP_BUS_WIDTH);
    cell.add(MET4, top);

    // Group tracks down to their buses
    let array_bottom = origin(rows - 1, 0).1 + unit.plate.y0;
    let mut buses = Vec::new();
    for (g, (_, net)) in params.groups.iter().enumerate() {
        let y1 = array_bottom - BUS_SPACING - g as i64 * (BUS_WIDTH + BUS_SPACING);
        let band = Rect::new(0, y1 - BUS_WIDTH, 0, y1);
        let mut reach: Option<Rect> = None;
        for (j, nets) in column_nets.iter().enumerate() {
            let Some(k) = nets.iter().position(|n| n.as_deref() == Some(net.as_str())) else { continue };
            let x = track_x(j, k);
            let track = Rect::new(x, band.y0, x + TRACK_WIDTH, highest[j][k]);
            cell.add(MET2, track);
            let via = Rect::sized(x + (TRACK_WIDTH - VIA_1A_SIZE) / 2, band.y0 + (BUS_WIDTH - VIA_1A_SIZE) / 2, VIA_1A_SIZE, VIA_1A_SIZE);
            cell.add(VIA, via);
            let pad = via.expand(VIA_5A_M1_ENCLOSURE_DIRECTIONAL);
            reach = Some(reach.map_or(pad, |r| r.union(&pad)));
        }
        let reach = reach.expect("every group has a unit");
        let bus = Rect::new(reach.x0, band.y0, reach.x1, band.y1);
        cell.add(MET1, bus);
        buses.push((net.clone(), bus));
    }

    // Body tracks under every column, the full height of the array
    let array_top = top.y1;
    let body_tracks: Vec<Rect> = (0..columns)
        .map(|j| Rect::new(track_x(j, 0), buses.last().map_or(array_bottom, |(_, b)| b.y0), track_x(j, 0) + TRACK_WIDTH, array_top))
        .collect();
    for track in &body_tracks {
        cell.add(MET2, *track);
    }

    Ok(MimArray { params, cell: Rc::new(cell), unit, places, buses, top, body_tracks })
}
