// ------------------------------------------------------------------------------
// size/compare.rs          Predictions against their simulated second sources
// ------------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::size::report::{
    difference, LoopRun, Release, SecondSource, AGREEMENT, BIAS_AGREEMENT, CHECKED_CORNERS, GAIN_AGREEMENT,
    MARGIN_AGREEMENT, NODE_AGREEMENT, RELEASE_SHARE,
};
use crate::size::corners::OpampCorner;
use crate::size::opamp::{beta_current, predict, Amplifier};
use crate::size::search::{Evaluation, Scope, TARGETS};
use crate::size::tables::Tables;

/// The name of the offset row, which the second sources compare at tt.
pub const OFFSET: &str = "offset σ";

/// How a figure's difference is judged: as a fraction of the simulated
/// figure, or in the figure's own unit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Judged {
    Fraction(f64),
    Absolute(f64),
}

/// One figure compared at one corner and input level.
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub figure:    &'static str,
    pub unit:      &'static str,
    pub corner:    String,
    pub input:     f64,
    pub predicted: f64,
    pub simulated: f64,
    pub judged:    Judged,
}

impl Compared {
    /// The difference in the unit of its bound: a fraction or the figure's.
    pub fn difference(&self) -> f64 {
        match self.judged {
            Judged::Fraction(_) => difference(self.predicted, self.simulated),
            Judged::Absolute(_) => self.predicted - self.simulated,
        }
    }

    pub fn agrees(&self) -> bool {
        let bound = match self.judged {
            Judged::Fraction(bound) | Judged::Absolute(bound) => bound,
        };
        self.difference().abs() <= bound
    }
}

// ==== Figures =================================================================
// Each figure is compared at the input level where the sizing puts its row's
// least margin at that corner.

struct Figure {
    name:   &'static str,
    row:    &'static str,
    unit:   &'static str,
    judged: Judged,
    read:   fn(&LoopRun) -> f64,
}

const FIGURES: [Figure; 5] = [
    Figure { name: "crossover",      row: "ugb",            unit: "MHz", judged: Judged::Fraction(AGREEMENT),        read: |run| run.ugb_mhz },
    Figure { name: "supply current", row: "supply_current", unit: "µA",  judged: Judged::Fraction(AGREEMENT),        read: |run| run.idd_ua },
    Figure { name: "bias current",   row: "startup_bias",   unit: "µA",  judged: Judged::Fraction(BIAS_AGREEMENT),   read: |run| run.ibias_ua },
    Figure { name: "phase margin",   row: "phase_margin",   unit: "deg", judged: Judged::Absolute(MARGIN_AGREEMENT), read: |run| run.pm_deg },
    Figure { name: "DC gain",        row: "dc_gain",        unit: "dB",  judged: Judged::Absolute(GAIN_AGREEMENT),   read: |run| run.dc_gain_db },
];

fn run<'a>(second: &'a SecondSource, corner: &str, input: f64) -> Result<&'a LoopRun> {
    second
        .runs
        .iter()
        .find(|run| run.corner == corner && (run.input - input).abs() < 1e-9)
        .ok_or_else(|| Error::Parameter(format!("the second sources hold no run at {corner}, {input} V")))
}

