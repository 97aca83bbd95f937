// ------------------------------------------------------------------------------
// opamp_sizing.rs          Amplifier sizing: targets, scaling and outputs
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use trillage::size::corners::{bias_scale, mim, mim_side, read_corners, resistance, resistor_length, Level, OpampCorner};
use trillage::devices::mos::MosType;
use trillage::size::opamp::{
    body_excess, body_shift, body_slope, least_saturation, size_amplifier, LoopModel, Operating, Prediction, NODE_GUARD,
};
use trillage::size::search::starts;
use trillage::size::search::{least, Bound, Scope, TARGETS};
use trillage::size::compare::{release_refusals as compare_release, Compared, Judged};
use trillage::size::report::{
    difference, read_release, read_second_source, Release, ReleaseRun, AGREEMENT, BIAS_AGREEMENT, CHECKED_CORNERS,
    GAIN_AGREEMENT, MARGIN_AGREEMENT, NODE_AGREEMENT,
};
use trillage::size::Tables;

const LIMITS: &str = "signoff/opamp_full.limits.toml";

fn corner(name: &str) -> OpampCorner {
    read_corners(Path::new(LIMITS))
        .unwrap_or_else(|error| panic!("{error}"))
        .into_iter()
        .find(|corner| corner.name == name)
        .unwrap_or_else(|| panic!("{LIMITS} holds no {name}"))
}

fn prediction(corner: &str, input: f64) -> Prediction {
    Prediction {
        corner: corner.to_string(),
        input,
        supply: 60e-6,
        bias: 2e-6,
        gain_db: 90.0,
        crossover: 40e6,
        margin_deg: 70.0,
        zero_ratio: 1.0,
        saturation: (0.1, "M0"),
        model: LoopModel { mirror: 2.0 * std::f64::consts::PI * 200e6, ..LoopModel::default() },
    }
}

fn target(row: &str, scope: Scope) -> trillage::size::search::Target {
    *TARGETS.iter().find(|target| target.row == row && target.scope == scope).expect("a listed target")
}

// ==== Worst-corner pick =======================================================

#[test]
fn least_picks_the_worst_corner_first_or_last() {
    let crossover = target("ugb", Scope::Every);
    let supply = target("supply_current", Scope::Every);
    let worst = |mut bad: Prediction, at_end: bool| {
        let mut predictions = vec![prediction("tt", 0.9), prediction("ss_hot", 0.8), prediction("ff_cold", 1.2)];
        bad.corner = "ss_cold_rchi".to_string();
        match at_end {
            true => predictions.push(bad),
            false => predictions.insert(0, bad),
        }
        predictions
    };

    for at_end in [false, true] {
        let slow = Prediction { crossover: 23e6, ..prediction("", 0.8) };
        let found = least(&crossover, &worst(slow, at_end), 1e-3).expect("predictions");
        assert_eq!((found.corner.as_str(), found.value), ("ss_cold_rchi", 23.0), "crossover, worst at end {at_end}");

        let hungry = Prediction { supply: 139e-6, ..prediction("", 0.8) };
        let found = least(&supply, &worst(hungry, at_end), 1e-3).expect("predictions");
        assert_eq!(found.corner, "ss_cold_rchi", "supply, worst at end {at_end}");
        assert!((found.value - 139.0).abs() < 1e-9);
    }
}

#[test]
fn least_keeps_the_first_of_equal_corners_and_reads_tt_alone_for_nominal() {
    let crossover = target("ugb", Scope::Every);
    let predictions = vec![prediction("ss_cold", 0.8), prediction("tt", 0.9), prediction("ff_hot", 1.2)];
    assert_eq!(least(&crossover, &predictions, 1e-3).expect("predictions").corner, "ss_cold");

    let nominal = target("ugb", Scope::Nominal);
    let predictions = vec![
        Prediction { crossover: 10e6, ..prediction("ss_cold", 0.9) },
        Prediction { crossover: 12e6, ..prediction("tt", 0.8) },
        prediction("tt", 0.9),
    ];
    let found = least(&nominal, &predictions, 1e-3).expect("tt at 0.9 V");
    assert_eq!((found.corner.as_str(), found.input, found.value), ("tt", 0.9, 40.0));
    assert!(least(&nominal, &predictions[..2], 1e-3).is_none(), "no tt at 0.9 V, no nominal figure");
}

// ==== Targets =================================================================

