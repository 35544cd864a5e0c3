//------------------------------------------------------------------------------
// rules.rs  layout rule script on synthetic GDS
//------------------------------------------------------------------------------

mod common;
use common::*;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

//---- helpers -----------------------------------------------------------------

fn python() -> String {
    std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".to_string())
}

// every fixture, written once per run
fn fixtures() -> &'static Path {
    static DIR: OnceLock<PathBuf> = OnceLock::new();
    DIR.get_or_init(|| {
        let dir = scratch("rules_fixtures");
        let out = Command::new(python())
            .arg(root().join("tests/cases/layout/make_fixtures.py"))
            .arg(&dir)
            .output()
            .expect("python runs");
        assert!(out.status.success(), "fixtures:\n{}", String::from_utf8_lossy(&out.stderr));
        dir
    })
}

// exit code, stdout and stderr together
fn rules(gds: &Path, cell: &str) -> (i32, String) {
    let out = Command::new(python())
        .arg(root().join("rules/pixel_rules.py"))
        .arg(gds)
        .arg(cell)
        .output()
        .expect("python runs");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    (out.status.code().unwrap_or(-1), text)
}

fn fixture(name: &str) -> (i32, String) {
    rules(&fixtures().join(name), "pixel")
}

fn least_width_line(text: &str) -> &str {
    text.lines().find(|l| l.starts_with("guard ring least width")).expect("least width printed")
}

//---- rule checks -------------------------------------------------------------

#[test]
fn the_clean_fixture_passes() {
    let (code, text) = fixture("clean.gds");
    assert_eq!(code, 0, "{text}");
    assert!(text.contains("guard ring least width 380 nm, ring ptap1"), "{text}");
    assert!(text.ends_with("pixel_rules: PASS\n"), "{text}");
}

// The electrode pad on TopMetal2: its VSS ring must lie within TM2.b (2000 nm)
// plus the 100 nm tolerance of every side, and the VSS TopMetal1 plate under it
#[test]
fn the_pad_needs_its_ring_on_every_side_within_reach() {
    let (code, text) = fixture("pad.gds");
    assert_eq!(code, 0, "{text}");
    assert!(text.contains("TopMetal2  64.000     2100 nm"), "{text}");
    let (code, text) = fixture("pad_open_top.gds");
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("G not shielded at (12.000, 17.050) on TopMetal2: no VSS beside it within 2100 nm"), "{text}");
    let (code, text) = fixture("pad_ring_2095.gds");
    assert_eq!(code, 0, "{text}");
    let (code, text) = fixture("pad_ring_2105.gds");
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("on TopMetal2: no VSS beside it within 2100 nm"), "{text}");
}

// By hand: each device's outline (1.0 x 1.34 um) grows by its 0.6 um margin and
// the 0.38 um ring on every side, 2.96 x 3.30 um = 9.768 um^2, for two rings.
#[test]
fn the_ring_outlines_add_up_as_by_hand() {
    let (_, text) = fixture("clean.gds");
    assert!(text.contains("guard ring outlines: 2 rings, 19.536 um2 in all"), "{text}");
}

#[test]
fn a_ring_with_one_gap_fails() {
    let (code, text) = fixture("ring_gap.gds");
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("guard ring open or missing around NMOS at (0.500, 0.300)"), "{text}");
}

#[test]
fn g_without_its_shield_fails() {
    for (name, why) in [("no_side_shield.gds", "no VSS beside it"), ("no_cover.gds", "no VSS on Metal1 or Metal3")] {
        let (code, text) = fixture(name);
        assert_eq!(code, 1, "{name}: {text}");
        assert!(text.contains("G not shielded at (") && text.contains(&format!("on Metal2: {why}")), "{name}: {text}");
    }
}

#[test]
fn the_least_ring_width_does_not_depend_on_drawing_order() {
    let (_, narrow_first) = fixture("rings_narrow_first.gds");
    let (_, wide_first) = fixture("rings_wide_first.gds");
    assert_eq!(least_width_line(&narrow_first), "guard ring least width 300 nm, ring ptap1");
    assert_eq!(least_width_line(&narrow_first), least_width_line(&wide_first));
}

//---- unusable input ----------------------------------------------------------

#[test]
fn a_missing_or_garbled_gds_fails() {
    for (gds, why) in [
        (fixtures().join("absent.gds"), "not found"),
        (fixtures().join("truncated.gds"), "cannot be read: Unexpected end-of-file"),
        (fixtures().join("not_gds.gds"), "is not a GDS file"),
    ] {
        let (code, text) = rules(&gds, "pixel");
        assert_eq!(code, 2, "{text}");
        assert!(text.contains(&format!("{} {why}", gds.display())), "{text}");
    }
}

#[test]
fn a_missing_cell_or_g_label_fails() {
    let (code, text) = rules(&fixtures().join("clean.gds"), "nosuch");
    assert_eq!(code, 2, "{text}");
    assert!(text.contains("cell nosuch not found"), "{text}");

    let (code, text) = fixture("no_g_label.gds");
    assert_eq!(code, 2, "{text}");
    assert!(text.contains("label G missing in cell pixel"), "{text}");
}
