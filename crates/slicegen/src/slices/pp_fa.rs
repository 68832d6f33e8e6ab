//! PP_AND_FA and PP_NAND_FA: a partial-product gate and FA_MIRROR's mirror adder, as partial-product
//! slices.
//!
//! The adder is FA_MIRROR's, with one finger of the CI stack and of the CO inverter, and its carry
//! stage stands so far right of tS that SO leaves on yS clear of SD, which arrives on yS from the left
//! and runs down tS. The partial product PP feeds the adder's X input, SI its Y input. The NAND2 of A
//! and B follows the sum stage in the top half and shares its last rail node; in PP_AND_FA an inverter
//! right of the carry stage turns its output into PP, and in PP_NAND_FA the NAND2 drives PP itself.
//! CI comes down tC from the top and CO leaves on tC at the bottom, each on a short Metal3 jog to its
//! column; A reaches the NAND2 on a Metal3 jog from tA, and B on a column up from yB.

use crate::draw::{free_column, Column, Half, Slice};
use crate::frame;
use crate::mos::{self, Item, Lead};
use crate::sizing::{All, FaMirror, Gate, Pair};
use crate::slices::fa_mirror::{self, Adder, Columns, Nets, CHANNEL, LANE_A, LANE_B, LANE_C, LANE_D, OVER_CONTACT, OVER_VIA, SN_JOG_Y, Y_JOG_Y};
use crate::slices::pp_and_fa::pp_and_fa_sizes;
use crate::tech::*;
use crate::template::Template;
use geom::lef::{Direction, Use};
use geom::{um, Coord, Rect};

/// Metal3 jogs on the Metal3 grid: CO from its drain to tC, A from tA to the NAND2, CI from tC to its
/// column.
const CO_JOG_Y: Coord = 840;
const A_JOG_Y: Coord = 5040;
const CI_JOG_Y: Coord = 6720;

/// The adder's nets in a partial-product slice.
const NETS: Nets = Nets { x: "PP", y: "SI", ci: "CI", co: "CO", s: "SO" };

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Variant {
    /// PP = A AND B, from a NAND2 and an inverter
    And,
    /// PP = NOT (A AND B), from a NAND2 alone
    Nand,
}

impl Variant {
    pub fn name(self) -> &'static str {
        match self {
            Variant::And => "PP_AND_FA",
            Variant::Nand => "PP_NAND_FA",
        }
    }

    pub fn gate(self, sizes: &All) -> &Gate {
        match self {
            Variant::And => &sizes.pp_and_fa,
            Variant::Nand => &sizes.pp_nand_fa,
        }
    }

    /// The net of the NAND2's output.
    fn nand_output(self) -> &'static str {
        match self {
            Variant::And => "PPN",
            Variant::Nand => "PP",
        }
    }
}

/// The NAND2 after the sum stage's last rail node, which its A device shares: A's gate, the inner
/// node of the NMOS stack, B's gate and the output drain. The PMOS output at the inner node leads to
/// the lane where its column picks it up: the X lane in PP_NAND_FA, whose net it is, and the lane
/// nearest the PMOS in PP_AND_FA. A second finger mirrors the first about the output drain and ends on
/// a rail node.
pub fn nand_tail(nand: Pair, fingers: Coord, variant: Variant) -> Vec<Item> {
    let output = variant.nand_output();
    let lane = if variant == Variant::Nand { LANE_C } else { LANE_D };
    let gate = Item::Gate(nand.nmos, nand.pmos);
    let mut items = vec![gate, Item::Node(Lead::Stub("NAND_N"), Lead::Lane(lane, output)), gate, Item::Node(Lead::Via(output), Lead::Rail)];
    if fingers == 2 {
        items.extend([gate, Item::Node(Lead::Stub("NAND_M"), Lead::Lane(lane, output)), gate, Item::Node(Lead::Rail, Lead::Rail)]);
    }
    items
}

/// PP_AND_FA's inverter: the PP drain, its gate and a rail node; with two fingers a rail node, a gate,
/// the PP drain, a gate and a rail node, so that one drain carries PP.
pub fn inverter_items(inverter: Pair, fingers: Coord) -> Vec<Item> {
    let (gate, rail, drain) = (Item::Gate(inverter.nmos, inverter.pmos), Item::Node(Lead::Rail, Lead::Rail), Item::Node(Lead::Via(NETS.x), Lead::Via(NETS.x)));
    if fingers == 2 { vec![rail, gate, drain, gate, rail] } else { vec![drain, gate, rail] }
}

