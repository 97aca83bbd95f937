// ------------------------------------------------------------------------------
// size/search.rs           Sizing targets and the search over designs
// ------------------------------------------------------------------------------
//
// The targets are those of "Trillage architecture", section 7.2. A design
// scores its least relative margin over every target, corner and input
// level, so the best design is the one of least shortfall when none meets
// them all. The search moves one variable at a time over a fixed grid from
// fixed starts and keeps a move only if its measure rises, so a run is
// repeatable.

use crate::error::{Error, Result};
use crate::size::corners::OpampCorner;
use crate::size::opamp::{
    offset, predict, beta_current, size_amplifier, small_signal, Amplifier, Design, Prediction, State, GROUPS,
    INPUT_LEVELS,
};
use crate::size::tables::Tables;

// ==== Targets =================================================================

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bound {
    Least(f64),
    Most(f64),
}

/// Where a target holds.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Scope {
    /// tt at 0.9 V.
    Nominal,
    /// Every corner and input level.
    Every,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Target {
    pub row:   &'static str,
    pub about: &'static str,
    pub scope: Scope,
    pub bound: Bound,
    pub unit:  &'static str,
    /// Shortfall that counts as the whole target, for a bound at zero.
    pub scale: f64,
}

/// The least bias branch current after a VDD ramp, in uA.
pub const LEAST_BIAS_UA: f64 = 0.5;

pub const TARGETS: [Target; 11] = [
    Target { row: "supply_current", about: "supply current, nominal",    scope: Scope::Nominal, bound: Bound::Most(71.0),  unit: "uA",  scale: 71.0 },
    Target { row: "supply_current", about: "supply current",             scope: Scope::Every,   bound: Bound::Most(140.0), unit: "uA",  scale: 140.0 },
    Target { row: "ugb",            about: "loop crossover, nominal",    scope: Scope::Nominal, bound: Bound::Least(34.0), unit: "MHz", scale: 34.0 },
    Target { row: "ugb",            about: "loop crossover",             scope: Scope::Every,   bound: Bound::Least(22.0), unit: "MHz", scale: 22.0 },
    Target { row: "phase_margin",   about: "phase margin, nominal",      scope: Scope::Nominal, bound: Bound::Least(65.0), unit: "deg", scale: 65.0 },
    Target { row: "phase_margin",   about: "phase margin",               scope: Scope::Every,   bound: Bound::Least(58.0), unit: "deg", scale: 58.0 },
    Target { row: "dc_gain",        about: "DC gain",                    scope: Scope::Every,   bound: Bound::Least(83.0), unit: "dB",  scale: 83.0 },
    Target { row: "offset_sigma",   about: "offset sigma",               scope: Scope::Nominal, bound: Bound::Most(1.5),   unit: "mV",  scale: 1.5 },
    Target { row: "mirror_pole",    about: "mirror pole over crossover", scope: Scope::Every,   bound: Bound::Least(1.0),  unit: "",    scale: 1.0 },
    Target { row: "saturation",     about: "least saturation margin",    scope: Scope::Every,   bound: Bound::Least(0.0),  unit: "V",   scale: 0.1 },
    Target { row: "startup_bias",   about: "bias current",               scope: Scope::Every,   bound: Bound::Least(LEAST_BIAS_UA), unit: "uA", scale: 0.5 },
];

impl Target {
    /// The figure of this target in a prediction, in the target's unit.
    pub fn figure(&self, prediction: &Prediction, offset_sigma: f64) -> f64 {
        match self.row {
            "supply_current" => prediction.supply * 1e6,
            "ugb" => prediction.crossover / 1e6,
            "phase_margin" => prediction.margin_deg,
            "dc_gain" => prediction.gain_db,
            "offset_sigma" => offset_sigma * 1e3,
            "saturation" => prediction.saturation.0,
            "mirror_pole" => prediction.model.mirror / (2.0 * std::f64::consts::PI * prediction.crossover),
            "startup_bias" => prediction.bias * 1e6,
            other => unreachable!("no figure for {other}"),
        }
    }

    /// Margin over the target as a fraction of its scale; below zero a miss.
    pub fn margin(&self, value: f64) -> f64 {
        if !value.is_finite() {
            return f64::NEG_INFINITY;
        }
        match self.bound {
            Bound::Least(least) => (value - least) / self.scale,
            Bound::Most(most) => (most - value) / self.scale,
        }
    }

