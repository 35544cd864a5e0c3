//------------------------------------------------------------------------------
// gmid.rs  gm/ID table look-ups against ngspice
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::char::gmid::{self, Lookup, Table};
use ibapixelsizer::sim;

//---- helpers -----------------------------------------------------------------

fn table(device: &str, corner: &str) -> Table {
    gmid::load_table(&root().join("data/gmid"), device, corner).unwrap()
}

fn kit() -> std::path::PathBuf {
    pdk_root().join("ihp-sg13g2")
}

// one ngspice operating point: (ids, gm, gds, cgg with overlaps, fug)
fn op_point(name: &str, device: &str, l_um: f64, vgs: f64, vds: f64) -> (f64, f64, f64, f64, f64) {
    let pm = device == "sg13_lv_pmos";
    let sg = if pm { "-" } else { "" };
    let i = format!("@n.xm1.n{device}");
    let deck = format!(
        "* one operating point\n.lib cornerMOSlv.lib mos_tt\n.temp 27\nXM1 d g 0 0 {device} w=5u l={l_um}u ng=1 m=1\nvd d 0 {sg}{vds}\nvg g 0 {sg}{vgs}\n.control\nset num_threads=1\nop\nprint {i}[ids] {i}[gm] {i}[gds] {i}[cgg] {i}[cgsol] {i}[cgdol] {i}[fug] > op.txt\n.endc\n.end\n"
    );
    let dir = scratch(name);
    let run = sim::Run { dir: dir.clone(), deck_name: "op.sp".into(), deck, outputs: vec!["op.txt".into()] };
    sim::run_ngspice(&run, &kit(), &pdk_root()).unwrap();
    let text = std::fs::read_to_string(dir.join("op.txt")).unwrap();
    let get = |q: &str| -> f64 {
        let line = text.lines().find(|l| l.contains(&format!("[{q}]"))).unwrap_or_else(|| panic!("no {q} in {text}"));
        line.split('=').nth(1).unwrap().trim().parse::<f64>().unwrap().abs()
    };
    (get("ids"), get("gm"), get("gds"), get("cgg") + get("cgsol") + get("cgdol"), get("fug"))
}

//---- one-point comparisons ---------------------------------------------------

#[test]
fn gm_against_a_finite_difference_of_id() {
    // strong inversion, VGS 0.5 V
    let t = table("sg13_lv_nmos", "tt_27");
    let c = &t.curves[&(1000, 600, 0)];
    let at = |v: f64| c.rows.iter().find(|r| (r.vgs_v - v).abs() < 1e-9).unwrap();
    let r = at(0.5);
    let gm = r.gm_id_per_v * r.id_per_w_a_per_m;
    let fd = (at(0.505).id_per_w_a_per_m - at(0.495).id_per_w_a_per_m) / 0.01;
    assert!((gm / fd - 1.0).abs() < 0.02, "gm {gm} A/V/m, finite difference {fd}");

    // weak inversion, VGS 0.2 V
    let r = at(0.2);
    let gm = r.gm_id_per_v * r.id_per_w_a_per_m;
    let fd = (at(0.205).id_per_w_a_per_m - at(0.195).id_per_w_a_per_m) / 0.01;
    assert!((gm / fd - 1.0).abs() < 0.02, "weak inversion: gm {gm}, finite difference {fd}");
}

#[test]
fn ft_against_a_hand_calculation_and_the_models_own_figure() {
    // hand calculation
    let t = table("sg13_lv_pmos", "tt_27");
    let r = t.curves[&(500, 600, 0)].rows.iter().find(|r| (r.vgs_v - 0.7).abs() < 1e-9).copied().unwrap();
    let hand = r.gm_id_per_v * r.id_per_w_a_per_m / (2.0 * std::f64::consts::PI * r.cgg_per_w_f_per_m);
    assert!((r.ft_hz / hand - 1.0).abs() < 1e-3, "table {} hand {hand}", r.ft_hz);

    // the model's own fug
    let (ids, gm, _, cgg, fug) = op_point("gmid_ft", "sg13_lv_pmos", 0.5, 0.7, 0.6);
    assert!((r.ft_hz / fug - 1.0).abs() < 0.01, "table {} model fug {fug}", r.ft_hz);
    assert!((r.id_per_w_a_per_m * 5e-6 / ids - 1.0).abs() < 1e-4);
    assert!((gm / (2.0 * std::f64::consts::PI * cgg) / fug - 1.0).abs() < 0.01);
}

