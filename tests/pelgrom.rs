//------------------------------------------------------------------------------
// pelgrom.rs  Pelgrom fit against the kit and synthetic samples
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::char::pelgrom::{self, SizeSigma};
use ibapixelsizer::sim::WrData;

//---- helpers -----------------------------------------------------------------

fn kit() -> std::path::PathBuf {
    pdk_root().join("ihp-sg13g2")
}

fn committed(device: &str) -> toml::Value {
    let v: toml::Value = toml::from_str(&std::fs::read_to_string(root().join("data/pelgrom.toml")).unwrap()).unwrap();
    v["device"].as_array().unwrap().iter().find(|d| d["name"].as_str() == Some(device)).unwrap().clone()
}

fn ci(d: &toml::Value, k: &str) -> (f64, f64) {
    let a = d[k].as_array().unwrap();
    (a[0].as_float().unwrap(), a[1].as_float().unwrap())
}

//---- the kit's mismatch file -------------------------------------------------

#[test]
fn fitted_coefficients_against_the_kit_mismatch_file() {
    // The kit varies W and L as well as the mobility. For W = L their terms scale with
    // 1/sqrt(W L) too, so a pair's A_beta is sqrt(2 (factuo^2 + dw^2 + dl^2)).
    let text = std::fs::read_to_string(kit().join(pelgrom::KIT_MISMATCH_FILE)).unwrap();
    for device in ["sg13_lv_nmos", "sg13_lv_pmos"] {
        let (delvto, factuo, dw, dl) = pelgrom::kit_mismatch(&text, device).unwrap();
        let d = committed(device);

        // A_VT of a pair
        let a_vt_kit = 2f64.sqrt() * delvto * 1e3;
        let (lo, hi) = ci(&d, "a_vt_mv_um_ci95");
        assert!(lo <= a_vt_kit && a_vt_kit <= hi, "{device}: kit A_VT {a_vt_kit} mV um outside [{lo}, {hi}]");

        // A_beta of a pair
        let a_b_kit = 2f64.sqrt() * (factuo.powi(2) + (dw * 1e6).powi(2) + (dl * 1e6).powi(2)).sqrt() * 100.0;
        let (lo, hi) = ci(&d, "a_beta_pct_um_ci95");
        assert!(lo <= a_b_kit && a_b_kit <= hi, "{device}: kit A_beta {a_b_kit} % um outside [{lo}, {hi}]");

        // mobility term alone, below the interval
        let a_b_mu = 2f64.sqrt() * factuo * 100.0;
        assert!(a_b_mu < lo, "{device}: sqrt(2)*factuo = {a_b_mu} % um is inside [{lo}, {hi}]");
    }
}

#[test]
fn kit_file_reading_fails_on_a_missing_or_garbled_parameter() {
    let text = std::fs::read_to_string(kit().join(pelgrom::KIT_MISMATCH_FILE)).unwrap();
    let (d, _, _, _) = pelgrom::kit_mismatch(&text, "sg13_lv_nmos").unwrap();
    assert!((d - 0.0039).abs() < 1e-12);
    assert!(pelgrom::kit_mismatch(&text.replace("sg13g2_lv_nmos_delvto_mm", "x"), "sg13_lv_nmos").is_err());
    assert!(pelgrom::kit_mismatch(&text.replace("= 0.0039", "= 0.00x39"), "sg13_lv_nmos").is_err());
    assert!(pelgrom::kit_mismatch(&text, "nokit_nmos").is_err());
}

//---- synthetic samples -------------------------------------------------------

// fixed-seed Gaussian stream, LCG and Box-Muller
struct Rng(u64);
impl Rng {
    fn uniform(&mut self) -> f64 {
        self.0 = self.0.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        ((self.0 >> 11) as f64 + 0.5) / (1u64 << 53) as f64
    }
    fn gauss(&mut self) -> f64 {
        let (u, v) = (self.uniform(), self.uniform());
        (-2.0 * u.ln()).sqrt() * (2.0 * std::f64::consts::PI * v).cos()
    }
}

fn synthetic(a: f64, b: f64, wls: &[f64], n: usize, seed: u64) -> Vec<SizeSigma> {
    let mut r = Rng(seed);
    wls.iter()
        .map(|&wl| {
            let s = (a * a / wl + b * b).sqrt();
            let x: Vec<f64> = (0..n).map(|_| s * r.gauss()).collect();
            SizeSigma { wl_um2: wl, sigma: pelgrom::stdev(&x), n }
        })
        .collect()
}

