// ------------------------------------------------------------------------------
// cli.rs                   Help, usage errors and cell names of trillage
// ------------------------------------------------------------------------------

use std::process::Command;

fn run(args: &[&str]) -> (i32, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_trillage")).args(args).output().expect("the tool runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    (output.status.code().expect("an exit status"), text)
}

// ==== Help ====================================================================

#[test]
fn help_exits_with_0_on_every_command() {
    for args in [
        vec!["--help"],
        vec!["build", "--help"],
        vec!["list", "--help"],
        vec!["check", "--help"],
        vec!["check", "rings", "--help"],
        vec!["sweep", "--help"],
        vec!["datasheet", "--help"],
        vec!["gmid", "--help"],
        vec!["netlist", "--help"],
        vec!["source-hash", "--help"],
    ] {
        let (code, text) = run(&args);
        assert_eq!(code, 0, "{args:?}: {text}");
        assert!(text.contains("Usage: trillage"), "{args:?}: {text}");
    }
}

// ==== Usage errors ============================================================

#[test]
fn usage_errors_exit_with_2() {
    for args in [
        vec![],
        vec!["bogus"],
        vec!["build", "--bogus"],
        vec!["build", "--out"],
        vec!["list", "extra"],
        vec!["check"],
        vec!["check", "rings"],
        vec!["sweep"],
        vec!["gmid", "--type", "nfet"],
        vec!["gmid", "--type", "nmos", "--gm-id", "15", "--length", "0.5", "--current-ua", "10"],
        vec!["gmid", "--type", "nfet", "--gm-id", "15", "--length", "0.5", "--current-ua", "10", "--at", "tt"],
        vec!["netlist"],
        vec!["netlist", "--form", "lvs"],
        vec!["netlist", "--form", "spice", "--out", "target/cli_probe/opamp.spice"],
        vec!["source-hash", "extra"],
    ] {
        let (code, text) = run(&args);
        assert_eq!(code, 2, "{args:?}: {text}");
        assert!(text.contains("error") || text.contains("Usage: trillage"), "{args:?}: {text}");
    }
}

#[test]
fn unknown_cell_is_named() {
    let (code, text) = run(&["build", "--out", "target/cli_probe", "nmirror", "stranger_cell"]);
    assert_eq!(code, 2, "{text}");
    assert!(text.contains("no cell stranger_cell in the catalogue"), "{text}");
    assert!(text.contains("pnp_unit"), "the message lists the catalogue: {text}");
}

// ==== Commands ================================================================

#[test]
fn named_cells_are_built() {
    let out = std::env::temp_dir().join(format!("trillage_cli_{}", std::process::id()));
    let (code, text) = run(&["build", "--out", out.to_str().expect("a path"), "pnp_unit"]);
    assert_eq!(code, 0, "{text}");
    for view in ["gds/pnp_unit.gds", "lef/pnp_unit.lef", "netlister/pnp_unit.spice"] {
        assert!(out.join(view).is_file(), "{view} missing");
    }
    assert!(!out.join("gds/nmirror.gds").exists(), "only the named cell is built");
    std::fs::remove_dir_all(&out).expect("a scratch folder");
}

#[test]
fn missing_sweep_file_fails_and_names_it() {
    let (code, text) = run(&["sweep", "tests/cases/no_such_sweep.txt", "--out", "target/cli_probe"]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("tests/cases/no_such_sweep.txt"), "{text}");
}

#[test]
fn missing_gmid_tables_fail_and_are_named() {
    let args = ["gmid", "--type", "nfet", "--gm-id", "15", "--length", "0.5", "--current-ua", "10"];
    let (code, text) = run(&[&args[..], &["--tables", "tests/cases/no_such_tables"]].concat());
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("tests/cases/no_such_tables/nfet_tt.tsv"), "{text}");
}
