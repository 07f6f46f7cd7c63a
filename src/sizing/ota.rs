//! Two-stage Miller OTA of int1

use std::f64::consts::PI;

use super::circuit::HalfCircuit;
use super::design::{
    C_LOAD, C1, Corner, FINGER_W, Flavour, GBW_TARGET, GBW_TOLERANCE, HEADROOM_MIN,
    NOISE_TARGET_TT, PHASE_MARGIN_MIN, R_LOAD, RCM_IN, RCM_OUT, RFB, RIN, TRIM_LEVELS, VCM_IN,
    Verdict, least,
};
use super::noise;
use super::switches::{Switch, by_name};
use super::table::{Point, Tables};
use crate::error::{Error, Result};

// Currents
pub const I_FIRST: f64 = 200e-6;
/// Second-stage currents, both sides, in the order the sizing tries them
pub const I_SECOND: [f64; 3] = [120e-6, 180e-6, 240e-6];
pub const I_CMFB: f64 = 20e-6;

// Design points of the devices that the search does not size
pub const LOAD_L: f64 = 4.0;
pub const LOAD_GM_ID: f64 = 8.0;
pub const STAGE2_L: f64 = 0.5;
pub const STAGE2_GM_ID: f64 = 17.0;
pub const SINK_L: f64 = 1.0;
pub const SINK_GM_ID: f64 = 10.0;

/// Source-bulk voltage of the input pair, near its tail node
pub const INPUT_VSB: f64 = 0.4;

/// Largest input device that the search considers
pub const INPUT_W_MAX: f64 = 4000.0;

/// Drain capacitance taken as a fraction of gate capacitance, where no table gives it
pub const DRAIN_FRACTION: f64 = 0.25;

/// One transistor of the OTA: a number of equal fingers at a drain current
#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub role: &'static str,
    pub flavour: Flavour,
    pub l: f64,
    pub fingers: u32,
    pub id: f64,
    pub vsb: f64,
}

impl Transistor {
    pub fn w(&self) -> f64 {
        self.fingers as f64 * FINGER_W
    }

    /// Operating point at a corner, at this device's current density
    pub fn point(&self, tables: &Tables, corner: &str) -> Result<Point> {
        let table = tables.gmid(self.flavour, corner);
        let curve = table.curve(self.l, self.vsb)?;
        curve
            .at_id_w(self.id / self.w())
            .ok_or_else(|| Error::Sizing {
                why: format!(
                    "{}: current density {:.3e} A/um is outside the table {}",
                    self.role,
                    self.id / self.w(),
                    table.path
                ),
            })
    }

    /// Size a device for a gm/ID at tt
    fn at_gm_id(
        role: &'static str,
        flavour: Flavour,
        l: f64,
        gm_id: f64,
        id: f64,
        tables: &Tables,
    ) -> Result<Transistor> {
        let table = tables.gmid(flavour, "tt");
        let point = table
            .curve(l, 0.0)?
            .at_gm_id(gm_id)
            .ok_or_else(|| Error::Sizing {
                why: format!("{role}: gm/ID {gm_id} is not reached in {}", table.path),
            })?;
        let fingers = ((id / point.id_w) / FINGER_W).round().max(1.0) as u32;
        Ok(Transistor {
            role,
            flavour,
            l,
            fingers,
            id,
            vsb: 0.0,
        })
    }
}

/// The sized OTA
#[derive(Debug, Clone)]
pub struct Ota {
    pub input: Transistor,
    pub load: Transistor,
    pub tail: Transistor,
    pub stage2: Transistor,
    pub sink: Transistor,
    pub cc: f64,
    pub rz: f64,
    /// Noise allowed at the OTA's differential input at tt
    pub noise_target: f64,
    /// Input pair sizes that met the noise target and the headroom
    pub candidates: usize,
}

/// One candidate input pair with the figures that choose among them
#[derive(Debug, Clone, PartialEq)]
pub struct PairCandidate {
    pub device: Transistor,
    pub noise: f64,
    pub c_in: f64,
    pub area: f64,
}

/// The candidate of least input capacitance, then of least area
pub fn best_pair(candidates: &[PairCandidate]) -> Option<&PairCandidate> {
    let c_min = least(candidates, |c| c.c_in)?.c_in;
    let close: Vec<PairCandidate> = candidates
        .iter()
        .filter(|c| c.c_in <= c_min * 1.0001)
        .cloned()
        .collect();
    let area = least(&close, |c| c.area)?.area;
    candidates
        .iter()
        .find(|c| c.c_in <= c_min * 1.0001 && c.area == area)
}

