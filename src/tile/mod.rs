// ------------------------------------------------------------------------------
// tile/mod.rs              Row stacking with alternate rows mirrored
// ------------------------------------------------------------------------------
//
// Rows are drawn with their source side below the origin and their drain and
// gate side above it. In a stack of several rows the bottom row is mirrored,
// so that the first two rows share one source bus, and every other row above
// it is mirrored again. Rows whose drain sides face each other keep a metal
// spacing between their outermost shapes.

use crate::geom::{Orientation, Transform};
use crate::tech::M2_2_SPACING;

/// How far a row reaches from its origin on each side.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Reach {
    /// Depth of the source bus's centre line below the origin.
    pub source: i64,
    /// Height of the outermost drain-side shape above the origin.
    pub drain:  i64,
}

/// Space between facing drain sides.
pub const DRAIN_GAP: i64 = M2_2_SPACING;

/// The placement of each row, bottom first.
pub fn stack(rows: &[Reach]) -> Vec<Transform> {
    if rows.len() == 1 {
        return vec![Transform::default()];
    }
    let mut placements = Vec::with_capacity(rows.len());
    let mut y = 0;
    for (k, reach) in rows.iter().enumerate() {
        let mirrored = k % 2 == 0;
        if k > 0 {
            let below = rows[k - 1];
            y += if mirrored { below.drain + reach.drain + DRAIN_GAP } else { below.source + reach.source };
        }
        let orientation = if mirrored { Orientation::MX } else { Orientation::R0 };
        placements.push(Transform::new(orientation, 0, y));
    }
    placements
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Rect;

    #[test]
    fn two_rows_share_their_source_bus() {
        let reach = Reach { source: 700, drain: 3000 };
        let placed = stack(&[reach, reach]);
        let bus = Rect::new(0, -940, 100, -460);
        assert_eq!(placed[0].orientation, Orientation::MX);
        assert_eq!(placed[1].orientation, Orientation::R0);
        assert_eq!(placed[0].rect(&bus), placed[1].rect(&bus));
    }

    #[test]
    fn unequal_rows_share_their_bus_centre() {
        let (short, tall) = (Reach { source: 700, drain: 3000 }, Reach { source: 900, drain: 2000 });
        for rows in [[short, tall], [tall, short]] {
            let placed = stack(&rows);
            let centre = |k: usize| placed[k].point(crate::geom::Point::new(0, -rows[k].source)).y;
            assert_eq!(centre(0), centre(1));
        }
    }

    #[test]
    fn facing_drain_sides_keep_their_gap() {
        let reach = Reach { source: 700, drain: 3000 };
        let placed = stack(&[reach, reach, reach]);
        let top = Rect::new(0, 2900, 100, 3000);
        let gap = placed[2].rect(&top).y0 - placed[1].rect(&top).y1;
        assert_eq!(gap, DRAIN_GAP);
    }

    #[test]
    fn one_row_stays_upright() {
        let placed = stack(&[Reach { source: 1, drain: 2 }]);
        assert_eq!(placed, vec![Transform::default()]);
    }
}
