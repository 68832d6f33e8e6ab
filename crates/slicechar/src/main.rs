//! slicechar: the comparison of a slice with its kit reference, the study of its time step, the
//! characterisation that writes Liberty, and the Verilog specify blocks written from Liberty.

use slicechar::bench::{self, Timestep};
use slicechar::compare::{self, Options};
use slicechar::runner;
use slicechar::{characterise, function, liberty, specify};
use std::path::PathBuf;
use std::process::ExitCode;
use std::time::Instant;

const USAGE: &str = "usage: slicechar compare|timestep [--cell NAME] [--netlist FILE] [--header FILE] [--out DIR] [--lef FILE] [--kit DIR]
       [--mirror FILE] [--mirror-lef FILE] [--jobs N]
  NAME is FA_MIRROR, FA_AMA2, PP_AND_FA or PP_NAND_FA, by default the netlist's one subcircuit
  --netlist, --header and --out default to $SIGNOFF_NETLIST, $SIGNOFF_HEADER and $SIGNOFF_DIR
  --mirror and --mirror-lef give FA_MIRROR's netlist and LEF for FA_AMA2 (default: signoff extract, lef/FA_MIRROR.lef)";

fn from_environment(flag: Option<PathBuf>, variable: &str, name: &str) -> Result<PathBuf, String> {
    match flag {
        Some(path) => Ok(path),
        None => std::env::var_os(variable).filter(|value| !value.is_empty()).map(PathBuf::from).ok_or_else(|| format!("no {name}: give --{name} or set {variable}")),
    }
}

fn worker_count(value: &str) -> Result<usize, String> {
    match value.parse::<usize>() {
        Ok(count) if count > 0 => Ok(count),
        _ => Err(format!("--jobs takes a count of 1 or more, not '{value}'")),
    }
}

fn options(arguments: &[String]) -> Result<Options, String> {
    let (mut cell, mut netlist, mut header, mut out, mut lef, mut kit, mut workers) = (None, None, None, None, None, None, None);
    let (mut mirror, mut mirror_lef) = (None, None);
    let mut rest = arguments.iter();
    while let Some(flag) = rest.next() {
        let Some(value) = rest.next() else { return Err(format!("{flag} needs a value\n{USAGE}")) };
        match flag.as_str() {
            "--cell" => cell = Some(value.clone()),
            "--netlist" => netlist = Some(PathBuf::from(value)),
            "--header" => header = Some(PathBuf::from(value)),
            "--out" => out = Some(PathBuf::from(value)),
            "--lef" => lef = Some(PathBuf::from(value)),
            "--kit" => kit = Some(PathBuf::from(value)),
            "--mirror" => mirror = Some(PathBuf::from(value)),
            "--mirror-lef" => mirror_lef = Some(PathBuf::from(value)),
            "--jobs" => workers = Some(worker_count(value)?),
            _ => return Err(format!("unknown flag {flag}\n{USAGE}")),
        }
    }
    let pdk = std::env::var_os("PDK_ROOT").filter(|value| !value.is_empty()).ok_or("PDK_ROOT is not set, so the kit LEF cannot be found")?;
    Ok(Options {
        cell,
        netlist: from_environment(netlist, "SIGNOFF_NETLIST", "netlist")?,
        header: from_environment(header, "SIGNOFF_HEADER", "header")?,
        out: from_environment(out, "SIGNOFF_DIR", "out")?,
        lef,
        kit,
        kit_lef: PathBuf::from(pdk).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"),
        mirror,
        mirror_lef,
        workers: workers.unwrap_or_else(runner::default_workers),
    })
}

/// Only figures go to stdout; signoff reads every line there with an '=' in it.
fn compare(options: &Options) -> Result<(), String> {
    let prepared = compare::prepare(options)?;
    let (measured, _) = compare::measure(&prepared, Timestep::Free, &prepared.out, options.workers)?;
    for (adder, walk) in prepared.adders.iter().zip(&measured.walks) {
        let (slowest, fastest) = (walk.slowest(), walk.fastest());
        eprintln!("slicechar: {} slowest {:.1} ps at {}; fastest {:.1} ps at {}", adder.name, slowest.delay_ps, slowest.describe(), fastest.delay_ps, fastest.describe());
    }
    if !prepared.kind.ripple() {
        eprintln!("slicechar: no ripple for {}, whose {}", prepared.cell, if prepared.kind.against_mirror() { "CO does not depend on CI" } else { "carry goes down to the next row" });
    }
    for (name, value) in compare::figures(&prepared, &measured) {
        println!("{name} = {value:.4}");
    }
    Ok(())
}

