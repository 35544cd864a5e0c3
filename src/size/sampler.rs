//------------------------------------------------------------------------------
// sampler.rs  SS, Chold, the PMOS FVF and SM
//------------------------------------------------------------------------------

use super::integrator::Drawn;
use super::lookup::{Op, at_vgs, fingers, j_at_gm_id, op, vdsat, with_margin};
use super::tables::{CornerTables, Finger, Kind, SizingTables};
use super::trace::{Printed, Tracer};
use crate::char::gmid::L_UM;
use crate::num::{fmt_num, fmt_sig};
use crate::spec::Spec;

/// The FVF at one corner.
#[derive(Debug, Clone)]
pub struct FvfCorner {
    pub corner: String,
    pub vsg_f: f64,
    pub vsg_s: f64,
    pub vdsat_sink: f64,
    /// HOLD range where the gain stays at 0.95: Mf kT/q past its saturation above
    /// lo, Ms with 2 kT/q of VSD below hi
    pub lo: f64,
    pub hi: f64,
    /// Ms's gate, which the sink must stay saturated under
    pub vx: f64,
    /// the sink's current at the corner, nominal reference
    pub i_ua: f64,
    pub tau_ns: f64,
    pub tau_least_ns: f64,
    /// the small-signal overshoot over the step, least reference, printed only
    pub overshoot: f64,
    /// the line's rise from VSS at Ms's full current, X pulled to VSS
    pub rise_ns: f64,
}

#[derive(Debug, Clone)]
pub struct Fvf {
    pub mf: Drawn,
    pub ms: Drawn,
    pub sink: Drawn,
    pub i_ua: f64,
    pub tau_max_ns: f64,
    pub corners: Vec<FvfCorner>,
}

impl Fvf {
    pub fn at(&self, corner: &str) -> &FvfCorner {
        self.corners.iter().find(|c| c.corner == corner).expect("every table corner is evaluated")
    }
}

//---- small-signal settling ---------------------------------------------------

/// The FVF's small-signal step response into C_L: its slowest time constant (s)
/// and the overshoot as a fraction of the step. With the input held, the output
/// and Ms's gate X give
///   (s C_L + gm_f + gds_f + gds_s)(s C_X + gds_f + g_k) + (gm_s - gds_f)(gm_f + gds_f) = 0.
pub fn fvf_response(gm_f: f64, gds_f: f64, gm_s: f64, gds_s: f64, g_k: f64, c_l: f64, c_x: f64) -> (f64, f64) {
    let (g_o, g_x) = (gm_f + gds_f + gds_s, gds_f + g_k);
    let a = c_l * c_x;
    let b = c_l * g_x + c_x * g_o;
    let c = g_o * g_x + (gm_s - gds_f) * (gm_f + gds_f);
    let disc = b * b - 4.0 * a * c;
    if disc < 0.0 {
        let (sigma, omega) = (b / (2.0 * a), (-disc).sqrt() / (2.0 * a));
        (1.0 / sigma, (-std::f64::consts::PI * sigma / omega).exp())
    } else {
        (-1.0 / ((-b + disc.sqrt()) / (2.0 * a)), 0.0)
    }
}

/// The sink's current in uA at a corner: the VBF diode (one finger at I_u) sets
/// VGS at VDS = VGS, and the sink's fingers carry the density of that VGS at
/// their own VDS, so a short sink's drain-induced gain shows.
pub fn sink_current(ct: &CornerTables, unit: &Drawn, i_u: f64, fingers: f64, vds: f64) -> Result<f64, String> {
    let mut vds_d = 0.3;
    let mut vgs = 0.0;
    for _ in 0..4 {
        vgs = op(ct, Kind::N, unit.finger, unit.l_um, vds_d, 0.0, i_u, unit.w())?.vgs();
        vds_d = vgs;
    }
    let row = at_vgs(ct, Kind::N, unit.finger, unit.l_um, vds, 0.0, vgs)?;
    Ok(row.id_per_w_a_per_m * unit.w() * fingers)
}

/// Capacitance at X: Ms's gate and Mf's and MG's drains. MG, with its gate at
/// VDD and its source near V(X), runs near its threshold and cascodes the sink,
/// so the sink's drain stays off X.
fn c_x(ct: &CornerTables, of: &Op, os: &Op, og: &Op, d: (&Drawn, &Drawn, &Drawn)) -> f64 {
    let (mf, ms, _) = d;
    let mg_w = ct.table(Kind::N, Finger::Narrow).w_um;
    (os.row.cgg_per_w_f_per_m * ms.w() + of.row.cdd_per_w_f_per_m * mf.w() + og.row.cdd_per_w_f_per_m * mg_w) * 1e-6
}

