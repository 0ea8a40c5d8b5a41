//! Matched-group check: the devices of each matched group have their centroids within
//! 10 nm of each other in both axes. Every finger is read from the GDS alone, as GatPoly
//! over Activ whose gate and two sides are followed through contacts, Metal1, Via1 and
//! Metal2 to pin labels, and given to the device with those three nets. A finger that no
//! device owns, a wrong finger count or a net that reaches no pin is a finding too.

use std::collections::BTreeSet;

use super::Finding;
use crate::layout::geometry::{Cell, Rect};
use crate::netlist::Circuit;
use crate::pdk;

/// The largest distance between two centroids of a matched group, in each axis, nm.
pub const TOLERANCE_NM: f64 = 10.0;

/// Shapes joined into nets by a union-find over Metal1, Metal2 and GatPoly.
struct Nets {
    shapes: Vec<(pdk::Layer, Rect)>,
    parent: Vec<usize>,
}

impl Nets {
    fn find(&mut self, index: usize) -> usize {
        let mut root = index;
        while self.parent[root] != root {
            root = self.parent[root];
        }
        let mut at = index;
        while self.parent[at] != root {
            let next = self.parent[at];
            self.parent[at] = root;
            at = next;
        }
        root
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }

    fn on(&self, layer: pdk::Layer) -> impl Iterator<Item = (usize, &Rect)> {
        self.shapes.iter().enumerate().filter(move |(_, (l, _))| *l == layer).map(|(index, (_, rect))| (index, rect))
    }
}

/// Whether two rectangles share area or a stretch of edge.
fn touch(a: &Rect, b: &Rect) -> bool {
    let x = a.right.min(b.right) - a.left.max(b.left);
    let y = a.top.min(b.top) - a.bottom.max(b.bottom);
    x >= 0 && y >= 0 && (x > 0 || y > 0)
}

/// The nets of a layout: each conductor shape's group, and the pin names on each group.
fn nets(layout: &Cell) -> (Nets, Vec<(usize, String)>) {
    let conductors = [pdk::METAL1, pdk::METAL2, pdk::GATPOLY];
    let shapes: Vec<(pdk::Layer, Rect)> =
        layout.shapes.iter().filter(|shape| conductors.contains(&shape.layer)).map(|shape| (shape.layer, shape.rect)).collect();
    let count = shapes.len();
    let mut nets = Nets { shapes, parent: (0..count).collect() };

    // within each layer
    for layer in conductors {
        let members: Vec<(usize, Rect)> = nets.on(layer).map(|(index, rect)| (index, *rect)).collect();
        for (position, (a, rect_a)) in members.iter().enumerate() {
            for (b, rect_b) in &members[position + 1..] {
                if touch(rect_a, rect_b) {
                    nets.join(*a, *b);
                }
            }
        }
    }

    // Via1 joins Metal1 to Metal2; a contact off the Activ joins poly to Metal1
    let activ = layout.on_layer(pdk::ACTIV);
    let mut joins: Vec<(pdk::Layer, pdk::Layer, Rect)> =
        layout.on_layer(pdk::VIA1).into_iter().map(|cut| (pdk::METAL1, pdk::METAL2, cut)).collect();
    for cut in layout.on_layer(pdk::CONT) {
        if !activ.iter().any(|region| region.overlaps(&cut)) {
            joins.push((pdk::GATPOLY, pdk::METAL1, cut));
        }
    }
    for (lower, upper, cut) in joins {
        let below: Vec<usize> = nets.on(lower).filter(|(_, rect)| rect.contains(&cut)).map(|(index, _)| index).collect();
        let above: Vec<usize> = nets.on(upper).filter(|(_, rect)| rect.contains(&cut)).map(|(index, _)| index).collect();
        for a in &below {
            for b in &above {
                nets.join(*a, *b);
            }
        }
    }

    // pin labels on Metal1 and Metal2
    let mut names = Vec::new();
    for label in &layout.labels {
        let metal = if label.layer == pdk::pin_layer(pdk::METAL1) {
            pdk::METAL1
        } else if label.layer == pdk::pin_layer(pdk::METAL2) {
            pdk::METAL2
        } else {
            continue;
        };
        let point = Rect { left: label.x, bottom: label.y, right: label.x, top: label.y };
        let under: Vec<usize> = nets.on(metal).filter(|(_, rect)| rect.contains(&point)).map(|(index, _)| index).collect();
        for index in under {
            let root = nets.find(index);
            names.push((root, label.text.clone()));
        }
    }
    (nets, names)
}

