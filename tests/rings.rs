// ------------------------------------------------------------------------------
// rings.rs                 Guard-ring closure check on small GDS files
// ------------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::Command;
use std::rc::Rc;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct};
use trillage::catalogue::catalogue;
use trillage::check::rings::{check, Opening};
use trillage::geom::{Orientation, Rect, Transform};
use trillage::layout::{gds, Cell};
use trillage::tech::{DIFF, MET1, TAP};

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

fn write(name: &str, taps: &[Rect], diffusion: &[Rect]) -> PathBuf {
    let mut cell = Cell::new(name);
    cell.add_all(TAP, taps.iter().copied());
    cell.add_all(DIFF, diffusion.iter().copied());
    cell.add(MET1, Rect::new(0, 0, 200, 200));
    let path = scratch(&format!("{name}.gds"));
    gds::write(&cell, &path).expect("a written GDS");
    path
}

fn inner() -> Rect {
    Rect::new(0, 0, 4000, 3000)
}

fn device() -> Rect {
    Rect::new(1000, 1000, 3000, 2000)
}

fn open(name: &str, taps: &[Rect], diffusion: &[Rect], rings: usize) -> Vec<Opening> {
    check(&write(name, taps, diffusion), name, rings).expect("a readable cell")
}

// ==== Closed and open rings ===================================================

#[test]
fn closed_ring_passes() {
    assert!(open("closed", &segments(inner()), &[device()], 1).is_empty());
}

#[test]
fn one_grid_step_gap_fails_and_names_the_place() {
    let taps = cut_bottom(segments(inner()), 2000, 2005);
    let openings = open("step_gap", &taps, &[device()], 1);
    assert_eq!(openings.len(), 1);
    assert_eq!(openings[0].reached, vec![device()]);
    let gap = openings[0].gaps[0];
    assert_eq!((gap.x0, gap.x1, gap.y0), (2000, 2005, -WIDTH), "{gap:?}");
    assert!(openings[0].to_string().contains("is open at x 2.000 to 2.005, y -0.410"), "{}", openings[0]);
}

#[test]
fn gap_narrower_than_a_tap_fails() {
    let taps = cut_bottom(segments(inner()), 2000, 2100);
    let openings = open("narrow_gap", &taps, &[device()], 1);
    assert_eq!(openings.len(), 1);
    assert_eq!((openings[0].gaps[0].x0, openings[0].gaps[0].x1), (2000, 2100));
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
    let openings = open("corner_touch", &taps, &[device()], 1);
    assert_eq!(openings.len(), 1, "the fill passes where two taps meet at a point");
}

#[test]
fn diffusion_just_outside_the_ring_fails() {
    let outside = Rect::new(4000 + WIDTH + 5, 1000, 4000 + WIDTH + 505, 2000);
    let openings = open("outside", &segments(inner()), &[device(), outside], 1);
    assert_eq!(openings.len(), 1);
    assert_eq!(openings[0].reached, vec![outside]);
    assert!(openings[0].gaps.is_empty());
}

#[test]
fn diffusion_across_the_ring_fails() {
    let across = Rect::new(3500, 1000, 4600, 2000);
    let openings = open("across", &segments(inner()), &[device(), across], 1);
    assert_eq!(openings[0].reached, vec![across]);
}

#[test]
fn gaps_are_reported_in_place_order_whatever_the_drawing_order() {
    let mut taps = cut_bottom(segments(inner()), 3000, 3100);
    let left = taps.remove(taps.len() - 2);
    taps.push(Rect::new(left.x0, left.y0, 1000, left.y1));
    taps.push(Rect::new(1100, left.y0, left.x1, left.y1));
    let forward = open("two_gaps_forward", &taps, &[device()], 1);
    taps.reverse();
    let backward = open("two_gaps_backward", &taps, &[device()], 1);
    assert_eq!(forward, backward);
    let starts: Vec<i64> = forward[0].gaps.iter().map(|g| g.x0).collect();
    assert_eq!(starts, vec![1000, 3000]);
}

#[test]
fn reached_diffusion_is_reported_in_place_order_whatever_the_drawing_order() {
    let taps = cut_bottom(segments(inner()), 2000, 2100);
    let left = Rect::new(500, 500, 1500, 2500);
    let right = Rect::new(2500, 500, 3500, 2500);
    let forward = open("two_reached_forward", &taps, &[left, right], 1);
    let backward = open("two_reached_backward", &taps, &[right, left], 1);
    assert_eq!(forward, backward);
    assert_eq!(forward[0].reached, vec![left, right]);
}

#[test]
fn ring_cut_in_two_fails() {
    let mut taps = cut_bottom(segments(inner()), 1000, 1100);
    let top = taps.remove(0);
    taps.push(Rect::new(top.x0, top.y0, 3000, top.y1));
    taps.push(Rect::new(3100, top.y0, top.x1, top.y1));
    let openings = open("cut_in_two", &taps, &[device()], 1);
    assert_eq!(openings[0].reached, vec![device()]);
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
    assert!(open("two_closed", &two_rings(false, false), &[device()], 2).is_empty());
}

#[test]
fn an_open_outer_ring_fails_though_the_inner_one_is_closed() {
    let mut taps = two_rings(true, false);
    let openings = open("outer_open", &taps, &[device()], 2);
    assert_eq!(openings.len(), 1);
    assert_eq!(openings[0].ring, 1);

    // The largest tap group is ring 1 whichever is drawn first.
    taps.reverse();
    assert_eq!(open("outer_open_reversed", &taps, &[device()], 2), openings);
}

