//------------------------------------------------------------------------------
// benches.rs  settle testbench of the sampler
//------------------------------------------------------------------------------

use crate::num::{fmt_num, fmt_sig};
use crate::size::{Device, Sizes};
use std::fmt::Write as _;

/// Time after the start before the first phase edge, and every edge's rise.
const LEAD_NS: f64 = 10.0;
const EDGE_NS: f64 = 1.0;

/// The companion run keeps SM closed this long after the slot's start: at least
/// 10 us and far more than 30 tau of the FVF.
pub const COMPANION_NS: f64 = 12000.0;

/// The companion's last stretch, through which the settled value's line is fitted.
pub const COMPANION_FIT_NS: f64 = 2000.0;

/// Half the gain test's input step, each side of a held level.
const GAIN_STEP_V: f64 = 1e-3;

fn entry(sizes: &Sizes, key: &str) -> Result<f64, String> {
    sizes.trace_entry(key).map(|t| t.value).ok_or_else(|| format!("build/sizes.toml: no trace entry {key}"))
}

fn device<'a>(sizes: &'a Sizes, cell: &str, name: &str) -> Result<&'a Device, String> {
    sizes
        .cell(cell)
        .and_then(|c| c.devices.iter().find(|d| d.name == name))
        .ok_or_else(|| format!("build/sizes.toml: no device {name} in cell {cell}"))
}

/// A kit device of a cell, copied into the testbench on the given nets.
fn copy(sizes: &Sizes, cell: &str, name: &str, nets: &str) -> Result<String, String> {
    let d = device(sizes, cell, name)?;
    let p = |k: &str| d.param(k).ok_or_else(|| format!("{name}: no parameter {k}"));
    Ok(format!(
        "X{name} {nets} {} w={}u l={}u ng={} m=1",
        d.model,
        fmt_num(p("w")?),
        fmt_num(p("l")?),
        fmt_num(p("ng")?)
    ))
}

/// A PWL phase: `off` outside the given closed intervals, `on` inside them; each
/// edge's middle falls on the interval's end. `dc` is the level of the gain's
/// operating points.
fn phase(name: &str, node: &str, intervals: &[(String, String)], on: &str, off: &str, dc: &str) -> String {
    let half = EDGE_NS / 2.0;
    let mut pts = vec![format!("0 {off}")];
    for (a, b) in intervals {
        pts.push(format!("{{{a}-{half}n}} {off} {{{a}+{half}n}} {on}"));
        pts.push(format!("{{{b}-{half}n}} {on} {{{b}+{half}n}} {off}"));
    }
    format!("V{name} {node} 0 dc {dc} PWL({})", pts.join(" "))
}

/// Slot times in ns: the first slot's start, the second's and its SM window.
struct Slots {
    t_track: f64,
    s1: f64,
    s2: f64,
    sm_on: f64,
    sm_off: f64,
}

fn slots(sizes: &Sizes) -> Result<Slots, String> {
    let frame = entry(sizes, "timing.t_frame_us")? * 1000.0;
    let slot = entry(sizes, "timing.t_slot_ns")?;
    let t_track = frame - entry(sizes, "timing.phs_close_ns")?;
    let nov = entry(sizes, "timing.pha_close_ns")? - entry(sizes, "timing.phr_open_ns")?;
    let sm_on = entry(sizes, "timing.seln_close_ns")?;
    let sm_off = entry(sizes, "timing.seln_open_ns")?;
    let s1 = LEAD_NS + t_track + nov;
    let s2 = s1 + slot + 2.0 * nov + t_track;
    Ok(Slots { t_track, s1, s2, sm_on, sm_off })
}

//---- settle deck --------------------------------------------------------------

/// The settle testbench: the sampler drives the line in two slots. The first
/// leaves the line at the far end of the held range; the second holds the near
/// end and is measured. A companion run keeps SM closed for COMPANION_NS to give
/// v_final. Both ends are run as cases low and high; the gain at both ends and
/// the droop over one frame are printed as figures.
pub fn settle_deck(sizes: &Sizes) -> Result<String, String> {
    let st = slots(sizes)?;
    let slot = entry(sizes, "timing.t_slot_ns")?;
    let frame = entry(sizes, "timing.t_frame_us")? * 1000.0;
    let pre = entry(sizes, "timing.php_open_ns")?;
    let nov = entry(sizes, "timing.pha_close_ns")? - entry(sizes, "timing.phr_open_ns")?;
    let span = entry(sizes, "headroom.hold_span_v")?;
    let i_u = entry(sizes, "biasgen.i_u_ua")?;
    let mut s = super::spice::deck_banner(
        "settle testbench: the sampler drives the 1 pF line in its slot",
        "settle.sp",
        "held output settling, FVF gain and droop",
    );
    let _ = writeln!(s, "* The biasgen's devices, the line load, the held input and the phases are");
    let _ = writeln!(s, "* testbench elements; the sampler is the device under test.");
    params(&mut s, &st, slot, span, nov);
    testbench(&mut s, sizes, &st, slot, pre, nov, i_u)?;
    control(&mut s, &st, slot, frame, span);
    let _ = writeln!(s, ".end");
    Ok(s)
}

