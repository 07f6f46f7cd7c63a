//! Netlister, GDS and LEF writers

mod common;

use std::collections::BTreeSet;

use terac::layout::{gds, lef};
use terac::primitives::mim_array;
use terac::tech::{CAPM, MET1_LABEL, MET3_LABEL, metal_of};

#[test]
fn gds_reads_back_the_same_shapes_and_labels() {
    let dir = common::scratch("gds_roundtrip");
    for c in common::library() {
        let path = dir.join(format!("{}.gds", c.layout.name));
        gds::write(&c.layout, &path).unwrap();
        let back = gds::read(&path).unwrap();
        println!(
            "{}: {} shapes, {} labels",
            back.name,
            back.shapes.len(),
            back.labels.len()
        );
        assert_eq!(back.name, c.layout.name);
        let mut a = c.layout.shapes.clone();
        let mut b = back.shapes.clone();
        a.sort();
        b.sort();
        assert_eq!(a, b, "shapes of {}", c.layout.name);
        let mut a = c.layout.labels.clone();
        let mut b = back.labels.clone();
        a.sort();
        b.sort();
        assert_eq!(a, b, "labels of {}", c.layout.name);
    }
}

#[test]
fn gds_read_refuses_a_garbled_file() {
    let dir = common::scratch("gds_garbled");
    let path = dir.join("garbled.gds");
    std::fs::write(&path, b"this is no stream file").unwrap();
    assert!(gds::read(&path).is_err());
    assert!(gds::read(&dir.join("missing.gds")).is_err());
}

#[test]
fn lef_pins_equal_the_labelled_ports() {
    let dir = common::scratch("lef_pins");
    for c in common::library() {
        let path = dir.join(format!("{}.lef", c.layout.name));
        lef::write(&c.layout, &c.netlist.ports, &c.ground, &c.power, &path).unwrap();
        let lib = lef::read(&path).unwrap();
        assert_eq!(lib.macros.len(), 1);
        let mac = &lib.macros[0];
        assert!(
            matches!(mac.class, Some(lef21::LefMacroClass::Block { .. })),
            "CLASS BLOCK"
        );

        // Pin names, labels on metal and netlist ports are one set
        let pins: BTreeSet<String> = mac.pins.iter().map(|p| p.name.clone()).collect();
        let labels: BTreeSet<String> = c
            .layout
            .labels
            .iter()
            .filter(|l| metal_of(l.layer).is_some())
            .map(|l| l.text.clone())
            .collect();
        let ports: BTreeSet<String> = c.netlist.ports.iter().cloned().collect();
        println!("{}: pins {:?}", c.layout.name, pins);
        assert_eq!(pins, labels, "LEF pins against labels of {}", c.layout.name);
        assert_eq!(
            pins, ports,
            "LEF pins against netlist ports of {}",
            c.layout.name
        );
        // Strip arrays label every port on met1; MiM arrays label top plates on met3
        let mim = c
            .netlist
            .devices
            .iter()
            .all(|d| d.model == mim_array::MODEL);
        // MOS cells label their rings on met1 and their terminals on met2 to met4
        let mos = c.layout.on(terac::tech::DIFF).count() > 0;
        for l in &c.layout.labels {
            if mos {
                let ring = l.text == "sub" || l.text == "vnw";
                assert_eq!(
                    l.layer == MET1_LABEL,
                    ring,
                    "label {} of {}",
                    l.text,
                    c.layout.name
                );
                continue;
            }
            let top_plate = mim && l.text.ends_with("_top");
            let want = if top_plate { MET3_LABEL } else { MET1_LABEL };
            assert_eq!(l.layer, want, "label {} of {}", l.text, c.layout.name);
        }

        // Every label sits on a pin shape of its own net
        for l in &c.layout.labels {
            assert!(
                c.layout
                    .pins
                    .iter()
                    .any(|p| p.net == l.text && p.rect.contains(l.x, l.y)),
                "label {} of {} is on no pin of its net",
                l.text,
                c.layout.name
            );
        }
    }
}

