//------------------------------------------------------------------------------
// biasgen_layout.rs  biasgen floorplan and common-centroid mirror arrays
//------------------------------------------------------------------------------

use super::geometry::{
    DEVICE_GAP, Label, LayoutPlan, M2_PAD_LONG, MARGIN, PAD, PITCH, PlacedMos, Placement, RING_W, Rect, StubSpan,
    TRACK_W, Term, check_stub_pitch, draw_track, finish_plan, mos_placement, mos_template, pin, place_row, ring,
    ring_pin, source_strap, stub_to_track, tie_to_source,
};
use crate::size::{Cell, Device, MODEL_NMOS, MODEL_PMOS};
use crate::tech::{self, Layer};
use std::cmp::Reverse;
use std::collections::BTreeMap;

//---- floorplan ---------------------------------------------------------------

/// Gates of the common-centroid arrays
#[rustfmt::skip]
const LADDER_GATE: &str        = "VBN"; // NMOS mirror, one ladder band a row
#[rustfmt::skip]
const SINK_GATES:  [&str; 2]   = ["VBF", "VBR"]; // NMOS mirrors in the top NMOS row
#[rustfmt::skip]
const PMOS_GATE:   &str        = "VBP"; // PMOS mirror in the PMOS row
#[rustfmt::skip]
const DIODE_GATE:  &str        = "VB"; // the VB diode, over its own channel

/// Channel tracks between the top NMOS row and the PMOS row, bottom up: NMOS-only
/// nets low, the shared nets, then the PMOS-only nets with VBP beside the PMOS
/// gates. A net of the two rows missing here gets a track above these.
pub const BIASGEN_TRACKS: [&str; 11] = ["PHP", "COL", "N1", "VRI", "VRX", "VBF", "VBR", "VCAS", "VRR", "VRST", "VBP"];

const SPINE_X0: i32 = 1000; // first Metal3 spine, right of the pins
const GUESS_TRACKS: i32 = 4; // tracks of a ladder band, for the column choice
const WELL_GAP: i32 = 1800; // NW.b1  PWell between NWells on different nets
const NW_ENC: i32 = tech::NW_ENC_NTIE + 60; // NWell past the ntap ring
const SLIDE_STEPS: i32 = 4000; // array block slides, 5 nm each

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

/// One band of the p+ ladder: its ring's inner bottom and top, its tracks and stubs
struct Band {
    inner: (i32, i32),
    track_y: BTreeMap<String, i32>,
    spans: Vec<StubSpan>,
    right: i32,
}

