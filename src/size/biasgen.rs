//------------------------------------------------------------------------------
// biasgen.rs  units, VCAS and V_rst replicas, line precharge
//------------------------------------------------------------------------------

use super::integrator::Drawn;
use super::lookup::{op, sigma_i, with_margin};
use super::switches;
use super::tables::{CornerTables, Finger, Kind, Mismatch, SizingTables};
use crate::char::gmid::L_UM;
use crate::num::{fmt_num, fmt_sig};
use crate::spec::Spec;

/// The biasgen's units, each carrying I_u = I(MB)/k: the NMOS unit that sinks
/// each pixel's reference branch (fingers for its matching), the PMOS unit of the
/// servo's tail and the VCAS stack, and the NMOS finger of the FVF's sink bias.
#[derive(Debug, Clone, Copy)]
pub struct Units {
    pub nmos: Drawn,
    pub pmos: Drawn,
    pub fvf_nmos: Drawn,
    /// the V_rst buffer sink's finger, on its own diode at L = 1 um
    pub vrst_nmos: Drawn,
    pub i_ua: f64,
    /// NMOS units in the diode of the chip's reference current
    pub n_ref: f64,
}

/// The PMOS unit's L and fingers, and the FVF sink finger's L. Two fingers let
/// the one-unit devices of the VBP mirror share its centroid.
pub const PMOS_UNIT_L_UM: f64 = 4.0;
pub const PMOS_UNIT_FINGERS: f64 = 2.0;
pub const FVF_SINK_L_UM: f64 = 1.0;
/// The V_rst buffer's sink keeps L = 1 um on a diode of its own: the FVF's
/// search may lengthen the VBF mirror, and a long sink slows the buffer's loop.
pub const VRST_SINK_L_UM: f64 = 1.0;

/// I_u = sizing.i_m1_ua / bias.units_per_mb, and the reference diode's units
/// round(I_ref / I_u); a reference that is not a whole number of units within 1%
/// is an error. The NMOS unit is the least footprint of 1 to 8 narrow fingers at
/// 1 um and above whose VB diode feed (2 I(MB) at the least k_d) keeps its
/// sigma(I)/I against the reference diode under half of row 3's budget.
pub fn units(spec: &Spec, tables: &SizingTables, mm: &Mismatch) -> Result<Units, String> {
    let k = f64::from(spec.bias.units_per_mb);
    let i_u = spec.sizing.i_m1_ua / k;
    let n_ref = (spec.bias.i_ref_ua / i_u).round();
    if n_ref < 1.0 || (n_ref * i_u / spec.bias.i_ref_ua - 1.0).abs() > 0.01 {
        return Err(format!(
            "spec key bias.i_ref_ua = {} uA is not a whole number of biasgen units of sizing.i_m1_ua / \
                bias.units_per_mb = {} uA within 1%",
            fmt_num(spec.bias.i_ref_ua),
            fmt_sig(i_u, 4)
        ));
    }
    let ct = tables.sizing();
    let fw = ct.table(Kind::N, Finger::Narrow).w_um;
    let mut best: Option<Drawn> = None;
    let mut least_sigma = f64::INFINITY;
    for &l in L_UM.iter().filter(|l| **l >= 1.0) {
        for ng in 1..=8 {
            let d = Drawn { finger: Finger::Narrow, finger_um: fw, ng: f64::from(ng), l_um: l };
            let Ok(o) = op(ct, Kind::N, d.finger, l, spec.sizing.mb_vds_v, 0.0, i_u, d.w()) else { continue };
            let one = |units: f64| sigma_i(mm.of(Kind::N), units * d.w(), l, o.row.gm_id_per_v);
            let sigma = one(2.0 * k).hypot(one(n_ref)) * 100.0;
            least_sigma = least_sigma.min(sigma);
            if sigma <= with_margin(spec.limits.gain_spread_pct) / 2.0
                && best.map(|b| d.footprint() < b.footprint()).unwrap_or(true)
            {
                best = Some(d);
            }
        }
    }
    let nmos = best.ok_or_else(|| format!("row 3 (gain spread): no biasgen unit keeps the VB diode feed's sigma(I)/I \
        under half of limits.gain_spread_pct / 1.2; the least is {} %", fmt_sig(least_sigma, 4)))?;
    let pw = ct.table(Kind::P, Finger::Narrow).w_um;
    Ok(Units {
        nmos,
        pmos: Drawn { finger: Finger::Narrow, finger_um: pw, ng: PMOS_UNIT_FINGERS, l_um: PMOS_UNIT_L_UM },
        fvf_nmos: Drawn { finger: Finger::Narrow, finger_um: fw, ng: 1.0, l_um: FVF_SINK_L_UM },
        vrst_nmos: Drawn { finger: Finger::Narrow, finger_um: fw, ng: 1.0, l_um: VRST_SINK_L_UM },
        i_ua: i_u,
        n_ref,
    })
}

