// ------------------------------------------------------------------------------
// rings.rs                 Guard-ring closure check on small GDS files
// ------------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::Command;
use std::rc::Rc;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef};
use trillage::catalogue::{catalogue, find};
use trillage::check::rings::{check, prove, prove_stated, read, Finding, Guarded, Misplaced, Shapes, Stated};
use trillage::geom::{Orientation, Rect, Transform};
use trillage::layout::{gds, Cell, Mark, Part};
use trillage::prims::ring::RingKind;
use trillage::tech::{Layer, CAPM, DIFF, DNWELL, MET1, NSDM, NWELL, POLY, POLYRES, PSDM, TAP};

const WIDTH: i64 = 410;

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("trillage-rings-{}", std::process::id()));
    std::fs::create_dir_all(&folder).expect("a scratch folder");
    folder.join(name)
}

/// Bottom, top, left and right tap segments around an inner box.
fn segments(inner: Rect) -> Vec<Rect> {
    let outer = inner.expand(WIDTH);
    vec![
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// The bottom segment cut at x from a to b.
fn cut_bottom(mut taps: Vec<Rect>, a: i64, b: i64) -> Vec<Rect> {
    let bottom = taps.remove(0);
    taps.push(Rect::new(bottom.x0, bottom.y0, a, bottom.y1));
    taps.push(Rect::new(b, bottom.y0, bottom.x1, bottom.y1));
    taps
}

fn write_layers(name: &str, taps: &[Rect], guarded: &[(Layer, Rect)]) -> PathBuf {
    let mut cell = Cell::new(name);
    cell.add_all(TAP, taps.iter().copied());
    for (layer, rect) in guarded {
        cell.add(*layer, *rect);
    }
    cell.add(MET1, Rect::new(0, 0, 200, 200));
    let path = scratch(&format!("{name}.gds"));
    gds::write(&cell, &path).expect("a written GDS");
    path
}

fn write(name: &str, taps: &[Rect], diffusion: &[Rect]) -> PathBuf {
    let guarded: Vec<(Layer, Rect)> = diffusion.iter().map(|r| (DIFF, *r)).collect();
    write_layers(name, taps, &guarded)
}

fn inner() -> Rect {
    Rect::new(0, 0, 4000, 3000)
}

fn device() -> Rect {
    Rect::new(1000, 1000, 3000, 2000)
}

fn findings(name: &str, taps: &[Rect], diffusion: &[Rect], rings: usize) -> Vec<Finding> {
    check(&write(name, taps, diffusion), name, rings).expect("a readable cell")
}

/// An open ring as the check reports it.
#[derive(Debug, Clone, PartialEq)]
struct Open {
    ring:    Rect,
    gaps:    Vec<Rect>,
    outside: Vec<Rect>,
}

fn opens(findings: &[Finding]) -> Vec<Open> {
    findings
        .iter()
        .filter_map(|f| match f {
            Finding::Open { ring, gaps, outside } => {
                Some(Open { ring: *ring, gaps: gaps.clone(), outside: outside.iter().map(|(_, r)| *r).collect() })
            }
            _ => None,
        })
        .collect()
}

fn only_open(findings: &[Finding]) -> Open {
    let opens = opens(findings);
    assert_eq!(opens.len(), 1, "{findings:?}");
    opens[0].clone()
}

fn count(findings: &[Finding]) -> Option<(usize, usize)> {
    findings.iter().find_map(|f| match f {
        Finding::Count { found, stated } => Some((*found, *stated)),
        _ => None,
    })
}

fn loose(findings: &[Finding]) -> Vec<Rect> {
    findings
        .iter()
        .filter_map(|f| match f {
            Finding::Loose { shape, .. } => Some(*shape),
            _ => None,
        })
        .collect()
}

fn text(findings: &[Finding]) -> String {
    findings.iter().map(|f| f.to_string()).collect::<Vec<_>>().join("\n")
}

// ==== Closed and open rings ===================================================

#[test]
fn closed_ring_passes() {
    assert!(findings("closed", &segments(inner()), &[device()], 1).is_empty());
}

#[test]
fn one_grid_step_gap_fails_and_names_ring_and_place() {
    let taps = cut_bottom(segments(inner()), 2000, 2005);
    let found = findings("step_gap", &taps, &[device()], 1);
    assert_eq!(count(&found), Some((0, 1)));
    let open = only_open(&found);
    assert_eq!(open.ring, inner().expand(WIDTH));
    assert_eq!(open.outside, vec![device()]);
    let gap = open.gaps[0];
    assert_eq!((gap.x0, gap.x1, gap.y0), (2000, 2005, -WIDTH), "{gap:?}");
    let text = text(&found);
    let said = "the ring at x -0.410 to 4.410, y -0.410 to 3.410 um is open at x 2.000 to 2.005";
    assert!(text.contains(said), "{text}");
    assert!(text.contains("does not enclose device diffusion at x 1.000 to 3.000, y 1.000 to 2.000 um"), "{text}");
    assert!(text.contains("no closed ring found where the catalogue states 1"), "{text}");
}

#[test]
fn gap_narrower_than_a_tap_fails() {
    let taps = cut_bottom(segments(inner()), 2000, 2100);
    let open = only_open(&findings("narrow_gap", &taps, &[device()], 1));
    assert_eq!((open.gaps[0].x0, open.gaps[0].x1), (2000, 2100));
}

#[test]
fn corners_that_only_touch_leave_the_ring_open() {
    let outer = inner().expand(WIDTH);
    let taps = [
        Rect::new(outer.x0, outer.y0, inner().x1, inner().y0),
        Rect::new(inner().x1, inner().y0, outer.x1, outer.y1),
        Rect::new(inner().x0, inner().y1, inner().x1, outer.y1),
        Rect::new(outer.x0, inner().y0, inner().x0, outer.y1),
    ];
    let found = findings("corner_touch", &taps, &[device()], 1);
    assert_eq!(count(&found), Some((0, 1)), "the fill passes where two taps meet at a point");
    assert!(!opens(&found).is_empty(), "{found:?}");
}

#[test]
fn diffusion_just_outside_the_ring_fails() {
    let outside = Rect::new(4000 + WIDTH + 5, 1000, 4000 + WIDTH + 505, 2000);
    let found = findings("outside", &segments(inner()), &[device(), outside], 1);
    assert_eq!(loose(&found), vec![outside]);
    assert!(opens(&found).is_empty());
    let said = "device diffusion at x 4.415 to 4.915, y 1.000 to 2.000 um lies outside every ring";
    assert!(text(&found).contains(said), "{found:?}");
}

#[test]
fn diffusion_across_the_ring_fails() {
    let across = Rect::new(3500, 1000, 4600, 2000);
    let open = only_open(&findings("across", &segments(inner()), &[device(), across], 1));
    assert_eq!(open.outside, vec![across]);
    assert!(open.gaps.is_empty());
}

#[test]
fn gaps_are_reported_in_place_order_whatever_the_drawing_order() {
    let mut taps = cut_bottom(segments(inner()), 3000, 3100);
    let left = taps.remove(taps.len() - 2);
    taps.push(Rect::new(left.x0, left.y0, 1000, left.y1));
    taps.push(Rect::new(1100, left.y0, left.x1, left.y1));
    let forward = findings("two_gaps_forward", &taps, &[device()], 1);
    taps.reverse();
    let backward = findings("two_gaps_backward", &taps, &[device()], 1);
    assert_eq!(forward, backward);

    // The piece cut out between the gaps belongs to no ring around the
    // device and is reported with them as one open place.
    let gaps: Vec<(i64, i64)> = only_open(&forward).gaps.iter().map(|g| (g.x0, g.x1)).collect();
    assert_eq!(gaps, vec![(1000, 3100)]);
}

#[test]
fn gaps_on_two_sides_are_reported_in_place_order_whatever_the_drawing_order() {
    let outer = inner().expand(WIDTH);
    let mut taps = vec![
        Rect::new(outer.x0, outer.y0, 2000, inner().y0),
        Rect::new(2100, outer.y0, outer.x1, inner().y0),
        Rect::new(outer.x0, inner().y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner().y0, inner().x0, 1500),
        Rect::new(outer.x0, 1600, inner().x0, inner().y1),
        Rect::new(inner().x1, inner().y0, outer.x1, inner().y1),
    ];
    let forward = findings("two_sides_forward", &taps, &[device()], 1);
    taps.reverse();
    let backward = findings("two_sides_backward", &taps, &[device()], 1);
    assert_eq!(forward, backward);

    // The two gaps cut the ring into two pieces, and each piece whose extent
    // overlaps the device reports it.
    let opens = opens(&forward);
    assert_eq!(opens.len(), 2, "{forward:?}");
    assert!(opens.iter().all(|o| !o.gaps.is_empty() && o.outside == vec![device()]), "{forward:?}");
}

#[test]
fn reached_diffusion_is_reported_in_place_order_whatever_the_drawing_order() {
    let taps = cut_bottom(segments(inner()), 2000, 2100);
    let left = Rect::new(500, 500, 1500, 2500);
    let right = Rect::new(2500, 500, 3500, 2500);
    let forward = findings("two_reached_forward", &taps, &[left, right], 1);
    let backward = findings("two_reached_backward", &taps, &[right, left], 1);
    assert_eq!(forward, backward);
    assert_eq!(only_open(&forward).outside, vec![left, right]);
}

#[test]
fn ring_cut_in_two_fails() {
    let mut taps = cut_bottom(segments(inner()), 1000, 1100);
    let top = taps.remove(0);
    taps.push(Rect::new(top.x0, top.y0, 3000, top.y1));
    taps.push(Rect::new(3100, top.y0, top.x1, top.y1));
    let found = findings("cut_in_two", &taps, &[device()], 1);
    assert_eq!(count(&found), Some((0, 1)));
    assert!(opens(&found).iter().any(|o| o.outside == vec![device()]), "{found:?}");
}

#[test]
fn diffusion_under_a_tap_plate_is_not_enclosed() {
    let plate = inner().expand(WIDTH);
    let open = only_open(&findings("plate", &[plate], &[device()], 1));
    assert_eq!(open.outside, vec![device()]);
}

#[test]
fn tap_strip_inside_a_closed_ring_is_not_taken_for_a_ring() {
    let mut taps = segments(inner());
    taps.push(Rect::new(500, 2500, 3500, 2800));
    assert!(findings("inner_strip", &taps, &[device()], 1).is_empty());
}

#[test]
fn open_ring_is_not_closed_by_a_tap_loop_inside_it() {
    // The loop's sides stop 0.1 um short of each corner, so it is open too.
    let mut taps = segments(inner());
    taps.remove(1);
    taps.extend(segments(Rect::new(800, 800, 3200, 2200)).into_iter().map(|r| r.expand(-100)));
    let found = findings("shielded", &taps, &[device()], 1);
    assert_eq!(count(&found), Some((0, 1)));
    assert!(opens(&found).iter().any(|o| o.ring == Rect::new(-WIDTH, -WIDTH, 4000 + WIDTH, 3000)), "{found:?}");
}

#[test]
fn closed_loop_inside_an_open_ring_takes_its_place_as_a_listed_miss() {
    // Where the count states one ring, the closed loop guards the device and
    // the open tap around it is no ring.
    let mut taps = segments(inner());
    taps.remove(1);
    taps.extend(segments(Rect::new(800, 800, 3200, 2200)));
    assert!(findings("shielded_closed", &taps, &[device()], 1).is_empty());
    let found = findings("shielded_closed_two", &taps, &[device()], 2);
    assert_eq!(count(&found), Some((1, 2)));
    assert_eq!(only_open(&found).ring, Rect::new(-WIDTH, -WIDTH, 4000 + WIDTH, 3000));
}

#[test]
fn tap_that_bends_round_a_device_without_closing_is_no_ring() {
    // An L strip outside a closed ring, whose extent holds the ring
    let mut taps = segments(inner());
    taps.push(Rect::new(-1000, -1410, 5410, -1010));
    taps.push(Rect::new(5010, -1410, 5410, 4410));
    assert!(findings("l_outside", &taps, &[device()], 1).is_empty());

    // An L tie inside a closed ring, bent round the device
    let mut taps = segments(Rect::new(0, 0, 8000, 6000));
    taps.push(Rect::new(1000, 1000, 6000, 1300));
    taps.push(Rect::new(5700, 1300, 6000, 5000));
    assert!(findings("l_inside", &taps, &[Rect::new(2000, 2000, 5000, 4500)], 1).is_empty());

    // A spur from one ring that passes over its neighbour
    let mut taps = segments(Rect::new(0, 0, 4000, 6000));
    taps.extend(segments(Rect::new(6000, 0, 10000, 3000)));
    taps.push(Rect::new(4410, 4500, 11000, 4900));
    let devices = [Rect::new(1000, 1000, 3000, 5000), Rect::new(7000, 1000, 9000, 2000)];
    assert!(findings("spur", &taps, &devices, 2).is_empty());
}

#[test]
fn tap_bar_across_a_ring_makes_two_rings() {
    let mut taps = segments(inner());
    taps.push(Rect::new(1900, 0, 2100, 3000));
    let left = Rect::new(500, 1000, 1500, 2000);
    let right = Rect::new(2500, 1000, 3500, 2000);
    assert!(findings("bar_both", &taps, &[left, right], 2).is_empty());
    assert!(findings("bar_left", &taps, &[left], 2).is_empty());
    assert_eq!(findings("bar_both_one", &taps, &[left, right], 1), vec![Finding::Count { found: 2, stated: 1 }]);
}

// ==== Nested rings ============================================================

fn two_rings(outer_gap: bool, inner_gap: bool) -> Vec<Rect> {
    let body = inner();
    let well = body.expand(WIDTH + 1000);
    let mut taps = segments(well);
    if outer_gap {
        taps = cut_bottom(taps, 2000, 2200);
    }
    let mut inner_taps = segments(body);
    if inner_gap {
        inner_taps = cut_bottom(inner_taps, 2000, 2200);
    }
    taps.extend(inner_taps);
    taps
}

#[test]
fn two_closed_rings_around_one_cell_pass() {
    assert!(findings("two_closed", &two_rings(false, false), &[device()], 2).is_empty());
}

#[test]
fn an_open_outer_ring_fails_though_the_inner_one_is_closed() {
    let mut taps = two_rings(true, false);
    let found = findings("outer_open", &taps, &[device()], 2);
    assert_eq!(count(&found), Some((1, 2)));
    assert_eq!(only_open(&found).ring, inner().expand(2 * WIDTH + 1000));
    taps.reverse();
    assert_eq!(findings("outer_open_reversed", &taps, &[device()], 2), found);
}

#[test]
fn an_open_inner_ring_fails_though_the_outer_one_is_closed() {
    let mut taps = two_rings(false, true);
    let found = findings("inner_open", &taps, &[device()], 2);
    assert_eq!(count(&found), Some((1, 2)));
    assert_eq!(only_open(&found).ring, inner().expand(WIDTH));
    assert!(text(&found).contains("the ring at x -0.410 to 4.410, y -0.410 to 3.410 um is open"), "{found:?}");
    taps.reverse();
    assert_eq!(findings("inner_open_reversed", &taps, &[device()], 2), found);
}

#[test]
fn device_on_the_inner_of_two_rings_fails_though_the_outer_one_holds_it() {
    let across = Rect::new(3500, 1000, 4200, 2000);
    let found = findings("on_inner", &two_rings(false, false), &[device(), across], 2);
    assert_eq!(only_open(&found).outside, vec![across]);
    assert_eq!(count(&found), None);
}

#[test]
fn closed_ring_that_holds_nothing_passes_the_count_alone() {
    // A ring beside the devices inside the outer ring guards nothing, but
    // the count takes every closed loop of tap.
    let mut taps = segments(inner().expand(WIDTH + 3000));
    taps.extend(segments(Rect::new(5000, 0, 6000, 1000)));
    assert!(findings("empty_inner", &taps, &[device()], 2).is_empty());
}

#[test]
fn nested_rings_joined_by_tap_or_lying_against_each_other_count_every_loop() {
    // One bridge leaves the band between the rings closed, and two cut it
    // into two loops.
    let outer = inner().expand(WIDTH + 1000);
    let mut taps = two_rings(false, false);
    taps.push(Rect::new(inner().x1 + WIDTH, 1400, outer.x1, 1600));
    assert!(findings("one_bridge", &taps, &[device()], 2).is_empty());
    taps.push(Rect::new(outer.x0, 1400, inner().x0 - WIDTH, 1600));
    assert!(findings("two_bridges", &taps, &[device()], 3).is_empty());
    assert_eq!(findings("two_bridges_two", &taps, &[device()], 2), vec![Finding::Count { found: 3, stated: 2 }]);

    // A gap in the outer ring of the bridged pair opens one loop.
    let mut taps = two_rings(true, false);
    taps.push(Rect::new(inner().x1 + WIDTH, 1400, outer.x1, 1600));
    assert_eq!(count(&findings("one_bridge_open", &taps, &[device()], 2)), Some((1, 2)));

    let mut taps = segments(outer);
    taps.extend(segments(Rect::new(outer.x0 + WIDTH, 0, 3000, 3000)));
    let found = findings("against", &taps, &[Rect::new(0, 1000, 2000, 2000)], 2);
    assert!(found.is_empty(), "{found:?}");
}

#[test]
fn device_between_two_nested_rings_passes_the_count_alone() {
    // The count cannot say which ring a shape belongs in, so a device in
    // the band between the pocket's rings is read as guarded. The stated
    // rings catch it (device_between_the_pocket_rings_is_caught_by_its_stated_rings).
    let between = Rect::new(-1300, 1000, -500, 2000);
    assert!(findings("between", &two_rings(false, false), &[device(), between], 2).is_empty());
}

#[test]
fn one_ring_where_two_are_stated_fails_and_two_where_one_is_stated_fails() {
    let found = findings("one_of_two", &segments(inner()), &[device()], 2);
    assert_eq!(found, vec![Finding::Count { found: 1, stated: 2 }]);
    assert!(text(&found).contains("one closed ring found where the catalogue states 2"), "{found:?}");
    let found = findings("two_of_one", &two_rings(false, false), &[device()], 1);
    assert_eq!(found, vec![Finding::Count { found: 2, stated: 1 }]);
}

// ==== Rings side by side ======================================================

fn left_box() -> Rect {
    Rect::new(0, 0, 3000, 3000)
}

fn right_box() -> Rect {
    Rect::new(5000, 0, 9000, 3000)
}

fn side_devices() -> Vec<Rect> {
    vec![Rect::new(1000, 1000, 2000, 2000), Rect::new(6000, 1000, 8000, 2000)]
}

fn side_by_side(left_gap: bool, right_gap: bool) -> Vec<Rect> {
    let mut taps = if left_gap { cut_bottom(segments(left_box()), 1400, 1500) } else { segments(left_box()) };
    taps.extend(if right_gap { cut_bottom(segments(right_box()), 7000, 7100) } else { segments(right_box()) });
    taps
}

#[test]
fn two_closed_rings_side_by_side_pass() {
    assert!(findings("side_closed", &side_by_side(false, false), &side_devices(), 2).is_empty());
}

#[test]
fn a_gap_in_either_ring_side_by_side_fails_and_names_that_ring_in_either_drawing_order() {
    for (left_gap, ring, gap) in [(true, left_box(), (1400, 1500)), (false, right_box(), (7000, 7100))] {
        let mut taps = side_by_side(left_gap, !left_gap);
        let found = findings("side_open", &taps, &side_devices(), 2);
        assert_eq!(count(&found), Some((1, 2)));
        let open = only_open(&found);
        assert_eq!(open.ring, ring.expand(WIDTH));
        assert_eq!((open.gaps[0].x0, open.gaps[0].x1), gap);
        let own: Vec<Rect> = side_devices().into_iter().filter(|d| ring.contains(d)).collect();
        assert_eq!(open.outside, own);

        taps.reverse();
        assert_eq!(findings("side_open_reversed", &taps, &side_devices(), 2), found);
        let mut devices = side_devices();
        devices.reverse();
        assert_eq!(findings("side_open_devices_reversed", &taps, &devices, 2), found);
    }
}

#[test]
fn diffusion_outside_both_rings_side_by_side_fails() {
    let between = Rect::new(3800, 1000, 4200, 2000);
    let mut devices = side_devices();
    devices.push(between);
    let found = findings("side_between", &side_by_side(false, false), &devices, 2);
    assert_eq!(found, vec![Finding::Loose { kind: Guarded::Diffusion, shape: between }]);
}

#[test]
fn two_rings_that_share_a_side_pass_and_a_gap_in_that_side_merges_them() {
    let left = Rect::new(0, 0, 3000, 3000);
    let right = Rect::new(3000 + WIDTH, 0, 7000, 3000);
    let devices = [Rect::new(1000, 1000, 2000, 2000), Rect::new(4500, 1000, 6000, 2000)];
    let mut taps = segments(left);
    taps.extend(segments(right));
    assert!(findings("shared_side", &taps, &devices, 2).is_empty());

    // The shared side cut at y from 1.4 to 1.5 um
    let shared = Rect::new(3000, 0, 3000 + WIDTH, 3000);
    let mut cut: Vec<Rect> = taps.into_iter().filter(|r| !shared.contains(r)).collect();
    cut.push(Rect::new(3000, 0, 3000 + WIDTH, 1400));
    cut.push(Rect::new(3000, 1500, 3000 + WIDTH, 3000));
    let found = findings("shared_side_cut", &cut, &devices, 2);
    assert_eq!(found, vec![Finding::Count { found: 1, stated: 2 }]);
}

#[test]
fn n_well_ring_beside_a_p_tap_ring_as_the_amplifier_places_them_passes() {
    let nmos = find("nmos_unit").expect("a catalogue cell").layout().expect("a layout");
    let pmos = find("pmos_unit").expect("a catalogue cell").layout().expect("a layout");
    let nmos_extent = nmos.bbox().expect("a drawn cell");

    // The p-tap ring's implant and the n-well stay 0.5 um apart.
    let mut block = Cell::new("side_by_side_block");
    block.place(Rc::new(nmos), Transform::default());
    block.place(Rc::new(pmos), Transform::translate(nmos_extent.x1 + 500, 0));
    let path = scratch("side_by_side_block.gds");
    gds::write(&block, &path).expect("a written GDS");
    assert!(check(&path, "side_by_side_block", 2).expect("a readable cell").is_empty());

    // The same with the top side of the n-well ring's tap removed
    let layout = block.flat_on(TAP);
    let beside = layout.iter().copied().filter(|r| r.x0 > nmos_extent.x1);
    let highest = beside.max_by_key(|r| (r.y1, r.width())).expect("taps");
    let shapes = Shapes {
        tap:     layout.into_iter().filter(|r| *r != highest).collect(),
        guarded: block.flat_on(DIFF).into_iter().map(|r| (Guarded::Diffusion, r)).collect(),
        context: Vec::new(),
    };
    let found = prove(&shapes, 2, "side_by_side_block").expect("a proof");
    assert_eq!(count(&found), Some((1, 2)));
    let open = only_open(&found);
    assert!(open.ring.x0 > nmos_extent.x1, "{open:?}");
}

#[test]
fn two_units_side_by_side_inside_a_guard_ring_that_touches_them_pass() {
    use trillage::prims::ring::{guard_ring, RingKind};

    let unit = Rc::new(find("nmos_unit").expect("a catalogue cell").layout().expect("a layout"));
    let extent = unit.bbox().expect("a drawn cell");
    let mut block = Cell::new("units_in_a_ring");
    block.place(unit.clone(), Transform::default());
    block.place(unit, Transform::translate(extent.x1 + 500, 0));
    let around = Rect::new(extent.x0, extent.y0, 2 * extent.x1 + 500, extent.y1);

    // The outer ring's inner edge lies on the units' ring edges.
    let ring = guard_ring(RingKind::PTap, around.expand(-125)).expect("a ring");
    block.place(ring.cell.clone(), Transform::default());
    let path = scratch("units_in_a_ring.gds");
    gds::write(&block, &path).expect("a written GDS");
    let found = check(&path, "units_in_a_ring", 3).expect("a readable cell");
    assert!(found.is_empty(), "{found:?}");
}

// ==== Passive cells ===========================================================

#[test]
fn resistor_bodies_and_mim_plates_are_read_and_guarded() {
    let body = Rect::new(1000, 500, 1690, 2500);
    let plate = Rect::new(2000, 500, 3500, 2500);
    let path = write_layers("passive_closed", &segments(inner()), &[(POLYRES, body), (CAPM, plate)]);
    assert!(check(&path, "passive_closed", 1).expect("a readable cell").is_empty());

    let beyond = Rect::new(5000, 500, 6500, 2500);
    let path = write_layers("passive_loose", &segments(inner()), &[(POLYRES, body), (CAPM, beyond)]);
    let found = check(&path, "passive_loose", 1).expect("a readable cell");
    assert_eq!(found, vec![Finding::Loose { kind: Guarded::Plate, shape: beyond }]);
    assert!(text(&found).contains("MIM plate at x 5.000 to 6.500"), "{found:?}");

    let path = write_layers("passive_open", &cut_bottom(segments(inner()), 1200, 1300), &[(POLYRES, body)]);
    let found = check(&path, "passive_open", 1).expect("a readable cell");
    assert!(text(&found).contains("does not enclose resistor body at x 1.000 to 1.690"), "{found:?}");
}

/// A catalogue cell's tap and guarded shapes, less the tap shape that a
/// choice picks.
fn catalogue_shapes_without(name: &str, pick: impl Fn(&[Rect]) -> Rect) -> (Shapes, Rect) {
    let layout = find(name).expect("a catalogue cell").layout().expect("a layout");
    let tap = layout.flat_on(TAP);
    let removed = pick(&tap);
    let mut guarded = Vec::new();
    for kind in Guarded::ALL {
        guarded.extend(layout.flat_on(kind.layer()).into_iter().map(|r| (kind, r)));
    }
    (Shapes { tap: tap.into_iter().filter(|r| *r != removed).collect(), guarded, ..Default::default() }, removed)
}

/// The top side of ring k from the outside, the k-th highest of the wide taps.
fn top_side(ring: usize) -> impl Fn(&[Rect]) -> Rect {
    move |taps: &[Rect]| {
        let widest = taps.iter().map(|r| r.width()).max().expect("taps");
        let mut sides: Vec<Rect> = taps.iter().filter(|r| 2 * r.width() > widest).copied().collect();
        sides.sort_by_key(|r| std::cmp::Reverse(r.y1));
        sides[ring - 1]
    }
}

#[test]
fn either_pocket_ring_open_alone_fails_and_is_named() {
    for ring in [1, 2] {
        let (shapes, removed) = catalogue_shapes_without("ndiffpair_dnw", top_side(ring));
        let found = prove(&shapes, 2, "ndiffpair_dnw").expect("a proof");
        assert_eq!(count(&found), Some((1, 2)));
        let open = only_open(&found);
        assert_eq!((open.ring.x0, open.ring.x1), (removed.x0, removed.x1), "ring {ring}");
    }
}

#[test]
fn string_and_mim_rings_without_their_top_side_fail() {
    for (name, kind) in [("rstring", Guarded::Resistor), ("mim_array", Guarded::Plate)] {
        let (shapes, removed) = catalogue_shapes_without(name, top_side(1));
        assert!(!shapes.of(kind).is_empty(), "{name}");
        let closed = Shapes { tap: [shapes.tap.clone(), vec![removed]].concat(), ..shapes.clone() };
        assert!(prove(&closed, 1, name).expect("a proof").is_empty(), "{name}");

        let found = prove(&shapes, 1, name).expect("a proof");
        assert_eq!(count(&found), Some((0, 1)), "{name}");
        let open = only_open(&found);
        assert_eq!((open.ring.x0, open.ring.x1), (removed.x0, removed.x1), "{name}");
        assert_eq!(open.outside.len(), shapes.of(kind).len(), "{name}");
    }
}

// ==== Stated rings ============================================================
// Review finding R24: with several rings in one cell, a closed ring elsewhere
// must not stand in for a device's own open ring.

/// One NMOS finger in a p-tap ring: the shapes, with each tap side under
/// its own p+ implant, and the mark of the channel.
fn finger() -> (Shapes, Vec<Mark>) {
    let mut context = vec![(POLY, Rect::new(1900, 800, 2100, 2200)), (NSDM, device().expand(125))];
    context.extend(segments(inner()).into_iter().map(|side| (PSDM, side)));
    let shapes = Shapes { tap: segments(inner()), guarded: vec![(Guarded::Diffusion, device())], context };
    (shapes, vec![mark("M1", Part::Channel, Rect::new(1900, 1000, 2100, 2000))])
}

fn mark(device: &str, part: Part, rect: Rect) -> Mark {
    Mark { device: device.to_string(), part, rect }
}

fn ring_of(name: &str, kind: RingKind, devices: &[&str]) -> Stated {
    Stated::new(name, kind, &devices.iter().map(|d| d.to_string()).collect::<Vec<_>>())
}

fn misplaced(shapes: &Shapes, marks: &[Mark], stated: &[Stated]) -> Vec<Misplaced> {
    prove_stated(shapes, marks, stated, "small").expect("a proof")
}

#[test]
fn finger_in_its_stated_ring_passes() {
    let (shapes, marks) = finger();
    assert_eq!(misplaced(&shapes, &marks, &[ring_of("guard", RingKind::PTap, &["M1"])]), vec![]);
}

#[test]
fn mark_off_the_channel_fails_both_ways() {
    let (shapes, _) = finger();
    let astray = vec![mark("M1", Part::Channel, Rect::new(2100, 1000, 2300, 2000))];
    let found = misplaced(&shapes, &astray, &[ring_of("guard", RingKind::PTap, &["M1"])]);
    assert!(found.contains(&Misplaced::Undrawn {
        device: "M1".to_string(),
        part:   Part::Channel,
        shape:  Rect::new(2100, 1000, 2300, 2000),
    }));
    assert!(found.contains(&Misplaced::Unmarked { part: Part::Channel, shape: Rect::new(1900, 1000, 2100, 2000) }));
}

#[test]
fn mark_5_nm_off_the_channel_fails() {
    let (shapes, marks) = finger();
    let astray = [mark("M1", Part::Channel, marks[0].rect.translate(5, 0))];
    let found = misplaced(&shapes, &astray, &[ring_of("guard", RingKind::PTap, &["M1"])]);
    assert!(found.iter().any(|f| matches!(f, Misplaced::Undrawn { device, .. } if device == "M1")), "{found:?}");
    assert!(found.iter().any(|f| matches!(f, Misplaced::Unmarked { part: Part::Channel, .. })), "{found:?}");
}

/// A finger of bare channel whose p-tap ring's inner left edge lies at x0.
fn channel_beside(x0: i64) -> (Shapes, Vec<Mark>) {
    let channel = Rect::new(1900, 1000, 2100, 2000);
    let ring = segments(Rect::new(x0, 0, 4000, 3000));
    let mut context = vec![(POLY, Rect::new(1900, 800, 2100, 2200)), (NSDM, channel)];
    context.extend(ring.iter().map(|side| (PSDM, *side)));
    let shapes = Shapes { tap: ring, guarded: vec![(Guarded::Diffusion, channel)], context };
    (shapes, vec![mark("M1", Part::Channel, channel)])
}

#[test]
fn channel_at_the_ring_passes_and_5_nm_over_its_tap_fails() {
    let guard = [ring_of("guard", RingKind::PTap, &["M1"])];
    let (shapes, marks) = channel_beside(1900);
    assert_eq!(misplaced(&shapes, &marks, &guard), vec![]);
    let (shapes, marks) = channel_beside(1905);
    let found = misplaced(&shapes, &marks, &guard);
    assert_eq!(outside(&found, "guard"), ["M1"], "{found:?}");
}

#[test]
fn one_channel_marked_for_two_devices_fails_in_either_order() {
    let (shapes, marks) = finger();
    let channel = marks[0].rect;
    for (first, second) in [("MA", "MB"), ("MB", "MA")] {
        let marks = [mark(first, Part::Channel, channel), mark(second, Part::Channel, channel)];
        let found = misplaced(&shapes, &marks, &[ring_of("guard", RingKind::PTap, &["MA", "MB"])]);
        let shared: Vec<&Misplaced> = found.iter().filter(|f| matches!(f, Misplaced::Shared { .. })).collect();
        assert_eq!(shared.len(), 1, "{found:?}");
        assert!(shared[0].to_string().contains(&format!("devices {first} and {second} are both marked")));
    }
}

#[test]
fn device_in_no_statement_and_statement_of_no_device_fail() {
    let (shapes, marks) = finger();
    let found = misplaced(&shapes, &marks, &[ring_of("guard", RingKind::PTap, &["M2"])]);
    assert!(found.contains(&Misplaced::Unstated { device: "M1".to_string() }), "{found:?}");
    assert!(found.contains(&Misplaced::Unknown { device: "M2".to_string(), ring: "guard".to_string() }), "{found:?}");
    assert!(text_of(&found).contains("device M2, stated in the ring guard, is not drawn"));
}

#[test]
fn unmarked_diffusion_island_fails() {
    let (mut shapes, marks) = finger();
    let island = Rect::new(3200, 1000, 3600, 2000);
    shapes.guarded.push((Guarded::Diffusion, island));
    let found = misplaced(&shapes, &marks, &[ring_of("guard", RingKind::PTap, &["M1"])]);
    assert_eq!(found, vec![Misplaced::Unmarked { part: Part::Diffusion, shape: island }]);

    let marks = [marks[0].clone(), mark("D1", Part::Diffusion, island)];
    let found = misplaced(&shapes, &marks, &[ring_of("guard", RingKind::PTap, &["M1", "D1"])]);
    assert_eq!(found, vec![]);
}

#[test]
fn channel_under_both_implants_has_no_type() {
    let (mut shapes, marks) = finger();
    shapes.context.push((PSDM, device()));
    let found = misplaced(&shapes, &marks, &[ring_of("guard", RingKind::PTap, &["M1"])]);
    assert_eq!(found, vec![Misplaced::Untyped { device: "M1".to_string() }]);
}

#[test]
fn nmos_stated_in_an_n_well_ring_fails_with_the_kind_it_needs() {
    let (shapes, marks) = finger();
    let found = misplaced(&shapes, &marks, &[ring_of("guard", RingKind::NWell, &["M1"])]);
    assert!(found.contains(&Misplaced::Needs { device: "M1".to_string(), what: "NMOS", kind: RingKind::PTap }));
    assert!(found.iter().any(|f| matches!(f, Misplaced::Outside { ring, kind: RingKind::NWell, .. } if ring == "guard")));
}

#[test]
fn nmos_over_deep_n_well_needs_both_rings() {
    let (mut shapes, marks) = finger();
    shapes.context.push((DNWELL, inner()));
    let found = misplaced(&shapes, &marks, &[ring_of("body", RingKind::PTap, &["M1"])]);
    let needs = Misplaced::Needs { device: "M1".to_string(), what: "NMOS over deep n-well", kind: RingKind::NWell };
    assert_eq!(found, vec![needs]);
}

#[test]
fn p_tap_ring_under_n_implant_is_no_p_tap_ring() {
    let (mut shapes, marks) = finger();
    shapes.context.retain(|(layer, _)| *layer != PSDM);
    shapes.context.extend(segments(inner()).into_iter().map(|side| (NSDM, side)));
    let found = misplaced(&shapes, &marks, &[ring_of("guard", RingKind::PTap, &["M1"])]);
    assert!(matches!(found.as_slice(), [Misplaced::Outside { device, .. }] if device == "M1"), "{found:?}");
}

#[test]
fn two_statements_of_one_ring_are_merged() {
    let (mut shapes, marks) = finger();
    let second = Rect::new(3000, 1000, 3400, 2000);
    shapes.guarded.push((Guarded::Diffusion, second));
    shapes.context.push((POLY, Rect::new(3100, 800, 3300, 2200)));
    shapes.context.push((NSDM, second.expand(125)));
    let marks = [marks[0].clone(), mark("M2", Part::Channel, Rect::new(3100, 1000, 3300, 2000))];
    for (first, second) in [("left", "right"), ("right", "left")] {
        let devices = |name: &str| if name == "left" { "M1" } else { "M2" };
        let stated = [
            ring_of(first, RingKind::PTap, &[devices(first)]),
            ring_of(second, RingKind::PTap, &[devices(second)]),
        ];
        let found = misplaced(&shapes, &marks, &stated);
        assert_eq!(found, vec![Misplaced::Merged { first: first.to_string(), second: second.to_string() }]);
    }
}

#[test]
fn stated_proof_refuses_what_it_cannot_judge() {
    let (shapes, marks) = finger();
    let guard = [ring_of("guard", RingKind::PTap, &["M1"])];
    assert!(prove_stated(&shapes, &marks, &[], "small").is_err());
    assert!(prove_stated(&shapes, &[], &guard, "small").is_err());
    let bare = Shapes { tap: Vec::new(), ..shapes.clone() };
    assert!(prove_stated(&bare, &marks, &guard, "small").is_err());
}

/// Shapes of the small cases with an NMOS finger at device(), in tap
/// rings of the kinds given.
fn finger_in(rings: &[(Vec<Rect>, RingKind)], deep: bool) -> (Shapes, Vec<Mark>) {
    let (mut shapes, marks) = finger();
    shapes.tap.clear();
    shapes.context.retain(|(layer, _)| *layer != PSDM);
    for (taps, kind) in rings {
        shapes.tap.extend(taps.iter().copied());
        for side in taps {
            match kind {
                RingKind::PTap => shapes.context.push((PSDM, *side)),
                RingKind::NWell => {
                    shapes.context.push((NSDM, *side));
                    shapes.context.push((NWELL, side.expand(180)));
                }
            }
        }
    }
    if deep {
        shapes.context.push((DNWELL, inner().expand(3000)));
    }
    (shapes, marks)
}

#[test]
fn device_between_the_pocket_rings_is_caught_by_its_stated_rings() {
    // The listed miss of the count alone: the finger lies in the band
    // between an n-well ring and a p-tap body ring that no longer holds it.
    let body = Rect::new(3600, 500, 4600, 2500);
    let rings = [(segments(inner().expand(WIDTH + 1000)), RingKind::NWell), (segments(body), RingKind::PTap)];
    let (shapes, marks) = finger_in(&rings, true);
    assert!(prove(&shapes, 2, "between_stated").expect("a proof").is_empty());
    let stated = [ring_of("body", RingKind::PTap, &["M1"]), ring_of("well", RingKind::NWell, &["M1"])];
    let found = misplaced(&shapes, &marks, &stated);
    assert_eq!(outside(&found, "body"), ["M1"], "{found:?}");
    assert_eq!(found.len(), 1, "{found:?}");
}

#[test]
fn ring_stated_round_no_device_is_refused() {
    let (shapes, marks) = finger();
    let stated = [ring_of("guard", RingKind::PTap, &["M1"]), ring_of("spare", RingKind::PTap, &[])];
    let error = prove_stated(&shapes, &marks, &stated, "small").expect_err("an empty ring").to_string();
    assert!(error.contains("the ring spare of small is stated round no device"), "{error}");
}

#[test]
fn closed_loop_inside_an_open_ring_of_its_kind_still_passes_as_a_listed_miss() {
    // The statement names the ring's kind and devices, not its tap, so a
    // closed p-tap loop round the finger inside an open p-tap ring stands
    // for the ring.
    let mut open = segments(inner());
    open.remove(1);
    let rings = [(open, RingKind::PTap), (segments(Rect::new(800, 600, 3200, 2400)), RingKind::PTap)];
    let (shapes, marks) = finger_in(&rings, false);
    assert!(prove(&shapes, 1, "loop_stated").expect("a proof").is_empty());
    assert_eq!(misplaced(&shapes, &marks, &[ring_of("guard", RingKind::PTap, &["M1"])]), vec![]);
}

fn text_of(found: &[Misplaced]) -> String {
    found.iter().map(|f| f.to_string()).collect::<Vec<_>>().join("\n")
}

/// Two catalogue cells placed side by side in one top cell, in the order
/// given, with their marks and stated rings under the prefix of each.
struct Composite {
    path:    PathBuf,
    name:    String,
    marks:   Vec<Mark>,
    stated:  Vec<Stated>,
    extents: Vec<(String, Rect)>,
}

fn composite(name: &str, cells: &[(&str, &str)], order: &[usize]) -> Composite {
    let mut placed = Vec::new();
    let mut x = 0;
    for (cell, prefix) in cells {
        let generator = find(cell).expect("a catalogue cell");
        let layout = generator.layout().expect("a layout");
        let extent = layout.bbox().expect("a drawn cell");
        let transform = Transform::translate(x - extent.x0, -extent.y0);
        x += extent.width() + 2_000;
        placed.push((generator, layout, transform, prefix.to_string()));
    }
    let mut top = Cell::new(name);
    let (mut marks, mut stated, mut extents) = (Vec::new(), Vec::new(), Vec::new());
    for &k in order {
        let (generator, layout, transform, prefix) = &placed[k];
        for m in layout.flat_marks() {
            marks.push(mark(&format!("{prefix}.{}", m.device), m.part, transform.rect(&m.rect)));
        }
        for ring in generator.rings().expect("stated rings") {
            let devices: Vec<String> = ring.devices.iter().map(|d| format!("{prefix}.{d}")).collect();
            stated.push(Stated::new(&format!("{prefix} {}", ring.name), ring.kind, &devices));
        }
        extents.push((prefix.clone(), transform.rect(&layout.bbox().expect("a drawn cell"))));
        top.place(Rc::new(layout.clone()), *transform);
    }
    let path = scratch(&format!("{name}.gds"));
    gds::write(&top, &path).expect("a written GDS");
    Composite { path, name: name.to_string(), marks, stated, extents }
}

impl Composite {
    fn shapes(&self) -> Shapes {
        read(&self.path, &self.name).expect("a readable cell")
    }

    /// The shapes less the top side of the k-th ring from the outside of
    /// the part under a prefix.
    fn opened(&self, prefix: &str, ring: usize) -> Shapes {
        let mut shapes = self.shapes();
        let extent = self.extents.iter().find(|(p, _)| p == prefix).expect("a placed part").1;
        let own: Vec<Rect> = shapes.tap.iter().copied().filter(|r| extent.contains(r)).collect();
        let removed = top_side(ring)(&own);
        shapes.tap.retain(|r| *r != removed);
        shapes
    }

    fn proof(&self, shapes: &Shapes) -> Vec<Misplaced> {
        prove_stated(shapes, &self.marks, &self.stated, &self.name).expect("a proof")
    }
}

/// The devices that the proof finds outside a stated ring.
fn outside(found: &[Misplaced], ring: &str) -> Vec<String> {
    found
        .iter()
        .filter_map(|f| match f {
            Misplaced::Outside { device, ring: r, .. } if r == ring => Some(device.clone()),
            _ => None,
        })
        .collect()
}

const POCKET_AND_MIRROR: [(&str, &str); 2] = [("ndiffpair_dnw", "pair"), ("pmirror", "mirror")];

#[test]
fn pocket_pair_beside_a_pmos_mirror_passes_closed_in_either_order() {
    for order in [[0, 1], [1, 0]] {
        let cell = composite(&format!("pocket_mirror_{}{}", order[0], order[1]), &POCKET_AND_MIRROR, &order);
        assert_eq!(cell.stated.len(), 3);
        assert!(check(&cell.path, &cell.name, 3).expect("a readable cell").is_empty(), "{order:?}");
        assert_eq!(cell.proof(&cell.shapes()), vec![], "{order:?}");
    }
}

/// The proof of the pocket and mirror cell with the k-th ring of one part
/// opened, holding that every device stated in the opened ring lies outside
/// it and no device lies outside the others. Where the other ring of the
/// pocket still holds the pair, the count of two rings alone passes.
fn only_the_opened_ring_fails(name: &str, part: &str, ring: usize, opened_ring: &str) -> Vec<Misplaced> {
    let mut last = Vec::new();
    for order in [[0, 1], [1, 0]] {
        let cell = composite(&format!("{name}_{}{}", order[0], order[1]), &POCKET_AND_MIRROR, &order);
        let opened = cell.opened(part, ring);
        let found = cell.proof(&opened);
        for stated in &cell.stated {
            let expected = if stated.name == opened_ring { stated.devices.clone() } else { Vec::new() };
            assert_eq!(outside(&found, &stated.name), expected, "{order:?}: {found:?}");
        }

        let count_alone = prove(&opened, 2, &cell.name).expect("a proof");
        assert_eq!(count_alone.is_empty(), part == "pair", "{order:?}: {count_alone:?}");
        last = found;
    }
    last
}

#[test]
fn open_pocket_p_tap_ring_fails_though_the_mirror_ring_is_closed_in_either_order() {
    let found = only_the_opened_ring_fails("pocket_body_open", "pair", 2, "pair pocket body");
    assert!(text_of(&found).contains("device pair.MA at"), "{found:?}");
    assert!(text_of(&found).contains("lies in no closed p-tap ring, and is stated in the ring pair pocket body"));
}

#[test]
fn open_pocket_n_well_ring_fails_in_either_order() {
    only_the_opened_ring_fails("pocket_well_open", "pair", 1, "pair pocket well");
}

#[test]
fn open_mirror_ring_fails_though_the_pocket_rings_are_closed_in_either_order() {
    only_the_opened_ring_fails("mirror_open", "mirror", 1, "mirror guard");
}

#[test]
fn device_stated_in_a_ring_that_does_not_enclose_it_fails_in_either_order() {
    for order in [[0, 1], [1, 0]] {
        let mut cell = composite(&format!("misstated_{}{}", order[0], order[1]), &POCKET_AND_MIRROR, &order);
        let body = cell.stated.iter_mut().find(|r| r.name == "pair pocket body").expect("the body ring");
        body.devices.push("mirror.MA".to_string());
        let found = cell.proof(&cell.shapes());
        assert_eq!(outside(&found, "pair pocket body"), ["mirror.MA"], "{found:?}");
        assert_eq!(found.len(), 1, "{found:?}");
    }
}

#[test]
fn device_stated_in_another_closed_ring_of_its_kind_fails_in_either_order() {
    let cells = [("ndiffpair", "pair"), ("nmirror", "mirror")];
    for order in [[0, 1], [1, 0]] {
        let mut cell = composite(&format!("other_ring_{}{}", order[0], order[1]), &cells, &order);
        let guard = cell.stated.iter_mut().find(|r| r.name == "pair guard").expect("the pair's ring");
        guard.devices.push("mirror.MB".to_string());
        let found = cell.proof(&cell.shapes());
        let split = found.iter().find(|f| matches!(f, Misplaced::Split { ring, .. } if ring == "pair guard"));
        assert!(split.is_some(), "{found:?}");
        assert_eq!(found.len(), 1, "{found:?}");
    }
}

// ==== Placed cells ============================================================

#[test]
fn ring_in_a_placed_and_mirrored_subcell_is_read_where_it_lies() {
    let mut ring = Cell::new("ring_below");
    ring.add_all(TAP, cut_bottom(segments(inner()), 2000, 2100));
    let mut top = Cell::new("placed");
    top.place(Rc::new(ring), Transform::new(Orientation::MX, 10_000, 20_000));
    top.add(DIFF, Rect::new(11_000, 18_000, 13_000, 19_000));
    let path = scratch("placed.gds");
    gds::write(&top, &path).expect("a written GDS");
    let gap = only_open(&check(&path, "placed", 1).expect("a readable cell")).gaps[0];
    assert_eq!((gap.x0, gap.x1, gap.y1), (12_000, 12_100, 20_000 + WIDTH), "{gap:?}");
}

/// The gap of a ring placed below a top cell, with the device in the top cell.
fn placed_gap(name: &str, transform: Transform, device: Rect) -> Rect {
    let mut ring = Cell::new(format!("{name}_ring"));
    ring.add_all(TAP, cut_bottom(segments(inner()), 2000, 2100));
    let mut middle = Cell::new(format!("{name}_middle"));
    middle.place(Rc::new(ring), transform);
    let mut top = Cell::new(name);
    top.place(Rc::new(middle), Transform::translate(1_000, 2_000));
    top.add(DIFF, device);
    let path = scratch(&format!("{name}.gds"));
    gds::write(&top, &path).expect("a written GDS");
    only_open(&check(&path, name, 1).expect("a readable cell")).gaps[0]
}

#[test]
fn rings_turned_and_mirrored_two_levels_down_are_read_where_they_lie() {
    // Turned by 90 degrees, (x, y) goes to (-y, x), so the bottom side lies
    // at x = 0 to 0.41 um and the gap at y = 2 to 2.1 um of the middle cell.
    let gap = placed_gap("turned", Transform::new(Orientation::R90, 10_000, 0), Rect::new(8_000, 3_000, 9_000, 4_000));
    assert_eq!((gap.x0, gap.x1, gap.y0, gap.y1), (11_000, 11_000 + WIDTH, 4_000, 4_100), "{gap:?}");

    // Mirrored in y, (x, y) goes to (-x, y), so the gap lies at x = -2.1 to
    // -2 um of the middle cell.
    let gap = placed_gap("mirrored", Transform::new(Orientation::MY, 10_000, 0), Rect::new(8_000, 3_000, 9_000, 4_000));
    assert_eq!((gap.x0, gap.x1, gap.y0), (8_900, 9_000, 2_000 - WIDTH), "{gap:?}");
}

#[test]
fn angle_of_minus_90_degrees_reads_as_270() {
    let ring = cut_bottom(segments(inner()), 2000, 2100);
    let mut library = GdsLibrary::new("negative");
    let mut below = GdsStruct::new("negative_ring");
    for r in ring {
        let outline = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
        let outline: Vec<(i32, i32)> = outline.iter().map(|&(x, y)| (x as i32, y as i32)).collect();
        below.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: TAP.number,
            datatype: TAP.datatype,
            xy: GdsPoint::vec(&outline),
            ..Default::default()
        }));
    }
    let mut top = GdsStruct::new("negative");
    top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
        name: "negative_ring".to_string(),
        xy: GdsPoint::new(0, 10_000),
        strans: Some(GdsStrans { angle: Some(-90.0), ..Default::default() }),
        ..Default::default()
    }));
    let outline = [(1000, 7000), (2000, 7000), (2000, 8000), (1000, 8000), (1000, 7000)];
    top.elems.push(GdsElement::GdsBoundary(GdsBoundary {
        layer: DIFF.number,
        datatype: DIFF.datatype,
        xy: GdsPoint::vec(&outline),
        ..Default::default()
    }));
    library.structs.push(below);
    library.structs.push(top);
    let path = scratch("negative.gds");
    library.save(&path).expect("a written GDS");

    // Turned by 270 degrees, (x, y) goes to (y, -x), so the bottom side lies
    // at x = -0.41 to 0 um and the gap at y = 10 - 2.1 to 10 - 2 um.
    let gap = only_open(&check(&path, "negative", 1).expect("a readable cell")).gaps[0];
    assert_eq!((gap.x0, gap.x1, gap.y0, gap.y1), (-WIDTH, 0, 7_900, 8_000), "{gap:?}");
}

