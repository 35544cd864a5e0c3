//------------------------------------------------------------------------------
// gmid.rs  gm/ID, gm/gds and fT tables and their look-up
//------------------------------------------------------------------------------

use crate::sim::{self, Run};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

//---- grid --------------------------------------------------------------------

// magnitudes for the PMOS
pub const DEVICES:     [&str; 2] = ["sg13_lv_nmos", "sg13_lv_pmos"];
pub const L_UM:        [f64; 8]  = [0.13, 0.18, 0.26, 0.5, 1.0, 2.0, 4.0, 10.0];
pub const VDS_V:       [f64; 4]  = [0.1, 0.3, 0.6, 1.2];
pub const VSB_V:       [f64; 2]  = [0.0, 0.3];
pub const W_UM:        f64       = 5.0;
pub const VGS_STEP_MV: i32       = 5;
pub const VGS_MAX_MV:  i32       = 1200;
pub const VGS_POINTS:  usize     = (VGS_MAX_MV / VGS_STEP_MV) as usize + 1;

// The kit's current per width moves with the finger width (at L = 4 um in weak
// inversion the NMOS carries 0.018 A/m at W = 1 um and 0.029 A/m at 5 um), so a
// second table serves narrow devices. It holds VDS = 0.1 V and VSB up to 0.6 V for
// the switches' on-resistance at mid-rail.
pub const NARROW_W_UM:  f64      = 1.0;
pub const NARROW_VDS_V: [f64; 3] = [0.1, 0.3, 0.6];
pub const NARROW_VSB_V: [f64; 3] = [0.0, 0.3, 0.6];

/// One table's width and bias grid.
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub w_um: f64,
    pub vds_v: Vec<f64>,
    pub vsb_v: Vec<f64>,
    /// file name suffix
    pub suffix: &'static str,
}

pub fn wide() -> Grid {
    Grid { w_um: W_UM, vds_v: VDS_V.to_vec(), vsb_v: VSB_V.to_vec(), suffix: "" }
}

pub fn narrow() -> Grid {
    Grid { w_um: NARROW_W_UM, vds_v: NARROW_VDS_V.to_vec(), vsb_v: NARROW_VSB_V.to_vec(), suffix: "_w1" }
}

// The pseudo-resistors are drawn at the kit's least width, where the off current
// per width differs again from the 1 um table's, so they have a table of their own.
pub const MINIMUM_W_UM:  f64      = 0.15;
pub const MINIMUM_VDS_V: [f64; 1] = [0.3];
pub const MINIMUM_VSB_V: [f64; 1] = [0.0];

pub fn minimum() -> Grid {
    Grid { w_um: MINIMUM_W_UM, vds_v: MINIMUM_VDS_V.to_vec(), vsb_v: MINIMUM_VSB_V.to_vec(), suffix: "_w015" }
}

/// The gm/ID grids by name: wide, narrow, minimum.
pub fn grid_named(name: &str) -> Result<Grid, String> {
    match name {
        "wide" => Ok(wide()),
        "narrow" => Ok(narrow()),
        "minimum" => Ok(minimum()),
        _ => Err(format!("grid `{name}` is not one of wide, narrow, minimum")),
    }
}

pub const COLUMNS: [&str; 11] = [
    "l_um",
    "vds_v",
    "vsb_v",
    "vgs_v",
    "id_per_w_a_per_m",
    "gm_id_per_v",
    "gm_gds",
    "ft_hz",
    "vt_v",
    "cgg_per_w_f_per_m",
    "cdd_per_w_f_per_m",
];

//---- corners -----------------------------------------------------------------

/// A section of the kit's cornerMOSlv.lib at one temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    /// tt_27, ff_45
    pub name: String,
    /// mos_tt
    pub section: String,
    pub temp_c: f64,
}

/// tt, ff, ss and the skewed sf and fs, each at 27 and 45 C.
pub fn corners() -> Vec<Corner> {
    let mut v = Vec::new();
    for p in ["tt", "ff", "ss", "sf", "fs"] {
        for t in [27.0, 45.0] {
            v.push(Corner { name: format!("{p}_{}", t as i32), section: format!("mos_{p}"), temp_c: t });
        }
    }
    v
}

pub fn corner(name: &str) -> Result<Corner, String> {
    corners()
        .into_iter()
        .find(|c| c.name == name)
        .ok_or_else(|| format!("corner {name} is not a table corner; the corners are {}", corner_names().join(", ")))
}

pub fn corner_names() -> Vec<String> {
    corners().into_iter().map(|c| c.name).collect()
}

/// A device and a corner that a table can exist for, else an error listing the valid ones.
pub fn check_device_corner(device: &str, corner_name: &str) -> Result<(), String> {
    if !DEVICES.contains(&device) {
        return Err(format!("device {device} has no table; the devices are {}", DEVICES.join(", ")));
    }
    corner(corner_name).map(|_| ())
}

