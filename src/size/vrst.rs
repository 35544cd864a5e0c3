//------------------------------------------------------------------------------
// vrst.rs  V_rst buffer: sizes, reset residue, devices
//------------------------------------------------------------------------------

use super::biasgen::Units;
use super::cells::{Device, SwitchStyle};
use super::headroom::{self, Headroom};
use super::integrator::Drawn;
use super::lookup::{self, MARGIN, Mos, Op, vdsat};
use super::switches::{self, SWITCH_L_UM};
use super::tables::{CornerTables, Finger, JUDGED_CORNERS, Kind, SizingTables};
use super::trace::{Printed, Tracer};
use crate::char::gmid::{L_UM, Table, VGS_POINTS, VGS_STEP_MV};
use crate::num::{fmt_num, fmt_sig};
use crate::spec::Spec;
use std::collections::HashMap;
use std::rc::Rc;

//---- limits ------------------------------------------------------------------

/// Residue on Cint after T_reset, as ln(step / residue)
pub const RESIDUE_LN: f64 = 7.6;

/// Sink fingers searched, one biasgen unit each
const MOST_UNITS: u32 = 40;

/// SR fingers searched past the switch rule's least, each side of the gate
const MORE_SR_FINGERS: u32 = 2;

/// Shunt fingers searched at each L
const MOST_SHUNT_FINGERS: u32 = 4;

/// VRI decoupling fingers searched, in this order
const DECAP_FINGERS: [f64; 6] = [0.0, 8.0, 16.0, 24.0, 32.0, 64.0];

/// Decoupling L: the tables' longest
const DECAP_L_UM: f64 = 10.0;

/// Fixed steps of the integration over T_reset
const STEPS: usize = 1000;

const VGS_STEP: f64 = VGS_STEP_MV as f64 / 1000.0;

//---- results -----------------------------------------------------------------

/// The buffer and SR at one table corner.
#[derive(Debug, Clone)]
pub struct VrstCorner {
    pub corner: String,
    /// buffer output at DC
    pub v_rst: f64,
    /// replica diode node, level shift output, FVF internal node
    pub v_rr: f64,
    pub v_ri: f64,
    pub v_rx: f64,
    /// sink and replica currents
    pub i_ua: f64,
    pub i_rep_ua: f64,
    pub r_out: f64,
    /// Ron(SR) by the switch table's rule, and at VDS = 0
    pub ron_sr: f64,
    pub ron_sr0: f64,
    pub c_int: f64,
    pub c_line: f64,
    /// the buffer's own capacitance on VRST
    pub c_out: f64,
    /// (R_out + Ron(SR)) (C_INT + C_line)
    pub tau_ns: f64,
    /// INT above V_rst when SR closes: the sink takes the charge
    pub residue_up: f64,
    /// INT below V_rst: the shunt gives the charge
    pub residue_down: f64,
    pub gain_up: f64,
    pub gain_down: f64,
}

/// The V_rst buffer: level shift, PMOS FVF, VRI's decoupling and SR.
#[derive(Debug, Clone)]
pub struct Buffer {
    pub shift: Drawn,
    pub follower: Drawn,
    pub shunt: Drawn,
    pub sink: Drawn,
    pub decap: Drawn,
    pub sink_fingers: f64,
    /// nominal sink current, whole biasgen units
    pub i_ua: f64,
    pub sr_fingers: f64,
    pub sr_style: SwitchStyle,
    /// SR's least fingers by the switch table's rule
    pub sr_least: f64,
    /// INT's distance from V_rst when SR closes
    pub span_v: f64,
    pub corners: Vec<VrstCorner>,
    /// MLS, MVF, MVS and MVK read from the tables at the sizing corner
    pub biases: Vec<(&'static str, String, Op)>,
    pub bias_corner: String,
}

impl Buffer {
    pub fn at(&self, corner: &str) -> &VrstCorner {
        self.corners.iter().find(|c| c.corner == corner).expect("every table corner is evaluated")
    }
}

//---- device curves -----------------------------------------------------------

/// ln(ID/W) of one device against VGS at VSB = 0 and its L, a curve per VDS.
struct Curves {
    vds: Vec<f64>,
    ln_j: Vec<Vec<f64>>,
    ut: f64,
}

/// One curve of a table at an L and VDS. A curve on the grid is read as it is.
fn ln_curve(tb: &Table, l_um: f64, vds: f64) -> Result<Vec<f64>, String> {
    let key = ((l_um * 1000.0).round() as i64, (vds * 1000.0).round() as i64, 0);
    match tb.curves.get(&key) {
        Some(c) => Ok(c.rows.iter().map(|r| r.id_per_w_a_per_m.ln()).collect()),
        None => {
            let at = |k: usize| tb.at_vgs(l_um, vds, 0.0, k as f64 * VGS_STEP).map(|r| r.id_per_w_a_per_m.ln());
            (0..VGS_POINTS).map(at).collect()
        }
    }
}

impl Curves {
    fn new(ct: &CornerTables, kind: Kind, finger: Finger, l_um: f64) -> Result<Curves, String> {
        let tb = ct.table(kind, finger);
        if tb.vdss.len() > 1 {
            let ln_j = tb.vdss.iter().map(|&vds| ln_curve(tb, l_um, vds)).collect::<Result<_, String>>()?;
            return Ok(Curves { vds: tb.vdss.clone(), ln_j, ut: ct.ut() });
        }

        // A table of one VDS borrows the narrow table's VDS dependence, as a
        // ratio to the narrow current at its own VDS.
        let narrow = ct.table(kind, Finger::Narrow);
        let own = ln_curve(tb, l_um, tb.vdss[0])?;
        let base = ln_curve(narrow, l_um, tb.vdss[0])?;
        let mut ln_j = Vec::new();
        for &vds in &narrow.vdss {
            let other = ln_curve(narrow, l_um, vds)?;
            ln_j.push(own.iter().zip(&base).zip(&other).map(|((o, b), x)| o + x - b).collect());
        }
        Ok(Curves { vds: narrow.vdss.clone(), ln_j, ut: ct.ut() })
    }

    /// ln(ID/W) on curve c, linear between points and past the ends
    fn ln_on(&self, c: usize, vgs: f64) -> f64 {
        let y = &self.ln_j[c];
        let x = vgs / VGS_STEP;
        let k = (x.floor().max(0.0) as usize).min(y.len() - 2);
        y[k] + (x - k as f64) * (y[k + 1] - y[k])
    }