#[test]
fn every_target_is_missed_just_past_and_met_just_inside() {
    for target in TARGETS {
        let limit = target.limit();
        let step = target.scale * 1e-3;
        let (inside, past) = match target.bound {
            Bound::Least(_) => (limit + step, limit - step),
            Bound::Most(_) => (limit - step, limit + step),
        };
        assert!(target.margin(inside) > 0.0, "{} ({}) at {inside} is met", target.row, target.about);
        assert!(target.margin(past) < 0.0, "{} ({}) at {past} is missed", target.row, target.about);
        assert_eq!(target.margin(f64::NAN), f64::NEG_INFINITY, "{} without a figure is missed", target.row);
    }
}

#[test]
fn targets_are_those_of_the_budget_table() {
    let bound = |row: &str, scope: Scope| target(row, scope).bound;
    assert_eq!(bound("supply_current", Scope::Nominal), Bound::Most(71.0));
    assert_eq!(bound("supply_current", Scope::Every), Bound::Most(140.0));
    assert_eq!(bound("ugb", Scope::Nominal), Bound::Least(34.0));
    assert_eq!(bound("ugb", Scope::Every), Bound::Least(22.0));
    assert_eq!(bound("phase_margin", Scope::Nominal), Bound::Least(65.0));
    assert_eq!(bound("phase_margin", Scope::Every), Bound::Least(58.0));
    assert_eq!(bound("dc_gain", Scope::Every), Bound::Least(83.0));
    assert_eq!(bound("offset_sigma", Scope::Nominal), Bound::Most(1.5));
    assert_eq!(bound("startup_bias", Scope::Every), Bound::Least(0.5));
}

#[test]
fn figures_are_read_in_the_targets_units() {
    let p = prediction("tt", 0.9);
    assert_eq!(target("supply_current", Scope::Every).figure(&p, 0.0), 60.0);
    assert_eq!(target("ugb", Scope::Every).figure(&p, 0.0), 40.0);
    assert_eq!(target("offset_sigma", Scope::Nominal).figure(&p, 1.2e-3), 1.2);
    assert_eq!(target("startup_bias", Scope::Every).figure(&p, 0.0), 2.0);
    assert!((target("mirror_pole", Scope::Every).figure(&p, 0.0) - 5.0).abs() < 1e-12);
}

// ==== Beta-multiplier scaling =================================================
// Hand calculation for RB of 9.675 um at 0.69 um, with the kit's equation:
// weff = 0.634 um, leff = 9.6158 um, head 188.2 / (weff + 1.41) ohm with
// tc1 -4.3e-4 and tc2 -1.3e-5, body rs * leff / weff with tc1 -1.47e-3 -
// 5e-7 rs and tc2 2.7e-6, both from 25 C; heads and sheet 12.5 % and 15 %
// low at rclo, high at rchi. R is 30368.2 ohm at tt, 27 C, 20631.3 ohm at
// ss_hot_rclo and 41424.0 ohm at ss_cold_rchi. T/R over its tt value is
// 398.15 / 300.15 * 30368.2 / 20631.3 = 1.9525 and
// 233.15 / 300.15 * 30368.2 / 41424.0 = 0.5695.

#[test]
fn bias_scales_by_temperature_over_resistance_as_by_hand() {
    let length = 9675;
    let typical = resistance(length, Level::Typical, 27);
    assert!((typical - 30368.2).abs() < 0.5, "RB reads {typical} ohm at tt");
    assert!((resistance(length, Level::Low, 125) - 20631.3).abs() < 0.5);
    assert!((resistance(length, Level::High, -40) - 41424.0).abs() < 0.5);

    let hot = bias_scale(length, &corner("ss_hot_rclo"));
    let cold = bias_scale(length, &corner("ss_cold_rchi"));
    assert!((hot - 1.9525).abs() < 2e-4, "ss_hot_rclo scales by {hot}");
    assert!((cold - 0.5695).abs() < 2e-4, "ss_cold_rchi scales by {cold}");
    assert!((bias_scale(length, &corner("tt")) - 1.0).abs() < 1e-12);
}

#[test]
fn resistor_and_capacitor_sizes_invert_their_values() {
    // A 4.6 um segment read 14,508 ohm in the kit's own flat simulation
    // (finding R12), and its coefficient from 25 C takes 0.49 % off at 27 C.
    let length = resistor_length(14_437.0);
    assert!((4595..=4605).contains(&length), "14.437 kohm needs {length} nm");
    assert!(resistance(length, Level::Typical, 27) >= 14_437.0);
    assert!(resistance(length - 5, Level::Typical, 27) < 14_437.0);

    // 22.21 um square at 2 fF/um2 with 0.15 um added to each side
    let side = mim_side(1.0e-12);
    assert_eq!(side, 22210);
    assert!((mim(side, Level::Typical) - 1.0e-12).abs() < 1e-15);
    assert!((mim(side, Level::High) / mim(side, Level::Typical) - 1.12).abs() < 0.01);
    assert!((mim(side, Level::Low) / mim(side, Level::Typical) - 0.885).abs() < 0.01);
}

