// ------------------------------------------------------------------------------
// check/rings.rs           Guard-ring closure and each device in its rings
// ------------------------------------------------------------------------------

use std::collections::{BTreeMap, VecDeque};
use std::fmt;
use std::ops::Range;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsStrans};

use crate::error::{Error, Result};
use crate::geom::{Orientation, Point, Rect, Transform};
use crate::layout::{Mark, Part};
use crate::prims::ring::RingKind;
use crate::tech::{Layer, CAPM, DIFF, DNWELL, NSDM, NWELL, POLY, POLYRES, PSDM, TAP};

/// References nested deeper than this are taken for a loop.
const DEEPEST_NESTING: usize = 32;

/// Frame around the shapes, in nanometres.
const FRAME: i64 = 1000;

// ==== Shapes ==================================================================

/// What a ring guards, each read from its own layer.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Guarded {
    Diffusion,
    Resistor,
    Plate,
}

impl Guarded {
    pub const ALL: [Guarded; 3] = [Guarded::Diffusion, Guarded::Resistor, Guarded::Plate];

    pub fn layer(&self) -> Layer {
        match self {
            Guarded::Diffusion => DIFF,
            Guarded::Resistor => POLYRES,
            Guarded::Plate => CAPM,
        }
    }

    pub fn noun(&self) -> &'static str {
        match self {
            Guarded::Diffusion => "device diffusion",
            Guarded::Resistor => "resistor body",
            Guarded::Plate => "MIM plate",
        }
    }
}

/// Layers that tell a device's type and a ring's kind.
pub const CONTEXT: [Layer; 5] = [POLY, NSDM, PSDM, NWELL, DNWELL];

/// The tap of one cell, what its rings guard and the layers that tell
/// devices and rings apart, flattened, in nanometres.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Shapes {
    pub tap:     Vec<Rect>,
    pub guarded: Vec<(Guarded, Rect)>,
    pub context: Vec<(Layer, Rect)>,
}

impl Shapes {
    /// Shapes of one kind of guarded layer only.
    pub fn of(&self, kind: Guarded) -> Vec<Rect> {
        self.guarded.iter().filter(|(k, _)| *k == kind).map(|(_, r)| *r).collect()
    }
}

fn unreadable(path: &Path, text: impl fmt::Display) -> Error {
    Error::Io(format!("{}: {text}", path.display()))
}

/// Position of a point in micrometres.
fn point_place(x: i64, y: i64) -> String {
    format!("({:.3}, {:.3}) um", x as f64 / 1000.0, y as f64 / 1000.0)
}

/// The tap and guarded shapes of a cell in a GDS file.
pub fn read(path: &Path, cell: &str) -> Result<Shapes> {
    if !path.is_file() {
        return Err(unreadable(path, "no such file"));
    }
    let library =
        GdsLibrary::load(path).map_err(|e| unreadable(path, format!("cannot be read as GDS ({e:?})")))?;

    let scale = library.units.db_unit() / 1e-9;
    if !(scale >= 1.0 && (scale - scale.round()).abs() < 1e-6) {
        let unit = library.units.db_unit();
        return Err(unreadable(path, format!("database unit of {unit} m is not a whole number of nanometres")));
    }
    let scale = scale.round() as i64;

    if !library.structs.iter().any(|s| s.name == cell) {
        return Err(unreadable(path, format!("holds no cell {cell}")));
    }
    let mut shapes = Shapes::default();
    flatten(&library, path, cell, scale, &mut Vec::new(), &mut shapes)?;
    Ok(shapes)
}

fn orientation(strans: &Option<GdsStrans>, path: &Path, cell: &str) -> Result<Orientation> {
    let Some(strans) = strans else { return Ok(Orientation::R0) };
    if strans.abs_mag || strans.abs_angle || strans.mag.is_some_and(|m| m != 1.0) {
        return Err(unreadable(path, format!("{cell} places a cell magnified or at an absolute angle")));
    }
    let angle = strans.angle.unwrap_or(0.0);
    let quarter = [0.0, 90.0, 180.0, 270.0]
        .iter()
        .position(|&q| q == angle.rem_euclid(360.0))
        .ok_or_else(|| unreadable(path, format!("{cell} places a cell at {angle} degrees")))?;
    use Orientation::*;
    Ok(match (strans.reflected, quarter) {
        (false, 0) => R0,
        (false, 1) => R90,
        (false, 2) => R180,
        (false, _) => R270,
        (true, 0) => MX,
        (true, 1) => MXR90,
        (true, 2) => MY,
        (true, _) => MYR90,
    })
}

