//------------------------------------------------------------------------------
// servo.rs  proportional error stage and pseudo-resistor to G
//------------------------------------------------------------------------------

use super::integrator::{Drawn, Integrator};
use super::lookup::{at_vgs, noise, op, sigma_i, with_margin, Op};
use super::noise::{self as bandnoise, Band};
use super::tables::{kelvin, CornerTables, Finger, Kind, Mismatch, SizingTables, BOLTZMANN};
use super::trace::{Printed, Tracer};
use crate::char::gmid::L_UM;
use crate::num::{fmt_num, fmt_sig};
use crate::spec::Spec;
use std::f64::consts::PI;

/// Pseudo-resistor devices: the kit's least width at the tables' longest L.
pub const PSEUDO_L_UM: f64 = 10.0;

#[derive(Debug, Clone)]
pub struct ServoCorner {
    pub corner: String,
    pub a_p: f64,
    pub v_out0: f64,
    pub v_g: f64,
    pub residual_v: f64,
    /// input-referred offset of the stage, one sigma
    pub offset_v: f64,
    pub r_ps: f64,
    pub c_g: f64,
    pub f_low: f64,
    pub pm_deg: f64,
    pub vsg_in: f64,
    pub noise_ap: f64,
    pub noise_lfp: f64,
}

#[derive(Debug, Clone)]
pub struct Servo {
    pub input: Drawn,
    pub load: Drawn,
    pub tail: Drawn,
    pub pseudo: Drawn,
    pub pairs: f64,
    pub i_tail_ua: f64,
    pub corners: Vec<ServoCorner>,
}

impl Servo {
    pub fn at(&self, corner: &str) -> &ServoCorner {
        self.corners.iter().find(|c| c.corner == corner).expect("every table corner is evaluated")
    }
}

//---- pseudo-resistor ---------------------------------------------------------

/// One back-to-back pair of PMOS at VGS = 0: each conducts I0 (1 - exp(-V/UT)),
/// so the pair's small-signal resistance is 2 UT / I0.
pub fn pair_ohm(ct: &CornerTables, pseudo: &Drawn) -> Result<f64, String> {
    let row = at_vgs(ct, Kind::P, Finger::Minimum, pseudo.l_um, 0.3, 0.0, 0.0)?;
    Ok(2.0 * ct.ut() / (row.id_per_w_a_per_m * pseudo.w() * 1e-6))
}

/// The bias of one pseudo-resistor device for check-sizes: VGS = 0, VDS = 0.3 V,
/// its current I0 from the minimum-width table.
pub fn pseudo_bias(t: &mut Tracer, ct: &CornerTables, pseudo: &Drawn, name: &str) -> Result<(), String> {
    let row = at_vgs(ct, Kind::P, Finger::Minimum, pseudo.l_um, 0.3, 0.0, 0.0)?;
    let id = row.id_per_w_a_per_m * pseudo.w();
    let o = Op { row, vds: 0.3, vsb: 0.0, id_ua: id };
    super::lookup::bias(t, name, &o, &ct.corner, "sg13_lv_pmos minimum-width table at VGS = 0");
    Ok(())
}

/// Phase margin in degrees of L0/(1 + s/wp) exp(-s T) with one frame of delay.
pub fn phase_margin_deg(l0: f64, wp: f64, t_frame: f64) -> f64 {
    if l0 <= 1.0 {
        return 180.0;
    }
    let wu = wp * (l0 * l0 - 1.0).sqrt();
    180.0 - (wu / wp).atan().to_degrees() - (wu * t_frame).to_degrees()
}

//---- one candidate -----------------------------------------------------------

/// Fingers of each device of the input pair and of the load mirror: an even
/// count, so that each pair is drawn common-centroid, A B B A (invariant 5).
pub const MATCHED_FINGERS: [f64; 2] = [2.0, 4.0];

struct Candidate {
    input: Drawn,
    load: Drawn,
}