// ==== Inputs ==================================================================

#[test]
fn corners_are_read_from_the_specification() {
    let corners = read_corners(Path::new(LIMITS)).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(corners.len(), 15);
    let passive: Vec<&str> =
        corners.iter().filter(|corner| corner.res != Level::Typical).map(|corner| corner.name.as_str()).collect();
    assert_eq!(passive, ["ss_cold_rchi", "ss_hot_rclo", "ff_cold_rchi", "ff_hot_rclo"]);
    let hot = corner("ss_hot_rclo");
    assert_eq!((hot.temp, hot.res, hot.cap), (125, Level::Low, Level::Low));
}

#[test]
fn a_missing_or_garbled_limits_file_is_refused() {
    let folder = std::env::temp_dir().join(format!("trillage_limits_{}", std::process::id()));
    std::fs::create_dir_all(&folder).expect("temporary folder");
    let write = |name: &str, text: &str| {
        let path = folder.join(name);
        std::fs::write(&path, text).expect("temporary file");
        path
    };
    assert!(read_corners(&folder.join("absent.toml")).is_err());
    assert!(read_corners(&write("garbled.toml", "[[corner]\nname = ")).is_err());
    assert!(read_corners(&write("none.toml", "kind = \"analog\"\n")).is_err());
    let no_tt = "[[corner]]\nname = \"ss_hot\"\nprocess = \"ss\"\nvdd = 1.8\ntemp = 125\n";
    assert!(read_corners(&write("no_tt.toml", no_tt)).is_err());
    let odd = "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\nres = \"middle\"\n";
    assert!(read_corners(&write("odd.toml", odd)).is_err());
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_missing_table_fails_the_run() {
    let folder = std::env::temp_dir().join(format!("trillage_tables_{}", std::process::id()));
    std::fs::create_dir_all(&folder).expect("temporary folder");
    for file in ["nfet_tt.tsv", "pfet_tt.tsv"] {
        std::fs::copy(Path::new("tests/cases/gmid").join(file), folder.join(file)).expect("excerpt");
    }
    let error = Tables::load(&folder).expect_err("eight of ten tables are missing").to_string();
    assert!(error.contains("nfet_ss.tsv"), "{error}");

    let output = Command::new(env!("CARGO_BIN_EXE_trillage"))
        .args(["size", "--tables"])
        .arg(&folder)
        .args(["--sizes", "/dev/null", "--report", "/dev/null"])
        .output()
        .expect("the binary runs");
    assert!(!output.status.success(), "a run without its tables must fail");
    assert!(String::from_utf8_lossy(&output.stderr).contains("cannot read gm/ID table"));
    std::fs::remove_dir_all(&folder).ok();
}

// ==== Committed outputs =======================================================
// The tables are those of make gmid, which make test builds before cargo
// test. Without them this test fails rather than passes unread.

#[test]
fn committed_sizes_and_report_equal_a_fresh_run() {
    let tables = Path::new("build/gmid");
    assert!(tables.join("nfet_tt.tsv").is_file(), "build/gmid holds no tables: run make gmid first");

    let folder = std::env::temp_dir().join(format!("trillage_sizing_{}", std::process::id()));
    std::fs::create_dir_all(&folder).expect("temporary folder");
    let (sizes, report) = (folder.join("opamp.toml"), folder.join("opamp_sizing.rst"));
    let output = Command::new(env!("CARGO_BIN_EXE_trillage"))
        .args(["size", "--second-source", "sizes/opamp_check.toml", "--release", "sizes/opamp_release.toml", "--sizes"])
        .arg(&sizes)
        .arg("--report")
        .arg(&report)
        .output()
        .expect("the binary runs");
    assert!(output.status.success(), "trillage size failed: {}", String::from_utf8_lossy(&output.stderr));
    let said = String::from_utf8_lossy(&output.stdout);
    assert!(said.contains("every sizing target met"), "{said}");
    // Listed miss: the phase margin at sf_hot, 1.2 V, which the model puts
    // 5.03 degrees under the second source against a bound of 5.
    let differing: Vec<&str> = said.lines().filter(|line| line.starts_with("differs: ")).collect();
    assert!(said.contains("second sources: 1 of 45 figures and 0 of 243 nodes differ"), "{said}");
    assert!(differing.len() == 1 && differing[0].starts_with("differs: phase margin at sf_hot, 1.2 V"), "{said}");
    assert!(said.contains("start-up released at 55 runs"), "{said}");
    let largest = said
        .split("largest node error ")
        .nth(1)
        .and_then(|rest| rest.split(" mV").next())
        .and_then(|figure| figure.parse::<f64>().ok())
        .unwrap_or_else(|| panic!("no largest node error in {said}"));
    assert!(largest.abs() <= NODE_GUARD * 1e3, "a node error of {largest} mV exceeds the sizing's guard");

    for (fresh, committed) in [(&sizes, PathBuf::from("sizes/opamp.toml")), (&report, PathBuf::from("doc/opamp_sizing.rst"))] {
        let fresh_text = std::fs::read_to_string(fresh).expect("written");
        let committed_text = std::fs::read_to_string(&committed).expect("committed");
        assert!(fresh_text == committed_text, "{} differs from a fresh run", committed.display());
    }
    std::fs::remove_dir_all(&folder).ok();
}

// ==== Second sources ==========================================================

fn sha256(path: &str) -> String {
    let output = Command::new("sha256sum").arg(path).output().expect("sha256sum runs");
    assert!(output.status.success());
    String::from_utf8_lossy(&output.stdout).split_whitespace().next().unwrap_or_default().to_string()
}

#[test]
fn second_source_and_release_records_are_of_the_committed_sizes() {
    let hash = sha256("sizes/opamp.toml");
    let record = read_second_source(Path::new("sizes/opamp_check.toml")).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(record.sizes_sha256, hash, "sizes/opamp.toml changed after its second sources: run make opamp-sizing-update");
    assert_eq!(record.samples, 40);
    assert_eq!(record.runs.len(), CHECKED_CORNERS.len() * 3, "every checked corner at three input levels");

    let release = read_release(Path::new("sizes/opamp_release.toml")).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(release.sizes_sha256, hash, "sizes/opamp.toml changed after its release runs: run make opamp-sizing-update");
    assert_eq!(release.runs.iter().filter(|run| run.seed == 0).count(), 15, "every corner of the characterisation");
    assert_eq!(release.runs.iter().filter(|run| run.seed > 0).count(), 40, "40 mismatch samples");
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("trillage_{name}_{}", std::process::id()));
    std::fs::create_dir_all(&folder).expect("temporary folder");
    folder
}

