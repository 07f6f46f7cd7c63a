//! Guard rings and the regions they enclose

use std::collections::{BTreeSet, HashSet, VecDeque};

use super::nets::{Nets, common};
use crate::layout::Rect;
use crate::tech::{LI1, MET1, TAP};

/// One piece of ring material, where tap, li1 and met1 overlap, with the three shapes it comes from
#[derive(Debug, Clone, Copy)]
struct Piece {
    rect: Rect,
    shapes: [usize; 3],
}

/// Ring material that touches itself by area: a closed ring, a broken one or a patch
#[derive(Debug, Clone)]
pub struct Ring {
    pub bbox: Rect,
    /// Nets of the tap, li1 and met1 that make it; one net in a ring that is contacted through
    pub nets: BTreeSet<usize>,
}

/// Space that no ring material crosses, and the rings along its edge
#[derive(Debug, Clone)]
pub struct Region {
    /// Reaches the edge of the layout, so no ring closes around it
    pub outside: bool,
    pub bbox: Rect,
    pub rings: BTreeSet<usize>,
}

/// Where a point lies: in a region, or on ring material
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Spot {
    Region(usize),
    Ring(usize),
}

/// The layout cut into cells at every edge of ring material, each cell either ring or space
pub struct Rings {
    xs: Vec<i64>,
    ys: Vec<i64>,
    /// Ring or region of every grid cell, column by column
    cells: Vec<Spot>,
    pub rings: Vec<Ring>,
    pub regions: Vec<Region>,
    /// Rings that close around a region
    closing: BTreeSet<usize>,
}

/// Grid cells beside cell (i, j): those sharing an edge, and with `corners` those sharing a corner
fn neighbours(i: usize, j: usize, nx: usize, ny: usize, corners: bool) -> Vec<usize> {
    let mut out = Vec::new();
    for (di, dj) in [
        (-1, 0),
        (1, 0),
        (0, -1),
        (0, 1),
        (-1, -1),
        (-1, 1),
        (1, -1),
        (1, 1),
    ] {
        if !corners && di != 0 && dj != 0 {
            continue;
        }
        let (a, b) = (i as i64 + di, j as i64 + dj);
        if a >= 0 && b >= 0 && a < nx as i64 && b < ny as i64 {
            out.push(a as usize * ny + b as usize);
        }
    }
    out
}

/// The cells joined to `start` through cells that `member` accepts, along an edge, and with
/// `corners` at a corner too
fn flood(
    start: usize,
    nx: usize,
    ny: usize,
    corners: bool,
    member: impl Fn(usize) -> bool,
) -> Vec<usize> {
    let mut seen = HashSet::from([start]);
    let mut queue = VecDeque::from([start]);
    let mut out = Vec::new();
    while let Some(c) = queue.pop_front() {
        out.push(c);
        for n in neighbours(c / ny, c % ny, nx, ny, corners) {
            if member(n) && seen.insert(n) {
                queue.push_back(n);
            }
        }
    }
    out
}

fn slot(edges: &[i64], v: i64) -> usize {
    edges
        .partition_point(|&e| e <= v)
        .saturating_sub(1)
        .min(edges.len() - 2)
}

