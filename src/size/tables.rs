// ------------------------------------------------------------------------------
// size/tables.rs           Reader and interpolation of gm/ID tables
// ------------------------------------------------------------------------------
//
// A table holds the curves of one device type at one process corner, each
// swept over |VGS| at one temperature, finger width, length and |VDS|. Lines
// from '#' on are comments. A curve is looked up at a gm/ID on its branch
// above the peak of gm/ID, then between the swept widths and lengths.

use std::collections::BTreeMap;
use std::path::Path;

use crate::devices::mos::MosType;
use crate::error::{Error, Result};
use crate::records::records;

pub const PROCESSES:    [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
pub const COLUMNS:      [&str; 12] =
    ["temp_c", "width_um", "length_um", "vds_v", "vgs_v", "id_w", "gm_id", "gm_gds", "cgg_w", "vth_v", "cdd_w", "cdg_w"];

/// One point of a curve, at one |VGS|.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    /// |VGS| in V.
    pub vgs:    f64,
    /// |ID| per µm of finger width, in A/µm.
    pub id_w:   f64,
    /// gm/ID in 1/V.
    pub gm_id:  f64,
    pub gm_gds: f64,
    /// Cgg per µm of finger width, in F/µm.
    pub cgg_w:  f64,
    /// |VTH| in V.
    pub vth:    f64,
    /// Intrinsic Cdd per µm of finger width, in F/µm.
    pub cdd_w:  f64,
    /// |Cdg|, the drain's share of the gate charge, per µm, in F/µm.
    pub cdg_w:  f64,
}

/// A process corner at one temperature.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Corner {
    pub process: String,
    pub temp:    i64,
}

impl std::fmt::Display for Corner {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{}/{}", self.process, self.temp)
    }
}

impl std::str::FromStr for Corner {
    type Err = Error;

    /// A corner written PROCESS/TEMP, as tt/27 or ff/-40.
    fn from_str(text: &str) -> Result<Corner> {
        let refused = || Error::Parameter(format!("corner {text:?} is not PROCESS/TEMP, as tt/27 or ff/-40"));
        let (process, temp) = text.split_once('/').ok_or_else(refused)?;
        let temp = temp.parse::<i64>().map_err(|_| refused())?;
        Ok(Corner { process: process.to_string(), temp })
    }
}

/// The sweep of one curve, in whole nm, mV and °C.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
struct Key {
    mos:    &'static str,
    corner: Corner,
    width:  i64,
    length: i64,
    vds:    i64,
}

#[derive(Debug, Clone, Default)]
pub struct Tables {
    curves: BTreeMap<Key, Vec<Point>>,
}

// ==== Reader ==================================================================

fn type_name(mos: MosType) -> &'static str {
    mos.short_name()
}

fn rounded(value: f64, scale: f64) -> i64 {
    (value * scale).round() as i64
}

impl Tables {
    /// Every table of both types at every process corner in a folder.
    pub fn load(folder: &Path) -> Result<Tables> {
        let mut files = Vec::new();
        for mos in [MosType::Nfet, MosType::Pfet] {
            for process in PROCESSES {
                files.push(folder.join(format!("{}_{process}.tsv", type_name(mos))));
            }
        }
        Tables::load_files(&files)
    }

    /// Tables named TYPE_PROCESS.tsv.
    pub fn load_files(files: &[std::path::PathBuf]) -> Result<Tables> {
        let mut tables = Tables::default();
        for file in files {
            let stem = file.file_stem().and_then(|s| s.to_str()).unwrap_or("");
            let (mos, process) = stem
                .split_once('_')
                .ok_or_else(|| Error::Parameter(format!("{} is not named TYPE_PROCESS.tsv", file.display())))?;
            let mos = match mos {
                "nfet" => MosType::Nfet,
                "pfet" => MosType::Pfet,
                _ => return Err(Error::Parameter(format!("{} names no device type", file.display()))),
            };
            let text = std::fs::read_to_string(file)
                .map_err(|error| Error::Io(format!("cannot read gm/ID table {}: {error}", file.display())))?;
            tables.read(&text, &file.display().to_string(), mos, process)?;
        }
        Ok(tables)
    }