    pub fn limit(&self) -> f64 {
        match self.bound {
            Bound::Least(value) | Bound::Most(value) => value,
        }
    }
}

// ==== Evaluation ==============================================================

/// The least margin of one target and where it occurs.
#[derive(Debug, Clone, PartialEq)]
pub struct Least {
    pub target: Target,
    pub value:  f64,
    pub margin: f64,
    pub corner: String,
    pub input:  f64,
}

/// The worst of a target over predictions, the first one kept on a tie.
pub fn least(target: &Target, predictions: &[Prediction], offset_sigma: f64) -> Option<Least> {
    let mut worst: Option<Least> = None;
    for prediction in predictions {
        if target.scope == Scope::Nominal && !(prediction.corner == "tt" && prediction.input == 0.9) {
            continue;
        }
        let value = target.figure(prediction, offset_sigma);
        let margin = target.margin(value);
        if worst.as_ref().map_or(true, |held| margin < held.margin) {
            worst = Some(Least {
                target: *target,
                value,
                margin,
                corner: prediction.corner.clone(),
                input: prediction.input,
            });
        }
    }
    worst
}

#[derive(Debug, Clone, PartialEq)]
pub struct Evaluation {
    pub amplifier:    Amplifier,
    pub predictions:  Vec<Prediction>,
    /// The operating points of each prediction, in its order.
    pub states:       Vec<State>,
    pub offset_sigma: f64,
    pub offset_shares: Vec<(&'static str, f64)>,
    pub least:        Vec<Least>,
}

impl Evaluation {
    /// The least margin over every target.
    pub fn score(&self) -> f64 {
        self.least.iter().map(|least| least.margin).fold(f64::INFINITY, f64::min)
    }

    /// A smooth least margin, which also rises when a target next to the
    /// binding one gains. A plain least margin stalls a search that moves one
    /// variable at a time wherever two targets bind through different ones.
    pub fn objective(&self) -> f64 {
        let sum: f64 = self.least.iter().map(|least| (-least.margin / SOFTNESS).exp()).sum();
        -SOFTNESS * sum.ln()
    }

