use super::mos_array::{self, Planned, Rows};
use super::rppd_string::{join_in_series, BODY_GAP};
use super::Generated;
use crate::devices::cmim::{self, Cap};
use crate::devices::mos::{self, microns, Finger, Polarity, Unit};
use crate::devices::rppd::{self, Resistor};
use crate::devices::via::{via_array, via_stack};
use crate::devices::ParamError;
use crate::geometry::{Point, Rect, Rotation, Transform};
use crate::layout::{Cell, Library};
use crate::netlist::{Device, Subckt};
use crate::tech::{layers, rules};

pub const PORTS: [&str; 6] = ["p", "n", "vtp", "vtn", "vdd", "vss"];

/// Most fingers per device that the arrangement search takes on.
pub const MAX_FINGERS: usize = 24;
/// Most runs into which a row's channel-side fingers are broken.
const MAX_RUNS: usize = 4;

/// Metal5 space between the two plates of a column (M5.f, both wider than 10 um)
const PLATE_GAP: i64 = 600;
/// Metal5 beyond a plate's enclosure where its Via4 lands
const LANDING: i64 = 1200;
/// width of the Metal4 lines from the gate-side plates to the tracks, and their pitch
const LINE: i64 = 600;
const LINE_PITCH: i64 = 1200;
/// clear space from the array's ring to the nearest bias resistor
const STRING_SPACE: i64 = 1500;
/// Metal2 and Metal3 pads of a resistor head's via stack (a head alone misses M2.d and M3.d)
const HEAD_PAD: (i64, i64) = (500, 400);

/// Sizes of one core's varactor.
#[derive(Clone, Debug)]
pub struct Spec<'a> {
    pub name: &'a str,
    /// width of each MOS device and its gate length, nm
    pub w: i64,
    pub l: i64,
    pub fingers: usize,
    /// side of each square coupling plate, nm
    pub plate: i64,
    /// width and length of each rppd segment, nm
    pub bias_w: i64,
    pub bias_length: i64,
    /// segments in series in each bias string, an odd count
    pub bias_segments: usize,
}

impl Spec<'_> {
    /// the finger that `fingers` repeats to make up `w`
    fn finger(&self) -> Result<Finger, ParamError> {
        if self.fingers == 0 || self.w % self.fingers as i64 != 0 {
            return Err(ParamError::new(
                "w_um",
                format!(
                    "{} nm does not split into {} equal fingers",
                    self.w, self.fingers
                ),
            ));
        }
        Finger::new(self.w / self.fingers as i64, self.l)
    }
}

/// What a slot of the array holds: a finger of the gate-side pair, of the channel-side pair, or nothing.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Gp,
    Gn,
    Cp,
    Cn,
    Empty,
}

impl Slot {
    /// the slot's image through the row's centre, where the other device of its pair sits
    fn mirror(self) -> Slot {
        match self {
            Slot::Gp => Slot::Gn,
            Slot::Gn => Slot::Gp,
            Slot::Cp => Slot::Cn,
            Slot::Cn => Slot::Cp,
            Slot::Empty => Slot::Empty,
        }
    }

