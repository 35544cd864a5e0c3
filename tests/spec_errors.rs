//------------------------------------------------------------------------------
// spec_errors.rs  spec parser errors name the file and key
//------------------------------------------------------------------------------

mod common;
use common::*;

use std::path::PathBuf;

use ibapixelsizer::spec::{self, DEFAULT_SPEC_LABEL, DEFAULT_SPEC_TEXT, SpecError};

const LABEL: &str = "edited.toml";

//---- helpers -----------------------------------------------------------------

// default spec with one edit
fn edit(from: &str, to: &str) -> String {
    assert_eq!(DEFAULT_SPEC_TEXT.matches(from).count(), 1, "`{from}` must occur once in the default spec");
    DEFAULT_SPEC_TEXT.replacen(from, to, 1)
}

// error on `key`, naming the file
fn expect_err(text: &str, key: &str) -> SpecError {
    let e = match spec::parse(text, LABEL) {
        Ok(_) => panic!("expected an error on key `{key}`, the spec parsed"),
        Err(e) => e,
    };
    assert_eq!(e.file, LABEL, "{e}");
    assert_eq!(e.key, key, "{e}");
    let shown = e.to_string();
    assert!(shown.contains(LABEL), "{shown}");
    assert!(shown.contains(&format!("`{key}`")), "{shown}");
    e
}

fn expect_ok(text: &str) -> spec::Spec {
    match spec::parse(text, LABEL) {
        Ok(s) => s,
        Err(e) => panic!("expected the spec to parse: {e}"),
    }
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/specs").join(name)
}

//---- the default spec --------------------------------------------------------

#[test]
fn default_parses_and_equals_file() {
    let d = spec::default_spec();
    assert_eq!(d.kit.name, "ihp-sg13g2");
    assert_eq!(d.readout.pixels_per_line, 4);
    assert_eq!(d.frame_us(), 4.0);

    // the same values from the file
    let f = match spec::load(&root().join(DEFAULT_SPEC_LABEL)) {
        Ok(s) => s,
        Err(e) => panic!("{e}"),
    };
    assert_eq!(f.kit.name, d.kit.name);
    assert_eq!(f.supply.vdd_v, d.supply.vdd_v);
    assert_eq!(f.integrator.cint_pf, d.integrator.cint_pf);
    assert_eq!(f.readout.slot_us, d.readout.slot_us);
    assert_eq!(f.readout.pixels_per_line, d.readout.pixels_per_line);
    assert_eq!(f.timing.t_reset_ns, d.timing.t_reset_ns);
    assert_eq!(f.timing.t_precharge_ns, d.timing.t_precharge_ns);
    assert_eq!(f.sizing.gm_id_m1_min_per_v, d.sizing.gm_id_m1_min_per_v);
    assert_eq!(f.sampler.gm_id_follower_per_v, d.sampler.gm_id_follower_per_v);
    assert_eq!(f.servo.residual_max_mv, d.servo.residual_max_mv);
    assert_eq!(f.bias.units_per_mb, d.bias.units_per_mb);
    assert_eq!(f.signal.input_peak_uv, d.signal.input_peak_uv);
    assert_eq!(f.limits.noise_ap_uvrms, d.limits.noise_ap_uvrms);
}

//---- one edited key ----------------------------------------------------------

#[test]
fn missing_key() {
    let text = edit("slot_us = 1.0\n", "");
    let e = expect_err(&text, "readout.slot_us");
    assert!(e.message.contains("missing"), "{e}");
}

#[test]
fn unknown_key() {
    let text = edit("cint_pf = 0.7\n", "cint_pf = 0.7\ncint_ff = 3.0\n");
    let e = expect_err(&text, "integrator.cint_ff");
    assert!(e.message.contains("unknown"), "{e}");
}

#[test]
fn garbled_value() {
    let text = edit("cint_pf = 0.7\n", "cint_pf = \"big\"\n");
    let e = expect_err(&text, "integrator.cint_pf");
    assert!(e.message.contains("invalid type"), "{e}");
}

