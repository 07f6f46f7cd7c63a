//! Extracted excess of compiled arrays against signoff extract

mod common;

use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use terac::array::spread::{Includes, View};
use terac::array::trim::Form;
use terac::array::{self, Compiled, excess};
use terac::netlist::Subckt;
use terac::sim;
use terac::tech::ResWidth;
use terac::tech::corner::{self, Corner};
use terac::tech::magic::strip_heads;

/// The predicted excess against the extraction's, in parts of the extraction's
const AGREEMENT: f64 = 0.2;

// Test current of a resistor side, and frequency of a capacitor side's admittance
const I_TEST: f64 = 1e-6;
const F_TEST: f64 = 125e3;

fn includes() -> &'static Includes {
    static INCLUDES: OnceLock<Includes> = OnceLock::new();
    INCLUDES.get_or_init(|| array::includes().expect("the body includes come from the kit"))
}

fn tt() -> Corner {
    corner::read(&common::root().join("signoff/library.limits.toml"))
        .unwrap()
        .into_iter()
        .find(|c| c.name == "tt")
        .unwrap()
}

/// Compile a description into a scratch folder, write its views and extract it there
fn compile_and_extract(tag: &str, description: &Path) -> (Compiled, String) {
    let run = common::scratch(&format!("array_excess_{tag}"));
    let compiled = array::compile(description, includes(), &run.join("compile")).unwrap_or_else(|e| panic!("{tag}: {e}"));
    let views = run.join("views");
    array::write(&compiled, &views).unwrap();
    let extracted = common::extract(&compiled.built.layout.name, &views);
    (compiled, extracted)
}

/// The coverage's extracted over schematic value at tt in the ngspice view, less one, per code
fn predicted(compiled: &Compiled) -> [f64; 4] {
    let trim = compiled.trim.as_ref().unwrap();
    let values = |netlist: &str| {
        trim.points
            .iter()
            .find(|p| p.corner == "tt" && p.view == "ngspice" && p.netlist == netlist)
            .unwrap_or_else(|| panic!("no {netlist} point at tt"))
            .values(&trim.design.levels)
    };
    let (schematic, extracted) = (values("schematic"), values("extracted"));
    std::array::from_fn(|k| extracted[k] / schematic[k] - 1.0)
}

/// Nodes of an instance's ports: each side's and the supplies' by `side`, the segment controls
/// set for the code
fn instance(netlist: &Subckt, form: Form, code: usize, side: impl Fn(&str) -> Option<String>) -> String {
    let switched = form.switched(code);
    let nodes: Vec<String> = netlist
        .ports
        .iter()
        .map(|port| {
            if let Some(node) = side(port) {
                return node;
            }
            let control = port
                .strip_prefix("seg")
                .map(|k| k.strip_suffix("_b").map_or((k, false), |k| (k, true)));
            if let Some((k, inverse)) = control {
                let k: usize = k.parse().unwrap_or_else(|_| panic!("port {port}"));
                return if switched.contains(&(k - 1)) != inverse { "high".into() } else { "0".into() };
            }
            match port.as_str() {
                "sub" => "0".into(),
                "vnw" => "high".into(),
                _ => panic!("{}: port {port} is no side, control or supply", netlist.name),
            }
        })
        .collect();
    format!("{} {}", nodes.join(" "), netlist.name)
}

/// Sides of a compiled array from its ports ending in `first`
fn sides(netlist: &Subckt, first: &str) -> Vec<String> {
    netlist.ports.iter().filter_map(|p| p.strip_suffix(first)).map(str::to_string).collect()
}

/// A deck at tt in the ngspice view of one netlist of a compiled array, named as its schematic
fn deck(title: &str, netlist_text: &str, body: &str, control: &str) -> String {
    let include = includes().text(View::Ngspice);
    format!(
        "* TERAC extracted excess: {title}\n{include}\n{}{netlist_text}vhigh high 0 {{vdd}}\n{body}.control\nset numdgt=8\n{control}.endc\n.end\n",
        sim::header(&tt()).unwrap()
    )
}

fn run(dir: &Path, text: &str) -> String {
    sim::ngspice_over(dir, text, &sim::defined(includes().text(View::Ngspice))).unwrap_or_else(|e| panic!("{e}"))
}