impl Rings {
    /// Find the ring material of a layout and the regions it bounds inside `extent`
    pub fn find(nets: &mut Nets, extent: &Rect) -> Rings {
        // Tap, li1 and met1 over one another
        let mut pieces: Vec<Piece> = Vec::new();
        let taps: Vec<usize> = (0..nets.shapes.len())
            .filter(|&i| nets.shapes[i].0 == TAP)
            .collect();
        for t in taps {
            let tap = nets.shapes[t].1;
            for l in nets.on(LI1, &tap) {
                let Some(both) = common(&tap, &nets.shapes[l].1) else {
                    continue;
                };
                for m in nets.on(MET1, &both) {
                    if let Some(rect) = common(&both, &nets.shapes[m].1) {
                        pieces.push(Piece {
                            rect,
                            shapes: [t, l, m],
                        });
                    }
                }
            }
        }

        // Grid lines at every piece edge, inside a margin around everything
        let outer = pieces
            .iter()
            .fold(*extent, |a, p| a.union(&p.rect))
            .grow(1000);
        let mut xs: Vec<i64> = vec![outer.x0, outer.x1];
        let mut ys: Vec<i64> = vec![outer.y0, outer.y1];
        for p in &pieces {
            xs.extend([p.rect.x0, p.rect.x1]);
            ys.extend([p.rect.y0, p.rect.y1]);
        }
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let (nx, ny) = (xs.len() - 1, ys.len() - 1);

        // Mark the cells under ring material with the piece that covers them
        const SPACE: usize = usize::MAX;
        let mut piece_of = vec![SPACE; nx * ny];
        for (k, p) in pieces.iter().enumerate() {
            let (i0, i1) = (slot(&xs, p.rect.x0), xs.partition_point(|&e| e < p.rect.x1));
            let (j0, j1) = (slot(&ys, p.rect.y0), ys.partition_point(|&e| e < p.rect.y1));
            for i in i0..i1 {
                for j in j0..j1 {
                    piece_of[i * ny + j] = k;
                }
            }
        }

        // Label ring material joined by area
        let cell_box = |members: &[usize]| {
            members
                .iter()
                .map(|&c| Rect::new(xs[c / ny], ys[c % ny], xs[c / ny + 1], ys[c % ny + 1]))
                .reduce(|a, b| a.union(&b))
                .expect("a cell")
        };
        let mut labels: Vec<Option<Spot>> = vec![None; nx * ny];
        let mut rings: Vec<Ring> = Vec::new();
        for start in 0..nx * ny {
            if piece_of[start] == SPACE || labels[start].is_some() {
                continue;
            }
            let members = flood(start, nx, ny, false, |n| piece_of[n] != SPACE);
            let mut ring_nets = BTreeSet::new();
            for &c in &members {
                labels[c] = Some(Spot::Ring(rings.len()));
                for &s in &pieces[piece_of[c]].shapes {
                    ring_nets.insert(nets.net(s));
                }
            }
            rings.push(Ring {
                bbox: cell_box(&members),
                nets: ring_nets,
            });
        }

        // Label space joined by area or at a corner, so that a ring closed only at a corner point
        // lets its region out
        let mut regions: Vec<Region> = Vec::new();
        for start in 0..nx * ny {
            if labels[start].is_some() {
                continue;
            }
            let members = flood(start, nx, ny, true, |n| piece_of[n] == SPACE);
            let mut region = Region {
                outside: false,
                bbox: cell_box(&members),
                rings: BTreeSet::new(),
            };
            for &c in &members {
                labels[c] = Some(Spot::Region(regions.len()));
                let (i, j) = (c / ny, c % ny);
                region.outside |= i == 0 || j == 0 || i + 1 == nx || j + 1 == ny;
                for n in neighbours(i, j, nx, ny, true) {
                    if let Some(Spot::Ring(k)) = labels[n] {
                        region.rings.insert(k);
                    }
                }
            }
            regions.push(region);
        }
        let cells: Vec<Spot> = labels
            .into_iter()
            .map(|l| l.expect("every cell is labelled"))
            .collect();
        let mut found = Rings {
            xs,
            ys,
            cells,
            rings,
            regions,
            closing: BTreeSet::new(),
        };
        found.closing = (0..found.regions.len())
            .filter_map(|k| found.enclosing(k))
            .collect();
        found
    }
    /// How many rings close around a region
    pub fn closed(&self) -> usize {
        self.closing.len()
    }

    /// The region or ring under a point
    pub fn at(&self, x: i64, y: i64) -> Spot {
        let (i, j) = (slot(&self.xs, x), slot(&self.ys, y));
        self.cells[i * (self.ys.len() - 1) + j]
    }

    /// The ring that closes around a region: the one beside it whose bounding box holds the
    /// region's
    pub fn enclosing(&self, region: usize) -> Option<usize> {
        let r = &self.regions[region];
        if r.outside {
            return None;
        }
        r.rings.iter().copied().find(|&k| {
            let b = &self.rings[k].bbox;
            b.x0 <= r.bbox.x0 && b.y0 <= r.bbox.y0 && b.x1 >= r.bbox.x1 && b.y1 >= r.bbox.y1
        })
    }

    /// Closed rings inside a region: rings beside it, other than its own, that enclose a region
    pub fn inner(&self, region: usize) -> Vec<usize> {
        let own = self.enclosing(region);
        self.regions[region]
            .rings
            .iter()
            .copied()
            .filter(|k| Some(*k) != own && self.closing.contains(k))
            .collect()
    }
}
