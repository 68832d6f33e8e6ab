//! A slice against the kit reference adder: the same walk and ripple decks, run on both.

use crate::bench::{self, Ripple, Setup, Timestep, Walk};
use crate::lef;
use crate::runner::{self, Deck, Job};
use crate::spice;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The kit reference adder's subcircuit, over the extracted kit cells.
pub const KIT_ADDER: &str = include_str!("../../../bench/kit_comparison/kit_adder.spice");

/// The port orders that the kit reference adder's instances are written for.
const KIT_PORTS: [(&str, [&str; 5]); 2] = [("sg13g2_xor2_1", ["X", "A", "B", "VDD", "VSS"]), ("sg13g2_nand2_1", ["Y", "A", "B", "VDD", "VSS"])];

const CONFIGURATION: &str = "signoff/tunedslice.toml";

pub struct Options {
    pub cell: Option<String>,
    pub netlist: PathBuf,
    pub header: PathBuf,
    pub out: PathBuf,
    pub lef: Option<PathBuf>,
    pub kit: Option<PathBuf>,
    pub kit_lef: PathBuf,
    pub workers: usize,
}

pub struct Prepared {
    pub cell: String,
    pub vdd: f64,
    pub header: PathBuf,
    pub out: PathBuf,
    pub slice_adder: PathBuf,
    pub kit_adder: PathBuf,
    pub slice_area: f64,
    pub kit_area: f64,
}

fn absolute(path: &Path) -> Result<PathBuf, String> {
    std::path::absolute(path).map_err(|error| format!("{}: {error}", path.display()))
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    std::fs::write(path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))
}

/// The slice as `adder_under_test`, its ports joined by name and A tied to VSS.
pub fn slice_wrapper(netlist_text: &str, netlist: &Path, cell: &str) -> Result<String, String> {
    let ports = spice::ports(netlist_text, cell, netlist)?;
    let mut nodes = Vec::new();
    for port in &ports {
        let upper = port.to_uppercase();
        let node = match upper.as_str() {
            "A" => "VSS",
            "X" | "Y" | "CI" | "S" | "CO" | "VDD" | "VSS" => upper.as_str(),
            _ => return Err(format!("{cell} in {} has the port {port}, which the adder wrapper does not know", netlist.display())),
        };
        nodes.push(node.to_string());
    }
    for needed in ["X", "Y", "CI", "S", "CO", "VDD", "VSS"] {
        if !ports.iter().any(|port| port.eq_ignore_ascii_case(needed)) {
            return Err(format!("{cell} in {} has no port {needed}", netlist.display()));
        }
    }
    Ok(format!(
        "* {cell} as the adder under test, A tied to VSS\n.include \"{}\"\n.subckt {} X Y CI S CO VDD VSS\nxslice {} {cell}\n.ends {}\n",
        netlist.display(),
        bench::SUBCIRCUIT,
        nodes.join(" "),
        bench::SUBCIRCUIT
    ))
}

/// The folder of the kit cells' netlists, each checked for the port order that the reference adder expects.
pub fn kit_netlists(folder: &Path) -> Result<Vec<PathBuf>, String> {
    let mut paths = Vec::new();
    for (cell, expected) in KIT_PORTS {
        let path = folder.join(format!("{cell}.spice"));
        if !path.is_file() {
            return Err(format!("the kit netlist {} is missing", path.display()));
        }
        let ports = spice::ports(&spice::read(&path, "kit netlist")?, cell, &path)?;
        if ports.iter().map(|port| port.to_uppercase()).ne(expected.iter().map(|port| port.to_string())) {
            return Err(format!("{} gives {cell} the ports {}, but the reference adder is written for {}", path.display(), ports.join(" "), expected.join(" ")));
        }
        paths.push(absolute(&path)?);
    }
    Ok(paths)
}

/// signoff extract of the two kit cells into `folder`. Its own work folder lies beside, because
/// signoff refuses a work folder that another run holds, as the other corner's would be.
fn extract_kit(folder: &Path, work: &Path, workers: usize) -> Result<(), String> {
    if !Path::new(CONFIGURATION).is_file() {
        return Err(format!("{CONFIGURATION} is not here, so the kit cells cannot be extracted: run from the project's root or give --kit"));
    }
    let cells: Vec<&str> = KIT_PORTS.iter().map(|(cell, _)| *cell).collect();
    let done = Command::new("signoff")
        .arg("extract")
        .arg(CONFIGURATION)
        .args(&cells)
        .arg("--to")
        .arg(folder)
        .arg("--out")
        .arg(work)
        .arg("-j")
        .arg(workers.to_string())
        .output()
        .map_err(|error| format!("signoff extract did not start: {error}"))?;
    if !done.status.success() {
        let said = String::from_utf8_lossy(&done.stdout).to_string() + &String::from_utf8_lossy(&done.stderr);
        return Err(format!("signoff extract of the kit cells exited with {}: {}", done.status, said.trim()));
    }
    Ok(())
}