/// Tap, the guarded layers and the context, the layers that the check reads.
fn checked_layer(layer: i16, datatype: i16) -> Option<Layer> {
    let mut layers = vec![TAP];
    layers.extend(Guarded::ALL.iter().map(Guarded::layer));
    layers.extend(CONTEXT);
    layers.into_iter().find(|l| l.number == layer && l.datatype == datatype)
}

/// A closed axis-parallel rectangle, or None for any other outline.
fn rectangle(points: &[(i64, i64)]) -> Option<Rect> {
    let points = match points {
        [first @ .., last] if points.len() == 5 && first[0] == *last => first,
        _ if points.len() == 4 => points,
        _ => return None,
    };
    let xs: Vec<i64> = points.iter().map(|p| p.0).collect();
    let ys: Vec<i64> = points.iter().map(|p| p.1).collect();
    let rect = Rect::new(*xs.iter().min()?, *ys.iter().min()?, *xs.iter().max()?, *ys.iter().max()?);
    let corners = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1)];
    let every_corner = corners.iter().all(|c| points.contains(c));

    // Four corners joined across a diagonal draw two triangles, not the box.
    let square_edges = (0..4).all(|k| {
        let (a, b) = (points[k], points[(k + 1) % 4]);
        a.0 == b.0 || a.1 == b.1
    });
    (every_corner && square_edges && !rect.is_empty()).then_some(rect)
}

fn flatten(
    library: &GdsLibrary,
    path: &Path,
    cell: &str,
    scale: i64,
    placements: &mut Vec<Transform>,
    shapes: &mut Shapes,
) -> Result<()> {
    if placements.len() > DEEPEST_NESTING {
        return Err(unreadable(path, format!("references below {cell} nest deeper than {DEEPEST_NESTING}")));
    }
    let structure = library
        .structs
        .iter()
        .find(|s| s.name == cell)
        .ok_or_else(|| unreadable(path, format!("places a cell {cell} that it does not hold")))?;

    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let Some(layer) = checked_layer(boundary.layer, boundary.datatype) else { continue };
                let points: Vec<(i64, i64)> =
                    boundary.xy.iter().map(|p| (p.x as i64 * scale, p.y as i64 * scale)).collect();
                let rect = rectangle(&points).ok_or_else(|| {
                    let (x, y) = points.first().copied().unwrap_or_default();
                    let at = point_place(x, y);
                    unreadable(path, format!("{cell} has a {} outline that is not a rectangle, from {at}", layer.name))
                })?;
                let rect = placements.iter().rev().fold(rect, |r, t| t.rect(&r));
                match Guarded::ALL.into_iter().find(|kind| kind.layer() == layer) {
                    Some(kind) => shapes.guarded.push((kind, rect)),
                    None if layer == TAP => shapes.tap.push(rect),
                    None => shapes.context.push((layer, rect)),
                }
            }
            GdsElement::GdsPath(p) if checked_layer(p.layer, p.datatype).is_some() => {
                return Err(unreadable(path, format!("{cell} has a path on layer {}/{}", p.layer, p.datatype)));
            }
            GdsElement::GdsBox(b) if checked_layer(b.layer, b.boxtype).is_some() => {
                return Err(unreadable(path, format!("{cell} has a box on layer {}/{}", b.layer, b.boxtype)));
            }
            GdsElement::GdsNode(n) if checked_layer(n.layer, n.nodetype).is_some() => {
                return Err(unreadable(path, format!("{cell} has a node on layer {}/{}", n.layer, n.nodetype)));
            }
            GdsElement::GdsArrayRef(a) => {
                let text = format!("{cell} places {} as an array, which the check does not read", a.name);
                return Err(unreadable(path, text));
            }
            GdsElement::GdsStructRef(reference) => {
                let at = Point::new(reference.xy.x as i64 * scale, reference.xy.y as i64 * scale);
                let transform = Transform::new(orientation(&reference.strans, path, cell)?, at.x, at.y);
                placements.push(transform);
                flatten(library, path, &reference.name, scale, placements, shapes)?;
                placements.pop();
            }
            _ => {}
        }
    }
    Ok(())
}

// ==== Compressed grid =========================================================

/// Cells between the distinct x and y edges of the shapes, with a frame of
/// cells all round, indexed row by row.
struct Grid {
    xs:    Vec<i64>,
    ys:    Vec<i64>,
    /// Tap group of each cell that a tap shape covers.
    group:  Vec<Option<usize>>,
    groups: usize,
}

