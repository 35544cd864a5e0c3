//------------------------------------------------------------------------------
// layout.rs  placed PCells against the layout plan
//------------------------------------------------------------------------------

mod common;
use common::*;
use gds21::{GdsElement, GdsLibrary};
use ibapixelsizer::emit::{biasgen_layout, layout};
use ibapixelsizer::size::{Cell, Device, Sizes};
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
        assert!(
            r.x0 >= plan.boundary.x0
                && r.x1 <= plan.boundary.x1
                && r.y0 >= plan.boundary.y0
                && r.y1 <= plan.boundary.y1
        );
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
    let mut pinned: Vec<&str> =
        plan.labels.iter().filter(|l| pin_layers.contains(&l.layer)).map(|l| l.text.as_str()).collect();
    pinned.sort();
    let mut want = ibapixelsizer::size::SAMPLER_PORTS.to_vec();
    want.sort();
    assert_eq!(pinned, want);
    let mut ports: Vec<&str> = plan.ports.iter().map(|s| s.as_str()).collect();
    ports.sort();
    assert_eq!(ports, want);

    // shapes inside the boundary
    for (_, r) in &plan.boxes {
        assert!(
            r.x0 >= plan.boundary.x0
                && r.x1 <= plan.boundary.x1
                && r.y0 >= plan.boundary.y0
                && r.y1 <= plan.boundary.y1
        );
    }
}

// a device's single fingers, NAME_1 up
fn fingers<'a>(plan: &'a layout::LayoutPlan, dev: &str) -> Vec<&'a layout::Placement> {
    let index = |p: &&layout::Placement| p.name.strip_prefix(dev).and_then(|r| r.strip_prefix('_')).map(str::to_string);
    plan.placements.iter().filter(|p| index(p).is_some_and(|r| r.parse::<u32>().is_ok())).collect()
}

// centre of the placements' Activ boxes
fn centroid(at: &[&layout::Placement]) -> (f64, f64) {
    let n = at.len() as f64;
    let mid = |a: i32, b: i32| f64::from(a + b) / 2.0;
    let x = at.iter().map(|p| mid(p.expect.x0, p.expect.x1)).sum::<f64>() / n;
    (x, at.iter().map(|p| mid(p.expect.y0, p.expect.y1)).sum::<f64>() / n)
}

// the placements next to `p` in its row, left and right
type Pair<'a> = (Option<&'a layout::Placement>, Option<&'a layout::Placement>);

// the placements next to `p` in its stack, below and above
fn stack_neighbours<'a>(plan: &'a layout::LayoutPlan, p: &layout::Placement) -> Pair<'a> {
    let column = plan.placements.iter().filter(|q| q.x == p.x && q.pcell != "cmim");
    let below = column.clone().filter(|q| q.y < p.y).max_by_key(|q| q.y);
    (below, column.filter(|q| q.y > p.y).min_by_key(|q| q.y))
}

fn neighbours<'a>(plan: &'a layout::LayoutPlan, p: &layout::Placement) -> Pair<'a> {
    let row = plan.placements.iter().filter(|q| q.y == p.y && q.pcell != "cmim");
    let left = row.clone().filter(|q| q.x < p.x).max_by_key(|q| q.x);
    (left, row.filter(|q| q.x > p.x).min_by_key(|q| q.x))
}

// Each device of the array on `gate`: its finger count and its centroid's offset
// from the array's. Every row of the array ends in a dummy on either side.
fn array_offsets(plan: &layout::LayoutPlan, cell: &Cell, gate: &str) -> Vec<(String, usize, f64, f64)> {
    let devs: Vec<&Device> = cell.devices.iter().filter(|d| d.nets[1] == gate && d.nets[2] == d.nets[3]).collect();
    let all: Vec<&layout::Placement> = devs.iter().flat_map(|d| fingers(plan, &d.name)).collect();
    let (cx, cy) = centroid(&all);
    for p in &all {
        let (left, right) = neighbours(plan, p);
        for q in [left, right].into_iter().flatten() {
            let known = all.iter().any(|a| a.name == q.name) || q.name.starts_with(&format!("{gate}_DUMMY"));
            assert!(known, "{} beside {} in the {gate} array", q.name, p.name);
        }
        assert!(left.is_some() && right.is_some(), "{} ends its row without a dummy", p.name);
    }
    devs.iter()
        .map(|d| {
            let f = fingers(plan, &d.name);
            let (x, y) = centroid(&f);
            (d.name.clone(), f.len(), x - cx, y - cy)
        })
        .collect()
}

