// ------------------------------------------------------------------------------
// opamp_netlist.rs         Amplifier and bias netlists from a sizes file
// ------------------------------------------------------------------------------

use std::process::Command;

use trillage::netlist::opamp::{parse, read, spice, subckts, Sizes};
use trillage::netlist::{Form, MosCard, Subckt};
use trillage::size::topology::{Block, BIAS_INSTANCE, BIAS_PORTS, OPAMP_PORTS, PASSIVES, ROLES};

const DRAFT_FILE: &str = "tests/cases/opamp_sizes_draft.toml";
const DRAFT: &str = include_str!("cases/opamp_sizes_draft.toml");

fn draft() -> Sizes {
    read(DRAFT_FILE.as_ref()).unwrap_or_else(|error| panic!("{error}"))
}

/// The draft with one piece of text replaced, which must occur once.
fn edited(from: &str, to: &str) -> String {
    assert_eq!(DRAFT.matches(from).count(), 1, "{from:?} must occur once in the draft");
    DRAFT.replacen(from, to, 1)
}

/// Where the entry of a named item begins and ends in the draft.
fn entry(name: &str) -> (usize, usize) {
    let at = DRAFT.find(&format!("name      = \"{name}\"\n")).unwrap_or_else(|| panic!("no {name} in the draft"));
    let start = DRAFT[..at].rfind("[[").expect("a [[list]] line above the name");
    let end = DRAFT[at..].find("\n\n").map_or(DRAFT.len(), |end| at + end + 2);
    (start, end)
}

/// The draft without the entry of one item.
fn without(name: &str) -> String {
    let (start, end) = entry(name);
    format!("{}{}", &DRAFT[..start], &DRAFT[end..])
}

/// The draft with one key of an item's entry set to a value, or removed.
fn with_key(name: &str, key: &str, value: Option<&str>) -> String {
    let (start, end) = entry(name);
    let mut lines = Vec::new();
    for line in DRAFT[start..end].lines() {
        match line.split('=').next().map(str::trim) {
            Some(found) if found == key => lines.extend(value.map(|value| format!("{key} = {value}"))),
            _ => lines.push(line.to_string()),
        }
    }
    format!("{}{}\n\n{}", &DRAFT[..start], lines.join("\n").trim_end(), &DRAFT[end..])
}

fn refusal(text: &str) -> String {
    parse(text, "probe.toml").expect_err("the sizes must be refused").to_string()
}

fn holder<'a>(subckts: &'a [Subckt], block: Block) -> &'a Subckt {
    subckts.iter().find(|subckt| subckt.name == block.name()).expect("a subcircuit of the block")
}

fn card<'a>(subckt: &'a Subckt, name: &str) -> &'a MosCard {
    subckt.devices.iter().find(|card| card.name == name).unwrap_or_else(|| panic!("no {name} in {}", subckt.name))
}

// ==== Subcircuits =============================================================

#[test]
fn draft_gives_bias_then_opamp() {
    let subckts = subckts(&draft()).expect("subcircuits");
    let names: Vec<&str> = subckts.iter().map(|subckt| subckt.name.as_str()).collect();
    assert_eq!(names, ["bias", "opamp"]);
    assert_eq!(subckts[0].ports, BIAS_PORTS);
    assert_eq!(subckts[1].ports, OPAMP_PORTS);
}

#[test]
fn every_device_is_on_its_nets_once() {
    let subckts = subckts(&draft()).expect("subcircuits");
    for role in &ROLES {
        let subckt = holder(&subckts, role.block);
        let found = subckts.iter().flat_map(|s| &s.devices).filter(|card| card.name == role.name).count();
        assert_eq!(found, 1, "{} must be written once", role.name);
        let card = card(subckt, role.name);
        assert_eq!(
            [card.drain.as_str(), card.gate.as_str(), card.source.as_str(), card.body.as_str()],
            [role.drain, role.gate, role.source, role.body],
            "{}",
            role.name
        );
        assert_eq!(card.model, role.mos.model(), "{}", role.name);
        assert_eq!(card.fingers, 1, "{}", role.name);
    }
    let devices: usize = subckts.iter().map(|subckt| subckt.devices.len()).sum();
    assert_eq!(devices, ROLES.len());
}

#[test]
fn every_passive_is_on_its_nets_once() {
    let subckts = subckts(&draft()).expect("subcircuits");
    for passive in &PASSIVES {
        let subckt = holder(&subckts, passive.block);
        let resistors = subckts.iter().flat_map(|s| &s.resistors).filter(|r| r.name == passive.name).count();
        let capacitors = subckts.iter().flat_map(|s| &s.capacitors).filter(|c| c.name == passive.name).count();
        assert_eq!(resistors + capacitors, 1, "{} must be written once", passive.name);
        if let Some(resistor) = subckt.resistors.iter().find(|r| r.name == passive.name) {
            assert_eq!([resistor.plus.as_str(), resistor.minus.as_str(), resistor.body.as_str()], passive.nets);
            assert_eq!(resistor.model, "sky130_fd_pr__res_xhigh_po_0p69");
        } else {
            let capacitor = subckt.capacitors.iter().find(|c| c.name == passive.name).expect("in its block");
            assert_eq!([capacitor.top.as_str(), capacitor.bottom.as_str()], passive.nets[..2]);
            assert_eq!(capacitor.model, "sky130_fd_pr__cap_mim_m3_1");
        }
    }
}

