//------------------------------------------------------------------------------
// budget.rs  current, settling, noise and area budgets with their margins
//------------------------------------------------------------------------------

use super::biasgen::Units;
use super::headroom::Headroom;
use super::integrator::{Drawn, Fixed, Integrator, evaluate};
use super::lookup::MARGIN;
use super::sampler::Fvf;
use super::servo::Servo;
use super::tables::{JUDGED_CORNERS, Mismatch, SizingTables};
use super::trace::{Printed, Tracer};
use crate::num::{fmt_num, fmt_sig};
use crate::spec::Spec;

//---- current -----------------------------------------------------------------

/// Row 1's items per pixel in uA.
#[derive(Debug, Clone, Copy)]
pub struct Current {
    pub mb: f64,
    pub fvf: f64,
    pub line: f64,
    pub servo: f64,
    /// the VB diode's k_d I(MB) over N
    pub diode: f64,
    /// the V_rst buffer over N
    pub buffer: f64,
    /// the rest of the biasgen over N
    pub biasgen: f64,
}

impl Current {
    pub fn total(&self) -> f64 {
        self.mb + self.fvf + self.line + self.servo + self.diode + self.buffer + self.biasgen
    }
}

/// Every bias current is a mirror of the chip's reference, scaled by `scale`; the
/// line is precharged to VSS and charged to the FVF's output once a slot.
pub struct Plan<'a> {
    pub spec: &'a Spec,
    pub units: &'a Units,
    pub fvf: &'a Fvf,
    pub servo: &'a Servo,
    pub head: &'a Headroom,
    pub k_d: f64,
    /// the V_rst buffer's current per line at each corner
    pub buffer: &'a dyn Fn(&str) -> f64,
    pub i_cas_ua: f64,
    pub t_frame_ns: f64,
    pub t_slot_ns: f64,
}

impl Plan<'_> {
    pub fn current(&self, corner: &str, scale: f64) -> Current {
        let n = f64::from(self.spec.readout.pixels_per_line);
        let u = self.units.i_ua;
        let i_mb = self.spec.sizing.i_m1_ua;
        let v_rst =
            self.head.corners.iter().find(|c| c.corner == corner).map(|c| c.v_rst + c.residual).unwrap_or(f64::NAN);
        let v_out = v_rst + self.fvf.at(corner).vsg_f;
        let line = self.spec.readout.line_load_pf * 1e-12 * v_out / (self.t_frame_ns * 1e-9) * 1e6;
        // the reference, the VBP, VBF and VBR branches, the VCAS stack and the V_rst replica
        let biasgen = self.spec.bias.i_ref_ua + 3.0 * u + self.i_cas_ua + self.head.i_rep_ua;
        Current {
            mb: i_mb * scale,
            fvf: self.fvf.at(corner).i_ua * scale * self.t_slot_ns / self.t_frame_ns,
            line,
            servo: self.servo.i_tail_ua * scale,
            diode: self.k_d * i_mb * scale / n,
            buffer: (self.buffer)(corner) * scale / n,
            biasgen: biasgen * scale / n,
        }
    }
}

pub fn current_table(plan: &Plan) -> Printed {
    let tol = plan.spec.bias.i_ref_tol_pct / 100.0;
    let mut p = Printed::new(
        "Current budget per pixel (row 1, uA)",
        &format!(
            "MB, the FVF's sink current at the corner on for one slot of N, the line charged from VSS once a slot, \
                the servo's tail, and divided by N the VB diode (k_d I(MB)), the V_rst buffer and the rest of the \
                biasgen (reference, VBP, VBF, VBR, VCAS and the V_rst replica); bias.i_ref_ua +- {} %; the greatest \
                total must stay 20 % inside row 1",
            fmt_num(plan.spec.bias.i_ref_tol_pct)
        ),
        &["corner", "MB", "FVF", "line", "servo", "diode/N", "buffer/N", "biasgen/N", "total", "row 1"],
    );
    let mut row = |label: &str, corner: &str, scale: f64| {
        let c = plan.current(corner, scale);
        p.nums(
            label,
            &[c.mb, c.fvf, c.line, c.servo, c.diode, c.buffer, c.biasgen, c.total(), plan.spec.pixel.i_max_ua],
        );
    };
    for c in JUDGED_CORNERS {
        row(c, c, 1.0);
    }
    row("ss_45 least", "ss_45", 1.0 - tol);
    row("ff_45 greatest", "ff_45", 1.0 + tol);
    p
}

