//------------------------------------------------------------------------------
// trace.rs  every emitted size has its trace entry
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::emit::spice;
use ibapixelsizer::size::Sizes;
use std::process::Command;

//---- helpers -----------------------------------------------------------------

fn fresh() -> Sizes {
    sized_default()
}

//---- netlist against trace ---------------------------------------------------

#[test]
fn every_emitted_size_is_traced() {
    let s = fresh();
    let net = spice::integrator_netlist(&s).unwrap();
    let found = spice::emitted_sizes(&net).unwrap();
    // 9 MOS x (w, l, ng, m) and Cint (w, l, m)
    assert_eq!(found.len(), 9 * 4 + 3);
    assert_eq!(spice::untraced(&net, &s).unwrap(), Vec::<String>::new());
}

#[test]
fn a_dropped_entry_and_a_changed_value_are_found() {
    let s = fresh();
    let net = spice::integrator_netlist(&s).unwrap();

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
    let net = spice::integrator_netlist(&s).unwrap();
    assert!(spice::untraced(&net.replace("l=4u", "l=4xu"), &s).is_err());
    assert!(spice::untraced(&net.replacen(" w=", " w ", 1), &s).is_err());
    assert!(spice::untraced("* nothing\n", &s).is_err());
    assert!(spice::untraced(&net.replace("XM2 ", "RM2 "), &s).is_err());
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
    let tool = |args: &[&str]| Command::new(&bin).args(args).current_dir(&copy).env("PDK_ROOT", pdk_root()).output().unwrap();
    ok(&tool(&["size", "--out", "build/sizes.toml"]));
    ok(&tool(&["emit-netlists", "--sizes", "build/sizes.toml", "--out", "cells"]));
    let out = tool(&["check-trace", "--sizes", "build/sizes.toml", "--netlist", "cells/integrator.spice"]);
    assert!(!out.status.success(), "check-trace passed on the patched copy");
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(err.contains("untraced size") && err.contains("M1.ng"), "{err}");
}
