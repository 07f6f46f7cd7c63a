//! Guard-ring and dummy-row check

mod common;

use std::path::Path;
use std::process::Command;

use terac::check::{self, DUMMY_ROW_MISSING, GUARD_RING_MISSING, Report};
use terac::layout::{Cell, Rect, Transform};
use terac::primitives::guard_ring::{GuardRing, RingKind};
use terac::tech::{CAPM, DIFF, GRID, LI1, LICON, Layer, MET1, POLY, POLY_RES, TAP};

fn run(cell: &Cell) -> Report {
    check::check(cell).unwrap_or_else(|e| panic!("{}: the check runs: {e}", cell.name))
}

/// The misses of a report, each printed, and what they say
fn says(report: &Report) -> Vec<&'static str> {
    for m in &report.misses {
        println!("  {}: {m}", report.cell);
    }
    report.misses.iter().map(|m| m.says).collect()
}

fn passes(cell: &Cell) {
    let report = run(cell);
    assert!(says(&report).is_empty(), "{} passes", cell.name);
}

fn fails_with(cell: &Cell, what: &str) {
    let report = run(cell);
    let said = says(&report);
    assert!(!said.is_empty(), "{}: a miss is found", cell.name);
    assert!(
        said.iter().all(|s| *s == what),
        "{}: every miss says {what}",
        cell.name
    );
}

/// The same shapes in the opposite order, so that no verdict rests on the order of drawing
fn reversed(cell: &Cell) -> Cell {
    let mut c = cell.clone();
    c.shapes.reverse();
    c
}

/// The ring's lowest side on tap, which every cell draws as one rectangle on tap, li1 and met1
fn bottom_side(cell: &Cell) -> Rect {
    *cell
        .on(TAP)
        .min_by_key(|r| (r.y0, -r.width()))
        .expect("a ring")
}

/// Cut a gap of `gap` nm across the bottom side of the ring on one layer, near its middle, where
/// no other shape on that layer covers the side
fn with_gap(cell: &Cell, layer: Layer, gap: i64) -> Cell {
    let side = bottom_side(cell);
    let mut c = cell.clone();
    let covered = |x: i64| {
        cell.shapes
            .iter()
            .filter(|s| s.layer == layer && s.rect != side)
            .any(|s| {
                s.rect.x0 <= x + gap && s.rect.x1 >= x && s.rect.y0 < side.y1 && s.rect.y1 > side.y0
            })
    };
    let mid = (side.x0 + side.x1) / 2 / GRID * GRID;
    let x = (0..)
        .map(|k| mid + k * 100 * GRID)
        .take_while(|&x| x + gap < side.x1)
        .find(|&x| !covered(x))
        .expect("a free stretch of the side");
    let at = c
        .shapes
        .iter()
        .position(|s| s.layer == layer && s.rect == side)
        .expect("the side on the layer");
    c.shapes.remove(at);
    c.rect(layer, Rect::new(side.x0, side.y0, x, side.y1));
    c.rect(layer, Rect::new(x + gap, side.y0, side.x1, side.y1));
    c
}

#[test]
fn a_ring_with_a_gap_of_one_grid_step_fails_and_the_closed_ring_passes() {
    for name in ["res_ab_5k", "cap_pair_2", "mos_nfet_3", "mos_pfet_lvt_4"] {
        let cell = common::cell(name).layout;
        println!("{name}: closed ring, and a side cut in two that still abut");
        passes(&cell);
        for layer in [TAP, LI1, MET1] {
            passes(&with_gap(&cell, layer, 0));
        }
        for layer in [TAP, LI1, MET1] {
            println!("{name}: a gap of {GRID} nm in the ring's {}", layer.name);
            let gapped = with_gap(&cell, layer, GRID);
            fails_with(&gapped, GUARD_RING_MISSING);
            fails_with(&reversed(&gapped), GUARD_RING_MISSING);
        }
    }
}

#[test]
fn a_ring_whose_tap_is_not_contacted_fails() {
    let cell = common::cell("res_ab_5k").layout;
    let mut c = cell.clone();
    let taps: Vec<Rect> = c.on(TAP).copied().collect();
    c.shapes
        .retain(|s| !(s.layer == LICON && taps.iter().any(|t| t.overlaps(&s.rect))));
    fails_with(&c, GUARD_RING_MISSING);
}

