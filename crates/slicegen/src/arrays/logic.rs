//! The logic model of an array: each slice's function on the nets of the logical netlist, settled
//! in rounds of one slice delay each. The vectors for signoff's logic check are found from it, and
//! a vector list is judged by it.

use super::circuit::Circuit;
use super::{Family, Function};
use std::collections::BTreeMap;

/// signoff's logic check runs an array on at most this many vectors.
pub const MOST_VECTORS: usize = 16;

/// The generator tries every change of one to this many inputs at each step.
const MOST_CHANGES: usize = 3;

/// The level of every net, by name.
pub type Levels = BTreeMap<String, bool>;

fn full_adder(a: bool, b: bool, c: bool) -> (bool, bool) {
    (a ^ b ^ c, (a & b) | (c & (a | b)))
}

/// The slice's outputs from the levels of its ports, as (port, level).
pub fn slice(function: Function, level: impl Fn(&str) -> bool) -> [(&'static str, bool); 2] {
    match function {
        Function::FullAdder => {
            let (sum, carry) = full_adder(level("X"), level("Y"), level("CI"));
            [("S", sum), ("CO", carry)]
        }
        Function::Ama2 => [("S", level("CI") & (!level("X") | level("Y"))), ("CO", level("X"))],
        Function::AndFullAdder | Function::NandFullAdder => {
            let product = level("A") & level("B");
            let product = if function == Function::NandFullAdder { !product } else { product };
            let (sum, carry) = full_adder(product, level("SI"), level("CI"));
            [("SO", sum), ("CO", carry)]
        }
    }
}

/// The slice ports that the function reads; the others pass through.
fn read_ports(family: Family) -> &'static [&'static str] {
    match family {
        Family::Ripple => &["X", "Y", "CI"],
        Family::PartialProduct => &["A", "B", "SI", "CI"],
    }
}

/// Every slice's outputs computed once from the levels before, all at the same time.
fn round(circuit: &Circuit, levels: &Levels) -> Levels {
    let mut next = levels.clone();
    for instance in &circuit.instances {
        let level = |port: &str| levels.get(instance.net(port)).copied().unwrap_or(false);
        for (port, value) in slice(circuit.kind.function, level) {
            next.insert(instance.net(port).to_string(), value);
        }
    }
    next
}

/// The levels that the inputs settle to from the levels before, and the round in which an output of
/// the array last changed (0 where none did): the logic depth of the change, glitches included.
pub fn settle(circuit: &Circuit, before: &Levels, inputs: &[(&str, bool)]) -> (Levels, usize) {
    let mut levels = before.clone();
    for (name, value) in inputs {
        levels.insert(name.to_string(), *value);
    }
    let outputs = circuit.outputs();
    let mut last = 0;
    // an acyclic array settles within one round for each slice on its longest path
    for count in 1..=circuit.instances.len() + 1 {
        let next = round(circuit, &levels);
        if next == levels {
            return (levels, last);
        }
        if outputs.iter().any(|name| next.get(*name) != levels.get(*name)) {
            last = count;
        }
        levels = next;
    }
    panic!("{} does not settle: its netlist has a loop", circuit.name)
}

/// The inputs that reach a port that some slice reads; the others only pass through.
pub fn logic_inputs(circuit: &Circuit) -> Vec<&str> {
    let read = read_ports(circuit.kind.family);
    circuit
        .inputs()
        .into_iter()
        .filter(|name| circuit.instances.iter().any(|instance| read.iter().any(|port| instance.net(port) == *name)))
        .collect()
}

/// The settled levels with every input at 0.
pub fn at_rest(circuit: &Circuit) -> Levels {
    let zeros: Vec<(&str, bool)> = circuit.inputs().into_iter().map(|name| (name, false)).collect();
    settle(circuit, &Levels::new(), &zeros).0
}

/// What a vector list does to each output: rising and falling changes between listed vectors, and
/// the deepest change.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Coverage {
    pub rises: BTreeMap<String, usize>,
    pub falls: BTreeMap<String, usize>,
    pub depths: Vec<usize>,
}

