//! Predicted figures of the sized op-amp, read from the gm/ID tables before ngspice
//! is asked. The bias chain places every device: the diode voltages, the current
//! switch's share of the tail, the class-AB loops that set the output current and
//! the cascode nodes. Each device's gm, gds and gmb are then read at its own VDS and
//! VSB, and a small-signal model of the summing stage and the class-AB output gives
//! the gain, GBW, phase margin and input-referred noise.

use std::f64::consts::PI;
use std::path::Path;

use crate::gmid::{Bias, Table};
use crate::sizing::{mim_capacitance, table_for, Kind, Sizes};
use crate::spec::Corner;

/// The reference current that every op-amp bench sinks at ibias.
pub const IBIAS: f64 = 10e-6;

/// The load of the op-amp benches.
pub const LOAD: f64 = 10e-12;

/// The stored VDS range of the full tables. A device outside it is read at the nearest
/// end: above 1.65 V a saturated device changes little, and nothing here sits below 0.1 V.
pub const VDS_LOW: f64 = 0.1;
pub const VDS_HIGH: f64 = 1.65;

/// The stored VSB range; a source above it is read at 2 V.
pub const VSB_HIGH: f64 = 2.0;

/// A device carrying less than this is taken as off.
const OFF: f64 = 1e-9;

/// Steps of the bisections and fixed-point loops.
const STEPS: usize = 60;

/// MIM capacitance of the kit's cap sections against typ (cornerCAP.lib).
pub fn mim_scale(section: &str) -> Result<f64, String> {
    match section {
        "typ" => Ok(1.0),
        "bcs" => Ok(super::MIM_FAST),
        "wcs" => Ok(super::MIM_SLOW),
        other => Err(format!("cap section '{other}' is not typ, bcs or wcs")),
    }
}

/// The conditions that `leasizer size` predicts: the typical corner at mid-rail, and the
/// top input level at the slow hot corner (design review R2).
pub const CONDITIONS: [(&str, f64, f64); 2] = [("tt", 3.3, 1.65), ("ss_hot", 3.3, 3.1)];

/// Where a prediction is made: a corner of the specification, the supply and the
/// follower's input level.
#[derive(Clone, Debug, PartialEq)]
pub struct Condition {
    pub corner: Corner,
    pub vdd: f64,
    pub vin: f64,
}

impl Condition {
    /// The key of the condition in design/sizes.toml, such as tt_1v65.
    pub fn key(&self) -> String {
        format!("{}_{}", self.corner.name, format!("{}", self.vin).replace('.', "v"))
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Prediction {
    /// open-loop gain at DC, V/V
    pub gain: f64,
    pub gbw_hz: f64,
    /// of the follower with the bench load
    pub phase_margin_deg: f64,
    /// input-referred white density, V/rtHz
    pub white_v: f64,
    /// where the input-referred flicker density meets the white one
    pub flicker_corner_hz: f64,
    /// from vdd, with the reference current
    pub quiescent_a: f64,
}

/// Small-signal figures and noise of one whole device at its operating point.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
struct Small {
    gm: f64,
    gds: f64,
    gmb: f64,
    /// A^2/Hz
    white: f64,
    /// A^2/Hz at 1 Hz, and its fall per decade as an exponent of frequency
    flicker: f64,
    exponent: f64,
}

impl Small {
    fn flicker_at(&self, frequency: f64) -> f64 {
        self.flicker / frequency.powf(self.exponent)
    }
}

struct Model<'a> {
    sizes: &'a Sizes,
    nmos: Table,
    pmos: Table,
}

impl Model<'_> {
    fn device(&self, name: &str) -> Result<(f64, f64, &Table), String> {
        let device = self.sizes.devices.get(name).ok_or_else(|| format!("the sizes have no op-amp device {name}"))?;
        let table = match device.kind {
            Kind::Nmos => &self.nmos,
            Kind::Pmos => &self.pmos,
        };
        Ok((device.width as f64 / 1000.0, device.length as f64 / 1000.0, table))
    }

    fn width(&self, name: &str) -> Result<f64, String> {
        Ok(self.device(name)?.0)
    }

