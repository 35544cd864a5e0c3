//------------------------------------------------------------------------------
// geometry.rs  shared geometry: plans, device templates, rings, rows and routing
//------------------------------------------------------------------------------

use crate::num::fmt_num;
use crate::size::{Device, MODEL_PMOS};
use crate::tech::{self, Layer};
use std::collections::BTreeMap;

//---- plan --------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    /// Whether `o` lies wholly inside
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && o.x1 <= self.x1 && self.y0 <= o.y0 && o.y1 <= self.y1
    }
    pub fn new(x0: i32, y0: i32, x1: i32, y1: i32) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    /// w x h centred on (cx, cy)
    pub fn centred(cx: i32, cy: i32, w: i32, h: i32) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx + w - w / 2, cy + h - h / 2)
    }
    pub fn grow(&self, d: i32) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    pub fn shift(&self, dx: i32, dy: i32) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn width(&self) -> i32 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i32 {
        self.y1 - self.y0
    }
    /// At least `space` away along x or y; corners count as near
    pub fn clear_of(&self, o: &Rect, space: i32) -> bool {
        o.x0 - self.x1 >= space || self.x0 - o.x1 >= space || o.y0 - self.y1 >= space || self.y0 - o.y1 >= space
    }
    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v.rem_euclid(tech::GRID) == 0)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i32,
    pub y: i32,
}

/// One PCell placement
#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub name: String,
    /// SG13_dev PCell: nmos, pmos or cmim
    pub pcell: String,
    /// Strings, as KLayout takes them
    pub params: Vec<(String, String)>,
    pub x: i32,
    pub y: i32,
    /// The kit PCell's Activ (MOS) or MIM (cmim) box, as this plan predicts it, in the
    /// cell's coordinates; the placed GDS is checked against it.
    pub expect: Rect,
    /// Predicted Metal1 strips of a MOS, empty for a cmim
    pub expect_m1: Vec<Rect>,
}

/// PCell placements for KLayout, and the shapes and labels that gds21 draws
/// around the placed devices.
#[derive(Debug, Clone, PartialEq)]
pub struct LayoutPlan {
    pub cell: String,
    pub placements: Vec<Placement>,
    pub boxes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub boundary: Rect,
    /// Labelled nets, for the report
    pub ports: Vec<String>,
    /// The cell's parts: name, the sizer's device footprint and the drawn area in um^2
    pub parts: Vec<(String, f64, f64)>,
}

impl LayoutPlan {
    pub fn devices_cell(&self) -> String {
        format!("{}_devices", self.cell)
    }
}

//---- device templates --------------------------------------------------------

pub(super) const PAD: i32 = 290; // via 190 + 2 x 50 enclosure (V1.c1, Vn.c1)
pub(super) const M2_PAD_LONG: i32 = 500; // 290 x 500 meets Mn.d (0.144 um^2)
pub(super) const TRACK_W: i32 = 290; // Metal2 track, Metal3 stub
pub(super) const PITCH: i32 = 500; // tracks and stubs, Mn.b space 210
pub(super) const MARGIN: i32 = 600; // device groups to rings
pub(super) const DEVICE_GAP: i32 = 600; // devices in a row
pub(super) const RING_W: i32 = 300; // guard-ring Activ and Metal1
pub(super) const RING_CONT_PITCH: i32 = 500; // guard-ring contacts
pub(super) const MIM_SPACE: i32 = 600; // MIM.b  space between cmim units
pub(super) const NARROW_PAD: i32 = 300; // PCell's Activ square on a narrow finger

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Term {
    D,
    G,
    S,
}

/// A MOS as the PCell draws it (device-local, origin at the Activ's lower-left), with
/// the terminal shapes this plan adds.
#[derive(Debug, Clone)]
pub(super) struct MosTemplate {
    pub(super) ng: i32,
    pub(super) wf: i32,
    pub(super) p: i32,
    pub(super) pmos: bool,
    /// One finger under 300 nm, on the PCell's 300 nm Activ pads
    pub(super) narrow: bool,
    /// Terminal shapes
    pub(super) boxes: Vec<(Layer, Rect)>,
    /// Metal2/Metal3 via per terminal
    pub(super) stubs: BTreeMap<Term, (i32, i32)>,
    /// Device and terminal extent, a PMOS's NWell included
    pub(super) bbox: Rect,
    /// The same without the NWell, for neighbours in one well
    pub(super) body: Rect,
    /// Metal1 source bar
    pub(super) source_bar: Rect,
}

