//! Trim transmission gate

mod common;

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use common::mos::{self, Device, Finger, edit_line, with_param};
use common::nets::PolyNets;
use terac::layout::{Cell, Rect};
use terac::library::Array;
use terac::primitives::Built;
use terac::primitives::mos::{MosSize, NWELL_NET, SUB_NET};
use terac::primitives::tgate::{GatePins, PIN_METAL, SIGNAL_PORTS, TransGate};
use terac::sizing::switches;
use terac::tech::corner::{self, Corner};
use terac::tech::mos::Flavour;
use terac::tech::{DIFF, LI1, LICON, LVTN, Layer, MET1, MET3, NSDM, NWELL, POLY, PSDM, TAP, VIA2};

/// Agreement of the extracted on-resistance with the schematic's
const AGREEMENT: f64 = 0.10;

/// Channel voltage across the gate in the on-resistance bench
const ACROSS: f64 = 0.01;

/// What a finger is and where it is wired: model, width and length in nm, and the nets of its
/// gate, its two terminals in order and its body
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
struct Kind {
    model: String,
    w: i64,
    l: i64,
    gate: String,
    terminals: (String, String),
    body: String,
}

impl Kind {
    fn new(model: &str, w: i64, l: i64, nets: [&str; 4]) -> Kind {
        let [t1, gate, t2, body] = nets;
        let terminals = if t1 <= t2 {
            (t1.to_string(), t2.to_string())
        } else {
            (t2.to_string(), t1.to_string())
        };
        Kind {
            model: model.into(),
            w,
            l,
            gate: gate.into(),
            terminals,
            body: body.into(),
        }
    }
}

impl Finger for Kind {
    fn of_device(device: &Device) -> Kind {
        Kind::new(device.model, device.w, device.l, device.nodes)
    }

    fn of_layout(cell: &Cell) -> Result<Counts, String> {
        layout_counts(cell)
    }

    fn describe(&self) -> String {
        format!(
            "{} w {} l {} nm, gate {}, between {} and {}, body {}",
            self.model, self.w, self.l, self.gate, self.terminals.0, self.terminals.1, self.body
        )
    }
}

type Counts = mos::Counts<Kind>;

fn trim_gate() -> TransGate {
    common::library_arrays()
        .into_iter()
        .find_map(|a| match a {
            Array::TransGate(g) if g.name == "tgate_trim" => Some(g),
            _ => None,
        })
        .expect("tgate_trim in the library")
}

fn gate(n_w: f64, p_w: f64, n_fingers: usize, p_fingers: usize) -> TransGate {
    let n = MosSize::new(Flavour::NfetLvt, n_w, 0.15).unwrap();
    let p = MosSize::new(Flavour::PfetLvt, p_w, 0.35).unwrap();
    TransGate::new("tg_case", n, p, n_fingers, p_fingers).unwrap()
}

