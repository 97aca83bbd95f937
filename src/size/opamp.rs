// ------------------------------------------------------------------------------
// size/opamp.rs            Column amplifier sized and predicted per corner
// ------------------------------------------------------------------------------
//
// A design is the inversion level and length of each device group, the
// currents in whole units, the Miller capacitor and the place of the nulling
// zero. It is sized once at tt, 27 C. At every corner the beta multiplier's
// current follows T/R, each mirror draws what its diode's gate voltage gives
// at its own drain voltage, and every other device is looked up at the
// current that it carries.

use crate::devices::mos::MosType;
use crate::error::{Error, Result};
use crate::size::corners::{bias_scale, mim, mim_side, resistance, resistor_length, Level, OpampCorner};
use crate::size::device::{size, thermal_voltage, Request};
use crate::size::tables::{Corner, Point, Tables, HIGH_VDS, NARROW_CURVE};
use crate::size::topology::{Role, ROLES};

// ==== Fixed choices ===========================================================

/// Input levels of the loop and supply benches, in V (case C2).
pub const INPUT_LEVELS: [f64; 3] = [0.8, 0.9, 1.2];
/// The bench load, in F.
pub const LOAD: f64 = 2e-12;
/// Every device capacitance on a node is taken 20 % larger.
pub const EXTRA_CAPACITANCE: f64 = 1.2;
/// The corner at which Rz places the zero.
pub const ZERO_CORNER: &str = "ss_hot_rclo";

/// Beta multiplier: K, and the NMOS diode's inversion level and length.
pub const BETA_RATIO:  u32 = 8;
pub const BETA_GM_ID:  f64 = 22.0;
pub const BETA_LENGTH: i64 = 1000;

/// Width of the kit's res_xhigh_po body less its edge loss, in um.
const RESISTOR_WIDTH_EFFECTIVE: f64 = 0.634;

/// Start-up: the injector, and the pull-up's three devices in series. The
/// release is a quarter of a sink unit, at least one finger.
pub const STARTUP_NFET:   (i64, i64) = (1000, 500);
pub const STARTUP_PFET:   (i64, i64) = (420, 4000);
pub const STARTUP_STACK:  f64 = 3.0;
pub const RELEASE_SHARE:  f64 = 0.25;

/// Every saturation margin is taken this much smaller: the largest node
/// error of the second sources, rounded up to 5 mV. Node fa sat 22 mV above
/// its prediction in the first sizing (finding R23), and the mended model
/// kept every node of one sizing within 10.2 mV at nine corners. The sizing
/// test fails when the committed record's largest error exceeds it.
pub const NODE_GUARD: f64 = 0.015;

/// The kit's threshold mismatch per device, in V um (models_global).
pub const MISMATCH_NFET: f64 = 3.356e-3;
pub const MISMATCH_PFET: f64 = 5.856e-3;

/// Body effect in closed form. Gamma is fitted to make gmid-body at tt: the
/// NMOS shift read 16.4 mV at 0.07 V and 66.0 mV at 0.3 V, and the PMOS
/// 64.5 mV at 0.28 V. The kit's k1 of 0.54 put the NMOS shift 4 mV too
/// high across RB, which held the beta multiplier's current 4 % low.
const GAMMA_NFET:   f64 = 0.43;
const GAMMA_PFET:   f64 = 0.445;
const SURFACE_PHI:  f64 = 0.8;

// ==== Design ==================================================================

/// The device groups whose inversion level and length the search sets.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Group {
    /// M1, M2.
    Pair,
    /// M3, M4, M12, the beta multiplier's mirror and the PMOS bias units,
    /// all on VBP.
    Source,
    /// M0 and the NMOS bias units, all on VBN.
    Sink,
    /// M5, M6.
    CascodeP,
    /// M7, M8.
    CascodeN,
    /// M9, M10.
    Mirror,
    /// M11.
    Second,
}

pub const GROUPS: [Group; 7] =
    [Group::Pair, Group::Source, Group::Sink, Group::CascodeP, Group::CascodeN, Group::Mirror, Group::Second];

impl Group {
    pub fn index(&self) -> usize {
        GROUPS.iter().position(|group| group == self).expect("listed")
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    /// The unit current at tt, 27 C, in A, which the beta multiplier
    /// carries times the bias fraction.
    pub unit_current:  f64,
    /// M0 in units, even.
    pub tail_units:    u32,
    /// Units in each cascode branch, so that M3 carries half the tail and these.
    pub cascode_units: u32,
    /// M12 in units.
    pub load_units:    u32,
    pub gm_id:         [f64; 7],
    /// In nm, swept lengths of the tables.
    pub length:        [i64; 7],
    /// Cc at tt, in F.
    pub miller:        f64,
    /// The zero over the second pole at the zero corner.
    pub zero_ratio:    f64,
    /// |VDS| of M3 and M9 above their saturation voltage at tt, in V.
    pub headroom:      f64,
    /// The beta multiplier's current over the unit, 1 or 0.5. At 0.5 its
    /// PMOS mirror on VBP is half the fingers of a unit, which needs a unit
    /// of even fingers. The bias branches carry a whole unit each.
    pub bias_fraction: f64,
}

// ==== Sized devices ===========================================================

#[derive(Debug, Clone, PartialEq)]
pub struct Sized {
    pub role:   &'static Role,
    /// Finger width and length in nm.
    pub width:  i64,
    pub length: i64,
    pub m:      u32,
    /// The inversion level asked, where the device was sized by one.
    pub gm_id:  Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Amplifier {
    pub design:   Design,
    pub devices:  Vec<Sized>,
    /// Drawn lengths of RB and RZ, side of CC, in nm.
    pub rb:       i64,
    pub rz:       i64,
    pub cc_side:  i64,
    /// The factor on every device capacitance: EXTRA_CAPACITANCE for the
    /// targets, 1 for the schematic that the second sources simulate.
    pub extra:    f64,
}

impl Amplifier {
    pub fn device(&self, name: &str) -> &Sized {
        self.devices.iter().find(|device| device.role.name == name).expect("every role is sized")
    }