//---- settling and crosstalk --------------------------------------------------

/// Settling and B's residue at A's sample, from the FVF's tau, SM's Ron and the
/// precharge's Ron.
#[derive(Debug, Clone, Copy)]
pub struct Settle {
    // B's residue on the line alone; coupling through the bias, V_rst and the
    // rails is the xtalk testbench's.
    pub tau_fvf_ns: f64,
    pub tau_sm_ns: f64,
    pub slew_ns: f64,
    pub t_settle_ns: f64,
    pub precharge_db: f64,
    pub residue_db: f64,
}

/// Residues below this are printed at it: the line's residue then no longer
/// matters against the other coupling paths.
pub const RESIDUE_FLOOR_DB: f64 = -200.0;

pub fn settle(spec: &Spec, window_ns: f64, tau_fvf_ns: f64, slew_ns: f64, ron_sm: f64, ron_pc: f64) -> Settle {
    let c_l = spec.readout.line_load_pf * 1e-12;
    let tau_sm = ron_sm * c_l * 1e9;
    let tau = tau_fvf_ns + tau_sm;
    let db = |x: f64| x * 20.0 / 10f64.ln();
    let precharge_db = db(-spec.timing.t_precharge_ns / (ron_pc * c_l * 1e9));
    Settle {
        tau_fvf_ns,
        tau_sm_ns: tau_sm,
        slew_ns,
        t_settle_ns: spec.timing.t_precharge_ns + spec.timing.t_nov_ns + slew_ns + 1000f64.ln() * tau,
        precharge_db: precharge_db.max(RESIDUE_FLOOR_DB),
        residue_db: (precharge_db + db(-(window_ns - slew_ns).max(0.0) / tau)).max(RESIDUE_FLOOR_DB),
    }
}

//---- noise -------------------------------------------------------------------

pub fn noise_table(spec: &Spec, it: &Integrator, sv: &Servo) -> Printed {
    let mut p = Printed::new(
        "Noise budget at G (uVrms, AP band; review D7)",
        &format!(
            "{} to {} Hz; M2 referred by 1/(gm/gds) of M1, MB and the VB diode by gm(MB)/gm1 (the diode k_d times \
                MB), the diode's feed and the reference diode by gm(feed)/(k_d gm1), kT/C of C_INT and Chold at the \
                corner's MIM over the Nyquist band divided by G, the servo through R_ps with C_G; against row 2 (<= \
                {} uVrms)",
            fmt_num(spec.bands.ap_low_hz),
            fmt_num(spec.bands.ap_high_hz),
            fmt_num(spec.limits.noise_ap_uvrms)
        ),
        &[
            "corner",
            "M1",
            "M2",
            "MB",
            "VB diode",
            "feed",
            "electrode",
            "kT/Cint",
            "kT/Chold",
            "servo",
            "AP total",
            "LFP total",
        ],
    );
    for c in it.corners.iter().filter(|c| JUDGED_CORNERS.contains(&c.corner.as_str())) {
        let s = sv.at(&c.corner);
        let ap = super::integrator::Terms { servo: s.noise_ap, ..c.terms_ap };
        let lfp = super::integrator::Terms { servo: s.noise_lfp, ..c.terms_lfp };
        let u = 1e6;
        p.nums(
            &c.corner,
            &[
                ap.m1 * u,
                ap.m2 * u,
                ap.mb * u,
                ap.diode * u,
                ap.reference * u,
                ap.electrode * u,
                ap.ktc_int * u,
                ap.ktc_hold * u,
                ap.servo * u,
                ap.total() * u,
                lfp.total() * u,
            ],
        );
    }
    p
}

