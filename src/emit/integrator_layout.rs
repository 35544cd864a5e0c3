//------------------------------------------------------------------------------
// integrator_layout.rs  integrator plan: two rows about a channel, Cint over them
//------------------------------------------------------------------------------

use super::geometry::*;
use crate::size::{Cell, Device, MODEL_CMIM, MODEL_NMOS, MODEL_PMOS, SWITCHES, Sizes, SwitchStyle};
use crate::tech::{self, Layer};
use std::collections::BTreeMap;

//---- integrator plan ---------------------------------------------------------

/// Channel tracks, bottom up: NMOS-only nets, then the nets both rows share, then
/// PMOS-only nets; the quiet bias nets VCAS and VB sit between the clocks and D/INT.
pub const TRACKS: [&str; 13] =
    ["S1", "D1", "PHA", "PHB", "PHR", "VCAS", "D", "INT", "VRST", "VB", "PHAN", "PHBN", "PHRN"];

/// Bottom up: the NMOS row in a ptap ring, a channel of Metal2 tracks (one a
/// net, reached by Metal3 stubs) and the PMOS row in an ntap ring inside one
/// NWell. Cint lies over it from the left edge: its Metal5 VSS plate covers the
/// devices up to the plate's width, G among them, and its TopMetal1 INT plate comes
/// down at the left through a Metal5 island. A switch that the sizes draw as an
/// NMOS alone has no PMOS and no complementary clock track.
pub fn plan_integrator(cell: &Cell, sizes: &Sizes) -> Result<LayoutPlan, String> {
    let find = |n: &str| cell.devices.iter().find(|d| d.name == n).ok_or_else(|| format!("integrator: no device {n}"));
    let nrow: Vec<&Device> = ["M1", "M2", "SAN", "SBN", "SRN"].iter().map(|n| find(n)).collect::<Result<_, _>>()?;

    // PMOS switches at the left: their stubs come down over M1, whose own stubs end on
    // the lowest tracks, so no stub slides the long MB to the right.
    let mut pnames = Vec::new();
    let mut unused = Vec::new();
    for (name, _, clock_n) in SWITCHES.iter().filter(|s| s.1 == "integrator") {
        match sizes.switch_style(name)? {
            SwitchStyle::Gate => pnames.push(format!("{name}P")),
            SwitchStyle::NmosOnly => unused.push(*clock_n),
        }
    }
    pnames.push("MB".to_string());
    let prow: Vec<&Device> = pnames.iter().map(|n| find(n)).collect::<Result<_, _>>()?;
    let tracks: Vec<&str> = TRACKS.iter().copied().filter(|t| !unused.contains(t)).collect();
    let cint = find("Cint")?;

    // model checks
    for d in &nrow {
        if d.model != MODEL_NMOS {
            return Err(format!("integrator: {} must be {MODEL_NMOS}", d.name));
        }
    }
    for d in &prow {
        if d.model != MODEL_PMOS {
            return Err(format!("integrator: {} must be {MODEL_PMOS}", d.name));
        }
    }
    if cint.model != MODEL_CMIM {
        return Err(format!("integrator: Cint must be {MODEL_CMIM}"));
    }

    // vertical frame, NMOS Activ bottom at y = 0
    let ntemps: Vec<MosTemplate> = nrow.iter().map(|d| mos_template(d)).collect::<Result<_, _>>()?;
    let ptemps: Vec<MosTemplate> = prow.iter().map(|d| mos_template(d)).collect::<Result<_, _>>()?;
    let n_lo = ntemps.iter().map(|t| t.bbox.y0).min().unwrap();
    let n_hi = ntemps.iter().map(|t| t.bbox.y1).max().unwrap();
    // M1's G pin: a Metal3 pad over M1's gate stub, so the top of the NMOS group is
    // at least one pad above it.
    let n_hi = n_hi.max(ntemps[0].stubs[&Term::G].1 + PITCH + PAD / 2);
    let ptap_inner_y0 = n_lo - MARGIN;
    let ptap_inner_y1 = n_hi + MARGIN;
    let ptap_outer_y1 = ptap_inner_y1 + RING_W;
    let track0 = ptap_outer_y1 + MARGIN + TRACK_W / 2;
    let mut track_y: BTreeMap<String, i32> = BTreeMap::new();
    for (i, n) in tracks.iter().enumerate() {
        track_y.insert(n.to_string(), track0 + i as i32 * PITCH);
    }
    let last_track = track0 + (tracks.len() as i32 - 1) * PITCH;
    let ntap_outer_y0 = last_track + TRACK_W / 2 + MARGIN + tech::NW_ENC_NTIE;
    let ntap_inner_y0 = ntap_outer_y0 + RING_W;
    let p_lo = ptemps.iter().map(|t| t.bbox.y0).min().unwrap();
    let p_hi = ptemps.iter().map(|t| t.bbox.y1).max().unwrap();
    let prow_y = ntap_inner_y0 + MARGIN - p_lo;
    let ntap_inner_y1 = prow_y + p_hi + MARGIN;

    // horizontal frame, pins and INT landing at the left
    let left_zone = 2400;
    let row_x0 = left_zone + RING_W + MARGIN;

    let nplaced = place_row(&nrow, row_x0, 0, &[], &track_y, true)?;
    // NMOS stubs for the PMOS row to avoid
    let mut avoid = Vec::new();
    for pm in &nplaced {
        for term in [Term::D, Term::G, Term::S] {
            if let Some(&ty) = track_y.get(pm.net(term)) {
                let (x, y) = pm.stub(term);
                avoid.push((x, y.min(ty), y.max(ty)));
            }
        }
    }
    let pplaced = place_row(&prow, row_x0, prow_y, &avoid, &track_y, false)?;

    let mut boxes: Vec<(Layer, Rect)> = Vec::new();
    let mut labels: Vec<Label> = Vec::new();
    let mut placements = Vec::new();

    let n_right = nplaced.iter().map(|p| p.x + p.t.bbox.x1).max().unwrap();
    let p_right = pplaced.iter().map(|p| p.x + p.t.bbox.x1).max().unwrap();
    let right = n_right.max(p_right);

    // devices, terminal shapes and stubs
    let mut stub_spans: Vec<StubSpan> = Vec::new();
    for pm in nplaced.iter().chain(pplaced.iter()) {
        placements.push(mos_placement(pm));
        for (ly, r) in &pm.t.boxes {
            boxes.push((*ly, r.shift(pm.x, pm.y)));
        }
        for term in [Term::D, Term::G, Term::S] {
            let net = pm.net(term).to_string();
            let (x, y) = pm.stub(term);
            if let Some(&ty) = track_y.get(&net) {
                stub_to_track(x, y, ty, &mut boxes);
                stub_spans.push((x, y.min(ty), y.max(ty), net));
            } else if net == "VDD" && pm.t.pmos && term == Term::S {
                // MB's source: a Metal1 strap from its source bar down to the ntap ring.
                boxes.push((tech::METAL1, source_strap(pm, ntap_outer_y0)));
            } else if net == "G" {
                boxes.push((tech::VIA2, Rect::centred(x, y, tech::VIA_SIZE, tech::VIA_SIZE)));
                // M1's gate: the G pin, a Metal3 pad one pitch above the gate stub.
                boxes.push((
                    tech::METAL3,
                    Rect::new(x - TRACK_W / 2, y - PAD / 2, x + TRACK_W / 2, y + PITCH + PAD / 2),
                ));
                pin(2, "G", Rect::centred(x, y + PITCH, TRACK_W, PAD), &mut boxes, &mut labels);
            } else {
                return Err(format!("integrator: {}.{:?} on net {net} has no route", pm.dev.name, term));
            }
        }
    }
    check_stub_pitch("integrator", &stub_spans)?;

    // guard rings
    let ring_x0 = left_zone;
    let ring_x1 = right + MARGIN;
    let ptap_inner = Rect::new(ring_x0 + RING_W, ptap_inner_y0, ring_x1, ptap_inner_y1);
    let ptap_outer = ring(ptap_inner, true, &mut boxes);
    let ntap_inner = Rect::new(ring_x0 + RING_W, ntap_inner_y0, ring_x1, ntap_inner_y1);
    let ntap_outer = ring(ntap_inner, false, &mut boxes);
    boxes.push((tech::NWELL, ntap_outer.grow(tech::NW_ENC_NTIE + 60)));
    ring_pin("VSS", ptap_outer, &mut boxes, &mut labels);
    ring_pin("VDD", ntap_outer, &mut boxes, &mut labels);

    // channel tracks, left edge to last stub
    let pin_x0 = 0;
    for n in &tracks {
        draw_track("integrator", n, track_y[*n], Some(pin_x0), &stub_spans, &mut boxes, &mut labels)?;
    }

    // Cint's unit array from the left: MIM from x = left_zone, bottom at the ptap ring's
    // bottom plus the Metal5 enclosure, so the VSS plate reaches down over the NMOS
    // row and G.
    let m = cmim_units("integrator", cint)?;
    let (w, l) = cmim_side("integrator", cint)?;
    let slots = grid_slots(m, square_cols(m), left_zone, ptap_outer.y0 + tech::M5_ENC_MIM, w, l);
    let mim = cmim_array("integrator", cint, &slots, &mut placements)?;
    let plate = mim.grow(tech::M5_ENC_MIM);
    boxes.push((tech::METAL5, plate));
    let tm1 = land_top_plate("integrator", "INT", track_y["INT"], mim, mim.x1 + 40, &mut boxes)?;
    vss_stacks("integrator", &vss_stack_sites(ptap_outer, plate, &stub_spans), &mut boxes)?;

    // boundary on the grid
    let mut bb = ntap_outer.grow(tech::NW_ENC_NTIE + 60).union(&ptap_outer.grow(tech::PSD_ENC_PACT_PWELL));
    bb = bb.union(&plate).union(&tm1).union(&Rect::new(pin_x0, bb.y0, pin_x0 + 1, bb.y1));
    let mut ports: Vec<String> = tracks.iter().map(|s| s.to_string()).collect();
    ports.extend(["G", "VDD", "VSS"].iter().map(|s| s.to_string()));
    if let Some(p) = cell.ports.iter().find(|p| !ports.contains(p)) {
        return Err(format!("integrator: port {p} has no pin"));
    }
    if let Some(p) = ports.iter().find(|p| !cell.ports.contains(p)) {
        return Err(format!("integrator: pin {p} is no port of the cell"));
    }
    finish_plan(&cell.name, bb, placements, boxes, labels, ports)
}
