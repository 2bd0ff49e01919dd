use std::collections::BTreeMap;

use super::guard_ring::{substrate_ring, well_ring, DEFAULT_WIDTH};
use super::Generated;
use crate::devices::mos::{self, Finger, Polarity, Row, Unit, TRACK, TRACK_PITCH};
use crate::devices::via::via_array;
use crate::devices::ParamError;
use crate::geometry::{Point, Rect, Transform};
use crate::layout::{Cell, Library};
use crate::netlist::Subckt;
use crate::tech::{layers, rules};

const RING_GAP: i64 = 1000;
/// clear space between the channel's level and the first track
const TRACK_CLEARANCE: i64 = 400;
const STRAP: i64 = 400;
const STRAP_PITCH: i64 = 800;
const STRAP_MIN_LENGTH: i64 = 500;
const ROW_SPACE: i64 = 300;

/// How tightly an array is drawn around its units.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Style {
    /// clear space inside the guard ring
    pub ring_gap: i64,
    /// a dummy island at each end of every row, on the supply
    pub end_dummies: bool,
    /// from the rows' right Activ edge to the first Metal3 strap
    pub strap_gap: i64,
}

impl Default for Style {
    fn default() -> Self {
        Style {
            ring_gap: RING_GAP,
            end_dummies: true,
            strap_gap: STRAP_PITCH,
        }
    }
}

/// Rows of MOS units, bottom row first, with their tracks, Metal3 straps and guard ring.
/// `ports` lists the signal nets in port order; the supply (vss or vdd) is added as the last port.
#[derive(Clone, Debug)]
pub struct Array<'a> {
    pub name: &'a str,
    pub polarity: Polarity,
    pub finger: Finger,
    pub source: &'a str,
    pub rows: Vec<Vec<Unit>>,
    pub ports: Vec<&'a str>,
}

/// nets in the order of first appearance
fn ordered<'a>(nets: impl Iterator<Item = &'a str>) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for n in nets {
        if !out.iter().any(|o| o == n) {
            out.push(n.to_string());
        }
    }
    out
}

/// An array drawn into its own cell, without port labels, for a generator that places it.
#[derive(Debug)]
pub struct Drawn {
    pub cell: Cell,
    /// the Metal3 strap of each port, in port order
    pub straps: Vec<(String, Rect)>,
    /// outer edge of the guard ring
    pub ring: Rect,
    pub subckt: Subckt,
    /// the Metal2 track of each signal net in every row
    pub tracks: Vec<(String, Rect)>,
    /// the straps left of the rows, from the rows outward
    pub left_straps: Vec<(String, Rect)>,
}

pub fn generate(array: &Array) -> Result<Generated, ParamError> {
    let mut library = Library::default();
    let mut drawn = draw(&mut library, array)?;
    for (net, strap) in &drawn.straps {
        drawn
            .cell
            .label(layers::METAL3.label(), net.as_str(), strap.center());
    }
    let supply = array.polarity.supply();
    drawn.cell.label(
        layers::METAL1.label(),
        supply,
        Point::new(drawn.ring.x1 - DEFAULT_WIDTH / 2, drawn.ring.center().y),
    );
    library
        .add(drawn.cell)
        .map_err(|e| ParamError::new("name", e.0))?;
    Ok(Generated {
        top: array.name.to_string(),
        library,
        subckt: drawn.subckt,
        extracted: None,
    })
}

/// A row drawn into its own cell, with the nets of its tracks above (sources and drains) and below (gates),
/// nearest the row first.
#[derive(Debug)]
pub struct Planned {
    pub cell: Cell,
    pub row: Row,
    pub above: Vec<String>,
    pub below: Vec<String>,
}

/// Rows that `draw_rows` stacks, bottom first, each with room for the given number of tracks.
/// Every net in `ports` gets a strap right of the rows and every net in `left` one left of them, both in
/// order from the rows outward. The array's ports are those of both lists.
#[derive(Debug)]
pub struct Rows<'a> {
    pub name: &'a str,
    pub polarity: Polarity,
    pub finger: Finger,
    pub ports: Vec<&'a str>,
    pub left: Vec<&'a str>,
    pub tracks_above: usize,
    pub tracks_below: usize,
    pub rows: Vec<Planned>,
}

