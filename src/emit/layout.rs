//------------------------------------------------------------------------------
// layout.rs  layout dispatch by cell, placement check and GDS assembly
//------------------------------------------------------------------------------

pub use super::geometry::{Label, LayoutPlan, Placement, Rect};
use crate::size::{Cell, Sizes};
use crate::tech::{self, Layer};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem};

//---- layout cells ------------------------------------------------------------

/// The cells that have a layout generator
pub const LAYOUT_CELLS: [&str; 4] = ["integrator", "sampler", "biasgen", "pixel"];

/// The plan of a cell by its name; a cell made of others reads them from `sizes`
pub fn plan_cell(cell: &Cell, sizes: &Sizes) -> Result<LayoutPlan, String> {
    match cell.name.as_str() {
        "integrator" => super::integrator_layout::plan_integrator(cell, sizes),
        "sampler" => super::sampler_layout::plan_sampler(cell, sizes),
        "biasgen" => super::biasgen_layout::plan_biasgen(cell),
        "pixel" => super::pixel_layout::plan_pixel(sizes, cell),
        other => Err(format!("cell {other} has no layout generator")),
    }
}

//---- GDS ---------------------------------------------------------------------

// Fixed dates keep the GDS byte-identical between runs.
fn fixed_dates() -> gds21::GdsDateTimes {
    let t = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    gds21::GdsDateTimes { modified: t, accessed: t }
}

fn boundary_elem(layer: Layer, r: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy: vec![
            GdsPoint::new(r.x0, r.y0),
            GdsPoint::new(r.x1, r.y0),
            GdsPoint::new(r.x1, r.y1),
            GdsPoint::new(r.x0, r.y1),
            GdsPoint::new(r.x0, r.y0),
        ],
        ..Default::default()
    })
}

/// Boundaries on one layer, flat
fn layer_boxes(s: &GdsStruct, layer: Layer) -> Vec<Rect> {
    let mut out = Vec::new();
    for e in &s.elems {
        if let GdsElement::GdsBoundary(b) = e {
            if b.layer == layer.layer && b.datatype == layer.datatype {
                let xs: Vec<i32> = b.xy.iter().map(|p| p.x).collect();
                let ys: Vec<i32> = b.xy.iter().map(|p| p.y).collect();
                out.push(Rect::new(
                    *xs.iter().min().unwrap(),
                    *ys.iter().min().unwrap(),
                    *xs.iter().max().unwrap(),
                    *ys.iter().max().unwrap(),
                ));
            }
        }
    }
    out
}

/// Check the placed devices against the plan: each placement is a reference at its
/// coordinates, and its PCell draws the Activ (or MIM) and Metal1 strips the plan's
/// routing was drawn to.
pub fn check_placed(plan: &LayoutPlan, lib: &GdsLibrary) -> Result<(), String> {
    let top_name = plan.devices_cell();
    let top =
        lib.structs.iter().find(|s| s.name == top_name).ok_or_else(|| format!("devices GDS: no cell {top_name}"))?;
    let refs: Vec<&GdsStructRef> =
        top.elems.iter().filter_map(|e| if let GdsElement::GdsStructRef(r) = e { Some(r) } else { None }).collect();
    if refs.len() != plan.placements.len() {
        return Err(format!("devices GDS: {} placed devices, the plan has {}", refs.len(), plan.placements.len()));
    }
    for p in &plan.placements {
        let r = refs
            .iter()
            .find(|r| r.xy.x == p.x && r.xy.y == p.y && r.strans.is_none())
            .ok_or_else(|| format!("devices GDS: {} is not placed at ({}, {})", p.name, p.x, p.y))?;
        let s =
            lib.structs.iter().find(|s| s.name == r.name).ok_or_else(|| format!("devices GDS: no cell {}", r.name))?;
        let key = if p.pcell == "cmim" { tech::MIM } else { tech::ACTIV };
        let got: Vec<Rect> = layer_boxes(s, key).iter().map(|b| b.shift(p.x, p.y)).collect();
        let bbox = got
            .iter()
            .copied()
            .reduce(|a, b| a.union(&b))
            .ok_or_else(|| format!("devices GDS: {} draws no {}/{}", p.name, key.layer, key.datatype))?;
        if bbox != p.expect {
            return Err(format!("devices GDS: {} draws {:?}, the plan expects {:?}", p.name, bbox, p.expect));
        }
        if !p.expect_m1.is_empty() {
            let m1: Vec<Rect> = layer_boxes(s, tech::METAL1).iter().map(|b| b.shift(p.x, p.y)).collect();
            for e in &p.expect_m1 {
                if !m1.iter().any(|b| b == e) {
                    return Err(format!("devices GDS: {} has no Metal1 strip at {:?}", p.name, e));
                }
            }
        }
    }
    Ok(())
}

/// Device cells and the routed top cell
pub fn routed_library(plan: &LayoutPlan, devices: &GdsLibrary) -> Result<GdsLibrary, String> {
    check_placed(plan, devices)?;
    let top_name = plan.devices_cell();
    let mut lib = GdsLibrary::new(plan.cell.clone());
    lib.units = devices.units.clone();
    lib.dates = fixed_dates();

    // device cells by name
    let mut names: Vec<&GdsStruct> = devices.structs.iter().filter(|s| s.name != top_name).collect();
    names.sort_by(|a, b| a.name.cmp(&b.name));
    for s in names {
        let mut s = s.clone();
        s.dates = fixed_dates();
        lib.structs.push(s);
    }

    // top cell: references, shapes and labels
    let dtop = devices.structs.iter().find(|s| s.name == top_name).unwrap();
    let mut top = GdsStruct::new(plan.cell.clone());
    top.dates = fixed_dates();
    for e in &dtop.elems {
        if let GdsElement::GdsStructRef(_) = e {
            top.elems.push(e.clone());
        }
    }
    let mut boxes = plan.boxes.clone();
    boxes.sort_by(|a, b| (a.0, a.1.x0, a.1.y0, a.1.x1, a.1.y1).cmp(&(b.0, b.1.x0, b.1.y0, b.1.x1, b.1.y1)));
    boxes.dedup();
    for (l, r) in &boxes {
        top.elems.push(boundary_elem(*l, r));
    }
    for lb in &plan.labels {
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: lb.text.clone(),
            layer: lb.layer.layer,
            texttype: lb.layer.datatype,
            xy: GdsPoint::new(lb.x, lb.y),
            ..Default::default()
        }));
    }
    lib.structs.push(top);
    Ok(lib)
}