const HASH: &str = "0f3a84c330fab8d1de856458e2ae661e43669fcc1c03adc15499759db00e74da";

const LOOP_RECORD: &str = "[offset]\nsamples = 40\nsigma_mv = 1.37\nmean_mv = 0.46\n\
    [[run]]\ncorner = \"tt\"\ninput = 0.9\ndc_gain_db = 101.7\nugb_mhz = 38.6\npm_deg = 65.3\nidd_ua = 67.7\nibias_ua = 1.05\n\
    [run.nodes]\nfa = 1.50\nx = 0.89\ntail = 0.31\nma = 0.75\nsa = 0.26\nvbp = 0.55\nvbn = 0.52\nvbpc = 0.45\nvbnc = 0.99\n";

#[test]
fn second_source_record_is_read_and_refused_when_short_or_garbled() {
    let folder = scratch("record");
    let good = format!("sizes_sha256 = \"{HASH}\"\n{LOOP_RECORD}");
    let write = |name: &str, text: &str| {
        let path = folder.join(name);
        std::fs::write(&path, text).expect("temporary file");
        path
    };
    let record = read_second_source(&write("good.toml", &good)).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!((record.samples, record.sigma_mv), (40, 1.37));
    assert_eq!((record.runs[0].ugb_mhz, record.runs[0].pm_deg, record.runs[0].input), (38.6, 65.3, 0.9));
    assert_eq!(record.runs[0].nodes[1], ("x".to_string(), 0.89));

    let refused = |name: &str, text: String, word: &str| {
        let error = read_second_source(&write(name, &text)).expect_err(name).to_string();
        assert!(error.contains(word), "{name}: {error}");
    };
    refused("no_margin.toml", good.replace("pm_deg = 65.3\n", ""), "run 1 pm_deg");
    refused("no_tail.toml", good.replace("tail = 0.31\n", ""), "run 1 nodes.tail");
    refused("text_margin.toml", good.replace("pm_deg = 65.3", "pm_deg = \"65.3\""), "run 1 pm_deg");
    refused("short_hash.toml", good.replace("0f3a84c3", ""), "sizes_sha256");
    refused("garbled.toml", good.replace("[offset]", "[offset"), "garbled.toml");
    refused("no_run.toml", format!("sizes_sha256 = \"{HASH}\"\n[offset]\nsamples = 40\nsigma_mv = 1.3\nmean_mv = 0.4\n"), "no [[run]]");
    let twice = LOOP_RECORD.split_once("[[run]]").expect("a run").1;
    refused("twice.toml", format!("{good}[[run]]{twice}"), "tt at 0.9 V twice");
    assert!(read_second_source(&folder.join("absent.toml")).is_err());
    std::fs::remove_dir_all(&folder).ok();
}

