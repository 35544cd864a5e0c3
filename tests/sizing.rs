//------------------------------------------------------------------------------
// sizing.rs  sizer figures, feasibility edges and worst-corner picks
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::char::gmid;
use ibapixelsizer::size::{self, JUDGED_CORNERS, Mismatch, Sizes, SizingTables, TABLE_CORNERS};
use ibapixelsizer::spec::{self, Spec};
use std::sync::OnceLock;

//---- shared inputs -----------------------------------------------------------

// Loading the tables takes longer than a sizing in a debug build, so the tests
// of this file share one load and one default sizing.
fn tables() -> &'static SizingTables {
    static TABLES: OnceLock<SizingTables> = OnceLock::new();
    TABLES.get_or_init(|| SizingTables::load(&root().join("data/gmid"), "tt_27").unwrap())
}

fn mismatch() -> &'static Mismatch {
    static MISMATCH: OnceLock<Mismatch> = OnceLock::new();
    MISMATCH.get_or_init(|| Mismatch::load(&root().join("data/pelgrom.toml")).unwrap())
}

fn size_with(spec: &Spec) -> Result<Sizes, String> {
    size::size_pixel(spec, &mim(), tables(), mismatch())
}

fn sized() -> &'static Sizes {
    static SIZES: OnceLock<Sizes> = OnceLock::new();
    SIZES.get_or_init(|| size_with(&spec::default_spec()).unwrap())
}

//---- trace and report --------------------------------------------------------

fn v(s: &Sizes, key: &str) -> f64 {
    s.trace_entry(key).unwrap_or_else(|| panic!("no trace entry {key}")).value
}

fn source(s: &Sizes, key: &str) -> String {
    s.trace_entry(key).unwrap_or_else(|| panic!("no trace entry {key}")).source.clone()
}

// figure of an upper-limit row from its traced margin, limit / figure - 1
fn upper_figure(s: &Sizes, row: &str, limit: f64) -> f64 {
    limit / (1.0 + v(s, &format!("margin.{row}_pct")) / 100.0)
}

/// A printed table of the report: the head row (the first line after the title
/// that starts with `first_head`) and the rows under it, up to the blank line.
/// Cells are split on runs of two or more spaces, which no cell holds.
struct Report {
    head: Vec<String>,
    rows: Vec<Vec<String>>,
}

fn cells(line: &str) -> Vec<String> {
    line.split("  ").map(str::trim).filter(|c| !c.is_empty()).map(str::to_string).collect()
}

fn printed(s: &Sizes, title: &str, first_head: &str) -> Report {
    let lines: Vec<&str> = s.report.lines().collect();
    let at = lines.iter().position(|l| l.starts_with(title)).unwrap_or_else(|| panic!("no printed table `{title}`"));
    let body: Vec<&str> = lines[at + 1..].iter().copied().take_while(|l| !l.is_empty()).collect();
    let h = body
        .iter()
        .position(|l| l.starts_with(first_head))
        .unwrap_or_else(|| panic!("`{title}` has no head `{first_head}`"));
    Report { head: cells(body[h]), rows: body[h + 1..].iter().map(|l| cells(l)).collect() }
}

impl Report {
    fn row(&self, label: &str) -> &[String] {
        self.rows.iter().find(|r| r[0] == label).unwrap_or_else(|| panic!("no row {label}"))
    }
    fn at(&self, label: &str, column: &str) -> f64 {
        let j = self.head.iter().position(|h| h == column).unwrap_or_else(|| panic!("no column {column}"));
        let cell = &self.row(label)[j];
        cell.parse().unwrap_or_else(|_| panic!("{label} {column}: `{cell}` is not a number"))
    }
    fn text(&self, label: &str, column: &str) -> String {
        let j = self.head.iter().position(|h| h == column).unwrap_or_else(|| panic!("no column {column}"));
        self.row(label)[j].clone()
    }
}

