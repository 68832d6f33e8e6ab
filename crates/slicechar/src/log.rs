//! The figures of an ngspice log: the lines `name = number` that meas, print and echo write.

use std::collections::BTreeMap;

#[derive(Clone, Debug)]
pub struct Figures {
    pub deck: String,
    values: BTreeMap<String, f64>,
    /// wall time of the run
    pub seconds: f64,
}

impl Figures {
    pub fn get(&self, name: &str) -> Result<f64, String> {
        self.values.get(&name.to_lowercase()).copied().ok_or_else(|| format!("deck {}: the log holds no figure {name}", self.deck))
    }

    pub fn len(&self) -> usize {
        self.values.len()
    }

    pub fn is_empty(&self) -> bool {
        self.values.is_empty()
    }
}

/// Text that ngspice prints for a fault that voids the run.
const FAULTS: [&str; 10] = [
    "simulation(s) aborted",
    "interrupted due to error",
    "timestep too small",
    "no such command",
    "unable to open",
    "undefined parameter",
    "too few parameters",
    "too many parameters",
    "could not find a valid modelname",
    "no such vector",
];

/// The name of the measure that a line reports as failed.
fn failed_measure(line: &str) -> Option<String> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let lower = line.trim().to_lowercase();
    if lower.starts_with("error: measure") {
        return words.get(2).map(|name| name.to_lowercase());
    }
    if (lower.starts_with("meas") || lower.starts_with(".meas")) && lower.ends_with("failed!") {
        return words.get(2).map(|name| name.to_lowercase());
    }
    if let Some((name, value)) = line.split_once('=') {
        if value.trim().eq_ignore_ascii_case("failed") && is_name(name.trim()) {
            return Some(name.trim().to_lowercase());
        }
    }
    None
}

/// The lines of a log that report a fault other than a failed measure.
pub fn errors(text: &str) -> Vec<String> {
    text.lines()
        .filter(|line| failed_measure(line).is_none())
        .filter(|line| {
            let lower = line.trim().to_lowercase();
            let opens = ["error", "fatal"].iter().any(|word| lower.starts_with(word) && !lower[word.len()..].trim_start().starts_with('='));
            opens || FAULTS.iter().any(|fault| lower.contains(fault))
        })
        .map(|line| line.trim().to_string())
        .collect()
}

fn is_name(word: &str) -> bool {
    let mut characters = word.chars();
    matches!(characters.next(), Some(first) if first.is_ascii_alphabetic() || first == '_')
        && characters.all(|character| character.is_ascii_alphanumeric() || character == '_')
}

/// The words that meas writes after its value.
const TRAILERS: [&str; 6] = ["targ", "trig", "from", "to", "at", "with"];

/// A figure line's value, or None where the line is no figure. A line that names a figure and
/// holds no number after its '=' is an error.
fn figure(line: &str) -> Result<Option<(String, f64)>, String> {
    let Some((name, rest)) = line.split_once('=') else { return Ok(None) };
    let name = name.trim();
    if !is_name(name) {
        return Ok(None);
    }
    let mut words = rest.split_whitespace();
    let value = words.next().and_then(|word| word.parse::<f64>().ok()).filter(|value| value.is_finite());
    let Some(value) = value else { return Err(format!("unparsed figure line '{}'", line.trim())) };

    // what may follow is meas's own account, as in `from= 1e-9 to= 3e-9`; ngspice's memory
    // report ends in `Stack = 0 bytes.`
    let trailer = words.collect::<Vec<_>>().join(" ");
    if trailer == "bytes." {
        return Ok(None);
    }
    let mut parts = trailer.split('=');
    let mut key = parts.next().unwrap_or("").trim().to_string();
    for part in parts {
        let mut pieces = part.split_whitespace();
        let number = pieces.next().and_then(|word| word.parse::<f64>().ok());
        if !TRAILERS.contains(&key.to_lowercase().as_str()) || number.is_none() {
            return Err(format!("unparsed figure line '{}'", line.trim()));
        }
        key = pieces.collect::<Vec<_>>().join(" ");
    }
    if !key.is_empty() {
        return Err(format!("unparsed figure line '{}'", line.trim()));
    }
    Ok(Some((name.to_lowercase(), value)))
}

