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

#[rustfmt::skip]
pub const ACTIV:          Layer = l(1, 0);
#[rustfmt::skip]
pub const GATPOLY:        Layer = l(5, 0);
#[rustfmt::skip]
pub const CONT:           Layer = l(6, 0);
#[rustfmt::skip]
pub const NSD:            Layer = l(7, 0);
#[rustfmt::skip]
pub const METAL1:         Layer = l(8, 0);
#[rustfmt::skip]
pub const METAL1_PIN:     Layer = l(8, 2);
#[rustfmt::skip]
pub const METAL1_TEXT:    Layer = l(8, 25);
#[rustfmt::skip]
pub const PSD:            Layer = l(14, 0);
#[rustfmt::skip]
pub const VIA1:           Layer = l(19, 0);
#[rustfmt::skip]
pub const METAL2:         Layer = l(10, 0);
#[rustfmt::skip]
pub const METAL2_PIN:     Layer = l(10, 2);
#[rustfmt::skip]
pub const METAL2_TEXT:    Layer = l(10, 25);
#[rustfmt::skip]
pub const VIA2:           Layer = l(29, 0);
#[rustfmt::skip]
pub const METAL3:         Layer = l(30, 0);
#[rustfmt::skip]
pub const METAL3_PIN:     Layer = l(30, 2);
#[rustfmt::skip]
pub const METAL3_TEXT:    Layer = l(30, 25);
#[rustfmt::skip]
pub const NWELL:          Layer = l(31, 0);
#[rustfmt::skip]
pub const MIM:            Layer = l(36, 0);
#[rustfmt::skip]
pub const VIA3:           Layer = l(49, 0);
#[rustfmt::skip]
pub const METAL4:         Layer = l(50, 0);
#[rustfmt::skip]
pub const METAL4_PIN:     Layer = l(50, 2);
#[rustfmt::skip]
pub const METAL4_TEXT:    Layer = l(50, 25);
#[rustfmt::skip]
pub const VIA4:           Layer = l(66, 0);
#[rustfmt::skip]
pub const METAL5:         Layer = l(67, 0);
#[rustfmt::skip]
pub const METAL5_PIN:     Layer = l(67, 2);
#[rustfmt::skip]
pub const METAL5_TEXT:    Layer = l(67, 25);
#[rustfmt::skip]
pub const TOPVIA1:        Layer = l(125, 0);
#[rustfmt::skip]
pub const TOPMETAL1:      Layer = l(126, 0);
#[rustfmt::skip]
pub const TOPMETAL1_PIN:  Layer = l(126, 2);
#[rustfmt::skip]
pub const TOPMETAL1_TEXT: Layer = l(126, 25);
#[rustfmt::skip]
pub const TOPVIA2:        Layer = l(133, 0);
#[rustfmt::skip]
pub const TOPMETAL2:      Layer = l(134, 0);
#[rustfmt::skip]
pub const TOPMETAL2_PIN:  Layer = l(134, 2);
#[rustfmt::skip]
pub const TOPMETAL2_TEXT: Layer = l(134, 25);
#[rustfmt::skip]
pub const PASSIV:         Layer = l(9, 0);
#[rustfmt::skip]
pub const PR_BOUNDARY:    Layer = l(189, 0);

// label purposes
#[rustfmt::skip]
pub const PURPOSE_DRAWING: i16 = 0;
#[rustfmt::skip]
pub const PURPOSE_PIN:     i16 = 2;
#[rustfmt::skip]
pub const PURPOSE_TEXT:    i16 = 25;

/// Router metals, bottom up: (metal, pin, text)
#[rustfmt::skip]
pub const METALS: [(Layer, Layer, Layer); 3] = [
    (METAL1, METAL1_PIN, METAL1_TEXT),
    (METAL2, METAL2_PIN, METAL2_TEXT),
    (METAL3, METAL3_PIN, METAL3_TEXT),
];

//---- grid (3.1) --------------------------------------------------------------

pub const GRID: i32 = 5;

//---- NWell, thin oxide (5.1) -------------------------------------------------

#[rustfmt::skip]
pub const NW_ENC_PACT:   i32 = 310; // NW.c  enclosure of P+Activ
#[rustfmt::skip]
pub const NW_SPACE_NACT: i32 = 310; // NW.d  space to external N+Activ
#[rustfmt::skip]
pub const NW_ENC_NTIE:   i32 = 240; // NW.e  enclosure of an N+Activ NWell tie
#[rustfmt::skip]
pub const NW_SPACE_PTIE: i32 = 240; // NW.f  space to a P+Activ substrate tie

//---- Activ (5.5) -------------------------------------------------------------

pub const ACT_SPACE: i32 = 210; // Act.b  space

//---- GatPoly (5.8) -----------------------------------------------------------

#[rustfmt::skip]
pub const POLY_SPACE:     i32 = 180; // Gat.b  space
#[rustfmt::skip]
pub const POLY_ENDCAP:    i32 = 180; // Gat.c  end cap, drawn by the PCell
#[rustfmt::skip]
pub const POLY_SPACE_ACT: i32 =  70; // Gat.d  space to Activ