#[test]
fn lookup_between_grid_points_against_a_direct_operating_point() {
    // gm/ID 17.3 /V falls between VGS points, and L = 0.7 um between the L rows.
    let t = table("sg13_lv_nmos", "tt_27");
    for (name, l) in [("gmid_lk_a", 1.0), ("gmid_lk_b", 0.7)] {
        let lk = t.lookup(l, 0.6, 0.0, 17.3).unwrap();
        let (ids, gm, gds, _, _) = op_point(name, "sg13_lv_nmos", l, lk.vgs_v, 0.6);
        assert!((gm / ids / 17.3 - 1.0).abs() < 0.03, "L {l}: VGS {} gives gm/ID {}", lk.vgs_v, gm / ids);
        assert!((ids / 5e-6 / lk.id_per_w_a_per_m - 1.0).abs() < 0.05, "L {l}: ID/W {} vs {}", ids / 5e-6, lk.id_per_w_a_per_m);
        assert!((gm / gds / lk.gm_gds - 1.0).abs() < 0.10, "L {l}: gm/gds {} vs {}", gm / gds, lk.gm_gds);
    }
}

//---- interpolation in both orders --------------------------------------------

// the L = 2 and 4 um curves of the tt_27 NMOS table, rows of `first_um` first
fn table_of_two_lengths(first_um: f64, second_um: f64) -> Table {
    let text = std::fs::read_to_string(gmid::table_path(&root().join("data/gmid"), "sg13_lv_nmos", "tt_27")).unwrap();
    let is_row = |line: &str| !line.starts_with('#') && !line.starts_with("l_um") && !line.trim().is_empty();
    let length = |line: &str| line.split(',').next().unwrap().parse::<f64>().unwrap();
    let mut kept: Vec<&str> = text.lines().filter(|line| !is_row(line)).collect();
    for l_um in [first_um, second_um] {
        kept.extend(text.lines().filter(|line| is_row(line) && length(line) == l_um));
    }
    let label = "sg13_lv_nmos_tt_27.csv, L = 2 and 4 um";
    gmid::parse_table(&(kept.join("\n") + "\n"), label, "sg13_lv_nmos", "tt_27").unwrap()
}

fn strictly_between(x: f64, a: f64, b: f64) -> bool {
    (a < x && x < b) || (b < x && x < a)
}