/// What every candidate shares.
struct Ctx<'a> {
    spec: &'a Spec,
    tables: &'a SizingTables,
    it: &'a Integrator,
    mm: &'a Mismatch,
    tail: Drawn,
    pseudo: Drawn,
    i_t: f64,
    t_frame: f64,
}

/// The stage's input-referred offset, one sigma: each pair's current mismatch
/// (sqrt(2) times one device's sigma(I)/I) divided by the input's gm/ID.
fn offset_sigma(mm: &Mismatch, cand: &Candidate, oi: &Op, ol: &Op) -> f64 {
    let one = |k: Kind, d: &Drawn, o: &Op| sigma_i(mm.of(k), d.w(), d.l_um, o.row.gm_id_per_v);
    let pair = |x: f64| std::f64::consts::SQRT_2 * x;
    pair(one(Kind::P, &cand.input, oi)).hypot(pair(one(Kind::N, &cand.load, ol))) / oi.row.gm_id_per_v
}

fn at_corner(cx: &Ctx, ct: &CornerTables, cand: &Candidate, pairs: f64) -> Result<ServoCorner, String> {
    let half = cx.i_t / 2.0;
    let oi = op(ct, Kind::P, cand.input.finger, cand.input.l_um, 0.6, 0.0, half, cand.input.w())?;
    let ol = op(ct, Kind::N, cand.load.finger, cand.load.l_um, 0.3, 0.0, half, cand.load.w())?;
    let a_p = oi.gm_us() / (oi.gds_us() + ol.gds_us());
    let a = cx.it.at(&ct.corner);
    let v_g = a.m1.vgs();
    let r_ps = pairs * pair_ohm(ct, &cx.pseudo)?;
    let c_g = cx.spec.electrode.c_series_pf * 1e-12 + a.m1.row.cgg_per_w_f_per_m * cx.it.m1.w() * 1e-6;
    let l0 = a.gain * a_p;
    let f_low = (1.0 + l0) / (2.0 * PI * r_ps * c_g);
    let (nap, nlfp) = noise_terms(cx.spec, ct, cand, &oi, &ol, a_p, r_ps, c_g)?;
    Ok(ServoCorner {
        corner: ct.corner.clone(),
        a_p,
        v_out0: ol.vgs(),
        v_g,
        residual_v: (v_g - ol.vgs()) / a_p,
        offset_v: offset_sigma(cx.mm, cand, &oi, &ol),
        r_ps,
        c_g,
        f_low,
        pm_deg: phase_margin_deg(l0, 1.0 / (r_ps * c_g), cx.t_frame),
        vsg_in: oi.vgs(),
        noise_ap: nap,
        noise_lfp: nlfp,
    })
}

/// The stage's input-referred noise times A_p and the pseudo-resistor's own,
/// both through R_ps with C_G, at G.
#[allow(clippy::too_many_arguments)]
fn noise_terms(spec: &Spec, ct: &CornerTables, cand: &Candidate, oi: &Op, ol: &Op, a_p: f64, r_ps: f64, c_g: f64) -> Result<(f64, f64), String> {
    let j = |o: &Op, d: &Drawn| o.id_ua / d.w();
    let ni = noise(ct, Kind::P, cand.input.w(), cand.input.l_um, 0.6, j(oi, &cand.input))?;
    let nl = noise(ct, Kind::N, cand.load.w(), cand.load.l_um, 0.3, j(ol, &cand.load))?;
    let k = ol.gm_us() / oi.gm_us();
    let at_so = |vi: f64, vl: f64| (2.0f64).sqrt() * vi.hypot(vl * k) * a_p;
    let fp = 1.0 / (2.0 * PI * r_ps * c_g);
    let s_r = 4.0 * BOLTZMANN * kelvin(ct.temp_c) * r_ps;
    let band = |b: Band| bandnoise::low_passed(at_so(ni.0, nl.0), at_so(ni.1, nl.1), fp, b).hypot(bandnoise::white_low_passed(s_r, fp, b));
    Ok((band(Band { lo: spec.bands.ap_low_hz, hi: spec.bands.ap_high_hz }), band(Band { lo: spec.bands.lfp_low_hz, hi: spec.bands.lfp_high_hz })))
}