#[test]
fn the_biasgen_plan_pins_every_port_and_centres_the_vbn_mirror() {
    let sizes = sized_default();
    let cell = sizes.cell("biasgen").unwrap();
    let plan = layout::plan_cell(cell, &sizes).unwrap();

    // one pin label on metal per port
    let pin_layers = [tech::METAL1_PIN, tech::METAL2_PIN, tech::METAL3_PIN];
    let mut pinned: Vec<&str> =
        plan.labels.iter().filter(|l| pin_layers.contains(&l.layer)).map(|l| l.text.as_str()).collect();
    pinned.sort();
    let mut want: Vec<&str> = cell.ports.iter().map(|s| s.as_str()).collect();
    want.sort();
    assert_eq!(pinned, want);

    // shapes inside the boundary
    let b = plan.boundary;
    for (_, r) in &plan.boxes {
        assert!(r.x0 >= b.x0 && r.x1 <= b.x1 && r.y0 >= b.y0 && r.y1 <= b.y1, "{r:?} outside {b:?}");
    }

    // the VBN mirror: every finger drawn, each device on the array's centre within 1 nm
    let offsets = array_offsets(&plan, cell, "VBN");
    assert_eq!(offsets.len(), 3, "{offsets:?}");
    for (name, n, dx, dy) in &offsets {
        let d = cell.devices.iter().find(|d| &d.name == name).unwrap();
        assert_eq!(*n as f64, d.param("ng").unwrap(), "{name} fingers");
        assert!(dx.abs() < 1.0 && dy.abs() < 1.0, "{name} {dx} nm, {dy} nm off the VBN array's centre");
    }

    // the VBF mirror: a device of an even finger count on the centre
    for (name, n, dx, dy) in array_offsets(&plan, cell, "VBF") {
        if n % 2 == 0 {
            assert!(dx.abs() < 1.0 && dy.abs() < 1.0, "{name} {dx} nm, {dy} nm off the VBF array's centre");
        }
    }

    // the VB diode between two dummies of its unit finger
    let mbd = plan.placements.iter().find(|p| p.name == "MBD").expect("MBD placed");
    let (left, right) = neighbours(&plan, mbd);
    let names = (left.map(|p| p.name.as_str()), right.map(|p| p.name.as_str()));
    assert_eq!(names, (Some("MBD_DUMMY_L"), Some("MBD_DUMMY_R")));
    let unit: Vec<(String, String)> =
        [("w", "1u"), ("l", "10u"), ("ng", "1")].map(|(k, v)| (k.into(), v.into())).into();
    for dummy in [left.unwrap(), right.unwrap()] {
        assert_eq!(dummy.params, unit, "{}", dummy.name);
    }
}

// The PMOS unit has two fingers, so every device of the VBP mirror has an even count.
#[test]
fn the_biasgen_vbp_mirror_is_common_centroid() {
    let sizes = sized_default();
    let cell = sizes.cell("biasgen").unwrap();
    let plan = layout::plan_cell(cell, &sizes).unwrap();
    let offsets = array_offsets(&plan, cell, "VBP");
    let mut names: Vec<&str> = offsets.iter().map(|o| o.0.as_str()).collect();
    names.sort();
    assert_eq!(names, ["MPB", "MPC", "MPF", "MPR"], "{offsets:?}");
    for (name, _, dx, dy) in offsets {
        assert!(dx.abs() < 1.0 && dy.abs() < 1.0, "{name} {dx} nm, {dy} nm off the VBP array's centre");
    }
}

