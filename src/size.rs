//! First-cut sizer of the integrator cell, with a printed trace.
//!
//! Every size that an emitter writes (W, L, ng, m, a MIM's w and l) is a trace entry
//! keyed `<instance>.<param>` that names the equation or the spec key it comes from
//! and its inputs ("ibapixelsizer: architecture", section 3, Trace). Derived figures
//! (timing, gm1, the integrator gain) are trace entries too, so `size` prints them.
//! The gm/ID-table sizer replaces the first-cut device sizes later.

use crate::char::gmid::Table;
use crate::num::{fmt_num, parse_eng};
use crate::spec::Spec;
use serde::{Deserialize, Serialize};
use std::fmt::Write as _;

/// One traced value: where it comes from and what went in.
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
    /// The process kit under PDK_ROOT (spec kit.name).
    pub kit: String,
    pub cells: Vec<Cell>,
    pub trace: Vec<Trace>,
}

pub const MODEL_NMOS: &str = "sg13_lv_nmos";
pub const MODEL_PMOS: &str = "sg13_lv_pmos";
pub const MODEL_CMIM: &str = "cap_cmim";
/// The only models a signed-off cell may hold (architecture, section 1).
pub const KIT_MODELS: [&str; 3] = [MODEL_NMOS, MODEL_PMOS, MODEL_CMIM];

/// The integrator's ports, in the order of its subcircuit. D1 is the M1-M2 net and S1
/// is M1's own source pin, joined to VSS by the level above (design review, D4).
pub const INTEGRATOR_PORTS: [&str; 16] = [
    "G", "D1", "S1", "D", "INT", "VRST", "VCAS", "VB", "PHA", "PHAN", "PHB", "PHBN", "PHR",
    "PHRN", "VDD", "VSS",
];

/// The kit's MIM capacitance per area and per perimeter, read from the kit's KLayout
/// PCell technology file (keys cmim_caspec in F/m^2 and cmim_cpspec in F/m).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MimCoefficients {
    pub ca_ff_per_um2: f64,
    pub cp_ff_per_um: f64,
    pub source: &'static str,
}

pub const MIM_TECH_FILE: &str =
    "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json";

/// Read cmim_caspec and cmim_cpspec from the kit's technology file text.
pub fn mim_coefficients(tech_json: &str) -> Result<MimCoefficients, String> {
    let ca = json_eng_value(tech_json, "cmim_caspec")?; // F/m^2
    let cp = json_eng_value(tech_json, "cmim_cpspec")?; // F/m
    // F/m^2 -> fF/um^2: * 1e15 / 1e12; F/m -> fF/um: * 1e15 / 1e6.
    Ok(MimCoefficients {
        ca_ff_per_um2: ca * 1e3,
        cp_ff_per_um: cp * 1e9,
        source: MIM_TECH_FILE,
    })
}

/// Find `"key": "<number><suffix>"` in the kit's JSON and read the engineering suffix.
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
                .map(|(n, v, u)| if u.is_empty() { format!("{n} = {}", fmt_num(*v)) } else { format!("{n} = {} {u}", fmt_num(*v)) })
                .collect(),
        });
        value
    }
}

/// Snap a length in um to the 5 nm drawing grid (SG13G2 Layout Rules, section 3.1).
fn grid_um(v: f64) -> f64 {
    (v * 200.0).round() / 200.0
}

/// The gm/ID tables the sizer looks up: M1's device (sg13_lv_nmos) and MB's
/// (sg13_lv_pmos) at the spec's sizing corner.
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

/// The Pelgrom coefficients the sizer uses (data/pelgrom.toml).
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

/// Print one device's sigma(I)/I from the Pelgrom coefficients.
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

