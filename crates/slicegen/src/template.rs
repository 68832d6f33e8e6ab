//! The slice template: every number of the slice frame, read from spec/template.toml.

use crate::tech::*;
use geom::{Coord, Layer};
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
    ports: InOrder<RawFamily>,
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

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawFamily {
    width: String,
    cells: Vec<String>,
    top: InOrder<String>,
    bottom: InOrder<String>,
    left: InOrder<String>,
    right: InOrder<String>,
}

/// A table's entries in the order of the file, where a map would sort them by key.
struct InOrder<T>(Vec<(String, T)>);

impl<'de, T: Deserialize<'de>> Deserialize<'de> for InOrder<T> {
    fn deserialize<D: serde::Deserializer<'de>>(deserializer: D) -> Result<Self, D::Error> {
        struct Entries<T>(std::marker::PhantomData<T>);
        impl<'de, T: Deserialize<'de>> serde::de::Visitor<'de> for Entries<T> {
            type Value = InOrder<T>;
            fn expecting(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
                formatter.write_str("a table")
            }
            fn visit_map<A: serde::de::MapAccess<'de>>(self, mut map: A) -> Result<InOrder<T>, A::Error> {
                let mut entries = Vec::new();
                while let Some(entry) = map.next_entry()? {
                    entries.push(entry);
                }
                Ok(InOrder(entries))
            }
        }
        deserializer.deserialize_map(Entries(std::marker::PhantomData))
    }
}

/// A port on an edge track of a family's plan.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct EdgePort {
    /// the track's key under [metal2] or [metal3], such as `tA`
    pub track: &'static str,
    /// the track's position in nm: x from the left edge on Metal2, y from the bottom edge on Metal3
    pub at: Coord,
    pub port: String,
}

/// The port plan of one family of slices, from its `[ports.<family>]` table. The top and bottom
/// edges hold Metal2 tracks, the left and right edges Metal3 tracks. The families and the ports of
/// each edge stand in the order of the file.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PortPlan {
    pub family: String,
    /// the key under [widths] that gives `width`
    pub width_key: String,
    pub width: Coord,
    pub cells: Vec<String>,
    pub top: Vec<EdgePort>,
    pub bottom: Vec<EdgePort>,
    pub left: Vec<EdgePort>,
    pub right: Vec<EdgePort>,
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
    pub ports: Vec<PortPlan>,
}

impl Template {
    /// The y of the VDD centre line.
    pub fn middle(&self) -> Coord {
        self.row_height
    }

    /// The port plan of the family that holds the cell.
    #[cfg(test)]
    pub fn plan_of(&self, cell: &str) -> Option<&PortPlan> {
        self.ports.iter().find(|plan| plan.cells.iter().any(|name| name == cell))
    }