/// AP and LFP totals per judged corner with the servo's term, uVrms.
pub fn noise_totals(it: &Integrator, sv: &Servo) -> Vec<(String, f64, f64)> {
    it.corners
        .iter()
        .filter(|c| JUDGED_CORNERS.contains(&c.corner.as_str()))
        .map(|c| {
            let s = sv.at(&c.corner);
            let ap = super::integrator::Terms { servo: s.noise_ap, ..c.terms_ap };
            let lfp = super::integrator::Terms { servo: s.noise_lfp, ..c.terms_lfp };
            (c.corner.clone(), ap.total() * 1e6, lfp.total() * 1e6)
        })
        .collect()
}

//---- MIM area ----------------------------------------------------------------

/// Chold is drawn as 2 x 2 unit cap_cmims.
pub const CHOLD_UNITS: f64 = 4.0;

/// Side of a square cap_cmim of C fF: Ca s^2 + 4 Cp s = C.
pub fn mim_side_um(c_ff: f64, ca: f64, cp: f64) -> f64 {
    let s = (-4.0 * cp + (16.0 * cp * cp + 4.0 * ca * c_ff).sqrt()) / (2.0 * ca);
    (s * 200.0).round() / 200.0
}

/// Cint and Chold as arrays of one square unit cap_cmim, so that their ratio is
/// matched: the unit is a quarter of Chold, and Cint is the whole number of units
/// nearest integrator.cint_pf.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Mims {
    pub side_um: f64,
    pub unit_ff: f64,
    pub cint_units: f64,
    pub chold_units: f64,
}

impl Mims {
    pub fn area_um2(&self) -> f64 {
        (self.cint_units + self.chold_units) * self.side_um * self.side_um
    }
}

/// A spec whose Cint and Chold alone cover more than the pixel is an error,
/// before any view is written.
pub fn check_mim(spec: &Spec, ca: f64, cp: f64) -> Result<Mims, String> {
    let side = mim_side_um(spec.sampler.chold_pf * 1000.0 / CHOLD_UNITS, ca, cp);
    let unit = ca * side * side + 4.0 * cp * side;
    let m = Mims {
        side_um: side,
        unit_ff: unit,
        cint_units: (spec.integrator.cint_pf * 1000.0 / unit).round().max(1.0),
        chold_units: CHOLD_UNITS,
    };
    let pitch2 = spec.pixel.pitch_um * spec.pixel.pitch_um;
    if m.area_um2() > pitch2 {
        return Err(format!(
            "row 6 (pixel area): the MIM of integrator.cint_pf = {} pF and sampler.chold_pf = {} pF covers {} um^2, \
                over the pixel's pixel.pitch_um^2 = {} um^2",
            fmt_num(spec.integrator.cint_pf),
            fmt_num(spec.sampler.chold_pf),
            fmt_sig(m.area_um2(), 4),
            fmt_sig(pitch2, 4)
        ));
    }
    Ok(m)
}

pub fn mim_table(spec: &Spec, m: &Mims) -> Printed {
    let pitch2 = spec.pixel.pitch_um * spec.pixel.pitch_um;
    let mut p = Printed::new(
        "MIM area against the pitch",
        &format!(
            "pitch {} um; Cint and Chold in square cap_cmim units of {} um ({} fF)",
            fmt_num(spec.pixel.pitch_um),
            fmt_num(m.side_um),
            fmt_sig(m.unit_ff, 4)
        ),
        &["capacitor", "pF", "units", "area um^2", "of pitch^2 %"],
    );
    let a = |n: f64| n * m.side_um * m.side_um;
    p.nums(
        "Cint",
        &[m.cint_units * m.unit_ff / 1000.0, m.cint_units, a(m.cint_units), a(m.cint_units) / pitch2 * 100.0],
    );
    p.nums(
        "Chold",
        &[m.chold_units * m.unit_ff / 1000.0, m.chold_units, a(m.chold_units), a(m.chold_units) / pitch2 * 100.0],
    );
    p.nums(
        "both",
        &[
            (m.cint_units + m.chold_units) * m.unit_ff / 1000.0,
            m.cint_units + m.chold_units,
            m.area_um2(),
            m.area_um2() / pitch2 * 100.0,
        ],
    );
    p
}