pub fn table_path(dir: &Path, device: &str, corner: &str) -> PathBuf {
    table_path_on(dir, device, corner, &wide())
}

pub fn table_path_on(dir: &Path, device: &str, corner: &str, grid: &Grid) -> PathBuf {
    dir.join(format!("{device}_{corner}{}.csv", grid.suffix))
}

fn inst(device: &str) -> String {
    format!("@n.xm1.n{device}")
}

const QUANTITIES: [&str; 8] = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cjd", "cdd"];

fn vname(device: &str, q: &str) -> String {
    format!("{}[{q}]", inst(device))
}

fn out_name(vsb: f64, vds: f64) -> String {
    format!("out_vsb{}_vds{}.txt", fmt_v(vsb), fmt_v(vds))
}

fn fmt_v(v: f64) -> String {
    crate::num::fmt_num(v)
}

//---- sweep deck --------------------------------------------------------------

/// One device, corner and L; a VGS sweep for every VSB and VDS.
pub fn deck(device: &str, c: &Corner, l_um: f64) -> String {
    deck_on(device, c, l_um, &wide())
}

pub fn deck_on(device: &str, c: &Corner, l_um: f64, grid: &Grid) -> String {
    let pmos = device == "sg13_lv_pmos";
    let sign = if pmos { "-" } else { "" };
    let bsign = if pmos { "" } else { "-" };
    let mut s = String::new();
    let _ = writeln!(s, "* {device} {} ({}, {} C), W = {} um, L = {} um: DC sweeps for the gm/ID table", c.name, c.section, c.temp_c, fmt_v(grid.w_um), fmt_v(l_um));
    let _ = writeln!(s, "* Generated by `ibapixelsizer characterise`; do not edit.");
    let _ = writeln!(s, ".lib cornerMOSlv.lib {}", c.section);
    let _ = writeln!(s, ".temp {}", fmt_v(c.temp_c));
    let _ = writeln!(s, "XM1 d g 0 b {device} w={}u l={}u ng=1 m=1", fmt_v(grid.w_um), fmt_v(l_um));
    let _ = writeln!(s, "vd d 0 0");
    let _ = writeln!(s, "vg g 0 0");
    let _ = writeln!(s, "vb b 0 0");
    let _ = writeln!(s, ".control");
    let _ = writeln!(s, "set num_threads=1");
    let _ = writeln!(s, "set wr_singlescale");
    let _ = writeln!(s, "set wr_vecnames");
    let _ = writeln!(s, "option numdgt=9");
    let vecs: Vec<String> = QUANTITIES.iter().map(|q| vname(device, q)).chain(["@n.xm1.n".to_string() + device + "[vth]"]).collect();
    let _ = writeln!(s, "save {}", vecs.join(" "));
    for &vsb in &grid.vsb_v {
        let _ = writeln!(s, "alter vb dc = {bsign}{}", fmt_v(vsb));
        for &vds in &grid.vds_v {
            let _ = writeln!(s, "alter vd dc = {sign}{}", fmt_v(vds));
            let _ = writeln!(s, "dc vg 0 {sign}{} {sign}{}", fmt_v(VGS_MAX_MV as f64 / 1000.0), fmt_v(VGS_STEP_MV as f64 / 1000.0));
            let _ = writeln!(s, "wrdata {} {}", out_name(vsb, vds), vecs.join(" "));
        }
    }
    let _ = writeln!(s, ".endc");
    let _ = writeln!(s, ".end");
    s
}

//---- characterisation --------------------------------------------------------

/// One row of a table, every quantity a magnitude.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Row {
    pub l_um: f64,
    pub vds_v: f64,
    pub vsb_v: f64,
    pub vgs_v: f64,
    pub id_per_w_a_per_m: f64,
    pub gm_id_per_v: f64,
    pub gm_gds: f64,
    pub ft_hz: f64,
    pub vt_v: f64,
    pub cgg_per_w_f_per_m: f64,
    /// drain junction, gate-drain overlap and intrinsic drain capacitance
    pub cdd_per_w_f_per_m: f64,
}

/// A sweep off the 241-point grid or a zero current is an error.
pub fn rows_of_run(dir: &Path, device: &str, l_um: f64) -> Result<Vec<Row>, String> {
    rows_of_run_on(dir, device, l_um, &wide())
}

