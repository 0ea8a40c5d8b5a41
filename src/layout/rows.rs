//! The row generator: fingers of one polarity and one length on shared Activ, each a
//! device's by the floorplan's pattern, with a dummy on the rail at each end. Each finger
//! is turned so that it shares a source or drain column with its neighbour where their
//! nets agree, and the Activ breaks where they do not. Gates and every column off the
//! rail go down on Metal1 stubs to one Metal2 track per net under the row; the rail's
//! columns go up to a tap band, or to the top side of a guard ring, under the rail's track.

use super::cells::{pin, RING_CLEARANCE};
use super::geometry::{Cell, Rect};
use super::primitives::{self, Polarity};
use crate::netlist::{Circuit, Device, DeviceKind};
use crate::pdk;

/// Track grid of the router: Metal2 centres on multiples of this from the row's origin.
pub const TRACK_PITCH: i32 = 600;
pub const TRACK_WIDTH: i32 = 300;
/// Centre of the track nearest the row.
pub const FIRST_TRACK: i32 = -1200;
/// Gate contact under the Activ, as in the MOS primitive.
const GATE_CONTACT_TOP: i32 = -primitives::GATE_CONTACT_GAP;
/// Metal1 around a gate contact: the contact and 90 nm on each side, as in the MOS primitive.
const PAD: i32 = pdk::CNT_A + 180;
/// Metal1 stub width, wide enough for a Via1.
const STUB: i32 = primitives::STRIP_WIDTH;
/// Column centre to column centre across a break in the Activ: each column's contact
/// and Activ enclosure, and the Act.b space.
pub const BREAK: i32 = 2 * (pdk::CNT_A / 2 + pdk::CNT_C) + pdk::ACT_B;
/// The least gate pitch: a stub passing between two gate pads keeps M1.b from both.
pub const PITCH_LEAST: i32 = 2 * (PAD / 2 + STUB / 2 + pdk::M1_B);
/// Activ top to the tap band: the PMOS gate's pSD.i1 enclosure and pSD.d1 to the n+
/// tap, or pSD.j1 from the NMOS gate to the p+ tap's implant, with room to spare.
const TAP_GAP: i32 = 500;
/// Stub end below its via, at least V1.c1.
const STUB_END: i32 = 150;
/// Pitch of the Via1s along a rail track.
const RAIL_VIA_STEP: i32 = 1200;
/// Track ends past the devices, tap or ring: the NWell's NW.e1 enclosure.
const TRACK_OVERHANG: i32 = pdk::NW_E1;

/// The gate pitch of a row of this length.
pub fn pitch(length: i32) -> i32 {
    let mut pitch = primitives::min_pitch(length).max(PITCH_LEAST);
    // gates on the grid: the pitch less the length is an even number of grid steps
    while (pitch - length) % (2 * pdk::GRID) != 0 {
        pitch += pdk::GRID;
    }
    pitch
}

/// One finger as placed: its device (None for a dummy), nets on its left and right
/// columns and its gate.
#[derive(Clone, Debug, PartialEq)]
pub struct Placed {
    pub device: Option<String>,
    pub left: String,
    pub right: String,
    pub gate: Rect,
}

/// A drawn row and where its parts went.
pub struct Row {
    pub cell: Cell,
    pub fingers: Vec<Placed>,
    /// Each net with the y of its Metal2 track.
    pub tracks: Vec<(String, i32)>,
    /// The guard ring's outer edge, for a ringed row.
    pub ring: Option<Rect>,
}

struct Finger {
    device: Option<String>,
    source: String,
    drain: String,
    gate: String,
    width: i32,
}

impl Finger {
    /// Left and right nets with the source on the left (0) or on the right (1).
    fn sides(&self, turn: usize) -> (&str, &str) {
        if turn == 0 {
            (&self.source, &self.drain)
        } else {
            (&self.drain, &self.source)
        }
    }
}

/// Whether the Activ breaks between two neighbours turned this way.
fn breaks(left: &Finger, left_turn: usize, right: &Finger, right_turn: usize) -> bool {
    left.width != right.width || left.sides(left_turn).1 != right.sides(right_turn).0
}

