//! The Liberty library written from the characterised cells, and a reader of Liberty's group
//! structure, by which `slicechar verilog` and the tests read a written library back.

use crate::characterise::{worst, Characterised, Corner, Edge, Table, CENTRE, DELAY_SHARE, LOADS_PF, RAMP_SHARE, SLEWS_NS, SLEW_HIGH, SLEW_LOW};
use crate::logic;

/// A number with six significant digits, in plain decimals.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let digits = (5 - value.abs().log10().floor() as i32).clamp(0, 15) as usize;
    format!("{value:.digits$}")
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| number(*value)).collect::<Vec<_>>().join(", ")
}

fn table(name: &str, template: &str, values: &Table, indent: &str) -> String {
    let rows: Vec<String> = values.iter().map(|row| format!("{indent}    \"{}\"", list(row))).collect();
    format!(
        "{indent}{name} ({template}) {{\n{indent}  index_1 (\"{}\");\n{indent}  index_2 (\"{}\");\n{indent}  values ( \\\n{} \\\n{indent}  );\n{indent}}}\n",
        list(&SLEWS_NS),
        list(&LOADS_PF),
        rows.join(", \\\n")
    )
}

/// The condition of one whole input state, as a product of every input in Liberty's order.
fn state_condition(characterised: &Characterised, state: u8) -> String {
    let function = &characterised.cell.slice.function;
    logic::liberty_order(function)
        .into_iter()
        .map(|bit| format!("{}{}", if state >> bit & 1 == 1 { "" } else { "!" }, function.interface.inputs[bit]))
        .collect::<Vec<_>>()
        .join("&")
}

fn timing_group(pin: &str, sense: &str, when: Option<&str>, rise: &Edge, fall: &Edge) -> String {
    let indent = "        ";
    let mut text = format!("      timing () {{\n{indent}related_pin : \"{pin}\";\n{indent}timing_sense : {sense};\n{indent}timing_type : combinational;\n");
    if let Some(when) = when {
        text += &format!("{indent}when : \"{when}\";\n");
    }
    text += &table("cell_rise", "delay_5x5", &rise.delay, indent);
    text += &table("rise_transition", "delay_5x5", &rise.slew, indent);
    text += &table("cell_fall", "delay_5x5", &fall.delay, indent);
    text += &table("fall_transition", "delay_5x5", &fall.slew, indent);
    text + "      }\n"
}

fn power_group(pin: &str, when: Option<&str>, rise: &Edge, fall: &Edge) -> String {
    let indent = "        ";
    let mut text = format!("      internal_power () {{\n{indent}related_pin : \"{pin}\";\n");
    if let Some(when) = when {
        text += &format!("{indent}when : \"{when}\";\n");
    }
    text += &table("rise_power", "energy_5x5", &rise.energy, indent);
    text += &table("fall_power", "energy_5x5", &fall.energy, indent);
    text + "      }\n"
}

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

fn range(values: &[f64]) -> (f64, f64) {
    (values.iter().copied().fold(f64::INFINITY, f64::min), values.iter().copied().fold(f64::NEG_INFINITY, f64::max))
}

