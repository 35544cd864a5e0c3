//------------------------------------------------------------------------------
// servo.rs  proportional error stage and pseudo-resistor to G
//------------------------------------------------------------------------------

use super::integrator::{Drawn, Integrator};
use super::lookup::{MARGIN, Op, at_vgs, noise, op, sigma_i, with_margin};
use super::noise::{self as bandnoise, Band};
use super::tables::{BOLTZMANN, CornerTables, Finger, JUDGED_CORNERS, Kind, Mismatch, SizingTables, greatest, kelvin};
use super::trace::{Printed, Tracer};
use crate::char::gmid::L_UM;
use crate::char::pseudo::{self, PseudoTable};
use crate::num::{fmt_num, fmt_sig};
use crate::spec::Spec;
use std::f64::consts::PI;

/// Pseudo-resistor devices: the kit's least width at the tables' longest L.
pub const PSEUDO_L_UM: f64 = pseudo::L_UM;

/// Layout cost of one pair in um^2: the chain's pair pitch of 1.3 um times its
/// well's width, L plus 1.25 um of contacts and spine and 2 x 0.54 um of ring.
pub const PAIR_DRAWN_UM2: f64 = 1.3 * (PSEUDO_L_UM + 1.25 + 1.08);

/// Most pairs the search draws.
pub const MAX_PAIRS: u32 = 12;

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
    /// devices at their footprints, pairs at their drawn cost
    pub area_um2: f64,
    pub trade: Vec<TradeRow>,
    pub f_low_max_hz: f64,
    pub error_max_v: f64,
}

/// The least-area stage that meets every judged corner with a given count of pairs.
#[derive(Debug, Clone)]
pub struct TradeRow {
    pub pairs: u32,
    pub input: Drawn,
    pub load: Drawn,
    /// A_p at the worst corner of f_low
    pub a_p: f64,
    pub f_low_hz: f64,
    pub worst: String,
    /// greatest residual plus three sigma of offset over the judged corners
    pub error_v: f64,
    pub area_um2: f64,
}

impl Servo {
    pub fn at(&self, corner: &str) -> &ServoCorner {
        self.corners.iter().find(|c| c.corner == corner).expect("every table corner is evaluated")
    }
}

//---- pseudo-resistor ---------------------------------------------------------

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
    chain: PseudoTable,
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

/// One corner with `pairs` pairs; none where a look-up leaves the tables. The
/// chain's R_ps comes first, so that a fault of the fixture stops the search.
fn at_corner(cx: &Ctx, ct: &CornerTables, cand: &Candidate, pairs: u32) -> Result<Option<ServoCorner>, String> {
    let r_ps = cx.chain.chain_ohm(&ct.corner, pairs)?;
    Ok(stage_at(cx, ct, cand, r_ps).ok())
}

fn stage_at(cx: &Ctx, ct: &CornerTables, cand: &Candidate, r_ps: f64) -> Result<ServoCorner, String> {
    let half = cx.i_t / 2.0;
    let oi = op(ct, Kind::P, cand.input.finger, cand.input.l_um, 0.6, 0.0, half, cand.input.w())?;
    let ol = op(ct, Kind::N, cand.load.finger, cand.load.l_um, 0.3, 0.0, half, cand.load.w())?;
    let a_p = oi.gm_us() / (oi.gds_us() + ol.gds_us());
    let a = cx.it.at(&ct.corner);
    let v_g = a.m1.vgs();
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
fn noise_terms(
    spec: &Spec,
    ct: &CornerTables,
    cand: &Candidate,
    oi: &Op,
    ol: &Op,
    a_p: f64,
    r_ps: f64,
    c_g: f64,
) -> Result<(f64, f64), String> {
    let j = |o: &Op, d: &Drawn| o.id_ua / d.w();
    let ni = noise(ct, Kind::P, cand.input.w(), cand.input.l_um, 0.6, j(oi, &cand.input))?;
    let nl = noise(ct, Kind::N, cand.load.w(), cand.load.l_um, 0.3, j(ol, &cand.load))?;
    let k = ol.gm_us() / oi.gm_us();
    let at_so = |vi: f64, vl: f64| (2.0f64).sqrt() * vi.hypot(vl * k) * a_p;
    let fp = 1.0 / (2.0 * PI * r_ps * c_g);
    let s_r = 4.0 * BOLTZMANN * kelvin(ct.temp_c) * r_ps;
    let band = |b: Band| {
        bandnoise::low_passed(at_so(ni.0, nl.0), at_so(ni.1, nl.1), fp, b)
            .hypot(bandnoise::white_low_passed(s_r, fp, b))
    };
    Ok((
        band(Band { lo: spec.bands.ap_low_hz, hi: spec.bands.ap_high_hz }),
        band(Band { lo: spec.bands.lfp_low_hz, hi: spec.bands.lfp_high_hz }),
    ))
}

//---- search ------------------------------------------------------------------

/// The servo's held-output error: the residual plus three sigma of the offset.
pub fn error_v(c: &ServoCorner) -> f64 {
    c.residual_v.abs() + 3.0 * c.offset_v
}

/// f_low's bound: band_low with the sizing margin taken off its value.
pub fn f_low_max_hz(spec: &Spec) -> f64 {
    spec.limits.band_low_hz * (1.0 - MARGIN)
}

/// What a candidate's corners show against the limits.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Verdict {
    Fits,
    /// the stage meets its limits, but f_low is too high
    Slow,
    /// the residual and offset or A_p fail, or a judged corner is missing
    Unfit,
}