/// A width from a table look-up: W = I / (ID/W), rounded up so each of `ng` fingers is
/// a whole number of 10 nm. Adds the trace entries of the look-up and of W.
#[allow(clippy::too_many_arguments)]
fn width_from_table(t: &mut Tracer, dev: &str, table: &Table, i_ua: f64, l_um: f64, vds: f64, gm_id: f64, ng: f64) -> Result<f64, String> {
    let lk = table.lookup(l_um, vds, 0.0, gm_id)?;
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

/// Size the integrator from the spec, the kit's MIM coefficients and the gm/ID tables.
pub fn size_integrator(spec: &Spec, mim: &MimCoefficients, tables: &SizingTables, mm: &Mismatch) -> Result<Sizes, String> {
    let mut t = Tracer { trace: Vec::new() };
    let sz = &spec.sizing;
    let tm = &spec.timing;
    if tables.nmos.corner != sz.corner || tables.pmos.corner != sz.corner {
        return Err(format!("sizing tables are at {} / {}, the spec asks for {}", tables.nmos.corner, tables.pmos.corner, sz.corner));
    }

    // Timing (architecture, section 2): frame = N * slot; the dump window holds the
    // edge sequence SS opens, t_nov, SB closes, t_ov, SA opens, t_nov, SR pulse,
    // t_nov, SA closes, t_ov, SB opens; T_int runs from SA closing to SS opening.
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

    // Cint: a square cap_cmim of side s with C = Ca*s^2 + Cp*4*s (the kit's model),
    // s = (-4 Cp + sqrt(16 Cp^2 + 4 Ca C)) / (2 Ca), snapped to the grid.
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

    // M1 and MB from the tables; I(MB) = I(M1).
    let m1_ng = sz.m1_ng as f64;
    let m1_w = width_from_table(&mut t, "M1", &tables.nmos, sz.i_m1_ua, sz.m1_l_um, sz.m1_vds_v, sz.gm_id_m1_per_v, m1_ng)?;
    let mb_w = width_from_table(&mut t, "MB", &tables.pmos, sz.i_m1_ua, sz.mb_l_um, sz.mb_vds_v, sz.gm_id_mb_per_v, 1.0)?;

    // Mismatch: each device's sigma(I)/I, and the gain spread of row 3. The servo sets
    // I(M1) = I(MB), so gm1 = (gm/ID)_M1 * I(MB): MB's current error is the gain's, while
    // M1's VT error moves G, not gm1, in weak inversion (gm/ID there is 1/(n UT)).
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
    // An empty source: the width's trace entry is already there (a look-up).
    mos(&mut t, "M1", MODEL_NMOS, ["D1", "G", "S1", "VSS"],
        (m1_w, ""), (sz.m1_l_um, "spec sizing.m1_l_um"),
        (m1_ng, "spec sizing.m1_ng"));
    mos(&mut t, "M2", MODEL_NMOS, ["D", "VCAS", "D1", "VSS"],
        (sz.m2_w_um, "spec sizing.m2_w_um (first cut)"), (sz.m2_l_um, "spec sizing.m2_l_um (first cut)"), ng1);
    mos(&mut t, "MB", MODEL_PMOS, ["D", "VB", "VDD", "VDD"],
        (mb_w, ""), (sz.mb_l_um, "spec sizing.mb_l_um"), ng1);
    let sw_w = (sz.sw_w_um, "spec sizing.sw_w_um (first cut)");
    let sw_l = (sz.sw_l_um, "spec sizing.sw_l_um (first cut)");
    // Transmission gates: SA joins D and INT, SB joins D and VRST, SR joins INT and VRST.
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
    // SR must reset Cint to 0.1% in T_reset: Ron <= T_reset / (ln(1000) * Cint) (the
    // architecture's 7.6 is ln(1000) + margin; ln(1000) = 6.9 is the bound itself).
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
        kit: spec.kit.name.clone(),
        cells: vec![Cell {
            name: "integrator".to_string(),
            ports: INTEGRATOR_PORTS.iter().map(|s| s.to_string()).collect(),
            devices,
        }],
        trace: t.trace,
    })
}

impl Sizes {
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
    pub fn trace_entry(&self, key: &str) -> Option<&Trace> {
        self.trace.iter().find(|t| t.key == key)
    }

    /// The printed trace table.
    pub fn trace_table(&self) -> String {
        let mut s = String::new();
        let _ = writeln!(s, "| key | value | unit | from | inputs |");
        let _ = writeln!(s, "|-----|-------|------|------|--------|");
        for t in &self.trace {
            let _ = writeln!(
                s,
                "| {} | {} | {} | {} | {} |",
                t.key,
                fmt_num(t.value),
                t.unit,
                t.source,
                t.inputs.join(", ")
            );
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