#[test]
fn negative_capacitance() {
    expect_err(&edit("cint_pf = 0.7\n", "cint_pf = -0.6\n"), "integrator.cint_pf");
}

#[test]
fn zero_slot() {
    expect_err(&edit("slot_us = 1.0\n", "slot_us = 0.0\n"), "readout.slot_us");
}

#[test]
fn pixels_per_line_limit() {
    let key = "readout.pixels_per_line";
    expect_err(&edit("pixels_per_line = 4\n", "pixels_per_line = 1\n"), key);
    let s = expect_ok(&edit("pixels_per_line = 4\n", "pixels_per_line = 2\n"));
    assert_eq!(s.readout.pixels_per_line, 2);
}

#[test]
fn vdd_limit() {
    let s = expect_ok(&edit("vdd_v = 1.2\n", "vdd_v = 5.0\n"));
    assert_eq!(s.supply.vdd_v, 5.0);
    expect_err(&edit("vdd_v = 1.2\n", "vdd_v = 5.01\n"), "supply.vdd_v");
}

#[test]
fn ap_band_order() {
    let d = spec::default_spec();
    let text = edit("ap_low_hz = 300.0\n", &format!("ap_low_hz = {:?}\n", d.bands.ap_high_hz));
    expect_err(&text, "bands.ap_low_hz");
}

#[test]
fn timing_fits_in_frame() {
    let d = spec::default_spec();
    let t = &d.timing;
    let frame_ns = 1000.0 * d.frame_us();
    let others_ns = 2.0 * t.t_ov_ns + 4.0 * t.t_nov_ns + t.t_track_ns;

    // reset filling the frame
    let at_limit = frame_ns - others_ns;
    let text = edit("t_reset_ns = 150.0\n", &format!("t_reset_ns = {at_limit:?}\n"));
    expect_err(&text, "timing.t_reset_ns");

    // one ns shorter
    let inside = at_limit - 1.0;
    let text = edit("t_reset_ns = 150.0\n", &format!("t_reset_ns = {inside:?}\n"));
    let s = expect_ok(&text);
    assert_eq!(s.timing.t_reset_ns, inside);
}

// The frame error names the longest part of the sum, in either order of the two.
#[test]
fn a_long_track_names_t_track_ns() {
    let d = spec::default_spec();
    let t = &d.timing;
    let frame_ns = 1000.0 * d.frame_us();
    let at_limit = frame_ns - (2.0 * t.t_ov_ns + 4.0 * t.t_nov_ns + t.t_reset_ns);
    let e = expect_err(&edit("t_track_ns = 200.0\n", &format!("t_track_ns = {at_limit:?}\n")), "timing.t_track_ns");
    assert!(e.message.contains("t_track_ns = ") && e.message.contains("longest part"), "{e}");
    assert!(!e.to_string().contains("timing.t_reset_ns"), "{e}");
    let s = expect_ok(&edit("t_track_ns = 200.0\n", &format!("t_track_ns = {:?}\n", at_limit - 1.0)));
    assert_eq!(s.timing.t_track_ns, at_limit - 1.0);

    // the overlap, counted twice, past the frame
    let ov = (frame_ns - (4.0 * t.t_nov_ns + t.t_reset_ns + t.t_track_ns)) / 2.0;
    expect_err(&edit("t_ov_ns = 10.0\n", &format!("t_ov_ns = {ov:?}\n")), "timing.t_ov_ns");
}

#[test]
fn sizing_corner_must_be_a_table_corner() {
    let e = expect_err(&edit("corner = \"tt_27\"\n", "corner = \"tt_85\"\n"), "sizing.corner");
    assert!(e.to_string().contains("tt_85"));
    expect_err(&edit("corner = \"tt_27\"\n", "corner = \"nokit\"\n"), "sizing.corner");
    assert!(spec::parse(&edit("corner = \"tt_27\"\n", "corner = \"ss_45\"\n"), "x.toml").is_ok());
}

