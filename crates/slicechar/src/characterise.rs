//! Characterisation of a slice's extracted netlist at one corner: the decks, one ngspice process
//! for each arc and one for the static figures, and the tables read back from their logs.
//!
//! Each arc deck loops over the 5 x 5 points of input slew and load, and at each point over every
//! side state in which the arc holds. One transient raises the input and lowers it again, so it
//! gives both output edges of that state. At each point, each output edge takes the side state
//! in which it is slowest there, so an arc whose edges are slowest in different states takes two
//! states' transients, and a state that is slowest only at some points still sets those points.

use crate::bench::{greatest, meter, node};
use crate::function::Slice;
use crate::log::Figures;
use crate::logic::{self, Arc, Pair, Sense};
use crate::runner::{Deck, Job};
use std::path::{Path, PathBuf};

/// Input slews (20 to 80 %) of the tables, in ns.
pub const SLEWS_NS: [f64; 5] = [0.02, 0.06, 0.15, 0.35, 0.8];
/// Output loads of the tables, in pF.
pub const LOADS_PF: [f64; 5] = [0.001, 0.004, 0.01, 0.025, 0.06];
/// The index of the table's centre in both directions.
pub const CENTRE: usize = 2;
/// Delays run from 50 % of the input to 50 % of the output; slews from 20 % to 80 %.
pub const DELAY_SHARE: f64 = 0.5;
pub const SLEW_LOW: f64 = 0.2;
pub const SLEW_HIGH: f64 = 0.8;
/// The driver is a straight ramp from rail to rail, so its 20 to 80 % slew is 60 % of its length.
pub const RAMP_SHARE: f64 = SLEW_HIGH - SLEW_LOW;
/// Solver tolerances. On FA_MIRROR's X to S arc deck at the typical corner, the comparison's
/// options (reltol=1e-4 trtol=1) put 20 to 80 % slews up to 8.4 % and crossings up to 1.7 ps away
/// from the same deck with the step capped at 1 ps; these put them within 0.81 % and 0.16 ps, at
/// 1.8 times the run time (bench/char/step_study.py).
pub const OPTIONS: &str = "reltol=1e-5 trtol=0.3";
/// Time before the first input edge, in ns.
pub const START_NS: f64 = 0.2;
/// Time after each input ramp for the outputs to settle: this much, and twice the ramp, in ns.
pub const SETTLE_NS: f64 = 5.0;
/// The arc's output must end each window within this share of the supply from its rail, or the
/// energy would leave out the charge still to come and the next edge would start early.
pub const SETTLED: f64 = 0.01;
/// The supply's charge meter: its capacitor and the resistor that gives it a DC path. The meter
/// starts each transient at the DC current times the resistor and then counts the charge beyond
/// that current, so the leakage of the starting state is left out; over a transient of at most
/// 25 ns its time constant of 10 us loses under 0.3 % of what it holds.
pub const METER_PF: f64 = 1.0;
pub const METER_OHM: f64 = 1e7;

/// A corner of the specification.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(serde::Deserialize)]
struct Limits {
    corner: Vec<CornerEntry>,
}

#[derive(serde::Deserialize)]
struct CornerEntry {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
}

/// The corners of the specification's limits file, in its order.
pub fn corners(text: &str, path: &Path) -> Result<Vec<Corner>, String> {
    // the limits file holds much else; only its corners are read
    let value: toml::Value = toml::from_str(text).map_err(|error| format!("{}: {error}", path.display()))?;
    let corners = value.get("corner").ok_or_else(|| format!("{} holds no [[corner]]", path.display()))?;
    let limits: Limits = toml::Value::Table([("corner".to_string(), corners.clone())].into_iter().collect())
        .try_into()
        .map_err(|error| format!("{}: a [[corner]] is garbled: {error}", path.display()))?;
    let mut list = Vec::new();
    for entry in limits.corner {
        if !matches!(entry.process.as_str(), "tt" | "ss" | "ff" | "sf" | "fs") {
            return Err(format!("{}: corner {} has the process '{}', which the kit's MOS models do not hold", path.display(), entry.name, entry.process));
        }
        if !(entry.vdd > 0.0 && entry.vdd.is_finite()) {
            return Err(format!("{}: corner {} has the supply {} V", path.display(), entry.name, entry.vdd));
        }
        list.push(Corner { name: entry.name, process: entry.process, vdd: entry.vdd, temp: entry.temp });
    }
    if list.is_empty() {
        return Err(format!("{} holds no [[corner]]", path.display()));
    }
    Ok(list)
}

/// The models, temperature and supply of a corner. The slices hold the kit's low-voltage MOS
/// devices alone, so the header loads only their corner section; a netlist with another device
/// fails in ngspice for want of its model.
pub fn header_text(corner: &Corner, pdk_root: &Path) -> Result<String, String> {
    let models = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    if !models.is_file() {
        return Err(format!("no MOS model file {}", models.display()));
    }
    Ok(format!("* {}\n.lib {} mos_{}\n.temp {}\n.param vdd={}\n", corner.name, models.display(), corner.process, corner.temp, corner.vdd))
}

/// One transient's times, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Timing {
    /// rail to rail
    pub ramp: f64,
    pub rise: f64,
    pub fall: f64,
    pub stop: f64,
}

