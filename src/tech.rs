//! Layer numbers and design rules of IHP SG13G2 that the generators draw to.
//!
//! Layer numbers: "SG13G2 Layout Rules" (the kit's layout rules document, Rev. 0.4),
//! section 2, Layer Table. Rule values: the same document, the section named at each
//! constant. All lengths are in database units of 1 nm.

/// A GDS layer and datatype.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
}

const fn l(layer: i16, datatype: i16) -> Layer {
    Layer { layer, datatype }
}

// Layer Table (section 2).
pub const ACTIV: Layer = l(1, 0);
pub const GATPOLY: Layer = l(5, 0);
pub const CONT: Layer = l(6, 0);
pub const NSD: Layer = l(7, 0);
pub const METAL1: Layer = l(8, 0);
pub const METAL1_PIN: Layer = l(8, 2);
pub const METAL1_TEXT: Layer = l(8, 25);
pub const PSD: Layer = l(14, 0);
pub const VIA1: Layer = l(19, 0);
pub const METAL2: Layer = l(10, 0);
pub const METAL2_PIN: Layer = l(10, 2);
pub const METAL2_TEXT: Layer = l(10, 25);
pub const VIA2: Layer = l(29, 0);
pub const METAL3: Layer = l(30, 0);
pub const METAL3_PIN: Layer = l(30, 2);
pub const METAL3_TEXT: Layer = l(30, 25);
pub const NWELL: Layer = l(31, 0);
pub const MIM: Layer = l(36, 0);
pub const VIA3: Layer = l(49, 0);
pub const METAL4: Layer = l(50, 0);
pub const VIA4: Layer = l(66, 0);
pub const METAL5: Layer = l(67, 0);
pub const TOPVIA1: Layer = l(125, 0);
pub const TOPMETAL1: Layer = l(126, 0);
pub const PR_BOUNDARY: Layer = l(189, 0);

/// Metal levels that the router uses, bottom up: (metal, pin, text).
pub const METALS: [(Layer, Layer, Layer); 3] = [
    (METAL1, METAL1_PIN, METAL1_TEXT),
    (METAL2, METAL2_PIN, METAL2_TEXT),
    (METAL3, METAL3_PIN, METAL3_TEXT),
];

/// Drawing grid, section 3.1 Grid Rules: 5 nm.
pub const GRID: i32 = 5;

// Section 5.1 NWell.
/// NW.c: NWell enclosure of P+Activ (thin oxide).
pub const NW_ENC_PACT: i32 = 310;
/// NW.d: NWell space to external N+Activ (thin oxide).
pub const NW_SPACE_NACT: i32 = 310;
/// NW.e: NWell enclosure of an NWell tie in N+Activ (thin oxide).
pub const NW_ENC_NTIE: i32 = 240;
/// NW.f: NWell space to a substrate tie in P+Activ (thin oxide).
pub const NW_SPACE_PTIE: i32 = 240;

// Section 5.5 Activ.
/// Act.b: Activ space.
pub const ACT_SPACE: i32 = 210;

// Section 5.8 GatPoly.
/// Gat.b: GatPoly space.
pub const POLY_SPACE: i32 = 180;
/// Gat.c: GatPoly extension over Activ (end cap); the kit's PCell draws it.
pub const POLY_ENDCAP: i32 = 180;
/// Gat.d: GatPoly space to Activ.
pub const POLY_SPACE_ACT: i32 = 70;

// Section 5.10 pSD.
/// pSD.a: pSD width.
pub const PSD_WIDTH: i32 = 310;
/// pSD.c1: pSD enclosure of P+Activ in PWell.
pub const PSD_ENC_PACT_PWELL: i32 = 30;
/// pSD.d: pSD space to unrelated N+Activ in PWell.
pub const PSD_SPACE_NACT: i32 = 180;
/// pSD.j: pSD space to an NFET gate (thin oxide).
pub const PSD_SPACE_NGATE: i32 = 300;