fn release_run(corner: &str, seed: i64, startup_ua: f64, ramp_ua: f64) -> ReleaseRun {
    ReleaseRun {
        corner: corner.to_string(),
        seed,
        ibias_ua: 1.0,
        startup_ua,
        pullup_ua: 0.1,
        su_v: 0.01,
        ramp_fast_ua: 1.0,
        ramp_slow_ua: ramp_ua,
    }
}

#[test]
fn release_is_refused_just_past_its_share_and_its_least_bias() {
    let corners = vec!["tt".to_string(), "sf_cold".to_string()];
    let judge = |runs: Vec<ReleaseRun>| compare_release(&Release { sizes_sha256: HASH.to_string(), runs }, &corners, 0.5);
    assert!(judge(vec![release_run("tt", 0, 0.0099, 0.5001), release_run("sf_cold", 0, 1e-9, 1.0)]).is_empty());

    let refusals = judge(vec![release_run("tt", 0, 0.0101, 1.0), release_run("sf_cold", 0, 1e-9, 1.0)]);
    assert!(refusals.len() == 1 && refusals[0].contains("at tt the start-up path carries 1.010 %"), "{refusals:?}");
    let refusals = judge(vec![release_run("tt", 0, 1e-9, 0.4999), release_run("sf_cold", 0, 1e-9, 1.0)]);
    assert!(refusals.len() == 1 && refusals[0].contains("at tt a ramp left the bias at 0.4999"), "{refusals:?}");
    let refusals = judge(vec![release_run("tt", 0, 1e-9, 1.0), release_run("tt", 7, 0.02, 1.0)]);
    assert_eq!(refusals.len(), 2, "{refusals:?}");
    assert!(refusals.iter().any(|said| said.contains("holds no run at sf_cold")), "{refusals:?}");
    assert!(refusals.iter().any(|said| said.contains("at tt seed 7 the start-up path")), "{refusals:?}");

    // Two bad runs in both orders are both named.
    for (first, last) in [("tt", "sf_cold"), ("sf_cold", "tt")] {
        let refusals = judge(vec![release_run(first, 0, 0.5, 1.0), release_run(last, 0, 0.0, 0.1)]);
        assert_eq!(refusals.len(), 2, "{refusals:?}");
        assert!(refusals.iter().any(|said| said.contains(&format!("at {first} the start-up"))), "{refusals:?}");
        assert!(refusals.iter().any(|said| said.contains(&format!("at {last} a ramp"))), "{refusals:?}");
    }
}

#[test]
fn release_record_is_read_and_refused_when_short_or_garbled() {
    let folder = scratch("release");
    let good = format!(
        "sizes_sha256 = \"{HASH}\"\n[[run]]\ncorner = \"tt\"\nseed = 0\nibias_ua = 1.09\nstartup_ua = 1e-10\n\
         pullup_ua = 0.15\nsu_v = 0.008\nramp_fast_ua = 1.09\nramp_slow_ua = 1.08\n"
    );
    let write = |name: &str, text: &str| {
        let path = folder.join(name);
        std::fs::write(&path, text).expect("temporary file");
        path
    };
    let release = read_release(&write("good.toml", &good)).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(release.runs[0].started_ua(), 1.08);
    assert!((release.runs[0].share() - 1e-10 / 1.09).abs() < 1e-18);

    let refused = |name: &str, text: String, word: &str| {
        let error = read_release(&write(name, &text)).expect_err(name).to_string();
        assert!(error.contains(word), "{name}: {error}");
    };
    refused("no_startup.toml", good.replace("startup_ua = 1e-10\n", ""), "run 1 startup_ua");
    refused("no_seed.toml", good.replace("seed = 0\n", ""), "whole seed");
    refused("negative.toml", good.replace("ramp_slow_ua = 1.08", "ramp_slow_ua = -1.08"), "negative run 1 ramp_slow_ua");
    refused("dead.toml", good.replace("ibias_ua = 1.09", "ibias_ua = 0.0"), "no bias branch current");
    refused("garbled.toml", good.replace("[[run]]", "[[run]"), "garbled.toml");
    refused("twice.toml", format!("{good}{}", good.split_once('\n').expect("lines").1), "tt with seed 0 twice");
    refused("no_run.toml", format!("sizes_sha256 = \"{HASH}\"\n"), "no [[run]]");
    assert!(read_release(&folder.join("absent.toml")).is_err());
    std::fs::remove_dir_all(&folder).ok();
}

