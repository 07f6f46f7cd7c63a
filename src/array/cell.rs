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
use crate::tech::{MET1, MET2, MET3, MET4, METALS};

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

/// Port that holds the top plates of the segments that the code leaves out of a MiM array
pub const HOLD_NET: &str = "hold";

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

/// Wire the nets' taps through a channel and label the nets that are ports at the cell's left
/// edge, `left`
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

/// Bottom of the channel above an array whose outline is `frame`
fn channel_bottom(frame: &Rect) -> i64 {
    frame.y1 + ROW_GAP
}

/// Columns at least a wire pitch from each other and from `taken`, in the free columns of a
/// band of the cell on the given layers, within the x span of every shape in `over`
fn columns(cell: &Cell, band: (i64, i64), layers: &[crate::tech::Layer], over: &[Rect], taken: &[i64]) -> Vec<i64> {
    let left = over.iter().map(|r| r.x0).max().unwrap_or(0);
    let right = over.iter().map(|r| r.x1).min().unwrap_or(0);
    let mut out: Vec<i64> = Vec::new();
    for (a, b) in route::free_columns(cell, band, layers, BAND_SPACE, left, right) {
        let mut x = a + WIRE / 2;
        while x + WIRE / 2 <= b {
            if taken.iter().chain(out.iter()).all(|t| (t - x).abs() >= WIRE_PITCH) {
                out.push(snap(x));
            }
            x += WIRE_PITCH;
        }
    }
    out
}

/// Where the gate row will stand: its left end and its height above the channel
#[derive(Debug, Clone, Copy)]
struct RowPlace {
    x0: i64,
    y0: i64,
}

/// The channel's nets: the array's taps first, then the gates' own, in order of first use
fn channel_names(gate_nets: &[[String; 4]], below: &[String]) -> Vec<String> {
    let mut names: Vec<String> = below.to_vec();
    for g in gate_nets {
        for n in g {
            if !names.contains(n) {
                names.push(n.clone());
            }
        }
    }
    names
}

/// The gate row's place above a channel of `nets` nets: its left end is moved right, up to the
/// array's width, until no gate pin comes within a wire pitch of a fixed tap of the array
fn row_place(plan: &Plan, frame: &Rect, nets: usize, gates: usize, fixed: &[i64]) -> Result<(RowPlace, Vec<i64>)> {
    let gate = plan.gate.build()?;
    let pins = GatePins::of(&gate)?;
    let width = pins.outline.width();
    let y0 = channel_bottom(frame) + (nets as i64 + 2) * WIRE_PITCH;
    let count = gates;
    for shift in (0..(width + GATE_SPACE).max(frame.width())).step_by(50) {
        let x0 = frame.x0 + 4 * WIRE + shift;
        let xs: Vec<i64> = (0..count)
            .flat_map(|i| {
                let x = x0 + i as i64 * (width + GATE_SPACE);
                // Mirrored about the x axis, a pin keeps its x
                [pins.a, pins.b, pins.on, pins.on_b].map(|r| centre_x(&r.shifted(x, 0)))
            })
            .collect();
        if xs.iter().all(|x| fixed.iter().all(|f| (f - x).abs() >= WIRE_PITCH)) {
            return Ok((RowPlace { x0, y0 }, xs));
        }
    }
    Err(cell_error(plan.name, "no place of the gate row keeps its pins clear of the array's taps"))
}

