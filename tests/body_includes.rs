//! Body views of res_xhigh_po

mod common;

use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use terac::sim;
use terac::tech::ResWidth;
use terac::tech::body::{self, Card, View};
use terac::tech::corner::{Corner, Spread};

const BOLTZMANN: f64 = 1.380649e-23;

/// One strip of 1.41 x 13.6 um, a body of about 20 kohm
const STRIP: &str = "sky130_fd_pr__res_xhigh_po_1p41";
const WIDTH: f64 = 1.41;
const LENGTH: f64 = 13.6;

/// Card view ratio against the card's expression
const CARD_LIMIT: f64 = 0.005;

/// ngspice view ratio against 1
const NGSPICE_LIMIT: f64 = 0.001;

/// Noise against 4kT/R, compared in power as the open-circuit density squared against 4kTR
const NOISE_LIMIT: f64 = 0.05;

const REFERENCE: f64 = 27.0;
const TEMPERATURES: [f64; 3] = [REFERENCE, 85.0, -40.0];
const SPREADS: [Spread; 3] = [Spread::Typical, Spread::High, Spread::Low];

fn corner(res: Spread, temp: f64) -> Corner {
    Corner {
        name: format!("tt_res_{}_{temp}", res.name()),
        process: "tt".into(),
        vdd: 1.8,
        temp,
        res,
        cap: res,
    }
}

fn include_path(view: View) -> PathBuf {
    common::root().join("benches").join(view.file_name())
}

fn card() -> Card {
    body::read_kit().unwrap_or_else(|e| panic!("the kit's card: {e}"))
}

/// Temperature coefficients of a model at one corner: tc1, tc2 and tnom
#[derive(Debug, Clone, Copy)]
struct Drift {
    tc1: f64,
    tc2: f64,
    tnom: f64,
}

impl Drift {
    fn factor(&self, temp: f64) -> f64 {
        let dt = temp - self.tnom;
        1.0 + self.tc1 * dt + self.tc2 * dt * dt
    }
}

/// One run: the strip's value and noise, with the card's values at the strip's size
#[derive(Debug, Clone, Copy)]
struct Run {
    view: Option<View>,
    res: Spread,
    temp: f64,
    ohm: f64,
    mult_ohm: f64,
    psd: f64,
    head: f64,
    body: f64,
    head_drift: Drift,
    body_drift: Drift,
}

impl Run {
    fn kelvin(&self) -> f64 {
        self.temp + 273.15
    }
}

/// The card's expectation of R(temp) / R(27 C), with the heads and the body each drifting on
/// their own model about its tnom: 2 rhead f_head(T) + rbody f_body(T), where rhead and rbody
/// are the kit's expressions at the strip's width and length with mismatch off, evaluated by
/// ngspice at the corner, and f(T) = 1 + tc1 (T - tnom) + tc2 (T - tnom)^2
fn card_ratio(run: &Run, temp: f64, body_tc1_scale: f64) -> f64 {
    let body = Drift {
        tc1: run.body_drift.tc1 * body_tc1_scale,
        ..run.body_drift
    };
    let value = |t: f64| 2.0 * run.head * run.head_drift.factor(t) + run.body * body.factor(t);
    value(temp) / value(REFERENCE)
}

/// Whether a value lies within a relative limit of what it should be
fn within(value: f64, expected: f64, limit: f64) -> Result<(), String> {
    let error = value / expected - 1.0;
    if error.is_finite() && error.abs() <= limit {
        Ok(())
    } else {
        Err(format!(
            "{value:.6e} is {:+.3} % off {expected:.6e}, beyond {:.2} %",
            100.0 * error,
            100.0 * limit
        ))
    }
}

/// The open-circuit noise density squared of the strip against 4kTR
fn noise_check(run: &Run) -> Result<(), String> {
    within(
        run.psd,
        4.0 * BOLTZMANN * run.kelvin() * run.ohm,
        NOISE_LIMIT,
    )
}

