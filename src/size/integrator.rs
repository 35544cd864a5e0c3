//------------------------------------------------------------------------------
// integrator.rs  M1, M2, the mirror unit of MB, switches and Cint
//------------------------------------------------------------------------------

use super::lookup::{self, bias, noise, op, sigma_i, vdsat, with_margin, Op, MARGIN};
use super::noise::{self as bandnoise, Band};
use super::tables::{CornerTables, Finger, Kind, Mismatch, SizingTables};
use super::trace::{Printed, Tracer};
use crate::char::gmid::L_UM;
use crate::num::{fmt_num, fmt_sig};
use crate::spec::Spec;

//---- sizes -------------------------------------------------------------------

/// A device drawn in fingers of one characterised width.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Drawn {
    pub finger: Finger,
    pub finger_um: f64,
    pub ng: f64,
    pub l_um: f64,
}

impl Drawn {
    pub fn w(&self) -> f64 {
        self.ng * self.finger_um
    }
    /// Drawn footprint in um^2: fingers side by side along L, each with a 0.6 um
    /// contacted diffusion, the finger 0.6 um wider for its diffusion's ends.
    /// It is the search's area, because a long thin device costs its spacing.
    pub fn footprint(&self) -> f64 {
        (self.finger_um + FOOTPRINT_PAD_UM) * (self.ng * (self.l_um + FOOTPRINT_PAD_UM) + FOOTPRINT_PAD_UM)
    }
}

/// Contacted diffusion beside a gate and its end beyond the channel.
pub const FOOTPRINT_PAD_UM: f64 = 0.6;

/// Fixed inputs of the noise sum that the M1 and mirror search does not change.
pub struct Fixed {
    /// biasgen's NMOS unit, which sinks I(MB)/k for each pixel's MR
    pub sink: Drawn,
    pub m2: Drawn,
    pub c_int_f: f64,
    pub c_hold_f: f64,
    pub t_int_s: f64,
    pub t_frame_s: f64,
    /// the MB gate filter's corner that the filter is sized to
    pub f_filter_hz: f64,
}

/// One corner of a candidate integrator.
#[derive(Debug, Clone)]
pub struct AtCorner {
    pub corner: String,
    pub m1: Op,
    pub mb: Op,
    pub m2: Op,
    pub gm1_us: f64,
    pub g_int_us: f64,
    pub tau_us: f64,
    pub gain: f64,
    pub vdsat_mb: f64,
    pub vdsat_2: f64,
    pub terms_ap: Terms,
    pub terms_lfp: Terms,
    /// M1, M2 and MB at G at 1 kHz, V/rtHz
    pub dens_1k: [f64; 3],
}

/// Noise terms at G, Vrms, in one band.
#[derive(Debug, Clone, Copy, Default)]
pub struct Terms {
    pub m1: f64,
    pub m2: f64,
    pub mb: f64,
    pub reference: f64,
    pub electrode: f64,
    pub ktc_int: f64,
    pub ktc_hold: f64,
    pub servo: f64,
}

impl Terms {
    pub fn total(&self) -> f64 {
        [self.m1, self.m2, self.mb, self.reference, self.electrode, self.ktc_int, self.ktc_hold, self.servo].iter().map(|x| x * x).sum::<f64>().sqrt()
    }
}

/// The search's result.
#[derive(Debug, Clone)]
pub struct Integrator {
    pub m1: Drawn,
    pub unit: Drawn,
    pub k: f64,
    pub corners: Vec<AtCorner>,
    pub area_um2: f64,
    pub spread_pct: f64,
    pub spread_corner: String,
    pub sigma_unit_pct: f64,
    pub sigma_sink_pct: f64,
}

impl Integrator {
    pub fn at(&self, corner: &str) -> &AtCorner {
        self.corners.iter().find(|c| c.corner == corner).expect("every table corner is evaluated")
    }
    pub fn mb(&self) -> Drawn {
        Drawn { ng: self.unit.ng * self.k, ..self.unit }
    }
}

