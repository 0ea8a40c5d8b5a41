use std::path::{Path, PathBuf};

use leasizer::layout::geometry::{Cell, Rect};
use leasizer::layout::{cells, gds};
use leasizer::{design, netlist, pdk, sizing};

fn default_cells() -> Vec<(netlist::Circuit, Cell)> {
    let design = design::load(Path::new("design/channel.toml")).unwrap();
    let sizes = sizing::Sizes::read(Path::new("design/sizes.toml")).unwrap();
    netlist::cells(&design)
        .into_iter()
        .chain(netlist::switches(&sizes))
        .map(|circuit| {
            let cell = cells::draw(&circuit);
            (circuit, cell)
        })
        .collect()
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR"));
    folder.join(name)
}

#[test]
fn every_port_is_one_label_on_covered_metal() {
    for (circuit, cell) in default_cells() {
        for port in &circuit.ports {
            let labels: Vec<_> = cell.labels.iter().filter(|label| &label.text == port).collect();
            assert_eq!(labels.len(), 1, "{}: port {port}", circuit.name);
            let label = labels[0];
            assert_eq!(label.layer.datatype, 2, "{}: {port} is not on a pin layer", circuit.name);
            let drawing = pdk::Layer { number: label.layer.number, datatype: 0 };
            let pin = cell
                .on_layer(label.layer)
                .into_iter()
                .find(|r| r.left <= label.x && label.x <= r.right && r.bottom <= label.y && label.y <= r.top)
                .unwrap_or_else(|| panic!("{}: {port} has no pin shape", circuit.name));
            assert!(
                cell.on_layer(drawing).iter().any(|metal| metal.contains(&pin)),
                "{}: pin {port} is not covered by drawn metal",
                circuit.name
            );
        }
        assert_eq!(cell.labels.len(), circuit.ports.len(), "{}: labels that are no port", circuit.name);
    }
}

#[test]
fn tgate_wells_and_oxide_meet_their_rules() {
    let (_, cell) = default_cells().into_iter().find(|(circuit, _)| circuit.name == "feedback_switch").unwrap();
    let wells = cell.on_layer(pdk::NWELL);
    assert_eq!(wells.len(), 1);
    let well = wells[0];
    let implant = cell.bbox_of(&[pdk::PSD]).unwrap();
    let oxide = cell.on_layer(pdk::THICK_GATE_OX);
    assert_eq!(oxide.len(), 1);
    for activ in cell.on_layer(pdk::ACTIV) {
        assert!(oxide[0].enclosure_of(&activ) >= pdk::TGO_A);
        if well.overlaps(&activ) {
            // n+ ring and PMOS, both inside thick oxide
            assert!(well.enclosure_of(&activ) >= pdk::NW_E1.max(pdk::NW_C1));
        } else {
            // p+ ring and NMOS
            assert!(well.gap(&activ) >= pdk::NW_F1.max(pdk::NW_D1) as f64);
            assert!(implant.overlaps(&activ));
        }
    }
    assert!(oxide[0].width() >= pdk::TGO_F);
}

#[test]
fn gds_round_trip_keeps_every_shape() {
    for (circuit, cell) in default_cells() {
        let path = scratch(&format!("{}.gds", circuit.name));
        gds::write(&cell, &path).unwrap();
        let back = gds::read(&path, &circuit.name).unwrap();
        assert_eq!(back.shapes, cell.shapes);
        assert_eq!(back.labels, cell.labels);
    }
}

#[test]
fn gds_is_the_same_on_every_write() {
    let (circuit, cell) = default_cells().remove(0);
    let first = scratch("first.gds");
    let second = scratch("second.gds");
    gds::write(&cell, &first).unwrap();
    gds::write(&cell, &second).unwrap();
    assert_eq!(std::fs::read(first).unwrap(), std::fs::read(second).unwrap(), "{}", circuit.name);
}

#[test]
fn garbled_or_missing_gds_fails() {
    let (circuit, cell) = default_cells().remove(0);
    let path = scratch("cut.gds");
    gds::write(&cell, &path).unwrap();
    let bytes = std::fs::read(&path).unwrap();
    std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
    assert!(gds::read(&path, &circuit.name).is_err());
    assert!(gds::read(&scratch("never_written.gds"), &circuit.name).is_err());
    gds::write(&cell, &path).unwrap();
    assert!(gds::read(&path, "no_such_cell").is_err());
}

#[test]
fn unit_pins_sit_on_their_plates() {
    let (_, cell) = default_cells().into_iter().find(|(circuit, _)| circuit.name == "cunit").unwrap();
    let mim = cell.on_layer(pdk::MIM)[0];
    let bottom = cell.labels.iter().find(|label| label.text == "bottom").unwrap();
    assert_eq!(bottom.layer, pdk::pin_layer(pdk::METAL5));
    // Magic sees Metal5 under the MIM as the capacitor, so the bottom pin must lie outside it
    let pin = cell.on_layer(pdk::pin_layer(pdk::METAL5))[0];
    assert!(!pin.overlaps(&mim));
    let top = cell.labels.iter().find(|label| label.text == "top").unwrap();
    assert_eq!(top.layer, pdk::pin_layer(pdk::TOP_METAL1));
    assert!(Rect::new(top.x - 1, top.y - 1, top.x + 1, top.y + 1).overlaps(&mim));
}
