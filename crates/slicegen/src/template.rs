//! The slice template: every number of the slice frame, read from spec/template.toml.

use crate::tech::*;
use geom::Coord;
use serde::Deserialize;
use std::path::Path;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Raw {
    pitch: f64,
    row_height: f64,
    metal3_pitch: f64,
    widths: RawWidths,
    rails: RawRails,
    wells: RawWells,
    taps: RawTaps,
    devices: RawDevices,
    metal2: RawMetal2,
    metal3: RawMetal3,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawWidths {
    arithmetic: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRails {
    width: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawWells {
    nwell_reach: f64,
    psd_inner: f64,
    psd_outer: f64,
    ntap_height: f64,
    ntap_inset: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTaps {
    ptap_height: f64,
    ptap_psd_height: f64,
    ptap_psd_overhang: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawDevices {
    nmos_from_edge: f64,
    pmos_from_middle: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
#[allow(non_snake_case)]
struct RawMetal2 {
    tA: f64,
    tC: f64,
    tS: f64,
    pin_width: f64,
    pin_depth: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
#[allow(non_snake_case)]
struct RawMetal3 {
    yB: f64,
    yS: f64,
    yC: f64,
    pin_width: f64,
    pin_depth: f64,
}

/// The frame in nm.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Template {
    pub pitch: Coord,
    pub row_height: Coord,
    pub height: Coord,
    pub metal3_pitch: Coord,
    pub arithmetic_width: Coord,
    pub rail_width: Coord,
    pub nwell_reach: Coord,
    pub psd_inner: Coord,
    pub psd_outer: Coord,
    pub ntap_height: Coord,
    pub ntap_inset: Coord,
    pub ptap_height: Coord,
    pub ptap_psd_height: Coord,
    pub ptap_psd_overhang: Coord,
    pub nmos_from_edge: Coord,
    pub pmos_from_middle: Coord,
    pub t_a: Coord,
    pub t_c: Coord,
    pub t_s: Coord,
    pub metal2_pin_width: Coord,
    pub metal2_pin_depth: Coord,
    pub y_b: Coord,
    pub y_s: Coord,
    pub y_c: Coord,
    pub metal3_pin_width: Coord,
    pub metal3_pin_depth: Coord,
}

impl Template {
    /// The y of the VDD centre line.
    pub fn middle(&self) -> Coord {
        self.row_height
    }
}

/// A length in nm, refused with the key's name where it is not positive or not on the grid.
pub(crate) fn length(key: &str, microns: f64) -> Result<Coord, String> {
    if !microns.is_finite() || microns <= 0.0 {
        return Err(format!("{key} = {microns} must be a positive length in um"));
    }
    let exact = microns * 1000.0;
    let nanometres = exact.round();
    if (exact - nanometres).abs() > 1e-6 || nanometres as Coord % GRID != 0 {
        return Err(format!("{key} = {microns} um is off the {GRID} nm manufacturing grid"));
    }
    Ok(nanometres as Coord)
}

fn multiple(key: &str, value: Coord, of: Coord, what: &str) -> Result<Coord, String> {
    if value % of != 0 {
        return Err(format!("{key} = {} um is not a whole number of {what} ({} um)", geom::um(value), geom::um(of)));
    }
    Ok(value)
}

pub fn parse(text: &str) -> Result<Template, String> {
    let raw: Raw = toml::from_str(text).map_err(|error| format!("the template does not parse: {}", error.to_string().trim()))?;
    let pitch = length("pitch", raw.pitch)?;
    let row_height = length("row_height", raw.row_height)?;
    let metal3_pitch = length("metal3_pitch", raw.metal3_pitch)?;
    let height = 2 * row_height;
    multiple("row_height", height, metal3_pitch, "metal3_pitch, for the slice of two rows")?;
    let template = Template {
        pitch,
        row_height,
        height,
        metal3_pitch,
        arithmetic_width: multiple("widths.arithmetic", length("widths.arithmetic", raw.widths.arithmetic)?, pitch, "pitch")?,
        rail_width: length("rails.width", raw.rails.width)?,
        nwell_reach: length("wells.nwell_reach", raw.wells.nwell_reach)?,
        psd_inner: length("wells.psd_inner", raw.wells.psd_inner)?,
        psd_outer: length("wells.psd_outer", raw.wells.psd_outer)?,
        ntap_height: length("wells.ntap_height", raw.wells.ntap_height)?,
        ntap_inset: length("wells.ntap_inset", raw.wells.ntap_inset)?,
        ptap_height: length("taps.ptap_height", raw.taps.ptap_height)?,
        ptap_psd_height: length("taps.ptap_psd_height", raw.taps.ptap_psd_height)?,
        ptap_psd_overhang: length("taps.ptap_psd_overhang", raw.taps.ptap_psd_overhang)?,
        nmos_from_edge: length("devices.nmos_from_edge", raw.devices.nmos_from_edge)?,
        pmos_from_middle: length("devices.pmos_from_middle", raw.devices.pmos_from_middle)?,
        t_a: multiple("metal2.tA", length("metal2.tA", raw.metal2.tA)?, pitch, "pitch")?,
        t_c: multiple("metal2.tC", length("metal2.tC", raw.metal2.tC)?, pitch, "pitch")?,
        t_s: multiple("metal2.tS", length("metal2.tS", raw.metal2.tS)?, pitch, "pitch")?,
        metal2_pin_width: length("metal2.pin_width", raw.metal2.pin_width)?,
        metal2_pin_depth: length("metal2.pin_depth", raw.metal2.pin_depth)?,
        y_b: multiple("metal3.yB", length("metal3.yB", raw.metal3.yB)?, metal3_pitch, "metal3_pitch")?,
        y_s: multiple("metal3.yS", length("metal3.yS", raw.metal3.yS)?, metal3_pitch, "metal3_pitch")?,
        y_c: multiple("metal3.yC", length("metal3.yC", raw.metal3.yC)?, metal3_pitch, "metal3_pitch")?,
        metal3_pin_width: length("metal3.pin_width", raw.metal3.pin_width)?,
        metal3_pin_depth: length("metal3.pin_depth", raw.metal3.pin_depth)?,
    };
    check(&template)?;
    Ok(template)
}

/// Relations between the numbers that a frame needs to be drawable at all.
fn check(template: &Template) -> Result<(), String> {
    let width = template.arithmetic_width;
    for (key, x) in [("metal2.tA", template.t_a), ("metal2.tC", template.t_c), ("metal2.tS", template.t_s)] {
        if x >= width {
            return Err(format!("{key} = {} um lies outside the family width {} um", geom::um(x), geom::um(width)));
        }
    }
    if template.t_a == template.t_c || template.t_a == template.t_s || template.t_c == template.t_s {
        return Err("metal2.tA, tC and tS must be three different tracks".to_string());
    }
    for (key, y) in [("metal3.yB", template.y_b), ("metal3.yS", template.y_s), ("metal3.yC", template.y_c)] {
        if y >= template.height {
            return Err(format!("{key} = {} um lies above the slice height {} um", geom::um(y), geom::um(template.height)));
        }
    }
    if template.y_b == template.y_s {
        return Err("metal3.yB and yS must be two different tracks".to_string());
    }
    if template.nwell_reach >= template.row_height || template.psd_outer > template.nwell_reach || template.psd_inner >= template.psd_outer {
        return Err("the wells must nest: psd_inner < psd_outer <= nwell_reach < row_height".to_string());
    }
    kit_rules(template)
}

/// The kit rules that the frame alone must meet, in a slice by itself and abutted to its own copies.
fn kit_rules(template: &Template) -> Result<(), String> {
    let least = |key: &str, value: Coord, limit: Coord, rule: &str| {
        if value < limit {
            Err(format!("{key} gives {} um where {rule} needs {} um", geom::um(value), geom::um(limit)))
        } else {
            Ok(())
        }
    };
    least("taps.ptap_height", template.ptap_height, CNT_A + 2 * CNT_C, "Cnt.c around one contact")?;
    least("taps.ptap_psd_height", (template.ptap_psd_height - template.ptap_height) / 2, PSD_C1, "pSD.c1")?;
    least("taps.ptap_psd_overhang", template.ptap_psd_overhang, PSD_C1, "pSD.c1 at the sides")?;
    least("rails.width", template.rail_width / 2, CNT_A / 2 + M1_C1, "M1.c1 over the tie's contacts")?;
    least("devices.nmos_from_edge", template.nmos_from_edge - template.ptap_psd_height / 2, PSD_J, "pSD.j from the tie's pSD to NMOS gates")?;
    least("wells.ntap_inset", template.ntap_inset, NW_E, "NW.e")?;
    least("wells.ntap_height", template.ntap_height, CNT_A + 2 * CNT_C, "Cnt.c around one contact")?;
    least("wells.psd_inner", template.psd_inner - template.ntap_height / 2, PSD_D1, "pSD.d1 to the NWell tie")?;
    least("wells.psd_inner", template.psd_inner - CNT_A / 2, CNT_G1, "Cnt.g1 to the NWell tie's contacts")?;
    least("devices.pmos_from_middle", template.pmos_from_middle - template.psd_inner, PSD_I, "pSD.i above the PMOS gates")?;
    least("devices.nmos_from_edge", template.nmos_from_edge - template.rail_width / 2 - M1_B, CNT_C - M1_C1, "M1.b from the rail to a contact's Metal1")?;
    Ok(())
}

pub fn read(path: &Path) -> Result<Template, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {error}", path.display()))?;
    parse(&text).map_err(|error| format!("{}: {error}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const COMMITTED: &str = include_str!("../../../spec/template.toml");

    fn altered(key_line: &str, with: &str) -> String {
        assert!(COMMITTED.contains(key_line), "the committed template has no line starting {key_line:?}");
        COMMITTED
            .lines()
            .map(|line| if line.starts_with(key_line) { with.to_string() } else { line.to_string() })
            .collect::<Vec<_>>()
            .join("\n")
    }

    #[test]
    fn the_committed_template_reads() {
        let template = parse(COMMITTED).unwrap();
        assert_eq!(template.height, 7560);
        assert_eq!(template.pitch, 480);
        assert_eq!(template.arithmetic_width % template.pitch, 0);
    }

    #[test]
    fn a_missing_key_is_named() {
        let text = altered("rails", "").replace("width = 0.44", "");
        let error = parse(&text).unwrap_err();
        assert!(error.contains("rails") || error.contains("width"), "{error}");
        let error = parse(&altered("pitch = ", "")).unwrap_err();
        assert!(error.contains("missing field `pitch`"), "{error}");
    }

    #[test]
    fn an_unknown_key_is_named() {
        let error = parse(&format!("{COMMITTED}\n[extra]\nspare = 1.0\n")).unwrap_err();
        assert!(error.contains("unknown field `extra`"), "{error}");
        let error = parse(&altered("pitch = ", "pich = 0.48")).unwrap_err();
        assert!(error.contains("pich"), "{error}");
    }

    #[test]
    fn a_garbled_file_is_refused() {
        let error = parse(&altered("pitch = ", "pitch = 0.48 um")).unwrap_err();
        assert!(error.contains("does not parse"), "{error}");
        let error = parse(&altered("pitch = ", "pitch = \"0.48\"")).unwrap_err();
        assert!(error.contains("pitch"), "{error}");
        assert!(parse("").is_err());
    }

    #[test]
    fn one_grid_step_off_is_refused() {
        let error = parse(&altered("ntap_inset", "ntap_inset = 0.243")).unwrap_err();
        assert!(error.contains("wells.ntap_inset") && error.contains("5 nm"), "{error}");
        // 5 nm is on the grid but off the pitch
        let error = parse(&altered("tC = ", "tC = 0.965")).unwrap_err();
        assert!(error.contains("metal2.tC") && error.contains("pitch"), "{error}");
        let error = parse(&altered("yC = ", "yC = 2.525")).unwrap_err();
        assert!(error.contains("metal3.yC"), "{error}");
        let error = parse(&altered("arithmetic = ", "arithmetic = 5.765")).unwrap_err();
        assert!(error.contains("widths.arithmetic"), "{error}");
    }

    #[test]
    fn each_kit_rule_of_the_frame_one_step_past_its_limit() {
        // at the limit
        assert!(parse(&altered("ntap_inset", "ntap_inset = 0.24")).is_ok());
        assert!(parse(&altered("nmos_from_edge", "nmos_from_edge = 0.48")).is_ok());
        // one grid step past it
        let cases = [
            ("ntap_inset", "ntap_inset = 0.235", "NW.e"),
            ("nmos_from_edge", "nmos_from_edge = 0.475", "pSD.j"),
            ("ptap_height", "ptap_height = 0.295", "Cnt.c"),
            ("ptap_psd_height", "ptap_psd_height = 0.355", "pSD.c1"),
            ("ptap_psd_overhang", "ptap_psd_overhang = 0.025", "pSD.c1"),
            ("psd_inner", "psd_inner = 0.175", "pSD.d1"),
            ("pmos_from_middle", "pmos_from_middle = 0.475", "pSD.i"),
        ];
        for (key, line, rule) in cases {
            let error = parse(&altered(key, line)).unwrap_err();
            assert!(error.contains(rule), "{line}: {error}");
        }
    }

    #[test]
    fn a_track_is_checked_in_whole_nanometres() {
        // 4.32 / 0.48 is 9.000000000000002 in floating point
        assert!(parse(&altered("tS = ", "tS = 4.32")).is_ok());
        assert!(parse(&altered("tS = ", "tS = 4.33")).unwrap_err().contains("metal2.tS"));
        assert!(parse(&altered("yC = ", "yC = 8.19")).unwrap_err().contains("metal3.yC"));
    }

    #[test]
    fn a_value_on_the_grid_passes() {
        assert!(parse(&altered("ntap_inset", "ntap_inset = 0.245")).is_ok());
    }

    #[test]
    fn nonpositive_and_misplaced_values_are_refused() {
        assert!(parse(&altered("width = 0.44", "width = 0")).unwrap_err().contains("rails.width"));
        assert!(parse(&altered("width = 0.44", "width = -0.44")).unwrap_err().contains("rails.width"));
        assert!(parse(&altered("tA = ", "tA = 7.68")).unwrap_err().contains("metal2.tA"));
        assert!(parse(&altered("tA = ", "tA = 3.84")).unwrap_err().contains("different"));
        assert!(parse(&altered("yB = ", "yB = 7.56")).unwrap_err().contains("metal3.yB"));
        assert!(parse(&altered("row_height", "row_height = 3.5")).unwrap_err().contains("row_height"));
    }
}