//---- one candidate at one corner ---------------------------------------------

#[allow(clippy::too_many_arguments)]
pub fn evaluate(spec: &Spec, ct: &CornerTables, fx: &Fixed, m1: Drawn, unit: Drawn, k: f64) -> Result<AtCorner, String> {
    let sz = &spec.sizing;
    let i = sz.i_m1_ua;
    let mb = Drawn { ng: unit.ng * k, ..unit };
    let o1 = op(ct, Kind::N, m1.finger, m1.l_um, sz.m1_vds_v, 0.0, i, m1.w())?;
    let ob = op(ct, Kind::P, mb.finger, mb.l_um, sz.mb_vds_v, 0.0, i, mb.w())?;
    let o2 = op(ct, Kind::N, fx.m2.finger, fx.m2.l_um, sz.mb_vds_v, sz.m1_vds_v, i, fx.m2.w())?;

    // gain with the conductance at INT
    let gm1 = o1.gm_us();
    let g_casc = o1.gds_us() * o2.gds_us() / o2.gm_us();
    let g_int = ob.gds_us() + g_casc;
    let tau = fx.c_int_f / (g_int * 1e-6);
    let gain = gm1 / g_int * (1.0 - (-fx.t_int_s / tau).exp());

    let terms = |b: Band| -> Result<Terms, String> { terms(spec, ct, fx, (m1, &o1), (mb, &ob, unit), &o2, gain, b) };
    let dens_1k = densities(spec, ct, fx, (m1, &o1), (mb, &ob), &o2)?;
    let ap = Band { lo: spec.bands.ap_low_hz, hi: spec.bands.ap_high_hz };
    let lfp = Band { lo: spec.bands.lfp_low_hz, hi: spec.bands.lfp_high_hz };
    Ok(AtCorner {
        corner: ct.corner.clone(),
        gm1_us: gm1,
        g_int_us: g_int,
        tau_us: tau * 1e6,
        gain,
        vdsat_mb: vdsat(&ob, ct.ut()),
        vdsat_2: vdsat(&o2, ct.ut()),
        terms_ap: terms(ap)?,
        terms_lfp: terms(lfp)?,
        dens_1k,
        m1: o1,
        mb: ob,
        m2: o2,
    })
}

/// M1, M2 and MB at G at 1 kHz.
fn densities(spec: &Spec, ct: &CornerTables, fx: &Fixed, m1: (Drawn, &Op), mb: (Drawn, &Op), o2: &Op) -> Result<[f64; 3], String> {
    let sz = &spec.sizing;
    let (d1, o1) = m1;
    let (db, ob) = mb;
    let n1 = noise(ct, Kind::N, d1.w(), d1.l_um, sz.m1_vds_v, o1.id_ua / d1.w())?;
    let nb = noise(ct, Kind::P, db.w(), db.l_um, sz.mb_vds_v, ob.id_ua / db.w())?;
    let n2 = noise(ct, Kind::N, fx.m2.w(), fx.m2.l_um, 0.3, o2.id_ua / fx.m2.w())?;
    Ok([n1.1, n2.1 / o1.row.gm_gds, nb.1 * ob.gm_us() / o1.gm_us()])
}