// ==== Errors ==================================================================

#[test]
fn cell_without_a_ring_is_an_error() {
    let error = check(&write("no_ring", &[], &[device()]), "no_ring", 1).expect_err("no tap");
    assert!(error.to_string().contains("no ring can be found"), "{error}");
}

#[test]
fn cell_with_nothing_to_guard_is_an_error() {
    let error = check(&write("no_diffusion", &segments(inner()), &[]), "no_diffusion", 1).expect_err("nothing");
    assert!(error.to_string().contains("no device diffusion, resistor body or MIM plate"), "{error}");
}

#[test]
fn missing_file_is_an_error() {
    assert!(check(&scratch("nothing_here.gds"), "nothing_here", 1).is_err());
}

#[test]
fn missing_cell_is_an_error() {
    let path = write("present", &segments(inner()), &[device()]);
    let error = check(&path, "absent", 1).expect_err("no such cell");
    assert!(error.to_string().contains("holds no cell absent"), "{error}");
}

#[test]
fn truncated_gds_is_an_error() {
    let path = write("truncated", &segments(inner()), &[device()]);
    let bytes = std::fs::read(&path).expect("the GDS");
    for keep in [bytes.len() / 2, bytes.len() - 4] {
        std::fs::write(&path, &bytes[..keep]).expect("a shortened copy");
        assert!(check(&path, "truncated", 1).is_err(), "{keep} of {} bytes", bytes.len());
    }
}

