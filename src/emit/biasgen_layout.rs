//------------------------------------------------------------------------------
// biasgen_layout.rs  biasgen floorplan and common-centroid mirror arrays
//------------------------------------------------------------------------------

use super::geometry::{
    Label, LayoutPlan, M2_PAD_LONG, NARROW_PAD, PAD, PITCH, PlacedMos, Placement, RING_W, Rect, StubSpan, TRACK_W,
    Term, check_stub_pitch, finish_plan, mos_placement, mos_template, pin, ring_pin, source_strap, tie_contacts,
    tie_to_source,
};
use crate::size::{Cell, Device, MODEL_NMOS, MODEL_PMOS};
use crate::tech::{self, Layer};
use std::cmp::Reverse;
use std::collections::BTreeMap;

//---- floorplan ---------------------------------------------------------------

/// Gates of the common-centroid arrays
#[rustfmt::skip]
const LADDER_GATE: &str        = "VBN"; // NMOS mirror, rows of one pitch in the NMOS region
#[rustfmt::skip]
const SINK_GATES:  [&str; 2]   = ["VBF", "VBR"]; // NMOS mirrors, one row each
#[rustfmt::skip]
const PMOS_GATE:   &str        = "VBP"; // PMOS mirror, one row in the VDD region
#[rustfmt::skip]
const DIODE_GATE:  &str        = "VB"; // the VB diode between its dummies

/// Spacings of the floorplan, in nm
#[rustfmt::skip]
const ROW_GAP:      i32 = 400; // device bodies in a row
#[rustfmt::skip]
const SIDE_MARGIN:  i32 = 300; // ring's inner side to a row's end bodies
#[rustfmt::skip]
const TRACK_Y0:     i32 = -60; // lowest Metal4 track, from a row's origin
#[rustfmt::skip]
const M1_SPACE_RUN: i32 = 220; // M1.e   beside a wide line over 1 um
#[rustfmt::skip]
const WELL_GAP:     i32 = 1800; // NW.b1  PWell between NWells on different nets
#[rustfmt::skip]
const NW_ENC:       i32 = tech::NW_ENC_NTIE + 60; // NWell past an ntap ring
#[rustfmt::skip]
const NW_TO_PTAP:   i32 = tech::NW_SPACE_PTIE + 60; // NWell to a ptap ring

/// The biasgen's devices by where they go
struct Groups<'a> {
    ladder: Vec<&'a Device>,
    /// One array for each of SINK_GATES
    sinks: Vec<Vec<&'a Device>>,
    nmos: Vec<&'a Device>,
    pmos_mirror: Vec<&'a Device>,
    pmos: Vec<&'a Device>,
    diode: Vec<&'a Device>,
    /// MOS capacitors: drain, source and bulk on VDD
    caps: Vec<&'a Device>,
    /// PMOS in wells of their own, by the well's net
    wells: Vec<(String, Vec<&'a Device>)>,
}

/// What the plan has drawn so far
#[derive(Default)]
struct Sheet {
    placements: Vec<Placement>,
    boxes: Vec<(Layer, Rect)>,
    labels: Vec<Label>,
}

/// Metal4 tracks over one or more rows and the Metal3 stubs that reach them
struct Band {
    track_y: BTreeMap<String, i32>,
    spans: Vec<StubSpan>,
}

/// A guard ring around rows stacked on tie bars: a bar under each row and one
/// over the top row, each bar's Metal1 touching the source bars of the row above
struct Region<'a> {
    net: &'a str,
    ptap: bool,
    /// Outer left edge of the ring
    x0: i32,
    /// Least outer right edge, so that a ring below can close on this one's bar
    min_x1: i32,
    /// Devices of each row and the row's origin height
    rows: Vec<(&'a [Device], i32)>,
    /// Bottom of each tie bar, bottom up
    bars: Vec<i32>,
    /// False where the region above draws the top bar
    top_bar: bool,
}

/// Heights of a row about its origin: the source bars' bottom, where the tie bar
/// above may begin, and the Metal2 extent
#[derive(Clone, Copy)]
struct Profile {
    source: i32,
    above: i32,
    m2: (i32, i32),
}

fn groups(cell: &Cell) -> Result<Groups<'_>, String> {
    let mut g = Groups {
        ladder: Vec::new(),
        sinks: vec![Vec::new(); SINK_GATES.len()],
        nmos: Vec::new(),
        pmos_mirror: Vec::new(),
        pmos: Vec::new(),
        diode: Vec::new(),
        caps: Vec::new(),
        wells: Vec::new(),
    };
    for d in &cell.devices {
        let net = |i: usize| d.nets.get(i).map(String::as_str).unwrap_or("");
        let sink = SINK_GATES.iter().position(|&gate| net(1) == gate && net(2) == "VSS");
        let diode = net(1) == DIODE_GATE && net(0) == DIODE_GATE && net(2) == "VDD";
        match (d.model.as_str(), net(3), sink) {
            (MODEL_NMOS, "VSS", _) if net(1) == LADDER_GATE && net(2) == "VSS" => g.ladder.push(d),
            (MODEL_NMOS, "VSS", Some(k)) => g.sinks[k].push(d),
            (MODEL_NMOS, "VSS", None) => g.nmos.push(d),
            (MODEL_PMOS, "VDD", _) if net(1) == PMOS_GATE && net(2) == "VDD" => g.pmos_mirror.push(d),
            (MODEL_PMOS, "VDD", _) if diode => g.diode.push(d),
            (MODEL_PMOS, "VDD", _) if net(0) == "VDD" && net(2) == "VDD" && net(1) != "VDD" => g.caps.push(d),
            (MODEL_PMOS, "VDD", _) => g.pmos.push(d),
            (MODEL_PMOS, well, _) if net(2) == well && !well.is_empty() => {
                match g.wells.iter_mut().find(|(n, _)| n == well) {
                    Some((_, devs)) => devs.push(d),
                    None => g.wells.push((well.to_string(), vec![d])),
                }
            }
            _ => {
                let nets = d.nets.join(" ");
                return Err(format!("biasgen: {} ({} on {nets}) has no place in the floorplan", d.name, d.model));
            }
        }
    }
    if g.ladder.is_empty() || g.pmos_mirror.is_empty() || g.diode.is_empty() {
        return Err("biasgen: needs the VBN and VBP mirrors and the VB diode".into());
    }
    Ok(g)
}

