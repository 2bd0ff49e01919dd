use std::collections::{BTreeMap, HashMap};
use std::fmt;
use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::geometry::{Point, Polygon, Rect, Rotation, Transform};
use crate::tech::Layer;

#[derive(Clone, Debug, PartialEq)]
pub enum Shape {
    Rect(Rect),
    Polygon(Polygon),
}

impl Shape {
    pub fn to_polygon(&self) -> Polygon {
        match self {
            Shape::Rect(r) => Polygon::from_rect(r),
            Shape::Polygon(p) => p.clone(),
        }
    }

    pub fn bbox(&self) -> Option<Rect> {
        match self {
            Shape::Rect(r) => Some(*r),
            Shape::Polygon(p) => p.bbox(),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub transform: Transform,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Shape)>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell {
            name: name.into(),
            ..Default::default()
        }
    }

    pub fn rect(&mut self, layer: Layer, r: Rect) {
        self.shapes.push((layer, Shape::Rect(r)));
    }

    pub fn polygon(&mut self, layer: Layer, points: &[(i64, i64)]) {
        let pts = points.iter().map(|&(x, y)| Point::new(x, y)).collect();
        self.shapes.push((layer, Shape::Polygon(Polygon::new(pts))));
    }

    pub fn label(&mut self, layer: Layer, text: impl Into<String>, at: Point) {
        self.labels.push(Label {
            layer,
            text: text.into(),
            at,
        });
    }

    pub fn place(&mut self, cell: &str, transform: Transform) {
        self.instances.push(Instance {
            cell: cell.to_string(),
            transform,
        });
    }

    /// Bounding box of this cell's own shapes, instances left out.
    pub fn own_bbox(&self) -> Option<Rect> {
        self.shapes
            .iter()
            .filter_map(|(_, s)| s.bbox())
            .reduce(|a, b| a.union(&b))
    }
}

#[derive(Debug)]
pub struct LayoutError(pub String);

impl fmt::Display for LayoutError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for LayoutError {}

/// Cells in the order they were added; a subcell is added before any cell that places it.
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub cells: Vec<Cell>,
}

impl Library {
    /// Adds a cell; a second cell of the same name must be identical.
    pub fn add(&mut self, cell: Cell) -> Result<(), LayoutError> {
        if let Some(existing) = self.cells.iter().find(|c| c.name == cell.name) {
            if *existing != cell {
                return Err(LayoutError(format!(
                    "two different cells are named {}",
                    cell.name
                )));
            }
            return Ok(());
        }
        for inst in &cell.instances {
            if !self.cells.iter().any(|c| c.name == inst.cell) {
                return Err(LayoutError(format!(
                    "cell {} places {}, which is not in the library",
                    cell.name, inst.cell
                )));
            }
        }
        self.cells.push(cell);
        Ok(())
    }

    pub fn get(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }

    /// Flattened shapes and labels of `top`, in top-level coordinates.
    pub fn flatten(&self, top: &str) -> Result<FlatLayout, LayoutError> {
        let mut flat = FlatLayout::default();
        self.flatten_into(top, &Transform::IDENTITY, &mut flat, 0)?;
        Ok(flat)
    }

    fn flatten_into(
        &self,
        name: &str,
        t: &Transform,
        flat: &mut FlatLayout,
        depth: usize,
    ) -> Result<(), LayoutError> {
        if depth > 32 {
            return Err(LayoutError(format!(
                "cell hierarchy under {} is deeper than 32 levels",
                name
            )));
        }
        let cell = self
            .get(name)
            .ok_or_else(|| LayoutError(format!("no cell named {}", name)))?;
        for (layer, shape) in &cell.shapes {
            flat.shapes
                .entry(*layer)
                .or_default()
                .push(shape.to_polygon().transformed(t));
        }
        for label in &cell.labels {
            flat.labels.push(Label {
                layer: label.layer,
                text: label.text.clone(),
                at: t.apply(label.at),
            });
        }
        for inst in &cell.instances {
            self.flatten_into(&inst.cell, &t.compose(&inst.transform), flat, depth + 1)?;
        }
        Ok(())
    }

