//------------------------------------------------------------------------------
// biasgen_layout.rs  biasgen floorplan and common-centroid mirror array
//------------------------------------------------------------------------------

use super::layout::{
    check_stub_pitch, draw_track, finish_plan, mos_placement, mos_template, place_row, ring, ring_pin, source_strap,
    stub_to_track, Label, LayoutPlan, PlacedMos, Placement, Rect, StubSpan, Term, DEVICE_GAP, MARGIN, PAD, PITCH, RING_W,
    TRACK_W,
};
use crate::size::{Cell, Device, MODEL_NMOS, MODEL_PMOS};
use crate::tech::{self, Layer};
use std::cmp::Reverse;
use std::collections::BTreeMap;

//---- floorplan ---------------------------------------------------------------

/// Every NMOS whose gate is on this net belongs to the matched mirror array.
const MIRROR_GATE: &str = "VBN";

/// Channel tracks between the other NMOS and the PMOS row, bottom up: NMOS-only
/// nets low, the shared nets, then VBP beside the PMOS gates.
pub const BIASGEN_TRACKS: [&str; 7] = ["PHP", "COL", "N1", "VBF", "VRST", "VCAS", "VBP"];

const SPINE_X0:     i32 = 1000; // first Metal3 spine, right of the pins
const GUESS_TRACKS: i32 = 4;    // tracks of a mirror band, for the column choice
const NW_ENC:       i32 = tech::NW_ENC_NTIE + 60; // NWell past the ntap ring

/// The biasgen's devices by where they go
struct Groups<'a> {
    mirror: Vec<&'a Device>,
    nmos: Vec<&'a Device>,
    pmos: Vec<&'a Device>,
}

/// What the plan has drawn so far
#[derive(Default)]
struct Sheet {
    placements: Vec<Placement>,
    boxes: Vec<(Layer, Rect)>,
    labels: Vec<Label>,
}

/// One band of the p+ ladder: its ring's inner bottom and top, its tracks and stubs
struct Band {
    inner: (i32, i32),
    track_y: BTreeMap<String, i32>,
    spans: Vec<StubSpan>,
    right: i32,
}

/// The bands above the mirror: the other NMOS, the channel and the PMOS well
struct Frame {
    top: (i32, i32),
    nrow_y: i32,
    track_y: BTreeMap<String, i32>,
    ntap_inner: (i32, i32),
    prow_y: i32,
}

fn groups(cell: &Cell) -> Result<Groups<'_>, String> {
    let mut g = Groups { mirror: Vec::new(), nmos: Vec::new(), pmos: Vec::new() };
    for d in &cell.devices {
        let net = |i: usize| d.nets.get(i).map(String::as_str).unwrap_or("");
        match (d.model.as_str(), net(3)) {
            (MODEL_NMOS, "VSS") if net(1) == MIRROR_GATE && net(2) == "VSS" => g.mirror.push(d),
            (MODEL_NMOS, "VSS") => g.nmos.push(d),
            (MODEL_PMOS, "VDD") => g.pmos.push(d),
            _ => return Err(format!("biasgen: {} ({} on {}) has no place in the floorplan", d.name, d.model, d.nets.join(" "))),
        }
    }
    if g.mirror.is_empty() || g.nmos.is_empty() || g.pmos.is_empty() {
        return Err("biasgen: needs the mirror, other NMOS and at least one PMOS".into());
    }
    Ok(g)
}

//---- mirror array ------------------------------------------------------------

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

/// Point-symmetric grid in row-major order: cells k and n-1-k hold the same device,
/// so each device's centroid is the array's centre. The pairs are dealt to the
/// device furthest behind its share, which spreads every device over the array.
fn centroid_grid(counts: &[usize]) -> Vec<usize> {
    let n: usize = counts.iter().sum();
    let pairs = n / 2;
    let mut dealt = vec![0usize; counts.len()];
    let mut cells = vec![0usize; n];
    for s in 0..pairs {
        let behind = |i: usize| (counts[i] / 2 * (s + 1)) as i64 - (dealt[i] * pairs) as i64;
        let i = (0..counts.len()).max_by_key(|&i| (behind(i), Reverse(i))).unwrap();
        dealt[i] += 1;
        cells[s] = i;
        cells[n - 1 - s] = i;
    }
    cells
}

