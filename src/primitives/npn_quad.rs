use super::guard_ring::{substrate_ring, DEFAULT_WIDTH};
use super::Generated;
use crate::devices::npn13g2::{self, RING_WIDTH};
use crate::devices::tie::contacts;
use crate::devices::via::via_stack;
use crate::devices::ParamError;
use crate::geometry::{Point, Rect, Transform};
use crate::layout::{Cell, Library};
use crate::netlist::{Device, Subckt};
use crate::tech::layers;

pub const PORTS: [&str; 4] = ["cp", "cn", "e", "vss"];

const STRAP_WIDTH: i64 = 800;
const EMITTER_RISER: i64 = 1000;
const RING_GAP: i64 = 1000;

/// Which device of the pair a unit belongs to.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    /// Q1: collector cp, base cn
    One,
    /// Q2: collector cn, base cp
    Two,
}

/// The unit at column `col`, row `row` of the A B / B A arrangement.
pub fn side_at(col: usize, row: usize) -> Side {
    if (col + row) % 2 == 0 {
        Side::One
    } else {
        Side::Two
    }
}

/// A cross-coupled npn13G2 pair split into four units of `unit_nx` emitters in a 2x2 common-centroid
/// arrangement, the collectors joined on Metal3 straps and Metal4 bars, the emitters on Metal2, inside a
/// substrate guard ring.
pub fn generate(name: &str, unit_nx: u32) -> Result<Generated, ParamError> {
    let npn = npn13g2::draw(unit_nx)?;
    let stretch = npn.stretch;
    let pitch_x = npn.ring.width() - RING_WIDTH;
    let pitch_y = npn.ring.height() - RING_WIDTH;

    let mut top = Cell::new(name);
    let mut subckt = Subckt::new(name, &PORTS);

    // strap columns, left for cp and right for cn in every column
    let strap_cp = |col: i64| Rect::centered(col * pitch_x - 525, 0, STRAP_WIDTH, 0);
    let strap_cn = |col: i64| Rect::centered(col * pitch_x + stretch + 525, 0, STRAP_WIDTH, 0);

    let mut unit_index = [0usize; 2];
    for row in 0..2usize {
        for col in 0..2usize {
            let (dx, dy) = (col as i64 * pitch_x, row as i64 * pitch_y);
            top.place(&npn.cell.name, Transform::translate(dx, dy));
            let side = side_at(col, row);
            let (device, collector, base) = match side {
                Side::One => ("Q1", "cp", "cn"),
                Side::Two => ("Q2", "cn", "cp"),
            };
            let k = if side == Side::One { 0 } else { 1 };
            unit_index[k] += 1;
            top.label(layers::TEXT, device, Point::new(dx, dy));
            subckt.add(
                Device::new(
                    &format!("X{}_{}", device, unit_index[k]),
                    &[collector, base, "e", "vss"],
                    "npn13G2",
                )
                .param("Nx", unit_nx),
            );

            // collector and base bars up to the straps of their nets
            let c_bar = npn.collector.translate(dx, dy);
            let b_bar = npn.base.translate(dx, dy);
            let (c_strap, b_strap) = match side {
                Side::One => (strap_cp(col as i64), strap_cn(col as i64)),
                Side::Two => (strap_cn(col as i64), strap_cp(col as i64)),
            };
            via_stack(
                &mut top,
                0,
                2,
                Rect::new(c_strap.x0, c_bar.y0, c_strap.x1, c_bar.y1),
            );
            via_stack(
                &mut top,
                0,
                2,
                Rect::new(b_strap.x0, b_bar.y0, b_strap.x1, b_bar.y1),
            );
        }
    }

    // array extent over the merged unit rings, and the contacts on their shared grid
    let array = Rect::new(
        npn.ring.x0,
        npn.ring.y0,
        npn.ring.x1 + pitch_x,
        npn.ring.y1 + pitch_y,
    );
    for row in 0..3 {
        let y = array.y0 + row * pitch_y;
        contacts(&mut top, Rect::new(array.x0, y, array.x1, y + RING_WIDTH));
    }
    for col in 0..3 {
        let x = array.x0 + col * pitch_x;
        for row in 0..2 {
            let y = array.y0 + row * pitch_y;
            contacts(
                &mut top,
                Rect::new(x, y + RING_WIDTH, x + RING_WIDTH, y + pitch_y),
            );
        }
    }

    // emitters: a Metal2 band per row and a riser on each side
    let riser_left = Rect::new(
        npn.emitter.x0 - 275 - EMITTER_RISER,
        0,
        npn.emitter.x0 - 275,
        0,
    );
    let riser_right = Rect::new(
        pitch_x + npn.emitter.x1 + 275,
        0,
        pitch_x + npn.emitter.x1 + 275 + EMITTER_RISER,
        0,
    );
    for row in 0..2 {
        let band = npn.emitter.translate(0, row * pitch_y);
        top.rect(
            layers::METAL2,
            Rect::new(riser_left.x0, band.y0, riser_right.x1, band.y1),
        );
    }
    let (e_low, e_high) = (npn.emitter.y0, npn.emitter.y1 + pitch_y);
    top.rect(
        layers::METAL2,
        Rect::new(riser_left.x0, e_low, riser_left.x1, e_high),
    );
    top.rect(
        layers::METAL2,
        Rect::new(riser_right.x0, e_low, riser_right.x1, e_high),
    );
    top.label(
        layers::METAL2.label(),
        "e",
        Point::new((riser_left.x0 + riser_left.x1) / 2, (e_low + e_high) / 2),
    );

    // collector straps on Metal3, joined by Metal4 bars above (cp) and below (cn) the array
    let bar_cp = Rect::new(
        array.x0,
        array.y1 + 100,
        array.x1,
        array.y1 + RING_GAP - 100,
    );
    let bar_cn = Rect::new(
        array.x0,
        array.y0 - RING_GAP + 100,
        array.x1,
        array.y0 - 100,
    );
    for col in 0..2 {
        let cp = strap_cp(col);
        let cn = strap_cn(col);
        top.rect(
            layers::METAL3,
            Rect::new(cp.x0, npn.base.y0, cp.x1, bar_cp.y1),
        );
        top.rect(
            layers::METAL3,
            Rect::new(cn.x0, bar_cn.y0, cn.x1, npn.collector.y1 + pitch_y),
        );
        via_stack(
            &mut top,
            2,
            3,
            Rect::new(cp.x0, bar_cp.y0, cp.x1, bar_cp.y1),
        );
        via_stack(
            &mut top,
            2,
            3,
            Rect::new(cn.x0, bar_cn.y0, cn.x1, bar_cn.y1),
        );
    }
    top.rect(layers::METAL4, bar_cp);
    top.rect(layers::METAL4, bar_cn);
    top.label(layers::METAL4.label(), "cp", bar_cp.center());
    top.label(layers::METAL4.label(), "cn", bar_cn.center());

    // guard ring
    let outer = substrate_ring(&mut top, array, RING_GAP, DEFAULT_WIDTH)?;
    top.label(
        layers::METAL1.label(),
        "vss",
        Point::new(outer.x0 + DEFAULT_WIDTH / 2, outer.center().y),
    );

    let mut library = Library::default();
    library
        .add(npn.cell.clone())
        .map_err(|e| ParamError::new("name", e.0))?;
    library.add(top).map_err(|e| ParamError::new("name", e.0))?;
    Ok(Generated {
        top: name.to_string(),
        library,
        subckt,
        extracted: None,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn arrangement_is_common_centroid() {
        assert_eq!(side_at(0, 0), Side::One);
        assert_eq!(side_at(1, 1), Side::One);
        assert_eq!(side_at(1, 0), Side::Two);
        assert_eq!(side_at(0, 1), Side::Two);
    }

    #[test]
    fn netlist_repeats_units_and_cross_couples() {
        let g = generate("quad", 2).unwrap();
        assert_eq!(g.subckt.ports, PORTS);
        assert_eq!(g.subckt.count("npn13G2"), 4);
        for d in &g.subckt.devices {
            assert!(d.params.iter().all(|(k, _)| k != "m"));
            assert_eq!(d.params, vec![("Nx".to_string(), "2".to_string())]);
            assert_ne!(
                d.nodes[0], d.nodes[1],
                "{} has its base on its collector",
                d.name
            );
        }
        let q1: Vec<_> = g
            .subckt
            .devices
            .iter()
            .filter(|d| d.name.starts_with("XQ1"))
            .collect();
        assert_eq!(q1.len(), 2);
        assert!(q1.iter().all(|d| d.nodes[..2] == ["cp", "cn"]));
    }

    #[test]
    fn layout_places_four_units_and_labels_ports() {
        let g = generate("quad", 3).unwrap();
        let top = g.library.get("quad").unwrap();
        assert_eq!(top.instances.len(), 4);
        for port in PORTS {
            assert!(
                top.labels
                    .iter()
                    .any(|l| l.text == port && l.layer.datatype == 25),
                "{} unlabelled",
                port
            );
        }
        let flat = g.library.flatten("quad").unwrap();
        assert_eq!(flat.on(layers::EMWIND).len(), 12);
    }

    #[test]
    fn centroid_test_agrees_with_hand_values() {
        use crate::checks::centroid::{check, DeviceKind, Spec};
        // Nx = 2 units: ring 8.15 um x 6.71 um, rings shared, so the unit pitch is 7.65 um x 6.21 um.
        // Q1 emitters at x = 0, 1.85, 7.65, 9.5 um and y = 0, 0, 6.21, 6.21 um, so both devices
        // sit at (4.75, 3.105) um with 4 x 0.07 x 0.9 = 0.252 um2 of emitter each.
        let g = generate("quad", 2).unwrap();
        let flat = g.library.flatten("quad").unwrap();
        let report = check(&flat, &Spec::new(DeviceKind::Hbt, &["Q1", "Q2"])).unwrap();
        assert!(report.passed(), "{}", report);
        for d in &report.devices {
            assert!(
                (d.x - 4750.0).abs() < 0.5 && (d.y - 3105.0).abs() < 0.5,
                "{:?}",
                d
            );
            assert!((d.area - 252_000.0).abs() < 1.0, "{:?}", d);
        }
    }

    #[test]
    fn bad_unit_size_names_parameter() {
        assert_eq!(generate("quad", 0).unwrap_err().param, "nx");
    }
}
