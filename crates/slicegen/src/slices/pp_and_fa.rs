//! PP_AND_FA's devices, placed without wiring, to set the width that the partial-product and
//! ripple-carry families share. PP_AND_FA is FA_MIRROR's mirror adder with an AND gate (a NAND2 and
//! an inverter) that forms A.B for the adder's X input.

use crate::draw::{Half, Slice};
use crate::mos::{self, Item, Lead};
use crate::sizing::{FaMirror, Pair, Sizes};
use crate::slices::fa_mirror::{self, CHANNEL};
use crate::slices::pp_fa;
use crate::tech::*;
use crate::template::Template;
use geom::{um, Coord};

const HALVES: [Half; 2] = [Half::Bottom, Half::Top];

/// The re-sizing sweep: carry-stage widths (NMOS, PMOS) and CO inverter fingers of the output size.
pub const CARRY_SWEEP: [(Coord, Coord); 3] = [(300, 420), (375, 525), (450, 630)];
pub const CI_FINGER_SWEEP: [Coord; 2] = [1, 2];
pub const CO_FINGER_SWEEP: [Coord; 3] = [1, 2, 3];

/// Metal2 columns that PP_AND_FA's port plan needs beyond FA_MIRROR's, each counted as one pitch.
/// AB must reach the X gates of both halves, which FA_MIRROR feeds from tC, and tC carries CI in and
/// CO out here. B must come down from Metal3 yB to the NAND2. S leaves on Metal3 yS at the right, so
/// its drain cannot stand on tS as in FA_MIRROR, because tS carries SD at the bottom.
pub const EXTRA_METAL2_COLUMNS: Coord = 3;

/// The least Activ that holds a contact: Cnt.a with Cnt.c on each side.
const LEAST_CONTACTED: Coord = CNT_A + 2 * CNT_C;

/// A carry stage, its CI fingers and CO fingers, every CO finger in the bottom half, and the rest
/// of the adder at the unit rule.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Candidate {
    pub carry: (Coord, Coord),
    pub ci_fingers: Coord,
    pub co_fingers: Coord,
}

impl Candidate {
    pub fn sizes(&self) -> FaMirror {
        let carry = Pair { nmos: self.carry.0, pmos: self.carry.1 };
        FaMirror { carry, ci_fingers: self.ci_fingers, co_fingers: self.co_fingers, co_bottom: self.co_fingers, ..FaMirror::unit_rule() }
    }
}

