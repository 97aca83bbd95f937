// ------------------------------------------------------------------------------
// sweep.rs                 Sweep file reader and the sweep's sign-off entries
// ------------------------------------------------------------------------------

use std::path::Path;
use std::process::Command;

use trillage::catalogue::{catalogue, find, Generator};
use trillage::devices::contacts;
use trillage::devices::mos::MosType;
use trillage::prims::array::{head_width, LONGEST_GATE, WIDEST_FINGER};
use trillage::prims::ring::RingKind;
use trillage::sweep::{configuration, parse, read, Kind, SweepCase};
use trillage::tech::{
    LICON_11_SPACING_GATE, LICON_1_SIZE, LICON_2_SPACING, LICON_5A_DIFF_ENCLOSURE, LICON_8A_POLY_ENCLOSURE_DIRECTIONAL,
};

const FILE:       &str = "tests/cases/sweep_cells.txt";
const CONFIG:     &str = "signoff/sweep_cells.toml";
const PRIMITIVES: &str = "signoff/primitives.toml";

fn refusal(text: &str) -> String {
    parse(text, "probe.txt").expect_err("the text must be refused").to_string()
}

fn committed() -> Vec<SweepCase> {
    read(Path::new(FILE)).expect("the committed sweep file")
}

fn primitives() -> toml::Table {
    std::fs::read_to_string(PRIMITIVES).expect("the primitives configuration").parse().expect("TOML")
}

// ==== Reader ==================================================================

#[test]
fn line_is_read_with_every_column() {
    let cases = parse("# a comment\n\nstep_01 cascode pfet 420 150 AB/BA pocket each  # note\n", "probe.txt")
        .expect("a legal line");
    let case = &cases[0];
    assert_eq!(case.name, "step_01");
    assert_eq!((case.kind, case.mos, case.width, case.length), (Kind::Cascode, MosType::Pfet, 420, 150));
    assert_eq!(case.pattern, "AB/BA");
    assert!(case.pocket && case.own_sources);
}

#[test]
fn missing_file_is_refused() {
    let error = read(Path::new("tests/cases/no_such_sweep.txt")).expect_err("no file").to_string();
    assert!(error.contains("tests/cases/no_such_sweep.txt"), "{error}");
}

#[test]
fn short_and_long_lines_are_refused() {
    let error = refusal("a array nfet 420 150 AB ring\n");
    assert!(error.contains("probe.txt, line 1") && error.contains("7 fields"), "{error}");
    let error = refusal("\na array nfet 420 150 AB ring one extra\n");
    assert!(error.contains("line 2") && error.contains("9 fields"), "{error}");
}

#[test]
fn garbled_values_are_refused() {
    for (text, said) in [
        ("a array nfet 4x0 150 AB ring one", "width \"4x0\""),
        ("a array nfet 420 0.15 AB ring one", "length \"0.15\""),
        ("a bank nfet 420 150 AB ring one", "kind \"bank\""),
        ("a array nmos 420 150 AB ring one", "type \"nmos\""),
        ("a array nfet 420 150 AB well one", "enclosure \"well\""),
        ("a array nfet 420 150 AB ring two", "sources \"two\""),
    ] {
        let error = refusal(text);
        assert!(error.contains("line 1") && error.contains(said), "{text}: {error}");
    }
}

#[test]
fn repeated_name_and_empty_file_are_refused() {
    let error = refusal("a array nfet 420 150 AB ring one\na mirror nfet 420 150 AB ring one\n");
    assert!(error.contains("line 2") && error.contains("named twice"), "{error}");
    assert!(refusal("# nothing\n\n").contains("no parameter set"));
}

#[test]
fn pocket_around_a_pfet_is_refused() {
    let case = &parse("a array pfet 420 150 AB pocket one", "probe.txt").expect("a legal line")[0];
    let error = case.cell().expect_err("a pfet pocket").to_string();
    assert!(error.contains("nfet arrays only"), "{error}");
}

// ==== Cells of a set ==========================================================