    pub fn rb_ohms(&self) -> f64 {
        resistance(self.rb, Level::Typical, 27)
    }

    pub fn rz_ohms(&self) -> f64 {
        resistance(self.rz, Level::Typical, 27)
    }

    pub fn miller(&self) -> f64 {
        mim(self.cc_side, Level::Typical)
    }

    /// Drawn gate area of every device, in um2.
    pub fn gate_area(&self) -> f64 {
        self.devices.iter().map(|device| (device.width * device.length) as f64 * 1e-6 * device.m as f64).sum()
    }
}

fn typical_devices() -> Corner {
    Corner { process: "tt".to_string(), temp: 27 }
}

/// Width and fingers of a device sized by gm/ID at tt. A finger narrower
/// than the tables' narrowest is refused, since the tables cannot predict
/// it and a mirror of narrow and wide fingers does not keep its ratio.
fn by_gm_id(tables: &Tables, mos: MosType, gm_id: f64, length: i64, current: f64) -> Result<(i64, u32)> {
    let device = size(tables, &Request { mos, gm_id, length, current, vds: HIGH_VDS }, &typical_devices())?;
    if device.width < NARROW_CURVE {
        return Err(Error::Parameter(format!(
            "a {} finger of {} nm at gm/ID {gm_id} is narrower than the tables' {NARROW_CURVE} nm",
            mos.short_name(),
            device.width
        )));
    }
    Ok((device.width, device.fingers))
}

/// Width, length, fingers and branch units of a diode that holds a gate
/// voltage. No finger is narrower than the tables' narrowest, as for every
/// other device: the first sizing's 0.425 um MB10 sat 22 to 91 mV off its
/// prediction. A diode of one unit that a finger of that width at 4 um
/// overdrives takes a branch of more units.
fn by_vgs(tables: &Tables, mos: MosType, vgs: f64, unit: f64) -> Result<(i64, i64, u32, u32)> {
    for units in 1..=BRANCH_UNITS {
        let current = unit * units as f64;
        for length in [500, 1000, 2000, 4000] {
            let density = tables.density_at_vgs(mos, &typical_devices(), NARROW_CURVE, length, vgs)?;
            let total = current / density * 1000.0;
            let fingers = (total / 2000.0).ceil().max(1.0);
            let width = crate::tech::grid_up((total / fingers).round() as i64);
            if width >= NARROW_CURVE {
                return Ok((width, length, fingers as u32, units));
            }
        }
    }
    Err(Error::Parameter(format!(
        "no {} diode of L up to 4 um holds {vgs:.3} V at up to {BRANCH_UNITS} units of {unit:e} A",
        mos.short_name()
    )))
}

/// The most units that a cascode bias branch may carry.
const BRANCH_UNITS: u32 = 4;

// ==== Sizing ==================================================================

pub fn size_amplifier(tables: &Tables, design: &Design, corners: &[OpampCorner]) -> Result<Amplifier> {
    if design.tail_units % 2 != 0 || design.tail_units == 0 || design.cascode_units == 0 || design.load_units == 0 {
        return Err(Error::Parameter("the tail needs an even, and every branch a whole, number of units".into()));
    }

    // With the whole tail on one side, as under a large step or before the
    // loop closes, a source that carries less than the tail empties its
    // cascode branch. The follower then holds a second operating point with
    // both folding nodes low and the output at VDD, which a 40-sample Monte
    // Carlo of the first sizing found at one sample.
    if design.cascode_units <= design.tail_units / 2 {
        return Err(Error::Parameter(format!(
            "M3 and M4 carry {} units, not more than the tail's {}",
            design.tail_units / 2 + design.cascode_units,
            design.tail_units
        )));
    }
    let unit = design.unit_current;
    let fraction = design.bias_fraction;
    if !(fraction == 1.0 || fraction == 0.5) {
        return Err(Error::Parameter(format!("a bias fraction of {fraction} is neither 1 nor 0.5")));
    }
    let group = |group: Group| (design.gm_id[group.index()], design.length[group.index()]);
    let tail = design.tail_units as f64;
    let cascode = design.cascode_units as f64;
    let load = design.load_units as f64;
    let source_units = tail / 2.0 + cascode;

    let (source_gm_id, source_length) = group(Group::Source);
    let (source_width, source_fingers) = by_gm_id(tables, MosType::Pfet, source_gm_id, source_length, unit)?;
    let (sink_gm_id, sink_length) = group(Group::Sink);
    let (sink_width, sink_fingers) = by_gm_id(tables, MosType::Nfet, sink_gm_id, sink_length, unit)?;
    let (beta_width, beta_fingers) = by_gm_id(tables, MosType::Nfet, BETA_GM_ID, BETA_LENGTH, unit * fraction)?;
    if fraction == 0.5 && source_fingers % 2 != 0 {
        return Err(Error::Parameter(format!(
            "a beta multiplier at half a unit needs a PMOS unit of even fingers, not {source_fingers}"
        )));
    }

    let mut devices = Vec::new();
    let mut push = |name: &str, width: i64, length: i64, m: u32, gm_id: Option<f64>| {
        let role = ROLES.iter().find(|role| role.name == name).expect("a role of the topology");
        devices.push(Sized { role, width, length, m, gm_id });
    };
    let own = |name: &str, group_of: Group, current_units: f64| -> Result<(i64, i64, u32)> {
        let (gm_id, length) = group(group_of);
        let mos = ROLES.iter().find(|role| role.name == name).expect("a role").mos;
        let (width, fingers) = by_gm_id(tables, mos, gm_id, length, current_units * unit)?;
        Ok((width, length, fingers))
    };

    let pair = own("M1", Group::Pair, tail / 2.0)?;
    let cascode_p = own("M5", Group::CascodeP, cascode)?;
    let cascode_n = own("M7", Group::CascodeN, cascode)?;
    let mirror = own("M9", Group::Mirror, cascode)?;
    let second = own("M11", Group::Second, load)?;

    let source_m = |units: f64| (units * source_fingers as f64).round() as u32;
    let sink_m = |units: f64| (units * sink_fingers as f64).round() as u32;
    let gm = |g: Group| Some(design.gm_id[g.index()]);

    push("M0", sink_width, sink_length, sink_m(tail), gm(Group::Sink));
    push("M1", pair.0, pair.1, pair.2, gm(Group::Pair));
    push("M2", pair.0, pair.1, pair.2, gm(Group::Pair));
    push("M3", source_width, source_length, source_m(source_units), gm(Group::Source));
    push("M4", source_width, source_length, source_m(source_units), gm(Group::Source));
    push("M5", cascode_p.0, cascode_p.1, cascode_p.2, gm(Group::CascodeP));
    push("M6", cascode_p.0, cascode_p.1, cascode_p.2, gm(Group::CascodeP));
    push("M7", cascode_n.0, cascode_n.1, cascode_n.2, gm(Group::CascodeN));
    push("M8", cascode_n.0, cascode_n.1, cascode_n.2, gm(Group::CascodeN));
    push("M9", mirror.0, mirror.1, mirror.2, gm(Group::Mirror));
    push("M10", mirror.0, mirror.1, mirror.2, gm(Group::Mirror));
    push("M11", second.0, second.1, second.2, gm(Group::Second));
    push("M12", source_width, source_length, source_m(load), gm(Group::Source));
    push("MB1", beta_width, BETA_LENGTH, beta_fingers, Some(BETA_GM_ID));
    push("MB2", beta_width, BETA_LENGTH, beta_fingers * BETA_RATIO, None);
    // Cascode gate diodes: M3 and M9 keep the headroom above saturation at tt.
    let tt = typical_devices();
    let point = |mos: MosType, width: i64, length: i64, fingers: u32, current: f64, vds: f64| {
        tables.at_density(mos, &tt, width, length, vds, current / (width as f64 / 1000.0 * fingers as f64))
    };
    let saturation = |point: &Point| saturation_voltage(point.gm_id, 27);
    let p3 = point(MosType::Pfet, source_width, source_length, source_fingers, unit, 0.9)?;
    let p5 = point(MosType::Pfet, cascode_p.0, cascode_p.1, cascode_p.2, cascode * unit, 0.9)?;
    let drop3 = saturation(&p3) + design.headroom;
    let vsg_mb8 = p5.vgs + body_shift(MosType::Pfet, drop3) + drop3;
    let n9 = point(MosType::Nfet, mirror.0, mirror.1, mirror.2, cascode * unit, 0.9)?;
    let n7 = point(MosType::Nfet, cascode_n.0, cascode_n.1, cascode_n.2, cascode * unit, 0.9)?;
    let drop9 = saturation(&n9) + design.headroom;
    let vgs_mb10 = n7.vgs + body_shift(MosType::Nfet, drop9) + drop9;
    let mb8 = by_vgs(tables, MosType::Pfet, vsg_mb8, unit)?;
    let mb10 = by_vgs(tables, MosType::Nfet, vgs_mb10, unit)?;
    push("MB8", mb8.0, mb8.1, mb8.2, None);
    push("MB10", mb10.0, mb10.1, mb10.2, None);

    // Bias branches, the cascode ones at their diodes' units
    push("MB6", sink_width, sink_length, sink_m(1.0), gm(Group::Sink));
    push("MB7", sink_width, sink_length, sink_m(mb8.3 as f64), gm(Group::Sink));
    push("MB5", source_width, source_length, source_m(1.0), gm(Group::Source));
    push("MB9", source_width, source_length, source_m(mb10.3 as f64), gm(Group::Source));
    for name in ["MB3", "MB4"] {
        push(name, source_width, source_length, source_m(fraction), gm(Group::Source));
    }

    push("MS1", STARTUP_NFET.0, STARTUP_NFET.1, 1, None);
    push("MS2", sink_width, sink_length, sink_m(RELEASE_SHARE).max(1), None);
    for name in ["MS3", "MS4", "MS5"] {
        push(name, STARTUP_PFET.0, STARTUP_PFET.1, 1, None);
    }

    devices.sort_by_key(|device| ROLES.iter().position(|role| role.name == device.role.name));
    let cc_side = mim_side(design.miller);
    let mut amplifier = Amplifier { design: design.clone(), devices, rb: 1000, rz: 1000, cc_side, extra: EXTRA_CAPACITANCE };

    // Beta multiplier resistor from its balancing drop at tt
    let drop = beta_drop(tables, &amplifier, &tt, 1.8, unit * fraction)?;
    if drop <= 0.0 {
        return Err(Error::Parameter("the beta multiplier's devices leave no drop across RB".to_string()));
    }
    amplifier.rb = resistor_length(drop / (unit * fraction));

    // Nulling resistor from the zero corner
    let corner = corners
        .iter()
        .find(|corner| corner.name == ZERO_CORNER)
        .ok_or_else(|| Error::Parameter(format!("the corners hold no {ZERO_CORNER}")))?;
    let bias = beta_current(tables, &amplifier, corner)?;
    for _ in 0..3 {
        let state = operate(tables, &amplifier, corner, 0.9, bias)?;
        let loop_model = small_signal(&amplifier, corner, &state);
        let needed = 1.0 / state.op("M11").gm + 1.0 / (design.zero_ratio * loop_model.p2 * loop_model.miller);
        let scale = resistance(amplifier.rz, corner.res, corner.temp) / amplifier.rz_ohms();
        amplifier.rz = resistor_length(needed / scale).max(1000);
    }
    Ok(amplifier)
}

fn gamma(mos: MosType) -> f64 {
    match mos {
        MosType::Nfet => GAMMA_NFET,
        MosType::Pfet => GAMMA_PFET,
    }
}

/// Rise of |VTH| with a source above the body.
pub fn body_shift(mos: MosType, source_body: f64) -> f64 {
    gamma(mos) * ((SURFACE_PHI + source_body.max(0.0)).sqrt() - SURFACE_PHI.sqrt())
}

/// The body transconductance over gm, n - 1 at a source above the body.
pub fn body_excess(mos: MosType, source_body: f64) -> f64 {
    gamma(mos) / (2.0 * (SURFACE_PHI + source_body.max(0.0)).sqrt())
}

/// The pair's source above its body, from the tail node of a state.
fn tail_source(state: &State) -> f64 {
    state.nodes.iter().find(|(name, _)| *name == "tail").map_or(0.0, |(_, voltage)| *voltage)
}

/// Rise of gm/ID with a source above the body: the slope factor n falls as
/// the depletion under the gate widens. The tables hold the source on the
/// body, and the pair, whose source sits 0.3 V up, read 4 % above them.
pub fn body_slope(mos: MosType, source_body: f64) -> f64 {
    (1.0 + body_excess(mos, 0.0)) / (1.0 + body_excess(mos, source_body))
}

// ==== Operating point =========================================================

/// The drop across RB that balances the beta multiplier at a current: MB1's
/// gate voltage less MB2's with its body shift. MB1 is read at its own gate
/// voltage and MB2 at the drain voltage that MB4's diode leaves it.
pub fn beta_drop(tables: &Tables, amplifier: &Amplifier, corner: &Corner, vdd: f64, current: f64) -> Result<f64> {
    let at = |name: &str, mos: MosType, vds: f64| -> Result<f64> {
        let device = amplifier.device(name);
        let density = current / (device.width as f64 / 1000.0 * device.m as f64);
        tables
            .at_density(mos, corner, device.width, device.length, vds, density)
            .map(|point| point.vgs)
            .map_err(|error| Error::Parameter(format!("{name} at {corner}: {error}")))
    };
    let diode = at("MB1", MosType::Nfet, 0.9)?;
    let diode = at("MB1", MosType::Nfet, diode)?;
    let mirror = at("MB4", MosType::Pfet, 0.9)?;
    let mirror = at("MB4", MosType::Pfet, mirror)?;

    let mut drop = 0.0;
    for _ in 0..5 {
        let vds = (vdd - mirror - drop).max(0.2);
        drop = diode - at("MB2", MosType::Nfet, vds)? - body_shift(MosType::Nfet, drop);
    }
    Ok(drop)
}

/// The beta multiplier's current at a corner, where the balancing drop
/// equals the current times RB there. T/R alone, the law of weak inversion,
/// read 10 % low at the cold corners against the second sources.
pub fn beta_current(tables: &Tables, amplifier: &Amplifier, corner: &OpampCorner) -> Result<f64> {
    let devices = corner.devices();
    let resistor = resistance(amplifier.rb, corner.res, corner.temp);
    let excess = |current: f64| -> Result<f64> { Ok(beta_drop(tables, amplifier, &devices, corner.vdd, current)? - current * resistor) };

    // The balancing drop changes slowly with the current and the resistor's
    // drop in proportion, so the excess falls through one root.
    let guess = amplifier.design.unit_current * amplifier.design.bias_fraction * bias_scale(amplifier.rb, corner);
    let (mut low, mut high) = (guess / 3.0, guess * 3.0);
    if excess(low)? < 0.0 || excess(high)? > 0.0 {
        return Err(Error::Parameter(format!(
            "the beta multiplier at {} holds no current between {low:e} and {high:e} A",
            corner.name
        )));
    }
    for _ in 0..25 {
        let middle = (low * high).sqrt();
        match excess(middle)? > 0.0 {
            true => low = middle,
            false => high = middle,
        }
    }
    Ok((low * high).sqrt())
}

/// One device at one corner and input level.
#[derive(Debug, Clone, PartialEq)]
pub struct Operating {
    pub name:    &'static str,
    pub current: f64,
    /// |VGS| with the body effect.
    pub vgs:     f64,
    pub vds:     f64,
    /// 2 ID/gm, and no less than four thermal voltages.
    pub vdsat:   f64,
    pub gm:      f64,
    pub gds:     f64,
    pub gm_id:   f64,
    pub cgg:     f64,
    pub junction: f64,
    pub overlap: f64,
    /// The model's intrinsic drain capacitance, which grows near the knee.
    pub intrinsic: f64,
    /// |Cdg|, through which the drain current leads the gate voltage.
    pub drain_gate: f64,
}

impl Operating {
    pub fn margin(&self) -> f64 {
        self.vds - self.vdsat
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct State {
    pub bias:    f64,
    pub startup: f64,
    pub devices: Vec<Operating>,
    /// Node voltages in V, under the nets' names of the topology.
    pub nodes:   Vec<(&'static str, f64)>,
}

impl State {
    pub fn op(&self, name: &str) -> &Operating {
        self.devices.iter().find(|op| op.name == name).expect("every amplifier device is operated")
    }
}

/// Junction capacitance at zero bias of one finger, drain side, with the
/// kit's 0.29 um diffusion: area, outer sidewall and gate edge. Then the
/// gate overlap. Both in F for a finger width in um.
fn diffusion(mos: MosType, width: f64) -> (f64, f64) {
    let (area, side, edge, overlap) = match mos {
        MosType::Nfet => (1.35e-3, 3.674e-11, 2.382e-10, 2.449e-10),
        MosType::Pfet => (7.408e-4, 9.889e-11, 2.392e-10, 5.249e-11),
    };
    let junction = area * width * 0.29e-12 + side * (width + 0.58) * 1e-6 + edge * width * 1e-6;
    (junction, overlap * width * 1e-6)
}

/// The saturation voltage of the gm/ID method, 2 ID/gm, and no less than
/// four thermal voltages. It reads above the model's VDSAT in moderate
/// inversion, so a margin over it keeps a source clear of its knee.
pub fn saturation_voltage(gm_id: f64, temp: i64) -> f64 {
    (2.0 / gm_id).max(4.0 * thermal_voltage(temp))
}

/// The devices of the signal path and the bias at one corner and input
/// level, with the beta multiplier's current there. Every mirror takes the
/// gate voltage of its diode and draws what the tables give at its own
/// drain voltage, and the cascode branches carry what the sources leave.
pub fn operate(tables: &Tables, amplifier: &Amplifier, corner: &OpampCorner, input: f64, bias: f64) -> Result<State> {
    let vdd = corner.vdd;
    let devices_corner = corner.devices();

    let finish = |name: &'static str, point: Point, current: f64, vds: f64, source_body: f64| -> Operating {
        let device = amplifier.device(name);
        let mos = device.role.mos;
        let width = device.width as f64 / 1000.0;
        let fingers = device.m as f64;
        let (junction, overlap) = diffusion(mos, width);
        let gm_id = point.gm_id * body_slope(mos, source_body);
        let gm = gm_id * current;
        Operating {
            name,
            current,
            vgs: point.vgs + body_shift(mos, source_body),
            vds,
            vdsat: saturation_voltage(point.gm_id, corner.temp),
            gm,
            gds: point.gm_id * current / point.gm_gds,
            gm_id,
            cgg: point.cgg_w * width * fingers,
            junction: junction * fingers,
            overlap: overlap * fingers,
            intrinsic: point.cdd_w * width * fingers,
            drain_gate: point.cdg_w * width * fingers,
        }
    };
    let at = |name: &str| {
        let device = amplifier.device(name);
        (device.role.mos, device.width, device.length, device.width as f64 / 1000.0 * device.m as f64)
    };
    let by_current = |name: &'static str, current: f64, vds: f64, source_body: f64| -> Result<Operating> {
        let (mos, width, length, total) = at(name);
        if !(current > 0.0) {
            return Err(Error::Parameter(format!("{name} at {} carries no current", corner.name)));
        }
        let point = tables
            .at_density(mos, &devices_corner, width, length, vds, current / total)
            .map_err(|error| Error::Parameter(format!("{name} at {}: {error}", corner.name)))?;
        Ok(finish(name, point, current, vds, source_body))
    };
    let by_gate = |name: &'static str, vgs: f64, vds: f64| -> Result<Operating> {
        let (mos, width, length, total) = at(name);
        let point = tables
            .at_vgs(mos, &devices_corner, width, length, vds, vgs)
            .map_err(|error| Error::Parameter(format!("{name} at {}: {error}", corner.name)))?;
        Ok(finish(name, point, point.id_w * total, vds, 0.0))
    };
    let diode = |name: &'static str, current: f64| -> Result<Operating> {
        let first = by_current(name, current, 0.9, 0.0)?;
        by_current(name, current, first.vgs, 0.0)
    };

