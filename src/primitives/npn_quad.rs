use super::guard_ring::{substrate_ring, DEFAULT_WIDTH};
use super::Generated;
use crate::devices::npn13g2::{self, RING_WIDTH};
use crate::devices::tie::contacts;
use crate::devices::via::via_stack;
use crate::devices::ParamError;
use crate::geometry::{Point, Rect, Transform};
use crate::layout::{Cell, Library};
use crate::netlist::{Device, Subckt};
use crate::tech::{layers, rules};

pub const PORTS: [&str; 4] = ["cp", "cn", "e", "vss"];
pub const TWO_CORE_PORTS: [&str; 6] = ["cpa", "cna", "cpb", "cnb", "e", "vss"];
pub const CORES_MAX: usize = 2;

const STRAP_WIDTH: i64 = 800;
const EMITTER_RISER: i64 = 1000;
const RING_GAP: i64 = 1000;
/// clear space between the array or the ring and the nearest collector bar
const BAR_MARGIN: i64 = 100;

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

/// The core and the device of the unit at column `col`, row `row` of an array of `cores` cores.
/// Each core takes a pair of columns mirrored about the array's centre (A B B A for two cores), so
/// every core keeps its Q1 and Q2 on the diagonals of its own columns.
pub fn unit_at(cores: usize, col: usize, row: usize) -> (usize, Side) {
    let core = if col < cores {
        col
    } else {
        2 * cores - 1 - col
    };
    (core, side_at(col / cores, row))
}

/// Nets and device names of one core.
struct Core {
    cp: &'static str,
    cn: &'static str,
    one: &'static str,
    two: &'static str,
}

fn core_names(cores: usize) -> &'static [Core] {
    const ONE: [Core; 1] = [Core {
        cp: "cp",
        cn: "cn",
        one: "Q1",
        two: "Q2",
    }];
    const TWO: [Core; 2] = [
        Core {
            cp: "cpa",
            cn: "cna",
            one: "QA1",
            two: "QA2",
        },
        Core {
            cp: "cpb",
            cn: "cnb",
            one: "QB1",
            two: "QB2",
        },
    ];
    if cores == 1 {
        &ONE
    } else {
        &TWO
    }
}

/// The Metal4 collector bars of core `core` above (cp) and below (cn) `array`. The first core's bars
/// lie outermost, each later core's one bar pitch further in.
fn bars(array: Rect, cores: usize, core: usize) -> (Rect, Rect) {
    let level = (cores - 1 - core) as i64;
    let offset = BAR_MARGIN + level * (STRAP_WIDTH + rules::MN_E);
    let top = Rect::new(
        array.x0,
        array.y1 + offset,
        array.x1,
        array.y1 + offset + STRAP_WIDTH,
    );
    let bottom = Rect::new(
        array.x0,
        array.y0 - offset - STRAP_WIDTH,
        array.x1,
        array.y0 - offset,
    );
    (top, bottom)
}

