//! MiM unit arrays: common-centroid placement, read back from the layout, the channel router,
//! the dummy ring and the met4 left over the plates

mod common;

use common::nets::Nets;
use terac::layout::{Cell, Rect};
use terac::library::{Array, arrays};
use terac::primitives::mim_array::{
    GUARD_NET, MAX_GAP, MimArray, MimDevice, PLATE_MARGIN, STRAP_WIDTH, STUB_WIDTH,
};
use terac::primitives::placement::Placement;
use terac::tech::{CAPM, Layer, MET1, MET3, MET4, VIA3};

fn library_arrays() -> Vec<Array> {
    arrays(&common::root().join("arrays/library.toml")).expect("library description")
}

/// The library's MiM arrays, then those of more than two devices in tests/cases/mim_arrays.toml
fn mim_arrays() -> Vec<MimArray> {
    let cases = arrays(&common::root().join("tests/cases/mim_arrays.toml")).expect("MiM cases");
    let all: Vec<MimArray> = library_arrays()
        .into_iter()
        .chain(cases)
        .filter_map(|a| match a {
            Array::Mim(m) => Some(m),
            _ => None,
        })
        .collect();
    assert!(all.iter().any(|m| m.devices.len() == 3) && all.iter().any(|m| m.devices.len() == 8));
    all
}

fn mim(name: &str) -> MimArray {
    mim_arrays()
        .into_iter()
        .find(|m| m.name == name)
        .unwrap_or_else(|| panic!("no MiM array {name}"))
}

/// The placement of an array of matched devices: a strip array is one row, and a MOS cell is
/// its fingers row by row with the dummies left empty. A chopper quad has none, because its four
/// gates are separate devices drawn as mirror images, which the arrays bench compares. A
/// transmission gate has none either, because it holds one device of each kind.
fn placement_of(a: &Array) -> Option<Placement> {
    let rows = match a {
        Array::Strip(s) => {
            return Some(
                Placement::new(
                    s.pattern.len(),
                    1,
                    s.pattern.iter().map(|&d| Some(d)).collect(),
                )
                .unwrap(),
            );
        }
        Array::Mim(m) => return Some(m.placement.clone()),
        Array::Transistor(t) => t.rows().unwrap(),
        Array::Pair(p) => p.rows().unwrap(),
        Array::Quad(q) => q.rows().unwrap(),
        Array::Chopper(_) | Array::TransGate(_) => return None,
    };
    let cols = rows.rows[0].fingers.len();
    let cells = rows.rows.iter().flat_map(|r| r.order()).collect();
    Some(Placement::new(cols, rows.rows.len(), cells).unwrap())
}

fn keys(m: &MimArray) -> Vec<char> {
    m.devices.iter().map(|d| d.key).collect()
}

/// Units of a built MiM layout, read from its shapes alone: the grid position of every capm, with
/// the labelled nets of its top plate (the capm) and of its bottom plate (the met3 under it)
fn units_from_layout(m: &MimArray, cell: &Cell) -> Vec<(usize, usize, String, String)> {
    let mut nets = Nets::trace(cell);
    let capms: Vec<Rect> = cell.on(CAPM).copied().collect();
    let x0 = capms.iter().map(|r| r.x0).min().expect("capm shapes");
    let y0 = capms.iter().map(|r| r.y0).min().expect("capm shapes");
    let (px, py) = m.pitch();
    capms
        .iter()
        .map(|r| {
            assert_eq!((r.width(), r.height()), (m.w, m.l), "unit size of {r:?}");
            assert!(
                (r.x0 - x0) % px == 0 && (r.y0 - y0) % py == 0,
                "capm {r:?} off the grid"
            );
            let top = nets.shape_over(CAPM, r).expect("capm shape");
            let bottom = nets
                .shape_over(MET3, r)
                .expect("a met3 plate under every capm");
            (
                ((r.x0 - x0) / px) as usize,
                ((r.y0 - y0) / py) as usize,
                nets.name(top),
                nets.name(bottom),
            )
        })
        .collect()
}