pub(super) fn mos_template(d: &Device) -> Result<MosTemplate, String> {
    // finger sizes and grid checks
    let w = d.param("w").ok_or_else(|| format!("{}: no w", d.name))?;
    let l = d.param("l").ok_or_else(|| format!("{}: no l", d.name))?;
    let ng = d.param("ng").ok_or_else(|| format!("{}: no ng", d.name))?;
    if ng < 1.0 || ng.fract() != 0.0 {
        return Err(format!("{}: ng = {ng} is not a whole number >= 1", d.name));
    }
    let ng = ng as i32;
    let l_nm = (l * 1000.0).round() as i32;
    let wf_nm = (w * 1000.0 / ng as f64).round() as i32;
    if (w * 1000.0 / ng as f64 - wf_nm as f64).abs() > 1e-6 || l_nm % tech::GRID != 0 || wf_nm % (2 * tech::GRID) != 0 {
        return Err(format!(
            "{}: finger width {} um or length {} um is off the 10 nm / 5 nm grid",
            d.name,
            fmt_num(w / ng as f64),
            fmt_num(l)
        ));
    }
    // Under 300 nm the PCell contacts its one finger through 300 nm squares of
    // Activ at each end, 70 nm clear of the gate; the terminals then sit as on a
    // 300 nm finger.
    let narrow = wf_nm < NARROW_PAD;
    if narrow && ng != 1 {
        return Err(format!("{}: a finger of {wf_nm} nm needs ng = 1, not {ng}", d.name));
    }
    if !narrow && wf_nm < 500 {
        let why = "needs for a drain via, and it is not one finger under 300 nm";
        return Err(format!("{}: finger width {wf_nm} nm is below the 500 nm this template {why}", d.name));
    }

    // gate start and strip pitch of the kit's PCell
    let (gate_x0, p) = if narrow { (370, l_nm + 440) } else { (340, l_nm + 380) };
    let wf = wf_nm;
    let act_h = if narrow { NARROW_PAD } else { wf };

    // strip and gate centres, stub points
    let strip_cx = |k: i32| 150 + k * p;
    let gate_cx = |k: i32| gate_x0 + k * p + l_nm / 2;
    let mut boxes: Vec<(Layer, Rect)> = Vec::new();

    let x_s = strip_cx(0);
    let x_d = strip_cx(1);
    let x_g = if p >= 2 * PITCH { gate_cx(0) } else { x_d + PITCH };
    let y_mid = tech::snap(act_h / 2);
    let y_gate = act_h + 330;
    let y_src = -310;

    // sources: even strips to a Metal1 bar below
    let mut metal: Vec<(Term, Layer, Rect)> = Vec::new();
    let last_src = if ng % 2 == 0 { ng } else { ng - 1 };
    let (strip_y0, strip_y1) = strip_span(narrow, wf);
    for k in (0..=ng).step_by(2) {
        metal.push((Term::S, tech::METAL1, Rect::new(strip_cx(k) - 80, -420, strip_cx(k) + 80, strip_y0)));
    }
    let source_bar =
        Rect::new((strip_cx(0) - 80).min(x_s - PAD / 2), -420, (strip_cx(last_src) + 80).max(x_s + PAD / 2), -200);
    metal.push((Term::S, tech::METAL1, source_bar));
    boxes.push((tech::VIA1, Rect::centred(x_s, y_src, tech::VIA_SIZE, tech::VIA_SIZE)));

    // drains: odd strips joined on Metal2
    let drains: Vec<i32> = (1..=ng).step_by(2).map(strip_cx).collect();
    // A narrow finger's pad alone must meet M1.d (0.09 um^2), so it is wider.
    let drain_pad_w = if narrow { PAD + 40 } else { PAD };
    for &cx in &drains {
        metal.push((Term::D, tech::METAL1, Rect::centred(cx, y_mid, drain_pad_w, PAD)));
        boxes.push((tech::VIA1, Rect::centred(cx, y_mid, tech::VIA_SIZE, tech::VIA_SIZE)));
    }
    if drains.len() > 1 {
        let bar = Rect::new(drains[0] - PAD / 2, y_mid - PAD / 2, drains[drains.len() - 1] + PAD / 2, y_mid + PAD / 2);
        metal.push((Term::D, tech::METAL2, bar));
    }

    // gates: GatPoly bar, Cont on each gate, Metal1 bar (Cnt.d, Cnt.e, M1.c1)
    let g_first = gate_cx(0);
    let g_last = gate_cx(ng - 1);
    let poly_x0 = gate_x0.min(g_first - 150).min(x_g - 200);
    let poly_x1 = (gate_x0 + (ng - 1) * p + l_nm).max(g_last + 150).max(x_g + 200);
    boxes.push((tech::GATPOLY, Rect::new(poly_x0, act_h + 170, poly_x1, act_h + 480)));
    if narrow {
        boxes.push((tech::GATPOLY, Rect::new(gate_x0, NARROW_PAD, gate_x0 + l_nm, act_h + 170)));
    }
    for k in 0..ng {
        boxes.push((tech::CONT, Rect::new(gate_cx(k) - 80, act_h + 250, gate_cx(k) + 80, act_h + 410)));
    }
    metal.push((
        Term::G,
        tech::METAL1,
        // 400 nm wide at least, for M1.d (0.09 um^2 at 260 nm tall).
        Rect::new((g_first - 80).min(x_g - 200), act_h + 200, (g_last + 80).max(x_g + 200), act_h + 460),
    ));
    boxes.push((tech::VIA1, Rect::centred(x_g, y_gate, tech::VIA_SIZE, tech::VIA_SIZE)));

    // Metal2 pads at the three stubs; Via2 and the Metal3 stub come with the route.
    let mut stubs = BTreeMap::new();
    stubs.insert(Term::S, (x_s, y_src));
    stubs.insert(Term::D, (x_d, y_mid));
    stubs.insert(Term::G, (x_g, y_gate));
    for (&term, &(x, y)) in &stubs {
        metal.push((term, tech::METAL2, Rect::centred(x, y, PAD, M2_PAD_LONG)));
    }

    // terminal clearances, the PCell's strips included
    let mut checked = metal.clone();
    for k in 0..=ng {
        let term = if k % 2 == 0 { Term::S } else { Term::D };
        checked.push((term, tech::METAL1, Rect::new(70 + k * p, strip_y0, 230 + k * p, strip_y1)));
    }
    for (i, (ta, la, a)) in checked.iter().enumerate() {
        for (tb, lb, b) in &checked[i + 1..] {
            let space = if *la == tech::METAL1 { tech::M1_SPACE } else { tech::MN_SPACE };
            if ta != tb && la == lb && !a.clear_of(b, space) {
                return Err(format!(
                    "{}: its {:?} and {:?} shapes on {}/{} come closer than {} nm at a finger width of {} um",
                    d.name,
                    ta,
                    tb,
                    la.layer,
                    la.datatype,
                    space,
                    fmt_num(wf as f64 / 1000.0)
                ));
            }
        }
    }
    boxes.extend(metal.iter().map(|&(_, layer, r)| (layer, r)));

    // The PCell's own extent: Activ and the gate poly; a PMOS adds its pSD (0.18 um
    // beside the Activ, 0.3 um above and below) and its NWell (0.31 um around).
    let activ = Rect::new(0, 0, ng * p + 300, act_h);
    let endcap = (act_h - wf) / 2 - 180;
    let mut body = activ.union(&Rect::new(gate_x0, endcap, gate_x0 + (ng - 1) * p + l_nm, act_h - endcap));
    for (_, r) in &boxes {
        body = body.union(r);
    }
    let pmos = d.model == MODEL_PMOS;
    if pmos {
        body = body.union(&Rect::new(activ.x0 - 180, activ.y0 - 300, activ.x1 + 180, activ.y1 + 300));
    }
    let bbox = if pmos { body.union(&activ.grow(310)) } else { body };
    Ok(MosTemplate { ng, wf, p, pmos, narrow, boxes, stubs, bbox, body, source_bar })
}