#[test]
fn mirror_names_its_diode_and_outputs() {
    let case = &parse("m mirror nfet 1000 1000 CBAABC ring one", "probe.txt").expect("a legal line")[0];
    let cell = case.cell().expect("a mirror");
    assert_eq!(cell.ports, ["IN", "OUTB", "OUTC", "B"]);
    let cards = cell.netlist().expect("a netlist")[0].devices.clone();
    let card = |name: &str| cards.iter().find(|card| card.name == name).expect("a card").clone();
    assert_eq!((card("MA").drain.as_str(), card("MA").gate.as_str()), ("IN", "IN"));
    assert_eq!((card("MC").drain.as_str(), card("MC").source.as_str()), ("OUTC", "B"));
}

#[test]
fn cascode_sets_get_a_source_per_device() {
    let case = &parse("c cascode nfet 1000 500 AABB/BBAA pocket each", "probe.txt").expect("a legal line")[0];
    let cell = case.cell().expect("a cascode pair");
    assert_eq!(cell.ports, ["DA", "DB", "G", "SA", "SB", "B", "NW"]);
    assert!(cell.layout().is_ok());
}

#[test]
fn unit_set_is_one_finger_device_in_its_guard_ring() {
    let case = &parse("u unit pfet 5000 4000 AAA ring one", "probe.txt").expect("a legal line")[0];
    assert_eq!(case.kind, Kind::Unit);
    let cell = case.generator().expect("a unit");
    let netlist = cell.netlist().expect("a netlist");
    assert_eq!(netlist[0].ports, ["D", "G", "S", "B"]);
    let card = &netlist[0].devices[0];
    assert_eq!((card.fingers, card.width, card.length), (3, 15_000, 4000));
    let rings = cell.rings().expect("stated rings");
    assert_eq!((rings.len(), rings[0].kind), (1, RingKind::NWell));
    assert!(case.cell().is_err(), "a unit is no array");
}

#[test]
fn unit_set_refuses_a_pocket_shared_letters_and_own_sources() {
    for line in ["u unit nfet 420 150 AA pocket one", "u unit nfet 420 150 AB ring one", "u unit nfet 420 150 AA ring each"] {
        let error = refusal(line);
        assert!(error.contains("takes a pattern of A alone, a ring and one source"), "{line}: {error}");
    }
}

#[test]
fn unit_set_past_the_range_is_refused_when_drawn() {
    let case = &parse("u unit nfet 420 4005 AA ring one", "probe.txt").expect("a legal line")[0];
    let error = case.generator().expect("a unit").layout().expect_err("L past the range").to_string();
    assert!(error.contains("gate length of 4005 nm is beyond the array generator's range"), "{error}");
}

// ==== Committed sweep =========================================================

// The sets of the random draw that failed DRC on the old generator, as the
// issue that asked for the sweep lists them.
#[test]
fn every_failing_set_of_the_draw_is_held() {
    let draw = [
        ("nfet", 3830, 1315, "ABAB/BABA", true, false),
        ("pfet", 4170, 1325, "BAAB/BBAA", false, false),
        ("nfet", 3940, 1270, "RRRN/RRRR", true, false),
        ("pfet", 3425, 1320, "ABBAABBA/BAABBAAB", false, false),
        ("pfet", 4245, 1345, "RCC/RRR", false, false),
        ("pfet", 4130, 1285, "AABB/BBAA", false, false),
        ("nfet", 4510, 620, "WDDWWDDW/DWWDDWWD", false, false),
        ("nfet", 420, 550, "AB", false, true),
        ("pfet", 420, 550, "A/B", false, true),
        ("nfet", 4045, 555, "CBBBAABBBC/CBBBAABBBC", false, true),
        ("pfet", 4885, 615, "BABB/CBBC", false, true),
        ("nfet", 1090, 3510, "AABBAABB/BBAABBAA", false, false),
        ("nfet", 1325, 3795, "VDDDV", true, false),
    ];
    let cases = committed();
    for (mos, width, length, pattern, pocket, mirror) in draw {
        let held = cases.iter().any(|case| {
            case.mos.short_name() == mos
                && (case.width, case.length, case.pattern.as_str(), case.pocket) == (width, length, pattern, pocket)
                && (case.kind == Kind::Mirror) == mirror
        });
        assert!(held, "{mos} {width} {length} {pattern} is not in {FILE}");
    }
}

