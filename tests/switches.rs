//------------------------------------------------------------------------------
// switches.rs  NMOS alone or transmission gate at the rule's limits
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::emit::{benches, layout, phases, spice};
use ibapixelsizer::size::switches::{self, NodeRange};
use ibapixelsizer::size::{self, JUDGED_CORNERS, Mismatch, Sizes, SizingTables, SwitchStyle};
use ibapixelsizer::spec::{self, Spec};
use std::sync::OnceLock;

//---- shared inputs -----------------------------------------------------------

const VDD: f64 = 1.2;

fn tables() -> &'static SizingTables {
    static TABLES: OnceLock<SizingTables> = OnceLock::new();
    TABLES.get_or_init(|| SizingTables::load(&root().join("data/gmid"), "tt_27").unwrap())
}

// The narrow NMOS table carried on to VSB = 0.9 V at every corner, its body
// effect continued at the slope between 0.3 and 0.6 V: ID/W and VT go on in
// the same steps, the other columns stay those of 0.6 V. INT's whole range then
// lies on the tables, so the rule can judge an NMOS alone there.
fn stretched() -> &'static SizingTables {
    static TABLES: OnceLock<SizingTables> = OnceLock::new();
    TABLES.get_or_init(|| {
        let mut t = SizingTables::load(&root().join("data/gmid"), "tt_27").unwrap();
        for ct in &mut t.corners {
            let narrow = &mut ct.nmos[1];
            let top: Vec<_> = narrow.curves.iter().filter(|(k, _)| k.2 == 600).map(|(k, c)| (*k, c.clone())).collect();
            for ((l, vds, _), mut c) in top {
                let mid = &narrow.curves[&(l, vds, 300)];
                for (r, m) in c.rows.iter_mut().zip(&mid.rows) {
                    r.vsb_v = 0.9;
                    r.id_per_w_a_per_m = r.id_per_w_a_per_m * r.id_per_w_a_per_m / m.id_per_w_a_per_m;
                    r.vt_v = 2.0 * r.vt_v - m.vt_v;
                }
                narrow.curves.insert((l, vds, 900), c);
            }
            narrow.vsbs.push(0.9);
        }
        t
    })
}

fn mismatch() -> &'static Mismatch {
    static MISMATCH: OnceLock<Mismatch> = OnceLock::new();
    MISMATCH.get_or_init(|| Mismatch::load(&root().join("data/pelgrom.toml")).unwrap())
}

fn default_sizes() -> &'static Sizes {
    static SIZES: OnceLock<Sizes> = OnceLock::new();
    SIZES.get_or_init(sized_default)
}

fn size_on(tables: &SizingTables, spec: &Spec) -> Result<Sizes, String> {
    size::size_pixel(spec, &mim(), tables, mismatch())
}

fn v(s: &Sizes, key: &str) -> f64 {
    s.trace_entry(key).unwrap_or_else(|| panic!("no trace entry {key}")).value
}

// every judged corner's node from `lo` to `hi`, and the corner `at` up to `top`
fn ranges(lo: f64, hi: f64, at: &str, top: f64) -> Vec<NodeRange> {
    JUDGED_CORNERS
        .iter()
        .map(|c| NodeRange { corner: c.to_string(), lo, hi: if *c == at { top } else { hi } })
        .collect()
}

fn nmos(ct: &size::CornerTables, v: f64, ng: f64) -> Result<f64, String> {
    switches::ron_n(ct, VDD, v, ng)
}

// the NMOS alone's worst Ron of one finger and its corner
fn one_finger(r: &[NodeRange]) -> (String, f64) {
    switches::worst_corner(tables(), r, 1.0, &nmos).unwrap()
}

//---- the rule at its limits --------------------------------------------------

