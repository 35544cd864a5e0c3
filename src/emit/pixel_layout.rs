//------------------------------------------------------------------------------
// pixel_layout.rs  pixel floorplan, shield, pad and capacitor array
//------------------------------------------------------------------------------

use super::geometry::{
    Label, LayoutPlan, M2_PAD_LONG, MIM_SPACE, MosTemplate, PAD, PITCH, PlacedMos, Placement, RING_W, Rect, StubSpan,
    TRACK_W, Term, cmim_array, cmim_side, cmim_units, finish_plan, mos_placement, mos_template, pin, place_row_sharing,
    ring, ring_pin, source_strap, square_cols, stub_to_track, tie_to_source, via_stack,
};
use crate::num::fmt_num;
use crate::size::{Cell, Device, MODEL_CMIM, MODEL_NMOS, MODEL_PMOS, Sizes, pixel_instances};
use crate::tech::{self, Layer};
use std::collections::BTreeMap;

//---- kit layers and rules above Metal5 ---------------------------------------

// "SG13G2 Layout Rules", section 2 (Layer Table), 5.24 and 5.25
const TOPVIA2: Layer = Layer { layer: 133, datatype: 0 };
const TOPMETAL2: Layer = Layer { layer: 134, datatype: 0 };
const TOPMETAL2_PIN: Layer = Layer { layer: 134, datatype: 2 };
const TOPMETAL2_TEXT: Layer = Layer { layer: 134, datatype: 25 };
const TOPVIA2_SIZE: i32 = 900; // TV2.a  width
const TM2_SPACE: i32 = 2000; // TM2.b  space

// "SG13G2 Layout Rules", section 5.27: the opening in the passivation over the pad
const PASSIV: Layer = Layer { layer: 9, datatype: 0 };
const TM2_ENC_PASSIV: i32 = 2100; // Pas.c  TopMetal2 enclosure of Passiv
const PASSIV_WIDTH: i32 = 2100; // Pas.a  width

//---- floorplan ---------------------------------------------------------------

const X0: i32 = 600; // outer left edge of every ring
const WELL_GAP: i32 = 1800; // NW.b1  PWell between NWells on different nets
const NW_ENC: i32 = tech::NW_ENC_NTIE; // NWell past an ntap ring
const GROUP_GAP: i32 = 2 * NW_ENC + WELL_GAP; // ring to ring in a row
const SPACE: i32 = 250; // metal to metal of two nets, Mn.e with margin
const TRUNK_STEP: i32 = 100; // trunk search step

// A device's extent to its ring: past pSD.j (0.30 um from an NFET gate to the
// ring's pSD) with margin; the NWell of a PMOS is part of its extent already.
const ROW_MARGIN: i32 = 300;
const CHANNEL_MARGIN: i32 = 250; // ring or band edge to the nearest track
const ROW_GAP: i32 = 400; // device bodies in a row, past pSD.b (0.31 um)

/// Channel tracks of each band, bottom up; nets of the lower row low, of the upper
/// row high. The switch band keeps its clocks at both ends, far from D and INT.
const SWITCH_TRACKS: [&str; 19] = [
    "XS.Y", "VBF", "EN", "PHS", "PHA", "PHB", "PHR", "D", "INT", "VRST", "HOLD", "XS.X", "OUT", "COL", "SELN", "PHSN",
    "PHAN", "PHBN", "PHRN",
];
const INPUT_TRACKS: [&str; 4] = ["VCAS", "D", "D1", "S1"];
const SERVO_TRACKS: [&str; 6] = ["VBP", "XV.T", "XV.A", "SO", "HOLD", "VRST"];
const LOAD_TRACKS: [&str; 4] = ["VB", "D", "XV.A", "SO"];

/// Nets that never come within 2 um of G or M1's gate
const CLOCKS: [&str; 10] = ["PHA", "PHAN", "PHB", "PHBN", "PHR", "PHRN", "PHS", "PHSN", "EN", "SELN"];

//---- flat devices ------------------------------------------------------------

/// The pixel's devices with its subcells' devices, named and netted at the top:
/// an inner net of instance XV becomes XV.NET.
fn flatten(sizes: &Sizes, pixel: &Cell) -> Result<Vec<Device>, String> {
    let mut out: Vec<Device> = pixel.devices.clone();
    for (inst, cell_name, nets) in pixel_instances() {
        let cell = sizes.cell(cell_name).ok_or_else(|| format!("pixel: no cell {cell_name} for {inst}"))?;
        if cell.ports.len() != nets.len() {
            return Err(format!(
                "pixel: {inst} joins {} nets to the {} ports of {cell_name}",
                nets.len(),
                cell.ports.len()
            ));
        }
        let outer = |n: &String| match cell.ports.iter().position(|p| p == n) {
            Some(i) => nets[i].to_string(),
            None => format!("{inst}.{n}"),
        };
        for d in &cell.devices {
            let mut d = d.clone();
            d.name = format!("{inst}.{}", d.name);
            d.nets = d.nets.iter().map(outer).collect();
            out.push(d);
        }
    }
    Ok(out)
}

/// Takes devices out of the pool by name
struct Pool(Vec<Device>);

impl Pool {
    fn take(&mut self, name: &str) -> Result<Device, String> {
        let i = self.0.iter().position(|d| d.name == name).ok_or_else(|| format!("pixel: no device {name}"))?;
        Ok(self.0.remove(i))
    }
    fn take_all(&mut self, names: &[&str]) -> Result<Vec<Device>, String> {
        names.iter().map(|n| self.take(n)).collect()
    }
}

/// A copy of `d` as one finger of it, on other nets
fn unit_of(d: &Device, name: &str, nets: [&str; 4]) -> Result<Device, String> {
    let (w, ng) = (d.param("w").unwrap_or(0.0), d.param("ng").unwrap_or(0.0));
    if w <= 0.0 || ng < 1.0 {
        return Err(format!("pixel: {} has no finger to copy", d.name));
    }
    if ng.fract() != 0.0 {
        return Err(format!("pixel: {} has ng = {ng}, not a whole number of fingers", d.name));
    }
    let mut u = d.clone();
    u.name = name.to_string();
    u.nets = nets.iter().map(|s| s.to_string()).collect();
    u.params = d
        .params
        .iter()
        .map(|(k, v)| {
            (
                k.clone(),
                if k == "w" {
                    w / ng
                } else if k == "ng" {
                    1.0
                } else {
                    *v
                },
            )
        })
        .collect();
    Ok(u)
}

/// A dummy finger of `d`, every terminal on the ring's net
fn dummy_of(d: &Device, side: &str, net: &str) -> Result<Device, String> {
    unit_of(d, &format!("{}_dummy_{side}", d.name), [net, net, net, net])
}

//---- bands -------------------------------------------------------------------

/// One ring of devices, left to right: its net, and whether it is a ptap ring
#[derive(Clone)]
struct Group {
    net: String,
    ptap: bool,
    devs: Vec<Device>,
}

/// A lower row whose stubs go up, the channel and an upper row whose stubs go down.
/// The channel's tracks run bottom up, each in its lane; nets may share a lane.
#[derive(Clone)]
struct BandSpec {
    lower: Vec<Group>,
    tracks: Vec<String>,
    lanes: Vec<i32>,
    upper: Vec<Group>,
}

/// A drawn band
struct Band {
    track_y: BTreeMap<String, i32>,
    spans: Vec<StubSpan>,
    /// Each ring's net and outer edge
    rings: Vec<(String, Rect)>,
    placed: Vec<PlacedMos>,
    /// Outermost y of its wells or taps, and whether an NWell sits there
    top: (i32, bool),
}

/// What the plan has drawn so far, with the Metal3 and Metal4 shapes that later
/// routes must keep clear of
#[derive(Default)]
struct Sheet {
    placements: Vec<Placement>,
    boxes: Vec<(Layer, Rect)>,
    labels: Vec<Label>,
    m3: Vec<(Rect, String)>,
    m4: Vec<(Rect, String)>,
}

impl Sheet {
    fn add(&mut self, layer: Layer, r: Rect) {
        self.boxes.push((layer, r));
    }
    fn via(&mut self, layer: Layer, x: i32, y: i32) {
        self.boxes.push((layer, Rect::centred(x, y, tech::VIA_SIZE, tech::VIA_SIZE)));
    }
}