//---- common-centroid arrays --------------------------------------------------

/// Fingers of a MOS (ng times m) and its finger width
fn finger_count(d: &Device) -> Result<(usize, f64), String> {
    let (w, ng, m) = (d.param("w"), d.param("ng"), d.param("m").unwrap_or(1.0));
    let (Some(w), Some(ng)) = (w, ng) else {
        return Err(format!("biasgen: {} has no w or ng", d.name));
    };
    let n = ng * m;
    if n < 1.0 || n.fract() != 0.0 {
        return Err(format!("biasgen: {} has {n} fingers, not a whole number", d.name));
    }
    Ok((n as usize, w / ng))
}

/// One finger of `d` as a device of its own on `nets`
fn finger(d: &Device, name: String, nets: Vec<String>, wf: f64) -> Device {
    let l = d.param("l").unwrap_or(0.0);
    let params = vec![("w".into(), wf), ("l".into(), l), ("ng".into(), 1.0), ("m".into(), 1.0)];
    Device { name, model: d.model.clone(), nets, params }
}

/// Point-symmetric cells in row-major order, each holding a device's index: cells
/// k and n-1-k hold the same device, so each device's centroid is the array's
/// centre. Of the devices with an odd count, the one with the fewest fingers takes
/// the centre of an odd array; the others give one finger each to the cell pairs
/// nearest the centre, two devices a pair, and only these miss the centre. The
/// remaining pairs are dealt from the outside in to the device furthest behind its
/// share, which spreads every device over the array.
pub fn centroid_cells(counts: &[usize]) -> Vec<usize> {
    let n: usize = counts.iter().sum();
    let mut cells = vec![usize::MAX; n];

    // odd devices: the centre, then one finger each by the centre
    let mut odd: Vec<usize> = (0..counts.len()).filter(|&i| counts[i] % 2 == 1).collect();
    odd.sort_by_key(|&i| (counts[i], i));
    if n % 2 == 1 {
        cells[n / 2] = odd.remove(0);
    }
    for (s, two) in (0..n / 2).rev().zip(odd.chunks(2)) {
        cells[s] = two[0];
        cells[n - 1 - s] = two[1];
    }

    // even parts, outside in
    let share: Vec<usize> = counts.iter().map(|c| c / 2).collect();
    let pairs: usize = share.iter().sum();
    let mut dealt = vec![0usize; counts.len()];
    let free: Vec<usize> = (0..n / 2).filter(|&s| cells[s] == usize::MAX).collect();
    for (t, &s) in free.iter().enumerate() {
        let behind = |i: usize| (share[i] * (t + 1)) as i64 - (dealt[i] * pairs) as i64;
        let i = (0..counts.len()).filter(|&i| dealt[i] < share[i]).max_by_key(|&i| (behind(i), Reverse(i))).unwrap();
        dealt[i] += 1;
        cells[s] = i;
        cells[n - 1 - s] = i;
    }
    cells
}

/// A mirror's fingers in rows of `cols` single-finger devices (all in one row
/// without `cols`), a dummy on `net` at each end of a row. Dummies are named by
/// the gate net and the row.
fn array_rows(mirror: &[&Device], net: &str, cols: Option<usize>) -> Result<Vec<Vec<Device>>, String> {
    let mut counts = Vec::new();
    let (_, wf) = finger_count(mirror[0])?;
    for d in mirror {
        let (n, w) = finger_count(d)?;
        if (w - wf).abs() > 1e-9 || d.param("l") != mirror[0].param("l") {
            let first = &mirror[0].name;
            return Err(format!("biasgen: {} has another finger than {first}, so it cannot share their array", d.name));
        }
        counts.push(n);
    }
    let cells = centroid_cells(&counts);
    let gate = &mirror[0].nets[1];
    let dummy = |name: String| finger(mirror[0], name, vec![net.to_string(); 4], wf);
    let cols = match cols {
        Some(c) => c,
        None => cells.len(),
    };

    let mut taken = vec![0usize; mirror.len()];
    let mut rows = Vec::new();
    for (r, chunk) in cells.chunks(cols).enumerate() {
        let mut row = vec![dummy(format!("{gate}_DUMMY{}_L", r + 1))];
        for &i in chunk {
            taken[i] += 1;
            row.push(finger(mirror[i], format!("{}_{}", mirror[i].name, taken[i]), mirror[i].nets.clone(), wf));
        }
        row.push(dummy(format!("{gate}_DUMMY{}_R", r + 1)));
        rows.push(row);
    }
    Ok(rows)
}

/// A device's fingers with a dummy finger at each end on `net`
fn dummied(d: &Device, net: &str) -> Result<Vec<Device>, String> {
    let (_, wf) = finger_count(d)?;
    let dummy = |side: &str| finger(d, format!("{}_DUMMY_{side}", d.name), vec![net.to_string(); 4], wf);
    Ok(vec![dummy("L"), d.clone(), dummy("R")])
}

