use super::switched_capacitor::binary_grid;
use super::Generated;
use crate::devices::cmim::{self, Cap};
use crate::devices::via::top_via2_array;
use crate::devices::ParamError;
use crate::geometry::{Point, Rect};
use crate::layout::{Cell, Library};
use crate::netlist::Subckt;
use crate::tech::{layers, rules};

/// clear space between neighbouring MIM plates; a dummy's TopVia1 pad sits in it
const PLATE_GAP: i64 = 3500;
/// TopVia1 centre beyond the MIM edge of a dummy, keeping Mim.e
const DROP: i64 = rules::MIM_E + rules::TV1_A / 2 + 10;

/// Sizes of an unswitched capacitor array.
#[derive(Clone, Debug)]
pub struct Spec<'a> {
    pub name: &'a str,
    /// one or two top-plate nets, least significant first; bit i has lsb_units x 2^i units
    pub bits: Vec<&'a str>,
    /// the net of every bottom plate and of the dummies
    pub common: &'a str,
    pub lsb_units: usize,
    pub rows: usize,
    pub plate: i64,
}

/// Binary-weighted cap_cmim units between one or two top nets and a common bottom net, in a
/// common-centroid grid with a ring of dummy units. The bottom plates share one Metal5 sheet; each top
/// plate rises through TopVia2 to its net's TopMetal2 bus over its row, and the buses of the first net
/// meet a strap on the left, those of the second net one on the right. A dummy's top plate drops
/// through TopVia1 onto the sheet.
pub fn generate(spec: &Spec) -> Result<Generated, ParamError> {
    cmim::check_side("plate_um", spec.plate)?;
    if spec.bits.is_empty() || spec.bits.len() > 2 || spec.lsb_units == 0 {
        return Err(ParamError::new(
            "bits",
            "one or two top nets of at least one unit are needed",
        ));
    }
    let lanes = spec.bits.len() as i64;
    let bus_room = lanes * (rules::TM2_A + rules::TM2_B);
    if spec.plate < bus_room {
        return Err(ParamError::new(
            "plate_um",
            format!("{} top nets need plates of at least {} nm", lanes, bus_room),
        ));
    }
    let core = binary_grid(spec.bits.len(), spec.lsb_units, spec.rows)?;
    let (rows, cols) = (spec.rows + 2, core[0].len() + 2);
    let pitch = spec.plate + PLATE_GAP;

    let mut top = Cell::new(spec.name);
    let mut ports: Vec<&str> = spec.bits.clone();
    ports.push(spec.common);
    let mut subckt = Subckt::new(spec.name, &ports);
    let mut caps: Vec<(usize, usize, Cap)> = Vec::new();
    let mut numbers = vec![0usize; spec.bits.len() + 1];
    for r in 0..rows {
        for c in 0..cols {
            let (x, y) = (c as i64 * pitch, r as i64 * pitch);
            let mim = Rect::new(x, y, x + spec.plate, y + spec.plate);
            let cap = cmim::draw(&mut top, mim);
            let bit = if r == 0 || c == 0 || r == rows - 1 || c == cols - 1 {
                None
            } else {
                Some(core[r - 1][c - 1])
            };
            let (label, plus, slot) = match bit {
                Some(i) => (spec.bits[i], spec.bits[i], i),
                None => ("dummy", spec.common, spec.bits.len()),
            };
            top.label(layers::TEXT, label, mim.center());
            numbers[slot] += 1;
            subckt.add(cap.device(&format!("XC{}_{}", label, numbers[slot]), plus, spec.common));
            if bit.is_none() {
                let centre = Point::new(mim.x1 + DROP, (mim.y0 + mim.y1) / 2);
                let via = Rect::centered(centre.x, centre.y, rules::TV1_A, rules::TV1_A);
                top.rect(layers::TOPVIA1, via);
                let pad = Rect::centered(centre.x, centre.y, rules::TM1_A, rules::TM1_A);
                top.rect(
                    layers::TOPMETAL1,
                    pad.union(&Rect::new(cap.top.x1 - 10, pad.y0, pad.x0, pad.y1)),
                );
            }
            caps.push((r, c, cap));
        }
    }

    // one Metal5 sheet under every plate
    let first = caps[0].2.bottom;
    let sheet = caps
        .iter()
        .fold(first, |a, (_, _, cap)| a.union(&cap.bottom));
    let sheet = sheet.grow_xy(rules::TV1_A + 2 * rules::MIM_E, 0);
    top.rect(layers::METAL5, sheet);
    top.label(
        layers::METAL5.label(),
        spec.common,
        Point::new(sheet.x0 + 500, sheet.center().y),
    );

    // TopMetal2 buses over every row and a strap for each net
    let lane = |row: usize, k: i64| {
        let y0 = row as i64 * pitch + spec.plate / 2 - bus_room / 2
            + rules::TM2_B / 2
            + k * (rules::TM2_A + rules::TM2_B);
        (y0, y0 + rules::TM2_A)
    };
    let left = Rect::new(
        sheet.x0 - 2 * rules::TM2_B - rules::TM2_A,
        0,
        sheet.x0 - 2 * rules::TM2_B,
        rows as i64 * pitch,
    );
    let right = Rect::new(
        sheet.x1 + 2 * rules::TM2_B,
        0,
        sheet.x1 + 2 * rules::TM2_B + rules::TM2_A,
        rows as i64 * pitch,
    );
    for (k, net) in spec.bits.iter().enumerate() {
        let strap = if k == 0 { left } else { right };
        top.rect(layers::TOPMETAL2, strap);
        top.label(layers::TOPMETAL2.label(), *net, strap.center());
        for row in 1..rows - 1 {
            let (y0, y1) = lane(row, k as i64);
            let bus = if k == 0 {
                Rect::new(strap.x0, y0, sheet.x1, y1)
            } else {
                Rect::new(sheet.x0, y0, strap.x1, y1)
            };
            top.rect(layers::TOPMETAL2, bus);
        }
    }
    for (r, c, cap) in &caps {
        if *r == 0 || *c == 0 || *r == rows - 1 || *c == cols - 1 {
            continue;
        }
        let k = core[r - 1][c - 1] as i64;
        let (y0, y1) = lane(*r, k);
        if top_via2_array(&mut top, Rect::new(cap.top.x0, y0, cap.top.x1, y1)) == 0 {
            return Err(ParamError::new(
                "plate_um",
                "the plate is too small for a TopVia2",
            ));
        }
    }

    let mut library = Library::default();
    library.add(top).map_err(|e| ParamError::new("name", e.0))?;
    Ok(Generated {
        top: spec.name.to_string(),
        library,
        subckt,
        extracted: None,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tail(plate: i64, bits: Vec<&'static str>, rows: usize) -> Result<Generated, ParamError> {
        generate(&Spec {
            name: "tail",
            bits,
            common: "vss",
            lsb_units: 8,
            rows,
            plate,
        })
    }

    #[test]
    fn tail_capacitor_has_its_units_and_a_dummy_ring() {
        let g = tail(13_000, vec!["e"], 2).unwrap();
        assert_eq!(g.subckt.ports, ["e", "vss"]);
        let active = g
            .subckt
            .devices
            .iter()
            .filter(|d| d.nodes[0] == "e")
            .count();
        let dummies = g
            .subckt
            .devices
            .iter()
            .filter(|d| d.nodes == ["vss", "vss"])
            .count();
        // 2 x 4 core inside a 4 x 6 grid
        assert_eq!((active, dummies), (8, 16));
        let flat = g.library.flatten("tail").unwrap();
        assert_eq!(flat.on(layers::TOPVIA1).len(), 16);
        assert!(!flat.on(layers::TOPVIA2).is_empty());
    }

    #[test]
    fn too_many_nets_or_too_small_plates_are_refused() {
        assert_eq!(
            tail(13_000, vec!["a", "b", "c"], 2).unwrap_err().param,
            "bits"
        );
        assert_eq!(
            tail(7_000, vec!["a", "b"], 2).unwrap_err().param,
            "plate_um"
        );
        assert_eq!(tail(13_000, vec!["e"], 3).unwrap_err().param, "rows");
    }
}
