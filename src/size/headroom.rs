//------------------------------------------------------------------------------
// headroom.rs  V_rst and the headroom inequality at every table corner
//------------------------------------------------------------------------------

use super::biasgen::{self, Units};
use super::integrator::{Drawn, Integrator};
use super::lookup::{op, vdsat};
use super::sampler::{Fvf, sink_current};
use super::servo::Servo;
use super::tables::{CornerTables, Finger, Kind, SizingTables};
use super::trace::Printed;
use crate::char::gmid::L_UM;
use crate::num::{fmt_num, fmt_sig};
use crate::spec::Spec;

#[derive(Debug, Clone)]
pub struct Corner {
    pub corner: String,
    pub v_d1: f64,
    pub lo_int: f64,
    pub hi_int: f64,
    pub fvf_lo: f64,
    pub fvf_hi: f64,
    pub cm_max: f64,
    pub v_rst: f64,
    /// the level shift's output, the replica sink's drain
    pub v_ri: f64,
    pub residual: f64,
    /// three sigma of the servo's offset, either sign
    pub offset: f64,
    pub swing: f64,
}

impl Corner {
    pub fn lo(&self) -> f64 {
        self.lo_int.max(self.fvf_lo)
    }
    pub fn hi(&self) -> f64 {
        self.hi_int.min(self.fvf_hi).min(self.cm_max)
    }
    /// The least distance of the held output's range from the window's edges.
    pub fn margin(&self) -> f64 {
        let (a, b) = (
            self.v_rst + self.residual - self.swing - self.offset,
            self.v_rst + self.residual + self.swing + self.offset,
        );
        (a - self.lo()).min(self.hi() - b).min(self.cm_max - self.v_rst)
    }
}

#[derive(Debug, Clone)]
pub struct Headroom {
    pub diode: Drawn,
    /// level shift MLS under the diode, matched to the buffer's follower
    pub shift: Drawn,
    pub n_rep: f64,
    pub i_rep_ua: f64,
    pub corners: Vec<Corner>,
}

/// Every table corner's window edges other than the FVF's and the span the held
/// output needs: (corner, lo, hi, 2 (swing + |residual| + 3 sigma of offset)).
/// The FVF's search keeps its range wide enough inside them.
pub fn other_edges(
    spec: &Spec,
    tables: &SizingTables,
    it: &Integrator,
    sv: &Servo,
    vcas: &biasgen::Vcas,
    units: &Units,
) -> Result<Vec<(String, f64, f64, f64)>, String> {
    let base = windows(spec, tables, it, None, sv, vcas, units)?;
    Ok(base
        .into_iter()
        .map(|c| {
            let span = 2.0 * (c.swing + c.offset + c.residual.abs());
            (c.corner, c.lo_int, c.hi_int.min(c.cm_max), span)
        })
        .collect())
}

/// Every corner's window without V_rst; without the FVF, its edges stand open.
fn windows(
    spec: &Spec,
    tables: &SizingTables,
    it: &Integrator,
    fvf: Option<&Fvf>,
    sv: &Servo,
    vcas: &biasgen::Vcas,
    units: &Units,
) -> Result<Vec<Corner>, String> {
    let vdd = spec.supply.vdd_v;
    let mut out = Vec::new();
    for ct in &tables.corners {
        let a = it.at(&ct.corner);
        let s = sv.at(&ct.corner);
        let v_d1 = biasgen::v_d1(spec, ct, vcas)?;
        let tail = op(ct, Kind::P, units.pmos.finger, units.pmos.l_um, 0.3, 0.0, sv.i_tail_ua, units.pmos.w())?;
        out.push(Corner {
            corner: ct.corner.clone(),
            v_d1,
            lo_int: v_d1 + a.vdsat_2,
            hi_int: vdd - a.vdsat_mb,
            fvf_lo: fvf.map(|f| f.at(&ct.corner).lo).unwrap_or(f64::NEG_INFINITY),
            fvf_hi: fvf.map(|f| f.at(&ct.corner).hi).unwrap_or(f64::INFINITY),
            cm_max: vdd - s.vsg_in - vdsat(&tail, ct.ut()),
            v_rst: f64::NAN,
            v_ri: f64::NAN,
            residual: s.residual_v,
            offset: 3.0 * s.offset_v,
            swing: a.gain * spec.signal.input_peak_uv * 1e-6,
        });
    }
    Ok(out)
}

