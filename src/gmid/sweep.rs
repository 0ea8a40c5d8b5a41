//! The sweeps behind the tables. One deck holds one device at one corner and one
//! length, with a 10 um device for each VDS and VSB on a common gate source that
//! a DC sweep takes from 0 V to 3.3 V. Every deck runs in its own folder, in one
//! ngspice process on one thread, and the runs share the cores.

use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use super::{Curve, Row, Table};
use crate::pdk;
use crate::spec::Corner;

pub const WIDTH_UM: f64 = 10.0;
pub const VGS_STEP: f64 = 0.01;
pub const VGS_TOP: f64 = 3.3;
pub const VDS: [f64; 9] = [0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.8, 1.65];
pub const VSB: [f64; 7] = [0.0, 0.2, 0.4, 0.7, 1.0, 1.5, 2.0];

/// Each curve starts at the first VGS where ID reaches this (A, for the 10 um
/// device). Below it the model's currents are numerical noise, and gm can come
/// out negative.
pub const ID_FLOOR: f64 = 1e-12;

/// Lengths above each device's minimum, in um.
pub const LENGTHS_UM: [f64; 7] = [0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0];

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Polarity {
    N,
    P,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Device {
    pub name: &'static str,
    pub polarity: Polarity,
    /// Gat.a3 and Gat.a4
    pub min_length_um: f64,
}

pub const DEVICES: [Device; 2] = [
    Device { name: pdk::HV_NMOS, polarity: Polarity::N, min_length_um: pdk::GAT_A3 as f64 / 1000.0 },
    Device { name: pdk::HV_PMOS, polarity: Polarity::P, min_length_um: pdk::GAT_A4 as f64 / 1000.0 },
];

impl Device {
    pub fn lengths(&self) -> Vec<f64> {
        let mut lengths = vec![self.min_length_um];
        lengths.extend(LENGTHS_UM);
        lengths
    }
}

/// What to sweep; the full plan is the default.
#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    /// None: each device's own minimum and LENGTHS_UM.
    pub lengths_um: Option<Vec<f64>>,
    pub vds: Vec<f64>,
    pub vsb: Vec<f64>,
}

impl Default for Plan {
    fn default() -> Plan {
        Plan { lengths_um: None, vds: VDS.to_vec(), vsb: VSB.to_vec() }
    }
}

impl Plan {
    fn lengths(&self, device: &Device) -> Result<Vec<f64>, String> {
        let lengths = self.lengths_um.clone().unwrap_or_else(|| device.lengths());
        if let Some(short) = lengths.iter().find(|&&length| length < device.min_length_um - 1e-9) {
            return Err(format!("L {short} um is under the {} um minimum of {}", device.min_length_um, device.name));
        }
        Ok(lengths)
    }

    /// The (VDS, VSB) of each device in a deck, in instance order.
    fn biases(&self) -> Vec<(f64, f64)> {
        let mut biases = Vec::new();
        for &vds in &self.vds {
            for &vsb in &self.vsb {
                biases.push((vds, vsb));
            }
        }
        biases
    }
}

/// One deck: a device at a corner and a length.
#[derive(Clone, Debug)]
pub struct Job {
    pub device: Device,
    pub corner: Corner,
    pub length_um: f64,
    pub folder: PathBuf,
}

// operating-point outputs of the PSP model that a table keeps
const OUTPUTS: [&str; 14] =
    ["ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgsol", "cgdol", "vth", "vdss", "sid", "sfl", "lp_ef"];

fn probe(device: &Device, instance: usize, output: &str) -> String {
    format!("@n.xm{instance}.n{}[{output}]", device.name)
}