/// A deck of the given views ahead of the corner's models, the card's values and the strips
fn deck(card: &Card, views: &[View], corner: &Corner) -> String {
    let mut text = format!("* TERAC body views at {}\n", corner.name);
    for view in views {
        text += &format!(".include {}\n", include_path(*view).display());
    }
    text += &sim::header(corner).unwrap_or_else(|e| panic!("models of {}: {e}", corner.name));

    // Card values as sources
    let coefficients = [("head", &card.head), ("body", &card.body)];
    text += "\n* Card values at the strip's size\n.subckt card_values head body";
    for (part, _) in coefficients {
        text += &format!(" {part}_tc1 {part}_tc2 {part}_tnom");
    }
    text += &format!(" {}\n", assigned(&card.defaults));
    for (i, (name, value)) in card.needed(&["rhead", "rbody"]).iter().enumerate() {
        let lead = if i == 0 { ".param" } else { "+" };
        text += &format!("{lead} {name} = {{{value}}}\n");
    }
    text += "vhead head 0 {rhead}\nvbody body 0 {rbody}\n";
    for (part, t) in coefficients {
        text += &format!(
            "v{part}_tc1 {part}_tc1 0 {{{}}}\nv{part}_tc2 {part}_tc2 0 {{{}}}\nv{part}_tnom {part}_tnom 0 {{{}}}\n",
            t.tc1, t.tc2, t.tnom
        );
    }
    text += ".ends card_values\n";
    text += "xcard head body head_tc1 head_tc2 head_tnom body_tc1 body_tc2 body_tnom card_values";
    text += &format!(" w={WIDTH} l={LENGTH}\n");

    // Strips, r1 and substrate grounded
    text += &format!(
        "\n* Strips\nxstrip strip 0 0 {STRIP} l={LENGTH}\nistrip 0 strip dc 1u ac 1\n\
         xmult twice 0 0 {STRIP} l={LENGTH} mult=2\nimult 0 twice dc 1u\n"
    );
    text += "
.control
set numdgt=12
op
let strip_ohm = v(strip) / 1u
let mult_ohm = v(twice) / 1u
print strip_ohm
print mult_ohm
";
    for node in [
        "head",
        "body",
        "head_tc1",
        "head_tc2",
        "head_tnom",
        "body_tc1",
        "body_tc2",
        "body_tnom",
    ] {
        text += &format!("let card_{node} = v({node})\nprint card_{node}\n");
    }
    text += "
* Open-circuit noise density squared
noise v(strip) istrip lin 1 10k 10k
let strip_psd = onoise_spectrum * onoise_spectrum
print strip_psd
.endc
.end
";
    text
}

fn assigned(set: &[(String, String)]) -> String {
    set.iter()
        .map(|(k, v)| format!("{k}={v}"))
        .collect::<Vec<_>>()
        .join(" ")
}

fn run_name(view: Option<View>, res: Spread, temp: f64) -> String {
    format!("{}_{}_{temp}", view.map_or("kit", |v| v.name()), res.name())
}

/// Run one deck through the runner and read its figures
fn measure(
    card: &Card,
    root: &Path,
    view: Option<View>,
    res: Spread,
    temp: f64,
) -> Result<Run, String> {
    let name = run_name(view, res, temp);
    println!("running {name}");
    let corner = corner(res, temp);
    let views: Vec<View> = view.into_iter().collect();
    let log = sim::ngspice_over(&root.join(&name), &deck(card, &views, &corner), &wrappers(card))
        .map_err(|e| format!("{name}: {e}"))?;
    let figure = |n: &str| sim::figure(&log, n).map_err(|e| format!("{name}: {e}"));
    let drift = |part: &str| -> Result<Drift, String> {
        Ok(Drift {
            tc1: figure(&format!("card_{part}_tc1"))?,
            tc2: figure(&format!("card_{part}_tc2"))?,
            tnom: figure(&format!("card_{part}_tnom"))?,
        })
    };
    Ok(Run {
        view,
        res,
        temp,
        ohm: figure("strip_ohm")?,
        mult_ohm: figure("mult_ohm")?,
        psd: figure("strip_psd")?,
        head: figure("card_head")?,
        body: figure("card_body")?,
        head_drift: drift("head")?,
        body_drift: drift("body")?,
    })
}

