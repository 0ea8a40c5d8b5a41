//! Op-amp sizing from the gm/ID tables. Each device of the [opamp] targets in
//! the design file is either sized on its own, from a current and a gm/ID at
//! the sizing corner, or scaled from another device of the same length by the
//! ratio of their currents, so that mirrors keep their ratios exactly. The two
//! Miller capacitors are sized for the GBW target from the lower input-pair gm
//! at the GBW corner. The unit capacitor and the decoupling capacitors of the
//! cascode bias nodes are squares sized for their own targets.

pub mod cunit;
pub mod predict;
pub mod reset;
pub mod switches;

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use serde::Deserialize;

use crate::design::Cunit;
use crate::gmid::{Bias, Table};
use crate::pdk;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Nmos,
    Pmos,
}

impl Kind {
    pub fn model(&self) -> &'static str {
        match self {
            Kind::Nmos => pdk::HV_NMOS,
            Kind::Pmos => pdk::HV_PMOS,
        }
    }
}

/// One device's target.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceTarget {
    pub kind: Kind,
    pub current_ua: f64,
    pub length_um: f64,
    /// Sized on its own at this gm/ID.
    pub gm_id: Option<f64>,
    /// Scaled from this device by the ratio of the currents.
    pub mirror_of: Option<String>,
    /// Drawn in an even number of fingers, as a device of a matched group in common
    /// centroid must be (design review R20).
    #[serde(default)]
    pub even_fingers: bool,
}

/// The [opamp] section of the design file.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    /// Corner, VDS and VSB at which every device is sized.
    pub corner: String,
    pub vds: f64,
    pub vsb: f64,
    /// GBW that the Miller capacitors are sized for, at gbw_corner.
    pub gbw_hz: f64,
    pub gbw_corner: String,
    /// The input devices whose lower gm sets the GBW.
    pub input_pair: Vec<String>,
    pub decoupling: Decoupling,
    pub devices: BTreeMap<String, DeviceTarget>,
}

/// Capacitance from each cascode bias node to its supply, F.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Decoupling {
    pub bpc: f64,
    pub bnc: f64,
}

impl Decoupling {
    /// Each node with its capacitance.
    pub fn nodes(&self) -> [(&'static str, f64); 2] {
        [("bpc", self.bpc), ("bnc", self.bnc)]
    }
}

#[derive(Deserialize)]
struct DesignFile {
    opamp: Option<Targets>,
}

pub fn targets(path: &Path) -> Result<Targets, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| format!("cannot read design file {}: {error}", path.display()))?;
    parse_targets(&text, &path.display().to_string())
}

pub fn parse_targets(text: &str, source: &str) -> Result<Targets, String> {
    let file: DesignFile =
        toml::from_str(text).map_err(|error| format!("design file {source} is not valid: {error}"))?;
    file.opamp.ok_or_else(|| format!("design file {source} has no [opamp] targets"))
}

