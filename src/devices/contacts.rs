// ------------------------------------------------------------------------------
// devices/contacts.rs      Arrays of contact cuts
// ------------------------------------------------------------------------------

use crate::geom::Rect;
use crate::tech::*;

/// Width of a via pad and of a riser.
pub const VIA_PAD: i64 = VIA_1A_SIZE + 2 * VIA_5A_M1_ENCLOSURE_DIRECTIONAL;

/// How far a via pad reaches beyond a contact column's strap on each side.
pub const VIA_PAD_OVERHANG: i64 = (VIA_PAD - (CT_1_SIZE + 2 * M1_4_MCON_ENCLOSURE)) / 2;

/// How many cuts of a size and spacing fit along a length.
pub fn count(length: i64, size: i64, space: i64) -> i64 {
    if length < size {
        0
    } else {
        (length + space) / (size + space)
    }
}

/// As many square cuts as fit inside an area, centred on the grid.
pub fn fill(area: Rect, size: i64, space: i64) -> Vec<Rect> {
    let columns = count(area.width(), size, space);
    let rows = count(area.height(), size, space);
    if columns == 0 || rows == 0 {
        return Vec::new();
    }
    let span = |n: i64| n * size + (n - 1) * space;
    let x = area.x0 + grid_down((area.width() - span(columns)) / 2);
    let y = area.y0 + grid_down((area.height() - span(rows)) / 2);
    let mut cuts = Vec::with_capacity((columns * rows) as usize);
    for row in 0..rows {
        for column in 0..columns {
            cuts.push(Rect::sized(x + column * (size + space), y + row * (size + space), size, size));
        }
    }
    cuts
}

/// The extent of a set of cuts.
pub fn extent(cuts: &[Rect]) -> Option<Rect> {
    Rect::bounding(cuts.iter())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn three_cuts_need_their_span() {
        assert_eq!(fill(Rect::new(0, 0, 170, 850), 170, 170).len(), 3);
        assert_eq!(fill(Rect::new(0, 0, 170, 845), 170, 170).len(), 2);
    }

    #[test]
    fn too_small_area_holds_none() {
        assert!(fill(Rect::new(0, 0, 165, 500), 170, 170).is_empty());
    }
}
