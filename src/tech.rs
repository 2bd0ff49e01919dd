//! SG13G2 layers and the design rules that the generators draw to.
//! Rule constants carry the rule's name from the kit's KLayout rule deck, in nanometres.

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

impl Layer {
    pub const fn new(number: i16, datatype: i16) -> Self {
        Layer { number, datatype }
    }

    /// The same layer number with the label purpose that the kit's LVS reads.
    pub const fn label(&self) -> Layer {
        Layer::new(self.number, 25)
    }

    pub const fn pin(&self) -> Layer {
        Layer::new(self.number, 2)
    }
}

pub mod layers {
    use super::Layer;

    pub const ACTIV: Layer = Layer::new(1, 0);
    pub const ACTIV_MASK: Layer = Layer::new(1, 20);
    pub const GATPOLY: Layer = Layer::new(5, 0);
    pub const CONT: Layer = Layer::new(6, 0);
    pub const NSD_BLOCK: Layer = Layer::new(7, 21);
    pub const METAL1: Layer = Layer::new(8, 0);
    pub const METAL2: Layer = Layer::new(10, 0);
    pub const PSD: Layer = Layer::new(14, 0);
    pub const VIA1: Layer = Layer::new(19, 0);
    pub const TRANS: Layer = Layer::new(26, 0);
    pub const SALBLOCK: Layer = Layer::new(28, 0);
    pub const NWELL: Layer = Layer::new(31, 0);
    pub const VIA2: Layer = Layer::new(29, 0);
    pub const METAL3: Layer = Layer::new(30, 0);
    pub const EMWIND: Layer = Layer::new(33, 0);
    pub const MIM: Layer = Layer::new(36, 0);
    pub const VIA3: Layer = Layer::new(49, 0);
    pub const METAL4: Layer = Layer::new(50, 0);
    pub const HEATTRANS: Layer = Layer::new(51, 0);
    pub const TEXT: Layer = Layer::new(63, 0);
    pub const VIA4: Layer = Layer::new(66, 0);
    pub const METAL5: Layer = Layer::new(67, 0);
    pub const EXTBLOCK: Layer = Layer::new(111, 0);
    pub const TOPVIA1: Layer = Layer::new(125, 0);
    pub const TOPMETAL1: Layer = Layer::new(126, 0);
    pub const POLYRES: Layer = Layer::new(128, 0);
    pub const VMIM: Layer = Layer::new(129, 0);
    pub const TOPVIA2: Layer = Layer::new(133, 0);
    pub const TOPMETAL2: Layer = Layer::new(134, 0);
}

/// Metal and via layers from Metal1 up to Metal5, bottom first.
pub const METALS: [Layer; 5] = [
    layers::METAL1,
    layers::METAL2,
    layers::METAL3,
    layers::METAL4,
    layers::METAL5,
];
pub const VIAS: [Layer; 4] = [layers::VIA1, layers::VIA2, layers::VIA3, layers::VIA4];

pub mod rules {
    // Activ
    pub const ACT_B: i64 = 210; // Act.b min space

    pub const ACT_A: i64 = 150; // Act.a min width
    pub const ACT_C: i64 = 230; // Act.c Activ extension over GatPoly

    // NWell
    pub const NW_A: i64 = 620; // NW.a min width
    pub const NW_C: i64 = 310; // NW.c NWell enclosure of P+Activ
    pub const NW_D: i64 = 310; // NW.d NWell space to N+Activ
    pub const NW_E: i64 = 240; // NW.e NWell enclosure of an NWell tie

    // GatPoly
    pub const GAT_A: i64 = 130; // Gat.a min width
    pub const GAT_B: i64 = 180; // Gat.b min space
    pub const GAT_C: i64 = 180; // Gat.c GatPoly extension over Activ
    pub const GAT_D: i64 = 70; // Gat.d GatPoly space to Activ

    // Cont
    pub const CNT_A: i64 = 160; // Cnt.a width
    pub const CNT_B: i64 = 180; // Cnt.b space
    pub const CNT_C: i64 = 70; // Cnt.c Activ enclosure
    pub const CNT_D: i64 = 70; // Cnt.d GatPoly enclosure of Cont
    pub const CNT_E: i64 = 140; // Cnt.e Cont on GatPoly space to Activ
    pub const CNT_F: i64 = 110; // Cnt.f Cont on Activ space to GatPoly
    pub const CNTB_H1: i64 = 50; // CntB.h1 Metal1 enclosure of ContBar

    // pSD
    pub const PSD_C: i64 = 180; // pSD.c pSD enclosure of P+Activ in NWell
    pub const PSD_C1: i64 = 30; // pSD.c1 pSD enclosure of P+Activ in PWell
    pub const PSD_I: i64 = 300; // pSD.i pSD extension over a PFET's Activ along the gate

    // metals
    pub const M1_A: i64 = 160; // M1.a min width
    pub const M1_B: i64 = 180; // M1.b min space
    pub const M1_C1: i64 = 50; // M1.c1 endcap enclosure of Cont
    pub const M2_A: i64 = 200; // M2.a min width
    pub const M2_B: i64 = 210; // M2.b min space
    pub const M1_E: i64 = 220; // M1.e wide-line space
    pub const MN_E: i64 = 240; // Mn.e wide-line space of Metal2 to Metal5

    // MIM and the top vias
    pub const MIM_A: i64 = 1140; // Mim.a min MIM width
    pub const MIM_B: i64 = 600; // Mim.b min MIM space
    pub const MIM_C: i64 = 600; // Mim.c Metal5 enclosure of MIM
    pub const MIM_D: i64 = 360; // Mim.d MIM enclosure of Vmim
    pub const MIM_E: i64 = 600; // Mim.e MIM space to TopVia1
    pub const VMIM_SPACE: i64 = 840; // Vmim pitch less its width, as the kit's cells draw it
    pub const TV1_A: i64 = 420; // TV1.a TopVia1 and Vmim width
    pub const TV1_B: i64 = 420; // TV1.b TopVia1 space
    pub const TV1_C: i64 = 100; // TV1.c Metal5 enclosure of TopVia1
    pub const TV1_D: i64 = 420; // TV1.d TopMetal1 enclosure of TopVia1 and Vmim
    pub const TM1_A: i64 = 1640; // TM1.a min TopMetal1 width
    pub const TM1_B: i64 = 1640; // TM1.b min TopMetal1 space
    pub const TV2_A: i64 = 900; // TV2.a TopVia2 width
    pub const TV2_B: i64 = 1060; // TV2.b TopVia2 space
    pub const TV2_C: i64 = 500; // TV2.c TopMetal1 enclosure of TopVia2
    pub const TV2_D: i64 = 500; // TV2.d TopMetal2 enclosure of TopVia2
    pub const TM2_A: i64 = 2000; // TM2.a min TopMetal2 width
    pub const TM2_B: i64 = 2000; // TM2.b min TopMetal2 space

    // rppd
    pub const RPPD_A: i64 = 500; // Rppd.a min width
    pub const RPPD_B: i64 = 180; // Rppd.b pSD enclosure of the body
    pub const SAL_C: i64 = 200; // Sal.c SalBlock extension over the body
    pub const SAL_E: i64 = 200; // Sal.e Cont space to SalBlock

    // vias
    pub const VX_A: i64 = 190; // V1.a to V4.a
    pub const VX_B: i64 = 220; // V1.b to V4.b
    pub const VX_C: i64 = 10; // V1.c Metal1 enclosure of Via1, the largest of V1.c to V4.c
    pub const VX_C1: i64 = 50; // V1.c1 to V4.c1 endcap enclosure, on two opposite sides
}
