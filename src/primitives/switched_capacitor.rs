use std::collections::BTreeMap;

use super::guard_ring::DEFAULT_WIDTH;
use super::mos_array::{self, Array, Style};
use super::Generated;
use crate::devices::cmim::{self, Cap};
use crate::devices::mos::microns;
use crate::devices::mos::{Finger, Polarity, Unit};
use crate::devices::rppd;
use crate::devices::via::{via_array, via_stack};
use crate::devices::ParamError;
use crate::geometry::{snap_down, Rect, Transform};
use crate::layout::{Cell, Library};
use crate::netlist::{Device, Subckt};
use crate::tech::{layers, rules};

/// clear space between a plate's TopMetal1 and the bus it does not join, which a dummy plate on vss needs
const PLATE_MARGIN: i64 = 2000;
const BUS: i64 = 2000;
/// Metal5 beyond the MIM enclosure, where the plate's Via4 (and a dummy's TopVia1) land
const LANDING: i64 = 800;
const LINE: i64 = 600;
const LINE_PITCH: i64 = 1200;
const STRAP: i64 = 800;
const STRAP_SPACE: i64 = 400;
const BIAS_W: i64 = 500;
/// left body edge of a bias resistor inside its unit, and the pitch of a meander's segments
const BIAS_X: i64 = 800;
const BIAS_PITCH: i64 = 1500;
/// from a body end to the centre of its head's Metal1
const BIAS_HEAD: i64 = 280;
/// from a segment's centre line to the switch ring: SalBlock, EXTB.c to the ring's pSD, and that pSD
const BIAS_CLEAR: i64 = BIAS_W / 2 + rules::SAL_C + 310 + 100 + 40;
/// clear space between a unit's edge and its switch ring
const SIDE: i64 = 300;
/// how the switch is drawn inside its ring
const SWITCH: Style = Style {
    ring_gap: 400,
    end_dummies: true,
    strap_gap: 300,
};

/// Which dummy units surround the working units.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Dummies {
    /// a ring of dummy units around the core
    Ring,
    /// a dummy unit at each end of every row
    Ends,
    /// the working units alone, and switches without end fingers
    None,
}

impl Dummies {
    pub const NAMES: [&'static str; 3] = ["ring", "ends", "none"];

    pub fn from_name(name: &str) -> Option<Dummies> {
        match name {
            "ring" => Some(Dummies::Ring),
            "ends" => Some(Dummies::Ends),
            "none" => Some(Dummies::None),
            _ => None,
        }
    }

    /// dummy rows below and above the core, and dummy columns left and right of it
    fn margins(&self) -> (usize, usize) {
        match self {
            Dummies::Ring => (1, 1),
            Dummies::Ends => (0, 1),
            Dummies::None => (0, 0),
        }
    }
}

/// How each unit lays out its plates, switch and bias resistors.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Form {
    /// the n plate south and the p plate north of the switch, each bias resistor under a plate's landing
    Beside,
    /// the plates side by side (p west, n east) over the switch and the bias resistors
    Stacked,
}

impl Form {
    pub const NAMES: [&'static str; 2] = ["beside", "stacked"];

    pub fn from_name(name: &str) -> Option<Form> {
        match name {
            "beside" => Some(Form::Beside),
            "stacked" => Some(Form::Stacked),
            _ => None,
        }
    }
}

/// Grid positions of each device: the device with an odd count takes the centre, then every device takes
/// pairs of positions mirrored through the centre, the smallest device the innermost pairs.
pub fn arrangement(
    rows: usize,
    cols: usize,
    counts: &[usize],
) -> Result<Vec<Vec<usize>>, ParamError> {
    let total: usize = counts.iter().sum();
    if rows * cols != total || total == 0 {
        return Err(ParamError::new(
            "rows",
            format!("{} units do not fill {} rows", total, rows),
        ));
    }
    let odd: Vec<usize> = (0..counts.len()).filter(|&i| counts[i] % 2 == 1).collect();
    let centre = rows % 2 == 1 && cols % 2 == 1;
    if odd.len() > 1 || (odd.len() == 1) != centre {
        return Err(ParamError::new(
            "rows",
            format!(
                "units {:?} cannot all be centred on a {} x {} grid",
                counts, rows, cols
            ),
        ));
    }
    let (mr, mc) = (rows - 1, cols - 1);
    let mut grid = vec![vec![usize::MAX; cols]; rows];
    let mut left = counts.to_vec();
    if let Some(&i) = odd.first() {
        grid[mr / 2][mc / 2] = i;
        left[i] -= 1;
    }
    let mut pairs: Vec<(i64, usize, usize)> = Vec::new();
    for r in 0..rows {
        for c in 0..cols {
            if (r, c) < (mr - r, mc - c) {
                let dr = 2 * r as i64 - mr as i64;
                let dc = 2 * c as i64 - mc as i64;
                pairs.push((dr * dr + dc * dc, r, c));
            }
        }
    }
    pairs.sort();
    let mut order: Vec<usize> = (0..counts.len()).collect();
    order.sort_by_key(|&i| counts[i]);
    let mut pairs = pairs.into_iter();
    for i in order {
        for _ in 0..left[i] / 2 {
            let (_, r, c) = pairs.next().unwrap();
            grid[r][c] = i;
            grid[mr - r][mc - c] = i;
        }
    }
    Ok(grid)
}

/// The common-centroid core of a binary-weighted array: `bits` bits of lsb_units x 2^i units on `rows` rows.
pub fn binary_grid(
    bits: usize,
    lsb_units: usize,
    rows: usize,
) -> Result<Vec<Vec<usize>>, ParamError> {
    let counts: Vec<usize> = (0..bits).map(|i| lsb_units << i).collect();
    let total: usize = counts.iter().sum();
    if rows == 0 || total % rows != 0 {
        return Err(ParamError::new(
            "rows",
            format!("{} units do not fill {} rows", total, rows),
        ));
    }
    arrangement(rows, total / rows, &counts)
}

/// Sizes of a switched capacitor array.
#[derive(Clone, Debug)]
pub struct Spec<'a> {
    pub name: &'a str,
    /// the bits, least significant first; bit i has lsb_units x 2^i units
    pub bits: Vec<&'a str>,
    pub lsb_units: usize,
    pub rows: usize,
    pub dummies: Dummies,
    pub form: Form,
    /// side of each square MIM plate, nm
    pub plate: i64,
    pub switch: Finger,
    /// units of two fingers in each switch, shared evenly by its rows
    pub switch_units: usize,
    pub switch_rows: usize,
    /// rppd segments in series in each bias resistor, an odd count
    pub bias_segments: usize,
    /// length of each bias segment, nm; none fills the run from the unit's edge to the far side of its switch ring
    pub bias_length: Option<i64>,
}

/// Positions inside one unit, from its lower left corner (the n bus lies below, the p bus above).
struct Frame {
    cap_n: Rect,
    landing_n: i64,
    switch_y: i64,
    landing_p: i64,
    cap_p: Rect,
    height: i64,
    width: i64,
    lines: Vec<i64>,
    switch_x: i64,
    /// left body edge of the bias resistors
    bias_x: i64,
}

