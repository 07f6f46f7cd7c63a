//! Guard ring

mod common;

use terac::layout::{Cell, Rect};
use terac::primitives::guard_ring::{GuardRing, RING_WIDTH, RingKind};
use terac::tech::rules::NWELL_ENCLOSE_TAP;
use terac::tech::{LI1, LICON, Layer, MCON, MET1, MET1_LABEL, NSDM, NWELL, PSDM, TAP};

/// The ring's shapes on one layer cover every point of a closed band around the inner box
fn closed(cell: &Cell, layer: Layer, inner: &Rect) -> bool {
    let outer = inner.grow(RING_WIDTH);
    let step = RING_WIDTH / 2;
    let mut points = Vec::new();
    let mid = RING_WIDTH / 2;
    let mut x = outer.x0 + mid;
    while x <= outer.x1 - mid {
        points.push((x, outer.y0 + mid));
        points.push((x, outer.y1 - mid));
        x += step;
    }
    let mut y = outer.y0 + mid;
    while y <= outer.y1 - mid {
        points.push((outer.x0 + mid, y));
        points.push((outer.x1 - mid, y));
        y += step;
    }
    points
        .iter()
        .all(|&(x, y)| cell.on(layer).any(|r| r.contains(x, y)))
}

fn ring(inner: Rect) -> Cell {
    let mut cell = Cell::new("ring");
    GuardRing {
        inner,
        kind: RingKind::PTap,
        net: "sub".into(),
    }
    .draw(&mut cell);
    cell
}

#[test]
fn ring_is_closed_on_tap_li1_and_met1_and_labelled_once() {
    for inner in [
        Rect::new(0, 0, 5000, 3000),
        Rect::new(0, 0, 3000, 5000),
        Rect::new(-1000, -2000, 20000, 700),
    ] {
        let cell = ring(inner);
        for layer in [TAP, LI1, MET1] {
            assert!(
                closed(&cell, layer, &inner),
                "{} ring around {inner:?}",
                layer.name
            );
        }
        let labels: Vec<_> = cell
            .labels
            .iter()
            .filter(|l| l.layer == MET1_LABEL)
            .collect();
        assert_eq!(labels.len(), 1);
        assert_eq!(labels[0].text, "sub");

        // Contacts lie on the ring, none inside the box
        for layer in [LICON, MCON] {
            assert!(cell.on(layer).count() > 8);
            assert!(
                cell.on(layer).all(|c| !c.overlaps(&inner)),
                "{} inside the ring",
                layer.name
            );
        }
        let implant = cell.on(PSDM).copied().reduce(|a, b| a.union(&b)).unwrap();
        assert_eq!(implant, inner.grow(RING_WIDTH + 125));
    }
}

#[test]
fn a_ring_with_one_side_missing_is_not_closed() {
    let inner = Rect::new(0, 0, 5000, 3000);
    let mut cell = ring(inner);
    let left = Rect::new(-RING_WIDTH, 0, 0, 3000);
    cell.shapes.retain(|s| !(s.layer == TAP && s.rect == left));
    assert!(!closed(&cell, TAP, &inner));
    assert!(closed(&cell, MET1, &inner));
}

/// The inner box of the ring whose taps lie under the given implant
fn ring_inner(cell: &Cell, implant: Layer) -> Option<Rect> {
    let taps: Vec<Rect> = cell
        .on(TAP)
        .filter(|t| cell.on(implant).any(|i| i.overlaps(t)))
        .copied()
        .collect();
    taps.into_iter()
        .reduce(|a, b| a.union(&b))
        .map(|outer| outer.grow(-RING_WIDTH))
}

/// Groups of touching tap shapes: a ring with the tap stripes that run into it
fn tap_groups(cell: &Cell) -> Vec<Rect> {
    let mut groups: Vec<Rect> = Vec::new();
    for t in cell.on(TAP) {
        let mut merged = *t;
        let mut rest = Vec::new();
        for g in groups {
            if g.x0 <= merged.x1 && merged.x0 <= g.x1 && g.y0 <= merged.y1 && merged.y0 <= g.y1 {
                merged = merged.union(&g);
            } else {
                rest.push(g);
            }
        }
        rest.push(merged);
        groups = rest;
    }
    groups
}