impl Coverage {
    /// Every output and every input that reaches a slice's logic must rise and fall, so that the
    /// logic check drives each gate of the edge slices too.
    fn new(circuit: &Circuit) -> Self {
        let zero = || circuit.outputs().into_iter().chain(logic_inputs(circuit)).map(|name| (name.to_string(), 0)).collect();
        Coverage { rises: zero(), falls: zero(), depths: Vec::new() }
    }

    fn count(&mut self, before: &Levels, after: &Levels) {
        for (name, rises) in self.rises.iter_mut() {
            if !before[name] && after[name] {
                *rises += 1;
            }
        }
        for (name, falls) in self.falls.iter_mut() {
            if before[name] && !after[name] {
                *falls += 1;
            }
        }
    }

    /// The outputs and logic inputs that do not change both ways, each with the direction it lacks.
    pub fn still(&self) -> Vec<String> {
        let mut found = Vec::new();
        for (name, rises) in &self.rises {
            if *rises == 0 {
                found.push(format!("{name} never rises"));
            }
            if self.falls[name] == 0 {
                found.push(format!("{name} never falls"));
            }
        }
        found
    }

    fn missing(&self) -> usize {
        self.rises.values().chain(self.falls.values()).filter(|count| **count == 0).count()
    }
}

/// A vector as signoff reads one: words PIN=0 or PIN=1, apart by spaces or commas, applied to the
/// levels of the vector before; every input starts at 0.
fn parse(circuit: &Circuit, row: &str, at: usize) -> Result<Vec<(String, bool)>, String> {
    if row.starts_with('?') {
        return Err(format!("{}: vector {at} ({row:?}) is marked ?, which the logic check does not judge", circuit.name));
    }
    let inputs = circuit.inputs();
    let mut found = Vec::new();
    for word in row.replace(',', " ").split_whitespace() {
        let (pin, level) = word.split_once('=').unwrap_or((word, ""));
        let level = match level {
            "0" => false,
            "1" => true,
            _ => return Err(format!("{}: vector {at} holds {word:?}; write PIN=0 or PIN=1", circuit.name)),
        };
        if !inputs.contains(&pin) {
            return Err(format!("{}: vector {at} holds {word:?}, and {pin} is no input of the array", circuit.name));
        }
        found.push((pin.to_string(), level));
    }
    Ok(found)
}

/// Judge a vector list: at most 16 vectors, each well formed, and between consecutive vectors every
/// output rises once and falls once at least. The first vector is where the check starts, so its
/// own change from 0 does not count.
pub fn check(circuit: &Circuit, rows: &[String]) -> Result<Coverage, String> {
    if rows.len() > MOST_VECTORS {
        return Err(format!("{}: {} vectors, where the logic check takes at most {MOST_VECTORS}", circuit.name, rows.len()));
    }
    if rows.len() < 2 {
        return Err(format!("{}: {} vectors cannot change an output", circuit.name, rows.len()));
    }
    let mut coverage = Coverage::new(circuit);
    let mut levels = at_rest(circuit);
    for (at, row) in rows.iter().enumerate() {
        let changes = parse(circuit, row, at)?;
        let changes: Vec<(&str, bool)> = changes.iter().map(|(pin, level)| (pin.as_str(), *level)).collect();
        let (after, depth) = settle(circuit, &levels, &changes);
        if at > 0 {
            coverage.count(&levels, &after);
            coverage.depths.push(depth);
        }
        levels = after;
    }
    let still = coverage.still();
    if !still.is_empty() {
        return Err(format!("{}: over {} vectors {}", circuit.name, rows.len(), still.join(", ")));
    }
    Ok(coverage)
}

/// Every set of one to `most` indices below `count`, smaller sets first, each in ascending order.
fn changes(count: usize, most: usize) -> Vec<Vec<usize>> {
    let mut found: Vec<Vec<usize>> = Vec::new();
    let mut last: Vec<Vec<usize>> = vec![Vec::new()];
    for _ in 0..most {
        let longer: Vec<Vec<usize>> = last
            .iter()
            .flat_map(|set| {
                let start = set.last().map_or(0, |index| index + 1);
                (start..count).map(move |index| {
                    let mut grown = set.clone();
                    grown.push(index);
                    grown
                })
            })
            .collect();
        found.extend(longer.iter().cloned());
        last = longer;
    }
    found
}