/// The first or the last rectangle along x
fn end_along_x<'a>(rects: impl Iterator<Item = &'a Rect>, last: bool) -> Rect {
    let rects: Vec<Rect> = rects.copied().collect();
    let pick = if last {
        rects.iter().max_by_key(|r| r.x0)
    } else {
        rects.iter().min_by_key(|r| r.x0)
    };
    *pick.expect("a rectangle")
}

/// A copy without the strip whose body is the first (or last) along x: its poly, body and
/// contacts go, while its li1 head and tie to the ring stay
fn without_end_strip(cell: &Cell, last: bool) -> Cell {
    let end = end_along_x(cell.on(POLY_RES), last);
    let mut c = cell.clone();
    c.shapes.retain(|s| {
        !(matches!(s.layer.name, "poly" | "poly.res" | "licon1")
            && s.rect.x0 >= end.x0
            && s.rect.x1 <= end.x1)
    });
    c
}

#[test]
fn a_strip_array_without_its_left_or_its_right_dummy_fails() {
    for name in ["res_ab_5k", "res_pair_5p73"] {
        let cell = common::cell(name).layout;
        for last in [false, true] {
            println!(
                "{name}: without its {} dummy",
                if last { "right" } else { "left" }
            );
            let c = without_end_strip(&cell, last);
            let report = run(&c);
            assert_eq!(says(&report), vec![DUMMY_ROW_MISSING], "{name}: one miss");
            let end = if last { "last" } else { "first" };
            assert!(
                report.misses[0].why.contains(end),
                "{name}: the {end} strip is named"
            );
            assert_eq!(says(&run(&reversed(&c))), vec![DUMMY_ROW_MISSING]);
        }
    }
}

#[test]
fn an_end_strip_that_is_drawn_but_not_tied_to_the_ring_fails() {
    let cell = common::cell("res_ab_5k").layout;
    let first = cell.on(POLY_RES).map(|r| r.x0).min().expect("a body");

    // Cut the li1 ties that run from the first strip's heads out to the ring's left side
    let taps: Vec<Rect> = cell.on(TAP).copied().collect();
    let mut c = cell.clone();
    c.shapes.retain(|s| {
        !(s.layer == LI1 && s.rect.x0 < first && s.rect.x1 > first && !taps.contains(&s.rect))
    });
    assert!(c.shapes.len() < cell.shapes.len(), "ties cut");
    fails_with(&c, DUMMY_ROW_MISSING);
}

/// A copy of a MiM array without the capm of the unit at a column and row of its full grid
fn without_unit(cell: &Cell, col: usize, row: usize) -> Cell {
    let mut xs: Vec<i64> = cell.on(CAPM).map(|r| r.center().0).collect();
    let mut ys: Vec<i64> = cell.on(CAPM).map(|r| r.center().1).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let (x, y) = (xs[col], ys[row]);
    let mut c = cell.clone();
    c.shapes
        .retain(|s| !(s.layer == CAPM && s.rect.center() == (x, y)));
    assert_eq!(c.shapes.len() + 1, cell.shapes.len(), "one unit taken out");
    c
}

#[test]
fn a_mim_array_missing_one_dummy_of_its_ring_fails() {
    for name in ["cap_pair_2", "cap_ratio_144"] {
        let cell = common::cell(name).layout;
        let cols = {
            let mut xs: Vec<i64> = cell.on(CAPM).map(|r| r.center().0).collect();
            xs.sort_unstable();
            xs.dedup();
            xs.len()
        };
        let rows = cell.on(CAPM).count() / cols;
        for (col, row) in [
            (0, rows / 2),
            (cols - 1, rows / 2),
            (cols / 2, 0),
            (cols / 2, rows - 1),
            (0, 0),
            (cols - 1, rows - 1),
        ] {
            println!("{name}: without the dummy at column {col}, row {row} of {cols} x {rows}");
            let c = without_unit(&cell, col, row);
            fails_with(&c, DUMMY_ROW_MISSING);
            fails_with(&reversed(&c), DUMMY_ROW_MISSING);
        }

        // A unit inside the ring is no dummy, and none is missing
        println!("{name}: without a device unit inside the ring");
        passes(&without_unit(&cell, cols / 2, rows / 2));
    }
}

