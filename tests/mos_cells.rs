//! MOS cells against their netlists

mod common;

use std::collections::BTreeSet;
use std::time::Instant;

use common::mos::{self, Device, Finger, Gate, edit_line, with_param};
use common::nets::{Nets, PolyNets};
use terac::layout::{Cell, Rect};
use terac::library::Array;
use terac::primitives::Built;
use terac::primitives::mos::{
    CrossQuad, MatchedPair, MosSize, NWELL_NET, RowSet, SUB_NET, Transistor,
};
use terac::primitives::placement::Placement;
use terac::tech::mos::Flavour;
use terac::tech::{DIFF, LI1, LVTN, Layer, MET2, NSDM, POLY, PSDM};

/// What a finger is: model, finger width and length in nm, and the net of its gate; a dummy's
/// gate is the ring net
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
struct Kind {
    model: String,
    w: i64,
    l: i64,
    dummy: bool,
    gate: String,
}

impl Kind {
    fn of_gate(g: &Gate) -> Kind {
        Kind {
            model: g.flavour.model().into(),
            w: g.w,
            l: g.l,
            dummy: is_dummy(g),
            gate: g.net.clone(),
        }
    }
}

impl Finger for Kind {
    /// A line named as a dummy counts apart
    fn of_device(device: &Device) -> Kind {
        Kind {
            model: device.model.into(),
            w: device.w,
            l: device.l,
            dummy: device.name.contains("dummy"),
            gate: device.nodes[1].into(),
        }
    }

    fn of_layout(cell: &Cell) -> Result<Counts, String> {
        layout_counts(cell)
    }

    fn describe(&self) -> String {
        let what = if self.dummy { "dummy" } else { "device" };
        format!(
            "{what} {} w {} l {} nm, gate {}",
            self.model, self.w, self.l, self.gate
        )
    }

    /// Both must hold devices and dummies
    fn complete(counts: &Counts) -> Result<(), String> {
        for dummy in [false, true] {
            if !counts.keys().any(|k| k.dummy == dummy) {
                let what = if dummy { "dummy" } else { "device" };
                return Err(format!("no {what} in netlist and layout"));
            }
        }
        Ok(())
    }
}

/// Fingers of every kind
type Counts = mos::Counts<Kind>;

/// Whether a gate is a dummy, gated by a ring net
fn is_dummy(g: &Gate) -> bool {
    g.net == SUB_NET || g.net == NWELL_NET
}

/// Every gate of a layout
fn read_gates(cell: &Cell) -> Result<Vec<Gate>, String> {
    mos::read_gates(cell, &mut PolyNets::trace(cell))
}

/// Gates of every diffusion in order along it, the diffusions from the bottom up
fn rows_of(gates: &[Gate], cell: &Cell) -> Vec<Vec<Gate>> {
    mos::rows_of(gates, cell)
        .into_iter()
        .map(|(_, row)| row)
        .collect()
}

/// Fingers of a layout by kind; every row must end in a dummy at both ends
fn layout_counts(cell: &Cell) -> Result<Counts, String> {
    let gates = read_gates(cell)?;
    if gates.is_empty() {
        return Err("the layout has no gate".into());
    }
    for row in rows_of(&gates, cell) {
        let (first, last) = (&row[0], &row[row.len() - 1]);
        if !is_dummy(first) || !is_dummy(last) {
            return Err(format!(
                "the row of gates from {:?} to {:?} does not end in a dummy at both ends",
                first.rect, last.rect
            ));
        }
    }
    let mut counts = Counts::new();
    for g in &gates {
        *counts.entry(Kind::of_gate(g)).or_default() += 1;
    }
    Ok(counts)
}

fn compare(spice: &str, cell: &Cell) -> Result<Counts, String> {
    mos::compare(spice, cell)
}

/// The comparison must refuse a changed input; print why
fn refused(what: &str, spice: &str, cell: &Cell) -> String {
    mos::refused::<Kind>(what, spice, cell)
}

