//! The two comparison decks, written alike for every adder: the walk over the input cube and the
//! four-bit ripple chain. An adder is any subcircuit `adder_under_test` with the ports of its
//! function's interface; the ripple chain takes the full adders' `X Y CI S CO VDD VSS`.

use crate::function::Function;
use crate::log::Figures;
use crate::runner::{self, Job};
use crate::tour::{self, Step};
use std::path::Path;

pub const SUBCIRCUIT: &str = "adder_under_test";

/// Input ramps, 0 to 100 %.
pub const RAMP_PS: u64 = 40;
pub const LOAD_FF: f64 = 5.0;

/// Time from one input edge to the next. At the slow corner the slowest change of FA_MIRROR took
/// under a third of a walk step, and its four-bit carry a quarter of a ripple step.
pub const WALK_STEP_PS: u64 = 2000;
pub const RIPPLE_STEP_PS: u64 = 6000;

/// Outputs must settle within this share of the supply from their rail.
pub const LEVEL_TOLERANCE: f64 = 0.1;

/// Solver tolerances. The time step is left free up to a whole step of the deck, and the PWL
/// corners are breakpoints, so every edge starts on a time point. In `slicechar timestep` on the
/// drawn FA_MIRROR and the kit adder at both corners, ngspice's defaults put output crossings up
/// to 12.5 % late against runs capped at 1 ps; with these, every delay lay within 0.5 % of them.
pub const OPTIONS: &str = "reltol=1e-4 trtol=1";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Timestep {
    Free,
    /// capped at 1 ps, the reference for the free runs
    Capped,
}

pub struct Setup<'a> {
    pub title: &'a str,
    pub header: &'a Path,
    pub adder: &'a Path,
    /// what the walk expects of the adder; the ripple chain is for full adders only
    pub function: &'a Function,
    pub vdd: f64,
    pub timestep: Timestep,
}

fn spice_time(picoseconds: u64) -> String {
    format!("{picoseconds}p")
}

/// Title, includes, options, supply and the transient analysis; the instances and measures follow.
fn preamble(setup: &Setup, step_ps: u64, stop_ps: u64) -> (String, String) {
    let head = format!(
        "* {}\n.include \"{}\"\n.include \"{}\"\n.options {OPTIONS}\nvsupply vdd 0 {}\n",
        setup.title,
        setup.header.display(),
        setup.adder.display(),
        setup.vdd
    );
    let tran = match setup.timestep {
        Timestep::Free => format!("tran 10p {} 0 {}", spice_time(stop_ps), spice_time(step_ps)),
        Timestep::Capped => format!("tran 1p {} 0 1p", spice_time(stop_ps)),
    };
    (head, tran)
}

/// A piecewise-linear source that starts at `start` and moves to each (time, level) in turn.
fn pwl(name: &str, node: &str, start: f64, edges: &[(u64, f64)], vdd: f64) -> String {
    let mut points = vec![format!("0 {}", start * vdd)];
    let mut level = start;
    for &(time, next) in edges {
        points.push(format!("{} {}", spice_time(time), level * vdd));
        points.push(format!("{} {}", spice_time(time + RAMP_PS), next * vdd));
        level = next;
    }
    format!("{name} {node} 0 pwl({})\n", points.join(" "))
}

fn edge_of(step: usize, length: u64) -> u64 {
    (step as u64 + 1) * length
}

/// The node of a port in the decks: the port's name in lower case, with VDD on the supply and VSS on ground.
pub fn node(port: &str) -> String {
    match port {
        "VDD" => "vdd".to_string(),
        "VSS" => "0".to_string(),
        _ => port.to_lowercase(),
    }
}

