use super::{Circuit, DeviceKind};

/// A length in nm as SPICE micrometres, with no trailing zeros (450 gives 0.45u).
pub fn micrometres(nm: i32) -> String {
    let whole = nm / 1000;
    let fraction = (nm % 1000).abs();
    if fraction == 0 {
        format!("{whole}u")
    } else {
        let digits = format!("{fraction:03}");
        format!("{whole}.{}u", digits.trim_end_matches('0'))
    }
}

/// The subcircuit as SPICE text, opening with a line that names its generator.
pub fn write(circuit: &Circuit, generator: &str) -> String {
    let mut text = format!("* {generator}\n");
    text.push_str(&format!(".subckt {} {}\n", circuit.name, circuit.ports.join(" ")));
    for device in &circuit.devices {
        let sizes = match device.kind {
            DeviceKind::Nmos | DeviceKind::Pmos => format!(
                "w={} l={} ng={} m=1",
                micrometres(device.width),
                micrometres(device.length),
                device.fingers
            ),
            DeviceKind::Mim => format!("w={} l={} m=1", micrometres(device.width), micrometres(device.length)),
            DeviceKind::Rhigh => format!("w={} l={} b=0 m=1", micrometres(device.width), micrometres(device.length)),
        };
        text.push_str(&format!(
            "X{} {} {} {}\n",
            device.name,
            device.terminals.join(" "),
            device.kind.model(),
            sizes
        ));
    }
    for instance in &circuit.instances {
        text.push_str(&format!("X{} {} {}\n", instance.name, instance.nets.join(" "), instance.cell));
    }
    text.push_str(&format!(".ends {}\n", circuit.name));
    text
}
