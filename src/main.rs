//------------------------------------------------------------------------------
// main.rs  ibapixelsizer command line, one stage a subcommand
//------------------------------------------------------------------------------

use clap::{Parser, Subcommand};
use ibapixelsizer::char::{gmid, noise, pelgrom};
use ibapixelsizer::check;
use ibapixelsizer::emit::{klayout, layout, spice};
use ibapixelsizer::sim;
use ibapixelsizer::size::{self, Sizes};
use ibapixelsizer::spec;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitCode};

//---- commands ----------------------------------------------------------------

#[derive(Parser)]
#[command(
    name = "ibapixelsizer",
    version,
    about = "Sizes, lays out and characterises a multiplexed active-electrode pixel amplifier on IHP SG13G2"
)]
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
        /// The gm/ID tables (characterise writes them).
        #[arg(long, default_value = "data/gmid")]
        tables: PathBuf,
        /// The Pelgrom coefficients (fit-pelgrom writes them).
        #[arg(long, default_value = "data/pelgrom.toml")]
        pelgrom: PathBuf,
        #[arg(long, default_value = "build/sizes.toml")]
        out: PathBuf,
    },
    /// Write the cells' SPICE netlists from the sizes.
    EmitNetlists {
        #[arg(long, default_value = "build/sizes.toml")]
        sizes: PathBuf,
        #[arg(long, default_value = "cells")]
        out: PathBuf,
        /// Folder of the generated testbench includes (the phase sources).
        #[arg(long, default_value = "benches")]
        benches: PathBuf,
    },
    /// Write the KLayout placement script, run it, and route the layout with gds21.
    EmitLayout {
        #[arg(long, default_value = "build/sizes.toml")]
        sizes: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Write the layer table of the layout rule script from the tool's layer numbers and rules.
    EmitLayers {
        #[arg(long, default_value = "rules/sg13g2_layers.csv")]
        out: PathBuf,
    },
    /// Build the gm/ID tables (5 um and 1 um wide) from ngspice DC sweeps and the noise
    /// tables from .noise runs: every device at every corner, or the ones named.
    Characterise {
        #[arg(long)]
        device: Option<String>,
        #[arg(long)]
        corner: Option<String>,
        /// Workers (ngspice processes at once); default: the number of cores.
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "data/gmid")]
        out: PathBuf,
        #[arg(long, default_value = "build/runs/characterise")]
        runs: PathBuf,
        /// Only this table: wide, narrow, minimum or noise; default: all four.
        #[arg(long)]
        grid: Option<String>,
    },
    /// Fit Pelgrom coefficients from a mismatch Monte Carlo on device pairs, or refit
    /// them from a samples file alone.
    FitPelgrom {
        #[arg(long, default_value_t = ibapixelsizer::char::pelgrom::DEFAULT_SAMPLES)]
        samples: usize,
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "data")]
        out: PathBuf,
        #[arg(long, default_value = "build/runs/fit-pelgrom")]
        runs: PathBuf,
        /// Refit from this pelgrom_samples.csv without simulation; writes pelgrom.toml only.
        #[arg(long, conflicts_with_all = ["samples", "jobs"])]
        from_samples: Option<PathBuf>,
    },
    /// Look up a table: ID/W (uA/um), VGS (V), gm/gds and fT (Hz) at L, VDS, VSB and
    /// gm/ID. Voltages are magnitudes, for the PMOS too.
    Lookup {
        /// sg13_lv_nmos or sg13_lv_pmos
        device: String,
        /// tt, ff, ss, sf or fs at 27 or 45 C (tt_27)
        corner: String,
        /// Channel length: um (4), or a SPICE value in metres (4u)
        #[arg(long, value_parser = parse_length, allow_hyphen_values = true)]
        l: f64,
        /// gm/ID in 1/V
        #[arg(long = "gm-id", value_parser = parse_gm_id, allow_negative_numbers = true)]
        gm_id: f64,
        /// |VDS| in V (0.6 or 600m)
        #[arg(long, default_value = "0.6", value_parser = parse_vds, allow_hyphen_values = true)]
        vds: f64,
        /// |VSB| in V
        #[arg(long, default_value = "0", value_parser = parse_vsb, allow_hyphen_values = true)]
        vsb: f64,
        #[arg(long, default_value = "data/gmid")]
        tables: PathBuf,
    },
    /// Draw the gm/ID tables' plots (tt_27, both devices).
    PlotTables {
        #[arg(long, default_value = "data/gmid")]
        tables: PathBuf,
        #[arg(long, default_value = "doc/plots")]
        out: PathBuf,
    },
    /// Hold every MOS sized by look-up to one ngspice operating point at its printed
    /// bias: ID and gm within 0.95 to 1.05 of the sizer's prediction.
    CheckSizes {
        #[arg(long, default_value = "build/sizes.toml")]
        sizes: PathBuf,
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "build/runs/check-sizes")]
        runs: PathBuf,
    },
    /// Settling time of the settle testbench's runs, printed as figures for signoff.
    MeasureSettle {
        /// The run folder; default: $SIGNOFF_DIR.
        #[arg(long)]
        dir: Option<PathBuf>,
        /// The cases the deck ran, each with settle_CASE.txt and final_CASE.txt.
        #[arg(long, value_delimiter = ',', default_value = "low,high")]
        cases: Vec<String>,
    },
    /// Spread of the frames testbench's line samples over the last frames of each
    /// run, printed as figures for signoff.
    MeasureFrames {
        /// The run's log; default: $SIGNOFF_DIR/run.log.
        #[arg(long)]
        log: Option<PathBuf>,
    },
    /// Fail if an emitted size in a netlist has no trace entry of the same value.
    CheckTrace {
        #[arg(long, default_value = "build/sizes.toml")]
        sizes: PathBuf,
        /// Netlists to check; each may be given more than once.
        #[arg(long, required = true)]
        netlist: Vec<PathBuf>,
    },
    /// Size the NMOS FVF rival beside the PMOS FVF and print both per judged corner;
    /// optionally write their ngspice decks and run them at the six judged corners.
    FvfStudy {
        #[arg(long, default_value = "data/gmid")]
        tables: PathBuf,
        #[arg(long, default_value = "data/pelgrom.toml")]
        pelgrom: PathBuf,
        /// Write the two decks here (studies/fvf).
        #[arg(long)]
        decks: Option<PathBuf>,
        /// Run the decks in folders under this one and print ngspice's figures.
        #[arg(long)]
        runs: Option<PathBuf>,
        /// ngspice processes at once, at most 2.
        #[arg(short = 'j', long, default_value_t = 2)]
        jobs: usize,
    },
}

