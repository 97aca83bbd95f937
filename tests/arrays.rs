// ------------------------------------------------------------------------------
// arrays.rs                Finger patterns, centroids and array netlists
// ------------------------------------------------------------------------------

use trillage::catalogue::{find, ArrayCell, Enclosure, Generator, MosUnit};
use trillage::devices::mos::{MosParams, MosType};
use trillage::error::Error;
use trillage::layout::Cell;
use trillage::netlist::spice;
use trillage::prims::array::{head_width, ArrayDevice, MosArray, LONGEST_GATE, WIDEST_FINGER};
use trillage::prims::pattern::Pattern;
use trillage::prims::ring::RingKind;
use trillage::route::{route_row, RoutedRow, SOURCE_DEPTH};

const AB: [char; 2] = ['A', 'B'];

fn refusal(text: &str) -> String {
    Pattern::parse(text, &AB).expect_err(&format!("{text:?} must be refused")).to_string()
}

fn nfet(letter: char, fingers: u32, drain: &str, gate: &str) -> ArrayDevice {
    ArrayDevice {
        name:   letter.to_string(),
        letter,
        params: MosParams { kind: MosType::Nfet, width: 2000, length: 1000, fingers },
        drain:  drain.to_string(),
        gate:   gate.to_string(),
        source: "S".to_string(),
    }
}

// ==== Pattern parser ==========================================================

#[test]
fn one_row_pattern_is_read() {
    let pattern = Pattern::parse("ABBAABBA", &AB).expect("a legal pattern");
    assert_eq!(pattern.rows(), &[vec!['A', 'B', 'B', 'A', 'A', 'B', 'B', 'A']]);
    assert_eq!((pattern.count('A'), pattern.count('B')), (4, 4));
}

#[test]
fn two_row_pattern_is_read() {
    let pattern = Pattern::parse("ABBA/BAAB", &AB).expect("a legal pattern");
    assert_eq!(pattern.rows().len(), 2);
    assert_eq!(pattern.rows()[1], vec!['B', 'A', 'A', 'B']);
    assert_eq!(pattern.to_string(), "ABBA/BAAB");
}

#[test]
fn empty_pattern_is_refused() {
    assert!(refusal("").contains("empty"));
    assert!(refusal("ABBA/").contains("row 2"));
}

#[test]
fn unknown_letter_is_refused() {
    let error = refusal("ABCA");
    assert!(error.contains("'C'") && error.contains("finger 3"), "{error}");
}

#[test]
fn unequal_rows_are_refused() {
    let error = refusal("ABBA/BAA");
    assert!(error.contains("unequal") && error.contains("row 2 has 3"), "{error}");
    let error = refusal("ABB/BAAB");
    assert!(error.contains("row 1 has 3") && error.contains("row 2 has 4"), "{error}");
}

// ==== Centroids ===============================================================

#[test]
fn common_centroid_patterns_share_the_centroid() {
    for text in ["ABBA/BAAB", "ABBAABBA", "ABBAABBA/BAABBAAB"] {
        let pattern = Pattern::parse(text, &AB).expect("a legal pattern");
        assert_eq!(pattern.centroid('A'), pattern.centroid('B'), "{text}");
    }
}

#[test]
fn split_pattern_has_apart_centroids() {
    let pattern = Pattern::parse("AABB", &AB).expect("a legal pattern");
    assert_eq!(pattern.centroid('A'), Some((0.5, 0.0)));
    assert_eq!(pattern.centroid('B'), Some((2.5, 0.0)));
    let pattern = Pattern::parse("AABB/AABB", &AB).expect("a legal pattern");
    assert_ne!(pattern.centroid('A'), pattern.centroid('B'));
}

#[test]
fn mirror_pattern_centres_both_devices() {
    let pattern = Pattern::parse("BBBBAABBBB", &AB).expect("a legal pattern");
    assert_eq!(pattern.centroid('A'), pattern.centroid('B'));
}

// ==== Arrays ==================================================================

#[test]
fn finger_count_must_match_the_pattern() {
    let error = MosArray::new(vec![nfet('A', 2, "DA", "GA"), nfet('B', 2, "DB", "GB")], "ABBAA", "B")
        .expect_err("three fingers of A are drawn")
        .to_string();
    assert!(error.contains("device A has 2 fingers") && error.contains("draws 3"), "{error}");
}

