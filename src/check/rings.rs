//! Guard-ring check: every device that the circuit marks for a ring sits inside
//! a closed ring of tap Activ of its own type (p+ for an NMOS, n+ in the NWell
//! for a PMOS) that carries at least one contact. Closure is found by a flood
//! fill from the gate on the grid of the ring's own edges.

use std::collections::{BTreeSet, VecDeque};

use super::Finding;
use crate::layout::geometry::{Cell, Rect};
use crate::netlist::{Circuit, Device, DeviceKind};
use crate::pdk;

/// Gates as drawn: GatPoly over Activ.
fn gates(layout: &Cell) -> Vec<Rect> {
    let poly = layout.on_layer(pdk::GATPOLY);
    let mut found = Vec::new();
    for activ in layout.on_layer(pdk::ACTIV) {
        for strip in &poly {
            if let Some(gate) = activ.intersection(strip) {
                if !found.contains(&gate) {
                    found.push(gate);
                }
            }
        }
    }
    found
}

fn in_well(layout: &Cell, rect: &Rect) -> bool {
    layout.on_layer(pdk::NWELL).iter().any(|well| well.overlaps(rect))
}

/// Tap Activ of the type that guards the given device: Activ that no GatPoly crosses,
/// p+ out of the NWell for an NMOS, n+ in the NWell for a PMOS.
fn taps(layout: &Cell, kind: DeviceKind) -> Vec<Rect> {
    let poly = layout.on_layer(pdk::GATPOLY);
    let implant = layout.on_layer(pdk::PSD);
    layout
        .on_layer(pdk::ACTIV)
        .into_iter()
        .filter(|activ| !poly.iter().any(|strip| strip.overlaps(activ)))
        .filter(|activ| {
            let p_type = implant.iter().any(|region| region.overlaps(activ));
            let well = in_well(layout, activ);
            match kind {
                DeviceKind::Nmos => p_type && !well,
                DeviceKind::Pmos => well && !p_type,
                DeviceKind::Mim | DeviceKind::Rhigh => false,
            }
        })
        .collect()
}

/// The blocking rectangles that close around the point, or None when a path leads out.
/// Corners where two rectangles only touch count as closed.
pub fn enclosing(blocking: &[Rect], x: i32, y: i32) -> Option<Vec<Rect>> {
    let mut bounds = Rect::new(x - 1, y - 1, x + 1, y + 1);
    for rect in blocking {
        bounds = bounds.union(rect);
    }
    let bounds = bounds.grow(1000);
    let edges = |low: fn(&Rect) -> i32, high: fn(&Rect) -> i32, point: i32, outer: (i32, i32)| {
        let mut set: BTreeSet<i32> = blocking.iter().flat_map(|r| [low(r), high(r)]).collect();
        set.extend([point, point + 1, outer.0, outer.1]);
        set.into_iter().collect::<Vec<i32>>()
    };
    let xs = edges(|r| r.left, |r| r.right, x, (bounds.left, bounds.right));
    let ys = edges(|r| r.bottom, |r| r.top, y, (bounds.bottom, bounds.top));
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);

    // the blocking rectangle over each grid cell, by its centre
    let cover = |column: usize, row: usize| -> Option<usize> {
        let cx = xs[column] as i64 + xs[column + 1] as i64;
        let cy = ys[row] as i64 + ys[row + 1] as i64;
        blocking.iter().position(|r| {
            2 * r.left as i64 <= cx && cx <= 2 * r.right as i64 && 2 * r.bottom as i64 <= cy && cy <= 2 * r.top as i64
        })
    };
    let start_column = xs.iter().position(|&edge| edge == x).expect("point edge");
    let start_row = ys.iter().position(|&edge| edge == y).expect("point edge");
    if cover(start_column, start_row).is_some() {
        return None;
    }

    let mut seen = vec![false; columns * rows];
    let mut walls = BTreeSet::new();
    let mut queue = VecDeque::from([(start_column, start_row)]);
    seen[start_row * columns + start_column] = true;
    while let Some((column, row)) = queue.pop_front() {
        if column == 0 || row == 0 || column == columns - 1 || row == rows - 1 {
            return None;
        }
        for (next_column, next_row) in [(column - 1, row), (column + 1, row), (column, row - 1), (column, row + 1)] {
            let index = next_row * columns + next_column;
            if seen[index] {
                continue;
            }
            match cover(next_column, next_row) {
                Some(wall) => {
                    walls.insert(wall);
                }
                None => {
                    seen[index] = true;
                    queue.push_back((next_column, next_row));
                }
            }
        }
    }
    Some(walls.into_iter().map(|wall| blocking[wall]).collect())
}

fn describe(device: &Device) -> String {
    format!(
        "device {} ({}, W {} um, L {} um)",
        device.name,
        device.kind.model(),
        device.width as f64 / 1000.0,
        device.length as f64 / 1000.0
    )
}

pub fn check(circuit: &Circuit, layout: &Cell) -> Vec<Finding> {
    let mut findings = Vec::new();
    let mut report = |message: String| findings.push(Finding { cell: circuit.name.clone(), message });
    let drawn = gates(layout);
    let contacts = layout.on_layer(pdk::CONT);
    for device in circuit.devices.iter().filter(|device| device.guard_ring) {
        let ring_name = match device.kind {
            DeviceKind::Nmos => "p+ substrate ring",
            DeviceKind::Pmos => "n+ ring in the NWell",
            DeviceKind::Mim | DeviceKind::Rhigh => {
                report(format!("{} is marked for a guard ring, which only a MOS takes", describe(device)));
                continue;
            }
        };
        let finger_width = device.width / device.fingers as i32;
        let matching: Vec<&Rect> = drawn
            .iter()
            .filter(|gate| gate.width() == device.length && gate.height() == finger_width)
            .filter(|gate| in_well(layout, gate) == (device.kind == DeviceKind::Pmos))
            .collect();
        if matching.len() < device.fingers as usize {
            report(format!(
                "{} has {} of its {} gates in the layout",
                describe(device),
                matching.len(),
                device.fingers
            ));
            continue;
        }
        let blocking = taps(layout, device.kind);
        for gate in matching {
            let (x, y) = gate.centre();
            let at = format!("gate at ({:.3}, {:.3}) um", x as f64 / 1000.0, y as f64 / 1000.0);
            match enclosing(&blocking, x, y) {
                None => report(format!("{}: {at} has no closed {ring_name}", describe(device))),
                Some(ring) => {
                    if !contacts.iter().any(|contact| ring.iter().any(|side| side.contains(contact))) {
                        report(format!("{}: the {ring_name} around the {at} has no contact", describe(device)));
                    }
                }
            }
        }
    }
    findings
}
