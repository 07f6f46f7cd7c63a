//! Compiled cells: the unit array, its trim gates and their wiring

use super::route::{self, ChannelNet, WIRE, WIRE_PITCH, place_stripped, snap, via_stack};
use super::trim::Form;
use crate::error::{Error, Result};
use crate::layout::{Cell, Orient, Rect, Transform};
use crate::netlist::{Device, Subckt};
use crate::primitives::Built;
use crate::primitives::mim_array::MimArray;
use crate::primitives::mos::{NWELL_NET, SUB_NET};
use crate::primitives::res_strip::StripArray;
use crate::primitives::tgate::{GatePins, TransGate};
use crate::tech::{MET1, MET2, MET3, MET4, METALS, rules};

/// A trimmed array: devices of each side, the gate template and the form of the trim
pub struct Plan<'a> {
    pub name: &'a str,
    pub sides: Vec<String>,
    pub form: Form,
    pub gate: &'a TransGate,
}

/// Control ports of the segments: segK is asserted when segment K is part of the level
pub fn controls(form: Form) -> Vec<(String, String)> {
    (1..=form.segments()).map(|k| (format!("seg{k}"), format!("seg{k}_b"))).collect()
}

/// Device name of a side's base or segment
pub fn device(side: &str, segment: Option<usize>) -> String {
    match segment {
        None => format!("{side}_base"),
        Some(k) => format!("{side}_s{k}"),
    }
}

fn cell_error(name: &str, why: impl Into<String>) -> Error {
    Error::Cell {
        cell: name.into(),
        why: why.into(),
    }
}

// Clearances of the gate row and the channel
const ROW_GAP: i64 = 2000;
const GATE_SPACE: i64 = 2000;
const BAND_SPACE: i64 = 600;
const PORT_LENGTH: i64 = 2000;

/// The widest shape on a layer under the centre of a pin of the built array
fn trunk_of(cell: &Cell, net: &str, layer: crate::tech::Layer) -> Result<Rect> {
    let pin = cell
        .pins
        .iter()
        .find(|p| p.net == net && p.layer == layer)
        .ok_or_else(|| cell_error(&cell.name, format!("the array has no {} pin of {net}", layer.name)))?;
    let (x, y) = pin.rect.center();
    cell.on(layer)
        .filter(|r| r.contains(x, y))
        .max_by_key(|r| r.width())
        .copied()
        .ok_or_else(|| cell_error(&cell.name, format!("no {} shape under the pin of {net}", layer.name)))
}

/// Gates in a row, pins down, above a channel; returns each gate's pins in the cell's frame
/// and the row's outline
fn place_gates(cell: &mut Cell, gate: &Built, count: usize, x0: i64, y0: i64) -> Result<(Vec<GatePins>, Rect)> {
    let pins = GatePins::of(gate)?;
    let width = pins.outline.width();
    let height = pins.outline.height();
    let mut placed = Vec::new();
    for i in 0..count {
        let x = x0 + i as i64 * (width + GATE_SPACE);
        // Mirror about the x axis so that the pins face the channel below
        let t = Transform {
            dx: x,
            dy: y0 + height,
            orient: Orient::MX,
        };
        place_stripped(cell, &gate.layout, t);
        let moved = |r: &Rect| t.rect(r);
        placed.push(GatePins {
            a: moved(&pins.a),
            b: moved(&pins.b),
            on: moved(&pins.on),
            on_b: moved(&pins.on_b),
            outline: moved(&pins.outline),
        });
    }
    let outline = placed
        .iter()
        .map(|p| p.outline)
        .reduce(|a, b| a.union(&b))
        .ok_or_else(|| cell_error("gates", "no gate to place"))?;
    Ok((placed, outline))
}

/// Ring sides of one net in a placed gate, from the gate's met1 ring pins
fn ring_sides(gate: &Built, placed: &GatePins, net: &str) -> Vec<Rect> {
    let t = Transform {
        dx: placed.outline.x0,
        dy: placed.outline.y1,
        orient: Orient::MX,
    };
    gate.layout
        .pins
        .iter()
        .filter(|p| p.net == net && p.layer == MET1)
        .map(|p| t.rect(&p.rect))
        .collect()
}