/// MG's operating point: gate at VDD, source a VGS below, at VSB = V(X) - VGS
/// (VSB read at the table's largest where higher).
fn mg_op(ct: &CornerTables, vdd: f64, vx: f64, i_ua: f64) -> Result<Op, String> {
    let w = ct.table(Kind::N, Finger::Narrow).w_um;
    let mut vsb = vx - 0.3;
    let mut o = op(ct, Kind::N, Finger::Narrow, super::switches::SWITCH_L_UM, 0.1, vsb.max(0.0), i_ua, w)?;
    for _ in 0..3 {
        vsb = (vdd - o.vgs()).max(0.0);
        o = op(ct, Kind::N, Finger::Narrow, super::switches::SWITCH_L_UM, 0.1, vsb, i_ua, w)?;
    }
    Ok(o)
}

struct Response {
    i_ua: f64,
    tau: f64,
    overshoot: f64,
    of: Op,
    os: Op,
    ok: Op,
}

fn response(
    spec: &Spec,
    ct: &CornerTables,
    d: (&Drawn, &Drawn, &Drawn),
    i_u: f64,
    scale: f64,
) -> Result<Response, String> {
    let (mf, ms, sink) = d;
    let vdd = spec.supply.vdd_v;
    let unit = Drawn { ng: 1.0, ..*sink };
    let vx0 = vdd - op(ct, Kind::P, ms.finger, ms.l_um, 0.3, 0.0, sink.ng * i_u, ms.w())?.vgs();
    let i = sink_current(ct, &unit, i_u * scale, sink.ng, vx0)?;
    let of = op(ct, Kind::P, mf.finger, mf.l_um, 0.3, 0.0, i, mf.w())?;
    let os = op(ct, Kind::P, ms.finger, ms.l_um, 0.3, 0.0, i, ms.w())?;
    let ok = op(ct, Kind::N, sink.finger, sink.l_um, vdd - os.vgs(), 0.0, i, sink.w())?;
    let og = mg_op(ct, vdd, vdd - os.vgs(), i)?;
    let cx = c_x(ct, &of, &os, &og, d);
    // the sink's conductance seen through MG's cascode
    let g_k = ok.gds_us() * og.gds_us() / (og.gm_us() + og.gds_us() + ok.gds_us());
    let c_l = spec.readout.line_load_pf * 1e-12;
    let (tau, overshoot) =
        fvf_response(of.gm_us() * 1e-6, of.gds_us() * 1e-6, os.gm_us() * 1e-6, os.gds_us() * 1e-6, g_k * 1e-6, c_l, cx);
    Ok(Response { i_ua: i, tau, overshoot, of, os, ok })
}

fn at_corner(
    spec: &Spec,
    ct: &CornerTables,
    d: (&Drawn, &Drawn, &Drawn),
    i_u: f64,
    least: f64,
) -> Result<FvfCorner, String> {
    let vdd = spec.supply.vdd_v;
    let r = response(spec, ct, d, i_u, 1.0)?;
    let rl = response(spec, ct, d, i_u, least)?;
    let vdsat_f = vdsat(&r.of, ct.ut());
    // the line rises from VSS while Mf is off and the sink holds X at VSS
    let step = vdd - spec.sizing.mb_vds_v + r.of.vgs();
    let c_l = spec.readout.line_load_pf * 1e-12;
    let (_, ms, _) = d;
    let full = at_vgs(ct, Kind::P, ms.finger, ms.l_um, RISE_VSD_V, 0.0, vdd)?;
    let i_full = full.id_per_w_a_per_m * ms.w() * 1e-6;
    Ok(FvfCorner {
        corner: ct.corner.clone(),
        vsg_f: r.of.vgs(),
        vsg_s: r.os.vgs(),
        vdsat_sink: vdsat(&r.ok, ct.ut()),
        lo: vdd - r.os.vgs() - r.of.vgs() + vdsat_f + ct.ut(),
        hi: vdd - 2.0 * ct.ut() - r.of.vgs(),
        vx: vdd - r.os.vgs(),
        i_ua: r.i_ua,
        tau_ns: r.tau * 1e9,
        tau_least_ns: rl.tau * 1e9,
        overshoot: rl.overshoot,
        rise_ns: c_l * step / i_full * 1e9,
    })
}

