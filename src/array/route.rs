//! Wiring of a compiled array: stripped placement, via stacks and free columns

use crate::layout::{Cell, Rect, Transform, cut_grid};
use crate::tech::{Layer, METALS, VIA, VIA2, VIA3, rules};

/// Metal index of a drawn layer: 1 for met1 up to 4 for met4
pub fn metal_index(layer: Layer) -> Option<usize> {
    METALS.iter().position(|m| m.drawn == layer)
}

/// Place a cell's shapes without its pins and labels, so that its ports become inner nets
pub fn place_stripped(cell: &mut Cell, child: &Cell, t: Transform) {
    for s in &child.shapes {
        if METALS.iter().any(|m| m.pin == s.layer || m.label == s.layer) {
            continue;
        }
        cell.rect(s.layer, t.rect(&s.rect));
    }
}

// Enclosure of every cut by the metal above and below it
const STACK_MARGIN: i64 = 100;

const _: () = {
    assert!(STACK_MARGIN >= rules::MET1_ENCLOSE_VIA && STACK_MARGIN >= rules::MET2_ENCLOSE_VIA);
    assert!(STACK_MARGIN >= rules::MET2_ENCLOSE_VIA2 && STACK_MARGIN >= rules::MET3_ENCLOSE_VIA2);
    assert!(STACK_MARGIN >= rules::MET3_ENCLOSE_VIA3 && STACK_MARGIN >= rules::MET4_ENCLOSE_VIA3);
};

/// Least side of a via stack's area
pub const STACK_MIN: i64 = 2 * STACK_MARGIN + rules::VIA2;

/// The cuts of one via level of a stack over an area: via from met1 (1), via2 from met2 (2) or
/// via3 from met3 (3), with its layer
fn stack_cuts(area: &Rect, level: usize) -> (Layer, Vec<Rect>) {
    let (layer, size, space) = match level {
        1 => (VIA, rules::VIA, rules::VIA_SPACE),
        2 => (VIA2, rules::VIA2, rules::VIA2_SPACE),
        _ => (VIA3, rules::VIA3, rules::VIA3_SPACE),
    };
    (layer, cut_grid(area, size, space, STACK_MARGIN))
}

/// Number of cuts that a stack puts on one via level over an area
pub fn stack_cut_count(area: &Rect, level: usize) -> usize {
    stack_cuts(area, level).1.len()
}

/// Cuts from one metal to another over an area, with a pad of the area on every metal between
pub fn via_stack(cell: &mut Cell, area: Rect, from: usize, to: usize) {
    let (low, high) = (from.min(to), from.max(to));
    for metal in &METALS[low..=high] {
        cell.rect(metal.drawn, area);
    }
    for k in low..high {
        let (layer, cuts) = stack_cuts(&area, k);
        for cut in cuts {
            cell.rect(layer, cut);
        }
    }
}

/// Free columns of a band: x ranges at least `width` wide where no shape on the given layers
/// comes within `space` inside the band, between `left` and `right`
pub fn free_columns(cell: &Cell, band: (i64, i64), layers: &[Layer], space: i64, left: i64, right: i64) -> Vec<(i64, i64)> {
    let mut taken: Vec<(i64, i64)> = cell
        .shapes
        .iter()
        .filter(|s| layers.contains(&s.layer))
        .filter(|s| s.rect.y1 + space > band.0 && s.rect.y0 - space < band.1)
        .map(|s| (s.rect.x0 - space, s.rect.x1 + space))
        .collect();
    taken.sort();
    let mut free = Vec::new();
    let mut x = left;
    for (a, b) in taken {
        if a > x {
            free.push((x, a.min(right)));
        }
        x = x.max(b);
        if x >= right {
            break;
        }
    }
    if x < right {
        free.push((x, right));
    }
    free.retain(|(a, b)| b > a);
    free
}

/// Snap down to the manufacturing grid
pub fn snap(v: i64) -> i64 {
    v - v.rem_euclid(crate::tech::GRID)
}

/// A net of a channel: its taps on the channel's lower edge and on its upper edge, by x
#[derive(Debug, Clone, PartialEq)]
pub struct ChannelNet {
    pub name: String,
    pub below: Vec<i64>,
    pub above: Vec<i64>,
}

// Channel wires: met4 verticals, met3 tracks
pub const WIRE: i64 = 800;
pub const WIRE_PITCH: i64 = 1500;

const _: () = {
    assert!(WIRE >= STACK_MIN && WIRE >= rules::MET3_MIN_WIDTH && WIRE >= rules::MET4_MIN_WIDTH);
    assert!(WIRE_PITCH - WIRE >= rules::MET3_SPACE && WIRE_PITCH - WIRE >= rules::MET4_WIDE_SPACE);
};

/// Route a channel between y0 and y1: one met3 track per net, met4 verticals from every tap
/// to its track, centred on the tap's x. Taps of different nets must lie at least a wire pitch
/// apart; the channel must hold one track pitch per net. Returns the track of each net.
pub fn channel(cell: &mut Cell, nets: &[ChannelNet], y0: i64, y1: i64) -> std::result::Result<Vec<Rect>, String> {
    let needed = nets.len() as i64 * WIRE_PITCH + WIRE_PITCH;
    if y1 - y0 < needed {
        return Err(format!("the channel is {} nm high and its {} nets need {needed} nm", y1 - y0, nets.len()));
    }
    let mut taps: Vec<(i64, usize)> = nets
        .iter()
        .enumerate()
        .flat_map(|(i, n)| n.below.iter().chain(n.above.iter()).map(move |&x| (x, i)))
        .collect();
    taps.sort();
    for w in taps.windows(2) {
        if w[0].1 != w[1].1 && w[1].0 - w[0].0 < WIRE_PITCH {
            return Err(format!(
                "taps of nets {} and {} lie {} nm apart, less than the wire pitch",
                nets[w[0].1].name,
                nets[w[1].1].name,
                w[1].0 - w[0].0
            ));
        }
    }
    let half = WIRE / 2;
    let mut tracks = Vec::new();
    for (i, net) in nets.iter().enumerate() {
        let y = snap(y0 + WIRE_PITCH + i as i64 * WIRE_PITCH);
        let xs: Vec<i64> = net.below.iter().chain(net.above.iter()).copied().collect();
        let (Some(&left), Some(&right)) = (xs.iter().min(), xs.iter().max()) else {
            return Err(format!("net {} has no tap", net.name));
        };
        let track = Rect::new(snap(left - half), y, snap(right + half) + crate::tech::GRID, y + WIRE);
        cell.rect(METALS[3].drawn, track);
        for &x in &net.below {
            let (a, b) = (snap(x - half), snap(x - half) + WIRE);
            cell.rect(METALS[4].drawn, Rect::new(a, y0, b, y + WIRE));
            via_stack(cell, Rect::new(a, y, b, y + WIRE), 3, 4);
        }
        for &x in &net.above {
            let (a, b) = (snap(x - half), snap(x - half) + WIRE);
            cell.rect(METALS[4].drawn, Rect::new(a, y, b, y1));
            via_stack(cell, Rect::new(a, y, b, y + WIRE), 3, 4);
        }
        tracks.push(track);
    }
    Ok(tracks)
}
