//------------------------------------------------------------------------------
// cells.rs  devices, cells, kit models and the MIM coefficients
//------------------------------------------------------------------------------

use crate::num::parse_eng;
use serde::{Deserialize, Serialize};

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
    /// The printed budget tables, as printed.
    #[serde(default)]
    pub report: String,
    /// How SA, SB, SR and SS are drawn; the netlists and layouts follow it.
    pub switches: Vec<SwitchChoice>,
}

/// A switch drawn as an NMOS alone, or as a transmission gate of an NMOS and a
/// PMOS on complementary clocks.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum SwitchStyle {
    #[serde(rename = "nmos only")]
    NmosOnly,
    #[serde(rename = "transmission gate")]
    Gate,
}

impl SwitchStyle {
    pub fn label(&self) -> &'static str {
        match self {
            SwitchStyle::NmosOnly => "NMOS only",
            SwitchStyle::Gate => "TG",
        }
    }
}

/// The sizer's choice for one switch.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SwitchChoice {
    pub name: String,
    pub style: SwitchStyle,
    /// fingers of the NMOS, and of the PMOS in a transmission gate
    pub fingers: f64,
    pub reason: String,
}

//---- kit models and ports ----------------------------------------------------

#[rustfmt::skip]
pub const MODEL_NMOS: &str      = "sg13_lv_nmos";
#[rustfmt::skip]
pub const MODEL_PMOS: &str      = "sg13_lv_pmos";
#[rustfmt::skip]
pub const MODEL_CMIM: &str      = "cap_cmim";
pub const KIT_MODELS: [&str; 3] = [MODEL_NMOS, MODEL_PMOS, MODEL_CMIM];

/// Subcircuit order. S1 is M1's own source pin, joined to VSS by the level above,
/// so that a testbench can measure I(M1); D1 is the M1-M2 net.
pub const INTEGRATOR_PORTS: [&str; 16] =
    ["G", "D1", "S1", "D", "INT", "VRST", "VCAS", "VB", "PHA", "PHAN", "PHB", "PHBN", "PHR", "PHRN", "VDD", "VSS"];

/// Sampler: SS from INT to HOLD, the FVF from HOLD to OUT, SM from OUT to COL.
pub const SAMPLER_PORTS: [&str; 11] = ["INT", "HOLD", "OUT", "COL", "PHS", "PHSN", "EN", "SELN", "VBF", "VDD", "VSS"];

/// Servo: error stage on HOLD against VRST, pseudo-resistor from its output SO to G.
pub const SERVO_PORTS: [&str; 7] = ["G", "HOLD", "VRST", "SO", "VBP", "VDD", "VSS"];

/// Pixel top. Internal nets that a testbench measures are ports as well.
pub const PIXEL_PORTS: [&str; 25] = [
    "G", "S1", "D1", "D", "INT", "HOLD", "OUT", "COL", "PHA", "PHAN", "PHB", "PHBN", "PHR", "PHRN", "PHS", "PHSN",
    "EN", "SELN", "VRST", "VCAS", "VBF", "VBP", "VB", "VDD", "VSS",
];

/// Biasgen: the chip's reference current into VBN, the line's biases out.
pub const BIASGEN_PORTS: [&str; 10] = ["VBN", "VB", "VBP", "VBF", "VCAS", "VRST", "COL", "PHP", "VDD", "VSS"];

/// The switches that may be drawn NMOS alone: name, cell and complementary
/// clock. The devices are the name with N and P appended.
#[rustfmt::skip]
pub const SWITCHES: [(&str, &str, &str); 4] = [
    ("SA", "integrator", "PHAN"),
    ("SB", "integrator", "PHBN"),
    ("SR", "integrator", "PHRN"),
    ("SS", "sampler",    "PHSN"),
];

/// A cell's ports in the order of `all`, less every complementary clock that
/// drives no device of the cell.
pub fn ports_in_use(all: &[&str], devices: &[Device]) -> Vec<String> {
    let clock_n = |p: &str| SWITCHES.iter().any(|s| s.2 == p);
    let used = |p: &str| devices.iter().any(|d| d.nets.iter().any(|n| n == p));
    all.iter().filter(|p| !clock_n(p) || used(p)).map(|p| p.to_string()).collect()
}

/// The pixel's ports in the order of `all`, less every complementary clock that
/// no subcell takes as a port.
pub fn pixel_ports_in_use(all: &[&str], subcells: &[&Cell]) -> Vec<String> {
    let clock_n = |p: &str| SWITCHES.iter().any(|s| s.2 == p);
    let taken = |p: &str| subcells.iter().any(|c| c.ports.iter().any(|q| q == p));
    all.iter().filter(|p| !clock_n(p) || taken(p)).map(|p| p.to_string()).collect()
}

