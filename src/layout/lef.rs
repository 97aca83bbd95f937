// ------------------------------------------------------------------------------
// layout/lef.rs            LEF abstract writer through lef21
// ------------------------------------------------------------------------------

use std::path::Path;

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use super::Cell;
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::tech::{LI1, MET1, MET2, MET3, MET4};

fn microns(nanometres: i64) -> LefDecimal {
    LefDecimal::new(nanometres, 3).normalize()
}

fn shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(microns(rect.x0), microns(rect.y0)),
        LefPoint::new(microns(rect.x1), microns(rect.y1)),
    ))
}

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(shape).collect(),
        ..Default::default()
    }
}

/// A block abstract: every port on its metal, every drawn metal as an obstruction.
/// The cell is drawn with its lower-left corner at the origin.
pub fn abstract_view(cell: &Cell) -> Result<LefLibrary> {
    let extent = cell.bbox().ok_or_else(|| Error::Io(format!("{} draws nothing", cell.name)))?;
    if (extent.x0, extent.y0) != (0, 0) {
        return Err(Error::Io(format!("{} does not start at the origin: {extent:?}", cell.name)));
    }

    let mut lef = LefMacro::new(cell.name.clone());
    lef.class = Some(LefMacroClass::Block { tp: None });
    lef.origin = Some(LefPoint::new(microns(0), microns(0)));
    lef.size = Some((microns(extent.x1), microns(extent.y1)));

    for pin in &cell.pins {
        lef.pins.push(LefPin {
            name:      pin.name.clone(),
            direction: Some(LefPinDirection::Inout),
            use_:      Some(LefPinUse::Analog),
            ports:     vec![LefPort { class: None, layers: vec![layer(pin.metal.name, &[pin.rect])] }],
            ..Default::default()
        });
    }

    for metal in [LI1, MET1, MET2, MET3, MET4] {
        let rects = cell.flat_on(metal);
        if !rects.is_empty() {
            lef.obs.push(layer(metal.name, &rects));
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(lef);
    Ok(library)
}

pub fn write(cell: &Cell, path: &Path) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder)?;
    }
    let text = abstract_view(cell)?
        .to_string()
        .map_err(|e| Error::Io(format!("cannot write {}: {e:?}", path.display())))?;

    // lef21 0.2.0 ends the MACRO line with a semicolon, which LEF and its own
    // reader do not allow.
    let text = text.replace(&format!("MACRO {} ; ", cell.name), &format!("MACRO {}", cell.name));
    let banner = format!("# {}.lef  Written by trillage build from the catalogue.\n", cell.name);
    std::fs::write(path, banner + &text).map_err(|e| Error::Io(format!("cannot write {}: {e}", path.display())))
}