/// Join the rings of one net in every gate with a met2 strap over their top or bottom sides,
/// from `left` to the row's right end; returns the strap
fn join_rings(cell: &mut Cell, gate: &Built, placed: &[GatePins], net: &str, top: bool, left: i64) -> Result<Rect> {
    let mut sides = Vec::new();
    for p in placed {
        let found = ring_sides(gate, p, net);
        let side = if top {
            found.iter().max_by_key(|r| (r.y1, r.width()))
        } else {
            found.iter().min_by_key(|r| (r.y0, -r.width()))
        };
        sides.push(*side.ok_or_else(|| cell_error(&gate.layout.name, format!("the gate has no met1 ring of {net}")))?);
    }
    let y = if top {
        sides.iter().map(|r| r.y1).min().unwrap_or(0) - RING_STRAP
    } else {
        sides.iter().map(|r| r.y0).max().unwrap_or(0)
    };
    let right = sides.iter().map(|r| r.x1).max().unwrap_or(left);
    let strap = Rect::new(left, y, right, y + RING_STRAP);
    cell.rect(MET2, strap);
    for side in &sides {
        let area = Rect::new(side.x0, y, side.x1, y + RING_STRAP);
        via_stack(cell, area, 1, 2);
    }
    Ok(strap)
}

// Met2 straps over the gates' ring sides, which are this wide
const RING_STRAP: i64 = crate::primitives::guard_ring::RING_WIDTH;

/// Wire a list of (pin, net) gate taps and array taps through a channel, label the nets that
/// are ports at the cell's left edge, and return the left edge used
fn wire_channel(cell: &mut Cell, nets: &[ChannelNet], ports: &[String], y0: i64, y1: i64, left: i64) -> Result<()> {
    let tracks = route::channel(cell, nets, y0, y1).map_err(|why| cell_error(&cell.name, why))?;
    for (net, track) in nets.iter().zip(tracks) {
        if ports.contains(&net.name) {
            let pin = Rect::new(left, track.y0, left + PORT_LENGTH, track.y1);
            cell.rect(MET3, Rect::new(left, track.y0, track.x0.max(left + PORT_LENGTH), track.y1));
            cell.port(&net.name, METALS[3], pin);
        }
    }
    Ok(())
}

/// Land an upward met4 wire on a gate's met3 pin
fn land_on_pin(cell: &mut Cell, pin: &Rect, x: i64) {
    let (a, b) = (snap(x - WIRE / 2), snap(x - WIRE / 2) + WIRE);
    let area = Rect::new(a.max(pin.x0), pin.y0, b.min(pin.x1), pin.y1);
    cell.rect(MET4, Rect::new(a, pin.y0, b, pin.y1));
    via_stack(cell, area, 3, 4);
}

/// Column of a pin's centre, snapped to the grid
fn centre_x(r: &Rect) -> i64 {
    snap(r.center().0)
}

