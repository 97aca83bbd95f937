// ------------------------------------------------------------------------------
// passives.rs              Resistor string and MIM array generators
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;

use trillage::catalogue::find;
use trillage::devices::mim::{mim, MimParams};
use trillage::devices::resistor::res_xhigh_po;
use trillage::error::Error;
use trillage::geom::Rect;
use trillage::netlist::Subckt;
use trillage::prims::mim_array::{mim_array, MimArrayParams};
use trillage::prims::string::{resistor_string, StringParams};
use trillage::tech;

fn rule_and_value(error: Error) -> (&'static str, i64) {
    match error {
        Error::Rule { rule, value, .. } => (rule, value),
        other => panic!("expected a rule error, got {other}"),
    }
}

fn parameter_text(error: Error) -> String {
    match error {
        Error::Parameter(text) => text,
        other => panic!("expected a parameter error, got {other}"),
    }
}

fn groups() -> Vec<(char, String)> {
    [('1', "G1"), ('2', "G2"), ('4', "G4"), ('8', "G8"), ('T', "GT")]
        .iter()
        .map(|(letter, net)| (*letter, net.to_string()))
        .collect()
}

fn array_params(map: &str) -> MimArrayParams {
    MimArrayParams { unit: MimParams { width: 4000, length: 4000 }, map: map.to_string(), groups: groups(), dummies: 1 }
}

fn netlist(name: &str) -> Subckt {
    let mut subckts = find(name).expect("a catalogue cell").netlist().expect("a netlist");
    subckts.pop().expect("one subcircuit")
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

// ==== Device rules ============================================================

#[test]
fn resistor_just_under_the_least_length_is_refused() {
    // Magic reads a 505 nm marker as a 345 nm body, under its 350 nm.
    let error = res_xhigh_po(505).expect_err("505 nm leaves Magic too short a body");
    let text = error.to_string();
    assert_eq!(rule_and_value(error), ("P+ poly.1a", 505));
    assert!(text.contains("505") && text.contains("510"), "{text}");
    assert!(res_xhigh_po(510).is_ok());
}

#[test]
fn resistor_length_off_the_grid_is_refused() {
    assert_eq!(rule_and_value(res_xhigh_po(4002).expect_err("off grid")), ("x.1a", 4002));
}

#[test]
fn mim_side_just_under_capm_1_is_refused() {
    let narrow = mim(MimParams { width: 995, length: 4000 }).expect_err("995 nm wide");
    assert_eq!(rule_and_value(narrow), ("capm.1", 995));
    let short = mim(MimParams { width: 4000, length: 995 }).expect_err("995 nm long");
    assert_eq!(rule_and_value(short), ("capm.1", 995));
    assert!(mim(MimParams { width: 1000, length: 1000 }).is_ok());
    let off = mim(MimParams { width: 4002, length: 4000 }).expect_err("off grid");
    assert_eq!(rule_and_value(off), ("x.1a", 4002));
}

#[test]
fn cards_follow_the_kit_symbols() {
    let resistor = res_xhigh_po(4000).expect("a resistor");
    assert_eq!(resistor.card("R1", "A", "Z", "B").line(), "XR1 A Z B sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1");
    let unit = mim(MimParams { width: 4000, length: 4500 }).expect("a unit");
    assert_eq!(unit.card("C1", "TOP", "G1", 1).line(), "XC1 TOP G1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4.5 m=1");
}

// ==== Resistor string =========================================================

#[test]
fn string_ports_and_cards_run_from_bot_to_top() {
    let subckt = netlist("rstring");
    assert_eq!(subckt.ports, ["TOP", "T1", "T2", "T3", "T4", "T5", "T6", "T7", "BOT", "B"]);
    let ends: Vec<(&str, &str)> =
        subckt.resistors.iter().map(|r| (r.plus.as_str(), r.minus.as_str())).collect();
    assert_eq!(
        ends,
        [
            ("BOT", "T1"), ("T1", "T2"), ("T2", "T3"), ("T3", "T4"), ("T4", "T5"),
            ("T5", "T6"), ("T6", "T7"), ("T7", "TOP"), ("B", "B"), ("B", "B"),
        ]
    );
    assert!(subckt.resistors.iter().all(|r| r.body == "B" && r.length == 4000));
}

#[test]
fn string_without_segments_or_with_wrong_nodes_is_refused() {
    let none = StringParams { segments: 0, length: 4000, dummies: 1 };
    assert!(parameter_text(resistor_string(none, "s").expect_err("no segment")).contains("one segment"));
    let two = resistor_string(StringParams { segments: 2, length: 4000, dummies: 1 }, "s").expect("a string");
    assert!(two.cards(&["A", "B"], "S").is_err());
    assert_eq!(two.cards(&["A", "M", "Z"], "S").expect("cards").len(), 4);
}

#[test]
fn every_tap_strap_is_the_same_bar() {
    let string = resistor_string(StringParams { segments: 8, length: 4000, dummies: 1 }, "s").expect("a string");
    let straps = &string.nodes[1..8];
    for strap in straps {
        assert_eq!((strap.width(), strap.height()), (straps[0].width(), straps[0].height()));
    }
    let tops: Vec<bool> = straps.iter().map(|s| s.y0 > 0).collect();
    assert_eq!(tops, [true, false, true, false, true, false, true]);
}

#[test]
fn odd_string_ends_at_an_upper_head() {
    let string = resistor_string(StringParams { segments: 7, length: 2000, dummies: 2 }, "s").expect("a string");
    assert_eq!(string.nodes.len(), 8);
    assert!(string.nodes[7].y0 > 1000 && string.nodes[0].y1 < 1000, "{:?}", string.nodes);
    assert_eq!(string.dummies.len(), 8);
    assert_eq!(string.dummies.iter().filter(|(_, left)| *left).count(), 4);
    assert_eq!(string.cards(&["A", "B", "C", "D", "E", "F", "G", "H"], "S").expect("cards").len(), 11);
}

#[test]
fn string_pins_sit_on_its_nodes() {
    let cell = find("rstring").expect("a catalogue cell").layout().expect("a layout");
    let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["TOP", "T1", "T2", "T3", "T4", "T5", "T6", "T7", "BOT", "B"]);

    // Node k of the string is BOT for k = 0, Tk between and TOP for k = 8.
    let string = resistor_string(StringParams { segments: 8, length: 4000, dummies: 1 }, "s").expect("a string");
    let bottom = cell.pins[8].rect;
    let (dx, dy) = (bottom.x0 - string.nodes[0].x0, bottom.y0 - string.nodes[0].y0);
    let mut pins = vec![bottom];
    pins.extend(cell.pins[1..8].iter().map(|p| p.rect));
    pins.push(cell.pins[0].rect);
    for (k, pin) in pins.iter().enumerate() {
        assert_eq!(*pin, string.nodes[k].translate(dx, dy), "node {k}");
    }
}

