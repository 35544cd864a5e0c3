//------------------------------------------------------------------------------
// fvf_rival.rs  NMOS follower rival against the PMOS FVF
//------------------------------------------------------------------------------

use super::integrator::Drawn;
use super::lookup::{Op, at_vgs, clamp, fingers, j_at_gm_id, op, vdsat, with_margin};
use super::sampler::{fvf_response, size_fvf, tau_target_ns};
use super::switches::SWITCH_L_UM;
use super::tables::{CornerTables, Finger, JUDGED_CORNERS, Kind, Mismatch, SizingTables};
use super::trace::{Printed, Tracer};
use crate::char::gmid::{self, L_UM};
use crate::num::{fmt_num, fmt_sig};
use crate::sim::{self, Run, WrData};
use crate::spec::Spec;
use std::path::{Path, PathBuf};

//---- cases -------------------------------------------------------------------

/// The three followers compared: the sized PMOS FVF and the NMOS rival with its
/// bulk at VSS or tied to OUT in an isolbox.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Case {
    Pmos,
    NmosVss,
    NmosOut,
}

pub const CASES: [Case; 3] = [Case::Pmos, Case::NmosVss, Case::NmosOut];

impl Case {
    pub fn label(self) -> &'static str {
        match self {
            Case::Pmos => "PMOS",
            Case::NmosVss => "NMOS bulk VSS",
            Case::NmosOut => "NMOS bulk OUT",
        }
    }
}

/// The gain that bounds the linear range.
pub const GAIN_MIN: f64 = 0.95;

/// The isolbox outline beyond the follower's Activ on each side: nBuLay
/// encloses the isolated p-well's Activ by 1.24 um (nmosi.b), and the PCell
/// draws nBuLay 0.4 um inside the outer edge of its 1.05 um NWell ring.
#[rustfmt::skip]
pub const NBL_ENCLOSURE_UM: f64 = 1.24;
#[rustfmt::skip]
pub const NBL_INSET_UM: f64     = 0.4;

//---- devices and figures -----------------------------------------------------

/// One FVF's devices: follower, shunt, the current source at X in units of
/// the biasgen current, and the enable switch in series with it.
#[derive(Debug, Clone, Copy)]
pub struct Devices {
    pub mf: Drawn,
    pub ms: Drawn,
    pub source: Drawn,
    pub gate: Drawn,
}

impl Devices {
    /// The reference diode's finger in the biasgen.
    pub fn unit(&self) -> Drawn {
        Drawn { ng: 1.0, ..self.source }
    }
    pub fn footprint(&self) -> f64 {
        self.mf.footprint() + self.ms.footprint() + self.source.footprint() + self.gate.footprint()
    }
}

/// The figures of one follower at one corner. Voltages are HOLD levels.
#[derive(Debug, Clone)]
pub struct Figures {
    pub corner: String,
    pub i_ua: f64,
    pub lo: f64,
    pub hi: f64,
    pub mid: f64,
    pub gain: f64,
    /// gmb / gm of the follower at the mid-range point
    pub body: f64,
    /// the follower's VSB at the hi edge before the table clamps it
    pub vsb_hi: f64,
    pub tau_ns: f64,
    pub tau_least_ns: f64,
    pub overshoot: f64,
    pub slew_least_ns: f64,
    /// the current source's VDS less its Vdsat
    pub margin: f64,
    pub settles: bool,
}

impl Figures {
    pub fn width(&self) -> f64 {
        self.hi - self.lo
    }
}

/// The rival as sized, with its figures for both bulk connections.
pub struct Rival {
    pub devices: Devices,
    pub i_ua: f64,
    pub figures: Vec<(Case, Figures)>,
}

/// Both followers sized, with their figures at every table corner.
pub struct Study {
    pub i_unit_ua: f64,
    pub pmos: Devices,
    pub pmos_i_ua: f64,
    pub rival: Devices,
    pub rival_i_ua: f64,
    pub figures: Vec<(Case, Figures)>,
}

impl Study {
    pub fn at(&self, case: Case, corner: &str) -> Result<&Figures, String> {
        self.figures
            .iter()
            .find(|(c, f)| *c == case && f.corner == corner)
            .map(|(_, f)| f)
            .ok_or_else(|| format!("no {} figures at {corner}", case.label()))
    }
}

//---- small-signal pieces -----------------------------------------------------

/// DC gain from HOLD to OUT with the loop closed: the follower's current is
/// held by the source, so OUT moves with HOLD less the follower's body slope
/// eta = gmb/gm and its drain conductance, which X feeds back through the shunt.
pub fn dc_gain(gm_f: f64, gds_f: f64, eta: f64, gm_s: f64, gds_s: f64, g_k: f64) -> f64 {
    let g_e = gds_s * g_k / (g_k + gm_s);
    gm_f / (gm_f * (1.0 + eta) + gds_f * (1.0 + gds_s / (g_k + gm_s)) + g_e)
}

/// The current of `fingers` fingers mirrored from one diode finger at I_u, at
/// their own VDS (the sampler's sink current, for either type).
fn mirror_current(
    ct: &CornerTables,
    kind: Kind,
    unit: &Drawn,
    i_u: f64,
    fingers: f64,
    vds: f64,
) -> Result<f64, String> {
    let mut vds_d = 0.3;
    let mut vgs = 0.0;
    for _ in 0..4 {
        vgs = op(ct, kind, unit.finger, unit.l_um, vds_d, 0.0, i_u, unit.w())?.vgs();
        vds_d = vgs;
    }
    let row = at_vgs(ct, kind, unit.finger, unit.l_um, vds, 0.0, vgs)?;
    Ok(row.id_per_w_a_per_m * unit.w() * fingers)
}