// The V_rst buffer: MLS and MVF in wells of their own on their sources, MVS as one
// narrow finger in the VDD ring, the VBR mirror as an array on its own centre, and
// the MOS capacitor CRI in rows that do not widen the cell
#[test]
fn the_biasgen_takes_the_vrst_buffer() {
    let sizes = sized_default();
    let cell = sizes.cell("biasgen").unwrap();
    let plan = layout::plan_cell(cell, &sizes).unwrap();
    let device = |name: &str| cell.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("no {name}"));
    let placed = |name: &str| plan.placements.iter().find(|p| p.name == name).expect(name);

    // each well of its own holds its device alone
    let wells: Vec<layout::Rect> = plan.boxes.iter().filter(|(l, _)| *l == tech::NWELL).map(|(_, r)| *r).collect();
    let inside = |w: &layout::Rect, a: &layout::Rect| w.x0 <= a.x0 && w.x1 >= a.x1 && w.y0 <= a.y0 && w.y1 >= a.y1;
    let well_of = |name: &str| {
        let at = placed(name).expect;
        *wells.iter().find(|w| inside(w, &at)).unwrap_or_else(|| panic!("{name} in no well"))
    };
    for name in ["MLS", "MVF"] {
        let well = well_of(name);
        let shared = plan.placements.iter().filter(|q| q.name != name && inside(&well, &q.expect));
        let others: Vec<&str> = shared.map(|q| q.name.as_str()).collect();
        assert!(others.is_empty(), "{name} shares its well with {others:?}");
    }

    // MVS: one finger of its own width on the PCell's 300 nm Activ pads, in the VBP array's well
    let (mvs, size) = (placed("MVS"), device("MVS"));
    let um = |key: &str| (key.to_string(), format!("{}u", size.param(key).unwrap()));
    let want: Vec<(String, String)> = vec![um("w"), um("l"), ("ng".into(), "1".into())];
    assert_eq!(mvs.params, want);
    assert!(size.param("w").unwrap() < 0.3, "MVS is no narrow finger in this netlist");
    assert_eq!(mvs.expect.height(), 300);
    assert_eq!(well_of("MVS"), well_of("MPB_1"));

    // the VBR mirror: every finger drawn; a device of an even count, and the fewest
    // fingers of an odd array, on the array's centre within 1 nm
    let offsets = array_offsets(&plan, cell, "VBR");
    let mut names: Vec<&str> = offsets.iter().map(|o| o.0.as_str()).collect();
    names.sort();
    assert_eq!(names, ["MNRB", "MVK"], "{offsets:?}");
    let total: usize = offsets.iter().map(|o| o.1).sum();
    let fewest = offsets.iter().map(|o| o.1).min().unwrap();
    for (name, n, dx, dy) in &offsets {
        assert_eq!(*n as f64, device(name).param("ng").unwrap(), "{name} fingers");
        if n % 2 == 0 || (total % 2 == 1 && *n == fewest) {
            assert!(dx.abs() < 1.0 && dy.abs() < 1.0, "{name} {dx} nm, {dy} nm off the VBR array's centre");
        }
    }

    // CRI: every finger in rows of near-equal count, within the other devices' span
    let rows = fingers(&plan, "CRI");
    let counts: Vec<u32> = rows.iter().map(|p| p.params[2].1.parse().unwrap()).collect();
    assert_eq!(counts.iter().sum::<u32>() as f64, device("CRI").param("ng").unwrap(), "{counts:?}");
    assert!(counts.iter().max().unwrap() - counts.iter().min().unwrap() <= 1, "{counts:?}");
    let others = plan.placements.iter().filter(|p| !p.name.starts_with("CRI_"));
    let span = others.fold((i32::MAX, i32::MIN), |(a, b), p| (a.min(p.expect.x0), b.max(p.expect.x1)));
    for row in &rows {
        assert!(row.expect.x0 >= span.0 && row.expect.x1 <= span.1, "{} {:?} beyond {span:?}", row.name, row.expect);
    }
}

// MVS of another width: one finger under 300 nm is drawn on the PCell's pads, a
// finger from 300 nm to under 500 nm or narrow fingers in twos fail
#[test]
fn a_narrow_finger_is_drawn_up_to_its_limits() {
    let sizes = sized_default();
    let cell = sizes.cell("biasgen").unwrap();
    let with_mvs = |w: f64, ng: f64| {
        let mut c = cell.clone();
        let mvs = c.devices.iter_mut().find(|d| d.name == "MVS").unwrap();
        mvs.params = vec![("w".into(), w), ("l".into(), 0.5), ("ng".into(), ng), ("m".into(), 1.0)];
        layout::plan_cell(&c, &sizes)
    };
    let height = |plan: layout::LayoutPlan| plan.placements.iter().find(|p| p.name == "MVS").unwrap().expect.height();
    assert_eq!(height(with_mvs(0.29, 1.0).unwrap()), 300);
    assert_eq!(height(with_mvs(0.5, 1.0).unwrap()), 500);
    for (w, ng, why) in [(0.3, 1.0, "below the 500 nm"), (0.49, 1.0, "below the 500 nm"), (0.3, 2.0, "needs ng = 1")] {
        let err = with_mvs(w, ng).unwrap_err();
        assert!(err.contains("MVS") && err.contains(why), "{w} um in {ng}: {err}");
    }
    let err = with_mvs(0.155, 1.0).unwrap_err();
    assert!(err.contains("off the 10 nm / 5 nm grid"), "{err}");
}