#[test]
fn the_fit_returns_a_known_coefficient() {
    let wls = [0.49, 1.0, 4.0, 16.0, 36.0, 100.0];
    let f = pelgrom::fit(&synthetic(5.0, 0.0, &wls, 200, 7)).unwrap();
    assert!(f.a_only.lo <= 5.0 && 5.0 <= f.a_only.hi, "{:?}", f.a_only);
    assert!(!f.b_needed, "{:?}", f.b);
    // Exact sigmas give the coefficient exactly.
    let exact: Vec<SizeSigma> = wls.iter().map(|&wl| SizeSigma { wl_um2: wl, sigma: 3.0 / wl.sqrt(), n: 200 }).collect();
    assert!((pelgrom::fit(&exact).unwrap().a_only.value - 3.0).abs() < 1e-9);
}

// A 95% interval misses the true value in about 5% of draws, so the gate is the
// coverage over 400 fixed-seed draws. The single draw of seed 9 is one of the misses
// (A = 5.10 in [5.00, 5.20]), a listed miss that is printed and does not gate.
#[test]
fn the_fit_intervals_cover_known_coefficients() {
    let wls = [0.49, 1.0, 4.0, 16.0, 36.0, 100.0];
    let f = pelgrom::fit(&synthetic(5.0, 1.0, &wls, 2000, 9)).unwrap();
    let held = f.a_with_b.lo <= 5.0 && 5.0 <= f.a_with_b.hi;
    println!("listed miss (seed 9 draw): A = {:.3} in [{:.3}, {:.3}], holds 5.0: {held}", f.a_with_b.value, f.a_with_b.lo, f.a_with_b.hi);

    // coverage over 400 draws
    for (b, n) in [(0.0, 200), (1.0, 2000)] {
        let (mut ca, mut cb, mut needed) = (0, 0, 0);
        for k in 0..400u64 {
            let f = pelgrom::fit(&synthetic(5.0, b, &wls, n, k * 7919 + 1)).unwrap();
            let a = if b > 0.0 { f.a_with_b } else { f.a_only };
            ca += (a.lo <= 5.0 && 5.0 <= a.hi) as usize;
            cb += (f.b.lo <= b && b <= f.b.hi) as usize;
            needed += f.b_needed as usize;
        }
        assert!((360..=396).contains(&ca), "B {b}: A covered in {ca} of 400 draws");
        assert!((360..=400).contains(&cb), "B {b}: B covered in {cb} of 400 draws");
        if b > 0.0 {
            assert_eq!(needed, 400, "B = 1 mV must be found in every draw");
        } else {
            assert!(needed <= 20, "B = 0 found needed in {needed} of 400 draws");
        }
    }
}

#[test]
fn unequal_sigmas_in_both_orders_give_the_same_fit() {
    let s = synthetic(4.0, 0.0, &[0.5, 2.0, 10.0, 50.0], 300, 3);
    let mut r = s.clone();
    r.reverse();
    assert!(s[0].sigma != s[1].sigma);
    let (a, b) = (pelgrom::fit(&s).unwrap(), pelgrom::fit(&r).unwrap());
    assert!((a.a_only.value - b.a_only.value).abs() < 1e-12);
    assert!((a.a_with_b.value - b.a_with_b.value).abs() < 1e-9);
    assert_eq!(a.b_needed, b.b_needed);
}

#[test]
fn too_few_samples_or_sizes_or_a_bad_sigma_fail() {
    let s = synthetic(4.0, 0.0, &[0.5, 2.0, 10.0], 200, 5);
    assert!(pelgrom::fit(&s).is_ok());
    let mut few = s.clone();
    few[1].n = pelgrom::MIN_SAMPLES - 1;
    assert!(pelgrom::fit(&few).unwrap_err().contains("samples"));
    few[1].n = pelgrom::MIN_SAMPLES;
    assert!(pelgrom::fit(&few).is_ok());
    assert!(pelgrom::fit(&s[..2]).unwrap_err().contains("sizes"));
    let mut bad = s.clone();
    bad[0].sigma = f64::NAN;
    assert!(pelgrom::fit(&bad).is_err());
    bad[0].sigma = 0.0;
    assert!(pelgrom::fit(&bad).is_err());
    assert!(pelgrom::monte_carlo("sg13_lv_nmos", 0, pelgrom::MIN_SAMPLES - 1, &kit(), &pdk_root(), &scratch("pel_few"), 1).is_err());
}