/// Bottom and top of the PCell's Metal1 strips: a narrow finger's keep 20 nm inside
/// its Activ pads, or lie within 5 nm of the channel's edge where that is closer
fn strip_span(narrow: bool, wf: i32) -> (i32, i32) {
    if narrow {
        let y0 = 20.min((NARROW_PAD - wf) / 2);
        (y0, NARROW_PAD - y0)
    } else {
        (0, wf)
    }
}

impl MosTemplate {
    fn activ(&self) -> Rect {
        Rect::new(0, 0, self.ng * self.p + 300, if self.narrow { NARROW_PAD } else { self.wf })
    }
    fn strips(&self) -> Vec<Rect> {
        let (y0, y1) = strip_span(self.narrow, self.wf);
        (0..=self.ng).map(|k| Rect::new(70 + k * self.p, y0, 230 + k * self.p, y1)).collect()
    }
}

//---- guard rings and via stacks ----------------------------------------------

/// A closed guard ring of Activ with contacts and Metal1 around `inner` (the ring's
/// inner edge). `ptap`: pSD over it (substrate tie); otherwise an NWell tie.
pub(super) fn ring(inner: Rect, ptap: bool, boxes: &mut Vec<(Layer, Rect)>) -> Rect {
    let outer = inner.grow(RING_W);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0), // bottom
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1), // top
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1), // left
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1), // right
    ];
    for s in &sides {
        boxes.push((tech::ACTIV, *s));
        boxes.push((tech::METAL1, *s));
    }
    if ptap {
        for s in &sides {
            boxes.push((tech::PSD, s.grow(tech::PSD_ENC_PACT_PWELL)));
        }
    }
    // contacts on the centre lines, 300 nm clear of corners
    let half = RING_W / 2;
    tie_contacts(outer.x0 + 300, outer.x1 - 300, outer.y0 + half, true, boxes);
    tie_contacts(outer.x0 + 300, outer.x1 - 300, outer.y1 - half, true, boxes);
    tie_contacts(inner.y0 + 300, inner.y1 - 300, outer.x0 + half, false, boxes);
    tie_contacts(inner.y0 + 300, inner.y1 - 300, outer.x1 - half, false, boxes);
    outer
}