pub fn rows_of_run_on(dir: &Path, device: &str, l_um: f64, grid: &Grid) -> Result<Vec<Row>, String> {
    let w_m = grid.w_um * 1e-6;
    let mut out = Vec::new();
    for &vsb in &grid.vsb_v {
        for &vds in &grid.vds_v {
            let path = dir.join(out_name(vsb, vds));
            let d = sim::read_wrdata(&path)?;
            let label = path.display().to_string();
            let col = |q: &str| d.column(&vname(device, q)).map_err(|e| format!("{label}: {e}"));
            let vg = d.column(&d.names[0]).map_err(|e| format!("{label}: {e}"))?;
            let (ids, gm, gds, cgg, cgs, cgd) = (col("ids")?, col("gm")?, col("gds")?, col("cgg")?, col("cgsol")?, col("cgdol")?);
            let vth = col("vth")?;
            let (cjd, cdd) = (col("cjd")?, col("cdd")?);
            if vg.len() != VGS_POINTS {
                return Err(format!("{label}: {} points, the sweep has {VGS_POINTS}", vg.len()));
            }
            for k in 0..vg.len() {
                let vgs = vg[k].abs();
                if (vgs - k as f64 * VGS_STEP_MV as f64 / 1000.0).abs() > 1e-6 {
                    return Err(format!("{label}: point {k} is at VGS {vgs}, off the 5 mV grid"));
                }
                let id = ids[k].abs();
                if id <= 0.0 || gds[k].abs() <= 0.0 {
                    return Err(format!("{label}: zero current or gds at VGS {vgs}"));
                }
                let cgg_t = cgg[k].abs() + cgs[k].abs() + cgd[k].abs();
                out.push(Row {
                    l_um,
                    vds_v: vds,
                    vsb_v: vsb,
                    vgs_v: (k as f64) * VGS_STEP_MV as f64 / 1000.0,
                    id_per_w_a_per_m: id / w_m,
                    gm_id_per_v: gm[k].abs() / id,
                    gm_gds: gm[k].abs() / gds[k].abs(),
                    ft_hz: gm[k].abs() / (2.0 * std::f64::consts::PI * cgg_t),
                    vt_v: vth[k].abs(),
                    cgg_per_w_f_per_m: cgg_t / w_m,
                    cdd_per_w_f_per_m: (cjd[k].abs() + cgd[k].abs() + cdd[k].abs()) / w_m,
                });
            }
        }
    }
    Ok(out)
}

/// Provenance written into each table's header.
#[derive(Debug, Clone, PartialEq)]
pub struct KitVersion {
    pub kit: String,
    /// The first version heading of the kit's CHANGELOG.md.
    pub changelog: String,
    /// FNV-1a 64 of cornerMOSlv.lib and sg13g2_moslv_mod.lib, in hex.
    pub models_fnv: String,
    pub ngspice: String,
}

pub fn fnv1a64(bytes: &[u8]) -> u64 {
    let mut h: u64 = 0xcbf29ce484222325;
    for b in bytes {
        h ^= *b as u64;
        h = h.wrapping_mul(0x100000001b3);
    }
    h
}

pub fn kit_version(kit_root: &Path) -> Result<KitVersion, String> {
    let read = |p: PathBuf| std::fs::read(&p).map_err(|e| format!("{}: {e}", p.display()));
    let cl = String::from_utf8_lossy(&read(kit_root.join("CHANGELOG.md"))?).to_string();
    let changelog = cl
        .lines()
        .find(|l| l.starts_with("## ["))
        .map(|l| l.trim_start_matches("## ").trim().to_string())
        .ok_or_else(|| format!("{}: no version heading", kit_root.join("CHANGELOG.md").display()))?;
    let models = kit_root.join("libs.tech/ngspice/models");
    let mut bytes = read(models.join("cornerMOSlv.lib"))?;
    bytes.extend(read(models.join("sg13g2_moslv_mod.lib"))?);
    let out = std::process::Command::new("ngspice")
        .arg("--version")
        .output()
        .map_err(|e| format!("ngspice --version: {e}"))?;
    let text = String::from_utf8_lossy(&out.stdout).to_string();
    let ngspice = text
        .split_whitespace()
        .find(|t| t.starts_with("ngspice-"))
        .ok_or("ngspice --version: no version")?
        .to_string();
    Ok(KitVersion {
        kit: kit_root.file_name().and_then(|s| s.to_str()).unwrap_or("?").to_string(),
        changelog,
        models_fnv: format!("{:016x}", fnv1a64(&bytes)),
        ngspice,
    })
}

/// Header with generator, command and kit version, then rows in a fixed format.
pub fn csv_text(device: &str, c: &Corner, kv: &KitVersion, rows: &[Row]) -> String {
    csv_text_on(device, c, kv, rows, &wide())
}

