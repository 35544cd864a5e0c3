//------------------------------------------------------------------------------
// views.rs  deterministic netlists and layout, kit devices only
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::emit::{benches, phases, spice};
use std::path::Path;

//---- helpers -----------------------------------------------------------------

const CELLS: [&str; 5] = ["integrator", "sampler", "servo", "pixel", "biasgen"];

// one library sizing for every test of this file
fn sized() -> &'static ibapixelsizer::size::Sizes {
    static SIZES: std::sync::OnceLock<ibapixelsizer::size::Sizes> = std::sync::OnceLock::new();
    SIZES.get_or_init(sized_default)
}

// every netlist, then the phase sources and the settle testbench, as (file, bytes)
fn read_views(cells: &Path, benches: &Path) -> Vec<(String, Vec<u8>)> {
    let mut out: Vec<(String, Vec<u8>)> = CELLS.iter().map(|c| format!("{c}.spice")).map(|f| (f.clone(), std::fs::read(cells.join(&f)).unwrap())).collect();
    for name in ["phases.sp", "settle.sp"] {
        out.push((name.into(), std::fs::read(benches.join(name)).unwrap()));
    }
    out
}

// sized and emitted by the command line
fn emit_by_command(dir: &Path) -> Vec<(String, Vec<u8>)> {
    let sizes = dir.join("sizes.toml");
    ok(&run(&["size", "--out", p(&sizes)]));
    ok(&run(&["emit-netlists", "--sizes", p(&sizes), "--out", p(&dir.join("cells")), "--benches", p(&dir.join("benches"))]));
    read_views(&dir.join("cells"), &dir.join("benches"))
}

// sized and emitted by the library
fn emit_by_library(dir: &Path) -> Vec<(String, Vec<u8>)> {
    let sizes = sized();
    std::fs::create_dir_all(dir.join("cells")).unwrap();
    std::fs::create_dir_all(dir.join("benches")).unwrap();
    for (name, text) in spice::all_netlists(sizes).unwrap() {
        std::fs::write(dir.join("cells").join(name), text).unwrap();
    }
    std::fs::write(dir.join("benches/phases.sp"), phases::phases_deck(sizes).unwrap()).unwrap();
    std::fs::write(dir.join("benches/settle.sp"), benches::settle_deck(sizes).unwrap()).unwrap();
    read_views(&dir.join("cells"), &dir.join("benches"))
}

//---- determinism -------------------------------------------------------------

#[test]
fn every_netlist_regenerates_byte_identical_and_equals_the_committed_one() {
    let a = emit_by_command(&scratch("det_a"));
    let b = emit_by_library(&scratch("det_b"));
    let committed = read_views(&root().join("cells"), &root().join("benches"));
    assert_eq!(a.len(), 7);
    for ((name, x), ((_, y), (_, z))) in a.iter().zip(b.iter().zip(&committed)) {
        assert!(x == y, "{name}: two emissions differ");
        assert!(x == z, "{name} differs from a fresh emission: run `make netlists`");
    }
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
fn every_committed_netlist_holds_only_kit_devices_and_traced_sizes() {
    let sizes = sized();
    for c in CELLS {
        let text = std::fs::read_to_string(root().join("cells").join(format!("{c}.spice"))).unwrap();
        assert_eq!(spice::non_kit_elements(&text), Vec::<String>::new(), "{c}");
        assert!(text.contains(&format!(".subckt {c} ")), "{c}");
        assert_eq!(spice::untraced(&text, sizes).unwrap(), Vec::<String>::new(), "{c}");
    }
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
fn size_prints_every_trace_entry_then_the_report() {
    let dir = scratch("print");
    let out = run(&["size", "--out", p(&dir.join("sizes.toml"))]);
    ok(&out);
    let text = String::from_utf8_lossy(&out.stdout);
    let sizes = ibapixelsizer::size::Sizes::from_toml(&std::fs::read_to_string(dir.join("sizes.toml")).unwrap(), "sizes").unwrap();
    for t in &sizes.trace {
        assert!(text.lines().any(|l| l.starts_with(&format!("{} ", t.key))), "{} is not printed", t.key);
    }

    // the trace, the report's tables, the file written
    let table = sizes.trace_table();
    assert_eq!(table.lines().count(), sizes.trace.len() + 1);
    let rest = text.strip_prefix(table.as_str()).expect("stdout begins with the trace");
    let rest = rest.strip_prefix(sizes.report.as_str()).expect("the report follows the trace");
    assert!(!sizes.report.is_empty());
    assert_eq!(rest.lines().collect::<Vec<_>>(), [format!("size: wrote {}", dir.join("sizes.toml").display())]);
}
