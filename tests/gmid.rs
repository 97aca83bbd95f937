// ------------------------------------------------------------------------------
// gmid.rs                  gm/ID table reader, interpolation and sizer
// ------------------------------------------------------------------------------

use std::path::PathBuf;

use trillage::devices::mos::MosType;
use trillage::error::Error;
use trillage::size::device::{size, worst, Device, Request};
use trillage::size::tables::{along, Corner, Point, Tables};

const EXCERPT: [&str; 2] = ["tests/cases/gmid/nfet_tt.tsv", "tests/cases/gmid/pfet_tt.tsv"];

fn excerpt() -> Tables {
    Tables::load_files(&EXCERPT.map(PathBuf::from)).unwrap_or_else(|error| panic!("{error}"))
}

fn tt() -> Corner {
    Corner { process: "tt".to_string(), temp: 27 }
}

fn refusal(text: &str) -> String {
    let mut tables = Tables::default();
    tables.read(text, "probe.tsv", MosType::Nfet, "tt").expect_err("the table must be refused").to_string()
}

// A curve whose gm/ID peaks at VGS = 0.1 V and falls above it.
const CURVE: &str = "\
# temp_c width_um length_um vds_v vgs_v id_w gm_id gm_gds cgg_w vth_v cdd_w cdg_w
27 1 0.5 0.9 0.00 1e-12 20 50 1e-15 0.5 1e-16 2e-16
27 1 0.5 0.9 0.10 1e-11 25 60 1e-15 0.5 1e-16 2e-16
27 1 0.5 0.9 0.20 1e-9  20 70 2e-15 0.5 1e-16 2e-16
27 1 0.5 0.9 0.30 1e-7  10 80 3e-15 0.5 1e-16 2e-16
27 1 1.0 0.9 0.00 5e-13 20 90 2e-15 0.5 1e-16 2e-16
27 1 1.0 0.9 0.10 5e-12 25 100 2e-15 0.5 1e-16 2e-16
27 1 1.0 0.9 0.20 5e-10 20 110 4e-15 0.5 1e-16 2e-16
27 1 1.0 0.9 0.30 5e-8  10 120 6e-15 0.5 1e-16 2e-16
";

fn curve_tables() -> Tables {
    let mut tables = Tables::default();
    tables.read(CURVE, "curve.tsv", MosType::Nfet, "tt").expect("a legal table");
    tables
}

// ==== Reader ==================================================================

#[test]
fn excerpt_is_read() {
    let tables = excerpt();
    for mos in [MosType::Nfet, MosType::Pfet] {
        assert_eq!(tables.corners(mos), [tt()]);
        assert_eq!(tables.lengths(mos, &tt()), [150, 500, 1000]);
        assert_eq!(tables.widths(mos, &tt()), [1000]);
    }
}

#[test]
fn missing_file_is_refused() {
    let error = Tables::load_files(&[PathBuf::from("tests/cases/gmid/nfet_nokit.tsv")]).expect_err("no file");
    assert!(error.to_string().contains("tests/cases/gmid/nfet_nokit.tsv"), "{error}");
    let error = Tables::load(&PathBuf::from("tests/cases/gmid")).expect_err("the ss tables are not in the excerpt");
    assert!(error.to_string().contains("nfet_ss.tsv"), "{error}");
}

#[test]
fn truncated_row_is_refused() {
    let error = refusal("# header\n27 1 0.5 0.9 0.0 1e-12 20 50 1e-15 0.5 1e-16\n");
    assert!(error.contains("probe.tsv, line 2") && error.contains("11 fields where 12"), "{error}");
}

#[test]
fn garbled_number_is_refused() {
    let error = refusal("27 1 0.5 0.9 0.0 1e-12 2O 50 1e-15 0.5 1e-16 2e-16\n");
    assert!(error.contains("line 1") && error.contains("gm_id \"2O\""), "{error}");
    let error = refusal("27 1 0.5 0.9 0.0 nan 20 50 1e-15 0.5 1e-16 2e-16\n");
    assert!(error.contains("id_w \"nan\""), "{error}");
}

#[test]
fn vgs_out_of_order_is_refused() {
    let text = CURVE.replacen("27 1 0.5 0.9 0.20", "27 1 0.5 0.9 0.05", 1);
    let error = refusal(&text);
    assert!(error.contains("line 4") && error.contains("VGS of 0.05 V does not follow 0.1 V"), "{error}");
}