pub fn csv_text_on(device: &str, c: &Corner, kv: &KitVersion, rows: &[Row], grid: &Grid) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "# Generated by ibapixelsizer characterise (command: ibapixelsizer characterise --device {device} --corner {}); do not edit.", c.name);
    let _ = writeln!(s, "# kit: {} ({}, models fnv1a64 {}); simulator: {}", kv.kit, kv.changelog, kv.models_fnv, kv.ngspice);
    let _ = writeln!(s, "# device: {device}; corner: {} (.lib cornerMOSlv.lib {}, {} C); W = {} um, ng = 1", c.name, c.section, fmt_v(c.temp_c), fmt_v(grid.w_um));
    let ls: Vec<String> = L_UM.iter().map(|v| fmt_v(*v)).collect();
    let vds: Vec<String> = grid.vds_v.iter().map(|v| fmt_v(*v)).collect();
    let vsb: Vec<String> = grid.vsb_v.iter().map(|v| fmt_v(*v)).collect();
    let _ = writeln!(s, "# grid: L = {} um; VDS = {} V; VSB = {} V; VGS = 0 to 1.2 V in 5 mV steps; every voltage and current is a magnitude", ls.join(" "), vds.join(" "), vsb.join(" "));
    let _ = writeln!(s, "# from ngspice operating points through the kit's subcircuit: id = ids, gm, gds, cgg = cgg + cgsol + cgdol, vt = vth, cdd = cjd + cgdol + cdd; ft = gm / (2 pi cgg)");
    let _ = writeln!(s, "{}", COLUMNS.join(","));
    for r in rows {
        let _ = writeln!(
            s,
            "{:.2},{:.1},{:.1},{:.3},{:.6e},{:.5e},{:.5e},{:.5e},{:.5},{:.5e},{:.5e}",
            r.l_um, r.vds_v, r.vsb_v, r.vgs_v, r.id_per_w_a_per_m, r.gm_id_per_v, r.gm_gds, r.ft_hz, r.vt_v, r.cgg_per_w_f_per_m, r.cdd_per_w_f_per_m
        );
    }
    s
}

/// One device at one corner, one run per L on the pool.
pub fn characterise(device: &str, c: &Corner, kit_root: &Path, pdk_root: &Path, run_root: &Path, workers: usize) -> Result<String, String> {
    characterise_on(device, c, &wide(), kit_root, pdk_root, run_root, workers)
}

#[allow(clippy::too_many_arguments)]
pub fn characterise_on(device: &str, c: &Corner, grid: &Grid, kit_root: &Path, pdk_root: &Path, run_root: &Path, workers: usize) -> Result<String, String> {
    if !DEVICES.contains(&device) {
        return Err(format!("device {device} is not sg13_lv_nmos or sg13_lv_pmos"));
    }
    let kv = kit_version(kit_root)?;
    let rows = sweep_on(device, c, grid, &L_UM, kit_root, pdk_root, run_root, workers)?;
    Ok(csv_text_on(device, c, &kv, &rows, grid))
}

/// Rows come back in the order of `ls`.
pub fn sweep(device: &str, c: &Corner, ls: &[f64], kit_root: &Path, pdk_root: &Path, run_root: &Path, workers: usize) -> Result<Vec<Row>, String> {
    sweep_on(device, c, &wide(), ls, kit_root, pdk_root, run_root, workers)
}

#[allow(clippy::too_many_arguments)]
pub fn sweep_on(device: &str, c: &Corner, grid: &Grid, ls: &[f64], kit_root: &Path, pdk_root: &Path, run_root: &Path, workers: usize) -> Result<Vec<Row>, String> {
    let mut jobs = Vec::new();
    for &l in ls {
        let outputs: Vec<String> = grid.vsb_v.iter().flat_map(|&b| grid.vds_v.iter().map(move |&d| out_name(b, d))).collect();
        jobs.push(Run {
            dir: run_root.join(format!("{device}_{}{}", c.name, grid.suffix)).join(format!("l{}", fmt_v(l))),
            deck_name: "sweep.sp".into(),
            deck: deck_on(device, c, l, grid),
            outputs,
        });
    }
    let (kr, pr) = (kit_root.to_path_buf(), pdk_root.to_path_buf());
    let results = sim::run_pool(jobs.clone(), workers, move |r: &Run| sim::run_ngspice(r, &kr, &pr));
    let mut rows = Vec::new();
    for ((job, res), &l) in jobs.iter().zip(results).zip(ls) {
        res?;
        rows.extend(rows_of_run_on(&job.dir, device, l, grid)?);
    }
    Ok(rows)
}

//---- reading -----------------------------------------------------------------

/// One (L, VDS, VSB) curve over VGS.
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub rows: Vec<Row>,
}

/// A parsed table.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub device: String,
    pub corner: String,
    pub label: String,
    /// width of the characterised device, from the header
    pub w_um: f64,
    /// Curves keyed by (L, VDS, VSB) in nm and mV.
    pub curves: BTreeMap<(i64, i64, i64), Curve>,
    pub ls: Vec<f64>,
    pub vdss: Vec<f64>,
    pub vsbs: Vec<f64>,
}

fn key(l_um: f64, vds: f64, vsb: f64) -> (i64, i64, i64) {
    ((l_um * 1000.0).round() as i64, (vds * 1000.0).round() as i64, (vsb * 1000.0).round() as i64)
}

