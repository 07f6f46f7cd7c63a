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
    }
}