/// A finger as read from the GDS.
#[derive(Clone, Debug, PartialEq)]
pub struct Finger {
    pub gate: Rect,
    pub gate_net: String,
    pub sides: [String; 2],
}

fn at(rect: &Rect) -> String {
    let (x, y) = rect.centre();
    format!("({:.3}, {:.3}) um", x as f64 / 1000.0, y as f64 / 1000.0)
}

/// Every gate of the layout with its three nets, or the reasons they cannot be named.
pub fn fingers(layout: &Cell) -> Result<Vec<Finger>, Vec<String>> {
    let (mut nets, names) = nets(layout);
    let mut problems = Vec::new();

    // the name of a group, and one finding per group with two names
    let mut named: Vec<(usize, BTreeSet<String>)> = Vec::new();
    for (root, name) in names {
        match named.iter_mut().find(|(known, _)| *known == root) {
            Some((_, set)) => {
                set.insert(name);
            }
            None => named.push((root, BTreeSet::from([name]))),
        }
    }
    for (_, set) in &named {
        if set.len() > 1 {
            problems.push(format!("pins {} are joined in one net", set.iter().cloned().collect::<Vec<_>>().join(" and ")));
        }
    }
    let net_of = |index: usize, nets: &mut Nets| -> Option<String> {
        let root = nets.find(index);
        named.iter().find(|(known, _)| *known == root).map(|(_, set)| set.iter().next().expect("a name").clone())
    };

    let contacts = layout.on_layer(pdk::CONT);
    let activ_all = layout.on_layer(pdk::ACTIV);
    let off_activ: Vec<Rect> =
        contacts.iter().filter(|contact| !activ_all.iter().any(|region| region.overlaps(contact))).copied().collect();
    let poly: Vec<(usize, Rect)> = nets.on(pdk::GATPOLY).map(|(index, rect)| (index, *rect)).collect();
    let metal1: Vec<(usize, Rect)> = nets.on(pdk::METAL1).map(|(index, rect)| (index, *rect)).collect();
    let mut found = Vec::new();
    for activ in activ_all.iter() {
        let mut gates: Vec<(usize, Rect)> =
            poly.iter().filter_map(|(index, strip)| activ.intersection(strip).map(|gate| (*index, gate))).collect();
        gates.sort_by_key(|(_, gate)| gate.left);
        for (position, (poly_index, gate)) in gates.iter().enumerate() {
            // sides: the Activ from this gate to the next one or to the Activ's end
            let left_end = if position == 0 { activ.left } else { gates[position - 1].1.right };
            let right_end = if position + 1 == gates.len() { activ.right } else { gates[position + 1].1.left };
            let regions = [
                Rect { left: left_end, bottom: activ.bottom, right: gate.left, top: activ.top },
                Rect { left: gate.right, bottom: activ.bottom, right: right_end, top: activ.top },
            ];
            let mut sides = Vec::new();
            for region in regions {
                let mut side_nets = BTreeSet::new();
                for contact in contacts.iter().filter(|contact| region.contains(contact)) {
                    for (index, _) in metal1.iter().filter(|(_, rect)| rect.contains(contact)) {
                        side_nets.insert(net_of(*index, &mut nets).unwrap_or_default());
                    }
                }
                match side_nets.len() {
                    1 if !side_nets.contains("") => sides.push(side_nets.into_iter().next().expect("one net")),
                    0 => problems.push(format!("the gate at {} has a side with no contact under metal", at(gate))),
                    _ => problems.push(format!("a side of the gate at {} reaches no pin or more than one net", at(gate))),
                }
            }

            // gate: its poly's net, through a contact off the Activ
            let root = nets.find(*poly_index);
            let contacted = off_activ.iter().any(|contact| {
                poly.iter().any(|(index, rect)| rect.contains(contact) && nets.find(*index) == root)
            });
            let gate_net = if contacted { net_of(*poly_index, &mut nets) } else { None };
            match (gate_net, sides.len()) {
                (Some(gate_net), 2) => found.push(Finger { gate: *gate, gate_net, sides: [sides[0].clone(), sides[1].clone()] }),
                (None, _) => problems.push(format!("the gate at {} reaches no pin", at(gate))),
                _ => {}
            }
        }
    }
    if problems.is_empty() {
        Ok(found)
    } else {
        Err(problems)
    }
}