    /// Add the curves of one table's text.
    pub fn read(&mut self, text: &str, file: &str, mos: MosType, process: &str) -> Result<()> {
        let mut current: Option<(Key, Vec<Point>)> = None;
        let mut finished: Vec<(Key, Vec<Point>)> = Vec::new();
        for record in records(text, file, &COLUMNS)? {
            let at = |what: String| record.error(file, what);
            let mut numbers = [0.0; 12];
            for (column, field) in record.fields.iter().enumerate() {
                numbers[column] = field
                    .parse::<f64>()
                    .ok()
                    .filter(|value| value.is_finite())
                    .ok_or_else(|| at(format!("{} {field:?} is not a number", COLUMNS[column])))?;
            }
            let [temp, width, length, vds, vgs, id_w, gm_id, gm_gds, cgg_w, vth, cdd_w, cdg_w] = numbers;
            let key = Key {
                mos:    type_name(mos),
                corner: Corner { process: process.to_string(), temp: rounded(temp, 1.0) },
                width:  rounded(width, 1000.0),
                length: rounded(length, 1000.0),
                vds:    rounded(vds, 1000.0),
            };
            let point = Point { vgs, id_w, gm_id, gm_gds, cgg_w, vth, cdd_w, cdg_w };

            match current.as_mut() {
                Some((open, points)) if *open == key => {
                    let last = points[points.len() - 1].vgs;
                    if vgs <= last {
                        return Err(at(format!("VGS of {vgs} V does not follow {last} V")));
                    }
                    points.push(point);
                }
                _ => {
                    if finished.iter().any(|(done, _)| *done == key) || self.curves.contains_key(&key) {
                        return Err(at("the curve of this line was given before".to_string()));
                    }
                    finished.extend(current.take());
                    current = Some((key, vec![point]));
                }
            }
        }
        finished.extend(current);
        if finished.is_empty() {
            return Err(Error::Parameter(format!("{file} holds no curve")));
        }
        for (key, points) in finished {
            if points.len() < 2 {
                return Err(Error::Parameter(format!(
                    "{file}: the curve at {} um, L = {} um holds one point",
                    key.width as f64 / 1000.0,
                    key.length as f64 / 1000.0
                )));
            }
            self.curves.insert(key, points);
        }
        Ok(())
    }

    // ==== Ranges ==============================================================

    /// The corners that the tables hold for a type, tt first.
    pub fn corners(&self, mos: MosType) -> Vec<Corner> {
        let mut corners: Vec<Corner> =
            self.curves.keys().filter(|key| key.mos == type_name(mos)).map(|key| key.corner.clone()).collect();
        let rank = |corner: &Corner| PROCESSES.iter().position(|p| *p == corner.process).unwrap_or(PROCESSES.len());
        corners.sort_by_key(|corner| (rank(corner), corner.process.clone(), corner.temp));
        corners.dedup();
        corners
    }

    fn values(&self, mos: MosType, corner: &Corner, pick: impl Fn(&Key) -> i64) -> Vec<i64> {
        let mut values: Vec<i64> = self
            .curves
            .keys()
            .filter(|key| key.mos == type_name(mos) && key.corner == *corner)
            .map(pick)
            .collect();
        values.sort_unstable();
        values.dedup();
        values
    }

    /// The swept lengths in nm.
    pub fn lengths(&self, mos: MosType, corner: &Corner) -> Vec<i64> {
        self.values(mos, corner, |key| key.length)
    }

    /// The swept finger widths in nm.
    pub fn widths(&self, mos: MosType, corner: &Corner) -> Vec<i64> {
        self.values(mos, corner, |key| key.width)
    }

    fn curve(&self, mos: MosType, corner: &Corner, width: i64, length: i64, vds: i64) -> Result<&[Point]> {
        let key = Key { mos: type_name(mos), corner: corner.clone(), width, length, vds };
        self.curves.get(&key).map(Vec::as_slice).ok_or_else(|| {
            Error::Parameter(format!(
                "the tables hold no {} curve at {corner}, W = {} um, L = {} um, VDS = {} V",
                type_name(mos),
                width as f64 / 1000.0,
                length as f64 / 1000.0,
                vds as f64 / 1000.0
            ))
        })
    }

    // ==== Interpolation =======================================================

