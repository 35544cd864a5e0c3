//------------------------------------------------------------------------------
// pixel_layout.rs  pixel floorplan, shield, pad and capacitor array
//------------------------------------------------------------------------------

use super::geometry::{
    Label, LayoutPlan, M2_PAD_LONG, MIM_SPACE, MosTemplate, PAD, PITCH, PlacedMos, Placement, RING_W, Rect, StubSpan,
    TRACK_W, Term, cmim_array, cmim_side, cmim_units, finish_plan, mos_placement, mos_template, pin, place_row_sharing,
    ring, ring_pin, source_strap, tie_to_source, via_stack,
};
use crate::num::fmt_num;
use crate::size::{Cell, Device, MODEL_CMIM, MODEL_NMOS, MODEL_PMOS, Sizes, mos_footprint, pixel_instances_of};
use crate::tech::{
    self, Layer, PASSIV, PASSIV_WIDTH, TM2_ENC_PASSIV, TM2_SPACE, TOPMETAL2, TOPMETAL2_PIN, TOPMETAL2_TEXT, TOPVIA2,
    TOPVIA2_SIZE,
};
use std::collections::BTreeMap;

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
const ROW_SPACE: i32 = 250; // pSD or NWell edge to the next row's
const ROW_GAP: i32 = 400; // device bodies in a row, past pSD.b (0.31 um)

/// Metal4 tracks of each band, bottom up; nets of the lower row low, of the upper
/// row high. The switch band keeps its clocks at both ends, far from D and INT,
/// and under the three top lanes, which keep them 2 um from M1's gate.
const SWITCH_TRACKS: [&str; 24] = [
    "XS.Y", "VBF", "EN", "PHS", "PHA", "PHB", "PHR", "D", "INT", "VRST", "HOLD", "XS.X", "OUT", "VSS.A", "COL",
    "VSS.B", "SELN", "PHSN", "PHAN", "PHBN", "PHRN", "VB", "VBP", "XV.T",
];

/// VSS shield tracks on each side of COL, across the whole band: the column's
/// steps reach the bias and V_rst tracks only through a grounded wire
const SHIELDS: [&str; 2] = ["VSS.A", "VSS.B"];
const INPUT_TRACKS: [&str; 6] = ["VCAS", "D", "D1", "S1", "XV.A", "SO"];
/// HOLD on the servo band's top lane, with T and V_rst between it and SO: the
/// error stage turns a kick on HOLD into a swing of SO many times larger, and
/// what a track of SO beside HOLD's couples back onto Chold is carried into the
/// next sample
const SERVO_TRACKS: [&str; 5] = ["SO", "XV.A", "XV.T", "VRST", "HOLD"];

/// Landing slots tried for each plate's net
const LANDING_TRIES: usize = 6;

/// Columns and rows the capacitor grid may grow past the devices' extent
const GRID_GROWTH: i32 = 3;

/// Steps a taller grid is lowered by, and their count at most
const GRID_STEP: i32 = 250;
const GRID_STEPS: i32 = 16;

/// Steps of a stack row's slide, 5 nm each
const RIGID_STEPS: i32 = 2000;

/// Rows of the FVF sink's unit fingers
const SINK_ROWS: usize = 1;

/// Nets that never come within 2 um of G or M1's gate
const CLOCKS: [&str; 10] = ["PHA", "PHAN", "PHB", "PHBN", "PHR", "PHRN", "PHS", "PHSN", "EN", "SELN"];

//---- flat devices ------------------------------------------------------------

