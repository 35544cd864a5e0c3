//------------------------------------------------------------------------------
// check_sizes.rs  printed sizes against ngspice operating points
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::check;

fn kit() -> std::path::PathBuf {
    pdk_root().join("ihp-sg13g2")
}

// one default sizing for every test of this file
fn sized() -> ibapixelsizer::size::Sizes {
    static SIZES: std::sync::OnceLock<ibapixelsizer::size::Sizes> = std::sync::OnceLock::new();
    SIZES.get_or_init(sized_default).clone()
}

//---- clean sizes -------------------------------------------------------------

// devices with a printed bias, one of each pseudo-resistor chain
const PRINTED: [&str; 26] = [
    "M1", "M2", "MB", "MF", "MS", "MK", "SRN", "SRP", "MP1", "MN1", "MT", "RA1", "MNREF", "MNB", "MBD", "MPB", "MNF",
    "M2R", "MD", "MRV", "MNR", "MNRB", "MLS", "MVF", "MVS", "MVK",
];

#[test]
fn the_default_sizes_meet_ngspice() {
    let s = sized();
    let runs = scratch("check_sizes_clean");
    let c = check::check_sizes(&s, &kit(), &pdk_root(), &runs, 2).unwrap();
    for x in &c {
        assert!(!x.misses(), "{}", x.line());
    }
    for name in PRINTED {
        for q in ["ID", "gm"] {
            assert_eq!(c.iter().filter(|x| x.device == name && x.quantity == q).count(), 1, "{name} {q}");
        }
    }
    assert_eq!(c.len(), 2 * PRINTED.len());
}

// Every MOS without a printed bias is a switch at the least L, VRI's MOS
// capacitor, or a copy of a checked device: same model, L and finger width.
#[test]
fn every_unchecked_device_is_a_switch_or_a_copy() {
    let s = sized();
    let devices: Vec<_> = s.cells.iter().flat_map(|c| &c.devices).filter(|d| d.is_mos()).collect();
    let finger = |d: &ibapixelsizer::size::Device| d.param("w").unwrap() / d.param("ng").unwrap();
    let unchecked = check::unpredicted(&s);
    assert!(!unchecked.is_empty());
    for name in &unchecked {
        let d = devices.iter().find(|d| &d.name == name).unwrap();
        let switch = d.param("l") == Some(0.13);
        let copy = devices.iter().any(|c| {
            PRINTED.contains(&c.name.as_str())
                && c.model == d.model
                && c.param("l") == d.param("l")
                && (finger(c) - finger(d)).abs() < 1e-9
        });
        assert!(switch || copy || name == "CRI", "{name} is sized without a printed bias");
    }
    assert_eq!(unchecked.len() + PRINTED.len(), devices.len());
}

//---- planted misses ----------------------------------------------------------

#[test]
fn a_device_drawn_with_the_other_model_misses() {
    let mut s = sized();
    let cell = s.cells.iter_mut().find(|c| c.name == "integrator").unwrap();
    cell.devices.iter_mut().find(|d| d.name == "M1").unwrap().model = "sg13_lv_pmos".into();
    let runs = scratch("check_sizes_model");
    let c = check::check_sizes(&s, &kit(), &pdk_root(), &runs, 2).unwrap();
    let m1: Vec<_> = c.iter().filter(|x| x.device == "M1").collect();
    assert!(m1.iter().all(|x| x.misses()), "{:?}", m1);
    assert!(c.iter().filter(|x| x.device != "M1").all(|x| !x.misses()));
}

#[test]
fn a_width_off_by_a_tenth_misses_in_both_directions() {
    for factor in [1.1, 0.9] {
        let mut s = sized();
        let cell = s.cells.iter_mut().find(|c| c.name == "integrator").unwrap();
        let mb = cell.devices.iter_mut().find(|d| d.name == "MB").unwrap();
        for p in mb.params.iter_mut().filter(|p| p.0 == "w") {
            p.1 *= factor;
        }
        let runs = scratch(&format!("check_sizes_w{factor}"));
        let c = check::check_sizes(&s, &kit(), &pdk_root(), &runs, 2).unwrap();
        let id = c.iter().find(|x| x.device == "MB" && x.quantity == "ID").unwrap();
        assert!(id.misses(), "W x {factor}: {}", id.line());
        assert!((id.ratio() - factor).abs() < 0.03, "W x {factor}: {}", id.line());
    }
}

//---- inputs that cannot be judged --------------------------------------------

#[test]
fn a_printed_vgs_without_the_rest_of_its_bias_fails() {
    let mut s = sized();
    s.trace.retain(|t| t.key != "MB.vds_v");
    assert!(check::biases(&s).unwrap_err().contains("MB.vds_v"));
    s.trace.retain(|t| !t.key.ends_with(".vgs_v"));
    assert!(check::biases(&s).is_err());
}

#[test]
fn a_missing_or_garbled_sizes_file_fails_the_command() {
    let dir = scratch("check_sizes_files");
    let out = run(&["check-sizes", "--sizes", p(&dir.join("none.toml")), "--runs", p(&dir)]);
    assert!(!out.status.success());
    std::fs::write(dir.join("bad.toml"), "generator = [\n").unwrap();
    let out = run(&["check-sizes", "--sizes", p(&dir.join("bad.toml")), "--runs", p(&dir)]);
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("bad.toml"));
}

#[test]
fn an_unknown_corner_fails() {
    let mut s = sized();
    s.corner = "tt_99".into();
    let runs = scratch("check_sizes_corner");
    assert!(check::check_sizes(&s, &kit(), &pdk_root(), &runs, 2).is_err());
}