#[test]
fn garbled_gds_is_an_error() {
    let path = scratch("garbled.gds");
    std::fs::write(&path, b"this is not a stream file").expect("a file");
    assert!(check(&path, "garbled", 1).is_err());
}

/// A closed ring in a chain of cells, each placing the next.
fn nested(name: &str, depth: usize) -> PathBuf {
    let mut cell = Cell::new(format!("{name}_0"));
    cell.add_all(TAP, segments(inner()));
    cell.add(DIFF, device());
    for level in 1..=depth {
        let mut above = Cell::new(format!("{name}_{level}"));
        above.place(Rc::new(cell), Transform::translate(10, 0));
        cell = above;
    }
    let path = scratch(&format!("{name}.gds"));
    gds::write(&cell, &path).expect("a written GDS");
    path
}

#[test]
fn nesting_of_32_levels_is_read_and_33_is_an_error() {
    assert!(check(&nested("deep_32", 32), "deep_32_32", 1).expect("32 levels").is_empty());
    let error = check(&nested("deep_33", 33), "deep_33_33", 1).expect_err("33 levels");
    assert!(error.to_string().contains("nest deeper than 32"), "{error}");
}

#[test]
fn database_unit_under_a_nanometre_is_an_error() {
    let path = write("half_nanometre", &segments(inner()), &[device()]);
    let mut library = GdsLibrary::load(&path).expect("the GDS");
    library.units = gds21::GdsUnits::new(0.5e-3, 0.5e-9);
    library.save(&path).expect("a rewritten GDS");
    let error = check(&path, "half_nanometre", 1).expect_err("a 0.5 nm unit");
    assert!(error.to_string().contains("not a whole number of nanometres"), "{error}");
}

