use crate::devices::tie::{ring_arms, substrate_tie, well_tie};
use crate::devices::ParamError;
use crate::geometry::Rect;
use crate::layout::Cell;
use crate::tech::{layers, rules};

pub const DEFAULT_WIDTH: i64 = 500;

/// A closed ring of p+ substrate ties around `region`: Activ, pSD, contacts and Metal1 on every arm.
/// `gap` is the clear space between `region` and the ring's inner edge. Returns the ring's outer edge.
pub fn substrate_ring(
    cell: &mut Cell,
    region: Rect,
    gap: i64,
    width: i64,
) -> Result<Rect, ParamError> {
    let outer = ring_outline(region, gap, width)?;
    for arm in ring_arms(outer, width) {
        substrate_tie(cell, arm);
    }
    Ok(outer)
}

/// A closed ring of n+ well ties around `region` inside one NWell that covers the region and the ring.
/// Returns the ring's outer edge; the NWell reaches `WELL_OVERHANG` beyond it.
pub fn well_ring(cell: &mut Cell, region: Rect, gap: i64, width: i64) -> Result<Rect, ParamError> {
    let outer = ring_outline(region, gap, width)?;
    for arm in ring_arms(outer, width) {
        well_tie(cell, arm);
    }
    cell.rect(layers::NWELL, outer.grow(WELL_OVERHANG));
    Ok(outer)
}

pub const WELL_OVERHANG: i64 = 400;

fn ring_outline(region: Rect, gap: i64, width: i64) -> Result<Rect, ParamError> {
    let min_width = 2 * rules::CNT_C + rules::CNT_A;
    if width < min_width {
        return Err(ParamError::new(
            "ring_width",
            format!(
                "must be at least {} nm to hold a contact, got {}",
                min_width, width
            ),
        ));
    }
    if gap < rules::ACT_B {
        return Err(ParamError::new(
            "ring_gap",
            format!("must be at least {} nm (Act.b), got {}", rules::ACT_B, gap),
        ));
    }
    Ok(region.grow(gap + width))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::layers;

    #[test]
    fn ring_surrounds_region_with_contacts_on_each_arm() {
        let mut cell = Cell::new("g");
        let region = Rect::new(0, 0, 10_000, 6_000);
        let outer = substrate_ring(&mut cell, region, 1000, DEFAULT_WIDTH).unwrap();
        assert_eq!(outer, region.grow(1500));
        let cuts: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|(l, _)| *l == layers::CONT)
            .map(|(_, s)| s.bbox().unwrap())
            .collect();
        assert!(cuts.iter().any(|c| c.y1 < region.y0));
        assert!(cuts.iter().any(|c| c.y0 > region.y1));
        assert!(cuts.iter().any(|c| c.x1 < region.x0));
        assert!(cuts.iter().any(|c| c.x0 > region.x1));
        assert!(cuts.iter().all(|c| !c.overlaps(&region)));
    }

    #[test]
    fn narrow_ring_or_gap_is_refused() {
        let mut cell = Cell::new("g");
        let region = Rect::new(0, 0, 1000, 1000);
        assert_eq!(
            substrate_ring(&mut cell, region, 1000, 200)
                .unwrap_err()
                .param,
            "ring_width"
        );
        assert_eq!(
            substrate_ring(&mut cell, region, 100, 500)
                .unwrap_err()
                .param,
            "ring_gap"
        );
    }
}