/// Outer extent of a ring: NWell or pSD
fn ring_enc(ptap: bool) -> i32 {
    if ptap { tech::PSD_ENC_PACT_PWELL } else { NW_ENC }
}

/// Lowest and highest extent of a row's templates. M1's raised gate bar with the
/// VSS Metal1 over it reaches higher than its template.
fn row_extent(groups: &[Group]) -> Result<Option<(i32, i32, bool)>, String> {
    let mut extents = Vec::new();
    for d in groups.iter().flat_map(|g| g.devs.iter()) {
        let t: MosTemplate = mos_template(d)?;
        let raised = if d.nets[1] == "G" { t.wf + 460 + GATE_RAISE + M1_WIDE + 90 - ROW_MARGIN } else { t.bbox.y1 };
        extents.push((t.bbox.y0, t.bbox.y1.max(raised)));
    }
    let well = groups.iter().any(|g| !g.ptap);
    Ok(extents.into_iter().reduce(|a, b| (a.0.min(b.0), a.1.max(b.1))).map(|(lo, hi)| (lo, hi, well)))
}

/// A band from y0 up: ring frames, rows, stubs and the channel's track heights
fn band(spec: &BandSpec, y0: i32, sheet: &mut Sheet) -> Result<Band, String> {
    let mut out =
        Band { track_y: BTreeMap::new(), spans: Vec::new(), rings: Vec::new(), placed: Vec::new(), top: (y0, false) };

    // lower row frame
    let mut y = y0;
    let lower = row_extent(&spec.lower)?.map(|(lo, hi, well)| {
        let outer_y0 = y0 + ring_enc(!well);
        let inner = (outer_y0 + RING_W, outer_y0 + RING_W + ROW_MARGIN - lo + hi + ROW_MARGIN);
        y = inner.1 + RING_W + ring_enc(!well) + CHANNEL_MARGIN;
        (inner, outer_y0 + RING_W + ROW_MARGIN - lo)
    });

    // channel
    for (n, lane) in spec.tracks.iter().zip(&spec.lanes) {
        out.track_y.insert(n.clone(), y + TRACK_W / 2 + lane * PITCH);
    }
    y += spec.lanes.iter().max().copied().unwrap_or(0) * PITCH + TRACK_W + CHANNEL_MARGIN;

    // upper row frame
    let upper = row_extent(&spec.upper)?.map(|(lo, hi, well)| {
        let outer_y0 = y + ring_enc(!well);
        let row_y = outer_y0 + RING_W + ROW_MARGIN - lo;
        let inner = (outer_y0 + RING_W, row_y + hi + ROW_MARGIN);
        (inner, row_y, well)
    });
    out.top = match &upper {
        Some((inner, _, well)) => (inner.1 + RING_W + ring_enc(!*well), *well),
        None => (y, false),
    };

    // rows, the upper avoiding the lower's stubs but where it shares one of its net
    if let Some((inner, row_y)) = lower {
        draw_row(&spec.lower, inner, row_y, true, &[], &mut out, sheet)?;
    }
    if let Some((inner, row_y, _)) = upper {
        let avoid = out.spans.clone();
        draw_row(&spec.upper, inner, row_y, false, &avoid, &mut out, sheet)?;
    }
    Ok(out)
}

/// The groups of a row left to right, each closed in its ring
fn draw_row(
    groups: &[Group],
    inner_y: (i32, i32),
    row_y: i32,
    up: bool,
    avoid: &[StubSpan],
    band: &mut Band,
    sheet: &mut Sheet,
) -> Result<(), String> {
    let mut gx = X0;
    for g in groups {
        let devs: Vec<&Device> = g.devs.iter().collect();
        let placed = place_row_sharing(&devs, gx + RING_W + ROW_MARGIN, row_y, avoid, &band.track_y, up, ROW_GAP)?;
        for pm in &placed {
            draw_mos(pm, &g.net, inner_y.0 - RING_W, band, sheet)?;
        }
        let right = placed.iter().map(|p| p.x + p.t.bbox.x1).max().unwrap_or(gx);
        let inner = Rect::new(gx + RING_W, inner_y.0, right + ROW_MARGIN, inner_y.1);
        let outer = if g.ptap { nmos_ring(inner, sheet) } else { well_ring(inner, sheet) };
        band.rings.push((g.net.clone(), outer));
        band.placed.extend(placed);
        gx = outer.x1 + GROUP_GAP;
    }
    Ok(())
}

/// The p+ guard ring round an NMOS group, on VSS
fn nmos_ring(inner: Rect, sheet: &mut Sheet) -> Rect {
    ring(inner, true, &mut sheet.boxes);
    inner.grow(RING_W)
}

/// The n+ ring round a PMOS group and the NWell under both, on the well's net
fn well_ring(inner: Rect, sheet: &mut Sheet) -> Rect {
    let outer = ring(inner, false, &mut sheet.boxes);
    sheet.add(tech::NWELL, outer.grow(NW_ENC));
    outer
}

/// A placed MOS: its shapes, ties to its ring's net and a stub from each other
/// terminal to its track. M1's gate keeps no stub; the G wire lands on its bar.
fn draw_mos(pm: &PlacedMos, ring_net: &str, ring_y: i32, band: &mut Band, sheet: &mut Sheet) -> Result<(), String> {
    sheet.placements.push(mos_placement(pm));
    if pm.net(Term::G) == "G" {
        sheet.boxes.extend(raised_gate(pm));
    } else {
        sheet.boxes.extend(pm.t.boxes.iter().map(|&(layer, r)| (layer, r.shift(pm.x, pm.y))));
    }
    let tied = |t: Term| pm.net(t) == ring_net;
    if tied(Term::S) {
        sheet.add(tech::METAL1, source_strap(pm, ring_y));
    }
    if tied(Term::D) && tied(Term::S) {
        tie_to_source(pm, tied(Term::G), &mut sheet.boxes);
    }
    for term in [Term::D, Term::G, Term::S] {
        let net = pm.net(term).to_string();
        let (x, y) = pm.stub(term);
        if let Some(&ty) = band.track_y.get(&net) {
            stub_to_track(x, y, ty, &mut sheet.boxes);
            band.spans.push((x, y.min(ty), y.max(ty), net.clone()));
            sheet.m3.push((Rect::new(x - TRACK_W / 2, y.min(ty) - PAD / 2, x + TRACK_W / 2, y.max(ty) + PAD / 2), net));
        } else if !tied(term) && net != "G" {
            return Err(format!("pixel: {}.{:?} on net {net} has no route", pm.dev.name, term));
        }
    }
    Ok(())
}

//---- pseudo-resistor wells ---------------------------------------------------

const PAIR_UPPER: i32 = 600; // the upper device's offset in its pair
const PAIR_PITCH: i32 = 1300; // pair to pair in a chain's well, Gat.b between their gates

/// Back-to-back pseudo-resistor pairs from `start`: (A, B) with A's drain on the
/// chain's last node and B beside it on their gate and source. Every device of
/// the chain sits in one well on `start`.
fn chain(pool: &mut Pool, start: &str) -> Result<Vec<(Device, Device)>, String> {
    let pseudo =
        |d: &Device| d.model == MODEL_PMOS && d.nets.len() == 4 && d.nets[1] == d.nets[2] && d.nets[3] == start;
    let mut pairs = Vec::new();
    let mut node = start.to_string();
    while let Some(a) = pool.0.iter().find(|d| pseudo(d) && d.nets[0] == node).map(|d| d.name.clone()) {
        let a = pool.take(&a)?;
        let b = pool.0.iter().find(|d| pseudo(d) && d.nets[2] == a.nets[2]).map(|d| d.name.clone());
        let b = pool.take(&b.ok_or_else(|| format!("pixel: {} has no partner on its gate", a.name))?)?;
        node = b.nets[0].clone();
        pairs.push((a, b));
    }
    if pairs.is_empty() {
        return Err(format!("pixel: no pseudo-resistor chain starts at {start} with its well on {start}"));
    }
    Ok(pairs)
}