/// The placement inside the dummy ring, as the layout's wiring draws it, and whether every
/// position of the ring holds a unit whose two plates are on the guard net
fn read_back(m: &MimArray, cell: &Cell) -> (Placement, bool) {
    let (cols, rows) = m.grid();
    let units = units_from_layout(m, cell);
    let mut cells = vec![None; m.placement.cols * m.placement.rows];
    let mut ring = vec![false; cols * rows];
    for (c, r, top, bottom) in &units {
        let in_ring = *c == 0 || *r == 0 || *c == cols - 1 || *r == rows - 1;
        if in_ring {
            ring[r * cols + c] = top == GUARD_NET && bottom == GUARD_NET;
            continue;
        }
        let d = (0..m.devices.len()).find(|&d| {
            let (t, b) = m.terminals(d);
            *top == t && *bottom == b
        });
        let d = d.unwrap_or_else(|| panic!("unit ({c}, {r}) is wired to {top} and {bottom}"));
        cells[(r - 1) * m.placement.cols + (c - 1)] = Some(d);
    }
    let ring_complete = (0..rows)
        .flat_map(|r| (0..cols).map(move |c| (c, r)))
        .filter(|&(c, r)| c == 0 || r == 0 || c == cols - 1 || r == rows - 1)
        .all(|(c, r)| ring[r * cols + c]);
    (
        Placement::new(m.placement.cols, m.placement.rows, cells).unwrap(),
        ring_complete,
    )
}

#[test]
fn every_array_the_library_builds_is_common_centroid_about_both_axes() {
    let all = library_arrays();
    assert!(all.iter().any(|a| matches!(a, Array::Mim(_))));
    let cases = mim_arrays()
        .into_iter()
        .filter(|m| !all.iter().any(|a| a.name() == m.name))
        .map(Array::Mim);
    for a in all.iter().cloned().chain(cases) {
        let Some(p) = placement_of(&a) else {
            println!(
                "{}: four gates drawn as mirror images, no common centroid to check",
                a.name()
            );
            continue;
        };
        for o in p.offsets() {
            println!(
                "{}: device {} off the centre by {} and {} steps",
                a.name(),
                o.device,
                o.dx,
                o.dy
            );
        }
        p.check_common_centroid()
            .unwrap_or_else(|e| panic!("{}: {e}", a.name()));
    }
}

#[test]
fn the_layout_wires_each_unit_to_the_device_its_placement_names() {
    for m in mim_arrays() {
        let built = m.build().unwrap();
        let (found, ring_complete) = read_back(&m, &built.layout);
        println!(
            "{} ({} x {} um pitch):",
            m.name,
            m.pitch().0 as f64 / 1000.0,
            m.pitch().1 as f64 / 1000.0
        );
        for row in found.to_rows(&keys(&m)) {
            println!("  {row}");
        }
        assert_eq!(found, m.placement, "{}: layout against placement", m.name);
        assert!(ring_complete, "{}: dummy ring", m.name);
        found
            .check_common_centroid()
            .unwrap_or_else(|e| panic!("{} as drawn: {e}", m.name));

        // The netlist names the same two plates for the unit at every site
        let (cols, _) = m.grid();
        let devices = &built.netlist.devices;
        let units = units_from_layout(&m, &built.layout);
        assert_eq!(
            units.len(),
            devices.len(),
            "{}: units against devices",
            m.name
        );
        for (c, r, top, bottom) in units {
            let d = &devices[r * cols + c];
            assert_eq!(
                d.nodes,
                [top.clone(), bottom.clone()],
                "{}: {} at ({c}, {r}) against the layout's {top} and {bottom}",
                m.name,
                d.name
            );
        }
    }
}

