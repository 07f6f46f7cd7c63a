//! Coupling and resistance coefficients of the kit's Magic extraction

use std::fs;
use std::path::PathBuf;

use crate::error::{Error, Result};

/// The kit's Magic tech file under PDK_ROOT
pub fn tech_file() -> Result<PathBuf> {
    Ok(super::pdk_root()?.join("sky130A/libs.tech/magic/sky130A.tech"))
}

/// Met4 over met3 as Magic extracts it: area coupling in aF/um2 and edge fringe in aF/um
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Coupling {
    pub area: f64,
    pub edge: f64,
}

/// Lines of a tech file's extract section that apply to the first style's default variant,
/// which Magic takes unless told otherwise
fn default_extract(text: &str, shown: &str) -> Result<Vec<String>> {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.iter().position(|l| l.trim() == "extract").ok_or_else(|| Error::Table {
        path: shown.into(),
        why: "no extract section".into(),
    })?;
    let end = lines[start..]
        .iter()
        .position(|l| l.trim() == "end")
        .map_or(lines.len(), |e| start + e);
    // Keep the lines that apply to the default variant: a variants line names the variants
    // that the lines after it apply to, with () for the default and * for all
    let mut default = Vec::new();
    let mut applies = true;
    for line in &lines[start..end] {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first() {
            Some(&"variants") => applies = line.contains("()") || words.get(1) == Some(&"*"),
            Some(&"style") => applies = true,
            _ if applies => default.push(line.to_string()),
            _ => {}
        }
    }
    Ok(default)
}

/// The one value of the default variant's lines that `matches` picks; refused when there is
/// none, two, or one that is not a positive number
fn one_value(default: &[String], shown: &str, what: &str, matches: impl Fn(&[&str]) -> Option<String>) -> Result<f64> {
    let mut found = default.iter().filter_map(|l| {
        let words: Vec<&str> = l.split_whitespace().collect();
        matches(&words).map(|v| v.parse::<f64>())
    });
    match (found.next(), found.next()) {
        (Some(Ok(v)), None) if v.is_finite() && v > 0.0 => Ok(v),
        (None, _) => Err(Error::Table {
            path: shown.into(),
            why: format!("no '{what}' line"),
        }),
        _ => Err(Error::Table {
            path: shown.into(),
            why: format!("'{what}' is given twice or is not a positive number"),
        }),
    }
}

/// Read the met4-to-met3 overlap and side-overlap coefficients from a tech file's text: those
/// of the first extraction style's default variant
pub fn met4_over_met3(text: &str, shown: &str) -> Result<Coupling> {
    let default = default_extract(text, shown)?;
    let value = |key: &str| -> Result<f64> {
        one_value(&default, shown, &format!("{key} allm4 metal4 allm3 metal3"), |w| match w {
            [k, "allm4", "metal4", "allm3", "metal3", v] if *k == key => Some(v.to_string()),
            _ => None,
        })
    };
    Ok(Coupling {
        area: value("defaultoverlap")?,
        edge: value("defaultsideoverlap")?,
    })
}

/// Sheet resistance of the wiring layers in ohm per square, and the resistance of one cut of
/// each contact in ohm, as Magic's extraction charges them
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Resistance {
    pub li1: f64,
    pub met1: f64,
    pub met2: f64,
    pub met3: f64,
    pub met4: f64,
    pub ndiff_contact: f64,
    pub pdiff_contact: f64,
    pub mcon: f64,
    pub via: f64,
    pub via2: f64,
    pub via3: f64,
}

/// Read the sheet and contact resistances from a tech file's text, those of the first
/// extraction style's default variant; the file gives them in milliohm
pub fn resistance(text: &str, shown: &str) -> Result<Resistance> {
    let default = default_extract(text, shown)?;
    let value = |keyword: &str, key: String| -> Result<f64> {
        one_value(&default, shown, &format!("{keyword} {key}"), |w| match w {
            [word, k, v] if *word == keyword && *k == key => Some(v.to_string()),
            _ => None,
        })
        .map(|v| v / 1000.0)
    };
    let sheet = |layer: &str, plane: &str| value("resist", format!("({layer})/{plane}"));
    let contact = |types: &str| value("contact", types.to_string());
    Ok(Resistance {
        li1: sheet("allli", "locali")?,
        met1: sheet("allm1", "metal1")?,
        met2: sheet("allm2", "metal2")?,
        met3: sheet("allm3", "metal3")?,
        met4: sheet("allm4", "metal4")?,
        ndiff_contact: contact("ndc,nsc")?,
        pdiff_contact: contact("pdc,psc")?,
        mcon: contact("mcon")?,
        via: contact("m2c")?,
        via2: contact("m3c")?,
        via3: contact("via3")?,
    })
}

/// Read the kit's tech file with one of the readers above
fn from_kit<T>(reader: fn(&str, &str) -> Result<T>) -> Result<T> {
    let path = tech_file()?;
    let shown = path.display().to_string();
    let text = fs::read_to_string(&path).map_err(|e| Error::Io {
        path: shown.clone(),
        source: e,
    })?;
    reader(&text, &shown)
}

/// The kit's sheet and contact resistances
pub fn kit_resistance() -> Result<Resistance> {
    from_kit(resistance)
}

/// The kit's met4-to-met3 coupling
pub fn kit_met4_over_met3() -> Result<Coupling> {
    from_kit(met4_over_met3)
}

/// What Magic's extraction charges at the heads of a res_xhigh_po strip, in ohm: from a port
/// label on a head's met1 pad to the body (`labelled`), and between the bodies of two strips
/// whose heads are joined by a met2 jumper of no length (`joint`)
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StripHeads {
    pub labelled: f64,
    pub joint: f64,
}

/// Magic's charges at the heads of each strip width. They were read from `signoff extract` of
/// the library's strip pairs (res_pair_0p35, _0p69, _2p85, _5p73 and res_ab_5k for 1.41 um),
/// the joint from the pair of one pitch less its jumper's met2. Magic charges a joint less than
/// two labelled heads, so the two are kept apart; the test `strip_heads_agree_with_a_fresh_extraction`
/// extracts the pairs again.
pub fn strip_heads(width: super::ResWidth) -> StripHeads {
    use super::ResWidth::*;
    let (labelled, joint) = match width {
        W0p35 => (16.571, 43.604),
        W0p69 => (21.574, 28.478),
        W1p41 => (10.574, 12.935),
        W2p85 => (5.236, 6.227),
        W5p73 => (2.605, 3.120),
    };
    StripHeads { labelled, joint }
}
