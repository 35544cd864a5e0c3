//------------------------------------------------------------------------------
// tech.rs  SG13G2 layer numbers and design rules
//------------------------------------------------------------------------------

// Values of "SG13G2 Layout Rules", Rev. 0.4, in the section named at each
// group. Lengths are in nm, the database unit.

/// GDS layer and datatype
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
}

const fn l(layer: i16, datatype: i16) -> Layer {
    Layer { layer, datatype }
}

//---- layers (section 2, Layer Table) -----------------------------------------

pub const ACTIV:       Layer = l(1, 0);
pub const GATPOLY:     Layer = l(5, 0);
pub const CONT:        Layer = l(6, 0);
pub const NSD:         Layer = l(7, 0);
pub const METAL1:      Layer = l(8, 0);
pub const METAL1_PIN:  Layer = l(8, 2);
pub const METAL1_TEXT: Layer = l(8, 25);
pub const PSD:         Layer = l(14, 0);
pub const VIA1:        Layer = l(19, 0);
pub const METAL2:      Layer = l(10, 0);
pub const METAL2_PIN:  Layer = l(10, 2);
pub const METAL2_TEXT: Layer = l(10, 25);
pub const VIA2:        Layer = l(29, 0);
pub const METAL3:      Layer = l(30, 0);
pub const METAL3_PIN:  Layer = l(30, 2);
pub const METAL3_TEXT: Layer = l(30, 25);
pub const NWELL:       Layer = l(31, 0);
pub const MIM:         Layer = l(36, 0);
pub const VIA3:        Layer = l(49, 0);
pub const METAL4:      Layer = l(50, 0);
pub const VIA4:        Layer = l(66, 0);
pub const METAL5:      Layer = l(67, 0);
pub const TOPVIA1:     Layer = l(125, 0);
pub const TOPMETAL1:   Layer = l(126, 0);
pub const PR_BOUNDARY: Layer = l(189, 0);

/// Router metals, bottom up: (metal, pin, text)
pub const METALS: [(Layer, Layer, Layer); 3] = [
    (METAL1, METAL1_PIN, METAL1_TEXT),
    (METAL2, METAL2_PIN, METAL2_TEXT),
    (METAL3, METAL3_PIN, METAL3_TEXT),
];

//---- grid (3.1) --------------------------------------------------------------

pub const GRID: i32 = 5;

//---- NWell, thin oxide (5.1) -------------------------------------------------

pub const NW_ENC_PACT:   i32 = 310; // NW.c  enclosure of P+Activ
pub const NW_SPACE_NACT: i32 = 310; // NW.d  space to external N+Activ
pub const NW_ENC_NTIE:   i32 = 240; // NW.e  enclosure of an N+Activ NWell tie
pub const NW_SPACE_PTIE: i32 = 240; // NW.f  space to a P+Activ substrate tie

//---- Activ (5.5) -------------------------------------------------------------

pub const ACT_SPACE: i32 = 210; // Act.b  space

//---- GatPoly (5.8) -----------------------------------------------------------

pub const POLY_SPACE:     i32 = 180; // Gat.b  space
pub const POLY_ENDCAP:    i32 = 180; // Gat.c  end cap, drawn by the PCell
pub const POLY_SPACE_ACT: i32 = 70;  // Gat.d  space to Activ

//---- pSD (5.10) --------------------------------------------------------------

pub const PSD_WIDTH:          i32 = 310; // pSD.a   width
pub const PSD_ENC_PACT_PWELL: i32 = 30;  // pSD.c1  P+Activ in PWell
pub const PSD_SPACE_NACT:     i32 = 180; // pSD.d   unrelated N+Activ in PWell
pub const PSD_SPACE_NGATE:    i32 = 300; // pSD.j   thin-oxide NFET gate

//---- Cont (5.14) -------------------------------------------------------------

pub const CONT_SIZE:           i32 = 160; // Cnt.a  width, min and max
pub const CONT_SPACE:          i32 = 180; // Cnt.b  space
pub const ACT_ENC_CONT:        i32 = 70;  // Cnt.c  Activ enclosure
pub const POLY_ENC_CONT:       i32 = 70;  // Cnt.d  GatPoly enclosure
pub const CONT_POLY_SPACE_ACT: i32 = 140; // Cnt.e  on GatPoly, to Activ

//---- Metal1 (5.16) -----------------------------------------------------------

pub const M1_WIDTH:       i32 = 160; // M1.a   width
pub const M1_SPACE:       i32 = 180; // M1.b   space
pub const M1_ENDCAP_CONT: i32 = 50;  // M1.c1  endcap enclosure of Cont

//---- Metal2 to Metal5 (5.17) -------------------------------------------------

// Mn.e applies where one line is wider than 0.39 um over a run above 1 um, Mn.f
// where it is wider than 10 um over a run above 10 um.
pub const MN_WIDTH:       i32 = 200;     // Mn.a  width
pub const MN_SPACE:       i32 = 210;     // Mn.b  space
pub const MN_SPACE_WIDE:  i32 = 240;     // Mn.e  space, wide line
pub const MN_SPACE_PLATE: i32 = 600;     // Mn.f  space, plate
pub const MN_AREA_NM2:    i64 = 144_000; // Mn.d  area, nm^2

//---- Via1 to Via4 (5.19, 5.20) -----------------------------------------------

// The endcap enclosure is applied on all sides, which meets V1.c and Vn.c too.
pub const VIA_SIZE:  i32 = 190; // V1.a, Vn.a    width, min and max
pub const VIA_SPACE: i32 = 220; // V1.b, Vn.b    space
pub const VIA_ENC:   i32 = 50;  // V1.c1, Vn.c1  endcap enclosure

//---- TopVia1 and TopMetal1 (5.21, 5.22) --------------------------------------

pub const TOPVIA1_SIZE:    i32 = 420;  // TV1.a  width
pub const M5_ENC_TOPVIA1:  i32 = 100;  // TV1.c  Metal5 enclosure
pub const TM1_ENC_TOPVIA1: i32 = 420;  // TV1.d  TopMetal1 enclosure
pub const TM1_WIDTH:       i32 = 1640; // TM1.a  width
pub const TM1_SPACE:       i32 = 1640; // TM1.b  space

//---- MIM (6.11) --------------------------------------------------------------

pub const M5_ENC_MIM:    i32 = 600; // MIM.c  Metal5 enclosure
pub const TM1_SPACE_MIM: i32 = 600; // MIM.e  TopMetal1 space

// The kit's cmim_caspec (1.5m F/m^2) and cmim_cpspec (40p F/m), as the KLayout
// PCell technology file gives them. The sizer reads its values from the kit.
pub const CMIM_CA_FF_PER_UM2_KIT: f64 = 1.5;
pub const CMIM_CP_FF_PER_UM_KIT:  f64 = 0.04;

//---- grid snapping -----------------------------------------------------------

/// Round up to the grid
pub fn snap_up(v: i32) -> i32 {
    let r = v.rem_euclid(GRID);
    if r == 0 { v } else { v + GRID - r }
}

/// Nearest grid point
pub fn snap(v: i32) -> i32 {
    let r = v.rem_euclid(GRID);
    if r * 2 < GRID { v - r } else { v + GRID - r }
}

/// um to nm, on the grid
pub fn um(v: f64) -> i32 {
    snap((v * 1000.0).round() as i32)
}

//---- tests -------------------------------------------------------------------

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
