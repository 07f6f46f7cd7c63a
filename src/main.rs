//! terac command line

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

#[derive(Parser)]
#[command(
    name = "terac",
    version,
    about = "Trimmed element resistor and capacitor array compiler for SKY130"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the GDS, SPICE and LEF views of every library cell
    Build {
        /// Library description
        #[arg(long, default_value = "arrays/library.toml")]
        cells: PathBuf,
        /// Output folder
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Size the int1 OTA and switches from the device tables and write the sizing report
    Size {
        /// Folder of the device tables
        #[arg(long, default_value = "sizing/gmid")]
        tables: PathBuf,
        /// Limits file whose corners the budgets use
        #[arg(long, default_value = "signoff/int1.limits.toml")]
        limits: PathBuf,
        /// Folder for the sizes file and the sized netlists
        #[arg(long, default_value = "sizing")]
        out: PathBuf,
        /// Sizing report
        #[arg(long, default_value = "doc/sizing.md")]
        doc: PathBuf,
        /// Run folder of the second simulations
        #[arg(long, default_value = "build/size")]
        run: PathBuf,
    },
    /// Write the ngspice and card views of the res_xhigh_po body from the kit's model files
    Includes {
        /// Output folder
        #[arg(long, default_value = "benches")]
        out: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.command {
        Command::Build { cells, out } => {
            // Build every cell before writing any view
            let built = match terac::library::build_all(&cells) {
                Ok(b) => b,
                Err(e) => {
                    eprintln!("terac build: {e}");
                    return ExitCode::FAILURE;
                }
            };
            if let Err(e) = terac::library::write_all(&built, &out) {
                eprintln!("terac build: {e}");
                return ExitCode::FAILURE;
            }
            for c in &built {
                println!(
                    "built {} ({} devices)",
                    c.layout.name,
                    c.netlist.devices.len()
                );
            }
            ExitCode::SUCCESS
        }
        Command::Size {
            tables,
            limits,
            out,
            doc,
            run,
        } => {
            let paths = terac::sizing::Paths {
                root: std::env::current_dir().unwrap_or_default(),
                tables,
                limits,
                out,
                doc,
                run,
            };
            match terac::sizing::run(&paths) {
                Ok((sizing, checks)) => {
                    for n in &sizing.noise {
                        println!(
                            "noise at {}: {:.1} nV/rtHz ({})",
                            n.corner,
                            n.total * 1e9,
                            n.verdict.word()
                        );
                    }
                    for c in &checks.ota {
                        println!("{c}");
                    }
                    println!("wrote {}", paths.doc.display());
                    ExitCode::SUCCESS
                }
                Err(e) => {
                    eprintln!("terac size: {e}");
                    ExitCode::FAILURE
                }
            }
        }
        Command::Includes { out } => {
            // Read the whole card before writing either view
            let written = terac::tech::body::read_kit()
                .and_then(|card| terac::tech::body::write(&card, &out));
            match written {
                Ok(paths) => {
                    for p in paths {
                        println!("wrote {}", p.display());
                    }
                    ExitCode::SUCCESS
                }
                Err(e) => {
                    eprintln!("terac includes: {e}");
                    ExitCode::FAILURE
                }
            }
        }
    }
}