#[test]
fn interpolation_gives_the_same_result_for_either_input_order() {
    let short_first = table_of_two_lengths(2.0, 4.0);
    let long_first = table_of_two_lengths(4.0, 2.0);
    assert_eq!(short_first.ls, [2.0, 4.0]);
    assert_eq!(long_first.ls, [2.0, 4.0]);
    let (vds, vsb) = (0.3, 0.0);

    // L = 3 um, between the rows
    let a = short_first.lookup(3.0, vds, vsb, 20.0).unwrap();
    let b = long_first.lookup(3.0, vds, vsb, 20.0).unwrap();
    assert_eq!(a, b, "L = 2 um rows first, then L = 4 um rows first");

    // gm/ID 18 and 24 /V, either order
    for t in [&short_first, &long_first] {
        let at = |gm_id: f64| t.lookup(3.0, vds, vsb, gm_id).unwrap();
        let rising: Vec<Lookup> = [18.0, 24.0].into_iter().map(at).collect();
        let falling: Vec<Lookup> = [24.0, 18.0].into_iter().map(at).collect();
        assert_eq!(rising[0], falling[1], "gm/ID 18 /V");
        assert_eq!(rising[1], falling[0], "gm/ID 24 /V");
        assert_eq!(rising[0], short_first.lookup(3.0, vds, vsb, 18.0).unwrap());
        assert_eq!(rising[1], short_first.lookup(3.0, vds, vsb, 24.0).unwrap());
    }

    // L = 3 um between its neighbours
    for t in [&short_first, &long_first] {
        let short = t.lookup(2.0, vds, vsb, 20.0).unwrap();
        let long = t.lookup(4.0, vds, vsb, 20.0).unwrap();
        let middle = t.lookup(3.0, vds, vsb, 20.0).unwrap();
        assert!(
            strictly_between(middle.id_per_w_a_per_m, short.id_per_w_a_per_m, long.id_per_w_a_per_m),
            "ID/W at L = 3 um {} A/m, at 2 um {}, at 4 um {}",
            middle.id_per_w_a_per_m,
            short.id_per_w_a_per_m,
            long.id_per_w_a_per_m
        );
        assert!(
            strictly_between(middle.vgs_v, short.vgs_v, long.vgs_v),
            "VGS at L = 3 um {} V, at 2 um {}, at 4 um {}",
            middle.vgs_v,
            short.vgs_v,
            long.vgs_v
        );

        // A swapped weight still lands between the rows, so the weight is checked by hand.
        let weight = 1.5f64.ln() / 2f64.ln();
        let id_per_w = ((1.0 - weight) * short.id_per_w_a_per_m.ln() + weight * long.id_per_w_a_per_m.ln()).exp();
        let vgs = (1.0 - weight) * short.vgs_v + weight * long.vgs_v;
        assert!((middle.id_per_w_a_per_m / id_per_w - 1.0).abs() < 1e-12, "ID/W {} A/m, by hand {id_per_w}", middle.id_per_w_a_per_m);
        assert!((middle.vgs_v - vgs).abs() < 1e-12, "VGS {} V, by hand {vgs}", middle.vgs_v);
    }

    // weaker inversion, less current per width
    for t in [&short_first, &long_first] {
        let strong = t.lookup(4.0, vds, vsb, 18.0).unwrap();
        let weak = t.lookup(4.0, vds, vsb, 24.0).unwrap();
        assert!(
            weak.id_per_w_a_per_m < strong.id_per_w_a_per_m,
            "L = 4 um: ID/W {} A/m at 24 /V, {} A/m at 18 /V",
            weak.id_per_w_a_per_m,
            strong.id_per_w_a_per_m
        );
    }
}

//---- edges and garbled input -------------------------------------------------

#[test]
fn a_request_just_past_an_edge_fails() {
    let t = table("sg13_lv_nmos", "tt_27");
    let c = &t.curves[&(1000, 600, 0)];
    let gmax = c.rows.iter().map(|r| r.gm_id_per_v).fold(0.0, f64::max);
    let gmin = c.rows.last().unwrap().gm_id_per_v;
    assert!(t.lookup(1.0, 0.6, 0.0, gmax).is_ok());
    assert!(t.lookup(1.0, 0.6, 0.0, gmax + 0.01).unwrap_err().contains("above the table's largest"));
    assert!(t.lookup(1.0, 0.6, 0.0, gmin).is_ok());
    assert!(t.lookup(1.0, 0.6, 0.0, gmin - 0.01).unwrap_err().contains("below the table's smallest"));
    assert!(t.lookup(10.0, 0.6, 0.0, 15.0).is_ok());
    assert!(t.lookup(10.01, 0.6, 0.0, 15.0).unwrap_err().contains("L (um)"));
    assert!(t.lookup(0.129, 0.6, 0.0, 15.0).unwrap_err().contains("L (um)"));
    assert!(t.lookup(1.0, 1.21, 0.0, 15.0).unwrap_err().contains("VDS"));
    assert!(t.lookup(1.0, 0.6, 0.31, 15.0).unwrap_err().contains("VSB"));
    assert!(t.lookup(1.0, 0.6, 0.0, f64::NAN).is_err());
}

