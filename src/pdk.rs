//! IHP SG13G2 facts the tiler and netlister use: kit and device names, GDS
//! layers, and the layout-rule values of the SG13G2 Layout Rules (chapter 5
//! and section 6.11). All lengths are integer nanometres on the 5 nm grid.

pub const KIT: &str = "ihp-sg13g2";

// device subcircuits
pub const HV_NMOS: &str = "sg13_hv_nmos";
pub const HV_PMOS: &str = "sg13_hv_pmos";
pub const MIM_CAP: &str = "cap_cmim";

/// Manufacturing grid.
pub const GRID: i32 = 5;

/// A GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

const fn layer(number: i16, datatype: i16) -> Layer {
    Layer { number, datatype }
}

// drawing layers
pub const ACTIV: Layer = layer(1, 0);
pub const GATPOLY: Layer = layer(5, 0);
pub const CONT: Layer = layer(6, 0);
pub const PSD: Layer = layer(14, 0);
pub const METAL1: Layer = layer(8, 0);
pub const VIA1: Layer = layer(19, 0);
pub const METAL2: Layer = layer(10, 0);
pub const VIA2: Layer = layer(29, 0);
pub const METAL3: Layer = layer(30, 0);
pub const NWELL: Layer = layer(31, 0);
pub const MIM: Layer = layer(36, 0);
pub const THICK_GATE_OX: Layer = layer(44, 0);
pub const VIA3: Layer = layer(49, 0);
pub const METAL4: Layer = layer(50, 0);
pub const VIA4: Layer = layer(66, 0);
pub const METAL5: Layer = layer(67, 0);
pub const TOP_VIA1: Layer = layer(125, 0);
pub const TOP_METAL1: Layer = layer(126, 0);
// rhigh marking layers
pub const NSD: Layer = layer(7, 0);
pub const SALBLOCK: Layer = layer(28, 0);
pub const EXTBLOCK: Layer = layer(111, 0);
pub const POLYRES: Layer = layer(128, 0);

/// The pin layer (datatype 2) of a metal drawing layer.
pub fn pin_layer(metal: Layer) -> Layer {
    layer(metal.number, 2)
}

/// The metals from Metal1 up to TopMetal1, bottom first.
pub const METALS: [Layer; 6] = [METAL1, METAL2, METAL3, METAL4, METAL5, TOP_METAL1];

/// The cut above each metal of METALS, Via1 to TopVia1.
pub const CUTS: [Layer; 5] = [VIA1, VIA2, VIA3, VIA4, TOP_VIA1];

// 5.1 NWell
pub const NW_A: i32 = 620; // NW.a min width
pub const NW_C1: i32 = 620; // NW.c1 enclosure of P+Activ inside ThickGateOx
pub const NW_D1: i32 = 620; // NW.d1 space to N+Activ inside ThickGateOx
pub const NW_E1: i32 = 620; // NW.e1 enclosure of NWell tie inside ThickGateOx
pub const NW_F1: i32 = 620; // NW.f1 space to substrate tie inside ThickGateOx

// 5.5 Activ
pub const ACT_A: i32 = 150; // Act.a min width
pub const ACT_B: i32 = 210; // Act.b min space
pub const ACT_C: i32 = 230; // Act.c drain/source extension

// 5.7 ThickGateOx
pub const TGO_A: i32 = 270; // TGO.a extension over Activ
pub const TGO_C: i32 = 340; // TGO.c extension over GatPoly over Activ
pub const TGO_F: i32 = 860; // TGO.f min width

// 5.8 GatPoly
pub const GAT_A3: i32 = 450; // Gat.a3 min length of a 3.3 V NFET
pub const GAT_A4: i32 = 400; // Gat.a4 min length of a 3.3 V PFET
pub const GAT_B: i32 = 180; // Gat.b min space
pub const GAT_C: i32 = 180; // Gat.c extension over Activ (end cap)
pub const GAT_D: i32 = 70; // Gat.d space to Activ

// 5.10 pSD
pub const PSD_C: i32 = 180; // pSD.c enclosure of P+Activ in NWell
pub const PSD_C1: i32 = 30; // pSD.c1 enclosure of P+Activ in PWell
pub const PSD_D: i32 = 180; // pSD.d space to unrelated N+Activ in PWell
pub const PSD_D1: i32 = 30; // pSD.d1 space to N+Activ in NWell
pub const PSD_I1: i32 = 400; // pSD.i1 enclosure of a PFET gate inside ThickGateOx
pub const PSD_J1: i32 = 400; // pSD.j1 space to an NFET gate inside ThickGateOx