fn mos_arrays() -> Vec<Array> {
    common::library_arrays()
        .into_iter()
        .filter(|a| {
            matches!(
                a,
                Array::Transistor(_) | Array::Pair(_) | Array::Quad(_) | Array::Chopper(_)
            )
        })
        .collect()
}

fn pairs() -> Vec<MatchedPair> {
    common::library_arrays()
        .into_iter()
        .filter_map(|a| match a {
            Array::Pair(p) => Some(p),
            _ => None,
        })
        .collect()
}

fn quads() -> Vec<CrossQuad> {
    common::library_arrays()
        .into_iter()
        .filter_map(|a| match a {
            Array::Quad(q) => Some(q),
            _ => None,
        })
        .collect()
}

fn built(name: &str) -> Built {
    let a = common::library_arrays()
        .into_iter()
        .find(|a| a.name() == name)
        .unwrap_or_else(|| panic!("no cell {name}"));
    a.build().unwrap_or_else(|e| panic!("{name}: {e}"))
}

#[test]
fn every_mos_cell_has_the_fingers_of_its_netlist() {
    let cells = mos_arrays();
    let kinds = [
        cells.iter().any(|a| matches!(a, Array::Transistor(_))),
        cells.iter().any(|a| matches!(a, Array::Pair(_))),
        cells.iter().any(|a| matches!(a, Array::Quad(_))),
        cells.iter().any(|a| matches!(a, Array::Chopper(_))),
    ];
    assert_eq!(
        kinds, [true; 4],
        "transistor, pair, quad and chopper in the library"
    );
    for a in &cells {
        let start = Instant::now();
        let cell = a.build().unwrap_or_else(|e| panic!("{}: {e}", a.name()));
        let counts = compare(&cell.netlist.to_spice(), &cell.layout)
            .unwrap_or_else(|e| panic!("{}: {e}", a.name()));
        println!(
            "{}: netlist and layout agree ({:.2?})",
            a.name(),
            start.elapsed()
        );
        for (k, n) in &counts {
            println!("  {n:5} x {}", k.describe());
        }
    }
}

/// Key of a finger in a pair or quad: A, B, '.' for a dummy, '?' for another net
fn key(g: &Gate) -> char {
    match (is_dummy(g), g.net.as_str()) {
        (true, _) => '.',
        (false, "a_g") => 'A',
        (false, "b_g") => 'B',
        _ => '?',
    }
}

/// Keys of every row of a layout from the bottom, each left to right
fn layout_orders(cell: &Cell) -> Vec<String> {
    let gates = read_gates(cell).unwrap_or_else(|e| panic!("{}: {e}", cell.name));
    rows_of(&gates, cell)
        .iter()
        .map(|row| row.iter().map(key).collect())
        .collect()
}

/// Keys of every row of a row set, each left to right
fn set_orders(set: &RowSet) -> Vec<String> {
    set.rows
        .iter()
        .map(|row| {
            row.order()
                .iter()
                .map(|d| match d {
                    None => '.',
                    Some(0) => 'A',
                    Some(1) => 'B',
                    Some(_) => '?',
                })
                .collect()
        })
        .collect()
}

/// Whole ABBA groups and nothing else
fn is_abba(order: &str) -> bool {
    !order.is_empty()
        && order.len().is_multiple_of(4)
        && order.as_bytes().chunks(4).all(|c| c == b"ABBA")
}

#[test]
fn abba_accepts_whole_groups_only() {
    for (order, ok) in [
        ("ABBA", true),
        ("ABBAABBA", true),
        ("ABBAAB", false),
        ("ABBAABBAA", false),
        ("BAAB", false),
        ("ABAB", false),
        ("ABBA?BBA", false),
        ("", false),
    ] {
        println!("{order:?}: {}", is_abba(order));
        assert_eq!(is_abba(order), ok, "{order:?}");
    }
}

