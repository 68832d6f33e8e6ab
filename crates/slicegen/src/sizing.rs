//! Transistor widths. FA_MIRROR is drawn from the widths of spec/sizes.toml. The unit rule of logical
//! effort that gave its committed widths stays here: the unit NMOS is the least Activ width, the unit
//! PMOS is wider by the P/N ratio, and a device in a series stack of depth d is d units wide, so that
//! every pull network drives like a unit inverter. Output inverters are three units wide.

use crate::tech::{ACT_A, GRID};
use crate::template::length;
use geom::Coord;
use serde::Deserialize;
use std::path::Path;

/// P/N width ratio of a unit inverter, the square root of the measured mobility ratio (about 2),
/// which gives the least mean of rise and fall delay.
pub const P_OVER_N: f64 = 1.4;

/// Units of the inverters that drive the slice's outputs.
pub const OUTPUT_UNITS: Coord = 3;

// the unit rule stays for slices that are sized by units; FA_MIRROR reads spec/sizes.toml
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Sizes {
    pub unit_n: Coord,
    pub unit_p: Coord,
}

fn on_grid(value: f64) -> Coord {
    let nanometres = value.round() as Coord;
    nanometres - nanometres % GRID
}

impl Sizes {
    pub fn derived() -> Sizes {
        Sizes { unit_n: ACT_A, unit_p: on_grid(ACT_A as f64 * P_OVER_N) }
    }

    /// (NMOS, PMOS) widths of a device in a stack of the given depth.
    pub fn depth(&self, depth: Coord) -> (Coord, Coord) {
        (depth * self.unit_n, depth * self.unit_p)
    }

    pub fn output(&self) -> (Coord, Coord) {
        self.depth(OUTPUT_UNITS)
    }
}

/// NMOS and PMOS widths of one device, or of one finger, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Pair {
    pub nmos: Coord,
    pub pmos: Coord,
}

/// FA_MIRROR's device groups, as spec/sizes.toml gives them.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct FaMirror {
    pub carry: Pair,
    /// fingers of the carry stage's CI stack: MN/MP_CARRY_CI and the X and Y devices under it
    pub ci_fingers: Coord,
    pub co_inverter: Pair,
    pub co_fingers: Coord,
    /// how many of the CO inverter's fingers stand in the bottom half, the first among them
    pub co_bottom: Coord,
    pub sum_parallel: Pair,
    pub sum_con: Pair,
    pub sum_series: Pair,
    pub s_inverter: Pair,
}

impl FaMirror {
    /// The unit rule of FA_MIRROR sizing: every device as many units wide as its stack is deep,
    /// and each output inverter three units in one finger.
    pub fn unit_rule() -> FaMirror {
        let sizes = Sizes::derived();
        let pair = |(nmos, pmos): (Coord, Coord)| Pair { nmos, pmos };
        FaMirror {
            carry: pair(sizes.depth(2)),
            ci_fingers: 1,
            co_inverter: pair(sizes.output()),
            co_fingers: 1,
            co_bottom: 1,
            sum_parallel: pair(sizes.depth(2)),
            sum_con: pair(sizes.depth(2)),
            sum_series: pair(sizes.depth(3)),
            s_inverter: pair(sizes.output()),
        }
    }

    /// Every group of equal devices with the key of its table, for errors.
    pub fn groups(&self) -> [(&'static str, Pair); 6] {
        [
            ("FA_MIRROR.carry", self.carry),
            ("FA_MIRROR.co_inverter", self.co_inverter),
            ("FA_MIRROR.sum_parallel", self.sum_parallel),
            ("FA_MIRROR.sum_con", self.sum_con),
            ("FA_MIRROR.sum_series", self.sum_series),
            ("FA_MIRROR.s_inverter", self.s_inverter),
        ]
    }
}

/// FA_AMA2's device groups, as spec/sizes.toml gives them.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct FaAma2 {
    pub x_inverter: Pair,
    pub x_fingers: Coord,
    pub co_inverter: Pair,
    pub co_fingers: Coord,
    pub sum_ci: Pair,
    pub sum_con_y: Pair,
    pub s_inverter: Pair,
}