impl Timing {
    pub fn of(slew_ns: f64) -> Timing {
        let ramp = slew_ns / RAMP_SHARE * 1e-9;
        let settle = SETTLE_NS * 1e-9 + 2.0 * ramp;
        let rise = START_NS * 1e-9;
        let fall = rise + ramp + settle;
        Timing { ramp, rise, fall, stop: fall + ramp + settle }
    }

    /// The high time of the input pulse.
    fn width(&self) -> f64 {
        self.fall - self.rise - self.ramp
    }
}

fn seconds(value: f64) -> String {
    format!("{value:.6e}")
}

/// A slice's netlist as the decks use it.
#[derive(Clone, Debug)]
pub struct Cell {
    pub slice: &'static Slice,
    pub netlist: PathBuf,
    /// the subcircuit's ports in their order
    pub ports: Vec<String>,
    /// in um2, from the LEF
    pub area: f64,
}

impl Cell {
    /// Checks that the ports are the slice's inputs, outputs, through ports, VDD and VSS.
    pub fn new(slice: &'static Slice, netlist: PathBuf, ports: Vec<String>, area: f64) -> Result<Cell, String> {
        let interface = slice.function.interface;
        let known: Vec<&str> = interface.inputs.iter().chain(&interface.outputs).chain(slice.through).copied().chain(["VDD", "VSS"]).collect();
        for port in &ports {
            if !known.contains(&port.as_str()) {
                return Err(format!("{}: {} has the port {port}, which is none of its inputs, outputs, through ports or supplies", netlist.display(), slice.name));
            }
        }
        for name in &known {
            match ports.iter().filter(|port| port == name).count() {
                1 => {}
                0 => return Err(format!("{}: {} has no port {name}", netlist.display(), slice.name)),
                _ => return Err(format!("{}: {} has the port {name} twice", netlist.display(), slice.name)),
            }
        }
        Ok(Cell { slice, netlist, ports, area })
    }

    /// Every port that a source drives: the inputs in Liberty's order, then the through ports.
    pub fn driven(&self) -> Vec<&'static str> {
        let function = &self.slice.function;
        logic::liberty_order(function).into_iter().map(|bit| function.interface.inputs[bit]).chain(self.slice.through.iter().copied()).collect()
    }
}

/// The deck's head: title, includes, supply with its meter, a source on every driven port, the instance.
fn head(cell: &Cell, header: &Path, title: &str, vdd: f64) -> String {
    let mut deck = format!(
        "* {title}\n.include \"{}\"\n.include \"{}\"\n.options {OPTIONS}\nvsupply vdd 0 {vdd}\n{}",
        header.display(),
        cell.netlist.display(),
        meter("supply", "vsupply", &format!("{METER_PF}p"), METER_OHM)
    );
    for port in cell.driven() {
        deck += &format!("v{0} {0} 0 pulse(0 0 0 1p 1p 1 2)\n", node(port));
    }
    let nodes: Vec<String> = cell.ports.iter().map(|port| node(port)).collect();
    deck += &format!("x1 {} {}\n", nodes.join(" "), cell.slice.name);
    deck
}

/// Control lines that hold every driven port but `moving` at its level in `state` (through ports low)
/// and, where `moving` is given, raise and lower it with the timing.
fn drive(cell: &Cell, state: u8, moving: Option<&str>, timing: &Timing, vdd: f64) -> String {
    let inputs = cell.slice.function.interface.inputs;
    let mut lines = String::new();
    for port in cell.driven() {
        if Some(port) == moving {
            lines += &format!(
                "alter @v{}[pulse] = [ 0 {vdd} {} {} {} {} 1 ]\n",
                node(port),
                seconds(timing.rise),
                seconds(timing.ramp),
                seconds(timing.ramp),
                seconds(timing.width())
            );
        } else {
            let high = inputs.iter().position(|input| *input == port).is_some_and(|bit| state >> bit & 1 == 1);
            let level = if high { vdd } else { 0.0 };
            lines += &format!("alter @v{}[pulse] = [ {level} {level} 0 1e-12 1e-12 1 2 ]\n", node(port));
        }
    }
    lines
}

fn tran(timing: &Timing) -> String {
    // the time step is free up to the settling time; the pulse corners are breakpoints. The run
    // goes 10 ps past the last reading, which rounding might otherwise put past its end.
    format!("tran 10p {} 0 {}\n", seconds(timing.stop + 10e-12), seconds(timing.fall - timing.rise - timing.ramp))
}

/// The name of one transient's figures.
fn point_name(slew: usize, load: usize, state: u8) -> String {
    format!("p{slew}{load}s{state:02}")
}

/// The two windows of a transient: after the input's rise ("r") and after its fall ("f").
const WINDOWS: [(&str, bool); 2] = [("r", true), ("f", false)];

fn window(timing: &Timing, rising_input: bool) -> (f64, f64) {
    if rising_input {
        (timing.rise, timing.fall)
    } else {
        (timing.fall, timing.stop)
    }
}

/// The output's direction in a window: it rises with a rising input on a positive arc.
fn output_rises(sense: Sense, rising_input: bool) -> bool {
    (sense == Sense::Positive) == rising_input
}

