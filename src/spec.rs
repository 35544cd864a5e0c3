//------------------------------------------------------------------------------
// spec.rs  typed input spec, errors named by dotted key
//------------------------------------------------------------------------------

use std::fmt;
use std::path::{Path, PathBuf};

use serde::Deserialize;

//---- embedded default --------------------------------------------------------

#[rustfmt::skip]
pub const DEFAULT_SPEC_TEXT: &str  = include_str!("../specs/pixel.toml");
#[rustfmt::skip]
pub const DEFAULT_SPEC_LABEL: &str = "specs/pixel.toml";

// an installed kit holds its corner library
const KIT_MARKER: &str = "libs.tech/ngspice/models/cornerMOSlv.lib";

//---- tables ------------------------------------------------------------------

/// One field per TOML table.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    pub kit: Kit,
    pub supply: Supply,
    pub pixel: Pixel,
    pub bands: Bands,
    pub integrator: Integrator,
    pub readout: Readout,
    pub timing: Timing,
    pub electrode: Electrode,
    pub sizing: Sizing,
    pub sampler: Sampler,
    pub servo: Servo,
    pub bias: Bias,
    pub signal: Signal,
    pub limits: Limits,
}

/// `[kit]`: the process kit under PDK_ROOT.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub name: String,
}

/// `[supply]`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Supply {
    pub vdd_v: f64,
}

/// `[pixel]`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pixel {
    pub i_max_ua: f64,
    pub pitch_um: f64,
}

/// `[bands]`: AP and LFP pass bands.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Bands {
    pub ap_low_hz: f64,
    pub ap_high_hz: f64,
    pub lfp_low_hz: f64,
    pub lfp_high_hz: f64,
}

/// `[integrator]`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Integrator {
    pub cint_pf: f64,
    pub c_int_wiring_ff: f64,
}

/// `[readout]`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Readout {
    pub slot_us: f64,
    pub pixels_per_line: u32,
    pub line_load_pf: f64,
}

/// `[timing]`: switch edges within one frame.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Timing {
    pub t_ov_ns: f64,
    pub t_nov_ns: f64,
    pub t_reset_ns: f64,
    pub t_track_ns: f64,
    pub t_precharge_ns: f64,
}

/// `[electrode]`: bench-only series C and series R.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Electrode {
    pub c_series_pf: f64,
    pub r_series_kohm: f64,
}

/// `[sizing]`: the integrator's operating point and the inputs of its look-ups.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    /// The gm/ID tables' corner the look-ups use (tt_27 ...).
    pub corner: String,
    pub i_m1_ua: f64,
    pub gm_id_m1_min_per_v: f64,
    pub m1_vds_v: f64,
    pub mb_vds_v: f64,
    pub gm_id_m2_per_v: f64,
}

/// `[sampler]`: Chold and the PMOS FVF.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sampler {
    pub chold_pf: f64,
    pub follower_l_um: f64,
    pub gm_id_follower_per_v: f64,
    pub shunt_l_um: f64,
    pub gm_id_shunt_per_v: f64,
}

/// `[servo]`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Servo {
    pub residual_max_mv: f64,
}

/// `[bias]`: the chip's reference current, the biasgen's unit and the V_rst line.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    pub i_ref_ua: f64,
    pub i_ref_tol_pct: f64,
    pub units_per_mb: u32,
    pub vrst_line_ff: f64,
}

/// `[signal]`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Signal {
    pub input_peak_uv: f64,
}

/// `[limits]`: rows 2 to 5 of the specification and band_low.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Limits {
    pub noise_ap_uvrms: f64,
    pub gain_spread_pct: f64,
    pub crosstalk_db: f64,
    pub settle_ns: f64,
    pub band_low_hz: f64,
}

impl Spec {
    /// Frame time in us: `readout.pixels_per_line * readout.slot_us`.
    pub fn frame_us(&self) -> f64 {
        f64::from(self.readout.pixels_per_line) * self.readout.slot_us
    }
}

//---- errors ------------------------------------------------------------------

/// `key` is the dotted key (integrator.cint_pf), empty only for a syntax error or
/// an unreadable file.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct SpecError {
    pub file: String,
    pub key: String,
    pub message: String,
}

