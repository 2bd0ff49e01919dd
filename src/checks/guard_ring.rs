//! Every active device must lie inside a closed ring of ties.
//!
//! Devices are MOS gates, the regions where GatPoly overlaps Activ, and HBTs, the TRANS shapes.
//! Ring material is where, at once, an Activ shape holds the centre of at least one Cont, Metal1
//! covers it, GatPoly does not, and the implant is a tie's: pSD outside NWell (substrate tie) or
//! NWell without pSD (n-well tie). MOS source and drain diffusion therefore never counts.
//! A device is guarded when it lies in a bounded hole of the ring material: the rest of the plane
//! is flooded from outside the layout with 8-connectivity, so two ring pieces that touch only at a
//! corner leave a gap, and any device area the flood reaches is unguarded.

use std::fmt;
use std::ops::Range;

use crate::geometry::{Point, Polygon, Rect};
use crate::layout::FlatLayout;
use crate::tech::{layers, Layer};

pub use super::centroid::CheckError;

/// The error of a layout without an active device, which a passive cell expects.
pub const NO_DEVICE: &str = "no active device: nothing to check";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Mos,
    Hbt,
}

impl fmt::Display for Kind {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Kind::Mos => "mos",
            Kind::Hbt => "hbt",
        })
    }
}

#[derive(Clone, Debug)]
pub struct Report {
    pub devices: usize,
    /// each device outside every closed ring, with the centre of its extent in um
    pub unguarded: Vec<(Kind, (f64, f64))>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.unguarded.is_empty()
    }
}

impl fmt::Display for Report {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        writeln!(f, "active devices: {}", self.devices)?;
        for (kind, (x, y)) in &self.unguarded {
            writeln!(
                f,
                "FAIL {} at ({:.3}, {:.3}) um lies outside a closed guard ring",
                kind, x, y
            )?;
        }
        write!(f, "{}", if self.passed() { "PASS" } else { "FAIL" })
    }
}

const READ: [Layer; 7] = [
    layers::ACTIV,
    layers::GATPOLY,
    layers::CONT,
    layers::METAL1,
    layers::PSD,
    layers::NWELL,
    layers::TRANS,
];

// bits of a grid cell
const ACTIV: u8 = 1;
const CONTACTED: u8 = 1 << 1;
const METAL1: u8 = 1 << 2;
const GATPOLY: u8 = 1 << 3;
const PSD: u8 = 1 << 4;
const NWELL: u8 = 1 << 5;
const RING: u8 = 1 << 6;
const REACHED: u8 = 1 << 7;

fn is_manhattan(p: &Polygon) -> bool {
    let n = p.points.len();
    (0..n).all(|i| {
        let (a, b) = (p.points[i], p.points[(i + 1) % n]);
        a.x == b.x || a.y == b.y
    })
}

fn as_rect(p: &Polygon) -> Option<Rect> {
    let bbox = p.bbox()?;
    (p.points.len() == 4 && p.area() == bbox.area() as f64).then_some(bbox)
}

fn doubled(p: &Polygon) -> Polygon {
    Polygon::new(
        p.points
            .iter()
            .map(|q| Point::new(2 * q.x, 2 * q.y))
            .collect(),
    )
}

/// Cells between the vertex lines of every shape, each cell one byte of layer bits.
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    cells: Vec<u8>,
}

impl Grid {
    fn width(&self) -> usize {
        self.xs.len() - 1
    }

    fn span(lines: &[i64], from: i64, to: i64) -> Range<usize> {
        lines.partition_point(|&v| v < from)..lines.partition_point(|&v| v < to)
    }

