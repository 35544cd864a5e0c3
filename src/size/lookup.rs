//------------------------------------------------------------------------------
// lookup.rs  table look-ups, drawn devices and bias traces
//------------------------------------------------------------------------------

use super::cells::Device;
use super::tables::{CornerTables, Finger, Kind};
use super::trace::Tracer;
use crate::char::gmid::{Row, Table};
use crate::num::fmt_num;

/// Least margin of every row at its worst corner (sizing objective).
pub const MARGIN: f64 = 0.2;

/// A limit with the sizing margin taken off: a figure that must stay under
/// `limit` is sized to stay under `limit / (1 + MARGIN)`.
pub fn with_margin(limit: f64) -> f64 {
    limit / (1.0 + MARGIN)
}

//---- grid clamps -------------------------------------------------------------

/// The nearest bias on the table's grid span; the tables are never extrapolated.
pub fn clamp(grid: &[f64], x: f64) -> f64 {
    x.max(grid[0]).min(grid[grid.len() - 1])
}

//---- operating points --------------------------------------------------------

/// A device's operating point at its current density, with the VDS and VSB the
/// table was read at.
#[derive(Debug, Clone, Copy)]
pub struct Op {
    pub row: Row,
    pub vds: f64,
    pub vsb: f64,
    pub id_ua: f64,
}

impl Op {
    pub fn gm_us(&self) -> f64 {
        self.row.gm_id_per_v * self.id_ua
    }
    pub fn gds_us(&self) -> f64 {
        self.gm_us() / self.row.gm_gds
    }
    pub fn vgs(&self) -> f64 {
        self.row.vgs_v
    }
}

#[allow(clippy::too_many_arguments)]
pub fn op(
    ct: &CornerTables,
    kind: Kind,
    finger: Finger,
    l_um: f64,
    vds: f64,
    vsb: f64,
    id_ua: f64,
    w_um: f64,
) -> Result<Op, String> {
    let tb = ct.table(kind, finger);
    let (vds, vsb) = (clamp(&tb.vdss, vds), clamp(&tb.vsbs, vsb));
    let row = tb.at_id_per_w(l_um, vds, vsb, id_ua / w_um)?;
    Ok(Op { row, vds, vsb, id_ua })
}

/// The row at a given VGS (for switches and pseudo-resistors).
pub fn at_vgs(
    ct: &CornerTables,
    kind: Kind,
    finger: Finger,
    l_um: f64,
    vds: f64,
    vsb: f64,
    vgs: f64,
) -> Result<Row, String> {
    let tb = ct.table(kind, finger);
    tb.at_vgs(l_um, clamp(&tb.vdss, vds), clamp(&tb.vsbs, vsb), vgs)
}

/// Current density in A/m at a target gm/ID.
pub fn j_at_gm_id(tb: &Table, l_um: f64, vds: f64, gm_id: f64) -> Result<f64, String> {
    Ok(tb.lookup(l_um, clamp(&tb.vdss, vds), 0.0, gm_id)?.id_per_w_a_per_m)
}

/// The saturation voltage 2 ID/gm, never below 4 kT/q.
pub fn vdsat(op: &Op, ut: f64) -> f64 {
    (2.0 / op.row.gm_id_per_v).max(4.0 * ut)
}

//---- noise -------------------------------------------------------------------

/// Gate-referred densities (V/rtHz) at 10 Hz and 1 kHz of a device of width w at
/// current density j. The noise table is read at the VGS where the wide table
/// carries the same density, so that a narrow device keeps its inversion level.
pub fn noise(ct: &CornerTables, kind: Kind, w_um: f64, l_um: f64, vds: f64, j: f64) -> Result<(f64, f64), String> {
    let wide = ct.table(kind, Finger::Wide);
    let vgs = wide.at_id_per_w(l_um, clamp(&wide.vdss, vds), 0.0, j)?.vgs_v;
    let nt = ct.noise(kind);
    let p = nt.at(l_um, clamp(&nt.vdss, vds), vgs.max(0.05), w_um)?;
    Ok((p.vn_10hz_v_per_rthz, p.vn_1k_v_per_rthz))
}