impl Grid {
    fn columns(&self) -> usize {
        self.xs.len() - 1
    }

    fn rows(&self) -> usize {
        self.ys.len() - 1
    }

    fn index(&self, column: usize, row: usize) -> usize {
        row * self.columns() + column
    }

    fn position(&self, index: usize) -> (usize, usize) {
        (index % self.columns(), index / self.columns())
    }

    fn extent(&self, index: usize) -> Rect {
        let (column, row) = self.position(index);
        Rect::new(self.xs[column], self.ys[row], self.xs[column + 1], self.ys[row + 1])
    }

    /// Column and row ranges of the cells that a rectangle covers.
    fn span(&self, rect: &Rect) -> (Range<usize>, Range<usize>) {
        let at = |edges: &[i64], value: i64| edges.binary_search(&value).expect("an edge of the grid");
        (at(&self.xs, rect.x0)..at(&self.xs, rect.x1), at(&self.ys, rect.y0)..at(&self.ys, rect.y1))
    }

    fn covered(&self, rect: &Rect) -> Vec<usize> {
        let (columns, rows) = self.span(rect);
        rows.flat_map(|row| columns.clone().map(move |column| (column, row)))
            .map(|(column, row)| self.index(column, row))
            .collect()
    }

    fn neighbours(&self, index: usize, diagonal: bool) -> Vec<usize> {
        let steps: &[(i64, i64)] = if diagonal {
            &[(-1, -1), (0, -1), (1, -1), (-1, 0), (1, 0), (-1, 1), (0, 1), (1, 1)]
        } else {
            &[(0, -1), (-1, 0), (1, 0), (0, 1)]
        };
        let (column, row) = self.position(index);
        steps
            .iter()
            .map(|(across, up)| (column as i64 + across, row as i64 + up))
            .filter(|&(c, r)| c >= 0 && r >= 0 && (c as usize) < self.columns() && (r as usize) < self.rows())
            .map(|(c, r)| self.index(c as usize, r as usize))
            .collect()
    }

    fn on_frame(&self, index: usize) -> bool {
        let (column, row) = self.position(index);
        column == 0 || row == 0 || column + 1 == self.columns() || row + 1 == self.rows()
    }
}

/// The grid of the tap and guarded shapes, with the edges of further
/// rectangles among its lines.
fn grid(shapes: &Shapes, further: &[Rect]) -> Grid {
    let all: Vec<&Rect> =
        shapes.tap.iter().chain(shapes.guarded.iter().map(|(_, r)| r)).chain(further.iter()).collect();
    let extent = Rect::bounding(all.iter().copied()).expect("shapes to grid").expand(FRAME);
    let mut xs: Vec<i64> = all.iter().flat_map(|r| [r.x0, r.x1]).chain([extent.x0, extent.x1]).collect();
    let mut ys: Vec<i64> = all.iter().flat_map(|r| [r.y0, r.y1]).chain([extent.y0, extent.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();

    let mut grid = Grid { group: vec![None; (xs.len() - 1) * (ys.len() - 1)], groups: 0, xs, ys };
    let mut tap = vec![false; grid.group.len()];
    for rect in &shapes.tap {
        for index in grid.covered(rect) {
            tap[index] = true;
        }
    }

    // Tap groups by shared edges
    let mut next = 0;
    for start in 0..tap.len() {
        if !tap[start] || grid.group[start].is_some() {
            continue;
        }
        grid.group[start] = Some(next);
        let mut queue = VecDeque::from([start]);
        while let Some(index) = queue.pop_front() {
            for neighbour in grid.neighbours(index, false) {
                if tap[neighbour] && grid.group[neighbour].is_none() {
                    grid.group[neighbour] = Some(next);
                    queue.push_back(neighbour);
                }
            }
        }
        next += 1;
    }
    grid.groups = next;
    grid
}

// ==== Proof ===================================================================

/// One way in which a cell's rings fail to guard what they should.
#[derive(Debug, Clone, PartialEq)]
pub enum Finding {
    /// More or fewer closed rings than the catalogue states.
    Count { found: usize, stated: usize },
    /// A tap group that does not close round the guarded shapes within its
    /// extent, with the places where the fill enters that extent.
    Open { ring: Rect, gaps: Vec<Rect>, outside: Vec<(Guarded, Rect)> },
    /// A guarded shape in no ring and beyond the extent of every tap group.
    Loose { kind: Guarded, shape: Rect },
}

/// Position of a rectangle in micrometres.
pub fn place(rect: &Rect) -> String {
    let um = |nm: i64| format!("{:.3}", nm as f64 / 1000.0);
    format!("x {} to {}, y {} to {} um", um(rect.x0), um(rect.x1), um(rect.y0), um(rect.y1))
}

fn rings_named(count: usize) -> String {
    match count {
        0 => "no closed ring".to_string(),
        1 => "one closed ring".to_string(),
        count => format!("{count} closed rings"),
    }
}

impl fmt::Display for Finding {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Finding::Count { found, stated } => {
                write!(f, "{} found where the catalogue states {stated}", rings_named(*found))
            }
            Finding::Open { ring, gaps, outside } => {
                let ring = format!("the ring at {}", place(ring));
                let mut lines: Vec<String> =
                    gaps.iter().map(|gap| format!("{ring} is open at {}", place(gap))).collect();
                for (kind, shape) in outside {
                    lines.push(format!("{ring} does not enclose {} at {}", kind.noun(), place(shape)));
                }
                write!(f, "{}", lines.join("\n"))
            }
            Finding::Loose { kind, shape } => {
                write!(f, "{} at {} lies outside every ring", kind.noun(), place(shape))
            }
        }
    }
}

