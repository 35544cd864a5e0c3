//------------------------------------------------------------------------------
// mod.rs  pixel sizer: every cell from tables, noise and Pelgrom fit
//------------------------------------------------------------------------------

mod biasgen;
mod budget;
pub use budget::mos_footprint;
mod build;
mod cells;
pub mod fvf_rival;
mod headroom;
mod integrator;
mod lookup;
mod noise;
mod sampler;
mod servo;
pub mod switches;
mod tables;
mod timing;
mod trace;
pub mod vrst;

pub use budget::{lower, mim_side_um, upper, upper_db};
pub use build::{pixel_instances, pixel_instances_of};
pub use cells::*;
pub use lookup::MARGIN;
pub use noise::{Band, ktc, low_passed, resistor};
pub use sampler::fvf_response;
pub use servo::phase_margin_deg;
pub use tables::{
    CornerTables, JUDGED_CORNERS, Kind, Mismatch, SizingTables, TABLE_CORNERS, greatest, least, thermal_voltage,
};
pub use timing::{Phase, Timing};
pub use trace::{Printed, Tracer};

use crate::num::{fmt_num, fmt_sig};
use crate::spec::Spec;
use budget::{Margin, Plan};
use integrator::{Fixed, Integrator};

//---- sizer -------------------------------------------------------------------

/// Everything sized, before the cells are drawn.
struct Sized {
    timing: Timing,
    units: biasgen::Units,
    fx: Fixed,
    it: Integrator,
    m2: integrator::Drawn,
    sw: build::SwitchSizes,
    fvf: sampler::Fvf,
    sv: servo::Servo,
    vcas: biasgen::Vcas,
    head: headroom::Headroom,
    buf: vrst::Buffer,
    mims: budget::Mims,
}

/// Sizes every cell of the pixel and the biasgen from the spec, the kit's MIM
/// coefficients, the tables and the Pelgrom fit. An infeasible spec is an error
/// that names the spec key and the row.
pub fn size_pixel(spec: &Spec, mim: &MimCoefficients, tables: &SizingTables, mm: &Mismatch) -> Result<Sizes, String> {
    if tables.sizing != spec.sizing.corner {
        return Err(format!("the sizing tables are at {}, the spec asks for {}", tables.sizing, spec.sizing.corner));
    }
    let mut t = Tracer::default();
    let mims = budget::check_mim(spec, mim.ca_ff_per_um2, mim.cp_ff_per_um)?;
    let s = size_all(&mut t, spec, mim, tables, mm, mims)?;
    budgets(&mut t, spec, tables, mm, &s)?;
    let integrator = build::integrator(&mut t, &s.it, &s.m2, &s.sw, &s.mims);
    let sampler = build::sampler(&mut t, &s.fvf, &s.sw, &s.mims);
    let servo = build::servo(&mut t, &s.sv);
    let pixel = build::pixel(&[&integrator, &sampler, &servo]);
    let biasgen = build::biasgen(&mut t, spec, &s.units, &s.it, &s.vcas, &s.head, &s.buf, &s.sw);
    let cells = vec![integrator, sampler, servo, pixel, biasgen];
    unique_names(&cells)?;
    t.table(budget::area_table(spec, &cells));
    let report = t.tables.iter().map(Printed::render).collect::<String>();
    Ok(Sizes {
        generator: "ibapixelsizer size".to_string(),
        spec: String::new(),
        default_spec: false,
        corner: spec.sizing.corner.clone(),
        kit: spec.kit.name.clone(),
        cells,
        trace: t.trace,
        report,
        switches: s.sw.choices.clone(),
    })
}