#[test]
fn opamp_holds_the_bias_on_its_nets() {
    let subckts = subckts(&draft()).expect("subcircuits");
    assert!(subckts[0].instances.is_empty());
    assert_eq!(subckts[1].instances.len(), 1);
    let instance = &subckts[1].instances[0];
    assert_eq!(instance.subckt, "bias");
    assert_eq!(instance.connections, BIAS_INSTANCE);
}

#[test]
fn draft_sizes_are_read() {
    let sizes = draft();
    assert_eq!((sizes.bias_current_ua, sizes.bias_ratio), (4.0, 8.0));
    let m3 = sizes.devices.iter().find(|size| size.name == "M3").expect("M3");
    assert_eq!((m3.width, m3.length, m3.multiplier), (1500, 2000, 5));
    assert_eq!((sizes.resistors[0].name.as_str(), sizes.resistors[0].length), ("RB", 4600));
    let cc = &sizes.capacitors[0];
    assert_eq!((cc.name.as_str(), cc.width, cc.length, cc.pf), ("CC", 22000, 22000, 1.0));
}

#[test]
fn extra_keys_are_ignored() {
    let text = with_key("M1", "length_um", Some("0.5\ngm_id = 15.0\nabout = \"input pair\""));
    let text = format!("{text}\n[prediction]\nugb_mhz = 5.0\n");
    let sizes = parse(&text, DRAFT_FILE).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(sizes, draft());
}

// ==== Written forms ===========================================================

#[test]
fn one_device_in_both_forms() {
    let subckts = subckts(&draft()).expect("subcircuits");
    let m3 = card(&subckts[1], "M3");
    assert_eq!(m3.line_in(Form::Lvs), "XM3 fa VBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1.5 nf=1 m=5");
    assert_eq!(m3.line_in(Form::Lvs), m3.line());
    assert_eq!(
        m3.line_in(Form::Simulation),
        "XM3 fa VBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 \
         nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 mult=5 m=5"
    );
    let ms3 = card(&subckts[0], "MS3");
    assert_eq!(
        ms3.line_in(Form::Simulation),
        "XMS3 s1 VBN VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 \
         nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1"
    );
}

#[test]
fn passives_in_both_forms() {
    let subckts = subckts(&draft()).expect("subcircuits");
    let cc = &subckts[1].capacitors[0];
    assert_eq!(cc.line_in(Form::Lvs), "XCC mid OUT sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1");
    assert_eq!(cc.line_in(Form::Simulation), "XCC mid OUT sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1");
    let rb = &subckts[0].resistors[0];
    let line = "XRB rs VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=4.6 mult=1 m=1";
    assert_eq!((rb.line_in(Form::Lvs).as_str(), rb.line_in(Form::Simulation).as_str()), (line, line));
}

/// The kit's symbol puts the odd diffusion columns on the drain.
#[test]
fn four_fingers_in_the_simulation_form() {
    let card = MosCard {
        name:       "M1".to_string(),
        model:      "sky130_fd_pr__nfet_01v8".to_string(),
        drain:      "D".to_string(),
        gate:       "G".to_string(),
        source:     "S".to_string(),
        body:       "B".to_string(),
        width:      4000,
        length:     500,
        fingers:    4,
        multiplier: 1,
    };
    assert_eq!(
        card.line_in(Form::Simulation),
        "XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 \
         nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1"
    );
}

#[test]
fn written_file_names_its_source_and_form() {
    let text = spice(&draft(), Form::Simulation).expect("a netlist");
    let source = "tests/cases/opamp_sizes_draft.toml, simulation form";
    assert!(text.starts_with(&format!("* opamp\n* Written by the trillage netlister from {source}.\n\n.subckt bias ")));
    assert!(text.find(".ends bias").expect("bias") < text.find(".subckt opamp").expect("opamp"));
    assert!(text.contains("Xbias VDD VSS VBN VBP VBPC VBNC bias\n.ends opamp\n"), "{text}");
    let lvs = spice(&draft(), Form::Lvs).expect("a netlist");
    assert!(lvs.lines().filter(|line| line.contains("fet_01v8")).all(|line| !line.contains("mult=")), "{lvs}");
    assert!(lvs.contains("\nXM1 fa INN tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=4\n"), "{lvs}");
}

// ==== Refusals ================================================================

#[test]
fn missing_device_is_refused() {
    let error = refusal(&without("M7"));
    assert!(error.contains("probe.toml: device M7 is missing"), "{error}");
}

#[test]
fn unknown_device_is_refused() {
    let error = refusal(&with_key("M0", "name", Some("\"M99\"")));
    assert!(error.contains("probe.toml: device M99 is not in the amplifier's topology"), "{error}");
}

