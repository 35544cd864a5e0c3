//------------------------------------------------------------------------------
// noise.rs  noise table look-ups against ngspice
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::char::gmid;
use ibapixelsizer::char::noise::{self, NoiseTable};
use ibapixelsizer::sim;
use std::path::PathBuf;

//---- helpers -----------------------------------------------------------------

const BOLTZMANN: f64 = 1.380649e-23;

fn kit() -> PathBuf {
    pdk_root().join("ihp-sg13g2")
}

fn tables() -> PathBuf {
    root().join("data/gmid")
}

fn table(device: &str, corner: &str) -> NoiseTable {
    noise::load_noise_table(&tables(), device, corner).unwrap()
}

fn committed_text() -> String {
    std::fs::read_to_string(noise::noise_table_path(&tables(), "sg13_lv_nmos", "tt_27")).unwrap()
}

// one direct noise run at tt_27: (frequency, gate-referred density) pairs
fn direct_noise(name: &str, device: &str, w_um: f64, l_um: f64, vgs: f64, vds: f64, sweep: &str) -> Vec<(f64, f64)> {
    let sg = if device == "sg13_lv_pmos" { "-" } else { "" };
    let deck = format!(
        "* one noise point\n.lib cornerMOSlv.lib mos_tt\n.temp 27\nXM1 d g 0 0 {device} w={w_um}u l={l_um}u ng=1 m=1\nvd d 0 dc {sg}{vds}\nvg g 0 dc {sg}{vgs} ac 1\nhout out 0 vd 1\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nnoise v(out) vg {sweep}\nsetplot previous\nwrdata vn.txt inoise_spectrum\n.endc\n.end\n"
    );
    let dir = scratch(name);
    let run = sim::Run { dir: dir.clone(), deck_name: "noise.sp".into(), deck, outputs: vec!["vn.txt".into()] };
    sim::run_ngspice(&run, &kit(), &pdk_root()).unwrap();
    let d = sim::read_wrdata(&dir.join("vn.txt")).unwrap();
    let f = d.column(&d.names[0]).unwrap();
    let vn = d.column("inoise_spectrum").unwrap();
    f.into_iter().zip(vn).collect()
}

fn at_hz(points: &[(f64, f64)], hz: f64) -> f64 {
    points.iter().find(|(f, _)| (f / hz - 1.0).abs() < 1e-6).unwrap_or_else(|| panic!("no {hz} Hz in {points:?}")).1
}

fn row(t: &NoiseTable, l_um: f64, vds: f64, vgs: f64) -> noise::NoiseRow {
    let key = ((l_um * 1000.0).round() as i64, (vds * 1000.0).round() as i64);
    *t.curves[&key].iter().find(|r| (r.vgs_v - vgs).abs() < 1e-9).unwrap()
}

//---- regeneration ------------------------------------------------------------

#[test]
fn one_noise_table_regenerates_byte_identical() {
    let c = gmid::corner("tt_27").unwrap();
    let fresh = noise::characterise_noise("sg13_lv_nmos", &c, &kit(), &pdk_root(), &scratch("noise_regen_runs"), 2).unwrap();
    assert!(fresh.as_bytes() == committed_text().as_bytes(), "sg13_lv_nmos_tt_27_noise.csv differs from a fresh characterisation");
}

#[test]
fn an_ngspice_error_is_an_error_never_an_empty_table() {
    // made-up model nokit_nmos
    let c = gmid::corner("tt_27").unwrap();
    let e = noise::sweep("nokit_nmos", &c, &[1.0], &kit(), &pdk_root(), &scratch("noise_nokit"), 1).unwrap_err();
    assert!(e.contains("noise_nokit") && e.contains("ngspice"), "{e}");
    assert!(noise::characterise_noise("nokit_nmos", &c, &kit(), &pdk_root(), &scratch("noise_nokit2"), 1).is_err());
}

//---- comparisons against ngspice ---------------------------------------------

