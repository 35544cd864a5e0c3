//------------------------------------------------------------------------------
// switches.rs  switch on-resistance from the tables
//------------------------------------------------------------------------------

use super::lookup::{at_vgs, with_margin};
use super::tables::{CornerTables, Finger, Kind, SizingTables};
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

/// Ron of an NMOS switch to VSS (gate at VDD, source at VSS).
pub fn ron_n_to_vss(ct: &CornerTables, vdd: f64, ng: f64) -> Result<f64, String> {
    Ok(1.0 / (finger_conductance(ct, Kind::N, vdd, 0.0)? * ng))
}

/// The least fingers, 1 to 40, whose Ron stays under `ron_max / 1.2` at every
/// judged corner.
pub fn least_fingers(tables: &SizingTables, ron_max: f64, ron: &dyn Fn(&CornerTables, f64) -> Result<f64, String>) -> Result<f64, String> {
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
pub fn row(p: &mut Printed, name: &str, ng: f64, bound: f64, tables: &SizingTables, ron: &dyn Fn(&CornerTables, f64) -> Result<f64, String>) -> Result<(), String> {
    let mut cells = vec![name.to_string(), fmt_num(ng)];
    for ct in tables.judged() {
        cells.push(fmt_sig(ron(ct, ng)? / 1e3, 4));
    }
    cells.push(fmt_sig(bound / 1e3, 4));
    p.cells(&cells);
    Ok(())
}
