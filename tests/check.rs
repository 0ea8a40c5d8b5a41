use std::path::{Path, PathBuf};

use leasizer::check::{self, rings};
use leasizer::layout::geometry::{Cell, Rect};
use leasizer::layout::{cells, gds};
use leasizer::netlist::{self, Circuit};
use leasizer::{design, pdk};

fn tgate() -> (Circuit, Cell) {
    let design = design::load(Path::new("tests/cases/design.toml")).unwrap();
    let circuit = netlist::tgate(&design);
    let cell = cells::draw(&circuit);
    (circuit, cell)
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Tap Activ rectangles that no poly crosses, inside the NWell (the PMOS ring's sides) or
/// outside it (the NMOS ring's sides).
fn ring_sides(cell: &Cell, inside_well: bool) -> Vec<Rect> {
    let well = cell.on_layer(pdk::NWELL)[0];
    let poly = cell.on_layer(pdk::GATPOLY);
    cell.on_layer(pdk::ACTIV)
        .into_iter()
        .filter(|activ| activ.overlaps(&well) == inside_well && !poly.iter().any(|p| p.overlaps(activ)))
        .collect()
}

fn remove(cell: &mut Cell, layer: pdk::Layer, rect: Rect) {
    let before = cell.shapes.len();
    cell.shapes.retain(|shape| !(shape.layer == layer && shape.rect == rect));
    assert_eq!(cell.shapes.len(), before - 1, "no {layer:?} {rect:?} to remove");
}

fn messages(circuit: &Circuit, cell: &Cell) -> Vec<String> {
    rings::check(circuit, cell).into_iter().map(|finding| finding.to_string()).collect()
}

/// The one finding the check must give, holding every one of the words.
fn only_finding(circuit: &Circuit, cell: &Cell, words: &[&str]) {
    let found = messages(circuit, cell);
    assert_eq!(found.len(), 1, "{found:?}");
    for word in words {
        assert!(found[0].contains(word), "'{}' does not say '{word}'", found[0]);
    }
}

#[test]
fn drawn_tgate_passes() {
    let (circuit, cell) = tgate();
    assert_eq!(messages(&circuit, &cell), Vec::<String>::new());
}

#[test]
fn opened_ring_fails_naming_the_device() {
    let (circuit, mut cell) = tgate();
    let sides = ring_sides(&cell, false);
    assert_eq!(sides.len(), 4);
    let left = *sides.iter().min_by_key(|side| side.left).unwrap();
    remove(&mut cell, pdk::ACTIV, left);
    only_finding(&circuit, &cell, &["tgate: device nmos (sg13_hv_nmos", "has no closed p+ substrate ring"]);
    assert!(messages(&circuit, &cell)[0].starts_with("tgate: device nmos (sg13_hv_nmos"));
}

#[test]
fn ring_of_the_wrong_type_fails() {
    let (circuit, mut cell) = tgate();
    // without its pSD the NMOS ring is n+ Activ, which guards nothing here
    let sides = ring_sides(&cell, false);
    let well = cell.on_layer(pdk::NWELL)[0];
    for implant in cell.on_layer(pdk::PSD) {
        if !implant.overlaps(&well) && sides.iter().any(|side| implant.contains(side)) {
            remove(&mut cell, pdk::PSD, implant);
        }
    }
    only_finding(&circuit, &cell, &["device nmos", "no closed"]);
}

#[test]
fn dropped_well_ring_fails() {
    let (circuit, mut cell) = tgate();
    let sides = ring_sides(&cell, true);
    assert_eq!(sides.len(), 4);
    for side in sides {
        remove(&mut cell, pdk::ACTIV, side);
    }
    only_finding(&circuit, &cell, &["device pmos", "n+ ring in the NWell"]);
}

#[test]
fn ring_without_contacts_fails() {
    let (circuit, mut cell) = tgate();
    let sides = ring_sides(&cell, false);
    cell.shapes.retain(|shape| !(shape.layer == pdk::CONT && sides.iter().any(|side| side.contains(&shape.rect))));
    only_finding(&circuit, &cell, &["has no contact"]);
}

#[test]
fn missing_device_fails() {
    let (circuit, mut cell) = tgate();
    let well = cell.on_layer(pdk::NWELL)[0];
    cell.shapes.retain(|shape| !(shape.layer == pdk::GATPOLY && !shape.rect.overlaps(&well)));
    only_finding(&circuit, &cell, &["device nmos", "has 0 of its 1 gates"]);
}

#[test]
fn garbled_or_missing_gds_fails() {
    let (circuit, cell) = tgate();
    let folder = scratch("check_garbled");
    let path = folder.join("tgate.gds");
    gds::write(&cell, &path).unwrap();
    assert!(check::cell(&circuit, &[], &folder).is_empty());
    let bytes = std::fs::read(&path).unwrap();
    std::fs::write(&path, &bytes[..bytes.len() - 40]).unwrap();
    let found = check::cell(&circuit, &[], &folder);
    assert_eq!(found.len(), 1);
    assert!(found[0].message.contains("cannot read GDS"), "{}", found[0]);
    let found = check::cell(&circuit, &[], &scratch("check_empty"));
    assert_eq!(found.len(), 1);
    assert!(found[0].message.contains("cannot read GDS"), "{}", found[0]);
}

#[test]
fn enclosing_sees_gaps_and_touching_corners() {
    let ring = [
        Rect::new(0, 0, 1000, 100),
        Rect::new(0, 900, 1000, 1000),
        Rect::new(0, 100, 100, 900),
        Rect::new(900, 100, 1000, 900),
    ];
    assert_eq!(rings::enclosing(&ring, 500, 500).map(|walls| walls.len()), Some(4));
    assert!(rings::enclosing(&ring, 2000, 500).is_none());
    assert!(rings::enclosing(&ring, 50, 50).is_none(), "a point on the wall is not inside it");

    // a 5 nm slot in the right side
    let mut open = ring.to_vec();
    open[3] = Rect::new(900, 100, 1000, 495);
    open.push(Rect::new(900, 500, 1000, 900));
    assert!(rings::enclosing(&open, 500, 500).is_none());

    // four bars that meet only at their corners
    let corners = [
        Rect::new(100, 0, 900, 100),
        Rect::new(100, 900, 900, 1000),
        Rect::new(0, 100, 100, 900),
        Rect::new(900, 100, 1000, 900),
    ];
    assert!(rings::enclosing(&corners, 500, 500).is_some());
}