/// Differential switched capacitor units (plate, switch, plate) between p and n in a common-centroid grid,
/// with a ring of dummy units, a dummy at each row end, or none. Each unit couples p and n through two
/// cap_cmim plates to the channel of an sg13_lv_nmos switch, whose drain and source are held at vss through
/// rppd and whose gate is its bit.
pub fn generate(spec: &Spec) -> Result<Generated, ParamError> {
    cmim::check_side("plate_um", spec.plate)?;
    if spec.bits.is_empty() || spec.lsb_units == 0 {
        return Err(ParamError::new(
            "bits",
            "at least one bit of one unit is needed",
        ));
    }
    let core = binary_grid(spec.bits.len(), spec.lsb_units, spec.rows)?;
    if spec.bias_segments % 2 == 0 {
        return Err(ParamError::new(
            "bias_segments",
            format!(
                "must be odd, so each meander ends across from where it starts, got {}",
                spec.bias_segments
            ),
        ));
    }
    if spec.switch_rows == 0 || spec.switch_units % spec.switch_rows != 0 {
        return Err(ParamError::new(
            "switch_rows",
            format!(
                "{} switch units do not fill {} rows",
                spec.switch_units, spec.switch_rows
            ),
        ));
    }
    if spec.form == Form::Stacked {
        return stacked(spec, &core);
    }

    // the switch, drawn once and placed in every active unit
    let mut library = Library::default();
    let per_row = spec.switch_units / spec.switch_rows;
    let switch = mos_array::draw_styled(
        &mut library,
        &Array {
            name: &format!("{}_switch", spec.name),
            polarity: Polarity::Nmos,
            finger: spec.switch,
            source: "s",
            rows: vec![vec![Unit::new("M", "d", "g"); per_row]; spec.switch_rows],
            ports: vec!["d", "g", "s"],
        },
        Style {
            end_dummies: spec.dummies != Dummies::None,
            ..SWITCH
        },
    )?;
    let ring = switch.ring;

    // unit frame, bottom to top: n plate, its landing over the n-side bias resistor, the switch, the p-side
    // resistor under the p landing, the p plate
    let a = spec.plate;
    let margin = if spec.dummies == Dummies::None {
        rules::MIM_E
    } else {
        PLATE_MARGIN
    };
    let meander = (spec.bias_segments as i64 - 1) * BIAS_PITCH;
    let landing_n = margin + a + rules::MIM_C + LANDING / 2;
    let switch_y = landing_n + meander + BIAS_CLEAR;
    // an even ring height keeps the lines' middle on the grid
    let ring_height = (ring.height() + 5) / 10 * 10;
    let middle = switch_y + ring_height / 2;
    let landing_p = switch_y + ring_height + BIAS_CLEAR + meander;
    let cap_p_y = landing_p + LANDING / 2 + rules::MIM_C;
    let height = cap_p_y + a + margin;

    // plates of neighbouring units keep TM1.b between their TopMetal1, whatever their nets
    let top_width = cmim::draw(&mut Cell::new(""), Rect::new(0, 0, a, a))
        .top
        .width();
    let width = (ring.width() + 2 * SIDE)
        .max(a + 2 * rules::MIM_C + 600)
        .max(top_width + rules::TM1_B);
    let width = (width + 9) / 10 * 10;
    let cap_x = (width - a) / 2 / 5 * 5;
    let switch_x = (width - ring.width()) / 2 / 5 * 5;

    // the bias resistors run from the unit's edge, and each far head must drop onto the ring
    let run_end = switch_x + ring.width() - 150 - BIAS_HEAD;
    let bias_length = spec.bias_length.unwrap_or(run_end - BIAS_X);
    rppd::check_size(BIAS_W, bias_length)
        .map_err(|e| ParamError::new("bias_length_um", e.reason))?;
    if BIAS_X + bias_length > run_end {
        return Err(ParamError::new(
            "bias_length_um",
            format!(
                "{} nm is longer than the {} nm that a unit holds beside its switch ring",
                bias_length,
                run_end - BIAS_X
            ),
        ));
    }
    let bias_x = BIAS_X.max(switch_x + 150 - BIAS_HEAD - bias_length);

    let nets = spec.bits.len() + 1;
    let lines: Vec<i64> = (0..nets as i64)
        .map(|i| middle + (i - (nets as i64 - 1) / 2) * LINE_PITCH)
        .collect();
    let frame = Frame {
        cap_n: Rect::new(cap_x, margin, cap_x + a, margin + a),
        landing_n,
        switch_y,
        landing_p,
        cap_p: Rect::new(cap_x, cap_p_y, cap_x + a, cap_p_y + a),
        height,
        width,
        lines,
        switch_x,
        bias_x,
    };
    let vss_line = frame.lines[(nets - 1) / 2];
    let mut line_of: BTreeMap<&str, i64> = BTreeMap::new();
    line_of.insert("vss", vss_line);
    let mut others = frame.lines.iter().filter(|&&y| y != vss_line);
    for bit in &spec.bits {
        line_of.insert(bit, *others.next().unwrap());
    }

    let unit = |bit: &str, dy: i64| Active {
        switch: &switch.cell.name,
        ring,
        straps: &switch.straps,
        vss_y: vss_line + dy,
        bit_y: line_of[bit] + dy,
        bias_length,
        bias_segments: spec.bias_segments,
    };
    let mut top = Cell::new(spec.name);
    let mut ports: Vec<&str> = vec!["p", "n"];
    ports.extend(spec.bits.iter());
    ports.push("vss");
    let mut subckt = Subckt::new(spec.name, &ports);
    let (extra_rows, extra_cols) = spec.dummies.margins();
    let rows = spec.rows + 2 * extra_rows;
    let cols = core[0].len() + 2 * extra_cols;
    let pitch_y = frame.height + 2 * BUS + rules::TM1_B + 60;
    let mut active = 0;
    let mut dummy_caps = 0;

    for r in 0..rows {
        for c in 0..cols {
            let (dx, dy) = (c as i64 * frame.width, r as i64 * pitch_y);
            let in_core = (extra_rows..rows - extra_rows).contains(&r)
                && (extra_cols..cols - extra_cols).contains(&c);
            let bit = in_core.then(|| spec.bits[core[r - extra_rows][c - extra_cols]]);
            let label = bit.unwrap_or("dummy");
            let caps =
                [frame.cap_n, frame.cap_p].map(|m| cmim::draw(&mut top, m.translate(dx, dy)));
            for cap in &caps {
                top.label(layers::TEXT, label, cap.mim.center());
            }
            let landings = [frame.landing_n + dy, frame.landing_p + dy];
            for (cap, y) in caps.iter().zip(landings) {
                let pad = Rect::new(
                    cap.bottom.x0,
                    y - LANDING / 2,
                    cap.bottom.x1,
                    y + LANDING / 2,
                );
                top.rect(
                    layers::METAL5,
                    Rect::new(
                        pad.x0,
                        cap.bottom.y0.min(pad.y0),
                        pad.x1,
                        cap.bottom.y1.max(pad.y1),
                    ),
                );
            }
            match bit {
                None => {
                    draw_dummy(&mut top, &caps, landings, vss_line + dy);
                    for _ in 0..2 {
                        dummy_caps += 1;
                        subckt.add(caps[0].device(
                            &format!("XCdummy_{}", dummy_caps),
                            "vss",
                            "vss",
                        ));
                    }
                }
                Some(bit) => {
                    active += 1;
                    draw_active(&mut top, &unit(bit, dy), &caps, landings, &frame, (dx, dy));
                    unit_lines(
                        &mut subckt,
                        &switch.subckt,
                        &caps,
                        bit,
                        active,
                        spec.bias_segments,
                        bias_length,
                    );
                }
            }
        }
    }

    // buses: p above and n below every row on TopMetal1, joined by a strap at each side; each bus stops
    // at the last top plate it meets, so the straps keep TM1.b from it without widening the array
    let grid_x1 = cols as i64 * frame.width;
    let plate_top = cmim::draw(&mut Cell::new(""), frame.cap_n).top;
    let n_bus_x0 = plate_top.x0;
    let p_bus_x1 = grid_x1 - frame.width + plate_top.x1;
    let p_strap_x1 = (n_bus_x0 - rules::TM1_B).min(0);
    let n_strap_x0 = (p_bus_x1 + rules::TM1_B).max(grid_x1);
    let p_strap = Rect::new(
        p_strap_x1 - BUS,
        -BUS,
        p_strap_x1,
        (rows as i64 - 1) * pitch_y + frame.height + BUS,
    );
    let n_strap = Rect::new(n_strap_x0, -BUS, n_strap_x0 + BUS, p_strap.y1);
    for r in 0..rows as i64 {
        let y = r * pitch_y;
        top.rect(
            layers::TOPMETAL1,
            Rect::new(
                p_strap.x0,
                y + frame.height,
                p_bus_x1,
                y + frame.height + BUS,
            ),
        );
        top.rect(
            layers::TOPMETAL1,
            Rect::new(n_bus_x0, y - BUS, n_strap.x1, y),
        );
    }
    top.rect(layers::TOPMETAL1, p_strap);
    top.rect(layers::TOPMETAL1, n_strap);
    top.label(layers::TOPMETAL1.label(), "p", p_strap.center());
    top.label(layers::TOPMETAL1.label(), "n", n_strap.center());

    // Metal4 lines through every row, joined by a Metal3 strap each beyond the n strap
    let mut line_nets: Vec<(&str, i64)> = line_of.iter().map(|(n, y)| (*n, *y)).collect();
    line_nets.sort_by_key(|(n, _)| ports.iter().position(|p| p == n));
    for (k, (net, y)) in line_nets.iter().enumerate() {
        let x0 = n_strap.x1 + STRAP_SPACE + k as i64 * (STRAP + STRAP_SPACE);
        let strap = Rect::new(
            x0,
            y - LINE / 2,
            x0 + STRAP,
            y + (rows as i64 - 1) * pitch_y + LINE / 2,
        );
        top.rect(layers::METAL3, strap);
        for r in 0..rows as i64 {
            let line = Rect::new(
                0,
                y + r * pitch_y - LINE / 2,
                strap.x1,
                y + r * pitch_y + LINE / 2,
            );
            top.rect(layers::METAL4, line);
            via_array(&mut top, 2, Rect::new(strap.x0, line.y0, strap.x1, line.y1));
        }
        top.label(layers::METAL3.label(), *net, strap.center());
    }

    library
        .add(switch.cell)
        .map_err(|e| ParamError::new("name", e.0))?;
    library.add(top).map_err(|e| ParamError::new("name", e.0))?;
    Ok(Generated {
        top: spec.name.to_string(),
        library,
        subckt,
        extracted: None,
    })
}