/// Column counts of the ladder to try: every divisor of its finger count
fn ladder_choices(ladder: &[&Device]) -> Result<Vec<usize>, String> {
    let n: usize = ladder.iter().map(|d| finger_count(d).map(|c| c.0)).sum::<Result<usize, String>>()?;
    Ok((1..=n).filter(|c| n.is_multiple_of(*c)).collect())
}

//---- MOS capacitor -----------------------------------------------------------

/// The capacitor's fingers in rows of one device each, named NAME_1 up, as even as
/// can be with no row wider than `room` where a row of one finger fits
fn cap_rows(cap: &Device, room: i32) -> Result<Vec<Device>, String> {
    let (n, wf) = finger_count(cap)?;
    let l = cap.param("l").unwrap_or(0.0);
    let part = |name: String, k: usize| Device {
        name,
        model: cap.model.clone(),
        nets: cap.nets.clone(),
        params: vec![("w".into(), wf * k as f64), ("l".into(), l), ("ng".into(), k as f64), ("m".into(), 1.0)],
    };
    let one = mos_template(&part(cap.name.clone(), 1))?;
    let fit = (room - one.body.width()).div_euclid(one.p) + 1;
    let rows = n.div_ceil(fit.max(1) as usize);
    Ok((0..rows).map(|r| part(format!("{}_{}", cap.name, r + 1), n / rows + usize::from(r < n % rows))).collect())
}

//---- rows --------------------------------------------------------------------

fn supply(net: &str) -> bool {
    net == "VDD" || net == "VSS"
}

/// Devices side by side, bodies ROW_GAP apart
fn row_width(devs: &[Device]) -> Result<i32, String> {
    let mut w = ROW_GAP * (devs.len() as i32 - 1).max(0);
    for d in devs {
        w += mos_template(d)?.body.width();
    }
    Ok(w)
}

/// Devices side by side from `x0`, their origins at height `y`
fn place(devs: &[Device], x0: i32, y: i32) -> Result<Vec<PlacedMos>, String> {
    let mut out = Vec::new();
    let mut x_next = x0;
    for d in devs {
        let t = mos_template(d)?;
        let x = x_next - t.body.x0;
        x_next = x + t.body.x1 + ROW_GAP;
        out.push(PlacedMos { dev: d.clone(), t, x, y });
    }
    Ok(out)
}

/// First fit, widest first: each item joins the lowest row with room for it, or
/// opens a row
fn pack(items: Vec<Vec<Device>>, width: i32, rows: &mut Vec<Vec<Device>>) -> Result<(), String> {
    let mut sized = items.into_iter().map(|i| Ok((row_width(&i)?, i))).collect::<Result<Vec<_>, String>>()?;
    sized.sort_by_key(|s| Reverse(s.0));
    for (w, item) in sized {
        let mut room = None;
        for (k, row) in rows.iter().enumerate() {
            if row_width(row)? + ROW_GAP + w <= width {
                room = Some(k);
                break;
            }
        }
        match room {
            Some(k) => rows[k].extend(item),
            None => rows.push(item),
        }
    }
    Ok(())
}

/// The widest items first into one row no wider than `room`; returns the rest in
/// their order
fn take_fitting(items: Vec<Vec<Device>>, room: i32, row: &mut Vec<Device>) -> Result<Vec<Vec<Device>>, String> {
    let widths = items.iter().map(|i| row_width(i)).collect::<Result<Vec<_>, String>>()?;
    let mut order: Vec<usize> = (0..items.len()).collect();
    order.sort_by_key(|&i| Reverse(widths[i]));
    let mut taken = vec![false; items.len()];
    let mut used = -ROW_GAP;
    for i in order {
        if used + ROW_GAP + widths[i] <= room {
            used += ROW_GAP + widths[i];
            taken[i] = true;
        }
    }
    let mut rest = Vec::new();
    for (i, item) in items.into_iter().enumerate() {
        if taken[i] {
            row.extend(item);
        } else {
            rest.push(item);
        }
    }
    Ok(rest)
}

/// A row's heights; on a ptap ring the bar above also keeps pSD off the NFET gates
fn profile(devs: &[Device], ptap: bool) -> Result<Profile, String> {
    let mut p = Profile { source: i32::MAX, above: i32::MIN, m2: (i32::MAX, i32::MIN) };
    for d in devs {
        let t = mos_template(d)?;
        let top = |layer: Layer| t.boxes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| r.y1).max();
        let m1 = top(tech::METAL1).unwrap_or(0) + M1_SPACE_RUN;
        let poly = top(tech::GATPOLY).unwrap_or(0) + tech::POLY_SPACE_ACT;
        let activ = if t.narrow { NARROW_PAD } else { t.wf };
        let gate = if ptap && !t.pmos { activ + tech::PSD_SPACE_NGATE + tech::PSD_ENC_PACT_PWELL } else { 0 };
        p.source = p.source.min(t.source_bar.y0);
        p.above = p.above.max(m1).max(poly).max(gate);
        for (_, r) in t.boxes.iter().filter(|(l, _)| *l == tech::METAL2) {
            p.m2 = (p.m2.0.min(r.y0), p.m2.1.max(r.y1));
        }
    }
    Ok(p)
}

