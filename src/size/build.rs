//------------------------------------------------------------------------------
// build.rs  the cells of the pixel from their sizes
//------------------------------------------------------------------------------

use super::biasgen::Units;
use super::cells::{
    BIASGEN_PORTS, Cell, Device, INTEGRATOR_PORTS, MODEL_CMIM, PIXEL_PORTS, SAMPLER_PORTS, SERVO_PORTS, SwitchChoice,
    SwitchStyle, pixel_ports_in_use, ports_in_use,
};
use super::headroom::Headroom;
use super::integrator::{Drawn, Integrator};
use super::lookup::{Mos, draw};
use super::sampler::Fvf;
use super::servo::Servo;
use super::switches::SWITCH_L_UM;
use super::tables::Kind;
use super::trace::Tracer;
use crate::num::fmt_num;

/// Switch fingers by name.
pub struct SwitchSizes {
    pub sa: f64,
    pub sb: f64,
    pub sr: f64,
    pub ss: f64,
    pub sm: f64,
    pub mg: f64,
    pub precharge: f64,
    pub narrow_um: f64,
    /// how SA, SB, SR and SS are drawn
    pub choices: Vec<SwitchChoice>,
}

impl SwitchSizes {
    /// A switch without a choice is drawn as a transmission gate.
    pub fn style(&self, name: &str) -> SwitchStyle {
        self.choices.iter().find(|c| c.name == name).map(|c| c.style).unwrap_or(SwitchStyle::Gate)
    }
}

