//! Nets of a flat layout

use std::collections::HashMap;

use crate::layout::{Cell, Rect};
use crate::tech::{
    CAPM, LI1, LICON, Layer, MCON, MET1, MET2, MET3, MET4, POLY, POLY_RES, TAP, VIA, VIA2, VIA3,
};

/// Layers that carry a net; diffusion is left out, so that no source or drain joins another
pub const CONDUCTORS: [Layer; 8] = [TAP, POLY, LI1, MET1, MET2, MET3, MET4, CAPM];

const BUCKET: i64 = 20_000;

/// Rectangles sorted into square buckets, for finding the ones near a rectangle
#[derive(Default)]
pub struct Index {
    buckets: HashMap<(i64, i64), Vec<usize>>,
}

impl Index {
    pub fn new<'a>(rects: impl Iterator<Item = (usize, &'a Rect)>) -> Index {
        let mut index = Index::default();
        for (i, r) in rects {
            index.insert(i, r);
        }
        index
    }

    pub fn insert(&mut self, i: usize, r: &Rect) {
        for key in keys(r) {
            self.buckets.entry(key).or_default().push(i);
        }
    }

    /// Every rectangle whose bucket meets `r`, each once, in index order; the caller tests each
    /// against `r`
    pub fn near(&self, r: &Rect) -> Vec<usize> {
        let mut out: Vec<usize> = keys(r)
            .filter_map(|k| self.buckets.get(&k))
            .flatten()
            .copied()
            .collect();
        out.sort_unstable();
        out.dedup();
        out
    }
}

fn keys(r: &Rect) -> impl Iterator<Item = (i64, i64)> {
    let (i0, i1) = (r.x0.div_euclid(BUCKET), r.x1.div_euclid(BUCKET));
    let (j0, j1) = (r.y0.div_euclid(BUCKET), r.y1.div_euclid(BUCKET));
    (i0..=i1).flat_map(move |i| (j0..=j1).map(move |j| (i, j)))
}

/// Rectangles that share area or a stretch of edge; a single corner point does not join them
pub fn joined(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

/// The part of `a` that `b` covers, if it has area
pub fn common(a: &Rect, b: &Rect) -> Option<Rect> {
    a.overlaps(b).then(|| {
        Rect::new(
            a.x0.max(b.x0),
            a.y0.max(b.y0),
            a.x1.min(b.x1),
            a.y1.min(b.y1),
        )
    })
}

/// What is left of `a` once `b` is taken out, as up to four rectangles
pub fn subtract(a: &Rect, b: &Rect) -> Vec<Rect> {
    let Some(c) = common(a, b) else {
        return vec![*a];
    };
    let mut out = Vec::new();
    if c.y0 > a.y0 {
        out.push(Rect::new(a.x0, a.y0, a.x1, c.y0));
    }
    if c.y1 < a.y1 {
        out.push(Rect::new(a.x0, c.y1, a.x1, a.y1));
    }
    if c.x0 > a.x0 {
        out.push(Rect::new(a.x0, c.y0, c.x0, c.y1));
    }
    if c.x1 < a.x1 {
        out.push(Rect::new(c.x1, c.y0, a.x1, c.y1));
    }
    out
}

/// Conductors of a layout, joined where shapes of one layer touch and where a cut lands on both
/// of its layers
///
/// A resistor body splits its poly into two heads. A via3 over capm joins met4 to the MiM top
/// plate, and elsewhere met4 to met3, so a top plate never joins the met3 under it.
pub struct Nets {
    pub shapes: Vec<(Layer, Rect)>,
    parent: Vec<usize>,
    index: HashMap<Layer, Index>,
}

impl Nets {
    pub fn trace(cell: &Cell) -> Nets {
        let bodies: Vec<Rect> = cell.on(POLY_RES).copied().collect();
        let body_index = Index::new(bodies.iter().enumerate());
        let mut shapes: Vec<(Layer, Rect)> = Vec::new();
        for s in cell.shapes.iter().filter(|s| CONDUCTORS.contains(&s.layer)) {
            if s.layer != POLY {
                shapes.push((s.layer, s.rect));
                continue;
            }

            // Cut the resistor bodies out of the poly
            let mut pieces = vec![s.rect];
            for b in body_index.near(&s.rect) {
                pieces = pieces
                    .iter()
                    .flat_map(|p| subtract(p, &bodies[b]))
                    .collect();
            }
            shapes.extend(pieces.into_iter().map(|p| (POLY, p)));
        }
        let index: HashMap<Layer, Index> = CONDUCTORS
            .iter()
            .map(|&l| {
                let on = shapes.iter().enumerate().filter(|(_, s)| s.0 == l);
                (l, Index::new(on.map(|(i, s)| (i, &s.1))))
            })
            .collect();
        let mut nets = Nets {
            parent: (0..shapes.len()).collect(),
            shapes,
            index,
        };

        // Shapes of one layer that touch
        for i in 0..nets.shapes.len() {
            let (layer, rect) = nets.shapes[i];
            for j in nets.index[&layer].near(&rect) {
                if j > i && joined(&rect, &nets.shapes[j].1) {
                    nets.join(i, j);
                }
            }
        }

        // Cuts
        for s in &cell.shapes {
            let layers: &[Layer] = match s.layer {
                l if l == LICON => &[TAP, POLY, LI1],
                l if l == MCON => &[LI1, MET1],
                l if l == VIA => &[MET1, MET2],
                l if l == VIA2 => &[MET2, MET3],
                l if l == VIA3 => {
                    if nets.on(CAPM, &s.rect).is_empty() {
                        &[MET3, MET4]
                    } else {
                        &[CAPM, MET4]
                    }
                }
                _ => continue,
            };
            let landed: Vec<usize> = layers.iter().flat_map(|&l| nets.on(l, &s.rect)).collect();
            for pair in landed.windows(2) {
                nets.join(pair[0], pair[1]);
            }
        }
        nets
    }

    fn find(&mut self, i: usize) -> usize {
        let mut root = i;
        while self.parent[root] != root {
            root = self.parent[root];
        }
        let mut i = i;
        while self.parent[i] != root {
            let next = self.parent[i];
            self.parent[i] = root;
            i = next;
        }
        root
    }

    fn join(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.find(a), self.find(b));
        if ra != rb {
            self.parent[ra.max(rb)] = ra.min(rb);
        }
    }

    /// Shapes on `layer` that share area with `r`
    pub fn on(&self, layer: Layer, r: &Rect) -> Vec<usize> {
        match self.index.get(&layer) {
            Some(index) => index
                .near(r)
                .into_iter()
                .filter(|&i| self.shapes[i].1.overlaps(r))
                .collect(),
            None => Vec::new(),
        }
    }

    /// Shapes on `layer` that touch `r`, by area or along an edge
    pub fn touching(&self, layer: Layer, r: &Rect) -> Vec<usize> {
        match self.index.get(&layer) {
            Some(index) => index
                .near(r)
                .into_iter()
                .filter(|&i| joined(&self.shapes[i].1, r))
                .collect(),
            None => Vec::new(),
        }
    }

    /// The net of a shape, as the least index of the shapes it joins
    pub fn net(&mut self, shape: usize) -> usize {
        self.find(shape)
    }
}