/// Every run of the views at each corner and temperature, and of the kit alone at tt, once
fn runs() -> &'static [Result<Run, String>] {
    static RUNS: OnceLock<Vec<Result<Run, String>>> = OnceLock::new();
    RUNS.get_or_init(|| {
        let card = card();
        let root = common::scratch("body_includes");
        let mut runs = Vec::new();
        for view in [Some(View::Ngspice), Some(View::Card)] {
            for res in SPREADS {
                for temp in TEMPERATURES {
                    runs.push(measure(&card, &root, view, res, temp));
                }
            }
        }
        for temp in [REFERENCE, 85.0] {
            runs.push(measure(&card, &root, None, Spread::Typical, temp));
        }
        runs
    })
}

fn find(view: Option<View>, res: Spread, temp: f64) -> Run {
    let name = run_name(view, res, temp);
    let run = runs()
        .iter()
        .find(|r| match r {
            Ok(r) => r.view == view && r.res == res && r.temp == temp,
            Err(e) => e.starts_with(&format!("{name}: ")),
        })
        .unwrap_or_else(|| panic!("no run {name}"));
    match run {
        Ok(r) => *r,
        Err(e) => panic!("the run failed: {e}"),
    }
}

/// Ratios of a view at a corner, R(85 C) and R(-40 C) over R(27 C)
fn ratios(view: Option<View>, res: Spread) -> [(f64, f64, Run); 2] {
    let reference = find(view, res, REFERENCE);
    [85.0, -40.0].map(|t| {
        let run = find(view, res, t);
        (t, run.ohm / reference.ohm, reference)
    })
}

fn card_check(view: Option<View>, res: Spread, body_tc1_scale: f64) -> Vec<Result<(), String>> {
    ratios(view, res)
        .into_iter()
        .map(|(t, ratio, reference)| {
            within(ratio, card_ratio(&reference, t, body_tc1_scale), CARD_LIMIT)
                .map_err(|e| format!("R({t})/R(27) at res {}: {e}", res.name()))
        })
        .collect()
}

fn ngspice_check(view: Option<View>, res: Spread) -> Vec<Result<(), String>> {
    ratios(view, res)
        .into_iter()
        .map(|(t, ratio, _)| {
            within(ratio, 1.0, NGSPICE_LIMIT)
                .map_err(|e| format!("R({t})/R(27) at res {}: {e}", res.name()))
        })
        .collect()
}

#[test]
fn committed_views_are_what_the_kit_gives() {
    let card = card();
    for view in View::ALL {
        let path = include_path(view);
        let committed =
            std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let generated = body::include(&card, view);
        println!(
            "{}: {} bytes committed, {} generated",
            view.file_name(),
            committed.len(),
            generated.len()
        );
        assert!(
            committed == generated,
            "{} differs from what terac includes writes from the kit; run make includes",
            path.display()
        );
    }
}

#[test]
fn each_view_names_its_sources_and_defines_every_wrapper_once() {
    let card = card();
    let widths: Vec<&str> = card.wrappers.iter().map(|w| w.name.as_str()).collect();
    let models: Vec<&str> = ResWidth::ALL.iter().map(|w| w.model()).collect();
    println!("kit wrappers: {widths:?}");
    assert_eq!(
        widths, models,
        "the kit's wrappers are not the widths of ResWidth"
    );
    for view in View::ALL {
        let text = body::include(&card, view);
        let head: Vec<&str> = text.lines().take(5).collect();
        println!("{}:\n{}", view.file_name(), head.join("\n"));
        assert!(head[0].contains(&format!("{} view", view.name())));
        assert!(head[1].contains("Generated by terac includes"));
        assert!(head[2].ends_with(body::RESISTORS) && head[3].ends_with(body::WRAPPERS));
        for name in widths.iter().copied().chain([view.body()]) {
            let count = text
                .lines()
                .filter(|l| l.split_whitespace().take(2).eq([".subckt", name]))
                .count();
            assert_eq!(
                count,
                1,
                "{name} is defined {count} times in {}",
                view.name()
            );
        }
        let modelled = text.contains(".model nominal_body r tc1 =");
        assert_eq!(
            modelled,
            view == View::Card,
            "tc model in the {} view",
            view.name()
        );
    }
}