/// Columns of the array: the divisor of the finger count that gives the squarest
/// array, with a dummy at each end of a row
fn mirror_columns(n: usize, unit: &Device) -> Result<usize, String> {
    let t = mos_template(unit)?;
    let cell_w = (t.body.width() + DEVICE_GAP) as i64;
    let band_h = (t.bbox.height() + 3 * MARGIN + RING_W + GUESS_TRACKS * PITCH) as i64;
    let side = |c: usize| ((c + 2) as i64 * cell_w).max((n / c) as i64 * band_h);
    Ok((1..=n).filter(|c| n.is_multiple_of(*c)).min_by_key(|&c| side(c)).unwrap())
}

/// The mirror's fingers in rows of single-finger devices with a dummy at each end,
/// and the nets of its tracks: VSS, the gate, then the drains
fn mirror_rows(mirror: &[&Device]) -> Result<(Vec<Vec<Device>>, Vec<String>), String> {
    let mut counts = Vec::new();
    let (_, wf) = finger_count(mirror[0])?;
    for d in mirror {
        let (n, w) = finger_count(d)?;
        if (w - wf).abs() > 1e-9 || d.param("l") != mirror[0].param("l") {
            return Err(format!("biasgen: {} has another finger than {}, so it cannot share the mirror array", d.name, mirror[0].name));
        }
        if n % 2 != 0 {
            return Err(format!("biasgen: {} has {n} fingers, an odd count, which cannot sit point-symmetric", d.name));
        }
        counts.push(n);
    }
    let cells = centroid_grid(&counts);
    let dummy = |name: String| finger(mirror[0], name, vec!["VSS".to_string(); 4], wf);
    let cols = mirror_columns(cells.len(), &dummy("DUMMY".into()))?;

    let mut taken = vec![0usize; mirror.len()];
    let mut rows = Vec::new();
    for (r, chunk) in cells.chunks(cols).enumerate() {
        let mut row = vec![dummy(format!("DUMMY{}_L", r + 1))];
        for &i in chunk {
            taken[i] += 1;
            row.push(finger(mirror[i], format!("{}_{}", mirror[i].name, taken[i]), mirror[i].nets.clone(), wf));
        }
        row.push(dummy(format!("DUMMY{}_R", r + 1)));
        rows.push(row);
    }

    let mut order = vec!["VSS".to_string(), MIRROR_GATE.to_string()];
    for d in mirror {
        if !order.contains(&d.nets[0]) {
            order.push(d.nets[0].clone());
        }
    }
    Ok((rows, order))
}

//---- devices -----------------------------------------------------------------

/// A placed MOS: its shapes, a Metal1 strap from a source on the ring's net to the
/// ring at `ring_y`, and a stub from every other terminal to its track
fn draw_mos(pm: &PlacedMos, ring_net: &str, ring_y: i32, track_y: &BTreeMap<String, i32>, sheet: &mut Sheet, spans: &mut Vec<StubSpan>) -> Result<(), String> {
    sheet.placements.push(mos_placement(pm));
    for (layer, r) in &pm.t.boxes {
        sheet.boxes.push((*layer, r.shift(pm.x, pm.y)));
    }
    for term in [Term::D, Term::G, Term::S] {
        let net = pm.net(term).to_string();
        let (x, y) = pm.stub(term);
        if term == Term::S && net == ring_net {
            sheet.boxes.push((tech::METAL1, source_strap(pm, ring_y)));
        } else if let Some(&ty) = track_y.get(&net) {
            stub_to_track(x, y, ty, &mut sheet.boxes);
            spans.push((x, y.min(ty), y.max(ty), net));
        } else {
            return Err(format!("biasgen: {}.{:?} on net {net} has no route", pm.dev.name, term));
        }
    }
    Ok(())
}