fn size_all(
    t: &mut Tracer,
    spec: &Spec,
    mim: &MimCoefficients,
    tables: &SizingTables,
    mm: &Mismatch,
    mims: budget::Mims,
) -> Result<Sized, String> {
    let timing = timing::size(t, spec);
    let mut units = biasgen::units(spec, tables, mm)?;
    let m2 = integrator::size_m2(spec, tables)?;
    let cap = |side: f64| (mim.ca_ff_per_um2 * side * side + 4.0 * mim.cp_ff_per_um * side) * 1e-15;
    let wiring_f = spec.integrator.c_int_wiring_ff * 1e-15;
    let fx = Fixed {
        nmos_unit: units.nmos,
        i_u_ua: units.i_ua,
        n_ref: units.n_ref,
        m2,
        c_int_f: mims.cint_units * cap(mims.side_um) + wiring_f,
        c_hold_f: mims.chold_units * cap(mims.side_um),
        t_int_s: timing.t_int_ns * 1e-9,
        t_frame_s: timing.t_frame_ns * 1e-9,
        mim: *mim,
        mims,
        wiring_f,
    };
    let unit_ins = |n: f64| {
        [
            ("m", n, ""),
            ("s", mims.side_um, "um"),
            ("Ca", mim.ca_ff_per_um2, "fF/um^2"),
            ("Cp", mim.cp_ff_per_um, "fF/um"),
        ]
    };
    t.add(
        "Cint.c_ff",
        mims.cint_units * cap(mims.side_um) * 1e15,
        "fF",
        "C = m (Ca s^2 + Cp 4 s), m = round(integrator.cint_pf / unit)",
        &unit_ins(mims.cint_units),
    );
    t.add(
        "Chold.c_ff",
        mims.chold_units * cap(mims.side_um) * 1e15,
        "fF",
        "C = m (Ca s^2 + Cp 4 s)",
        &unit_ins(mims.chold_units),
    );
    let (it, diodes) = integrator::search(spec, tables, mm, &fx)?;
    t.table(integrator::diode_table(spec, &diodes, it.k_d));
    integrator::trace(t, spec, tables, &fx, &it);
    let distance = mb_distance(t, spec, &it);
    t.table(distance);
    t.table(m1_type(spec, tables, &it)?);
    let sv = servo::size(spec, tables, &it, mm, units.pmos, units.i_ua, fx.t_frame_s)?;
    let vcas = biasgen::size_vcas(spec, tables, &m2, units.i_ua)?;
    let edges = headroom::other_edges(spec, tables, &it, &sv, &vcas, &units)?;
    let fits = |f: &sampler::FvfCorner| {
        edges
            .iter()
            .find(|e| e.0 == f.corner)
            .map(|e| e.2.min(f.hi) - e.1.max(f.lo) >= e.3 * (1.0 + lookup::MARGIN))
            .unwrap_or(false)
    };
    let fvf = sampler::size_fvf(spec, tables, units.fvf_nmos, units.i_ua, timing.t_window_ns, &fits)?;
    units.fvf_nmos.l_um = fvf.sink.l_um;
    sampler::trace(t, tables, &fvf, spec)?;
    let (mut sw, bounds) = switch_sizes(t, spec, tables, &fx, &fvf)?;
    servo::trace(t, tables, &sv)?;
    let head = headroom::size(spec, tables, &it, &fvf, &sv, &vcas, &units)?;
    let (buf, choice_table) = choose_switches(t, spec, tables, &units, &head, &fx, &mut sw, &bounds)?;
    vrst::trace(t, &buf);
    bias_traces(t, spec, tables, &units, &it, &vcas, &head)?;
    headroom::trace(t, &head, &units);
    t.table(headroom::table(&head, spec));
    t.table(sampler::range_table(&fvf, spec));
    t.table(servo::table(&sv, spec));
    t.table(vrst::table(&buf, spec));
    t.table(choice_table);
    Ok(Sized { timing, units, fx, it, m2, sw, fvf, sv, vcas, head, buf, mims })
}

/// The printed biases of the biasgen's devices, which check-sizes holds against
/// ngspice. Diodes are read at VDS = 0.3 V, the narrow table's least.
#[allow(clippy::too_many_arguments)]
fn bias_traces(
    t: &mut Tracer,
    spec: &Spec,
    tables: &SizingTables,
    u: &biasgen::Units,
    it: &Integrator,
    vcas: &biasgen::Vcas,
    head: &headroom::Headroom,
) -> Result<(), String> {
    let s = tables.sizing();
    let c = s.corner.clone();
    let i1 = spec.sizing.i_m1_ua;
    let feed = integrator::Drawn { ng: (it.k_d * i1 / u.i_ua).round() * u.nmos.ng, ..u.nmos };
    let ops = [
        ("MNREF", Kind::N, integrator::Drawn { ng: u.n_ref * u.nmos.ng, ..u.nmos }, 0.3, 0.0, u.n_ref * u.i_ua),
        ("MNB", Kind::N, feed, spec.sizing.mb_vds_v, 0.0, it.k_d * i1),
        ("MBD", Kind::P, it.diode(), 0.3, 0.0, it.k_d * i1),
        ("MPB", Kind::P, u.pmos, 0.3, 0.0, u.i_ua),
        ("MNF", Kind::N, u.fvf_nmos, 0.3, 0.0, u.i_ua),
        ("M2R", Kind::N, vcas.m2r, 0.3, spec.sizing.m1_vds_v, u.i_ua),
        ("MD", Kind::N, vcas.md, 0.3, 0.0, u.i_ua),
        ("MNRB", Kind::N, u.vrst_nmos, 0.3, 0.0, u.i_ua),
        ("MRV", Kind::P, head.diode, 0.6, 0.0, head.i_rep_ua),
        ("MNR", Kind::N, integrator::Drawn { ng: head.n_rep * u.fvf_nmos.ng, ..u.fvf_nmos }, 0.3, 0.0, head.i_rep_ua),
    ];
    for (name, kind, d, vds, vsb, i) in ops {
        let o = lookup::op(s, kind, d.finger, d.l_um, vds, vsb, i, d.w())?;
        lookup::bias(t, name, &o, &c, &format!("{} table", kind.model()));
    }
    Ok(())
}

