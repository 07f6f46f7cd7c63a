//! OTA and switch sizing of int1

pub mod bench;
pub mod circuit;
pub mod noise;
pub mod ota;
pub mod report;
pub mod switches;
pub mod table;

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};
use table::{GmIdTable, MismatchTable, RonTable, SpreadTable};

// Component values of int1, per side
pub const RIN: f64 = 20e3;
pub const RFB: f64 = 160e3;
pub const RCM_OUT: f64 = 25e3;
pub const RCM_IN: f64 = 500e3;
pub const C1: f64 = 20e-12;

// Bench load of each output
pub const C_LOAD: f64 = 1e-12;
pub const R_LOAD: f64 = 40e3;

// Common modes
pub const VCM_IN: f64 = 1.1;
pub const VCM_INPUT: f64 = 0.9;

// Limits of the specification
pub const NOISE_LIMIT: f64 = 40e-9;
pub const IAVDD_LIMIT: f64 = 600e-6;

// Budgets of the design
pub const GBW_TARGET: f64 = 20e6;
pub const PHASE_MARGIN_MIN: f64 = 60.0;
pub const PHASE_MARGIN_TARGET: f64 = 62.0;
pub const HEADROOM_MIN: f64 = 0.05;
pub const NOISE_TARGET_TT: f64 = 39e-9;
pub const TRIM_LEVELS: [f64; 4] = [0.77, 0.91, 1.05, 1.19];
pub const TRIM_TOLERANCE: f64 = 0.12;

/// The four device flavours that the tables cover
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Flavour {
    Nfet,
    Pfet,
    NfetLvt,
    PfetLvt,
}

impl Flavour {
    pub const ALL: [Flavour; 4] = [
        Flavour::Nfet,
        Flavour::Pfet,
        Flavour::NfetLvt,
        Flavour::PfetLvt,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Flavour::Nfet => "nfet_01v8",
            Flavour::Pfet => "pfet_01v8",
            Flavour::NfetLvt => "nfet_01v8_lvt",
            Flavour::PfetLvt => "pfet_01v8_lvt",
        }
    }

    pub fn model(self) -> String {
        format!("sky130_fd_pr__{}", self.name())
    }
}

/// Resistor or capacitor setting of a corner
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Spread {
    Low,
    #[serde(alias = "typical")]
    Typical,
    High,
}

impl Spread {
    pub fn name(self) -> &'static str {
        match self {
            Spread::Low => "low",
            Spread::Typical => "typical",
            Spread::High => "high",
        }
    }
}

/// One corner of the specification
#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    #[serde(default = "typical")]
    pub res: Spread,
    #[serde(default = "typical")]
    pub cap: Spread,
}

fn typical() -> Spread {
    Spread::Typical
}

impl Corner {
    pub fn kelvin(&self) -> f64 {
        self.temp + 273.15
    }
}

#[derive(Deserialize)]
struct Limits {
    corner: Vec<Corner>,
}

/// Read the corners of a limits file
pub fn read_corners(path: &Path) -> Result<Vec<Corner>> {
    let shown = path.display().to_string();
    let text = fs::read_to_string(path).map_err(|e| Error::Io {
        path: shown.clone(),
        source: e,
    })?;
    let limits: Limits = toml::from_str(&text).map_err(|e| Error::Description {
        path: shown.clone(),
        why: e.to_string(),
    })?;
    if !limits.corner.iter().any(|c| c.name == "tt")
        || !limits.corner.iter().any(|c| c.name == "ss_cold")
    {
        return Err(Error::Description {
            path: shown,
            why: "the sizing needs the corners tt and ss_cold".into(),
        });
    }
    Ok(limits.corner)
}

/// Every table that the sizing reads
#[derive(Debug, Clone)]
pub struct Tables {
    pub gmid: BTreeMap<(Flavour, String), GmIdTable>,
    pub ron: BTreeMap<String, RonTable>,
    pub mismatch: MismatchTable,
    pub spread: SpreadTable,
}

