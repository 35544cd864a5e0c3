//------------------------------------------------------------------------------
// vrst.rs  reset residue of the V_rst buffer against ngspice
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::sim::{Run, parse_wrdata, run_ngspice_with};
use ibapixelsizer::size::{self, Sizes};
use std::path::{Path, PathBuf};

//---- agreement ---------------------------------------------------------------

/// The sizer's residue must lie within this factor of ngspice's, either way.
const AGREEMENT: f64 = 1.5;

/// Residues of opposite sign or of no finite size never agree.
fn agrees(predicted: f64, simulated: f64) -> Result<f64, String> {
    let ratio = predicted / simulated;
    if !(ratio.is_finite() && ratio > 0.0) {
        return Err(format!("sizer {predicted} against ngspice {simulated}: no ratio of one sign"));
    }
    if ratio > AGREEMENT || ratio < 1.0 / AGREEMENT {
        let bounds = format!("1/{AGREEMENT} .. {AGREEMENT}");
        return Err(format!("sizer {predicted} against ngspice {simulated}: ratio {ratio:.3} outside {bounds}"));
    }
    Ok(ratio)
}

/// INT's residue at the end of a wrdata file of `time dint`. A run that ends
/// short of T_reset, a garbled file or a missing one is an error.
fn residue(path: &Path, step: f64, t_reset: f64) -> Result<f64, String> {
    let label = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{label}: {e}"))?;
    let data = parse_wrdata(&text, &label)?;
    let time = data.column(&data.names[0])?;
    let dint = data.column("dint").map_err(|e| format!("{label}: {e}"))?;
    let end = *time.last().ok_or_else(|| format!("{label}: no rows"))?;
    if (end / t_reset - 1.0).abs() > 1e-6 {
        return Err(format!("{label}: the run ends at {end} s, not at T_reset = {t_reset} s"));
    }
    Ok(dint[dint.len() - 1] / step)
}

/// A `name = value` line of ngspice's print.
fn printed(text: &str, name: &str) -> Result<f64, String> {
    let (_, value) = text
        .lines()
        .filter_map(|l| l.split_once('='))
        .find(|(n, _)| n.trim() == name)
        .ok_or_else(|| format!("no {name} in the op file"))?;
    value.trim().parse::<f64>().map_err(|_| format!("{name} is not a number"))
}

//---- deck --------------------------------------------------------------------

fn v(s: &Sizes, key: &str) -> f64 {
    s.trace_entry(key).unwrap_or_else(|| panic!("no trace entry {key}")).value
}

fn sized_device<'a>(s: &'a Sizes, name: &str) -> &'a size::Device {
    s.cells.iter().flat_map(|c| &c.devices).find(|d| d.name == name).unwrap_or_else(|| panic!("no device {name}"))
}

// a kit device of the sizes on the deck's nets, at its own fingers unless given
fn mos(s: &Sizes, name: &str, nets: &str, ng: Option<f64>) -> String {
    let d = sized_device(s, name);
    let p = |k: &str| d.param(k).unwrap_or_else(|| panic!("{name} has no {k}"));
    let ng = ng.unwrap_or(p("ng"));
    let w = p("w") / p("ng") * ng;
    format!("X{name} {nets} {} w={w}u l={}u ng={ng} m=1", d.model, p("l"))
}

/// The buffer, its replica, VRI's decoupling and SR with Cint, its wiring and
/// C_line.
fn circuit(s: &Sizes) -> String {
    let spec = ibapixelsizer::spec::default_spec();
    let sr = Some(v(s, "vrst.sr_fingers"));
    let cint = sized_device(s, "Cint");
    let c = |k: &str| cint.param(k).unwrap_or_else(|| panic!("Cint has no {k}"));
    let mut lines = vec![
        format!("vdd vdd 0 dc {}", v(s, "supply.vdd_v")),
        mos(s, "MRV", "vrr vrr vdd vdd", None),
        mos(s, "MLS", "vri vri vrr vrr", None),
        mos(s, "MNR", "vri vbf 0 0", None),
        mos(s, "MVF", "vrx vri vrst vrst", None),
        mos(s, "MVS", "vrst vrx vdd vdd", None),
        mos(s, "MVK", "vrx vbf 0 0", None),
        mos(s, "SRN", "vrst vdd int 0", sr),
        mos(s, "SRP", "vrst 0 int vdd", sr),
        format!("XCint int 0 {} w={}u l={}u m={}", cint.model, c("w"), c("l"), c("m")),
        format!("cwiring int 0 {}f", spec.integrator.c_int_wiring_ff),
        format!("cline vrst 0 {}f", spec.bias.vrst_line_ff),
    ];
    if s.cells.iter().flat_map(|c| &c.devices).any(|d| d.name == "CRI") {
        lines.push(mos(s, "CRI", "vdd vri vdd vdd", None));
    }
    lines.join("\n")
}