//---- pSD (5.10) --------------------------------------------------------------

#[rustfmt::skip]
pub const PSD_WIDTH:          i32 = 310; // pSD.a   width
#[rustfmt::skip]
pub const PSD_ENC_PACT_PWELL: i32 =  30; // pSD.c1  P+Activ in PWell
#[rustfmt::skip]
pub const PSD_SPACE_NACT:     i32 = 180; // pSD.d   unrelated N+Activ in PWell
#[rustfmt::skip]
pub const PSD_SPACE_NGATE:    i32 = 300; // pSD.j   thin-oxide NFET gate

//---- Cont (5.14) -------------------------------------------------------------

#[rustfmt::skip]
pub const CONT_SIZE:           i32 = 160; // Cnt.a  width, min and max
#[rustfmt::skip]
pub const CONT_SPACE:          i32 = 180; // Cnt.b  space
#[rustfmt::skip]
pub const ACT_ENC_CONT:        i32 =  70; // Cnt.c  Activ enclosure
#[rustfmt::skip]
pub const POLY_ENC_CONT:       i32 =  70; // Cnt.d  GatPoly enclosure
#[rustfmt::skip]
pub const CONT_POLY_SPACE_ACT: i32 = 140; // Cnt.e  on GatPoly, to Activ

//---- Metal1 (5.16) -----------------------------------------------------------

#[rustfmt::skip]
pub const M1_WIDTH:       i32 = 160; // M1.a   width
#[rustfmt::skip]
pub const M1_SPACE:       i32 = 180; // M1.b   space
#[rustfmt::skip]
pub const M1_ENDCAP_CONT: i32 =  50; // M1.c1  endcap enclosure of Cont

//---- Metal2 to Metal5 (5.17) -------------------------------------------------

// Mn.e applies where one line is wider than 0.39 um over a run above 1 um, Mn.f
// where it is wider than 10 um over a run above 10 um.
#[rustfmt::skip]
pub const MN_WIDTH:       i32 =     200; // Mn.a  width
#[rustfmt::skip]
pub const MN_SPACE:       i32 =     210; // Mn.b  space
#[rustfmt::skip]
pub const MN_SPACE_WIDE:  i32 =     240; // Mn.e  space, wide line
#[rustfmt::skip]
pub const MN_SPACE_PLATE: i32 =     600; // Mn.f  space, plate
#[rustfmt::skip]
pub const MN_AREA_NM2:    i64 = 144_000; // Mn.d  area, nm^2

//---- Via1 to Via4 (5.19, 5.20) -----------------------------------------------

// The endcap enclosure is applied on all sides, which meets V1.c and Vn.c too.
#[rustfmt::skip]
pub const VIA_SIZE:  i32 = 190; // V1.a, Vn.a    width, min and max
#[rustfmt::skip]
pub const VIA_SPACE: i32 = 220; // V1.b, Vn.b    space
#[rustfmt::skip]
pub const VIA_ENC:   i32 =  50; // V1.c1, Vn.c1  endcap enclosure

//---- TopVia1 and TopMetal1 (5.21, 5.22) --------------------------------------

#[rustfmt::skip]
pub const TOPVIA1_SIZE:    i32 =  420; // TV1.a  width
#[rustfmt::skip]
pub const M5_ENC_TOPVIA1:  i32 =  100; // TV1.c  Metal5 enclosure
#[rustfmt::skip]
pub const TM1_ENC_TOPVIA1: i32 =  420; // TV1.d  TopMetal1 enclosure
#[rustfmt::skip]
pub const TM1_WIDTH:       i32 = 1640; // TM1.a  width
#[rustfmt::skip]
pub const TM1_SPACE:       i32 = 1640; // TM1.b  space

//---- TopMetal2 (5.25) --------------------------------------------------------

pub const TM2_SPACE: i32 = 2000; // TM2.b  space
#[rustfmt::skip]
pub const TOPVIA2_SIZE:   i32 = 900;  // TV2.a  width
#[rustfmt::skip]
pub const TM2_ENC_PASSIV: i32 = 2100; // Pas.c  TopMetal2 enclosure of Passiv
#[rustfmt::skip]
pub const PASSIV_WIDTH:   i32 = 2100; // Pas.a  width

//---- MIM (6.11) --------------------------------------------------------------

#[rustfmt::skip]
pub const M5_ENC_MIM:    i32 = 600; // MIM.c  Metal5 enclosure
#[rustfmt::skip]
pub const TM1_SPACE_MIM: i32 = 600; // MIM.e  TopMetal1 space

// The kit's cmim_caspec (1.5m F/m^2) and cmim_cpspec (40p F/m), as the KLayout
// PCell technology file gives them. The sizer reads its values from the kit.
#[rustfmt::skip]
pub const CMIM_CA_FF_PER_UM2_KIT: f64 = 1.5;
#[rustfmt::skip]
pub const CMIM_CP_FF_PER_UM_KIT:  f64 = 0.04;

//---- layer table of the rule script ------------------------------------------

