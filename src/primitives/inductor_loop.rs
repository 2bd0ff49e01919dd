use std::f64::consts::SQRT_2;

use super::guard_ring::DEFAULT_WIDTH;
use super::Generated;
use crate::devices::mos::microns;
use crate::devices::tie::{ring_arms, substrate_tie};
use crate::devices::ParamError;
use crate::geometry::{snap_down, snap_up, Point, Polygon, Rect, GRID};
use crate::layout::{Cell, Library};
use crate::netlist::{Device, Subckt};
use crate::tech::{layers, Layer};

pub const PORTS: [&str; 3] = ["LA", "LB", "sub"];

/// the kit's inductor marker; its pin and text purposes name the ports for the LVS deck
pub const IND: Layer = Layer::new(27, 0);
pub const PWELL_BLOCK: Layer = Layer::new(46, 21);
pub const NO_RCX: Layer = Layer::new(148, 0);
/// Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 with the nofill purpose
pub const NO_FILL: [Layer; 9] = [
    Layer::new(1, 23),
    Layer::new(5, 23),
    Layer::new(8, 23),
    Layer::new(10, 23),
    Layer::new(30, 23),
    Layer::new(50, 23),
    Layer::new(67, 23),
    Layer::new(126, 23),
    Layer::new(134, 23),
];

/// the kit's inductor2 minimum width, at TM2.a
pub const MIN_WIDTH: i64 = 2000;
/// Slt.c: wider TopMetal2 needs slits
pub const MAX_WIDTH: i64 = 30_000;
/// the kit's inductor2 minimum spacing, above TM2.b
pub const MIN_SPACE: i64 = 2100;
/// keeps every coordinate far inside the 32-bit range of GDS
pub const MAX_DIAMETER: i64 = 1_000_000;
/// the default clear space from the loop's outer edge to the marker's edge, as the kit's inductor2 keeps
pub const KEEP_OUT: i64 = 30_000;
/// the pins reach LEAD_OUTSIDE into the marker and must lie on the lead, while drc and lvs passed down to 5 nm
pub const MIN_KEEP_OUT: i64 = LEAD_OUTSIDE;
/// lead length beyond the marker, where the level above connects; the pins reach as far inside
pub const LEAD_OUTSIDE: i64 = 1000;
const RING_GAP: i64 = 1000;
const RING_BREAK: i64 = 2000;

/// TopMetal2 to substrate per um2 of area and per um of edge, the kit's Magic extraction values
const AREA_ATTOFARADS: f64 = 3.233;
const EDGE_ATTOFARADS: f64 = 31.175;

/// Half the width and the half-side of a regular octagon `across` wide between flats, centred on
/// the origin. The half-side is rounded down or up to the grid, so that a ring between an octagon
/// rounded down and one rounded up is nowhere narrower than on its flats.
fn octagon(across: i64, round_up: bool) -> (i64, i64) {
    let half_side = across as f64 * (SQRT_2 - 1.0) / 2.0;
    let half_side = if round_up {
        snap_up(half_side.ceil() as i64)
    } else {
        snap_down(half_side.floor() as i64)
    };
    (across / 2, half_side)
}

fn octagon_points(across: i64, round_up: bool) -> Vec<(i64, i64)> {
    let (r, h) = octagon(across, round_up);
    vec![
        (h, -r),
        (r, -h),
        (r, h),
        (h, r),
        (-h, r),
        (-r, h),
        (-r, -h),
        (-h, -r),
    ]
}