/// The V_rst diode's L and its current, in biasgen units up to 20: the least
/// current whose least margin over the ten corners is within a tenth of the
/// greatest. A window narrower than the swing
/// and the residual at any corner is an error: no V_rst meets it.
pub fn size(
    spec: &Spec,
    tables: &SizingTables,
    it: &Integrator,
    fvf: &Fvf,
    sv: &Servo,
    vcas: &biasgen::Vcas,
    units: &Units,
) -> Result<Headroom, String> {
    let base = windows(spec, tables, it, Some(fvf), sv, vcas, units)?;
    for c in &base {
        if c.hi() - c.lo() < 2.0 * (c.swing + c.offset) {
            return Err(format!(
                "headroom at {}: the window {} V to {} V is narrower than twice the swing and the servo's 3-sigma \
                    offset, {} V (G = {} times signal.input_peak_uv = {} uV); no V_rst meets the inequality (rows \
                    m1_sat and settling)",
                c.corner,
                fmt_sig(c.lo(), 4),
                fmt_sig(c.hi(), 4),
                fmt_sig(2.0 * (c.swing + c.offset), 4),
                fmt_sig(c.swing / (spec.signal.input_peak_uv * 1e-6), 4),
                fmt_num(spec.signal.input_peak_uv)
            ));
        }
    }
    let fw = tables.sizing().table(Kind::P, Finger::Narrow).w_um;
    let mut all: Vec<(f64, Headroom)> = Vec::new();
    for &l in &L_UM {
        let diode = Drawn { finger: Finger::Narrow, finger_um: fw, ng: 1.0, l_um: l };
        for n in 1..=20 {
            let i_rep = f64::from(n) * units.i_ua;
            let shift = level_shift(spec, fw, f64::from(n));
            let mut corners = base.clone();
            let placed: Result<(), String> = corners.iter_mut().zip(&tables.corners).try_for_each(|(c, ct)| {
                let unit = Drawn { ng: 1.0, ..fvf.sink };
                let r = replica(spec, ct, &diode, &shift, &unit, units.i_ua, f64::from(n))?;
                (c.v_rst, c.v_ri) = (r.v_rst, r.v_ri);
                Ok(())
            });
            // a candidate off the tables or with its sink out of saturation is not one
            if placed.is_err() {
                continue;
            }
            let least = corners.iter().map(Corner::margin).fold(f64::INFINITY, f64::min);
            all.push((least, Headroom { diode, shift, n_rep: f64::from(n), i_rep_ua: i_rep, corners }));
        }
    }
    // the least current within a tenth of the greatest least margin; row 1 pays for the rest
    let top = all.iter().map(|(m, _)| *m).fold(f64::NEG_INFINITY, f64::max);
    let (least, h) = all
        .into_iter()
        .filter(|(m, _)| *m >= top - 0.1 * top.abs())
        .min_by(|a, b| a.1.i_rep_ua.total_cmp(&b.1.i_rep_ua))
        .ok_or("headroom: no replica current")?;
    if least < 0.0 {
        let worst = h
            .corners
            .iter()
            .min_by(|a, b| a.margin().total_cmp(&b.margin()))
            .map(|c| c.corner.clone())
            .unwrap_or_default();
        return Err(format!(
            "headroom: the V_rst replica leaves the held output outside the window by {} mV at {worst}; no replica \
                current meets every corner",
            fmt_sig(-least * 1e3, 4)
        ));
    }
    Ok(h)
}

/// MLS: one narrow finger per biasgen unit of the replica's current at the
/// sampler follower's L. The buffer's follower runs at the same density.
pub fn level_shift(spec: &Spec, finger_um: f64, n: f64) -> Drawn {
    Drawn { finger: Finger::Narrow, finger_um, ng: n, l_um: spec.sampler.follower_l_um }
}

/// The replica's V_rst and the level shift's output.
pub struct Replica {
    pub v_rst: f64,
    pub v_ri: f64,
}