// the test's own worst picks
fn max_of(values: &[(&str, f64)]) -> (String, f64) {
    let (c, x) = values.iter().copied().fold(("", f64::NEG_INFINITY), |a, b| if b.1 > a.1 { b } else { a });
    (c.to_string(), x)
}

fn min_of(values: &[(&str, f64)]) -> (String, f64) {
    let (c, x) = values.iter().copied().fold(("", f64::INFINITY), |a, b| if b.1 < a.1 { b } else { a });
    (c.to_string(), x)
}

fn close(a: f64, b: f64, rel: f64) -> bool {
    (a - b).abs() <= rel * a.abs().max(b.abs())
}

//---- hand calculations -------------------------------------------------------

#[test]
fn cint_and_chold_sides_against_hand_calculation() {
    // Ca = 1.5 fF/um^2, Cp = 0.04 fF/um (cmim_caspec, cmim_cpspec)
    // unit   a quarter of Chold: 1.5 s^2 + 0.16 s - 25 = 0  ->  s = 4.0295 um,
    //        4.03 on the grid; C_unit = 1.5 * 4.03^2 + 0.16 * 4.03 = 25.006 fF
    // Cint   round(700 / 25.006) = 28 units, 700.17 fF
    // Chold  4 units, 100.02 fF
    // C_INT  700.17 + 46 fF of wiring = 746.17 fF
    let s = sized();
    assert!((v(s, "Cint.w") - 4.03).abs() < 1e-9 && v(s, "Cint.m") == 28.0);
    assert!((v(s, "Cint.c_ff") - 700.172).abs() < 0.01, "{}", v(s, "Cint.c_ff"));
    assert!((v(s, "Chold.w") - 4.03).abs() < 1e-9 && v(s, "Chold.m") == 4.0);
    assert!((v(s, "Chold.c_ff") - 100.0246).abs() < 0.01, "{}", v(s, "Chold.c_ff"));
    assert!((v(s, "integrator.c_int_ff") - 746.172).abs() < 0.01, "{}", v(s, "integrator.c_int_ff"));
}

#[test]
fn timing_gain_and_switch_bounds_against_hand_calculation() {
    // T_f      = N x slot = 4 x 1 us = 4 us
    // T_dump   = 10 + 10 + 10 + 150 + 10 + 10 = 200 ns, T_int = 3.8 us
    // window   = 1000 - 100 - 2 x 10 = 880 ns with SM closed
    // gm1      = gm/ID x 0.5 uA
    // G        = (gm1 / g_INT) (1 - exp(-T_int g_INT / C_INT)) at every corner
    // Ron(SR) <= 150 ns / (ln(1000) x 746.17 fF) = 29.102 kohm
    let s = sized();
    assert!((v(s, "timing.t_frame_us") - 4.0).abs() < 1e-12);
    assert!((v(s, "timing.t_int_us") - 3.8).abs() < 1e-12);
    assert!((v(s, "timing.t_window_ns") - 880.0).abs() < 1e-9);
    assert!((v(s, "M1.gm_us") - 0.5 * v(s, "M1.gm_id_per_v")).abs() < 1e-9);
    assert!((v(s, "predict.tt_27.gm1_us") - v(s, "M1.gm_us")).abs() < 1e-9);
    for c in TABLE_CORNERS {
        let c_int = v(s, &format!("predict.{c}.c_int_ff")) * 1e-15;
        let gm1 = v(s, &format!("predict.{c}.gm1_us")) * 1e-6;
        let g = v(s, &format!("predict.{c}.g_int_ns")) * 1e-9;
        let hand = gm1 / g * (1.0 - (-3.8e-6 * g / c_int).exp());
        let gain = v(s, &format!("predict.{c}.gain"));
        assert!(close(gain, hand, 1e-9), "{c}: sizer {gain}, hand {hand}");
    }
    assert!((v(s, "SR.ron_max_kohm") - 29.1015).abs() < 0.001, "{}", v(s, "SR.ron_max_kohm"));
}

//---- tables of the traced sizes ----------------------------------------------

