//! The circuit model that both the SPICE writer and the tiler read, so that
//! schematic and layout come from one source. A circuit is a subcircuit with
//! ordered ports and kit devices whose terminals name nets.

pub mod spice;

use crate::design::Design;
use crate::pdk;
use crate::sizing::switches::{Gate, Switch};
use crate::sizing::Sizes;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceKind {
    Nmos,
    Pmos,
    Mim,
    /// One straight rhigh segment: terminals are its two ends and the substrate.
    Rhigh,
}

impl DeviceKind {
    pub fn model(&self) -> &'static str {
        match self {
            DeviceKind::Nmos => pdk::HV_NMOS,
            DeviceKind::Pmos => pdk::HV_PMOS,
            DeviceKind::Mim => pdk::MIM_CAP,
            DeviceKind::Rhigh => pdk::RHIGH,
        }
    }
}

/// A kit device. MOS terminals are drain, gate, source, body; a MIM's are top plate, bottom
/// plate; a resistor's are its two ends and the substrate.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: DeviceKind,
    pub terminals: Vec<String>,
    /// Total gate width, the MIM side along x or the resistor's width, in nm.
    pub width: i32,
    /// Gate length, the MIM side along y or the resistor's body length, in nm.
    pub length: i32,
    pub fingers: u32,
    /// The layout must surround this device with a closed guard ring of its own tap type.
    pub guard_ring: bool,
}

/// An instance of one of our own cells, with its nets in the cell's port order.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub nets: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// Own cells placed in this one (the channel's op-amps, switches and units).
    pub instances: Vec<Instance>,
}

impl Circuit {
    pub fn device(&self, name: &str) -> &Device {
        self.devices
            .iter()
            .find(|device| device.name == name)
            .unwrap_or_else(|| panic!("circuit {} has no device {name}", self.name))
    }
}

fn terminals(nets: &[&str]) -> Vec<String> {
    nets.iter().map(|net| net.to_string()).collect()
}

/// Transmission gate between a and b: the NMOS conducts with en high, the PMOS with en_b low.
pub fn tgate(design: &Design) -> Circuit {
    let sizes = design.tgate.as_ref().expect("the design file has no [tgate]");
    let gate = Gate {
        nmos_width: sizes.nmos_width,
        nmos_length: sizes.nmos_length,
        pmos_width: sizes.pmos_width,
        pmos_length: sizes.pmos_length,
    };
    switch("tgate", &Switch { gate, resistor: None })
}

/// A switch between a and b: the gate from a, then its rhigh segments in series to b
/// where it has a resistor. The NMOS conducts with en high, the PMOS with en_b low.
pub fn switch(name: &str, switch: &Switch) -> Circuit {
    let gate_end = if switch.resistor.is_some() { "mid" } else { "b" };
    let mut devices = vec![
        Device {
            name: "nmos".into(),
            kind: DeviceKind::Nmos,
            terminals: terminals(&[gate_end, "en", "a", "vss"]),
            width: switch.gate.nmos_width,
            length: switch.gate.nmos_length,
            fingers: 1,
            guard_ring: true,
        },
        Device {
            name: "pmos".into(),
            kind: DeviceKind::Pmos,
            terminals: terminals(&[gate_end, "en_b", "a", "vdd"]),
            width: switch.gate.pmos_width,
            length: switch.gate.pmos_length,
            fingers: 1,
            guard_ring: true,
        },
    ];
    if let Some(resistor) = &switch.resistor {
        for index in 1..=resistor.segments {
            let from = if index == 1 { "mid".to_string() } else { format!("r{}", index - 1) };
            let to = if index == resistor.segments { "b".to_string() } else { format!("r{index}") };
            devices.push(Device {
                name: format!("r{index}"),
                kind: DeviceKind::Rhigh,
                terminals: vec![from, to, "vss".into()],
                width: resistor.width,
                length: resistor.segment_length,
                fingers: 1,
                guard_ring: false,
            });
        }
    }
    Circuit { name: name.into(), ports: terminals(&["a", "b", "en", "en_b", "vdd", "vss"]), devices, instances: Vec::new() }
}

/// The channel's switch cells from the sizes, one per distinct switch.
pub fn switches(sizes: &Sizes) -> Vec<Circuit> {
    sizes.switches.iter().map(|(name, sized)| switch(&format!("{name}_switch"), sized)).collect()
}

/// One MIM unit, top plate first.
pub fn cunit(design: &Design) -> Circuit {
    let unit = design.cunit.as_ref().expect("the design has no unit until Design::with_unit");
    Circuit {
        name: "cunit".into(),
        ports: terminals(&["top", "bottom"]),
        devices: vec![Device {
            name: "cap".into(),
            kind: DeviceKind::Mim,
            terminals: terminals(&["top", "bottom"]),
            width: unit.width,
            length: unit.length,
            fingers: 1,
            guard_ring: false,
        }],
        instances: Vec::new(),
    }
}