// W = 2.5 um, L = 3 um (between 2 and 4), VDS 0.45 V (between 0.3 and 0.6), VGS
// 0.61 V (between 0.6 and 0.625). The bound of 25% on density catches a factor
// of 2 in power or in width; the width ratio alone must hold to 5%.
#[test]
fn lookup_off_the_grid_against_a_direct_noise_run() {
    let (w, l, vds, vgs) = (2.5, 3.0, 0.45, 0.61);
    for device in gmid::DEVICES {
        let t = table(device, "tt_27");
        let lk = t.at(l, vds, vgs, w).unwrap();
        let narrow = direct_noise(&format!("noise_direct_{device}_w2.5"), device, w, l, vgs, vds, "dec 1 10 1k");
        let wide = direct_noise(&format!("noise_direct_{device}_w5"), device, gmid::W_UM, l, vgs, vds, "dec 1 10 1k");
        for (hz, table_vn) in [(10.0, lk.vn_10hz_v_per_rthz), (1000.0, lk.vn_1k_v_per_rthz)] {
            let direct = at_hz(&narrow, hz);
            let ratio = table_vn / direct;
            let width = at_hz(&narrow, hz) / at_hz(&wide, hz) / (gmid::W_UM / w).sqrt();
            eprintln!("{device} {hz} Hz: look-up {table_vn:.4e}, direct {direct:.4e} V/rtHz, ratio {ratio:.4}; direct W 2.5/5 over sqrt(2) {width:.4}");
            assert!((ratio - 1.0).abs() < 0.25, "{device} at {hz} Hz: look-up {table_vn:.4e}, direct {direct:.4e} V/rtHz");
            assert!((width - 1.0).abs() < 0.05, "{device} at {hz} Hz: width ratio {width:.4} of sqrt(2)");
        }
    }
}

// NMOS tt_27, L = 10 um, VDS 0.6 V, VGS 0.5 V. Flicker noise is most of the 1 kHz
// density at every strong-inversion point of the tables, so the thermal part is
// taken from the fit that band_rms uses and then checked against a direct run at
// 1 MHz, less the fitted flicker there (a few percent of the density).
#[test]
fn thermal_floor_of_a_long_nmos_in_strong_inversion() {
    let (l, vds, vgs) = (10.0, 0.6, 0.5);
    let t = table("sg13_lv_nmos", "tt_27");
    let r = row(&t, l, vds, vgs);
    let kt4 = 4.0 * BOLTZMANN * (27.0 + 273.15);
    let gm = r.gm_id_per_v * r.id_per_w_a_per_m * gmid::W_UM * 1e-6;

    // flicker share and thermal part at 1 kHz
    let (s_lo, s_hi) = (r.vn_10hz_v_per_rthz.powi(2), r.vn_1k_v_per_rthz.powi(2));
    let k = (s_lo - s_hi) / (1.0 / 10.0 - 1.0 / 1000.0);
    let s_w = s_hi - k / 1000.0;
    let share = (k / 1000.0) / s_hi;
    let gamma = s_w * gm / kt4;
    let (lo, hi) = ((kt4 * 2.0 / 3.0 / gm).sqrt(), (kt4 / gm).sqrt());
    eprintln!("gm/ID {:.3} /V, gm {gm:.4e} S; 1 kHz density {:.4e}, flicker share {share:.4}, thermal part {:.4e} V/rtHz; gamma {gamma:.4}; bounds {lo:.4e} .. {hi:.4e}", r.gm_id_per_v, r.vn_1k_v_per_rthz, s_w.sqrt());
    assert!(r.gm_id_per_v < 10.0, "not strong inversion: gm/ID {}", r.gm_id_per_v);
    assert!(s_w.sqrt() >= lo && s_w.sqrt() <= hi, "thermal part {:.4e} V/rtHz outside {lo:.4e} .. {hi:.4e} (gamma {gamma:.4})", s_w.sqrt());

    // the same floor from a direct run at 1 MHz
    let direct = direct_noise("noise_thermal_1meg", "sg13_lv_nmos", gmid::W_UM, l, vgs, vds, "dec 1 100k 1meg");
    let s_1meg = at_hz(&direct, 1e6).powi(2);
    let flicker_1meg = (k / 1e6) / s_1meg;
    let gamma_direct = (s_1meg - k / 1e6) * gm / kt4;
    eprintln!("1 MHz direct: density {:.4e} V/rtHz, fitted flicker share {flicker_1meg:.4}, gamma {gamma_direct:.4}", s_1meg.sqrt());
    assert!(flicker_1meg < 0.05, "flicker share at 1 MHz {flicker_1meg}");
    assert!((gamma / gamma_direct - 1.0).abs() < 0.10, "gamma from the table fit {gamma:.4}, from 1 MHz {gamma_direct:.4}");
}

