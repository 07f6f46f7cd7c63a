//! OTA and switch sizing of int1

pub mod bench;
pub mod budget;
pub mod circuit;
pub mod design;
pub mod noise;
pub mod ota;
pub mod overhead;
pub mod report;
pub mod switches;
pub mod table;

use std::fs;

pub use budget::{LoopAttempt, Sizing, current_parts, current_verdict, size};
pub use design::*;
pub use table::Tables;

use crate::error::{Error, Result};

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

/// Size, write the netlists, run the second simulations and write the report, sizes and overhead
pub fn run(paths: &Paths) -> Result<(Sizing, report::Checks)> {
    let corners = read_corners(&paths.limits)?;
    let tables = Tables::read(&paths.tables, &corners)?;
    let sizing = size(&tables, &corners)?;

    // Check the overhead per C1 level before anything is written
    let overhead_text = report::overhead_toml(&overhead::table(&sizing.at), &corners)?;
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
    write(paths.out.join("overhead.toml"), overhead_text)?;
    write(
        paths.doc.clone(),
        report::markdown(&sizing, &tables, &checks),
    )?;
    Ok((sizing, checks))
}