const WIDTHS: [f64; 3] = [gmid::W_UM, gmid::NARROW_W_UM, gmid::MINIMUM_W_UM];

fn grid_of(width: f64) -> gmid::Grid {
    if width == gmid::W_UM {
        gmid::wide()
    } else if width == gmid::NARROW_W_UM {
        gmid::narrow()
    } else {
        gmid::minimum()
    }
}

// VGS of a printed bias read again from the table of a finger width
fn vgs_from(s: &Sizes, name: &str, model: &str, width: f64) -> Result<f64, String> {
    let t = gmid::load_table_on(&root().join("data/gmid"), model, &s.corner, &grid_of(width))?;
    let w = v(s, &format!("{name}.w"));
    let j = v(s, &format!("{name}.id_ua")) / w;
    Ok(t.at_id_per_w(v(s, &format!("{name}.l")), v(s, &format!("{name}.vds_v")), v(s, &format!("{name}.vsb_v")), j)?
        .vgs_v)
}

#[test]
fn each_traced_size_names_its_table() {
    // Every MOS is whole fingers of a characterised width, and its W names it.
    let s = sized();
    let mut count = 0;
    for d in s.cells.iter().flat_map(|c| &c.devices).filter(|d| d.is_mos()) {
        let (w, ng) = (v(s, &format!("{}.w", d.name)), v(s, &format!("{}.ng", d.name)));
        let finger = w / ng;
        let width = WIDTHS.iter().copied().find(|x| close(*x, finger, 1e-9));
        let width = width.unwrap_or_else(|| panic!("{}: fingers of {finger} um, not a table's width", d.name));
        let from = source(s, &format!("{}.w", d.name));
        assert!(
            from.contains(&format!("fingers of the {} um table", ibapixelsizer::num::fmt_num(width))),
            "{}: {from}",
            d.name
        );
        count += 1;
    }
    assert!(count > 20, "{count} MOS devices");

    // every printed bias names its model and the sizing corner
    for t in s.trace.iter().filter(|t| t.key.ends_with(".vgs_v")) {
        let name = t.key.trim_end_matches(".vgs_v");
        let model = &s.cells.iter().flat_map(|c| &c.devices).find(|d| d.name == name).unwrap().model;
        assert!(t.source.contains(model.as_str()) && t.source.contains("corner tt_27"), "{}: {}", t.key, t.source);
    }
}

#[test]
fn the_table_of_the_finger_width_is_read_either_way() {
    // The finger width, not the device's total width, picks the table: each
    // printed VGS comes back from its own table and not from the next one.
    let s = sized();
    for (name, model, own, other) in
        [("M1", "sg13_lv_nmos", gmid::W_UM, gmid::NARROW_W_UM), ("MB", "sg13_lv_pmos", gmid::NARROW_W_UM, gmid::W_UM)]
    {
        assert!(close(v(s, &format!("{name}.w")) / v(s, &format!("{name}.ng")), own, 1e-9), "{name}");
        let printed = v(s, &format!("{name}.vgs_v"));
        let mine = vgs_from(s, name, model, own).unwrap();
        assert!((mine - printed).abs() < 1e-6, "{name}: printed {printed} V, own table {mine} V");
        let theirs = vgs_from(s, name, model, other).unwrap();
        assert!((theirs - printed).abs() > 2e-3, "{name}: printed {printed} V, the other table {theirs} V");
    }
}

//---- look-ups outside the tables ---------------------------------------------

#[test]
fn a_gm_id_outside_the_table_names_the_spec_key() {
    for (gm_id, side) in [(40.0, "above the table's largest"), (1.0, "below the table's smallest")] {
        let mut spec = spec::default_spec();
        spec.sizing.gm_id_m2_per_v = gm_id;
        let e = size_with(&spec).unwrap_err();
        assert!(e.contains("sizing.gm_id_m2_per_v") && e.contains("outside the table"), "{e}");
        assert!(e.contains(side) && e.contains("sg13_lv_nmos_tt_27.csv"), "{e}");
    }
}