#[test]
fn lookup_vds_within_the_supply() {
    assert!(spec::parse(&edit("m1_vds_v = 0.2\n", "m1_vds_v = 1.2\n"), "x.toml").is_ok());
    expect_err(&edit("m1_vds_v = 0.2\n", "m1_vds_v = 1.25\n"), "sizing.m1_vds_v");
}

#[test]
fn bias_crosstalk_and_precharge_limits() {
    expect_err(&edit("units_per_mb = 5\n", "units_per_mb = 1\n"), "bias.units_per_mb");
    assert_eq!(expect_ok(&edit("units_per_mb = 5\n", "units_per_mb = 2\n")).bias.units_per_mb, 2);
    expect_err(&edit("i_ref_tol_pct = 10.0\n", "i_ref_tol_pct = 100.0\n"), "bias.i_ref_tol_pct");
    expect_ok(&edit("i_ref_tol_pct = 10.0\n", "i_ref_tol_pct = 99.0\n"));
    expect_err(&edit("crosstalk_db = -60.0\n", "crosstalk_db = 0.0\n"), "limits.crosstalk_db");
    expect_ok(&edit("crosstalk_db = -60.0\n", "crosstalk_db = -0.1\n"));

    // precharge and its two gaps filling the slot, then one ns shorter
    let d = spec::default_spec();
    let at_limit = 1000.0 * d.readout.slot_us - 2.0 * d.timing.t_nov_ns;
    expect_err(&edit("t_precharge_ns = 100.0\n", &format!("t_precharge_ns = {at_limit:?}\n")), "timing.t_precharge_ns");
    expect_ok(&edit("t_precharge_ns = 100.0\n", &format!("t_precharge_ns = {:?}\n", at_limit - 1.0)));
}

//---- syntax and unreadable files ---------------------------------------------

#[test]
fn syntax_error_names_file_and_line() {
    let text = edit("[integrator]\n", "[integrator\n");
    let e = match spec::parse(&text, LABEL) {
        Ok(_) => panic!("an unbalanced bracket parsed"),
        Err(e) => e,
    };
    assert_eq!(e.file, LABEL);
    let line = DEFAULT_SPEC_TEXT.lines().position(|l| l == "[integrator]").expect("default has [integrator]") + 1;
    let shown = e.to_string();
    assert!(shown.contains(LABEL), "{shown}");
    assert!(shown.contains(&format!("line {line}")), "{shown}");
}

#[test]
fn missing_file_names_path() {
    let path = scratch("spec_missing").join("no-such-spec.toml");
    let e = match spec::load(&path) {
        Ok(_) => panic!("a missing file loaded"),
        Err(e) => e,
    };
    let shown = path.display().to_string();
    assert_eq!(e.file, shown);
    assert!(e.to_string().contains(&shown), "{e}");
}

//---- spec files under tests/cases --------------------------------------------

#[test]
fn bad_spec_files_name_the_file_and_the_key() {
    // errors on one key
    for (name, key, message) in
        [("garbled_value.toml", "pixel.i_max_ua", "invalid type"), ("missing_key.toml", "readout.slot_us", "missing")]
    {
        let path = case(name);
        let file = path.display().to_string();
        let e = spec::load(&path).expect_err(name);
        assert_eq!(e.file, file, "{e}");
        assert_eq!(e.key, key, "{e}");
        assert!(e.message.contains(message), "{e}");
        let shown = e.to_string();
        assert!(shown.contains(&file) && shown.contains(&format!("`{key}`")), "{shown}");
    }

    // A syntax error carries no key, so the line of timing.t_reset_ns stands for it.
    let path = case("syntax_error.toml");
    let file = path.display().to_string();
    let line = std::fs::read_to_string(&path)
        .unwrap()
        .lines()
        .position(|l| l.starts_with("t_reset_ns"))
        .expect("syntax_error.toml holds t_reset_ns")
        + 1;
    let e = spec::load(&path).expect_err("syntax_error.toml");
    assert_eq!(e.file, file, "{e}");
    let shown = e.to_string();
    assert!(shown.contains(&file) && shown.contains(&format!("line {line},")), "{shown}");

    // The parser does not know the tables' gm/ID range, so 40 /V parses.
    let s = spec::load(&case("gm_id_follower_40.toml")).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(s.sampler.gm_id_follower_per_v, 40.0);

    // nor their VGS range, so 1.5 V parses; size refuses it (tests/cli.rs)
    let s = spec::load(&case("supply_1v5.toml")).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(s.supply.vdd_v, 1.5);
}