/// Metal4 track heights over rows at their origins, from `base` up: every net of
/// the rows' terminals but the supplies, the nets of the lower pads lower
fn band_tracks(rows: &[(&[Device], i32)], base: i32) -> Result<BTreeMap<String, i32>, String> {
    let mut pads: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for (devs, y) in rows {
        for d in devs.iter() {
            let t = mos_template(d)?;
            for (term, net) in [(Term::D, &d.nets[0]), (Term::G, &d.nets[1]), (Term::S, &d.nets[2])] {
                if !supply(net) {
                    let e = pads.entry(net.clone()).or_default();
                    e.0 += i64::from(t.stubs[&term].1 + y);
                    e.1 += 1;
                }
            }
        }
    }
    let mut nets: Vec<(i64, String)> = pads.into_iter().map(|(n, (sum, k))| (sum.div_euclid(k), n)).collect();
    nets.sort();
    Ok(nets.into_iter().enumerate().map(|(i, (_, n))| (n, base + i as i32 * PITCH)).collect())
}

/// Row origins and tie bars bottom up from the first bar at `bar0`. The first
/// `even` rows keep one pitch, so that an array's rows lie evenly spaced.
fn stack(profiles: &[Profile], tracks: &[usize], bar0: i32, even: usize) -> (Vec<i32>, Vec<i32>) {
    let pitch = |a: usize| {
        let (lo, hi) = (profiles[a], profiles[a + 1]);
        let bars = lo.above + RING_W - hi.source;
        let metal2 = lo.m2.1 - hi.m2.0 + tech::MN_SPACE;
        bars.max(metal2).max(tracks[a] as i32 * PITCH)
    };
    let array = (0..even.saturating_sub(1).min(profiles.len() - 1)).map(pitch).max().unwrap_or(0);
    let mut ys = vec![bar0 + RING_W - profiles[0].source];
    for a in 0..profiles.len() - 1 {
        let step = if a + 1 < even { array } else { pitch(a) };
        ys.push(ys[a] + step);
    }
    let mut bars: Vec<i32> = ys.iter().zip(profiles).map(|(y, p)| y + p.source - RING_W).collect();
    bars.push(ys[ys.len() - 1] + profiles[profiles.len() - 1].above);
    (ys, bars)
}

/// Highest track of rows, each on its own band
fn last_track(ys: &[i32], tracks: &[usize]) -> i32 {
    ys.iter().zip(tracks).map(|(y, &n)| y + TRACK_Y0 + (n.max(1) as i32 - 1) * PITCH).max().unwrap()
}

//---- drawing -----------------------------------------------------------------

/// Via2 on a terminal's pad, a Metal3 stub of at least Mn.d's area, and Via3 to
/// the Metal4 track at `ty`
fn stub_to_metal4(x: i32, y: i32, ty: i32, net: &str, boxes: &mut Vec<(Layer, Rect)>) -> StubSpan {
    let lo = y.min(ty);
    let hi = y.max(ty).max(lo + M2_PAD_LONG - PAD);
    boxes.push((tech::VIA2, Rect::centred(x, y, tech::VIA_SIZE, tech::VIA_SIZE)));
    boxes.push((tech::METAL3, Rect::new(x - TRACK_W / 2, lo - PAD / 2, x + TRACK_W / 2, hi + PAD / 2)));
    boxes.push((tech::VIA3, Rect::centred(x, ty, tech::VIA_SIZE, tech::VIA_SIZE)));
    (x, lo, hi, net.to_string())
}

/// A placed MOS: its shapes, a Metal1 strap from a source on the ring's net to the
/// tie bar at `tie_y` (a dummy's every strip and gate with it), and a stub from
/// every terminal that has a track
fn draw_mos(
    pm: &PlacedMos,
    ring_net: &str,
    tie_y: i32,
    track_y: &BTreeMap<String, i32>,
    sheet: &mut Sheet,
    spans: &mut Vec<StubSpan>,
) -> Result<(), String> {
    sheet.placements.push(mos_placement(pm));
    for (layer, r) in &pm.t.boxes {
        sheet.boxes.push((*layer, r.shift(pm.x, pm.y)));
    }
    let tied = |t: Term| pm.net(t) == ring_net;
    if tied(Term::S) {
        sheet.boxes.push((tech::METAL1, source_strap(pm, tie_y)));
    }
    if tied(Term::D) && tied(Term::S) {
        tie_to_source(pm, tied(Term::G), &mut sheet.boxes);
    }
    for term in [Term::D, Term::G, Term::S] {
        let net = pm.net(term).to_string();
        let (x, y) = pm.stub(term);
        if let Some(&ty) = track_y.get(&net) {
            spans.push(stub_to_metal4(x, y, ty, &net, &mut sheet.boxes));
        } else if !tied(term) {
            return Err(format!("biasgen: {}.{:?} on net {net} has no route", pm.dev.name, term));
        }
    }
    Ok(())
}

/// Activ, Metal1 and pSD of one tie piece
fn tie_piece(r: Rect, ptap: bool, boxes: &mut Vec<(Layer, Rect)>) {
    boxes.push((tech::ACTIV, r));
    boxes.push((tech::METAL1, r));
    if ptap {
        boxes.push((tech::PSD, r.grow(tech::PSD_ENC_PACT_PWELL)));
    }
}