#[test]
fn a_follower_gm_id_above_the_pmos_table_names_the_spec_key() {
    let mut spec = spec::default_spec();
    spec.sampler.gm_id_follower_per_v = 40.0;
    let e = size_with(&spec).unwrap_err();
    assert!(e.contains("sampler.gm_id_follower_per_v") && e.contains("outside the table"), "{e}");
    assert!(e.contains("above the table's largest") && e.contains("sg13_lv_pmos_tt_27_w1.csv"), "{e}");
}

//---- feasibility edges -------------------------------------------------------

#[test]
fn mim_area_just_over_the_pitch_fails_row_6_and_just_under_passes() {
    // Cint and Chold are units of a quarter of Chold (4.03 um, 16.24 um^2), so
    // the edge is a whole number of units: 55 units cover 893.2 um^2 and 56
    // cover 909.5 um^2 of the 900. With Chold's 4, Cint takes 51 or 52 units.
    let m = mim();
    let d = spec::default_spec();
    let pitch2 = d.pixel.pitch_um.powi(2);
    let unit = size::mim_side_um(d.sampler.chold_pf * 1000.0 / 4.0, m.ca_ff_per_um2, m.cp_ff_per_um);
    let unit_pf = (m.ca_ff_per_um2 * unit * unit + 4.0 * m.cp_ff_per_um * unit) / 1000.0;
    assert!(55.0 * unit * unit <= pitch2 && 56.0 * unit * unit > pitch2);

    let mut past = d.clone();
    past.integrator.cint_pf = 52.0 * unit_pf;
    let e = size_with(&past).unwrap_err();
    for key in ["row 6", "integrator.cint_pf", "sampler.chold_pf", "pixel.pitch_um"] {
        assert!(e.contains(key), "{key} missing from: {e}");
    }

    let mut within = d.clone();
    within.integrator.cint_pf = 51.0 * unit_pf;
    let sizes = size_with(&within).unwrap_or_else(|e| panic!("Cint of 51 units: {e}"));
    let margin = v(&sizes, "margin.6_MIM_area_pct");
    assert!((0.0..1.0).contains(&margin), "row 6 margin {margin} %");
}

#[test]
fn current_just_over_row_1_at_ff_45_fails_and_just_under_passes() {
    // greatest current of the default, from its row 1 margin
    let d = spec::default_spec();
    let i = upper_figure(sized(), "1_supply_current", d.pixel.i_max_ua);

    let mut past = d.clone();
    past.pixel.i_max_ua = i * (1.0 - 1e-6);
    let e = size_with(&past).unwrap_err();
    assert!(e.contains("row 1") && e.contains("ff_45") && e.contains("pixel.i_max_ua"), "{e}");

    let mut within = d.clone();
    within.pixel.i_max_ua = i * (1.0 + 1e-6);
    let sizes = size_with(&within).unwrap_or_else(|e| panic!("i_max {} uA: {e}", within.pixel.i_max_ua));
    assert!(v(&sizes, "margin.1_supply_current_pct") < 1e-3);
}

// Thresholds of limits.noise_ap_uvrms, bisected to 2e-5 uVrms with `ibapixelsizer
// size --spec` on copies of specs/pixel.toml. Under the first no candidate of the
// search keeps its worst-corner AP noise within limit / 1.2 (row 2). Between the
// two the search's VB diode, which buys noise with current, takes row 1 past its
// limit at ff_45 with the greatest reference. Over the second the spec sizes.
const NOISE_EDGE_UVRMS: f64 = 7.00322;
const NOISE_PASS_UVRMS: f64 = 7.10857;