/// A cross-coupled npn13G2 pair split into four units of `unit_nx` emitters in a 2x2 common-centroid
/// arrangement, the collectors joined on Metal3 straps and Metal4 bars, the emitters on Metal2, inside a
/// substrate guard ring. With `cores` = 2 two such pairs (A on cpa and cna, B on cpb and cnb) share the
/// emitter node in one ring, their columns interleaved A B B A.
pub fn generate(name: &str, unit_nx: u32, cores: usize) -> Result<Generated, ParamError> {
    if cores == 0 || cores > CORES_MAX {
        return Err(ParamError::new(
            "cores",
            format!("must be 1 to {}, got {}", CORES_MAX, cores),
        ));
    }
    let npn = npn13g2::draw(unit_nx)?;
    let stretch = npn.stretch;
    let pitch_x = npn.ring.width() - RING_WIDTH;
    let pitch_y = npn.ring.height() - RING_WIDTH;
    let columns = 2 * cores;
    let names = core_names(cores);

    let mut top = Cell::new(name);
    let ports: &[&str] = if cores == 1 { &PORTS } else { &TWO_CORE_PORTS };
    let mut subckt = Subckt::new(name, ports);

    // strap columns, left for cp and right for cn in every column
    let strap_cp = |col: i64| Rect::centered(col * pitch_x - 525, 0, STRAP_WIDTH, 0);
    let strap_cn = |col: i64| Rect::centered(col * pitch_x + stretch + 525, 0, STRAP_WIDTH, 0);

    let mut unit_index = vec![[0usize; 2]; cores];
    for row in 0..2usize {
        for col in 0..columns {
            let (dx, dy) = (col as i64 * pitch_x, row as i64 * pitch_y);
            top.place(&npn.cell.name, Transform::translate(dx, dy));
            let (core, side) = unit_at(cores, col, row);
            let nets = &names[core];
            let (device, collector, base) = match side {
                Side::One => (nets.one, nets.cp, nets.cn),
                Side::Two => (nets.two, nets.cn, nets.cp),
            };
            let k = if side == Side::One { 0 } else { 1 };
            unit_index[core][k] += 1;
            top.label(layers::TEXT, device, Point::new(dx, dy));
            subckt.add(
                Device::new(
                    &format!("X{}_{}", device, unit_index[core][k]),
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
        npn.ring.x1 + (columns as i64 - 1) * pitch_x,
        npn.ring.y1 + pitch_y,
    );
    for row in 0..3 {
        let y = array.y0 + row * pitch_y;
        contacts(&mut top, Rect::new(array.x0, y, array.x1, y + RING_WIDTH));
    }
    for col in 0..=columns as i64 {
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
    let last = (columns as i64 - 1) * pitch_x;
    let riser_left = Rect::new(
        npn.emitter.x0 - 275 - EMITTER_RISER,
        0,
        npn.emitter.x0 - 275,
        0,
    );
    let riser_right = Rect::new(
        last + npn.emitter.x1 + 275,
        0,
        last + npn.emitter.x1 + 275 + EMITTER_RISER,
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

    // collector straps on Metal3, bars on Metal4 above (cp) and below (cn) the array
    // A strap of an outer bar crosses the inner bars with no via, so it joins only its own core.
    for col in 0..columns {
        let (core, _) = unit_at(cores, col, 0);
        let (bar_cp, bar_cn) = bars(array, cores, core);
        let cp = strap_cp(col as i64);
        let cn = strap_cn(col as i64);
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
    let all_bars: Vec<(Rect, Rect)> = (0..cores).map(|core| bars(array, cores, core)).collect();
    for (bar_cp, bar_cn) in &all_bars {
        top.rect(layers::METAL4, *bar_cp);
        top.rect(layers::METAL4, *bar_cn);
    }
    for (nets, (bar_cp, bar_cn)) in names.iter().zip(&all_bars) {
        top.label(layers::METAL4.label(), nets.cp, bar_cp.center());
        top.label(layers::METAL4.label(), nets.cn, bar_cn.center());
    }

    // guard ring, pushed out above and below to clear every bar
    let face = 2 * BAR_MARGIN + cores as i64 * STRAP_WIDTH + (cores as i64 - 1) * rules::MN_E;
    let guarded = array.grow_xy(0, face - RING_GAP);
    let outer = substrate_ring(&mut top, guarded, RING_GAP, DEFAULT_WIDTH)?;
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
        let g = generate("quad", 2, 1).unwrap();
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
        let g = generate("quad", 3, 1).unwrap();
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
        let g = generate("quad", 2, 1).unwrap();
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
        assert_eq!(generate("quad", 0, 1).unwrap_err().param, "nx");
    }

    #[test]
    fn core_count_outside_one_to_two_is_refused() {
        for cores in [0, CORES_MAX + 1] {
            let err = generate("octet", 2, cores).unwrap_err();
            assert_eq!(err.param, "cores");
            assert!(err.reason.contains(&cores.to_string()), "{}", err);
        }
        for cores in [1, CORES_MAX] {
            assert!(generate("octet", 2, cores).is_ok());
        }
    }

    #[test]
    fn two_core_columns_alternate_a_b_b_a_with_each_pair_on_its_diagonals() {
        let cores: Vec<usize> = (0..4).map(|col| unit_at(2, col, 0).0).collect();
        assert_eq!(cores, [0, 1, 1, 0]);
        for (col, row, core, side) in [
            (0, 0, 0, Side::One),
            (3, 1, 0, Side::One),
            (0, 1, 0, Side::Two),
            (3, 0, 0, Side::Two),
            (1, 0, 1, Side::One),
            (2, 1, 1, Side::One),
            (1, 1, 1, Side::Two),
            (2, 0, 1, Side::Two),
        ] {
            assert_eq!(unit_at(2, col, row), (core, side), "({}, {})", col, row);
        }

        // the labels as drawn, one per unit at the unit's origin
        let g = generate("octet", 2, 2).unwrap();
        let npn = npn13g2::draw(2).unwrap();
        let pitch = npn.ring.width() - RING_WIDTH;
        let top = g.library.get("octet").unwrap();
        let mut found: Vec<(i64, i64, String)> = top
            .labels
            .iter()
            .filter(|l| l.layer == layers::TEXT)
            .map(|l| (l.at.y, l.at.x / pitch, l.text.clone()))
            .collect();
        found.sort();
        let names: Vec<&str> = found.iter().map(|(_, _, t)| t.as_str()).collect();
        assert_eq!(
            names,
            ["QA1", "QB1", "QB2", "QA2", "QA2", "QB2", "QB1", "QA1"]
        );
    }

    #[test]
    fn two_cores_keep_each_centroid_at_the_centre() {
        use crate::checks::centroid::{check, DeviceKind, Spec};
        // Columns at x = 0, 7.65, 15.3 and 22.95 um. Each device has one unit in each row and one in
        // each column of its core, which are mirrored about x = 11.475 um, so with the unit's emitters
        // at 0 and 1.85 um every device sits at (12.4, 3.105) um with 0.252 um2 of emitter.
        let g = generate("octet", 2, 2).unwrap();
        let flat = g.library.flatten("octet").unwrap();
        for pair in [["QA1", "QA2"], ["QB1", "QB2"]] {
            let report = check(&flat, &Spec::new(DeviceKind::Hbt, &pair)).unwrap();
            assert!(report.passed(), "{}", report);
            for d in &report.devices {
                assert_eq!(d.units, 2, "{:?}", d);
                assert!(
                    (d.x - 12_400.0).abs() < 0.5 && (d.y - 3105.0).abs() < 0.5,
                    "{:?}",
                    d
                );
                assert!((d.area - 252_000.0).abs() < 1.0, "{:?}", d);
            }
        }
    }

    #[test]
    fn two_core_netlist_cross_couples_within_each_core() {
        let g = generate("octet", 2, 2).unwrap();
        assert_eq!(g.subckt.ports, TWO_CORE_PORTS);
        assert_eq!(g.subckt.count("npn13G2"), 8);
        for (device, collector, base) in [
            ("XQA1", "cpa", "cna"),
            ("XQA2", "cna", "cpa"),
            ("XQB1", "cpb", "cnb"),
            ("XQB2", "cnb", "cpb"),
        ] {
            let units: Vec<_> = g
                .subckt
                .devices
                .iter()
                .filter(|d| d.name.starts_with(&format!("{}_", device)))
                .collect();
            assert_eq!(units.len(), 2, "{}", device);
            for d in units {
                assert_eq!(d.nodes, [collector, base, "e", "vss"], "{}", d.name);
                assert_eq!(d.params, vec![("Nx".to_string(), "2".to_string())]);
            }
        }
    }

    /// Metal4 shapes that span the array, lowest first.
    fn long_bars(flat: &crate::layout::FlatLayout) -> Vec<Rect> {
        let mut bars: Vec<Rect> = flat
            .on(layers::METAL4)
            .iter()
            .map(|p| p.bbox().unwrap())
            .filter(|r| r.width() > 10_000)
            .collect();
        bars.sort_by_key(|r| r.y0);
        bars
    }

    #[test]
    fn two_core_bars_pair_up_on_each_face_with_core_a_outermost() {
        let g = generate("octet", 2, 2).unwrap();
        let flat = g.library.flatten("octet").unwrap();
        let bars = long_bars(&flat);
        assert_eq!(bars.len(), 4);
        for bar in &bars {
            assert!(bar.height() >= 800, "{}", bar);
        }
        assert_eq!(bars[1].y0 - bars[0].y1, rules::MN_E);
        assert_eq!(bars[3].y0 - bars[2].y1, rules::MN_E);
        let labels: Vec<_> = flat.labels_on(layers::METAL4.label()).collect();
        for (bar, net) in bars.iter().zip(["cna", "cnb", "cpb", "cpa"]) {
            let on: Vec<&str> = labels
                .iter()
                .filter(|l| bar.contains(l.at))
                .map(|l| l.text.as_str())
                .collect();
            assert_eq!(on, [net], "{}", bar);
        }
    }

    #[test]
    fn outer_straps_pass_under_inner_bars_without_a_via() {
        let g = generate("octet", 2, 2).unwrap();
        let flat = g.library.flatten("octet").unwrap();
        let npn = npn13g2::draw(2).unwrap();
        let pitch = npn.ring.width() - RING_WIDTH;
        let bars = long_bars(&flat);
        let bar_core = [0, 1, 1, 0];
        let cuts = flat.on(layers::VIA3);
        // four straps per column, each landing on one bar
        assert!(!cuts.is_empty());
        let mut landed = [[false; 2]; 4];
        for cut in cuts {
            let cut = cut.bbox().unwrap();
            let under: Vec<usize> = (0..4).filter(|&i| bars[i].encloses(&cut)).collect();
            assert_eq!(under.len(), 1, "Via3 at {} lies off the bars", cut);
            let col = (cut.x0 + 925).div_euclid(pitch) as usize;
            assert_eq!(
                bar_core[under[0]],
                unit_at(2, col, 0).0,
                "Via3 at {} joins column {} to another core's bar",
                cut,
                col
            );
            landed[col][(under[0] >= 2) as usize] = true;
        }
        assert_eq!(landed, [[true; 2]; 4]);
    }
}