// Section 5.14 Cont.
/// Cnt.a: Cont width (min and max).
pub const CONT_SIZE: i32 = 160;
/// Cnt.b: Cont space.
pub const CONT_SPACE: i32 = 180;
/// Cnt.c: Activ enclosure of Cont.
pub const ACT_ENC_CONT: i32 = 70;
/// Cnt.d: GatPoly enclosure of Cont.
pub const POLY_ENC_CONT: i32 = 70;
/// Cnt.e: Cont on GatPoly space to Activ.
pub const CONT_POLY_SPACE_ACT: i32 = 140;

// Section 5.16 Metal1.
/// M1.a: Metal1 width.
pub const M1_WIDTH: i32 = 160;
/// M1.b: Metal1 space.
pub const M1_SPACE: i32 = 180;
/// M1.c1: Metal1 endcap enclosure of Cont.
pub const M1_ENDCAP_CONT: i32 = 50;

// Section 5.17 Metal(n=2-5).
/// Mn.a: Metal(n) width.
pub const MN_WIDTH: i32 = 200;
/// Mn.b: Metal(n) space.
pub const MN_SPACE: i32 = 210;
/// Mn.e: Metal(n) space where one line is wider than 0.39 um over a run above 1 um.
pub const MN_SPACE_WIDE: i32 = 240;
/// Mn.f: Metal(n) space where one line is wider than 10 um over a run above 10 um.
pub const MN_SPACE_PLATE: i32 = 600;
/// Mn.d: Metal(n) area, in nm^2.
pub const MN_AREA_NM2: i64 = 144_000;

// Sections 5.19 Via1 and 5.20 Via(n=2-4).
/// V1.a, Vn.a: via width (min and max).
pub const VIA_SIZE: i32 = 190;
/// V1.b, Vn.b: via space.
pub const VIA_SPACE: i32 = 220;
/// V1.c1, Vn.c1: metal endcap enclosure of a via (on all sides here, which meets V1.c and Vn.c too).
pub const VIA_ENC: i32 = 50;

// Section 5.21 TopVia1.
/// TV1.a: TopVia1 width.
pub const TOPVIA1_SIZE: i32 = 420;
/// TV1.c: Metal5 enclosure of TopVia1.
pub const M5_ENC_TOPVIA1: i32 = 100;
/// TV1.d: TopMetal1 enclosure of TopVia1.
pub const TM1_ENC_TOPVIA1: i32 = 420;

// Section 5.22 TopMetal1.
/// TM1.a: TopMetal1 width.
pub const TM1_WIDTH: i32 = 1640;
/// TM1.b: TopMetal1 space.
pub const TM1_SPACE: i32 = 1640;

// Section 6.11 MIM.
/// MIM.c: Metal5 enclosure of MIM.
pub const M5_ENC_MIM: i32 = 600;
/// MIM.e: TopMetal1 space to MIM.
pub const TM1_SPACE_MIM: i32 = 600;

/// Round a length up to the drawing grid.
pub fn snap_up(v: i32) -> i32 {
    let r = v.rem_euclid(GRID);
    if r == 0 { v } else { v + GRID - r }
}

/// Round a length to the nearest point of the drawing grid.
pub fn snap(v: i32) -> i32 {
    let r = v.rem_euclid(GRID);
    if r * 2 < GRID { v - r } else { v + GRID - r }
}

/// Micrometres to database units, on the drawing grid.
pub fn um(v: f64) -> i32 {
    snap((v * 1000.0).round() as i32)
}

/// The kit's MIM capacitance per area and per perimeter, as the KLayout PCell library's
/// technology file gives them (cmim_caspec 1.5m F/m^2, cmim_cpspec 40p F/m). The
/// sizer reads them from the kit; these are the values the tests compare with.
pub const CMIM_CA_FF_PER_UM2_KIT: f64 = 1.5;
pub const CMIM_CP_FF_PER_UM_KIT: f64 = 0.04;

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn snapping() {
        assert_eq!(snap_up(161), 165);
        assert_eq!(snap_up(160), 160);
        assert_eq!(snap(162), 160);
        assert_eq!(snap(163), 165);
        assert_eq!(um(0.2301), 230);
        assert_eq!(snap(-162), -160);
    }
}
