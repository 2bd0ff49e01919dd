use super::tie::contacts;
use super::ParamError;
use crate::geometry::{snap_down, Point, Rect, GRID};
use crate::layout::Cell;
use crate::netlist::Device;
use crate::tech::{layers, rules};

/// A finger narrower than this needs widened contact pads (a dog-bone Activ).
pub const NARROW: i64 = 2 * rules::CNT_C + rules::CNT_A;
pub const L_MIN: i64 = 130;
pub const W_MAX: i64 = 20_000;
pub const L_MAX: i64 = 10_000;

/// Width and pitch of the Metal2 tracks above and below a row.
pub const TRACK: i64 = 300;
pub const TRACK_PITCH: i64 = 600;
/// Width of the Metal1 landing where a source or drain strip meets its track.
const LANDING: i64 = 290;
/// Space between an end dummy's Activ and the array's.
pub const DUMMY_GAP: i64 = 300;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    Nmos,
    Pmos,
}

impl Polarity {
    pub fn from_name(name: &str) -> Option<Polarity> {
        match name {
            "nmos" => Some(Polarity::Nmos),
            "pmos" => Some(Polarity::Pmos),
            _ => None,
        }
    }

    pub fn model(&self) -> &'static str {
        match self {
            Polarity::Nmos => "sg13_lv_nmos",
            Polarity::Pmos => "sg13_lv_pmos",
        }
    }

    /// the supply that takes the bulk, the dummies and the guard ring
    pub fn supply(&self) -> &'static str {
        match self {
            Polarity::Nmos => "vss",
            Polarity::Pmos => "vdd",
        }
    }
}

/// Finger width and gate length in nm, checked against the kit's limits and its PCell traps.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Finger {
    pub w: i64,
    pub l: i64,
}

impl Finger {
    pub fn new(w: i64, l: i64) -> Result<Finger, ParamError> {
        if !(rules::ACT_A..=W_MAX).contains(&w) || w % GRID != 0 {
            return Err(ParamError::new(
                "w",
                format!(
                    "finger width must be {} to {} nm on the {} nm grid, got {}",
                    rules::ACT_A,
                    W_MAX,
                    GRID,
                    w
                ),
            ));
        }
        // the kit's extraction loses the contacts of such a finger
        if w < 300 && w % 10 != 0 {
            return Err(ParamError::new(
                "w",
                format!(
                    "a finger under 300 nm must be a multiple of 10 nm, got {}",
                    w
                ),
            ));
        }
        if !(L_MIN..=L_MAX).contains(&l) || l % GRID != 0 {
            return Err(ParamError::new(
                "l",
                format!(
                    "gate length must be {} to {} nm on the {} nm grid, got {}",
                    L_MIN, L_MAX, GRID, l
                ),
            ));
        }
        Ok(Finger { w, l })
    }

    /// SPICE line parameters of one finger
    pub fn params(&self, device: Device) -> Device {
        device
            .param("w", microns(self.w))
            .param("l", microns(self.l))
            .param("ng", 1)
    }

    fn narrow(&self) -> bool {
        self.w < NARROW
    }

    /// clear space from a source or drain contact to the gate
    fn gate_space(&self) -> i64 {
        if self.narrow() {
            rules::CNT_C + rules::GAT_D
        } else {
            rules::CNT_F
        }
    }

    /// centre-to-centre distance of neighbouring source and drain strips
    pub fn strip_pitch(&self) -> i64 {
        rules::CNT_A + 2 * self.gate_space() + self.l
    }

    /// x extent of a unit (two fingers around one drain), strip centre to strip centre
    pub fn unit_pitch(&self) -> i64 {
        2 * self.strip_pitch()
    }

    /// Activ under the contacts, in y
    fn contact_activ(&self) -> (i64, i64) {
        if self.narrow() {
            (self.w / 2 - NARROW / 2, self.w / 2 + NARROW / 2)
        } else {
            (0, self.w)
        }
    }

