//------------------------------------------------------------------------------
// cli.rs  command-line behaviour a designer meets first
//------------------------------------------------------------------------------

mod common;
use common::*;

fn stdout(out: &std::process::Output) -> String {
    String::from_utf8_lossy(&out.stdout).to_string()
}

fn stderr(out: &std::process::Output) -> String {
    String::from_utf8_lossy(&out.stderr).to_string()
}

const CELLS: [&str; 5] = ["integrator", "sampler", "servo", "pixel", "biasgen"];

//---- lookup ------------------------------------------------------------------

#[test]
fn lookup_takes_a_length_in_um_or_as_a_spice_value() {
    let plain = run(&["lookup", "sg13_lv_nmos", "tt_27", "--l", "1", "--gm-id", "20"]);
    let spice = run(&["lookup", "sg13_lv_nmos", "tt_27", "--l", "1u", "--gm-id", "20"]);
    let with_unit = run(&["lookup", "sg13_lv_nmos", "tt_27", "--l", "1um", "--gm-id", "20"]);
    ok(&plain);
    ok(&spice);
    ok(&with_unit);
    assert_eq!(stdout(&plain), stdout(&spice));
    assert_eq!(stdout(&plain), stdout(&with_unit));

    // 2 um must differ from 1 um, or the suffix was dropped
    let two = run(&["lookup", "sg13_lv_nmos", "tt_27", "--l", "2u", "--gm-id", "20"]);
    ok(&two);
    assert_ne!(stdout(&plain), stdout(&two));

    let millivolts = run(&["lookup", "sg13_lv_nmos", "tt_27", "--l", "1", "--gm-id", "20", "--vds", "300m"]);
    let volts = run(&["lookup", "sg13_lv_nmos", "tt_27", "--l", "1", "--gm-id", "20", "--vds", "0.3"]);
    ok(&millivolts);
    assert_eq!(stdout(&millivolts), stdout(&volts));
}

#[test]
fn lookup_refuses_a_garbled_length() {
    let out = run(&["lookup", "sg13_lv_nmos", "tt_27", "--l", "1x", "--gm-id", "20"]);
    assert!(!out.status.success());
    assert!(stderr(&out).contains("garbled length"), "{}", stderr(&out));
}

#[test]
fn a_missing_corner_lists_the_valid_ones() {
    let out = run(&["lookup", "sg13_lv_nmos", "tt_99", "--l", "1", "--gm-id", "20"]);
    assert!(!out.status.success());
    let e = stderr(&out);
    for c in ["tt_27", "tt_45", "ff_27", "ff_45", "ss_27", "ss_45", "sf_27", "sf_45", "fs_27", "fs_45"] {
        assert!(e.contains(c), "{c} missing from: {e}");
    }
}

#[test]
fn a_missing_device_or_table_lists_the_valid_devices() {
    let out = run(&["lookup", "nokit_nmos", "tt_27", "--l", "1", "--gm-id", "20"]);
    assert!(!out.status.success());
    let e = stderr(&out);
    assert!(e.contains("sg13_lv_nmos") && e.contains("sg13_lv_pmos"), "{e}");

    let empty = scratch("cli_no_tables");
    let out = run(&["lookup", "sg13_lv_pmos", "ss_45", "--l", "1", "--gm-id", "10", "--tables", p(&empty)]);
    assert!(!out.status.success());
    let e = stderr(&out);
    assert!(e.contains("sg13_lv_pmos_ss_45.csv") && e.contains("sg13_lv_nmos") && e.contains("fs_45"), "{e}");
}