impl FaAma2 {
    /// Every group of equal devices with the key of its table, for errors.
    pub fn groups(&self) -> [(&'static str, Pair); 5] {
        [
            ("FA_AMA2.x_inverter", self.x_inverter),
            ("FA_AMA2.co_inverter", self.co_inverter),
            ("FA_AMA2.sum_ci", self.sum_ci),
            ("FA_AMA2.sum_con_y", self.sum_con_y),
            ("FA_AMA2.s_inverter", self.s_inverter),
        ]
    }
}

/// The partial-product gate of PP_AND_FA (a NAND2 and an inverter) or of PP_NAND_FA (a NAND2 alone).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Gate {
    /// the table of spec/sizes.toml, for errors
    pub table: &'static str,
    pub nand: Pair,
    pub nand_fingers: Coord,
    pub inverter: Option<Pair>,
    pub inverter_fingers: Coord,
}

impl Gate {
    /// Every group of equal devices with the key of its table, for errors.
    pub fn groups(&self) -> Vec<(String, Pair)> {
        let mut groups = vec![(format!("{}.nand", self.table), self.nand)];
        if let Some(inverter) = self.inverter {
            groups.push((format!("{}.inverter", self.table), inverter));
        }
        groups
    }
}

/// Every table of spec/sizes.toml.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct All {
    pub fa_mirror: FaMirror,
    pub fa_ama2: FaAma2,
    pub pp_and_fa: Gate,
    pub pp_nand_fa: Gate,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Raw {
    #[serde(rename = "FA_MIRROR")]
    fa_mirror: RawFaMirror,
    #[serde(rename = "FA_AMA2")]
    fa_ama2: RawFaAma2,
    #[serde(rename = "PP_AND_FA")]
    pp_and_fa: RawAndGate,
    #[serde(rename = "PP_NAND_FA")]
    pp_nand_fa: RawNandGate,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawFaAma2 {
    x_inverter: RawFingeredPair,
    co_inverter: RawFingeredPair,
    sum_ci: RawPair,
    sum_con_y: RawPair,
    s_inverter: RawPair,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawAndGate {
    nand: RawFingeredPair,
    inverter: RawFingeredPair,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawFingeredPair {
    nmos: f64,
    pmos: f64,
    fingers: i64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawNandGate {
    nand: RawFingeredPair,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawFaMirror {
    carry: RawCarry,
    co_inverter: RawFingered,
    sum_parallel: RawPair,
    sum_con: RawPair,
    sum_series: RawPair,
    s_inverter: RawPair,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawPair {
    nmos: f64,
    pmos: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCarry {
    nmos: f64,
    pmos: f64,
    ci_fingers: i64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawFingered {
    nmos: f64,
    pmos: f64,
    fingers: i64,
    bottom_fingers: i64,
}

/// A device width in nm, refused where it is off the grid or under the least Activ width.
fn width(key: &str, microns: f64) -> Result<Coord, String> {
    let nanometres = length(key, microns)?;
    if nanometres < ACT_A {
        return Err(format!("{key} = {} um is under Act.a ({} um)", geom::um(nanometres), geom::um(ACT_A)));
    }
    Ok(nanometres)
}

fn pair(table: &str, raw: &RawPair) -> Result<Pair, String> {
    Ok(Pair { nmos: width(&format!("{table}.nmos"), raw.nmos)?, pmos: width(&format!("{table}.pmos"), raw.pmos)? })
}

/// FA_MIRROR's sizes.
#[cfg(test)]
pub fn parse(text: &str) -> Result<FaMirror, String> {
    Ok(parse_all(text)?.fa_mirror)
}

/// FA_AMA2's sizes.
#[cfg(test)]
pub fn parse_fa_ama2(text: &str) -> Result<FaAma2, String> {
    Ok(parse_all(text)?.fa_ama2)
}

/// Every slice's sizes.
pub fn parse_all(text: &str) -> Result<All, String> {
    let raw: Raw = toml::from_str(text).map_err(|error| format!("the sizes do not parse: {}", error.to_string().trim()))?;
    let (nand, nand_fingers) = fingered("PP_AND_FA.nand", &raw.pp_and_fa.nand)?;
    let (inverter, inverter_fingers) = fingered("PP_AND_FA.inverter", &raw.pp_and_fa.inverter)?;
    let pp_and_fa = Gate { table: "PP_AND_FA", nand, nand_fingers, inverter: Some(inverter), inverter_fingers };
    let (nand, nand_fingers) = fingered("PP_NAND_FA.nand", &raw.pp_nand_fa.nand)?;
    let pp_nand_fa = Gate { table: "PP_NAND_FA", nand, nand_fingers, inverter: None, inverter_fingers: 0 };
    Ok(All { fa_mirror: fa_mirror(&raw.fa_mirror)?, fa_ama2: fa_ama2(&raw.fa_ama2)?, pp_and_fa, pp_nand_fa })
}

/// The widths and finger count of a table, each finger as wide as the table gives.
fn fingered(table: &str, raw: &RawFingeredPair) -> Result<(Pair, Coord), String> {
    if raw.fingers < 1 {
        return Err(format!("{table}.fingers = {} must be at least 1", raw.fingers));
    }
    Ok((pair(table, &RawPair { nmos: raw.nmos, pmos: raw.pmos })?, raw.fingers as Coord))
}

fn fa_ama2(raw: &RawFaAma2) -> Result<FaAma2, String> {
    let (x_inverter, x_fingers) = fingered("FA_AMA2.x_inverter", &raw.x_inverter)?;
    let (co_inverter, co_fingers) = fingered("FA_AMA2.co_inverter", &raw.co_inverter)?;
    Ok(FaAma2 {
        x_inverter,
        x_fingers,
        co_inverter,
        co_fingers,
        sum_ci: pair("FA_AMA2.sum_ci", &raw.sum_ci)?,
        sum_con_y: pair("FA_AMA2.sum_con_y", &raw.sum_con_y)?,
        s_inverter: pair("FA_AMA2.s_inverter", &raw.s_inverter)?,
    })
}

fn fa_mirror(raw: &RawFaMirror) -> Result<FaMirror, String> {
    let co = &raw.co_inverter;
    let carry = &raw.carry;
    if carry.ci_fingers < 1 {
        return Err(format!("FA_MIRROR.carry.ci_fingers = {} must be at least 1", carry.ci_fingers));
    }
    if co.fingers < 1 {
        return Err(format!("FA_MIRROR.co_inverter.fingers = {} must be at least 1", co.fingers));
    }
    if co.bottom_fingers < 1 || co.bottom_fingers > co.fingers {
        return Err(format!("FA_MIRROR.co_inverter.bottom_fingers = {} must be from 1 to fingers = {}", co.bottom_fingers, co.fingers));
    }
    Ok(FaMirror {
        carry: pair("FA_MIRROR.carry", &RawPair { nmos: carry.nmos, pmos: carry.pmos })?,
        ci_fingers: carry.ci_fingers as Coord,
        co_inverter: pair("FA_MIRROR.co_inverter", &RawPair { nmos: co.nmos, pmos: co.pmos })?,
        co_fingers: co.fingers as Coord,
        co_bottom: co.bottom_fingers as Coord,
        sum_parallel: pair("FA_MIRROR.sum_parallel", &raw.sum_parallel)?,
        sum_con: pair("FA_MIRROR.sum_con", &raw.sum_con)?,
        sum_series: pair("FA_MIRROR.sum_series", &raw.sum_series)?,
        s_inverter: pair("FA_MIRROR.s_inverter", &raw.s_inverter)?,
    })
}

pub fn read(path: &Path) -> Result<All, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {error}", path.display()))?;
    parse_all(&text).map_err(|error| format!("{}: {error}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const COMMITTED: &str = include_str!("../../../spec/sizes.toml");

    /// The committed file with one line of a table replaced.
    fn altered(table: &str, key: &str, line: &str) -> String {
        let start = COMMITTED.find(&format!("[FA_MIRROR.{table}]")).expect("the committed sizes have the table");
        let offset = COMMITTED[start..].find(&format!("\n{key} = ")).expect("the table has the key") + start + 1;
        let end = COMMITTED[offset..].find('\n').map_or(COMMITTED.len(), |at| at + offset);
        format!("{}{line}{}", &COMMITTED[..offset], &COMMITTED[end..])
    }

    #[test]
    fn stacks_widen_by_their_depth() {
        let sizes = Sizes::derived();
        assert_eq!(sizes.depth(1), (150, 210));
        assert_eq!(sizes.depth(2), (300, 420));
        assert_eq!(sizes.depth(3), (450, 630));
    }

    #[test]
    fn the_committed_sizes_widen_the_carry_stage_and_finger_its_ci_stack() {
        let expected = FaMirror { carry: Pair { nmos: 450, pmos: 630 }, ci_fingers: 2, ..FaMirror::unit_rule() };
        assert_eq!(parse(COMMITTED).unwrap(), expected);
        let units = Sizes::derived();
        assert_eq!(FaMirror::unit_rule().sum_series, Pair { nmos: units.depth(3).0, pmos: units.depth(3).1 });
    }

    #[test]
    fn a_width_off_the_grid_or_under_act_a_is_refused_by_key() {
        assert_eq!(parse(&altered("carry", "nmos", "nmos = 0.15")).unwrap().carry.nmos, 150);
        let error = parse(&altered("carry", "nmos", "nmos = 0.145")).unwrap_err();
        assert!(error.contains("FA_MIRROR.carry.nmos = 0.145 um is under Act.a"), "{error}");
        let error = parse(&altered("sum_series", "pmos", "pmos = 0.632")).unwrap_err();
        assert!(error.contains("FA_MIRROR.sum_series.pmos") && error.contains("5 nm"), "{error}");
        let error = parse(&altered("co_inverter", "pmos", "pmos = 0")).unwrap_err();
        assert!(error.contains("FA_MIRROR.co_inverter.pmos"), "{error}");
    }

    #[test]
    fn fingers_under_one_are_refused_by_key() {
        assert_eq!(parse(&altered("co_inverter", "fingers", "fingers = 1")).unwrap().co_fingers, 1);
        let error = parse(&altered("co_inverter", "fingers", "fingers = 0")).unwrap_err();
        assert!(error.contains("FA_MIRROR.co_inverter.fingers = 0"), "{error}");
        let error = parse(&altered("co_inverter", "fingers", "fingers = 1.5")).unwrap_err();
        assert!(error.contains("fingers"), "{error}");
    }

    #[test]
    fn ci_fingers_under_one_are_refused_by_key() {
        assert_eq!(parse(&altered("carry", "ci_fingers", "ci_fingers = 1")).unwrap().ci_fingers, 1);
        assert_eq!(parse(&altered("carry", "ci_fingers", "ci_fingers = 2")).unwrap().ci_fingers, 2);
        let error = parse(&altered("carry", "ci_fingers", "ci_fingers = 0")).unwrap_err();
        assert!(error.contains("FA_MIRROR.carry.ci_fingers = 0 must be at least 1"), "{error}");
        let error = parse(&altered("carry", "ci_fingers", "ci_fingers = 2.0")).unwrap_err();
        assert!(error.contains("ci_fingers"), "{error}");
        let error = parse(&altered("carry", "ci_fingers", "")).unwrap_err();
        assert!(error.contains("missing field `ci_fingers`"), "{error}");
    }

    #[test]
    fn bottom_fingers_outside_one_to_fingers_are_refused_by_key() {
        let three = altered("co_inverter", "fingers", "fingers = 3");
        let with = |line: &str| {
            let offset = three.find("\nbottom_fingers = ").expect("the committed sizes have bottom_fingers") + 1;
            let end = three[offset..].find('\n').map_or(three.len(), |at| at + offset);
            parse(&format!("{}{line}{}", &three[..offset], &three[end..]))
        };
        for count in 1..=3 {
            let sizes = with(&format!("bottom_fingers = {count}")).unwrap();
            assert_eq!((sizes.co_fingers, sizes.co_bottom), (3, count));
        }
        for count in [0, 4] {
            let error = with(&format!("bottom_fingers = {count}")).unwrap_err();
            assert!(error.contains(&format!("FA_MIRROR.co_inverter.bottom_fingers = {count} must be from 1 to fingers = 3")), "{error}");
        }
        let error = with("bottom_fingers = 2.0").unwrap_err();
        assert!(error.contains("bottom_fingers"), "{error}");
        let error = with("").unwrap_err();
        assert!(error.contains("missing field `bottom_fingers`"), "{error}");
    }

    #[test]
    fn an_unknown_or_missing_key_is_named() {
        let error = parse(&altered("carry", "nmos", "nmos = 0.3\nnmos_fingers = 2")).unwrap_err();
        assert!(error.contains("unknown field `nmos_fingers`"), "{error}");
        let error = parse(&format!("{COMMITTED}\n[FA_MIRROR.spare]\nnmos = 0.3\n")).unwrap_err();
        assert!(error.contains("unknown field `spare`"), "{error}");
        let error = parse(&format!("{COMMITTED}\n[PP_OR_FA.nand]\nnmos = 0.3\n")).unwrap_err();
        assert!(error.contains("unknown field `PP_OR_FA`"), "{error}");
        let error = parse(&altered("s_inverter", "pmos", "")).unwrap_err();
        assert!(error.contains("missing field `pmos`"), "{error}");
    }

    /// The committed file with one line of an FA_AMA2 table replaced.
    fn altered_ama2(table: &str, key: &str, line: &str) -> String {
        gate_altered(&format!("FA_AMA2.{table}"), key, line)
    }

    /// The committed file with one line of a partial-product table replaced.
    fn gate_altered(table: &str, key: &str, line: &str) -> String {
        let start = COMMITTED.find(&format!("[{table}]")).expect("the committed sizes have the table");
        let offset = COMMITTED[start..].find(&format!("\n{key} = ")).expect("the table has the key") + start + 1;
        let end = COMMITTED[offset..].find('\n').map_or(COMMITTED.len(), |at| at + offset);
        format!("{}{line}{}", &COMMITTED[..offset], &COMMITTED[end..])
    }

    #[test]
    fn the_committed_fa_ama2_sizes() {
        let sizes = parse_fa_ama2(COMMITTED).unwrap();
        let output = Pair { nmos: 450, pmos: 630 };
        assert_eq!((sizes.x_inverter, sizes.co_inverter, sizes.s_inverter), (output, output, output));
        assert_eq!(sizes.sum_con_y, Pair { nmos: 450, pmos: 630 });
        assert_eq!(sizes.sum_ci, Pair { nmos: 450, pmos: 450 });
        assert_eq!((sizes.x_fingers, sizes.co_fingers), (2, 1));
        assert_eq!(parse(COMMITTED).unwrap(), parse(COMMITTED).unwrap());
    }

    #[test]
    fn fa_ama2_widths_and_fingers_are_refused_by_key() {
        for table in ["x_inverter", "co_inverter", "sum_ci", "sum_con_y", "s_inverter"] {
            assert_eq!(parse_fa_ama2(&altered_ama2(table, "nmos", "nmos = 0.15")).unwrap().groups().iter().filter(|(_, pair)| pair.nmos == 150).count(), 1);
            let error = parse_fa_ama2(&altered_ama2(table, "nmos", "nmos = 0.145")).unwrap_err();
            assert!(error.contains(&format!("FA_AMA2.{table}.nmos = 0.145 um is under Act.a")), "{error}");
            let error = parse_fa_ama2(&altered_ama2(table, "pmos", "pmos = 0.632")).unwrap_err();
            assert!(error.contains(&format!("FA_AMA2.{table}.pmos")) && error.contains("5 nm"), "{error}");
        }
        for table in ["x_inverter", "co_inverter"] {
            assert!(parse_fa_ama2(&altered_ama2(table, "fingers", "fingers = 1")).is_ok());
            let error = parse_fa_ama2(&altered_ama2(table, "fingers", "fingers = 0")).unwrap_err();
            assert!(error.contains(&format!("FA_AMA2.{table}.fingers = 0 must be at least 1")), "{error}");
            let error = parse_fa_ama2(&altered_ama2(table, "fingers", "fingers = 1.5")).unwrap_err();
            assert!(error.contains("fingers"), "{error}");
            let error = parse_fa_ama2(&altered_ama2(table, "fingers", "")).unwrap_err();
            assert!(error.contains("missing field `fingers`"), "{error}");
        }
        // FA_MIRROR's sizes are refused too where FA_AMA2's are wrong, and the other way round
        assert!(parse(&altered_ama2("sum_ci", "nmos", "nmos = 0.145")).unwrap_err().contains("FA_AMA2.sum_ci.nmos"));
        assert!(parse_fa_ama2(&altered("carry", "nmos", "nmos = 0.145")).unwrap_err().contains("FA_MIRROR.carry.nmos"));
    }

    #[test]
    fn an_unknown_or_missing_fa_ama2_key_is_named() {
        let error = parse_fa_ama2(&altered_ama2("sum_ci", "nmos", "nmos = 0.3\nfingers = 2")).unwrap_err();
        assert!(error.contains("unknown field `fingers`"), "{error}");
        let error = parse_fa_ama2(&format!("{COMMITTED}\n[FA_AMA2.carry]\nnmos = 0.3\n")).unwrap_err();
        assert!(error.contains("unknown field `carry`"), "{error}");
        let error = parse_fa_ama2(&altered_ama2("s_inverter", "pmos", "")).unwrap_err();
        assert!(error.contains("missing field `pmos`"), "{error}");
        let start = COMMITTED.find("[FA_AMA2.").unwrap();
        let error = parse(&COMMITTED[..start]).unwrap_err();
        assert!(error.contains("missing field `FA_AMA2`"), "{error}");
    }

    #[test]
    fn the_partial_product_gates_read_and_are_checked_by_key() {
        let all = parse_all(COMMITTED).unwrap();
        assert_eq!(all.pp_and_fa, Gate { table: "PP_AND_FA", nand: Pair { nmos: 450, pmos: 420 }, nand_fingers: 1, inverter: Some(Pair { nmos: 450, pmos: 630 }), inverter_fingers: 1 });
        assert_eq!((all.pp_nand_fa.table, all.pp_nand_fa.inverter, all.pp_nand_fa.nand_fingers), ("PP_NAND_FA", None, 1));
        assert_eq!(all.pp_and_fa.groups().iter().map(|(key, _)| key.as_str()).collect::<Vec<_>>(), ["PP_AND_FA.nand", "PP_AND_FA.inverter"]);
        assert_eq!(parse_all(&gate_altered("PP_NAND_FA.nand", "nmos", "nmos = 0.15")).unwrap().pp_nand_fa.nand.nmos, 150);
        let error = parse_all(&gate_altered("PP_NAND_FA.nand", "nmos", "nmos = 0.145")).unwrap_err();
        assert!(error.contains("PP_NAND_FA.nand.nmos = 0.145 um is under Act.a"), "{error}");
        let error = parse_all(&gate_altered("PP_AND_FA.inverter", "pmos", "pmos = 0.632")).unwrap_err();
        assert!(error.contains("PP_AND_FA.inverter.pmos") && error.contains("5 nm"), "{error}");
        let error = parse_all(&gate_altered("PP_AND_FA.nand", "pmos", "pmos = 0.3\nbottom_fingers = 2")).unwrap_err();
        assert!(error.contains("unknown field `bottom_fingers`"), "{error}");
        let error = parse_all(&format!("{COMMITTED}\n[PP_NAND_FA.inverter]\nnmos = 0.45\npmos = 0.63\n")).unwrap_err();
        assert!(error.contains("unknown field `inverter`"), "{error}");
        let error = parse_all(&gate_altered("PP_AND_FA.inverter", "nmos", "")).unwrap_err();
        assert!(error.contains("missing field `nmos`"), "{error}");
        let without = COMMITTED[..COMMITTED.find("[PP_NAND_FA.nand]").unwrap()].to_string();
        assert!(parse_all(&without).unwrap_err().contains("missing field `PP_NAND_FA`"));
    }

    #[test]
    fn partial_product_fingers_under_one_are_refused_by_key() {
        for table in ["PP_AND_FA.nand", "PP_AND_FA.inverter", "PP_NAND_FA.nand"] {
            let all = parse_all(&gate_altered(table, "fingers", "fingers = 2")).unwrap();
            let counts = [all.pp_and_fa.nand_fingers, all.pp_and_fa.inverter_fingers, all.pp_nand_fa.nand_fingers];
            assert_eq!(counts.iter().filter(|&&count| count == 2).count(), 1, "{table}: {counts:?}");
            let error = parse_all(&gate_altered(table, "fingers", "fingers = 0")).unwrap_err();
            assert!(error.contains(&format!("{table}.fingers = 0 must be at least 1")), "{error}");
            let error = parse_all(&gate_altered(table, "fingers", "fingers = 1.5")).unwrap_err();
            assert!(error.contains("fingers"), "{error}");
            let error = parse_all(&gate_altered(table, "fingers", "")).unwrap_err();
            assert!(error.contains("missing field `fingers`"), "{error}");
        }
    }

    #[test]
    fn a_missing_or_garbled_file_is_refused() {
        assert!(parse("").unwrap_err().contains("missing field `FA_MIRROR`"));
        let error = parse(&altered("carry", "nmos", "nmos = 0.30 um")).unwrap_err();
        assert!(error.contains("do not parse"), "{error}");
        let error = parse(&altered("carry", "nmos", "nmos = \"0.30\"")).unwrap_err();
        assert!(error.contains("nmos"), "{error}");
        let error = read(Path::new("spec/no_such_sizes.toml")).unwrap_err();
        assert!(error.contains("cannot read spec/no_such_sizes.toml"), "{error}");
    }
}