#[test]
fn noise_limit_just_under_the_search_fails_row_2_and_just_over_passes() {
    let d = spec::default_spec();

    let mut past = d.clone();
    past.limits.noise_ap_uvrms = NOISE_EDGE_UVRMS * 0.999;
    let e = size_with(&past).unwrap_err();
    assert!(e.contains("row 2") && e.contains("limits.noise_ap_uvrms"), "{e}");

    let mut between = d.clone();
    between.limits.noise_ap_uvrms = NOISE_EDGE_UVRMS * 1.001;
    let e = size_with(&between).unwrap_err();
    assert!(e.contains("row 1 (supply current)") && !e.contains("row 2"), "{e}");
    let mut below = d.clone();
    below.limits.noise_ap_uvrms = NOISE_PASS_UVRMS * 0.999;
    let e = size_with(&below).unwrap_err();
    assert!(e.contains("row 1 (supply current)"), "{e}");

    let mut within = d.clone();
    within.limits.noise_ap_uvrms = NOISE_PASS_UVRMS * 1.001;
    let sizes =
        size_with(&within).unwrap_or_else(|e| panic!("noise limit {} uVrms: {e}", within.limits.noise_ap_uvrms));
    let worst = upper_figure(&sizes, "2_noise_AP", within.limits.noise_ap_uvrms);
    let edge = 1.2 * worst;
    assert!(
        edge <= within.limits.noise_ap_uvrms * (1.0 + 1e-6) && edge > past.limits.noise_ap_uvrms,
        "worst AP noise {worst} uVrms"
    );
}

// Thresholds of signal.input_peak_uv, bisected to 0.01 uV with `ibapixelsizer
// size --spec`. A larger swing needs a wider FVF range, which the FVF buys with
// current: past the first, row 1 fails at ff_45 with the greatest reference;
// past the second, no FVF current holds the span at every corner.
const CURRENT_EDGE_UV: f64 = 823.42;
const WINDOW_EDGE_UV: f64 = 1239.48;

#[test]
fn an_input_peak_past_the_current_or_every_window_fails() {
    let d = spec::default_spec();
    let peak = |uv: f64| {
        let mut s = d.clone();
        s.signal.input_peak_uv = uv;
        size_with(&s)
    };

    // row 1: the FVF's current for the range
    let sizes = peak(CURRENT_EDGE_UV * 0.999).unwrap_or_else(|e| panic!("{e}"));
    let head = printed(&sizes, "Headroom per corner", "corner");
    let least = TABLE_CORNERS.iter().map(|c| head.at(c, "margin")).fold(f64::INFINITY, f64::min);
    assert!(least > 0.0, "least headroom margin {least} V");
    let e = peak(CURRENT_EDGE_UV * 1.001).unwrap_err();
    assert!(e.contains("row 1 (supply current)") && e.contains("pixel.i_max_ua"), "{e}");

    // the window: no FVF current holds the span
    let e = peak(WINDOW_EDGE_UV * 1.001).unwrap_err();
    assert!(e.contains("no V_rst meets") && e.contains("signal.input_peak_uv"), "{e}");
    let e = peak(WINDOW_EDGE_UV * 0.999).unwrap_err();
    assert!(!e.contains("no V_rst meets") && e.contains("row 1"), "{e}");
}

//---- worst-corner picks ------------------------------------------------------

#[test]
fn greatest_and_least_in_both_orders_and_ties_to_the_first() {
    let a = [("tt_27", 1.0), ("ff_45", 3.0), ("ss_45", 2.0)];
    let mut b = a;
    b.reverse();
    for values in [&a[..], &b[..]] {
        assert_eq!(size::greatest(values), Some(("ff_45", 3.0)));
        assert_eq!(size::least(values), Some(("tt_27", 1.0)));
    }
    let tie = [("tt_27", 2.0), ("ss_45", 2.0)];
    assert_eq!(size::greatest(&tie), Some(("tt_27", 2.0)));
    assert_eq!(size::least(&[tie[1], tie[0]]), Some(("ss_45", 2.0)));
    assert_eq!(size::least(&[]), None);
}

