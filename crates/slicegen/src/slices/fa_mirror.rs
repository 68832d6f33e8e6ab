//! FA_MIRROR: the 28-transistor mirror adder as a ripple-carry slice.
//!
//! The bottom half holds the carry stage (CI, X', Y', Y, X) with the inverters that drive CO and S;
//! the top half holds the sum stage. X, Y and CI enter on the template's tracks, CO and S leave on them,
//! and A passes straight through.

use crate::draw::{Half, Slice};
use crate::frame;
use crate::mos::{self, Item, Lead};
use crate::sizing::Sizes;
use crate::tech::*;
use crate::template::Template;
use geom::lef::{Direction, Use};
use geom::{Coord, Rect};

/// Metal1 lanes of the channel between NMOS and PMOS, in row coordinates, from the NMOS side.
const LANE_A: Coord = 1150;
const LANE_B: Coord = 1540;
const LANE_C: Coord = 1930;
const LANE_D: Coord = 2320;
const LANE: Coord = M1_AT_VIA;

/// Inner Metal2 columns and Metal3 jogs. CO's column is its inverter's drain, COn's the carry stage's.
const CI_X: Coord = 1440;
const CON_X: Coord = 2280;
const Y_DOWN_X: Coord = 3360;
const SN_DOWN_X: Coord = 4320;
const SN_JOG_Y: Coord = 4200;
const VSS_STRAP_X: Coord = 5280;
const Y_JOG_Y: Coord = 6300;

/// Half the length of Metal1 that covers a poly contact or a Via1 beyond its centre, along a lane.
const OVER_CONTACT: Coord = CNT_A / 2 + M1_C1;
const OVER_VIA: Coord = V1_A / 2 + V1_C1;