/// Netlist lines of one working unit, in the order of its bias resistors, its plates (p first) and its
/// switch. The channel nodes are n1 (drain, under the p plate) and n2 (source, under the n plate).
fn unit_lines(
    subckt: &mut Subckt,
    switch: &Subckt,
    caps: &[Cap; 2],
    bit: &str,
    active: usize,
    segments: usize,
    bias_length: i64,
) {
    let (n1, n2) = (format!("n1_{}", active), format!("n2_{}", active));
    for (side, end) in [(1, &n1), (2, &n2)] {
        let node = |j: usize| match j {
            0 => end.to_string(),
            j if j == segments => "vss".to_string(),
            j => format!("r{}_{}_{}", active, side, j),
        };
        for j in 0..segments {
            subckt.add(
                Device::new(
                    &format!("XRB{}_{}_{}", active, side, j + 1),
                    &[&node(j), &node(j + 1), "vss"],
                    "rppd",
                )
                .param("w", microns(BIAS_W))
                .param("l", microns(bias_length)),
            );
        }
    }
    subckt.add(caps[1].device(&format!("XC{}_{}", bit, 2 * active - 1), "p", &n1));
    subckt.add(caps[0].device(&format!("XC{}_{}", bit, 2 * active), "n", &n2));
    for d in &switch.devices {
        let nodes: Vec<&str> = d
            .nodes
            .iter()
            .map(|n| match n.as_str() {
                "d" => n1.as_str(),
                "s" => n2.as_str(),
                "g" => bit,
                other => other,
            })
            .collect();
        let mut line = Device::new(&format!("XS{}_{}", active, &d.name[1..]), &nodes, &d.model);
        line.params = d.params.clone();
        subckt.add(line);
    }
}

/// A dummy unit: each plate's TopMetal1 drops through TopVia1 to its own Metal5, and a Metal3 riser takes
/// both Metal5 landings to the vss line.
fn draw_dummy(cell: &mut Cell, caps: &[Cap; 2], landings: [i64; 2], vss_y: i64) {
    let x = (caps[0].mim.x0 + caps[0].mim.x1) / 2;
    for (cap, y) in caps.iter().zip(landings) {
        let via = Rect::centered(x, y, rules::TV1_A, rules::TV1_A);
        cell.rect(layers::TOPVIA1, via);
        let drop = Rect::centered(x, y, rules::TM1_A, rules::TM1_A);
        let plate = cap.top;
        cell.rect(
            layers::TOPMETAL1,
            Rect::new(
                drop.x0,
                drop.y0.min(plate.y0),
                drop.x1,
                drop.y1.max(plate.y1),
            ),
        );
        via_array(cell, 3, Rect::centered(x, y, 1000, 800));
    }
    via_stack(cell, 2, 3, Rect::centered(x, landings[0], 800, 800));
    via_stack(cell, 2, 3, Rect::centered(x, landings[1], 800, 800));
    cell.rect(
        layers::METAL3,
        Rect::new(x - 400, landings[0] - 400, x + 400, landings[1] + 400),
    );
    via_array(
        cell,
        2,
        Rect::new(x - 400, vss_y - LINE / 2, x + 400, vss_y + LINE / 2),
    );
}

/// Where an active unit wires to: its switch, its nets and the rows' lines.
struct Active<'a> {
    switch: &'a str,
    /// the switch's ring and straps in the switch cell's own coordinates
    ring: Rect,
    straps: &'a [(String, Rect)],
    vss_y: i64,
    bit_y: i64,
    bias_length: i64,
    bias_segments: usize,
}

