//------------------------------------------------------------------------------
// integrator.rs  M1, M2, MB and its VB diode, Cint
//------------------------------------------------------------------------------

use super::lookup::{self, MARGIN, Op, bias, noise, op, sigma_i, vdsat, with_margin};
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

/// Fixed inputs of the noise sum that the M1 and MB search does not change.
pub struct Fixed {
    /// the biasgen's NMOS unit at I_u: the reference diode and the VB diode's feed
    pub nmos_unit: Drawn,
    pub i_u_ua: f64,
    pub n_ref: f64,
    pub m2: Drawn,
    /// typical C_INT (MIM and wiring) and Chold
    pub c_int_f: f64,
    pub c_hold_f: f64,
    pub t_int_s: f64,
    pub t_frame_s: f64,
    pub mim: super::cells::MimCoefficients,
    pub mims: super::budget::Mims,
    pub wiring_f: f64,
}

impl Fixed {
    /// C_INT at a corner: the MIM at the corner's factor and the wiring.
    pub fn c_int_at(&self, corner: &str) -> f64 {
        self.mim.c_units_f(corner, self.mims.cint_units, self.mims.side_um) + self.wiring_f
    }
    pub fn c_hold_at(&self, corner: &str) -> f64 {
        self.mim.c_units_f(corner, self.mims.chold_units, self.mims.side_um)
    }
    /// The feed of the VB diode: k_d I(MB) in biasgen NMOS units.
    pub fn feed(&self, i_mb_ua: f64, k_d: f64) -> Drawn {
        Drawn { ng: (k_d * i_mb_ua / self.i_u_ua).round() * self.nmos_unit.ng, ..self.nmos_unit }
    }
    pub fn reference(&self) -> Drawn {
        Drawn { ng: self.n_ref * self.nmos_unit.ng, ..self.nmos_unit }
    }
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
    pub c_int_f: f64,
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
    /// the VB diode array, common to the line
    pub diode: f64,
    /// the NMOS mirror that feeds the diode, with the reference diode
    pub reference: f64,
    pub electrode: f64,
    pub ktc_int: f64,
    pub ktc_hold: f64,
    pub servo: f64,
}

impl Terms {
    pub fn total(&self) -> f64 {
        [self.m1, self.m2, self.mb, self.diode, self.reference, self.electrode, self.ktc_int, self.ktc_hold, self.servo]
            .iter()
            .map(|x| x * x)
            .sum::<f64>()
            .sqrt()
    }
}

/// The search's result: M1, MB as m unit fingers, and the VB diode of k_d MBs.
#[derive(Debug, Clone)]
pub struct Integrator {
    pub m1: Drawn,
    /// one finger of MB
    pub unit: Drawn,
    pub m: f64,
    pub k_d: f64,
    pub corners: Vec<AtCorner>,
    pub area_um2: f64,
    pub spread_pct: f64,
    pub spread_corner: String,
    pub sigma_mb_pct: f64,
    pub sigma_diode_pct: f64,
    pub sigma_feed_pct: f64,
}

impl Integrator {
    pub fn at(&self, corner: &str) -> &AtCorner {
        self.corners.iter().find(|c| c.corner == corner).expect("every table corner is evaluated")
    }
    pub fn mb(&self) -> Drawn {
        Drawn { ng: self.m, ..self.unit }
    }
    pub fn diode(&self) -> Drawn {
        Drawn { ng: self.m * self.k_d, ..self.unit }
    }
}

//---- one candidate at one corner ---------------------------------------------

