// ------------------------------------------------------------------------------
// size/topology.rs         Devices and nets of the column amplifier
// ------------------------------------------------------------------------------
//
// The amplifier of "Trillage architecture", section 7.1, and its bias. The
// sizing gives each device its width, length and m, and the netlister joins
// them by the nets below. The first-stage output x sits on the M2 side, so
// INP is the non-inverting input.

use crate::devices::mos::MosType;

/// The subcircuit that holds a device.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Block {
    Opamp,
    Bias,
}

impl Block {
    pub fn name(&self) -> &'static str {
        match self {
            Block::Opamp => "opamp",
            Block::Bias  => "bias",
        }
    }
}

/// One MOS device and its nets.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Role {
    pub name:   &'static str,
    pub block:  Block,
    pub mos:    MosType,
    pub drain:  &'static str,
    pub gate:   &'static str,
    pub source: &'static str,
    pub body:   &'static str,
    pub about:  &'static str,
}

const fn wired(
    name: &'static str,
    block: Block,
    mos: MosType,
    nets: [&'static str; 4],
    about: &'static str,
) -> Role {
    Role { name, block, mos, drain: nets[0], gate: nets[1], source: nets[2], body: nets[3], about }
}

use Block::{Bias, Opamp};
use MosType::{Nfet, Pfet};

// ==== Ports ===================================================================

pub const OPAMP_PORTS: [&str; 5] = ["INP", "INN", "OUT", "VDD", "VSS"];
pub const BIAS_PORTS:  [&str; 6] = ["VDD", "VSS", "VBN", "VBP", "VBPC", "VBNC"];

// ==== Devices =================================================================
// Nets of the amplifier: tail, folding nodes fa and fb, mirror node ma, mirror
// drains sa and sb, first-stage output x, and mid between Rz and Cc. Nets of
// the bias: na and VBP of the beta multiplier, rs on its resistor, su of the
// start-up, s1 and s2 inside the start-up pull-up.
//
// The pull-up's gates sit on VBN, so that it is strong while the bias is
// dead and weakens as the bias runs, while the release MS2, a finger of the
// sink unit on the same gate, grows. A pull-up with its gates on VSS held su
// within 0.15 V of VDD at every corner and never let go (finding R19).

pub const ROLES: [Role; 28] = [
    wired("M0",   Opamp, Nfet, ["tail", "VBN",  "VSS",  "VSS"], "tail source"),
    wired("M1",   Opamp, Nfet, ["fa",   "INN",  "tail", "VSS"], "input pair, inverting side"),
    wired("M2",   Opamp, Nfet, ["fb",   "INP",  "tail", "VSS"], "input pair, non-inverting side"),
    wired("M3",   Opamp, Pfet, ["fa",   "VBP",  "VDD",  "VDD"], "top current source"),
    wired("M4",   Opamp, Pfet, ["fb",   "VBP",  "VDD",  "VDD"], "top current source"),
    wired("M5",   Opamp, Pfet, ["ma",   "VBPC", "fa",   "VDD"], "PMOS cascode, input side"),
    wired("M6",   Opamp, Pfet, ["x",    "VBPC", "fb",   "VDD"], "PMOS cascode, output side"),
    wired("M7",   Opamp, Nfet, ["ma",   "VBNC", "sa",   "VSS"], "NMOS cascode, input side"),
    wired("M8",   Opamp, Nfet, ["x",    "VBNC", "sb",   "VSS"], "NMOS cascode, output side"),
    wired("M9",   Opamp, Nfet, ["sa",   "ma",   "VSS",  "VSS"], "mirror, input side"),
    wired("M10",  Opamp, Nfet, ["sb",   "ma",   "VSS",  "VSS"], "mirror, output side"),
    wired("M11",  Opamp, Nfet, ["OUT",  "x",    "VSS",  "VSS"], "second stage"),
    wired("M12",  Opamp, Pfet, ["OUT",  "VBP",  "VDD",  "VDD"], "second-stage load"),
    wired("MB1",  Bias,  Nfet, ["na",   "na",   "VSS",  "VSS"], "beta multiplier, diode"),
    wired("MB2",  Bias,  Nfet, ["VBP",  "na",   "rs",   "VSS"], "beta multiplier, K times"),
    wired("MB3",  Bias,  Pfet, ["na",   "VBP",  "VDD",  "VDD"], "beta multiplier, mirror"),
    wired("MB4",  Bias,  Pfet, ["VBP",  "VBP",  "VDD",  "VDD"], "beta multiplier, mirror diode"),
    wired("MB5",  Bias,  Pfet, ["VBN",  "VBP",  "VDD",  "VDD"], "NMOS bias branch, source"),
    wired("MB6",  Bias,  Nfet, ["VBN",  "VBN",  "VSS",  "VSS"], "NMOS bias diode"),
    wired("MB7",  Bias,  Nfet, ["VBPC", "VBN",  "VSS",  "VSS"], "PMOS cascode bias branch, sink"),
    wired("MB8",  Bias,  Pfet, ["VBPC", "VBPC", "VDD",  "VDD"], "PMOS cascode bias diode"),
    wired("MB9",  Bias,  Pfet, ["VBNC", "VBP",  "VDD",  "VDD"], "NMOS cascode bias branch, source"),
    wired("MB10", Bias,  Nfet, ["VBNC", "VBNC", "VSS",  "VSS"], "NMOS cascode bias diode"),
    wired("MS1",  Bias,  Nfet, ["VBP",  "su",   "na",   "VSS"], "start-up injector"),
    wired("MS2",  Bias,  Nfet, ["su",   "VBN",  "VSS",  "VSS"], "start-up release"),
    wired("MS3",  Bias,  Pfet, ["s1",   "VBN",  "VDD",  "VDD"], "start-up pull-up"),
    wired("MS4",  Bias,  Pfet, ["s2",   "VBN",  "s1",   "VDD"], "start-up pull-up"),
    wired("MS5",  Bias,  Pfet, ["su",   "VBN",  "s2",   "VDD"], "start-up pull-up"),
];

/// A passive device and its nets: plus, minus and body for a resistor, top
/// and bottom plate for the capacitor.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PassiveRole {
    pub name:  &'static str,
    pub block: Block,
    pub nets:  [&'static str; 3],
    pub about: &'static str,
}

/// The MIM's bottom plate is on the output, the low-impedance side.
pub const PASSIVES: [PassiveRole; 3] = [
    PassiveRole { name: "RB", block: Bias,  nets: ["rs",  "VSS", "VSS"], about: "beta-multiplier resistor" },
    PassiveRole { name: "RZ", block: Opamp, nets: ["x",   "mid", "VSS"], about: "nulling resistor" },
    PassiveRole { name: "CC", block: Opamp, nets: ["mid", "OUT", ""],    about: "Miller capacitor" },
];

/// The bias instance inside the amplifier, on the nets of BIAS_PORTS.
pub const BIAS_INSTANCE: [&str; 6] = ["VDD", "VSS", "VBN", "VBP", "VBPC", "VBNC"];

pub fn role(name: &str) -> Option<&'static Role> {
    ROLES.iter().find(|role| role.name == name)
}