/// The deck of one arc: every table point in every state of the arc.
pub fn arc_deck(cell: &Cell, header: &Path, arc: &Arc, vdd: f64) -> String {
    let interface = cell.slice.function.interface;
    let (pin, output) = (interface.inputs[arc.pin], node(interface.outputs[arc.output]));
    let mut deck = head(cell, header, &format!("{} arc {pin} to {} {}", cell.slice.name, interface.outputs[arc.output], arc.sense.tag()), vdd);
    deck += &format!("cload {output} 0 1f\n.control\n");
    for (slew_index, &slew) in SLEWS_NS.iter().enumerate() {
        let timing = Timing::of(slew);
        for (load_index, &load) in LOADS_PF.iter().enumerate() {
            for &state in &arc.states {
                let name = point_name(slew_index, load_index, state);
                deck += &drive(cell, state, Some(pin), &timing, vdd);
                deck += &format!("alter @cload[capacitance] = {load}e-12\n");
                deck += &tran(&timing);
                for (tag, rising_input) in WINDOWS {
                    let (from, to) = window(&timing, rising_input);
                    let direction = if output_rises(arc.sense, rising_input) { "rise" } else { "fall" };
                    let span = format!("{direction}=last from={} to={}", seconds(from), seconds(to));
                    deck += &format!("meas tran {name}_t{tag} when v({output})={} {span}\n", DELAY_SHARE * vdd);
                    deck += &format!("meas tran {name}_a{tag} when v({output})={} {span}\n", SLEW_LOW * vdd);
                    deck += &format!("meas tran {name}_b{tag} when v({output})={} {span}\n", SLEW_HIGH * vdd);
                    for each in interface.outputs {
                        let each = node(each);
                        deck += &format!("meas tran {name}_l{tag}_{each} find v({each}) at={}\n", seconds(to));
                    }
                }
                for (index, at) in [timing.rise, timing.fall, timing.stop].into_iter().enumerate() {
                    deck += &format!("meas tran {name}_q{index} find v(qsupply) at={}\n", seconds(at));
                }
            }
        }
    }
    deck += "quit\n.endc\n.end\n";
    deck
}

/// The deck of a cell's static figures: the supply current in every input state, and the charge
/// that each driven port takes as it rises and falls in every side state, at the table's centre.
pub fn static_deck(cell: &Cell, header: &Path, vdd: f64) -> String {
    let function = &cell.slice.function;
    let interface = function.interface;
    let mut deck = head(cell, header, &format!("{} leakage and pin capacitance", cell.slice.name), vdd);
    for port in cell.driven() {
        deck += &meter(&node(port), &format!("v{}", node(port)), &format!("{METER_PF}p"), METER_OHM);
    }
    for output in interface.outputs {
        deck += &format!("c{0} {0} 0 {1}e-12\n", node(output), LOADS_PF[CENTRE]);
    }
    deck += ".control\n";
    let still = Timing::of(SLEWS_NS[CENTRE]);
    for state in 0..1u8 << interface.inputs.len() {
        deck += &drive(cell, state, None, &still, vdd);
        deck += &format!("op\nlet leak{state:02} = -i(vsupply)\nprint leak{state:02}\n");
        for port in cell.driven() {
            deck += &format!("let leak{state:02}_{0} = -i(v{0})\nprint leak{state:02}_{0}\n", node(port));
        }
    }
    for (port, states) in pin_states(cell) {
        for state in states {
            deck += &drive(cell, state, Some(port), &still, vdd);
            deck += &tran(&still);
            for (index, at) in [still.rise, still.fall, still.stop].into_iter().enumerate() {
                deck += &format!("meas tran c{}s{state:02}_{index} find v(q{}) at={}\n", node(port), node(port), seconds(at));
            }
        }
    }
    deck += "quit\n.endc\n.end\n";
    deck
}

/// Each driven port with the states in which its capacitance is measured: every side state for an
/// input, and all inputs low for a through port.
fn pin_states(cell: &Cell) -> Vec<(&'static str, Vec<u8>)> {
    let inputs = cell.slice.function.interface.inputs;
    cell.driven()
        .into_iter()
        .map(|port| match inputs.iter().position(|input| *input == port) {
            Some(bit) => (port, (0..1u8 << inputs.len()).filter(|state| state & 1 << bit == 0).collect()),
            None => (port, vec![0]),
        })
        .collect()
}

/// A 5 x 5 table, by slew and then by load.
pub type Table = [[f64; 5]; 5];

/// One output edge of an arc over the table.
#[derive(Clone, Debug, PartialEq)]
pub struct Edge {
    /// ns
    pub delay: Table,
    /// ns, the greatest of the arc's states
    pub slew: Table,
    /// pJ, the mean over the arc's states
    pub energy: Table,
    /// the side state that sets each point's delay
    pub slowest: [[u8; 5]; 5],
    /// each state's delays, ns
    pub states: Vec<(u8, Table)>,
}

/// The measured arc, with its output's rising and falling edges.
#[derive(Clone, Debug)]
pub struct Measured {
    pub arc: Arc,
    pub rise: Edge,
    pub fall: Edge,
}

