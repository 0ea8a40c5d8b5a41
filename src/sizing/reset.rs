//! The reset window: the reset loop's phase margin and the frozen reset noise
//! against the reset switch's resistance. benches/reset_window.sp holds the loop
//! with S1 as an ideal resistor; each run sets one corner, level, feedback
//! setting and resistance, and the window is read off the collected points.

use std::fmt::Write as _;
use std::path::Path;

use crate::gmid::sweep;
use crate::spec::Corner;

/// S1's resistance, in ohms, from a fast gate to the slowest reset.
pub const RESISTANCES: [f64; 12] = [300.0, 1e3, 3e3, 10e3, 30e3, 100e3, 300e3, 600e3, 1e6, 1.5e6, 2e6, 3e6];

/// The op-amp rows' input levels at 3.3 V.
pub const LEVELS: [f64; 4] = [0.2, 1.65, 2.935, 3.1];

/// The corners of the sweep: fastest, typical and slowest loop.
pub const CORNERS: [&str; 3] = ["ff_cold", "tt", "ss_hot"];

pub const VDD: f64 = 3.3;

// the reset state's capacitors at inn, in farads
const CX: f64 = 1.1e-12;
const STRAY: f64 = 2e-12;
const UNIT: f64 = 0.5e-12;

/// A feedback setting: C1 alone across S1 with C2 parked at inn, or C1 and C2 across S1.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Setting {
    pub across: f64,
    pub parked: f64,
}

pub const SETTINGS: [Setting; 2] = [Setting { across: UNIT, parked: UNIT }, Setting { across: 2.0 * UNIT, parked: 0.0 }];

impl Setting {
    /// All capacitance from inn to AC grounds.
    pub fn grounded(&self) -> f64 {
        CX + STRAY + self.parked
    }

    /// (Cg + Cf) / Cf: how a frozen inn error reaches the amplified output.
    pub fn frozen_gain(&self) -> f64 {
        (self.grounded() + self.across) / self.across
    }

    pub fn label(&self) -> String {
        format!("{} pF", self.across * 1e12)
    }
}

/// One run of the sweep.
#[derive(Clone, Debug, PartialEq)]
pub struct Job {
    pub corner: Corner,
    pub level: f64,
    pub setting: Setting,
    pub resistance: f64,
}

/// What a run printed: the phase margin in degrees and the frozen noise, whole and S1's share, in volts rms.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub pm_deg: f64,
    pub frozen_v: f64,
    pub s1_v: f64,
}

/// The deck of one run: the template with this run's corner, levels, capacitors and resistance.
pub fn deck(template: &str, opamp: &Path, job: &Job) -> Result<String, String> {
    let (title, body) = template.split_once('\n').ok_or("the reset window deck has no body after its title")?;
    let mut text = format!("{title}\n");
    text.push_str(&job.corner.header());
    let _ = writeln!(
        text,
        ".param vdd={VDD} vcm={} c_across={:e} c_parked={:e} frozen_gain={} rs1={:e}",
        job.level,
        job.setting.across,
        job.setting.parked.max(1e-30),
        job.setting.frozen_gain(),
        job.resistance
    );
    let _ = writeln!(text, ".include {}", opamp.display());
    text.push_str(body);
    Ok(text)
}

/// The three figures of a run's log, each printed exactly once as 'name = value'.
pub fn parse(text: &str, source: &str) -> Result<Figures, String> {
    let figure = |name: &str| -> Result<f64, String> {
        let mut values = Vec::new();
        for line in text.lines() {
            if let Some((key, value)) = line.split_once('=') {
                if key.trim() == name {
                    let value: f64 = value
                        .trim()
                        .parse()
                        .map_err(|_| format!("{source}: {name} is not a number in '{}'", line.trim()))?;
                    values.push(value);
                }
            }
        }
        match values.as_slice() {
            [value] if value.is_finite() => Ok(*value),
            [_] => Err(format!("{source}: {name} is not finite")),
            [] => Err(format!("{source}: no {name} printed")),
            _ => Err(format!("{source}: {name} printed {} times", values.len())),
        }
    };
    let figures = Figures { pm_deg: figure("pm_deg")?, frozen_v: figure("frozen_v")?, s1_v: figure("s1_v")? };
    if figures.frozen_v <= 0.0 || figures.s1_v <= 0.0 {
        return Err(format!("{source}: a noise figure is not positive"));
    }
    Ok(figures)
}

/// Every job of the sweep at the given corners.
pub fn jobs(corners: &[Corner]) -> Vec<Job> {
    let mut jobs = Vec::new();
    for corner in corners {
        for level in LEVELS {
            for setting in SETTINGS {
                for resistance in RESISTANCES {
                    jobs.push(Job { corner: corner.clone(), level, setting, resistance });
                }
            }
        }
    }
    jobs
}

fn folder_name(job: &Job) -> String {
    format!("{}_{}_{}pF_{}", job.corner.name, job.level, job.setting.across * 1e12, job.resistance)
}

/// Runs every job, one ngspice process each in its own folder under runs.
pub fn run(jobs: &[Job], template: &str, opamp: &Path, runs: &Path, threads: usize) -> Result<Vec<Figures>, String> {
    let program = sweep::ngspice();
    sweep::run_all(jobs, threads, |job| {
        let folder = runs.join(folder_name(job));
        let text = sweep::run_deck(&folder, &deck(template, opamp, job)?, "ngspice.log", &program)?;
        parse(&text, &folder.join("ngspice.log").display().to_string())
    })
    .into_iter()
    .collect()
}

/// The worst of each resistance and setting over corners and levels: the least phase
/// margin and the most frozen noise, each with where it occurs, and S1's share at tt 1.65 V.
pub fn report(jobs: &[Job], figures: &[Figures]) -> Result<String, String> {
    if jobs.len() != figures.len() || jobs.is_empty() {
        return Err("the reset window has no figures, or not one per run".into());
    }
    let mut text = String::from("# generated by leasizer reset-window from benches/reset_window.sp\n");
    let _ = writeln!(text, "# setting resistance_ohm least_pm_deg where most_frozen_uv where s1_share_uv_tt_1.65V");
    for setting in SETTINGS {
        for resistance in RESISTANCES {
            let points: Vec<(&Job, &Figures)> = jobs
                .iter()
                .zip(figures)
                .filter(|(job, _)| job.setting == setting && job.resistance == resistance)
                .collect();
            let Some(least) = least_by(&points, |figures| figures.pm_deg) else { continue };
            let most = least_by(&points, |figures| -figures.frozen_v).unwrap();
            let share = points
                .iter()
                .find(|(job, _)| job.corner.name == "tt" && job.level == 1.65)
                .map(|(_, figures)| format!("{:.1}", figures.s1_v * 1e6))
                .unwrap_or_else(|| "-".into());
            let _ = writeln!(
                text,
                "{} {resistance:e} {:.1} {}@{}V {:.0} {}@{}V {share}",
                setting.across * 1e12,
                least.1.pm_deg,
                least.0.corner.name,
                least.0.level,
                most.1.frozen_v * 1e6,
                most.0.corner.name,
                most.0.level
            );
        }
    }
    Ok(text)
}

/// The point with the least key; on a tie the first.
pub fn least_by<'a>(points: &[(&'a Job, &'a Figures)], key: impl Fn(&Figures) -> f64) -> Option<(&'a Job, &'a Figures)> {
    let mut least: Option<(&Job, &Figures)> = None;
    for &(job, figures) in points {
        if least.map_or(true, |(_, best)| key(figures) < key(best)) {
            least = Some((job, figures));
        }
    }
    least
}