fn compared(judged: Judged, predicted: f64, simulated: f64) -> Compared {
    Compared {
        figure: "figure",
        unit: "unit",
        corner: "tt".to_string(),
        input: 0.9,
        predicted,
        simulated,
        judged,
    }
}

#[test]
fn agreement_is_judged_just_inside_and_just_past_each_bound() {
    assert!((difference(115.0, 100.0) - 0.15).abs() < 1e-12);
    assert!((difference(85.0, 100.0) + 0.15).abs() < 1e-12);
    for (bound, step) in [(Judged::Fraction(AGREEMENT), 0.1), (Judged::Fraction(BIAS_AGREEMENT), 0.1)] {
        let edge = match bound {
            Judged::Fraction(fraction) => 100.0 * fraction,
            Judged::Absolute(_) => unreachable!(),
        };
        assert!(compared(bound, 100.0 + edge - step, 100.0).agrees());
        assert!(!compared(bound, 100.0 + edge + step, 100.0).agrees());
        assert!(compared(bound, 100.0 - edge + step, 100.0).agrees());
        assert!(!compared(bound, 100.0 - edge - step, 100.0).agrees());
    }
    for bound in [MARGIN_AGREEMENT, GAIN_AGREEMENT] {
        assert!(compared(Judged::Absolute(bound), 60.0 + bound - 0.01, 60.0).agrees());
        assert!(!compared(Judged::Absolute(bound), 60.0 + bound + 0.01, 60.0).agrees());
        assert!(!compared(Judged::Absolute(bound), 60.0 - bound - 0.01, 60.0).agrees());
    }
    assert_eq!((MARGIN_AGREEMENT, GAIN_AGREEMENT, NODE_AGREEMENT), (5.0, 3.0, 0.030));
    assert_eq!((AGREEMENT, BIAS_AGREEMENT), (0.15, 0.10));
}

// ==== Loop model ==============================================================
// Two poles in closed form: with Rz = 1/gm11 the zero is gone, and the loop
// of a Miller amplifier crosses at gm1/(2 pi Cc) = 15.915 MHz when its second
// pole lies far above. With the second pole on that frequency the crossover falls
// to x = 0.78615 of it, where x^2 (1 + x^2) = 1, and the margin to
// 90 - atan(0.78615) = 51.83 degrees.

fn two_pole(second_gm: f64) -> LoopModel {
    let far = 1e30;
    LoopModel {
        first_gm: 100e-6,
        first_conductance: 1e-9,
        output_conductance: 1e-9,
        second_gm,
        miller: 1e-12,
        nulling: 1.0 / second_gm,
        first_node: 1e-15,
        output_node: 1e-12,
        fold: far,
        fold_mirror: far,
        mirror: far,
        mirror_drain: far,
        ..LoopModel::default()
    }
}

#[test]
fn crossover_and_margin_of_two_poles_are_those_by_hand() {
    let (crossover, margin) = two_pole(1.0).crossover();
    assert!((crossover / 15.915e6 - 1.0).abs() < 0.01, "far second pole: {crossover} Hz");
    assert!((margin - 90.0).abs() < 0.5, "far second pole: {margin} degrees");

    let (crossover, margin) = two_pole(1.002e-4).crossover();
    assert!((crossover / (0.78615 * 15.915e6) - 1.0).abs() < 0.01, "second pole at crossover: {crossover} Hz");
    assert!((margin - 51.83).abs() < 0.5, "second pole at crossover: {margin} degrees");
}

// ==== Design rules ============================================================

#[test]
fn sources_that_carry_no_more_than_the_tail_are_refused() {
    let corners = read_corners(Path::new(LIMITS)).unwrap_or_else(|error| panic!("{error}"));
    let tables = Tables::default();
    let mut design = starts()[0].clone();
    design.tail_units = 8;

    design.cascode_units = 4;
    let error = size_amplifier(&tables, &design, &corners).expect_err("M3 carries the tail alone").to_string();
    assert!(error.contains("not more than the tail's 8"), "{error}");

    design.cascode_units = 5;
    let error = size_amplifier(&tables, &design, &corners).expect_err("empty tables").to_string();
    assert!(!error.contains("tail"), "one unit over the tail passes the rule: {error}");

    design.bias_fraction = 0.75;
    let error = size_amplifier(&tables, &design, &corners).expect_err("a third bias fraction").to_string();
    assert!(error.contains("neither 1 nor 0.5"), "{error}");
}

fn operating(name: &'static str, vds: f64, vdsat: f64) -> Operating {
    Operating {
        name,
        current: 1e-6,
        vgs: 0.6,
        vds,
        vdsat,
        gm: 20e-6,
        gds: 0.2e-6,
        gm_id: 20.0,
        cgg: 1e-15,
        junction: 1e-15,
        overlap: 1e-16,
        intrinsic: 1e-16,
        drain_gate: 1e-16,
    }
}