pub fn deck(job: &Job, plan: &Plan) -> String {
    let device = &job.device;
    let mut text = format!(
        "* gm/ID sweep of {}, W = {WIDTH_UM} um, L = {} um, corner {} ({}, {} C)\n",
        device.name,
        job.length_um,
        job.corner.name,
        job.corner.mos_section(),
        job.corner.temp
    );
    let _ = writeln!(text, ".lib cornerMOShv.lib {}", job.corner.mos_section());
    let _ = writeln!(text, ".temp {}", job.corner.temp);
    text.push_str(".option reltol=1e-5\n\n");

    // the PMOS gate is driven to minus the swept VGS, so both devices share one sweep
    text.push_str("vgs g 0 0\n");
    let gate = match device.polarity {
        Polarity::N => "g",
        Polarity::P => {
            text.push_str("egate gp 0 g 0 -1\n");
            "gp"
        }
    };

    let biases = plan.biases();
    for (index, (vds, vsb)) in biases.iter().enumerate() {
        let instance = index + 1;
        let (drain, body) = match device.polarity {
            Polarity::N => (*vds, -vsb),
            Polarity::P => (-vds, *vsb),
        };
        let _ = writeln!(text, "\n* VDS {vds} V, VSB {vsb} V");
        let _ = writeln!(
            text,
            "xm{instance} d{instance} {gate} 0 b{instance} {} w={WIDTH_UM}u l={}u ng=1 m=1",
            device.name, job.length_um
        );
        let _ = writeln!(text, "vd{instance} d{instance} 0 {drain}");
        let _ = writeln!(text, "vb{instance} b{instance} 0 {body}");
    }

    let mut probes = Vec::new();
    for instance in 1..=biases.len() {
        for output in OUTPUTS {
            probes.push(probe(device, instance, output));
        }
    }
    text.push_str("\n.control\nset num_threads=1\n");
    let _ = writeln!(text, "save {}", probes.join(" "));
    let _ = writeln!(text, "dc vgs 0 {VGS_TOP} {VGS_STEP}");
    text.push_str("set wr_singlescale\nset wr_vecnames\noption numdgt=7\n");
    let _ = writeln!(text, "wrdata sweep.txt {}", probes.join(" "));
    text.push_str(".endc\n.end\n");
    text
}

/// The curves of one deck from its wrdata output.
pub fn parse_output(text: &str, job: &Job, plan: &Plan, source: &str) -> Result<Vec<Curve>, String> {
    let device = &job.device;
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let header: Vec<&str> = lines.next().ok_or_else(|| format!("{source} is empty"))?.split_whitespace().collect();
    let column = |name: &str| {
        header.iter().position(|field| field.eq_ignore_ascii_case(name)).ok_or_else(|| format!("{source} has no column {name}"))
    };

    let points = (VGS_TOP / VGS_STEP).round() as usize + 1;
    let mut table: Vec<Vec<f64>> = Vec::new();
    for (index, line) in lines.enumerate() {
        let values: Result<Vec<f64>, _> = line.split_whitespace().map(str::parse::<f64>).collect();
        match values {
            Ok(values) if values.len() == header.len() && values.iter().all(|value| value.is_finite()) => table.push(values),
            _ => return Err(format!("{source}, row {}: cannot read '{line}'", index + 1)),
        }
    }
    if table.len() != points {
        return Err(format!("{source} has {} rows where the sweep gives {points}", table.len()));
    }
    for (index, values) in table.iter().enumerate() {
        if (values[0] - index as f64 * VGS_STEP).abs() > 1e-6 {
            return Err(format!("{source}, row {}: VGS {} is off the {VGS_STEP} V grid", index + 1, values[0]));
        }
    }

    let mut curves = Vec::new();
    for (index, (vds, vsb)) in plan.biases().into_iter().enumerate() {
        let instance = index + 1;
        let mut at = Vec::new();
        for output in OUTPUTS {
            at.push(column(&probe(device, instance, output))?);
        }
        let mut rows = Vec::new();
        for (point, values) in table.iter().enumerate() {
            let get = |output: usize| values[at[output]];
            let [ids, gm, gds, gmb, cgg, cgs, cgd, cgsol, cgdol, vth, vdss, sid, sfl, ef] =
                std::array::from_fn(get);
            if rows.is_empty() && ids < ID_FLOOR {
                continue;
            }
            if !(ids > 0.0 && gm > 0.0 && gds > 0.0) {
                return Err(format!(
                    "{source}: at VGS {:.2} V, VDS {vds} V, VSB {vsb} V the model gives ID {ids}, gm {gm}, gds {gds}, not all positive",
                    point as f64 * VGS_STEP
                ));
            }
            rows.push(Row {
                vgs: point as f64 * VGS_STEP,
                id: ids,
                gm,
                gds,
                gmb,
                cgg: cgg + cgsol + cgdol,
                cgs: cgs + cgsol,
                cgd: cgd + cgdol,
                vth,
                vdsat: vdss,
                sth: sid,
                sfl_1hz: sfl,
                sfl_1mhz: sfl / 1e6f64.powf(ef),
            });
        }
        if rows.len() < 2 {
            return Err(format!("{source}: ID stays under {ID_FLOOR} A at VDS {vds} V, VSB {vsb} V"));
        }
        curves.push(Curve { length_um: job.length_um, vds, vsb, rows });
    }
    Ok(curves)
}

/// The kit's ngspice start-up file, which loads the PSP model.
pub fn spiceinit() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set, so the kit's models cannot be found".to_string())?;
    let path = Path::new(&root).join(pdk::KIT).join("libs.tech/ngspice/.spiceinit");
    if !path.is_file() {
        return Err(format!("the kit's {} is missing", path.display()));
    }
    Ok(path)
}

