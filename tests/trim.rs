//! Trim segment sizing

use terac::array::trim::{self, Curve, Form, Point, join_error, worst_error};

const TOLERANCE: f64 = 0.12;

fn point(corner: &str, factor: f64) -> Point {
    Point {
        corner: corner.into(),
        view: "ngspice".into(),
        netlist: "schematic".into(),
        factor,
        overhead: Curve::constant(1.0),
        overhead_name: "least".into(),
        excess: [0.0; 4],
    }
}

/// Two points at the ends of a spread about one
fn ends(spread: f64) -> Vec<Point> {
    vec![point("low", 1.0 / spread.sqrt()), point("high", spread.sqrt())]
}

fn form_for(spread: f64) -> Option<Form> {
    trim::choose(&ends(spread), TOLERANCE, 0.0, None)
        .ok()
        .map(|(d, _)| d.form)
}

#[test]
fn reach_of_each_form() {
    let binary = Form::Binary.reach(TOLERANCE);
    let thermometer = Form::Thermometer.reach(TOLERANCE);
    println!("binary reaches {binary:.4} times, thermometer {thermometer:.4}");
    assert!((binary - 2.409).abs() < 0.001);
    assert!((thermometer - 2.624).abs() < 0.001);
}

#[test]
fn binary_just_inside_and_just_past() {
    let reach = Form::Binary.reach(TOLERANCE);
    let inside = form_for(reach * 0.995);
    let past = form_for(reach * 1.005);
    println!("binary limit: inside {inside:?}, past {past:?}");
    assert_eq!(inside, Some(Form::Binary));
    assert_eq!(past, Some(Form::Thermometer));
}

#[test]
fn thermometer_just_inside_and_just_past() {
    let reach = Form::Thermometer.reach(TOLERANCE);
    let inside = form_for(reach * 0.995);
    println!("thermometer limit: inside {inside:?}");
    assert_eq!(inside, Some(Form::Thermometer));
    let past = trim::choose(&ends(reach * 1.005), TOLERANCE, 0.0, None);
    let message = past.expect_err("a spread past 2.62 times is refused").to_string();
    println!("past the limit: {message}");
    assert!(message.contains("spread asked is 2.637 times"), "{message}");
    assert!(message.contains("2.624 times in thermometer form"), "{message}");
}

#[test]
fn margin_asked_moves_the_limit() {
    // With a margin of one point asked, a spread that binary covers at ±12 % needs the thermometer
    let reach = Form::Binary.reach(TOLERANCE);
    let (design, _) = trim::choose(&ends(reach * 0.995), TOLERANCE, 0.01, None).unwrap();
    println!("binary spread with one point of margin asked: {}", design.form.name());
    assert_eq!(design.form, Form::Thermometer);
}

#[test]
fn corners_in_either_order_give_the_same_segments() {
    let factors = [0.683, 0.74, 0.85, 1.0, 1.17, 1.31, 1.596];
    let forward: Vec<Point> = factors.iter().enumerate().map(|(i, &f)| point(&format!("c{i}"), f)).collect();
    let mut backward = forward.clone();
    backward.reverse();
    let a = trim::design(Form::Thermometer, &forward).unwrap();
    let b = trim::design(Form::Thermometer, &backward).unwrap();
    println!("levels {:?} and {:?}", a.levels, b.levels);
    assert_eq!(a.levels, b.levels);
    let a = trim::design(Form::Binary, &forward).unwrap();
    let b = trim::design(Form::Binary, &backward).unwrap();
    assert_eq!(a.levels, b.levels);
}

#[test]
fn join_error_of_equal_ratio_levels_by_hand() {
    // Levels in equal ratio s err by (s - 1)/(s + 1) at each join and at the ends when centred
    for spread in [2.34, 2.45] {
        let s: f64 = f64::powf(spread, 0.25);
        let by_hand = (s - 1.0) / (s + 1.0);
        let design = trim::design(Form::Thermometer, &ends(spread)).unwrap();
        let joins: Vec<f64> = design.levels.windows(2).map(|w| join_error(w[0], w[1])).collect();
        println!("spread {spread}: by hand {by_hand:.5}, joins {joins:?}, worst {:.5}", design.worst);
        assert!((design.worst - by_hand).abs() < 1e-6);
        for j in joins {
            assert!((j - by_hand).abs() < 1e-4);
        }
    }
    // By hand: 2.34 times gives ±10.6 % and 2.45 times ±11.2 %
    let at = |spread: f64| trim::design(Form::Thermometer, &ends(spread)).unwrap().worst;
    assert!((at(2.34) - 0.106).abs() < 0.001);
    assert!((at(2.45) - 0.112).abs() < 0.001);
}

#[test]
fn worst_error_takes_the_greater_of_unequal_errors_in_either_order() {
    let levels = [0.7, 0.85, 1.05, 1.3];
    let a = point("a", 1.0 / 0.7 * 1.05);
    let b = point("b", 1.0 / 1.3 * 0.93);
    let one = worst_error(&[a.clone(), b.clone()], &levels);
    let other = worst_error(&[b, a], &levels);
    println!("worst {one:.4} and {other:.4}");
    assert_eq!(one, other);
    assert!(one >= 0.07);
}

