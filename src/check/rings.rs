// ------------------------------------------------------------------------------
// check/rings.rs           Guard-ring closure proof by flood fill
// ------------------------------------------------------------------------------
//
// The grid is compressed to the distinct x and y edges of the tap and
// diffusion shapes, with one frame cell all round. Tap cells that share an
// edge form one tap group, and the largest groups by extent are the cell's
// rings. Each ring is proven on its own: every tap is a wall except those of
// the other rings, so that a closed inner ring cannot hide an open outer one.
// The fill from the frame steps to all eight neighbours, so two tap shapes
// that meet only at a corner leave the ring open.

use std::collections::VecDeque;
use std::fmt;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsStrans};

use crate::error::{Error, Result};
use crate::geom::{Orientation, Point, Rect, Transform};
use crate::tech::{Layer, DIFF, TAP};

/// References nested deeper than this are taken for a loop.
const MOST_DEPTH: usize = 32;

/// Frame around the shapes, in nanometres.
const FRAME: i64 = 1000;

// ==== Shapes ==================================================================

/// The tap and device diffusion of one cell, flattened, in nanometres.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Shapes {
    pub tap:       Vec<Rect>,
    pub diffusion: Vec<Rect>,
}

fn io(path: &Path, text: impl fmt::Display) -> Error {
    Error::Io(format!("{}: {text}", path.display()))
}

/// The tap and diffusion of a cell in a GDS file.
pub fn read(path: &Path, cell: &str) -> Result<Shapes> {
    let library = GdsLibrary::load(path).map_err(|e| io(path, format!("cannot be read as GDS ({e:?})")))?;

    let scale = library.units.db_unit() / 1e-9;
    if !(scale >= 1.0 && (scale - scale.round()).abs() < 1e-6) {
        return Err(io(path, format!("database unit of {} m is not a whole number of nanometres", library.units.db_unit())));
    }
    let scale = scale.round() as i64;

    if !library.structs.iter().any(|s| s.name == cell) {
        return Err(io(path, format!("holds no cell {cell}")));
    }
    let mut shapes = Shapes::default();
    flatten(&library, path, cell, scale, &mut Vec::new(), &mut shapes)?;
    Ok(shapes)
}

