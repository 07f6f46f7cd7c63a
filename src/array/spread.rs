//! Corner spread of the kit's resistor and MiM unit

use std::path::Path;

use crate::error::{Error, Result};
use crate::netlist::Subckt;
use crate::sim;
use crate::tech::ResWidth;
use crate::tech::corner::Corner;

pub use crate::tech::body::View;

/// One include per view that redefines the kit's res_xhigh_po width wrappers
#[derive(Debug, Clone)]
pub struct Includes {
    pub ngspice: String,
    pub card: String,
}

impl Includes {
    pub fn text(&self, view: View) -> &str {
        match view {
            View::Ngspice => &self.ngspice,
            View::Card => &self.card,
        }
    }
}

/// The elements whose spread a description needs
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Probe<'a> {
    /// A resistor strip: width and body length in um
    pub resistor: Option<(ResWidth, f64)>,
    /// A MiM unit: w and l in um
    pub capacitor: Option<(f64, f64)>,
    /// A trim gate: its subcircuit (ports a b on on_b sub vnw) and the common mode it works at
    pub gate: Option<(&'a Subckt, f64)>,
}

/// The elements' values at one corner in one view
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub corner: Corner,
    pub view: View,
    /// Resistance of the strip in ohm
    pub r: Option<f64>,
    /// Capacitance of the unit in farad
    pub c: Option<f64>,
    /// On-resistance of the gate in ohm, and of its nfet and its pfet each alone
    pub ron: Option<f64>,
    pub ron_n: Option<f64>,
    pub ron_p: Option<f64>,
}

// Test current of the strip, and frequency of the unit's admittance
const I_TEST: f64 = 1e-6;
const F_TEST: f64 = 125e3;

fn deck(probe: &Probe, corner: &Corner, include: &str) -> Result<String> {
    let mut deck = format!("TERAC spread at {} ({})\n", corner.name, corner.temp);
    deck += include;
    deck += "\n";
    deck += &sim::header(corner)?;
    if let Some((width, l)) = probe.resistor {
        deck += &format!(
            "xr r 0 0 {} l={l}\nir 0 r {I_TEST:e}\n",
            width.model()
        );
    }
    if let Some((w, l)) = probe.capacitor {
        deck += &format!(
            "xc c 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}\nvc c 0 dc 0 ac 1\n"
        );
    }
    if let Some((gate, cm)) = probe.gate {
        deck += &gate.to_spice();
        // Whole gate, then the nfet alone and the pfet alone
        deck += &format!(
            "xg ga gb gon 0 0 gon {0}\nvgon gon 0 {{vdd}}\nvga ga 0 {1}\nvgb gb 0 {2}\n\
             xgn na nb gon gon 0 gon {0}\nvna na 0 {1}\nvnb nb 0 {2}\n\
             xgp pa pb 0 0 0 gon {0}\nvpa pa 0 {1}\nvpb pb 0 {2}\n",
            gate.name,
            cm + 0.005,
            cm - 0.005
        );
    }
    deck += ".control\nop\n";
    if probe.gate.is_some() {
        for (figure, source) in [("ron_ohm", "vga"), ("ron_n_ohm", "vna"), ("ron_p_ohm", "vpa")] {
            deck += &format!("let {figure} = 0.01 / abs(i({source}))\necho \"{figure} = $&{figure}\"\n");
        }
    }
    if probe.resistor.is_some() {
        deck += &format!("let r = v(r) / {I_TEST:e}\necho \"r_ohm = $&r\"\n");
    }
    if probe.capacitor.is_some() {
        deck += &format!(
            "ac lin 1 {F_TEST:e} {F_TEST:e}\nlet c = mag(i(vc)) / (2 * pi * {F_TEST:e})\necho \"c_f = $&c\"\n"
        );
    }
    deck += ".endc\n.end\n";
    Ok(deck)
}

/// Simulate the elements at every corner in both views, each run in its own folder
pub fn measure(corners: &[Corner], probe: &Probe<'_>, includes: &Includes, run: &Path) -> Result<Vec<Measured>> {
    if corners.is_empty() {
        return Err(Error::Trim {
            why: "no corner to measure the spread at".into(),
        });
    }
    let jobs: Vec<(Corner, View)> = corners
        .iter()
        .flat_map(|c| View::ALL.map(|v| (c.clone(), v)))
        .collect();
    std::thread::scope(|scope| {
        let handles: Vec<_> = jobs
            .iter()
            .map(|(corner, view)| {
                scope.spawn(move || -> Result<Measured> {
                    let include = includes.text(*view);
                    let dir = run.join(format!("{}_{}", corner.name, view.name()));
                    let log = sim::ngspice_over(&dir, &deck(probe, corner, include)?, &sim::defined(include))?;
                    Ok(Measured {
                        corner: corner.clone(),
                        view: *view,
                        r: probe.resistor.map(|_| sim::figure(&log, "r_ohm")).transpose()?,
                        c: probe.capacitor.map(|_| sim::figure(&log, "c_f")).transpose()?,
                        ron: probe.gate.map(|_| sim::figure(&log, "ron_ohm")).transpose()?,
                        ron_n: probe.gate.map(|_| sim::figure(&log, "ron_n_ohm")).transpose()?,
                        ron_p: probe.gate.map(|_| sim::figure(&log, "ron_p_ohm")).transpose()?,
                    })
                })
            })
            .collect();
        handles
            .into_iter()
            .map(|h| {
                h.join().map_err(|_| Error::Bench {
                    why: "a spread run panicked".into(),
                })?
            })
            .collect()
    })
}