/// The gate row above an array and the channel between them. `gate_nets` gives, gate by gate
/// in row order, the channel nets of its a, b, on and on_b pins; `below` gives the nets'
/// taps that the caller has brought up to the channel's bottom; the nets named in `ports`
/// are labelled at the cell's left edge. The gates' rings are joined, the substrate ring to
/// the array's ring. Returns the gates' netlist template and where the wiring runs.
fn gates_and_channel(
    cell: &mut Cell,
    plan: &Plan,
    source: &Cell,
    gate_nets: &[[String; 4]],
    below: &[(String, Vec<i64>)],
    ports: &[String],
    place: RowPlace,
) -> Result<(Built, Channel)> {
    let frame = source.bbox().ok_or_else(|| cell_error(plan.name, "the array is empty"))?;
    let gate = plan.gate.build()?;
    let names = channel_names(gate_nets, &below.iter().map(|(n, _)| n.clone()).collect::<Vec<_>>());
    let channel_y0 = channel_bottom(&frame);
    let row_y = place.y0;
    let (gates, row) = place_gates(cell, &gate, gate_nets.len(), place.x0, row_y)?;
    let mut nets: Vec<ChannelNet> = names
        .iter()
        .map(|n| ChannelNet {
            name: n.clone(),
            below: below.iter().filter(|(b, _)| b == n).flat_map(|(_, x)| x.clone()).collect(),
            above: Vec::new(),
        })
        .collect();
    for (g, pins) in gate_nets.iter().zip(&gates) {
        for (net, pin) in g.iter().zip([pins.a, pins.b, pins.on, pins.on_b]) {
            let i = names.iter().position(|n| n == net).expect("named above");
            nets[i].above.push(centre_x(&pin));
        }
    }
    let pin_bottom = gates.iter().map(|g| g.a.y0).min().unwrap_or(row_y);
    let left = frame.x0.min(row.x0) - PORT_LENGTH - WIRE_PITCH;
    wire_channel(cell, &nets, ports, channel_y0, pin_bottom, left)?;
    let channel = Channel {
        gates: gates.iter().map(|g| (centre_x(&g.a), centre_x(&g.b))).collect(),
        nets: nets.clone(),
        left,
        bottom: channel_y0,
        top: pin_bottom,
    };
    for g in &gates {
        for pin in [g.a, g.b, g.on, g.on_b] {
            land_on_pin(cell, &pin, centre_x(&pin));
        }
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
    let sub_strap = join_rings(cell, &gate, &gates, SUB_NET, true, sub_x)?;
    cell.rect(MET2, Rect::new(sub_x, ring_top.y0, sub_x + WIRE, sub_strap.y1));
    via_stack(cell, Rect::new(sub_x, ring_top.y0, sub_x + WIRE, ring_top.y1), 1, 2);
    let nwell_strap = join_rings(cell, &gate, &gates, NWELL_NET, false, row.x0)?;
    cell.port(
        SUB_NET,
        METALS[1],
        Rect::new(sub_x + 2 * WIRE, ring_top.y0, sub_x + 2 * WIRE + PORT_LENGTH, ring_top.y1),
    );
    cell.port(
        NWELL_NET,
        METALS[2],
        Rect::new(nwell_strap.x0, nwell_strap.y0, nwell_strap.x0 + PORT_LENGTH, nwell_strap.y1),
    );
    Ok((gate, channel))
}

/// Where a compiled array's channel runs: its nets in track order, each with its taps on the
/// channel's lower edge in the order they were brought up and its gate pins on the upper edge;
/// the columns of every gate's a and b pins in gate order; the x of the port labels at the
/// cell's left edge; and the channel's lower and upper edges
#[derive(Debug, Clone, PartialEq)]
pub struct Channel {
    pub nets: Vec<ChannelNet>,
    pub gates: Vec<(i64, i64)>,
    pub left: i64,
    pub bottom: i64,
    pub top: i64,
}

/// The gates' devices, gate by gate, on the nets of each gate's a, b, on and on_b
fn gate_devices(gate: &Built, gate_nets: &[[String; 4]]) -> Vec<Device> {
    let mut out = Vec::new();
    for (i, nets) in gate_nets.iter().enumerate() {
        let map = |net: &str| -> String {
            match net {
                "a" => nets[0].clone(),
                "b" => nets[1].clone(),
                "on" => nets[2].clone(),
                "on_b" => nets[3].clone(),
                other => other.to_string(),
            }
        };
        for d in &gate.netlist.devices {
            out.push(Device {
                name: format!("G{i}_{}", d.name),
                model: d.model.clone(),
                nodes: d.nodes.iter().map(|n| map(n)).collect(),
                params: d.params.clone(),
            });
        }
    }
    out
}

/// The array's devices with their port nets renamed
fn array_devices(built: &Built, rename: &dyn Fn(&str) -> String) -> Vec<Device> {
    built
        .netlist
        .devices
        .iter()
        .map(|d| Device {
            name: d.name.clone(),
            model: d.model.clone(),
            nodes: d.nodes.iter().map(|n| rename(n)).collect(),
            params: d.params.clone(),
        })
        .collect()
}

/// Finish a compiled cell: ports in order, the lower-left corner at the origin, and every port
/// both drawn and netlisted
fn finish(plan: &Plan, mut cell: Cell, mut ports: Vec<String>, devices: Vec<Device>) -> Result<Built> {
    for (a, b) in controls(plan.form) {
        ports.push(a);
        ports.push(b);
    }
    ports.push(SUB_NET.into());
    ports.push(NWELL_NET.into());
    let bbox = cell.bbox().expect("cell has shapes");
    cell.translate(-bbox.x0, -bbox.y0);
    crate::layout::lef::check_ports(&cell, &ports)?;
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

/// Gates in segment order, the sides of one segment side by side
fn gate_order(plan: &Plan) -> Vec<(usize, usize)> {
    (1..=plan.form.segments())
        .flat_map(|k| (0..plan.sides.len()).map(move |i| (i, k)))
        .collect()
}

/// A compiled cell that starts from the built array's shapes, with the array's outline
fn start(plan: &Plan, built: &Built) -> Result<(Cell, Rect)> {
    let mut cell = Cell::new(plan.name);
    place_stripped(&mut cell, &built.layout, Transform::shift(0, 0));
    let frame = built
        .layout
        .bbox()
        .ok_or_else(|| cell_error(plan.name, "the array is empty"))?;
    Ok((cell, frame))
}

/// The MiM array with two gates on the top-plate side of every segment: the top plate of each
/// side's base is the side's top port, and every segment's top plate reaches it through one
/// gate, or the hold port through the other
pub fn mim(plan: &Plan, array: &MimArray) -> Result<Built> {
    let built = array.build()?;
    let source = &built.layout;
    let (mut cell, frame) = start(plan, &built)?;
    let segments = plan.form.segments();
    let control_names = controls(plan.form);

    // Taps from each top-plate trunk up to the channel, in free met4 columns above the trunks
    let mut trunks = Vec::new();
    for side in &plan.sides {
        for k in 0..=segments {
            let d = device(side, (k > 0).then_some(k));
            trunks.push((d.clone(), trunk_of(source, &format!("{d}_top"), MET3)?));
        }
    }
    let lowest = trunks.iter().map(|(_, t)| t.y0).min().unwrap_or(frame.y1);
    let channel_y0 = channel_bottom(&frame);
    // Each segment's plate reaches its side's top port through one gate while the code takes
    // the segment in, and the hold port through a second gate while it does not
    let gate_nets: Vec<[String; 4]> = gate_order(plan)
        .iter()
        .flat_map(|&(i, k)| {
            let side = &plan.sides[i];
            let (on, on_b) = &control_names[k - 1];
            [
                [device(side, Some(k)), format!("{side}_top"), on.clone(), on_b.clone()],
                [device(side, Some(k)), HOLD_NET.to_string(), on_b.clone(), on.clone()],
            ]
        })
        .collect();
    let tap_nets: Vec<String> = trunks
        .iter()
        .map(|(d, _)| match plan.sides.iter().find(|s| d == &device(s, None)) {
            Some(s) => format!("{s}_top"),
            None => d.clone(),
        })
        .collect();
    let (place, pin_xs) = row_place(plan, &frame, channel_names(&gate_nets, &tap_nets).len(), gate_nets.len(), &[])?;
    let spans: Vec<Rect> = trunks.iter().map(|(_, t)| *t).collect();
    let mut free = columns(&cell, (lowest, channel_y0), &[MET4], &spans, &pin_xs).into_iter();
    let mut below = Vec::new();
    for ((_, trunk), net) in trunks.iter().zip(&tap_nets) {
        let x = free
            .next()
            .ok_or_else(|| cell_error(plan.name, "no free column is left above the array for a top-plate tap"))?;
        let (a, b) = (snap(x - WIRE / 2), snap(x - WIRE / 2) + WIRE);
        cell.rect(MET4, Rect::new(a, trunk.y0, b, channel_y0));
        via_stack(&mut cell, Rect::new(a, trunk.y0, b, trunk.y1), 3, 4);
        below.push((net.clone(), vec![x]));
    }

    let mut ports: Vec<String> = plan.sides.iter().map(|s| format!("{s}_top")).collect();
    ports.push(HOLD_NET.into());
    ports.extend(control_names.iter().flat_map(|(a, b)| [a.clone(), b.clone()]));
    let (gate, _) = gates_and_channel(&mut cell, plan, source, &gate_nets, &below, &ports, place)?;

    // Bottom plates of each side joined by a met2 strap across their met1 trunks
    let mut bottoms = Vec::new();
    for side in &plan.sides {
        let mut list = Vec::new();
        for k in 0..=segments {
            list.push(trunk_of(source, &format!("{}_bot", device(side, (k > 0).then_some(k))), MET1)?);
        }
        bottoms.push(list);
    }
    let low = bottoms.iter().flatten().map(|r| r.y0).min().unwrap_or(frame.y0);
    let high = bottoms.iter().flatten().map(|r| r.y1).max().unwrap_or(frame.y0);
    let spans: Vec<Rect> = bottoms.iter().flatten().copied().collect();
    let mut straps = columns(&cell, (low, high), &[MET2], &spans, &[]).into_iter();
    for (i, side) in plan.sides.iter().enumerate() {
        let x = straps
            .next()
            .ok_or_else(|| cell_error(plan.name, "no free column below the array for a bottom-plate strap"))?;
        let (a, b) = (snap(x - WIRE / 2), snap(x - WIRE / 2) + WIRE);
        let span = bottoms[i].iter().fold(bottoms[i][0], |u, r| u.union(r));
        cell.rect(MET2, Rect::new(a, span.y0, b, span.y1));
        for t in &bottoms[i] {
            via_stack(&mut cell, Rect::new(a, t.y0, b, t.y1), 1, 2);
        }
        let base = format!("{}_bot", device(side, None));
        let pin = source
            .pins
            .iter()
            .find(|p| p.net == base && p.layer == MET1)
            .map(|p| p.rect)
            .ok_or_else(|| cell_error(plan.name, format!("the array has no pin of {base}")))?;
        cell.port(&format!("{side}_bot"), METALS[1], pin);
    }

    // Netlist: every side's plates on its ports, and the gates
    let rename = |net: &str| -> String {
        for s in &plan.sides {
            if net == format!("{}_top", device(s, None)) {
                return format!("{s}_top");
            }
            for k in 0..=segments {
                if net == format!("{}_bot", device(s, (k > 0).then_some(k))) {
                    return format!("{s}_bot");
                }
                if k > 0 && net == format!("{}_top", device(s, Some(k))) {
                    return device(s, Some(k));
                }
            }
        }
        net.to_string()
    };
    let mut devices = array_devices(&built, &rename);
    devices.extend(gate_devices(&gate, &gate_nets));
    let mut ports: Vec<String> = plan.sides.iter().flat_map(|s| [format!("{s}_top"), format!("{s}_bot")]).collect();
    ports.push(HOLD_NET.into());
    finish(plan, cell, ports, devices)
}

/// The strip array with a gate across every segment: each side is a string of its base and
/// segments from its p to its n port, and a gate shorts a segment that the code leaves out.
/// Returns the cell and its channel; a joint's taps come in string order, the end of the
/// string before it first.
pub fn res(plan: &Plan, array: &StripArray) -> Result<(Built, Channel)> {
    let built = array.build()?;
    let source = &built.layout;
    let (mut cell, frame) = start(plan, &built)?;
    let segments = plan.form.segments();
    let control_names = controls(plan.form);
    let channel_y0 = channel_bottom(&frame);
    let head = |net: &str| -> Result<Rect> {
        source
            .pins
            .iter()
            .find(|p| p.net == net && p.layer == MET1)
            .map(|p| p.rect)
            .ok_or_else(|| cell_error(plan.name, format!("the array has no head pin of {net}")))
    };

    // Joints of each side's string: j1 joins the base to the first segment, and so on; the
    // last segment's far end is the side's n port
    let joint = |side: &str, k: usize| -> String {
        if k > segments { format!("{side}_n") } else { format!("{side}_j{k}") }
    };
    let mut below: Vec<(String, Vec<i64>)> = Vec::new();
    let mut tap = |cell: &mut Cell, net: &str, pin: &str| -> Result<()> {
        let pad = head(pin)?;
        let x = centre_x(&pad);
        let (a, b) = (snap(x - WIRE / 2), snap(x - WIRE / 2) + WIRE);
        cell.rect(MET3, Rect::new(a, pad.y0, b, channel_y0 + WIRE));
        via_stack(cell, Rect::new(a.max(pad.x0), pad.y0, b.min(pad.x1), pad.y1), 1, 3);
        via_stack(cell, Rect::new(a, channel_y0, b, channel_y0 + WIRE), 3, 4);
        match below.iter_mut().find(|(n, _)| n == net) {
            Some((_, xs)) => xs.push(x),
            None => below.push((net.to_string(), vec![x])),
        }
        Ok(())
    };
    for side in &plan.sides {
        for k in 1..=segments {
            let previous = if k == 1 { device(side, None) } else { device(side, Some(k - 1)) };
            tap(&mut cell, &joint(side, k), &format!("{previous}_n"))?;
            tap(&mut cell, &joint(side, k), &format!("{}_p", device(side, Some(k))))?;
        }
        tap(&mut cell, &joint(side, segments + 1), &format!("{}_n", device(side, Some(segments))))?;
        cell.port(&format!("{side}_p"), METALS[1], head(&format!("{}_p", device(side, None)))?);
    }

    // A segment's gate conducts when the code leaves the segment out
    let gate_nets: Vec<[String; 4]> = gate_order(plan)
        .iter()
        .map(|&(i, k)| {
            let side = &plan.sides[i];
            let (seg, seg_b) = &control_names[k - 1];
            [joint(side, k), joint(side, k + 1), seg_b.clone(), seg.clone()]
        })
        .collect();
    let mut ports: Vec<String> = plan.sides.iter().map(|s| format!("{s}_n")).collect();
    ports.extend(control_names.iter().flat_map(|(a, b)| [a.clone(), b.clone()]));
    let fixed: Vec<i64> = below.iter().flat_map(|(_, xs)| xs.clone()).collect();
    let names = channel_names(&gate_nets, &below.iter().map(|(n, _)| n.clone()).collect::<Vec<_>>());
    let (place, _) = row_place(plan, &frame, names.len(), gate_nets.len(), &fixed)?;
    let (gate, channel) = gates_and_channel(&mut cell, plan, source, &gate_nets, &below, &ports, place)?;

    // Netlist: each string's ends and joints
    let rename = |net: &str| -> String {
        for s in &plan.sides {
            if net == format!("{}_p", device(s, None)) {
                return format!("{s}_p");
            }
            for k in 1..=segments {
                let previous = if k == 1 { device(s, None) } else { device(s, Some(k - 1)) };
                if net == format!("{previous}_n") || net == format!("{}_p", device(s, Some(k))) {
                    return joint(s, k);
                }
            }
            if net == format!("{}_n", device(s, Some(segments))) {
                return joint(s, segments + 1);
            }
        }
        net.to_string()
    };
    let mut devices = array_devices(&built, &rename);
    devices.extend(gate_devices(&gate, &gate_nets));
    let ports: Vec<String> = plan.sides.iter().flat_map(|s| [format!("{s}_p"), format!("{s}_n")]).collect();
    Ok((finish(plan, cell, ports, devices)?, channel))
}
