use crate::shape::{Point, Polygon, Rect, Transform};
use crate::{fail, Result};

#[derive(Debug, Clone, PartialEq)]
pub enum Shape {
    Rect(Rect),
    Poly(Polygon),
}

impl Shape {
    pub fn bbox(&self) -> Rect {
        match self {
            Shape::Rect(r) => *r,
            Shape::Poly(p) => p.bbox(),
        }
    }
}

/// A pin shape: a rectangle on a pin layer ("Metal1.pin") that belongs to a port's net.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: String,
    pub rect: Rect,
}

/// A text on a layer ("Metal1.text"), naming the net of the shape under it.
#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: String,
    pub at: Point,
    pub text: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub trans: Transform,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PortUse {
    Signal,
    Power,
    Ground,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub usage: PortUse,
}

/// LEF class of a row cell.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Class {
    Core,
    WellTap,
    Spacer,
}

#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub class: Class,
    pub ports: Vec<Port>,
    pub shapes: Vec<(String, Shape)>,
    pub pins: Vec<Pin>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str, width: i64, height: i64) -> Cell {
        Cell {
            name: name.to_string(),
            width,
            height,
            class: Class::Core,
            ports: vec![],
            shapes: vec![],
            pins: vec![],
            labels: vec![],
            instances: vec![],
        }
    }

    pub fn outline(&self) -> Rect {
        Rect::new(0, 0, self.width, self.height)
    }

    pub fn port(&mut self, name: &str, direction: Direction, usage: PortUse) {
        self.ports.push(Port { name: name.to_string(), direction, usage });
    }

    pub fn is_port(&self, net: &str) -> bool {
        self.ports.iter().any(|p| p.name == net)
    }

    /// A rectangle on a layer given by its kit name ("Activ.drawing").
    pub fn rect(&mut self, layer: &str, r: Rect) {
        self.shapes.push((layer.to_string(), Shape::Rect(r)));
    }

    pub fn poly(&mut self, layer: &str, p: Polygon) {
        self.shapes.push((layer.to_string(), Shape::Poly(p)));
    }

    /// Metal of a net: the drawn shape and, where the net is a port, the same rectangle as pin shape.
    pub fn metal(&mut self, net: &str, metal: &str, r: Rect) {
        self.rect(&format!("{metal}.drawing"), r);
        if self.is_port(net) {
            self.pins.push(Pin { net: net.to_string(), layer: format!("{metal}.pin"), rect: r });
        }
    }

    /// A net label on a metal's text layer, which must lie on a pin shape of that net.
    pub fn label(&mut self, net: &str, metal: &str, at: Point) -> Result<()> {
        let on_pin = self.pins.iter().any(|p| p.net == net && p.layer == format!("{metal}.pin") && p.rect.contains(at));
        if !on_pin {
            return fail!("{}: label {net} at ({}, {}) nm lies on no {metal} pin shape of {net}", self.name, at.x, at.y);
        }
        self.labels.push(Label { layer: format!("{metal}.text"), at, text: net.to_string() });
        Ok(())
    }

    pub fn place(&mut self, cell: &str, trans: Transform) {
        self.instances.push(Instance { cell: cell.to_string(), trans });
    }

    /// Drawn rectangles and polygon boxes on one layer.
    pub fn on_layer<'a>(&'a self, layer: &'a str) -> impl Iterator<Item = &'a Shape> + 'a {
        self.shapes.iter().filter(move |(l, _)| l == layer).map(|(_, s)| s)
    }
}