impl SpecError {
    fn new(file: &str, key: &str, message: impl Into<String>) -> Self {
        SpecError { file: file.to_string(), key: key.to_string(), message: message.into() }
    }
}

impl fmt::Display for SpecError {
    /// `<file>: key `<key>`: <message>`; `<file>: <message>` when no key applies.
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.key.is_empty() {
            write!(f, "{}: {}", self.file, self.message)
        } else {
            write!(f, "{}: key `{}`: {}", self.file, self.key, self.message)
        }
    }
}

impl std::error::Error for SpecError {}

//---- parsing -----------------------------------------------------------------

/// 1-based line and column of byte offset `pos` in `text`.
fn line_col(text: &str, pos: usize) -> (usize, usize) {
    let pos = pos.min(text.len());
    let before = &text.as_bytes()[..pos];
    let line = before.iter().filter(|&&b| b == b'\n').count() + 1;
    let line_start = before.iter().rposition(|&b| b == b'\n').map_or(0, |i| i + 1);
    let col = text[line_start..pos].chars().count() + 1;
    (line, col)
}

/// The text between the first pair of backticks in `msg` (serde puts the field
/// name there: "missing field `slot_us`", "unknown field `cint_ff`, expected ...").
fn backticked(msg: &str) -> Option<&str> {
    let start = msg.find('`')? + 1;
    let len = msg[start..].find('`')?;
    Some(&msg[start..start + len])
}

/// The dotted key of a serde_path_to_error path.
fn path_key(path: &serde_path_to_error::Path) -> Vec<String> {
    path.iter()
        .map(|seg| match seg {
            serde_path_to_error::Segment::Map { key } => key.clone(),
            serde_path_to_error::Segment::Seq { index } => format!("[{index}]"),
            serde_path_to_error::Segment::Enum { variant } => variant.clone(),
            serde_path_to_error::Segment::Unknown => "?".to_string(),
        })
        .collect()
}

/// Parses and checks a spec. `file_label` names the file in every error.
pub fn parse(text: &str, file_label: &str) -> Result<Spec, SpecError> {
    // Syntax is checked first. Otherwise a syntax error reads as a type error on
    // whichever key the parser stopped at.
    if let Err(e) = text.parse::<toml::Table>() {
        let at = match e.span() {
            Some(span) => {
                let (line, col) = line_col(text, span.start);
                format!("line {line}, column {col}")
            }
            None => "unknown line".to_string(),
        };
        return Err(SpecError::new(
            file_label,
            "",
            format!("TOML syntax error at {at}: {}", e.message().trim().replace('\n', "; ")),
        ));
    }

    let spec: Spec = serde_path_to_error::deserialize(toml::Deserializer::new(text)).map_err(
        |e: serde_path_to_error::Error<toml::de::Error>| {
            let mut key = path_key(e.path());
            let inner = e.inner();
            let msg = inner.message().trim().to_string();
            // A missing or unknown field's path ends at its table, and serde gives the
            // field's name in the message only.
            if (msg.starts_with("missing field") || msg.starts_with("unknown field"))
                && let Some(name) = backticked(&msg)
                && key.last().map(String::as_str) != Some(name)
            {
                key.push(name.to_string());
            }
            let message = match inner.span() {
                Some(span) => {
                    let (line, _) = line_col(text, span.start);
                    format!("{msg} (line {line})")
                }
                None => msg,
            };
            SpecError::new(file_label, &key.join("."), message)
        },
    )?;

    check(&spec, file_label)?;
    Ok(spec)
}

/// Reads the spec file at `path`, then parses it; errors carry the path as given.
pub fn load(path: &Path) -> Result<Spec, SpecError> {
    let label = path.display().to_string();
    let text =
        std::fs::read_to_string(path).map_err(|e| SpecError::new(&label, "", format!("cannot read spec file: {e}")))?;
    parse(&text, &label)
}

/// The embedded default spec. Panics only if the embedded file does not parse.
pub fn default_spec() -> Spec {
    match parse(DEFAULT_SPEC_TEXT, DEFAULT_SPEC_LABEL) {
        Ok(spec) => spec,
        Err(e) => panic!("embedded default spec is invalid: {e}"),
    }
}

//---- checks ------------------------------------------------------------------