/// A sized device. Widths and lengths in nm.
#[derive(Clone, Debug, PartialEq)]
pub struct DeviceSize {
    pub kind: Kind,
    /// Total width over all fingers.
    pub width: i32,
    pub length: i32,
    pub fingers: u32,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Sizes {
    /// Side of the square unit capacitor, nm.
    pub cunit_side: i32,
    pub devices: BTreeMap<String, DeviceSize>,
    /// Side of each square Miller capacitor, nm.
    pub miller_side: i32,
    /// Side of the square decoupling capacitor of each cascode bias node, nm.
    pub decoupling: BTreeMap<String, i32>,
    /// Each switch by its name in the design file.
    pub switches: BTreeMap<String, switches::Switch>,
    /// Predicted op-amp figures by condition, such as tt_1v65.
    pub predictions: BTreeMap<String, predict::Recorded>,
}

/// The widest finger; the kit's hv models hold up to 10 um.
pub const FINGER_MAX_NM: i32 = 10_000;

/// MIM capacitance per area and per edge (cap_cmim at its typical corner).
pub const MIM_AREA_F_PER_UM2: f64 = 1.5e-15;
pub const MIM_EDGE_F_PER_UM: f64 = 40e-18;

/// MIM capacitance of the kit's fast (cap_bcs) and slow (cap_wcs) sections against typ.
pub const MIM_FAST: f64 = 0.9;
pub const MIM_SLOW: f64 = 1.1;

/// Fingers and total width, in nm on the manufacturing grid, for a total width in um:
/// the fewest fingers of at most FINGER_MAX_NM, or the fewest even count when asked.
pub fn fingered(width_um: f64, even: bool) -> (i32, u32) {
    let width = width_um * 1000.0;
    let mut fingers = (width / FINGER_MAX_NM as f64).ceil().max(1.0) as u32;
    if even && fingers % 2 == 1 {
        fingers += 1;
    }
    let finger = ((width / fingers as f64) / pdk::GRID as f64).round() as i32 * pdk::GRID;
    (finger * fingers as i32, fingers)
}

/// Side in nm of a square cap_cmim of `farads`, on the 10 nm step.
pub fn mim_side(farads: f64) -> i32 {
    // area and edge terms: a s^2 + 4 p s = C
    let (area, edge) = (MIM_AREA_F_PER_UM2, MIM_EDGE_F_PER_UM);
    let side_um = (-4.0 * edge + (16.0 * edge * edge + 4.0 * area * farads).sqrt()) / (2.0 * area);
    ((side_um * 100.0).round() as i32) * 10
}

/// Capacitance of a square cap_cmim of side nm.
pub fn mim_capacitance(side: i32) -> f64 {
    let side_um = side as f64 / 1000.0;
    MIM_AREA_F_PER_UM2 * side_um * side_um + 4.0 * MIM_EDGE_F_PER_UM * side_um
}

/// The table of a device kind at a corner, from the folder that `leasizer tables` writes.
pub fn table_for(folder: &Path, kind: Kind, corner: &str) -> Result<Table, String> {
    Table::read(&folder.join(crate::gmid::sweep::file_name(kind.model(), corner)))
}

/// The op-amp from its targets and the tables, and the unit capacitor for `cunit_capacitance` (F).
pub fn size(targets: &Targets, cunit_capacitance: f64, tables: &Path) -> Result<Sizes, String> {
    let cunit_side = cunit::side(cunit_capacitance)?;
    let tt = |kind| table_for(tables, kind, &targets.corner);
    let (nmos, pmos) = (tt(Kind::Nmos)?, tt(Kind::Pmos)?);
    let table = |kind| match kind {
        Kind::Nmos => &nmos,
        Kind::Pmos => &pmos,
    };

    // devices sized on their own
    let mut devices: BTreeMap<String, DeviceSize> = BTreeMap::new();
    for (name, target) in &targets.devices {
        if target.current_ua <= 0.0 {
            return Err(format!("opamp device {name}: current {} uA is not positive", target.current_ua));
        }
        match (&target.gm_id, &target.mirror_of) {
            (Some(gm_id), None) => {
                let point = table(target.kind)
                    .lookup(target.length_um, targets.vds, targets.vsb, Bias::GmId(*gm_id))
                    .map_err(|error| format!("opamp device {name}: {error}"))?;
                let (width, fingers) = fingered(target.current_ua * 1e-6 / point.id_w, target.even_fingers);
                devices.insert(name.clone(), DeviceSize { kind: target.kind, width, length: length(target, name)?, fingers });
            }
            (None, Some(_)) => {}
            _ => return Err(format!("opamp device {name} needs exactly one of gm_id and mirror_of")),
        }
    }

    // mirrors scaled from their reference
    for (name, target) in &targets.devices {
        let Some(reference) = &target.mirror_of else { continue };
        let (Some(source), Some(sized)) = (targets.devices.get(reference), devices.get(reference)) else {
            return Err(format!("opamp device {name} mirrors {reference}, which is not sized on its own"));
        };
        if source.kind != target.kind || (source.length_um - target.length_um).abs() > 1e-9 {
            return Err(format!("opamp device {name} mirrors {reference}, of another kind or length"));
        }
        let width_um = sized.width as f64 / 1000.0 * target.current_ua / source.current_ua;
        let (width, fingers) = fingered(width_um, target.even_fingers);
        devices.insert(name.clone(), DeviceSize { kind: target.kind, width, length: sized.length, fingers });
    }

    // Miller capacitors: GBW = gm / (2 pi (C1 + C2)) with the lower input gm
    let mut gm_least = f64::INFINITY;
    for name in &targets.input_pair {
        let (Some(target), Some(sized)) = (targets.devices.get(name), devices.get(name)) else {
            return Err(format!("input device {name} is not an opamp device"));
        };
        let table = table_for(tables, target.kind, &targets.gbw_corner)?;
        let density = target.current_ua * 1e-6 / (sized.width as f64 / 1000.0);
        let point = table
            .lookup(target.length_um, targets.vds, targets.vsb, Bias::IdW(density))
            .map_err(|error| format!("input device {name} at {}: {error}", targets.gbw_corner))?;
        gm_least = gm_least.min(point.gm_id * target.current_ua * 1e-6);
    }
    if !gm_least.is_finite() {
        return Err("the [opamp] targets name no input_pair".into());
    }
    let each = gm_least / (2.0 * std::f64::consts::PI * targets.gbw_hz) / 2.0;

    // cascode bias decoupling, squares sized as the unit is
    let mut decoupling = BTreeMap::new();
    for (node, farads) in targets.decoupling.nodes() {
        decoupling.insert(node.to_string(), cunit::square_side(farads, &format!("{node} decoupling"))?);
    }
    Ok(Sizes {
        cunit_side,
        devices,
        miller_side: mim_side(each),
        decoupling,
        switches: BTreeMap::new(),
        predictions: BTreeMap::new(),
    })
}

fn length(target: &DeviceTarget, name: &str) -> Result<i32, String> {
    let length = (target.length_um * 1000.0).round() as i32;
    let minimum = match target.kind {
        Kind::Nmos => pdk::GAT_A3,
        Kind::Pmos => pdk::GAT_A4,
    };
    if length < minimum || length % (2 * pdk::GRID) != 0 {
        return Err(format!("opamp device {name}: L {} um is under the minimum or off the 10 nm step", target.length_um));
    }
    Ok(length)
}

impl Sizes {
    /// The square unit capacitor as drawn.
    pub fn cunit(&self) -> Cunit {
        Cunit { width: self.cunit_side, length: self.cunit_side }
    }