#[test]
fn a_deck_with_one_view_passes_the_runner() {
    let card = card();
    let root = common::scratch("body_one_view");
    for view in View::ALL {
        println!("running {} alone", view.name());
        let deck = deck(&card, &[view], &corner(Spread::Typical, REFERENCE));
        if let Err(e) = sim::ngspice_over(&root.join(view.name()), &deck, &wrappers(&card)) {
            panic!("one view ahead of the kit fails the runner: {e}");
        }
    }
}

#[test]
fn a_deck_with_both_views_fails_on_the_redefinition() {
    let card = card();
    let root = common::scratch("body_both_views");
    for order in [[View::Ngspice, View::Card], [View::Card, View::Ngspice]] {
        println!("running {} then {}", order[0].name(), order[1].name());
        let dir = root.join(order[0].name());
        let deck = deck(&card, &order, &corner(Spread::Typical, REFERENCE));
        let run = sim::ngspice_over(&dir, &deck, &wrappers(&card));
        println!(
            "runner: {:?}",
            run.as_ref().map(|_| "passed").map_err(|e| e.to_string())
        );
        let error = run
            .expect_err("a deck with both views passed the runner")
            .to_string();
        assert!(
            error.contains("redefinition of .subckt sky130_fd_pr__res_xhigh_po_"),
            "the runner failed on something else than an ignored wrapper: {error}"
        );

        // Check that ngspice ignored the second view's wrappers as well as the kit's
        let log = std::fs::read_to_string(dir.join("run.log")).expect("run.log");
        for wrapper in &card.wrappers {
            let warning = format!("redefinition of .subckt {}, ignored", wrapper.name);
            let count = log.matches(&warning).count();
            println!("  {}: ignored {count} times", wrapper.name);
            assert_eq!(
                count, 2,
                "{} ignored {count} times, not twice",
                wrapper.name
            );
        }
    }
}

#[test]
fn card_view_follows_the_cards_temperature_coefficients() {
    let mut failed = Vec::new();
    for res in SPREADS {
        let reference = find(Some(View::Card), res, REFERENCE);
        println!(
            "res {}: rhead {:.2} ohm, rbody {:.1} ohm, body tc1 {:.4e} tc2 {:.2e} tnom {}, \
             head tc1 {:.2e} tc2 {:.2e} tnom {}",
            res.name(),
            reference.head,
            reference.body,
            reference.body_drift.tc1,
            reference.body_drift.tc2,
            reference.body_drift.tnom,
            reference.head_drift.tc1,
            reference.head_drift.tc2,
            reference.head_drift.tnom
        );
        for ((t, ratio, reference), check) in ratios(Some(View::Card), res)
            .into_iter()
            .zip(card_check(Some(View::Card), res, 1.0))
        {
            let expected = card_ratio(&reference, t, 1.0);
            println!(
                "card view, res {}: R({t})/R(27) {ratio:.6}, card {expected:.6}, {:+.4} %",
                res.name(),
                100.0 * (ratio / expected - 1.0)
            );
            failed.extend(check.err());
        }
    }
    assert!(failed.is_empty(), "{failed:#?}");
}

#[test]
fn card_check_fails_with_the_body_tc1_scaled_by_1p2() {
    for res in SPREADS {
        for (check, (t, ratio, reference)) in card_check(Some(View::Card), res, 1.2)
            .into_iter()
            .zip(ratios(Some(View::Card), res))
        {
            println!(
                "res {}, tc1 x 1.2: R({t})/R(27) {ratio:.6} against {:.6}: {}",
                res.name(),
                card_ratio(&reference, t, 1.2),
                if check.is_err() { "fails" } else { "passes" }
            );
            assert!(
                check.is_err(),
                "the card check passed tc1 x 1.2 at res {}",
                res.name()
            );
        }
    }
}

#[test]
fn ngspice_view_keeps_the_resistance_over_temperature() {
    let mut failed = Vec::new();
    for res in SPREADS {
        for ((t, ratio, _), check) in ratios(Some(View::Ngspice), res)
            .into_iter()
            .zip(ngspice_check(Some(View::Ngspice), res))
        {
            println!(
                "ngspice view, res {}: R({t})/R(27) {ratio:.6}, {:+.4} % off 1",
                res.name(),
                100.0 * (ratio - 1.0)
            );
            failed.extend(check.err());
        }
    }
    assert!(failed.is_empty(), "{failed:#?}");
}