    /// ID/W in A/m. Below the least VDS the current follows the weak-inversion
    /// triode law, and a negative VDS swaps source and drain.
    fn j(&self, vgs: f64, vds: f64) -> f64 {
        if vds < 0.0 {
            return -self.j(vgs - vds, -vds);
        }
        let first = self.vds[0];
        if vds < first {
            let shape = |v: f64| 1.0 - (-v / self.ut).exp();
            return self.ln_on(0, vgs).exp() * shape(vds) / shape(first);
        }
        let c = self.vds.iter().rposition(|&v| v <= vds).unwrap_or(0).min(self.vds.len() - 2);
        let t = (vds - self.vds[c]) / (self.vds[c + 1] - self.vds[c]);
        let (a, b) = (self.ln_on(c, vgs), self.ln_on(c + 1, vgs));
        (a + t * (b - a)).exp()
    }
}

fn finger_index(f: Finger) -> u8 {
    match f {
        Finger::Wide => 0,
        Finger::Narrow => 1,
        Finger::Minimum => 2,
    }
}

/// Curves and overlaps by corner, kind, finger and L, read once a sizing.
#[derive(Default)]
struct Library {
    curves: HashMap<(String, bool, u8, i64), Rc<Curves>>,
    overlaps: HashMap<(String, bool, u8), f64>,
    /// VBF and the replica's VRI and VRR by corner
    replicas: HashMap<String, (f64, f64, (f64, f64))>,
}

impl Library {
    fn curves(&mut self, ct: &CornerTables, kind: Kind, x: &Drawn) -> Result<Rc<Curves>, String> {
        let key = (ct.corner.clone(), kind == Kind::N, finger_index(x.finger), (x.l_um * 1000.0).round() as i64);
        if let Some(c) = self.curves.get(&key) {
            return Ok(c.clone());
        }
        let c = Rc::new(Curves::new(ct, kind, x.finger, x.l_um)?);
        self.curves.insert(key, c.clone());
        Ok(c)
    }

    /// A device's gate overlap per side in F
    fn overlap(&mut self, ct: &CornerTables, kind: Kind, x: &Drawn) -> Result<f64, String> {
        let key = (ct.corner.clone(), kind == Kind::N, finger_index(x.finger));
        let per_w = match self.overlaps.get(&key) {
            Some(o) => *o,
            None => {
                let tb = ct.table(kind, x.finger);
                let points = tb.ls.iter().map(|&l| Ok((l, tb.at_vgs(l, tb.vdss[0], 0.0, 0.0)?.cgg_per_w_f_per_m)));
                let o = intercept(&points.collect::<Result<Vec<_>, String>>()?) / 2.0;
                self.overlaps.insert(key, o);
                o
            }
        };
        Ok(per_w * x.w() * 1e-6)
    }
}

/// The intercept of the least-squares line through the points. The gate
/// capacitance with the channel off, against L, meets the axis at the two
/// overlaps: the tables hold cgg and cdd with the overlaps inside.
fn intercept(points: &[(f64, f64)]) -> f64 {
    let n = points.len() as f64;
    let (sx, sy) = (points.iter().map(|p| p.0).sum::<f64>(), points.iter().map(|p| p.1).sum::<f64>());
    let sxx = points.iter().map(|p| p.0 * p.0).sum::<f64>();
    let sxy = points.iter().map(|p| p.0 * p.1).sum::<f64>();
    let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    (sy - slope * sx) / n
}

/// cgg per width against VGS at 5 mV steps, at VSB = 0 and VDS (linear between
/// the table's VDS points, held past the ends).
fn gate_curve(ct: &CornerTables, kind: Kind, x: &Drawn, vds: f64) -> Result<Vec<f64>, String> {
    let tb = ct.table(kind, x.finger);
    let vds = lookup::clamp(&tb.vdss, vds);
    let at = |c: usize| -> Result<Vec<f64>, String> {
        let row = |k: usize| tb.at_vgs(x.l_um, tb.vdss[c], 0.0, k as f64 * VGS_STEP).map(|r| r.cgg_per_w_f_per_m);
        (0..VGS_POINTS).map(row).collect()
    };
    if tb.vdss.len() == 1 {
        return at(0);
    }
    let c = tb.vdss.iter().rposition(|&v| v <= vds).unwrap_or(0).min(tb.vdss.len() - 2);
    let (a, b) = (at(c)?, at(c + 1)?);
    let t = (vds - tb.vdss[c]) / (tb.vdss[c + 1] - tb.vdss[c]);
    Ok(a.iter().zip(&b).map(|(a, b)| a + t * (b - a)).collect())
}

//---- switch channel ----------------------------------------------------------

fn softplus(y: f64) -> f64 {
    if y > 40.0 { y } else { y.exp().ln_1p() }
}

/// F(x) = ln^2(1 + e^(x/2)), one channel end's charge interpolation
fn ekv(x: f64) -> f64 {
    softplus(x / 2.0).powi(2)
}

fn ekv_slope(x: f64) -> f64 {
    softplus(x / 2.0) / (1.0 + (-x / 2.0).exp())
}

/// One finger of one side of SR as a symmetric channel,
/// I = Is (F((vp - vs) / UT) - F((vp - vd) / UT)), voltages from the bulk and
/// mirrored for the PMOS. The table gives ID at VDS = 0.1 V only, where ID / VDS
/// overstates Ron at VDS = 0 several times in weak inversion, and the short
/// channel's DIBL inflates gds there. The channel is therefore fitted to ID and
/// gm/ID, with the slope factor of the table's body effect.
#[derive(Debug, Clone, Copy)]
struct Channel {
    is: f64,
    vp: f64,
    ut: f64,
}

impl Channel {
    /// Gate at the rail, source `vs` from the bulk (at the table's nearest VSB)
    fn fit(ct: &CornerTables, kind: Kind, vdd: f64, vs: f64) -> Result<Channel, String> {
        let tb = ct.table(kind, Finger::Narrow);
        let vsb = lookup::clamp(&tb.vsbs, vs);
        let vds = tb.vdss[0];
        let vgs = vdd - vsb;
        let at = |vsb: f64| lookup::at_vgs(ct, kind, Finger::Narrow, SWITCH_L_UM, vds, vsb, vgs);
        let row = at(vsb)?;
        let id = row.id_per_w_a_per_m * tb.w_um * 1e-6;

        // slope factor from the body effect between the VSB points around vsb
        let k = tb.vsbs.iter().rposition(|&v| v <= vsb).unwrap_or(0).min(tb.vsbs.len().saturating_sub(2));
        let b1 = *tb.vsbs.get(k + 1).ok_or_else(|| format!("SR at {}: the table has one VSB", ct.corner))?;
        let b0 = tb.vsbs[k];
        let slope = (at(b1)?.id_per_w_a_per_m.ln() - at(b0)?.id_per_w_a_per_m.ln()) / (b1 - b0);
        let n = 1.0 - slope / row.gm_id_per_v;
        fit_channel(id, row.gm_id_per_v, n, vds, vsb, ct.ut()).map_err(|e| format!("SR at {}: {e}", ct.corner))
    }

    /// Current from channel end a to end b
    fn current(&self, a: f64, b: f64) -> f64 {
        self.is * (ekv((self.vp - b) / self.ut) - ekv((self.vp - a) / self.ut))
    }