    pub fn missed(&self) -> Vec<&Least> {
        self.least.iter().filter(|least| least.margin < 0.0).collect()
    }
}

/// Margin over which the smooth least margin blends targets.
pub const SOFTNESS: f64 = 0.02;

pub fn evaluate(tables: &Tables, design: &Design, corners: &[OpampCorner]) -> Result<Evaluation> {
    let amplifier = size_amplifier(tables, design, corners)?;
    let mut predictions = Vec::new();
    let mut states = Vec::new();
    for corner in corners {
        let bias = beta_current(tables, &amplifier, corner)?;
        for &input in &INPUT_LEVELS {
            let (prediction, state) = predict(tables, &amplifier, corner, input, bias)?;
            predictions.push(prediction);
            states.push(state);
        }
    }
    let nominal = predictions
        .iter()
        .position(|prediction| prediction.corner == "tt" && prediction.input == 0.9)
        .ok_or_else(|| Error::Parameter("the corners hold no tt".to_string()))?;
    let state = &states[nominal];
    let typical = corners.iter().find(|corner| corner.name == "tt").expect("tt was evaluated");
    let model = small_signal(&amplifier, typical, state);
    let (offset_sigma, offset_shares) = offset(&amplifier, state, &model);
    let least = TARGETS
        .iter()
        .map(|target| least(target, &predictions, offset_sigma).expect("tt is among the predictions"))
        .collect();
    Ok(Evaluation { amplifier, predictions, states, offset_sigma, offset_shares, least })
}

// ==== Search ==================================================================

/// The designs that the search starts from: one near strong inversion in
/// the sources and mirror, one with a weaker mirror and a longer pair, both
/// again at a smaller unit current in more units, and two more.
pub fn starts() -> [Design; 6] {
    let first = Design {
        unit_current:  2.0e-6,
        tail_units:    8,
        cascode_units: 5,
        load_units:    10,
        gm_id:         [18.0, 8.0, 12.0, 16.0, 18.0, 12.0, 12.0],
        length:        [500, 2000, 2000, 500, 500, 2000, 350],
        miller:        1.0e-12,
        zero_ratio:    1.0,
        headroom:      0.05,
        bias_fraction: 1.0,
    };
    let second = Design {
        gm_id:  [22.0, 8.0, 14.0, 14.0, 20.0, 12.0, 12.0],
        length: [350, 2000, 2000, 350, 350, 2000, 350],
        ..first.clone()
    };
    let finer = |design: &Design| Design {
        unit_current:  1.25e-6,
        tail_units:    14,
        cascode_units: 8,
        load_units:    16,
        ..design.clone()
    };
    // Two more near the designs that the first mended model settled on: a
    // long pair over long sources, and many small units with a strong
    // second stage.
    let long = Design {
        unit_current:  1.75e-6,
        gm_id:         [23.0, 8.5, 16.0, 15.0, 20.0, 10.0, 10.0],
        length:        [750, 2000, 4000, 350, 500, 2000, 350],
        headroom:      0.075,
        bias_fraction: 0.5,
        ..first.clone()
    };
    let many = Design {
        unit_current:  1.0e-6,
        tail_units:    14,
        cascode_units: 8,
        load_units:    28,
        gm_id:         [22.5, 9.5, 16.5, 15.0, 20.0, 12.0, 6.5],
        length:        [750, 3000, 4000, 350, 500, 2000, 350],
        miller:        1.2e-12,
        headroom:      0.075,
        ..first.clone()
    };
    [first.clone(), second.clone(), finer(&first), finer(&second), long, many]
}

/// Swept lengths of the gm/ID tables from 0.35 um, in nm.
pub const LENGTHS: [i64; 8] = [350, 500, 750, 1000, 1500, 2000, 3000, 4000];

/// One variable of the search and its grid.
struct Axis {
    values: Vec<f64>,
    set:    Box<dyn Fn(&mut Design, f64)>,
}

fn grid(first: f64, last: f64, step: f64) -> Vec<f64> {
    let count = ((last - first) / step).round() as usize;
    (0..=count).map(|k| first + step * k as f64).collect()
}

fn axes() -> Vec<Axis> {
    let mut axes = vec![
        Axis { values: grid(1.0, 6.0, 0.01), set: Box::new(|d, v| d.unit_current = v * 1e-6) },
        Axis { values: grid(2.0, 40.0, 2.0), set: Box::new(|d, v| d.tail_units = v as u32) },
        Axis { values: grid(1.0, 12.0, 1.0), set: Box::new(|d, v| d.cascode_units = v as u32) },
        Axis { values: grid(1.0, 40.0, 1.0), set: Box::new(|d, v| d.load_units = v as u32) },
        Axis { values: grid(0.3, 3.0, 0.025), set: Box::new(|d, v| d.miller = v * 1e-12) },
        Axis { values: grid(1.0, 2.0, 0.05), set: Box::new(|d, v| d.zero_ratio = v) },
        Axis { values: grid(0.05, 0.3, 0.025), set: Box::new(|d, v| d.headroom = v) },
        Axis { values: vec![0.5, 1.0], set: Box::new(|d, v| d.bias_fraction = v) },
    ];
    for group in GROUPS {
        let index = group.index();
        axes.push(Axis { values: grid(5.0, 25.0, 0.5), set: Box::new(move |d, v| d.gm_id[index] = v) });
        axes.push(Axis {
            values: LENGTHS.iter().map(|&length| length as f64).collect(),
            set:    Box::new(move |d, v| d.length[index] = v as i64),
        });
    }
    axes
}

/// Passes over every variable at most; a search stops earlier when a pass
/// moves nothing.
pub const PASSES: usize = 12;

/// The share of the best least margin that the area pass may give up.
pub const AREA_SLACK: f64 = 0.25;

/// Moves over the grid of every variable while a move is taken.
fn descend(
    tables: &Tables,
    corners: &[OpampCorner],
    design: Design,
    best: Evaluation,
    take: impl Fn(&Evaluation, &Evaluation) -> bool,
) -> (Design, Evaluation) {
    descend_over(&axes(), tables, corners, design, best, take)
}

/// The continuous variables on grids ten times finer, ten steps either side
/// of a design. The coarse grids left the search 0.1 to 1.2 % short of the
/// nominal targets, whose supply, crossover, phase margin and offset all
/// bind at once.
fn fine_axes(design: &Design) -> Vec<Axis> {
    let around = |centre: f64, step: f64, low: f64, high: f64| -> Vec<f64> {
        (-10..=10).map(|k| centre + step * k as f64).filter(|value| (low..=high).contains(value)).collect()
    };
    let mut axes = vec![
        Axis { values: around(design.unit_current * 1e6, 0.001, 1.0, 6.0), set: Box::new(|d, v| d.unit_current = v * 1e-6) },
        Axis { values: around(design.miller * 1e12, 0.0025, 0.3, 3.0), set: Box::new(|d, v| d.miller = v * 1e-12) },
        Axis { values: around(design.zero_ratio, 0.005, 1.0, 2.0), set: Box::new(|d, v| d.zero_ratio = v) },
        Axis { values: around(design.headroom, 0.0025, 0.05, 0.3), set: Box::new(|d, v| d.headroom = v) },
    ];
    for group in GROUPS {
        let index = group.index();
        axes.push(Axis {
            values: around(design.gm_id[index], 0.05, 5.0, 25.0),
            set:    Box::new(move |d, v| d.gm_id[index] = v),
        });
    }
    axes
}

fn descend_over(
    axes: &[Axis],
    tables: &Tables,
    corners: &[OpampCorner],
    mut design: Design,
    mut best: Evaluation,
    take: impl Fn(&Evaluation, &Evaluation) -> bool,
) -> (Design, Evaluation) {
    for _ in 0..PASSES {
        let mut moved = false;
        for axis in axes {
            for &value in &axis.values {
                let mut trial = design.clone();
                (axis.set)(&mut trial, value);
                if trial == design {
                    continue;
                }
                let Ok(evaluation) = evaluate(tables, &trial, corners) else { continue };
                if take(&evaluation, &best) {
                    design = trial;
                    best = evaluation;
                    moved = true;
                }
            }
        }
        if !moved {
            break;
        }
    }
    (design, best)
}

/// The design of the greatest least margin that the search reaches from
/// each start that can be evaluated, the first start's on a tie, and a
/// failure when none can. It is then made smaller while its
/// least margin keeps three quarters of that. The starts run on threads of
/// their own and meet only at the end, so the outcome is that of one thread.
pub fn search(tables: &Tables, corners: &[OpampCorner]) -> Result<Evaluation> {
    let outcomes: Vec<Result<(Design, Evaluation)>> = std::thread::scope(|scope| {
        let runs: Vec<_> = starts()
            .into_iter()
            .map(|design| {
                scope.spawn(move || {
                    let first = evaluate(tables, &design, corners).map_err(|error| {
                        Error::Parameter(format!("a starting design cannot be evaluated: {error}"))
                    })?;
                    Ok(descend(tables, corners, design, first, |trial, held| {
                        trial.objective() > held.objective() + 1e-9
                    }))
                })
            })
            .collect();
        runs.into_iter().map(|run| run.join().expect("a search thread panicked")).collect()
    });
    let mut best: Option<(Design, Evaluation)> = None;
    let mut refusals = Vec::new();
    for outcome in outcomes {
        let (design, evaluation) = match outcome {
            Ok(found) => found,
            Err(error) => {
                refusals.push(error.to_string());
                continue;
            }
        };
        if best.as_ref().map_or(true, |(_, held)| evaluation.objective() > held.objective()) {
            best = Some((design, evaluation));
        }
    }
    let (design, best) = best.ok_or_else(|| Error::Parameter(format!("no design was found: {}", refusals.join("; "))))?;
    let (design, best) = descend(tables, corners, design, best, |trial, held| trial.score() > held.score() + 1e-9);
    let fine = fine_axes(&design);
    let (design, best) = descend_over(&fine, tables, corners, design, best, |trial, held| trial.score() > held.score() + 1e-9);

    let floor = if best.score() > 0.0 { best.score() * (1.0 - AREA_SLACK) } else { best.score() };
    let (_, smallest) = descend(tables, corners, design, best, |trial, held| {
        trial.score() >= floor && trial.amplifier.gate_area() < held.amplifier.gate_area()
    });
    Ok(smallest)
}