/// A ring's tie bars from `x0` to `x1` and its sides between them. A bar's Metal1
/// and contacts leave out the spans in `gaps` (one list a bar), where a source
/// on another net sits on the bar; its Activ runs through.
fn draw_ties(
    x0: i32,
    x1: i32,
    bars: &[i32],
    top_bar: bool,
    ptap: bool,
    gaps: &[Vec<(i32, i32)>],
    boxes: &mut Vec<(Layer, Rect)>,
) {
    let drawn = if top_bar { bars.len() } else { bars.len() - 1 };
    for (k, &y) in bars[..drawn].iter().enumerate() {
        let bar = Rect::new(x0, y, x1, y + RING_W);
        boxes.push((tech::ACTIV, bar));
        if ptap {
            boxes.push((tech::PSD, bar.grow(tech::PSD_ENC_PACT_PWELL)));
        }

        // Metal1 pieces between the gaps
        let mut cuts = gaps.get(k).cloned().unwrap_or_default();
        cuts.sort();
        let mut from = x0;
        let mut pieces = Vec::new();
        for (a, b) in cuts {
            if a > from {
                pieces.push((from, a));
            }
            from = from.max(b);
        }
        if from < x1 {
            pieces.push((from, x1));
        }
        for (a, b) in pieces.into_iter().filter(|(a, b)| b - a >= RING_W) {
            boxes.push((tech::METAL1, Rect::new(a, y, b, y + RING_W)));
            tie_contacts(a + 300, b - 300, y + RING_W / 2, true, boxes);
        }
    }

    // sides
    for pair in bars.windows(2) {
        let (lo, hi) = (pair[0] + RING_W, pair[1]);
        for x in [x0, x1 - RING_W] {
            tie_piece(Rect::new(x, lo, x + RING_W, hi), ptap, boxes);
            tie_contacts(lo + 300, hi - 300, x + RING_W / 2, false, boxes);
        }
    }
}

/// A region's rows on their tracks (one map a row), its tie bars and, around an
/// ntap ring, its NWell. Returns the ring's outer box and each row's stubs.
fn draw_region(
    region: &Region,
    tracks: &[&BTreeMap<String, i32>],
    sheet: &mut Sheet,
) -> Result<(Rect, Vec<Vec<StubSpan>>), String> {
    let row_x0 = region.x0 + RING_W + SIDE_MARGIN;
    let mut right = row_x0;
    let mut gaps = vec![Vec::new(); region.bars.len()];
    let mut spans = Vec::new();
    for (k, ((devs, y), track_y)) in region.rows.iter().zip(tracks).enumerate() {
        let mut own = Vec::new();
        for pm in place(devs, row_x0, *y)? {
            draw_mos(&pm, region.net, region.bars[k], track_y, sheet, &mut own)?;
            if pm.net(Term::S) != region.net {
                let bar = pm.t.source_bar.shift(pm.x, pm.y);
                gaps[k].push((bar.x0 - tech::M1_SPACE, bar.x1 + tech::M1_SPACE));
            }
            right = right.max(pm.x + pm.t.body.x1);
        }
        spans.push(own);
    }
    let x1 = (right + SIDE_MARGIN + RING_W).max(region.min_x1);
    draw_ties(region.x0, x1, &region.bars, region.top_bar, region.ptap, &gaps, &mut sheet.boxes);
    let outer = Rect::new(region.x0, region.bars[0], x1, region.bars[region.bars.len() - 1] + RING_W);
    if !region.ptap {
        sheet.boxes.push((tech::NWELL, outer.grow(NW_ENC)));
    }
    Ok((outer, spans))
}

//---- routing -----------------------------------------------------------------

/// Metal3 spines at the left, one for each port and each net of two bands or
/// more, the rightmost over the rings' left sides. Each joins its net's tracks
/// and carries a port's pin. Returns each spine's x and span.
fn spines(cell: &Cell, bands: &[Band], floor: i32, sheet: &mut Sheet) -> (BTreeMap<String, i32>, Vec<StubSpan>) {
    let mut nets: Vec<String> = cell.ports.iter().filter(|p| !supply(p)).cloned().collect();
    let mut shared: Vec<String> = Vec::new();
    for b in bands {
        for net in b.track_y.keys() {
            let count = bands.iter().filter(|o| o.track_y.contains_key(net)).count();
            if count > 1 && !nets.contains(net) && !shared.contains(net) {
                shared.push(net.clone());
            }
        }
    }
    shared.sort();
    nets.extend(shared);

    let mut xs = BTreeMap::new();
    let mut spans = Vec::new();
    let n = nets.len() as i32;
    for (i, net) in nets.iter().enumerate() {
        let x = RING_W / 2 - (n - 1 - i as i32) * PITCH;
        let ys: Vec<i32> = bands.iter().filter_map(|b| b.track_y.get(net).copied()).collect();
        let lo = ys.iter().copied().min().unwrap_or(floor);
        let hi = ys.iter().copied().max().unwrap_or(floor).max(lo + M2_PAD_LONG - PAD);
        let line = Rect::new(x - TRACK_W / 2, lo - PAD / 2, x + TRACK_W / 2, hi + PAD / 2);
        sheet.boxes.push((tech::METAL3, line));
        for &y in &ys {
            sheet.boxes.push((tech::VIA3, Rect::centred(x, y, tech::VIA_SIZE, tech::VIA_SIZE)));
        }
        if cell.ports.contains(net) {
            pin(2, net, line, &mut sheet.boxes, &mut sheet.labels);
        }
        xs.insert(net.clone(), x);
        spans.push((x, lo, hi, net.clone()));
    }
    (xs, spans)
}