#[test]
fn ring_keeps_the_poly_resistor_spacing() {
    let cell = find("rstring").expect("a catalogue cell").layout().expect("a layout");
    let poly = Rect::bounding(cell.flat_on(tech::POLY).iter()).expect("poly");
    for tap in cell.flat_on(tech::TAP) {
        let apart = (tap.x0 - poly.x1).max(poly.x0 - tap.x1).max(tap.y0 - poly.y1).max(poly.y0 - tap.y1);
        assert!(apart >= tech::POLY_9_RESISTOR_SPACING, "tap {tap:?} is {apart} nm from the poly");
    }
}

// ==== MIM array ===============================================================

#[test]
fn malformed_maps_are_refused() {
    for (map, says) in [
        ("4884/812/82T8/4884", "unequal"),
        ("4884/8128/82X8/4884", "'X'"),
        ("4884/8828/82T8/4884", "G1"),
    ] {
        let text = parameter_text(mim_array(array_params(map), "a").expect_err(map));
        assert!(text.contains(says), "{map}: {text}");
    }
    let mut bare = array_params("4884/8128/82T8/4884");
    bare.dummies = 0;
    assert!(parameter_text(mim_array(bare, "a").expect_err("no dummies")).contains("dummy"));
}

#[test]
fn column_with_one_net_more_than_its_tracks_is_refused() {
    // A 1.5 um unit holds three tracks, the body and two groups.
    let three = |map: &str| MimArrayParams {
        unit:    MimParams { width: 1500, length: 1500 },
        map:     map.to_string(),
        groups:  vec![('1', "G1".to_string()), ('2', "G2".to_string()), ('4', "G4".to_string())],
        dummies: 1,
    };
    assert!(mim_array(three("12/44"), "a").is_ok());
    let text = parameter_text(mim_array(three("1/2/4"), "a").expect_err("four nets under a 1.5 um unit"));
    assert!(text.contains("needs 4 tracks, and a 1500 nm unit holds 3"), "{text}");
}

#[test]
fn catalogue_group_centroids_lie_at_the_centre() {
    // The catalogue's cards hold the active units in map order, rows first.
    let subckt = netlist("mim_array");
    let letter = |net: &str| if net == "GT" { 'T' } else { net.chars().nth(1).expect("a group net") };
    let active: Vec<char> = subckt.capacitors.iter().filter(|c| c.top == "TOP").map(|c| letter(&c.bottom)).collect();
    let rows: Vec<String> = active.chunks(4).map(|row| row.iter().collect()).collect();
    assert_eq!(rows.join("/"), "4884/8128/82T8/4884");

    let mut sums: BTreeMap<String, (f64, f64, f64)> = BTreeMap::new();
    for (k, card) in subckt.capacitors.iter().filter(|c| c.top == "TOP").enumerate() {
        let entry = sums.entry(card.bottom.clone()).or_default();
        *entry = (entry.0 + (k / 4) as f64, entry.1 + (k % 4) as f64, entry.2 + 1.0);
    }
    let centroid = |net: &str| {
        let (i, j, n) = sums[net];
        (i / n - 1.5, j / n - 1.5)
    };
    for net in ["G2", "G4", "G8"] {
        assert_eq!(centroid(net), (0.0, 0.0), "{net}");
    }
    assert_eq!(centroid("G1"), (-0.5, -0.5));
    assert_eq!(centroid("GT"), (0.5, 0.5));
    let counts: Vec<f64> = ["G1", "G2", "G4", "G8", "GT"].iter().map(|net| sums[*net].2).collect();
    assert_eq!(counts, [1.0, 2.0, 4.0, 8.0, 1.0]);
}