/// One transient's reading of one window.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reading {
    /// s
    pub delay: f64,
    pub slew: f64,
    /// J, internal: from the supply, less the load's charge where the output rises, shared among
    /// the outputs that move
    pub energy: f64,
}

fn deck_fault(figures: &Figures, text: String) -> String {
    format!("deck {}: {text}", figures.deck)
}

/// The outputs that move between two states.
fn moving(slice: &Slice, from: u8, to: u8) -> usize {
    let (before, after) = ((slice.function.outputs)(from), (slice.function.outputs)(to));
    before.iter().zip(after).filter(|(one, other)| **one != *other).count()
}

/// Reads one window of one transient of an arc deck.
#[allow(clippy::too_many_arguments)]
pub fn reading(figures: &Figures, slice: &Slice, arc: &Arc, state: u8, name: &str, timing: &Timing, load_pf: f64, vdd: f64, rising_input: bool) -> Result<Reading, String> {
    let interface = slice.function.interface;
    let tag = if rising_input { "r" } else { "f" };
    let (from, _) = window(timing, rising_input);
    let rises = output_rises(arc.sense, rising_input);
    let (before, after) = if rising_input { (state, state | 1 << arc.pin) } else { (state | 1 << arc.pin, state) };

    let levels = (slice.function.outputs)(after);
    for (output, expected) in interface.outputs.iter().zip(levels) {
        let volts = figures.get(&format!("{name}_l{tag}_{}", node(output)))?;
        if let Some(fault) = crate::bench::level_fault(expected, volts, vdd) {
            return Err(deck_fault(figures, format!("{name}: after the input {}, {output} is {fault}", if rising_input { "rose" } else { "fell" })));
        }
    }
    let arc_output = interface.outputs[arc.output];
    let end = figures.get(&format!("{name}_l{tag}_{}", node(arc_output)))?;
    let distance = if rises { vdd - end } else { end };
    if !(distance <= SETTLED * vdd) {
        return Err(deck_fault(figures, format!("{name}: {arc_output} ends the window at {end:.4} V, more than {} % from its rail, so the window is too short", SETTLED * 100.0)));
    }
    let crossing = figures.get(&format!("{name}_t{tag}"))?;
    let delay = crossing - (from + timing.ramp * DELAY_SHARE);
    let (low, high) = (figures.get(&format!("{name}_a{tag}"))?, figures.get(&format!("{name}_b{tag}"))?);
    let slew = if rises { high - low } else { low - high };
    if !(slew > 0.0) {
        return Err(deck_fault(figures, format!("{name}: the output crossed {} % after {} % on its last {} edge", SLEW_LOW * 100.0, SLEW_HIGH * 100.0, if rises { "rising" } else { "falling" })));
    }
    let index = if rising_input { 0 } else { 1 };
    let (start, end) = (figures.get(&format!("{name}_q{index}"))?, figures.get(&format!("{name}_q{}", index + 1))?);
    let supplied = -(end - start) * METER_PF * 1e-12 * vdd;
    let charged = if rises { load_pf * 1e-12 * vdd * vdd } else { 0.0 };
    let sharing = moving(slice, before, after).max(1) as f64;
    Ok(Reading { delay, slew, energy: (supplied - charged) / sharing })
}

/// The tables of an arc from its deck's figures.
pub fn measured(figures: &Figures, slice: &Slice, arc: &Arc, vdd: f64) -> Result<Measured, String> {
    let mut edges = Vec::new();
    for rising_output in [true, false] {
        // the output rises in the window of the input's rise on a positive arc
        let rising_input = (arc.sense == Sense::Positive) == rising_output;
        let mut edge = Edge {
            delay: [[0.0; 5]; 5],
            slew: [[0.0; 5]; 5],
            energy: [[0.0; 5]; 5],
            slowest: [[0; 5]; 5],
            states: arc.states.iter().map(|&state| (state, [[0.0; 5]; 5])).collect(),
        };
        for (slew_index, &slew) in SLEWS_NS.iter().enumerate() {
            let timing = Timing::of(slew);
            for (load_index, &load) in LOADS_PF.iter().enumerate() {
                let readings: Vec<Reading> = arc
                    .states
                    .iter()
                    .map(|&state| reading(figures, slice, arc, state, &point_name(slew_index, load_index, state), &timing, load, vdd, rising_input))
                    .collect::<Result<_, _>>()?;
                for (held, reading) in edge.states.iter_mut().zip(&readings) {
                    held.1[slew_index][load_index] = reading.delay * 1e9;
                }
                let delays: Vec<f64> = readings.iter().map(|reading| reading.delay).collect();
                let slowest = greatest(&delays).ok_or_else(|| deck_fault(figures, "the arc has no state".to_string()))?;
                edge.delay[slew_index][load_index] = readings[slowest].delay * 1e9;
                // the slowest output slew of the arc's states, which need not be the state of the
                // greatest delay, so that a timer never carries a slew lower than the cell can give
                edge.slew[slew_index][load_index] = readings.iter().map(|reading| reading.slew).fold(0.0, f64::max) * 1e9;
                edge.energy[slew_index][load_index] = readings.iter().map(|reading| reading.energy).sum::<f64>() / readings.len() as f64 * 1e12;
                edge.slowest[slew_index][load_index] = arc.states[slowest];
            }
        }
        edges.push(edge);
    }
    let fall = edges.pop().unwrap();
    let rise = edges.pop().unwrap();
    Ok(Measured { arc: arc.clone(), rise, fall })
}