#[test]
fn least_saturation_picks_the_worst_device_first_or_last_and_skips_the_start_up() {
    let worst = operating("M0", 0.15, 0.12);
    let others = [operating("M3", 0.30, 0.20), operating("M9", 0.25, 0.10), operating("MS2", 0.01, 0.10)];
    let mut first = vec![worst.clone()];
    first.extend(others.iter().cloned());
    let mut last: Vec<Operating> = others.to_vec();
    last.push(worst);
    for devices in [first, last] {
        let (margin, name) = least_saturation(&devices);
        assert_eq!(name, "M0");
        assert!((margin - 0.03).abs() < 1e-12);
    }
    let (margin, name) = least_saturation(&[operating("M1", 0.10, 0.12), operating("M2", 0.10, 0.12)]);
    assert_eq!(name, "M1", "the first of equal margins stands");
    assert!(margin < 0.0, "a device below saturation reads a negative margin");
}

// ==== Body effect =============================================================
// By hand with gamma 0.43 and phi 0.8 V: the NMOS shift at 0.3 V is
// 0.43 (sqrt(1.1) - sqrt(0.8)) = 66.38 mV, as make gmid-body read 66.0 mV.
// The slope factor is 1 + 0.43 / (2 sqrt(0.8)) = 1.24038 on the body and
// 1 + 0.43 / (2 sqrt(1.13)) = 1.20226 at 0.33 V, so gm/ID rises 3.17 %.

#[test]
fn body_shift_and_slope_are_those_by_hand() {
    assert!((body_shift(MosType::Nfet, 0.3) - 0.066384).abs() < 1e-6);
    assert!((body_shift(MosType::Nfet, 0.07) - 0.016474).abs() < 1e-6);
    assert_eq!(body_shift(MosType::Nfet, -0.1), 0.0, "a source below the body shifts nothing");
    assert!((body_slope(MosType::Nfet, 0.33) - 1.031707).abs() < 1e-5);
    assert_eq!(body_slope(MosType::Pfet, 0.0), 1.0);
    assert!((body_excess(MosType::Nfet, 0.0) - 0.240375).abs() < 1e-5);
}

// ==== Pair and tail ===========================================================
// The tail shares the input's current between the direct and the mirrored
// halves, and the two shares always sum to gm. With no pole on either half
// the share cannot matter. The direct share is gm (gm + sCgs) / (2 gm +
// s(2 Cgs + Ct)) without body transconductance: exactly gm / 2 without tail
// capacitance, and gm / 3 at high frequency with Ct = Cgs. With the mirrored
// half behind a pole under the crossover, tail capacitance moves current to
// the slow half and lowers the crossover, and body transconductance moves it
// back.

#[test]
fn tail_shares_the_input_between_the_halves() {
    let plain = two_pole(1.0);
    let tailed = LoopModel { first_gmb: 20e-6, pair_gate_source: 1e-12, tail_node: 0.5e-12, ..two_pole(1.0) };
    let (crossover, margin) = plain.crossover();
    let (tailed_crossover, tailed_margin) = tailed.crossover();
    assert!((tailed_crossover / crossover - 1.0).abs() < 1e-9 && (tailed_margin - margin).abs() < 1e-6);

    let slow_tail = |gmb: f64, cgs: f64, tail: f64| {
        let mirror = 2.0 * std::f64::consts::PI * 1e6;
        LoopModel { mirror, first_gmb: gmb, pair_gate_source: cgs, tail_node: tail, ..two_pole(1.0) }.crossover().0
    };
    let without = slow_tail(0.0, 0.0, 0.0);
    assert!((slow_tail(0.0, 1e-12, 0.0) / without - 1.0).abs() < 1e-9, "no tail, no change");
    let with = slow_tail(0.0, 1e-12, 1e-12);
    let with_body = slow_tail(20e-6, 1e-12, 1e-12);
    assert!(with < without * 0.99, "{with} against {without}");
    assert!(with_body > with, "{with_body} against {with}");
}

// ==== Drain charge of the pair ================================================
// With the poles far away and no tail, the direct half carries gm / 2 and
// its drain charge gives it (1 - s Cdg / gm), so the whole stage is
// gm (1 - s Cdg / (2 gm)): a zero at 2 gm / Cdg = 2e8 rad/s for gm = 100 uS
// and Cdg = 1 pF. Against gm / Cc = 1e8 rad/s the loop crosses where
// 1e16 / w^2 (1 + w^2 / 4e16) = 1, at w = 1.1547e8 rad/s or 18.378 MHz, with
// 90 - atan(1.1547e8 / 2e8) = 60 degrees of margin.