    /// lowest and highest contact edge of a strip
    fn contact_span(&self) -> (i64, i64) {
        let (y0, y1) = self.contact_activ();
        let (a, b, c) = (rules::CNT_A, rules::CNT_B, rules::CNT_C);
        let n = (y1 - y0 - 2 * c + b) / (a + b);
        let span = n * a + (n - 1) * b;
        let bottom = snap_down(y0 + (y1 - y0 - span) / 2);
        (bottom, bottom + span)
    }

    /// top edge of the gate contacts on the poly bar below the row
    fn gate_contact_top(&self) -> i64 {
        let strip_bottom = self.contact_span().0 - rules::M1_C1;
        (strip_bottom - 240).min(self.contact_activ().0 - rules::CNT_E)
    }

    /// top of everything drawn at the channel's level (Activ, gate extension)
    pub fn top(&self) -> i64 {
        self.contact_activ().1.max(self.w + rules::GAT_C)
    }

    /// bottom of the gate's Metal1 pad
    pub fn pad_bottom(&self) -> i64 {
        self.gate_contact_top() - rules::CNT_A - 20
    }
}

/// "4u", "0.15u": a length in nm as SPICE microns
pub fn microns(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{}u", text)
}

/// What one finger of a row belongs to: its label on the TEXT layer, its drain and its gate net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Unit {
    pub label: String,
    pub drain: String,
    pub gate: String,
}

impl Unit {
    pub fn new(label: &str, drain: &str, gate: &str) -> Unit {
        Unit {
            label: label.to_string(),
            drain: drain.to_string(),
            gate: gate.to_string(),
        }
    }
}

/// The label of an end dummy, as the centroid test knows it.
pub const DUMMY: &str = "dummy";

/// A Metal1 strip or gate stub that lands on the track of `net`.
#[derive(Clone, Debug)]
pub struct Landing {
    pub net: String,
    pub x: i64,
    pub width: i64,
    /// true above the row (sources and drains), false below (gates)
    pub above: bool,
}

/// Everything a row drew that the array still has to wire.
#[derive(Clone, Debug, Default)]
pub struct Row {
    pub landings: Vec<Landing>,
    /// the fingers, in drawing order: label and the device line
    pub fingers: Vec<(String, Device)>,
    /// x extent of the units, without the end dummies
    pub array_x: (i64, i64),
    /// x extent including the end dummies
    pub full_x: (i64, i64),
    pub activ: Vec<Rect>,
    pub poly: Vec<Rect>,
}

/// Draws one diffusion island from `x0` with a contacted strip for each of `nets`, one strip pitch apart,
/// each landing on its net's track. Returns the x of the first strip and the island's right Activ edge.
fn diffusion(cell: &mut Cell, row: &mut Row, finger: Finger, x0: i64, nets: &[&str]) -> (i64, i64) {
    let pitch = finger.strip_pitch();
    let first = x0 + rules::CNT_C + rules::CNT_A / 2;
    let (cy0, cy1) = finger.contact_activ();
    let (sy0, _) = finger.contact_span();
    let last = first + (nets.len() as i64 - 1) * pitch;
    let x1 = last + rules::CNT_A / 2 + rules::CNT_C;

    // diffusion, with contact pads on a narrow finger
    let channel = Rect::new(x0, 0, x1, finger.w);
    cell.rect(layers::ACTIV, channel);
    row.activ.push(channel);
    for (i, net) in nets.iter().enumerate() {
        let x = first + i as i64 * pitch;
        let pad = Rect::new(x - NARROW / 2, cy0, x + NARROW / 2, cy1);
        if finger.narrow() {
            cell.rect(layers::ACTIV, pad);
            row.activ.push(pad);
        }
        contacts(cell, pad);
        let strip = Rect::new(
            x - rules::CNT_A / 2,
            sy0 - rules::M1_C1,
            x + rules::CNT_A / 2,
            finger.top() + 200,
        );
        cell.rect(layers::METAL1, strip);
        row.landings.push(Landing {
            net: net.to_string(),
            x,
            width: LANDING,
            above: true,
        });
    }
    (first, x1)
}