//---- fingers -----------------------------------------------------------------

/// Whole fingers for a wanted width, at least one.
pub fn fingers(w_wanted_um: f64, finger_w_um: f64) -> f64 {
    (w_wanted_um / finger_w_um).round().max(1.0)
}

//---- drawn devices -----------------------------------------------------------

/// A MOS to draw: fingers of one characterised width.
pub struct Mos<'a> {
    pub name: &'a str,
    pub kind: Kind,
    pub nets: [&'a str; 4],
    pub finger_um: f64,
    pub ng: f64,
    pub l_um: f64,
    /// Where ng and L come from.
    pub ng_from: String,
    pub l_from: String,
}

/// Trace W, L, ng and m of a MOS and add it to a cell's devices.
pub fn draw(t: &mut Tracer, devices: &mut Vec<Device>, m: Mos) -> f64 {
    let w = m.ng * m.finger_um;
    t.add(
        &format!("{}.w", m.name),
        w,
        "um",
        &format!("W = ng * W_finger, fingers of the {} um table", fmt_num(m.finger_um)),
        &[("ng", m.ng, ""), ("W_finger", m.finger_um, "um")],
    );
    t.add(&format!("{}.l", m.name), m.l_um, "um", &m.l_from, &[]);
    t.add(&format!("{}.ng", m.name), m.ng, "", &m.ng_from, &[]);
    t.add(&format!("{}.m", m.name), 1.0, "", "one device", &[]);
    devices.push(Device {
        name: m.name.to_string(),
        model: m.kind.model().to_string(),
        nets: m.nets.iter().map(|s| s.to_string()).collect(),
        params: vec![("w".into(), w), ("l".into(), m.l_um), ("ng".into(), m.ng), ("m".into(), 1.0)],
    });
    w
}

/// The printed bias of a device, which check-sizes holds against ngspice.
pub fn bias(t: &mut Tracer, name: &str, o: &Op, corner: &str, what: &str) {
    let from = format!("{what} at ID/W = I/W, corner {corner}");
    let ins = [("I", o.id_ua, "uA"), ("VDS", o.vds, "V"), ("VSB", o.vsb, "V")];
    t.add(&format!("{name}.id_ua"), o.id_ua, "uA", "drawn current", &[]);
    t.add(&format!("{name}.vds_v"), o.vds, "V", "table VDS of the look-up", &[]);
    t.add(&format!("{name}.vsb_v"), o.vsb, "V", "table VSB of the look-up", &[]);
    t.add(&format!("{name}.vgs_v"), o.vgs(), "V", &from, &ins);
    t.add(&format!("{name}.gm_id_per_v"), o.row.gm_id_per_v, "1/V", &from, &ins);
    t.add(
        &format!("{name}.gm_us"),
        o.gm_us(),
        "uS",
        "gm = gm/ID * I",
        &[("gm/ID", o.row.gm_id_per_v, "1/V"), ("I", o.id_ua, "uA")],
    );
    t.add(&format!("{name}.gm_gds"), o.row.gm_gds, "", &from, &ins);
}

//---- mismatch ----------------------------------------------------------------

/// sigma(I)/I of one device from the Pelgrom coefficients, W and L terms included.
pub fn sigma_i(c: &crate::char::pelgrom::Coefficients, w_um: f64, l_um: f64, gm_id: f64) -> f64 {
    c.sigma_i_over_i(w_um, l_um, gm_id).0
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fingers_round() {
        assert_eq!(fingers(7.4, 5.0), 1.0);
        assert_eq!(fingers(7.6, 5.0), 2.0);
        assert_eq!(fingers(0.1, 5.0), 1.0);
    }

    #[test]
    fn margin_is_a_fifth() {
        assert!((with_margin(3.0) - 2.5).abs() < 1e-12);
    }
}
