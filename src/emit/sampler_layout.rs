//------------------------------------------------------------------------------
// sampler_layout.rs  sampler floorplan, wells and hold capacitor array
//------------------------------------------------------------------------------

use super::geometry::{
    Label, LayoutPlan, MARGIN, PITCH, PlacedMos, Placement, RING_W, Rect, StubSpan, TRACK_W, Term, check_stub_pitch,
    cmim_array, cmim_side, cmim_units, draw_track, finish_plan, grid_slots, land_top_plate, mos_placement,
    mos_template, place_row, ring, ring_pin, source_strap, square_cols, stub_to_track, vss_stack_sites, vss_stacks,
};
use crate::size::{Cell, Device, MODEL_CMIM, MODEL_NMOS, MODEL_PMOS, Sizes, SwitchStyle};
use crate::tech::{self, Layer};
use std::collections::BTreeMap;

//---- floorplan ---------------------------------------------------------------

/// Channel tracks, bottom up, NMOS-only nets low and PMOS-only nets high. HOLD lies
/// under the Chold array between VBF, a quiet bias, and OUT, which follows HOLD, so
/// that INT's reset step and X's swing reach the held charge through the least
/// track coupling.
pub const SAMPLER_TRACKS: [&str; 11] = ["Y", "EN", "PHS", "INT", "VBF", "HOLD", "OUT", "X", "COL", "SELN", "PHSN"];

#[rustfmt::skip]
const LEFT_ZONE: i32 = 2400; // pins and the HOLD landing
#[rustfmt::skip]
const WELL_GAP:  i32 = 1800; // NW.b1  PWell between NWells on different nets
#[rustfmt::skip]
const NW_ENC:    i32 = tech::NW_ENC_NTIE + 60; // NWell past an ntap ring

/// The sampler's devices by where they go
struct Groups<'a> {
    nmos: Vec<&'a Device>,
    /// PMOS by well net, the VDD well first
    wells: Vec<(String, Vec<&'a Device>)>,
    chold: &'a Device,
}

/// Vertical frame: ring edges, rows and tracks
struct Frame {
    ptap_inner: (i32, i32),
    ntap_inner: (i32, i32),
    prow_y: i32,
    /// the channel's tracks, bottom up
    tracks: Vec<&'static str>,
    track_y: BTreeMap<String, i32>,
}

/// What the plan has drawn so far
#[derive(Default)]
struct Sheet {
    placements: Vec<Placement>,
    boxes: Vec<(Layer, Rect)>,
    labels: Vec<Label>,
    spans: Vec<StubSpan>,
}

fn groups(cell: &Cell) -> Result<Groups<'_>, String> {
    let mut nmos = Vec::new();
    let mut wells: Vec<(String, Vec<&Device>)> = vec![("VDD".into(), Vec::new())];
    let mut chold = None;
    for d in &cell.devices {
        let bulk = d.nets.get(3).cloned().unwrap_or_default();
        match d.model.as_str() {
            MODEL_NMOS if bulk == "VSS" => nmos.push(d),
            MODEL_PMOS => match wells.iter_mut().find(|(net, _)| *net == bulk) {
                Some((_, devs)) => devs.push(d),
                None => wells.push((bulk, vec![d])),
            },
            MODEL_CMIM if chold.is_none() => chold = Some(d),
            _ => {
                return Err(format!(
                    "sampler: {} ({} on {}) has no place in the floorplan",
                    d.name,
                    d.model,
                    d.nets.join(" ")
                ));
            }
        }
    }
    wells.retain(|(_, devs)| !devs.is_empty());
    let chold = chold.ok_or("sampler: no cmim for Chold")?;
    if nmos.is_empty() || wells.is_empty() {
        return Err("sampler: needs an NMOS row and at least one PMOS".into());
    }
    Ok(Groups { nmos, wells, chold })
}

/// Bottom up: the NMOS row in its ptap ring, the channel, the PMOS wells in their
/// ntap rings.
fn frame(g: &Groups, tracks: Vec<&'static str>) -> Result<Frame, String> {
    let ntemps = g.nmos.iter().map(|d| mos_template(d)).collect::<Result<Vec<_>, _>>()?;
    let pdevs = g.wells.iter().flat_map(|(_, devs)| devs.iter());
    let ptemps = pdevs.map(|d| mos_template(d)).collect::<Result<Vec<_>, _>>()?;
    let n_lo = ntemps.iter().map(|t| t.bbox.y0).min().unwrap();
    let n_hi = ntemps.iter().map(|t| t.bbox.y1).max().unwrap();
    let ptap_inner = (n_lo - MARGIN, n_hi + MARGIN);

    let track0 = ptap_inner.1 + RING_W + MARGIN + TRACK_W / 2;
    let track_y: BTreeMap<String, i32> =
        tracks.iter().enumerate().map(|(i, n)| (n.to_string(), track0 + i as i32 * PITCH)).collect();
    let last_track = track0 + (tracks.len() as i32 - 1) * PITCH;

    let ntap_inner_y0 = last_track + TRACK_W / 2 + MARGIN + tech::NW_ENC_NTIE + RING_W;
    let p_lo = ptemps.iter().map(|t| t.bbox.y0).min().unwrap();
    let p_hi = ptemps.iter().map(|t| t.bbox.y1).max().unwrap();
    let prow_y = ntap_inner_y0 + MARGIN - p_lo;
    Ok(Frame { ptap_inner, ntap_inner: (ntap_inner_y0, prow_y + p_hi + MARGIN), prow_y, tracks, track_y })
}