/// The enable switch at the supply end of the source: its gate at the far
/// rail, its source a VGS from it and its bulk a VGS short of VDD.
fn gate_op(ct: &CornerTables, kind: Kind, vdd: f64, i_ua: f64) -> Result<Op, String> {
    let w = ct.table(kind, Finger::Narrow).w_um;
    let mut o = op(ct, kind, Finger::Narrow, SWITCH_L_UM, 0.1, vdd / 2.0, i_ua, w)?;
    for _ in 0..4 {
        o = op(ct, kind, Finger::Narrow, SWITCH_L_UM, 0.1, (vdd - o.vgs()).max(0.0), i_ua, w)?;
    }
    Ok(o)
}

/// The slope of VGS over VSB at a fixed current density, which is gmb/gm: the
/// segment of the table's VSB grid that holds `vsb`, the last one above it.
fn body_slope(ct: &CornerTables, d: &Drawn, i_ua: f64, vds: f64, vsb: f64) -> Result<f64, String> {
    let grid = &ct.table(Kind::N, d.finger).vsbs;
    let v = clamp(grid, vsb);
    let k = grid.iter().rposition(|g| *g <= v + 1e-9).unwrap_or(0).min(grid.len() - 2);
    let (a, b) = (grid[k], grid[k + 1]);
    let vgs = |x: f64| op(ct, Kind::N, d.finger, d.l_um, vds, x, i_ua, d.w()).map(|o| o.vgs());
    Ok((vgs(b)? - vgs(a)?) / (b - a))
}

fn settles(spec: &Spec, window_ns: f64, tau_least_ns: f64, slew_least_ns: f64) -> bool {
    let (_, _, row4) = tau_target_ns(spec, window_ns);
    let budget = with_margin(spec.limits.settle_ns) - spec.timing.t_precharge_ns - spec.timing.t_nov_ns;
    slew_least_ns + 1000f64.ln() * tau_least_ns <= 0.9 * budget
        && tau_least_ns <= 0.9 * row4 * (1.0 - slew_least_ns / window_ns)
}

//---- NMOS rival at a corner --------------------------------------------------

/// The rival's bias at X: the shunt's VGS at the source's current.
struct Bias {
    i_ua: f64,
    os: Op,
    og: Op,
    vx: f64,
    g_k: f64,
    margin: f64,
}

fn bias(spec: &Spec, ct: &CornerTables, d: &Devices, i_u: f64, scale: f64) -> Result<Bias, String> {
    let vdd = spec.supply.vdd_v;
    let ms = &d.ms;
    let vx0 = op(ct, Kind::N, ms.finger, ms.l_um, 0.3, 0.0, d.source.ng * i_u, ms.w())?.vgs();
    let i = mirror_current(ct, Kind::P, &d.unit(), i_u * scale, d.source.ng, vdd - vx0)?;
    let os = op(ct, Kind::N, ms.finger, ms.l_um, 0.3, 0.0, i, ms.w())?;
    let vx = os.vgs();
    let ok = op(ct, Kind::P, d.source.finger, d.source.l_um, vdd - vx, 0.0, i, d.source.w())?;
    let og = gate_op(ct, Kind::P, vdd, i)?;
    // the source's conductance seen through the switch's cascode
    let g_k = ok.gds_us() * og.gds_us() / (og.gm_us() + og.gds_us() + ok.gds_us());
    Ok(Bias { i_ua: i, os, og, vx, g_k, margin: vdd - vx - vdsat(&ok, ct.ut()) })
}

/// The follower's VSB with OUT at `out`.
fn vsb_of(case: Case, out: f64) -> f64 {
    if case == Case::NmosVss { out.max(0.0) } else { 0.0 }
}

/// OUT for a HOLD level: OUT = HOLD - VGS(Mf), VGS read at OUT's own VSB.
fn out_at(ct: &CornerTables, d: &Devices, i_ua: f64, case: Case, hold: f64) -> Result<f64, String> {
    let mut out = hold - 0.4;
    for _ in 0..8 {
        out = hold - op(ct, Kind::N, d.mf.finger, d.mf.l_um, 0.3, vsb_of(case, out), i_ua, d.mf.w())?.vgs();
    }
    Ok(out)
}

/// Slowest root and overshoot into C_L at the mid-range OUT. With the bulk at
/// VSS the follower's gmb adds to its gm at OUT.
fn rival_response(
    spec: &Spec,
    ct: &CornerTables,
    d: &Devices,
    b: &Bias,
    case: Case,
    out: f64,
) -> Result<(f64, f64), String> {
    let vsb = vsb_of(case, out);
    let of = op(ct, Kind::N, d.mf.finger, d.mf.l_um, 0.3, vsb, b.i_ua, d.mf.w())?;
    let eta = if case == Case::NmosVss { body_slope(ct, &d.mf, b.i_ua, 0.3, vsb)? } else { 0.0 };
    let mg_w = ct.table(Kind::P, Finger::Narrow).w_um;
    let c_x = (b.os.row.cgg_per_w_f_per_m * d.ms.w()
        + of.row.cdd_per_w_f_per_m * d.mf.w()
        + b.og.row.cdd_per_w_f_per_m * mg_w)
        * 1e-6;
    let c_l = spec.readout.line_load_pf * 1e-12;
    Ok(fvf_response(
        of.gm_us() * (1.0 + eta) * 1e-6,
        of.gds_us() * 1e-6,
        b.os.gm_us() * 1e-6,
        b.os.gds_us() * 1e-6,
        b.g_k * 1e-6,
        c_l,
        c_x,
    ))
}

