//------------------------------------------------------------------------------
// size.rs  integrator sizer with its printed trace
//------------------------------------------------------------------------------

use crate::char::gmid::Table;
use crate::char::noise::{band_rms, NoiseTable};
use crate::num::{fmt_num, fmt_sig, parse_eng};
use crate::spec::Spec;
use serde::{Deserialize, Serialize};
use std::fmt::Write as _;

//---- trace and views ---------------------------------------------------------

/// One traced value: where it comes from and what went in. Every size an emitter
/// writes is one, keyed `<instance>.<param>`, and check-trace holds the netlist to it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Trace {
    /// `<instance>.<param>` for a size (M1.w), or a figure name (timing.t_int_us).
    pub key: String,
    pub value: f64,
    pub unit: String,
    /// The equation or the spec key.
    pub source: String,
    /// The inputs, as `name = value unit`.
    pub inputs: Vec<String>,
}

/// A device of a cell, in kit terms.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Device {
    /// Instance name without the SPICE prefix: M1, SAN, Cint.
    pub name: String,
    /// sg13_lv_nmos, sg13_lv_pmos or cap_cmim.
    pub model: String,
    /// Nets in the model's terminal order: d g s b for a MOS, plus minus for a MIM.
    pub nets: Vec<String>,
    /// Parameters in emitted order: w, l, ng, m for a MOS; w, l, m for a MIM. Values in
    /// um for lengths, plain numbers for ng and m.
    pub params: Vec<(String, f64)>,
}

impl Device {
    pub fn param(&self, name: &str) -> Option<f64> {
        self.params.iter().find(|(n, _)| n == name).map(|(_, v)| *v)
    }
    pub fn is_mos(&self) -> bool {
        self.model == MODEL_NMOS || self.model == MODEL_PMOS
    }
}

/// A cell: its ports in order and its devices.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

/// What `size` writes to build/sizes.toml and the emitters read.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Sizes {
    pub generator: String,
    /// The spec file sized, or the embedded default's label.
    #[serde(default)]
    pub spec: String,
    /// Only the embedded default spec writes the committed views in cells/.
    #[serde(default)]
    pub default_spec: bool,
    /// The tables' corner of every look-up.
    #[serde(default)]
    pub corner: String,
    /// The process kit under PDK_ROOT (spec kit.name).
    pub kit: String,
    pub cells: Vec<Cell>,
    pub trace: Vec<Trace>,
}

//---- kit models and ports ----------------------------------------------------

pub const MODEL_NMOS: &str      = "sg13_lv_nmos";
pub const MODEL_PMOS: &str      = "sg13_lv_pmos";
pub const MODEL_CMIM: &str      = "cap_cmim";
pub const KIT_MODELS: [&str; 3] = [MODEL_NMOS, MODEL_PMOS, MODEL_CMIM];

/// Subcircuit order. S1 is M1's own source pin, joined to VSS by the level above,
/// so that a testbench can measure I(M1); D1 is the M1-M2 net.
pub const INTEGRATOR_PORTS: [&str; 16] = [
    "G", "D1", "S1", "D", "INT", "VRST", "VCAS", "VB", "PHA", "PHAN", "PHB", "PHBN", "PHR",
    "PHRN", "VDD", "VSS",
];

//---- kit MIM coefficients ----------------------------------------------------

/// cmim_caspec (F/m^2) and cmim_cpspec (F/m) of the kit's PCell technology file.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MimCoefficients {
    pub ca_ff_per_um2: f64,
    pub cp_ff_per_um: f64,
    pub source: &'static str,
}

pub const MIM_TECH_FILE: &str =
    "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json";

pub fn mim_coefficients(tech_json: &str) -> Result<MimCoefficients, String> {
    let ca = json_eng_value(tech_json, "cmim_caspec")?; // F/m^2
    let cp = json_eng_value(tech_json, "cmim_cpspec")?; // F/m
    // F/m^2 to fF/um^2 and F/m to fF/um
    Ok(MimCoefficients {
        ca_ff_per_um2: ca * 1e3,
        cp_ff_per_um: cp * 1e9,
        source: MIM_TECH_FILE,
    })
}