    /// The sizes file, opening with its generator line.
    pub fn write(&self, generator: &str) -> String {
        let decoupling: Vec<String> = self.decoupling.iter().map(|(node, side)| format!("{node} = {}", um(*side))).collect();
        let mut text = format!(
            "# {generator}\n[cunit]\nside_um = {}\n\n[opamp]\nmiller_side_um = {}\ndecoupling_side_um = {{ {} }}\n\n[opamp.devices]\n",
            um(self.cunit_side),
            um(self.miller_side),
            decoupling.join(", ")
        );
        for (name, device) in &self.devices {
            let kind = match device.kind {
                Kind::Nmos => "nmos",
                Kind::Pmos => "pmos",
            };
            let _ = writeln!(
                text,
                "{name} = {{ kind = \"{kind}\", w_um = {}, l_um = {}, ng = {} }}",
                um(device.width),
                um(device.length),
                device.fingers
            );
        }
        for (name, switch) in &self.switches {
            let gate = &switch.gate;
            let _ = write!(
                text,
                "\n[switches.{name}]\nnmos_w_um = {}\nnmos_l_um = {}\npmos_w_um = {}\npmos_l_um = {}\n",
                um(gate.nmos_width),
                um(gate.nmos_length),
                um(gate.pmos_width),
                um(gate.pmos_length)
            );
            if let Some(resistor) = &switch.resistor {
                let _ = writeln!(
                    text,
                    "resistor_w_um = {}\nsegment_l_um = {}\nsegments = {}",
                    um(resistor.width),
                    um(resistor.segment_length),
                    resistor.segments
                );
            }
        }
        for (key, recorded) in &self.predictions {
            let _ = write!(
                text,
                "\n[predictions.{key}]\ncorner = \"{}\"\nvdd = {}\nvin = {}\n",
                recorded.corner, recorded.vdd, recorded.vin
            );
            let prediction = &recorded.prediction;
            let _ = writeln!(text, "gain_vv = {:.4e}", prediction.gain);
            let _ = writeln!(text, "gbw_hz = {:.4e}", prediction.gbw_hz);
            let _ = writeln!(text, "phase_margin_deg = {:.2}", prediction.phase_margin_deg);
            let _ = writeln!(text, "white_noise_v_rthz = {:.4e}", prediction.white_v);
            let _ = writeln!(text, "flicker_corner_hz = {:.4e}", prediction.flicker_corner_hz);
            let _ = writeln!(text, "quiescent_a = {:.4e}", prediction.quiescent_a);
        }
        text
    }