/// The rival at one corner. The range mirrors the PMOS FVF's: Ms keeps 2 kT/q
/// of VDS at lo, Mf stays kT/q past saturation below hi. The line is precharged to VDD,
/// so the step falls from VDD to OUT at HOLD = VDD - sizing.mb_vds_v.
fn rival_corner(
    spec: &Spec,
    ct: &CornerTables,
    d: &Devices,
    i_u: f64,
    least: f64,
    case: Case,
    window_ns: f64,
) -> Result<Figures, String> {
    let vdd = spec.supply.vdd_v;
    let ut = ct.ut();
    let b = bias(spec, ct, d, i_u, 1.0)?;
    let follower =
        |out: f64, vds: f64| op(ct, Kind::N, d.mf.finger, d.mf.l_um, vds, vsb_of(case, out), b.i_ua, d.mf.w());

    // range edges
    let out_lo = 2.0 * ut;
    let lo = out_lo + follower(out_lo, 0.3)?.vgs();
    let mut out_hi = b.vx - 0.1;
    for _ in 0..6 {
        out_hi = b.vx - vdsat(&follower(out_hi, 0.3)?, ut) - ut;
    }
    let hi = out_hi + follower(out_hi, 0.3)?.vgs();

    // The gain is read at the follower's VDS at mid-range, because gds moves with it.
    let mid = 0.5 * (lo + hi);
    let out_mid = out_at(ct, d, b.i_ua, case, mid)?;
    let vds_mid = b.vx - out_mid;
    let of = follower(out_mid, vds_mid)?;
    let body = if case == Case::NmosVss { body_slope(ct, &d.mf, b.i_ua, vds_mid, vsb_of(case, out_mid))? } else { 0.0 };
    let gain = dc_gain(of.gm_us(), of.gds_us(), body, b.os.gm_us(), b.os.gds_us(), b.g_k);

    // settling
    let (tau, _) = rival_response(spec, ct, d, &b, case, out_mid)?;
    let bl = bias(spec, ct, d, i_u, least)?;
    let (tau_least, overshoot) = rival_response(spec, ct, d, &bl, case, out_mid)?;
    let step = vdd - out_at(ct, d, b.i_ua, case, vdd - spec.sizing.mb_vds_v)?;
    let c_l = spec.readout.line_load_pf * 1e-12;
    let slew_least_ns = c_l * overshoot * step / (bl.i_ua * 1e-6) * 1e9;
    Ok(Figures {
        corner: ct.corner.clone(),
        i_ua: b.i_ua,
        lo,
        hi,
        mid,
        gain,
        body,
        vsb_hi: vsb_of(case, out_hi),
        tau_ns: tau * 1e9,
        tau_least_ns: tau_least * 1e9,
        overshoot,
        slew_least_ns,
        margin: b.margin,
        settles: settles(spec, window_ns, tau_least * 1e9, slew_least_ns),
    })
}

//---- PMOS FVF's gain ---------------------------------------------------------

/// The sized PMOS FVF's gain at mid-range: no body term, as Mf's well is OUT.
fn pmos_gain(
    spec: &Spec,
    ct: &CornerTables,
    d: &Devices,
    i_ua: f64,
    mid: f64,
    vsg_f: f64,
    vx: f64,
) -> Result<f64, String> {
    let vsd = mid + vsg_f - vx;
    let of = op(ct, Kind::P, d.mf.finger, d.mf.l_um, vsd, 0.0, i_ua, d.mf.w())?;
    let os = op(ct, Kind::P, d.ms.finger, d.ms.l_um, 0.3, 0.0, i_ua, d.ms.w())?;
    let ok = op(ct, Kind::N, d.source.finger, d.source.l_um, vx, 0.0, i_ua, d.source.w())?;
    let og = gate_op(ct, Kind::N, spec.supply.vdd_v, i_ua)?;
    let g_k = ok.gds_us() * og.gds_us() / (og.gm_us() + og.gds_us() + ok.gds_us());
    Ok(dc_gain(of.gm_us(), of.gds_us(), 0.0, os.gm_us(), os.gds_us(), g_k))
}

//---- sizing ------------------------------------------------------------------