    fn conductance(&self, v: f64) -> f64 {
        self.is * ekv_slope((self.vp - v) / self.ut) / self.ut
    }
}

/// The channel whose current at `vds` above source `vs` is `id` with gm/ID =
/// `gm_id` and slope factor `n`. A gm/ID past the weak-inversion bound or no
/// body effect has no channel.
fn fit_channel(id: f64, gm_id: f64, n: f64, vds: f64, vs: f64, ut: f64) -> Result<Channel, String> {
    let want = gm_id * ut * n;
    if !(id > 0.0 && n > 1.0 && want > 0.0 && want <= 1.0) {
        return Err(format!("no channel carries {id} A at gm/ID = {gm_id} /V with a slope factor of {n}"));
    }
    let d = vds / ut;
    let ratio = |q: f64| (ekv_slope(q) - ekv_slope(q - d)) / (ekv(q) - ekv(q - d));
    let q = zero(-40.0, 400.0, |q| want - ratio(q));
    Ok(Channel { is: id / (ekv(q) - ekv(q - d)), vp: vs + q * ut, ut })
}

//---- corner model ------------------------------------------------------------

/// Node order
const INT: usize = 0;
const VRST: usize = 1;
const VRX: usize = 2;
const VRI: usize = 3;
const VRR: usize = 4;
const NODES: usize = 5;

type Volts = [f64; NODES];
type Matrix = [[f64; NODES]; NODES];

/// Bisection of an increasing function for its zero in [lo, hi]
fn zero(mut lo: f64, mut hi: f64, f: impl Fn(f64) -> f64) -> f64 {
    for _ in 0..44 {
        let mid = 0.5 * (lo + hi);
        if f(mid) < 0.0 { lo = mid } else { hi = mid }
    }
    0.5 * (lo + hi)
}

/// The solution of m x = b by Gaussian elimination with partial pivoting
fn solve(mut m: Matrix, mut b: Volts) -> Volts {
    for col in 0..NODES {
        let p = (col..NODES).max_by(|&i, &j| m[i][col].abs().total_cmp(&m[j][col].abs())).unwrap_or(col);
        m.swap(col, p);
        b.swap(col, p);
        for r in col + 1..NODES {
            let f = m[r][col] / m[col][col];
            for k in col..NODES {
                m[r][k] -= f * m[col][k];
            }
            b[r] -= f * b[col];
        }
    }
    let mut x = [0.0; NODES];
    for r in (0..NODES).rev() {
        let tail: f64 = (r + 1..NODES).map(|k| m[r][k] * x[k]).sum();
        x[r] = (b[r] - tail) / m[r][r];
    }
    x
}

/// Capacitances between nodes, ground left out
struct Caps {
    m: Matrix,
}

impl Caps {
    fn add(&mut self, a: usize, b: Option<usize>, c: f64) {
        self.m[a][a] += c;
        if let Some(b) = b {
            self.m[b][b] += c;
            self.m[a][b] -= c;
            self.m[b][a] -= c;
        }
    }
}

/// A drawn device in the model: its curves and width.
#[derive(Clone)]
struct Part {
    curves: Rc<Curves>,
    w_um: f64,
}

impl Part {
    fn current(&self, vgs: f64, vds: f64) -> f64 {
        self.curves.j(vgs, vds) * self.w_um * 1e-6
    }
}

/// The drawn sizes one model is built from.
#[derive(Debug, Clone, Copy)]
struct Design {
    diode: Drawn,
    shift: Drawn,
    replica_sink: Drawn,
    follower: Drawn,
    shunt: Drawn,
    sink: Drawn,
    decap: Drawn,
    sr: f64,
    sr_style: SwitchStyle,
}

/// The buffer and its replica. VBF is held: it carries the gates of every FVF
/// sink of the column.
struct Model {
    vdd: f64,
    /// the buffer sink's gate and the replica sink's gate, each from its diode
    v_bf: f64,
    v_rep: f64,
    /// VRI and VRR at DC
    replica: (f64, f64),
    follower: Part,
    shunt: Part,
    sink: Part,
    diode: Part,
    shift: Part,
    replica_sink: Part,
}

impl Model {
    /// Current into each node, with SR's current from INT to VRST
    fn currents(&self, v: &Volts, sr: f64) -> Volts {
        let vdd = self.vdd;
        let f = self.follower.current(v[VRST] - v[VRI], v[VRST] - v[VRX]);
        let s = self.shunt.current(vdd - v[VRX], vdd - v[VRST]);
        let k = self.sink.current(self.v_bf, v[VRX]);
        let rv = self.diode.current(vdd - v[VRR], vdd - v[VRR]);
        let ls = self.shift.current(v[VRR] - v[VRI], v[VRR] - v[VRI]);
        let nr = self.replica_sink.current(self.v_rep, v[VRI]);
        [-sr, sr + s - f, f - k, ls - nr, rv - ls]
    }

    /// The DC point with `inject` A into VRST, the replica at its own DC point
    fn dc(&self, inject: f64) -> Volts {
        let vdd = self.vdd;
        let (v_ri, v_rr) = self.replica;
        let rst_at = |v_rx: f64| {
            let i = self.sink.current(self.v_bf, v_rx);
            zero(v_ri.min(v_rx) - 0.3, vdd + 0.3, |v_r| self.follower.current(v_r - v_ri, v_r - v_rx) - i)
        };
        let v_rx = zero(0.0, vdd, |v_rx| {
            let v_r = rst_at(v_rx);
            self.sink.current(self.v_bf, v_rx) - self.shunt.current(vdd - v_rx, vdd - v_r) - inject
        });
        let v_r = rst_at(v_rx);
        [v_r, v_r, v_rx, v_ri, v_rr]
    }

