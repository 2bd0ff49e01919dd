use std::fmt::Write;

use crate::devices::mos::microns;
use crate::devices::ParamError;
use crate::geometry::{Point, Polygon, Rect, Rotation, Transform};
use crate::layout::{Cell, Library};
use crate::netlist::{Device, Subckt};
use crate::primitives::inductor_loop::{self, substrate_capacitance, LEAD_OUTSIDE};
use crate::primitives::Generated;
use crate::tech::layers;

/// The tank's port at one end of a loop's wire: the block's net and the loop, such as outp_ap_1.
/// Each wire end is a port of its own, which the collector bus of the block joins.
pub fn wire_port(net: &str, loop_name: &str) -> String {
    format!("{}_{}", net, loop_name)
}

pub fn tank_ports() -> Vec<String> {
    PLACEMENTS
        .iter()
        .flat_map(|p| [wire_port(p.la, p.name), wire_port(p.lb, p.name)])
        .chain(["sub".to_string()])
        .collect()
}

/// TM2.b
const TM2_SPACE: i64 = 2000;
/// space between the tie rings of neighbouring loop cells
const CELL_GAP: i64 = 2000;
/// each wire reaches this far back over its lead, short of the marker edge
const LEAD_OVERLAP: i64 = 500;
const TOPMETAL2_THICKNESS: f64 = 3.0e-6;
const TOPMETAL2_SHEET: f64 = 0.011;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LoopSize {
    pub w: i64,
    pub s: i64,
    pub d: i64,
    pub keep_out: i64,
}

/// The tank's loops and their drawn wiring around a core box that holds the quads, the mode
/// switches and the capacitor arrays.
#[derive(Clone, Debug)]
pub struct TankSpec {
    pub name: String,
    pub inner: LoopSize,
    pub outer: LoopSize,
    pub inner_wire: i64,
    pub outer_wire: i64,
    pub core_half_width: i64,
    pub core_half_height: i64,
    /// gap between the two loops of the north and of the south row, where the controls and the
    /// tail line enter the core box
    pub channel: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    North,
    South,
    West,
    East,
}

impl Side {
    /// unit step from the lead end toward the core box
    fn inward(self) -> (i64, i64) {
        match self {
            Side::North => (0, -1),
            Side::South => (0, 1),
            Side::West => (1, 0),
            Side::East => (-1, 0),
        }
    }
}

struct Placement {
    name: &'static str,
    outer: bool,
    la: &'static str,
    lb: &'static str,
    side: Side,
    /// which way along the side from the side's centre: -1, 0 or 1 cell steps
    step: i64,
}

const PLACEMENTS: [Placement; 10] = [
    Placement {
        name: "ap_1",
        outer: false,
        la: "outp",
        lb: "x1",
        side: Side::North,
        step: -1,
    },
    Placement {
        name: "an_1",
        outer: false,
        la: "outn",
        lb: "x2",
        side: Side::North,
        step: 1,
    },
    Placement {
        name: "bp_1",
        outer: false,
        la: "bp",
        lb: "x1",
        side: Side::South,
        step: -1,
    },
    Placement {
        name: "bn_1",
        outer: false,
        la: "bn",
        lb: "x2",
        side: Side::South,
        step: 1,
    },
    Placement {
        name: "ap_2",
        outer: false,
        la: "outp",
        lb: "x1",
        side: Side::West,
        step: 1,
    },
    Placement {
        name: "o1",
        outer: true,
        la: "x1",
        lb: "vdd",
        side: Side::West,
        step: 0,
    },
    Placement {
        name: "bp_2",
        outer: false,
        la: "bp",
        lb: "x1",
        side: Side::West,
        step: -1,
    },
    Placement {
        name: "an_2",
        outer: false,
        la: "outn",
        lb: "x2",
        side: Side::East,
        step: 1,
    },
    Placement {
        name: "o2",
        outer: true,
        la: "vdd",
        lb: "x2",
        side: Side::East,
        step: 0,
    },
    Placement {
        name: "bn_2",
        outer: false,
        la: "bn",
        lb: "x2",
        side: Side::East,
        step: -1,
    },
];