// Voltages and gm/ID are magnitudes, for the PMOS too; a sign must say so, not read
// as an unknown flag or as a VDS off the table.
#[test]
fn lookup_wants_magnitudes() {
    for (args, name) in [
        (["--vds", "-0.3"], "|VDS|"),
        (["--vds", "-300m"], "|VDS|"),
        (["--vsb", "-0.3"], "|VSB|"),
        (["--gm-id", "-20"], "|gm/ID|"),
    ] {
        let mut all = vec!["lookup", "sg13_lv_pmos", "tt_27", "--l", "1"];
        if args[0] != "--gm-id" {
            all.extend(["--gm-id", "20"]);
        }
        all.extend(args);
        let out = run(&all);
        assert!(!out.status.success(), "{all:?} passed");
        let e = stderr(&out);
        assert!(e.contains("magnitude") && e.contains(name), "{all:?}: {e}");
        assert!(!e.contains("unexpected argument"), "{all:?}: {e}");
    }
    let out = run(&["lookup", "sg13_lv_nmos", "tt_27", "--l", "1", "--gm-id", "20", "--vds=-0.3"]);
    assert!(!out.status.success() && stderr(&out).contains("|VDS| = 0.3 V"), "{}", stderr(&out));
    ok(&run(&["lookup", "sg13_lv_pmos", "tt_27", "--l", "1", "--gm-id", "20", "--vds", "0.3", "--vsb", "0"]));
}

#[test]
fn lookup_help_gives_units() {
    let out = run(&["lookup", "--help"]);
    ok(&out);
    let h = stdout(&out);
    for unit in ["um", "1/V", "in V", "Hz", "uA/um"] {
        assert!(h.contains(unit), "{unit} missing from the help:\n{h}");
    }
}

#[test]
fn each_subcommand_help_describes_itself() {
    let settle = stdout(&run(&["measure-settle", "--help"]));
    let trace = stdout(&run(&["check-trace", "--help"]));
    assert!(settle.starts_with("Settling time of the settle testbench") && !settle.contains("trace entry"), "{settle}");
    assert!(trace.starts_with("Fail if an emitted size") && !trace.contains("Settling"), "{trace}");

    // the listing of the top-level help
    let top = stdout(&run(&["--help"]));
    let line = |cmd: &str| {
        let row = top.lines().find(|l| l.trim_start().starts_with(&format!("{cmd} ")));
        row.unwrap_or_else(|| panic!("{cmd} not listed:\n{top}")).to_string()
    };
    let (settle, trace) = (line("measure-settle"), line("check-trace"));
    assert!(settle.contains("Settling time") && !settle.contains("trace entry"), "{top}");
    assert!(trace.contains("trace entry") && !trace.contains("Settling"), "{top}");
}

#[test]
fn version_prints() {
    let out = run(&["--version"]);
    ok(&out);
    assert!(stdout(&out).starts_with("ibapixelsizer "), "{}", stdout(&out));
}

//---- emit-layers -------------------------------------------------------------

#[test]
fn emit_layers_writes_the_rule_scripts_table_under_its_header() {
    let path = scratch("cli_emit_layers").join("layers.csv");
    let out = run(&["emit-layers", "--out", p(&path)]);
    ok(&out);
    assert_eq!(stdout(&out), format!("emit-layers: wrote {}\n", path.display()));
    let table = std::fs::read_to_string(&path).unwrap();
    let head: Vec<&str> = table.lines().take(4).collect();
    assert_eq!(
        head,
        [
            "# Generated by `ibapixelsizer emit-layers` from src/tech.rs; do not edit by hand.",
            "# SG13G2 layers of the layout rule script; space_nm is the metal's minimum space.",
            "name,layer,datatype,role,space_nm",
            "Activ,1,0,drawing,",
        ]
    );
    for row in
        ["Metal1,8,0,drawing,180", "Metal5,67,25,text,", "TopVia2,133,0,drawing,", "TopMetal2,134,0,drawing,2000"]
    {
        assert!(table.lines().any(|l| l == row), "{row} missing in:\n{table}");
    }
}

#[test]
fn emit_layers_writes_the_committed_table_by_default() {
    let help = stdout(&run(&["emit-layers", "--help"]));
    assert!(help.starts_with("Write the layer table of the layout rule script"), "{help}");
    assert!(help.contains("[default: rules/sg13g2_layers.csv]"), "{help}");
}

#[test]
fn emit_layers_into_a_file_for_a_folder_fails() {
    let dir = scratch("cli_emit_layers_blocked");
    std::fs::write(dir.join("rules"), "a file, not a folder\n").unwrap();
    let out = run(&["emit-layers", "--out", p(&dir.join("rules/layers.csv"))]);
    assert!(!out.status.success(), "{}", stdout(&out));
    assert!(stderr(&out).contains(&dir.join("rules").display().to_string()), "{}", stderr(&out));
}

