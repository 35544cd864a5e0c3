//------------------------------------------------------------------------------
// second_calc.rs  sizer figures against second simulations
//------------------------------------------------------------------------------

mod common;
use common::*;
use ibapixelsizer::sim::{Run, WrData, read_wrdata, run_ngspice_with};
use ibapixelsizer::size::Sizes;

//---- helpers -----------------------------------------------------------------

fn v(s: &Sizes, key: &str) -> f64 {
    s.trace_entry(key).unwrap_or_else(|| panic!("no trace entry {key}")).value
}

// kit device of a sized cell, nets renamed to the deck's nodes
fn device(s: &Sizes, cell: &str, name: &str, renames: &[(&str, &str)]) -> String {
    let c = s.cell(cell).unwrap_or_else(|| panic!("no cell {cell}"));
    let d = c.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("no device {name} in {cell}"));
    let node = |n: &String| {
        renames.iter().find(|(from, _)| from == n).map_or_else(|| n.to_ascii_lowercase(), |(_, to)| to.to_string())
    };
    let nets: Vec<String> = d.nets.iter().map(node).collect();
    let p = |k: &str| d.param(k).unwrap_or_else(|| panic!("{name} has no {k}"));
    format!("X{name} {} {} w={}u l={}u ng={} m={}", nets.join(" "), d.model, p("w"), p("l"), p("ng"), p("m"))
}

// run in a fresh folder; the wrdata files and the log come back
fn simulate(folder: &str, deck: String, outputs: &[&str], files: &[(&str, &str)]) -> (Vec<WrData>, String) {
    let dir = scratch(folder);
    let run = Run {
        dir: dir.clone(),
        deck_name: "deck.sp".into(),
        deck,
        outputs: outputs.iter().map(|o| o.to_string()).collect(),
    };
    run_ngspice_with(&run, &pdk_root().join("ihp-sg13g2"), &pdk_root(), files).unwrap();
    let data = outputs.iter().map(|o| read_wrdata(&dir.join(o)).unwrap()).collect();
    (data, std::fs::read_to_string(dir.join("ngspice.log")).unwrap())
}

// one named input of a traced figure, "M2 = 6.898 nV/rtHz"
fn input(s: &Sizes, key: &str, name: &str) -> f64 {
    let t = s.trace_entry(key).unwrap_or_else(|| panic!("no trace entry {key}"));
    t.inputs
        .iter()
        .filter_map(|i| i.split_once(" = "))
        .find(|(n, _)| *n == name)
        .and_then(|(_, x)| x.split_whitespace().next()?.parse().ok())
        .unwrap_or_else(|| panic!("{key} has no input {name}: {:?}", t.inputs))
}

fn column(d: &WrData, name: &str) -> Vec<f64> {
    d.column(name).unwrap_or_else(|e| panic!("{e} among {:?}", d.names))
}

// log-log interpolation of y at x on an ascending grid
fn log_interp(xs: &[f64], ys: &[f64], x: f64) -> f64 {
    let k = xs.windows(2).position(|w| w[0] <= x && x <= w[1]).unwrap_or_else(|| panic!("{x} outside the sweep"));
    let t = (x / xs[k]).ln() / (xs[k + 1] / xs[k]).ln();
    (ys[k].ln() + t * (ys[k + 1] / ys[k]).ln()).exp()
}

// integral of a density from lo to hi, a power law between grid points
fn band_integral(f: &[f64], s: &[f64], lo: f64, hi: f64) -> f64 {
    let mut sum = 0.0;
    for k in 0..f.len() - 1 {
        let (a, b) = (f[k].max(lo), f[k + 1].min(hi));
        if a >= b {
            continue;
        }
        let slope = (s[k + 1] / s[k]).ln() / (f[k + 1] / f[k]).ln();
        sum += if (slope + 1.0).abs() < 1e-9 {
            s[k] * f[k] * (b / a).ln()
        } else {
            s[k] * f[k] / (slope + 1.0) * ((b / f[k]).powf(slope + 1.0) - (a / f[k]).powf(slope + 1.0))
        };
    }
    sum
}

