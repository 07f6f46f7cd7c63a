//! Transmission gate for trim switches

use super::Built;
use super::mos::{MosDevice, MosSize, NWELL_NET, Row, RowSet, RowShapes, SUB_NET, ring_rows};
use crate::error::{Error, Result};
use crate::layout::{Cell, Rect, Transform, cut_grid};
use crate::netlist::{Device, Subckt};
use crate::tech::{MET2, MET3, METALS, Metal, VIA2 as VIA2_LAYER, rules::*};

// Wiring
const BUS_HEIGHT: i64 = 800;
const TRUNK_WIDTH: i64 = 1000;
const PIN_LENGTH: i64 = 1000;
// From the pfet ring's n-well to the nfet ring's p-tap; diff/tap.11 asks 0.13 um, and the
// p-tap's psdm then stays clear of the n-tap's nsdm
const WELL_GAP: i64 = 300;

const _: () = {
    assert!(TRUNK_WIDTH >= VIA2 + 2 * MET3_ENCLOSE_VIA2 && TRUNK_WIDTH >= MET3_MIN_WIDTH);
    assert!(BUS_HEIGHT >= VIA2 + 2 * MET2_ENCLOSE_VIA2);
    assert!(WELL_GAP >= 130);
};

/// Signal ports, each with one met3 pin on the top edge; left to right the pins are a, on_b, on
/// and b
pub const SIGNAL_PORTS: [&str; 4] = ["a", "b", "on", "on_b"];

/// Metal of the signal pins
pub const PIN_METAL: Metal = METALS[3];

/// Least gap between the outlines of two gates side by side in one orientation. Two gates of
/// tgate_trim 0.2 um apart passed the kit's DRC; abutted, or abutted with the second mirrored,
/// they did not.
pub const SIDE_GAP: i64 = 200;

/// One low-threshold transmission gate between a and b: an nfet row gated by on in a p-tap ring
/// (sub), beside a pfet row gated by on_b in an n-tap ring in n-well (vnw)
#[derive(Debug, Clone)]
pub struct TransGate {
    pub name: String,
    pub n: MosSize,
    pub p: MosSize,
    pub n_fingers: usize,
    pub p_fingers: usize,
}

/// The signal pins and the outline of a built gate, in the cell's own frame, whose lower-left
/// corner is the origin
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct GatePins {
    pub a: Rect,
    pub b: Rect,
    pub on: Rect,
    pub on_b: Rect,
    pub outline: Rect,
}

impl GatePins {
    /// Read the pins back from the layout of a built gate: one met3 pin of each signal port
    pub fn of(built: &Built) -> Result<GatePins> {
        let cell = &built.layout;
        let fail = |why: String| Error::Cell {
            cell: cell.name.clone(),
            why,
        };
        let pin = |net: &str| -> Result<Rect> {
            let found: Vec<Rect> = cell
                .pins
                .iter()
                .filter(|p| p.net == net && p.layer == PIN_METAL.drawn)
                .map(|p| p.rect)
                .collect();
            match found.as_slice() {
                [r] => Ok(*r),
                _ => Err(fail(format!(
                    "has {} met3 pins of {net}; a gate has one",
                    found.len()
                ))),
            }
        };
        let outline = cell.bbox().ok_or_else(|| fail("has no shapes".into()))?;
        Ok(GatePins {
            a: pin("a")?,
            b: pin("b")?,
            on: pin("on")?,
            on_b: pin("on_b")?,
            outline,
        })
    }
}

/// Refuse a gate that is not an nfet_01v8_lvt beside a pfet_01v8_lvt, or has no finger of either
pub(crate) fn check_gate(
    name: &str,
    kind: &str,
    n: MosSize,
    p: MosSize,
    n_fingers: usize,
    p_fingers: usize,
) -> Result<()> {
    if n.flavour.is_p() || !p.flavour.is_p() || !n.flavour.is_lvt() || !p.flavour.is_lvt() {
        return Err(Error::Cell {
            cell: name.into(),
            why: format!("a {kind} is an nfet_01v8_lvt beside a pfet_01v8_lvt"),
        });
    }
    for (what, f) in [("n_fingers", n_fingers), ("p_fingers", p_fingers)] {
        if f == 0 {
            return Err(Error::Cell {
                cell: name.into(),
                why: format!("{what} = 0; a {kind} needs at least one finger of each device"),
            });
        }
    }
    Ok(())
}

impl TransGate {
    pub fn new(
        name: &str,
        n: MosSize,
        p: MosSize,
        n_fingers: usize,
        p_fingers: usize,
    ) -> Result<TransGate> {
        check_gate(name, "transmission gate", n, p, n_fingers, p_fingers)?;
        Ok(TransGate {
            name: name.into(),
            n,
            p,
            n_fingers,
            p_fingers,
        })
    }

    pub fn ports(&self) -> Vec<String> {
        ["a", "b", "on", "on_b", SUB_NET, NWELL_NET]
            .iter()
            .map(|s| s.to_string())
            .collect()
    }

    /// The nfet and the pfet row between a and b
    pub fn rows(&self) -> Result<(RowSet, RowSet)> {
        let set = |size: MosSize, fingers: usize, gate: &str, name: &str| -> Result<RowSet> {
            let devices = vec![MosDevice {
                name: name.into(),
                d: "a".into(),
                g: gate.into(),
                s: "b".into(),
            }];
            let row = Row::new(&devices, &vec![0; fingers], "a", size.bulk())?;
            Ok(RowSet {
                size,
                devices,
                rows: vec![row],
                bus_nets: vec!["a".into(), "b".into()],
                gate_nets: vec![gate.into()],
                bus_height: BUS_HEIGHT,
                dummy_name: format!("{name}_dummy"),
            })
        };
        Ok((
            set(self.n, self.n_fingers, "on", "n")?,
            set(self.p, self.p_fingers, "on_b", "p")?,
        ))
    }