/// The vector list: the first vector holds every input at 0; each next one changes one to three
/// logic inputs, chosen for the most output changes not yet seen, then for the deepest change, then
/// for the first in order; the list ends once every output has risen and fallen.
pub fn generate(circuit: &Circuit) -> Result<Vec<String>, String> {
    let inputs = logic_inputs(circuit);
    let first: Vec<String> = circuit.inputs().iter().map(|name| format!("{name}=0")).collect();
    let mut rows = vec![first.join(" ")];
    let mut levels = at_rest(circuit);
    let mut coverage = Coverage::new(circuit);
    let candidates = changes(inputs.len(), MOST_CHANGES);
    while coverage.missing() > 0 {
        if rows.len() == MOST_VECTORS {
            return Err(format!("{}: {MOST_VECTORS} vectors leave {}", circuit.name, coverage.still().join(", ")));
        }
        let mut best: Option<(usize, usize, Vec<(&str, bool)>, Levels)> = None;
        for set in &candidates {
            let flips: Vec<(&str, bool)> = set.iter().map(|&index| (inputs[index], !levels[inputs[index]])).collect();
            let (after, depth) = settle(circuit, &levels, &flips);
            let mut trial = coverage.clone();
            trial.count(&levels, &after);
            let gained = coverage.missing() - trial.missing();
            if best.as_ref().map_or(true, |(most, deepest, _, _)| (gained, depth) > (*most, *deepest)) {
                best = Some((gained, depth, flips, after));
            }
        }
        let Some((_, depth, flips, after)) = best.filter(|(gained, _, _, _)| *gained > 0) else {
            return Err(format!("{}: no change of up to {MOST_CHANGES} inputs makes {}", circuit.name, coverage.still().join(", ")));
        };
        coverage.count(&levels, &after);
        coverage.depths.push(depth);
        let words: Vec<String> = flips.iter().map(|(name, level)| format!("{name}={}", u8::from(*level))).collect();
        rows.push(words.join(" "));
        levels = after;
    }
    Ok(rows)
}

/// One state of a settling bench: every input's level, every output's settled level, and whether
/// the change into it is timed.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Step {
    pub inputs: Vec<(String, bool)>,
    pub outputs: Vec<(String, bool)>,
    pub timed: bool,
    pub depth: usize,
}

/// States of the other logic inputs that are tried for each input: all of them up to this many,
/// else this many drawn with a fixed seed.
const MOST_STATES: usize = 4096;

/// A fixed sequence of states, drawn by a linear congruential generator.
fn drawn_states(bits: usize, count: usize) -> Vec<u64> {
    if bits < 64 && (1u64 << bits) as usize <= count {
        return (0..1u64 << bits).collect();
    }
    let mut seed: u64 = 0x2545_f491_4f6c_dd1d;
    (0..count)
        .map(|_| {
            seed = seed.wrapping_mul(6_364_136_223_846_793_005).wrapping_add(1_442_695_040_888_963_407);
            (seed >> 11) & ((1u64 << bits.min(53)) - 1)
        })
        .collect()
}

/// The states that a settling bench applies: every input at 0, the vector list, and for each logic
/// input the state of the others in which its rise and fall make the deepest change, then the rise
/// and the fall. Ties go to the first state in order.
pub fn steps(circuit: &Circuit) -> Result<Vec<Step>, String> {
    let inputs = circuit.inputs();
    let logic = logic_inputs(circuit);
    let outputs = circuit.outputs();
    let mut found = Vec::new();
    let mut levels = at_rest(circuit);
    let mut push = |levels: &Levels, timed: bool, depth: usize| {
        found.push(Step {
            inputs: inputs.iter().map(|name| (name.to_string(), levels[*name])).collect(),
            outputs: outputs.iter().map(|name| (name.to_string(), levels[*name])).collect(),
            timed,
            depth,
        })
    };
    push(&levels, false, 0);
    for (at, row) in generate(circuit)?.iter().enumerate().skip(1) {
        let changes = parse(circuit, row, at)?;
        let changes: Vec<(&str, bool)> = changes.iter().map(|(pin, level)| (pin.as_str(), *level)).collect();
        let (after, depth) = settle(circuit, &levels, &changes);
        push(&after, true, depth);
        levels = after;
    }
    for (index, input) in logic.iter().enumerate() {
        let others: Vec<&str> = logic.iter().enumerate().filter(|(other, _)| *other != index).map(|(_, name)| *name).collect();
        let mut best: Option<(usize, Levels)> = None;
        for state in drawn_states(others.len(), MOST_STATES) {
            let assigned: Vec<(&str, bool)> = inputs.iter().map(|name| (*name, others.iter().position(|other| other == name).is_some_and(|bit| state >> bit & 1 == 1))).collect();
            let start = settle(circuit, &levels, &assigned).0;
            let (high, rise) = settle(circuit, &start, &[(input, true)]);
            let (_, fall) = settle(circuit, &high, &[(input, false)]);
            if best.as_ref().map_or(true, |(deepest, _)| rise.max(fall) > *deepest) {
                best = Some((rise.max(fall), start));
            }
        }
        let (_, start) = best.ok_or_else(|| format!("{}: no state was tried for {input}", circuit.name))?;
        push(&start, false, 0);
        let (high, rise) = settle(circuit, &start, &[(input, true)]);
        push(&high, true, rise);
        let (low, fall) = settle(circuit, &high, &[(input, false)]);
        push(&low, true, fall);
        levels = low;
    }
    Ok(found)
}