/// The replica at a corner: MRV and MLS carry the sink's current, and the sink
/// sits at VDS = V(VRI) = V_rst - VSG(MLS). A sink short of Vdsat + kT/q is an
/// error, because its current would leave the mirror's.
pub fn replica(
    spec: &Spec,
    ct: &CornerTables,
    diode: &Drawn,
    shift: &Drawn,
    unit: &Drawn,
    i_u: f64,
    n: f64,
) -> Result<Replica, String> {
    let vsg_shift = |i: f64| -> Result<f64, String> {
        let mut vsg = 0.3;
        for _ in 0..3 {
            vsg = op(ct, Kind::P, shift.finger, shift.l_um, vsg, 0.0, i, shift.w())?.vgs();
        }
        Ok(vsg)
    };
    let mut i = n * i_u;
    let mut v_rst = biasgen::v_rst(spec, ct, diode, i)?;
    let mut v_ri = v_rst - vsg_shift(i)?;
    for _ in 0..3 {
        i = sink_current(ct, unit, i_u, n, v_ri)?;
        v_rst = biasgen::v_rst(spec, ct, diode, i)?;
        v_ri = v_rst - vsg_shift(i)?;
    }
    let sink = op(ct, Kind::N, unit.finger, unit.l_um, v_ri, 0.0, i, n * unit.w())?;
    let least = vdsat(&sink, ct.ut()) + ct.ut();
    if v_ri < least {
        let (at, under) = (fmt_sig(v_ri, 4), fmt_sig(least, 4));
        return Err(format!("replica at {}: the sink MNR sits at {at} V, under Vdsat + kT/q = {under} V", ct.corner));
    }
    Ok(Replica { v_rst, v_ri })
}

/// The held output's greatest excursion from V_rst over the judged corners:
/// |residual| + swing + 3 sigma of the servo's offset.
pub fn hold_span(h: &Headroom) -> f64 {
    let judged = h.corners.iter().filter(|c| super::tables::JUDGED_CORNERS.contains(&c.corner.as_str()));
    judged.map(|c| c.residual.abs() + c.swing + c.offset).fold(0.0, f64::max)
}

/// The figures a testbench needs: the biasgen's unit current and the held
/// output's greatest excursion from V_rst over the judged corners.
pub fn trace(t: &mut super::trace::Tracer, h: &Headroom, units: &Units) {
    t.add(
        "biasgen.i_u_ua",
        units.i_ua,
        "uA",
        "sizing.i_m1_ua / bias.units_per_mb, the current of every biasgen unit",
        &[],
    );
    let what = "greatest |residual| + swing + 3 sigma of the servo's offset over the judged corners: \
                the held output's excursion from V_rst";
    t.add("headroom.hold_span_v", hold_span(h), "V", what, &[]);
}

pub fn table(h: &Headroom, spec: &Spec) -> Printed {
    let mut p = Printed::new(
        "Headroom per corner (V; reviews D2 and D6)",
        &format!(
            "INT must stay within lo = max(V(D1) + Vdsat(M2), FVF lo) and hi = min(VDD - Vdsat(MB), FVF hi, servo \
             input range); V_rst from the replica's diode at {} uA nominal over the level shift MLS, its sink's \
             current taken at VDS = V(VRI) = V_rst - VSG(MLS); the held output spans V_rst + residual +- (swing + \
             3 sigma of the servo's offset), swing = G x {} uV",
            fmt_sig(h.i_rep_ua, 4),
            fmt_num(spec.signal.input_peak_uv)
        ),
        &[
            "corner", "V(D1)", "M2 lo", "MB hi", "FVF lo", "FVF hi", "servo hi", "V_rst", "VRI", "residual", "3 sigma",
            "swing", "margin",
        ],
    );
    for c in &h.corners {
        let window = [c.v_d1, c.lo_int, c.hi_int, c.fvf_lo, c.fvf_hi, c.cm_max];
        let held = [c.v_rst, c.v_ri, c.residual, c.offset, c.swing, c.margin()];
        p.nums(&c.corner, &[&window[..], &held[..]].concat());
    }
    p
}