/// Every figure at every corner of the second sources, in the corners'
/// order, then the offset σ at tt. The level is chosen on the targets'
/// predictions, and the figure compared is predicted for the schematic that
/// the second sources simulate, without the extra device capacitance that
/// the targets carry.
pub fn compare(
    tables: &Tables,
    corners: &[OpampCorner],
    evaluation: &Evaluation,
    second: &SecondSource,
) -> Result<Vec<Compared>> {
    let schematic = Amplifier { extra: 1.0, ..evaluation.amplifier.clone() };
    let mut compared = Vec::new();
    for corner in CHECKED_CORNERS {
        let at = corners
            .iter()
            .find(|held| held.name == corner)
            .ok_or_else(|| Error::Parameter(format!("the corners hold no {corner}")))?;
        let bias = beta_current(tables, &schematic, at)?;
        for figure in &FIGURES {
            let target = TARGETS
                .iter()
                .find(|target| target.row == figure.row && target.scope == Scope::Every)
                .expect("every compared row has a target");
            let mut least: Option<(f64, usize)> = None;
            for (k, prediction) in evaluation.predictions.iter().enumerate().filter(|(_, p)| p.corner == corner) {
                let margin = target.margin(target.figure(prediction, evaluation.offset_sigma));
                if least.map_or(true, |(held, _)| margin < held) {
                    least = Some((margin, k));
                }
            }
            let (_, k) = least.ok_or_else(|| Error::Parameter(format!("the sizing predicts nothing at {corner}")))?;
            let input = evaluation.predictions[k].input;
            let (prediction, _) = predict(tables, &schematic, at, input, bias)?;
            let simulated = (figure.read)(run(second, corner, input)?);
            compared.push(Compared {
                figure: figure.name,
                unit: figure.unit,
                corner: corner.to_string(),
                input,
                predicted: target.figure(&prediction, evaluation.offset_sigma),
                simulated,
                judged: figure.judged,
            });
        }
    }
    compared.push(Compared {
        figure: OFFSET,
        unit: "mV",
        corner: "tt".to_string(),
        input: 0.9,
        predicted: evaluation.offset_sigma * 1e3,
        simulated: second.sigma_mv,
        judged: Judged::Fraction(AGREEMENT),
    });
    Ok(compared)
}

/// One node voltage compared at one corner and input level, in V.
#[derive(Debug, Clone, PartialEq)]
pub struct NodeError {
    pub corner:    String,
    pub input:     f64,
    pub net:       String,
    pub predicted: f64,
    pub simulated: f64,
}

impl NodeError {
    pub fn error(&self) -> f64 {
        self.predicted - self.simulated
    }
}

/// Every node of every run, and the first of the largest errors.
pub fn node_errors(evaluation: &Evaluation, second: &SecondSource) -> Result<(Vec<NodeError>, NodeError)> {
    let mut errors = Vec::new();
    for loop_run in &second.runs {
        let k = evaluation
            .predictions
            .iter()
            .position(|p| p.corner == loop_run.corner && (p.input - loop_run.input).abs() < 1e-9)
            .ok_or_else(|| Error::Parameter(format!("the sizing predicts nothing at {}, {} V", loop_run.corner, loop_run.input)))?;
        for (net, simulated) in &loop_run.nodes {
            let predicted = evaluation.states[k]
                .nodes
                .iter()
                .find(|(name, _)| name == net)
                .ok_or_else(|| Error::Parameter(format!("the sizing predicts no node {net}")))?
                .1;
            errors.push(NodeError {
                corner: loop_run.corner.clone(),
                input: loop_run.input,
                net: net.clone(),
                predicted,
                simulated: *simulated,
            });
        }
    }
    let mut largest: Option<&NodeError> = None;
    for error in &errors {
        if largest.map_or(true, |held| error.error().abs() > held.error().abs()) {
            largest = Some(error);
        }
    }
    let largest = largest.cloned().ok_or_else(|| Error::Parameter("the second sources hold no node".to_string()))?;
    Ok((errors, largest))
}

/// Whether a node error lies within its bound.
pub fn node_agrees(error: &NodeError) -> bool {
    error.error().abs() <= NODE_AGREEMENT
}

// ==== Release =================================================================

/// The refusals of a release record: a corner of the characterisation
/// missing, a start-up path that carries more than its share of the bias
/// branch current, or a bias that a ramp left below the least bias.
pub fn release_refusals(release: &Release, corners: &[String], least_bias_ua: f64) -> Vec<String> {
    let mut refusals = Vec::new();
    for corner in corners {
        if !release.runs.iter().any(|run| &run.corner == corner && run.seed == 0) {
            refusals.push(format!("the release record holds no run at {corner}"));
        }
    }
    for run in &release.runs {
        let place = match run.seed {
            0 => run.corner.clone(),
            seed => format!("{} seed {seed}", run.corner),
        };
        if !(run.share() <= RELEASE_SHARE) {
            refusals.push(format!(
                "at {place} the start-up path carries {:.3} % of the bias branch current, more than {:.0} %",
                run.share() * 100.0,
                RELEASE_SHARE * 100.0
            ));
        }
        if !(run.started_ua() >= least_bias_ua) {
            refusals.push(format!("at {place} a ramp left the bias at {:.4} µA, under {least_bias_ua} µA", run.started_ua()));
        }
    }
    refusals
}