#[test]
fn a_unit_moved_by_one_grid_step_fails_the_check() {
    for m in mim_arrays() {
        // The lower-left unit steps out into the dummy ring on its left
        let p = m.placement.ringed();
        let mut cells: Vec<Option<usize>> = (0..p.rows)
            .flat_map(|r| (0..p.cols).map(move |c| (c, r)))
            .map(|(c, r)| p.at(c, r))
            .collect();
        let from = p.cols + 1;
        assert!(cells[from].is_some() && cells[from - 1].is_none());
        cells[from - 1] = cells[from].take();
        let moved = Placement::new(p.cols, p.rows, cells).unwrap();
        let err = moved.check_common_centroid().unwrap_err().to_string();
        println!("{}: {err}", m.name);
        assert!(err.contains("not common-centroid"));
    }
}

#[test]
fn two_devices_exchanged_on_one_axis_only_fail_the_check() {
    // cap_pair_2 is A B over B A; with its top row exchanged, A is the left column
    let m = mim("cap_pair_2");
    assert_eq!(m.placement.to_rows(&keys(&m)), ["BA", "AB"]);
    let swapped = Placement::from_rows(&["AB", "AB"], &keys(&m)).unwrap();
    let err = swapped.check_common_centroid().unwrap_err().to_string();
    println!("cap_pair_2, top row exchanged: {err}");
    assert!(err.contains("-0.5 steps in x and +0 in y"), "{err}");

    // cap_pair_16 with A and B exchanged in its left column: off in y only
    let m = mim("cap_pair_16");
    let rows: Vec<String> = m
        .placement
        .to_rows(&keys(&m))
        .iter()
        .map(|r| {
            let mut c: Vec<char> = r.chars().collect();
            c[0] = if c[0] == 'A' { 'B' } else { 'A' };
            c.into_iter().collect()
        })
        .collect();
    let rows: Vec<&str> = rows.iter().map(String::as_str).collect();
    let swapped = Placement::from_rows(&rows, &keys(&m)).unwrap();
    let err = swapped.check_common_centroid().unwrap_err().to_string();
    println!("cap_pair_16, left column exchanged: {err}");
    assert!(err.contains("+0 steps in x"), "{err}");
}

#[test]
fn the_dummy_ring_is_complete_in_layout_and_netlist() {
    for m in mim_arrays() {
        let built = m.build().unwrap();
        let (cols, rows) = m.grid();
        let ring = 2 * (cols + rows) - 4;

        // Netlist: every ring position is a unit with both plates on the guard net, and no other
        let sites = m.sites();
        let devs = &built.netlist.devices;
        assert_eq!(devs.len(), sites.len(), "{}: one device per site", m.name);
        let mut dummies = 0;
        for (s, d) in sites.iter().zip(devs) {
            let in_ring = s.col == 0 || s.row == 0 || s.col == cols - 1 || s.row == rows - 1;
            let shorted = d.nodes.iter().all(|n| n == GUARD_NET);
            assert_eq!(in_ring, shorted, "{}: device {} at {s:?}", m.name, d.name);
            assert!(d.model == "sky130_fd_pr__cap_mim_m3_1");
            if shorted {
                dummies += 1;
            }
        }
        println!("{}: {dummies} dummies of {} units", m.name, devs.len());
        assert_eq!(dummies, ring, "{}", m.name);

        // Layout: every ring position holds a unit tied to the guard net
        let (_, complete) = read_back(&m, &built.layout);
        assert!(complete, "{}", m.name);
    }
}

