//------------------------------------------------------------------------------
// phases.rs  phase sources of the timing table for testbenches
//------------------------------------------------------------------------------

use crate::num::fmt_num;
use crate::size::Sizes;
use std::fmt::Write as _;

/// Rise and fall time of every phase source.
pub const EDGE_NS: f64 = 1.0;

/// (signal, complement for a transmission gate, active low, per pixel)
pub const SIGNALS: [(&str, Option<&str>, bool, bool); 7] = [
    ("PHA", Some("PHAN"), false, true),
    ("PHB", Some("PHBN"), false, true),
    ("PHR", Some("PHRN"), false, true),
    ("PHS", Some("PHSN"), false, true),
    ("EN", None, false, true),
    ("SELN", None, true, true),
    ("PHP", None, false, false),
];

fn entry(sizes: &Sizes, key: &str) -> Result<f64, String> {
    sizes.trace_entry(key).map(|t| t.value).ok_or_else(|| format!("build/sizes.toml: no trace entry {key}"))
}

/// One PULSE source whose 50% crossings fall on `close` and `open` (ns) in a
/// period `per`; `on` and `off` are the levels while closed and open.
pub fn pulse(name: &str, node: &str, close: f64, open: f64, per: f64, on: f64, off: f64) -> String {
    let span = (open - close).rem_euclid(per);
    let td = (close - EDGE_NS / 2.0).rem_euclid(per);
    format!(
        "V{name} {node} 0 PULSE({} {} {}n {}n {}n {}n {}n)",
        fmt_num(off),
        fmt_num(on),
        fmt_num(td),
        fmt_num(EDGE_NS),
        fmt_num(EDGE_NS),
        fmt_num(span - EDGE_NS),
        fmt_num(per)
    )
}

/// Sources for N pixels, pixel i i slots later; nodes are the lower-case signal
/// names with the pixel's index (pha0, phan0, ...), and php for the line. A
/// complement is driven only where the pixel has it as a port.
pub fn phases_deck(sizes: &Sizes) -> Result<String, String> {
    let pixel = sizes.cell("pixel").ok_or("build/sizes.toml: no cell `pixel`")?;
    let vdd = entry(sizes, "supply.vdd_v")?;
    let n = entry(sizes, "timing.pixels")? as usize;
    let slot = entry(sizes, "timing.t_slot_ns")?;
    let frame = entry(sizes, "timing.t_frame_us")? * 1000.0;
    let mut s = super::spice::deck_banner(
        "phase sources of the pixel's timing table",
        "phases.sp",
        &format!("switch phases of {n} pixels on one line"),
    );
    let _ = writeln!(s, "* Crossings of VDD/2 fall on the timing table's edges; edges of {} ns.", fmt_num(EDGE_NS));
    for (sig, comp, low, per_pixel) in SIGNALS {
        let key = sig.to_ascii_lowercase();
        let close = entry(sizes, &format!("timing.{key}_close_ns"))?;
        let open = entry(sizes, &format!("timing.{key}_open_ns"))?;
        let (on, off) = if low { (0.0, vdd) } else { (vdd, 0.0) };
        let _ = writeln!(s, "\n*---- {} {}", sig, "-".repeat(73 - sig.len()));
        if !per_pixel {
            let _ = writeln!(s, "{}", pulse(sig, &key, close, open, slot, on, off));
            continue;
        }
        for i in 0..n {
            let shift = i as f64 * slot;
            let _ = writeln!(
                s,
                "{}",
                pulse(&format!("{sig}{i}"), &format!("{key}{i}"), close + shift, open + shift, frame, on, off)
            );
            if let Some(c) = comp.filter(|c| pixel.ports.iter().any(|p| p == c)) {
                let ck = c.to_ascii_lowercase();
                let _ = writeln!(
                    s,
                    "{}",
                    pulse(&format!("{c}{i}"), &format!("{ck}{i}"), close + shift, open + shift, frame, off, on)
                );
            }
        }
    }
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pulse_crossings_on_the_edges() {
        // closes at 190, opens at 20 of a 4000 ns frame: closed for 3830 ns
        let p = pulse("PHA0", "pha0", 190.0, 20.0, 4000.0, 1.2, 0.0);
        assert_eq!(p, "VPHA0 pha0 0 PULSE(0 1.2 189.5n 1n 1n 3829n 4000n)");
        let q = pulse("SELN0", "seln0", 110.0, 990.0, 4000.0, 0.0, 1.2);
        assert_eq!(q, "VSELN0 seln0 0 PULSE(1.2 0 109.5n 1n 1n 879n 4000n)");
    }
}