    /// VRI and VRR at DC: the replica sink's current through MLS and MRV
    fn replica(&self) -> (f64, f64) {
        let vdd = self.vdd;
        let rr_at = |v_ri: f64| {
            let i = self.replica_sink.current(self.v_rep, v_ri);
            zero(v_ri, vdd + 0.3, |v_rr| self.shift.current(v_rr - v_ri, v_rr - v_ri) - i)
        };
        let v_ri = zero(0.0, vdd, |v_ri| {
            let v_rr = rr_at(v_ri);
            self.replica_sink.current(self.v_rep, v_ri) - self.diode.current(vdd - v_rr, vdd - v_rr)
        });
        (v_ri, rr_at(v_ri))
    }
}

/// The VBF diode's VGS, as the sampler's sink current reads it
fn v_bf(ct: &CornerTables, unit: &Drawn, i_u: f64) -> Result<f64, String> {
    let mut vds = 0.3;
    for _ in 0..4 {
        vds = lookup::op(ct, Kind::N, unit.finger, unit.l_um, vds, 0.0, i_u, unit.w())?.vgs();
    }
    Ok(vds)
}

/// The model and its DC point.
fn point(ct: &CornerTables, lib: &mut Library, spec: &Spec, d: &Design, i_u: f64) -> Result<(Model, Volts), String> {
    let known = lib.replicas.get(&ct.corner).copied();
    let mut part =
        |kind: Kind, x: &Drawn| -> Result<Part, String> { Ok(Part { curves: lib.curves(ct, kind, x)?, w_um: x.w() }) };
    let mut model = Model {
        vdd: spec.supply.vdd_v,
        v_bf: 0.0,
        v_rep: 0.0,
        replica: (0.0, 0.0),
        follower: part(Kind::P, &d.follower)?,
        shunt: part(Kind::P, &d.shunt)?,
        sink: part(Kind::N, &d.sink)?,
        diode: part(Kind::P, &d.diode)?,
        shift: part(Kind::P, &d.shift)?,
        replica_sink: part(Kind::N, &d.replica_sink)?,
    };

    // one replica for every candidate buffer
    (model.v_bf, model.v_rep, model.replica) = match known {
        Some(r) => r,
        None => {
            model.v_bf = v_bf(ct, &Drawn { ng: 1.0, ..d.sink }, i_u)?;
            model.v_rep = v_bf(ct, &Drawn { ng: 1.0, ..d.replica_sink }, i_u)?;
            let r = (model.v_bf, model.v_rep, model.replica());
            lib.replicas.insert(ct.corner.clone(), r);
            r
        }
    };
    let dc = model.dc(0.0);
    Ok((model, dc))
}

/// One corner's model at its DC point without SR and VRI's decoupling, which
/// leave the DC point where it is.
#[derive(Clone)]
struct Base {
    model: Rc<Model>,
    dc: Volts,
    caps: Matrix,
    /// MVF's gate capacitance to its source and well against VSG, 5 mV apart,
    /// and at DC, where the matrix holds it
    gate: Rc<Vec<f64>>,
    gate_dc: f64,
    c_out: f64,
    r_out: f64,
    i_sink: f64,
    i_rep: f64,
}

fn base(ct: &CornerTables, lib: &mut Library, spec: &Spec, d: &Design, i_u: f64, c_int: f64) -> Result<Base, String> {
    let vdd = spec.supply.vdd_v;
    let (model, dc) = point(ct, lib, spec, d, i_u)?;

    // output resistance from two injected currents
    let di = 1e-9;
    let r_out = (model.dc(di)[VRST] - model.dc(-di)[VRST]) / (2.0 * di);

    // capacitances at DC, each gate's overlaps on the nodes they join
    let row = |kind: Kind, x: &Drawn, vgs: f64, vds: f64| {
        lookup::at_vgs(ct, kind, x.finger, x.l_um, vds, 0.0, vgs.clamp(0.0, 1.2))
    };
    let (v_r, v_x, v_ri, v_rr, v_bf) = (dc[VRST], dc[VRX], dc[VRI], dc[VRR], model.v_bf);
    let f = row(Kind::P, &d.follower, v_r - v_ri, v_r - v_x)?;
    let s = row(Kind::P, &d.shunt, vdd - v_x, vdd - v_r)?;
    let k = row(Kind::N, &d.sink, v_bf, v_x)?;
    let ls = row(Kind::P, &d.shift, v_rr - v_ri, v_rr - v_ri)?;
    let rv = row(Kind::P, &d.diode, vdd - v_rr, vdd - v_rr)?;
    let nr = row(Kind::N, &d.replica_sink, model.v_rep, v_ri)?;
    let ol_f = lib.overlap(ct, Kind::P, &d.follower)?;
    let ol_s = lib.overlap(ct, Kind::P, &d.shunt)?;
    let ol_ls = lib.overlap(ct, Kind::P, &d.shift)?;
    let ol_rv = lib.overlap(ct, Kind::P, &d.diode)?;
    let cap = |per_w: f64, x: &Drawn| per_w * x.w() * 1e-6;
    let c_line = spec.bias.vrst_line_ff * 1e-15;
    let gate_dc = cap(f.cgg_per_w_f_per_m, &d.follower) - ol_f;
    let mut c = Caps { m: [[0.0; NODES]; NODES] };
    c.add(INT, None, c_int);
    c.add(VRST, None, c_line + cap(s.cdd_per_w_f_per_m, &d.shunt) - ol_s);
    c.add(VRX, Some(VRST), ol_s);
    c.add(VRX, None, cap(s.cgg_per_w_f_per_m, &d.shunt) - ol_s);
    c.add(VRST, Some(VRI), gate_dc);
    c.add(VRX, Some(VRI), ol_f);
    c.add(VRX, Some(VRST), cap(f.cdd_per_w_f_per_m, &d.follower) - ol_f);
    c.add(VRX, None, cap(k.cdd_per_w_f_per_m, &d.sink));
    c.add(VRI, Some(VRR), cap(ls.cgg_per_w_f_per_m + ls.cdd_per_w_f_per_m, &d.shift) - 2.0 * ol_ls);
    c.add(VRI, None, cap(nr.cdd_per_w_f_per_m, &d.replica_sink));
    c.add(VRR, None, cap(rv.cgg_per_w_f_per_m + rv.cdd_per_w_f_per_m, &d.diode) - 2.0 * ol_rv);
    let gate = gate_curve(ct, Kind::P, &d.follower, v_r - v_x)?.iter().map(|g| cap(*g, &d.follower) - ol_f).collect();
    Ok(Base {
        c_out: c.m[VRST][VRST] - c_line,
        caps: c.m,
        gate: Rc::new(gate),
        gate_dc,
        r_out,
        i_sink: model.sink.current(v_bf, v_x),
        i_rep: model.replica_sink.current(model.v_rep, v_ri),
        model: Rc::new(model),
        dc,
    })
}

/// A base with SR fitted at V_rst and VRI's decoupling, ready to integrate.
struct Evaluated {
    base: Base,
    sr: f64,
    n: Channel,
    /// none where SR is an NMOS alone
    p: Option<Channel>,
    caps: Matrix,
}

/// INT's error at T_reset over the step, its greatest size from
/// T_reset / (1 + MARGIN) on, and whether it kept one sign there.
#[derive(Debug, Clone, Copy)]
struct Residue {
    at_end: f64,
    greatest: f64,
    settled: bool,
}

fn evaluated(ct: &CornerTables, spec: &Spec, b: &Base, d: &Design) -> Result<Evaluated, String> {
    let vdd = spec.supply.vdd_v;
    let v_rst = b.dc[VRST];
    let mut c = Caps { m: b.caps };
    if d.decap.ng > 0.0 {
        let row = lookup::at_vgs(ct, Kind::P, d.decap.finger, d.decap.l_um, 0.0, 0.0, vdd - b.dc[VRI])?;
        c.add(VRI, None, row.cgg_per_w_f_per_m * d.decap.w() * 1e-6);
    }
    Ok(Evaluated {
        base: b.clone(),
        sr: d.sr,
        n: Channel::fit(ct, Kind::N, vdd, v_rst)?,
        p: match d.sr_style {
            SwitchStyle::Gate => Some(Channel::fit(ct, Kind::P, vdd, vdd - v_rst)?),
            SwitchStyle::NmosOnly => None,
        },
        caps: c.m,
    })
}

impl Evaluated {
    /// SR's current from INT to VRST
    fn sr_current(&self, v_int: f64, v_rst: f64) -> f64 {
        let vdd = self.base.model.vdd;
        let p = self.p.map(|p| p.current(vdd - v_rst, vdd - v_int)).unwrap_or(0.0);
        self.sr * (self.n.current(v_int, v_rst) + p)
    }

    /// SR's Ron at VDS = 0
    fn ron0(&self, v: f64) -> f64 {
        let p = self.p.map(|p| p.conductance(self.base.model.vdd - v)).unwrap_or(0.0);
        1.0 / (self.sr * (self.n.conductance(v) + p))
    }