/// One loop's feed and return pair as drawn: two straight TopMetal2 conductors side by side.
#[derive(Clone, Debug, PartialEq)]
pub struct WirePair {
    pub loop_name: String,
    pub la: String,
    pub lb: String,
    pub length: i64,
    pub width: i64,
    pub pitch: i64,
    /// the loop's own lead pair, which the wire runs straight on from
    pub lead: i64,
}

impl WirePair {
    /// What the wire adds to its loop in henries: the pair from the turn grows from the lead's
    /// length to the lead and the wire, so the mutual inductance between the two is counted.
    pub fn inductance(&self) -> f64 {
        let (w, p) = (self.width as f64 * 1e-9, self.pitch as f64 * 1e-9);
        let lead = self.lead as f64 * 1e-9;
        let total = lead + self.length as f64 * 1e-9;
        let on_lead = if self.lead > 0 {
            pair_inductance(lead, w, p)
        } else {
            0.0
        };
        pair_inductance(total, w, p) - on_lead
    }

    /// DC resistance of both conductors at the typical TopMetal2 sheet resistance, in ohms.
    pub fn resistance(&self) -> f64 {
        TOPMETAL2_SHEET * 2.0 * self.length as f64 / self.width as f64
    }
}

/// "Inductance Calculations" (Grover): a rectangular bar of length l and width w, TopMetal2 thick.
pub fn bar_inductance(l: f64, w: f64) -> f64 {
    let t = TOPMETAL2_THICKNESS;
    2e-7 * l * ((2.0 * l / (w + t)).ln() + 0.5 + 0.2235 * (w + t) / l)
}

/// Two parallel filaments of length l, p apart.
pub fn filament_mutual(l: f64, p: f64) -> f64 {
    let r = l / p;
    2e-7 * l * ((r + (1.0 + r * r).sqrt()).ln() - (1.0 + 1.0 / (r * r)).sqrt() + 1.0 / r)
}

pub fn pair_inductance(l: f64, w: f64, pitch: f64) -> f64 {
    2.0 * (bar_inductance(l, w) - filament_mutual(l, pitch))
}

#[derive(Debug, PartialEq)]
pub struct WireError(pub String);

impl std::fmt::Display for WireError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

/// Measures a loop's pair from its drawn conductors, LA's first. Refuses anything but two straight
/// conductors of one width and length that run side by side at least TM2.b apart.
pub fn measure_pair(
    loop_name: &str,
    nets: (&str, &str),
    lead: i64,
    conductors: &[Rect],
) -> Result<WirePair, WireError> {
    let refuse = |why: String| Err(WireError(format!("loop {}: {}", loop_name, why)));
    let (a, b) = match conductors {
        [a, b] => (*a, *b),
        [_] => return refuse("one conductor has no return".into()),
        other => return refuse(format!("{} conductors, a pair has two", other.len())),
    };
    for r in [a, b] {
        if r.width() <= 0 || r.height() <= 0 {
            return refuse(format!("an empty conductor {:?}", r));
        }
    }
    let vertical = a.height() > a.width();
    if vertical != (b.height() > b.width()) {
        return refuse("the conductors are not parallel".into());
    }
    let (length, width, along, across) = if vertical {
        (
            a.height(),
            a.width(),
            (a.y0, b.y0, b.height(), b.width()),
            (a.x0 + a.x1, b.x0 + b.x1),
        )
    } else {
        (
            a.width(),
            a.height(),
            (a.x0, b.x0, b.width(), b.height()),
            (a.y0 + a.y1, b.y0 + b.y1),
        )
    };
    let (start_a, start_b, length_b, width_b) = along;
    if length_b != length || width_b != width {
        return refuse(format!(
            "conductors of {} x {} nm and {} x {} nm",
            length, width, length_b, width_b
        ));
    }
    if start_a != start_b {
        return refuse("the conductors do not run side by side".into());
    }
    let pitch = (across.0 - across.1).abs() / 2;
    if pitch < width + TM2_SPACE {
        return refuse(format!(
            "pitch {} nm leaves less than {} nm between conductors {} nm wide",
            pitch, TM2_SPACE, width
        ));
    }
    Ok(WirePair {
        loop_name: loop_name.to_string(),
        la: nets.0.to_string(),
        lb: nets.1.to_string(),
        length: length - LEAD_OVERLAP,
        width,
        pitch,
        lead,
    })
}