/// Every term but the servo's, which is added once the servo is sized.
#[allow(clippy::too_many_arguments)]
fn terms(spec: &Spec, ct: &CornerTables, fx: &Fixed, m1: (Drawn, &Op), mb: (Drawn, &Op, Drawn), o2: &Op, gain: f64, b: Band) -> Result<Terms, String> {
    let sz = &spec.sizing;
    let (d1, o1) = m1;
    let (db, ob, unit) = mb;
    let j = |d: &Drawn, o: &Op| o.id_ua * 1e-6 / (d.w() * 1e-6);
    let gm1 = o1.gm_us();

    let n1 = noise(ct, Kind::N, d1.w(), d1.l_um, sz.m1_vds_v, j(&d1, o1))?;
    let nb = noise(ct, Kind::P, db.w(), db.l_um, sz.mb_vds_v, j(&db, ob))?;
    let n2 = noise(ct, Kind::N, fx.m2.w(), fx.m2.l_um, 0.3, o2.id_ua * 1e-6 / (fx.m2.w() * 1e-6))?;
    let to_g_mb = ob.gm_us() / gm1;
    let to_g_m2 = 1.0 / o1.row.gm_gds;

    // reference: MR (one unit) and the biasgen's sink, through the gate filter
    let i_u = sz.i_m1_ua / f64::from(spec.bias.mirror_k);
    let omr = op(ct, Kind::P, unit.finger, unit.l_um, sz.mb_vds_v, 0.0, i_u, unit.w())?;
    let nmr = noise(ct, Kind::P, unit.w(), unit.l_um, sz.mb_vds_v, i_u * 1e-6 / (unit.w() * 1e-6))?;
    let osk = op(ct, Kind::N, fx.sink.finger, fx.sink.l_um, sz.mb_vds_v, 0.0, i_u, fx.sink.w())?;
    let nsk = noise(ct, Kind::N, fx.sink.w(), fx.sink.l_um, sz.mb_vds_v, i_u * 1e-6 / (fx.sink.w() * 1e-6))?;
    let sk = osk.gm_us() / omr.gm_us();
    let ref_10 = nmr.0.hypot(nsk.0 * sk) * to_g_mb;
    let ref_1k = nmr.1.hypot(nsk.1 * sk) * to_g_mb;

    Ok(Terms {
        m1: bandnoise::band(n1.0, n1.1, b),
        m2: bandnoise::band(n2.0 * to_g_m2, n2.1 * to_g_m2, b),
        mb: bandnoise::band(nb.0 * to_g_mb, nb.1 * to_g_mb, b),
        reference: bandnoise::low_passed(ref_10, ref_1k, fx.f_filter_hz, b),
        electrode: bandnoise::resistor(spec.electrode.r_series_kohm * 1e3, ct.temp_c, b),
        ktc_int: bandnoise::ktc(ct.temp_c, &[fx.c_int_f], gain, 1.0 / fx.t_frame_s, b),
        ktc_hold: bandnoise::ktc(ct.temp_c, &[fx.c_hold_f], gain, 1.0 / fx.t_frame_s, b),
        servo: 0.0,
    })
}

//---- search ------------------------------------------------------------------

/// Mirror sigma(I)/I for k units out and one in, with the biasgen's sink.
fn spread(mm: &Mismatch, unit: Drawn, gm_id_unit: f64, k: f64, sink: Drawn, gm_id_sink: f64) -> (f64, f64, f64) {
    let su = sigma_i(mm.of(Kind::P), unit.w(), unit.l_um, gm_id_unit);
    let ss = sigma_i(mm.of(Kind::N), sink.w(), sink.l_um, gm_id_sink);
    ((su * su * (1.0 + 1.0 / k) + ss * ss).sqrt() * 100.0, su * 100.0, ss * 100.0)
}

/// M1's candidates: L from the tables' list at 1 um and above, 1 to 8 fingers of
/// the wide table's width. The mirror's unit: 1 to 3 fingers of the narrow
/// table's width at 4 or 10 um.
fn candidates() -> Vec<(Drawn, Drawn)> {
    let mut out = Vec::new();
    for &l in L_UM.iter().filter(|l| **l >= 1.0) {
        for ng in 1..=8 {
            for lu in [4.0, 10.0] {
                for ngu in 1..=3 {
                    let m1 = Drawn { finger: Finger::Wide, finger_um: crate::char::gmid::W_UM, ng: f64::from(ng), l_um: l };
                    let unit = Drawn { finger: Finger::Narrow, finger_um: crate::char::gmid::NARROW_W_UM, ng: f64::from(ngu), l_um: lu };
                    out.push((m1, unit));
                }
            }
        }
    }
    out
}

