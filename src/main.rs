use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use leasizer::{check, design, gmid, layout, netlist, sizing, spec};

#[derive(Parser)]
#[command(name = "leasizer", version, about = "Sizes and tiles a capacitive-sensor readout channel in IHP SG13G2")]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Size the op-amp, the switches and the unit capacitor from the design targets and the gm/ID tables
    Size {
        #[arg(long, default_value = "design/channel.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        #[arg(long, default_value = "design/sizes.toml")]
        out: PathBuf,
        #[arg(long, default_value = "signoff/channel.limits.toml")]
        limits: PathBuf,
    },
    /// Write the SPICE subcircuit of every cell
    Netlist {
        #[arg(long, default_value = "design/channel.toml")]
        design: PathBuf,
        /// The op-amp sizes that `leasizer size` wrote
        #[arg(long, default_value = "design/sizes.toml")]
        sizes: PathBuf,
        #[arg(long, default_value = "cells")]
        out: PathBuf,
    },
    /// Draw the GDS of every cell
    Tile {
        #[arg(long, default_value = "design/channel.toml")]
        design: PathBuf,
        #[arg(long, default_value = "design/sizes.toml")]
        sizes: PathBuf,
        #[arg(long, default_value = "build/gds")]
        out: PathBuf,
    },
    /// Sweep both hv devices in ngspice at every corner and write their gm/ID tables
    Tables {
        #[arg(long, default_value = "signoff/channel.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/tables")]
        out: PathBuf,
        /// Folder of the ngspice runs, one folder each
        #[arg(long, default_value = "build/tables/runs")]
        runs: PathBuf,
        /// Only these corners of the limits file
        #[arg(long)]
        corner: Vec<String>,
        /// Lengths in um in place of each device's own list
        #[arg(long)]
        length: Vec<f64>,
        /// VDS in V in place of the nine of the full sweep (0.1 V to 1.65 V)
        #[arg(long)]
        vds: Vec<f64>,
        /// VSB in V in place of the seven of the full sweep (0 V to 2 V)
        #[arg(long)]
        vsb: Vec<f64>,
        /// ngspice runs at once; the default is the number of cores
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Look up one point of a table, by gm/ID, VGS or ID/W
    Lookup {
        #[arg(long)]
        table: PathBuf,
        #[arg(long)]
        length: f64,
        #[arg(long)]
        vds: f64,
        #[arg(long, default_value_t = 0.0)]
        vsb: f64,
        #[arg(long, required_unless_present_any = ["vgs", "id_w"])]
        gm_id: Option<f64>,
        #[arg(long)]
        vgs: Option<f64>,
        /// ID/W in A/um
        #[arg(long)]
        id_w: Option<f64>,
    },
    /// Sweep the reset switch's resistance in the reset loop: phase margin and frozen reset noise
    ResetWindow {
        #[arg(long, default_value = "signoff/channel.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "benches/reset_window.sp")]
        deck: PathBuf,
        #[arg(long, default_value = "cells/opamp.spice")]
        opamp: PathBuf,
        #[arg(long, default_value = "build/reset_window/runs")]
        runs: PathBuf,
        #[arg(long, default_value = "build/reset_window/window.txt")]
        out: PathBuf,
        /// ngspice runs at once; the default is the number of cores
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Check the drawn GDS: guard rings closed around the devices that need them
    Check {
        #[arg(long, default_value = "design/channel.toml")]
        design: PathBuf,
        #[arg(long, default_value = "design/sizes.toml")]
        sizes: PathBuf,
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
    },
}

fn create(folder: &Path) -> Result<(), String> {
    std::fs::create_dir_all(folder).map_err(|error| format!("cannot create {}: {error}", folder.display()))
}

fn run(arguments: Arguments) -> Result<(), String> {
    match arguments.command {
        Command::Size { design, tables, out, limits } => {
            let targets = sizing::targets(&design)?;
            let unit = design::load(&design).map_err(|error| error.to_string())?.cunit_capacitance;
            let mut sizes = sizing::size(&targets, unit, &tables)?;
            println!(
                "cunit: side {} um, {:.3} fF for the target of {:.3} fF",
                sizes.cunit_side as f64 / 1000.0,
                sizing::mim_capacitance(sizes.cunit_side) * 1e15,
                unit * 1e15
            );
            let text = std::fs::read_to_string(&design)
                .map_err(|error| format!("cannot read design file {}: {error}", design.display()))?;
            let switch_targets = sizing::switches::parse_targets(&text, &design.display().to_string())?;
            let corners = sizing::switches::Corners::read(&tables, &spec::corners(&limits)?)?;
            let typical = (
                sizing::table_for(&tables, sizing::Kind::Nmos, "tt")?,
                sizing::table_for(&tables, sizing::Kind::Pmos, "tt")?,
            );
            let (switches, report) = sizing::switches::size_all(&switch_targets, &corners, &typical)?;
            sizes.switches = switches;
            print!("{report}");

            // predicted op-amp figures
            let corners = spec::corners(&limits)?;
            for (name, vdd, vin) in sizing::predict::CONDITIONS {
                let corner = corners
                    .iter()
                    .find(|corner| corner.name == name)
                    .ok_or_else(|| format!("{} names no corner {name}", limits.display()))?;
                let condition = sizing::predict::Condition { corner: corner.clone(), vdd, vin };
                let prediction = sizing::predict::predict(&sizes, &tables, &condition)?;
                println!("predicted at {}: {prediction:?}", condition.key());
                sizes.predictions.insert(
                    condition.key(),
                    sizing::predict::Recorded { corner: name.to_string(), vdd, vin, prediction },
                );
            }
            let generator = format!(
                "generated by leasizer size from {}, {} and the tables in {}",
                design.display(),
                limits.display(),
                tables.display()
            );
            std::fs::write(&out, sizes.write(&generator)).map_err(|error| format!("cannot write {}: {error}", out.display()))?;
            println!("wrote {}", out.display());
        }
        Command::Netlist { design, sizes, out } => {
            let source = sizes.display().to_string();
            let design_path = design.clone();
            let design = design::load(&design).map_err(|error| error.to_string())?;
            let sizes = sizing::Sizes::read(&sizes)?;
            let design = design.with_unit(sizes.cunit());
            create(&out)?;
            let mut circuits = netlist::cells(&design);
            circuits.extend(netlist::switches(&sizes));
            circuits.push(netlist::opamp(&sizes)?);
            let text = std::fs::read_to_string(&design_path)
                .map_err(|error| format!("cannot read design file {}: {error}", design_path.display()))?;
            let targets = netlist::ChannelTargets::parse(&text, &design_path.display().to_string())?;
            circuits.push(netlist::channel(&sizes, &targets)?);
            for circuit in circuits {
                let path = out.join(format!("{}.spice", circuit.name));
                let generator = if circuit.name == "opamp" || circuit.name.ends_with("_switch") {
                    format!("generated by leasizer netlist from {source}")
                } else {
                    format!("generated by leasizer netlist from {} and {source}", design.source)
                };
                std::fs::write(&path, netlist::spice::write(&circuit, &generator))
                    .map_err(|error| format!("cannot write {}: {error}", path.display()))?;
                println!("wrote {}", path.display());
            }
        }
        Command::Tile { design, sizes, out } => {
            let design = design::load(&design).map_err(|error| error.to_string())?;
            let sizes = sizing::Sizes::read(&sizes)?;
            let design = design.with_unit(sizes.cunit());
            create(&out)?;
            for circuit in netlist::cells(&design).into_iter().chain(netlist::switches(&sizes)) {
                let path = out.join(format!("{}.gds", circuit.name));
                layout::gds::write(&layout::cells::draw(&circuit), &path)?;
                println!("wrote {}", path.display());
            }
        }
        Command::Tables { limits, out, runs, corner, length, vds, vsb, jobs } => {
            tables(&limits, &out, &runs, &corner, &length, &vds, &vsb, jobs)?;
        }
        Command::Lookup { table, length, vds, vsb, gm_id, vgs, id_w } => {
            let table = gmid::Table::read(&table)?;
            let bias = match (gm_id, vgs, id_w) {
                (Some(gm_id), None, None) => gmid::Bias::GmId(gm_id),
                (None, Some(vgs), None) => gmid::Bias::Vgs(vgs),
                (None, None, Some(id_w)) => gmid::Bias::IdW(id_w),
                _ => return Err("give one of --gm-id, --vgs and --id-w".into()),
            };
            let point = table.lookup(length, vds, vsb, bias)?;
            println!("{} at {}, L = {length} um, VDS = {vds} V, VSB = {vsb} V", table.device, table.corner);
            println!("gm_id = {:.4} 1/V", point.gm_id);
            println!("id_w = {:.4e} A/um", point.id_w);
            println!("gm_gds = {:.2}", point.gm_gds);
            println!("ft = {:.4e} Hz", point.ft);
            println!("cgg_w = {:.4e} F/um", point.cgg_w);
            println!("vgs = {:.4} V", point.vgs);
            println!("vth = {:.4} V", point.vth);
            println!("vdsat = {:.4} V", point.vdsat);
            println!("sth_w = {:.4e} A2/Hz/um", point.sth_w);
            println!("sfl_1hz_w = {:.4e} A2/Hz/um", point.sfl_1hz_w);
            println!("sfl_1mhz_w = {:.4e} A2/Hz/um", point.sfl_1mhz_w);
            println!("gmb_gm = {:.4}", point.gmb_gm);
        }
        Command::ResetWindow { limits, deck, opamp, runs, out, jobs } => {
            let corners: Vec<spec::Corner> = spec::corners(&limits)?
                .into_iter()
                .filter(|corner| sizing::reset::CORNERS.contains(&corner.name.as_str()))
                .collect();
            if corners.len() != sizing::reset::CORNERS.len() {
                return Err(format!("limits file {} lacks one of the corners {}", limits.display(), sizing::reset::CORNERS.join(" ")));
            }
            let template =
                std::fs::read_to_string(&deck).map_err(|error| format!("cannot read {}: {error}", deck.display()))?;
            let opamp = std::fs::canonicalize(&opamp).map_err(|error| format!("cannot find {}: {error}", opamp.display()))?;
            let threads = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|cores| cores.get()).unwrap_or(1));
            let jobs = sizing::reset::jobs(&corners);
            let figures = sizing::reset::run(&jobs, &template, &opamp, &runs, threads)?;
            if let Some(parent) = out.parent() {
                create(parent)?;
            }
            std::fs::write(&out, sizing::reset::report(&jobs, &figures)?)
                .map_err(|error| format!("cannot write {}: {error}", out.display()))?;
            println!("wrote {}", out.display());
        }
        Command::Check { design, sizes, gds } => {
            let design = design::load(&design).map_err(|error| error.to_string())?;
            let sizes = sizing::Sizes::read(&sizes)?;
            let design = design.with_unit(sizes.cunit());
            let mut findings = Vec::new();
            for circuit in netlist::cells(&design).into_iter().chain(netlist::switches(&sizes)) {
                let found = check::cell(&circuit, &gds);
                println!("check {}: {}", circuit.name, if found.is_empty() { "pass" } else { "FAIL" });
                findings.extend(found);
            }
            if !findings.is_empty() {
                let lines: Vec<String> = findings.iter().map(|finding| finding.to_string()).collect();
                return Err(format!("{} layout finding(s)\n{}", findings.len(), lines.join("\n")));
            }
        }
    }
    Ok(())
}

