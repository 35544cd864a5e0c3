//------------------------------------------------------------------------------
// fvf_study.rs  FVF study's figures against ngspice
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::size::fvf_rival::{self, Case};
use ibapixelsizer::size::{Mismatch, SizingTables};
use std::time::Instant;

// sizer over ngspice, printed; 0.67 to 1.5 catches a factor 2 either way
fn held(misses: &mut Vec<String>, what: &str, sizer: f64, ngspice: f64) {
    let ratio = sizer / ngspice;
    println!("{what:<30} sizer {sizer:>9.4}  ngspice {ngspice:>9.4}  ratio {ratio:.3}");
    if !(ratio > 0.67 && ratio < 1.5) {
        misses.push(format!("{what}: sizer {sizer} against ngspice {ngspice}"));
    }
}

#[test]
fn range_edges_and_tau_at_tt_27_against_ngspice() {
    let started = Instant::now();
    let spec = ibapixelsizer::spec::default_spec();
    let tables = SizingTables::load(&root().join("data/gmid"), &spec.sizing.corner).unwrap();
    let mm = Mismatch::load(&root().join("data/pelgrom.toml")).unwrap();
    let st = fvf_rival::study(&spec, &tables, &mm).unwrap();
    let kit = pdk_root().join(&spec.kit.name);
    let runs = scratch("fvf_study");
    let measured = fvf_rival::simulate(&st, &spec, &["tt_27"], &kit, &pdk_root(), &runs, 2, "cargo test --test fvf_study").unwrap();
    let sized = |case: Case| st.at(case, "tt_27").unwrap();
    let simulated = |case: Case| measured.iter().find(|m| m.case == case).unwrap();
    let mut misses = Vec::new();

    // PMOS: the saturation edges against the span with gain >= 0.95
    let (p, pm) = (sized(Case::Pmos), simulated(Case::Pmos));
    let (lo, hi) = pm.range.expect("the PMOS FVF reaches a gain of 0.95");
    held(&mut misses, "PMOS lo (HOLD, V)", p.lo, lo);
    held(&mut misses, "PMOS hi (HOLD, V)", p.hi, hi);
    held(&mut misses, "PMOS tau (ns)", p.tau_ns, pm.tau_ns);

    // NMOS: neither bulk reaches 0.95. Its edges are held to the span whose
    // gain stays within 0.95 of the mid-range gain.
    for case in [Case::NmosVss, Case::NmosOut] {
        let (n, nm) = (sized(case), simulated(case));
        println!("{}: gain at mid-range, sizer {:.4}, ngspice {:.4}", case.label(), n.gain, nm.gain_mid);
        assert_eq!(n.gain >= fvf_rival::GAIN_MIN, nm.range.is_some(), "{}: the sizer and ngspice disagree on the 0.95 criterion", case.label());
        let (lo, hi) = nm.span.expect("a span of steady gain");
        held(&mut misses, &format!("{} lo (HOLD, V)", case.label()), n.lo, lo);
        held(&mut misses, &format!("{} hi (HOLD, V)", case.label()), n.hi, hi);
        held(&mut misses, &format!("{} gain error", case.label()), 1.0 - n.gain, 1.0 - nm.gain_mid);
        held(&mut misses, &format!("{} tau (ns)", case.label()), n.tau_ns, nm.tau_ns);
    }
    println!("wall time {:.1} s", started.elapsed().as_secs_f64());
    assert!(misses.is_empty(), "outside 0.67 to 1.5 of ngspice:\n  {}", misses.join("\n  "));
}
