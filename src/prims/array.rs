// ------------------------------------------------------------------------------
// prims/array.rs           Pattern-driven MOS array with end dummies
// ------------------------------------------------------------------------------
//
// Gates run vertically over one horizontal diffusion per row. Neighbouring
// fingers share the diffusion between them wherever its net is the same for
// both, and the diffusion is broken where it cannot be. Each row ends in a
// dummy finger at both sides, whose gate and outer diffusion are tied to the
// body. The source side of a row lies below it and the drain and gate side
// above it, where every gate has its own contacted poly head. A gate too
// short to hold its contact gets a head widened on both sides.

use crate::devices::contacts::{self, VIA_PAD};
use crate::devices::mos::{MosParams, MosType};
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::layout::{Cell, Part};
use crate::netlist::MosCard;
use crate::prims::pattern::Pattern;
use crate::tech::*;

/// The most rows that the router joins: two rows face each other across one
/// shared source bus, or across their own source trunks.
pub const MOST_ROWS: usize = 2;

/// The longest gate and the widest finger of the range that the sweep
/// configuration proves clean.
pub const LONGEST_GATE:  i64 = 4000;
pub const WIDEST_FINGER: i64 = 5000;

/// Width of a met1 line over one column of mcons.
pub const LINE_WIDTH: i64 = CT_1_SIZE + 2 * M1_4_MCON_ENCLOSURE;

