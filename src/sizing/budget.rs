//! Sizing of the whole block and its budgets

use super::design::{
    Corner, IAVDD_LIMIT, PHASE_MARGIN_TARGET, TRIM_LEVELS, TRIM_TOLERANCE, Verdict, greatest, least,
};
use super::noise;
use super::ota::{self, I_CMFB, Ota};
use super::switches;
use super::table::Tables;
use crate::error::Result;

// Supply current outside the OTA
pub const I_CM_REGULATOR: f64 = 50e-6;
pub const I_BIAS: f64 = 30e-6;
pub const I_CLOCK: f64 = 5e-6;

/// AVDD current by part, the OTA's from its sized devices
pub fn current_parts(ota: &Ota) -> Vec<(&'static str, f64)> {
    vec![
        ("OTA first stage", ota.tail.id),
        ("OTA second stage", 2.0 * ota.stage2.id),
        ("OTA CMFB", I_CMFB),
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
    pub ota: Ota,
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
                noise.push(noise::at_corner(
                    here.r_rel,
                    here.first_stage_noise,
                    &switches,
                    tables,
                    corner,
                )?);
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

/// Block time-constant factor of a corner: R*C spread times the block's own overhead
pub fn block_factors(sizing: &Sizing) -> Vec<(String, f64)> {
    sizing
        .at
        .iter()
        .filter_map(|a| {
            a.tau_overhead
                .map(|o| (a.corner.clone(), a.r_rel * a.c_rel * o))
        })
        .collect()
}

/// Range of block factors that the four trim levels bring within the tolerance
pub fn trim_window() -> (f64, f64) {
    let low = (1.0 - TRIM_TOLERANCE) / TRIM_LEVELS[3];
    let high = (1.0 + TRIM_TOLERANCE) / TRIM_LEVELS[0];
    (low, high)
}

/// Every corner's block factor must lie within the trim window, and no corner may lack one
pub fn window_verdict(factors: &[(String, f64)], corners: usize) -> Verdict {
    let (low, high) = trim_window();
    let least_factor = least(factors, |f| f.1);
    let greatest_factor = greatest(factors, |f| f.1);
    Verdict::of(
        corners > 0
            && factors.len() == corners
            && least_factor.is_some_and(|f| f.1 >= low)
            && greatest_factor.is_some_and(|f| f.1 <= high),
    )
}