/// The ring check's error on a cell of one tap outline.
fn outline_error(name: &str, outline: &[(i32, i32)]) -> String {
    let mut library = GdsLibrary::new(name);
    let mut cell = GdsStruct::new(name);
    cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
        layer: TAP.number,
        datatype: TAP.datatype,
        xy: GdsPoint::vec(outline),
        ..Default::default()
    }));
    library.structs.push(cell);
    let path = scratch(&format!("{name}.gds"));
    library.save(&path).expect("a written GDS");
    check(&path, name, 1).expect_err(name).to_string()
}

#[test]
fn tap_outline_that_is_not_a_rectangle_is_an_error() {
    let outline = [(0, 0), (2000, 0), (2000, 1000), (1000, 1000), (1000, 2000), (0, 2000), (0, 0)];
    let error = outline_error("bent", &outline);
    assert!(error.contains("not a rectangle"), "{error}");
}

#[test]
fn tap_outline_crossing_itself_is_an_error() {
    let outline = [(-410, -410), (4410, 0), (4410, -410), (-410, 0), (-410, -410)];
    let error = outline_error("bow", &outline);
    assert!(error.contains("not a rectangle"), "{error}");
}

// ==== Catalogue and command ===================================================

#[test]
fn every_catalogue_cell_is_closed_round_its_stated_devices() {
    let mut checked = Vec::new();
    for cell in catalogue() {
        let stated = cell.rings().expect("stated rings");
        assert!(!stated.is_empty(), "{} has no ring to check", cell.name());
        let layout = cell.layout().expect("a layout");
        let path = scratch(&format!("catalogue_{}.gds", cell.name()));
        gds::write(&layout, &path).expect("a written GDS");
        let found = check(&path, cell.name(), stated.len()).expect("a readable cell");
        assert!(found.is_empty(), "{}: {found:?}", cell.name());
        let shapes = read(&path, cell.name()).expect("a readable cell");
        let misplaced = prove_stated(&shapes, &layout.flat_marks(), &stated, cell.name()).expect("a proof");
        assert!(misplaced.is_empty(), "{}: {misplaced:?}", cell.name());
        checked.push((cell.name().to_string(), stated.len()));
    }
    assert_eq!(checked.len(), 13);
    assert_eq!(checked.iter().map(|(_, r)| r).sum::<usize>(), 15);
    assert!(checked.contains(&("ndiffpair_dnw".to_string(), 2)));
    assert!(checked.contains(&("pnp_unit".to_string(), 2)));
}