/// Where a generated loop cell puts its leads and ring, in its own coordinates.
struct LoopCell {
    cell: String,
    library: Library,
    lead_end: i64,
    la_x: i64,
    lb_x: i64,
    bbox: Rect,
    sub_label: Point,
    metal: Polygon,
}

fn loop_cell(name: &str, size: LoopSize) -> Result<LoopCell, ParamError> {
    let g = inductor_loop::generate(name, size.w, size.s, size.d, size.keep_out)?;
    let flat = g
        .library
        .flatten(&g.top)
        .map_err(|e| ParamError::new("name", e.0))?;
    let metal = flat.on(layers::TOPMETAL2)[0].clone();
    let lead_end = metal.bbox().map(|b| b.y0).unwrap_or(0);
    let label_x = |port: &str| {
        flat.labels_on(layers::TOPMETAL2.label())
            .find(|l| l.text == port)
            .map(|l| l.at.x)
            .unwrap_or(0)
    };
    let bbox = flat
        .shapes
        .values()
        .flatten()
        .filter_map(|p| p.bbox())
        .reduce(|a, b| a.union(&b))
        .unwrap_or(Rect::new(0, 0, 0, 0));
    let sub_label = flat
        .labels_on(layers::METAL1.label())
        .find(|l| l.text == "sub")
        .map(|l| l.at)
        .unwrap_or(Point::new(0, 0));
    Ok(LoopCell {
        cell: g.top.clone(),
        library: g.library,
        lead_end,
        la_x: label_x("LA"),
        lb_x: label_x("LB"),
        bbox,
        sub_label,
        metal,
    })
}

/// Rotation and mirror that turn a loop's leads, drawn pointing down, toward the core box; loops on
/// the east and north halves are mirrored so that the layout is symmetric.
fn orientation(side: Side, step: i64) -> (Rotation, bool) {
    match side {
        Side::North if step > 0 => (Rotation::R180, true),
        Side::North => (Rotation::R0, false),
        Side::South if step > 0 => (Rotation::R180, false),
        Side::South => (Rotation::R0, true),
        Side::West if step > 0 => (Rotation::R270, true),
        Side::West => (Rotation::R90, false),
        Side::East if step > 0 => (Rotation::R270, false),
        Side::East => (Rotation::R90, true),
    }
}

pub struct Tank {
    pub generated: Generated,
    pub wires: Vec<WirePair>,
    /// the core box, in the tank cell's coordinates
    pub core: Rect,
}

fn check(spec: &TankSpec) -> Result<(), ParamError> {
    for (param, value) in [
        ("inner_wire", spec.inner_wire),
        ("outer_wire", spec.outer_wire),
        ("core_half_width", spec.core_half_width),
        ("core_half_height", spec.core_half_height),
        ("channel", spec.channel),
    ] {
        if value <= 0 || value % 10 != 0 {
            return Err(ParamError::new(
                param,
                format!("must be a positive multiple of 10 nm, got {}", value),
            ));
        }
    }
    Ok(())
}