//---- devices -----------------------------------------------------------------

/// A placed MOS: its shapes, a stub from each terminal to its track, and a Metal1
/// strap from the source bar to the ring at `ring_y` where the source is the ring's
/// net. Returns whether it strapped.
fn draw_mos(
    pm: &PlacedMos,
    ring_net: &str,
    ring_y: i32,
    track_y: &BTreeMap<String, i32>,
    sheet: &mut Sheet,
) -> Result<bool, String> {
    sheet.placements.push(mos_placement(pm));
    for (layer, r) in &pm.t.boxes {
        sheet.boxes.push((*layer, r.shift(pm.x, pm.y)));
    }
    let mut strapped = false;
    for term in [Term::D, Term::G, Term::S] {
        let net = pm.net(term).to_string();
        let (x, y) = pm.stub(term);
        let tied = term == Term::S && net == ring_net;
        if tied {
            sheet.boxes.push((tech::METAL1, source_strap(pm, ring_y)));
            strapped = true;
        }
        if let Some(&ty) = track_y.get(&net) {
            stub_to_track(x, y, ty, &mut sheet.boxes);
            sheet.spans.push((x, y.min(ty), y.max(ty), net));
        } else if !tied {
            return Err(format!("sampler: {}.{:?} on net {net} has no route", pm.dev.name, term));
        }
    }
    Ok(strapped)
}

/// Stubs of placed devices, as obstacles for the next row
fn stub_obstacles(placed: &[PlacedMos], track_y: &BTreeMap<String, i32>) -> Vec<(i32, i32, i32)> {
    let mut out = Vec::new();
    for pm in placed {
        for term in [Term::D, Term::G, Term::S] {
            if let Some(&ty) = track_y.get(pm.net(term)) {
                let (x, y) = pm.stub(term);
                out.push((x, y.min(ty), y.max(ty)));
            }
        }
    }
    out
}

/// The NMOS row in its ptap ring, whose ring the caller closes once the PMOS
/// wells have set the width. Returns the row's right edge.
fn nmos_row(g: &Groups, f: &Frame, sheet: &mut Sheet) -> Result<(Vec<PlacedMos>, i32), String> {
    let row_x0 = LEFT_ZONE + RING_W + MARGIN;
    let placed = place_row(&g.nmos, row_x0, 0, &[], &f.track_y, true)?;
    let ring_y = f.ptap_inner.0 - RING_W;
    for pm in &placed {
        draw_mos(pm, "VSS", ring_y, &f.track_y, sheet)?;
    }
    let right = placed.iter().map(|p| p.x + p.t.bbox.x1).max().unwrap();
    Ok((placed, right))
}

/// The PMOS wells left to right, each in its own ntap ring and NWell tied to its
/// net, NW.b1 apart. Returns the outer ring of each well.
fn pmos_wells(
    g: &Groups,
    f: &Frame,
    avoid: &[(i32, i32, i32)],
    sheet: &mut Sheet,
) -> Result<Vec<(String, Rect)>, String> {
    let mut rings = Vec::new();
    let mut ring_x0 = LEFT_ZONE;
    let ring_y = f.ntap_inner.0 - RING_W;
    for (net, devs) in &g.wells {
        let placed = place_row(devs, ring_x0 + RING_W + MARGIN, f.prow_y, avoid, &f.track_y, false)?;
        let mut strapped = false;
        for pm in &placed {
            strapped |= draw_mos(pm, net, ring_y, &f.track_y, sheet)?;
        }
        if !strapped && net != "VDD" {
            return Err(format!("sampler: the {net} well has no source on its net to tie its ring to"));
        }
        let right = placed.iter().map(|p| p.x + p.t.bbox.x1).max().unwrap();
        let inner = Rect::new(ring_x0 + RING_W, f.ntap_inner.0, right + MARGIN, f.ntap_inner.1);
        let outer = ring(inner, false, &mut sheet.boxes);
        sheet.boxes.push((tech::NWELL, outer.grow(NW_ENC)));
        rings.push((net.clone(), outer));
        ring_x0 = outer.x1 + 2 * NW_ENC + WELL_GAP;
    }
    Ok(rings)
}

//---- hold capacitor ----------------------------------------------------------

/// Chold as a near-square array of its m unit cmims from (x0, y0) under one VSS
/// Metal5 plate; the caller joins their TopMetal1 plates. Returns the MIM extent.
fn chold_array(d: &Device, x0: i32, y0: i32, sheet: &mut Sheet) -> Result<Rect, String> {
    let m = cmim_units("sampler", d)?;
    let (w, l) = cmim_side("sampler", d)?;
    let slots = grid_slots(m, square_cols(m), x0, y0, w, l);
    let mim = cmim_array("sampler", d, &slots, &mut sheet.placements)?;
    sheet.boxes.push((tech::METAL5, mim.grow(tech::M5_ENC_MIM)));
    Ok(mim)
}