/// Widest gate line, kept under the 3 um above which m1.3a and m1.3b ask
/// for wide-metal spacing.
pub const WIDEST_GATE_LINE: i64 = 3000;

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
        within_range("gate length", length, LONGEST_GATE)?;
        within_range("width per finger", width, WIDEST_FINGER)?;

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
        let array = MosArray { devices, pattern, body: body.to_string(), kind, width, length };
        let sources = array.source_nets();
        if sources.len() > 1 && sources.iter().any(|net| *net == array.body) {
            return Err(Error::Parameter(format!(
                "the body {} is one of the sources {sources:?}, and only an array with one \
                 source net ties its source to the body",
                array.body
            )));
        }
        for device in &array.devices {
            if array.role(&device.gate) != Role::Trunk {
                return Err(Error::Parameter(format!(
                    "device {} has its gate on {}, a source or the body, and gates reach \
                     their trunks above the row",
                    device.name, device.gate
                )));
            }
        }
        Ok(array)
    }

    /// The source nets in the order of the devices.
    pub fn source_nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for device in &self.devices {
            if !nets.contains(&device.source) {
                nets.push(device.source.clone());
            }
        }
        nets
    }

    /// The one source net of an array whose devices share it.
    pub fn shared_source(&self) -> Option<String> {
        match self.source_nets().as_slice() {
            [net] => Some(net.clone()),
            _ => None,
        }
    }

    fn device(&self, letter: char) -> &ArrayDevice {
        self.devices.iter().find(|d| d.letter == letter).expect("the pattern was checked")
    }

    pub fn role(&self, net: &str) -> Role {
        if self.devices.iter().any(|d| d.source == net) {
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

    /// The source nets of one row, nearest first, in the order in which the
    /// row's fingers name their devices.
    pub fn row_source_nets(&self, row: usize) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for &letter in self.pattern.rows()[row].iter().chain(self.devices.iter().map(|d| &d.letter)) {
            let source = &self.device(letter).source;
            if !nets.contains(source) {
                nets.push(source.clone());
            }
        }
        nets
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

    // ==== Spacing =============================================================

    /// Space from a contact column to a gate. At licon.11 alone a short gate
    /// would bring a via pad on a drain strap within m1.2 of the next gate
    /// line, and widened heads within poly.2 of each other, so the space
    /// grows as the gate shortens, up to 0.255 um at L = 0.15 um.
    pub fn gate_space(&self) -> i64 {
        let length = self.length;
        let metal = VIA_PAD + 2 * M1_2_SPACING + LINE_WIDTH - LICON_1_SIZE - length;
        let head = head_width(length) + POLY_2_SPACING - LICON_1_SIZE - length;
        grid_up(ceil_half(metal.max(head)).max(LICON_11_SPACING_GATE))
    }

    /// Centre distance from a contact column to a neighbouring gate, doubled.
    fn column_to_gate_doubled(&self) -> i64 {
        LICON_1_SIZE + 2 * self.gate_space() + self.length
    }

    /// The met1 width of every gate line: as many mcons across the head as
    /// fit its li1 while the line and its via pad keep m1.2 to the drain
    /// straps beside it and to the next gate line.
    pub fn gate_line_width(&self) -> i64 {
        let fit = contacts::count(self.head_li_width(), CT_1_SIZE, CT_2_SPACING).max(1);
        let beside = self.column_to_gate_doubled();
        let next = self.length + 2 * self.gate_space() + LICON_1_SIZE;
        let width = |n: i64| n * CT_1_SIZE + (n - 1) * CT_2_SPACING + 2 * M1_4_MCON_ENCLOSURE;
        let fits = |line: i64| {
            let at_via = line.max(VIA_PAD);
            line <= WIDEST_GATE_LINE
                && beside >= line + 2 * M1_2_SPACING + VIA_PAD
                && beside >= at_via + 2 * M1_2_SPACING + LINE_WIDTH
                && 2 * next >= at_via + line + 2 * M1_2_SPACING
        };
        (1..=fit).rev().map(width).find(|&line| fits(line)).unwrap_or(LINE_WIDTH)
    }

    /// The li1 across a gate head, over as many licons as fit its poly.
    fn head_li_width(&self) -> i64 {
        let poly = head_width(self.length) - 2 * LICON_8A_POLY_ENCLOSURE_DIRECTIONAL;
        let licons = contacts::count(poly, LICON_1_SIZE, LICON_2_SPACING).max(1);
        licons * LICON_1_SIZE + (licons - 1) * LICON_2_SPACING + 2 * LI_5_LICON_ENCLOSURE_DIRECTIONAL
    }

    // ==== Planning ============================================================

    /// Orient every finger so that the fewest diffusion breaks remain, and
    /// among those so that the end diffusions, which the dummies load, are
    /// sources where they can be.
    fn orientations(&self, row: &[char]) -> Vec<bool> {
        let sides = |letter: char, flipped: bool| {
            let device = self.device(letter);
            if flipped { (&device.drain, &device.source) } else { (&device.source, &device.drain) }
        };
        let drain_end = |net: &String| usize::from(self.role(net) != Role::Source);

        // A break costs more than both ends on drains together.
        const BREAK: usize = 3;

        // Cost up to each finger for each orientation, and the choice before it.
        let first = [drain_end(sides(row[0], false).0), drain_end(sides(row[0], true).0)];
        let mut cost: Vec<[usize; 2]> = vec![first];
        let mut back: Vec<[usize; 2]> = vec![[0, 0]];
        for i in 1..row.len() {
            let mut here = [usize::MAX; 2];
            let mut from = [0; 2];
            for now in 0..2 {
                for before in 0..2 {
                    let right = sides(row[i - 1], before == 1).1;
                    let left = sides(row[i], now == 1).0;
                    let total = cost[i - 1][before] + BREAK * usize::from(right != left);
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
        let end = |state: usize| cost[last][state] + drain_end(sides(row[last], state == 1).1);
        let mut state = if end(1) < end(0) { 1 } else { 0 };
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
        let space = self.gate_space();
        let column = |plan: &mut RowPlan, cursor: &mut i64, net: &str, first: bool| {
            let x = *cursor + if first { LICON_5C_DIFF_ENCLOSURE_DIRECTIONAL } else { space };
            plan.columns.push(Column { net: net.to_string(), x, role: self.role(net) });
            *cursor = x + LICON_1_SIZE;
        };
        let gate = |plan: &mut RowPlan, cursor: &mut i64, net: &str, dummy: Option<usize>| {
            let x = *cursor + space;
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
        let flare = grid_up(ceil_half(head_width(length) - length));
        let line_width = self.gate_line_width();
        let mcon_span = line_width - 2 * M1_4_MCON_ENCLOSURE;
        let mut gate_pads = Vec::new();
        let mut head_licons = Vec::new();
        let letters = &self.pattern.rows()[row];
        let dummies = plan.dummy_drains.clone().map(|net| self.dummy_name(&net));
        for (index, gate) in plan.gates.iter().enumerate() {
            let device = match gate.dummy {
                Some(0) => dummies[0].clone(),
                Some(_) => dummies[1].clone(),
                None => format!("M{}", self.device(letters[index - 1]).name),
            };
            cell.mark(&device, Part::Channel, Rect::new(gate.x, 0, gate.x + length, width));
            cell.add(POLY, Rect::new(gate.x, -POLY_8_ENDCAP, gate.x + length, poly_top));
            let head = Rect::new(
                gate.x - flare,
                head_y - LICON_8A_POLY_ENCLOSURE_DIRECTIONAL,
                gate.x + length + flare,
                poly_top,
            );
            if flare > 0 {
                cell.add(POLY, head);
            }
            let area = head.expand(-LICON_8A_POLY_ENCLOSURE_DIRECTIONAL);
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
                    let inset = grid_down((li.width() - mcon_span) / 2);
                    let area = Rect::new(li.x0 + inset, li.y0, li.x0 + inset + mcon_span, li.y1);
                    let mcons = contacts::fill(area, CT_1_SIZE, CT_2_SPACING);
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

        for (i, (net, count)) in self.dummy_drains().iter().enumerate() {
            cards.push(card(format!("MD{}", i + 1), net, &self.body, &self.body, *count));
        }
        cards
    }

    /// The inner nets of the dummies, each with its count of dummies, in
    /// the order of the rows and from left to right.
    fn dummy_drains(&self) -> Vec<(String, u32)> {
        let mut dummies: Vec<(String, u32)> = Vec::new();
        for row in 0..self.pattern.rows().len() {
            for net in self.plan(row).dummy_drains {
                match dummies.iter_mut().find(|(drain, _)| *drain == net) {
                    Some((_, count)) => *count += 1,
                    None => dummies.push((net, 1)),
                }
            }
        }
        dummies
    }

    /// The card of the dummies whose inner diffusion is on a net.
    fn dummy_name(&self, net: &str) -> String {
        let index = self.dummy_drains().iter().position(|(drain, _)| drain == net).expect("a dummy drain");
        format!("MD{}", index + 1)
    }
}

// ==== Sizes ===================================================================

/// Poly width of a gate head: the gate, or the least poly that encloses a
/// licon by licon.8a on both sides.
pub fn head_width(length: i64) -> i64 {
    length.max(LICON_1_SIZE + 2 * LICON_8A_POLY_ENCLOSURE_DIRECTIONAL)
}

fn ceil_half(value: i64) -> i64 {
    (value + 1).div_euclid(2)
}

/// Refuse a size beyond the range that the primitives' sign-off proves
/// clean over its sweep.
fn within_range(what: &str, value: i64, most: i64) -> Result<()> {
    if value > most {
        return Err(Error::Parameter(format!(
            "{what} of {value} nm is beyond the array generator's range, which ends at {most} nm \
             and is proven clean by the primitives' sign-off over its sweep"
        )));
    }
    Ok(())
}

/// Refuse a device beyond the range of the array generator, whose lower
/// ends are rules and whose upper ends are the sweep's.
pub fn within_array_range(params: MosParams) -> Result<()> {
    let range = |error: Error| {
        Error::Parameter(format!(
            "{error}, and the array generator's range is {} nm to {LONGEST_GATE} nm of gate length \
             and {} nm to {WIDEST_FINGER} nm of width per finger",
            POLY_1A_WIDTH, DIFFTAP_2_TRANSISTOR_WIDTH
        ))
    };
    params.check().map_err(range)?;
    within_range("gate length", params.length, LONGEST_GATE).map_err(range)?;
    within_range("width per finger", params.width, WIDEST_FINGER).map_err(range)
}