#[test]
fn a_nan_figure_is_picked_alike_in_both_orders() {
    let a = [("tt_27", 1.0), ("ss_45", f64::NAN)];
    let b = [a[1], a[0]];
    let name = |x: Option<(&str, f64)>| x.map(|(c, _)| c.to_string());
    assert_eq!(name(size::greatest(&a)), name(size::greatest(&b)));
    assert_eq!(name(size::least(&a)), name(size::least(&b)));
    // a figure that is not a number is never passed over
    assert!(size::greatest(&a).is_none() && size::least(&b).is_none());
}

#[test]
fn each_margin_row_names_its_worst_corner() {
    let s = sized();
    let d = spec::default_spec();
    let rows = printed(s, "Rows at their worst corner", "row");
    let of = |key: &str| JUDGED_CORNERS.iter().map(|c| (*c, v(s, &format!("predict.{c}.{key}")))).collect::<Vec<_>>();

    // greatest noise, AP and LFP, and greatest f_low
    for (row, label, key, limit) in [
        ("2_noise_AP", "2 noise AP", "noise_ap_uvrms", d.limits.noise_ap_uvrms),
        ("LFP_noise_stretch", "LFP noise (stretch)", "noise_lfp_uvrms", size::LFP_LIMIT_UVRMS),
        ("band_low", "band_low", "f_low_hz", d.limits.band_low_hz),
    ] {
        let values = of(key);
        let (corner, worst) = max_of(&values);
        assert!(min_of(&values).1 < worst, "{row}: every corner alike");
        assert!(
            close(upper_figure(s, row, limit), worst, 1e-9),
            "{row}: {} against {worst}",
            upper_figure(s, row, limit)
        );
        assert_eq!(rows.text(label, "worst corner"), corner, "{row}");
    }

    // greatest gain spread of the judged corners
    let gain = printed(s, "Gain per corner", "corner");
    let spread: Vec<(&str, f64)> = JUDGED_CORNERS.iter().map(|c| (*c, gain.at(c, "spread %"))).collect();
    let (corner, worst) = max_of(&spread);
    assert!(close(v(s, "integrator.gain_spread_pct"), worst, 5e-4), "{worst}");
    assert_eq!(rows.text("3 gain spread", "worst corner"), corner);

    // least VDS of M1 and MB: V(D1), or VDD less the held output's top
    let head = printed(s, "Headroom per corner", "corner");
    let vds: Vec<(&str, f64)> = JUDGED_CORNERS
        .iter()
        .map(|c| {
            (
                *c,
                head.at(c, "V(D1)")
                    .min(d.supply.vdd_v - head.at(c, "V_rst") - head.at(c, "residual") - head.at(c, "swing")),
            )
        })
        .collect();
    let (corner, worst) = min_of(&vds);
    let figure = size::M1_SAT_V * (1.0 + v(s, "margin.m1_sat_pct") / 100.0);
    assert!((figure - worst).abs() < 2e-4, "m1_sat {figure} V against {worst} V");
    assert_eq!(rows.text("m1_sat", "worst corner"), corner);

    // every one of the ten corners inside its window
    let least = TABLE_CORNERS.iter().map(|c| head.at(c, "margin")).fold(f64::INFINITY, f64::min);
    assert!(least >= 0.0, "least headroom margin {least} V");
}

#[test]
fn the_fixed_corners_of_rows_1_and_5_are_the_worst() {
    // Row 1 is judged at ff_45 with the greatest reference current and row 5 at
    // ss_45 with the least; both must be the worst of their tables.
    let s = sized();
    let current = printed(s, "Current budget per pixel", "corner");
    let totals: Vec<(&str, f64)> = current.rows.iter().map(|r| (r[0].as_str(), current.at(&r[0], "total"))).collect();
    assert_eq!(max_of(&totals).0, "ff_45 greatest", "{totals:?}");
    let i_max = spec::default_spec().pixel.i_max_ua;
    assert!(close(upper_figure(s, "1_supply_current", i_max), current.at("ff_45 greatest", "total"), 5e-4));

    let fvf = printed(s, "FVF linear range per corner", "corner");
    let tau: Vec<(&str, f64)> = JUDGED_CORNERS.iter().map(|c| (*c, fvf.at(c, "tau least ns"))).collect();
    assert_eq!(max_of(&tau).0, "ss_45", "{tau:?}");
    let settle = printed(s, "Settling and crosstalk", "case");
    assert!(close(settle.at("ss_45 least", "tau_FVF ns"), max_of(&tau).1, 1e-9));
}