/// A plain directory name of `[A-Za-z0-9_.-]`, not `.` or `..`.
fn check_kit_name(name: &str) -> Result<(), String> {
    if name.is_empty() {
        return Err("kit name is empty".to_string());
    }
    if name == "." || name == ".." {
        return Err(format!("kit name `{name}` is not a directory name"));
    }
    if let Some(c) = name.chars().find(|c| !(c.is_ascii_alphanumeric() || matches!(c, '_' | '.' | '-'))) {
        return Err(format!("kit name `{name}` holds `{c}`; only A-Z a-z 0-9 _ . - are allowed"));
    }
    Ok(())
}

/// `<pdk_root>/<kit.name>`. An error is on key kit.name and names the path looked
/// for, because a `Spec` holds no file label.
pub fn kit_root(spec: &Spec, pdk_root: &Path) -> Result<PathBuf, SpecError> {
    let name = &spec.kit.name;
    check_kit_name(name).map_err(|m| SpecError::new(&pdk_root.display().to_string(), "kit.name", m))?;
    let root = pdk_root.join(name);
    let marker = root.join(KIT_MARKER);
    if marker.is_file() {
        Ok(root)
    } else {
        Err(SpecError::new(
            &marker.display().to_string(),
            "kit.name",
            format!("kit `{name}` is not installed under PDK_ROOT {}: this file does not exist", pdk_root.display()),
        ))
    }
}