/// Stack sites on the ptap ring's left side under the plate, 1 um apart. No stub
/// crosses that side, so they are free wherever the top side is crowded.
fn left_stack_sites(ptap_outer: Rect, plate: Rect) -> Vec<(i32, i32)> {
    let x = ptap_outer.x0 + RING_W / 2;
    let inner = ptap_outer.grow(-RING_W);
    (0..)
        .map(|i| inner.y0 + 400 + i * 1000)
        .take_while(|&y| y + 400 <= inner.y1)
        .filter(|&y| x - 400 > plate.x0 && y - 400 > plate.y0 && y + 400 < plate.y1)
        .map(|y| (x, y))
        .collect()
}

//---- sampler plan ------------------------------------------------------------

/// The NMOS row (SSN, MG, MK) in a ptap ring, a channel of Metal2 tracks reached
/// by Metal3 stubs, and the PMOS row: the VDD well (SSP, MS, SM) and MF's well tied
/// to OUT, each in its own ntap ring. The Chold array lies over it from the left
/// edge, its VSS plate on stacks from the ptap ring and its HOLD plates joined on
/// TopMetal1 and brought down at the left. Where the sizes draw SS as an NMOS
/// alone, SSP and the PHSN track are left out.
pub fn plan_sampler(cell: &Cell, sizes: &Sizes) -> Result<LayoutPlan, String> {
    let g = groups(cell)?;
    let tracks = match sizes.switch_style("SS")? {
        SwitchStyle::Gate => SAMPLER_TRACKS.to_vec(),
        SwitchStyle::NmosOnly => SAMPLER_TRACKS.iter().copied().filter(|t| *t != "PHSN").collect(),
    };
    let f = frame(&g, tracks)?;
    let mut sheet = Sheet::default();

    // rows and rings
    let (nplaced, n_right) = nmos_row(&g, &f, &mut sheet)?;
    let wells = pmos_wells(&g, &f, &stub_obstacles(&nplaced, &f.track_y), &mut sheet)?;
    check_stub_pitch("sampler", &sheet.spans)?;
    let p_right = wells.iter().map(|(_, r)| r.x1).max().unwrap();
    let ptap_x1 = (n_right + MARGIN).max(p_right - RING_W);
    let ptap_inner = Rect::new(LEFT_ZONE + RING_W, f.ptap_inner.0, ptap_x1, f.ptap_inner.1);
    let ptap_outer = ring(ptap_inner, true, &mut sheet.boxes);

    // Chold, its landing and its plate stacks
    let mim = chold_array(g.chold, LEFT_ZONE, ptap_outer.y0 + tech::M5_ENC_MIM, &mut sheet)?;
    let tm1 = land_top_plate("sampler", "HOLD", f.track_y["HOLD"], mim, mim.x1 + 40, &mut sheet.boxes)?;
    let plate = mim.grow(tech::M5_ENC_MIM);
    let mut sites = left_stack_sites(ptap_outer, plate);
    sites.extend(vss_stack_sites(ptap_outer, plate, &sheet.spans));
    vss_stacks("sampler", &sites, &mut sheet.boxes)?;

    // tracks and pins
    let ports = pins(cell, &f, ptap_outer, &wells, &mut sheet)?;
    let mut extent = ptap_outer.grow(tech::PSD_ENC_PACT_PWELL).union(&plate).union(&tm1);
    for (_, outer) in &wells {
        extent = extent.union(&outer.grow(NW_ENC));
    }
    extent = extent.union(&Rect::new(0, extent.y0, 1, extent.y1));
    finish_plan(&cell.name, extent, sheet.placements, sheet.boxes, sheet.labels, ports)
}

/// Channel tracks, a port's with its pin at the left edge, and the supply pins on
/// the rings. Every port of the cell must have a pin.
fn pins(
    cell: &Cell,
    f: &Frame,
    ptap_outer: Rect,
    wells: &[(String, Rect)],
    sheet: &mut Sheet,
) -> Result<Vec<String>, String> {
    let mut ports = Vec::new();
    for &net in &f.tracks {
        let is_port = cell.ports.iter().any(|p| p == net);
        let pin_x0 = if is_port { Some(0) } else { None };
        draw_track("sampler", net, f.track_y[net], pin_x0, &sheet.spans, &mut sheet.boxes, &mut sheet.labels)?;
        if is_port {
            ports.push(net.to_string());
        }
    }
    ring_pin("VSS", ptap_outer, &mut sheet.boxes, &mut sheet.labels);
    ports.push("VSS".into());
    let (_, vdd_ring) = wells.iter().find(|(net, _)| net == "VDD").ok_or("sampler: no VDD well")?;
    ring_pin("VDD", *vdd_ring, &mut sheet.boxes, &mut sheet.labels);
    ports.push("VDD".into());
    if let Some(p) = cell.ports.iter().find(|p| !ports.contains(p)) {
        return Err(format!("sampler: port {p} has no pin"));
    }
    Ok(ports)
}