/// The list as a TOML array, one vector on each line.
pub fn toml_list(rows: &[String]) -> String {
    let lines: Vec<String> = rows.iter().map(|row| format!("  \"{row}\",")).collect();
    format!("vectors = [\n{}\n]\n", lines.join("\n"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arrays::{circuit, kind_of, Kind, KINDS};

    fn array(slice: &str) -> Circuit {
        circuit::build(kind_of(slice).unwrap())
    }

    /// The settled levels of the named inputs set to 1, the others 0.
    fn levels(circuit: &Circuit, ones: &[&str]) -> Levels {
        let inputs: Vec<(&str, bool)> = circuit.inputs().into_iter().map(|name| (name, ones.contains(&name))).collect();
        settle(circuit, &at_rest(circuit), &inputs).0
    }

    fn number(levels: &Levels, stem: &str, names: &[usize]) -> usize {
        names.iter().enumerate().map(|(bit, index)| usize::from(levels[&format!("{stem}{index}")]) << bit).sum()
    }

    #[test]
    fn the_slice_functions_by_truth_table() {
        for bits in 0..8u8 {
            let (x, y, ci) = (bits & 4 != 0, bits & 2 != 0, bits & 1 != 0);
            let level = |port: &str| match port {
                "X" => x,
                "Y" => y,
                "CI" => ci,
                other => panic!("{other}"),
            };
            let count = u8::from(x) + u8::from(y) + u8::from(ci);
            assert_eq!(slice(Function::FullAdder, level), [("S", count % 2 == 1), ("CO", count >= 2)], "{bits:03b}");
            // AMA2 gives a sum of 1 only for X Y CI = 001, 011 and 111
            assert_eq!(slice(Function::Ama2, level), [("S", matches!(bits, 0b001 | 0b011 | 0b111)), ("CO", x)], "{bits:03b}");
        }
        for bits in 0..16u8 {
            let (a, b, si, ci) = (bits & 8 != 0, bits & 4 != 0, bits & 2 != 0, bits & 1 != 0);
            let level = |port: &str| match port {
                "A" => a,
                "B" => b,
                "SI" => si,
                "CI" => ci,
                other => panic!("{other}"),
            };
            for (function, product) in [(Function::AndFullAdder, a & b), (Function::NandFullAdder, !(a & b))] {
                let count = u8::from(product) + u8::from(si) + u8::from(ci);
                assert_eq!(slice(function, level), [("SO", count % 2 == 1), ("CO", count >= 2)], "{function:?} {bits:04b}");
            }
        }
    }

    #[test]
    fn each_row_of_the_mirror_array_adds_x_to_the_row_above() {
        // columns from the left, the least significant on the right: bit k is column 3 - k
        let circuit = array("FA_MIRROR");
        let bits = [3, 2, 1, 0];
        for (x, y, carries) in [(5usize, 9usize, 0usize), (15, 15, 15), (7, 0, 1), (0, 6, 8), (9, 3, 5)] {
            let mut ones = Vec::new();
            let names: Vec<String> = (0..4)
                .flat_map(|bit| [(x, "X", bits[bit]), (y, "Y", bits[bit])].into_iter().filter(move |(value, _, _)| value >> bit & 1 == 1).map(|(_, stem, column)| format!("{stem}{column}")))
                .chain((0..4).filter(|row| carries >> row & 1 == 1).map(|row| format!("CI{row}")))
                .collect();
            ones.extend(names.iter().map(String::as_str));
            let settled = levels(&circuit, &ones);
            let mut sum = y;
            let mut carry_out = 0;
            for row in 0..4 {
                sum += x + (carries >> row & 1);
                carry_out |= (sum >> 4 & 1) << row;
                sum &= 15;
            }
            assert_eq!(number(&settled, "S", &bits), sum, "x {x} y {y} carries {carries:04b}");
            assert_eq!(number(&settled, "CO", &[0, 1, 2, 3]), carry_out, "x {x} y {y} carries {carries:04b}");
        }
    }

    #[test]
    fn the_partial_product_array_adds_its_products_along_the_diagonals() {
        // with every SI, SD and CI at 0, the AND array holds the products A_j B_i, and the sums of
        // the bottom row and the last column form the product's bits
        let circuit = array("PP_AND_FA");
        let settled = levels(&circuit, &["A3", "B0", "B1"]);
        // A3 is the least significant column; B0 and B1 put it in rows 0 and 1
        assert!(settled["SO0"], "the product A3 B0 leaves row 0 on the right");
        assert!(settled["SO1"], "A3 B1 plus the SI from row 0's column 2, which is 0");
        assert!(!settled["CO3"]);
        let settled = levels(&circuit, &[]);
        assert!(circuit.outputs().iter().all(|name| !settled[*name]));
        // the NAND array with every A at 0 holds a product of 1 in every slice
        let settled = levels(&array("PP_NAND_FA"), &[]);
        assert!(settled["SO0"] && !settled["CO0"]);
    }

    #[test]
    fn the_depth_of_a_full_ripple_is_the_slices_on_its_path() {
        let circuit = array("FA_MIRROR");
        // X = 0101 and Y = 1010 propagate in row 0, so CI0 ripples through four slices to CO0
        let before = levels(&circuit, &["X1", "X3", "Y0", "Y2"]);
        let (after, depth) = settle(&circuit, &before, &[("CI0", true)]);
        assert!(after["CO0"]);
        assert!(depth >= 4, "depth {depth}");
        let (_, depth) = settle(&circuit, &before, &[("A0", true)]);
        assert_eq!(depth, 0, "A passes through");
    }

    #[test]
    fn a_passes_through_and_is_no_logic_input_of_the_ripple_array() {
        let mirror = array("FA_MIRROR");
        let inputs = logic_inputs(&mirror);
        assert_eq!(inputs.len(), 12);
        assert!(!inputs.iter().any(|name| name.starts_with('A')));
        // SD3 only passes down the left column to the bottom edge
        let product = array("PP_AND_FA");
        let inputs = logic_inputs(&product);
        assert_eq!(inputs.len(), 19);
        assert!(!inputs.contains(&"SD3"));
    }

    #[test]
    fn the_generated_lists_pass_their_own_check_for_every_kind() {
        for kind in KINDS {
            let circuit = circuit::build(*kind);
            let rows = generate(&circuit).unwrap_or_else(|error| panic!("{error}"));
            assert!(rows.len() <= MOST_VECTORS);
            let coverage = check(&circuit, &rows).unwrap_or_else(|error| panic!("{error}"));
            assert!(coverage.still().is_empty());
            assert_eq!(generate(&circuit).unwrap(), rows, "{}: the generator is not deterministic", circuit.name);
        }
    }

    fn mirror_rows() -> (Circuit, Vec<String>) {
        let circuit = array("FA_MIRROR");
        let rows = generate(&circuit).unwrap();
        (circuit, rows)
    }

    #[test]
    fn a_list_that_leaves_an_output_still_fails() {
        let (circuit, rows) = mirror_rows();
        // each output in turn held still: the vectors after the first that change it are dropped
        // where a vector of inputs that never reach it would be left
        let only_y: Vec<String> = vec![rows[0].clone(), "Y3=1".into(), "Y3=0".into()];
        let error = check(&circuit, &only_y).unwrap_err();
        assert!(error.contains("CO0 never rises") && error.contains("S0 never rises"), "{error}");
        assert!(!error.contains("S3 never"), "{error}");
        // one direction missing
        let error = check(&circuit, &[rows[0].clone(), "Y3=1".into()]).unwrap_err();
        assert!(error.contains("S3 never falls") && !error.contains("S3 never rises"), "{error}");
        // the last vector dropped from the generated list
        let error = check(&circuit, &rows[..rows.len() - 1]).unwrap_err();
        assert!(error.contains("never"), "{error}");
    }

    #[test]
    fn a_list_that_moves_every_output_but_leaves_a_logic_input_still_fails() {
        // every output of ARR4X4_PP_AND_FA rises and falls over these vectors, but A and B never move,
        // so the partial-product gates would never be driven
        let circuit = array("PP_AND_FA");
        let rows: Vec<String> = [
            "A0=0 A1=0 A2=0 A3=0 B0=0 B1=0 B2=0 B3=0 CI0=0 CI1=0 CI2=0 CI3=0 SI0=0 SI1=0 SI2=0 SI3=0 SD0=0 SD1=0 SD2=0 SD3=0",
            "CI0=1 CI1=1 CI2=1",
            "CI3=1 SI2=1 SD1=1",
            "CI2=0 SI3=1 SD1=0",
            "CI2=1 SD0=1 SD2=1",
            "SI0=1 SD1=1",
            "CI0=0 SI1=1",
            "CI0=1",
        ]
        .iter()
        .map(|row| row.to_string())
        .collect();
        let error = check(&circuit, &rows).unwrap_err();
        assert!(error.contains("A0 never rises") && error.contains("B3 never falls"), "{error}");
        assert!(!error.contains("CO") && !error.contains("SO") && !error.contains("SB"), "{error}");
    }

    #[test]
    fn seventeen_vectors_fail_and_sixteen_pass() {
        let (circuit, rows) = mirror_rows();
        let mut padded = rows.clone();
        while padded.len() < MOST_VECTORS {
            padded.push("A0=1".into());
        }
        assert!(check(&circuit, &padded).is_ok());
        padded.push("A0=0".into());
        let error = check(&circuit, &padded).unwrap_err();
        assert!(error.contains("17 vectors"), "{error}");
    }

    #[test]
    fn a_garbled_vector_fails() {
        let (circuit, rows) = mirror_rows();
        for (garbled, says) in [("X9=1", "no input"), ("X0=2", "write PIN=0"), ("X0", "write PIN=0"), ("S0=1", "no input"), ("?X0=1", "marked ?"), ("X0=1;", "write PIN=0")] {
            let mut bad = rows.clone();
            bad.insert(1, garbled.to_string());
            let error = check(&circuit, &bad).unwrap_err();
            assert!(error.contains(says), "{garbled}: {error}");
        }
        assert!(check(&circuit, &rows[..1]).unwrap_err().contains("1 vectors"));
        assert!(check(&circuit, &[]).is_err());
    }

    #[test]
    fn commas_part_words_as_signoff_reads_them() {
        let (circuit, rows) = mirror_rows();
        let commas: Vec<String> = rows.iter().map(|row| row.replace(' ', ",")).collect();
        assert_eq!(check(&circuit, &commas), check(&circuit, &rows));
    }

    #[test]
    fn the_settling_steps_time_every_logic_input_both_ways_at_its_deepest() {
        let circuit = array("FA_MIRROR");
        let steps = steps(&circuit).unwrap();
        let rows = generate(&circuit).unwrap();
        assert_eq!(steps.len(), rows.len() + 3 * 12);
        assert!(!steps[0].timed && steps[0].inputs.iter().all(|(_, level)| !level));
        // each step's outputs are the model's for its inputs
        for step in &steps {
            let assigned: Vec<(&str, bool)> = step.inputs.iter().map(|(name, level)| (name.as_str(), *level)).collect();
            let settled = settle(&circuit, &at_rest(&circuit), &assigned).0;
            assert!(step.outputs.iter().all(|(name, level)| settled[name] == *level));
        }
        // every timed step past the vector list changes one input, and a ripple input reaches depth 7
        for pair in steps[rows.len()..].windows(2).filter(|pair| pair[1].timed) {
            let changed = pair[0].inputs.iter().zip(&pair[1].inputs).filter(|(a, b)| a.1 != b.1).count();
            assert_eq!(changed, 1);
        }
        assert_eq!(steps.iter().map(|step| step.depth).max(), Some(7));
    }

    #[test]
    fn drawn_states_are_all_states_when_few_and_fixed_when_many() {
        assert_eq!(drawn_states(3, 4096), (0..8).collect::<Vec<u64>>());
        let many = drawn_states(18, 4096);
        assert_eq!(many.len(), 4096);
        assert_eq!(many, drawn_states(18, 4096));
        assert!(many.iter().all(|state| *state < 1 << 18));
    }

    #[test]
    fn change_sets_are_listed_smallest_first() {
        assert_eq!(changes(3, 2), vec![vec![0], vec![1], vec![2], vec![0, 1], vec![0, 2], vec![1, 2]]);
        assert_eq!(changes(19, 3).len(), 19 + 171 + 969);
    }

    /// The [[cell]] entries of the sign-off configuration that are arrays: name, ports and vectors.
    fn configured() -> Vec<(Kind, String, Vec<String>, f64)> {
        let text = include_str!("../../../../signoff/tunedslice.toml");
        let table: toml::Table = text.parse().expect("signoff/tunedslice.toml parses");
        let cells = table["cell"].as_array().expect("[[cell]] entries");
        cells
            .iter()
            .filter_map(|cell| {
                let name = cell["name"].as_str()?;
                let kind = crate::arrays::kind_of_array(name)?;
                let strings = |key: &str| cell.get(key).and_then(|value| value.as_array()).map(|list| list.iter().map(|one| one.as_str().unwrap().to_string()).collect()).unwrap_or_default();
                let step = cell.get("step_ns").and_then(|value| value.as_float().or(value.as_integer().map(|one| one as f64))).unwrap_or(0.0);
                Some((kind, cell["ports"].as_str().unwrap().to_string(), strings("vectors"), step))
            })
            .collect()
    }

    #[test]
    fn the_configured_arrays_carry_the_generated_vectors_and_their_ports() {
        let found = configured();
        assert!(found.iter().any(|(kind, _, _, _)| kind.slice == "FA_MIRROR"), "ARR4X4_FA_MIRROR has no [[cell]] entry");
        for (kind, ports, rows, step) in found {
            let circuit = circuit::build(kind);
            check(&circuit, &rows).unwrap_or_else(|error| panic!("signoff/tunedslice.toml: {error}"));
            assert_eq!(rows, generate(&circuit).unwrap(), "{}: the configured vectors are not the generator's; run slicegen vectors {}", circuit.name, circuit.name);
            let names: Vec<&str> = circuit.ports.iter().map(|port| port.name.as_str()).collect();
            assert_eq!(ports, names.join(" "), "{}: ports", circuit.name);
            assert!(step > 0.0, "{} has no step_ns", circuit.name);
        }
    }

    /// The most that each array's settle row allows, from the [[spec]] entries named ARRAY_settle.
    fn settle_limits() -> Vec<(String, f64)> {
        let table: toml::Table = include_str!("../../../../signoff/tunedslice.toml").parse().expect("signoff/tunedslice.toml parses");
        let rows = table["spec"].as_array().expect("[[spec]] entries");
        rows.iter()
            .filter_map(|row| {
                let array = row["name"].as_str()?.strip_suffix("_settle")?.to_string();
                let most = row.get("max").and_then(|value| value.as_float().or(value.as_integer().map(|one| one as f64)))?;
                Some((array, most))
            })
            .collect()
    }

    #[test]
    fn every_array_steps_one_and_a_half_times_its_settling_limit() {
        let limits = settle_limits();
        let arrays = configured();
        assert!(!arrays.is_empty());
        for (kind, _, _, step) in arrays {
            let name = kind.array_name();
            let most = limits.iter().find(|(array, _)| *array == name).map(|(_, most)| *most).unwrap_or_else(|| panic!("{name} has no settle row"));
            assert!(step >= 1.5 * most, "{name}: step_ns = {step} is under 1.5 times its settle row's {most} ns");
        }
    }
}
