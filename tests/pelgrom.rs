//------------------------------------------------------------------------------
// pelgrom.rs  Pelgrom fit against the kit and synthetic samples
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::char::pelgrom::{self, Coefficients, SizeSigma};
use ibapixelsizer::sim::WrData;
use std::f64::consts::SQRT_2;

//---- helpers -----------------------------------------------------------------

fn kit() -> std::path::PathBuf {
    pdk_root().join("ihp-sg13g2")
}

fn committed_text() -> String {
    std::fs::read_to_string(root().join("data/pelgrom.toml")).unwrap()
}

fn committed(device: &str) -> toml::Value {
    let v: toml::Value = toml::from_str(&committed_text()).unwrap();
    v["device"].as_array().unwrap().iter().find(|d| d["name"].as_str() == Some(device)).unwrap().clone()
}

fn ci(d: &toml::Value, k: &str) -> (f64, f64, f64) {
    let a = d[&format!("{k}_ci95")].as_array().unwrap();
    (d[k].as_float().unwrap(), a[0].as_float().unwrap(), a[1].as_float().unwrap())
}

fn samples_text() -> String {
    std::fs::read_to_string(root().join("data/pelgrom_samples.csv")).unwrap()
}

//---- listed misses -----------------------------------------------------------

// One comparison outside its interval, as found or as listed
#[derive(Debug, Clone)]
struct Miss {
    comparison: String,
    device: String,
    name: String,
    kit: f64,
    lo: f64,
    hi: f64,
}

impl Miss {
    fn key(&self) -> (String, String, String) {
        (self.comparison.clone(), self.device.clone(), self.name.clone())
    }
    fn line(&self) -> String {
        format!("{}: {}: {}: kit {:.4}, interval [{:.4}, {:.4}]", self.comparison, self.device, self.name, self.kit, self.lo, self.hi)
    }
}

const MISSES_FILE: &str = "tests/cases/pelgrom_misses.toml";

fn listed_misses(comparison: &str) -> Vec<Miss> {
    let text = std::fs::read_to_string(root().join(MISSES_FILE)).unwrap();
    let v: toml::Value = toml::from_str(&text).unwrap();
    let mut out = Vec::new();
    for m in v.get("miss").and_then(|m| m.as_array()).cloned().unwrap_or_default() {
        let field = |k: &str| m.get(k).unwrap_or_else(|| panic!("{MISSES_FILE}: an entry has no {k}: {m}"));
        let text_of = |k: &str| field(k).as_str().unwrap_or_else(|| panic!("{MISSES_FILE}: {k} is not text: {m}")).to_string();
        let reason = text_of("reason");
        assert!(!reason.trim().is_empty() && !reason.contains('\n'), "{MISSES_FILE}: the reason must be one line: {m}");
        let c = text_of("comparison");
        assert!(["kit_coefficients", "current_at_size"].contains(&c.as_str()), "{MISSES_FILE}: unknown comparison {c}");
        if c != comparison {
            continue;
        }
        let ci = field("ci95").as_array().unwrap_or_else(|| panic!("{MISSES_FILE}: ci95 is not a list: {m}"));
        let num = |x: &toml::Value| x.as_float().unwrap_or_else(|| panic!("{MISSES_FILE}: {x} is not a number"));
        assert_eq!(ci.len(), 2, "{MISSES_FILE}: ci95 needs two bounds: {m}");
        out.push(Miss { comparison: c, device: text_of("device"), name: text_of("name"), kit: num(field("kit")), lo: num(&ci[0]), hi: num(&ci[1]) });
    }
    out
}

// A new miss fails, a listed miss that is met fails, and so does a listed miss
// whose numbers are no longer those of the run (each is listed to 4 decimals).
fn problems_against(listed: &[Miss], found: &[Miss]) -> Vec<String> {
    let mut problems = Vec::new();
    let mut keys = std::collections::HashSet::new();
    for l in listed {
        if !keys.insert(l.key()) {
            problems.push(format!("listed twice: {}", l.line()));
        }
        match found.iter().find(|f| f.key() == l.key()) {
            None => problems.push(format!("listed miss now met, remove it from {MISSES_FILE}: {}", l.line())),
            Some(f) => {
                let close = |a: f64, b: f64| (a - b).abs() <= 1e-4;
                if !(close(f.kit, l.kit) && close(f.lo, l.lo) && close(f.hi, l.hi)) {
                    problems.push(format!("listed numbers differ: listed {}, run {}", l.line(), f.line()));
                }
            }
        }
    }
    for f in found {
        if !listed.iter().any(|l| l.key() == f.key()) {
            problems.push(format!("new miss, not in {MISSES_FILE}: {}", f.line()));
        }
    }
    problems
}