//---- spec values past a table ------------------------------------------------

#[test]
fn a_gm_id_past_the_table_names_the_spec_key_and_the_table() {
    let spec = root().join("tests/cases/specs/gm_id_follower_40.toml");
    let dir = scratch("cli_gm_id_40");
    let out = run(&["size", "--spec", p(&spec), "--out", p(&dir.join("sizes.toml"))]);
    assert!(!out.status.success());
    let e = stderr(&out);
    assert!(e.contains("sampler.gm_id_follower_per_v") && e.contains("outside the table"), "{e}");
    assert!(e.contains("sg13_lv_pmos_tt_27_w1.csv") && e.contains("above the table's largest"), "{e}");
    assert!(e.contains("gm_id_follower_40.toml"), "{e}");
    assert!(!dir.join("sizes.toml").exists());
}

// The switches' gates swing to the supply, past the tables' 1.2 V of VGS.
#[test]
fn a_supply_past_the_tables_names_the_spec_key_and_the_device() {
    let dir = scratch("cli_supply_1v5");
    let spec = root().join("tests/cases/specs/supply_1v5.toml");
    let out = run(&["size", "--spec", p(&spec), "--out", p(&dir.join("sizes.toml"))]);
    assert!(!out.status.success());
    let e = stderr(&out);
    assert!(e.contains("supply_1v5.toml") && e.contains("key `supply.vdd_v`"), "{e}");
    assert!(e.contains("sg13_lv_nmos") || e.contains("sg13_lv_pmos"), "{e}");
    assert!(e.contains("1.5 V is above 1.2 V"), "{e}");
    assert!(!dir.join("sizes.toml").exists());

    // just past the tables, in four significant digits
    let spec = dir.join("supply_1v201.toml");
    let default = std::fs::read_to_string(root().join("specs/pixel.toml")).unwrap();
    assert_eq!(default.matches("vdd_v = 1.2\n").count(), 1);
    std::fs::write(&spec, default.replacen("vdd_v = 1.2\n", "vdd_v = 1.201\n", 1)).unwrap();
    let out = run(&["size", "--spec", p(&spec), "--out", p(&dir.join("sizes.toml"))]);
    assert!(!out.status.success());
    let e = stderr(&out);
    assert!(e.contains("key `supply.vdd_v`: 1.201 V is above 1.2 V"), "{e}");
}

//---- output folder -----------------------------------------------------------

#[test]
fn size_into_a_missing_folder_fails() {
    let dir = scratch("cli_missing_folder");
    let missing = dir.join("missing");
    let out = run(&["size", "--out", p(&missing.join("sizes.toml"))]);
    assert_eq!(out.status.code(), Some(1), "{}", stderr(&out));
    let e = stderr(&out);
    assert!(e.contains(&format!("the folder {} does not exist", p(&missing))), "{e}");
    assert!(!e.contains("panicked"), "{e}");
    assert!(!missing.exists(), "size created {}", missing.display());
}

// A fresh clone has no build/: make creates it, size does not.
#[test]
fn size_into_a_fresh_clone_needs_its_build_folder() {
    let dir = scratch("cli_fresh_build");
    let _ = std::fs::remove_dir_all(dir.join("build"));
    let size = || {
        std::process::Command::new(bin())
            .args(["size", "--tables", p(&root().join("data/gmid")), "--pelgrom", p(&root().join("data/pelgrom.toml"))])
            .args(["--out", "build/spec/sizes.toml"])
            .current_dir(&dir)
            .env("PDK_ROOT", pdk_root())
            .output()
            .unwrap()
    };
    let out = size();
    assert_eq!(out.status.code(), Some(1), "{}", stderr(&out));
    assert!(stderr(&out).contains("the folder build/spec does not exist"), "{}", stderr(&out));
    std::fs::create_dir_all(dir.join("build/spec")).unwrap();
    ok(&size());
    assert!(dir.join("build/spec/sizes.toml").is_file());
}

//---- other specs stay out of cells/ ------------------------------------------