/// `"key": "<number><suffix>"`, found once.
fn json_eng_value(text: &str, key: &str) -> Result<f64, String> {
    let pat = format!("\"{key}\"");
    let mut found = None;
    for line in text.lines() {
        if let Some(pos) = line.find(&pat) {
            if found.is_some() {
                return Err(format!("{MIM_TECH_FILE}: key {key} appears twice"));
            }
            let rest = &line[pos + pat.len()..];
            let rest = rest.trim_start().strip_prefix(':').ok_or_else(|| {
                format!("{MIM_TECH_FILE}: key {key}: no ':' after the key")
            })?;
            let v = rest.trim().trim_end_matches(',').trim().trim_matches('"');
            found = Some(parse_eng(v).map_err(|e| format!("{MIM_TECH_FILE}: key {key}: {e}"))?);
        }
    }
    found.ok_or_else(|| format!("{MIM_TECH_FILE}: key {key} not found"))
}

//---- tracer ------------------------------------------------------------------

struct Tracer {
    trace: Vec<Trace>,
}

impl Tracer {
    fn add(&mut self, key: &str, value: f64, unit: &str, source: &str, inputs: &[(&str, f64, &str)]) -> f64 {
        self.trace.push(Trace {
            key: key.to_string(),
            value,
            unit: unit.to_string(),
            source: source.to_string(),
            inputs: inputs
                .iter()
                .map(|(n, v, u)| if u.is_empty() { format!("{n} = {}", fmt_sig(*v, 4)) } else { format!("{n} = {} {u}", fmt_sig(*v, 4)) })
                .collect(),
        });
        value
    }
}

/// The 5 nm drawing grid ("SG13G2 Layout Rules", section 3.1).
fn grid_um(v: f64) -> f64 {
    (v * 200.0).round() / 200.0
}

//---- inputs ------------------------------------------------------------------

/// The corners every row of the specification is judged at.
pub const JUDGED_CORNERS: [&str; 6] = ["tt_27", "tt_45", "ff_27", "ff_45", "ss_27", "ss_45"];

/// The wide and narrow tables of both devices at the sizing corner, and every
/// judged corner's tables for the predictions.
pub struct SizingTables {
    pub nmos: Table,
    pub pmos: Table,
    pub nmos_narrow: Table,
    pub pmos_narrow: Table,
    pub corners: Vec<CornerTables>,
}

/// One judged corner's gm/ID and noise tables.
pub struct CornerTables {
    pub corner: String,
    pub nmos: Table,
    pub pmos: Table,
    pub nmos_narrow: Table,
    pub pmos_narrow: Table,
    pub nmos_noise: NoiseTable,
    pub pmos_noise: NoiseTable,
}

impl SizingTables {
    pub fn load(dir: &std::path::Path, corner: &str) -> Result<SizingTables, String> {
        use crate::char::gmid::{load_table_on, narrow, wide};
        Ok(SizingTables {
            nmos: load_table_on(dir, MODEL_NMOS, corner, &wide())?,
            pmos: load_table_on(dir, MODEL_PMOS, corner, &wide())?,
            nmos_narrow: load_table_on(dir, MODEL_NMOS, corner, &narrow())?,
            pmos_narrow: load_table_on(dir, MODEL_PMOS, corner, &narrow())?,
            corners: JUDGED_CORNERS.iter().map(|c| CornerTables::load(dir, c)).collect::<Result<_, _>>()?,
        })
    }
}

impl CornerTables {
    pub fn load(dir: &std::path::Path, corner: &str) -> Result<CornerTables, String> {
        use crate::char::gmid::{load_table_on, narrow, wide};
        use crate::char::noise::load_noise_table;
        Ok(CornerTables {
            corner: corner.to_string(),
            nmos: load_table_on(dir, MODEL_NMOS, corner, &wide())?,
            pmos: load_table_on(dir, MODEL_PMOS, corner, &wide())?,
            nmos_narrow: load_table_on(dir, MODEL_NMOS, corner, &narrow())?,
            pmos_narrow: load_table_on(dir, MODEL_PMOS, corner, &narrow())?,
            nmos_noise: load_noise_table(dir, MODEL_NMOS, corner)?,
            pmos_noise: load_noise_table(dir, MODEL_PMOS, corner)?,
        })
    }
}