/// The pixel's devices with its subcells' devices, named and netted at the top:
/// an inner net of instance XV becomes XV.NET.
fn flatten(sizes: &Sizes, pixel: &Cell) -> Result<Vec<Device>, String> {
    let mut out: Vec<Device> = pixel.devices.clone();
    for (inst, cell_name, nets) in pixel_instances_of(sizes)? {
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
    /// The devices of `names` that the cells hold, in order
    fn take_present(&mut self, names: &[&str]) -> Vec<Device> {
        names.iter().filter_map(|n| self.take(n).ok()).collect()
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

/// A run of devices inside a ring: one row, or a stack of rows counted outward
/// from the band's other row. A stack's sources reach the ring at the side it touches.
#[derive(Clone)]
enum Segment {
    Row(Vec<Device>),
    Stack(Vec<Vec<Device>>),
}

impl Segment {
    fn devices(&self) -> Vec<&Device> {
        match self {
            Segment::Row(devs) => devs.iter().collect(),
            Segment::Stack(rows) => rows.iter().flatten().collect(),
        }
    }
}

/// One ring of device runs, left to right: its net, and whether it is a ptap ring.
/// Groups of one well type share it; a stack stands first or last.
#[derive(Clone)]
struct Group {
    net: String,
    ptap: bool,
    segments: Vec<Segment>,
}

impl Group {
    fn devices(&self) -> Vec<&Device> {
        self.segments.iter().flat_map(|s| s.devices()).collect()
    }
}

/// A lower row whose stacks grow down and an upper row right over it whose stacks
/// grow up. The band's Metal4 tracks run over both rows bottom up, each in its
/// lane; nets may share a lane.
#[derive(Clone)]
struct BandSpec {
    /// Left edge of the lower row's first ring
    lower_x0: i32,
    /// Least height of the first lane's lower edge, over a neighbour's Metal4
    track_y0: i32,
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
#[derive(Default, Clone)]
struct Sheet {
    placements: Vec<Placement>,
    boxes: Vec<(Layer, Rect)>,
    labels: Vec<Label>,
    m3: Vec<(Rect, String)>,
    m4: Vec<(Rect, String)>,
    /// Metal4 the tracks will take
    lanes: Vec<(Rect, String)>,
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

/// Row pitch of a stack: its tallest template and the row gap
fn stack_pitch(rows: &[Vec<Device>]) -> Result<i32, String> {
    let mut tallest = 0;
    for d in rows.iter().flatten() {
        let t = mos_template(d)?;
        tallest = tallest.max(t.bbox.y1 - t.bbox.y0);
    }
    Ok(tallest + ROW_GAP)
}

/// Origin offset of a stack's row k: down from the first in a lower row, up in an
/// upper one
fn stack_offset(k: usize, pitch: i32, up: bool) -> i32 {
    if up { -(k as i32) * pitch } else { k as i32 * pitch }
}

/// Lowest and highest extent of a row's templates, stacks included. M1's raised
/// gate bar with the VSS Metal1 over it reaches higher than its template.
fn row_extent(groups: &[Group], up: bool) -> Result<Option<(i32, i32, bool)>, String> {
    let extent = |d: &Device, off: i32| -> Result<(i32, i32), String> {
        let t: MosTemplate = mos_template(d)?;
        let raised = if d.nets[1] == "G" { t.wf + 460 + GATE_RAISE + M1_WIDE + 90 - ROW_MARGIN } else { t.bbox.y1 };
        Ok((t.bbox.y0 + off, t.bbox.y1.max(raised) + off))
    };
    let mut extents = Vec::new();
    for seg in groups.iter().flat_map(|g| g.segments.iter()) {
        match seg {
            Segment::Row(devs) => {
                for d in devs {
                    extents.push(extent(d, 0)?);
                }
            }
            Segment::Stack(rows) => {
                let pitch = stack_pitch(rows)?;
                for (k, row) in rows.iter().enumerate() {
                    for d in row {
                        extents.push(extent(d, stack_offset(k, pitch, up))?);
                    }
                }
            }
        }
    }
    let well = groups.iter().any(|g| !g.ptap);
    Ok(extents.into_iter().reduce(|a, b| (a.0.min(b.0), a.1.max(b.1))).map(|(lo, hi)| (lo, hi, well)))
}

/// Lowest and highest extent of one group's templates about its row's origin
fn group_extent(g: &Group, up: bool) -> Result<(i32, i32), String> {
    let ext = row_extent(std::slice::from_ref(g), up)?;
    ext.map(|(lo, hi, _)| (lo, hi)).ok_or_else(|| format!("pixel: the {} ring holds no device", g.net))
}

/// A band from y0 up: the lower row's rings, the upper row's right over them and
/// the Metal4 tracks over both, from the first ring's inside or `track_y0` up
fn band(spec: &BandSpec, y0: i32, sheet: &mut Sheet) -> Result<Band, String> {
    let mut out =
        Band { track_y: BTreeMap::new(), spans: Vec::new(), rings: Vec::new(), placed: Vec::new(), top: (y0, false) };
    let upper_ext = row_extent(&spec.upper, false)?;
    let upper_well = upper_ext.is_some_and(|e| e.2);

    // lower row frame; a group's ring closes over its own devices
    let mut y = y0;
    let mut base = None;
    let lower = match row_extent(&spec.lower, true)? {
        Some((lo, _, well)) => {
            let outer_y0 = y0 + ring_enc(!well);
            let row_y = outer_y0 + RING_W + ROW_MARGIN - lo;
            for g in &spec.lower {
                let top = row_y + group_extent(g, true)?.1 + ROW_MARGIN + RING_W + ring_enc(g.ptap);
                y = y.max(top + if !g.ptap && upper_well { WELL_GAP } else { ROW_SPACE });
            }
            base = Some(outer_y0 + RING_W);
            Some((outer_y0 + RING_W, row_y))
        }
        None => None,
    };

    // upper row frame
    let upper = upper_ext.map(|(lo, _, well)| {
        let outer_y0 = y + ring_enc(!well);
        (outer_y0 + RING_W, outer_y0 + RING_W + ROW_MARGIN - lo)
    });
    if base.is_none() {
        base = upper.map(|u| u.0);
    }

    // tracks over the rows
    let base = base.unwrap_or(y).max(spec.track_y0);
    for (n, lane) in spec.tracks.iter().zip(&spec.lanes) {
        out.track_y.insert(n.clone(), base + TRACK_W / 2 + lane * PITCH);
    }
    let tracks_top = base + spec.lanes.iter().max().copied().unwrap_or(0) * PITCH + TRACK_W + SPACE;

    // rows, the upper avoiding the lower's stubs but where it shares one of its net
    if let Some((inner_y0, row_y)) = lower {
        draw_row(&spec.lower, spec.lower_x0, inner_y0, row_y, true, &[], &mut out, sheet)?;
    }
    if let Some((inner_y0, row_y)) = upper {
        let avoid = out.spans.clone();
        draw_row(&spec.upper, X0, inner_y0, row_y, false, &avoid, &mut out, sheet)?;
    }
    let rows_top = out.rings.iter().map(|(_, r)| r.y1).max().unwrap_or(y0);
    let well_top = out.rings.iter().filter(|(n, _)| n != "VSS").map(|(_, r)| r.y1 + NW_ENC).max();
    let ptap_top = out.rings.iter().filter(|(n, _)| n == "VSS").map(|(_, r)| r.y1 + ring_enc(true)).max();
    let top = rows_top.max(well_top.unwrap_or(y0)).max(ptap_top.unwrap_or(y0));
    out.top = (top.max(tracks_top), well_top.is_some_and(|w| w >= ptap_top.unwrap_or(i32::MIN)));
    Ok(out)
}

/// Where a source on the ring's net meets the ring
#[derive(Clone, Copy)]
enum Strap {
    Down,
    Left,
    Right,
}

/// The Metal3 stubs a placed MOS will draw to the band's tracks
fn stub_spans(pm: &PlacedMos, tracks: &BTreeMap<String, i32>) -> Vec<StubSpan> {
    [Term::D, Term::G, Term::S]
        .into_iter()
        .filter_map(|term| {
            let net = pm.net(term);
            let &ty = tracks.get(net)?;
            let (x, y) = pm.stub(term);
            let (lo, hi) = stub_reach(y, ty);
            Some((x, lo, hi, net.to_string()))
        })
        .collect()
}

/// Lowest and highest via of a stub from a pad at y to a track at ty, stretched
/// to Mn.d's area where the two lie close
fn stub_reach(y: i32, ty: i32) -> (i32, i32) {
    let lo = y.min(ty);
    (lo, y.max(ty).max(lo + M2_PAD_LONG - PAD))
}

/// Via2 on a terminal's pad, the Metal3 stub and Via3 on the Metal4 track at `ty`;
/// returns the stub
fn stub_to_metal4(x: i32, y: i32, ty: i32, boxes: &mut Vec<(Layer, Rect)>) -> Rect {
    let (lo, hi) = stub_reach(y, ty);
    let stub = Rect::new(x - TRACK_W / 2, lo - PAD / 2, x + TRACK_W / 2, hi + PAD / 2);
    boxes.push((tech::VIA2, Rect::centred(x, y, tech::VIA_SIZE, tech::VIA_SIZE)));
    boxes.push((tech::METAL3, stub));
    boxes.push((tech::VIA3, Rect::centred(x, ty, tech::VIA_SIZE, tech::VIA_SIZE)));
    stub
}

/// Whether a stub meets a drawn stub of another net, or of its own at another x
fn clashes(stubs: &[StubSpan], spans: &[StubSpan]) -> bool {
    stubs.iter().any(|(x, lo, hi, net)| {
        spans.iter().any(|(ax, alo, ahi, anet)| {
            let shared = x == ax && anet == net;
            (x - ax).abs() < PITCH && lo - TRACK_W <= *ahi && *alo <= hi + TRACK_W && !shared
        })
    })
}

/// Devices side by side from `x_start`, each slid right in 5 nm steps until its
/// stubs, running up or down to their tracks, meet no drawn stub nor one of the
/// devices before it
fn place_row_over(
    devs: &[&Device],
    x_start: i32,
    y_row: i32,
    avoid: &[StubSpan],
    tracks: &BTreeMap<String, i32>,
) -> Result<Vec<PlacedMos>, String> {
    let mut out: Vec<PlacedMos> = Vec::new();
    let mut spans = avoid.to_vec();
    let mut x_next = x_start;
    for d in devs {
        let t = mos_template(d)?;
        let x0 = if out.is_empty() { x_next - t.bbox.x0 } else { x_next - t.body.x0 };
        let mut pm = PlacedMos { dev: (*d).clone(), t, x: x0, y: y_row };
        while clashes(&stub_spans(&pm, tracks), &spans) {
            pm.x += tech::GRID;
            if pm.x - x0 > RIGID_STEPS * tech::GRID {
                return Err(format!(
                    "pixel: no place for the stubs of {} within {} nm",
                    d.name,
                    RIGID_STEPS * tech::GRID
                ));
            }
        }
        spans.extend(stub_spans(&pm, tracks));
        x_next = pm.x + pm.t.body.x1 + ROW_GAP;
        out.push(pm);
    }
    Ok(out)
}

/// A stack's row moved right as one piece until no stub meets a drawn stub of
/// another net, so that the rows of a common-centroid array keep their centroid
fn rigid_row(
    devs: &[&Device],
    x: i32,
    y: i32,
    spans: &[StubSpan],
    tracks: &BTreeMap<String, i32>,
    up: bool,
) -> Result<Vec<PlacedMos>, String> {
    let row = place_row_sharing(devs, x, y, &[], tracks, up, ROW_GAP)?;
    let clash = |dx: i32| {
        let moved: Vec<StubSpan> =
            row.iter().flat_map(|pm| stub_spans(pm, tracks)).map(|(x, lo, hi, net)| (x + dx, lo, hi, net)).collect();
        clashes(&moved, spans)
    };
    let dx = (0..=RIGID_STEPS).map(|k| k * tech::GRID).find(|&dx| !clash(dx)).ok_or_else(|| {
        format!("pixel: no place for the row of {} within {} nm", devs[0].name, RIGID_STEPS * tech::GRID)
    })?;
    Ok(row.into_iter().map(|pm| PlacedMos { x: pm.x + dx, ..pm }).collect())
}

/// The groups of a row left to right from x0, each closed in its ring
#[allow(clippy::too_many_arguments)]
fn draw_row(
    groups: &[Group],
    x0: i32,
    inner_y0: i32,
    row_y: i32,
    up: bool,
    avoid: &[StubSpan],
    band: &mut Band,
    sheet: &mut Sheet,
) -> Result<(), String> {
    let mut gx = x0;
    for g in groups {
        let last = g.segments.len() - 1;
        let mut spans: Vec<StubSpan> = avoid.iter().chain(band.spans.iter()).cloned().collect();
        let mut placed: Vec<(PlacedMos, Strap)> = Vec::new();
        let mut x = gx + RING_W + ROW_MARGIN;
        for (i, seg) in g.segments.iter().enumerate() {
            let (rows, pitch, strap) = match seg {
                Segment::Row(devs) => (vec![devs.clone()], 0, Strap::Down),
                Segment::Stack(rows) if i == 0 => (rows.clone(), stack_pitch(rows)?, Strap::Left),
                Segment::Stack(rows) if i == last => (rows.clone(), stack_pitch(rows)?, Strap::Right),
                Segment::Stack(_) => return Err(format!("pixel: a stack in the {} ring stands inside the row", g.net)),
            };
            let mut right = x;
            for (k, row) in rows.iter().enumerate() {
                let devs: Vec<&Device> = row.iter().collect();
                let y = row_y + stack_offset(k, pitch, up);
                let row_placed = match seg {
                    Segment::Row(_) => place_row_over(&devs, x, y, &spans, &band.track_y)?,
                    Segment::Stack(_) => rigid_row(&devs, x, y, &spans, &band.track_y, up)?,
                };
                for pm in row_placed {
                    spans.extend(stub_spans(&pm, &band.track_y));
                    right = right.max(pm.x + pm.t.bbox.x1);
                    placed.push((pm, strap));
                }
            }
            x = right + ROW_GAP;
        }
        let right = placed.iter().map(|(p, _)| p.x + p.t.bbox.x1).max().unwrap_or(gx);
        let inner = Rect::new(gx + RING_W, inner_y0, right + ROW_MARGIN, row_y + group_extent(g, up)?.1 + ROW_MARGIN);
        for (pm, strap) in &placed {
            draw_mos(pm, &g.net, *strap, inner, band, sheet)?;
        }
        let outer = if g.ptap { nmos_ring(inner, sheet) } else { well_ring(inner, sheet) };
        band.rings.push((g.net.clone(), outer));
        band.placed.extend(placed.into_iter().map(|(p, _)| p));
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
fn draw_mos(
    pm: &PlacedMos,
    ring_net: &str,
    strap: Strap,
    inner: Rect,
    band: &mut Band,
    sheet: &mut Sheet,
) -> Result<(), String> {
    sheet.placements.push(mos_placement(pm));
    if pm.net(Term::G) == "G" {
        sheet.boxes.extend(raised_gate(pm));
    } else {
        sheet.boxes.extend(pm.t.boxes.iter().map(|&(layer, r)| (layer, r.shift(pm.x, pm.y))));
    }
    let tied = |t: Term| pm.net(t) == ring_net;
    if tied(Term::S) {
        let bar = pm.t.source_bar.shift(pm.x, pm.y);
        sheet.add(
            tech::METAL1,
            match strap {
                Strap::Down => source_strap(pm, inner.y0 - RING_W),
                Strap::Left => Rect::new(inner.x0 - RING_W / 2, bar.y0, bar.x0 + PAD, bar.y1),
                Strap::Right => Rect::new(bar.x1 - PAD, bar.y0, inner.x1 + RING_W / 2, bar.y1),
            },
        );
    }
    if tied(Term::D) && tied(Term::S) {
        tie_to_source(pm, tied(Term::G), &mut sheet.boxes);
    }
    for term in [Term::D, Term::G, Term::S] {
        let net = pm.net(term).to_string();
        let (x, y) = pm.stub(term);
        if let Some(&ty) = band.track_y.get(&net) {
            let stub = stub_to_metal4(x, y, ty, &mut sheet.boxes);
            let (lo, hi) = stub_reach(y, ty);
            band.spans.push((x, lo, hi, net.clone()));
            sheet.m3.push((stub, net));
        } else if !tied(term) && net != "G" {
            return Err(format!("pixel: {}.{:?} on net {net} has no route", pm.dev.name, term));
        }
    }
    Ok(())
}

//---- pseudo-resistor wells ---------------------------------------------------

const PAIR_UPPER: i32 = 600; // the upper device's offset in its pair
const PAIR_PITCH: i32 = 1300; // pair to pair in a chain's well, Gat.b between their gates

/// Pseudo-resistor pairs from `start`: (A, B) with A's drain on the chain's last
/// node, B beside it on their source, and both gates on B's drain, the pair's
/// end towards G. Every device of the chain sits in one well on `start`.
fn chain(pool: &mut Pool, start: &str) -> Result<Vec<(Device, Device)>, String> {
    let pseudo = |d: &Device| d.model == MODEL_PMOS && d.nets.len() == 4 && d.nets[3] == start;
    let mut pairs = Vec::new();
    let mut node = start.to_string();
    while let Some(a) =
        pool.0.iter().find(|d| pseudo(d) && d.nets[0] == node && d.nets[1] != node).map(|d| d.name.clone())
    {
        let a = pool.take(&a)?;
        let b = pool
            .0
            .iter()
            .find(|d| pseudo(d) && d.nets[2] == a.nets[2] && d.nets[0] == a.nets[1] && d.nets[1] == a.nets[1])
            .map(|d| d.name.clone());
        let b = pool.take(&b.ok_or_else(|| format!("pixel: {} has no partner on its source and gate", a.name))?)?;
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

/// One pair, the lower device's origin at (ox, oy): the sources joined by a
/// Metal1 spine at the right; the drains at the left on Metal1 pads; the merged
/// gates contacted near their left end and tied on Metal1 to the lower drain,
/// the pair's end towards G.
fn pair(lower: &Device, upper: &Device, ox: i32, oy: i32, sheet: &mut Sheet) -> Result<(), String> {
    let l = pseudo_length(lower)?;
    if pseudo_length(upper)? != l {
        return Err(format!("pixel: {} and {} differ in length", lower.name, upper.name));
    }
    sheet.placements.push(pseudo_placement(lower, ox, oy, l));
    sheet.placements.push(pseudo_placement(upper, ox, oy + PAIR_UPPER, l));
    let at = |r: Rect| r.shift(ox, oy);

    // The two gates' poly merge between the rows, closer than Gat.b; the gate
    // contact sits half-way, Cnt.e clear of both channels, and its Metal1 stands
    // M1.b clear of the upper drain's pad.
    let mid = (PAIR_UPPER + 300) / 2;
    sheet.add(tech::GATPOLY, at(Rect::new(370, 300, l + 370, PAIR_UPPER)));
    sheet.add(tech::CONT, at(Rect::new(GATE_CNT_X, mid - 80, GATE_CNT_X + 160, mid + 80)));
    sheet.add(tech::METAL1, at(Rect::new(GATE_CNT_X, 20, GATE_CNT_X + 160, mid + 130)));
    sheet.add(tech::METAL1, at(Rect::new(5, 20, GATE_CNT_X + 160, 280)));
    sheet.add(tech::METAL1, at(Rect::new(l + 510, 20, l + 670, PAIR_UPPER + 280)));

    // drain pads
    for y in [150, PAIR_UPPER + 150] {
        sheet.add(tech::METAL1, at(Rect::new(5, y - 160, 295, y + 160)));
    }
    Ok(())
}

/// The gate contact's left edge in a pair. Its Metal1, as wide as the cut and
/// 50 past it above, stands M1.b of 0.18 um and more from the upper drain's pad
/// (right edge at 295), and ends within the G shield rule's waiver of the end
/// pad's cut in the last pair, whose tie is on G.
const GATE_CNT_X: i32 = 560;
const _: () = assert!(GATE_CNT_X - 295 >= 180, "the gate's Metal1 is under M1.b from the upper drain's pad");

/// A chain's end: its net and its drain, reached from below or above
struct ChainEnd {
    net: String,
    x: i32,
    y: i32,
}

/// The chain in one well and ring on its start net, pairs stacked from y0 down
/// from the start at the top, the well's left edge at `nx`. Each pair's upper
/// drain meets the next pair's lower drain on Metal1 at the left, and the two
/// ends rise to Metal2 pads. Returns the ends and the well.
fn chain_well(
    pairs: &[(Device, Device)],
    nx: i32,
    y0: i32,
    sheet: &mut Sheet,
) -> Result<(Vec<ChainEnd>, Rect), String> {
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
    let well = well_ring(inner, sheet).grow(NW_ENC);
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
    if well.y1 != y0 + h {
        return Err(format!("pixel: the chain's well ends at {}, not at {}", well.y1, y0 + h));
    }
    Ok((ends, well))
}

/// The chain's well from y0 up, shifted right from the left edge until its G end
/// lies at `x_end` over M1's gate bar. Returns the chain's ends and its well.
fn servo_chain(
    pairs: &[(Device, Device)],
    x_end: i32,
    y0: i32,
    sheet: &mut Sheet,
) -> Result<(Vec<ChainEnd>, Rect), String> {
    let nx = (tech::snap(x_end) - 150 - 250 - RING_W - NW_ENC).max(X0 - NW_ENC);
    chain_well(pairs, nx, y0, sheet)
}

//---- G wire, shield and electrode pad ----------------------------------------

const PAD_SIDE: i32 = 8000; // electrode pad, TopMetal2
const PAD_RING_W: i32 = 2000; // its VSS ring on TopMetal2, TM2.a width
const _: () = assert!(PAD_SIDE - 2 * TM2_ENC_PASSIV >= PASSIV_WIDTH, "the pad's opening is narrower than Pas.a");
/// The VSS TopMetal1 plate under a pad centred at (px, y): the pad's square, and
/// on the left out to the ring's outer edge, under the ring's ties. It stands
/// TM1.a past G's hole above and below.
fn pad_plate(px: i32, y: i32) -> Rect {
    let half = (PAD_SIDE / 2).max(TM1_HOLE + tech::TM1_WIDTH);
    Rect::new(px - PAD_RING_HALF, y - half, px + PAD_SIDE / 2, y + half)
}

/// Half-side of the pad's VSS Metal4 plate round G's island
const PAD_M4_HALF: i32 = 2500;

/// Half-side of G's hole in the TopMetal1 plate
const TM1_HOLE: i32 = ISLANDS[3].1 / 2 + tech::TM1_SPACE;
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

/// Farthest the pad's centre may lie from its stack: TopVia2 keeps 0.55 um of
/// TopMetal2 round it, as the ring's ties do
const PAD_OFFSET_MAX: i32 = PAD_SIDE / 2 - TOPVIA2_SIZE / 2 - 550;

/// Half-side of the pad with its VSS ring
const PAD_RING_HALF: i32 = PAD_SIDE / 2 + TM2_SPACE + PAD_RING_W;

/// The electrode pad on TopMetal2 over M1, centred at `px` on the stack's row,
/// open through the passivation, and its stack down to the G wire, each island in
/// a holed VSS plate, the pad inside a VSS TopMetal2 ring over a VSS TopMetal1 plate
fn g_pad(g: &GPath, px: i32, sheet: &mut Sheet) -> Result<(), String> {
    let (x, y) = (g.x, g.y_gate);
    if (px - x).abs() > PAD_OFFSET_MAX {
        return Err(format!("pixel: the pad's centre lies {} nm from its stack, {PAD_OFFSET_MAX} nm at most", px - x));
    }

    // G's stack
    sheet.via(tech::VIA2, x, y);
    sheet.via(tech::VIA3, x, y);
    sheet.via(tech::VIA4, x, y);
    sheet.add(tech::TOPVIA1, Rect::centred(x, y, tech::TOPVIA1_SIZE, tech::TOPVIA1_SIZE));
    sheet.add(TOPVIA2, Rect::centred(x, y, TOPVIA2_SIZE, TOPVIA2_SIZE));
    for (layer, side) in ISLANDS {
        sheet.add(layer, Rect::centred(x, y, side, side));
    }
    let pad = Rect::centred(px, y, PAD_SIDE, PAD_SIDE);
    sheet.add(TOPMETAL2, pad);
    sheet.add(TOPMETAL2_PIN, pad);
    sheet.add(PASSIV, pad.grow(-TM2_ENC_PASSIV));
    sheet.labels.push(Label { layer: TOPMETAL2_PIN, text: "G".into(), x: px, y });
    sheet.labels.push(Label { layer: TOPMETAL2_TEXT, text: "G".into(), x: px, y });

    // VSS plates round the islands on Metal4 and TopMetal1; the array's plate
    // holds the Metal5 island in its hole
    for plate in holed_plate(tech::METAL4, x, y, (PAD_M4_HALF, PAD_M4_HALF), ISLANDS[1].1 / 2 + ISLE_SPACE) {
        sheet.add(plate.0, plate.1);
    }
    let tm1_hole = TM1_HOLE;
    let tm1_plate = pad_plate(px, y);
    for r in plate_minus(tm1_plate, &[Rect::centred(x, y, 2 * tm1_hole, 2 * tm1_hole)]) {
        sheet.add(tech::TOPMETAL1, r);
    }
    sheet.m4.push((Rect::centred(x, y, 2 * PAD_M4_HALF, 2 * PAD_M4_HALF), "VSS".into()));

    // a VSS ring round the pad, tied down at its left side over the TopMetal1 plate
    let (inner, outer) = (pad.grow(TM2_SPACE), pad.grow(TM2_SPACE + PAD_RING_W));
    for r in [
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
        Rect::new(inner.x0, outer.y0, inner.x1, inner.y0),
        Rect::new(inner.x0, inner.y1, inner.x1, outer.y1),
    ] {
        sheet.add(TOPMETAL2, r);
    }
    for dy in [-2000, 0, 2000] {
        sheet.add(TOPVIA2, Rect::centred(px - PAD_RING_HALF + PAD_RING_W / 2, y + dy, TOPVIA2_SIZE, TOPVIA2_SIZE));
    }

    // plate ties, each level to the next
    for (dx, dy) in [(-2000, -2000), (2000, -2000), (-2000, 2000), (2000, 2000)] {
        sheet.via(tech::VIA3, x + dx, y + dy);
    }
    for (dx, dy) in [(-2000, 0), (2000, 0), (0, -2000), (0, 2000)] {
        sheet.via(tech::VIA4, x + dx, y + dy);
    }
    // TopMetal1 plate down to the array's Metal5 plate, clear of G's TopMetal1 hole
    let clear = tm1_hole + tech::TOPVIA1_SIZE;
    let inset = tech::TOPVIA1_SIZE / 2 + tech::TM1_ENC_TOPVIA1;
    let (lo, hi) = (tm1_plate.x0 + inset, tm1_plate.x1 - inset);
    for (tx, dy) in [(lo, 0), (lo, -3000), (lo, 3000), (hi, -3000), (hi, 3000), (px, -3000), (px, 3000)] {
        let ty = y + dy;
        if (tx - x).abs() > clear || (ty - y).abs() > clear {
            sheet.add(tech::TOPVIA1, Rect::centred(tx, ty, tech::TOPVIA1_SIZE, tech::TOPVIA1_SIZE));
        }
    }
    Ok(())
}

//---- capacitor array ---------------------------------------------------------

/// The array's Metal5 VSS plate in pieces round its holes, and each plate net's
/// landing: the centre of its TopVia1 and Metal5 island
struct MimArray {
    plate: Rect,
    /// The slot each plate net lands in, and where it landed
    land_slots: BTreeMap<String, Rect>,
    landings: BTreeMap<String, (i32, i32)>,
    g_hole: Rect,
}

/// Side of a landing's Metal5 island
const ISLAND: i32 = tech::TOPVIA1_SIZE + 2 * tech::M5_ENC_TOPVIA1 + 100;

/// A plate minus square holes, as rectangles: the bands between the holes' edges,
/// each cut round the holes that cross it
fn plate_minus(plate: Rect, holes: &[Rect]) -> Vec<Rect> {
    let mut ys: Vec<i32> = vec![plate.y0, plate.y1];
    for h in holes {
        ys.extend([h.y0.clamp(plate.y0, plate.y1), h.y1.clamp(plate.y0, plate.y1)]);
    }
    ys.sort();
    ys.dedup();
    let mut out = Vec::new();
    for w in ys.windows(2) {
        let (y0, y1) = (w[0], w[1]);
        let mut cuts: Vec<(i32, i32)> =
            holes.iter().filter(|h| h.y0 < y1 && h.y1 > y0).map(|h| (h.x0.max(plate.x0), h.x1.min(plate.x1))).collect();
        cuts.sort();
        let mut x = plate.x0;
        for (c0, c1) in cuts {
            if c0 > x {
                out.push(Rect::new(x, y0, c0, y1));
            }
            x = x.max(c1);
        }
        if x < plate.x1 {
            out.push(Rect::new(x, y0, plate.x1, y1));
        }
    }
    out
}

/// Which net's TopMetal1 covers a slot of the grid
#[derive(Clone, Copy, PartialEq, Eq)]
enum SlotUse {
    Free,
    Int,
    Hold,
}

/// Cint and Chold as one grid of the same unit over the devices in `area`. Slots
/// whose TopMetal1 would come within TM1.b of the pad's VSS plate `keep` stay
/// empty. Chold and its landing (slot `hold_land` of the block) fill a block two
/// slots deep in one corner of the grid, lying or `upright`, with one empty slot
/// between it and Cint on each side for TM1.b. Cint's landing takes free slot `int_land` of the rest, Cint the others
/// row by row.
#[allow(clippy::too_many_arguments)]
fn mim_array(
    cint: &Device,
    chold: &Device,
    area: Rect,
    keep: Rect,
    g_hole: Rect,
    (right, top, upright): (bool, bool, bool),
    (hold_land, int_land): (usize, usize),
    sheet: &mut Sheet,
) -> Result<MimArray, String> {
    if cint.model != MODEL_CMIM || chold.model != MODEL_CMIM {
        return Err(format!("pixel: Cint and Chold must be {MODEL_CMIM}"));
    }
    let (w, l) = cmim_side("pixel", cint)?;
    if cmim_side("pixel", chold)? != (w, l) {
        return Err("pixel: Cint and Chold are not drawn from one unit".into());
    }
    let (m_int, m_hold) = (cmim_units("pixel", cint)? as usize, cmim_units("pixel", chold)? as usize);
    let inner = area.grow(-tech::M5_ENC_MIM);
    let cols = ((inner.x1 - inner.x0 + MIM_SPACE) / (w + MIM_SPACE)) as usize;
    let rows = ((inner.y1 - inner.y0 + MIM_SPACE) / (l + MIM_SPACE)) as usize;
    let slot = |c: usize, r: usize| {
        let (x, y) = (inner.x0 + c as i32 * (w + MIM_SPACE), inner.y0 + r as i32 * (l + MIM_SPACE));
        Rect::new(x, y, x + w, y + l)
    };
    let kept = |c: usize, r: usize| !slot(c, r).grow(40 + tech::TM1_SPACE).clear_of(&keep, 0);

    // Chold's block, two slots deep, and its ring of empty slots
    let hold_long = (m_hold + 1).div_ceil(2);
    let (hold_cols, hold_rows) = if upright { (2, hold_long) } else { (hold_long, 2) };
    if cols < hold_cols + 1 || rows < hold_rows + 1 {
        return Err(format!("pixel: a {cols} x {rows} grid of cmim units has no room for Chold's block"));
    }
    let mut uses = vec![vec![SlotUse::Free; rows]; cols];
    let mut taken = vec![vec![false; rows]; cols];
    let block_cols = if right { cols - hold_cols..cols } else { 0..hold_cols };
    let block_rows = if top { rows - hold_rows..rows } else { 0..hold_rows };
    let block: Vec<(usize, usize)> = block_rows.clone().flat_map(|r| block_cols.clone().map(move |c| (c, r))).collect();
    for &(c, r) in &block {
        if kept(c, r) {
            return Err("pixel: Chold's block meets the pad's keep-out".into());
        }
        uses[c][r] = SlotUse::Hold;
        taken[c][r] = true;
    }
    let gap_col = if right { cols - hold_cols - 1 } else { hold_cols };
    let gap_row = if top { rows - hold_rows - 1 } else { hold_rows };
    let ring_cols = if right { gap_col..cols } else { 0..gap_col + 1 };
    let ring_rows = if top { gap_row..rows } else { 0..gap_row + 1 };
    for r in ring_rows {
        taken[gap_col][r] = true;
    }
    for c in ring_cols {
        taken[c][gap_row] = true;
    }
    let hold_land = *block.get(hold_land).ok_or("pixel: Chold's block has no such landing slot")?;
    let hold_slots: Vec<(usize, usize)> = block.iter().copied().filter(|&s| s != hold_land).take(m_hold).collect();

    // Cint's landing, then its units, row by row
    let mut free: Vec<(usize, usize)> =
        (0..rows).flat_map(|r| (0..cols).map(move |c| (c, r))).filter(|&(c, r)| !taken[c][r] && !kept(c, r)).collect();
    if free.len() < m_int + 1 || int_land >= free.len() {
        return Err(format!(
            "pixel: {} free slots of a {cols} x {rows} grid hold no {m_int} Cint units and their landing",
            free.len()
        ));
    }
    let int_land = free.remove(int_land);
    let int_slots: Vec<(usize, usize)> = free[..m_int].to_vec();
    for &(c, r) in int_slots.iter().chain([&int_land]) {
        uses[c][r] = SlotUse::Int;
    }

    // units
    let corner = |s: &[(usize, usize)]| s.iter().map(|&(c, r)| (slot(c, r).x0, slot(c, r).y0)).collect::<Vec<_>>();
    cmim_array("pixel", cint, &corner(&int_slots), &mut sheet.placements)?;
    cmim_array("pixel", chold, &corner(&hold_slots), &mut sheet.placements)?;

    // TopMetal1 of each net, joined across the gaps to its own neighbours
    for c in 0..cols {
        for r in 0..rows {
            let u = uses[c][r];
            if u == SlotUse::Free {
                continue;
            }
            let same = |dc: usize, dr: usize| c + dc < cols && r + dr < rows && uses[c + dc][r + dr] == u;
            let t = slot(c, r).grow(40);
            sheet.add(tech::TOPMETAL1, t);
            if same(1, 0) {
                sheet.add(tech::TOPMETAL1, Rect::new(t.x0, t.y0, t.x1 + MIM_SPACE, t.y1));
            }
            if same(0, 1) {
                sheet.add(tech::TOPMETAL1, Rect::new(t.x0, t.y0, t.x1, t.y1 + MIM_SPACE));
            }
            if same(1, 0) && same(0, 1) && same(1, 1) {
                sheet.add(tech::TOPMETAL1, Rect::new(t.x0, t.y0, t.x1 + MIM_SPACE, t.y1 + MIM_SPACE));
            }
        }
    }

    // landing slots; the islands and the plate come once the trunks are placed
    let mut land_slots = BTreeMap::new();
    for (net, (c, r)) in [("INT", int_land), ("HOLD", hold_land)] {
        land_slots.insert(net.to_string(), slot(c, r));
    }
    let plate = Rect::new(inner.x0, inner.y0, slot(cols - 1, 0).x1, slot(0, rows - 1).y1).grow(tech::M5_ENC_MIM);
    Ok(MimArray { plate, land_slots, landings: BTreeMap::new(), g_hole })
}

/// Each plate net's landing where its trunk came up: a Metal5 island under a
/// TopVia1 inside its slot, and the array's plate round the islands and the G stack
fn mim_plate(mim: &mut MimArray, islands: &BTreeMap<String, (i32, i32)>, sheet: &mut Sheet) -> Result<(), String> {
    let mut holes = vec![mim.g_hole];
    for net in mim.land_slots.keys() {
        let &(x, y) = islands.get(net).ok_or_else(|| format!("pixel: {net} has no trunk to land on"))?;
        sheet.add(tech::METAL5, Rect::centred(x, y, ISLAND, ISLAND));
        sheet.add(tech::TOPVIA1, Rect::centred(x, y, tech::TOPVIA1_SIZE, tech::TOPVIA1_SIZE));
        holes.push(Rect::centred(x, y, ISLAND + 2 * tech::MN_SPACE_PLATE, ISLAND + 2 * tech::MN_SPACE_PLATE));
        mim.landings.insert(net.clone(), (x, y));
    }
    for r in plate_minus(mim.plate, &holes) {
        sheet.add(tech::METAL5, r);
    }
    Ok(())
}

//---- trunks ------------------------------------------------------------------

/// Where a Metal3 trunk meets its net
#[derive(Clone, Copy)]
enum Attach {
    /// A Metal4 track at this height, through Via3
    Track(i32),
    /// A chain's end on Metal2, through a Metal3 jog
    Point(i32, i32),
    /// A capacitor plate's Metal5 island, anywhere from the first height to the
    /// second, through a Metal4 pad
    Island(i32, i32),
}

/// A trunk's Metal3 line and jogs, its Metal4 pad and its vias at x, with the
/// island at `island`
fn trunk_shapes(x: i32, at: &[Attach], island: i32) -> (Vec<Rect>, Vec<Rect>, Vec<Cut>) {
    let (mut m3, mut m4, mut vias) = (Vec::new(), Vec::new(), Vec::new());
    let (mut lo, mut hi) = (i32::MAX, i32::MIN);
    for a in at {
        let y = match *a {
            Attach::Track(y) => {
                vias.push((tech::VIA3, x, y));
                y
            }
            Attach::Point(px, py) => {
                let (a, b) = (px.min(x), px.max(x));
                m3.push(Rect::new(a - TRACK_W / 2, py - TRACK_W / 2, b.max(a + PAD) + TRACK_W / 2, py + TRACK_W / 2));
                vias.push((tech::VIA2, px, py));
                py
            }
            Attach::Island(..) => {
                m4.push(Rect::centred(x, island, M2_PAD_LONG, PAD));
                vias.extend([(tech::VIA3, x, island), (tech::VIA4, x, island)]);
                island
            }
        };
        lo = lo.min(y);
        hi = hi.max(y);
    }
    let hi = hi.max(lo + M2_PAD_LONG - PAD);
    m3.push(Rect::new(x - TRACK_W / 2, lo - PAD / 2, x + TRACK_W / 2, hi + PAD / 2));
    (m3, m4, vias)
}

/// A cut's layer and centre
type Cut = (Layer, i32, i32);

/// Whether two rectangles share some area
fn overlap(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// Whether new shapes of `net` keep clear of every other net's, and overlap
/// those of their own net or keep the space, so that no notch is left
fn fits(net: &str, shapes: &[Rect], drawn: &[(Rect, String)]) -> bool {
    shapes.iter().all(|r| drawn.iter().all(|o| r.clear_of(&o.0, SPACE) || (o.1 == net && overlap(r, &o.0))))
}

/// Whether cuts either coincide with the drawn cuts of their layer, and with each
/// other, or keep the space
fn cuts_fit(vias: &[Cut], boxes: &[(Layer, Rect)]) -> bool {
    let cut = |&(layer, x, y): &Cut| (layer, Rect::centred(x, y, tech::VIA_SIZE, tech::VIA_SIZE));
    let new: Vec<(Layer, Rect)> = vias.iter().map(cut).collect();
    new.iter().enumerate().all(|(i, (layer, v))| {
        let apart = |b: &(Layer, Rect)| b.0 != *layer || b.1 == *v || v.clear_of(&b.1, tech::VIA_SPACE);
        boxes.iter().all(apart) && new[i + 1..].iter().all(apart)
    })
}

/// The nearest x to `prefer` in `range` where the trunk's shapes keep clear of every
/// other net's Metal3 and Metal4 and of the tracks' lanes; draws the trunk there and
/// returns its x and its island's height
fn place_trunk(
    net: &str,
    at: &[Attach],
    range: (i32, i32),
    prefer: i32,
    sheet: &mut Sheet,
) -> Result<(i32, i32), String> {
    let steps = (range.1 - range.0).max(0) / TRUNK_STEP;
    let mut xs: Vec<i32> = (0..=steps).map(|i| tech::snap(range.0 + i * TRUNK_STEP)).collect();
    xs.sort_by_key(|x| ((x - prefer).abs(), *x));
    let window = at.iter().find_map(|a| if let Attach::Island(lo, hi) = *a { Some((lo, hi)) } else { None });
    let mut ys: Vec<i32> = match window {
        Some((lo, hi)) => (0..=(hi - lo).max(0) / TRUNK_STEP).map(|i| tech::snap(lo + i * TRUNK_STEP)).collect(),
        None => vec![0],
    };
    let mid = window.map_or(0, |(lo, hi)| (lo + hi) / 2);
    ys.sort_by_key(|y| ((y - mid).abs(), *y));
    for x in xs {
        for &y in &ys {
            let (m3, m4, vias) = trunk_shapes(x, at, y);
            let clear = fits(net, &m3, &sheet.m3)
                && fits(net, &m4, &sheet.m4)
                && fits(net, &m4, &sheet.lanes)
                && cuts_fit(&vias, &sheet.boxes);
            if !clear {
                continue;
            }
            for r in m3 {
                sheet.add(tech::METAL3, r);
                sheet.m3.push((r, net.to_string()));
            }
            for r in m4 {
                sheet.add(tech::METAL4, r);
                sheet.m4.push((r, net.to_string()));
            }
            for (layer, vx, vy) in vias {
                sheet.via(layer, vx, vy);
            }
            return Ok((x, y));
        }
    }
    Err(format!("pixel: no room for the {net} trunk between x {} and {}", range.0, range.1))
}

/// Where the trunks of a plan landed: each net's x, and each plate net's island
struct Trunks {
    x: BTreeMap<String, i32>,
    islands: BTreeMap<String, (i32, i32)>,
}

/// A trunk for every net met in more than one place: bands' tracks, chain ends and
/// the plates' islands. The plates' nets go first, each at its landing.
fn trunks(bands: &[&Band], ends: &[ChainEnd], mim: &MimArray, sheet: &mut Sheet) -> Result<Trunks, String> {
    // the island's hole in the plate stays inside its slot, clear of the units
    let reach = ISLAND / 2 + tech::MN_SPACE_PLATE + MIM_SPACE.max(tech::M5_ENC_MIM) - MIM_SPACE;
    let mut at: BTreeMap<String, Vec<Attach>> = BTreeMap::new();
    for b in bands {
        for (net, &y) in &b.track_y {
            at.entry(net.clone()).or_default().push(Attach::Track(y));
        }
    }
    for e in ends.iter().filter(|e| e.net != "G") {
        at.entry(e.net.clone()).or_default().push(Attach::Point(e.x, e.y));
    }
    for (net, slot) in &mim.land_slots {
        at.entry(net.clone()).or_default().push(Attach::Island(slot.y0 + reach, slot.y1 - reach));
    }

    let right = sheet.boxes.iter().map(|(_, r)| r.x1).max().unwrap_or(X0);
    let mut nets: Vec<&String> = at.keys().filter(|n| at[*n].len() > 1).collect();
    nets.sort_by_key(|n| (n.as_str() != "INT" && n.as_str() != "HOLD", n.to_string()));
    let mut out = Trunks { x: BTreeMap::new(), islands: BTreeMap::new() };
    for net in nets {
        let range = mim.land_slots.get(net.as_str()).map_or((X0, right), |r| (r.x0 + reach, r.x1 - reach));
        let prefer = ends.iter().find(|e| &e.net == net).map_or((range.0 + range.1) / 2, |e| e.x);
        let (x, y) = place_trunk(net, &at[net], range, prefer, sheet)?;
        out.x.insert(net.clone(), x);
        if mim.land_slots.contains_key(net.as_str()) {
            out.islands.insert(net.clone(), (x, y));
        }
    }
    Ok(out)
}

/// A supply's Metal3 trunk over one side of each of its rings, with a Metal1 to
/// Metal3 stack on each and Via3 to each shield track; the rings of one net in
/// different bands meet nowhere else
fn supply_trunk(net: &str, rings: &[Rect], shields: &[i32], from_x: i32, sheet: &mut Sheet) -> Result<Rect, String> {
    let lo = rings.iter().map(|r| r.x0 + 2 * RING_W).max().unwrap_or(X0).max(from_x);
    let hi = rings.iter().map(|r| r.x1 - 2 * RING_W).min().unwrap_or(X0);
    let metal2: Vec<(Rect, String)> =
        sheet.boxes.iter().filter(|b| b.0 == tech::METAL2).map(|b| (b.1, String::new())).collect();
    let free = |x: i32, y: i32, sheet: &Sheet| {
        let pad = [Rect::centred(x, y, M2_PAD_LONG, PAD)];
        fits(net, &pad, &sheet.m3) && fits(net, &pad, &metal2)
    };
    let shield_free = |x: i32, y: i32, sheet: &Sheet| {
        let pad = [Rect::centred(x, y, M2_PAD_LONG, PAD)];
        fits(net, &pad, &sheet.m3) && fits(net, &pad, &sheet.m4)
    };
    let mut x = lo;
    while x <= hi {
        let sites: Vec<Option<i32>> = rings
            .iter()
            .map(|r| [r.y0 + RING_W / 2, r.y1 - RING_W / 2].into_iter().find(|&y| free(x, y, sheet)))
            .collect();
        let shields_free = shields.iter().all(|&y| shield_free(x, y, sheet));
        if let (Some(ys), true) = (sites.into_iter().collect::<Option<Vec<i32>>>(), shields_free) {
            let all = ys.iter().chain(shields);
            let (y0, y1) = (*all.clone().min().unwrap(), *all.max().unwrap());
            let line = Rect::new(x - TRACK_W / 2, y0 - PAD / 2, x + TRACK_W / 2, y1.max(y0 + 210) + PAD / 2);
            let vias: Vec<Cut> = ys
                .iter()
                .flat_map(|&y| [(tech::VIA1, x, y), (tech::VIA2, x, y)])
                .chain(shields.iter().map(|&y| (tech::VIA3, x, y)))
                .collect();
            if fits(net, &[line], &sheet.m3) && cuts_fit(&vias, &sheet.boxes) {
                for (&y, from) in ys.iter().map(|y| (y, 1)).chain(shields.iter().map(|y| (y, 3))) {
                    let to = if from == 1 { 3 } else { 4 };
                    via_stack(x, y, from, to, &mut sheet.boxes);
                    let pad = Rect::centred(x, y, M2_PAD_LONG, PAD);
                    sheet.m3.push((pad, net.to_string()));
                    if from == 3 {
                        sheet.m4.push((pad, net.to_string()));
                    }
                }
                sheet.add(tech::METAL3, line);
                sheet.m3.push((line, net.to_string()));
                return Ok(line);
            }
        }
        x += TRUNK_STEP;
    }
    Err(format!("pixel: no room for the {net} trunk over its {} rings", rings.len()))
}

//---- tracks, ties and pins ---------------------------------------------------

/// A band's Metal4 track of `net`: a shield across the band's rings, another net
/// from its first to its last stub or trunk
fn track_rect(b: &Band, net: &str, ty: i32, trunk: Option<i32>) -> Result<Rect, String> {
    if SHIELDS.contains(&net) {
        let x0 = b.rings.iter().map(|r| r.1.x0).min().ok_or("pixel: a shield track in a band with no ring")?;
        let x1 = b.rings.iter().map(|r| r.1.x1).max().unwrap_or(x0);
        return Ok(Rect::new(x0, ty - TRACK_W / 2, x1, ty + TRACK_W / 2));
    }
    let mut xs: Vec<i32> = b.spans.iter().filter(|s| s.3 == net).map(|s| s.0).collect();
    xs.extend(trunk);
    let (Some(&lo), Some(&hi)) = (xs.iter().min(), xs.iter().max()) else {
        return Err(format!("pixel: track {net} has no stub"));
    };
    let x0 = lo - TRACK_W / 2;
    Ok(Rect::new(x0, ty - TRACK_W / 2, (hi + TRACK_W / 2).max(x0 + M2_PAD_LONG), ty + TRACK_W / 2))
}

/// The lanes the tracks will take before the trunks are placed: a net with a trunk
/// holds its lane across `span`, because its track reaches the trunk wherever that
/// lands
fn reserve_lanes(bands: &[&Band], own: &[String], span: (i32, i32), sheet: &mut Sheet) -> Result<(), String> {
    for b in bands {
        for (net, &ty) in &b.track_y {
            let r = if own.contains(net) && !SHIELDS.contains(&net.as_str()) {
                Rect::new(span.0, ty - TRACK_W / 2, span.1, ty + TRACK_W / 2)
            } else {
                track_rect(b, net, ty, None)?
            };
            sheet.lanes.push((r, net.clone()));
        }
    }
    Ok(())
}

/// Each band's Metal4 tracks, each clear of the other nets' Metal4, and a port's
/// pin on the Metal3 of its first stub. Returns the pinned ports.
fn draw_tracks(
    bands: &[&Band],
    trunks: &BTreeMap<String, i32>,
    ports: &[String],
    sheet: &mut Sheet,
) -> Result<Vec<String>, String> {
    let mut pinned: Vec<String> = Vec::new();
    for b in bands {
        for (net, &ty) in &b.track_y {
            let r = track_rect(b, net, ty, trunks.get(net).copied())?;
            let own = if SHIELDS.contains(&net.as_str()) { "VSS" } else { net.as_str() };
            if let Some(o) = sheet.m4.iter().find(|o| o.1 != own && !r.clear_of(&o.0, SPACE)) {
                return Err(format!("pixel: the {net} track at y {ty} meets {}'s Metal4 at {:?}", o.1, o.0));
            }
            sheet.add(tech::METAL4, r);
            if SHIELDS.contains(&net.as_str()) || !ports.contains(net) || pinned.contains(net) {
                continue;
            }
            let (x, lo, hi, _) = b.spans.iter().filter(|s| &s.3 == net).min_by_key(|s| s.0).ok_or("pixel: no stub")?;
            let stub = Rect::new(x - TRACK_W / 2, lo - PAD / 2, x + TRACK_W / 2, hi + PAD / 2);
            pin(2, net, stub, &mut sheet.boxes, &mut sheet.labels);
            pinned.push(net.clone());
        }
    }
    Ok(pinned)
}

/// Via4 ties to the array's plate keep this far inside its edges
const PLATE_TIE_INSET: i32 = 1000;

/// Via3 and Via4 from the VSS trunk up to the array's Metal5 plate through Metal4
/// pads, 3 um apart at least, clear of the tracks and of the plate's holes
fn plate_ties(trunk: Rect, mim: &MimArray, sheet: &mut Sheet) -> Result<(), String> {
    let plate = mim.plate;
    let (lo, hi) = (trunk.y0.max(plate.y0) + PLATE_TIE_INSET, trunk.y1.min(plate.y1) - PLATE_TIE_INSET);
    let x = (trunk.x0 + trunk.x1) / 2;
    if x < plate.x0 + PLATE_TIE_INSET || x > plate.x1 - PLATE_TIE_INSET {
        return Err(format!(
            "pixel: the VSS trunk at x {x} is not {PLATE_TIE_INSET} nm inside the array's plate ({} to {})",
            plate.x0, plate.x1
        ));
    }
    let holes: Vec<Rect> = mim
        .landings
        .values()
        .map(|&(lx, ly)| Rect::centred(lx, ly, ISLAND, ISLAND))
        .chain([mim.g_hole])
        .map(|r| r.grow(PLATE_TIE_INSET))
        .collect();
    let mut ties = 0;
    let mut y = lo;
    while y <= hi {
        let pad = [Rect::centred(x, y, M2_PAD_LONG, PAD)];
        let vias = [(tech::VIA3, x, y), (tech::VIA4, x, y)];
        let clear = holes.iter().all(|h| pad[0].clear_of(h, 0))
            && fits("VSS", &pad, &sheet.m4)
            && fits("VSS", &pad, &sheet.lanes)
            && cuts_fit(&vias, &sheet.boxes);
        if clear {
            sheet.add(tech::METAL4, pad[0]);
            sheet.m4.push((pad[0], "VSS".into()));
            for (layer, vx, vy) in vias {
                sheet.via(layer, vx, vy);
            }
            ties += 1;
            y += 3000;
        } else {
            y += TRUNK_STEP;
        }
    }
    if ties < 2 {
        return Err(format!("pixel: the VSS trunk meets the array's plate at {ties} points, 2 at least wanted"));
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
fn group(net: &str, ptap: bool, segments: Vec<Segment>) -> Result<Group, String> {
    let model = if ptap { MODEL_NMOS } else { MODEL_PMOS };
    let g = Group { net: net.to_string(), ptap, segments };
    if let Some(d) =
        g.devices().into_iter().find(|d| d.model != model || d.nets.get(3).map(|b| b.as_str()) != Some(net))
    {
        return Err(format!(
            "pixel: {} ({} on bulk {}) does not belong in the {net} ring",
            d.name,
            d.model,
            d.nets.get(3).map_or("none", |b| b)
        ));
    }
    Ok(g)
}

/// Tracks in lanes of their own, for the nets the band's devices reach and its
/// shields; a switch drawn as an NMOS alone leaves its complementary clock out
fn spec(lower: Vec<Group>, names: &[&str], upper: Vec<Group>) -> BandSpec {
    let reached =
        |n: &str| lower.iter().chain(&upper).flat_map(|g| g.devices()).any(|d| d.nets.iter().take(3).any(|x| x == n));
    let tracks: Vec<String> =
        names.iter().filter(|n| SHIELDS.contains(n) || reached(n)).map(|s| s.to_string()).collect();
    let lanes = (0..tracks.len() as i32).collect();
    BandSpec { lower_x0: X0, track_y0: i32::MIN, lower, tracks, lanes, upper }
}

/// A device's fingers as unit devices, `per_row` to a row of a stack
fn unit_stack(d: &Device, per_row: usize) -> Result<Vec<Vec<Device>>, String> {
    let ng = d.param("ng").unwrap_or(0.0);
    if ng < 1.0 || ng.fract() != 0.0 || per_row == 0 {
        return Err(format!("pixel: {} has no whole fingers to stack", d.name));
    }
    let nets = [d.nets[0].as_str(), d.nets[1].as_str(), d.nets[2].as_str(), d.nets[3].as_str()];
    let units: Vec<Device> =
        (1..=ng as usize).map(|i| unit_of(d, &format!("{}_{i}", d.name), nets)).collect::<Result<_, _>>()?;
    Ok(units.chunks(per_row).map(|c| c.to_vec()).collect())
}

/// The integrator's and the sampler's switches with the FVF: the NMOS switches
/// and the FVF's sink as unit fingers at the ring's right end; over them MB between its dummies
/// and the servo's tail as stacks at the ends of the VDD ring, the PMOS switches
/// between them, and the follower in its own well. A switch drawn NMOS alone has no
/// PMOS here.
fn switch_band(pool: &mut Pool) -> Result<BandSpec, String> {
    let mk = pool.take("XS.MK")?;
    let nmos = pool.take_all(&["XI.SAN", "XI.SBN", "XI.SRN", "XS.SSN", "XS.MG"])?;
    let mut vdd = pool.take_present(&["XI.SAP", "XI.SBP", "XI.SRP", "XS.SSP"]);
    vdd.extend(pool.take_all(&["XS.MS", "XS.SM"])?);
    let out = pool.take_all(&["XS.MF"])?;
    let mb = dummied(pool.take("XI.MB")?, "VDD")?.into_iter().map(|d| vec![d]).collect();
    let mt = unit_stack(&pool.take("XV.MT")?, 1)?;
    let per_row = (mk.param("ng").unwrap_or(1.0) as usize).div_ceil(SINK_ROWS);
    Ok(spec(
        vec![group("VSS", true, vec![Segment::Row(nmos), Segment::Stack(unit_stack(&mk, per_row)?)])?],
        &SWITCH_TRACKS,
        vec![
            group("VDD", false, vec![Segment::Stack(mb), Segment::Row(vdd), Segment::Stack(mt)])?,
            group("OUT", false, vec![Segment::Row(out)])?,
        ],
    ))
}

/// A device's fingers as one row with a dummy finger at each end on `net`
fn dummied(d: Device, net: &str) -> Result<Vec<Device>, String> {
    let (left, right) = (dummy_of(&d, "left", net)?, dummy_of(&d, "right", net)?);
    Ok(vec![left, d, right])
}

/// M1 as its fingers' row with a dummy finger at each end and the cascode, and the
/// servo's load mirror as a stack beside them in the same ring
fn input_band(pool: &mut Pool) -> Result<BandSpec, String> {
    let mut row = dummied(pool.take("XI.M1")?, "VSS")?;
    row.push(pool.take("XI.M2")?);
    let (mn1, mn2) = (pool.take("XV.MN1")?, pool.take("XV.MN2")?);
    let load = common_centroid_rows(&mn1, &mn2, "VSS", 2)?;
    Ok(spec(vec![], &INPUT_TRACKS, vec![group("VSS", true, vec![Segment::Row(row), Segment::Stack(load)])?]))
}

/// Unit fingers of a and b for a common centroid: A B B A for every two fingers of
/// each, and a dummy unit at each end on the ring's net
fn centroid_units(a: &Device, b: &Device, net: &str) -> Result<(Vec<Device>, Vec<Device>, [Device; 2]), String> {
    let ng = a.param("ng").unwrap_or(0.0);
    if ng != b.param("ng").unwrap_or(0.0)
        || ng < 2.0
        || ng % 2.0 != 0.0
        || (a.param("w"), a.param("l")) != (b.param("w"), b.param("l"))
    {
        return Err(format!("pixel: {} and {} are no pair of equal, even fingers to draw A B B A", a.name, b.name));
    }
    let units = |d: &Device| -> Result<Vec<Device>, String> {
        (1..=ng as usize)
            .map(|i| unit_of(d, &format!("{}_{i}", d.name), [&d.nets[0], &d.nets[1], &d.nets[2], &d.nets[3]]))
            .collect()
    };
    Ok((units(a)?, units(b)?, [dummy_of(a, "left", net)?, dummy_of(a, "right", net)?]))
}

/// A matched pair as rows of unit fingers with a dummy unit at each end, each row
/// A B B A for every two fingers of each device in it: both devices share one
/// centroid, because a stack's rows move only as whole rows. Rows of A B over
/// B A would cross each other's stubs on every column, so a device of two
/// fingers takes one row.
fn common_centroid_rows(a: &Device, b: &Device, net: &str, rows: usize) -> Result<Vec<Vec<Device>>, String> {
    let (ua, ub, [left, right]) = centroid_units(a, b, net)?;
    let n = ua.len();
    if rows == 0 || n % (2 * rows) != 0 {
        return Err(format!("pixel: {} fingers of {} and {} make no {rows} rows of A B B A", n, a.name, b.name));
    }
    let per = n / rows;
    let mut out = Vec::new();
    for r in 0..rows {
        let mut row = vec![left.clone()];
        for k in (r * per..(r + 1) * per).step_by(2) {
            row.extend([ua[k].clone(), ub[k].clone(), ub[k + 1].clone(), ua[k + 1].clone()]);
        }
        row.push(right.clone());
        if rows > 1 {
            for d in row.iter_mut().filter(|d| d.name.contains("_dummy_")) {
                d.name = format!("{}{}", d.name, r + 1);
            }
        }
        out.push(row);
    }
    Ok(out)
}

/// Beside the chain's well: the error stage's input pair in the tail's well, under
/// the tracks that join it to the rest
fn servo_band(pool: &mut Pool) -> Result<BandSpec, String> {
    let (mp1, mp2) = (pool.take("XV.MP1")?, pool.take("XV.MP2")?);
    Ok(spec(
        vec![group("XV.T", false, vec![Segment::Row(common_centroid_rows(&mp1, &mp2, "XV.T", 1)?.remove(0))])?],
        &SERVO_TRACKS,
        vec![],
    ))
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
    top.0 + if top.1 && next_well { WELL_GAP } else { ROW_SPACE }
}

fn lower_well(spec: &BandSpec) -> bool {
    spec.lower.iter().any(|g| !g.ptap)
}

//---- parts -------------------------------------------------------------------

/// The pixel's parts, each by the devices it holds, dummies and unit fingers with
/// their device. The tracks and trunks run over the rings, so that what no part
/// holds is the gaps between rings and the capacitor grid where it reaches past them.
#[rustfmt::skip]
const PARTS: [(&str, &[&str]); 5] = [
    ("M1 with dummies",            &["XI.M1"]),
    ("M2, MB with dummies",        &["XI.M2", "XI.MB"]),
    ("servo and pseudo-resistors", &["XV."]),
    ("switches SA SB SR SS SM",    &["XI.SA", "XI.SB", "XI.SR", "XS.SS", "XS.SM"]),
    ("FVF MF MS MG MK",            &["XS.MF", "XS.MS", "XS.MG", "XS.MK"]),
];
const REST: &str = "ring gaps, grid past rings";

/// The part a device or one of its fingers belongs to
fn part_of(name: &str) -> Option<usize> {
    let device = name.split("_dummy_").next().unwrap_or(name);
    let device = device.rsplit_once('_').filter(|(_, k)| k.parse::<u32>().is_ok()).map_or(device, |(d, _)| d);
    PARTS.iter().position(|(_, names)| names.iter().any(|n| device.starts_with(n)))
}

/// Footprint and drawn area of each part: a ring's outline is shared among its
/// devices by their templates' areas, the chain's well goes to the servo, and the
/// rest of the boundary to the gaps between rings and the grid past them
fn part_areas(
    devices: &[Device],
    bands: &[&Band],
    chain: Rect,
    boundary: Rect,
) -> Result<Vec<(String, f64, f64)>, String> {
    let um2 = |r: &Rect| (r.width() as f64) * (r.height() as f64) * 1e-6;
    let mut rows: Vec<(String, f64, f64)> = PARTS.iter().map(|(n, _)| (n.to_string(), 0.0, 0.0)).collect();
    for d in devices.iter().filter(|d| d.is_mos()) {
        let k = part_of(&d.name).ok_or_else(|| format!("pixel: {} belongs to no part", d.name))?;
        rows[k].1 += mos_footprint(d);
    }
    for b in bands {
        for (_, ring) in &b.rings {
            let inside: Vec<&PlacedMos> =
                b.placed.iter().filter(|p| ring.contains(&p.t.bbox.shift(p.x, p.y))).collect();
            let weight = |p: &PlacedMos| um2(&p.t.bbox);
            let total: f64 = inside.iter().map(|p| weight(p)).sum();
            for p in &inside {
                let k = part_of(&p.dev.name).ok_or_else(|| format!("pixel: {} belongs to no part", p.dev.name))?;
                rows[k].2 += um2(ring) * weight(p) / total;
            }
        }
    }
    let servo = part_of("XV.MT").ok_or("pixel: the servo has no part")?;
    rows[servo].2 += um2(&chain);
    let drawn: f64 = rows.iter().map(|r| r.2).sum();
    rows.push((REST.to_string(), 0.0, um2(&boundary) - drawn));
    Ok(rows)
}

/// The part table as emit-layout prints it
pub fn part_table(plan: &LayoutPlan) -> String {
    let mut out = format!("{:<28} {:>14} {:>12} {:>7}\n", "part", "footprint um2", "drawn um2", "ratio");
    let (mut foot, mut drawn) = (0.0, 0.0);
    for (name, f, d) in &plan.parts {
        let ratio = if *f > 0.0 { format!("{:.2}", d / f) } else { "-".into() };
        out += &format!("{:<28} {:>14.1} {:>12.1} {:>7}\n", name, f, d, ratio);
        foot += f;
        drawn += d;
    }
    out += &format!("{:<28} {:>14.1} {:>12.1} {:>7.2}\n", "pixel", foot, drawn, drawn / foot);
    out
}

/// Grid areas to try for the capacitor array, from the devices' extent up, the
/// least first: a grid of `cols` x `rows` units needs its units, their spaces and
/// the plate's enclosure, and covers the devices. A grid taller than the devices
/// is also tried lowered in steps, which moves its rows against the pad's keep-out.
fn grid_areas(devices: Rect, (w, l): (i32, i32)) -> Vec<Rect> {
    let need = |n: i32, side: i32| n * side + (n - 1) * MIM_SPACE + 2 * tech::M5_ENC_MIM;
    let fit = |span: i32, side: i32| (span - 2 * tech::M5_ENC_MIM + MIM_SPACE) / (side + MIM_SPACE);
    let (c0, r0) = (fit(devices.width(), w), fit(devices.height(), l));
    let mut areas: Vec<(i64, i32, Rect)> = Vec::new();
    for c in c0..c0 + GRID_GROWTH {
        for r in r0..r0 + GRID_GROWTH {
            let (wx, hy) = (need(c, w).max(devices.width()), need(r, l).max(devices.height()));
            let slack = hy - devices.height();
            for k in 0..=(slack / GRID_STEP).min(GRID_STEPS) {
                let y0 = devices.y0 - k * GRID_STEP;
                areas.push((i64::from(wx) * i64::from(hy), k, Rect::new(devices.x0, y0, devices.x0 + wx, y0 + hy)));
            }
        }
    }
    areas.sort_by_key(|a| (a.0, a.2.width(), a.1));
    areas.dedup_by_key(|a| a.2);
    areas.into_iter().map(|a| a.2).collect()
}

//---- pixel plan --------------------------------------------------------------

/// Bottom up: the switch band with MB and the servo's tail, M1's band with the
/// servo's load under the electrode pad, and the servo's pseudo-resistor well with
/// its input pair beside it. Metal4 tracks run over each band's rows, Metal3
/// trunks join a net's tracks across the bands, the Cint and Chold grid lies over
/// everything, and G runs on Metal2 from M1's gate to the servo in its shield.
pub fn plan_pixel(sizes: &Sizes, pixel: &Cell) -> Result<LayoutPlan, String> {
    let flat = flatten(sizes, pixel)?;
    let mut pool = Pool(flat.clone());
    let specs = [switch_band(&mut pool)?, input_band(&mut pool)?, servo_band(&mut pool)?];
    let pairs = chain(&mut pool, "SO")?;
    let (cint, chold) = (pool.take("XI.Cint")?, pool.take("XS.Chold")?);
    if let Some(d) = pool.0.first() {
        return Err(format!("pixel: {} ({}) has no place in the floorplan", d.name, d.model));
    }
    let mut sheet = Sheet::default();

    // bands, the chain's well and the servo's pair beside it, bottom up
    let own = trunk_nets(&specs);
    // The switch band keeps a lane for each net: packed lanes pull the gates'
    // shared nets down among the sink's stubs, and the PMOS row slides apart.
    let switch = band(&specs[0], 0, &mut sheet)?;
    let input = packed_band(&specs[1], next_y(switch.top, lower_well(&specs[1])), &own, &mut sheet)?;
    let m1 = input.placed.iter().find(|p| p.dev.name == "XI.M1").ok_or("pixel: M1 is not placed")?;
    let bar = gate_bar(m1);
    let chain_y0 = next_y(input.top, true);
    let pad_x = X0 - NW_ENC + PAD_RING_HALF;
    let g_x = (pad_x - PAD_OFFSET_MAX).max(bar.x0 + PAD).min(bar.x1 - PAD);
    let (ends, well) = servo_chain(&pairs, g_x, chain_y0, &mut sheet)?;
    // the servo's tracks pass over the pad's Metal4 plate
    let over_pad = (bar.y0 + bar.y1) / 2 + PAD_M4_HALF + SPACE;
    let beside = BandSpec { lower_x0: well.x1 + WELL_GAP + NW_ENC, track_y0: over_pad, ..specs[2].clone() };
    let servo = packed_band(&beside, chain_y0, &own, &mut sheet)?;
    let bands = [&switch, &input, &servo];

    // G from M1's gate to the servo, its shield and the pad
    let find =
        |name: &str| input.placed.iter().find(|p| p.dev.name == name).ok_or(format!("pixel: {name} is not placed"));
    let dummies = (find("XI.M1_dummy_left")?, find("XI.M1_dummy_right")?);
    let m1_ring = input.rings.iter().find(|r| r.0 == "VSS").ok_or("pixel: M1 has no ring")?.1;
    let g_end = ends.iter().find(|e| e.net == "G").ok_or("pixel: the servo's chain does not end on G")?;
    let g = g_path(m1, dummies, m1_ring, g_end)?;
    g_wire(&g, &mut sheet);
    g_shield(&g, &mut sheet)?;

    // capacitor array over the devices round the pad's VSS plate, and the trunks
    let devices = sheet.boxes.iter().filter(|(l, _)| *l != tech::TOPMETAL1).map(|(_, r)| *r).reduce(|a, b| a.union(&b));
    let devices = devices.ok_or("pixel: nothing drawn under the capacitor array")?;
    let pad_x = pad_x.max(g.x);
    g_pad(&g, pad_x, &mut sheet)?;
    reserve_lanes(&bands, &own, (devices.x0, devices.x1), &mut sheet)?;
    let keep = pad_plate(pad_x, g.y_gate);
    let g_hole = Rect::centred(g.x, g.y_gate, ISLANDS[2].1 + 2 * ISLE_SPACE, ISLANDS[2].1 + 2 * ISLE_SPACE);
    let mut tried = Vec::new();
    let mut laid = None;
    let lands = (0..LANDING_TRIES).flat_map(|h| (0..LANDING_TRIES).map(move |i| (h, i)));
    'grids: for area in grid_areas(devices, cmim_side("pixel", &cint)?) {
        let corners = [(true, true), (false, true), (true, false), (false, false)];
        for corner in [false, true].into_iter().flat_map(|up| corners.map(|(right, top)| (right, top, up))) {
            for land in lands.clone() {
                let mut scratch = sheet.clone();
                let done =
                    mim_array(&cint, &chold, area, keep, g_hole, corner, land, &mut scratch).and_then(|mut mim| {
                        let t = trunks(&bands, &ends, &mim, &mut scratch)?;
                        mim_plate(&mut mim, &t.islands, &mut scratch)?;
                        Ok((mim, t))
                    });
                match done {
                    Ok(d) => {
                        laid = Some((d, scratch));
                        break 'grids;
                    }
                    Err(e) if !tried.contains(&e) => tried.push(e),
                    Err(_) => {}
                }
            }
        }
    }
    let ((mim, trunk), drawn) =
        laid.ok_or_else(|| format!("pixel: no grid and corner for Chold with trunks that fit: {}", tried.join("; ")))?;
    let trunk_x = trunk.x;
    sheet = drawn;
    check_clocks(&g, m1, &bands, &sheet)?;

    // supplies, ring to ring
    let mut supply = Vec::new();
    for net in ["VSS", "VDD"] {
        let rings: Vec<Rect> = bands.iter().flat_map(|b| b.rings.iter()).filter(|r| r.0 == net).map(|r| r.1).collect();
        let from_x = if net == "VSS" { mim.plate.x0 + PLATE_TIE_INSET } else { X0 };
        let shields: Vec<i32> = if net == "VSS" {
            bands.iter().flat_map(|b| SHIELDS.iter().filter_map(|s| b.track_y.get(*s).copied())).collect()
        } else {
            Vec::new()
        };
        supply.push(supply_trunk(net, &rings, &shields, from_x, &mut sheet)?);
    }

    // tracks, plate stacks and pins
    let mut pinned = draw_tracks(&bands, &trunk_x, &pixel.ports, &mut sheet)?;
    plate_ties(supply[0], &mim, &mut sheet)?;
    // VSS pinned on the trunk's Metal3 pad at COL's first shield, off every ring
    let shield_y = bands.iter().find_map(|b| b.track_y.get(SHIELDS[0]).copied()).ok_or("pixel: no shield track")?;
    let vss_x = (supply[0].x0 + supply[0].x1) / 2;
    pin(2, "VSS", Rect::centred(vss_x, shield_y, M2_PAD_LONG, PAD), &mut sheet.boxes, &mut sheet.labels);
    let vdd = switch.rings.iter().find(|r| r.0 == "VDD").ok_or("pixel: no VDD ring to pin")?;
    ring_pin("VDD", vdd.1, &mut sheet.boxes, &mut sheet.labels);
    pinned.extend(["G", "VSS", "VDD"].map(String::from));
    if let Some(p) = pixel.ports.iter().find(|p| !pinned.contains(p)) {
        return Err(format!("pixel: port {p} has no pin"));
    }
    let mut plan =
        finish_plan(&pixel.name, mim.plate, sheet.placements, sheet.boxes, sheet.labels, pixel.ports.clone())?;
    plan.parts = part_areas(&flat, &bands, well, plan.boundary)?;
    Ok(plan)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cut(layer: Layer, x: i32, y: i32) -> (Layer, Rect) {
        (layer, Rect::centred(x, y, tech::VIA_SIZE, tech::VIA_SIZE))
    }

    // a cut at the space fits, 5 nm closer it does not, in either order; a coincident
    // cut fits, and another layer's cut is no neighbour
    #[test]
    fn cuts_keep_their_space_or_coincide() {
        let pitch = tech::VIA_SIZE + tech::VIA_SPACE;
        let drawn = [cut(tech::VIA3, 0, 0)];
        assert!(cuts_fit(&[(tech::VIA3, pitch, 0)], &drawn));
        assert!(!cuts_fit(&[(tech::VIA3, pitch - 5, 0)], &drawn));
        assert!(cuts_fit(&[(tech::VIA3, 0, 0)], &drawn));
        assert!(cuts_fit(&[(tech::VIA4, 10, 0)], &drawn));
        for pair in [[(tech::VIA3, 0, 0), (tech::VIA3, 0, 75)], [(tech::VIA3, 0, 75), (tech::VIA3, 0, 0)]] {
            assert!(!cuts_fit(&pair, &[]), "{pair:?}");
        }
        assert!(cuts_fit(&[(tech::VIA3, 0, 0), (tech::VIA3, 0, pitch)], &[]));
    }

    // stubs of two nets a pitch apart pass, 5 nm closer they clash where their spans
    // meet; one net's stubs share an x
    #[test]
    fn stubs_of_two_nets_keep_a_pitch() {
        let drawn = vec![(0, 0, 1000, "A".to_string())];
        assert!(!clashes(&[(PITCH, 0, 1000, "B".into())], &drawn));
        assert!(clashes(&[(PITCH - 5, 0, 1000, "B".into())], &drawn));
        assert!(!clashes(&[(0, 0, 1000, "A".into())], &drawn));
        assert!(clashes(&[(5, 0, 1000, "A".into())], &drawn));
        assert!(!clashes(&[(0, 1000 + 2 * TRACK_W + 5, 3000, "B".into())], &drawn));
    }

    // a stub whose pad and track lie close still meets Mn.d, whichever lies higher
    #[test]
    fn a_short_stub_is_stretched_to_its_area() {
        for (y, ty) in [(0, 100), (100, 0), (0, 0)] {
            let (lo, hi) = stub_reach(y, ty);
            assert_eq!(lo, y.min(ty));
            assert!((hi - lo + PAD) * TRACK_W >= 144_000, "{y} {ty}");
        }
        assert_eq!(stub_reach(0, 2000), (0, 2000));
    }

    // the least grid first; a grid taller than the devices is tried lowered in steps,
    // never raised; a span 5 nm short of a grid's need keeps its own width
    #[test]
    fn grids_are_tried_least_first() {
        let side = (4030, 4030);
        let need = |n: i32| n * 4030 + (n - 1) * MIM_SPACE + 2 * tech::M5_ENC_MIM;
        let areas = grid_areas(Rect::new(0, 0, need(8), need(6) - 1000), side);
        let size = |r: &Rect| i64::from(r.width()) * i64::from(r.height());
        assert!(areas.windows(2).all(|w| size(&w[0]) <= size(&w[1])));
        assert_eq!((areas[0].width(), areas[0].height()), (need(8), need(6) - 1000));
        assert!(areas.iter().all(|a| a.y0 <= 0 && a.y1 >= need(6) - 1000 && a.x0 == 0));
        let lowered: Vec<i32> = areas.iter().filter(|a| a.height() == need(6)).map(|a| a.y0).collect();
        assert_eq!(lowered[..5], [0, -250, -500, -750, -1000]);
        let short = grid_areas(Rect::new(0, 0, need(8) - 5, need(6)), side);
        assert_eq!(short[0].width(), need(8) - 5);
        assert_eq!(short[0].height(), need(6));
    }
}