#[test]
fn repeated_curve_and_empty_table_are_refused() {
    let error = refusal(&format!("{CURVE}27 1 0.5 0.9 0.40 1e-6 5 90 4e-15 0.5 1e-16 2e-16\n"));
    assert!(error.contains("line 10") && error.contains("given before"), "{error}");
    assert!(refusal("# nothing\n").contains("holds no curve"));
}

// ==== Interpolation ===========================================================

#[test]
fn table_point_is_returned_at_its_gm_id() {
    let tables = curve_tables();
    let point = tables.at(MosType::Nfet, &tt(), 1000, 500, 900, 20.0).expect("a point");
    assert_eq!(point, Point { vgs: 0.2, id_w: 1e-9, gm_id: 20.0, gm_gds: 70.0, cgg_w: 2e-15, vth: 0.5, cdd_w: 1e-16, cdg_w: 2e-16 });
}

#[test]
fn values_between_points_lie_between_their_neighbours() {
    let tables = curve_tables();
    let point = tables.at(MosType::Nfet, &tt(), 1000, 500, 900, 15.0).expect("a point");
    assert!((point.vgs - 0.25).abs() < 1e-12, "{point:?}");
    assert!(point.id_w > 1e-9 && point.id_w < 1e-7 && point.gm_gds > 70.0 && point.gm_gds < 80.0);

    // Between the lengths: ID/W in 1/L, the rest in L
    let middle = tables.at(MosType::Nfet, &tt(), 1000, 750, 900, 20.0).expect("a point");
    assert!(middle.id_w < 1e-9 && middle.id_w > 5e-10, "{middle:?}");
    assert!((middle.id_w - (5e-10 + (1e-9 - 5e-10) * (1.0 / 750.0 - 1.0 / 1000.0) / (1.0 / 500.0 - 1.0 / 1000.0))).abs() < 1e-20);
    assert!((middle.gm_gds - 90.0).abs() < 1e-9 && (middle.cgg_w - 3e-15).abs() < 1e-27);
}

#[test]
fn branch_below_the_peak_is_not_taken() {
    let curve = [
        Point { vgs: 0.0, id_w: 1e-12, gm_id: 20.0, gm_gds: 1.0, cgg_w: 1e-15, vth: 0.5, cdd_w: 1e-16, cdg_w: 2e-16 },
        Point { vgs: 0.1, id_w: 1e-11, gm_id: 25.0, gm_gds: 1.0, cgg_w: 1e-15, vth: 0.5, cdd_w: 1e-16, cdg_w: 2e-16 },
        Point { vgs: 0.2, id_w: 1e-9, gm_id: 20.0, gm_gds: 1.0, cgg_w: 1e-15, vth: 0.5, cdd_w: 1e-16, cdg_w: 2e-16 },
    ];
    assert_eq!(along(&curve, 20.0).expect("a point").vgs, 0.2);
    assert!(along(&curve, 26.0).is_none());
}

#[test]
fn gm_id_and_length_outside_the_tables_are_refused() {
    let tables = curve_tables();
    for inside in [25.0, 10.0] {
        assert!(tables.at(MosType::Nfet, &tt(), 1000, 500, 900, inside).is_ok(), "{inside} /V");
    }
    for outside in [25.01, 9.99] {
        assert!(tables.at(MosType::Nfet, &tt(), 1000, 500, 900, outside).is_err(), "{outside} /V");
    }
    for length in [500, 1000] {
        assert!(tables.at(MosType::Nfet, &tt(), 1000, length, 900, 20.0).is_ok(), "{length} nm");
    }
    let high = tables.at(MosType::Nfet, &tt(), 1000, 500, 900, 26.0).expect_err("above the peak").to_string();
    assert!(high.contains("gm/ID of 26 /V is outside the tables") && high.contains("from 10.000 to 25.000 /V"), "{high}");
    let low = tables.at(MosType::Nfet, &tt(), 1000, 500, 900, 9.0).expect_err("below the top VGS").to_string();
    assert!(low.contains("gm/ID of 9 /V is outside the tables"), "{low}");
    for length in [495, 1005] {
        let error = tables.at(MosType::Nfet, &tt(), 1000, length, 900, 20.0).expect_err("outside").to_string();
        assert!(error.contains("is outside the tables, which hold 0.5 to 1 um"), "{error}");
    }
}

// ==== Sizer ===================================================================