/// Reads a whole log. Faults, failed measures, unparsed figure lines and names given twice are errors.
pub fn parse(deck: &str, text: &str) -> Result<Figures, String> {
    let mut failed: Vec<String> = text.lines().filter_map(failed_measure).collect();
    failed.dedup();
    let figures = parse_past_failed_measures(deck, text)?;
    if !failed.is_empty() {
        return Err(format!("deck {deck}: the measure {} failed", failed.join(", ")));
    }
    Ok(figures)
}

/// As parse, but a failed measure is only absent; for telling why measures failed.
pub fn parse_past_failed_measures(deck: &str, text: &str) -> Result<Figures, String> {
    if text.trim().is_empty() {
        return Err(format!("deck {deck}: the log is empty"));
    }
    if let Some(error) = errors(text).into_iter().next() {
        return Err(format!("deck {deck}: ngspice reported '{error}'"));
    }
    let mut values = BTreeMap::new();
    for line in text.lines().filter(|line| failed_measure(line).is_none()) {
        match figure(line) {
            Ok(Some((name, value))) => {
                if values.insert(name.clone(), value).is_some() {
                    return Err(format!("deck {deck}: the figure {name} is printed twice"));
                }
            }
            Ok(None) => {}
            Err(error) => return Err(format!("deck {deck}: {error}")),
        }
    }
    if values.is_empty() {
        return Err(format!("deck {deck}: the log holds no figure"));
    }
    Ok(Figures { deck: deck.to_string(), values, seconds: 0.0 })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_meas_print_and_echo_lines() {
        let text = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\
                    t01_s               =  1.089982e-09\n\
                    d1                  =  6.997740e-11 targ=  3.089977e-09 trig=  3.020000e-09\n\
                    q                   =  -5.58150e-18 from=  1.00000e-09 to=  3.00000e-09\n\
                    check = 0.999\n\
                    Stack = 0 bytes.\n";
        let figures = parse("probe", text).unwrap();
        assert_eq!(figures.len(), 4);
        assert_eq!(figures.get("T01_S").unwrap(), 1.089982e-09);
        assert_eq!(figures.get("q").unwrap(), -5.5815e-18);
        assert!(figures.get("missing").unwrap_err().contains("deck probe"));
    }

    #[test]
    fn a_figure_given_twice_fails() {
        let error = parse("probe", "a = 1\nb = 2\na = 3\n").unwrap_err();
        assert!(error.contains("probe") && error.contains("figure a is printed twice"), "{error}");
    }

    #[test]
    fn garbled_figure_lines_fail() {
        for line in ["a = 1.2.3", "a = nan", "a =", "a = 1e-9 trig= x", "a = 1e-9 extra words", "a = 1 over= 2"] {
            let error = parse("probe", &format!("{line}\n")).unwrap_err();
            assert!(error.contains("deck probe: unparsed figure line"), "{line}: {error}");
        }
    }

    #[test]
    fn failed_measures_name_themselves() {
        let text = "x = 1\nError: measure  zz  when(WHEN) : out of interval\n meas tran zz when v(a)=2 failed!\n";
        assert_eq!(parse("probe", text).unwrap_err(), "deck probe: the measure zz failed");
        assert_eq!(parse("probe", "x = 1\ny = failed\n").unwrap_err(), "deck probe: the measure y failed");
    }

    #[test]
    fn faults_void_the_log() {
        for line in ["Error: unknown subckt: x1 a b nosuchsub", "doAnalyses: TRAN:  Timestep too small", "Fatal error"] {
            let error = parse("probe", &format!("x = 1\n{line}\n")).unwrap_err();
            assert!(error.starts_with("deck probe: ngspice reported"), "{error}");
        }
        assert!(parse("probe", "error = 1\n").is_ok());
    }

    #[test]
    fn an_empty_log_fails() {
        assert_eq!(parse("probe", " \n\n").unwrap_err(), "deck probe: the log is empty");
        assert_eq!(parse("probe", "ngspice-45 done\n").unwrap_err(), "deck probe: the log holds no figure");
    }
}