/// A missing column, a short row, a garbled number, a curve off the VGS grid or a
/// grid that is not full (a truncated file) is an error naming the file.
pub fn parse_table(text: &str, label: &str, device: &str, corner: &str) -> Result<Table, String> {
    let w_um = header_width(text).ok_or_else(|| format!("{label}: no `W = <um> um` in the header"))?;
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.starts_with('#') && !l.trim().is_empty());
    let (_, head) = lines.next().ok_or_else(|| format!("{label}: no column line"))?;
    let cols: Vec<&str> = head.split(',').map(str::trim).collect();
    let mut idx = Vec::new();
    for c in COLUMNS {
        idx.push(cols.iter().position(|x| *x == c).ok_or_else(|| format!("{label}: missing column {c}"))?);
    }
    let mut curves: BTreeMap<(i64, i64, i64), Curve> = BTreeMap::new();
    for (i, l) in lines {
        let toks: Vec<&str> = l.split(',').collect();
        if toks.len() != cols.len() {
            return Err(format!("{label}: line {}: {} fields, the column line has {}", i + 1, toks.len(), cols.len()));
        }
        let mut v = [0.0f64; 11];
        for (j, &k) in idx.iter().enumerate() {
            let x: f64 = toks[k].trim().parse().map_err(|_| format!("{label}: line {}: '{}' is not a number", i + 1, toks[k]))?;
            if !x.is_finite() {
                return Err(format!("{label}: line {}: '{}' is not finite", i + 1, toks[k]));
            }
            v[j] = x;
        }
        let r = Row {
            l_um: v[0],
            vds_v: v[1],
            vsb_v: v[2],
            vgs_v: v[3],
            id_per_w_a_per_m: v[4],
            gm_id_per_v: v[5],
            gm_gds: v[6],
            ft_hz: v[7],
            vt_v: v[8],
            cgg_per_w_f_per_m: v[9],
            cdd_per_w_f_per_m: v[10],
        };
        if r.id_per_w_a_per_m <= 0.0 || r.gm_id_per_v <= 0.0 {
            return Err(format!("{label}: line {}: a current or gm/ID that is not positive", i + 1));
        }
        curves.entry(key(r.l_um, r.vds_v, r.vsb_v)).or_insert_with(|| Curve { rows: Vec::new() }).rows.push(r);
    }
    if curves.is_empty() {
        return Err(format!("{label}: no rows"));
    }
    let mut ls: Vec<f64> = curves.keys().map(|k| k.0 as f64 / 1000.0).collect();
    let mut vdss: Vec<f64> = curves.keys().map(|k| k.1 as f64 / 1000.0).collect();
    let mut vsbs: Vec<f64> = curves.keys().map(|k| k.2 as f64 / 1000.0).collect();
    for v in [&mut ls, &mut vdss, &mut vsbs] {
        v.sort_by(|a, b| a.partial_cmp(b).unwrap());
        v.dedup();
    }
    if curves.len() != ls.len() * vdss.len() * vsbs.len() {
        return Err(format!("{label}: {} curves, a full grid of {} L x {} VDS x {} VSB has {}", curves.len(), ls.len(), vdss.len(), vsbs.len(), ls.len() * vdss.len() * vsbs.len()));
    }
    for (k, c) in &curves {
        if c.rows.len() != VGS_POINTS {
            return Err(format!("{label}: curve L {} nm, VDS {} mV, VSB {} mV has {} points, not {VGS_POINTS}", k.0, k.1, k.2, c.rows.len()));
        }
        for (j, r) in c.rows.iter().enumerate() {
            if ((r.vgs_v * 1000.0).round() as i64) != j as i64 * VGS_STEP_MV as i64 {
                return Err(format!("{label}: curve L {} nm, VDS {} mV, VSB {} mV: point {j} is at VGS {}", k.0, k.1, k.2, r.vgs_v));
            }
        }
    }
    Ok(Table { device: device.to_string(), corner: corner.to_string(), label: label.to_string(), w_um, curves, ls, vdss, vsbs })
}

/// The `W = 5 um` of the `# device:` header line.
fn header_width(text: &str) -> Option<f64> {
    let line = text.lines().take_while(|l| l.starts_with('#')).find(|l| l.starts_with("# device:"))?;
    let rest = &line[line.find("W = ")? + 4..];
    let w: f64 = rest.split_whitespace().next()?.parse().ok()?;
    (w.is_finite() && w > 0.0).then_some(w)
}

/// A missing table names the valid devices and corners and the tables present.
pub fn load_table(dir: &Path, device: &str, corner: &str) -> Result<Table, String> {
    load_table_on(dir, device, corner, &wide())
}

pub fn load_table_on(dir: &Path, device: &str, corner: &str, grid: &Grid) -> Result<Table, String> {
    check_device_corner(device, corner)?;
    let p = table_path_on(dir, device, corner, grid);
    let text = std::fs::read_to_string(&p).map_err(|e| {
        let mut present: Vec<String> = std::fs::read_dir(dir)
            .map(|rd| {
                rd.filter_map(|x| x.ok())
                    .filter_map(|x| x.file_name().to_str().and_then(|n| n.strip_suffix(".csv")).map(str::to_string))
                    .filter(|n| DEVICES.iter().any(|d| corners().iter().any(|c| *n == format!("{d}_{}{}", c.name, grid.suffix))))
                    .collect()
            })
            .unwrap_or_default();
        present.sort();
        let present = if present.is_empty() { "none".to_string() } else { present.join(", ") };
        format!(
            "{}: {e}; the devices are {}, the corners are {}; tables in {}: {present}",
            p.display(),
            DEVICES.join(", "),
            corner_names().join(", "),
            dir.display()
        )
    })?;
    parse_table(&text, &p.display().to_string(), device, corner)
}