pub fn tank(spec: &TankSpec) -> Result<Tank, ParamError> {
    check(spec)?;
    let inner = loop_cell(&format!("{}_inner_loop", spec.name), spec.inner)?;
    let outer = loop_cell(&format!("{}_outer_loop", spec.name), spec.outer)?;
    let mut library = Library::default();
    for part in [&inner, &outer] {
        for cell in &part.library.cells {
            library
                .add(cell.clone())
                .map_err(|e| ParamError::new("name", e.0))?;
        }
    }

    // lead ends: rows of two inner loops north and south, columns of inner, outer, inner loop west and east
    let inner_span = inner.bbox.width() + spec.channel;
    let row_edge = inner_span / 2 + (spec.inner.s + 2 * spec.inner.w) / 2;
    if row_edge + TM2_SPACE > spec.core_half_width {
        return Err(ParamError::new(
            "core_half_width",
            format!(
                "{} nm does not take the north and south wires, which reach {} nm from the centre",
                spec.core_half_width, row_edge
            ),
        ));
    }
    let column_reach = (inner.bbox.width() + outer.bbox.width()) / 2
        + CELL_GAP
        + (spec.inner.s + 2 * spec.inner.w) / 2;
    if column_reach + TM2_SPACE > spec.core_half_height {
        return Err(ParamError::new(
            "core_half_height",
            format!(
                "{} nm does not take the west and east wires, which reach {} nm from the centre",
                spec.core_half_height, column_reach
            ),
        ));
    }
    let column_step = (inner.bbox.width() + outer.bbox.width()) / 2 + CELL_GAP;
    let (cx, cy) = (spec.core_half_width, spec.core_half_height);
    let mut top = Cell::new(&spec.name);
    let ports = tank_ports();
    let port_names: Vec<&str> = ports.iter().map(String::as_str).collect();
    let mut subckt = Subckt::new(&spec.name, &port_names);
    let mut extracted_devices = Vec::new();
    let mut net_capacitance: Vec<(String, f64)> = Vec::new();
    let mut add_capacitance =
        |net: &str, farads: f64| match net_capacitance.iter_mut().find(|(n, _)| n == net) {
            Some((_, c)) => *c += farads,
            None => net_capacitance.push((net.to_string(), farads)),
        };
    let mut wires = Vec::new();
    for p in &PLACEMENTS {
        let part = if p.outer { &outer } else { &inner };
        let size = if p.outer { spec.outer } else { spec.inner };
        let wire = if p.outer {
            spec.outer_wire
        } else {
            spec.inner_wire
        };
        let (rotation, mirror) = orientation(p.side, p.step);
        let along = match p.side {
            Side::North | Side::South => p.step * inner_span / 2,
            Side::West | Side::East => p.step * column_step,
        };
        let lead_end = match p.side {
            Side::North => Point::new(along, cy + wire),
            Side::South => Point::new(along, -cy - wire),
            Side::West => Point::new(-cx - wire, along),
            Side::East => Point::new(cx + wire, along),
        };
        let turn = Transform::new(0, 0, rotation, mirror);
        let local_end = turn.apply(Point::new(0, part.lead_end));
        let placed = Transform::new(
            lead_end.x - local_end.x,
            lead_end.y - local_end.y,
            rotation,
            mirror,
        );
        top.place(&part.cell, placed);
        top.label(layers::METAL1.label(), "sub", placed.apply(part.sub_label));

        // feed and return, straight on from the leads to the core box
        let (dx, dy) = p.side.inward();
        let mut conductors = Vec::new();
        let (la, lb) = (wire_port(p.la, p.name), wire_port(p.lb, p.name));
        for (lead_x, net) in [(part.la_x, la.as_str()), (part.lb_x, lb.as_str())] {
            let start = placed.apply(Point::new(lead_x, part.lead_end));
            let back = Point::new(start.x - dx * LEAD_OVERLAP, start.y - dy * LEAD_OVERLAP);
            let end = Point::new(start.x + dx * wire, start.y + dy * wire);
            let half = size.w / 2;
            let r = if dx == 0 {
                Rect::new(
                    start.x - half,
                    back.y.min(end.y),
                    start.x + half,
                    back.y.max(end.y),
                )
            } else {
                Rect::new(
                    back.x.min(end.x),
                    start.y - half,
                    back.x.max(end.x),
                    start.y + half,
                )
            };
            top.rect(layers::TOPMETAL2, r);
            let pin_end = Point::new(end.x - dx * half, end.y - dy * half);
            top.rect(
                layers::TOPMETAL2.pin(),
                Rect::new(
                    pin_end.x - half,
                    pin_end.y - half,
                    pin_end.x + half,
                    pin_end.y + half,
                ),
            );
            top.label(layers::TOPMETAL2.label(), net, pin_end);
            add_capacitance(net, substrate_capacitance(&Polygon::from_rect(&r)));
            conductors.push(r);
        }
        let lead = size.keep_out + LEAD_OUTSIDE;
        let pair = measure_pair(p.name, (p.la, p.lb), lead, &conductors)
            .map_err(|e| ParamError::new("inner_wire", e.0))?;

        let device = Device::new(&format!("XL{}", p.name), &[&la, &lb, "sub"], "inductor2")
            .param("w", microns(size.w))
            .param("s", microns(size.s))
            .param("d", microns(size.d))
            .param("nr_r", 1)
            .param("lead", microns(lead))
            .param("wire_l", microns(pair.length))
            .param("wire_w", microns(pair.width))
            .param("wire_pitch", microns(pair.pitch));
        subckt.add(device.clone());
        extracted_devices.push(device.param("substrate_cap", 0));
        let loop_farads = substrate_capacitance(&part.metal);
        add_capacitance(&la, loop_farads / 2.0);
        add_capacitance(&lb, loop_farads / 2.0);
        wires.push(pair);
    }

    let mut extracted = format!(
        "* {} (own extraction by amitilekit)\n.subckt {} {}\n",
        spec.name,
        spec.name,
        ports.join(" ")
    );
    for d in &extracted_devices {
        write!(extracted, "{} {} {}", d.name, d.nodes.join(" "), d.model).unwrap();
        for (k, v) in &d.params {
            write!(extracted, " {}={}", k, v).unwrap();
        }
        extracted.push('\n');
    }
    extracted.push_str("* loops and wires, TopMetal2 to substrate from the drawn polygons\n");
    for (i, (net, farads)) in net_capacitance.iter().enumerate() {
        writeln!(extracted, "C{} {} sub {:.4}f", i + 1, net, farads * 1e15).unwrap();
    }
    writeln!(extracted, ".ends {}", spec.name).unwrap();

    library.add(top).map_err(|e| ParamError::new("name", e.0))?;
    Ok(Tank {
        generated: Generated {
            top: spec.name.clone(),
            library,
            subckt,
            extracted: Some(extracted),
        },
        wires,
        core: Rect::new(-cx, -cy, cx, cy),
    })
}