#[test]
fn top_plate_reaches_every_active_unit_alike_and_no_dummy() {
    let array = mim_array(array_params("4884/8128/82T8/4884"), "a").expect("an array");
    let (pitch_x, pitch_y) = array.params.pitch();
    let rows = array.places.len();
    let wires: Vec<Rect> =
        array.cell.shapes.iter().filter(|(layer, _)| *layer == tech::MET4).map(|(_, r)| *r).collect();

    let mut reached = Vec::new();
    for (i, row) in array.places.iter().enumerate() {
        for (j, place) in row.iter().enumerate() {
            let top = array.unit.top.translate(j as i64 * pitch_x, (rows - 1 - i) as i64 * pitch_y);
            let touching: Vec<&Rect> = wires.iter().filter(|w| overlaps(w, &top)).collect();
            let spines = touching.iter().filter(|w| w.height() > pitch_y).count();
            assert_eq!(spines, 0, "a spine runs over unit ({i}, {j})");
            let area: i64 = touching.iter().map(|w| w.width() * w.height()).sum();
            reached.push((place.is_some(), touching.len(), area, overlaps(&top, &array.top)));
        }
    }
    let active: Vec<_> = reached.iter().filter(|r| r.0).collect();
    assert_eq!(active.len(), 16);
    assert!(active.iter().all(|r| r.1 == 2 && r.2 == active[0].2 && !r.3), "{active:?}");
    assert!(reached.iter().filter(|r| !r.0).all(|r| r.1 == 1 && !r.3), "dummies: {reached:?}");

    // The met4 joined to the top-plate bus holds every active plate and no dummy's.
    let metal = array.cell.flat_on(tech::MET4);
    let mut joined = vec![false; metal.len()];
    let mut frontier: Vec<usize> = (0..metal.len()).filter(|&k| overlaps(&metal[k], &array.top)).collect();
    for &k in &frontier {
        joined[k] = true;
    }
    while let Some(k) = frontier.pop() {
        for other in 0..metal.len() {
            let touching = metal[k].x0 <= metal[other].x1
                && metal[other].x0 <= metal[k].x1
                && metal[k].y0 <= metal[other].y1
                && metal[other].y0 <= metal[k].y1;
            if !joined[other] && touching {
                joined[other] = true;
                frontier.push(other);
            }
        }
    }
    for (i, row) in array.places.iter().enumerate() {
        for (j, place) in row.iter().enumerate() {
            let top = array.unit.top.translate(j as i64 * pitch_x, (rows - 1 - i) as i64 * pitch_y);
            let on_bus = metal.iter().zip(&joined).any(|(m, &joined)| joined && *m == top);
            assert_eq!(on_bus, place.is_some(), "unit ({i}, {j})");
        }
    }
}

#[test]
fn array_cards_hold_the_groups_and_dummies() {
    let subckt = netlist("mim_array");
    assert_eq!(subckt.ports, ["TOP", "G1", "G2", "G4", "G8", "GT", "B"]);
    let mut counts: BTreeMap<(&str, &str), usize> = BTreeMap::new();
    for card in &subckt.capacitors {
        *counts.entry((card.top.as_str(), card.bottom.as_str())).or_default() += 1;
        assert_eq!((card.width, card.length, card.multiplier), (4000, 4000, 1));
    }
    let expected: BTreeMap<(&str, &str), usize> = [
        (("TOP", "G1"), 1), (("TOP", "G2"), 2), (("TOP", "G4"), 4), (("TOP", "G8"), 8), (("TOP", "GT"), 1), (("B", "B"), 20),
    ]
    .into_iter()
    .collect();
    assert_eq!(counts, expected);
}

#[test]
fn body_tracks_land_on_both_ring_sides() {
    let cell = find("mim_array").expect("a catalogue cell").layout().expect("a layout");
    let taps = cell.flat_on(tech::TAP);
    let (bottom, top) = (
        taps.iter().min_by_key(|r| r.y0).expect("a ring"),
        taps.iter().max_by_key(|r| r.y1).expect("a ring"),
    );
    let vias = cell.flat_on(tech::VIA);
    let on = |side: &Rect| vias.iter().filter(|v| side.contains(v)).count();
    assert_eq!((on(bottom), on(top)), (6, 6));
    let names: Vec<(&str, &str)> = cell.pins.iter().map(|p| (p.name.as_str(), p.metal.name)).collect();
    assert_eq!(
        names,
        [("TOP", "met4"), ("G1", "met1"), ("G2", "met1"), ("G4", "met1"), ("G8", "met1"), ("GT", "met1"), ("B", "met1")]
    );
}