fn row_right(placed: &[PlacedMos]) -> i32 {
    placed.iter().map(|p| p.x + p.t.bbox.x1).max().unwrap()
}

/// Nets of a mirror row's tracks, in the order of the mirror's nets
fn band_nets(row: &[Device], order: &[String]) -> Vec<String> {
    let used = |n: &String| row.iter().any(|d| d.nets[0] == *n || d.nets[1] == *n);
    order.iter().filter(|n| used(n)).cloned().collect()
}

/// One mirror row with its sources on the rung below and its channel of `slots`
/// tracks above it, both inside the band's ring. Every band gets the same slots,
/// so the rows lie evenly spaced and the grid's symmetry holds in y too.
fn mirror_band(row: &[Device], order: &[String], slots: usize, inner_y0: i32, row_x0: i32, sheet: &mut Sheet) -> Result<Band, String> {
    let t = mos_template(&row[0])?;
    let row_y = inner_y0 + MARGIN - t.bbox.y0;
    let track0 = row_y + t.bbox.y1 + MARGIN + TRACK_W / 2;
    let nets = band_nets(row, order);
    let track_y: BTreeMap<String, i32> = nets.iter().enumerate().map(|(i, n)| (n.clone(), track0 + i as i32 * PITCH)).collect();

    let refs: Vec<&Device> = row.iter().collect();
    let placed = place_row(&refs, row_x0, row_y, &[], &track_y, true)?;
    let mut spans = Vec::new();
    for pm in &placed {
        draw_mos(pm, "VSS", inner_y0 - RING_W, &track_y, sheet, &mut spans)?;
    }
    let last = track0 + (slots as i32 - 1) * PITCH;
    Ok(Band { inner: (inner_y0, last + TRACK_W / 2 + MARGIN), track_y, spans, right: row_right(&placed) })
}

/// Bottom up from the mirror's top at `y0`: the other NMOS as the ladder's top band,
/// the channel above its ring, and the PMOS row in its ntap ring
fn frame(g: &Groups, y0: i32) -> Result<Frame, String> {
    let ntemps = g.nmos.iter().map(|d| mos_template(d)).collect::<Result<Vec<_>, _>>()?;
    let ptemps = g.pmos.iter().map(|d| mos_template(d)).collect::<Result<Vec<_>, _>>()?;
    let nrow_y = y0 + MARGIN - ntemps.iter().map(|t| t.bbox.y0).min().unwrap();
    let top = (y0, nrow_y + ntemps.iter().map(|t| t.bbox.y1).max().unwrap() + MARGIN);

    let track0 = top.1 + RING_W + MARGIN + TRACK_W / 2;
    let track_y: BTreeMap<String, i32> =
        BIASGEN_TRACKS.iter().enumerate().map(|(i, n)| (n.to_string(), track0 + i as i32 * PITCH)).collect();
    let last_track = track0 + (BIASGEN_TRACKS.len() as i32 - 1) * PITCH;

    let ntap_inner_y0 = last_track + TRACK_W / 2 + MARGIN + tech::NW_ENC_NTIE + RING_W;
    let prow_y = ntap_inner_y0 + MARGIN - ptemps.iter().map(|t| t.bbox.y0).min().unwrap();
    let ntap_inner_y1 = prow_y + ptemps.iter().map(|t| t.bbox.y1).max().unwrap() + MARGIN;
    Ok(Frame { top, nrow_y, track_y, ntap_inner: (ntap_inner_y0, ntap_inner_y1), prow_y })
}

/// Stubs of placed devices, as obstacles for the next row
fn stub_obstacles(spans: &[StubSpan]) -> Vec<(i32, i32, i32)> {
    spans.iter().map(|s| (s.0, s.1, s.2)).collect()
}