#[test]
fn ngspice_view_keeps_the_kits_value_with_and_without_mult() {
    for temp in [REFERENCE, 85.0] {
        let kit = find(None, Spread::Typical, temp);
        let view = find(Some(View::Ngspice), Spread::Typical, temp);
        for (what, value) in [("mult=1", view.ohm), ("mult=2", view.mult_ohm)] {
            let change = value / kit.ohm - 1.0;
            println!(
                "tt {temp} C, {what}: view {value:.3} ohm, kit {:.3} ohm, {change:+.1e}",
                kit.ohm
            );
            assert!(
                change.abs() < 1e-6,
                "the ngspice view moved the strip by {change:e} with {what}"
            );
        }
        assert_eq!(
            kit.ohm, kit.mult_ohm,
            "the kit's device no longer ignores mult"
        );
    }
}

#[test]
fn each_ratio_check_fails_on_the_other_view() {
    for res in SPREADS {
        let card_on_ngspice = card_check(Some(View::Ngspice), res, 1.0);
        let ngspice_on_card = ngspice_check(Some(View::Card), res);
        println!(
            "res {}: card check on the ngspice view {:?}, ngspice check on the card view {:?}",
            res.name(),
            card_on_ngspice
                .iter()
                .map(|c| c.is_err())
                .collect::<Vec<_>>(),
            ngspice_on_card
                .iter()
                .map(|c| c.is_err())
                .collect::<Vec<_>>()
        );
        assert!(card_on_ngspice.iter().all(|c| c.is_err()));
        assert!(ngspice_on_card.iter().all(|c| c.is_err()));
    }
}

#[test]
fn noise_of_a_strip_is_4ktr_in_both_views() {
    let mut failed = Vec::new();
    for view in View::ALL {
        for temp in [REFERENCE, 85.0] {
            let run = find(Some(view), Spread::Typical, temp);
            let thermal = 4.0 * BOLTZMANN * run.kelvin() * run.ohm;
            println!(
                "{} view, tt {temp} C: {:.3} ohm, {:.4} nV/sqrt(Hz), 4kTR {:.4} nV/sqrt(Hz), {:+.4} % in power",
                view.name(),
                run.ohm,
                1e9 * run.psd.sqrt(),
                1e9 * thermal.sqrt(),
                100.0 * (run.psd / thermal - 1.0)
            );
            failed.extend(
                noise_check(&run)
                    .err()
                    .map(|e| format!("{} {temp}: {e}", view.name())),
            );
        }
    }
    assert!(failed.is_empty(), "{failed:#?}");
}

#[test]
fn noise_check_fails_on_the_kit_alone() {
    for temp in [REFERENCE, 85.0] {
        let run = find(None, Spread::Typical, temp);
        let check = noise_check(&run);
        println!(
            "kit alone, tt {temp} C: {:.4} nV/sqrt(Hz) on {:.1} ohm: {check:?}",
            1e9 * run.psd.sqrt(),
            run.ohm
        );
        assert!(
            check.is_err(),
            "the noise check passed the kit's body without noise"
        );
    }
}

#[test]
fn limits_hold_just_inside_and_fail_just_past() {
    for (what, limit) in [
        ("card ratio", CARD_LIMIT),
        ("ngspice ratio", NGSPICE_LIMIT),
        ("noise", NOISE_LIMIT),
    ] {
        for sign in [1.0, -1.0] {
            let inside = within(1.0 + sign * 0.98 * limit, 1.0, limit);
            let past = within(1.0 + sign * 1.02 * limit, 1.0, limit);
            println!("{what} {sign:+} side: inside {inside:?}, past {past:?}");
            assert!(inside.is_ok() && past.is_err(), "{what} limit {limit}");
        }
    }
    assert!(within(f64::NAN, 1.0, NOISE_LIMIT).is_err(), "NaN passed");
}

