//------------------------------------------------------------------------------
// servo.rs  pseudo-resistor fixture, R_ps and the servo's trade
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::char::gmid;
use ibapixelsizer::char::pseudo;

fn kit() -> std::path::PathBuf {
    pdk_root().join("ihp-sg13g2")
}

fn case(name: &str) -> String {
    std::fs::read_to_string(root().join("tests/cases/pseudo").join(name)).unwrap()
}

//---- fixture -----------------------------------------------------------------

// IBAPIXELSIZER_REGENERATE=pseudo rewrites the fixture first; the sizer takes it
// in at the next build, so the rerun passes.
#[test]
fn pseudo_fixture_regenerates_byte_identical() {
    let fresh = pseudo::characterise(&kit(), &pdk_root(), &scratch("pseudo_regen"), 2).unwrap();
    if std::env::var(pseudo::REGENERATE).as_deref() == Ok("pseudo") {
        std::fs::write(root().join(pseudo::FIXTURE), &fresh).unwrap();
    }
    let committed = std::fs::read_to_string(root().join(pseudo::FIXTURE)).unwrap();
    assert!(fresh == committed, "{} differs from a fresh characterisation", pseudo::FIXTURE);
    assert!(pseudo::COMMITTED == committed, "the sizer was built with another {}", pseudo::FIXTURE);
}

#[test]
fn a_garbled_or_incomplete_fixture_fails_naming_the_file() {
    let committed = pseudo::committed().unwrap();
    assert_eq!(committed.pairs.len(), gmid::corners().len());
    for (name, want) in [
        ("other_device.toml", "sg13_lv_nmos"),
        ("garbled_value.toml", "pair_gohm"),
        ("missing_corner.toml", "no corner tt_45"),
        ("corner_twice.toml", "twice"),
        ("unknown_corner.toml", "tt_85"),
        ("missing_key.toml", "end_fs"),
    ] {
        let e = pseudo::parse(&case(name), name).unwrap_err();
        assert!(e.contains(name) && e.contains(want), "{name}: {e}");
    }
    assert!(pseudo::parse("", "empty.toml").unwrap_err().contains("empty.toml"));

    // a chain of other devices than the fixture's
    assert!(committed.check_device(0.15, 10.0).is_ok());
    assert!(committed.check_device(0.15, 4.0).unwrap_err().contains("4 um"));
    assert!(committed.check_device(0.3, 10.0).is_err());
    assert!(committed.chain_ohm("tt_85", 4).is_err());
}

//---- ladder ------------------------------------------------------------------

#[test]
fn ladder_against_a_hand_calculation() {
    // no junctions: the pairs in series
    let r = 1e12;
    assert!((pseudo::ladder_ohm(r, 0.0, 4).unwrap() / (4.0 * r) - 1.0).abs() < 1e-12);

    // two pairs, g at each end: G sees g in parallel with r + (2g || r to SO's ground)
    let g = 0.1 / r;
    let inner = 1.0 / (2.0 * g + 1.0 / r);
    let by_hand = 1.0 / (g + 1.0 / (r + inner));
    assert!((pseudo::ladder_ohm(r, g, 2).unwrap() / by_hand - 1.0).abs() < 1e-12);

    // more pairs raise R_ps ever less
    let steps: Vec<f64> = (1..=6).map(|n| pseudo::ladder_ohm(r, g, n).unwrap()).collect();
    assert!(steps.windows(3).all(|w| w[2] - w[1] < w[1] - w[0] && w[2] > w[1]), "{steps:?}");

    // no chain
    assert!(pseudo::ladder_ohm(r, g, 0).is_err());
    assert!(pseudo::ladder_ohm(f64::NAN, g, 2).is_err());
    assert!(pseudo::ladder_ohm(r, -g, 2).is_err());
}

//---- comparison --------------------------------------------------------------

