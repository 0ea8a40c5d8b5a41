//! The unit capacitor: its side from the kit's area and edge terms, and the ngspice
//! deck that measures the netlisted unit at one frequency.

use std::path::Path;

use super::{mim_capacitance, mim_side};
use crate::design::Cunit;
use crate::spec::Corner;

/// The frequency at which the deck measures the unit.
pub const FREQUENCY_HZ: f64 = 1e6;

/// Side in nm of the square unit of `farads`, refused where the square breaks a MIM rule
/// or leaves no room for its TopMetal1 plate.
pub fn side(farads: f64) -> Result<i32, String> {
    square_side(farads, "unit")
}

/// Side in nm of a square cap_cmim of `farads`, sized and refused as the unit is. `what`
/// names the capacitor in an error.
pub fn square_side(farads: f64, what: &str) -> Result<i32, String> {
    if !farads.is_finite() || farads <= 0.0 {
        return Err(format!("{what} capacitance {farads:e} F is not a capacitance"));
    }
    let side = mim_side(farads);
    Cunit::new(side, side).map_err(|error| format!("a {what} of {:.2} fF: {error}", farads * 1e15))?;
    Ok(side)
}

/// The line that `leasizer size` prints for the unit: its side, its capacitance and its target.
pub fn summary(side: i32, target: f64) -> String {
    format!(
        "cunit: side {} um, {:.3} fF for the target of {:.3} fF",
        side as f64 / 1000.0,
        mim_capacitance(side) * 1e15,
        target * 1e15
    )
}

/// A deck that drives the top plate of the unit `name` in `cell` with 1 V at FREQUENCY_HZ,
/// with the bottom plate grounded, and prints the capacitance that the plate current gives.
pub fn capacitance_deck(corner: &Corner, cell: &Path, name: &str) -> String {
    format!(
        "* capacitance of {name} at {FREQUENCY_HZ} Hz, corner {}\n\
         .lib cornerCAP.lib cap_{}\n.temp {}\n.include {}\n\
         vtop top 0 dc 0 ac 1\nxunit top 0 {name}\n\
         .control\nset num_threads=1\nac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}\n\
         let capacitance = -imag(i(vtop)) / (2 * pi * {FREQUENCY_HZ})\nprint capacitance\n.endc\n.end\n",
        corner.name,
        corner.cap,
        corner.temp,
        cell.display()
    )
}

/// The one 'capacitance = value' line of a run's log, in F.
pub fn parse_capacitance(text: &str, source: &str) -> Result<f64, String> {
    super::positive_figure(text, "capacitance", source)
}