/// The ngspice program: $NGSPICE, or ngspice on the PATH.
pub fn ngspice() -> String {
    std::env::var("NGSPICE").unwrap_or_else(|_| "ngspice".to_string())
}

/// Runs one deck in its folder and returns what it wrote. A failed run, an error line
/// in its log or a missing output is an error.
pub fn run_deck(folder: &Path, deck: &str, output: &str, ngspice: &str) -> Result<String, String> {
    std::fs::create_dir_all(folder).map_err(|error| format!("cannot create {}: {error}", folder.display()))?;
    let init = spiceinit()?;
    std::fs::copy(&init, folder.join(".spiceinit")).map_err(|error| format!("cannot copy {}: {error}", init.display()))?;
    std::fs::write(folder.join("deck.sp"), deck).map_err(|error| format!("cannot write deck in {}: {error}", folder.display()))?;
    let _ = std::fs::remove_file(folder.join(output));

    let log_path = folder.join("ngspice.log");
    let log = std::fs::File::create(&log_path).map_err(|error| format!("cannot create {}: {error}", log_path.display()))?;
    let log_err = log.try_clone().map_err(|error| error.to_string())?;
    let status = Command::new(ngspice)
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("PDK", pdk::KIT)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log)
        .stderr(log_err)
        .status()
        .map_err(|error| format!("cannot run {ngspice}: {error}"))?;

    let log_text = std::fs::read_to_string(&log_path).unwrap_or_default();
    if let Some(line) = log_text.lines().find(|line| line.trim_start().to_ascii_lowercase().starts_with("error")) {
        return Err(format!("ngspice in {} reports: {}", folder.display(), line.trim()));
    }
    if !status.success() {
        return Err(format!("ngspice in {} exited with {status}; see {}", folder.display(), log_path.display()));
    }
    std::fs::read_to_string(folder.join(output))
        .map_err(|error| format!("ngspice in {} wrote no {output}: {error}", folder.display()))
}

/// Runs one job after another on each of `threads` threads, and gives each job's
/// result in job order. A job whose thread ended early reports that it did not finish.
pub fn run_all<J: Sync, R: Send + Clone>(
    jobs: &[J],
    threads: usize,
    run: impl Fn(&J) -> Result<R, String> + Sync,
) -> Vec<Result<R, String>> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<R, String>>>> = Mutex::new(vec![None; jobs.len()]);
    std::thread::scope(|scope| {
        for _ in 0..threads.clamp(1, jobs.len().max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(index) else { break };
                let result = run(job);
                results.lock().unwrap()[index] = Some(result);
            });
        }
    });
    results
        .into_inner()
        .unwrap()
        .into_iter()
        .enumerate()
        .map(|(index, result)| result.unwrap_or_else(|| Err(format!("job {index} did not finish"))))
        .collect()
}

/// Every device at every corner given, one table each, in device then corner order.
pub fn build(corners: &[Corner], plan: &Plan, runs: &Path, threads: usize) -> Result<Vec<Table>, String> {
    let mut jobs = Vec::new();
    for device in DEVICES {
        for corner in corners {
            for length_um in plan.lengths(&device)? {
                let folder = runs.join(format!("{}_{}_l{length_um}", device.name, corner.name));
                jobs.push(Job { device, corner: corner.clone(), length_um, folder });
            }
        }
    }

    let program = ngspice();
    let results = run_all(&jobs, threads, |job| {
        let source = job.folder.join("sweep.txt").display().to_string();
        run_deck(&job.folder, &deck(job, plan), "sweep.txt", &program).and_then(|text| parse_output(&text, job, plan, &source))
    });

    let mut tables: Vec<Table> = Vec::new();
    for (job, result) in jobs.iter().zip(results) {
        let curves = result?;
        let table = match tables.iter_mut().find(|table| table.device == job.device.name && table.corner == job.corner.name) {
            Some(table) => table,
            None => {
                tables.push(Table {
                    device: job.device.name.to_string(),
                    corner: job.corner.name.clone(),
                    process: job.corner.process.clone(),
                    temp: job.corner.temp,
                    width_um: WIDTH_UM,
                    curves: Vec::new(),
                });
                tables.last_mut().unwrap()
            }
        };
        table.curves.extend(curves);
    }
    for table in &mut tables {
        table.sort();
    }
    Ok(tables)
}

/// File name of a table.
pub fn file_name(device: &str, corner: &str) -> String {
    format!("{device}_{corner}.tbl")
}