    fn small(&self, name: &str, current: f64, vds: f64, vsb: f64) -> Result<Small, String> {
        if current < OFF {
            return Ok(Small::default());
        }
        let (width, length, table) = self.device(name)?;
        let point = table
            .operating(length, vds.clamp(VDS_LOW, VDS_HIGH), vsb.clamp(0.0, VSB_HIGH), Bias::IdW(current / width))
            .map_err(|error| format!("op-amp device {name}: {error}"))?;
        let gm = point.gm_id * current;
        Ok(Small {
            gm,
            gds: gm / point.gm_gds,
            gmb: gm * point.gmb_gm,
            white: point.sth_w * width,
            flicker: point.sfl_1hz_w * width,
            exponent: (point.sfl_1hz_w / point.sfl_1mhz_w).log10() / 6.0,
        })
    }

    fn vgs(&self, name: &str, current: f64, vds: f64, vsb: f64) -> Result<f64, String> {
        let (width, length, table) = self.device(name)?;
        Ok(table
            .operating(length, vds.clamp(VDS_LOW, VDS_HIGH), vsb.clamp(0.0, VSB_HIGH), Bias::IdW(current / width))
            .map_err(|error| format!("op-amp device {name}: {error}"))?
            .vgs)
    }

    /// VGS of a diode-connected device, whose VDS is its VGS.
    fn diode(&self, name: &str, current: f64, vsb: f64) -> Result<f64, String> {
        let mut vgs = 0.8;
        for _ in 0..STEPS {
            let next = self.vgs(name, current, vgs, vsb)?;
            if (next - vgs).abs() < 1e-7 {
                return Ok(next);
            }
            vgs = next;
        }
        Err(format!("op-amp device {name}: its diode voltage does not settle"))
    }

    fn current(&self, name: &str, vgs: f64, vds: f64, vsb: f64) -> Result<f64, String> {
        let (width, length, table) = self.device(name)?;
        table
            .current(width, length, vds.clamp(VDS_LOW, VDS_HIGH), vsb.clamp(0.0, VSB_HIGH), vgs)
            .map_err(|error| format!("op-amp device {name}: {error}"))
    }
}

/// Root of a function that rises from below zero at low to above zero at high.
fn bisect(mut low: f64, mut high: f64, mut rising: impl FnMut(f64) -> Result<f64, String>, what: &str) -> Result<f64, String> {
    if rising(low)? > 0.0 || rising(high)? < 0.0 {
        return Err(format!("{what}: no solution between {low:.4} and {high:.4}"));
    }
    for _ in 0..STEPS {
        let middle = 0.5 * (low + high);
        if rising(middle)? > 0.0 {
            high = middle;
        } else {
            low = middle;
        }
    }
    Ok(0.5 * (low + high))
}

/// Currents and node voltages of the op-amp at a condition, with the follower's output at the input.
#[derive(Clone, Debug, Default, PartialEq)]
struct OperatingPoint {
    reference: f64,
    bias_p: f64,
    cascode_p: f64,
    cascode_n: f64,
    stack_p: f64,
    stack_n: f64,
    vref_branch: f64,
    tail: f64,
    top: f64,
    switched: f64,
    each_p: f64,
    each_n: f64,
    /// the switch mirror's idle current, the complement node's source and the current of
    /// each complement sink
    idle: f64,
    complement_source: f64,
    complement: f64,
    branch: f64,
    bottom: f64,
    floating_p: f64,
    output: f64,
    /// source of the PMOS pair, tops of the folding nodes, gates of the output pair
    ps: f64,
    top_node: f64,
    bottom_node: f64,
    gate_p: f64,
    gate_n: f64,
    switch_node: f64,
}

pub fn predict(sizes: &Sizes, tables: &Path, condition: &Condition) -> Result<Prediction, String> {
    let corner = &condition.corner.name;
    let model = Model {
        sizes,
        nmos: table_for(tables, Kind::Nmos, corner)?,
        pmos: table_for(tables, Kind::Pmos, corner)?,
    };
    let bias = operating_point(&model, condition)?;
    small_signal(&model, condition, &bias)
}