/// Draws one diffusion island from `x0`: a source strip, then each unit's gate, drain and gate, each unit
/// closing on a source strip that the next unit shares. Returns the island's right Activ edge.
fn island(
    cell: &mut Cell,
    row: &mut Row,
    finger: Finger,
    polarity: Polarity,
    x0: i64,
    source: &str,
    units: &[Unit],
) -> i64 {
    let pitch = finger.strip_pitch();
    let nets: Vec<&str> = (0..2 * units.len() + 1)
        .map(|i| {
            if i % 2 == 0 {
                source
            } else {
                units[i / 2].drain.as_str()
            }
        })
        .collect();
    let (first, x1) = diffusion(cell, row, finger, x0, &nets);

    // gates: two fingers per unit joined by a contacted poly bar below the row
    let space = finger.gate_space();
    let contact_top = finger.gate_contact_top();
    for (k, unit) in units.iter().enumerate() {
        let drain_x = first + (2 * k as i64 + 1) * pitch;
        let left = drain_x - pitch + rules::CNT_A / 2 + space;
        let right = drain_x + rules::CNT_A / 2 + space + finger.l;
        let bar = Rect::new(
            left,
            contact_top - rules::CNT_A - rules::CNT_D,
            right,
            contact_top + rules::CNT_D,
        );
        cell.rect(layers::GATPOLY, bar);
        row.poly.push(bar);
        for gate_x in [left, right - finger.l] {
            let gate = Rect::new(
                gate_x,
                bar.y1 - 10,
                gate_x + finger.l,
                finger.w + rules::GAT_C,
            );
            cell.rect(layers::GATPOLY, gate);
            row.poly.push(gate);
            cell.label(
                layers::TEXT,
                unit.label.as_str(),
                Point::new(gate_x + finger.l / 2, finger.w / 2),
            );
        }
        contacts(cell, bar);
        cell.rect(
            layers::METAL1,
            Rect::new(
                bar.x0 + 20,
                finger.pad_bottom(),
                bar.x1 - 20,
                contact_top + 20,
            ),
        );
        row.landings.push(Landing {
            net: unit.gate.clone(),
            x: drain_x,
            width: TRACK,
            above: false,
        });

        // fingers: left one sources on the left strip, right one on the right strip
        let bulk = polarity.supply();
        for _ in 0..2 {
            let n = row.fingers.len() + 1;
            let name = format!("XM{}", n);
            let device = Device::new(
                &name,
                &[&unit.drain, &unit.gate, source, bulk],
                polarity.model(),
            );
            row.fingers
                .push((unit.label.clone(), finger.params(device)));
        }
    }
    x1
}

/// A row of units sharing source strips, with an end dummy island on each side whose every terminal is
/// on the supply. The channel's bottom edge is at y = 0 and the left dummy's Activ starts at x = 0.
pub fn row(
    cell: &mut Cell,
    finger: Finger,
    polarity: Polarity,
    source: &str,
    units: &[Unit],
) -> Row {
    row_with(cell, finger, polarity, source, units, true)
}

/// A row as `row` draws it, or without its end dummies, when its Activ starts at x = 0 with the units.
pub fn row_with(
    cell: &mut Cell,
    finger: Finger,
    polarity: Polarity,
    source: &str,
    units: &[Unit],
    end_dummies: bool,
) -> Row {
    let mut row = Row::default();
    if !end_dummies {
        let end = island(cell, &mut row, finger, polarity, 0, source, units);
        row.array_x = (0, end);
        row.full_x = (0, end);
        return row;
    }
    let supply = polarity.supply();
    let dummy = [Unit::new(DUMMY, supply, supply)];

    let left_end = island(cell, &mut row, finger, polarity, 0, supply, &dummy);
    let start = left_end + DUMMY_GAP;
    let end = island(cell, &mut row, finger, polarity, start, source, units);
    let right_end = island(
        cell,
        &mut row,
        finger,
        polarity,
        end + DUMMY_GAP,
        supply,
        &dummy,
    );
    row.array_x = (start, end);
    row.full_x = (0, right_end);
    row
}