/// The kit's resistor file with one edit inside the device, written to a scratch folder
fn edited(dir: &Path, name: &str, edit: impl Fn(&str) -> String) -> PathBuf {
    let kit = Path::new(&std::env::var("PDK_ROOT").expect("PDK_ROOT")).join(body::RESISTORS);
    let text = std::fs::read_to_string(&kit).expect("the kit's resistor file");
    let changed = edit(&text);
    assert_ne!(changed, text, "the edit '{name}' changed nothing");
    let path = dir.join(format!("{name}.spice"));
    std::fs::write(&path, changed).unwrap();
    path
}

/// The text with the first line that starts with a prefix edited
fn on_line(text: &str, prefix: &str, edit: impl Fn(&str) -> String) -> String {
    let mut done = false;
    text.lines()
        .map(|l| {
            if !done && l.trim_start().starts_with(prefix) {
                done = true;
                edit(l)
            } else {
                l.to_string()
            }
        })
        .map(|l| l + "\n")
        .collect()
}

/// A line without one `key = value`, the value braced or a single word
fn without(line: &str, key: &str) -> String {
    let Some(start) = line.find(&format!("{key} =")) else {
        return line.to_string();
    };
    let rest = line[start..].split_once('=').unwrap().1.trim_start();
    let end = if rest.starts_with('{') {
        rest.find('}').unwrap() + 1
    } else {
        rest.find(' ').unwrap_or(rest.len())
    };
    let value_end = line.len() - rest.len() + end;
    format!("{}{}", &line[..start], &line[value_end..])
}

#[test]
fn a_model_file_without_a_piece_of_the_card_fails_and_names_the_file() {
    let dir = common::scratch("body_bad_cards");
    let wrappers = Path::new(&std::env::var("PDK_ROOT").expect("PDK_ROOT")).join(body::WRAPPERS);
    type Edit = Box<dyn Fn(&str) -> String>;
    let cases: Vec<(&str, &str, Edit)> = vec![
        (
            "no_body_tc1",
            ".model resbody of sky130_fd_pr__res_xhigh_po gives no tc1",
            Box::new(|t| on_line(t, ".model resbody", |l| without(l, "tc1"))),
        ),
        (
            "no_body_tc2",
            ".model resbody of sky130_fd_pr__res_xhigh_po gives no tc2",
            Box::new(|t| on_line(t, ".model resbody", |l| without(l, "tc2"))),
        ),
        (
            "no_body_tnom",
            ".model resbody of sky130_fd_pr__res_xhigh_po gives no tnom",
            Box::new(|t| on_line(t, ".model resbody", |l| without(l, "tnom"))),
        ),
        (
            "empty_body_tc1",
            "tc1 = is given no value",
            Box::new(|t| {
                on_line(t, ".model resbody", |l| {
                    l.replacen(
                        "tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}",
                        "tc1 =",
                        1,
                    )
                })
            }),
        ),
        (
            "no_head_tc1",
            ".model reshead of sky130_fd_pr__res_xhigh_po gives no tc1",
            Box::new(|t| on_line(t, ".model reshead", |l| without(l, "tc1"))),
        ),
        (
            "loose_body_word",
            ".model resbody of sky130_fd_pr__res_xhigh_po holds '-5e-7'",
            Box::new(|t| {
                on_line(t, ".model resbody", |l| {
                    l.replacen("{-1.47e-3-5e-7*", "-1.47e-3 -5e-7 *", 1)
                        .replacen("_rs}", "_rs", 1)
                })
            }),
        ),
        (
            "no_body_model",
            "has no .model resbody",
            Box::new(|t| on_line(t, ".model resbody", |_| "* dropped".into())),
        ),
        (
            "no_rbody0",
            "has no parameter rbody0",
            Box::new(|t| on_line(t, "+ rbody0", |_| "* dropped".into())),
        ),
        (
            "no_leff",
            "has no parameter leff",
            Box::new(|t| on_line(t, ".param  leff", |_| ".param".into())),
        ),
        (
            "no_weff",
            "has no parameter weff",
            Box::new(|t| on_line(t, "+ weff = {w-0.056+2*sw_polycd}", |_| "* dropped".into())),
        ),
        (
            "open_brace",
            "leaves a brace or quote open",
            Box::new(|t| on_line(t, "+ rbody0", |l| l.replacen('}', "", 1))),
        ),
        (
            "no_device",
            "there is no .subckt sky130_fd_pr__res_xhigh_po",
            Box::new(|t| {
                on_line(t, ".subckt  sky130_fd_pr__res_xhigh_po r0", |l| {
                    l.replace("xhigh_po", "xhigh_po_nokit")
                })
            }),
        ),
    ];
    for (name, why, edit) in &cases {
        let path = edited(&dir, name, edit);
        let read = body::read(&path, &wrappers);
        println!(
            "{name}: {:?}",
            read.as_ref().map(|_| "read").map_err(|e| e.to_string())
        );
        let error = read.expect_err("an edited card was read").to_string();
        assert!(
            error.contains(&path.display().to_string()) && error.contains(why),
            "{name}: '{error}' does not name the file and '{why}'"
        );
    }

    // A wrapper file without the res_xhigh_po wrappers, and a missing file
    let kit = Path::new(&std::env::var("PDK_ROOT").unwrap()).join(body::RESISTORS);
    let stripped = dir.join("no_wrappers.spice");
    let text = std::fs::read_to_string(&wrappers).unwrap();
    std::fs::write(
        &stripped,
        text.replace(
            "sky130_fd_pr__res_xhigh_po l=l",
            "sky130_fd_pr__res_nokit l=l",
        ),
    )
    .unwrap();
    for (path, why) in [
        (
            stripped,
            "there is no width wrapper of sky130_fd_pr__res_xhigh_po",
        ),
        (dir.join("missing.spice"), "No such file"),
    ] {
        let read = body::read(&kit, &path);
        println!(
            "{}: {:?}",
            path.display(),
            read.as_ref().map(|_| "read").map_err(|e| e.to_string())
        );
        let error = read.expect_err("a bad wrapper file was read").to_string();
        assert!(
            error.contains(&path.display().to_string()) && error.contains(why),
            "'{error}' does not name {} and '{why}'",
            path.display()
        );
    }
}