    /// INT started `step` V from V_rst with SR closed, integrated over `t` s by
    /// fourth-order Runge-Kutta in a fixed count of steps.
    fn residue(&self, step: f64, t: f64) -> Residue {
        let h = t / STEPS as f64;
        let gate = &self.base.gate;
        let slope = |v: &Volts| {
            let i = self.base.model.currents(v, self.sr_current(v[INT], v[VRST]));
            // MVF's gate charge follows its VSG
            let x = (v[VRST] - v[VRI]) / VGS_STEP;
            let k = (x.floor().max(0.0) as usize).min(gate.len() - 2);
            let g = gate[k] + (x - k as f64).clamp(0.0, 1.0) * (gate[k + 1] - gate[k]);
            let mut c = Caps { m: self.caps };
            c.add(VRST, Some(VRI), g - self.base.gate_dc);
            solve(c.m, i)
        };
        let along = |v: &Volts, k: &Volts, s: f64| {
            let mut o = *v;
            for n in 0..NODES {
                o[n] += s * k[n];
            }
            o
        };
        let judged_from = (STEPS as f64 / (1.0 + MARGIN)).floor() as usize;
        let dc = self.base.dc;
        let mut v = dc;
        v[INT] += step;
        let mut out = Residue { at_end: 0.0, greatest: 0.0, settled: true };
        let mut first = 0.0;
        for i in 1..=STEPS {
            let k1 = slope(&v);
            let k2 = slope(&along(&v, &k1, h / 2.0));
            let k3 = slope(&along(&v, &k2, h / 2.0));
            let k4 = slope(&along(&v, &k3, h));
            for n in 0..NODES {
                v[n] += h / 6.0 * (k1[n] + 2.0 * k2[n] + 2.0 * k3[n] + k4[n]);
            }
            let r = (v[INT] - dc[INT]) / step;
            if i == judged_from {
                first = r;
            }
            if i >= judged_from {
                out.greatest = out.greatest.max(r.abs());
                out.settled &= r * first >= 0.0;
            }
            out.at_end = r;
        }
        if !out.at_end.is_finite() {
            out.greatest = f64::NAN;
        }
        out
    }
}

//---- sizing ------------------------------------------------------------------

/// A judged residue meets the limit, and one that is not a number never does.
fn meets(figure: f64) -> bool {
    figure <= (-RESIDUE_LN).exp()
}

/// The greater judged residue with its corner. A figure that is not a number
/// wins, so that it is never passed over.
fn worse(a: (f64, String), b: (f64, &str)) -> (f64, String) {
    if a.0.is_nan() || a.0 >= b.0 { a } else { (b.0, b.1.to_string()) }
}

/// Fixed inputs of the search and its caches.
struct Search<'a> {
    spec: &'a Spec,
    tables: &'a SizingTables,
    head: &'a Headroom,
    c_int_at: &'a dyn Fn(&str) -> f64,
    i_u: f64,
    span: f64,
    t_reset: f64,
    unit: Drawn,
    replica_unit: Drawn,
    library: Library,
    bases: HashMap<(String, [i64; 5]), Base>,
    /// the corner that failed last, judged first
    failed: Option<String>,
    sr_style: SwitchStyle,
}

impl Search<'_> {
    fn design(&self, n: f64, shunt: Drawn, follower: Drawn, decap: f64, sr: f64) -> Design {
        Design {
            diode: self.head.diode,
            shift: self.head.shift,
            replica_sink: Drawn { ng: self.head.n_rep, ..self.replica_unit },
            follower,
            shunt,
            sink: Drawn { ng: n, ..self.unit },
            decap: Drawn { finger: Finger::Narrow, finger_um: self.unit.finger_um, ng: decap, l_um: DECAP_L_UM },
            sr,
            sr_style: self.sr_style,
        }
    }

    fn evaluate(&mut self, ct: &CornerTables, d: &Design) -> Result<Evaluated, String> {
        let milli = |x: f64| (x * 1000.0).round() as i64;
        let shunt = i64::from(finger_index(d.shunt.finger));
        let shape = [milli(d.sink.ng), shunt, milli(d.shunt.l_um), milli(d.shunt.ng), milli(d.follower.ng)];
        let key = (ct.corner.clone(), shape);
        let b = match self.bases.get(&key) {
            Some(b) => b.clone(),
            None => {
                let b = base(ct, &mut self.library, self.spec, d, self.i_u, (self.c_int_at)(&ct.corner))?;
                self.bases.insert(key, b.clone());
                b
            }
        };
        evaluated(ct, self.spec, &b, d)
    }

    /// MVF: the level shift's fingers scaled by the currents at the sizing
    /// corner, so that both run at one density.
    fn follower(&mut self, n: f64, shunt: Drawn) -> Result<Drawn, String> {
        let ct = self.tables.sizing();
        let first = Drawn { ng: n * self.head.shift.ng / self.head.n_rep, ..self.head.shift };
        let trial = self.design(n, shunt, first, 0.0, 1.0);
        let (m, dc) = point(ct, &mut self.library, self.spec, &trial, self.i_u)?;
        let ratio = m.sink.current(m.v_bf, dc[VRX]) / m.replica_sink.current(m.v_rep, dc[VRI]);
        Ok(Drawn { ng: (self.head.shift.ng * ratio).round().max(1.0), ..self.head.shift })
    }

    /// MVF, MVK and the replica's sink saturated by kT/q, and the shunt by its
    /// Vdsat, at every table corner.
    fn saturated(&mut self, d: &Design) -> Result<bool, String> {
        let vdd = self.spec.supply.vdd_v;
        for ct in &self.tables.corners {
            let (m, dc) = point(ct, &mut self.library, self.spec, d, self.i_u)?;
            let (v_r, v_x, v_ri) = (dc[VRST], dc[VRX], dc[VRI]);
            let (i, i_rep) = (m.sink.current(m.v_bf, v_x) * 1e6, m.replica_sink.current(m.v_rep, v_ri) * 1e6);
            let at =
                |kind: Kind, x: &Drawn, vds: f64, i: f64| lookup::op(ct, kind, x.finger, x.l_um, vds, 0.0, i, x.w());
            let f = at(Kind::P, &d.follower, v_r - v_x, i)?;
            let k = at(Kind::N, &d.sink, v_x, i)?;
            let nr = at(Kind::N, &d.replica_sink, v_ri, i_rep)?;
            let s = at(Kind::P, &d.shunt, vdd - v_r, i)?;
            let ut = ct.ut();
            let short = v_r - v_x < vdsat(&f, ut) + ut || v_x < vdsat(&k, ut) + ut || v_ri < vdsat(&nr, ut) + ut;
            if short || vdd - v_r < vdsat(&s, ut) {
                return Ok(false);
            }
        }
        Ok(true)
    }

    /// The least-footprint shunt, minimum or narrow fingers at any L, whose DC
    /// point is saturated at every table corner, with its follower.
    fn shunt(&mut self, n: f64) -> Option<(Drawn, Drawn)> {
        let min_um = self.tables.sizing().table(Kind::P, Finger::Minimum).w_um;
        let mut options = Vec::new();
        for (finger, finger_um) in [(Finger::Minimum, min_um), (Finger::Narrow, self.unit.finger_um)] {
            for &l in &L_UM {
                for ng in 1..=MOST_SHUNT_FINGERS {
                    options.push(Drawn { finger, finger_um, ng: f64::from(ng), l_um: l });
                }
            }
        }
        options.sort_by(|a, b| a.footprint().total_cmp(&b.footprint()));
        for shunt in options {
            // a shunt whose look-up leaves the tables is not a candidate
            let Ok(follower) = self.follower(n, shunt) else { continue };
            if self.saturated(&self.design(n, shunt, follower, 0.0, 1.0)).unwrap_or(false) {
                return Some((shunt, follower));
            }
        }
        None
    }

    /// The greatest judged residue over the judged corners and both signs with
    /// its corner, counted as infinite where the residue still crosses zero when
    /// `settled` is asked. The first over the limit ends the count, and the
    /// corner that failed last is judged first.
    fn judge(&mut self, d: &Design, settled: bool) -> Result<(f64, String), String> {
        let mut worst = (0.0, String::new());
        let mut corners: Vec<&CornerTables> = self.tables.judged().collect();
        if let Some(f) = &self.failed {
            corners.sort_by_key(|c| c.corner != *f);
        }
        for ct in corners {
            let e = self.evaluate(ct, d)?;
            for step in [self.span, -self.span] {
                let r = e.residue(step, self.t_reset);
                let figure = if settled && !r.settled { f64::INFINITY } else { r.greatest };
                worst = worse(worst, (figure, &ct.corner));
                if !meets(figure) {
                    self.failed = Some(ct.corner.clone());
                    return Ok(worst);
                }
            }
        }
        Ok(worst)
    }
}