#[test]
fn garbled_truncated_or_short_of_a_column_fails_naming_the_file() {
    let text = std::fs::read_to_string(gmid::table_path(&root().join("data/gmid"), "sg13_lv_nmos", "tt_27")).unwrap();
    let label = "data/gmid/sg13_lv_nmos_tt_27.csv";
    assert!(gmid::parse_table(&text, label, "sg13_lv_nmos", "tt_27").is_ok());
    let garbled = text.replacen("0.13,0.1,0.0,0.005,", "0.13,0.1,0.0,0.0x5,", 1);
    assert_ne!(garbled, text);
    let lines: Vec<&str> = text.lines().collect();
    let truncated = lines[..lines.len() - 100].join("\n");
    let short = text.replacen("gm_gds,", "gm_gds_x,", 1);
    let nan = text.replacen("0.13,0.1,0.0,0.005,", "0.13,0.1,0.0,nan,", 1);
    for (what, t) in [("garbled", garbled), ("truncated", truncated), ("missing column", short), ("nan", nan), ("empty", String::new())] {
        let e = gmid::parse_table(&t, label, "sg13_lv_nmos", "tt_27").unwrap_err();
        assert!(e.contains(label), "{what}: {e}");
    }
    assert!(gmid::load_table(&root().join("data/gmid"), "sg13_lv_nmos", "tt_85").unwrap_err().contains("tt_85"));
}

#[test]
fn an_ngspice_error_is_an_error_never_an_empty_table() {
    // made-up model nokit_nmos
    let c = gmid::corner("tt_27").unwrap();
    let e = gmid::sweep("nokit_nmos", &c, &[1.0], &kit(), &pdk_root(), &scratch("gmid_nokit"), 1).unwrap_err();
    assert!(e.contains("gmid_nokit") && e.contains("ngspice"), "{e}");

    // unknown device and corner
    assert!(gmid::characterise("nokit_nmos", &c, &kit(), &pdk_root(), &scratch("gmid_nokit2"), 1).is_err());
    assert!(gmid::corner("tt_85").is_err());
}

//---- corner picks ------------------------------------------------------------

#[test]
fn worst_corner_picks_in_both_orders() {
    let a = table("sg13_lv_nmos", "ss_45");
    let b = table("sg13_lv_nmos", "ff_27");
    let (l, vds, vsb, vgs) = (1.0, 0.6, 0.0, 0.4);
    let ga = a.at_vgs(l, vds, vsb, vgs).unwrap().gm_id_per_v;
    let gb = b.at_vgs(l, vds, vsb, vgs).unwrap().gm_id_per_v;
    assert!(ga != gb);
    let want = if ga < gb { ("ss_45", ga) } else { ("ff_27", gb) };
    let ab = gmid::least_gm_id_at_vgs(&[a.clone(), b.clone()], l, vds, vsb, vgs).unwrap();
    let ba = gmid::least_gm_id_at_vgs(&[b.clone(), a.clone()], l, vds, vsb, vgs).unwrap();
    assert_eq!((ab.0.as_str(), ab.1), want);
    assert_eq!(ab, ba);

    // greatest threshold
    let va = a.at_vgs(l, vds, vsb, 0.6).unwrap().vt_v;
    let vb = b.at_vgs(l, vds, vsb, 0.6).unwrap().vt_v;
    assert!(va != vb);
    let want = if va > vb { "ss_45" } else { "ff_27" };
    let ab = gmid::greatest_vt(&[a.clone(), b.clone()], l, vds, vsb).unwrap();
    let ba = gmid::greatest_vt(&[b, a], l, vds, vsb).unwrap();
    assert_eq!(ab.0, want);
    assert_eq!(ab, ba);
    assert_eq!(want, "ss_45");
    assert!(gmid::greatest_vt(&[], l, vds, vsb).is_err());
}

//---- regeneration and the lookup command -------------------------------------