/// Channel length of a pseudo-resistor in nm. Its finger is under 0.3 um, which the
/// kit's PCell contacts only on a 10 nm multiple, through a 0.3 um square of Activ.
fn pseudo_length(d: &Device) -> Result<i32, String> {
    let (w, l, ng) = (d.param("w").unwrap_or(0.0), d.param("l").unwrap_or(0.0), d.param("ng").unwrap_or(0.0));
    let (w_nm, l_nm) = ((w * 1000.0).round() as i32, (l * 1000.0).round() as i32);
    if ng != 1.0 || w_nm >= 300 || w_nm % 10 != 0 || l_nm % tech::GRID != 0 || l_nm < 1000 {
        return Err(format!(
            "pixel: {} ({} / {} um, ng {}) is no pseudo-resistor this well can hold",
            d.name,
            fmt_num(w),
            fmt_num(l),
            fmt_num(ng)
        ));
    }
    Ok(l_nm)
}

fn pseudo_placement(d: &Device, x: i32, y: i32, l: i32) -> Placement {
    let um = |v: f64| format!("{}u", fmt_num(v));
    Placement {
        name: d.name.clone(),
        pcell: "pmos".into(),
        params: vec![
            ("w".into(), um(d.param("w").unwrap_or(0.0))),
            ("l".into(), um(d.param("l").unwrap_or(0.0))),
            ("ng".into(), "1".into()),
        ],
        x,
        y,
        expect: Rect::new(x, y, x + l + 740, y + 300),
        expect_m1: vec![
            Rect::new(x + 70, y + 20, x + 230, y + 280),
            Rect::new(x + l + 510, y + 20, x + l + 670, y + 280),
        ],
    }
}

/// Height of a chain's well of `pairs` pairs, NWell outer to outer
fn well_height(pairs: i32) -> i32 {
    (pairs - 1) * PAIR_PITCH + PAIR_UPPER + 900 + 2 * (RING_W + NW_ENC)
}

/// One pair, the lower device's origin at (ox, oy): the gates and the shared
/// source joined by a Metal1 spine at the right; the drains at the left on Metal1
/// pads. The spine stays clear of the ring, which is on the chain's start.
fn pair(lower: &Device, upper: &Device, ox: i32, oy: i32, sheet: &mut Sheet) -> Result<(), String> {
    let l = pseudo_length(lower)?;
    if pseudo_length(upper)? != l {
        return Err(format!("pixel: {} and {} differ in length", lower.name, upper.name));
    }
    sheet.placements.push(pseudo_placement(lower, ox, oy, l));
    sheet.placements.push(pseudo_placement(upper, ox, oy + PAIR_UPPER, l));
    let at = |r: Rect| r.shift(ox, oy);

    // The two gates' poly merge between the rows, closer than Gat.b; the gate
    // contact sits half-way, Cnt.e clear of both channels and pads.
    let mid = (PAIR_UPPER + 300) / 2;
    sheet.add(tech::GATPOLY, at(Rect::new(370, 300, l + 370, PAIR_UPPER)));
    sheet.add(tech::GATPOLY, at(Rect::new(l + 60, mid - 150, l + 360, mid + 150)));
    sheet.add(tech::CONT, at(Rect::new(l + 130, mid - 80, l + 290, mid + 80)));
    sheet.add(tech::METAL1, at(Rect::new(l + 80, mid - 130, l + 670, mid + 130)));
    sheet.add(tech::METAL1, at(Rect::new(l + 510, 20, l + 670, PAIR_UPPER + 280)));

    // drain pads
    for y in [150, PAIR_UPPER + 150] {
        sheet.add(tech::METAL1, at(Rect::new(5, y - 160, 295, y + 160)));
    }
    Ok(())
}

/// A chain's end: its net and its drain, reached from below or above
struct ChainEnd {
    net: String,
    x: i32,
    y: i32,
}

/// The chain in one well and ring on its start net, pairs stacked from y0 down
/// from the start at the top, the well's left edge at `nx`. Each pair's upper
/// drain meets the next pair's lower drain on Metal1 at the left, and the two
/// ends rise to Metal2 pads. Returns the ends and the well's top.
fn chain_well(pairs: &[(Device, Device)], nx: i32, y0: i32, sheet: &mut Sheet) -> Result<(Vec<ChainEnd>, i32), String> {
    let l = pseudo_length(&pairs[0].0)?;
    let n = pairs.len() as i32;
    let h = well_height(n);
    let ox = nx + NW_ENC + RING_W + 250;
    let oy0 = y0 + NW_ENC + RING_W + 300;
    for (i, (a, b)) in pairs.iter().enumerate() {
        if pseudo_length(a)? != l {
            return Err(format!("pixel: {} differs in length from {}", a.name, pairs[0].0.name));
        }
        pair(b, a, ox, oy0 + (n - 1 - i as i32) * PAIR_PITCH, sheet)?;
    }
    for row in 1..n {
        let (from, to) = (oy0 + (row - 1) * PAIR_PITCH + PAIR_UPPER + 150, oy0 + row * PAIR_PITCH + 150);
        sheet.add(tech::METAL1, Rect::new(ox + 5, from, ox + 295, to));
    }

    // ring on the start net, tied to the start's drain
    let top = oy0 + (n - 1) * PAIR_PITCH;
    let inner = Rect::new(ox - 250, oy0 - 300, ox + l + 1000, top + PAIR_UPPER + 600);
    well_ring(inner, sheet);
    let (bottom_y, top_y) = (oy0 + 150, top + PAIR_UPPER + 150);
    sheet.add(tech::METAL1, Rect::new(inner.x0 - RING_W / 2, top_y - 130, ox + 150, top_y + 130));

    // ends on Metal2, each pad reaching away from the chain for Mn.d
    let x = ox + 150;
    for (y, reach) in [(bottom_y, -355), (top_y, 355)] {
        sheet.via(tech::VIA1, x, y);
        sheet.add(
            tech::METAL2,
            Rect::new(x - 145, y.min(y + reach).min(y - 145), x + 145, y.max(y + reach).max(y + 145)),
        );
    }
    let ends = vec![
        ChainEnd { net: pairs[0].0.nets[0].clone(), x, y: top_y },
        ChainEnd { net: pairs[pairs.len() - 1].1.nets[0].clone(), x, y: bottom_y },
    ];
    Ok((ends, y0 + h))
}

/// The chain's well from y0 up, shifted right from the left edge until its G end
/// lies at `x_end` over M1's gate bar. Returns the chain's ends and the well's top.
fn servo_chain(
    pairs: &[(Device, Device)],
    x_end: i32,
    y0: i32,
    sheet: &mut Sheet,
) -> Result<(Vec<ChainEnd>, i32), String> {
    let nx = (tech::snap(x_end) - 150 - 250 - RING_W - NW_ENC).max(X0 - NW_ENC);
    chain_well(pairs, nx, y0, sheet)
}

//---- G wire, shield and electrode pad ----------------------------------------

const PAD_SIDE: i32 = 8000; // electrode pad, TopMetal2
const PAD_RING_W: i32 = 2000; // its VSS ring on TopMetal2, TM2.a width
const _: () = assert!(PAD_SIDE - 2 * TM2_ENC_PASSIV >= PASSIV_WIDTH, "the pad's opening is narrower than Pas.a");
const TM1_PLATE: (i32, i32) = (8000, 5000); // half-sides of the VSS TopMetal1 under the pad
const GATE_RAISE: i32 = 370; // M1's gate bar above a VSS Metal1 line
const M1_WIDE: i32 = 230; // M1.e  space of lines wider than 0.15 um, with margin
const ISLE_SPACE: i32 = 250; // island to its holed plate, Mn.e with margin
const SIDE_WIRE: i32 = TRACK_W + SPACE; // G wire to its VSS side wires, centre to centre

/// Island sides of the pad's stack, Metal3 up to TopMetal1, each within the reach
/// of its own cuts so that no cover is owed above or below it
const ISLANDS: [(Layer, i32); 4] =
    [(tech::METAL3, 600), (tech::METAL4, 1200), (tech::METAL5, 1200), (tech::TOPMETAL1, 1900)];

/// A plate on `layer` of half-sides `half` round (x, y) with a square hole of
/// half-side `hole`, as four rectangles
fn holed_plate(layer: Layer, x: i32, y: i32, half: (i32, i32), hole: i32) -> [(Layer, Rect); 4] {
    [
        (layer, Rect::new(x - half.0, y - half.1, x + half.0, y - hole)),
        (layer, Rect::new(x - half.0, y + hole, x + half.0, y + half.1)),
        (layer, Rect::new(x - half.0, y - hole, x - hole, y + hole)),
        (layer, Rect::new(x + hole, y - hole, x + half.0, y + hole)),
    ]
}