/// SR's least fingers by the switch table's rule at each corner's V_rst:
/// Ron(SR) ln(1000) C_INT <= T_reset / 1.2.
fn least_sr(
    spec: &Spec,
    tables: &SizingTables,
    head: &Headroom,
    c_int: f64,
    style: SwitchStyle,
) -> Result<f64, String> {
    let ron_max = spec.timing.t_reset_ns * 1e-9 / (1000f64.ln() * c_int);
    let vdd = spec.supply.vdd_v;
    switches::least_fingers(tables, ron_max, &|ct, ng| {
        let c = head.corners.iter().find(|c| c.corner == ct.corner);
        let c = c.ok_or_else(|| format!("no V_rst at {}", ct.corner))?;
        ron_sr(ct, vdd, c.v_rst, ng, style)
    })
}

/// Ron(SR) by the switch table's rule, as a gate or as an NMOS alone
fn ron_sr(ct: &CornerTables, vdd: f64, v: f64, ng: f64, style: SwitchStyle) -> Result<f64, String> {
    match style {
        SwitchStyle::Gate => switches::ron_tg(ct, vdd, v, ng),
        SwitchStyle::NmosOnly => switches::ron_n(ct, vdd, v, ng),
    }
}

/// The V_rst buffer: the least current in biasgen units, then the least
/// decoupling of VRI, then the fewest SR fingers whose residue stays under
/// e^-7.6 of the step from T_reset / 1.2 on, and keeps one sign there, at every
/// judged corner for both signs. A residue still crossing zero has not settled,
/// and its value at T_reset hangs on the edge of the reset pulse. SR starts
/// from the switch table's rule, which keeps SR alone fast enough, and gains a
/// finger only where it saves current: each one adds charge injection and the
/// peak current that the sink must slew and that kicks VRI.
#[allow(clippy::too_many_arguments)]
pub fn size(
    spec: &Spec,
    tables: &SizingTables,
    units: &Units,
    head: &Headroom,
    sink_unit: &Drawn,
    replica_unit: &Drawn,
    c_int_at: &dyn Fn(&str) -> f64,
    sr_style: SwitchStyle,
    sr_floor: f64,
) -> Result<Buffer, String> {
    let sr_least = least_sr(spec, tables, head, c_int_at(&tables.sizing), sr_style)?.max(sr_floor);
    let mut s = Search {
        spec,
        tables,
        head,
        c_int_at,
        i_u: units.i_ua,
        span: headroom::hold_span(head),
        t_reset: spec.timing.t_reset_ns * 1e-9,
        unit: Drawn { ng: 1.0, ..*sink_unit },
        replica_unit: Drawn { ng: 1.0, ..*replica_unit },
        library: Library::default(),
        bases: HashMap::new(),
        failed: None,
        sr_style,
    };
    let most_decap = DECAP_FINGERS[DECAP_FINGERS.len() - 1];
    let fingers = || (sr_least as u32)..=(sr_least as u32 + MORE_SR_FINGERS);
    let mut closest: Option<(f64, String)> = None;
    for n in 1..=MOST_UNITS {
        let n = f64::from(n);
        let Some((shunt, follower)) = s.shunt(n) else { continue };

        // the most decoupling and the least SR first, settled or not
        let first = s.judge(&s.design(n, shunt, follower, most_decap, sr_least), false)?;
        if closest.as_ref().map(|c| first.0 < c.0).unwrap_or(true) {
            closest = Some(first.clone());
        }
        if !meets(first.0) {
            continue;
        }
        for decap in DECAP_FINGERS {
            for sr in fingers() {
                let d = s.design(n, shunt, follower, decap, f64::from(sr));
                if meets(s.judge(&d, true)?.0) {
                    return buffer(&mut s, &d, n, sr_least);
                }
            }
        }
    }
    let (residue, corner) = closest.unwrap_or((f64::NAN, "every judged corner".to_string()));
    Err(format!(
        "reset residue: no V_rst buffer of up to {MOST_UNITS} units of {} uA with {} fingers of VRI decoupling and \
         {} SR fingers keeps Cint under e^-{RESIDUE_LN} of the step, settled, from T_reset / 1.2 on at \
         every judged corner; the nearest is e^-{} at {corner} (timing.t_reset_ns = {}, integrator.cint_pf = {}, \
         bias.vrst_line_ff = {})",
        fmt_sig(units.i_ua, 4),
        fmt_num(most_decap),
        fmt_num(sr_least + f64::from(MORE_SR_FINGERS)),
        fmt_sig(-residue.ln(), 4),
        fmt_num(spec.timing.t_reset_ns),
        fmt_num(spec.integrator.cint_pf),
        fmt_num(spec.bias.vrst_line_ff)
    ))
}