pub fn sweep() -> Vec<Candidate> {
    let mut all = Vec::new();
    for &carry in &CARRY_SWEEP {
        for &ci_fingers in &CI_FINGER_SWEEP {
            for &co_fingers in &CO_FINGER_SWEEP {
                all.push(Candidate { carry, ci_fingers, co_fingers });
            }
        }
    }
    all
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct AndSizes {
    pub nand: (Coord, Coord),
    pub inverter: (Coord, Coord),
}

impl AndSizes {
    /// The unit rule: the NAND2's series NMOS 2 units and parallel PMOS 1 unit, the inverter 3 units.
    pub fn unit_rule(sizes: &Sizes) -> AndSizes {
        AndSizes { nand: (sizes.depth(2).0, sizes.depth(1).1), inverter: sizes.output() }
    }

    /// The unit rule with every device widened to hold a contact. The NAND2's 1-unit PMOS (210 nm)
    /// is narrower than a contact needs, and mos widens no diffusion at a contact, so it is drawn
    /// 300 nm wide. mos::place reads no widths, so the measure is the same at either width.
    pub fn drawable(sizes: &Sizes) -> AndSizes {
        let unit = AndSizes::unit_rule(sizes);
        let widen = |(n, p): (Coord, Coord)| (n.max(LEAST_CONTACTED), p.max(LEAST_CONTACTED));
        AndSizes { nand: widen(unit.nand), inverter: widen(unit.inverter) }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Strip {
    pub name: &'static str,
    pub items: Vec<Item>,
}

impl Strip {
    fn new(name: &'static str, items: Vec<Item>) -> Strip {
        Strip { name, items }
    }

    fn mirrored(&self) -> Strip {
        Strip { name: self.name, items: self.items.iter().rev().copied().collect() }
    }
}

/// FA_MIRROR's strips, bottom half and top half, as fa_mirror::draw lays them out at these sizes.
pub fn adder(sizes: &FaMirror) -> Result<[Vec<Strip>; 2], String> {
    let strips = fa_mirror::strips(sizes)?;
    let sum = if strips.top_co_items > 0 { "CO fingers and sum stage" } else { "sum stage" };
    Ok([vec![Strip::new("CO inverter", strips.co_inverter), Strip::new("carry stage and S inverter", strips.carry)], vec![Strip::new(sum, strips.sum)]])
}

/// The AND gate's alternatives: one strip whose NAND2 and inverter share a rail node, or the two
/// apart. A strip contacts both halves of every node, so the series node between the NMOS is
/// contacted too, where the PMOS output sets the pitch anyway.
pub fn and_gate(sizes: &AndSizes) -> Vec<Vec<Strip>> {
    let pair = |(nmos, pmos): (Coord, Coord)| Pair { nmos, pmos };
    let rail = Item::Node(Lead::Rail, Lead::Rail);
    let inverter_items = pp_fa::inverter_items(pair(sizes.inverter), 1);
    let nand_items: Vec<Item> = std::iter::once(rail).chain(pp_fa::nand_tail(pair(sizes.nand), 1, pp_fa::Variant::And)).collect();
    let joined = inverter_items.iter().chain(&nand_items[1..]).copied().collect();
    vec![vec![Strip::new("AND gate", joined)], vec![Strip::new("NAND2", nand_items), Strip::new("AND inverter", inverter_items)]]
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placement {
    pub half: Half,
    /// the strips that share rail nodes in this piece of Activ, from the left
    pub names: Vec<&'static str>,
    pub left: Coord,
    pub right: Coord,
}

#[derive(Clone, Debug)]
pub struct Packing {
    pub pitches: Coord,
    /// the width each half needs, side to side
    pub halves: [Coord; 2],
    pub strips: Vec<Placement>,
}

type Row = (Vec<&'static str>, Vec<Item>);

/// Neighbouring strips whose facing ends are both rail nodes share that node when `share` is set.
fn join(strips: &[Strip], share: bool) -> Vec<Row> {
    let rail = Item::Node(Lead::Rail, Lead::Rail);
    let mut rows: Vec<Row> = Vec::new();
    for strip in strips {
        match rows.last_mut() {
            Some((names, items)) if share && items.last() == Some(&rail) && strip.items.first() == Some(&rail) => {
                names.push(strip.name);
                items.extend_from_slice(&strip.items[1..]);
            }
            _ => rows.push((vec![strip.name], strip.items.clone())),
        }
    }
    rows
}

/// The width a half needs: NW.c at each side and Act.b between its pieces of Activ.
fn span(rows: &[Row]) -> Result<Coord, String> {
    if rows.is_empty() {
        return Ok(0);
    }
    let mut width = 2 * NW_C - ACT_B;
    for (_, items) in rows {
        width += mos::place(0, items)?.right + ACT_B;
    }
    Ok(width)
}

/// Every order of a half's strips in which the fixed strips keep their own order.
fn orders(fixed: &[Strip], free: &[Strip]) -> Vec<Vec<Strip>> {
    let Some((first, rest)) = free.split_first() else { return vec![fixed.to_vec()] };
    let mut all = Vec::new();
    for order in orders(fixed, rest) {
        for at in 0..=order.len() {
            let mut with = order.clone();
            with.insert(at, first.clone());
            all.push(with);
        }
    }
    all
}

/// The least width over the halves, orders and orientations of the free strips of each
/// alternative. The fixed strips keep their half, order and orientation. Among equal widths the
/// first found is kept. The pick is drawn on a scratch slice of that width, which checks NW.c to the
/// sides and Act.b between the strips of a half.
pub fn least(template: &Template, name: &str, fixed: &[Vec<Strip>; 2], alternatives: &[Vec<Strip>], share: bool) -> Result<Packing, String> {
    let mut best: Option<(Coord, [Coord; 2], [Vec<Row>; 2])> = None;
    for free in alternatives {
        let count = free.len();
        for halves in 0..1usize << count {
            for mirrors in 0..1usize << count {
                let mut sides: [Vec<Strip>; 2] = [Vec::new(), Vec::new()];
                for (index, strip) in free.iter().enumerate() {
                    let strip = if mirrors >> index & 1 == 1 { strip.mirrored() } else { strip.clone() };
                    sides[halves >> index & 1].push(strip);
                }
                let mut widths = [0; 2];
                let mut rows: [Vec<Row>; 2] = [Vec::new(), Vec::new()];
                for side in 0..2 {
                    for order in orders(&fixed[side], &sides[side]) {
                        let joined = join(&order, share);
                        let width = span(&joined)?;
                        if rows[side].is_empty() || width < widths[side] {
                            widths[side] = width;
                            rows[side] = joined;
                        }
                    }
                }
                let width = widths[0].max(widths[1]);
                if best.as_ref().is_none_or(|(least, _, _)| width < *least) {
                    best = Some((width, widths, rows));
                }
            }
        }
    }
    let Some((width, halves, rows)) = best else { return Err(format!("{name} has no strip arrangement to measure")) };
    if width == 0 {
        return Err(format!("{name} has no strips"));
    }
    let pitches = (width + template.pitch - 1) / template.pitch;
    let strips = drawn(template, name, pitches, &rows)?;
    Ok(Packing { pitches, halves, strips })
}

/// The rows drawn from the left of each half, Act.b apart, on a scratch slice.
fn drawn(template: &Template, name: &str, pitches: Coord, rows: &[Vec<Row>; 2]) -> Result<Vec<Placement>, String> {
    let width = pitches * template.pitch;
    let mut slice = Slice::new(name, template, width);
    let mut strips = Vec::new();
    for (&half, rows) in HALVES.iter().zip(rows) {
        let mut left = NW_C;
        for (names, items) in rows {
            let placed = mos::draw(&mut slice, half, left, items, CHANNEL).map_err(|error| format!("{name} at {pitches} pitches ({} um), {}: {error}", um(width), names.join(" + ")))?;
            strips.push(Placement { half, names: names.clone(), left, right: placed.right });
            left = placed.right + ACT_B;
        }
    }
    Ok(strips)
}

pub struct Widths {
    pub fa_mirror: Packing,
    pub pp_and_fa: Packing,
    /// PP_AND_FA with no strip sharing a rail node with another strip
    pub pp_and_fa_apart: Packing,
}

/// The devices-only widths of FA_MIRROR and PP_AND_FA at FA_MIRROR's sizes.
pub fn widths(template: &Template, sizes: &FaMirror, and: &AndSizes) -> Result<Widths, String> {
    let fixed = adder(sizes)?;
    let gate = and_gate(and);
    Ok(Widths {
        fa_mirror: least(template, "FA_MIRROR", &fixed, &[Vec::new()], true)?,
        pp_and_fa: least(template, "PP_AND_FA", &fixed, &gate, true)?,
        pp_and_fa_apart: least(template, "PP_AND_FA", &fixed, &gate, false)?,
    })
}

/// The least width in pitches, up to the template's, at which fa_mirror::draw draws these sizes
/// and its wiring passes the check.
pub fn least_drawn(template: &Template, sizes: &FaMirror) -> Result<Coord, String> {
    let most = template.arithmetic_width / template.pitch;
    for pitches in 1..=most {
        let mut narrow = template.clone();
        narrow.arithmetic_width = pitches * template.pitch;
        if fa_mirror::draw(&narrow, sizes).and_then(|slice| slice.check_wiring()).is_ok() {
            return Ok(pitches);
        }
    }
    let error = fa_mirror::draw(template, sizes).and_then(|slice| slice.check_wiring()).err().unwrap_or_default();
    Err(format!("FA_MIRROR does not draw at these sizes in {most} pitches or fewer: {error}"))
}

/// The least width in pitches at which FA_MIRROR draws at the unit-rule sizes, and that less its
/// devices-only width: the allowance for the columns its wiring takes. It is measured at the least
/// width rather than at the family width, because the family width is what it sets.
pub fn allowance(template: &Template) -> Result<(Coord, Coord), String> {
    let sizes = FaMirror::unit_rule();
    let drawn = least_drawn(template, &sizes).map_err(|error| format!("at the unit-rule sizes: {error}"))?;
    let devices = least(template, "FA_MIRROR", &adder(&sizes)?, &[Vec::new()], true)?.pitches;
    if drawn < devices {
        return Err(format!("FA_MIRROR draws in {drawn} pitches, under its devices-only width of {devices}"));
    }
    Ok((drawn, drawn - devices))
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Family {
    pub fa_mirror: Coord,
    pub pp_and_fa: Coord,
    pub width: Coord,
    /// the pitches FA_MIRROR leaves unused at the family width
    pub spare: Coord,
}

/// The widths each slice needs with the wiring allowance, and the family width, in pitches.
pub fn family(fa_devices: Coord, pp_devices: Coord, allowance: Coord) -> Family {
    let fa_mirror = fa_devices + allowance;
    let pp_and_fa = pp_devices + allowance + EXTRA_METAL2_COLUMNS;
    let width = fa_mirror.max(pp_and_fa);
    Family { fa_mirror, pp_and_fa, width, spare: width - fa_mirror }
}

/// PP_AND_FA's sizes: FA_MIRROR's committed ones with one finger of the CI stack and of the CO
/// inverter, because the partial-product rows pass their carries down a column of the tile, off the
/// critical path.
pub fn pp_and_fa_sizes(committed: &FaMirror) -> FaMirror {
    FaMirror { ci_fingers: 1, co_fingers: 1, co_bottom: 1, ..committed.clone() }
}

/// The report of `slicegen widths`: the candidate table, then FA_MIRROR and PP_AND_FA at the
/// committed sizes.
pub fn table(template: &Template, committed: &FaMirror) -> Result<String, String> {
    let pitch = template.pitch;
    let in_pitches = |count: Coord| format!("{count} ({})", um(count * pitch));
    let pair = |(n, p): (Coord, Coord)| format!("{n}/{p}");
    let sizes = Sizes::derived();
    let and = AndSizes::drawable(&sizes);
    let (drawn, allowance) = allowance(template)?;
    let drawn_devices = drawn - allowance;

    let mut text = String::new();
    let pitches = |count: Coord| format!("{count} {} ({} um)", if count == 1 { "pitch" } else { "pitches" }, um(count * pitch));
    text += &format!(
        "At the unit-rule sizes FA_MIRROR draws in {} at the least, and its devices alone take {}, so the wiring allowance is {}. Every width with wiring below adds this allowance.\n",
        pitches(drawn),
        pitches(drawn_devices),
        pitches(allowance)
    );
    text += &format!(
        "The AND gate is a NAND2 of {} nm (the unit rule gives {} nm) and an inverter of {} nm. PP_AND_FA's port plan needs {EXTRA_METAL2_COLUMNS} Metal2 columns beyond FA_MIRROR's.\n",
        pair(and.nand),
        pair(AndSizes::unit_rule(&sizes).nand),
        pair(and.inverter)
    );
    text += "Candidates: every CO finger in the bottom half, the sum stage and S inverter at the unit rule. Widths in pitches (um). \"AND apart\" lets no strip share a rail node with another.\n\n";
    let header = ["carry nm", "CI fingers", "CO fingers", "FA_MIRROR devices", "PP_AND_FA devices", "AND apart", "allowance", "extra Metal2", "PP_AND_FA needs", "family width", "FA_MIRROR spare"];
    let mut lines = vec![header.iter().map(|text| text.to_string()).collect::<Vec<_>>()];
    for candidate in sweep() {
        let widths = widths(template, &candidate.sizes(), &and)?;
        let family = family(widths.fa_mirror.pitches, widths.pp_and_fa.pitches, allowance);
        lines.push(vec![
            pair(candidate.carry),
            candidate.ci_fingers.to_string(),
            candidate.co_fingers.to_string(),
            in_pitches(widths.fa_mirror.pitches),
            in_pitches(widths.pp_and_fa.pitches),
            in_pitches(widths.pp_and_fa_apart.pitches),
            allowance.to_string(),
            EXTRA_METAL2_COLUMNS.to_string(),
            in_pitches(family.pp_and_fa),
            in_pitches(family.width),
            in_pitches(family.spare),
        ]);
    }
    let columns: Vec<usize> = (0..header.len()).map(|column| lines.iter().map(|line| line[column].len()).max().unwrap_or(0)).collect();
    for line in &lines {
        let cells: Vec<String> = line.iter().zip(&columns).map(|(cell, width)| format!("{cell:<width$}")).collect();
        text += cells.join("  ").trim_end();
        text += "\n";
    }

    // the committed sizes: FA_MIRROR as drawn, PP_AND_FA with one CI finger and, for comparison, two
    let fingers = |count: Coord| format!("{count} {}", if count == 1 { "finger" } else { "fingers" });
    let carry = (committed.carry.nmos, committed.carry.pmos);
    let co = (committed.co_inverter.nmos, committed.co_inverter.pmos);
    let fa_devices = widths(template, committed, &and)?.fa_mirror.pitches;
    let fa_drawn = least_drawn(template, committed).map_err(|error| format!("at the committed sizes: {error}"))?;
    text += &format!(
        "\nAt the committed sizes (carry {} nm with {} of the CI stack, CO inverter {} nm in {} with {} in the bottom half) FA_MIRROR's devices alone take {}, and it draws in {} at the least.\n",
        pair(carry),
        fingers(committed.ci_fingers),
        pair(co),
        fingers(committed.co_fingers),
        committed.co_bottom,
        pitches(fa_devices),
        pitches(fa_drawn)
    );
    let pp_sizes = pp_and_fa_sizes(committed);
    let pp = widths(template, &pp_sizes, &and)?;
    let width = family(fa_devices, pp.pp_and_fa.pitches, allowance).pp_and_fa;
    let two = widths(template, &FaMirror { ci_fingers: 2, ..pp_sizes.clone() }, &and)?;
    let two_width = family(fa_devices, two.pp_and_fa.pitches, allowance).pp_and_fa;
    let fits = if fa_drawn <= width { "FA_MIRROR draws in that width".to_string() } else { format!("FA_MIRROR needs {} more", pitches(fa_drawn - width)) };
    text += &format!(
        "PP_AND_FA keeps one CI finger. Its devices take {} at these sizes, so with the allowance and its Metal2 columns it needs {}, the family width; {fits}, and the template gives {}. With two CI fingers PP_AND_FA's devices would take {} and it would need {}.\n",
        pitches(pp.pp_and_fa.pitches),
        pitches(width),
        pitches(template.arithmetic_width / pitch),
        pitches(two.pp_and_fa.pitches),
        pitches(two_width)
    );
    text += &format!(
        "\nPP_AND_FA's strips with one CI finger, {}. The bottom half needs {} um and the top half {} um. Activ from left to right:\n",
        pitches(pp.pp_and_fa.pitches),
        um(pp.pp_and_fa.halves[0]),
        um(pp.pp_and_fa.halves[1])
    );
    for strip in &pp.pp_and_fa.strips {
        let half = if strip.half == Half::Bottom { "bottom" } else { "top" };
        text += &format!("  {half:<6}  {:<40}  {} to {} um\n", strip.names.join(" + "), um(strip.left), um(strip.right));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing;
    use crate::testing::{committed, SIZES};

    fn node(net: &'static str) -> Item {
        Item::Node(Lead::Via(net), Lead::Via(net))
    }

    /// A strip of `gates` gates of 300/420 nm, each between two contacted nodes: 300 + 510 gates nm.
    fn contacted(name: &'static str, gates: usize) -> Strip {
        let mut items = vec![node("OUT")];
        for _ in 0..gates {
            items.extend([Item::Gate(300, 420), node("OUT")]);
        }
        Strip::new(name, items)
    }

    fn apart(template: &Template, fixed: &[Vec<Strip>; 2], free: Vec<Strip>) -> Packing {
        least(template, "TEST", fixed, &[free], false).unwrap()
    }

    #[test]
    fn fa_mirror_strips_give_the_hand_count() {
        // CO inverter: 150 + 2 x 255 + 150 = 810; carry stage: 150 + 10 x 255 + 480 + 150 = 3330;
        // bottom: 310 + 810 + 210 + 3330 + 310 = 4970 nm, 10.35 pitches; sum stage: 150 + 10 x 255 +
        // 480 + 395 + 150 = 3725, top: 310 + 3725 + 310 = 4345 nm
        let template = committed();
        let widths = widths(&template, &FaMirror::unit_rule(), &AndSizes::drawable(&Sizes::derived())).unwrap();
        assert_eq!(widths.fa_mirror.halves, [4970, 4345]);
        assert_eq!(widths.fa_mirror.pitches, 11);
        let spans: Vec<(Half, Coord, Coord)> = widths.fa_mirror.strips.iter().map(|strip| (strip.half, strip.left, strip.right)).collect();
        assert_eq!(spans, vec![(Half::Bottom, 310, 1120), (Half::Bottom, 1330, 4660), (Half::Top, 310, 4035)]);
    }

    /// The x of each full-height gate column of a half from `left` to `right`.
    fn drawn_gates(slice: &Slice, half: Half, left: Coord, right: Coord) -> Vec<Coord> {
        let template = slice.template;
        let span = template.row_height - template.pmos_from_middle - template.nmos_from_edge + 2 * GAT_C;
        let mut gates: Vec<Coord> = slice
            .cell
            .rects
            .iter()
            .filter(|rect| rect.layer == GATPOLY && rect.x1 - rect.x0 == GAT_A && rect.y1 - rect.y0 == span)
            .filter(|rect| (rect.y0 >= template.row_height) == (half == Half::Top) && rect.x0 > left && rect.x1 < right)
            .map(|rect| (rect.x0 + rect.x1) / 2)
            .collect();
        gates.sort();
        gates
    }

    #[test]
    fn the_adder_strips_are_those_fa_mirror_draws() {
        let template = committed();
        let spec = sizing::parse(SIZES).unwrap();
        let variants = [
            FaMirror::unit_rule(),
            spec.clone(),
            pp_and_fa_sizes(&spec),
            FaMirror { co_fingers: 3, ..spec.clone() },
            FaMirror { co_fingers: 2, co_bottom: 2, ..pp_and_fa_sizes(&spec) },
        ];
        for sizes in variants {
            let slice = fa_mirror::draw(&template, &sizes).unwrap_or_else(|error| panic!("{sizes:?}: {error}"));
            let [bottom, top] = adder(&sizes).unwrap();
            let ours: Vec<(Half, &Strip)> = bottom.iter().map(|strip| (Half::Bottom, strip)).chain(top.iter().map(|strip| (Half::Top, strip))).collect();
            assert_eq!(slice.strips.len(), ours.len(), "{sizes:?}");
            for (&(half, left, right), (our_half, strip)) in slice.strips.iter().zip(ours) {
                let placed = mos::place(left, &strip.items).unwrap();
                assert_eq!((half, placed.right), (our_half, right), "{}, {sizes:?}", strip.name);
                assert_eq!(placed.gates, drawn_gates(&slice, half, left, right), "{}, {sizes:?}", strip.name);
            }
        }
    }

    #[test]
    fn pp_and_fa_fits_the_family_width_with_one_ci_finger_and_not_with_two() {
        // the committed carry stage in one CI finger needs 12 + 1 + 3 = 16 pitches, the family
        // width; in two it needs 14 + 1 + 3 = 18
        let template = committed();
        let spec = sizing::parse(SIZES).unwrap();
        assert_eq!((spec.carry, spec.ci_fingers), (Pair { nmos: 450, pmos: 630 }, 2));
        let (_, allowance) = allowance(&template).unwrap();
        let family_width = template.arithmetic_width / template.pitch;
        let devices_room = (family_width - allowance - EXTRA_METAL2_COLUMNS) * template.pitch;
        let and = AndSizes::drawable(&Sizes::derived());
        let one = widths(&template, &pp_and_fa_sizes(&spec), &and).unwrap().pp_and_fa;
        let two = widths(&template, &FaMirror { ci_fingers: 2, ..pp_and_fa_sizes(&spec) }, &and).unwrap().pp_and_fa;
        assert_eq!(family(0, one.pitches, allowance).pp_and_fa, family_width);
        assert!(one.halves.iter().all(|half| *half <= devices_room), "{:?} in {devices_room} nm", one.halves);
        assert_eq!(family(0, two.pitches, allowance).pp_and_fa, 18);
        assert!(two.halves[0] > devices_room, "{:?} in {devices_room} nm", two.halves);
    }

    #[test]
    fn pp_and_fa_at_the_drawn_sizes_gives_the_hand_count() {
        // the AND inverter shares the CO inverter's rail node (+510) and the NAND2 the sum stage's
        // right one (+1020): bottom 310 + 1320 + 210 + 3330 + 310 = 5480, top 310 + 4745 + 310 = 5365
        let template = committed();
        let widths = widths(&template, &FaMirror::unit_rule(), &AndSizes::drawable(&Sizes::derived())).unwrap();
        assert_eq!(widths.pp_and_fa.halves, [5480, 5365]);
        assert_eq!(widths.pp_and_fa.pitches, 12);
        // apart: the NAND2 in the top half and the inverter in the bottom half,
        // 310 + 810 + 210 + 3330 + 210 + 810 + 310 = 5990 and 310 + 3725 + 210 + 1320 + 310 = 5875
        assert_eq!(widths.pp_and_fa_apart.halves, [5990, 5875]);
        assert_eq!(widths.pp_and_fa_apart.pitches, 13);
    }

    #[test]
    fn a_width_on_a_pitch_boundary_holds_and_one_step_past_takes_another() {
        // 310 + 150 + 255 + gap + 255 + 150 + 310 = 1430 + gap, which is 4 pitches at a gap of 490
        let template = committed();
        for (gap, pitches) in [(490, 4), (495, 5)] {
            let strip = Strip::new("shared", vec![node("A"), Item::Gate(300, 420), Item::Shared(gap), Item::Gate(300, 420), node("B")]);
            let packing = apart(&template, &[vec![strip], Vec::new()], Vec::new());
            assert_eq!(packing.pitches, pitches, "gap {gap}");
        }
    }

    #[test]
    fn one_more_gate_crosses_a_pitch_boundary_where_expected() {
        // 1430 + gap with one more contacted gate is 1940 + gap: 2400 nm, 5 pitches, at a gap of
        // 460, and just past it at 465
        let template = committed();
        for (gap, before, after) in [(460, 4, 5), (465, 4, 6)] {
            let mut items = vec![node("A"), Item::Gate(300, 420), Item::Shared(gap), Item::Gate(300, 420), node("B")];
            let base = apart(&template, &[vec![Strip::new("base", items.clone())], Vec::new()], Vec::new());
            items.extend([Item::Gate(300, 420), node("C")]);
            let more = apart(&template, &[vec![Strip::new("more", items)], Vec::new()], Vec::new());
            assert_eq!((base.pitches, more.pitches), (before, after), "gap {gap}");
        }
        // FA_MIRROR's bottom half has 310 nm to spare in 11 pitches, so a second CO finger takes a twelfth
        let widths = widths(&template, &Candidate { carry: (300, 420), ci_fingers: 1, co_fingers: 2 }.sizes(), &AndSizes::drawable(&Sizes::derived())).unwrap();
        assert_eq!((widths.fa_mirror.halves[0], widths.fa_mirror.pitches), (5480, 12));
    }

    #[test]
    fn the_count_is_the_least_that_draws() {
        let template = committed();
        let fixed = adder(&FaMirror::unit_rule()).unwrap();
        let rows = [join(&fixed[0], true), join(&fixed[1], true)];
        assert!(drawn(&template, "TEST", 11, &rows).is_ok());
        let error = drawn(&template, "TEST", 10, &rows).unwrap_err();
        assert!(error.contains("nearer than NW.c to a side"), "{error}");
    }

    #[test]
    fn strips_that_cannot_be_drawn_are_refused_with_the_rule() {
        let template = committed();
        let sizes = Sizes::derived();
        let wide = Candidate { carry: (600, 840), ci_fingers: 1, co_fingers: 1 }.sizes();
        let error = widths(&template, &wide, &AndSizes::drawable(&sizes)).err().expect("a 600 nm carry stage must be refused");
        assert!(error.contains("FA_MIRROR") && error.contains("breaks Cnt.e"), "{error}");
        // the unit rule's 210 nm PMOS takes no contact
        let error = widths(&template, &FaMirror::unit_rule(), &AndSizes::unit_rule(&sizes)).err().expect("a 210 nm PMOS must be refused");
        assert!(error.contains("PP_AND_FA") && error.contains("too narrow for a contact"), "{error}");
        let error = widths(&template, &Candidate { carry: (300, 420), ci_fingers: 1, co_fingers: 0 }.sizes(), &AndSizes::drawable(&sizes)).err().expect("no fingers");
        assert!(error.contains("bottom_fingers = 0 must be from 1"), "{error}");
        for ci_fingers in [0, 3] {
            let error = widths(&template, &Candidate { carry: (300, 420), ci_fingers, co_fingers: 1 }.sizes(), &AndSizes::drawable(&sizes)).err().expect("no CI fingers or three");
            assert!(error.contains(&format!("ci_fingers = {ci_fingers}: the carry strip holds one or two")), "{error}");
        }
    }

    #[test]
    fn garbled_or_missing_strips_are_refused() {
        let template = committed();
        let open = Strip::new("open", vec![node("A"), Item::Gate(300, 420)]);
        let error = least(&template, "TEST", &[vec![open], Vec::new()], &[Vec::new()], true).unwrap_err();
        assert!(error.contains("must end with a contacted node"), "{error}");
        let error = least(&template, "TEST", &[Vec::new(), Vec::new()], &[Vec::new()], true).unwrap_err();
        assert!(error.contains("no strips"), "{error}");
        let error = least(&template, "TEST", &[vec![contacted("one", 1)], Vec::new()], &[], true).unwrap_err();
        assert!(error.contains("no strip arrangement"), "{error}");
    }

    #[test]
    fn the_least_half_assignment_is_picked_in_both_orders() {
        // bottom 3360 and top 1830 nm fixed; free strips of 2340 and 810 nm. The large one on top and
        // the small one below give 4380 + 620 = 5000 nm in both halves, 11 pitches; every other
        // assignment needs 6020 nm or more.
        let template = committed();
        let (large, small) = (contacted("large", 4), contacted("small", 1));
        for free in [vec![large.clone(), small.clone()], vec![small.clone(), large.clone()]] {
            for (fixed, large_half) in [([vec![contacted("fixed", 6)], vec![contacted("fixed", 3)]], Half::Top), ([vec![contacted("fixed", 3)], vec![contacted("fixed", 6)]], Half::Bottom)] {
                let packing = apart(&template, &fixed, free.clone());
                assert_eq!((packing.halves, packing.pitches), ([5000, 5000], 11));
                let half_of = |name: &str| packing.strips.iter().find(|strip| strip.names == vec![name]).unwrap().half;
                assert_eq!(half_of("large"), large_half);
                assert_ne!(half_of("small"), large_half);
            }
        }
    }

    #[test]
    fn the_least_alternative_is_picked_in_both_orders() {
        // the AND gate as one strip (1830 nm) or as a NAND2 (1320) and an inverter (810) apart
        let template = committed();
        let gate = and_gate(&AndSizes::drawable(&Sizes::derived()));
        let fixed = adder(&FaMirror::unit_rule()).unwrap();
        let reversed: Vec<Vec<Strip>> = gate.iter().rev().cloned().collect();
        for alternatives in [gate, reversed] {
            let packing = least(&template, "TEST", &fixed, &alternatives, false).unwrap();
            assert_eq!(packing.pitches, 13);
            assert!(packing.strips.iter().any(|strip| strip.names == vec!["NAND2"] && strip.half == Half::Top));
        }
    }

    #[test]
    fn rail_nodes_are_shared_only_between_rail_ends() {
        let rail = Item::Node(Lead::Rail, Lead::Rail);
        let left = Strip::new("left", vec![node("A"), Item::Gate(300, 420), rail]);
        let right = Strip::new("right", vec![rail, Item::Gate(300, 420), node("B")]);
        assert_eq!(join(&[left.clone(), right.clone()], true).len(), 1);
        assert_eq!(join(&[left.clone(), right.clone()], false).len(), 2);
        assert_eq!(join(&[right, left], true).len(), 2);
    }

    #[test]
    fn the_family_width_is_the_greater_need_in_both_orders() {
        let extra = EXTRA_METAL2_COLUMNS;
        assert_eq!(family(11, 12, 1), Family { fa_mirror: 12, pp_and_fa: 13 + extra, width: 13 + extra, spare: 1 + extra });
        assert_eq!(family(12 + extra, 11, 1), Family { fa_mirror: 13 + extra, pp_and_fa: 12 + extra, width: 13 + extra, spare: 0 });
    }

    #[test]
    fn the_allowance_is_taken_at_the_least_drawn_width() {
        assert_eq!(allowance(&committed()).unwrap(), (12, 1));
        // a wider family leaves the allowance as it is
        let mut wide = committed();
        wide.arithmetic_width = 16 * wide.pitch;
        assert_eq!(allowance(&wide).unwrap(), (12, 1));
        // at 11 pitches fa_mirror::draw refuses its sum stage, so there is no drawn width
        let mut narrow = committed();
        narrow.arithmetic_width = 11 * narrow.pitch;
        let error = allowance(&narrow).unwrap_err();
        assert!(error.contains("in 11 pitches or fewer"), "{error}");
    }
}
