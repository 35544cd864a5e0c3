//------------------------------------------------------------------------------
// measure.rs  settling time of a held output, its line sample frame to frame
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
        return Err(format!(
            "the step from {start} s to the final value {} V is zero or not a number",
            fin.value(start)
        ));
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

//---- frames ------------------------------------------------------------------

/// Frames that each run of the frames testbench reads
pub const FRAMES: usize = 12;

/// The last frames of a run, whose line samples are judged
pub const JUDGED: usize = 6;

/// Start of the lines that carry the frames testbench's line samples
pub const FRAME_TAG: &str = "frames:";

/// The line samples of one run in mV, frames 1 to FRAMES in order
#[derive(Debug, Clone, PartialEq)]
pub struct FrameRun {
    pub name: String,
    pub samples_mv: Vec<f64>,
}

/// The spread (greatest less least) of a run's judged samples and their mean
#[derive(Debug, Clone, PartialEq)]
pub struct FrameSpread {
    pub run: String,
    pub spread_mv: f64,
    pub line_mv: f64,
}

impl FrameSpread {
    /// The spread over the line level, in percent
    pub fn pct(&self) -> f64 {
        100.0 * self.spread_mv / self.line_mv
    }
}

/// Reads the lines "frames: RUN FRAME VALUE_MV" of a run's log, runs in the
/// order they first appear. Every run must hold frames 1 to FRAMES once each,
/// with a finite level above zero; a garbled line, a frame out of range or
/// twice, a missing frame or a log without such lines is an error naming
/// `source`. Other lines are left alone.
pub fn read_frames(text: &str, source: &str) -> Result<Vec<FrameRun>, String> {
    let mut runs: Vec<(String, Vec<Option<f64>>)> = Vec::new();
    for (n, line) in text.lines().enumerate() {
        let Some(rest) = line.trim().strip_prefix(FRAME_TAG) else { continue };
        let bad = |why: &str| format!("{source}:{}: {why}: '{}'", n + 1, line.trim());
        let words: Vec<&str> = rest.split_whitespace().collect();
        let [name, frame, value] = words[..] else { return Err(bad("not RUN FRAME VALUE_MV")) };
        if !name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
            return Err(bad("a run's name is lower case, digits and '_'"));
        }
        let frame: usize = frame.parse().map_err(|_| bad("a frame is a whole number"))?;
        if !(1..=FRAMES).contains(&frame) {
            return Err(bad(&format!("frames run from 1 to {FRAMES}")));
        }
        let value: f64 = value.parse().map_err(|_| bad("garbled level"))?;
        if !value.is_finite() || value <= 0.0 {
            return Err(bad("a line level is finite and above zero"));
        }
        let i = match runs.iter().position(|(r, _)| r == name) {
            Some(i) => i,
            None => {
                runs.push((name.to_string(), vec![None; FRAMES]));
                runs.len() - 1
            }
        };
        let slot = &mut runs[i].1[frame - 1];
        if slot.is_some() {
            return Err(bad("frame given twice"));
        }
        *slot = Some(value);
    }
    if runs.is_empty() {
        return Err(format!("{source}: no '{FRAME_TAG}' lines"));
    }
    runs.into_iter()
        .map(|(name, frames)| {
            let samples_mv = frames
                .iter()
                .enumerate()
                .map(|(k, v)| v.ok_or_else(|| format!("{source}: run {name} has no frame {}", k + 1)))
                .collect::<Result<Vec<f64>, String>>()?;
            Ok(FrameRun { name, samples_mv })
        })
        .collect()
}

/// The spread and mean of the last JUDGED samples of a run
pub fn frame_spread(run: &FrameRun) -> FrameSpread {
    let judged = &run.samples_mv[run.samples_mv.len() - JUDGED..];
    let hi = judged.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let lo = judged.iter().copied().fold(f64::INFINITY, f64::min);
    FrameSpread { run: run.name.clone(), spread_mv: hi - lo, line_mv: judged.iter().sum::<f64>() / JUDGED as f64 }
}

