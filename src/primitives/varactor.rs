use super::guard_ring::DEFAULT_WIDTH;
use super::mos_array::{self, Planned, Rows, Style};
use super::rppd_string::{join_in_series, BODY_GAP};
use super::Generated;
use crate::devices::cmim::{self, Cap};
use crate::devices::mos::{self, microns, Finger, Polarity, Unit};
use crate::devices::rppd::{self, Resistor};
use crate::devices::via::{via_array, via_stack};
use crate::devices::ParamError;
use crate::geometry::{Point, Rect, Transform};
use crate::layout::{Cell, Library};
use crate::netlist::{Device, Subckt};
use crate::tech::{layers, rules};

pub const PORTS: [&str; 6] = ["p", "n", "vtp", "vtn", "vdd", "vss"];

/// Most fingers per device that the arrangement search takes on.
pub const MAX_FINGERS: usize = 24;
/// Most runs into which a row's channel-side fingers are broken.
const MAX_RUNS: usize = 4;

/// Metal5 space between neighbouring plates (M5.f, both wider than 10 um)
const PLATE_GAP: i64 = 600;
/// width and pitch of the buses along the south edge and of the jogs to the strings
const LINE: i64 = 600;
const LINE_PITCH: i64 = 1200;
/// buses from the south edge: vtp, vtn, vss, vdd
const BUSES: [&str; 4] = ["vtp", "vtn", "vss", "vdd"];
/// from the centre line to the innermost resistor body, room for the ring's vss stub
const CENTRE_GAP: i64 = 1000;
const STUB: i64 = 400;
/// from the top bus to the lowest resistor head, and from the highest head to the first jog
const HEAD_CLEAR: i64 = 200;
const JOG_CLEAR: i64 = 300;
/// from the upper jog to the array's ring
const RING_CLEAR: i64 = 600;
/// pSD of the ring's ties beyond their Activ
const RING_IMPLANT: i64 = 100;
/// shortest run of a gate-side strap under its plate that holds the via stack
const VIA_RUN: i64 = 500;
const ARRAY_STYLE: Style = Style {
    ring_gap: 400,
    end_dummies: false,
    strap_gap: 300,
};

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
        let fits =
            |n: i64| n >= 0 && (n as usize) < suffix[i + 1].len() && suffix[i + 1][n as usize];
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
            let key = (
                a.reach().max(b.reach()),
                a.reach() + b.reach(),
                a.gaps() + b.gaps(),
            );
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
            format!(
                "no common-centroid arrangement of {} fingers found",
                fingers
            ),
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
                    left.push(if gate_signs[gate_index] {
                        Slot::Gn
                    } else {
                        Slot::Gp
                    });
                    gate_index += 1;
                    k += 1;
                }
                Kind::Channel => {
                    let slot = if run_signs[run_index] {
                        Slot::Cn
                    } else {
                        Slot::Cp
                    };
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

/// The array's straps from the rows outward, on the p side (left) and the n side (right).
const LEFT_STRAPS: [&str; 4] = ["gp", "cp", "vtp", "vtn"];
const RIGHT_STRAPS: [&str; 4] = ["gn", "cn", "vtp", "vtn"];

/// The four devices as one array of single fingers inside its substrate guard ring, in its own cell.
/// The two rows give the devices of each pair their tracks in opposite orders, so both see the same
/// neighbours over the array.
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
        let row = mos::finger_row(&mut cell, finger, Polarity::Nmos, &units, origin, false)?;
        let present = |order: [&str; 3], above: bool| -> Vec<String> {
            order
                .iter()
                .filter(|net| {
                    row.landings
                        .iter()
                        .any(|l| l.above == above && l.net == **net)
                })
                .map(|net| net.to_string())
                .collect()
        };
        // the tuning nets outermost, so a pair's outer neighbours are the same in both rows
        let (above, below) = if r % 2 == 0 {
            (["cp", "cn", "vtp"], ["gp", "gn", "vtn"])
        } else {
            (["cn", "cp", "vtp"], ["gn", "gp", "vtn"])
        };
        planned.push(Planned {
            above: present(above, true),
            below: present(below, false),
            cell,
            row,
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
            ports: RIGHT_STRAPS.to_vec(),
            left: LEFT_STRAPS.to_vec(),
            tracks_above,
            tracks_below,
            rows: planned,
        },
        ARRAY_STYLE,
    )
}