#[test]
fn every_pair_is_abba_in_layout_and_rows() {
    let pairs = pairs();
    assert!(!pairs.is_empty(), "a matched pair in the library");
    for p in pairs {
        let cell = p.build().unwrap();
        let drawn = layout_orders(&cell.layout);
        let planned = set_orders(&p.rows().unwrap());
        println!("{}: layout {drawn:?}, rows {planned:?}", p.name);
        assert_eq!(drawn.len(), 1, "{}: one row", p.name);
        let devices: String = drawn[0].chars().filter(|&c| c != '.').collect();
        assert!(is_abba(&devices), "{}: {devices}", p.name);
        assert_eq!(
            devices.chars().filter(|&c| c == 'A').count(),
            p.fingers,
            "{}: fingers of a",
            p.name
        );
        assert_eq!(drawn, planned, "{}: layout against rows", p.name);
    }
}

/// A quad's placement as drawn: the device of every finger by row and column, dummies empty
fn layout_placement(cell: &Cell) -> Result<Placement, String> {
    let gates = read_gates(cell)?;
    let rows = rows_of(&gates, cell);
    let columns: Vec<i64> = gates
        .iter()
        .map(|g| g.along)
        .collect::<BTreeSet<_>>()
        .into_iter()
        .collect();
    let mut cells = vec![None; columns.len() * rows.len()];
    let mut seen = vec![false; cells.len()];
    for (r, row) in rows.iter().enumerate() {
        for g in row {
            let c = columns.binary_search(&g.along).expect("a column");
            let at = r * columns.len() + c;
            if seen[at] {
                return Err(format!("two gates at row {r}, column {c}"));
            }
            seen[at] = true;
            cells[at] = match key(g) {
                '.' => None,
                'A' => Some(0),
                'B' => Some(1),
                _ => return Err(format!("gate {:?} on net {}", g.rect, g.net)),
            };
        }
    }
    Placement::new(columns.len(), rows.len(), cells).map_err(|e| e.to_string())
}

/// A row set's placement: row by row from the bottom, finger by finger from the left
fn set_placement(set: &RowSet) -> Placement {
    let cols = set.rows[0].fingers.len();
    assert!(
        set.rows.iter().all(|r| r.fingers.len() == cols),
        "rows of equal length"
    );
    let cells = set.rows.iter().flat_map(|r| r.order()).collect();
    Placement::new(cols, set.rows.len(), cells).unwrap()
}

fn cells_of(p: &Placement) -> Vec<Option<usize>> {
    (0..p.rows)
        .flat_map(|r| (0..p.cols).map(move |c| p.at(c, r)))
        .collect()
}

/// The leftmost column that holds a device finger
fn first_device_column(p: &Placement) -> usize {
    (0..p.cols)
        .find(|&c| (0..p.rows).any(|r| p.at(c, r).is_some()))
        .expect("a device column")
}

/// The leftmost device column moved one step left, into the empty column of end dummies
fn moved_left(p: &Placement) -> Placement {
    let c = first_device_column(p);
    assert!(c > 0, "an empty column left of the devices");
    let mut cells = cells_of(p);
    for r in 0..p.rows {
        cells[r * p.cols + c - 1] = cells[r * p.cols + c].take();
    }
    Placement::new(p.cols, p.rows, cells).unwrap()
}

/// The leftmost device column with every finger given to the other device
fn flipped(p: &Placement) -> Placement {
    let c = first_device_column(p);
    let mut cells = cells_of(p);
    for r in 0..p.rows {
        let at = &mut cells[r * p.cols + c];
        *at = at.map(|d| 1 - d);
    }
    Placement::new(p.cols, p.rows, cells).unwrap()
}

#[test]
fn the_leftmost_device_column_is_the_one_moved() {
    let keys = ['A', 'B'];
    for (rows, moved, given) in [
        (
            [".BAAB.", ".ABBA."],
            ["B.AAB.", "A.BBA."],
            [".AAAB.", ".BBBA."],
        ),
        (
            ["..BAAB", "..ABBA"],
            [".B.AAB", ".A.BBA"],
            ["..AAAB", "..BBBA"],
        ),
    ] {
        let p = Placement::from_rows(&rows, &keys).unwrap();
        let m = moved_left(&p).to_rows(&keys);
        let g = flipped(&p).to_rows(&keys);
        println!("{rows:?}: moved {m:?}, given to the other device {g:?}");
        assert_eq!(m, moved);
        assert_eq!(g, given);
    }
}