    /// Calls `visit` with the index of every cell whose centre lies inside `p`.
    fn inside(&self, p: &Polygon, mut visit: impl FnMut(usize)) {
        let Some(bbox) = p.bbox() else { return };
        let width = self.width();
        let (columns, rows) = (
            Grid::span(&self.xs, bbox.x0, bbox.x1),
            Grid::span(&self.ys, bbox.y0, bbox.y1),
        );
        if as_rect(p).is_some() {
            for j in rows {
                columns.clone().for_each(|i| visit(j * width + i));
            }
            return;
        }
        // even-odd along each row, from the vertical edges across the row's centre in doubled units
        let n = p.points.len();
        let edges: Vec<(usize, i64, i64)> = (0..n)
            .map(|k| (p.points[k], p.points[(k + 1) % n]))
            .filter(|(a, b)| a.x == b.x && a.y != b.y)
            .map(|(a, b)| {
                let column = self.xs.partition_point(|&v| v < a.x);
                (column, 2 * a.y.min(b.y), 2 * a.y.max(b.y))
            })
            .collect();
        let mut crossings = Vec::new();
        for j in rows {
            let y = self.ys[j] + self.ys[j + 1];
            crossings.clear();
            crossings.extend(
                edges
                    .iter()
                    .filter(|(_, low, high)| *low < y && y < *high)
                    .map(|(column, _, _)| *column),
            );
            crossings.sort_unstable();
            for pair in crossings.chunks_exact(2) {
                (pair[0]..pair[1]).for_each(|i| visit(j * width + i));
            }
        }
    }

    fn paint(&mut self, p: &Polygon, bit: u8) {
        let mut cells = std::mem::take(&mut self.cells);
        self.inside(p, |k| cells[k] |= bit);
        self.cells = cells;
    }

    fn centre(&self, columns: Range<usize>, rows: Range<usize>) -> (f64, f64) {
        let x = (self.xs[columns.start] + self.xs[columns.end]) as f64 / 2.0;
        let y = (self.ys[rows.start] + self.ys[rows.end]) as f64 / 2.0;
        (x / 1000.0, y / 1000.0)
    }
}

/// Activ shapes that hold the centre of at least one Cont.
fn contacted(flat: &FlatLayout) -> Vec<&Polygon> {
    let mut centres: Vec<Point> = flat
        .on(layers::CONT)
        .iter()
        .filter_map(|c| c.bbox())
        .map(|b| Point::new(b.x0 + b.x1, b.y0 + b.y1))
        .collect();
    centres.sort_by_key(|c| (c.x, c.y));
    flat.on(layers::ACTIV)
        .iter()
        .filter(|a| {
            let Some(b) = a.bbox() else { return false };
            let from = centres.partition_point(|c| c.x < 2 * b.x0);
            let to = centres.partition_point(|c| c.x <= 2 * b.x1);
            let near = centres[from..to]
                .iter()
                .filter(|c| c.y >= 2 * b.y0 && c.y <= 2 * b.y1);
            if as_rect(a).is_some() {
                return near.count() > 0;
            }
            let a = doubled(a);
            near.into_iter().any(|c| a.contains(*c))
        })
        .collect()
}