impl Tables {
    /// Read the tables of every flavour at every corner from one folder
    pub fn read(dir: &Path, corners: &[Corner]) -> Result<Tables> {
        let mut gmid = BTreeMap::new();
        let mut ron = BTreeMap::new();
        for corner in corners {
            for flavour in Flavour::ALL {
                let path = dir.join(format!("{}_{}.tsv", flavour.name(), corner.name));
                let table = GmIdTable::read(&path, flavour.name(), &corner.name)?;
                check_corner(&table.path, table.vdd, table.temp, corner)?;
                gmid.insert((flavour, corner.name.clone()), table);
            }
            let path = dir.join(format!("ron_{}.tsv", corner.name));
            let table = RonTable::read(&path, &corner.name)?;
            check_corner(&table.path, table.vdd, table.temp, corner)?;
            ron.insert(corner.name.clone(), table);
        }
        Ok(Tables {
            gmid,
            ron,
            mismatch: MismatchTable::read(&dir.join("ron_mismatch.tsv"))?,
            spread: SpreadTable::read(&dir.join("rc_spread.tsv"))?,
        })
    }

    pub fn gmid(&self, flavour: Flavour, corner: &str) -> &GmIdTable {
        &self.gmid[&(flavour, corner.to_string())]
    }

    pub fn ron(&self, corner: &str) -> &RonTable {
        &self.ron[corner]
    }

    /// Relative R and C of a corner
    pub fn factors(&self, corner: &Corner) -> (f64, f64) {
        let (r, _) = self.spread.factors(corner.res.name());
        let (_, c) = self.spread.factors(corner.cap.name());
        (r, c)
    }
}

fn check_corner(path: &str, vdd: f64, temp: f64, corner: &Corner) -> Result<()> {
    if (vdd - corner.vdd).abs() > 1e-6 || (temp - corner.temp).abs() > 1e-6 {
        return Err(Error::Table {
            path: path.to_string(),
            why: format!(
                "was swept at {vdd} V and {temp} C, but corner {} is {} V and {} C",
                corner.name, corner.vdd, corner.temp
            ),
        });
    }
    Ok(())
}

/// Budget verdict of one figure
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Verdict {
    Met,
    Unmet,
}

impl Verdict {
    pub fn of(met: bool) -> Verdict {
        if met { Verdict::Met } else { Verdict::Unmet }
    }

    pub fn word(self) -> &'static str {
        match self {
            Verdict::Met => "met",
            Verdict::Unmet => "not met",
        }
    }
}

/// The item with the greatest key; the first one wins a tie
pub fn greatest<T, F: Fn(&T) -> f64>(items: &[T], key: F) -> Option<&T> {
    items
        .iter()
        .fold(None, |best: Option<&T>, item| match best {
            Some(b) if key(b) >= key(item) => Some(b),
            _ => Some(item),
        })
}

/// The item with the least key; the first one wins a tie
pub fn least<T, F: Fn(&T) -> f64>(items: &[T], key: F) -> Option<&T> {
    items
        .iter()
        .fold(None, |best: Option<&T>, item| match best {
            Some(b) if key(b) <= key(item) => Some(b),
            _ => Some(item),
        })
}

// Supply current outside the OTA
pub const I_CM_REGULATOR: f64 = 50e-6;
pub const I_BIAS: f64 = 30e-6;
pub const I_CLOCK: f64 = 5e-6;

/// AVDD current by part, the OTA's from its sized devices
pub fn current_parts(ota: &ota::Ota) -> Vec<(&'static str, f64)> {
    vec![
        ("OTA first stage", ota.tail.id),
        ("OTA second stage", 2.0 * ota.stage2.id),
        ("OTA CMFB", ota::I_CMFB),
        (
            "CM regulator, including the current it delivers",
            I_CM_REGULATOR,
        ),
        ("bias and references, the 10 µA bias input included", I_BIAS),
        ("clock generator", I_CLOCK),
    ]
}