/// An active unit: the switch between the plates' Metal5, the bias resistors from the landings to the
/// switch's ring, the gate strap down to the bit's line, and each plate's TopMetal1 out to its bus.
fn draw_active(
    cell: &mut Cell,
    unit: &Active,
    caps: &[Cap; 2],
    landings: [i64; 2],
    frame: &Frame,
    (dx, dy): (i64, i64),
) {
    let (tx, ty) = (
        dx + frame.switch_x - unit.ring.x0,
        dy + frame.switch_y - unit.ring.y0,
    );
    cell.place(unit.switch, Transform::translate(tx, ty));
    let ring = unit.ring.translate(tx, ty);
    let strap = |net: &str| {
        unit.straps
            .iter()
            .find(|(n, _)| n == net)
            .map(|(_, r)| r.translate(tx, ty))
            .unwrap()
    };
    let (drain, gate, source) = (strap("d"), strap("g"), strap("s"));

    // plates out to the buses
    let (plate_n, plate_p) = (caps[0].top, caps[1].top);
    cell.rect(
        layers::TOPMETAL1,
        Rect::new(plate_n.x0, dy, plate_n.x1, plate_n.y0),
    );
    cell.rect(
        layers::TOPMETAL1,
        Rect::new(plate_p.x0, plate_p.y1, plate_p.x1, dy + frame.height),
    );

    // bias resistors along x under each landing, the n-side one meandering up towards the ring and the
    // p-side one down; the near head rises to the landing's Metal4 stub, the far head drops onto the ring
    let count = unit.bias_segments;
    let x0 = dx + frame.bias_x;
    let mut near_heads = [Rect::new(0, 0, 0, 0); 2];
    for (side, (landing, toward)) in [(landings[0], 1), (landings[1], -1)]
        .into_iter()
        .enumerate()
    {
        let segments: Vec<_> = (0..count)
            .map(|j| {
                let y = landing + toward * j as i64 * BIAS_PITCH;
                rppd::draw_across(cell, x0, y - BIAS_W / 2, BIAS_W, unit.bias_length)
            })
            .collect();
        for pair in 0..count - 1 {
            let (this, next) = (&segments[pair], &segments[pair + 1]);
            let (a, b) = if pair % 2 == 0 {
                (this.high, next.high)
            } else {
                (this.low, next.low)
            };
            let x = a.center().x;
            cell.rect(
                layers::METAL1,
                Rect::new(x - 150, a.y0.min(b.y0), x + 150, a.y1.max(b.y1)),
            );
        }
        let near = segments[0].low;
        let far = segments[count - 1].high;
        let arm = if toward > 0 {
            ring.y0 + DEFAULT_WIDTH
        } else {
            ring.y1 - DEFAULT_WIDTH
        };
        cell.rect(
            layers::METAL1,
            Rect::new(far.x0, far.y0.min(arm), far.x1, far.y1.max(arm)),
        );
        // a head alone is too small for the Metal2 and Metal3 of its via stack (M2.d, M3.d)
        let c = near.center();
        via_stack(cell, 0, 3, Rect::centered(c.x, c.y, 400, 500));
        near_heads[side] = near;
    }

    // plate Metal5 down to Metal4 stubs, which reach the drain and source straps and the near heads
    let centre = (caps[0].mim.x0 + caps[0].mim.x1) / 2;
    for ((cap_y, terminal), near) in [(landings[0], source), (landings[1], drain)]
        .into_iter()
        .zip(near_heads)
    {
        via_array(cell, 3, Rect::centered(centre, cap_y, 2000, 800));
        let stub = Rect::new(
            (near.center().x - 200).min(centre - 1000),
            cap_y - 400,
            terminal.x1.max(centre + 1000),
            cap_y + 400,
        );
        cell.rect(layers::METAL4, stub);
        cell.rect(
            layers::METAL3,
            Rect::new(
                terminal.x0,
                terminal.y0.min(stub.y0),
                terminal.x1,
                terminal.y1.max(stub.y1),
            ),
        );
        via_array(
            cell,
            2,
            Rect::new(terminal.x0, stub.y0, terminal.x1, stub.y1),
        );
    }

    // gate strap to its bit's line, ring to the vss line on the right arm, which no supply track reaches
    let (low, high) = (unit.bit_y - LINE / 2, unit.bit_y + LINE / 2);
    cell.rect(
        layers::METAL3,
        Rect::new(gate.x0, gate.y0.min(low), gate.x1, gate.y1.max(high)),
    );
    via_array(cell, 2, Rect::new(gate.x0, low, gate.x1, high));
    via_stack(
        cell,
        0,
        3,
        Rect::new(
            ring.x1 - DEFAULT_WIDTH,
            unit.vss_y - LINE / 2,
            ring.x1,
            unit.vss_y + LINE / 2,
        ),
    );
}

/// Metal5 space between the two plates of a stacked unit and between units side by side
const PLATE_GAP: i64 = 600;
/// clear space between the switch rings of neighbouring stacked units
const RING_SPACE: i64 = 600;
/// the via stack on a bias resistor's node head, as wide as the head
const HEAD_PAD: (i64, i64) = (400, 500);
/// shortest run of a drain or source strap under its plate that holds the stack up to Metal5
const VIA_RUN: i64 = 500;

/// Positions inside one stacked unit, from its lower left corner.
struct Stack {
    width: i64,
    height: i64,
    /// MIM of the n plate (east) and the p plate (west)
    mims: [Rect; 2],
    /// where the switch cell goes, and its ring there
    shift: (i64, i64),
    ring: Rect,
    /// left body edge of each bias segment on the p side, the node end first; the n side is their mirror image
    bias_x: Vec<i64>,
    bias_y: i64,
    bias_length: i64,
    /// vertical lines over the switch, one per net
    lines: Vec<(String, i64)>,
}

impl Stack {
    fn new(spec: &Spec, switch: &mos_array::Drawn) -> Result<Stack, ParamError> {
        let a = spec.plate;
        let side = a + 2 * rules::MIM_C;
        let width = 2 * side + PLATE_GAP;
        let (cx, ring) = (width / 2, switch.ring);
        let height = (side + PLATE_GAP).max(ring.height() + RING_SPACE);
        let height = (height + 19) / 20 * 20;
        let cy = height / 2;
        let mim_y = snap_down(cy - a / 2);
        let mims = [
            Rect::new(
                width - rules::MIM_C - a,
                mim_y,
                width - rules::MIM_C,
                mim_y + a,
            ),
            Rect::new(rules::MIM_C, mim_y, rules::MIM_C + a, mim_y + a),
        ];
        let shift = (
            snap_down(cx - (ring.x0 + ring.x1) / 2),
            snap_down(cy - (ring.y0 + ring.y1) / 2),
        );
        let ring = ring.translate(shift.0, shift.1);

        // segments step west from the ring, the node end outermost
        let count = spec.bias_segments as i64;
        let inner = ring.x0 - BIAS_CLEAR - BIAS_W / 2;
        let bias_x: Vec<i64> = (0..count)
            .map(|j| inner - (count - 1 - j) * BIAS_PITCH)
            .collect();
        if bias_x[0] - rules::SAL_C < 0 {
            return Err(ParamError::new(
                "switch_units",
                format!(
                    "a switch ring {} nm wide and {} bias segments on each side do not fit under two {} nm plates",
                    ring.width(),
                    count,
                    a
                ),
            ));
        }

        // a node head's via stack stays under its plate, and a vss head level with the ring's arm
        let plate_top = mims[1].y1 + rules::MIM_C;
        let body = |length: i64| {
            let y0 = snap_down(cy - length / 2);
            (y0, y0 + length)
        };
        let fits = |length: i64| {
            let (y0, y1) = body(length);
            y1 + BIAS_HEAD + HEAD_PAD.1 / 2 <= plate_top && y0 - rppd::HEAD >= ring.y0
        };
        let mut longest = 2 * (plate_top - cy).min(cy - ring.y0) / 5 * 5;
        while longest > 0 && !fits(longest) {
            longest -= 5;
        }
        let bias_length = spec.bias_length.unwrap_or(longest);
        rppd::check_size(BIAS_W, bias_length)
            .map_err(|e| ParamError::new("bias_length_um", e.reason))?;
        if !fits(bias_length) {
            return Err(ParamError::new(
                "bias_length_um",
                format!(
                    "{} nm does not fit beside the switch under a {} nm plate, at most {} nm",
                    bias_length, a, longest
                ),
            ));
        }

        // drain and source straps each run far enough under their plate's Metal5
        let bottom = |m: Rect| m.grow(rules::MIM_C);
        for (net, list, plate) in [
            ("d", &switch.left_straps, bottom(mims[1])),
            ("s", &switch.straps, bottom(mims[0])),
        ] {
            let (_, strap) = list.iter().find(|(n, _)| n == net).unwrap();
            let strap = strap.translate(shift.0, shift.1);
            let run = strap.y1.min(plate.y1) - strap.y0.max(plate.y0);
            if run < VIA_RUN || strap.x0 < plate.x0 || strap.x1 > plate.x1 {
                return Err(ParamError::new(
                    "switch_rows",
                    format!(
                        "the switch's {} strap runs only {} nm under its plate",
                        net,
                        run.max(0)
                    ),
                ));
            }
        }

        // vss in the middle, the bits around it, all over the switch's channel
        let nets = spec.bits.len() + 1;
        let vss = (nets - 1) / 2;
        let mut bits = spec.bits.iter();
        let lines: Vec<(String, i64)> = (0..nets)
            .map(|k| {
                let x = cx + (2 * k as i64 - (nets as i64 - 1)) * LINE_PITCH / 2;
                let net = if k == vss {
                    "vss"
                } else {
                    bits.next().unwrap()
                };
                (net.to_string(), x)
            })
            .collect();
        let (low, high) = (lines[0].1 - LINE / 2, lines[nets - 1].1 + LINE / 2);
        for (net, track) in &switch.tracks {
            if net == "g" && (track.x0 + shift.0 > low || track.x1 + shift.0 < high) {
                return Err(ParamError::new(
                    "bits",
                    format!(
                        "{} lines do not fit over a switch {} nm wide",
                        nets,
                        track.width()
                    ),
                ));
            }
        }

        Ok(Stack {
            width,
            height,
            mims,
            shift,
            ring,
            bias_x,
            bias_y: body(bias_length).0,
            bias_length,
            lines,
        })
    }

