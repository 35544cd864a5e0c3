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
    let plan = layout::plan_cell(s.cell(cell).unwrap(), &s).unwrap();
    let lib = GdsLibrary::load(dir.join(format!("layout/{cell}_devices.gds"))).unwrap();
    (plan, lib, dir)
}

//---- placement check ---------------------------------------------------------

#[test]
fn placed_devices_match_the_plan() {
    let (plan, lib, dir) = placed("lay_ok");
    layout::check_placed(&plan, &lib).unwrap();

    // each MOS once, Cint as its m units
    let s = Sizes::from_toml(&std::fs::read_to_string(dir.join("sizes.toml")).unwrap(), "sizes").unwrap();
    let cell = s.cell("integrator").unwrap();
    let mos = cell.devices.iter().filter(|d| d.is_mos()).count();
    let m = cell.devices.iter().find(|d| d.name == "Cint").unwrap().param("m").unwrap() as usize;
    let units = plan.placements.iter().filter(|p| p.pcell == "cmim").count();
    assert_eq!((plan.placements.len() - units, units), (mos, m));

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
fn the_biasgen_plan_pins_every_port_and_centres_the_mirror() {
    let sizes = sized_default();
    let cell = sizes.cell("biasgen").unwrap();
    let plan = layout::plan_cell(cell, &sizes).unwrap();

    // one pin label on metal per port
    let pin_layers = [tech::METAL1_PIN, tech::METAL2_PIN, tech::METAL3_PIN];
    let mut pinned: Vec<&str> = plan.labels.iter().filter(|l| pin_layers.contains(&l.layer)).map(|l| l.text.as_str()).collect();
    pinned.sort();
    let mut want: Vec<&str> = cell.ports.iter().map(|s| s.as_str()).collect();
    want.sort();
    assert_eq!(pinned, want);

    // shapes inside the boundary
    let b = plan.boundary;
    for (_, r) in &plan.boxes {
        assert!(r.x0 >= b.x0 && r.x1 <= b.x1 && r.y0 >= b.y0 && r.y1 <= b.y1, "{r:?} outside {b:?}");
    }

    // each mirror device's fingers share the array's centre
    let mirror: Vec<_> = cell.devices.iter().filter(|d| d.nets[1] == "VBN").collect();
    let centre = |prefixes: &[String]| {
        let at: Vec<_> = plan.placements.iter().filter(|p| prefixes.iter().any(|f| p.name.starts_with(f.as_str()))).collect();
        let n = at.len() as f64;
        (at.len(), at.iter().map(|p| p.x as f64).sum::<f64>() / n, at.iter().map(|p| p.y as f64).sum::<f64>() / n)
    };
    let all: Vec<String> = mirror.iter().map(|d| format!("{}_", d.name)).collect();
    let (_, cx, cy) = centre(&all);
    for d in &mirror {
        let (n, x, y) = centre(&[format!("{}_", d.name)]);
        assert_eq!(n as f64, d.param("ng").unwrap(), "{} fingers", d.name);
        assert!((x - cx).abs() < 1.0 && (y - cy).abs() < 1.0, "{} centred at ({x}, {y}), the array at ({cx}, {cy})", d.name);
    }
    assert!(plan.placements.iter().any(|p| p.name.starts_with("DUMMY")));
}

#[test]
fn the_pixel_is_placed_with_every_port_pinned_and_every_device_ringed() {
    let (plan, lib, dir) = placed_cell("lay_pixel", "pixel");
    layout::check_placed(&plan, &lib).unwrap();

    // one pin label on metal per port, and G's on the pad
    let pin_layers = [tech::METAL1_PIN, tech::METAL2_PIN, tech::METAL3_PIN];
    let mut pinned: Vec<&str> = plan.labels.iter().filter(|l| pin_layers.contains(&l.layer)).map(|l| l.text.as_str()).collect();
    pinned.sort();
    let mut want = ibapixelsizer::size::PIXEL_PORTS.to_vec();
    want.sort();
    assert_eq!(pinned, want);
    assert!(plan.labels.iter().any(|l| l.text == "G" && l.layer.layer == 134), "no G label on the TopMetal2 pad");

    // shapes inside the boundary
    let b = plan.boundary;
    for (_, r) in &plan.boxes {
        assert!(r.x0 >= b.x0 && r.x1 <= b.x1 && r.y0 >= b.y0 && r.y1 <= b.y1, "{r:?} outside {b:?}");
    }

    // each MOS inside ring sides of Activ on all four sides, p+ round the NMOS
    let sides: Vec<layout::Rect> = plan.boxes.iter().filter(|(l, _)| *l == tech::ACTIV).map(|(_, r)| *r).collect();
    let psd: Vec<layout::Rect> = plan.boxes.iter().filter(|(l, _)| *l == tech::PSD).map(|(_, r)| *r).collect();
    for p in plan.placements.iter().filter(|p| p.pcell != "cmim") {
        let a = p.expect;
        let below = sides.iter().filter(|s| s.y1 <= a.y0 && s.x0 <= a.x0 && s.x1 >= a.x1).max_by_key(|s| s.y1);
        let above = sides.iter().filter(|s| s.y0 >= a.y1 && s.x0 <= a.x0 && s.x1 >= a.x1).min_by_key(|s| s.y0);
        let left = sides.iter().filter(|s| s.x1 <= a.x0 && s.y0 <= a.y0 && s.y1 >= a.y1).max_by_key(|s| s.x1);
        let right = sides.iter().filter(|s| s.x0 >= a.x1 && s.y0 <= a.y0 && s.y1 >= a.y1).min_by_key(|s| s.x0);
        let (Some(below), Some(_), Some(_), Some(_)) = (below, above, left, right) else {
            panic!("{} at {a:?} is not closed in a ring", p.name);
        };
        let ptap = psd.iter().any(|s| *s == below.grow(tech::PSD_ENC_PACT_PWELL));
        assert_eq!(ptap, p.pcell == "nmos", "{} sits in the wrong kind of ring", p.name);
    }

    // Cint and Chold as units of one array, M1 and the mirror with dummies
    let s = Sizes::from_toml(&std::fs::read_to_string(dir.join("sizes.toml")).unwrap(), "sizes").unwrap();
    let m = |cell: &str, dev: &str| s.cell(cell).unwrap().devices.iter().find(|d| d.name == dev).unwrap().param("m").unwrap() as usize;
    let units = plan.placements.iter().filter(|p| p.pcell == "cmim").count();
    assert_eq!(units, m("integrator", "Cint") + m("sampler", "Chold"));
    for name in ["XI.M1_dummy_left", "XI.M1_dummy_right", "XI.MB_1_dummy_bottom_left", "XI.MB_1_dummy_top_right"] {
        assert!(plan.placements.iter().any(|p| p.name == name), "no {name}");
    }

    // the servo's input pair and load: every finger drawn, the two devices of a
    // pair on one centroid, a dummy at each end of the row (invariant 5)
    let fingers = |dev: &str| -> Vec<&layout::Placement> {
        plan.placements.iter().filter(|p| p.name.strip_prefix(dev).and_then(|r| r.strip_prefix('_')).is_some_and(|r| r.parse::<u32>().is_ok())).collect()
    };
    let centroid = |at: &[&layout::Placement]| {
        let n = at.len() as f64;
        let mid = |a: i32, b: i32| f64::from(a + b) / 2.0;
        (at.iter().map(|p| mid(p.expect.x0, p.expect.x1)).sum::<f64>() / n, at.iter().map(|p| mid(p.expect.y0, p.expect.y1)).sum::<f64>() / n)
    };
    // MB's k units on MR's centroid, within 1 nm
    let units = fingers("XI.MB");
    assert_eq!(units.len() as f64, s.cell("integrator").unwrap().devices.iter().find(|d| d.name == "MB").unwrap().param("ng").unwrap());
    let mr: Vec<&layout::Placement> = plan.placements.iter().filter(|p| p.name == "MR").collect();
    let ((xb, yb), (xr, yr)) = (centroid(&units), centroid(&mr));
    assert!((xb - xr).abs() < 1.0 && (yb - yr).abs() < 1.0, "MB at ({xb}, {yb}), MR at ({xr}, {yr})");

    for (a, b) in [("XV.MP1", "XV.MP2"), ("XV.MN1", "XV.MN2")] {
        let ng = |d: &str| s.cell("servo").unwrap().devices.iter().find(|x| format!("XV.{}", x.name) == d).unwrap().param("ng").unwrap() as usize;
        let (fa, fb) = (fingers(a), fingers(b));
        assert_eq!((fa.len(), fb.len()), (ng(a), ng(b)), "{a} and {b} fingers");
        let ((xa, ya), (xb, yb)) = (centroid(&fa), centroid(&fb));
        assert!((xa - xb).abs() < 1.0 && (ya - yb).abs() < 1.0, "{a} at ({xa}, {ya}), {b} at ({xb}, {yb})");
        let row: Vec<&layout::Placement> = plan.placements.iter().filter(|p| p.y == fa[0].y).collect();
        let (first, last) = (row.iter().min_by_key(|p| p.x).unwrap(), row.iter().max_by_key(|p| p.x).unwrap());
        assert_eq!((first.name.as_str(), last.name.as_str()), (format!("{a}_dummy_left").as_str(), format!("{a}_dummy_right").as_str()));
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