/// A row of single fingers on one pitch, for devices whose source and drain are both on the unit's drain net.
/// Slot k holds its gate centred at x = `origin` + k pitches; `None` leaves the slot empty, which breaks the
/// diffusion there. Neighbouring fingers share a strip, so they must have the same drain net. With
/// `end_dummies`, an empty slot and a dummy finger, every terminal on the supply, follow on each side.
pub fn finger_row(
    cell: &mut Cell,
    finger: Finger,
    polarity: Polarity,
    slots: &[Option<Unit>],
    origin: i64,
    end_dummies: bool,
) -> Result<Row, ParamError> {
    if finger.l % (2 * GRID) != 0 {
        return Err(ParamError::new(
            "l",
            format!(
                "a single finger centres on its slot only with a gate length on {} nm, got {}",
                2 * GRID,
                finger.l
            ),
        ));
    }
    for pair in slots.windows(2) {
        if let [Some(a), Some(b)] = pair {
            if a.drain != b.drain {
                return Err(ParamError::new(
                    "slots",
                    format!(
                        "fingers {} and {} would share a strip of nets {} and {}",
                        a.label, b.label, a.drain, b.drain
                    ),
                ));
            }
        }
    }
    let mut row = Row::default();
    let supply = polarity.supply();
    let dummy = Unit::new(DUMMY, supply, supply);
    let pitch = finger.strip_pitch();
    let mut all: Vec<(i64, &Unit)> = slots
        .iter()
        .enumerate()
        .filter_map(|(k, s)| s.as_ref().map(|u| (k as i64, u)))
        .collect();
    if all.is_empty() {
        return Err(ParamError::new("slots", "a row needs at least one finger"));
    }
    if end_dummies {
        all.insert(0, (-2, &dummy));
        all.push((slots.len() as i64 + 1, &dummy));
    }

    // islands of neighbouring slots, each drawn as one diffusion
    let mut start = 0;
    let mut extents = Vec::new();
    while start < all.len() {
        let mut end = start + 1;
        while end < all.len() && all[end].0 == all[end - 1].0 + 1 {
            end += 1;
        }
        let island = &all[start..end];
        let net = island[0].1.drain.as_str();
        let nets = vec![net; island.len() + 1];
        let left_strip = origin + island[0].0 * pitch - pitch / 2;
        let x0 = left_strip - rules::CNT_A / 2 - rules::CNT_C;
        let (_, x1) = diffusion(cell, &mut row, finger, x0, &nets);
        extents.push((x0, x1));
        for &(k, unit) in island {
            single_gate(cell, &mut row, finger, polarity, origin + k * pitch, unit);
        }
        start = end;
    }
    row.full_x = (extents[0].0, extents[extents.len() - 1].1);
    row.array_x = if end_dummies {
        (extents[1].0, extents[extents.len() - 2].1)
    } else {
        row.full_x
    };
    Ok(row)
}

