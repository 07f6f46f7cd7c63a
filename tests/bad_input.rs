//! Bad input to the strip array and to terac build

mod common;

use common::build::build;
use terac::error::Error;
use terac::primitives::res_strip::{StripArray, StripDevice};
use terac::tech::{ResWidth, to_grid};

fn two(units_a: usize) -> Vec<StripDevice> {
    vec![
        StripDevice {
            name: "a".into(),
            key: 'A',
            units: units_a,
        },
        StripDevice {
            name: "b".into(),
            key: 'B',
            units: 2,
        },
    ]
}

#[test]
fn widths_are_the_kit_widths_only() {
    for w in [0.35, 0.69, 1.41, 2.85, 5.73] {
        assert_eq!(ResWidth::from_um(w).unwrap().um(), w);
    }
    for w in [1.415, 1.405, 1.0, 0.0, -1.41, f64::NAN] {
        assert!(
            matches!(ResWidth::from_um(w), Err(Error::Width { .. })),
            "width {w}"
        );
    }
}

#[test]
fn sizes_must_be_on_the_grid() {
    assert_eq!(to_grid("l", 3.35).unwrap(), 3350);
    assert_eq!(to_grid("l", 3.355).unwrap(), 3355);
    for v in [3.352, 3.3501, 0.0, -1.0, f64::INFINITY] {
        assert!(
            matches!(to_grid("l", v), Err(Error::Size { .. })),
            "length {v}"
        );
    }
}

#[test]
fn least_length_is_accepted_and_one_grid_step_less_refused_at_every_width() {
    for w in ResWidth::ALL {
        let width = w.um();
        assert!(
            StripArray::new("c", width, 0.51, two(2), "ABBA").is_ok(),
            "0.51 um at {width} um"
        );
        for short in [0.505, 0.5] {
            let refused = StripArray::new("c", width, short, two(2), "ABBA");
            println!("{short} um at {width} um: {:?}", refused.as_ref().err());
            let Err(e) = refused else {
                panic!("{short} um at {width} um must be refused");
            };
            assert!(matches!(e, Error::Size { .. }));
            assert!(
                e.to_string().contains("least body length of 0.51 um"),
                "the error names the least length: {e}"
            );
        }
    }
}

#[test]
fn constructor_refuses_each_bad_input() {
    assert!(StripArray::new("c", 1.41, 3.35, two(2), "ABBA").is_ok());
    assert!(matches!(
        StripArray::new("c", 1.415, 3.35, two(2), "ABBA"),
        Err(Error::Width { .. })
    ));
    assert!(matches!(
        StripArray::new("c", 1.41, 3.352, two(2), "ABBA"),
        Err(Error::Size { .. })
    ));
    assert!(matches!(
        StripArray::new("c", 1.41, 3.35, two(0), "BB"),
        Err(Error::Units { .. })
    ));
    assert!(matches!(
        StripArray::new("c", 1.41, 3.35, two(2), "ABXA"),
        Err(Error::Pattern { .. })
    ));
    assert!(matches!(
        StripArray::new("c", 1.41, 3.35, two(2), "ABB"),
        Err(Error::Pattern { .. })
    ));
    assert!(matches!(
        StripArray::new("c", 1.41, 3.35, two(2), "ABBAA"),
        Err(Error::Pattern { .. })
    ));
    assert!(StripArray::new("c", 1.41, 3.35, vec![], "").is_err());
}