/// Draws the array; its row cells go into `library`, the array cell is returned.
pub fn draw(library: &mut Library, array: &Array) -> Result<Drawn, ParamError> {
    draw_styled(library, array, Style::default())
}

/// Draws the array in `style`. Without end dummies a row has a supply track only where a source or gate
/// is on the supply.
pub fn draw_styled(
    library: &mut Library,
    array: &Array,
    style: Style,
) -> Result<Drawn, ParamError> {
    draw_sided(library, array, &[], style)
}

/// Draws the array in `style` with a strap left of the rows for every net in `left`, so a net of
/// `array.ports` may have straps on both sides and a net only in `left` has one on the left alone.
pub fn draw_sided(
    library: &mut Library,
    array: &Array,
    left: &[&str],
    style: Style,
) -> Result<Drawn, ParamError> {
    if array.rows.is_empty() || array.rows.iter().any(|r| r.is_empty()) {
        return Err(ParamError::new(
            "units",
            "every row needs at least one unit",
        ));
    }
    let supply = array.polarity.supply();
    // every row gets the height of the busiest one, so the rows keep one pitch
    let dummy_supply = style.end_dummies.then_some(supply);
    let above_of = |units: &[Unit]| {
        ordered(
            std::iter::once(array.source)
                .chain(units.iter().map(|u| u.drain.as_str()))
                .chain(dummy_supply),
        )
    };
    let below_of =
        |units: &[Unit]| ordered(units.iter().map(|u| u.gate.as_str()).chain(dummy_supply));
    let distinct = |nets: Vec<&str>| ordered(nets.into_iter()).len();
    let dummy_tracks = style.end_dummies as usize;
    let tracks_above = array
        .rows
        .iter()
        .map(|u| distinct(u.iter().map(|u| u.drain.as_str()).collect()) + 1 + dummy_tracks)
        .max()
        .unwrap();
    let tracks_below = array
        .rows
        .iter()
        .map(|u| distinct(u.iter().map(|u| u.gate.as_str()).collect()) + dummy_tracks)
        .max()
        .unwrap();
    let rows = array
        .rows
        .iter()
        .enumerate()
        .map(|(r, units)| {
            let mut cell = Cell::new(format!("{}_row{}", array.name, r + 1));
            let row = mos::row_with(
                &mut cell,
                array.finger,
                array.polarity,
                array.source,
                units,
                style.end_dummies,
            );
            Planned {
                cell,
                row,
                above: above_of(units),
                below: below_of(units),
            }
        })
        .collect();
    draw_rows(
        library,
        Rows {
            name: array.name,
            polarity: array.polarity,
            finger: array.finger,
            ports: array.ports.clone(),
            left: left.to_vec(),
            tracks_above,
            tracks_below,
            rows,
        },
        style,
    )
}

