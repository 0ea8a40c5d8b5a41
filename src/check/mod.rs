//! Own layout checks on the GDS that the tiler wrote. Each finding names the
//! cell and the part at fault; a cell that cannot be read is a finding too, so
//! a check that cannot run never passes.

pub mod centroid;
pub mod rings;

use std::fmt;
use std::path::Path;

use crate::layout::gds;
use crate::netlist::Circuit;

#[derive(Clone, Debug, PartialEq)]
pub struct Finding {
    pub cell: String,
    pub message: String,
}

impl fmt::Display for Finding {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.cell, self.message)
    }
}

/// Every check on one circuit's layout, read from `folder/NAME.gds`: the guard rings, and
/// the centroids of the matched groups where it has any.
pub fn cell(circuit: &Circuit, matched: &[Vec<String>], folder: &Path) -> Vec<Finding> {
    let path = folder.join(format!("{}.gds", circuit.name));
    match gds::read(&path, &circuit.name) {
        Ok(layout) => {
            let mut findings = rings::check(circuit, &layout);
            if !matched.is_empty() {
                findings.extend(centroid::check(circuit, matched, &layout));
            }
            findings
        }
        Err(message) => vec![Finding { cell: circuit.name.clone(), message }],
    }
}