#[test]
fn a_mos_row_without_its_end_dummy_fails() {
    for name in ["mos_nfet_3", "pair_pfet_2"] {
        let cell = common::cell(name).layout;
        let diff = *cell.on(DIFF).next().expect("a row");
        let fingers: Vec<Rect> = cell
            .on(POLY)
            .filter(|p| p.y0 < diff.y0 && p.y1 > diff.y1)
            .copied()
            .collect();
        for last in [false, true] {
            let end = end_along_x(fingers.iter(), last);
            println!(
                "{name}: without its {} dummy finger",
                if last { "right" } else { "left" }
            );
            let mut c = cell.clone();
            c.shapes.retain(|s| !(s.layer == POLY && s.rect == end));
            fails_with(&c, DUMMY_ROW_MISSING);
            fails_with(&reversed(&c), DUMMY_ROW_MISSING);
        }
    }
}

/// A strip array whose ring is gone, beside a transistor in its own ring
fn ringless_strips_beside_a_ringed_transistor() -> Cell {
    let strips = common::cell("res_ab_5k").layout;
    let mos = common::cell("mos_nfet_3").layout;
    let mut c = Cell::new("shared_ring");
    let mut bare = strips.clone();
    bare.shapes.retain(|s| s.layer != TAP);
    c.place(&bare, Transform::shift(0, 0));
    let right = bare.bbox().expect("shapes").x1;
    c.place(&mos, Transform::shift(right + 5000, 0));
    c
}

#[test]
fn an_array_inside_a_ring_that_encloses_another_ring_fails() {
    println!("strips without their ring, beside a ringed transistor");
    let mut c = ringless_strips_beside_a_ringed_transistor();
    let report = run(&c);
    assert_eq!(says(&report), vec![GUARD_RING_MISSING]);
    assert!(report.misses[0].why.contains("no closed ring"));

    // The strips' dummies stay tied to what is left of their own ring, not to the outer one
    println!("the same inside one ring around both");
    let inner = c.bbox().expect("shapes").grow(2000);
    GuardRing {
        inner,
        kind: RingKind::PTap,
        net: "sub".into(),
    }
    .draw(&mut c);
    let report = run(&c);
    assert_eq!(
        says(&report),
        vec![GUARD_RING_MISSING, DUMMY_ROW_MISSING, DUMMY_ROW_MISSING]
    );
    assert!(report.misses[0].why.contains("also encloses"));
}

#[test]
fn every_library_cell_and_compiled_array_passes() {
    let mut cells = common::library();
    cells.extend(common::compiled());
    assert!(cells.len() >= 34, "every cell of the library sign-off");
    for c in &cells {
        let report = run(&c.layout);
        println!(
            "{}: {} arrays and MOS rows, {} closed rings",
            report.cell,
            report.arrays.len(),
            report.closed_rings
        );
        assert!(
            !report.arrays.is_empty(),
            "{}: something to check",
            report.cell
        );
        assert!(says(&report).is_empty(), "{} passes", report.cell);

        // The devices found in the layout against the netlist's, one instance per body and unit
        // and one per finger of a MOS instance's multiplier
        let devices = &c.netlist.devices;
        let of = |family: &str| devices.iter().filter(|d| d.model.contains(family)).count();
        let fingers: usize = devices
            .iter()
            .filter(|d| d.model.contains("fet"))
            .map(|d| {
                d.params
                    .iter()
                    .find(|(k, _)| k == "m")
                    .map_or(1, |(_, v)| v.parse::<usize>().expect("a whole multiplier"))
            })
            .sum();
        assert_eq!(report.bodies, of("res_xhigh_po"), "{}: bodies", report.cell);
        assert_eq!(report.units, of("cap_mim"), "{}: MiM units", report.cell);
        assert_eq!(report.fingers, fingers, "{}: MOS fingers", report.cell);
    }
}

fn terac_check(path: &Path) -> (i32, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_terac"))
        .arg("check")
        .arg(path)
        .output()
        .expect("terac runs");
    let text =
        String::from_utf8_lossy(&out.stdout).into_owned() + &String::from_utf8_lossy(&out.stderr);
    print!("{text}");
    (out.status.code().unwrap_or(-1), text)
}

