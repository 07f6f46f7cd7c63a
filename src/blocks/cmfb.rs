//! Common-mode feedback of the OTA

use super::Block;
use super::parts::{self, STRIP_UNIT_LENGTH, STRIP_WIDTH};
use crate::error::Result;
use crate::library::Sizes;
use crate::primitives::Built;
use crate::tech::mos::Flavour;

/// Ports of the common-mode feedback, in order
pub const PORTS: [&str; 6] = ["avdd", "avss", "outp", "outn", "vcmfb", "ibias"];

/// Load-gate diode current over the current of one side of the sensing pair
pub const MIRROR: usize = 8;

/// Current of one side of the sensing pair, in amperes
pub const SIDE_CURRENT: f64 = 5e-6;

/// Supply current at the balance point, in amperes: the two tails, the pfet mirror's output,
/// the load-gate diode, and the reference divider (avdd over 1 Mohm, about 2 uA)
pub const SUPPLY_CURRENT: f64 = (3 + MIRROR) as f64 * SIDE_CURRENT + 2e-6;

/// The common-mode feedback: the outputs' mean against avdd/2, driving the load gates
pub fn cmfb(sizes: &Sizes, divider: &Built) -> Result<Block> {
    let mut b = Block::new("cmfb", &PORTS);

    // Sensing, reference and degeneration strips: 200 kohm of degeneration holds the loop's
    // crossover near 1 MHz, below the pole at vcmfb
    let strips = parts::strips(
        "cmfb_res",
        STRIP_WIDTH,
        STRIP_UNIT_LENGTH,
        &[("p", 'P', 4), ("n", 'N', 4), ("d", 'D', 4)],
        "PNDDNPPNDDNP",
    )?;
    b.place_cell(
        "res",
        &strips,
        &["outp", "vocm", "outn", "vocm", "ct1", "ct2", "avss"],
    )?;
    b.place_cell(
        "ref",
        divider,
        &["avdd", "vref", "vref", "avss", "avss", "avdd"],
    )?;

    // Degenerated sensing pair on two tails
    let tail = super::tail_cell()?;
    b.place_cell("tail1", &tail, &["ct1", "ibias", "avss", "avss"])?;
    b.place_cell("tail2", &tail, &["ct2", "ibias", "avss", "avss"])?;
    let pair = super::sense_pair()?;
    b.place_cell(
        "pair",
        &pair,
        &["pc1", "vocm", "pc2", "vref", "ct1", "ct2", "avss"],
    )?;

    // Mirrors from the sensing side to the load-gate diode. The pfet mirror is a wide
    // low-threshold device, so that its diode sits about 0.8 V below avdd at ss_cold and leaves
    // the sensing device's drain well above its source; the nfet mirror is 2 um long, so that
    // its output at vcmfb (0.28 V to 0.81 V at balance over the corners) follows its diode
    let top = parts::pair("cmfb_pmirror", Flavour::PfetLvt, 5.0, 2.0, 4, true)?;
    b.place_cell(
        "pmirror",
        &top,
        &["pc1", "pc1", "nc", "pc1", "avdd", "avdd"],
    )?;
    let other = parts::transistor("cmfb_pdiode", Flavour::PfetLvt, 5.0, 2.0, 4)?;
    b.place_cell("pdiode", &other, &["pc2", "pc2", "avdd", "avdd"])?;
    let ndiode = parts::transistor("cmfb_ndiode", Flavour::NfetLvt, 5.0, 2.0, 1)?;
    b.place_cell("ndiode", &ndiode, &["nc", "nc", "avss", "avss"])?;
    let nmirror = parts::transistor("cmfb_nmirror", Flavour::NfetLvt, 5.0, 2.0, MIRROR)?;
    b.place_cell("nmirror", &nmirror, &["vcmfb", "nc", "avss", "avss"])?;

    // Load-gate diode, of the load's own finger, at the load's current density
    let (size, load_fingers) = sizes.ota_device("load")?;
    let diode_current = MIRROR as f64 * SIDE_CURRENT;
    let fingers = (load_fingers as f64 * diode_current / sizes.ota_current("load")?)
        .round()
        .max(1.0) as usize;
    let diode = parts::transistor_of("cmfb_load_diode", size, fingers)?;
    b.place_cell("diode", &diode, &["vcmfb", "vcmfb", "avdd", "avdd"])?;
    Ok(b)
}
