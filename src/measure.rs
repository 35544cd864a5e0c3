//------------------------------------------------------------------------------
// measure.rs  settling time of a held output into the line
//------------------------------------------------------------------------------

use crate::sim::read_wrdata;
use std::path::Path;

/// The band around the final value, a fraction of the step.
pub const BAND: f64 = 1e-3;

/// A waveform: time in s, value in V.
#[derive(Debug, Clone, PartialEq)]
pub struct Wave {
    pub t: Vec<f64>,
    pub v: Vec<f64>,
}

/// Reads `column` of an ngspice wrdata file against its first column (time). A
/// missing file or column, a garbled number, fewer than three points or a time
/// that does not rise is an error naming the file.
pub fn read_wave(path: &Path, column: &str) -> Result<Wave, String> {
    let label = path.display().to_string();
    let d = read_wrdata(path)?;
    let t = d.column(&d.names[0]).map_err(|e| format!("{label}: {e}"))?;
    let v = d.column(column).map_err(|e| format!("{label}: {e}"))?;
    if t.len() < 3 {
        return Err(format!("{label}: {} points, a waveform needs at least 3", t.len()));
    }
    if let Some(k) = (1..t.len()).find(|&k| t[k] <= t[k - 1]) {
        return Err(format!("{label}: time does not rise at point {k} ({} s after {} s)", t[k], t[k - 1]));
    }
    Ok(Wave { t, v })
}

/// The value at time `at`, linear between samples.
pub fn value_at(w: &Wave, at: f64) -> Result<f64, String> {
    if !(at >= w.t[0] && at <= w.t[w.t.len() - 1]) {
        return Err(format!("time {at} s is outside the waveform's {} s to {} s", w.t[0], w.t[w.t.len() - 1]));
    }
    let k = w.t.partition_point(|&x| x < at).max(1);
    let (t0, t1, v0, v1) = (w.t[k - 1], w.t[k], w.v[k - 1], w.v[k]);
    Ok(v0 + (v1 - v0) * (at - t0) / (t1 - t0))
}

/// The settled value as a line in time, v_final(t) = at + slope t: a held value
/// drifts slowly (leakage onto the hold capacitor), and the band follows it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Final {
    pub at: f64,
    pub slope: f64,
}

impl Final {
    pub fn value(&self, t: f64) -> f64 {
        self.at + self.slope * t
    }
}

/// Settling time in s from `start`: the last time the waveform leaves the band of
/// BAND times the step |v_final(start) - v(start)| around v_final(t), linear
/// between samples. A waveform that ends outside the band reads its whole length
/// after `start` plus one sample, so that it is longer than any settled one.
pub fn settle_time(w: &Wave, start: f64, fin: Final) -> Result<f64, String> {
    let step = (fin.value(start) - value_at(w, start)?).abs();
    if !(step.is_finite() && step > 0.0) {
        return Err(format!("the step from {start} s to the final value {} V is zero or not a number", fin.value(start)));
    }
    let band = BAND * step;
    let first = w.t.partition_point(|&x| x < start);
    let err = |k: usize| w.v[k] - fin.value(w.t[k]);
    let out = |k: usize| err(k).abs() > band;
    let last = w.t.len() - 1;
    if out(last) {
        return Ok(w.t[last] - start + (w.t[last] - w.t[last - 1]));
    }
    let Some(k) = (first..last).rev().find(|&k| out(k)) else { return Ok(0.0) };
    // the crossing of the band's edge between samples k and k + 1
    let edge = if err(k) > 0.0 { band } else { -band };
    let (t0, t1, e0, e1) = (w.t[k], w.t[k + 1], err(k), err(k + 1));
    Ok(t0 + (t1 - t0) * (edge - e0) / (e1 - e0) - start)
}