    /// The edge tracks by key, Metal2 then Metal3.
    fn tracks(&self) -> [(&'static str, Layer, Coord); 6] {
        [("tA", METAL2, self.t_a), ("tC", METAL2, self.t_c), ("tS", METAL2, self.t_s), ("yB", METAL3, self.y_b), ("yS", METAL3, self.y_s), ("yC", METAL3, self.y_c)]
    }

    /// The family widths by their key under [widths].
    fn widths(&self) -> [(&'static str, Coord); 1] {
        [("arithmetic", self.arithmetic_width)]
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
        ports: Vec::new(),
    };
    check(&template)?;
    let ports = port_plans(&template, raw.ports)?;
    Ok(Template { ports, ..template })
}

/// Whether a port name is a plain identifier: a letter, then letters, digits or underscores.
fn identifier(name: &str) -> bool {
    let mut characters = name.chars();
    characters.next().is_some_and(|first| first.is_ascii_alphabetic()) && characters.all(|other| other.is_ascii_alphanumeric() || other == '_')
}

/// The families under [ports], each refused by the key at fault.
fn port_plans(template: &Template, raw: InOrder<RawFamily>) -> Result<Vec<PortPlan>, String> {
    if raw.0.is_empty() {
        return Err("ports holds no family".to_string());
    }
    let mut plans: Vec<PortPlan> = Vec::new();
    for (family, table) in raw.0 {
        let key = format!("ports.{family}");
        let widths = template.widths();
        let Some(&(_, width)) = widths.iter().find(|(name, _)| *name == table.width) else {
            let known: Vec<&str> = widths.iter().map(|(name, _)| *name).collect();
            return Err(format!("{key}.width = {:?} names no key of [widths], which holds {}", table.width, known.join(", ")));
        };
        if table.cells.is_empty() {
            return Err(format!("{key}.cells is empty"));
        }
        for (index, cell) in table.cells.iter().enumerate() {
            if cell.is_empty() {
                return Err(format!("{key}.cells holds an empty name"));
            }
            if table.cells[..index].contains(cell) {
                return Err(format!("{key}.cells names {cell} twice"));
            }
            if let Some(other) = plans.iter().find(|plan| plan.cells.contains(cell)) {
                return Err(format!("{key}.cells names {cell}, which ports.{}.cells names too", other.family));
            }
        }
        let top = edge(template, &key, "top", METAL2, table.top)?;
        let bottom = edge(template, &key, "bottom", METAL2, table.bottom)?;
        let left = edge(template, &key, "left", METAL3, table.left)?;
        let right = edge(template, &key, "right", METAL3, table.right)?;
        for (one, first, other, second) in [("top", &top, "bottom", &bottom), ("bottom", &bottom, "top", &top), ("left", &left, "right", &right), ("right", &right, "left", &left)] {
            if let Some(unmatched) = first.iter().find(|port| !second.iter().any(|facing| facing.track == port.track)) {
                return Err(format!("{key}.{one}.{} has no port on the {other} edge, and every track of an edge must be used on the opposite one", unmatched.track));
            }
        }
        if [&top, &bottom, &left, &right].iter().all(|ports| ports.is_empty()) {
            return Err(format!("{key} has no port on any edge"));
        }
        plans.push(PortPlan { family, width_key: table.width, width, cells: table.cells, top, bottom, left, right });
    }
    Ok(plans)
}

/// One edge of a family's plan, refused where a track key is unknown or belongs to the other kind of
/// edge, or a port name is no identifier.
fn edge(template: &Template, family: &str, edge: &str, metal: Layer, raw: InOrder<String>) -> Result<Vec<EdgePort>, String> {
    let tracks = template.tracks();
    let allowed: Vec<&str> = tracks.iter().filter(|(_, layer, _)| *layer == metal).map(|(name, _, _)| *name).collect();
    let mut ports = Vec::new();
    for (track, port) in raw.0 {
        let key = format!("{family}.{edge}.{track}");
        let Some(&(track, _, at)) = tracks.iter().find(|(name, layer, _)| *name == track && *layer == metal) else {
            let (last, others) = allowed.split_last().unwrap();
            return Err(format!("{key} is no track of the {edge} edge, which takes {} or {last}", others.join(", ")));
        };
        if !identifier(&port) {
            return Err(format!("{key} = {port:?} is no port name: a letter, then letters, digits or underscores"));
        }
        ports.push(EdgePort { track, at, port });
    }
    Ok(ports)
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

    /// The text with the first line of the family's table that starts with `key_line` replaced.
    fn in_family(text: &str, family: &str, key_line: &str, with: &str) -> String {
        let header = format!("[ports.{family}]");
        let mut inside = false;
        let mut done = false;
        let lines: Vec<String> = text
            .lines()
            .map(|line| {
                if line.starts_with('[') {
                    inside = line == header;
                }
                if inside && !done && line.starts_with(key_line) {
                    done = true;
                    return with.to_string();
                }
                line.to_string()
            })
            .collect();
        assert!(done, "the table {header} has no line starting {key_line:?}");
        lines.join("\n")
    }

    /// The committed template with one line of the family's table replaced.
    fn planned(family: &str, key_line: &str, with: &str) -> String {
        in_family(COMMITTED, family, key_line, with)
    }

    /// The committed template without its port plans.
    fn without_ports() -> String {
        COMMITTED.lines().take_while(|line| !line.starts_with("# The port plan")).collect::<Vec<_>>().join("\n")
    }

    fn refused_naming(text: &str, key: &str) {
        let error = parse(text).err().unwrap_or_else(|| panic!("a template must be refused for {key}"));
        assert!(error.contains(key), "{key}: {error}");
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

    #[test]
    fn the_committed_template_gives_the_port_plans_as_written() {
        let template = parse(COMMITTED).unwrap();
        let ports = |list: &[(&'static str, Coord, &str)]| list.iter().map(|&(track, at, port)| EdgePort { track, at, port: port.to_string() }).collect::<Vec<_>>();
        let ripple = PortPlan {
            family: "ripple_carry".into(),
            width_key: "arithmetic".into(),
            width: 7680,
            cells: vec!["FA_MIRROR".into(), "FA_AMA2".into()],
            top: ports(&[("tA", 960, "A"), ("tC", 3840, "X"), ("tS", 4800, "Y")]),
            bottom: ports(&[("tA", 960, "A"), ("tC", 3840, "X"), ("tS", 4800, "S")]),
            left: ports(&[("yC", 2520, "CO")]),
            right: ports(&[("yC", 2520, "CI")]),
        };
        let product = PortPlan {
            family: "partial_product".into(),
            width_key: "arithmetic".into(),
            width: 7680,
            cells: vec!["PP_AND_FA".into(), "PP_NAND_FA".into()],
            top: ports(&[("tA", 960, "A"), ("tC", 3840, "CI"), ("tS", 4800, "SI")]),
            bottom: ports(&[("tA", 960, "A"), ("tC", 3840, "CO"), ("tS", 4800, "SD")]),
            left: ports(&[("yB", 1260, "B"), ("yS", 2520, "SD")]),
            right: ports(&[("yB", 1260, "B"), ("yS", 2520, "SO")]),
        };
        assert_eq!(template.ports, vec![ripple, product]);
        assert_eq!(template.plan_of("FA_AMA2").unwrap().family, "ripple_carry");
        assert_eq!(template.plan_of("PP_NAND_FA").unwrap().family, "partial_product");
        assert!(template.plan_of("ENDCAP_FA").is_none());
    }

    #[test]
    fn the_port_plans_follow_the_tracks_they_name() {
        let template = parse(&altered("yC = ", "yC = 2.94")).unwrap();
        assert_eq!(template.ports[0].right[0].at, 2940);
        // the order of the file, not of the keys
        let template = parse(&planned("partial_product", "left = ", "left = { yS = \"SD\", yB = \"B\" }")).unwrap();
        assert_eq!(template.ports[1].left.iter().map(|port| port.track).collect::<Vec<_>>(), ["yS", "yB"]);
    }

    #[test]
    fn an_unknown_track_or_one_of_the_other_edge_is_refused() {
        refused_naming(&planned("ripple_carry", "top = ", "top = { tA = \"A\", tC = \"X\", tQ = \"Y\" }"), "ports.ripple_carry.top.tQ");
        refused_naming(&planned("ripple_carry", "left = ", "left = { tC = \"CO\" }"), "ports.ripple_carry.left.tC");
        refused_naming(&planned("partial_product", "bottom = ", "bottom = { tA = \"A\", tC = \"CO\", yS = \"SD\" }"), "ports.partial_product.bottom.yS");
        // pin_width lies under [metal2] and is no track
        refused_naming(&planned("partial_product", "top = ", "top = { tA = \"A\", tC = \"CI\", pin_width = \"SI\" }"), "ports.partial_product.top.pin_width");
    }

    #[test]
    fn a_width_that_names_no_key_of_widths_is_refused() {
        refused_naming(&planned("partial_product", "width = ", "width = \"arithmetics\""), "ports.partial_product.width");
        refused_naming(&planned("ripple_carry", "width = ", "width = \"pitch\""), "ports.ripple_carry.width");
    }

    #[test]
    fn a_track_unused_on_the_opposite_edge_is_refused() {
        refused_naming(&planned("ripple_carry", "bottom = ", "bottom = { tA = \"A\", tC = \"X\" }"), "ports.ripple_carry.top.tS");
        refused_naming(&planned("ripple_carry", "top = ", "top = { tA = \"A\", tC = \"X\" }"), "ports.ripple_carry.bottom.tS");
        refused_naming(&planned("partial_product", "left = ", "left = { yB = \"B\" }"), "ports.partial_product.right.yS");
        refused_naming(&planned("ripple_carry", "right = ", "right = { yC = \"CI\", yB = \"B\" }"), "ports.ripple_carry.right.yB");
    }

    #[test]
    fn a_port_name_that_is_no_identifier_is_refused() {
        for name in ["", "1A", "_A", "A-B", "A B", "\u{c4}"] {
            let line = format!("right = {{ yC = {name:?} }}");
            refused_naming(&planned("ripple_carry", "right = ", &line), "ports.ripple_carry.right.yC");
        }
        let template = parse(&planned("ripple_carry", "right = ", "right = { yC = \"ci_2\" }")).unwrap();
        assert_eq!(template.ports[0].right[0].port, "ci_2");
    }

    #[test]
    fn one_port_on_two_tracks_of_an_edge_is_allowed() {
        let template = parse(&planned("ripple_carry", "top = ", "top = { tA = \"A\", tC = \"A\", tS = \"Y\" }")).unwrap();
        assert_eq!(template.ports[0].top.iter().filter(|port| port.port == "A").count(), 2);
        // one track twice is no TOML
        assert!(parse(&planned("ripple_carry", "top = ", "top = { tA = \"A\", tA = \"X\", tS = \"Y\" }")).is_err());
    }

    #[test]
    fn a_cell_in_two_families_or_a_family_without_cells_is_refused() {
        refused_naming(&planned("partial_product", "cells = ", "cells = [\"PP_AND_FA\", \"FA_AMA2\"]"), "ports.partial_product.cells names FA_AMA2");
        refused_naming(&planned("ripple_carry", "cells = ", "cells = [\"FA_MIRROR\", \"FA_MIRROR\"]"), "ports.ripple_carry.cells names FA_MIRROR twice");
        refused_naming(&planned("ripple_carry", "cells = ", "cells = [\"FA_MIRROR\", \"\"]"), "ports.ripple_carry.cells");
        refused_naming(&planned("ripple_carry", "cells = ", "cells = []"), "ports.ripple_carry.cells is empty");
        assert!(parse(&planned("ripple_carry", "cells = ", "cells = [\"FA_MIRROR\"]")).is_ok());
    }

    #[test]
    fn a_family_without_ports_is_refused() {
        // ports on the left and right edges alone are enough
        let text = in_family(&planned("ripple_carry", "top = ", "top = {}"), "ripple_carry", "bottom = ", "bottom = {}");
        assert!(parse(&text).is_ok());
        let text = in_family(&in_family(&text, "ripple_carry", "left = ", "left = {}"), "ripple_carry", "right = ", "right = {}");
        refused_naming(&text, "ports.ripple_carry has no port");
    }

    #[test]
    fn a_missing_or_garbled_port_table_fails() {
        let error = parse(&without_ports()).unwrap_err();
        assert!(error.contains("missing field `ports`"), "{error}");
        refused_naming(&format!("{}\n[ports]\n", without_ports()), "ports holds no family");
        let error = parse(&planned("ripple_carry", "top = ", "top = { tA = A }")).unwrap_err();
        assert!(error.contains("does not parse"), "{error}");
        assert!(parse(&planned("ripple_carry", "top = ", "top = { tA = 1 }")).is_err());
        assert!(parse(&planned("ripple_carry", "top = ", "top = [\"A\"]")).is_err());
        assert!(parse(&planned("ripple_carry", "cells = ", "cells = \"FA_MIRROR\"")).is_err());
        assert!(parse(&planned("ripple_carry", "width = ", "width = 7.68")).is_err());
        let error = parse(&planned("ripple_carry", "top = ", "")).unwrap_err();
        assert!(error.contains("missing field `top`"), "{error}");
        let error = parse(&planned("ripple_carry", "top = ", "tops = { tA = \"A\", tC = \"X\", tS = \"Y\" }")).unwrap_err();
        assert!(error.contains("unknown field `tops`"), "{error}");
    }
}
