use std::collections::BTreeMap;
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
        /// Which op-amp devices share a row, in what finger pattern
        #[arg(long, default_value = "design/opamp_floorplan.toml")]
        floorplan: PathBuf,
    },
    /// Draw the GDS of every cell
    Tile {
        #[arg(long, default_value = "design/channel.toml")]
        design: PathBuf,
        #[arg(long, default_value = "design/sizes.toml")]
        sizes: PathBuf,
        #[arg(long, default_value = "build/gds")]
        out: PathBuf,
        /// Which op-amp devices share a row, in what finger pattern
        #[arg(long, default_value = "design/opamp_floorplan.toml")]
        floorplan: PathBuf,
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
    /// Check the drawn GDS: guard rings closed around the devices that need them, and the
    /// centroids of each matched group of the op-amp's rows within 10 nm of each other
    Check {
        #[arg(long, default_value = "design/channel.toml")]
        design: PathBuf,
        #[arg(long, default_value = "design/sizes.toml")]
        sizes: PathBuf,
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
        /// Which op-amp devices share a row, in what finger pattern
        #[arg(long, default_value = "design/opamp_floorplan.toml")]
        floorplan: PathBuf,
    },
}

fn create(folder: &Path) -> Result<(), String> {
    std::fs::create_dir_all(folder).map_err(|error| format!("cannot create {}: {error}", folder.display()))
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    std::fs::write(path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))
}

fn read_design(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("cannot read design file {}: {error}", path.display()))
}

/// ngspice runs at once: as asked, or one per core.
fn threads(jobs: Option<usize>) -> usize {
    jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|cores| cores.get()).unwrap_or(1))
}

/// The design with its unit at the sized side, and the sizes.
fn drawn(design: &Path, sizes: &Path) -> Result<(design::Design, sizing::Sizes), String> {
    let design = design::load(design).map_err(|error| error.to_string())?;
    let sizes = sizing::Sizes::read(sizes)?;
    Ok((design.with_unit(sizes.cunit()), sizes))
}

fn run(arguments: Arguments) -> Result<(), String> {
    match arguments.command {
        Command::Size { design, tables, out, limits } => size(&design, &tables, &out, &limits),
        Command::Netlist { design, sizes, out, floorplan } => write_netlists(&design, &sizes, &out, &floorplan),
        Command::Tile { design, sizes, out, floorplan } => tile(&design, &sizes, &out, &floorplan),
        Command::Tables { limits, out, runs, corner, length, vds, vsb, jobs } => {
            tables(&limits, &out, &runs, &corner, &length, &vds, &vsb, jobs)
        }
        Command::Lookup { table, length, vds, vsb, gm_id, vgs, id_w } => {
            lookup(&table, length, vds, vsb, gm_id, vgs, id_w)
        }
        Command::ResetWindow { limits, deck, opamp, runs, out, jobs } => {
            reset_window(&limits, &deck, &opamp, &runs, &out, threads(jobs))
        }
        Command::Check { design, sizes, gds, floorplan } => check_layout(&design, &sizes, &gds, &floorplan),
    }
}

fn size(design: &Path, tables: &Path, out: &Path, limits: &Path) -> Result<(), String> {
    let targets = sizing::targets(design)?;
    let unit = design::load(design).map_err(|error| error.to_string())?.cunit_capacitance;
    let mut sizes = sizing::size(&targets, unit, tables)?;
    println!("{}", sizing::cunit::summary(sizes.cunit_side, unit));

    let (switches, report) = size_switches(design, tables, limits)?;
    sizes.switches = switches;
    print!("{report}");

    predict(&mut sizes, tables, limits)?;

    let generator = format!(
        "generated by leasizer size from {}, {} and the tables in {}",
        design.display(),
        limits.display(),
        tables.display()
    );
    write(out, &sizes.write(&generator))?;
    println!("wrote {}", out.display());
    Ok(())
}

/// The switches of the design file, with a line each on their spread and charge.
fn size_switches(
    design: &Path,
    tables: &Path,
    limits: &Path,
) -> Result<(BTreeMap<String, sizing::switches::Switch>, String), String> {
    let targets = sizing::switches::parse_targets(&read_design(design)?, &design.display().to_string())?;
    let corners = sizing::switches::Corners::read(tables, &spec::corners(limits)?)?;
    let typical = (
        sizing::table_for(tables, sizing::Kind::Nmos, "tt")?,
        sizing::table_for(tables, sizing::Kind::Pmos, "tt")?,
    );
    sizing::switches::size_all(&targets, &corners, &typical)
}