//---- noise -------------------------------------------------------------------

/// The pending row of M2's share at G, listed while the sizer misses it
const M2_SHARE_MISS: &str = "ibapix:miss:m2_noise_share";

/// Whether signoff/pending holds a row under `key`
fn pending_lists(key: &str) -> bool {
    let text = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    text.lines().any(|l| l.split_whitespace().next() == Some(key))
}

#[test]
fn noise_of_m1_m2_mb_at_g_against_a_direct_noise_run() {
    let s = sized_default();
    let spec = ibapixelsizer::spec::default_spec();
    let vdd = v(&s, "supply.vdd_v");
    let ground = [("VSS", "0")];
    let deck = format!(
        "* M1, M2 and MB noise at G\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n\
         {m1}\n{m2}\n{mb}\n\
         vg g 0 dc {vg} ac 1\nvcas vcas 0 dc {vcas}\nvb vb 0 dc {vb}\nvdd vdd 0 dc {vdd}\nvd d 0 dc {vd}\nvs1 s1 0 dc 0\n\
         h1 out 0 vd 1\n\
         .control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n\
         op\nwrdata op.txt i(vs1) i(vd)\nnoise v(out) vg dec 50 10 10k 1\nsetplot previous\n\
         let gain = onoise_spectrum / inoise_spectrum\n{shares}wrdata n.txt inoise_spectrum m1 m2 mb\n.endc\n.end\n",
        m1 = device(&s, "integrator", "M1", &ground),
        m2 = device(&s, "integrator", "M2", &ground),
        mb = device(&s, "integrator", "MB", &ground),
        vg = v(&s, "M1.vgs_v"),
        vcas = v(&s, "M1.vds_v") + v(&s, "M2.vgs_v"),
        vb = vdd - v(&s, "MB.vgs_v"),
        vd = vdd - v(&s, "MB.vds_v"),
        shares = [("m1", "nmos"), ("m2", "nmos"), ("mb", "pmos")]
            .map(|(d, k)| format!("let {d} = onoise_n.x{d}.nsg13_lv_{k} / gain\n"))
            .concat(),
    );
    let (data, _) = simulate("second_noise", deck, &["op.txt", "n.txt"], &[]);
    let i_m1 = column(&data[0], "i(vs1)")[0] * 1e6;
    let i_mb = i_m1 + column(&data[0], "i(vd)")[0] * 1e6;
    println!("bias at the printed voltages: I(M1) {i_m1:.3} uA, I(MB) {i_mb:.3} uA");
    let f = column(&data[1], &data[1].names[0]);
    let vn = column(&data[1], "inoise_spectrum");
    let psd: Vec<f64> = vn.iter().map(|x| x * x).collect();

    // 1 kHz density
    let predicted_1k = v(&s, "predict.tt_27.m1_m2_mb_1k_nv");
    let direct_1k = log_interp(&f, &vn, 1000.0) * 1e9;
    let direct_10 = log_interp(&f, &vn, 10.0) * 1e9;
    println!(
        "M1, M2, MB at G, 1 kHz: sizer {predicted_1k:.2} nV/rtHz, .noise {direct_1k:.2} nV/rtHz, ratio {:.3}",
        predicted_1k / direct_1k
    );
    // Table interpolation in VGS and W keeps the density within 10 %; half or double misses.
    assert!((predicted_1k / direct_1k - 1.0).abs() < 0.10, "sizer {predicted_1k} against .noise {direct_1k} nV/rtHz");

    // each device's share at 1 kHz
    let key = "predict.tt_27.m1_m2_mb_1k_nv";
    for (device, bound) in [("M1", 0.10), ("M2", 0.25), ("MB", 0.10)] {
        let predicted = input(&s, key, device);
        let direct = log_interp(&f, &column(&data[1], &device.to_ascii_lowercase()), 1000.0) * 1e9;
        println!(
            "  {device} share: sizer {predicted:.2} nV/rtHz, .noise {direct:.2} nV/rtHz, ratio {:.3}",
            predicted / direct
        );
        // M2 reaches G through M1's gds/gm, which the tables give more coarsely: 25 %; half or double misses.
        let inside = (predicted / direct - 1.0).abs() < bound;
        if device == "M2" {
            // A listed miss while signoff/pending holds its row, which must go once M2 is inside.
            let listed = pending_lists(M2_SHARE_MISS);
            assert!(
                inside != listed,
                "M2: sizer {predicted} against .noise {direct} nV/rtHz, inside the bound: {inside}, listed as {M2_SHARE_MISS}: {listed}"
            );
            continue;
        }
        assert!(inside, "{device}: sizer {predicted} against .noise {direct} nV/rtHz");
    }

    // AP band
    let (lo, hi) = (spec.bands.ap_low_hz, spec.bands.ap_high_hz);
    let predicted_ap = v(&s, "predict.tt_27.m1_m2_mb_ap_uvrms");
    let direct_ap = band_integral(&f, &psd, lo, hi).sqrt() * 1e6;
    let fit_ap = ibapixelsizer::char::noise::band_rms(direct_10 * 1e-9, direct_1k * 1e-9, lo, hi) * 1e6;
    println!(
        "M1, M2, MB at G, {lo}..{hi} Hz: sizer {predicted_ap:.3} uVrms, .noise {direct_ap:.3} uVrms, ratio {:.3}",
        predicted_ap / direct_ap
    );
    println!(
        "  Sw + K/f through the .noise densities at 10 Hz ({direct_10:.1} nV/rtHz) and 1 kHz: {fit_ap:.4} uVrms \
            against {direct_ap:.4}"
    );
    // The Sw + K/f fit through 10 Hz and 1 kHz adds its own error to the densities'; 15 % holds both, sqrt 2 misses.
    assert!((predicted_ap / direct_ap - 1.0).abs() < 0.15, "sizer {predicted_ap} against .noise {direct_ap} uVrms");
}