#[test]
fn every_quad_is_common_centroid_as_drawn_and_refused_with_a_column_moved() {
    let quads = quads();
    assert!(!quads.is_empty(), "a cross quad in the library");
    for q in quads {
        let start = Instant::now();
        let cell = q.build().unwrap();
        let drawn = layout_placement(&cell.layout).unwrap_or_else(|e| panic!("{}: {e}", q.name));
        let planned = set_placement(&q.rows().unwrap());
        println!(
            "{}: {} rows of {} fingers ({:.2?})",
            q.name,
            drawn.rows,
            drawn.cols,
            start.elapsed()
        );
        if drawn.cols <= 40 {
            for row in drawn.to_rows(&['A', 'B']) {
                println!("  {row}");
            }
        }
        assert_eq!(
            (drawn.rows, drawn.cols),
            (q.rows, 4 * q.groups + 2),
            "{}: grid",
            q.name
        );
        assert_eq!(drawn, planned, "{}: layout against rows", q.name);
        drawn
            .check_common_centroid()
            .unwrap_or_else(|e| panic!("{} as drawn: {e}", q.name));
        planned
            .check_common_centroid()
            .unwrap_or_else(|e| panic!("{} from its rows: {e}", q.name));

        // Refuse the quad with its leftmost device column moved or given to the other device
        for (what, p) in [
            ("column moved one step left", moved_left(&drawn)),
            ("column given to the other device", flipped(&drawn)),
        ] {
            let err = p
                .check_common_centroid()
                .expect_err(&format!("{}: {what}", q.name))
                .to_string();
            println!("  {what}: {err}");
            assert!(err.contains("not common-centroid"), "{err}");
        }
    }
}

/// One device line with its finger count changed in both m and mult
fn with_fingers(spice: &str, device: &str, delta: i64) -> String {
    edit_line(spice, device, |fields| {
        for f in fields.iter_mut() {
            for k in ["m", "mult"] {
                if let Some(v) = f.strip_prefix(&format!("{k}=")) {
                    let n: i64 = v.parse().unwrap();
                    *f = format!("{k}={}", n + delta);
                }
            }
        }
    })
}

/// A layout with one poly shape replaced, or taken out where `to` is None
fn with_poly(cell: &Cell, from: Rect, to: Option<Rect>) -> Cell {
    let mut out = cell.clone();
    let i = out
        .shapes
        .iter()
        .position(|s| s.layer == POLY && s.rect == from)
        .expect("the poly shape");
    match to {
        Some(r) => out.shapes[i].rect = r,
        None => {
            out.shapes.remove(i);
        }
    }
    out
}

/// A layout with every shape of one layer changed by a function; None takes a shape out
fn with_layer(cell: &Cell, layer: Layer, f: impl Fn(Rect) -> Option<Rect>) -> Cell {
    let mut out = cell.clone();
    out.shapes = cell
        .shapes
        .iter()
        .filter_map(|s| {
            if s.layer != layer {
                return Some(s.clone());
            }
            f(s.rect).map(|rect| terac::layout::Shape { layer, rect })
        })
        .collect();
    out
}

#[test]
fn poly_tracing_names_metal_as_the_metal_tracing_does() {
    for name in ["pair_pfet_2", "quad_nfet_12", "chop_small", "cap_pair_2"] {
        let cell = built(name).layout;
        let mut metal = Nets::trace(&cell);
        let mut poly = PolyNets::trace(&cell);

        // Match the two tracers' shapes, metal in the same order, poly left out of the first
        let metal_shapes: Vec<usize> = (0..poly.shapes.len())
            .filter(|&i| poly.shapes[i].0 != POLY)
            .collect();
        assert_eq!(
            metal_shapes.len(),
            metal.shapes.len(),
            "{name}: shape count"
        );
        let mut named = BTreeSet::new();
        for (i, &j) in metal_shapes.iter().enumerate() {
            assert_eq!(metal.shapes[i], poly.shapes[j], "{name}: shape {i}");
            let (a, b) = (metal.name(i), poly.name(j));
            assert_eq!(a, b, "{name}: net of {:?}", metal.shapes[i]);
            named.insert(a);
        }
        println!(
            "{name}: {} shapes on {} named nets agree",
            metal.shapes.len(),
            named.len()
        );
        assert!(named.len() > 1, "{name}: nets named");
    }
}

