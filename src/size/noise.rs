//------------------------------------------------------------------------------
// noise.rs  band noise terms referred to G
//------------------------------------------------------------------------------

use super::tables::{kelvin, BOLTZMANN};
use crate::char::noise::band_rms;

/// A band in Hz.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Band {
    pub lo: f64,
    pub hi: f64,
}

/// S(f) = S_w + K/f through the densities at 10 Hz and 1 kHz, as band_rms fits it.
fn white_and_flicker(vn_10hz: f64, vn_1k: f64) -> (f64, f64) {
    let (s_lo, s_hi) = (vn_10hz * vn_10hz, vn_1k * vn_1k);
    let k = ((s_lo - s_hi) / (1.0 / 10.0 - 1.0 / 1000.0)).max(0.0);
    ((s_hi - k / 1000.0).max(0.0), k)
}

/// Vrms in a band of a density S_w + K/f.
pub fn band(vn_10hz: f64, vn_1k: f64, b: Band) -> f64 {
    band_rms(vn_10hz, vn_1k, b.lo, b.hi)
}

/// Vrms in a band of S_w + K/f through a first-order low-pass with corner fc.
pub fn low_passed(vn_10hz: f64, vn_1k: f64, fc: f64, b: Band) -> f64 {
    let (sw, k) = white_and_flicker(vn_10hz, vn_1k);
    white_low_passed(sw, fc, b) .hypot(flicker_low_passed(k, fc, b))
}

/// Vrms of a white density S_w (V^2/Hz) through a first-order low-pass.
pub fn white_low_passed(sw: f64, fc: f64, b: Band) -> f64 {
    (sw * fc * ((b.hi / fc).atan() - (b.lo / fc).atan())).sqrt()
}

fn flicker_low_passed(k: f64, fc: f64, b: Band) -> f64 {
    let prim = |f: f64| 0.5 * (f * f / (1.0 + (f / fc).powi(2))).ln();
    (k * (prim(b.hi) - prim(b.lo))).max(0.0).sqrt()
}

/// Thermal noise of a resistance in a band, Vrms.
pub fn resistor(r_ohm: f64, temp_c: f64, b: Band) -> f64 {
    (4.0 * BOLTZMANN * kelvin(temp_c) * r_ohm * (b.hi - b.lo)).sqrt()
}

/// Sampled kT/C noise referred to G: one sample's variance per frame, spread
/// evenly over 0 .. f_s/2, the band's share taken, divided by the gain.
pub fn ktc(temp_c: f64, caps_f: &[f64], gain: f64, f_sample: f64, b: Band) -> f64 {
    let var: f64 = caps_f.iter().map(|c| BOLTZMANN * kelvin(temp_c) / c).sum();
    (var * (b.hi - b.lo) / (f_sample / 2.0)).sqrt() / gain
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn low_pass_far_above_the_band_changes_nothing() {
        let b = Band { lo: 300.0, hi: 7500.0 };
        let plain = band(1e-6, 1e-7, b);
        let lp = low_passed(1e-6, 1e-7, 1e9, b);
        assert!((lp / plain - 1.0).abs() < 1e-6, "{lp} {plain}");
    }

    #[test]
    fn white_low_pass_by_hand() {
        // 1e-16 V^2/Hz through 1 Hz, over 0..inf: S*fc*pi/2
        let v = white_low_passed(1e-16, 1.0, Band { lo: 0.0, hi: 1e12 });
        assert!((v / (1e-16 * std::f64::consts::FRAC_PI_2).sqrt() - 1.0).abs() < 1e-6);
    }

    #[test]
    fn ktc_by_hand() {
        // kT/C of 1 pF at 27 C is 64.3 uVrms; a quarter of the Nyquist band halves it
        let v = ktc(27.0, &[1e-12], 1.0, 1.0, Band { lo: 0.0, hi: 0.125 });
        assert!((v / 32.17e-6 - 1.0).abs() < 1e-3, "{v}");
    }

    #[test]
    fn resistor_by_hand() {
        // 4kTR of 20 kohm at 27 C: 18.2 nV/rtHz
        let v = resistor(20e3, 27.0, Band { lo: 0.0, hi: 1.0 });
        assert!((v / 18.2e-9 - 1.0).abs() < 2e-3, "{v}");
    }
}