#[test]
fn sizer_turns_current_density_into_fingers() {
    let tables = excerpt();
    let request = Request { mos: MosType::Nfet, gm_id: 15.0, length: 500, current: 10e-6, vds: 900 };
    let device = size(&tables, &request, &tt()).unwrap_or_else(|error| panic!("{error}"));
    let density = tables.at(MosType::Nfet, &tt(), 1000, 500, 900, 15.0).expect("a point").id_w;
    let width = 10e-6 / density * 1000.0;
    assert_eq!(device.fingers as f64, (width / 2000.0).ceil().max(1.0));
    let drawn = device.width as f64 * device.fingers as f64;
    assert!((drawn - width).abs() <= 5.0 * device.fingers as f64, "{drawn} nm against {width} nm");
    assert!((device.gm - 150e-6).abs() < 1e-12);
    let point = tables.at_width(MosType::Nfet, &tt(), device.width, 500, 900, 15.0).expect("a point");
    assert!((device.vdsat - (point.vgs - point.vth).max(4.0 * 0.025_865)).abs() < 1e-5, "{device:?}");
}

#[test]
fn finger_under_the_least_width_is_refused() {
    let tables = excerpt();
    let request = Request { mos: MosType::Nfet, gm_id: 15.0, length: 150, current: 1e-9, vds: 900 };
    let error = size(&tables, &request, &tt()).expect_err("a tiny device");
    assert!(matches!(error, Error::Rule { rule: "difftap.2", .. }), "{error}");

    // Just inside and just outside 0.42 um, with the 1 um curve's density
    let density = tables.at(MosType::Nfet, &tt(), 1000, 150, 900, 15.0).expect("a point").id_w;
    let inside = Request { current: density * 0.421, ..request.clone() };
    assert_eq!(size(&tables, &inside, &tt()).expect("a drawn finger").width, 425);
    let outside = Request { current: density * 0.414, ..request };
    let error = size(&tables, &outside, &tt()).expect_err("a finger under 0.42 um");
    assert!(matches!(error, Error::Rule { rule: "difftap.2", value: 415, .. }), "{error}");
}

fn device(process: &str, fingers: u32, vdsat: f64) -> Device {
    Device {
        corner: Corner { process: process.to_string(), temp: 27 },
        width: 1000,
        fingers,
        vgs: 0.6,
        vdsat,
        gm: 1e-4,
        gds: 1e-6,
        cgg: 1e-15,
        ft: 1e9,
        below_tables: false,
    }
}

#[test]
fn most_fingers_and_least_margin_are_found_first_and_last() {
    let most = [device("ss", 5, 0.1), device("tt", 2, 0.1), device("ff", 3, 0.1)];
    let least = [device("ss", 2, 0.3), device("tt", 2, 0.1), device("ff", 2, 0.2)];
    for order in [[0, 1, 2], [1, 0, 2], [1, 2, 0]] {
        let found = worst(&order.map(|k| most[k].clone()), 900).expect("devices");
        assert_eq!((found.fingers.0, found.fingers.1.process.as_str()), (5, "ss"));
        let found = worst(&order.map(|k| least[k].clone()), 900).expect("devices");
        assert_eq!(found.margin.1.process, "ss");
        assert!((found.margin.0 - 0.6).abs() < 1e-12);
    }
    assert!(worst(&[], 900).is_none());
}

// ==== Lookup by current density ===============================================

// Two curves of one length at both swept widths and drain voltages, with
// ID/W falling again at the lowest VGS, as a leakage floor would.
const DENSITY: &str = "\
# temp_c width_um length_um vds_v vgs_v id_w gm_id gm_gds cgg_w vth_v cdd_w cdg_w
27 1 0.5 0.2 0.00 2e-12 20 40 1e-15 0.5 1e-16 2e-16
27 1 0.5 0.2 0.10 1e-12 25 40 1e-15 0.5 1e-16 2e-16
27 1 0.5 0.2 0.20 1e-10 22 40 2e-15 0.5 1e-16 2e-16
27 1 0.5 0.2 0.30 1e-8  12 40 3e-15 0.5 1e-16 2e-16
27 1 0.5 0.9 0.00 2e-12 20 80 1e-15 0.5 1e-16 2e-16
27 1 0.5 0.9 0.10 1e-12 25 80 1e-15 0.5 1e-16 2e-16
27 1 0.5 0.9 0.20 1e-10 22 80 2e-15 0.5 1e-16 2e-16
27 1 0.5 0.9 0.30 1e-8  12 80 3e-15 0.5 1e-16 2e-16
27 2 0.5 0.2 0.00 2e-12 20 60 1e-15 0.6 1e-16 2e-16
27 2 0.5 0.2 0.10 1e-12 25 60 1e-15 0.6 1e-16 2e-16
27 2 0.5 0.2 0.20 1e-10 22 60 2e-15 0.6 1e-16 2e-16
27 2 0.5 0.2 0.30 1e-8  12 60 3e-15 0.6 1e-16 2e-16
27 2 0.5 0.9 0.00 2e-12 20 100 1e-15 0.6 1e-16 2e-16
27 2 0.5 0.9 0.10 1e-12 25 100 1e-15 0.6 1e-16 2e-16
27 2 0.5 0.9 0.20 1e-10 22 100 2e-15 0.6 1e-16 2e-16
27 2 0.5 0.9 0.30 1e-8  12 100 3e-15 0.6 1e-16 2e-16
";