fn cell(characterised: &Characterised) -> String {
    let slice = characterised.cell.slice;
    let interface = slice.function.interface;
    let leakage_pw: Vec<f64> = characterised.statics.leakage.iter().map(|watts| watts * 1e12).collect();
    let mut text = format!("  cell ({}) {{\n    area : {};\n    cell_leakage_power : {};\n", slice.name, number(characterised.cell.area), number(mean(&leakage_pw)));
    for (state, value) in leakage_pw.iter().enumerate() {
        text += &format!("    leakage_power () {{\n      value : {};\n      when : \"{}\";\n    }}\n", number(*value), state_condition(characterised, state as u8));
    }
    for (port, rising, falling) in &characterised.statics.pins {
        let (rise, fall) = (mean(rising), mean(falling));
        let ((rise_low, rise_high), (fall_low, fall_high)) = (range(rising), range(falling));
        text += &format!(
            "    pin ({port}) {{\n      direction : input;\n      capacitance : {};\n      rise_capacitance : {};\n      rise_capacitance_range ({}, {});\n      fall_capacitance : {};\n      fall_capacitance_range ({}, {});\n    }}\n",
            number((rise + fall) / 2.0),
            number(rise),
            number(rise_low),
            number(rise_high),
            number(fall),
            number(fall_low),
            number(fall_high)
        );
    }
    for (output, function) in interface.outputs.iter().zip(slice.liberty) {
        let index = interface.outputs.iter().position(|name| name == output).unwrap();
        text += &format!(
            "    pin ({output}) {{\n      direction : output;\n      function : \"({function})\";\n      max_capacitance : {};\n",
            number(LOADS_PF[LOADS_PF.len() - 1])
        );
        let mut powers = String::new();
        for (pair, arcs) in characterised.pairs.iter().filter(|(pair, _)| pair.output == index) {
            let pin = interface.inputs[pair.pin];
            if pair.unate() {
                let arc = &arcs[0];
                text += &timing_group(pin, arc.arc.sense.liberty(), None, &arc.rise, &arc.fall);
                powers += &power_group(pin, None, &arc.rise, &arc.fall);
            } else {
                for arc in arcs {
                    let when = logic::when(&slice.function, &arc.arc);
                    text += &timing_group(pin, arc.arc.sense.liberty(), Some(&when), &arc.rise, &arc.fall);
                    powers += &power_group(pin, Some(&when), &arc.rise, &arc.fall);
                }
                let (rise, fall) = (worst(&arcs[0], &arcs[1], true), worst(&arcs[0], &arcs[1], false));
                text += &timing_group(pin, "non_unate", None, &rise, &fall);
                powers += &power_group(pin, None, &rise, &fall);
            }
        }
        text += &powers;
        text += "    }\n";
    }
    text + "  }\n"
}