    /// label, strip net and gate net of the finger
    fn unit(self) -> Option<Unit> {
        match self {
            Slot::Gp => Some(Unit::new("gp", "vtp", "gp")),
            Slot::Gn => Some(Unit::new("gn", "vtp", "gn")),
            Slot::Cp => Some(Unit::new("cp", "cp", "vtn")),
            Slot::Cn => Some(Unit::new("cn", "cn", "vtn")),
            Slot::Empty => None,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    Gate,
    Channel,
    Gap,
}

/// One candidate for half a row, from its centre outward.
#[derive(Clone, Debug)]
struct Half {
    kinds: Vec<Kind>,
    /// a centre slot of its own, left empty; otherwise the two middle slots face each other
    odd: bool,
}

impl Half {
    /// distance of each slot from the row's centre, in half pitches
    fn distances(&self) -> Vec<i64> {
        (0..self.kinds.len() as i64)
            .map(|k| if self.odd { 2 * k + 2 } else { 2 * k + 1 })
            .collect()
    }

    fn reach(&self) -> i64 {
        *self.distances().last().unwrap()
    }

    fn gates(&self) -> Vec<i64> {
        let d = self.distances();
        (0..d.len())
            .filter(|&k| self.kinds[k] == Kind::Gate)
            .map(|k| d[k])
            .collect()
    }

    /// summed distances of each run of channel-side fingers
    fn runs(&self) -> Vec<i64> {
        let d = self.distances();
        let mut runs = Vec::new();
        let mut k = 0;
        while k < d.len() {
            if self.kinds[k] == Kind::Channel {
                let mut sum = 0;
                while k < d.len() && self.kinds[k] == Kind::Channel {
                    sum += d[k];
                    k += 1;
                }
                runs.push(sum);
            } else {
                k += 1;
            }
        }
        runs
    }

    fn gaps(&self) -> usize {
        self.kinds.iter().filter(|&&k| k == Kind::Gap).count()
    }
}

/// Ways to break `count` into at most `most` runs, in order.
fn compositions(count: usize, most: usize) -> Vec<Vec<usize>> {
    if count == 0 {
        return vec![vec![]];
    }
    let mut out = Vec::new();
    let mut stack = vec![(count, Vec::new())];
    while let Some((left, parts)) = stack.pop() {
        if left == 0 {
            out.push(parts);
            continue;
        }
        if parts.len() == most {
            continue;
        }
        for first in (1..=left).rev() {
            let mut next = parts.clone();
            next.push(first);
            stack.push((left - first, next));
        }
    }
    out
}

/// Every half row of `count` gate-side and `count` channel-side fingers: one block of gate-side fingers and
/// the channel-side fingers in runs, the blocks apart by an empty slot. Channel-side fingers never face
/// each other across the centre, where a cp finger would meet a cn finger.
fn halves(count: usize) -> Vec<Half> {
    let mut out = Vec::new();
    for runs in compositions(count, MAX_RUNS) {
        let mut channel = Vec::new();
        for (i, &run) in runs.iter().enumerate() {
            if i > 0 {
                channel.push(Kind::Gap);
            }
            channel.extend(std::iter::repeat(Kind::Channel).take(run));
        }
        let gate = vec![Kind::Gate; count];
        for (odd, gate_inside) in [(true, true), (true, false), (false, true)] {
            let (inner, outer) = if gate_inside {
                (&gate, &channel)
            } else {
                (&channel, &gate)
            };
            let mut kinds = inner.clone();
            kinds.push(Kind::Gap);
            kinds.extend(outer.iter().copied());
            out.push(Half { kinds, odd });
        }
    }
    out
}

/// Sums reachable by subsets of `values`, as flags up to their total.
fn reachable(values: &[i64]) -> Vec<bool> {
    let total: i64 = values.iter().sum();
    let mut can = vec![false; total as usize + 1];
    can[0] = true;
    for &v in values {
        for s in (v as usize..=total as usize).rev() {
            can[s] |= can[s - v as usize];
        }
    }
    can
}

/// Signs for `values` whose signed sum is zero, the first value positive and the signs alternating
/// wherever that still leaves a solution; none when no split exists.
fn balance(values: &[i64]) -> Option<Vec<bool>> {
    let total: i64 = values.iter().sum();
    if total % 2 != 0 {
        return None;
    }
    // what the values after each position can still add up to
    let suffix: Vec<Vec<bool>> = (0..=values.len())
        .map(|i| reachable(&values[i..]))
        .collect();
    let mut need = total / 2;
    let mut signs = Vec::new();
    for (i, &v) in values.iter().enumerate() {
        let fits = |n: i64| n >= 0 && (n as usize) < suffix[i + 1].len() && suffix[i + 1][n as usize];
        let want = i % 2 == 0;
        let take = if want { fits(need - v) } else { !fits(need) };
        if take {
            need -= v;
        }
        signs.push(take);
    }
    (need == 0).then_some(signs)
}

/// The two rows of slots, bottom first, for `fingers` fingers of each of the four devices.
///
/// Each row is a mirror image of itself with the devices of each pair exchanged (gp with gn, cp with cn),
/// so a device's centroid lies at the common centre when the distances of its fingers in the left halves
/// balance those of its partner. Every device has the same number of fingers in each row, which keeps the
/// centroids level. The narrowest pair of halves whose distances balance is taken.
pub fn arrangement(fingers: usize) -> Result<[Vec<Slot>; 2], ParamError> {
    if !(2..=MAX_FINGERS).contains(&fingers) {
        return Err(ParamError::new(
            "fingers",
            format!(
                "must be 2 to {}, one share in each row, got {}",
                MAX_FINGERS, fingers
            ),
        ));
    }
    let counts = [fingers / 2, fingers - fingers / 2];
    let candidates = [halves(counts[0]), halves(counts[1])];
    let mut best: Option<((i64, i64, usize), usize, usize)> = None;
    for (i, a) in candidates[0].iter().enumerate() {
        for (j, b) in candidates[1].iter().enumerate() {
            let key = (a.reach().max(b.reach()), a.reach() + b.reach(), a.gaps() + b.gaps());
            if best.as_ref().is_some_and(|(k, _, _)| key >= *k) {
                continue;
            }
            let gates = [a.gates(), b.gates()].concat();
            let runs = [a.runs(), b.runs()].concat();
            if balance(&gates).is_some() && balance(&runs).is_some() {
                best = Some((key, i, j));
            }
        }
    }
    let (_, i, j) = best.ok_or_else(|| {
        ParamError::new(
            "fingers",
            format!("no common-centroid arrangement of {} fingers found", fingers),
        )
    })?;
    let halves = [&candidates[0][i], &candidates[1][j]];

    // labels: a positive gate sign puts gn in the left half, a positive run sign puts cn there
    let gates = [halves[0].gates(), halves[1].gates()].concat();
    let runs = [halves[0].runs(), halves[1].runs()].concat();
    let gate_signs = balance(&gates).unwrap();
    let run_signs = balance(&runs).unwrap();
    let (mut gate_index, mut run_index) = (0, 0);
    let mut rows: [Vec<Slot>; 2] = [Vec::new(), Vec::new()];
    for (r, half) in halves.iter().enumerate() {
        let mut left = Vec::new();
        let mut k = 0;
        while k < half.kinds.len() {
            match half.kinds[k] {
                Kind::Gap => {
                    left.push(Slot::Empty);
                    k += 1;
                }
                Kind::Gate => {
                    left.push(if gate_signs[gate_index] { Slot::Gn } else { Slot::Gp });
                    gate_index += 1;
                    k += 1;
                }
                Kind::Channel => {
                    let slot = if run_signs[run_index] { Slot::Cn } else { Slot::Cp };
                    run_index += 1;
                    while k < half.kinds.len() && half.kinds[k] == Kind::Channel {
                        left.push(slot);
                        k += 1;
                    }
                }
            }
        }
        let mut row: Vec<Slot> = left.iter().rev().copied().collect();
        if half.odd {
            row.push(Slot::Empty);
        }
        row.extend(left.iter().map(|s| s.mirror()));
        rows[r] = row;
    }
    Ok(rows)
}

/// The array's ports, in the order of its straps from the rows outward.
const ARRAY_PORTS: [&str; 6] = ["vtp", "vtn", "gp", "gn", "cp", "cn"];

/// The four devices as one array of single fingers inside its substrate guard ring, in its own cell.
fn array(
    library: &mut Library,
    name: &str,
    finger: Finger,
    fingers: usize,
) -> Result<mos_array::Drawn, ParamError> {
    let rows = arrangement(fingers)?;
    let pitch = finger.strip_pitch();
    let mut planned = Vec::new();
    for (r, slots) in rows.iter().enumerate() {
        let mut cell = Cell::new(format!("{}_row{}", name, r + 1));
        let units: Vec<Option<Unit>> = slots.iter().map(|s| s.unit()).collect();
        let origin = -(slots.len() as i64 - 1) * pitch / 2;
        let row = mos::finger_row(&mut cell, finger, Polarity::Nmos, &units, origin)?;
        let present = |order: [&str; 4], above: bool| -> Vec<String> {
            order
                .iter()
                .filter(|net| row.landings.iter().any(|l| l.above == above && l.net == **net))
                .map(|net| net.to_string())
                .collect()
        };
        let above = present(["vtp", "cp", "cn", "vss"], true);
        let below = present(["gp", "gn", "vtn", "vss"], false);
        planned.push(Planned {
            cell,
            row,
            above,
            below,
        });
    }
    let tracks_above = planned.iter().map(|p| p.above.len()).max().unwrap();
    let tracks_below = planned.iter().map(|p| p.below.len()).max().unwrap();
    mos_array::draw_rows(
        library,
        Rows {
            name: &format!("{}_array", name),
            polarity: Polarity::Nmos,
            finger,
            ports: ARRAY_PORTS.to_vec(),
            tracks_above,
            tracks_below,
            rows: planned,
        },
        mos_array::Style::default(),
    )
}

/// The bias strings of one side, from the plate outward: (net, supply, string), each chained from its supply
/// end (the outer segment's lower head) to its node end (the inner segment's upper head).
struct Strings {
    gate: Vec<Resistor>,
    channel: Vec<Resistor>,
}

/// One core's varactor: the gate-side pair (channel on vtp, gates gp and gn) and the channel-side pair
/// (channels cp and cn, gates on vtn) as one common-centroid array of single fingers in a substrate guard
/// ring, four cap_cmim plates from the collectors p and n to gp, gn, cp and cn, and a string of rppd
/// segments from each of gp and gn to vdd and from each of cp and cn to vss.
///
/// The array stands in a column between the p plates (gp above cp) and the n plates (gn above cn), turned so
/// that its Metal3 straps face the bias strings under the lower plates. The channel-side plates land on
/// their straps, and the gate-side plates reach the top of the gp and gn tracks through Metal4 lines.
pub fn generate(spec: &Spec) -> Result<Generated, ParamError> {
    let finger = spec.finger()?;
    cmim::check_side("plate_um", spec.plate)?;
    rppd::check_size(spec.bias_w, spec.bias_length).map_err(|e| {
        let param = if e.param == "w" { "bias_w_um" } else { "bias_length_um" };
        ParamError::new(param, e.reason)
    })?;
    if spec.bias_segments % 2 == 0 {
        return Err(ParamError::new(
            "bias_segments",
            format!(
                "must be odd, so that each string ends across from where it starts, got {}",
                spec.bias_segments
            ),
        ));
    }

    let mut library = Library::default();
    let drawn = array(&mut library, spec.name, finger, spec.fingers)?;
    let mut top = Cell::new(spec.name);
    let mut subckt = Subckt::new(spec.name, &PORTS);

    // frame: the p plates, the array column and the n plates, the bias strings under the lower plates
    let side = spec.plate + 2 * rules::MIM_C;
    let column = drawn.ring.height();
    let width = 2 * side + column;
    let strip = spec.bias_length + 2 * rppd::IMPLANT_END;
    let lower_y = strip;
    let upper_y = lower_y + side + PLATE_GAP;
    let height = (upper_y + side).max(drawn.ring.width());
    // turned a quarter clockwise: the array's x runs down the column, its rows side by side across it
    let place = Transform::new(
        side - drawn.ring.y0,
        drawn.ring.x1,
        Rotation::R270,
        false,
    );
    top.place(&drawn.cell.name, place);
    let strap = |net: &str| {
        drawn
            .straps
            .iter()
            .find(|(n, _)| n == net)
            .map(|(_, r)| place.apply_rect(r))
            .unwrap()
    };
    let tracks = |net: &str| -> Vec<Rect> {
        drawn
            .tracks
            .iter()
            .filter(|(n, _)| n == net)
            .map(|(_, r)| place.apply_rect(r))
            .collect()
    };
    let mirror = |r: Rect| Rect::new(width - r.x1, r.y0, width - r.x0, r.y1);

    // plates, the collectors' top plates joined down each side
    let mim = |x: i64, y: i64| Rect::new(x, y, x + spec.plate, y + spec.plate).translate(rules::MIM_C, rules::MIM_C);
    let plates: [(&str, &str, Rect); 4] = [
        ("p", "gp", mim(0, upper_y)),
        ("p", "cp", mim(0, lower_y)),
        ("n", "gn", mirror(mim(0, upper_y))),
        ("n", "cn", mirror(mim(0, lower_y))),
    ];
    let caps: Vec<Cap> = plates
        .iter()
        .map(|(_, _, m)| cmim::draw(&mut top, *m))
        .collect();
    for (k, (plus, minus, _)) in plates.iter().enumerate() {
        subckt.add(caps[k].device(&format!("XC{}", minus), plus, minus));
    }
    for (upper, lower, net) in [(0, 1, "p"), (2, 3, "n")] {
        let (a, b) = (caps[upper].top, caps[lower].top);
        let bridge = Rect::new(a.x0, b.y1, a.x1, a.y0);
        top.rect(layers::TOPMETAL1, bridge);
        top.label(layers::TOPMETAL1.label(), net, bridge.center());
    }

    // bias strings: gate side outer, channel side inner, the inner string's last segment nearest the column
    let pitch = spec.bias_w + BODY_GAP;
    let count = spec.bias_segments;
    let inner_x = side - STRING_SPACE - spec.bias_w;
    let leftmost = inner_x - (2 * count as i64 - 1) * pitch;
    if leftmost - rules::SAL_C < 0 {
        return Err(ParamError::new(
            "bias_segments",
            format!(
                "{} segments of {} nm twice do not fit under a {} nm plate",
                count, spec.bias_w, spec.plate
            ),
        ));
    }
    let body_y = rppd::IMPLANT_END;
    let mut draw_string = |first: i64, step: i64| -> Vec<Resistor> {
        (0..count as i64)
            .map(|i| rppd::draw(&mut top, first + i * step, body_y, spec.bias_w, spec.bias_length))
            .collect()
    };
    let mirrored_x = |x: i64| width - x - spec.bias_w;
    let left = Strings {
        gate: draw_string(leftmost, pitch),
        channel: draw_string(leftmost + count as i64 * pitch, pitch),
    };
    let right = Strings {
        gate: draw_string(mirrored_x(leftmost), -pitch),
        channel: draw_string(mirrored_x(leftmost + count as i64 * pitch), -pitch),
    };
    for (string, node, supply) in [
        (&left.gate, "gp", "vdd"),
        (&left.channel, "cp", "vss"),
        (&right.gate, "gn", "vdd"),
        (&right.channel, "cn", "vss"),
    ] {
        join_in_series(&mut top, string);
        bias_lines(&mut subckt, string, node, supply, spec);
    }

    // supply lines at the height of the supply heads: vdd on Metal3 end to end, vss on Metal2 between the
    // channel-side strings and across the ring's lower arm
    let supply_head = |s: &Vec<Resistor>| s[0].low;
    let (vdd_left, vdd_right) = (supply_head(&left.gate), supply_head(&right.gate));
    let (vss_left, vss_right) = (supply_head(&left.channel), supply_head(&right.channel));
    let head_y = (vdd_left.y0 + vdd_left.y1) / 2;
    let pad = |head: &Rect| Rect::centered(head.center().x, head_y, HEAD_PAD.0, HEAD_PAD.1);
    for head in [vdd_left, vdd_right] {
        via_stack(&mut top, 0, 2, pad(&head));
    }
    let vdd_line = Rect::new(pad(&vdd_left).x0, head_y - 150, pad(&vdd_right).x1, head_y + 150);
    top.rect(layers::METAL3, vdd_line);
    for head in [vss_left, vss_right] {
        via_array(&mut top, 0, pad(&head));
    }
    let vss_line = Rect::new(pad(&vss_left).x0, head_y - 150, pad(&vss_right).x1, head_y + 150);
    top.rect(layers::METAL2, vss_line);
    let arm = place.apply_rect(&Rect::new(
        drawn.ring.x1 - super::guard_ring::DEFAULT_WIDTH,
        drawn.ring.y0,
        drawn.ring.x1,
        drawn.ring.y1,
    ));
    via_array(
        &mut top,
        0,
        Rect::new(arm.x0 + LANDING, vss_line.y0, arm.x1 - LANDING, vss_line.y1),
    );
    top.label(layers::METAL3.label(), "vdd", Point::new(width / 2, head_y));
    top.label(layers::METAL2.label(), "vss", Point::new(width / 2, head_y));

    // straps out to the node heads of the strings, the channel-side plates down onto their straps
    for (net, string, plate, flip) in [
        ("gp", &left.gate, None, false),
        ("cp", &left.channel, Some(caps[1]), false),
        ("gn", &right.gate, None, true),
        ("cn", &right.channel, Some(caps[3]), true),
    ] {
        let line = strap(net);
        let head = string[count - 1].high;
        let riser = Rect::centered(head.center().x, head.center().y, HEAD_PAD.0, HEAD_PAD.1);
        via_stack(&mut top, 0, 2, riser);
        let run = if flip {
            Rect::new(line.x0, line.y0, riser.x1, line.y1)
        } else {
            Rect::new(riser.x0, line.y0, line.x1, line.y1)
        };
        top.rect(layers::METAL3, run);
        top.rect(layers::METAL3, Rect::new(riser.x0, line.y0, riser.x1, riser.y1));
        if let Some(cap) = plate {
            let edge = if flip { cap.bottom.x0 } else { cap.bottom.x1 };
            let landing = Rect::centered(edge, (line.y0 + line.y1) / 2, 2 * LANDING / 3, line.height());
            via_stack(&mut top, 2, 4, landing);
            let tab = Rect::new(landing.x0, landing.y0, landing.x1, cap.bottom.y0 + LANDING);
            top.rect(layers::METAL5, tab);
        }
    }
    for net in ["vtp", "vtn"] {
        top.label(layers::METAL3.label(), net, strap(net).center());
    }

    // gate-side plates: a Metal4 line from a landing on the plate's inner edge across the top of its tracks
    let reach = ["gp", "gn"]
        .iter()
        .flat_map(|net| tracks(net))
        .map(|t| t.y1)
        .min()
        .unwrap();
    for (k, (net, cap, flip)) in [("gp", caps[0], false), ("gn", caps[2], true)].into_iter().enumerate() {
        let y = reach - 2 * rules::VX_C1 - LINE / 2 - k as i64 * LINE_PITCH;
        let mine = tracks(net);
        let (edge, far) = if flip {
            (cap.bottom.x0, mine.iter().map(|t| t.x0).min().unwrap())
        } else {
            (cap.bottom.x1, mine.iter().map(|t| t.x1).max().unwrap())
        };
        let landing_y = y.clamp(cap.bottom.y0 + LANDING, cap.bottom.y1 - LANDING);
        let landing = if flip {
            Rect::new(edge - LANDING, landing_y - LINE / 2, edge, landing_y + LINE / 2)
        } else {
            Rect::new(edge, landing_y - LINE / 2, edge + LANDING, landing_y + LINE / 2)
        };
        via_array(&mut top, 3, landing);
        top.rect(layers::METAL5, Rect::new(landing.x0, landing.y0.min(cap.bottom.y0), landing.x1, landing.y1));
        let jog = Rect::new(landing.x0, y.min(landing.y0), landing.x1, y.max(landing.y1));
        top.rect(layers::METAL4, jog);
        let line = if flip {
            Rect::new(far, y - LINE / 2, landing.x1, y + LINE / 2)
        } else {
            Rect::new(landing.x0, y - LINE / 2, far, y + LINE / 2)
        };
        top.rect(layers::METAL4, line);
        for t in &mine {
            via_stack(&mut top, 1, 3, Rect::new(t.x0, y - LINE / 2, t.x1, y + LINE / 2));
        }
    }

    for d in &drawn.subckt.devices {
        subckt.add(d.clone());
    }
    let _ = height;
    library
        .add(drawn.cell)
        .map_err(|e| ParamError::new("name", e.0))?;
    library.add(top).map_err(|e| ParamError::new("name", e.0))?;
    Ok(Generated {
        top: spec.name.to_string(),
        library,
        subckt,
        extracted: None,
    })
}

/// Netlist lines of one bias string, named from its node end as in the schematic (XRgp1 at gp).
fn bias_lines(subckt: &mut Subckt, string: &[Resistor], node: &str, supply: &str, spec: &Spec) {
    let count = string.len();
    // chain position i joins nodes i and i + 1, from the supply (0) to the node (count)
    let name = |i: usize| match i {
        0 => supply.to_string(),
        i if i == count => node.to_string(),
        i => format!("r{}{}", node, count - i),
    };
    for i in 0..count {
        let (low, high) = if i % 2 == 0 { (i, i + 1) } else { (i + 1, i) };
        subckt.add(
            Device::new(
                &format!("XR{}{}", node, count - i),
                &[&name(low), &name(high), "vss"],
                "rppd",
            )
            .param("w", microns(spec.bias_w))
            .param("l", microns(spec.bias_length)),
        );
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn show() {
        let mut library = Library::default();
        let a = array(&mut library, "v", Finger::new(1000, 500).unwrap(), 13).unwrap();
        println!("ring {:?} {} x {}", a.ring, a.ring.width(), a.ring.height());
        for s in &a.straps { println!("{:?}", s); }
    }

    /// doubled centroid of each device along a row pair, in pitches from the common centre, and its count
    fn centroids(rows: &[Vec<Slot>; 2]) -> Vec<(Slot, i64, [usize; 2])> {
        [Slot::Gp, Slot::Gn, Slot::Cp, Slot::Cn]
            .iter()
            .map(|&device| {
                let mut sum = 0;
                let mut counts = [0; 2];
                for (r, row) in rows.iter().enumerate() {
                    let middle = row.len() as i64 - 1;
                    for (k, &s) in row.iter().enumerate() {
                        if s == device {
                            sum += 2 * k as i64 - middle;
                            counts[r] += 1;
                        }
                    }
                }
                (device, sum, counts)
            })
            .collect()
    }

    #[test]
    fn every_device_keeps_the_common_centre() {
        for fingers in [2, 3, 4, 7, 13, 16] {
            let rows = arrangement(fingers).unwrap();
            let per_row = [fingers / 2, fingers - fingers / 2];
            for (device, sum, counts) in centroids(&rows) {
                assert_eq!(sum, 0, "{} fingers, {:?}: {:?}", fingers, device, rows);
                assert_eq!(counts, per_row, "{} fingers, {:?}", fingers, device);
            }
        }
    }

    #[test]
    fn strips_of_two_nets_never_touch() {
        let rows = arrangement(13).unwrap();
        for row in &rows {
            for pair in row.windows(2) {
                let net = |s: Slot| s.unit().map(|u| u.drain);
                if let (Some(a), Some(b)) = (net(pair[0]), net(pair[1])) {
                    assert_eq!(a, b, "{:?}", row);
                }
            }
        }
        // the narrowest balanced pair of rows for thirteen fingers reaches 15 pitches from the centre
        let longest = rows.iter().map(|r| r.len()).max().unwrap();
        assert_eq!(longest, 31);
    }

    #[test]
    fn balance_finds_a_split_or_none() {
        assert_eq!(balance(&[3, 1, 2]), Some(vec![true, false, false]));
        assert_eq!(balance(&[1, 2]), None);
        assert_eq!(balance(&[5]), None);
        assert_eq!(balance(&[2, 2]), Some(vec![true, false]));
    }

    #[test]
    fn finger_counts_out_of_reach_are_refused() {
        for fingers in [0, 1, MAX_FINGERS + 1] {
            assert_eq!(arrangement(fingers).unwrap_err().param, "fingers");
        }
        // five fingers have no balanced pair of rows within four runs
        assert_eq!(arrangement(5).unwrap_err().param, "fingers");
    }
}