fn mos<'a>(name: &'a str, kind: Kind, nets: [&'a str; 4], d: &Drawn, ng_from: &str, l_from: &str) -> Mos<'a> {
    Mos {
        name,
        kind,
        nets,
        finger_um: d.finger_um,
        ng: d.ng,
        l_um: d.l_um,
        ng_from: ng_from.to_string(),
        l_from: l_from.to_string(),
    }
}

fn switch<'a>(name: &'a str, kind: Kind, nets: [&'a str; 4], ng: f64, sw: &SwitchSizes, why: &str) -> Mos<'a> {
    Mos {
        name,
        kind,
        nets,
        finger_um: sw.narrow_um,
        ng,
        l_um: SWITCH_L_UM,
        ng_from: why.to_string(),
        l_from: "least L of the tables; switches are drawn short".to_string(),
    }
}

fn mim(t: &mut Tracer, devices: &mut Vec<Device>, name: &str, nets: [&str; 2], side: f64, units: f64, pf_key: &str) {
    let eq =
        "square cap_cmim unit, a quarter of sampler.chold_pf: Ca s^2 + 4 Cp s = C_unit, on the 5 nm grid".to_string();
    let _ = pf_key;
    t.add(&format!("{name}.w"), side, "um", &eq, &[]);
    t.add(&format!("{name}.l"), side, "um", &eq, &[]);
    let m_from = format!("unit cap_cmims in an array: round({pf_key} / C_unit)");
    t.add(&format!("{name}.m"), units, "", &m_from, &[]);
    devices.push(Device {
        name: name.to_string(),
        model: MODEL_CMIM.to_string(),
        nets: nets.iter().map(|s| s.to_string()).collect(),
        params: vec![("w".into(), side), ("l".into(), side), ("m".into(), units)],
    });
}

fn cell(name: &str, ports: &[&str], devices: Vec<Device>) -> Cell {
    Cell { name: name.to_string(), ports: ports.iter().map(|s| s.to_string()).collect(), devices }
}

/// A switch from `a` to `b`: its NMOS on `clock`, and its PMOS on `clock_n`
/// where it is drawn as a transmission gate.
#[allow(clippy::too_many_arguments)]
fn switch_pair(
    t: &mut Tracer,
    d: &mut Vec<Device>,
    name: &str,
    [a, b]: [&str; 2],
    [clock, clock_n]: [&str; 2],
    ng: f64,
    sw: &SwitchSizes,
    why: &str,
) {
    let (n, p) = (format!("{name}N"), format!("{name}P"));
    match sw.style(name) {
        SwitchStyle::Gate => {
            draw(t, d, switch(&n, Kind::N, [a, clock, b, "VSS"], ng, sw, why));
            draw(t, d, switch(&p, Kind::P, [a, clock_n, b, "VDD"], ng, sw, why));
        }
        SwitchStyle::NmosOnly => {
            let alone =
                "least fingers of an NMOS alone with Ron <= bound / 1.2 over INT's range at every judged corner";
            draw(t, d, switch(&n, Kind::N, [a, clock, b, "VSS"], ng, sw, alone));
        }
    }
}

//---- cells -------------------------------------------------------------------

pub fn integrator(t: &mut Tracer, it: &Integrator, m2: &Drawn, sw: &SwitchSizes, mims: &super::budget::Mims) -> Cell {
    let mut d = Vec::new();
    let search = "least-area search on rows 2 and 3 (integrator.area_um2)";
    draw(t, &mut d, mos("M1", Kind::N, ["D1", "G", "S1", "VSS"], &it.m1, search, search));
    draw(
        t,
        &mut d,
        mos(
            "M2",
            Kind::N,
            ["D", "VCAS", "D1", "VSS"],
            m2,
            "fingers for sizing.gm_id_m2_per_v",
            "least L with gm/gds >= 20 at every judged corner",
        ),
    );
    let mb = it.mb();
    draw(
        t,
        &mut d,
        mos(
            "MB",
            Kind::P,
            ["D", "VB", "VDD", "VDD"],
            &mb,
            &format!("{} unit fingers: {search}", fmt_num(it.m)),
            search,
        ),
    );
    let (a, b, r) = (
        "least: carries the integration current only",
        "least: carries D's current while SA is open",
        "least fingers with Ron <= SR.ron_max_kohm / 1.2 at every judged corner",
    );
    switch_pair(t, &mut d, "SA", ["INT", "D"], ["PHA", "PHAN"], sw.sa, sw, a);
    switch_pair(t, &mut d, "SB", ["VRST", "D"], ["PHB", "PHBN"], sw.sb, sw, b);
    switch_pair(t, &mut d, "SR", ["VRST", "INT"], ["PHR", "PHRN"], sw.sr, sw, r);
    mim(t, &mut d, "Cint", ["INT", "VSS"], mims.side_um, mims.cint_units, "integrator.cint_pf");
    let ports = ports_in_use(&INTEGRATOR_PORTS, &d);
    Cell { name: "integrator".to_string(), ports, devices: d }
}

pub fn sampler(t: &mut Tracer, fvf: &Fvf, sw: &SwitchSizes, mims: &super::budget::Mims) -> Cell {
    let mut d = Vec::new();
    let ss = "least fingers with Ron (Cint series Chold) <= t_track / ln(1000) / 1.2 at every judged corner";
    switch_pair(t, &mut d, "SS", ["HOLD", "INT"], ["PHS", "PHSN"], sw.ss, sw, ss);
    mim(t, &mut d, "Chold", ["HOLD", "VSS"], mims.side_um, mims.chold_units, "sampler.chold_pf");
    draw(
        t,
        &mut d,
        mos(
            "MF",
            Kind::P,
            ["X", "HOLD", "OUT", "OUT"],
            &fvf.mf,
            "I / (ID/W at sampler.gm_id_follower_per_v), whole fingers",
            "spec sampler.follower_l_um",
        ),
    );
    draw(
        t,
        &mut d,
        mos(
            "MS",
            Kind::P,
            ["OUT", "X", "VDD", "VDD"],
            &fvf.ms,
            "I / (ID/W at sampler.gm_id_shunt_per_v), whole fingers",
            "spec sampler.shunt_l_um",
        ),
    );
    draw(
        t,
        &mut d,
        switch(
            "MG",
            Kind::N,
            ["X", "EN", "Y", "VSS"],
            sw.mg,
            sw,
            "least: in series with the sink, it drops I(FVF) Ron of a few mV",
        ),
    );
    draw(
        t,
        &mut d,
        mos(
            "MK",
            Kind::N,
            ["Y", "VBF", "VSS", "VSS"],
            &fvf.sink,
            "fingers of the biasgen's VBF diode, one per I_u of the FVF's current (fvf.i_ua)",
            "FVF search of the least current: the VBF mirror's L",
        ),
    );
    draw(
        t,
        &mut d,
        switch(
            "SM",
            Kind::P,
            ["COL", "SELN", "OUT", "VDD"],
            sw.sm,
            sw,
            "least fingers with Ron C_L <= tau_max / 10 at every judged corner",
        ),
    );
    let ports = ports_in_use(&SAMPLER_PORTS, &d);
    Cell { name: "sampler".to_string(), ports, devices: d }
}

/// PMOS pairs from `from` to `to`: in pair k, A from node k-1 and B from node k
/// meet at their sources, and both gates sit on node k, the pair's end towards
/// `to`. Current from `from` to `to` turns both on (B is a diode, A's VSG is the
/// pair's whole drop); the other way, B stays at VGS = 0 and A below it, so the
/// pair passes only B's off current. At zero bias each device's conductance is
/// that of a device at VGS = 0, so the sizer takes R_ps from the back-to-back
/// ladder's fixture, which tests/servo.rs holds to the drawn chain.
/// One well on `from` holds the chain, which starts there.
fn pseudo_chain(
    t: &mut Tracer,
    d: &mut Vec<Device>,
    prefix: &str,
    from: &str,
    to: &str,
    pairs: f64,
    unit: &Drawn,
    why: &str,
) {
    let n = pairs as usize;
    let nodes: Vec<String> = (0..=n)
        .map(|i| {
            if i == 0 {
                from.to_string()
            } else if i == n {
                to.to_string()
            } else {
                format!("{prefix}N{i}")
            }
        })
        .collect();
    for i in 1..=n {
        let mid = format!("{prefix}M{i}");
        let (a, b) = (format!("{prefix}A{i}"), format!("{prefix}B{i}"));
        let l_from = "the tables' longest L, for the least off current";
        let ma = Mos {
            name: &a,
            kind: Kind::P,
            nets: [&nodes[i - 1], &nodes[i], &mid, from],
            finger_um: unit.finger_um,
            ng: 1.0,
            l_um: unit.l_um,
            ng_from: why.to_string(),
            l_from: l_from.to_string(),
        };
        draw(t, d, ma);
        let mb = Mos {
            name: &b,
            kind: Kind::P,
            nets: [&nodes[i], &nodes[i], &mid, from],
            finger_um: unit.finger_um,
            ng: 1.0,
            l_um: unit.l_um,
            ng_from: why.to_string(),
            l_from: l_from.to_string(),
        };
        draw(t, d, mb);
    }
}

pub fn servo(t: &mut Tracer, sv: &Servo) -> Cell {
    let mut d = Vec::new();
    let why = "least-area servo search (residual and f_low with 20% margin)";
    draw(
        t,
        &mut d,
        mos("MT", Kind::P, ["T", "VBP", "VDD", "VDD"], &sv.tail, "one biasgen PMOS unit", "the biasgen unit's L"),
    );
    draw(t, &mut d, mos("MP1", Kind::P, ["A", "HOLD", "T", "T"], &sv.input, why, why));
    draw(t, &mut d, mos("MP2", Kind::P, ["SO", "VRST", "T", "T"], &sv.input, why, why));
    draw(t, &mut d, mos("MN1", Kind::N, ["A", "A", "VSS", "VSS"], &sv.load, why, why));
    draw(t, &mut d, mos("MN2", Kind::N, ["SO", "A", "VSS", "VSS"], &sv.load, why, why));
    pseudo_chain(
        t,
        &mut d,
        "R",
        "SO",
        "G",
        sv.pairs,
        &sv.pseudo,
        "least drawn area of the servo trade with f_low <= 0.8 limits.band_low_hz at every judged corner",
    );
    cell("servo", &SERVO_PORTS, d)
}

/// The pixel holds no devices of its own: MB's gate takes the line's VB.
pub fn pixel(subcells: &[&Cell]) -> Cell {
    Cell { name: "pixel".to_string(), ports: pixel_ports_in_use(&PIXEL_PORTS, subcells), devices: Vec::new() }
}

/// The pixel's subcircuit instances with every switch a transmission gate:
/// (instance, cell, nets in the cell's port order).
pub fn pixel_instances() -> Vec<(&'static str, &'static str, Vec<&'static str>)> {
    vec![
        (
            "XI",
            "integrator",
            vec![
                "G", "D1", "S1", "D", "INT", "VRST", "VCAS", "VB", "PHA", "PHAN", "PHB", "PHBN", "PHR", "PHRN", "VDD",
                "VSS",
            ],
        ),
        ("XS", "sampler", vec!["INT", "HOLD", "OUT", "COL", "PHS", "PHSN", "EN", "SELN", "VBF", "VDD", "VSS"]),
        ("XV", "servo", vec!["G", "HOLD", "VRST", "SO", "VBP", "VDD", "VSS"]),
    ]
}

/// A subcircuit instance of the pixel: instance, cell, nets in the cell's port order.
pub type Instance = (&'static str, &'static str, Vec<String>);

/// The pixel's subcircuit instances as sized. Each subcell's port meets the
/// pixel's net of its name.
pub fn pixel_instances_of(sizes: &super::cells::Sizes) -> Result<Vec<Instance>, String> {
    let mut out = Vec::new();
    for (inst, name) in [("XI", "integrator"), ("XS", "sampler"), ("XV", "servo")] {
        let c = sizes.cell(name).ok_or_else(|| format!("sizes: no cell {name} for the pixel's {inst}"))?;
        out.push((inst, name, c.ports.clone()));
    }
    Ok(out)
}

/// The line's bias generator from the chip's reference current into VBN: the VB
/// diode array and its feed, the servo tails' VBP, the VCAS stack, the FVF sinks'
/// VBF, the V_rst replica and buffer, and the line's precharge.
#[allow(clippy::too_many_arguments)]
pub fn biasgen(
    t: &mut Tracer,
    spec: &crate::spec::Spec,
    u: &Units,
    it: &Integrator,
    vcas: &super::biasgen::Vcas,
    head: &Headroom,
    buf: &super::vrst::Buffer,
    sw: &SwitchSizes,
) -> Cell {
    let n = |ng: f64, base: &Drawn| Drawn { ng: ng * base.ng, ..*base };
    let feed = (it.k_d * spec.sizing.i_m1_ua / u.i_ua).round();
    let unit = "the biasgen unit's L".to_string();
    let stack = "VCAS stack whose V(D1) strays least from sizing.m1_vds_v over the judged corners".to_string();
    let diode = format!("k_d = {} copies of MB's {} unit fingers", fmt_num(it.k_d), fmt_num(it.m));
    let vrst_l = "V_rst diode: L and current with the greatest least headroom margin".to_string();

    // name, type, nets, size, fingers from, L from
    #[rustfmt::skip]
    let rows: Vec<(&str, Kind, [&str; 4], Drawn, String, String)> = vec![
        ("MNREF", Kind::N, ["VBN", "VBN", "VSS", "VSS"], n(u.n_ref, &u.nmos),
            "round(bias.i_ref_ua / I_u) units".into(), unit.clone()),
        ("MNB", Kind::N, ["VB", "VBN", "VSS", "VSS"], n(feed, &u.nmos),
            "k_d I(MB) / I_u units: the VB diode's feed".into(), unit.clone()),
        ("MBD", Kind::P, ["VB", "VB", "VDD", "VDD"], it.diode(), diode, "MB's L".into()),
        ("MNP", Kind::N, ["VBP", "VBN", "VSS", "VSS"], u.nmos, "one unit into the PMOS diode".into(), unit.clone()),
        ("MPB", Kind::P, ["VBP", "VBP", "VDD", "VDD"], u.pmos,
            "one PMOS unit: the servo tails' reference".into(), unit.clone()),
        ("MPC", Kind::P, ["VCAS", "VBP", "VDD", "VDD"], u.pmos,
            "one PMOS unit: I_u into the VCAS stack".into(), unit.clone()),
        ("M2R", Kind::N, ["VCAS", "VCAS", "N1", "VSS"], vcas.m2r, stack.clone(), "M2's L".into()),
        ("MD", Kind::N, ["N1", "N1", "VSS", "VSS"], vcas.md, stack, "the same search".into()),
        ("MRV", Kind::P, ["VRR", "VRR", "VDD", "VDD"], head.diode, "one finger".into(), vrst_l),
        ("MPF", Kind::P, ["VBF", "VBP", "VDD", "VDD"], u.pmos, "one PMOS unit into the VBF diode".into(), unit.clone()),
        ("MNF", Kind::N, ["VBF", "VBF", "VSS", "VSS"], u.fvf_nmos,
            "one finger at I_u: the FVF sinks' and the V_rst replica's reference".into(), "the FVF sink's L".into()),
        ("MNR", Kind::N, ["VRI", "VBF", "VSS", "VSS"], n(head.n_rep, &u.fvf_nmos),
            "replica fingers with the greatest least headroom margin".into(), "the VBF diode's L".into()),
        ("MPR", Kind::P, ["VBR", "VBP", "VDD", "VDD"], u.pmos,
            "one PMOS unit into the V_rst buffer's diode".into(), unit),
        ("MNRB", Kind::N, ["VBR", "VBR", "VSS", "VSS"], u.vrst_nmos,
            "one finger at I_u: the V_rst buffer sink's reference".into(), "the V_rst buffer sink's L".into()),
    ];
    let mut d = Vec::new();
    for (name, kind, nets, size, ng_from, l_from) in &rows {
        draw(t, &mut d, mos(name, *kind, *nets, size, ng_from, l_from));
    }
    super::vrst::draw(t, &mut d, buf);
    let pre = "least fingers whose Ron C_L leaves B's residue under 1.1 x limits.crosstalk_db in t_precharge";
    draw(t, &mut d, switch("MPRE", Kind::N, ["COL", "PHP", "VSS", "VSS"], sw.precharge, sw, pre));
    cell("biasgen", &BIASGEN_PORTS, d)
}