fn sized(letter: char, length: i64, fingers: u32) -> ArrayDevice {
    let mut device = nfet(letter, fingers, &format!("D{letter}"), &format!("G{letter}"));
    device.params.length = length;
    device
}

fn array_refusal(devices: Vec<ArrayDevice>, pattern: &str) -> String {
    MosArray::new(devices, pattern, "B").expect_err("the array must be refused").to_string()
}

#[test]
fn array_without_devices_is_refused() {
    assert!(array_refusal(vec![], "AB").contains("no devices"));
}

#[test]
fn mixed_sizes_are_refused() {
    let mut wide = nfet('B', 2, "DB", "GB");
    wide.params.width = 2500;
    assert!(array_refusal(vec![nfet('A', 2, "DA", "GA"), wide], "ABBA").contains("device B differs"));
    let mut pfet = nfet('B', 2, "DB", "GB");
    pfet.params.kind = MosType::Pfet;
    assert!(array_refusal(vec![nfet('A', 2, "DA", "GA"), pfet], "ABBA").contains("device B differs"));
}

#[test]
fn repeated_letter_is_refused() {
    let error = array_refusal(vec![nfet('A', 2, "DA", "GA"), nfet('A', 2, "DB", "GB")], "AAAA");
    assert!(error.contains("two devices use the letter 'A'"), "{error}");
}

#[test]
fn separate_sources_are_drawn() {
    let mut devices = vec![nfet('A', 2, "DA", "GA"), nfet('B', 2, "DB", "GB")];
    devices[1].source = "T".to_string();
    let array = MosArray::new(devices, "ABBA", "B").expect("a source per device");
    assert_eq!(array.source_nets(), ["S", "T"]);
    assert_eq!(array.shared_source(), None);
}

#[test]
fn body_among_several_sources_is_refused() {
    let mut devices = vec![nfet('A', 2, "DA", "GA"), nfet('B', 2, "DB", "GB")];
    devices[1].source = "B".to_string();
    let error = array_refusal(devices, "ABBA");
    assert!(error.contains("body B is one of the sources"), "{error}");
}

#[test]
fn gate_on_a_source_or_the_body_is_refused() {
    for gate in ["S", "B"] {
        let error = array_refusal(vec![nfet('A', 2, "DA", gate), nfet('B', 2, "DB", "GB")], "ABBA");
        assert!(error.contains(&format!("gate on {gate}")), "{error}");
    }
}

#[test]
fn third_row_is_refused() {
    let devices = || vec![nfet('A', 3, "DA", "GA"), nfet('B', 3, "DB", "GB")];
    let error = array_refusal(devices(), "AB/BA/AB");
    assert!(error.contains("3 rows"), "{error}");
    let devices = || vec![nfet('A', 2, "DA", "GA"), nfet('B', 2, "DB", "GB")];
    assert!(MosArray::new(devices(), "AB/BA", "B").is_ok());
}

// ==== Sizes ===================================================================

fn sized_array(length: i64, width: i64, pattern: &str) -> MosArray {
    let count = |letter: char| pattern.chars().filter(|c| *c == letter).count() as u32;
    let mut devices = vec![sized('A', length, count('A')), sized('B', length, count('B'))];
    for device in &mut devices {
        device.params.width = width;
    }
    MosArray::new(devices, pattern, "B").expect("a size of the range")
}

fn size_refusal(length: i64, width: i64) -> Error {
    let mut devices = vec![sized('A', length, 2), sized('B', length, 2)];
    for device in &mut devices {
        device.params.width = width;
    }
    MosArray::new(devices, "ABBA", "B").expect_err("a size out of the range")
}

#[test]
fn sizes_beyond_the_range_are_refused() {
    assert!(matches!(size_refusal(145, 1000), Error::Rule { rule: "poly.1a", value: 145, .. }));
    assert!(matches!(size_refusal(1000, 415), Error::Rule { rule: "difftap.2", value: 415, .. }));
    assert!(matches!(size_refusal(152, 1000), Error::Rule { rule: "x.1a", value: 152, .. }));
    let long = size_refusal(4005, 1000).to_string();
    assert!(long.contains("gate length of 4005 nm") && long.contains("ends at 4000 nm"), "{long}");
    let wide = size_refusal(1000, 5005).to_string();
    assert!(wide.contains("width per finger of 5005 nm") && wide.contains("ends at 5000 nm"), "{wide}");
    sized_array(150, 420, "ABBA");
    sized_array(4000, 5000, "ABBA");
}