/// Centroid of a set of gates, nm.
fn centroid(gates: &[Rect]) -> (f64, f64) {
    let count = gates.len() as f64;
    let x = gates.iter().map(|gate| (gate.left + gate.right) as f64 / 2.0).sum::<f64>() / count;
    let y = gates.iter().map(|gate| (gate.bottom + gate.top) as f64 / 2.0).sum::<f64>() / count;
    (x, y)
}

/// Each matched group's centroids, and each finger's device, read from the layout.
pub fn check(circuit: &Circuit, matched: &[Vec<String>], layout: &Cell) -> Vec<Finding> {
    let mut findings = Vec::new();
    let mut report = |message: String| findings.push(Finding { cell: circuit.name.clone(), message });
    let fingers = match fingers(layout) {
        Ok(fingers) => fingers,
        Err(problems) => {
            for problem in problems {
                report(problem);
            }
            return findings;
        }
    };
    let rail = circuit.ports.last().cloned().unwrap_or_default();

    // each finger to its device, by gate net and both side nets
    let mut gates: Vec<Vec<Rect>> = vec![Vec::new(); circuit.devices.len()];
    for finger in &fingers {
        if finger.gate_net == rail && finger.sides.iter().all(|side| *side == rail) {
            continue;
        }
        let sides = BTreeSet::from([finger.sides[0].clone(), finger.sides[1].clone()]);
        let owner = circuit.devices.iter().position(|device| {
            device.terminals[1] == finger.gate_net && sides == BTreeSet::from([device.terminals[0].clone(), device.terminals[2].clone()])
        });
        match owner {
            Some(index) => gates[index].push(finger.gate),
            None => report(format!(
                "the gate at {} joins gate {} and sides {} and {}, which no device of the cell has",
                at(&finger.gate),
                finger.gate_net,
                finger.sides[0],
                finger.sides[1]
            )),
        }
    }
    for (device, found) in circuit.devices.iter().zip(&gates) {
        if found.len() != device.fingers as usize {
            report(format!("device {} has {} of its {} fingers in the layout", device.name, found.len(), device.fingers));
        }
    }

    // centroids of each group against its first device
    for group in matched {
        let mut centroids = Vec::new();
        for name in group {
            match circuit.devices.iter().position(|device| &device.name == name) {
                Some(index) if !gates[index].is_empty() => centroids.push((name, centroid(&gates[index]))),
                Some(_) => report(format!("matched device {name} has no finger in the layout")),
                None => report(format!("matched device {name} is no device of the cell")),
            }
        }
        let Some(&(first, (x0, y0))) = centroids.first() else { continue };
        for &(name, (x, y)) in &centroids[1..] {
            let (dx, dy) = (x - x0, y - y0);
            if dx.abs() > TOLERANCE_NM || dy.abs() > TOLERANCE_NM {
                report(format!(
                    "matched group {}: the centroid of {name} lies ({dx:.1}, {dy:.1}) nm from that of {first}, more than {TOLERANCE_NM} nm",
                    group.join(", ")
                ));
            }
        }
    }
    findings
}