//---- device area -------------------------------------------------------------

/// Footprint of a MOS drawn as ng fingers, as the searches count it.
pub fn mos_footprint(d: &super::cells::Device) -> f64 {
    let (w, l, ng) = (d.param("w").unwrap_or(0.0), d.param("l").unwrap_or(0.0), d.param("ng").unwrap_or(1.0));
    let pad = super::integrator::FOOTPRINT_PAD_UM;
    (w / ng + pad) * (ng * (l + pad) + pad)
}

/// The pixel's device footprints per cell against the pitch; rings, dummies and
/// routing come on top, and the MIMs lie over the devices.
pub fn area_table(spec: &Spec, cells: &[super::cells::Cell]) -> Printed {
    let pitch2 = spec.pixel.pitch_um * spec.pixel.pitch_um;
    let mut p = Printed::new(
        "Pixel device footprint against the pitch (um^2)",
        "each MOS as ng fingers side by side with 0.6 um of contacted diffusion; rings, dummies and routing come on \
            top, and the MIMs lie over the devices",
        &["cell", "MOS", "footprint", "of pitch^2 %"],
    );
    let (mut total, mut count) = (0.0, 0.0);
    for c in cells.iter().filter(|c| c.name != "biasgen") {
        let mos: Vec<_> = c.devices.iter().filter(|d| d.is_mos()).collect();
        let a: f64 = mos.iter().map(|d| mos_footprint(d)).sum();
        total += a;
        count += mos.len() as f64;
        p.nums(&c.name, &[mos.len() as f64, a, a / pitch2 * 100.0]);
    }
    p.nums("pixel in all", &[count, total, total / pitch2 * 100.0]);
    p
}

//---- margins -----------------------------------------------------------------

/// (row, predicted figure, unit, its worst corner, limit, margin as limit/figure - 1)
pub type Margin = (String, f64, String, String, f64, f64);

pub fn margin_table(rows: &[Margin]) -> Printed {
    let mut p = Printed::new(
        "Rows at their worst corner (predicted)",
        &format!(
            "margin = limit / figure - 1 for an upper limit (a dB limit on the amplitude), figure / limit - 1 for a \
                lower one; the sizing objective keeps at least {} %",
            fmt_num(MARGIN * 100.0)
        ),
        &["row", "figure", "unit", "worst corner", "limit", "margin %"],
    );
    for (row, v, unit, corner, limit, m) in rows {
        p.cells(&[
            row.clone(),
            fmt_sig(*v, 4),
            unit.clone(),
            corner.clone(),
            fmt_sig(*limit, 4),
            fmt_sig(m * 100.0, 4),
        ]);
    }
    p
}

pub fn upper(v: f64, limit: f64) -> f64 {
    limit / v - 1.0
}

pub fn upper_db(v: f64, limit: f64) -> f64 {
    10f64.powf((limit - v) / 20.0) - 1.0
}

pub fn lower(v: f64, limit: f64) -> f64 {
    v / limit - 1.0
}

//---- faults ------------------------------------------------------------------

