//! Two-stage Miller OTA of int1

use std::f64::consts::PI;

use super::circuit::HalfCircuit;
use super::coverage::Coverage;
use super::design::{
    C_LOAD, C1, Corner, FINGER_W, Flavour, GBW_TARGET, GBW_TOLERANCE, GDS_GM_MAX,
    NOISE_TARGET_TT, PHASE_MARGIN_MIN, R_LOAD, RCM_IN, RCM_OUT, RFB, RIN, VG_LEVELS,
    VCM_IN, WINDOW_ABOVE_TAIL, WINDOW_BELOW_LOAD, WINDOW_MARGIN, Verdict, greatest, least,
};
use super::noise;
use super::switches::{Switch, by_name};
use super::table::{DrainPoint, Point, Tables};
use crate::error::{Error, Result};

// Currents
pub const I_FIRST: f64 = 200e-6;
/// Second-stage currents, both sides, in the order the sizing tries them
pub const I_SECOND: [f64; 3] = [120e-6, 180e-6, 240e-6];
/// The common-mode feedback as built
pub const I_CMFB: f64 = crate::blocks::cmfb::SUPPLY_CURRENT;

// Design points of the devices that the search does not size
pub const LOAD_L: f64 = 4.0;
pub const LOAD_GM_ID: f64 = 8.0;
pub const SINK_L: f64 = 1.0;
pub const SINK_GM_ID: f64 = 10.0;

/// Source-bulk voltage of the input pair, near its tail node
pub const INPUT_VSB: f64 = 0.4;

/// Largest input device that the search considers
pub const INPUT_W_MAX: f64 = 4000.0;

/// Flavours and most fingers of the second-stage search
pub const STAGE2_FLAVOURS: [Flavour; 2] = [Flavour::Pfet, Flavour::PfetLvt];
pub const STAGE2_FINGERS_MAX: u32 = 400;

// Miller capacitor units: side range and step in µm, and the drawn value's tolerance
pub const CC_UNIT_MIN: f64 = 20.0;
pub const CC_UNIT_MAX: f64 = 25.0;
pub const CC_UNIT_STEP: f64 = 0.05;
pub const CC_TOLERANCE: f64 = 0.005;

// Range and steps of the Rz search, against the value that puts the zero on the output pole
pub const RZ_LOW: f64 = 0.5;
pub const RZ_HIGH: f64 = 4.0;
pub const RZ_STEPS: usize = 24;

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

    /// gds/gm and drain capacitance per µm at a corner, at this device's current density and
    /// a drain-source voltage
    pub fn drain(&self, tables: &Tables, corner: &str, vds: f64) -> Result<DrainPoint> {
        tables
            .drain(self.flavour, corner)
            .at(self.l, self.vsb, self.id / self.w(), vds)
            .map_err(|e| Error::Sizing {
                why: format!("{} at {corner}: {e}", self.role),
            })
    }

    pub fn gds_gm(&self, tables: &Tables, corner: &str, vds: f64) -> Result<f64> {
        Ok(self.drain(tables, corner, vds)?.gds_gm)
    }

    /// Drain capacitance at a corner and drain-source voltage
    pub fn c_drain(&self, tables: &Tables, corner: &str, vds: f64) -> Result<f64> {
        Ok(self.drain(tables, corner, vds)?.cdd_w * self.w())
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
    /// Miller capacitor per side as drawn, from whole MiM units
    pub cc: f64,
    pub cc_array: CcArray,
    pub rz: f64,
    /// Rz that puts the zero of the Miller branch on the output pole at tt
    pub rz_pole: f64,
    /// Noise allowed at the OTA's differential input at tt
    pub noise_target: f64,
    /// Input pair sizes that met the noise target and the headroom
    pub candidates: usize,
    /// Window of the first-stage output at every corner
    pub windows: Vec<Window>,
}

/// The Miller capacitors of both sides in one common-centroid MiM array with a dummy ring
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CcArray {
    /// Side of the square unit in µm
    pub unit: f64,
    pub units_per_side: usize,
    pub columns: usize,
    pub rows: usize,
    /// Capacitance of one unit at tt
    pub unit_c: f64,
}

impl CcArray {
    /// Units of the array with its dummy ring
    pub fn total(&self) -> usize {
        (self.columns + 2) * (self.rows + 2)
    }

    pub fn cc(&self) -> f64 {
        self.unit_c * self.units_per_side as f64
    }
}