/// Contacts on a tie's centre line from `from` to `to`, centred, at the ring's pitch
pub(super) fn tie_contacts(from: i32, to: i32, fixed: i32, horizontal: bool, boxes: &mut Vec<(Layer, Rect)>) {
    let c = tech::CONT_SIZE;
    let span = to - from;
    if span < c {
        return;
    }
    let n = (span - c) / RING_CONT_PITCH + 1;
    let start = tech::snap(from + (span - (n - 1) * RING_CONT_PITCH - c) / 2);
    for i in 0..n {
        let a = start + i * RING_CONT_PITCH;
        let r = if horizontal {
            Rect::new(a, fixed - c / 2, a + c, fixed + c / 2)
        } else {
            Rect::new(fixed - c / 2, a, fixed + c / 2, a + c)
        };
        boxes.push((tech::CONT, r));
    }
}

/// Via stack, Metal(from) to Metal(to), levels 1..5
pub(super) fn via_stack(x: i32, y: i32, from: usize, to: usize, boxes: &mut Vec<(Layer, Rect)>) {
    let metals = [tech::METAL1, tech::METAL2, tech::METAL3, tech::METAL4, tech::METAL5];
    let vias = [tech::VIA1, tech::VIA2, tech::VIA3, tech::VIA4];
    for lvl in from..=to {
        // Pads of Metal2-4 meet the area rule (Mn.d) with 290 x 500.
        let r =
            if lvl == 1 || lvl == 5 { Rect::centred(x, y, PAD, PAD) } else { Rect::centred(x, y, M2_PAD_LONG, PAD) };
        boxes.push((metals[lvl - 1], r));
        if lvl < to {
            boxes.push((vias[lvl - 1], Rect::centred(x, y, tech::VIA_SIZE, tech::VIA_SIZE)));
        }
    }
}

//---- rows of devices ---------------------------------------------------------

pub(super) struct PlacedMos {
    pub(super) dev: Device,
    pub(super) t: MosTemplate,
    pub(super) x: i32,
    pub(super) y: i32,
}

impl PlacedMos {
    pub(super) fn stub(&self, term: Term) -> (i32, i32) {
        let (x, y) = self.t.stubs[&term];
        (x + self.x, y + self.y)
    }
    pub(super) fn net(&self, term: Term) -> &str {
        // nets: d g s b
        match term {
            Term::D => &self.dev.nets[0],
            Term::G => &self.dev.nets[1],
            Term::S => &self.dev.nets[2],
        }
    }
}

pub(super) fn place_row(
    devs: &[&Device],
    x_start: i32,
    y_row: i32,
    avoid: &[(i32, i32, i32)],
    track_y: &BTreeMap<String, i32>,
    up: bool,
) -> Result<Vec<PlacedMos>, String> {
    place_row_gap(devs, x_start, y_row, avoid, track_y, up, DEVICE_GAP)
}

