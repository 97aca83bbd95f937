// ------------------------------------------------------------------------------
// pocket.rs                Deep n-well pocket and the pair inside it
// ------------------------------------------------------------------------------

use trillage::catalogue::find;
use trillage::geom::Rect;
use trillage::prims::pocket::deep_nwell_pocket;
use trillage::prims::ring::RingKind;
use trillage::tech::*;

fn inner() -> Rect {
    Rect::new(0, 0, 12_000, 8_000)
}

fn extent(rects: &[Rect]) -> Rect {
    Rect::bounding(rects).expect("shapes on the layer")
}

// ==== Pocket rules ============================================================

#[test]
fn n_well_straddles_the_deep_n_well_edge_by_the_rule_amounts() {
    let pocket = deep_nwell_pocket(inner()).expect("a pocket");
    let nwell = pocket.cell.flat_on(NWELL);
    assert_eq!(nwell.len(), 4, "an n-well band of four sides");
    let outer = extent(&nwell);
    assert_eq!(outer, pocket.dnwell.expand(NWELL_5A_NWELL_ENCLOSURE_DNWELL));

    // The band's inner edge lies 1.03 um inside the deep n-well.
    let hole = pocket.dnwell.expand(-NWELL_6_DNWELL_ENCLOSURE_NWELL);
    for side in &nwell {
        let overlap = Rect::new(side.x0.max(hole.x0), side.y0.max(hole.y0), side.x1.min(hole.x1), side.y1.min(hole.y1));
        assert!(overlap.is_empty(), "n-well {side:?} reaches into the pocket {hole:?}");
    }
    assert!(pocket.dnwell.width().min(pocket.dnwell.height()) >= DNWELL_2_WIDTH);
}

#[test]
fn rings_keep_tap_to_well_rules() {
    let pocket = deep_nwell_pocket(inner()).expect("a pocket");
    let hole = pocket.dnwell.expand(-NWELL_6_DNWELL_ENCLOSURE_NWELL);
    let outer = pocket.dnwell.expand(NWELL_5A_NWELL_ENCLOSURE_DNWELL);

    assert_eq!(pocket.body.kind, RingKind::PTap);
    assert_eq!(pocket.well.kind, RingKind::NWell);
    assert!(hole.expand(-DIFFTAP_11_NWELL_SPACING_PTAP).contains(&pocket.body.outer));
    assert!(pocket.well.inner.contains(&hole.expand(DIFFTAP_10_NWELL_ENCLOSURE_NTAP)));
    assert!(outer.expand(-DIFFTAP_10_NWELL_ENCLOSURE_NTAP).contains(&pocket.well.outer));
    assert!(pocket.body.outer.x0 - pocket.well.inner.x0 >= DIFFTAP_3_SPACING);
}

#[test]
fn implants_of_the_two_rings_do_not_overlap() {
    let pocket = deep_nwell_pocket(inner()).expect("a pocket");
    let outer_psdm = pocket.body.outer.expand(PSD_5B_TAP_ENCLOSURE);
    assert!(pocket.well.inner.expand(-NSD_5B_TAP_ENCLOSURE).contains(&outer_psdm));
}

#[test]
fn pocket_refuses_an_off_grid_box() {
    assert!(deep_nwell_pocket(Rect::new(0, 0, 12_002, 8_000)).is_err());
}

#[test]
fn pocket_has_no_p_implant_across_the_deep_n_well_edge() {
    let pocket = deep_nwell_pocket(inner()).expect("a pocket");
    for p in pocket.cell.flat_on(PSDM) {
        assert!(pocket.dnwell.contains(&p), "p+ implant {p:?} straddles the deep n-well (dnwell.5)");
    }
}

// ==== The pair in its pocket ==================================================

#[test]
fn pair_in_pocket_has_body_and_well_ports_after_the_pair() {
    let cell = find("ndiffpair_dnw").expect("a catalogue cell");
    let netlist = cell.netlist().expect("a netlist");
    assert_eq!(netlist[0].ports, ["DA", "DB", "GA", "GB", "S", "B", "NW"]);
    let rings = cell.rings().expect("stated rings");
    let kinds: Vec<(&str, RingKind)> = rings.iter().map(|r| (r.name.as_str(), r.kind)).collect();
    assert_eq!(kinds, [("pocket body", RingKind::PTap), ("pocket well", RingKind::NWell)]);
    assert!(rings.iter().all(|r| r.devices == ["MA", "MB", "MD1", "MD2"]), "{rings:?}");

    let layout = cell.layout().expect("a layout");
    let names: Vec<&str> = layout.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["DA", "DB", "GA", "GB", "S", "B", "NW"]);
    let dnwell = extent(&layout.flat_on(DNWELL));
    let pin = |name: &str| layout.pins.iter().find(|p| p.name == name).expect("a pin").rect;
    assert!(dnwell.contains(&pin("B")), "the body pin lies on the inner ring");
    assert!(pin("NW").y0 < pin("B").y0, "the n-well pin lies on the outer ring");
    for diffusion in layout.flat_on(DIFF) {
        assert!(dnwell.expand(-NWELL_6_DNWELL_ENCLOSURE_NWELL).contains(&diffusion));
    }
}

#[test]
fn every_device_of_the_pocketed_pair_has_the_pocket_body() {
    let netlist = find("ndiffpair_dnw").expect("a catalogue cell").netlist().expect("a netlist");
    let text = trillage::netlist::spice(&netlist);
    let devices: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
    assert_eq!(devices.len(), 4);
    for device in devices {
        let body = device.split_whitespace().nth(4).expect("four terminals");
        assert_eq!(body, "B", "{device}");
    }
    assert!(!text.lines().any(|l| l.starts_with('X') && l.contains(" NW ")));
}

#[test]
fn pair_outside_a_pocket_has_one_ring_and_no_deep_n_well() {
    let plain = find("ndiffpair").expect("a catalogue cell");
    assert_eq!(plain.rings().expect("stated rings").len(), 1);
    assert!(plain.layout().expect("a layout").flat_on(DNWELL).is_empty());
}
