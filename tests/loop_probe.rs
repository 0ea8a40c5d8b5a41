//! The loop-gain probe of benches/opamp_loop.sp against loops whose gain has a
//! closed form. Each deck puts a two-pole VCVS amplifier in place of the op-amp and
//! keeps the bench's control block as it is, so the bench's own arithmetic is
//! what is tested.

mod common;

use std::collections::HashMap;
use std::f64::consts::PI;

const A0: f64 = 1e4;
const POLE1_HZ: f64 = 1e3;
const OUTPUT_OHMS: f64 = 1e3;
const LOAD_F: f64 = 10e-12;
/// S1 of the closed-form case, and S2 and S3 closed, in ohms
const RESET_OHMS: f64 = 1e6;
const CLOSED_OHMS: f64 = 1.0;

/// The control block of the bench, from .option to the end.
fn bench_control() -> String {
    let bench = std::fs::read_to_string("benches/opamp_loop.sp").expect("benches/opamp_loop.sp");
    let start = bench.find(".option").expect("the bench has an .option line before its control block");
    bench[start..].to_string()
}

/// The amplifier and the probe with the bench's names. With `swapped`, the probe
/// is inserted the wrong way round: the amplifier drives fb and the feedback network hangs on out.
fn hand_deck(swapped: bool) -> String {
    hand_deck_with_gain(swapped, A0)
}

fn hand_deck_with_gain(swapped: bool, gain: f64) -> String {
    hand_deck_with_shift(swapped, gain, "reset", 0.0)
}

/// As hand_deck, with an input offset of `shift` volts that appears while the enable `control`
/// is high, so that a loop's operating point moves when its switches change.
fn hand_deck_with_shift(swapped: bool, gain: f64, control: &str, shift: f64) -> String {
    let (amplifier_side, network_side) = if swapped { ("fb", "out") } else { ("out", "fb") };
    format!(
        "* closed-form case of the loop-gain probe\n\
         vin inp 0 dc 1 ac 0\n\
         vdrive drive 0 1\n\
         * A0 with a pole at {POLE1_HZ} Hz, buffered, behind {OUTPUT_OHMS} Ohm\n\
         * an input offset of {shift} V while {control} is high\n\
         eshift shifted inn {control} 0 {per_volt}\n\
         eamp a 0 inp shifted {gain}\n\
         rpole a b 1\n\
         cpole b 0 {cpole}\n\
         ebuffer c 0 b 0 1\n\
         rout c {amplifier_side} {OUTPUT_OHMS}\n\
         cload {amplifier_side} 0 {LOAD_F}\n\
         vsense out probe 0\n\
         vinject fb probe dc 0 ac 1\n\
         iinject 0 probe dc 0 ac 0\n\
         ldc inn {network_side} 1e12\n\
         cf inn {network_side} 1\n\
         cx drive inn 1e-30\n\
         cp inn 0 1e-30\n\
         * the reset network with the bench's names; each switch a conductance set by en\n\
         vdd vdd 0 3.3\n\
         vss vss 0 0\n\
         vpark park 0 1\n\
         c1 inn {network_side} 1e-30\n\
         c2 inn c2out 1e-30\n\
         xs1 {network_side} inn reset reset_b vdd vss reset_switch\n\
         xs2 {network_side} c2out join join_b vdd vss feedback_switch\n\
         xs3 park c2out part part_b vdd vss feedback_switch\n\
         ereset reset 0 vdd 0 0\n\
         ereset_b reset_b 0 vdd 0 1\n\
         ejoin join 0 vdd 0 0\n\
         ejoin_b join_b 0 vdd 0 1\n\
         epart part 0 vdd 0 1\n\
         epart_b part_b 0 vdd 0 0\n\
         .subckt reset_switch a b en en_b vdd vss\n\
         bswitch a b i = v(a, b) * v(en, vss) / (v(vdd, vss) * {RESET_OHMS})\n\
         .ends reset_switch\n\
         .subckt feedback_switch a b en en_b vdd vss\n\
         bswitch a b i = v(a, b) * v(en, vss) / (v(vdd, vss) * {CLOSED_OHMS})\n\
         .ends feedback_switch\n\
         {}",
        bench_control(),
        cpole = 1.0 / (2.0 * PI * POLE1_HZ),
        per_volt = shift / 3.3,
    )
}

