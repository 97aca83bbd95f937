// ------------------------------------------------------------------------------
// prims/array.rs           Pattern-driven MOS array with end dummies
// ------------------------------------------------------------------------------
//
// Gates run vertically over one horizontal diffusion per row. Neighbouring
// fingers share the diffusion between them wherever its net is the same for
// both, and the diffusion is broken where it cannot be. Each row ends in a
// dummy finger at both sides, whose gate and outer diffusion are tied to the
// body. The source side of a row lies below it and the drain and gate side
// above it, where every gate has its own contacted poly head.

use crate::devices::contacts;
use crate::devices::mos::{MosParams, MosType};
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::layout::Cell;
use crate::netlist::MosCard;
use crate::prims::pattern::Pattern;
use crate::tech::*;

/// The most rows that the router joins: two rows face each other across one
/// shared source bus.
pub const MOST_ROWS: usize = 2;

/// One device of an array, named by the letter that the pattern uses for it.
#[derive(Debug, Clone, PartialEq)]
pub struct ArrayDevice {
    pub name:   String,
    pub letter: char,
    pub params: MosParams,
    pub drain:  String,
    pub gate:   String,
    pub source: String,
}

#[derive(Debug, Clone)]
pub struct MosArray {
    pub devices: Vec<ArrayDevice>,
    pub pattern: Pattern,
    pub body:    String,
    pub kind:    MosType,
    pub width:   i64,
    pub length:  i64,
}

/// What the wiring does with a contact column.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    /// Strapped down to the source bus.
    Source,
    /// Strapped up to the trunk of its net.
    Trunk,
    /// A dummy's outer diffusion, tied in li1 to the ring.
    Body,
}

/// A contact column: its net, the left edge of its cuts, and what is drawn on it.
#[derive(Debug, Clone, PartialEq)]
pub struct Column {
    pub net:  String,
    pub x:    i64,
    pub role: Role,
}

/// A gate: its net, its left edge, and for a dummy the column of its outer side.
#[derive(Debug, Clone, PartialEq)]
pub struct Gate {
    pub net:   String,
    pub x:     i64,
    pub dummy: Option<usize>,
}

/// Where the fingers, columns and diffusion breaks of one row fall.
#[derive(Debug, Clone, PartialEq)]
pub struct RowPlan {
    pub columns: Vec<Column>,
    pub gates:   Vec<Gate>,
    pub islands: Vec<(i64, i64)>,
    /// The inner nets of the left and right dummies.
    pub dummy_drains: [String; 2],
}

/// One row drawn: the cell and the metal that the router starts from.
#[derive(Debug, Clone)]
pub struct RowDevices {
    pub cell:        Cell,
    pub plan:        RowPlan,
    /// The met1 pad over each column, None for a body column.
    pub column_pads: Vec<Option<Rect>>,
    /// The li1 over each column.
    pub column_li:   Vec<Rect>,
    /// The met1 pad over each gate head, None for a dummy.
    pub gate_pads:   Vec<Option<Rect>>,
}

impl MosArray {
    pub fn new(devices: Vec<ArrayDevice>, pattern: &str, body: &str) -> Result<MosArray> {
        let first = devices.first().ok_or_else(|| Error::Parameter("an array with no devices".to_string()))?;
        let (kind, width, length) = (first.params.kind, first.params.width, first.params.length);
        let mut letters = Vec::new();
        for device in &devices {
            device.params.check()?;
            let p = device.params;
            if (p.kind, p.width, p.length) != (kind, width, length) {
                return Err(Error::Parameter(format!(
                    "device {} differs from {} in type, finger width or length, \
                     and one row holds one diffusion",
                    device.name, first.name
                )));
            }
            if letters.contains(&device.letter) {
                return Err(Error::Parameter(format!("two devices use the letter {:?}", device.letter)));
            }
            letters.push(device.letter);
        }
        at_least(
            "gate length in an array",
            length,
            LICON_1_SIZE + 2 * LICON_8A_POLY_ENCLOSURE_DIRECTIONAL,
            "licon.8a",
        )?;

        let pattern = Pattern::parse(pattern, &letters)?;
        for device in &devices {
            let drawn = pattern.count(device.letter);
            if drawn != device.params.fingers as usize {
                return Err(Error::Parameter(format!(
                    "device {} has {} fingers and pattern {pattern} draws {drawn}",
                    device.name, device.params.fingers
                )));
            }
        }
        if pattern.rows().len() > MOST_ROWS {
            return Err(Error::Parameter(format!(
                "pattern {pattern} has {} rows and the router joins {MOST_ROWS} at most",
                pattern.rows().len()
            )));
        }
        if devices.iter().any(|d| d.source != first.source) {
            return Err(Error::Parameter("the devices of an array share one source net".to_string()));
        }
        Ok(MosArray { devices, pattern, body: body.to_string(), kind, width, length })
    }