#[test]
fn an_nmos_just_inside_the_bound_at_ss_45_is_alone_and_just_past_the_cap_is_a_gate() {
    // every judged corner from 0.50 to 0.55 V, ss_45 up to the tables' 0.6 V
    let r = ranges(0.50, 0.55, "ss_45", 0.60);
    let (corner, one) = one_finger(&r);
    assert_eq!(corner, "ss_45");
    let rule = |bound: f64, gate: f64| switches::nmos_or_gate(tables(), VDD, bound, &r, gate).unwrap();

    // one finger just inside and just past bound / 1.2
    let inside = rule(1.2 * one * (1.0 + 1e-6), 1.0);
    assert_eq!((inside.style, inside.nmos_fingers, inside.corner.as_str()), (SwitchStyle::NmosOnly, 1.0, "ss_45"));
    let past = rule(1.2 * one * (1.0 - 1e-6), 1.0);
    assert_eq!((past.style, past.nmos_fingers), (SwitchStyle::NmosOnly, 2.0));
    assert!((past.ron_nmos / (one / 2.0) - 1.0).abs() < 1e-12, "{} against {}", past.ron_nmos, one / 2.0);

    // a one-finger gate caps the NMOS alone at two fingers
    let inside = rule(1.2 * one / 2.0 * (1.0 + 1e-6), 1.0);
    assert_eq!((inside.style, inside.nmos_fingers, inside.cap), (SwitchStyle::NmosOnly, 2.0, 2.0));
    let past = rule(1.2 * one / 2.0 * (1.0 - 1e-6), 1.0);
    assert_eq!(past.style, SwitchStyle::Gate);
    assert!(past.reason.contains("at ss_45 with the cap of 2 fingers"), "{}", past.reason);

    // a two-finger gate allows four
    let two = rule(1.2 * one / 2.0 * (1.0 - 1e-6), 2.0);
    assert_eq!((two.style, two.nmos_fingers, two.cap), (SwitchStyle::NmosOnly, 3.0, 4.0));
}

#[test]
fn the_worst_corner_is_picked_in_either_order() {
    let at_45 = one_finger(&ranges(0.50, 0.55, "ss_45", 0.60));
    let at_27 = one_finger(&ranges(0.50, 0.55, "ss_27", 0.60));
    assert_eq!((at_45.0.as_str(), at_27.0.as_str()), ("ss_45", "ss_27"));
    assert!(at_45.1 != at_27.1);

    // a range's ends in either order, the worst at its top
    let ct = tables().at("ss_45").unwrap();
    let up = switches::worst_over(0.5, 0.6, &|x| nmos(ct, x, 1.0)).unwrap();
    let down = switches::worst_over(0.6, 0.5, &|x| nmos(ct, x, 1.0)).unwrap();
    assert_eq!(up, down);
    assert_eq!(up, nmos(ct, 0.6, 1.0).unwrap());
    assert!(nmos(ct, 0.5, 1.0).unwrap() < up);
}

#[test]
fn a_node_just_above_the_tables_vsb_keeps_the_gate() {
    // a bound no Ron reaches: only the node's top decides
    let bound = 1e12;
    let at_top = switches::nmos_or_gate(tables(), VDD, bound, &ranges(0.50, 0.55, "ss_45", 0.60), 1.0).unwrap();
    assert_eq!(at_top.style, SwitchStyle::NmosOnly);
    for corner in ["ss_45", "tt_27"] {
        let r = ranges(0.50, 0.55, corner, 0.60 + 1e-6);
        let past = switches::nmos_or_gate(tables(), VDD, bound, &r, 1.0).unwrap();
        assert_eq!(past.style, SwitchStyle::Gate, "{corner}");
        assert!(past.reason.contains("not judged") && past.reason.contains(corner), "{}", past.reason);
    }

    // on the stretched tables the same node is judged
    let r = ranges(0.50, 0.55, "ss_45", 0.60 + 1e-6);
    assert_eq!(switches::nmos_or_gate(stretched(), VDD, bound, &r, 1.0).unwrap().style, SwitchStyle::NmosOnly);
}

#[test]
fn a_switch_without_a_bound_keeps_the_gate_and_a_bad_bound_fails() {
    let r = ranges(0.50, 0.55, "ss_45", 0.60);
    let none = switches::nmos_or_gate(tables(), VDD, f64::INFINITY, &r, 1.0).unwrap();
    assert_eq!(none.style, SwitchStyle::Gate);
    assert!(none.reason.contains("no Ron bound"), "{}", none.reason);
    for bound in [f64::NAN, 0.0, -1e3] {
        assert!(switches::nmos_or_gate(tables(), VDD, bound, &r, 1.0).is_err(), "bound {bound}");
    }
    for gate in [0.0, 1.5, f64::NAN] {
        assert!(switches::nmos_or_gate(tables(), VDD, 1e5, &r, gate).is_err(), "gate of {gate} fingers");
    }
}