// 5.14 Cont
pub const CNT_A: i32 = 160; // Cnt.a width
pub const CNT_B: i32 = 180; // Cnt.b min space
pub const CNT_C: i32 = 70; // Cnt.c Activ enclosure
pub const CNT_D: i32 = 70; // Cnt.d GatPoly enclosure
pub const CNT_E: i32 = 140; // Cnt.e Cont on GatPoly space to Activ
pub const CNT_F: i32 = 110; // Cnt.f Cont on Activ space to GatPoly

// 5.16 Metal1
pub const M1_A: i32 = 160; // M1.a min width
pub const M1_B: i32 = 180; // M1.b min space
pub const M1_C1: i32 = 50; // M1.c1 endcap enclosure of Cont
pub const M1_D: i64 = 90_000; // M1.d min area, nm2

// 5.17 Metal2 to Metal5
pub const MN_A: i32 = 200; // Mn.a min width
pub const MN_B: i32 = 210; // Mn.b min space
pub const MN_C1: i32 = 50; // Mn.c1 endcap enclosure of Via(n-1)
pub const MN_D: i64 = 144_000; // Mn.d min area, nm2

// 5.19 Via1 and 5.20 Via2 to Via4
pub const VN_A: i32 = 190; // V1.a and Vn.a width
pub const VN_B: i32 = 220; // V1.b and Vn.b min space
pub const V1_C1: i32 = 50; // V1.c1 Metal1 endcap enclosure of Via1
pub const VN_C1: i32 = 50; // Vn.c1 Metal(n) endcap enclosure of Via(n)

// 5.21 TopVia1
pub const TV1_A: i32 = 420; // TV1.a width
pub const TV1_B: i32 = 420; // TV1.b min space
pub const TV1_C: i32 = 100; // TV1.c Metal5 enclosure
pub const TV1_D: i32 = 420; // TV1.d TopMetal1 enclosure

// 5.22 TopMetal1
pub const TM1_A: i32 = 1640; // TM1.a min width
pub const TM1_B: i32 = 1640; // TM1.b min space

// 6.11 MIM
pub const MIM_A: i32 = 1140; // MIM.a min width
pub const MIM_B: i32 = 600; // MIM.b min space
pub const MIM_C: i32 = 600; // MIM.c Metal5 enclosure of MIM
pub const MIM_D: i32 = 360; // MIM.d MIM enclosure of TopVia1
pub const MIM_E: i32 = 600; // MIM.e TopMetal1 space to MIM
pub const MIM_F: i64 = 1_300_000; // MIM.f min area per device, nm2
pub const MIM_G: i64 = 5_625_000_000; // MIM.g max area per device, nm2

/// TopMetal1 is kept inside the MIM by the MIM.e distance.
pub const TOP_PLATE_INSET: i32 = MIM_E;

// rhigh, the unsalicided high-resistance poly resistor (section 6.4 and the kit's model)
pub const RHIGH: &str = "rhigh";
pub const RHI_A: i32 = 500; // Rhi.a min GatPoly width
pub const RHI_C: i32 = 180; // Rhi.c pSD and nSD enclosure of GatPoly
pub const RHI_D: i32 = 200; // Rhi.d SalBlock space to Cont, min and max
pub const RHI_E: i32 = 180; // Rhi.e EXTBlock enclosure of GatPoly
pub const RHI_F: i32 = 500; // Rhi.f min SalBlock length
pub const SAL_C: i32 = 200; // Sal.c SalBlock extension over GatPoly
pub const EXTB_C: i32 = 310; // EXTB.c EXTBlock space to unrelated pSD
/// Sheet resistance in ohms per square at the res_typ, res_bcs and res_wcs sections, 27 C.
pub const RHIGH_SHEET_TYP: f64 = 1360.0;
pub const RHIGH_SHEET_BCS: f64 = 1020.0;
pub const RHIGH_SHEET_WCS: f64 = 1700.0;
/// Temperature coefficients about 27 C, per K and per K^2.
pub const RHIGH_TC1: f64 = -2300e-6;
pub const RHIGH_TC2: f64 = 2.1e-6;
/// The model's width is the drawn width less this, in nm: 40 nm in the kit's subcircuit
/// and 40 nm more from the r3_cmc model's xw.
pub const RHIGH_WIDTH_LOSS: i32 = 80;
/// Head resistance at each end, ohm metres over the width.
pub const RHIGH_HEAD_OHM_M: f64 = 80e-6;
