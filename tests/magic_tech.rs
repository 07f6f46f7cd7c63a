//! Magic tech file coefficients

use terac::tech::magic::{kit_met4_over_met3, kit_resistance, met4_over_met3, resistance};

/// An extract section with the default variant's figures and another variant's after or before
fn section(other_first: bool, default_lines: &str) -> String {
    let other = "variants (hrhc)\n resist (allm1)/metal1 145\n contact mcon 23000\n defaultoverlap allm4 metal4 allm3 metal3 99\n";
    let default = format!("variants (),(orig)\n{default_lines}");
    let (first, second) = if other_first { (other.to_string(), default) } else { (default, other.to_string()) };
    format!("tech\nend\nextract\n style ngspice variants (),(orig),(hrhc)\n{first}{second}end\n")
}

const DEFAULT: &str = " resist (allli)/locali 12800\n resist (allm1)/metal1 125\n resist (allm2)/metal2 125\n \
resist (allm3)/metal3 47\n resist (allm4)/metal4 47\n contact ndc,nsc 185000\n contact pdc,psc 585000\n \
contact mcon 9300\n contact m2c 4500\n contact m3c 3410\n contact via3 3410\n \
defaultoverlap allm4 metal4 allm3 metal3 86.0\n defaultsideoverlap allm4 metal4 allm3 metal3 70.0\n";

#[test]
fn the_default_variant_is_read_whichever_variant_comes_first() {
    for other_first in [false, true] {
        let text = section(other_first, DEFAULT);
        let r = resistance(&text, "case").unwrap();
        let c = met4_over_met3(&text, "case").unwrap();
        println!("other variant first: {other_first}: {r:?}, {c:?}");
        assert_eq!((r.li1, r.met1, r.met3), (12.8, 0.125, 0.047));
        assert_eq!((r.ndiff_contact, r.pdiff_contact, r.mcon, r.via, r.via2, r.via3), (185.0, 585.0, 9.3, 4.5, 3.41, 3.41));
        assert_eq!((c.area, c.edge), (86.0, 70.0));
    }
}

#[test]
fn a_missing_repeated_or_garbled_figure_is_refused() {
    let cases = [
        ("no met2", DEFAULT.replace(" resist (allm2)/metal2 125\n", ""), "no 'resist (allm2)/metal2' line"),
        ("met2 twice", format!("{DEFAULT} resist (allm2)/metal2 130\n"), "'resist (allm2)/metal2' is given twice"),
        ("garbled via", DEFAULT.replace("contact m2c 4500", "contact m2c 4,5"), "'contact m2c' is given twice or is not a positive number"),
        ("zero via3", DEFAULT.replace("contact via3 3410", "contact via3 0"), "'contact via3' is given twice or is not a positive number"),
    ];
    for (name, lines, says) in cases {
        let refused = resistance(&section(false, &lines), "case").expect_err(name).to_string();
        println!("{name}: {refused}");
        assert!(refused.contains(says), "{name}: {refused}");
    }
    let refused = resistance("tech\nend\n", "case").expect_err("no extract section").to_string();
    println!("no extract section: {refused}");
    assert!(refused.contains("no extract section"));
    let refused = met4_over_met3(&section(false, &DEFAULT.replace(" defaultsideoverlap allm4 metal4 allm3 metal3 70.0\n", "")), "case")
        .expect_err("no side overlap")
        .to_string();
    println!("no side overlap: {refused}");
    assert!(refused.contains("no 'defaultsideoverlap allm4 metal4 allm3 metal3' line"));
}

#[test]
fn the_kits_tech_file_gives_its_default_figures() {
    let r = kit_resistance().unwrap();
    let c = kit_met4_over_met3().unwrap();
    println!("kit: {r:?}, {c:?}");
    assert_eq!((r.met1, r.met2, r.met3, r.met4), (0.125, 0.125, 0.047, 0.047));
    assert_eq!((r.ndiff_contact, r.pdiff_contact, r.mcon, r.via, r.via3), (185.0, 585.0, 9.3, 4.5, 3.41));
}