/// A band's Metal4 tracks, each from its net's spine or first stub to its last
/// stub, at least Mn.d's area
fn band_metal4(
    cell: &str,
    band: &Band,
    spine_x: &BTreeMap<String, i32>,
    boxes: &mut Vec<(Layer, Rect)>,
) -> Result<(), String> {
    for (net, &ty) in &band.track_y {
        let mut xs: Vec<i32> = band.spans.iter().filter(|s| s.3 == *net).map(|s| s.0).collect();
        if xs.is_empty() {
            return Err(format!("{cell}: track {net} has no stub"));
        }
        xs.extend(spine_x.get(net));
        let (a, b) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        let x1 = (b + PAD / 2).max(a - PAD / 2 + M2_PAD_LONG);
        boxes.push((tech::METAL4, Rect::new(a - PAD / 2, ty - TRACK_W / 2, x1, ty + TRACK_W / 2)));
    }
    Ok(())
}

//---- biasgen plan ------------------------------------------------------------

/// Three regions bottom up. A strip holds the wells of their own at the right,
/// each in its ntap ring, and beside them in a p+ ring the NMOS arrays that fit.
/// The NMOS region above it holds the VBN mirror's rows of one pitch and the
/// other NMOS, and the VDD region over that the VBP mirror, the VB diode between
/// its dummies, the other PMOS and the MOS capacitor's rows. A ring's tie bars
/// lie under every row and take its sources, the tracks run on Metal4 over the
/// rows, and Metal3 spines at the left join a net's tracks across rows and carry
/// the ports' pins. Of the ladder's column counts, the one with the least area
/// is kept.
pub fn plan_biasgen(cell: &Cell) -> Result<LayoutPlan, String> {
    let g = groups(cell)?;
    least_area(ladder_choices(&g.ladder)?.into_iter().map(|cols| plan_columns(cell, &g, cols)))
}

/// The plan of least boundary area, the earlier of two equal; the first error
/// when no plan was made
pub fn least_area(plans: impl IntoIterator<Item = Result<LayoutPlan, String>>) -> Result<LayoutPlan, String> {
    let area = |p: &LayoutPlan| i64::from(p.boundary.width()) * i64::from(p.boundary.height());
    let mut best: Option<LayoutPlan> = None;
    let mut first_err = None;
    for plan in plans {
        match plan {
            Ok(p) if best.as_ref().is_none_or(|b| area(&p) < area(b)) => best = Some(p),
            Ok(_) => {}
            Err(e) => {
                first_err.get_or_insert(e);
            }
        }
    }
    best.ok_or_else(|| first_err.unwrap_or_else(|| "biasgen: no floorplan to choose from".into()))
}

/// The plan with the ladder in rows of `cols`
fn plan_columns(cell: &Cell, g: &Groups, cols: usize) -> Result<LayoutPlan, String> {
    // items of each region
    let ladder = array_rows(&g.ladder, "VSS", Some(cols))?;
    let mut nmos: Vec<Vec<Device>> = Vec::new();
    for sink in g.sinks.iter().filter(|s| !s.is_empty()) {
        nmos.push(array_rows(sink, "VSS", None)?.remove(0));
    }
    nmos.extend(g.nmos.iter().map(|d| vec![(*d).clone()]));
    if g.diode.len() > 1 {
        return Err(format!("biasgen: {} and {} both claim the VB diode's row", g.diode[0].name, g.diode[1].name));
    }
    let mut pmos = vec![array_rows(&g.pmos_mirror, "VDD", None)?.remove(0), dummied(g.diode[0], "VDD")?];
    pmos.extend(g.pmos.iter().map(|d| vec![(*d).clone()]));
    let mut width = row_width(&ladder[0])?;
    for item in nmos.iter().chain(&pmos) {
        width = width.max(row_width(item)?);
    }
    for cap in &g.caps {
        pmos.extend(cap_rows(cap, width)?.into_iter().map(|row| vec![row]));
    }
    let wells: Vec<(String, Vec<Device>)> =
        g.wells.iter().map(|(n, devs)| (n.clone(), devs.iter().map(|d| (*d).clone()).collect())).collect();

    // rows: the strip's NMOS beside the wells, then the NMOS and VDD regions
    let mut well_span = -WELL_GAP;
    for (_, devs) in &wells {
        well_span += row_width(devs)? + 2 * (SIDE_MARGIN + RING_W + NW_ENC) + WELL_GAP;
    }
    let mut strip: Vec<Device> = Vec::new();
    if !wells.is_empty() {
        nmos = take_fitting(nmos, width - well_span - NW_TO_PTAP, &mut strip)?;
    }
    let mut main_rows = ladder.clone();
    pack(nmos, width, &mut main_rows)?;
    let mut vdd_rows = Vec::new();
    pack(pmos, width, &mut vdd_rows)?;

    let tracks_of = |rows: &[Vec<Device>]| -> Result<Vec<usize>, String> {
        rows.iter().map(|r| band_tracks(&[(r.as_slice(), 0)], 0).map(|t| t.len())).collect()
    };
    let main_prof = main_rows.iter().map(|r| profile(r, true)).collect::<Result<Vec<_>, _>>()?;
    let main_tracks = tracks_of(&main_rows)?;
    let vdd_prof = vdd_rows.iter().map(|r| profile(r, false)).collect::<Result<Vec<_>, _>>()?;
    let vdd_tracks = tracks_of(&vdd_rows)?;
    let mut sheet = Sheet::default();
    let mut bands: Vec<Band> = Vec::new();

    // strip, NMOS region on its bar
    let mut bar0 = 0;
    let mut strip_x1 = 0;
    if !wells.is_empty() {
        let band;
        (bar0, strip_x1, band) = draw_strip(&wells, &strip, main_prof[0], &mut sheet)?;
        bands.push(band);
    }
    let (ys, bars) = stack(&main_prof, &main_tracks, bar0, ladder.len());
    let main_maps = main_rows
        .iter()
        .zip(&ys)
        .map(|(r, &y)| band_tracks(&[(r.as_slice(), y)], y + TRACK_Y0))
        .collect::<Result<Vec<_>, _>>()?;
    let region = Region {
        net: "VSS",
        ptap: true,
        x0: 0,
        min_x1: strip_x1,
        rows: main_rows.iter().map(|r| r.as_slice()).zip(ys.iter().copied()).collect(),
        bars,
        top_bar: true,
    };
    let (main_ring, spans) = draw_region(&region, &main_maps.iter().collect::<Vec<_>>(), &mut sheet)?;
    bands.extend(main_maps.into_iter().zip(spans).map(|(track_y, spans)| Band { track_y, spans }));

    // VDD region
    let over_ring = main_ring.y1 + NW_TO_PTAP + NW_ENC;
    let over_tracks = last_track(&ys, &main_tracks) + PITCH - TRACK_Y0 - RING_W + vdd_prof[0].source;
    let (vys, vbars) = stack(&vdd_prof, &vdd_tracks, over_ring.max(over_tracks), 0);
    let vdd_maps = vdd_rows
        .iter()
        .zip(&vys)
        .map(|(r, &y)| band_tracks(&[(r.as_slice(), y)], y + TRACK_Y0))
        .collect::<Result<Vec<_>, _>>()?;
    let region = Region {
        net: "VDD",
        ptap: false,
        x0: 0,
        min_x1: 0,
        rows: vdd_rows.iter().map(|r| r.as_slice()).zip(vys.iter().copied()).collect(),
        bars: vbars,
        top_bar: true,
    };
    let (vdd_ring, spans) = draw_region(&region, &vdd_maps.iter().collect::<Vec<_>>(), &mut sheet)?;
    bands.extend(vdd_maps.into_iter().zip(spans).map(|(track_y, spans)| Band { track_y, spans }));

    // spines, tracks and pins
    let (spine_x, spine_spans) = spines(cell, &bands, main_ring.y0, &mut sheet);
    for b in &bands {
        band_metal4(&cell.name, b, &spine_x, &mut sheet.boxes)?;
    }
    let mut all_spans: Vec<StubSpan> = bands.iter().flat_map(|b| b.spans.iter().cloned()).collect();
    all_spans.extend(spine_spans);
    check_stub_pitch("biasgen", &all_spans)?;
    ring_pin("VSS", main_ring, &mut sheet.boxes, &mut sheet.labels);
    ring_pin("VDD", vdd_ring, &mut sheet.boxes, &mut sheet.labels);
    let mut ports: Vec<String> = spine_x.keys().filter(|n| cell.ports.contains(n)).cloned().collect();
    ports.extend(["VSS".to_string(), "VDD".to_string()]);
    if let Some(p) = cell.ports.iter().find(|p| !ports.contains(p)) {
        return Err(format!("biasgen: port {p} has no pin"));
    }
    finish_plan(&cell.name, main_ring, sheet.placements, sheet.boxes, sheet.labels, ports)
}