/// The rival sized as size_fvf sizes the PMOS FVF, mirrored: the follower and
/// shunt at the sampler's gm/ID and L keys in NMOS, the source's L and its
/// current in biasgen units the least whose settling with the least reference
/// current meets rows 4 and 5 at every judged corner, bulk at VSS and at OUT.
pub fn size_rival(spec: &Spec, tables: &SizingTables, i_unit_ua: f64, window_ns: f64) -> Result<Rival, String> {
    let s = &spec.sampler;
    let least = 1.0 - spec.bias.i_ref_tol_pct / 100.0;
    let ct = tables.sizing();
    let narrow = |k: Kind| ct.table(k, Finger::Narrow);
    let outside = |key: &'static str, v: f64| {
        move |e: String| format!("spec key {key} = {} is outside the NMOS table: {e}", fmt_num(v))
    };
    let j_f = j_at_gm_id(narrow(Kind::N), s.follower_l_um, 0.3, s.gm_id_follower_per_v)
        .map_err(outside("sampler.gm_id_follower_per_v", s.gm_id_follower_per_v))?;
    let j_s = j_at_gm_id(narrow(Kind::N), s.shunt_l_um, 0.3, s.gm_id_shunt_per_v)
        .map_err(outside("sampler.gm_id_shunt_per_v", s.gm_id_shunt_per_v))?;
    let (nw, pw) = (narrow(Kind::N).w_um, narrow(Kind::P).w_um);
    let gate = Drawn { finger: Finger::Narrow, finger_um: pw, ng: 1.0, l_um: SWITCH_L_UM };
    let mut best: Option<(f64, Rival)> = None;
    for &l in L_UM.iter().filter(|l| **l >= 1.0) {
        for n in 1..=40 {
            let i = f64::from(n) * i_unit_ua;
            let d = Devices {
                mf: Drawn { finger: Finger::Narrow, finger_um: nw, ng: fingers(i / j_f, nw), l_um: s.follower_l_um },
                ms: Drawn { finger: Finger::Narrow, finger_um: nw, ng: fingers(i / j_s, nw), l_um: s.shunt_l_um },
                source: Drawn { finger: Finger::Narrow, finger_um: pw, ng: f64::from(n), l_um: l },
                gate,
            };
            let all =
                [Case::NmosVss, Case::NmosOut].iter().flat_map(|&case| tables.corners.iter().map(move |ct| (case, ct)));
            // a candidate whose look-up leaves the tables is not a candidate
            let Ok(figures) = all
                .map(|(case, ct)| rival_corner(spec, ct, &d, i_unit_ua, least, case, window_ns).map(|f| (case, f)))
                .collect::<Result<Vec<_>, _>>()
            else {
                continue;
            };
            if figures.iter().filter(|(_, f)| JUDGED_CORNERS.contains(&f.corner.as_str())).all(|(_, f)| f.settles) {
                let area = d.mf.footprint() + d.ms.footprint() + d.source.footprint();
                if best.as_ref().map(|(a, _)| area < *a).unwrap_or(true) {
                    best = Some((area, Rival { devices: d, i_ua: i, figures }));
                }
                break;
            }
        }
    }
    best.map(|(_, r)| r).ok_or_else(|| format!("row 5 (settling): no NMOS FVF current up to 40 units of {} uA settles \
        within limits.settle_ns = {} ns with 20% margin", fmt_sig(i_unit_ua, 4), fmt_num(spec.limits.settle_ns)))
}

/// Both followers from the spec, the tables and the Pelgrom fit.
pub fn study(spec: &Spec, tables: &SizingTables, mm: &Mismatch) -> Result<Study, String> {
    let timing = super::timing::size(&mut Tracer::default(), spec);
    let units = super::biasgen::units(spec, tables, mm)?;
    // the range is held to the window by the pixel's sizer, not here
    let fvf = size_fvf(spec, tables, units.fvf_nmos, units.i_ua, timing.t_window_ns, &|_| true)?;
    let gate = Drawn {
        finger: Finger::Narrow,
        finger_um: tables.sizing().table(Kind::N, Finger::Narrow).w_um,
        ng: 1.0,
        l_um: SWITCH_L_UM,
    };
    let pmos = Devices { mf: fvf.mf, ms: fvf.ms, source: fvf.sink, gate };
    let mut figures = Vec::new();
    for c in &fvf.corners {
        let ct = tables.at(&c.corner)?;
        let mid = 0.5 * (c.lo + c.hi);
        figures.push((
            Case::Pmos,
            Figures {
                corner: c.corner.clone(),
                i_ua: c.i_ua,
                lo: c.lo,
                hi: c.hi,
                mid,
                gain: pmos_gain(spec, ct, &pmos, c.i_ua, mid, c.vsg_f, c.vx)?,
                body: 0.0,
                vsb_hi: 0.0,
                tau_ns: c.tau_ns,
                tau_least_ns: c.tau_least_ns,
                overshoot: c.overshoot,
                // the chosen PMOS FVF's rise at Ms's full current
                slew_least_ns: c.rise_ns,
                margin: c.vx - c.vdsat_sink,
                settles: settles(spec, timing.t_window_ns, c.tau_least_ns, c.rise_ns),
            },
        ));
    }
    let rival = size_rival(spec, tables, units.i_ua, timing.t_window_ns)?;
    figures.extend(rival.figures);
    Ok(Study {
        i_unit_ua: units.i_ua,
        pmos,
        pmos_i_ua: fvf.i_ua,
        rival: rival.devices,
        rival_i_ua: rival.i_ua,
        figures,
    })
}

//---- isolbox -----------------------------------------------------------------

/// The isolbox's outline (l, w) in um around the follower's footprint.
pub fn isolbox_outline(d: &Devices) -> (f64, f64) {
    let pad = super::integrator::FOOTPRINT_PAD_UM;
    let edge = 2.0 * (NBL_ENCLOSURE_UM + NBL_INSET_UM);
    (d.mf.ng * (d.mf.l_um + pad) + pad + edge, d.mf.finger_um + pad + edge)
}