/// Ms's VSD at which its full current is read: the middle of the line's rise.
pub const RISE_VSD_V: f64 = 0.6;

//---- sizing ------------------------------------------------------------------

/// Row 5 (t_pre + t_nov + ln(1000) tau <= the limit) and row 4 (the window
/// leaves B's residue under 1.1 x the crosstalk limit in dB) give the largest tau.
pub fn tau_target_ns(spec: &Spec, window_ns: f64) -> (f64, f64, f64) {
    let row5 = (with_margin(spec.limits.settle_ns) - spec.timing.t_precharge_ns - spec.timing.t_nov_ns) / 1000f64.ln();
    let row4 = window_ns / (-(1.0 + super::lookup::MARGIN / 2.0) * spec.limits.crosstalk_db / 20.0 * 10f64.ln());
    (row5.min(row4), row5, row4)
}

/// The FVF settles once Ms has charged the line from VSS at its full current
/// and the rest has decayed: t = t_rise + ln(1000) tau, held to 0.9 of row 5's
/// budget (SM's share is a tenth) with the least reference current. The
/// two-node loop's small-signal overshoot (about half the step) is not taken:
/// the settle testbench reads about 1% on the full step from VSS.
fn settles(spec: &Spec, window_ns: f64, c: &FvfCorner) -> bool {
    let (_, _, row4) = tau_target_ns(spec, window_ns);
    let budget = with_margin(spec.limits.settle_ns) - spec.timing.t_precharge_ns - spec.timing.t_nov_ns;
    c.rise_ns + 1000f64.ln() * c.tau_least_ns <= 0.9 * budget
        && c.tau_least_ns <= 0.9 * row4 * (1.0 - c.rise_ns / window_ns)
}

/// The FVF of the least current: the VBF mirror's L and the current in biasgen
/// units whose settling with the least reference current meets rows 4 and 5 at
/// every judged corner, with the least current at its greatest corner (a short
/// sink carries up to half again its ratio), then the least footprint. `fits`
/// holds each table corner's range to the rest of the headroom window.
pub fn size_fvf(
    spec: &Spec,
    tables: &SizingTables,
    unit: Drawn,
    i_unit_ua: f64,
    window_ns: f64,
    fits: &dyn Fn(&FvfCorner) -> bool,
) -> Result<Fvf, String> {
    let s = &spec.sampler;
    let least = 1.0 - spec.bias.i_ref_tol_pct / 100.0;
    let (tau_max, _, _) = tau_target_ns(spec, window_ns);
    let ct = tables.sizing();
    let narrow = |k: Kind| ct.table(k, Finger::Narrow);
    let outside = |key: &'static str, v: f64| {
        move |e: String| format!("spec key {key} = {} is outside the table: {e}", fmt_num(v))
    };
    let j_f = j_at_gm_id(narrow(Kind::P), s.follower_l_um, 0.3, s.gm_id_follower_per_v)
        .map_err(outside("sampler.gm_id_follower_per_v", s.gm_id_follower_per_v))?;
    let j_s = j_at_gm_id(narrow(Kind::P), s.shunt_l_um, 0.3, s.gm_id_shunt_per_v)
        .map_err(outside("sampler.gm_id_shunt_per_v", s.gm_id_shunt_per_v))?;
    let fw = narrow(Kind::P).w_um;
    let mut best: Option<(f64, f64, Fvf)> = None;
    let mut fitted = false;
    for &l in L_UM.iter().filter(|l| **l >= 1.0) {
        for n in 1..=40 {
            let i = f64::from(n) * i_unit_ua;
            let mf = Drawn { finger: Finger::Narrow, finger_um: fw, ng: fingers(i / j_f, fw), l_um: s.follower_l_um };
            let ms = Drawn { finger: Finger::Narrow, finger_um: fw, ng: fingers(i / j_s, fw), l_um: s.shunt_l_um };
            let sink = Drawn { ng: f64::from(n), l_um: l, ..unit };
            // a candidate whose look-up leaves the tables is not a candidate
            let Ok(corners) = tables
                .corners
                .iter()
                .map(|c| at_corner(spec, c, (&mf, &ms, &sink), i_unit_ua, least))
                .collect::<Result<Vec<FvfCorner>, _>>()
            else {
                continue;
            };
            let judged = || corners.iter().filter(|c| super::tables::JUDGED_CORNERS.contains(&c.corner.as_str()));
            if !corners.iter().all(fits) {
                continue;
            }
            fitted = true;
            if judged().all(|c| settles(spec, window_ns, c)) {
                // the greatest corner's current first, to a hundredth of a unit, then the footprint
                let greatest = (judged().map(|c| c.i_ua).fold(0.0, f64::max) / i_unit_ua * 100.0).round();
                let area = mf.footprint() + ms.footprint() + sink.footprint();
                if best.as_ref().map(|(g, a, _)| (greatest, area) < (*g, *a)).unwrap_or(true) {
                    best = Some((greatest, area, Fvf { mf, ms, sink, i_ua: i, tau_max_ns: tau_max, corners }));
                }
                break;
            }
        }
    }
    best.map(|(_, _, f)| f).ok_or_else(|| {
        if fitted {
            format!(
                "row 5 (settling): no FVF current up to 40 units of {} uA settles within limits.settle_ns = {} ns \
                    with 20% margin",
                fmt_sig(i_unit_ua, 4),
                fmt_num(spec.limits.settle_ns)
            )
        } else {
            format!(
                "headroom: no FVF current up to 40 units of {} uA leaves a range that holds the held output's span \
                    (the swing at signal.input_peak_uv = {} uV and the servo's offset) with 20% margin at every \
                    corner; no V_rst meets the inequality (rows m1_sat and settling)",
                fmt_sig(i_unit_ua, 4),
                fmt_num(spec.signal.input_peak_uv)
            )
        }
    })
}