//---- MB against its diode ----------------------------------------------------

/// MB and the VB diode lie a line's length apart and cannot be common-centroid:
/// the distance to the farthest pixel and MB's current error per 1 mV of
/// threshold difference, (gm/ID)(MB) x 1 mV, per judged corner.
fn mb_distance(t: &mut Tracer, spec: &Spec, it: &Integrator) -> Printed {
    let n = f64::from(spec.readout.pixels_per_line);
    let d = t.add(
        "mb.diode_distance_um",
        n * spec.pixel.pitch_um,
        "um",
        "N x pixel.pitch_um: the farthest pixel's MB from the VB diode, the biasgen at the line's end",
        &[("N", n, ""), ("pitch", spec.pixel.pitch_um, "um")],
    );
    let mut p = Printed::new(
        "MB against the VB diode a line away",
        &format!(
            "distance to the farthest pixel {} um; MB's current error per 1 mV of threshold difference between MB and \
                the diode is (gm/ID)(MB) x 1 mV",
            fmt_num(d)
        ),
        &["corner", "gm/ID(MB) 1/V", "error %/mV"],
    );
    for a in it.corners.iter().filter(|a| JUDGED_CORNERS.contains(&a.corner.as_str())) {
        let e = t.add(
            &format!("predict.{}.mb_error_pct_per_mv", a.corner),
            a.mb.row.gm_id_per_v * 0.1,
            "%/mV",
            "(gm/ID)(MB) x 1 mV",
            &[("gm/ID", a.mb.row.gm_id_per_v, "1/V")],
        );
        p.nums(&a.corner, &[a.mb.row.gm_id_per_v, e]);
    }
    p
}

//---- switches ----------------------------------------------------------------

/// Ron bounds of SR and SS in ohm; SA and SB have none.
struct Bounds {
    sr: f64,
    ss: f64,
}

fn switch_sizes(
    t: &mut Tracer,
    spec: &Spec,
    tables: &SizingTables,
    fx: &Fixed,
    fvf: &sampler::Fvf,
) -> Result<(build::SwitchSizes, Bounds), String> {
    let vdd = spec.supply.vdd_v;
    let v_nom = vdd - spec.sizing.mb_vds_v;
    let ln1k = 1000f64.ln();
    let sr_max = t.add(
        "SR.ron_max_kohm",
        spec.timing.t_reset_ns * 1e-9 / (ln1k * fx.c_int_f) / 1e3,
        "kohm",
        "Ron(SR) <= T_reset / (ln(1000) C_INT)",
        &[("T_reset", spec.timing.t_reset_ns, "ns"), ("C_INT", fx.c_int_f * 1e15, "fF")],
    ) * 1e3;
    let c_s = fx.c_int_f * fx.c_hold_f / (fx.c_int_f + fx.c_hold_f);
    let ss_max = t.add(
        "SS.ron_max_kohm",
        spec.timing.t_track_ns * 1e-9 / (ln1k * c_s) / 1e3,
        "kohm",
        "Ron(SS) <= t_track / (ln(1000) C_INT Chold / (C_INT + Chold))",
        &[("t_track", spec.timing.t_track_ns, "ns")],
    ) * 1e3;
    let c_l = spec.readout.line_load_pf * 1e-12;
    let sm_max = t.add(
        "SM.ron_max_kohm",
        0.1 * fvf.tau_max_ns * 1e-9 / c_l / 1e3,
        "kohm",
        "Ron(SM) C_L <= tau_max / 10",
        &[("tau_max", fvf.tau_max_ns, "ns")],
    ) * 1e3;
    let tg = |ct: &CornerTables, ng: f64| switches::ron_tg(ct, vdd, v_nom, ng);
    let sm_ron = |ct: &CornerTables, ng: f64| switches::ron_p(ct, vdd, v_nom + fvf.at(&ct.corner).vsg_f, ng);
    let sr = switches::least_fingers(tables, sr_max, &tg)?;
    let ss = switches::least_fingers(tables, ss_max, &tg)?;
    let sm = switches::least_fingers(tables, sm_max, &sm_ron)?;
    let (pc, pc_max) = biasgen::precharge_fingers(spec, tables)?;
    let narrow_um = tables.sizing().table(Kind::N, tables::Finger::Narrow).w_um;
    let sw =
        build::SwitchSizes { sa: 1.0, sb: 1.0, sr, ss, sm, mg: 1.0, precharge: pc, narrow_um, choices: Vec::new() };

    let mut p = Printed::new(
        "Switches: Ron per judged corner (kohm)",
        &format!(
            "transmission gates at V = VDD - sizing.mb_vds_v = {} V, SM at the FVF's output, the precharge NMOS to \
                VSS; fingers of {} um at L = {} um",
            fmt_num(v_nom),
            fmt_num(narrow_um),
            fmt_num(switches::SWITCH_L_UM)
        ),
        &["switch", "fingers", "tt_27", "tt_45", "ff_27", "ff_45", "ss_27", "ss_45", "bound"],
    );
    let big = f64::INFINITY;
    switches::row(&mut p, "SA", sw.sa, big, tables, &tg)?;
    switches::row(&mut p, "SB", sw.sb, big, tables, &tg)?;
    switches::row(&mut p, "SR", sr, sr_max, tables, &tg)?;
    switches::row(&mut p, "SS", ss, ss_max, tables, &tg)?;
    switches::row(&mut p, "SM", sm, sm_max, tables, &sm_ron)?;
    switches::row(&mut p, "precharge", pc, pc_max, tables, &|ct, ng| switches::ron_n_to_vss(ct, vdd, ng))?;
    t.table(p);
    Ok((sw, Bounds { sr: sr_max, ss: ss_max }))
}