#[test]
fn a_changed_netlist_fails_the_comparison() {
    let cell = built("pair_nfet_4");
    let spice = cell.netlist.to_spice();
    println!("pair_nfet_4 netlist:\n{spice}");
    compare(&spice, &cell.layout).expect("the unchanged cell");

    // One finger more and one fewer, on a device and on a dummy
    let dummy = cell
        .netlist
        .devices
        .iter()
        .find(|d| d.name.contains("dummy"))
        .map(|d| format!("X{}", d.name))
        .expect("a dummy line");
    for delta in [1, -1] {
        let err = refused(
            &format!("device a, {delta:+} finger"),
            &with_fingers(&spice, "Xa", delta),
            &cell.layout,
        );
        assert!(err.contains("gate a_g: netlist"), "{err}");
        refused(
            &format!("{dummy}, {delta:+} finger"),
            &with_fingers(&spice, &dummy, delta),
            &cell.layout,
        );
    }

    // Sizes one grid step off either way, another model, another gate net
    for (key, value) in [
        ("w", "1.995"),
        ("w", "2.005"),
        ("l", "0.495"),
        ("l", "0.505"),
    ] {
        refused(
            &format!("{key}={value}"),
            &with_param(&spice, "Xa", key, value),
            &cell.layout,
        );
    }
    let lvt = edit_line(&spice, "Xa", |f| f[5] = Flavour::NfetLvt.model().into());
    refused("model nfet_01v8_lvt", &lvt, &cell.layout);
    let gate = edit_line(&spice, "Xa", |f| f[2] = "b_g".into());
    refused("device a gated by b_g", &gate, &cell.layout);

    // Garbled and missing lines
    for (what, text) in [
        ("m without mult", with_param(&spice, "Xa", "m", "5")),
        ("m=0 and mult=0", with_fingers(&spice, "Xa", -4)),
        ("w unparsed", with_param(&spice, "Xa", "w", "2u")),
        (
            "no l",
            edit_line(&spice, "Xa", |f| f.retain(|p| !p.starts_with("l="))),
        ),
        ("short line", edit_line(&spice, "Xa", |f| f.truncate(4))),
        (
            "unknown model",
            edit_line(&spice, "Xa", |f| f[5] = "nfet_01v8".into()),
        ),
        (
            "unknown parameter",
            edit_line(&spice, "Xa", |f| f.push("nf=2".into())),
        ),
        ("device a left out", edit_line(&spice, "Xa", |f| f.clear())),
        ("unparsed line", spice.replace(".ends", "R1 a b 1k\n.ends")),
        ("no .ends", spice.replace(".ends", "*")),
        ("empty netlist", String::new()),
    ] {
        refused(what, &text, &cell.layout);
    }
}