/// The settled value of a companion run that has long settled: a least-squares
/// line through its samples, which the companion saves from late in its run only.
pub fn final_line(w: &Wave) -> Result<Final, String> {
    let n = w.t.len() as f64;
    let (mt, mv) = (w.t.iter().sum::<f64>() / n, w.v.iter().sum::<f64>() / n);
    let stt: f64 = w.t.iter().map(|t| (t - mt) * (t - mt)).sum();
    let stv: f64 = w.t.iter().zip(&w.v).map(|(t, v)| (t - mt) * (v - mv)).sum();
    if !(stt > 0.0) {
        return Err("the companion run's samples span no time".to_string());
    }
    let slope = stv / stt;
    Ok(Final { at: mv - slope * mt, slope })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// An RC step from 0 V to 1 V at `start`, sampled every `dt` up to `end`.
    pub fn rc(tau: f64, start: f64, end: f64, dt: f64) -> Wave {
        let n = ((end / dt).round() as usize) + 1;
        let t: Vec<f64> = (0..n).map(|k| k as f64 * dt).collect();
        let v = t.iter().map(|&x| if x <= start { 0.0 } else { 1.0 - (-(x - start) / tau).exp() }).collect();
        Wave { t, v }
    }

    fn flat(v: f64) -> Final {
        Final { at: v, slope: 0.0 }
    }

    /// The last `span` seconds of a waveform, as a companion run saves them.
    fn tail(w: &Wave, span: f64) -> Wave {
        let end = w.t[w.t.len() - 1];
        let k = w.t.partition_point(|&x| x < end - span);
        Wave { t: w.t[k..].to_vec(), v: w.v[k..].to_vec() }
    }

    #[test]
    fn rc_of_300_ns_reads_2072_ns() {
        // v_final from a companion 40 tau long; the slot's reading at 1 us would pass
        let w = rc(300e-9, 0.0, 12e-6, 1e-9);
        let fin = final_line(&tail(&w, 2e-6)).unwrap();
        let t = settle_time(&w, 0.0, fin).unwrap();
        assert!((t * 1e9 - 2072.3).abs() < 1.0, "{}", t * 1e9);
        assert!(t > 1000e-9);
    }

    #[test]
    fn just_inside_and_just_past_1000_ns() {
        // tau ln(1000) = 995 ns and 1002 ns
        let inside = rc(144e-9, 0.0, 6e-6, 1e-9);
        let past = rc(145e-9, 0.0, 6e-6, 1e-9);
        assert!(settle_time(&inside, 0.0, flat(1.0)).unwrap() < 1000e-9);
        assert!(settle_time(&past, 0.0, flat(1.0)).unwrap() > 1000e-9);
    }

    #[test]
    fn a_slot_that_ends_outside_the_band_reads_longer_than_the_slot() {
        let w = rc(300e-9, 0.0, 1e-6, 1e-9);
        assert!(settle_time(&w, 0.0, flat(1.0)).unwrap() > 1000e-9);
    }

    #[test]
    fn falling_steps_and_a_later_start() {
        let up = rc(100e-9, 200e-9, 3e-6, 1e-9);
        let down = Wave { t: up.t.clone(), v: up.v.iter().map(|x| 1.0 - x).collect() };
        let a = settle_time(&up, 200e-9, flat(1.0)).unwrap();
        let b = settle_time(&down, 200e-9, flat(0.0)).unwrap();
        assert!((a - b).abs() < 1e-12 && (a * 1e9 - 690.8).abs() < 1.0, "{a} {b}");
    }

    #[test]
    fn a_drift_of_the_held_value_moves_the_band_with_it() {
        // 0.2% of the step drifts over 12 us: against a flat final value the slot
        // never settles, against the companion's line it reads tau ln(1000)
        let mut w = rc(100e-9, 0.0, 12e-6, 1e-9);
        for (t, v) in w.t.iter().zip(w.v.iter_mut()) {
            *v += 1.7e-4 * t * 1e6;
        }
        let fin = final_line(&tail(&w, 2e-6)).unwrap();
        assert!((fin.slope - 170.0).abs() < 1.0, "{}", fin.slope);
        let t = settle_time(&w, 0.0, fin).unwrap();
        assert!((t * 1e9 - 690.8).abs() < 1.0, "{}", t * 1e9);
        let slot = Wave { t: w.t[..1001].to_vec(), v: w.v[..1001].to_vec() };
        assert!(settle_time(&slot, 0.0, flat(w.v[w.v.len() - 1])).unwrap() > 1000e-9);
    }

    #[test]
    fn a_zero_step_or_a_start_off_the_wave_fails() {
        let w = rc(100e-9, 0.0, 1e-6, 1e-9);
        assert!(settle_time(&w, 0.0, flat(0.0)).is_err());
        assert!(settle_time(&w, 2e-6, flat(1.0)).is_err());
        let one = Wave { t: vec![1e-6; 3], v: vec![1.0; 3] };
        assert!(final_line(&one).is_err());
    }

    #[test]
    fn a_garbled_or_truncated_waveform_fails() {
        let dir = std::env::temp_dir().join(format!("ibapix_measure_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let good = " time v(col)\n 0 0\n 1e-9 0.5\n 2e-9 0.7\n";
        let cases = [("short", " time v(col)\n 0 0\n 1e-9 0.5\n"), ("garbled", " time v(col)\n 0 0\n 1e-9 x0.5\n 2e-9 0.7\n"), ("cut", " time v(col)\n 0 0\n 1e-9 0.5\n 2e-9\n"), ("backwards", " time v(col)\n 0 0\n 2e-9 0.5\n 1e-9 0.7\n")];
        std::fs::write(dir.join("good.txt"), good).unwrap();
        assert!(read_wave(&dir.join("good.txt"), "v(col)").is_ok());
        assert!(read_wave(&dir.join("good.txt"), "v(out)").is_err());
        assert!(read_wave(&dir.join("missing.txt"), "v(col)").is_err());
        for (name, text) in cases {
            std::fs::write(dir.join(name), text).unwrap();
            assert!(read_wave(&dir.join(name), "v(col)").is_err(), "{name}");
        }
        let _ = std::fs::remove_dir_all(&dir);
    }
}