fn check(w: i64, s: i64, d: i64, keep_out: i64) -> Result<(), ParamError> {
    let step = 2 * GRID;
    for (param, value) in [("w", w), ("s", s), ("d", d)] {
        if value % step != 0 {
            return Err(ParamError::new(
                param,
                format!(
                    "{} nm is not a multiple of {} nm, which keeps the loop symmetric on the grid",
                    value, step
                ),
            ));
        }
    }
    if !(MIN_WIDTH..=MAX_WIDTH).contains(&w) {
        return Err(ParamError::new(
            "w",
            format!("must be {} to {} nm, got {}", MIN_WIDTH, MAX_WIDTH, w),
        ));
    }
    if s < MIN_SPACE {
        return Err(ParamError::new(
            "s",
            format!("must be at least {} nm, got {}", MIN_SPACE, s),
        ));
    }
    if d > MAX_DIAMETER {
        return Err(ParamError::new(
            "d",
            format!("must be at most {} nm, got {}", MAX_DIAMETER, d),
        ));
    }
    if keep_out % GRID != 0 {
        return Err(ParamError::new(
            "keep_out",
            format!("{} nm is not a multiple of the {} nm grid", keep_out, GRID),
        ));
    }
    if !(MIN_KEEP_OUT..=MAX_DIAMETER).contains(&keep_out) {
        return Err(ParamError::new(
            "keep_out",
            format!(
                "must be {} to {} nm, got {}",
                MIN_KEEP_OUT, MAX_DIAMETER, keep_out
            ),
        ));
    }
    let (_, inner_half_side) = octagon(d, false);
    if s / 2 + w > inner_half_side {
        return Err(ParamError::new(
            "d",
            format!(
                "{} nm leaves an inner flat of {} nm, too short for both leads and their spacing ({} nm)",
                d,
                2 * inner_half_side.max(0),
                s + 2 * w
            ),
        ));
    }
    Ok(())
}

/// The TopMetal2 of the loop and its leads as one polygon: the loop centred on the origin, open at
/// the bottom between the leads, which run down to `lead_end`.
fn metal(w: i64, s: i64, d: i64, lead_end: i64) -> Vec<(i64, i64)> {
    let (r, hi) = octagon(d, false);
    let (outer, ho) = octagon(d + 2 * w, true);
    let (x0, x1) = (s / 2, s / 2 + w);
    vec![
        (x1, lead_end),
        (x1, -outer),
        (ho, -outer),
        (outer, -ho),
        (outer, ho),
        (ho, outer),
        (-ho, outer),
        (-outer, ho),
        (-outer, -ho),
        (-ho, -outer),
        (-x1, -outer),
        (-x1, lead_end),
        (-x0, lead_end),
        (-x0, -r),
        (-hi, -r),
        (-r, -hi),
        (-r, hi),
        (-hi, r),
        (hi, r),
        (r, hi),
        (r, -hi),
        (hi, -r),
        (x0, -r),
        (x0, lead_end),
    ]
}

fn perimeter(polygon: &Polygon) -> f64 {
    let n = polygon.points.len();
    (0..n)
        .map(|i| {
            let (a, b) = (polygon.points[i], polygon.points[(i + 1) % n]);
            ((b.x - a.x) as f64).hypot((b.y - a.y) as f64)
        })
        .sum()
}

/// Capacitance of drawn TopMetal2 to the substrate in farads: plate and fringe, no shielding.
pub fn substrate_capacitance(polygon: &Polygon) -> f64 {
    let area = polygon.area() / 1e6;
    let edge = perimeter(polygon) / 1e3;
    (area * AREA_ATTOFARADS + edge * EDGE_ATTOFARADS) * 1e-18
}

fn spice_line(device: &Device) -> String {
    let mut text = format!(
        "{} {} {}",
        device.name,
        device.nodes.join(" "),
        device.model
    );
    for (key, value) in &device.params {
        text.push_str(&format!(" {}={}", key, value));
    }
    text
}

