//! Switch sizing from the on-resistance law of the reference thesis (equation 3.8),
//! with mu*Cox and Vt from the tables' triode fits. A transmission gate conducts
//! through its NMOS (VGS = vdd - level, VSB = level) and its PMOS (VSG = level,
//! VSB = vdd - level); each counts only from where its law's fit starts, so a
//! prediction errs towards the slower gate. Every switch is judged at its worst
//! corner and level, from 0.2 V to the top level at 3.3 V and at 3.135 V.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use serde::Deserialize;

use super::{table_for, Kind};
use crate::gmid::Table;
use crate::pdk;
use crate::spec::Corner;

/// A prediction of the law may be off by this factor, so every settling target carries it.
pub const LAW_MARGIN: f64 = 1.5;

/// (supply, top level) pairs of the locked rows.
pub const SUPPLIES: [(f64, f64); 2] = [(3.3, 3.1), (3.135, 2.935)];
pub const LOWEST_LEVEL: f64 = 0.2;
pub const LEVEL_STEP: f64 = 0.05;

/// Widths and lengths of a transmission gate, nm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Gate {
    pub nmos_width: i32,
    pub nmos_length: i32,
    pub pmos_width: i32,
    pub pmos_length: i32,
}

/// Straight rhigh segments in series, nm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Resistor {
    pub width: i32,
    pub segment_length: i32,
    pub segments: u32,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Switch {
    pub gate: Gate,
    pub resistor: Option<Resistor>,
}

impl Resistor {
    pub fn squares(&self) -> f64 {
        self.segments as f64 * self.segment_length as f64 / (self.width - pdk::RHIGH_WIDTH_LOSS) as f64
    }

    /// The kit's resistance at a corner: its sheet section and temperature, and a head at each end of every segment.
    pub fn resistance(&self, corner: &Corner) -> Result<f64, String> {
        let sheet = match corner.res.as_str() {
            "typ" => pdk::RHIGH_SHEET_TYP,
            "bcs" => pdk::RHIGH_SHEET_BCS,
            "wcs" => pdk::RHIGH_SHEET_WCS,
            other => return Err(format!("corner {} has resistor section '{other}'", corner.name)),
        };
        let rise = corner.temp - 27.0;
        let scale = 1.0 + pdk::RHIGH_TC1 * rise + pdk::RHIGH_TC2 * rise * rise;
        let heads = 2.0 * self.segments as f64 * pdk::RHIGH_HEAD_OHM_M / (self.width as f64 * 1e-9);
        Ok((sheet * self.squares() + heads) * scale)
    }
}

/// The tables of both devices at one corner.
pub struct Corners {
    pub corners: Vec<(Corner, Table, Table)>,
}

impl Corners {
    pub fn read(folder: &Path, corners: &[Corner]) -> Result<Corners, String> {
        let mut list = Vec::new();
        for corner in corners {
            list.push((corner.clone(), table_for(folder, Kind::Nmos, &corner.name)?, table_for(folder, Kind::Pmos, &corner.name)?));
        }
        if list.is_empty() {
            return Err("no corner to size the switches at".into());
        }
        Ok(Corners { corners: list })
    }
}

/// One device's conductance: the law from where its fit starts, and below that the
/// table's own triode current (ID / VDS at VDS = 0.1 V), which the law cannot reach.
fn conductance(table: &Table, width: i32, length: i32, vgs: f64, vsb: f64) -> Result<f64, String> {
    let (width_um, length_um) = (width as f64 / 1000.0, length as f64 / 1000.0);
    if vgs <= 0.0 {
        return Ok(0.0);
    }
    let top = table.triode_vsb_top().ok_or_else(|| format!("{} at {} has no triode curve", table.device, table.corner))?;
    let mut vsb = vsb.max(0.0);
    if vsb > top {
        // beyond the swept VSB the threshold only rises, so the top curve bounds a device below its fit
        if vgs >= table.triode(length_um, top)?.vgs_min {
            return Err(format!(
                "{} at {}: VSB {vsb:.3} V is above the swept {top} V while the device conducts",
                table.device, table.corner
            ));
        }
        vsb = top;
    }
    let law = table.triode_at_vsb(length_um, vsb)?;
    if vgs >= law.vgs_min {
        return Ok(1.0 / law.on_resistance(width_um, length_um, vgs)?);
    }
    Ok(table.triode_current(length_um, vsb, vgs)? / table.width_um * width_um / crate::gmid::lookup::TRIODE_VDS)
}

