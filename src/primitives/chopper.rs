//! Chopper quad of low-threshold transmission gates

use super::Built;
use super::mos::{MosDevice, MosSize, NWELL_NET, Row, RowSet, RowShapes, SUB_NET, ring_rows};
use crate::error::Result;
use crate::layout::{Cell, Orient, Rect, Transform, cut_grid};
use crate::tech::{
    MET2, MET3, MET4, METALS, NWELL, VIA2 as VIA2_LAYER, VIA3 as VIA3_LAYER, rules::*,
};

// Wiring of one gate and of the quad
const BUS_HEIGHT: i64 = 4000;
const TRUNK_WIDTH: i64 = 3000;
const TRUNK_GAP: i64 = 1000;
const ROW_GAP: i64 = 1500;
const DROP_WIDTH: i64 = 1000;
const DROP_SPACE: i64 = 600;
const LINE_WIDTH: i64 = 1000;
const LINE_SPACE: i64 = 400;
// Half the gap between the n-tap rings of the upper and lower gates, which the n-well fills;
// it keeps their nsdm apart (nsdm.1)
const CENTRE_GAP: i64 = 400;

/// Phase lines from the top of the middle band down: phase 1, its complement, phase 2, its
/// complement
pub const PHASES: [&str; 4] = ["p1", "p1_b", "p2", "p2_b"];

/// One transmission gate of the quad: its two terminals and its phase
struct Gate {
    name: &'static str,
    t1: &'static str,
    t2: &'static str,
    phase: usize,
    orient: Orient,
}

/// The four gates: a to x and b to y pass on phase 1, a to y and b to x on phase 2. Gate ax is
/// drawn in the upper left; the others are its mirror images, so every path sees the same wiring.
const GATES: [Gate; 4] = [
    Gate {
        name: "ax",
        t1: "a",
        t2: "x",
        phase: 1,
        orient: Orient::R0,
    },
    Gate {
        name: "ay",
        t1: "a",
        t2: "y",
        phase: 2,
        orient: Orient::MY,
    },
    Gate {
        name: "by",
        t1: "b",
        t2: "y",
        phase: 1,
        orient: Orient::R180,
    },
    Gate {
        name: "bx",
        t1: "b",
        t2: "x",
        phase: 2,
        orient: Orient::MX,
    },
];

/// Four transmission gates that pass a to x and b to y on phase 1 and swap them on phase 2
#[derive(Debug, Clone)]
pub struct ChopperQuad {
    pub name: String,
    pub n: MosSize,
    pub p: MosSize,
    pub n_fingers: usize,
    pub p_fingers: usize,
}

/// The drawn gate in the frame of the upper-left quadrant, whose corner at the quad's centre is
/// the origin
struct Drawn {
    cell: Cell,
    /// Gate buses of the nfet and the pfet row
    n_gate: Rect,
    p_gate: Rect,
    /// x of the four drop slots, left edges
    slots: [i64; 4],
    /// Top of the t1 trunk, where the quad's a or b pin sits
    t1_top: i64,
    left: i64,
}

impl ChopperQuad {
    pub fn new(
        name: &str,
        n: MosSize,
        p: MosSize,
        n_fingers: usize,
        p_fingers: usize,
    ) -> Result<ChopperQuad> {
        super::tgate::check_gate(name, "chopper gate", n, p, n_fingers, p_fingers)?;
        Ok(ChopperQuad {
            name: name.into(),
            n,
            p,
            n_fingers,
            p_fingers,
        })
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = ["a", "b", "x", "y"].iter().map(|s| s.to_string()).collect();
        ports.extend(PHASES.iter().map(|s| s.to_string()));
        ports.push(SUB_NET.into());
        ports.push(NWELL_NET.into());
        ports
    }

    /// The nfet and pfet rows of one gate between t1 and t2, driven by a phase and its complement
    fn rows(&self, t1: &str, t2: &str, on: &str, off: &str) -> Result<(RowSet, RowSet)> {
        let set = |size: MosSize, fingers: usize, gate: &str, name: &str| -> Result<RowSet> {
            let devices = vec![MosDevice {
                name: name.into(),
                d: t1.into(),
                g: gate.into(),
                s: t2.into(),
            }];
            let row = Row::new(&devices, &vec![0; fingers], t1, size.bulk())?;
            Ok(RowSet {
                size,
                devices,
                rows: vec![row],
                bus_nets: vec![t1.into(), t2.into()],
                gate_nets: vec![gate.into()],
                bus_height: BUS_HEIGHT,
                dummy_name: format!("{name}_dummy"),
            })
        };
        Ok((
            set(self.n, self.n_fingers, on, "n")?,
            set(self.p, self.p_fingers, off, "p")?,
        ))
    }