/// Heights of the parts below the array, from the south edge: the buses, the resistor bodies and the two
/// jogs (gate-side string first).
struct Stack {
    buses: Vec<(&'static str, i64)>,
    body_y: i64,
    jogs: [i64; 2],
}

impl Stack {
    fn new(bias_length: i64) -> Stack {
        let buses: Vec<(&str, i64)> = BUSES
            .iter()
            .enumerate()
            .map(|(i, net)| (*net, i as i64 * LINE_PITCH))
            .collect();
        let body_y = buses[buses.len() - 1].1 + LINE + HEAD_CLEAR + rppd::HEAD;
        let first = body_y + bias_length + rppd::HEAD + JOG_CLEAR;
        Stack {
            buses,
            body_y,
            jogs: [first, first + LINE_PITCH],
        }
    }

    fn bus(&self, net: &str, x0: i64, x1: i64) -> Rect {
        let y = self.buses.iter().find(|(n, _)| *n == net).unwrap().1;
        Rect::new(x0, y, x1, y + LINE)
    }

    /// top of the upper jog, which must stay under the lower plates
    fn top(&self) -> i64 {
        self.jogs[1] + LINE
    }
}

/// Longest bias segment whose strings and jogs fit under the lower plates of a `plate` nm plate.
pub fn longest_bias(plate: i64) -> i64 {
    let side = plate + 2 * rules::MIM_C;
    side - Stack::new(0).top()
}

/// One core's varactor: the gate-side pair (channel on vtp, gates gp and gn) and the channel-side pair
/// (channels cp and cn, gates on vtn) as one common-centroid array of single fingers in a substrate guard
/// ring, four cap_cmim plates from the collectors p and n to gp, gn, cp and cn, and a string of rppd
/// segments from each of gp and gn to vdd and from each of cp and cn to vss.
///
/// The plates stand two by two (p side west, n side east, gate-side plates north) over everything else:
/// the array under the upper plates, the strings under the lower ones and the buses along the south edge.
/// Devices, resistors and plates are a mirror image of themselves about the north-south centre line with
/// the p and n sides exchanged. The wiring is too, except where it follows the array's tracks, on which the
/// devices of a pair cannot share a height.
pub fn generate(spec: &Spec) -> Result<Generated, ParamError> {
    let finger = spec.finger()?;
    cmim::check_side("plate_um", spec.plate)?;
    rppd::check_size(spec.bias_w, spec.bias_length).map_err(|e| {
        let param = if e.param == "w" {
            "bias_w_um"
        } else {
            "bias_length_um"
        };
        ParamError::new(param, e.reason)
    })?;
    if spec.bias_segments % 2 == 0 {
        return Err(ParamError::new(
            "bias_segments",
            format!(
                "must be odd, so that each string ends at the top, got {}",
                spec.bias_segments
            ),
        ));
    }
    if spec.bias_length > longest_bias(spec.plate) {
        return Err(ParamError::new(
            "bias_length_um",
            format!(
                "strings of {} nm segments do not fit under a {} nm plate, at most {} nm",
                spec.bias_length,
                spec.plate,
                longest_bias(spec.plate)
            ),
        ));
    }

    let mut library = Library::default();
    let drawn = array(&mut library, spec.name, finger, spec.fingers)?;
    let mut top = Cell::new(spec.name);
    let mut subckt = Subckt::new(spec.name, &PORTS);
    let mirror = |r: Rect| Rect::new(-r.x1, r.y0, -r.x0, r.y1);

    // frame: the array as high as the upper plates allow, but clear of the jogs
    let side = spec.plate + 2 * rules::MIM_C;
    let upper_y = side + PLATE_GAP;
    let stack = Stack::new(spec.bias_length);
    let ring_y =
        (stack.top() + RING_CLEAR).max(upper_y + side - drawn.ring.height() - RING_IMPLANT);
    let place = Transform::translate(0, ring_y - drawn.ring.y0);
    top.place(&drawn.cell.name, place);
    let ring = place.apply_rect(&drawn.ring);
    let left_strap = |net: &str| {
        let (_, r) = drawn.left_straps.iter().find(|(n, _)| n == net).unwrap();
        place.apply_rect(r)
    };
    let right_strap = |net: &str| {
        let (_, r) = drawn.straps.iter().find(|(n, _)| n == net).unwrap();
        place.apply_rect(r)
    };

    // plates
    let half = side + PLATE_GAP / 2;
    let mim = |y: i64| {
        let x0 = -half + rules::MIM_C;
        Rect::new(
            x0,
            y + rules::MIM_C,
            x0 + spec.plate,
            y + rules::MIM_C + spec.plate,
        )
    };
    let plates: [(&str, &str, Rect); 4] = [
        ("p", "gp", mim(upper_y)),
        ("n", "gn", mirror(mim(upper_y))),
        ("p", "cp", mim(0)),
        ("n", "cn", mirror(mim(0))),
    ];
    let caps: Vec<Cap> = plates
        .iter()
        .map(|(_, _, m)| cmim::draw(&mut top, *m))
        .collect();
    for ((plus, minus, _), cap) in plates.iter().zip(&caps) {
        subckt.add(cap.device(&format!("XC{}", minus), plus, minus));
    }

    // strings, each from its supply end nearest the centre line: channel side inner, gate side outer
    let count = spec.bias_segments;
    let pitch = spec.bias_w + BODY_GAP;
    let west_x = |slot: usize| -(CENTRE_GAP + spec.bias_w + slot as i64 * pitch);
    let string = |top: &mut Cell, first: usize, east: bool| -> Vec<Resistor> {
        (first..first + count)
            .map(|slot| {
                let x = if east {
                    -west_x(slot) - spec.bias_w
                } else {
                    west_x(slot)
                };
                rppd::draw(top, x, stack.body_y, spec.bias_w, spec.bias_length)
            })
            .collect()
    };
    let strings = [
        ("gp", "vdd", string(&mut top, count, false)),
        ("cp", "vss", string(&mut top, 0, false)),
        ("gn", "vdd", string(&mut top, count, true)),
        ("cn", "vss", string(&mut top, 0, true)),
    ];

    // buses from the outermost strap on one side to that on the other
    let outer = left_strap(LEFT_STRAPS[LEFT_STRAPS.len() - 1]);
    let bus = |net: &str| stack.bus(net, outer.x0, -outer.x0);
    for net in BUSES {
        top.rect(layers::METAL2, bus(net));
        top.label(layers::METAL2.label(), net, bus(net).center());
    }

    // supply ends down to their buses, node ends up to a jog that meets the strap of the same net
    for (net, supply, segments) in &strings {
        join_in_series(&mut top, segments);
        bias_lines(&mut subckt, segments, net, supply, spec);
        let foot = segments[0].low;
        let landing = Rect::new(foot.x0, bus(supply).y0, foot.x1, bus(supply).y1);
        top.rect(
            layers::METAL1,
            Rect::new(foot.x0, landing.y0, foot.x1, foot.y1),
        );
        via_array(&mut top, 0, landing);

        let head = segments[count - 1].high;
        let gate_side = net.starts_with('g');
        let y = stack.jogs[if gate_side { 0 } else { 1 }];
        let east = head.x0 > 0;
        let strap = if east {
            right_strap(net)
        } else {
            left_strap(net)
        };
        let jog = Rect::new(strap.x0.min(head.x0), y, strap.x1.max(head.x1), y + LINE);
        top.rect(layers::METAL2, jog);
        top.rect(layers::METAL1, Rect::new(head.x0, head.y0, head.x1, jog.y1));
        via_array(&mut top, 0, Rect::new(head.x0, jog.y0, head.x1, jog.y1));
        top.rect(
            layers::METAL3,
            Rect::new(strap.x0, jog.y0, strap.x1, strap.y1),
        );
        let crossing = Rect::new(strap.x0, jog.y0, strap.x1, jog.y1);
        if gate_side {
            // the gate-side plate lands on its strap where the strap runs under it
            via_array(&mut top, 1, crossing);
            let under = Rect::new(
                strap.x0,
                strap.y0.max(upper_y + rules::MIM_C),
                strap.x1,
                strap.y1,
            );
            if under.height() < VIA_RUN {
                return Err(ParamError::new(
                    "fingers",
                    format!(
                        "the {} strap runs only {} nm under its plate",
                        net,
                        under.height()
                    ),
                ));
            }
            via_stack(&mut top, 2, 4, under);
        } else {
            via_stack(&mut top, 1, 4, crossing);
        }
    }

    // tuning straps down to their buses on both sides
    for net in ["vtp", "vtn"] {
        for strap in [left_strap(net), right_strap(net)] {
            let b = bus(net);
            top.rect(
                layers::METAL3,
                Rect::new(strap.x0, b.y0, strap.x1, strap.y1),
            );
            via_array(&mut top, 1, Rect::new(strap.x0, b.y0, strap.x1, b.y1));
        }
    }

    // the ring's lower arm down the centre line to vss
    let vss = bus("vss");
    top.rect(
        layers::METAL1,
        Rect::new(-STUB / 2, vss.y0, STUB / 2, ring.y0 + DEFAULT_WIDTH),
    );
    via_array(&mut top, 0, Rect::new(-STUB / 2, vss.y0, STUB / 2, vss.y1));

    // collectors on TopMetal1 out to the west and east edges
    let west = [
        -half,
        ring.x0,
        outer.x0,
        strings[0].2[count - 1].extent().x0,
    ]
    .into_iter()
    .min()
    .unwrap();
    let p_side = Rect::new(west, caps[2].top.y0, caps[0].top.x1, caps[0].top.y1);
    top.rect(layers::TOPMETAL1, p_side);
    top.rect(layers::TOPMETAL1, mirror(p_side));
    let pin = |r: Rect, x: i64| Point::new(x, (r.y0 + r.y1) / 2);
    top.label(
        layers::TOPMETAL1.label(),
        "p",
        pin(p_side, west + rules::TM1_A / 2),
    );
    top.label(
        layers::TOPMETAL1.label(),
        "n",
        pin(p_side, -west - rules::TM1_A / 2),
    );

    for d in &drawn.subckt.devices {
        subckt.add(d.clone());
    }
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

    fn schematic() -> Spec<'static> {
        Spec {
            name: "v",
            w: 13_000,
            l: 500,
            fingers: 13,
            plate: 18_000,
            bias_w: 500,
            bias_length: 6390,
            bias_segments: 5,
        }
    }

