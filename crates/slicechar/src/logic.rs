//! The timing arcs of a function: which input moves which output in which sense, in which side
//! states, and the `when` condition of each sense. Also a reader of Liberty's Boolean expressions,
//! by which the tests hold every written function and condition to the truth table.

use crate::function::Function;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    /// the output moves with the input
    Positive,
    /// the output moves against the input
    Negative,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }

    /// A short name for run folders and figures.
    pub fn tag(self) -> &'static str {
        match self {
            Sense::Positive => "pos",
            Sense::Negative => "neg",
        }
    }
}

/// One sense of one input's effect on one output.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Arc {
    /// the input's bit in the function's state
    pub pin: usize,
    /// the output's index in the interface
    pub output: usize,
    pub sense: Sense,
    /// every input state, with the pin's bit clear, in which the pin moves the output in this sense
    pub states: Vec<u8>,
}

/// Every arc from one input to one output: one for a unate pair, two (positive first) for a
/// non-unate one.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pair {
    pub pin: usize,
    pub output: usize,
    pub arcs: Vec<Arc>,
}

impl Pair {
    pub fn unate(&self) -> bool {
        self.arcs.len() == 1
    }
}

/// The inputs' bits in Liberty's order: the interface lists them from bit 0, so the last comes first.
pub fn liberty_order(function: &Function) -> Vec<usize> {
    (0..function.interface.inputs.len()).rev().collect()
}

/// The pairs of a function, by output and then by input in Liberty's order. An input that never
/// moves an output has no pair with it.
pub fn pairs(function: &Function) -> Vec<Pair> {
    let count = function.interface.inputs.len();
    let mut pairs = Vec::new();
    for output in 0..function.interface.outputs.len() {
        for pin in liberty_order(function) {
            let bit = 1u8 << pin;
            let (mut positive, mut negative) = (Vec::new(), Vec::new());
            for state in (0..1u8 << count).filter(|state| state & bit == 0) {
                let (low, high) = ((function.outputs)(state)[output], (function.outputs)(state | bit)[output]);
                match (low, high) {
                    (false, true) => positive.push(state),
                    (true, false) => negative.push(state),
                    _ => {}
                }
            }
            let arcs: Vec<Arc> = [(Sense::Positive, positive), (Sense::Negative, negative)]
                .into_iter()
                .filter(|(_, states)| !states.is_empty())
                .map(|(sense, states)| Arc { pin, output, sense, states })
                .collect();
            if !arcs.is_empty() {
                pairs.push(Pair { pin, output, arcs });
            }
        }
    }
    pairs
}

/// The condition over the side inputs under which an arc holds, as a sum of prime implicants,
/// each a product of literals in Liberty's input order, for example `(!Y&!CI)|(Y&CI)`.
pub fn when(function: &Function, arc: &Arc) -> String {
    let names = function.interface.inputs;
    let side: Vec<usize> = liberty_order(function).into_iter().filter(|&bit| bit != arc.pin).collect();
    let inside = |state: u8| arc.states.contains(&(state & !(1 << arc.pin)));

    // a cube gives each side input 0, 1 or 2 (either)
    let cubes: Vec<Vec<u8>> = (0..3usize.pow(side.len() as u32))
        .map(|mut code| {
            (0..side.len())
                .map(|_| {
                    let digit = (code % 3) as u8;
                    code /= 3;
                    digit
                })
                .collect()
        })
        .collect();
    let minterms = |cube: &Vec<u8>| -> Vec<u8> {
        let mut states = vec![0u8];
        for (&bit, &value) in side.iter().zip(cube) {
            states = match value {
                0 => states,
                1 => states.iter().map(|state| state | 1 << bit).collect(),
                _ => states.iter().flat_map(|&state| [state, state | 1 << bit]).collect(),
            };
        }
        states
    };
    let within = |inner: &Vec<u8>, outer: &Vec<u8>| inner.iter().zip(outer).all(|(&one, &other)| other == 2 || one == other);
    let implicants: Vec<&Vec<u8>> = cubes.iter().filter(|cube| minterms(cube).into_iter().all(inside)).collect();
    let primes: Vec<&Vec<u8>> = implicants.iter().copied().filter(|cube| !implicants.iter().any(|other| other != cube && within(cube, other))).collect();

    let mut uncovered: Vec<u8> = arc.states.clone();
    let mut chosen: Vec<&Vec<u8>> = Vec::new();
    while !uncovered.is_empty() {
        let covers = |cube: &Vec<u8>| minterms(cube).iter().filter(|state| uncovered.contains(state)).count();
        let best = primes.iter().copied().fold(None::<&Vec<u8>>, |best, cube| match best {
            Some(held) if covers(held) >= covers(cube) => Some(held),
            _ => Some(cube),
        });
        let best = best.expect("every state of an arc lies in a prime implicant");
        uncovered.retain(|state| !minterms(best).contains(state));
        chosen.push(best);
    }
    // in the order of the side inputs' first literal, so that the text does not follow the search
    chosen.sort_by_key(|cube| cube.iter().map(|&value| match value { 1 => 0, 0 => 1, _ => 2 }).collect::<Vec<_>>());

    let terms: Vec<String> = chosen
        .iter()
        .map(|cube| {
            let literals: Vec<String> = side
                .iter()
                .zip(cube.iter())
                .filter(|(_, &value)| value != 2)
                .map(|(&bit, &value)| format!("{}{}", if value == 0 { "!" } else { "" }, names[bit]))
                .collect();
            if literals.is_empty() {
                "1".to_string()
            } else if literals.len() == 1 || chosen.len() == 1 {
                literals.join("&")
            } else {
                format!("({})", literals.join("&"))
            }
        })
        .collect();
    terms.join("|")
}