pub fn walk_deck(setup: &Setup) -> String {
    let interface = setup.function.interface;
    let steps = tour::tour(interface.inputs.len());
    let stop = edge_of(steps.len(), WALK_STEP_PS);
    let (mut deck, tran) = preamble(setup, WALK_STEP_PS, stop);
    let start = steps[0].from;
    for (input, name) in interface.inputs.iter().enumerate() {
        let edges: Vec<(u64, f64)> = steps
            .iter()
            .enumerate()
            .filter(|(_, step)| step.input == input)
            .map(|(index, step)| (edge_of(index, WALK_STEP_PS), if step.rising() { 1.0 } else { 0.0 }))
            .collect();
        let node = node(name);
        deck += &pwl(&format!("v{node}"), &node, (start >> input & 1) as f64, &edges, setup.vdd);
        deck += &charge_meter(&node);
    }
    let nodes: Vec<String> = interface.ports.iter().map(|port| node(port)).collect();
    deck += &format!("x1 {} {SUBCIRCUIT}\n", nodes.join(" "));
    for output in interface.outputs {
        let node = node(output);
        deck += &format!("c{node} {node} 0 {LOAD_FF}f\n");
    }

    let half = setup.vdd / 2.0;
    deck += &format!(".control\n{tran}\n");
    for settled in 0..=steps.len() {
        let at = spice_time(edge_of(settled, WALK_STEP_PS) - 10);
        for output in interface.outputs {
            let node = node(output);
            deck += &format!("meas tran l{settled:02}_{node} find v({node}) at={at}\n");
        }
    }
    for (index, step) in steps.iter().enumerate() {
        let (from, to) = (edge_of(index, WALK_STEP_PS), edge_of(index + 1, WALK_STEP_PS));
        for (output, change) in changes(setup.function, step) {
            let (node, sense) = (node(output), if change { "rise" } else { "fall" });
            deck += &format!("meas tran t{:02}_{node} when v({node})={half} {sense}=last from={} to={}\n", index + 1, spice_time(from), spice_time(to));
        }
    }
    for (index, step) in steps.iter().enumerate().filter(|(_, step)| step.rising()) {
        let input = input_node(setup.function, step);
        deck += &charge_measures(&pin_charge(index, &input), &input, edge_of(index, WALK_STEP_PS), edge_of(index + 1, WALK_STEP_PS));
    }
    deck += &format!("meas tran q_supply integ i(vsupply) from={} to={}\nquit\n.endc\n.end\n", spice_time(edge_of(0, WALK_STEP_PS)), spice_time(stop));
    deck
}

/// The charge meter's capacitor: 1 V on it is 1 fC through the source.
const METER_FF: f64 = 1.0;

/// A meter of the charge through the source `v<node>`: its current, copied into a capacitor that
/// ngspice integrates in the same time steps and by the same method as the pins' own charge. An
/// integ measure of the current was tried first and gave 6.85 fC for the 7.20 fC of the stub's
/// 6 fF CI0 pin with the free time step, since its trapezoids over the saved points need not
/// match the solver's own integration over the few steps of a ramp. The meter gave 7.20 fC. The
/// 1e15 ohm resistor gives its node a DC path and leaks under 1e-6 of its charge over a deck.
fn charge_meter(node: &str) -> String {
    meter(node, &format!("v{node}"), &format!("{METER_FF}f"), 1e15)
}

/// A meter `q<name>` of the charge through the voltage source `source`: its current copied into a
/// capacitor, with a resistor for a DC path.
pub fn meter(name: &str, source: &str, capacitance: &str, ohms: f64) -> String {
    format!("fq{name} 0 q{name} {source} 1\ncq{name} q{name} 0 {capacitance}\nrq{name} q{name} 0 {ohms:e}\n")
}

/// The meter's reading at both ends of a span, as `<name>_start` and `<name>_end`.
fn charge_measures(name: &str, node: &str, from_ps: u64, to_ps: u64) -> String {
    format!("meas tran {name}_start find v(q{node}) at={}\nmeas tran {name}_end find v(q{node}) at={}\n", spice_time(from_ps), spice_time(to_ps))
}

fn input_node(function: &Function, step: &Step) -> String {
    node(function.interface.inputs[step.input])
}

/// The measure of the charge that a rising input's source gives over its step.
fn pin_charge(index: usize, input: &str) -> String {
    format!("q{:02}_{input}", index + 1)
}

/// The outputs that a step changes, each with its new level.
fn changes(function: &Function, step: &Step) -> Vec<(&'static str, bool)> {
    let (before, after) = ((function.outputs)(step.from), (function.outputs)(step.to()));
    (0..2).filter(|&output| before[output] != after[output]).map(|output| (function.interface.outputs[output], after[output])).collect()
}

