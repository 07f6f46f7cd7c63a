//! Nets of a flat layout, traced through metal and cuts, for tests that read placement from shapes
#![allow(dead_code)]

use std::collections::BTreeMap;

use terac::check::nets::Index;
use terac::layout::{Cell, Rect};
use terac::tech::{
    CAPM, LI1, LICON, Layer, MCON, MET1, MET2, MET3, MET4, POLY, VIA, VIA2, VIA3, metal_of,
};

/// Closed rectangles that overlap or share an edge
pub fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

fn find(parent: &mut [usize], i: usize) -> usize {
    let mut r = i;
    while parent[r] != r {
        r = parent[r];
    }
    let mut i = i;
    while parent[i] != r {
        let next = parent[i];
        parent[i] = r;
        i = next;
    }
    r
}

fn join(parent: &mut [usize], a: usize, b: usize) {
    let (ra, rb) = (find(parent, a), find(parent, b));
    if ra != rb {
        parent[ra.max(rb)] = ra.min(rb);
    }
}

/// Names of the traced nets by root shape, from the labels on metal; `locate` finds the shape on
/// a drawn metal layer under a label
fn label_names(
    cell: &Cell,
    parent: &mut [usize],
    locate: impl Fn(Layer, i64, i64) -> Option<usize>,
) -> BTreeMap<usize, Vec<String>> {
    let mut names: BTreeMap<usize, Vec<String>> = BTreeMap::new();
    for l in &cell.labels {
        let Some(metal) = metal_of(l.layer) else {
            continue;
        };
        if let Some(i) = locate(metal.drawn, l.x, l.y) {
            let root = find(parent, i);
            let list = names.entry(root).or_default();
            if !list.contains(&l.text) {
                list.push(l.text.clone());
            }
        }
    }
    names
}

fn net_name(parent: &mut [usize], names: &BTreeMap<usize, Vec<String>>, shape: usize) -> String {
    let root = find(parent, shape);
    match names.get(&root) {
        None => "?".into(),
        Some(list) => list.join("+"),
    }
}

/// Conductors of a layout: every shape on li1, met1 to met4 and capm, joined where shapes of one
/// layer touch and where a cut overlaps both of its layers. A via3 cut over capm joins met4 to the
/// capm (the MiM top plate), and elsewhere met4 to met3; capm is never joined to the met3 under it.
pub struct Nets {
    pub shapes: Vec<(Layer, Rect)>,
    parent: Vec<usize>,
    names: BTreeMap<usize, Vec<String>>,
}

impl Nets {
    pub fn trace(cell: &Cell) -> Nets {
        let conductors = [LI1, MET1, MET2, MET3, MET4, CAPM];
        let shapes: Vec<(Layer, Rect)> = cell
            .shapes
            .iter()
            .filter(|s| conductors.contains(&s.layer))
            .map(|s| (s.layer, s.rect))
            .collect();
        let mut parent: Vec<usize> = (0..shapes.len()).collect();
        let on = |layer: Layer| -> Vec<usize> {
            (0..shapes.len())
                .filter(|&i| shapes[i].0 == layer)
                .collect()
        };
        let by_layer: BTreeMap<&str, Vec<usize>> =
            conductors.iter().map(|l| (l.name, on(*l))).collect();

        // Shapes of one layer that touch
        for list in by_layer.values() {
            for (k, &i) in list.iter().enumerate() {
                for &j in &list[k + 1..] {
                    if touches(&shapes[i].1, &shapes[j].1) {
                        join(&mut parent, i, j);
                    }
                }
            }
        }

        // Cuts
        let capm = &by_layer[CAPM.name];
        for s in &cell.shapes {
            let pair = if s.layer == MCON {
                Some((LI1, MET1))
            } else if s.layer == VIA {
                Some((MET1, MET2))
            } else if s.layer == VIA2 {
                Some((MET2, MET3))
            } else if s.layer == VIA3 {
                let over_capm = capm.iter().any(|&i| shapes[i].1.overlaps(&s.rect));
                Some((if over_capm { CAPM } else { MET3 }, MET4))
            } else {
                None
            };
            let Some((a, b)) = pair else { continue };
            let hit = |layer: Layer| {
                by_layer[layer.name]
                    .iter()
                    .copied()
                    .find(|&i| shapes[i].1.overlaps(&s.rect))
            };
            if let (Some(i), Some(j)) = (hit(a), hit(b)) {
                join(&mut parent, i, j);
            }
        }

        // Names from labels on metal
        let names = label_names(cell, &mut parent, |layer, x, y| {
            by_layer
                .get(layer.name)
                .and_then(|list| list.iter().copied().find(|&i| shapes[i].1.contains(x, y)))
        });
        Nets {
            shapes,
            parent,
            names,
        }
    }