/// Each side's resistance at each code, from its p port to its n port at the common mode
fn resistances(dir: &Path, schematic: &Subckt, text: &str, form: Form, cm: f64) -> Vec<[f64; 4]> {
    let names = sides(schematic, "_p");
    let mut body = format!("vcm cm 0 {cm}\n");
    for code in 0..4 {
        body += &format!(
            "x{code} {}\n",
            instance(schematic, form, code, |port| {
                names.iter().find_map(|s| {
                    (port == format!("{s}_p")).then(|| format!("p{code}_{s}")).or_else(|| (port == format!("{s}_n")).then(|| "cm".into()))
                })
            })
        );
        for s in &names {
            body += &format!("i{code}_{s} 0 p{code}_{s} dc {I_TEST:e}\n");
        }
    }
    let mut control = "op\n".to_string();
    for code in 0..4 {
        for s in &names {
            control += &format!("let r_{s}_{code} = (v(p{code}_{s}) - v(cm)) / {I_TEST:e}\nprint r_{s}_{code}\n");
        }
    }
    let log = run(dir, &deck(&schematic.name, text, &body, &control));
    names
        .iter()
        .map(|s| std::array::from_fn(|code| sim::figure(&log, &format!("r_{s}_{code}")).unwrap()))
        .collect()
}

/// Each side's capacitance at each code, from its bottom plate to its top plate with the
/// other side's plates held: the top plates at 1.1 V and the bottom plates at 0.9 V, as in int1
fn capacitances(dir: &Path, schematic: &Subckt, text: &str, form: Form) -> Vec<[f64; 4]> {
    let names = sides(schematic, "_top");
    let mut body = "vtop top 0 1.1\nvbot bot 0 0.9\n".to_string();
    for code in 0..4 {
        for driven in &names {
            let tag = format!("{code}_{driven}");
            body += &format!(
                "x{tag} {}\nvt{tag} t{tag} 0 dc 1.1\nvb{tag} b{tag} 0 dc 0.9 ac 1\n",
                instance(schematic, form, code, |port| {
                    if port == "hold" {
                        return Some("top".into());
                    }
                    names.iter().find_map(|s| {
                        let own = s == driven;
                        if port == format!("{s}_top") {
                            Some(if own { format!("t{tag}") } else { "top".into() })
                        } else if port == format!("{s}_bot") {
                            Some(if own { format!("b{tag}") } else { "bot".into() })
                        } else {
                            None
                        }
                    })
                })
            );
        }
    }
    let mut control = format!("ac lin 1 {F_TEST:e} {F_TEST:e}\n");
    for code in 0..4 {
        for s in &names {
            control += &format!(
                "let c_{s}_{code} = mag(i(vt{code}_{s})) / (2 * pi * {F_TEST:e})\nprint c_{s}_{code}\n"
            );
        }
    }
    let log = run(dir, &deck(&schematic.name, text, &body, &control));
    names
        .iter()
        .map(|s| std::array::from_fn(|code| sim::figure(&log, &format!("c_{s}_{code}")).unwrap()))
        .collect()
}

/// Compare the extraction's excess of every side at every code with the prediction; returns
/// the misses
fn judge(name: &str, schematic: &[[f64; 4]], extracted: &[[f64; 4]], predicted: [f64; 4]) -> Vec<String> {
    let mut misses = Vec::new();
    for code in 0..4 {
        let each: Vec<f64> = schematic.iter().zip(extracted).map(|(s, e)| e[code] / s[code] - 1.0).collect();
        let mean = each.iter().sum::<f64>() / each.len() as f64;
        let off = (predicted[code] - mean) / mean;
        println!(
            "{name} code {code}: extraction {} (mean {:+.3} %), predicted {:+.3} %, {:+.1} % of the excess",
            each.iter().map(|e| format!("{:+.3} %", e * 100.0)).collect::<Vec<_>>().join(", "),
            mean * 100.0,
            predicted[code] * 100.0,
            off * 100.0
        );
        if off.abs() > AGREEMENT || off.is_nan() {
            misses.push(format!("{name} code {code}: predicted {:+.3} %, extracted {:+.3} %", predicted[code] * 100.0, mean * 100.0));
        }
    }
    misses
}

fn description(name: &str) -> PathBuf {
    common::root().join("arrays").join(format!("{name}.toml"))
}