// Flicker noise is most of the 1 kHz density wherever gm/ID is under 10 /V in
// the committed tables, so the 1 kHz column is not a white floor.
#[test]
fn flicker_is_most_of_the_1k_density_in_strong_inversion() {
    for device in gmid::DEVICES {
        let mut least = (f64::INFINITY, String::new());
        for c in gmid::corners() {
            let t = table(device, &c.name);
            for r in t.curves.values().flatten().filter(|r| r.gm_id_per_v < 10.0) {
                let (s_lo, s_hi) = (r.vn_10hz_v_per_rthz.powi(2), r.vn_1k_v_per_rthz.powi(2));
                let share = (s_lo - s_hi) / (1.0 / 10.0 - 1.0 / 1000.0) / 1000.0 / s_hi;
                if share < least.0 {
                    least = (share, format!("{} L {} um, VDS {} V, VGS {} V, gm/ID {:.3} /V", c.name, r.l_um, r.vds_v, r.vgs_v, r.gm_id_per_v));
                }
            }
        }
        eprintln!("{device}: least flicker share at 1 kHz {:.4} at {}", least.0, least.1);
        assert!(least.0 > 0.5, "{device}: flicker share {:.4} at {}", least.0, least.1);
    }
}

//---- band noise --------------------------------------------------------------

// 100 nV and 20 nV/rtHz, 1 Hz to 10 kHz, by hand:
// K = (1e-14 - 4e-16)/0.099 = 9.69697e-14 V^2, S_w = 4e-16 - K/1000 = 3.03030e-16 V^2/Hz,
// S_w*9999 + K*ln(1e4) = 3.03000e-12 + 8.93124e-13 = 3.92312e-12 V^2, 1.98069 uV rms.
#[test]
fn band_rms_against_a_hand_calculation() {
    let v = noise::band_rms(100e-9, 20e-9, 1.0, 1e4);
    assert!((v / 1.98069e-6 - 1.0).abs() < 1e-5, "{v}");

    // pure flicker, pure white and the clamp of K
    let pure_flicker = noise::band_rms(100e-9, 10e-9, 1.0, 1e4);
    assert!((pure_flicker / (1e-14 * 10.0 * (1e4f64).ln()).sqrt() - 1.0).abs() < 1e-9, "{pure_flicker}");
    let white = noise::band_rms(20e-9, 20e-9, 10.0, 110.0);
    assert!((white / 200e-9 - 1.0).abs() < 1e-12, "{white}");
    let rising = noise::band_rms(10e-9, 20e-9, 10.0, 110.0);
    assert!((rising / 200e-9 - 1.0).abs() < 1e-12, "{rising}");

    // an empty or bad band
    assert_eq!(noise::band_rms(100e-9, 20e-9, 5.0, 5.0), 0.0);
    assert!(noise::band_rms(100e-9, 20e-9, 0.0, 1e4).is_nan());
    assert!(noise::band_rms(100e-9, 20e-9, 10.0, 9.0).is_nan());
}

//---- damaged files -----------------------------------------------------------

#[test]
fn damaged_tables_fail_naming_the_file() {
    let text = committed_text();
    assert!(text.contains("\n0.13,0.3,0.0,0.075,"));
    let first = text.lines().find(|l| l.starts_with("0.13,0.3,0.0,0.075,")).unwrap().to_string();
    let fields: Vec<&str> = first.split(',').collect();
    let with = |k: usize, v: &str| {
        let mut f = fields.clone();
        f[k] = v;
        text.replacen(&first, &f.join(","), 1)
    };
    let lines: Vec<&str> = text.lines().collect();
    let drop_column = |name: &str| {
        let head = lines.iter().position(|l| l.starts_with("l_um,")).unwrap();
        let k = lines[head].split(',').position(|c| c == name).unwrap();
        let cut: Vec<String> = lines
            .iter()
            .enumerate()
            .map(|(i, l)| if i < head { l.to_string() } else { l.split(',').enumerate().filter(|(j, _)| *j != k).map(|(_, x)| x).collect::<Vec<_>>().join(",") })
            .collect();
        cut.join("\n") + "\n"
    };

    let cases = [
        ("garbled value", with(6, "3.2x111e-6"), "is not a number"),
        ("nan value", with(7, "nan"), "not finite"),
        ("zero density", with(7, "0.00000e0"), "not positive"),
        ("negative density", with(6, "-3.28111e-6"), "not positive"),
        ("missing column", drop_column("vn_1k_v_per_rthz"), "missing column vn_1k_v_per_rthz"),
        ("garbled column", text.replacen("vn_10hz_v_per_rthz", "vn_10hz_v_per_rthzz", 1), "missing column vn_10hz_v_per_rthz"),
        ("short row", text.replacen(&first, &fields[..7].join(","), 1), "7 fields"),
        ("truncated", lines[..lines.len() - 1].join("\n") + "\n", "46 points"),
        ("one L gone", lines.iter().filter(|l| !l.starts_with("10.00,")).copied().collect::<Vec<_>>().join("\n") + "\n", "full grid"),
        ("VSB", with(2, "0.3"), "VSB"),
        ("empty", String::new(), "no column line"),
    ];
    for (what, damaged, want) in cases {
        assert_ne!(damaged, text, "{what}");
        let dir = scratch(&format!("noise_damaged_{}", what.replace(' ', "_")));
        let path = noise::noise_table_path(&dir, "sg13_lv_nmos", "tt_27");
        std::fs::write(&path, damaged).unwrap();
        let e = noise::load_noise_table(&dir, "sg13_lv_nmos", "tt_27").unwrap_err();
        assert!(e.contains(p(&path)) && e.contains(want), "{what}: {e}");
    }

    // missing file, device and corner
    let dir = scratch("noise_missing");
    let e = noise::load_noise_table(&dir, "sg13_lv_nmos", "tt_27").unwrap_err();
    assert!(e.contains(p(&noise::noise_table_path(&dir, "sg13_lv_nmos", "tt_27"))), "{e}");
    assert!(noise::load_noise_table(&tables(), "sg13_lv_nmos", "tt_85").unwrap_err().contains("tt_85"));
    assert!(noise::load_noise_table(&tables(), "nokit_nmos", "tt_27").unwrap_err().contains("nokit_nmos"));
}