    /// Index of the first shape on a layer that contains the given rectangle
    pub fn shape_over(&self, layer: Layer, r: &Rect) -> Option<usize> {
        (0..self.shapes.len()).find(|&i| {
            let (l, s) = self.shapes[i];
            l == layer && s.x0 <= r.x0 && s.y0 <= r.y0 && s.x1 >= r.x1 && s.y1 >= r.y1
        })
    }

    /// The label of a shape's net: its one name, "?" for an unlabelled net, or the names joined
    /// by '+' where labels of several names meet
    pub fn name(&mut self, shape: usize) -> String {
        net_name(&mut self.parent, &self.names, shape)
    }
}

/// Conductors from poly up: as `Nets`, and poly joined to li1 through a licon over poly, so that
/// a gate finger takes the name of the net its gate is wired to. Shapes are bucketed by position,
/// so that cells of thousands of fingers trace in time near their shape count.
pub struct PolyNets {
    pub shapes: Vec<(Layer, Rect)>,
    parent: Vec<usize>,
    names: BTreeMap<usize, Vec<String>>,
    buckets: BTreeMap<Layer, Index>,
}

impl PolyNets {
    pub fn trace(cell: &Cell) -> PolyNets {
        let conductors = [POLY, LI1, MET1, MET2, MET3, MET4, CAPM];
        let shapes: Vec<(Layer, Rect)> = cell
            .shapes
            .iter()
            .filter(|s| conductors.contains(&s.layer))
            .map(|s| (s.layer, s.rect))
            .collect();
        let mut buckets: BTreeMap<Layer, Index> =
            conductors.iter().map(|&l| (l, Index::default())).collect();
        for (i, (layer, r)) in shapes.iter().enumerate() {
            buckets.get_mut(layer).expect("a conductor").insert(i, r);
        }
        let mut parent: Vec<usize> = (0..shapes.len()).collect();

        // Join shapes of one layer that touch
        for (i, (layer, r)) in shapes.iter().enumerate() {
            for j in buckets[layer].near(r) {
                if j > i && touches(r, &shapes[j].1) {
                    join(&mut parent, i, j);
                }
            }
        }

        // Join the two layers of every cut
        let hits = |layer: Layer, r: &Rect| -> Vec<usize> {
            buckets[&layer]
                .near(r)
                .into_iter()
                .filter(|&i| shapes[i].1.overlaps(r))
                .collect()
        };
        for s in &cell.shapes {
            let pair = if s.layer == LICON {
                Some((POLY, LI1))
            } else if s.layer == MCON {
                Some((LI1, MET1))
            } else if s.layer == VIA {
                Some((MET1, MET2))
            } else if s.layer == VIA2 {
                Some((MET2, MET3))
            } else if s.layer == VIA3 {
                let over_capm = !hits(CAPM, &s.rect).is_empty();
                Some((if over_capm { CAPM } else { MET3 }, MET4))
            } else {
                None
            };
            let Some((a, b)) = pair else { continue };
            let (below, above) = (hits(a, &s.rect), hits(b, &s.rect));
            for &i in &below {
                for &j in &above {
                    join(&mut parent, i, j);
                }
            }
        }

        // Name nets from labels on metal
        let names = label_names(cell, &mut parent, |layer, x, y| {
            let spot = Rect::new(x, y, x, y);
            buckets[&layer]
                .near(&spot)
                .into_iter()
                .find(|&i| shapes[i].1.contains(x, y))
        });
        PolyNets {
            shapes,
            parent,
            names,
            buckets,
        }
    }

    /// Index of the first shape on a layer that contains the given rectangle
    pub fn shape_over(&self, layer: Layer, r: &Rect) -> Option<usize> {
        self.buckets.get(&layer)?.near(r).into_iter().find(|&i| {
            let s = self.shapes[i].1;
            s.x0 <= r.x0 && s.y0 <= r.y0 && s.x1 >= r.x1 && s.y1 >= r.y1
        })
    }

    /// The label of a shape's net: its one name, "?" for an unlabelled net, or the names joined
    /// by '+' where labels of several names meet
    pub fn name(&mut self, shape: usize) -> String {
        net_name(&mut self.parent, &self.names, shape)
    }
}