fn operating_point(model: &Model, condition: &Condition) -> Result<OperatingPoint, String> {
    let (vdd, vin) = (condition.vdd, condition.vin);
    let ratio = |name: &str, reference: &str| -> Result<f64, String> { Ok(model.width(name)? / model.width(reference)?) };

    // mirrors of the reference
    let mut bias = OperatingPoint { reference: IBIAS, ..Default::default() };
    bias.bias_p = IBIAS * ratio("bm1", "bn")?;
    bias.cascode_p = IBIAS * ratio("bm2", "bn")?;
    bias.stack_p = IBIAS * ratio("bm4", "bn")?;
    bias.cascode_n = bias.bias_p * ratio("bm3", "bpd")?;
    bias.stack_n = bias.bias_p * ratio("bm5", "bpd")?;
    bias.vref_branch = bias.bias_p * ratio("bm6", "bpd")?;
    bias.tail = bias.bias_p * ratio("pt", "bpd")?;
    bias.top = bias.bias_p * ratio("pb", "bpd")?;
    bias.idle = bias.bias_p * ratio("pidle", "bpd")?;
    bias.complement_source = bias.bias_p * ratio("pcm", "bpd")?;

    // fixed voltages
    let bias_gate = model.diode("bpd", bias.bias_p, 0.0)?;
    let low_diode = model.diode("dr2", bias.vref_branch, 0.0)?;
    let vref = low_diode + model.diode("dr1", bias.vref_branch, low_diode)?;
    let cascode_gate_p = vdd - model.diode("bpcd", bias.cascode_p, 0.0)?;
    let cascode_gate_n = model.diode("bncd", bias.cascode_n, 0.0)?;
    let stack_p_low = model.diode("dp1", bias.stack_p, 0.0)?;
    let stack_p = stack_p_low + model.diode("dp2", bias.stack_p, stack_p_low)?;
    let stack_n_low = model.diode("dn1", bias.stack_n, 0.0)?;
    let stack_n = stack_n_low + model.diode("dn2", bias.stack_n, stack_n_low)?;

    // the loops below depend on each other; a few rounds settle them
    bias.top_node = vdd - 0.3;
    bias.bottom_node = 0.3;
    bias.gate_p = vdd - 0.7;
    bias.gate_n = 0.7;
    let mut switch_node = 0.7;
    for _ in 0..8 {
        // the current switch's share of the tail
        let bottom_node = bias.bottom_node;
        let excess = |ps: f64| -> Result<f64, String> {
            let pair = 2.0 * model.current("p1", ps - vin, ps - bottom_node, vdd - ps)?;
            let switch = model.current("psw", ps - vref, ps - switch_node, vdd - ps)?;
            Ok(pair + switch - model.current("pt", bias_gate, vdd - ps, 0.0)?)
        };
        bias.ps = bisect(vin.min(vref), vdd, excess, "the PMOS pair's common source")?;
        bias.tail = model.current("pt", bias_gate, vdd - bias.ps, 0.0)?;
        bias.switched = model.current("psw", bias.ps - vref, bias.ps - switch_node, vdd - bias.ps)?;
        bias.each_p = 0.5 * (bias.tail - bias.switched);
        let mirror = bias.switched + bias.idle;
        switch_node = model.diode("nsd", mirror, 0.0)?;
        bias.switch_node = switch_node;
        bias.each_n = 0.5 * mirror * ratio("nst", "nsd")?;
        // the top sources sit near the edge of saturation, so their currents follow their VSD
        let top_vsd = vdd - bias.top_node;
        bias.top = model.current("pb", bias_gate, top_vsd, 0.0)?;
        // the complement diode carries what the switch mirror's copy leaves of its source
        let complement_diode = bias.complement_source - mirror * ratio("ncm", "nsd")?;
        bias.complement = if complement_diode > OFF {
            model.current("ndb", model.diode("ncd", complement_diode, 0.0)?, bias.top_node, 0.0)?
        } else {
            0.0
        };
        bias.branch = bias.top - bias.each_n - bias.complement;
        bias.bottom = bias.branch + bias.each_p;

        // class-AB loops: the floating pair's split that gives both output devices one current
        let (gate_p, gate_n) = (bias.gate_p, bias.gate_n);
        let output_gates = |floating_p: f64| -> Result<(f64, f64), String> {
            let floating_vds = gate_p - gate_n;
            let source_gate = stack_p - model.vgs("fpb", floating_p, floating_vds, vdd - gate_p)?;
            let gate_source = stack_n - model.vgs("fnb", bias.branch - floating_p, floating_vds, gate_n)?;
            Ok((vdd - source_gate, gate_source))
        };
        let difference = |floating_p: f64| -> Result<f64, String> {
            let (gate_p, gate_n) = output_gates(floating_p)?;
            let pmos = model.current("po", vdd - gate_p, vdd - vin, 0.0)?;
            let nmos = model.current("no", gate_n, vin, 0.0)?;
            Ok(nmos - pmos)
        };
        let margin = 1e-3 * bias.branch;
        bias.floating_p = bisect(margin, bias.branch - margin, difference, "the class-AB loops")?;
        let (gate_p, gate_n) = output_gates(bias.floating_p)?;
        bias.gate_p = gate_p;
        bias.gate_n = gate_n;
        bias.output = 0.5
            * (model.current("po", vdd - gate_p, vdd - vin, 0.0)? + model.current("no", gate_n, vin, 0.0)?);

        // cascode nodes
        let top_vsd = vdd - bias.top_node;
        bias.top_node = cascode_gate_p + model.vgs("pcb", bias.branch, bias.top_node - gate_p, top_vsd)?;
        bias.bottom_node =
            cascode_gate_n - model.vgs("ncb", bias.branch, gate_n - bias.bottom_node, bias.bottom_node)?;
    }
    Ok(bias)
}

