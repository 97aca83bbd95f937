// ------------------------------------------------------------------------------
// library.rs               Rules, netlister and GDS of the first cells
// ------------------------------------------------------------------------------

use std::path::PathBuf;

use gds21::{GdsElement, GdsLibrary};
use trillage::catalogue::find;
use trillage::devices::mos::{mos, MosParams, MosType};
use trillage::error::Error;
use trillage::layout::gds;
use trillage::netlist::{spice, Subckt};
use trillage::tech;

fn nfet(width: i64, length: i64, fingers: u32) -> MosParams {
    MosParams { kind: MosType::Nfet, width, length, fingers }
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("trillage-test-{}", std::process::id()));
    std::fs::create_dir_all(&folder).expect("a scratch folder");
    folder.join(name)
}

fn rule_of(error: Error) -> &'static str {
    match error {
        Error::Rule { rule, .. } => rule,
        other => panic!("expected a rule error, got {other}"),
    }
}

// ==== Parameter rules =========================================================

#[test]
fn width_under_minimum_is_refused() {
    let error = mos(nfet(415, 500, 4)).expect_err("415 nm is under difftap.2");
    assert_eq!(rule_of(error.clone()), "difftap.2");
    assert!(error.to_string().contains("415"), "{error}");
    assert!(mos(nfet(420, 500, 4)).is_ok());
}

#[test]
fn length_under_minimum_is_refused() {
    let error = mos(nfet(1000, 145, 4)).expect_err("145 nm is under poly.1a");
    assert_eq!(rule_of(error.clone()), "poly.1a");
    assert!(error.to_string().contains("145"), "{error}");
    assert!(mos(nfet(1000, 150, 4)).is_ok());
}

#[test]
fn off_grid_length_is_refused() {
    let error = mos(nfet(1000, 502, 4)).expect_err("502 nm is off the grid");
    assert_eq!(rule_of(error.clone()), "x.1a");
    assert!(error.to_string().contains("502"), "{error}");
    let error = mos(nfet(1003, 500, 4)).expect_err("1003 nm is off the grid");
    assert_eq!(rule_of(error), "x.1a");
}

#[test]
fn no_fingers_is_refused() {
    let error = mos(nfet(1000, 500, 0)).expect_err("no fingers");
    assert!(error.to_string().contains("0 fingers"), "{error}");
}

// ==== Netlister ===============================================================

#[test]
fn four_finger_card_matches_expected_file() {
    let device = mos(nfet(1000, 500, 4)).expect("a legal device");
    let mut subckt = Subckt::new("nfet_card", &["D", "G", "S", "B"]);
    subckt.devices.push(device.card("M1", "D", "G", "S", "B"));
    let expected = include_str!("cases/nfet_card_nf4.spice");
    assert_eq!(spice(&[subckt]), expected);
}

#[test]
fn unit_cells_keep_port_order() {
    for name in ["nmos_unit", "pmos_unit"] {
        let cell = find(name).expect("a catalogue cell");
        let netlist = cell.netlist().expect("a netlist");
        assert_eq!(netlist.last().expect("a subcircuit").ports, ["D", "G", "S", "B"]);
    }
}

// ==== GDS =====================================================================

fn written(name: &str) -> (PathBuf, GdsLibrary) {
    let cell = find(name).expect("a catalogue cell").layout().expect("a layout");
    let path = scratch(&format!("{name}.gds"));
    gds::write(&cell, &path).expect("written");
    let library = GdsLibrary::load(&path).expect("read back");
    (path, library)
}

fn flat_layers_and_labels(library: &GdsLibrary) -> (Vec<(i16, i16)>, Vec<(String, i16, i16)>, String) {
    let mut layers = Vec::new();
    let mut labels = Vec::new();
    for structure in &library.structs {
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(b) => layers.push((b.layer, b.datatype)),
                GdsElement::GdsTextElem(t) => labels.push((t.string.clone(), t.layer, t.texttype)),
                _ => {}
            }
        }
    }
    let top = library.structs.last().expect("a top cell").name.clone();
    (layers, labels, top)
}