//---- missing and garbled inputs ----------------------------------------------

#[test]
fn a_missing_or_garbled_node_range_or_ron_fails() {
    // a judged corner without a range
    let mut r = ranges(0.50, 0.55, "ss_45", 0.60);
    r.retain(|x| x.corner != "ss_27");
    let e = switches::nmos_or_gate(tables(), VDD, 1e5, &r, 1.0).unwrap_err();
    assert!(e.contains("ss_27"), "{e}");

    // an end that is not a number
    let r = ranges(0.50, f64::NAN, "ss_45", 0.60);
    assert!(switches::nmos_or_gate(tables(), VDD, 1e5, &r, 1.0).is_err());

    // a Ron that is not a number, or not positive
    for bad in [f64::NAN, 0.0, -5.0] {
        let e = switches::worst_over(0.5, 0.6, &|x| Ok(if x > 0.55 { bad } else { 1e3 })).unwrap_err();
        assert!(e.contains("not a positive number"), "{e}");
    }
}

#[test]
fn a_missing_or_garbled_ron_table_fails_naming_the_file() {
    // the narrow NMOS table that SS's Ron is read from at its worst corner
    let file = "sg13_lv_nmos_ss_27_w1.csv";
    let dir = tables_without("switch_table_missing", file);
    let e = SizingTables::load(&dir, "tt_27").err().expect("the tables loaded without the Ron table");
    assert!(e.contains(file), "{e}");

    // ID/W garbled on a row of the switch's look-up: L = 0.13 um, VDS = 0.1 V
    let dir = tables_without("switch_table_garbled", file);
    let text = std::fs::read_to_string(root().join("data/gmid").join(file)).unwrap();
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let row = lines.iter().position(|l| l.starts_with("0.13,0.1,0.6,0.5")).expect("a switch row");
    let mut fields: Vec<String> = lines[row].split(',').map(str::to_string).collect();
    fields[4] = fields[4].replacen('e', "e-e", 1);
    lines[row] = fields.join(",");
    std::fs::write(dir.join(file), lines.join("\n") + "\n").unwrap();
    let e = SizingTables::load(&dir, "tt_27").err().expect("the tables loaded with a garbled Ron row");
    assert!(e.contains(file) && e.contains(&format!("line {}", row + 1)), "{e}");
}

#[test]
fn a_sizes_file_without_or_against_its_choice_fails() {
    let s = default_sizes();
    let text = s.to_toml().unwrap();
    assert!(Sizes::from_toml(&text, "sizes").is_ok());

    // no choice at all, and a style that is no style
    let cut = text.find("[[switches]]").expect("the choices are written");
    let without = &text[..cut];
    assert!(Sizes::from_toml(without, "sizes").unwrap_err().contains("switches"));
    let garbled = text.replacen("style = \"transmission gate\"", "style = \"transmission\"", 1);
    assert!(Sizes::from_toml(&garbled, "sizes").is_err());

    // a choice the cell does not follow
    let mut no_choice = s.clone();
    no_choice.switches.retain(|c| c.name != "SB");
    assert!(no_choice.switch_style("SB").unwrap_err().contains("no choice for switch SB"));
    let mut alone = s.clone();
    alone.switches.iter_mut().find(|c| c.name == "SR").unwrap().style = SwitchStyle::NmosOnly;
    assert!(alone.switch_style("SR").unwrap_err().contains("SRP is drawn"));
    let mut no_p = s.clone();
    no_p.cells.iter_mut().find(|c| c.name == "sampler").unwrap().devices.retain(|d| d.name != "SSP");
    assert!(no_p.switch_style("SS").unwrap_err().contains("without SSP"));
    assert!(layout::plan_cell(no_p.cell("sampler").unwrap(), &no_p).is_err());
}

