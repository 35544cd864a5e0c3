//------------------------------------------------------------------------------
// layout.rs  placed PCells against the layout plan
//------------------------------------------------------------------------------

mod common;
use common::*;
use gds21::{GdsElement, GdsLibrary};
use ibapixelsizer::emit::layout;
use ibapixelsizer::size::Sizes;
use ibapixelsizer::tech;

//---- helpers -----------------------------------------------------------------

// sized, emitted and read back: plan, devices GDS, folder
fn placed(name: &str) -> (layout::LayoutPlan, GdsLibrary, std::path::PathBuf) {
    placed_cell(name, "integrator")
}

fn placed_cell(name: &str, cell: &str) -> (layout::LayoutPlan, GdsLibrary, std::path::PathBuf) {
    let dir = scratch(name);
    let sizes = dir.join("sizes.toml");
    ok(&run(&["size", "--out", p(&sizes)]));
    ok(&run(&["emit-layout", "--sizes", p(&sizes), "--build", p(&dir)]));
    let s = Sizes::from_toml(&std::fs::read_to_string(&sizes).unwrap(), "sizes").unwrap();
    let plan = layout::plan_cell(s.cell(cell).unwrap()).unwrap();
    let lib = GdsLibrary::load(dir.join(format!("layout/{cell}_devices.gds"))).unwrap();
    (plan, lib, dir)
}

//---- placement check ---------------------------------------------------------

#[test]
fn placed_devices_match_the_plan() {
    let (plan, lib, _) = placed("lay_ok");
    layout::check_placed(&plan, &lib).unwrap();
    assert_eq!(plan.placements.len(), 10);

    // shapes inside the boundary
    for (_, r) in &plan.boxes {
        assert!(r.x0 >= plan.boundary.x0 && r.x1 <= plan.boundary.x1 && r.y0 >= plan.boundary.y0 && r.y1 <= plan.boundary.y1);
    }

    // labelled ports
    let mut ports = plan.ports.clone();
    ports.sort();
    let mut want: Vec<String> = ibapixelsizer::size::INTEGRATOR_PORTS.iter().map(|s| s.to_string()).collect();
    want.sort();
    assert_eq!(ports, want);
}

#[test]
fn the_sampler_is_placed_as_planned_with_every_port_pinned() {
    let (plan, lib, dir) = placed_cell("lay_sampler", "sampler");
    layout::check_placed(&plan, &lib).unwrap();

    // each MOS once, Chold as its m units
    let s = Sizes::from_toml(&std::fs::read_to_string(dir.join("sizes.toml")).unwrap(), "sizes").unwrap();
    let cell = s.cell("sampler").unwrap();
    let mos = cell.devices.iter().filter(|d| d.is_mos()).count();
    let m = cell.devices.iter().find(|d| d.name == "Chold").unwrap().param("m").unwrap() as usize;
    let units = plan.placements.iter().filter(|p| p.pcell == "cmim").count();
    assert_eq!((plan.placements.len() - units, units), (mos, m));
    assert!(m > 1, "Chold is one cmim, not a unit array");

    // one pin label on metal per port
    let pin_layers = [tech::METAL1_PIN, tech::METAL2_PIN, tech::METAL3_PIN];
    let mut pinned: Vec<&str> = plan.labels.iter().filter(|l| pin_layers.contains(&l.layer)).map(|l| l.text.as_str()).collect();
    pinned.sort();
    let mut want = ibapixelsizer::size::SAMPLER_PORTS.to_vec();
    want.sort();
    assert_eq!(pinned, want);
    let mut ports: Vec<&str> = plan.ports.iter().map(|s| s.as_str()).collect();
    ports.sort();
    assert_eq!(ports, want);

    // shapes inside the boundary
    for (_, r) in &plan.boxes {
        assert!(r.x0 >= plan.boundary.x0 && r.x1 <= plan.boundary.x1 && r.y0 >= plan.boundary.y0 && r.y1 <= plan.boundary.y1);
    }
}

#[test]
fn a_moved_device_fails() {
    let (plan, mut lib, _) = placed("lay_moved");
    let top = lib.structs.iter_mut().find(|s| s.name == "integrator_devices").unwrap();
    for e in top.elems.iter_mut() {
        if let GdsElement::GdsStructRef(r) = e {
            r.xy.x += 5;
            break;
        }
    }
    let err = layout::check_placed(&plan, &lib).unwrap_err();
    assert!(err.contains("is not placed at"), "{err}");
}

#[test]
fn a_pcell_that_draws_another_size_fails() {
    let (mut plan, lib, _) = placed("lay_size");
    plan.placements[0].expect.x1 += 5;
    let err = layout::check_placed(&plan, &lib).unwrap_err();
    assert!(err.contains(&plan.placements[0].name) && err.contains("expects"), "{err}");
}

//---- missing or garbled input ------------------------------------------------

#[test]
fn a_missing_devices_cell_fails() {
    let (plan, mut lib, _) = placed("lay_missing");
    lib.structs.retain(|s| s.name != "integrator_devices");
    let err = layout::check_placed(&plan, &lib).unwrap_err();
    assert!(err.contains("no cell integrator_devices"), "{err}");
}

#[test]
fn a_garbled_devices_gds_fails() {
    let dir = scratch("lay_garbled");
    std::fs::write(dir.join("x.gds"), b"not a gds file at all").unwrap();
    assert!(GdsLibrary::load(dir.join("x.gds")).is_err());
}

#[test]
fn emit_layout_without_the_kit_fails() {
    let dir = scratch("lay_nokit");
    let sizes = dir.join("sizes.toml");
    ok(&run(&["size", "--out", p(&sizes)]));
    let text = std::fs::read_to_string(&sizes).unwrap().replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\"");
    std::fs::write(&sizes, text).unwrap();
    let out = run(&["emit-layout", "--sizes", p(&sizes), "--build", p(&dir)]);
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("nokit"));
}