fn parse_length(s: &str) -> Result<f64, String> {
    ibapixelsizer::num::parse_length_um(s)
}

// A sign given to a magnitude would otherwise reach the table as a VDS off its grid.
fn magnitude(s: &str, v: f64, name: &str, unit: &str) -> Result<f64, String> {
    if v < 0.0 {
        return Err(format!(
            "{s} is negative; {name} is taken as a magnitude for the NMOS and the PMOS alike, \
             so give |{name}| = {}{unit}",
            ibapixelsizer::num::fmt_sig(-v, 4)
        ));
    }
    Ok(v)
}

fn parse_vds(s: &str) -> Result<f64, String> {
    magnitude(s, ibapixelsizer::num::parse_volts(s)?, "VDS", " V")
}

fn parse_vsb(s: &str) -> Result<f64, String> {
    magnitude(s, ibapixelsizer::num::parse_volts(s)?, "VSB", " V")
}

fn parse_gm_id(s: &str) -> Result<f64, String> {
    let v: f64 = s.trim().parse().map_err(|_| format!("garbled gm/ID '{s}'"))?;
    magnitude(s, v, "gm/ID", " /V")
}

//---- file helpers ------------------------------------------------------------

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

/// The folder of `size --out` must exist, so that a mistyped path fails instead of
/// leaving the sizes in a new folder.
fn out_folder(out: &Path) -> Result<(), String> {
    let dir = match out.parent() {
        Some(d) if !d.as_os_str().is_empty() => d,
        _ => return Ok(()),
    };
    if dir.is_dir() {
        return Ok(());
    }
    if dir.exists() {
        return Err(format!("size: --out {}: {} is not a folder", out.display(), dir.display()));
    }
    Err(format!("size: --out {}: the folder {} does not exist; create it first", out.display(), dir.display()))
}

