//! The op-amp's floorplan (design/opamp_floorplan.toml): which devices share a row,
//! in what finger pattern, which of them form matched groups, and the order in which
//! the rows stack. It is read against the op-amp's circuit, so that a row names only
//! devices of the circuit, gives each its finger count, and keeps one polarity and
//! one length.

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::netlist::{Circuit, Device, DeviceKind};

/// The letter of a dummy finger in a pattern.
pub const DUMMY: char = 'D';

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    row: Vec<RowFile>,
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
struct RowFile {
    name: String,
    devices: BTreeMap<String, String>,
    pattern: String,
    #[serde(default)]
    matched: Vec<Vec<String>>,
    /// Why the devices of no matched group are not matched.
    alone: Option<String>,
    /// The row sits alone in a closed guard ring of its tap type.
    #[serde(default)]
    ring: bool,
}

/// One row as planned.
#[derive(Clone, Debug, PartialEq)]
pub struct RowPlan {
    pub name: String,
    /// Device of each finger, left to right; None is a dummy.
    pub fingers: Vec<Option<String>>,
    pub matched: Vec<Vec<String>>,
    pub alone: Option<String>,
    pub ring: bool,
    /// The pattern as written, for the docs.
    pub pattern: String,
}

impl RowPlan {
    /// The cell that draws the row.
    pub fn cell_name(&self) -> String {
        format!("opamp_row_{}", self.name)
    }

    /// The row's devices in the order their first finger appears.
    pub fn devices(&self) -> Vec<String> {
        let mut names: Vec<String> = Vec::new();
        for name in self.fingers.iter().flatten() {
            if !names.contains(name) {
                names.push(name.clone());
            }
        }
        names
    }
}

/// The rows, bottom to top.
#[derive(Clone, Debug, PartialEq)]
pub struct Floorplan {
    pub rows: Vec<RowPlan>,
}

pub fn load(path: &Path, opamp: &Circuit) -> Result<Floorplan, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read floorplan {}: {error}", path.display()))?;
    parse(&text, &path.display().to_string(), opamp)
}

pub fn parse(text: &str, source: &str, opamp: &Circuit) -> Result<Floorplan, String> {
    let file: File = toml::from_str(text).map_err(|error| format!("floorplan {source} is not valid: {error}"))?;
    let mut rows = Vec::new();
    let mut placed: BTreeMap<String, String> = BTreeMap::new();
    for row in file.row {
        let plan = read_row(&row, opamp).map_err(|error| format!("floorplan {source}, row {}: {error}", row.name))?;
        for name in plan.devices() {
            if let Some(other) = placed.insert(name.clone(), plan.name.clone()) {
                return Err(format!("floorplan {source}: device {name} is in rows {other} and {}", plan.name));
            }
        }
        if rows.iter().any(|done: &RowPlan| done.name == plan.name) {
            return Err(format!("floorplan {source}: two rows are named {}", plan.name));
        }
        rows.push(plan);
    }
    for device in opamp.devices.iter().filter(|device| matches!(device.kind, DeviceKind::Nmos | DeviceKind::Pmos)) {
        if !placed.contains_key(&device.name) {
            return Err(format!("floorplan {source} places no row for op-amp device {}", device.name));
        }
    }
    Ok(Floorplan { rows })
}

fn read_row(row: &RowFile, opamp: &Circuit) -> Result<RowPlan, String> {
    if row.name.is_empty() || !row.name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit()) {
        return Err("a row's name is lower-case letters and digits".into());
    }

    // letters to devices
    let mut letters: BTreeMap<char, &Device> = BTreeMap::new();
    for (letter, name) in &row.devices {
        let mut chars = letter.chars();
        let (Some(letter), None) = (chars.next(), chars.next()) else {
            return Err(format!("'{letter}' is not one letter"));
        };
        if !letter.is_ascii_uppercase() || letter == DUMMY {
            return Err(format!("letter {letter} is not an upper-case letter other than {DUMMY}"));
        }
        let device = opamp
            .devices
            .iter()
            .find(|device| &device.name == name && matches!(device.kind, DeviceKind::Nmos | DeviceKind::Pmos))
            .ok_or_else(|| format!("the op-amp has no MOS device {name}"))?;
        letters.insert(letter, device);
    }

    // the pattern, a dummy at each end and none between
    let mut fingers = Vec::new();
    for letter in row.pattern.chars().filter(|c| !c.is_whitespace()) {
        if letter == DUMMY {
            fingers.push(None);
        } else {
            let device = letters.get(&letter).ok_or_else(|| format!("pattern letter {letter} names no device"))?;
            fingers.push(Some(device.name.clone()));
        }
    }
    if fingers.len() < 3 || fingers[0].is_some() || fingers[fingers.len() - 1].is_some() {
        return Err("the pattern has no dummy finger at one of its ends".into());
    }
    if fingers[1..fingers.len() - 1].iter().any(Option::is_none) {
        return Err("the pattern has a dummy finger between its ends".into());
    }

    // one polarity, one length, and each device's own finger count
    let devices: Vec<&Device> = letters.values().copied().collect();
    for device in &devices {
        if device.kind != devices[0].kind || device.length != devices[0].length {
            return Err(format!("{} is not of {}'s polarity and length", device.name, devices[0].name));
        }
        let count = fingers.iter().flatten().filter(|name| *name == &device.name).count();
        if count != device.fingers as usize {
            return Err(format!("the pattern gives {} {count} fingers, and the sizes {}", device.name, device.fingers));
        }
    }

    // matched groups of equal devices, and a reason for every device in none
    for group in &row.matched {
        if group.len() < 2 {
            return Err("a matched group has fewer than two devices".into());
        }
        for name in group {
            let device = devices.iter().find(|device| &device.name == name).ok_or_else(|| format!("matched device {name} is not in the row"))?;
            let first = devices.iter().find(|device| device.name == group[0]).expect("first member is in the row");
            if device.width != first.width || device.fingers != first.fingers {
                return Err(format!("matched devices {} and {name} differ in size", first.name));
            }
        }
    }
    let unmatched = devices.iter().any(|device| !row.matched.iter().flatten().any(|name| name == &device.name));
    if unmatched && row.alone.as_deref().is_none_or(str::is_empty) {
        return Err("a device in no matched group needs the row's reason in 'alone'".into());
    }
    if !unmatched && row.alone.is_some() {
        return Err("'alone' gives a reason, but every device is matched".into());
    }

    // a ringed row holds one device, and a device marked for a ring is in a ringed row
    if row.ring && devices.len() != 1 {
        return Err("a device in a guard ring is alone in it".into());
    }
    if let Some(device) = devices.iter().find(|device| device.guard_ring && !row.ring) {
        return Err(format!("{} is marked for a guard ring, and the row has none", device.name));
    }
    Ok(RowPlan {
        name: row.name.clone(),
        fingers,
        matched: row.matched.clone(),
        alone: row.alone.clone(),
        ring: row.ring,
        pattern: row.pattern.clone(),
    })
}