/// place_row with `gap` between device bodies
pub(super) fn place_row_gap(
    devs: &[&Device],
    x_start: i32,
    y_row: i32,
    avoid: &[(i32, i32, i32)],
    track_y: &BTreeMap<String, i32>,
    up: bool,
    gap: i32,
) -> Result<Vec<PlacedMos>, String> {
    let spans: Vec<StubSpan> = avoid.iter().map(|&(x, lo, hi)| (x, lo, hi, String::new())).collect();
    place_row_spans(devs, x_start, y_row, &spans, track_y, up, gap, false)
}

/// place_row_gap where a stub may meet a drawn stub of its own net at the same x:
/// the two Metal3 stubs merge into one line and share the track's Via2
#[allow(clippy::too_many_arguments)]
pub(super) fn place_row_sharing(
    devs: &[&Device],
    x_start: i32,
    y_row: i32,
    avoid: &[StubSpan],
    track_y: &BTreeMap<String, i32>,
    up: bool,
    gap: i32,
) -> Result<Vec<PlacedMos>, String> {
    place_row_spans(devs, x_start, y_row, avoid, track_y, up, gap, true)
}

#[allow(clippy::too_many_arguments)]
fn place_row_spans(
    devs: &[&Device],
    x_start: i32,
    y_row: i32,
    avoid: &[StubSpan],
    track_y: &BTreeMap<String, i32>,
    up: bool,
    gap: i32,
    share: bool,
) -> Result<Vec<PlacedMos>, String> {
    // avoid: (x, y_lo, y_hi, net) of Metal3 stubs already drawn; a new stub keeps a
    // pitch away from any whose span it overlaps. Only the first device keeps its
    // NWell off the ring; the PMOS after it share the ring's well, so bodies set
    // their gaps.
    let mut out: Vec<PlacedMos> = Vec::new();
    let mut x_next = x_start;
    for d in devs {
        let t = mos_template(d)?;
        let mut x = if out.is_empty() { x_next - t.bbox.x0 } else { x_next - t.body.x0 };
        // Slide right in 5 nm steps until no stub of this device meets a drawn stub.
        let mut tries = 0;
        loop {
            let mut clash = false;
            for (term, &(sx, sy)) in &t.stubs {
                let net = match term {
                    Term::D => &d.nets[0],
                    Term::G => &d.nets[1],
                    Term::S => &d.nets[2],
                };
                let Some(&ty) = track_y.get(net.as_str()) else { continue };
                let sy = sy + y_row;
                let (lo, hi) = if up { (sy, ty) } else { (ty, sy) };
                for (ax, alo, ahi, anet) in avoid {
                    let xx = sx + x;
                    let shared = share && xx == *ax && anet == net;
                    if (xx - ax).abs() < PITCH && lo - TRACK_W <= *ahi && *alo <= hi + TRACK_W && !shared {
                        clash = true;
                    }
                }
            }
            if !clash {
                break;
            }
            x += tech::GRID;
            tries += 1;
            if tries > 4000 {
                return Err(format!("{}: no place for its stubs within 20 um", d.name));
            }
        }
        x_next = x + t.body.x1 + gap;
        out.push(PlacedMos { dev: (*d).clone(), t, x, y: y_row });
    }
    Ok(out)
}

//---- shared drawing ----------------------------------------------------------

/// A Metal3 stub: x, lowest y, highest y, net
pub(super) type StubSpan = (i32, i32, i32, String);

/// The PCell placement of a placed MOS
pub(super) fn mos_placement(pm: &PlacedMos) -> Placement {
    let params = vec![
        ("w".to_string(), format!("{}u", fmt_num(pm.dev.param("w").unwrap()))),
        ("l".to_string(), format!("{}u", fmt_num(pm.dev.param("l").unwrap()))),
        ("ng".to_string(), format!("{}", pm.t.ng)),
    ];
    Placement {
        name: pm.dev.name.clone(),
        pcell: if pm.t.pmos { "pmos" } else { "nmos" }.to_string(),
        params,
        x: pm.x,
        y: pm.y,
        expect: pm.t.activ().shift(pm.x, pm.y),
        expect_m1: pm.t.strips().iter().map(|r| r.shift(pm.x, pm.y)).collect(),
    }
}

