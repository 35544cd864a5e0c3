//------------------------------------------------------------------------------
// switches.rs  switch on-resistance from the tables
//------------------------------------------------------------------------------

use super::cells::SwitchStyle;
use super::lookup::{at_vgs, with_margin};
use super::tables::{CornerTables, Finger, Kind, SizingTables, greatest};
use super::trace::Printed;
use crate::num::{fmt_num, fmt_sig};

/// Switches are drawn at the least L in fingers of the narrow table's width.
pub const SWITCH_L_UM: f64 = 0.13;

/// The drain-source voltage at which Ron is read as VDS / ID.
const RON_VDS_V: f64 = 0.1;

/// Conductance in S of one narrow finger at VGS with its source VSB above its
/// bulk, read as ID / VDS at VDS = 0.1 V from the narrow table.
fn finger_conductance(ct: &CornerTables, kind: Kind, vgs: f64, vsb: f64) -> Result<f64, String> {
    if vgs <= 0.0 {
        return Ok(0.0);
    }
    let row = at_vgs(ct, kind, Finger::Narrow, SWITCH_L_UM, RON_VDS_V, vsb, vgs)?;
    Ok(row.id_per_w_a_per_m * ct.table(kind, Finger::Narrow).w_um * 1e-6 / RON_VDS_V)
}

/// The operating point a switch's Ron is read at, for check-sizes.
pub fn switch_op(ct: &CornerTables, kind: Kind, vgs: f64, vsb: f64, ng: f64) -> Result<super::lookup::Op, String> {
    let tb = ct.table(kind, Finger::Narrow);
    let vsb_t = super::lookup::clamp(&tb.vsbs, vsb);
    let row = at_vgs(ct, kind, Finger::Narrow, SWITCH_L_UM, RON_VDS_V, vsb_t, vgs)?;
    let id = row.id_per_w_a_per_m * tb.w_um * ng;
    Ok(super::lookup::Op { row, vds: RON_VDS_V, vsb: vsb_t, id_ua: id })
}

/// Ron in ohm of a transmission gate of ng fingers each side at node voltage v;
/// VSB is read at the table's largest (0.6 V) where a node sits further from
/// the bulk.
pub fn ron_tg(ct: &CornerTables, vdd: f64, v: f64, ng: f64) -> Result<f64, String> {
    let gn = finger_conductance(ct, Kind::N, vdd - v, v)?;
    let gp = finger_conductance(ct, Kind::P, v, vdd - v)?;
    Ok(1.0 / ((gn + gp) * ng))
}

/// Ron of a PMOS switch at node voltage v (gate at VSS, bulk at VDD).
pub fn ron_p(ct: &CornerTables, vdd: f64, v: f64, ng: f64) -> Result<f64, String> {
    Ok(1.0 / (finger_conductance(ct, Kind::P, v, vdd - v)? * ng))
}

/// Ron of an NMOS switch alone at node voltage v (gate at VDD, bulk at VSS).
pub fn ron_n(ct: &CornerTables, vdd: f64, v: f64, ng: f64) -> Result<f64, String> {
    Ok(1.0 / (finger_conductance(ct, Kind::N, vdd - v, v)? * ng))
}

/// Ron of an NMOS switch to VSS (gate at VDD, source at VSS).
pub fn ron_n_to_vss(ct: &CornerTables, vdd: f64, ng: f64) -> Result<f64, String> {
    Ok(1.0 / (finger_conductance(ct, Kind::N, vdd, 0.0)? * ng))
}

/// The least fingers, 1 to 40, whose Ron stays under `ron_max / 1.2` at every
/// judged corner.
pub fn least_fingers(
    tables: &SizingTables,
    ron_max: f64,
    ron: &dyn Fn(&CornerTables, f64) -> Result<f64, String>,
) -> Result<f64, String> {
    for ng in 1..=40 {
        let ng = f64::from(ng);
        let mut worst: f64 = 0.0;
        for ct in tables.judged() {
            worst = worst.max(ron(ct, ng)?);
        }
        if worst <= with_margin(ron_max) {
            return Ok(ng);
        }
    }
    Err(format!("no switch of up to 40 fingers meets Ron <= {} kohm", fmt_sig(ron_max / 1e3, 4)))
}

/// One row of the switch table: Ron at each judged corner and its bound.
pub fn row(
    p: &mut Printed,
    name: &str,
    ng: f64,
    bound: f64,
    tables: &SizingTables,
    ron: &dyn Fn(&CornerTables, f64) -> Result<f64, String>,
) -> Result<(), String> {
    let mut cells = vec![name.to_string(), fmt_num(ng)];
    for ct in tables.judged() {
        cells.push(fmt_sig(ron(ct, ng)? / 1e3, 4));
    }
    cells.push(fmt_sig(bound / 1e3, 4));
    p.cells(&cells);
    Ok(())
}

//---- NMOS alone or transmission gate -----------------------------------------

/// Points at which a node's range is read, both ends included.
pub const RANGE_POINTS: usize = 9;

/// An NMOS alone may take up to this many times the fingers of the transmission
/// gate's least NMOS. Its footprint then stays under that of the gate's two
/// devices by one diffusion end, before the NWell and ring it saves.
pub const NMOS_CAP_FACTOR: f64 = 2.0;

/// The voltages a switch's nodes take at one corner, in V.
#[derive(Debug, Clone, PartialEq)]
pub struct NodeRange {
    pub corner: String,
    pub lo: f64,
    pub hi: f64,
}

