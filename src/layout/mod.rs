// ------------------------------------------------------------------------------
// layout/mod.rs            Cells, instances and the GDS writer
// ------------------------------------------------------------------------------

pub mod gds;
pub mod lef;

use std::collections::BTreeSet;
use std::rc::Rc;

use crate::geom::{Point, Rect, Transform};
use crate::tech::{self, Layer};

/// A text label on a label layer.
#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub text:  String,
    pub layer: Layer,
    pub at:    Point,
}

/// A port: a pin shape on a metal's pin layer with a label of the same name.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name:  String,
    pub metal: Layer,
    pub rect:  Rect,
}

/// The part of a device that a mark covers.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Part {
    /// Diffusion under a gate.
    Channel,
    /// Diffusion with no gate over it, as a pnp's emitter.
    Diffusion,
    /// A poly resistor's body under its marker.
    Resistor,
    /// A MIM capacitor's plate.
    Plate,
}

/// Where a netlist instance lies. Marks are not written to GDS. The ring
/// check holds them against the shapes that a GDS file holds.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Mark {
    pub device: String,
    pub part:   Part,
    pub rect:   Rect,
}

/// A placed cell.
#[derive(Debug, Clone)]
pub struct Instance {
    pub cell:      Rc<Cell>,
    pub transform: Transform,
}

/// Shapes, labels, pins, device marks and instances of other cells.
#[derive(Debug, Clone, Default)]
pub struct Cell {
    pub name:      String,
    pub shapes:    Vec<(Layer, Rect)>,
    pub labels:    Vec<Label>,
    pub pins:      Vec<Pin>,
    pub marks:     Vec<Mark>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell { name: name.into(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        debug_assert!(!rect.is_empty(), "empty {} shape in {}", layer.name, self.name);
        self.shapes.push((layer, rect));
    }

    pub fn add_all(&mut self, layer: Layer, rects: impl IntoIterator<Item = Rect>) {
        for rect in rects {
            self.add(layer, rect);
        }
    }

    /// A port on metal: the metal, its pin shape and its label.
    pub fn add_pin(&mut self, name: &str, metal: Layer, rect: Rect) {
        self.add(metal, rect);
        self.pins.push(Pin { name: name.to_string(), metal, rect });
    }

    pub fn mark(&mut self, device: &str, part: Part, rect: Rect) {
        self.marks.push(Mark { device: device.to_string(), part, rect });
    }

    pub fn place(&mut self, cell: Rc<Cell>, transform: Transform) {
        self.instances.push(Instance { cell, transform });
    }

    /// Every shape of this cell and the cells below it, in this cell's frame.
    pub fn flat_shapes(&self) -> Vec<(Layer, Rect)> {
        let mut out = self.shapes.clone();
        for instance in &self.instances {
            for (layer, rect) in instance.cell.flat_shapes() {
                out.push((layer, instance.transform.rect(&rect)));
            }
        }
        out
    }

    /// Every device mark of this cell and the cells below it, in this cell's frame.
    pub fn flat_marks(&self) -> Vec<Mark> {
        let mut out = self.marks.clone();
        for instance in &self.instances {
            for mark in instance.cell.flat_marks() {
                out.push(Mark { rect: instance.transform.rect(&mark.rect), ..mark });
            }
        }
        out
    }

    pub fn flat_on(&self, layer: Layer) -> Vec<Rect> {
        self.flat_shapes().into_iter().filter(|(l, _)| *l == layer).map(|(_, r)| r).collect()
    }

    /// The extent of every drawn shape.
    pub fn bbox(&self) -> Option<Rect> {
        Rect::bounding(self.flat_shapes().iter().map(|(_, r)| r))
    }

    /// Every cell below this one, each once, lowest first.
    pub fn descendants(&self) -> Vec<Rc<Cell>> {
        let mut seen = BTreeSet::new();
        let mut order = Vec::new();
        fn visit(cell: &Cell, seen: &mut BTreeSet<String>, order: &mut Vec<Rc<Cell>>) {
            for instance in &cell.instances {
                if seen.insert(instance.cell.name.clone()) {
                    visit(&instance.cell, seen, order);
                    order.push(instance.cell.clone());
                }
            }
        }
        visit(self, &mut seen, &mut order);
        order
    }

    /// The pin and label shapes that a port adds in GDS.
    pub fn pin_shapes(&self) -> Vec<(Layer, Rect, Label)> {
        self.pins
            .iter()
            .map(|pin| {
                let (pin_layer, label_layer) = tech::pin_layers(pin.metal)
                    .unwrap_or_else(|| panic!("{} has no pin layer", pin.metal.name));
                let label = Label { text: pin.name.clone(), layer: label_layer, at: pin.rect.center() };
                (pin_layer, pin.rect, label)
            })
            .collect()
    }
}