#[test]
fn a_layout_missing_a_dummy_or_a_dummy_tie_fails_the_ring_test() {
    let m = mim("cap_pair_2");
    let built = m.build().unwrap();
    let capms: Vec<Rect> = built.layout.on(CAPM).copied().collect();
    let lowest = |f: &dyn Fn(&Rect) -> i64| capms.iter().map(f).min().unwrap();
    let (x0, y0) = (lowest(&|r| r.x0), lowest(&|r| r.y0));
    let (px, py) = m.pitch();
    let (_, rows) = m.grid();

    // The second unit of the top row, a dummy, taken out
    let gone = Rect::new(
        x0 + px,
        y0 + (rows as i64 - 1) * py,
        x0 + px + m.w,
        y0 + (rows as i64 - 1) * py + m.l,
    );
    let mut cell = built.layout.clone();
    cell.shapes.retain(|s| !(s.layer == CAPM && s.rect == gone));
    let (_, complete) = read_back(&m, &cell);
    assert!(!complete, "a ring without one dummy");

    // The same dummy without the via3 row that ties its met4 plate to its met3 plate
    let mut cell = built.layout.clone();
    cell.shapes.retain(|s| {
        !(s.layer == VIA3 && s.rect.y0 >= gone.y1 && s.rect.x0 >= gone.x0 && s.rect.x1 <= gone.x1)
    });
    assert!(cell.shapes.len() < built.layout.shapes.len());
    let (_, complete) = read_back(&m, &cell);
    assert!(!complete, "a dummy whose top plate floats");
}

#[test]
fn generated_placements_are_common_centroid_and_a_pair_is_a_checkerboard() {
    let cases: [(usize, usize, &[usize]); 7] = [
        (2, 2, &[2, 2]),
        (8, 4, &[16, 16]),
        (4, 8, &[16, 16]),
        (3, 3, &[4, 5]),
        (6, 6, &[12, 12, 8, 4]),
        (10, 10, &[40, 40, 10, 10]),
        (5, 3, &[6, 8, 1]),
    ];
    for (cols, rows, units) in cases {
        let p = Placement::common_centroid(cols, rows, units).unwrap();
        let keys: Vec<char> = "ABCD".chars().collect();
        println!("{cols} x {rows} {units:?}:");
        for row in p.to_rows(&keys) {
            println!("  {row}");
        }
        assert_eq!(p.counts(), units);
        p.check_common_centroid().unwrap();
    }
    for (cols, rows) in [(2, 2), (8, 4), (4, 8), (6, 2)] {
        let n = cols * rows / 2;
        let p = Placement::common_centroid(cols, rows, &[n, n]).unwrap();
        for r in 0..rows {
            for c in 0..cols {
                assert_eq!(
                    p.at(c, r),
                    Some((c + r) % 2),
                    "{cols} x {rows} at ({c}, {r})"
                );
            }
        }
    }
}

#[test]
fn placement_refuses_counts_that_cannot_be_common_centroid() {
    for (cols, rows, units, why) in [
        (2, 2, vec![2, 1], "do not fill"),
        (2, 2, vec![3, 1], "odd unit count"),
        (3, 3, vec![3, 3, 3], "odd unit count"),
        (4, 2, vec![8, 0], "needs at least one"),
        (0, 2, vec![], "needs at least one"),
    ] {
        let err = Placement::common_centroid(cols, rows, &units)
            .unwrap_err()
            .to_string();
        println!("{cols} x {rows} {units:?}: {err}");
        assert!(err.contains(why), "{err}");
    }
    assert!(Placement::new(2, 2, vec![None; 3]).is_err());
    assert!(Placement::new(0, 2, Vec::new()).is_err());
    assert!(Placement::from_rows(&["AB", "A"], &['A', 'B']).is_err());
    assert!(Placement::from_rows(&["AX"], &['A', 'B']).is_err());
    assert!(
        Placement::new(2, 1, vec![None, None])
            .unwrap()
            .check_common_centroid()
            .is_err(),
        "a placement of no device"
    );
}

fn two(units: usize) -> Vec<MimDevice> {
    vec![
        MimDevice {
            name: "a".into(),
            key: 'A',
            units,
        },
        MimDevice {
            name: "b".into(),
            key: 'B',
            units,
        },
    ]
}