fn density_tables() -> Tables {
    let mut tables = Tables::default();
    tables.read(DENSITY, "density.tsv", MosType::Nfet, "tt").expect("a legal table");
    tables
}

#[test]
fn density_is_found_in_its_logarithm_between_points() {
    let tables = density_tables();
    let at = |width, vds, id_w| tables.at_density(MosType::Nfet, &tt(), width, 500, vds, id_w);

    let point = at(1000, 0.9, 1e-9).expect("between 0.2 and 0.3 V");
    assert!((point.vgs - 0.25).abs() < 1e-9, "halfway in the logarithm is halfway in VGS: {}", point.vgs);
    assert!((point.gm_id - 17.0).abs() < 1e-9 && (point.gm_gds - 80.0).abs() < 1e-9);

    let exact = at(1000, 0.9, 1e-10).expect("a table point");
    assert!((exact.vgs - 0.2).abs() < 1e-12 && (exact.gm_id - 22.0).abs() < 1e-12);
}

#[test]
fn density_blends_width_and_drain_voltage_and_holds_outside_them() {
    let tables = density_tables();
    let at = |width, vds| tables.at_density(MosType::Nfet, &tt(), width, 500, vds, 1e-9).expect("inside");
    assert!((at(1500, 0.9).gm_gds - 90.0).abs() < 1e-9);
    assert!((at(1500, 0.9).vth - 0.55).abs() < 1e-12);
    assert!((at(1000, 0.55).gm_gds - 60.0).abs() < 1e-9);
    assert!((at(2000, 0.55).gm_gds - 80.0).abs() < 1e-9);
    assert_eq!(at(500, 0.9), at(1000, 0.9), "under the narrowest curve the narrowest stands");
    assert_eq!(at(3000, 1.5), at(2000, 0.9), "beyond the widest and highest the edge stands");
    assert_eq!(at(1000, 0.1), at(1000, 0.2));
}

#[test]
fn density_outside_the_rising_curve_is_refused() {
    let tables = density_tables();
    let at = |id_w| tables.at_density(MosType::Nfet, &tt(), 1000, 500, 0.9, id_w);
    assert!(at(1.0001e-8).is_err(), "just above the top of the curve");
    assert!(at(0.9999e-8).is_ok(), "just under the top of the curve");
    assert!(at(1.0001e-12).is_ok(), "just above the point where ID/W turns");
    assert!(at(0.9999e-12).is_err(), "under the point where ID/W turns");
    assert!(tables.at_density(MosType::Nfet, &tt(), 1000, 750, 0.9, 1e-9).is_err(), "no curve at that length");
    assert!(tables.at_density(MosType::Pfet, &tt(), 1000, 500, 0.9, 1e-9).is_err(), "no PMOS curves");
}

#[test]
fn density_at_a_gate_voltage_is_read_from_the_high_drain_curve() {
    let tables = density_tables();
    let density = tables.density_at_vgs(MosType::Nfet, &tt(), 1000, 500, 0.25).expect("inside");
    assert!((density / 1e-9 - 1.0).abs() < 1e-9, "{density}");
    assert!(tables.density_at_vgs(MosType::Nfet, &tt(), 1000, 500, 0.31).is_err());
    assert!(tables.density_at_vgs(MosType::Nfet, &tt(), 1000, 500, 0.0).is_err());
}

// ==== Lookup by gate voltage ==================================================

#[test]
fn gate_voltage_is_found_between_points_with_the_density_in_its_logarithm() {
    let tables = density_tables();
    let at = |width, vds, vgs| tables.at_vgs(MosType::Nfet, &tt(), width, 500, vds, vgs);

    let point = at(1000, 0.9, 0.25).expect("between 0.2 and 0.3 V");
    assert!((point.id_w / 1e-9 - 1.0).abs() < 1e-9, "halfway in VGS is halfway in the logarithm: {}", point.id_w);
    assert!((point.gm_id - 17.0).abs() < 1e-9);
    let exact = at(1000, 0.9, 0.2).expect("a table point");
    assert!((exact.id_w / 1e-10 - 1.0).abs() < 1e-9 && (exact.gm_id - 22.0).abs() < 1e-12);

    assert!((at(1500, 0.9, 0.25).expect("inside").gm_gds - 90.0).abs() < 1e-9, "widths blend");
    assert!((at(1000, 0.55, 0.25).expect("inside").gm_gds - 60.0).abs() < 1e-9, "drain voltages blend");
    assert_eq!(at(500, 0.1, 0.25).expect("edge"), at(1000, 0.2, 0.25).expect("edge"), "outside them the edge stands");
}

