//! A slice against the kit reference adder, and FA_AMA2 against FA_MIRROR too: the same walk,
//! and for the exact ripple adder the same ripple, run on each.

use crate::bench::{self, Ripple, Setup, Timestep, Walk};
use crate::function::{self, Function, Interface};
use crate::lef;
use crate::runner::{self, Deck, Job};
use crate::spice;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The kit reference adder's subcircuit, over the extracted kit cells.
pub const KIT_ADDER: &str = include_str!("../../../bench/kit_comparison/kit_adder.spice");

/// The kit reference partial-product adders, `kit_and_adder` and `kit_nand_adder`.
pub const KIT_PP_ADDER: &str = include_str!("../../../bench/kit_comparison/kit_pp_adder.spice");

/// The port orders that the kit reference adders' instances are written for.
const KIT_PORTS: [(&str, [&str; 5]); 3] = [
    ("sg13g2_xor2_1", ["X", "A", "B", "VDD", "VSS"]),
    ("sg13g2_nand2_1", ["Y", "A", "B", "VDD", "VSS"]),
    ("sg13g2_and2_1", ["X", "A", "B", "VDD", "VSS"]),
];

/// The kit full adder: two sg13g2_xor2_1 and three sg13g2_nand2_1.
const KIT_ADDER_CELLS: [(&str, usize); 2] = [("sg13g2_xor2_1", 2), ("sg13g2_nand2_1", 3)];

const CONFIGURATION: &str = "signoff/tunedslice.toml";

/// The exact ripple adder that FA_AMA2 is also compared with.
pub const MIRROR: &str = "FA_MIRROR";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Gate {
    And,
    Nand,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    /// the exact adder of the ripple row: walk and four-bit ripple against the kit adder
    RippleAdder,
    /// FA_AMA2: walk against the kit adder and FA_MIRROR; its CO does not depend on CI, so no ripple
    Ama2,
    /// a partial product into an exact adder: walk against the kit adder with the kit gate on X
    PartialProduct(Gate),
}

impl Kind {
    /// The cells that `slicechar compare` knows, by name.
    pub fn of(cell: &str) -> Result<Kind, String> {
        match cell {
            "FA_MIRROR" => Ok(Kind::RippleAdder),
            "FA_AMA2" => Ok(Kind::Ama2),
            "PP_AND_FA" => Ok(Kind::PartialProduct(Gate::And)),
            "PP_NAND_FA" => Ok(Kind::PartialProduct(Gate::Nand)),
            _ => Err(format!("slicechar compare knows no cell {cell}; it compares FA_MIRROR, FA_AMA2, PP_AND_FA and PP_NAND_FA")),
        }
    }

    /// What the slice's own walk is checked against.
    pub fn function(self) -> Function {
        match self {
            Kind::RippleAdder => function::FULL_ADDER,
            Kind::Ama2 => function::AMA2,
            Kind::PartialProduct(Gate::And) => function::AND_FULL_ADDER,
            Kind::PartialProduct(Gate::Nand) => function::NAND_FULL_ADDER,
        }
    }

    /// The kit reference is exact in every kind.
    pub fn kit_function(self) -> Function {
        match self {
            Kind::RippleAdder | Kind::Ama2 => function::FULL_ADDER,
            Kind::PartialProduct(_) => self.function(),
        }
    }

    pub fn ripple(self) -> bool {
        self == Kind::RippleAdder
    }

    pub fn against_mirror(self) -> bool {
        self == Kind::Ama2
    }

    /// The kit cells of the reference, with their counts, for its area.
    pub fn kit_cells(self) -> Vec<(&'static str, usize)> {
        let mut cells = KIT_ADDER_CELLS.to_vec();
        match self {
            Kind::PartialProduct(Gate::And) => cells.push(("sg13g2_and2_1", 1)),
            Kind::PartialProduct(Gate::Nand) => cells[1].1 += 1,
            Kind::RippleAdder | Kind::Ama2 => {}
        }
        cells
    }