#[test]
fn mim_array_refuses_each_bad_input() {
    // The least capm width is accepted, one grid step less is refused
    assert!(MimArray::new("ok", 1.0, 1.0, two(2), 2, 2).is_ok());
    let cases: Vec<(&str, terac::error::Result<MimArray>)> = vec![
        ("capm.1", MimArray::new("c", 0.995, 10.0, two(2), 2, 2)),
        ("capm.1", MimArray::new("c", 10.0, 0.995, two(2), 2, 2)),
        ("grid", MimArray::new("c", 10.002, 10.0, two(2), 2, 2)),
        ("positive", MimArray::new("c", -10.0, 10.0, two(2), 2, 2)),
        (
            "needs at least one",
            MimArray::new("c", 10.0, 10.0, two(0), 2, 2),
        ),
        ("do not fill", MimArray::new("c", 10.0, 10.0, two(2), 4, 2)),
        ("odd unit count", {
            let mut d = two(2);
            d[0].units = 3;
            d[1].units = 1;
            MimArray::new("c", 10.0, 10.0, d, 2, 2)
        }),
        ("usable net prefix", {
            let mut d = two(2);
            d[1].name = GUARD_NET.into();
            MimArray::new("c", 10.0, 10.0, d, 2, 2)
        }),
        ("repeats", {
            let mut d = two(2);
            d[1].key = 'A';
            MimArray::new("c", 10.0, 10.0, d, 2, 2)
        }),
        (
            "has no devices",
            MimArray::new("c", 10.0, 10.0, Vec::new(), 2, 2),
        ),
        ("holds no device", {
            let p = Placement::from_rows(&["AB", "B."], &['A', 'B']).unwrap();
            let mut d = two(2);
            d[0].units = 1;
            MimArray::with_placement("c", 10.0, 10.0, d, p)
        }),
        ("places 1 units", {
            let p = Placement::from_rows(&["AB", "BB"], &['A', 'B']).unwrap();
            MimArray::with_placement("c", 10.0, 10.0, two(2), p)
        }),
    ];
    for (why, r) in cases {
        let err = r.expect_err(why).to_string();
        println!("{why}: {err}");
        assert!(err.contains(why), "{err}");
    }
}

#[test]
fn two_devices_of_one_parity_in_a_column_share_a_channel() {
    // Devices a and c are both even: their top plates take two tracks of one channel
    let mut d = two(2);
    d.push(MimDevice {
        name: "c".into(),
        key: 'C',
        units: 2,
    });
    let p = Placement::from_rows(&["CB", "AB", "AC"], &['A', 'B', 'C']).unwrap();
    let m = MimArray::with_placement("shared", 10.0, 10.0, d, p).unwrap();
    let built = m.build().unwrap();
    let (found, ring_complete) = read_back(&m, &built.layout);
    println!("shared: column pitch {} um", m.pitch().0 as f64 / 1000.0);
    assert_eq!(found, m.placement);
    assert!(ring_complete);
}

/// Devices of one unit each, named d0, d1, ...
fn singles(n: usize) -> Vec<MimDevice> {
    let keys: Vec<char> = ('A'..='Z').chain('a'..='z').collect();
    assert!(n <= keys.len());
    (0..n)
        .map(|i| MimDevice {
            name: format!("d{i}"),
            key: keys[i],
            units: 1,
        })
        .collect()
}