/// Differential input noise of the first stage: the pair and its load
pub fn first_stage_noise(
    input: &Point,
    input_w: f64,
    load: &Point,
    load_w: f64,
    load_over_input_gm: f64,
) -> f64 {
    let vn_in = input.vn10k_w / input_w.sqrt();
    let vn_load = load.vn10k_w / load_w.sqrt() * load_over_input_gm;
    (2.0 * vn_in * vn_in + 2.0 * vn_load * vn_load).sqrt()
}

/// Headroom margins at one corner: drain-source voltage less saturation voltage
#[derive(Debug, Clone, PartialEq)]
pub struct Headroom {
    pub tail_node: f64,
    pub d1: f64,
    pub margins: Vec<(&'static str, f64)>,
}

impl Headroom {
    pub fn least(&self) -> (&'static str, f64) {
        *least(&self.margins, |m| m.1).unwrap()
    }

    pub fn verdict(&self) -> Verdict {
        headroom_verdict(&self.margins)
    }
}

/// Every margin must reach the least headroom
pub fn headroom_verdict(margins: &[(&'static str, f64)]) -> Verdict {
    Verdict::of(!margins.is_empty() && margins.iter().all(|m| m.1 >= HEADROOM_MIN))
}

/// The OTA's GBW at tt must lie within its tolerance of the target
pub fn gbw_verdict(gbw: f64) -> Verdict {
    Verdict::of((gbw / GBW_TARGET - 1.0).abs() < GBW_TOLERANCE)
}

/// Every corner must have a phase margin, and the least must reach the minimum
pub fn phase_margin_verdict(margins: &[Option<f64>]) -> Verdict {
    Verdict::of(
        !margins.is_empty()
            && margins
                .iter()
                .all(|m| m.is_some_and(|p| p >= PHASE_MARGIN_MIN)),
    )
}

fn headroom(
    vdd: f64,
    input: &Point,
    tail: &Point,
    load: &Point,
    stage2: &Point,
    sink: &Point,
) -> Headroom {
    let tail_node = VCM_IN - input.vgs;
    let d1 = vdd - stage2.vgs;
    let out = vdd / 2.0;
    Headroom {
        tail_node,
        d1,
        margins: vec![
            ("tail", tail_node - tail.vdsat),
            ("input pair", d1 - tail_node - input.vdsat),
            ("first-stage load", stage2.vgs - load.vdsat),
            ("second stage", out - stage2.vdsat),
            ("second-stage sink", out - sink.vdsat),
        ],
    }
}

/// The second-stage device, which sets the first-stage output common mode
pub fn second_stage(tables: &Tables, i_second: f64) -> Result<Transistor> {
    Transistor::at_gm_id(
        "second stage",
        Flavour::Pfet,
        STAGE2_L,
        STAGE2_GM_ID,
        i_second / 2.0,
        tables,
    )
}

/// Noise allowed at the OTA's differential input at tt, after the resistors and switches
pub fn noise_target(floor: f64, switches: f64) -> Option<f64> {
    let left = NOISE_TARGET_TT.powi(2) - floor.powi(2) - switches.powi(2);
    (left > 0.0).then(|| left.sqrt() / noise::noise_gain())
}

/// Size the OTA at tt, with its headroom held at ss_cold, given the switches' noise at tt
pub fn size_ota(
    tables: &Tables,
    tt: &Corner,
    ss_cold: &Corner,
    switch_noise: f64,
    i_second: f64,
) -> Result<Ota> {
    let half = I_FIRST / 2.0;
    let load = Transistor::at_gm_id(
        "first-stage load",
        Flavour::Pfet,
        LOAD_L,
        LOAD_GM_ID,
        half,
        tables,
    )?;
    let stage2 = second_stage(tables, i_second)?;
    let mut sink = Transistor::at_gm_id(
        "second-stage sink",
        Flavour::Nfet,
        SINK_L,
        SINK_GM_ID,
        i_second / 2.0,
        tables,
    )?;

    // Give the tail the sinks' current density, so that one bias line serves both
    let ratio = I_FIRST / sink.id;
    while ((sink.fingers as f64 * ratio) - (sink.fingers as f64 * ratio).round()).abs() > 1e-6 {
        sink.fingers += 1;
    }
    let tail = Transistor {
        role: "tail",
        flavour: Flavour::Nfet,
        l: SINK_L,
        fingers: (sink.fingers as f64 * ratio).round() as u32,
        id: I_FIRST,
        vsb: 0.0,
    };

    // Noise left for the OTA at tt
    let (r_tt, _) = tables.factors(tt);
    let floor = noise::resistor_floor(tt.kelvin(), r_tt);
    let noise_target = noise_target(floor, switch_noise).ok_or_else(|| Error::Sizing {
        why: format!(
            "the resistor floor of {:.1} nV/rtHz and the switches' {:.1} nV/rtHz at tt leave nothing for the OTA",
            floor * 1e9,
            switch_noise * 1e9
        ),
    })?;

    // Fixed devices at tt and ss_cold
    let load_tt = load.point(tables, "tt")?;
    let tail_ss = tail.point(tables, &ss_cold.name)?;
    let load_ss = load.point(tables, &ss_cold.name)?;
    let stage2_ss = stage2.point(tables, &ss_cold.name)?;
    let sink_ss = sink.point(tables, &ss_cold.name)?;

    // Input pair candidates: the narrowest device at each length that meets the noise
    let table = tables.gmid(Flavour::Nfet, "tt");
    let mut candidates = Vec::new();
    for l in table.lengths(INPUT_VSB) {
        let most = (INPUT_W_MAX / FINGER_W) as u32;
        let found = (1..=most).find_map(|fingers| {
            let device = Transistor {
                role: "input pair",
                flavour: Flavour::Nfet,
                l,
                fingers,
                id: half,
                vsb: INPUT_VSB,
            };
            let q = device.point(tables, "tt").ok()?;
            let gm_ratio = (load_tt.gm_id * load.id) / (q.gm_id * device.id);
            let vn = first_stage_noise(&q, device.w(), &load_tt, load.w(), gm_ratio);
            (vn <= noise_target).then_some((device, q, vn))
        });
        let Some((device, q, vn)) = found else {
            continue;
        };

        // Keep it only when its headroom holds at ss_cold
        let Ok(q_ss) = device.point(tables, &ss_cold.name) else {
            continue;
        };
        let room = headroom(ss_cold.vdd, &q_ss, &tail_ss, &load_ss, &stage2_ss, &sink_ss);
        if room.verdict() == Verdict::Met {
            candidates.push(PairCandidate {
                c_in: q.cgg_w * device.w(),
                area: device.w() * l,
                noise: vn,
                device,
            });
        }
    }
    let best = best_pair(&candidates).ok_or_else(|| Error::Sizing {
        why: format!(
            "no input pair up to {INPUT_W_MAX} um meets {:.2} nV/rtHz at tt with its headroom at {}",
            noise_target * 1e9,
            ss_cold.name
        ),
    })?;
    let input = best.device.clone();

    // Miller capacitor for the bandwidth, and the nulling resistor on the output pole
    let input_tt = input.point(tables, "tt")?;
    let stage2_tt = stage2.point(tables, "tt")?;
    let gm1 = input_tt.gm_id * input.id;
    let gm2 = stage2_tt.gm_id * stage2.id;
    let cc = gm1 / (2.0 * PI * GBW_TARGET);
    let c_in = input_tt.cgg_w * input.w();
    let c_out = output_capacitance(tables, "tt", &stage2, &sink)? + series(C1, c_in);
    let rz = (1.0 + c_out / cc) / gm2;
    Ok(Ota {
        input,
        load,
        tail,
        stage2,
        sink,
        cc,
        rz,
        noise_target,
        candidates: candidates.len(),
    })
}

fn series(a: f64, b: f64) -> f64 {
    a * b / (a + b)
}

fn output_capacitance(
    tables: &Tables,
    corner: &str,
    stage2: &Transistor,
    sink: &Transistor,
) -> Result<f64> {
    let p2 = stage2.point(tables, corner)?;
    let p6 = sink.point(tables, corner)?;
    Ok(C_LOAD + DRAIN_FRACTION * (p2.cgg_w * stage2.w() + p6.cgg_w * sink.w()))
}

/// The OTA and the loop at one corner
#[derive(Debug, Clone)]
pub struct AtCorner {
    pub corner: String,
    pub input: Point,
    pub load: Point,
    pub tail: Point,
    pub stage2: Point,
    pub sink: Point,
    pub gm1: f64,
    pub gm2: f64,
    pub gbw: f64,
    pub c_in: f64,
    pub dc_gain_db: f64,
    pub first_stage_noise: f64,
    pub headroom: Headroom,
    pub loop_circuit: HalfCircuit,
    /// Crossover and phase margin at the trim code of this corner
    pub phase_margin: Option<(f64, f64)>,
    /// Effective time constant over RIN*C1 at this corner, at the nominal C1
    pub tau_overhead: Option<f64>,
    /// Trim code that brings this corner's time constant nearest to nominal
    pub trim_code: Option<usize>,
    pub integrator_gain: f64,
    pub r_rel: f64,
    pub c_rel: f64,
}

/// Evaluate the sized OTA and its loop at one corner
pub fn evaluate(
    ota: &Ota,
    switches: &[Switch],
    tables: &Tables,
    corner: &Corner,
) -> Result<AtCorner> {
    let name = corner.name.as_str();
    let input = ota.input.point(tables, name)?;
    let load = ota.load.point(tables, name)?;
    let tail = ota.tail.point(tables, name)?;
    let stage2 = ota.stage2.point(tables, name)?;
    let sink = ota.sink.point(tables, name)?;
    let gm1 = input.gm_id * ota.input.id;
    let gm_load = load.gm_id * ota.load.id;
    let gm2 = stage2.gm_id * ota.stage2.id;
    let gm_sink = sink.gm_id * ota.sink.id;
    let r1 = 1.0 / (gm1 / input.gmro + gm_load / load.gmro);
    let r2 = 1.0 / (gm2 / stage2.gmro + gm_sink / sink.gmro);
    let c_in = input.cgg_w * ota.input.w();
    let (r_rel, c_rel) = tables.factors(corner);
    let room = headroom(corner.vdd, &input, &tail, &load, &stage2, &sink);
    let ron = |name: &str, cm: f64| -> Result<f64> {
        by_name(switches, name)?.ron(tables.ron(&corner.name), cm)
    };
    let at_cm = |name: &str| -> Result<f64> { ron(name, by_name(switches, name)?.spec.cm) };
    let chb_cm = room.d1;
    let circuit = HalfCircuit {
        rin: RIN * r_rel,
        rfb: RFB * r_rel,
        rcm_out: RCM_OUT * r_rel,
        rcm_in: RCM_IN * r_rel,
        c1: C1 * c_rel,
        r_chin: at_cm("CHIN")?,
        r_chfb: at_cm("CHFB")?,
        r_chvg: at_cm("CHVG")?,
        r_cha: at_cm("CHA")?,
        r_chb: ron("CHB", chb_cm)?,
        c_in,
        gm1,
        r1,
        c_d1: DRAIN_FRACTION * (c_in + load.cgg_w * ota.load.w()),
        c_m1: stage2.cgg_w * ota.stage2.w(),
        cc: ota.cc,
        rz: ota.rz,
        gm2,
        r2,
        c_out: output_capacitance(tables, name, &ota.stage2, &ota.sink)?,
        r_load: R_LOAD,
    };
    let tau = circuit.tau();
    let tau_overhead = tau.map(|(t, _)| t / (circuit.rin * circuit.c1));

    // Take the phase margin at the C1 that the trim search picks at this corner
    let trim_code = tau_overhead.map(|o| trim_code(r_rel * c_rel * o));
    let mut trimmed = circuit;
    if let Some(code) = trim_code {
        trimmed.c1 = circuit.c1 * TRIM_LEVELS[code];
    }
    Ok(AtCorner {
        corner: corner.name.clone(),
        gm1,
        gm2,
        gbw: gm1 / (2.0 * PI * ota.cc),
        c_in,
        dc_gain_db: 20.0 * (gm1 * r1 * gm2 * r2).log10(),
        first_stage_noise: first_stage_noise(
            &input,
            ota.input.w(),
            &load,
            ota.load.w(),
            gm_load / gm1,
        ),
        headroom: room,
        phase_margin: trimmed.phase_margin(),
        tau_overhead,
        trim_code,
        integrator_gain: circuit.dc_gain(),
        loop_circuit: circuit,
        input,
        load,
        tail,
        stage2,
        sink,
        r_rel,
        c_rel,
    })
}

/// The trim code whose level brings a time-constant factor nearest to one
pub fn trim_code(factor: f64) -> usize {
    let errors: Vec<(usize, f64)> = TRIM_LEVELS
        .iter()
        .enumerate()
        .map(|(k, level)| (k, (factor * level - 1.0).abs()))
        .collect();
    least(&errors, |e| e.1).unwrap().0
}