/// The choice per switch and the V_rst buffer, which models SR as chosen. An
/// NMOS alone that the reset residue would take past its cap turns SR back
/// into a gate.
#[allow(clippy::too_many_arguments)]
fn choose_switches(
    t: &mut Tracer,
    spec: &Spec,
    tables: &SizingTables,
    units: &biasgen::Units,
    head: &headroom::Headroom,
    fx: &Fixed,
    sw: &mut build::SwitchSizes,
    bounds: &Bounds,
) -> Result<(vrst::Buffer, Printed), String> {
    let ranges = int_ranges(head);
    let mut verdicts = Vec::new();
    for (name, bound) in [("SA", f64::INFINITY), ("SB", f64::INFINITY), ("SR", bounds.sr), ("SS", bounds.ss)] {
        verdicts.push((name, switch_verdict(spec, tables, &ranges, bound, name)?));
    }

    // the buffer's transient holds SR as drawn
    let c_int_at = |corner: &str| fx.c_int_at(corner);
    let size_buffer = |style, floor| {
        vrst::size(spec, tables, units, head, &units.vrst_nmos, &units.fvf_nmos, &c_int_at, style, floor)
    };
    let sr = &mut verdicts.iter_mut().find(|(n, _)| *n == "SR").ok_or("no verdict for SR")?.1;
    let mut buf = match sr.style {
        SwitchStyle::NmosOnly => size_buffer(SwitchStyle::NmosOnly, sr.nmos_fingers)?,
        SwitchStyle::Gate => size_buffer(SwitchStyle::Gate, 1.0)?,
    };
    if buf.sr_style == SwitchStyle::NmosOnly {
        sr.nmos_fingers = buf.sr_fingers;
        if buf.sr_fingers > sr.cap {
            sr.style = SwitchStyle::Gate;
            sr.reason = format!(
                "the reset residue needs {} fingers of NMOS alone, over the cap of {}",
                fmt_num(buf.sr_fingers),
                fmt_num(sr.cap)
            );
            buf = size_buffer(SwitchStyle::Gate, 1.0)?;
        }
    }
    sw.sr = buf.sr_fingers;
    sw.choices = switch_choices(sw, &verdicts)?;
    switch_biases(t, spec, tables, sw)?;
    let table = switch_table(t, spec, tables, &ranges, sw, &verdicts)?;
    Ok((buf, table))
}

/// SR's printed biases at VDD - sizing.mb_vds_v, its PMOS only where it has one
fn switch_biases(t: &mut Tracer, spec: &Spec, tables: &SizingTables, sw: &build::SwitchSizes) -> Result<(), String> {
    let vdd = spec.supply.vdd_v;
    let v_nom = vdd - spec.sizing.mb_vds_v;
    let s = tables.sizing();
    let o = switches::switch_op(s, Kind::N, vdd - v_nom, v_nom, sw.sr)?;
    lookup::bias(t, "SRN", &o, &s.corner, "Ron look-up: sg13_lv_nmos narrow table at VDS 0.1 V");
    if sw.style("SR") == SwitchStyle::Gate {
        let o = switches::switch_op(s, Kind::P, v_nom, vdd - v_nom, sw.sr)?;
        lookup::bias(t, "SRP", &o, &s.corner, "Ron look-up: sg13_lv_pmos narrow table at VDS 0.1 V");
    }
    Ok(())
}

//---- NMOS alone or transmission gate -----------------------------------------