fn orientation(strans: &Option<GdsStrans>, path: &Path, cell: &str) -> Result<Orientation> {
    let Some(strans) = strans else { return Ok(Orientation::R0) };
    if strans.abs_mag || strans.abs_angle || strans.mag.is_some_and(|m| m != 1.0) {
        return Err(io(path, format!("{cell} places a cell magnified or at an absolute angle")));
    }
    let angle = strans.angle.unwrap_or(0.0);
    let quarter = [0.0, 90.0, 180.0, 270.0]
        .iter()
        .position(|&q| q == angle)
        .ok_or_else(|| io(path, format!("{cell} places a cell at {angle} degrees")))?;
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

fn is_read(layer: i16, datatype: i16) -> Option<Layer> {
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
    if placements.len() > MOST_DEPTH {
        return Err(io(path, format!("references below {cell} nest deeper than {MOST_DEPTH}")));
    }
    let structure = library
        .structs
        .iter()
        .find(|s| s.name == cell)
        .ok_or_else(|| io(path, format!("places a cell {cell} that it does not hold")))?;

    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let Some(layer) = is_read(boundary.layer, boundary.datatype) else { continue };
                let points: Vec<(i64, i64)> =
                    boundary.xy.iter().map(|p| (p.x as i64 * scale, p.y as i64 * scale)).collect();
                let rect = rectangle(&points).ok_or_else(|| {
                    io(path, format!("{cell} has a {} outline that is not a rectangle at {:?}", layer.name, points.first()))
                })?;
                let rect = placements.iter().rev().fold(rect, |r, t| t.rect(&r));
                if layer == TAP {
                    shapes.tap.push(rect);
                } else {
                    shapes.diffusion.push(rect);
                }
            }
            GdsElement::GdsPath(p) if is_read(p.layer, p.datatype).is_some() => {
                return Err(io(path, format!("{cell} has a path on layer {}/{}", p.layer, p.datatype)));
            }
            GdsElement::GdsBox(b) if is_read(b.layer, b.boxtype).is_some() => {
                return Err(io(path, format!("{cell} has a box on layer {}/{}", b.layer, b.boxtype)));
            }
            GdsElement::GdsNode(n) if is_read(n.layer, n.nodetype).is_some() => {
                return Err(io(path, format!("{cell} has a node on layer {}/{}", n.layer, n.nodetype)));
            }
            GdsElement::GdsArrayRef(a) => {
                return Err(io(path, format!("{cell} places {} as an array, which the check does not read", a.name)));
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

struct Grid {
    xs:    Vec<i64>,
    ys:    Vec<i64>,
    /// Tap group of each cell, if it is a wall.
    group: Vec<Option<usize>>,
}

impl Grid {
    fn width(&self) -> usize {
        self.xs.len() - 1
    }

    fn height(&self) -> usize {
        self.ys.len() - 1
    }

    fn index(&self, i: usize, j: usize) -> usize {
        j * self.width() + i
    }

    fn extent(&self, i: usize, j: usize) -> Rect {
        Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    /// Column and row ranges of the cells that a rectangle covers.
    fn span(&self, rect: &Rect) -> (std::ops::Range<usize>, std::ops::Range<usize>) {
        let at = |edges: &[i64], value: i64| edges.binary_search(&value).expect("an edge of the grid");
        (at(&self.xs, rect.x0)..at(&self.xs, rect.x1), at(&self.ys, rect.y0)..at(&self.ys, rect.y1))
    }

    fn neighbours(&self, i: usize, j: usize, diagonal: bool) -> impl Iterator<Item = (usize, usize)> + '_ {
        let steps: &[(i64, i64)] = if diagonal {
            &[(-1, -1), (0, -1), (1, -1), (-1, 0), (1, 0), (-1, 1), (0, 1), (1, 1)]
        } else {
            &[(0, -1), (-1, 0), (1, 0), (0, 1)]
        };
        steps.iter().filter_map(move |(di, dj)| {
            let (ni, nj) = (i as i64 + di, j as i64 + dj);
            let inside = ni >= 0 && nj >= 0 && (ni as usize) < self.width() && (nj as usize) < self.height();
            inside.then_some((ni as usize, nj as usize))
        })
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
    let mut wall = vec![false; grid.group.len()];
    for rect in &shapes.tap {
        let (columns, rows) = grid.span(rect);
        for j in rows {
            for i in columns.clone() {
                wall[grid.index(i, j)] = true;
            }
        }
    }

    // Tap groups by shared edges
    let mut next = 0;
    for start in 0..wall.len() {
        if !wall[start] || grid.group[start].is_some() {
            continue;
        }
        grid.group[start] = Some(next);
        let mut queue = VecDeque::from([(start % grid.width(), start / grid.width())]);
        while let Some((i, j)) = queue.pop_front() {
            let neighbours: Vec<_> = grid.neighbours(i, j, false).collect();
            for (ni, nj) in neighbours {
                let k = grid.index(ni, nj);
                if wall[k] && grid.group[k].is_none() {
                    grid.group[k] = Some(next);
                    queue.push_back((ni, nj));
                }
            }
        }
        next += 1;
    }
    grid
}

// ==== Proof ===================================================================

/// One ring that the fill passes, with where it enters and what it reaches.
#[derive(Debug, Clone, PartialEq)]
pub struct Opening {
    /// Ring number, 1 for the outermost.
    pub ring:    usize,
    pub rings:   usize,
    /// Open places on the ring's edge, in nanometres.
    pub gaps:    Vec<Rect>,
    /// Device diffusion that the fill reaches, in nanometres.
    pub reached: Vec<Rect>,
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
        for diffusion in &self.reached {
            lines.push(format!("{ring} lets the fill reach device diffusion at {}", place(diffusion)));
        }
        write!(f, "{}", lines.join("\n"))
    }
}

/// The openings of the given number of nested rings; none when all are closed.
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
    let groups = grid.group.iter().flatten().max().map_or(0, |g| g + 1);
    let mut extents: Vec<(usize, Rect)> = (0..groups)
        .map(|g| {
            let cells = (0..grid.group.len()).filter(|&k| grid.group[k] == Some(g));
            let rects: Vec<Rect> = cells.map(|k| grid.extent(k % grid.width(), k / grid.width())).collect();
            (g, Rect::bounding(&rects).expect("a group has cells"))
        })
        .collect();
    extents.sort_by_key(|(_, r)| (std::cmp::Reverse(r.width() as i128 * r.height() as i128), *r));
    if extents.len() < rings {
        return Err(Error::Parameter(format!(
            "{cell} has {} separate tap shapes where {rings} rings are expected",
            extents.len()
        )));
    }

    let chosen: Vec<usize> = extents.iter().take(rings).map(|(g, _)| *g).collect();
    let mut openings = Vec::new();
    for (number, (group, extent)) in extents.iter().take(rings).enumerate() {
        let wall: Vec<bool> = grid
            .group
            .iter()
            .map(|g| g.is_some_and(|g| g == *group || !chosen.contains(&g)))
            .collect();
        let reached = fill(&grid, &wall);
        let opening = Opening {
            ring:    number + 1,
            rings,
            gaps:    gaps(&grid, &reached, &wall, extent),
            reached: shapes
                .diffusion
                .iter()
                .filter(|d| {
                    let (columns, rows) = grid.span(d);
                    rows.into_iter().any(|j| columns.clone().any(|i| reached[grid.index(i, j)]))
                })
                .copied()
                .collect(),
        };
        if !opening.reached.is_empty() {
            let mut opening = opening;
            opening.reached.sort_by_key(|r| (r.y0, r.x0, r.y1, r.x1));
            opening.reached.dedup();
            openings.push(opening);
        }
    }
    Ok(openings)
}

/// Cells that the fill from the frame reaches.
fn fill(grid: &Grid, wall: &[bool]) -> Vec<bool> {
    let mut reached = vec![false; grid.group.len()];
    let mut queue = VecDeque::new();
    for j in 0..grid.height() {
        for i in 0..grid.width() {
            let frame = i == 0 || j == 0 || i + 1 == grid.width() || j + 1 == grid.height();
            if frame {
                reached[grid.index(i, j)] = true;
                queue.push_back((i, j));
            }
        }
    }
    while let Some((i, j)) = queue.pop_front() {
        for (ni, nj) in grid.neighbours(i, j, true) {
            let k = grid.index(ni, nj);
            if !reached[k] && !wall[k] {
                reached[k] = true;
                queue.push_back((ni, nj));
            }
        }
    }
    reached
}

/// Reached cells inside a ring's extent that touch its outside, merged into
/// one rectangle for each connected run.
fn gaps(grid: &Grid, reached: &[bool], wall: &[bool], extent: &Rect) -> Vec<Rect> {
    let (columns, rows) = grid.span(extent);
    let inside = |i: usize, j: usize| columns.contains(&i) && rows.contains(&j);
    let entry = |i: usize, j: usize| {
        inside(i, j)
            && reached[grid.index(i, j)]
            && !wall[grid.index(i, j)]
            && grid.neighbours(i, j, true).any(|(ni, nj)| !inside(ni, nj))
    };

    let mut seen = vec![false; grid.group.len()];
    let mut found = Vec::new();
    for j in rows.clone() {
        for i in columns.clone() {
            if seen[grid.index(i, j)] || !entry(i, j) {
                continue;
            }
            seen[grid.index(i, j)] = true;
            let mut rect = grid.extent(i, j);
            let mut queue = VecDeque::from([(i, j)]);
            while let Some((ci, cj)) = queue.pop_front() {
                for (ni, nj) in grid.neighbours(ci, cj, true) {
                    if !seen[grid.index(ni, nj)] && entry(ni, nj) {
                        seen[grid.index(ni, nj)] = true;
                        rect = rect.union(&grid.extent(ni, nj));
                        queue.push_back((ni, nj));
                    }
                }
            }
            found.push(rect);
        }
    }
    found.sort_by_key(|r| (r.y0, r.x0, r.y1, r.x1));
    found
}

/// Reads a cell and proves its rings.
pub fn check(path: &Path, cell: &str, rings: usize) -> Result<Vec<Opening>> {
    prove(&read(path, cell)?, rings, cell)
}