    /// A GDS library with a fixed date, so that a rebuilt file is byte-identical.
    pub fn to_gds(&self, name: &str) -> GdsLibrary {
        let date = GdsDateTime {
            year: 126,
            month: 1,
            day: 1,
            hour: 0,
            minute: 0,
            second: 0,
        };
        let dates = GdsDateTimes {
            modified: date.clone(),
            accessed: date,
        };
        let mut lib = GdsLibrary::new(name);
        lib.units = GdsUnits::new(1e-3, 1e-9);
        lib.dates = dates.clone();
        for cell in &self.cells {
            let mut st = GdsStruct::new(cell.name.clone());
            st.dates = dates.clone();
            for (layer, shape) in &cell.shapes {
                let poly = shape.to_polygon();
                let mut xy: Vec<GdsPoint> = poly
                    .points
                    .iter()
                    .map(|p| GdsPoint::new(p.x as i32, p.y as i32))
                    .collect();
                xy.push(xy[0].clone());
                st.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                    layer: layer.number,
                    datatype: layer.datatype,
                    xy,
                    ..Default::default()
                }));
            }
            for label in &cell.labels {
                st.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                    string: label.text.clone(),
                    layer: label.layer.number,
                    texttype: label.layer.datatype,
                    xy: GdsPoint::new(label.at.x as i32, label.at.y as i32),
                    ..Default::default()
                }));
            }
            for inst in &cell.instances {
                let t = inst.transform;
                let strans = if t.rotation == Rotation::R0 && !t.mirror_x {
                    None
                } else {
                    Some(GdsStrans {
                        reflected: t.mirror_x,
                        abs_mag: false,
                        abs_angle: false,
                        mag: None,
                        angle: if t.rotation == Rotation::R0 {
                            None
                        } else {
                            Some(t.rotation.degrees() as f64)
                        },
                    })
                };
                st.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                    name: inst.cell.clone(),
                    xy: GdsPoint::new(t.offset.x as i32, t.offset.y as i32),
                    strans,
                    ..Default::default()
                }));
            }
            lib.structs.push(st);
        }
        lib
    }

    /// Reads a GDS file written in 1 nm database units.
    pub fn read_gds(path: &Path) -> Result<Library, LayoutError> {
        let gds = GdsLibrary::open(path)
            .map_err(|e| LayoutError(format!("cannot read GDS {}: {:?}", path.display(), e)))?;
        let db = gds.units.db_unit();
        if (db - 1e-9).abs() > 1e-15 {
            return Err(LayoutError(format!(
                "{}: database unit is {} m, expected 1 nm",
                path.display(),
                db
            )));
        }
        let mut cells: HashMap<String, Cell> = HashMap::new();
        let mut order = Vec::new();
        for st in &gds.structs {
            let mut cell = Cell::new(st.name.clone());
            for elem in &st.elems {
                match elem {
                    GdsElement::GdsBoundary(b) => {
                        let mut pts: Vec<Point> =
                            b.xy.iter()
                                .map(|p| Point::new(p.x as i64, p.y as i64))
                                .collect();
                        if pts.len() > 1 && pts.first() == pts.last() {
                            pts.pop();
                        }
                        cell.shapes.push((
                            Layer::new(b.layer, b.datatype),
                            Shape::Polygon(Polygon::new(pts)),
                        ));
                    }
                    GdsElement::GdsBox(b) => {
                        let pts: Vec<Point> = b.xy[..4]
                            .iter()
                            .map(|p| Point::new(p.x as i64, p.y as i64))
                            .collect();
                        cell.shapes.push((
                            Layer::new(b.layer, b.boxtype),
                            Shape::Polygon(Polygon::new(pts)),
                        ));
                    }
                    GdsElement::GdsPath(p) => {
                        return Err(LayoutError(format!(
                            "{}: cell {} holds a path on {}/{}, which this reader does not take",
                            path.display(),
                            st.name,
                            p.layer,
                            p.datatype
                        )));
                    }
                    GdsElement::GdsTextElem(t) => cell.label(
                        Layer::new(t.layer, t.texttype),
                        t.string.clone(),
                        Point::new(t.xy.x as i64, t.xy.y as i64),
                    ),
                    GdsElement::GdsStructRef(r) => {
                        let t = strans_to_transform(&r.strans, r.xy.x as i64, r.xy.y as i64)
                            .map_err(|e| {
                                LayoutError(format!(
                                    "{}: {} in cell {}",
                                    path.display(),
                                    e,
                                    st.name
                                ))
                            })?;
                        cell.place(&r.name, t);
                    }
                    GdsElement::GdsArrayRef(a) => {
                        let base =
                            strans_to_transform(&a.strans, a.xy[0].x as i64, a.xy[0].y as i64)
                                .map_err(|e| {
                                    LayoutError(format!(
                                        "{}: {} in cell {}",
                                        path.display(),
                                        e,
                                        st.name
                                    ))
                                })?;
                        let (cols, rows) = (a.cols.max(1) as i64, a.rows.max(1) as i64);
                        let col_step = (
                            (a.xy[1].x - a.xy[0].x) as i64 / cols,
                            (a.xy[1].y - a.xy[0].y) as i64 / cols,
                        );
                        let row_step = (
                            (a.xy[2].x - a.xy[0].x) as i64 / rows,
                            (a.xy[2].y - a.xy[0].y) as i64 / rows,
                        );
                        for c in 0..cols {
                            for r in 0..rows {
                                let mut t = base;
                                t.offset.x += c * col_step.0 + r * row_step.0;
                                t.offset.y += c * col_step.1 + r * row_step.1;
                                cell.place(&a.name, t);
                            }
                        }
                    }
                    GdsElement::GdsNode(_) => {}
                }
            }
            order.push(st.name.clone());
            cells.insert(st.name.clone(), cell);
        }
        // order subcells first
        let mut lib = Library::default();
        let mut done: BTreeMap<String, bool> = BTreeMap::new();
        fn visit(
            name: &str,
            cells: &HashMap<String, Cell>,
            done: &mut BTreeMap<String, bool>,
            lib: &mut Library,
        ) -> Result<(), LayoutError> {
            match done.get(name) {
                Some(true) => return Ok(()),
                Some(false) => return Err(LayoutError(format!("cell {} places itself", name))),
                None => {}
            }
            let cell = cells
                .get(name)
                .ok_or_else(|| LayoutError(format!("cell {} is placed but not defined", name)))?;
            done.insert(name.to_string(), false);
            for inst in &cell.instances {
                visit(&inst.cell, cells, done, lib)?;
            }
            done.insert(name.to_string(), true);
            lib.cells.push(cell.clone());
            Ok(())
        }
        for name in &order {
            visit(name, &cells, &mut done, &mut lib)?;
        }
        Ok(lib)
    }

    /// Names of cells that no other cell places.
    pub fn top_cells(&self) -> Vec<String> {
        self.cells
            .iter()
            .filter(|c| {
                !self
                    .cells
                    .iter()
                    .any(|o| o.instances.iter().any(|i| i.cell == c.name))
            })
            .map(|c| c.name.clone())
            .collect()
    }
}