/// The Pelgrom coefficients of fit-pelgrom.
pub struct Mismatch {
    pub nmos: crate::char::pelgrom::Coefficients,
    pub pmos: crate::char::pelgrom::Coefficients,
    pub label: String,
}

impl Mismatch {
    pub fn load(path: &std::path::Path) -> Result<Mismatch, String> {
        let label = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{label}: {e}"))?;
        Ok(Mismatch {
            nmos: crate::char::pelgrom::read_coefficients(&text, &label, MODEL_NMOS)?,
            pmos: crate::char::pelgrom::read_coefficients(&text, &label, MODEL_PMOS)?,
            label,
        })
    }
}

//---- look-ups and mismatch ---------------------------------------------------

/// One device's sigma(I)/I from the Pelgrom coefficients, W and L terms included.
fn sigma_i(t: &mut Tracer, dev: &str, c: &crate::char::pelgrom::Coefficients, label: &str, w: f64, l: f64, gm_id: f64) -> f64 {
    let (si, svt, sb) = c.sigma_i_over_i(w, l, gm_id);
    t.add(
        &format!("{dev}.sigma_i_pct"),
        si * 100.0,
        "%",
        &format!(
            "sigma(I)/I = sqrt((gm/ID * sigma_VT)^2 + sigma_beta^2), one device: sigma^2 = (A^2/(W L) + (s_W/W)^2 + (s_L/L)^2)/2 for VT and beta (pair coefficients of {label}, {})",
            c.device
        ),
        &[
            ("W", w, "um"),
            ("L", l, "um"),
            ("gm/ID", gm_id, "1/V"),
            ("A_VT", c.a_vt_mv_um, "mV um"),
            ("A_beta", c.a_beta_pct_um, "% um"),
            ("s_W,beta", c.s_w_beta_nm, "nm"),
            ("s_L,beta", c.s_l_beta_nm, "nm"),
            ("sigma_VT", svt * 1e3, "mV"),
            ("sigma_beta", sb * 100.0, "%"),
        ],
    );
    si
}

/// A MOS sized by look-up, and the bias that check-sizes holds it to.
pub struct SizedMos {
    /// drawn on the narrow table
    pub narrow: bool,
    pub w_um: f64,
    pub ng: f64,
    pub ng_source: String,
    pub gm_id_per_v: f64,
}