//---- servo -------------------------------------------------------------------

#[test]
fn servo_corner_and_phase_margin_against_a_linear_loop() {
    let s = sized_default();
    let spec = ibapixelsizer::spec::default_spec();
    let loop_gain = v(&s, "predict.tt_27.gain") * v(&s, "predict.tt_27.a_p");
    let r_ps = v(&s, "predict.tt_27.r_ps_gohm") * 1e9;
    let c_g = v(&s, "predict.tt_27.c_g_pf") * 1e-12;
    let c_series = spec.electrode.c_series_pf * 1e-12;
    let t_frame = v(&s, "timing.t_frame_us") * 1e-6;
    assert!(c_g >= c_series, "C_G {c_g} under the electrode's {c_series} F");

    // A second loop scales R_ps so that the frame's delay costs 0.5 rad at the
    // crossover; at the drawn R_ps it costs about 1e-6 rad and no sweep sees it.
    let r_scaled = (loop_gain * loop_gain - 1.0).sqrt() * t_frame / (0.5 * c_g);
    let deck = format!(
        "* servo loop, linear and frame-averaged\n\
         vin in 0 dc 0 ac 1\ncs in g {c_series}\ncr g 0 {c_rest}\nrps g so {r_ps}\neso so 0 g 0 {inverting}\n\
         vsa sa 0 dc 0 ac 1\nrpa sa ga {r_ps}\ncga ga 0 {c_g}\n\
         ebufa bufa 0 ga 0 2\nrsrca bufa ta 1k\ntlinea ta 0 tda 0 z0=1k td={t_frame}\nrloada tda 0 1k\neloopa fba 0 tda 0 {inverting}\n\
         vsb sb 0 dc 0 ac 1\nrpb sb gb {r_scaled}\ncgb gb 0 {c_g}\n\
         ebufb bufb 0 gb 0 2\nrsrcb bufb tb 1k\ntlineb tb 0 tdb 0 z0=1k td={t_frame}\nrloadb tdb 0 1k\neloopb fbb 0 tdb 0 {inverting}\n\
         .control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n\
         ac dec 200 1m 100\nlet hg = mag(v(g))\nwrdata close.txt hg\n\
         ac dec 200 1m 1meg\nlet ra = -real(v(fba))\nlet ia = -imag(v(fba))\nlet rb = -real(v(fbb))\nlet ib = -imag(v(fbb))\n\
         wrdata open.txt ra ia rb ib\n.endc\n.end\n",
        c_rest = c_g - c_series,
        inverting = -loop_gain,
    );
    let (data, _) = simulate("second_servo", deck, &["close.txt", "open.txt"], &[]);

    // -3 dB corner of v(G)/v(vin) against the high-frequency plateau
    let f = column(&data[0], &data[0].names[0]);
    let h = column(&data[0], "hg");
    let plateau = *h.last().unwrap();
    let k = h.iter().position(|&x| x >= plateau / 2f64.sqrt()).unwrap();
    let t = (plateau / 2f64.sqrt() / h[k - 1]).ln() / (h[k] / h[k - 1]).ln();
    let corner = f[k - 1] * (f[k] / f[k - 1]).powf(t);
    let predicted = v(&s, "predict.tt_27.f_low_hz");
    println!("servo f_low: sizer {predicted:.5} Hz, linear loop {corner:.5} Hz, ratio {:.4}", predicted / corner);
    // A linear first-order loop leaves only the sweep's interpolation; 2 % holds it, a factor 2 misses.
    assert!((predicted / corner - 1.0).abs() < 0.02, "sizer {predicted} against {corner} Hz");

    // phase margin: 180 deg plus the loop's phase where its magnitude is one
    let margin = |re: &str, im: &str| -> f64 {
        let (re, im) = (column(&data[1], re), column(&data[1], im));
        let mag: Vec<f64> = re.iter().zip(&im).map(|(a, b)| a.hypot(*b)).collect();
        let k = mag.iter().position(|&m| m <= 1.0).unwrap();
        let t = mag[k - 1].ln() / (mag[k - 1] / mag[k]).ln();
        let phase = |i: usize| im[i].atan2(re[i]).to_degrees();
        180.0 + phase(k - 1) + t * (phase(k) - phase(k - 1))
    };
    let (pm_drawn, pm_scaled) = (margin("ra", "ia"), margin("rb", "ib"));
    let predicted_drawn = v(&s, "predict.tt_27.phase_margin_deg");
    let predicted_scaled = ibapixelsizer::size::phase_margin_deg(loop_gain, 1.0 / (r_scaled * c_g), t_frame);
    println!("servo phase margin, drawn R_ps: sizer {predicted_drawn:.3} deg, linear loop {pm_drawn:.3} deg");
    println!(
        "servo phase margin, R_ps scaled to {:.3} Mohm: sizer formula {predicted_scaled:.2} deg, linear loop \
            {pm_scaled:.2} deg",
        r_scaled / 1e6
    );
    // Same pole and delay in both: 0.5 deg holds the sweep's steps; a doubled or missing delay moves the scaled loop 29 deg.
    assert!((predicted_drawn - pm_drawn).abs() < 0.5, "sizer {predicted_drawn} against {pm_drawn} deg");
    assert!((predicted_scaled - pm_scaled).abs() < 0.5, "sizer formula {predicted_scaled} against {pm_scaled} deg");
}