/// The rows above the ladder: the top NMOS row, channel A, the PMOS row in its
/// rings, channel B and the VB diode's row in its ring
struct Frame {
    top: (i32, i32),
    nrow_y: i32,
    track_y: BTreeMap<String, i32>,
    ntap_inner: (i32, i32),
    prow_y: i32,
    diode_track_y: BTreeMap<String, i32>,
    diode_inner: (i32, i32),
    diode_y: i32,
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
    let top_row = g.sinks.iter().map(Vec::len).sum::<usize>() + g.nmos.len();
    if g.ladder.is_empty() || g.pmos_mirror.is_empty() || g.diode.is_empty() || top_row == 0 {
        return Err("biasgen: needs the VBN and VBP mirrors, the VB diode and an NMOS row above the ladder".into());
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

/// Columns of the ladder: the divisor of the finger count that gives the squarest
/// array, with a dummy at each end of a row
fn ladder_columns(n: usize, unit: &Device) -> Result<usize, String> {
    let t = mos_template(unit)?;
    let cell_w = (t.body.width() + DEVICE_GAP) as i64;
    let band_h = (t.bbox.height() + 3 * MARGIN + RING_W + GUESS_TRACKS * PITCH) as i64;
    let side = |c: usize| ((c + 2) as i64 * cell_w).max((n / c) as i64 * band_h);
    Ok((1..=n).filter(|c| n.is_multiple_of(*c)).min_by_key(|&c| side(c)).unwrap())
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

/// Column counts of the ladder to try, the squarest first
fn ladder_choices(ladder: &[&Device]) -> Result<Vec<usize>, String> {
    let (_, wf) = finger_count(ladder[0])?;
    let n: usize = ladder.iter().map(|d| finger_count(d).map(|c| c.0)).sum::<Result<usize, String>>()?;
    let squarest = ladder_columns(n, &finger(ladder[0], "DUMMY".into(), vec!["VSS".to_string(); 4], wf))?;
    let mut cols = vec![squarest];
    cols.extend((1..=n).filter(|c| n.is_multiple_of(*c) && *c != squarest));
    Ok(cols)
}

/// The ladder's rows of `cols` and the nets of its tracks: the gate, then the drains
fn ladder_rows(ladder: &[&Device], cols: usize) -> Result<(Vec<Vec<Device>>, Vec<String>), String> {
    let rows = array_rows(ladder, "VSS", Some(cols))?;
    let mut order = vec![LADDER_GATE.to_string()];
    for d in ladder {
        if !order.contains(&d.nets[0]) {
            order.push(d.nets[0].clone());
        }
    }
    Ok((rows, order))
}

/// A device's fingers with a dummy finger at each end on `net`
fn dummied(d: &Device, net: &str) -> Result<Vec<Device>, String> {
    let (_, wf) = finger_count(d)?;
    let dummy = |side: &str| finger(d, format!("{}_DUMMY_{side}", d.name), vec![net.to_string(); 4], wf);
    Ok(vec![dummy("L"), d.clone(), dummy("R")])
}

//---- devices -----------------------------------------------------------------

/// A placed MOS: its shapes, a Metal1 strap from a source on the ring's net to the
/// ring at `ring_y` (a dummy's every strip and gate with it), and a stub from
/// every terminal that has a track
fn draw_mos(
    pm: &PlacedMos,
    ring_net: &str,
    ring_y: i32,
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
        sheet.boxes.push((tech::METAL1, source_strap(pm, ring_y)));
    }
    if tied(Term::D) && tied(Term::S) {
        tie_to_source(pm, tied(Term::G), &mut sheet.boxes);
    }
    for term in [Term::D, Term::G, Term::S] {
        let net = pm.net(term).to_string();
        let (x, y) = pm.stub(term);
        if let Some(&ty) = track_y.get(&net) {
            stub_to_track(x, y, ty, &mut sheet.boxes);
            spans.push((x, y.min(ty), y.max(ty), net));
        } else if !tied(term) {
            return Err(format!("biasgen: {}.{:?} on net {net} has no route", pm.dev.name, term));
        }
    }
    Ok(())
}

fn row_right(placed: &[PlacedMos]) -> i32 {
    placed.iter().map(|p| p.x + p.t.bbox.x1).max().unwrap()
}

/// Stubs of placed devices, as obstacles for the next row
fn stub_obstacles(spans: &[StubSpan]) -> Vec<(i32, i32, i32)> {
    spans.iter().map(|s| (s.0, s.1, s.2)).collect()
}

/// An array's row at one pitch: the row slides right as a whole until none of its
/// stubs meets an obstacle, so that its fingers keep their centroids
fn place_array(
    devs: &[&Device],
    x: i32,
    y: i32,
    avoid: &[(i32, i32, i32)],
    track_y: &BTreeMap<String, i32>,
    up: bool,
) -> Result<Vec<PlacedMos>, String> {
    let gate = devs.iter().map(|d| d.nets[1].as_str()).find(|n| !devs[0].nets.iter().any(|r| r == n)).unwrap_or("");
    for step in 0..SLIDE_STEPS {
        let x0 = x + step * tech::GRID;
        let free = place_row(devs, x0, y, &[], track_y, up)?;
        let placed = place_row(devs, x0, y, avoid, track_y, up)?;
        if placed.iter().zip(&free).all(|(a, b)| a.x == b.x) {
            return Ok(placed);
        }
    }
    Err(format!("biasgen: no place for the {gate} array within 20 um"))
}

/// Track heights of `nets` from `track0` up, one pitch apart
fn tracks_from(nets: &[String], track0: i32) -> BTreeMap<String, i32> {
    nets.iter().enumerate().map(|(i, n)| (n.clone(), track0 + i as i32 * PITCH)).collect()
}

/// Nets of a ladder row's tracks, in the order of the mirror's nets
fn band_nets(row: &[Device], order: &[String]) -> Vec<String> {
    let used = |n: &String| row.iter().any(|d| d.nets[0] == *n || d.nets[1] == *n);
    order.iter().filter(|n| used(n)).cloned().collect()
}

/// One row of a stack of rings, the ladder's or the capacitor's, with its sources
/// on the rung below and its channel of `slots` tracks above it, both inside the
/// band's ring on `ring_net`. Every ladder band gets the same slots, so the rows
/// lie evenly spaced and the array's symmetry holds in y too.
fn ladder_band(
    row: &[Device],
    order: &[String],
    slots: usize,
    inner_y0: i32,
    row_x0: i32,
    ring_net: &str,
    sheet: &mut Sheet,
) -> Result<Band, String> {
    let t = mos_template(&row[0])?;
    let row_y = inner_y0 + MARGIN - t.bbox.y0;
    let track0 = row_y + t.bbox.y1 + MARGIN + TRACK_W / 2;
    let nets = band_nets(row, order);
    let track_y = tracks_from(&nets, track0);

    let refs: Vec<&Device> = row.iter().collect();
    let placed = place_row(&refs, row_x0, row_y, &[], &track_y, true)?;
    let mut spans = Vec::new();
    for pm in &placed {
        draw_mos(pm, ring_net, inner_y0 - RING_W, &track_y, sheet, &mut spans)?;
    }
    let last = track0 + (slots as i32 - 1) * PITCH;
    Ok(Band { inner: (inner_y0, last + TRACK_W / 2 + MARGIN), track_y, spans, right: row_right(&placed) })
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
    let fit = (room - one.bbox.width()).div_euclid(one.p) + 1;
    let rows = n.div_ceil(fit.max(1) as usize);
    Ok((0..rows).map(|r| part(format!("{}_{}", cap.name, r + 1), n / rows + usize::from(r < n % rows))).collect())
}

//---- rows above the ladder ---------------------------------------------------

/// The top NMOS row: the VBF and VBR mirrors' arrays with their dummies, then the
/// other NMOS
fn top_nmos(g: &Groups) -> Result<Vec<Device>, String> {
    let mut row = Vec::new();
    for sink in g.sinks.iter().filter(|s| !s.is_empty()) {
        row.extend(array_rows(sink, "VSS", None)?.remove(0));
    }
    row.extend(g.nmos.iter().map(|d| (*d).clone()));
    Ok(row)
}

/// Channel A's nets: those of the top NMOS row and the PMOS row but the supplies,
/// and a port that no device reaches, for its pin
fn channel_nets(cell: &Cell, upper: &[&Device], ladder: &[String], diode: &[&Device]) -> Vec<String> {
    let supply = |n: &String| n == "VDD" || n == "VSS";
    let mut used: Vec<String> = upper.iter().flat_map(|d| d.nets[..3].iter().cloned()).filter(|n| !supply(n)).collect();
    let reached = |p: &String| used.contains(p) || ladder.contains(p) || diode.iter().any(|d| d.nets.contains(p));
    let loose: Vec<String> = cell.ports.iter().filter(|p| *p != "VDD" && *p != "VSS" && !reached(p)).cloned().collect();
    used.extend(loose);
    let mut nets: Vec<String> = BIASGEN_TRACKS.iter().map(|s| s.to_string()).filter(|n| used.contains(n)).collect();
    for n in used {
        if !nets.contains(&n) {
            nets.push(n);
        }
    }
    nets
}

/// Bottom up from the ladder's top at `y0`: the top NMOS row as the ladder's last
/// band, channel A above its ring, the PMOS row in its ntap rings, channel B and
/// the VB diode's row in its ntap ring, its NWell NW.b1 clear of the PMOS wells
fn frame(top_row: &[Device], prow: &[&Device], channel: &[String], diode: &[Device], y0: i32) -> Result<Frame, String> {
    let extent = |devs: &[&Device]| -> Result<(i32, i32), String> {
        let temps = devs.iter().map(|d| mos_template(d)).collect::<Result<Vec<_>, _>>()?;
        Ok((temps.iter().map(|t| t.bbox.y0).min().unwrap(), temps.iter().map(|t| t.bbox.y1).max().unwrap()))
    };
    let (n_lo, n_hi) = extent(&top_row.iter().collect::<Vec<_>>())?;
    let nrow_y = y0 + MARGIN - n_lo;
    let top = (y0, nrow_y + n_hi + MARGIN);

    // channel A and the PMOS row
    let track0 = top.1 + RING_W + MARGIN + TRACK_W / 2;
    let track_y = tracks_from(channel, track0);
    let last_track = track0 + (channel.len() as i32 - 1) * PITCH;
    let ntap_inner_y0 = last_track + TRACK_W / 2 + MARGIN + tech::NW_ENC_NTIE + RING_W;
    let (p_lo, p_hi) = extent(prow)?;
    let prow_y = ntap_inner_y0 + MARGIN - p_lo;
    let ntap_inner = (ntap_inner_y0, prow_y + p_hi + MARGIN);

    // channel B and the diode's row
    let well_top = ntap_inner.1 + RING_W + NW_ENC;
    let mut nets: Vec<String> = Vec::new();
    for d in diode {
        for n in &d.nets[..2] {
            if n != "VDD" && !nets.contains(n) {
                nets.push(n.clone());
            }
        }
    }
    let track0 = well_top + MARGIN + TRACK_W / 2;
    let diode_track_y = tracks_from(&nets, track0);
    let last_track = track0 + (nets.len() as i32 - 1) * PITCH;
    let well_bottom = (last_track + TRACK_W / 2 + MARGIN).max(well_top + WELL_GAP);
    let diode_inner_y0 = well_bottom + NW_ENC + RING_W;
    let (d_lo, d_hi) = extent(&diode.iter().collect::<Vec<_>>())?;
    let diode_y = diode_inner_y0 + MARGIN - d_lo;
    let diode_inner = (diode_inner_y0, diode_y + d_hi + MARGIN);
    Ok(Frame { top, nrow_y, track_y, ntap_inner, prow_y, diode_track_y, diode_inner, diode_y })
}

/// The PMOS row: the VDD ring with the VBP mirror's array and the other PMOS, then
/// each well of its own, NW.b1 apart. Returns each ring's net and outer edge.
fn pmos_row(
    g: &Groups,
    f: &Frame,
    left: i32,
    avoid: &mut Vec<(i32, i32, i32)>,
    sheet: &mut Sheet,
    spans: &mut Vec<StubSpan>,
) -> Result<Vec<(String, Rect)>, String> {
    let ring_y = f.ntap_inner.0 - RING_W;
    let array = array_rows(&g.pmos_mirror, "VDD", None)?.remove(0);
    let mut rings = Vec::new();
    let mut groups: Vec<(String, Vec<Device>)> = vec![("VDD".into(), g.pmos.iter().map(|d| (*d).clone()).collect())];
    groups.extend(g.wells.iter().map(|(n, devs)| (n.clone(), devs.iter().map(|d| (*d).clone()).collect())));
    let mut ring_x0 = left;
    for (net, devs) in &groups {
        let mut placed = Vec::new();
        let mut x = ring_x0 + RING_W + MARGIN;
        if net == "VDD" {
            placed = place_array(&array.iter().collect::<Vec<_>>(), x, f.prow_y, avoid, &f.track_y, false)?;
            x = row_right(&placed) + DEVICE_GAP;
        }
        let refs: Vec<&Device> = devs.iter().collect();
        placed.extend(place_row(&refs, x, f.prow_y, avoid, &f.track_y, false)?);
        let mut own = Vec::new();
        for pm in &placed {
            draw_mos(pm, net, ring_y, &f.track_y, sheet, &mut own)?;
        }
        if net != "VDD" && !placed.iter().any(|p| p.net(Term::S) == net) {
            return Err(format!("biasgen: the {net} well has no source on its net to tie its ring to"));
        }
        avoid.extend(stub_obstacles(&own));
        spans.extend(own);
        let inner = Rect::new(ring_x0 + RING_W, f.ntap_inner.0, row_right(&placed) + MARGIN, f.ntap_inner.1);
        let outer = ring(inner, false, &mut sheet.boxes);
        sheet.boxes.push((tech::NWELL, outer.grow(NW_ENC)));
        rings.push((net.clone(), outer));
        ring_x0 = outer.x1 + 2 * NW_ENC + WELL_GAP;
    }
    Ok(rings)
}

//---- routing -----------------------------------------------------------------

fn spine_x(i: usize) -> i32 {
    SPINE_X0 + i as i32 * PITCH
}

/// Metal3 spines in the left zone, one for each net of the ladder and the
/// capacitor, joining the net's tracks in every band and channel. Each is returned
/// as a span, for the pitch check and for the tracks to reach it.
fn spines(nets: &[String], bands: &[&Band], channels: &[&BTreeMap<String, i32>], sheet: &mut Sheet) -> Vec<StubSpan> {
    let mut out = Vec::new();
    for (i, net) in nets.iter().enumerate() {
        let mut ys: Vec<i32> = bands.iter().filter_map(|b| b.track_y.get(net).copied()).collect();
        ys.extend(channels.iter().filter_map(|c| c.get(net)));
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

/// Tracks of the ladder bands and of channel B. A port's lowest track reaches the
/// left edge with its pin unless channel A pins it.
fn band_tracks(
    cell: &Cell,
    bands: &[&Band],
    spines: &[StubSpan],
    channel: &BTreeMap<String, i32>,
    sheet: &mut Sheet,
) -> Result<Vec<String>, String> {
    let mut pinned: Vec<String> = Vec::new();
    for b in bands {
        for (net, &ty) in &b.track_y {
            let spans: Vec<StubSpan> = b.spans.iter().chain(spines).filter(|s| s.3 == *net).cloned().collect();
            let pin_here = cell.ports.contains(net) && !channel.contains_key(net) && !pinned.contains(net);
            if pin_here {
                pinned.push(net.clone());
            }
            draw_track("biasgen", net, ty, pin_here.then_some(0), &spans, &mut sheet.boxes, &mut sheet.labels)?;
        }
    }
    Ok(pinned)
}

/// Channel A's tracks, a port's with its pin at the left edge. A port that no
/// device reaches keeps a pin of its own.
fn channel_tracks(cell: &Cell, f: &Frame, spans: &[StubSpan], sheet: &mut Sheet) -> Result<Vec<String>, String> {
    let mut pinned = Vec::new();
    for (net, &ty) in &f.track_y {
        let is_port = cell.ports.iter().any(|p| p == net);
        if is_port && !spans.iter().any(|s| s.3 == *net) {
            let piece = Rect::new(0, ty - TRACK_W / 2, M2_PAD_LONG, ty + TRACK_W / 2);
            sheet.boxes.push((tech::METAL2, piece));
            pin(1, net, piece, &mut sheet.boxes, &mut sheet.labels);
        } else {
            draw_track("biasgen", net, ty, is_port.then_some(0), spans, &mut sheet.boxes, &mut sheet.labels)?;
        }
        if is_port {
            pinned.push(net.to_string());
        }
    }
    Ok(pinned)
}

//---- biasgen plan ------------------------------------------------------------

/// Bottom up: a ladder of p+ rings, one band for each row of the VBN mirror's
/// array and a top band for the VBF and VBR mirrors' arrays and the other NMOS;
/// channel A; the PMOS row with the VBP mirror's array in the VDD ring and the
/// wells of their own beside it; channel B, the VB diode between its dummies and
/// the MOS capacitor's rows in a stack of ntap rings. Every array keeps a dummy at
/// each end of a row, and Metal3 spines at the left join a net's tracks across
/// the bands and channels. Of the ladder's column counts, the one with the least
/// area is kept.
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
    let (rows, order) = ladder_rows(&g.ladder, cols)?;
    let mut spine_nets = order.clone();
    for cap in &g.caps {
        if !spine_nets.contains(&cap.nets[1]) {
            spine_nets.push(cap.nets[1].clone());
        }
    }
    let left = spine_x(spine_nets.len());
    let row_x0 = left + RING_W + MARGIN;
    let mut sheet = Sheet::default();

    // ladder bands
    let slots = rows.iter().map(|row| band_nets(row, &order).len()).max().unwrap();
    let mut bands: Vec<Band> = Vec::new();
    let mut y0 = 0;
    for row in &rows {
        let band = ladder_band(row, &order, slots, y0, row_x0, "VSS", &mut sheet)?;
        y0 = band.inner.1 + RING_W;
        bands.push(band);
    }

    // the frame above the ladder
    let top_row = top_nmos(g)?;
    let mut prow: Vec<&Device> = g.pmos_mirror.iter().chain(&g.pmos).copied().collect();
    prow.extend(g.wells.iter().flat_map(|(_, devs)| devs.iter().copied()));
    let mut upper: Vec<&Device> = top_row.iter().chain(prow.iter().copied()).collect();
    upper.extend(g.caps.iter().copied());
    let channel = channel_nets(cell, &upper, &order, &g.diode);
    if g.diode.len() > 1 {
        return Err(format!("biasgen: {} and {} both claim the VB diode's row", g.diode[0].name, g.diode[1].name));
    }
    let diode = dummied(g.diode[0], "VDD")?;
    let f = frame(&top_row, &prow, &channel, &diode, y0)?;

    // top NMOS row, PMOS row and the diode's row
    let mut spans = Vec::new();
    let refs: Vec<&Device> = top_row.iter().collect();
    let nplaced = place_row(&refs, row_x0, f.nrow_y, &[], &f.track_y, true)?;
    for pm in &nplaced {
        draw_mos(pm, "VSS", f.top.0 - RING_W, &f.track_y, &mut sheet, &mut spans)?;
    }
    bands.push(Band { inner: f.top, track_y: BTreeMap::new(), spans: Vec::new(), right: row_right(&nplaced) });
    let mut avoid = stub_obstacles(&spans);
    let wells = pmos_row(g, &f, left, &mut avoid, &mut sheet, &mut spans)?;
    let mut diode_spans = Vec::new();
    let placed = place_row(&diode.iter().collect::<Vec<_>>(), row_x0, f.diode_y, &[], &f.diode_track_y, false)?;
    for pm in &placed {
        draw_mos(pm, "VDD", f.diode_inner.0 - RING_W, &f.diode_track_y, &mut sheet, &mut diode_spans)?;
    }

    // the capacitor's rows over the diode, no wider than the rows below
    let ladder_x1 = bands.iter().map(|b| b.right).max().unwrap() + MARGIN;
    let cell_x1 = wells.iter().map(|w| w.1.x1).fold(ladder_x1 + RING_W, i32::max);
    let mut caps: Vec<Band> = Vec::new();
    let mut cap_y0 = f.diode_inner.1 + RING_W;
    for cap in &g.caps {
        let gate = [cap.nets[1].clone()];
        for row in cap_rows(cap, cell_x1 - RING_W - MARGIN - row_x0)? {
            let band = ladder_band(&[row], &gate, 1, cap_y0, row_x0, "VDD", &mut sheet)?;
            cap_y0 = band.inner.1 + RING_W;
            caps.push(band);
        }
    }

    // rings: the p+ ladder, the diode's and the capacitor's rings tied down to the VDD ring
    let rung = |b: &Band, x1: i32| Rect::new(left + RING_W, b.inner.0, x1, b.inner.1);
    let rungs: Vec<Rect> = bands.iter().map(|b| ring(rung(b, ladder_x1), true, &mut sheet.boxes)).collect();
    let ladder = rungs.iter().fold(rungs[0], |a, r| a.union(r));
    let stack_x1 = caps.iter().map(|b| b.right).fold(row_right(&placed), i32::max) + MARGIN;
    let diode_inner = Rect::new(left + RING_W, f.diode_inner.0, stack_x1, f.diode_inner.1);
    let mut stack = ring(diode_inner, false, &mut sheet.boxes);
    for b in &caps {
        stack = stack.union(&ring(rung(b, stack_x1), false, &mut sheet.boxes));
    }
    sheet.boxes.push((tech::NWELL, stack.grow(NW_ENC)));
    let vdd_ring = wells[0].1;
    sheet.boxes.push((tech::METAL1, Rect::new(left, vdd_ring.y1 - RING_W, left + RING_W, stack.y0 + RING_W)));

    // spines, tracks and pins
    let mut maps: Vec<&BTreeMap<String, i32>> = vec![&f.track_y, &f.diode_track_y];
    maps.extend(caps.iter().map(|b| &b.track_y));
    let ladder_bands: Vec<&Band> = bands.iter().collect();
    let spine_spans = spines(&spine_nets, &ladder_bands, &maps, &mut sheet);
    spans.extend(spine_spans.iter().filter(|s| f.track_y.contains_key(&s.3)).cloned());
    diode_spans.extend(spine_spans.iter().filter(|s| f.diode_track_y.contains_key(&s.3)).cloned());
    let mut all_spans: Vec<StubSpan> = bands.iter().chain(&caps).flat_map(|b| b.spans.iter().cloned()).collect();
    all_spans.extend(spans.iter().cloned());
    all_spans.extend(diode_spans.iter().cloned());
    all_spans.extend(spine_spans.iter().cloned());
    check_stub_pitch("biasgen", &all_spans)?;
    let diode_band = Band { inner: f.diode_inner, track_y: f.diode_track_y.clone(), spans: diode_spans, right: 0 };
    let track_bands: Vec<&Band> = bands.iter().chain([&diode_band]).chain(&caps).collect();
    let mut ports = band_tracks(cell, &track_bands, &spine_spans, &f.track_y, &mut sheet)?;
    ports.extend(channel_tracks(cell, &f, &spans, &mut sheet)?);
    ring_pin("VSS", ladder, &mut sheet.boxes, &mut sheet.labels);
    ring_pin("VDD", vdd_ring, &mut sheet.boxes, &mut sheet.labels);
    ports.extend(["VSS".to_string(), "VDD".to_string()]);
    if let Some(p) = cell.ports.iter().find(|p| !ports.contains(p)) {
        return Err(format!("biasgen: port {p} has no pin"));
    }

    let mut extent = ladder.grow(tech::PSD_ENC_PACT_PWELL).union(&stack.grow(NW_ENC));
    for (_, outer) in &wells {
        extent = extent.union(&outer.grow(NW_ENC));
    }
    finish_plan(&cell.name, extent, sheet.placements, sheet.boxes, sheet.labels, ports)
}