fn ns(v: f64) -> String {
    format!("{}n", fmt_num((v * 1000.0).round() / 1000.0))
}

fn params(s: &mut String, st: &Slots, slot: f64, span: f64, nov: f64) {
    let _ = writeln!(s, "\n*---- parameters {}", "-".repeat(62));
    let _ = writeln!(s, ".param span  = {}", fmt_sig(span, 6));
    let _ = writeln!(s, ".param dvf   = {}", fmt_sig(span, 6));
    let _ = writeln!(s, ".param dvn   = {}", fmt_sig(-span, 6));
    let _ = writeln!(s, ".param dvop  = 0");
    let _ = writeln!(s, ".param tsw   = {}", ns(st.s1 + slot));
    let _ = writeln!(s, ".param ttrk2 = {}", ns(st.s1 + slot + nov));
    let _ = writeln!(s, ".param ts2   = {}", ns(st.s2));
    let _ = writeln!(s, ".param ten   = {}", ns(st.s2 + slot));
    let _ = writeln!(s, ".param tsm   = {}", ns(st.s2 + st.sm_off));
}

#[allow(clippy::too_many_arguments)]
fn testbench(s: &mut String, sizes: &Sizes, st: &Slots, slot: f64, pre: f64, nov: f64, i_u: f64) -> Result<(), String> {
    let _ = writeln!(s, "\n*---- supplies {}", "-".repeat(64));
    let _ = writeln!(s, "VDD vdd 0 {{vdd}}");
    let _ = writeln!(s, "VSS vss 0 0");
    let _ = writeln!(s, "\n*---- biasgen parts {}", "-".repeat(59));
    let _ = writeln!(s, "IU vdd vbf {}u", fmt_num(i_u));
    let _ = writeln!(s, "IUR vdd vbr {}u", fmt_num(i_u));
    let parts = [
        ("MNF", "vbf vbf vss vss"),
        ("MRV", "vrr vrr vdd vdd"),
        ("MLS", "vri vri vrr vrr"),
        ("MNR", "vri vbf vss vss"),
        ("MNRB", "vbr vbr vss vss"),
        ("MVF", "vrx vri vrst vrst"),
        ("MVS", "vrst vrx vdd vdd"),
        ("MVK", "vrx vbr vss vss"),
        ("CRI", "vdd vri vdd vdd"),
        ("MPRE", "col php vss vss"),
    ];
    for (name, nets) in parts {
        let _ = writeln!(s, "{}", copy(sizes, "biasgen", name, nets)?);
    }
    let _ = writeln!(s, "\n*---- line and held input {}", "-".repeat(53));
    let _ = writeln!(s, "CL col 0 1p");
    let _ = writeln!(s, "VDV intd 0 dc {{dvop}} PWL(0 {{dvf}} {{tsw}} {{dvf}} {{tsw+1n}} {{dvn}})");
    let _ = writeln!(s, "BINT int 0 V = V(vrst) + V(intd)");
    let _ = writeln!(s, "\n*---- phases {}", "-".repeat(66));
    let iv = |a: f64, b: f64| (ns(a), ns(b));
    let iv_p = |a: &str, b: &str| (a.to_string(), b.to_string());
    let track = [iv(LEAD_NS, LEAD_NS + st.t_track), ("ttrk2".to_string(), format!("ttrk2+{}", ns(st.t_track)))];
    let en = [iv(st.s1, st.s1 + slot), iv_p("ts2", "ten")];
    let sm = [iv(st.s1 + st.sm_on, st.s1 + st.sm_off), iv_p(&format!("ts2+{}", ns(st.sm_on)), "tsm")];
    let php = [iv(st.s1, st.s1 + pre), iv_p("ts2", &format!("ts2+{}", ns(pre)))];
    let sampler = sizes.cell("sampler").ok_or("build/sizes.toml: no cell `sampler`")?;
    let _ = writeln!(s, "{}", phase("PHS", "phs", &track, "{vdd}", "0", "{vdd}"));
    if sampler.ports.iter().any(|p| p == "PHSN") {
        let _ = writeln!(s, "{}", phase("PHSN", "phsn", &track, "0", "{vdd}", "0"));
    }
    let _ = writeln!(s, "{}", phase("EN", "en", &en, "{vdd}", "0", "{vdd}"));
    let _ = writeln!(s, "{}", phase("SELN", "seln", &sm, "0", "{vdd}", "0"));
    let _ = writeln!(s, "{}", phase("PHP", "php", &php, "{vdd}", "0", "0"));
    let _ = nov;
    let _ = writeln!(s, "\n*---- sampler {}", "-".repeat(65));
    let nets: Vec<String> = sampler.ports.iter().map(|p| p.to_ascii_lowercase()).collect();
    let _ = writeln!(s, "XDUT {} sampler", nets.join(" "));
    Ok(())
}