/// The kit's width wrappers, which a view placed ahead of the kit hides once each
fn wrappers(card: &Card) -> Vec<String> {
    card.wrappers.iter().map(|w| w.name.clone()).collect()
}

/// Strip length of the generated card view's check, whose heads make about 1 % of it
const GENERATED_LENGTH: f64 = 8.0;

/// Card view against the kit alone at the card's tnom, where the body's drift is nil
const TNOM_LIMIT: f64 = 0.001;

/// The body's tc1 as the kit writes it, offset + slope * rs: the two numbers and the name of rs
fn tc1_terms(expression: &str) -> (f64, f64, String) {
    let (numbers, rs) = expression
        .replace(' ', "")
        .split_once('*')
        .map(|(n, r)| (n.to_string(), r.to_string()))
        .unwrap_or_else(|| panic!("tc1 = {expression} is no offset and slope of a parameter"));
    let bytes = numbers.as_bytes();
    let split = (1..bytes.len())
        .rev()
        .find(|&i| matches!(bytes[i], b'+' | b'-') && !matches!(bytes[i - 1], b'e' | b'E'))
        .unwrap_or_else(|| panic!("tc1 = {expression} has no slope"));
    let number = |text: &str| -> f64 {
        text.parse()
            .unwrap_or_else(|_| panic!("tc1 = {expression}: '{text}' is no number"))
    };
    (number(&numbers[..split]), number(&numbers[split..]), rs)
}