fn run(args: &[&str]) -> (i32, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_trillage")).args(args).output().expect("the tool runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    (output.status.code().expect("an exit code"), text)
}

#[test]
fn command_fails_on_an_open_ring_and_names_cell_ring_and_place() {
    let folder = scratch("command");
    std::fs::create_dir_all(&folder).expect("a folder");
    let taps = cut_bottom(segments(inner()), 2000, 2100);
    let mut cell = Cell::new("nmirror");
    cell.add_all(TAP, taps);
    cell.add(DIFF, device());
    let path = folder.join("nmirror.gds");
    gds::write(&cell, &path).expect("a written GDS");
    let (code, text) = run(&["check", "rings", path.to_str().expect("a path")]);
    assert_eq!(code, 1, "{text}");
    assert!(
        text.contains("nmirror: the ring at x -0.410 to 4.410, y -0.410 to 3.410 um is open at x 2.000 to 2.100"),
        "{text}"
    );
}

#[test]
fn command_refuses_a_cell_outside_the_catalogue_and_a_missing_file_list() {
    let path = write("stranger_cell", &segments(inner()), &[device()]);
    let (code, text) = run(&["check", "rings", path.to_str().expect("a path")]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("no cell stranger_cell in the catalogue or the sweep"), "{text}");
    assert_eq!(run(&["check", "rings"]).0, 2);
    assert_eq!(run(&["check", "wells", path.to_str().expect("a path")]).0, 2);
}