/// Turn each finger so that the row breaks as seldom as it can; on a tie the source goes left.
/// A pattern that reads the same from both ends is turned as its own mirror image, so that
/// its breaks, and with them its fingers, lie symmetric about the row's centre.
fn turns(fingers: &[Finger]) -> Vec<usize> {
    let count = fingers.len();
    let mirrored = (0..count).all(|index| fingers[index].device == fingers[count - 1 - index].device);
    // the fingers chosen freely: all, or the left half with the middle one
    let free = if mirrored { count.div_ceil(2) } else { count };
    let weight = if mirrored { 2 } else { 1 };
    let mut cost = vec![[0usize; 2]; free];
    let mut from = vec![[0usize; 2]; free];
    let last_paired = if mirrored && count % 2 == 1 { free - 1 } else { free };
    for index in 1..last_paired {
        for turn in 0..2 {
            let options = (0..2).map(|before| {
                cost[index - 1][before] + weight * breaks(&fingers[index - 1], before, &fingers[index], turn) as usize
            });
            let (best, value) = options.enumerate().min_by_key(|&(before, value)| (value, before)).expect("two turns");
            cost[index][turn] = value;
            from[index][turn] = best;
        }
    }

    // the ends: the last finger, the break across the centre, or the middle finger's two breaks
    let mut chosen = vec![0; count];
    if !mirrored || count.is_multiple_of(2) {
        let end_cost = |turn: usize| {
            let centre = if mirrored { breaks(&fingers[free - 1], turn, &fingers[free], 1 - turn) as usize } else { 0 };
            cost[free - 1][turn] + centre
        };
        let mut turn = if end_cost(1) < end_cost(0) { 1 } else { 0 };
        for index in (0..free).rev() {
            chosen[index] = turn;
            turn = from[index][turn];
        }
    } else {
        let middle = free - 1;
        let total = |before: usize, turn: usize| {
            cost[middle - 1][before]
                + breaks(&fingers[middle - 1], before, &fingers[middle], turn) as usize
                + breaks(&fingers[middle], turn, &fingers[middle + 1], 1 - before) as usize
        };
        let (before, turn) = [(0, 0), (1, 0), (0, 1), (1, 1)]
            .into_iter()
            .min_by_key(|&(before, turn)| (total(before, turn), turn, before))
            .expect("four choices");
        chosen[middle] = turn;
        let mut turn = before;
        for index in (0..middle).rev() {
            chosen[index] = turn;
            turn = from[index][turn];
        }
    }
    if mirrored {
        for index in 0..count / 2 {
            chosen[count - 1 - index] = 1 - chosen[index];
        }
    }
    chosen
}

fn finger_width(device: &Device) -> i32 {
    assert!(
        device.width % device.fingers as i32 == 0,
        "{}: {} nm does not split into {} fingers on the grid",
        device.name,
        device.width,
        device.fingers
    );
    device.width / device.fingers as i32
}

/// Round up to the next multiple of the track pitch.
fn on_grid(y: i32) -> i32 {
    (y as f64 / TRACK_PITCH as f64).ceil() as i32 * TRACK_PITCH
}