#[test]
fn a_channel_wider_than_the_router_opens_is_refused() {
    // Two columns of distinct devices, so that the channel between them takes a track for every
    // unit on either side. Each side holds its top-plate group at 0.8 um from its capm and then its
    // bottom-plate group, on a 0.9 um step, with 0.4 um between the two sides. With 21 rows that
    // is 2 x (0.8 + 20 x 0.9 + 0.5) + 0.4 = 39.0 um, and with 22 rows 40.8 um. The devices take
    // the rows upwards, then downwards, which the order of the tracks must serve alike.
    for (rows, upwards, gap) in [
        (21, true, Some(39_000)),
        (21, false, Some(39_000)),
        (22, true, None),
    ] {
        let devices = singles(2 * rows);
        let cells = (0..rows)
            .map(|r| if upwards { r } else { rows - 1 - r })
            .flat_map(|r| [Some(r), Some(rows + r)])
            .collect();
        let p = Placement::new(2, rows, cells).unwrap();
        match (
            MimArray::with_placement("wide", 10.0, 10.0, devices, p),
            gap,
        ) {
            (Ok(m), Some(gap)) => {
                let got = m.pitch().0 - m.w;
                println!(
                    "{rows} rows, upwards {upwards}: a gap of {} um",
                    got as f64 / 1000.0
                );
                assert_eq!(got, gap);
                assert!(got <= MAX_GAP);
                let built = m.build().unwrap();
                let (found, ring_complete) = read_back(&m, &built.layout);
                assert_eq!(found, m.placement);
                assert!(ring_complete);
            }
            (Err(e), None) => {
                let e = e.to_string();
                println!("{rows} rows: {e}");
                assert!(e.contains("the channel right of column 0"), "{e}");
                assert!(
                    e.contains("'d0'") && e.contains(&format!("'d{}'", 2 * rows - 1)),
                    "{e}"
                );
                assert!(e.contains("40.8 um"), "{e}");
            }
            (r, _) => panic!("{rows} rows: {r:?}"),
        }
    }
}

#[test]
fn every_channel_takes_the_gap_of_the_widest() {
    // Six devices of one unit in one column and a seventh device filling the other. Between the
    // columns, the side of the six holds three top-plate and three bottom-plate tracks, reaching
    // 0.8 + 5 x 0.9 + 0.5 = 5.8 um from its capm, and the other side one track, reaching 1.3 um,
    // with 0.4 um between: 7.5 um. The outer channel beside the six needs 5.8 + 0.4 + 0.4 = 6.6 um
    // and the one beside the seventh the least gap of 4.8 um. The six stand once on each side.
    let mut devices = singles(6);
    devices.push(MimDevice {
        name: "g".into(),
        key: 'G',
        units: 6,
    });
    let keys: Vec<char> = devices.iter().map(|d| d.key).collect();
    for rows in [
        ["AG", "BG", "CG", "DG", "EG", "FG"],
        ["GA", "GB", "GC", "GD", "GE", "GF"],
    ] {
        let p = Placement::from_rows(&rows, &keys).unwrap();
        let m = MimArray::with_placement("uneven", 10.0, 10.0, devices.clone(), p).unwrap();
        let gap = m.pitch().0 - m.w;
        println!("{rows:?}: a gap of {} um", gap as f64 / 1000.0);
        assert_eq!(gap, 7500);
    }
}

/// The met4 of one unit's top plate over its own met3, by hand, in um² and um: the strap along
/// the capm's length and the stub across the plate's margin; the edges are both long sides of
/// the strap but where the stub leaves it, both ends of the strap and both sides of the stub
fn unit_overlap(l: i64) -> (f64, f64) {
    let area = STRAP_WIDTH * l + PLATE_MARGIN * STUB_WIDTH;
    let edge = 2 * l - STUB_WIDTH + 2 * STRAP_WIDTH + 2 * PLATE_MARGIN;
    (area as f64 * 1e-6, edge as f64 * 1e-3)
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-9
}

#[test]
fn plate_overlap_of_one_unit_is_its_strap_and_stub() {
    // A unit longer than it is wide, so that w and l taken for each other show
    let one = vec![MimDevice {
        name: "a".into(),
        key: 'A',
        units: 1,
    }];
    let m = MimArray::new("one", 12.0, 20.0, one, 1, 1).unwrap();
    let got = m.plate_overlap().unwrap();
    let (area, edge) = unit_overlap(m.l);
    println!("one unit: {got:?}, by hand {area} um² and {edge} um");

    // 0.405 um x 20 um + 0.6 um x 0.5 um, and 2 x 20 - 0.5 + 2 x 0.405 + 2 x 0.6 um
    assert!(close(area, 8.4) && close(edge, 41.51));
    assert_eq!(got.len(), 1);
    assert_eq!(got[0].device, "a");
    assert!(close(got[0].area_um2, area) && close(got[0].edge_um, edge));
}