/// The worst of `ron` over a node's range, read at RANGE_POINTS from end to end.
/// The ends may come in either order; one that is not a number, or a Ron that
/// is not a number, is an error.
pub fn worst_over(lo: f64, hi: f64, ron: &dyn Fn(f64) -> Result<f64, String>) -> Result<f64, String> {
    if !lo.is_finite() || !hi.is_finite() {
        return Err(format!("node range {lo} .. {hi} V is not a pair of numbers"));
    }
    let (a, b) = (lo.min(hi), lo.max(hi));
    let mut worst: f64 = 0.0;
    for k in 0..RANGE_POINTS {
        let v = a + (b - a) * k as f64 / (RANGE_POINTS - 1) as f64;
        let r = ron(v)?;
        if r.is_nan() || r <= 0.0 {
            return Err(format!("Ron at {} V is {r}, not a positive number", fmt_sig(v, 4)));
        }
        worst = worst.max(r);
    }
    Ok(worst)
}

/// The greatest Ron over each judged corner's node range at ng fingers, with
/// its corner. A judged corner without a range is an error.
pub fn worst_corner(
    tables: &SizingTables,
    ranges: &[NodeRange],
    ng: f64,
    ron: &dyn Fn(&CornerTables, f64, f64) -> Result<f64, String>,
) -> Result<(String, f64), String> {
    let mut figures: Vec<(&str, f64)> = Vec::new();
    for ct in tables.judged() {
        let r =
            ranges.iter().find(|r| r.corner == ct.corner).ok_or_else(|| format!("no node range at {}", ct.corner))?;
        figures.push((ct.corner.as_str(), worst_over(r.lo, r.hi, &|v| ron(ct, v, ng))?));
    }
    let (corner, worst) = greatest(&figures).ok_or("no judged corner, or a Ron that is not a number")?;
    Ok((corner.to_string(), worst))
}

/// The rule's verdict for one switch.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub style: SwitchStyle,
    /// the bound in ohm, before the margin
    pub bound: f64,
    /// the gate's least fingers each side, which set the cap
    pub gate_fingers: f64,
    /// the NMOS alone's least fingers under the bound, or the cap where none is
    pub nmos_fingers: f64,
    pub cap: f64,
    /// the NMOS alone's worst Ron at those fingers and its corner
    pub ron_nmos: f64,
    pub corner: String,
    pub reason: String,
}

/// NMOS alone where its Ron over the node's range stays under `bound / 1.2` at
/// every judged corner with no more than NMOS_CAP_FACTOR times the gate's
/// fingers, and a transmission gate elsewhere. Three cases keep the gate: no
/// finite bound, which leaves nothing to judge; the bound missed at the cap; a
/// node above the narrow table's VSB span, where the clamped look-up reads the
/// NMOS's Ron too low.
pub fn nmos_or_gate(
    tables: &SizingTables,
    vdd: f64,
    bound: f64,
    ranges: &[NodeRange],
    gate_fingers: f64,
) -> Result<Verdict, String> {
    if bound.is_nan() || bound <= 0.0 {
        return Err(format!("Ron bound {bound} ohm is not a positive number"));
    }
    if !(gate_fingers >= 1.0 && gate_fingers.fract() == 0.0) {
        return Err(format!("transmission gate of {gate_fingers} fingers"));
    }
    let ron = |ct: &CornerTables, v: f64, ng: f64| ron_n(ct, vdd, v, ng);
    let cap = NMOS_CAP_FACTOR * gate_fingers;
    let kohm = |r: f64| fmt_sig(r / 1e3, 4);
    let verdict = |style, ng: f64, (corner, worst): (String, f64), reason: String| Verdict {
        style,
        bound,
        gate_fingers,
        nmos_fingers: ng,
        cap,
        ron_nmos: worst,
        corner,
        reason,
    };
    if bound.is_infinite() {
        let w = worst_corner(tables, ranges, 1.0, &ron)?;
        return Ok(verdict(SwitchStyle::Gate, 1.0, w, "no Ron bound to judge the NMOS alone by".to_string()));
    }

    let limit = with_margin(bound);
    let mut ng = 1.0;
    let mut w = worst_corner(tables, ranges, ng, &ron)?;
    while w.1 > limit && ng < cap {
        ng += 1.0;
        w = worst_corner(tables, ranges, ng, &ron)?;
    }
    if w.1 > limit {
        let reason = format!("over {} kohm at {} with the cap of {} fingers", kohm(limit), w.0, fmt_num(cap));
        return Ok(verdict(SwitchStyle::Gate, ng, w, reason));
    }

    let span = tables.judged().map(|ct| *ct.table(Kind::N, Finger::Narrow).vsbs.last().unwrap_or(&0.0));
    let span = span.fold(f64::INFINITY, f64::min);
    let top = ranges.iter().filter(|r| tables.judged().any(|ct| ct.corner == r.corner));
    let top = top.map(|r| (r.corner.as_str(), r.lo.max(r.hi))).collect::<Vec<_>>();
    let (top_corner, top) = greatest(&top).ok_or("no node range at a judged corner")?;
    if top > span {
        let reason = format!(
            "not judged: the node reaches {} V at {top_corner}, above the tables' greatest VSB of {} V",
            fmt_sig(top, 4),
            fmt_num(span)
        );
        return Ok(verdict(SwitchStyle::Gate, ng, w, reason));
    }
    let reason = format!("under {} kohm at every judged corner", kohm(limit));
    Ok(verdict(SwitchStyle::NmosOnly, ng, w, reason))
}
