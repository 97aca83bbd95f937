// ------------------------------------------------------------------------------
// layout/gds.rs            GDS writer through gds21
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem,
};

use super::Cell;
use crate::error::{Error, Result};
use crate::geom::{Orientation, Rect};

/// One fixed time for every record, so that two builds give equal bytes.
fn fixed_dates() -> GdsDateTimes {
    let time = NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("a valid fixed date");
    GdsDateTimes { modified: time, accessed: time }
}

fn coordinate(value: i64) -> Result<i32> {
    i32::try_from(value).map_err(|_| Error::Io(format!("coordinate {value} nm does not fit GDS")))
}

fn boundary(layer: i16, datatype: i16, r: &Rect) -> Result<GdsElement> {
    let (x0, y0, x1, y1) = (coordinate(r.x0)?, coordinate(r.y0)?, coordinate(r.x1)?, coordinate(r.y1)?);
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    }))
}

fn structure(cell: &Cell) -> Result<GdsStruct> {
    let mut out = GdsStruct::new(cell.name.clone());
    out.dates = fixed_dates();

    for (layer, rect) in &cell.shapes {
        out.elems.push(boundary(layer.number, layer.datatype, rect)?);
    }

    for (pin_layer, rect, label) in cell.pin_shapes() {
        out.elems.push(boundary(pin_layer.number, pin_layer.datatype, &rect)?);
        out.elems.push(text(&label)?);
    }
    for label in &cell.labels {
        out.elems.push(text(label)?);
    }

    for instance in &cell.instances {
        let (reflected, angle) = instance.transform.orientation.parts();
        let strans = (instance.transform.orientation != Orientation::R0).then(|| GdsStrans {
            reflected,
            abs_mag: false,
            abs_angle: false,
            mag: None,
            angle: (angle != 0).then_some(angle as f64),
        });
        out.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: GdsPoint::new(coordinate(instance.transform.offset.x)?, coordinate(instance.transform.offset.y)?),
            strans,
            ..Default::default()
        }));
    }
    Ok(out)
}

fn text(label: &super::Label) -> Result<GdsElement> {
    Ok(GdsElement::GdsTextElem(GdsTextElem {
        string: label.text.clone(),
        layer: label.layer.number,
        texttype: label.layer.datatype,
        xy: GdsPoint::new(coordinate(label.at.x)?, coordinate(label.at.y)?),
        ..Default::default()
    }))
}

/// A library holding the top cell and every cell below it, lowest first.
pub fn library(top: &Cell) -> Result<GdsLibrary> {
    let mut lib = GdsLibrary::new(top.name.clone());
    lib.dates = fixed_dates();

    let mut seen: BTreeMap<String, Vec<(crate::tech::Layer, Rect)>> = BTreeMap::new();
    let cells = top.descendants();
    for cell in cells.iter().map(|c| c.as_ref()).chain(std::iter::once(top)) {
        seen.insert(cell.name.clone(), cell.flat_shapes());
        lib.structs.push(structure(cell)?);
    }

    // Two unequal cells of one name would be written as one.
    let mut stack: Vec<&Cell> = vec![top];
    while let Some(cell) = stack.pop() {
        for instance in &cell.instances {
            if seen.get(&instance.cell.name) != Some(&instance.cell.flat_shapes()) {
                return Err(Error::Io(format!("two different cells are named {}", instance.cell.name)));
            }
            stack.push(&instance.cell);
        }
    }
    Ok(lib)
}

pub fn write(top: &Cell, path: &Path) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder)?;
    }
    library(top)?
        .save(path)
        .map_err(|e| Error::Io(format!("cannot write {}: {e:?}", path.display())))
}