/// None where a level lies within the tolerance of the rail that it should be at.
pub fn level_fault(expected: bool, volts: f64, vdd: f64) -> Option<String> {
    let distance = if expected { vdd - volts } else { volts };
    (distance > LEVEL_TOLERANCE * vdd || !volts.is_finite()).then(|| format!("{volts:.3} V where {} is expected", if expected { "1" } else { "0" }))
}

#[derive(Clone, Debug, PartialEq)]
pub struct Change {
    /// from 1, as in the deck's measure names
    pub step: usize,
    /// the input change of the step, as the tour describes it
    pub input: String,
    pub output: &'static str,
    pub rising: bool,
    pub delay_ps: f64,
}

impl Change {
    pub fn describe(&self) -> String {
        format!("step {} ({}), {} {}", self.step, self.input, self.output, if self.rising { "rising" } else { "falling" })
    }
}

#[derive(Clone, Debug)]
pub struct Walk {
    pub changes: Vec<Change>,
    /// per input change, from the adder's own supply
    pub supply_energy_fj: f64,
    /// per input change, VDD times the charge that the sources give the input pins on their rising steps
    pub input_energy_fj: f64,
}

/// The index of the greatest value; the first of equal ones.
pub fn greatest(values: &[f64]) -> Option<usize> {
    (0..values.len()).reduce(|best, index| if values[index] > values[best] { index } else { best })
}

/// The index of the least value; the first of equal ones.
pub fn least(values: &[f64]) -> Option<usize> {
    (0..values.len()).reduce(|best, index| if values[index] < values[best] { index } else { best })
}

impl Walk {
    fn delays(&self) -> Vec<f64> {
        self.changes.iter().map(|change| change.delay_ps).collect()
    }

    pub fn slowest(&self) -> &Change {
        &self.changes[greatest(&self.delays()).expect("a walk changes its outputs")]
    }

    pub fn fastest(&self) -> &Change {
        &self.changes[least(&self.delays()).expect("a walk changes its outputs")]
    }

    pub fn mean_ps(&self) -> f64 {
        self.delays().iter().sum::<f64>() / self.changes.len() as f64
    }

    pub fn energy_fj(&self) -> f64 {
        self.supply_energy_fj + self.input_energy_fj
    }
}

/// Energy drawn from the supply, from the integral of its current (negative while it delivers).
fn supply_energy_fj(figures: &Figures, vdd: f64, events: usize) -> Result<f64, String> {
    let charge = figures.get("q_supply")?;
    let energy = -charge * vdd / events as f64 * 1e15;
    if energy <= 0.0 {
        return Err(format!("deck {}: the supply took in {:.3} fJ instead of giving energy", figures.deck, -energy * events as f64));
    }
    Ok(energy)
}

/// The charge that an input's source gives over a rising step, from its meter. A real driver pays this charge from its own supply, while the ideal source takes it back on
/// the falling edge, so only rising steps are counted.
fn pin_charge_given(figures: &Figures, measure: &str, during: &str) -> Result<f64, String> {
    let given = -(figures.get(&format!("{measure}_end"))? - figures.get(&format!("{measure}_start"))?) * METER_FF * 1e-15;
    if given < 0.0 {
        return Err(format!("deck {}: {during}, the input source took in {:.4} fC instead of giving charge", figures.deck, -given * 1e15));
    }
    Ok(given)
}

/// The walk's outcome from its run, its outputs checked against `function`. Where measures
/// failed, the outputs' levels are read from the log all the same, to name the steps that went wrong.
pub fn walk_outcome(job: &Job, run: Result<Figures, String>, vdd: f64, function: &Function) -> Result<Walk, String> {
    outcome(job, run, |figures| walk_result(figures, vdd, function), |figures| walk_levels(figures, vdd, function))
}

pub fn ripple_outcome(job: &Job, run: Result<Figures, String>, vdd: f64) -> Result<Ripple, String> {
    outcome(job, run, |figures| ripple_result(figures, vdd), |figures| ripple_levels(figures, vdd))
}