//---- the default sizing ------------------------------------------------------

// the printed choice table's rows, cells split on runs of two spaces
fn choice_rows(s: &Sizes) -> Vec<Vec<String>> {
    let lines: Vec<&str> = s.report.lines().collect();
    let at = lines.iter().position(|l| l.starts_with("Switches: NMOS alone or transmission gate")).expect("the table");
    let cells = |l: &str| l.split("  ").map(str::trim).filter(|c| !c.is_empty()).map(str::to_string).collect();
    lines[at + 3..].iter().take_while(|l| !l.is_empty()).map(|l| cells(l)).collect()
}

#[test]
fn the_default_keeps_every_gate_and_says_why() {
    let s = default_sizes();
    let rows = choice_rows(s);
    let names: Vec<&str> = rows.iter().map(|r| r[0].as_str()).collect();
    assert_eq!(names, ["SA", "SB", "SR", "SS"]);
    for r in &rows {
        assert_eq!(r[7], "TG", "{r:?}");
        assert_eq!(s.switch_style(&r[0]).unwrap(), SwitchStyle::Gate);
    }
    assert!(rows[0][8].contains("no Ron bound") && rows[1][8].contains("no Ron bound"));

    // SR and SS miss their bounds at the cap (SS on a read that the narrow tables
    // clamp low, so truly by more)
    let sr_limit = v(s, "SR.ron_max_kohm") / 1.2;
    assert!(v(s, "SR.ron_nmos_kohm") > sr_limit, "SR {} kohm", v(s, "SR.ron_nmos_kohm"));
    assert!(rows[2][8].contains("cap of 4 fingers"), "{:?}", rows[2]);
    assert!(v(s, "SS.ron_nmos_kohm") > v(s, "SS.ron_max_kohm") / 1.2, "SS {} kohm", v(s, "SS.ron_nmos_kohm"));
    assert!(rows[3][8].contains("cap of 2 fingers"), "{:?}", rows[3]);

    // every complementary clock stays
    for c in ["PHAN", "PHBN", "PHRN", "PHSN"] {
        assert!(s.cell("pixel").unwrap().ports.iter().any(|p| p == c), "{c}");
    }
}

//---- SS drawn alone ----------------------------------------------------------

/// The default with 60% more tracking time, which widens SS's bound past its
/// NMOS alone at two fingers on the stretched tables
fn ss_spec() -> spec::Spec {
    let mut s = spec::default_spec();
    s.timing.t_track_ns *= 1.6;
    s
}

fn ss_alone() -> &'static Sizes {
    static SIZES: OnceLock<Sizes> = OnceLock::new();
    SIZES.get_or_init(|| size_on(stretched(), &ss_spec()).unwrap())
}

#[test]
fn ss_alone_leaves_its_pmos_and_phsn_everywhere() {
    let s = ss_alone();
    assert_eq!(s.switch_style("SS").unwrap(), SwitchStyle::NmosOnly);
    for other in ["SA", "SB", "SR"] {
        assert_eq!(s.switch_style(other).unwrap(), SwitchStyle::Gate, "{other}");
    }
    let sampler = s.cell("sampler").unwrap();
    let ssn = sampler.devices.iter().find(|d| d.name == "SSN").unwrap();
    assert_eq!(ssn.param("ng"), Some(2.0));
    assert!(sampler.devices.iter().all(|d| d.name != "SSP"));

    // ports, netlists and testbenches
    for cell in ["sampler", "pixel"] {
        assert!(s.cell(cell).unwrap().ports.iter().all(|p| p != "PHSN"), "{cell}");
    }
    assert!(s.cell("integrator").unwrap().ports.iter().any(|p| p == "PHAN"));
    for (name, text) in spice::all_netlists(s).unwrap() {
        assert!(!text.contains("PHSN") && !text.contains("XSSP"), "{name}");
        assert!(spice::untraced(&text, s).unwrap().is_empty(), "{name}");
    }
    let deck = phases::phases_deck(s).unwrap();
    assert!(!deck.contains("phsn") && deck.contains("VPHAN0") && deck.contains("VPHS0"));
    let settle = benches::settle_deck(s).unwrap();
    assert!(!settle.contains("phsn") && settle.contains("XDUT int hold out col phs en seln vbf vdd vss sampler"));

    // the cells' plans take the devices there are
    let plan = layout::plan_cell(sampler, s).unwrap();
    assert!(plan.ports.iter().all(|p| p != "PHSN"));
    assert_eq!(plan.placements.iter().filter(|p| p.pcell != "cmim").count(), 6);
    layout::plan_cell(s.cell("integrator").unwrap(), s).unwrap();
}