#[test]
fn switch_fingers_are_the_least_that_meet_their_bound_at_the_worst_corner() {
    // Ron falls as 1/fingers: a finger fewer must miss the bound / 1.2 at the
    // worst judged corner, which is not the corner a best-case pick would take.
    let s = sized();
    let sw = printed(s, "Switches: Ron per judged corner", "switch");
    let mut checked = 0;
    for r in sw.rows.iter().filter(|r| r[0] != "SA" && r[0] != "SB") {
        let name = r[0].as_str();
        let ng = sw.at(name, "fingers");
        let bound = sw.at(name, "bound") / 1.2;
        let ron: Vec<(&str, f64)> = JUDGED_CORNERS.iter().map(|c| (*c, sw.at(name, c))).collect();
        let (worst_corner, worst) = max_of(&ron);
        assert!(worst <= bound * (1.0 + 5e-4), "{name}: {worst} kohm at {worst_corner} over {bound}");
        if ng > 1.0 {
            assert!(worst * ng / (ng - 1.0) > bound, "{name}: {ng} fingers where {} would do", ng - 1.0);
            if min_of(&ron).1 * ng / (ng - 1.0) <= bound {
                checked += 1;
            }
        }
    }
    assert!(checked > 0, "no switch whose best corner alone would take a finger fewer");
}

#[test]
fn m1_type_compares_the_worst_corner_of_each_type() {
    let s = sized();
    let m1 = printed(s, "M1's type", "corner");
    let n: Vec<(&str, f64)> = JUDGED_CORNERS.iter().map(|c| (*c, m1.at(c, "NMOS uVrms"))).collect();
    let p: Vec<(&str, f64)> = JUDGED_CORNERS.iter().map(|c| (*c, m1.at(c, "PMOS uVrms"))).collect();
    let note = s.report.lines().skip_while(|l| !l.starts_with("M1's type")).nth(1).unwrap();
    let want = format!(
        "NMOS chosen: {} uVrms against {} uVrms",
        m1.text(&max_of(&n).0, "NMOS uVrms"),
        m1.text(&max_of(&p).0, "PMOS uVrms")
    );
    assert!(note.contains(&want), "{note}\nwants: {want}");
}

//---- damaged tables ----------------------------------------------------------

#[test]
fn a_missing_or_garbled_table_fails_naming_the_file() {
    // missing gm/ID and noise tables, at corners other than the sizing corner
    for (case, file) in
        [("tables_no_w015", "sg13_lv_pmos_ss_45_w015.csv"), ("tables_no_noise", "sg13_lv_nmos_ff_27_noise.csv")]
    {
        let dir = tables_without(case, file);
        let e = SizingTables::load(&dir, "tt_27").err().unwrap_or_else(|| panic!("{file} left out, the tables loaded"));
        assert!(e.contains(file), "{e}");
    }

    // one number garbled: ID/W of a gm/ID table, vn at 1 kHz of a noise table
    for (case, file, column) in
        [("tables_bad_gmid", "sg13_lv_nmos_tt_27_w1.csv", 4), ("tables_bad_noise", "sg13_lv_pmos_tt_27_noise.csv", 7)]
    {
        let dir = tables_without(case, file);
        let text = std::fs::read_to_string(root().join("data/gmid").join(file)).unwrap();
        let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
        let row = lines.iter().position(|l| l.starts_with(|c: char| c.is_ascii_digit())).unwrap() + 20;
        let mut fields: Vec<String> = lines[row].split(',').map(str::to_string).collect();
        fields[column] = fields[column].replacen('e', "e-e", 1);
        lines[row] = fields.join(",");
        std::fs::write(dir.join(file), lines.join("\n") + "\n").unwrap();
        let e = SizingTables::load(&dir, "tt_27").err().unwrap_or_else(|| panic!("{file} garbled, the tables loaded"));
        assert!(e.contains(file) && e.contains(&format!("line {}", row + 1)), "{e}");
    }
}