fn outcome<T>(
    job: &Job,
    run: Result<Figures, String>,
    result: impl Fn(&Figures) -> Result<T, String>,
    levels: impl Fn(&Figures) -> Result<(), String>,
) -> Result<T, String> {
    match run {
        Ok(figures) => result(&figures),
        Err(error) => Err(match lenient(job).map(|figures| levels(&figures)) {
            Some(Err(wrong)) => format!("{wrong}\n{error}"),
            _ => error,
        }),
    }
}

fn lenient(job: &Job) -> Option<Figures> {
    let text = std::fs::read_to_string(runner::log_path(job)).ok()?;
    crate::log::parse_past_failed_measures(&job.name, &text).ok()
}

fn walk_levels(figures: &Figures, vdd: f64, function: &Function) -> Result<(), String> {
    let inputs = function.interface.inputs;
    let steps = tour::tour(inputs.len());
    let mut faults = Vec::new();
    for settled in 0..=steps.len() {
        let state = if settled == 0 { steps[0].from } else { steps[settled - 1].to() };
        for (output, expected) in function.interface.outputs.iter().zip((function.outputs)(state)) {
            let volts = figures.get(&format!("l{settled:02}_{}", node(output)))?;
            if let Some(fault) = level_fault(expected, volts, vdd) {
                let when = if settled == 0 { "before the first step".to_string() } else { format!("after step {settled} ({})", steps[settled - 1].describe(inputs)) };
                faults.push(format!("{when}, {output} is {fault}"));
            }
        }
    }
    if !faults.is_empty() {
        return Err(format!("deck {}: wrong outputs of the {}: {}", figures.deck, function.name, faults.join("; ")));
    }
    Ok(())
}

pub fn walk_result(figures: &Figures, vdd: f64, function: &Function) -> Result<Walk, String> {
    walk_levels(figures, vdd, function)?;
    let inputs = function.interface.inputs;
    let steps = tour::tour(inputs.len());
    let mut list = Vec::new();
    for (index, step) in steps.iter().enumerate() {
        let input_half = (edge_of(index, WALK_STEP_PS) as f64 + RAMP_PS as f64 / 2.0) * 1e-12;
        for (output, rising) in changes(function, step) {
            let crossing = figures.get(&format!("t{:02}_{}", index + 1, node(output)))?;
            list.push(Change { step: index + 1, input: step.describe(inputs), output, rising, delay_ps: (crossing - input_half) * 1e12 });
        }
    }
    if list.is_empty() {
        return Err(format!("deck {}: the {} changes no output over the walk", figures.deck, function.name));
    }
    let mut given = 0.0;
    for (index, step) in steps.iter().enumerate().filter(|(_, step)| step.rising()) {
        given += pin_charge_given(figures, &pin_charge(index, &input_node(function, step)), &format!("step {} ({})", index + 1, step.describe(inputs)))?;
    }
    Ok(Walk { changes: list, supply_energy_fj: supply_energy_fj(figures, vdd, steps.len())?, input_energy_fj: given * vdd / steps.len() as f64 * 1e15 })
}