#[test]
fn every_mos_diffusion_sits_inside_a_closed_ring_of_its_kind() {
    let mut seen = 0;
    for c in common::library() {
        let diffs: Vec<Rect> = c.layout.on(terac::tech::DIFF).copied().collect();
        if diffs.is_empty() {
            continue;
        }
        seen += 1;
        let rings: Vec<Rect> = tap_groups(&c.layout)
            .into_iter()
            .map(|g| g.grow(-RING_WIDTH))
            .filter(|inner| closed(&c.layout, TAP, inner) && closed(&c.layout, MET1, inner))
            .collect();
        for d in &diffs {
            let p_device = c.layout.on(PSDM).any(|i| i.overlaps(d));
            let ring = rings
                .iter()
                .find(|r| r.contains(d.x0, d.y0) && r.contains(d.x1, d.y1));
            let ring = ring
                .unwrap_or_else(|| panic!("{}: diffusion {d:?} in no closed ring", c.layout.name));
            let bottom = Rect::new(
                ring.x0 - RING_WIDTH,
                ring.y0 - RING_WIDTH,
                ring.x1 + RING_WIDTH,
                ring.y0,
            );
            let ring_tap = c.layout.on(TAP).find(|t| **t == bottom).copied();
            let tap_p = ring_tap.is_some_and(|t| c.layout.on(PSDM).any(|i| i.overlaps(&t)));
            assert_ne!(
                p_device, tap_p,
                "{}: a p device needs an n-tap ring and an n device a p-tap ring",
                c.layout.name
            );
        }
        println!(
            "{}: {} diffusions, each in a closed ring of its kind",
            c.layout.name,
            diffs.len()
        );
    }
    assert!(seen >= 4, "the library has MOS cells");
}

#[test]
fn every_library_cell_sits_inside_its_rings() {
    for c in common::strip_cells().into_iter().chain(common::mim_cells()) {
        let inner = ring_inner(&c.layout, PSDM).expect("a p-tap ring");
        assert!(closed(&c.layout, TAP, &inner), "{}", c.layout.name);
        let inside = |r: &Rect, b: &Rect| b.contains(r.x0, r.y0) && b.contains(r.x1, r.y1);
        for layer in [
            terac::tech::POLY,
            terac::tech::URPM,
            terac::tech::CAPM,
            terac::tech::MET3,
            terac::tech::MET4,
        ] {
            assert!(
                c.layout.on(layer).all(|r| inside(r, &inner)),
                "{} {}",
                c.layout.name,
                layer.name
            );
        }
        // Met2 stays inside the ring, but for a tie that lands on the ring's met1, which
        // reaches no further than the ring's outer edge
        let outer = inner.grow(RING_WIDTH);
        for r in c.layout.on(terac::tech::MET2) {
            let lands = c
                .layout
                .on(terac::tech::VIA)
                .any(|v| r.overlaps(v) && !inside(v, &inner) && inside(v, &outer));
            assert!(
                inside(r, &inner) || (lands && inside(r, &outer)),
                "{} met2 {r:?}",
                c.layout.name
            );
        }
        let has_port = c.netlist.ports.iter().any(|p| p == "vnw");
        match ring_inner(&c.layout, NSDM) {
            Some(outer) => {
                println!("{}: p-tap ring inside an n-well ring", c.layout.name);
                assert!(has_port && c.power == vec!["vnw".to_string()]);
                assert!(closed(&c.layout, TAP, &outer) && closed(&c.layout, NWELL, &outer));
                assert!(outer.contains(inner.x0 - RING_WIDTH, inner.y0 - RING_WIDTH));
                assert!(outer.contains(inner.x1 + RING_WIDTH, inner.y1 + RING_WIDTH));
            }
            None => assert!(!has_port && c.power.is_empty(), "{}", c.layout.name),
        }
    }
}

#[test]
fn ntap_ring_is_closed_in_its_well_and_is_a_power_pin() {
    let inner = Rect::new(0, 0, 6000, 4000);
    let built = GuardRing {
        inner,
        kind: RingKind::NTap,
        net: "vnw".into(),
    }
    .build("nring");
    let cell = &built.layout;
    let inner = inner.shifted(
        RING_WIDTH + NWELL_ENCLOSE_TAP,
        RING_WIDTH + NWELL_ENCLOSE_TAP,
    );
    for layer in [TAP, LI1, MET1, NWELL, NSDM] {
        assert!(closed(cell, layer, &inner), "{}", layer.name);
    }
    assert_eq!(cell.on(PSDM).count(), 0);
    let well = cell.on(NWELL).copied().reduce(|a, b| a.union(&b)).unwrap();
    assert_eq!(well, inner.grow(RING_WIDTH + NWELL_ENCLOSE_TAP));
    let lef =
        terac::layout::lef::to_library(cell, &built.netlist.ports, &[], &built.power).unwrap();
    assert_eq!(lef.macros[0].pins[0].use_, Some(lef21::LefPinUse::Power));
}

#[test]
fn ring_alone_is_a_cell_with_one_port_in_every_view() {
    let built = GuardRing {
        inner: Rect::new(0, 0, 4000, 4000),
        kind: RingKind::PTap,
        net: "vsub".into(),
    }
    .build("ring_4u");
    assert_eq!(built.netlist.ports, vec!["vsub".to_string()]);
    assert!(built.netlist.devices.is_empty());
    let bbox = built.layout.bbox().unwrap();
    assert_eq!((bbox.x0, bbox.y0), (0, 0));
    let lef =
        terac::layout::lef::to_library(&built.layout, &built.netlist.ports, &built.ground, &[])
            .unwrap();
    let pins: Vec<String> = lef.macros[0].pins.iter().map(|p| p.name.clone()).collect();
    assert_eq!(pins, vec!["vsub".to_string()]);
}
