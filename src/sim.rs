//! ngspice runs on the kit's models

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::error::{Error, Result};
use crate::tech::corner::{Corner, Spread};

fn bench_error(why: impl Into<String>) -> Error {
    Error::Bench { why: why.into() }
}

/// The kit's combined model folder under PDK_ROOT
pub fn kit_combined() -> Result<PathBuf> {
    let dir = crate::tech::pdk_root()?.join("sky130A/libs.tech/combined");
    if !dir.is_dir() {
        return Err(bench_error(format!(
            "the kit's model folder {} is missing",
            dir.display()
        )));
    }
    Ok(dir)
}

/// The kit's combined model library
pub fn kit_models() -> Result<PathBuf> {
    let lib = kit_combined()?.join("sky130.lib.spice");
    if !lib.is_file() {
        return Err(bench_error(format!(
            "kit model library {} is missing",
            lib.display()
        )));
    }
    Ok(lib)
}

/// Model includes of a corner in the order that the sign-off loads them, with the
/// corner's own resistor and capacitor parameter files, its temperature and vdd
pub fn header(corner: &Corner) -> Result<String> {
    let kit = kit_combined()?;
    let process = corner.process.as_str();
    if !["tt", "ss", "ff", "sf", "fs"].contains(&process) {
        return Err(bench_error(format!(
            "corner {}: process '{process}' is not one of tt, ss, ff, sf, fs",
            corner.name
        )));
    }
    let parameters = |s: Spread| match s {
        Spread::Low => "low",
        Spread::Typical => "nom",
        Spread::High => "high",
    };
    let files = [
        format!("continuous/parameters_fet_{process}.spice"),
        format!("continuous/parameters_res_{}.spice", parameters(corner.res)),
        format!("continuous/parameters_cap_{}.spice", parameters(corner.cap)),
        "continuous/models_global.spice".into(),
        "continuous/models_fet.spice".into(),
        "continuous/models_bjt.spice".into(),
        "continuous/models_diodes.spice".into(),
        "continuous/models_resistors.spice".into(),
        "continuous/models_capacitors.spice".into(),
        format!("corners/{process}.spice"),
        format!("corners/{process}/specialized_cells.spice"),
        format!(
            "rescap/res_{}__cap_{}.spice",
            corner.res.name(),
            corner.cap.name()
        ),
        format!(
            "rescap/res_{}__cap_{}__lin.spice",
            corner.res.name(),
            corner.cap.name()
        ),
    ];
    let mut text = format!(
        "* models at {}: {}, {} V, {} C, res {}, cap {}\n",
        corner.name,
        process,
        corner.vdd,
        corner.temp,
        corner.res.name(),
        corner.cap.name()
    );
    for switch in [
        "MC_MM_SWITCH=0",
        "MC_PR_SWITCH=0",
        "corner_factor=1",
        "process_mc_factor=1",
        "mismatch_factor=1",
    ] {
        text += &format!(".param {switch}\n");
    }
    for f in files {
        let path = kit.join(&f);
        if !path.is_file() {
            return Err(bench_error(format!(
                "the kit's model file {} is missing",
                path.display()
            )));
        }
        text += &format!(".include {}\n", path.display());
    }
    text += &format!(".temp {}\n.param vdd={}\n", corner.temp, corner.vdd);
    Ok(text)
}

/// Run one deck in batch mode in its own folder, on one thread, and return its output.
/// A failed run, an error line, an unknown model or a subcircuit that ngspice ignores
/// because another include defined it first is an error.
pub fn ngspice(dir: &Path, deck: &str) -> Result<String> {
    ngspice_over(dir, deck, &[])
}

/// Run a deck whose own include defines the subcircuits `over` ahead of the kit: ngspice
/// then ignores the kit's definition of each once, and anything more is an error
pub fn ngspice_over(dir: &Path, deck: &str, over: &[String]) -> Result<String> {
    let io = |e: std::io::Error| Error::Io {
        path: dir.display().to_string(),
        source: e,
    };
    let _ = fs::remove_dir_all(dir);
    fs::create_dir_all(dir).map_err(io)?;
    fs::write(dir.join("run.sp"), deck).map_err(io)?;
    fs::write(
        dir.join(".spiceinit"),
        "set ngbehavior=hsa\nset num_threads=1\n",
    )
    .map_err(io)?;
    let out = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| bench_error(format!("ngspice could not be started: {e}")))?;
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&out.stdout),
        String::from_utf8_lossy(&out.stderr)
    );
    fs::write(dir.join("run.log"), &text).map_err(io)?;
    if !out.status.success() {
        return Err(bench_error(format!(
            "ngspice failed in {}; see run.log there",
            dir.display()
        )));
    }
    if let Some(line) = text
        .lines()
        .find(|l| l.contains("Error") || l.contains("could not find a valid modelname"))
    {
        return Err(bench_error(format!(
            "ngspice in {}: {}",
            dir.display(),
            line.trim()
        )));
    }

    // Allow each subcircuit of the deck's own include to hide the kit's once
    let mut seen: Vec<String> = Vec::new();
    for line in text.lines() {
        let Some(rest) = line.split("redefinition of .subckt").nth(1) else {
            continue;
        };
        let name = rest
            .trim()
            .trim_end_matches(", ignored")
            .trim()
            .to_lowercase();
        let allowed = over.iter().any(|o| o.to_lowercase() == name);
        if !allowed || seen.contains(&name) {
            return Err(bench_error(format!(
                "ngspice in {}: subcircuit {name} is defined again and ngspice ignores the later \
                 definition ({})",
                dir.display(),
                line.trim()
            )));
        }
        seen.push(name);
    }
    Ok(text)
}

/// Names of the subcircuits that an include defines
pub fn defined(include: &str) -> Vec<String> {
    include
        .lines()
        .filter_map(|l| {
            let mut words = l.split_whitespace();
            (words.next()?.eq_ignore_ascii_case(".subckt")).then(|| words.next())?
        })
        .map(str::to_string)
        .collect()
}

/// Every value printed as `name = number`, in order; an unparsed value is an error
pub fn figures(log: &str, name: &str) -> Result<Vec<f64>> {
    let prefix = format!("{name} = ");
    log.lines()
        .filter_map(|l| l.trim().strip_prefix(&prefix))
        .map(|v| {
            v.trim()
                .parse::<f64>()
                .ok()
                .filter(|x| x.is_finite())
                .ok_or_else(|| bench_error(format!("unparsed figure line: {name} = {v}")))
        })
        .collect()
}

/// The one value printed under a name
pub fn figure(log: &str, name: &str) -> Result<f64> {
    let values = figures(log, name)?;
    match values.as_slice() {
        [v] => Ok(*v),
        [] => Err(bench_error(format!("the bench printed no {name}"))),
        _ => Err(bench_error(format!(
            "the bench printed {name} {} times",
            values.len()
        ))),
    }
}