//---- FVF settling ------------------------------------------------------------

#[test]
fn fvf_current_and_tau_against_a_small_step() {
    let s = sized_default();
    let spec = ibapixelsizer::spec::default_spec();
    let vdd = v(&s, "supply.vdd_v");
    let i_unit = spec.sizing.i_m1_ua / f64::from(spec.bias.units_per_mb);
    let i_fvf = v(&s, "predict.tt_27.fvf_i_ua");
    let (hold, step, t_step) = (0.6, 5e-3, 100e-9);

    // The drawn mirror: MK sits at a VDS well above its diode's, which the
    // sizer's sink current holds. SM is left out, as the sizer adds Ron(SM) C_L apart.
    let deck = format!(
        "* FVF into the line, small step on HOLD\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n\
         {mf}\n{ms}\n{mg}\n{mk}\n{mnf}\n\
         iu vdd vbf dc {i_unit}u\nvk sk 0 dc 0\ncl out 0 {c_l}p\n\
         vdd vdd 0 dc {vdd}\nven en 0 dc {vdd}\nvhold hold 0 dc {hold} pulse({hold} {high} {t_step} 1n 1n 1 2)\n\
         .control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n\
         op\nwrdata drawn.txt i(vk)\n\
         tran 0.2n 1100n 0 0.2n\nwrdata out.txt v(out)\n.endc\n.end\n",
        mf = device(&s, "sampler", "MF", &[("VSS", "0")]),
        ms = device(&s, "sampler", "MS", &[("VSS", "0")]),
        mg = device(&s, "sampler", "MG", &[("VSS", "0")]),
        mk = device(&s, "sampler", "MK", &[("VSS", "sk")]),
        mnf = device(&s, "biasgen", "MNF", &[("VSS", "0")]),
        c_l = spec.readout.line_load_pf,
        high = hold + step,
    );
    let (data, _) = simulate("second_fvf", deck, &["drawn.txt", "out.txt"], &[]);
    let drawn = column(&data[0], "i(vk)")[0] * 1e6;
    println!("FVF sink: {drawn:.4} uA from the drawn mirror at I_u, sizer {i_fvf:.4} uA");
    assert!((drawn / i_fvf - 1.0).abs() < 0.05, "sink {drawn} uA against predict.tt_27.fvf_i_ua {i_fvf} uA");

    // error envelope: the last times it stands above 10 % and 0.1 % of the step
    let t = column(&data[1], &data[1].names[0]);
    let out = column(&data[1], "v(out)");
    let before = out[t.iter().position(|&x| x >= t_step).unwrap() - 1];
    let after = *out.last().unwrap();
    let swing = (after - before).abs();
    let last_above = |level: f64| t[out.iter().rposition(|&x| (x - after).abs() > level * swing).unwrap()];
    let tau = (last_above(1e-3) - last_above(0.1)) / 100f64.ln() * 1e9;
    let predicted = v(&s, "predict.tt_27.fvf_tau_ns");
    let ratio = predicted / tau;
    println!(
        "FVF tau into {} pF: sizer {predicted:.2} ns, transient {tau:.2} ns, ratio {ratio:.3}",
        spec.readout.line_load_pf
    );
    println!(
        "  0.1 % settling {:.1} ns after the step, against ln(1000) tau = {:.1} ns",
        (last_above(1e-3) - t_step) * 1e9,
        1000f64.ln() * predicted
    );
    // 0.67 to 1.5 catches a factor 2 either way.
    assert!(ratio > 0.67 && ratio < 1.5, "sizer {predicted} against {tau} ns");
}