fn judge_against_the_list(comparison: &str, found: &[Miss]) {
    let listed = listed_misses(comparison);
    println!("{comparison}: {} misses, {} listed", found.len(), listed.len());
    let problems = problems_against(&listed, found);
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn the_list_of_misses_fails_in_either_direction() {
    let miss = |name: &str, kit: f64| Miss { comparison: "kit_coefficients".into(), device: "sg13_lv_nmos".into(), name: name.into(), kit, lo: 1.0, hi: 2.0 };
    let (a, b) = (miss("s_w_beta_nm", 2.5), miss("s_l_beta_nm", 0.5));
    let only_a = std::slice::from_ref(&a);
    assert!(problems_against(&[a.clone(), b.clone()], &[a.clone(), b.clone()]).is_empty());
    assert!(problems_against(&[], &[]).is_empty());

    // a new miss, a listed miss now met, listed twice, numbers moved
    let p = problems_against(only_a, &[a.clone(), b.clone()]);
    assert!(p.len() == 1 && p[0].starts_with("new miss") && p[0].contains("s_l_beta_nm"), "{p:?}");
    let p = problems_against(&[a.clone(), b.clone()], only_a);
    assert!(p.len() == 1 && p[0].starts_with("listed miss now met") && p[0].contains("s_l_beta_nm"), "{p:?}");
    let p = problems_against(&[a.clone(), a.clone()], only_a);
    assert!(p.len() == 1 && p[0].starts_with("listed twice"), "{p:?}");
    let p = problems_against(only_a, &[miss("s_w_beta_nm", 2.5002)]);
    assert!(p.len() == 1 && p[0].starts_with("listed numbers differ"), "{p:?}");
    assert!(problems_against(only_a, &[miss("s_w_beta_nm", 2.50005)]).is_empty());

    // the committed list reads, each entry with its comparison
    let all = listed_misses("kit_coefficients").len() + listed_misses("current_at_size").len();
    let text = std::fs::read_to_string(root().join(MISSES_FILE)).unwrap();
    assert_eq!(all, text.matches("[[miss]]").count());
}

//---- the kit's mismatch file -------------------------------------------------

#[test]
fn fitted_coefficients_against_the_kit_mismatch_file() {
    // A pair has sqrt(2) times the sigma of one device. A_VT is held to the fit
    // on the wide pairs alone. Every comparison is made and printed, and the
    // misses must be the listed ones.
    let text = std::fs::read_to_string(kit().join(pelgrom::KIT_MISMATCH_FILE)).unwrap();
    let mut found = Vec::new();
    for device in ["sg13_lv_nmos", "sg13_lv_pmos"] {
        let (delvto, factuo, dw, dl) = pelgrom::kit_mismatch(&text, device).unwrap();
        let d = committed(device);
        let rows = [
            ("A_VT on wide pairs (mV um)", "a_vt_wide_mv_um", SQRT_2 * delvto * 1e3),
            ("A_beta (% um)", "a_beta_pct_um", SQRT_2 * factuo * 100.0),
            ("sigma_W of beta (nm)", "s_w_beta_nm", SQRT_2 * dw * 1e9),
            ("sigma_L of beta (nm)", "s_l_beta_nm", SQRT_2 * dl * 1e9),
        ];
        for (name, key, kit_value) in rows {
            let (v, lo, hi) = ci(&d, key);
            let held = lo <= kit_value && kit_value <= hi;
            println!("{device}: {name}: fitted {v:.4} [{lo:.4}, {hi:.4}], kit {kit_value:.4}, inside: {held}");
            if !held {
                found.push(Miss { comparison: "kit_coefficients".into(), device: device.into(), name: key.into(), kit: kit_value, lo, hi });
            }
        }
        let (v, lo, hi) = ci(&d, "a_vt_mv_um");
        println!("{device}: A_VT of the three-term fit (mV um), for reference: {v:.4} [{lo:.4}, {hi:.4}]");
    }
    judge_against_the_list("kit_coefficients", &found);
}

//---- current from the kit file -----------------------------------------------

#[test]
fn the_current_spread_of_narrow_and_short_pairs_from_the_kit_file() {
    // Sensitivities from nominal operating points, the four kit terms from the
    // kit's mismatch file, against the sampled sigma of d2 and its interval.
    let text = std::fs::read_to_string(kit().join(pelgrom::KIT_MISMATCH_FILE)).unwrap();
    let sizes = pelgrom::current_check_sizes();
    let mut found = Vec::new();
    println!(
        "{:<13} {:>9} {:>6} {:>6} {:>6} {:>6} {:>6} {:>7} {:>7} {:>7} {:>7} {:>9} {:>18} inside",
        "device", "W/L um", "gm/ID", "s_W", "s_L", "s_mu", "c", "VT %", "mu %", "W %", "L %", "kit %", "sampled % [95%]"
    );
    for device in ["sg13_lv_nmos", "sg13_lv_pmos"] {
        let kit_values = pelgrom::kit_mismatch(&text, device).unwrap();
        let sens = pelgrom::current_sensitivities(device, &sizes, &kit(), &pdk_root(), &scratch(&format!("pel_check_{device}"))).unwrap();
        assert_eq!(sens.len(), sizes.len());
        let d = committed(device);
        for s in sens {
            // the alter of factuo took effect, and W moves the current
            assert!(s.s_mu > 0.5 && s.s_mu < 1.01, "{device} {}/{}: s_mu {}", s.w_um, s.l_um, s.s_mu);
            assert!(s.s_w > 0.5, "{device} {}/{}: s_W {}", s.w_um, s.l_um, s.s_w);

            let z = d["size"]
                .as_array()
                .unwrap()
                .iter()
                .find(|z| z["w_um"].as_float().or(z["w_um"].as_integer().map(|x| x as f64)) == Some(s.w_um)
                    && z["l_um"].as_float().or(z["l_um"].as_integer().map(|x| x as f64)) == Some(s.l_um))
                .unwrap_or_else(|| panic!("{device}: no size {}/{} in data/pelgrom.toml", s.w_um, s.l_um));
            let sampled = z["sigma_di_pct"].as_float().unwrap();
            let n = z["samples"].as_integer().unwrap() as usize;
            let (lo, hi) = pelgrom::stdev_interval95(sampled, n);
            let p = pelgrom::predict_current_sigma(kit_values, &s);
            let kit_pct = p.sigma * 100.0;
            let held = lo <= kit_pct && kit_pct <= hi;
            let size = format!("{}/{}", ibapixelsizer::num::fmt_num(s.w_um), ibapixelsizer::num::fmt_num(s.l_um));
            println!(
                "{device:<13} {size:>9} {:>6.3} {:>6.3} {:>6.3} {:>6.3} {:>6.3} {:>7.4} {:>7.4} {:>7.4} {:>7.4} {kit_pct:>9.4} {:>18} {held}",
                s.gm_id,
                s.s_w,
                s.s_l,
                s.s_mu,
                s.s_mu * s.s_mu,
                p.vt * 100.0,
                p.mobility * 100.0,
                p.width * 100.0,
                p.length * 100.0,
                format!("{sampled:.4} [{lo:.4}, {hi:.4}]")
            );
            if !held {
                found.push(Miss { comparison: "current_at_size".into(), device: device.into(), name: format!("sigma_di_pct {size}"), kit: kit_pct, lo, hi });
            }
        }
    }
    judge_against_the_list("current_at_size", &found);
}

#[test]
fn the_kit_prediction_of_the_current_spread_by_hand() {
    let s = pelgrom::Sensitivity { w_um: 2.0, l_um: 0.5, id_a: 1e-4, gm_id: 4.0, s_w: 1.0, s_l: -0.5, s_mu: 0.9 };
    let p = pelgrom::predict_current_sigma((0.004, 0.005, 4e-9, 2e-9), &s);
    let want = [SQRT_2 * 0.004 * 4.0, SQRT_2 * 0.005 * 0.9, SQRT_2 * 0.004 / 2.0, SQRT_2 * 0.5 * 0.002 / 0.5];
    for (got, want) in [p.vt, p.mobility, p.width, p.length].into_iter().zip(want) {
        assert!((got / want - 1.0).abs() < 1e-12, "{got} for {want}");
    }
    assert!((p.sigma - want.iter().map(|x| x * x).sum::<f64>().sqrt()).abs() < 1e-15);
}

#[test]
fn the_current_check_deck_and_a_garbled_reading() {
    let sizes = pelgrom::current_check_sizes();
    assert_eq!(sizes, [(0.3, 10.0), (0.4, 20.0), (0.5, 5.0), (10.0, 0.13), (5.0, 0.2), (10.0, 0.3)]);
    let deck = pelgrom::check_deck("sg13_lv_pmos", &sizes);
    assert_eq!(deck.lines().filter(|l| l.starts_with('x')).count(), 7 * sizes.len());
    assert_eq!(deck.lines().filter(|l| l.starts_with("alter ")).count(), 2 * sizes.len());
    for want in [".lib cornerMOSlv.lib mos_tt\n", "vg g 0 -0.9\n", "vd d 0 -0.6\n", "xwp3 d g 0 0 sg13_lv_pmos w=10.1u l=0.13u", "xlm3 d g 0 0 sg13_lv_pmos w=10u l=0.1287u", "alter @n.xfp0.nsg13_lv_pmos[factuo] = 1.01\n"] {
        assert!(deck.contains(want), "{want}");
    }

    // a reading without one variant fails naming the file
    let names: Vec<String> = std::iter::once("v-sweep".to_string())
        .chain(["n", "wp", "wm", "lp", "lm", "fp"].iter().map(|x| format!("@n.x{x}0.nsg13_lv_nmos[ids]")))
        .chain(std::iter::once("@n.xn0.nsg13_lv_nmos[gm]".to_string()))
        .collect();
    let d = WrData { names, rows: vec![vec![0.9, 1e-4, 1.01e-4, 0.99e-4, 0.99e-4, 1.01e-4, 1.01e-4, 4e-4]] };
    let e = pelgrom::read_sensitivities(&d, "sg13_lv_nmos", &[(1.0, 1.0)], "op.txt").unwrap_err();
    assert!(e.contains("op.txt") && e.contains("xfm0"), "{e}");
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

fn true_sigma(p: [f64; 3], w: f64, l: f64) -> f64 {
    (p[0] * p[0] / (w * l) + (p[1] / w).powi(2) + (p[2] / l).powi(2)).sqrt()
}

// p = [A, sigma_W, sigma_L] in % um, the kit's NMOS and PMOS current factor
const NMOS_LIKE: [f64; 3] = [SQRT_2 * 0.5, SQRT_2 * 0.4, SQRT_2 * 0.2];
const PMOS_LIKE: [f64; 3] = [SQRT_2 * 0.33, SQRT_2 * 0.4, SQRT_2 * 0.2];

fn synthetic(p: [f64; 3], sizes: &[(f64, f64)], n: usize, seed: u64) -> Vec<SizeSigma> {
    let mut r = Rng(seed);
    sizes
        .iter()
        .map(|&(w, l)| {
            let s = true_sigma(p, w, l);
            let x: Vec<f64> = (0..n).map(|_| s * r.gauss()).collect();
            SizeSigma { w_um: w, l_um: l, sigma: pelgrom::stdev(&x), n }
        })
        .collect()
}

fn exact(p: [f64; 3], sizes: &[(f64, f64)]) -> Vec<SizeSigma> {
    sizes.iter().map(|&(w, l)| SizeSigma { w_um: w, l_um: l, sigma: true_sigma(p, w, l), n: 200 }).collect()
}

fn covers(c: &pelgrom::Coefficient, v: f64) -> bool {
    c.lo <= v && v <= c.hi
}

#[test]
fn a_synthetic_set_returns_each_known_term_within_its_interval() {
    // one draw, seed 1
    let f = pelgrom::fit(&synthetic(NMOS_LIKE, &pelgrom::SIZES_UM, 200, 1)).unwrap();
    println!("A {:?}\nsigma_W {:?}\nsigma_L {:?}", f.a, f.s_w, f.s_l);
    assert!(covers(&f.a, NMOS_LIKE[0]), "A {:?}", f.a);
    assert!(covers(&f.s_w, NMOS_LIKE[1]), "sigma_W {:?}", f.s_w);
    assert!(covers(&f.s_l, NMOS_LIKE[2]), "sigma_L {:?}", f.s_l);

    // exact sigmas give the terms exactly
    let f = pelgrom::fit(&exact(PMOS_LIKE, &pelgrom::SIZES_UM)).unwrap();
    for (got, want) in [(f.a.value, PMOS_LIKE[0]), (f.s_w.value, PMOS_LIKE[1]), (f.s_l.value, PMOS_LIKE[2])] {
        assert!((got / want - 1.0).abs() < 1e-9, "{got} for {want}");
    }
    assert!(f.chi2_dof < 1e-12);
}

// A 95% interval misses the true value in about 5% of draws, so the gate is the
// coverage over 400 fixed-seed draws of the committed sizes.
#[test]
fn the_fit_intervals_cover_known_terms() {
    for p in [NMOS_LIKE, PMOS_LIKE] {
        let mut covered = [0usize; 3];
        for k in 0..400u64 {
            let f = pelgrom::fit(&synthetic(p, &pelgrom::SIZES_UM, 200, k * 7919 + 1)).unwrap();
            for (i, c) in [f.a, f.s_w, f.s_l].iter().enumerate() {
                covered[i] += covers(c, p[i]) as usize;
            }
        }
        println!("{p:?}: covered in {covered:?} of 400 draws");
        for (name, c) in ["A", "sigma_W", "sigma_L"].iter().zip(covered) {
            assert!((360..=396).contains(&c), "{p:?}: {name} covered in {c} of 400 draws");
        }
    }
}

#[test]
fn the_area_term_alone_on_the_wide_pairs() {
    let wide: Vec<(f64, f64)> = pelgrom::SIZES_UM.iter().copied().filter(|&(w, l)| pelgrom::is_wide(w, l)).collect();
    assert_eq!(wide, [(1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (6.0, 6.0), (10.0, 10.0), (1.0, 20.0), (4.0, 20.0)]);
    assert!(!pelgrom::is_wide(0.999, 20.0) && !pelgrom::is_wide(20.0, 0.999));

    // exact sigmas give A exactly
    let f = pelgrom::fit_area(&exact([5.0, 0.0, 0.0], &wide)).unwrap();
    assert!((f.a.value / 5.0 - 1.0).abs() < 1e-12 && f.chi2_dof < 1e-20 && f.sizes == 7, "{f:?}");

    // coverage over 400 fixed-seed draws, as for the three-term fit
    let a = SQRT_2 * 3.9;
    let mut covered = 0;
    for k in 0..400u64 {
        let f = pelgrom::fit_area(&synthetic([a, 0.0, 0.0], &wide, 200, k * 7919 + 3)).unwrap();
        covered += covers(&f.a, a) as usize;
    }
    println!("A {a}: covered in {covered} of 400 draws");
    assert!((360..=396).contains(&covered), "A covered in {covered} of 400 draws");

    // order, and too few sizes
    let s = synthetic([a, 0.0, 0.0], &wide, 200, 5);
    let mut r = s.clone();
    r.reverse();
    assert_eq!(pelgrom::fit_area(&s).unwrap(), pelgrom::fit_area(&r).unwrap());
    assert!(pelgrom::fit_area(&s[..2]).is_ok());
    assert!(pelgrom::fit_area(&s[..1]).unwrap_err().contains("sizes"));
}

#[test]
fn sizes_in_either_order_give_the_same_fit() {
    let s = synthetic(PMOS_LIKE, &pelgrom::SIZES_UM, 200, 3);
    let mut r = s.clone();
    r.reverse();
    assert!(s[0].sigma != s[1].sigma && s[0].sigma != s[s.len() - 1].sigma);
    assert_eq!(pelgrom::fit(&s).unwrap(), pelgrom::fit(&r).unwrap());
}

#[test]
fn too_few_samples_or_sizes_or_a_bad_sigma_fail() {
    let four = [(1.0, 1.0), (0.3, 10.0), (10.0, 0.2), (2.0, 2.0)];
    let s = synthetic(NMOS_LIKE, &four, 200, 5);
    assert!(pelgrom::fit(&s).is_ok());
    assert!(pelgrom::fit(&s[..3]).unwrap_err().contains("sizes"));

    // samples a size
    let mut few = s.clone();
    few[1].n = pelgrom::MIN_SAMPLES - 1;
    assert!(pelgrom::fit(&few).unwrap_err().contains("samples"));
    few[1].n = pelgrom::MIN_SAMPLES;
    assert!(pelgrom::fit(&few).is_ok());
    let e = pelgrom::monte_carlo("sg13_lv_nmos", 0, pelgrom::MIN_SAMPLES - 1, &kit(), &pdk_root(), &scratch("pel_few"), 1).unwrap_err();
    assert!(e.contains("at least"), "{e}");
    let e = pelgrom::monte_carlo("sg13_lv_nmos", 0, pelgrom::MAX_SAMPLES + 1, &kit(), &pdk_root(), &scratch("pel_many"), 1).unwrap_err();
    assert!(e.contains("at most"), "{e}");
    assert!(pelgrom::mirror_monte_carlo(pelgrom::MIN_SAMPLES - 1, &kit(), &pdk_root(), &scratch("pel_mfew"), 1).is_err());

    // bad sigmas
    let mut bad = s.clone();
    bad[0].sigma = f64::NAN;
    assert!(pelgrom::fit(&bad).is_err());
    bad[0].sigma = 0.0;
    assert!(pelgrom::fit(&bad).is_err());
    bad[0].sigma = -1.0;
    assert!(pelgrom::fit(&bad).is_err());
}

#[test]
fn squares_alone_do_not_separate_the_terms() {
    let squares = &pelgrom::SIZES_UM[..6];
    assert!(squares.iter().all(|(w, l)| w == l));
    let e = pelgrom::fit(&synthetic(NMOS_LIKE, squares, 200, 11)).unwrap_err();
    assert!(e.contains("separate"), "{e}");
    let f = pelgrom::fit(&synthetic(NMOS_LIKE, &pelgrom::SIZES_UM, 200, 11)).unwrap();
    assert!(f.condition < 10.0, "committed sizes: condition {}", f.condition);
}

#[test]
fn the_condition_limit_holds_just_either_side() {
    // Squares and two pairs whose aspect 1 + t tends to 1, bisected on t for the
    // point where the fit starts to refuse.
    let sizes = |t: f64| exact([1.0, 1.0, 1.0], &[(1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (1.0, 1.0 + t), (1.0 + t, 1.0)]);
    let (mut bad, mut good) = (1e-4, 10.0);
    assert!(pelgrom::fit(&sizes(bad)).is_err() && pelgrom::fit(&sizes(good)).is_ok());
    for _ in 0..60 {
        let mid = (bad * good).sqrt();
        if pelgrom::fit(&sizes(mid)).is_ok() { good = mid } else { bad = mid }
    }
    let ok = pelgrom::fit(&sizes(good)).unwrap();
    let e = pelgrom::fit(&sizes(bad)).unwrap_err();
    println!("t = {good:.6e}: condition {}; t = {bad:.6e}: {e}", ok.condition);
    assert!(ok.condition <= pelgrom::MAX_CONDITION && ok.condition > 0.999 * pelgrom::MAX_CONDITION, "{}", ok.condition);
    assert!(e.contains("condition"), "{e}");
}

//---- seeds -------------------------------------------------------------------

#[test]
fn the_seed_rule_cannot_collide_and_refuses_past_its_limits() {
    let mut seen = std::collections::HashSet::new();
    for d in 0..2 {
        for s in 0..pelgrom::MAX_SIZES {
            for k in 0..pelgrom::MAX_SAMPLES {
                assert!(seen.insert(pelgrom::seed(d, s, k).unwrap()), "seed of {d} {s} {k} repeats");
            }
        }
    }
    for k in 0..pelgrom::MAX_SAMPLES as u64 {
        assert!(seen.insert(pelgrom::MIRROR_SEED_BASE + k), "mirror seed {k} repeats a pair seed");
    }
    assert!(pelgrom::SIZES_UM.len() <= pelgrom::MAX_SIZES);
    assert!(pelgrom::seed(0, pelgrom::MAX_SIZES - 1, pelgrom::MAX_SAMPLES - 1).is_ok());
    assert!(pelgrom::seed(0, pelgrom::MAX_SIZES, 0).is_err());
    assert!(pelgrom::seed(0, 0, pelgrom::MAX_SAMPLES).is_err());
    assert_eq!(pelgrom::seed(1, 7, 3).unwrap(), 2_070_003);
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
        // d2 at 0.9 V, by hand
        let (ia, _) = ekv(0.9, 0.35 + dvt / 2.0, 200e-6 * (1.0 + db / 2.0));
        let (ib, _) = ekv(0.9, 0.35 - dvt / 2.0, 200e-6 * (1.0 - db / 2.0));
        assert!((m.di - (ia - ib) / (0.5 * (ia + ib))).abs() < 1e-12, "d2 {}", m.di);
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

#[test]
fn a_garbled_or_short_samples_file_fails_naming_the_line() {
    let good = "# Generated by ibapixelsizer fit-pelgrom; do not edit. One row a pair sample.\n\
                # command: ibapixelsizer fit-pelgrom -j 1 --samples 30 --out data\n\
                # kit: nokit\n\
                device,w_um,l_um,seed,dvt_mv,dbeta_pct,di_pct\n\
                sg13_lv_nmos,1,1,1010000,1.5,0.2,-0.3\n\
                sg13_lv_nmos,1,1,1010001,-1.5,0.1,0.3\n";
    let f = pelgrom::parse_samples_csv(good, "s.csv").unwrap();
    assert_eq!(f.devices.len(), 1);
    assert_eq!(f.devices[0].1[0].samples.len(), 2);
    assert!((f.devices[0].1[0].samples[0].di + 0.003).abs() < 1e-15);
    assert_eq!(f.kit, "nokit");

    let cases = [
        ("garbled number", good.replace("1010001,-1.5", "1010001,-1.x5"), "line 6"),
        ("missing column", good.replace(",di_pct", ""), "line 4"),
        ("short row", good.replace(",0.1,0.3", ",0.1"), "line 6"),
        ("repeated seed", good.replace("1010001", "1010000"), "line 6"),
        ("unknown device", good.replace("sg13_lv_nmos,1,1,1010001", "nokit_nmos,1,1,1010001"), "line 6"),
        ("blank line", good.replace("-0.3\n", "-0.3\n\n"), "line 6"),
        ("zero width", good.replace("sg13_lv_nmos,1,1,1010001", "sg13_lv_nmos,0,1,1010001"), "line 6"),
        ("no generator line", good.replacen("# Generated", "# Made", 1), "line 1"),
        ("no command line", good.replace("# command: ibapixelsizer fit-pelgrom -j 1 --samples 30 --out data\n", ""), "command"),
        ("no kit line", good.replace("# kit: nokit\n", ""), "kit"),
        ("no rows", good.lines().take(4).collect::<Vec<_>>().join("\n") + "\n", "no sample rows"),
    ];
    for (what, text, want) in cases {
        let e = pelgrom::parse_samples_csv(&text, "s.csv").unwrap_err();
        assert!(e.contains("s.csv") && e.contains(want), "{what}: {e}");
    }
    assert!(pelgrom::parse_samples_csv("", "s.csv").unwrap_err().contains("s.csv"));

    // the committed samples cut to MIN_SAMPLES a size, and one fewer
    let committed = samples_text();
    for (keep, fails) in [(pelgrom::MIN_SAMPLES, false), (pelgrom::MIN_SAMPLES - 1, true)] {
        let mut count = std::collections::HashMap::new();
        let cut: String = committed
            .lines()
            .filter(|l| {
                let key: Vec<&str> = l.split(',').take(3).collect();
                l.starts_with('#') || l.starts_with("device,") || {
                    let n = count.entry(key.join(",")).or_insert(0usize);
                    *n += 1;
                    *n <= keep
                }
            })
            .map(|l| format!("{l}\n"))
            .collect();
        let r = pelgrom::refit(&cut, "cut.csv");
        assert_eq!(r.is_err(), fails, "{keep} samples a size: {:?}", r.as_ref().err());
        if let Err(e) = r {
            assert!(e.contains("cut.csv") && e.contains("samples"), "{e}");
        }
    }

    // a missing file, through the command line
    let dir = scratch("pel_missing");
    let out = run(&["fit-pelgrom", "--from-samples", p(&dir.join("none.csv")), "--out", p(&dir)]);
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("none.csv"));
}

//---- committed samples and coefficients --------------------------------------

#[test]
fn the_committed_samples_refit_to_the_committed_coefficients_byte_for_byte() {
    let (fits, text) = pelgrom::refit(&samples_text(), "pelgrom_samples.csv").unwrap();
    assert!(text == committed_text(), "the refit differs from data/pelgrom.toml");
    assert_eq!(fits.len(), 2);
    for f in &fits {
        assert_eq!(f.sizes.len(), pelgrom::SIZES_UM.len(), "{}", f.device);
        for (z, &(w, l)) in f.sizes.iter().zip(&pelgrom::SIZES_UM) {
            assert_eq!((z.w_um, z.l_um), (w, l));
            assert_eq!(z.samples.len(), pelgrom::DEFAULT_SAMPLES);
        }
    }

    // the same through the command line
    let dir = scratch("pel_refit");
    let out = run(&["fit-pelgrom", "--from-samples", "data/pelgrom_samples.csv", "--out", p(&dir)]);
    ok(&out);
    assert!(std::fs::read(dir.join("pelgrom.toml")).unwrap() == std::fs::read(root().join("data/pelgrom.toml")).unwrap());
    assert!(!dir.join("pelgrom_samples.csv").exists());
}

#[test]
fn one_chunk_regenerates_the_committed_samples() {
    // first seeds of NMOS 1 x 1 um and PMOS 0.4 x 20 um
    let text = samples_text();
    for (device, di, si, n) in [("sg13_lv_nmos", 0, 1, 10), ("sg13_lv_pmos", 1, 7, 5)] {
        let seeds: Vec<u64> = (0..n).map(|k| pelgrom::seed(di, si, k).unwrap()).collect();
        let got = pelgrom::run_chunk(device, si, &seeds, &kit(), &pdk_root(), &scratch(&format!("pel_regen_{di}"))).unwrap();
        let (w, l) = pelgrom::SIZES_UM[si];
        for s in got {
            let row = format!(
                "{device},{},{},{},{:.5},{:.5},{:.5}",
                ibapixelsizer::num::fmt_num(w),
                ibapixelsizer::num::fmt_num(l),
                s.seed,
                s.dvt_v * 1e3,
                s.dbeta * 100.0,
                s.di * 100.0
            );
            assert!(text.lines().any(|l| l == row), "{row} is not in data/pelgrom_samples.csv");
        }
    }
}

#[test]
fn the_sizer_reads_the_coefficients_and_rejects_bad_ones() {
    let text = committed_text();
    let c = pelgrom::read_coefficients(&text, "pelgrom.toml", "sg13_lv_pmos").unwrap();
    assert!(c.a_vt_mv_um > 1.0 && c.a_beta_pct_um > 0.1 && c.s_w_beta_nm > 1.0);

    // sigma(I)/I of MB by hand, 1.19 x 10 um at gm/ID 6
    let (w, l) = (1.19, 10.0);
    let (si, svt, sb) = c.sigma_i_over_i(w, l, 6.0);
    let hv = ((c.a_vt_mv_um.powi(2) / (w * l) + (c.s_w_vt_mv_um / w).powi(2) + (c.s_l_vt_mv_um / l).powi(2)) / 2.0).sqrt() * 1e-3;
    let hb = (((c.a_beta_pct_um / 100.0).powi(2) / (w * l) + (c.s_w_beta_nm * 1e-3 / w).powi(2) + (c.s_l_beta_nm * 1e-3 / l).powi(2)) / 2.0).sqrt();
    assert!((svt / hv - 1.0).abs() < 1e-12 && (sb / hb - 1.0).abs() < 1e-12);
    assert!((si - ((6.0 * hv).powi(2) + hb * hb).sqrt()).abs() < 1e-15);

    // each term alone
    let unit = Coefficients { device: "x".into(), a_vt_mv_um: 0.0, s_w_vt_mv_um: 0.0, s_l_vt_mv_um: 0.0, a_beta_pct_um: 0.0, s_w_beta_nm: 0.0, s_l_beta_nm: 0.0 };
    let only_w = Coefficients { s_w_beta_nm: 4.0 * 2f64.sqrt(), ..unit.clone() };
    assert!((only_w.sigma_i_over_i(0.4, 20.0, 5.0).0 - 0.01).abs() < 1e-12);
    let only_l = Coefficients { s_l_vt_mv_um: 2f64.sqrt(), ..unit.clone() };
    assert!((only_l.sigma_i_over_i(5.0, 0.5, 10.0).1 - 2e-3).abs() < 1e-15);

    // unknown device, missing key, garbled or negative value, broken file
    let l = "pelgrom.toml";
    assert!(pelgrom::read_coefficients(&text, l, "nokit_nmos").unwrap_err().contains(l));
    for key in ["a_vt_mv_um", "s_w_vt_mv_um", "s_l_vt_mv_um", "a_beta_pct_um", "s_w_beta_nm", "s_l_beta_nm"] {
        let missing = text.replacen(&format!("\n{key} = "), &format!("\n{key}x = "), 2);
        let e = pelgrom::read_coefficients(&missing, l, "sg13_lv_pmos").unwrap_err();
        assert!(e.contains(l) && e.contains(key), "{key}: {e}");
    }
    let garbled = text.replacen("\ns_w_beta_nm = ", "\ns_w_beta_nm = \"x\" # ", 2);
    assert!(pelgrom::read_coefficients(&garbled, l, "sg13_lv_pmos").unwrap_err().contains(l));
    let negative = text.replacen("\ns_l_beta_nm = ", "\ns_l_beta_nm = -", 2);
    assert!(pelgrom::read_coefficients(&negative, l, "sg13_lv_pmos").unwrap_err().contains(l));
    assert!(pelgrom::read_coefficients("[[device]\n", l, "sg13_lv_nmos").unwrap_err().contains(l));
}

//---- mirror ------------------------------------------------------------------

#[test]
fn chi_square_quantiles_against_table_values() {
    for (p, k, want) in [(0.95, 1.0, 3.8415), (0.975, 10.0, 20.4832), (0.025, 10.0, 3.2470), (0.975, 200.0, 241.0579), (0.025, 200.0, 162.7280)] {
        let got = pelgrom::chi2_quantile(p, k);
        assert!((got - want).abs() < 1e-3, "chi2 {p} {k}: {got} for {want}");
    }
    let (lo, hi) = pelgrom::stdev_interval95(1.0, 201);
    assert!((lo - (200.0f64 / 241.0579).sqrt()).abs() < 1e-5 && (hi - (200.0f64 / 162.7280).sqrt()).abs() < 1e-5);
}

#[test]
fn the_mirror_spread_lies_inside_the_measured_interval() {
    let m = pelgrom::mirror_monte_carlo(pelgrom::MIRROR_SAMPLES, &kit(), &pdk_root(), &scratch("pel_mirror"), 2).unwrap();
    let c = pelgrom::read_coefficients(&committed_text(), "pelgrom.toml", pelgrom::MIRROR_DEVICE).unwrap();
    let predicted = pelgrom::mirror_prediction(&c, m.gm_id);
    let area_only = Coefficients { s_w_vt_mv_um: 0.0, s_l_vt_mv_um: 0.0, s_w_beta_nm: 0.0, s_l_beta_nm: 0.0, ..c.clone() };
    let predicted_area_only = pelgrom::mirror_prediction(&area_only, m.gm_id);
    println!(
        "mirror: {} samples, mean {:.4} uA, gm/ID {:.3} /V; measured sigma/I {:.3}% [{:.3}, {:.3}]; predicted {:.3}%, area term alone {:.3}%",
        m.samples.len(),
        m.mean_a * 1e6,
        m.gm_id,
        m.sigma_rel * 100.0,
        m.lo * 100.0,
        m.hi * 100.0,
        predicted * 100.0,
        predicted_area_only * 100.0
    );
    assert_eq!(m.samples.len(), pelgrom::MIRROR_SAMPLES);
    assert!((m.mean_a / 0.6e-6 - 1.0).abs() < 0.05, "mean {} A", m.mean_a);
    assert!(m.lo <= predicted && predicted <= m.hi, "predicted {predicted} outside [{}, {}]", m.lo, m.hi);
    assert!(predicted_area_only < m.lo, "area term alone {predicted_area_only} is not below [{}, {}]", m.lo, m.hi);
}