    /// The slice's ports that are tied to VSS: the through wire that joins no device.
    fn tied(self) -> &'static [&'static str] {
        match self {
            Kind::RippleAdder | Kind::Ama2 => &["A"],
            Kind::PartialProduct(_) => &["SD"],
        }
    }

    /// The kit reference's subcircuit text, over netlists of the kit cells that `kit_cells` names.
    pub fn kit_reference(self) -> String {
        match self {
            Kind::RippleAdder | Kind::Ama2 => KIT_ADDER.to_string(),
            Kind::PartialProduct(gate) => {
                let name = if gate == Gate::And { "kit_and_adder" } else { "kit_nand_adder" };
                let ports = function::PARTIAL_PRODUCT.ports.join(" ");
                format!("{KIT_PP_ADDER}.subckt {} {ports}\nxkit {ports} {name}\n.ends {}\n", bench::SUBCIRCUIT, bench::SUBCIRCUIT)
            }
        }
    }
}

pub struct Options {
    pub cell: Option<String>,
    pub netlist: PathBuf,
    pub header: PathBuf,
    pub out: PathBuf,
    pub lef: Option<PathBuf>,
    pub kit: Option<PathBuf>,
    pub kit_lef: PathBuf,
    /// FA_MIRROR's netlist and LEF for FA_AMA2; by default extracted here, and lef/FA_MIRROR.lef
    pub mirror: Option<PathBuf>,
    pub mirror_lef: Option<PathBuf>,
    pub workers: usize,
}

/// One adder of the comparison: the slice, the kit reference, or FA_MIRROR.
pub struct Adder {
    /// the prefix of its figures: slice, kit or mirror
    pub name: &'static str,
    /// what the deck titles call it
    pub label: String,
    /// its `adder_under_test` subcircuit
    pub path: PathBuf,
    pub function: Function,
    pub area: f64,
}

pub struct Prepared {
    pub cell: String,
    pub kind: Kind,
    pub vdd: f64,
    pub header: PathBuf,
    pub out: PathBuf,
    /// the slice first, then the kit reference, then FA_MIRROR where the kind takes it
    pub adders: Vec<Adder>,
}

fn absolute(path: &Path) -> Result<PathBuf, String> {
    std::path::absolute(path).map_err(|error| format!("{}: {error}", path.display()))
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    std::fs::write(path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))
}

/// The slice as `adder_under_test` with the interface's ports, joined by name; the ports in
/// `tied` may be there and are tied to VSS.
pub fn slice_wrapper(netlist_text: &str, netlist: &Path, cell: &str, interface: &Interface, tied: &[&str]) -> Result<String, String> {
    let ports = spice::ports(netlist_text, cell, netlist)?;
    let mut nodes = Vec::new();
    for port in &ports {
        let upper = port.to_uppercase();
        let node = if tied.contains(&upper.as_str()) {
            "VSS"
        } else if interface.ports.contains(&upper.as_str()) {
            upper.as_str()
        } else {
            return Err(format!("{cell} in {} has the port {port}, which the wrapper does not know", netlist.display()));
        };
        nodes.push(node.to_string());
    }
    for needed in interface.ports {
        if !ports.iter().any(|port| port.eq_ignore_ascii_case(needed)) {
            return Err(format!("{cell} in {} has no port {needed}", netlist.display()));
        }
    }
    let tied_names = if tied.is_empty() { String::new() } else { format!(", {} tied to VSS", tied.join(" and ")) };
    Ok(format!(
        "* {cell} as the adder under test{tied_names}\n.include \"{}\"\n.subckt {} {}\nxslice {} {cell}\n.ends {}\n",
        netlist.display(),
        bench::SUBCIRCUIT,
        interface.ports.join(" "),
        nodes.join(" "),
        bench::SUBCIRCUIT
    ))
}

/// The cells of a kind's kit reference whose netlists it includes.
fn kit_netlist_cells(kind: Kind) -> Vec<&'static str> {
    kind.kit_cells().into_iter().map(|(cell, _)| cell).collect()
}