//---- common-centroid cells ---------------------------------------------------

// each device's mean cell index, against the array's middle index
fn index_offsets(cells: &[usize], devices: usize) -> Vec<f64> {
    let mid = (cells.len() as f64 - 1.0) / 2.0;
    (0..devices)
        .map(|i| {
            let at: Vec<f64> = cells.iter().enumerate().filter(|c| *c.1 == i).map(|c| c.0 as f64).collect();
            at.iter().sum::<f64>() / at.len() as f64 - mid
        })
        .collect()
}

#[test]
fn an_odd_single_takes_the_centre_in_either_order() {
    for (counts, single) in [(vec![10, 10, 1], 2), (vec![1, 10, 10], 0)] {
        let cells = biasgen_layout::centroid_cells(&counts);
        assert_eq!(cells.len(), 21);
        assert_eq!(cells[10], single, "{cells:?}");
        for (i, off) in index_offsets(&cells, 3).iter().enumerate() {
            assert!(off.abs() < 1e-9, "device {i} {off} cells off: {cells:?}");
        }
    }
}

#[test]
fn the_fewest_fingers_take_the_centre_and_the_other_odd_devices_pair_beside_it() {
    for counts in [vec![5, 3, 1], vec![1, 3, 5]] {
        let cells = biasgen_layout::centroid_cells(&counts);
        let one = counts.iter().position(|&c| c == 1).unwrap();
        assert_eq!(cells[4], one, "{cells:?}");
        let offs = index_offsets(&cells, 3);
        for (i, &c) in counts.iter().enumerate() {
            let want = if c == 1 { 0.0 } else { 1.0 / c as f64 };
            assert!((offs[i].abs() - want).abs() < 1e-9, "{counts:?}: device {i} {} cells off: {cells:?}", offs[i]);
        }
    }

    // a tie goes to the first device
    let cells = biasgen_layout::centroid_cells(&[1, 5, 1]);
    assert_eq!(cells[3], 0, "{cells:?}");
}

// plans whose boundaries differ in area
fn plan_of(name: &str, w: i32, h: i32) -> Result<layout::LayoutPlan, String> {
    let boundary = layout::Rect::new(0, 0, w, h);
    let (placements, boxes, labels, ports) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
    Ok(layout::LayoutPlan { cell: name.into(), placements, boxes, labels, boundary, ports, parts: Vec::new() })
}

#[test]
fn the_floorplan_of_least_area_is_kept_in_either_order() {
    let pick = |plans: Vec<Result<layout::LayoutPlan, String>>| biasgen_layout::least_area(plans).map(|p| p.cell);
    assert_eq!(pick(vec![plan_of("small", 10, 10), plan_of("large", 10, 11)]).unwrap(), "small");
    assert_eq!(pick(vec![plan_of("large", 11, 10), plan_of("small", 10, 10)]).unwrap(), "small");
    assert_eq!(pick(vec![plan_of("first", 10, 20), plan_of("second", 20, 10)]).unwrap(), "first");
    assert_eq!(pick(vec![Err("no room".into()), plan_of("made", 10, 10)]).unwrap(), "made");
    assert_eq!(pick(vec![Err("no room".into()), Err("no track".into())]).unwrap_err(), "no room");
    assert!(pick(Vec::new()).is_err());
}

#[test]
fn even_counts_stay_point_symmetric() {
    let cells = biasgen_layout::centroid_cells(&[4, 2]);
    for k in 0..cells.len() {
        assert_eq!(cells[k], cells[cells.len() - 1 - k], "{cells:?}");
    }
    assert!(biasgen_layout::centroid_cells(&[]).is_empty());
}

//---- biasgen input -----------------------------------------------------------