pub fn prepare(options: &Options) -> Result<Prepared, String> {
    let header = absolute(&options.header)?;
    let vdd = spice::header_vdd(&spice::read(&header, "header")?, &header)?;
    let netlist = absolute(&options.netlist)?;
    let netlist_text = spice::read(&netlist, "netlist")?;
    let cell = match &options.cell {
        Some(cell) => cell.clone(),
        None => match spice::subcircuits(&netlist_text).as_slice() {
            [one] => one.clone(),
            many => return Err(format!("the netlist {} holds {} subcircuits, so --cell must name the slice", netlist.display(), many.len())),
        },
    };

    let lef_path = options.lef.clone().unwrap_or_else(|| PathBuf::from(format!("lef/{cell}.lef")));
    let slice_area = lef::area(&spice::read(&lef_path, "LEF")?, &cell, &lef_path)?;
    let kit_area = lef::kit_area(&spice::read(&options.kit_lef, "kit LEF")?, &options.kit_lef)?;

    let out = absolute(&options.out)?;
    std::fs::create_dir_all(&out).map_err(|error| format!("cannot make {}: {error}", out.display()))?;
    let kit_folder = match &options.kit {
        Some(folder) => folder.clone(),
        None => {
            let folder = out.join("kit");
            extract_kit(&folder, &out.join("kit_extract"), options.workers)?;
            folder
        }
    };
    let kit_paths = kit_netlists(&kit_folder)?;

    let slice_adder = out.join("adder_slice.spice");
    write(&slice_adder, &slice_wrapper(&netlist_text, &netlist, &cell)?)?;
    let kit_adder = out.join("adder_kit.spice");
    let includes: String = kit_paths.iter().map(|path| format!(".include \"{}\"\n", path.display())).collect();
    write(&kit_adder, &format!("{includes}{KIT_ADDER}"))?;
    Ok(Prepared { cell, vdd, header, out, slice_adder, kit_adder, slice_area, kit_area })
}

/// The four decks of one comparison, in the order walk slice, walk kit, ripple slice, ripple kit.
pub fn jobs(prepared: &Prepared, timestep: Timestep, folder: &Path) -> Vec<Job> {
    let mut jobs = Vec::new();
    for (kind, deck) in [("walk", bench::walk_deck as fn(&Setup) -> String), ("ripple", bench::ripple_deck)] {
        for (adder, path) in [("slice", &prepared.slice_adder), ("kit", &prepared.kit_adder)] {
            let name = format!("{kind}_{adder}");
            let title = format!("kit_comparison {kind} deck, {} adder ({})", adder, if adder == "slice" { prepared.cell.as_str() } else { "kit cells" });
            let setup = Setup { title: &title, header: &prepared.header, adder: path, vdd: prepared.vdd, timestep };
            jobs.push(Job::new(&name, Deck::Text(deck(&setup)), &folder.join(&name)));
        }
    }
    jobs
}

pub struct Measured {
    pub slice_walk: Walk,
    pub kit_walk: Walk,
    pub slice_ripple: Ripple,
    pub kit_ripple: Ripple,
}