// Hand values: the via pad (0.32 um), m1.2 and the strap (0.23 um) ask for
// 0.415 um between the centres of a drain column and a gate, which is
// 0.085 um + space + L/2.
#[test]
fn gate_space_grows_below_0p55_um() {
    for (length, space) in [(150, 255), (155, 255), (500, 80), (545, 60), (550, 55), (1000, 55), (4000, 55)] {
        assert_eq!(sized_array(length, 1000, "ABBA").gate_space(), space, "L = {length} nm");
    }
}

#[test]
fn short_gate_gets_a_widened_head() {
    let row = sized_array(150, 420, "ABBA").draw_row(0, "probe").expect("a drawn row");
    let heads: Vec<_> = row.cell.shapes.iter().filter(|(layer, r)| layer.name == "poly" && r.width() == 330).collect();
    assert_eq!(heads.len(), row.plan.gates.len(), "one 0.33 um head over each 0.15 um gate");
    assert_eq!(head_width(150), 330);
    assert_eq!(head_width(330), 330);
    assert_eq!(head_width(1000), 1000);
}

#[test]
fn gate_lines_stay_under_the_wide_metal_width() {
    for (length, line) in [(150, 230), (905, 230), (910, 590), (1000, 590), (3065, 2390), (3070, 2750), (4000, 2750)] {
        assert_eq!(sized_array(length, 1000, "ABBA").gate_line_width(), line, "L = {length} nm");
    }
    for length in (150..=LONGEST_GATE).step_by(5) {
        assert!(sized_array(length, 1000, "ABBA").gate_line_width() < 3000, "L = {length} nm");
    }
}

fn cell_of(array: MosArray, ports: &[&str]) -> ArrayCell {
    ArrayCell {
        name:      "probe".to_string(),
        ports:     ports.iter().map(|p| p.to_string()).collect(),
        array,
        enclosure: Enclosure::Ring(RingKind::PTap),
    }
}

#[test]
fn every_length_and_width_of_the_range_is_drawn() {
    let ports = ["DA", "DB", "GA", "GB", "S", "B"];
    for length in (150..=LONGEST_GATE).step_by(5) {
        let layout = cell_of(sized_array(length, 420, "AB/BA"), &ports).layout();
        assert!(layout.is_ok(), "L = {length} nm: {:?}", layout.err());
    }
    for width in (420..=WIDEST_FINGER).step_by(5) {
        let layout = cell_of(sized_array(1000, width, "AB/BA"), &ports).layout();
        assert!(layout.is_ok(), "W = {width} nm: {:?}", layout.err());
    }
}

// Hand value: implants 0.125 um beyond the diffusion and 0.38 um apart put
// the shared bus's centre 0.315 um below each row.
#[test]
fn shared_bus_lies_deep_enough_at_every_width() {
    assert_eq!(SOURCE_DEPTH, 315);
    for width in (420..=WIDEST_FINGER).step_by(5) {
        let array = sized_array(1000, width, "AB/BA");
        let row = array.draw_row(0, "probe").expect("a drawn row");
        let routed = route_row(row, &array.row_trunk_nets(0), &array.row_source_nets(0));
        assert!(routed.reach.source >= SOURCE_DEPTH, "W = {width} nm: bus at {}", routed.reach.source);
    }
}

fn mirror_row(length: i64, pattern: &str) -> RoutedRow {
    let device = |letter: char, drain: &str| ArrayDevice {
        drain: drain.to_string(),
        gate: "IN".to_string(),
        source: "B".to_string(),
        ..sized(letter, length, 1)
    };
    let array = MosArray::new(vec![device('A', "IN"), device('B', "OUT")], pattern, "B").expect("a mirror");
    let row = array.draw_row(0, "probe").expect("a drawn row");
    route_row(row, &array.row_trunk_nets(0), &array.row_source_nets(0))
}