/// A one-turn inductor2 loop of width `w`, spacing `s` and inner diameter `d`, with `keep_out`
/// from the loop's outer edge to the marker's edge, all in nm.
pub fn generate(
    name: &str,
    w: i64,
    s: i64,
    d: i64,
    keep_out: i64,
) -> Result<Generated, ParamError> {
    check(w, s, d, keep_out)?;
    let marker_across = d + 2 * w + 2 * keep_out;
    let marker_edge = -marker_across / 2;
    let lead_end = marker_edge - LEAD_OUTSIDE;
    let mut top = Cell::new(name);

    // loop and leads
    let loop_metal = metal(w, s, d, lead_end);
    top.polygon(layers::TOPMETAL2, &loop_metal);

    // marker, keep-out and no-fill on one octagon
    let marker = octagon_points(marker_across, true);
    for layer in [IND, PWELL_BLOCK, NO_RCX].iter().chain(NO_FILL.iter()) {
        top.polygon(*layer, &marker);
    }
    top.label(layers::TEXT, "inductor2", Point::new(0, 0));

    // pins across the marker's edge, LA on the left
    for (port, side) in [("LA", -1), ("LB", 1)] {
        let x = side * (s + w) / 2;
        let pin = Rect::new(
            x - w / 2,
            marker_edge - LEAD_OUTSIDE,
            x + w / 2,
            marker_edge + LEAD_OUTSIDE,
        );
        top.rect(layers::TOPMETAL2.pin(), pin);
        top.rect(IND.pin(), pin);
        top.label(IND.label(), port, Point::new(x, marker_edge));
        top.label(
            layers::TOPMETAL2.label(),
            port,
            Point::new(x, marker_edge - LEAD_OUTSIDE / 2),
        );
    }

    // substrate ties around the marker and the lead ends; the ring is open at the top so that the
    // loop's field drives no current around it
    let region = Rect::new(marker_edge, lead_end, -marker_edge, -marker_edge);
    let ring = region.grow(RING_GAP + DEFAULT_WIDTH);
    let [bottom, upper, left, right] = ring_arms(ring, DEFAULT_WIDTH);
    let upper_halves = [
        Rect::new(upper.x0, upper.y0, -RING_BREAK / 2, upper.y1),
        Rect::new(RING_BREAK / 2, upper.y0, upper.x1, upper.y1),
    ];
    for arm in [bottom, left, right].into_iter().chain(upper_halves) {
        substrate_tie(&mut top, arm);
    }
    top.label(layers::METAL1.label(), "sub", left.center());

    let mut subckt = Subckt::new(name, &PORTS);
    let device = Device::new("XL1", &PORTS, "inductor2")
        .param("w", microns(w))
        .param("s", microns(s))
        .param("d", microns(d))
        .param("nr_r", 1)
        .param("lead", microns(keep_out + LEAD_OUTSIDE));
    subckt.add(device.clone());

    // Magic reads the loop as a plain wire and finds little of its capacitance inside the PWell
    // block, so the own extraction keeps the device and puts half the estimate at each lead.
    // substrate_cap = 0 keeps the model from counting that capacitance a second time.
    let farads = substrate_capacitance(&Polygon::new(
        loop_metal.iter().map(|&(x, y)| Point::new(x, y)).collect(),
    ));
    let mut extracted = format!(
        "* {} (own extraction by amitilekit)\n.subckt {} {}\n{}\n",
        name,
        name,
        PORTS.join(" "),
        spice_line(&device.param("substrate_cap", 0))
    );
    extracted.push_str(&format!(
        "* TopMetal2 to substrate at {} aF/um2 of area and {} aF/um of edge\n",
        AREA_ATTOFARADS, EDGE_ATTOFARADS
    ));
    for port in ["LA", "LB"] {
        extracted.push_str(&format!(
            "C{} {} sub {:.4}f\n",
            port,
            port,
            farads / 2.0 * 1e15
        ));
    }
    extracted.push_str(&format!(".ends {}\n", name));

    let mut library = Library::default();
    library.add(top).map_err(|e| ParamError::new("name", e.0))?;
    Ok(Generated {
        top: name.to_string(),
        library,
        subckt,
        extracted: Some(extracted),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::FlatLayout;

    const KIT: (i64, i64, i64) = (2000, 2100, 15_480);

    fn flat(w: i64, s: i64, d: i64, keep_out: i64) -> FlatLayout {
        let g = generate("loop", w, s, d, keep_out).unwrap();
        g.library.flatten(&g.top).unwrap()
    }

    fn loop_metal(flat: &FlatLayout) -> Polygon {
        let metal = flat.on(layers::TOPMETAL2);
        assert_eq!(metal.len(), 1);
        metal[0].clone()
    }

    /// Where the polygon's vertical edges cross the line at height `y`, left first.
    fn crossings_at_y(p: &Polygon, y: i64) -> Vec<i64> {
        let n = p.points.len();
        let mut xs: Vec<i64> = (0..n)
            .map(|i| (p.points[i], p.points[(i + 1) % n]))
            .filter(|(a, b)| a.x == b.x && y > a.y.min(b.y) && y < a.y.max(b.y))
            .map(|(a, _)| a.x)
            .collect();
        xs.sort();
        xs
    }

    fn crossings_at_x(p: &Polygon, x: i64) -> Vec<i64> {
        let n = p.points.len();
        let mut ys: Vec<i64> = (0..n)
            .map(|i| (p.points[i], p.points[(i + 1) % n]))
            .filter(|(a, b)| a.y == b.y && x > a.x.min(b.x) && x < a.x.max(b.x))
            .map(|(a, _)| a.y)
            .collect();
        ys.sort();
        ys
    }

    /// Distance between the two parallel edges of the upper right diagonal.
    fn diagonal_width(p: &Polygon) -> f64 {
        let n = p.points.len();
        let offsets: Vec<i64> = (0..n)
            .map(|i| (p.points[i], p.points[(i + 1) % n]))
            .filter(|(a, b)| a.x > 0 && a.y > 0 && b.x > 0 && b.y > 0)
            .filter(|(a, b)| (b.x - a.x).abs() == (b.y - a.y).abs() && a.x != b.x)
            .map(|(a, _)| a.x + a.y)
            .collect();
        assert_eq!(offsets.len(), 2, "{:?}", offsets);
        (offsets[0] - offsets[1]).abs() as f64 / SQRT_2
    }

    #[test]
    fn octagon_keeps_width_and_inner_diameter() {
        for (w, s, d) in [KIT, (2000, 2100, 18_080), (3000, 2500, 40_000)] {
            let metal = loop_metal(&flat(w, s, d, KEEP_OUT));
            assert_eq!(
                crossings_at_y(&metal, 0),
                vec![-d / 2 - w, -d / 2, d / 2, d / 2 + w]
            );
            assert_eq!(crossings_at_x(&metal, 0), vec![d / 2, d / 2 + w]);
            let diagonal = diagonal_width(&metal);
            assert!(
                diagonal >= w as f64 && diagonal < (w + 2 * GRID) as f64,
                "w {} gives {} nm on the diagonal",
                w,
                diagonal
            );
        }
    }

    #[test]
    fn vertices_on_grid_and_edges_at_multiples_of_45_degrees() {
        let flat = flat(2010, 2130, 20_000, 5005);
        for polygons in flat.shapes.values() {
            for p in polygons {
                let n = p.points.len();
                for i in 0..n {
                    let (a, b) = (p.points[i], p.points[(i + 1) % n]);
                    assert!(a.x % GRID == 0 && a.y % GRID == 0, "{:?}", a);
                    let (dx, dy) = ((b.x - a.x).abs(), (b.y - a.y).abs());
                    assert!(dx == 0 || dy == 0 || dx == dy, "{:?} to {:?}", a, b);
                }
            }
        }
    }

    #[test]
    fn marker_keeps_the_keep_out_and_carries_every_block() {
        let (w, s, d) = KIT;
        for keep_out in [KEEP_OUT, 5000, MIN_KEEP_OUT] {
            let flat = flat(w, s, d, keep_out);
            let marker = &flat.on(IND)[0];
            let outline = marker.bbox().unwrap();
            assert_eq!(outline.width(), d + 2 * w + 2 * keep_out);
            assert_eq!(outline.height(), outline.width());
            for layer in [PWELL_BLOCK, NO_RCX].iter().chain(NO_FILL.iter()) {
                assert_eq!(flat.on(*layer), [marker.clone()], "{:?}", layer);
            }
            let metal = loop_metal(&flat).bbox().unwrap();
            assert_eq!(metal.x0 - outline.x0, keep_out);
            assert_eq!(outline.y1 - metal.y1, keep_out);
            assert_eq!(outline.y0 - metal.y0, LEAD_OUTSIDE);
            assert!(flat
                .labels_on(layers::TEXT)
                .any(|l| l.text == "inductor2" && marker.contains(l.at)));
        }
    }

    #[test]
    fn both_leads_exist_and_are_labelled() {
        let (w, s, d) = KIT;
        for keep_out in [KEEP_OUT, MIN_KEEP_OUT] {
            both_leads_at(w, s, d, keep_out);
        }
    }

    fn both_leads_at(w: i64, s: i64, d: i64, keep_out: i64) {
        let flat = flat(w, s, d, keep_out);
        let metal = loop_metal(&flat);
        let marker = &flat.on(IND)[0];
        let edge = marker.bbox().unwrap().y0;
        let turn = edge + keep_out;
        assert_eq!(
            crossings_at_y(&metal, edge),
            vec![-s / 2 - w, -s / 2, s / 2, s / 2 + w]
        );
        for (port, left) in [("LA", true), ("LB", false)] {
            let on_metal: Vec<_> = flat
                .labels_on(layers::TOPMETAL2.label())
                .filter(|l| l.text == port)
                .collect();
            assert_eq!(on_metal.len(), 1, "{}", port);
            let at = on_metal[0].at;
            assert_eq!(at.x < 0, left, "{}", port);
            assert!(metal.contains(at) && at.y < edge, "{} at {:?}", port, at);

            let on_marker: Vec<_> = flat
                .labels_on(IND.label())
                .filter(|l| l.text == port)
                .collect();
            assert_eq!(on_marker.len(), 1, "{}", port);
            for pin in [layers::TOPMETAL2.pin(), IND.pin()] {
                let boxes: Vec<Rect> = flat
                    .on(pin)
                    .iter()
                    .filter_map(|p| p.bbox())
                    .filter(|b| b.contains(on_marker[0].at))
                    .collect();
                assert_eq!(boxes.len(), 1, "{} on {:?}", port, pin);
                assert!(boxes[0].y0 < edge && boxes[0].y1 > edge);
                assert!(boxes[0].y1 <= turn, "{} reaches the turn", port);
                assert_eq!(boxes[0].width(), w);
            }
        }
    }

    #[test]
    fn substrate_ties_stay_clear_of_the_pwell_block_and_leave_the_ring_open() {
        for keep_out in [KEEP_OUT, MIN_KEEP_OUT] {
            ties_at(keep_out);
        }
    }

    fn ties_at(keep_out: i64) {
        let (w, s, d) = KIT;
        let flat = flat(w, s, d, keep_out);
        let block = &flat.on(PWELL_BLOCK)[0];
        let ties: Vec<Rect> = flat
            .on(layers::ACTIV)
            .iter()
            .filter_map(|p| p.bbox())
            .collect();
        assert_eq!(ties.len(), 5);
        // PWB.f: 0.24 um from the PWell block to P+Activ
        for tie in &ties {
            for corner in tie.grow(240).corners() {
                assert!(!block.contains(corner), "{:?} near the PWell block", tie);
            }
        }
        let top = ties.iter().map(|t| t.y1).max().unwrap();
        assert!(ties
            .iter()
            .filter(|t| t.y1 == top)
            .all(|t| t.x0 >= RING_BREAK / 2 || t.x1 <= -RING_BREAK / 2));
        let sub: Vec<_> = flat
            .labels_on(layers::METAL1.label())
            .filter(|l| l.text == "sub")
            .collect();
        assert_eq!(sub.len(), 1);
        assert!(ties.iter().any(|t| t.contains(sub[0].at)));
        assert!(!flat.on(layers::CONT).is_empty());
    }

    #[test]
    fn netlist_lines_carry_the_drawn_sizes() {
        for (keep_out, lead) in [(KEEP_OUT, "31u"), (5000, "6u"), (MIN_KEEP_OUT, "2u")] {
            let g = generate("loop", 2000, 2100, 18_080, keep_out).unwrap();
            assert_eq!(g.subckt.ports, PORTS);
            assert_eq!(g.subckt.devices.len(), 1);
            let line = format!(
                "XL1 LA LB sub inductor2 w=2u s=2.1u d=18.08u nr_r=1 lead={}",
                lead
            );
            let schematic = g.subckt.to_spice();
            assert!(schematic.contains(&format!("{}\n", line)), "{}", schematic);
            assert!(!schematic.contains(" m="));
            let extracted = g.extracted.unwrap();
            assert!(
                extracted.contains(".subckt loop LA LB sub\n"),
                "{}",
                extracted
            );
            assert!(
                extracted.contains(&format!("{} substrate_cap=0\n", line)),
                "{}",
                extracted
            );
            assert!(extracted.ends_with(".ends loop\n"));
        }
    }

    #[test]
    fn extracted_capacitance_follows_the_estimate() {
        // the kit's geometry: 235.68 um2 and 239.65 um of edge, 0.762 fF + 7.471 fF
        let (w, s, d) = KIT;
        let metal = loop_metal(&flat(w, s, d, KEEP_OUT));
        assert!((metal.area() / 1e6 - 235.68).abs() < 0.01);
        let farads = substrate_capacitance(&metal);
        assert!((farads * 1e15 - 8.233).abs() < 0.001, "{}", farads);
        let text = generate("loop", w, s, d, KEEP_OUT)
            .unwrap()
            .extracted
            .unwrap();
        let capacitors: Vec<(String, f64)> = text
            .lines()
            .filter(|l| l.starts_with('C'))
            .map(|l| {
                let words: Vec<&str> = l.split_whitespace().collect();
                assert_eq!(words[2], "sub", "{}", l);
                let value = words[3].strip_suffix('f').unwrap().parse().unwrap();
                (words[1].to_string(), value)
            })
            .collect();
        assert_eq!(
            capacitors,
            vec![("LA".to_string(), 4.1165), ("LB".to_string(), 4.1165)]
        );
    }

    #[test]
    fn sizes_outside_the_family_are_refused_by_name() {
        let (w, s, d) = KIT;
        for (w, s, d) in [
            KIT,
            (MIN_WIDTH, s, 14_730),
            (5500, s, 31_630),
            (MAX_WIDTH, s, 150_000),
        ] {
            assert!(
                generate("loop", w, s, d, KEEP_OUT).is_ok(),
                "w {} s {} d {}",
                w,
                s,
                d
            );
        }
        assert!(generate("loop", w, s, MAX_DIAMETER, KEEP_OUT).is_ok());
        for (w, s, d, param) in [
            (1990, s, d, "w"),
            (MAX_WIDTH + 10, s, 150_000, "w"),
            (2005, s, d, "w"),
            (0, s, d, "w"),
            (w, 2090, d, "s"),
            (w, 2105, d, "s"),
            (w, -2100, d, "s"),
            (w, s, 14_720, "d"),
            (5500, s, 31_620, "d"),
            (w, s, 15_485, "d"),
            (w, s, 0, "d"),
            (w, s, -20_000, "d"),
            (w, s, MAX_DIAMETER + 10, "d"),
            (MAX_WIDTH, s, 140_000, "d"),
        ] {
            let err = generate("loop", w, s, d, KEEP_OUT).unwrap_err();
            assert_eq!(err.param, param, "w {} s {} d {}: {}", w, s, d, err);
        }
        for keep_out in [MIN_KEEP_OUT, 5000, KEEP_OUT, MAX_DIAMETER] {
            assert!(generate("loop", w, s, d, keep_out).is_ok(), "{}", keep_out);
        }
        for keep_out in [MIN_KEEP_OUT - GRID, 0, -5000, 5002, MAX_DIAMETER + GRID] {
            let err = generate("loop", w, s, d, keep_out).unwrap_err();
            assert_eq!(err.param, "keep_out", "{}: {}", keep_out, err);
        }
    }
}
