//! FA_MIRROR: the 28-transistor mirror adder as a ripple-carry slice.
//!
//! The bottom half holds the carry stage (CI, X', Y', Y, X) with the inverters that drive CO and S;
//! the top half holds the sum stage. X, Y and CI enter on the template's tracks, CO and S leave on them,
//! and A passes straight through.

use crate::draw::{free_column, Column, Half, Slice};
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

/// Metal3 jogs of Sn and Y, on the Metal3 grid. The Metal2 columns are chosen from the template's
/// tracks and the strip placement.
const SN_JOG_Y: Coord = 4200;
const Y_JOG_Y: Coord = 6300;

/// Half the length of Metal1 that covers a poly contact or a Via1 beyond its centre, along a lane.
const OVER_CONTACT: Coord = CNT_A / 2 + M1_C1;
const OVER_VIA: Coord = V1_A / 2 + V1_C1;

/// Draw the slice, or refuse the template. The driver checks its wiring.
pub fn draw(template: &Template) -> Result<Slice<'_>, String> {
    let sizes = Sizes::derived();
    let (carry, sum_parallel, sum_series, driver) = (sizes.depth(2), sizes.depth(2), sizes.depth(3), sizes.output());
    let width = template.arithmetic_width;
    let height = template.height;
    let mut slice = Slice::new("FA_MIRROR", template, width);
    slice.ripple_tracks();
    let channel = (LANE_A - LANE / 2, LANE_D + LANE / 2);
    let gate = |size: (Coord, Coord)| Item::Gate(size.0, size.1);

    // bottom half: CO inverter, then carry stage and S inverter
    let co_inverter = [Item::Node(Lead::Via("CO"), Lead::Via("CO")), gate(driver), Item::Node(Lead::Rail, Lead::Rail)];
    let jumper = Item::Node(Lead::Lane(LANE_A, "N1"), Lead::Lane(LANE_D, "P1"));
    let carry_items = [
        jumper,
        gate(carry), // CI
        Item::Node(Lead::Via("CON"), Lead::Via("CON")),
        gate(carry), // X'
        Item::Shared(480),
        gate(carry), // Y'
        Item::Node(Lead::Rail, Lead::Rail),
        gate(carry), // Y
        jumper,
        gate(carry), // X
        Item::Node(Lead::Rail, Lead::Rail),
        gate(driver), // Sn into the S inverter
        Item::Node(Lead::Via("S"), Lead::Via("S")),
    ];
    // the S drain sits on tS, so that S runs straight down to its pin
    let stage_left = template.t_s - mos::place(0, &carry_items)?.nodes[5];
    let from_ts = format!("the carry stage is placed from metal2.tS = {} um", geom::um(template.t_s));
    let inverter = mos::draw(&mut slice, Half::Bottom, NW_C, &co_inverter, channel)?;
    let stage = mos::draw(&mut slice, Half::Bottom, stage_left, &carry_items, channel).map_err(|error| format!("{error}; {from_ts}"))?;
    for &x in stage.gates.iter().chain(&stage.nodes) {
        slice.origins.push((x, "metal2.tS", template.t_s));
    }
    let (co_x, con_gate) = (inverter.nodes[0], inverter.gates[0]);
    let [ci, x_prime, y_prime, y, x, sn_gate] = stage.gates[..] else { return Err("the carry strip has six gates".into()) };
    let (n1_first, con_x, y_bridge_node, n1_second, s_node) = (stage.nodes[0], stage.nodes[1], stage.nodes[2], stage.nodes[3], stage.nodes[5]);

    // top half: sum stage, placed so that its Sn drain clears the COn and Y columns
    let jumper = Item::Node(Lead::Lane(LANE_A, "N3"), Lead::Lane(LANE_D, "P3"));
    let sum_items = [
        Item::Node(Lead::Rail, Lead::Rail),
        gate(sum_parallel), // CI of the parallel group
        jumper,
        gate(sum_parallel), // COn
        Item::Node(Lead::Via("SN"), Lead::Via("SN")),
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

    // Metal2 columns: the tracks and the drains that carry vias are taken first, then CI, Y and Sn
    // come down on free pitch columns clear of the lanes' other lines
    let m3_reach = V2_A / 2 + M3_C1;
    let co_end = (co_x + m3_reach).max(M3_D / M3_A);
    let pitch = template.pitch;
    let mut taken = vec![
        Column { x: template.t_a, name: format!("metal2.tA = {} um", geom::um(template.t_a)) },
        Column { x: template.t_c, name: format!("metal2.tC = {} um", geom::um(template.t_c)) },
        Column { x: template.t_s, name: format!("metal2.tS = {} um", geom::um(template.t_s)) },
        Column { x: co_x, name: format!("the CO drain at {} um", geom::um(co_x)) },
        Column { x: con_x, name: format!("the COn drain at {} um, placed from metal2.tS = {} um", geom::um(con_x), geom::um(template.t_s)) },
        Column { x: sn_node, name: format!("the Sn drain at {} um", geom::um(sn_node)) },
        Column { x: s_node, name: format!("the S drain at {} um", geom::um(s_node)) },
    ];
    let ci_room = (co_end + M3_B + m3_reach, (x_prime - OVER_CONTACT).min(vss_middle - OVER_CONTACT) - M1_B - OVER_VIA);
    let ci_x = free_column("CI", &from_ts, pitch, ci_room, false, &taken)?;
    taken.push(Column { x: ci_x, name: format!("the CI column at {} um", geom::um(ci_x)) });
    let y_down_x = free_column("Y", &from_ts, pitch, (con_x + 2 * OVER_VIA + M1_B, template.t_s), true, &taken)?;
    taken.push(Column { x: y_down_x, name: format!("the Y column at {} um", geom::um(y_down_x)) });
    let sn_down_x = free_column("Sn", &from_ts, pitch, (n1_second + M1_A / 2 + M1_B + OVER_VIA, width - pitch), true, &taken)?;
    taken.push(Column { x: sn_down_x, name: format!("the Sn column at {} um", geom::um(sn_down_x)) });
    // the strap's Metal1 tabs reach the VSS rails, where they must keep clear of every NMOS lead
    // that does not go to the rail
    for (placed, from) in [(&inverter, ""), (&stage, ", placed from metal2.tS"), (&sum, "")] {
        for (&x, lead) in placed.nodes.iter().zip(&placed.leads) {
            if lead.0 != Lead::Rail {
                taken.push(Column { x, name: format!("the NMOS lead at {} um{from}", geom::um(x)) });
            }
        }
    }
    let strap_x = free_column("the VSS strap", "the pitch columns inside the outline", pitch, (pitch, width - pitch), false, &taken)?;

    // bottom half: gate contacts and lanes
    let bottom = Half::Bottom;
    slice.poly_contact("CON", bottom, con_gate, LANE_C);
    slice.poly_contact("CI", bottom, ci, LANE_B);
    slice.poly_contact("X", bottom, x_prime, LANE_B);
    slice.poly_contact("X", bottom, x, LANE_B);
    slice.poly_contact("SN", bottom, sn_gate, LANE_A);
    // the bridge's contact stands left of the node, clear of the Via1 of the Y column beside it
    let bridge_contact = y_bridge_node - 130;
    bridge(&mut slice, "Y", bottom, y_prime, y, LANE_C, bridge_contact);
    slice.metal1_line("N1", bottom, LANE_A, n1_first - M1_A / 2, n1_second + M1_A / 2, LANE);
    slice.metal1_line("P1", bottom, LANE_D, n1_first - M1_A / 2, n1_second + M1_A / 2, LANE);
    lane(&mut slice, "SN", bottom, LANE_A, &[sn_down_x], &[sn_gate]);
    lane(&mut slice, "CI", bottom, LANE_B, &[ci_x], &[ci]);
    lane(&mut slice, "X", bottom, LANE_B, &[template.t_c], &[x_prime, x]);
    lane(&mut slice, "CON", bottom, LANE_C, &[con_x], &[con_gate]);
    lane(&mut slice, "Y", bottom, LANE_C, &[y_down_x], &[bridge_contact]);

    // top half: gate contacts and lanes
    let top = Half::Top;
    slice.poly_contact("CI", top, ci_parallel, LANE_B);
    slice.poly_contact("CI", top, ci_series, LANE_B);
    slice.poly_contact("CON", top, con, LANE_C);
    slice.poly_contact("X", top, x_series, LANE_C);
    slice.poly_contact("X", top, x_parallel, LANE_C);
    bridge(&mut slice, "Y", top, y_series, y_parallel, LANE_B, vss_middle);
    slice.metal1_line("N3", top, LANE_A, n3_first - M1_A / 2, n3_second + M1_A / 2, LANE);
    slice.metal1_line("P3", top, LANE_D, n3_first - M1_A / 2, n3_second + M1_A / 2, LANE);
    lane(&mut slice, "CI", top, LANE_B, &[ci_x], &[ci_parallel, ci_series]);
    lane(&mut slice, "Y", top, LANE_B, &[template.t_s], &[vss_middle]);
    lane(&mut slice, "CON", top, LANE_C, &[con_x], &[con]);
    lane(&mut slice, "X", top, LANE_C, &[template.t_c], &[x_series, x_parallel]);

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
    slice.metal2_wire("CO", co_x, co_n - reach, co_p + reach);
    slice.metal2_wire("CI", ci_x, slice.y(bottom, LANE_B) - reach, slice.y(top, LANE_B) + reach);
    slice.metal2_wire("CON", con_x, con_n - reach, slice.y(top, LANE_C) + reach);
    slice.metal2_wire("Y", y_down_x, slice.y(bottom, LANE_C) - reach, Y_JOG_Y + reach);
    slice.metal2_wire("SN", sn_down_x, slice.y(bottom, LANE_A) - reach, SN_JOG_Y + reach);
    slice.metal2_wire("SN", sn_node, SN_JOG_Y - reach, slice.y(top, sn_n) + reach);
    slice.metal2_wire("S", s_node, 0, s_p + reach);
    slice.metal2_wire("Y", template.t_s, slice.y(top, LANE_B) - reach, height);
    slice.metal2_wire("A", template.t_a, 0, height);
    slice.metal2_wire("X", template.t_c, 0, height);
    slice.via2("CO", co_x, template.y_c);
    slice.via2("CI", ci_x, template.y_c);
    slice.via2("SN", sn_node, SN_JOG_Y);
    slice.via2("SN", sn_down_x, SN_JOG_Y);
    slice.via2("Y", y_down_x, Y_JOG_Y);
    slice.via2("Y", template.t_s, Y_JOG_Y);
    slice.metal3_wire("CO", template.y_c, 0, co_end);
    slice.metal3_wire("CI", template.y_c, ci_x - m3_reach, width);
    slice.metal3_wire("SN", SN_JOG_Y, sn_node.min(sn_down_x) - m3_reach, sn_node.max(sn_down_x) + m3_reach);
    slice.metal3_wire("Y", Y_JOG_Y, y_down_x.min(template.t_s) - m3_reach, y_down_x.max(template.t_s) + m3_reach);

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
    frame::vss_strap(&mut slice, strap_x);
    Ok(slice)
}