fn bridges(row: &RoutedRow) -> usize {
    let (_, band) = row.trunks.iter().find(|(net, _)| net == "IN").expect("an IN trunk");
    row.cell
        .shapes
        .iter()
        .filter(|(layer, r)| layer.name == "met1" && r.width() < 140 && r.y0 >= band.y0 && r.y1 <= band.y1)
        .count()
}

// At L = 0.635 um the diode's gate line and drain column lie 0.4575 um apart
// centre to centre, so the grid leaves their landings 0.135 um apart on one
// side of a gate and 0.14 um on the other, where no bridge is needed.
#[test]
fn diode_landings_closer_than_m1_2_are_bridged() {
    for (length, joined) in [(550, [1, 1]), (635, [1, 0]), (1000, [0, 0])] {
        for (pattern, count) in ["AB", "BA"].iter().zip(joined) {
            assert_eq!(bridges(&mirror_row(length, pattern)), count, "{pattern} at L = {length} nm");
        }
    }
}

#[test]
fn dummies_sit_on_sources_where_breaks_allow() {
    let cascode = |letter: char, drain: &str, source: &str| ArrayDevice {
        drain: drain.to_string(),
        gate: "G".to_string(),
        source: source.to_string(),
        ..sized(letter, 500, 2)
    };
    for (pattern, ends) in [("AABB", ["SA", "SB"]), ("BBAA", ["SB", "SA"])] {
        let array = MosArray::new(vec![cascode('A', "DA", "SA"), cascode('B', "DB", "SB")], pattern, "B")
            .expect("a cascode pair");
        let plan = array.plan(0);
        assert_eq!(plan.islands.len(), 2);
        assert_eq!(plan.dummy_drains, ends.map(String::from), "{pattern}");
    }
}

#[test]
fn several_sources_get_trunks_of_their_own() {
    let array = MosArray::new(
        vec![
            ArrayDevice { source: "SA".to_string(), ..nfet('A', 2, "DA", "G") },
            ArrayDevice { source: "SB".to_string(), ..nfet('B', 2, "DB", "G") },
        ],
        "AABB",
        "B",
    )
    .expect("a cascode pair");
    let row = array.draw_row(0, "probe").expect("a drawn row");
    let routed = route_row(row, &array.row_trunk_nets(0), &array.row_source_nets(0));
    assert!(routed.bus.is_none());
    let nets: Vec<&str> = routed.source_trunks.iter().map(|(net, _)| net.as_str()).collect();
    assert_eq!(nets, ["SA", "SB"]);
    let cell = cell_of(array, &["DA", "DB", "G", "SA", "SB", "B"]).layout().expect("a layout");
    let pins: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(pins, ["DA", "DB", "G", "SA", "SB", "B"]);
}

// ==== Ports and pins ==========================================================

fn pair_cell(ports: &[&str]) -> ArrayCell {
    let array = MosArray::new(vec![nfet('A', 2, "DA", "GA"), nfet('B', 2, "DB", "GB")], "ABBA", "B")
        .expect("a legal array");
    ArrayCell { name: "probe".to_string(), ports: ports.iter().map(|p| p.to_string()).collect(), array, enclosure: Enclosure::Ring(RingKind::PTap) }
}

#[test]
fn port_without_a_pin_is_refused() {
    let error = pair_cell(&["DA", "DB", "GA", "GB", "S", "B", "VDD"]).layout().expect_err("VDD has no pin");
    assert!(error.to_string().contains("no pin for its port VDD"), "{error}");
}

#[test]
fn pin_without_a_port_is_refused() {
    let error = pair_cell(&["DA", "DB", "GA", "GB", "S"]).layout().expect_err("B is not a port");
    assert!(error.to_string().contains("not among its ports"), "{error}");
    assert!(pair_cell(&["DA", "DB", "GA", "GB", "S", "B"]).layout().is_ok());
}

#[test]
fn shared_sources_need_no_break() {
    let array = MosArray::new(vec![nfet('A', 4, "DA", "GA"), nfet('B', 4, "DB", "GB")], "ABBAABBA", "B")
        .expect("a legal array");
    let plan = array.plan(0);
    assert_eq!(plan.islands.len(), 1);
    assert_eq!(plan.dummy_drains, ["DA".to_string(), "DA".to_string()]);
}

