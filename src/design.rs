//! The design file (design/channel.toml): the kit, the sizes of the cells that
//! the netlister and the tiler draw as given, and the unit capacitor's target.
//! The unit is drawn at the side that `leasizer size` writes into the sizes.
//! Every length is read in micrometres and kept in nanometres on the
//! manufacturing grid.

use std::fmt;
use std::path::Path;

use serde::Deserialize;

use crate::pdk;

#[derive(Debug)]
pub struct DesignError(pub String);

impl fmt::Display for DesignError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for DesignError {}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    kit: String,
    tgate: Option<TgateFile>,
    cunit: CunitFile,
    // the op-amp's sizing targets, which the sizing module reads
    #[serde(default)]
    #[allow(dead_code)]
    opamp: Option<toml::Table>,
    // the switches' sizing targets, likewise
    #[serde(default)]
    #[allow(dead_code)]
    switches: Option<toml::Table>,
    // the channel's make-up, which the channel netlister reads
    #[serde(default)]
    #[allow(dead_code)]
    channel: Option<toml::Table>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TgateFile {
    nmos_width_um: f64,
    nmos_length_um: f64,
    pmos_width_um: f64,
    pmos_length_um: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CunitFile {
    capacitance_ff: f64,
}

/// Transmission-gate sizes, one finger per device.
#[derive(Clone, Debug, PartialEq)]
pub struct Tgate {
    pub nmos_width: i32,
    pub nmos_length: i32,
    pub pmos_width: i32,
    pub pmos_length: i32,
}

/// One cap_cmim unit as drawn.
#[derive(Clone, Debug, PartialEq)]
pub struct Cunit {
    pub width: i32,
    pub length: i32,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    /// The file it was read from, as given, for generator lines.
    pub source: String,
    /// A plain transmission gate, drawn where the design file gives one.
    pub tgate: Option<Tgate>,
    /// The unit's capacitance at the typical corner, in F, that `leasizer size` sizes it for.
    pub cunit_capacitance: f64,
    /// The unit as drawn, set by `with_unit`.
    pub cunit: Option<Cunit>,
}

impl Design {
    /// The design with its unit drawn as given.
    pub fn with_unit(self, unit: Cunit) -> Design {
        Design { cunit: Some(unit), ..self }
    }
}

impl Cunit {
    /// A unit of `width` by `length` nm, refused off the 10 nm step, too small for its
    /// TopMetal1 plate, or outside the area of MIM.f and MIM.g.
    pub fn new(width: i32, length: i32) -> Result<Cunit, String> {
        let smallest = CUNIT_MIN_SIDE.max(pdk::MIM_A);
        for side in [width, length] {
            if side % LENGTH_STEP != 0 {
                return Err(format!("unit side {} um is not on the {LENGTH_STEP} nm step", side as f64 / 1000.0));
            }
            if side < smallest {
                return Err(format!(
                    "unit side {} um is under {} um, the smallest unit with its TopMetal1 plate inside the MIM",
                    side as f64 / 1000.0,
                    smallest as f64 / 1000.0
                ));
            }
        }
        let area = width as i64 * length as i64;
        if !(pdk::MIM_F..=pdk::MIM_G).contains(&area) {
            return Err(format!(
                "unit area {:.3} um2 is outside MIM.f and MIM.g ({:.2} to {:.0} um2)",
                area as f64 * 1e-6,
                pdk::MIM_F as f64 * 1e-6,
                pdk::MIM_G as f64 * 1e-6
            ));
        }
        Ok(Cunit { width, length })
    }
}

/// Narrowest MOS the tiler draws: one contact with its Activ enclosure.
pub const MOS_MIN_WIDTH: i32 = pdk::CNT_A + 2 * pdk::CNT_C;

/// Smallest unit side the tiler draws: the TopMetal1 plate (TM1.a) kept inside the MIM.
pub const CUNIT_MIN_SIDE: i32 = pdk::TM1_A + 2 * pdk::TOP_PLATE_INSET;

/// Lengths sit on a 10 nm step so that a gate's centre stays on the grid.
const LENGTH_STEP: i32 = 2 * pdk::GRID;

pub fn load(path: &Path) -> Result<Design, DesignError> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| DesignError(format!("cannot read design file {}: {error}", path.display())))?;
    parse(&text, &path.display().to_string())
}

pub fn parse(text: &str, source: &str) -> Result<Design, DesignError> {
    let file: DesignFile =
        toml::from_str(text).map_err(|error| DesignError(format!("design file {source} is not valid: {error}")))?;

    if file.kit != pdk::KIT {
        return Err(DesignError(format!(
            "design file {source} names kit '{}', but leasizer draws for {} only",
            file.kit,
            pdk::KIT
        )));
    }

    let tgate = match &file.tgate {
        Some(tgate) => Some(Tgate {
            nmos_width: width(tgate.nmos_width_um, "tgate.nmos_width_um", source)?,
            nmos_length: length(tgate.nmos_length_um, pdk::GAT_A3, "tgate.nmos_length_um", source)?,
            pmos_width: width(tgate.pmos_width_um, "tgate.pmos_width_um", source)?,
            pmos_length: length(tgate.pmos_length_um, pdk::GAT_A4, "tgate.pmos_length_um", source)?,
        }),
        None => None,
    };

    let capacitance = file.cunit.capacitance_ff;
    if !capacitance.is_finite() || capacitance <= 0.0 {
        return Err(DesignError(format!("design file {source}: cunit.capacitance_ff = {capacitance} is not a capacitance")));
    }

    Ok(Design { source: source.to_string(), tgate, cunit_capacitance: capacitance * 1e-15, cunit: None })
}

/// A length in micrometres as nanometres, refused off the given step.
fn nanometres(value: f64, step: i32, key: &str, source: &str) -> Result<i32, DesignError> {
    if !value.is_finite() || value <= 0.0 || value > 1000.0 {
        return Err(DesignError(format!("design file {source}: {key} = {value} is not a length in um")));
    }
    let nm = (value * 1000.0).round();
    if (nm - value * 1000.0).abs() > 1e-6 || nm as i32 % step != 0 {
        return Err(DesignError(format!("design file {source}: {key} = {value} um is not on the {step} nm step")));
    }
    Ok(nm as i32)
}

fn width(value: f64, key: &str, source: &str) -> Result<i32, DesignError> {
    let nm = nanometres(value, pdk::GRID, key, source)?;
    if nm < MOS_MIN_WIDTH {
        return Err(DesignError(format!(
            "design file {source}: {key} = {value} um is under {} um, the narrowest contacted device",
            MOS_MIN_WIDTH as f64 / 1000.0
        )));
    }
    Ok(nm)
}

fn length(value: f64, minimum: i32, key: &str, source: &str) -> Result<i32, DesignError> {
    let nm = nanometres(value, LENGTH_STEP, key, source)?;
    if nm < minimum {
        return Err(DesignError(format!(
            "design file {source}: {key} = {value} um is under the 3.3 V minimum of {} um",
            minimum as f64 / 1000.0
        )));
    }
    Ok(nm)
}