fn deviation(free: f64, capped: f64) -> f64 {
    (free - capped) / capped * 100.0
}

/// Every delay of the comparison's decks with the free time step against the same decks capped at 1 ps.
fn timestep(options: &Options) -> Result<(), String> {
    let prepared = compare::prepare(options)?;
    let mut runs = Vec::new();
    for (timestep, name) in [(Timestep::Free, "free"), (Timestep::Capped, "capped")] {
        let started = Instant::now();
        let (measured, seconds) = compare::measure(&prepared, timestep, &prepared.out.join(name), options.workers)?;
        let each: Vec<String> = seconds.iter().map(|(deck, seconds)| format!("{} {seconds:.1} s", deck.replace('_', " "))).collect();
        println!("{name}: {:.1} s wall for the {} decks; {}", started.elapsed().as_secs_f64(), seconds.len(), each.join(", "));
        runs.push(measured);
    }
    let (free, capped) = (&runs[0], &runs[1]);
    let mut worst: f64 = 0.0;
    for ((adder, free_walk), capped_walk) in prepared.adders.iter().zip(&free.walks).zip(&capped.walks) {
        let adder = adder.name;
        for (one, other) in free_walk.changes.iter().zip(&capped_walk.changes) {
            let off = deviation(one.delay_ps, other.delay_ps);
            worst = worst.max(off.abs());
            println!("walk {adder} {}: free {:.2} ps, capped {:.2} ps, {off:+.2} %", one.describe(), one.delay_ps, other.delay_ps);
        }
        for (part, one, other) in [
            ("supply energy", free_walk.supply_energy_fj, capped_walk.supply_energy_fj),
            ("input energy", free_walk.input_energy_fj, capped_walk.input_energy_fj),
            ("energy", free_walk.energy_fj(), capped_walk.energy_fj()),
        ] {
            println!("walk {adder} {part}: free {one:.3} fJ, capped {other:.3} fJ, {:+.2} %", deviation(one, other));
        }
    }
    for ((adder, free_ripple), capped_ripple) in prepared.adders.iter().zip(&free.ripples).zip(&capped.ripples) {
        let adder = adder.name;
        for (edge, one, other) in [("rise", free_ripple.rise_ps, capped_ripple.rise_ps), ("fall", free_ripple.fall_ps, capped_ripple.fall_ps)] {
            let off = deviation(one, other);
            worst = worst.max(off.abs());
            println!("ripple {adder} {edge}: free {one:.2} ps, capped {other:.2} ps, {off:+.2} %");
        }
        for (part, one, other) in [
            ("supply energy", free_ripple.supply_energy_fj, capped_ripple.supply_energy_fj),
            ("input energy", free_ripple.input_energy_fj, capped_ripple.input_energy_fj),
            ("energy", free_ripple.energy_fj(), capped_ripple.energy_fj()),
        ] {
            println!("ripple {adder} {part}: free {one:.3} fJ, capped {other:.3} fJ, {:+.2} %", deviation(one, other));
        }
    }
    println!("largest delay deviation: {worst:.2} % (options {}, walk step {} ps, ripple step {} ps)", bench::OPTIONS, bench::WALK_STEP_PS, bench::RIPPLE_STEP_PS);
    Ok(())
}

const LIBERTY_USAGE: &str = "usage: slicechar liberty [--limits FILE] [--netlists DIR] [--lef DIR] [--out DIR] [--work DIR] [--jobs N] CELL...
  characterises each CELL's netlist DIR/CELL.spice (default build/extracted, from signoff extract) at every
  [[corner]] of FILE (default signoff/tunedslice.limits.toml), and writes OUT/CORNER/tunedslice.lib and
  OUT/CORNER/report.txt (default build/lib); run folders go under --work (default build/char)
       slicechar verilog --lib FILE [--verilog DIR] [--out DIR] CELL...
  writes OUT/CELL.v (default build/verilog): DIR/CELL.v (default cells) with its specify block from FILE";

/// Flags with values, then the cells.
fn flags(arguments: &[String], known: &[&str], usage: &str) -> Result<(std::collections::BTreeMap<String, String>, Vec<String>), String> {
    let mut values = std::collections::BTreeMap::new();
    let mut rest = arguments.iter();
    let mut cells = Vec::new();
    while let Some(word) = rest.next() {
        if let Some(flag) = word.strip_prefix("--") {
            if !known.contains(&flag) {
                return Err(format!("unknown flag {word}\n{usage}"));
            }
            let Some(value) = rest.next() else { return Err(format!("{word} needs a value\n{usage}")) };
            if values.insert(flag.to_string(), value.clone()).is_some() {
                return Err(format!("{word} is given twice"));
            }
        } else {
            cells.push(word.clone());
        }
    }
    if cells.is_empty() {
        return Err(format!("no cell named\n{usage}"));
    }
    Ok((values, cells))
}