//---- look-up -----------------------------------------------------------------

/// What a look-up returns.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Lookup {
    pub id_per_w_a_per_m: f64,
    pub vgs_v: f64,
    pub gm_gds: f64,
    pub ft_hz: f64,
    pub vt_v: f64,
}

/// (lo index, hi index, weight of hi), the weight in ln x where `log` is set.
/// Outside the grid is an error, never an extrapolation.
fn bracket(grid: &[f64], x: f64, log: bool, what: &str, label: &str) -> Result<(usize, usize, f64), String> {
    let eps = 1e-9;
    if x < grid[0] - eps || x > grid[grid.len() - 1] + eps {
        return Err(format!("{label}: {what} = {x} is outside the table's {} .. {}", grid[0], grid[grid.len() - 1]));
    }
    for i in 0..grid.len() {
        if (grid[i] - x).abs() <= eps {
            return Ok((i, i, 0.0));
        }
    }
    let i = grid.iter().rposition(|g| *g < x).unwrap();
    let (a, b) = (grid[i], grid[i + 1]);
    let t = if log { (x.ln() - a.ln()) / (b.ln() - a.ln()) } else { (x - a) / (b - a) };
    Ok((i, i + 1, t))
}

impl Curve {
    /// The look-up on one curve: the VGS above the peak of gm/ID where gm/ID equals
    /// the request, linear between the two bracketing points (ID/W in ln).
    pub fn at_gm_id(&self, gm_id: f64, what: &str) -> Result<Lookup, String> {
        let r = &self.rows;
        let kmax = (0..r.len()).fold(0, |m, k| if r[k].gm_id_per_v > r[m].gm_id_per_v { k } else { m });
        let gmax = r[kmax].gm_id_per_v;
        let gmin = r[r.len() - 1].gm_id_per_v;
        if gm_id > gmax {
            return Err(format!("{what}: gm/ID = {gm_id} /V is above the table's largest, {gmax:.4} /V"));
        }
        if gm_id < gmin {
            return Err(format!("{what}: gm/ID = {gm_id} /V is below the table's smallest, {gmin:.4} /V (VGS = 1.2 V)"));
        }
        for k in kmax..r.len() - 1 {
            let (a, b) = (&r[k], &r[k + 1]);
            if a.gm_id_per_v >= gm_id && gm_id >= b.gm_id_per_v {
                let t = if a.gm_id_per_v == b.gm_id_per_v { 0.0 } else { (a.gm_id_per_v - gm_id) / (a.gm_id_per_v - b.gm_id_per_v) };
                let lin = |x: f64, y: f64| x + t * (y - x);
                return Ok(Lookup {
                    id_per_w_a_per_m: (lin(a.id_per_w_a_per_m.ln(), b.id_per_w_a_per_m.ln())).exp(),
                    vgs_v: lin(a.vgs_v, b.vgs_v),
                    gm_gds: lin(a.gm_gds, b.gm_gds),
                    ft_hz: lin(a.ft_hz, b.ft_hz),
                    vt_v: lin(a.vt_v, b.vt_v),
                });
            }
        }
        Err(format!("{what}: gm/ID = {gm_id} /V not crossed above the peak (the curve is not monotonic)"))
    }

    /// The row where ID/W equals `j`, linear in ln(ID/W) between points.
    pub fn at_id_per_w(&self, j: f64, what: &str) -> Result<Row, String> {
        let r = &self.rows;
        let (lo, hi) = (r[0].id_per_w_a_per_m, r[r.len() - 1].id_per_w_a_per_m);
        if !(j >= lo && j <= hi) {
            return Err(format!("{what}: ID/W = {j:.4e} A/m is outside the table's {lo:.4e} .. {hi:.4e} A/m"));
        }
        for k in 0..r.len() - 1 {
            let (a, b) = (r[k].id_per_w_a_per_m, r[k + 1].id_per_w_a_per_m);
            if a <= j && j <= b && b > a {
                let t = (j.ln() - a.ln()) / (b.ln() - a.ln());
                return self.at_vgs(r[k].vgs_v + t * (r[k + 1].vgs_v - r[k].vgs_v), what);
            }
        }
        Err(format!("{what}: ID/W = {j:.4e} A/m is not crossed (the curve is not monotonic)"))
    }