fn small_signal(model: &Model, condition: &Condition, bias: &OperatingPoint) -> Result<Prediction, String> {
    let vdd = condition.vdd;
    let vin = condition.vin;
    // the NMOS pair's common source, with its body effect
    let mut ns = vin;
    if bias.each_n > OFF {
        for _ in 0..STEPS {
            ns = vin - model.vgs("n1", bias.each_n, bias.top_node - ns, ns)?;
        }
    }

    // devices at their operating points
    let pmos_input = model.small("p1", bias.each_p, bias.ps - bias.bottom_node, vdd - bias.ps)?;
    let nmos_input = model.small("n1", bias.each_n, bias.top_node - ns, ns)?;
    let top = model.small("pb", bias.top, vdd - bias.top_node, 0.0)?;
    let complement = model.small("ndb", bias.complement, bias.top_node, 0.0)?;
    let bottom = model.small("nb", bias.bottom, bias.bottom_node, 0.0)?;
    let cascode_p = model.small("pcb", bias.branch, bias.top_node - bias.gate_p, vdd - bias.top_node)?;
    let cascode_n = model.small("ncb", bias.branch, bias.gate_n - bias.bottom_node, bias.bottom_node)?;
    let floating_vds = bias.gate_p - bias.gate_n;
    let floating_p = model.small("fpb", bias.floating_p, floating_vds, vdd - bias.gate_p)?;
    let floating_n = model.small("fnb", bias.branch - bias.floating_p, floating_vds, bias.gate_n)?;
    let output_p = model.small("po", bias.output, vdd - vin, 0.0)?;
    let output_n = model.small("no", bias.output, vin, 0.0)?;

    // resistance into each output gate: a cascode over its folding node
    let cascode = |device: &Small, node: f64| -> f64 {
        let ro = 1.0 / device.gds;
        ro + node + (device.gm + device.gmb) * ro * node
    };
    let up = cascode(&cascode_p, 1.0 / (top.gds + complement.gds + nmos_input.gds));
    let down = cascode(&cascode_n, 1.0 / (bottom.gds + pmos_input.gds));

    // the two gates: the NMOS pair's current arrives at the PMOS gate and the PMOS pair's at the
    // NMOS gate; the floating pair carries (a vp - b vn) from one to the other
    let a = floating_p.gm + floating_p.gmb;
    let b = floating_n.gm + floating_n.gmb;
    let (into_p, into_n) = (nmos_input.gm, pmos_input.gm);
    let (m11, m12, m21, m22) = (1.0 / up + a, -b, -a, 1.0 / down + b);
    let determinant = m11 * m22 - m12 * m21;
    let gate_p = (into_p * m22 - m12 * into_n) / determinant;
    let gate_n = (m11 * into_n - m21 * into_p) / determinant;
    let gain = (output_p.gm * gate_p + output_n.gm * gate_n) / (output_p.gds + output_n.gds);

    // GBW from the Miller capacitors, the output pole from the load
    let input_gm = pmos_input.gm + nmos_input.gm;
    let miller = 2.0 * mim_capacitance(model.sizes.miller_side) * mim_scale(&condition.corner.cap)?;
    let gbw_hz = input_gm / (2.0 * PI * miller);
    let output_pole = (output_p.gm + output_n.gm) / (2.0 * PI * LOAD);
    let phase_margin_deg = 90.0 - (gbw_hz / output_pole).atan().to_degrees();

    // noise: every device whose drain current reaches the summing nodes, both halves
    let sources = [pmos_input, nmos_input, top, complement, bottom];
    let white: f64 = 2.0 * sources.iter().map(|device| device.white).sum::<f64>();
    let flicker = |frequency: f64| 2.0 * sources.iter().map(|device| device.flicker_at(frequency)).sum::<f64>();
    let corner_decade = bisect(0.0, 9.0, |decade| Ok(white - flicker(10f64.powf(decade))), "the flicker corner")?;

    // supply current: every branch from vdd, the reference included
    let quiescent_a = bias.reference
        + bias.bias_p
        + bias.cascode_p
        + bias.cascode_n
        + bias.stack_p
        + bias.stack_n
        + bias.vref_branch
        + bias.tail
        + 2.0 * bias.top
        + bias.idle
        + bias.complement_source
        + bias.output;

    Ok(Prediction {
        gain,
        gbw_hz,
        phase_margin_deg,
        white_v: white.sqrt() / input_gm,
        flicker_corner_hz: 10f64.powf(corner_decade),
        quiescent_a,
    })
}