/// Runs the four decks; every error of every deck is returned, one to a line.
pub fn measure(prepared: &Prepared, timestep: Timestep, folder: &Path, workers: usize) -> Result<(Measured, Vec<f64>), String> {
    let jobs = jobs(prepared, timestep, folder);
    let results = runner::run_all(&jobs, workers);
    let seconds = results.iter().map(|result| result.as_ref().map_or(0.0, |figures| figures.seconds)).collect();
    let mut errors = Vec::new();
    let mut walks = Vec::new();
    let mut ripples = Vec::new();
    for (index, (job, result)) in jobs.iter().zip(results).enumerate() {
        let evaluated = if index < 2 {
            bench::walk_outcome(job, result, prepared.vdd).map(|walk| walks.push(walk))
        } else {
            bench::ripple_outcome(job, result, prepared.vdd).map(|ripple| ripples.push(ripple))
        };
        if let Err(error) = evaluated {
            errors.push(error);
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }
    let (kit_walk, slice_walk) = (walks.pop().unwrap(), walks.pop().unwrap());
    let (kit_ripple, slice_ripple) = (ripples.pop().unwrap(), ripples.pop().unwrap());
    Ok((Measured { slice_walk, kit_walk, slice_ripple, kit_ripple }, seconds))
}

/// The printed figures, in their order. The energies are totals of the adder's supply and the
/// charge that its input pins take from their drivers, each part printed too.
pub fn figures(prepared: &Prepared, measured: &Measured) -> Vec<(&'static str, f64)> {
    let Measured { slice_walk, kit_walk, slice_ripple, kit_ripple } = measured;
    let slowest_ratio = slice_walk.slowest().delay_ps / kit_walk.slowest().delay_ps;
    let energy_ratio = slice_walk.energy_fj() / kit_walk.energy_fj();
    let ripple_energy_ratio = slice_ripple.energy_fj() / kit_ripple.energy_fj();
    vec![
        ("slice_slowest_ps", slice_walk.slowest().delay_ps),
        ("kit_slowest_ps", kit_walk.slowest().delay_ps),
        ("slowest_ratio", slowest_ratio),
        ("slice_mean_ps", slice_walk.mean_ps()),
        ("kit_mean_ps", kit_walk.mean_ps()),
        ("mean_ratio", slice_walk.mean_ps() / kit_walk.mean_ps()),
        ("slice_supply_energy_fj", slice_walk.supply_energy_fj),
        ("kit_supply_energy_fj", kit_walk.supply_energy_fj),
        ("slice_input_energy_fj", slice_walk.input_energy_fj),
        ("kit_input_energy_fj", kit_walk.input_energy_fj),
        ("slice_energy_fj", slice_walk.energy_fj()),
        ("kit_energy_fj", kit_walk.energy_fj()),
        ("energy_ratio", energy_ratio),
        ("slice_ripple_rise_ps", slice_ripple.rise_ps),
        ("kit_ripple_rise_ps", kit_ripple.rise_ps),
        ("ripple_rise_ratio", slice_ripple.rise_ps / kit_ripple.rise_ps),
        ("slice_ripple_fall_ps", slice_ripple.fall_ps),
        ("kit_ripple_fall_ps", kit_ripple.fall_ps),
        ("ripple_fall_ratio", slice_ripple.fall_ps / kit_ripple.fall_ps),
        ("slice_ripple_supply_energy_fj", slice_ripple.supply_energy_fj),
        ("kit_ripple_supply_energy_fj", kit_ripple.supply_energy_fj),
        ("slice_ripple_input_energy_fj", slice_ripple.input_energy_fj),
        ("kit_ripple_input_energy_fj", kit_ripple.input_energy_fj),
        ("slice_ripple_energy_fj", slice_ripple.energy_fj()),
        ("kit_ripple_energy_fj", kit_ripple.energy_fj()),
        ("ripple_energy_ratio", ripple_energy_ratio),
        ("ripple_delay_energy_ratio", slice_ripple.mean_ps() / kit_ripple.mean_ps() * ripple_energy_ratio),
        ("delay_energy_ratio", slowest_ratio * energy_ratio),
        ("slice_area_um2", prepared.slice_area),
        ("kit_area_um2", prepared.kit_area),
        ("area_ratio", prepared.slice_area / prepared.kit_area),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_slice_wrapper_joins_ports_by_name() {
        let text = ".subckt FA_MIRROR A X Y CI S CO VDD VSS\n.ends\n";
        let wrapper = slice_wrapper(text, Path::new("/n.spice"), "FA_MIRROR").unwrap();
        assert!(wrapper.contains("xslice VSS X Y CI S CO VDD VSS FA_MIRROR\n"), "{wrapper}");
        let reordered = ".subckt FA_MIRROR VDD VSS CO S CI Y X\n.ends\n";
        assert!(slice_wrapper(reordered, Path::new("/n.spice"), "FA_MIRROR").unwrap().contains("xslice VDD VSS CO S CI Y X FA_MIRROR\n"));
    }

    #[test]
    fn a_wrapper_refuses_unknown_or_missing_ports() {
        let path = Path::new("/n.spice");
        let extra = slice_wrapper(".subckt FA_MIRROR A X Y CI S CO VDD VSS B\n", path, "FA_MIRROR").unwrap_err();
        assert!(extra.contains("has the port B"), "{extra}");
        let missing = slice_wrapper(".subckt FA_MIRROR A X Y S CO VDD VSS\n", path, "FA_MIRROR").unwrap_err();
        assert!(missing.contains("has no port CI"), "{missing}");
        let absent = slice_wrapper(".subckt HA X Y S CO VDD VSS\n", path, "FA_MIRROR").unwrap_err();
        assert_eq!(absent, "the netlist /n.spice holds no subcircuit FA_MIRROR");
    }

    #[test]
    fn the_kit_adder_names_the_kit_cells() {
        assert!(KIT_ADDER.contains(&format!(".subckt {} X Y CI S CO VDD VSS", bench::SUBCIRCUIT)));
        assert_eq!(KIT_ADDER.matches(" sg13g2_xor2_1\n").count(), 2);
        assert_eq!(KIT_ADDER.matches(" sg13g2_nand2_1\n").count(), 3);
    }

    fn change(delay_ps: f64) -> bench::Change {
        bench::Change { step: 1, output: "s", rising: true, delay_ps }
    }

    #[test]
    fn energies_are_totals_of_supply_and_inputs() {
        let prepared = Prepared {
            cell: "FA_MIRROR".to_string(),
            vdd: 1.2,
            header: PathBuf::new(),
            out: PathBuf::new(),
            slice_adder: PathBuf::new(),
            kit_adder: PathBuf::new(),
            slice_area: 60.0,
            kit_area: 50.0,
        };
        let measured = Measured {
            slice_walk: Walk { changes: vec![change(300.0), change(100.0)], supply_energy_fj: 15.0, input_energy_fj: 5.0 },
            kit_walk: Walk { changes: vec![change(200.0)], supply_energy_fj: 20.0, input_energy_fj: 5.0 },
            slice_ripple: Ripple { rise_ps: 500.0, fall_ps: 700.0, supply_energy_fj: 100.0, input_energy_fj: 10.0 },
            kit_ripple: Ripple { rise_ps: 400.0, fall_ps: 400.0, supply_energy_fj: 80.0, input_energy_fj: 8.0 },
        };
        let figures = figures(&prepared, &measured);
        let value = |name: &str| figures.iter().find(|(figure, _)| *figure == name).unwrap_or_else(|| panic!("no figure {name}")).1;
        assert_eq!(value("slice_supply_energy_fj"), 15.0);
        assert_eq!(value("slice_input_energy_fj"), 5.0);
        assert_eq!(value("slice_energy_fj"), 20.0);
        assert_eq!(value("kit_energy_fj"), 25.0);
        assert_eq!(value("energy_ratio"), 0.8);
        assert_eq!(value("delay_energy_ratio"), 1.5 * 0.8);
        assert_eq!(value("slice_ripple_supply_energy_fj"), 100.0);
        assert_eq!(value("kit_ripple_input_energy_fj"), 8.0);
        assert_eq!(value("slice_ripple_energy_fj"), 110.0);
        assert_eq!(value("kit_ripple_energy_fj"), 88.0);
        assert_eq!(value("ripple_energy_ratio"), 1.25);
        assert_eq!(value("ripple_delay_energy_ratio"), 1.5 * 1.25);

        // the names that signoff's rows and the sweep read, with the energies' parts among them
        let names: Vec<&str> = figures.iter().map(|(name, _)| *name).collect();
        let expected = [
            "slice_slowest_ps", "kit_slowest_ps", "slowest_ratio", "slice_mean_ps", "kit_mean_ps", "mean_ratio",
            "slice_supply_energy_fj", "kit_supply_energy_fj", "slice_input_energy_fj", "kit_input_energy_fj", "slice_energy_fj", "kit_energy_fj", "energy_ratio",
            "slice_ripple_rise_ps", "kit_ripple_rise_ps", "ripple_rise_ratio", "slice_ripple_fall_ps", "kit_ripple_fall_ps", "ripple_fall_ratio",
            "slice_ripple_supply_energy_fj", "kit_ripple_supply_energy_fj", "slice_ripple_input_energy_fj", "kit_ripple_input_energy_fj",
            "slice_ripple_energy_fj", "kit_ripple_energy_fj", "ripple_energy_ratio", "ripple_delay_energy_ratio", "delay_energy_ratio",
            "slice_area_um2", "kit_area_um2", "area_ratio",
        ];
        assert_eq!(names, expected);
    }
}