//---- pair measurement --------------------------------------------------------

// EKV device: I = 2 n beta UT^2 ln^2(1 + exp((V - VT) / (2 n UT)))
fn ekv(v: f64, vt: f64, beta: f64) -> (f64, f64) {
    let (n, ut) = (1.3, 0.02585);
    let x = (v - vt) / (2.0 * n * ut);
    let l = (1.0 + x.exp()).ln();
    let i = 2.0 * n * beta * ut * ut * l * l;
    let gm = 2.0 * beta * ut * l * (x.exp() / (1.0 + x.exp()));
    (i, gm)
}

fn analytic_sweep(device: &str, dvt: f64, db: f64) -> WrData {
    let names: Vec<String> = std::iter::once("v-sweep".to_string())
        .chain(["xa", "xb"].iter().flat_map(|x| ["ids", "gm"].iter().map(move |q| format!("@n.{x}.n{device}[{q}]"))))
        .collect();
    let (vt, beta) = (0.35, 200e-6);
    let rows = (0..=200)
        .map(|k| {
            let v = k as f64 * 0.005;
            let (ia, ga) = ekv(v, vt + dvt / 2.0, beta * (1.0 + db / 2.0));
            let (ib, gb) = ekv(v, vt - dvt / 2.0, beta * (1.0 - db / 2.0));
            vec![v, ia, ga, ib, gb]
        })
        .collect();
    WrData { names, rows }
}

#[test]
fn the_pair_measurement_against_an_analytic_device() {
    // Within 3% only, because the two readings are not fully independent on an EKV curve.
    for (dvt, db) in [(3e-3, -0.01), (-2e-3, 0.02)] {
        let d = analytic_sweep("sg13_lv_nmos", dvt, db);
        let m = pelgrom::measure_pair(&d, "sg13_lv_nmos", 1.0, 1.0, 1, "analytic").unwrap();
        assert!((m.dvt_v / dvt - 1.0).abs() < 0.03, "dVT {} for {dvt}", m.dvt_v);
        assert!((m.dbeta / db - 1.0).abs() < 0.03, "dbeta {} for {db}", m.dbeta);
    }
}

#[test]
fn vgs_at_a_current_edges() {
    let v = [0.0, 0.1, 0.2];
    let i = [1e-9, 1e-8, 1e-7];
    assert!((pelgrom::vgs_at_current(&v, &i, 1e-8).unwrap() - 0.1).abs() < 1e-12);
    // log interpolation, geometric mean halfway
    assert!((pelgrom::vgs_at_current(&v, &i, (1e-17f64).sqrt()).unwrap() - 0.05).abs() < 1e-12);
    assert!(pelgrom::vgs_at_current(&v, &i, 1.01e-7).is_err());
    assert!(pelgrom::vgs_at_current(&v, &i, 0.99e-9).is_err());
}

//---- bad input ---------------------------------------------------------------

#[test]
fn a_garbled_sweep_or_an_ngspice_error_fails() {
    let d = analytic_sweep("sg13_lv_nmos", 1e-3, 0.0);
    let mut text = d.names.join(" ") + "\n";
    for r in &d.rows {
        text += &(r.iter().map(|x| format!("{x:e}")).collect::<Vec<_>>().join(" ") + "\n");
    }

    // garbled sweep, wrong device
    let garbled = text.replacen("e-", "x-", 3);
    assert!(ibapixelsizer::sim::parse_wrdata(&garbled, "s1.txt").unwrap_err().contains("s1.txt"));
    let wrong = d.names.iter().map(|n| n.replace("nsg13_lv_nmos", "nsg13_lv_pmos")).collect::<Vec<_>>();
    let d2 = WrData { names: wrong, rows: d.rows.clone() };
    assert!(pelgrom::measure_pair(&d2, "sg13_lv_nmos", 1.0, 1.0, 1, "s1.txt").unwrap_err().contains("s1.txt"));

    // made-up model nokit_nmos
    let e = pelgrom::run_chunk("nokit_nmos", 0, &[1, 2], &kit(), &pdk_root(), &scratch("pel_nokit")).unwrap_err();
    assert!(e.contains("pel_nokit"), "{e}");
}