/// Where G runs: M1's raised gate bar, the wire from its Via1 at (x, y_gate) up to
/// the servo's end at y_end, and the pad's stack on that Via1, all inside M1's ring
struct GPath {
    x: i32,
    y_gate: i32,
    y_end: i32,
    bar: Rect,
    /// VSS Metal1 lines under and over the bar, as far as M1's dummies
    span: (i32, i32),
    ring_inner: Rect,
}

/// M1's raised Metal1 gate bar
fn gate_bar(m1: &PlacedMos) -> Rect {
    let t = &m1.t;
    let (l, y) = (t.p - 380, m1.y + t.wf + GATE_RAISE);
    Rect::new(m1.x + 260 + l / 2, y + 200, m1.x + 420 + (t.ng - 1) * t.p + l / 2, y + 460)
}

/// G's path, checked against M1's gate bar and its ring
fn g_path(m1: &PlacedMos, dummies: (&PlacedMos, &PlacedMos), ring: Rect, end: &ChainEnd) -> Result<GPath, String> {
    let bar = gate_bar(m1);
    if end.x - PAD < bar.x0 || end.x + PAD > bar.x1 {
        return Err(format!("pixel: the servo's G end at x {} misses M1's gate bar ({} to {})", end.x, bar.x0, bar.x1));
    }
    let ring_inner = ring.grow(-RING_W);
    let y_gate = (bar.y0 + bar.y1) / 2;
    if bar.y1 + M1_WIDE + 90 > ring_inner.y1 || end.y < ring.y1 {
        return Err("pixel: M1's raised gate bar and its VSS line do not fit inside its ring".into());
    }
    let span = (ring.x0 + RING_W / 2, dummies.1.x + 230);
    if dummies.0.x > m1.x || dummies.1.x < m1.x {
        return Err("pixel: M1's dummies are not at its ends".into());
    }
    Ok(GPath { x: end.x, y_gate, y_end: end.y, bar, span, ring_inner })
}

/// M1 with its gate raised by GATE_RAISE: the poly bar grows up, the contacts and
/// the Metal1 bar move up, and the gate's own Via1 and Metal2 pad go
fn raised_gate(pm: &PlacedMos) -> Vec<(Layer, Rect)> {
    let wf = pm.t.wf;
    let g = pm.t.stubs[&Term::G];
    let mut out = Vec::new();
    for &(layer, r) in &pm.t.boxes {
        let at_stub = r.x0 + r.x1 == 2 * g.0 && r.y0 + r.y1 == 2 * g.1;
        let r = if (layer == tech::VIA1 || layer == tech::METAL2) && at_stub {
            continue;
        } else if layer == tech::GATPOLY && r.y0 == wf + 170 {
            Rect::new(r.x0, r.y0, r.x1, r.y1 + GATE_RAISE)
        } else if (layer == tech::CONT && r.y0 == wf + 250)
            || (layer == tech::METAL1 && r.y0 == wf + 200 && r.y1 == wf + 460)
        {
            r.shift(0, GATE_RAISE)
        } else {
            r
        };
        out.push((layer, r.shift(pm.x, pm.y)));
    }
    out
}

/// G on one Metal2 wire from M1's gate bar to the servo's pseudo-resistor, with its
/// Via1 at both ends and its pin
fn g_wire(g: &GPath, sheet: &mut Sheet) {
    sheet.via(tech::VIA1, g.x, g.y_gate);
    sheet.add(
        tech::METAL2,
        Rect::new(g.x - TRACK_W / 2, g.y_gate - TRACK_W / 2, g.x + TRACK_W / 2, g.y_end + TRACK_W / 2),
    );
    let y = tech::snap((g.ring_inner.y1 + RING_W + g.y_end) / 2);
    pin(1, "G", Rect::centred(g.x, y, TRACK_W, PAD), &mut sheet.boxes, &mut sheet.labels);
}

/// The G shield, one segment a line: VSS Metal1 under and over the gate bar, VSS
/// Metal2 over the bar and on both sides of the wire, and the VSS Metal3 plate over
/// the wire, holed for the pad's stack
fn g_shield_segments(g: &GPath) -> Vec<(Layer, Rect)> {
    let side = |dx: i32| {
        Rect::new(g.x + dx - TRACK_W / 2, g.y_gate - TRACK_W / 2, g.x + dx + TRACK_W / 2, g.y_end + TRACK_W / 2)
    };
    let (below, above) = (g.bar.y0 - M1_WIDE, g.bar.y1 + M1_WIDE);
    let over = (below - tech::M1_WIDTH, g.ring_inner.y1 + RING_W / 2 + 200);
    let gap = TRACK_W / 2 + SPACE;
    let (x0, x1) = (g.x - 2500, g.x + 2500);
    let (y0, y1) = (g.y_gate - 2500, g.y_end + PAD);
    let hole = ISLANDS[0].1 / 2 + ISLE_SPACE;
    vec![
        (tech::METAL1, Rect::new(g.span.0, below - tech::M1_WIDTH, g.span.1, below)),
        (tech::METAL1, Rect::new(g.span.0, above, g.span.1, g.ring_inner.y1 + RING_W / 2)),
        (tech::METAL2, Rect::new(g.bar.x0 - 200, over.0, g.x - gap, over.1)),
        (tech::METAL2, Rect::new(g.x + gap, over.0, g.bar.x1 + 200, over.1)),
        (tech::METAL2, side(-SIDE_WIRE)),
        (tech::METAL2, side(SIDE_WIRE)),
        (tech::METAL3, Rect::new(x0, y0, x1, g.y_gate - hole)),
        (tech::METAL3, Rect::new(x0, g.y_gate + hole, x1, y1)),
        (tech::METAL3, Rect::new(x0, g.y_gate - hole, g.x - hole, g.y_gate + hole)),
        (tech::METAL3, Rect::new(g.x + hole, g.y_gate - hole, x1, g.y_gate + hole)),
    ]
}

/// The shield's segments and their ties: Via1 from the Metal2 over the bar and
/// from the side wires down to the ring, Via2 from the side wires up to the plate.
/// The Metal1 line under the bar meets VSS through M1's dummies.
fn g_shield(g: &GPath, sheet: &mut Sheet) -> Result<(), String> {
    for (layer, r) in g_shield_segments(g) {
        sheet.add(layer, r);
        if layer == tech::METAL3 {
            sheet.m3.push((r, "VSS".into()));
        }
    }
    let ring_y = g.ring_inner.y1 + RING_W / 2;
    let mut x = g.bar.x0;
    while x <= g.bar.x1 {
        if (x - g.x).abs() > 1000 {
            sheet.via(tech::VIA1, x, ring_y);
        }
        x += 2000;
    }
    let clear = g.y_gate + ISLANDS[0].1 / 2 + ISLE_SPACE + 300;
    if g.y_end <= clear {
        return Err("pixel: the G wire is too short to tie its shield plate".into());
    }
    for dx in [-SIDE_WIRE, SIDE_WIRE] {
        sheet.via(tech::VIA1, g.x + dx, ring_y);
        let mut y = g.y_end;
        while y > clear {
            sheet.via(tech::VIA2, g.x + dx, y);
            y -= 1000;
        }
    }
    Ok(())
}