/// Why a candidate fails, or its worst noise and its spread.
fn judge(spec: &Spec, tables: &SizingTables, mm: &Mismatch, fx: &Fixed, m1: Drawn, unit: Drawn) -> Result<Result<Integrator, String>, String> {
    let k = f64::from(spec.bias.mirror_k);
    let mut corners = Vec::new();
    for ct in &tables.corners {
        match evaluate(spec, ct, fx, m1, unit, k) {
            Ok(a) => corners.push(a),
            Err(e) => return Ok(Err(e)),
        }
    }
    let noise_max = with_margin(spec.limits.noise_ap_uvrms) * 1e-6;
    let swing = |a: &AtCorner| a.gain * spec.signal.input_peak_uv * 1e-6;
    for a in corners.iter().filter(|a| super::tables::JUDGED_CORNERS.contains(&a.corner.as_str())) {
        if a.m1.row.gm_id_per_v < spec.sizing.gm_id_m1_min_per_v {
            return Ok(Err(format!("M1 gm/ID {} at {} under sizing.gm_id_m1_min_per_v", fmt_sig(a.m1.row.gm_id_per_v, 4), a.corner)));
        }
        if a.terms_ap.total() > noise_max {
            return Ok(Err(format!("AP noise {} uVrms at {}", fmt_sig(a.terms_ap.total() * 1e6, 4), a.corner)));
        }
        if a.vdsat_mb + swing(a) > with_margin(spec.sizing.mb_vds_v) {
            return Ok(Err(format!("MB saturation {} V at {}", fmt_sig(a.vdsat_mb, 4), a.corner)));
        }
    }
    // the worst judged corner's spread, by each corner's gm/ID
    let i_u = spec.sizing.i_m1_ua / k;
    let mut worst = (0.0, 0.0, 0.0);
    let mut worst_corner = String::new();
    for a in corners.iter().filter(|a| super::tables::JUDGED_CORNERS.contains(&a.corner.as_str())) {
        let ct = tables.at(&a.corner)?;
        let gm_id_sink = op(ct, Kind::N, fx.sink.finger, fx.sink.l_um, spec.sizing.mb_vds_v, 0.0, i_u, fx.sink.w())?.row.gm_id_per_v;
        let sp = spread(mm, unit, a.mb.row.gm_id_per_v, k, fx.sink, gm_id_sink);
        if sp.0 > worst.0 {
            worst = sp;
            worst_corner = a.corner.clone();
        }
    }
    let (sp, su, ss) = worst;
    if sp > with_margin(spec.limits.gain_spread_pct) {
        return Ok(Err(format!("gain spread {} %", fmt_sig(sp, 4))));
    }
    // footprints of M1, the k + 1 units and two dummies
    let area = m1.footprint() + (k + 3.0) * unit.footprint();
    Ok(Ok(Integrator { m1, unit, k, corners, area_um2: area, spread_pct: sp, spread_corner: worst_corner, sigma_unit_pct: su, sigma_sink_pct: ss }))
}

/// The least-area M1 and mirror unit that meet rows 2 and 3 with margin. An
/// infeasible spec names the row and the spec key.
pub fn search(spec: &Spec, tables: &SizingTables, mm: &Mismatch, fx: &Fixed) -> Result<Integrator, String> {
    let mut best: Option<Integrator> = None;
    let mut last_miss = String::new();
    for (m1, unit) in candidates() {
        match judge(spec, tables, mm, fx, m1, unit)? {
            Ok(c) => {
                if best.as_ref().map(|b| c.area_um2 < b.area_um2).unwrap_or(true) {
                    best = Some(c);
                }
            }
            Err(why) => last_miss = why,
        }
    }
    best.ok_or_else(|| {
        format!(
            "row 2 (noise) or row 3 (gain spread): no M1 and mirror unit in the search meets limits.noise_ap_uvrms = {} uVrms and limits.gain_spread_pct = {} % with {}% margin at every judged corner (last miss: {last_miss})",
            fmt_num(spec.limits.noise_ap_uvrms),
            fmt_num(spec.limits.gain_spread_pct),
            fmt_num(MARGIN * 100.0)
        )
    })
}