/// The target gm/ID gives the width, and the table whose finger width lies nearest
/// the drawn one gives the operating point. The kit's current per width moves with
/// the finger width, so M1 is drawn in unit fingers of the wide table's width.
#[allow(clippy::too_many_arguments)]
fn size_mos(t: &mut Tracer, dev: &str, wide: &Table, narrow: &Table, i_ua: f64, l_um: f64, vds: f64, gm_id: f64, unit_fingers: bool, keys: [&str; 3]) -> Result<SizedMos, String> {
    let outside = |e: String| {
        let (key, v) = if e.contains("L (um)") {
            (keys[1], l_um)
        } else if e.contains("VDS (V)") {
            (keys[2], vds)
        } else {
            (keys[0], gm_id)
        };
        format!("spec key {key} = {} ({dev}) is outside the table: {e}", fmt_num(v))
    };

    // target look-up in the wide table
    let lk = wide.lookup(l_um, vds, 0.0, gm_id).map_err(outside)?;
    let what = |tb: &Table| {
        format!(
            "lookup {} (corner {}, W = {} um, L = {} um, VDS = {} V, VSB = 0 V, gm/ID = {} /V)",
            tb.label, tb.corner, fmt_num(tb.w_um), fmt_num(l_um), fmt_num(vds), fmt_num(gm_id)
        )
    };
    let inputs = [("L", l_um, "um"), ("VDS", vds, "V"), ("VSB", 0.0, "V"), ("gm/ID", gm_id, "1/V")];
    let idw = t.add(&format!("{dev}.id_per_w_a_per_m"), lk.id_per_w_a_per_m, "A/m", &what(wide), &inputs);
    let w_need = i_ua / idw;

    // drawn width and the table it stands on
    let ceil_10nm = |w: f64| ((w / 0.01 - 1e-9).ceil() * 0.01 * 1000.0).round() / 1000.0;
    let (table, w, ng, j_used, w_source, ng_source) = if unit_fingers {
        let ng = (w_need / wide.w_um).round().max(1.0);
        let w = ng * wide.w_um;
        let src = format!("W = ng * W_finger, fingers of the table's width, ng = round(I / (ID/W) / W_finger); ID/W from {}", what(wide));
        (wide, w, ng, idw, src, format!("ng = round(W_needed / W_finger), W_needed = {} um", fmt_sig(w_need, 4)))
    } else {
        let lk_n = narrow.lookup(l_um, vds, 0.0, gm_id).map_err(outside)?;
        let w_n = i_ua / lk_n.id_per_w_a_per_m;
        let miss = |w: f64, tb: &Table| (w / tb.w_um).ln().abs();
        if miss(w_n, narrow) < miss(w_need, wide) {
            let src = format!("W = I / (ID/W), rounded up to whole 10 nm; the {} um table lies nearest; ID/W from {}", fmt_num(narrow.w_um), what(narrow));
            (narrow, ceil_10nm(w_n), 1.0, lk_n.id_per_w_a_per_m, src, "single finger".to_string())
        } else {
            let src = format!("W = I / (ID/W), rounded up to whole 10 nm; the {} um table lies nearest; ID/W from {}", fmt_num(wide.w_um), what(wide));
            (wide, ceil_10nm(w_need), 1.0, idw, src, "single finger".to_string())
        }
    };
    t.add(&format!("{dev}.w"), w, "um", &w_source, &[("I", i_ua, "uA"), ("ID/W", j_used, "A/m"), ("W_table", table.w_um, "um")]);

    // operating point at the drawn width
    let row = table.at_id_per_w(l_um, vds, 0.0, i_ua / w).map_err(outside)?;
    let op = format!("{} at ID/W = I/W (corner {}, W = {} um)", table.label, table.corner, fmt_num(table.w_um));
    let op_inputs = [("I", i_ua, "uA"), ("W", w, "um"), ("L", l_um, "um"), ("VDS", vds, "V")];
    t.add(&format!("{dev}.id_ua"), i_ua, "uA", "spec sizing.i_m1_ua", &[]);
    t.add(&format!("{dev}.vds_v"), vds, "V", &format!("spec {}", keys[2]), &[]);
    t.add(&format!("{dev}.vsb_v"), 0.0, "V", "source on its bulk", &[]);
    t.add(&format!("{dev}.vgs_v"), row.vgs_v, "V", &op, &op_inputs);
    let gm_id_drawn = t.add(&format!("{dev}.gm_id_per_v"), row.gm_id_per_v, "1/V", &op, &op_inputs);
    t.add(&format!("{dev}.gm_us"), gm_id_drawn * i_ua, "uS", "gm = gm/ID * I", &[("gm/ID", gm_id_drawn, "1/V"), ("I", i_ua, "uA")]);
    t.add(&format!("{dev}.gm_gds"), row.gm_gds, "", &op, &op_inputs);
    t.add(&format!("{dev}.ft_hz"), row.ft_hz, "Hz", &op, &op_inputs);
    Ok(SizedMos { narrow: table.w_um < wide.w_um, w_um: w, ng, ng_source, gm_id_per_v: gm_id_drawn })
}

//---- predictions per corner --------------------------------------------------

/// One device at a judged corner: its gm and its gate-referred noise densities.
struct AtCorner {
    gm_us: f64,
    vn_10hz: f64,
    vn_1k: f64,
}