#[test]
fn one_table_regenerates_byte_identical() {
    let out = scratch("gmid_regen");
    let runs = scratch("gmid_regen_runs");
    ok(&run(&["characterise", "--device", "sg13_lv_nmos", "--corner", "tt_27", "-j", "2", "--out", p(&out), "--runs", p(&runs)]));
    for name in ["sg13_lv_nmos_tt_27.csv", "sg13_lv_nmos_tt_27_w1.csv", "sg13_lv_nmos_tt_27_w015.csv", "sg13_lv_nmos_tt_27_noise.csv"] {
        let fresh = std::fs::read(out.join(name)).unwrap();
        let committed = std::fs::read(root().join("data/gmid").join(name)).unwrap();
        assert!(fresh == committed, "data/gmid/{name} differs from a fresh characterisation");
    }
}

#[test]
fn lookup_prints_one_line_for_designers_and_scripts() {
    let out = run(&["lookup", "sg13_lv_nmos", "tt_27", "--l", "4", "--gm-id", "28", "--vds", "0.3"]);
    ok(&out);
    let text = String::from_utf8_lossy(&out.stdout);
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines.len(), 1, "{text}");
    let keys: Vec<&str> = lines[0].split_whitespace().map(|kv| kv.split('=').next().unwrap()).collect();
    assert_eq!(keys, ["id_per_w_ua_per_um", "vgs_v", "gm_gds", "ft_hz"]);

    // The printed uA/um equals the table's A/m, because 1 A/m is 1 uA/um.
    let t = table("sg13_lv_nmos", "tt_27");
    let lk = t.lookup(4.0, 0.3, 0.0, 28.0).unwrap();
    let printed: f64 = lines[0].split_whitespace().next().unwrap().split('=').nth(1).unwrap().parse().unwrap();
    assert!((printed / lk.id_per_w_a_per_m - 1.0).abs() < 1e-5);

    // L past the grid
    let out = run(&["lookup", "sg13_lv_nmos", "tt_27", "--l", "11", "--gm-id", "28"]);
    assert!(!out.status.success());
}

#[test]
fn plots_regenerate_equal_to_the_committed_ones() {
    let out = scratch("gmid_plots");
    ok(&run(&["plot-tables", "--out", p(&out)]));
    let mut n = 0;
    for e in std::fs::read_dir(root().join("doc/plots")).unwrap() {
        let e = e.unwrap();
        let name = e.file_name();
        let fresh = std::fs::read(out.join(&name)).unwrap_or_else(|_| panic!("{name:?} is not made by plot-tables"));
        assert!(fresh == std::fs::read(e.path()).unwrap(), "{name:?} differs");
        n += 1;
    }
    assert_eq!(n, 6);
}

//---- width dependence --------------------------------------------------------

// ID/W of one device of width w_um at tt_27
fn id_per_w_at(name: &str, device: &str, w_um: f64, l_um: f64, vgs: f64, vds: f64) -> f64 {
    let sg = if device == "sg13_lv_pmos" { "-" } else { "" };
    let i = format!("@n.xm1.n{device}");
    let deck = format!(
        "* one operating point\n.lib cornerMOSlv.lib mos_tt\n.temp 27\nXM1 d g 0 0 {device} w={w_um}u l={l_um}u ng=1 m=1\nvd d 0 {sg}{vds}\nvg g 0 {sg}{vgs}\n.control\nset num_threads=1\nop\nprint {i}[ids] > op.txt\n.endc\n.end\n"
    );
    let dir = scratch(name);
    let run = sim::Run { dir: dir.clone(), deck_name: "op.sp".into(), deck, outputs: vec!["op.txt".into()] };
    sim::run_ngspice(&run, &kit(), &pdk_root()).unwrap();
    let text = std::fs::read_to_string(dir.join("op.txt")).unwrap();
    let v: f64 = text.lines().find(|l| l.contains("[ids]")).unwrap().split('=').nth(1).unwrap().trim().parse().unwrap();
    v.abs() / (w_um * 1e-6)
}