//---- decks -------------------------------------------------------------------

/// The deck names, PMOS first.
pub const DECKS: [&str; 2] = ["pmos_fvf.sp", "nmos_fvf.sp"];

/// Where the small step starts, and its size on HOLD.
#[rustfmt::skip]
pub const T_STEP_NS: f64 = 100.0;
#[rustfmt::skip]
pub const STEP_V: f64    = 5e-3;

fn mos(name: &str, model: &str, nets: [&str; 4], d: &Drawn) -> String {
    format!("X{name} {} {model} w={}u l={}u ng={} m=1", nets.join(" "), fmt_num(d.w()), fmt_num(d.l_um), fmt_num(d.ng))
}

fn banner(name: &str, what: &str) -> String {
    let rule = format!("*{}", "-".repeat(79));
    format!("{rule}\n* {name}  {what}\n{rule}\n")
}

const CONTROL_HEAD: &str = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";

/// The two decks, the sizes written in. Each includes corner.inc, which holds
/// the corner's .lib section, its temperature and the HOLD levels of the step.
pub fn decks(st: &Study, spec: &Spec, command: &str) -> Vec<(String, String)> {
    let vdd = fmt_num(spec.supply.vdd_v);
    let c_l = fmt_num(spec.readout.line_load_pf);
    let i_u = fmt_num(st.i_unit_ua);
    let tran = format!("tran 0.2n {}n 0 0.2n\n", fmt_num(T_STEP_NS + 1000.0));
    let generated = format!("* Generated by `{command}` from the sizer's FVFs; do not edit.\n");
    let (p, n) = (&st.pmos, &st.rival);

    let mut pm = format!(
        "* PMOS FVF into the line, DC transfer and small step\n{}{generated}.include corner.inc\n",
        banner(DECKS[0], "sized PMOS FVF at one corner")
    );
    pm += "\n* FVF, gated sink and the VBF diode\n";
    for line in [
        mos("MF", "sg13_lv_pmos", ["x", "hold", "out", "out"], &p.mf),
        mos("MS", "sg13_lv_pmos", ["out", "x", "vdd", "vdd"], &p.ms),
        mos("MG", "sg13_lv_nmos", ["x", "en", "y", "0"], &p.gate),
        mos("MK", "sg13_lv_nmos", ["y", "vbf", "0", "0"], &p.source),
        mos("MNF", "sg13_lv_nmos", ["vbf", "vbf", "0", "0"], &p.unit()),
    ] {
        pm += &format!("{line}\n");
    }
    pm += &format!("iu vdd vbf dc {i_u}u\ncl out 0 {c_l}p\n");
    pm += &format!("\n* supplies and HOLD\nvdd vdd 0 dc {vdd}\nven en 0 dc {vdd}\n");
    pm += &format!(
        "vhold hold 0 dc {{hold_mid}} pulse({{hold_mid}} {{hold_mid + {}}} {}n 1n 1n 1 2)\n",
        fmt_num(STEP_V),
        fmt_num(T_STEP_NS)
    );
    pm += &format!(
        "\n{CONTROL_HEAD}dc vhold 0 {vdd} 2m\nwrdata dc.txt v(out)\n{tran}wrdata tran.txt v(out)\n.endc\n.end\n"
    );

    let mut nm = format!(
        "* NMOS FVF into the line, bulk at VSS and at OUT\n{}{generated}.include corner.inc\n",
        banner(DECKS[1], "sized NMOS FVF rival at one corner")
    );
    let (l, w) = isolbox_outline(n);
    for (label, s, level, tied) in
        [("bulk at VSS", "v", "hold_vss", false), ("bulk tied to OUT in an isolbox", "t", "hold_out", true)]
    {
        nm += &format!("\n* follower {label}\n");
        let (x, o, y, h) = (format!("x{s}"), format!("o{s}"), format!("y{s}"), format!("h{s}"));
        let bulk = if tied { o.as_str() } else { "0" };
        let name = |d: &str| format!("{d}{}", s.to_uppercase());
        for line in [
            mos(&name("MF"), "sg13_lv_nmos", [&x, &h, &o, bulk], &n.mf),
            mos(&name("MS"), "sg13_lv_nmos", [&o, &x, "0", "0"], &n.ms),
            mos(&name("MG"), "sg13_lv_pmos", [&x, "enn", &y, "vdd"], &n.gate),
            mos(&name("MK"), "sg13_lv_pmos", [&y, "vbq", "vdd", "vdd"], &n.source),
        ] {
            nm += &format!("{line}\n");
        }
        nm += &format!("cl{s} {o} 0 {c_l}p\n");
        nm += &format!(
            "vh{s} {h} 0 dc {{{level}}} pulse({{{level}}} {{{level} - {}}} {}n 1n 1n 1 2)\n",
            fmt_num(STEP_V),
            fmt_num(T_STEP_NS)
        );
    }
    nm += "\n* isolbox of the tied follower, ring at VDD\n";
    nm += "* Its model can settle ot below VSS while the follower is cut off near HOLD = 0.\n";
    nm += &format!(".include diodes.lib\nXISO ot vdd 0 isolbox l={}u w={}u\n", fmt_sig(l, 4), fmt_sig(w, 4));
    nm += "\n* source reference and supplies\n";
    nm += &format!("{}\n", mos("MPQ", "sg13_lv_pmos", ["vbq", "vbq", "vdd", "vdd"], &n.unit()));
    nm += &format!("iu vbq 0 dc {i_u}u\nvdd vdd 0 dc {vdd}\nvenn enn 0 dc 0\n");
    nm += &format!(
        "\n{CONTROL_HEAD}dc vhv 0 {vdd} 2m\nwrdata dc_vss.txt v(ov)\ndc vht 0 {vdd} 2m\nwrdata dc_out.txt \
            v(ot)\n{tran}wrdata tran.txt v(ov) v(ot)\n.endc\n.end\n"
    );
    vec![(DECKS[0].to_string(), pm), (DECKS[1].to_string(), nm)]
}

