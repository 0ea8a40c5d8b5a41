use std::path::Path;

use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use super::geometry::{Cell, Label, Rect, Shape};
use crate::pdk::Layer;

/// A fixed time stamp, so that the same design gives the same bytes.
fn stamp() -> GdsDateTimes {
    let time = NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|date| date.and_hms_opt(0, 0, 0)).expect("valid date");
    GdsDateTimes { modified: time, accessed: time }
}

/// A library holding one flat cell, in 1 nm database units.
pub fn library(cell: &Cell) -> GdsLibrary {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = stamp();
    for shape in &cell.shapes {
        let r = shape.rect;
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: shape.layer.number,
            datatype: shape.layer.datatype,
            xy: GdsPoint::vec(&[
                (r.left, r.bottom),
                (r.right, r.bottom),
                (r.right, r.top),
                (r.left, r.top),
                (r.left, r.bottom),
            ]),
            ..Default::default()
        }));
    }
    for label in &cell.labels {
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.number,
            texttype: label.layer.datatype,
            xy: GdsPoint::new(label.x, label.y),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new("leasizer");
    library.dates = stamp();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    library(cell).save(path).map_err(|error| format!("cannot write {}: {error:?}", path.display()))
}

/// Read back a flat cell of rectangles and texts; any other element is an error.
pub fn read(path: &Path, name: &str) -> Result<Cell, String> {
    let library = GdsLibrary::load(path).map_err(|error| format!("cannot read GDS {}: {error:?}", path.display()))?;
    if (library.units.db_unit() - 1e-9).abs() > 1e-15 {
        return Err(format!("{}: database unit is {} m, not 1 nm", path.display(), library.units.db_unit()));
    }
    let structure = library
        .structs
        .iter()
        .find(|s| s.name == name)
        .ok_or_else(|| format!("{} has no cell {name}", path.display()))?;
    let mut cell = Cell::new(name);
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let layer = Layer { number: boundary.layer, datatype: boundary.datatype };
                cell.shapes.push(Shape { layer, rect: rectangle(&boundary.xy, path)? });
            }
            GdsElement::GdsTextElem(text) => cell.labels.push(Label {
                layer: Layer { number: text.layer, datatype: text.texttype },
                text: text.string.clone(),
                x: text.xy.x,
                y: text.xy.y,
            }),
            other => return Err(format!("{}: cell {name} holds an element leasizer does not draw: {other:?}", path.display())),
        }
    }
    Ok(cell)
}

fn rectangle(points: &[GdsPoint], path: &Path) -> Result<Rect, String> {
    let xs: Vec<i32> = points.iter().map(|p| p.x).collect();
    let ys: Vec<i32> = points.iter().map(|p| p.y).collect();
    let (left, right) = (*xs.iter().min().unwrap_or(&0), *xs.iter().max().unwrap_or(&0));
    let (bottom, top) = (*ys.iter().min().unwrap_or(&0), *ys.iter().max().unwrap_or(&0));
    let corners = points.iter().all(|p| (p.x == left || p.x == right) && (p.y == bottom || p.y == top));
    if points.len() != 5 || !corners || left >= right || bottom >= top {
        return Err(format!("{}: boundary {points:?} is not a rectangle", path.display()));
    }
    Ok(Rect { left, bottom, right, top })
}