pub fn verdict(corners: &[ServoCorner], f_low_max_hz: f64, error_max_v: f64) -> Verdict {
    let judged: Vec<&ServoCorner> = corners.iter().filter(|c| JUDGED_CORNERS.contains(&c.corner.as_str())).collect();
    if JUDGED_CORNERS.iter().any(|k| !judged.iter().any(|c| c.corner == *k)) {
        return Verdict::Unfit;
    }
    if judged.iter().any(|c| !(error_v(c) <= error_max_v && c.a_p >= 1.0)) {
        return Verdict::Unfit;
    }
    let f_low: Vec<(&str, f64)> = judged.iter().map(|c| (c.corner.as_str(), c.f_low)).collect();
    match greatest(&f_low) {
        Some((_, f)) if f <= f_low_max_hz => Verdict::Fits,
        _ => Verdict::Slow,
    }
}

/// The index of the least area; the first of equal areas wins, and an area that
/// is not a number gives none.
pub fn least_area(areas: &[f64]) -> Option<usize> {
    if areas.iter().any(|a| a.is_nan()) {
        return None;
    }
    areas.iter().enumerate().fold(None, |best, (i, &a)| match best {
        Some(b) if areas[b] <= a => best,
        _ => Some(i),
    })
}

/// The input pair, load and count of pairs of the least drawn area whose residual
/// plus three sigma of offset stays under servo.residual_max_mv / 1.2 and whose
/// f_low stays under 0.8 limits.band_low_hz at every judged corner. A lower A_p
/// lowers f_low and the pairs it takes, but raises the residual. The load's VGS
/// at half the tail current tracks M1's, so the residual stays small across
/// corners.
#[allow(clippy::too_many_arguments)]
pub fn size(
    spec: &Spec,
    tables: &SizingTables,
    it: &Integrator,
    mm: &Mismatch,
    tail: Drawn,
    i_t: f64,
    t_frame: f64,
) -> Result<Servo, String> {
    let fw = tables.sizing().table(Kind::P, Finger::Narrow).w_um;
    let pw = tables.sizing().table(Kind::P, Finger::Minimum).w_um;
    let pseudo = Drawn { finger: Finger::Minimum, finger_um: pw, ng: 1.0, l_um: PSEUDO_L_UM };
    let chain = pseudo::committed()?;
    chain.check_device(pseudo.w(), pseudo.l_um)?;
    let cx = Ctx { spec, tables, it, mm, chain, i_t, t_frame };
    let (f_max, e_max) = (f_low_max_hz(spec), with_margin(spec.servo.residual_max_mv) * 1e-3);

    // every stage with the least pairs it takes
    let mut fits: Vec<(Candidate, u32, f64)> = Vec::new();
    for &li in &L_UM {
        for ngi in MATCHED_FINGERS {
            for (&ll, ngl) in L_UM.iter().flat_map(|l| MATCHED_FINGERS.map(|n| (l, n))) {
                let cand = Candidate {
                    input: Drawn { finger: Finger::Narrow, finger_um: fw, ng: ngi, l_um: li },
                    load: Drawn { finger: Finger::Narrow, finger_um: fw, ng: ngl, l_um: ll },
                };
                if let Some(n) = least_pairs(&cx, &cand, f_max, e_max)? {
                    let stage = 2.0 * (cand.input.footprint() + cand.load.footprint()) + tail.footprint();
                    fits.push((cand, n, stage));
                }
            }
        }
    }

    // the trade: the least-area stage at each count of pairs
    let mut rows: Vec<(TradeRow, Vec<ServoCorner>)> = Vec::new();
    for n in 1..=MAX_PAIRS {
        let able: Vec<&(Candidate, u32, f64)> = fits.iter().filter(|f| f.1 <= n).collect();
        let Some(i) = least_area(&able.iter().map(|f| f.2).collect::<Vec<_>>()) else { continue };
        let (cand, _, stage) = able[i];
        let left = || format!("servo: a stage that fitted with fewer pairs leaves the tables at {n} pairs");
        let corners = corners_at(&cx, cand, n)?.ok_or_else(left)?;
        rows.push((trade_row(n, cand, &corners, stage + f64::from(n) * PAIR_DRAWN_UM2)?, corners));
    }
    let Some(i) = least_area(&rows.iter().map(|r| r.0.area_um2).collect::<Vec<_>>()) else {
        return Err(format!(
            "band_low: no servo in the search keeps its residual and offset under servo.residual_max_mv = {} mV \
             and f_low under {} Hz (limits.band_low_hz = {} Hz less 20%) with up to {MAX_PAIRS} pairs",
            fmt_num(spec.servo.residual_max_mv),
            fmt_num(f_max),
            fmt_num(spec.limits.band_low_hz)
        ));
    };
    let (row, corners) = rows[i].clone();
    Ok(Servo {
        input: row.input,
        load: row.load,
        tail,
        pseudo,
        pairs: f64::from(row.pairs),
        i_tail_ua: i_t,
        corners,
        area_um2: row.area_um2,
        trade: rows.into_iter().map(|r| r.0).collect(),
        f_low_max_hz: f_max,
        error_max_v: e_max,
    })
}