/// corner.inc of one deck at one corner.
pub fn corner_include(st: &Study, deck: &str, corner: &str) -> Result<String, String> {
    let c = gmid::corner(corner)?;
    let mut s = format!(".lib cornerMOSlv.lib {}\n.temp {}\n", c.section, fmt_num(c.temp_c));
    if deck == DECKS[0] {
        s += &format!(".param hold_mid={}\n", fmt_num(st.at(Case::Pmos, corner)?.mid));
    } else {
        s += &format!(
            ".param hold_vss={} hold_out={}\n",
            fmt_num(st.at(Case::NmosVss, corner)?.mid),
            fmt_num(st.at(Case::NmosOut, corner)?.mid)
        );
    }
    Ok(s)
}

//---- measurement -------------------------------------------------------------

/// One follower's ngspice figures at one corner.
#[derive(Debug, Clone)]
pub struct Measured {
    pub case: Case,
    pub corner: String,
    /// HOLD span with gain >= 0.95, none where the gain never reaches it
    pub range: Option<(f64, f64)>,
    /// HOLD span with gain >= 0.95 of the gain at the predicted mid-range point
    pub span: Option<(f64, f64)>,
    pub gain_mid: f64,
    pub tau_ns: f64,
}

fn column(d: &WrData, name: &str) -> Result<Vec<f64>, String> {
    d.column(name).map_err(|e| format!("{e} among {:?}", d.names))
}

/// The widest run of sweep points whose slope is at least `floor`, its edges
/// interpolated.
pub fn widest_run(x: &[f64], gain: &[f64], floor: f64) -> Option<(f64, f64)> {
    let edge = |k: usize| {
        let (a, b) = (gain[k], gain[k + 1]);
        x[k] + (floor - a) / (b - a) * (x[k + 1] - x[k])
    };
    let mut best: Option<(f64, f64)> = None;
    let mut start: Option<usize> = None;
    for k in 0..=gain.len() {
        let above = k < gain.len() && gain[k] >= floor;
        match (above, start) {
            (true, None) => start = Some(k),
            (false, Some(s)) => {
                let lo = if s == 0 { x[0] } else { edge(s - 1) };
                let hi = if k == gain.len() { x[k - 1] } else { edge(k - 1) };
                if best.map(|(a, b)| hi - lo > b - a).unwrap_or(true) {
                    best = Some((lo, hi));
                }
                start = None;
            }
            _ => {}
        }
    }
    best
}

/// Slope of a DC transfer by central differences, on the inner points.
pub fn slope(x: &[f64], y: &[f64]) -> (Vec<f64>, Vec<f64>) {
    let xs = x[1..x.len() - 1].to_vec();
    let g = (1..x.len() - 1).map(|k| (y[k + 1] - y[k - 1]) / (x[k + 1] - x[k - 1])).collect();
    (xs, g)
}

/// tau from the error envelope of a step: the last times it stands above 10 %
/// and 0.1 % of the swing.
pub fn step_tau(t: &[f64], v: &[f64], t_step: f64) -> Result<f64, String> {
    let k = t.iter().position(|&x| x >= t_step).ok_or("the transient ends before the step")?;
    let before = v[k.saturating_sub(1)];
    let after = *v.last().ok_or("empty transient")?;
    let swing = (after - before).abs();
    let last_above = |level: f64| {
        v.iter()
            .rposition(|&x| (x - after).abs() > level * swing)
            .map(|i| t[i])
            .ok_or("the step never leaves its final value")
    };
    Ok((last_above(1e-3)? - last_above(0.1)?) / 100f64.ln())
}

fn measure(
    case: Case,
    corner: &str,
    mid: f64,
    vdd: f64,
    dc: &WrData,
    node: &str,
    tran: &WrData,
) -> Result<Measured, String> {
    let out = column(dc, node)?;
    let (x, mut g) = slope(&column(dc, &dc.names[0])?, &out);

    // The kit's isolbox model can settle the isolated p-well below VSS while
    // the follower is cut off. A slope across a level off the rails counts as
    // no gain.
    let off = |v: f64| !(0.0..=vdd).contains(&v);
    for (k, gk) in g.iter_mut().enumerate() {
        if out[k..k + 3].iter().any(|&v| off(v)) {
            *gk = 0.0;
        }
    }
    let k = x
        .iter()
        .position(|&h| h >= mid)
        .ok_or_else(|| format!("{corner}: mid-range HOLD {mid} V outside the sweep"))?;
    let t = column(tran, &tran.names[0])?;
    Ok(Measured {
        case,
        corner: corner.to_string(),
        range: widest_run(&x, &g, GAIN_MIN),
        span: widest_run(&x, &g, GAIN_MIN * g[k]),
        gain_mid: g[k],
        tau_ns: step_tau(&t, &column(tran, node)?, T_STEP_NS * 1e-9)? * 1e9,
    })
}