/// INT's range at every table corner, V_rst + residual +- (swing + 3 sigma of
/// the servo's offset). D follows INT while SA is closed and V_rst lies inside
/// it, so SA, SB, SR and SS all see this range.
fn int_ranges(head: &headroom::Headroom) -> Vec<switches::NodeRange> {
    head.corners
        .iter()
        .map(|c| {
            let (mid, half) = (c.v_rst + c.residual, c.swing + c.offset);
            switches::NodeRange { corner: c.corner.clone(), lo: mid - half, hi: mid + half }
        })
        .collect()
}

/// Ron of a transmission gate at its worst over a corner's node range
fn gate_over(ct: &CornerTables, vdd: f64, ranges: &[switches::NodeRange], ng: f64) -> Result<f64, String> {
    let r = ranges.iter().find(|r| r.corner == ct.corner).ok_or_else(|| format!("no node range at {}", ct.corner))?;
    switches::worst_over(r.lo, r.hi, &|v| switches::ron_tg(ct, vdd, v, ng))
}

/// The rule's verdict for one switch. The gate's least fingers over the same
/// range set the NMOS alone's cap; a switch without a bound takes one.
fn switch_verdict(
    spec: &Spec,
    tables: &SizingTables,
    ranges: &[switches::NodeRange],
    bound: f64,
    name: &str,
) -> Result<switches::Verdict, String> {
    let vdd = spec.supply.vdd_v;
    let gate_fingers = if bound.is_finite() {
        switches::least_fingers(tables, bound, &|ct, ng| gate_over(ct, vdd, ranges, ng))
    } else {
        Ok(1.0)
    };
    let verdict = gate_fingers.and_then(|g| switches::nmos_or_gate(tables, vdd, bound, ranges, g));
    verdict.map_err(|e| format!("{name}: {e}"))
}

/// The choice per switch; an NMOS alone takes the rule's fingers.
fn switch_choices(
    sw: &mut build::SwitchSizes,
    verdicts: &[(&str, switches::Verdict)],
) -> Result<Vec<SwitchChoice>, String> {
    let mut out = Vec::new();
    for (name, v) in verdicts {
        let fingers = match *name {
            "SA" => &mut sw.sa,
            "SB" => &mut sw.sb,
            "SR" => &mut sw.sr,
            "SS" => &mut sw.ss,
            other => return Err(format!("{other} is not a switch that may be drawn NMOS alone")),
        };
        if v.style == SwitchStyle::NmosOnly {
            *fingers = v.nmos_fingers;
        }
        out.push(SwitchChoice { name: name.to_string(), style: v.style, fingers: *fingers, reason: v.reason.clone() });
    }
    Ok(out)
}

/// The printed choice per switch, the NMOS alone and the gate over the same range
fn switch_table(
    t: &mut Tracer,
    spec: &Spec,
    tables: &SizingTables,
    ranges: &[switches::NodeRange],
    sw: &build::SwitchSizes,
    verdicts: &[(&str, switches::Verdict)],
) -> Result<Printed, String> {
    let vdd = spec.supply.vdd_v;
    let mut p = Printed::new(
        "Switches: NMOS alone or transmission gate",
        &format!(
            "Ron at its worst over INT's range V_rst + residual +- (swing + 3 sigma of the servo's offset), read at \
                {} points, and over the judged corners, against the bound / 1.2; the NMOS alone at its least \
                fingers under the bound, or at its cap of {} times the gate's least fingers, which keeps its \
                footprint under the gate's two devices before the NWell and ring it saves; the gate at the \
                fingers it is drawn with; a node above the narrow table's greatest VSB is not judged, because the \
                clamped look-up reads the NMOS alone's Ron too low there",
            switches::RANGE_POINTS,
            fmt_num(switches::NMOS_CAP_FACTOR)
        ),
        &[
            "switch",
            "bound kohm",
            "NMOS fingers",
            "worst corner",
            "Ron NMOS kohm",
            "TG fingers",
            "Ron TG kohm",
            "choice",
            "reason",
        ],
    );
    for (name, v) in verdicts {
        let choice = sw.choices.iter().find(|c| c.name == *name).ok_or_else(|| format!("no choice for {name}"))?;
        let gate_fingers = if choice.style == SwitchStyle::Gate { choice.fingers } else { v.gate_fingers };
        let tg = |ct: &CornerTables, v: f64, ng: f64| switches::ron_tg(ct, vdd, v, ng);
        let nmos = |ct: &CornerTables, v: f64, ng: f64| switches::ron_n(ct, vdd, v, ng);
        let (corner, ron_nmos) = switches::worst_corner(tables, ranges, v.nmos_fingers, &nmos)?;
        let (tg_corner, ron_tg) = switches::worst_corner(tables, ranges, gate_fingers, &tg)?;
        let over = "worst over INT's range and the judged corners";
        t.add(
            &format!("{name}.ron_nmos_kohm"),
            ron_nmos / 1e3,
            "kohm",
            &format!("NMOS alone, {over}, at {corner}"),
            &[("fingers", v.nmos_fingers, "")],
        );
        t.add(
            &format!("{name}.ron_tg_kohm"),
            ron_tg / 1e3,
            "kohm",
            &format!("transmission gate, {over}, at {tg_corner}"),
            &[("fingers", gate_fingers, "")],
        );
        let bound = if v.bound.is_finite() { fmt_sig(v.bound / 1e3, 4) } else { "none".to_string() };
        p.cells(&[
            name.to_string(),
            bound,
            fmt_num(v.nmos_fingers),
            corner,
            fmt_sig(ron_nmos / 1e3, 4),
            fmt_num(gate_fingers),
            fmt_sig(ron_tg / 1e3, 4),
            choice.style.label().to_string(),
            choice.reason.clone(),
        ]);
    }
    Ok(p)
}