#[test]
fn the_comparison_holds_each_bound() {
    let (lo, hi) = pseudo::RATIO_BOUNDS;
    let sim = 5.9e12;
    for (ratio, inside) in
        [(lo * 1.001, true), (lo * 0.999, false), (hi * 0.999, true), (hi * 1.001, false), (1.0, true)]
    {
        let got = pseudo::held(ratio * sim, sim);
        assert_eq!(got.is_ok(), inside, "ratio {ratio}: {got:?}");
    }
    for (sizer, simulated) in
        [(f64::NAN, sim), (sim, f64::NAN), (0.0, sim), (sim, 0.0), (-sim, -sim), (f64::INFINITY, sim)]
    {
        assert!(pseudo::held(sizer, simulated).is_err(), "{sizer} against {simulated}");
    }
}

#[test]
fn a_missing_or_garbled_ngspice_output_fails() {
    assert!((pseudo::read_chain(&case("chain_ok.txt"), "chain_ok.txt").unwrap() - 1.678148169e12).abs() < 1.0);
    for name in ["chain_garbled.txt", "chain_no_vector.txt", "chain_negative.txt", "chain_two_rows.txt"] {
        let e = pseudo::read_chain(&case(name), name).unwrap_err();
        assert!(e.contains(name), "{name}: {e}");
    }
    assert!(pseudo::read_chain("", "empty.txt").unwrap_err().contains("empty.txt"));

    // the pair's currents
    let p = pseudo::read_pair(&case("pair_ok.txt"), "pair_ok.txt", "tt_27").unwrap();
    assert!((p.pair_ohm / 1.700924e12 - 1.0).abs() < 1e-6 && (p.end_s / 7.959697e-15 - 1.0).abs() < 1e-6, "{p:?}");
    for name in ["pair_open.txt", "pair_short_row.txt", "chain_ok.txt"] {
        let e = pseudo::read_pair(&case(name), name, "tt_27").unwrap_err();
        assert!(e.contains(name), "{name}: {e}");
    }

    // a run that writes nothing, and one on a made-up model
    let c = gmid::corner("tt_27").unwrap();
    let netlist = case("one_pair.spice");
    let deck = pseudo::chain_deck(&c, &netlist, "servo", "G").unwrap();
    let one = pseudo::simulate_chain(&deck, &scratch("pseudo_one_pair"), &kit(), &pdk_root()).unwrap();
    pseudo::held(pseudo::committed().unwrap().chain_ohm("tt_27", 1).unwrap(), one).unwrap();
    let silent = deck.replace("wrdata chain.txt r_end\n", "");
    assert!(silent != deck);
    let e = pseudo::simulate_chain(&silent, &scratch("pseudo_silent"), &kit(), &pdk_root()).unwrap_err();
    assert!(e.contains("chain.txt"), "{e}");
    let nokit = deck.replace("sg13_lv_pmos", "nokit_pmos");
    let e = pseudo::simulate_chain(&nokit, &scratch("pseudo_nokit"), &kit(), &pdk_root()).unwrap_err();
    assert!(e.contains("pseudo_nokit"), "{e}");

    // a deck needs the cell and its end
    assert!(pseudo::chain_deck(&c, &netlist, "serv", "G").is_err());
    assert!(pseudo::chain_deck(&c, &netlist, "servo", "HOLD").is_err());
}

//---- second simulation -------------------------------------------------------

// The drawn servo at zero bias, every port but G on 0 V, against the sizer's R_ps.
#[test]
fn r_ps_of_the_sizer_against_the_drawn_chain() {
    let s = sized_default();
    let netlist = ibapixelsizer::emit::spice::servo_netlist(&s).unwrap();
    let cell = s.cell("servo").unwrap();
    let pairs = cell.devices.iter().filter(|d| d.name.starts_with("RA")).count();
    assert!(pairs >= 1 && pairs == cell.devices.iter().filter(|d| d.name.starts_with("RB")).count());
    for corner in ["tt_27", "ss_45", "ff_45"] {
        let c = gmid::corner(corner).unwrap();
        let deck = pseudo::chain_deck(&c, &netlist, "servo", "G").unwrap();
        let simulated =
            pseudo::simulate_chain(&deck, &scratch(&format!("pseudo_chain_{corner}")), &kit(), &pdk_root()).unwrap();
        let entry = s.trace_entry(&format!("predict.{corner}.r_ps_gohm")).unwrap();
        assert!(entry.inputs.contains(&format!("pairs = {pairs}")), "{:?}", entry.inputs);
        let sizer = entry.value * 1e9;
        let ratio = pseudo::held(sizer, simulated).unwrap_or_else(|e| panic!("{corner}: {e}"));
        println!(
            "R_ps {corner}, {pairs} pairs: sizer {:.1} Gohm, drawn chain {:.1} Gohm, ratio {ratio:.4}",
            sizer / 1e9,
            simulated / 1e9
        );
    }
}