    // Node voltages, settled by repeated lookups at the last ones
    let mut fold = vdd - 0.3;
    let mut mirror = 0.5;
    let mut cascode_source = 0.2;
    let mut tail = input - 0.6;
    let mut vbn = 0.7;
    let mut vbpc = vdd - 1.2;
    let mut vbnc = 1.0;
    let mut vbp = vdd - 1.2;
    let mut x = 0.7;
    let mut ops = Vec::new();
    for _ in 0..5 {
        ops.clear();
        let mb1 = diode("MB1", bias)?;
        let mb4 = diode("MB4", bias)?;
        let source_gate = mb4.vgs;
        vbp = vdd - source_gate;
        let mb5 = by_gate("MB5", source_gate, vdd - vbn)?;
        let mb6 = diode("MB6", mb5.current)?;
        vbn = mb6.vgs;
        let mb7 = by_gate("MB7", vbn, vbpc)?;
        let mb8 = diode("MB8", mb7.current)?;
        vbpc = vdd - mb8.vgs;
        let mb9 = by_gate("MB9", source_gate, vdd - vbnc)?;
        let mb10 = diode("MB10", mb9.current)?;
        vbnc = mb10.vgs;
        let rs = bias * resistance(amplifier.rb, corner.res, corner.temp);

        let m0 = by_gate("M0", vbn, tail)?;
        let m3 = by_gate("M3", source_gate, vdd - fold)?;
        let m12 = by_gate("M12", source_gate, vdd - input)?;
        let pair = m0.current / 2.0;
        let cascode = m3.current - pair;
        let m1 = by_current("M1", pair, fold - tail, tail)?;
        let m5 = by_current("M5", cascode, fold - mirror, vdd - fold)?;
        let m9 = by_current("M9", cascode, cascode_source, 0.0)?;
        let m7 = by_current("M7", cascode, m9.vgs - cascode_source, cascode_source)?;
        let m11 = by_current("M11", m12.current, input, 0.0)?;
        x = m11.vgs;

        fold = vbpc + m5.vgs;
        mirror = m9.vgs;
        cascode_source = (vbnc - m7.vgs).max(0.0);
        tail = input - m1.vgs;

        ops.push(m0);
        ops.push(m1.clone());
        ops.push(Operating { name: "M2", ..m1 });
        ops.push(m3.clone());
        ops.push(Operating { name: "M4", ..m3 });
        ops.push(m5);
        ops.push(by_current("M6", cascode, fold - x, vdd - fold)?);
        ops.push(m7);
        ops.push(by_current("M8", cascode, x - cascode_source, cascode_source)?);
        ops.push(m9);
        ops.push(by_current("M10", cascode, cascode_source, 0.0)?);
        ops.push(m11);
        ops.push(m12);
        ops.push(mb1.clone());
        ops.push(by_current("MB2", bias, vbp - rs, rs)?);
        ops.push(by_current("MB3", bias, vdd - mb1.vgs, 0.0)?);
        ops.push(mb4);
        ops.push(mb5);
        ops.push(mb6);
        ops.push(mb7);
        ops.push(mb8);
        ops.push(mb9);
        ops.push(mb10);
    }