#[test]
fn a_biasgen_without_its_vbp_mirror_or_with_garbled_fingers_fails() {
    let sizes = sized_default();
    let cell = sizes.cell("biasgen").unwrap();

    // missing mirror
    let mut missing = cell.clone();
    missing.devices.retain(|d| d.nets[1] != "VBP");
    let err = layout::plan_cell(&missing, &sizes).unwrap_err();
    assert!(err.contains("needs the VBN and VBP mirrors"), "{err}");

    // another finger width in the ladder, a fractional finger count
    for (w, ng, why) in [(12.0, 10.0, "another finger"), (10.0, 2.5, "not a whole number")] {
        let mut garbled = cell.clone();
        let mnb = garbled.devices.iter_mut().find(|d| d.name == "MNB").unwrap();
        mnb.params = vec![("w".into(), w), ("l".into(), 10.0), ("ng".into(), ng), ("m".into(), 1.0)];
        let err = layout::plan_cell(&garbled, &sizes).unwrap_err();
        assert!(err.contains(why), "{err}");
    }
}

#[test]
fn the_pixel_is_placed_with_every_port_pinned_and_every_device_ringed() {
    let (plan, lib, dir) = placed_cell("lay_pixel", "pixel");
    layout::check_placed(&plan, &lib).unwrap();

    // one pin label on metal per port, and G's on the pad
    let pin_layers = [tech::METAL1_PIN, tech::METAL2_PIN, tech::METAL3_PIN];
    let mut pinned: Vec<&str> =
        plan.labels.iter().filter(|l| pin_layers.contains(&l.layer)).map(|l| l.text.as_str()).collect();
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

    // rings shared by well: M1's group and the servo's load in one p+ ring, MB's
    // stack and the servo's tail in one n+ ring
    let ring_of = |name: &str| {
        let a = plan.placements.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no {name}")).expect;
        let below = sides.iter().filter(|s| s.y1 <= a.y0 && s.x0 <= a.x0 && s.x1 >= a.x1).max_by_key(|s| s.y1);
        let left = sides.iter().filter(|s| s.x1 <= a.x0 && s.y0 <= a.y0 && s.y1 >= a.y1).max_by_key(|s| s.x1);
        (below.copied(), left.copied())
    };
    assert_eq!(ring_of("XI.M1").0, ring_of("XV.MN1_1").0, "M1 and the servo's load sit on different ring sides");
    assert_eq!(ring_of("XI.M1").1, ring_of("XV.MN2_4").1, "M1 and the servo's load sit in different rings");
    assert_eq!(ring_of("XI.MB").1, ring_of("XV.MT_1").1, "MB and the servo's tail sit in different rings");

    // Cint and Chold as units of one array, M1 with dummies
    let s = Sizes::from_toml(&std::fs::read_to_string(dir.join("sizes.toml")).unwrap(), "sizes").unwrap();
    let m = |cell: &str, dev: &str| {
        s.cell(cell).unwrap().devices.iter().find(|d| d.name == dev).unwrap().param("m").unwrap() as usize
    };
    let units = plan.placements.iter().filter(|p| p.pcell == "cmim").count();
    assert_eq!(units, m("integrator", "Cint") + m("sampler", "Chold"));
    for name in ["XI.M1_dummy_left", "XI.M1_dummy_right"] {
        assert!(plan.placements.iter().any(|p| p.name == name), "no {name}");
    }

    // MB's fingers in one device stacked between two dummies of its unit finger, no
    // bias circuit of its own left in the pixel
    let mb_size = s.cell("integrator").unwrap().devices.iter().find(|d| d.name == "MB").unwrap();
    let (w, l, ng) = (mb_size.param("w").unwrap(), mb_size.param("l").unwrap(), mb_size.param("ng").unwrap());
    let mb = plan.placements.iter().find(|p| p.name == "XI.MB").expect("XI.MB placed");
    assert_eq!(mb.params[2], ("ng".to_string(), format!("{ng}")));
    let (left, right) = stack_neighbours(&plan, mb);
    let names = (left.map(|p| p.name.as_str()), right.map(|p| p.name.as_str()));
    assert_eq!(names, (Some("XI.MB_dummy_left"), Some("XI.MB_dummy_right")));
    let unit: Vec<(String, String)> =
        vec![("w".into(), format!("{}u", w / ng)), ("l".into(), format!("{l}u")), ("ng".into(), "1".into())];
    for dummy in [left.unwrap(), right.unwrap()] {
        assert_eq!(dummy.params, unit, "{}", dummy.name);
        assert_eq!(dummy.pcell, "pmos");
    }
    for gone in ["MR", "CF", "FA1"] {
        assert!(!plan.placements.iter().any(|p| p.name == gone), "{gone} still placed");
    }

    // the servo's input pair and load: every finger drawn, the two devices of a
    // pair on one centroid, a dummy at each end of each row (invariant 5)
    let fingers = |dev: &str| fingers(&plan, dev);

    for (a, b) in [("XV.MP1", "XV.MP2"), ("XV.MN1", "XV.MN2")] {
        let ng = |d: &str| {
            s.cell("servo")
                .unwrap()
                .devices
                .iter()
                .find(|x| format!("XV.{}", x.name) == d)
                .unwrap()
                .param("ng")
                .unwrap() as usize
        };
        let (fa, fb) = (fingers(a), fingers(b));
        assert_eq!((fa.len(), fb.len()), (ng(a), ng(b)), "{a} and {b} fingers");
        let ((xa, ya), (xb, yb)) = (centroid(&fa), centroid(&fb));
        assert!((xa - xb).abs() < 1.0 && (ya - yb).abs() < 1.0, "{a} at ({xa}, {ya}), {b} at ({xb}, {yb})");
        let mut ys: Vec<i32> = fa.iter().chain(&fb).map(|p| p.y).collect();
        ys.sort();
        ys.dedup();
        for y in ys {
            let of_pair = |p: &&layout::Placement| p.name.starts_with(a) || p.name.starts_with(b);
            let row: Vec<&layout::Placement> = plan.placements.iter().filter(|p| p.y == y).filter(of_pair).collect();
            let (first, last) = (row.iter().min_by_key(|p| p.x).unwrap(), row.iter().max_by_key(|p| p.x).unwrap());
            assert!(
                first.name.starts_with(&format!("{a}_dummy_left"))
                    && last.name.starts_with(&format!("{a}_dummy_right")),
                "{a} row at y {y} ends in {} and {}",
                first.name,
                last.name
            );
        }
    }
}