    /// Values at a VGS on the grid's range, linear between points.
    pub fn at_vgs(&self, vgs: f64, what: &str) -> Result<Row, String> {
        let r = &self.rows;
        if vgs < r[0].vgs_v - 1e-9 || vgs > r[r.len() - 1].vgs_v + 1e-9 {
            return Err(format!("{what}: VGS = {vgs} V is outside the table's 0 .. 1.2 V"));
        }
        let step = VGS_STEP_MV as f64 / 1000.0;
        let k = ((vgs / step).floor() as usize).min(r.len() - 2);
        let t = (vgs - r[k].vgs_v) / step;
        let (a, b) = (&r[k], &r[k + 1]);
        let lin = |x: f64, y: f64| x + t * (y - x);
        Ok(Row {
            l_um: a.l_um,
            vds_v: a.vds_v,
            vsb_v: a.vsb_v,
            vgs_v: vgs,
            id_per_w_a_per_m: lin(a.id_per_w_a_per_m.ln(), b.id_per_w_a_per_m.ln()).exp(),
            gm_id_per_v: lin(a.gm_id_per_v, b.gm_id_per_v),
            gm_gds: lin(a.gm_gds, b.gm_gds),
            ft_hz: lin(a.ft_hz, b.ft_hz),
            vt_v: lin(a.vt_v, b.vt_v),
            cgg_per_w_f_per_m: lin(a.cgg_per_w_f_per_m, b.cgg_per_w_f_per_m),
            cdd_per_w_f_per_m: lin(a.cdd_per_w_f_per_m, b.cdd_per_w_f_per_m),
        })
    }
}

impl Table {
    fn curve(&self, li: usize, di: usize, bi: usize) -> &Curve {
        &self.curves[&key(self.ls[li], self.vdss[di], self.vsbs[bi])]
    }

    /// Weights in ln L, VDS and VSB over the bracketing grid points.
    fn interp<T, F>(&self, l_um: f64, vds: f64, vsb: f64, f: F, mix: fn(&[(f64, T)]) -> T) -> Result<T, String>
    where
        F: Fn(&Curve, &str) -> Result<T, String>,
    {
        let (l0, l1, tl) = bracket(&self.ls, l_um, true, "L (um)", &self.label)?;
        let (d0, d1, td) = bracket(&self.vdss, vds, false, "VDS (V)", &self.label)?;
        let (b0, b1, tb) = bracket(&self.vsbs, vsb, false, "VSB (V)", &self.label)?;
        let mut parts = Vec::new();
        for (li, wl) in [(l0, 1.0 - tl), (l1, tl)] {
            for (di, wd) in [(d0, 1.0 - td), (d1, td)] {
                for (bi, wb) in [(b0, 1.0 - tb), (b1, tb)] {
                    let w = wl * wd * wb;
                    if w == 0.0 {
                        continue;
                    }
                    let what = format!("{} at L {} um, VDS {} V, VSB {} V", self.label, self.ls[li], self.vdss[di], self.vsbs[bi]);
                    parts.push((w, f(self.curve(li, di, bi), &what)?));
                }
            }
        }
        Ok(mix(&parts))
    }

    /// Given L, VDS, VSB and gm/ID: ID/W, VGS, gm/gds, fT (and VT).
    pub fn lookup(&self, l_um: f64, vds: f64, vsb: f64, gm_id: f64) -> Result<Lookup, String> {
        if !(gm_id.is_finite() && gm_id > 0.0) {
            return Err(format!("{}: gm/ID = {gm_id} is not a positive number", self.label));
        }
        self.interp(l_um, vds, vsb, |c, w| c.at_gm_id(gm_id, w), |parts| {
            let mut o = Lookup { id_per_w_a_per_m: 0.0, vgs_v: 0.0, gm_gds: 0.0, ft_hz: 0.0, vt_v: 0.0 };
            for (w, p) in parts {
                o.id_per_w_a_per_m += w * p.id_per_w_a_per_m.ln();
                o.vgs_v += w * p.vgs_v;
                o.gm_gds += w * p.gm_gds;
                o.ft_hz += w * p.ft_hz;
                o.vt_v += w * p.vt_v;
            }
            o.id_per_w_a_per_m = o.id_per_w_a_per_m.exp();
            o
        })
    }

    /// The operating point of a current density, interpolated as `lookup` does.
    pub fn at_id_per_w(&self, l_um: f64, vds: f64, vsb: f64, j: f64) -> Result<Row, String> {
        if !(j.is_finite() && j > 0.0) {
            return Err(format!("{}: ID/W = {j} is not a positive number", self.label));
        }
        let parts_vgs = self.interp(l_um, vds, vsb, |c, w| c.at_id_per_w(j, w).map(|r| r.vgs_v), |parts| parts.iter().map(|(w, v)| w * v).sum::<f64>())?;
        // the mixed VGS sits between the curves' own, so look it up once more
        let row = self.at_vgs(l_um, vds, vsb, parts_vgs)?;
        Ok(Row { id_per_w_a_per_m: j, ..row })
    }