/// The worst of a non-unate pair's two arcs at each point: the greater delay, the greater slew, and
/// the energy over both arcs' states.
pub fn worst(first: &Measured, second: &Measured, rising_output: bool) -> Edge {
    let (one, other) = if rising_output { (&first.rise, &second.rise) } else { (&first.fall, &second.fall) };
    let (weight_one, weight_other) = (first.arc.states.len() as f64, second.arc.states.len() as f64);
    let mut edge = one.clone();
    for slew in 0..5 {
        for load in 0..5 {
            if greatest(&[one.delay[slew][load], other.delay[slew][load]]) == Some(1) {
                edge.delay[slew][load] = other.delay[slew][load];
                edge.slowest[slew][load] = other.slowest[slew][load];
            }
            edge.slew[slew][load] = one.slew[slew][load].max(other.slew[slew][load]);
            edge.energy[slew][load] = (one.energy[slew][load] * weight_one + other.energy[slew][load] * weight_other) / (weight_one + weight_other);
        }
    }
    edge
}

/// The static figures of a cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Static {
    /// W, in every input state, by state
    pub leakage: Vec<f64>,
    /// each driven port with its capacitances in pF, rising and falling, in every state measured
    pub pins: Vec<(&'static str, Vec<f64>, Vec<f64>)>,
}

pub fn statics(figures: &Figures, cell: &Cell, vdd: f64) -> Result<Static, String> {
    let inputs = cell.slice.function.interface.inputs;
    let mut leakage = Vec::new();
    for state in 0..1u8 << inputs.len() {
        let current = figures.get(&format!("leak{state:02}"))?;
        if !(current > 0.0) {
            return Err(deck_fault(figures, format!("the supply gives {current:e} A in state {state:04b}, where a leaking cell draws current")));
        }
        // every source's power: the supply's, and that of each input held high, whose gates and
        // junctions leak too; a port held low gives no power
        let mut power = current * vdd;
        for port in cell.driven() {
            let given = figures.get(&format!("leak{state:02}_{}", node(port)))?;
            if inputs.iter().position(|input| *input == port).is_some_and(|bit| state >> bit & 1 == 1) {
                power += given * vdd;
            }
        }
        leakage.push(power);
    }
    let mut pins = Vec::new();
    for (port, states) in pin_states(cell) {
        let (mut rising, mut falling) = (Vec::new(), Vec::new());
        for state in states {
            let reading = |index: usize| figures.get(&format!("c{}s{state:02}_{index}", node(port)));
            let (start, middle, end) = (reading(0)?, reading(1)?, reading(2)?);
            // the source gives charge as the port rises and takes it back as it falls
            let given = -(middle - start) * METER_PF;
            let taken = (end - middle) * METER_PF;
            if !(given > 0.0 && taken > 0.0) {
                return Err(deck_fault(figures, format!("the port {port} took {given:.4} pC rising and gave {taken:.4} pC falling in state {state:04b}, where a capacitance takes charge as it rises")));
            }
            rising.push(given / vdd);
            falling.push(taken / vdd);
        }
        pins.push((port, rising, falling));
    }
    Ok(Static { leakage, pins })
}

/// Every job of one cell at one corner: the static deck, then one deck for each arc.
pub fn jobs(cell: &Cell, header: &Path, vdd: f64, folder: &Path) -> Vec<(Job, Option<Arc>)> {
    let function = &cell.slice.function;
    let interface = function.interface;
    let mut jobs = vec![(Job::new(&format!("{} static", cell.slice.name), Deck::Text(static_deck(cell, header, vdd)), &folder.join("static")), None)];
    for pair in logic::pairs(function) {
        for arc in &pair.arcs {
            let tag = format!("{}_{}_{}", interface.inputs[arc.pin], interface.outputs[arc.output], arc.sense.tag());
            jobs.push((Job::new(&format!("{} {tag}", cell.slice.name), Deck::Text(arc_deck(cell, header, arc, vdd)), &folder.join(&tag)), Some(arc.clone())));
        }
    }
    jobs
}

/// A cell characterised at one corner.
#[derive(Clone, Debug)]
pub struct Characterised {
    pub cell: Cell,
    pub statics: Static,
    /// by pair, in the order of logic::pairs, each with its arcs' tables
    pub pairs: Vec<(Pair, Vec<Measured>)>,
}

/// How far an edge's table stands from one taken wholly in the state slowest at the centre: the
/// points whose slowest state is another, and the most by which such a point's delay exceeds that
/// of the centre's state there, as a share.
pub fn off_centre(edge: &Edge) -> (usize, f64) {
    let centre = edge.slowest[CENTRE][CENTRE];
    let held = &edge.states.iter().find(|(state, _)| *state == centre).expect("the centre's state is one of the edge's").1;
    let mut count = 0;
    let mut most: f64 = 0.0;
    for slew in 0..5 {
        for load in 0..5 {
            if edge.slowest[slew][load] != centre {
                count += 1;
                most = most.max(edge.delay[slew][load] / held[slew][load] - 1.0);
            }
        }
    }
    (count, most)
}

