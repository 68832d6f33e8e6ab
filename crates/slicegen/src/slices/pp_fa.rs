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
/// nearest the PMOS in PP_AND_FA.
pub fn nand_tail(nand: Pair, variant: Variant) -> Vec<Item> {
    let output = variant.nand_output();
    let lane = if variant == Variant::Nand { LANE_C } else { LANE_D };
    let gate = Item::Gate(nand.nmos, nand.pmos);
    vec![gate, Item::Node(Lead::Stub("NAND_N"), Lead::Lane(lane, output)), gate, Item::Node(Lead::Via(output), Lead::Rail)]
}

/// PP_AND_FA's inverter: the PP drain, its gate and a rail node.
pub fn inverter_items(inverter: Pair) -> Vec<Item> {
    vec![Item::Node(Lead::Via(NETS.x), Lead::Via(NETS.x)), Item::Gate(inverter.nmos, inverter.pmos), Item::Node(Lead::Rail, Lead::Rail)]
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

/// Draw the slice, or refuse the template or the sizes by key.
pub fn draw<'a>(template: &'a Template, sizes: &All, variant: Variant) -> Result<Slice<'a>, String> {
    let adder_sizes: FaMirror = pp_and_fa_sizes(&sizes.fa_mirror);
    let gate = variant.gate(sizes);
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
    let tail = nand_tail(gate.nand, variant);
    let so_clear = template.t_s + 2 * m3_reach + M3_B;
    let adder = fa_mirror::place(&mut slice, &adder_sizes, NETS, &tail, |inverter, s_offset| {
        let from = format!("the carry stage is placed from metal2.tS = {} um, so that SO leaves on metal3.yS = {} um clear of SD", um(template.t_s), um(template.y_s));
        ((so_clear - s_offset).max(inverter.right + ACT_B), from)
    })
    .map_err(|error| format!("{name}: {error}"))?;
    let from = adder.from.clone();
    let Adder { co_x, con_x, x_prime, ci_series, vss_middle, n1_last, sn_node, s_node, .. } = adder;
    let [a_gate, b_gate] = adder.tail_gates[..] else { return Err(format!("{name}: the NAND2 has two gates")) };
    let [middle, output] = adder.tail_nodes[..] else { return Err(format!("{name}: the NAND2 has two nodes")) };

    // PP_AND_FA's inverter stands right of the carry stage; its gate contact takes the bottom half's
    // lane C, which the Y column's lane must end short of
    let inverter_left = adder.stage.right + ACT_B;
    let inverter = match (variant, gate.inverter) {
        (Variant::And, Some(size)) => {
            let items = inverter_items(size);
            Some(mos::draw(&mut slice, bottom, inverter_left, &items, CHANNEL).map_err(|error| format!("{}.inverter: the inverter right of the carry stage: {error}; {from}", gate.table))?)
        }
        _ => None,
    };
    let pp_drain = inverter_left + mos::END;
    let inverter_gate = pp_drain + mos::GATE_TO_CONTACT;
    if let Some(placed) = &inverter {
        assert_eq!((placed.nodes[0], placed.gates[0]), (pp_drain, inverter_gate));
    }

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
        Span { x: pp_drain, y0: 0, y1: top_c + reach, name: placed_from("the inverter's drain", pp_drain) },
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
        slice.poly_contact("PPN", bottom, inverter_gate, LANE_C);
        fa_mirror::lane(&mut slice, "PPN", bottom, LANE_C, &[output], &[inverter_gate]);
        fa_mirror::lane(&mut slice, "PPN", top, LANE_D, &[output], &[middle]);
    }

    // Metal2 columns and Metal3 jogs, in slice coordinates
    let co_stub = (CO_JOG_Y + m3_reach).max(M2_D / M2_A);
    slice.metal2_wire("CO", co_x, co_n - reach, co_p + reach);
    slice.via2("CO", co_x, CO_JOG_Y);
    slice.metal3_wire("CO", CO_JOG_Y, co_x - m3_reach, template.t_c + m3_reach);
    slice.via2("CO", template.t_c, CO_JOG_Y);
    slice.metal2_wire("CO", template.t_c, 0, co_stub);
    let ci_stub = (CI_JOG_Y - m3_reach).min(height - M2_D / M2_A);
    slice.metal2_wire("CI", template.t_c, ci_stub, height);
    slice.via2("CI", template.t_c, CI_JOG_Y);
    slice.metal3_wire("CI", CI_JOG_Y, ci_x - m3_reach, template.t_c + m3_reach);
    slice.via2("CI", ci_x, CI_JOG_Y);
    slice.metal2_wire("CI", ci_x, ci_low, ci_high);
    slice.metal2_wire("CON", con_x, con_n - reach, top_c + reach);
    slice.metal2_wire("SI", template.t_s, Y_JOG_Y - m3_reach, height);
    slice.via2("SI", template.t_s, Y_JOG_Y);
    slice.metal3_wire("SI", Y_JOG_Y, y_x.min(template.t_s) - m3_reach, y_x.max(template.t_s) + m3_reach);
    slice.via2("SI", y_x, Y_JOG_Y);
    slice.metal2_wire("SI", y_x, y_low, y_high);
    slice.metal2_wire("SD", template.t_s, 0, template.y_s + m3_reach);
    slice.via2("SD", template.t_s, template.y_s);
    slice.metal3_wire("SD", template.y_s, 0, template.t_s + m3_reach);
    slice.metal2_wire("SO", s_node, s_n - reach, s_p + reach);
    slice.via2("SO", s_node, template.y_s);
    slice.metal3_wire("SO", template.y_s, s_node - m3_reach, width);
    slice.metal2_wire("SN", sn_node, SN_JOG_Y - m3_reach, top_n(sn_n) + reach);
    slice.via2("SN", sn_node, SN_JOG_Y);
    slice.metal3_wire("SN", SN_JOG_Y, sn_node - m3_reach, sn_down + m3_reach);
    slice.via2("SN", sn_down, SN_JOG_Y);
    slice.metal2_wire("SN", sn_down, sn_low, sn_high);
    slice.metal2_wire("A", template.t_a, 0, height);
    slice.via2("A", template.t_a, A_JOG_Y);
    slice.metal3_wire("A", A_JOG_Y, template.t_a - m3_reach, a_x + m3_reach);
    slice.via2("A", a_x, A_JOG_Y);
    slice.metal2_wire("A", a_x, a_low, a_high);
    slice.metal3_wire("B", template.y_b, 0, width);
    slice.via2("B", b_x, template.y_b);
    slice.metal2_wire("B", b_x, b_low, b_high);
    let output_net = variant.nand_output();
    slice.metal2_wire(output_net, output, output_low - reach, top_n(output_n) + reach);
    if let Some(placed) = &inverter {
        let (pp_n, _) = via_at(placed, 0)?;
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
    Ok(slice)
}