    pub fn read(path: &Path) -> Result<Sizes, String> {
        let text =
            std::fs::read_to_string(path).map_err(|error| format!("cannot read sizes {}: {error}", path.display()))?;
        Sizes::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, source: &str) -> Result<Sizes, String> {
        #[derive(Deserialize)]
        #[serde(deny_unknown_fields)]
        struct File {
            cunit: CunitFile,
            opamp: OpampFile,
            #[serde(default)]
            switches: BTreeMap<String, SwitchFile>,
            #[serde(default)]
            predictions: BTreeMap<String, PredictionFile>,
        }
        #[derive(Deserialize)]
        #[serde(deny_unknown_fields)]
        struct PredictionFile {
            corner: String,
            vdd: f64,
            vin: f64,
            gain_vv: f64,
            gbw_hz: f64,
            phase_margin_deg: f64,
            white_noise_v_rthz: f64,
            flicker_corner_hz: f64,
            quiescent_a: f64,
        }
        #[derive(Deserialize)]
        #[serde(deny_unknown_fields)]
        struct SwitchFile {
            nmos_w_um: f64,
            nmos_l_um: f64,
            pmos_w_um: f64,
            pmos_l_um: f64,
            resistor_w_um: Option<f64>,
            segment_l_um: Option<f64>,
            segments: Option<u32>,
        }
        #[derive(Deserialize)]
        #[serde(deny_unknown_fields)]
        struct CunitFile {
            side_um: f64,
        }
        #[derive(Deserialize)]
        #[serde(deny_unknown_fields)]
        struct OpampFile {
            miller_side_um: f64,
            decoupling_side_um: BTreeMap<String, f64>,
            devices: BTreeMap<String, DeviceFile>,
        }
        #[derive(Deserialize)]
        #[serde(deny_unknown_fields)]
        struct DeviceFile {
            kind: Kind,
            w_um: f64,
            l_um: f64,
            ng: u32,
        }
        let file: File = toml::from_str(text).map_err(|error| format!("sizes {source} are not valid: {error}"))?;
        let nm = |value: f64| (value * 1000.0).round() as i32;
        let cunit_side = nm(file.cunit.side_um);
        Cunit::new(cunit_side, cunit_side).map_err(|error| format!("sizes {source}: {error}"))?;
        let mut decoupling = BTreeMap::new();
        for (node, side_um) in file.opamp.decoupling_side_um {
            let side = nm(side_um);
            Cunit::new(side, side).map_err(|error| format!("sizes {source}: decoupling capacitor on {node}: {error}"))?;
            decoupling.insert(node, side);
        }
        let mut devices = BTreeMap::new();
        for (name, device) in file.opamp.devices {
            if device.ng == 0 || device.w_um <= 0.0 || device.l_um <= 0.0 {
                return Err(format!("sizes {source}: device {name} has no width, length or finger"));
            }
            devices.insert(name, DeviceSize { kind: device.kind, width: nm(device.w_um), length: nm(device.l_um), fingers: device.ng });
        }
        let mut switches = BTreeMap::new();
        for (name, switch) in file.switches {
            let gate = switches::Gate {
                nmos_width: nm(switch.nmos_w_um),
                nmos_length: nm(switch.nmos_l_um),
                pmos_width: nm(switch.pmos_w_um),
                pmos_length: nm(switch.pmos_l_um),
            };
            if gate.nmos_width <= 0 || gate.nmos_length <= 0 || gate.pmos_width <= 0 || gate.pmos_length <= 0 {
                return Err(format!("sizes {source}: switch {name} has a gate without width or length"));
            }
            let resistor = match (switch.resistor_w_um, switch.segment_l_um, switch.segments) {
                (None, None, None) => None,
                (Some(width), Some(length), Some(segments)) if width > 0.0 && length > 0.0 && segments > 0 => {
                    Some(switches::Resistor { width: nm(width), segment_length: nm(length), segments })
                }
                _ => return Err(format!("sizes {source}: switch {name} has part of a resistor")),
            };
            switches.insert(name, switches::Switch { gate, resistor });
        }
        let predictions = file
            .predictions
            .into_iter()
            .map(|(key, entry)| {
                let prediction = predict::Prediction {
                    gain: entry.gain_vv,
                    gbw_hz: entry.gbw_hz,
                    phase_margin_deg: entry.phase_margin_deg,
                    white_v: entry.white_noise_v_rthz,
                    flicker_corner_hz: entry.flicker_corner_hz,
                    quiescent_a: entry.quiescent_a,
                };
                (key, predict::Recorded { corner: entry.corner, vdd: entry.vdd, vin: entry.vin, prediction })
            })
            .collect();
        Ok(Sizes { cunit_side, devices, miller_side: nm(file.opamp.miller_side_um), decoupling, switches, predictions })
    }
}

/// The one 'name = value' line of a run's output, as a positive number. A missing or
/// doubled line, an unreadable value or one that is not positive and finite is an error.
pub fn positive_figure(text: &str, name: &str, source: &str) -> Result<f64, String> {
    let values: Vec<&str> = text
        .lines()
        .filter_map(|line| line.split_once('=').filter(|(key, _)| key.trim() == name).map(|(_, value)| value.trim()))
        .collect();
    let [value] = values.as_slice() else {
        return Err(format!("{source}: {} lines of {name}, not one", values.len()));
    };
    let number: f64 = value.parse().map_err(|_| format!("{source}: {name} '{value}' is not a number"))?;
    if !number.is_finite() || number <= 0.0 {
        return Err(format!("{source}: {name} {number} is not a positive number"));
    }
    Ok(number)
}

/// A prediction against its simulation: both positive and finite, and neither more
/// than `factor` times the other.
pub fn within_factor(predicted: f64, simulated: f64, factor: f64) -> Result<(), String> {
    if !(predicted.is_finite() && simulated.is_finite() && predicted > 0.0 && simulated > 0.0) {
        return Err(format!("prediction {predicted:e} or simulation {simulated:e} is not a positive number"));
    }
    let ratio = predicted / simulated;
    if ratio > factor || ratio < 1.0 / factor {
        return Err(format!("prediction {predicted:.4e} is {ratio:.3} times the simulated {simulated:.4e}, beyond a factor of {factor}"));
    }
    Ok(())
}

/// nm as um with no trailing zeros.
fn um(nm: i32) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.to_string()
}