const MODELS: &str = ".lib cornerMOSlv.lib mos_ss\n.lib cornerCAP.lib cap_wcs\n.temp 45\n";

fn run(folder: &str, deck: String, outputs: &[&str]) -> PathBuf {
    let dir = scratch(folder);
    let outputs = outputs.iter().map(|o| o.to_string()).collect();
    let run = Run { dir: dir.clone(), deck_name: "deck.sp".into(), deck, outputs };
    run_ngspice_with(&run, &pdk_root().join("ihp-sg13g2"), &pdk_root(), &[]).unwrap();
    dir
}

//---- residue -----------------------------------------------------------------

// The DC point comes from the real branches with I_u into the VBF diode. The
// transient holds VBF there, because the column's VBF line carries every FVF
// sink's gate. INT starts the held span above or below V_rst with SR closed.
#[test]
fn reset_residue_at_ss_45_against_a_transient() {
    let s = sized_default();
    let t_reset = ibapixelsizer::spec::default_spec().timing.t_reset_ns * 1e-9;
    let span = v(&s, "headroom.hold_span_v");
    let body = circuit(&s);

    // DC point
    let deck = format!(
        "* V_rst buffer, DC point\n{MODELS}{body}\niu vdd vbf dc {}u\n{}\n.control\nset num_threads=1\n\
         option numdgt=12\nop\nprint v(vrst) v(vbf) v(vri) v(vrx) > op.txt\n.endc\n.end\n",
        v(&s, "biasgen.i_u_ua"),
        mos(&s, "MNF", "vbf vbf 0 0", None),
    );
    let dir = run("vrst_op", deck, &["op.txt"]);
    let op = std::fs::read_to_string(dir.join("op.txt")).unwrap();
    let at = |n: &str| printed(&op, n).unwrap();
    let (v_rst, v_bf) = (at("v(vrst)"), at("v(vbf)"));
    let sizer = v(&s, "vrst.ss_45.v_rst_v");
    let (vri, vrx) = (at("v(vri)"), at("v(vrx)"));
    println!("DC at ss_45: V_rst {v_rst:.5} V (sizer {sizer:.5}), VRI {vri:.5} V, VRX {vrx:.5} V");

    // one transient per sign
    for (sign, key) in [(1.0, "vrst.ss_45.residue_up"), (-1.0, "vrst.ss_45.residue_down")] {
        let step = sign * span;
        let deck = format!(
            "* V_rst buffer, INT {step} V from V_rst\n{MODELS}{body}\nvbf vbf 0 dc {v_bf}\n\
             .ic v(int)={} v(vrst)={v_rst}\n\
             .options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-19\n.control\nset num_threads=1\n\
             set wr_singlescale\nset wr_vecnames\noption numdgt=12\ntran 50p {t_reset} 0 50p\n\
             let dint = v(int) - {v_rst}\nwrdata tran.txt dint\n.endc\n.end\n",
            v_rst + step,
        );
        let dir = run(if sign > 0.0 { "vrst_up" } else { "vrst_down" }, deck, &["tran.txt"]);
        let simulated = residue(&dir.join("tran.txt"), step, t_reset).unwrap();
        let predicted = v(&s, key);
        println!("{key}: sizer {predicted:.4e}, ngspice {simulated:.4e}, ratio {:.3}", predicted / simulated);
        agrees(predicted, simulated).unwrap();
    }
}

//---- sizer -------------------------------------------------------------------