#[test]
fn passive_cells_are_ring_checked_around_what_they_guard() {
    let (code, listed) = run(&["list", "--rings"]);
    assert_eq!(code, 0, "{listed}");
    assert!(listed.lines().any(|l| l == "rstring") && listed.lines().any(|l| l == "mim_array"), "{listed}");

    let folder = scratch("passive");
    std::fs::create_dir_all(&folder).expect("a folder");
    for (name, said) in [("rstring", "10 devices"), ("mim_array", "36 devices")] {
        let cell = find(name).expect("a catalogue cell");
        let path = folder.join(format!("{name}.gds"));
        gds::write(&cell.layout().expect("a layout"), &path).expect("a written GDS");
        let (code, text) = run(&["check", "rings", path.to_str().expect("a path")]);
        assert_eq!(code, 0, "{text}");
        assert!(text.contains(&format!("{name}: closed, guard ring (p-tap) round {said}")), "{text}");
    }
}

#[test]
fn command_checks_sweep_cells_against_their_parameter_sets() {
    const SWEEP: &str = "tests/cases/sweep_cells.txt";
    let (code, listed) = run(&["list", "--rings", "--sweep", SWEEP]);
    assert_eq!(code, 0, "{listed}");
    assert!(listed.lines().any(|l| l == "nmirror") && listed.lines().any(|l| l == "edge_03"), "{listed}");

    let folder = scratch("sweep");
    std::fs::create_dir_all(&folder).expect("a folder");
    let (code, text) = run(&["sweep", SWEEP, "--out", folder.to_str().expect("a path")]);
    assert_eq!(code, 0, "{text}");
    let pocket = folder.join("gds").join("edge_03.gds");
    let pocket = pocket.to_str().expect("a path");
    let (code, text) = run(&["check", "rings", "--sweep", SWEEP, pocket]);
    assert_eq!(code, 0, "{text}");
    assert!(text.contains("edge_03: closed, pocket body ring (p-tap) round"), "{text}");
    assert!(text.contains("pocket well ring (n-well) round"), "{text}");

    let (code, text) = run(&["check", "rings", pocket]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("no cell edge_03 in the catalogue or the sweep"), "{text}");
    let (code, text) = run(&["check", "rings", "--sweep", "tests/cases/no_such_sweep.txt", pocket]);
    assert_eq!(code, 1, "{text}");
    let (code, text) = run(&["list", "--sweep", "tests/cases/no_such_sweep.txt"]);
    assert_eq!(code, 1, "{text}");
}