//---- VCAS replica ------------------------------------------------------------

/// The VCAS stack at one biasgen unit: MD over M2R, M2's copy in narrow fingers
/// at M2's L, so that V(D1) = VGS(MD) + VGS(M2R) - VGS(M2) with M2 at I(M1).
#[derive(Debug, Clone, Copy)]
pub struct Vcas {
    pub md: Drawn,
    pub m2r: Drawn,
    pub m2: Drawn,
    pub i_ua: f64,
}

/// MD (1 to 8 fingers of any table width at L of 0.5 um and above) and M2R (1 to
/// 8 narrow fingers) whose V(D1) strays least from sizing.m1_vds_v over the
/// judged corners.
pub fn size_vcas(spec: &Spec, tables: &SizingTables, m2: &Drawn, i_u: f64) -> Result<Vcas, String> {
    let ct = tables.sizing();
    let target = spec.sizing.m1_vds_v;
    let narrow = ct.table(Kind::N, Finger::Narrow).w_um;
    let mut best: Option<(f64, Vcas)> = None;
    for finger in [Finger::Minimum, Finger::Narrow, Finger::Wide] {
        let fw = ct.table(Kind::N, finger).w_um;
        for &l in L_UM.iter().filter(|l| **l >= 0.5) {
            for ng in 1..=8 {
                let md = Drawn { finger, finger_um: fw, ng: f64::from(ng), l_um: l };
                for ngr in 1..=8 {
                    let m2r = Drawn { finger: Finger::Narrow, finger_um: narrow, ng: f64::from(ngr), l_um: m2.l_um };
                    let v = Vcas { md, m2r, m2: *m2, i_ua: i_u };
                    let strays: Result<Vec<f64>, String> =
                        tables.judged().map(|c| v_d1(spec, c, &v).map(|x| (x - target).abs())).collect();
                    let Ok(strays) = strays else { continue };
                    let worst = strays.into_iter().fold(0.0, f64::max);
                    if best.as_ref().map(|(w, _)| worst < *w - 1e-4).unwrap_or(true) {
                        best = Some((worst, v));
                    }
                }
            }
        }
    }
    best.map(|(_, v)| v).ok_or_else(|| {
        format!("spec key sizing.m1_vds_v = {} V: no VCAS stack at the biasgen unit reaches it", fmt_num(target))
    })
}

/// V(D1) at a corner: VCAS = VGS(MD) + VGS(M2R) at I_u, less VGS(M2) at I(M1).
pub fn v_d1(spec: &Spec, ct: &CornerTables, v: &Vcas) -> Result<f64, String> {
    let md = op(ct, Kind::N, v.md.finger, v.md.l_um, spec.sizing.m1_vds_v, 0.0, v.i_ua, v.md.w())?.vgs();
    let m2r = op(ct, Kind::N, v.m2r.finger, v.m2r.l_um, 0.3, md, v.i_ua, v.m2r.w())?.vgs();
    let m2 = op(
        ct,
        Kind::N,
        v.m2.finger,
        v.m2.l_um,
        spec.sizing.mb_vds_v,
        spec.sizing.m1_vds_v,
        spec.sizing.i_m1_ua,
        v.m2.w(),
    )?
    .vgs();
    Ok(md + m2r - m2)
}

//---- V_rst replica -----------------------------------------------------------

/// V_rst at a corner: one PMOS diode from VDD, V_rst = VDD - VSG. The window it
/// must stay in moves with the PMOS threshold (the FVF's range and the servo's
/// input range), and so does one PMOS VSG.
pub fn v_rst(spec: &Spec, ct: &CornerTables, diode: &Drawn, i_rep_ua: f64) -> Result<f64, String> {
    let o = op(ct, Kind::P, diode.finger, diode.l_um, 0.6, 0.0, i_rep_ua, diode.w())?;
    Ok(spec.supply.vdd_v - o.vgs())
}

//---- precharge ---------------------------------------------------------------

/// The line's precharge NMOS to VSS: the least fingers whose Ron C_L leaves B's
/// residue under 1.1 x the crosstalk limit in dB within t_precharge.
pub fn precharge_fingers(spec: &Spec, tables: &SizingTables) -> Result<(f64, f64), String> {
    let n = -1.1 * spec.limits.crosstalk_db / 20.0 * 10f64.ln();
    let ron_max = spec.timing.t_precharge_ns * 1e-9 / (n * spec.readout.line_load_pf * 1e-12);
    let vdd = spec.supply.vdd_v;
    let ng = switches::least_fingers(tables, ron_max, &|ct, ng| switches::ron_n_to_vss(ct, vdd, ng))?;
    Ok((ng, ron_max))
}