//---- M2 ----------------------------------------------------------------------

/// M2: fingers of the wide table (which holds VSB = V(D1)) for the spec's gm/ID,
/// at the least L whose gm/gds is at least 20 at every judged corner.
pub fn size_m2(spec: &Spec, tables: &SizingTables) -> Result<Drawn, String> {
    let sz = &spec.sizing;
    let ct = tables.sizing();
    let wide = ct.table(Kind::N, Finger::Wide);
    for &l in L_UM.iter().filter(|l| **l >= 0.5) {
        let j = wide.lookup(l, lookup::clamp(&wide.vdss, sz.mb_vds_v), lookup::clamp(&wide.vsbs, sz.m1_vds_v), sz.gm_id_m2_per_v)
            .map_err(|e| format!("spec key sizing.gm_id_m2_per_v = {} (M2) is outside the table: {e}", fmt_num(sz.gm_id_m2_per_v)))?
            .id_per_w_a_per_m;
        let d = Drawn { finger: Finger::Wide, finger_um: wide.w_um, ng: lookup::fingers(sz.i_m1_ua / j, wide.w_um), l_um: l };
        let ok = tables.judged().all(|c| {
            op(c, Kind::N, d.finger, l, sz.mb_vds_v, sz.m1_vds_v, sz.i_m1_ua, d.w()).map(|o| o.row.gm_gds >= M2_GM_GDS_MIN).unwrap_or(false)
        });
        if ok {
            return Ok(d);
        }
    }
    Err(format!("M2: no L in the tables keeps gm/gds >= {M2_GM_GDS_MIN} at sizing.gm_id_m2_per_v = {}", fmt_num(sz.gm_id_m2_per_v)))
}

/// Least intrinsic gain of the cascode, so that D moves G through M1's Cgd 20 times less.
pub const M2_GM_GDS_MIN: f64 = 20.0;

//---- traces and tables -------------------------------------------------------