//---- search ------------------------------------------------------------------

/// The servo's held-output error: the residual plus three sigma of the offset.
pub fn error_v(c: &ServoCorner) -> f64 {
    c.residual_v.abs() + 3.0 * c.offset_v
}

/// The least-footprint input pair, load and pseudo-resistor whose residual
/// plus three sigma of offset stays under servo.residual_max_mv / 1.2 and whose
/// f_low stays under limits.band_low_hz / 1.2 at every judged corner. The
/// load's VGS at half the tail current tracks M1's, so the residual stays small
/// across corners.
#[allow(clippy::too_many_arguments)]
pub fn size(spec: &Spec, tables: &SizingTables, it: &Integrator, mm: &Mismatch, tail: Drawn, i_t: f64, t_frame: f64) -> Result<Servo, String> {
    let fw = tables.sizing().table(Kind::P, Finger::Narrow).w_um;
    let pw = tables.sizing().table(Kind::P, Finger::Minimum).w_um;
    let pseudo = Drawn { finger: Finger::Minimum, finger_um: pw, ng: 1.0, l_um: PSEUDO_L_UM };
    let cx = Ctx { spec, tables, it, mm, tail, pseudo, i_t, t_frame };
    let mut best: Option<(f64, Servo)> = None;
    for &li in &L_UM {
        for ngi in MATCHED_FINGERS {
            for (&ll, ngl) in L_UM.iter().flat_map(|l| MATCHED_FINGERS.map(|n| (l, n))) {
                let cand = Candidate {
                    input: Drawn { finger: Finger::Narrow, finger_um: fw, ng: ngi, l_um: li },
                    load: Drawn { finger: Finger::Narrow, finger_um: fw, ng: ngl, l_um: ll },
                };
                let Some(s) = fit_pairs(&cx, &cand)? else { continue };
                let area = 2.0 * (cand.input.footprint() + cand.load.footprint()) + tail.footprint() + 2.0 * s.pairs * pseudo.footprint();
                if best.as_ref().map(|(a, _)| area < *a).unwrap_or(true) {
                    best = Some((area, s));
                }
            }
        }
    }
    best.map(|(_, s)| s).ok_or_else(|| {
        format!(
            "band_low: no servo in the search keeps its residual and offset under servo.residual_max_mv = {} mV and f_low under limits.band_low_hz = {} Hz with 20% margin",
            fmt_num(spec.servo.residual_max_mv),
            fmt_num(spec.limits.band_low_hz)
        )
    })
}

fn fit_pairs(cx: &Ctx, cand: &Candidate) -> Result<Option<Servo>, String> {
    for pairs in 1..=12 {
        let pairs = f64::from(pairs);
        let mut corners = Vec::new();
        for ct in &cx.tables.corners {
            match at_corner(cx, ct, cand, pairs) {
                Ok(c) => corners.push(c),
                Err(_) => return Ok(None),
            }
        }
        let judged = || corners.iter().filter(|c| super::tables::JUDGED_CORNERS.contains(&c.corner.as_str()));
        if judged().any(|c| error_v(c) * 1e3 > with_margin(cx.spec.servo.residual_max_mv) || c.a_p < 1.0) {
            return Ok(None);
        }
        if judged().all(|c| c.f_low <= with_margin(cx.spec.limits.band_low_hz)) {
            return Ok(Some(Servo { input: cand.input, load: cand.load, tail: cx.tail, pseudo: cx.pseudo, pairs, i_tail_ua: cx.i_t, corners }));
        }
    }
    Ok(None)
}

//---- traces and tables -------------------------------------------------------