#[test]
fn lone_finger_between_others_breaks_the_diffusion() {
    let array = MosArray::new(vec![nfet('A', 1, "DA", "GA"), nfet('B', 4, "DB", "GB")], "BBABB", "B")
        .expect("a legal array");
    assert_eq!(array.plan(0).islands.len(), 2);
}

// ==== Netlister ===============================================================

#[test]
fn nmirror_netlist_matches_expected_file() {
    let cell = find("nmirror").expect("a catalogue cell");
    let expected = include_str!("cases/nmirror_netlister.spice");
    assert_eq!(spice(&cell.netlist().expect("a netlist")), expected);
}

// ==== Layout symmetry =========================================================

fn symmetric_left_to_right(layout: &Cell) -> bool {
    let extent = layout.bbox().expect("a drawn cell");
    let mut shapes: Vec<_> = layout
        .flat_shapes()
        .into_iter()
        .map(|(layer, r)| (layer.name, r.x0, r.y0, r.x1, r.y1))
        .collect();
    let mut mirrored: Vec<_> = shapes
        .iter()
        .map(|&(layer, x0, y0, x1, y1)| (layer, extent.x1 - x1, y0, extent.x1 - x0, y1))
        .collect();
    shapes.sort();
    shapes.dedup();
    mirrored.sort();
    mirrored.dedup();
    !shapes.is_empty() && shapes == mirrored
}

#[test]
fn palindromic_cells_are_symmetric_left_to_right() {
    for name in ["nmos_interdigitated", "pmos_common_centroid", "nmirror", "pmirror", "ndiffpair", "ndiffpair_dnw"] {
        let layout = find(name).expect("a catalogue cell").layout().expect("a layout");
        assert!(symmetric_left_to_right(&layout), "{name} differs from its mirror image");
    }
}

#[test]
fn split_array_is_not_symmetric() {
    let array = MosArray::new(vec![nfet('A', 2, "DA", "GA"), nfet('B', 2, "DB", "GB")], "AABB", "B")
        .expect("a legal array");
    let cell = ArrayCell {
        name: "split".to_string(),
        ports: ["DA", "DB", "GA", "GB", "S", "B"].iter().map(|p| p.to_string()).collect(),
        array,
        enclosure: Enclosure::Ring(RingKind::PTap),
    };
    assert!(!symmetric_left_to_right(&cell.layout().expect("a layout")));
}

// ==== MOS unit range ==========================================================

fn unit(kind: MosType, width: i64, length: i64) -> MosUnit {
    let ring = if kind == MosType::Nfet { RingKind::PTap } else { RingKind::NWell };
    MosUnit { name: "unit_probe".to_string(), device: MosParams { kind, width, length, fingers: 2 }, ring }
}

#[test]
fn mos_unit_draws_the_ends_of_the_array_range() {
    for kind in [MosType::Nfet, MosType::Pfet] {
        for (width, length) in [(420, 150), (420, LONGEST_GATE), (WIDEST_FINGER, 150), (WIDEST_FINGER, LONGEST_GATE)] {
            let cell = unit(kind, width, length);
            assert!(cell.layout().is_ok() && cell.netlist().is_ok(), "{kind:?}, W = {width} nm, L = {length} nm");
        }
    }
}

#[test]
fn mos_unit_refuses_a_size_just_past_each_end_of_the_array_range() {
    let range = "range is 150 nm to 4000 nm of gate length and 420 nm to 5000 nm of width per finger";
    for (width, length, said) in [
        (1000, 145, "gate length of 145 nm breaks rule poly.1a"),
        (1000, 4005, "gate length of 4005 nm is beyond the array generator's range"),
        (415, 1000, "width per finger of 415 nm breaks rule difftap.2"),
        (5005, 1000, "width per finger of 5005 nm is beyond the array generator's range"),
    ] {
        let cell = unit(MosType::Nfet, width, length);
        for error in [cell.layout().map(|_| ()), cell.netlist().map(|_| ())] {
            let text = error.expect_err("a size past the range").to_string();
            assert!(text.starts_with("unit_probe: ") && text.contains(said) && text.contains(range), "{text}");
        }
    }
}