    fn line(&self, net: &str) -> i64 {
        self.lines.iter().find(|(n, _)| n == net).unwrap().1
    }
}

/// The stacked form: each unit is its two plates side by side, p west and n east, with the switch and its
/// bias resistors under them and every wire below Metal5, as in the varactor. The units of a column abut,
/// and their plates reach TopMetal1 straps on the array's west (p) and east (n) edges directly. Units side
/// by side reach the straps through a p bus above and an n bus below each row. Each column carries a
/// Metal3 line for every bit and for vss over the switches' channels, and Metal4 bars north of the array
/// join the columns.
fn stacked(spec: &Spec, core: &[Vec<usize>]) -> Result<Generated, ParamError> {
    if spec.dummies != Dummies::None {
        return Err(ParamError::new(
            "dummies",
            "the stacked form draws the working units alone, so dummies must be none",
        ));
    }
    let mut library = Library::default();
    let per_row = spec.switch_units / spec.switch_rows;
    // drain strap west under the p plate and source strap east under the n plate, the gate on both
    let switch = mos_array::draw_sided(
        &mut library,
        &Array {
            name: &format!("{}_switch", spec.name),
            polarity: Polarity::Nmos,
            finger: spec.switch,
            source: "s",
            rows: vec![vec![Unit::new("M", "d", "g"); per_row]; spec.switch_rows],
            ports: vec!["s", "g"],
        },
        &["d", "g"],
        Style {
            end_dummies: false,
            ..SWITCH
        },
    )?;
    let frame = Stack::new(spec, &switch)?;

    let mut top = Cell::new(spec.name);
    let mut ports: Vec<&str> = vec!["p", "n"];
    ports.extend(spec.bits.iter());
    ports.push("vss");
    let mut subckt = Subckt::new(spec.name, &ports);
    let (rows, cols) = (core.len(), core[0].len());

    // rows side by side need a p bus above and an n bus below the plates' TopMetal1
    let plate_top = cmim::draw(&mut Cell::new(""), frame.mims[1]).top;
    let pitch_x = frame.width + PLATE_GAP;
    let pitch_y = if cols == 1 {
        frame.height
    } else {
        let buses = plate_top.height() + 3 * rules::TM1_B + 2 * BUS;
        (frame.height.max(buses) + 19) / 20 * 20
    };
    let p_bus = plate_top.y1 + rules::TM1_B;
    let n_bus = plate_top.y0 - rules::TM1_B - BUS;
    let east = (cols as i64 - 1) * pitch_x + frame.width;
    let (y0, y1) = if cols == 1 {
        (0, rows as i64 * pitch_y)
    } else {
        (n_bus, (rows as i64 - 1) * pitch_y + p_bus + BUS)
    };
    let p_strap = Rect::new(-BUS, y0, 0, y1);
    let n_strap = Rect::new(east, y0, east + BUS, y1);

    let mut active = 0;
    for (r, grid_row) in core.iter().enumerate() {
        let dy = r as i64 * pitch_y;
        for (c, &index) in grid_row.iter().enumerate() {
            let dx = c as i64 * pitch_x;
            let bit = spec.bits[index];
            active += 1;
            let caps = frame
                .mims
                .map(|m| cmim::draw(&mut top, m.translate(dx, dy)));
            for cap in &caps {
                top.label(layers::TEXT, bit, cap.mim.center());
            }
            draw_stacked(&mut top, &switch, &frame, &caps, bit, (dx, dy));

            // plates to the straps, or to the buses of their row
            let (plate_n, plate_p) = (caps[0].top, caps[1].top);
            if cols == 1 {
                top.rect(
                    layers::TOPMETAL1,
                    Rect::new(p_strap.x1, plate_p.y0, plate_p.x1, plate_p.y1),
                );
                top.rect(
                    layers::TOPMETAL1,
                    Rect::new(plate_n.x0, plate_n.y0, n_strap.x0, plate_n.y1),
                );
            } else {
                // the outer plates fill up to their strap, which would otherwise leave a notch (TM1.b)
                let west = if c == 0 { p_strap.x1 } else { plate_p.x0 };
                let east = if c == cols - 1 {
                    n_strap.x0
                } else {
                    plate_n.x1
                };
                top.rect(
                    layers::TOPMETAL1,
                    Rect::new(west, plate_p.y0, plate_p.x1, dy + p_bus + BUS),
                );
                top.rect(
                    layers::TOPMETAL1,
                    Rect::new(plate_n.x0, dy + n_bus, east, plate_n.y1),
                );
            }
            unit_lines(
                &mut subckt,
                &switch.subckt,
                &caps,
                bit,
                active,
                spec.bias_segments,
                frame.bias_length,
            );
        }
        if cols > 1 {
            let last_p = (cols as i64 - 1) * pitch_x + plate_top.x1;
            let first_n = frame.mims[0].x0 + plate_top.x0 - frame.mims[1].x0;
            top.rect(
                layers::TOPMETAL1,
                Rect::new(p_strap.x0, dy + p_bus, last_p, dy + p_bus + BUS),
            );
            top.rect(
                layers::TOPMETAL1,
                Rect::new(first_n, dy + n_bus, n_strap.x1, dy + n_bus + BUS),
            );
        }
    }
    top.rect(layers::TOPMETAL1, p_strap);
    top.rect(layers::TOPMETAL1, n_strap);
    top.label(layers::TOPMETAL1.label(), "p", p_strap.center());
    top.label(layers::TOPMETAL1.label(), "n", n_strap.center());

    // a line per net down every column, and for several columns a Metal4 bar per net north of the array
    for (k, (net, x)) in frame.lines.iter().enumerate() {
        let bar_y = y1 + LINE_PITCH / 2 + k as i64 * LINE_PITCH;
        let end = if cols == 1 { y1 } else { bar_y + LINE };
        for c in 0..cols as i64 {
            let x = x + c * pitch_x;
            let line = Rect::new(x - LINE / 2, y0, x + LINE / 2, end);
            top.rect(layers::METAL3, line);
            if c == 0 {
                top.label(layers::METAL3.label(), net.as_str(), line.center());
            }
            if cols > 1 {
                via_array(&mut top, 2, Rect::new(line.x0, bar_y, line.x1, end));
            }
        }
        if cols > 1 {
            top.rect(
                layers::METAL4,
                Rect::new(
                    x - LINE / 2,
                    bar_y,
                    x + LINE / 2 + (cols as i64 - 1) * pitch_x,
                    bar_y + LINE,
                ),
            );
        }
    }

    library
        .add(switch.cell)
        .map_err(|e| ParamError::new("name", e.0))?;
    library.add(top).map_err(|e| ParamError::new("name", e.0))?;
    Ok(Generated {
        top: spec.name.to_string(),
        library,
        subckt,
        extracted: None,
    })
}