fn size_with(spec: &ibapixelsizer::spec::Spec) -> Result<Sizes, String> {
    let tabs = size::SizingTables::load(&root().join("data/gmid"), &spec.sizing.corner).unwrap();
    let mm = size::Mismatch::load(&root().join("data/pelgrom.toml")).unwrap();
    size::size_pixel(spec, &mim(), &tabs, &mm)
}

#[test]
fn every_judged_corner_prints_a_residue_under_the_limit() {
    let s = sized_default();
    let limit = (-7.6f64).exp();
    for c in size::JUDGED_CORNERS {
        for q in ["residue_up", "residue_down"] {
            let r = v(&s, &format!("vrst.{c}.{q}"));
            assert!(r.abs() <= limit, "vrst.{c}.{q} = {r}");
            let g = v(&s, &format!("vrst.{c}.gain_factor_{}", &q[8..]));
            assert!((g * (1.0 - r) - 1.0).abs() < 1e-9, "{c} {q}: gain factor {g}");
        }
        for q in ["r_out_ohm", "ron_sr_ohm", "tau_ns", "i_ua"] {
            assert!(v(&s, &format!("vrst.{c}.{q}")) > 0.0, "vrst.{c}.{q}");
        }
    }
    assert!(v(&s, "vrst.i_ua") > 0.0);
}

#[test]
fn sr_is_drawn_at_the_buffers_fingers() {
    let s = sized_default();
    for name in ["SRN", "SRP"] {
        assert_eq!(sized_device(&s, name).param("ng"), Some(v(&s, "vrst.sr_fingers")), "{name}");
    }
}

#[test]
fn a_reset_too_short_for_any_buffer_names_its_spec_keys() {
    let mut spec = ibapixelsizer::spec::default_spec();
    spec.timing.t_reset_ns = 60.0;
    let e = size_with(&spec).unwrap_err();
    for key in ["timing.t_reset_ns", "integrator.cint_pf", "bias.vrst_line_ff", "reset residue"] {
        assert!(e.contains(key), "{key} missing: {e}");
    }
    assert!(size::JUDGED_CORNERS.iter().any(|c| e.contains(c)), "no corner: {e}");
}

//---- cases of the comparison -------------------------------------------------

#[test]
fn ratios_inside_the_factor_pass_in_both_directions() {
    for r in [1.45, 1.0 / 1.45] {
        assert!(agrees(r * 3e-4, 3e-4).is_ok(), "{r}");
        assert!(agrees(-r * 3e-4, -3e-4).is_ok(), "{r}, negative residues");
    }
}

#[test]
fn ratios_past_the_factor_fail_in_both_directions() {
    for r in [1.55, 1.0 / 1.55, 2.0] {
        assert!(agrees(r * 3e-4, 3e-4).is_err(), "{r}");
        assert!(agrees(3e-4, 3e-4 / r).is_err(), "{r} the other way");
    }
    assert!(agrees(3e-4, -3e-4).is_err(), "opposite signs");
    assert!(agrees(3e-4, 0.0).is_err(), "no simulated residue");
    assert!(agrees(f64::NAN, 3e-4).is_err(), "no prediction");
}

#[test]
fn a_missing_or_garbled_ngspice_result_fails() {
    let cases = root().join("tests/cases/vrst");
    let t_reset = 150e-9;
    assert!(residue(&cases.join("absent.txt"), 0.05, t_reset).unwrap_err().contains("absent.txt"));
    let e = residue(&cases.join("garbled.txt"), 0.05, t_reset).unwrap_err();
    assert!(e.contains("not a number"), "{e}");
    let e = residue(&cases.join("short.txt"), 0.05, t_reset).unwrap_err();
    assert!(e.contains("not at T_reset"), "{e}");
    let e = residue(&cases.join("no_dint.txt"), 0.05, t_reset).unwrap_err();
    assert!(e.contains("no vector dint"), "{e}");
    let r = residue(&cases.join("complete.txt"), 0.05, t_reset).unwrap();
    assert!((r - 2e-4).abs() < 1e-12, "{r}");
    assert!(printed("v(vrst) = 6.1e-01\n", "v(vbf)").is_err());
    assert!(printed("v(vrst) = x6.1e-01\n", "v(vrst)").is_err());
}