/// The strip under the NMOS region: the NMOS row `strip` in a p+ ring whose top
/// bar is the NMOS region's first, and the wells of their own beside it, each in
/// its ntap ring with its origin at 0, all on one band of tracks. `first` is the
/// NMOS region's first row, whose tracks start a pitch over the band's. Returns
/// the height of that first bar, the p+ ring's right edge and the band.
fn draw_strip(
    wells: &[(String, Vec<Device>)],
    strip: &[Device],
    first: Profile,
    sheet: &mut Sheet,
) -> Result<(i32, i32, Band), String> {
    for (net, devs) in wells {
        if !devs.iter().any(|d| d.nets[2] == *net) {
            return Err(format!("biasgen: the {net} well has no source on its net to tie its ring to"));
        }
    }
    let well_prof = wells.iter().map(|(_, d)| profile(d, false)).collect::<Result<Vec<_>, _>>()?;
    let well_top = well_prof.iter().map(|p| p.above).max().unwrap_or(0) + RING_W;
    let mut rows: Vec<(&[Device], i32)> = wells.iter().map(|(_, d)| (d.as_slice(), 0)).collect();
    let count = band_tracks(&[rows.as_slice(), &[(strip, 0)]].concat(), 0)?.len() as i32;
    let last = TRACK_Y0 + (count - 1).max(0) * PITCH;
    let bar0 = (well_top + NW_ENC + NW_TO_PTAP).max(last + PITCH - TRACK_Y0 - RING_W + first.source);

    // the p+ ring, then the wells from its right
    let mut strip_x1 = 0;
    let mut x0 = 0;
    let mut ring = None;
    if !strip.is_empty() {
        let p = profile(strip, true)?;
        let y = bar0 - p.above;
        rows.push((strip, y));
        let bars = vec![y + p.source - RING_W, bar0];
        ring = Some(Region { net: "VSS", ptap: true, x0: 0, min_x1: 0, rows: vec![(strip, y)], bars, top_bar: false });
    }
    let track_y = band_tracks(&rows, TRACK_Y0)?;
    let mut spans = Vec::new();
    if let Some(region) = &ring {
        let (outer, own) = draw_region(region, &[&track_y], sheet)?;
        strip_x1 = outer.x1;
        x0 = outer.x1 + NW_TO_PTAP + NW_ENC;
        spans.extend(own.into_iter().flatten());
    }
    for ((net, devs), p) in wells.iter().zip(&well_prof) {
        let bars = vec![p.source - RING_W, p.above];
        let region = Region { net, ptap: false, x0, min_x1: 0, rows: vec![(devs, 0)], bars, top_bar: true };
        let (outer, own) = draw_region(&region, &[&track_y], sheet)?;
        spans.extend(own.into_iter().flatten());
        x0 = outer.x1 + 2 * NW_ENC + WELL_GAP;
    }
    Ok((bar0, strip_x1, Band { track_y, spans }))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nmos(name: &str, nets: [&str; 4], l: f64) -> Device {
        Device {
            name: name.into(),
            model: MODEL_NMOS.into(),
            nets: nets.iter().map(|n| n.to_string()).collect(),
            params: vec![("w".into(), 1.0), ("l".into(), l), ("ng".into(), 1.0), ("m".into(), 1.0)],
        }
    }

    fn names(rows: &[Vec<Device>]) -> Vec<Vec<String>> {
        rows.iter().map(|r| r.iter().map(|d| d.name.clone()).collect()).collect()
    }

    // an array's rows keep the widest of their pitches, in either order; a row past it keeps its own
    #[test]
    fn array_rows_keep_one_pitch() {
        let p = profile(&[nmos("A", ["X", "G", "VSS", "VSS"], 1.0)], true).unwrap();
        let device = p.above + RING_W - p.source;
        assert!(device < 6 * PITCH);
        for tracks in [[2, 6, 2], [6, 2, 2]] {
            let (ys, bars) = stack(&[p; 3], &tracks, 0, 3);
            assert_eq!((ys[1] - ys[0], ys[2] - ys[1]), (6 * PITCH, 6 * PITCH), "{tracks:?}");
            assert_eq!(bars.len(), 4);
            assert_eq!(bars[1], ys[1] + p.source - RING_W);
        }
        let (ys, _) = stack(&[p; 3], &[6, 2, 2], 0, 0);
        assert_eq!((ys[1] - ys[0], ys[2] - ys[1]), (6 * PITCH, device));
    }

    // widest first into the first row with room, whatever the items' order; 5 nm short, the
    // second item opens a row and the third fills the first
    #[test]
    fn packing_takes_the_widest_first() {
        let item = |name: &str, l: f64| vec![nmos(name, ["X", "G", "VSS", "VSS"], l)];
        let width = |l: f64| row_width(&item("W", l)).unwrap();
        let length = |name: &str| match name {
            "A" => 1.0,
            "B" => 4.0,
            _ => 10.0,
        };
        let full = width(10.0) + ROW_GAP + width(4.0);
        for order in [["A", "B", "C"], ["C", "B", "A"]] {
            let items = order.iter().map(|&n| item(n, length(n)));
            let mut rows = Vec::new();
            pack(items.clone().collect(), full, &mut rows).unwrap();
            assert_eq!(names(&rows), [vec!["C", "B"], vec!["A"]], "{order:?}");
            let mut rows = Vec::new();
            pack(items.collect(), full - 5, &mut rows).unwrap();
            assert_eq!(names(&rows), [vec!["C", "A"], vec!["B"]], "{order:?}");
        }
    }

    // the strip takes an item at exactly its room, not 5 nm past it, and returns the rest in order
    #[test]
    fn the_strip_takes_what_fits() {
        let items = vec![
            vec![nmos("A", ["X", "G", "VSS", "VSS"], 1.0)],
            vec![nmos("B", ["X", "G", "VSS", "VSS"], 4.0)],
            vec![nmos("C", ["X", "G", "VSS", "VSS"], 1.0)],
        ];
        let room = row_width(&items[1]).unwrap();
        let mut row = Vec::new();
        let rest = take_fitting(items.clone(), room, &mut row).unwrap();
        assert_eq!(names(&[row]), [vec!["B"]]);
        assert_eq!(names(&rest), [vec!["A"], vec!["C"]]);
        let mut row = Vec::new();
        let rest = take_fitting(items, room - 5, &mut row).unwrap();
        assert_eq!(names(&[row]), [vec!["A", "C"]]);
        assert_eq!(names(&rest), [vec!["B"]]);
    }

    // drains sit below gates, so their tracks do; the supplies take none
    #[test]
    fn tracks_follow_the_pads() {
        let row = [nmos("A", ["D1", "G1", "VSS", "VSS"], 1.0), nmos("B", ["VDD", "G1", "S1", "VSS"], 1.0)];
        let tracks = band_tracks(&[(&row, 1000)], 0).unwrap();
        let order: Vec<&str> = {
            let mut v: Vec<(&i32, &str)> = tracks.iter().map(|(n, y)| (y, n.as_str())).collect();
            v.sort();
            v.into_iter().map(|x| x.1).collect()
        };
        assert_eq!(order, ["S1", "D1", "G1"]);
        assert_eq!(tracks["S1"], 0);
    }

    // a tie bar's Metal1 and contacts leave a source on another net alone; its Activ runs through
    #[test]
    fn tie_bars_leave_a_gap_under_another_source() {
        let mut boxes = Vec::new();
        draw_ties(0, 10_000, &[0, 3000], true, true, &[vec![(4000, 5000)]], &mut boxes);
        let on = |layer: Layer| boxes.iter().filter(move |(l, r)| *l == layer && r.y1 <= RING_W).map(|(_, r)| *r);
        assert!(on(tech::METAL1).all(|r| r.x1 <= 4000 || r.x0 >= 5000));
        assert!(on(tech::CONT).all(|r| r.x1 <= 4000 || r.x0 >= 5000));
        assert!(on(tech::ACTIV).any(|r| r.x0 == 0 && r.x1 == 10_000));
        let top = boxes.iter().filter(|(l, r)| *l == tech::METAL1 && r.y0 == 3000).count();
        assert_eq!(top, 1, "the top bar has no gap");
    }
}