/// The library of one corner. `source` says what the cells were characterised from.
pub fn library(corner: &Corner, cells: &[Characterised], source: &str) -> String {
    let name = &corner.name;
    let mut text = format!(
        "/* tunedslice at {name}: process {process}, {vdd} V, {temp} C.
   Generated by slicechar liberty from {source}; do not edit. make lib rebuilds it under build/lib,
   and make update-lib copies it here.
   Delays run from {delay} % of the input to {delay} % of the output, and slews from {low} % to {high} %
   of the swing, both edges alike. Each input is driven by a straight ramp from rail to rail, whose
   length is the table's slew over {share}. At each table point, each output edge of an arc takes the
   delay of the side state, among those in which the arc holds, in which it is slowest there, and the
   greatest slew of those states. A non-unate output has one arc for each sense with its when
   condition, and beside them an arc without when whose tables are the greater of the two at each
   point. Internal energy is taken from the supply, less the load's charge where the output rises and
   less the starting state's leakage, shared equally among the outputs that move, and averaged over
   the arc's side states. Pin capacitance is the charge that a pin takes over its swing, at the centre
   slew and load, averaged over every side state, with its range. Leakage is the power of every source
   in each input state, the supply's and that of each input held high, with through ports low. */
library (tunedslice_{name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : \"1uA\";
  leakage_power_unit : \"1pW\";
  pulling_resistance_unit : \"1kohm\";
  time_unit : \"1ns\";
  voltage_unit : \"1V\";
  default_max_transition : {max_slew};
  input_threshold_pct_fall : {delay};
  input_threshold_pct_rise : {delay};
  output_threshold_pct_fall : {delay};
  output_threshold_pct_rise : {delay};
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : {low};
  slew_lower_threshold_pct_rise : {low};
  slew_upper_threshold_pct_fall : {high};
  slew_upper_threshold_pct_rise : {high};
  nom_process : 1;
  nom_temperature : {temp};
  nom_voltage : {vdd};
  operating_conditions ({name}) {{
    process : 1;
    temperature : {temp};
    voltage : {vdd};
  }}
  default_operating_conditions : {name};
  lu_table_template (delay_5x5) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 (\"{slews}\");
    index_2 (\"{loads}\");
  }}
  power_lut_template (energy_5x5) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 (\"{slews}\");
    index_2 (\"{loads}\");
  }}
",
        process = corner.process,
        vdd = corner.vdd,
        temp = corner.temp,
        delay = DELAY_SHARE * 100.0,
        low = SLEW_LOW * 100.0,
        high = SLEW_HIGH * 100.0,
        share = number(RAMP_SHARE),
        max_slew = number(SLEWS_NS[SLEWS_NS.len() - 1]),
        slews = list(&SLEWS_NS),
        loads = list(&LOADS_PF),
    );
    for characterised in cells {
        text += &cell(characterised);
    }
    text + "}\n"
}

/// A group of a Liberty file with its attributes.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Group {
    pub kind: String,
    pub arguments: Vec<String>,
    /// `name : value ;`, the value without quotes
    pub simple: Vec<(String, String)>,
    /// `name (values) ;`
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&str> {
        self.simple.iter().find(|(key, _)| key == name).map(|(_, value)| value.as_str())
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex.iter().find(|(key, _)| key == name).map(|(_, values)| values.as_slice())
    }

    pub fn children<'a, 'b>(&'a self, kind: &'b str) -> impl Iterator<Item = &'a Group> + use<'a, 'b> {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn child(&self, kind: &str, argument: &str) -> Option<&Group> {
        self.children(kind).find(|group| group.arguments.first().map(String::as_str) == Some(argument))
    }

    /// A table's values, by row, with its two indices.
    pub fn table(&self) -> Result<(Vec<f64>, Vec<f64>, Vec<Vec<f64>>), String> {
        let numbers = |text: &str| -> Result<Vec<f64>, String> {
            text.split(',').map(|word| word.trim().parse::<f64>().map_err(|_| format!("the table {} holds '{}', which is no number", self.kind, word.trim()))).collect()
        };
        let index = |name: &str| -> Result<Vec<f64>, String> {
            match self.complex(name) {
                Some([one]) => numbers(one),
                _ => Err(format!("the table {} has no single {name}", self.kind)),
            }
        };
        let (first, second) = (index("index_1")?, index("index_2")?);
        let rows: Vec<Vec<f64>> = self.complex("values").ok_or_else(|| format!("the table {} has no values", self.kind))?.iter().map(|row| numbers(row)).collect::<Result<_, _>>()?;
        if rows.len() != first.len() || rows.iter().any(|row| row.len() != second.len()) {
            return Err(format!("the table {} is not {} by {}", self.kind, first.len(), second.len()));
        }
        Ok((first, second, rows))
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut list = Vec::new();
    let (mut at, mut line) = (0, 1);
    while at < chars.len() {
        let c = chars[at];
        if c == '\n' {
            line += 1;
            at += 1;
        } else if c.is_whitespace() || c == '\\' {
            at += 1;
        } else if c == '/' && chars.get(at + 1) == Some(&'*') {
            let start = line;
            at += 2;
            while at < chars.len() && !(chars[at] == '*' && chars.get(at + 1) == Some(&'/')) {
                line += (chars[at] == '\n') as usize;
                at += 1;
            }
            if at >= chars.len() {
                return Err(format!("line {start}: a comment is not closed"));
            }
            at += 2;
        } else if c == '"' {
            let start = line;
            at += 1;
            let mut value = String::new();
            while at < chars.len() && chars[at] != '"' {
                if chars[at] == '\n' {
                    line += 1;
                }
                if chars[at] != '\\' && chars[at] != '\n' {
                    value.push(chars[at]);
                }
                at += 1;
            }
            if at >= chars.len() {
                return Err(format!("line {start}: a string is not closed"));
            }
            at += 1;
            list.push((Token::Text(value), start));
        } else if "(){}:;,".contains(c) {
            list.push((Token::Mark(c), line));
            at += 1;
        } else {
            let start = at;
            while at < chars.len() && !chars[at].is_whitespace() && !"(){}:;,\"".contains(chars[at]) {
                at += 1;
            }
            list.push((Token::Word(chars[start..at].iter().collect()), line));
        }
    }
    Ok(list)
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map(|(_, line)| *line).unwrap_or(1)
    }

    fn fail<T>(&self, what: &str) -> Result<T, String> {
        Err(format!("line {}: {what}", self.line()))
    }

    fn next(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.at).map(|(token, _)| token.clone());
        self.at += 1;
        token
    }

    fn expect(&mut self, mark: char) -> Result<(), String> {
        match self.next() {
            Some(Token::Mark(found)) if found == mark => Ok(()),
            _ => {
                self.at -= 1;
                self.fail(&format!("'{mark}' expected"))
            }
        }
    }

    fn value(&mut self) -> Result<String, String> {
        match self.next() {
            Some(Token::Word(word)) | Some(Token::Text(word)) => Ok(word),
            _ => {
                self.at -= 1;
                self.fail("a value expected")
            }
        }
    }

    /// The statements of a group's body, up to its closing brace (or the end, at the top).
    fn body(&mut self, group: &mut Group, top: bool) -> Result<(), String> {
        loop {
            match self.next() {
                None if top => return Ok(()),
                None => return self.fail("a group is not closed"),
                Some(Token::Mark('}')) if !top => return Ok(()),
                Some(Token::Word(name)) => match self.next() {
                    Some(Token::Mark(':')) => {
                        let value = self.value()?;
                        self.expect(';')?;
                        group.simple.push((name, value));
                    }
                    Some(Token::Mark('(')) => {
                        let mut arguments = Vec::new();
                        loop {
                            match self.next() {
                                Some(Token::Mark(')')) => break,
                                Some(Token::Mark(',')) => {}
                                Some(Token::Word(word)) | Some(Token::Text(word)) => arguments.push(word),
                                _ => {
                                    self.at -= 1;
                                    return self.fail(&format!("the arguments of {name} are garbled"));
                                }
                            }
                        }
                        match self.next() {
                            Some(Token::Mark('{')) => {
                                let mut child = Group { kind: name, arguments, ..Group::default() };
                                self.body(&mut child, false)?;
                                group.groups.push(child);
                            }
                            Some(Token::Mark(';')) => group.complex.push((name, arguments)),
                            _ => {
                                self.at -= 1;
                                return self.fail(&format!("'{{' or ';' expected after {name} (...)"));
                            }
                        }
                    }
                    _ => {
                        self.at -= 1;
                        return self.fail(&format!("':' or '(' expected after {name}"));
                    }
                },
                _ => {
                    self.at -= 1;
                    return self.fail("a name expected");
                }
            }
        }
    }
}