/// The PCell placement of one cmim, lower-left MIM corner at (x, y)
pub(super) fn cmim_placement(cell: &str, name: &str, d: &Device, x: i32, y: i32) -> Result<Placement, String> {
    let (w, l) = (d.param("w").unwrap_or(0.0), d.param("l").unwrap_or(0.0));
    let (w_nm, l_nm) = ((w * 1000.0).round() as i32, (l * 1000.0).round() as i32);
    if w_nm <= 0 || l_nm <= 0 || w_nm % tech::GRID != 0 || l_nm % tech::GRID != 0 {
        return Err(format!("{cell}: {} side off the 5 nm grid", d.name));
    }
    Ok(Placement {
        name: name.to_string(),
        pcell: "cmim".into(),
        params: vec![("w".to_string(), format!("{}u", fmt_num(w))), ("l".to_string(), format!("{}u", fmt_num(l)))],
        x,
        y,
        expect: Rect::new(x, y, x + w_nm, y + l_nm),
        expect_m1: vec![],
    })
}

/// The whole unit count m of a unit cmim
pub(super) fn cmim_units(cell: &str, d: &Device) -> Result<i32, String> {
    let m = d.param("m").unwrap_or(1.0);
    if m < 1.0 || m.fract() != 0.0 {
        return Err(format!("{cell}: {} m = {m} is not a whole number >= 1", d.name));
    }
    Ok(m as i32)
}

/// Lower-left corners of `m` units of side w x l in rows of `cols` from (x0, y0),
/// the MIM space apart
pub(super) fn grid_slots(m: i32, cols: i32, x0: i32, y0: i32, w: i32, l: i32) -> Vec<(i32, i32)> {
    (0..m).map(|i| (x0 + (i % cols) * (w + MIM_SPACE), y0 + (i / cols) * (l + MIM_SPACE))).collect()
}

/// The least column count of a near-square array of m units
pub(super) fn square_cols(m: i32) -> i32 {
    (1..=m).find(|c| c * c >= m).unwrap_or(1)
}

/// One unit cmim of `d` at each slot, named NAME_1 up; returns the MIM extent.
/// The caller draws the Metal5 plate and joins the TopMetal1 plates.
pub(super) fn cmim_array(
    cell: &str,
    d: &Device,
    slots: &[(i32, i32)],
    placements: &mut Vec<Placement>,
) -> Result<Rect, String> {
    let mut mim: Option<Rect> = None;
    for (i, &(x, y)) in slots.iter().enumerate() {
        let unit = cmim_placement(cell, &format!("{}_{}", d.name, i + 1), d, x, y)?;
        mim = Some(mim.map_or(unit.expect, |r| r.union(&unit.expect)));
        placements.push(unit);
    }
    mim.ok_or_else(|| format!("{cell}: {} has no units", d.name))
}

/// The drawn side of a unit cmim, w x l
pub(super) fn cmim_side(cell: &str, d: &Device) -> Result<(i32, i32), String> {
    let r = cmim_placement(cell, &d.name, d, 0, 0)?.expect;
    Ok((r.width(), r.height()))
}

/// Via2, the Metal3 stub and Via2 from a terminal at (x, y) to the track at `ty`
pub(super) fn stub_to_track(x: i32, y: i32, ty: i32, boxes: &mut Vec<(Layer, Rect)>) {
    boxes.push((tech::VIA2, Rect::centred(x, y, tech::VIA_SIZE, tech::VIA_SIZE)));
    boxes.push((tech::METAL3, Rect::new(x - TRACK_W / 2, y.min(ty) - PAD / 2, x + TRACK_W / 2, y.max(ty) + PAD / 2)));
    boxes.push((tech::VIA2, Rect::centred(x, ty, tech::VIA_SIZE, tech::VIA_SIZE)));
}

/// Metal1 from a MOS's source bar to the ring side at `ring_y`
pub(super) fn source_strap(pm: &PlacedMos, ring_y: i32) -> Rect {
    let sb = pm.t.source_bar.shift(pm.x, pm.y);
    Rect::new(sb.x0, ring_y, sb.x0 + PAD, sb.y1)
}

/// Metal1 from every drain strip to the source bar, and from the gate bar to the
/// last strip where `gate`: a dummy tied to its ring
pub(super) fn tie_to_source(pm: &PlacedMos, gate: bool, boxes: &mut Vec<(Layer, Rect)>) {
    let t = &pm.t;
    let strip = |k: i32| 150 + k * t.p;
    let last = strip(t.ng);
    let bar = t.source_bar;
    boxes.push((tech::METAL1, Rect::new(bar.x0, bar.y0, last + 80, bar.y1).shift(pm.x, pm.y)));
    let (strip_y0, act_h) = (strip_span(t.narrow, t.wf).0, t.activ().y1);
    for k in (1..=t.ng).step_by(2) {
        boxes.push((tech::METAL1, Rect::new(strip(k) - 80, bar.y0, strip(k) + 80, strip_y0).shift(pm.x, pm.y)));
    }
    if gate {
        let (gate_x0, l) = if t.narrow { (370, t.p - 440) } else { (340, t.p - 380) };
        let x_g = t.stubs[&Term::G].0;
        let x0 = (gate_x0 + l / 2 - 80).min(x_g - 200);
        boxes.push((tech::METAL1, Rect::new(x0, act_h + 200, last + 80, act_h + 460).shift(pm.x, pm.y)));
        boxes.push((tech::METAL1, Rect::new(last - 80, act_h - 10, last + 80, act_h + 460).shift(pm.x, pm.y)));
    }
}