/// The gate's on-resistance at a level, or None where neither device conducts.
pub fn gate_on_resistance(nmos: &Table, pmos: &Table, gate: &Gate, level: f64, vdd: f64) -> Result<Option<f64>, String> {
    let total = conductance(nmos, gate.nmos_width, gate.nmos_length, vdd - level, level)?
        + conductance(pmos, gate.pmos_width, gate.pmos_length, level, vdd - level)?;
    Ok((total > 0.0).then(|| 1.0 / total))
}

/// A resistance with where it occurs.
#[derive(Clone, Debug, PartialEq)]
pub struct Extreme {
    pub ohms: f64,
    pub corner: String,
    pub level: f64,
    pub vdd: f64,
}

/// Levels from the lowest up to top, on the step.
pub fn levels(top: f64) -> Vec<f64> {
    let count = ((top - LOWEST_LEVEL) / LEVEL_STEP + 1e-6).floor() as usize;
    let mut levels: Vec<f64> = (0..=count).map(|step| LOWEST_LEVEL + step as f64 * LEVEL_STEP).collect();
    if (levels[levels.len() - 1] - top).abs() > 1e-6 {
        levels.push(top);
    }
    levels
}

/// The highest and the lowest on-resistance of a switch over every corner, supply and level.
pub fn extremes(corners: &Corners, switch: &Switch) -> Result<(Extreme, Extreme), String> {
    let mut highest: Option<Extreme> = None;
    let mut lowest: Option<Extreme> = None;
    for (corner, nmos, pmos) in &corners.corners {
        let series = match &switch.resistor {
            Some(resistor) => resistor.resistance(corner)?,
            None => 0.0,
        };
        for (vdd, top) in SUPPLIES {
            for level in levels(top) {
                let gate = gate_on_resistance(nmos, pmos, &switch.gate, level, vdd)?.ok_or_else(|| {
                    format!("at {} and {vdd} V neither device of the gate conducts at {level:.2} V", corner.name)
                })?;
                let point = Extreme { ohms: gate + series, corner: corner.name.clone(), level, vdd };
                if highest.as_ref().map_or(true, |worst| point.ohms > worst.ohms) {
                    highest = Some(point.clone());
                }
                if lowest.as_ref().map_or(true, |best| point.ohms < best.ohms) {
                    lowest = Some(point);
                }
            }
        }
    }
    Ok((highest.unwrap(), lowest.unwrap()))
}

/// How a switch is sized.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Scale {
    /// Lengths given; widths grow until the worst on-resistance meets the target.
    Width,
    /// Widths given; one length for both devices, as long as the target allows.
    Length,
    /// A gate as given, with rhigh segments in series inside the window.
    Window,
}

/// One switch's targets in the design file.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Target {
    pub scale: Scale,
    pub nmos_width_um: Option<f64>,
    pub nmos_length_um: Option<f64>,
    pub pmos_width_um: Option<f64>,
    pub pmos_length_um: Option<f64>,
    /// PMOS width over NMOS width, for scale = "width".
    pub pmos_per_nmos: Option<f64>,
    /// Settling: the capacitor, the time it has and the error left.
    pub capacitor_pf: Option<f64>,
    pub time_us: Option<f64>,
    pub accuracy: Option<f64>,
    /// A bound of its own on the worst on-resistance.
    pub max_on_ohm: Option<f64>,
    /// Memory of a hold: after a step of hold_step_v within time_us, no more than
    /// hold_memory_v of the previous level may be left on the capacitor at its slow corner.
    pub hold_step_v: Option<f64>,
    pub hold_memory_v: Option<f64>,
    /// The window and its resistor, for scale = "window"; a settling target can stand for its top.
    pub window_low_ohm: Option<f64>,
    pub window_high_ohm: Option<f64>,
    pub resistor_width_um: Option<f64>,
    pub segment_um: Option<f64>,
}