    /// The point of a curve of the tables at a gm/ID.
    pub fn at_table_length(
        &self,
        mos: MosType,
        corner: &Corner,
        width: i64,
        length: i64,
        vds: i64,
        gm_id: f64,
    ) -> Result<Point> {
        let curve = self.curve(mos, corner, width, length, vds)?;
        along(curve, gm_id).ok_or_else(|| {
            let (low, high) = reach(curve);
            Error::Parameter(format!(
                "gm/ID of {gm_id} /V is outside the tables, which reach from {low:.3} to {high:.3} /V for \
                 the {} at {corner}, L = {} um",
                type_name(mos),
                length as f64 / 1000.0
            ))
        })
    }

    /// A point at any length of the swept range, between the two swept
    /// lengths around it: ID/W and Cgg/W in 1/L and L, the rest in L.
    pub fn at(&self, mos: MosType, corner: &Corner, width: i64, length: i64, vds: i64, gm_id: f64) -> Result<Point> {
        let lengths = self.lengths(mos, corner);
        let (Some(&shortest), Some(&longest)) = (lengths.first(), lengths.last()) else {
            return Err(Error::Parameter(format!("the tables hold no {} at {corner}", type_name(mos))));
        };
        if length < shortest || length > longest {
            return Err(Error::Parameter(format!(
                "L of {} um is outside the tables, which hold {} to {} um",
                length as f64 / 1000.0,
                shortest as f64 / 1000.0,
                longest as f64 / 1000.0
            )));
        }
        if lengths.contains(&length) {
            return self.at_table_length(mos, corner, width, length, vds, gm_id);
        }
        let above = lengths.iter().position(|&l| l > length).expect("inside the range");
        let (short, long) = (lengths[above - 1], lengths[above]);
        let a = self.at_table_length(mos, corner, width, short, vds, gm_id)?;
        let b = self.at_table_length(mos, corner, width, long, vds, gm_id)?;
        let t = (length - short) as f64 / (long - short) as f64;
        let inverse = (1.0 / length as f64 - 1.0 / short as f64) / (1.0 / long as f64 - 1.0 / short as f64);
        Ok(a.towards(&b, t, inverse))
    }

    /// A point at a finger width between the swept ones, linear in width.
    /// Outside them the nearest swept width stands.
    pub fn at_width(&self, mos: MosType, corner: &Corner, width: i64, length: i64, vds: i64, gm_id: f64) -> Result<Point> {
        let widths = self.widths(mos, corner);
        let (Some(&narrowest), Some(&widest)) = (widths.first(), widths.last()) else {
            return Err(Error::Parameter(format!("the tables hold no {} at {corner}", type_name(mos))));
        };
        let width = width.clamp(narrowest, widest);
        if widths.contains(&width) {
            return self.at(mos, corner, width, length, vds, gm_id);
        }
        let above = widths.iter().position(|&w| w > width).expect("inside the range");
        let (narrow, wide) = (widths[above - 1], widths[above]);
        let a = self.at(mos, corner, narrow, length, vds, gm_id)?;
        let b = self.at(mos, corner, wide, length, vds, gm_id)?;
        let t = (width - narrow) as f64 / (wide - narrow) as f64;
        Ok(a.towards(&b, t, t))
    }
    // ==== Lookup by current density or gate voltage ===========================

    /// The point of a device carrying ID/W at a finger width, swept length
    /// and any |VDS|. Widths blend linearly as in at_width. |VDS| blends
    /// linearly between the two swept values and holds outside them.
    pub fn at_density(
        &self,
        mos: MosType,
        corner: &Corner,
        width: i64,
        length: i64,
        vds: f64,
        id_w: f64,
    ) -> Result<Point> {
        let pick = |curve: &[Point]| by_density(curve, id_w);
        let refused = || format!("{id_w:e} A/um is outside the");
        let across_width = |a: Point, b: Point, t: f64| a.towards(&b, t, t);
        let across_vds = |a: Point, b: Point, t: f64| Point { gm_id: mix(a.gm_id, b.gm_id, t), ..a.towards(&b, t, t) };
        let saturated = |high: Point, drop: f64| Point { vgs: high.vgs + drop / high.gm_gds, ..high };
        self.blended(mos, corner, width, length, vds, pick, refused, across_width, across_vds, saturated)
    }

