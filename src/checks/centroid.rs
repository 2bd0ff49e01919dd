use std::collections::BTreeMap;
use std::fmt;

use crate::geometry::{Point, Polygon, Rect, GRID};
use crate::layout::FlatLayout;
use crate::tech::{layers, Layer};

/// The label text that marks a dummy unit.
pub const DUMMY: &str = "dummy";

/// How units of a device are found: a marker polygon around each unit and the shapes whose area is weighed.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceKind {
    /// npn13G2: TRANS marks the unit, the emitter windows are weighed
    Hbt,
    /// sg13_lv_nmos and sg13_lv_pmos: each gate (GatPoly over Activ) is a unit and is weighed
    Mos,
    /// cap_cmim: each MIM plate is a unit and is weighed
    Cap,
    /// rppd: each body (PolyRes) is a unit and is weighed
    Res,
}

impl DeviceKind {
    fn marker(&self) -> Layer {
        match self {
            DeviceKind::Hbt => layers::TRANS,
            DeviceKind::Mos => layers::GATPOLY,
            DeviceKind::Cap => layers::MIM,
            DeviceKind::Res => layers::POLYRES,
        }
    }

    /// the unit outlines and the shapes whose area is weighed
    fn units(&self, flat: &FlatLayout) -> Result<(Vec<Polygon>, Vec<Polygon>), CheckError> {
        match self {
            DeviceKind::Hbt => Ok((
                flat.on(layers::TRANS).to_vec(),
                flat.on(layers::EMWIND).to_vec(),
            )),
            DeviceKind::Mos => {
                let gates = gates(flat)?;
                Ok((gates.clone(), gates))
            }
            DeviceKind::Cap | DeviceKind::Res => {
                let units = flat.on(self.marker()).to_vec();
                Ok((units.clone(), units))
            }
        }
    }