/// A Boolean expression of Liberty: names, 0 and 1, `!`, and `&`, `|` and `^`. Operators of
/// different kinds may not stand side by side without parentheses, so that no reader's order of
/// precedence can change what a written expression means.
#[derive(Clone, Debug, PartialEq)]
pub enum Expression {
    Constant(bool),
    Name(String),
    Not(Box<Expression>),
    And(Vec<Expression>),
    Or(Vec<Expression>),
    Xor(Vec<Expression>),
}

struct Reader<'a> {
    text: &'a str,
    chars: Vec<char>,
    at: usize,
}

impl Reader<'_> {
    fn skip(&mut self) {
        while self.chars.get(self.at).is_some_and(|c| c.is_whitespace()) {
            self.at += 1;
        }
    }

    fn fail<T>(&self, what: &str) -> Result<T, String> {
        Err(format!("the expression '{}' has {what} at character {}", self.text, self.at + 1))
    }

    fn expression(&mut self) -> Result<Expression, String> {
        let first = self.operand()?;
        let mut operator: Option<char> = None;
        let mut operands = vec![first];
        loop {
            self.skip();
            let Some(&next) = self.chars.get(self.at) else { break };
            if !matches!(next, '&' | '|' | '^') {
                break;
            }
            if operator.is_some_and(|held| held != next) {
                return self.fail(&format!("'{next}' beside '{}' without parentheses", operator.unwrap()));
            }
            operator = Some(next);
            self.at += 1;
            operands.push(self.operand()?);
        }
        Ok(match operator {
            None => operands.pop().unwrap(),
            Some('&') => Expression::And(operands),
            Some('|') => Expression::Or(operands),
            _ => Expression::Xor(operands),
        })
    }

    fn operand(&mut self) -> Result<Expression, String> {
        self.skip();
        match self.chars.get(self.at).copied() {
            Some('!') => {
                self.at += 1;
                Ok(Expression::Not(Box::new(self.operand()?)))
            }
            Some('(') => {
                self.at += 1;
                let inner = self.expression()?;
                self.skip();
                if self.chars.get(self.at) != Some(&')') {
                    return self.fail("no closing parenthesis");
                }
                self.at += 1;
                Ok(inner)
            }
            Some(c) if c == '0' || c == '1' => {
                self.at += 1;
                Ok(Expression::Constant(c == '1'))
            }
            Some(c) if c.is_ascii_alphabetic() || c == '_' => {
                let start = self.at;
                while self.chars.get(self.at).is_some_and(|c| c.is_ascii_alphanumeric() || *c == '_') {
                    self.at += 1;
                }
                Ok(Expression::Name(self.chars[start..self.at].iter().collect()))
            }
            Some(c) => self.fail(&format!("'{c}' where a name or '(' belongs")),
            None => self.fail("an end where a name or '(' belongs"),
        }
    }
}

impl Expression {
    pub fn parse(text: &str) -> Result<Expression, String> {
        let mut reader = Reader { text, chars: text.chars().collect(), at: 0 };
        let expression = reader.expression()?;
        reader.skip();
        if reader.at != reader.chars.len() {
            return reader.fail("text after its end");
        }
        Ok(expression)
    }

    /// The value for the given levels of its names; a name with no level is an error.
    pub fn value(&self, level: &dyn Fn(&str) -> Option<bool>) -> Result<bool, String> {
        Ok(match self {
            Expression::Constant(value) => *value,
            Expression::Name(name) => level(name).ok_or_else(|| format!("the name {name} is no input"))?,
            Expression::Not(inner) => !inner.value(level)?,
            Expression::And(all) => all.iter().map(|one| one.value(level)).collect::<Result<Vec<_>, _>>()?.iter().all(|&v| v),
            Expression::Or(all) => all.iter().map(|one| one.value(level)).collect::<Result<Vec<_>, _>>()?.iter().any(|&v| v),
            Expression::Xor(all) => all.iter().map(|one| one.value(level)).collect::<Result<Vec<_>, _>>()?.iter().fold(false, |sum, &v| sum ^ v),
        })
    }