#[test]
fn an_open_inner_ring_fails_though_the_outer_one_is_closed() {
    let mut taps = two_rings(false, true);
    let openings = open("inner_open", &taps, &[device()], 2);
    assert_eq!(openings.len(), 1);
    assert_eq!(openings[0].ring, 2);
    assert!(openings[0].to_string().contains("ring 2 of 2 is open"), "{}", openings[0]);
    taps.reverse();
    assert_eq!(open("inner_open_reversed", &taps, &[device()], 2), openings);
}

#[test]
fn tap_strip_inside_a_closed_ring_is_not_taken_for_a_ring() {
    let mut taps = segments(inner());
    taps.push(Rect::new(500, 2500, 3500, 2800));
    assert!(open("inner_strip", &taps, &[device()], 1).is_empty());
}

#[test]
fn one_ring_where_two_are_expected_is_an_error() {
    let error = check(&write("one_of_two", &segments(inner()), &[device()]), "one_of_two", 2)
        .expect_err("only one ring");
    assert!(error.to_string().contains("2 rings are expected"), "{error}");
}

#[test]
fn asking_for_no_ring_is_an_error() {
    assert!(check(&write("none_asked", &segments(inner()), &[device()]), "none_asked", 0).is_err());
}

#[test]
fn ring_in_a_placed_and_mirrored_subcell_is_read_where_it_lies() {
    let mut ring = Cell::new("ring_below");
    ring.add_all(TAP, cut_bottom(segments(inner()), 2000, 2100));
    let mut top = Cell::new("placed");
    top.place(Rc::new(ring), Transform::new(Orientation::MX, 10_000, 20_000));
    top.add(DIFF, Rect::new(11_000, 18_000, 13_000, 19_000));
    let path = scratch("placed.gds");
    gds::write(&top, &path).expect("a written GDS");
    let openings = check(&path, "placed", 1).expect("a readable cell");
    let gap = openings[0].gaps[0];
    assert_eq!((gap.x0, gap.x1, gap.y1), (12_000, 12_100, 20_000 + WIDTH), "{gap:?}");
}

// ==== Errors ==================================================================

#[test]
fn cell_without_a_ring_is_an_error() {
    let error = check(&write("no_ring", &[], &[device()]), "no_ring", 1).expect_err("no tap");
    assert!(error.to_string().contains("no ring can be found"), "{error}");
}

#[test]
fn cell_without_diffusion_is_an_error() {
    let error = check(&write("no_diffusion", &segments(inner()), &[]), "no_diffusion", 1).expect_err("no diffusion");
    assert!(error.to_string().contains("no device diffusion"), "{error}");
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

#[test]
fn tap_outline_that_is_not_a_rectangle_is_an_error() {
    let mut library = GdsLibrary::new("bent");
    let mut cell = GdsStruct::new("bent");
    let outline = [(0, 0), (2000, 0), (2000, 1000), (1000, 1000), (1000, 2000), (0, 2000), (0, 0)];
    cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
        layer: TAP.number,
        datatype: TAP.datatype,
        xy: GdsPoint::vec(&outline),
        ..Default::default()
    }));
    library.structs.push(cell);
    let path = scratch("bent.gds");
    library.save(&path).expect("a written GDS");
    let error = check(&path, "bent", 1).expect_err("an L-shaped tap");
    assert!(error.to_string().contains("not a rectangle"), "{error}");
}

// ==== Catalogue and command ===================================================

#[test]
fn every_ringed_catalogue_cell_is_closed() {
    let mut checked = Vec::new();
    for cell in catalogue().into_iter().filter(|c| c.rings() > 0) {
        let path = scratch(&format!("catalogue_{}.gds", cell.name()));
        gds::write(&cell.layout().expect("a layout"), &path).expect("a written GDS");
        let openings = check(&path, cell.name(), cell.rings()).expect("a readable cell");
        assert!(openings.is_empty(), "{}: {openings:?}", cell.name());
        checked.push((cell.name().to_string(), cell.rings()));
    }
    for name in ["nmirror", "pmirror", "ndiffpair", "nmos_interdigitated", "pmos_common_centroid"] {
        assert!(checked.iter().any(|(n, r)| n == name && *r == 1), "{name} is not checked");
    }
    assert!(checked.contains(&("ndiffpair_dnw".to_string(), 2)));
}

fn run(args: &[&str]) -> (i32, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_trillage")).args(args).output().expect("the tool runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    (output.status.code().expect("an exit code"), text)
}

#[test]
fn command_fails_on_an_open_ring_and_names_cell_and_place() {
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
    assert!(text.contains("nmirror: ring 1 of 1 is open at x 2.000 to 2.100"), "{text}");
}

#[test]
fn command_refuses_a_cell_outside_the_catalogue_and_a_missing_file_list() {
    let path = write("stranger_cell", &segments(inner()), &[device()]);
    let (code, text) = run(&["check", "rings", path.to_str().expect("a path")]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("no cell stranger_cell in the catalogue"), "{text}");
    assert_eq!(run(&["check", "rings"]).0, 2);
    assert_eq!(run(&["check", "wells", path.to_str().expect("a path")]).0, 2);
}