/// One tap group proven with its own shapes as the only walls.
struct Proof {
    group:   usize,
    extent:  Rect,
    wall:    Vec<bool>,
    reached: Vec<bool>,
    /// Hole of each cell that the fill does not reach, numbered within the group.
    hole:    Vec<Option<usize>>,
    holes:   usize,
}

impl Proof {
    /// The hole that holds every cell of a shape, if one does.
    fn holding(&self, cells: &[usize]) -> Option<usize> {
        let first = self.hole[*cells.first()?]?;
        cells.iter().all(|&index| self.hole[index] == Some(first)).then_some(first)
    }
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

fn by_place(rect: &Rect) -> (i64, i64, i64, i64) {
    (rect.y0, rect.x0, rect.y1, rect.x1)
}

/// Every way in which the rings fail to guard the cell; none when they guard it.
///
/// A ring is a hole of one tap group: the cells that a fill from the frame
/// does not reach when that group's shapes are the only walls, joined
/// through all eight neighbours. The fill steps to all eight neighbours too,
/// so taps that meet only at a corner leave a ring open, and no other tap
/// can close it. Rings may be nested, side by side or share a side, and a
/// gap anywhere in a loop of tap takes one ring from the count. The cell
/// passes when the rings are as many as stated and every guarded shape lies
/// wholly in one and on no tap. A cell that fails also gets, for each tap
/// group whose extent overlaps a shape outside its rings, the places where
/// the fill enters that extent, so that an open ring is named where it lies.
pub fn prove(shapes: &Shapes, rings: usize, cell: &str) -> Result<Vec<Finding>> {
    if rings == 0 {
        return Err(Error::Parameter(format!("no ring of {cell} is asked for")));
    }
    if shapes.guarded.is_empty() {
        return Err(Error::Parameter(format!(
            "{cell} has no device diffusion, resistor body or MIM plate to enclose"
        )));
    }
    if shapes.tap.is_empty() {
        return Err(Error::Parameter(format!("{cell} has no tap, so no ring can be found")));
    }
    let grid = grid(shapes, &[]);
    let proofs = proofs(&grid);

    let mut guarded = shapes.guarded.clone();
    guarded.sort_by_key(|(kind, r)| (by_place(r), *kind));
    guarded.dedup();
    let cells: Vec<Vec<usize>> = guarded.iter().map(|(_, r)| grid.covered(r)).collect();

    let found: usize = proofs.iter().map(|p| p.holes).sum();
    let off_tap = |own: &Vec<usize>| own.iter().all(|&index| grid.group[index].is_none());
    let enclosed: Vec<bool> =
        cells.iter().map(|own| off_tap(own) && proofs.iter().any(|p| p.holding(own).is_some())).collect();
    if found == rings && enclosed.iter().all(|&e| e) {
        return Ok(Vec::new());
    }

    let mut findings = Vec::new();
    if found != rings {
        findings.push(Finding::Count { found, stated: rings });
    }

    // Groups round shapes that lie outside their rings
    for proof in &proofs {
        let outside: Vec<(Guarded, Rect)> = guarded
            .iter()
            .zip(&cells)
            .filter(|((_, shape), own)| overlaps(shape, &proof.extent) && proof.holding(own).is_none())
            .map(|(shape, _)| *shape)
            .collect();
        if !outside.is_empty() {
            let gaps = gaps(&grid, &proof.reached, &proof.wall, &proof.extent);
            findings.push(Finding::Open { ring: proof.extent, gaps, outside });
        }
    }

    // Shapes beyond every group
    for ((kind, shape), inside) in guarded.iter().zip(&enclosed) {
        if !inside && !proofs.iter().any(|p| overlaps(shape, &p.extent)) {
            findings.push(Finding::Loose { kind: *kind, shape: *shape });
        }
    }
    Ok(findings)
}

/// Every tap group proven with its own shapes as the only walls, the widest
/// first.
fn proofs(grid: &Grid) -> Vec<Proof> {
    let mut extents: Vec<Option<Rect>> = vec![None; grid.groups];
    for (index, group) in grid.group.iter().enumerate() {
        if let Some(group) = *group {
            let cell_extent = grid.extent(index);
            extents[group] = Some(extents[group].map_or(cell_extent, |e| e.union(&cell_extent)));
        }
    }
    let mut proofs: Vec<Proof> = extents
        .into_iter()
        .enumerate()
        .map(|(group, extent)| {
            let wall: Vec<bool> = grid.group.iter().map(|g| *g == Some(group)).collect();
            let reached = fill(grid, &wall);
            let (hole, holes) = holes(grid, &wall, &reached);
            Proof { group, extent: extent.expect("a group has cells"), wall, reached, hole, holes }
        })
        .collect();
    let area = |r: &Rect| r.width() as i128 * r.height() as i128;
    proofs.sort_by_key(|p| (std::cmp::Reverse(area(&p.extent)), by_place(&p.extent)));
    proofs
}

/// Cells that the fill from the frame reaches.
fn fill(grid: &Grid, wall: &[bool]) -> Vec<bool> {
    let mut reached = vec![false; grid.group.len()];
    let mut queue: VecDeque<usize> = (0..reached.len()).filter(|&index| grid.on_frame(index)).collect();
    for &index in &queue {
        reached[index] = true;
    }
    while let Some(index) = queue.pop_front() {
        for neighbour in grid.neighbours(index, true) {
            if !reached[neighbour] && !wall[neighbour] {
                reached[neighbour] = true;
                queue.push_back(neighbour);
            }
        }
    }
    reached
}

/// The cells that neither the fill nor the walls take, joined into numbered
/// holes through all eight neighbours, and the number of holes.
fn holes(grid: &Grid, wall: &[bool], reached: &[bool]) -> (Vec<Option<usize>>, usize) {
    let free = |index: usize| !wall[index] && !reached[index];
    let mut hole = vec![None; grid.group.len()];
    let mut number = 0;
    for start in 0..hole.len() {
        if !free(start) || hole[start].is_some() {
            continue;
        }
        hole[start] = Some(number);
        let mut queue = VecDeque::from([start]);
        while let Some(index) = queue.pop_front() {
            for neighbour in grid.neighbours(index, true) {
                if free(neighbour) && hole[neighbour].is_none() {
                    hole[neighbour] = Some(number);
                    queue.push_back(neighbour);
                }
            }
        }
        number += 1;
    }
    (hole, number)
}

/// Reached cells inside a ring's extent that touch its outside, merged into
/// one rectangle for each connected run.
fn gaps(grid: &Grid, reached: &[bool], wall: &[bool], extent: &Rect) -> Vec<Rect> {
    let inside: Vec<usize> = grid.covered(extent);
    let mut within = vec![false; grid.group.len()];
    for &index in &inside {
        within[index] = true;
    }
    let entry = |index: usize| {
        within[index]
            && reached[index]
            && !wall[index]
            && grid.neighbours(index, true).into_iter().any(|n| !within[n])
    };

    runs(grid, inside, true, entry)
}

/// Reads a cell and proves its rings.
pub fn check(path: &Path, cell: &str, rings: usize) -> Result<Vec<Finding>> {
    prove(&read(path, cell)?, rings, cell)
}

// ==== Stated rings ============================================================

/// A ring as the catalogue states it: a name, the kind of tap, and the
/// netlist instances that it guards.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Stated {
    pub name:    String,
    pub kind:    RingKind,
    pub devices: Vec<String>,
}

