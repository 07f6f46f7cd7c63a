//! Input-referred noise budget at 10 kHz

use super::design::{Corner, NOISE_LIMIT, RCM_IN, RCM_OUT, RFB, RIN, Verdict};
use super::switches::{Switch, by_name};
use super::table::Tables;
use crate::error::Result;

pub const BOLTZMANN: f64 = 1.380649e-23;

/// Gain from the OTA's differential input to the block's input: one plus RIN over
/// each resistance at the virtual ground
pub fn noise_gain() -> f64 {
    1.0 + RIN / RCM_OUT + RIN / RFB + RIN / RCM_IN
}

/// Input-referred noise of RIN, RCMout, RFB and RCMin, both sides
pub fn resistor_floor(kelvin: f64, r_rel: f64) -> f64 {
    (8.0 * BOLTZMANN * kelvin * RIN * r_rel * noise_gain()).sqrt()
}

/// Each resistor's share of the floor, in the order RIN, RCMout, RFB, RCMin
pub fn resistor_shares(kelvin: f64, r_rel: f64) -> [(&'static str, f64); 4] {
    let unit = 8.0 * BOLTZMANN * kelvin * RIN * r_rel;
    [
        ("RIN", unit.sqrt()),
        ("RCMout", (unit * RIN / RCM_OUT).sqrt()),
        ("RFB", (unit * RIN / RFB).sqrt()),
        ("RCMin", (unit * RIN / RCM_IN).sqrt()),
    ]
}

/// Input-referred noise of the switches in the signal path, both sides
pub fn switch_noise(kelvin: f64, r_chin: f64, r_chfb: f64, r_chvg: f64, r_cha: f64) -> f64 {
    let gain = noise_gain();
    let resistance = r_chin + r_chfb * (RIN / RFB).powi(2) + (r_chvg + r_cha) * gain * gain;
    (8.0 * BOLTZMANN * kelvin * resistance).sqrt()
}

/// Sum of uncorrelated noise densities
pub fn total(parts: &[f64]) -> f64 {
    parts.iter().map(|p| p * p).sum::<f64>().sqrt()
}

pub fn verdict(total: f64) -> Verdict {
    Verdict::of(total <= NOISE_LIMIT)
}

/// The noise budget at one corner
#[derive(Debug, Clone, PartialEq)]
pub struct NoiseAt {
    pub corner: String,
    pub floor: f64,
    pub switches: f64,
    pub ota_input: f64,
    pub ota_referred: f64,
    pub total: f64,
    pub verdict: Verdict,
}

/// Noise of the signal-path switches at a corner, each at its common mode
pub fn switch_noise_at(switches: &[Switch], tables: &Tables, corner: &Corner) -> Result<f64> {
    let table = tables.ron(&corner.name);
    let ron = |name: &str| -> Result<f64> {
        let s = by_name(switches, name)?;
        s.ron(table, s.spec.cm)
    };
    Ok(switch_noise(
        corner.kelvin(),
        ron("CHIN")?,
        ron("CHFB")?,
        ron("CHVG")?,
        ron("CHA")?,
    ))
}

/// The noise budget at one corner, given the resistor setting and the OTA's own input noise
pub fn at_corner(
    r_rel: f64,
    ota_input: f64,
    switches: &[Switch],
    tables: &Tables,
    corner: &Corner,
) -> Result<NoiseAt> {
    let floor = resistor_floor(corner.kelvin(), r_rel);
    let sw = switch_noise_at(switches, tables, corner)?;
    let ota_referred = noise_gain() * ota_input;
    let sum = total(&[floor, sw, ota_referred]);
    Ok(NoiseAt {
        corner: corner.name.clone(),
        floor,
        switches: sw,
        ota_input,
        ota_referred,
        total: sum,
        verdict: verdict(sum),
    })
}
