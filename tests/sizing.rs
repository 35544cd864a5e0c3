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
    // M1 drawn at 15 um carries 0.0333 A/m, a little above the 0.03167 A/m of
    // 28 /V, so its gm/ID sits just under 28 /V
    // gm1    = gm/ID x 0.5 uA, G_int = gm1 x 3.8e-6 / 0.7e-12 = 5.4286 x gm1 in uS
    // Ron(SR) <= 150 ns / (ln(1000) x 0.7 pF) = 31.02 kohm
    let s = sized();
    assert!((v(&s, "timing.t_int_us") - 3.8).abs() < 1e-12);
    let gm_id = v(&s, "M1.gm_id_per_v");
    assert!(gm_id > 27.5 && gm_id < 28.0, "{gm_id}");
    assert!((v(&s, "M1.gm_us") - 0.5 * gm_id).abs() < 1e-9);
    assert!((v(&s, "integrator.g_int") - 5.428571 * v(&s, "M1.gm_us")).abs() < 1e-4);
    assert!((v(&s, "integrator.g_int") - 75.6).abs() < 0.1, "{}", v(&s, "integrator.g_int"));
    assert!((v(&s, "SR.ron_max_kohm") - 31.02).abs() < 0.01);
}

#[test]
fn widths_from_lookups_against_hand_calculation() {
    // W = I / (ID/W)
    // M1  0.5 uA / 0.031669 A/m = 15.79 um, round(15.79 / 5) = 3 fingers of 5 um
    // MB  0.5 uA / 0.421208 A/m = 1.187 um on the 5 um table; the 1 um table lies
    //     nearer, and its ID/W gives the drawn width on the 10 nm grid
    let s = sized();
    let m1 = 0.5e-6 / v(&s, "M1.id_per_w_a_per_m") * 1e6;
    assert!((m1 - 15.79).abs() < 0.01, "{m1}");
    assert!((v(&s, "M1.w") - 15.0).abs() < 1e-9);
    assert!((v(&s, "M1.ng") - 3.0).abs() < 1e-9);
    let mb = 0.5e-6 / v(&s, "MB.id_per_w_a_per_m") * 1e6;
    assert!((mb - 1.187).abs() < 0.002, "{mb}");
    let narrow = ibapixelsizer::char::gmid::load_table_on(&root().join("data/gmid"), "sg13_lv_pmos", "tt_27", &ibapixelsizer::char::gmid::narrow()).unwrap();
    let j = narrow.lookup(10.0, 0.6, 0.0, 6.0).unwrap().id_per_w_a_per_m;
    let mb_n = ((0.5 / j) / 0.01 - 1e-9).ceil() * 0.01;
    assert!((v(&s, "MB.w") - mb_n).abs() < 1e-9, "{} against {mb_n}", v(&s, "MB.w"));
    assert!((v(&s, "MB.w") - 1.07).abs() < 1e-9);
    assert!(s.trace_entry("MB.w").unwrap().source.contains("sg13_lv_pmos_tt_27_w1.csv"));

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

//---- noise terms against a second simulation ---------------------------------

#[test]
fn noise_terms_at_g_against_a_direct_noise_run() {
    // M1 and MB as drawn, each at its printed bias at tt_27; both drain currents
    // summed into one noiseless output, referred to M1's gate by ngspice
    let s = sized();
    let (w1, ng1, l1) = (v(&s, "M1.w"), v(&s, "M1.ng"), 4.0);
    let (wb, lb) = (v(&s, "MB.w"), 10.0);
    let deck = format!(
        "* M1 and MB noise at G\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n\
         XM1 d1 g 0 0 sg13_lv_nmos w={w1}u l={l1}u ng={ng1} m=1\n\
         vd1 d1 0 dc {vd1}\nvg g 0 dc {vg1} ac 1\n\
         XMB db gb vdd vdd sg13_lv_pmos w={wb}u l={lb}u ng=1 m=1\n\
         vdd vdd 0 dc 1.2\nvdb db 0 dc {vdb}\nvgb gb 0 dc {vgb}\n\
         h1 o1 0 vd1 1\nh2 out o1 vdb 1\n\
         .control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n\
         noise v(out) vg dec 1 10 1000\nsetplot previous\nwrdata n.txt inoise_spectrum\n.endc\n.end\n",
        vd1 = v(&s, "M1.vds_v"),
        vg1 = v(&s, "M1.vgs_v"),
        vdb = 1.2 - v(&s, "MB.vds_v"),
        vgb = 1.2 - v(&s, "MB.vgs_v"),
    );
    let dir = scratch("sizing_noise_direct");
    let run = ibapixelsizer::sim::Run { dir: dir.clone(), deck_name: "n.sp".into(), deck, outputs: vec!["n.txt".into()] };
    ibapixelsizer::sim::run_ngspice(&run, &pdk_root().join("ihp-sg13g2"), &pdk_root()).unwrap();
    let d = ibapixelsizer::sim::read_wrdata(&dir.join("n.txt")).unwrap();
    let (f, vn) = (d.column(&d.names[0]).unwrap(), d.column("inoise_spectrum").unwrap());
    let at = |hz: f64| vn[f.iter().position(|x| (x / hz - 1.0).abs() < 1e-6).unwrap()] * 1e9;

    let predicted = v(&s, "predict.tt_27.m1_mb_1k_nv");
    let direct = at(1000.0);
    println!("M1 and MB at G, 1 kHz: sizer {predicted:.2} nV/rtHz, direct .noise {direct:.2} nV/rtHz");
    assert!((predicted / direct - 1.0).abs() < 0.10, "sizer {predicted} against direct {direct} nV/rtHz");

    // MB alone referred to G is the larger term; half of it would show
    let mb = v(&s, "predict.tt_27.mb_1k_nv");
    let m1 = v(&s, "predict.tt_27.m1_1k_nv");
    assert!((m1.hypot(mb) / direct - 1.0).abs() < 0.10 && (m1.hypot(mb / 2.0) / direct - 1.0).abs() > 0.15);
}

//---- table choice ------------------------------------------------------------

#[test]
fn the_table_nearest_the_drawn_width_is_chosen_either_way() {
    let json = std::fs::read_to_string(pdk_root().join("ihp-sg13g2").join(size::MIM_TECH_FILE)).unwrap();
    let mim = size::mim_coefficients(&json).unwrap();
    let mm = size::Mismatch::load(&root().join("data/pelgrom.toml")).unwrap();
    let tabs = size::SizingTables::load(&root().join("data/gmid"), "tt_27").unwrap();

    // gm/ID 6 /V asks for about 1.1 um, nearer the 1 um table
    let narrow = sized();
    assert!(narrow.trace_entry("MB.w").unwrap().source.contains("_w1.csv"));

    // gm/ID 10 /V asks for about 3.7 um, nearer the 5 um table
    let mut spec = ibapixelsizer::spec::default_spec();
    spec.sizing.gm_id_mb_per_v = 10.0;
    let wide = size::size_integrator(&spec, &mim, &tabs, &mm).unwrap();
    let w = v(&wide, "MB.w");
    let src = &wide.trace_entry("MB.w").unwrap().source;
    assert!(w > (5.0f64).sqrt() && !src.contains("_w1.csv"), "{w} um from {src}");
}