/// Stacks drawn rows with their tracks, one Metal3 strap per port right of the rows, and the guard ring.
/// The rows come with their dummies already drawn, so `style.end_dummies` is not read here.
pub fn draw_rows(library: &mut Library, array: Rows, style: Style) -> Result<Drawn, ParamError> {
    if array.rows.is_empty() {
        return Err(ParamError::new("units", "an array needs at least one row"));
    }
    let finger = array.finger;
    let supply = array.polarity.supply();
    let mut top = Cell::new(array.name);
    let mut straps = Vec::new();
    let mut left_straps = Vec::new();
    let mut subckt = Subckt::new(array.name, &[]);
    for net in array.ports.iter().chain(array.left.iter()) {
        if !subckt.ports.iter().any(|p| p == net) {
            subckt.ports.push(net.to_string());
        }
    }
    subckt.ports.push(supply.to_string());

    // tracks of every row: (net, rect); supply tracks are kept apart
    let mut tracks: Vec<(String, Rect)> = Vec::new();
    let mut supply_tracks: Vec<Rect> = Vec::new();
    let mut counts: BTreeMap<String, usize> = BTreeMap::new();
    let mut right_edge = i64::MIN;
    let mut left_edge = i64::MAX;
    let mut bounds: Option<Rect> = None;
    let mut y = 0;
    let (tracks_above, tracks_below) = (array.tracks_above, array.tracks_below);
    for Planned {
        mut cell,
        row,
        above,
        below,
    } in array.rows
    {
        let above_base = finger.top() + TRACK_CLEARANCE;
        let below_base = finger.pad_bottom() - TRACK_CLEARANCE;
        let bottom = below_base - (tracks_below as i64 - 1) * TRACK_PITCH - TRACK;
        let top_edge = above_base + (tracks_above as i64 - 1) * TRACK_PITCH + TRACK;
        let dy = y - bottom;
        y = dy + top_edge + ROW_SPACE;

        // tracks: signal ones over the units, supply ones over the whole row
        let track_rect = |net: &str, upper: bool| -> Rect {
            let (list, base) = if upper {
                (&above, above_base)
            } else {
                (&below, below_base)
            };
            let i = list.iter().position(|n| n == net).unwrap() as i64;
            let (y0, y1) = if upper {
                (base + i * TRACK_PITCH, base + i * TRACK_PITCH + TRACK)
            } else {
                (base - i * TRACK_PITCH - TRACK, base - i * TRACK_PITCH)
            };
            let (x0, x1) = if net == supply {
                row.full_x
            } else {
                row.array_x
            };
            Rect::new(x0, y0 + dy, x1, y1 + dy)
        };
        for net in &above {
            let rect = track_rect(net, true);
            if net == supply {
                supply_tracks.push(rect);
            } else {
                tracks.push((net.clone(), rect));
            }
        }
        for net in &below {
            let rect = track_rect(net, false);
            if net == supply {
                supply_tracks.push(rect);
            } else {
                tracks.push((net.clone(), rect));
            }
        }

        // each strip and gate stub down or up to its track
        for landing in &row.landings {
            let track = track_rect(&landing.net, landing.above);
            let half = landing.width / 2;
            let reach = if landing.above {
                Rect::new(
                    landing.x - rules::CNT_A / 2,
                    finger.top() + dy,
                    landing.x + rules::CNT_A / 2,
                    track.y1,
                )
            } else {
                Rect::new(
                    landing.x - half,
                    track.y0,
                    landing.x + half,
                    finger.pad_bottom() + dy + rules::CNT_A,
                )
            };
            top.rect(layers::METAL1, reach);
            via_array(
                &mut top,
                0,
                Rect::new(landing.x - half, track.y0, landing.x + half, track.y1),
            );
        }

        // implant and fingers
        let mut extent = Rect::new(row.full_x.0, bottom, row.full_x.1, top_edge);
        if array.polarity == Polarity::Pmos {
            let body = row
                .activ
                .iter()
                .chain(row.poly.iter())
                .fold(row.activ[0], |a, b| a.union(b));
            let implant = body.grow(rules::PSD_I);
            cell.rect(layers::PSD, implant);
            extent = extent.union(&implant);
        }
        for (label, mut device) in row.fingers {
            let n = counts.entry(label.clone()).or_insert(0);
            *n += 1;
            device.name = format!("XM{}_{}", label, n);
            subckt.add(device);
        }
        top.place(&cell.name, Transform::translate(0, dy));
        library
            .add(cell)
            .map_err(|e| ParamError::new("name", e.0))?;
        let placed = extent.translate(0, dy);
        bounds = Some(bounds.map_or(placed, |b| b.union(&placed)));
        right_edge = right_edge.max(row.full_x.1);
        left_edge = left_edge.min(row.full_x.0);
    }

    // one Metal3 strap per signal net right of the rows, and the left ones
    let mut bounds = bounds.unwrap();
    let right = array
        .ports
        .iter()
        .enumerate()
        .map(|(k, net)| (k, net, false));
    let left = array.left.iter().enumerate().map(|(k, net)| (k, net, true));
    for (k, net, on_left) in right.chain(left) {
        let mine: Vec<Rect> = tracks
            .iter()
            .filter(|(n, _)| n == net)
            .map(|(_, r)| *r)
            .collect();
        if mine.is_empty() {
            return Err(ParamError::new(
                "ports",
                format!("port {} has no device terminal", net),
            ));
        }
        let offset = style.strap_gap + k as i64 * STRAP_PITCH;
        let x0 = if on_left {
            left_edge - offset - STRAP
        } else {
            right_edge + offset
        };
        let low = mine.iter().map(|r| r.y0).min().unwrap();
        let high = mine.iter().map(|r| r.y1).max().unwrap();
        // a strap over one track alone would miss M3.d (0.144 um2)
        let short = (STRAP_MIN_LENGTH - (high - low)).max(0) / 2;
        let strap = Rect::new(x0, low - short, x0 + STRAP, high + short);
        top.rect(layers::METAL3, strap);
        for track in &mine {
            let reach = if on_left {
                Rect::new(strap.x0, track.y0, track.x1, track.y1)
            } else {
                Rect::new(track.x0, track.y0, strap.x1, track.y1)
            };
            top.rect(layers::METAL2, reach);
            via_array(
                &mut top,
                1,
                Rect::new(strap.x0, track.y0, strap.x1, track.y1),
            );
        }
        if !on_left {
            straps.push((net.to_string(), strap));
        } else {
            left_straps.push((net.to_string(), strap));
        }
        bounds = bounds.union(&strap);
    }
    if let Some((net, _)) = tracks
        .iter()
        .find(|(n, _)| !array.ports.contains(&n.as_str()) && !array.left.contains(&n.as_str()))
    {
        return Err(ParamError::new(
            "ports",
            format!("net {} is not a port", net),
        ));
    }

    // guard ring, and the supply tracks run out to its left arm
    let outer = match array.polarity {
        Polarity::Nmos => substrate_ring(&mut top, bounds, style.ring_gap, DEFAULT_WIDTH)?,
        Polarity::Pmos => well_ring(&mut top, bounds, style.ring_gap, DEFAULT_WIDTH)?,
    };
    for track in &supply_tracks {
        top.rect(
            layers::METAL2,
            Rect::new(outer.x0, track.y0, track.x1, track.y1),
        );
        via_array(
            &mut top,
            0,
            Rect::new(outer.x0, track.y0, outer.x0 + DEFAULT_WIDTH, track.y1),
        );
    }
    Ok(Drawn {
        cell: top,
        straps,
        ring: outer,
        subckt,
        tracks,
        left_straps,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn planned(name: &str, finger: Finger, nets: [&str; 2]) -> Planned {
        let mut cell = Cell::new(name);
        let slots = [
            Some(Unit::new("A", nets[0], "ga")),
            None,
            Some(Unit::new("B", nets[1], "gb")),
        ];
        let row = mos::finger_row(&mut cell, finger, Polarity::Nmos, &slots, 0, false).unwrap();
        Planned {
            cell,
            row,
            above: nets.iter().map(|n| n.to_string()).collect(),
            below: vec!["ga".into(), "gb".into()],
        }
    }

    fn rows<'a>(ports: Vec<&'a str>, left: Vec<&'a str>) -> Rows<'a> {
        let finger = Finger::new(1000, 500).unwrap();
        Rows {
            name: "a",
            polarity: Polarity::Nmos,
            finger,
            ports,
            left,
            tracks_above: 2,
            tracks_below: 2,
            rows: vec![planned("a_row1", finger, ["s", "t"])],
        }
    }

    #[test]
    fn left_straps_stand_left_of_the_rows_in_order() {
        let mut library = Library::default();
        let drawn = draw_rows(
            &mut library,
            rows(vec!["t", "gb"], vec!["s", "ga"]),
            Style::default(),
        )
        .unwrap();
        let activ_x0 = drawn.tracks.iter().map(|(_, r)| r.x0).min().unwrap();
        let x: Vec<i64> = drawn.left_straps.iter().map(|(_, r)| r.x1).collect();
        assert_eq!(drawn.left_straps[0].0, "s");
        assert!(x[0] < activ_x0 && x[1] < x[0], "{:?}", x);
        assert!(drawn.straps.iter().all(|(_, r)| r.x0 > activ_x0));
        assert_eq!(drawn.subckt.ports, ["t", "gb", "s", "ga", "vss"]);
        assert!(drawn.ring.x0 < drawn.left_straps[1].1.x0);
    }

    #[test]
    fn a_net_without_a_strap_is_refused() {
        let mut library = Library::default();
        let err = draw_rows(
            &mut library,
            rows(vec!["t", "gb"], vec!["s"]),
            Style::default(),
        )
        .unwrap_err();
        assert_eq!(err.param, "ports");
        let mut library = Library::default();
        let err = draw_rows(
            &mut library,
            rows(vec!["t", "gb", "s", "ga"], vec!["x"]),
            Style::default(),
        )
        .unwrap_err();
        assert_eq!(err.param, "ports");
    }
}