/// The other NMOS in the ladder's top band and the PMOS row above the channel.
/// Returns the top band, the channel's stubs and the PMOS row's right edge.
fn upper_rows(g: &Groups, f: &Frame, row_x0: i32, sheet: &mut Sheet) -> Result<(Band, Vec<StubSpan>, i32), String> {
    let mut spans = Vec::new();
    let nplaced = place_row(&g.nmos, row_x0, f.nrow_y, &[], &f.track_y, true)?;
    for pm in &nplaced {
        draw_mos(pm, "VSS", f.top.0 - RING_W, &f.track_y, sheet, &mut spans)?;
    }
    let pplaced = place_row(&g.pmos, row_x0, f.prow_y, &stub_obstacles(&spans), &f.track_y, false)?;
    for pm in &pplaced {
        draw_mos(pm, "VDD", f.ntap_inner.0 - RING_W, &f.track_y, sheet, &mut spans)?;
    }
    let band = Band { inner: f.top, track_y: BTreeMap::new(), spans: Vec::new(), right: row_right(&nplaced) };
    Ok((band, spans, row_right(&pplaced)))
}

//---- routing -----------------------------------------------------------------

fn spine_x(i: usize) -> i32 {
    SPINE_X0 + i as i32 * PITCH
}

/// Metal3 spines in the left zone, one for each mirror net but VSS, joining the
/// net's tracks in every band and in the channel. Each is returned as a span, for
/// the pitch check and for the tracks to reach it.
fn spines(nets: &[String], bands: &[Band], channel: &BTreeMap<String, i32>, sheet: &mut Sheet) -> Vec<StubSpan> {
    let mut out = Vec::new();
    for (i, net) in nets.iter().enumerate() {
        let mut ys: Vec<i32> = bands.iter().filter_map(|b| b.track_y.get(net).copied()).collect();
        ys.extend(channel.get(net));
        let (Some(&lo), Some(&hi)) = (ys.iter().min(), ys.iter().max()) else { continue };
        let x = spine_x(i);
        sheet.boxes.push((tech::METAL3, Rect::new(x - TRACK_W / 2, lo - PAD / 2, x + TRACK_W / 2, hi + PAD / 2)));
        for &y in &ys {
            sheet.boxes.push((tech::VIA2, Rect::centred(x, y, tech::VIA_SIZE, tech::VIA_SIZE)));
        }
        out.push((x, lo, hi, net.clone()));
    }
    out
}

/// Tracks of the mirror bands. A port's lowest track reaches the left edge with
/// its pin unless the channel pins it; VSS tracks land on the ladder's left side.
fn band_tracks(cell: &Cell, bands: &[Band], spines: &[StubSpan], channel: &BTreeMap<String, i32>, ladder_x: i32, sheet: &mut Sheet) -> Result<Vec<String>, String> {
    let mut pinned: Vec<String> = Vec::new();
    for b in bands {
        for (net, &ty) in &b.track_y {
            let mut spans: Vec<StubSpan> = b.spans.iter().chain(spines).filter(|s| s.3 == *net).cloned().collect();
            if net == "VSS" {
                spans.push((ladder_x, ty, ty, net.clone()));
                sheet.boxes.push((tech::VIA1, Rect::centred(ladder_x, ty, tech::VIA_SIZE, tech::VIA_SIZE)));
            }
            let pin_here = net != "VSS" && cell.ports.contains(net) && !channel.contains_key(net) && !pinned.contains(net);
            if pin_here {
                pinned.push(net.clone());
            }
            draw_track("biasgen", net, ty, pin_here.then_some(0), &spans, &mut sheet.boxes, &mut sheet.labels)?;
        }
    }
    Ok(pinned)
}