    fn centroid_report(g: &Generated) -> crate::checks::centroid::Report {
        use crate::checks::centroid::{check, DeviceKind, Spec as Held};
        let flat = g.library.flatten(&g.top).unwrap();
        check(
            &flat,
            &Held::new(DeviceKind::Mos, &["gp", "gn", "cp", "cn"]),
        )
        .unwrap()
    }

    #[test]
    fn drawn_devices_share_one_centre_at_both_sizes() {
        let larger = Spec {
            w: 18_200,
            fingers: 14,
            plate: 21_300,
            ..schematic()
        };
        for spec in [schematic(), larger] {
            let g = generate(&spec).unwrap();
            let report = centroid_report(&g);
            assert!(report.passed(), "{}", report);
            assert_eq!(report.dummies, 0);
            assert!(report.devices.iter().all(|d| d.units == spec.fingers));
        }
    }

    #[test]
    fn netlist_holds_the_schematic_devices() {
        let spec = schematic();
        let g = generate(&spec).unwrap();
        assert_eq!(g.subckt.ports, PORTS);
        assert_eq!(g.subckt.count("cap_cmim"), 4);
        assert_eq!(g.subckt.count("rppd"), 20);
        for d in g.subckt.devices.iter().filter(|d| d.model == "cap_cmim") {
            assert_eq!(d.params[0].1, "18u");
            assert_eq!(d.params[1].1, "18u");
        }
        for (gate, channel) in [("gp", "vtp"), ("gn", "vtp"), ("vtn", "cp"), ("vtn", "cn")] {
            let fingers: Vec<&Device> = g
                .subckt
                .devices
                .iter()
                .filter(|d| d.model == "sg13_lv_nmos" && d.nodes == [channel, gate, channel, "vss"])
                .collect();
            assert_eq!(fingers.len(), 13, "{} {}", gate, channel);
        }
        for (node, supply) in [("gp", "vdd"), ("gn", "vdd"), ("cp", "vss"), ("cn", "vss")] {
            let ends = |net: &str| {
                g.subckt
                    .devices
                    .iter()
                    .filter(|d| d.name.starts_with(&format!("XR{}", node)))
                    .filter(|d| d.nodes[..2].contains(&net.to_string()))
                    .count()
            };
            assert_eq!((ends(node), ends(supply)), (1, 1), "{}", node);
        }
    }