/// Every table corner with `pairs` pairs; none where a look-up leaves the tables.
fn corners_at(cx: &Ctx, cand: &Candidate, pairs: u32) -> Result<Option<Vec<ServoCorner>>, String> {
    let mut corners = Vec::new();
    for ct in &cx.tables.corners {
        let Some(c) = at_corner(cx, ct, cand, pairs)? else { return Ok(None) };
        corners.push(c);
    }
    Ok(Some(corners))
}

/// The least pairs that bring f_low under its bound; none if the stage fails or
/// no count up to MAX_PAIRS does.
fn least_pairs(cx: &Ctx, cand: &Candidate, f_max: f64, e_max: f64) -> Result<Option<u32>, String> {
    for n in 1..=MAX_PAIRS {
        let Some(corners) = corners_at(cx, cand, n)? else { return Ok(None) };
        match verdict(&corners, f_max, e_max) {
            Verdict::Fits => return Ok(Some(n)),
            Verdict::Unfit => return Ok(None),
            Verdict::Slow => {}
        }
    }
    Ok(None)
}

fn trade_row(pairs: u32, cand: &Candidate, corners: &[ServoCorner], area_um2: f64) -> Result<TradeRow, String> {
    let judged: Vec<&ServoCorner> = corners.iter().filter(|c| JUDGED_CORNERS.contains(&c.corner.as_str())).collect();
    let f_low: Vec<(&str, f64)> = judged.iter().map(|c| (c.corner.as_str(), c.f_low)).collect();
    let (worst, f) = greatest(&f_low).ok_or("servo: no f_low figure, or one that is not a number")?;
    let at = judged.iter().find(|c| c.corner == worst).ok_or("servo: the worst corner is not judged")?;
    Ok(TradeRow {
        pairs,
        input: cand.input,
        load: cand.load,
        a_p: at.a_p,
        f_low_hz: f,
        worst: worst.to_string(),
        error_v: judged.iter().map(|c| error_v(c)).fold(0.0, f64::max),
        area_um2,
    })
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
    let chain = pseudo::committed()?;
    let ladder = "R_ps at G with SO held: a ladder of pairs in series, each end's junctions to the well on SO";
    for c in sv.corners.iter().filter(|c| JUDGED_CORNERS.contains(&c.corner.as_str())) {
        let k = &c.corner;
        let pair = chain.at(k)?;
        t.add(&format!("predict.{k}.a_p"), c.a_p, "V/V", "A_p = gm(MP) / (gds(MP) + gds(MN))", &[]);
        let ins = [("pairs", sv.pairs, ""), ("pair", pair.pair_ohm / 1e9, "Gohm"), ("end", pair.end_s * 1e15, "fS")];
        t.add(&format!("predict.{k}.r_ps_gohm"), c.r_ps / 1e9, "Gohm", ladder, &ins);
        t.add(&format!("predict.{k}.c_g_pf"), c.c_g * 1e12, "pF", "C_G = electrode.c_series_pf + Cgg(M1)", &[]);
        t.add(
            &format!("predict.{k}.f_low_hz"),
            c.f_low,
            "Hz",
            "f_low = (1 + G A_p) / (2 pi R_ps C_G)",
            &[("C_G", c.c_g * 1e12, "pF")],
        );
        t.add(
            &format!("predict.{k}.phase_margin_deg"),
            c.pm_deg,
            "deg",
            "180 - atan(wu/wp) - wu T_f, wu = wp sqrt((G A_p)^2 - 1), wp = 1/(R_ps C_G)",
            &[],
        );
        t.add(&format!("predict.{k}.residual_mv"), c.residual_v * 1e3, "mV", "(VGS(M1) - VGS(MN1)) / A_p", &[]);
        t.add(
            &format!("predict.{k}.servo_offset_mv"),
            c.offset_v * 1e3,
            "mV",
            "sqrt(2) sigma(I)/I of the input and load pairs over gm/ID of the input, one sigma",
            &[],
        );
    }
    let ins = [("pairs", sv.pairs, ""), ("pair", PAIR_DRAWN_UM2, "um^2")];
    let from = "least drawn area of the servo trade: devices at their footprints, pairs at their drawn cost";
    t.add("servo.drawn_area_um2", sv.area_um2, "um^2", from, &ins);
    t.table(trade_table(sv));
    Ok(())
}