/// Channel tracks, a port's with its pin at the left edge
fn channel_tracks(cell: &Cell, f: &Frame, spans: &[StubSpan], sheet: &mut Sheet) -> Result<Vec<String>, String> {
    let mut pinned = Vec::new();
    for net in BIASGEN_TRACKS {
        let is_port = cell.ports.iter().any(|p| p == net);
        let pin_x0 = if is_port { Some(0) } else { None };
        draw_track("biasgen", net, f.track_y[net], pin_x0, spans, &mut sheet.boxes, &mut sheet.labels)?;
        if is_port {
            pinned.push(net.to_string());
        }
    }
    Ok(pinned)
}

//---- biasgen plan ------------------------------------------------------------

/// Bottom up: a ladder of p+ rings, one band for each row of the mirror array
/// (single fingers dealt point-symmetric, a dummy at each row's end, the row's
/// channel above it) and a top band for the other NMOS; the channel above the
/// ladder; the PMOS row in an ntap ring. Metal3 spines at the left join a mirror
/// net's tracks across the bands.
pub fn plan_biasgen(cell: &Cell) -> Result<LayoutPlan, String> {
    let g = groups(cell)?;
    let (rows, order) = mirror_rows(&g.mirror)?;
    let spine_nets = &order[1..];
    let left = spine_x(spine_nets.len());
    let row_x0 = left + RING_W + MARGIN;
    let mut sheet = Sheet::default();

    // mirror bands, then the upper rows
    let slots = rows.iter().map(|row| band_nets(row, &order).len()).max().unwrap();
    let mut bands: Vec<Band> = Vec::new();
    let mut y0 = 0;
    for row in &rows {
        let band = mirror_band(row, &order, slots, y0, row_x0, &mut sheet)?;
        y0 = band.inner.1 + RING_W;
        bands.push(band);
    }
    let f = frame(&g, y0)?;
    let (top_band, mut channel_spans, p_right) = upper_rows(&g, &f, row_x0, &mut sheet)?;
    bands.push(top_band);

    // rings: the p+ ladder and the PMOS well
    let ladder_x1 = bands.iter().map(|b| b.right).max().unwrap() + MARGIN;
    let rungs: Vec<Rect> = bands.iter().map(|b| ring(Rect::new(left + RING_W, b.inner.0, ladder_x1, b.inner.1), true, &mut sheet.boxes)).collect();
    let ladder = rungs.iter().fold(rungs[0], |a, r| a.union(r));
    let ntap = ring(Rect::new(left + RING_W, f.ntap_inner.0, p_right + MARGIN, f.ntap_inner.1), false, &mut sheet.boxes);
    sheet.boxes.push((tech::NWELL, ntap.grow(NW_ENC)));

    // spines, tracks and pins
    let spine_spans = spines(spine_nets, &bands, &f.track_y, &mut sheet);
    channel_spans.extend(spine_spans.iter().filter(|s| f.track_y.contains_key(&s.3)).cloned());
    let mut all_spans: Vec<StubSpan> = bands.iter().flat_map(|b| b.spans.iter().cloned()).collect();
    all_spans.extend(channel_spans.iter().cloned());
    all_spans.extend(spine_spans.iter().cloned());
    check_stub_pitch("biasgen", &all_spans)?;
    let mut ports = band_tracks(cell, &bands, &spine_spans, &f.track_y, left + RING_W / 2, &mut sheet)?;
    ports.extend(channel_tracks(cell, &f, &channel_spans, &mut sheet)?);
    ring_pin("VSS", ladder, &mut sheet.boxes, &mut sheet.labels);
    ring_pin("VDD", ntap, &mut sheet.boxes, &mut sheet.labels);
    ports.extend(["VSS".to_string(), "VDD".to_string()]);
    if let Some(p) = cell.ports.iter().find(|p| !ports.contains(p)) {
        return Err(format!("biasgen: port {p} has no pin"));
    }

    let extent = ladder.grow(tech::PSD_ENC_PACT_PWELL).union(&ntap.grow(NW_ENC));
    finish_plan(&cell.name, extent, sheet.placements, sheet.boxes, sheet.labels, ports)
}