//---- committed samples and coefficients --------------------------------------

#[test]
fn the_committed_samples_refit_to_the_committed_coefficients() {
    let text = std::fs::read_to_string(root().join("data/pelgrom_samples.csv")).unwrap();
    for device in ["sg13_lv_nmos", "sg13_lv_pmos"] {
        let mut sizes = Vec::new();
        for &(w, l) in &pelgrom::SIZES_UM {
            let mut s = pelgrom::SizeRun { w_um: w, l_um: l, samples: Vec::new() };
            for line in text.lines().filter(|l| !l.starts_with('#') && l.starts_with(device)) {
                let f: Vec<&str> = line.split(',').collect();
                if f[1].parse::<f64>().unwrap() == w && f[2].parse::<f64>().unwrap() == l {
                    s.samples.push(pelgrom::PairSample { seed: f[3].parse().unwrap(), dvt_v: f[4].parse::<f64>().unwrap() * 1e-3, dbeta: f[5].parse::<f64>().unwrap() / 100.0 });
                }
            }
            assert_eq!(s.samples.len(), 200);
            sizes.push(s);
        }
        let f = pelgrom::fit_device(device, sizes).unwrap();
        let d = committed(device);

        // The CSV keeps 5 decimals, so the refit agrees to 1e-3 only.
        assert!((f.vt.a().value / d["a_vt_mv_um"].as_float().unwrap() - 1.0).abs() < 1e-3);
        assert!((f.beta.a().value / d["a_beta_pct_um"].as_float().unwrap() - 1.0).abs() < 1e-3);
    }
}

#[test]
fn one_chunk_regenerates_the_committed_samples() {
    // first 10 seeds, NMOS 1 x 1 um
    let seeds: Vec<u64> = (0..10).map(|k| pelgrom::seed(0, 1, k)).collect();
    let got = pelgrom::run_chunk("sg13_lv_nmos", 1, &seeds, &kit(), &pdk_root(), &scratch("pel_regen")).unwrap();
    let text = std::fs::read_to_string(root().join("data/pelgrom_samples.csv")).unwrap();
    for s in got {
        let row = format!("sg13_lv_nmos,1,1,{},{:.5},{:.5}", s.seed, s.dvt_v * 1e3, s.dbeta * 100.0);
        assert!(text.lines().any(|l| l == row), "{row} is not in data/pelgrom_samples.csv");
    }
}

#[test]
fn the_sizer_reads_the_coefficients_and_rejects_bad_ones() {
    let path = root().join("data/pelgrom.toml");
    let text = std::fs::read_to_string(&path).unwrap();
    let c = pelgrom::read_coefficients(&text, "pelgrom.toml", "sg13_lv_pmos").unwrap();
    assert!(c.a_vt_mv_um > 1.0 && c.a_beta_pct_um > 0.1);

    // sigma(I)/I of MB by hand, 1.19 x 10 um at gm/ID 6
    let (si, svt, sb) = c.sigma_i_over_i(1.19, 10.0, 6.0);
    let hv = c.a_vt_mv_um / 2f64.sqrt() / 11.9f64.sqrt() * 1e-3;
    let hb = c.a_beta_pct_um / 2f64.sqrt() / 11.9f64.sqrt() / 100.0;
    assert!((svt / hv - 1.0).abs() < 1e-12 && (sb / hb - 1.0).abs() < 1e-12);
    assert!((si - ((6.0 * hv).powi(2) + hb * hb).sqrt()).abs() < 1e-15);

    // unknown device, garbled file
    assert!(pelgrom::read_coefficients(&text, "pelgrom.toml", "nokit_nmos").is_err());
    assert!(pelgrom::read_coefficients(&text.replacen("a_vt_mv_um = ", "a_vt_mv_umx = ", 1), "pelgrom.toml", "sg13_lv_nmos").is_err());
    assert!(pelgrom::read_coefficients("[[device]\n", "pelgrom.toml", "sg13_lv_nmos").unwrap_err().contains("pelgrom.toml"));
}