/// The electrode pad on TopMetal2 over M1, open through the passivation, and its
/// stack down to the G wire, each island in a holed VSS plate, the pad inside a
/// VSS TopMetal2 ring over a VSS TopMetal1 plate
fn g_pad(g: &GPath, sheet: &mut Sheet) {
    let (x, y) = (g.x, g.y_gate);

    // G's stack
    sheet.via(tech::VIA2, x, y);
    sheet.via(tech::VIA3, x, y);
    sheet.via(tech::VIA4, x, y);
    sheet.add(tech::TOPVIA1, Rect::centred(x, y, tech::TOPVIA1_SIZE, tech::TOPVIA1_SIZE));
    sheet.add(TOPVIA2, Rect::centred(x, y, TOPVIA2_SIZE, TOPVIA2_SIZE));
    for (layer, side) in ISLANDS {
        sheet.add(layer, Rect::centred(x, y, side, side));
    }
    let pad = Rect::centred(x, y, PAD_SIDE, PAD_SIDE);
    sheet.add(TOPMETAL2, pad);
    sheet.add(TOPMETAL2_PIN, pad);
    sheet.add(PASSIV, pad.grow(-TM2_ENC_PASSIV));
    sheet.labels.push(Label { layer: TOPMETAL2_PIN, text: "G".into(), x, y });
    sheet.labels.push(Label { layer: TOPMETAL2_TEXT, text: "G".into(), x, y });

    // VSS plates round the islands, Metal4 to TopMetal1
    let plates = [
        holed_plate(tech::METAL4, x, y, (2500, 2500), ISLANDS[1].1 / 2 + ISLE_SPACE),
        holed_plate(tech::METAL5, x, y, (4500, 4500), ISLANDS[2].1 / 2 + ISLE_SPACE),
        holed_plate(tech::TOPMETAL1, x, y, TM1_PLATE, ISLANDS[3].1 / 2 + tech::TM1_SPACE),
    ];
    for plate in plates.iter().flatten() {
        sheet.add(plate.0, plate.1);
    }
    sheet.m4.push((Rect::centred(x, y, 5000, 5000), "VSS".into()));

    // a VSS ring round the pad, tied down at its sides over the TopMetal1 plate
    let (inner, outer) = (pad.grow(TM2_SPACE), pad.grow(TM2_SPACE + PAD_RING_W));
    for r in [
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
        Rect::new(inner.x0, outer.y0, inner.x1, inner.y0),
        Rect::new(inner.x0, inner.y1, inner.x1, outer.y1),
    ] {
        sheet.add(TOPMETAL2, r);
    }
    for dx in [-(PAD_SIDE / 2 + TM2_SPACE + PAD_RING_W / 2), PAD_SIDE / 2 + TM2_SPACE + PAD_RING_W / 2] {
        for dy in [-2000, 0, 2000] {
            sheet.add(TOPVIA2, Rect::centred(x + dx, y + dy, TOPVIA2_SIZE, TOPVIA2_SIZE));
        }
    }

    // plate ties, each level to the next
    for (dx, dy) in [(-2000, -2000), (2000, -2000), (-2000, 2000), (2000, 2000)] {
        sheet.via(tech::VIA3, x + dx, y + dy);
    }
    for (dx, dy) in [(-2000, 0), (2000, 0), (0, -2000), (0, 2000)] {
        sheet.via(tech::VIA4, x + dx, y + dy);
    }
    for (dx, dy) in [(-3900, 0), (3900, 0), (0, -3900), (0, 3900)] {
        sheet.add(tech::TOPVIA1, Rect::centred(x + dx, y + dy, tech::TOPVIA1_SIZE, tech::TOPVIA1_SIZE));
    }
}

//---- capacitor array ---------------------------------------------------------

const TM1_GAP_MIM: i32 = tech::TM1_SPACE + 90; // MIM gap where Cint's and Chold's plates meet

/// The capacitor array's VSS plate, the TopMetal1 of each net and the x range in
/// which each net's landing stub fits
struct MimArray {
    plate: Rect,
    int_tm1: Vec<Rect>,
    hold_tm1: Rect,
    int_range: (i32, i32),
    hold_range: (i32, i32),
}

/// Cint and Chold as one array of the same unit from (x0, y0): Chold in the
/// top-right block, Cint in the rest from the bottom-left, with a column gap between
/// the two wide enough for TM1.b between their plates
fn mim_array(cint: &Device, chold: &Device, x0: i32, y0: i32, sheet: &mut Sheet) -> Result<MimArray, String> {
    if cint.model != MODEL_CMIM || chold.model != MODEL_CMIM {
        return Err(format!("pixel: Cint and Chold must be {MODEL_CMIM}"));
    }
    let (w, l) = cmim_side("pixel", cint)?;
    if cmim_side("pixel", chold)? != (w, l) {
        return Err("pixel: Cint and Chold are not drawn from one unit".into());
    }
    let (m_int, m_hold) = (cmim_units("pixel", cint)?, cmim_units("pixel", chold)?);
    let cols = square_cols(m_int + m_hold);
    let hold_cols = square_cols(m_hold);
    let hold_rows = (m_hold + hold_cols - 1) / hold_cols;
    let rows = cols;
    let left = cols - hold_cols;
    if left < 1 || left * rows + hold_cols * (rows - hold_rows - 1) < m_int {
        return Err(format!("pixel: {m_int} Cint and {m_hold} Chold units do not fit a {cols} x {rows} array"));
    }
    let slot = |c: i32, r: i32| {
        (x0 + c * (w + MIM_SPACE) + if c >= left { TM1_GAP_MIM - MIM_SPACE } else { 0 }, y0 + r * (l + MIM_SPACE))
    };

    // Cint left block row by row, then the right block from the bottom
    let mut int_slots: Vec<(i32, i32)> =
        (0..rows).flat_map(|r| (0..left).map(move |c| (c, r))).take(m_int as usize).collect();
    let rest = m_int as usize - int_slots.len();
    int_slots.extend((0..rows).flat_map(|r| (left..cols).map(move |c| (c, r))).take(rest));
    let hold_slots: Vec<(i32, i32)> =
        (rows - hold_rows..rows).flat_map(|r| (left..cols).map(move |c| (c, r))).take(m_hold as usize).collect();

    let place = |s: &[(i32, i32)]| s.iter().map(|&(c, r)| slot(c, r)).collect::<Vec<_>>();
    let int_mim = cmim_array("pixel", cint, &place(&int_slots), &mut sheet.placements)?;
    let hold_mim = cmim_array("pixel", chold, &place(&hold_slots), &mut sheet.placements)?;
    let plate = int_mim.union(&hold_mim).grow(tech::M5_ENC_MIM);
    sheet.add(tech::METAL5, plate);

    // TopMetal1: the left block, and the rows that Cint fills across
    let bbox = |s: &[(i32, i32)]| {
        s.iter()
            .map(|&(c, r)| {
                let (x, y) = slot(c, r);
                Rect::new(x, y, x + w, y + l)
            })
            .reduce(|a, b| a.union(&b))
    };
    let left_box = bbox(&int_slots.iter().copied().filter(|s| s.0 < left).collect::<Vec<_>>()).unwrap().grow(40);
    let mut int_tm1 = vec![left_box];
    if let Some(r) = bbox(&int_slots.iter().copied().filter(|s| s.0 >= left).collect::<Vec<_>>()) {
        int_tm1.push(Rect::new(left_box.x0, r.y0 - 40, r.x1 + 40, r.y1 + 40));
    }
    let hold_tm1 = hold_mim.grow(40);
    for r in int_tm1.iter().chain([&hold_tm1]) {
        sheet.add(tech::TOPMETAL1, *r);
    }
    let stub = tech::TM1_WIDTH / 2;
    let int_range = (left_box.x0 + stub, left_box.x1 - stub);
    let hold_range = (hold_tm1.x0 + stub, hold_tm1.x1 - stub);
    Ok(MimArray { plate, int_tm1, hold_tm1, int_range, hold_range })
}

/// A plate's landing above the array at the trunk's x: TopMetal1 up from the
/// net's plate to TopVia1 on a Metal5 island, which Via4 joins to the trunk
fn land(x: i32, island_y: i32, from_y: i32, sheet: &mut Sheet) {
    let island = tech::TOPVIA1_SIZE + 2 * tech::M5_ENC_TOPVIA1 + 100;
    sheet.add(tech::METAL5, Rect::centred(x, island_y, island, island));
    sheet.add(tech::TOPVIA1, Rect::centred(x, island_y, tech::TOPVIA1_SIZE, tech::TOPVIA1_SIZE));
    let top = island_y + tech::TOPVIA1_SIZE / 2 + tech::TM1_ENC_TOPVIA1;
    sheet.add(tech::TOPMETAL1, Rect::new(x - tech::TM1_WIDTH / 2, from_y, x + tech::TM1_WIDTH / 2, top));
}

