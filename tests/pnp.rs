// ------------------------------------------------------------------------------
// pnp.rs                   Vertical pnp geometry, ports and netlist
// ------------------------------------------------------------------------------

use trillage::catalogue::find;
use trillage::devices::pnp::{pnp, EMITTER_SIDE};
use trillage::geom::Rect;
use trillage::netlist::spice;
use trillage::prims::ring::RingKind;
use trillage::tech::*;

fn shapes(layer: Layer) -> Vec<Rect> {
    pnp().expect("a pnp").cell.flat_on(layer)
}

// Magic names the device by the emitter's area, which must lie between 0.45
// and 0.47 um2.
#[test]
fn emitter_area_lies_in_magic_window() {
    let emitter = pnp().expect("a pnp").emitter;
    assert_eq!((emitter.width(), emitter.height()), (EMITTER_SIDE, EMITTER_SIDE));
    let area = emitter.width() * emitter.height();
    assert!(area > 450_000 && area < 470_000, "{area} nm2");
    assert_eq!(shapes(DIFF), vec![emitter]);
}

#[test]
fn marker_covers_the_well() {
    let marker = shapes(PNPID);
    let wells = shapes(NWELL);
    assert_eq!((marker.len(), wells.len()), (1, 1));
    assert!(marker[0].contains(&wells[0]));
}

#[test]
fn rings_keep_their_rule_distances() {
    let device = pnp().expect("a pnp");
    let well = shapes(NWELL)[0];
    assert_eq!(device.base.inner.x0 - device.emitter.x0, -DIFFTAP_3_SPACING);
    assert_eq!(device.base.outer.expand(DIFFTAP_10_NWELL_ENCLOSURE_NTAP), well);
    assert_eq!(device.collector.inner, well.expand(DIFFTAP_11_NWELL_SPACING_PTAP));
}

#[test]
fn implants_of_emitter_and_base_stay_apart() {
    let emitter_implant = shapes(PSDM).into_iter().find(|r| r.contains(&pnp().expect("a pnp").emitter));
    let emitter_implant = emitter_implant.expect("the emitter's psdm");
    for base_implant in shapes(NSDM) {
        let apart = base_implant.x1 <= emitter_implant.x0
            || base_implant.x0 >= emitter_implant.x1
            || base_implant.y1 <= emitter_implant.y0
            || base_implant.y0 >= emitter_implant.y1;
        assert!(apart, "{base_implant:?} overlaps {emitter_implant:?}");
    }
}

#[test]
fn pins_follow_the_model_terminals() {
    let cell = find("pnp_unit").expect("a catalogue cell");
    let layout = cell.layout().expect("a layout");
    let pins: Vec<&str> = layout.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(pins, ["C", "B", "E"]);
    let rings = cell.rings().expect("stated rings");
    let stated: Vec<(&str, RingKind, Vec<String>)> =
        rings.iter().map(|r| (r.name.as_str(), r.kind, r.devices.clone())).collect();
    let q1 = vec!["Q1".to_string()];
    assert_eq!(stated, [("base", RingKind::NWell, q1.clone()), ("collector", RingKind::PTap, q1)]);
}

#[test]
fn netlist_names_the_kit_device() {
    let text = spice(&find("pnp_unit").expect("a catalogue cell").netlist().expect("a netlist"));
    assert!(text.contains(".subckt pnp_unit C B E\nXQ1 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1\n"), "{text}");
}