/// A stacked unit below its plates' TopMetal1: the switch, the bias resistors beside its ring (node head up
/// to the plate's Metal5, vss head across to the ring), the drain and source straps up to the plates, the
/// gate tracks up to the bit's line and the ring's arms up to the vss line.
fn draw_stacked(
    cell: &mut Cell,
    switch: &mos_array::Drawn,
    frame: &Stack,
    caps: &[Cap; 2],
    bit: &str,
    (dx, dy): (i64, i64),
) {
    let (tx, ty) = (dx + frame.shift.0, dy + frame.shift.1);
    cell.place(&switch.cell.name, Transform::translate(tx, ty));
    let ring = frame.ring.translate(dx, dy);
    let mirror = |x: i64| 2 * dx + frame.width - x;

    // bias resistors, the n side the mirror image of the p side
    let count = frame.bias_x.len();
    for east in [false, true] {
        let segments: Vec<rppd::Resistor> = frame
            .bias_x
            .iter()
            .map(|&x| {
                let x = if east {
                    mirror(x + dx) - BIAS_W
                } else {
                    x + dx
                };
                rppd::draw(cell, x, frame.bias_y + dy, BIAS_W, frame.bias_length)
            })
            .collect();
        for pair in 0..count - 1 {
            let (this, next) = (&segments[pair], &segments[pair + 1]);
            let (a, b) = if pair % 2 == 0 {
                (this.low, next.low)
            } else {
                (this.high, next.high)
            };
            cell.rect(layers::METAL1, a.union(&b));
        }
        let node = segments[0].high.center();
        via_stack(
            cell,
            0,
            4,
            Rect::centered(node.x, node.y, HEAD_PAD.0, HEAD_PAD.1),
        );
        let foot = segments[count - 1].low;
        let arm = if east {
            Rect::new(ring.x1 - DEFAULT_WIDTH, foot.y0, foot.x1, foot.y1)
        } else {
            Rect::new(foot.x0, foot.y0, ring.x0 + DEFAULT_WIDTH, foot.y1)
        };
        cell.rect(layers::METAL1, arm);
    }

    // drain and source straps up through Via3 and Via4 to the Metal5 under each plate
    let strap = |list: &[(String, Rect)], net: &str| {
        let (_, r) = list.iter().find(|(n, _)| n == net).unwrap();
        r.translate(tx, ty)
    };
    for (terminal, cap) in [
        (strap(&switch.left_straps, "d"), &caps[1]),
        (strap(&switch.straps, "s"), &caps[0]),
    ] {
        let run = Rect::new(
            terminal.x0,
            terminal.y0.max(cap.bottom.y0),
            terminal.x1,
            terminal.y1.min(cap.bottom.y1),
        );
        via_stack(cell, 2, 4, run);
    }

    // gate tracks up to the bit's line, the ring's arms up to the vss line
    let line = |net: &str| {
        let x = frame.line(net) + dx;
        (x - LINE / 2, x + LINE / 2)
    };
    let (x0, x1) = line(bit);
    for (_, track) in switch.tracks.iter().filter(|(n, _)| n == "g") {
        let track = track.translate(tx, ty);
        via_array(cell, 1, Rect::new(x0, track.y0, x1, track.y1));
    }
    let (x0, x1) = line("vss");
    via_stack(
        cell,
        0,
        2,
        Rect::new(x0, ring.y0, x1, ring.y0 + DEFAULT_WIDTH),
    );
    via_stack(
        cell,
        0,
        2,
        Rect::new(x0, ring.y1 - DEFAULT_WIDTH, x1, ring.y1),
    );
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn arrangement_centres_every_bit() {
        let grid = arrangement(1, 3, &[1, 2]).unwrap();
        assert_eq!(grid, [vec![1, 0, 1]]);
        let grid = arrangement(2, 2, &[4]).unwrap();
        assert!(grid.iter().flatten().all(|&i| i == 0));
        assert!(arrangement(1, 4, &[1, 3]).is_err());
        assert!(arrangement(2, 2, &[1, 2]).is_err());
    }

    fn spec(bias_segments: usize, bias_length: Option<i64>) -> Spec<'static> {
        Spec {
            name: "bank",
            bits: vec!["b0", "b1"],
            lsb_units: 1,
            rows: 1,
            dummies: Dummies::Ring,
            form: Form::Beside,
            plate: 5000,
            switch: Finger::new(3500, 130).unwrap(),
            switch_units: 1,
            switch_rows: 1,
            bias_segments,
            bias_length,
        }
    }

    fn bank(bias_segments: usize, bias_length: Option<i64>) -> Result<Generated, ParamError> {
        generate(&spec(bias_segments, bias_length))
    }

    fn named(g: &Generated, prefix: &str) -> usize {
        g.subckt
            .devices
            .iter()
            .filter(|d| d.name.starts_with(prefix))
            .count()
    }

    #[test]
    fn bank_netlist_counts_units_dummies_and_bias() {
        let g = bank(3, None).unwrap();
        assert_eq!(g.subckt.ports, ["p", "n", "b0", "b1", "vss"]);
        // 3 units in a 1 x 3 core, 12 dummy units around it, two plates each
        assert_eq!(named(&g, "XCb0_"), 2);
        assert_eq!(named(&g, "XCb1_"), 4);
        assert_eq!(named(&g, "XCdummy_"), 24);
        assert_eq!(g.subckt.count("rppd"), 3 * 2 * 3);
        let gates: Vec<&str> = g
            .subckt
            .devices
            .iter()
            .filter(|d| d.name.starts_with("XS") && d.name.contains("MM"))
            .map(|d| d.nodes[1].as_str())
            .collect();
        assert_eq!(gates, ["b1", "b1", "b0", "b0", "b1", "b1"]);
        let plate = g
            .subckt
            .devices
            .iter()
            .find(|d| d.name == "XCb0_3")
            .unwrap();
        assert_eq!(plate.nodes, ["p", "n1_2"]);
    }

    fn flat_labels(g: &Generated, layer: crate::tech::Layer) -> Vec<String> {
        let flat = g.library.flatten(&g.top).unwrap();
        flat.labels_on(layer).map(|l| l.text.clone()).collect()
    }

    #[test]
    fn without_dummies_only_the_working_units_are_drawn() {
        let mut bare = spec(1, Some(1920));
        bare.dummies = Dummies::None;
        bare.switch_units = 4;
        let g = generate(&bare).unwrap();
        assert_eq!(g.subckt.ports, ["p", "n", "b0", "b1", "vss"]);
        assert!(g.subckt.devices.iter().all(|d| !d.name.contains("dummy")));
        assert!(g
            .subckt
            .devices
            .iter()
            .all(|d| d.nodes.iter().any(|n| n != "vss")));
        assert_eq!(g.subckt.count("cap_cmim"), 3 * 2);
        assert_eq!((named(&g, "XCb0_"), named(&g, "XCb1_")), (2, 4));
        assert_eq!(g.subckt.count("rppd"), 3 * 2);
        assert_eq!(g.subckt.count("sg13_lv_nmos"), 3 * 4 * 2);
        assert!(!flat_labels(&g, layers::TEXT).contains(&"dummy".to_string()));
        let flat = g.library.flatten(&g.top).unwrap();
        assert_eq!(flat.on(layers::MIM).len(), 6);

        // the same array with its ring: 15 units, and two dummy fingers at each end of every switch
        let ringed = generate(&Spec {
            dummies: Dummies::Ring,
            ..bare.clone()
        })
        .unwrap();
        assert_eq!(named(&ringed, "XCdummy_"), 24);
        assert_eq!(ringed.subckt.count("sg13_lv_nmos"), 3 * (4 + 2) * 2);
        let size = |g: &Generated| {
            let flat = g.library.flatten(&g.top).unwrap();
            let boxes: Vec<Rect> = flat
                .shapes
                .values()
                .flatten()
                .filter_map(|p| p.bbox())
                .collect();
            boxes.iter().fold(boxes[0], |a, b| a.union(b))
        };
        let (small, large) = (size(&g), size(&ringed));
        assert!(small.width() < large.width() && small.height() < large.height());
    }

    #[test]
    fn end_dummies_take_one_unit_at_each_end_of_every_row() {
        let mut ends = spec(1, None);
        ends.dummies = Dummies::Ends;
        ends.bits = vec!["band"];
        ends.lsb_units = 2;
        ends.rows = 2;
        let g = generate(&ends).unwrap();
        assert_eq!(named(&g, "XCband_"), 4);
        assert_eq!(named(&g, "XCdummy_"), 2 * 2 * 2);
        let flat = g.library.flatten(&g.top).unwrap();
        let plates: Vec<Rect> = flat
            .on(layers::MIM)
            .iter()
            .filter_map(|p| p.bbox())
            .collect();
        assert_eq!(plates.len(), 12);
        let (left, right) = (
            plates.iter().map(|p| p.x0).min().unwrap(),
            plates.iter().map(|p| p.x1).max().unwrap(),
        );
        for label in flat.labels_on(layers::TEXT) {
            if let Some(plate) = plates.iter().find(|p| p.contains(label.at)) {
                let at_end = plate.x0 == left || plate.x1 == right;
                assert_eq!(
                    label.text == "dummy",
                    at_end,
                    "{} at {:?}",
                    label.text,
                    plate
                );
            }
        }
    }

    #[test]
    fn switch_rows_share_the_units() {
        let mut folded = spec(1, Some(1920));
        folded.dummies = Dummies::None;
        folded.switch_units = 4;
        folded.switch_rows = 2;
        let g = generate(&folded).unwrap();
        assert_eq!(g.subckt.count("sg13_lv_nmos"), 3 * 4 * 2);
        folded.switch_rows = 3;
        assert_eq!(generate(&folded).unwrap_err().param, "switch_rows");
        folded.switch_rows = 0;
        assert_eq!(generate(&folded).unwrap_err().param, "switch_rows");
    }

    #[test]
    fn dummy_names_are_read() {
        for name in Dummies::NAMES {
            assert!(Dummies::from_name(name).is_some(), "{}", name);
        }
        assert_eq!(Dummies::from_name("ring"), Some(Dummies::Ring));
        assert_eq!(Dummies::from_name("none"), Some(Dummies::None));
        assert_eq!(Dummies::from_name("Ring"), None);
        assert_eq!(Dummies::from_name(""), None);
    }

    #[test]
    fn even_meander_is_refused() {
        assert_eq!(bank(4, None).unwrap_err().param, "bias_segments");
    }

    fn bodies(g: &Generated) -> Vec<Rect> {
        let flat = g.library.flatten(&g.top).unwrap();
        let mut bodies: Vec<Rect> = flat
            .on(layers::POLYRES)
            .iter()
            .filter_map(|p| p.bbox())
            .collect();
        bodies.sort_by_key(|r| (r.y0, r.x0));
        bodies
    }

    #[test]
    fn bias_length_sets_every_segment_and_keeps_its_landing_end() {
        let full = bodies(&bank(1, None).unwrap());
        let span = full[0].width();
        assert!(full
            .iter()
            .all(|b| b.width() == span && b.height() == BIAS_W));

        let g = bank(1, Some(1920)).unwrap();
        assert_eq!(g.subckt.count("rppd"), 3 * 2);
        assert!(g
            .subckt
            .devices
            .iter()
            .filter(|d| d.model == "rppd")
            .all(|d| d.params.contains(&("l".into(), "1.92u".into()))));
        let short = bodies(&g);
        assert_eq!(short.len(), full.len());
        // every resistor starts at its landing's end, on the same line as the full one
        for (s, f) in short.iter().zip(&full) {
            assert_eq!(s.width(), 1920);
            assert_eq!((s.x0, s.y0), (f.x0, f.y0), "{:?}", s);
        }

        assert!(bank(1, Some(span)).is_ok());
        for length in [span + 5, 1922, 495] {
            let err = bank(1, Some(length)).unwrap_err();
            assert_eq!(err.param, "bias_length_um", "{}: {}", length, err);
        }
    }

    #[test]
    fn meander_segments_stack_towards_the_switch() {
        let g = bank(3, Some(1920)).unwrap();
        let all = bodies(&g);
        let left = all.iter().map(|b| b.x0).min().unwrap();
        let unit: Vec<&Rect> = all.iter().filter(|b| b.x0 == left).take(6).collect();
        assert_eq!(unit.len(), 6);
        assert!(unit.iter().all(|b| b.width() == 1920));
        // three segments rise from the n landing, a switch ring apart from three that fall from the p landing
        let steps: Vec<i64> = unit.windows(2).map(|w| w[1].y0 - w[0].y0).collect();
        assert_eq!(steps[0], BIAS_PITCH);
        assert_eq!(steps[1], BIAS_PITCH);
        assert!(steps[2] > 2 * BIAS_CLEAR);
        assert_eq!(steps[3], BIAS_PITCH);
        assert_eq!(steps[4], BIAS_PITCH);
    }

    /// the schematic's bank unit three times in a column, as vco_bank_stacked draws it
    fn column() -> Spec<'static> {
        Spec {
            name: "bank",
            bits: vec!["b0", "b1"],
            lsb_units: 1,
            rows: 3,
            dummies: Dummies::None,
            form: Form::Stacked,
            plate: 6300,
            switch: Finger::new(4500, 130).unwrap(),
            switch_units: 4,
            switch_rows: 1,
            bias_segments: 1,
            bias_length: Some(6390),
        }
    }

    fn rects(flat: &crate::layout::FlatLayout, layer: crate::tech::Layer) -> Vec<Rect> {
        flat.on(layer).iter().filter_map(|p| p.bbox()).collect()
    }

    /// the Metal5 of each unit's two plates as one box, south first
    fn footprints(flat: &crate::layout::FlatLayout) -> Vec<Rect> {
        let mut mims = rects(flat, layers::MIM);
        mims.sort_by_key(|r| (r.y0, r.x0));
        mims.chunks(2)
            .map(|pair| pair[0].union(&pair[1]).grow(rules::MIM_C))
            .collect()
    }

    #[test]
    fn stacked_column_keeps_the_netlist_of_the_row() {
        let stacked = generate(&column()).unwrap();
        let beside = generate(&Spec {
            rows: 1,
            form: Form::Beside,
            ..column()
        })
        .unwrap();
        assert_eq!(stacked.subckt.ports, beside.subckt.ports);
        assert_eq!(stacked.subckt.devices, beside.subckt.devices);

        // three units, each two plates wide, one above the other
        let flat = stacked.library.flatten(&stacked.top).unwrap();
        let units = footprints(&flat);
        assert_eq!(units.len(), 3);
        assert!(units
            .iter()
            .all(|u| u.x0 == units[0].x0 && u.x1 == units[0].x1));
        assert_eq!(units[0].width(), 2 * (6300 + 2 * rules::MIM_C) + PLATE_GAP);
        assert!(units.windows(2).all(|w| w[1].y0 - w[0].y1 >= PLATE_GAP));
        let labels: Vec<String> = flat_labels(&stacked, layers::TEXT)
            .into_iter()
            .filter(|t| t.starts_with('b'))
            .collect();
        assert_eq!(labels, ["b1", "b1", "b0", "b0", "b1", "b1"]);
    }

    #[test]
    fn plates_cover_the_switch_and_the_resistors() {
        for spec in [
            column(),
            Spec {
                bits: vec!["band"],
                lsb_units: 2,
                rows: 2,
                plate: 11_200,
                switch: Finger::new(4000, 130).unwrap(),
                switch_units: 22,
                switch_rows: 2,
                bias_length: Some(1920),
                ..column()
            },
        ] {
            let g = generate(&spec).unwrap();
            let flat = g.library.flatten(&g.top).unwrap();
            let units = footprints(&flat);
            let activ = rects(&flat, layers::ACTIV);
            let gates: Vec<Rect> = rects(&flat, layers::GATPOLY)
                .iter()
                .flat_map(|p| {
                    activ.iter().filter(|a| a.overlaps(p)).map(|a| {
                        Rect::new(
                            p.x0.max(a.x0),
                            p.y0.max(a.y0),
                            p.x1.min(a.x1),
                            p.y1.min(a.y1),
                        )
                    })
                })
                .collect();
            let bodies = rects(&flat, layers::POLYRES);
            let fingers = 2 * spec.switch_units;
            assert_eq!(gates.len(), units.len() * fingers);
            for unit in &units {
                let mine = |list: &[Rect]| list.iter().filter(|r| unit.encloses(r)).count();
                assert_eq!(mine(&gates), fingers, "{:?}", unit);
                assert_eq!(mine(&bodies), 2, "{:?}", unit);
            }
        }
    }

    #[test]
    fn stacked_halves_are_mirror_images() {
        let g = generate(&column()).unwrap();
        let flat = g.library.flatten(&g.top).unwrap();
        let units = footprints(&flat);
        let axis2 = units[0].x0 + units[0].x1;
        // the wiring is left out: the drain and source tracks cannot share a height, nor the bits' lines a net
        for layer in [
            layers::ACTIV,
            layers::GATPOLY,
            layers::POLYRES,
            layers::SALBLOCK,
            layers::MIM,
            layers::TOPMETAL1,
        ] {
            let key = |r: &Rect| (r.x0, r.y0, r.x1, r.y1);
            let mut shapes = rects(&flat, layer);
            let mut mirrored: Vec<Rect> = shapes
                .iter()
                .map(|r| Rect::new(axis2 - r.x1, r.y0, axis2 - r.x0, r.y1))
                .collect();
            shapes.sort_by_key(key);
            mirrored.sort_by_key(key);
            assert_eq!(shapes, mirrored, "layer {:?}", layer);
        }
        let lengths: Vec<&(String, String)> = g
            .subckt
            .devices
            .iter()
            .filter(|d| d.model == "rppd")
            .map(|d| &d.params[1])
            .collect();
        assert_eq!(lengths.len(), 6);
        assert!(lengths.iter().all(|l| l.1 == "6.39u"));
    }

    fn longest_bias(spec: &Spec) -> i64 {
        let g = generate(&Spec {
            bias_length: None,
            ..spec.clone()
        })
        .unwrap();
        let d = g.subckt.devices.iter().find(|d| d.model == "rppd").unwrap();
        let l = d.params[1].1.trim_end_matches('u');
        (l.parse::<f64>().unwrap() * 1000.0).round() as i64
    }

    #[test]
    fn stacked_sizes_out_of_reach_are_refused() {
        let refused = |spec: Spec| generate(&spec).unwrap_err().param;

        // the bank's 6.39 um segment fits with 55 nm to spare under a 6.3 um plate
        let longest = longest_bias(&column());
        assert_eq!(longest, 6445);
        assert!(generate(&Spec {
            bias_length: Some(longest),
            ..column()
        })
        .is_ok());
        assert_eq!(
            refused(Spec {
                bias_length: Some(longest + 5),
                ..column()
            }),
            "bias_length_um"
        );

        // three segments a side need a 7.44 um plate beside the bank's switch
        let meander = |plate| Spec {
            plate,
            bias_segments: 3,
            bias_length: Some(1920),
            ..column()
        };
        assert!(generate(&meander(7440)).is_ok());
        assert_eq!(refused(meander(7435)), "switch_units");
        assert_eq!(refused(meander(6300)), "switch_units");

        // the lines of four bits and vss are wider than the bank's switch
        let bits = |bits: Vec<&'static str>, lsb_units| Spec {
            bits,
            lsb_units,
            rows: 1,
            ..column()
        };
        assert!(generate(&bits(vec!["b0", "b1", "b2"], 1)).is_ok());
        assert_eq!(refused(bits(vec!["b0", "b1", "b2", "b3"], 1)), "bits");

        for dummies in [Dummies::Ring, Dummies::Ends] {
            assert_eq!(
                refused(Spec {
                    dummies,
                    ..column()
                }),
                "dummies"
            );
        }
    }

    #[test]
    fn stacked_row_reaches_its_straps_through_buses() {
        let row = generate(&Spec {
            rows: 1,
            ..column()
        })
        .unwrap();
        let flat = row.library.flatten(&row.top).unwrap();
        let units = footprints(&flat);
        assert_eq!(units.len(), 3);
        assert!(units.iter().all(|u| u.y0 == units[0].y0));
        assert_eq!(
            row.subckt.devices,
            generate(&column()).unwrap().subckt.devices
        );
        // one Metal4 bar per net joins the three columns' lines north of the units
        let bars = rects(&flat, layers::METAL4)
            .into_iter()
            .filter(|r| r.width() > units[2].x1 - units[0].x0 - units[0].width())
            .count();
        assert_eq!(bars, 3);
        assert_eq!(flat_labels(&row, layers::METAL3.label()).len(), 3);
    }

    #[test]
    fn form_names_are_read() {
        assert_eq!(Form::from_name("beside"), Some(Form::Beside));
        assert_eq!(Form::from_name("stacked"), Some(Form::Stacked));
        assert_eq!(Form::from_name("Stacked"), None);
        assert_eq!(Form::from_name(""), None);
    }
}