#[test]
fn build_fails_cleanly_on_each_bad_description() {
    let cases = [
        ("bad_width.toml", "not a res_xhigh_po width"),
        ("zero_units.toml", "has 0 units"),
        ("off_grid.toml", "off the 5 nm grid"),
        ("short_unit.toml", "below the least body length"),
        ("unknown_key.toml", "names no device"),
        ("short_pattern.toml", "places 1 units of device 'a'"),
        ("garbled.toml", "cell description"),
        ("empty.toml", "describes no cell"),
        ("missing.toml", "No such file"),
        ("one_bad_of_two.toml", "has 0 units"),
        ("unknown_field_top.toml", "unknown field `mim_arrays`"),
        ("unknown_field_strip.toml", "unknown field `nwell_rng`"),
        ("unknown_field_mim.toml", "unknown field `nwell_ring`"),
        ("unknown_field_unit.toml", "unknown field `area`"),
        ("unknown_field_device.toml", "unknown field `width`"),
        (
            "same_name_strips.toml",
            "cell 'res_case' is described twice",
        ),
        (
            "same_name_strip_mim.toml",
            "cell 'cell_case' is described twice",
        ),
    ];
    for (case, says) in cases {
        let out = common::scratch(&format!("bad_{case}"));
        let (ok, stderr, written) = build(case, &out);
        println!("{case}: {}", stderr.trim());
        assert!(!ok, "{case} must fail");
        assert!(
            stderr.contains(says),
            "{case} must say '{says}', said: {stderr}"
        );
        assert_eq!(written, 0, "{case} must write no view");
    }
}

#[test]
fn build_writes_three_views_of_a_good_description() {
    let out = common::scratch("good_case");
    let (ok, stderr, written) = build("good.toml", &out);
    assert!(ok, "{stderr}");
    assert_eq!(written, 3);
    for p in terac::library::view_paths(&out, "res_case") {
        assert!(p.is_file(), "{}", p.display());
    }
}

#[test]
fn build_fails_cleanly_on_each_bad_mos_description() {
    let cases: [(&str, &[&str]); 15] = [
        (
            "mos_flavour_nokit.toml",
            &[
                "flavour 'nokit'",
                "allowed: nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt",
            ],
        ),
        (
            "mos_narrow.toml",
            &["w = 0.415 um", "least width of 0.42 um"],
        ),
        (
            "mos_short.toml",
            &["l = 0.145 um", "least length of 0.15 um for nfet_01v8"],
        ),
        (
            "mos_short_pfet_lvt.toml",
            &["l = 0.3 um", "least length of 0.35 um for pfet_01v8_lvt"],
        ),
        (
            "mos_short_pfet_lvt_step.toml",
            &["l = 0.345 um", "least length of 0.35 um for pfet_01v8_lvt"],
        ),
        (
            "mos_long.toml",
            &[
                "l = 20.2 um",
                "no model bin",
                "lengths 0.15 to below 20.2 um",
            ],
        ),
        ("mos_zero_fingers.toml", &["fingers = 0", "at least one"]),
        ("mos_off_grid.toml", &["w = 1.002 um", "off the 5 nm grid"]),
        (
            "mos_pair_odd.toml",
            &["fingers = 3", "even number of fingers, at least 2"],
        ),
        (
            "mos_quad_one_row.toml",
            &["fingers = 2", "at least two rows"],
        ),
        (
            "mos_chopper_zero.toml",
            &["n_fingers = 0", "at least one finger"],
        ),
        (
            "mos_sizing_nokit.toml",
            &[
                "sizing = \"ota.nokit\"",
                "names no OTA device of the sizes file",
            ],
        ),
        (
            "mos_sizing_and_fingers.toml",
            &["give either sizing, or all of flavour, w, l and fingers"],
        ),
        (
            "mos_unknown_key.toml",
            &["unknown field `nf`", "expected one of `name`, `sizing`"],
        ),
        ("mos_missing.toml", &["No such file"]),
    ];

    common::build::refuse_each("bad_", &cases);
}

#[test]
fn build_writes_three_views_of_each_mos_description_at_a_size_limit() {
    for case in [
        "mos_least_width.toml",
        "mos_least_length.toml",
        "mos_least_length_pfet_lvt.toml",
        "mos_longest.toml",
    ] {
        let out = common::scratch(&format!("good_{case}"));
        let (ok, stderr, written) = build(case, &out);
        println!("{case}: ok = {ok}, {written} files {}", stderr.trim());
        assert!(ok, "{case}: {stderr}");
        assert_eq!(written, 3, "{case}");
        for p in terac::library::view_paths(&out, "mos_case") {
            assert!(p.is_file(), "{}", p.display());
        }
    }
}
