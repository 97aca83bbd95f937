// ------------------------------------------------------------------------------
// check/rings.rs           Guard-ring closure proof by flood fill
// ------------------------------------------------------------------------------

use std::collections::VecDeque;
use std::fmt;
use std::ops::Range;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsStrans};

use crate::error::{Error, Result};
use crate::geom::{Orientation, Point, Rect, Transform};
use crate::tech::{Layer, DIFF, TAP};

/// References nested deeper than this are taken for a loop.
const DEEPEST_NESTING: usize = 32;

/// Frame around the shapes, in nanometres.
const FRAME: i64 = 1000;

// ==== Shapes ==================================================================

/// The tap and device diffusion of one cell, flattened, in nanometres.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Shapes {
    pub tap:       Vec<Rect>,
    pub diffusion: Vec<Rect>,
}

fn unreadable(path: &Path, text: impl fmt::Display) -> Error {
    Error::Io(format!("{}: {text}", path.display()))
}

/// Position of a point in micrometres.
fn point_place(x: i64, y: i64) -> String {
    format!("({:.3}, {:.3}) um", x as f64 / 1000.0, y as f64 / 1000.0)
}

/// The tap and diffusion of a cell in a GDS file.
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

/// Tap or diffusion, the two layers that the check reads.
fn checked_layer(layer: i16, datatype: i16) -> Option<Layer> {
    [TAP, DIFF].into_iter().find(|l| l.number == layer && l.datatype == datatype)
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
    (every_corner && !rect.is_empty()).then_some(rect)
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
                if layer == TAP {
                    shapes.tap.push(rect);
                } else {
                    shapes.diffusion.push(rect);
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
    group: Vec<Option<usize>>,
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

fn grid(shapes: &Shapes) -> Grid {
    let all: Vec<&Rect> = shapes.tap.iter().chain(&shapes.diffusion).collect();
    let extent = Rect::bounding(all.iter().copied()).expect("shapes to grid").expand(FRAME);
    let mut xs: Vec<i64> = all.iter().flat_map(|r| [r.x0, r.x1]).chain([extent.x0, extent.x1]).collect();
    let mut ys: Vec<i64> = all.iter().flat_map(|r| [r.y0, r.y1]).chain([extent.y0, extent.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();

    let mut grid = Grid { group: vec![None; (xs.len() - 1) * (ys.len() - 1)], xs, ys };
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
    grid
}

// ==== Proof ===================================================================

/// One ring that does not enclose every device diffusion.
#[derive(Debug, Clone, PartialEq)]
pub struct Opening {
    /// Ring number, 1 for the outermost.
    pub ring:    usize,
    pub rings:   usize,
    /// Where the fill enters the ring's extent, in nanometres.
    pub gaps:    Vec<Rect>,
    /// Device diffusion that the ring leaves outside or covers, in nanometres.
    pub outside: Vec<Rect>,
}

/// Position of a rectangle in micrometres.
pub fn place(rect: &Rect) -> String {
    let um = |nm: i64| format!("{:.3}", nm as f64 / 1000.0);
    format!("x {} to {}, y {} to {} um", um(rect.x0), um(rect.x1), um(rect.y0), um(rect.y1))
}

impl fmt::Display for Opening {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let ring = format!("ring {} of {}", self.ring, self.rings);
        let mut lines = Vec::new();
        for gap in &self.gaps {
            lines.push(format!("{ring} is open at {}", place(gap)));
        }
        for diffusion in &self.outside {
            lines.push(format!("{ring} does not enclose device diffusion at {}", place(diffusion)));
        }
        write!(f, "{}", lines.join("\n"))
    }
}

/// The openings of the given number of nested rings; none when all are closed.
///
/// The rings are the tap groups of largest extent, and each is proven with
/// its own shapes as the only walls, so that no other tap can close it. The
/// fill steps to all eight neighbours, so taps that meet only at a corner
/// leave a ring open. A diffusion shape counts as enclosed only where no
/// cell of it is reached or covered by the ring.
pub fn prove(shapes: &Shapes, rings: usize, cell: &str) -> Result<Vec<Opening>> {
    if rings == 0 {
        return Err(Error::Parameter(format!("no ring of {cell} is asked for")));
    }
    if shapes.diffusion.is_empty() {
        return Err(Error::Parameter(format!("{cell} has no device diffusion to enclose")));
    }
    if shapes.tap.is_empty() {
        return Err(Error::Parameter(format!("{cell} has no tap, so no ring can be found")));
    }
    let grid = grid(shapes);

    // Rings: the tap groups of largest extent
    let mut extents: Vec<Option<Rect>> = Vec::new();
    for (index, group) in grid.group.iter().enumerate() {
        let Some(group) = *group else { continue };
        if extents.len() <= group {
            extents.resize(group + 1, None);
        }
        let cell_extent = grid.extent(index);
        extents[group] = Some(extents[group].map_or(cell_extent, |e| e.union(&cell_extent)));
    }
    let mut extents: Vec<(usize, Rect)> =
        extents.into_iter().enumerate().map(|(g, e)| (g, e.expect("a group has cells"))).collect();
    extents.sort_by_key(|(_, r)| (std::cmp::Reverse(r.width() as i128 * r.height() as i128), *r));
    if extents.len() < rings {
        let found = match extents.len() {
            1 => "one tap group".to_string(),
            count => format!("{count} tap groups"),
        };
        return Err(Error::Parameter(format!("{cell} has {found} where {rings} nested rings are expected")));
    }

    let mut openings = Vec::new();
    for (number, (group, extent)) in extents.iter().take(rings).enumerate() {
        let wall: Vec<bool> = grid.group.iter().map(|g| *g == Some(*group)).collect();
        let reached = fill(&grid, &wall);
        let mut outside: Vec<Rect> = shapes
            .diffusion
            .iter()
            .filter(|d| grid.covered(d).into_iter().any(|index| reached[index] || wall[index]))
            .copied()
            .collect();
        if outside.is_empty() {
            continue;
        }
        outside.sort_by_key(|r| (r.y0, r.x0, r.y1, r.x1));
        outside.dedup();
        openings.push(Opening { ring: number + 1, rings, gaps: gaps(&grid, &reached, &wall, extent), outside });
    }
    Ok(openings)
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

    let mut seen = vec![false; grid.group.len()];
    let mut found = Vec::new();
    for start in inside {
        if seen[start] || !entry(start) {
            continue;
        }
        seen[start] = true;
        let mut rect = grid.extent(start);
        let mut queue = VecDeque::from([start]);
        while let Some(index) = queue.pop_front() {
            for neighbour in grid.neighbours(index, true) {
                if !seen[neighbour] && entry(neighbour) {
                    seen[neighbour] = true;
                    rect = rect.union(&grid.extent(neighbour));
                    queue.push_back(neighbour);
                }
            }
        }
        found.push(rect);
    }
    found.sort_by_key(|r| (r.y0, r.x0, r.y1, r.x1));
    found
}

/// Reads a cell and proves its rings.
pub fn check(path: &Path, cell: &str, rings: usize) -> Result<Vec<Opening>> {
    prove(&read(path, cell)?, rings, cell)
}