/// A prediction as design/sizes.toml records it.
#[derive(Clone, Debug, PartialEq)]
pub struct Recorded {
    pub corner: String,
    pub vdd: f64,
    pub vin: f64,
    pub prediction: Prediction,
}

/// A figure of the predictions.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Figure {
    Gain,
    Gbw,
    PhaseMargin,
    WhiteNoise,
    FlickerCorner,
    Quiescent,
}

impl Figure {
    pub fn name(&self) -> &'static str {
        match self {
            Figure::Gain => "gain_vv",
            Figure::Gbw => "gbw_hz",
            Figure::PhaseMargin => "phase_margin_deg",
            Figure::WhiteNoise => "white_noise_v_rthz",
            Figure::FlickerCorner => "flicker_corner_hz",
            Figure::Quiescent => "quiescent_a",
        }
    }

    pub fn of(&self, prediction: &Prediction) -> f64 {
        match self {
            Figure::Gain => prediction.gain,
            Figure::Gbw => prediction.gbw_hz,
            Figure::PhaseMargin => prediction.phase_margin_deg,
            Figure::WhiteNoise => prediction.white_v,
            Figure::FlickerCorner => prediction.flicker_corner_hz,
            Figure::Quiescent => prediction.quiescent_a,
        }
    }
}

/// The figures compared with ngspice at each condition: all of them at mid-rail at tt, and
/// the loop's figures at the top input level at ss_hot.
pub const COMPARED: [(&str, &[Figure]); 2] = [
    (
        "tt_1v65",
        &[Figure::Gain, Figure::Gbw, Figure::PhaseMargin, Figure::WhiteNoise, Figure::FlickerCorner, Figure::Quiescent],
    ),
    ("ss_hot_3v1", &[Figure::Gain, Figure::Gbw, Figure::PhaseMargin]),
];

/// Where the white density is read: above the flicker corner, below the GBW.
pub const WHITE_HZ: f64 = 1e6;