pub fn ripple_deck(setup: &Setup) -> String {
    let stop = 3 * RIPPLE_STEP_PS;
    let (mut deck, tran) = preamble(setup, RIPPLE_STEP_PS, stop);
    deck += &format!("vone one 0 {}\n", setup.vdd);
    deck += &pwl("vci", "c0", 0.0, &[(RIPPLE_STEP_PS, 1.0), (2 * RIPPLE_STEP_PS, 0.0)], setup.vdd);
    deck += &charge_meter("ci");
    for bit in 0..4 {
        let carry_out = if bit == 3 { "co3".to_string() } else { format!("c{}", bit + 1) };
        deck += &format!("x{bit} one 0 c{bit} s{bit} {carry_out} vdd 0 {SUBCIRCUIT}\ncs{bit} s{bit} 0 {LOAD_FF}f\n");
    }
    deck += &format!("cco3 co3 0 {LOAD_FF}f\n");

    let half = setup.vdd / 2.0;
    deck += &format!(".control\n{tran}\n");
    for settled in 0..3 {
        let at = spice_time((settled + 1) * RIPPLE_STEP_PS - 10);
        for node in RIPPLE_NODES {
            deck += &format!("meas tran l{settled}_{node} find v({node}) at={at}\n");
        }
    }
    deck += &format!(
        "meas tran t_rise when v(co3)={half} rise=last from={} to={}\nmeas tran t_fall when v(co3)={half} fall=last from={} to={}\n",
        spice_time(RIPPLE_STEP_PS),
        spice_time(2 * RIPPLE_STEP_PS),
        spice_time(2 * RIPPLE_STEP_PS),
        spice_time(stop)
    );
    deck += &charge_measures("q_ci0", "ci", RIPPLE_STEP_PS, 2 * RIPPLE_STEP_PS);
    deck += &format!("meas tran q_supply integ i(vsupply) from={} to={}\nquit\n.endc\n.end\n", spice_time(RIPPLE_STEP_PS), spice_time(stop));
    deck
}

const RIPPLE_NODES: [&str; 8] = ["s0", "s1", "s2", "s3", "c1", "c2", "c3", "co3"];

#[derive(Clone, Debug)]
pub struct Ripple {
    pub rise_ps: f64,
    pub fall_ps: f64,
    /// per CI0 edge, the mean of the two
    pub supply_energy_fj: f64,
    /// per CI0 edge, VDD times the charge that CI0's source gives on its rising edge, over two
    pub input_energy_fj: f64,
}

impl Ripple {
    pub fn mean_ps(&self) -> f64 {
        (self.rise_ps + self.fall_ps) / 2.0
    }

    pub fn energy_fj(&self) -> f64 {
        self.supply_energy_fj + self.input_energy_fj
    }
}

fn ripple_levels(figures: &Figures, vdd: f64) -> Result<(), String> {
    // X = 1 and Y = 0, so every carry follows CI0 and every sum is its complement
    let mut faults = Vec::new();
    for (settled, carry) in [(0, false), (1, true), (2, false)] {
        for node in RIPPLE_NODES {
            let expected = if node.starts_with('s') { !carry } else { carry };
            if let Some(fault) = level_fault(expected, figures.get(&format!("l{settled}_{node}"))?, vdd) {
                faults.push(format!("with CI0 = {}, {} is {fault}", carry as u8, node.to_uppercase()));
            }
        }
    }
    if !faults.is_empty() {
        return Err(format!("deck {}: wrong outputs: {}", figures.deck, faults.join("; ")));
    }
    Ok(())
}