    pub fn source(&self) -> &str {
        &self.devices[0].source
    }

    fn device(&self, letter: char) -> &ArrayDevice {
        self.devices.iter().find(|d| d.letter == letter).expect("the pattern was checked")
    }

    pub fn role(&self, net: &str) -> Role {
        if net == self.source() {
            Role::Source
        } else if net == self.body {
            Role::Body
        } else {
            Role::Trunk
        }
    }

    /// The nets that run on trunks, in the order of the devices.
    pub fn trunk_nets(&self) -> Vec<String> {
        self.nets_of(self.devices.iter())
    }

    /// The trunk nets of one row, nearest first, in the order in which the
    /// row's fingers name their devices. In `ABBA/BAAB` each device then has
    /// the nearest trunk in one row and the farther one in the other.
    pub fn row_trunk_nets(&self, row: usize) -> Vec<String> {
        let mut letters: Vec<char> = Vec::new();
        for &letter in self.pattern.rows()[row].iter().chain(self.devices.iter().map(|d| &d.letter)) {
            if !letters.contains(&letter) {
                letters.push(letter);
            }
        }
        self.nets_of(letters.iter().map(|&letter| self.device(letter)))
    }

    fn nets_of<'a>(&self, devices: impl Iterator<Item = &'a ArrayDevice>) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for device in devices {
            for net in [&device.drain, &device.gate] {
                if self.role(net) == Role::Trunk && !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        nets
    }

    // ==== Planning ============================================================

    /// Orient every finger so that the fewest diffusion breaks remain.
    fn orientations(&self, row: &[char]) -> Vec<bool> {
        let sides = |letter: char, flipped: bool| {
            let device = self.device(letter);
            if flipped { (&device.drain, &device.source) } else { (&device.source, &device.drain) }
        };

        // Breaks up to each finger for each orientation, and the choice before it.
        let mut cost: Vec<[usize; 2]> = vec![[0, 0]];
        let mut back: Vec<[usize; 2]> = vec![[0, 0]];
        for i in 1..row.len() {
            let mut here = [usize::MAX; 2];
            let mut from = [0; 2];
            for now in 0..2 {
                for before in 0..2 {
                    let right = sides(row[i - 1], before == 1).1;
                    let left = sides(row[i], now == 1).0;
                    let total = cost[i - 1][before] + usize::from(right != left);
                    if total < here[now] {
                        here[now] = total;
                        from[now] = before;
                    }
                }
            }
            cost.push(here);
            back.push(from);
        }
        let last = row.len() - 1;
        let mut state = if cost[last][1] < cost[last][0] { 1 } else { 0 };
        let mut flips = vec![false; row.len()];
        for i in (0..row.len()).rev() {
            flips[i] = state == 1;
            state = back[i][state];
        }
        flips
    }

    pub fn plan(&self, row: usize) -> RowPlan {
        let fingers = &self.pattern.rows()[row];
        let flips = self.orientations(fingers);
        let sides: Vec<(String, String)> = fingers
            .iter()
            .zip(&flips)
            .map(|(&letter, &flipped)| {
                let d = self.device(letter);
                if flipped { (d.drain.clone(), d.source.clone()) } else { (d.source.clone(), d.drain.clone()) }
            })
            .collect();

        let mut plan = RowPlan {
            columns:      Vec::new(),
            gates:        Vec::new(),
            islands:      Vec::new(),
            dummy_drains: [sides[0].0.clone(), sides[sides.len() - 1].1.clone()],
        };
        let mut island_start = 0;
        let mut cursor = 0;
        let column = |plan: &mut RowPlan, cursor: &mut i64, net: &str, first: bool| {
            let x = *cursor + if first { LICON_5C_DIFF_ENCLOSURE_DIRECTIONAL } else { LICON_11_SPACING_GATE };
            plan.columns.push(Column { net: net.to_string(), x, role: self.role(net) });
            *cursor = x + LICON_1_SIZE;
        };
        let gate = |plan: &mut RowPlan, cursor: &mut i64, net: &str, dummy: Option<usize>| {
            let x = *cursor + LICON_11_SPACING_GATE;
            plan.gates.push(Gate { net: net.to_string(), x, dummy });
            *cursor = x + self.length;
        };

        // Left dummy
        column(&mut plan, &mut cursor, &self.body, true);
        gate(&mut plan, &mut cursor, &self.body, Some(0));
        column(&mut plan, &mut cursor, &sides[0].0, false);

        // Fingers, with a break wherever the nets differ
        for (i, &letter) in fingers.iter().enumerate() {
            gate(&mut plan, &mut cursor, &self.device(letter).gate, None);
            column(&mut plan, &mut cursor, &sides[i].1, false);
            if let Some(next) = sides.get(i + 1) {
                if next.0 != sides[i].1 {
                    let end = cursor + LICON_5C_DIFF_ENCLOSURE_DIRECTIONAL;
                    plan.islands.push((island_start, end));
                    island_start = end + DIFFTAP_3_SPACING;
                    cursor = island_start;
                    column(&mut plan, &mut cursor, &next.0, true);
                }
            }
        }

        // Right dummy
        let outer = plan.columns.len();
        gate(&mut plan, &mut cursor, &self.body, Some(outer));
        column(&mut plan, &mut cursor, &self.body, false);
        plan.islands.push((island_start, cursor + LICON_5C_DIFF_ENCLOSURE_DIRECTIONAL));
        plan
    }

    // ==== Drawing =============================================================

    /// The diffusion, gates and contacts of one row, without its straps.
    pub fn draw_row(&self, row: usize, name: &str) -> Result<RowDevices> {
        let plan = self.plan(row);
        let (width, length) = (self.width, self.length);
        let mut cell = Cell::new(name);

        for &(x0, x1) in &plan.islands {
            cell.add(DIFF, Rect::new(x0, 0, x1, width));
        }
        let row_extent = Rect::new(plan.islands[0].0, 0, plan.islands[plan.islands.len() - 1].1, width);
        cell.add(self.kind.implant(), row_extent.expand(NSD_5A_DIFF_ENCLOSURE.max(PSD_5A_DIFF_ENCLOSURE)));

        // Contact columns
        let mut column_pads = Vec::new();
        let mut column_li = Vec::new();
        for column in &plan.columns {
            let area = Rect::new(column.x, LICON_5A_DIFF_ENCLOSURE, column.x + LICON_1_SIZE, width - LICON_5A_DIFF_ENCLOSURE);
            let licons = contacts::fill(area, LICON_1_SIZE, LICON_2_SPACING);
            let extent = contacts::extent(&licons)
                .ok_or_else(|| Error::Parameter(format!("no contact fits a {width} nm wide finger")))?;
            let li = extent.expand_xy(0, LI_5_LICON_ENCLOSURE_DIRECTIONAL);
            cell.add_all(LICON1, licons);
            cell.add(LI1, li);
            column_li.push(li);
            if column.role == Role::Body {
                column_pads.push(None);
                continue;
            }
            let mcons = contacts::fill(li, CT_1_SIZE, CT_2_SPACING);
            let mcon_extent = contacts::extent(&mcons)
                .ok_or_else(|| Error::Parameter(format!("no mcon fits a {width} nm wide finger")))?;
            let pad = mcon_extent.expand_xy(M1_4_MCON_ENCLOSURE, M1_5_MCON_ENCLOSURE_DIRECTIONAL);
            cell.add_all(MCON, mcons);
            cell.add(MET1, pad);
            column_pads.push(Some(pad));
        }

        // Gate heads above the drain side
        let li_top = column_li.iter().map(|r| r.y1).max().unwrap_or(width);
        let to_diffusion = match self.kind {
            MosType::Nfet => LICON_14_POLY_CONTACT_SPACING_DIFF,
            MosType::Pfet => LICON_14_POLY_CONTACT_SPACING_DIFF.max(LICON_9_POLY_CONTACT_SPACING_PDIFF),
        };
        let head_y = grid_up((li_top + LI_3_SPACING).max(width + to_diffusion));
        let poly_top = head_y + LICON_1_SIZE + LICON_8A_POLY_ENCLOSURE_DIRECTIONAL;
        let mut gate_pads = Vec::new();
        let mut head_licons = Vec::new();
        for gate in &plan.gates {
            cell.add(POLY, Rect::new(gate.x, -POLY_8_ENDCAP, gate.x + length, poly_top));
            let area = Rect::new(
                gate.x + LICON_8A_POLY_ENCLOSURE_DIRECTIONAL,
                head_y,
                gate.x + length - LICON_8A_POLY_ENCLOSURE_DIRECTIONAL,
                head_y + LICON_1_SIZE,
            );
            let licons = contacts::fill(area, LICON_1_SIZE, LICON_2_SPACING);
            let extent = contacts::extent(&licons)
                .ok_or_else(|| Error::Parameter(format!("no contact fits a {length} nm gate")))?;
            let li = extent.expand_xy(LI_5_LICON_ENCLOSURE_DIRECTIONAL, 0);
            head_licons.push(extent);
            cell.add_all(LICON1, licons);
            cell.add(LI1, li);

            match gate.dummy {
                Some(outer) => {
                    let column = column_li[outer];
                    cell.add(LI1, Rect::new(column.x0, column.y0, column.x1, li.y1));
                    cell.add(LI1, li.union(&Rect::new(column.x0, li.y0, column.x1, li.y1)));
                    gate_pads.push(None);
                }
                None => {
                    let mcons = contacts::fill(li, CT_1_SIZE, CT_2_SPACING);
                    let mcon_extent = contacts::extent(&mcons)
                        .ok_or_else(|| Error::Parameter("no mcon fits a gate head".to_string()))?;
                    let pad = mcon_extent.expand_xy(M1_4_MCON_ENCLOSURE, M1_5_MCON_ENCLOSURE_DIRECTIONAL);
                    cell.add_all(MCON, mcons);
                    cell.add(MET1, pad);
                    gate_pads.push(Some(pad));
                }
            }
        }
        let heads = Rect::bounding(head_licons.iter()).expect("every row has gates");
        cell.add(NPC, heads.expand(LICON_15_NPC_ENCLOSURE));

        // Gate lines and column straps run side by side through the head band.
        for (gate, pad) in plan.gates.iter().zip(&gate_pads) {
            let Some(pad) = pad else { continue };
            for (column, strap) in plan.columns.iter().zip(&column_pads) {
                let Some(strap) = strap else { continue };
                let gap = (pad.x0 - strap.x1).max(strap.x0 - pad.x1);
                if column.role == Role::Trunk && gap < M1_2_SPACING + contacts::VIA_PAD_OVERHANG {
                    return Err(Error::Rule {
                        rule:    "m1.2",
                        what:    format!("gap between the gate line of {} and a drain strap", gate.net),
                        value:   gap,
                        limit:   M1_2_SPACING + contacts::VIA_PAD_OVERHANG,
                        meaning: "the array needs at least",
                    });
                }
            }
        }

        Ok(RowDevices { cell, plan, column_pads, column_li, gate_pads })
    }

    // ==== Netlist =============================================================

    /// One card per device and one per dummy drain net, each finger a single
    /// nf = 1 device multiplied by m.
    pub fn cards(&self) -> Vec<MosCard> {
        let card = |name: String, drain: &str, gate: &str, source: &str, count: u32| MosCard {
            name,
            model: self.kind.model().to_string(),
            drain: drain.to_string(),
            gate: gate.to_string(),
            source: source.to_string(),
            body: self.body.clone(),
            width: self.width,
            length: self.length,
            fingers: 1,
            multiplier: count,
        };
        let mut cards: Vec<MosCard> = self
            .devices
            .iter()
            .map(|d| card(format!("M{}", d.name), &d.drain, &d.gate, &d.source, d.params.fingers))
            .collect();

        let mut dummies: Vec<(String, u32)> = Vec::new();
        for row in 0..self.pattern.rows().len() {
            for net in self.plan(row).dummy_drains {
                match dummies.iter_mut().find(|(drain, _)| *drain == net) {
                    Some((_, count)) => *count += 1,
                    None => dummies.push((net, 1)),
                }
            }
        }
        for (i, (net, count)) in dummies.iter().enumerate() {
            cards.push(card(format!("MD{}", i + 1), net, &self.body, &self.body, *count));
        }
        cards
    }
}