/// The wire table as comma-separated values, one row per loop.
pub fn wire_table(wires: &[WirePair]) -> String {
    let mut out = String::from(
        "loop,la,lb,lead_um,length_um,width_um,pitch_um,inductance_ph,resistance_ohm\n",
    );
    for w in wires {
        writeln!(
            out,
            "{},{},{},{},{},{},{},{:.2},{:.4}",
            w.loop_name,
            w.la,
            w.lb,
            microns(w.lead).trim_end_matches('u'),
            microns(w.length).trim_end_matches('u'),
            microns(w.width).trim_end_matches('u'),
            microns(w.pitch).trim_end_matches('u'),
            w.inductance() * 1e12,
            w.resistance()
        )
        .unwrap();
    }
    out
}

/// A cell of the block placed whole in the floorplan, or an area kept for a cell not yet drawn.
pub enum Part {
    Cell {
        name: &'static str,
        centre: Point,
        rotation: Rotation,
        mirror: bool,
    },
    Area {
        name: &'static str,
        area: Rect,
    },
}

const fn um(value: i64) -> i64 {
    value * 1000
}

const fn placed(name: &'static str, x: i64, y: i64, rotation: Rotation, mirror: bool) -> Part {
    Part::Cell {
        name,
        centre: Point::new(um(x), um(y)),
        rotation,
        mirror,
    }
}