/// The Miller capacitor array of fewest units with its ring whose units per side come within
/// the tolerance of a capacitance, over the unit sides of the range
pub fn cc_array(cc: f64) -> Option<CcArray> {
    let steps = ((CC_UNIT_MAX - CC_UNIT_MIN) / CC_UNIT_STEP).round() as usize;
    let mut found: Vec<(CcArray, f64)> = Vec::new();
    for k in 0..=steps {
        let unit = CC_UNIT_MIN + CC_UNIT_STEP * k as f64;
        let unit_c = crate::tech::cap_mim_m3_1_typical_ff(unit, unit) * 1e-15;
        let units_per_side = (cc / unit_c).round() as usize;
        if units_per_side == 0 {
            continue;
        }
        let error = (unit_c * units_per_side as f64 / cc - 1.0).abs();
        let Some((columns, rows)) = crate::array::grid(2 * units_per_side) else {
            continue;
        };
        if error <= CC_TOLERANCE {
            let array = CcArray {
                unit,
                units_per_side,
                columns,
                rows,
                unit_c,
            };
            found.push((array, error));
        }
    }
    let fewest = least(&found, |f| f.0.total() as f64)?.0.total();
    let close: Vec<(CcArray, f64)> = found
        .into_iter()
        .filter(|f| f.0.total() == fewest)
        .collect();
    least(&close, |f| f.1).map(|f| f.0)
}

/// Range of the first-stage output at one corner
#[derive(Debug, Clone, PartialEq)]
pub struct Window {
    pub corner: String,
    /// Tail node with the virtual ground at its highest level
    pub tail_node: f64,
    pub low: f64,
    pub high: f64,
}

impl Window {
    /// Distance of a level inside the window, negative outside
    pub fn inside(&self, level: f64) -> f64 {
        (level - self.low).min(self.high - level)
    }
}

/// The window at a corner from the input pair's gate-source voltage and the load's saturation voltage
pub fn window(
    tables: &Tables,
    corner: &Corner,
    input: &Transistor,
    load: &Transistor,
) -> Result<Window> {
    let vgs = input.point(tables, &corner.name)?.vgs;
    let vdsat = load.point(tables, &corner.name)?.vdsat;
    let tail_node = VG_LEVELS[VG_LEVELS.len() - 1] - vgs;
    Ok(Window {
        corner: corner.name.clone(),
        tail_node,
        low: tail_node + WINDOW_ABOVE_TAIL,
        high: corner.vdd - vdsat - WINDOW_BELOW_LOAD,
    })
}

/// The first-stage output at a corner, one second-stage source-gate voltage below avdd
pub fn first_stage_output(tables: &Tables, corner: &Corner, stage2: &Transistor) -> Result<f64> {
    Ok(corner.vdd - stage2.point(tables, &corner.name)?.vgs)
}