pub fn current_verdict(total: f64) -> Verdict {
    Verdict::of(total <= IAVDD_LIMIT)
}

/// The whole sizing: the OTA, the switches and the budgets at every corner
#[derive(Debug, Clone)]
pub struct Sizing {
    pub corners: Vec<Corner>,
    pub ota: ota::Ota,
    pub switches: Vec<switches::Switch>,
    pub at: Vec<ota::AtCorner>,
    pub noise: Vec<noise::NoiseAt>,
    /// Each step of the loop sizing
    pub loop_attempts: Vec<LoopAttempt>,
}

/// Size the OTA and the switches and evaluate every budget
///
/// For each second-stage current from the least, the sizing scales the CHA and CHB
/// targets down until the loop reaches its phase-margin target at every corner; a
/// smaller CHA also lowers the noise at the OTA input and lets the input pair shrink.
pub fn size(tables: &Tables, corners: &[Corner]) -> Result<Sizing> {
    let tt = corners.iter().find(|c| c.name == "tt").unwrap();
    let ss_cold = corners.iter().find(|c| c.name == "ss_cold").unwrap();
    let mut attempts: Vec<LoopAttempt> = Vec::new();
    let mut last: Option<Sizing> = None;
    let mut error = None;
    for i_second in ota::I_SECOND {
        let mut scale = 1.0;
        for _ in 0..LOOP_STEPS {
            let stage2 = ota::second_stage(tables, i_second)?;
            let d1 = ss_cold.vdd - stage2.point(tables, &ss_cold.name)?.vgs;
            let mut switches = Vec::new();
            for spec in switches::specs(d1, scale) {
                switches.push(switches::size_switch(&spec, tables, ss_cold, tt)?);
            }
            let sw_tt = noise::switch_noise_at(&switches, tables, tt)?;

            // Go on when no input pair meets the noise that these switches leave
            let ota = match ota::size_ota(tables, tt, ss_cold, sw_tt, i_second) {
                Ok(ota) => ota,
                Err(e) => {
                    attempts.push(LoopAttempt {
                        i_second,
                        scale,
                        phase_margin: None,
                    });
                    error = Some(e);
                    scale *= LOOP_STEP;
                    continue;
                }
            };
            let mut at = Vec::new();
            let mut noise = Vec::new();
            for corner in corners {
                let here = ota::evaluate(&ota, &switches, tables, corner)?;
                noise.push(noise::at_corner(&here, &switches, tables, corner)?);
                at.push(here);
            }
            let least_margin = at
                .iter()
                .map(|a| a.phase_margin.map(|p| p.1).unwrap_or(f64::NEG_INFINITY))
                .fold(f64::INFINITY, f64::min);
            attempts.push(LoopAttempt {
                i_second,
                scale,
                phase_margin: Some(least_margin),
            });
            let sizing = Sizing {
                corners: corners.to_vec(),
                ota,
                switches,
                at,
                noise,
                loop_attempts: attempts.clone(),
            };
            if least_margin >= PHASE_MARGIN_TARGET {
                return Ok(sizing);
            }
            last = Some(sizing);
            scale *= LOOP_STEP;
        }
    }

    // Keep the last sizing that was complete, with its phase margin unmet
    match last {
        Some(mut sizing) => {
            sizing.loop_attempts = attempts;
            Ok(sizing)
        }
        None => Err(error.unwrap()),
    }
}

/// One step of the loop sizing, with the least phase margin over the corners
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LoopAttempt {
    pub i_second: f64,
    pub scale: f64,
    pub phase_margin: Option<f64>,
}

/// Steps and step factor of the CHA and CHB targets
pub const LOOP_STEPS: usize = 8;
pub const LOOP_STEP: f64 = 0.8;

/// Corners at which the switch bench runs
pub const SWITCH_CHECK_CORNERS: [&str; 3] = ["ss_cold", "sf_hot", "tt"];