#[test]
fn sweep_holds_the_unit_cell_at_every_corner_of_the_range_in_both_types() {
    let cases = committed();
    for mos in [MosType::Nfet, MosType::Pfet] {
        for width in [420, WIDEST_FINGER] {
            for length in [150, LONGEST_GATE] {
                let held = cases.iter().any(|case| {
                    (case.kind, case.mos, case.width, case.length) == (Kind::Unit, mos, width, length)
                        && case.pattern.len() > 1
                });
                assert!(held, "{mos:?}, W = {width} nm, L = {length} nm");
            }
        }
    }
}

#[test]
fn sweep_holds_the_edges_of_every_range() {
    let cases = committed();
    let some = |test: &dyn Fn(&SweepCase) -> bool| cases.iter().any(test);
    for width in [420, 5000] {
        for length in [150, 4000] {
            assert!(some(&|c| c.width == width && c.length == length && c.pattern.contains('/')));
            assert!(some(&|c| c.width == width && c.length == length && !c.pattern.contains('/')));
            assert!(some(&|c| c.width == width && c.length == length && c.pocket));
            assert!(some(&|c| c.width == width && c.length == length && c.own_sources));
            assert!(some(&|c| c.width == width && c.length == length && !c.own_sources));
        }
    }
}

/// Whether the sweep holds a one-row mirror and a two-row array at W = 1 um
/// and at the length given.
/// The one-row mirror or the two-row array at W = 1 um of a length.
fn kinds_at(cases: &[SweepCase], length: i64) -> Vec<Kind> {
    let held = |kind: Kind, rows: bool| {
        cases.iter().any(|c| c.kind == kind && c.width == 1000 && c.length == length && c.pattern.contains('/') == rows)
    };
    [(Kind::Mirror, false), (Kind::Array, true)].into_iter().filter(|&(kind, rows)| held(kind, rows)).map(|(kind, _)| kind).collect()
}

/// The lengths at which a value of the generator changes, each with the
/// length 5 nm below it.
fn changes(value: impl Fn(i64) -> i64) -> Vec<i64> {
    (155..=LONGEST_GATE).step_by(5).filter(|&length| value(length) != value(length - 5)).collect()
}

// The thinned length sets still hold both sides of every step of the gate
// heads, the gate lines and the contact-to-gate space, a mirror on one side
// and an array on the other, and both kinds at the ends of the range.
#[test]
fn sweep_holds_both_sides_of_every_length_step() {
    let array = |length: i64| {
        let text = format!("probe array nfet 1000 {length} AB/BA ring one");
        parse(&text, "probe.txt").expect("a legal line")[0].cell().expect("an array").array
    };
    let head_licons = |length: i64| {
        contacts::count(head_width(length) - 2 * LICON_8A_POLY_ENCLOSURE_DIRECTIONAL, LICON_1_SIZE, LICON_2_SPACING)
    };
    let widened = |length: i64| i64::from(head_width(length) > length);
    let steps = [
        changes(widened),
        changes(head_licons),
        changes(|length| array(length).gate_line_width()),
        changes(|length| i64::from(array(length).gate_space() == LICON_11_SPACING_GATE)),
    ]
    .concat();
    assert!(steps.len() >= 15, "only {} steps were found: {steps:?}", steps.len());
    let cases = committed();
    for step in steps {
        let (below, at) = (kinds_at(&cases, step - 5), kinds_at(&cases, step));
        assert!(!below.is_empty() && !at.is_empty(), "the step at L = {step} nm is not held");
        let mut both = [below, at].concat();
        both.sort_by_key(|kind| *kind as u8);
        both.dedup();
        assert_eq!(both.len(), 2, "the step at L = {step} nm is held by one kind alone");
    }
    for end in [150, LONGEST_GATE] {
        assert_eq!(kinds_at(&cases, end), [Kind::Mirror, Kind::Array], "L = {end} nm");
    }
}

#[test]
fn sweep_holds_both_sides_of_every_contact_column_step() {
    let columns =
        |width: i64| contacts::count(width - 2 * LICON_5A_DIFF_ENCLOSURE, LICON_1_SIZE, LICON_2_SPACING);
    let steps: Vec<i64> = (425..=WIDEST_FINGER).step_by(5).filter(|&width| columns(width) != columns(width - 5)).collect();
    assert_eq!(steps.len(), 13, "{steps:?}");
    let cases = committed();
    let held = |kind: Kind, mos: MosType, width: i64| {
        cases.iter().any(|c| c.kind == kind && c.mos == mos && c.width == width && c.pattern.contains('/'))
    };
    for (index, step) in steps.into_iter().enumerate() {
        let below = if index % 2 == 0 { MosType::Nfet } else { MosType::Pfet };
        assert!(held(Kind::Array, below, step - 5), "W = {step} nm");
        assert!(held(Kind::Array, MosType::Nfet, step) && held(Kind::Cascode, MosType::Nfet, step - 5), "W = {step} nm");
    }
}

