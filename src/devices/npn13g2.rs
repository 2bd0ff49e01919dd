use super::tie::ring_arms;
use super::ParamError;
use crate::geometry::{Point, Rect};
use crate::layout::Cell;
use crate::tech::layers;

/// Emitter pitch of a multi-emitter npn13G2.
pub const EMITTER_PITCH: i64 = 1850;
pub const NX_MAX: u32 = 10;
/// Width of the device's own substrate-tie ring (Activ).
pub const RING_WIDTH: i64 = 500;

/// A drawn npn13G2 with the terminals that a primitive wires to, in the cell's coordinates.
#[derive(Clone, Debug)]
pub struct Npn {
    pub cell: Cell,
    pub nx: u32,
    /// distance from the first emitter to the last
    pub stretch: i64,
    /// Metal1 collector bar
    pub collector: Rect,
    /// Metal1 base bar
    pub base: Rect,
    /// Metal2 emitter bar
    pub emitter: Rect,
    /// outer edge of the substrate-tie ring (Activ)
    pub ring: Rect,
    pub trans: Rect,
}

pub fn cell_name(nx: u32) -> String {
    format!("npn13g2_nx{}", nx)
}

/// Draws an npn13G2 with `nx` emitters of 0.07 um x 0.9 um, origin at the first emitter's centre.
/// The emitter, base and collector geometry follows the kit's device definition. The substrate-tie
/// ring carries Metal1 but no contacts: rings of neighbouring units merge, so the contacts are placed
/// by whatever arranges the units.
pub fn draw(nx: u32) -> Result<Npn, ParamError> {
    if nx == 0 || nx > NX_MAX {
        return Err(ParamError::new(
            "nx",
            format!("must be 1 to {}, got {}", NX_MAX, nx),
        ));
    }
    let stretch = EMITTER_PITCH * (nx as i64 - 1);
    let mut cell = Cell::new(cell_name(nx));

    for i in 0..nx as i64 {
        let x = EMITTER_PITCH * i;
        cell.polygon(
            layers::ACTIV_MASK,
            &[
                (x - 235, -830),
                (x - 445, -620),
                (x - 925, -620),
                (x - 925, 980),
                (x + 925, 980),
                (x + 925, -620),
                (x + 445, -620),
                (x + 235, -830),
            ],
        );
        cell.rect(layers::CONT, Rect::new(x - 825, 1050, x + 825, 1210));
        cell.rect(layers::CONT, Rect::new(x - 760, -1220, x + 760, -1060));
        cell.rect(layers::EMWIND, Rect::new(x - 35, -450, x + 35, 450));
        cell.rect(layers::HEATTRANS, Rect::new(x - 85, -500, x + 85, 500));
        cell.rect(layers::METAL1, Rect::new(x - 350, -785, x + 350, 770));
        for y in [-720, -310, 100, 510] {
            cell.rect(layers::VIA1, Rect::new(x - 300, y, x - 110, y + 190));
            cell.rect(layers::VIA1, Rect::new(x + 110, y, x + 300, y + 190));
        }
        cell.polygon(
            layers::NSD_BLOCK,
            &[
                (x - 975, -2430),
                (x - 975, -900),
                (x - 555, -480),
                (x - 555, 690),
                (x - 305, 940),
                (x + 305, 940),
                (x + 555, 690),
                (x + 555, -480),
                (x + 975, -900),
                (x + 975, -2430),
            ],
        );
    }

    // collector diffusion and the three terminal bars
    cell.rect(layers::ACTIV, Rect::new(-925, 980, stretch + 925, 1280));
    let collector = Rect::new(-925, 1000, stretch + 925, 1460);
    let base = Rect::new(-975, -1270, stretch + 975, -1010);
    let emitter = Rect::new(-925, -785, stretch + 925, 770);
    cell.rect(layers::METAL1, collector);
    cell.rect(layers::METAL1, base);
    cell.rect(layers::METAL2, emitter);

    // device marker and the substrate-tie ring that must enclose it
    let trans = Rect::new(-2450, -2430, stretch + 2450, 2880);
    cell.rect(layers::TRANS, trans);
    let ring = trans.grow(700);
    for arm in ring_arms(ring.grow(200), 900) {
        cell.rect(layers::PSD, arm);
    }
    for arm in ring_arms(ring, RING_WIDTH) {
        cell.rect(layers::ACTIV, arm);
        cell.rect(layers::METAL1, arm);
    }

    // the kit's deck knows the device by these texts and the emitter's Metal2 pin
    cell.rect(
        layers::METAL2.pin(),
        Rect::new(-745, -785, stretch + 745, 770),
    );
    cell.label(layers::TEXT, "npn13G2", Point::new(0, 2310));
    cell.label(layers::TEXT, "E", Point::new(stretch / 2, -5));
    cell.label(layers::TEXT, "B", Point::new(stretch / 2, -1140));
    cell.label(layers::TEXT, "C", Point::new(stretch / 2, 1240));

    Ok(Npn {
        cell,
        nx,
        stretch,
        collector,
        base,
        emitter,
        ring,
        trans,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn count(cell: &Cell, layer: crate::tech::Layer) -> usize {
        cell.shapes.iter().filter(|(l, _)| *l == layer).count()
    }

    #[test]
    fn emitters_follow_nx() {
        for nx in [1, 2, 3] {
            let npn = draw(nx).unwrap();
            assert_eq!(count(&npn.cell, layers::EMWIND), nx as usize);
            assert_eq!(count(&npn.cell, layers::VIA1), 8 * nx as usize);
            assert_eq!(npn.cell.name, format!("npn13g2_nx{}", nx));
        }
    }

    #[test]
    fn ring_encloses_marker_and_bars_clear_each_other() {
        let npn = draw(2).unwrap();
        assert!(npn.ring.grow(-RING_WIDTH).encloses(&npn.trans));
        assert!(npn.collector.y0 - npn.emitter.y1 >= crate::tech::rules::M1_E);
        assert!(npn.emitter.y0 - npn.base.y1 >= crate::tech::rules::M1_E);
    }

    #[test]
    fn bar_contacts_keep_their_metal1_enclosure() {
        let npn = draw(3).unwrap();
        let bars: Vec<Rect> = npn
            .cell
            .shapes
            .iter()
            .filter(|(l, s)| *l == layers::CONT && s.bbox().unwrap().width() > 1000)
            .map(|(_, s)| s.bbox().unwrap())
            .collect();
        assert_eq!(bars.len(), 6);
        for bar in bars {
            let metal = if bar.y0 > 0 { npn.collector } else { npn.base };
            assert!(
                metal.grow(-crate::tech::rules::CNTB_H1).encloses(&bar),
                "{}",
                bar
            );
        }
    }

    #[test]
    fn nx_out_of_range_names_the_parameter() {
        for nx in [0, NX_MAX + 1] {
            let err = draw(nx).unwrap_err();
            assert_eq!(err.param, "nx");
        }
    }
}