const fn kept(name: &'static str, x0: i64, y0: i64, x1: i64, y1: i64) -> Part {
    Part::Area {
        name,
        area: Rect::new(um(x0), um(y0), um(x1), um(y1)),
    }
}

/// What the floorplan places besides the tank, in the tank's coordinates and in um. The areas are
/// the room that each array is given: the capacitor arrays lie under the tank's TopMetal2 wires
/// where they must, and their cells are redrawn to these outlines with the block.
pub const PARTS: [Part; 18] = [
    placed("npn_quad_u2", 0, 10, Rotation::R0, false),
    placed("npn_quad_u2", 0, -10, Rotation::R0, true),
    placed("pmos_switch_36u", -24, 7, Rotation::R0, false),
    placed("pmos_switch_36u", -24, -7, Rotation::R0, true),
    placed("pmos_switch_36u", 24, 7, Rotation::R0, false),
    placed("pmos_switch_36u", 24, -7, Rotation::R0, true),
    placed("vco_tail_mirror", 0, -155, Rotation::R90, false),
    kept("bank_a", -44, 20, 44, 40),
    kept("bank_b", -44, -40, 44, -20),
    kept("tail_capacitor_n", -44, 42, 44, 59),
    kept("tail_capacitor_s", -44, -59, 44, -42),
    kept("enable_switch", -44, -14, -33, 14),
    kept("varactor_a", -62, 61, 62, 79),
    kept("varactor_b", -62, -79, 62, -61),
    kept("mode_capacitor_w", -64, -38, -46, 38),
    kept("mode_capacitor_e", 46, -38, 64, 38),
    kept("control_channel_n", -8, 80, 8, 136),
    kept("control_channel_s", -8, -136, 8, -80),
];

/// The outline layer of the floorplan's areas; it is no mask layer.
pub const OUTLINE: crate::tech::Layer = crate::tech::Layer::new(189, 0);