/// The op-amp's predicted figures at each sizing condition, printed and recorded in the sizes.
fn predict(sizes: &mut sizing::Sizes, tables: &Path, limits: &Path) -> Result<(), String> {
    let corners = spec::corners(limits)?;
    for (name, vdd, vin) in sizing::predict::CONDITIONS {
        let corner = corners
            .iter()
            .find(|corner| corner.name == name)
            .ok_or_else(|| format!("{} names no corner {name}", limits.display()))?;
        let condition = sizing::predict::Condition { corner: corner.clone(), vdd, vin };
        let prediction = sizing::predict::predict(sizes, tables, &condition)?;
        println!("predicted at {}: {prediction:?}", condition.key());
        sizes
            .predictions
            .insert(condition.key(), sizing::predict::Recorded { corner: name.to_string(), vdd, vin, prediction });
    }
    Ok(())
}

/// The op-amp's rows as circuits of their own, each with its row's plan.
fn opamp_rows(sizes: &sizing::Sizes, floorplan: &Path) -> Result<Vec<(netlist::Circuit, layout::floorplan::RowPlan)>, String> {
    let opamp = netlist::opamp(sizes)?;
    let plan = layout::floorplan::load(floorplan, &opamp)?;
    Ok(plan.rows.into_iter().map(|row| (netlist::opamp_row(&opamp, &row), row)).collect())
}