#[test]
fn plate_overlap_is_the_unit_count_times_one_unit_in_every_array() {
    for m in mim_arrays() {
        let (area, edge) = unit_overlap(m.l);
        let got = m.plate_overlap().unwrap();
        assert_eq!(got.len(), m.devices.len());
        for (d, o) in m.devices.iter().zip(&got) {
            println!(
                "{} {}: {} units, {:.3} um² and {:.3} um",
                m.name, o.device, d.units, o.area_um2, o.edge_um
            );
            assert_eq!(o.device, d.name);
            let n = d.units as f64;
            assert!(close(o.area_um2, n * area), "{}: {o:?}", m.name);
            assert!(close(o.edge_um, n * edge), "{}: {o:?}", m.name);
        }
    }

    // Two units of a 10 um plate: twice 4.35 um² and twice 21.51 um, so that half or double fails
    let m = mim("cap_pair_2");
    for o in m.plate_overlap().unwrap() {
        assert!(close(o.area_um2, 8.7) && close(o.edge_um, 43.02), "{o:?}");
    }
}

#[test]
fn plate_overlap_agrees_with_the_nets_traced_on_the_layout() {
    for m in mim_arrays() {
        let built = m.build().unwrap();
        let mut nets = Nets::trace(&built.layout);
        let shapes = nets.shapes.clone();
        let named: Vec<(Layer, Rect, String)> = shapes
            .iter()
            .enumerate()
            .map(|(i, &(layer, r))| (layer, r, nets.name(i)))
            .collect();
        let on = |layer: Layer, net: &str| -> Vec<Rect> {
            named
                .iter()
                .filter(|(l, _, n)| *l == layer && n == net)
                .map(|(_, r, _)| *r)
                .collect()
        };
        for (d, o) in m.plate_overlap().unwrap().iter().enumerate() {
            // The met4 pieces of one net meet edge to edge over the plates, so the sum over
            // pairs is the area of the union
            let (top, bottom) = m.terminals(d);
            let mut area = 0;
            for a in on(MET4, &top) {
                for b in on(MET3, &bottom) {
                    let (w, h) = (
                        a.x1.min(b.x1) - a.x0.max(b.x0),
                        a.y1.min(b.y1) - a.y0.max(b.y0),
                    );
                    if w > 0 && h > 0 {
                        area += w * h;
                    }
                }
            }
            let traced = area as f64 * 1e-6;
            println!(
                "{} {}: traced {traced:.3} um², plate_overlap {:.3} um²",
                m.name, o.device, o.area_um2
            );
            assert!(
                traced > 0.0 && close(traced, o.area_um2),
                "{}: {o:?}",
                m.name
            );
        }
    }
}

#[test]
fn stubs_pass_under_nearer_tracks_where_a_group_holds_several_devices() {
    // A stub that drops a layer is the only met3 or met1 shape of a stub's height
    for m in mim_arrays() {
        let built = m.build().unwrap();
        let count = |layer: Layer| {
            built
                .layout
                .on(layer)
                .filter(|r| r.height() == STUB_WIDTH)
                .count()
        };
        let (top, bottom) = (count(MET3), count(MET1));
        println!(
            "{}: {top} top-plate and {bottom} bottom-plate stubs pass under tracks",
            m.name
        );
        if m.devices.len() == 2 {
            assert_eq!((top, bottom), (0, 0), "{}", m.name);
        } else {
            assert!(top > 0 && bottom > 0, "{}", m.name);
        }
    }
}

#[test]
fn a_description_the_router_cannot_serve_is_refused() {
    let path = common::root().join("tests/cases/mim_too_wide.toml");
    let err = arrays(&path).expect_err("a channel too wide").to_string();
    println!("{err}");
    assert!(
        err.contains("cap_too_wide") && err.contains("the channel right of column 0"),
        "{err}"
    );
    assert!(err.contains("'d0'") && err.contains("'d21'"), "{err}");
}
