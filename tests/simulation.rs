//! Device values and the arrays bench in ngspice

mod common;

use std::path::Path;

use terac::primitives::Built;
use terac::tech::{ResWidth, cap_mim_m3_1_typical_ff, res_xhigh_po_typical_ohm};

/// A deck of the kit's tt models, the given cells and the body of a bench
fn deck(dir: &Path, cells: &[Built], body: &str) -> String {
    common::tt_deck(dir, &common::netlists(cells), body)
}

/// The arrays bench without its title line
fn arrays_bench() -> String {
    common::bench_body("arrays.sp")
}

/// The ratio figures of the bench: one for every device but each cell's reference device
/// (a strip device has a `_p` port and a MiM device a `_top` port), one for a pair or quad
/// (`a_d b_d`), three for a chopper quad (`p1 p2`), none for a single transistor (`d g s`) or
/// a single transmission gate (`on on_b`), and for a trimmed array (`seg1`) one for every side
/// but the first at code 0, which this bench measures (benches/compiled_arrays.sp takes codes 1
/// to 3)
fn figure_count() -> usize {
    common::bench_cells()
        .iter()
        .map(|c| {
            let ports = &c.netlist.ports;
            let has = |name: &str| ports.iter().any(|p| p == name);
            let ends = ports
                .iter()
                .filter(|p| p.ends_with("_p") || p.ends_with("_top"))
                .count();
            if has("seg1") {
                ends - 1
            } else if has("p1") && has("p2") {
                3
            } else if has("a_d") && has("b_d") {
                1
            } else if (has("d") && has("g") && has("s")) || (has("on") && has("on_b")) {
                0
            } else if ends >= 2 {
                ends - 1
            } else {
                panic!(
                    "cell {} has ports {ports:?}, of no kind the arrays bench measures",
                    c.netlist.name
                )
            }
        })
        .sum()
}

/// Ratio figures that the bench prints after cap_pair_16's
const AFTER_CAP_PAIR_16: usize = 2 + 4;

/// The one figure of a name in a log against its hand value, within a relative tolerance
fn near_hand(log: &str, name: &str, hand: f64, tolerance: f64) {
    let sim = common::figures(log, name);
    assert_eq!(sim.len(), 1, "{name} printed once");
    let err = sim[0] / hand - 1.0;
    println!(
        "{name}: ngspice {:.3}, hand {hand:.3}, {:+.4} %",
        sim[0],
        100.0 * err
    );
    assert!(
        err.abs() < tolerance,
        "{name} differs from the hand value by {:.3} %",
        100.0 * err
    );
}

/// The library with one cell changed
fn library_with(name: &str, change: impl Fn(Built) -> Built) -> Vec<Built> {
    common::bench_cells()
        .into_iter()
        .map(|c| if c.netlist.name == name { change(c) } else { c })
        .collect()
}

/// Widen every unit of one device of a MiM cell
fn widen(mut cell: Built, device: &str, w: &str) -> Built {
    for d in &mut cell.netlist.devices {
        if d.nodes[0] == format!("{device}_top") {
            d.params = vec![("w".into(), w.into()), ("l".into(), "10".into())];
        }
    }
    cell
}

/// Lengthen every unit of one device of a cell
fn lengthen(mut cell: Built, device: &str, l: &str) -> Built {
    for d in &mut cell.netlist.devices {
        if d.nodes.iter().any(|n| n.starts_with(&format!("{device}_"))) {
            d.params = vec![("l".into(), l.into())];
        }
    }
    cell
}

#[test]
fn string_values_equal_unit_count_times_the_hand_unit_value() {
    let dir = common::scratch("ratio_by_hand");
    let cell = common::cell("res_int1_strings");
    let body = "\
Xst rin_p 0 rcm_p 0 rfb_p 0 0 res_int1_strings
Irin 0 rin_p 1u
Ircm 0 rcm_p 1u
Irfb 0 rfb_p 1u
.control
op
let rin = v(rin_p) / 1u
let rcm = v(rcm_p) / 1u
let rfb = v(rfb_p) / 1u
echo \"rin_ohm = $&rin\"
echo \"rcm_ohm = $&rcm\"
echo \"rfb_ohm = $&rfb\"
.endc
.end
";
    let log = common::ngspice(&dir, &deck(&dir, &[cell], body));

    // Unit of 3.35 um at 1.41 um: body 2000 * 3.2908 / 1.354 plus two heads of 188.2 / 2.764
    let unit = res_xhigh_po_typical_ohm(ResWidth::W1p41, 3.35);
    assert!((unit - 4997.0).abs() < 1.0, "hand unit value {unit}");
    for (name, units) in [("rin_ohm", 4.0), ("rcm_ohm", 5.0), ("rfb_ohm", 32.0)] {
        near_hand(&log, name, units * unit, 0.002);
    }
}

#[test]
fn arrays_bench_reads_near_zero_on_the_schematic() {
    let dir = common::scratch("arrays_bench");
    let log = common::ngspice(&dir, &deck(&dir, &common::bench_cells(), &arrays_bench()));
    let errs = common::figures(&log, "ratio_err_pct");
    println!("ratio_err_pct: {errs:?}");
    assert_eq!(
        errs.len(),
        figure_count(),
        "one figure for every device against its reference"
    );
    assert!(errs.iter().all(|e| e.abs() < 0.05));
}