/// Physical sense; each error names its key.
fn check(spec: &Spec, file: &str) -> Result<(), SpecError> {
    let err = |key: &str, msg: String| Err(SpecError::new(file, key, msg));

    check_kit_name(&spec.kit.name).or_else(|m| err("kit.name", m))?;

    // finite and positive
    let s = spec;
    #[rustfmt::skip]
    let positive: [(&str, f64); 36] = [
        ("supply.vdd_v",               s.supply.vdd_v),
        ("pixel.i_max_ua",             s.pixel.i_max_ua),
        ("pixel.pitch_um",             s.pixel.pitch_um),
        ("bands.ap_low_hz",            s.bands.ap_low_hz),
        ("bands.ap_high_hz",           s.bands.ap_high_hz),
        ("bands.lfp_low_hz",           s.bands.lfp_low_hz),
        ("bands.lfp_high_hz",          s.bands.lfp_high_hz),
        ("integrator.cint_pf",         s.integrator.cint_pf),
        ("readout.slot_us",            s.readout.slot_us),
        ("readout.line_load_pf",       s.readout.line_load_pf),
        ("timing.t_ov_ns",             s.timing.t_ov_ns),
        ("timing.t_nov_ns",            s.timing.t_nov_ns),
        ("timing.t_reset_ns",          s.timing.t_reset_ns),
        ("timing.t_track_ns",          s.timing.t_track_ns),
        ("electrode.c_series_pf",      s.electrode.c_series_pf),
        ("electrode.r_series_kohm",    s.electrode.r_series_kohm),
        ("integrator.c_int_wiring_ff", s.integrator.c_int_wiring_ff),
        ("timing.t_precharge_ns",      s.timing.t_precharge_ns),
        ("sizing.i_m1_ua",             s.sizing.i_m1_ua),
        ("sizing.gm_id_m1_min_per_v",  s.sizing.gm_id_m1_min_per_v),
        ("sizing.m1_vds_v",            s.sizing.m1_vds_v),
        ("sizing.mb_vds_v",            s.sizing.mb_vds_v),
        ("sizing.gm_id_m2_per_v",      s.sizing.gm_id_m2_per_v),
        ("sampler.chold_pf",           s.sampler.chold_pf),
        ("sampler.follower_l_um",      s.sampler.follower_l_um),
        ("sampler.shunt_l_um",         s.sampler.shunt_l_um),
        ("sampler.gm_id_follower_per_v", s.sampler.gm_id_follower_per_v),
        ("sampler.gm_id_shunt_per_v",  s.sampler.gm_id_shunt_per_v),
        ("servo.residual_max_mv",      s.servo.residual_max_mv),
        ("bias.i_ref_ua",              s.bias.i_ref_ua),
        ("bias.vrst_line_ff",          s.bias.vrst_line_ff),
        ("signal.input_peak_uv",       s.signal.input_peak_uv),
        ("limits.noise_ap_uvrms",      s.limits.noise_ap_uvrms),
        ("limits.gain_spread_pct",     s.limits.gain_spread_pct),
        ("limits.settle_ns",           s.limits.settle_ns),
        ("limits.band_low_hz",         s.limits.band_low_hz),
    ];
    for (key, v) in positive {
        if !(v.is_finite() && v > 0.0) {
            return err(key, format!("must be finite and > 0, is {v}"));
        }
    }

    if s.supply.vdd_v > 5.0 {
        return err("supply.vdd_v", format!("must be <= 5 V, is {} V", s.supply.vdd_v));
    }
    if !(s.bias.i_ref_tol_pct.is_finite() && (0.0..100.0).contains(&s.bias.i_ref_tol_pct)) {
        return err("bias.i_ref_tol_pct", format!("must be >= 0 and < 100, is {}", s.bias.i_ref_tol_pct));
    }
    if s.bias.units_per_mb < 2 {
        return err("bias.units_per_mb", format!("must be >= 2, is {}", s.bias.units_per_mb));
    }
    if !(s.limits.crosstalk_db.is_finite() && s.limits.crosstalk_db < 0.0) {
        return err("limits.crosstalk_db", format!("must be a negative number of dB, is {}", s.limits.crosstalk_db));
    }
    if s.readout.pixels_per_line < 2 {
        return err("readout.pixels_per_line", format!("must be >= 2, is {}", s.readout.pixels_per_line));
    }
    let processes = ["tt", "ff", "ss", "sf", "fs"];
    let corner_ok = s
        .sizing
        .corner
        .split_once('_')
        .map(|(p, t)| processes.contains(&p) && (t == "27" || t == "45"))
        .unwrap_or(false);
    if !corner_ok {
        return err(
            "sizing.corner",
            format!("`{}` is not one of tt/ff/ss/sf/fs at 27 or 45 C (tt_27 ...)", s.sizing.corner),
        );
    }
    if s.sizing.m1_vds_v > s.supply.vdd_v || s.sizing.mb_vds_v > s.supply.vdd_v {
        return err("sizing.m1_vds_v", "m1_vds_v and mb_vds_v must not exceed supply.vdd_v".to_string());
    }
    if s.bands.ap_low_hz >= s.bands.ap_high_hz {
        return err(
            "bands.ap_low_hz",
            format!("must be < bands.ap_high_hz ({} Hz), is {} Hz", s.bands.ap_high_hz, s.bands.ap_low_hz),
        );
    }
    if s.bands.lfp_low_hz >= s.bands.lfp_high_hz {
        return err(
            "bands.lfp_low_hz",
            format!("must be < bands.lfp_high_hz ({} Hz), is {} Hz", s.bands.lfp_high_hz, s.bands.lfp_low_hz),
        );
    }

    // switch edges within one frame
    let t = &s.timing;
    let slot_ns = 1000.0 * s.readout.slot_us;
    if t.t_precharge_ns + 2.0 * t.t_nov_ns >= slot_ns {
        return err(
            "timing.t_precharge_ns",
            format!(
                "t_precharge_ns + 2*t_nov_ns = {} ns must be < the slot, {slot_ns} ns",
                t.t_precharge_ns + 2.0 * t.t_nov_ns
            ),
        );
    }
    let sum_ns = 2.0 * t.t_ov_ns + 4.0 * t.t_nov_ns + t.t_reset_ns + t.t_track_ns;
    let frame_ns = 1000.0 * s.frame_us();
    if sum_ns >= frame_ns {
        // the longest part of the sum names the key
        let parts = [
            ("timing.t_ov_ns", "2*t_ov_ns", 2.0 * t.t_ov_ns),
            ("timing.t_nov_ns", "4*t_nov_ns", 4.0 * t.t_nov_ns),
            ("timing.t_reset_ns", "t_reset_ns", t.t_reset_ns),
            ("timing.t_track_ns", "t_track_ns", t.t_track_ns),
        ];
        let (key, part, ns) = parts.into_iter().fold(parts[0], |a, b| if b.2 > a.2 { b } else { a });
        return err(
            key,
            format!(
                "{part} = {ns} ns is the longest part of 2*t_ov_ns + 4*t_nov_ns + t_reset_ns + t_track_ns = \
                 {sum_ns} ns, \
                 which must be < frame = 1000 * readout.pixels_per_line * readout.slot_us = {frame_ns} ns"
            ),
        );
    }
    Ok(())
}
