//! Layout cells, shapes and labels

pub mod gds;
pub mod lef;

use crate::tech::Layer;

/// Axis-aligned rectangle in nm
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn center(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn contains(&self, x: i64, y: i64) -> bool {
        x >= self.x0 && x <= self.x1 && y >= self.y0 && y <= self.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn shifted(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
}

/// Square cuts of `size` at `space`, centred in `area` with at least `margin` to its edges
pub fn cut_grid(area: &Rect, size: i64, space: i64, margin: i64) -> Vec<Rect> {
    let fit = |len: i64| ((len - 2 * margin + space) / (size + space)).max(0);
    let (nx, ny) = (fit(area.width()), fit(area.height()));
    let offset = |len: i64, n: i64| {
        let span = n * size + (n - 1) * space;
        let o = (len - span) / 2;
        o - o.rem_euclid(crate::tech::GRID)
    };
    let mut cuts = Vec::new();
    if nx == 0 || ny == 0 {
        return cuts;
    }
    let (x0, y0) = (
        area.x0 + offset(area.width(), nx),
        area.y0 + offset(area.height(), ny),
    );
    for j in 0..ny {
        for i in 0..nx {
            let x = x0 + i * (size + space);
            let y = y0 + j * (size + space);
            cuts.push(Rect::new(x, y, x + size, y + size));
        }
    }
    cuts
}

/// Orientation of a placed cell: a rotation, or a mirror about an axis through the origin
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Orient {
    R0,
    R90,
    R180,
    R270,
    /// Mirror about the x axis (y becomes -y)
    MX,
    /// Mirror about the y axis (x becomes -x)
    MY,
}

/// Orientation about the origin, then a shift
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Transform {
    pub orient: Orient,
    pub dx: i64,
    pub dy: i64,
}

impl Transform {
    pub fn shift(dx: i64, dy: i64) -> Transform {
        Transform {
            orient: Orient::R0,
            dx,
            dy,
        }
    }

    pub fn point(&self, x: i64, y: i64) -> (i64, i64) {
        let (x, y) = match self.orient {
            Orient::R0 => (x, y),
            Orient::R90 => (-y, x),
            Orient::R180 => (-x, -y),
            Orient::R270 => (y, -x),
            Orient::MX => (x, -y),
            Orient::MY => (-x, y),
        };
        (x + self.dx, y + self.dy)
    }

    pub fn rect(&self, r: &Rect) -> Rect {
        let (x0, y0) = self.point(r.x0, r.y0);
        let (x1, y1) = self.point(r.x1, r.y1);
        Rect::new(x0, y0, x1, y1)
    }
}

/// A rectangle on one layer
#[derive(Debug, Clone, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A text label that names the net under it
#[derive(Debug, Clone, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A pin shape of a port, drawn on a metal's pin layer
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// One flat layout cell
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell {
            name: name.into(),
            ..Default::default()
        }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// Add a port: the drawn metal, its pin shape and a label at its centre
    pub fn port(&mut self, net: &str, metal: crate::tech::Metal, rect: Rect) {
        self.rect(metal.drawn, rect);
        self.rect(metal.pin, rect);
        let (x, y) = rect.center();
        self.labels.push(Label {
            layer: metal.label,
            text: net.to_string(),
            x,
            y,
        });
        self.pins.push(Pin {
            net: net.to_string(),
            layer: metal.drawn,
            rect,
        });
    }

    /// Place an instance of another cell; its shapes, labels and pins are copied in flat
    pub fn place(&mut self, child: &Cell, t: Transform) {
        for s in &child.shapes {
            self.shapes.push(Shape {
                layer: s.layer,
                rect: t.rect(&s.rect),
            });
        }
        for l in &child.labels {
            let (x, y) = t.point(l.x, l.y);
            self.labels.push(Label {
                layer: l.layer,
                text: l.text.clone(),
                x,
                y,
            });
        }
        for p in &child.pins {
            self.pins.push(Pin {
                net: p.net.clone(),
                layer: p.layer,
                rect: t.rect(&p.rect),
            });
        }
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes
            .iter()
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes
            .iter()
            .filter(move |s| s.layer == layer)
            .map(|s| &s.rect)
    }

    pub fn translate(&mut self, dx: i64, dy: i64) {
        let moved = std::mem::take(self);
        self.name = moved.name.clone();
        self.place(&moved, Transform::shift(dx, dy));
    }

    /// Port names in the order they were first drawn
    pub fn port_names(&self) -> Vec<String> {
        let mut names: Vec<String> = Vec::new();
        for p in &self.pins {
            if !names.contains(&p.net) {
                names.push(p.net.clone());
            }
        }
        names
    }
}