impl Stated {
    pub fn new(name: &str, kind: RingKind, devices: &[String]) -> Stated {
        Stated { name: name.to_string(), kind, devices: devices.to_vec() }
    }
}

pub fn kind_noun(kind: RingKind) -> &'static str {
    match kind {
        RingKind::PTap => "p-tap",
        RingKind::NWell => "n-well",
    }
}

fn part_noun(part: Part) -> &'static str {
    match part {
        Part::Channel => "channel",
        Part::Diffusion => "diffusion",
        Part::Resistor => "resistor body",
        Part::Plate => "MIM plate",
    }
}

/// One way in which a device is not where the statement of its rings puts it.
#[derive(Debug, Clone, PartialEq)]
pub enum Misplaced {
    /// A drawn channel, resistor body, MIM plate or diffusion island that
    /// marks no device.
    Unmarked { part: Part, shape: Rect },
    /// A mark that the drawn layers do not bear out.
    Undrawn { device: String, part: Part, shape: Rect },
    /// Two devices marked on one place.
    Shared { first: String, second: String, shape: Rect },
    /// A device that no stated ring names.
    Unstated { device: String },
    /// A stated device with no mark.
    Unknown { device: String, ring: String },
    /// A device whose channels are neither all n+ nor all p+ implant.
    Untyped { device: String },
    /// A device stated in no ring of the kind that its type needs.
    Needs { device: String, what: &'static str, kind: RingKind },
    /// A stated device in no closed ring of the stated kind.
    Outside { device: String, ring: String, kind: RingKind, extent: Rect },
    /// Devices stated in one ring that lie in no one closed ring.
    Split { ring: String, devices: Vec<String> },
    /// Two stated rings that are one ring of the layout.
    Merged { first: String, second: String },
}

impl fmt::Display for Misplaced {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Misplaced::Unmarked { part, shape } => {
                write!(f, "{} at {} belongs to no device of the netlist", part_noun(*part), place(shape))
            }
            Misplaced::Undrawn { device, part, shape } => {
                write!(f, "device {device} is marked as a {} at {}, which is not drawn there", part_noun(*part), place(shape))
            }
            Misplaced::Shared { first, second, shape } => {
                write!(f, "devices {first} and {second} are both marked at {}", place(shape))
            }
            Misplaced::Unstated { device } => write!(f, "device {device} is stated in no ring"),
            Misplaced::Unknown { device, ring } => {
                write!(f, "device {device}, stated in the ring {ring}, is not drawn")
            }
            Misplaced::Untyped { device } => {
                write!(f, "device {device} has channels under neither n+ nor p+ implant alone")
            }
            Misplaced::Needs { device, what, kind } => {
                write!(f, "{what} {device} is stated in no {} ring", kind_noun(*kind))
            }
            Misplaced::Outside { device, ring, kind, extent } => write!(
                f,
                "device {device} at {} lies in no closed {} ring, and is stated in the ring {ring}",
                place(extent),
                kind_noun(*kind)
            ),
            Misplaced::Split { ring, devices } => write!(
                f,
                "the devices {} stated in the ring {ring} lie in no one closed ring",
                devices.join(", ")
            ),
            Misplaced::Merged { first, second } => {
                write!(f, "the rings {first} and {second} are stated apart and are one ring of the layout")
            }
        }
    }
}