    /// Draw gate ax in its own frame
    fn draw_gate(&self) -> Result<Drawn> {
        let (nset, pset) = self.rows("a", "x", "p1", "p1_b")?;
        let mut cell = Cell::new(format!("{}_gate", self.name));

        // Rows of each flavour in a cell of their own, the pfet row nearest the centre
        let mut prow = Cell::new("p");
        let pshapes = pset.draw(&mut prow)?;
        let mut nrow = Cell::new("n");
        let nshapes = nset.draw(&mut nrow)?;
        let slot_band = 4 * DROP_WIDTH + 3 * DROP_SPACE;
        let pcentre = pshapes[0].diff.center().0;
        let ncentre = nshapes[0].diff.center().0;
        let band = |centre: i64| Rect::new(centre - slot_band / 2, 0, centre + slot_band / 2, 0);

        // Widen each row's content to the slot band, then ring it
        let content = |shapes: &[RowShapes], centre: i64| {
            let b = shapes[0].bbox;
            let s = band(centre);
            Rect::new(b.x0.min(s.x0 - 1000), b.y0, b.x1.max(s.x1 + 1000), b.y1)
        };
        let pring = ring_rows(&mut prow, &self.p, content(&pshapes, pcentre), &pshapes);
        let nring = ring_rows(&mut nrow, &self.n, content(&nshapes, ncentre), &nshapes);

        // Stack: the pfet ring's n-well starts at y = 0, the nfet ring above it
        let p_dx = -pcentre;
        let p_dy = -pring.outer().y0 + CENTRE_GAP;
        let n_dx = -ncentre;
        let n_dy = p_dy + pring.outer().y1 + NWELL_ENCLOSE_TAP + ROW_GAP - nring.outer().y0;
        cell.place(&prow, Transform::shift(p_dx, p_dy));
        cell.place(&nrow, Transform::shift(n_dx, n_dy));
        let shift = |r: &Rect, dx: i64, dy: i64| r.shifted(dx, dy);
        let pouter = shift(&pring.outer(), p_dx, p_dy);
        let nouter = shift(&nring.outer(), n_dx, n_dy);

        // Trunks: t1 beside the centre line on the right, t2 on the left
        let x_right = pouter.x1.max(nouter.x1) + TRUNK_GAP;
        let x_left = pouter.x0.min(nouter.x0) - TRUNK_GAP;
        let sd: Vec<(String, Rect)> = pshapes[0]
            .buses
            .iter()
            .map(|(n, r)| (n.clone(), shift(r, p_dx, p_dy)))
            .chain(
                nshapes[0]
                    .buses
                    .iter()
                    .map(|(n, r)| (n.clone(), shift(r, n_dx, n_dy))),
            )
            .collect();
        let span = |net: &str| {
            sd.iter()
                .filter(|(n, _)| n == net)
                .map(|(_, r)| *r)
                .reduce(|a, b| a.union(&b))
                .expect("a bus of each terminal")
        };
        let (t1_span, t2_span) = (span("a"), span("x"));
        let t1 = Rect::new(x_right, t1_span.y0, x_right + TRUNK_WIDTH, t1_span.y1);
        let t2 = Rect::new(x_left - TRUNK_WIDTH, 0, x_left, t2_span.y1);
        cell.rect(MET3, t1);
        cell.rect(MET3, t2);
        for (net, bus) in &sd {
            let trunk = if net == "a" { t1 } else { t2 };
            cell.rect(
                MET2,
                bus.union(&Rect::new(trunk.x0, bus.y0, trunk.x1, bus.y1)),
            );
            let landing = Rect::new(trunk.x0, bus.y0, trunk.x1, bus.y1);
            for c in cut_grid(&landing, VIA2, VIA2_SPACE, MET2_ENCLOSE_VIA2) {
                cell.rect(VIA2_LAYER, c);
            }
        }

        // Gate buses widened over the slot band
        let n_gate = shift(&nshapes[0].gate_buses[0].1, n_dx, n_dy);
        let p_gate = shift(&pshapes[0].gate_buses[0].1, p_dx, p_dy);
        let s = band(0);
        let n_gate = n_gate.union(&Rect::new(s.x0, n_gate.y0, s.x1, n_gate.y1));
        let p_gate = p_gate.union(&Rect::new(s.x0, p_gate.y0, s.x1, p_gate.y1));
        cell.rect(MET2, n_gate);
        cell.rect(MET2, p_gate);

        // N-well across the gap to the centre line, so that the quad's wells join
        let well = pouter.grow(NWELL_ENCLOSE_TAP);
        cell.rect(NWELL, Rect::new(well.x0, 0, t1.x1, well.y1));

        // Shift the frame so that the t1 trunk ends on the vertical centre line
        let dx = -t1.x1;
        cell.translate(dx, 0);
        let slots = [0, 1, 2, 3].map(|k| s.x0 + k * (DROP_WIDTH + DROP_SPACE) + dx);
        Ok(Drawn {
            cell,
            n_gate: n_gate.shifted(dx, 0),
            p_gate: p_gate.shifted(dx, 0),
            slots,
            t1_top: t1.y1,
            left: t2.x0 + dx,
        })
    }

