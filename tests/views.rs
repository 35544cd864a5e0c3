//------------------------------------------------------------------------------
// views.rs  deterministic netlist and layout, kit devices only
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::emit::spice;

//---- helpers -----------------------------------------------------------------

fn emit_netlist(dir: &std::path::Path) -> Vec<u8> {
    let sizes = dir.join("sizes.toml");
    ok(&run(&["size", "--out", p(&sizes)]));
    ok(&run(&["emit-netlists", "--sizes", p(&sizes), "--out", p(dir)]));
    std::fs::read(dir.join("integrator.spice")).unwrap()
}

//---- determinism -------------------------------------------------------------

#[test]
fn netlist_regenerates_byte_identical_and_equals_the_committed_one() {
    let a = emit_netlist(&scratch("det_a"));
    let b = emit_netlist(&scratch("det_b"));
    assert_eq!(a, b, "two emissions differ");
    let committed = std::fs::read(root().join("cells/integrator.spice")).unwrap();
    assert_eq!(a, committed, "cells/integrator.spice differs from a fresh emission: run `make`");
}

#[test]
fn layout_regenerates_byte_identical() {
    let mut gds = Vec::new();
    for name in ["det_lay_a", "det_lay_b"] {
        let dir = scratch(name);
        let sizes = dir.join("sizes.toml");
        ok(&run(&["size", "--out", p(&sizes)]));
        ok(&run(&["emit-layout", "--sizes", p(&sizes), "--build", p(&dir)]));
        let script = std::fs::read(dir.join("layout/integrator_place.py")).unwrap();
        gds.push((script, std::fs::read(dir.join("gds/integrator.gds")).unwrap()));
    }
    assert_eq!(gds[0].0, gds[1].0, "placement scripts differ");
    assert_eq!(gds[0].1, gds[1].1, "routed GDS files differ");
}

//---- kit devices only --------------------------------------------------------

#[test]
fn committed_netlist_holds_only_kit_devices() {
    let text = std::fs::read_to_string(root().join("cells/integrator.spice")).unwrap();
    assert_eq!(spice::non_kit_elements(&text), Vec::<String>::new());
    assert!(text.contains(".subckt integrator "));
}

#[test]
fn an_ideal_element_or_another_model_is_found() {
    let base = ".subckt c A B VSS\nXM1 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1\n";
    for bad in [
        "R1 A B 1k",
        "C1 A VSS 1p",
        "V1 A VSS 0.6",
        "XC1 A B cap_rfcmim w=10u l=10u",
        "XM2 A B VSS VSS nokit_nmos w=1u l=1u",
        "M3 A B VSS VSS sg13_lv_nmos w=1u l=1u",
    ] {
        let text = format!("{base}{bad}\n.ends c\n");
        let found = spice::non_kit_elements(&text);
        assert_eq!(found.len(), 1, "{bad}: {found:?}");
        assert!(found[0].contains(bad), "{found:?}");
    }
    assert!(spice::non_kit_elements(&format!("{base}.ends c\n")).is_empty());
}

#[test]
fn a_kit_that_is_not_on_this_machine_fails_cleanly() {
    let dir = scratch("nokit");
    let text = ibapixelsizer::spec::DEFAULT_SPEC_TEXT.replace("name = \"ihp-sg13g2\"", "name = \"nokit\"");
    assert!(text.contains("\"nokit\""));
    let spec = dir.join("nokit.toml");
    std::fs::write(&spec, text).unwrap();
    let out = run(&["size", "--spec", p(&spec), "--out", p(&dir.join("sizes.toml"))]);
    assert!(!out.status.success(), "a spec naming nokit must fail");
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(err.contains("kit.name") && err.contains("nokit"), "{err}");
    assert!(!dir.join("sizes.toml").exists(), "no sizes may be written for a missing kit");
}

//---- printed trace -----------------------------------------------------------

#[test]
fn size_prints_every_trace_entry() {
    let dir = scratch("print");
    let out = run(&["size", "--out", p(&dir.join("sizes.toml"))]);
    ok(&out);
    let text = String::from_utf8_lossy(&out.stdout);
    let sizes = ibapixelsizer::size::Sizes::from_toml(&std::fs::read_to_string(dir.join("sizes.toml")).unwrap(), "sizes").unwrap();
    for t in &sizes.trace {
        assert!(text.lines().any(|l| l.starts_with(&format!("{} ", t.key))), "{} is not printed", t.key);
    }
    assert_eq!(text.lines().filter(|l| !l.starts_with("size:")).count(), sizes.trace.len() + 1);
}