/// One metal of the stack
pub struct StackMetal {
    pub name: &'static str,
    pub drawing: Layer,
    pub pin: Layer,
    pub text: Layer,
    pub space: i32,
}

/// Front-end layers of the ring and shield checks, by their kit names
#[rustfmt::skip]
pub const FRONT_END: [(&str, Layer); 6] = [
    ("Activ",   ACTIV),
    ("GatPoly", GATPOLY),
    ("Cont",    CONT),
    ("nSD",     NSD),
    ("pSD",     PSD),
    ("NWell",   NWELL),
];

/// Metal stack, bottom up, with each metal's minimum space
#[rustfmt::skip]
pub const METAL_STACK: [StackMetal; 7] = [
    StackMetal { name: "Metal1",    drawing: METAL1,    pin: METAL1_PIN,    text: METAL1_TEXT,    space: M1_SPACE },
    StackMetal { name: "Metal2",    drawing: METAL2,    pin: METAL2_PIN,    text: METAL2_TEXT,    space: MN_SPACE },
    StackMetal { name: "Metal3",    drawing: METAL3,    pin: METAL3_PIN,    text: METAL3_TEXT,    space: MN_SPACE },
    StackMetal { name: "Metal4",    drawing: METAL4,    pin: METAL4_PIN,    text: METAL4_TEXT,    space: MN_SPACE },
    StackMetal { name: "Metal5",    drawing: METAL5,    pin: METAL5_PIN,    text: METAL5_TEXT,    space: MN_SPACE },
    StackMetal { name: "TopMetal1", drawing: TOPMETAL1, pin: TOPMETAL1_PIN, text: TOPMETAL1_TEXT, space: TM1_SPACE },
    StackMetal { name: "TopMetal2", drawing: TOPMETAL2, pin: TOPMETAL2_PIN, text: TOPMETAL2_TEXT, space: TM2_SPACE },
];

/// Cuts between metal k and k + 1 of the stack
#[rustfmt::skip]
pub const STACK_CUTS: [(&str, Layer); 6] = [
    ("Via1",    VIA1),
    ("Via2",    VIA2),
    ("Via3",    VIA3),
    ("Via4",    VIA4),
    ("TopVia1", TOPVIA1),
    ("TopVia2", TOPVIA2),
];

pub const LAYER_TABLE_HEAD: &str = "\
# Generated by `ibapixelsizer emit-layers` from src/tech.rs; do not edit by hand.
# SG13G2 layers of the layout rule script; space_nm is the metal's minimum space.
name,layer,datatype,role,space_nm
";

/// The layer table of rules/pixel_rules.py: the front end, then each metal's
/// drawing, pin and text rows and the cut above it
pub fn layer_table() -> String {
    let row = |name: &str, layer: Layer, role: &str, space: Option<i32>| {
        let space = space.map(|v| v.to_string()).unwrap_or_default();
        format!("{name},{},{},{role},{space}\n", layer.layer, layer.datatype)
    };
    let mut table = LAYER_TABLE_HEAD.to_string();
    for (name, layer) in FRONT_END {
        table += &row(name, layer, "drawing", None);
    }
    for (k, metal) in METAL_STACK.iter().enumerate() {
        table += &row(metal.name, metal.drawing, "drawing", Some(metal.space));
        table += &row(metal.name, metal.pin, "pin", None);
        table += &row(metal.name, metal.text, "text", None);
        if let Some((name, cut)) = STACK_CUTS.get(k) {
            table += &row(name, *cut, "drawing", None);
        }
    }
    table
}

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

    #[test]
    fn every_stack_metal_has_its_label_purposes() {
        for metal in &METAL_STACK {
            let purposes = [metal.drawing, metal.pin, metal.text].map(|l| (l.layer, l.datatype));
            let layer = metal.drawing.layer;
            assert_eq!(
                purposes,
                [(layer, PURPOSE_DRAWING), (layer, PURPOSE_PIN), (layer, PURPOSE_TEXT)],
                "{}",
                metal.name
            );
        }
        for (name, layer) in FRONT_END.iter().chain(STACK_CUTS.iter()) {
            assert_eq!(layer.datatype, PURPOSE_DRAWING, "{name}");
        }
    }

    #[test]
    fn the_layer_table_has_one_row_a_layer_and_purpose() {
        let table = layer_table();
        let rows: Vec<&str> = table.lines().skip_while(|l| l.starts_with('#')).collect();
        assert_eq!(rows[0], "name,layer,datatype,role,space_nm");
        assert_eq!(rows.len(), 1 + FRONT_END.len() + 3 * METAL_STACK.len() + STACK_CUTS.len());
        for row in ["Metal1,8,0,drawing,180", "Metal2,10,0,drawing,210", "TopMetal1,126,0,drawing,1640"] {
            assert!(rows.contains(&row), "{row}");
        }
        for row in ["TopMetal2,134,0,drawing,2000", "TopMetal2,134,25,text,", "TopVia2,133,0,drawing,"] {
            assert!(rows.contains(&row), "{row}");
        }
    }
}