    // The pull-up's three devices share VBN's gate drive, and in series each
    // takes about a third of the current that one alone would carry.
    let startup = tables.density_at_vgs(MosType::Pfet, &devices_corner, NARROW_CURVE, STARTUP_PFET.1, vdd - vbn)?
        * STARTUP_PFET.0 as f64
        / 1000.0
        / STARTUP_STACK;
    let nodes = vec![
        ("fa", fold),
        ("x", x),
        ("tail", tail),
        ("ma", mirror),
        ("sa", cascode_source),
        ("VBP", vbp),
        ("VBN", vbn),
        ("VBPC", vbpc),
        ("VBNC", vbnc),
    ];
    Ok(State { bias, startup, devices: ops, nodes })
}

// ==== Small signal ============================================================

/// Poles and zero in rad/s, and the loop's gains.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct LoopModel {
    pub first_gain:  f64,
    pub second_gain: f64,
    pub miller:      f64,
    pub nulling:     f64,
    pub first_node:  f64,
    pub output_node: f64,
    pub p1:          f64,
    pub p2:          f64,
    pub p3:          f64,
    pub zero:        f64,
    pub fold:        f64,
    pub fold_mirror: f64,
    pub mirror:      f64,
    pub mirror_drain: f64,
    /// Conductances at the first-stage output and the output, M11's gm and
    /// its gate-drain capacitance, and the capacitance at the node between
    /// Rz and Cc, for the solve of the output network.
    pub first_conductance:  f64,
    pub output_conductance: f64,
    pub second_gm:          f64,
    pub bridge:             f64,
    pub middle_node:        f64,
    pub first_gm:           f64,
    /// The pair's body transconductance, its gate-source capacitance and the
    /// capacitance of the tail node, which share the input between the two
    /// halves at high frequency. The tail is none of the nodes that "Trillage
    /// architecture", section 7.2, loads with extra capacitance.
    pub first_gmb:          f64,
    pub pair_gate_source:   f64,
    pub tail_node:          f64,
    /// The drain charge's share of the pair's gate charge.
    pub pair_drain_gate:    f64,
}