/// The least-area stage at each count of pairs, and the one chosen.
pub fn trade_table(sv: &Servo) -> Printed {
    let fl = |d: &Drawn| format!("{} x {}", fmt_num(d.ng), fmt_num(d.l_um));
    let mut p = Printed::new(
        "Servo trade: A_p against pseudo-resistor pairs",
        &format!(
            "at each count of pairs the least-area input pair and load (fingers x L um) whose residual plus \
             3 sigma of offset stays under {} mV and whose f_low stays under {} Hz at every judged corner; A_p at \
             the worst corner of f_low; area = devices at their footprints + {} um^2 a pair, its step in the \
             chain's well; chosen: {} pairs, {} um^2",
            fmt_sig(sv.error_max_v * 1e3, 4),
            fmt_sig(sv.f_low_max_hz, 4),
            fmt_sig(PAIR_DRAWN_UM2, 4),
            fmt_num(sv.pairs),
            fmt_sig(sv.area_um2, 4)
        ),
        &["pairs", "input", "load", "A_p", "f_low Hz", "worst", "error mV", "area um^2", "chosen"],
    );
    for r in &sv.trade {
        let chosen = if f64::from(r.pairs) == sv.pairs { "yes" } else { "" };
        let num = |v: f64| fmt_sig(v, 4);
        p.cells(&[
            r.pairs.to_string(),
            fl(&r.input),
            fl(&r.load),
            num(r.a_p),
            num(r.f_low_hz),
            r.worst.clone(),
            num(r.error_v * 1e3),
            num(r.area_um2),
            chosen.to_string(),
        ]);
    }
    p
}