/// For each flavour and length, the second stage of most fingers whose first-stage output
/// stays the search's margin inside the window at every corner
pub fn second_stages(
    tables: &Tables,
    corners: &[Corner],
    windows: &[Window],
    i_second: f64,
) -> Vec<Transistor> {
    let mut found = Vec::new();
    for flavour in STAGE2_FLAVOURS {
        for l in tables.gmid(flavour, "tt").lengths(0.0) {
            let fits = |fingers: u32| {
                let device = Transistor {
                    role: "second stage",
                    flavour,
                    l,
                    fingers,
                    id: i_second / 2.0,
                    vsb: 0.0,
                };
                let held = corners.iter().zip(windows).all(|(c, w)| {
                    first_stage_output(tables, c, &device)
                        .is_ok_and(|d1| w.inside(d1) >= WINDOW_MARGIN)
                });
                held.then_some(device)
            };
            if let Some(device) = (1..=STAGE2_FINGERS_MAX).rev().find_map(fits) {
                found.push(device);
            }
        }
    }
    found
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

/// gds/gm of one device at its operating point, the greatest over the virtual-ground levels
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceRoom {
    pub role: &'static str,
    pub vds: f64,
    pub gds_gm: f64,
}

/// Headroom at one corner: the first-stage output against its window, and every device's gds/gm
#[derive(Debug, Clone, PartialEq)]
pub struct Headroom {
    pub window: Window,
    pub d1: f64,
    pub devices: Vec<DeviceRoom>,
}

impl Headroom {
    /// The device of greatest gds/gm
    pub fn worst(&self) -> &DeviceRoom {
        greatest(&self.devices, |d| d.gds_gm).unwrap()
    }

    pub fn verdict(&self) -> Verdict {
        let gds: Vec<(&'static str, f64)> =
            self.devices.iter().map(|d| (d.role, d.gds_gm)).collect();
        Verdict::of(
            level_verdict(self.d1, &self.window) == Verdict::Met
                && headroom_verdict(&gds) == Verdict::Met,
        )
    }
}

/// Every device's gds/gm must stay at or below the limit
pub fn headroom_verdict(gds_gm: &[(&'static str, f64)]) -> Verdict {
    Verdict::of(!gds_gm.is_empty() && gds_gm.iter().all(|m| m.1 <= GDS_GM_MAX))
}

/// The first-stage output must lie inside its window
pub fn level_verdict(d1: f64, window: &Window) -> Verdict {
    Verdict::of(window.low <= d1 && d1 <= window.high)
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

/// Headroom of the OTA at one corner, each device at its drain-source voltage, the tail
/// and the input pair at the virtual-ground level that leaves them least
pub fn headroom(
    tables: &Tables,
    corner: &Corner,
    devices: [&Transistor; 5],
    window: &Window,
) -> Result<Headroom> {
    let [input, load, tail, stage2, sink] = devices;
    let name = corner.name.as_str();
    let vgs = input.point(tables, name)?.vgs;
    let d1 = first_stage_output(tables, corner, stage2)?;
    let out = corner.vdd / 2.0;
    let worst = |device: &Transistor, drains: &[f64]| -> Result<DeviceRoom> {
        let mut rooms = Vec::new();
        for &vds in drains {
            rooms.push(DeviceRoom {
                role: device.role,
                vds,
                gds_gm: device.gds_gm(tables, name, vds)?,
            });
        }
        Ok(greatest(&rooms, |r| r.gds_gm).unwrap().clone())
    };
    let tails: Vec<f64> = VG_LEVELS.iter().map(|vg| vg - vgs).collect();
    let pair: Vec<f64> = tails.iter().map(|t| d1 - t).collect();
    Ok(Headroom {
        window: window.clone(),
        d1,
        devices: vec![
            worst(tail, &tails)?,
            worst(input, &pair)?,
            worst(load, &[corner.vdd - d1])?,
            worst(stage2, &[corner.vdd - out])?,
            worst(sink, &[out])?,
        ],
    })
}

/// Noise allowed at the OTA's differential input at tt, after the resistors and switches
pub fn noise_target(floor: f64, switches: f64) -> Option<f64> {
    let left = NOISE_TARGET_TT.powi(2) - floor.powi(2) - switches.powi(2);
    (left > 0.0).then(|| left.sqrt() / noise::noise_gain())
}

/// Size the OTA at tt, given the switches' noise at tt: one OTA for each second stage whose
/// first-stage output stays in its window and whose devices keep their headroom at every corner
pub fn size_ota(
    tables: &Tables,
    corners: &[Corner],
    switch_noise: f64,
    i_second: f64,
) -> Result<Vec<Ota>> {
    let tt = corners.iter().find(|c| c.name == "tt").unwrap();
    let half = I_FIRST / 2.0;
    let load = Transistor::at_gm_id(
        "first-stage load",
        Flavour::Pfet,
        LOAD_L,
        LOAD_GM_ID,
        half,
        tables,
    )?;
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
    let load_tt = load.point(tables, "tt")?;

    // Input pair candidates: the narrowest device at each length that meets the noise
    let table = tables.gmid(Flavour::Nfet, "tt");
    let mut candidates = Vec::new();
    let mut stages = Vec::new();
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

        // Keep it with the second stages that hold the window and the headroom at every corner
        let Ok(windows) = corners
            .iter()
            .map(|c| window(tables, c, &device, &load))
            .collect::<Result<Vec<Window>>>()
        else {
            continue;
        };
        let held: Vec<Transistor> = second_stages(tables, corners, &windows, i_second)
            .into_iter()
            .filter(|stage2| {
                corners.iter().zip(&windows).all(|(c, w)| {
                    headroom(tables, c, [&device, &load, &tail, stage2, &sink], w)
                        .is_ok_and(|h| h.verdict() == Verdict::Met)
                })
            })
            .collect();
        if !held.is_empty() {
            candidates.push(PairCandidate {
                c_in: q.cgg_w * device.w(),
                area: device.w() * l,
                noise: vn,
                device,
            });
            stages.push((windows, held));
        }
    }
    let best = best_pair(&candidates).ok_or_else(|| Error::Sizing {
        why: format!(
            "no input pair up to {INPUT_W_MAX} um meets {:.2} nV/rtHz at tt with a second stage that holds its window and headroom at every corner",
            noise_target * 1e9,
        ),
    })?;
    let at = candidates.iter().position(|c| c == best).unwrap();
    let input = best.device.clone();
    let (windows, held) = stages.swap_remove(at);

    // Miller capacitor for the bandwidth from whole units, and the nulling resistor on the output pole
    let input_tt = input.point(tables, "tt")?;
    let gm1 = input_tt.gm_id * input.id;
    let wanted = gm1 / (2.0 * PI * GBW_TARGET);
    let cc_array = cc_array(wanted).ok_or_else(|| Error::Sizing {
        why: format!(
            "no MiM unit of {CC_UNIT_MIN} um to {CC_UNIT_MAX} um gives {:.3} pF within {:.1} %",
            wanted * 1e12,
            CC_TOLERANCE * 100.0
        ),
    })?;
    let cc = cc_array.cc();
    let c_in = input_tt.cgg_w * input.w();
    let mut otas = Vec::new();
    for stage2 in held {
        let stage2_tt = stage2.point(tables, "tt")?;
        let gm2 = stage2_tt.gm_id * stage2.id;
        let c_out = output_capacitance(tables, tt, &stage2, &sink)? + series(C1, c_in);
        let rz = (1.0 + c_out / cc) / gm2;
        otas.push(Ota {
            input: input.clone(),
            load: load.clone(),
            tail: tail.clone(),
            stage2,
            sink: sink.clone(),
            cc,
            cc_array,
            rz,
            rz_pole: rz,
            noise_target,
            candidates: candidates.len(),
            windows: windows.clone(),
        });
    }
    Ok(otas)
}

fn series(a: f64, b: f64) -> f64 {
    a * b / (a + b)
}

/// Load of the output at a corner: the bench load and the drains of the second stage and its sink
fn output_capacitance(
    tables: &Tables,
    corner: &Corner,
    stage2: &Transistor,
    sink: &Transistor,
) -> Result<f64> {
    let out = corner.vdd / 2.0;
    Ok(C_LOAD
        + stage2.c_drain(tables, &corner.name, corner.vdd - out)?
        + sink.c_drain(tables, &corner.name, out)?)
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
    /// The loop at this corner with C1 at its drawn value
    pub loop_circuit: HalfCircuit,
    /// Crossover and phase margin at each code that the trim search picks at this corner
    pub margins: Vec<(usize, Option<(f64, f64)>)>,
    /// The least of those margins, none when any code has none
    pub phase_margin: Option<(f64, f64)>,
    /// Effective time constant over RIN*C1 at this corner, at the nominal C1
    pub tau_overhead: Option<f64>,
    pub integrator_gain: f64,
    pub r_rel: f64,
    pub c_rel: f64,
}

/// Evaluate the sized OTA and its loop at one corner, with the switches at this corner's
/// levels, Cc at its MiM corner and C1 at each code that the trim search picks here
pub fn evaluate(
    ota: &Ota,
    switches: &[Switch],
    tables: &Tables,
    corner: &Corner,
    coverage: &Coverage,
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
    let window = ota
        .windows
        .iter()
        .find(|w| w.corner == corner.name)
        .ok_or_else(|| Error::Sizing {
            why: format!("the OTA has no first-stage window at {name}"),
        })?;
    let room = headroom(
        tables,
        corner,
        [&ota.input, &ota.load, &ota.tail, &ota.stage2, &ota.sink],
        window,
    )?;
    let ron = |name: &str, level: f64| -> Result<f64> {
        by_name(switches, name)?.ron(tables.ron(&corner.name), level)
    };
    let at_cm = |name: &str| -> Result<f64> { ron(name, by_name(switches, name)?.spec.cm) };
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
        r_chb: ron("CHB", room.d1)?,
        c_in,
        gm1,
        r1,
        c_d1: ota.input.c_drain(tables, name, room.d1 - (VCM_IN - input.vgs))?
            + ota.load.c_drain(tables, name, corner.vdd - room.d1)?,
        c_m1: stage2.cgg_w * ota.stage2.w(),
        cc: ota.cc * c_rel,
        rz: ota.rz,
        gm2,
        r2,
        c_out: output_capacitance(tables, corner, &ota.stage2, &ota.sink)?,
        r_load: R_LOAD,
    };
    let tau = circuit.tau();
    let tau_overhead = tau.map(|(t, _)| t / (circuit.rin * circuit.c1));

    // Take the phase margin at every C1 that the trim search picks at this corner
    let codes = coverage.codes(name);
    if codes.is_empty() {
        return Err(Error::Sizing {
            why: format!("{} picks no code at {name}", coverage.path),
        });
    }
    let margins: Vec<(usize, Option<(f64, f64)>)> = codes
        .iter()
        .map(|&code| {
            let mut trimmed = circuit;
            trimmed.c1 = circuit.c1 * coverage.levels[code];
            (code, trimmed.phase_margin())
        })
        .collect();
    let phase_margin = if margins.iter().all(|m| m.1.is_some()) {
        least(&margins, |m| m.1.unwrap().1).and_then(|m| m.1)
    } else {
        None
    };
    Ok(AtCorner {
        corner: corner.name.clone(),
        gm1,
        gm2,
        gbw: gm1 / (2.0 * PI * circuit.cc),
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
        margins,
        phase_margin,
        tau_overhead,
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