/// The cells of the design file, in the order they are written.
pub fn cells(design: &Design) -> Vec<Circuit> {
    let mut circuits = Vec::new();
    if design.tgate.is_some() {
        circuits.push(tgate(design));
    }
    circuits.push(cunit(design));
    circuits
}

/// Nets of each op-amp MOS device: drain, gate, source, body.
const OPAMP_MOS: &[(&str, [&str; 4])] = &[
    // bias: ibias sunk by an NMOS diode, mirrored to PMOS and cascode diodes
    ("bn", ["ibias", "ibias", "vss", "vss"]),
    ("bm1", ["bp", "ibias", "vss", "vss"]),
    ("bpd", ["bp", "bp", "vdd", "vdd"]),
    ("bm2", ["bpc", "ibias", "vss", "vss"]),
    ("bpcd", ["bpc", "bpc", "vdd", "vdd"]),
    ("bm3", ["bnc", "bp", "vdd", "vdd"]),
    ("bncd", ["bnc", "bnc", "vss", "vss"]),
    // class-AB stacks: replicas of the output device and of the floating device
    ("bm4", ["bpab", "ibias", "vss", "vss"]),
    ("dp1", ["dpm", "dpm", "vdd", "vdd"]),
    ("dp2", ["bpab", "bpab", "dpm", "vdd"]),
    ("bm5", ["bnab", "bp", "vdd", "vdd"]),
    ("dn1", ["dnm", "dnm", "vss", "vss"]),
    ("dn2", ["bnab", "bnab", "dnm", "vss"]),
    // reference of the current switch
    ("bm6", ["vref", "bp", "vdd", "vdd"]),
    ("dr1", ["vref", "vref", "drm", "vss"]),
    ("dr2", ["drm", "drm", "vss", "vss"]),
    // PMOS input pair, its tail and the current switch
    ("pt", ["ps", "bp", "vdd", "vdd"]),
    ("p1", ["n1b", "inp", "ps", "vdd"]),
    ("p2", ["n1a", "inn", "ps", "vdd"]),
    ("psw", ["sw", "vref", "ps", "vdd"]),
    ("nsd", ["sw", "sw", "vss", "vss"]),
    ("nst", ["ns", "sw", "vss", "vss"]),
    // idle current of the switch mirror
    ("pidle", ["sw", "bp", "vdd", "vdd"]),
    // complement sinks: with the NMOS pair they draw the whole NMOS tail from the top nodes
    ("pcm", ["cm", "bp", "vdd", "vdd"]),
    ("ncm", ["cm", "sw", "vss", "vss"]),
    ("ncd", ["cm", "cm", "vss", "vss"]),
    ("nda", ["p1a", "cm", "vss", "vss"]),
    ("ndb", ["p1b", "cm", "vss", "vss"]),
    // NMOS input pair
    ("n1", ["p1b", "inp", "ns", "vss"]),
    ("n2", ["p1a", "inn", "ns", "vss"]),
    // summing stage: top sources and cascodes
    ("pa", ["p1a", "bp", "vdd", "vdd"]),
    ("pb", ["p1b", "bp", "vdd", "vdd"]),
    ("pca", ["p2a", "bpc", "p1a", "vdd"]),
    ("pcb", ["p2b", "bpc", "p1b", "vdd"]),
    // bottom mirror with its input on side a, and cascodes
    ("na", ["n1a", "n2a", "vss", "vss"]),
    ("nb", ["n1b", "n2a", "vss", "vss"]),
    ("nca", ["n2a", "bnc", "n1a", "vss"]),
    ("ncb", ["n2b", "bnc", "n1b", "vss"]),
    // floating current source (side a) and class-AB control (side b)
    ("fpa", ["n2a", "bpab", "p2a", "vdd"]),
    ("fna", ["p2a", "bnab", "n2a", "vss"]),
    ("fpb", ["n2b", "bpab", "p2b", "vdd"]),
    ("fnb", ["p2b", "bnab", "n2b", "vss"]),
    // output stage
    ("po", ["out", "p2b", "vdd", "vdd"]),
    ("no", ["out", "n2b", "vss", "vss"]),
];