#[test]
fn slow_corner_spec_file_loads() {
    let s = spec::load(&case("ss_27_sizing.toml")).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(s.sizing.corner, "ss_27");
    let d = spec::default_spec();
    assert_eq!(s.sizing.gm_id_m1_min_per_v, d.sizing.gm_id_m1_min_per_v);
    assert_eq!(s.sampler.gm_id_follower_per_v, d.sampler.gm_id_follower_per_v);
}

// Each case file is the default spec with its banner, less the default's note
// under it, and one edited line.
#[test]
fn every_case_file_is_the_default_with_one_edit() {
    let default: Vec<&str> = DEFAULT_SPEC_TEXT.lines().collect();
    let mut names = Vec::new();
    for e in std::fs::read_dir(root().join("tests/cases/specs")).unwrap() {
        let path = e.unwrap().path();
        let name = path.file_name().unwrap().to_str().unwrap().to_string();
        let text = std::fs::read_to_string(&path).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert!(lines[1].starts_with(&format!("# {name}  ")), "{name}: banner {}", lines[1]);
        let mut body: Vec<&str> = default.clone();
        body.drain(3..5);
        let (a, b) = (&body[2..], &lines[2..]);
        let head = a.iter().zip(b.iter()).take_while(|(x, y)| x == y).count();
        let tail = a.iter().rev().zip(b.iter().rev()).take_while(|(x, y)| x == y).count();
        let (edited, kept) = (b.len() - head - tail.min(b.len() - head), a.len() - head - tail.min(a.len() - head));
        assert!(edited <= 1 && kept <= 1 && edited + kept >= 1, "{name}: {kept} default lines became {edited} lines");
        names.push(name);
    }
    names.sort();
    assert_eq!(
        names,
        [
            "cint_0p6.toml",
            "garbled_value.toml",
            "gm_id_follower_40.toml",
            "missing_key.toml",
            "ss_27_sizing.toml",
            "supply_1v5.toml",
            "syntax_error.toml"
        ]
    );
}

//---- kit root ----------------------------------------------------------------

#[test]
fn kit_root_found_in_temp_pdk_root() {
    let pdk_root = scratch("spec_pdk");
    let mut s = spec::default_spec();
    s.kit.name = "nokit".to_string();
    let models = pdk_root.join("nokit/libs.tech/ngspice/models");
    std::fs::create_dir_all(&models).expect("create models dir");
    std::fs::write(models.join("cornerMOSlv.lib"), "* corner library stand-in\n").expect("write lib");
    let got = match spec::kit_root(&s, &pdk_root) {
        Ok(p) => p,
        Err(e) => panic!("{e}"),
    };
    assert_eq!(got, pdk_root.join("nokit"));
}

#[test]
fn kit_root_missing_kit_fails() {
    let mut s = spec::default_spec();
    s.kit.name = "nokit".to_string();
    let e = match spec::kit_root(&s, &pdk_root()) {
        Ok(p) => panic!("kit `nokit` found at {}", p.display()),
        Err(e) => e,
    };
    assert_eq!(e.key, "kit.name");
    assert!(e.to_string().contains("`kit.name`"), "{e}");
    assert!(e.to_string().contains("nokit"), "{e}");
}

#[test]
fn kit_name_with_path_separator_fails() {
    let text = edit("name = \"ihp-sg13g2\"\n", "name = \"../nokit\"\n");
    expect_err(&text, "kit.name");
}
