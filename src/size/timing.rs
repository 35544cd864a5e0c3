//------------------------------------------------------------------------------
// timing.rs  frame, slot and switch edges of one pixel
//------------------------------------------------------------------------------

use super::trace::{Printed, Tracer};
use crate::num::fmt_num;
use crate::spec::Spec;

/// One phase signal of the pixel: high while its switch is closed, except SELN,
/// which drives the PMOS SM and is low while SM is closed.
#[derive(Debug, Clone, PartialEq)]
pub struct Phase {
    pub signal: &'static str,
    pub switch: &'static str,
    /// Closing and opening times in ns from the frame start (SS opening), taken
    /// modulo the frame; `close` may be later than `open` for a phase that is
    /// closed across the frame edge.
    pub close_ns: f64,
    pub open_ns: f64,
    pub active_low: bool,
}

/// The pixel's frame.
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub t_frame_ns: f64,
    pub t_slot_ns: f64,
    pub t_dump_ns: f64,
    pub t_int_ns: f64,
    /// SM closed time: the FVF settles the line in it.
    pub t_window_ns: f64,
    /// From the slot start to A's sample (SM opens).
    pub t_sample_ns: f64,
    pub t_precharge_ns: f64,
    pub phases: Vec<Phase>,
}

impl Timing {
    pub fn phase(&self, signal: &str) -> Option<&Phase> {
        self.phases.iter().find(|p| p.signal == signal)
    }
}

//---- edges -------------------------------------------------------------------

pub fn size(t: &mut Tracer, spec: &Spec) -> Timing {
    let tm = &spec.timing;
    let n = f64::from(spec.readout.pixels_per_line);
    let slot = spec.readout.slot_us * 1000.0;
    t.add("supply.vdd_v", spec.supply.vdd_v, "V", "spec supply.vdd_v", &[]);
    t.add("timing.pixels", n, "", "spec readout.pixels_per_line", &[]);
    t.add("timing.t_slot_ns", slot, "ns", "spec readout.slot_us", &[]);
    let frame = t.add("timing.t_frame_us", n * slot / 1000.0, "us", "T_f = N * T_slot", &[("N", n, ""), ("T_slot", slot, "ns")]) * 1000.0;
    let (nov, ov, reset) = (tm.t_nov_ns, tm.t_ov_ns, tm.t_reset_ns);

    // dump sequence after SS opens at 0
    let sb_close = nov;
    let sa_open = sb_close + ov;
    let sr_close = sa_open + nov;
    let sr_open = sr_close + reset;
    let sa_close = sr_open + nov;
    let sb_open = sa_close + ov;
    let ins = [("t_nov", nov, "ns"), ("t_ov", ov, "ns"), ("t_reset", reset, "ns")];
    let dump = t.add("timing.t_dump_ns", sb_open, "ns", "T_dump = t_nov + t_ov + t_nov + t_reset + t_nov + t_ov (SS opens .. SB opens)", &ins);
    let t_int = t.add("timing.t_int_us", (frame - dump) / 1000.0, "us", "T_int = T_f - T_dump (SB opens .. SS opens)", &[("T_f", frame, "ns"), ("T_dump", dump, "ns")]) * 1000.0;

    // read slot of the pixel right after its sample
    let pre = tm.t_precharge_ns;
    let sm_close = pre + nov;
    let sm_open = slot - nov;
    let window = t.add("timing.t_window_ns", sm_open - sm_close, "ns", "SM closed: T_slot - t_precharge - 2 t_nov", &[("T_slot", slot, "ns"), ("t_precharge", pre, "ns"), ("t_nov", nov, "ns")]);

    let phase = |signal, switch, close_ns, open_ns, active_low| Phase { signal, switch, close_ns, open_ns, active_low };
    let phases = vec![
        phase("PHS", "SS", frame - tm.t_track_ns, 0.0, false),
        phase("PHB", "SB", sb_close, sb_open, false),
        phase("PHA", "SA", sa_close, sa_open, false),
        phase("PHR", "SR", sr_close, sr_open, false),
        phase("EN", "FVF bias", 0.0, slot, false),
        phase("PHP", "precharge", 0.0, pre, false),
        phase("SELN", "SM", sm_close, sm_open, true),
    ];
    for p in &phases {
        let key = p.signal.to_ascii_lowercase();
        t.add(&format!("timing.{key}_close_ns"), p.close_ns, "ns", &format!("{} closes", p.switch), &[]);
        t.add(&format!("timing.{key}_open_ns"), p.open_ns, "ns", &format!("{} opens", p.switch), &[]);
    }
    let timing = Timing { t_frame_ns: frame, t_slot_ns: slot, t_dump_ns: dump, t_int_ns: t_int, t_window_ns: window, t_sample_ns: sm_open, t_precharge_ns: pre, phases };
    t.table(table(&timing, spec));
    timing
}

/// The printed timing table: every edge of pixel 0; pixel i is later by i slots.
fn table(tm: &Timing, spec: &Spec) -> Printed {
    let mut p = Printed::new(
        "Timing table (ns from SS opening; pixel i is i slots later)",
        &format!(
            "T_f = {} ns, T_slot = {} ns, T_int = {} ns, SM closed {} ns of the slot; SB closes t_nov after SS opens and opens t_ov after SA closes",
            fmt_num(tm.t_frame_ns),
            fmt_num(tm.t_slot_ns),
            fmt_num(tm.t_int_ns),
            fmt_num(tm.t_window_ns)
        ),
        &["switch", "signal", "closes", "opens", "closed for"],
    );
    let _ = spec;
    let mut rows: Vec<&Phase> = tm.phases.iter().collect();
    rows.sort_by(|a, b| a.close_ns.total_cmp(&b.close_ns));
    for ph in rows {
        let span = (ph.open_ns - ph.close_ns).rem_euclid(tm.t_frame_ns);
        let signal = if ph.active_low { format!("{} (low)", ph.signal) } else { ph.signal.to_string() };
        p.cells(&[ph.switch.to_string(), signal, fmt_num(ph.close_ns), fmt_num(ph.open_ns), fmt_num(span)]);
    }
    p
}
