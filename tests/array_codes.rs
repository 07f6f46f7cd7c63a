//! Every code of every compiled resistor array against its coverage

mod common;

use std::path::PathBuf;
use std::time::Instant;

use terac::array::spread::{Includes, View};
use terac::array::trim::Form;
use terac::array::{self, Kind};
use terac::netlist::Subckt;
use terac::sim;
use terac::tech::corner::{self, Corner};

/// Simulated resistance of a side against the coverage's prediction
const AGREEMENT: f64 = 0.01;

/// Current forced into each side's p port
const I_TEST: f64 = 1e-6;

/// Descriptions of the arrays folder that are trimmed resistor arrays
fn trimmed_resistors() -> Vec<PathBuf> {
    let folder = common::root().join("arrays");
    array::descriptions(&folder, &folder.join("library.toml"))
        .expect("the arrays folder reads")
        .into_iter()
        .filter(|path| {
            let desc = array::read(path).unwrap_or_else(|e| panic!("{e}"));
            desc.kind == Kind::Res && desc.trim.is_some()
        })
        .collect()
}

/// The sides of a compiled resistor array and its segment controls, from its ports: a side
/// has a p and an n port, segment K the controls segK and segK_b
fn sides_and_segments(netlist: &Subckt) -> (Vec<String>, usize) {
    let ports = &netlist.ports;
    let sides: Vec<String> = ports
        .iter()
        .filter_map(|p| p.strip_suffix("_p"))
        .filter(|s| ports.contains(&format!("{s}_n")))
        .map(str::to_string)
        .collect();
    let segments = ports
        .iter()
        .filter_map(|p| p.strip_prefix("seg").and_then(|k| k.parse::<usize>().ok()))
        .inspect(|k| {
            let inverse = format!("seg{k}_b");
            assert!(ports.contains(&inverse), "{}: seg{k} without {inverse}", netlist.name)
        })
        .count();
    (sides, segments)
}

/// Node of a side's p port in the instance of one code
fn p_node(code: usize, side: &str) -> String {
    format!("c{code}_{side}_p")
}

/// One deck of every code of an array at a corner in a view: an instance per code with its
/// controls set, each side's n port held at the common mode and its p port fed I_TEST
fn deck(netlist: &Subckt, form: Form, sides: &[String], common_mode: f64, corner: &Corner, include: &str) -> String {
    let mut text = format!("* TERAC codes of {} at {}\n", netlist.name, corner.name);
    text += include;
    text += "\n";
    text += &sim::header(corner).unwrap_or_else(|e| panic!("models of {}: {e}", corner.name));
    text += &netlist.to_spice();
    text += &format!("vhigh high 0 {{vdd}}\nvcm cm 0 {common_mode}\n");
    for code in 0..4 {
        let switched = form.switched(code);
        let taken = |k: usize| switched.contains(&(k - 1));
        let nodes: Vec<String> = netlist
            .ports
            .iter()
            .map(|port| {
                if let Some(side) = port.strip_suffix("_p").filter(|s| sides.iter().any(|x| x == s)) {
                    return p_node(code, side);
                }
                if sides.iter().any(|s| *port == format!("{s}_n")) {
                    return "cm".into();
                }
                let control = port
                    .strip_prefix("seg")
                    .map(|k| k.strip_suffix("_b").map_or((k, false), |k| (k, true)));
                if let Some((k, inverse)) = control {
                    let k: usize = k.parse().unwrap_or_else(|_| panic!("port {port}"));
                    return if taken(k) != inverse { "high".into() } else { "0".into() };
                }
                match port.as_str() {
                    "sub" => "0".into(),
                    "vnw" => "high".into(),
                    _ => panic!("{}: port {port} is no side, control or supply", netlist.name),
                }
            })
            .collect();
        text += &format!("x{code} {} {}\n", nodes.join(" "), netlist.name);
        for side in sides {
            text += &format!("i{code}_{side} 0 {} dc {I_TEST:e}\n", p_node(code, side));
        }
    }
    text += ".control\nset numdgt=8\nop\n";
    for code in 0..4 {
        for side in sides {
            text += &format!(
                "let r_{side}_{code} = (v({}) - v(cm)) / {I_TEST:e}\nprint r_{side}_{code}\n",
                p_node(code, side)
            );
        }
    }
    text + ".endc\n.end\n"
}