#[allow(clippy::too_many_arguments)]
fn tables(
    limits: &Path,
    out: &Path,
    runs: &Path,
    corners: &[String],
    lengths: &[f64],
    vds: &[f64],
    vsb: &[f64],
    jobs: Option<usize>,
) -> Result<(), String> {
    let mut chosen = spec::corners(limits)?;
    if !corners.is_empty() {
        if let Some(unknown) = corners.iter().find(|name| !chosen.iter().any(|corner| &&corner.name == name)) {
            return Err(format!("limits file {} has no corner {unknown}", limits.display()));
        }
        chosen.retain(|corner| corners.contains(&corner.name));
    }
    let mut plan = gmid::sweep::Plan::default();
    if !lengths.is_empty() {
        plan.lengths_um = Some(lengths.to_vec());
    }
    if !vds.is_empty() {
        plan.vds = vds.to_vec();
    }
    if !vsb.is_empty() {
        plan.vsb = vsb.to_vec();
    }

    // the generator line names every narrowing of the full sweep
    let mut generator = format!("generated by leasizer tables from {}", limits.display());
    let list = |values: &[f64]| values.iter().map(|value| value.to_string()).collect::<Vec<_>>().join(" ");
    if !corners.is_empty() {
        generator.push_str(&format!(", corners {}", corners.join(" ")));
    }
    if !lengths.is_empty() {
        generator.push_str(&format!(", L {} um", list(lengths)));
    }
    if !vds.is_empty() {
        generator.push_str(&format!(", VDS {} V", list(vds)));
    }
    if !vsb.is_empty() {
        generator.push_str(&format!(", VSB {} V", list(vsb)));
    }

    let threads = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|cores| cores.get()).unwrap_or(1));
    let tables = gmid::sweep::build(&chosen, &plan, runs, threads)?;

    create(out)?;
    let mut triode = format!("# {generator}\n# device corner l_um vsb mu_cox_A_per_V2 vt_V vgs_min_V worst_pct, fitted at VDS = {} V from {} V above threshold\n", gmid::lookup::TRIODE_VDS, gmid::lookup::TRIODE_OVERDRIVE);
    for table in &tables {
        let path = out.join(gmid::sweep::file_name(&table.device, &table.corner));
        std::fs::write(&path, table.write(&generator)).map_err(|error| format!("cannot write {}: {error}", path.display()))?;
        println!("wrote {}", path.display());
        // a plan without the VDS = 0.1 V curve gives no lines
        for line in table.triode_lines()? {
            triode.push_str(&line);
            triode.push('\n');
        }
    }
    let path = out.join("triode.txt");
    std::fs::write(&path, triode).map_err(|error| format!("cannot write {}: {error}", path.display()))?;
    println!("wrote {}", path.display());
    Ok(())
}

fn main() -> ExitCode {
    match run(Arguments::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("leasizer: {message}");
            ExitCode::FAILURE
        }
    }
}