/// Which grid cells each layer covers.
struct Cover {
    on: BTreeMap<(i16, i16), Vec<bool>>,
}

impl Cover {
    fn new(grid: &Grid, shapes: &Shapes) -> Cover {
        let mut on: BTreeMap<(i16, i16), Vec<bool>> = BTreeMap::new();
        let mut layers: Vec<(Layer, Rect)> = shapes.tap.iter().map(|r| (TAP, *r)).collect();
        layers.extend(shapes.guarded.iter().map(|(kind, r)| (kind.layer(), *r)));
        layers.extend(shapes.context.iter().copied());
        for layer in [TAP, DIFF, POLYRES, CAPM].into_iter().chain(CONTEXT) {
            on.insert((layer.number, layer.datatype), vec![false; grid.group.len()]);
        }
        for (layer, rect) in layers {
            let cells = on.get_mut(&(layer.number, layer.datatype)).expect("a read layer");
            for index in grid.covered(&rect) {
                cells[index] = true;
            }
        }
        Cover { on }
    }

    fn at(&self, layer: Layer, index: usize) -> bool {
        self.on[&(layer.number, layer.datatype)][index]
    }

    /// Whether the drawn layers make a cell a part of a device.
    fn is(&self, part: Part, index: usize) -> bool {
        let diffusion = self.at(DIFF, index);
        let poly = self.at(POLY, index);
        match part {
            Part::Channel => diffusion && poly,
            Part::Diffusion => diffusion && !poly,
            Part::Resistor => self.at(POLYRES, index),
            Part::Plate => self.at(CAPM, index),
        }
    }
}