#[test]
fn rounding_keeps_a_margin_and_a_coarse_unit_loses_it() {
    let factors = [0.683, 0.74, 0.85, 1.0, 1.17, 1.31, 1.596];
    let points: Vec<Point> = factors.iter().enumerate().map(|(i, &f)| point(&format!("c{i}"), f)).collect();
    let ideal = trim::design(Form::Thermometer, &points).unwrap();
    let (_, fine) = trim::round(&ideal, &points, 1.0 / 200.0, 2, &|_| true).unwrap();
    let (_, coarse) = trim::round(&ideal, &points, 1.0 / 20.0, 2, &|_| true).unwrap();
    println!("worst: ideal {:.4}, fine units {:.4}, coarse units {:.4}", ideal.worst, fine.worst, coarse.worst);
    assert!(fine.worst - ideal.worst < 0.005);
    assert!(coarse.worst > fine.worst);
}

#[test]
fn garbled_points_and_limits_fail() {
    assert!(trim::design(Form::Binary, &[]).is_err());
    assert!(trim::design(Form::Binary, &[point("x", f64::NAN)]).is_err());
    assert!(trim::design(Form::Binary, &[point("x", -1.0)]).is_err());
    assert!(trim::choose(&ends(2.0), 0.12, 0.2, None).is_err());
    assert!(trim::choose(&ends(2.0), 1.5, 0.0, None).is_err());
    assert!(Curve::new(vec![(1.0, 1.0), (0.9, 1.1)]).is_err());
    assert!(Curve::new(vec![]).is_err());
}

#[test]
fn ratio_to_unit_counts() {
    use terac::array::units::counts;
    let least = counts(&[1.0, 8.0, 1.25], None, 256).unwrap();
    println!("1 : 8 : 1.25 gives {least:?}");
    assert_eq!(least, vec![4, 32, 5]);
    assert_eq!(counts(&[1.0, 8.0, 1.25], Some(8), 256).unwrap(), vec![8, 64, 10]);

    // A ratio that the budget cannot meet, and one that gives part of a unit
    let tight = counts(&[1.0, 8.0, 1.25], None, 40).unwrap_err().to_string();
    println!("budget of 40: {tight}");
    assert!(tight.contains("needs 41 units, more than the budget of 40"), "{tight}");
    assert!(counts(&[1.0, 8.0, 1.25], None, 41).is_ok());
    assert!(counts(&[1.0, std::f64::consts::PI], None, 512).is_err());
    assert!(counts(&[1.0, 8.0, 1.25], Some(3), 256).is_err());
    assert!(counts(&[1.0, 8.0, 1.25], Some(8), 81).is_err());
    assert!(counts(&[1.0, 8.0, 1.25], Some(8), 82).is_ok());

    // Garbled ratios
    assert!(counts(&[], None, 10).is_err());
    assert!(counts(&[1.0, 0.0], None, 10).is_err());
    assert!(counts(&[1.0, f64::NAN], None, 10).is_err());
    assert!(counts(&[1.0, 1.0], Some(0), 10).is_err());
}

#[test]
fn trim_counts_that_do_not_settle_are_refused_and_settled_ones_kept() {
    use terac::array::{Trim, settle};
    use terac::array::trim::Counts;
    let points = ends(2.0);
    let design = trim::design(Form::Thermometer, &points).unwrap();
    let trim = |base: usize| Trim {
        design: design.clone(),
        counts: Counts {
            base,
            segments: vec![2, 2, 2],
        },
        points: points.clone(),
        tolerance: TOLERANCE,
        margin_asked: 0.0,
    };
    let path = std::path::Path::new("settle.toml");

    // Counts that alternate with what the pass before gave never settle
    let alternating = settle(path, |previous| Ok(trim(if previous.is_some_and(|p| p.counts.base == 10) { 12 } else { 10 })));
    let message = alternating.expect_err("alternating counts are refused").to_string();
    println!("alternating: {message}");
    assert!(message.contains("did not settle"), "{message}");

    // Counts that come back the same on the second pass are kept
    let mut passes = 0;
    let settled = settle(path, |_| {
        passes += 1;
        Ok(trim(10))
    })
    .unwrap();
    println!("settled after {passes} passes");
    assert_eq!((settled.counts.base, passes), (10, 2));
}

#[test]
fn segment_counts_that_alternate_under_a_fixed_base_are_refused() {
    use terac::array::{Trim, settle};
    use terac::array::trim::Counts;
    let points = ends(2.0);
    let design = trim::design(Form::Thermometer, &points).unwrap();
    let trim = |segments: Vec<usize>| Trim {
        design: design.clone(),
        counts: Counts { base: 10, segments },
        points: points.clone(),
        tolerance: TOLERANCE,
        margin_asked: 0.0,
    };
    let path = std::path::Path::new("settle.toml");

    // Segments that alternate with what the pass before gave, the base held at 10, never settle
    let mut passes = 0;
    let alternating = settle(path, |previous| {
        passes += 1;
        let segments = match previous {
            Some(p) if p.counts.segments == [2, 2, 2] => vec![3, 2, 2],
            _ => vec![2, 2, 2],
        };
        println!("pass {passes}: base 10, segments {segments:?}");
        Ok(trim(segments))
    });
    let outcome = alternating.as_ref().map(|t| t.counts.clone()).map_err(|e| e.to_string());
    println!("after {passes} passes: {outcome:?}");
    let message = alternating.expect_err("alternating segments are refused").to_string();
    assert!(message.contains("did not settle"), "{message}");
}