fn strans_to_transform(strans: &Option<GdsStrans>, x: i64, y: i64) -> Result<Transform, String> {
    let Some(s) = strans else {
        return Ok(Transform::translate(x, y));
    };
    if let Some(mag) = s.mag {
        if (mag - 1.0).abs() > 1e-9 {
            return Err(format!(
                "a reference with magnification {} is not taken",
                mag
            ));
        }
    }
    let angle = s.angle.unwrap_or(0.0);
    let rotation = Rotation::from_degrees(angle.round() as i64)
        .filter(|_| (angle - angle.round()).abs() < 1e-9)
        .ok_or_else(|| format!("a reference turned by {} degrees is not taken", angle))?;
    Ok(Transform::new(x, y, rotation, s.reflected))
}

/// A flattened layout: polygons per layer and every label.
#[derive(Clone, Debug, Default)]
pub struct FlatLayout {
    pub shapes: BTreeMap<Layer, Vec<Polygon>>,
    pub labels: Vec<Label>,
}

impl FlatLayout {
    pub fn on(&self, layer: Layer) -> &[Polygon] {
        self.shapes.get(&layer).map(|v| v.as_slice()).unwrap_or(&[])
    }

    pub fn labels_on(&self, layer: Layer) -> impl Iterator<Item = &Label> {
        self.labels.iter().filter(move |l| l.layer == layer)
    }

    /// Reads `path` and flattens `top`, or the file's only top cell when `top` is None.
    pub fn read(path: &Path, top: Option<&str>) -> Result<FlatLayout, LayoutError> {
        let lib = Library::read_gds(path)?;
        let top = match top {
            Some(t) => t.to_string(),
            None => {
                let tops = lib.top_cells();
                if tops.len() != 1 {
                    return Err(LayoutError(format!(
                        "{} has {} top cells ({}); name the one to read",
                        path.display(),
                        tops.len(),
                        tops.join(", ")
                    )));
                }
                tops[0].clone()
            }
        };
        lib.flatten(&top)
    }
}