#[test]
fn nmos_unit_holds_layers_and_met1_port_labels() {
    let (_, library) = written("nmos_unit");
    let (layers, labels, top) = flat_layers_and_labels(&library);
    assert_eq!(top, "nmos_unit");
    for layer in [tech::DIFF, tech::TAP, tech::POLY, tech::LICON1, tech::NPC, tech::NSDM, tech::PSDM,
                  tech::LI1, tech::MCON, tech::MET1, tech::MET1_PIN] {
        assert!(layers.contains(&(layer.number, layer.datatype)), "no {} shape", layer.name);
    }
    assert!(!layers.contains(&(tech::NWELL.number, tech::NWELL.datatype)), "an nfet cell has no n-well");

    let mut on_met1: Vec<String> = labels
        .iter()
        .filter(|(_, layer, kind)| (*layer, *kind) == (tech::MET1_LABEL.number, tech::MET1_LABEL.datatype))
        .map(|(text, _, _)| text.clone())
        .collect();
    on_met1.sort();
    assert_eq!(on_met1, ["B", "D", "G", "S"]);

    let top_labels = library.structs.last().expect("top").elems.iter().filter(|e| matches!(e, GdsElement::GdsTextElem(_))).count();
    assert_eq!(top_labels, 4, "the port labels sit in the top cell");
}

#[test]
fn pmos_unit_sits_in_an_nwell() {
    let (_, library) = written("pmos_unit");
    let (layers, _, _) = flat_layers_and_labels(&library);
    assert!(layers.contains(&(tech::NWELL.number, tech::NWELL.datatype)));
}

#[test]
fn two_builds_give_identical_bytes() {
    let cell = find("nmos_unit").expect("a catalogue cell");
    let first = scratch("first.gds");
    let second = scratch("second.gds");
    gds::write(&cell.layout().expect("layout"), &first).expect("written");
    gds::write(&cell.layout().expect("layout"), &second).expect("written");
    let a = std::fs::read(&first).expect("read");
    let b = std::fs::read(&second).expect("read");
    assert!(!a.is_empty());
    assert_eq!(a, b);

    let library = GdsLibrary::load(&first).expect("read back");
    assert_eq!(library.dates.modified.to_string(), "2000-01-01 00:00:00");
    for structure in &library.structs {
        assert_eq!(structure.dates.modified.to_string(), "2000-01-01 00:00:00");
    }
}

#[test]
fn every_coordinate_lies_on_the_grid() {
    for name in ["nmos_unit", "pmos_unit"] {
        let cell = find(name).expect("a catalogue cell").layout().expect("a layout");
        for (layer, rect) in cell.flat_shapes() {
            for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                assert_eq!(value % tech::X_1A_GRID, 0, "{name}: {} at {value}", layer.name);
            }
        }
    }
}

// ==== Guard rings =============================================================

#[test]
fn rings_are_closed_contacted_and_covered() {
    use trillage::geom::Rect;
    use trillage::prims::ring::{guard_ring, RingKind};

    let inner = Rect::new(0, 0, 4000, 3000);
    for kind in [RingKind::PTap, RingKind::NWell] {
        let ring = guard_ring(kind, inner).expect("a ring");
        let taps = ring.cell.flat_on(tech::TAP);
        let frame = ring.outer;

        // Every point of the frame between inner and outer lies in a tap shape.
        let step = 5;
        let mut y = frame.y0;
        while y < frame.y1 {
            let mut x = frame.x0;
            while x < frame.x1 {
                let in_frame = !(x >= inner.x0 && x < inner.x1 && y >= inner.y0 && y < inner.y1);
                let covered = taps.iter().any(|t| x >= t.x0 && x < t.x1 && y >= t.y0 && y < t.y1);
                assert_eq!(in_frame, covered, "{kind:?} at ({x}, {y})");
                x += step * 20;
            }
            y += step * 20;
        }

        for segment in ring.segments {
            for layer in [tech::LI1, tech::MET1] {
                assert!(ring.cell.flat_on(layer).iter().any(|r| r.contains(&segment)), "{kind:?} {} over {segment:?}", layer.name);
            }
            for cut in [tech::LICON1, tech::MCON] {
                assert!(ring.cell.flat_on(cut).iter().any(|c| segment.contains(c)), "{kind:?} {} in {segment:?}", cut.name);
            }
        }
        let has_well = !ring.cell.flat_on(tech::NWELL).is_empty();
        assert_eq!(has_well, kind == RingKind::NWell);
    }
}