impl Target {
    /// The worst on-resistance allowed: settling within the time with the law's margin, the
    /// hold's memory, and the own bound, whichever is least.
    pub fn max_on_resistance(&self) -> Option<f64> {
        let settling = match (self.capacitor_pf, self.time_us, self.accuracy) {
            (Some(capacitor), Some(time), Some(accuracy)) => {
                Some(time * 1e-6 / ((1.0 / accuracy).ln() * capacitor * 1e-12) / LAW_MARGIN)
            }
            _ => None,
        };
        [settling, self.memory_bound(), self.max_on_ohm].into_iter().flatten().reduce(f64::min)
    }

    /// R C <= t / ln(step / memory), with the capacitor at the slow MIM corner. The law's
    /// margin is not applied: the bound is on the worst on-resistance that ngspice confirms.
    pub fn memory_bound(&self) -> Option<f64> {
        match (self.capacitor_pf, self.time_us, self.hold_step_v, self.hold_memory_v) {
            (Some(capacitor), Some(time), Some(step), Some(memory)) => {
                Some(time * 1e-6 / ((step / memory).ln() * capacitor * 1e-12 * super::MIM_SLOW))
            }
            _ => None,
        }
    }
}

#[derive(Deserialize)]
struct DesignFile {
    switches: Option<BTreeMap<String, Target>>,
}

pub fn parse_targets(text: &str, source: &str) -> Result<BTreeMap<String, Target>, String> {
    let file: DesignFile =
        toml::from_str(text).map_err(|error| format!("design file {source} is not valid: {error}"))?;
    let targets = file.switches.ok_or_else(|| format!("design file {source} has no [switches] targets"))?;
    if targets.is_empty() {
        return Err(format!("design file {source} names no switch"));
    }
    for (name, target) in &targets {
        match (target.hold_step_v, target.hold_memory_v) {
            (None, None) => {}
            (Some(step), Some(memory)) if memory > 0.0 && step > memory => {
                if target.capacitor_pf.is_none() || target.time_us.is_none() {
                    return Err(format!("design file {source}: switch {name}'s hold memory needs capacitor_pf and time_us"));
                }
            }
            (Some(_), Some(_)) => {
                return Err(format!("design file {source}: switch {name}'s hold memory must be positive and under its step"))
            }
            _ => return Err(format!("design file {source}: switch {name} needs both hold_step_v and hold_memory_v")),
        }
    }
    Ok(targets)
}

fn nm(name: &str, what: &str, value: Option<f64>) -> Result<i32, String> {
    let value = value.ok_or_else(|| format!("switch {name} needs {what}"))?;
    let nm = (value * 1000.0 / (2 * pdk::GRID) as f64).round() as i32 * 2 * pdk::GRID;
    if nm <= 0 {
        return Err(format!("switch {name}: {what} is not positive"));
    }
    Ok(nm)
}

fn checked(name: &str, gate: Gate) -> Result<Gate, String> {
    if gate.nmos_length < pdk::GAT_A3 || gate.pmos_length < pdk::GAT_A4 {
        return Err(format!("switch {name}: a gate length is under the kit's minimum"));
    }
    if gate.nmos_width < HV_MIN_WIDTH || gate.pmos_width < HV_MIN_WIDTH {
        return Err(format!("switch {name}: a gate width is under the hv devices' {HV_MIN_WIDTH} nm"));
    }
    Ok(gate)
}

/// Narrowest hv device of the kit, nm.
pub const HV_MIN_WIDTH: i32 = 300;

/// Longest length the tables hold, nm.
pub const LONGEST: i32 = 5000;