/// The cell's tables from the results of its jobs, in the order of `jobs`.
pub fn collect(cell: &Cell, vdd: f64, results: Vec<(Option<Arc>, Figures)>) -> Result<Characterised, String> {
    let mut statics_result = None;
    let mut measured_arcs: Vec<Measured> = Vec::new();
    for (arc, figures) in results {
        match arc {
            None => statics_result = Some(statics(&figures, cell, vdd)?),
            Some(arc) => measured_arcs.push(measured(&figures, cell.slice, &arc, vdd)?),
        }
    }
    let statics = statics_result.ok_or_else(|| format!("{}: no static deck ran", cell.slice.name))?;
    let mut pairs = Vec::new();
    for pair in logic::pairs(&cell.slice.function) {
        let arcs: Vec<Measured> = pair
            .arcs
            .iter()
            .map(|arc| measured_arcs.iter().find(|measured| &measured.arc == arc).cloned().ok_or_else(|| format!("{}: an arc was not measured", cell.slice.name)))
            .collect::<Result<_, _>>()?;
        pairs.push((pair, arcs));
    }
    Ok(Characterised { cell: cell.clone(), statics, pairs })
}

/// What characterisation reads: the slices, their netlists and LEF views, and the kit.
pub struct Plan {
    pub corners: Vec<Corner>,
    pub cells: Vec<&'static Slice>,
    /// CELL.spice from `signoff extract`
    pub netlists: PathBuf,
    /// CELL.lef
    pub lef: PathBuf,
    pub pdk_root: PathBuf,
    /// one run folder for each deck beneath it
    pub work: PathBuf,
}

/// The figures of a whole characterisation.
pub struct Run {
    pub libraries: Vec<(Corner, Vec<Characterised>)>,
    pub processes: usize,
    /// summed over the ngspice processes
    pub process_seconds: f64,
}

pub fn read_cell(plan: &Plan, slice: &'static Slice) -> Result<Cell, String> {
    let netlist = plan.netlists.join(format!("{}.spice", slice.name));
    let netlist = std::path::absolute(&netlist).map_err(|error| format!("{}: {error}", netlist.display()))?;
    let text = crate::spice::read(&netlist, "netlist")?;
    let ports = crate::spice::ports(&text, slice.name, &netlist)?;
    let lef = plan.lef.join(format!("{}.lef", slice.name));
    let area = crate::lef::area(&crate::spice::read(&lef, "LEF")?, slice.name, &lef)?;
    Cell::new(slice, netlist, ports, area)
}

/// Every deck of every cell at every corner, spread over the workers, longest first.
pub fn run(plan: &Plan, workers: usize) -> Result<Run, String> {
    let cells: Vec<Cell> = plan.cells.iter().map(|slice| read_cell(plan, slice)).collect::<Result<_, _>>()?;
    let mut all: Vec<(usize, usize, Job, Option<Arc>, usize)> = Vec::new();
    for (corner_index, corner) in plan.corners.iter().enumerate() {
        let folder = std::path::absolute(plan.work.join(&corner.name)).map_err(|error| format!("{}: {error}", plan.work.display()))?;
        std::fs::create_dir_all(&folder).map_err(|error| format!("cannot make {}: {error}", folder.display()))?;
        let header = folder.join("header.spice");
        std::fs::write(&header, header_text(corner, &plan.pdk_root)?).map_err(|error| format!("cannot write {}: {error}", header.display()))?;
        for (cell_index, cell) in cells.iter().enumerate() {
            for (job, arc) in jobs(cell, &header, corner.vdd, &folder.join(cell.slice.name)) {
                let weight = arc.as_ref().map_or(1, |arc| arc.states.len() * 25);
                all.push((corner_index, cell_index, job, arc, weight));
            }
        }
    }
    // the longest decks first, so that no long one starts last
    all.sort_by(|one, other| other.4.cmp(&one.4));
    let jobs: Vec<Job> = all.iter().map(|entry| entry.2.clone()).collect();
    let results = crate::runner::run_all(&jobs, workers);
    let failures: Vec<String> = results.iter().filter_map(|result| result.as_ref().err().cloned()).collect();
    if !failures.is_empty() {
        return Err(failures.join("\n"));
    }
    let figures: Vec<Figures> = results.into_iter().map(Result::unwrap).collect();
    let process_seconds = figures.iter().map(|figures| figures.seconds).sum();
    let mut libraries = Vec::new();
    for (corner_index, corner) in plan.corners.iter().enumerate() {
        let mut characterised = Vec::new();
        for (cell_index, cell) in cells.iter().enumerate() {
            let mine: Vec<(Option<Arc>, Figures)> = all
                .iter()
                .zip(&figures)
                .filter(|(entry, _)| entry.0 == corner_index && entry.1 == cell_index)
                .map(|(entry, figures)| (entry.3.clone(), figures.clone()))
                .collect();
            characterised.push(collect(cell, corner.vdd, mine).map_err(|error| format!("{} at {}: {error}", cell.slice.name, corner.name))?);
        }
        libraries.push((corner.clone(), characterised));
    }
    Ok(Run { libraries, processes: figures.len(), process_seconds })
}

