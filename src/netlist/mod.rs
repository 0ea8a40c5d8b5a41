//! The circuit model that both the SPICE writer and the tiler read, so that
//! schematic and layout come from one source. A circuit is a subcircuit with
//! ordered ports and kit devices whose terminals name nets.

pub mod spice;

use crate::design::Design;
use crate::pdk;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceKind {
    Nmos,
    Pmos,
    Mim,
}

impl DeviceKind {
    pub fn model(&self) -> &'static str {
        match self {
            DeviceKind::Nmos => pdk::HV_NMOS,
            DeviceKind::Pmos => pdk::HV_PMOS,
            DeviceKind::Mim => pdk::MIM_CAP,
        }
    }
}

/// A kit device. MOS terminals are drain, gate, source, body; a MIM's are top plate, bottom plate.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: DeviceKind,
    pub terminals: Vec<String>,
    /// Total gate width, or the MIM side along x, in nm.
    pub width: i32,
    /// Gate length, or the MIM side along y, in nm.
    pub length: i32,
    pub fingers: u32,
    /// The layout must surround this device with a closed guard ring of its own tap type.
    pub guard_ring: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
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
    let sizes = &design.tgate;
    Circuit {
        name: "tgate".into(),
        ports: terminals(&["a", "b", "en", "en_b", "vdd", "vss"]),
        devices: vec![
            Device {
                name: "nmos".into(),
                kind: DeviceKind::Nmos,
                terminals: terminals(&["b", "en", "a", "vss"]),
                width: sizes.nmos_width,
                length: sizes.nmos_length,
                fingers: 1,
                guard_ring: true,
            },
            Device {
                name: "pmos".into(),
                kind: DeviceKind::Pmos,
                terminals: terminals(&["b", "en_b", "a", "vdd"]),
                width: sizes.pmos_width,
                length: sizes.pmos_length,
                fingers: 1,
                guard_ring: true,
            },
        ],
    }
}

/// One MIM unit, top plate first.
pub fn cunit(design: &Design) -> Circuit {
    Circuit {
        name: "cunit".into(),
        ports: terminals(&["top", "bottom"]),
        devices: vec![Device {
            name: "cap".into(),
            kind: DeviceKind::Mim,
            terminals: terminals(&["top", "bottom"]),
            width: design.cunit.width,
            length: design.cunit.length,
            fingers: 1,
            guard_ring: false,
        }],
    }
}

/// Every cell that leasizer writes, in the order they are written.
pub fn cells(design: &Design) -> Vec<Circuit> {
    vec![tgate(design), cunit(design)]
}