//---- M1's type ---------------------------------------------------------------

/// M1 alone at G as an NMOS and as a PMOS of the same W, L and current: the
/// quieter type at the worst judged corner is chosen. The integrator is drawn for
/// an NMOS M1, so a PMOS choice is an error.
fn m1_type(spec: &Spec, tables: &SizingTables, it: &Integrator) -> Result<Printed, String> {
    let ap = Band { lo: spec.bands.ap_low_hz, hi: spec.bands.ap_high_hz };
    let (w, l, i) = (it.m1.w(), it.m1.l_um, spec.sizing.i_m1_ua);
    let mut p = Printed::new(
        "M1's type",
        &format!(
            "M1 alone at G, W = {} um, L = {} um, {} uA; VGS is G's level (headroom of the servo's output)",
            fmt_num(w),
            fmt_num(l),
            fmt_num(i)
        ),
        &["corner", "NMOS uVrms", "PMOS uVrms", "NMOS VGS", "PMOS VSG"],
    );
    let (mut wn, mut wp): (f64, f64) = (0.0, 0.0);
    for ct in tables.judged() {
        let j = i * 1e-6 / (w * 1e-6);
        let n = lookup::noise(ct, Kind::N, w, l, spec.sizing.m1_vds_v, j)?;
        let pm = lookup::noise(ct, Kind::P, w, l, spec.sizing.m1_vds_v, j)?;
        let (vn, vp) = (noise::band(n.0, n.1, ap) * 1e6, noise::band(pm.0, pm.1, ap) * 1e6);
        let on = lookup::op(ct, Kind::N, it.m1.finger, l, spec.sizing.m1_vds_v, 0.0, i, w)?;
        let op_p = lookup::op(ct, Kind::P, it.m1.finger, l, spec.sizing.m1_vds_v, 0.0, i, w)?;
        p.nums(&ct.corner, &[vn, vp, on.vgs(), op_p.vgs()]);
        wn = wn.max(vn);
        wp = wp.max(vp);
    }
    if wp < wn {
        return Err(format!(
            "M1's type: a PMOS M1 is quieter ({} against {} uVrms), but the integrator is drawn for an NMOS M1",
            fmt_sig(wp, 4),
            fmt_sig(wn, 4)
        ));
    }
    p.note = format!(
        "{}; NMOS chosen: {} uVrms against {} uVrms at the worst corner",
        p.note,
        fmt_sig(wn, 4),
        fmt_sig(wp, 4)
    );
    Ok(p)
}

//---- budgets -----------------------------------------------------------------

fn budgets(t: &mut Tracer, spec: &Spec, tables: &SizingTables, mm: &Mismatch, s: &Sized) -> Result<(), String> {
    let plan = Plan {
        spec,
        units: &s.units,
        fvf: &s.fvf,
        servo: &s.sv,
        head: &s.head,
        k_d: s.it.k_d,
        buffer: &|c| s.buf.at(c).i_ua,
        i_cas_ua: s.units.i_ua,
        t_frame_ns: s.timing.t_frame_ns,
        t_slot_ns: s.timing.t_slot_ns,
    };
    let tol = spec.bias.i_ref_tol_pct / 100.0;
    let greatest_i = plan.current("ff_45", 1.0 + tol).total();
    t.table(budget::current_table(&plan));
    if greatest_i > spec.pixel.i_max_ua {
        return Err(format!(
            "row 1 (supply current): {} uA predicted at ff_45 with the greatest reference current, over \
                pixel.i_max_ua = {} uA",
            fmt_sig(greatest_i, 4),
            fmt_num(spec.pixel.i_max_ua)
        ));
    }
    let st = settle_table(t, spec, tables, s, &plan)?;
    let (noise_ap, noise_lfp) = noise_rows(t, spec, s)?;
    t.table(integrator::gain_table(spec, tables, mm, &s.fx, &s.it)?);
    t.table(budget::mim_table(spec, &s.mims));
    let faults = budget::fault_table(t, spec, tables, mm, &s.fx, &s.it, &s.sv, &s.units)?;
    t.table(faults);
    margins(t, spec, s, greatest_i, &st, noise_ap, noise_lfp)
}