#[test]
fn every_code_of_every_trimmed_resistor_array_agrees_with_its_coverage() {
    let start = Instant::now();
    let paths = trimmed_resistors();
    let names: Vec<String> = paths
        .iter()
        .map(|p| p.file_stem().unwrap().to_string_lossy().to_string())
        .collect();
    println!("trimmed resistor arrays: {names:?}");
    assert!(names.len() >= 3, "res_trim_small, res_trim_medium and res_trim_large at least");
    let includes: Includes = array::includes().expect("the body includes come from the kit");
    let run = common::scratch("array_codes");
    let mut failed = Vec::new();
    for (path, name) in paths.iter().zip(&names) {
        let desc = array::read(path).unwrap();
        let entry = desc.trim.as_ref().unwrap();
        let nominal = desc.nominal.unwrap_or_else(|| panic!("{name}: no nominal"));
        let common_mode = entry.common_mode.unwrap_or_else(|| panic!("{name}: no common mode"));
        let corners = corner::read(&path.parent().unwrap().join(&entry.corners)).unwrap();

        // Compile, then take the sides and controls from the netlist's ports
        let compiling = Instant::now();
        let compiled = array::compile(path, &includes, &run.join(name).join("compile"))
            .unwrap_or_else(|e| panic!("{name}: {e}"));
        let trim = compiled.trim.as_ref().unwrap();
        let netlist = &compiled.built.netlist;
        let form = trim.design.form;
        let (sides, segments) = sides_and_segments(netlist);
        println!(
            "{name}: compiled in {:.1?}, {} form, ports {}",
            compiling.elapsed(),
            form.name(),
            netlist.ports.join(" ")
        );
        assert_eq!(segments, form.segments(), "{name}: controls of the {} form", form.name());
        assert!(!sides.is_empty(), "{name}: no side");

        // Run every corner and view at once, all codes and sides in one deck
        let jobs: Vec<(&Corner, View)> = corners.iter().flat_map(|c| View::ALL.map(|v| (c, v))).collect();
        let logs: Vec<String> = std::thread::scope(|scope| {
            let handles: Vec<_> = jobs
                .iter()
                .map(|&(corner, view)| {
                    let include = includes.text(view);
                    let text = deck(netlist, form, &sides, common_mode, corner, include);
                    let dir = run.join(name).join(format!("{}_{}", corner.name, view.name()));
                    scope.spawn(move || {
                        sim::ngspice_over(&dir, &text, &sim::defined(include)).unwrap_or_else(|e| panic!("{e}"))
                    })
                })
                .collect();
            handles.into_iter().map(|h| h.join().expect("a run")).collect()
        });

        // Each side at each code against the schematic's point of its corner and view
        for ((corner, view), log) in jobs.iter().zip(&logs) {
            let point = trim
                .points
                .iter()
                .find(|p| p.corner == corner.name && p.view == view.name() && p.netlist == "schematic")
                .unwrap_or_else(|| panic!("{name}: no schematic point at {} {}", corner.name, view.name()));
            let values = point.values(&trim.design.levels);
            for (code, value) in values.iter().enumerate() {
                let predicted = value * nominal;
                let mut shown = Vec::new();
                for side in &sides {
                    let simulated =
                        sim::figure(log, &format!("r_{side}_{code}")).unwrap_or_else(|e| panic!("{name}: {e}"));
                    let error = simulated / predicted - 1.0;
                    shown.push(format!("{side} {:.3} ({:+.2} %)", simulated / 1e3, 100.0 * error));
                    if error.abs() > AGREEMENT || error.is_nan() {
                        failed.push(format!(
                            "{name} {} {} side {side} code {code}: {simulated:.1} ohm against {predicted:.1} ohm",
                            corner.name,
                            view.name()
                        ));
                    }
                }
                println!(
                    "{name} {} {} code {code}: covered {:.3} kohm, simulated {}",
                    corner.name,
                    view.name(),
                    predicted / 1e3,
                    shown.join(", ")
                );
            }
        }
    }
    println!("{} arrays in {:.1?}", names.len(), start.elapsed());
    assert!(failed.is_empty(), "{failed:#?}");
}