pub fn table(sv: &Servo, spec: &Spec) -> Printed {
    let mut p = Printed::new(
        "Servo per corner (review R2-1)",
        &format!(
            "proportional error stage, tail {} uA, {} pseudo-resistor pairs; R_ps of the pairs' ladder with \
             their junctions to the well on SO; f_low = (1 + G A_p)/(2 pi R_ps C_G) against band_low <= {} Hz; \
             phase margin with one frame of delay; residual = (VGS(M1) - VGS(MN1))/A_p; offset is one sigma of the \
             stage's input offset, which reaches the held output undivided",
            fmt_sig(sv.i_tail_ua, 4),
            fmt_num(sv.pairs),
            fmt_num(spec.limits.band_low_hz)
        ),
        &[
            "corner",
            "A_p",
            "R_ps Gohm",
            "C_G nF",
            "f_low Hz",
            "PM deg",
            "VGS(M1) V",
            "V_SO V",
            "residual mV",
            "offset mV",
        ],
    );
    for c in &sv.corners {
        p.nums(
            &c.corner,
            &[
                c.a_p,
                c.r_ps / 1e9,
                c.c_g * 1e9,
                c.f_low,
                c.pm_deg,
                c.v_g,
                c.v_out0,
                c.residual_v * 1e3,
                c.offset_v * 1e3,
            ],
        );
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

    fn corner(name: &str, f_low: f64, residual_v: f64) -> ServoCorner {
        let (a_p, offset_v) = (25.0, 3e-3);
        ServoCorner {
            corner: name.to_string(),
            a_p,
            v_out0: 0.1,
            v_g: 0.1,
            residual_v,
            offset_v,
            r_ps: 1e12,
            c_g: 2e-9,
            f_low,
            pm_deg: 90.0,
            vsg_in: 0.5,
            noise_ap: 0.0,
            noise_lfp: 0.0,
        }
    }

    fn judged(f_low: f64, residual_v: f64) -> Vec<ServoCorner> {
        let at = |k: &str| if k == "ss_45" { corner(k, f_low, residual_v) } else { corner(k, 0.1, 0.0) };
        JUDGED_CORNERS.iter().map(|k| at(k)).collect()
    }

    #[test]
    fn verdict_just_inside_and_past_each_limit() {
        // error = |residual| + 3 x 3 mV
        let (f_max, e_max) = (0.8, 12.5e-3);
        assert_eq!(verdict(&judged(0.8 * 0.999, 3.4e-3), f_max, e_max), Verdict::Fits);
        assert_eq!(verdict(&judged(0.8 * 1.001, 3.4e-3), f_max, e_max), Verdict::Slow);
        assert_eq!(verdict(&judged(0.5, 3.501e-3), f_max, e_max), Verdict::Unfit);
        assert_eq!(verdict(&judged(0.5, -3.501e-3), f_max, e_max), Verdict::Unfit);
        assert_eq!(verdict(&judged(f64::NAN, 0.0), f_max, e_max), Verdict::Slow);

        // an A_p under one, a missing judged corner, and a corner only printed
        let mut low_gain = judged(0.5, 0.0);
        low_gain[0].a_p = 0.99;
        assert_eq!(verdict(&low_gain, f_max, e_max), Verdict::Unfit);
        let missing: Vec<ServoCorner> = judged(0.5, 0.0).into_iter().filter(|c| c.corner != "tt_45").collect();
        assert_eq!(verdict(&missing, f_max, e_max), Verdict::Unfit);
        let mut printed = judged(0.5, 0.0);
        printed.push(corner("sf_45", 5.0, 0.1));
        assert_eq!(verdict(&printed, f_max, e_max), Verdict::Fits);
        assert_eq!(verdict(&[], f_max, e_max), Verdict::Unfit);
    }

    #[test]
    fn least_area_in_both_orders() {
        assert_eq!(least_area(&[107.0, 123.0]), Some(0));
        assert_eq!(least_area(&[123.0, 107.0]), Some(1));
        assert_eq!(least_area(&[107.0, 107.0]), Some(0));
        assert_eq!(least_area(&[107.0, f64::NAN]), None);
        assert_eq!(least_area(&[]), None);
    }
}