#[test]
fn current_per_width_moves_with_the_finger_width() {
    // The reason for the narrow table and for M1's unit fingers: at one bias the
    // kit's NMOS in weak inversion carries a current per width that grows with W.
    let (l, vgs, vds) = (4.0, 0.1654, 0.3);
    let j1 = id_per_w_at("width_n1", "sg13_lv_nmos", 1.0, l, vgs, vds);
    let j5 = id_per_w_at("width_n5", "sg13_lv_nmos", 5.0, l, vgs, vds);
    let j15 = id_per_w_at("width_n15", "sg13_lv_nmos", 15.0, l, vgs, vds);
    println!("ID/W at W = 1, 5, 15 um: {j1:.4e} {j5:.4e} {j15:.4e} A/m");
    assert!(j5 / j1 > 1.3 && j15 / j5 > 1.5, "ID/W at 1, 5, 15 um: {j1:.4e} {j5:.4e} {j15:.4e} A/m");

    // each table holds its own width
    let wide = table("sg13_lv_nmos", "tt_27").at_vgs(l, vds, 0.0, vgs).unwrap().id_per_w_a_per_m;
    let narrow = gmid::load_table_on(&root().join("data/gmid"), "sg13_lv_nmos", "tt_27", &gmid::narrow()).unwrap();
    let narrow = narrow.at_vgs(l, vds, 0.0, vgs).unwrap().id_per_w_a_per_m;
    assert!((wide / j5 - 1.0).abs() < 0.01, "5 um table {wide:.4e} against ngspice {j5:.4e}");
    assert!((narrow / j1 - 1.0).abs() < 0.01, "1 um table {narrow:.4e} against ngspice {j1:.4e}");
}

#[test]
fn the_narrow_table_serves_a_device_near_its_width() {
    // PMOS at MB's bias, 1.07 um against the 1 um table
    let (l, vgs, vds) = (10.0, 0.6586, 0.6);
    let narrow = gmid::load_table_on(&root().join("data/gmid"), "sg13_lv_pmos", "tt_27", &gmid::narrow()).unwrap();
    let from_table = narrow.at_vgs(l, vds, 0.0, vgs).unwrap().id_per_w_a_per_m;
    let direct = id_per_w_at("width_p107", "sg13_lv_pmos", 1.07, l, vgs, vds);
    let wide = table("sg13_lv_pmos", "tt_27").at_vgs(l, vds, 0.0, vgs).unwrap().id_per_w_a_per_m;
    println!("PMOS ID/W: 1 um table {from_table:.4e}, 5 um table {wide:.4e}, ngspice at 1.07 um {direct:.4e} A/m");
    assert!((from_table / direct - 1.0).abs() < 0.02, "table {from_table:.4e}, ngspice {direct:.4e} A/m");
    assert!(narrow.w_um == 1.0 && table("sg13_lv_pmos", "tt_27").w_um == 5.0);
}

#[test]
fn an_inverse_lookup_by_current_density_returns_to_its_vgs() {
    let t = table("sg13_lv_nmos", "tt_27");
    let lk = t.lookup(4.0, 0.3, 0.0, 25.0).unwrap();
    let row = t.at_id_per_w(4.0, 0.3, 0.0, lk.id_per_w_a_per_m).unwrap();
    assert!((row.vgs_v - lk.vgs_v).abs() < 1e-3, "{} against {}", row.vgs_v, lk.vgs_v);
    assert!((row.gm_id_per_v - 25.0).abs() < 0.1, "{}", row.gm_id_per_v);

    // a higher density sits at a higher VGS and a lower gm/ID
    let up = t.at_id_per_w(4.0, 0.3, 0.0, 2.0 * lk.id_per_w_a_per_m).unwrap();
    assert!(up.vgs_v > row.vgs_v && up.gm_id_per_v < row.gm_id_per_v);

    // past the curve
    assert!(t.at_id_per_w(4.0, 0.3, 0.0, 1e3).is_err());
    assert!(t.at_id_per_w(4.0, 0.3, 0.0, -1.0).is_err());
}