    pub fn build(&self) -> Result<Built> {
        let drawn = self.draw_gate()?;
        let mut layout = Cell::new(self.name.clone());
        let mut devices = Vec::new();
        let line_pitch = LINE_WIDTH + LINE_SPACE;
        let line_y1 = |k: usize| 2 * line_pitch - LINE_SPACE / 2 - k as i64 * line_pitch;
        let line = |k: usize| Rect::new(0, line_y1(k) - LINE_WIDTH, 0, line_y1(k));
        let mut drops: Vec<Rect> = Vec::new();
        for gate in &GATES {
            let (on, off) = if gate.phase == 1 {
                (PHASES[0], PHASES[1])
            } else {
                (PHASES[2], PHASES[3])
            };
            let (nset, pset) = self.rows(gate.t1, gate.t2, on, off)?;
            devices.extend(nset.devices(&format!("{}_", gate.name))?);
            devices.extend(pset.devices(&format!("{}_", gate.name))?);
            let t = Transform {
                orient: gate.orient,
                dx: 0,
                dy: 0,
            };
            layout.place(&drawn.cell, t);

            // Drops from the gate buses to the phase lines, in slots apart from the mirror gate
            let upper = matches!(gate.orient, Orient::R0 | Orient::MY);
            let first_slot = if upper { 0 } else { 2 };
            for (j, (bus, phase)) in [(drawn.n_gate, on), (drawn.p_gate, off)].iter().enumerate() {
                let k = PHASES.iter().position(|p| p == phase).expect("a phase");
                let x0 = drawn.slots[first_slot + j];
                let (l0, l1) = (line(k).y0, line(k).y1);
                // Lines sit in the quad's frame; express them in the gate's frame
                let (ly0, ly1) = if upper { (l0, l1) } else { (-l1, -l0) };
                let drop = Rect::new(x0, ly0.min(bus.y0), x0 + DROP_WIDTH, ly1.max(bus.y1));
                let placed = t.rect(&drop);
                layout.rect(MET3, placed);
                drops.push(placed);
                let at_bus = t.rect(&Rect::new(x0, bus.y0, x0 + DROP_WIDTH, bus.y1));
                for c in cut_grid(&at_bus, VIA2, VIA2_SPACE, MET2_ENCLOSE_VIA2) {
                    layout.rect(VIA2_LAYER, c);
                }
                let at_line = Rect::new(placed.x0, l0, placed.x1, l1);
                for c in cut_grid(&at_line, VIA3, VIA3_SPACE, MET3_ENCLOSE_VIA3) {
                    layout.rect(VIA3_LAYER, c);
                }
            }
        }

        // Phase lines across the drops, each with its pin at the left end
        let x0 = drops.iter().map(|d| d.x0).min().unwrap_or(0);
        let x1 = drops.iter().map(|d| d.x1).max().unwrap_or(0);
        for (k, phase) in PHASES.iter().enumerate() {
            let l = line(k);
            let full = Rect::new(x0, l.y0, x1, l.y1);
            layout.rect(MET4, full);
            layout.port(phase, METALS[4], Rect::new(x0, l.y0, x0 + LINE_WIDTH, l.y1));
        }

        // Pins on the centre lines: a and b at the ends of their trunk, x and y on theirs
        let t1 = TRUNK_WIDTH;
        layout.port(
            "a",
            METALS[3],
            Rect::new(-t1, drawn.t1_top - t1, t1, drawn.t1_top),
        );
        layout.port(
            "b",
            METALS[3],
            Rect::new(-t1, -drawn.t1_top, t1, -drawn.t1_top + t1),
        );
        let side = Rect::new(drawn.left, -t1 / 2, drawn.left + TRUNK_WIDTH, t1 / 2);
        layout.port("x", METALS[3], side);
        layout.port(
            "y",
            METALS[3],
            Transform {
                orient: Orient::MY,
                dx: 0,
                dy: 0,
            }
            .rect(&side),
        );

        // Ring pins: the substrate through each nfet ring, the n-well through each pfet ring
        Ok(super::tgate::gate_cell(&self.name, self.ports(), devices, layout))
    }
}