/// One gate centred at `x` with its own contacted poly pad below the row.
fn single_gate(
    cell: &mut Cell,
    row: &mut Row,
    finger: Finger,
    polarity: Polarity,
    x: i64,
    unit: &Unit,
) {
    let contact_top = finger.gate_contact_top();
    let half = finger.l.max(rules::CNT_A + 2 * rules::CNT_D) / 2;
    let pad = Rect::new(
        x - half,
        contact_top - rules::CNT_A - rules::CNT_D,
        x + half,
        contact_top + rules::CNT_D,
    );
    let gate = Rect::new(
        x - finger.l / 2,
        pad.y1 - 10,
        x + finger.l / 2,
        finger.w + rules::GAT_C,
    );
    cell.rect(layers::GATPOLY, pad);
    cell.rect(layers::GATPOLY, gate);
    row.poly.push(pad);
    row.poly.push(gate);
    cell.label(
        layers::TEXT,
        unit.label.as_str(),
        Point::new(x, finger.w / 2),
    );
    contacts(cell, pad);
    cell.rect(
        layers::METAL1,
        Rect::new(
            pad.x0 + 20,
            finger.pad_bottom(),
            pad.x1 - 20,
            contact_top + 20,
        ),
    );
    row.landings.push(Landing {
        net: unit.gate.clone(),
        x,
        width: TRACK,
        above: false,
    });
    let n = row.fingers.len() + 1;
    let device = Device::new(
        &format!("XM{}", n),
        &[&unit.drain, &unit.gate, &unit.drain, polarity.supply()],
        polarity.model(),
    );
    row.fingers
        .push((unit.label.clone(), finger.params(device)));
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn finger_limits_and_the_narrow_trap() {
        assert!(Finger::new(150, 130).is_ok());
        assert!(Finger::new(4000, 2000).is_ok());
        assert_eq!(Finger::new(145, 130).unwrap_err().param, "w");
        assert_eq!(Finger::new(255, 130).unwrap_err().param, "w");
        assert!(Finger::new(305, 130).is_ok());
        assert_eq!(Finger::new(1000, 125).unwrap_err().param, "l");
        assert_eq!(Finger::new(1002, 130).unwrap_err().param, "w");
    }

    #[test]
    fn microns_are_written_short() {
        assert_eq!(microns(4000), "4u");
        assert_eq!(microns(150), "0.15u");
        assert_eq!(microns(2125), "2.125u");
    }

    #[test]
    fn row_keeps_contact_and_gate_spacing() {
        for (w, l) in [(150, 130), (4000, 2000), (300, 130)] {
            let finger = Finger::new(w, l).unwrap();
            let mut cell = Cell::new("r");
            let units = [Unit::new("A", "da", "ga"), Unit::new("B", "db", "gb")];
            let row = row(&mut cell, finger, Polarity::Nmos, "s", &units);
            let gates: Vec<Rect> = row.poly.iter().filter(|p| p.y1 > 0).copied().collect();
            let cuts: Vec<Rect> = cell
                .shapes
                .iter()
                .filter(|(l, _)| *l == layers::CONT)
                .map(|(_, s)| s.bbox().unwrap())
                .collect();
            for c in cuts.iter().filter(|c| c.y0 >= finger.contact_activ().0) {
                for g in &gates {
                    let dx = (c.x0 - g.x1).max(g.x0 - c.x1);
                    assert!(
                        dx >= finger.gate_space(),
                        "w {} contact {} gate {}",
                        w,
                        c,
                        g
                    );
                }
            }
            // 2 units + 2 dummies, 2 fingers each
            assert_eq!(row.fingers.len(), 8);
            assert_eq!(row.fingers.iter().filter(|(l, _)| l == DUMMY).count(), 4);
            assert!(row.array_x.0 > row.full_x.0 && row.array_x.1 < row.full_x.1);
        }
    }

    #[test]
    fn row_without_end_dummies_holds_only_its_units() {
        let finger = Finger::new(4500, 130).unwrap();
        let units = [Unit::new("M", "d", "g"), Unit::new("M", "d", "g")];
        let mut with = Cell::new("a");
        let full = row(&mut with, finger, Polarity::Nmos, "s", &units);
        let mut without = Cell::new("b");
        let bare = row_with(&mut without, finger, Polarity::Nmos, "s", &units, false);
        assert_eq!(bare.fingers.len(), 4);
        assert!(bare.fingers.iter().all(|(l, _)| l == "M"));
        assert_eq!(bare.array_x, bare.full_x);
        assert_eq!(bare.array_x.0, 0);
        let width = |r: &Row| r.full_x.1 - r.full_x.0;
        assert_eq!(width(&bare), full.array_x.1 - full.array_x.0);
        assert!(bare.landings.iter().all(|l| l.net != "vss"));
    }

    #[test]
    fn dummies_sit_on_the_supply() {
        let finger = Finger::new(1000, 500).unwrap();
        let mut cell = Cell::new("r");
        let row = row(
            &mut cell,
            finger,
            Polarity::Pmos,
            "s",
            &[Unit::new("A", "d", "g")],
        );
        for (label, device) in &row.fingers {
            if label == DUMMY {
                assert!(device.nodes.iter().all(|n| n == "vdd"), "{:?}", device);
            } else {
                assert_eq!(device.nodes, ["d", "g", "s", "vdd"]);
            }
        }
    }

    #[test]
    fn single_fingers_share_strips_and_centre_on_their_slots() {
        let finger = Finger::new(1000, 500).unwrap();
        let mut cell = Cell::new("r");
        let a = Some(Unit::new("A", "s", "ga"));
        let b = Some(Unit::new("B", "s", "gb"));
        let c = Some(Unit::new("C", "t", "gc"));
        let row = finger_row(&mut cell, finger, Polarity::Nmos, &[a, b, None, c], 0, true).unwrap();
        let pitch = finger.strip_pitch();
        let gates: Vec<i64> = row
            .poly
            .iter()
            .filter(|p| p.y1 > 0)
            .map(|p| p.center().x)
            .collect();
        assert_eq!(gates, [-2 * pitch, 0, pitch, 3 * pitch, 5 * pitch]);
        // the dummies' islands, the island of A and B and the island of C
        assert_eq!(row.activ.len(), 4);
        let strips: Vec<&str> = row
            .landings
            .iter()
            .filter(|l| l.above)
            .map(|l| l.net.as_str())
            .collect();
        assert_eq!(
            strips,
            ["vss", "vss", "s", "s", "s", "t", "t", "vss", "vss"]
        );
        for (label, device) in &row.fingers {
            match label.as_str() {
                DUMMY => assert!(device.nodes.iter().all(|n| n == "vss")),
                "A" => assert_eq!(device.nodes, ["s", "ga", "s", "vss"]),
                _ => {}
            }
        }
        assert!(row.array_x.0 > row.full_x.0 && row.array_x.1 < row.full_x.1);
    }

    #[test]
    fn single_fingers_of_two_nets_without_a_gap_are_refused() {
        let mut cell = Cell::new("r");
        let slots = [
            Some(Unit::new("A", "s", "g")),
            Some(Unit::new("C", "t", "g")),
        ];
        let finger = Finger::new(1000, 500).unwrap();
        let err = finger_row(&mut cell, finger, Polarity::Nmos, &slots, 0, true).unwrap_err();
        assert_eq!(err.param, "slots");
        let odd = Finger::new(1000, 135).unwrap();
        let err = finger_row(&mut cell, odd, Polarity::Nmos, &slots[..1], 0, true).unwrap_err();
        assert_eq!(err.param, "l");
    }

    #[test]
    fn single_fingers_without_end_dummies() {
        let finger = Finger::new(1000, 500).unwrap();
        let mut cell = Cell::new("r");
        let a = Some(Unit::new("A", "s", "ga"));
        let b = Some(Unit::new("B", "t", "gb"));
        let row = finger_row(&mut cell, finger, Polarity::Nmos, &[a, None, b], 0, false).unwrap();
        assert_eq!(row.fingers.len(), 2);
        assert!(row.fingers.iter().all(|(label, _)| label != DUMMY));
        assert_eq!(row.array_x, row.full_x);
        assert_eq!(row.activ.len(), 2);
        assert_eq!(row.full_x.0 + row.full_x.1, 2 * finger.strip_pitch());
        let err =
            finger_row(&mut cell, finger, Polarity::Nmos, &[None, None], 0, false).unwrap_err();
        assert_eq!(err.param, "slots");
    }
}