/// One strip with the generated include, or the kit alone, at tt and one temperature: its
/// resistance and the kit's rs there
fn generated_run(dir: &Path, include: Option<&str>, rs: &str, temp: f64) -> Result<(f64, f64), String> {
    let corner = corner(Spread::Typical, temp);
    let mut deck = format!("* TERAC generated card view at {}\n", corner.name);
    deck += include.unwrap_or("");
    deck += "\n";
    deck += &sim::header(&corner).map_err(|e| e.to_string())?;
    deck += &format!(
        "xstrip strip 0 0 {STRIP} l={GENERATED_LENGTH}\nistrip 0 strip dc 1u\nvrs rs 0 {{{rs}}}\n\
         .control\nset numdgt=12\nop\nlet strip_ohm = v(strip) / 1u\nlet rs = v(rs)\n\
         print strip_ohm\nprint rs\n.endc\n.end\n"
    );
    let log = match include {
        Some(text) => sim::ngspice_over(dir, &deck, &sim::defined(text)),
        None => sim::ngspice(dir, &deck),
    }
    .map_err(|e| e.to_string())?;
    let figure = |name: &str| sim::figure(&log, name).map_err(|e| e.to_string());
    Ok((figure("strip_ohm")?, figure("rs")?))
}

/// The card view as the library generates it, on one strip at tt, against the card's body drift
/// worked out here from the kit's coefficients
#[test]
fn generated_card_view_follows_the_body_drift_about_tnom() {
    let card = card();
    let include = body::include(&card, View::Card);

    // Take the body's coefficients as the kit writes them
    let (offset, slope, rs_name) = tc1_terms(&card.body.tc1);
    let number = |what: &str, text: &str| -> f64 {
        text.trim()
            .parse()
            .unwrap_or_else(|_| panic!("body {what} = {text} is no number"))
    };
    let tc2 = number("tc2", &card.body.tc2);
    let tnom = number("tnom", &card.body.tnom);
    println!("kit body: tc1 = {offset:e} {slope:+e} * {rs_name}, tc2 = {tc2:e}, tnom = {tnom}");

    // Run the card view at -40, tnom and 85 C, and the kit alone at tnom, on their own threads
    let root = common::scratch("body_generated_card");
    let temperatures = [-40.0, tnom, 85.0];
    let (card_runs, kit) = std::thread::scope(|scope| {
        let runs: Vec<_> = temperatures
            .iter()
            .map(|&temp| {
                let dir = root.join(format!("card_{temp}"));
                let (include, rs_name) = (&include, &rs_name);
                scope.spawn(move || generated_run(&dir, Some(include), rs_name, temp))
            })
            .collect();
        let kit = generated_run(&root.join(format!("kit_{tnom}")), None, &rs_name, tnom);
        let runs: Vec<(f64, f64)> = runs
            .into_iter()
            .map(|r| r.join().expect("a run").unwrap_or_else(|e| panic!("card view: {e}")))
            .collect();
        (runs, kit.unwrap_or_else(|e| panic!("kit alone: {e}")))
    });
    let ((reference, rs), (kit_ohm, _)) = (card_runs[1], kit);
    let tc1 = offset + slope * rs;
    let drift = |temp: f64| 1.0 + tc1 * (temp - tnom) + tc2 * (temp - tnom).powi(2);
    println!("rs {rs} ohm/sq at tt, body tc1 {tc1:.4e} per K");

    // Hold the card view at tnom to the kit alone. A tnom moved by a few degrees scales every
    // temperature alike and leaves the ratios below within their limit, so only this sees it.
    let mut failed = Vec::new();
    let at_tnom = reference / kit_ohm;
    println!(
        "{tnom} C: card view {reference:.3} ohm, kit alone {kit_ohm:.3} ohm, {:+.4} %",
        100.0 * (at_tnom - 1.0)
    );
    failed.extend(
        within(at_tnom, drift(tnom), TNOM_LIMIT)
            .err()
            .map(|e| format!("R({tnom}) over the kit's: {e}")),
    );

    // Drift of the card view against the card's body
    for (&temp, &(ohm, _)) in temperatures.iter().zip(&card_runs).filter(|(t, _)| **t != tnom) {
        let ratio = ohm / reference;
        let expected = drift(temp) / drift(tnom);
        println!(
            "{temp} C: {ohm:.3} ohm, R({temp})/R({tnom}) {ratio:.6}, card {expected:.6}, {:+.4} %",
            100.0 * (ratio / expected - 1.0)
        );
        failed.extend(
            within(ratio, expected, CARD_LIMIT)
                .err()
                .map(|e| format!("R({temp})/R({tnom}): {e}")),
        );
    }
    assert!(failed.is_empty(), "{failed:#?}");
}