/// Noise is read at the VGS where the wide table carries the device's own current
/// density, so that a narrow device keeps its inversion level and its gm.
#[allow(clippy::too_many_arguments)]
fn at_corner(dev: &str, m: &SizedMos, wide: &Table, narrow: &Table, noise: &NoiseTable, i_ua: f64, l_um: f64, vds: f64) -> Result<AtCorner, String> {
    let j = i_ua / m.w_um;
    let own = if m.narrow { narrow } else { wide };
    let row = own.at_id_per_w(l_um, vds, 0.0, j).map_err(|e| format!("{dev}: {e}"))?;
    let vgs_wide = if m.narrow { wide.at_id_per_w(l_um, vds, 0.0, j).map_err(|e| format!("{dev}: {e}"))?.vgs_v } else { row.vgs_v };
    let p = noise.at(l_um, vds, vgs_wide, m.w_um).map_err(|e| format!("{dev}: {e}"))?;
    Ok(AtCorner { gm_us: row.gm_id_per_v * i_ua, vn_10hz: p.vn_10hz_v_per_rthz, vn_1k: p.vn_1k_v_per_rthz })
}

/// gm1 and the noise of M1 and MB at G, at every judged corner. MB's drain noise
/// reaches G divided by gm1, so its density at G is vn_MB * gm_MB / gm1.
fn predictions(t: &mut Tracer, spec: &Spec, tables: &SizingTables, m1: &SizedMos, mb: &SizedMos) -> Result<(), String> {
    let sz = &spec.sizing;
    let (ap, lfp) = ((spec.bands.ap_low_hz, spec.bands.ap_high_hz), (spec.bands.lfp_low_hz, spec.bands.lfp_high_hz));
    for ct in &tables.corners {
        let c = &ct.corner;
        let a = at_corner("M1", m1, &ct.nmos, &ct.nmos_narrow, &ct.nmos_noise, sz.i_m1_ua, sz.m1_l_um, sz.m1_vds_v)?;
        let b = at_corner("MB", mb, &ct.pmos, &ct.pmos_narrow, &ct.pmos_noise, sz.i_m1_ua, sz.mb_l_um, sz.mb_vds_v)?;
        let from = format!("gm/ID at ID/W = I/W from the {c} tables");
        t.add(&format!("predict.{c}.gm1_us"), a.gm_us, "uS", &from, &[("I", sz.i_m1_ua, "uA"), ("W", m1.w_um, "um")]);
        t.add(&format!("predict.{c}.gm_mb_us"), b.gm_us, "uS", &from, &[("I", sz.i_m1_ua, "uA"), ("W", mb.w_um, "um")]);

        // densities at G
        let k = b.gm_us / a.gm_us;
        let noise_from = format!("noise tables at {c}, scaled to the drawn width; MB referred to G by gm_MB/gm1");
        let m1_1k = t.add(&format!("predict.{c}.m1_1k_nv"), a.vn_1k * 1e9, "nV/rtHz", &noise_from, &[("W", m1.w_um, "um"), ("L", sz.m1_l_um, "um")]);
        let mb_1k = t.add(&format!("predict.{c}.mb_1k_nv"), b.vn_1k * k * 1e9, "nV/rtHz", &noise_from, &[("gm_MB/gm1", k, "")]);
        t.add(&format!("predict.{c}.m1_mb_1k_nv"), m1_1k.hypot(mb_1k), "nV/rtHz", "sqrt(M1^2 + MB^2)", &[]);

        // bands
        let band = |lo_hi: (f64, f64)| {
            let m1_v = band_rms(a.vn_10hz, a.vn_1k, lo_hi.0, lo_hi.1);
            let mb_v = band_rms(b.vn_10hz * k, b.vn_1k * k, lo_hi.0, lo_hi.1);
            (m1_v * 1e6, mb_v * 1e6)
        };
        let band_from = "integral of S = S_w + K/f through the densities at 10 Hz and 1 kHz";
        for (name, lo_hi) in [("ap", ap), ("lfp", lfp)] {
            let (m1_v, mb_v) = band(lo_hi);
            let inputs = [("f_lo", lo_hi.0, "Hz"), ("f_hi", lo_hi.1, "Hz")];
            t.add(&format!("predict.{c}.m1_{name}_uvrms"), m1_v, "uVrms", band_from, &inputs);
            t.add(&format!("predict.{c}.mb_{name}_uvrms"), mb_v, "uVrms", band_from, &inputs);
            t.add(&format!("predict.{c}.m1_mb_{name}_uvrms"), m1_v.hypot(mb_v), "uVrms", "sqrt(M1^2 + MB^2), electrode, kT/C and servo not in yet", &inputs);
        }
    }
    Ok(())
}