#[test]
fn the_pixel_plan_takes_ss_alone() {
    let s = ss_alone();
    layout::plan_cell(s.cell("pixel").unwrap(), s).unwrap();
}

#[test]
fn ss_just_inside_its_bound_at_the_cap_is_alone_and_just_past_is_a_gate() {
    // SS's bound scales with timing.t_track_ns; its NMOS alone takes two fingers,
    // the cap of a one-finger gate
    let s = ss_alone();
    assert_eq!(s.switches.iter().find(|c| c.name == "SS").unwrap().fingers, 2.0);
    let (ron, bound) = (v(s, "SS.ron_nmos_kohm"), v(s, "SS.ron_max_kohm"));
    let d = ss_spec();
    let at = |k: f64| {
        let mut spec = d.clone();
        spec.timing.t_track_ns = d.timing.t_track_ns * 1.2 * ron / bound * k;
        size_on(stretched(), &spec).unwrap()
    };
    let inside = at(1.0 + 1e-6);
    assert_eq!(inside.switch_style("SS").unwrap(), SwitchStyle::NmosOnly);
    let past = at(1.0 - 1e-6);
    assert_eq!(past.switch_style("SS").unwrap(), SwitchStyle::Gate);
    let ss = past.switches.iter().find(|c| c.name == "SS").unwrap();
    assert!(ss.reason.contains("with the cap of 2 fingers"), "{}", ss.reason);
    assert!(past.cell("sampler").unwrap().ports.iter().any(|p| p == "PHSN"));
}

#[test]
fn sa_alone_by_hand_leaves_sap_and_phan_from_the_integrator() {
    // no sizing draws SA alone, since it has no bound: the sizes are edited as
    // the sizer would write them
    let mut s = default_sizes().clone();
    s.switches.iter_mut().find(|c| c.name == "SA").unwrap().style = SwitchStyle::NmosOnly;
    let cell = s.cells.iter_mut().find(|c| c.name == "integrator").unwrap();
    cell.devices.retain(|d| d.name != "SAP");
    cell.ports = size::ports_in_use(&size::INTEGRATOR_PORTS, &cell.devices);
    let subcells: Vec<size::Cell> = ["integrator", "sampler", "servo"].map(|n| s.cell(n).unwrap().clone()).to_vec();
    let pixel_ports = size::pixel_ports_in_use(&size::PIXEL_PORTS, &subcells.iter().collect::<Vec<_>>());
    s.cells.iter_mut().find(|c| c.name == "pixel").unwrap().ports = pixel_ports;

    assert_eq!(s.switch_style("SA").unwrap(), SwitchStyle::NmosOnly);
    for cell in ["integrator", "pixel"] {
        let ports = &s.cell(cell).unwrap().ports;
        assert!(ports.iter().all(|p| p != "PHAN") && ports.iter().any(|p| p == "PHBN"), "{cell}: {ports:?}");
    }
    let netlist = spice::integrator_netlist(&s).unwrap();
    assert!(netlist.contains("SB/SR transmission-gate and SA NMOS switches"), "{netlist}");
    assert!(!netlist.contains("PHAN") && !netlist.contains("XSAP"));
    let deck = phases::phases_deck(&s).unwrap();
    assert!(!deck.contains("phan") && deck.contains("VPHBN0"));

    let plan = layout::plan_cell(s.cell("integrator").unwrap(), &s).unwrap();
    assert!(plan.ports.iter().all(|p| p != "PHAN"));
    let mos = s.cell("integrator").unwrap().devices.iter().filter(|d| d.is_mos()).count();
    assert_eq!(plan.placements.iter().filter(|p| p.pcell != "cmim").count(), mos);
}