/// The spread that is the greatest part of its line level; the first of equals
pub fn worst_spread(spreads: &[FrameSpread]) -> Option<&FrameSpread> {
    spreads.iter().fold(None, |w: Option<&FrameSpread>, s| match w {
        Some(w) if w.pct() >= s.pct() => Some(w),
        _ => Some(s),
    })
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
        let cases = [
            ("short", " time v(col)\n 0 0\n 1e-9 0.5\n"),
            ("garbled", " time v(col)\n 0 0\n 1e-9 x0.5\n 2e-9 0.7\n"),
            ("cut", " time v(col)\n 0 0\n 1e-9 0.5\n 2e-9\n"),
            ("backwards", " time v(col)\n 0 0\n 2e-9 0.5\n 1e-9 0.7\n"),
        ];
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

    //---- frames --------------------------------------------------------------

    /// A log line of each sample, frames 1 to 12 of each run
    fn frames_log(runs: &[(&str, [f64; FRAMES])]) -> String {
        let mut out = String::from("Note: some other line\nvs = 1.08\n");
        for (name, samples) in runs {
            for (k, v) in samples.iter().enumerate() {
                out += &format!("frames: {name} {} {v}\n", k + 1);
            }
        }
        out
    }

    const STEADY: [f64; FRAMES] =
        [900.0, 1000.0, 1050.0, 1079.0, 1080.0, 1080.0, 1080.0, 1080.0, 1080.0, 1080.0, 1080.0, 1080.0];

    /// Frames 7 to 12 alternating by `step` mV about 1080 mV
    fn alternating(step: f64) -> [f64; FRAMES] {
        let mut s = STEADY;
        for (k, v) in s.iter_mut().enumerate().skip(FRAMES - JUDGED) {
            *v += if k % 2 == 0 { step / 2.0 } else { -step / 2.0 };
        }
        s
    }

    #[test]
    fn spread_against_a_hand_calculation() {
        // frames 7 to 12: 1081.0, 1079.9, 1080.4, 1080.0, 1080.2, 1079.5; frames 1
        // to 6 settle from 900 mV and are not judged. Spread 1081.0 - 1079.5 =
        // 1.5 mV, mean 6481.0 / 6 = 1080.1667 mV, 0.13887%.
        let mut s = STEADY;
        s[6..].copy_from_slice(&[1081.0, 1079.9, 1080.4, 1080.0, 1080.2, 1079.5]);
        let runs = read_frames(&frames_log(&[("rest", s)]), "hand").unwrap();
        let sp = frame_spread(&runs[0]);
        assert!((sp.spread_mv - 1.5).abs() < 1e-9, "{sp:?}");
        assert!((sp.line_mv - 1080.166_667).abs() < 1e-5, "{sp:?}");
        assert!((sp.pct() - 0.138_867).abs() < 1e-5, "{}", sp.pct());
    }

    #[test]
    fn just_under_and_just_past_a_tenth_of_a_percent() {
        // 0.1% of 1080 mV is 1.08 mV
        let under = frame_spread(&read_frames(&frames_log(&[("rest", alternating(1.07))]), "u").unwrap()[0]);
        let past = frame_spread(&read_frames(&frames_log(&[("rest", alternating(1.09))]), "p").unwrap()[0]);
        assert!(under.pct() < 0.1 && under.pct() > 0.099, "{}", under.pct());
        assert!(past.pct() > 0.1 && past.pct() < 0.101, "{}", past.pct());
    }

    #[test]
    fn the_worst_run_is_found_in_either_order() {
        let (wide, narrow) = (("plus", alternating(2.0)), ("rest", alternating(0.5)));
        for runs in [[wide, narrow], [narrow, wide]] {
            let spreads: Vec<FrameSpread> =
                read_frames(&frames_log(&runs), "order").unwrap().iter().map(frame_spread).collect();
            let w = worst_spread(&spreads).unwrap();
            assert_eq!(w.run, "plus", "{:?}", runs.map(|r| r.0));
            assert!((w.spread_mv - 2.0).abs() < 1e-9, "{w:?}");
        }
        assert!(worst_spread(&[]).is_none());
    }

    #[test]
    fn a_missing_garbled_or_doubled_frame_fails() {
        let good = frames_log(&[("rest", STEADY)]);
        assert!(read_frames(&good, "good").is_ok());
        let cases = [
            ("no lines", "vs = 1.08\n".to_string()),
            ("missing frame", good.replace("frames: rest 12 1080\n", "")),
            ("garbled", good.replace("frames: rest 9 1080", "frames: rest 9 1O80")),
            ("doubled", good.replace("frames: rest 9 1080", "frames: rest 8 1080")),
            ("frame 13", good.replace("frames: rest 9 1080", "frames: rest 13 1080")),
            ("cut line", good.replace("frames: rest 9 1080", "frames: rest 9")),
            ("not a level", good.replace("frames: rest 9 1080", "frames: rest 9 nan")),
            ("below zero", good.replace("frames: rest 9 1080", "frames: rest 9 -1080")),
        ];
        for (why, text) in cases {
            let e = read_frames(&text, "case.log").unwrap_err();
            assert!(e.contains("case.log"), "{why}: {e}");
        }
    }
}
