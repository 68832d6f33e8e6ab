//! A walk over the input cube of a three-input cell that flips one input at each step and takes
//! every single-input change in both directions exactly once (an Euler circuit of the directed cube).

/// Input states are numbers of three bits: X is bit 2, Y bit 1 and CI bit 0.
pub const INPUTS: [&str; 3] = ["CI", "Y", "X"];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Step {
    pub from: u8,
    pub input: usize,
}

impl Step {
    pub fn to(&self) -> u8 {
        self.from ^ (1 << self.input)
    }

    pub fn rising(&self) -> bool {
        self.from & (1 << self.input) == 0
    }

    pub fn describe(&self) -> String {
        format!("{} {} from X={} Y={} CI={}", INPUTS[self.input], if self.rising() { "rising" } else { "falling" }, self.from >> 2 & 1, self.from >> 1 & 1, self.from & 1)
    }
}

/// The 24 steps from state 000, back to 000. Hierholzer's construction, taking the lowest
/// untried input first, so the tour is the same on every run.
pub fn tour() -> Vec<Step> {
    let mut used = [[false; 3]; 8];
    let mut stack: Vec<u8> = vec![0];
    let mut circuit: Vec<u8> = Vec::new();
    while let Some(&state) = stack.last() {
        match (0..3).find(|&input| !used[state as usize][input]) {
            Some(input) => {
                used[state as usize][input] = true;
                stack.push(state ^ (1 << input));
            }
            None => circuit.push(stack.pop().unwrap()),
        }
    }
    circuit.reverse();
    circuit.windows(2).map(|pair| Step { from: pair[0], input: (pair[0] ^ pair[1]).trailing_zeros() as usize }).collect()
}

/// Sum and carry of a full adder for a state.
pub fn full_adder(state: u8) -> (bool, bool) {
    let ones = state.count_ones();
    (ones % 2 == 1, ones >= 2)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_directed_edge_once_and_back_to_the_start() {
        let steps = tour();
        assert_eq!(steps.len(), 24);
        let mut seen = [[0; 3]; 8];
        for (index, step) in steps.iter().enumerate() {
            seen[step.from as usize][step.input] += 1;
            if let Some(next) = steps.get(index + 1) {
                assert_eq!(next.from, step.to(), "step {index} does not lead to the next");
            }
        }
        assert!(seen.iter().flatten().all(|&count| count == 1), "{seen:?}");
        assert_eq!(steps[0].from, 0);
        assert_eq!(steps[23].to(), 0);
    }

    #[test]
    fn each_input_rises_four_times() {
        let steps = tour();
        for input in 0..3 {
            assert_eq!(steps.iter().filter(|step| step.input == input && step.rising()).count(), 4);
            assert_eq!(steps.iter().filter(|step| step.input == input && !step.rising()).count(), 4);
        }
    }

    #[test]
    fn truth_table() {
        let table: Vec<(bool, bool)> = (0..8).map(full_adder).collect();
        let expected = [(false, false), (true, false), (true, false), (false, true), (true, false), (false, true), (false, true), (true, true)];
        assert_eq!(table, expected);
    }

    #[test]
    fn steps_describe_their_input() {
        let step = Step { from: 0b101, input: 1 };
        assert_eq!(step.describe(), "Y rising from X=1 Y=0 CI=1");
        assert_eq!(step.to(), 0b111);
        assert!(!Step { from: 0b111, input: 2 }.rising());
    }
}