/// Height of the islands above the array's plate
fn island_y(m: &MimArray) -> i32 {
    let island = tech::TOPVIA1_SIZE + 2 * tech::M5_ENC_TOPVIA1 + 100;
    m.plate.y1 + tech::MN_SPACE_PLATE + island / 2
}

//---- trunks ------------------------------------------------------------------

/// Where a Metal4 trunk meets its net
#[derive(Clone, Copy)]
enum Attach {
    /// A channel track at this height, through a Metal3 pad
    Track(i32),
    /// A chain's end on Metal2, through a Metal3 jog
    Point(i32, i32),
    /// A capacitor plate's Metal5 island
    Island(i32),
}

/// A trunk's Metal3 pads and jogs, its Metal4 line and its vias at x
fn trunk_shapes(x: i32, at: &[Attach]) -> (Vec<Rect>, Rect, Vec<(Layer, i32, i32)>) {
    let mut m3 = Vec::new();
    let mut vias = Vec::new();
    let (mut lo, mut hi) = (i32::MAX, i32::MIN);
    for a in at {
        let y = match *a {
            Attach::Track(y) => {
                m3.push(Rect::centred(x, y, TRACK_W, M2_PAD_LONG));
                vias.extend([(tech::VIA2, x, y), (tech::VIA3, x, y)]);
                y
            }
            Attach::Point(px, py) => {
                let (a, b) = (px.min(x), px.max(x));
                m3.push(Rect::new(a - TRACK_W / 2, py - TRACK_W / 2, b.max(a + PAD) + TRACK_W / 2, py + TRACK_W / 2));
                vias.extend([(tech::VIA2, px, py), (tech::VIA3, x, py)]);
                py
            }
            Attach::Island(y) => {
                vias.push((tech::VIA4, x, y));
                y
            }
        };
        lo = lo.min(y);
        hi = hi.max(y);
    }
    (m3, Rect::new(x - TRACK_W / 2, lo - PAD, x + TRACK_W / 2, hi + PAD), vias)
}