    #[test]
    fn devices_and_plates_are_their_own_mirror_image() {
        let g = generate(&schematic()).unwrap();
        let flat = g.library.flatten(&g.top).unwrap();
        // the wiring follows the array's tracks, where gp and gn (cp and cn) cannot share a height
        let drawn = [
            layers::ACTIV,
            layers::GATPOLY,
            layers::POLYRES,
            layers::MIM,
            layers::TOPMETAL1,
        ];
        for layer in drawn {
            let mut shapes: Vec<Rect> = flat.on(layer).iter().map(|p| p.bbox().unwrap()).collect();
            let mut mirrored: Vec<Rect> = shapes
                .iter()
                .map(|r| Rect::new(-r.x1, r.y0, -r.x0, r.y1))
                .collect();
            let key = |r: &Rect| (r.x0, r.y0, r.x1, r.y1);
            shapes.sort_by_key(key);
            mirrored.sort_by_key(key);
            assert_eq!(shapes, mirrored, "layer {:?}", layer);
        }
    }

    #[test]
    fn sizes_out_of_reach_are_refused() {
        let refused = |spec: Spec| generate(&spec).unwrap_err().param;
        assert_eq!(
            refused(Spec {
                w: 13_005,
                ..schematic()
            }),
            "w_um"
        );
        assert_eq!(
            refused(Spec {
                fingers: 0,
                ..schematic()
            }),
            "w_um"
        );
        assert_eq!(
            refused(Spec {
                fingers: 5,
                w: 5000,
                ..schematic()
            }),
            "fingers"
        );
        assert_eq!(
            refused(Spec {
                fingers: MAX_FINGERS + 1,
                w: 25_000,
                ..schematic()
            }),
            "fingers"
        );
        assert_eq!(
            refused(Spec {
                plate: 1995,
                ..schematic()
            }),
            "plate_um"
        );
        assert_eq!(
            refused(Spec {
                plate: 75_005,
                ..schematic()
            }),
            "plate_um"
        );
        assert_eq!(
            refused(Spec {
                bias_w: 490,
                ..schematic()
            }),
            "bias_w_um"
        );
        assert_eq!(
            refused(Spec {
                bias_segments: 4,
                ..schematic()
            }),
            "bias_segments"
        );
        assert_eq!(
            refused(Spec {
                bias_segments: 0,
                ..schematic()
            }),
            "bias_segments"
        );

        // the longest string that fits under the lower plates, and one grid step more
        let room = longest_bias(18_000);
        assert!(generate(&Spec {
            bias_length: room,
            ..schematic()
        })
        .is_ok());
        assert_eq!(
            refused(Spec {
                bias_length: room + 5,
                ..schematic()
            }),
            "bias_length_um"
        );
    }
}
