//! What the benches read from SPICE text: the supply of a corner's header and the ports of a subcircuit.

use std::path::Path;

pub fn read(path: &Path, what: &str) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("cannot read the {what} {}: {error}", path.display()))
}

/// Lines with their continuation lines joined, comments dropped.
fn cards(text: &str) -> Vec<String> {
    let mut cards: Vec<String> = Vec::new();
    for line in text.lines() {
        let trimmed = line.trim();
        if trimmed.starts_with('*') || trimmed.is_empty() {
            continue;
        }
        match (trimmed.strip_prefix('+'), cards.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => cards.push(trimmed.to_string()),
        }
    }
    cards
}

/// The supply voltage of a header: the last `.param vdd=` value. The header must set `.temp` too.
pub fn header_vdd(text: &str, path: &Path) -> Result<f64, String> {
    let cards = cards(text);
    if !cards.iter().any(|card| card.to_lowercase().starts_with(".temp")) {
        return Err(format!("the header {} sets no .temp", path.display()));
    }
    let mut vdd = None;
    for card in &cards {
        let lower = card.to_lowercase();
        let Some(rest) = lower.strip_prefix(".param") else { continue };
        let joined = rest.split('=').map(str::trim).collect::<Vec<_>>().join("=");
        for word in joined.split_whitespace() {
            if let Some(("vdd", value)) = word.split_once('=') {
                vdd = Some(value.to_string());
            }
        }
    }
    let value = vdd.ok_or_else(|| format!("the header {} sets no .param vdd", path.display()))?;
    match value.parse::<f64>() {
        Ok(volts) if volts > 0.0 && volts.is_finite() => Ok(volts),
        _ => Err(format!("the header {} sets vdd to '{value}', not a plain positive number", path.display())),
    }
}

/// The ports of the subcircuit `name` in a netlist, in their order.
pub fn ports(text: &str, name: &str, path: &Path) -> Result<Vec<String>, String> {
    let mut found = Vec::new();
    for card in cards(text) {
        let words: Vec<&str> = card.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(name) {
            found.push(words[2..].iter().take_while(|word| !word.contains('=')).map(|word| word.to_string()).collect::<Vec<_>>());
        }
    }
    match found.len() {
        1 => Ok(found.pop().unwrap()),
        0 => Err(format!("the netlist {} holds no subcircuit {name}", path.display())),
        _ => Err(format!("the netlist {} holds the subcircuit {name} {} times", path.display(), found.len())),
    }
}

/// The names of every subcircuit in a netlist.
pub fn subcircuits(text: &str) -> Vec<String> {
    cards(text)
        .iter()
        .filter_map(|card| {
            let words: Vec<&str> = card.split_whitespace().collect();
            (words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt")).then(|| words[1].to_string())
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn here() -> &'static Path {
        Path::new("header.spice")
    }

    #[test]
    fn the_last_vdd_wins() {
        let text = ".lib models.lib mos_tt\n.temp 125\n.param vdd=1.2\n.param other=3 vdd = 1.08\n";
        assert_eq!(header_vdd(text, here()).unwrap(), 1.08);
    }

    #[test]
    fn a_header_without_vdd_or_temp_fails() {
        assert_eq!(header_vdd(".temp 25\n.param vddio=3.3\n", here()).unwrap_err(), "the header header.spice sets no .param vdd");
        assert_eq!(header_vdd(".param vdd=1.2\n", here()).unwrap_err(), "the header header.spice sets no .temp");
        assert!(header_vdd(".temp 25\n.param vdd={supply}\n", here()).unwrap_err().contains("not a plain positive number"));
        assert!(header_vdd(".temp 25\n* .param vdd=1.2\n", here()).is_err());
    }

    #[test]
    fn ports_across_continuation_lines() {
        let text = "* cell\n.SUBCKT FA_MIRROR A X Y\n+ CI S CO VDD VSS\nm1 a b c d nmos\n.ENDS\n";
        assert_eq!(ports(text, "fa_mirror", Path::new("n.spice")).unwrap(), ["A", "X", "Y", "CI", "S", "CO", "VDD", "VSS"]);
        assert_eq!(ports(text, "HA", Path::new("n.spice")).unwrap_err(), "the netlist n.spice holds no subcircuit HA");
        assert_eq!(subcircuits(text), ["FA_MIRROR"]);
    }
}