    /// Texts that the kit's deck wants inside a unit, which are not device labels.
    fn kit_texts(&self) -> &'static [&'static str] {
        match self {
            DeviceKind::Hbt => &["npn13G2", "E", "B", "C"],
            DeviceKind::Mos | DeviceKind::Cap | DeviceKind::Res => &[],
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Axes {
    Both,
    /// only x is held, for an arrangement that is one-dimensional along x
    X,
    Y,
}

impl Axes {
    /// "xy", "x" or "y"
    pub fn from_name(name: &str) -> Option<Axes> {
        match name {
            "xy" => Some(Axes::Both),
            "x" => Some(Axes::X),
            "y" => Some(Axes::Y),
            _ => None,
        }
    }
}

#[derive(Clone, Debug)]
pub struct Spec {
    pub kind: DeviceKind,
    /// names of the devices whose centroids must coincide, as labelled on the TEXT layer
    pub matched: Vec<String>,
    pub min_dummies: usize,
    pub axes: Axes,
    /// largest allowed centroid difference along an axis, nm
    pub tolerance: f64,
}

impl Spec {
    pub fn new(kind: DeviceKind, matched: &[&str]) -> Self {
        Spec {
            kind,
            matched: matched.iter().map(|s| s.to_string()).collect(),
            min_dummies: 0,
            axes: Axes::Both,
            tolerance: GRID as f64,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct DeviceCentroid {
    pub name: String,
    pub units: usize,
    /// weighed area, nm^2
    pub area: f64,
    pub x: f64,
    pub y: f64,
}

#[derive(Clone, Debug)]
pub struct Report {
    pub devices: Vec<DeviceCentroid>,
    pub dummies: usize,
    /// the largest centroid difference along x and y between any two matched devices, nm
    pub worst_dx: f64,
    pub worst_dy: f64,
    pub failures: Vec<String>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
    }
}

impl fmt::Display for Report {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        for d in &self.devices {
            writeln!(
                f,
                "device {}: {} units, area {:.4} um2, centroid ({:.4}, {:.4}) um",
                d.name,
                d.units,
                d.area / 1e6,
                d.x / 1000.0,
                d.y / 1000.0
            )?;
        }
        writeln!(f, "dummies: {}", self.dummies)?;
        writeln!(
            f,
            "worst centroid difference: dx {:.2} nm, dy {:.2} nm",
            self.worst_dx, self.worst_dy
        )?;
        for failure in &self.failures {
            writeln!(f, "FAIL {}", failure)?;
        }
        write!(f, "{}", if self.passed() { "PASS" } else { "FAIL" })
    }
}

#[derive(Debug, PartialEq)]
pub struct CheckError(pub String);

impl fmt::Display for CheckError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for CheckError {}

/// A rectangle's extent, or an error naming the layer where a shape is not one.
fn rectangle(p: &Polygon, layer: &str) -> Result<Rect, CheckError> {
    let b = p
        .bbox()
        .ok_or_else(|| CheckError(format!("an empty {} shape", layer)))?;
    if (p.area() - b.area() as f64).abs() > 0.5 {
        return Err(CheckError(format!(
            "{} shape at {} is not a rectangle, so its gate cannot be found",
            layer, b
        )));
    }
    Ok(b)
}

/// Every region where a GatPoly rectangle crosses an Activ rectangle, each once.
fn gates(flat: &FlatLayout) -> Result<Vec<Polygon>, CheckError> {
    let poly: Vec<Rect> = flat
        .on(layers::GATPOLY)
        .iter()
        .map(|p| rectangle(p, "GatPoly"))
        .collect::<Result<_, _>>()?;
    let activ: Vec<Rect> = flat
        .on(layers::ACTIV)
        .iter()
        .map(|p| rectangle(p, "Activ"))
        .collect::<Result<_, _>>()?;
    let mut found: Vec<Rect> = Vec::new();
    for g in &poly {
        for a in &activ {
            let x0 = g.x0.max(a.x0);
            let x1 = g.x1.min(a.x1);
            let y0 = g.y0.max(a.y0);
            let y1 = g.y1.min(a.y1);
            if x0 < x1 && y0 < y1 {
                let r = Rect::new(x0, y0, x1, y1);
                if !found.contains(&r) {
                    found.push(r);
                }
            }
        }
    }
    Ok(found.iter().map(Polygon::from_rect).collect())
}

fn centre((x, y): (f64, f64)) -> Point {
    Point::new(x.round() as i64, y.round() as i64)
}

/// Area-weighted centroid of each labelled device of a flattened array, compared across the matched devices.
/// Anything that keeps the comparison from being made is an error, never a pass.
pub fn check(flat: &FlatLayout, spec: &Spec) -> Result<Report, CheckError> {
    // a lone device is held to its dummies only
    if spec.matched.is_empty() {
        return Err(CheckError("no matched device is named".into()));
    }
    if !(spec.tolerance >= 0.0) {
        return Err(CheckError(format!(
            "tolerance {} is not a length",
            spec.tolerance
        )));
    }
    let (markers, weighed_shapes) = spec.kind.units(flat)?;
    if markers.is_empty() {
        return Err(CheckError(format!(
            "no unit marker on layer {}/{}",
            spec.kind.marker().number,
            spec.kind.marker().datatype
        )));
    }
    let kit_texts = spec.kind.kit_texts();
    // a plate may lie over a switch, whose fingers carry their own labels on their gates
    let fingers = if spec.kind == DeviceKind::Cap {
        gates(flat)?
    } else {
        Vec::new()
    };
    let labels: Vec<_> = flat
        .labels_on(layers::TEXT)
        .filter(|l| !kit_texts.contains(&l.text.as_str()))
        .filter(|l| !fingers.iter().any(|g| g.contains(l.at)))
        .collect();
    let weighed: Vec<(Point, (f64, f64), f64)> = weighed_shapes
        .iter()
        .filter_map(|p| p.centroid().map(|c| (centre(c), c, p.area())))
        .collect();

    // every weighed shape must belong to exactly one unit
    for (at, _, _) in &weighed {
        let owners = markers.iter().filter(|m| m.contains(*at)).count();
        if owners != 1 {
            return Err(CheckError(format!(
                "a weighed shape at ({:.3}, {:.3}) um lies in {} unit markers",
                at.x as f64 / 1000.0,
                at.y as f64 / 1000.0,
                owners
            )));
        }
    }

    let mut sums: BTreeMap<String, (usize, f64, f64, f64)> = BTreeMap::new();
    let mut dummies = 0;
    for marker in markers {
        let inside: Vec<_> = labels.iter().filter(|l| marker.contains(l.at)).collect();
        let where_ = marker.bbox().map(|b| b.to_string()).unwrap_or_default();
        let name = match inside.as_slice() {
            [one] => one.text.clone(),
            [] => {
                return Err(CheckError(format!(
                    "unit at {} carries no device label",
                    where_
                )))
            }
            _ => {
                return Err(CheckError(format!(
                    "unit at {} carries {} device labels",
                    where_,
                    inside.len()
                )))
            }
        };
        let shapes: Vec<_> = weighed
            .iter()
            .filter(|(at, _, _)| marker.contains(*at))
            .collect();
        if shapes.is_empty() {
            return Err(CheckError(format!(
                "unit {} at {} has no weighed shape",
                name, where_
            )));
        }
        if name == DUMMY {
            dummies += 1;
            continue;
        }
        if !spec.matched.contains(&name) {
            continue;
        }
        let entry = sums.entry(name).or_insert((0, 0.0, 0.0, 0.0));
        entry.0 += 1;
        for (_, (x, y), area) in shapes {
            entry.1 += area;
            entry.2 += area * x;
            entry.3 += area * y;
        }
    }

    let mut devices = Vec::new();
    for name in &spec.matched {
        let (units, area, mx, my) = sums.get(name).copied().ok_or_else(|| {
            CheckError(format!("matched device {} has no unit in the array", name))
        })?;
        devices.push(DeviceCentroid {
            name: name.clone(),
            units,
            area,
            x: mx / area,
            y: my / area,
        });
    }

    let mut failures = Vec::new();
    let (mut worst_dx, mut worst_dy) = (0f64, 0f64);
    for (i, a) in devices.iter().enumerate() {
        for b in &devices[i + 1..] {
            let (dx, dy) = ((a.x - b.x).abs(), (a.y - b.y).abs());
            worst_dx = worst_dx.max(dx);
            worst_dy = worst_dy.max(dy);
            let held_x = spec.axes != Axes::Y;
            let held_y = spec.axes != Axes::X;
            if held_x && dx > spec.tolerance {
                failures.push(format!(
                    "{} and {} differ by {:.2} nm along x",
                    a.name, b.name, dx
                ));
            }
            if held_y && dy > spec.tolerance {
                failures.push(format!(
                    "{} and {} differ by {:.2} nm along y",
                    a.name, b.name, dy
                ));
            }
        }
    }
    if dummies < spec.min_dummies {
        failures.push(format!(
            "{} dummy units, at least {} required",
            dummies, spec.min_dummies
        ));
    }
    Ok(Report {
        devices,
        dummies,
        worst_dx,
        worst_dy,
        failures,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::{Polygon, Rect};
    use crate::layout::Label;

    /// One HBT-like unit: marker, one emitter window, and its device label.
    fn unit(flat: &mut FlatLayout, name: &str, x: i64, y: i64, emitter_width: i64) {
        let marker = Rect::new(x - 2000, y - 2000, x + 2000, y + 2000);
        flat.shapes
            .entry(layers::TRANS)
            .or_default()
            .push(Polygon::from_rect(&marker));
        let emitter = Rect::new(
            x - emitter_width / 2,
            y - 450,
            x + emitter_width / 2,
            y + 450,
        );
        flat.shapes
            .entry(layers::EMWIND)
            .or_default()
            .push(Polygon::from_rect(&emitter));
        flat.labels.push(Label {
            layer: layers::TEXT,
            text: name.into(),
            at: Point::new(x, y),
        });
    }

    /// A B / B A, with unit Q1 at the top right moved by `shift` nm along x.
    fn quad(shift: i64) -> FlatLayout {
        let mut flat = FlatLayout::default();
        unit(&mut flat, "Q1", 0, 0, 70);
        unit(&mut flat, "Q2", 8000, 0, 70);
        unit(&mut flat, "Q2", 0, 6000, 70);
        unit(&mut flat, "Q1", 8000 + shift, 6000, 70);
        flat
    }

    fn spec(order: &[&str]) -> Spec {
        Spec::new(DeviceKind::Hbt, order)
    }

    #[test]
    fn balanced_quad_passes() {
        let report = check(&quad(0), &spec(&["Q1", "Q2"])).unwrap();
        assert!(report.passed(), "{}", report);
        assert_eq!(report.devices[0].units, 2);
        assert_eq!((report.devices[0].x, report.devices[0].y), (4000.0, 3000.0));
    }

    #[test]
    fn one_grid_step_passes_and_just_past_fails() {
        // moving one of two equal units by d moves its device's centroid by d/2
        let at_limit = check(&quad(10), &spec(&["Q1", "Q2"])).unwrap();
        assert!(at_limit.passed(), "{}", at_limit);
        assert_eq!(at_limit.worst_dx, 5.0);
        let past = check(&quad(11), &spec(&["Q1", "Q2"])).unwrap();
        assert!(!past.passed());
        assert_eq!(past.worst_dx, 5.5);
    }

    #[test]
    fn worst_difference_is_found_in_either_order() {
        for shift in [40, -40] {
            for order in [["Q1", "Q2"], ["Q2", "Q1"]] {
                let report = check(&quad(shift), &spec(&order)).unwrap();
                assert_eq!(report.worst_dx, 20.0, "shift {} order {:?}", shift, order);
                assert!(!report.passed());
            }
        }
        // the worst of three devices, with the largest difference in either place
        for (first, last) in [(30, 0), (0, 30)] {
            let mut flat = FlatLayout::default();
            unit(&mut flat, "D1", first, 0, 70);
            unit(&mut flat, "D2", 10, 10_000, 70);
            unit(&mut flat, "D3", last, 20_000, 70);
            let mut along_x = spec(&["D1", "D2", "D3"]);
            along_x.axes = Axes::X;
            let report = check(&flat, &along_x).unwrap();
            assert_eq!(report.worst_dx, 30.0);
            assert!(!report.passed());
        }
    }

    #[test]
    fn area_weighting_counts_larger_units_more() {
        let mut flat = FlatLayout::default();
        unit(&mut flat, "Q1", 0, 0, 140);
        unit(&mut flat, "Q1", 9000, 0, 70);
        unit(&mut flat, "Q2", 3000, 10_000, 70);
        unit(&mut flat, "Q2", 3000, -10_000, 70);
        let report = check(&flat, &spec(&["Q1", "Q2"])).unwrap();
        assert!(report.passed(), "{}", report);
        assert!((report.devices[0].x - 3000.0).abs() < 1e-9);
        // unweighted, Q1 would sit at 4500
        assert!((report.devices[0].area - 3.0 * 70.0 * 900.0).abs() < 1e-6);
    }

    #[test]
    fn axes_restrict_the_comparison() {
        let mut moved = FlatLayout::default();
        unit(&mut moved, "Q1", 0, 0, 70);
        unit(&mut moved, "Q2", 0, 10_000, 70);
        let mut along_x = spec(&["Q1", "Q2"]);
        along_x.axes = Axes::X;
        assert!(check(&moved, &along_x).unwrap().passed());
        let mut along_y = spec(&["Q1", "Q2"]);
        along_y.axes = Axes::Y;
        assert!(!check(&moved, &along_y).unwrap().passed());
        assert!(!check(&moved, &spec(&["Q1", "Q2"])).unwrap().passed());
    }

    #[test]
    fn units_of_other_devices_are_left_out() {
        let mut flat = quad(0);
        unit(&mut flat, "Q9", 30_000, 0, 70);
        flat.labels.push(Label {
            layer: layers::TEXT,
            text: "npn13G2".into(),
            at: Point::new(1, 1),
        });
        let report = check(&flat, &spec(&["Q1", "Q2"])).unwrap();
        assert!(report.passed(), "{}", report);
        assert_eq!(report.devices.len(), 2);
    }

    #[test]
    fn missing_dummy_fails() {
        let mut flat = quad(0);
        unit(&mut flat, DUMMY, -8000, 0, 70);
        let mut needs_two = spec(&["Q1", "Q2"]);
        needs_two.min_dummies = 2;
        let report = check(&flat, &needs_two).unwrap();
        assert_eq!(report.dummies, 1);
        assert!(!report.passed());
        unit(&mut flat, DUMMY, 16000, 0, 70);
        assert!(check(&flat, &needs_two).unwrap().passed());
    }

    #[test]
    fn missing_or_garbled_input_is_an_error() {
        let s = spec(&["Q1", "Q2"]);
        assert!(check(&FlatLayout::default(), &s).is_err());
        let mut no_label = quad(0);
        no_label.labels.pop();
        assert!(check(&no_label, &s).is_err());
        let mut absent = quad(0);
        absent.labels.retain(|l| l.text != "Q2");
        absent.shapes.get_mut(&layers::TRANS).unwrap().truncate(1);
        absent.shapes.get_mut(&layers::EMWIND).unwrap().truncate(1);
        let err = check(&absent, &s).unwrap_err();
        assert!(err.0.contains("Q2"), "{}", err);
        let mut no_emitter = quad(0);
        no_emitter.shapes.remove(&layers::EMWIND);
        assert!(check(&no_emitter, &s).is_err());
        assert!(check(&quad(0), &spec(&[])).is_err());
        let mut stray = quad(0);
        stray
            .shapes
            .get_mut(&layers::EMWIND)
            .unwrap()
            .push(Polygon::from_rect(&Rect::new(50_000, 0, 50_070, 900)));
        let err = check(&stray, &s).unwrap_err();
        assert!(err.0.contains("0 unit markers"), "{}", err);
        let mut overlapping = quad(0);
        overlapping
            .shapes
            .get_mut(&layers::TRANS)
            .unwrap()
            .push(Polygon::from_rect(&Rect::new(-100, -100, 100, 100)));
        overlapping.labels.push(Label {
            layer: layers::TEXT,
            text: "Q9".into(),
            at: Point::new(-50, 50),
        });
        assert!(check(&overlapping, &s).is_err());
        let mut doubled = quad(0);
        doubled.labels.push(Label {
            layer: layers::TEXT,
            text: "Q2".into(),
            at: Point::new(5, 5),
        });
        assert!(check(&doubled, &s).is_err());
    }

    #[test]
    fn mos_gates_are_found_and_a_bent_gate_is_an_error() {
        let mut flat = FlatLayout::default();
        let activ = Rect::new(0, 0, 3000, 1000);
        flat.shapes
            .entry(layers::ACTIV)
            .or_default()
            .push(Polygon::from_rect(&activ));
        for (x, name) in [(500, "A"), (1500, "B"), (2500, DUMMY)] {
            let gate = Rect::new(x - 65, -180, x + 65, 1180);
            flat.shapes
                .entry(layers::GATPOLY)
                .or_default()
                .push(Polygon::from_rect(&gate));
            flat.labels.push(Label {
                layer: layers::TEXT,
                text: name.into(),
                at: Point::new(x, 500),
            });
        }
        let report = check(&flat, &Spec::new(DeviceKind::Mos, &["A", "B"])).unwrap();
        assert_eq!((report.worst_dx, report.worst_dy), (1000.0, 0.0));
        assert_eq!(report.dummies, 1);
        assert!(report.devices.iter().all(|d| d.area == 130.0 * 1000.0));

        let bent = Polygon::new(vec![
            Point::new(0, -500),
            Point::new(130, -500),
            Point::new(130, 1000),
            Point::new(600, 1000),
            Point::new(600, 1130),
            Point::new(0, 1130),
        ]);
        flat.shapes.get_mut(&layers::GATPOLY).unwrap().push(bent);
        let err = check(&flat, &Spec::new(DeviceKind::Mos, &["A", "B"])).unwrap_err();
        assert!(err.0.contains("not a rectangle"), "{}", err);
    }

    /// plates A and B side by side, a switch finger labelled M under A, and a second text at `stray`
    fn plates_over_a_finger(stray: Option<(&str, Point)>) -> FlatLayout {
        let mut flat = FlatLayout::default();
        let mut add = |layer, r: Rect| {
            flat.shapes
                .entry(layer)
                .or_default()
                .push(Polygon::from_rect(&r))
        };
        add(layers::MIM, Rect::new(0, 0, 6000, 6000));
        add(layers::MIM, Rect::new(8000, 0, 14_000, 6000));
        add(layers::ACTIV, Rect::new(2000, 2000, 4000, 4000));
        add(layers::GATPOLY, Rect::new(2935, 1820, 3065, 4180));
        for (text, at) in [
            ("A", (1000, 1000)),
            ("B", (13_000, 5000)),
            ("M", (3000, 3000)),
        ]
        .into_iter()
        .chain(stray.map(|(t, p)| (t, (p.x, p.y))))
        {
            flat.labels.push(Label {
                layer: layers::TEXT,
                text: text.into(),
                at: Point::new(at.0, at.1),
            });
        }
        flat
    }

    #[test]
    fn a_finger_label_under_a_plate_is_not_the_plate_label() {
        let cap = Spec::new(DeviceKind::Cap, &["A", "B"]);
        let report = check(&plates_over_a_finger(None), &cap).unwrap();
        assert_eq!(report.devices.len(), 2);
        assert_eq!(report.devices[0].units, 1);
        // the same text beside the gate, and a second plate label, still make two labels in A
        for stray in [("M", Point::new(3100, 3000)), ("B", Point::new(500, 500))] {
            let err = check(&plates_over_a_finger(Some(stray)), &cap).unwrap_err();
            assert!(err.0.contains("2 device labels"), "{:?}: {}", stray, err);
        }
        // a plate label that falls on a gate leaves its plate unlabelled
        let mut covered = plates_over_a_finger(None);
        covered.labels[0].at = Point::new(3000, 2500);
        let err = check(&covered, &cap).unwrap_err();
        assert!(err.0.contains("no device label"), "{}", err);
    }
}