/// Extents of the runs of cells that a test picks among the starts, joined
/// through four neighbours or all eight, in place order.
fn runs(grid: &Grid, starts: impl IntoIterator<Item = usize>, diagonal: bool, pick: impl Fn(usize) -> bool) -> Vec<Rect> {
    let mut seen = vec![false; grid.group.len()];
    let mut found = Vec::new();
    for start in starts {
        if seen[start] || !pick(start) {
            continue;
        }
        seen[start] = true;
        let mut rect = grid.extent(start);
        let mut queue = VecDeque::from([start]);
        while let Some(index) = queue.pop_front() {
            for neighbour in grid.neighbours(index, diagonal) {
                if !seen[neighbour] && pick(neighbour) {
                    seen[neighbour] = true;
                    rect = rect.union(&grid.extent(neighbour));
                    queue.push_back(neighbour);
                }
            }
        }
        found.push(rect);
    }
    found.sort_by_key(by_place);
    found
}

/// The kind of a tap group: p-tap where p+ implant alone covers every tap
/// cell, n-well where n+ implant alone and n-well cover every one.
fn group_kind(grid: &Grid, cover: &Cover, group: usize) -> Option<RingKind> {
    let cells: Vec<usize> = (0..grid.group.len()).filter(|&i| grid.group[i] == Some(group)).collect();
    let all = |test: &dyn Fn(usize) -> bool| cells.iter().all(|&i| test(i));
    if all(&|i| cover.at(PSDM, i) && !cover.at(NSDM, i)) {
        Some(RingKind::PTap)
    } else if all(&|i| cover.at(NSDM, i) && !cover.at(PSDM, i) && cover.at(NWELL, i)) {
        Some(RingKind::NWell)
    } else {
        None
    }
}