/// The chosen design at every table corner. The buffer's offset from the
/// replica must leave the headroom margin positive.
fn buffer(s: &mut Search, d: &Design, n: f64, sr_least: f64) -> Result<Buffer, String> {
    let vdd = s.spec.supply.vdd_v;
    let mut corners = Vec::new();
    let table_corners: Vec<&CornerTables> = s.tables.corners.iter().collect();
    for ct in table_corners {
        let e = s.evaluate(ct, d)?;
        let v_rst = e.base.dc[VRST];
        let offset = v_rst - e.base.dc[VRR];
        if let Some(h) = s.head.corners.iter().find(|h| h.corner == ct.corner) {
            if h.margin() < offset.abs() {
                return Err(format!(
                    "V_rst buffer at {}: its offset of {} mV from the replica is over the headroom margin of {} mV",
                    ct.corner,
                    fmt_sig(offset * 1e3, 4),
                    fmt_sig(h.margin() * 1e3, 4)
                ));
            }
        }
        let up = e.residue(s.span, s.t_reset).at_end;
        let down = e.residue(-s.span, s.t_reset).at_end;
        let ron_sr = ron_sr(ct, vdd, v_rst, d.sr, d.sr_style)?;
        let c_int = (s.c_int_at)(&ct.corner);
        let c_line = s.spec.bias.vrst_line_ff * 1e-15;
        corners.push(VrstCorner {
            corner: ct.corner.clone(),
            v_rst,
            v_rr: e.base.dc[VRR],
            v_ri: e.base.dc[VRI],
            v_rx: e.base.dc[VRX],
            i_ua: e.base.i_sink * 1e6,
            i_rep_ua: e.base.i_rep * 1e6,
            r_out: e.base.r_out,
            ron_sr,
            ron_sr0: e.ron0(v_rst),
            c_int,
            c_line,
            c_out: e.base.c_out,
            tau_ns: (e.base.r_out + ron_sr) * (c_int + c_line) * 1e9,
            residue_up: up,
            residue_down: down,
            gain_up: 1.0 / (1.0 - up),
            gain_down: 1.0 / (1.0 - down),
        });
    }

    // printed biases at the sizing corner
    let ct = s.tables.sizing();
    let c = corners.iter().find(|c| c.corner == ct.corner).ok_or("the sizing corner is not a table corner")?;
    let ops = [
        ("MLS", Kind::P, d.shift, c.v_rr - c.v_ri, c.i_rep_ua),
        ("MVF", Kind::P, d.follower, c.v_rst - c.v_rx, c.i_ua),
        ("MVS", Kind::P, d.shunt, vdd - c.v_rst, c.i_ua),
        ("MVK", Kind::N, d.sink, c.v_rx, c.i_ua),
    ];
    let mut biases = Vec::new();
    for (name, kind, x, vds, i) in ops {
        let o = lookup::op(ct, kind, x.finger, x.l_um, vds, 0.0, i, x.w())?;
        biases.push((name, format!("{} table", kind.model()), o));
    }
    Ok(Buffer {
        shift: d.shift,
        follower: d.follower,
        shunt: d.shunt,
        sink: d.sink,
        decap: d.decap,
        sink_fingers: n,
        i_ua: n * s.i_u,
        sr_fingers: d.sr,
        sr_style: d.sr_style,
        sr_least,
        span_v: s.span,
        corners,
        biases,
        bias_corner: ct.corner.clone(),
    })
}

//---- trace, table and drawing ------------------------------------------------

/// The buffer's figures per judged corner and the printed biases of its
/// devices at the sizing corner, which check-sizes holds against ngspice.
pub fn trace(t: &mut Tracer, b: &Buffer) {
    let how = "least units, then VRI decoupling, then SR fingers, whose residue settles under e^-7.6 by T_reset / 1.2";
    t.add("vrst.i_ua", b.i_ua, "uA", how, &[("units", b.sink_fingers, ""), ("decoupling fingers", b.decap.ng, "")]);
    t.add("vrst.sr_fingers", b.sr_fingers, "", how, &[("least by the switch rule", b.sr_least, "")]);
    t.add("vrst.span_v", b.span_v, "V", "INT's distance from V_rst when SR closes (headroom.hold_span_v)", &[]);
    let model = "transient of INT, SR, VRST, the FVF's internal node and the replica's nodes over T_reset";
    let rule = match b.sr_style {
        SwitchStyle::Gate => "switches::ron_tg at V_rst",
        SwitchStyle::NmosOnly => "switches::ron_n at V_rst",
    };
    for c in b.corners.iter().filter(|c| JUDGED_CORNERS.contains(&c.corner.as_str())) {
        let k = |q: &str| format!("vrst.{}.{q}", c.corner);
        t.add(&k("v_rst_v"), c.v_rst, "V", "the buffer's DC output", &[("VRR", c.v_rr, "V")]);
        t.add(&k("i_ua"), c.i_ua, "uA", "the sink's fingers at the VBF diode's VGS and V(VRX)", &[]);
        t.add(&k("r_out_ohm"), c.r_out, "ohm", "dV(VRST) / dI at DC, the replica held", &[]);
        t.add(&k("ron_sr_ohm"), c.ron_sr, "ohm", rule, &[("Ron at VDS = 0", c.ron_sr0, "ohm")]);
        let ins = [
            ("R_out", c.r_out, "ohm"),
            ("Ron", c.ron_sr, "ohm"),
            ("C_INT", c.c_int * 1e15, "fF"),
            ("C_line", c.c_line * 1e15, "fF"),
            ("C_out", c.c_out * 1e15, "fF"),
        ];
        t.add(&k("tau_ns"), c.tau_ns, "ns", "(R_out + Ron(SR)) (C_INT + C_line)", &ins);
        t.add(&k("residue_up"), c.residue_up, "", model, &[("step", b.span_v, "V")]);
        t.add(&k("residue_down"), c.residue_down, "", model, &[("step", -b.span_v, "V")]);
        t.add(&k("gain_factor_up"), c.gain_up, "", "1 / (1 - residue_up)", &[]);
        t.add(&k("gain_factor_down"), c.gain_down, "", "1 / (1 - residue_down)", &[]);
    }
    for (name, what, o) in &b.biases {
        lookup::bias(t, name, o, &b.bias_corner, what);
    }
}

/// Per corner the current, R_out, Ron(SR), C_INT, C_line, tau, the residues and
/// their gain factors.
pub fn table(b: &Buffer, spec: &Spec) -> Printed {
    let mut p = Printed::new(
        "V_rst buffer and reset residue per corner",
        &format!(
            "PMOS FVF of {} biasgen units ({} uA nominal) behind the level shift MLS, VRI decoupled by {} fingers, \
             SR of {} fingers {}; INT starts {} mV above (up) or below (down) V_rst, and the residue on Cint \
             after T_reset = {} ns comes from a transient of INT, SR, VRST, the FVF's internal node and the \
             replica's nodes; tau = (R_out + Ron(SR)) (C_INT + C_line) with C_line = bias.vrst_line_ff; the residue \
             must settle under e^-{} by T_reset / 1.2 at the judged corners",
            fmt_num(b.sink_fingers),
            fmt_sig(b.i_ua, 4),
            fmt_num(b.decap.ng),
            fmt_num(b.sr_fingers),
            match b.sr_style {
                SwitchStyle::Gate => "each side",
                SwitchStyle::NmosOnly => "of NMOS alone",
            },
            fmt_sig(b.span_v * 1e3, 4),
            fmt_num(spec.timing.t_reset_ns),
            fmt_num(RESIDUE_LN)
        ),
        &[
            "corner",
            "I uA",
            "V_rst",
            "R_out kohm",
            "Ron kohm",
            "C_INT fF",
            "C_line fF",
            "tau ns",
            "up",
            "down",
            "1/(1-r) up",
            "1/(1-r) down",
        ],
    );
    for c in &b.corners {
        let kohm = |r: f64| r / 1e3;
        let row = [c.i_ua, c.v_rst, kohm(c.r_out), kohm(c.ron_sr), c.c_int * 1e15, c.c_line * 1e15, c.tau_ns];
        let residues = [c.residue_up, c.residue_down, c.gain_up, c.gain_down];
        p.nums(&c.corner, &[&row[..], &residues[..]].concat());
    }
    p
}