pub fn trace(t: &mut Tracer, spec: &Spec, tables: &SizingTables, fx: &Fixed, it: &Integrator) {
    let s = tables.sizing();
    let a = it.at(&s.corner);
    let what = |d: &str| format!("{d} table {}", s.corner);
    bias(t, "M1", &a.m1, &s.corner, &what("sg13_lv_nmos"));
    bias(t, "M2", &a.m2, &s.corner, &what("sg13_lv_nmos"));
    bias(t, "MB", &a.mb, &s.corner, &what("sg13_lv_pmos"));
    t.add("integrator.area_um2", it.area_um2, "um^2", "least footprint of M1, k + 1 mirror units and two dummies that meets rows 2 and 3 with 20% margin at every judged corner", &[("M1 W", it.m1.w(), "um"), ("M1 L", it.m1.l_um, "um"), ("unit W", it.unit.w(), "um"), ("unit L", it.unit.l_um, "um"), ("k", it.k, "")]);
    t.add("integrator.c_int_ff", fx.c_int_f * 1e15, "fF", "C_INT = Cint (MIM, area and perimeter) + integrator.c_int_wiring_ff", &[("wiring", spec.integrator.c_int_wiring_ff, "fF")]);
    for a in &it.corners {
        let c = &a.corner;
        t.add(&format!("predict.{c}.gm1_us"), a.gm1_us, "uS", &format!("gm/ID at ID/W = I/W from the {c} tables"), &[("I", spec.sizing.i_m1_ua, "uA"), ("W", it.m1.w(), "um")]);
        t.add(&format!("predict.{c}.g_int_ns"), a.g_int_us * 1e3, "nS", "g_INT = gds(MB) + gds1 gds2 / gm2", &[("gds(MB)", a.mb.gds_us() * 1e3, "nS")]);
        if super::tables::JUDGED_CORNERS.contains(&c.as_str()) {
            let [d1, d2, db] = a.dens_1k;
            t.add(&format!("predict.{c}.m1_m2_mb_1k_nv"), (d1 * d1 + d2 * d2 + db * db).sqrt() * 1e9, "nV/rtHz", "M1, M2 by 1/(gm/gds)1 and MB by gm(MB)/gm1 at G, 1 kHz", &[("M1", d1 * 1e9, "nV/rtHz"), ("M2", d2 * 1e9, "nV/rtHz"), ("MB", db * 1e9, "nV/rtHz")]);
            let (x1, x2, xb) = (a.terms_ap.m1, a.terms_ap.m2, a.terms_ap.mb);
            t.add(&format!("predict.{c}.m1_m2_mb_ap_uvrms"), (x1 * x1 + x2 * x2 + xb * xb).sqrt() * 1e6, "uVrms", "M1, M2 and MB at G in the AP band", &[("M1", x1 * 1e6, "uVrms"), ("M2", x2 * 1e6, "uVrms"), ("MB", xb * 1e6, "uVrms")]);
        }
        t.add(&format!("predict.{c}.gain"), a.gain, "V/V", "G = (gm1/g_INT) (1 - exp(-T_int/tau)), tau = C_INT/g_INT", &[("gm1", a.gm1_us, "uS"), ("g_INT", a.g_int_us * 1e3, "nS"), ("C_INT", fx.c_int_f * 1e15, "fF"), ("T_int", fx.t_int_s * 1e6, "us")]);
    }
    t.add("integrator.gain_spread_pct", it.spread_pct, "%", "sigma(G)/G = sqrt(sigma_u^2 (1 + 1/k) + sigma_sink^2) at the worst judged corner's gm/ID; M1 in weak inversion and Cint (no mismatch model in the kit) add none", &[("sigma_u", it.sigma_unit_pct, "%"), ("sigma_sink", it.sigma_sink_pct, "%"), ("k", it.k, "")]);
}

/// Gain spread at a corner: the Pelgrom fit with the corner's gm/ID of the
/// mirror's unit and of the biasgen's sink.
pub fn spread_at(spec: &Spec, ct: &CornerTables, mm: &Mismatch, fx: &Fixed, it: &Integrator) -> Result<f64, String> {
    let a = it.at(&ct.corner);
    let i_u = spec.sizing.i_m1_ua / it.k;
    let sink = op(ct, Kind::N, fx.sink.finger, fx.sink.l_um, spec.sizing.mb_vds_v, 0.0, i_u, fx.sink.w())?;
    Ok(spread(mm, it.unit, a.mb.row.gm_id_per_v, it.k, fx.sink, sink.row.gm_id_per_v).0)
}

/// Gain per corner.
pub fn gain_table(spec: &Spec, tables: &SizingTables, mm: &Mismatch, fx: &Fixed, it: &Integrator) -> Result<Printed, String> {
    let mut p = Printed::new(
        "Gain per corner",
        &format!(
            "G = (gm1/g_INT) (1 - exp(-T_int/tau)), tau = C_INT/g_INT; gain spread from the Pelgrom fit with each corner's gm/ID, against row 3 (<= {} %)",
            fmt_num(spec.limits.gain_spread_pct)
        ),
        &["corner", "gm1 uS", "gm/ID 1/V", "C_INT fF", "g_INT nS", "tau us", "G V/V", "gm1 T_int/C_INT", "spread %"],
    );
    for a in &it.corners {
        let plain = a.gm1_us * 1e-6 * fx.t_int_s / fx.c_int_f;
        let sp = spread_at(spec, tables.at(&a.corner)?, mm, fx, it)?;
        p.nums(&a.corner, &[a.gm1_us, a.m1.row.gm_id_per_v, fx.c_int_f * 1e15, a.g_int_us * 1e3, a.tau_us, a.gain, plain, sp]);
    }
    Ok(p)
}