/// Every way in which the devices of a cell are not inside the closed rings
/// that the catalogue states for them; none when each is.
///
/// The marks name the netlist instance of each channel, diffusion, resistor
/// body and MIM plate. They are first held against the drawn layers: each
/// mark must lie on its part as drawn, no place may carry two devices, and
/// every drawn channel, resistor body, MIM plate and diffusion island must
/// carry a device. A stated ring is then the closed hole of a tap group of
/// its kind that holds every device stated in it, and each device must be
/// stated in the ring kinds that its type needs: an NMOS in a p-tap ring, a
/// PMOS in an n-well ring and an NMOS over deep n-well in both.
pub fn prove_stated(shapes: &Shapes, marks: &[Mark], stated: &[Stated], cell: &str) -> Result<Vec<Misplaced>> {
    if stated.is_empty() {
        return Err(Error::Parameter(format!("no ring of {cell} is stated")));
    }
    if let Some(empty) = stated.iter().find(|ring| ring.devices.is_empty()) {
        return Err(Error::Parameter(format!("the ring {} of {cell} is stated round no device", empty.name)));
    }
    if marks.is_empty() {
        return Err(Error::Parameter(format!("{cell} marks no device")));
    }
    if shapes.tap.is_empty() {
        return Err(Error::Parameter(format!("{cell} has no tap, so no ring can be found")));
    }
    let further: Vec<Rect> =
        marks.iter().map(|m| m.rect).chain(shapes.context.iter().map(|(_, r)| *r)).collect();
    let grid = grid(shapes, &further);
    let cover = Cover::new(&grid, shapes);
    let mut found = Vec::new();

    // Marks against the drawn layers
    let mut owner: Vec<Option<usize>> = vec![None; grid.group.len()];
    let mut devices: Vec<String> = Vec::new();
    let mut own: Vec<Vec<usize>> = Vec::new();
    let mut shared: Vec<(String, String)> = Vec::new();
    for mark in marks {
        let cells = grid.covered(&mark.rect);
        if cells.is_empty() || !cells.iter().all(|&i| cover.is(mark.part, i)) {
            found.push(Misplaced::Undrawn { device: mark.device.clone(), part: mark.part, shape: mark.rect });
        }
        let number = match devices.iter().position(|d| *d == mark.device) {
            Some(number) => number,
            None => {
                devices.push(mark.device.clone());
                own.push(Vec::new());
                devices.len() - 1
            }
        };
        for &index in &cells {
            match owner[index] {
                Some(other) if other != number => {
                    let pair = (devices[other].clone(), mark.device.clone());
                    if !shared.contains(&pair) {
                        shared.push(pair.clone());
                        found.push(Misplaced::Shared { first: pair.0, second: pair.1, shape: grid.extent(index) });
                    }
                }
                _ => owner[index] = Some(number),
            }
        }
        own[number].extend(cells);
    }

    // Drawn parts that carry no device
    let marked = |index: usize| owner[index].is_some();
    for part in [Part::Channel, Part::Resistor, Part::Plate] {
        for shape in runs(&grid, 0..grid.group.len(), false, |i| cover.is(part, i) && !marked(i)) {
            found.push(Misplaced::Unmarked { part, shape });
        }
    }
    let islands = runs(&grid, 0..grid.group.len(), false, |i| cover.at(DIFF, i));
    for island in islands {
        if !grid.covered(&island).iter().any(|&i| cover.at(DIFF, i) && marked(i)) {
            found.push(Misplaced::Unmarked { part: Part::Diffusion, shape: island });
        }
    }

    // Stated devices
    for device in &devices {
        if !stated.iter().any(|ring| ring.devices.contains(device)) {
            found.push(Misplaced::Unstated { device: device.clone() });
        }
    }
    for ring in stated {
        for device in &ring.devices {
            if !devices.contains(device) {
                found.push(Misplaced::Unknown { device: device.clone(), ring: ring.name.clone() });
            }
        }
    }

    // Ring kinds that each MOS type needs
    for (number, device) in devices.iter().enumerate() {
        let channels: Vec<usize> = own[number].iter().copied().filter(|&i| cover.is(Part::Channel, i)).collect();
        if channels.is_empty() {
            continue;
        }
        let all = |layer: Layer| channels.iter().all(|&i| cover.at(layer, i));
        let none = |layer: Layer| channels.iter().all(|&i| !cover.at(layer, i));
        let mut needs: Vec<(&'static str, RingKind)> = Vec::new();
        if all(NSDM) && none(PSDM) {
            needs.push(("NMOS", RingKind::PTap));
            if channels.iter().any(|&i| cover.at(DNWELL, i)) {
                needs.push(("NMOS over deep n-well", RingKind::NWell));
            }
        } else if all(PSDM) && none(NSDM) {
            needs.push(("PMOS", RingKind::NWell));
        } else {
            found.push(Misplaced::Untyped { device: device.clone() });
        }
        for (what, kind) in needs {
            if !stated.iter().any(|ring| ring.kind == kind && ring.devices.contains(device)) {
                found.push(Misplaced::Needs { device: device.clone(), what, kind });
            }
        }
    }

    // Each stated ring, a closed hole of its kind round all its devices
    let proofs = proofs(&grid);
    let kinds: Vec<Option<RingKind>> = proofs.iter().map(|p| group_kind(&grid, &cover, p.group)).collect();
    let mut resolved: Vec<(String, Vec<(usize, usize)>)> = Vec::new();
    for ring in stated {
        let mut common: Option<Vec<(usize, usize)>> = None;
        let mut placed = true;
        for device in &ring.devices {
            let Some(number) = devices.iter().position(|d| d == device) else { continue };
            let holding: Vec<(usize, usize)> = proofs
                .iter()
                .enumerate()
                .filter(|(p, _)| kinds[*p] == Some(ring.kind))
                .filter_map(|(p, proof)| proof.holding(&own[number]).map(|hole| (p, hole)))
                .collect();
            if holding.is_empty() {
                let extent = Rect::bounding(own[number].iter().map(|&i| grid.extent(i)).collect::<Vec<_>>().iter())
                    .expect("a marked device covers cells");
                found.push(Misplaced::Outside {
                    device: device.clone(),
                    ring: ring.name.clone(),
                    kind: ring.kind,
                    extent,
                });
                placed = false;
                continue;
            }
            common = Some(match common {
                None => holding,
                Some(before) => before.into_iter().filter(|h| holding.contains(h)).collect(),
            });
        }
        match common {
            Some(holes) if holes.is_empty() && placed => {
                found.push(Misplaced::Split { ring: ring.name.clone(), devices: ring.devices.clone() })
            }
            Some(holes) if placed => resolved.push((ring.name.clone(), holes)),
            _ => {}
        }
    }
    for (k, (first, holes)) in resolved.iter().enumerate() {
        for (second, others) in &resolved[k + 1..] {
            if holes.len() == 1 && holes == others {
                found.push(Misplaced::Merged { first: first.clone(), second: second.clone() });
            }
        }
    }
    Ok(found)
}