/// Where `terac size` reads and writes
#[derive(Debug, Clone)]
pub struct Paths {
    pub root: std::path::PathBuf,
    pub tables: std::path::PathBuf,
    pub limits: std::path::PathBuf,
    pub out: std::path::PathBuf,
    pub doc: std::path::PathBuf,
    pub run: std::path::PathBuf,
}

/// Size, write the netlists, run the second simulations and write the report and sizes
pub fn run(paths: &Paths) -> Result<(Sizing, report::Checks)> {
    let corners = read_corners(&paths.limits)?;
    let tables = Tables::read(&paths.tables, &corners)?;
    let sizing = size(&tables, &corners)?;
    let write = |path: std::path::PathBuf, text: String| -> Result<()> {
        if let Some(parent) = path.parent() {
            fs::create_dir_all(parent).map_err(|e| Error::Io {
                path: parent.display().to_string(),
                source: e,
            })?;
        }
        fs::write(&path, text).map_err(|e| Error::Io {
            path: path.display().to_string(),
            source: e,
        })
    };
    let ota_path = paths.root.join(&paths.out).join("ota.spice");
    let switch_path = paths.root.join(&paths.out).join("switches.spice");
    write(ota_path.clone(), report::ota_netlist(&sizing.ota))?;
    write(
        switch_path.clone(),
        report::switch_netlist(&sizing.switches),
    )?;

    // Second simulations, each ngspice run on its own thread
    let tt = corners.iter().find(|c| c.name == "tt").unwrap();
    let ss_cold = corners.iter().find(|c| c.name == "ss_cold").unwrap();
    let run = paths.root.join(&paths.run);
    let mut switch_corners = Vec::new();
    for name in SWITCH_CHECK_CORNERS {
        switch_corners.push(corners.iter().find(|c| c.name == name).ok_or_else(|| {
            Error::Sizing {
                why: format!("the switch bench needs corner {name}"),
            }
        })?);
    }
    let checks = std::thread::scope(|scope| -> Result<report::Checks> {
        let ota = scope.spawn(|| {
            bench::ota_check(
                &paths.root,
                &ota_path,
                &run.join("ota"),
                &sizing.ota,
                &tables,
                tt,
            )
        });
        let floor = scope.spawn(|| bench::floor_check(&paths.root, &run.join("floor"), tt));
        let headroom = scope.spawn(|| {
            bench::headroom_check(
                &paths.root,
                &ota_path,
                &run.join("headroom"),
                &sizing.ota,
                &tables,
                ss_cold,
            )
        });
        let sigma = scope.spawn(|| {
            bench::sigma_check(&run.join("mismatch"), &switch_path, &sizing.switches, tt)
        });
        let switch_runs: Vec<_> = switch_corners
            .iter()
            .map(|corner| {
                let (switch_path, run, sizing, tables) = (&switch_path, &run, &sizing, &tables);
                scope.spawn(move || {
                    bench::switch_check(
                        &paths.root,
                        switch_path,
                        &run.join(format!("switches_{}", corner.name)),
                        &sizing.switches,
                        tables,
                        corner,
                    )
                })
            })
            .collect();
        let mut switches = Vec::new();
        for (corner, handle) in switch_corners.iter().zip(switch_runs) {
            switches.push((
                corner.name.clone(),
                handle.join().expect("switch bench thread")?,
            ));
        }
        let mut ota = ota.join().expect("OTA bench thread")?;
        ota.extend(headroom.join().expect("headroom bench thread")?);
        Ok(report::Checks {
            ota,
            switches,
            sigma: sigma.join().expect("Monte Carlo thread")?,
            floor: Some(floor.join().expect("floor bench thread")?),
        })
    })?;

    write(paths.out.join("sizes.toml"), report::sizes_toml(&sizing))?;
    write(
        paths.doc.clone(),
        report::markdown(&sizing, &tables, &checks),
    )?;
    Ok((sizing, checks))
}
