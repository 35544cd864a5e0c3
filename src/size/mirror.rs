//------------------------------------------------------------------------------
// mirror.rs  MB's gate filter of the local k:1 mirror
//------------------------------------------------------------------------------

use super::integrator::{Drawn, Integrator};
use super::lookup::{at_vgs, fingers_up, with_margin};
use super::servo::{pair_ohm, PSEUDO_L_UM};
use super::tables::{Finger, Kind, SizingTables};
use super::trace::Printed;
use crate::num::fmt_num;
use crate::spec::Spec;
use std::f64::consts::PI;

/// The filter's capacitor is a PMOS gate over VDD at the tables' longest L.
pub const CAP_L_UM: f64 = 10.0;

#[derive(Debug, Clone)]
pub struct Filter {
    pub pseudo: Drawn,
    pub pairs: f64,
    pub cap: Drawn,
    /// (corner, R in ohm, C in F, corner frequency in Hz)
    pub corners: Vec<(String, f64, f64, f64)>,
}

/// Gate capacitance of one cap finger at MB's VSG.
fn cap_per_finger(ct: &super::tables::CornerTables, cap: &Drawn, vsg: f64) -> Result<f64, String> {
    let row = at_vgs(ct, Kind::P, cap.finger, cap.l_um, 0.1, 0.0, vsg)?;
    Ok(row.cgg_per_w_f_per_m * cap.finger_um * 1e-6)
}

/// The least-area pseudo-resistor pairs and MOS capacitor whose corner stays
/// under limits.band_low_hz / 1.2 at every judged corner, so that the reference
/// branch's noise does not reach G (review D7).
pub fn size(spec: &Spec, tables: &SizingTables, it: &Integrator) -> Result<Filter, String> {
    let s = tables.sizing();
    let pseudo = Drawn { finger: Finger::Minimum, finger_um: s.table(Kind::P, Finger::Minimum).w_um, ng: 1.0, l_um: PSEUDO_L_UM };
    let unit_cap = Drawn { finger: Finger::Wide, finger_um: s.table(Kind::P, Finger::Wide).w_um, ng: 1.0, l_um: CAP_L_UM };
    let f_max = with_margin(spec.limits.band_low_hz);
    let mut best: Option<(f64, Filter)> = None;
    for pairs in 1..=16 {
        let pairs = f64::from(pairs);
        let mut need: f64 = 0.0;
        for ct in tables.judged() {
            let r = pairs * pair_ohm(ct, &pseudo)?;
            let c_f = cap_per_finger(ct, &unit_cap, it.at(&ct.corner).mb.vgs())?;
            need = need.max(1.0 / (2.0 * PI * f_max * r) / c_f);
        }
        let cap = Drawn { ng: fingers_up(need, 1.0), ..unit_cap };
        let area = 2.0 * pairs * pseudo.footprint() + cap.footprint();
        if best.as_ref().map(|(a, _)| area < *a).unwrap_or(true) {
            let mut corners = Vec::new();
            for ct in tables.judged() {
                let r = pairs * pair_ohm(ct, &pseudo)?;
                let c = cap_per_finger(ct, &unit_cap, it.at(&ct.corner).mb.vgs())? * cap.ng;
                corners.push((ct.corner.clone(), r, c, 1.0 / (2.0 * PI * r * c)));
            }
            best = Some((area, Filter { pseudo, pairs, cap, corners }));
        }
    }
    best.map(|(_, f)| f).ok_or_else(|| "MB gate filter: no size found".to_string())
}

pub fn table(f: &Filter, spec: &Spec) -> Printed {
    let mut p = Printed::new(
        "MB gate filter per corner (review D7)",
        &format!(
            "{} pseudo-resistor pairs of {} um x {} um and a PMOS gate of {} x {} um x {} um; corner against {} Hz",
            fmt_num(f.pairs),
            fmt_num(f.pseudo.w()),
            fmt_num(f.pseudo.l_um),
            fmt_num(f.cap.ng),
            fmt_num(f.cap.finger_um),
            fmt_num(f.cap.l_um),
            fmt_num(spec.limits.band_low_hz)
        ),
        &["corner", "R Gohm", "C pF", "f_c Hz"],
    );
    for (c, r, cap, fc) in &f.corners {
        p.nums(c, &[r / 1e9, cap * 1e12, *fc]);
    }
    p
}