/// The folder of the kit cells' netlists, each checked for the port order that the reference expects.
pub fn kit_netlists(folder: &Path, kind: Kind) -> Result<Vec<PathBuf>, String> {
    let mut paths = Vec::new();
    for cell in kit_netlist_cells(kind) {
        let (_, expected) = KIT_PORTS.iter().find(|(name, _)| *name == cell).expect("every kit cell has its port order");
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

/// signoff extract of `cells` into `folder`. Its own work folder lies beside, because signoff
/// refuses a work folder that another run holds, as the other corner's would be.
fn extract(cells: &[&str], what: &str, folder: &Path, work: &Path, workers: usize) -> Result<(), String> {
    if !Path::new(CONFIGURATION).is_file() {
        return Err(format!("{CONFIGURATION} is not here, so {what} cannot be extracted: run from the project's root or give its netlist"));
    }
    let done = Command::new("signoff")
        .arg("extract")
        .arg(CONFIGURATION)
        .args(cells)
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
        return Err(format!("signoff extract of {what} exited with {}: {}", done.status, said.trim()));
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
    let kind = Kind::of(&cell)?;
    if !kind.against_mirror() && (options.mirror.is_some() || options.mirror_lef.is_some()) {
        return Err(format!("{cell} is not compared with {MIRROR}, so --mirror and --mirror-lef do not apply"));
    }
    let function = kind.function();
    let slice_text = slice_wrapper(&netlist_text, &netlist, &cell, function.interface, kind.tied())?;

    let lef_path = options.lef.clone().unwrap_or_else(|| PathBuf::from(format!("lef/{cell}.lef")));
    let slice_area = lef::area(&spice::read(&lef_path, "LEF")?, &cell, &lef_path)?;
    let kit_area = lef::total_area(&spice::read(&options.kit_lef, "kit LEF")?, &kind.kit_cells(), &options.kit_lef)?;
    let mirror_given = match (kind.against_mirror(), &options.mirror) {
        (true, Some(path)) => {
            let path = absolute(path)?;
            let text = spice::read(&path, &format!("{MIRROR} netlist"))?;
            Some((path, text))
        }
        _ => None,
    };
    let mirror_area = if kind.against_mirror() {
        let path = options.mirror_lef.clone().unwrap_or_else(|| PathBuf::from(format!("lef/{MIRROR}.lef")));
        Some(lef::area(&spice::read(&path, &format!("{MIRROR} LEF"))?, MIRROR, &path)?)
    } else {
        None
    };

    let out = absolute(&options.out)?;
    std::fs::create_dir_all(&out).map_err(|error| format!("cannot make {}: {error}", out.display()))?;
    let kit_folder = match &options.kit {
        Some(folder) => folder.clone(),
        None => {
            let folder = out.join("kit");
            extract(&kit_netlist_cells(kind), "the kit cells", &folder, &out.join("kit_extract"), options.workers)?;
            folder
        }
    };
    let kit_paths = kit_netlists(&kit_folder, kind)?;

    let slice_adder = out.join("adder_slice.spice");
    write(&slice_adder, &slice_text)?;
    let kit_adder = out.join("adder_kit.spice");
    let includes: String = kit_paths.iter().map(|path| format!(".include \"{}\"\n", path.display())).collect();
    write(&kit_adder, &format!("{includes}{}", kind.kit_reference()))?;
    let mut adders = vec![
        Adder { name: "slice", label: cell.clone(), path: slice_adder, function, area: slice_area },
        Adder { name: "kit", label: "kit cells".to_string(), path: kit_adder, function: kind.kit_function(), area: kit_area },
    ];

    if let Some(area) = mirror_area {
        let (path, text) = match mirror_given {
            Some(given) => given,
            None => {
                let folder = out.join("mirror");
                extract(&[MIRROR], MIRROR, &folder, &out.join("mirror_extract"), options.workers)?;
                let path = folder.join(format!("{MIRROR}.spice"));
                let text = spice::read(&path, &format!("{MIRROR} netlist"))?;
                (path, text)
            }
        };
        let mirror_adder = out.join("adder_mirror.spice");
        write(&mirror_adder, &slice_wrapper(&text, &path, MIRROR, &function::ADDER, Kind::RippleAdder.tied())?)?;
        adders.push(Adder { name: "mirror", label: MIRROR.to_string(), path: mirror_adder, function: function::FULL_ADDER, area });
    }
    Ok(Prepared { cell, kind, vdd, header, out, adders })
}

/// The decks of one comparison: the walk of every adder in their order, then for the ripple
/// adder the ripple of the slice and of the kit.
pub fn jobs(prepared: &Prepared, timestep: Timestep, folder: &Path) -> Vec<Job> {
    let mut jobs = Vec::new();
    let ripples = if prepared.kind.ripple() { &prepared.adders[..2] } else { &[] };
    let decks = prepared.adders.iter().map(|adder| ("walk", bench::walk_deck as fn(&Setup) -> String, adder));
    for (deck_kind, deck, adder) in decks.chain(ripples.iter().map(|adder| ("ripple", bench::ripple_deck as fn(&Setup) -> String, adder))) {
        let name = format!("{deck_kind}_{}", adder.name);
        let title = format!("kit_comparison {deck_kind} deck, {} adder ({})", adder.name, adder.label);
        let setup = Setup { title: &title, header: &prepared.header, adder: &adder.path, function: &adder.function, vdd: prepared.vdd, timestep };
        jobs.push(Job::new(&name, Deck::Text(deck(&setup)), &folder.join(&name)));
    }
    jobs
}

/// The walks in the order of the adders, and the ripples of the slice and the kit where the kind has them.
pub struct Measured {
    pub walks: Vec<Walk>,
    pub ripples: Vec<Ripple>,
}

/// Runs the decks; every error of every deck is returned, one to a line. The seconds of each deck
/// come back by its name.
pub fn measure(prepared: &Prepared, timestep: Timestep, folder: &Path, workers: usize) -> Result<(Measured, Vec<(String, f64)>), String> {
    let jobs = jobs(prepared, timestep, folder);
    let results = runner::run_all(&jobs, workers);
    let seconds = jobs.iter().zip(&results).map(|(job, result)| (job.name.clone(), result.as_ref().map_or(0.0, |figures| figures.seconds))).collect();
    let mut errors = Vec::new();
    let mut walks = Vec::new();
    let mut ripples = Vec::new();
    for (index, (job, result)) in jobs.iter().zip(results).enumerate() {
        let evaluated = match prepared.adders.get(index) {
            Some(adder) => bench::walk_outcome(job, result, prepared.vdd, &adder.function).map(|walk| walks.push(walk)),
            None => bench::ripple_outcome(job, result, prepared.vdd).map(|ripple| ripples.push(ripple)),
        };
        if let Err(error) = evaluated {
            errors.push(error);
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }
    Ok((Measured { walks, ripples }, seconds))
}

/// The suffix of a ratio's name against a reference: none against the kit.
fn against(reference: &str) -> String {
    if reference == "kit" { String::new() } else { format!("_{reference}") }
}

/// The printed figures, in their order. The energies are totals of the adder's supply and the
/// charge that its input pins take from their drivers, each part printed too. Ratios are the
/// slice's over each reference's, named `<figure>_ratio` against the kit and
/// `<figure>_mirror_ratio` against FA_MIRROR.
pub fn figures(prepared: &Prepared, measured: &Measured) -> Vec<(String, f64)> {
    let adders = &prepared.adders;
    let walks = &measured.walks;
    assert_eq!(adders.len(), walks.len(), "a walk for every adder");
    let references = 1..adders.len();
    let mut list: Vec<(String, f64)> = Vec::new();
    let group = |list: &mut Vec<(String, f64)>, figure: &str, ratio: &str, value: &dyn Fn(usize) -> f64| {
        for (index, adder) in adders.iter().enumerate() {
            list.push((format!("{}_{figure}", adder.name), value(index)));
        }
        for index in references.clone() {
            list.push((format!("{ratio}{}_ratio", against(adders[index].name)), value(0) / value(index)));
        }
    };
    let each = |list: &mut Vec<(String, f64)>, figure: &str, value: &dyn Fn(usize) -> f64| {
        for (index, adder) in adders.iter().enumerate() {
            list.push((format!("{}_{figure}", adder.name), value(index)));
        }
    };

    group(&mut list, "slowest_ps", "slowest", &|index| walks[index].slowest().delay_ps);
    group(&mut list, "mean_ps", "mean", &|index| walks[index].mean_ps());
    each(&mut list, "supply_energy_fj", &|index| walks[index].supply_energy_fj);
    each(&mut list, "input_energy_fj", &|index| walks[index].input_energy_fj);
    group(&mut list, "energy_fj", "energy", &|index| walks[index].energy_fj());

    if let [slice_ripple, kit_ripple] = measured.ripples.as_slice() {
        let ripple_energy_ratio = slice_ripple.energy_fj() / kit_ripple.energy_fj();
        list.extend(
            [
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
            ]
            .map(|(name, value)| (name.to_string(), value)),
        );
    }

    for index in references.clone() {
        let delay_energy = (walks[0].slowest().delay_ps / walks[index].slowest().delay_ps) * (walks[0].energy_fj() / walks[index].energy_fj());
        list.push((format!("delay_energy{}_ratio", against(adders[index].name)), delay_energy));
    }
    group(&mut list, "area_um2", "area", &|index| adders[index].area);
    list
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::function::{ADDER, PARTIAL_PRODUCT};

    #[test]
    fn the_slice_wrapper_joins_ports_by_name() {
        let text = ".subckt FA_MIRROR A X Y CI S CO VDD VSS\n.ends\n";
        let wrapper = slice_wrapper(text, Path::new("/n.spice"), "FA_MIRROR", &ADDER, &["A"]).unwrap();
        assert!(wrapper.contains(".subckt adder_under_test X Y CI S CO VDD VSS\nxslice VSS X Y CI S CO VDD VSS FA_MIRROR\n"), "{wrapper}");
        assert!(wrapper.starts_with("* FA_MIRROR as the adder under test, A tied to VSS\n"), "{wrapper}");
        let reordered = ".subckt FA_MIRROR VDD VSS CO S CI Y X\n.ends\n";
        assert!(slice_wrapper(reordered, Path::new("/n.spice"), "FA_MIRROR", &ADDER, &["A"]).unwrap().contains("xslice VDD VSS CO S CI Y X FA_MIRROR\n"));
    }

    #[test]
    fn the_partial_product_wrapper_ties_sd_low() {
        let text = ".subckt PP_AND_FA A B CI SI SD CO SO VDD VSS\n.ends\n";
        let wrapper = slice_wrapper(text, Path::new("/n.spice"), "PP_AND_FA", &PARTIAL_PRODUCT, Kind::PartialProduct(Gate::And).tied()).unwrap();
        assert!(wrapper.contains(".subckt adder_under_test A B SI CI SO CO VDD VSS\nxslice A B CI SI VSS CO SO VDD VSS PP_AND_FA\n"), "{wrapper}");
        assert!(wrapper.starts_with("* PP_AND_FA as the adder under test, SD tied to VSS\n"), "{wrapper}");
    }

    #[test]
    fn a_wrapper_refuses_unknown_or_missing_ports() {
        let path = Path::new("/n.spice");
        let extra = slice_wrapper(".subckt FA_MIRROR A X Y CI S CO VDD VSS B\n", path, "FA_MIRROR", &ADDER, &["A"]).unwrap_err();
        assert!(extra.contains("has the port B"), "{extra}");
        let missing = slice_wrapper(".subckt FA_MIRROR A X Y S CO VDD VSS\n", path, "FA_MIRROR", &ADDER, &["A"]).unwrap_err();
        assert!(missing.contains("has no port CI"), "{missing}");
        let absent = slice_wrapper(".subckt HA X Y S CO VDD VSS\n", path, "FA_MIRROR", &ADDER, &["A"]).unwrap_err();
        assert_eq!(absent, "the netlist /n.spice holds no subcircuit FA_MIRROR");

        // an adder's ports on a partial-product cell, and the reverse
        let tied = Kind::PartialProduct(Gate::Nand).tied();
        let wrong = slice_wrapper(".subckt PP_NAND_FA A X Y CI S CO VDD VSS\n", path, "PP_NAND_FA", &PARTIAL_PRODUCT, tied).unwrap_err();
        assert!(wrong.contains("has the port X"), "{wrong}");
        let missing = slice_wrapper(".subckt PP_NAND_FA A B CI SD CO SO VDD VSS\n", path, "PP_NAND_FA", &PARTIAL_PRODUCT, tied).unwrap_err();
        assert!(missing.contains("has no port SI"), "{missing}");
        let wrong = slice_wrapper(".subckt FA_AMA2 A B CI SI SD CO SO VDD VSS\n", path, "FA_AMA2", &ADDER, &["A"]).unwrap_err();
        assert!(wrong.contains("has the port B"), "{wrong}");
    }

    #[test]
    fn each_cell_has_its_kind_and_an_unknown_cell_fails() {
        assert_eq!(Kind::of("FA_MIRROR"), Ok(Kind::RippleAdder));
        assert_eq!(Kind::of("FA_AMA2"), Ok(Kind::Ama2));
        assert_eq!(Kind::of("PP_AND_FA"), Ok(Kind::PartialProduct(Gate::And)));
        assert_eq!(Kind::of("PP_NAND_FA"), Ok(Kind::PartialProduct(Gate::Nand)));
        for unknown in ["FA_AMA1", "fa_mirror", "PP_AND_AMA2", ""] {
            let error = Kind::of(unknown).unwrap_err();
            assert!(error.starts_with(&format!("slicechar compare knows no cell {unknown};")), "{error}");
        }

        assert_eq!(Kind::Ama2.function().name, function::AMA2.name);
        assert_eq!(Kind::Ama2.kit_function().name, function::FULL_ADDER.name);
        assert_eq!(Kind::RippleAdder.function().name, function::FULL_ADDER.name);
        for gate in [Gate::And, Gate::Nand] {
            let kind = Kind::PartialProduct(gate);
            assert_eq!(kind.function().name, kind.kit_function().name);
            assert_eq!(kind.function().interface, &PARTIAL_PRODUCT);
            assert!(!kind.ripple() && !kind.against_mirror());
        }
        assert_eq!(Kind::PartialProduct(Gate::Nand).function().name, function::NAND_FULL_ADDER.name);
        assert!(Kind::RippleAdder.ripple() && !Kind::Ama2.ripple());
        assert!(Kind::Ama2.against_mirror() && !Kind::RippleAdder.against_mirror());
    }

    #[test]
    fn the_kit_adder_names_the_kit_cells() {
        assert!(KIT_ADDER.contains(&format!(".subckt {} X Y CI S CO VDD VSS", bench::SUBCIRCUIT)));
        assert_eq!(KIT_ADDER.matches(" sg13g2_xor2_1\n").count(), 2);
        assert_eq!(KIT_ADDER.matches(" sg13g2_nand2_1\n").count(), 3);
    }

    /// The instances' cells of one subcircuit of a reference text.
    fn instances(text: &str, subcircuit: &str) -> Vec<String> {
        let start = text.find(&format!(".subckt {subcircuit} ")).unwrap_or_else(|| panic!("no {subcircuit}"));
        let end = start + text[start..].find(".ends").unwrap();
        let mut cells: Vec<String> =
            text[start..end].lines().filter(|line| line.starts_with('x')).map(|line| line.split_whitespace().last().unwrap().to_string()).collect();
        cells.sort();
        cells
    }

    #[test]
    fn the_partial_product_references_name_the_kit_cells() {
        let (xor, nand, and) = ("sg13g2_xor2_1".to_string(), "sg13g2_nand2_1".to_string(), "sg13g2_and2_1".to_string());
        assert_eq!(instances(KIT_PP_ADDER, "kit_and_adder"), [and, nand.clone(), nand.clone(), nand.clone(), xor.clone(), xor.clone()]);
        assert_eq!(instances(KIT_PP_ADDER, "kit_nand_adder"), [nand.clone(), nand.clone(), nand.clone(), nand, xor.clone(), xor]);
        for (subcircuit, gate) in [("kit_and_adder", "sg13g2_and2_1"), ("kit_nand_adder", "sg13g2_nand2_1")] {
            assert!(KIT_PP_ADDER.contains(&format!(".subckt {subcircuit} A B SI CI SO CO VDD VSS\nx{}_ab pp A B VDD VSS {gate}\n", &gate[7..gate.len() - 3])), "{subcircuit}");
        }

        // the kit reference of each kind names the subcircuit of its gate, and its area the same cells
        let and = Kind::PartialProduct(Gate::And);
        assert!(and.kit_reference().ends_with(".subckt adder_under_test A B SI CI SO CO VDD VSS\nxkit A B SI CI SO CO VDD VSS kit_and_adder\n.ends adder_under_test\n"));
        assert_eq!(and.kit_cells(), [("sg13g2_xor2_1", 2), ("sg13g2_nand2_1", 3), ("sg13g2_and2_1", 1)]);
        let nand = Kind::PartialProduct(Gate::Nand);
        assert!(nand.kit_reference().ends_with("xkit A B SI CI SO CO VDD VSS kit_nand_adder\n.ends adder_under_test\n"));
        assert_eq!(nand.kit_cells(), [("sg13g2_xor2_1", 2), ("sg13g2_nand2_1", 4)]);
        assert_eq!(Kind::Ama2.kit_reference(), KIT_ADDER);
        assert_eq!(Kind::Ama2.kit_cells(), [("sg13g2_xor2_1", 2), ("sg13g2_nand2_1", 3)]);
    }

    fn change(delay_ps: f64) -> bench::Change {
        bench::Change { step: 1, input: "CI rising from X=0 Y=0 CI=0".to_string(), output: "S", rising: true, delay_ps }
    }

    fn adder(name: &'static str, area: f64) -> Adder {
        Adder { name, label: name.to_string(), path: PathBuf::new(), function: function::FULL_ADDER, area }
    }

    fn prepared(kind: Kind, adders: Vec<Adder>) -> Prepared {
        Prepared { cell: "probe".to_string(), kind, vdd: 1.2, header: PathBuf::new(), out: PathBuf::new(), adders }
    }

    fn value(figures: &[(String, f64)], name: &str) -> f64 {
        figures.iter().find(|(figure, _)| figure == name).unwrap_or_else(|| panic!("no figure {name}")).1
    }

    fn names(figures: &[(String, f64)]) -> Vec<&str> {
        figures.iter().map(|(name, _)| name.as_str()).collect()
    }

    #[test]
    fn energies_are_totals_of_supply_and_inputs() {
        let prepared = prepared(Kind::RippleAdder, vec![adder("slice", 60.0), adder("kit", 50.0)]);
        let measured = Measured {
            walks: vec![
                Walk { changes: vec![change(300.0), change(100.0)], supply_energy_fj: 15.0, input_energy_fj: 5.0 },
                Walk { changes: vec![change(200.0)], supply_energy_fj: 20.0, input_energy_fj: 5.0 },
            ],
            ripples: vec![
                Ripple { rise_ps: 500.0, fall_ps: 700.0, supply_energy_fj: 100.0, input_energy_fj: 10.0 },
                Ripple { rise_ps: 400.0, fall_ps: 400.0, supply_energy_fj: 80.0, input_energy_fj: 8.0 },
            ],
        };
        let figures = figures(&prepared, &measured);
        let value = |name: &str| value(&figures, name);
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
        assert_eq!(value("area_ratio"), 1.2);

        // the names that signoff's rows and the sweep read, with the energies' parts among them
        let expected = [
            "slice_slowest_ps", "kit_slowest_ps", "slowest_ratio", "slice_mean_ps", "kit_mean_ps", "mean_ratio",
            "slice_supply_energy_fj", "kit_supply_energy_fj", "slice_input_energy_fj", "kit_input_energy_fj", "slice_energy_fj", "kit_energy_fj", "energy_ratio",
            "slice_ripple_rise_ps", "kit_ripple_rise_ps", "ripple_rise_ratio", "slice_ripple_fall_ps", "kit_ripple_fall_ps", "ripple_fall_ratio",
            "slice_ripple_supply_energy_fj", "kit_ripple_supply_energy_fj", "slice_ripple_input_energy_fj", "kit_ripple_input_energy_fj",
            "slice_ripple_energy_fj", "kit_ripple_energy_fj", "ripple_energy_ratio", "ripple_delay_energy_ratio", "delay_energy_ratio",
            "slice_area_um2", "kit_area_um2", "area_ratio",
        ];
        assert_eq!(names(&figures), expected);
    }

    #[test]
    fn ama2_is_compared_with_the_kit_and_fa_mirror_without_a_ripple() {
        let prepared = prepared(Kind::Ama2, vec![adder("slice", 40.0), adder("kit", 50.0), adder("mirror", 80.0)]);
        let measured = Measured {
            walks: vec![
                Walk { changes: vec![change(100.0), change(300.0)], supply_energy_fj: 9.0, input_energy_fj: 3.0 },
                Walk { changes: vec![change(200.0)], supply_energy_fj: 20.0, input_energy_fj: 4.0 },
                Walk { changes: vec![change(600.0), change(400.0)], supply_energy_fj: 10.0, input_energy_fj: 6.0 },
            ],
            ripples: Vec::new(),
        };
        let figures = figures(&prepared, &measured);
        let value = |name: &str| value(&figures, name);
        assert_eq!(value("slowest_ratio"), 1.5);
        assert_eq!(value("slowest_mirror_ratio"), 0.5);
        assert_eq!(value("mean_ratio"), 1.0);
        assert_eq!(value("mean_mirror_ratio"), 0.4);
        assert_eq!(value("energy_ratio"), 0.5);
        assert_eq!(value("energy_mirror_ratio"), 0.75);
        assert_eq!(value("delay_energy_ratio"), 0.75);
        assert_eq!(value("delay_energy_mirror_ratio"), 0.375);
        assert_eq!(value("area_ratio"), 0.8);
        assert_eq!(value("area_mirror_ratio"), 0.5);
        assert_eq!(value("mirror_energy_fj"), 16.0);

        let expected = [
            "slice_slowest_ps", "kit_slowest_ps", "mirror_slowest_ps", "slowest_ratio", "slowest_mirror_ratio",
            "slice_mean_ps", "kit_mean_ps", "mirror_mean_ps", "mean_ratio", "mean_mirror_ratio",
            "slice_supply_energy_fj", "kit_supply_energy_fj", "mirror_supply_energy_fj",
            "slice_input_energy_fj", "kit_input_energy_fj", "mirror_input_energy_fj",
            "slice_energy_fj", "kit_energy_fj", "mirror_energy_fj", "energy_ratio", "energy_mirror_ratio",
            "delay_energy_ratio", "delay_energy_mirror_ratio",
            "slice_area_um2", "kit_area_um2", "mirror_area_um2", "area_ratio", "area_mirror_ratio",
        ];
        assert_eq!(names(&figures), expected);
    }

    #[test]
    fn partial_products_are_compared_with_the_kit_without_a_ripple() {
        let prepared = prepared(Kind::PartialProduct(Gate::And), vec![adder("slice", 60.0), adder("kit", 59.8752)]);
        let measured = Measured {
            walks: vec![
                Walk { changes: vec![change(250.0)], supply_energy_fj: 16.0, input_energy_fj: 4.0 },
                Walk { changes: vec![change(100.0), change(500.0)], supply_energy_fj: 30.0, input_energy_fj: 10.0 },
            ],
            ripples: Vec::new(),
        };
        let figures = figures(&prepared, &measured);
        assert_eq!(value(&figures, "slowest_ratio"), 0.5);
        assert_eq!(value(&figures, "mean_ratio"), 250.0 / 300.0);
        assert_eq!(value(&figures, "energy_ratio"), 0.5);
        assert_eq!(value(&figures, "delay_energy_ratio"), 0.25);
        assert_eq!(value(&figures, "area_ratio"), 60.0 / 59.8752);
        let expected = [
            "slice_slowest_ps", "kit_slowest_ps", "slowest_ratio", "slice_mean_ps", "kit_mean_ps", "mean_ratio",
            "slice_supply_energy_fj", "kit_supply_energy_fj", "slice_input_energy_fj", "kit_input_energy_fj", "slice_energy_fj", "kit_energy_fj", "energy_ratio",
            "delay_energy_ratio", "slice_area_um2", "kit_area_um2", "area_ratio",
        ];
        assert_eq!(names(&figures), expected);
    }

    #[test]
    fn the_jobs_of_each_kind() {
        let names = |prepared: &Prepared| -> Vec<String> { jobs(prepared, Timestep::Free, Path::new("/runs")).iter().map(|job| job.name.clone()).collect() };
        let ripple = prepared(Kind::RippleAdder, vec![adder("slice", 1.0), adder("kit", 1.0)]);
        assert_eq!(names(&ripple), ["walk_slice", "walk_kit", "ripple_slice", "ripple_kit"]);
        let ama2 = prepared(Kind::Ama2, vec![adder("slice", 1.0), adder("kit", 1.0), adder("mirror", 1.0)]);
        assert_eq!(names(&ama2), ["walk_slice", "walk_kit", "walk_mirror"]);
        let partial = prepared(Kind::PartialProduct(Gate::Nand), vec![adder("slice", 1.0), adder("kit", 1.0)]);
        assert_eq!(names(&partial), ["walk_slice", "walk_kit"]);
    }
}
