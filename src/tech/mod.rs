// ------------------------------------------------------------------------------
// tech/mod.rs              SKY130 layer map and design rules
// ------------------------------------------------------------------------------
//
// Every length is in integer nanometres and every area in square nanometres.
// A rule constant carries the name of its rule in the SkyWater periphery
// rules, so that a refused parameter can name it.

pub mod rules;

pub use rules::*;

/// A drawing, pin or label layer with its GDS layer and datatype.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name:     &'static str,
    pub number:   i16,
    pub datatype: i16,
}

const fn layer(name: &'static str, number: i16, datatype: i16) -> Layer {
    Layer { name, number, datatype }
}

// ==== Drawing layers ==========================================================

pub const DNWELL:  Layer = layer("dnwell",   64, 18);
pub const NWELL:   Layer = layer("nwell",    64, 20);
pub const DIFF:    Layer = layer("diff",     65, 20);
pub const TAP:     Layer = layer("tap",      65, 44);
pub const POLY:    Layer = layer("poly",     66, 20);
pub const POLYRES: Layer = layer("poly.res", 66, 13);
pub const LICON1:  Layer = layer("licon1",   66, 44);
pub const NPC:     Layer = layer("npc",      95, 20);
pub const NSDM:    Layer = layer("nsdm",     93, 44);
pub const PSDM:    Layer = layer("psdm",     94, 20);
pub const LI1:     Layer = layer("li1",      67, 20);
pub const MCON:    Layer = layer("mcon",     67, 44);
pub const MET1:    Layer = layer("met1",     68, 20);
pub const VIA:     Layer = layer("via",      68, 44);
pub const MET2:    Layer = layer("met2",     69, 20);
pub const VIA2:    Layer = layer("via2",     69, 44);
pub const MET3:    Layer = layer("met3",     70, 20);
pub const VIA3:    Layer = layer("via3",     70, 44);
pub const MET4:    Layer = layer("met4",     71, 20);
pub const CAPM:    Layer = layer("capm",     89, 44);
pub const URPM:    Layer = layer("urpm",     79, 20);
pub const PNPID:   Layer = layer("pnp",      82, 44);

// ==== Pin and label layers ====================================================

pub const LI1_PIN:    Layer = layer("li1.pin",    67, 16);
pub const LI1_LABEL:  Layer = layer("li1.label",  67, 5);
pub const MET1_PIN:   Layer = layer("met1.pin",   68, 16);
pub const MET1_LABEL: Layer = layer("met1.label", 68, 5);
pub const MET2_PIN:   Layer = layer("met2.pin",   69, 16);
pub const MET2_LABEL: Layer = layer("met2.label", 69, 5);
pub const MET3_PIN:   Layer = layer("met3.pin",   70, 16);
pub const MET3_LABEL: Layer = layer("met3.label", 70, 5);
pub const MET4_PIN:   Layer = layer("met4.pin",   71, 16);
pub const MET4_LABEL: Layer = layer("met4.label", 71, 5);

/// The pin and label layers that go with a metal, if it has any.
pub fn pin_layers(metal: Layer) -> Option<(Layer, Layer)> {
    match metal {
        m if m == LI1 => Some((LI1_PIN, LI1_LABEL)),
        m if m == MET1 => Some((MET1_PIN, MET1_LABEL)),
        m if m == MET2 => Some((MET2_PIN, MET2_LABEL)),
        m if m == MET3 => Some((MET3_PIN, MET3_LABEL)),
        m if m == MET4 => Some((MET4_PIN, MET4_LABEL)),
        _ => None,
    }
}