//---- runs --------------------------------------------------------------------

/// Both decks at the given corners, on at most `workers` ngspice processes.
#[allow(clippy::too_many_arguments)]
pub fn simulate(
    st: &Study,
    spec: &Spec,
    corners: &[&str],
    kit: &Path,
    pdk: &Path,
    runs: &Path,
    workers: usize,
    command: &str,
) -> Result<Vec<Measured>, String> {
    let decks = decks(st, spec, command);
    let mut jobs: Vec<(Run, String)> = Vec::new();
    for corner in corners {
        for (name, text) in &decks {
            let stem = name.trim_end_matches(".sp");
            let outputs = if name == DECKS[0] {
                vec!["dc.txt", "tran.txt"]
            } else {
                vec!["dc_vss.txt", "dc_out.txt", "tran.txt"]
            };
            let run = Run {
                dir: runs.join(format!("{stem}_{corner}")),
                deck_name: name.clone(),
                deck: text.clone(),
                outputs: outputs.into_iter().map(String::from).collect(),
            };
            jobs.push((run, corner_include(st, name, corner)?));
        }
    }
    let (k, p): (PathBuf, PathBuf) = (kit.to_path_buf(), pdk.to_path_buf());
    let results = sim::run_pool(jobs.clone(), workers, move |(r, inc): &(Run, String)| {
        sim::run_ngspice_with(r, &k, &p, &[("corner.inc", inc)])
    });
    results.into_iter().collect::<Result<Vec<()>, String>>()?;

    let vdd = spec.supply.vdd_v;
    let mut out = Vec::new();
    for corner in corners {
        let read = |stem: &str, file: &str| sim::read_wrdata(&runs.join(format!("{stem}_{corner}")).join(file));
        let tran = read("pmos_fvf", "tran.txt")?;
        out.push(measure(
            Case::Pmos,
            corner,
            st.at(Case::Pmos, corner)?.mid,
            vdd,
            &read("pmos_fvf", "dc.txt")?,
            "v(out)",
            &tran,
        )?);
        let tran = read("nmos_fvf", "tran.txt")?;
        out.push(measure(
            Case::NmosVss,
            corner,
            st.at(Case::NmosVss, corner)?.mid,
            vdd,
            &read("nmos_fvf", "dc_vss.txt")?,
            "v(ov)",
            &tran,
        )?);
        out.push(measure(
            Case::NmosOut,
            corner,
            st.at(Case::NmosOut, corner)?.mid,
            vdd,
            &read("nmos_fvf", "dc_out.txt")?,
            "v(ot)",
            &tran,
        )?);
    }
    Ok(out)
}

//---- printed tables ----------------------------------------------------------

/// The drawn devices of both followers.
pub fn sizes_table(st: &Study) -> Printed {
    let mut p = Printed::new(
        "FVF devices",
        &format!(
            "the rival mirrors the PMOS FVF: NMOS follower and shunt at the sampler's gm/ID and L keys, a PMOS source \
                of {} uA units at X behind a PMOS enable switch; currents {} uA (PMOS) and {} uA (NMOS)",
            fmt_sig(st.i_unit_ua, 4),
            fmt_sig(st.pmos_i_ua, 4),
            fmt_sig(st.rival_i_ua, 4)
        ),
        &["device", "model", "W um", "L um", "ng", "footprint um^2"],
    );
    for (fvf, d, n, pm) in
        [("PMOS", &st.pmos, "sg13_lv_nmos", "sg13_lv_pmos"), ("NMOS", &st.rival, "sg13_lv_pmos", "sg13_lv_nmos")]
    {
        for (name, model, x) in [
            ("MF", pm, d.mf),
            ("MS", pm, d.ms),
            ("MG", n, d.gate),
            (if fvf == "PMOS" { "MK (sink)" } else { "MK (source)" }, n, d.source),
            ("reference diode", n, d.unit()),
        ] {
            p.cells(&[
                format!("{fvf} {name}"),
                model.to_string(),
                fmt_sig(x.w(), 4),
                fmt_sig(x.l_um, 4),
                fmt_sig(x.ng, 4),
                fmt_sig(x.footprint(), 4),
            ]);
        }
    }
    p
}

/// Device footprints and the isolbox that the NMOS follower's bulk at OUT needs.
pub fn area_table(st: &Study) -> Printed {
    let (l, w) = isolbox_outline(&st.rival);
    let mut p = Printed::new(
        "FVF area (um^2)",
        &format!(
            "footprint of MF, MS, MG and MK (the biasgen's diode apart); the isolbox outline is the NMOS follower's \
                footprint plus {} um of nBuLay enclosure and the PCell's {} um inset on each side",
            fmt_num(NBL_ENCLOSURE_UM),
            fmt_num(NBL_INSET_UM)
        ),
        &["follower", "devices", "isolbox l um", "isolbox w um", "isolbox", "total"],
    );
    let pa = st.pmos.footprint();
    let na = st.rival.footprint();
    p.cells(&["PMOS".into(), fmt_sig(pa, 4), "none".into(), "none".into(), "0".into(), fmt_sig(pa, 4)]);
    p.cells(&["NMOS bulk VSS".into(), fmt_sig(na, 4), "none".into(), "none".into(), "0".into(), fmt_sig(na, 4)]);
    let iso = l * w - st.rival.mf.footprint();
    p.cells(&[
        "NMOS bulk OUT".into(),
        fmt_sig(na, 4),
        fmt_sig(l, 4),
        fmt_sig(w, 4),
        fmt_sig(iso, 4),
        fmt_sig(na + iso, 4),
    ]);
    p
}