/// Sizes one switch from its targets.
pub fn size(name: &str, target: &Target, corners: &Corners) -> Result<Switch, String> {
    match target.scale {
        Scale::Width => {
            let limit = target.max_on_resistance().ok_or_else(|| format!("switch {name} has no settling target"))?;
            let ratio = target.pmos_per_nmos.ok_or_else(|| format!("switch {name} needs pmos_per_nmos"))?;
            let (nmos_length, pmos_length) =
                (nm(name, "nmos_length_um", target.nmos_length_um)?, nm(name, "pmos_length_um", target.pmos_length_um)?);

            // the law scales as 1/W, so one evaluation at 1 um fixes the width
            let unit = Gate { nmos_width: 1000, nmos_length, pmos_width: (1000.0 * ratio).round() as i32, pmos_length };
            let (worst, _) = extremes(corners, &Switch { gate: unit, resistor: None })?;
            let step = 2 * pdk::GRID;
            let nmos_width = ((worst.ohms / limit * 1000.0 / step as f64).ceil() as i32 * step).max(HV_MIN_WIDTH);
            let pmos_width = (((nmos_width as f64 * ratio) / step as f64).round() as i32 * step).max(HV_MIN_WIDTH);
            let gate = checked(name, Gate { nmos_width, nmos_length, pmos_width, pmos_length })?;
            Ok(Switch { gate, resistor: None })
        }
        Scale::Length => {
            let limit = target.max_on_resistance().ok_or_else(|| format!("switch {name} has no settling target"))?;
            let (nmos_width, pmos_width) =
                (nm(name, "nmos_width_um", target.nmos_width_um)?, nm(name, "pmos_width_um", target.pmos_width_um)?);
            let gate = |length: i32| Gate { nmos_width, nmos_length: length.max(pdk::GAT_A3), pmos_width, pmos_length: length };
            let worst = |length: i32| extremes(corners, &Switch { gate: gate(length), resistor: None }).map(|(worst, _)| worst.ohms);

            // the longest length on the 10 nm step whose worst resistance meets the target
            let step = 2 * pdk::GRID;
            let (mut short, mut long) = (pdk::GAT_A3, LONGEST);
            if worst(short)? > limit {
                return Err(format!("switch {name}: even the shortest gate misses {limit:.0} ohm"));
            }
            if worst(long)? <= limit {
                return Ok(Switch { gate: checked(name, gate(long))?, resistor: None });
            }
            while long - short > step {
                let middle = (short + long) / 2 / step * step;
                if worst(middle)? <= limit {
                    short = middle;
                } else {
                    long = middle;
                }
            }
            Ok(Switch { gate: checked(name, gate(short))?, resistor: None })
        }
        Scale::Window => {
            let gate = checked(
                name,
                Gate {
                    nmos_width: nm(name, "nmos_width_um", target.nmos_width_um)?,
                    nmos_length: nm(name, "nmos_length_um", target.nmos_length_um)?,
                    pmos_width: nm(name, "pmos_width_um", target.pmos_width_um)?,
                    pmos_length: nm(name, "pmos_length_um", target.pmos_length_um)?,
                },
            )?;
            let low = target.window_low_ohm.ok_or_else(|| format!("switch {name} needs window_low_ohm"))?;
            let high = match (target.window_high_ohm, target.max_on_resistance()) {
                (Some(high), None) => high,
                (None, Some(settling)) => settling,
                _ => return Err(format!("switch {name} needs one of window_high_ohm and a settling target")),
            };
            let width = nm(name, "resistor_width_um", target.resistor_width_um)?;
            let segment_length = nm(name, "segment_um", target.segment_um)?;
            if width < pdk::RHI_A {
                return Err(format!("switch {name}: the resistor is narrower than Rhi.a"));
            }

            // the gate's own spread at each corner, then the count of segments whose whole
            // spread sits deepest inside the window on a log scale
            let mut spans = Vec::new();
            for (corner, nmos, pmos) in &corners.corners {
                let single = Corners { corners: vec![(corner.clone(), nmos.clone(), pmos.clone())] };
                let (worst, best) = extremes(&single, &Switch { gate, resistor: None })?;
                let segment = Resistor { width, segment_length, segments: 1 }.resistance(corner)?;
                spans.push((segment, best.ohms, worst.ohms));
            }
            let depth = |segments: u32| {
                let count = segments as f64;
                spans
                    .iter()
                    .map(|&(segment, best, _)| (count * segment + best) / low)
                    .chain(spans.iter().map(|&(segment, _, worst)| high / (count * segment + worst)))
                    .fold(f64::INFINITY, f64::min)
            };
            let most_segments = (high / spans.iter().map(|span| span.0).fold(f64::INFINITY, f64::min)).ceil() as u32 + 1;
            let segments = (1..=most_segments.max(1)).max_by(|a, b| depth(*a).total_cmp(&depth(*b))).unwrap();
            let switch = Switch { gate, resistor: Some(Resistor { width, segment_length, segments }) };
            let (worst, best) = extremes(corners, &switch)?;
            if best.ohms < low || worst.ohms > high {
                return Err(format!(
                    "switch {name}: {segments} segments give {:.0} to {:.0} ohm at best, outside the window {low:.0} to {high:.0} ohm",
                    best.ohms, worst.ohms
                ));
            }
            Ok(switch)
        }
    }
}

