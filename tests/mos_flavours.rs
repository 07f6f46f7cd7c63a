//! MOS flavours and model bins

mod common;

use std::process::Command;

use terac::error::Error;
use terac::tech::mos::Flavour;

/// The parameter that a refused size names
fn refused(flavour: Flavour, w_nm: i64, l_nm: i64) -> String {
    match flavour.check_size(w_nm, l_nm) {
        Err(Error::Size { what, value, why }) => {
            println!(
                "  {} w {w_nm} l {l_nm} nm refused: {what} = {value} um {why}",
                flavour.model()
            );
            what
        }
        other => panic!(
            "{} w {w_nm} l {l_nm} nm: expected a size refusal, got {other:?}",
            flavour.model()
        ),
    }
}

fn accepted(flavour: Flavour, w_nm: i64, l_nm: i64) {
    println!("  {} w {w_nm} l {l_nm} nm accepted", flavour.model());
    flavour
        .check_size(w_nm, l_nm)
        .unwrap_or_else(|e| panic!("{} w {w_nm} l {l_nm} nm: {e}", flavour.model()));
}

/// The greatest lmax and wmax of a model in the committed table
fn greatest(model: &str) -> (i64, i64) {
    let text = std::fs::read_to_string(common::root().join("src/tech/mos_bins.tsv")).unwrap();
    let rows: Vec<Vec<i64>> = text
        .lines()
        .skip(2)
        .filter(|line| line.split('\t').next() == Some(model))
        .map(|line| {
            line.split('\t')
                .skip(1)
                .map(|f| f.parse().unwrap())
                .collect()
        })
        .collect();
    assert!(!rows.is_empty(), "no bins of {model}");
    let lmax = rows.iter().map(|r| r[1]).max().unwrap();
    let wmax = rows.iter().map(|r| r[3]).max().unwrap();
    (lmax, wmax)
}

#[test]
fn flavours_parse_from_model_and_short_name() {
    for flavour in Flavour::ALL {
        let short = flavour.model().strip_prefix("sky130_fd_pr__").unwrap();
        println!("parsing {} and {short}", flavour.model());
        assert_eq!(Flavour::parse(flavour.model()).unwrap(), flavour);
        assert_eq!(Flavour::parse(short).unwrap(), flavour);
    }
    assert!(Flavour::Pfet.is_p() && Flavour::PfetLvt.is_p());
    assert!(!Flavour::Nfet.is_p() && !Flavour::NfetLvt.is_p());
    assert!(Flavour::NfetLvt.is_lvt() && Flavour::PfetLvt.is_lvt());
    assert!(!Flavour::Nfet.is_lvt() && !Flavour::Pfet.is_lvt());
}

#[test]
fn unknown_flavour_refused() {
    for name in ["nokit", "sky130_fd_pr__nokit"] {
        let error = Flavour::parse(name).unwrap_err();
        println!("parsing {name}: {error}");
        assert!(matches!(error, Error::Flavour { .. }), "{error:?}");
        let message = error.to_string();
        assert!(message.contains(name), "{message}");
        for allowed in ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"] {
            assert!(message.contains(allowed), "{message} misses {allowed}");
        }
    }
}

#[test]
fn least_width_for_every_flavour() {
    for flavour in Flavour::ALL {
        println!("least width of {}", flavour.model());
        assert_eq!(flavour.least_w_nm(), 420);
        let l = flavour.least_l_nm();
        accepted(flavour, 420, l);
        assert_eq!(refused(flavour, 415, l), "w");
    }
}

#[test]
fn least_length_per_flavour() {
    for (flavour, least) in [
        (Flavour::Nfet, 150),
        (Flavour::Pfet, 150),
        (Flavour::NfetLvt, 150),
        (Flavour::PfetLvt, 350),
    ] {
        println!("least length of {}: {least} nm", flavour.model());
        assert_eq!(flavour.least_l_nm(), least);
        accepted(flavour, 1000, least);
        assert_eq!(refused(flavour, 1000, least - 5), "l");
    }
}

#[test]
fn sizes_past_the_greatest_bin_refused() {
    for flavour in Flavour::ALL {
        let (lmax, wmax) = greatest(flavour.model());
        println!(
            "greatest bin edges of {}: l {lmax} nm, w {wmax} nm",
            flavour.model()
        );
        accepted(flavour, 1000, lmax - 5);
        assert_eq!(refused(flavour, 1000, lmax), "l");
        accepted(flavour, wmax - 5, 1000);
        assert_eq!(refused(flavour, wmax, 1000), "w");
        assert_eq!(refused(flavour, wmax, lmax), "w");
    }
}

#[test]
fn committed_table_matches_kit() {
    // Fail rather than skip without the kit
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set to check the bin table");
    println!("running src/tech/mos_bins.sh on the kit in {pdk_root}");
    let out = Command::new("bash")
        .arg("src/tech/mos_bins.sh")
        .current_dir(common::root())
        .output()
        .expect("bash runs");
    let log = String::from_utf8_lossy(&out.stderr);
    print!("{log}");
    assert!(out.status.success(), "mos_bins.sh failed:\n{log}");

    let printed = String::from_utf8(out.stdout).unwrap();
    let committed = std::fs::read_to_string(common::root().join("src/tech/mos_bins.tsv")).unwrap();
    println!(
        "comparing {} printed lines with {} committed lines",
        printed.lines().count(),
        committed.lines().count()
    );
    assert!(
        printed == committed,
        "src/tech/mos_bins.tsv differs from what src/tech/mos_bins.sh prints"
    );
}

#[test]
fn ngspice_agrees_at_bin_edge() {
    let kit = common::kit_models();
    let dir = common::scratch("ngspice_agrees_at_bin_edge");
    let flavour = Flavour::Nfet;
    let (lmax, _) = greatest(flavour.model());

    for (name, l_nm, ok) in [("refused", lmax, false), ("accepted", lmax - 5, true)] {
        println!("{name}: w 1 um, l {l_nm} nm");
        assert_eq!(flavour.check_size(1000, l_nm).is_ok(), ok);

        // Run one instance at this size
        let run = dir.join(name);
        std::fs::create_dir_all(&run).unwrap();
        let deck = format!(
            "* bin edge, {name}\n\
             .lib {} tt\n\
             X1 d g s b {} w=1 l={}\n\
             Vd d 0 0.9\nVg g 0 0.9\nVs s 0 0\nVb b 0 0\n\
             .op\n.end\n",
            kit.display(),
            flavour.model(),
            l_nm as f64 / 1000.0
        );
        let (success, log) = common::ngspice_status(&run, &deck);
        let no_bin = log.contains("could not find a valid modelname");
        println!("  ngspice succeeded: {success}, no valid model name: {no_bin}");
        if ok {
            assert!(success && !no_bin, "ngspice refused {name} size:\n{log}");
        } else {
            assert!(!success && no_bin, "ngspice ran the {name} size:\n{log}");
        }
    }
}