/// The trim gate and gates of the least and of unequal sizes each way round
fn drawn_cases() -> [(&'static str, TransGate); 4] {
    [
        ("tgate_trim", trim_gate()),
        ("least", gate(0.42, 0.42, 1, 1)),
        ("unequal widths", gate(1.0, 2.5, 3, 2)),
        ("unequal widths the other way", gate(2.5, 1.0, 2, 3)),
    ]
}

/// The net of the li1 that a contact joins to a region of diffusion, tap or poly; None where no
/// contacted li1 lies on it, an error where two nets do
fn contacted_net(
    nets: &mut PolyNets,
    licons: &[Rect],
    region: &Rect,
) -> Result<Option<String>, String> {
    let mut found = BTreeSet::new();
    for i in 0..nets.shapes.len() {
        let (layer, li) = nets.shapes[i];
        if layer != LI1 || !li.overlaps(region) {
            continue;
        }
        if licons.iter().any(|c| c.overlaps(region) && c.overlaps(&li)) {
            found.insert(nets.name(i));
        }
    }
    match found.len() {
        0 => Ok(None),
        1 => Ok(found.into_iter().next()),
        _ => Err(format!("region {region:?} is contacted to nets {found:?}")),
    }
}

/// The one net of the taps of an implant that lie inside, or outside, every n-well
fn tap_net(
    cell: &Cell,
    nets: &mut PolyNets,
    licons: &[Rect],
    implant: Layer,
    well: Option<&Rect>,
) -> Result<String, String> {
    let wells: Vec<Rect> = cell.on(NWELL).copied().collect();
    let mut found = BTreeSet::new();
    for tap in cell.on(TAP) {
        if !cell.on(implant).any(|r| r.overlaps(tap)) {
            continue;
        }
        let inside = match well {
            Some(w) => w.overlaps(tap),
            None => !wells.iter().any(|w| w.overlaps(tap)),
        };
        if inside && let Some(net) = contacted_net(nets, licons, tap)? {
            found.insert(net);
        }
    }
    let what = if well.is_some() {
        "in the well"
    } else {
        "outside the wells"
    };
    match found.len() {
        1 => Ok(found.into_iter().next().expect("one net")),
        0 => Err(format!("no contacted tap {what}")),
        _ => Err(format!("taps {what} on nets {found:?}")),
    }
}

/// Every finger of a layout read from the shapes: poly across diffusion, its flavour from
/// the implant and the threshold marker over the whole diffusion, the nets of its gate and of the
/// diffusion on either side traced through contacts and metal, and its body from the taps of its
/// well or of the substrate. Every row must begin and end in a dummy whose gate and terminals are
/// tied off.
fn layout_counts(cell: &Cell) -> Result<Counts, String> {
    let mut nets = PolyNets::trace(cell);
    let gates = mos::read_gates(cell, &mut nets)?;
    let markers = mos::Markers::of(cell);
    let licons: Vec<Rect> = cell.on(LICON).copied().collect();
    let wells: Vec<Rect> = cell.on(NWELL).copied().collect();

    // Refuse diffusion without a gate
    for (d, diff) in cell.on(DIFF).enumerate() {
        if !gates.iter().any(|g| g.diff == d) {
            return Err(format!("diffusion {diff:?} has no gate"));
        }
    }
    let mut counts = Counts::new();
    for (diff, row) in mos::rows_of(&gates, cell) {
        // Refuse poly that runs along the diffusion
        if let Some(g) = row.iter().find(|g| !g.vertical) {
            return Err(format!(
                "poly {:?} does not cross diffusion {diff:?}",
                g.poly
            ));
        }

        // Flavour and body
        let flavour = markers.flavour("diffusion", &diff)?;
        let p_type = flavour.is_p();
        let well = wells
            .iter()
            .find(|w| w.x0 <= diff.x0 && w.y0 <= diff.y0 && w.x1 >= diff.x1 && w.y1 >= diff.y1);
        if p_type != well.is_some() {
            return Err(format!(
                "diffusion {diff:?} of {} is {} an n-well",
                flavour.name(),
                if well.is_some() { "in" } else { "outside" }
            ));
        }
        let body = if p_type {
            tap_net(cell, &mut nets, &licons, NSDM, well)?
        } else {
            tap_net(cell, &mut nets, &licons, PSDM, None)?
        };

        // Columns of diffusion beside each gate
        let mut edges = vec![diff.x0];
        for g in &row {
            edges.push(g.rect.x0);
            edges.push(g.rect.x1);
        }
        edges.push(diff.x1);
        let mut columns = Vec::new();
        for pair in edges.chunks(2) {
            let column = Rect::new(pair[0], diff.y0, pair[1], diff.y1);
            let net = contacted_net(&mut nets, &licons, &column)?
                .ok_or_else(|| format!("diffusion column {column:?} has no contact"))?;
            if net == "?" || net.contains('+') {
                return Err(format!("diffusion column {column:?} is on net {net}"));
            }
            columns.push(net);
        }

        // Fingers, with a tied-off dummy at each end
        for (k, g) in row.iter().enumerate() {
            let (left, right) = (&columns[k], &columns[k + 1]);
            let end = k == 0 || k + 1 == row.len();
            if end && (g.net != body || left != right) {
                return Err(format!(
                    "gate {:?} at the end of its row is no dummy: gate {}, {left} to {right}",
                    g.rect, g.net
                ));
            }
            let kind = Kind::new(flavour.model(), g.w, g.l, [left, &g.net, right, &body]);
            *counts.entry(kind).or_default() += 1;
        }
    }
    if counts.is_empty() {
        return Err("the layout has no gate".into());
    }
    Ok(counts)
}

fn compare(spice: &str, cell: &Cell) -> Result<Counts, String> {
    mos::compare(spice, cell)
}

fn refused(what: &str, spice: &str, cell: &Cell) -> String {
    mos::refused::<Kind>(what, spice, cell)
}

/// A layout with the shapes of one layer that a test picks taken out
fn without(cell: &Cell, layer: Layer, pick: impl Fn(&Rect) -> bool) -> Cell {
    let mut out = cell.clone();
    let before = out.shapes.len();
    out.shapes.retain(|s| s.layer != layer || !pick(&s.rect));
    assert!(
        out.shapes.len() < before,
        "nothing of {} taken out",
        layer.name
    );
    out
}

#[test]
fn trim_gate_has_the_sizes_of_the_trim_switch() {
    let g = trim_gate();
    println!(
        "tgate_trim: n {:?} x {}, p {:?} x {}",
        g.n, g.n_fingers, g.p, g.p_fingers
    );
    assert_eq!((g.n.flavour, g.n.w, g.n.l), (Flavour::NfetLvt, 5000, 150));
    assert_eq!((g.p.flavour, g.p.w, g.p.l), (Flavour::PfetLvt, 5000, 350));
    assert_eq!((g.n_fingers, g.p_fingers), (1, 9));
}

#[test]
fn layout_and_netlist_agree() {
    for (what, g) in drawn_cases() {
        let built = g.build().unwrap_or_else(|e| panic!("{what}: {e}"));
        let counts = compare(&built.netlist.to_spice(), &built.layout)
            .unwrap_or_else(|e| panic!("{what}: {e}"));
        println!("{what}: netlist and layout agree");
        for (k, n) in &counts {
            println!("  {n:3} x {}", k.describe());
        }
        assert_eq!(built.netlist.ports, ["a", "b", "on", "on_b", "sub", "vnw"]);
    }
}

#[test]
fn a_changed_netlist_fails_the_comparison() {
    let built = trim_gate().build().unwrap();
    let spice = built.netlist.to_spice();
    println!("tgate_trim netlist:\n{spice}");
    compare(&spice, &built.layout).expect("the unchanged cell");

    // Finger counts one off either way, terminals and gates moved, sizes a grid step off
    for (what, text) in [
        (
            "Xp one finger more",
            with_param(&with_param(&spice, "Xp", "m", "10"), "Xp", "mult", "10"),
        ),
        (
            "Xp one finger fewer",
            with_param(&with_param(&spice, "Xp", "m", "8"), "Xp", "mult", "8"),
        ),
        (
            "Xn gated by on_b",
            edit_line(&spice, "Xn", |f| f[2] = "on_b".into()),
        ),
        (
            "Xp gated by on",
            edit_line(&spice, "Xp", |f| f[2] = "on".into()),
        ),
        (
            "Xn from a to a",
            edit_line(&spice, "Xn", |f| f[3] = "a".into()),
        ),
        (
            "Xp body on sub",
            edit_line(&spice, "Xp", |f| f[4] = "sub".into()),
        ),
        ("Xn w 5 nm narrower", with_param(&spice, "Xn", "w", "4.995")),
        ("Xn w 5 nm wider", with_param(&spice, "Xn", "w", "5.005")),
        ("Xp l 5 nm shorter", with_param(&spice, "Xp", "l", "0.345")),
        ("Xp l 5 nm longer", with_param(&spice, "Xp", "l", "0.355")),
        (
            "Xn of standard threshold",
            edit_line(&spice, "Xn", |f| f[5] = Flavour::Nfet.model().into()),
        ),
        (
            "Xn_dummy0 left out",
            edit_line(&spice, "Xn_dummy0", |f| f.clear()),
        ),
    ] {
        refused(what, &text, &built.layout);
    }

    // Garbled and missing lines
    for (what, text) in [
        ("m without mult", with_param(&spice, "Xp", "m", "5")),
        ("w unparsed", with_param(&spice, "Xp", "w", "5u")),
        ("short line", edit_line(&spice, "Xp", |f| f.truncate(4))),
        (
            "unknown model",
            edit_line(&spice, "Xp", |f| f[5] = "nokit_pfet".into()),
        ),
        ("unparsed line", spice.replace(".ends", "R1 a b 1k\n.ends")),
        ("no .ends", spice.replace(".ends", "*")),
        ("empty netlist", String::new()),
    ] {
        refused(what, &text, &built.layout);
    }
}

#[test]
fn a_changed_layout_fails_the_comparison() {
    let built = trim_gate().build().unwrap();
    let spice = built.netlist.to_spice();
    let cell = &built.layout;
    let pins = GatePins::of(&built).unwrap();

    // A trunk's via2 taken out leaves its net unnamed
    for (net, pin) in [
        ("a", pins.a),
        ("b", pins.b),
        ("on", pins.on),
        ("on_b", pins.on_b),
    ] {
        let column = |r: &Rect| r.x0 >= pin.x0 && r.x1 <= pin.x1;
        let err = refused(
            &format!("via2 under the {net} trunk taken out"),
            &spice,
            &without(cell, VIA2, column),
        );
        assert!(err.contains("net ?"), "{err}");
    }

    // Device and dummy fingers taken out
    let gates: Vec<Rect> = cell
        .on(POLY)
        .filter(|p| cell.on(DIFF).any(|d| p.overlaps(d)))
        .copied()
        .collect();
    let leftmost = *gates.iter().min_by_key(|p| p.x0).unwrap();
    let middle = gates[gates.len() / 2];
    refused(
        "left end dummy taken out",
        &spice,
        &without(cell, POLY, |r| *r == leftmost),
    );
    refused(
        "a middle finger taken out",
        &spice,
        &without(cell, POLY, |r| *r == middle),
    );

    // Flavour and body: the threshold marker, the n-well, the implant
    refused("lvtn taken out", &spice, &without(cell, LVTN, |_| true));
    refused("n-well taken out", &spice, &without(cell, NWELL, |_| true));
    let mut both = cell.clone();
    for r in cell.on(NSDM).copied().collect::<Vec<_>>() {
        both.rect(PSDM, r);
    }
    refused("psdm over the nsdm", &spice, &both);

    // Wiring: a shorted to b on met3, a label gone
    let mut short = cell.clone();
    short.rect(MET3, pins.a.union(&pins.b));
    refused("a shorted to b", &spice, &short);
    for net in [SUB_NET, NWELL_NET, "on"] {
        let mut unlabelled = cell.clone();
        unlabelled.labels.retain(|l| l.text != net);
        refused(&format!("label {net} gone"), &spice, &unlabelled);
    }
    refused("empty layout", &spice, &Cell::new("tgate_trim"));
}

#[test]
fn signal_pins_are_on_met3_at_the_top_edge_and_rings_on_met1() {
    for (what, g) in drawn_cases() {
        let built = g.build().unwrap();
        let pins = GatePins::of(&built).unwrap();
        let o = pins.outline;
        println!(
            "{what}: outline {:.3} x {:.3} um; a {:?}, on_b {:?}, on {:?}, b {:?}",
            o.width() as f64 / 1000.0,
            o.height() as f64 / 1000.0,
            pins.a,
            pins.on_b,
            pins.on,
            pins.b
        );
        assert_eq!((o.x0, o.y0), (0, 0), "{what}: origin");
        let order = [pins.a, pins.on_b, pins.on, pins.b];
        for (net, p) in ["a", "on_b", "on", "b"].iter().zip(order) {
            assert_eq!(p.y1, o.y1, "{what}: {net} pin on the top edge");
            assert!(p.x0 >= o.x0 && p.x1 <= o.x1, "{what}: {net} pin inside");
            assert!(
                p.width() >= 1000 && p.height() >= 1000,
                "{what}: {net} pin size"
            );
        }
        for pair in order.windows(2) {
            assert!(
                pair[1].x0 - pair[0].x1 >= 300,
                "{what}: pins apart {pair:?}"
            );
        }
        for net in SIGNAL_PORTS {
            let layers: BTreeSet<&str> = built
                .layout
                .pins
                .iter()
                .filter(|p| p.net == net)
                .map(|p| p.layer.name)
                .collect();
            assert_eq!(
                layers,
                BTreeSet::from([PIN_METAL.drawn.name]),
                "{what}: {net}"
            );
        }
        for net in [SUB_NET, NWELL_NET] {
            assert!(
                built
                    .layout
                    .pins
                    .iter()
                    .any(|p| p.net == net && p.layer == MET1),
                "{what}: {net} pin on met1"
            );
        }
        assert_eq!(built.ground, [SUB_NET]);
        assert_eq!(built.power, [NWELL_NET]);
    }
}

#[test]
fn pins_of_a_gate_without_its_pins_are_refused() {
    let built = trim_gate().build().unwrap();
    for net in SIGNAL_PORTS {
        let mut cut = built.clone();
        cut.layout.pins.retain(|p| p.net != net);
        let err = GatePins::of(&cut).expect_err(net).to_string();
        println!("{net} pin gone: {err}");
        assert!(err.contains(&format!("0 met3 pins of {net}")), "{err}");
    }
    let mut twice = built.clone();
    let extra = twice
        .layout
        .pins
        .iter()
        .find(|p| p.net == "on")
        .unwrap()
        .clone();
    twice.layout.pins.push(extra);
    let err = GatePins::of(&twice).expect_err("two pins").to_string();
    println!("on pin twice: {err}");
    assert!(err.contains("2 met3 pins of on"), "{err}");
    let mut empty: Built = built.clone();
    empty.layout.shapes.clear();
    assert!(GatePins::of(&empty).is_err(), "no shapes");
}

#[test]
fn gates_of_other_flavours_or_no_fingers_are_refused() {
    let size = |f: Flavour, l: f64| MosSize::new(f, 1.0, l).unwrap();
    let (n, p) = (size(Flavour::NfetLvt, 0.15), size(Flavour::PfetLvt, 0.35));
    let cases = [
        (
            "nfet_01v8 as n",
            size(Flavour::Nfet, 0.15),
            p,
            1,
            1,
            "nfet_01v8_lvt beside a pfet_01v8_lvt",
        ),
        (
            "pfet_01v8 as p",
            n,
            size(Flavour::Pfet, 0.35),
            1,
            1,
            "nfet_01v8_lvt beside a pfet_01v8_lvt",
        ),
        (
            "n and p exchanged",
            p,
            n,
            1,
            1,
            "nfet_01v8_lvt beside a pfet_01v8_lvt",
        ),
        ("no nfet finger", n, p, 0, 1, "n_fingers = 0"),
        ("no pfet finger", n, p, 1, 0, "p_fingers = 0"),
    ];
    for (what, n, p, nf, pf, says) in cases {
        let err = TransGate::new("tg_case", n, p, nf, pf)
            .expect_err(what)
            .to_string();
        println!("{what}: {err}");
        assert!(
            err.contains(says) && err.contains("tg_case"),
            "{what}: {err}"
        );
    }
    assert!(TransGate::new("tg_case", n, p, 1, 1).is_ok());
}

#[test]
fn bad_gate_descriptions_fail_with_a_clear_message() {
    let cases: [(&str, &[&str]); 7] = [
        (
            "tgate_zero_n_fingers.toml",
            &["cell 'tg_case'", "n_fingers = 0", "at least one finger"],
        ),
        (
            "tgate_zero_p_fingers.toml",
            &["cell 'tg_case'", "p_fingers = 0", "at least one finger"],
        ),
        (
            "tgate_sizing_nokit.toml",
            &[
                "cell 'tg_case'",
                "sizing = \"NOKIT\" names no switch",
                "allowed: CHIN",
                "TRIM",
            ],
        ),
        (
            "tgate_sizing_and_sizes.toml",
            &[
                "cell 'tg_case'",
                "give either sizing, or all of w, ln, lp, n_fingers and p_fingers",
            ],
        ),
        (
            "tgate_sizes_partial.toml",
            &[
                "cell 'tg_case'",
                "give either sizing, or all of w, ln, lp, n_fingers and p_fingers",
            ],
        ),
        (
            "tgate_no_sizes_file.toml",
            &["cell 'tg_case'", "names no sizes file"],
        ),
        (
            "tgate_unknown_key.toml",
            &["unknown field `nf`", "expected one of `name`, `sizing`"],
        ),
    ];
    common::build::refuse_each("tgate_bad_", &cases);
}

#[test]
fn an_explicit_gate_description_writes_three_views() {
    let out = common::scratch("tgate_good_explicit");
    let (ok, stderr, written) = common::build::build("tgate_explicit.toml", &out);
    println!(
        "tgate_explicit.toml: ok = {ok}, {written} views {}",
        stderr.trim()
    );
    assert!(ok, "{stderr}");
    assert_eq!(written, 3);
}

/// The TRIM switch of the sizing: its common mode from the sizes file, its limit from the
/// switch specifications
fn trim_switch() -> (f64, switches::SwitchSpec) {
    let path = common::root().join("sizing/sizes.toml");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let sizes: toml::Table = text
        .parse()
        .unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let cm = sizes
        .get("switch")
        .and_then(|s| s.as_array())
        .and_then(|list| {
            list.iter()
                .find(|e| e.get("name").and_then(|n| n.as_str()) == Some("TRIM"))
        })
        .and_then(|e| e.get("common_mode"))
        .and_then(|c| c.as_float())
        .expect("sizes.toml gives the common_mode of TRIM");
    let spec = switches::specs(0.0, 1.0)
        .into_iter()
        .find(|s| s.name == "TRIM")
        .expect("a TRIM switch specification");
    (cm, spec)
}

fn corner(name: &str) -> Corner {
    let path = common::root().join("signoff/int1.limits.toml");
    corner::read(&path)
        .unwrap_or_else(|e| panic!("{e}"))
        .into_iter()
        .find(|c| c.name == name)
        .unwrap_or_else(|| panic!("no corner {name} in {}", path.display()))
}

/// On-resistance of a gate netlist at a corner and common mode with ACROSS volts across it, as
/// drawn and with a and b exchanged; on at vdd, on_b and sub at 0, vnw at vdd
fn ron(
    run: &str,
    netlist: &Path,
    cell: &str,
    corner: &Corner,
    cm: f64,
) -> Result<(f64, f64), String> {
    let header = terac::sim::header(corner).map_err(|e| e.to_string())?;
    let half = ACROSS / 2.0;
    let deck = format!(
        "* {cell} on-resistance at {name}\n{header}.include {netlist}\n\
Vph ph 0 {{vdd}}\n\
Vhi hi 0 {high}\n\
Vlo lo 0 {low}\n\
X1 hi x1_b ph 0 0 ph {cell}\n\
V1 x1_b lo 0\n\
X2 x2_a hi ph 0 0 ph {cell}\n\
V2 x2_a lo 0\n\
.control\nop\n\
let ron = {ACROSS} / i(v1)\necho \"ron_ohm = $&ron\"\n\
let swapped = {ACROSS} / i(v2)\necho \"ron_swapped_ohm = $&swapped\"\n\
.endc\n.end\n",
        name = corner.name,
        netlist = netlist.display(),
        high = cm + half,
        low = cm - half,
    );
    let dir = common::root().join("target/test-runs").join(run);
    let log = terac::sim::ngspice(&dir, &deck).map_err(|e| e.to_string())?;
    let figure = |name: &str| terac::sim::figure(&log, name).map_err(|e| e.to_string());
    Ok((figure("ron_ohm")?, figure("ron_swapped_ohm")?))
}

/// A positive on-resistance at or below its limit
fn within(what: &str, ron: f64, limit: f64) -> Result<(), String> {
    if !ron.is_finite() || ron <= 0.0 || !limit.is_finite() || limit <= 0.0 {
        return Err(format!(
            "{what}: {ron} ohm against {limit} ohm is no pair of positive values"
        ));
    }
    if ron > limit {
        return Err(format!(
            "{what}: {ron:.2} ohm is past the limit of {limit} ohm"
        ));
    }
    Ok(())
}

/// The relative difference of a figure from its reference, refused past the agreement
fn agree(what: &str, figure: f64, reference: f64) -> Result<f64, String> {
    common::agree(what, figure, reference, AGREEMENT)
}

#[test]
fn limit_and_agreement_judge_just_past_their_bounds() {
    for (ron, ok) in [(299.99, true), (300.0, true), (300.01, false), (1.0, true)] {
        let found = within("case", ron, 300.0);
        println!("{ron} ohm against 300 ohm: {found:?}");
        assert_eq!(found.is_ok(), ok, "{ron}");
    }
    for (ron, limit) in [(f64::NAN, 300.0), (0.0, 300.0), (-5.0, 300.0), (200.0, 0.0)] {
        assert!(within("bad", ron, limit).is_err(), "{ron} {limit}");
    }
    common::agreement_cases(
        AGREEMENT,
        &[
            (109.9, 100.0, true),
            (110.1, 100.0, false),
            (90.1, 100.0, true),
            (89.9, 100.0, false),
            (100.0, 109.0, true),
            (100.0, 112.0, false),
        ],
        &[(f64::NAN, 100.0), (100.0, 0.0), (0.0, 100.0), (-1.0, 100.0)],
    );
}

/// The schematic netlist of tgate_trim, written into a run folder
fn schematic(run: &str) -> PathBuf {
    let dir = common::scratch(run);
    let built = trim_gate().build().unwrap();
    let path = dir.join("tgate_trim.spice");
    std::fs::write(&path, built.netlist.to_spice()).unwrap();
    path
}

#[test]
fn trim_gate_on_resistance_at_ss_cold_is_within_the_trim_limit() {
    let (cm, spec) = trim_switch();
    let netlist = schematic("tgate_schematic_netlist");
    let ss_cold = corner("ss_cold");
    let (r, swapped) = ron("tgate_ron_ss_cold", &netlist, "tgate_trim", &ss_cold, cm)
        .unwrap_or_else(|e| panic!("{e}"));
    println!(
        "tgate_trim at ss_cold and {cm} V on the schematic: {r:.2} ohm, {swapped:.2} ohm with a and b exchanged; limit {} ohm, sizing aims for {:.0} ohm",
        spec.ron_max, spec.target
    );
    within("tgate_trim at ss_cold", r, spec.ron_max).unwrap_or_else(|e| panic!("{e}"));
    within(
        "tgate_trim at ss_cold, a and b exchanged",
        swapped,
        spec.ron_max,
    )
    .unwrap_or_else(|e| panic!("{e}"));
}

#[test]
fn ron_bench_refuses_a_netlist_that_does_not_simulate() {
    let (cm, _) = trim_switch();
    let dir = common::scratch("tgate_ron_bad_netlist");
    let path = dir.join("garbled.spice");
    std::fs::write(
        &path,
        ".subckt tgate_trim a b on on_b sub vnw\nXn a on b sub nokit_nfet w=5 l=0.15\n.ends\n",
    )
    .unwrap();
    let err = ron("tgate_ron_garbled", &path, "tgate_trim", &corner("tt"), cm)
        .expect_err("a netlist of an unknown model");
    println!("garbled netlist: {err}");
    let missing = dir.join("missing.spice");
    let err = ron(
        "tgate_ron_missing",
        &missing,
        "tgate_trim",
        &corner("tt"),
        cm,
    )
    .expect_err("a missing netlist");
    println!("missing netlist: {err}");
}

/// The extracted gate against the schematic: its on-resistance within the agreement at tt
/// and ss_cold, and within the TRIM limit at ss_cold. A miss of the agreement stands in
/// signoff/pending as miss:tgate_ron_extracted, and the row must go when the gate agrees.
#[test]
fn extracted_trim_gate_agrees_with_the_schematic() {
    let views = common::scratch("tgate_extract");
    let gate = common::cell("tgate_trim");
    terac::library::write_all(std::slice::from_ref(&gate), &views).unwrap();
    let text = common::extract("tgate_trim", &views);
    let extracted = views.join("tgate_trim.extracted.spice");
    std::fs::write(&extracted, text).unwrap();
    let (cm, spec) = trim_switch();
    let netlist = schematic("tgate_extracted_schematic_netlist");
    let mut failures = Vec::new();
    let mut misses = Vec::new();
    for name in ["tt", "ss_cold"] {
        let c = corner(name);
        let (drawn, drawn_swapped) = ron(
            &format!("tgate_ron_schematic_{name}"),
            &netlist,
            "tgate_trim",
            &c,
            cm,
        )
        .unwrap_or_else(|e| panic!("{e}"));
        let (ext, ext_swapped) = ron(
            &format!("tgate_ron_extracted_{name}"),
            &extracted,
            "tgate_trim",
            &c,
            cm,
        )
        .unwrap_or_else(|e| panic!("{e}"));
        let swap = 100.0 * (ext_swapped / ext - 1.0);
        println!(
            "{name} at {cm} V: schematic {drawn:.2} ohm ({drawn_swapped:.2} exchanged), extracted {ext:.2} ohm ({ext_swapped:.2} exchanged, {swap:+.3} %), {:+.2} %",
            100.0 * (ext / drawn - 1.0)
        );
        if let Err(e) = agree(&format!("extracted at {name}"), ext, drawn) {
            misses.push(e);
        }
        if name == "ss_cold"
            && let Err(e) = within("extracted at ss_cold", ext, spec.ron_max)
        {
            failures.push(e);
        }
    }
    assert!(failures.is_empty(), "{failures:#?}");
    println!("agreement misses: {misses:#?}");
    assert_eq!(
        !misses.is_empty(),
        common::pending_lists("miss:tgate_ron_extracted"),
        "signoff/pending must list miss:tgate_ron_extracted exactly while the gate misses the agreement"
    );
}