fn opt(v: Option<f64>) -> String {
    v.map(|x| fmt_sig(x, 4)).unwrap_or_else(|| "none".to_string())
}

/// One corner: the sizer's figures of the three followers, and ngspice's
/// where the decks ran.
pub fn corner_table(st: &Study, corner: &str, measured: &[Measured]) -> Result<Printed, String> {
    let mut p = Printed::new(
        &format!("FVF comparison at {corner}"),
        "HOLD levels in V; lo and hi are the saturation edges of the table look-ups, gain and gain error at the \
            mid-range HOLD; the follower's VSB is read at the narrow table's greatest, 0.6 V, where OUT is higher; \
            tau into the line load at the nominal and the least reference current; ngspice rows from the decks at the \
            same mid-range HOLD",
        &["figure", "PMOS", "NMOS bulk VSS", "NMOS bulk OUT"],
    );
    let f: Vec<&Figures> = CASES.iter().map(|&c| st.at(c, corner)).collect::<Result<_, _>>()?;
    let row = |p: &mut Printed, label: &str, get: &dyn Fn(&Figures) -> f64| {
        p.nums(label, &f.iter().map(|x| get(x)).collect::<Vec<_>>())
    };
    row(&mut p, "I uA", &|x| x.i_ua);
    row(&mut p, "lo", &|x| x.lo);
    row(&mut p, "hi", &|x| x.hi);
    row(&mut p, "width", &|x| x.width());
    row(&mut p, "mid", &|x| x.mid);
    row(&mut p, "gain", &|x| x.gain);
    row(&mut p, "gain error", &|x| 1.0 - x.gain);
    row(&mut p, "gmb/gm", &|x| x.body);
    row(&mut p, "VSB at hi", &|x| x.vsb_hi);
    row(&mut p, "tau ns", &|x| x.tau_ns);
    row(&mut p, "tau least ns", &|x| x.tau_least_ns);
    row(&mut p, "slew least ns", &|x| x.slew_least_ns);
    row(&mut p, "sink or source margin", &|x| x.margin);
    p.cells(
        &std::iter::once("gain >= 0.95".to_string())
            .chain(f.iter().map(|x| (if x.gain >= GAIN_MIN { "yes" } else { "no" }).to_string()))
            .collect::<Vec<_>>(),
    );
    p.cells(
        &std::iter::once("settles".to_string())
            .chain(f.iter().map(|x| (if x.settles { "yes" } else { "no" }).to_string()))
            .collect::<Vec<_>>(),
    );
    let m: Vec<&Measured> =
        CASES.iter().filter_map(|&c| measured.iter().find(|m| m.case == c && m.corner == corner)).collect();
    if m.len() == CASES.len() {
        let cells = |label: &str, get: &dyn Fn(&Measured) -> String| {
            std::iter::once(label.to_string()).chain(m.iter().map(|x| get(x))).collect::<Vec<_>>()
        };
        p.cells(&cells("ngspice lo", &|x| opt(x.range.map(|r| r.0))));
        p.cells(&cells("ngspice hi", &|x| opt(x.range.map(|r| r.1))));
        p.cells(&cells("ngspice width", &|x| opt(x.range.map(|r| r.1 - r.0))));
        p.cells(&cells("ngspice span lo", &|x| opt(x.span.map(|r| r.0))));
        p.cells(&cells("ngspice span hi", &|x| opt(x.span.map(|r| r.1))));
        p.cells(&cells("ngspice gain", &|x| fmt_sig(x.gain_mid, 4)));
        p.cells(&cells("ngspice gain error", &|x| fmt_sig(1.0 - x.gain_mid, 4)));
        p.cells(&cells("ngspice tau ns", &|x| fmt_sig(x.tau_ns, 4)));
    }
    Ok(p)
}

/// The study as printed: devices, area, then one table per judged corner.
pub fn report(st: &Study, measured: &[Measured]) -> Result<String, String> {
    let mut s = sizes_table(st).render();
    s += &area_table(st).render();
    for corner in JUDGED_CORNERS {
        s += &corner_table(st, corner, measured)?.render();
    }
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn body_slope_lowers_the_gain() {
        // gds = 0: gain = 1 / (1 + eta)
        assert!((dc_gain(10.0, 0.0, 0.25, 50.0, 1.0, 0.1) - 0.8).abs() < 1e-3);
        assert!(dc_gain(10.0, 0.1, 0.0, 50.0, 1.0, 0.1) > 0.98);
    }

    #[test]
    fn widest_run_with_interpolated_edges() {
        let x = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6];
        let g = [0.5, 0.9, 1.0, 1.0, 0.99, 0.85, 0.97];
        let (lo, hi) = widest_run(&x, &g, 0.95).unwrap();
        assert!((lo - 0.15).abs() < 1e-9 && (hi - (0.4 + 0.04 / 0.14 * 0.1)).abs() < 1e-9, "{lo} {hi}");
        assert!(widest_run(&x, &g, 1.5).is_none());
    }
}