/// A Metal1 line of a net along a lane, over its Via1s (drawn here) and its poly contacts.
fn lane(slice: &mut Slice, net: &'static str, half: Half, y: Coord, vias: &[Coord], contacts: &[Coord]) {
    let ends = vias.iter().map(|x| (x - OVER_VIA, x + OVER_VIA)).chain(contacts.iter().map(|x| (x - OVER_CONTACT, x + OVER_CONTACT)));
    let (x0, x1) = ends.fold((Coord::MAX, Coord::MIN), |(low, high), (a, b)| (low.min(a), high.max(b)));
    slice.metal1_line(net, half, y, x0, x1, LANE);
    for &x in vias {
        slice.via1(net, half, x, y, true, false);
    }
}

/// Poly joining two neighbouring gates across the channel at a lane, with a contact on it.
fn bridge(slice: &mut Slice, net: &'static str, half: Half, left_gate: Coord, right_gate: Coord, lane: Coord, contact: Coord) {
    let half_pad = CNT_A / 2 + CNT_D;
    slice.rect(half, GATPOLY, left_gate - GAT_A / 2, lane - half_pad, right_gate + GAT_A / 2, lane + half_pad);
    slice.poly_contact(net, half, contact, lane);
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::template;

    const COMMITTED: &str = include_str!("../../../../spec/template.toml");

    fn with(key: &str, value: Coord) -> String {
        let line = COMMITTED.lines().find(|line| line.starts_with(&format!("{key} = "))).expect("the committed template has the key");
        COMMITTED.replace(line, &format!("{key} = {}", geom::um(value)))
    }

    fn checked(template: &Template) -> Result<Slice<'_>, String> {
        let slice = draw(template)?;
        slice.check_wiring()?;
        Ok(slice)
    }

    #[test]
    fn the_committed_template_draws() {
        let template = template::parse(COMMITTED).unwrap();
        let slice = checked(&template).unwrap();
        assert!(slice.wires.iter().any(|wire| wire.net == "X" && wire.key == Some(("metal2.tC", template.t_c))));
    }

    #[test]
    fn a_track_on_the_ci_column_is_refused_by_name() {
        // tC = 1.44 um wrote a slice with X and CI shorted before the columns were chosen
        let template = template::parse(&with("tC", 1440)).unwrap();
        let error = checked(&template).err().expect("tC = 1.44 must be refused");
        assert!(error.contains("metal2.tC = 1.44 um"), "{error}");
    }

    #[test]
    fn every_track_position_draws_or_is_refused_by_name() {
        let committed = template::parse(COMMITTED).unwrap();
        let mut drawn = 0;
        let mut refused = 0;
        let metal2 = (1..committed.arithmetic_width / committed.pitch).map(|step| step * committed.pitch);
        let positions: Vec<(&str, &str, Coord)> = metal2
            .clone()
            .flat_map(|x| [("tA", "metal2.tA", x), ("tC", "metal2.tC", x), ("tS", "metal2.tS", x)])
            .chain((1..committed.height / committed.metal3_pitch).map(|step| ("yC", "metal3.yC", step * committed.metal3_pitch)))
            .collect();
        for (name, key, value) in positions {
            let Ok(template) = template::parse(&with(name, value)) else { continue };
            match checked(&template) {
                Ok(_) => drawn += 1,
                Err(error) => {
                    assert!(error.contains(&format!("{key} = {} um", geom::um(value))), "{key} = {}: {error}", geom::um(value));
                    refused += 1;
                }
            }
        }
        assert!(drawn > 0 && refused > 0, "{drawn} drawn, {refused} refused");
    }

    #[test]
    fn the_slice_without_its_vss_strap_is_refused() {
        let template = template::parse(COMMITTED).unwrap();
        let mut slice = draw(&template).unwrap();
        let strap: Vec<Rect> = slice.wires.iter().filter(|wire| wire.net == "VSS" && wire.rect.layer == METAL2 && wire.rect.y1 - wire.rect.y0 > template.row_height).map(|wire| wire.rect).collect();
        assert_eq!(strap.len(), 1);
        slice.wires.retain(|wire| wire.rect != strap[0]);
        slice.cell.rects.retain(|rect| *rect != strap[0]);
        let error = slice.check_wiring().unwrap_err();
        assert!(error.starts_with("FA_MIRROR: the wiring of VSS falls into 2 pieces"), "{error}");
    }

    #[test]
    fn a_pin_deeper_than_its_wire_is_refused_by_name() {
        // CO's Metal3 ends at 0.72 um, and a 1.44 um pin would lie on CI's Metal3
        let (metal2, metal3) = COMMITTED.split_at(COMMITTED.find("[metal3]").unwrap());
        let text = format!("{metal2}{}", metal3.replace("pin_depth = 0.48", "pin_depth = 1.44"));
        let template = template::parse(&text).unwrap();
        let error = checked(&template).err().expect("a 1.44 um Metal3 pin must be refused");
        assert!(error.contains("metal3.pin_depth = 1.44 um"), "{error}");
    }
}