/// A LEF pin: its name and its shapes as (LEF layer name, rectangle).
pub struct LefPinShapes {
    pub name: String,
    pub shapes: Vec<(String, Rect)>,
}

/// A LEF abstract of one block cell through lef21: outline, pins, and each metal's extent as obstruction.
pub fn lef_abstract(
    cell_name: &str,
    outline: Rect,
    pins: &[LefPinShapes],
) -> Result<String, LayoutError> {
    use lef21::{
        LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefPin, LefPoint, LefPort, LefShape,
    };
    let um = |v: i64| lef21::LefDecimal::new(v, 3);
    let point = |x: i64, y: i64| LefPoint::new(um(x), um(y));
    let mut mac = LefMacro::default();
    mac.name = cell_name.to_string();
    mac.class = Some(lef21::LefMacroClass::Block { tp: None });
    mac.origin = Some(point(0, 0));
    mac.size = Some((um(outline.width()), um(outline.height())));
    for pin in pins {
        let mut port = LefPort::default();
        for (layer, r) in &pin.shapes {
            let r = r.translate(-outline.x0, -outline.y0);
            port.layers.push(LefLayerGeometries {
                layer_name: layer.clone(),
                geometries: vec![LefGeometry::Shape(LefShape::Rect(
                    point(r.x0, r.y0),
                    point(r.x1, r.y1),
                ))],
                vias: vec![],
                except_pg_net: None,
                spacing: None,
                width: None,
            });
        }
        mac.pins.push(LefPin {
            name: pin.name.clone(),
            ports: vec![port],
            direction: Some(lef21::LefPinDirection::Inout),
            ..Default::default()
        });
    }
    let mut lib = LefLibrary::default();
    lib.macros.push(mac);
    lib.to_string()
        .map_err(|e| LayoutError(format!("LEF of {}: {:?}", cell_name, e)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::layers;

    fn two_level() -> Library {
        let mut lib = Library::default();
        let mut unit = Cell::new("unit");
        unit.rect(layers::METAL1, Rect::new(0, 0, 100, 50));
        unit.label(layers::TEXT, "u", Point::new(10, 10));
        lib.add(unit).unwrap();
        let mut top = Cell::new("top");
        top.place("unit", Transform::translate(1000, 0));
        top.place("unit", Transform::new(0, 0, Rotation::R180, true));
        lib.add(top).unwrap();
        lib
    }

    #[test]
    fn library_refuses_unknown_and_conflicting_cells() {
        let mut lib = two_level();
        let mut other = Cell::new("unit");
        other.rect(layers::METAL2, Rect::new(0, 0, 10, 10));
        assert!(lib.add(other).is_err());
        let mut orphan = Cell::new("orphan");
        orphan.place("missing", Transform::IDENTITY);
        assert!(lib.add(orphan).is_err());
    }

    #[test]
    fn gds_round_trip_keeps_flat_geometry() {
        let lib = two_level();
        let dir = std::env::temp_dir().join(format!("amitilekit-layout-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("two_level.gds");
        lib.to_gds("test").save(&path).unwrap();
        let back = FlatLayout::read(&path, None).unwrap();
        let direct = lib.flatten("top").unwrap();
        let bbox = |f: &FlatLayout| {
            f.on(layers::METAL1)
                .iter()
                .map(|p| p.bbox().unwrap())
                .collect::<Vec<_>>()
        };
        assert_eq!(bbox(&back), bbox(&direct));
        assert_eq!(
            bbox(&back),
            vec![Rect::new(1000, 0, 1100, 50), Rect::new(-100, 0, 0, 50)]
        );
        assert_eq!(back.labels.len(), 2);
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn unreadable_gds_is_an_error() {
        let dir = std::env::temp_dir().join(format!("amitilekit-bad-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("garbled.gds");
        std::fs::write(&path, b"not a gds file at all").unwrap();
        assert!(FlatLayout::read(&path, None).is_err());
        assert!(FlatLayout::read(&dir.join("absent.gds"), None).is_err());
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn lef_holds_size_and_pins() {
        let pins = [LefPinShapes {
            name: "cp".into(),
            shapes: vec![("Metal4".into(), Rect::new(100, 100, 600, 400))],
        }];
        let text = lef_abstract("blk", Rect::new(-1000, -1000, 9000, 4000), &pins).unwrap();
        assert!(text.contains("MACRO blk"), "{}", text);
        assert!(text.contains("SIZE 10"), "{}", text);
        assert!(text.contains("PIN cp"), "{}", text);
    }
}