/// Whether two rectangles share some area
fn overlap(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// The nearest x to `prefer` in `range` where the trunk's shapes keep clear of every
/// other net's Metal3 and Metal4; draws the trunk there
fn place_trunk(net: &str, at: &[Attach], range: (i32, i32), prefer: i32, sheet: &mut Sheet) -> Result<i32, String> {
    let steps = (range.1 - range.0).max(0) / TRUNK_STEP;
    let mut xs: Vec<i32> = (0..=steps).map(|i| tech::snap(range.0 + i * TRUNK_STEP)).collect();
    xs.sort_by_key(|x| ((x - prefer).abs(), *x));
    // Shapes of the same net either overlap or keep the space, vias either coincide
    // or keep theirs, so that no notch or part-merged cut is left.
    let fits = |r: &Rect, o: &(Rect, String)| r.clear_of(&o.0, SPACE) || (o.1 == net && overlap(r, &o.0));
    for x in xs {
        let (m3, m4, vias) = trunk_shapes(x, at);
        let clear3 = m3.iter().all(|r| sheet.m3.iter().all(|o| fits(r, o)));
        let clear4 = sheet.m4.iter().all(|o| fits(&m4, o));
        let cuts = vias.iter().all(|&(layer, vx, vy)| {
            let v = Rect::centred(vx, vy, tech::VIA_SIZE, tech::VIA_SIZE);
            sheet.boxes.iter().filter(|b| b.0 == layer).all(|b| b.1 == v || v.clear_of(&b.1, tech::VIA_SPACE))
        });
        if clear3 && clear4 && cuts {
            for r in m3 {
                sheet.add(tech::METAL3, r);
                sheet.m3.push((r, net.to_string()));
            }
            sheet.add(tech::METAL4, m4);
            sheet.m4.push((m4, net.to_string()));
            for (layer, vx, vy) in vias {
                sheet.via(layer, vx, vy);
            }
            return Ok(x);
        }
    }
    Err(format!("pixel: no room for the {net} trunk between x {} and {}", range.0, range.1))
}

/// A trunk for every net met in more than one place: bands' tracks, chain ends and
/// the plates' islands. The plates' nets go first, into their narrow ranges.
fn trunks(
    bands: &[&Band],
    ends: &[ChainEnd],
    mim: &MimArray,
    sheet: &mut Sheet,
) -> Result<BTreeMap<String, i32>, String> {
    let mut at: BTreeMap<String, Vec<Attach>> = BTreeMap::new();
    for b in bands {
        for (net, &y) in &b.track_y {
            at.entry(net.clone()).or_default().push(Attach::Track(y));
        }
    }
    for e in ends.iter().filter(|e| e.net != "G") {
        at.entry(e.net.clone()).or_default().push(Attach::Point(e.x, e.y));
    }
    let iy = island_y(mim);
    at.entry("INT".into()).or_default().push(Attach::Island(iy));
    at.entry("HOLD".into()).or_default().push(Attach::Island(iy));

    let right = sheet.boxes.iter().map(|(_, r)| r.x1).max().unwrap_or(X0);
    let mut nets: Vec<&String> = at.keys().filter(|n| at[*n].len() > 1).collect();
    nets.sort_by_key(|n| (n.as_str() != "INT" && n.as_str() != "HOLD", n.to_string()));
    let mut placed = BTreeMap::new();
    for net in nets {
        let range = match net.as_str() {
            "INT" => mim.int_range,
            "HOLD" => mim.hold_range,
            _ => (X0, right),
        };
        let prefer = ends.iter().find(|e| &e.net == net).map_or((range.0 + range.1) / 2, |e| e.x);
        placed.insert(net.clone(), place_trunk(net, &at[net], range, prefer, sheet)?);
    }
    Ok(placed)
}

/// A supply's Metal4 trunk over one side of each of its rings, with a Metal1 to
/// Metal4 stack on each; the rings of one net in different bands meet nowhere else
fn supply_trunk(net: &str, rings: &[Rect], from_x: i32, sheet: &mut Sheet) -> Result<Rect, String> {
    let lo = rings.iter().map(|r| r.x0 + 2 * RING_W).max().unwrap_or(X0).max(from_x);
    let hi = rings.iter().map(|r| r.x1 - 2 * RING_W).min().unwrap_or(X0);
    let free = |x: i32, y: i32, sheet: &Sheet| {
        let pad = Rect::centred(x, y, M2_PAD_LONG, PAD);
        sheet.m3.iter().chain(sheet.m4.iter()).filter(|o| o.1 != net).all(|o| pad.clear_of(&o.0, SPACE))
    };
    let mut x = lo;
    while x <= hi {
        let sites: Vec<Option<i32>> = rings
            .iter()
            .map(|r| [r.y0 + RING_W / 2, r.y1 - RING_W / 2].into_iter().find(|&y| free(x, y, sheet)))
            .collect();
        if let Some(ys) = sites.into_iter().collect::<Option<Vec<i32>>>() {
            let line = Rect::new(
                x - TRACK_W / 2,
                ys.iter().min().unwrap() - PAD / 2,
                x + TRACK_W / 2,
                ys.iter().max().unwrap() + PAD / 2,
            );
            if sheet.m4.iter().filter(|o| o.1 != net).all(|o| line.clear_of(&o.0, SPACE)) {
                for &y in &ys {
                    via_stack(x, y, 1, 4, &mut sheet.boxes);
                    let pad = Rect::centred(x, y, M2_PAD_LONG, PAD);
                    sheet.m3.push((pad, net.to_string()));
                    sheet.m4.push((pad, net.to_string()));
                }
                sheet.add(tech::METAL4, line);
                sheet.m4.push((line, net.to_string()));
                return Ok(line);
            }
        }
        x += TRUNK_STEP;
    }
    Err(format!("pixel: no room for the {net} trunk over its {} rings", rings.len()))
}

//---- tracks, ties and pins ---------------------------------------------------

/// Each band's tracks on Metal2 from the first to the last stub or trunk; a port's
/// first track reaches one pitch further left for its pin. Returns the pinned ports.
fn draw_tracks(
    bands: &[&Band],
    trunks: &BTreeMap<String, i32>,
    ports: &[String],
    sheet: &mut Sheet,
) -> Result<Vec<String>, String> {
    let mut pinned: Vec<String> = Vec::new();
    for b in bands {
        for (net, &ty) in &b.track_y {
            let mut xs: Vec<i32> = b.spans.iter().filter(|s| &s.3 == net).map(|s| s.0).collect();
            xs.extend(trunks.get(net));
            let (Some(&lo), Some(&hi)) = (xs.iter().min(), xs.iter().max()) else {
                return Err(format!("pixel: track {net} has no stub"));
            };
            let pinned_here = ports.contains(net) && !pinned.contains(net);
            let x0 = lo - TRACK_W / 2 - if pinned_here { PITCH } else { 0 };
            let x1 = (hi + TRACK_W / 2).max(x0 + M2_PAD_LONG);
            sheet.add(tech::METAL2, Rect::new(x0, ty - TRACK_W / 2, x1, ty + TRACK_W / 2));
            if pinned_here {
                pin(
                    1,
                    net,
                    Rect::new(x0, ty - TRACK_W / 2, x0 + PITCH, ty + TRACK_W / 2),
                    &mut sheet.boxes,
                    &mut sheet.labels,
                );
                pinned.push(net.clone());
            }
        }
    }
    Ok(pinned)
}

/// Via4 ties to the array's plate keep this far inside its edges
const PLATE_TIE_INSET: i32 = 1000;

/// Via4 from the VSS trunk up to the array's Metal5 plate, 3 um apart
fn plate_ties(trunk: Rect, plate: Rect, sheet: &mut Sheet) -> Result<(), String> {
    let (lo, hi) = (trunk.y0.max(plate.y0) + PLATE_TIE_INSET, trunk.y1.min(plate.y1) - PLATE_TIE_INSET);
    let x = (trunk.x0 + trunk.x1) / 2;
    let ys: Vec<i32> = (0..).map(|i| lo + i * 3000).take_while(|&y| y <= hi).collect();
    if x < plate.x0 + PLATE_TIE_INSET || x > plate.x1 - PLATE_TIE_INSET {
        return Err(format!(
            "pixel: the VSS trunk at x {x} is not {PLATE_TIE_INSET} nm inside the array's plate ({} to {})",
            plate.x0, plate.x1
        ));
    }
    if ys.len() < 2 {
        return Err(format!("pixel: the VSS trunk meets the array's plate at {} points, 2 at least wanted", ys.len()));
    }
    for y in ys {
        sheet.via(tech::VIA4, x, y);
    }
    Ok(())
}

/// No clock's track or stub within 2 um of the G wire or M1's gate
fn check_clocks(g: &GPath, m1: &PlacedMos, bands: &[&Band], sheet: &Sheet) -> Result<(), String> {
    let gate = Rect::new(m1.x, m1.y - 180, m1.x + m1.t.ng * m1.t.p + 300, m1.y + m1.t.wf + 480);
    let wire = Rect::new(g.x - TRACK_W / 2, g.y_gate, g.x + TRACK_W / 2, g.y_end).union(&g.bar);
    let right = sheet.boxes.iter().map(|(_, r)| r.x1).max().unwrap_or(X0);
    let mut clocks: Vec<(Rect, &str)> = sheet.m3.iter().map(|(r, n)| (*r, n.as_str())).collect();
    for b in bands {
        clocks.extend(
            b.track_y.iter().map(|(n, &y)| (Rect::new(0, y - TRACK_W / 2, right, y + TRACK_W / 2), n.as_str())),
        );
    }
    for (r, net) in clocks.iter().filter(|(_, n)| CLOCKS.contains(n)) {
        if !r.clear_of(&gate, 2000) || !r.clear_of(&wire, 2000) {
            return Err(format!("pixel: clock {net} comes within 2 um of G or M1's gate"));
        }
    }
    Ok(())
}

//---- shared lanes ------------------------------------------------------------

/// The stretch of track a net needs from its stubs, its pin's pitch included
fn stretch(net: &str, spans: &[StubSpan]) -> Option<(i32, i32)> {
    let xs: Vec<i32> = spans.iter().filter(|s| s.3 == net).map(|s| s.0).collect();
    let lo = xs.iter().min()? - TRACK_W / 2 - PITCH;
    Some((lo, (xs.iter().max()? + TRACK_W / 2).max(lo + M2_PAD_LONG)))
}

/// Lanes in the tracks' order: a net joins the lane below while its stretch keeps
/// the space to every other net there. A net with a trunk keeps a lane of its own,
/// because its track reaches the trunk wherever that lands.
fn pack_lanes(spec: &BandSpec, spans: &[StubSpan], own: &[String]) -> Vec<i32> {
    let (mut lanes, mut lane, mut taken, mut alone) = (Vec::new(), -1, Vec::new(), true);
    for net in &spec.tracks {
        let reach = stretch(net, spans);
        let single = own.contains(net) || reach.is_none();
        let fits = |r: (i32, i32)| taken.iter().all(|t: &(i32, i32)| r.0 >= t.1 + SPACE || t.0 >= r.1 + SPACE);
        if single || alone || !reach.map_or(false, fits) {
            lane += 1;
            taken.clear();
        }
        alone = single;
        taken.extend(reach);
        lanes.push(lane);
    }
    lanes
}

/// Whether the nets on each lane keep apart as placed
fn lanes_hold(spec: &BandSpec, spans: &[StubSpan]) -> bool {
    let reach: Vec<Option<(i32, i32)>> = spec.tracks.iter().map(|n| stretch(n, spans)).collect();
    (0..reach.len()).all(|i| {
        (i + 1..reach.len()).all(|j| match (spec.lanes[i] == spec.lanes[j], reach[i], reach[j]) {
            (true, Some(a), Some(b)) => a.0 >= b.1 + SPACE || b.0 >= a.1 + SPACE,
            _ => true,
        })
    })
}

/// A band with its nets packed into shared lanes where the placement allows, tried
/// on a scratch sheet first; otherwise each track keeps its lane
fn packed_band(spec: &BandSpec, y0: i32, own: &[String], sheet: &mut Sheet) -> Result<Band, String> {
    let first = band(spec, y0, &mut Sheet::default())?;
    let packed = BandSpec { lanes: pack_lanes(spec, &first.spans, own), ..spec.clone() };
    let holds = band(&packed, y0, &mut Sheet::default()).map_or(false, |b| lanes_hold(&packed, &b.spans));
    band(if holds { &packed } else { spec }, y0, sheet)
}

//---- band contents -----------------------------------------------------------

/// A ring's group: NMOS on VSS in a ptap ring, or PMOS whose bulk is the well's net
fn group(net: &str, ptap: bool, devs: Vec<Device>) -> Result<Group, String> {
    let model = if ptap { MODEL_NMOS } else { MODEL_PMOS };
    if let Some(d) = devs.iter().find(|d| d.model != model || d.nets.get(3).map(|b| b.as_str()) != Some(net)) {
        return Err(format!(
            "pixel: {} ({} on bulk {}) does not belong in the {net} ring",
            d.name,
            d.model,
            d.nets.get(3).map_or("none", |b| b)
        ));
    }
    Ok(Group { net: net.to_string(), ptap, devs })
}

/// Tracks in lanes of their own
fn spec(lower: Vec<Group>, names: &[&str], upper: Vec<Group>) -> BandSpec {
    let tracks: Vec<String> = names.iter().map(|s| s.to_string()).collect();
    let lanes = (0..tracks.len() as i32).collect();
    BandSpec { lower, tracks, lanes, upper }
}

/// The integrator's and the sampler's switches with the FVF
fn switch_band(pool: &mut Pool) -> Result<BandSpec, String> {
    let nmos = pool.take_all(&["XI.SAN", "XI.SBN", "XI.SRN", "XS.SSN", "XS.MG", "XS.MK"])?;
    let vdd = pool.take_all(&["XI.SAP", "XI.SBP", "XI.SRP", "XS.SSP", "XS.MS", "XS.SM"])?;
    let out = pool.take_all(&["XS.MF"])?;
    Ok(spec(
        vec![group("VSS", true, nmos)?],
        &SWITCH_TRACKS,
        vec![group("VDD", false, vdd)?, group("OUT", false, out)?],
    ))
}

/// A device's fingers as one row with a dummy finger at each end on `net`
fn dummied(d: Device, net: &str) -> Result<Vec<Device>, String> {
    let (left, right) = (dummy_of(&d, "left", net)?, dummy_of(&d, "right", net)?);
    Ok(vec![left, d, right])
}

/// M1 as its fingers' row with a dummy finger at each end, and the cascode
fn input_band(pool: &mut Pool) -> Result<BandSpec, String> {
    let mut row = dummied(pool.take("XI.M1")?, "VSS")?;
    row.push(pool.take("XI.M2")?);
    Ok(spec(vec![], &INPUT_TRACKS, vec![group("VSS", true, row)?]))
}

/// A matched pair as unit fingers, A B B A for every two fingers of each, with a
/// dummy unit at each end on the ring's net: both devices share one centroid.
fn common_centroid(a: &Device, b: &Device, net: &str) -> Result<Vec<Device>, String> {
    let ng = a.param("ng").unwrap_or(0.0);
    if ng != b.param("ng").unwrap_or(0.0)
        || ng < 2.0
        || ng % 2.0 != 0.0
        || (a.param("w"), a.param("l")) != (b.param("w"), b.param("l"))
    {
        return Err(format!("pixel: {} and {} are no pair of equal, even fingers to draw A B B A", a.name, b.name));
    }
    let unit =
        |d: &Device, i: usize| unit_of(d, &format!("{}_{i}", d.name), [&d.nets[0], &d.nets[1], &d.nets[2], &d.nets[3]]);
    let mut row = vec![dummy_of(a, "left", net)?];
    for k in 0..(ng as usize) / 2 {
        row.extend([unit(a, 2 * k + 1)?, unit(b, 2 * k + 1)?, unit(b, 2 * k + 2)?, unit(a, 2 * k + 2)?]);
    }
    row.push(dummy_of(a, "right", net)?);
    Ok(row)
}

/// The servo's tail in the VDD well under the error stage's input pair
fn servo_band(pool: &mut Pool) -> Result<BandSpec, String> {
    let vdd = pool.take_all(&["XV.MT"])?;
    let (mp1, mp2) = (pool.take("XV.MP1")?, pool.take("XV.MP2")?);
    Ok(spec(
        vec![group("VDD", false, vdd)?],
        &SERVO_TRACKS,
        vec![group("XV.T", false, common_centroid(&mp1, &mp2, "XV.T")?)?],
    ))
}

/// MB's fingers with a dummy finger at each end in the VDD well under the
/// channel, and the error stage's load mirror over it
fn load_band(pool: &mut Pool) -> Result<BandSpec, String> {
    let mb = dummied(pool.take("XI.MB")?, "VDD")?;
    let (mn1, mn2) = (pool.take("XV.MN1")?, pool.take("XV.MN2")?);
    let load = common_centroid(&mn1, &mn2, "VSS")?;
    Ok(spec(vec![group("VDD", false, mb)?], &LOAD_TRACKS, vec![group("VSS", true, load)?]))
}

/// Nets that will have a trunk: on the tracks of two bands, at the chain's end or
/// on a capacitor plate
fn trunk_nets(specs: &[BandSpec]) -> Vec<String> {
    let mut nets: Vec<String> = ["SO", "INT", "HOLD"].map(String::from).to_vec();
    for (i, a) in specs.iter().enumerate() {
        for b in &specs[i + 1..] {
            nets.extend(a.tracks.iter().filter(|n| b.tracks.contains(n)).cloned());
        }
    }
    nets
}

/// The height of the next band over `top`: an NWell gap between two wells
fn next_y(top: (i32, bool), next_well: bool) -> i32 {
    top.0 + if top.1 && next_well { WELL_GAP } else { CHANNEL_MARGIN }
}

fn lower_well(spec: &BandSpec) -> bool {
    spec.lower.iter().any(|g| !g.ptap)
}

//---- pixel plan --------------------------------------------------------------

/// Bottom up: the switch band, M1's band under the electrode pad, the servo's
/// pseudo-resistor well, the servo, and MB with the servo's load. The Cint and
/// Chold array lies over the wells, Metal4 trunks join the bands' channels, and G
/// runs on Metal2 from M1's gate to the servo in its shield.
pub fn plan_pixel(sizes: &Sizes, pixel: &Cell) -> Result<LayoutPlan, String> {
    let mut pool = Pool(flatten(sizes, pixel)?);
    let specs = [switch_band(&mut pool)?, input_band(&mut pool)?, servo_band(&mut pool)?, load_band(&mut pool)?];
    let pairs = chain(&mut pool, "SO")?;
    let (cint, chold) = (pool.take("XI.Cint")?, pool.take("XS.Chold")?);
    if let Some(d) = pool.0.first() {
        return Err(format!("pixel: {} ({}) has no place in the floorplan", d.name, d.model));
    }
    let mut sheet = Sheet::default();

    // bands and wells, bottom up
    let own = trunk_nets(&specs);
    let switch = packed_band(&specs[0], 0, &own, &mut sheet)?;
    let input = packed_band(&specs[1], next_y(switch.top, lower_well(&specs[1])), &own, &mut sheet)?;
    let m1 = input.placed.iter().find(|p| p.dev.name == "XI.M1").ok_or("pixel: M1 is not placed")?;
    let bar = gate_bar(m1);
    let (ends, chain_top) = servo_chain(&pairs, (bar.x0 + bar.x1) / 2, next_y(input.top, true), &mut sheet)?;
    let servo = packed_band(&specs[2], next_y((chain_top, true), lower_well(&specs[2])), &own, &mut sheet)?;
    let load = packed_band(&specs[3], next_y(servo.top, lower_well(&specs[3])), &own, &mut sheet)?;
    let bands = [&switch, &input, &servo, &load];

    // G from M1's gate to the servo, its shield and the pad
    let find =
        |name: &str| input.placed.iter().find(|p| p.dev.name == name).ok_or(format!("pixel: {name} is not placed"));
    let dummies = (find("XI.M1_dummy_left")?, find("XI.M1_dummy_right")?);
    let m1_ring = input.rings.iter().find(|r| r.0 == "VSS").ok_or("pixel: M1 has no ring")?.1;
    let g_end = ends.iter().find(|e| e.net == "G").ok_or("pixel: the servo's chain does not end on G")?;
    let g = g_path(m1, dummies, m1_ring, g_end)?;
    g_wire(&g, &mut sheet);
    g_shield(&g, &mut sheet)?;
    g_pad(&g, &mut sheet);

    // supplies, ring to ring
    let mut supply = Vec::new();
    for net in ["VSS", "VDD"] {
        let rings: Vec<Rect> = bands.iter().flat_map(|b| b.rings.iter()).filter(|r| r.0 == net).map(|r| r.1).collect();
        // VSS ties the array's plate, whose left edge is the wells' (mim_array below)
        let from_x = if net == "VSS" { X0 - NW_ENC + PLATE_TIE_INSET } else { X0 };
        supply.push(supply_trunk(net, &rings, from_x, &mut sheet)?);
    }

    // capacitor array clear of the pad's TopMetal1 plate, trunks and landings
    let mim_y = g.y_gate + TM1_PLATE.1 + tech::TM1_SPACE + 40;
    let mim = mim_array(&cint, &chold, X0 - NW_ENC + tech::M5_ENC_MIM, mim_y, &mut sheet)?;
    let trunk_x = trunks(&bands, &ends, &mim, &mut sheet)?;
    land(trunk_x["INT"], island_y(&mim), mim.int_tm1[0].y1 - 10, &mut sheet);
    land(trunk_x["HOLD"], island_y(&mim), mim.hold_tm1.y1 - 10, &mut sheet);
    check_clocks(&g, m1, &bands, &sheet)?;

    // tracks, plate stacks and pins
    let mut pinned = draw_tracks(&bands, &trunk_x, &pixel.ports, &mut sheet)?;
    plate_ties(supply[0], mim.plate, &mut sheet)?;
    ring_pin("VSS", switch.rings[0].1, &mut sheet.boxes, &mut sheet.labels);
    ring_pin("VDD", switch.rings[1].1, &mut sheet.boxes, &mut sheet.labels);
    pinned.extend(["G", "VSS", "VDD"].map(String::from));
    if let Some(p) = pixel.ports.iter().find(|p| !pinned.contains(p)) {
        return Err(format!("pixel: port {p} has no pin"));
    }
    finish_plan(&pixel.name, mim.plate, sheet.placements, sheet.boxes, sheet.labels, pixel.ports.clone())
}