/// Runs a deck in its own folder and returns the figures it printed, the last under each name
/// and every value of pm_deg in order.
fn run(name: &str, deck: &str) -> (HashMap<String, f64>, Vec<f64>) {
    let text = common::ngspice_output(name, deck);
    let mut figures = HashMap::new();
    let mut margins = Vec::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name.contains(' ') {
            continue;
        }
        let Ok(value) = value.split_whitespace().next().unwrap_or("").parse::<f64>() else { continue };
        if name == "pm_deg" {
            margins.push(value);
        }
        figures.insert(name.to_string(), value);
    }
    (figures, margins)
}

/// Unity-gain frequency and phase margin of a loop gain, by bisection.
fn crossover(loop_gain: impl Fn(f64) -> (f64, f64)) -> (f64, f64) {
    let (mut low, mut high): (f64, f64) = (1.0, 1e10);
    for _ in 0..200 {
        let middle = (low * high).sqrt();
        if loop_gain(middle).0 > 1.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    (low, 180.0 + loop_gain(low).1)
}

/// A complex number, for the reset loops' closed form.
#[derive(Clone, Copy)]
struct Complex(f64, f64);

impl Complex {
    fn add(self, other: Complex) -> Complex {
        Complex(self.0 + other.0, self.1 + other.1)
    }
    fn mul(self, other: Complex) -> Complex {
        Complex(self.0 * other.0 - self.1 * other.1, self.0 * other.1 + self.1 * other.0)
    }
    fn inverse(self) -> Complex {
        let norm = self.0 * self.0 + self.1 * self.1;
        Complex(self.0 / norm, -self.1 / norm)
    }
    fn div(self, other: Complex) -> Complex {
        self.mul(other.inverse())
    }
    fn magnitude(self) -> f64 {
        self.0.hypot(self.1)
    }
}

/// Loop gain of the reset loop: S1 across the feedback capacitance, the grounded capacitance at inn,
/// the amplifier's pole and its output resistance into the load and the network.
fn reset_loop(across: f64, grounded: f64) -> impl Fn(f64) -> (f64, f64) {
    move |frequency: f64| {
        let omega = 2.0 * PI * frequency;
        let capacitor = |farads: f64| Complex(0.0, omega * farads).inverse();
        let feedback = Complex(1.0 / RESET_OHMS, omega * across).inverse();
        let ground = capacitor(grounded);
        let network = feedback.add(ground);
        let load = capacitor(LOAD_F).inverse().add(network.inverse()).inverse();
        let divider = load.div(load.add(Complex(OUTPUT_OHMS, 0.0)));
        let beta = ground.div(network);
        let amplifier = Complex(A0, 0.0).div(Complex(1.0, frequency / POLE1_HZ));
        let gain = amplifier.mul(divider).mul(beta);
        (gain.magnitude(), gain.1.atan2(gain.0).to_degrees())
    }
}

/// Magnitude and phase in degrees of A0 beta / ((1 + s/p1)(1 + s Ro C)).
fn two_poles(beta: f64, load: f64) -> impl Fn(f64) -> (f64, f64) {
    move |frequency: f64| {
        let first = frequency / POLE1_HZ;
        let second = 2.0 * PI * frequency * OUTPUT_OHMS * load;
        let magnitude = A0 * beta / ((1.0 + first * first).sqrt() * (1.0 + second * second).sqrt());
        (magnitude, -(first.atan() + second.atan()).to_degrees())
    }
}

#[test]
fn probe_gives_the_hand_loop_gain_of_every_loop() {
    let (figures, margins) = run("loop_probe_hand", &hand_deck(false));

    // follower: beta = 1, the load alone on the output
    let (unity, margin) = crossover(two_poles(1.0, LOAD_F));
    let a0_db = 20.0 * A0.log10();
    assert!((figures["a0_db"] - a0_db).abs() < 20.0 * 1.01f64.log10(), "a0_db {} against {a0_db} from the closed form", figures["a0_db"]);
    assert!((figures["gbw_hz"] / unity - 1.0).abs() < 0.01, "gbw_hz {} against {unity} from the closed form", figures["gbw_hz"]);
    assert_eq!(margins.len(), 4, "the bench prints pm_deg once for each loop: {margins:?}");
    assert!((margins[0] - margin).abs() < 1.0, "follower pm_deg {} against {margin} from the closed form", margins[0]);

    // charge amplifier: beta = Cf / (Cf + Cx + Cp), and the series Cf to Cx + Cp loads the output too
    let (cf, cx, cp) = (1e-12, 0.5e-12, 2e-12);
    let beta = cf / (cf + cx + cp);
    let series = cf * (cx + cp) / (cf + cx + cp);
    let (_, margin) = crossover(two_poles(beta, LOAD_F + series));
    assert!((margins[1] - margin).abs() < 1.0, "charge-amplifier pm_deg {} against {margin} from the closed form", margins[1]);

    // reset loops: S1 across C1 with C2 parked at inn (1.1 + 2 + 0.5 pF), then across C1 and C2
    println!("pm_deg of the four loops: {margins:?}");
    let (_, margin) = crossover(reset_loop(0.5e-12, 3.6e-12));
    println!("reset loop at 0.5 pF by the closed form: {margin:.2} deg");
    assert!((margins[2] - margin).abs() < 1.0, "reset loop pm_deg {} at 0.5 pF against {margin} from the closed form", margins[2]);
    let (_, margin) = crossover(reset_loop(1e-12, 3.1e-12));
    assert!((margins[3] - margin).abs() < 1.0, "reset loop pm_deg {} at 1 pF against {margin} from the closed form", margins[3]);
}

#[test]
fn probe_in_the_wrong_sense_gives_no_crossover() {
    let (figures, margins) = run("loop_probe_swapped", &hand_deck(true));
    // the measured loop gain is about 1/T, below 1 at 1 Hz, so the bench's crossover measures fail
    assert!(figures.get("a0_db").is_some_and(|a0| *a0 < 0.0), "a0_db {:?}", figures.get("a0_db"));
    assert!(!figures.contains_key("gbw_hz"), "a swapped probe printed gbw_hz {:?}", figures.get("gbw_hz"));
    assert!(margins.is_empty(), "a swapped probe printed pm_deg {margins:?}");
}

#[test]
fn loop_off_its_operating_point_is_not_measured() {
    // a gain of 190 leaves the follower 5.24 mV under its 1 V input, just past the bench's 5 mV
    let (figures, margins) = run("loop_probe_off_point", &hand_deck_with_gain(false, 190.0));
    assert!((figures["dc_error_v"] - 1.0 / 191.0).abs() < 1e-5, "dc_error_v {}", figures["dc_error_v"]);
    assert!(!figures.contains_key("a0_db") && !figures.contains_key("gbw_hz") && margins.is_empty(), "{figures:?}");

    // a gain of 210 leaves 4.74 mV, just inside it, and is measured
    let (figures, margins) = run("loop_probe_near_point", &hand_deck_with_gain(false, 210.0));
    assert!(figures["dc_error_v"] < 5e-3 && figures.contains_key("gbw_hz") && margins.len() == 4, "{figures:?}");
}

#[test]
fn reset_loop_off_its_operating_point_is_not_measured() {
    // an offset of 5.2 mV with S1 closed leaves the output 5.30 mV off in both reset loops,
    // just past the bench's 5 mV, so only the follower and the charge amplifier are measured
    let (figures, margins) = run("loop_probe_reset_off", &hand_deck_with_shift(false, A0, "reset", 5.2e-3));
    assert!((figures["dc_error_v"] - 5.30e-3).abs() < 2e-5, "dc_error_v {}", figures["dc_error_v"]);
    assert_eq!(margins.len(), 2, "{margins:?}");

    // with S2 joined it moves only the loop at 1 pF
    let (figures, margins) = run("loop_probe_join_off", &hand_deck_with_shift(false, A0, "join", 5.2e-3));
    assert!((figures["dc_error_v"] - 5.30e-3).abs() < 2e-5, "dc_error_v {}", figures["dc_error_v"]);
    assert_eq!(margins.len(), 3, "{margins:?}");

    // 4.8 mV leaves 4.90 mV, just inside, and all four loops are measured
    let (figures, margins) = run("loop_probe_join_near", &hand_deck_with_shift(false, A0, "join", 4.8e-3));
    assert!((figures["dc_error_v"] - 4.90e-3).abs() < 2e-5, "dc_error_v {}", figures["dc_error_v"]);
    assert_eq!(margins.len(), 4, "{margins:?}");
}