//---- kit MIM coefficients ----------------------------------------------------

/// cmim_caspec (F/m^2) and cmim_cpspec (F/m) of the kit's PCell technology file,
/// and the area and perimeter factors of the kit's MIM corners.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MimCoefficients {
    pub ca_ff_per_um2: f64,
    pub cp_ff_per_um: f64,
    /// cap_bcs over cap_typ: (area, perimeter)
    pub bcs: (f64, f64),
    /// cap_wcs over cap_typ: (area, perimeter)
    pub wcs: (f64, f64),
    pub source: &'static str,
}

impl MimCoefficients {
    /// The MIM corner that a process corner is judged with: the fast corners take
    /// the least capacitance (cap_bcs), the slow ones the greatest (cap_wcs), the
    /// others the typical.
    pub fn factor(&self, corner: &str) -> (f64, f64) {
        match corner.split('_').next().unwrap_or("") {
            "ff" => self.bcs,
            "ss" => self.wcs,
            _ => (1.0, 1.0),
        }
    }
    /// The kit's cornerCAP.lib section of a process corner.
    pub fn section(&self, corner: &str) -> &'static str {
        match corner.split('_').next().unwrap_or("") {
            "ff" => "cap_bcs",
            "ss" => "cap_wcs",
            _ => "cap_typ",
        }
    }
    /// C in F of m square units of side s um at a corner.
    pub fn c_units_f(&self, corner: &str, m: f64, side_um: f64) -> f64 {
        let (fa, fp) = self.factor(corner);
        m * (self.ca_ff_per_um2 * fa * side_um * side_um + 4.0 * self.cp_ff_per_um * fp * side_um) * 1e-15
    }
}

pub const MIM_TECH_FILE: &str = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json";
pub const MIM_CORNER_FILE: &str = "libs.tech/ngspice/models/cornerCAP.lib";

pub fn mim_coefficients(tech_json: &str, corner_lib: &str) -> Result<MimCoefficients, String> {
    let ca = json_eng_value(tech_json, "cmim_caspec")?; // F/m^2
    let cp = json_eng_value(tech_json, "cmim_cpspec")?; // F/m
    let typ = lib_params(corner_lib, "cap_typ")?;
    let ratio = |name: &str| -> Result<(f64, f64), String> {
        let c = lib_params(corner_lib, name)?;
        Ok((c.0 / typ.0, c.1 / typ.1))
    };
    // F/m^2 to fF/um^2 and F/m to fF/um
    Ok(MimCoefficients {
        ca_ff_per_um2: ca * 1e3,
        cp_ff_per_um: cp * 1e9,
        bcs: ratio("cap_bcs")?,
        wcs: ratio("cap_wcs")?,
        source: MIM_TECH_FILE,
    })
}

/// cap_carea and cap_cpara of one `.LIB name` .. `.ENDL name` section, each a
/// number or a product of numbers.
pub fn lib_params(text: &str, section: &str) -> Result<(f64, f64), String> {
    let mut inside = false;
    let (mut area, mut perim) = (None, None);
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let head = words.first().map(|w| w.to_ascii_lowercase());
        match head.as_deref() {
            Some(".lib") if words.get(1) == Some(&section) => inside = true,
            Some(".endl") if inside => break,
            Some(".param") if inside => {
                let rest = line.trim_start()[".param".len()..].trim();
                let (name, value) =
                    rest.split_once('=').ok_or_else(|| format!("{MIM_CORNER_FILE}: {section}: no '=' in: {line}"))?;
                let v = product(value.trim()).map_err(|e| format!("{MIM_CORNER_FILE}: {section}: {e}"))?;
                match name.trim() {
                    "cap_carea" => area = Some(v),
                    "cap_cpara" => perim = Some(v),
                    _ => {}
                }
            }
            _ => {}
        }
    }
    match (area, perim) {
        (Some(a), Some(p)) if a > 0.0 && p > 0.0 => Ok((a, p)),
        _ => Err(format!("{MIM_CORNER_FILE}: section {section} with positive cap_carea and cap_cpara not found")),
    }
}

fn product(expr: &str) -> Result<f64, String> {
    expr.split('*').try_fold(1.0, |acc, f| parse_eng(f.trim()).map(|v| acc * v))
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
            let rest = rest
                .trim_start()
                .strip_prefix(':')
                .ok_or_else(|| format!("{MIM_TECH_FILE}: key {key}: no ':' after the key"))?;
            let v = rest.trim().trim_end_matches(',').trim().trim_matches('"');
            found = Some(parse_eng(v).map_err(|e| format!("{MIM_TECH_FILE}: key {key}: {e}"))?);
        }
    }
    found.ok_or_else(|| format!("{MIM_TECH_FILE}: key {key} not found"))
}