#[test]
fn a_changed_layout_fails_the_comparison() {
    let cell = built("pair_nfet_4");
    let spice = cell.netlist.to_spice();
    let gates = read_gates(&cell.layout).unwrap();
    let device = gates.iter().find(|g| !is_dummy(g)).expect("a device gate");
    println!(
        "pair_nfet_4: {} gates, device at {:?}",
        gates.len(),
        device.rect
    );

    // One device finger fewer
    let err = refused(
        "device poly taken out",
        &spice,
        &with_poly(&cell.layout, device.poly, None),
    );
    assert!(err.contains("netlist 4, layout 3"), "{err}");

    // Either end dummy taken out
    let dummies: Vec<&Gate> = gates.iter().filter(|g| is_dummy(g)).collect();
    let left = dummies.iter().min_by_key(|g| g.along).unwrap();
    let right = dummies.iter().max_by_key(|g| g.along).unwrap();
    assert!(left.along < right.along);
    for (what, g) in [("left", left), ("right", right)] {
        let err = refused(
            &format!("{what} end dummy poly taken out"),
            &spice,
            &with_poly(&cell.layout, g.poly, None),
        );
        assert!(err.contains("does not end in a dummy"), "{err}");
    }

    // One finger a grid step shorter and longer, the diffusion a grid step narrower and wider
    let p = device.poly;
    for (what, r) in [
        ("l 5 nm shorter", Rect::new(p.x0, p.y0, p.x1 - 5, p.y1)),
        ("l 5 nm longer", Rect::new(p.x0, p.y0, p.x1 + 5, p.y1)),
    ] {
        refused(what, &spice, &with_poly(&cell.layout, p, Some(r)));
    }
    for (what, dy) in [("w 5 nm narrower", -5), ("w 5 nm wider", 5)] {
        let changed = with_layer(&cell.layout, DIFF, |r| {
            Some(Rect::new(r.x0, r.y0, r.x1, r.y1 + dy))
        });
        refused(what, &spice, &changed);
    }

    // Flavour: another implant, both implants, a threshold marker added
    let mut pdiff = with_layer(&cell.layout, NSDM, |_| None);
    for r in cell.layout.on(NSDM) {
        pdiff.rect(PSDM, *r);
    }
    refused("nsdm drawn as psdm", &spice, &pdiff);
    let mut both = cell.layout.clone();
    for r in cell.layout.on(NSDM) {
        both.rect(PSDM, *r);
    }
    refused("nsdm and psdm", &spice, &both);
    let mut lvt = cell.layout.clone();
    for r in cell.layout.on(DIFF) {
        lvt.rect(LVTN, r.grow(180));
    }
    refused("lvtn added", &spice, &lvt);
    let mut part = cell.layout.clone();
    part.rect(
        LVTN,
        Rect::new(
            device.rect.x0,
            device.rect.y0,
            device.rect.x1,
            device.rect.y0 + 100,
        ),
    );
    refused("lvtn over part of a gate", &spice, &part);

    // Wiring: the dummies' rail cut, a label gone, two gate nets shorted
    let diff = *cell.layout.on(DIFF).next().unwrap();
    let rail = |r: &Rect| r.x0 < diff.x0 && r.x1 > diff.x1 && r.height() < 600;
    let cut = with_layer(&cell.layout, LI1, |r| (!rail(&r)).then_some(r));
    assert_eq!(cut.shapes.len() + 1, cell.layout.shapes.len(), "one rail");
    refused("dummy rail cut", &spice, &cut);
    for net in [SUB_NET, "a_g"] {
        let mut unlabelled = cell.layout.clone();
        unlabelled.labels.retain(|l| l.text != net);
        refused(&format!("label {net} gone"), &spice, &unlabelled);
    }
    let pin = |net: &str| cell.layout.pins.iter().find(|p| p.net == net).unwrap().rect;
    let mut short = cell.layout.clone();
    short.rect(MET2, pin("a_g").union(&pin("b_g")));
    refused("a_g shorted to b_g", &spice, &short);

    // Missing layout
    refused("empty layout", &spice, &Cell::new("pair_nfet_4"));
}

#[test]
fn a_layout_one_finger_past_its_netlist_fails_the_comparison() {
    let size = MosSize::new(Flavour::PfetLvt, 1.0, 0.35).unwrap();
    let netlist = Transistor::new("t", size, 4)
        .unwrap()
        .build()
        .unwrap()
        .netlist
        .to_spice();
    for fingers in [3, 4, 5] {
        let layout = Transistor::new("t", size, fingers)
            .unwrap()
            .build()
            .unwrap()
            .layout;
        let result = compare(&netlist, &layout);
        println!("transistor of 4 fingers against a layout of {fingers}: {result:?}");
        assert_eq!(result.is_ok(), fingers == 4);
    }
    let size = MosSize::new(Flavour::Nfet, 2.0, 0.5).unwrap();
    let netlist = MatchedPair::new("p", size, 4, true)
        .unwrap()
        .build()
        .unwrap()
        .netlist
        .to_spice();
    for fingers in [2, 4, 6] {
        let layout = MatchedPair::new("p", size, fingers, true)
            .unwrap()
            .build()
            .unwrap()
            .layout;
        let result = compare(&netlist, &layout);
        println!("pair of 4 fingers against a layout of {fingers}: {result:?}");
        assert_eq!(result.is_ok(), fingers == 4);
    }
}