/// The ngspice deck of the figures at a condition: the supply current at the operating
/// point, the open-loop gain with the loop closed at DC through 1 TH, and the follower's
/// input-referred noise. It writes figures.txt and spectrum.txt. The output starts at
/// the input level, because ngspice's transient fallback sees the 1 TH as open and leaves
/// the output at a rail. Every node has 10 GOhm to ground, as in opamp_loop: with the even
/// finger counts of the matched groups the operating point at tt and 1.65 V came only
/// from that fallback, and the shunt finds it directly.
pub fn deck(condition: &Condition, opamp: &Path) -> String {
    format!(
        "* predicted op-amp figures against ngspice, {key}\n\
         {header}.option reltol=1e-4 rshunt=1e10\n\
         .include {opamp}\n\
         vdd vdd 0 {vdd}\n\
         vss vss 0 0\n\
         iref vdd ibias 10u\n\
         vin inp 0 dc {vin} ac 1\n\
         .nodeset v(out)={vin}\n\
         xdut inp inn out ibias vdd vss opamp\n\
         cload out 0 {LOAD}\n\
         lbreak out inn 1e12\n\
         cbreak inn drive 1\n\
         vdrive drive 0 dc 0 ac 0\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         let quiescent_a = -i(vdd)\n\
         alter vin ac = 0\n\
         alter vdrive ac = 1\n\
         ac dec 20 1 1g\n\
         let gain = v(out) / (v(inp) - v(inn))\n\
         let gain_magnitude = mag(gain)\n\
         let gain_db = db(gain)\n\
         let gain_phase = 180 / pi * cph(gain)\n\
         meas ac gain_vv find gain_magnitude at=1\n\
         meas ac gbw_hz when gain_db=0 fall=1\n\
         meas ac phase find gain_phase when gain_db=0 fall=1\n\
         let phase_margin_deg = 180 + phase\n\
         let quiescent_a = op1.quiescent_a\n\
         set numdgt=7\n\
         print quiescent_a gain_vv gbw_hz phase_margin_deg > figures.txt\n\
         alter vin ac = 1\n\
         alter vdrive ac = 0\n\
         noise v(out) vin dec 20 1 100meg\n\
         setplot noise1\n\
         wrdata spectrum.txt inoise_spectrum\n\
         .endc\n\
         .end\n",
        key = condition.key(),
        header = condition.corner.header(),
        opamp = opamp.display(),
        vdd = condition.vdd,
        vin = condition.vin,
    )
}

/// The simulated figures from the deck's figures.txt and spectrum.txt. A missing, doubled
/// or unreadable figure, or a spectrum without the white point or the corner, is an error.
pub fn parse(figures: &str, spectrum: &str, source: &str) -> Result<Prediction, String> {
    let figure = |name: &str| super::positive_figure(figures, name, source);
    let (white_v, flicker_corner_hz) = white_and_corner(spectrum, source)?;
    Ok(Prediction {
        gain: figure("gain_vv")?,
        gbw_hz: figure("gbw_hz")?,
        phase_margin_deg: figure("phase_margin_deg")?,
        white_v,
        flicker_corner_hz,
        quiescent_a: figure("quiescent_a")?,
    })
}

/// The white density at WHITE_HZ, and the first frequency from below where the density
/// falls to sqrt(2) times it, there the flicker part equals the white part; interpolated
/// on log scales between the two points around it.
pub fn white_and_corner(spectrum: &str, source: &str) -> Result<(f64, f64), String> {
    let mut points: Vec<(f64, f64)> = Vec::new();
    for line in spectrum.lines().filter(|line| !line.trim().is_empty()) {
        let numbers: Vec<f64> = line.split_whitespace().map(|word| word.parse::<f64>()).collect::<Result<_, _>>().map_err(|_| {
            format!("{source}: spectrum line '{}' is not numbers", line.trim())
        })?;
        let [frequency, density] = numbers.as_slice() else {
            return Err(format!("{source}: spectrum line '{}' is not a frequency and a density", line.trim()));
        };
        if !(frequency.is_finite() && density.is_finite() && *frequency > 0.0 && *density > 0.0) {
            return Err(format!("{source}: spectrum line '{}' is not a positive frequency and density", line.trim()));
        }
        if points.last().is_some_and(|last| last.0 >= *frequency) {
            return Err(format!("{source}: the spectrum's frequency does not rise at {frequency}"));
        }
        points.push((*frequency, *density));
    }
    let white = points
        .iter()
        .find(|point| (point.0 / WHITE_HZ - 1.0).abs() < 1e-6)
        .ok_or_else(|| format!("{source}: the spectrum has no point at {WHITE_HZ} Hz"))?
        .1;
    let level = white * 2f64.sqrt();
    if points.first().is_none_or(|first| first.1 <= level) {
        return Err(format!("{source}: the spectrum starts at or under sqrt(2) times its white density, so no corner is seen"));
    }
    let crossing = points
        .windows(2)
        .find(|pair| pair[0].1 > level && pair[1].1 <= level)
        .ok_or_else(|| format!("{source}: the spectrum never falls to sqrt(2) times its white density"))?;
    let ((f0, d0), (f1, d1)) = (crossing[0], crossing[1]);
    let t = (level.ln() - d0.ln()) / (d1.ln() - d0.ln());
    Ok((white, (f0.ln() + t * (f1.ln() - f0.ln())).exp()))
}