fn liberty(arguments: &[String]) -> Result<(), String> {
    let (values, cells) = flags(arguments, &["limits", "netlists", "lef", "out", "work", "jobs"], LIBERTY_USAGE)?;
    let get = |flag: &str, default: &str| PathBuf::from(values.get(flag).map(String::as_str).unwrap_or(default));
    let workers = match values.get("jobs") {
        None => runner::default_workers(),
        Some(value) => worker_count(value)?,
    };
    let limits = get("limits", "signoff/tunedslice.limits.toml");
    let corners = characterise::corners(&slicechar::spice::read(&limits, "limits file")?, &limits)?;
    let pdk_root = std::env::var_os("PDK_ROOT").filter(|value| !value.is_empty()).ok_or("PDK_ROOT is not set, so the kit's models cannot be found")?;
    let slices = cells.iter().map(|name| function::slice(name)).collect::<Result<Vec<_>, _>>()?;
    let plan = characterise::Plan {
        corners,
        cells: slices,
        netlists: get("netlists", "build/extracted"),
        lef: get("lef", "lef"),
        pdk_root: PathBuf::from(pdk_root),
        work: get("work", "build/char"),
    };
    let started = Instant::now();
    let run = characterise::run(&plan, workers)?;
    let wall = started.elapsed().as_secs_f64();
    let out = get("out", "build/lib");
    let source = format!("the netlists {}/CELL.spice that signoff extract writes", plan.netlists.display());
    for (corner, characterised) in &run.libraries {
        let folder = out.join(&corner.name);
        std::fs::create_dir_all(&folder).map_err(|error| format!("cannot make {}: {error}", folder.display()))?;
        let path = folder.join("tunedslice.lib");
        std::fs::write(&path, liberty::library(corner, characterised, &source)).map_err(|error| format!("cannot write {}: {error}", path.display()))?;
        let report = folder.join("report.txt");
        std::fs::write(&report, characterise::report(corner, characterised)).map_err(|error| format!("cannot write {}: {error}", report.display()))?;
        println!("wrote {} and {}", path.display(), report.display());
    }
    println!(
        "characterisation: {} ngspice processes on {workers} workers, {wall:.1} s wall, {:.1} core-minutes of ngspice",
        run.processes,
        run.process_seconds / 60.0
    );
    Ok(())
}

fn verilog(arguments: &[String]) -> Result<(), String> {
    let (values, cells) = flags(arguments, &["lib", "verilog", "out"], LIBERTY_USAGE)?;
    let lib = PathBuf::from(values.get("lib").ok_or(format!("--lib is needed\n{LIBERTY_USAGE}"))?);
    let sources = PathBuf::from(values.get("verilog").map(String::as_str).unwrap_or("cells"));
    let out = PathBuf::from(values.get("out").map(String::as_str).unwrap_or("build/verilog"));
    let library = liberty::read(&slicechar::spice::read(&lib, "Liberty file")?).map_err(|error| format!("{}: {error}", lib.display()))?;
    std::fs::create_dir_all(&out).map_err(|error| format!("cannot make {}: {error}", out.display()))?;
    for cell in &cells {
        let source = sources.join(format!("{cell}.v"));
        let text = slicechar::spice::read(&source, "Verilog model")?;
        let written = specify::rewrite(&text, &library, cell, &lib).map_err(|error| format!("{}: {error}", source.display()))?;
        let path = out.join(format!("{cell}.v"));
        std::fs::write(&path, written).map_err(|error| format!("cannot write {}: {error}", path.display()))?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let Some(command) = arguments.first() else {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    };
    let result = match command.as_str() {
        "liberty" => liberty(&arguments[1..]),
        "verilog" => verilog(&arguments[1..]),
        _ => options(&arguments[1..]).and_then(|options| match command.as_str() {
            "compare" => compare(&options),
            "timestep" => timestep(&options),
            _ => Err(format!("{USAGE}\n{LIBERTY_USAGE}")),
        }),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            for line in error.lines() {
                eprintln!("slicechar: {line}");
            }
            ExitCode::FAILURE
        }
    }
}