#[test]
fn another_spec_never_writes_the_committed_cells_or_benches() {
    // a smaller Cint changes the integrator's netlist, so an overwrite would show
    let spec = root().join("tests/cases/specs/cint_0p6.toml");
    let dir = scratch("cli_other_spec");
    let sizes = dir.join("sizes.toml");
    ok(&run(&["size", "--spec", p(&spec), "--out", p(&sizes)]));
    let views = || -> Vec<Vec<u8>> {
        let mut v: Vec<Vec<u8>> =
            CELLS.iter().map(|c| std::fs::read(root().join(format!("cells/{c}.spice"))).unwrap()).collect();
        v.push(std::fs::read(root().join("benches/phases.sp")).unwrap());
        v
    };
    let before = views();

    let out = run(&["emit-netlists", "--sizes", p(&sizes), "--out", "cells"]);
    assert!(!out.status.success(), "another spec's netlist went into cells/");
    assert!(stderr(&out).contains("committed cells/"), "{}", stderr(&out));
    let out = run(&["emit-netlists", "--sizes", p(&sizes), "--out", p(&dir), "--benches", "benches"]);
    assert!(!out.status.success(), "another spec's phase sources went into benches/");
    assert!(stderr(&out).contains("committed benches/"), "{}", stderr(&out));
    assert!(before == views(), "a committed view changed");

    ok(&run(&["emit-netlists", "--sizes", p(&sizes), "--out", p(&dir), "--benches", p(&dir)]));
    let other: Vec<Vec<u8>> = CELLS.iter().map(|c| std::fs::read(dir.join(format!("{c}.spice"))).unwrap()).collect();
    assert!(other[..] != before[..CELLS.len()], "the Cint of 0.6 pF gave the default's netlists");
}

#[test]
fn the_default_spec_given_as_a_file_counts_as_the_default() {
    let dir = scratch("cli_default_file");
    let sizes = dir.join("sizes.toml");
    ok(&run(&["size", "--spec", "specs/pixel.toml", "--out", p(&sizes)]));
    let text = std::fs::read_to_string(&sizes).unwrap();
    assert!(text.contains("default_spec = true"), "{text}");
}

//---- trace print -------------------------------------------------------------

#[test]
fn the_trace_prints_four_significant_digits_in_aligned_columns() {
    let dir = scratch("cli_trace");
    let out = run(&["size", "--out", p(&dir.join("sizes.toml"))]);
    ok(&out);
    let text = stdout(&out);
    let sizes =
        ibapixelsizer::size::Sizes::from_toml(&std::fs::read_to_string(dir.join("sizes.toml")).unwrap(), "sizes")
            .unwrap();
    let rows: Vec<&str> = text.lines().take(sizes.trace.len() + 1).collect();
    assert!(rows[0].starts_with("key "), "{}", rows[0]);

    // the value column ends at the same place on every row
    let end = rows[0].find("value").unwrap() + "value".len();
    for r in &rows {
        assert_eq!(r.as_bytes()[end], b' ', "misaligned row: {r}");
        assert_ne!(r.as_bytes()[end - 1], b' ', "misaligned row: {r}");
    }

    // Cint.c_ff is 700.1722 fF (28 units of 25.00615 fF); the pseudo-resistor's
    // current is far under 1e-3 uA, so it prints with an exponent
    let value = |key: &str| {
        let r =
            rows.iter().find(|r| r.starts_with(&format!("{key} "))).unwrap_or_else(|| panic!("{key} is not printed"));
        r[..end].split_whitespace().last().unwrap().to_string()
    };
    assert_eq!(value("Cint.c_ff"), "700.2");
    assert_eq!(value("Cint.w"), "4.03");
    let id = sizes.trace_entry("RA1.id_ua").unwrap().value;
    let printed = value("RA1.id_ua");
    let (mantissa, exponent) = printed.split_once('e').unwrap_or_else(|| panic!("{printed} has no exponent"));
    assert!(mantissa.len() <= 5 && exponent.parse::<i32>().unwrap() < -3, "{printed}");
    assert!((printed.parse::<f64>().unwrap() / id - 1.0).abs() < 5e-4, "{printed} against {id}");
}