/// The rail-to-rail class-AB op-amp: complementary input pairs with a current
/// switch, a folded-cascode summing stage, a floating class-AB control and a
/// common-source output pair, with Miller capacitors from the output to the
/// sources of the output-side cascodes.
pub fn opamp(sizes: &crate::sizing::Sizes) -> Result<Circuit, String> {
    let mut devices = Vec::new();
    for (name, nets) in OPAMP_MOS {
        let size = sizes.devices.get(*name).ok_or_else(|| format!("the sizes hold no op-amp device {name}"))?;
        let kind = match size.kind {
            crate::sizing::Kind::Nmos => DeviceKind::Nmos,
            crate::sizing::Kind::Pmos => DeviceKind::Pmos,
        };
        let expected = if nets[3] == "vdd" { DeviceKind::Pmos } else { DeviceKind::Nmos };
        if kind != expected {
            return Err(format!("the sizes give op-amp device {name} the wrong kind"));
        }
        devices.push(Device {
            name: name.to_string(),
            kind,
            terminals: terminals(nets),
            width: size.width,
            length: size.length,
            fingers: size.fingers,
            guard_ring: matches!(*name, "po" | "no"),
        });
    }
    if let Some(extra) = sizes.devices.keys().find(|name| !OPAMP_MOS.iter().any(|(known, _)| known == name)) {
        return Err(format!("the sizes hold {extra}, which is no op-amp device"));
    }

    // Miller capacitors, bottom plate on the low-impedance output
    for (name, node) in [("cmp", "p1b"), ("cmn", "n1b")] {
        devices.push(Device {
            name: name.into(),
            kind: DeviceKind::Mim,
            terminals: terminals(&[node, "out"]),
            width: sizes.miller_side,
            length: sizes.miller_side,
            fingers: 1,
            guard_ring: false,
        });
    }

    // cascode bias decoupling, bottom plate on the supply
    for (name, node, rail) in [
        ("cbpc", "bpc", "vdd"), // PMOS cascode gates
        ("cbnc", "bnc", "vss"), // NMOS cascode gates
    ] {
        let side = *sizes.decoupling.get(node).ok_or_else(|| format!("the sizes hold no decoupling capacitor on {node}"))?;
        devices.push(Device {
            name: name.into(),
            kind: DeviceKind::Mim,
            terminals: terminals(&[node, rail]),
            width: side,
            length: side,
            fingers: 1,
            guard_ring: false,
        });
    }
    if let Some(extra) = sizes.decoupling.keys().find(|node| !matches!(node.as_str(), "bpc" | "bnc")) {
        return Err(format!("the sizes decouple {extra}, which is no cascode bias node"));
    }
    Ok(Circuit {
        name: "opamp".into(),
        ports: terminals(&["inp", "inn", "out", "ibias", "vdd", "vss"]),
        devices,
        instances: Vec::new(),
    })
}

/// One row of the op-amp's floorplan as a circuit of its own: the row's devices as the
/// op-amp holds them, and every net they touch as a port (a row's nets all leave it),
/// in the order the devices name them, with the rail that their bodies share last.
pub fn opamp_row(opamp: &Circuit, plan: &crate::layout::floorplan::RowPlan) -> Circuit {
    let devices: Vec<Device> = plan.devices().iter().map(|name| opamp.device(name).clone()).collect();
    let rail = devices[0].terminals[3].clone();
    let mut ports: Vec<String> = Vec::new();
    for device in &devices {
        assert_eq!(device.terminals[3], rail, "{}: the bodies of a row are one rail", plan.name);
        for net in &device.terminals[..3] {
            if *net != rail && !ports.contains(net) {
                ports.push(net.clone());
            }
        }
    }
    ports.push(rail);
    Circuit { name: plan.cell_name(), ports, devices, instances: Vec::new() }
}

/// The [channel] section of the design file: how many units make each capacitor, and
/// the inverters that make the complementary gate signals.
#[derive(Clone, Debug, PartialEq, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ChannelTargets {
    pub feedback_units: u32,
    pub hold_units: u32,
    pub inverter_nmos_width_um: f64,
    pub inverter_nmos_length_um: f64,
    pub inverter_pmos_width_um: f64,
    pub inverter_pmos_length_um: f64,
}

impl ChannelTargets {
    pub fn parse(text: &str, source: &str) -> Result<ChannelTargets, String> {
        #[derive(serde::Deserialize)]
        struct File {
            channel: Option<ChannelTargets>,
        }
        let file: File = toml::from_str(text).map_err(|error| format!("design file {source} is not valid: {error}"))?;
        let targets = file.channel.ok_or_else(|| format!("design file {source} has no [channel] section"))?;
        if targets.feedback_units == 0 || targets.hold_units == 0 {
            return Err(format!("design file {source}: a capacitor of the channel has no unit"));
        }
        Ok(targets)
    }
}

/// The channel's ports, in the order of the plan's port table.
pub const CHANNEL_PORTS: [&str; 11] =
    ["vdd", "vss", "ibias", "vmid", "vpark", "inn", "gout", "out", "reset", "sample", "fbsel"];