//---- integrator --------------------------------------------------------------

/// Sizes from the spec, the kit's MIM coefficients, the tables and the Pelgrom fit.
pub fn size_integrator(spec: &Spec, mim: &MimCoefficients, tables: &SizingTables, mm: &Mismatch) -> Result<Sizes, String> {
    let mut t = Tracer { trace: Vec::new() };
    let sz = &spec.sizing;
    let tm = &spec.timing;
    for tb in [&tables.nmos, &tables.pmos, &tables.nmos_narrow, &tables.pmos_narrow] {
        if tb.corner != sz.corner {
            return Err(format!("sizing table {} is at {}, the spec asks for {}", tb.label, tb.corner, sz.corner));
        }
    }

    // timing

    let n = spec.readout.pixels_per_line as f64;
    let t_f = t.add(
        "timing.t_frame_us",
        n * spec.readout.slot_us,
        "us",
        "T_f = N * T_slot",
        &[("N", n, ""), ("T_slot", spec.readout.slot_us, "us")],
    );
    let t_dump_ns = t.add(
        "timing.t_dump_ns",
        tm.t_nov_ns + tm.t_ov_ns + tm.t_nov_ns + tm.t_reset_ns + tm.t_nov_ns + tm.t_ov_ns,
        "ns",
        "T_dump = t_nov + t_ov + t_nov + t_reset + t_nov + t_ov (SS opens .. SB opens)",
        &[
            ("t_nov", tm.t_nov_ns, "ns"),
            ("t_ov", tm.t_ov_ns, "ns"),
            ("t_reset", tm.t_reset_ns, "ns"),
        ],
    );
    let t_int = t.add(
        "timing.t_int_us",
        t_f - t_dump_ns / 1000.0,
        "us",
        "T_int = T_f - T_dump",
        &[("T_f", t_f, "us"), ("T_dump", t_dump_ns, "ns")],
    );
    let cint_pf = spec.integrator.cint_pf;

    // Cint, one square cap_cmim
    let c_ff = cint_pf * 1000.0;
    let (ca, cp) = (mim.ca_ff_per_um2, mim.cp_ff_per_um);
    let side = grid_um((-4.0 * cp + (16.0 * cp * cp + 4.0 * ca * c_ff).sqrt()) / (2.0 * ca));
    let eq_side = "s = (-4 Cp + sqrt(16 Cp^2 + 4 Ca C)) / (2 Ca), on the 5 nm grid";
    let side_inputs = [("C", c_ff, "fF"), ("Ca", ca, "fF/um^2"), ("Cp", cp, "fF/um")];
    t.add("Cint.w", side, "um", eq_side, &side_inputs);
    t.add("Cint.l", side, "um", eq_side, &side_inputs);
    t.add("Cint.m", 1.0, "", "one unit (a unit array comes with the pixel)", &[]);
    t.add(
        "Cint.c_ff",
        ca * side * side + cp * 4.0 * side,
        "fF",
        "C = Ca*s^2 + Cp*4*s",
        &[("s", side, "um"), ("Ca", ca, "fF/um^2"), ("Cp", cp, "fF/um")],
    );

    // M1 and MB by look-up, I(MB) = I(M1)
    let m1_keys = ["sizing.gm_id_m1_per_v", "sizing.m1_l_um", "sizing.m1_vds_v"];
    let mb_keys = ["sizing.gm_id_mb_per_v", "sizing.mb_l_um", "sizing.mb_vds_v"];
    let m1 = size_mos(&mut t, "M1", &tables.nmos, &tables.nmos_narrow, sz.i_m1_ua, sz.m1_l_um, sz.m1_vds_v, sz.gm_id_m1_per_v, true, m1_keys)?;
    let mb = size_mos(&mut t, "MB", &tables.pmos, &tables.pmos_narrow, sz.i_m1_ua, sz.mb_l_um, sz.mb_vds_v, sz.gm_id_mb_per_v, false, mb_keys)?;
    let (m1_w, mb_w) = (m1.w_um, mb.w_um);

    // gain at the drawn M1
    let gm1 = m1.gm_id_per_v * sz.i_m1_ua;
    t.add(
        "integrator.g_int",
        gm1 * 1e-6 * t_int * 1e-6 / (cint_pf * 1e-12),
        "V/V",
        "G_int = gm1 * T_int / Cint",
        &[("gm1", gm1, "uS"), ("T_int", t_int, "us"), ("Cint", cint_pf, "pF")],
    );

    // The servo sets I(M1) = I(MB), so MB's current error is the gain's. M1's VT
    // error moves G and not gm1, because gm/ID is 1/(n UT) in weak inversion.
    sigma_i(&mut t, "M1", &mm.nmos, &mm.label, m1_w, sz.m1_l_um, m1.gm_id_per_v);
    let s_mb = sigma_i(&mut t, "MB", &mm.pmos, &mm.label, mb_w, sz.mb_l_um, mb.gm_id_per_v);
    t.add(
        "integrator.gain_spread_pct",
        s_mb * 100.0,
        "%",
        "sigma(G_int)/G_int = sigma(I_MB)/I_MB, against row 3 (<= 3%); the k:1 mirror's reference and Cint's mismatch are not in yet (not built)",
        &[("sigma(I_MB)/I_MB", s_mb * 100.0, "%"), ("row 3 limit", 3.0, "%")],
    );

    predictions(&mut t, spec, tables, &m1, &mb)?;

    let mut devices = Vec::new();
    let mut mos = |t: &mut Tracer, name: &str, model: &str, nets: [&str; 4], w: (f64, &str), l: (f64, &str), ng: (f64, &str)| {
        if !w.1.is_empty() {
            t.add(&format!("{name}.w"), w.0, "um", w.1, &[]);
        }
        t.add(&format!("{name}.l"), l.0, "um", l.1, &[]);
        t.add(&format!("{name}.ng"), ng.0, "", ng.1, &[]);
        t.add(&format!("{name}.m"), 1.0, "", "one device", &[]);
        devices.push(Device {
            name: name.to_string(),
            model: model.to_string(),
            nets: nets.iter().map(|s| s.to_string()).collect(),
            params: vec![
                ("w".into(), w.0),
                ("l".into(), l.0),
                ("ng".into(), ng.0),
                ("m".into(), 1.0),
            ],
        });
    };
    let ng1 = (1.0, "single finger");
    // width traced by its look-up
    mos(&mut t, "M1", MODEL_NMOS, ["D1", "G", "S1", "VSS"],
        (m1_w, ""), (sz.m1_l_um, "spec sizing.m1_l_um"),
        (m1.ng, &m1.ng_source));
    mos(&mut t, "M2", MODEL_NMOS, ["D", "VCAS", "D1", "VSS"],
        (sz.m2_w_um, "spec sizing.m2_w_um (first cut)"), (sz.m2_l_um, "spec sizing.m2_l_um (first cut)"), ng1);
    mos(&mut t, "MB", MODEL_PMOS, ["D", "VB", "VDD", "VDD"],
        (mb_w, ""), (sz.mb_l_um, "spec sizing.mb_l_um"), (mb.ng, &mb.ng_source));
    let sw_w = (sz.sw_w_um, "spec sizing.sw_w_um (first cut)");
    let sw_l = (sz.sw_l_um, "spec sizing.sw_l_um (first cut)");
    // transmission gates SA (D-INT), SB (D-VRST), SR (INT-VRST)
    mos(&mut t, "SAN", MODEL_NMOS, ["INT", "PHA", "D", "VSS"], sw_w, sw_l, ng1);
    mos(&mut t, "SAP", MODEL_PMOS, ["INT", "PHAN", "D", "VDD"], sw_w, sw_l, ng1);
    mos(&mut t, "SBN", MODEL_NMOS, ["VRST", "PHB", "D", "VSS"], sw_w, sw_l, ng1);
    mos(&mut t, "SBP", MODEL_PMOS, ["VRST", "PHBN", "D", "VDD"], sw_w, sw_l, ng1);
    mos(&mut t, "SRN", MODEL_NMOS, ["VRST", "PHR", "INT", "VSS"], sw_w, sw_l, ng1);
    mos(&mut t, "SRP", MODEL_PMOS, ["VRST", "PHRN", "INT", "VDD"], sw_w, sw_l, ng1);
    devices.push(Device {
        name: "Cint".into(),
        model: MODEL_CMIM.into(),
        nets: vec!["INT".into(), "VSS".into()],
        params: vec![("w".into(), side), ("l".into(), side), ("m".into(), 1.0)],
    });
    // SR resets Cint to 0.1% in T_reset. The bound uses ln(1000) = 6.9 itself, and
    // the 7.6 of the plan is this bound with a margin.
    let ron_max = tm.t_reset_ns * 1e-9 / (1000f64.ln() * cint_pf * 1e-12) / 1e3;
    t.add(
        "SR.ron_max_kohm",
        ron_max,
        "kohm",
        "Ron(SR) <= T_reset / (ln(1000) * Cint); checked against the device tables later",
        &[("T_reset", tm.t_reset_ns, "ns"), ("Cint", cint_pf, "pF")],
    );

    Ok(Sizes {
        generator: "ibapixelsizer size".to_string(),
        spec: String::new(),
        default_spec: false,
        corner: sz.corner.clone(),
        kit: spec.kit.name.clone(),
        cells: vec![Cell {
            name: "integrator".to_string(),
            ports: INTEGRATOR_PORTS.iter().map(|s| s.to_string()).collect(),
            devices,
        }],
        trace: t.trace,
    })
}