//---- tables ------------------------------------------------------------------

pub fn trace(t: &mut Tracer, tables: &SizingTables, fvf: &Fvf, spec: &Spec) -> Result<(), String> {
    let s = tables.sizing();
    let c = &s.corner;
    let of = op(s, Kind::P, fvf.mf.finger, fvf.mf.l_um, 0.3, 0.0, fvf.i_ua, fvf.mf.w())?;
    let os = op(s, Kind::P, fvf.ms.finger, fvf.ms.l_um, 0.3, 0.0, fvf.i_ua, fvf.ms.w())?;
    let vx = spec.supply.vdd_v - os.vgs();
    let ok = op(s, Kind::N, fvf.sink.finger, fvf.sink.l_um, vx, 0.0, fvf.i_ua, fvf.sink.w())?;
    super::lookup::bias(t, "MF", &of, c, "sg13_lv_pmos table");
    super::lookup::bias(t, "MS", &os, c, "sg13_lv_pmos table");
    super::lookup::bias(t, "MK", &ok, c, "sg13_lv_nmos table");
    t.add(
        "fvf.i_ua",
        fvf.i_ua,
        "uA",
        "least current at its greatest corner, in biasgen units, whose rise and decay with the least reference \
            current meet rows 4 and 5 with margin and whose range fits the headroom window at every corner",
        &[("sink fingers", fvf.sink.ng, ""), ("sink L", fvf.sink.l_um, "um")],
    );
    for a in fvf.corners.iter().filter(|a| super::tables::JUDGED_CORNERS.contains(&a.corner.as_str())) {
        t.add(
            &format!("predict.{}.fvf_tau_ns", a.corner),
            a.tau_ns,
            "ns",
            "slowest root of the FVF's two-node loop into the line load, at the sink's current of the corner",
            &[("C_L", spec.readout.line_load_pf, "pF"), ("I", a.i_ua, "uA")],
        );
        t.add(
            &format!("predict.{}.fvf_i_ua", a.corner),
            a.i_ua,
            "uA",
            "the sink's fingers at the VBF diode's VGS and their own VDS",
            &[],
        );
    }
    Ok(())
}