/// Settling and crosstalk at ss_45 with the least reference current and at
/// ff_45 with the greatest (review D5).
fn settle_table(
    t: &mut Tracer,
    spec: &Spec,
    tables: &SizingTables,
    s: &Sized,
    plan: &Plan,
) -> Result<budget::Settle, String> {
    let vdd = spec.supply.vdd_v;
    let tol = spec.bias.i_ref_tol_pct / 100.0;
    let at = |corner: &str, least: bool| -> Result<budget::Settle, String> {
        let ct = tables.at(corner)?;
        let v_out = s.head.corners.iter().find(|c| c.corner == corner).map(|c| c.v_rst).unwrap_or(f64::NAN)
            + s.fvf.at(corner).vsg_f;
        let ron_sm = switches::ron_p(ct, vdd, v_out, s.sw.sm)?;
        let ron_pc = switches::ron_n_to_vss(ct, vdd, s.sw.precharge)?;
        let f = s.fvf.at(corner);
        let tau = if least { f.tau_least_ns } else { f.tau_ns };
        let slew = f.rise_ns;
        Ok(budget::settle(spec, s.timing.t_window_ns, tau, slew, ron_sm, ron_pc))
    };
    let (ss, ff) = (at("ss_45", true)?, at("ff_45", false)?);
    let mut p = Printed::new(
        "Settling and crosstalk (rows 4 and 5; review D5)",
        &format!(
            "line precharged to VSS for {} ns, then SM closed for {} ns; t_settle = t_precharge + t_nov + t_rise + \
                ln(1000) (tau_FVF + Ron(SM) C_L), t_rise the line's rise from VSS at Ms's full current; B's residue \
                on the line at A's sample, floored at {} dB; the 150 ns boost is not built",
            fmt_num(spec.timing.t_precharge_ns),
            fmt_num(s.timing.t_window_ns),
            fmt_num(budget::RESIDUE_FLOOR_DB)
        ),
        &[
            "case",
            "tau_FVF ns",
            "Ron(SM) C_L ns",
            "t_rise ns",
            "t_settle ns",
            "precharge dB",
            "residue dB",
            "current uA",
        ],
    );
    p.nums(
        "ss_45 least",
        &[
            ss.tau_fvf_ns,
            ss.tau_sm_ns,
            ss.slew_ns,
            ss.t_settle_ns,
            ss.precharge_db,
            ss.residue_db,
            plan.current("ss_45", 1.0 - tol).total(),
        ],
    );
    p.nums(
        "ff_45 greatest",
        &[
            ff.tau_fvf_ns,
            ff.tau_sm_ns,
            ff.slew_ns,
            ff.t_settle_ns,
            ff.precharge_db,
            ff.residue_db,
            plan.current("ff_45", 1.0 + tol).total(),
        ],
    );
    t.table(p);
    t.add(
        "predict.ss_45.t_settle_ns",
        ss.t_settle_ns,
        "ns",
        "t_precharge + t_nov + t_rise + ln(1000) (tau_FVF + Ron(SM) C_L), least reference current",
        &[("t_rise", ss.slew_ns, "ns"), ("tau_FVF", ss.tau_fvf_ns, "ns")],
    );
    t.add(
        "predict.ss_45.residue_db",
        ss.residue_db,
        "dB",
        "B's residue at A's sample: precharge, then the FVF over SM's window",
        &[],
    );
    Ok(ss)
}

/// The noise budget; the worst AP and LFP totals as (corner, uVrms).
fn noise_rows(t: &mut Tracer, spec: &Spec, s: &Sized) -> Result<((String, f64), (String, f64)), String> {
    t.table(budget::noise_table(spec, &s.it, &s.sv));
    let totals = budget::noise_totals(&s.it, &s.sv);
    for (c, ap, lfp) in &totals {
        t.add(&format!("predict.{c}.noise_ap_uvrms"), *ap, "uVrms", "root sum of the noise budget's terms", &[]);
        t.add(&format!("predict.{c}.noise_lfp_uvrms"), *lfp, "uVrms", "root sum of the noise budget's terms", &[]);
    }
    let ap: Vec<(&str, f64)> = totals.iter().map(|(c, a, _)| (c.as_str(), *a)).collect();
    let lfp: Vec<(&str, f64)> = totals.iter().map(|(c, _, l)| (c.as_str(), *l)).collect();
    let (c_ap, w_ap) = greatest(&ap).ok_or("row 2 (noise): no AP noise figure, or one that is not a number")?;
    let (c_lfp, w_lfp) = greatest(&lfp).ok_or("LFP noise: no figure, or one that is not a number")?;
    if w_ap > spec.limits.noise_ap_uvrms {
        return Err(format!(
            "row 2 (noise): {} uVrms predicted at {c_ap}, over limits.noise_ap_uvrms = {} uVrms",
            fmt_sig(w_ap, 4),
            fmt_num(spec.limits.noise_ap_uvrms)
        ));
    }
    Ok(((c_ap.to_string(), w_ap), (c_lfp.to_string(), w_lfp)))
}