/// MLS, MVF, MVS, MVK and VRI's decoupling capacitor CRI.
pub fn draw(t: &mut Tracer, d: &mut Vec<Device>, b: &Buffer) {
    let mos = |name: &'static str, kind: Kind, nets: [&'static str; 4], x: &Drawn, ng_from: &str, l_from: &str| Mos {
        name,
        kind,
        nets,
        finger_um: x.finger_um,
        ng: x.ng,
        l_um: x.l_um,
        ng_from: ng_from.to_string(),
        l_from: l_from.to_string(),
    };
    let follower = "the sampler follower's L (sampler.follower_l_um)";
    let shunt = "least-footprint shunt that keeps MVF and MVK saturated at every corner";
    let units = "least biasgen units whose reset residue settles under e^-7.6 by T_reset / 1.2";
    let decap = "least fingers that hold VRI against MVF's gate charge";
    let shift = "one finger per unit of the replica's current";
    let density = "MLS's fingers at the sink's current: one density";
    lookup::draw(t, d, mos("MLS", Kind::P, ["VRI", "VRI", "VRR", "VRR"], &b.shift, shift, follower));
    lookup::draw(t, d, mos("MVF", Kind::P, ["VRX", "VRI", "VRST", "VRST"], &b.follower, density, follower));
    lookup::draw(t, d, mos("MVS", Kind::P, ["VRST", "VRX", "VDD", "VDD"], &b.shunt, shunt, shunt));
    lookup::draw(t, d, mos("MVK", Kind::N, ["VRX", "VBR", "VSS", "VSS"], &b.sink, units, "the VBR diode's L"));
    if b.decap.ng > 0.0 {
        lookup::draw(t, d, mos("CRI", Kind::P, ["VDD", "VRI", "VDD", "VDD"], &b.decap, decap, "the tables' longest L"));
    }
}

//---- tests -------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    // current and gm/ID at VDS of a known channel, with the slope factor n
    fn probe(c: &Channel, vs: f64, vds: f64, n: f64) -> (f64, f64) {
        let (q, d) = ((c.vp - vs) / c.ut, vds / c.ut);
        let id = c.is * (ekv(q) - ekv(q - d));
        (id, (ekv_slope(q) - ekv_slope(q - d)) / (n * c.ut * (ekv(q) - ekv(q - d))))
    }

    #[test]
    fn a_channel_is_fitted_back_from_its_own_current_and_gm_id() {
        let ut = 0.0259;
        for vp in [0.3, 0.6, 0.9] {
            let c = Channel { is: 2e-7, vp, ut };
            let (id, gm_id) = probe(&c, 0.6, 0.1, 1.2);
            let f = fit_channel(id, gm_id, 1.2, 0.1, 0.6, ut).unwrap();
            assert!((f.is / c.is - 1.0).abs() < 1e-6 && (f.vp - c.vp).abs() < 1e-6, "{f:?} against {c:?}");
            // Ron at VDS = 0 against the slope of the current itself
            let g = (c.current(0.6 + 1e-6, 0.6) - c.current(0.6 - 1e-6, 0.6)) / 2e-6;
            assert!((f.conductance(0.6) / g - 1.0).abs() < 1e-4, "{vp}");
        }
    }

    #[test]
    fn no_channel_past_the_weak_inversion_bound_or_without_body_effect() {
        let ut = 0.0259;
        assert!(fit_channel(1e-6, 1.001 / (1.2 * ut), 1.2, 0.1, 0.6, ut).is_err());
        assert!(fit_channel(1e-6, 0.999 / (1.2 * ut), 1.2, 0.1, 0.6, ut).is_ok());
        assert!(fit_channel(1e-6, 20.0, 1.0, 0.1, 0.6, ut).is_err());
        assert!(fit_channel(1e-6, f64::NAN, 1.2, 0.1, 0.6, ut).is_err());
        assert!(fit_channel(0.0, 20.0, 1.2, 0.1, 0.6, ut).is_err());
    }

    fn curves() -> Curves {
        let line = |a: f64, b: f64| (0..VGS_POINTS).map(|k| a + b * k as f64 * VGS_STEP).collect();
        let ln_j = vec![line(-12.0, 20.0), line(-11.9, 20.0), line(-11.8, 20.0)];
        Curves { vds: vec![0.1, 0.3, 0.6], ln_j, ut: 0.0259 }
    }

    #[test]
    fn curves_meet_the_table_and_swap_source_and_drain() {
        let c = curves();
        let at = |vgs: f64, k: usize| c.ln_on(k, vgs).exp();
        assert!((c.j(0.4, 0.1) / at(0.4, 0) - 1.0).abs() < 1e-12);
        assert!((c.j(0.4, 0.3) / at(0.4, 1) - 1.0).abs() < 1e-12);
        assert!((c.j(0.4, 0.2) / (at(0.4, 0) * at(0.4, 1)).sqrt() - 1.0).abs() < 1e-12);
        // triode below the least VDS, zero at zero, continuous at 0.1 V
        assert_eq!(c.j(0.4, 0.0), 0.0);
        assert!(c.j(0.4, 0.05) < c.j(0.4, 0.1) && (c.j(0.4, 0.1 - 1e-9) / c.j(0.4, 0.1) - 1.0).abs() < 1e-6);
        assert_eq!(c.j(0.4, -0.05), -c.j(0.45, 0.05));
        // past the greatest VDS the last slope goes on
        assert!(c.j(0.4, 0.9) > c.j(0.4, 0.6));
    }

    #[test]
    fn solve_meets_its_matrix() {
        let mut c = Caps { m: [[0.0; NODES]; NODES] };
        c.add(INT, None, 750e-15);
        c.add(VRST, None, 200e-15);
        c.add(VRST, Some(VRI), 20e-15);
        c.add(VRX, Some(VRST), 5e-15);
        c.add(VRX, Some(VRI), 2e-15);
        c.add(VRX, None, 15e-15);
        c.add(VRI, None, 2e-12);
        c.add(VRI, Some(VRR), 10e-15);
        c.add(VRR, None, 30e-15);
        let b = [1e-6, -2e-6, 3e-7, 0.0, 4e-8];
        let x = solve(c.m, b);
        for r in 0..NODES {
            let got: f64 = (0..NODES).map(|k| c.m[r][k] * x[k]).sum();
            assert!((got - b[r]).abs() < 1e-18, "row {r}: {got} against {}", b[r]);
        }
    }

    #[test]
    fn zero_and_intercept() {
        assert!((zero(0.0, 2.0, |x| x * x - 2.0) - 2f64.sqrt()).abs() < 1e-12);
        assert!((intercept(&[(0.13, 1.0 + 0.26), (0.5, 2.0), (10.0, 21.0)]) - 1.0).abs() < 1e-12);
    }

    #[test]
    fn a_residue_just_past_the_limit_fails() {
        let limit = (-RESIDUE_LN).exp();
        assert!(meets(limit * 0.999));
        assert!(!meets(limit * 1.001));
        assert!(!meets(f64::NAN));
        assert!(!meets(f64::INFINITY));
    }

    #[test]
    fn the_worse_residue_wins_in_both_orders() {
        let (a, b) = ((2e-4, "tt_27"), (3e-4, "ss_45"));
        assert_eq!(worse((a.0, a.1.to_string()), b), (3e-4, "ss_45".to_string()));
        assert_eq!(worse((b.0, b.1.to_string()), a), (3e-4, "ss_45".to_string()));
        assert!(worse((a.0, a.1.to_string()), (f64::NAN, "ff_45")).0.is_nan());
        assert!(worse((f64::NAN, "ff_45".to_string()), a).0.is_nan());
    }
}