/// The state of the inputs in words, in Liberty's order, for example `X=1 Y=0 CI=1`, leaving out
/// the input `moving` where one is given.
pub fn describe(slice: &Slice, state: u8, moving: Option<usize>) -> String {
    let function = &slice.function;
    logic::liberty_order(function)
        .into_iter()
        .filter(|&bit| Some(bit) != moving)
        .map(|bit| format!("{}={}", function.interface.inputs[bit], state >> bit & 1))
        .collect::<Vec<_>>()
        .join(" ")
}

/// A short account of a corner's characterisation: per arc and edge, the side state slowest at the
/// centre, the delay there, and the points at which another state is slower.
pub fn report(corner: &Corner, cells: &[Characterised]) -> String {
    let mut text = format!("# slicechar liberty at {}: one line per arc and output edge\n# cell input->output sense edge: delay at the centre (the side state slowest there); the points at which\n# another side state is slowest, and the most by which it is slower there than the centre's state\n", corner.name);
    for characterised in cells {
        let slice = characterised.cell.slice;
        let interface = slice.function.interface;
        let leakage: Vec<f64> = characterised.statics.leakage.iter().map(|watts| watts * 1e12).collect();
        let (low, high) = (leakage.iter().copied().fold(f64::INFINITY, f64::min), leakage.iter().copied().fold(0.0, f64::max));
        text += &format!("{} leakage {low:.1} to {high:.1} pW\n", slice.name);
        for (port, rising, falling) in &characterised.statics.pins {
            let mean = |values: &Vec<f64>| values.iter().sum::<f64>() / values.len() as f64 * 1e3;
            text += &format!("{} {port} capacitance {:.3} fF rising, {:.3} fF falling\n", slice.name, mean(rising), mean(falling));
        }
        for (_, arcs) in &characterised.pairs {
            for measured in arcs {
                let arc = &measured.arc;
                for (edge, name) in [(&measured.rise, "rise"), (&measured.fall, "fall")] {
                    let (count, most) = off_centre(edge);
                    text += &format!(
                        "{} {}->{} {} {name}: {:.1} ps ({}); {count} of 25 points, {:.2} %\n",
                        slice.name,
                        interface.inputs[arc.pin],
                        interface.outputs[arc.output],
                        arc.sense.tag(),
                        edge.delay[CENTRE][CENTRE] * 1e3,
                        describe(slice, edge.slowest[CENTRE][CENTRE], Some(arc.pin)),
                        most * 100.0
                    );
                }
            }
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn edge(delay: f64, slew: f64, energy: f64, state: u8) -> Edge {
        Edge { delay: [[delay; 5]; 5], slew: [[slew; 5]; 5], energy: [[energy; 5]; 5], slowest: [[state; 5]; 5], states: vec![(state, [[delay; 5]; 5])] }
    }

    fn arc(sense: Sense, states: Vec<u8>, rise: Edge, fall: Edge) -> Measured {
        Measured { arc: Arc { pin: 2, output: 0, sense, states }, rise, fall }
    }

    #[test]
    fn the_default_arc_takes_the_slower_arc_at_each_point_in_either_order() {
        // the rise's greater delay and greater slew lie in different arcs, and the fall's in one
        let positive = arc(Sense::Positive, vec![0, 3], edge(0.30, 0.05, 0.010, 3), edge(0.20, 0.04, 0.002, 0));
        let negative = arc(Sense::Negative, vec![1, 2], edge(0.25, 0.06, 0.004, 2), edge(0.40, 0.07, 0.006, 1));
        for (one, other) in [(&positive, &negative), (&negative, &positive)] {
            let (rise, fall) = (worst(one, other, true), worst(one, other, false));
            assert_eq!((rise.delay[1][3], rise.slew[1][3], rise.slowest[1][3]), (0.30, 0.06, 3));
            assert_eq!((fall.delay[4][0], fall.slew[4][0], fall.slowest[4][0]), (0.40, 0.07, 1));
            // energy over both arcs' four states, two each
            assert!((rise.energy[2][2] - 0.007).abs() < 1e-12 && (fall.energy[2][2] - 0.004).abs() < 1e-12);
        }
    }

    #[test]
    fn off_centre_counts_the_points_where_another_state_is_slower() {
        let mut one = edge(0.30, 0.05, 0.01, 3);
        one.states = vec![(0, [[0.29; 5]; 5]), (3, [[0.30; 5]; 5])];
        assert_eq!(off_centre(&one), (0, 0.0));
        one.slowest[0][4] = 0;
        one.delay[0][4] = 0.33;
        let (count, most) = off_centre(&one);
        assert_eq!(count, 1);
        assert!((most - 0.1).abs() < 1e-9, "{most}");
    }

    #[test]
    fn corners_come_from_the_limits_file() {
        let text = "kind = \"cells\"\n[[corner]]\nname = \"typ_1p20V_25C\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n[[corner]]\nname = \"slow_1p08V_125C\"\nprocess = \"ss\"\nvdd = 1.08\ntemp = 125\n[[spec]]\nname = \"x\"\n";
        let read = corners(text, Path::new("limits.toml")).unwrap();
        assert_eq!(read.len(), 2);
        assert_eq!(read[1], Corner { name: "slow_1p08V_125C".to_string(), process: "ss".to_string(), vdd: 1.08, temp: 125.0 });
        for (garbled, says) in [
            ("kind = \"cells\"\n", "holds no [[corner]]"),
            ("[[corner]]\nname = \"c\"\nprocess = \"nokit\"\nvdd = 1.2\ntemp = 25\n", "the process 'nokit'"),
            ("[[corner]]\nname = \"c\"\nprocess = \"tt\"\nvdd = \"1.2\"\ntemp = 25\n", "a [[corner]] is garbled"),
            ("[[corner]]\nname = \"c\"\nprocess = \"tt\"\ntemp = 25\n", "a [[corner]] is garbled"),
            ("[[corner]]\nname = \"c\"\nprocess = \"tt\"\nvdd = -1.2\ntemp = 25\n", "the supply -1.2 V"),
            ("[[corner\n", "limits.toml"),
        ] {
            let error = corners(garbled, Path::new("limits.toml")).unwrap_err();
            assert!(error.contains(says), "{garbled}: {error}");
        }
    }

    #[test]
    fn a_corner_needs_the_kit_models() {
        let corner = Corner { name: "typ_1p20V_25C".to_string(), process: "tt".to_string(), vdd: 1.2, temp: 25.0 };
        assert!(header_text(&corner, Path::new("/nokit")).unwrap_err().starts_with("no MOS model file /nokit/"));
    }

    #[test]
    fn a_ramp_of_sixty_percent_gives_the_slew() {
        let timing = Timing::of(0.15);
        assert!((timing.ramp - 0.25e-9).abs() < 1e-18);
        assert!((timing.fall - (0.2e-9 + 0.25e-9 + 5e-9 + 0.5e-9)).abs() < 1e-18);
        assert!((timing.stop - timing.fall - (timing.fall - timing.rise)).abs() < 1e-18);
    }

    #[test]
    fn a_cell_drives_its_inputs_in_liberty_order_and_then_its_through_ports() {
        let slice = crate::function::slice("FA_MIRROR").unwrap();
        let ports: Vec<String> = ["A", "X", "Y", "CI", "S", "CO", "VDD", "VSS"].iter().map(|port| port.to_string()).collect();
        let cell = Cell::new(slice, PathBuf::from("FA_MIRROR.spice"), ports, 58.06).unwrap();
        assert_eq!(cell.driven(), ["X", "Y", "CI", "A"]);
        assert_eq!(describe(slice, 0b101, None), "X=1 Y=0 CI=1");
        assert_eq!(describe(slice, 0b101, Some(2)), "Y=0 CI=1");
    }

    fn static_log(rising: f64, falling: f64, leak: f64) -> Figures {
        let slice = crate::function::slice("FA_MIRROR").unwrap();
        let ports: Vec<String> = ["A", "X", "Y", "CI", "S", "CO", "VDD", "VSS"].iter().map(|port| port.to_string()).collect();
        let cell = Cell::new(slice, PathBuf::from("FA_MIRROR.spice"), ports, 58.06).unwrap();
        let mut text = String::new();
        for state in 0..8 {
            text += &format!("leak{state:02} = {leak}\n");
            for port in cell.driven() {
                text += &format!("leak{state:02}_{} = 1e-12\n", node(port));
            }
        }
        for (port, states) in pin_states(&cell) {
            for state in states {
                // the meter falls by the charge given as the port rises, and climbs back as it falls
                text += &format!("c{0}s{state:02}_0 = 0\nc{0}s{state:02}_1 = {1}\nc{0}s{state:02}_2 = {2}\n", node(port), -rising, -rising + falling);
            }
        }
        crate::log::parse("static", &text).unwrap()
    }

    #[test]
    fn statics_read_charge_over_swing_and_every_source_power() {
        let slice = crate::function::slice("FA_MIRROR").unwrap();
        let ports: Vec<String> = ["A", "X", "Y", "CI", "S", "CO", "VDD", "VSS"].iter().map(|port| port.to_string()).collect();
        let cell = Cell::new(slice, PathBuf::from("FA_MIRROR.spice"), ports, 58.06).unwrap();
        let read = statics(&static_log(0.012, 0.006, 1e-10), &cell, 1.2).unwrap();
        // 12 fC over 1.2 V is 10 fF
        assert!((read.pins[0].1[0] - 0.010).abs() < 1e-12 && (read.pins[0].2[0] - 0.005).abs() < 1e-12);
        // state 0 has every input low; state 7 adds three inputs' 1 pA at 1.2 V
        assert!((read.leakage[0] - 1.2e-10).abs() < 1e-20);
        assert!((read.leakage[7] - 1.2e-10 - 3.0 * 1.2e-12).abs() < 1e-20);
        assert!(statics(&static_log(-0.012, 0.006, 1e-10), &cell, 1.2).unwrap_err().contains("took -0.0120 pC rising"));
        assert!(statics(&static_log(0.012, 0.006, -1e-10), &cell, 1.2).unwrap_err().contains("where a leaking cell draws current"));
    }
}
