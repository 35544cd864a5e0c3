//------------------------------------------------------------------------------
// trace.rs  every emitted size has its trace entry
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::emit::spice;
use ibapixelsizer::size::Sizes;
use std::process::Command;

//---- helpers -----------------------------------------------------------------

// one default sizing for every test of this file
fn fresh() -> &'static Sizes {
    static SIZES: std::sync::OnceLock<Sizes> = std::sync::OnceLock::new();
    SIZES.get_or_init(sized_default)
}

const CELLS: [&str; 5] = ["integrator", "sampler", "servo", "pixel", "biasgen"];

fn netlist_args(dir: &str) -> Vec<String> {
    CELLS.iter().flat_map(|c| ["--netlist".to_string(), format!("{dir}/{c}.spice")]).collect()
}

//---- netlist against trace ---------------------------------------------------

#[test]
fn every_emitted_size_is_traced() {
    let s = fresh();
    let net = spice::integrator_netlist(s).unwrap();
    let found = spice::emitted_sizes(&net).unwrap();
    // 9 MOS x (w, l, ng, m) and Cint (w, l, m)
    assert_eq!(found.len(), 9 * 4 + 3);

    // every cell, each device once
    let all = spice::all_netlists(s).unwrap();
    assert_eq!(all.len(), CELLS.len());
    for (name, text) in &all {
        assert_eq!(spice::untraced(text, s).unwrap(), Vec::<String>::new(), "{name}");
    }
    let devices: usize = s.cells.iter().flat_map(|c| &c.devices).map(|d| d.params.len()).sum();
    let emitted: usize =
        all.iter().filter(|(n, _)| *n != "pixel.spice").map(|(_, t)| spice::emitted_sizes(t).unwrap().len()).sum();
    let own = s.cell("pixel").unwrap().devices.iter().map(|d| d.params.len()).sum::<usize>();
    assert_eq!(emitted + own, devices);
}

#[test]
fn check_trace_passes_over_every_cell() {
    let dir = scratch("trace_every_cell");
    let sizes = dir.join("sizes.toml");
    ok(&run(&["size", "--out", p(&sizes)]));
    ok(&run(&["emit-netlists", "--sizes", p(&sizes), "--out", p(&dir), "--benches", p(&dir)]));
    let mut args = vec!["check-trace".to_string(), "--sizes".into(), p(&sizes).into()];
    args.extend(netlist_args(p(&dir)));
    let out = run(&args.iter().map(String::as_str).collect::<Vec<_>>());
    ok(&out);
    let text = String::from_utf8_lossy(&out.stdout);
    for c in CELLS {
        assert!(
            text.contains(&format!("every size in {} has its trace entry", p(&dir.join(format!("{c}.spice"))))),
            "{c}: {text}"
        );
    }
}

#[test]
fn a_dropped_entry_and_a_changed_value_are_found() {
    let s = fresh();
    let net = spice::integrator_netlist(s).unwrap();

    // dropped entry
    let mut dropped = s.clone();
    dropped.trace.retain(|t| t.key != "M1.l");
    let miss = spice::untraced(&net, &dropped).unwrap();
    assert_eq!(miss.len(), 1);
    assert!(miss[0].starts_with("M1.l "), "{miss:?}");

    // changed value
    let mut changed = s.clone();
    changed.trace.iter_mut().find(|t| t.key == "Cint.w").unwrap().value += 0.005;
    let miss = spice::untraced(&net, &changed).unwrap();
    assert_eq!(miss.len(), 1);
    assert!(miss[0].contains("Cint.w") && miss[0].contains("traced"), "{miss:?}");
}

//---- bad input ---------------------------------------------------------------

#[test]
fn a_garbled_or_empty_netlist_fails() {
    let s = fresh();
    let net = spice::integrator_netlist(s).unwrap();
    let garbled = net.replacen(" l=", " l=4x", 1);
    assert_ne!(garbled, net);
    assert!(spice::untraced(&garbled, s).is_err());
    assert!(spice::untraced(&net.replacen(" w=", " w ", 1), s).is_err());
    assert!(spice::untraced("* nothing\n", s).is_err());
    assert!(spice::untraced(&net.replace("XM2 ", "RM2 "), s).is_err());
}

#[test]
fn check_trace_fails_on_a_missing_or_garbled_sizes_file() {
    let dir = scratch("trace_missing");
    let out = run(&["check-trace", "--sizes", p(&dir.join("none.toml")), "--netlist", "cells/integrator.spice"]);
    assert!(!out.status.success());

    // garbled sizes file
    std::fs::write(dir.join("bad.toml"), "generator = [\n").unwrap();
    let out = run(&["check-trace", "--sizes", p(&dir.join("bad.toml")), "--netlist", "cells/integrator.spice"]);
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("bad.toml"));
}

//---- planted fault -----------------------------------------------------------

// The patch is a deliberate bug applied to a copy of the crate, which is then built
// and run on its own.
#[test]
fn planted_patch_dropping_trace_entries_fails_the_check() {
    let copy = scratch("fault_copy");
    for item in ["src", "specs", "data", "tests", "Cargo.toml", "Cargo.lock"] {
        let st = Command::new("cp").args(["-r", p(&root().join(item)), p(&copy)]).status().unwrap();
        assert!(st.success());
    }

    // patch and build
    let patch = root().join("tests/faults/drop_trace_entry.patch");
    let st = Command::new("patch").args(["-p1", "-s", "-i", p(&patch)]).current_dir(&copy).status().unwrap();
    assert!(st.success(), "the patch applies");
    let target = root().join("target/fault-copy");
    let out = Command::new(env!("CARGO"))
        .args(["build", "--locked", "--quiet"])
        .current_dir(&copy)
        .env("CARGO_TARGET_DIR", &target)
        .output()
        .unwrap();
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));

    // size, emit, check
    let bin = target.join("debug/ibapixelsizer");
    let tool =
        |args: &[&str]| Command::new(&bin).args(args).current_dir(&copy).env("PDK_ROOT", pdk_root()).output().unwrap();
    std::fs::create_dir_all(copy.join("build")).unwrap();
    ok(&tool(&["size", "--out", "build/sizes.toml"]));
    ok(&tool(&["emit-netlists", "--sizes", "build/sizes.toml", "--out", "cells"]));
    let mut args = vec!["check-trace".to_string(), "--sizes".into(), "build/sizes.toml".into()];
    args.extend(netlist_args("cells"));
    let out = tool(&args.iter().map(String::as_str).collect::<Vec<_>>());
    assert!(!out.status.success(), "check-trace passed on the patched copy");
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(err.contains("untraced size") && err.contains("M1.ng"), "{err}");
}