#[test]
fn the_predicted_wiring_of_res_trim_small_and_medium_agrees_with_their_extraction() {
    let mut misses = Vec::new();
    for name in ["res_trim_small", "res_trim_medium"] {
        let (compiled, extracted) = compile_and_extract(name, &description(name));
        let schematic = &compiled.built.netlist;
        let form = compiled.trim.as_ref().unwrap().design.form;
        let dir = common::scratch(&format!("array_excess_{name}_runs"));
        let sch = resistances(&dir.join("schematic"), schematic, &schematic.to_spice(), form, 0.9);
        let ext = resistances(&dir.join("extracted"), schematic, &extracted, form, 0.9);
        misses.extend(judge(name, &sch, &ext, predicted(&compiled)));
    }
    assert!(misses.is_empty(), "{misses:?}");
}

#[test]
fn the_predicted_excess_of_cap_trim_medium_agrees_with_its_extraction() {
    let (compiled, extracted) = compile_and_extract("cap_medium", &description("cap_trim_medium"));
    let schematic = &compiled.built.netlist;
    let form = compiled.trim.as_ref().unwrap().design.form;
    let dir = common::scratch("array_excess_cap_medium_runs");
    let sch = capacitances(&dir.join("schematic"), schematic, &schematic.to_spice(), form);
    let ext = capacitances(&dir.join("extracted"), schematic, &extracted, form);
    let misses = judge("cap_trim_medium", &sch, &ext, predicted(&compiled));
    assert!(misses.is_empty(), "{misses:?}");
}

#[test]
fn each_side_of_a_one_to_three_mim_array_takes_its_own_excess() {
    let case = common::root().join("tests/cases/array/ratio_of_one_and_three.toml");
    let (compiled, extracted) = compile_and_extract("one_three", &case);
    let schematic = &compiled.built.netlist;
    let form = compiled.trim.as_ref().unwrap().design.form;
    let dir = common::scratch("array_excess_one_three_runs");
    let sch = capacitances(&dir.join("schematic"), schematic, &schematic.to_spice(), form);
    let ext = capacitances(&dir.join("extracted"), schematic, &extracted, form);

    // The sides hold one and three times the units at every code
    for (code, (a, b)) in sch[0].iter().zip(&sch[1]).enumerate() {
        let ratio = b / a;
        println!("code {code}: side b over side a {ratio:.4} on the schematic");
        assert!((ratio - 3.0).abs() < 0.03, "code {code}: {ratio}");
    }
    let misses = judge("cap_trim_one_three", &sch, &ext, predicted(&compiled));
    assert!(misses.is_empty(), "{misses:?}");
}

#[test]
fn the_mim_excess_takes_each_sides_coupling_over_its_own_units() {
    let counts = terac::array::trim::Counts {
        base: 10,
        segments: vec![2, 4],
    };
    let unit = 200e-15;

    // Coupling in proportion to units, 1 % of each device, for sides of one and three times
    let devices = [10.0, 2.0, 4.0, 30.0, 6.0, 12.0];
    let coupling: Vec<f64> = devices.iter().map(|u| u * unit * 0.01).collect();
    let out = excess::mim(&coupling, unit, &[1, 3], Form::Binary, &counts);
    println!("one to three: {out:?}");
    for e in out {
        assert!((e - 0.01).abs() < 1e-12, "{e}");
    }

    // Unequal sides in both orders give the same mean
    let a: Vec<f64> = devices.iter().enumerate().map(|(i, u)| u * unit * if i < 3 { 0.01 } else { 0.03 }).collect();
    let b: Vec<f64> = devices.iter().enumerate().map(|(i, u)| u * unit * if i < 3 { 0.03 } else { 0.01 }).collect();
    let (ea, eb) = (excess::mim(&a, unit, &[1, 3], Form::Binary, &counts), excess::mim(&b, unit, &[1, 3], Form::Binary, &counts));
    println!("1 % and 3 %: {ea:?}; 3 % and 1 %: {eb:?}");
    for k in 0..4 {
        assert!((ea[k] - 0.02).abs() < 1e-12 && (eb[k] - 0.02).abs() < 1e-12);
    }
}