/// The switches' gates swing to the supply, so a supply.vdd_v above the VGS the
/// tables were swept to fails in a switch's look-up; this names the spec key instead.
fn supply_within_tables(s: &spec::Spec, tabs: &size::SizingTables, label: &str) -> Result<(), String> {
    use ibapixelsizer::num::fmt_sig;
    let vdd = s.supply.vdd_v;
    for ct in &tabs.corners {
        for tb in ct.nmos.iter().chain(ct.pmos.iter()) {
            let top = tb.curves.values().filter_map(|c| c.rows.last()).map(|r| r.vgs_v).fold(f64::INFINITY, f64::min);
            if vdd > top + 1e-9 {
                let e = spec::SpecError {
                    file: label.to_string(),
                    key: "supply.vdd_v".to_string(),
                    message: format!(
                        "{} V is above {} V, the largest |VGS| the gm/ID tables were characterised at ({}, {}); \
                         the switches' gates swing to the supply, so give a supply.vdd_v of at most {} V \
                         or characterise tables up to it",
                        fmt_sig(vdd, 4),
                        fmt_sig(top, 4),
                        tb.device,
                        tb.label,
                        fmt_sig(top, 4)
                    ),
                };
                return Err(e.to_string());
            }
        }
    }
    Ok(())
}

fn load_sizes(path: &Path) -> Result<Sizes, String> {
    Sizes::from_toml(&read(path)?, &path.display().to_string())
}

/// True where `dir` is the committed cells/ folder of the working directory.
fn is_committed_cells(dir: &Path) -> bool {
    let here = std::env::current_dir().ok().map(|d| d.join("cells"));
    match (std::fs::canonicalize(dir), here.and_then(|h| std::fs::canonicalize(h).ok())) {
        (Ok(a), Some(b)) => a == b,
        _ => dir.components().eq(Path::new("cells").components()),
    }
}

//---- layout ------------------------------------------------------------------

/// Place a cell's devices with the kit's PCells, then route it with gds21 into
/// build/gds/CELL.gds.
fn emit_layout(
    cell: &ibapixelsizer::size::Cell,
    sizes: &ibapixelsizer::size::Sizes,
    build: &Path,
) -> Result<(), String> {
    let (name, kit) = (&cell.name, &sizes.kit);
    let plan = layout::plan_cell(cell, sizes)?;
    let dir = build.join("layout");
    let script_name = format!("{name}_place.py");
    let script = dir.join(&script_name);
    let dev_gds = format!("{name}_devices.gds");
    write(&script, &klayout::place_script(&plan, &dev_gds))?;
    let kit_klayout = pdk_root()?.join(kit).join("libs.tech/klayout");
    if !kit_klayout.is_dir() {
        return Err(format!("{}: the kit's KLayout folder is missing", kit_klayout.display()));
    }
    let _ = std::fs::remove_file(dir.join(&dev_gds));
    // The kit's PCell library writes modules under TMPDIR by fixed names, so each
    // run gets a folder of its own to keep two runs apart.
    let tmp = dir.join("tmp");
    std::fs::create_dir_all(&tmp).map_err(|e| format!("{}: {e}", tmp.display()))?;
    let tmp = std::fs::canonicalize(&tmp).map_err(|e| format!("{}: {e}", tmp.display()))?;
    let outp = Command::new("klayout")
        .args(["-zz", "-r", &script_name])
        .current_dir(&dir)
        .env("KLAYOUT_PATH", &kit_klayout)
        .env("TMPDIR", &tmp)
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
    let devices =
        gds21::GdsLibrary::load(dir.join(&dev_gds)).map_err(|e| format!("{}: {e:?}", dir.join(&dev_gds).display()))?;
    let lib = layout::routed_library(&plan, &devices)?;
    let gds = build.join("gds").join(format!("{name}.gds"));
    std::fs::create_dir_all(gds.parent().unwrap()).map_err(|e| e.to_string())?;
    lib.save(&gds).map_err(|e| format!("{}: {e:?}", gds.display()))?;
    println!(
        "emit-layout: wrote {} ({} x {} um)",
        gds.display(),
        ibapixelsizer::num::fmt_num(plan.boundary.width() as f64 / 1000.0),
        ibapixelsizer::num::fmt_num(plan.boundary.height() as f64 / 1000.0)
    );
    if !plan.parts.is_empty() {
        print!("{}", ibapixelsizer::emit::pixel_layout::part_table(&plan));
    }
    Ok(())
}

//---- stages ------------------------------------------------------------------