#[test]
fn drain_charge_of_the_pair_is_a_zero_as_by_hand() {
    let (crossover, margin) = LoopModel { pair_drain_gate: 1e-12, ..two_pole(1.0) }.crossover();
    assert!((crossover / 18.378e6 - 1.0).abs() < 0.01, "{crossover} Hz");
    assert!((margin - 60.0).abs() < 0.5, "{margin} degrees");
}

// ==== Largest node error ======================================================
// Two runs whose predicted nodes differ from the simulated ones by +12 mV at
// fa and -20 mV at VBNC. The larger magnitude stands whichever run comes
// first, a node the sizing does not predict is refused, and a record of no
// run holds no node.

fn node_case(first_ss: bool) -> (trillage::size::search::Evaluation, trillage::size::report::SecondSource) {
    use trillage::size::opamp::{Amplifier, State, EXTRA_CAPACITANCE};
    use trillage::size::report::{LoopRun, SecondSource, NODES};
    use trillage::size::search::Evaluation;

    let nets: Vec<(&'static str, f64)> = NODES.iter().map(|&net| (net, 0.5)).collect();
    let state = |shift: (&str, f64)| State {
        bias:    1e-6,
        startup: 0.0,
        devices: Vec::new(),
        nodes:   nets.iter().map(|&(net, volts)| (net, if net == shift.0 { volts + shift.1 } else { volts })).collect(),
    };
    let simulated = |corner: &str| LoopRun {
        corner:     corner.to_string(),
        input:      0.8,
        dc_gain_db: 100.0,
        ugb_mhz:    30.0,
        pm_deg:     60.0,
        idd_ua:     60.0,
        ibias_ua:   1.0,
        nodes:      nets.iter().map(|&(net, volts)| (net.to_string(), volts)).collect(),
    };
    let mut cases = vec![("tt", state(("fa", 0.012))), ("ss_hot_rclo", state(("VBNC", -0.020)))];
    if first_ss {
        cases.reverse();
    }
    let amplifier = Amplifier {
        design:  starts()[0].clone(),
        devices: Vec::new(),
        rb:      1000,
        rz:      1000,
        cc_side: 1000,
        extra:   EXTRA_CAPACITANCE,
    };
    let evaluation = Evaluation {
        amplifier,
        predictions: cases.iter().map(|(corner, _)| prediction(corner, 0.8)).collect(),
        states:      cases.iter().map(|(_, state)| state.clone()).collect(),
        offset_sigma: 1e-3,
        offset_shares: Vec::new(),
        least:       Vec::new(),
    };
    let record = SecondSource {
        sizes_sha256: HASH.to_string(),
        samples:      40,
        sigma_mv:     1.0,
        mean_mv:      0.0,
        runs:         cases.iter().map(|(corner, _)| simulated(corner)).collect(),
    };
    (evaluation, record)
}

#[test]
fn largest_node_error_is_picked_in_either_order_and_a_missing_node_fails() {
    use trillage::size::compare::{node_agrees, node_errors};
    for first_ss in [false, true] {
        let (evaluation, record) = node_case(first_ss);
        let (errors, largest) = node_errors(&evaluation, &record).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(errors.len(), 18);
        assert_eq!((largest.corner.as_str(), largest.net.as_str()), ("ss_hot_rclo", "VBNC"), "first ss {first_ss}");
        assert!((largest.error() + 0.020).abs() < 1e-12);
        assert!(node_agrees(&largest));
    }

    let (evaluation, mut record) = node_case(false);
    record.runs[0].nodes.push(("vdd".to_string(), 1.8));
    assert!(node_errors(&evaluation, &record).expect_err("no prediction of vdd").to_string().contains("vdd"));
    let (evaluation, mut record) = node_case(false);
    record.runs[1].corner = "ff_cold".to_string();
    assert!(node_errors(&evaluation, &record).expect_err("no prediction at ff_cold").to_string().contains("ff_cold"));
    let (evaluation, mut record) = node_case(false);
    record.runs.clear();
    assert!(node_errors(&evaluation, &record).is_err(), "a record of no run holds no node");
}

#[test]
fn node_error_is_judged_just_inside_and_just_past_thirty_millivolts() {
    use trillage::size::compare::{node_agrees, NodeError};
    let error = |simulated: f64| NodeError {
        corner:    "tt".to_string(),
        input:     0.9,
        net:       "fa".to_string(),
        predicted: 1.0,
        simulated,
    };
    assert!(node_agrees(&error(1.0299)) && node_agrees(&error(0.9701)));
    assert!(!node_agrees(&error(1.0301)) && !node_agrees(&error(0.9699)));
}