/// A Metal2 column that a slice draws from y0 to y1, with the name that an error gives it.
struct Span {
    x: Coord,
    y0: Coord,
    y1: Coord,
    name: String,
}

/// The spans that a new column from y0 to y1 must keep clear of: those that come within Mn.b of it in y.
fn blocking(spans: &[Span], y0: Coord, y1: Coord) -> Vec<Column> {
    spans.iter().filter(|span| span.y0 < y1 + M2_B && y0 < span.y1 + M2_B).map(|span| Column { x: span.x, name: span.name.clone() }).collect()
}

/// A Metal3 jog of a net on y between two columns, with its Via2s, drawn out to Metal3's least area.
fn jog(slice: &mut Slice, net: &'static str, y: Coord, first: Coord, second: Coord) {
    let m3_reach = V2_A / 2 + M3_C1;
    let (left, right) = (first.min(second) - m3_reach, first.max(second) + m3_reach);
    let short = (M3_D / M3_A - (right - left)).max(0);
    let each_side = (short + 2 * GRID - 1) / (2 * GRID) * GRID;
    slice.via2(net, first, y);
    slice.metal3_wire(net, y, left - each_side, right + each_side);
    slice.via2(net, second, y);
}

/// Draw the slice, or refuse the template or the sizes by key.
pub fn draw<'a>(template: &'a Template, sizes: &All, variant: Variant) -> Result<Slice<'a>, String> {
    let adder_sizes: FaMirror = pp_and_fa_sizes(&sizes.fa_mirror);
    let gate = variant.gate(sizes);
    let nand_key = format!("{}.nand.fingers = {}", gate.table, gate.nand_fingers);
    let inverter_key = format!("{}.inverter.fingers = {}", gate.table, gate.inverter_fingers);
    if !(1..=2).contains(&gate.nand_fingers) {
        return Err(format!("{nand_key}: the NAND2 stands in one or two fingers"));
    }
    if gate.inverter.is_some() && !(1..=2).contains(&gate.inverter_fingers) {
        return Err(format!("{inverter_key}: the inverter stands in one or two fingers"));
    }
    let groups = adder_sizes.groups().iter().map(|(key, pair)| (key.to_string(), *pair)).chain(gate.groups()).collect::<Vec<_>>();
    for (key, pair) in groups {
        for (side, nmos, width) in [("nmos", true, pair.nmos), ("pmos", false, pair.pmos)] {
            mos::width_fits(template, nmos, width, CHANNEL).map_err(|error| format!("{key}.{side} = {} um: {error}", um(width)))?;
        }
    }
    let name = variant.name();
    let width = template.arithmetic_width;
    let height = template.height;
    let (bottom, top) = (Half::Bottom, Half::Top);
    let m3_reach = V2_A / 2 + M3_C1;
    let reach = V1_A / 2 + M2_C1;
    let mut slice = Slice::new(name, template, width);
    slice.partial_product_tracks();

    // the S drain stands right of tS by SD's and SO's Via2 landings on yS and the Metal3 space between
    let tail = nand_tail(gate.nand, gate.nand_fingers, variant);
    let so_clear = template.t_s + 2 * m3_reach + M3_B;
    let adder = fa_mirror::place(&mut slice, &adder_sizes, NETS, &tail, |inverter, s_offset| {
        let from = format!("the carry stage is placed from metal2.tS = {} um, so that SO leaves on metal3.yS = {} um clear of SD", um(template.t_s), um(template.y_s));
        ((so_clear - s_offset).max(inverter.right + ACT_B), from)
    })
    .map_err(|error| if gate.nand_fingers > 1 { format!("{nand_key}: the NAND2's second finger after the sum stage: {error}") } else { format!("{name}: {error}") })?;
    if gate.nand_fingers > 1 {
        return Err(format!("{nand_key}: the second finger fits after the sum stage, but this generator wires the NAND2 in one finger"));
    }
    let from = adder.from.clone();
    let Adder { co_x, con_x, x_prime, ci_series, vss_middle, n1_last, sn_node, s_node, .. } = adder;
    let [a_gate, b_gate] = adder.tail_gates[..] else { return Err(format!("{name}: the NAND2 has two gates")) };
    let [middle, output] = adder.tail_nodes[..] else { return Err(format!("{name}: the NAND2 has two nodes")) };

    // PP_AND_FA's inverter stands right of the carry stage; its gate contacts take the bottom half's
    // lane C, which the Y column's lane must end short of. Two fingers put the PP drain one gate
    // further right, between them.
    let inverter_left = adder.stage.right + ACT_B;
    let two_fingers = variant == Variant::And && gate.inverter_fingers == 2;
    let inverter = match (variant, gate.inverter) {
        (Variant::And, Some(size)) => {
            let items = inverter_items(size, gate.inverter_fingers);
            let key = if two_fingers { inverter_key.clone() } else { format!("{}.inverter", gate.table) };
            Some(mos::draw(&mut slice, bottom, inverter_left, &items, CHANNEL).map_err(|error| format!("{key}: the inverter right of the carry stage: {error}; {from}"))?)
        }
        _ => None,
    };
    let inverter_gate = inverter_left + mos::END + mos::GATE_TO_CONTACT;
    let pp_drain = if two_fingers { inverter_gate + mos::GATE_TO_CONTACT } else { inverter_left + mos::END };
    let pp_node = usize::from(two_fingers);
    if let Some(placed) = &inverter {
        assert_eq!((placed.nodes[pp_node], placed.gates[0]), (pp_drain, inverter_gate));
    }
    let inverter_gates = inverter.as_ref().map_or(Vec::new(), |placed| placed.gates.clone());

    // Metal2 columns: the tracks, the drains that carry vias and the columns already chosen are
    // taken, each over the heights it spans, and every new column goes on the first free pitch
    // column of its range. The inverter's drain column is kept free in PP_NAND_FA too, so that both
    // variants' columns line up.
    let pitch = template.pitch;
    let via_at = |placed: &mos::Placed, node: usize| match placed.contacts[node] {
        (Some(n), Some(p)) => Ok((n, p)),
        _ => Err(format!("{name}: the node at {} um has no contact on NMOS or PMOS", um(placed.nodes[node]))),
    };
    let (co_n, co_p) = via_at(&adder.inverter, 0)?;
    let (con_n, _) = via_at(&adder.stage, 1)?;
    let (s_n, s_p) = via_at(&adder.stage, adder.stage.nodes.len() - 1)?;
    if template.y_s < s_n || template.y_s > s_p {
        return Err(format!("metal3.yS = {} um: SO leaves the S drain on yS, whose column runs from {} to {} um", um(template.y_s), um(s_n), um(s_p)));
    }
    let sum_nodes = adder.sum.nodes.len();
    let (sn_n, _) = via_at(&adder.sum, 2)?;
    let output_n = match adder.sum.contacts[sum_nodes - 1] {
        (Some(n), _) => n,
        _ => return Err(format!("{name}: the NAND2's output has no NMOS contact")),
    };
    let lane_y = |half: Half, lane: Coord| slice.y(half, lane);
    let (bottom_a, bottom_b, bottom_c) = (lane_y(bottom, LANE_A), lane_y(bottom, LANE_B), lane_y(bottom, LANE_C));
    let (top_a, top_b, top_c) = (lane_y(top, LANE_A), lane_y(top, LANE_B), lane_y(top, LANE_C));
    let (bottom_n, top_n) = (|n: Coord| n, |n: Coord| height - n);
    let track = |key: &str, x: Coord| format!("{key} = {} um", um(x));
    let placed_from = |what: &str, x: Coord| format!("{what} at {} um, placed from metal2.tS = {} um", um(x), um(template.t_s));
    let output_low = if variant == Variant::And { bottom_c } else { bottom_b };
    let mut spans = vec![
        Span { x: template.t_a, y0: 0, y1: height, name: track("metal2.tA", template.t_a) },
        Span { x: template.t_c, y0: 0, y1: height, name: track("metal2.tC", template.t_c) },
        Span { x: template.t_s, y0: 0, y1: height, name: track("metal2.tS", template.t_s) },
        Span { x: co_x, y0: bottom_n(co_n) - reach, y1: co_p + reach, name: format!("the CO drain at {} um", um(co_x)) },
        Span { x: con_x, y0: bottom_n(con_n) - reach, y1: top_c + reach, name: placed_from("the COn drain", con_x) },
        Span { x: sn_node, y0: SN_JOG_Y - reach, y1: top_n(sn_n) + reach, name: placed_from("the Sn drain", sn_node) },
        Span { x: s_node, y0: s_n - reach, y1: s_p + reach, name: placed_from("the S drain", s_node) },
        Span { x: pp_drain, y0: 0, y1: top_c + reach, name: if two_fingers { format!("the inverter's drain at {} um, between its two fingers ({inverter_key})", um(pp_drain)) } else { placed_from("the inverter's drain", pp_drain) } },
        Span { x: output, y0: output_low - reach, y1: top_n(output_n) + reach, name: placed_from("the NAND2's output drain", output) },
    ];
    let (ci_low, ci_high) = (bottom_b - reach, CI_JOG_Y + m3_reach);
    let ci_room = (pitch, (x_prime - OVER_CONTACT).min(vss_middle - OVER_CONTACT) - M1_B - OVER_VIA);
    let ci_x = free_column("CI", &from, pitch, ci_room, false, &blocking(&spans, ci_low, ci_high))?;
    spans.push(Span { x: ci_x, y0: ci_low, y1: ci_high, name: format!("the CI column at {} um", um(ci_x)) });

    // the Y column's lanes end clear of the top CI lane, the NAND2's A lane and the inverter's gate
    let (y_low, y_high) = (bottom_c - reach, Y_JOG_Y + m3_reach);
    let y_room = (ci_series + OVER_CONTACT + M1_B + OVER_VIA, (a_gate - OVER_CONTACT).min(inverter_gate - OVER_CONTACT) - M1_B - OVER_VIA);
    let y_x = free_column("SI", &from, pitch, y_room, true, &blocking(&spans, y_low, y_high))?;
    spans.push(Span { x: y_x, y0: y_low, y1: y_high, name: format!("the SI column at {} um", um(y_x)) });
    let (sn_low, sn_high) = (bottom_a - reach, SN_JOG_Y + m3_reach);
    let sn_room = (n1_last + M1_A / 2 + M1_B + OVER_VIA, width - pitch);
    let sn_down = free_column("Sn", &from, pitch, sn_room, true, &blocking(&spans, sn_low, sn_high))?;
    spans.push(Span { x: sn_down, y0: sn_low, y1: sn_high, name: format!("the Sn column at {} um", um(sn_down)) });

    // A's column rises from its jog to the NAND2's A lane, right of the top half's SI lane
    let (a_low, a_high) = (A_JOG_Y - m3_reach, top_b + reach);
    let si_lane_end = (y_x + OVER_VIA).max(vss_middle + OVER_CONTACT);
    let a_x = free_column("A", &from, pitch, (si_lane_end + M1_B + OVER_VIA, width - pitch), true, &blocking(&spans, a_low, a_high))?;
    spans.push(Span { x: a_x, y0: a_low, y1: a_high, name: format!("the A column at {} um", um(a_x)) });
    let (b_low, b_high) = (template.y_b - m3_reach, top_a + reach);
    let n3_end = adder.n3_second + M1_A / 2;
    let b_x = free_column("B", &from, pitch, (n3_end + M1_B + OVER_VIA, width - pitch), true, &blocking(&spans, b_low, b_high))?;
    spans.push(Span { x: b_x, y0: b_low, y1: b_high, name: format!("the B column at {} um", um(b_x)) });

    // the strap's Metal1 tabs reach the VSS rails, where they must keep clear of every NMOS lead
    // that does not go to the rail
    let mut strap_taken = blocking(&spans, 0, height);
    for placed in [Some(&adder.inverter), Some(&adder.stage), Some(&adder.sum), inverter.as_ref()].into_iter().flatten() {
        for (&x, lead) in placed.nodes.iter().zip(&placed.leads) {
            if lead.0 != Lead::Rail {
                strap_taken.push(Column { x, name: format!("the NMOS lead at {} um", um(x)) });
            }
        }
    }
    let strap_x = free_column("the VSS strap", "the pitch columns inside the outline", pitch, (pitch, width - pitch), false, &strap_taken)?;

    // the adder's lanes, then the NAND2's and the inverter's
    let pp_column = if variant == Variant::And { pp_drain } else { output };
    fa_mirror::lanes(&mut slice, &adder, &Columns { ci: ci_x, x: pp_column, x_key: None, y_top: y_x, y_bottom: y_x, sn_down });
    slice.poly_contact("A", top, a_gate, LANE_B);
    fa_mirror::lane(&mut slice, "A", top, LANE_B, &[a_x], &[a_gate]);
    slice.poly_contact("B", top, b_gate, LANE_A);
    fa_mirror::lane(&mut slice, "B", top, LANE_A, &[b_x], &[b_gate]);
    if variant == Variant::And {
        for &x in &inverter_gates {
            slice.poly_contact("PPN", bottom, x, LANE_C);
        }
        fa_mirror::lane(&mut slice, "PPN", bottom, LANE_C, &[output], &inverter_gates);
        fa_mirror::lane(&mut slice, "PPN", top, LANE_D, &[output], &[middle]);
    }

    // Metal2 columns and Metal3 jogs, in slice coordinates; a jog that ends over a track names it
    for (key, x) in [("metal2.tA", template.t_a), ("metal2.tC", template.t_c), ("metal2.tS", template.t_s)] {
        slice.origins.push((x, key, x));
    }
    let co_stub = (CO_JOG_Y + m3_reach).max(M2_D / M2_A);
    slice.metal2_wire("CO", co_x, co_n - reach, co_p + reach);
    jog(&mut slice, "CO", CO_JOG_Y, co_x, template.t_c);
    slice.metal2_wire("CO", template.t_c, 0, co_stub);
    let ci_stub = (CI_JOG_Y - m3_reach).min(height - M2_D / M2_A);
    slice.metal2_wire("CI", template.t_c, ci_stub, height);
    jog(&mut slice, "CI", CI_JOG_Y, template.t_c, ci_x);
    slice.metal2_wire("CI", ci_x, ci_low, ci_high);
    slice.metal2_wire("CON", con_x, con_n - reach, top_c + reach);
    slice.metal2_wire("SI", template.t_s, (Y_JOG_Y - m3_reach).min(height - M2_D / M2_A), height);
    jog(&mut slice, "SI", Y_JOG_Y, template.t_s, y_x);
    slice.metal2_wire("SI", y_x, y_low, y_high);
    slice.metal2_wire("SD", template.t_s, 0, (template.y_s + m3_reach).max(M2_D / M2_A));
    slice.via2("SD", template.t_s, template.y_s);
    slice.metal3_wire("SD", template.y_s, 0, template.t_s + m3_reach);
    slice.metal2_wire("SO", s_node, s_n - reach, s_p + reach);
    slice.via2("SO", s_node, template.y_s);
    slice.metal3_wire("SO", template.y_s, s_node - m3_reach, width);
    slice.metal2_wire("SN", sn_node, SN_JOG_Y - m3_reach, top_n(sn_n) + reach);
    jog(&mut slice, "SN", SN_JOG_Y, sn_node, sn_down);
    slice.metal2_wire("SN", sn_down, sn_low, sn_high);
    slice.metal2_wire("A", template.t_a, 0, height);
    jog(&mut slice, "A", A_JOG_Y, template.t_a, a_x);
    slice.metal2_wire("A", a_x, a_low, a_high);
    slice.metal3_wire("B", template.y_b, 0, width);
    slice.via2("B", b_x, template.y_b);
    slice.metal2_wire("B", b_x, b_low, b_high);
    let output_net = variant.nand_output();
    slice.metal2_wire(output_net, output, output_low - reach, top_n(output_n) + reach);
    if let Some(placed) = &inverter {
        let (pp_n, _) = via_at(placed, pp_node)?;
        slice.metal2_wire("PP", pp_drain, pp_n - reach, top_c + reach);
    }

    // pins
    let (depth2, depth3) = (template.metal2_pin_depth, template.metal3_pin_depth);
    let column = |x: Coord, y0: Coord, y1: Coord| Rect::new(METAL2, x - template.metal2_pin_width / 2, y0, x + template.metal2_pin_width / 2, y1);
    let row = |y: Coord, x0: Coord, x1: Coord| Rect::new(METAL3, x0, y - template.metal3_pin_width / 2, x1, y + template.metal3_pin_width / 2);
    slice.pin("A", Direction::Input, Use::Signal, METAL2, &[column(template.t_a, 0, depth2), column(template.t_a, height - depth2, height)]);
    slice.pin("B", Direction::Input, Use::Signal, METAL3, &[row(template.y_b, 0, depth3), row(template.y_b, width - depth3, width)]);
    slice.pin("CI", Direction::Input, Use::Signal, METAL2, &[column(template.t_c, height - depth2, height)]);
    slice.pin("SI", Direction::Input, Use::Signal, METAL2, &[column(template.t_s, height - depth2, height)]);
    slice.pin_on_layers("SD", Direction::Input, Use::Signal, &[column(template.t_s, 0, depth2), row(template.y_s, 0, depth3)]);
    slice.pin("CO", Direction::Output, Use::Signal, METAL2, &[column(template.t_c, 0, depth2)]);
    slice.pin("SO", Direction::Output, Use::Signal, METAL3, &[row(template.y_s, width - depth3, width)]);

    frame::draw(&mut slice);
    frame::vss_strap(&mut slice, strap_x);
    // the wiring check names the tracks that the columns near the PP drain were placed from, so a
    // clash of the second inverter finger is named by its key here
    if two_fingers {
        slice.check_wiring().map_err(|error| format!("{inverter_key}: {error}"))?;
    }
    Ok(slice)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::{self, gate_columns, with, COMMITTED, SIZES};
    use crate::{sizing, template};

    const BOTH: [Variant; 2] = [Variant::And, Variant::Nand];

    fn sizes() -> All {
        sizing::parse_all(SIZES).unwrap()
    }

    fn checked<'a>(template: &'a Template, sizes: &All, variant: Variant) -> Result<Slice<'a>, String> {
        testing::checked(draw(template, sizes, variant))
    }

    #[test]
    fn the_committed_sizes_give_the_committed_lef_in_the_family_width() {
        let template = testing::committed();
        for (variant, lef, gates) in [(Variant::And, include_str!("../../../../lef/PP_AND_FA.lef"), 17), (Variant::Nand, include_str!("../../../../lef/PP_NAND_FA.lef"), 16)] {
            let slice = checked(&template, &sizes(), variant).unwrap();
            assert_eq!(slice.width, template.arithmetic_width);
            assert!(testing::lef(&slice) == lef, "the drawn LEF of {} differs from the committed one", variant.name());
            // 14 gate columns of the adder, 2 of the NAND2 and 1 of PP_AND_FA's inverter
            assert_eq!(gate_columns(&slice), gates, "{}", variant.name());
        }
    }

    /// Each pin's shapes as (layer, x0, y0, x1, y1), in the order drawn.
    fn pins(slice: &Slice) -> Vec<(String, Vec<(geom::Layer, Coord, Coord, Coord, Coord)>)> {
        slice.pins.iter().map(|pin| (pin.name.clone(), pin.shapes.iter().map(|s| (s.layer, s.x0, s.y0, s.x1, s.y1)).collect())).collect()
    }

    /// The pins that the port plan gives, computed from the template alone.
    fn planned(template: &Template) -> Vec<(String, Vec<(geom::Layer, Coord, Coord, Coord, Coord)>)> {
        let (width, height) = (template.arithmetic_width, template.height);
        let (w2, d2, w3, d3) = (template.metal2_pin_width / 2, template.metal2_pin_depth, template.metal3_pin_width / 2, template.metal3_pin_depth);
        let top = |x: Coord| (METAL2, x - w2, height - d2, x + w2, height);
        let bottom = |x: Coord| (METAL2, x - w2, 0, x + w2, d2);
        let left = |y: Coord| (METAL3, 0, y - w3, d3, y + w3);
        let right = |y: Coord| (METAL3, width - d3, y - w3, width, y + w3);
        let rail = template.rail_width / 2;
        let named = |name: &str, shapes: Vec<_>| (name.to_string(), shapes);
        vec![
            named("A", vec![bottom(template.t_a), top(template.t_a)]),
            named("B", vec![left(template.y_b), right(template.y_b)]),
            named("CI", vec![top(template.t_c)]),
            named("SI", vec![top(template.t_s)]),
            named("SD", vec![bottom(template.t_s), left(template.y_s)]),
            named("CO", vec![bottom(template.t_c)]),
            named("SO", vec![right(template.y_s)]),
            named("VDD", vec![(METAL1, 0, template.middle() - rail, width, template.middle() + rail)]),
            named("VSS", vec![(METAL1, 0, -rail, width, rail), (METAL1, 0, height - rail, width, height + rail)]),
        ]
    }

    #[test]
    fn every_pin_stands_where_the_template_puts_it_and_faces_its_partner() {
        // the committed template, and one whose tracks, pins and width all move
        let text = COMMITTED.replace("arithmetic = 7.68", "arithmetic = 8.16").replace("yB = 1.26", "yB = 1.68");
        let moved = template::parse(&text.replace("pin_depth = 0.48", "pin_depth = 0.42")).unwrap();
        assert_eq!((moved.y_b, moved.arithmetic_width, moved.metal3_pin_depth), (1680, 8160, 420));
        for template in [testing::committed(), moved] {
            for variant in BOTH {
                let slice = checked(&template, &sizes(), variant).unwrap_or_else(|error| panic!("{}: {error}", variant.name()));
                assert_eq!(pins(&slice), planned(&template), "{}", variant.name());
                // a through port's pins, and each input's pin and the output's that meets it across the
                // edge, lie on one track at opposite edges
                let shapes: Vec<(String, (geom::Layer, Coord, Coord, Coord, Coord))> = pins(&slice).into_iter().flat_map(|(name, shapes)| shapes.into_iter().map(move |shape| (name.clone(), shape))).collect();
                for (first, second) in [("A", "A"), ("B", "B"), ("CI", "CO"), ("SI", "SD"), ("SD", "SO")] {
                    let faces = shapes.iter().filter(|(name, _)| name == first).any(|(_, a)| {
                        shapes.iter().filter(|(name, _)| name == second).any(|(_, b)| {
                            a.0 == b.0 && if a.0 == METAL2 { a.1 == b.1 && a.3 == b.3 && (a.2 == 0) != (b.2 == 0) } else { a.2 == b.2 && a.4 == b.4 && (a.1 == 0) != (b.1 == 0) }
                        })
                    });
                    assert!(faces, "{}: {first} and {second} do not face each other across the slice", variant.name());
                }
            }
        }
    }

    /// The x of every vertical Metal2 wire longer than a via's landing, and the strips' spans.
    fn columns_and_strips(slice: &Slice) -> (Vec<Coord>, Vec<(Half, Coord, Coord)>) {
        let mut xs: Vec<Coord> = slice.wires.iter().filter(|wire| wire.rect.layer == METAL2 && wire.rect.y1 - wire.rect.y0 > V1_A + 2 * M2_C1).map(|wire| (wire.rect.x0 + wire.rect.x1) / 2).collect();
        xs.sort();
        xs.dedup();
        (xs, slice.strips.clone())
    }

    #[test]
    fn both_variants_keep_the_same_columns_and_strips() {
        // PP_NAND_FA lacks only the inverter's strip and the column over its drain
        let template = testing::committed();
        let all = sizes();
        let (and_columns, and_strips) = columns_and_strips(&checked(&template, &all, Variant::And).unwrap());
        let (nand_columns, nand_strips) = columns_and_strips(&checked(&template, &all, Variant::Nand).unwrap());
        let extra: Vec<&Coord> = and_columns.iter().filter(|x| !nand_columns.contains(x)).collect();
        assert_eq!(extra.len(), 1, "{and_columns:?} against {nand_columns:?}");
        assert!(nand_columns.iter().all(|x| and_columns.contains(x)), "{and_columns:?} against {nand_columns:?}");
        assert_eq!(and_strips.len(), nand_strips.len() + 1);
        assert!(nand_strips.iter().all(|strip| and_strips.contains(strip)));
        // and with the NAND2 of the other variant's size, PP_NAND_FA's strips do not move
        let swapped = All { pp_nand_fa: Gate { nand: all.pp_and_fa.nand, ..all.pp_nand_fa.clone() }, ..all.clone() };
        assert_eq!(columns_and_strips(&checked(&template, &swapped, Variant::Nand).unwrap()), (nand_columns, nand_strips));
    }

    fn with_gate(table: &str, group: &str, side: &str, value: Coord) -> All {
        let mut all = sizes();
        let gate = if table == "PP_AND_FA" { &mut all.pp_and_fa } else { &mut all.pp_nand_fa };
        let pair = if group == "nand" { &mut gate.nand } else { gate.inverter.as_mut().unwrap() };
        testing::set(pair, side, value);
        all
    }

    #[test]
    fn each_gate_width_one_grid_step_past_its_limit_is_refused_by_key() {
        let template = testing::committed();
        let gates = [("PP_AND_FA", "nand", Variant::And), ("PP_AND_FA", "inverter", Variant::And), ("PP_NAND_FA", "nand", Variant::Nand)];
        testing::widths_past_their_limits(&gates.map(|(table, group, _)| format!("{table}.{group}")), |index, side, value| {
            let (table, group, variant) = gates[index];
            checked(&template, &with_gate(table, group, side, value), variant).map(|_| ())
        });
    }

    fn with_fingers(table: &str, group: &str, count: Coord) -> All {
        let mut all = sizes();
        let gate = if table == "PP_AND_FA" { &mut all.pp_and_fa } else { &mut all.pp_nand_fa };
        if group == "nand" {
            gate.nand_fingers = count;
        } else {
            gate.inverter_fingers = count;
        }
        all
    }

    #[test]
    fn further_gate_fingers_are_refused_by_key_in_the_family_width() {
        // a second NAND2 finger runs the top row past NW.c at the right side; a second inverter finger
        // puts the PP drain between the fingers, 15 nm too near the NAND2's output column; three are
        // not drawn at all
        let template = testing::committed();
        let cases = [
            ("PP_AND_FA", "nand", Variant::And, 2, "the NAND2's second finger after the sum stage: the strip from 2120 to 7885 nm comes nearer than NW.c"),
            ("PP_NAND_FA", "nand", Variant::Nand, 2, "the NAND2's second finger after the sum stage: the strip from 2120 to 7885 nm comes nearer than NW.c"),
            ("PP_AND_FA", "inverter", Variant::And, 2, "PP and PPN come 0.195 um apart on M2"),
            ("PP_AND_FA", "nand", Variant::And, 3, "the NAND2 stands in one or two fingers"),
            ("PP_NAND_FA", "nand", Variant::Nand, 3, "the NAND2 stands in one or two fingers"),
            ("PP_AND_FA", "inverter", Variant::And, 3, "the inverter stands in one or two fingers"),
        ];
        for (table, group, variant, count, reason) in cases {
            let key = format!("{table}.{group}.fingers = {count}: ");
            let error = checked(&template, &with_fingers(table, group, count), variant).err().unwrap_or_else(|| panic!("{key}must be refused"));
            assert!(error.starts_with(&key) && error.contains(reason), "{key}{error}");
        }
        // PP_NAND_FA has no inverter, so its inverter count is not read
        assert!(checked(&template, &with_fingers("PP_NAND_FA", "inverter", 3), Variant::Nand).is_ok());
    }

    #[test]
    fn two_inverter_fingers_put_the_pp_drain_between_them() {
        // the strip that the refusal above comes from: rail, gate, PP drain, gate, rail, with the PP
        // drain one contacted pitch right of where one finger has it
        let pair = Pair { nmos: 450, pmos: 630 };
        let one = mos::place(0, &inverter_items(pair, 1)).unwrap();
        let two = mos::place(0, &inverter_items(pair, 2)).unwrap();
        assert_eq!((one.gates.len(), two.gates.len()), (1, 2));
        assert_eq!(two.nodes[1], one.nodes[0] + 2 * mos::GATE_TO_CONTACT);
        assert_eq!(two.gates[0], one.gates[0]);
        let drains = |placed: &mos::Placed| placed.leads.iter().filter(|lead| lead.0 == Lead::Via("PP")).count();
        assert_eq!((drains(&one), drains(&two)), (1, 1));
    }

    #[test]
    fn an_adder_width_that_cannot_fit_is_refused_by_its_fa_mirror_key() {
        let template = testing::committed();
        let mut all = sizes();
        all.fa_mirror.sum_series.nmos = 455;
        for variant in BOTH {
            let error = checked(&template, &all, variant).err().expect("a 455 nm NMOS must be refused");
            assert!(error.starts_with("FA_MIRROR.sum_series.nmos = 0.455 um"), "{error}");
        }
    }

    #[test]
    fn the_adder_keeps_one_finger_whatever_fa_mirror_draws() {
        let template = testing::committed();
        let mut all = sizes();
        all.fa_mirror.ci_fingers = 2;
        all.fa_mirror.co_fingers = 3;
        all.fa_mirror.co_bottom = 2;
        for variant in BOTH {
            let slice = checked(&template, &all, variant).unwrap();
            assert_eq!(columns_and_strips(&slice), columns_and_strips(&checked(&template, &sizes(), variant).unwrap()));
        }
    }

    #[test]
    fn fifteen_pitches_are_refused_and_sixteen_draw() {
        for (pitches, draws) in [(16, true), (15, false)] {
            let template = template::parse(&with("arithmetic", pitches * 480)).unwrap();
            for variant in BOTH {
                match checked(&template, &sizes(), variant) {
                    Ok(_) => assert!(draws, "{} must be refused at {pitches} pitches", variant.name()),
                    Err(error) => assert!(!draws && error.contains("metal2.tS = 4.8 um"), "{} at {pitches} pitches: {error}", variant.name()),
                }
            }
        }
    }

    #[test]
    fn every_track_position_draws_or_is_refused_by_name() {
        testing::every_track_position(&["yB", "yS"], |template| {
            BOTH.map(|variant| (variant.name().to_string(), checked(template, &sizes(), variant).map(|_| ()))).into()
        });
    }

    #[test]
    fn the_slice_without_its_vss_strap_is_refused() {
        let template = testing::committed();
        for variant in BOTH {
            testing::refused_without_its_vss_strap(draw(&template, &sizes(), variant).unwrap(), variant.name());
        }
    }

    #[test]
    fn sd_is_one_net_whose_pins_lie_on_metal2_and_metal3() {
        let template = testing::committed();
        for variant in BOTH {
            let slice = checked(&template, &sizes(), variant).unwrap();
            let text = geom::lef::to_text(&[crate::lefview::abstract_of(&slice)], "test").unwrap();
            assert_eq!(text.matches("PIN SD").count(), 1);
            let pin = &text[text.find("PIN SD").unwrap()..text.find("END SD").unwrap()];
            assert!(pin.contains("LAYER Metal2") && pin.contains("LAYER Metal3"), "{pin}");
            // SD drives nothing: no gate contact or diffusion lead carries it
            assert!(slice.wires.iter().filter(|wire| wire.net == "SD").all(|wire| [METAL2, METAL3, VIA2].contains(&wire.rect.layer)));
        }
    }
}