#[test]
fn every_set_of_the_sweep_is_drawn() {
    for case in committed() {
        let cell = case.generator().unwrap_or_else(|error| panic!("{error}"));
        assert!(cell.layout().is_ok(), "{} is not drawn", case.name);
    }
}

// ==== Sign-off entries ========================================================

#[test]
fn committed_entries_are_the_output_of_the_generator() {
    let written = configuration(&committed(), FILE, CONFIG);
    let held = std::fs::read_to_string(CONFIG).expect("the committed sign-off entries");
    assert!(held == written, "{CONFIG} differs from the output of trillage sweep {FILE} --config {CONFIG}, which make sweep-config writes");
}

#[test]
fn binary_writes_the_entries() {
    let out = std::env::temp_dir().join(format!("trillage_sweep_{}", std::process::id()));
    let config = out.join("sweep_cells.toml");
    let config_name = config.to_str().expect("a path");
    let output = Command::new(env!("CARGO_BIN_EXE_trillage"))
        .args(["sweep", FILE, "--config", config_name])
        .output()
        .expect("the tool runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let written = std::fs::read_to_string(&config).expect("the written entries");
    assert_eq!(written, configuration(&committed(), FILE, config_name));
    assert!(!out.join("gds").exists(), "no view is written beside the entries");
    std::fs::remove_dir_all(&out).expect("a scratch folder");
}

#[test]
fn entries_say_they_are_generated_and_by_what() {
    let written = configuration(&committed(), FILE, CONFIG);
    let head: Vec<&str> = written.lines().take(7).collect();
    assert_eq!(head[1], "# sweep_cells.toml         Generated by trillage sweep, do not edit");
    assert_eq!(head[6], format!("#   trillage sweep {FILE} --config {CONFIG}"));
}

#[test]
fn every_set_is_a_cell_judged_against_the_netlister() {
    let table: toml::Table = std::fs::read_to_string(CONFIG).expect("the entries").parse().expect("TOML");
    let cells = table["cell"].as_array().expect("a list of [[cell]] entries");
    let names: Vec<&str> = cells.iter().map(|cell| cell["name"].as_str().expect("a name")).collect();
    let sets: Vec<String> = committed().into_iter().map(|case| case.name).collect();
    assert_eq!(names, sets);
    for cell in cells {
        assert_eq!(cell["schematic"].as_str(), Some("build/netlister/{cell}.spice"));
        assert_eq!(cell["parasitics"].as_str(), Some("c"));
    }
}

#[test]
fn primitives_include_the_entries() {
    let table = primitives();
    let included: Vec<&str> = table["include"].as_array().expect("a list").iter().filter_map(|file| file.as_str()).collect();
    assert_eq!(included, ["signoff/primitives.limits.toml", CONFIG]);
}

// The sweep's LEF views share build/lef with the catalogue's, and only the
// catalogue's are committed.
#[test]
fn rebuilt_check_compares_each_catalogue_cell_alone() {
    let table = primitives();
    let entries = table["rebuilt"].as_array().expect("a list of [[rebuilt]] entries");
    let pairs: Vec<(String, String)> = entries
        .iter()
        .map(|entry| {
            let path = |key: &str| entry[key].as_str().expect("a path").to_string();
            (path("committed"), path("built"))
        })
        .collect();
    let expected: Vec<(String, String)> = catalogue()
        .iter()
        .map(|cell| (format!("lef/{}.lef", cell.name()), format!("build/lef/{}.lef", cell.name())))
        .collect();
    assert_eq!(pairs, expected);
}

#[test]
fn no_set_takes_a_catalogue_name() {
    for case in committed() {
        assert!(find(&case.name).is_none(), "{} would overwrite a catalogue cell's views", case.name);
    }
}