//---- sizes file --------------------------------------------------------------

impl Sizes {
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
    pub fn trace_entry(&self, key: &str) -> Option<&Trace> {
        self.trace.iter().find(|t| t.key == key)
    }

    /// The printed trace, aligned, values to 4 significant digits.
    pub fn trace_table(&self) -> String {
        let rows: Vec<[String; 5]> = self
            .trace
            .iter()
            .map(|t| [t.key.clone(), fmt_sig(t.value, 4), t.unit.clone(), t.source.clone(), t.inputs.join(", ")])
            .collect();
        let head = ["key", "value", "unit", "from", "inputs"].map(str::to_string);
        let width = |i: usize| rows.iter().map(|r| r[i].chars().count()).chain([head[i].len()]).max().unwrap_or(0);
        let (wk, wv, wu) = (width(0), width(1), width(2));
        let mut s = String::new();
        let mut line = |r: &[String; 5]| {
            let tail = if r[4].is_empty() { r[3].clone() } else { format!("{}  [{}]", r[3], r[4]) };
            let _ = writeln!(s, "{:<wk$}  {:>wv$}  {:<wu$}  {}", r[0], r[1], r[2], tail);
        };
        line(&head);
        for r in &rows {
            line(r);
        }
        s
    }

    /// Serialize for build/sizes.toml, with a header naming the generator.
    pub fn to_toml(&self) -> Result<String, String> {
        let body = toml::to_string(self).map_err(|e| format!("sizes: {e}"))?;
        Ok(format!(
            "# Generated by `ibapixelsizer size` from the spec; do not edit.\n{body}"
        ))
    }

    pub fn from_toml(text: &str, label: &str) -> Result<Sizes, String> {
        toml::from_str(text).map_err(|e| format!("{label}: {e}"))
    }
}

//---- tests -------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const KIT_LINES: &str = "  \"cmim_caspec\": \"1.5m\",\n  \"cmim_cpspec\": \"40p\",\n";

    #[test]
    fn mim_coefficients_from_kit_text() {
        let m = mim_coefficients(KIT_LINES).unwrap();
        assert!((m.ca_ff_per_um2 - 1.5).abs() < 1e-12);
        assert!((m.cp_ff_per_um - 0.04).abs() < 1e-12);
        assert!(mim_coefficients("  \"cmim_caspec\": \"1.5m\",\n").is_err());
        assert!(mim_coefficients("  \"cmim_caspec\": \"x1.5m\",\n  \"cmim_cpspec\": \"40p\",\n").is_err());
    }
}
