//------------------------------------------------------------------------------
// frames.rs  the frames testbench's post step on its own runs' samples
//------------------------------------------------------------------------------

mod common;
use common::*;

fn case(name: &str) -> std::path::PathBuf {
    root().join("tests/cases/frames").join(name)
}

fn stdout(out: &std::process::Output) -> String {
    String::from_utf8_lossy(&out.stdout).into_owned()
}

/// The value printed as `name = value`
fn figure(text: &str, name: &str) -> f64 {
    let line = text.lines().find(|l| l.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name}"));
    line.split(" = ").nth(1).unwrap().trim().parse().unwrap()
}

// The frames lines of the tt_27 run of the circuit with HOLD's track beside SO's
// (commit 8f41d68). Run plus's last six samples are 1100.16, 1078.9, 1100.09,
// 1079.03, 1100.14 and 1079.05 mV: spread 1100.16 - 1078.9 = 21.26 mV, mean
// 6537.37 / 6 = 1089.56 mV, 1.9512%, the greatest of the five runs (rest's 19.0 mV
// of 1096.8 mV is 1.73%).
#[test]
fn an_alternating_run_reads_its_spread() {
    let out = run(&["measure-frames", "--log", p(&case("alternating_tt_27.txt"))]);
    ok(&out);
    let text = stdout(&out);
    assert!((figure(&text, "spread_plus_mv") - 21.26).abs() < 0.005, "{text}");
    assert!((figure(&text, "spread_rest_mv") - 19.0).abs() < 0.005, "{text}");
    assert!((figure(&text, "spread_pct") - 1.951).abs() < 0.001, "{text}");
}

// The same run with HOLD on the servo band's top lane. Every run's last six
// samples lie within 0.02 mV; plus's, 1097.39 to 1097.41 mV, are the greatest part
// of their line level: 0.02 / 1097.4 = 0.001822%.
#[test]
fn a_steady_run_reads_under_a_tenth_of_a_percent() {
    let out = run(&["measure-frames", "--log", p(&case("steady_tt_27.txt"))]);
    ok(&out);
    let text = stdout(&out);
    assert!((figure(&text, "spread_pct") - 0.001822).abs() < 1e-6, "{text}");
}

#[test]
fn a_missing_or_cut_log_fails() {
    for name in ["missing.txt", "cut_short.txt"] {
        let out = run(&["measure-frames", "--log", p(&case(name))]);
        assert!(!out.status.success(), "{name}: {}", stdout(&out));
    }
    let out = std::process::Command::new(bin())
        .arg("measure-frames")
        .env_remove("SIGNOFF_DIR")
        .current_dir(root())
        .output()
        .unwrap();
    assert!(!out.status.success() && String::from_utf8_lossy(&out.stderr).contains("SIGNOFF_DIR"));
}