    /// The point of a device at a |VGS|, for a mirror whose gate a diode
    /// sets. Widths and drain voltages blend as in at_density, with ID/W in
    /// its logarithm.
    pub fn at_vgs(&self, mos: MosType, corner: &Corner, width: i64, length: i64, vds: f64, vgs: f64) -> Result<Point> {
        let pick = |curve: &[Point]| by_vgs(curve, vgs);
        let refused = || format!("|VGS| of {vgs:.3} V is outside the");
        let across = |a: Point, b: Point, t: f64| Point {
            id_w: (a.id_w.ln() * (1.0 - t) + b.id_w.ln() * t).exp(),
            gm_id: mix(a.gm_id, b.gm_id, t),
            ..a.towards(&b, t, t)
        };
        let saturated = |high: Point, drop: f64| Point { id_w: high.id_w * (1.0 - drop * high.gm_id / high.gm_gds), ..high };
        self.blended(mos, corner, width, length, vds, pick, refused, across, across, saturated)
    }

    /// A point picked on the curves of the two swept widths and drain
    /// voltages around a device, and blended between them. A device whose
    /// overdrive at the higher drain voltage exceeds the lower one would sit
    /// in triode on the lower curve, so it is taken from the higher curve
    /// alone, less its output conductance over the drop in drain voltage.
    /// The blend put M11 of the first sizing, at 49 uA/um and 0.8 V, 33 mV
    /// above its simulated gate voltage.
    #[allow(clippy::too_many_arguments)]
    fn blended(
        &self,
        mos: MosType,
        corner: &Corner,
        width: i64,
        length: i64,
        vds: f64,
        pick: impl Fn(&[Point]) -> Option<Point>,
        refused: impl Fn() -> String,
        across_width: impl Fn(Point, Point, f64) -> Point,
        across_vds: impl Fn(Point, Point, f64) -> Point,
        saturated: impl Fn(Point, f64) -> Point,
    ) -> Result<Point> {
        let at_vds = |vds_mv: i64| -> Result<Point> {
            let at_width = |width: i64| -> Result<Point> {
                let curve = self.curve(mos, corner, width, length, vds_mv)?;
                pick(curve).ok_or_else(|| {
                    Error::Parameter(format!(
                        "{} {} curve at {corner}, W = {} um, L = {} um",
                        refused(),
                        type_name(mos),
                        width as f64 / 1000.0,
                        length as f64 / 1000.0
                    ))
                })
            };
            let width = width.clamp(NARROW_CURVE, WIDE_CURVE);
            if width == NARROW_CURVE || width == WIDE_CURVE {
                return at_width(width);
            }
            let t = (width - NARROW_CURVE) as f64 / (WIDE_CURVE - NARROW_CURVE) as f64;
            Ok(across_width(at_width(NARROW_CURVE)?, at_width(WIDE_CURVE)?, t))
        };
        let vds_mv = (vds * 1000.0).round() as i64;
        if vds_mv <= LOW_VDS {
            return at_vds(LOW_VDS);
        }
        if vds_mv >= HIGH_VDS {
            return at_vds(HIGH_VDS);
        }
        let high = at_vds(HIGH_VDS)?;
        let t = (vds_mv - LOW_VDS) as f64 / (HIGH_VDS - LOW_VDS) as f64;
        if high.vgs - high.vth > LOW_VDS as f64 / 1000.0 {
            // The output conductance and the drain capacitance still follow
            // the blend, which sees the knee that the higher curve alone
            // misses: M3 at 0.32 V read 15 times too little gds without it.
            let point = saturated(high, (HIGH_VDS - vds_mv) as f64 / 1000.0);
            return Ok(match at_vds(LOW_VDS) {
                Ok(low) => {
                    let knee = across_vds(low, high, t);
                    Point { gm_gds: knee.gm_gds, cdd_w: knee.cdd_w, ..point }
                }
                Err(_) => point,
            });
        }
        Ok(across_vds(at_vds(LOW_VDS)?, high, t))
    }

    /// The current density at a |VGS| on a swept curve, for a diode sized to
    /// a gate voltage.
    pub fn density_at_vgs(&self, mos: MosType, corner: &Corner, width: i64, length: i64, vgs: f64) -> Result<f64> {
        let curve = self.curve(mos, corner, width, length, HIGH_VDS)?;
        let above = curve.iter().position(|point| point.vgs >= vgs).filter(|&k| k > 0).ok_or_else(|| {
            Error::Parameter(format!("|VGS| of {vgs:.3} V is outside the {} curve at {corner}", type_name(mos)))
        })?;
        let (a, b) = (curve[above - 1], curve[above]);
        let t = (vgs - a.vgs) / (b.vgs - a.vgs);
        Ok((a.id_w.ln() * (1.0 - t) + b.id_w.ln() * t).exp())
    }
}