fn run(cli: Cli) -> Result<(), String> {
    match cli.cmd {
        Cmd::Size { spec: spec_path, tables, pelgrom: pelgrom_path, out } => {
            out_folder(&out)?;
            let (s, label, default) = match &spec_path {
                Some(p) => {
                    let text = read(p)?;
                    let s = spec::parse(&text, &p.display().to_string()).map_err(|e| e.to_string())?;
                    (s, p.display().to_string(), text == spec::DEFAULT_SPEC_TEXT)
                }
                None => {
                    let s =
                        spec::parse(spec::DEFAULT_SPEC_TEXT, spec::DEFAULT_SPEC_LABEL).map_err(|e| e.to_string())?;
                    (s, spec::DEFAULT_SPEC_LABEL.to_string(), true)
                }
            };
            let kit = spec::kit_root(&s, &pdk_root()?).map_err(|e| e.to_string())?;
            let mim = size::mim_coefficients(
                &read(&kit.join(size::MIM_TECH_FILE))?,
                &read(&kit.join(size::MIM_CORNER_FILE))?,
            )?;
            let tabs = size::SizingTables::load(&tables, &s.sizing.corner)?;
            supply_within_tables(&s, &tabs, &label)?;
            let mm = size::Mismatch::load(&pelgrom_path)?;
            let mut sizes = size::size_pixel(&s, &mim, &tabs, &mm).map_err(|e| format!("{label}: {e}"))?;
            sizes.spec = label;
            sizes.default_spec = default;
            print!("{}", sizes.trace_table());
            print!("{}", sizes.report);
            write(&out, &sizes.to_toml()?)?;
            println!("size: wrote {}", out.display());
        }
        Cmd::EmitNetlists { sizes, out, benches } => {
            let sz = load_sizes(&sizes)?;
            // cells/ holds the committed views of the embedded default spec only.
            if !sz.default_spec && is_committed_cells(&out) {
                return Err(format!(
                    "emit-netlists: {} was sized from {}, not the embedded default spec; its netlists go under build/ \
                        (make SPEC=... writes build/spec/cells), never into the committed cells/",
                    sizes.display(),
                    sz.spec
                ));
            }
            if !sz.default_spec && benches.components().eq(Path::new("benches").components()) {
                return Err(format!(
                    "emit-netlists: {} was sized from {}, not the embedded default spec; its phase sources never go \
                        into the committed benches/",
                    sizes.display(),
                    sz.spec
                ));
            }
            for (name, text) in spice::all_netlists(&sz)? {
                let path = out.join(name);
                write(&path, &text)?;
                println!("emit-netlists: wrote {}", path.display());
            }
            for (name, text) in [
                ("phases.sp", ibapixelsizer::emit::phases::phases_deck(&sz)?),
                ("settle.sp", ibapixelsizer::emit::benches::settle_deck(&sz)?),
            ] {
                let path = benches.join(name);
                write(&path, &text)?;
                println!("emit-netlists: wrote {}", path.display());
            }
        }
        Cmd::EmitLayout { sizes, build } => {
            let sz = load_sizes(&sizes)?;
            for name in layout::LAYOUT_CELLS {
                let cell = sz.cell(name).ok_or_else(|| format!("sizes: no cell {name}"))?;
                emit_layout(cell, &sz, &build)?;
            }
        }
        Cmd::EmitLayers { out } => {
            write(&out, &ibapixelsizer::tech::layer_table())?;
            println!("emit-layers: wrote {}", out.display());
        }
        Cmd::Characterise { device, corner, jobs, out, runs, grid } => {
            let s = spec::default_spec();
            let pdk = pdk_root()?;
            let kit = spec::kit_root(&s, &pdk).map_err(|e| e.to_string())?;
            let devices: Vec<String> = match device {
                Some(d) => vec![d],
                None => gmid::DEVICES.iter().map(|s| s.to_string()).collect(),
            };
            let corners = match corner {
                Some(c) => vec![gmid::corner(&c)?],
                None => gmid::corners(),
            };
            let workers = jobs.unwrap_or_else(sim::default_workers);
            std::fs::create_dir_all(&out).map_err(|e| format!("{}: {e}", out.display()))?;
            for d in &devices {
                for c in &corners {
                    let grids = match grid.as_deref() {
                        None => vec![gmid::wide(), gmid::narrow(), gmid::minimum()],
                        Some("noise") => vec![],
                        Some(name) => vec![gmid::grid_named(name)?],
                    };
                    for grid in grids {
                        let text = gmid::characterise_on(d, c, &grid, &kit, &pdk, &runs, workers)?;
                        let path = gmid::table_path_on(&out, d, &c.name, &grid);
                        write(&path, &text)?;
                        println!("characterise: wrote {}", path.display());
                    }
                    if !matches!(grid.as_deref(), None | Some("noise")) {
                        continue;
                    }
                    // noise runs reuse the sweep folders' names, so they get their own root
                    let text = noise::characterise_noise(d, c, &kit, &pdk, &runs.join("noise"), workers)?;
                    let path = noise::noise_table_path(&out, d, &c.name);
                    write(&path, &text)?;
                    println!("characterise: wrote {}", path.display());
                }
            }
        }
        Cmd::FitPelgrom { samples, jobs, out, runs, from_samples } => {
            let (csv, label) = match from_samples {
                Some(path) => (read(&path)?, path.display().to_string()),
                None => {
                    let s = spec::default_spec();
                    let pdk = pdk_root()?;
                    let kit = spec::kit_root(&s, &pdk).map_err(|e| e.to_string())?;
                    let workers = jobs.unwrap_or_else(sim::default_workers);
                    let kit_line = pelgrom::kit_line(&gmid::kit_version(&kit)?, &kit)?;
                    let mut all = Vec::new();
                    for (i, d) in gmid::DEVICES.iter().enumerate() {
                        all.push((d.to_string(), pelgrom::monte_carlo(d, i, samples, &kit, &pdk, &runs, workers)?));
                    }
                    let command =
                        format!("ibapixelsizer fit-pelgrom -j {workers} --samples {samples} --out {}", out.display());
                    let csv = pelgrom::samples_csv(&all, &command, &kit_line);
                    let path = out.join("pelgrom_samples.csv");
                    write(&path, &csv)?;
                    (csv, path.display().to_string())
                }
            };
            let (fits, toml) = pelgrom::refit(&csv, &label)?;
            for f in &fits {
                print!("{}", pelgrom::summary(f));
            }
            write(&out.join("pelgrom.toml"), &toml)?;
            println!("fit-pelgrom: wrote {} from {label}", out.join("pelgrom.toml").display());
        }
        Cmd::Lookup { device, corner, l, gm_id, vds, vsb, tables } => {
            let t = gmid::load_table(&tables, &device, &corner)?;
            let r = t.lookup(l, vds, vsb, gm_id)?;
            // 1 A/m is 1 uA/um
            println!(
                "id_per_w_ua_per_um={:.6e} vgs_v={:.4} gm_gds={:.4e} ft_hz={:.4e}",
                r.id_per_w_a_per_m, r.vgs_v, r.gm_gds, r.ft_hz
            );
        }
        Cmd::PlotTables { tables, out } => {
            for d in gmid::DEVICES {
                let t = gmid::load_table(&tables, d, "tt_27")?;
                let file = gmid::table_path(&tables, d, "tt_27").display().to_string();
                for (name, plot) in gmid::plots(&t, &file)? {
                    let path = out.join(format!("{d}_tt_27_{name}.svg"));
                    let svg = plot.to_svg()?;
                    let note = format!("<!-- Generated by `ibapixelsizer plot-tables` from {file}; do not edit. -->");
                    let svg = match svg.split_once('\n') {
                        Some((decl, rest)) if decl.starts_with("<?xml") => format!("{decl}\n{note}\n{rest}"),
                        _ => format!("{note}\n{svg}"),
                    };
                    write(&path, &svg)?;
                    println!("plot-tables: wrote {}", path.display());
                }
            }
        }
        Cmd::CheckSizes { sizes, jobs, runs } => {
            let sz = load_sizes(&sizes)?;
            let pdk = pdk_root()?;
            let kit = pdk.join(&sz.kit);
            let workers = jobs.unwrap_or_else(sim::default_workers);
            let compared = check::check_sizes(&sz, &kit, &pdk, &runs, workers)?;
            for c in &compared {
                println!("check-sizes: {}", c.line());
            }
            for d in check::unpredicted(&sz) {
                println!("check-sizes: {d}: no printed bias (a copy of a checked device, a switch or a capacitor)");
            }
            let misses = compared.iter().filter(|c| c.misses()).count();
            if misses > 0 {
                return Err(format!("check-sizes: {misses} of {} figures {}", compared.len(), check::MISS));
            }
            println!(
                "check-sizes: {} figures of {} devices within {} to {} of ngspice",
                compared.len(),
                compared.len() / 2,
                check::RATIO_MIN,
                check::RATIO_MAX
            );
        }
        Cmd::MeasureSettle { dir, cases } => {
            let dir = match dir {
                Some(d) => d,
                None => {
                    PathBuf::from(std::env::var_os("SIGNOFF_DIR").ok_or("measure-settle: no --dir and no SIGNOFF_DIR")?)
                }
            };
            let mut worst: f64 = 0.0;
            for case in &cases {
                let slot = ibapixelsizer::measure::read_wave(&dir.join(format!("settle_{case}.txt")), "v(col)")?;
                let fin = ibapixelsizer::measure::read_wave(&dir.join(format!("final_{case}.txt")), "v(col)")?;
                let line = ibapixelsizer::measure::final_line(&fin)?;
                let t = ibapixelsizer::measure::settle_time(&slot, slot.t[0], line)?;
                println!("t_settle_{case}_ns = {}", ibapixelsizer::num::fmt_sig(t * 1e9, 6));
                println!("drift_{case}_uv_per_us = {}", ibapixelsizer::num::fmt_sig(line.slope, 4));
                worst = worst.max(t);
            }
            println!("t_settle_ns = {}", ibapixelsizer::num::fmt_sig(worst * 1e9, 6));
        }
        Cmd::MeasureFrames { log } => {
            use ibapixelsizer::measure::{JUDGED, frame_spread, read_frames, worst_spread};
            use ibapixelsizer::num::fmt_sig;
            let log = match log {
                Some(l) => l,
                None => {
                    PathBuf::from(std::env::var_os("SIGNOFF_DIR").ok_or("measure-frames: no --log and no SIGNOFF_DIR")?)
                        .join("run.log")
                }
            };
            let runs = read_frames(&read(&log)?, &log.display().to_string())?;
            let spreads: Vec<_> = runs.iter().map(frame_spread).collect();
            for s in &spreads {
                println!("spread_{}_mv = {}", s.run, fmt_sig(s.spread_mv, 4));
                println!("line_{}_mv = {}", s.run, fmt_sig(s.line_mv, 6));
            }
            let w = worst_spread(&spreads).ok_or("measure-frames: no runs")?;
            println!("measure-frames: the greatest spread of the last {JUDGED} frames is run {}'s", w.run);
            println!("spread_pct = {}", fmt_sig(w.pct(), 4));
        }
        Cmd::CheckTrace { sizes, netlist } => {
            let sz = load_sizes(&sizes)?;
            for path in &netlist {
                let text = read(path)?;
                let missing = spice::untraced(&text, &sz).map_err(|e| format!("{}: {e}", path.display()))?;
                if !missing.is_empty() {
                    return Err(format!(
                        "check-trace: untraced size in {}:\n  {}",
                        path.display(),
                        missing.join("\n  ")
                    ));
                }
                println!("check-trace: every size in {} has its trace entry", path.display());
            }
        }
        Cmd::FvfStudy { tables, pelgrom, decks, runs, jobs } => {
            let s = spec::default_spec();
            let tabs = size::SizingTables::load(&tables, &s.sizing.corner)?;
            let st = size::fvf_rival::study(&s, &tabs, &size::Mismatch::load(&pelgrom)?)?;
            let mut command =
                format!("ibapixelsizer fvf-study --tables {} --pelgrom {}", tables.display(), pelgrom.display());
            if let Some(dir) = &decks {
                command += &format!(" --decks {}", dir.display());
            }
            if let Some(dir) = &decks {
                for (name, text) in size::fvf_rival::decks(&st, &s, &command) {
                    write(&dir.join(&name), &text)?;
                    println!("fvf-study: wrote {}", dir.join(&name).display());
                }
            }
            let measured = match &runs {
                Some(dir) => {
                    let pdk = pdk_root()?;
                    let kit = spec::kit_root(&s, &pdk).map_err(|e| e.to_string())?;
                    size::fvf_rival::simulate(
                        &st,
                        &s,
                        &size::JUDGED_CORNERS,
                        &kit,
                        &pdk,
                        dir,
                        jobs.clamp(1, 2),
                        &command,
                    )?
                }
                None => Vec::new(),
            };
            print!("{}", size::fvf_rival::report(&st, &measured)?);
        }
    }
    Ok(())
}

//---- entry -------------------------------------------------------------------

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("ibapixelsizer: {e}");
            ExitCode::FAILURE
        }
    }
}