/// Draw a row of the circuit's devices in the given finger order (None for a dummy, at
/// both ends), optionally alone in a closed guard ring. The circuit's last port is the rail.
pub fn draw(circuit: &Circuit, order: &[Option<String>], ring: bool) -> Row {
    let rail = circuit.ports.last().expect("a row has ports").clone();
    let first = circuit.device(order.iter().flatten().next().expect("a row has a device"));
    let (kind, length) = (first.kind, first.length);
    let polarity = match kind {
        DeviceKind::Nmos => Polarity::N,
        DeviceKind::Pmos => Polarity::P,
        _ => panic!("{}: a row holds MOS devices", circuit.name),
    };
    let tap_polarity = if polarity == Polarity::P { Polarity::N } else { Polarity::P };
    assert!(order.len() >= 3 && order[0].is_none() && order[order.len() - 1].is_none(), "{}: a dummy at each end", circuit.name);

    // fingers with their nets; a dummy takes its neighbour's width
    let mut fingers: Vec<Finger> = Vec::new();
    for (index, entry) in order.iter().enumerate() {
        fingers.push(match entry {
            Some(name) => {
                let device = circuit.device(name);
                assert!(device.kind == kind && device.length == length, "{}: {name} is not of the row's polarity and length", circuit.name);
                assert!(device.terminals[1] != rail, "{}: {name} has its gate on the rail", circuit.name);
                Finger {
                    device: Some(name.clone()),
                    source: device.terminals[2].clone(),
                    drain: device.terminals[0].clone(),
                    gate: device.terminals[1].clone(),
                    width: finger_width(device),
                }
            }
            None => {
                let neighbour = if index == 0 { &order[1] } else { &order[index - 1] };
                let name = neighbour.as_ref().expect("a dummy sits beside a device");
                Finger { device: None, source: rail.clone(), drain: rail.clone(), gate: rail.clone(), width: finger_width(circuit.device(name)) }
            }
        });
    }
    let turn = turns(&fingers);
    let pitch = pitch(length);
    let contact_to_gate = (pitch - length) / 2 - pdk::CNT_A / 2;
    let mut cell = Cell::new(&circuit.name);

    // columns and Activ, left to right
    struct Column {
        x: i32,
        net: String,
        width: i32,
    }
    let edge = pdk::CNT_A / 2 + pdk::CNT_C;
    let mut columns: Vec<Column> = Vec::new();
    let mut segments: Vec<Rect> = Vec::new();
    let mut placed = Vec::new();
    let mut x = edge;
    let mut segment_left = 0;
    for (index, finger) in fingers.iter().enumerate() {
        let (left, right) = finger.sides(turn[index]);
        if index == 0 || breaks(&fingers[index - 1], turn[index - 1], finger, turn[index]) {
            if index > 0 {
                let end = columns.last().expect("a column before").x + edge;
                segments.push(Rect::new(segment_left, 0, end, fingers[index - 1].width));
                x = end + pdk::ACT_B + edge;
            }
            segment_left = x - edge;
            columns.push(Column { x, net: left.to_string(), width: finger.width });
        }
        let gate_left = x + pdk::CNT_A / 2 + contact_to_gate;
        let gate = Rect::new(gate_left, 0, gate_left + length, finger.width);
        placed.push(Placed { device: finger.device.clone(), left: left.to_string(), right: right.to_string(), gate });
        x += pitch;
        columns.push(Column { x, net: right.to_string(), width: finger.width });
    }
    let end = columns.last().expect("columns").x + edge;
    segments.push(Rect::new(segment_left, 0, end, fingers[fingers.len() - 1].width));
    for segment in &segments {
        cell.add(pdk::ACTIV, *segment);
    }
    let widest = segments.iter().map(Rect::height).max().expect("segments");

    // tracks: every net but the rail, in the circuit's port order
    let tracks: Vec<(String, i32)> = circuit.ports[..circuit.ports.len() - 1]
        .iter()
        .enumerate()
        .map(|(index, net)| (net.clone(), FIRST_TRACK - index as i32 * TRACK_PITCH))
        .collect();
    let track_y = |net: &str| -> i32 {
        tracks.iter().find(|(name, _)| name == net).unwrap_or_else(|| panic!("{}: net {net} is no port", circuit.name)).1
    };
    let mut vias: Vec<(i32, i32)> = Vec::new();

    // gates: poly, a contact under the Activ and a pad; a device's gate goes down to its track
    let contact_bottom = GATE_CONTACT_TOP - pdk::CNT_A;
    let mut pads = Vec::new();
    for (finger, place) in fingers.iter().zip(&placed) {
        let gate = place.gate;
        cell.add(pdk::GATPOLY, Rect::new(gate.left, contact_bottom - pdk::CNT_D, gate.right, gate.top + pdk::GAT_C));
        let centre = (gate.left + gate.right) / 2;
        cell.add(pdk::CONT, Rect::new(centre - pdk::CNT_A / 2, contact_bottom, centre + pdk::CNT_A / 2, GATE_CONTACT_TOP));
        let pad = Rect::centred(centre, (contact_bottom + GATE_CONTACT_TOP) / 2, PAD, PAD);
        cell.add(pdk::METAL1, pad);
        pads.push(pad);
        if finger.device.is_some() {
            let y = track_y(&finger.gate);
            cell.add(pdk::METAL1, Rect::new(centre - STUB / 2, y - STUB_END, centre + STUB / 2, pad.bottom));
            vias.push((centre, y));
        }
    }

    // columns: contacts and a strip; a net other than the rail goes down to its track
    let mut strips = Vec::new();
    let mut rail_strips = Vec::new();
    for column in &columns {
        let rows = primitives::cuts_along(pdk::CNT_C, column.width - pdk::CNT_C, pdk::CNT_A, pdk::CNT_B);
        assert!(!rows.is_empty(), "{}: a finger {} nm wide takes no contact", circuit.name, column.width);
        for &y in &rows {
            cell.add(pdk::CONT, Rect::new(column.x - pdk::CNT_A / 2, y, column.x + pdk::CNT_A / 2, y + pdk::CNT_A));
        }
        let strip = Rect::new(column.x - STUB / 2, rows[0] - pdk::M1_C1, column.x + STUB / 2, rows[rows.len() - 1] + pdk::CNT_A + pdk::M1_C1);
        if column.net == rail {
            rail_strips.push(strip);
        } else {
            let y = track_y(&column.net);
            cell.add(pdk::METAL1, Rect::new(strip.left, y - STUB_END, strip.right, strip.top));
            vias.push((column.x, y));
        }
        strips.push(strip);
    }

    // each dummy's gate pad joins its outer column, which is on the rail
    for (index, outer) in [(0, 0), (fingers.len() - 1, columns.len() - 1)] {
        let (pad, strip) = (pads[index], strips[outer]);
        cell.add(pdk::METAL1, Rect::new(strip.left, pad.bottom, strip.right, strip.bottom));
        cell.add(pdk::METAL1, Rect::new(strip.left.min(pad.left), pad.bottom, strip.right.max(pad.right), pad.top));
    }

    // implant of a PMOS row over its Activ and gates
    if polarity == Polarity::P {
        let poly = cell.bbox_of(&[pdk::GATPOLY]).expect("gates drawn");
        let activ = cell.bbox_of(&[pdk::ACTIV]).expect("Activ drawn");
        cell.add(pdk::PSD, activ.grow(pdk::PSD_I1).union(&poly.grow(pdk::CNT_D)));
    }

    // the rail: a tap band above the row, or a closed ring around it and its tracks
    let activ = cell.bbox_of(&[pdk::ACTIV]).expect("Activ drawn");
    let (band, ring_outer) = if ring {
        let mut inner = cell.bbox_of(&[pdk::ACTIV, pdk::GATPOLY, pdk::METAL1, pdk::PSD]).expect("row drawn").grow(RING_CLEARANCE);
        // the top side's centre on the track grid
        inner.top = on_grid(inner.top + primitives::RING_WIDTH / 2) - primitives::RING_WIDTH / 2;
        let outer = primitives::guard_ring(&mut cell, tap_polarity, inner);
        (Rect::new(outer.left, inner.top, outer.right, outer.top), Some(outer))
    } else {
        let centre = on_grid(widest + TAP_GAP + primitives::RING_WIDTH / 2);
        let band = Rect::new(activ.left, centre - primitives::RING_WIDTH / 2, activ.right, centre + primitives::RING_WIDTH / 2);
        primitives::tap(&mut cell, tap_polarity, band);
        (band, None)
    };
    for strip in &rail_strips {
        cell.add(pdk::METAL1, Rect::new(strip.left, strip.bottom, strip.right, band.top));
    }
    let rail_y = band.centre().1;

    // Metal2 tracks across the whole cell, with their vias and pins
    let extent = ring_outer.unwrap_or(activ.union(&band));
    let (left, right) = (extent.left - TRACK_OVERHANG, extent.right + TRACK_OVERHANG);
    let mut all_tracks = tracks.clone();
    all_tracks.push((rail.clone(), rail_y));
    for (net, y) in &all_tracks {
        cell.add(pdk::METAL2, Rect::new(left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2));
        pin(&mut cell, pdk::METAL2, net, left + TRACK_WIDTH / 2, *y, TRACK_WIDTH);
    }
    for x in primitives::cuts_along(band.left + pdk::VN_A, band.right - pdk::VN_A, pdk::VN_A, RAIL_VIA_STEP - pdk::VN_A) {
        vias.push((x + pdk::VN_A / 2, rail_y));
    }
    for (x, y) in vias {
        cell.add(pdk::VIA1, Rect::centred(x, y, pdk::VN_A, pdk::VN_A));
    }

    // NWell of a PMOS row, and thick oxide over the whole cell
    if polarity == Polarity::P {
        let well = match ring_outer {
            Some(outer) => outer.grow(pdk::NW_E1),
            None => activ.union(&band).grow(pdk::NW_C1.max(pdk::NW_E1)),
        };
        cell.add(pdk::NWELL, well);
    }
    let whole = cell.bbox();
    cell.add(pdk::THICK_GATE_OX, whole.grow(pdk::TGO_C));
    Row { cell, fingers: placed, tracks: all_tracks, ring: ring_outer }
}