/// The tank with every part around it. `cells` gives each placed cell's generated library.
pub fn floorplan(
    name: &str,
    tank: &Tank,
    cells: &[(&str, &Library)],
) -> Result<Library, ParamError> {
    let fail = |why: String| ParamError::new("floorplan", why);
    let mut library = tank.generated.library.clone();
    let mut top = Cell::new(name);
    top.place(&tank.generated.top, Transform::IDENTITY);
    for part in &PARTS {
        match part {
            Part::Cell {
                name: cell,
                centre,
                rotation,
                mirror,
            } => {
                let (_, lib) = cells
                    .iter()
                    .find(|(n, _)| n == cell)
                    .ok_or_else(|| fail(format!("the cell {} is not given", cell)))?;
                for c in &lib.cells {
                    library.add(c.clone()).map_err(|e| fail(e.0))?;
                }
                let flat = lib.flatten(cell).map_err(|e| fail(e.0))?;
                let bbox = flat
                    .shapes
                    .values()
                    .flatten()
                    .filter_map(|p| p.bbox())
                    .reduce(|a, b| a.union(&b))
                    .ok_or_else(|| fail(format!("the cell {} is empty", cell)))?;
                let turned = Transform::new(0, 0, *rotation, *mirror).apply_rect(&bbox);
                let middle = turned.center();
                top.place(
                    cell,
                    Transform::new(centre.x - middle.x, centre.y - middle.y, *rotation, *mirror),
                );
            }
            Part::Area {
                name: area_name,
                area,
            } => {
                top.rect(OUTLINE, *area);
                top.label(layers::TEXT, *area_name, area.center());
            }
        }
    }
    top.rect(OUTLINE, tank.core);
    top.label(layers::TEXT, "core", Point::new(0, 0));
    library.add(top).map_err(|e| fail(e.0))?;
    Ok(library)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec() -> TankSpec {
        TankSpec {
            name: "tank".into(),
            inner: LoopSize {
                w: 5500,
                s: 2100,
                d: 31_700,
                keep_out: 5000,
            },
            outer: LoopSize {
                w: 2000,
                s: 2100,
                d: 15_480,
                keep_out: 5000,
            },
            inner_wire: 30_000,
            outer_wire: 10_000,
            core_half_width: 45_000,
            core_half_height: 60_000,
            channel: 16_000,
        }
    }

    fn pair(a: Rect, b: Rect) -> Result<WirePair, WireError> {
        measure_pair("l", ("p", "x"), 6000, &[a, b])
    }

    #[test]
    fn wire_term_matches_a_hand_value() {
        // 30 um, 5.5 um wide at 7.6 um: 15.106 pH per bar, 7.821 pH between them
        let l = pair_inductance(30e-6, 5.5e-6, 7.6e-6) * 1e12;
        assert!((l - 14.57).abs() < 0.01, "{}", l);
        assert!(pair_inductance(30e-6, 5.5e-6, 20e-6) * 1e12 > l + 5.0);
    }

    #[test]
    fn a_pair_is_measured_from_its_conductors() {
        let a = Rect::new(0, 0, 5500, 30_500);
        let b = Rect::new(7600, 0, 13_100, 30_500);
        let p = pair(a, b).unwrap();
        assert_eq!((p.length, p.width, p.pitch), (30_000, 5500, 7600));
        assert_eq!(pair(b, a).unwrap().pitch, 7600);
        let sideways = pair(
            Rect::new(0, 0, 30_500, 2000),
            Rect::new(0, -4100, 30_500, -2100),
        )
        .unwrap();
        assert_eq!(
            (sideways.length, sideways.width, sideways.pitch),
            (30_000, 2000, 4100)
        );
    }

    #[test]
    fn pairs_that_are_no_pairs_are_refused() {
        let a = Rect::new(0, 0, 5500, 30_500);
        for (b, why) in [
            (Rect::new(0, 0, 5500, 30_500), "pitch"),
            (Rect::new(7490, 0, 12_990, 30_500), "pitch"),
            (Rect::new(7600, 0, 13_100, 30_000), "conductors of"),
            (Rect::new(7600, 500, 13_100, 31_000), "side by side"),
            (Rect::new(7600, 0, 43_100, 5500), "parallel"),
            (Rect::new(7600, 0, 7600, 30_500), "empty"),
        ] {
            let err = pair(a, b).unwrap_err();
            assert!(err.0.contains(why), "{:?}: {}", b, err);
        }
        assert!(pair(a, Rect::new(7500, 0, 13_000, 30_500)).is_ok());
        let single = measure_pair("l", ("p", "x"), 6000, &[a]).unwrap_err();
        assert!(single.0.contains("no return"), "{}", single);
        assert!(measure_pair("l", ("p", "x"), 6000, &[]).is_err());
        assert!(measure_pair("l", ("p", "x"), 6000, &[a, a, a]).is_err());
    }

    #[test]
    fn tank_draws_ten_loops_with_their_wires() {
        let t = tank(&spec()).unwrap();
        assert_eq!(t.wires.len(), 10);
        assert_eq!(t.generated.subckt.count("inductor2"), 10);
        for w in &t.wires {
            let (length, width) = if w.loop_name.starts_with('o') {
                (10_000, 2000)
            } else {
                (30_000, 5500)
            };
            assert_eq!(
                (w.length, w.width, w.pitch),
                (length, width, width + 2100),
                "{:?}",
                w
            );
        }
        let spice = t.generated.subckt.to_spice();
        assert!(spice.contains(
            "XLap_1 outp_ap_1 x1_ap_1 sub inductor2 w=5.5u s=2.1u d=31.7u nr_r=1 lead=6u wire_l=30u wire_w=5.5u wire_pitch=7.6u\n"
        ), "{}", spice);
        assert!(!spice.contains(" m="));
        let extracted = t.generated.extracted.unwrap();
        assert_eq!(extracted.matches("substrate_cap=0").count(), 10);
    }

    #[test]
    fn wires_end_on_the_core_box_and_loops_stay_apart() {
        let t = tank(&spec()).unwrap();
        let flat = t.generated.library.flatten("tank").unwrap();
        let markers: Vec<Rect> = flat
            .on(inductor_loop::IND)
            .iter()
            .filter_map(|p| p.bbox())
            .collect();
        assert_eq!(markers.len(), 10);
        for (i, a) in markers.iter().enumerate() {
            assert!(!a.overlaps(&t.core), "{:?}", a);
            for b in &markers[i + 1..] {
                assert!(!a.grow(CELL_GAP / 2).overlaps(b), "{:?} {:?}", a, b);
            }
        }
        let pins: Vec<_> = flat.labels_on(layers::TOPMETAL2.label()).collect();
        let on_core = pins
            .iter()
            .filter(|l| tank_ports().contains(&l.text) && l.text != "sub")
            .filter(|l| t.core.grow(3000).contains(l.at))
            .count();
        assert_eq!(on_core, 20);
    }

    #[test]
    fn sizes_that_cannot_be_drawn_are_refused_by_name() {
        for (field, value) in [
            ("inner_wire", 0),
            ("outer_wire", -10_000),
            ("core_half_width", 45_005),
            ("core_half_width", 42_000),
            ("core_half_height", 52_000),
            ("channel", -2000),
        ] {
            let mut s = spec();
            match field {
                "inner_wire" => s.inner_wire = value,
                "outer_wire" => s.outer_wire = value,
                "core_half_width" => s.core_half_width = value,
                "core_half_height" => s.core_half_height = value,
                _ => s.channel = value,
            }
            match tank(&s) {
                Err(e) => assert_eq!(e.param, field),
                Ok(_) => panic!("{} = {} was taken", field, value),
            }
        }
    }

    #[test]
    fn table_lists_every_wire() {
        let t = tank(&spec()).unwrap();
        let table = wire_table(&t.wires);
        assert_eq!(table.lines().count(), 11);
        // 36 um of pair at 17.868 pH less the lead's 6 um at 1.882 pH
        assert!(
            table.contains("\nap_1,outp,x1,6,30,5.5,7.6,15.99,"),
            "{}",
            table
        );
        let alone = WirePair {
            lead: 0,
            ..t.wires[0].clone()
        };
        assert!((alone.inductance() * 1e12 - 14.57).abs() < 0.01);
    }

    #[test]
    fn floorplan_places_every_part_and_refuses_a_missing_cell() {
        let t = tank(&spec()).unwrap();
        let mut one = Library::default();
        let mut c = Cell::new("x");
        c.rect(layers::METAL1, Rect::new(0, 0, 1000, 2000));
        one.add(c).unwrap();
        let err = floorplan("fp", &t, &[]).unwrap_err();
        assert!(err.reason.contains("npn_quad_u2"), "{}", err);
        let named = |n: &'static str| {
            let mut l = Library::default();
            let mut c = Cell::new(n);
            c.rect(layers::METAL1, Rect::new(0, 0, 1000, 2000));
            l.add(c).unwrap();
            l
        };
        let (quad, switch, mirror) = (
            named("npn_quad_u2"),
            named("pmos_switch_36u"),
            named("vco_tail_mirror"),
        );
        let lib = floorplan(
            "fp",
            &t,
            &[
                ("npn_quad_u2", &quad),
                ("pmos_switch_36u", &switch),
                ("vco_tail_mirror", &mirror),
            ],
        )
        .unwrap();
        let flat = lib.flatten("fp").unwrap();
        assert_eq!(flat.on(OUTLINE).len(), 12);
        assert_eq!(
            flat.on(layers::METAL1)
                .iter()
                .filter(|p| p.area() == 2e6)
                .count(),
            7
        );
        let centres: Vec<Point> = flat
            .on(layers::METAL1)
            .iter()
            .filter(|p| p.area() == 2e6)
            .filter_map(|p| p.bbox())
            .map(|b| b.center())
            .collect();
        assert!(centres.contains(&Point::new(0, 10_000)));
        assert!(centres.contains(&Point::new(0, -155_000)));
    }
}