#[test]
fn terac_check_passes_a_clean_file_and_fails_a_miss_with_its_message() {
    let dir = common::scratch("layout_check_files");
    let clean = dir.join("res_ab_5k.gds");
    let cell = common::cell("res_ab_5k").layout;
    terac::layout::gds::write(&cell, &clean).expect("write");
    let (code, text) = terac_check(&clean);
    assert_eq!(code, 0);
    assert!(text.contains("res_ab_5k: pass"));

    let gapped = dir.join("gapped.gds");
    terac::layout::gds::write(&with_gap(&cell, TAP, GRID), &gapped).expect("write");
    let (code, text) = terac_check(&gapped);
    assert_eq!(code, 1);
    assert!(text.contains(GUARD_RING_MISSING));

    let undummied = dir.join("undummied.gds");
    terac::layout::gds::write(&without_end_strip(&cell, false), &undummied).expect("write");
    let (code, text) = terac_check(&undummied);
    assert_eq!(code, 1);
    assert!(text.contains(DUMMY_ROW_MISSING));
}

#[test]
fn a_missing_truncated_or_foreign_file_and_a_gds_without_an_array_fail() {
    let dir = common::scratch("layout_check_inputs");
    let missing = dir.join("missing.gds");
    let text_file = dir.join("not_gds.gds");
    std::fs::write(&text_file, "this is not a GDS stream\n").expect("write");
    let ring_only = dir.join("ring_only.gds");
    let ring = GuardRing {
        inner: Rect::new(0, 0, 10_000, 5_000),
        kind: RingKind::PTap,
        net: "sub".into(),
    }
    .build("ring_only");
    terac::layout::gds::write(&ring.layout, &ring_only).expect("write");

    // A stream cut short, and a cell with a shape on a layer that no generator draws
    let clean = dir.join("clean.gds");
    terac::layout::gds::write(&common::cell("res_ab_5k").layout, &clean).expect("write");
    let bytes = std::fs::read(&clean).expect("read");
    let truncated = dir.join("truncated.gds");
    std::fs::write(&truncated, &bytes[..bytes.len() / 2]).expect("write");
    let foreign = dir.join("foreign_layer.gds");
    let mut odd = common::cell("res_ab_5k").layout;
    let unknown = Layer {
        name: "unknown",
        gds: 235,
        datatype: 4,
    };
    odd.rect(unknown, Rect::new(0, 0, 1000, 1000));
    terac::layout::gds::write(&odd, &foreign).expect("write");

    for (path, why) in [
        (&missing, "No such file"),
        (&text_file, "is not a readable GDS stream"),
        (&truncated, "is not a readable GDS stream"),
        (&foreign, "unknown layer 235/4"),
        (
            &ring_only,
            "holds no res_xhigh_po body, MiM unit or MOS device",
        ),
    ] {
        let result = check::check_file(path);
        assert!(result.is_err(), "{} is refused", path.display());
        let (code, text) = terac_check(path);
        assert_eq!(code, 2, "{}: exit 2", path.display());
        assert!(
            text.contains("cannot be checked") && text.contains(why),
            "{}: says {why}",
            path.display()
        );
    }
}

#[test]
fn rectangles_join_along_an_edge_but_not_at_a_corner_point() {
    use terac::check::nets::{joined, subtract};
    let a = Rect::new(0, 0, 100, 100);
    assert!(joined(&a, &Rect::new(100, 0, 200, 100)), "shared edge");
    assert!(joined(&a, &Rect::new(50, 50, 150, 150)), "shared area");
    assert!(!joined(&a, &Rect::new(100, 100, 200, 200)), "corner point");
    assert!(
        !joined(&a, &Rect::new(105, 0, 200, 100)),
        "a grid step apart"
    );
    let left = subtract(&a, &Rect::new(40, -10, 60, 110));
    assert_eq!(
        left,
        vec![Rect::new(0, 0, 40, 100), Rect::new(60, 0, 100, 100)]
    );
    assert_eq!(subtract(&a, &Rect::new(200, 0, 300, 100)), vec![a]);
}
