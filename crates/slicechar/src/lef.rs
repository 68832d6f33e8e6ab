//! Outline sizes of LEF macros, from their SIZE lines.

use std::path::Path;

/// Width and height of the macro `name`, in um.
pub fn size(text: &str, name: &str, path: &Path) -> Result<(f64, f64), String> {
    let mut inside = false;
    let mut found: Option<(f64, f64)> = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", macro_name, ..] => inside = *macro_name == name,
            ["END", macro_name] if inside && *macro_name == name => break,
            ["SIZE", ..] if inside => {
                let garbled = || format!("{}: the SIZE line of macro {name} is garbled: '{}'", path.display(), line.trim());
                let ["SIZE", width, "BY", height, ";"] = words.as_slice() else { return Err(garbled()) };
                let (Ok(width), Ok(height)) = (width.parse::<f64>(), height.parse::<f64>()) else { return Err(garbled()) };
                if !(width > 0.0 && height > 0.0 && width.is_finite() && height.is_finite()) {
                    return Err(garbled());
                }
                if found.replace((width, height)).is_some() {
                    return Err(format!("{}: macro {name} has two SIZE lines", path.display()));
                }
            }
            _ => {}
        }
    }
    found.ok_or_else(|| format!("{}: no SIZE line for macro {name}", path.display()))
}

pub fn area(text: &str, name: &str, path: &Path) -> Result<f64, String> {
    size(text, name, path).map(|(width, height)| width * height)
}

/// The summed outline of `count` instances of each macro, as (macro, count).
pub fn total_area(text: &str, cells: &[(&str, usize)], path: &Path) -> Result<f64, String> {
    if cells.is_empty() {
        return Err(format!("{}: no macros to add up", path.display()));
    }
    cells.iter().map(|(cell, count)| area(text, cell, path).map(|area| area * *count as f64)).sum()
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "MACRO one\n  CLASS CORE ;\n  SIZE 1.92 BY 3.78 ;\n  PIN A\n  END A\nEND one\nMACRO two\n  SIZE 3.84 BY 3.78 ;\nEND two\n";

    #[test]
    fn sizes_of_named_macros() {
        let path = Path::new("cells.lef");
        assert_eq!(size(TEXT, "one", path).unwrap(), (1.92, 3.78));
        assert_eq!(size(TEXT, "two", path).unwrap(), (3.84, 3.78));
        assert_eq!(size(TEXT, "three", path).unwrap_err(), "cells.lef: no SIZE line for macro three");
    }

    #[test]
    fn areas_add_up_by_count() {
        let path = Path::new("cells.lef");
        let total = total_area(TEXT, &[("one", 3), ("two", 1)], path).unwrap();
        assert!((total - (3.0 * 1.92 + 3.84) * 3.78).abs() < 1e-12, "{total}");
        assert_eq!(total_area(TEXT, &[("one", 1), ("three", 1)], path).unwrap_err(), "cells.lef: no SIZE line for macro three");
        assert_eq!(total_area(TEXT, &[], path).unwrap_err(), "cells.lef: no macros to add up");
    }

    #[test]
    fn garbled_or_repeated_sizes_fail() {
        let path = Path::new("cells.lef");
        for line in ["SIZE 1.92 3.78 ;", "SIZE 1.92 BY x ;", "SIZE 1.92 BY 3.78", "SIZE -1 BY 3.78 ;", "SIZE 0 BY 3.78 ;"] {
            let text = TEXT.replace("SIZE 1.92 BY 3.78 ;", line);
            assert!(size(&text, "one", path).unwrap_err().contains("SIZE line of macro one is garbled"), "{line}");
        }
        let text = TEXT.replace("SIZE 1.92 BY 3.78 ;", "SIZE 1.92 BY 3.78 ;\n  SIZE 2 BY 3.78 ;");
        assert_eq!(size(&text, "one", path).unwrap_err(), "cells.lef: macro one has two SIZE lines");
    }
}