/// Reads a Liberty file into its one top group, `library`.
pub fn read(text: &str) -> Result<Group, String> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0 };
    let mut top = Group::default();
    parser.body(&mut top, true)?;
    match top.groups.as_slice() {
        [library] if library.kind == "library" && top.simple.is_empty() && top.complex.is_empty() => Ok(library.clone()),
        _ => Err("the file does not hold exactly one library group".to_string()),
    }
}

/// The value at the table's centre point, found by its index values.
pub fn at_centre(group: &Group) -> Result<f64, String> {
    let (first, second, rows) = group.table()?;
    let find = |index: &[f64], value: f64, what: &str| {
        index.iter().position(|&one| (one - value).abs() <= 1e-9).ok_or_else(|| format!("the table {} has no {what} of {value}", group.kind))
    };
    let (row, column) = (find(&first, SLEWS_NS[CENTRE], "slew")?, find(&second, LOADS_PF[CENTRE], "load")?);
    Ok(rows[row][column])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ranges_take_the_least_and_greatest_in_either_order() {
        assert_eq!(range(&[0.002, 0.001, 0.003]), (0.001, 0.003));
        assert_eq!(range(&[0.003, 0.001, 0.002]), (0.001, 0.003));
        assert_eq!(range(&[0.004]), (0.004, 0.004));
        assert_eq!(mean(&[0.001, 0.003]), 0.002);
    }

    #[test]
    fn numbers_keep_six_significant_digits() {
        assert_eq!(number(0.0), "0");
        assert_eq!(number(0.123456789), "0.123457");
        assert_eq!(number(241.94), "241.940");
        assert_eq!(number(0.00512345678), "0.00512346");
        assert_eq!(number(-0.0001), "-0.000100000");
        assert_eq!(number(58.0608), "58.0608");
    }

    #[test]
    fn groups_attributes_and_tables_read_back() {
        let text = "/* c */ library (lib) {\n  time_unit : \"1ns\";\n  cell (A) {\n    area : 2.5;\n    pin (Y) {\n      timing () {\n        related_pin : \"X\";\n        cell_rise (t) {\n          index_1 (\"0.02, 0.15\");\n          index_2 (\"0.001, 0.01\");\n          values ( \\\n            \"1, 2\", \\\n            \"3, 4\" \\\n          );\n        }\n      }\n    }\n  }\n}\n";
        let library = read(text).unwrap();
        assert_eq!(library.arguments, ["lib"]);
        assert_eq!(library.attribute("time_unit"), Some("1ns"));
        let cell = library.child("cell", "A").unwrap();
        assert_eq!(cell.attribute("area"), Some("2.5"));
        let timing = cell.child("pin", "Y").unwrap().children("timing").next().unwrap();
        assert_eq!(timing.attribute("related_pin"), Some("X"));
        let (first, second, rows) = timing.children("cell_rise").next().unwrap().table().unwrap();
        assert_eq!((first, second, rows), (vec![0.02, 0.15], vec![0.001, 0.01], vec![vec![1.0, 2.0], vec![3.0, 4.0]]));
        assert_eq!(at_centre(timing.children("cell_rise").next().unwrap()).unwrap(), 4.0);
    }

    #[test]
    fn garbled_liberty_fails_with_its_line() {
        for (text, line) in [
            ("library (a) {\n  area 2;\n}\n", "line 2"),
            ("library (a) {\n  cell (b) {\n", "line 2"),
            ("library (a) {\n  x : \"open;\n}\n", "line 2"),
            ("library (a) {\n  /* open\n}\n", "line 2"),
            ("library (a) {\n  x : 1\n}\n", "line 3"),
        ] {
            let error = read(text).unwrap_err();
            assert!(error.starts_with(line), "{text:?}: {error}");
        }
        assert!(read("").is_err());
        assert!(read("library (a) { }\nlibrary (b) { }\n").is_err());
    }

    #[test]
    fn a_table_off_its_indices_fails() {
        let library = read("library (a) {\n  t (x) {\n    index_1 (\"0.02, 0.15\");\n    index_2 (\"0.001, 0.01\");\n    values (\"1, 2\", \"3\");\n  }\n}\n").unwrap();
        assert!(library.groups[0].table().unwrap_err().contains("is not 2 by 2"));
        let off = read("library (a) {\n  t (x) {\n    index_1 (\"0.02, 0.16\");\n    index_2 (\"0.001, 0.01\");\n    values (\"1, 2\", \"3, 4\");\n  }\n}\n").unwrap();
        assert_eq!(at_centre(&off.groups[0]).unwrap_err(), "the table t has no slew of 0.15");
        let garbled = read("library (a) {\n  t (x) {\n    index_1 (\"0.02, x\");\n    index_2 (\"0.001, 0.01\");\n    values (\"1, 2\", \"3, 4\");\n  }\n}\n").unwrap();
        assert!(garbled.groups[0].table().unwrap_err().contains("'x', which is no number"));
    }
}