#[test]
fn a_pixel_without_mb_or_with_a_garbled_mb_fails() {
    let sizes = sized_default();
    let pixel = sizes.cell("pixel").unwrap().clone();
    let with_mb = |params: Option<Vec<(String, f64)>>| {
        let mut s = sizes.clone();
        let integrator = s.cells.iter_mut().find(|c| c.name == "integrator").unwrap();
        match params {
            Some(p) => integrator.devices.iter_mut().find(|d| d.name == "MB").unwrap().params = p,
            None => integrator.devices.retain(|d| d.name != "MB"),
        }
        layout::plan_cell(&pixel, &s).unwrap_err()
    };
    let err = with_mb(None);
    assert!(err.contains("no device XI.MB"), "{err}");
    let err = with_mb(Some(vec![("w".into(), 1.0), ("l".into(), 10.0), ("ng".into(), 1.5), ("m".into(), 1.0)]));
    assert!(err.contains("XI.MB") && err.contains("not a whole number"), "{err}");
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

// The part table against a hand calculation: the parts add up to the boundary,
// and M1's footprint is (W/ng + 0.6) (ng (L + 0.6) + 0.6) um^2.
#[test]
fn the_pixel_part_table_adds_up_and_m1_footprint_is_as_by_hand() {
    let sizes = sized_default();
    let plan = layout::plan_cell(sizes.cell("pixel").unwrap(), &sizes).unwrap();
    let b = plan.boundary;
    let area = f64::from(b.width()) * f64::from(b.height()) * 1e-6;
    let drawn: f64 = plan.parts.iter().map(|p| p.2).sum();
    assert!((drawn - area).abs() < 1e-6 * area, "parts {drawn} um^2 against the boundary's {area} um^2");
    assert!(plan.parts.iter().all(|p| p.2 > 0.0), "{:?}", plan.parts);

    let m1 = sizes.cell("integrator").unwrap().devices.iter().find(|d| d.name == "M1").unwrap().clone();
    let (w, l, ng) = (m1.param("w").unwrap(), m1.param("l").unwrap(), m1.param("ng").unwrap());
    let hand = (w / ng + 0.6) * (ng * (l + 0.6) + 0.6);
    let row = plan.parts.iter().find(|p| p.0 == "M1 with dummies").expect("M1's part");
    assert!((row.1 - hand).abs() < 1e-9, "M1's footprint {} against {hand} by hand", row.1);
    assert!(row.2 > row.1, "M1 drawn in {} um^2, under its footprint {}", row.2, row.1);
}
