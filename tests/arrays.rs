// ------------------------------------------------------------------------------
// arrays.rs                Finger patterns, centroids and array netlists
// ------------------------------------------------------------------------------

use trillage::catalogue::{find, ArrayCell, Enclosure, Generator};
use trillage::devices::mos::{MosParams, MosType};
use trillage::error::Error;
use trillage::layout::Cell;
use trillage::netlist::spice;
use trillage::prims::array::{ArrayDevice, MosArray};
use trillage::prims::pattern::Pattern;
use trillage::prims::ring::RingKind;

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
fn separate_sources_are_refused() {
    let mut other = nfet('B', 2, "DB", "GB");
    other.source = "S2".to_string();
    assert!(array_refusal(vec![nfet('A', 2, "DA", "GA"), other], "ABBA").contains("one source net"));
}

#[test]
fn third_row_is_refused() {
    let devices = || vec![nfet('A', 3, "DA", "GA"), nfet('B', 3, "DB", "GB")];
    let error = array_refusal(devices(), "AB/BA/AB");
    assert!(error.contains("3 rows"), "{error}");
    let devices = || vec![nfet('A', 2, "DA", "GA"), nfet('B', 2, "DB", "GB")];
    assert!(MosArray::new(devices(), "AB/BA", "B").is_ok());
}

#[test]
fn gate_without_room_for_its_contact_is_refused() {
    let error = MosArray::new(vec![sized('A', 325, 2), sized('B', 325, 2)], "ABBA", "B")
        .expect_err("325 nm holds no poly contact with its enclosure");
    assert!(matches!(error, Error::Rule { rule: "licon.8a", value: 325, .. }), "{error}");
    assert!(MosArray::new(vec![sized('A', 330, 2), sized('B', 330, 2)], "ABBA", "B").is_ok());
}

// A gate head's met1 pad widens with each mcon that fits it, so the lengths
// that leave the m1.2 spacing and a via pad's overhang to the drain straps
// come in bands. A sweep of L from 0.33 to 1.4 um in 5 nm steps found that
// 0.55 to 0.665 um, 0.91 to 1.005 um and 1.27 to 1.345 um are drawn, and that
// the lengths between are refused.
#[test]
fn gate_line_too_near_a_drain_strap_is_refused() {
    let row = |length: i64| {
        MosArray::new(vec![sized('A', length, 2), sized('B', length, 2)], "ABBA", "B")
            .expect("a legal array")
            .draw_row(0, "probe")
    };
    for (length, drawn) in [(545, false), (550, true), (665, true), (670, false), (1005, true), (1010, false)] {
        match row(length) {
            Ok(_) => assert!(drawn, "L = {length} nm must be refused"),
            Err(error) => {
                assert!(!drawn, "L = {length} nm must be drawn: {error}");
                assert!(matches!(error, Error::Rule { rule: "m1.2", .. }), "{error}");
            }
        }
    }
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
