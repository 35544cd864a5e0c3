//------------------------------------------------------------------------------
// size.rs  integrator sizer with its printed trace
//------------------------------------------------------------------------------

use crate::char::gmid::Table;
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

/// M1's (sg13_lv_nmos) and MB's (sg13_lv_pmos) tables at the sizing corner.
pub struct SizingTables {
    pub nmos: Table,
    pub pmos: Table,
}

impl SizingTables {
    pub fn load(dir: &std::path::Path, corner: &str) -> Result<SizingTables, String> {
        Ok(SizingTables {
            nmos: crate::char::gmid::load_table(dir, MODEL_NMOS, corner)?,
            pmos: crate::char::gmid::load_table(dir, MODEL_PMOS, corner)?,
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

/// One device's sigma(I)/I from the Pelgrom coefficients.
fn sigma_i(t: &mut Tracer, dev: &str, c: &crate::char::pelgrom::Coefficients, label: &str, w: f64, l: f64, gm_id: f64) -> f64 {
    let (si, svt, sb) = c.sigma_i_over_i(w, l, gm_id);
    t.add(
        &format!("{dev}.sigma_i_pct"),
        si * 100.0,
        "%",
        &format!(
            "sigma(I)/I = sqrt((gm/ID * sigma_VT)^2 + sigma_beta^2), one device: sigma_VT = sqrt(A_VT^2/(W L) + B_VT^2)/sqrt(2), sigma_beta likewise (pair coefficients of {label}, {})",
            c.device
        ),
        &[
            ("W", w, "um"),
            ("L", l, "um"),
            ("gm/ID", gm_id, "1/V"),
            ("A_VT", c.a_vt_mv_um, "mV um"),
            ("A_beta", c.a_beta_pct_um, "% um"),
            ("sigma_VT", svt * 1e3, "mV"),
            ("sigma_beta", sb * 100.0, "%"),
        ],
    );
    si
}

/// W = I / (ID/W), rounded up so each of `ng` fingers is a whole number of 10 nm.
/// A look-up outside the table names the spec key that asked for it.
#[allow(clippy::too_many_arguments)]
fn width_from_table(t: &mut Tracer, dev: &str, table: &Table, i_ua: f64, l_um: f64, vds: f64, gm_id: f64, ng: f64, keys: [&str; 3]) -> Result<f64, String> {
    let lk = table.lookup(l_um, vds, 0.0, gm_id).map_err(|e| {
        let (key, v) = if e.contains("L (um)") {
            (keys[1], l_um)
        } else if e.contains("VDS (V)") {
            (keys[2], vds)
        } else {
            (keys[0], gm_id)
        };
        format!("spec key {key} = {} ({dev}) is outside the table: {e}", fmt_num(v))
    })?;
    let what = format!(
        "lookup {} (corner {}, L = {} um, VDS = {} V, VSB = 0 V, gm/ID = {} /V)",
        table.label, table.corner, fmt_num(l_um), fmt_num(vds), fmt_num(gm_id)
    );
    let inputs = [("L", l_um, "um"), ("VDS", vds, "V"), ("VSB", 0.0, "V"), ("gm/ID", gm_id, "1/V")];
    let idw = t.add(&format!("{dev}.id_per_w_a_per_m"), lk.id_per_w_a_per_m, "A/m", &what, &inputs);
    t.add(&format!("{dev}.vgs_v"), lk.vgs_v, "V", &what, &inputs);
    t.add(&format!("{dev}.gm_gds"), lk.gm_gds, "", &what, &inputs);
    t.add(&format!("{dev}.ft_hz"), lk.ft_hz, "Hz", &what, &inputs);
    let step = 0.01 * ng;
    let w = ((i_ua / idw) / step - 1e-9).ceil() * step;
    let w = (w * 1000.0).round() / 1000.0;
    Ok(t.add(
        &format!("{dev}.w"),
        w,
        "um",
        &format!("W = I / (ID/W), rounded up to {} finger(s) of whole 10 nm; ID/W from {what}", ng),
        &[("I", i_ua, "uA"), ("ID/W", idw, "A/m"), ("ng", ng, "")],
    ))
}

//---- integrator --------------------------------------------------------------

/// Sizes from the spec, the kit's MIM coefficients, the tables and the Pelgrom fit.
pub fn size_integrator(spec: &Spec, mim: &MimCoefficients, tables: &SizingTables, mm: &Mismatch) -> Result<Sizes, String> {
    let mut t = Tracer { trace: Vec::new() };
    let sz = &spec.sizing;
    let tm = &spec.timing;
    if tables.nmos.corner != sz.corner || tables.pmos.corner != sz.corner {
        return Err(format!("sizing tables are at {} / {}, the spec asks for {}", tables.nmos.corner, tables.pmos.corner, sz.corner));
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
    let gm1 = t.add(
        "M1.gm_us",
        sz.gm_id_m1_per_v * sz.i_m1_ua,
        "uS",
        "gm1 = (gm/ID)_M1 * I_M1 (spec sizing.gm_id_m1_per_v, sizing.i_m1_ua)",
        &[("(gm/ID)_M1", sz.gm_id_m1_per_v, "1/V"), ("I_M1", sz.i_m1_ua, "uA")],
    );
    let cint_pf = spec.integrator.cint_pf;
    t.add(
        "integrator.g_int",
        gm1 * 1e-6 * t_int * 1e-6 / (cint_pf * 1e-12),
        "V/V",
        "G_int = gm1 * T_int / Cint",
        &[("gm1", gm1, "uS"), ("T_int", t_int, "us"), ("Cint", cint_pf, "pF")],
    );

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
    let m1_ng = sz.m1_ng as f64;
    let m1_keys = ["sizing.gm_id_m1_per_v", "sizing.m1_l_um", "sizing.m1_vds_v"];
    let mb_keys = ["sizing.gm_id_mb_per_v", "sizing.mb_l_um", "sizing.mb_vds_v"];
    let m1_w = width_from_table(&mut t, "M1", &tables.nmos, sz.i_m1_ua, sz.m1_l_um, sz.m1_vds_v, sz.gm_id_m1_per_v, m1_ng, m1_keys)?;
    let mb_w = width_from_table(&mut t, "MB", &tables.pmos, sz.i_m1_ua, sz.mb_l_um, sz.mb_vds_v, sz.gm_id_mb_per_v, 1.0, mb_keys)?;

    // The servo sets I(M1) = I(MB), so MB's current error is the gain's. M1's VT
    // error moves G and not gm1, because gm/ID is 1/(n UT) in weak inversion.
    sigma_i(&mut t, "M1", &mm.nmos, &mm.label, m1_w, sz.m1_l_um, sz.gm_id_m1_per_v);
    let s_mb = sigma_i(&mut t, "MB", &mm.pmos, &mm.label, mb_w, sz.mb_l_um, sz.gm_id_mb_per_v);
    t.add(
        "integrator.gain_spread_pct",
        s_mb * 100.0,
        "%",
        "sigma(G_int)/G_int = sigma(I_MB)/I_MB, against row 3 (<= 3%; the architecture's target <= 1.5%); the k:1 mirror's reference and Cint's mismatch are not in yet (not built)",
        &[("sigma(I_MB)/I_MB", s_mb * 100.0, "%"), ("row 3 limit", 3.0, "%")],
    );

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
        (m1_ng, "spec sizing.m1_ng"));
    mos(&mut t, "M2", MODEL_NMOS, ["D", "VCAS", "D1", "VSS"],
        (sz.m2_w_um, "spec sizing.m2_w_um (first cut)"), (sz.m2_l_um, "spec sizing.m2_l_um (first cut)"), ng1);
    mos(&mut t, "MB", MODEL_PMOS, ["D", "VB", "VDD", "VDD"],
        (mb_w, ""), (sz.mb_l_um, "spec sizing.mb_l_um"), ng1);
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
