//! End dummies of every strip array

mod common;

use terac::layout::{Cell, Rect};
use terac::primitives::res_strip::GUARD_NET;
use terac::tech::{LI1, LICON, POLY_RES, TAP};

fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

/// Indices of li1 shapes joined to the guard ring's li1
fn ring_li1(cell: &Cell) -> Vec<Rect> {
    let li: Vec<Rect> = cell.on(LI1).copied().collect();
    let taps: Vec<Rect> = cell.on(TAP).copied().collect();
    let mut joined: Vec<bool> = li.iter().map(|r| taps.iter().any(|t| t == r)).collect();
    loop {
        let mut grew = false;
        for i in 0..li.len() {
            if !joined[i] && (0..li.len()).any(|j| joined[j] && touches(&li[i], &li[j])) {
                joined[i] = true;
                grew = true;
            }
        }
        if !grew {
            break;
        }
    }
    li.iter()
        .zip(joined)
        .filter(|(_, j)| *j)
        .map(|(r, _)| *r)
        .collect()
}

/// Body rectangles, left to right, with whether both heads reach the ring's li1
fn bodies_tied_to_ring(cell: &Cell) -> Vec<(Rect, bool)> {
    let ring = ring_li1(cell);
    let mut bodies: Vec<Rect> = cell.on(POLY_RES).copied().collect();
    bodies.sort_by_key(|r| r.x0);
    bodies
        .into_iter()
        .map(|b| {
            let slots: Vec<Rect> = cell
                .on(LICON)
                .filter(|c| c.x0 >= b.x0 && c.x1 <= b.x1)
                .copied()
                .collect();
            let low = slots
                .iter()
                .filter(|c| c.y1 <= b.y0)
                .all(|c| ring.iter().any(|r| touches(r, c)));
            let high = slots
                .iter()
                .filter(|c| c.y0 >= b.y1)
                .all(|c| ring.iter().any(|r| touches(r, c)));
            (b, !slots.is_empty() && low && high)
        })
        .collect()
}

/// Both outermost strips are tied to the ring, and no other strip is
fn end_dummies_drawn(cell: &Cell) -> bool {
    let tied = bodies_tied_to_ring(cell);
    let n = tied.len();
    n >= 3 && tied[0].1 && tied[n - 1].1 && tied[1..n - 1].iter().all(|(_, t)| !t)
}

#[test]
fn every_strip_array_has_two_end_dummies_in_netlist_and_layout() {
    let cells = common::strip_cells();
    assert!(cells.len() >= 9, "every strip array of the library");
    for c in cells {
        // Netlist: first and last device shorted to the guard net, no other
        let devs = &c.netlist.devices;
        let shorted = |i: usize| devs[i].nodes.iter().all(|n| n == GUARD_NET);
        println!(
            "{}: {} devices, first {:?}, last {:?}",
            c.layout.name,
            devs.len(),
            devs[0].nodes,
            devs[devs.len() - 1].nodes
        );
        assert!(
            shorted(0) && shorted(devs.len() - 1),
            "{}: end dummies in the netlist",
            c.layout.name
        );
        assert!(
            (1..devs.len() - 1).all(|i| !shorted(i)),
            "{}: only the ends are dummies",
            c.layout.name
        );

        // Layout
        assert!(
            end_dummies_drawn(&c.layout),
            "{}: end dummies in the layout",
            c.layout.name
        );
    }
}

#[test]
fn a_layout_without_its_last_dummy_fails_the_dummy_test() {
    let mut c = common::cell("res_ab_5k").layout;
    let last = c.on(POLY_RES).map(|r| r.x0).max().unwrap();
    c.shapes.retain(|s| {
        !(s.rect.x0 >= last && matches!(s.layer.name, "poly" | "poly.res" | "licon1" | "npc"))
    });
    assert!(!end_dummies_drawn(&c));
}