/// The predicted effect of the faults that the sizer's equations reach. These
/// never steer a size.
#[allow(clippy::too_many_arguments)]
pub fn fault_table(
    t: &mut Tracer,
    spec: &Spec,
    tables: &SizingTables,
    mm: &Mismatch,
    fx: &Fixed,
    it: &Integrator,
    sv: &Servo,
    units: &Units,
) -> Result<Printed, String> {
    let mut p = Printed::new(
        "Faults, predicted effect on their rows (for information; never used to size)",
        "",
        &["fault", "row", "predicted", "limit", "caught"],
    );
    // M1's W quartered: the same fingers, a quarter of the width
    let quarter = Drawn { ng: it.m1.ng / 4.0, ..it.m1 };
    let mut worst: f64 = 0.0;
    for ct in tables.judged() {
        let a = evaluate(spec, ct, fx, quarter, it.mb(), it.k_d)?;
        let s = sv.at(&ct.corner);
        worst = worst.max(super::integrator::Terms { servo: s.noise_ap, ..a.terms_ap }.total() * 1e6);
    }
    t.add("fault.m1_w_quartered.noise_ap_uvrms", worst, "uVrms", "worst judged corner with M1's W / 4", &[]);
    p.cells(&[
        "m1_w_quartered".into(),
        "noise_ap".into(),
        fmt_sig(worst, 4),
        fmt_num(spec.limits.noise_ap_uvrms),
        yes(worst > spec.limits.noise_ap_uvrms),
    ]);

    // cascode bypassed: INT sees M1's own output conductance
    let mut ratio_worst: f64 = 1.0;
    for a in it.corners.iter().filter(|a| JUDGED_CORNERS.contains(&a.corner.as_str())) {
        let g = a.mb.gds_us() + a.m1.gds_us();
        let tau = a.c_int_f / (g * 1e-6);
        let gain = a.gm1_us / g * (1.0 - (-fx.t_int_s / tau).exp());
        ratio_worst = ratio_worst.min(gain / a.gain);
    }
    t.add(
        "fault.cascode_bypassed_gain.ratio",
        ratio_worst,
        "",
        "least gain over the intact prediction with g_INT = gds(MB) + gds(M1)",
        &[],
    );
    p.cells(&[
        "cascode_bypassed_gain".into(),
        "gain_model".into(),
        fmt_sig(ratio_worst, 4),
        "0.8 .. 1.25".into(),
        yes(!(0.8..=1.25).contains(&ratio_worst)),
    ]);
    p.cells(&[
        "cascode_bypassed".into(),
        "crosstalk".into(),
        "not predicted".into(),
        fmt_num(spec.limits.crosstalk_db),
        "review R4-3 expects it to survive".into(),
    ]);

    // MB's unit area cut fourfold with the VB diode: L over four at the same gm/ID
    let (mut nominal, mut cut): (f64, f64) = (0.0, 0.0);
    for a in it.corners.iter().filter(|a| JUDGED_CORNERS.contains(&a.corner.as_str())) {
        let ct = tables.at(&a.corner)?;
        let gm_id = a.mb.row.gm_id_per_v;
        let short = Drawn { l_um: it.unit.l_um / 4.0, ..it.mb() };
        nominal = nominal.max(super::integrator::spread(spec, ct, mm, fx, it.mb(), it.k_d, gm_id)?.total);
        cut = cut.max(super::integrator::spread(spec, ct, mm, fx, short, it.k_d, gm_id)?.total);
    }
    t.add(
        "fault.mirror_area_cut.nominal_spread_pct",
        nominal,
        "%",
        "MB against its VB diode and the diode's feed, worst judged corner",
        &[],
    );
    t.add(
        "fault.mirror_area_cut.spread_pct",
        cut,
        "%",
        "the same with MB's and the diode's unit L / 4 at the same gm/ID",
        &[("nominal", nominal, "%")],
    );
    let expect =
        if cut > spec.limits.gain_spread_pct { yes(true) } else { "no (survives; MB is sized for row 2)".to_string() };
    p.cells(&[
        "mirror_area_cut".into(),
        "gain_spread".into(),
        format!("{} (nominal {})", fmt_sig(cut, 4), fmt_sig(nominal, 4)),
        fmt_num(spec.limits.gain_spread_pct),
        expect,
    ]);
    for (f, row) in [
        ("tables_swapped", "check-sizes"),
        ("trace_entry_dropped", "check-trace"),
        ("g_shield_removed", "layout rules"),
        ("guard_ring_removed", "layout rules"),
        ("overlap_gap", "m1_sat"),
        ("ss_past_sb", "gain_model"),
        ("cascode_wrong_bias", "m1_sat"),
    ] {
        p.cells(&[f.into(), row.into(), "not predicted".into(), "".into(), "its check or testbench".into()]);
    }
    let _ = units;
    Ok(p)
}

fn yes(b: bool) -> String {
    if b { "yes".into() } else { "no (survives)".into() }
}
