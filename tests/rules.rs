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
fn run_script(script: &Path, args: &[&str]) -> (i32, String) {
    let out = Command::new(python()).arg(script).args(args).output().expect("python runs");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    (out.status.code().unwrap_or(-1), text)
}

fn rules(gds: &Path, cell: &str) -> (i32, String) {
    run_script(&root().join("rules/pixel_rules.py"), &[p(gds), cell])
}

// a fixture against another layer table
fn rules_with_table(table: &Path, gds: &str) -> (i32, String) {
    run_script(&root().join("rules/pixel_rules.py"), &["--layers", p(table), p(&fixtures().join(gds)), "pixel"])
}

fn fixture(name: &str) -> (i32, String) {
    rules(&fixtures().join(name), "pixel")
}

fn least_width_line(text: &str) -> &str {
    text.lines().find(|l| l.starts_with("guard ring least width")).expect("least width printed")
}

// the devices column of a ring's row in the ring table
fn ring_devices(text: &str, ring: &str) -> Option<String> {
    let row = text.lines().find(|l| l.split_whitespace().next() == Some(ring))?;
    row.split_whitespace().last().map(str::to_string)
}

fn committed_table() -> PathBuf {
    root().join("rules/sg13g2_layers.csv")
}

// the committed table with one line replaced or dropped, and that line's number
fn edited_table(name: &str, from: &str, to: &str) -> (PathBuf, usize) {
    let table = std::fs::read_to_string(committed_table()).unwrap();
    let number = table.lines().position(|l| l == from).unwrap_or_else(|| panic!("no line {from}")) + 1;
    let edited: Vec<&str> = table.lines().map(|l| if l == from { to } else { l }).filter(|l| !l.is_empty()).collect();
    let path = scratch(&format!("rules_table_{name}")).join("layers.csv");
    std::fs::write(&path, edited.join("\n") + "\n").unwrap();
    (path, number)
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
    assert!(
        text.contains("G not shielded at (12.000, 17.050) on TopMetal2: no VSS beside it within 2100 nm"),
        "{text}"
    );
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

//---- shared rings ------------------------------------------------------------

// Two NMOS groups of two devices each, 1.6 um apart, in one p+ ring on VSS
#[test]
fn one_p_ring_around_two_nmos_groups_passes_and_holds_both_groups() {
    let (code, text) = fixture("shared_ring.gds");
    assert_eq!(code, 0, "{text}");
    assert!(text.contains("guard rings: 4 NMOS, 1 PMOS"), "{text}");
    assert_eq!(ring_devices(&text, "ptap1").as_deref(), Some("4"), "{text}");
    assert_eq!(ring_devices(&text, "ptap2"), None, "{text}");
}

#[test]
fn the_shared_p_ring_opened_by_one_gap_fails_for_both_groups() {
    let (code, text) = fixture("shared_ring_gap.gds");
    assert_eq!(code, 1, "{text}");
    for at in ["(0.500, 0.300)", "(1.900, 0.300)", "(4.500, 0.300)", "(5.900, 0.300)"] {
        assert!(text.contains(&format!("guard ring open or missing around NMOS at {at}\n")), "{at}: {text}");
    }
    assert_eq!(text.matches("guard ring open or missing").count(), 4, "{text}");
    assert!(text.contains("pixel_rules: FAIL, 4 rule errors"), "{text}");
}

#[test]
fn one_n_ring_around_one_well_with_two_pmos_groups_passes() {
    let (code, text) = fixture("shared_well.gds");
    assert_eq!(code, 0, "{text}");
    assert!(text.contains("guard rings: 1 NMOS, 4 PMOS"), "{text}");
    assert_eq!(ring_devices(&text, "ntap1").as_deref(), Some("4"), "{text}");
    assert_eq!(ring_devices(&text, "ntap2"), None, "{text}");
}

//---- layer table -------------------------------------------------------------

// A table older than src/tech.rs fails here; `make layers` rewrites it.
#[test]
fn the_committed_layer_table_is_what_the_tool_writes() {
    let written = scratch("rules_table_written").join("layers.csv");
    ok(&run(&["emit-layers", "--out", p(&written)]));
    let written = std::fs::read_to_string(written).unwrap();
    let committed = std::fs::read_to_string(committed_table()).unwrap();
    assert!(written == committed, "rules/sg13g2_layers.csv is stale; make layers writes:\n{written}");
}

#[test]
fn the_metal_spaces_come_from_the_table() {
    let (table, _) = edited_table("tm2_2010", "TopMetal2,134,0,drawing,2000", "TopMetal2,134,0,drawing,2010");
    let (code, text) = rules_with_table(&table, "pad_ring_2105.gds");
    assert_eq!(code, 0, "{text}");
    assert!(text.contains("TopMetal2  64.000     2110 nm"), "{text}");
    assert!(text.contains(&format!("layer table: {}", table.display())), "{text}");
}

#[test]
fn a_missing_layer_table_fails() {
    // the script alone, without its table beside it
    let dir = scratch("rules_table_missing");
    let copy = dir.join("pixel_rules.py");
    std::fs::copy(root().join("rules/pixel_rules.py"), &copy).unwrap();
    let (code, text) = run_script(&copy, &[p(&fixtures().join("clean.gds")), "pixel"]);
    assert_eq!(code, 2, "{text}");
    assert!(text.contains(&format!("layer table {} not found", dir.join("sg13g2_layers.csv").display())), "{text}");

    let absent = dir.join("absent.csv");
    let (code, text) = rules_with_table(&absent, "clean.gds");
    assert_eq!(code, 2, "{text}");
    assert!(text.contains(&format!("pixel_rules: FAIL: layer table {} not found", absent.display())), "{text}");
}

#[test]
fn a_table_without_the_metal1_row_fails() {
    let (table, _) = edited_table("no_metal1", "Metal1,8,0,drawing,180", "");
    let (code, text) = rules_with_table(&table, "clean.gds");
    assert_eq!(code, 2, "{text}");
    assert!(text.contains(&format!("layer table {} has no row for Metal1 drawing\n", table.display())), "{text}");
}

#[test]
fn a_garbled_table_row_fails() {
    for (name, from, to, why) in [
        ("layer", "Metal2,10,0,drawing,210", "Metal2,1O,0,drawing,210", "layer '1O' is not a whole number"),
        ("fields", "Metal2,10,2,pin,", "Metal2,10,2,pin", "4 fields in 'Metal2,10,2,pin', not the 5 of"),
        ("role", "Metal2,10,2,pin,", "Metal2,10,2,label,", "role 'label' is not drawing, pin or text"),
        (
            "no_space",
            "TopMetal2,134,0,drawing,2000",
            "TopMetal2,134,0,drawing,",
            "TopMetal2 drawing has no minimum space",
        ),
        (
            "space",
            "TopMetal2,134,0,drawing,2000",
            "TopMetal2,134,0,drawing,2e3",
            "space_nm '2e3' is not a whole number",
        ),
        ("stray_space", "Activ,1,0,drawing,", "Activ,1,0,drawing,100", "space_nm 100 on Activ drawing"),
        ("second", "Metal3,30,2,pin,", "Metal1,8,2,pin,", "second row for Metal1 pin, the first is on line"),
        (
            "header",
            "name,layer,datatype,role,space_nm",
            "name,layer,datatype,role",
            "header 'name,layer,datatype,role'",
        ),
    ] {
        let (table, number) = edited_table(name, from, to);
        let (code, text) = rules_with_table(&table, "clean.gds");
        assert_eq!(code, 2, "{name}: {text}");
        let message = format!("pixel_rules: FAIL: layer table {} line {number}: {why}", table.display());
        assert!(text.contains(&message), "{name}: {message} missing in {text}");
    }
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