//---- trade -------------------------------------------------------------------

#[test]
fn the_chosen_servo_is_the_least_drawn_area_of_its_trade() {
    let s = sized_default();
    let spec = ibapixelsizer::spec::default_spec();
    let bound = spec.limits.band_low_hz * (1.0 - ibapixelsizer::size::MARGIN);
    let pairs = s.cell("servo").unwrap().devices.iter().filter(|d| d.name.starts_with("RA")).count();

    // the printed trade
    let head = "Servo trade: A_p against pseudo-resistor pairs";
    let table = s.report.split_once(head).map(|(_, t)| t).unwrap_or_else(|| panic!("no table {head}"));
    let rows: Vec<Vec<&str>> =
        table.lines().skip(3).take_while(|l| !l.trim().is_empty()).map(|l| l.split_whitespace().collect()).collect();
    assert!(!rows.is_empty(), "{table}");
    let col = |r: &Vec<&str>, i: usize| -> f64 { r[i].parse().unwrap_or_else(|_| panic!("{r:?}")) };
    // "2 x 1" fingers x L takes three words: area is word 11, f_low word 8
    let (areas, f_lows): (Vec<f64>, Vec<f64>) = rows.iter().map(|r| (col(r, 11), col(r, 8))).unzip();
    let chosen: Vec<&Vec<&str>> = rows.iter().filter(|r| r.last() == Some(&"yes")).collect();
    assert_eq!(chosen.len(), 1, "{table}");
    let least = areas.iter().cloned().fold(f64::INFINITY, f64::min);
    assert_eq!(col(chosen[0], 11), least, "{table}");
    assert_eq!(col(chosen[0], 0) as usize, pairs);
    assert!(f_lows.iter().all(|&f| f <= bound), "{table}");

    // every judged corner of the chosen servo
    let mut worst = 0.0f64;
    for k in ibapixelsizer::size::JUDGED_CORNERS {
        let f = s.trace_entry(&format!("predict.{k}.f_low_hz")).unwrap().value;
        let e = s.trace_entry(&format!("predict.{k}.residual_mv")).unwrap().value.abs()
            + 3.0 * s.trace_entry(&format!("predict.{k}.servo_offset_mv")).unwrap().value;
        assert!(e <= spec.servo.residual_max_mv / (1.0 + ibapixelsizer::size::MARGIN), "{k}: {e} mV");
        worst = worst.max(f);
    }
    assert!(worst <= bound && worst > 0.0, "worst f_low {worst} Hz");
    println!(
        "servo: {pairs} pairs, worst f_low {worst:.4} Hz against {bound} Hz, {} um^2 drawn",
        s.trace_entry("servo.drawn_area_um2").unwrap().value
    );
}

//---- servo testbench's post step ----------------------------------------------

/// Runs benches/op_converged.sh on a log; its exit code
fn op_converged(log: &std::path::Path) -> i32 {
    let out = std::process::Command::new("sh")
        .arg(root().join("benches/op_converged.sh"))
        .arg(log)
        .env_remove("SIGNOFF_DIR")
        .output()
        .unwrap();
    out.status.code().unwrap_or(-1)
}

#[test]
fn op_converged_passes_a_clean_log_and_fails_a_fallback() {
    let dir = root().join("tests/cases/servo_hold");
    assert_eq!(op_converged(&dir.join("clean.run.txt")), 0);
    assert_eq!(op_converged(&dir.join("fallback.run.txt")), 1);
}

#[test]
fn op_converged_fails_a_missing_or_cut_short_log() {
    let dir = root().join("tests/cases/servo_hold");
    assert_eq!(op_converged(&dir.join("no_such.run.txt")), 2);
    assert_eq!(op_converged(&dir.join("cut_short.run.txt")), 2);
}