#[test]
fn lef_refuses_a_port_that_is_not_drawn() {
    let c = common::cell("res_ab_5k");
    let mut ports = c.netlist.ports.clone();
    ports.push("floating".into());
    assert!(lef::to_library(&c.layout, &ports, &c.ground, &[]).is_err());
    let ports: Vec<String> = c
        .netlist
        .ports
        .iter()
        .filter(|p| *p != "a_p")
        .cloned()
        .collect();
    assert!(lef::to_library(&c.layout, &ports, &c.ground, &[]).is_err());
}

#[test]
fn netlist_uses_the_kit_model_and_fixed_width() {
    for c in common::strip_cells() {
        let text = c.netlist.to_spice();
        println!("{text}");
        assert!(text.contains(&format!(
            ".subckt {} {}",
            c.netlist.name,
            c.netlist.ports.join(" ")
        )));
        assert!(
            text.trim_end()
                .ends_with(&format!(".ends {}", c.netlist.name))
        );
        for d in &c.netlist.devices {
            assert!(
                d.model.starts_with("sky130_fd_pr__res_xhigh_po_"),
                "{}",
                d.model
            );
            assert_eq!(d.nodes.len(), 3);
            assert_eq!(d.nodes[2], "sub", "body of {} on the substrate net", d.name);
            assert!(d.params.iter().any(|(k, _)| k == "l"));
        }
    }
}

#[test]
fn mim_netlist_uses_the_kit_model_with_the_top_plate_first() {
    let cells = common::mim_cells();
    assert!(cells.len() >= 2);
    for c in cells {
        for d in &c.netlist.devices {
            assert_eq!(d.model, mim_array::MODEL);
            assert_eq!(d.nodes.len(), 2);
            assert!(
                d.nodes[0].ends_with("_top") || d.nodes[0] == mim_array::GUARD_NET,
                "{}: {:?}",
                d.name,
                d.nodes
            );
            assert_eq!(
                d.params,
                vec![
                    ("w".to_string(), "10".to_string()),
                    ("l".to_string(), "10".to_string())
                ]
            );
        }
    }
}

#[test]
fn every_unit_in_the_netlist_is_drawn_once() {
    for c in common::strip_cells().into_iter().chain(common::mim_cells()) {
        let bodies = c.layout.on(terac::tech::POLY_RES).count() + c.layout.on(CAPM).count();
        assert_eq!(bodies, c.netlist.devices.len(), "{}", c.layout.name);
    }
}

#[test]
fn each_device_is_one_series_string_from_its_p_to_its_n_port() {
    for c in common::strip_cells() {
        let devs = &c.netlist.devices;
        for port in c.netlist.ports.iter().filter(|p| p.ends_with("_p")) {
            let name = port.trim_end_matches("_p");
            let end = format!("{name}_n");

            // Walk the string from the _p port, one unit at a time
            let mut node = port.clone();
            let mut used = vec![false; devs.len()];
            let mut units = 0;
            while node != end {
                let next = devs
                    .iter()
                    .enumerate()
                    .find(|(i, d)| !used[*i] && (d.nodes[0] == node || d.nodes[1] == node));
                let (i, d) = next
                    .unwrap_or_else(|| panic!("{}: string {name} breaks at {node}", c.layout.name));
                used[i] = true;
                units += 1;
                node = if d.nodes[0] == node {
                    d.nodes[1].clone()
                } else {
                    d.nodes[0].clone()
                };
            }
            let inner = devs
                .iter()
                .filter(|d| {
                    d.nodes[..2]
                        .iter()
                        .any(|n| n.starts_with(&format!("{name}_")))
                })
                .count();
            println!("{}: {name} has {units} units in series", c.layout.name);
            assert_eq!(
                units, inner,
                "{}: every unit of {name} is on its string",
                c.layout.name
            );
        }
    }
}

#[test]
fn two_builds_write_the_same_bytes() {
    let a = common::scratch("build_a");
    let b = common::scratch("build_b");
    let cells = common::library();
    terac::library::write_all(&cells, &a).unwrap();
    terac::library::write_all(&common::library(), &b).unwrap();
    for c in &cells {
        let pa = terac::library::view_paths(&a, &c.layout.name);
        let pb = terac::library::view_paths(&b, &c.layout.name);
        for (x, y) in pa.iter().zip(pb.iter()) {
            assert_eq!(
                std::fs::read(x).unwrap(),
                std::fs::read(y).unwrap(),
                "{}",
                x.display()
            );
        }
    }
}