/// Stub pitch where the spans of two nets meet
pub(super) fn check_stub_pitch(cell: &str, spans: &[StubSpan]) -> Result<(), String> {
    for (i, a) in spans.iter().enumerate() {
        for b in &spans[i + 1..] {
            let overlap = a.1 - TRACK_W <= b.2 && b.1 <= a.2 + TRACK_W;
            if (a.0 - b.0).abs() < PITCH && overlap && a.3 != b.3 {
                return Err(format!("{cell}: stubs of {} and {} at x {} and {} are too close", a.3, b.3, a.0, b.0));
            }
        }
    }
    Ok(())
}

/// A pin shape on Metal(level + 1) and its labels at the shape's centre
pub(super) fn pin(level: usize, text: &str, shape: Rect, boxes: &mut Vec<(Layer, Rect)>, labels: &mut Vec<Label>) {
    let (_, pin_layer, text_layer) = tech::METALS[level];
    let (x, y) = ((shape.x0 + shape.x1) / 2, (shape.y0 + shape.y1) / 2);
    boxes.push((pin_layer, shape));
    labels.push(Label { layer: pin_layer, text: text.into(), x, y });
    labels.push(Label { layer: text_layer, text: text.into(), x, y });
}

/// A supply pin on a ring's left side, half-way up
pub(super) fn ring_pin(name: &str, outer: Rect, boxes: &mut Vec<(Layer, Rect)>, labels: &mut Vec<Label>) {
    let x = tech::snap(outer.x0 + RING_W / 2);
    let y = tech::snap((outer.y0 + outer.y1) / 2);
    pin(0, name, Rect::centred(x, y, RING_W, RING_W), boxes, labels);
}

/// A Metal2 track to its last stub. A port's track starts at `pin_x0` with its pin;
/// an inner net's starts at its first stub.
pub(super) fn draw_track(
    cell: &str,
    net: &str,
    ty: i32,
    pin_x0: Option<i32>,
    spans: &[StubSpan],
    boxes: &mut Vec<(Layer, Rect)>,
    labels: &mut Vec<Label>,
) -> Result<(), String> {
    let xs: Vec<i32> = spans.iter().filter(|s| s.3 == net).map(|s| s.0).collect();
    let (Some(&first), Some(&last)) = (xs.iter().min(), xs.iter().max()) else {
        return Err(format!("{cell}: track {net} has no stub"));
    };
    let x0 = pin_x0.unwrap_or(first - PAD / 2);
    boxes.push((tech::METAL2, Rect::new(x0, ty - TRACK_W / 2, last + PAD / 2, ty + TRACK_W / 2)));
    if let Some(px) = pin_x0 {
        pin(1, net, Rect::new(px, ty - TRACK_W / 2, px + PITCH, ty + TRACK_W / 2), boxes, labels);
    }
    Ok(())
}

/// The MIM's TopMetal1 (reaching right to `tm1_x1`) widened to the left over a
/// Metal5 island beside the plate, TopVia1 down to it, and a stack down to the
/// net's track at `ty`. Returns the TopMetal1.
pub(super) fn land_top_plate(
    cell: &str,
    net: &str,
    ty: i32,
    mim: Rect,
    tm1_x1: i32,
    boxes: &mut Vec<(Layer, Rect)>,
) -> Result<Rect, String> {
    let plate = mim.grow(tech::M5_ENC_MIM);
    let island_x1 = plate.x0 - tech::MN_SPACE_PLATE;
    let island_w = tech::TOPVIA1_SIZE + 2 * tech::M5_ENC_TOPVIA1 + 100;
    let island = Rect::new(island_x1 - island_w, ty - island_w / 2, island_x1, ty + island_w / 2);
    let ix = (island.x0 + island.x1) / 2;
    let tv = Rect::centred(ix, ty, tech::TOPVIA1_SIZE, tech::TOPVIA1_SIZE);
    // A track beyond the MIM's height stretches the TopMetal1 up or down to it.
    let reach = tv.grow(tech::TM1_ENC_TOPVIA1);
    let tm1 = Rect::new(reach.x0, reach.y0.min(mim.y0 - 40), tm1_x1, reach.y1.max(mim.y1 + 40));
    if tm1.x0 < 0 {
        return Err(format!("{cell}: the left zone is too narrow for the {net} landing"));
    }
    boxes.push((tech::METAL5, island));
    boxes.push((tech::TOPVIA1, tv));
    boxes.push((tech::TOPMETAL1, tm1));
    boxes.push((tech::VIA4, Rect::centred(ix, ty, tech::VIA_SIZE, tech::VIA_SIZE)));
    via_stack(ix, ty, 2, 4, boxes);
    Ok(tm1)
}