    /// The value in an input state of a function's interface.
    pub fn at_state(&self, function: &Function, state: u8) -> Result<bool, String> {
        let names = function.interface.inputs;
        self.value(&|name: &str| names.iter().position(|input| *input == name).map(|bit| state >> bit & 1 == 1))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::function::{AMA2, AND_FULL_ADDER, FULL_ADDER, NAND_FULL_ADDER};

    fn described(function: &Function) -> Vec<String> {
        pairs(function)
            .iter()
            .flat_map(|pair| {
                pair.arcs.iter().map(|arc| {
                    let names = function.interface;
                    format!("{}->{} {}", names.inputs[arc.pin], names.outputs[arc.output], arc.sense.tag())
                })
            })
            .collect()
    }

    #[test]
    fn the_full_adder_has_a_non_unate_sum_and_a_positive_carry() {
        assert_eq!(
            described(&FULL_ADDER),
            ["X->S pos", "X->S neg", "Y->S pos", "Y->S neg", "CI->S pos", "CI->S neg", "X->CO pos", "Y->CO pos", "CI->CO pos"]
        );
        let pairs = pairs(&FULL_ADDER);
        // X moves S up where Y and CI agree: states (bit 0 CI, bit 1 Y) 00 and 11
        assert_eq!(pairs[0].arcs[0].states, [0b000, 0b011]);
        assert_eq!(pairs[0].arcs[1].states, [0b001, 0b010]);
        assert_eq!(when(&FULL_ADDER, &pairs[0].arcs[0]), "(Y&CI)|(!Y&!CI)");
        assert_eq!(when(&FULL_ADDER, &pairs[0].arcs[1]), "(Y&!CI)|(!Y&CI)");
    }

    #[test]
    fn ama2_has_only_unate_arcs_and_no_arc_into_its_carry_but_from_x() {
        assert_eq!(described(&AMA2), ["X->S neg", "Y->S pos", "CI->S pos", "X->CO pos"]);
        let pairs = pairs(&AMA2);
        // CI moves S up unless X is high and Y low: three of the four side states
        assert_eq!(pairs[2].arcs[0].states.len(), 3);
        assert_eq!(when(&AMA2, &pairs[2].arcs[0]), "!X|Y");
        assert_eq!(when(&AMA2, &pairs[0].arcs[0]), "!Y&CI");
    }

    #[test]
    fn the_partial_product_cells_have_twelve_pairs_of_arcs() {
        for function in [&AND_FULL_ADDER, &NAND_FULL_ADDER] {
            let pairs = pairs(function);
            assert_eq!(pairs.len(), 8, "{}", function.name);
            assert_eq!(pairs.iter().map(|pair| pair.arcs.len()).sum::<usize>(), 12, "{}", function.name);
            assert!(pairs.iter().filter(|pair| pair.output == 0).all(|pair| !pair.unate()));
            assert!(pairs.iter().filter(|pair| pair.output == 1).all(Pair::unate));
        }
        // through the NAND, A and B move the carry against themselves
        let nand = pairs(&NAND_FULL_ADDER);
        assert_eq!(nand.iter().filter(|pair| pair.output == 1).map(|pair| pair.arcs[0].sense).collect::<Vec<_>>(), [Sense::Negative, Sense::Negative, Sense::Positive, Sense::Positive]);
    }

    #[test]
    fn every_condition_holds_in_exactly_the_states_of_its_arc() {
        for function in [&FULL_ADDER, &AMA2, &AND_FULL_ADDER, &NAND_FULL_ADDER] {
            for pair in pairs(function) {
                for arc in &pair.arcs {
                    let text = when(function, arc);
                    let expression = Expression::parse(&text).unwrap();
                    for state in (0..1u8 << function.interface.inputs.len()).filter(|state| state & 1 << arc.pin == 0) {
                        assert_eq!(expression.at_state(function, state).unwrap(), arc.states.contains(&state), "{} {text} at {state:04b}", function.name);
                        // the condition does not read the pin itself
                        assert_eq!(expression.at_state(function, state | 1 << arc.pin).unwrap(), arc.states.contains(&state), "{text}");
                    }
                }
            }
        }
    }

    #[test]
    fn expressions_follow_their_parentheses() {
        let level = |name: &str| match name {
            "A" => Some(true),
            "B" => Some(false),
            "C" => Some(true),
            _ => None,
        };
        for (text, expected) in [("A&B", false), ("A|B", true), ("A^C", false), ("!(A^C)", true), ("(A&B)|C", true), ("A&(B|C)", true), ("!A|!B", true), ("1&!0", true)] {
            assert_eq!(Expression::parse(text).unwrap().value(&level).unwrap(), expected, "{text}");
        }
    }

    #[test]
    fn garbled_expressions_fail() {
        for text in ["A&B|C", "A^B&C", "(A&B", "A&", "", "A B", "A&&B", "A#B"] {
            assert!(Expression::parse(text).is_err(), "{text}");
        }
        let unknown = Expression::parse("A&D").unwrap().value(&|name| (name == "A").then_some(true)).unwrap_err();
        assert_eq!(unknown, "the name D is no input");
    }
}