#[test]
fn every_committed_table_loads() {
    for device in gmid::DEVICES {
        for c in gmid::corners() {
            let t = table(device, &c.name);
            assert_eq!(t.ls, gmid::L_UM);
            assert_eq!(t.vdss, noise::VDS_V);
        }
    }
}

//---- look-up -----------------------------------------------------------------

#[test]
fn lookup_on_and_between_grid_points() {
    let t = table("sg13_lv_nmos", "tt_27");
    let (a, b) = (row(&t, 1.0, 0.6, 0.6), row(&t, 1.0, 0.6, 0.625));

    // on the grid at the table's width, and at four times the width
    let on = t.at(1.0, 0.6, 0.6, gmid::W_UM).unwrap();
    assert_eq!((on.vn_10hz_v_per_rthz, on.vn_1k_v_per_rthz), (a.vn_10hz_v_per_rthz, a.vn_1k_v_per_rthz));
    let wide = t.at(1.0, 0.6, 0.6, 4.0 * gmid::W_UM).unwrap();
    assert!((wide.vn_1k_v_per_rthz / a.vn_1k_v_per_rthz - 0.5).abs() < 1e-12);

    // halfway in VGS is the geometric mean
    let mid = t.at(1.0, 0.6, 0.6125, gmid::W_UM).unwrap();
    let gmean = (a.vn_1k_v_per_rthz * b.vn_1k_v_per_rthz).sqrt();
    assert!((mid.vn_1k_v_per_rthz / gmean - 1.0).abs() < 1e-9, "{} vs {gmean}", mid.vn_1k_v_per_rthz);
}

#[test]
fn requests_past_each_edge_fail() {
    let t = table("sg13_lv_pmos", "tt_27");
    let w = gmid::W_UM;
    for (l, vds, vgs) in [(0.13, 0.3, 0.05), (10.0, 0.6, 1.2)] {
        assert!(t.at(l, vds, vgs, w).is_ok(), "edge L {l}, VDS {vds}, VGS {vgs}");
    }
    let cases = [
        (0.1299, 0.45, 0.6, "L (um)"),
        (10.001, 0.45, 0.6, "L (um)"),
        (1.0, 0.2999, 0.6, "VDS (V)"),
        (1.0, 0.6001, 0.6, "VDS (V)"),
        (1.0, 0.45, 0.0499, "VGS (V)"),
        (1.0, 0.45, 1.2001, "VGS (V)"),
        (f64::NAN, 0.45, 0.6, "L (um)"),
    ];
    for (l, vds, vgs, want) in cases {
        let e = t.at(l, vds, vgs, w).unwrap_err();
        assert!(e.contains(want) && e.contains("sg13_lv_pmos_tt_27_noise.csv"), "L {l}, VDS {vds}, VGS {vgs}: {e}");
    }
    assert!(t.at(1.0, 0.45, 0.6, 0.0).unwrap_err().contains("W = 0"));
    assert!(t.at(1.0, 0.45, 0.6, -1.0).is_err());
}