fn write_netlists(design_path: &Path, sizes_path: &Path, out: &Path, floorplan: &Path) -> Result<(), String> {
    let (design, sizes) = drawn(design_path, sizes_path)?;
    create(out)?;
    let mut circuits = netlist::cells(&design);
    circuits.extend(netlist::switches(&sizes));
    circuits.push(netlist::opamp(&sizes)?);
    let targets = netlist::ChannelTargets::parse(&read_design(design_path)?, &design_path.display().to_string())?;
    circuits.push(netlist::channel(&sizes, &targets)?);
    let rows: Vec<netlist::Circuit> = opamp_rows(&sizes, floorplan)?.into_iter().map(|(circuit, _)| circuit).collect();
    let row_names: Vec<String> = rows.iter().map(|circuit| circuit.name.clone()).collect();
    circuits.extend(rows);

    // cells drawn from the sizes alone name only the sizes
    let source = sizes_path.display();
    for circuit in circuits {
        let generator = if row_names.contains(&circuit.name) {
            format!("generated by leasizer netlist from {source} and {}", floorplan.display())
        } else if circuit.name == "opamp" || circuit.name.ends_with("_switch") {
            format!("generated by leasizer netlist from {source}")
        } else {
            format!("generated by leasizer netlist from {} and {source}", design.source)
        };
        let path = out.join(format!("{}.spice", circuit.name));
        write(&path, &netlist::spice::write(&circuit, &generator))?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn tile(design: &Path, sizes: &Path, out: &Path, floorplan: &Path) -> Result<(), String> {
    let (design, sizes) = drawn(design, sizes)?;
    create(out)?;
    let mut cells: Vec<layout::geometry::Cell> =
        netlist::cells(&design).iter().chain(&netlist::switches(&sizes)).map(layout::cells::draw).collect();
    for (circuit, row) in opamp_rows(&sizes, floorplan)? {
        cells.push(layout::rows::draw(&circuit, &row.fingers, row.ring).cell);
    }
    for cell in cells {
        let path = out.join(format!("{}.gds", cell.name));
        layout::gds::write(&cell, &path)?;
        println!("wrote {}", path.display());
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
    let chosen = chosen_corners(limits, corners)?;
    let generator = tables_generator(limits, corners, lengths, vds, vsb);
    let tables = gmid::sweep::build(&chosen, &plan(lengths, vds, vsb), runs, threads(jobs))?;
    write_tables(&tables, &generator, out)
}

/// The corners of the limits file, or only the named ones.
fn chosen_corners(limits: &Path, names: &[String]) -> Result<Vec<spec::Corner>, String> {
    let mut chosen = spec::corners(limits)?;
    if !names.is_empty() {
        if let Some(unknown) = names.iter().find(|name| !chosen.iter().any(|corner| &&corner.name == name)) {
            return Err(format!("limits file {} has no corner {unknown}", limits.display()));
        }
        chosen.retain(|corner| names.contains(&corner.name));
    }
    Ok(chosen)
}

/// The full sweep, narrowed to the lengths, VDS and VSB given.
fn plan(lengths: &[f64], vds: &[f64], vsb: &[f64]) -> gmid::sweep::Plan {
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
    plan
}

/// The generator line, naming every narrowing of the full sweep.
fn tables_generator(limits: &Path, corners: &[String], lengths: &[f64], vds: &[f64], vsb: &[f64]) -> String {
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
    generator
}

/// Each table, then triode.txt with the on-resistance law of every table.
fn write_tables(tables: &[gmid::Table], generator: &str, out: &Path) -> Result<(), String> {
    create(out)?;
    let mut triode = format!(
        "# {generator}\n# device corner l_um vsb mu_cox_A_per_V2 vt_V vgs_min_V worst_pct, fitted at VDS = {} V from {} V above threshold\n",
        gmid::lookup::TRIODE_VDS,
        gmid::lookup::TRIODE_OVERDRIVE
    );
    for table in tables {
        let path = out.join(gmid::sweep::file_name(&table.device, &table.corner));
        write(&path, &table.write(generator))?;
        println!("wrote {}", path.display());
        // a plan without the VDS = 0.1 V curve gives no lines
        for line in table.triode_lines()? {
            triode.push_str(&line);
            triode.push('\n');
        }
    }
    let path = out.join("triode.txt");
    write(&path, &triode)?;
    println!("wrote {}", path.display());
    Ok(())
}

/// One point of a table, biased by exactly one of gm/ID, VGS and ID/W.
fn lookup(
    table: &Path,
    length: f64,
    vds: f64,
    vsb: f64,
    gm_id: Option<f64>,
    vgs: Option<f64>,
    id_w: Option<f64>,
) -> Result<(), String> {
    let table = gmid::Table::read(table)?;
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
    Ok(())
}

fn reset_window(
    limits: &Path,
    deck: &Path,
    opamp: &Path,
    runs: &Path,
    out: &Path,
    threads: usize,
) -> Result<(), String> {
    let corners: Vec<spec::Corner> = spec::corners(limits)?
        .into_iter()
        .filter(|corner| sizing::reset::CORNERS.contains(&corner.name.as_str()))
        .collect();
    if corners.len() != sizing::reset::CORNERS.len() {
        let wanted = sizing::reset::CORNERS.join(" ");
        return Err(format!("limits file {} lacks one of the corners {wanted}", limits.display()));
    }
    let template =
        std::fs::read_to_string(deck).map_err(|error| format!("cannot read {}: {error}", deck.display()))?;
    let opamp = std::fs::canonicalize(opamp).map_err(|error| format!("cannot find {}: {error}", opamp.display()))?;

    let jobs = sizing::reset::jobs(&corners);
    let figures = sizing::reset::run(&jobs, &template, &opamp, runs, threads)?;
    if let Some(parent) = out.parent() {
        create(parent)?;
    }
    write(out, &sizing::reset::report(&jobs, &figures)?)?;
    println!("wrote {}", out.display());
    Ok(())
}

fn check_layout(design: &Path, sizes: &Path, gds: &Path, floorplan: &Path) -> Result<(), String> {
    let (design, sizes) = drawn(design, sizes)?;
    let mut findings = Vec::new();
    let mut checked: Vec<(netlist::Circuit, Vec<Vec<String>>)> =
        netlist::cells(&design).into_iter().chain(netlist::switches(&sizes)).map(|circuit| (circuit, Vec::new())).collect();
    checked.extend(opamp_rows(&sizes, floorplan)?.into_iter().map(|(circuit, row)| (circuit, row.matched)));
    for (circuit, matched) in checked {
        let found = check::cell(&circuit, &matched, gds);
        let groups = if matched.is_empty() { String::new() } else { format!(" ({} matched group(s))", matched.len()) };
        println!("check {}{groups}: {}", circuit.name, if found.is_empty() { "pass" } else { "FAIL" });
        findings.extend(found);
    }
    if !findings.is_empty() {
        let lines: Vec<String> = findings.iter().map(|finding| finding.to_string()).collect();
        return Err(format!("{} layout finding(s)\n{}", findings.len(), lines.join("\n")));
    }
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
