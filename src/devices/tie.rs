use crate::geometry::{snap_down, Rect};
use crate::layout::Cell;
use crate::tech::{layers, rules};

/// A p+ substrate tie in PWell over `active`: Activ, pSD, a contact row or array, and Metal1.
pub fn substrate_tie(cell: &mut Cell, active: Rect) -> usize {
    cell.rect(layers::ACTIV, active);
    cell.rect(layers::PSD, active.grow(rules::PSD_C1.max(100)));
    cell.rect(layers::METAL1, active);
    contacts(cell, active)
}

/// An n+ well tie over `active`: Activ, a contact row or array, and Metal1. The caller draws the NWell.
pub fn well_tie(cell: &mut Cell, active: Rect) -> usize {
    cell.rect(layers::ACTIV, active);
    cell.rect(layers::METAL1, active);
    contacts(cell, active)
}

/// Contacts inside `active`, keeping the Activ enclosure on every side.
pub fn contacts(cell: &mut Cell, active: Rect) -> usize {
    let (a, b, enc) = (rules::CNT_A, rules::CNT_B, rules::CNT_C);
    let fit = |span: i64| {
        if span - 2 * enc < a {
            0
        } else {
            (span - 2 * enc + b) / (a + b)
        }
    };
    let (nx, ny) = (fit(active.width()), fit(active.height()));
    if nx == 0 || ny == 0 {
        return 0;
    }
    let span_x = nx * a + (nx - 1) * b;
    let span_y = ny * a + (ny - 1) * b;
    let x0 = snap_down(active.x0 + (active.width() - span_x) / 2);
    let y0 = snap_down(active.y0 + (active.height() - span_y) / 2);
    for i in 0..nx {
        for j in 0..ny {
            let x = x0 + i * (a + b);
            let y = y0 + j * (a + b);
            cell.rect(layers::CONT, Rect::new(x, y, x + a, y + a));
        }
    }
    (nx * ny) as usize
}

/// The four arms of a closed rectangular ring with outer edge `outer` and arm width `width`.
pub fn ring_arms(outer: Rect, width: i64) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Rect::new(outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Rect::new(
            outer.x0,
            outer.y0 + width,
            outer.x0 + width,
            outer.y1 - width,
        ),
        Rect::new(
            outer.x1 - width,
            outer.y0 + width,
            outer.x1,
            outer.y1 - width,
        ),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn contacts_stay_inside_with_enclosure() {
        let mut cell = Cell::new("t");
        let active = Rect::new(0, 0, 500, 2000);
        let n = substrate_tie(&mut cell, active);
        assert_eq!(n, 6);
        for (layer, shape) in &cell.shapes {
            if *layer == layers::CONT {
                let r = shape.bbox().unwrap();
                assert!(active.grow(-rules::CNT_C).encloses(&r));
            }
        }
    }

    #[test]
    fn ring_arms_close_the_ring() {
        let arms = ring_arms(Rect::new(0, 0, 1000, 800), 100);
        let area: i64 = arms.iter().map(|r| r.area()).sum();
        assert_eq!(area, 1000 * 800 - 800 * 600);
    }
}