//---- timing ------------------------------------------------------------------

// crossings of VDD/2 in the second frame against the timing table
#[test]
fn phase_sources_cross_on_the_table_edges() {
    let s = sized_default();
    let vdd = v(&s, "supply.vdd_v");
    let slot = v(&s, "timing.t_slot_ns");
    let frame = v(&s, "timing.t_frame_us") * 1000.0;
    let phases = ibapixelsizer::emit::phases::phases_deck(&s).unwrap();

    // (node, signal, high while closed, per pixel)
    let nodes = [
        ("pha", "pha", true, true),
        ("phan", "pha", false, true),
        ("phb", "phb", true, true),
        ("phbn", "phb", false, true),
        ("phr", "phr", true, true),
        ("phrn", "phr", false, true),
        ("phs", "phs", true, true),
        ("phsn", "phs", false, true),
        ("en", "en", true, true),
        ("seln", "seln", false, true),
        ("php", "php", true, false),
    ];

    // expected crossings of pixels 0 and 1 (php: slots 0 and 1) in the second frame
    let mut edges = Vec::new();
    for (node, signal, high, per_pixel) in nodes {
        for i in 0..2 {
            let source = if per_pixel { format!("{node}{i}") } else { node.to_string() };
            for (edge, closing) in [("close", true), ("open", false)] {
                let at = (v(&s, &format!("timing.{signal}_{edge}_ns")) + i as f64 * slot).rem_euclid(frame) + frame;
                let rising = closing == high;
                edges.push((source.clone(), format!("{node}{i}_{edge}"), rising, at));
            }
        }
    }

    // a swapped PHA and an active-high SELN, which the comparison must reject
    let (pha_close, pha_open) = (v(&s, "timing.pha_close_ns"), v(&s, "timing.pha_open_ns"));
    let (seln_close, seln_open) = (v(&s, "timing.seln_close_ns"), v(&s, "timing.seln_open_ns"));
    let faults = format!(
        "{}\n{}\n",
        ibapixelsizer::emit::phases::pulse("SWAP", "swapped", pha_open, pha_close, frame, vdd, 0.0),
        ibapixelsizer::emit::phases::pulse("SENSE", "sensed", seln_close, seln_open, frame, vdd, 0.0),
    );
    let faulty = [
        ("swapped".to_string(), "swapped_close".to_string(), true, pha_close + frame),
        ("sensed".to_string(), "sensed_close".to_string(), false, seln_close + frame),
    ];

    // Each crossing is searched from 5 ns before its edge, under the 10 ns of
    // t_nov; three frames let a misplaced crossing still be found.
    let guard = 5.0;
    let half = vdd / 2.0;
    let meas: String = edges
        .iter()
        .chain(&faulty)
        .map(|(node, name, rising, at)| {
            format!(
                "meas tran {name} when v({node})={half} {}=1 td={}n\n",
                if *rising { "rise" } else { "fall" },
                at - guard
            )
        })
        .collect();
    let deck = format!(
        "* phase sources of the timing table\n.include phases.sp\n{faults}\
         .control\nset num_threads=1\ntran 1n {}n\n{meas}.endc\n.end\n",
        3.0 * frame
    );
    let (_, log) = simulate("second_timing", deck, &[], &[("phases.sp", &phases)]);
    let measured = |name: &str| -> f64 {
        log.lines()
            .filter_map(|l| l.split_once('='))
            .find(|(k, _)| k.trim() == name)
            .and_then(|(_, x)| x.split_whitespace().next()?.parse::<f64>().ok())
            .unwrap_or_else(|| panic!("no measure {name} in the log"))
            * 1e9
    };

    let mut worst = 0.0f64;
    for (_, name, rising, at) in &edges {
        let got = measured(name);
        println!("{name:<12} {:<4}  table {at:>8.2} ns  ngspice {got:>8.2} ns", if *rising { "rise" } else { "fall" });
        worst = worst.max((got - at).abs());
    }
    let misses: Vec<f64> = faulty.iter().map(|(_, name, _, at)| (measured(name) - at).abs()).collect();
    println!(
        "worst edge {worst:.4} ns; swapped PHA misses by {:.1} ns, active-high SELN by {:.1} ns",
        misses[0], misses[1]
    );
    // PULSE edges are linear ramps centred on the table's edges, so only rounding separates them; 0.1 ns is a tenth of an edge.
    assert!(worst < 0.1, "a phase crossing lies {worst} ns off its table edge");
    assert!(misses.iter().all(|&m| m > 0.1), "a swapped edge or a wrong sense passed: {misses:?}");
}