fn control(s: &mut String, st: &Slots, slot: f64, frame: f64, span: f64) {
    let (s2, end) = (st.s2, st.s2 + st.sm_off);
    let far = st.s2 + COMPANION_NS;
    let sp = fmt_sig(span, 6);
    let _ = writeln!(s, "\n.control");
    let _ = writeln!(s, "set num_threads=1");
    let _ = writeln!(s, "set wr_singlescale");
    let _ = writeln!(s, "set wr_vecnames");
    for (case, dvf, dvn) in [("low", sp.clone(), format!("-{sp}")), ("high", format!("-{sp}"), sp.clone())] {
        let _ = writeln!(s, "\n* case {case}: the slot holds the {case} end after the other end");
        let _ = writeln!(s, "alterparam dvf = {dvf}");
        let _ = writeln!(s, "alterparam dvn = {dvn}");
        let _ = writeln!(s, "alterparam ten = {}", ns(s2 + slot));
        let _ = writeln!(s, "alterparam tsm = {}", ns(end));
        let _ = writeln!(s, "reset");
        let _ = writeln!(s, "tran 0.1n {} {} 0.2n", ns(end - EDGE_NS / 2.0 - 1.0), ns(s2));
        let _ = writeln!(s, "wrdata settle_{case}.txt v(col)");
        let _ = writeln!(s, "alterparam ten = {}", ns(far + 100.0));
        let _ = writeln!(s, "alterparam tsm = {}", ns(far + 50.0));
        let _ = writeln!(s, "reset");
        let _ = writeln!(s, "tran 1n {} {} 1n", ns(far), ns(far - COMPANION_FIT_NS));
        let _ = writeln!(s, "wrdata final_{case}.txt v(col)");
    }
    gain(s, span);
    droop(s, st, frame, span);
    let _ = writeln!(s, ".endc");
}

/// The FVF's small-signal gain from INT (SS closed) to the line (SM closed) at
/// both ends of the held range, from a DC sweep 1 mV either side of each end.
/// Each gain is taken within its sweep's plot, so that no voltage is carried
/// across plots at the printed precision.
fn gain(s: &mut String, span: f64) {
    let _ = writeln!(s, "\n* gain at both ends");
    let step = fmt_sig(GAIN_STEP_V, 6);
    for (name, level) in [("lo", -span), ("hi", span)] {
        let _ = writeln!(s, "dc vdv {} {} {step}", fmt_sig(level - GAIN_STEP_V, 6), fmt_sig(level + GAIN_STEP_V, 6));
        let _ = writeln!(s, "let g{name} = (v(col)[2] - v(col)[0]) / {}", fmt_sig(2.0 * GAIN_STEP_V, 6));
        let _ = writeln!(s, "set g{name} = \"$&g{name}\"");
    }
    let _ = writeln!(s, "let gain_lo = $glo");
    let _ = writeln!(s, "let gain_hi = $ghi");
    let _ = writeln!(s, "if gain_lo < gain_hi");
    let _ = writeln!(s, "  let fvf_gain_min = gain_lo");
    let _ = writeln!(s, "else");
    let _ = writeln!(s, "  let fvf_gain_min = gain_hi");
    let _ = writeln!(s, "end");
    let _ = writeln!(s, "print gain_lo gain_hi fvf_gain_min");
}

/// The held value lost over one frame, with INT moved to the other end of the
/// range (the most voltage across SS), read after the first slot's activity.
fn droop(s: &mut String, st: &Slots, frame: f64, span: f64) {
    let open = LEAD_NS + st.t_track;
    let quiet = st.s2 - st.t_track;
    let _ = writeln!(s, "\n* droop over one frame");
    let _ = writeln!(s, "alterparam dvf = {}", fmt_sig(span, 6));
    let _ = writeln!(s, "alterparam dvn = {}", fmt_sig(-span, 6));
    let _ = writeln!(s, "alterparam tsw = {}", ns(open + 10.0));
    // the second track and slot move out of the frame that is read
    let _ = writeln!(s, "alterparam ttrk2 = {}", ns(open + 2.0 * frame));
    let _ = writeln!(s, "alterparam ts2 = {}", ns(open + 2.0 * frame));
    let _ = writeln!(s, "alterparam ten = {}", ns(open + 3.0 * frame));
    let _ = writeln!(s, "alterparam tsm = {}", ns(open + 3.0 * frame));
    let _ = writeln!(s, "reset");
    let _ = writeln!(s, "tran 1n {} 0 1n", ns(quiet + frame + 10.0));
    let _ = writeln!(s, "meas tran hold_a find v(hold) at={}", ns(quiet));
    let _ = writeln!(s, "meas tran hold_b find v(hold) at={}", ns(quiet + frame));
    let _ = writeln!(s, "let droop_uv = abs(hold_b - hold_a) * 1e6");
    let _ = writeln!(s, "print droop_uv");
}
