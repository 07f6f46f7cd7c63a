//! Nets of a flat layout, traced through metal and cuts, for tests that read placement from shapes
#![allow(dead_code)]

use std::collections::BTreeMap;

use terac::layout::{Cell, Rect};
use terac::tech::{CAPM, LI1, Layer, MCON, MET1, MET2, MET3, MET4, VIA, VIA2, VIA3, metal_of};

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
        let mut names: BTreeMap<usize, Vec<String>> = BTreeMap::new();
        for l in &cell.labels {
            let Some(metal) = metal_of(l.layer) else {
                continue;
            };
            if let Some(i) = by_layer.get(metal.drawn.name).and_then(|list| {
                list.iter()
                    .copied()
                    .find(|&i| shapes[i].1.contains(l.x, l.y))
            }) {
                let root = find(&mut parent, i);
                let list = names.entry(root).or_default();
                if !list.contains(&l.text) {
                    list.push(l.text.clone());
                }
            }
        }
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
        let root = find(&mut self.parent, shape);
        match self.names.get(&root) {
            None => "?".into(),
            Some(list) => list.join("+"),
        }
    }
}