#[test]
fn the_network_solver_gives_series_parallel_and_bridge_values_and_refuses_open_or_garbled_ones() {
    // Series and parallel
    assert_eq!(excess::resistance_between(3, &[(0, 1, 10.0), (1, 2, 20.0)], 0, 2).map(|r| r.round()), Some(30.0));
    let parallel = excess::resistance_between(2, &[(0, 1, 10.0), (0, 1, 40.0)], 0, 1).unwrap();
    println!("10 and 40 ohm in parallel: {parallel}");
    assert!((parallel - 8.0).abs() < 1e-9);

    // A balanced bridge carries nothing across; an unbalanced one gives 13.75 ohm by hand, in
    // both orders of its arms
    for (x, y) in [(10.0, 20.0), (20.0, 10.0)] {
        let balanced = [(0, 1, x), (1, 3, y), (0, 2, x), (2, 3, y), (1, 2, 5.0)];
        let r = excess::resistance_between(4, &balanced, 0, 3).unwrap();
        println!("balanced bridge of {x} and {y} ohm: {r}");
        assert!((r - 15.0).abs() < 1e-9 * 15.0, "{r}");
        let unbalanced = [(0, 1, x), (0, 2, y), (1, 3, y), (2, 3, x), (1, 2, 5.0)];
        let r = excess::resistance_between(4, &unbalanced, 0, 3).unwrap();
        println!("unbalanced bridge of {x} and {y} ohm: {r}");
        assert!((r - 13.75).abs() < 1e-9 * 13.75, "{r}");
    }

    // Open, out of range, zero and not a number
    assert_eq!(excess::resistance_between(4, &[(0, 1, 10.0), (2, 3, 10.0)], 0, 3), None);
    assert_eq!(excess::resistance_between(2, &[(0, 2, 10.0)], 0, 1), None);
    assert_eq!(excess::resistance_between(2, &[(0, 1, 0.0)], 0, 1), None);
    assert_eq!(excess::resistance_between(2, &[(0, 1, f64::NAN)], 0, 1), None);
}

/// Resistors of an extracted netlist by node names
fn wiring(extracted: &str) -> (Vec<String>, Vec<(usize, usize, f64)>) {
    let mut names: Vec<String> = Vec::new();
    let index = |n: &str, names: &mut Vec<String>| match names.iter().position(|x| x == n) {
        Some(i) => i,
        None => {
            names.push(n.into());
            names.len() - 1
        }
    };
    let mut elements = Vec::new();
    for line in extracted.lines().filter(|l| l.starts_with('R')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(words.len(), 4, "an extracted resistor line: {line}");
        let ohm: f64 = words[3].parse().unwrap_or_else(|_| panic!("a resistance: {line}"));
        let (a, b) = (index(words[1], &mut names), index(words[2], &mut names));
        elements.push((a, b, ohm));
    }
    (names, elements)
}

/// Nodes of the strips' heads in an extracted netlist: each strip's two terminal nodes
fn strip_terminals(extracted: &str) -> Vec<(String, String)> {
    extracted
        .lines()
        .filter(|l| l.starts_with('X') && l.contains("res_xhigh_po"))
        .map(|l| {
            let w: Vec<&str> = l.split_whitespace().collect();
            (w[1].to_string(), w[2].to_string())
        })
        .collect()
}