/// Gate capacitance per area of an hv device in strong inversion, F/um2, from the
/// longest stored curve at VDS = 0.1 V, where the overlaps matter least.
pub fn oxide_capacitance(table: &Table) -> Result<f64, String> {
    let length = *table.lengths().last().ok_or("a table without lengths")?;
    let curve = table
        .curve(length, crate::gmid::lookup::TRIODE_VDS, 0.0)
        .ok_or_else(|| format!("{} has no curve at L = {length} um, VDS = 0.1 V, VSB = 0 V", table.device))?;
    let row = curve.rows.last().ok_or("an empty curve")?;
    Ok(row.cgg / (table.width_um * length))
}

/// Channel charge W L Cox (VGS - Vt) of each device, at its full gate drive at the tt corner, coulombs.
pub fn channel_charge(nmos: &Table, pmos: &Table, gate: &Gate, vdd: f64) -> Result<(f64, f64), String> {
    let charge = |table: &Table, width: i32, length: i32| -> Result<f64, String> {
        let (width_um, length_um) = (width as f64 / 1000.0, length as f64 / 1000.0);
        let law = table.triode_at_vsb(length_um, LOWEST_LEVEL)?;
        Ok(width_um * length_um * oxide_capacitance(table)? * (vdd - LOWEST_LEVEL - law.vt).max(0.0))
    };
    Ok((charge(nmos, gate.nmos_width, gate.nmos_length)?, charge(pmos, gate.pmos_width, gate.pmos_length)?))
}

/// Every switch of the design file, sized, with a line each on its spread and charge.
pub fn size_all(
    targets: &BTreeMap<String, Target>,
    corners: &Corners,
    typical: &(Table, Table),
) -> Result<(BTreeMap<String, Switch>, String), String> {
    let mut switches = BTreeMap::new();
    let mut report = String::new();
    for (name, target) in targets {
        let switch = size(name, target, corners)?;
        let (worst, best) = extremes(corners, &switch)?;
        let (nmos_charge, pmos_charge) = channel_charge(&typical.0, &typical.1, &switch.gate, 3.3)?;
        let _ = writeln!(
            report,
            "{name}: {:.0} ohm worst ({} {:.2} V at {} V), {:.0} ohm least ({} {:.2} V at {} V), channel charge {:.1} fC NMOS and {:.1} fC PMOS",
            worst.ohms,
            worst.corner,
            worst.level,
            worst.vdd,
            best.ohms,
            best.corner,
            best.level,
            best.vdd,
            nmos_charge * 1e15,
            pmos_charge * 1e15
        );
        switches.insert(name.clone(), switch);
    }
    Ok((switches, report))
}

/// The predicted on-resistance of a switch at one corner, level and supply: its gate and its resistor.
pub fn on_resistance(corner: &(Corner, Table, Table), switch: &Switch, level: f64, vdd: f64) -> Result<f64, String> {
    let (corner, nmos, pmos) = corner;
    let gate = gate_on_resistance(nmos, pmos, &switch.gate, level, vdd)?
        .ok_or_else(|| format!("at {} neither device of the gate conducts at {level} V", corner.name))?;
    let series = match &switch.resistor {
        Some(resistor) => resistor.resistance(corner)?,
        None => 0.0,
    };
    Ok(gate + series)
}

/// A deck that prints a switch cell's small-signal resistance, closed, with both ends at the level.
pub fn resistance_deck(corner: &Corner, cell: &Path, name: &str, level: f64, vdd: f64) -> String {
    format!(
        "* on-resistance of {name} at {level} V, corner {}\n{}.include {}\n\
         vdd vdd 0 {vdd}\nven en 0 {vdd}\nven_b en_b 0 0\nva a 0 {level}\nvb b 0 dc {level} ac 1\n\
         xswitch a b en en_b vdd 0 {name}\n\
         .control\nset num_threads=1\nac lin 1 1k 1k\nlet r_ohm = 1 / mag(i(vb))\nprint r_ohm\n.endc\n.end\n",
        corner.name,
        corner.header(),
        cell.display()
    )
}

/// The one 'r_ohm = value' line of a run's log.
pub fn parse_resistance(text: &str, source: &str) -> Result<f64, String> {
    super::positive_figure(text, "r_ohm", source)
}