#[test]
fn gate_voltage_outside_the_curve_is_refused() {
    let tables = density_tables();
    let at = |vgs| tables.at_vgs(MosType::Nfet, &tt(), 1000, 500, 0.9, vgs);
    assert!(at(0.3001).is_err(), "just above the top of the curve");
    assert!(at(0.2999).is_ok(), "just under the top of the curve");
    assert!(at(0.0).is_err(), "at the foot of the curve, with no point below");
    assert!(at(0.0001).is_ok(), "just above the foot");
    let error = at(0.31).expect_err("outside").to_string();
    assert!(error.contains("0.310 V is outside the nfet curve"), "{error}");
    assert!(tables.at_vgs(MosType::Pfet, &tt(), 1000, 500, 0.9, 0.25).is_err(), "no PMOS curves");
}

// ==== Strong inversion between the drain voltages =============================

// One curve at each drain voltage, with VTH at 0.3 V so that the points at
// 0.60 V and above carry more than 0.2 V of overdrive. On the 0.2 V curve
// they sit in triode and need far more VGS for their current.
const STRONG: &str = "\
# temp_c width_um length_um vds_v vgs_v id_w gm_id gm_gds cgg_w vth_v cdd_w cdg_w
27 1 0.5 0.2 0.40 1e-7  12 10 1e-15 0.3 5e-16 2e-16
27 1 0.5 0.2 0.50 1e-6  10 10 1e-15 0.3 5e-16 2e-16
27 1 0.5 0.2 0.60 2e-6   5 10 1e-15 0.3 5e-16 2e-16
27 1 0.5 0.2 0.80 3e-6   2 10 1e-15 0.3 5e-16 2e-16
27 1 0.5 0.9 0.40 2e-7  12 50 1e-15 0.3 1e-16 2e-16
27 1 0.5 0.9 0.50 2e-6  10 50 1e-15 0.3 1e-16 2e-16
27 1 0.5 0.9 0.60 4e-6   6 50 1e-15 0.3 1e-16 2e-16
27 1 0.5 0.9 0.80 8e-6   4 40 1e-15 0.3 1e-16 2e-16
";

#[test]
fn strong_inversion_between_the_drain_voltages_is_read_on_the_high_curve() {
    let mut tables = Tables::default();
    tables.read(STRONG, "strong.tsv", MosType::Nfet, "tt").expect("a legal table");

    // At 0.6 V of VGS the overdrive is 0.3 V: the 0.9 V point less
    // (0.9 - 0.55) / 50 of output conductance, 7 mV. At that gate voltage
    // gm/gds lies halfway between the curves' 10 and 50.
    let point = tables.at_density(MosType::Nfet, &tt(), 1000, 500, 0.55, 4e-6).expect("inside");
    assert!((point.vgs - 0.607).abs() < 1e-9, "{}", point.vgs);
    assert!((point.gm_gds - 50.0).abs() < 1e-9, "past the lower curve's densities the higher stands: {}", point.gm_gds);
    let point = tables.at_vgs(MosType::Nfet, &tt(), 1000, 500, 0.55, 0.6).expect("inside");
    assert!((point.id_w - 4e-6 * (1.0 - 0.35 * 6.0 / 50.0)).abs() < 1e-15, "{}", point.id_w);
    assert!((point.gm_gds - 30.0).abs() < 1e-9, "gm/gds still blends to see the knee: {}", point.gm_gds);
    assert!((point.cdd_w - 3e-16).abs() < 1e-28, "and so does Cdd: {}", point.cdd_w);

    // At 0.5 V the overdrive is 0.2 V, not more, and the curves blend.
    let point = tables.at_vgs(MosType::Nfet, &tt(), 1000, 500, 0.55, 0.5).expect("inside");
    assert!((point.id_w.ln() - (0.5 * 1e-6_f64.ln() + 0.5 * 2e-6_f64.ln())).abs() < 1e-9, "{}", point.id_w);
    assert!((point.cdd_w - 3e-16).abs() < 1e-28, "the intrinsic drain capacitance blends too: {}", point.cdd_w);
}