#[test]
fn repeated_device_is_refused() {
    let (start, end) = entry("M0");
    let error = refusal(&format!("{DRAFT}\n{}", &DRAFT[start..end]));
    assert!(error.contains("probe.toml: device M0 is given twice"), "{error}");
}

#[test]
fn wrong_type_is_refused() {
    let error = refusal(&with_key("M1", "type", Some("\"pfet\"")));
    assert!(error.contains("probe.toml: device M1 is of type pfet, where the topology has nfet"), "{error}");
    let error = refusal(&with_key("M1", "type", Some("\"nmos\"")));
    assert!(error.contains("probe.toml: device M1 has type \"nmos\", which is neither nfet nor pfet"), "{error}");
}

#[test]
fn zero_width_is_refused() {
    let error = refusal(&with_key("M1", "width_um", Some("0.0")));
    assert!(error.contains("probe.toml: device M1 has width_um = 0, which is not a positive size"), "{error}");
}

#[test]
fn missing_or_broken_sizes_are_refused() {
    let error = refusal(&with_key("M2", "m", None));
    assert!(error.contains("probe.toml: device M2 has no m"), "{error}");
    let error = refusal(&with_key("M2", "length_um", None));
    assert!(error.contains("probe.toml: device M2 has no length_um"), "{error}");
    let error = refusal(&with_key("MB2", "m", Some("8.5")));
    assert!(error.contains("probe.toml: device MB2 has m = 8.5, which is not a positive whole count"), "{error}");
    let error = refusal(&with_key("RB", "length_um", Some("-4.6")));
    assert!(error.contains("probe.toml: resistor RB has length_um = -4.6, which is not a positive size"), "{error}");
    let error = refusal(&with_key("CC", "pf", Some("\"1.0\"")));
    assert!(error.contains("probe.toml: capacitor CC has pf = \"1.0\", which is not a number"), "{error}");
    let error = refusal(&edited("current_ua = 4.0\n", ""));
    assert!(error.contains("probe.toml: [bias] has no current_ua"), "{error}");
}

#[test]
fn missing_passive_is_refused() {
    let error = refusal(&without("RZ"));
    assert!(error.contains("probe.toml: resistor RZ is missing"), "{error}");
    let error = refusal(&with_key("CC", "name", Some("\"C1\"")));
    assert!(error.contains("probe.toml: capacitor C1 is not in the amplifier's topology"), "{error}");
}

#[test]
fn undrawable_size_is_refused() {
    let error = refusal(&with_key("MS3", "width_um", Some("0.4")));
    assert!(error.contains("probe.toml: device MS3 cannot be drawn") && error.contains("difftap.2"), "{error}");
    let error = refusal(&with_key("RZ", "length_um", Some("2.5004")));
    assert!(error.contains("probe.toml: resistor RZ has length_um = 2.5004, which is not a whole number"), "{error}");
}

#[test]
fn garbled_file_is_refused() {
    let error = refusal(&edited("name      = \"M5\"", "name      = \"M5"));
    assert!(error.contains("probe.toml is not TOML"), "{error}");
    let error = refusal(&edited("[[device]]\nname      = \"M0\"", "[[device]\nname      = \"M0\""));
    assert!(error.contains("probe.toml is not TOML"), "{error}");
}

#[test]
fn missing_file_is_refused() {
    let error = read("tests/cases/opamp_sizes_none.toml".as_ref()).expect_err("no file").to_string();
    assert!(error.contains("cannot read sizes file tests/cases/opamp_sizes_none.toml"), "{error}");
}

// ==== Command =================================================================

fn run(args: &[&str]) -> (i32, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_trillage")).args(args).output().expect("the tool runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    (output.status.code().expect("an exit status"), text)
}

#[test]
fn command_writes_both_forms() {
    let folder = std::env::temp_dir().join(format!("trillage_opamp_{}", std::process::id()));
    for form in [Form::Lvs, Form::Simulation] {
        let out = folder.join(format!("opamp_{}.spice", form.name()));
        let out_text = out.to_str().expect("a path");
        let (code, text) = run(&["netlist", "--sizes", DRAFT_FILE, "--form", form.name(), "--out", out_text]);
        assert_eq!(code, 0, "{text}");
        let written = std::fs::read_to_string(&out).expect("a written netlist");
        assert_eq!(written, spice(&draft(), form).expect("a netlist"));
    }
    std::fs::remove_dir_all(&folder).expect("a scratch folder");
}

#[test]
fn command_refuses_a_missing_file_and_an_unknown_form() {
    let missing = "tests/cases/opamp_sizes_none.toml";
    let (code, text) = run(&["netlist", "--sizes", missing, "--form", "lvs", "--out", "target/none.spice"]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("cannot read sizes file tests/cases/opamp_sizes_none.toml"), "{text}");
    let (code, text) = run(&["netlist", "--sizes", DRAFT_FILE, "--form", "spectre", "--out", "target/none.spice"]);
    assert_eq!(code, 2, "{text}");
    assert!(text.contains("spectre is neither lvs nor simulation"), "{text}");
}