#[test]
fn ring_off_grid_is_refused() {
    use trillage::geom::Rect;
    use trillage::prims::ring::{guard_ring, RingKind};
    let error = guard_ring(RingKind::PTap, Rect::new(0, 0, 4002, 3000)).expect_err("off grid");
    assert_eq!(rule_of(error), "x.1a");
}

#[test]
fn ring_around_nothing_is_refused() {
    use trillage::geom::Rect;
    use trillage::prims::ring::{guard_ring, RingKind};
    assert!(guard_ring(RingKind::NWell, Rect::new(0, 0, 0, 3000)).is_err());

    // A side needs a contact and its directional enclosure at both ends.
    assert!(guard_ring(RingKind::NWell, Rect::new(0, 0, 410, 410)).is_ok());
    assert!(guard_ring(RingKind::NWell, Rect::new(0, 0, 410, 405)).is_err());
}

// ==== LEF =====================================================================

#[test]
fn abstract_has_size_pins_and_obstructions() {
    use lef21::LefLibrary;
    use trillage::layout::lef;

    let cell = find("nmos_unit").expect("a catalogue cell").layout().expect("a layout");
    let path = scratch("nmos_unit.lef");
    lef::write(&cell, &path).expect("written");
    let library = LefLibrary::open(&path).expect("read back");
    let view = &library.macros[0];
    let extent = cell.bbox().expect("shapes");
    let size = view.size.clone().expect("a size");
    assert_eq!(size.0.to_string(), trillage::netlist::microns(extent.x1));
    assert_eq!(size.1.to_string(), trillage::netlist::microns(extent.y1));
    let pins: Vec<&str> = view.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(pins, ["D", "G", "S", "B"]);
    let obstructed: Vec<&str> = view.obs.iter().map(|l| l.layer_name.as_str()).collect();
    assert_eq!(obstructed, ["li1", "met1"]);
}

#[test]
fn abstract_refuses_a_cell_off_the_origin() {
    use trillage::geom::Rect;
    use trillage::layout::{lef, Cell};

    let mut cell = Cell::new("shifted");
    cell.add(tech::MET1, Rect::new(100, 0, 600, 500));
    assert!(lef::abstract_view(&cell).is_err());
    assert!(lef::abstract_view(&Cell::new("empty")).is_err());
}

// ==== Sources =================================================================

/// The crate paths that a module's files name, `crate::route` and the like.
fn modules_named(folder: &str) -> Vec<String> {
    let mut named = Vec::new();
    for entry in std::fs::read_dir(folder).expect("a source folder") {
        let path = entry.expect("an entry").path();
        let text = std::fs::read_to_string(&path).expect("a source file");
        for (at, _) in text.match_indices("crate::") {
            let rest = &text[at + "crate::".len()..];
            let end = rest.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(rest.len());
            named.push(rest[..end].to_string());
        }
    }
    named
}

#[test]
fn router_depends_on_the_primitives_and_not_the_other_way() {
    assert!(modules_named("src/route").contains(&"prims".to_string()));
    let prims = modules_named("src/prims");
    assert!(!prims.is_empty());
    assert!(!prims.contains(&"route".to_string()), "{prims:?}");
}

#[test]
fn every_fault_patch_applies_without_offset_or_fuzz() {
    let mut patches = 0;
    for entry in std::fs::read_dir("tests/faults").expect("the fault folder") {
        let path = entry.expect("an entry").path();
        if path.extension().and_then(|e| e.to_str()) != Some("patch") {
            continue;
        }
        let output = std::process::Command::new("patch")
            .args(["-p1", "--dry-run", "--fuzz=0", "--input"])
            .arg(&path)
            .output()
            .expect("patch runs");
        let said = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
        assert!(output.status.success(), "{}: {said}", path.display());
        assert!(!said.contains("offset") && !said.contains("fuzz"), "{}: {said}", path.display());
        patches += 1;
    }
    assert!(patches >= 2, "{patches} patches");
}
