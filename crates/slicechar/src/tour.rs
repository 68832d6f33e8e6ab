//! A walk over the input cube of a cell that flips one input at each step and takes every
//! single-input change in both directions exactly once (an Euler circuit of the directed cube).

/// Input states are numbers with one bit for each input. The benches name the inputs by bit,
/// bit 0 first.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Step {
    pub from: u8,
    pub input: usize,
}

/// The most inputs that a state of eight bits can hold, with room for the shift past the last.
pub const MOST_INPUTS: usize = 7;

impl Step {
    pub fn to(&self) -> u8 {
        self.from ^ (1 << self.input)
    }

    pub fn rising(&self) -> bool {
        self.from & (1 << self.input) == 0
    }

    /// The step with the inputs named by bit, e.g. "CI rising from X=0 Y=1 CI=0" for X, Y, CI on bits 2, 1, 0.
    pub fn describe(&self, inputs: &[&str]) -> String {
        let levels: Vec<String> = (0..inputs.len()).rev().map(|bit| format!("{}={}", inputs[bit], self.from >> bit & 1)).collect();
        format!("{} {} from {}", inputs[self.input], if self.rising() { "rising" } else { "falling" }, levels.join(" "))
    }
}

/// The count x 2^count steps over `count` inputs, from state 0 back to 0. Hierholzer's
/// construction, taking the lowest untried input first, so the tour is the same on every run.
pub fn tour(count: usize) -> Vec<Step> {
    assert!((1..=MOST_INPUTS).contains(&count), "a tour over {count} inputs");
    let mut used = vec![vec![false; count]; 1 << count];
    let mut stack: Vec<u8> = vec![0];
    let mut circuit: Vec<u8> = Vec::new();
    while let Some(&state) = stack.last() {
        match (0..count).find(|&input| !used[state as usize][input]) {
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

#[cfg(test)]
mod tests {
    use super::*;

    /// Every directed edge of the cube once, each step leading to the next, from 0 back to 0.
    fn check_tour(count: usize) {
        let steps = tour(count);
        assert_eq!(steps.len(), count << count);
        let mut seen = vec![vec![0; count]; 1 << count];
        for (index, step) in steps.iter().enumerate() {
            assert!(step.input < count && (step.from as usize) < 1 << count, "step {index}: {step:?}");
            seen[step.from as usize][step.input] += 1;
            if let Some(next) = steps.get(index + 1) {
                assert_eq!(next.from, step.to(), "step {index} of {count} inputs does not lead to the next");
            }
        }
        assert!(seen.iter().flatten().all(|&count| count == 1), "{seen:?}");
        assert_eq!(steps[0].from, 0);
        assert_eq!(steps.last().unwrap().to(), 0);
    }

    #[test]
    fn every_directed_edge_once_and_back_to_the_start() {
        check_tour(3);
        assert_eq!(tour(3).len(), 24);
    }

    #[test]
    fn four_inputs_take_64_steps_with_every_change_once() {
        check_tour(4);
        let steps = tour(4);
        assert_eq!(steps.len(), 64);

        // every pair of state and input, in both directions, exactly once
        let mut changes: Vec<(u8, u8)> = steps.iter().map(|step| (step.from, step.to())).collect();
        changes.sort();
        let mut expected: Vec<(u8, u8)> = (0..16u8).flat_map(|state| (0..4).map(move |input| (state, state ^ 1 << input))).collect();
        expected.sort();
        assert_eq!(changes, expected);
    }

    #[test]
    fn other_counts_of_inputs() {
        for count in [1, 2, 5, MOST_INPUTS] {
            check_tour(count);
        }
    }

    #[test]
    #[should_panic(expected = "a tour over 8 inputs")]
    fn more_inputs_than_a_state_holds() {
        tour(MOST_INPUTS + 1);
    }

    #[test]
    fn each_input_rises_and_falls_equally() {
        for (count, each) in [(3, 4), (4, 8)] {
            let steps = tour(count);
            for input in 0..count {
                assert_eq!(steps.iter().filter(|step| step.input == input && step.rising()).count(), each);
                assert_eq!(steps.iter().filter(|step| step.input == input && !step.rising()).count(), each);
            }
        }
    }

    #[test]
    fn steps_describe_their_input() {
        let step = Step { from: 0b101, input: 1 };
        assert_eq!(step.describe(&["CI", "Y", "X"]), "Y rising from X=1 Y=0 CI=1");
        assert_eq!(step.to(), 0b111);
        assert!(!Step { from: 0b111, input: 2 }.rising());
        let step = Step { from: 0b1001, input: 3 };
        assert_eq!(step.describe(&["CI", "SI", "B", "A"]), "A falling from A=1 B=0 SI=0 CI=1");
    }
}