#[test]
fn strip_heads_agree_with_a_fresh_extraction() {
    let out = common::scratch("strip_heads");
    let library: Vec<_> = common::library()
        .into_iter()
        .filter(|c| ["res_pair_0p35", "res_pair_0p69", "res_ab_5k", "res_pair_2p85", "res_pair_5p73"].contains(&c.layout.name.as_str()))
        .collect();
    terac::library::write_all(&library, &out).unwrap();
    for cell in &library {
        let name = &cell.layout.name;
        let width = match name.as_str() {
            "res_pair_0p35" => ResWidth::W0p35,
            "res_pair_0p69" => ResWidth::W0p69,
            "res_ab_5k" => ResWidth::W1p41,
            "res_pair_2p85" => ResWidth::W2p85,
            _ => ResWidth::W5p73,
        };
        let extracted = common::extract(name, &out);
        let (names, elements) = wiring(&extracted);
        let node = |n: &str| names.iter().position(|x| x == n);
        let between = |a: &str, b: &str| -> Option<f64> { excess::resistance_between(names.len(), &elements, node(a)?, node(b)?) };

        // A labelled head: from a port's node to the terminal of its strip
        let heads = strip_heads(width);
        let mut labelled = Vec::new();
        for port in cell.netlist.ports.iter().filter(|p| p.as_str() != "sub") {
            for (a, b) in strip_terminals(&extracted) {
                for t in [a, b] {
                    if t.starts_with(&format!("{port}__")) {
                        labelled.push(between(port, &t).unwrap_or_else(|| panic!("{name}: {port} to {t}")));
                    }
                }
            }
        }

        // The least joint: between the terminals of two strips that share an inner net
        let terminals: Vec<String> = strip_terminals(&extracted).into_iter().flat_map(|(a, b)| [a, b]).collect();
        let mut joints = Vec::new();
        for (i, a) in terminals.iter().enumerate() {
            for b in &terminals[i + 1..] {
                let net = |t: &str| t.split("__").next().unwrap_or(t).to_string();
                if net(a) == net(b) && a.starts_with("net_") {
                    joints.push(between(a, b).unwrap_or_else(|| panic!("{name}: {a} to {b}")));
                }
            }
        }
        assert!(!labelled.is_empty() && !joints.is_empty(), "{name}: no head found");
        let mean = labelled.iter().sum::<f64>() / labelled.len() as f64;
        let least = joints.iter().copied().fold(f64::INFINITY, f64::min);

        // The least joint spans one pitch of met2
        let pitch = (width.nm() + terac::tech::rules::RES_SPACE) as f64;
        let track = 600.0_f64.max((width.nm() / 2 - (width.nm() / 2) % 5) as f64);
        let joint = least - terac::tech::magic::kit_resistance().unwrap().met2 * pitch / track;
        println!(
            "{name}: labelled head {mean:.3} ohm (kept {:.3}), joint {joint:.3} ohm (kept {:.3})",
            heads.labelled, heads.joint
        );
        assert!((mean / heads.labelled - 1.0).abs() < 0.02, "{name}: labelled head");
        assert!((joint / heads.joint - 1.0).abs() < 0.02, "{name}: joint");
    }
}

/// A small channel of one side with two binary segments: each joint's taps, the gates' pins
fn small_channel() -> terac::array::cell::Channel {
    use terac::array::route::ChannelNet;
    let net = |name: &str, below: Vec<i64>, above: Vec<i64>| ChannelNet {
        name: name.into(),
        below,
        above,
    };
    terac::array::cell::Channel {
        nets: vec![
            net("a_j1", vec![0, 3000], vec![1500]),
            net("a_j2", vec![6000, 9000], vec![4500, 7500]),
            net("a_n", vec![12000], vec![10500]),
        ],
        gates: vec![(1500, 4500), (7500, 10500)],
        left: -5000,
        bottom: 10000,
        top: 30000,
    }
}

#[test]
fn the_wiring_of_a_side_is_refused_when_its_channel_lacks_a_joint_or_a_pin() {
    let device = |name: &str, key: char, units: usize| terac::primitives::UnitDevice {
        name: name.into(),
        key,
        units,
    };
    let array = terac::primitives::res_strip::StripArray::new(
        "wiring",
        1.41,
        0.815,
        vec![device("a_base", 'A', 2), device("a_s1", 'B', 1), device("a_s2", 'C', 1)],
        "ABCA",
    )
    .unwrap();
    let sheet = terac::tech::magic::kit_resistance().unwrap();
    let values = excess::CornerValues {
        r_unit: 1250.0,
        ron: 200.0,
        gate_extra: 10.0,
    };
    let wiring = |channel: &terac::array::cell::Channel| -> Result<[f64; 4], String> {
        excess::Wiring {
            array: &array,
            channel,
            form: Form::Binary,
            sides: vec!["a".into()],
            sheet,
        }
        .excess(&values)
        .map_err(|e| e.to_string())
    };

    // The whole channel gives a positive excess at every code
    let good = wiring(&small_channel()).unwrap();
    println!("excess at codes 0 to 3: {good:?}");
    assert!(good.iter().all(|e| *e > 0.0 && *e < 0.1));

    // A joint that is not in the channel, and a gate pin off its track
    let mut without = small_channel();
    without.nets.remove(1);
    let refused = wiring(&without).unwrap_err();
    println!("without a_j2: {refused}");
    assert!(refused.contains("no net a_j2"), "{refused}");
    let mut moved = small_channel();
    moved.gates[0].1 += 5;
    let refused = wiring(&moved).unwrap_err();
    println!("pin moved: {refused}");
    assert!(refused.contains("tap or pin at x = 4505 nm on joint 2"), "{refused}");
}