pub fn small_signal(amplifier: &Amplifier, corner: &OpampCorner, state: &State) -> LoopModel {
    let op = |name: &str| state.op(name);
    let extra = amplifier.extra;
    let ro = |name: &str| 1.0 / op(name).gds;
    let drain = |name: &str| op(name).junction + op(name).overlap + op(name).intrinsic;
    let source_side = |name: &str| op(name).junction + 2.0 / 3.0 * op(name).cgg;

    let below_up = 1.0 / (op("M4").gds + op("M2").gds);
    let up = ro("M6") + below_up * (1.0 + op("M6").gm * ro("M6"));
    let down = ro("M8") + ro("M10") * (1.0 + op("M8").gm * ro("M8"));
    let first_resistance = up * down / (up + down);
    let first_gain = op("M1").gm * first_resistance;
    let second_resistance = 1.0 / (op("M11").gds + op("M12").gds);
    let second_gain = op("M11").gm * second_resistance;

    let miller = mim(amplifier.cc_side, corner.cap);
    let nulling = resistance(amplifier.rz, corner.res, corner.temp);
    let c1 = extra * (op("M11").cgg + drain("M6") + drain("M8"));
    let c1 = c1 + extra * RESISTOR_WIDTH_EFFECTIVE * (amplifier.rz as f64 / 1000.0 + 2.08) * 0.106e-15 / 2.0;
    // The follower's output also drives INN, whose gate sees the pair's two
    // gate-source capacitances in series through the tail, and M1's overlap.
    let input = op("M1").cgg / 2.0 + op("M1").overlap;
    let cl = LOAD + extra * (drain("M11") + drain("M12") + input);
    let gm11 = op("M11").gm;

    let p1 = 1.0 / (first_resistance * (c1 + miller * (1.0 + second_gain)) + second_resistance * (cl + miller));
    let p2 = gm11 * miller / (c1 * cl + miller * (c1 + cl));
    let p3 = 1.0 / (nulling * c1);
    let zero = 1.0 / (miller * (nulling - 1.0 / gm11));

    let fold = op("M6").gm / (extra * (drain("M4") + drain("M2") + source_side("M6")));
    let fold_mirror = op("M5").gm / (extra * (drain("M3") + drain("M1") + source_side("M5")));
    let mirror = op("M9").gm / (extra * (op("M9").cgg + op("M10").cgg + drain("M5") + drain("M7")));
    let mirror_drain = op("M8").gm / (extra * (drain("M10") + source_side("M8")));

    // Rz's poly over the substrate, half of it on each end
    let poly = RESISTOR_WIDTH_EFFECTIVE * (amplifier.rz as f64 / 1000.0 + 2.08) * 0.106e-15 / 2.0;

    LoopModel {
        first_conductance: 1.0 / first_resistance,
        output_conductance: 1.0 / second_resistance,
        second_gm: gm11,
        bridge: extra * op("M11").overlap,
        middle_node: extra * poly,
        first_gm: op("M1").gm,
        first_gmb: op("M1").gm * body_excess(MosType::Nfet, tail_source(state)),
        pair_gate_source: 2.0 / 3.0 * op("M1").cgg,
        tail_node: drain("M0") + 2.0 * op("M1").junction,
        pair_drain_gate: op("M1").drain_gate,
        first_gain,
        second_gain,
        miller,
        nulling,
        first_node: c1,
        output_node: cl,
        p1,
        p2,
        p3,
        zero,
        fold,
        fold_mirror,
        mirror,
        mirror_drain,
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
struct Complex {
    re: f64,
    im: f64,
}

impl Complex {
    fn times(self, other: Complex) -> Complex {
        Complex { re: self.re * other.re - self.im * other.im, im: self.re * other.im + self.im * other.re }
    }

    fn over(self, other: Complex) -> Complex {
        let norm = other.re * other.re + other.im * other.im;
        Complex {
            re: (self.re * other.re + self.im * other.im) / norm,
            im: (self.im * other.re - self.re * other.im) / norm,
        }
    }

    fn plus(self, other: Complex) -> Complex {
        Complex { re: self.re + other.re, im: self.im + other.im }
    }

    fn scaled(self, factor: f64) -> Complex {
        Complex { re: self.re * factor, im: self.im * factor }
    }
}

/// 1 + s/w at s = j omega; a negative w is a right-half-plane root.
fn root(omega: f64, w: f64) -> Complex {
    Complex { re: 1.0, im: omega / w }
}

impl LoopModel {
    pub fn dc_gain(&self) -> f64 {
        self.first_gain * self.second_gain
    }

    /// The first stage's current into x, the output network solved by
    /// nodes at x, the node between Rz and Cc, and the output.
    fn gain(&self, omega: f64) -> Complex {
        let one = Complex { re: 1.0, im: 0.0 };
        let direct = one.over(root(omega, self.fold));
        let mirrored = one.over(root(omega, self.fold_mirror).times(root(omega, self.mirror)).times(root(omega, self.mirror_drain)));
        // The tail follows the driven gate through the pair's gate-source
        // capacitance, so the direct half carries a, the mirrored half the
        // rest of gm: a = (gm + gmb)(gm + sCgs) / (2(gm + gmb) + s(2Cgs + Ct)).
        let (gm, gmb) = (self.first_gm, self.first_gmb);
        let s = |value: f64, capacitance: f64| Complex { re: value, im: omega * capacitance };
        let direct_share = s(gm, self.pair_gate_source)
            .scaled(gm + gmb)
            .over(s(2.0 * (gm + gmb), 2.0 * self.pair_gate_source + self.tail_node));
        let mirrored_share = Complex { re: gm, im: 0.0 }.plus(direct_share.scaled(-1.0));
        let zero = |drain_gate: f64, gm: f64| match gm > 0.0 {
            true => Complex { re: 1.0, im: -omega * drain_gate / gm },
            false => one,
        };
        // The pair's drain charge leads its gate voltage, a right-half-plane
        // zero at gm/|Cdg| (152 MHz for a pair of 118 fF). Its split between
        // the halves was not derived: on both halves it put the phase margin
        // 1.5 to 7.2 degrees under the second sources of two earlier sizings
        // at nine corners, and on the direct half alone within 3.8 degrees
        // either way, which the model keeps.
        let first = direct.times(direct_share).times(zero(self.pair_drain_gate, gm)).plus(mirrored.times(mirrored_share));

        let real = |re: f64| Complex { re, im: 0.0 };
        let susceptance = |c: f64| Complex { re: 0.0, im: omega * c };
        let g = 1.0 / self.nulling;
        let y = [
            [
                real(self.first_conductance + g).plus(susceptance(self.first_node + self.bridge)),
                real(-g),
                susceptance(-self.bridge),
            ],
            [real(-g), real(g).plus(susceptance(self.miller + self.middle_node)), susceptance(-self.miller)],
            [
                real(self.second_gm).plus(susceptance(-self.bridge)),
                susceptance(-self.miller),
                real(self.output_conductance).plus(susceptance(self.output_node + self.miller + self.bridge)),
            ],
        ];
        // Output by Cramer's rule, with the current drawn out of x
        let whole = determinant(&y);
        let mut output = y;
        for (row, injected) in output.iter_mut().zip([first.scaled(-1.0), real(0.0), real(0.0)]) {
            row[2] = injected;
        }
        determinant(&output).over(whole)
    }

    /// Crossover in Hz and phase margin in degrees. With several crossings
    /// the last one is the crossover and the least margin of all stands.
    pub fn crossover(&self) -> (f64, f64) {
        let points_per_decade = 100;
        let (start, decades) = (1.0_f64, 11);
        let mut last = self.gain(2.0 * std::f64::consts::PI * start);
        let mut phase = last.im.atan2(last.re);
        let mut previous_frequency = start;
        let mut crossings: Vec<(f64, f64)> = Vec::new();
        for k in 1..=(points_per_decade * decades) {
            let frequency = start * 10f64.powf(k as f64 / points_per_decade as f64);
            let value = self.gain(2.0 * std::f64::consts::PI * frequency);
            let step = (value.im * last.re - value.re * last.im).atan2(value.re * last.re + value.im * last.im);
            phase += step;
            let (above, below) = (magnitude(last), magnitude(value));
            if (above >= 1.0) != (below >= 1.0) {
                let t = above.log10() / (above.log10() - below.log10());
                let crossing = previous_frequency * (frequency / previous_frequency).powf(t);
                let crossing_phase = phase - step * (1.0 - t);
                crossings.push((crossing, 180.0 + crossing_phase.to_degrees()));
            }
            last = value;
            previous_frequency = frequency;
        }
        match crossings.last() {
            None => (0.0, 0.0),
            Some(&(frequency, _)) => {
                let margin = crossings.iter().map(|&(_, margin)| margin).fold(f64::INFINITY, f64::min);
                (frequency, margin)
            }
        }
    }
}

fn determinant(m: &[[Complex; 3]; 3]) -> Complex {
    let minor = |a: usize, b: usize, c: usize, d: usize| m[1][a].times(m[2][b]).plus(m[1][c].times(m[2][d]).scaled(-1.0));
    m[0][0]
        .times(minor(1, 2, 2, 1))
        .plus(m[0][1].times(minor(0, 2, 2, 0)).scaled(-1.0))
        .plus(m[0][2].times(minor(0, 1, 1, 0)))
}

fn magnitude(value: Complex) -> f64 {
    (value.re * value.re + value.im * value.im).sqrt()
}

// ==== Offset ==================================================================

/// Threshold sigma of one device in V, with the kit's size scaling of the
/// NMOS shift (the PMOS scales only its corner shift).
pub fn threshold_sigma(device: &Sized) -> f64 {
    let width = device.width as f64 / 1000.0;
    let length = device.length as f64 / 1000.0;
    let area = (width * length * device.m as f64).sqrt();
    match device.role.mos {
        MosType::Nfet => {
            let scale = (0.008 * 8.0 / length + 0.992)
                * (0.035 * 7.0 / width + 0.965)
                * (0.001 * 56.0 / (width * length) + 0.999);
            MISMATCH_NFET * scale / area
        }
        MosType::Pfet => MISMATCH_PFET / area,
    }
}

/// Input-referred offset sigma in V, and each signal device's share of the
/// variance. Each gate shift is referred to the input by its gm, or by the
/// gds below it for a cascode, over the pair's gm.
pub fn offset(amplifier: &Amplifier, state: &State, model: &LoopModel) -> (f64, Vec<(&'static str, f64)>) {
    let gm1 = state.op("M1").gm;
    let weight = |name: &str| -> f64 {
        let op = state.op(name);
        match name {
            "M1" | "M2" => 1.0,
            "M3" | "M4" | "M9" | "M10" => op.gm / gm1,
            "M5" | "M6" => state.op("M3").gds / gm1,
            "M7" | "M8" => state.op("M9").gds / gm1,
            "M11" => 1.0 / model.first_gain,
            "M12" => op.gm / state.op("M11").gm / model.first_gain,
            _ => 0.0,
        }
    };
    let shares: Vec<(&'static str, f64)> = ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "M12"]
        .iter()
        .map(|&name| {
            let sigma = threshold_sigma(amplifier.device(name)) * weight(name);
            (name, sigma * sigma)
        })
        .collect();
    let total: f64 = shares.iter().map(|(_, variance)| variance).sum();
    (total.sqrt(), shares)
}

// ==== Prediction ==============================================================

/// Every predicted figure at one corner and input level.
#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    pub corner:     String,
    pub input:      f64,
    /// In A.
    pub supply:     f64,
    pub bias:       f64,
    pub gain_db:    f64,
    /// In Hz.
    pub crossover:  f64,
    pub margin_deg: f64,
    pub zero_ratio: f64,
    /// The least saturation margin in V and its device.
    pub saturation: (f64, &'static str),
    pub model:      LoopModel,
}

/// Devices held to saturation: all but the start-up, whose switches sit in
/// triode by design.
fn saturated(name: &str) -> bool {
    !name.starts_with("MS")
}

/// The least saturation margin of the devices held to saturation and the
/// first device that has it.
pub fn least_saturation(devices: &[Operating]) -> (f64, &'static str) {
    let mut least = (f64::INFINITY, "");
    for op in devices.iter().filter(|op| saturated(op.name)) {
        if op.margin() < least.0 {
            least = (op.margin(), op.name);
        }
    }
    least
}

pub fn supply_current(state: &State) -> f64 {
    let op = |name: &str| state.op(name).current;
    op("M3") + op("M4") + op("M12") + op("MB3") + op("MB4") + op("MB5") + op("MB8") + op("MB9") + state.startup
}

pub fn predict(
    tables: &Tables,
    amplifier: &Amplifier,
    corner: &OpampCorner,
    input: f64,
    bias: f64,
) -> Result<(Prediction, State)> {
    let state = operate(tables, amplifier, corner, input, bias)?;
    let model = small_signal(amplifier, corner, &state);
    let (crossover, margin_deg) = model.crossover();
    let (least, device) = least_saturation(&state.devices);
    let saturation = (least - NODE_GUARD, device);
    let prediction = Prediction {
        corner: corner.name.clone(),
        input,
        supply: supply_current(&state),
        bias: state.bias,
        gain_db: 20.0 * model.dc_gain().log10(),
        crossover,
        margin_deg,
        zero_ratio: model.zero / model.p2,
        saturation,
        model,
    };
    Ok((prediction, state))
}