pub fn trace(t: &mut Tracer, tables: &SizingTables, sv: &Servo) -> Result<(), String> {
    let s = tables.sizing();
    let half = sv.i_tail_ua / 2.0;
    let oi = op(s, Kind::P, sv.input.finger, sv.input.l_um, 0.6, 0.0, half, sv.input.w())?;
    let ol = op(s, Kind::N, sv.load.finger, sv.load.l_um, 0.3, 0.0, half, sv.load.w())?;
    let ot = op(s, Kind::P, sv.tail.finger, sv.tail.l_um, 0.3, 0.0, sv.i_tail_ua, sv.tail.w())?;
    super::lookup::bias(t, "MP1", &oi, &s.corner, "sg13_lv_pmos table");
    super::lookup::bias(t, "MN1", &ol, &s.corner, "sg13_lv_nmos table");
    super::lookup::bias(t, "MT", &ot, &s.corner, "sg13_lv_pmos table");
    pseudo_bias(t, s, &sv.pseudo, "RA1")?;
    for c in sv.corners.iter().filter(|c| super::tables::JUDGED_CORNERS.contains(&c.corner.as_str())) {
        let k = &c.corner;
        t.add(&format!("predict.{k}.a_p"), c.a_p, "V/V", "A_p = gm(MP) / (gds(MP) + gds(MN))", &[]);
        t.add(&format!("predict.{k}.r_ps_gohm"), c.r_ps / 1e9, "Gohm", "R_ps = pairs * 2 UT / I0(VGS = 0), minimum-width table", &[("pairs", sv.pairs, "")]);
        t.add(&format!("predict.{k}.c_g_pf"), c.c_g * 1e12, "pF", "C_G = electrode.c_series_pf + Cgg(M1)", &[]);
        t.add(&format!("predict.{k}.f_low_hz"), c.f_low, "Hz", "f_low = (1 + G A_p) / (2 pi R_ps C_G)", &[("C_G", c.c_g * 1e12, "pF")]);
        t.add(&format!("predict.{k}.phase_margin_deg"), c.pm_deg, "deg", "180 - atan(wu/wp) - wu T_f, wu = wp sqrt((G A_p)^2 - 1), wp = 1/(R_ps C_G)", &[]);
        t.add(&format!("predict.{k}.residual_mv"), c.residual_v * 1e3, "mV", "(VGS(M1) - VGS(MN1)) / A_p", &[]);
        t.add(&format!("predict.{k}.servo_offset_mv"), c.offset_v * 1e3, "mV", "sqrt(2) sigma(I)/I of the input and load pairs over gm/ID of the input, one sigma", &[]);
    }
    Ok(())
}

pub fn table(sv: &Servo, spec: &Spec) -> Printed {
    let mut p = Printed::new(
        "Servo per corner (review R2-1)",
        &format!(
            "proportional error stage, tail {} uA, {} pseudo-resistor pairs; f_low = (1 + G A_p)/(2 pi R_ps C_G) against band_low <= {} Hz; phase margin with one frame of delay; residual = (VGS(M1) - VGS(MN1))/A_p; offset is one sigma of the stage's input offset, which reaches the held output undivided",
            fmt_sig(sv.i_tail_ua, 4),
            fmt_num(sv.pairs),
            fmt_num(spec.limits.band_low_hz)
        ),
        &["corner", "A_p", "R_ps Gohm", "C_G nF", "f_low Hz", "PM deg", "VGS(M1) V", "V_SO V", "residual mV", "offset mV"],
    );
    for c in &sv.corners {
        p.nums(&c.corner, &[c.a_p, c.r_ps / 1e9, c.c_g * 1e9, c.f_low, c.pm_deg, c.v_g, c.v_out0, c.residual_v * 1e3, c.offset_v * 1e3]);
    }
    p
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn phase_margin_by_hand() {
        // L0 = 650, wp = 1/(1e11 * 2e-9) = 5 rad/s: wu = 3250 rad/s, 4 us of delay costs 0.74 deg
        let pm = phase_margin_deg(650.0, 5.0, 4e-6);
        assert!((pm - (90.0 + (1.0f64 / 650.0).atan().to_degrees() - 0.7449)).abs() < 0.01, "{pm}");
        assert_eq!(phase_margin_deg(0.5, 5.0, 4e-6), 180.0);
    }
}
