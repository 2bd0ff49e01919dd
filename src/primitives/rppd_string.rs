use super::guard_ring::{substrate_ring, DEFAULT_WIDTH};
use super::Generated;
use crate::devices::rppd::{self, Resistor};
use crate::devices::ParamError;
use crate::geometry::{Point, Rect};
use crate::layout::{Cell, Library};
use crate::netlist::Subckt;
use crate::tech::layers;

pub const PORTS: [&str; 3] = ["a", "b", "vss"];

/// clear space between neighbouring bodies; their SalBlock keeps 0.6 um (Sal.b asks 0.42 um)
pub const BODY_GAP: i64 = 1000;
const RING_GAP: i64 = 1000;
/// width of the Metal1 that joins two heads
const BRIDGE: i64 = 300;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Connection {
    Series,
    Parallel,
}

impl Connection {
    pub fn from_name(name: &str) -> Option<Connection> {
        match name {
            "series" => Some(Connection::Series),
            "parallel" => Some(Connection::Parallel),
            _ => None,
        }
    }
}

/// `segments` rppd bodies side by side, joined in series (a meander) or in parallel between a and b, with a
/// dummy body at each end whose heads are on vss, inside a substrate guard ring.
/// A Metal1 bridge between two heads at one height, from the left edge of `a` to the right edge of `b`.
fn bridge(cell: &mut Cell, a: &Rect, b: &Rect) {
    let y = (a.y0 + a.y1) / 2;
    cell.rect(
        layers::METAL1,
        Rect::new(a.x0, y - BRIDGE / 2, b.x1, y + BRIDGE / 2),
    );
}

/// Joins drawn segments into a meander, in their order: the first bridge joins the upper heads of the first
/// two. Returns the free heads of the first and the last segment, the string's two ends.
pub fn join_in_series(cell: &mut Cell, segments: &[Resistor]) -> (Rect, Rect) {
    for i in 0..segments.len().saturating_sub(1) {
        let (a, b) = (&segments[i], &segments[i + 1]);
        let (from, to) = if i % 2 == 0 {
            (&a.high, &b.high)
        } else {
            (&a.low, &b.low)
        };
        // the bridge runs left to right whichever way the meander goes
        if from.x0 <= to.x0 {
            bridge(cell, from, to);
        } else {
            bridge(cell, to, from);
        }
    }
    let last = &segments[segments.len() - 1];
    let end = if segments.len() % 2 == 1 {
        last.high
    } else {
        last.low
    };
    (segments[0].low, end)
}

pub fn generate(
    name: &str,
    w: i64,
    l: i64,
    segments: usize,
    connection: Connection,
) -> Result<Generated, ParamError> {
    rppd::check_size(w, l)?;
    if segments == 0 {
        return Err(ParamError::new("segments", "must be at least 1"));
    }
    let mut top = Cell::new(name);
    let mut subckt = Subckt::new(name, &PORTS);
    let pitch = w + BODY_GAP;

    // bodies, a dummy at each end
    let count = segments + 2;
    let bodies: Vec<Resistor> = (0..count)
        .map(|i| rppd::draw(&mut top, i as i64 * pitch, 0, w, l))
        .collect();
    let dummies = [bodies[0], bodies[count - 1]];
    let active = &bodies[1..count - 1];
    for (i, r) in bodies.iter().enumerate() {
        let label = if i == 0 || i == count - 1 {
            "dummy"
        } else {
            "R"
        };
        top.label(layers::TEXT, label, r.body.center());
    }

    // heads joined by Metal1 bridges
    let (a_head, b_head) = match connection {
        Connection::Series => {
            let ends = join_in_series(&mut top, active);
            for i in 0..segments {
                let a = if i == 0 {
                    "a".to_string()
                } else {
                    format!("m{}", i)
                };
                let b = if i == segments - 1 {
                    "b".to_string()
                } else {
                    format!("m{}", i + 1)
                };
                let (from, to) = if i % 2 == 0 { (a, b) } else { (b, a) };
                subckt.add(active[i].device(&format!("XRR_{}", i + 1), &from, &to, "vss"));
            }
            ends
        }
        Connection::Parallel => {
            bridge(&mut top, &active[0].low, &active[segments - 1].low);
            bridge(&mut top, &active[0].high, &active[segments - 1].high);
            for (i, r) in active.iter().enumerate() {
                subckt.add(r.device(&format!("XRR_{}", i + 1), "a", "b", "vss"));
            }
            (active[0].low, active[0].high)
        }
    };
    for (i, r) in dummies.iter().enumerate() {
        subckt.add(r.device(&format!("XRdummy_{}", i + 1), "vss", "vss", "vss"));
    }
    top.label(layers::METAL1.label(), "a", a_head.center());
    top.label(layers::METAL1.label(), "b", b_head.center());

    // guard ring, with the dummies' heads run out to its arms
    let extent = bodies
        .iter()
        .map(|r| r.extent())
        .fold(bodies[0].extent(), |a, b| a.union(&b));
    let outer = substrate_ring(&mut top, extent, RING_GAP, DEFAULT_WIDTH)?;
    for head in [dummies[0].low, dummies[0].high] {
        top.rect(
            layers::METAL1,
            Rect::new(outer.x0, head.y0, head.x1, head.y1),
        );
    }
    for head in [dummies[1].low, dummies[1].high] {
        top.rect(
            layers::METAL1,
            Rect::new(head.x0, head.y0, outer.x1, head.y1),
        );
    }
    top.label(
        layers::METAL1.label(),
        "vss",
        Point::new(outer.x0 + DEFAULT_WIDTH / 2, outer.center().y),
    );

    let mut library = Library::default();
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
    fn series_string_chains_its_segments() {
        let g = generate("r", 500, 4000, 3, Connection::Series).unwrap();
        let lines: Vec<Vec<&str>> = g
            .subckt
            .devices
            .iter()
            .map(|d| d.nodes.iter().map(String::as_str).collect())
            .collect();
        assert_eq!(
            lines,
            [
                vec!["a", "m1", "vss"],
                vec!["m2", "m1", "vss"],
                vec!["m2", "b", "vss"],
                vec!["vss", "vss", "vss"],
                vec!["vss", "vss", "vss"],
            ]
        );
    }

    #[test]
    fn parallel_string_and_limits() {
        let g = generate("r", 1000, 2000, 2, Connection::Parallel).unwrap();
        assert_eq!(g.subckt.count("rppd"), 4);
        assert_eq!(
            generate("r", 500, 2000, 0, Connection::Series)
                .unwrap_err()
                .param,
            "segments"
        );
        assert_eq!(
            generate("r", 400, 2000, 2, Connection::Series)
                .unwrap_err()
                .param,
            "w"
        );
    }
}