#[test]
fn arrays_bench_sees_a_long_device_with_the_right_sign_and_size() {
    // Units of 3.37 um are 0.6 % longer in body than 3.35 um, just past the 0.5 % row
    let longer = 100.0
        * (res_xhigh_po_typical_ohm(ResWidth::W1p41, 3.37)
            / res_xhigh_po_typical_ohm(ResWidth::W1p41, 3.35)
            - 1.0);
    println!("a 3.37 um unit is {longer:.3} % above a 3.35 um unit");
    assert!(longer > 0.5 && longer < 0.7);

    for (device, sign) in [("rfb", 1.0), ("rin", -1.0)] {
        let dir = common::scratch(&format!("arrays_bench_long_{device}"));
        let cells = library_with("res_int1_strings", |c| lengthen(c, device, "3.37"));
        let log = common::ngspice(&dir, &deck(&dir, &cells, &arrays_bench()));
        let errs = common::figures(&log, "ratio_err_pct");
        println!("{device} long: ratio_err_pct {errs:?}");
        assert_eq!(errs.len(), figure_count());

        // rcm against rin moves only when rin is the long one; rfb against rin moves in both cases
        let expect_rcm = if device == "rin" {
            -longer / (1.0 + longer / 100.0)
        } else {
            0.0
        };
        let expect_rfb = if device == "rfb" {
            longer
        } else {
            -longer / (1.0 + longer / 100.0)
        };
        assert!(
            (errs[1] - expect_rcm).abs() < 0.05,
            "rcm/rin {} against {expect_rcm}",
            errs[1]
        );
        assert!(
            (errs[2] - expect_rfb).abs() < 0.05,
            "rfb/rin {} against {expect_rfb}",
            errs[2]
        );
        assert!(
            errs[2] * sign > 0.5,
            "past the row's limit with the sign of the long device"
        );
    }
}

#[test]
fn arrays_bench_prints_no_ratio_without_one_of_its_cells() {
    let dir = common::scratch("arrays_bench_missing_cell");
    let cells: Vec<Built> = common::bench_cells()
        .into_iter()
        .filter(|c| c.netlist.name != "res_pair_2p85")
        .collect();
    let (ok, log) = common::ngspice_status(&dir, &deck(&dir, &cells, &arrays_bench()));
    let errs = common::figures(&log, "ratio_err_pct");
    println!(
        "without res_pair_2p85: ngspice ok = {ok}, {} figures",
        errs.len()
    );
    assert!(
        !ok || errs.is_empty(),
        "a bench with a missing cell must fail or print nothing"
    );
}

#[test]
fn mim_values_equal_unit_count_times_the_hand_unit_value() {
    let dir = common::scratch("mim_by_hand");
    let log = common::ngspice(&dir, &deck(&dir, &common::bench_cells(), &arrays_bench()));

    // A 10 um x 10 um unit: 2.0 fF/um2 over 10.15 um x 10.15 um
    let unit = cap_mim_m3_1_typical_ff(10.0, 10.0);
    assert!((unit - 206.045).abs() < 0.001, "hand unit value {unit}");
    for (name, units) in [("cap_pair_2_a_ff", 2.0), ("cap_pair_16_a_ff", 16.0)] {
        near_hand(&log, name, units * unit, 0.001);
    }
}

#[test]
fn arrays_bench_sees_a_wide_mim_device_with_the_right_sign_and_size() {
    // Units 10.06 um wide are 0.59 % above 10 um ones, just past the 0.5 % row
    let wider =
        100.0 * (cap_mim_m3_1_typical_ff(10.06, 10.0) / cap_mim_m3_1_typical_ff(10.0, 10.0) - 1.0);
    println!("a 10.06 um unit is {wider:.3} % above a 10 um unit");
    assert!(wider > 0.5 && wider < 0.7);

    for (device, expect) in [("b", wider), ("a", -wider / (1.0 + wider / 100.0))] {
        let dir = common::scratch(&format!("arrays_bench_wide_{device}"));
        let cells = library_with("cap_pair_16", |c| widen(c, device, "10.06"));
        let log = common::ngspice(&dir, &deck(&dir, &cells, &arrays_bench()));
        let errs = common::figures(&log, "ratio_err_pct");
        println!("{device} wide: ratio_err_pct {errs:?}");
        assert_eq!(errs.len(), figure_count());

        // cap_pair_2 is untouched; cap_pair_16 follows it, and after it come cap_ratio_144's
        // two figures and the compiled MiM arrays' four at code 0
        let n = errs.len() - AFTER_CAP_PAIR_16;
        assert!(errs[n - 2].abs() < 0.01, "cap_pair_2 {}", errs[n - 2]);
        assert!(
            (errs[n - 1] - expect).abs() < 0.01,
            "cap_pair_16 {} against {expect}",
            errs[n - 1]
        );
        assert!(errs[n - 1].abs() > 0.5, "past the row's limit");
    }
}