/// The FVF's linear range per corner (review D6).
pub fn range_table(fvf: &Fvf, spec: &Spec) -> Printed {
    let (lo, hi) = common_range(fvf);
    let mut p = Printed::new(
        "FVF linear range per corner (HOLD, V; review D6)",
        &format!(
            "lo = VDD - VSG(Ms) - VSG(Mf) + Vdsat(Mf) + kT/q keeps Mf saturated; hi = VDD - 2 kT/q - VSG(Mf) leaves \
                Ms the least VSD to source the line (the loop keeps the gain while Ms is in triode); both edges from \
                DC sweeps of the FVF, where the gain of 0.95 lies 13 mV to 26 mV above Mf's Vdsat and 1.3 to 1.4 kT/q \
                below VDD - VSG(Mf); common to the judged corners {} V to {} V; the sink's current per corner from \
                the VBF mirror ({} fingers at L = {} um); tau into {} pF at the nominal and the least current; the \
                line rises from VSS at Ms's full current (VSG = VDD, VSD = 0.6 V); the small-signal overshoot is \
                printed only; the sink's margin is V(X) - Vdsat(MK)",
            fmt_sig(lo, 4),
            fmt_sig(hi, 4),
            fmt_num(fvf.sink.ng),
            fmt_num(fvf.sink.l_um),
            fmt_num(spec.readout.line_load_pf)
        ),
        &[
            "corner",
            "I uA",
            "VSG(Mf)",
            "VSG(Ms)",
            "lo",
            "hi",
            "width",
            "sink margin",
            "tau ns",
            "tau least ns",
            "overshoot",
            "rise ns",
        ],
    );
    for a in &fvf.corners {
        p.nums(
            &a.corner,
            &[
                a.i_ua,
                a.vsg_f,
                a.vsg_s,
                a.lo,
                a.hi,
                a.hi - a.lo,
                a.vx - a.vdsat_sink,
                a.tau_ns,
                a.tau_least_ns,
                a.overshoot,
                a.rise_ns,
            ],
        );
    }
    p
}

/// The common range of the judged corners: the greatest lo and the least hi.
pub fn common_range(fvf: &Fvf) -> (f64, f64) {
    common(&fvf.corners)
}

/// The greatest lo and the least hi of the judged corners; a figure that is not
/// a number gives NaN, never a range.
fn common(corners: &[FvfCorner]) -> (f64, f64) {
    let judged: Vec<&FvfCorner> =
        corners.iter().filter(|a| super::tables::JUDGED_CORNERS.contains(&a.corner.as_str())).collect();
    let los: Vec<(&str, f64)> = judged.iter().map(|a| (a.corner.as_str(), a.lo)).collect();
    let his: Vec<(&str, f64)> = judged.iter().map(|a| (a.corner.as_str(), a.hi)).collect();
    let lo = super::tables::greatest(&los).map(|x| x.1).unwrap_or(f64::NAN);
    let hi = super::tables::least(&his).map(|x| x.1).unwrap_or(f64::NAN);
    (lo, hi)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner(name: &str, lo: f64, hi: f64) -> FvfCorner {
        FvfCorner {
            corner: name.into(),
            vsg_f: 0.4,
            vsg_s: 0.4,
            vdsat_sink: 0.1,
            lo,
            hi,
            vx: 0.7,
            i_ua: 1.0,
            tau_ns: 10.0,
            tau_least_ns: 11.0,
            overshoot: 0.0,
            rise_ns: 0.0,
        }
    }

    #[test]
    fn common_range_in_both_orders() {
        let (a, b) = (corner("ss_45", 0.35, 0.62), corner("ff_27", 0.57, 0.72));
        assert_eq!(common(&[a.clone(), b.clone()]), (0.57, 0.62));
        assert_eq!(common(&[b.clone(), a.clone()]), (0.57, 0.62));
        // a table corner that is not judged is left out either way
        let c = corner("sf_27", 0.9, 0.1);
        assert_eq!(common(&[c.clone(), a.clone(), b.clone()]), (0.57, 0.62));
        assert!(common(&[corner("tt_27", f64::NAN, 0.7), a]).0.is_nan());
    }

    #[test]
    fn tau_of_a_plain_follower() {
        // no loop (gm_s = 0, gds = 0, g_k large): tau = C_L / gm_f, no overshoot
        let (tau, os) = fvf_response(20e-6, 0.0, 0.0, 0.0, 1.0, 1e-12, 1e-15);
        assert!((tau / 50e-9 - 1.0).abs() < 1e-3, "{tau}");
        assert_eq!(os, 0.0);
    }

    #[test]
    fn underdamped_by_hand() {
        // g_X = 0: sigma = gm_f / (2 C_L) = 1e7 /s; wn^2 = gm_f gm_s / (C_L C_X) = 4e16
        let (tau, os) = fvf_response(20e-6, 0.0, 20e-6, 0.0, 0.0, 1e-12, 10e-15);
        assert!((tau / 100e-9 - 1.0).abs() < 1e-6, "{tau}");
        let wd = (4e16f64 - 1e14).sqrt();
        assert!((os / (-std::f64::consts::PI * 1e7 / wd).exp() - 1.0).abs() < 1e-9, "{os}");
    }
}