/// The switched-capacitor charge amplifier with reset, selectable feedback and a
/// sample-and-hold. A1 holds inn at vmid with C1 (and C2 when fbsel is high) from inn to
/// gout, S1 resets them, S4 samples gout onto C3 and the follower A2 drives out. The
/// reference at ibias is mirrored 1:1 into each op-amp's own ibias, through the same
/// devices that the op-amp's sizing gives its bias diodes.
pub fn channel(sizes: &Sizes, targets: &ChannelTargets) -> Result<Circuit, String> {
    let nm = |value: f64| (value * 1000.0).round() as i32;
    let sized = |name: &str| sizes.devices.get(name).ok_or_else(|| format!("the sizes hold no op-amp device {name}"));
    let mut devices = Vec::new();
    let mos = |name: &str, kind: DeviceKind, nets: [&str; 4], width: i32, length: i32, fingers: u32| Device {
        name: name.into(),
        kind,
        terminals: terminals(&nets),
        width,
        length,
        fingers,
        guard_ring: false,
    };

    // bias: the reference into an NMOS diode, a PMOS diode, and a PMOS source for each op-amp
    let (diode_n, diode_p) = (sized("bn")?, sized("bpd")?);
    devices.push(mos("bn", DeviceKind::Nmos, ["ibias", "ibias", "vss", "vss"], diode_n.width, diode_n.length, diode_n.fingers));
    devices.push(mos("bm", DeviceKind::Nmos, ["bp", "ibias", "vss", "vss"], diode_n.width, diode_n.length, diode_n.fingers));
    devices.push(mos("bpd", DeviceKind::Pmos, ["bp", "bp", "vdd", "vdd"], diode_p.width, diode_p.length, diode_p.fingers));
    for (name, net) in [("bp1", "ib1"), ("bp2", "ib2")] {
        devices.push(mos(name, DeviceKind::Pmos, [net, "bp", "vdd", "vdd"], diode_p.width, diode_p.length, diode_p.fingers));
    }

    // inverters for the complementary gate signals
    let (nmos_width, nmos_length) = (nm(targets.inverter_nmos_width_um), nm(targets.inverter_nmos_length_um));
    let (pmos_width, pmos_length) = (nm(targets.inverter_pmos_width_um), nm(targets.inverter_pmos_length_um));
    if nmos_length < pdk::GAT_A3 || pmos_length < pdk::GAT_A4 || nmos_width <= 0 || pmos_width <= 0 {
        return Err("the channel's inverter is under the 3.3 V minimum length or has no width".into());
    }
    for signal in ["reset", "sample", "fbsel"] {
        let inverted = format!("{signal}_b");
        devices.push(mos(&format!("in_{signal}"), DeviceKind::Nmos, [&inverted, signal, "vss", "vss"], nmos_width, nmos_length, 1));
        devices.push(mos(&format!("ip_{signal}"), DeviceKind::Pmos, [&inverted, signal, "vdd", "vdd"], pmos_width, pmos_length, 1));
    }

    // op-amps and switches
    let instance = |name: &str, cell: &str, nets: &[&str]| Instance { name: name.into(), cell: cell.into(), nets: terminals(nets) };
    for cell in ["reset_switch", "feedback_switch", "sample_switch"] {
        let switch = cell.trim_end_matches("_switch");
        if !sizes.switches.contains_key(switch) {
            return Err(format!("the sizes hold no {switch} switch for {cell}"));
        }
    }
    let mut instances = vec![
        instance("a1", "opamp", &["vmid", "inn", "gout", "ib1", "vdd", "vss"]),
        instance("a2", "opamp", &["held", "out", "out", "ib2", "vdd", "vss"]),
        instance("s1", "reset_switch", &["gout", "inn", "reset", "reset_b", "vdd", "vss"]),
        instance("s2", "feedback_switch", &["gout", "c2b", "fbsel", "fbsel_b", "vdd", "vss"]),
        instance("s3", "feedback_switch", &["vpark", "c2b", "fbsel_b", "fbsel", "vdd", "vss"]),
        instance("s4", "sample_switch", &["gout", "held", "sample", "sample_b", "vdd", "vss"]),
    ];

    // capacitors of repeated units, bottom plates on the low-impedance side
    for (name, top, bottom, count) in [
        ("c1", "inn", "gout", targets.feedback_units),
        ("c2", "inn", "c2b", targets.feedback_units),
        ("c3", "held", "vss", targets.hold_units),
    ] {
        for index in 1..=count {
            instances.push(instance(&format!("{name}_{index}"), "cunit", &[top, bottom]));
        }
    }
    Ok(Circuit { name: "channel".into(), ports: terminals(&CHANNEL_PORTS), devices, instances })
}