    /// The row at a VGS, interpolated over L, VDS, VSB as `lookup` does.
    pub fn at_vgs(&self, l_um: f64, vds: f64, vsb: f64, vgs: f64) -> Result<Row, String> {
        self.interp(l_um, vds, vsb, |c, w| c.at_vgs(vgs, w), |parts| {
            let mut o = parts[0].1;
            let mut ln_id = 0.0;
            o.gm_id_per_v = 0.0;
            o.gm_gds = 0.0;
            o.ft_hz = 0.0;
            o.vt_v = 0.0;
            o.cgg_per_w_f_per_m = 0.0;
            for (w, p) in parts {
                ln_id += w * p.id_per_w_a_per_m.ln();
                o.gm_id_per_v += w * p.gm_id_per_v;
                o.gm_gds += w * p.gm_gds;
                o.ft_hz += w * p.ft_hz;
                o.vt_v += w * p.vt_v;
                o.cgg_per_w_f_per_m += w * p.cgg_per_w_f_per_m;
            }
            o.id_per_w_a_per_m = ln_id.exp();
            o
        })
    }
}

//---- corner picks ------------------------------------------------------------

/// The corner with the least gm/ID at a VGS (the first in the given order on a tie).
pub fn least_gm_id_at_vgs(tables: &[Table], l_um: f64, vds: f64, vsb: f64, vgs: f64) -> Result<(String, f64), String> {
    pick(tables, |t| t.at_vgs(l_um, vds, vsb, vgs).map(|r| r.gm_id_per_v), |a, b| a < b)
}

/// The corner with the greatest VT (the first in the given order on a tie).
pub fn greatest_vt(tables: &[Table], l_um: f64, vds: f64, vsb: f64) -> Result<(String, f64), String> {
    pick(tables, |t| t.at_vgs(l_um, vds, vsb, 0.6).map(|r| r.vt_v), |a, b| a > b)
}

fn pick<F>(tables: &[Table], f: F, better: fn(f64, f64) -> bool) -> Result<(String, f64), String>
where
    F: Fn(&Table) -> Result<f64, String>,
{
    let mut best: Option<(String, f64)> = None;
    for t in tables {
        let v = f(t)?;
        match &best {
            Some((_, b)) if !better(v, *b) => {}
            _ => best = Some((t.corner.clone(), v)),
        }
    }
    best.ok_or_else(|| "no tables to pick a corner from".to_string())
}

//---- plots -------------------------------------------------------------------

/// gm/ID vs ID/W, gm/gds vs gm/ID and fT vs gm/ID at VDS 0.6 V, VSB 0 V.
pub fn plots(t: &Table, table_file: &str) -> Result<Vec<(String, crate::plot::Plot)>, String> {
    use crate::plot::{Plot, Scale, Series};
    let ls = [0.13, 0.5, 2.0, 10.0];
    let (vds, vsb) = (0.6, 0.0);
    let mut a = Vec::new();
    let mut b = Vec::new();
    let mut c = Vec::new();
    for &l in &ls {
        let curve = t
            .curves
            .get(&key(l, vds, vsb))
            .ok_or_else(|| format!("{}: no curve at L {l} um, VDS {vds} V, VSB {vsb} V", t.label))?;
        let r = &curve.rows;
        let kmax = (0..r.len()).fold(0, |m, k| if r[k].gm_id_per_v > r[m].gm_id_per_v { k } else { m });
        let label = format!("L = {} um", crate::num::fmt_num(l));
        a.push(Series { label: label.clone(), points: r.iter().map(|x| (x.id_per_w_a_per_m, x.gm_id_per_v)).collect() });
        b.push(Series { label: label.clone(), points: r[kmax..].iter().map(|x| (x.gm_id_per_v, x.gm_gds)).collect() });
        c.push(Series { label, points: r[kmax..].iter().map(|x| (x.gm_id_per_v, x.ft_hz)).collect() });
    }
    let caption = format!("run: ibapixelsizer plot-tables on {table_file} (made by ibapixelsizer characterise); VDS {vds} V, VSB {vsb} V");
    let title = |q: &str| format!("{} {}: {q}", t.device, t.corner);
    Ok(vec![
        ("gm_id_vs_id_per_w".to_string(), Plot { title: title("gm/ID vs ID/W"), caption: caption.clone(), x_label: "ID/W (A/m = uA/um)".into(), y_label: "gm/ID (1/V)".into(), x_scale: Scale::Log10, y_scale: Scale::Linear, series: a }),
        ("gm_gds_vs_gm_id".to_string(), Plot { title: title("gm/gds vs gm/ID"), caption: caption.clone(), x_label: "gm/ID (1/V)".into(), y_label: "gm/gds".into(), x_scale: Scale::Linear, y_scale: Scale::Log10, series: b }),
        ("ft_vs_gm_id".to_string(), Plot { title: title("fT vs gm/ID"), caption, x_label: "gm/ID (1/V)".into(), y_label: "fT (Hz)".into(), x_scale: Scale::Linear, y_scale: Scale::Log10, series: c }),
    ])
}
