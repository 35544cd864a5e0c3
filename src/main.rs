//! ibapixelsizer: one stage a subcommand; each reads files and writes files
//! ("ibapixelsizer: architecture", section 3).

use clap::{Parser, Subcommand};
use ibapixelsizer::emit::{klayout, layout, spice};
use ibapixelsizer::size::{self, Sizes};
use ibapixelsizer::spec;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitCode};

#[derive(Parser)]
#[command(name = "ibapixelsizer", about = "Sizes, lays out and characterises a multiplexed active-electrode pixel amplifier on IHP SG13G2")]
struct Cli {
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Size the cells from the spec; print the trace; write build/sizes.toml.
    Size {
        /// Spec TOML; without it, the embedded default (specs/pixel.toml).
        #[arg(long)]
        spec: Option<PathBuf>,
        #[arg(long, default_value = "build/sizes.toml")]
        out: PathBuf,
    },
    /// Write the cells' SPICE netlists from the sizes.
    EmitNetlists {
        #[arg(long, default_value = "build/sizes.toml")]
        sizes: PathBuf,
        #[arg(long, default_value = "cells")]
        out: PathBuf,
    },
    /// Write the KLayout placement script, run it, and route the layout with gds21.
    EmitLayout {
        #[arg(long, default_value = "build/sizes.toml")]
        sizes: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Fail if an emitted size in a netlist has no trace entry of the same value.
    CheckTrace {
        #[arg(long, default_value = "build/sizes.toml")]
        sizes: PathBuf,
        #[arg(long, default_value = "cells/integrator.spice")]
        netlist: PathBuf,
    },
}

fn pdk_root() -> Result<PathBuf, String> {
    std::env::var_os("PDK_ROOT")
        .map(PathBuf::from)
        .ok_or_else(|| "PDK_ROOT is not set: the kit's models and PCells are needed".to_string())
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

fn load_sizes(path: &Path) -> Result<Sizes, String> {
    Sizes::from_toml(&read(path)?, &path.display().to_string())
}

fn run(cli: Cli) -> Result<(), String> {
    match cli.cmd {
        Cmd::Size { spec: spec_path, out } => {
            let s = match &spec_path {
                Some(p) => spec::load(p).map_err(|e| e.to_string())?,
                None => spec::parse(spec::DEFAULT_SPEC_TEXT, spec::DEFAULT_SPEC_LABEL).map_err(|e| e.to_string())?,
            };
            let kit = spec::kit_root(&s, &pdk_root()?).map_err(|e| e.to_string())?;
            let mim = size::mim_coefficients(&read(&kit.join(size::MIM_TECH_FILE))?)?;
            let sizes = size::size_integrator(&s, &mim);
            print!("{}", sizes.trace_table());
            write(&out, &sizes.to_toml()?)?;
            println!("size: wrote {}", out.display());
        }
        Cmd::EmitNetlists { sizes, out } => {
            let sz = load_sizes(&sizes)?;
            let path = out.join("integrator.spice");
            write(&path, &spice::integrator_netlist(&sz)?)?;
            println!("emit-netlists: wrote {}", path.display());
        }
        Cmd::EmitLayout { sizes, build } => {
            let sz = load_sizes(&sizes)?;
            let cell = sz.cell("integrator").ok_or("sizes: no cell integrator")?;
            let plan = layout::plan_integrator(cell)?;
            let dir = build.join("layout");
            let script = dir.join("integrator_place.py");
            let dev_gds = "integrator_devices.gds";
            write(&script, &klayout::place_script(&plan, dev_gds))?;
            let kit_klayout = pdk_root()?.join(&sz.kit).join("libs.tech/klayout");
            if !kit_klayout.is_dir() {
                return Err(format!("{}: the kit's KLayout folder is missing", kit_klayout.display()));
            }
            let _ = std::fs::remove_file(dir.join(dev_gds));
            let outp = Command::new("klayout")
                .args(["-zz", "-r", "integrator_place.py"])
                .current_dir(&dir)
                .env("KLAYOUT_PATH", &kit_klayout)
                .output()
                .map_err(|e| format!("klayout: {e}"))?;
            if !outp.status.success() {
                return Err(format!(
                    "klayout -zz -r {} failed ({}):\n{}{}",
                    script.display(),
                    outp.status,
                    String::from_utf8_lossy(&outp.stdout),
                    String::from_utf8_lossy(&outp.stderr)
                ));
            }
            let devices = gds21::GdsLibrary::load(dir.join(dev_gds))
                .map_err(|e| format!("{}: {e:?}", dir.join(dev_gds).display()))?;
            let lib = layout::routed_library(&plan, &devices)?;
            let gds = build.join("gds").join("integrator.gds");
            std::fs::create_dir_all(gds.parent().unwrap()).map_err(|e| e.to_string())?;
            lib.save(&gds).map_err(|e| format!("{}: {e:?}", gds.display()))?;
            println!(
                "emit-layout: wrote {} ({} x {} um)",
                gds.display(),
                size::fmt_num(plan.boundary.width() as f64 / 1000.0),
                size::fmt_num(plan.boundary.height() as f64 / 1000.0)
            );
        }
        Cmd::CheckTrace { sizes, netlist } => {
            let sz = load_sizes(&sizes)?;
            let text = read(&netlist)?;
            let missing = spice::untraced(&text, &sz).map_err(|e| format!("{}: {e}", netlist.display()))?;
            if !missing.is_empty() {
                return Err(format!("check-trace: untraced size in {}:\n  {}", netlist.display(), missing.join("\n  ")));
            }
            println!("check-trace: every size in {} has its trace entry", netlist.display());
        }
    }
    Ok(())
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("ibapixelsizer: {e}");
            ExitCode::FAILURE
        }
    }
}
