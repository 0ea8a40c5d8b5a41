//! The corners of the specification, read from the locked limits file.

use std::path::Path;

use serde::Deserialize;

/// One corner of the specification: process and temperature.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub temp: f64,
    /// The resistor and MIM sections of the kit: typ, bcs or wcs.
    pub res: String,
    pub cap: String,
}

impl Corner {
    /// The section of the kit's cornerMOShv.lib for this process.
    pub fn mos_section(&self) -> String {
        format!("mos_{}", self.process)
    }

    /// The library lines and temperature of a deck at this corner.
    pub fn header(&self) -> String {
        format!(
            ".lib cornerMOShv.lib {}\n.lib cornerRES.lib res_{}\n.lib cornerCAP.lib cap_{}\n.temp {}\n",
            self.mos_section(),
            self.res,
            self.cap,
            self.temp
        )
    }
}

// only the corner entries are read; every other key of the limits file is left to signoff
#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<CornerEntry>,
}

#[derive(Deserialize)]
struct CornerEntry {
    name: String,
    process: String,
    temp: f64,
    res: String,
    cap: String,
}

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const SECTIONS: [&str; 3] = ["typ", "bcs", "wcs"];

pub fn corners(path: &Path) -> Result<Vec<Corner>, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| format!("cannot read limits file {}: {error}", path.display()))?;
    parse_corners(&text, &path.display().to_string())
}

pub fn parse_corners(text: &str, source: &str) -> Result<Vec<Corner>, String> {
    let file: LimitsFile =
        toml::from_str(text).map_err(|error| format!("limits file {source} is not valid: {error}"))?;
    if file.corner.is_empty() {
        return Err(format!("limits file {source} names no corner"));
    }

    let mut corners: Vec<Corner> = Vec::new();
    for entry in file.corner {
        if !PROCESSES.contains(&entry.process.as_str()) {
            return Err(format!(
                "limits file {source}: corner {} has process '{}', not one of {}",
                entry.name,
                entry.process,
                PROCESSES.join(" ")
            ));
        }
        for (kind, section) in [("res", &entry.res), ("cap", &entry.cap)] {
            if !SECTIONS.contains(&section.as_str()) {
                return Err(format!(
                    "limits file {source}: corner {} has {kind} '{section}', not one of {}",
                    entry.name,
                    SECTIONS.join(" ")
                ));
            }
        }
        if !(-55.0..=150.0).contains(&entry.temp) {
            return Err(format!("limits file {source}: corner {} has temp {} C", entry.name, entry.temp));
        }
        if corners.iter().any(|corner| corner.name == entry.name) {
            return Err(format!("limits file {source} names corner {} twice", entry.name));
        }
        corners.push(Corner { name: entry.name, process: entry.process, temp: entry.temp, res: entry.res, cap: entry.cap });
    }
    Ok(corners)
}