/// The swept finger widths and drain voltages that the density lookup
/// blends, in nm and mV.
pub const NARROW_CURVE: i64 = 1000;
pub const WIDE_CURVE:   i64 = 2000;
pub const LOW_VDS:      i64 = 200;
pub const HIGH_VDS:     i64 = 900;

/// The point of a curve at a current density, from the highest |VGS| down
/// while ID/W falls. Unlike a lookup by gm/ID this passes the PMOS's local
/// gm/ID peak near threshold, under which weak inversion goes on. ID/W
/// blends in its logarithm, which is near linear in |VGS| below threshold.
pub fn by_density(curve: &[Point], id_w: f64) -> Option<Point> {
    for k in (1..curve.len()).rev() {
        let (low, high) = (curve[k - 1], curve[k]);
        if low.id_w >= high.id_w {
            return None;
        }
        if low.id_w <= id_w && id_w <= high.id_w && low.id_w > 0.0 {
            let t = (high.id_w.ln() - id_w.ln()) / (high.id_w.ln() - low.id_w.ln());
            let t = if t.is_finite() { t } else { 0.0 };
            return Some(Point { id_w, gm_id: mix(high.gm_id, low.gm_id, t), ..high.towards(&low, t, t) });
        }
    }
    None
}

/// The point of a curve at a |VGS|, linear between the swept points and
/// with ID/W in its logarithm.
pub fn by_vgs(curve: &[Point], vgs: f64) -> Option<Point> {
    let above = curve.iter().position(|point| point.vgs >= vgs).filter(|&k| k > 0)?;
    let (low, high) = (curve[above - 1], curve[above]);
    if low.id_w <= 0.0 || high.id_w <= 0.0 {
        return None;
    }
    let t = (vgs - low.vgs) / (high.vgs - low.vgs);
    Some(Point {
        id_w: (low.id_w.ln() * (1.0 - t) + high.id_w.ln() * t).exp(),
        gm_id: mix(low.gm_id, high.gm_id, t),
        ..low.towards(&high, t, t)
    })
}

impl Point {
    /// The point a fraction t of the way to another, with ID/W taken its own
    /// fraction. gm/ID is that of the two points, which share it.
    fn towards(&self, other: &Point, t: f64, t_id_w: f64) -> Point {
        Point {
            vgs:    mix(self.vgs, other.vgs, t),
            id_w:   mix(self.id_w, other.id_w, t_id_w),
            gm_id:  self.gm_id,
            gm_gds: mix(self.gm_gds, other.gm_gds, t),
            cgg_w:  mix(self.cgg_w, other.cgg_w, t),
            vth:    mix(self.vth, other.vth, t),
            cdd_w:  mix(self.cdd_w, other.cdd_w, t),
            cdg_w:  mix(self.cdg_w, other.cdg_w, t),
        }
    }
}

/// Linear blend, exact at both ends.
fn mix(a: f64, b: f64, t: f64) -> f64 {
    a * (1.0 - t) + b * t
}

/// The point of a curve at a gm/ID, on the branch from the highest VGS down
/// to the first peak of gm/ID.
pub fn along(curve: &[Point], gm_id: f64) -> Option<Point> {
    for k in (1..curve.len()).rev() {
        let (low, high) = (curve[k - 1], curve[k]);
        if low.gm_id < high.gm_id {
            return None;
        }
        if high.gm_id <= gm_id && gm_id <= low.gm_id {
            let t = if low.gm_id == high.gm_id { 0.0 } else { (gm_id - high.gm_id) / (low.gm_id - high.gm_id) };
            return Some(Point { gm_id, ..high.towards(&low, t, t) });
        }
    }
    None
}

/// The least and greatest gm/ID of a curve's branch above its peak.
pub fn reach(curve: &[Point]) -> (f64, f64) {
    let least = curve[curve.len() - 1].gm_id;
    let mut greatest = least;
    for k in (1..curve.len()).rev() {
        if curve[k - 1].gm_id < curve[k].gm_id {
            break;
        }
        greatest = curve[k - 1].gm_id;
    }
    (least, greatest)
}
