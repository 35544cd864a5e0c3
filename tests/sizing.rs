//------------------------------------------------------------------------------
// sizing.rs  sizer figures against hand calculations
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::size::{self, Sizes};

//---- helpers -----------------------------------------------------------------

fn sized() -> Sizes {
    sized_default()
}

fn v(s: &Sizes, k: &str) -> f64 {
    s.trace_entry(k).unwrap_or_else(|| panic!("no trace entry {k}")).value
}

//---- hand calculations -------------------------------------------------------

#[test]
fn cint_side_against_hand_calculation() {
    // Ca = 1.5 fF/um^2, Cp = 0.04 fF/um (cmim_caspec, cmim_cpspec)
    // 1.5 s^2 + 0.16 s - 700 = 0  ->  s = 21.549 um, 21.55 on the grid
    // C = 1.5 * 21.55^2 + 0.16 * 21.55 = 696.60 + 3.45 = 700.05 fF
    let s = sized();
    assert!((v(&s, "Cint.w") - 21.55).abs() < 1e-9);
    assert!((v(&s, "Cint.c_ff") - 700.05).abs() < 0.01, "{}", v(&s, "Cint.c_ff"));
}

#[test]
fn timing_gain_and_reset_bound_against_hand_calculation() {
    // T_f    = N x slot = 4 x 1 us = 4 us
    // T_dump = 10 + 10 + 10 + 150 + 10 + 10 = 200 ns, T_int = 3.8 us
    // gm1    = 28 /V x 0.5 uA = 14 uS
    // G_int  = 14e-6 x 3.8e-6 / 0.7e-12 = 76.0
    // Ron(SR) <= 150 ns / (ln(1000) x 0.7 pF) = 31.02 kohm
    let s = sized();
    assert!((v(&s, "timing.t_int_us") - 3.8).abs() < 1e-12);
    assert!((v(&s, "M1.gm_us") - 14.0).abs() < 1e-12);
    assert!((v(&s, "integrator.g_int") - 76.0).abs() < 1e-9);
    assert!((v(&s, "SR.ron_max_kohm") - 31.02).abs() < 0.01);
}

#[test]
fn widths_from_lookups_against_hand_calculation() {
    // W = I / (ID/W)
    // M1  0.5 uA / 0.031669 A/m = 15.79 um, 15.80 on the 20 nm grid of 2 fingers
    // MB  0.5 uA / 0.421208 A/m = 1.187 um, 1.19 on the grid
    let s = sized();
    let m1 = 0.5e-6 / v(&s, "M1.id_per_w_a_per_m") * 1e6;
    assert!((m1 - 15.79).abs() < 0.01, "{m1}");
    assert!((v(&s, "M1.w") - 15.80).abs() < 1e-9);
    let mb = 0.5e-6 / v(&s, "MB.id_per_w_a_per_m") * 1e6;
    assert!((mb - 1.187).abs() < 0.002, "{mb}");
    assert!((v(&s, "MB.w") - 1.19).abs() < 1e-9);

    // trace names table, corner, L, gm/ID
    let src = &s.trace_entry("M1.id_per_w_a_per_m").unwrap().source;
    assert!(src.contains("sg13_lv_nmos_tt_27.csv") && src.contains("corner tt_27") && src.contains("L = 4 um") && src.contains("gm/ID = 28"), "{src}");
}

//---- outside the tables ------------------------------------------------------

#[test]
fn a_gm_id_above_the_table_fails_the_sizer() {
    let json = std::fs::read_to_string(pdk_root().join("ihp-sg13g2").join(size::MIM_TECH_FILE)).unwrap();
    let mim = size::mim_coefficients(&json).unwrap();
    let mut spec = ibapixelsizer::spec::default_spec();
    spec.sizing.gm_id_m1_per_v = 40.0;
    let tabs = size::SizingTables::load(&root().join("data/gmid"), &spec.sizing.corner).unwrap();
    let e = size::size_integrator(&spec, &mim, &tabs, &size::Mismatch::load(&root().join("data/pelgrom.toml")).unwrap()).unwrap_err();
    assert!(e.contains("above the table's largest"), "{e}");
}