/// One candidate at one corner: M1, MB drawn as `mb`, the VB diode of k_d MBs.
pub fn evaluate(
    spec: &Spec,
    ct: &CornerTables,
    fx: &Fixed,
    m1: Drawn,
    mb: Drawn,
    k_d: f64,
) -> Result<AtCorner, String> {
    let sz = &spec.sizing;
    let i = sz.i_m1_ua;
    let o1 = op(ct, Kind::N, m1.finger, m1.l_um, sz.m1_vds_v, 0.0, i, m1.w())?;
    let ob = op(ct, Kind::P, mb.finger, mb.l_um, sz.mb_vds_v, 0.0, i, mb.w())?;
    let o2 = op(ct, Kind::N, fx.m2.finger, fx.m2.l_um, sz.mb_vds_v, sz.m1_vds_v, i, fx.m2.w())?;

    // gain with the conductance at INT
    let gm1 = o1.gm_us();
    let g_casc = o1.gds_us() * o2.gds_us() / o2.gm_us();
    let g_int = ob.gds_us() + g_casc;
    let c_int = fx.c_int_at(&ct.corner);
    let tau = c_int / (g_int * 1e-6);
    let gain = gm1 / g_int * (1.0 - (-fx.t_int_s / tau).exp());

    let terms = |b: Band| -> Result<Terms, String> { terms(spec, ct, fx, (m1, &o1), (mb, &ob, k_d), &o2, gain, b) };
    let dens_1k = densities(spec, ct, fx, (m1, &o1), (mb, &ob), &o2)?;
    let ap = Band { lo: spec.bands.ap_low_hz, hi: spec.bands.ap_high_hz };
    let lfp = Band { lo: spec.bands.lfp_low_hz, hi: spec.bands.lfp_high_hz };
    Ok(AtCorner {
        corner: ct.corner.clone(),
        gm1_us: gm1,
        g_int_us: g_int,
        tau_us: tau * 1e6,
        gain,
        c_int_f: c_int,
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
fn densities(
    spec: &Spec,
    ct: &CornerTables,
    fx: &Fixed,
    m1: (Drawn, &Op),
    mb: (Drawn, &Op),
    o2: &Op,
) -> Result<[f64; 3], String> {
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
fn terms(
    spec: &Spec,
    ct: &CornerTables,
    fx: &Fixed,
    m1: (Drawn, &Op),
    mb: (Drawn, &Op, f64),
    o2: &Op,
    gain: f64,
    b: Band,
) -> Result<Terms, String> {
    let sz = &spec.sizing;
    let (d1, o1) = m1;
    let (db, ob, k_d) = mb;
    let j = |d: &Drawn, o: &Op| o.id_ua * 1e-6 / (d.w() * 1e-6);
    let gm1 = o1.gm_us();

    let n1 = noise(ct, Kind::N, d1.w(), d1.l_um, sz.m1_vds_v, j(&d1, o1))?;
    let nb = noise(ct, Kind::P, db.w(), db.l_um, sz.mb_vds_v, j(&db, ob))?;
    let n2 = noise(ct, Kind::N, fx.m2.w(), fx.m2.l_um, 0.3, o2.id_ua * 1e-6 / (fx.m2.w() * 1e-6))?;
    let to_g_mb = ob.gm_us() / gm1;
    let to_g_m2 = 1.0 / o1.row.gm_gds;

    // VB diode: k_d MBs at MB's density, its gate-referred noise on VB
    let i = sz.i_m1_ua;
    let diode = Drawn { ng: db.ng * k_d, ..db };
    let nd = noise(ct, Kind::P, diode.w(), diode.l_um, sz.mb_vds_v, j(&db, ob))?;

    // feed: its current into the diode's 1/gm reaches MB divided by k_d
    let (feed, refd) = (fx.feed(i, k_d), fx.reference());
    let i_feed = k_d * i;
    let of = op(ct, Kind::N, feed.finger, feed.l_um, sz.mb_vds_v, 0.0, i_feed, feed.w())?;
    let nf = noise(ct, Kind::N, feed.w(), feed.l_um, sz.mb_vds_v, i_feed * 1e-6 / (feed.w() * 1e-6))?;
    let i_ref = fx.n_ref * fx.i_u_ua;
    let nr = noise(ct, Kind::N, refd.w(), refd.l_um, 0.3, i_ref * 1e-6 / (refd.w() * 1e-6))?;
    let to_g_feed = of.gm_us() / k_d / gm1;
    let (ref_10, ref_1k) = (nf.0.hypot(nr.0) * to_g_feed, nf.1.hypot(nr.1) * to_g_feed);

    Ok(Terms {
        m1: bandnoise::band(n1.0, n1.1, b),
        m2: bandnoise::band(n2.0 * to_g_m2, n2.1 * to_g_m2, b),
        mb: bandnoise::band(nb.0 * to_g_mb, nb.1 * to_g_mb, b),
        diode: bandnoise::band(nd.0 * to_g_mb, nd.1 * to_g_mb, b),
        reference: bandnoise::band(ref_10, ref_1k, b),
        electrode: bandnoise::resistor(spec.electrode.r_series_kohm * 1e3, ct.temp_c, b),
        ktc_int: bandnoise::ktc(ct.temp_c, &[fx.c_int_at(&ct.corner)], gain, 1.0 / fx.t_frame_s, b),
        ktc_hold: bandnoise::ktc(ct.temp_c, &[fx.c_hold_at(&ct.corner)], gain, 1.0 / fx.t_frame_s, b),
        servo: 0.0,
    })
}

//---- search ------------------------------------------------------------------

/// sigma(I)/I of MB against its VB diode, and of the diode's feed against the
/// reference diode, in %.
#[derive(Debug, Clone, Copy, Default)]
pub struct Spread {
    pub total: f64,
    pub mb: f64,
    pub diode: f64,
    pub feed: f64,
}

/// MB's current error against the diode's: MB and the diode each by the Pelgrom
/// fit, the feed and the reference diode likewise; the feed's error moves every
/// pixel of a line together but differs from line to line and run to run.
pub fn spread(
    spec: &Spec,
    ct: &CornerTables,
    mm: &Mismatch,
    fx: &Fixed,
    mb: Drawn,
    k_d: f64,
    gm_id_mb: f64,
) -> Result<Spread, String> {
    let i = spec.sizing.i_m1_ua;
    let diode = Drawn { ng: mb.ng * k_d, ..mb };
    let s_mb = sigma_i(mm.of(Kind::P), mb.w(), mb.l_um, gm_id_mb);
    let s_d = sigma_i(mm.of(Kind::P), diode.w(), diode.l_um, gm_id_mb);
    let (feed, refd) = (fx.feed(i, k_d), fx.reference());
    let of = op(ct, Kind::N, feed.finger, feed.l_um, spec.sizing.mb_vds_v, 0.0, k_d * i, feed.w())?;
    let or = op(ct, Kind::N, refd.finger, refd.l_um, 0.3, 0.0, fx.n_ref * fx.i_u_ua, refd.w())?;
    let s_f = sigma_i(mm.of(Kind::N), feed.w(), feed.l_um, of.row.gm_id_per_v).hypot(sigma_i(
        mm.of(Kind::N),
        refd.w(),
        refd.l_um,
        or.row.gm_id_per_v,
    ));
    let total = (s_mb * s_mb + s_d * s_d + s_f * s_f).sqrt();
    Ok(Spread { total: total * 100.0, mb: s_mb * 100.0, diode: s_d * 100.0, feed: s_f * 100.0 })
}

/// M1's candidates: L from the tables' list at 1 um and above, 1 to 8 fingers of
/// the wide table's width. MB: 1 to 12 fingers of the narrow table's width at
/// 2, 4 or 10 um.
fn candidates() -> Vec<(Drawn, Drawn)> {
    let mut out = Vec::new();
    for &l in L_UM.iter().filter(|l| **l >= 1.0) {
        for ng in 1..=8 {
            for lu in MB_L_UM {
                for m in 1..=12 {
                    let m1 =
                        Drawn { finger: Finger::Wide, finger_um: crate::char::gmid::W_UM, ng: f64::from(ng), l_um: l };
                    let mb = Drawn {
                        finger: Finger::Narrow,
                        finger_um: crate::char::gmid::NARROW_W_UM,
                        ng: f64::from(m),
                        l_um: lu,
                    };
                    out.push((m1, mb));
                }
            }
        }
    }
    out
}

/// MB's L: long, for its noise and its match to the diode a line away.
pub const MB_L_UM: [f64; 3] = [2.0, 4.0, 10.0];

/// The VB diode's size against MB's, k_d, is searched from 2 up to this.
pub const K_D_MAX: u32 = 6;

/// Why a candidate fails, or its worst noise and its spread. Each judged corner
/// is checked as soon as it is evaluated, the noisiest first.
fn judge(
    spec: &Spec,
    tables: &SizingTables,
    mm: &Mismatch,
    fx: &Fixed,
    m1: Drawn,
    mb: Drawn,
    k_d: f64,
) -> Result<Result<Integrator, String>, String> {
    let noise_max = with_margin(spec.limits.noise_ap_uvrms) * 1e-6;
    let swing = |a: &AtCorner| a.gain * spec.signal.input_peak_uv * 1e-6;
    let judged = |c: &str| super::tables::JUDGED_CORNERS.contains(&c);
    let mut order: Vec<&CornerTables> = tables.corners.iter().collect();
    order.sort_by_key(|c| (!judged(&c.corner), c.corner != "ss_45"));
    let mut corners = Vec::new();
    for ct in order {
        let a = match evaluate(spec, ct, fx, m1, mb, k_d) {
            Ok(a) => a,
            Err(e) => return Ok(Err(e)),
        };
        if judged(&a.corner) {
            if a.m1.row.gm_id_per_v < spec.sizing.gm_id_m1_min_per_v {
                return Ok(Err(format!(
                    "M1 gm/ID {} at {} under sizing.gm_id_m1_min_per_v",
                    fmt_sig(a.m1.row.gm_id_per_v, 4),
                    a.corner
                )));
            }
            if a.terms_ap.total() > noise_max {
                return Ok(Err(format!("AP noise {} uVrms at {}", fmt_sig(a.terms_ap.total() * 1e6, 4), a.corner)));
            }
            if a.vdsat_mb + swing(&a) > with_margin(spec.sizing.mb_vds_v) {
                return Ok(Err(format!("MB saturation {} V at {}", fmt_sig(a.vdsat_mb, 4), a.corner)));
            }
        }
        corners.push(a);
    }
    let rank = |c: &str| tables.corners.iter().position(|t| t.corner == c).unwrap_or(usize::MAX);
    corners.sort_by_key(|a| rank(&a.corner));
    // the worst judged corner's spread, by each corner's gm/ID
    let mut worst = Spread::default();
    let mut worst_corner = String::new();
    for a in corners.iter().filter(|a| super::tables::JUDGED_CORNERS.contains(&a.corner.as_str())) {
        let sp = spread(spec, tables.at(&a.corner)?, mm, fx, mb, k_d, a.mb.row.gm_id_per_v)?;
        if sp.total > worst.total {
            worst = sp;
            worst_corner = a.corner.clone();
        }
    }
    if worst.total > with_margin(spec.limits.gain_spread_pct) {
        return Ok(Err(format!("gain spread {} %", fmt_sig(worst.total, 4))));
    }
    // footprints of M1 and MB with a dummy finger at each end
    let area = m1.footprint() + Drawn { ng: mb.ng + 2.0, ..mb }.footprint();
    let unit = Drawn { ng: 1.0, ..mb };
    Ok(Ok(Integrator {
        m1,
        unit,
        m: mb.ng,
        k_d,
        corners,
        area_um2: area,
        spread_pct: worst.total,
        spread_corner: worst_corner,
        sigma_mb_pct: worst.mb,
        sigma_diode_pct: worst.diode,
        sigma_feed_pct: worst.feed,
    }))
}

/// The least-area M1 and MB for one k_d that meet rows 2 and 3 with margin.
fn search_k_d(
    spec: &Spec,
    tables: &SizingTables,
    mm: &Mismatch,
    fx: &Fixed,
    k_d: f64,
) -> Result<Result<Integrator, String>, String> {
    // candidates in order of area: the first that meets the rows is the least
    let area = |(m1, mb): &(Drawn, Drawn)| m1.footprint() + Drawn { ng: mb.ng + 2.0, ..*mb }.footprint();
    let mut all = candidates();
    all.sort_by(|a, b| area(a).total_cmp(&area(b)));
    let mut last_miss = String::new();
    for (m1, mb) in all {
        match judge(spec, tables, mm, fx, m1, mb, k_d)? {
            Ok(c) => return Ok(Ok(c)),
            Err(why) => last_miss = why,
        }
    }
    Ok(Err(last_miss))
}

/// One k_d of the diode trade: the least-area integrator, its worst AP noise
/// and the diode's current per pixel.
#[derive(Debug, Clone)]
pub struct DiodeChoice {
    pub k_d: f64,
    pub result: Result<Integrator, String>,
}

/// The least-area M1 and MB over k_d = 2 .. K_D_MAX; a larger diode lowers its
/// own and its feed's noise by 1/k_d and costs k_d I(MB) per line. The least
/// k_d whose area is within the sizing margin (20%) of the least area is taken:
/// row 1 pays for every step of k_d, row 6 only for M1's and MB's area. An
/// infeasible spec names the row and the spec key.
pub fn search(
    spec: &Spec,
    tables: &SizingTables,
    mm: &Mismatch,
    fx: &Fixed,
) -> Result<(Integrator, Vec<DiodeChoice>), String> {
    let mut choices = Vec::new();
    for k in 2..=K_D_MAX {
        choices.push(DiodeChoice { k_d: f64::from(k), result: search_k_d(spec, tables, mm, fx, f64::from(k))? });
    }
    let least = choices.iter().filter_map(|c| c.result.as_ref().ok()).map(|i| i.area_um2).fold(f64::INFINITY, f64::min);
    let pick =
        choices.iter().filter_map(|c| c.result.as_ref().ok()).find(|i| i.area_um2 <= least * (1.0 + MARGIN)).cloned();
    match pick {
        Some(it) => Ok((it, choices)),
        None => {
            let last = choices.last().and_then(|c| c.result.as_ref().err()).cloned().unwrap_or_default();
            Err(format!(
                "row 2 (noise) or row 3 (gain spread): no M1 and MB in the search meets limits.noise_ap_uvrms = {} \
                    uVrms and limits.gain_spread_pct = {} % with {}% margin at every judged corner (last miss: {last})",
                fmt_num(spec.limits.noise_ap_uvrms),
                fmt_num(spec.limits.gain_spread_pct),
                fmt_num(MARGIN * 100.0)
            ))
        }
    }
}

//---- M2 ----------------------------------------------------------------------

/// M2: fingers of the wide table (which holds VSB = V(D1)) for the spec's gm/ID,
/// at the least L whose gm/gds is at least 20 at every judged corner.
pub fn size_m2(spec: &Spec, tables: &SizingTables) -> Result<Drawn, String> {
    let sz = &spec.sizing;
    let ct = tables.sizing();
    let wide = ct.table(Kind::N, Finger::Wide);
    for &l in L_UM.iter().filter(|l| **l >= 0.5) {
        let j = wide
            .lookup(
                l,
                lookup::clamp(&wide.vdss, sz.mb_vds_v),
                lookup::clamp(&wide.vsbs, sz.m1_vds_v),
                sz.gm_id_m2_per_v,
            )
            .map_err(|e| {
                format!(
                    "spec key sizing.gm_id_m2_per_v = {} (M2) is outside the table: {e}",
                    fmt_num(sz.gm_id_m2_per_v)
                )
            })?
            .id_per_w_a_per_m;
        let d = Drawn {
            finger: Finger::Wide,
            finger_um: wide.w_um,
            ng: lookup::fingers(sz.i_m1_ua / j, wide.w_um),
            l_um: l,
        };
        let ok = tables.judged().all(|c| {
            op(c, Kind::N, d.finger, l, sz.mb_vds_v, sz.m1_vds_v, sz.i_m1_ua, d.w())
                .map(|o| o.row.gm_gds >= M2_GM_GDS_MIN)
                .unwrap_or(false)
        });
        if ok {
            return Ok(d);
        }
    }
    Err(format!(
        "M2: no L in the tables keeps gm/gds >= {M2_GM_GDS_MIN} at sizing.gm_id_m2_per_v = {}",
        fmt_num(sz.gm_id_m2_per_v)
    ))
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
    t.add(
        "integrator.area_um2",
        it.area_um2,
        "um^2",
        "least footprint of M1 and MB with a dummy finger at each end that meets rows 2 and 3 with 20% margin at \
            every judged corner",
        &[
            ("M1 W", it.m1.w(), "um"),
            ("M1 L", it.m1.l_um, "um"),
            ("MB fingers", it.m, ""),
            ("MB finger W", it.unit.w(), "um"),
            ("MB L", it.unit.l_um, "um"),
            ("k_d", it.k_d, ""),
        ],
    );
    t.add(
        "integrator.c_int_ff",
        fx.c_int_f * 1e15,
        "fF",
        "C_INT = Cint (MIM, area and perimeter) + integrator.c_int_wiring_ff, typical MIM",
        &[("wiring", spec.integrator.c_int_wiring_ff, "fF")],
    );
    for a in &it.corners {
        let c = &a.corner;
        let (fa, _) = fx.mim.factor(c);
        t.add(
            &format!("predict.{c}.c_int_ff"),
            a.c_int_f * 1e15,
            "fF",
            &format!("C_INT with the MIM of {}", fx.mim.section(c)),
            &[("area factor", fa, "")],
        );
        t.add(
            &format!("predict.{c}.gm1_us"),
            a.gm1_us,
            "uS",
            &format!("gm/ID at ID/W = I/W from the {c} tables"),
            &[("I", spec.sizing.i_m1_ua, "uA"), ("W", it.m1.w(), "um")],
        );
        t.add(
            &format!("predict.{c}.g_int_ns"),
            a.g_int_us * 1e3,
            "nS",
            "g_INT = gds(MB) + gds1 gds2 / gm2",
            &[("gds(MB)", a.mb.gds_us() * 1e3, "nS")],
        );
        if super::tables::JUDGED_CORNERS.contains(&c.as_str()) {
            let [d1, d2, db] = a.dens_1k;
            t.add(
                &format!("predict.{c}.m1_m2_mb_1k_nv"),
                (d1 * d1 + d2 * d2 + db * db).sqrt() * 1e9,
                "nV/rtHz",
                "M1, M2 by 1/(gm/gds)1 and MB by gm(MB)/gm1 at G, 1 kHz",
                &[("M1", d1 * 1e9, "nV/rtHz"), ("M2", d2 * 1e9, "nV/rtHz"), ("MB", db * 1e9, "nV/rtHz")],
            );
            let (x1, x2, xb) = (a.terms_ap.m1, a.terms_ap.m2, a.terms_ap.mb);
            t.add(
                &format!("predict.{c}.m1_m2_mb_ap_uvrms"),
                (x1 * x1 + x2 * x2 + xb * xb).sqrt() * 1e6,
                "uVrms",
                "M1, M2 and MB at G in the AP band",
                &[("M1", x1 * 1e6, "uVrms"), ("M2", x2 * 1e6, "uVrms"), ("MB", xb * 1e6, "uVrms")],
            );
            t.add(
                &format!("predict.{c}.reference_ap_uvrms"),
                a.terms_ap.diode.hypot(a.terms_ap.reference) * 1e6,
                "uVrms",
                "the VB diode (1/k_d of MB's noise power) and its feed (divided by k_d) at G in the AP band",
                &[("diode", a.terms_ap.diode * 1e6, "uVrms"), ("feed", a.terms_ap.reference * 1e6, "uVrms")],
            );
        }
        t.add(
            &format!("predict.{c}.gain"),
            a.gain,
            "V/V",
            "G = (gm1/g_INT) (1 - exp(-T_int/tau)), tau = C_INT/g_INT",
            &[
                ("gm1", a.gm1_us, "uS"),
                ("g_INT", a.g_int_us * 1e3, "nS"),
                ("C_INT", a.c_int_f * 1e15, "fF"),
                ("T_int", fx.t_int_s * 1e6, "us"),
            ],
        );
    }
    t.add(
        "integrator.gain_spread_pct",
        it.spread_pct,
        "%",
        "sigma(G)/G = sqrt(sigma_MB^2 + sigma_diode^2 + sigma_feed^2) at the worst judged corner's gm/ID; M1 in weak \
            inversion and Cint (no mismatch model in the kit) add none",
        &[
            ("sigma_MB", it.sigma_mb_pct, "%"),
            ("sigma_diode", it.sigma_diode_pct, "%"),
            ("sigma_feed", it.sigma_feed_pct, "%"),
            ("k_d", it.k_d, ""),
        ],
    );
}

/// Gain spread at a corner with the corner's gm/ID of MB.
pub fn spread_at(spec: &Spec, ct: &CornerTables, mm: &Mismatch, fx: &Fixed, it: &Integrator) -> Result<f64, String> {
    Ok(spread(spec, ct, mm, fx, it.mb(), it.k_d, it.at(&ct.corner).mb.row.gm_id_per_v)?.total)
}

/// Gain per corner.
pub fn gain_table(
    spec: &Spec,
    tables: &SizingTables,
    mm: &Mismatch,
    fx: &Fixed,
    it: &Integrator,
) -> Result<Printed, String> {
    let mut p = Printed::new(
        "Gain per corner",
        &format!(
            "G = (gm1/g_INT) (1 - exp(-T_int/tau)), tau = C_INT/g_INT with the corner's MIM (cap_bcs at ff, cap_wcs \
                at ss); gain spread from the Pelgrom fit with each corner's gm/ID, against row 3 (<= {} %)",
            fmt_num(spec.limits.gain_spread_pct)
        ),
        &["corner", "gm1 uS", "gm/ID 1/V", "C_INT fF", "g_INT nS", "tau us", "G V/V", "gm1 T_int/C_INT", "spread %"],
    );
    for a in &it.corners {
        let plain = a.gm1_us * 1e-6 * fx.t_int_s / a.c_int_f;
        let sp = spread_at(spec, tables.at(&a.corner)?, mm, fx, it)?;
        p.nums(
            &a.corner,
            &[a.gm1_us, a.m1.row.gm_id_per_v, a.c_int_f * 1e15, a.g_int_us * 1e3, a.tau_us, a.gain, plain, sp],
        );
    }
    Ok(p)
}

/// The diode trade: each k_d's least-area integrator, its worst AP noise and
/// the VB diode's current per pixel.
pub fn diode_table(spec: &Spec, choices: &[DiodeChoice], chosen: f64) -> Printed {
    let n = f64::from(spec.readout.pixels_per_line);
    let mut p = Printed::new(
        "VB diode: k_d between noise and current",
        &format!(
            "the VB diode is k_d copies of MB at I(MB) = {} uA each, shared by N = {} pixels; for each k_d the \
                least-area M1 and MB that meet rows 2 and 3 with 20% margin; k_d = {} chosen, the least within 20% of \
                the least area",
            fmt_num(spec.sizing.i_m1_ua),
            fmt_num(n),
            fmt_num(chosen)
        ),
        &["k_d", "area um^2", "MB fingers", "MB L um", "AP noise uVrms", "worst corner", "diode uA/pixel"],
    );
    for c in choices {
        let i_d = c.k_d * spec.sizing.i_m1_ua / n;
        match &c.result {
            Ok(it) => {
                let (corner, worst) = it
                    .corners
                    .iter()
                    .filter(|a| super::tables::JUDGED_CORNERS.contains(&a.corner.as_str()))
                    .map(|a| (a.corner.clone(), a.terms_ap.total() * 1e6))
                    .fold((String::new(), 0.0), |acc, x| if x.1 > acc.1 { x } else { acc });
                p.cells(&[
                    fmt_num(c.k_d),
                    fmt_sig(it.area_um2, 4),
                    fmt_num(it.m),
                    fmt_num(it.unit.l_um),
                    fmt_sig(worst, 4),
                    corner,
                    fmt_sig(i_d, 4),
                ]);
            }
            Err(why) => {
                p.cells(&[fmt_num(c.k_d), "none".into(), "".into(), "".into(), why.clone(), "".into(), fmt_sig(i_d, 4)])
            }
        }
    }
    p
}