pub fn draw(template: &Template) -> Result<Slice<'_>, String> {
    let sizes = Sizes::derived();
    let (carry, sum_parallel, sum_series, driver) = (sizes.depth(2), sizes.depth(2), sizes.depth(3), sizes.output());
    let width = template.arithmetic_width;
    let height = template.height;
    let mut slice = Slice::new("FA_MIRROR", template, width);
    let channel = (LANE_A - LANE / 2, LANE_D + LANE / 2);
    let gate = |size: (Coord, Coord)| Item::Gate(size.0, size.1);

    // bottom half: CO inverter, then carry stage and S inverter
    let co_inverter = [Item::Node(Lead::Via, Lead::Via), gate(driver), Item::Node(Lead::Rail, Lead::Rail)];
    let jumper = Item::Node(Lead::Lane(LANE_A), Lead::Lane(LANE_D));
    let carry_items = [
        jumper,
        gate(carry), // CI
        Item::Node(Lead::Via, Lead::Via), // COn
        gate(carry), // X'
        Item::Shared(480),
        gate(carry), // Y'
        Item::Node(Lead::Rail, Lead::Rail),
        gate(carry), // Y
        jumper,
        gate(carry), // X
        Item::Node(Lead::Rail, Lead::Rail),
        gate(driver), // Sn into the S inverter
        Item::Node(Lead::Via, Lead::Via), // S
    ];
    // the S drain sits on tS, so that S runs straight down to its pin
    let stage_left = template.t_s - mos::place(0, &carry_items)?.nodes[5];
    let inverter = mos::draw(&mut slice, Half::Bottom, NW_C, &co_inverter, channel)?;
    let stage = mos::draw(&mut slice, Half::Bottom, stage_left, &carry_items, channel)?;
    let (co_x, con_gate) = (inverter.nodes[0], inverter.gates[0]);
    let [ci, x_prime, y_prime, y, x, sn_gate] = stage.gates[..] else { return Err("the carry strip has six gates".into()) };
    let (n1_first, con_node, y_bridge_node, n1_second, s_node) = (stage.nodes[0], stage.nodes[1], stage.nodes[2], stage.nodes[3], stage.nodes[5]);
    if con_node != CON_X {
        return Err(format!("the carry stage's COn drain lies at {con_node}, off its column {CON_X}"));
    }

    // bottom half: gate contacts and lanes
    let bottom = Half::Bottom;
    slice.poly_contact(bottom, con_gate, LANE_C);
    slice.poly_contact(bottom, ci, LANE_B);
    slice.poly_contact(bottom, x_prime, LANE_B);
    slice.poly_contact(bottom, x, LANE_B);
    slice.poly_contact(bottom, sn_gate, LANE_A);
    // the bridge's contact stands left of the node, clear of the Via1 of the Y column beside it
    let bridge_contact = y_bridge_node - 130;
    bridge(&mut slice, bottom, y_prime, y, LANE_C, bridge_contact);
    slice.metal1_line(bottom, LANE_A, n1_first - M1_A / 2, n1_second + M1_A / 2, LANE);
    slice.metal1_line(bottom, LANE_D, n1_first - M1_A / 2, n1_second + M1_A / 2, LANE);
    slice.metal1_line(bottom, LANE_A, SN_DOWN_X - OVER_VIA, sn_gate + OVER_CONTACT, LANE);
    slice.metal1_line(bottom, LANE_B, CI_X - OVER_VIA, ci + OVER_CONTACT, LANE);
    slice.metal1_line(bottom, LANE_B, x_prime - OVER_CONTACT, x + OVER_CONTACT, LANE);
    slice.metal1_line(bottom, LANE_C, con_gate - OVER_CONTACT, CON_X + OVER_VIA, LANE);
    slice.metal1_line(bottom, LANE_C, bridge_contact - OVER_CONTACT, Y_DOWN_X + OVER_VIA, LANE);
    slice.via1(bottom, CI_X, LANE_B, true, false);
    slice.via1(bottom, template.t_c, LANE_B, true, false);
    slice.via1(bottom, CON_X, LANE_C, true, false);
    slice.via1(bottom, Y_DOWN_X, LANE_C, true, false);
    slice.via1(bottom, SN_DOWN_X, LANE_A, true, false);

    // top half: sum stage, placed so that its Sn drain clears the COn and Y columns
    let sum_items = [
        Item::Node(Lead::Rail, Lead::Rail),
        gate(sum_parallel), // CI of the parallel group
        jumper,
        gate(sum_parallel), // COn
        Item::Node(Lead::Via, Lead::Via), // Sn
        gate(sum_series), // CI of the series chain
        Item::Shared(480),
        gate(sum_series), // X of the series chain
        Item::Shared(395),
        gate(sum_series), // Y of the series chain
        Item::Node(Lead::Rail, Lead::Rail),
        gate(sum_parallel), // Y of the parallel group
        jumper,
        gate(sum_parallel), // X of the parallel group
        Item::Node(Lead::Rail, Lead::Rail),
    ];
    let top = Half::Top;
    let sum = mos::draw(&mut slice, top, 1620, &sum_items, channel)?;
    let [ci_parallel, con, ci_series, x_series, y_series, y_parallel, x_parallel] = sum.gates[..] else {
        return Err("the sum strip has seven gates".into());
    };
    let (n3_first, sn_node, vss_middle, n3_second) = (sum.nodes[1], sum.nodes[2], sum.nodes[3], sum.nodes[4]);
    slice.poly_contact(top, ci_parallel, LANE_B);
    slice.poly_contact(top, ci_series, LANE_B);
    slice.poly_contact(top, con, LANE_C);
    slice.poly_contact(top, x_series, LANE_C);
    slice.poly_contact(top, x_parallel, LANE_C);
    bridge(&mut slice, top, y_series, y_parallel, LANE_B, vss_middle);
    slice.metal1_line(top, LANE_A, n3_first - M1_A / 2, n3_second + M1_A / 2, LANE);
    slice.metal1_line(top, LANE_D, n3_first - M1_A / 2, n3_second + M1_A / 2, LANE);
    slice.metal1_line(top, LANE_B, CI_X - OVER_VIA, ci_series + OVER_CONTACT, LANE);
    slice.metal1_line(top, LANE_B, vss_middle - OVER_CONTACT, template.t_s + OVER_VIA, LANE);
    slice.metal1_line(top, LANE_C, CON_X - OVER_VIA, con + OVER_CONTACT, LANE);
    slice.metal1_line(top, LANE_C, x_series - OVER_CONTACT, x_parallel + OVER_CONTACT, LANE);
    slice.via1(top, CI_X, LANE_B, true, false);
    slice.via1(top, template.t_s, LANE_B, true, false);
    slice.via1(top, CON_X, LANE_C, true, false);
    slice.via1(top, template.t_c, LANE_C, true, false);

    // Metal2 columns and Metal3 jogs, in slice coordinates
    let reach = V1_A / 2 + M2_C1;
    let via_at = |placed: &mos::Placed, node: usize| match placed.contacts[node] {
        (Some(n), Some(p)) => Ok((n, p)),
        _ => Err(format!("the node at {} has no contact on NMOS or PMOS", placed.nodes[node])),
    };
    let (co_n, co_p) = via_at(&inverter, 0)?;
    let (con_n, _) = via_at(&stage, 1)?;
    let (_, s_p) = via_at(&stage, 5)?;
    let (sn_n, _) = via_at(&sum, 2)?;
    slice.metal2_wire(co_x, co_n - reach, co_p + reach);
    slice.metal2_wire(CI_X, slice.y(bottom, LANE_B) - reach, slice.y(top, LANE_B) + reach);
    slice.metal2_wire(CON_X, con_n - reach, slice.y(top, LANE_C) + reach);
    slice.metal2_wire(Y_DOWN_X, slice.y(bottom, LANE_C) - reach, Y_JOG_Y + reach);
    slice.metal2_wire(SN_DOWN_X, slice.y(bottom, LANE_A) - reach, SN_JOG_Y + reach);
    slice.metal2_wire(sn_node, SN_JOG_Y - reach, slice.y(top, sn_n) + reach);
    slice.metal2_wire(s_node, 0, s_p + reach);
    slice.metal2_wire(template.t_s, slice.y(top, LANE_B) - reach, height);
    slice.metal2_wire(template.t_a, 0, height);
    slice.metal2_wire(template.t_c, 0, height);
    slice.via2(co_x, template.y_c);
    slice.via2(CI_X, template.y_c);
    slice.via2(sn_node, SN_JOG_Y);
    slice.via2(SN_DOWN_X, SN_JOG_Y);
    slice.via2(Y_DOWN_X, Y_JOG_Y);
    slice.via2(template.t_s, Y_JOG_Y);
    let m3_reach = V2_A / 2 + M3_C1;
    let co_end = (co_x + m3_reach).max(M3_D / M3_A);
    slice.metal3_wire(template.y_c, 0, co_end);
    slice.metal3_wire(template.y_c, CI_X - m3_reach, width);
    slice.metal3_wire(SN_JOG_Y, sn_node - m3_reach, SN_DOWN_X + m3_reach);
    slice.metal3_wire(Y_JOG_Y, Y_DOWN_X - m3_reach, template.t_s + m3_reach);

    // pins
    let depth2 = template.metal2_pin_depth;
    let column = |x: Coord, y0: Coord, y1: Coord| Rect::new(METAL2, x - template.metal2_pin_width / 2, y0, x + template.metal2_pin_width / 2, y1);
    let row3 = |x0: Coord, x1: Coord| Rect::new(METAL3, x0, template.y_c - template.metal3_pin_width / 2, x1, template.y_c + template.metal3_pin_width / 2);
    slice.pin("A", Direction::Input, Use::Signal, METAL2, &[column(template.t_a, 0, depth2), column(template.t_a, height - depth2, height)]);
    slice.pin("X", Direction::Input, Use::Signal, METAL2, &[column(template.t_c, 0, depth2), column(template.t_c, height - depth2, height)]);
    slice.pin("Y", Direction::Input, Use::Signal, METAL2, &[column(template.t_s, height - depth2, height)]);
    slice.pin("CI", Direction::Input, Use::Signal, METAL3, &[row3(width - template.metal3_pin_depth, width)]);
    slice.pin("S", Direction::Output, Use::Signal, METAL2, &[column(template.t_s, 0, depth2)]);
    slice.pin("CO", Direction::Output, Use::Signal, METAL3, &[row3(0, template.metal3_pin_depth)]);

    frame::draw(&mut slice);
    frame::vss_strap(&mut slice, VSS_STRAP_X);
    Ok(slice)
}

/// Poly joining two neighbouring gates across the channel at a lane, with a contact on it.
fn bridge(slice: &mut Slice, half: Half, left_gate: Coord, right_gate: Coord, lane: Coord, contact: Coord) {
    let half_pad = CNT_A / 2 + CNT_D;
    slice.rect(half, GATPOLY, left_gate - GAT_A / 2, lane - half_pad, right_gate + GAT_A / 2, lane + half_pad);
    slice.poly_contact(half, contact, lane);
}
