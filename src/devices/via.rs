use crate::geometry::Rect;
use crate::layout::Cell;
use crate::tech::{layers, rules, METALS, VIAS};

/// Fills `region` with a via array on cut layer `level` (0 is Via1) and draws both metals over it.
/// The array keeps the endcap enclosure on the pair of sides that has room for it.
pub fn via_array(cell: &mut Cell, level: usize, region: Rect) -> usize {
    let (a, b) = (rules::VX_A, rules::VX_B);
    let (ex, ey) = if region.width() - a >= 2 * rules::VX_C1 {
        (
            rules::VX_C1,
            (region.height() - a).min(2 * rules::VX_C1) / 2,
        )
    } else {
        ((region.width() - a).min(2 * rules::VX_C1) / 2, rules::VX_C1)
    };
    let fit = |span: i64, enc: i64| {
        if enc < rules::VX_C || span - 2 * enc < a {
            0
        } else {
            (span - 2 * enc + b) / (a + b)
        }
    };
    let (nx, ny) = (fit(region.width(), ex), fit(region.height(), ey));
    cell.rect(METALS[level], region);
    cell.rect(METALS[level + 1], region);
    if nx == 0 || ny == 0 {
        return 0;
    }
    let span_x = nx * a + (nx - 1) * b;
    let span_y = ny * a + (ny - 1) * b;
    let x0 = crate::geometry::snap_down(region.x0 + (region.width() - span_x) / 2);
    let y0 = crate::geometry::snap_down(region.y0 + (region.height() - span_y) / 2);
    for i in 0..nx {
        for j in 0..ny {
            let x = x0 + i * (a + b);
            let y = y0 + j * (a + b);
            cell.rect(VIAS[level], Rect::new(x, y, x + a, y + a));
        }
    }
    (nx * ny) as usize
}

/// A stack of via arrays from metal `from` up to metal `to` (0 is Metal1) over `region`.
pub fn via_stack(cell: &mut Cell, from: usize, to: usize, region: Rect) -> usize {
    (from..to)
        .map(|level| via_array(cell, level, region))
        .min()
        .unwrap_or(0)
}

/// TopVia2 over `region`, which both TopMetal1 and TopMetal2 cover.
pub fn top_via2_array(cell: &mut Cell, region: Rect) -> usize {
    let (a, b) = (rules::TV2_A, rules::TV2_B);
    let inner = region.grow(-rules::TV2_C.max(rules::TV2_D));
    let fit = |span: i64| if span < a { 0 } else { (span + b) / (a + b) };
    let (nx, ny) = (fit(inner.width()), fit(inner.height()));
    let x0 = crate::geometry::snap_down(inner.x0 + (inner.width() - (nx * a + (nx - 1) * b)) / 2);
    let y0 = crate::geometry::snap_down(inner.y0 + (inner.height() - (ny * a + (ny - 1) * b)) / 2);
    for i in 0..nx {
        for j in 0..ny {
            let (x, y) = (x0 + i * (a + b), y0 + j * (a + b));
            cell.rect(layers::TOPVIA2, Rect::new(x, y, x + a, y + a));
        }
    }
    (nx * ny) as usize
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::layers;

    fn cuts(cell: &Cell) -> Vec<Rect> {
        cell.shapes
            .iter()
            .filter(|(l, _)| *l == layers::VIA1)
            .map(|(_, s)| s.bbox().unwrap())
            .collect()
    }

    #[test]
    fn array_keeps_enclosure_and_spacing() {
        let mut cell = Cell::new("v");
        let region = Rect::new(0, 0, 800, 260);
        assert_eq!(via_array(&mut cell, 0, region), 2);
        let v = cuts(&cell);
        for r in &v {
            assert!(r.x0 - region.x0 >= rules::VX_C1 && region.x1 - r.x1 >= rules::VX_C1);
            assert!(r.y0 - region.y0 >= 10 && region.y1 - r.y1 >= 10);
            assert_eq!(r.width(), rules::VX_A);
        }
        assert!(v[1].x0 - v[0].x1 >= rules::VX_B);
    }

    #[test]
    fn too_small_region_gets_no_cut() {
        let mut cell = Cell::new("v");
        assert_eq!(via_array(&mut cell, 0, Rect::new(0, 0, 200, 200)), 0);
        // 205 nm leaves 7.5 nm on each side, under V1.c
        assert_eq!(via_array(&mut cell, 0, Rect::new(0, 0, 205, 400)), 0);
        assert_eq!(via_array(&mut cell, 0, Rect::new(0, 0, 210, 400)), 1);
    }
}