/// Every row at its worst corner with its margin.
fn margins(
    t: &mut Tracer,
    spec: &Spec,
    s: &Sized,
    greatest_i: f64,
    st: &budget::Settle,
    ap: (String, f64),
    lfp: (String, f64),
) -> Result<(), String> {
    let vdd = spec.supply.vdd_v;
    let judged = |c: &str| JUDGED_CORNERS.contains(&c);
    let f_low: Vec<(&str, f64)> =
        s.sv.corners.iter().filter(|c| judged(&c.corner)).map(|c| (c.corner.as_str(), c.f_low)).collect();
    let vds: Vec<(&str, f64)> = s
        .head
        .corners
        .iter()
        .filter(|c| judged(&c.corner))
        .map(|c| (c.corner.as_str(), c.v_d1.min(vdd - c.v_rst - c.residual - c.swing - c.offset)))
        .collect();
    let (c_f, w_f) = greatest(&f_low).ok_or("band_low: no f_low figure, or one that is not a number")?;
    let (c_v, w_v) = least(&vds).ok_or("m1_sat: no VDS figure, or one that is not a number")?;
    let mim_area = s.mims.area_um2();
    let l = &spec.limits;
    let rows: Vec<Margin> = vec![
        (
            "1 supply current".into(),
            greatest_i,
            "uA".into(),
            "ff_45 greatest".into(),
            spec.pixel.i_max_ua,
            upper(greatest_i, spec.pixel.i_max_ua),
        ),
        ("2 noise AP".into(), ap.1, "uVrms".into(), ap.0, l.noise_ap_uvrms, upper(ap.1, l.noise_ap_uvrms)),
        (
            "3 gain spread".into(),
            s.it.spread_pct,
            "%".into(),
            s.it.spread_corner.clone(),
            l.gain_spread_pct,
            upper(s.it.spread_pct, l.gain_spread_pct),
        ),
        (
            "4 crosstalk".into(),
            st.residue_db,
            "dB".into(),
            "ss_45 least".into(),
            l.crosstalk_db,
            upper_db(st.residue_db, l.crosstalk_db),
        ),
        (
            "5 settling".into(),
            st.t_settle_ns,
            "ns".into(),
            "ss_45 least".into(),
            l.settle_ns,
            upper(st.t_settle_ns, l.settle_ns),
        ),
        (
            "6 MIM area".into(),
            mim_area,
            "um^2".into(),
            "layout".into(),
            spec.pixel.pitch_um.powi(2),
            upper(mim_area, spec.pixel.pitch_um.powi(2)),
        ),
        ("band_low".into(), w_f, "Hz".into(), c_f.into(), l.band_low_hz, upper(w_f, l.band_low_hz)),
        ("m1_sat".into(), w_v, "V".into(), c_v.into(), M1_SAT_V, lower(w_v, M1_SAT_V)),
        ("LFP noise (stretch)".into(), lfp.1, "uVrms".into(), lfp.0, LFP_LIMIT_UVRMS, upper(lfp.1, LFP_LIMIT_UVRMS)),
    ];
    for (row, v, _, _, _, m) in &rows {
        let key = row.split_whitespace().collect::<Vec<_>>().join("_").replace(['(', ')'], "");
        t.add(
            &format!("margin.{key}_pct"),
            m * 100.0,
            "%",
            "margin of the row at its worst corner",
            &[("figure", *v, "")],
        );
    }
    t.table(budget::margin_table(&rows));
    Ok(())
}

/// The locked rows m1_sat (least |VDS| of M1 and MB) and the LFP stretch row.
pub const M1_SAT_V: f64 = 0.1;
pub const LFP_LIMIT_UVRMS: f64 = 12.0;

/// Instance names are trace keys, so they are unique over all cells.
fn unique_names(cells: &[Cell]) -> Result<(), String> {
    let mut seen = std::collections::BTreeSet::new();
    for c in cells {
        for d in &c.devices {
            if !seen.insert(d.name.clone()) {
                return Err(format!("instance {} appears twice among the cells", d.name));
            }
        }
    }
    Ok(())
}