#[test]
fn a_changed_quad_or_chopper_fails_the_comparison() {
    for name in ["quad_nfet_12", "chop_small", "mos_pfet_lvt_4"] {
        let cell = built(name);
        let spice = cell.netlist.to_spice();
        compare(&spice, &cell.layout).unwrap_or_else(|e| panic!("{name}: {e}"));
        let gates = read_gates(&cell.layout).unwrap();

        // The last device finger taken out, a device line one finger more
        let last = gates.iter().rev().find(|g| !is_dummy(g)).unwrap();
        refused(
            &format!("{name}: last device poly taken out"),
            &spice,
            &with_poly(&cell.layout, last.poly, None),
        );
        let first = &cell.netlist.devices[0].name;
        refused(
            &format!("{name}: X{first} one finger more"),
            &with_fingers(&spice, &format!("X{first}"), 1),
            &cell.layout,
        );

        // No threshold marker
        if gates.iter().any(|g| g.flavour.model().ends_with("_lvt")) {
            refused(
                &format!("{name}: lvtn taken out"),
                &spice,
                &with_layer(&cell.layout, LVTN, |_| None),
            );
        }
    }
}

/// A row as one character a finger: '.' for a dummy, a letter for each gate net in order of use
fn row_keys(row: &[Gate], nets: &mut Vec<String>) -> String {
    row.iter()
        .map(|g| {
            if is_dummy(g) {
                return '.';
            }
            let i = nets.iter().position(|n| *n == g.net).unwrap_or_else(|| {
                nets.push(g.net.clone());
                nets.len() - 1
            });
            (b'A' + (i % 26) as u8) as char
        })
        .collect()
}

#[test]
fn every_mos_row_ends_in_one_dummy_each_side_and_isolates_with_one() {
    let mut isolated = Vec::new();
    for a in mos_arrays() {
        let cell = a.build().unwrap_or_else(|e| panic!("{}: {e}", a.name()));
        let gates = read_gates(&cell.layout).unwrap_or_else(|e| panic!("{}: {e}", a.name()));
        let mut nets = Vec::new();
        let rows: Vec<String> = rows_of(&gates, &cell.layout)
            .iter()
            .map(|row| row_keys(row, &mut nets))
            .collect();
        let shown = rows.join(" ");
        if shown.len() <= 100 {
            println!("{}: {} rows, {shown}", a.name(), rows.len());
        } else {
            let fingers: usize = rows.iter().map(|r| r.len()).sum();
            let inner: usize = rows.iter().map(|r| r.trim_matches('.').matches('.').count()).sum();
            println!(
                "{}: {} rows of {fingers} fingers, {inner} dummies inside",
                a.name(),
                rows.len()
            );
        }
        assert!(!rows.is_empty(), "{}: no row", a.name());
        for row in &rows {
            let fingers = row.as_bytes();
            let n = fingers.len();

            // One dummy at each end, the next finger in a device
            assert!(n >= 3, "{}: row {row} is too short for two end dummies", a.name());
            assert!(fingers[0] == b'.' && fingers[n - 1] == b'.', "{}: row {row} ends in a device", a.name());
            assert!(
                fingers[1] != b'.' && fingers[n - 2] != b'.',
                "{}: row {row} ends in two dummies",
                a.name()
            );

            // Two dummies never side by side inside a row
            assert!(!row.contains(".."), "{}: row {row} isolates with two dummies", a.name());
            if row[1..n - 1].contains('.') {
                isolated.push(a.name().to_string());
            }
        }
    }
    println!("cells with an isolating dummy: {isolated:?}");
    assert!(isolated.iter().any(|n| n == "pair_pfet_2"), "pair_pfet_2 isolates with a dummy");
}