    pub fn build(&self) -> Result<Built> {
        let (nset, pset) = self.rows()?;
        let mut devices = nset.devices("")?;
        devices.extend(pset.devices("")?);
        let mut layout = Cell::new(self.name.clone());

        // Draw each row in a ring of its own, the pfet on the left
        let mut prow = Cell::new("p");
        let pshapes = pset.draw(&mut prow)?;
        let mut nrow = Cell::new("n");
        let nshapes = nset.draw(&mut nrow)?;
        let pring = ring_rows(&mut prow, &self.p, pshapes[0].bbox, &pshapes);
        let nring = ring_rows(&mut nrow, &self.n, nshapes[0].bbox, &nshapes);

        // Place the nfet ring right of the n-well; both rows' buses then share their heights
        let n_dx = pring.outer().x1 + NWELL_ENCLOSE_TAP + WELL_GAP - nring.outer().x0;
        layout.place(&prow, Transform::shift(0, 0));
        layout.place(&nrow, Transform::shift(n_dx, 0));
        let (p, n) = (&pshapes[0], &shift_shapes(&nshapes[0], n_dx));
        let bus = |shapes: &RowShapes, net: &str| {
            shapes
                .buses
                .iter()
                .find(|(name, _)| name == net)
                .map(|(_, r)| *r)
                .ok_or_else(|| Error::Cell {
                    cell: self.name.clone(),
                    why: format!("row has no bus of {net}"),
                })
        };
        let (pa, pb, na, nb) = (bus(p, "a")?, bus(p, "b")?, bus(n, "a")?, bus(n, "b")?);
        if (pa.y0, pa.y1, pb.y0, pb.y1) != (na.y0, na.y1, nb.y0, nb.y1) {
            return Err(Error::Cell {
                cell: self.name.clone(),
                why: "the buses of the nfet and pfet rows do not line up".into(),
            });
        }

        // Trunks: a over the pfet ring's left side, b over the nfet ring's right side, each
        // gate net over the middle of its row
        let a_x = pring.outer().x0;
        let b_x = nring.outer().x1 + n_dx - TRUNK_WIDTH;
        let centre = |r: &Rect| {
            let x = r.center().0 - TRUNK_WIDTH / 2;
            x - x.rem_euclid(crate::tech::GRID)
        };
        let (p_gate, n_gate) = (p.gate_buses[0].1, n.gate_buses[0].1);

        // Run each bus on met2 to its trunk across both rows
        let a_bus = Rect::new(a_x, pa.y0, na.x1, pa.y1);
        let b_bus = Rect::new(pb.x0, pb.y0, b_x + TRUNK_WIDTH, pb.y1);
        layout.rect(MET2, a_bus);
        layout.rect(MET2, b_bus);
        let top = layout.bbox().expect("rows have shapes").y1;
        let trunks = [
            ("a", a_x, a_bus),
            ("on_b", centre(&p_gate), p_gate),
            ("on", centre(&n_gate), n_gate),
            ("b", b_x, b_bus),
        ];
        for (net, x, landing_bus) in trunks {
            let trunk = Rect::new(x, landing_bus.y0, x + TRUNK_WIDTH, top);
            layout.rect(MET3, trunk);
            let landing = Rect::new(x, landing_bus.y0, x + TRUNK_WIDTH, landing_bus.y1);
            for c in cut_grid(&landing, VIA2, VIA2_SPACE, MET2_ENCLOSE_VIA2) {
                layout.rect(VIA2_LAYER, c);
            }

            // Pin at the top edge
            let pin = Rect::new(x, top - PIN_LENGTH, x + TRUNK_WIDTH, top);
            layout.port(net, PIN_METAL, pin);
        }

        Ok(gate_cell(&self.name, self.ports(), devices, layout))
    }
}

/// A cell of low-threshold gates: its layout moved to the origin, its netlist, the substrate
/// as its ground and the n-well as its supply
pub(crate) fn gate_cell(name: &str, ports: Vec<String>, devices: Vec<Device>, mut layout: Cell) -> Built {
    let bbox = layout.bbox().expect("cell has shapes");
    layout.translate(-bbox.x0, -bbox.y0);
    Built {
        layout,
        netlist: Subckt {
            name: name.into(),
            ports,
            devices,
        },
        ground: vec![SUB_NET.into()],
        power: vec![NWELL_NET.into()],
    }
}

/// Shapes of a row moved right by dx
fn shift_shapes(shapes: &RowShapes, dx: i64) -> RowShapes {
    let move_all = |list: &[(String, Rect)]| {
        list.iter()
            .map(|(n, r)| (n.clone(), r.shifted(dx, 0)))
            .collect()
    };
    RowShapes {
        buses: move_all(&shapes.buses),
        gate_buses: move_all(&shapes.gate_buses),
        dummy_pads: shapes.dummy_pads.iter().map(|r| r.shifted(dx, 0)).collect(),
        diff: shapes.diff.shifted(dx, 0),
        bbox: shapes.bbox.shifted(dx, 0),
        tap: shapes.tap.map(|r| r.shifted(dx, 0)),
    }
}