//---- MIM corners -------------------------------------------------------------

fn traced(s: &Sizes, key: &str) -> f64 {
    s.trace.iter().find(|t| t.key == key).unwrap_or_else(|| panic!("no trace entry {key}")).value
}

#[test]
fn the_gain_at_ss_45_takes_the_worst_case_mim() {
    // hand calculation: cornerCAP.lib's cap_wcs is 1.1 times cap_typ in area and
    // perimeter; 28 units of 4.03 um at 1.5 fF/um^2 and 0.04 fF/um, 46 fF of wiring
    let s = common::sized_default();
    let unit_ff = 1.5 * 4.03 * 4.03 + 4.0 * 0.04 * 4.03;
    let c_int = (1.1 * 28.0 * unit_ff + 46.0) * 1e-15;
    let (gm1, g_int) = (traced(&s, "predict.ss_45.gm1_us") * 1e-6, traced(&s, "predict.ss_45.g_int_ns") * 1e-9);
    let t_int = traced(&s, "timing.t_int_us") * 1e-6;
    let hand = gm1 / g_int * (1.0 - (-t_int * g_int / c_int).exp());
    let printed = traced(&s, "predict.ss_45.gain");
    assert!((printed / hand - 1.0).abs() < 0.005, "printed {printed}, hand {hand}");

    // the typical MIM would read 9% higher, the best case 20% higher
    let typical = gm1 / g_int * (1.0 - (-t_int * g_int / (28.0 * unit_ff * 1e-15 + 46e-15)).exp());
    assert!(typical / printed > 1.08, "typical {typical} against {printed}");
    assert!((traced(&s, "predict.ss_45.c_int_ff") - c_int * 1e15).abs() < 0.5);
    assert!((traced(&s, "predict.ff_45.c_int_ff") - (0.9 * 28.0 * unit_ff + 46.0)).abs() < 0.5);
    assert!((traced(&s, "predict.tt_27.c_int_ff") - (28.0 * unit_ff + 46.0)).abs() < 0.5);
}

#[test]
fn the_mim_corner_file_is_read_and_a_broken_one_fails() {
    let m = common::mim();
    let near = |a: (f64, f64), b: (f64, f64)| (a.0 - b.0).abs() < 1e-12 && (a.1 - b.1).abs() < 1e-12;
    assert!(near(m.bcs, (0.9, 0.9)) && near(m.wcs, (1.1, 1.1)), "{:?} {:?}", m.bcs, m.wcs);
    assert!(near(m.factor("ss_45"), (1.1, 1.1)));
    assert!(near(m.factor("ff_27"), (0.9, 0.9)));
    assert!(near(m.factor("sf_45"), (1.0, 1.0)));
    let json = std::fs::read_to_string(pdk_root().join("ihp-sg13g2").join(size::MIM_TECH_FILE)).unwrap();
    let lib = std::fs::read_to_string(pdk_root().join("ihp-sg13g2").join(size::MIM_CORNER_FILE)).unwrap();

    // a missing section, a missing parameter and a garbled factor
    let no_wcs = lib.replace(".LIB cap_wcs", ".LIB cap_other");
    assert!(size::mim_coefficients(&json, &no_wcs).unwrap_err().contains("cap_wcs"));
    let no_area = lib.replace(".param cap_carea = 0.9*1.5E-15", "");
    assert!(size::mim_coefficients(&json, &no_area).unwrap_err().contains("cap_bcs"));
    let garbled = lib.replace("cap_carea = 1.1*1.5E-15", "cap_carea = 1.1*x1.5E-15");
    assert!(size::mim_coefficients(&json, &garbled).unwrap_err().contains("garbled"));
    assert!(size::mim_coefficients(&json, "").is_err());
}