/// Up to four sites on the ptap ring's top side for stacks to the Metal5 plate
/// above it, 3 um apart and clear of the stubs
pub(super) fn vss_stack_sites(ptap_outer: Rect, plate: Rect, spans: &[StubSpan]) -> Vec<(i32, i32)> {
    let ring_top_y = ptap_outer.y1 - RING_W / 2;
    let mut sites = Vec::new();
    let mut x = ptap_outer.x0 + 1000;
    while x < plate.x1.min(ptap_outer.x1) - 1000 && sites.len() < 4 {
        let pad = Rect::centred(x, ring_top_y, M2_PAD_LONG, PAD);
        let free = spans.iter().all(|s| {
            pad.clear_of(&Rect::new(s.0 - TRACK_W / 2, s.1 - PAD / 2, s.0 + TRACK_W / 2, s.2 + PAD / 2), tech::MN_SPACE)
        });
        let under_plate =
            x - 400 > plate.x0 && x + 400 < plate.x1 && ring_top_y - 400 > plate.y0 && ring_top_y + 400 < plate.y1;
        if free && under_plate {
            sites.push((x, ring_top_y));
            x += 3000;
        } else {
            x += 100;
        }
    }
    sites
}

/// Metal1 to Metal5 stacks at the sites, two at least
pub(super) fn vss_stacks(cell: &str, sites: &[(i32, i32)], boxes: &mut Vec<(Layer, Rect)>) -> Result<(), String> {
    if sites.len() < 2 {
        return Err(format!("{cell}: only {} VSS stacks to the MIM plate found room", sites.len()));
    }
    for &(x, y) in sites {
        via_stack(x, y, 1, 5, boxes);
    }
    Ok(())
}

/// The boundary on the grid around `extent` and every shape, with the origin moved
/// to its lower-left corner
pub(super) fn finish_plan(
    cell: &str,
    extent: Rect,
    placements: Vec<Placement>,
    boxes: Vec<(Layer, Rect)>,
    labels: Vec<Label>,
    ports: Vec<String>,
) -> Result<LayoutPlan, String> {
    let mut bb = extent;
    for (_, r) in &boxes {
        bb = bb.union(r);
    }
    let boundary = Rect::new(tech::snap(bb.x0 - 5), tech::snap(bb.y0 - 5), tech::snap_up(bb.x1), tech::snap_up(bb.y1));
    let (dx, dy) = (-boundary.x0, -boundary.y0);
    let mut boxes: Vec<(Layer, Rect)> = boxes.into_iter().map(|(l, r)| (l, r.shift(dx, dy))).collect();
    let labels: Vec<Label> = labels
        .into_iter()
        .map(|mut l| {
            l.x += dx;
            l.y += dy;
            l
        })
        .collect();
    let placements: Vec<Placement> = placements
        .into_iter()
        .map(|mut p| {
            p.x += dx;
            p.y += dy;
            p.expect = p.expect.shift(dx, dy);
            p.expect_m1 = p.expect_m1.iter().map(|r| r.shift(dx, dy)).collect();
            p
        })
        .collect();
    let boundary = boundary.shift(dx, dy);
    for (l, r) in &boxes {
        if !r.on_grid() {
            return Err(format!("{cell}: shape {:?} on layer {}/{} is off the 5 nm grid", r, l.layer, l.datatype));
        }
    }
    boxes.push((tech::PR_BOUNDARY, boundary));
    Ok(LayoutPlan { cell: cell.to_string(), placements, boxes, labels, boundary, ports, parts: Vec::new() })
}