pub fn ripple_result(figures: &Figures, vdd: f64) -> Result<Ripple, String> {
    ripple_levels(figures, vdd)?;
    let input_half = |edge: u64| (edge as f64 + RAMP_PS as f64 / 2.0) * 1e-12;
    Ok(Ripple {
        rise_ps: (figures.get("t_rise")? - input_half(RIPPLE_STEP_PS)) * 1e12,
        fall_ps: (figures.get("t_fall")? - input_half(2 * RIPPLE_STEP_PS)) * 1e12,
        supply_energy_fj: supply_energy_fj(figures, vdd, 2)?,
        input_energy_fj: pin_charge_given(figures, "q_ci0", "CI0 rising")? * vdd / 2.0 * 1e15,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::function::{AMA2, AND_FULL_ADDER, FULL_ADDER, NAND_FULL_ADDER};

    fn change(delay_ps: f64, rising: bool) -> Change {
        Change { step: 1, input: "X rising from X=0 Y=0 CI=0".to_string(), output: "S", rising, delay_ps }
    }

    #[test]
    fn the_slowest_and_fastest_change_in_both_orders() {
        for (first, second) in [(100.0, 200.0), (200.0, 100.0)] {
            let walk = Walk { changes: vec![change(first, first > second), change(second, second > first)], supply_energy_fj: 1.0, input_energy_fj: 0.0 };
            assert_eq!(walk.slowest().delay_ps, 200.0);
            assert!(walk.slowest().rising);
            assert_eq!(walk.fastest().delay_ps, 100.0);
            assert_eq!(walk.mean_ps(), 150.0);
        }
    }

    #[test]
    fn greatest_and_least_in_both_orders() {
        assert_eq!(greatest(&[1.0, 2.0]), Some(1));
        assert_eq!(greatest(&[2.0, 1.0]), Some(0));
        assert_eq!(least(&[1.0, 2.0]), Some(0));
        assert_eq!(least(&[2.0, 1.0]), Some(1));
        assert_eq!(greatest(&[3.0, -1.0, 7.5, 7.4]), Some(2));
        assert_eq!(least(&[3.0, -1.0, 7.5, -0.9]), Some(1));
        assert_eq!(greatest(&[]), None);
    }

    #[test]
    fn levels_just_inside_and_just_past_the_tolerance() {
        let vdd = 1.2;
        assert!(level_fault(true, 1.081, vdd).is_none());
        assert!(level_fault(true, 1.079, vdd).is_some());
        assert!(level_fault(false, 0.119, vdd).is_none());
        assert!(level_fault(false, 0.121, vdd).is_some());
        assert!(level_fault(false, 1.2, vdd).is_some());
        assert!(level_fault(true, f64::NAN, vdd).is_some());
    }

    /// The rises and falls of each output over the walk.
    fn output_changes(function: &Function) -> Vec<(&'static str, usize, usize)> {
        let steps = tour::tour(function.interface.inputs.len());
        let all: Vec<(&str, bool)> = steps.iter().flat_map(|step| changes(function, step)).collect();
        let count = |output: &str, rising: bool| all.iter().filter(|(name, up)| *name == output && *up == rising).count();
        function.interface.outputs.iter().map(|output| (*output, count(output, true), count(output, false))).collect()
    }

    #[test]
    fn each_step_measures_the_outputs_it_changes() {
        // S changes with every input change, and CO on half the edges of the cube
        assert_eq!(output_changes(&FULL_ADDER), [("S", 12, 12), ("CO", 6, 6)]);
        // CO follows X; S changes on the edges 000-001, 010-011, 110-111 (CI), 101-111 (Y) and 001-101 (X)
        assert_eq!(output_changes(&AMA2), [("S", 5, 5), ("CO", 4, 4)]);
        // SO: every SI and CI edge, and the A and B edges with the other at 1 (8 + 8 + 4 + 4); CO: 4 + 4 + 2 + 2
        assert_eq!(output_changes(&AND_FULL_ADDER), [("SO", 24, 24), ("CO", 12, 12)]);
        assert_eq!(output_changes(&NAND_FULL_ADDER), [("SO", 24, 24), ("CO", 12, 12)]);
    }

    fn setup(function: &Function) -> Setup<'_> {
        Setup { title: "probe", header: Path::new("/h.spice"), adder: Path::new("/a.spice"), function, vdd: 1.2, timestep: Timestep::Free }
    }

    /// The edges of the sources of the named inputs.
    fn source_edges(deck: &str, inputs: &[&str]) -> usize {
        let sources: Vec<&str> = deck.lines().filter(|line| inputs.iter().any(|input| line.starts_with(&format!("v{input} ")))).collect();
        assert_eq!(sources.len(), inputs.len(), "{deck}");
        sources.iter().map(|line| (line.split_whitespace().count() - 5) / 4).sum()
    }

    #[test]
    fn the_walk_deck_flips_one_input_per_step() {
        let deck = walk_deck(&setup(&FULL_ADDER));
        assert_eq!(source_edges(&deck, &["x", "y", "ci"]), 24);
        assert!(deck.contains("\nx1 x y ci s co vdd 0 adder_under_test\ncs s 0 5f\ncco co 0 5f\n"), "{deck}");
        assert!(deck.contains("meas tran t24_s when v(s)=0.6"));
        assert!(deck.starts_with("* probe\n"));

        let deck = walk_deck(&setup(&AND_FULL_ADDER));
        assert_eq!(source_edges(&deck, &["a", "b", "si", "ci"]), 64);
        assert!(deck.contains("\nx1 a b si ci so co vdd 0 adder_under_test\ncso so 0 5f\ncco co 0 5f\n"), "{deck}");
        assert!(deck.contains("meas tran l64_so find v(so) at=129990p\nmeas tran l64_co find v(co) at=129990p\n"), "{deck}");
        assert!(!deck.contains("l65_"));
        assert_eq!(deck.matches(" when v(so)=").count(), 48);
        assert_eq!(deck.matches(" when v(co)=").count(), 24);
    }

    #[test]
    fn the_ama2_walk_measures_its_own_changes() {
        let exact = walk_deck(&setup(&FULL_ADDER));
        let ama2 = walk_deck(&setup(&AMA2));
        assert_eq!(exact.matches(" when v(s)=").count(), 24);
        assert_eq!(ama2.matches(" when v(s)=").count(), 10);
        assert_eq!(ama2.matches(" when v(co)=").count(), 8);
        // the first step raises CI from 000, which sets S in both
        assert!(ama2.contains("meas tran t01_s when v(s)=0.6 rise=last from=2000p to=4000p\n"), "{ama2}");
    }

    #[test]
    fn a_function_that_changes_no_output_fails() {
        let constant = Function { name: "constant", interface: &crate::function::ADDER, outputs: |_| [false, false] };
        let levels: String = (0..=24).map(|settled| format!("l{settled:02}_s = 0\nl{settled:02}_co = 0\n")).collect();
        let figures = crate::log::parse("probe", &format!("{levels}q_supply = -1e-14\n")).unwrap();
        assert_eq!(walk_result(&figures, 1.2, &constant).unwrap_err(), "deck probe: the constant changes no output over the walk");
    }

    fn meter_log(start: f64, end: f64) -> Figures {
        crate::log::parse("probe", &format!("q05_x_start = {start:e}\nq05_x_end = {end:e}\n")).unwrap()
    }

    #[test]
    fn pin_charge_just_either_side_of_zero() {
        assert_eq!(pin_charge_given(&meter_log(2.0, 2.0), "q05_x", "step 5").unwrap(), 0.0);
        let given = pin_charge_given(&meter_log(2.0, 1.999999), "q05_x", "step 5").unwrap();
        assert!((given - 1e-21).abs() < 1e-26, "{given}");
        let error = pin_charge_given(&meter_log(2.0, 2.000001), "q05_x", "step 5").unwrap_err();
        assert_eq!(error, "deck probe: step 5, the input source took in 0.0000 fC instead of giving charge");
        let error = pin_charge_given(&meter_log(-4.0, 3.5), "q05_x", "step 5").unwrap_err();
        assert_eq!(error, "deck probe: step 5, the input source took in 7.5000 fC instead of giving charge");
    }

    #[test]
    fn a_missing_meter_reading_fails() {
        let figures = crate::log::parse("probe", "q05_x_start = 0\n").unwrap();
        assert_eq!(pin_charge_given(&figures, "q05_x", "step 5").unwrap_err(), "deck probe: the log holds no figure q05_x_end");
        let figures = crate::log::parse("probe", "q05_x_end = 0\n").unwrap();
        assert_eq!(pin_charge_given(&figures, "q05_x", "step 5").unwrap_err(), "deck probe: the log holds no figure q05_x_start");
    }

    #[test]
    fn the_decks_meter_every_rising_input() {
        let setup = setup(&FULL_ADDER);
        let walk = walk_deck(&setup);
        for node in ["x", "y", "ci"] {
            assert!(walk.contains(&format!("fq{node} 0 q{node} v{node} 1\n")), "{walk}");
            assert_eq!(walk.matches(&format!("_start find v(q{node})")).count(), 4);
            assert_eq!(walk.matches(&format!("_end find v(q{node})")).count(), 4);
        }
        assert!(walk.contains("meas tran q01_ci_start find v(qci) at=2000p\nmeas tran q01_ci_end find v(qci) at=4000p\n"), "{walk}");
        let ripple = ripple_deck(&setup);
        assert!(ripple.contains("fqci 0 qci vci 1\n"));
        assert!(ripple.contains("meas tran q_ci0_start find v(qci) at=6000p\nmeas tran q_ci0_end find v(qci) at=12000p\n"), "{ripple}");
    }
}