/// Finds every active device of a flattened layout and whether a closed ring of ties holds it.
/// Anything that keeps the check from being made is an error, never a pass.
pub fn check(flat: &FlatLayout) -> Result<Report, CheckError> {
    for layer in READ {
        if let Some(p) = flat.on(layer).iter().find(|p| !is_manhattan(p)) {
            return Err(CheckError(format!(
                "a polygon on {}/{} at {} is not Manhattan",
                layer.number,
                layer.datatype,
                p.bbox().map(|b| b.to_string()).unwrap_or_default()
            )));
        }
    }
    let no_device = || CheckError(NO_DEVICE.into());

    // grid lines at every vertex, and one line each side of the layout for the flood to start from
    let mut xs = Vec::new();
    let mut ys = Vec::new();
    for layer in READ.iter().filter(|l| **l != layers::CONT) {
        for p in flat.on(*layer) {
            xs.extend(p.points.iter().map(|q| q.x));
            ys.extend(p.points.iter().map(|q| q.y));
        }
    }
    for lines in [&mut xs, &mut ys] {
        let (Some(&low), Some(&high)) = (lines.iter().min(), lines.iter().max()) else {
            return Err(no_device());
        };
        lines.extend([low - 1, high + 1]);
        lines.sort_unstable();
        lines.dedup();
    }
    let (width, height) = (xs.len() - 1, ys.len() - 1);
    if width as u64 * height as u64 > u32::MAX as u64 {
        return Err(CheckError(format!(
            "the layout needs a grid of {} x {} cells, more than this check takes",
            width, height
        )));
    }
    let mut grid = Grid {
        xs,
        ys,
        cells: vec![0; width * height],
    };

    for (layer, bit) in [
        (layers::ACTIV, ACTIV),
        (layers::METAL1, METAL1),
        (layers::GATPOLY, GATPOLY),
        (layers::PSD, PSD),
        (layers::NWELL, NWELL),
    ] {
        for p in flat.on(layer) {
            grid.paint(p, bit);
        }
    }
    for p in contacted(flat) {
        grid.paint(p, CONTACTED);
    }
    for cell in grid.cells.iter_mut() {
        let implant = *cell & (PSD | NWELL);
        let tie = implant == PSD || implant == NWELL;
        if tie && *cell & (CONTACTED | METAL1 | GATPOLY) == CONTACTED | METAL1 {
            *cell |= RING;
        }
    }

    // flood from the frame, each cell pushed once
    let mut stack: Vec<u32> = Vec::new();
    for j in 0..height {
        for i in 0..width {
            if i == 0 || j == 0 || i == width - 1 || j == height - 1 {
                grid.cells[j * width + i] |= REACHED;
                stack.push((j * width + i) as u32);
            }
        }
    }
    while let Some(k) = stack.pop() {
        let (i, j) = (k as usize % width, k as usize / width);
        for nj in j.saturating_sub(1)..(j + 2).min(height) {
            for ni in i.saturating_sub(1)..(i + 2).min(width) {
                let n = nj * width + ni;
                if grid.cells[n] & (RING | REACHED) == 0 {
                    grid.cells[n] |= REACHED;
                    stack.push(n as u32);
                }
            }
        }
    }

    let mut devices = 0;
    let mut unguarded = Vec::new();

    // gates, one device per 4-connected region; a gate cell's bits are cleared once collected
    let gate = ACTIV | GATPOLY;
    for start in 0..grid.cells.len() {
        if grid.cells[start] & gate != gate {
            continue;
        }
        devices += 1;
        let (mut columns, mut rows) = (width..0, height..0);
        let mut reached = false;
        grid.cells[start] &= !gate;
        stack.push(start as u32);
        // a gate lies inside the frame, so every neighbour exists
        while let Some(k) = stack.pop() {
            let (i, j) = (k as usize % width, k as usize / width);
            columns = columns.start.min(i)..columns.end.max(i + 1);
            rows = rows.start.min(j)..rows.end.max(j + 1);
            reached |= grid.cells[k as usize] & REACHED != 0;
            for (ni, nj) in [(i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)] {
                let n = nj * width + ni;
                if grid.cells[n] & gate == gate {
                    grid.cells[n] &= !gate;
                    stack.push(n as u32);
                }
            }
        }
        if reached {
            unguarded.push((Kind::Mos, grid.centre(columns, rows)));
        }
    }

    for p in flat.on(layers::TRANS) {
        let Some(bbox) = p.bbox() else { continue };
        if p.area() == 0.0 {
            continue;
        }
        devices += 1;
        let mut reached = false;
        grid.inside(p, |k| reached |= grid.cells[k] & REACHED != 0);
        if reached {
            let x = (bbox.x0 + bbox.x1) as f64 / 2000.0;
            let y = (bbox.y0 + bbox.y1) as f64 / 2000.0;
            unguarded.push((Kind::Hbt, (x, y)));
        }
    }

    if devices == 0 {
        return Err(no_device());
    }
    Ok(Report { devices, unguarded })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::catalogue;
    use crate::devices::npn13g2;
    use crate::devices::tie::{contacts, ring_arms, substrate_tie};
    use crate::layout::{Cell, Library};
    use crate::primitives::guard_ring::{substrate_ring, DEFAULT_WIDTH};
    use crate::primitives::npn_quad;
    use crate::tech::rules;

    const INSIDE: (i64, i64) = (2000, 1500);
    const OUTSIDE: (i64, i64) = (9000, 1500);

    /// The region a ring is drawn around; the ring's outer edge lies 1.5 um further out.
    fn region() -> Rect {
        Rect::new(0, 0, 4000, 3000)
    }

    fn outer() -> Rect {
        region().grow(1000 + DEFAULT_WIDTH)
    }

    fn flatten(cell: Cell) -> FlatLayout {
        let name = cell.name.clone();
        let mut library = Library::default();
        library.add(cell).unwrap();
        library.flatten(&name).unwrap()
    }

    fn report(cell: Cell) -> Report {
        check(&flatten(cell)).unwrap()
    }

    /// An Activ strip crossed by a GatPoly strip.
    fn gate(cell: &mut Cell, (x, y): (i64, i64)) {
        cell.rect(layers::ACTIV, Rect::centered(x, y, 1000, 600));
        cell.rect(layers::GATPOLY, Rect::centered(x, y, 130, 960));
    }

    fn hbt(cell: &mut Cell, (x, y): (i64, i64)) {
        cell.rect(layers::TRANS, Rect::centered(x, y, 2000, 2000));
    }

    fn ringed_gate() -> Cell {
        let mut cell = Cell::new("t");
        gate(&mut cell, INSIDE);
        substrate_ring(&mut cell, region(), 1000, DEFAULT_WIDTH).unwrap();
        cell
    }

    /// A gate and a ring drawn arm by arm with `draw`.
    fn gate_in_arms(arms: &[Rect], draw: impl Fn(&mut Cell, Rect)) -> Cell {
        let mut cell = Cell::new("t");
        gate(&mut cell, INSIDE);
        for arm in arms {
            draw(&mut cell, *arm);
        }
        cell
    }

    #[test]
    fn gate_inside_ring_passes() {
        let report = report(ringed_gate());
        assert!(report.passed(), "{}", report);
        assert_eq!(report.devices, 1);
    }

    #[test]
    fn gap_in_one_arm_fails() {
        let arms = ring_arms(outer(), DEFAULT_WIDTH);
        let dropped = gate_in_arms(&arms[..3], |cell, arm| {
            substrate_tie(cell, arm);
        });
        assert!(!report(dropped).passed());
        let right = arms[3];
        let middle = right.center().y;
        for (space, passes) in [(300, false), (0, true)] {
            let mut split = arms[..3].to_vec();
            split.push(Rect::new(right.x0, right.y0, right.x1, middle));
            split.push(Rect::new(right.x0, middle + space, right.x1, right.y1));
            let cell = gate_in_arms(&split, |cell, arm| {
                substrate_tie(cell, arm);
            });
            assert_eq!(report(cell).passed(), passes, "space {}", space);
        }
        // GatPoly across an arm cuts the ring, and the gate it makes there is unguarded too
        let mut crossed = ringed_gate();
        crossed.rect(
            layers::GATPOLY,
            Rect::new(right.x0 - 200, middle, right.x1 + 200, middle + 130),
        );
        let report = report(crossed);
        assert_eq!(report.devices, 2);
        assert!(
            report.unguarded.contains(&(Kind::Mos, (2.0, 1.5))),
            "{}",
            report
        );
    }

    #[test]
    fn missing_ring_fails() {
        let mut cell = Cell::new("t");
        gate(&mut cell, INSIDE);
        let report = report(cell);
        assert_eq!(report.unguarded, vec![(Kind::Mos, (2.0, 1.5))]);
        assert!(report.to_string().ends_with("FAIL"), "{}", report);
    }

    #[test]
    fn ring_without_contacts_or_metal1_fails() {
        let arms = ring_arms(outer(), DEFAULT_WIDTH);
        let uncontacted = gate_in_arms(&arms, |cell, arm| {
            cell.rect(layers::ACTIV, arm);
            cell.rect(layers::PSD, arm.grow(100));
            cell.rect(layers::METAL1, arm);
        });
        assert!(!report(uncontacted).passed());
        let bare = gate_in_arms(&arms, |cell, arm| {
            cell.rect(layers::ACTIV, arm);
            cell.rect(layers::PSD, arm.grow(100));
            contacts(cell, arm);
        });
        assert!(!report(bare).passed());
    }

    #[test]
    fn arms_touching_at_a_corner_fail() {
        let (o, w) = (outer(), DEFAULT_WIDTH);
        let arms = [
            Rect::new(o.x0, o.y0, o.x1 - w, o.y0 + w),
            Rect::new(o.x1 - w, o.y0 + w, o.x1, o.y1),
            Rect::new(o.x0, o.y1 - w, o.x1 - w, o.y1),
            Rect::new(o.x0, o.y0 + w, o.x0 + w, o.y1 - w),
        ];
        let cell = gate_in_arms(&arms, |cell, arm| {
            substrate_tie(cell, arm);
        });
        assert!(!report(cell).passed());
        let mut closed = arms;
        closed[0].x1 = o.x1;
        let cell = gate_in_arms(&closed, |cell, arm| {
            substrate_tie(cell, arm);
        });
        assert!(report(cell).passed());
    }

    #[test]
    fn ring_of_two_l_shapes_closes_unless_cut() {
        let (o, w) = (outer(), DEFAULT_WIDTH);
        for (space, passes) in [(0, true), (300, false)] {
            let mut cell = Cell::new("t");
            gate(&mut cell, INSIDE);
            let bottom_right = [
                (o.x0, o.y0),
                (o.x1, o.y0),
                (o.x1, o.y1),
                (o.x1 - w, o.y1),
                (o.x1 - w, o.y0 + w),
                (o.x0, o.y0 + w),
            ];
            let end = o.x1 - w - space;
            let top_left = [
                (o.x0, o.y0 + w),
                (o.x0 + w, o.y0 + w),
                (o.x0 + w, o.y1 - w),
                (end, o.y1 - w),
                (end, o.y1),
                (o.x0, o.y1),
            ];
            for l in [&bottom_right, &top_left] {
                cell.polygon(layers::ACTIV, l);
                cell.polygon(layers::METAL1, l);
            }
            for arm in ring_arms(o, w) {
                cell.rect(layers::PSD, arm.grow(100));
                contacts(&mut cell, arm);
            }
            assert_eq!(report(cell).passed(), passes, "space {}", space);
        }
    }

    #[test]
    fn hbt_inside_passes_and_outside_fails() {
        for (at, passes) in [(INSIDE, true), (OUTSIDE, false)] {
            let mut cell = Cell::new("t");
            hbt(&mut cell, at);
            substrate_ring(&mut cell, region(), 1000, DEFAULT_WIDTH).unwrap();
            assert_eq!(report(cell).passed(), passes, "{:?}", at);
        }
    }

    #[test]
    fn only_the_device_outside_is_reported() {
        for (kind, draw) in [(Kind::Mos, gate as fn(&mut Cell, _)), (Kind::Hbt, hbt)] {
            for order in [[INSIDE, OUTSIDE], [OUTSIDE, INSIDE]] {
                let mut cell = Cell::new("t");
                substrate_ring(&mut cell, region(), 1000, DEFAULT_WIDTH).unwrap();
                order.iter().for_each(|at| draw(&mut cell, *at));
                let report = report(cell);
                assert_eq!(report.devices, 2);
                assert_eq!(report.unguarded, vec![(kind, (9.0, 1.5))], "{:?}", order);
            }
        }
    }

    #[test]
    fn nwell_ring_guards_a_pmos_gate() {
        for p_diffusion_ring in [false, true] {
            let mut cell = Cell::new("t");
            cell.rect(layers::NWELL, outer().grow(rules::NW_E));
            gate(&mut cell, INSIDE);
            cell.rect(
                layers::PSD,
                Rect::centered(INSIDE.0, INSIDE.1, 1000, 600).grow(rules::PSD_C),
            );
            for arm in ring_arms(outer(), DEFAULT_WIDTH) {
                cell.rect(layers::ACTIV, arm);
                cell.rect(layers::METAL1, arm);
                contacts(&mut cell, arm);
                if p_diffusion_ring {
                    cell.rect(layers::PSD, arm.grow(rules::PSD_C));
                }
            }
            // p+ diffusion in the n-well is a PMOS's source and drain, not a tie
            assert_eq!(report(cell).passed(), !p_diffusion_ring);
        }
    }

    #[test]
    fn quad_fails_without_outer_ring_and_unit_ring_contacts() {
        let flat = npn_quad::generate("quad", 2, 1)
            .unwrap()
            .library
            .flatten("quad")
            .unwrap();
        let markers: Vec<Rect> = flat
            .on(layers::TRANS)
            .iter()
            .map(|p| p.bbox().unwrap())
            .collect();
        let npn = npn13g2::draw(2).unwrap();
        let array = markers
            .iter()
            .fold(markers[0], |a, b| a.union(b))
            .grow(npn.ring.x1 - npn.trans.x1);
        let retain = |flat: &mut FlatLayout, layer: Layer, keep: &dyn Fn(Rect) -> bool| {
            let shapes = flat.shapes.get_mut(&layer).unwrap();
            shapes.retain(|p| keep(p.bbox().unwrap()));
        };

        // the units' own rings still guard them
        let mut unit_rings = flat.clone();
        for layer in [layers::ACTIV, layers::METAL1, layers::CONT] {
            retain(&mut unit_rings, layer, &|b| array.encloses(&b));
        }
        let report = check(&unit_rings).unwrap();
        assert!(report.passed(), "{}", report);

        retain(&mut unit_rings, layers::CONT, &|b| {
            markers.iter().any(|m| m.encloses(&b))
        });
        let report = check(&unit_rings).unwrap();
        assert_eq!(report.unguarded.len(), 4, "{}", report);
        assert!(report.unguarded.iter().all(|(kind, _)| *kind == Kind::Hbt));
    }

    #[test]
    fn every_catalogue_cell_passes() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml");
        for entry in catalogue::load(&path).unwrap() {
            let generated = catalogue::generate(&entry).unwrap();
            let flat = generated.library.flatten(&generated.top).unwrap();
            if entry.passive {
                assert_eq!(check(&flat).unwrap_err().0, NO_DEVICE, "{}", entry.name);
                continue;
            }
            let report = check(&flat).unwrap();
            assert!(report.passed(), "{}: {}", entry.name, report);
            assert!(report.devices > 0);
        }
    }

    #[test]
    fn no_device_or_a_slanted_edge_is_an_error() {
        let err = check(&FlatLayout::default()).unwrap_err();
        assert_eq!(err.0, "no active device: nothing to check");
        let mut ring_only = Cell::new("t");
        substrate_ring(&mut ring_only, region(), 1000, DEFAULT_WIDTH).unwrap();
        assert!(check(&flatten(ring_only)).is_err());

        let slanted = [(0, 0), (1000, 0), (1200, 600), (0, 600)];
        let mut read = ringed_gate();
        read.polygon(layers::ACTIV, &slanted);
        let err = check(&flatten(read)).unwrap_err();
        assert!(err.0.contains("1/0"), "{}", err);
        // a layer the check does not read may hold any polygon
        let mut unread = ringed_gate();
        unread.polygon(layers::ACTIV_MASK, &slanted);
        assert!(report(unread).passed());
    }
}