/// The MiM array with a gate on the top-plate side of every segment
pub fn mim(plan: &Plan, array: &MimArray) -> Result<Built> {
    let built = array.build()?;
    let source = &built.layout;
    let mut cell = Cell::new(plan.name);
    place_stripped(&mut cell, source, Transform::shift(0, 0));
    let frame = source.bbox().ok_or_else(|| cell_error(plan.name, "the array is empty"))?;
    let segments = plan.form.segments();

    // Gate row above the array, one gate per side and segment, the sides of a segment side by side
    let gate = plan.gate.build()?;
    let count = segments * plan.sides.len();
    let channel_nets = count + plan.sides.len() + 2 * segments;
    let channel_height = (channel_nets as i64 + 2) * WIRE_PITCH;
    let row_y = frame.y1 + ROW_GAP + channel_height;
    let (gates, row) = place_gates(&mut cell, &gate, count, frame.x0 + 4 * WIRE, row_y)?;
    let gate_of = |side: usize, k: usize| &gates[k * plan.sides.len() + side];

    // Taps from each top-plate trunk up into the channel, in free columns above the trunks
    let lowest = plan
        .sides
        .iter()
        .flat_map(|s| (0..=segments).map(move |k| device(s, (k > 0).then_some(k))))
        .map(|d| trunk_of(source, &format!("{d}_top"), MET3).map(|r| r.y0))
        .collect::<Result<Vec<i64>>>()?
        .into_iter()
        .min()
        .unwrap_or(frame.y1);
    let taken: Vec<i64> = gates
        .iter()
        .flat_map(|g| [g.a, g.b, g.on, g.on_b])
        .map(|r| centre_x(&r))
        .collect();
    let free = route::free_columns(&cell, (lowest, frame.y1 + ROW_GAP), &[MET4], BAND_SPACE, frame.x0, frame.x1);
    let mut columns = Vec::new();
    for (a, b) in free {
        let mut x = a + WIRE / 2;
        while x + WIRE / 2 <= b {
            if taken.iter().all(|t| (t - x).abs() >= WIRE_PITCH) && columns.iter().all(|c: &i64| (c - x).abs() >= WIRE_PITCH) {
                columns.push(snap(x));
            }
            x += WIRE_PITCH;
        }
    }
    let mut columns = columns.into_iter();
    let channel_y0 = frame.y1 + ROW_GAP;
    let mut tap = |cell: &mut Cell, net: &str| -> Result<i64> {
        let trunk = trunk_of(source, &format!("{net}_top"), MET3)?;
        let x = columns
            .next()
            .ok_or_else(|| cell_error(plan.name, "no free column is left above the array for a top-plate tap"))?;
        let (a, b) = (snap(x - WIRE / 2), snap(x - WIRE / 2) + WIRE);
        cell.rect(MET4, Rect::new(a, trunk.y0, b, channel_y0));
        via_stack(cell, Rect::new(a, trunk.y0, b, trunk.y1), 3, 4);
        Ok(x)
    };

    // Channel nets: each segment's plate to its gate, each side's base to its gates' far ends,
    // and the controls
    let mut nets = Vec::new();
    for (i, side) in plan.sides.iter().enumerate() {
        for k in 1..=segments {
            let d = device(side, Some(k));
            let g = gate_of(i, k - 1);
            nets.push(ChannelNet {
                name: d.clone(),
                below: vec![tap(&mut cell, &d)?],
                above: vec![centre_x(&g.a)],
            });
        }
        let base = device(side, None);
        nets.push(ChannelNet {
            name: format!("{side}_top"),
            below: vec![tap(&mut cell, &base)?],
            above: (0..segments).map(|k| centre_x(&gate_of(i, k).b)).collect(),
        });
    }
    let control_names = controls(plan.form);
    for (k, (on, on_b)) in control_names.iter().enumerate() {
        nets.push(ChannelNet {
            name: on.clone(),
            below: vec![],
            above: (0..plan.sides.len()).map(|i| centre_x(&gate_of(i, k).on)).collect(),
        });
        nets.push(ChannelNet {
            name: on_b.clone(),
            below: vec![],
            above: (0..plan.sides.len()).map(|i| centre_x(&gate_of(i, k).on_b)).collect(),
        });
    }
    let pin_bottom = gates.iter().map(|g| g.a.y0).min().unwrap_or(row_y);
    let mut ports: Vec<String> = plan.sides.iter().map(|s| format!("{s}_top")).collect();
    ports.extend(control_names.iter().flat_map(|(a, b)| [a.clone(), b.clone()]));
    let left = frame.x0.min(row.x0) - PORT_LENGTH - WIRE_PITCH;
    wire_channel(&mut cell, &nets, &ports, channel_y0, pin_bottom, left)?;
    for g in &gates {
        for pin in [g.a, g.b, g.on, g.on_b] {
            land_on_pin(&mut cell, &pin, centre_x(&pin));
        }
    }

    // Bottom plates of each side joined by a met2 strap across their met1 trunks
    let bottoms: Vec<Vec<Rect>> = plan
        .sides
        .iter()
        .map(|s| {
            (0..=segments)
                .map(|k| trunk_of(source, &format!("{}_bot", device(s, (k > 0).then_some(k))), MET1))
                .collect()
        })
        .collect::<Result<_>>()?;
    let low = bottoms.iter().flatten().map(|r| r.y0).min().unwrap_or(frame.y0);
    let high = bottoms.iter().flatten().map(|r| r.y1).max().unwrap_or(frame.y0);
    let free = route::free_columns(&cell, (low, high), &[MET2], BAND_SPACE, frame.x0, frame.x1);
    let mut strap_x = free.iter().filter(|(a, b)| b - a >= WIRE).map(|(a, _)| snap(*a));
    for (i, side) in plan.sides.iter().enumerate() {
        let x = strap_x
            .next()
            .ok_or_else(|| cell_error(plan.name, "no free column below the array for a bottom-plate strap"))?;
        let span = bottoms[i].iter().fold(bottoms[i][0], |a, b| a.union(b));
        cell.rect(MET2, Rect::new(x, span.y0, x + WIRE, span.y1));
        for t in &bottoms[i] {
            via_stack(&mut cell, Rect::new(x, t.y0, x + WIRE, t.y1), 1, 2);
        }
        let base = trunk_of(source, &format!("{}_bot", device(side, None)), MET1)?;
        let pin = source
            .pins
            .iter()
            .find(|p| p.net == format!("{}_bot", device(side, None)) && p.layer == MET1)
            .map(|p| p.rect)
            .unwrap_or(base);
        cell.port(&format!("{side}_bot"), METALS[1], pin);
    }

    // Rings: the gates' substrate rings joined to the array's ring, and the gates' n-well rings
    let ring_top = source
        .pins
        .iter()
        .filter(|p| p.net == SUB_NET && p.layer == MET1)
        .map(|p| p.rect)
        .max_by_key(|r| (r.y1, r.width()))
        .ok_or_else(|| cell_error(plan.name, "the array has no met1 ring"))?;
    let sub_x = ring_top.x0 + WIRE;
    let sub_strap = join_rings(&mut cell, &gate, &gates, SUB_NET, true, sub_x)?;
    cell.rect(MET2, Rect::new(sub_x, ring_top.y0, sub_x + WIRE, sub_strap.y1));
    via_stack(&mut cell, Rect::new(sub_x, ring_top.y0, sub_x + WIRE, ring_top.y1), 1, 2);
    let nwell_strap = join_rings(&mut cell, &gate, &gates, NWELL_NET, false, row.x0)?;
    cell.port(SUB_NET, METALS[1], Rect::new(sub_x + 2 * WIRE, ring_top.y0, sub_x + 2 * WIRE + PORT_LENGTH, ring_top.y1));
    cell.port(NWELL_NET, METALS[2], Rect::new(nwell_strap.x0, nwell_strap.y0, nwell_strap.x0 + PORT_LENGTH, nwell_strap.y1));

    let mut ports = Vec::new();
    for s in &plan.sides {
        ports.push(format!("{s}_top"));
        ports.push(format!("{s}_bot"));
    }
    for (a, b) in &control_names {
        ports.push(a.clone());
        ports.push(b.clone());
    }
    ports.push(SUB_NET.into());
    ports.push(NWELL_NET.into());

    // Netlist: the array's units and one gate per segment
    let mut devices: Vec<Device> = Vec::new();
    let rename = |net: &str| -> String {
        for s in &plan.sides {
            if net == format!("{}_top", device(s, None)) {
                return format!("{s}_top");
            }
            for k in 0..=segments {
                if net == format!("{}_bot", device(s, (k > 0).then_some(k))) {
                    return format!("{s}_bot");
                }
            }
        }
        net.to_string()
    };
    for d in &built.netlist.devices {
        devices.push(Device {
            name: d.name.clone(),
            model: d.model.clone(),
            nodes: d.nodes.iter().map(|n| rename(n)).collect(),
            params: d.params.clone(),
        });
    }
    for (i, side) in plan.sides.iter().enumerate() {
        for k in 1..=segments {
            let (on, on_b) = &control_names[k - 1];
            let map = |net: &str| -> String {
                match net {
                    "a" => device(side, Some(k)),
                    "b" => format!("{side}_top"),
                    "on" => on.clone(),
                    "on_b" => on_b.clone(),
                    other => other.to_string(),
                }
            };
            for d in &gate.netlist.devices {
                devices.push(Device {
                    name: format!("{}_{}_{}", side, k, d.name),
                    model: d.model.clone(),
                    nodes: d.nodes.iter().map(|n| map(n)).collect(),
                    params: d.params.clone(),
                });
            }
            let _ = i;
        }
    }
    let bbox = cell.bbox().expect("cell has shapes");
    cell.translate(-bbox.x0, -bbox.y0);
    let _ = rules::MET1_SPACE;
    let _ = MET2;
    Ok(Built {
        layout: cell,
        netlist: Subckt {
            name: plan.name.into(),
            ports,
            devices,
        },
        ground: vec![SUB_NET.into()],
        power: vec![NWELL_NET.into()],
    })
}

/// Placeholder for the strip array with gates across its segments
pub fn res(plan: &Plan, array: &StripArray) -> Result<Built> {
    let _ = (plan, array);
    Err(cell_error(plan.name, "compiled resistor arrays are not drawn yet"))
}
