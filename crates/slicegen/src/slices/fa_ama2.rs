//! FA_AMA2: the approximate mirror adder 2 as a ripple-carry slice, with CO = X and
//! S = CI.(X' + Y).
//!
//! The bottom half holds the CO inverter's fingers from the left edge, where CO leaves, and the X
//! inverter right of tS. The top half holds the sum stage above the X inverter, so that COn and CI
//! reach it on short columns and CI enters near the right edge, and the S inverter left of it on
//! the Sn lane. S runs down to tS on its own column and a Metal3 jog, because the S inverter drives
//! that wire better than the sum stage would.

use crate::draw::{free_column, Column, Half, Slice};
use crate::frame;
use crate::mos::{self, Item, Lead, END, GATE_TO_CONTACT};
use crate::sizing::{FaAma2, Pair};
use crate::slices::fa_mirror::{lane, CHANNEL, LANE_A, LANE_B, LANE_C, LANE_D};
use crate::tech::*;
use crate::template::Template;
use geom::lef::{Direction, Use};
use geom::{Coord, Rect};

const LANE: Coord = M1_AT_VIA;
const OVER_VIA: Coord = V1_A / 2 + V1_C1;
const OVER_CONTACT: Coord = CNT_A / 2 + M1_C1;

/// The sum stage's PMOS node between its Y and COn devices joins nothing. Its Metal1 covers the
/// contacts and ends M1.b above the channel, because the Sn lane passes under it.
const STUB: Coord = CHANNEL.1 + M1_B;

/// S's Metal3 jog to tS, one Metal3 pitch above the bottom edge.
const S_JOG_Y: Coord = 420;

/// Draw the slice, or refuse the template or the sizes by key. The driver checks its wiring.
pub fn draw<'a>(template: &'a Template, sizes: &FaAma2) -> Result<Slice<'a>, String> {
    for (key, pair) in sizes.groups() {
        for (side, nmos, width) in [("nmos", true, pair.nmos), ("pmos", false, pair.pmos)] {
            mos::width_fits(template, nmos, width, CHANNEL).map_err(|error| format!("{key}.{side} = {} um: {error}", geom::um(width)))?;
        }
    }
    if !(1..=2).contains(&sizes.x_fingers) {
        return Err(format!("FA_AMA2.x_inverter.fingers = {}: the X inverter stands in one or two fingers", sizes.x_fingers));
    }
    let width = template.arithmetic_width;
    let height = template.height;
    let pitch = template.pitch;
    let (bottom, top) = (Half::Bottom, Half::Top);
    let mut slice = Slice::new("FA_AMA2", template, width);
    slice.ripple_tracks();
    let gate = |size: Pair| Item::Gate(size.nmos, size.pmos);
    let rail = Item::Node(Lead::Rail, Lead::Rail);

    // bottom half: the CO inverter, its drains alternating with rail nodes rightward
    let mut co_items = vec![Item::Node(Lead::Via("CO"), Lead::Via("CO"))];
    for finger in 0..sizes.co_fingers {
        let drain = if finger % 2 == 1 { Item::Node(Lead::Lane(LANE_A, "CO"), Lead::Lane(LANE_D, "CO")) } else { rail };
        co_items.extend([gate(sizes.co_inverter), drain]);
    }
    let fingers_key = format!("FA_AMA2.co_inverter.fingers = {}", sizes.co_fingers);
    let inverter = mos::draw(&mut slice, bottom, NW_C, &co_items, CHANNEL).map_err(|error| format!("{fingers_key}: {error}"))?;

    // bottom half: the X inverter, its first rail node two contacted pitches right of tS
    let from_ts = format!("placed from metal2.tS = {} um", geom::um(template.t_s));
    let mut x_items = vec![rail, gate(sizes.x_inverter), Item::Node(Lead::Via("CON"), Lead::Via("CON"))];
    if sizes.x_fingers == 2 {
        x_items.extend([gate(sizes.x_inverter), rail]);
    }
    let x_left = template.t_s + 2 * GATE_TO_CONTACT - END;
    let x_stage = mos::draw(&mut slice, bottom, x_left, &x_items, CHANNEL)
        .map_err(|error| format!("{fingers_key} and FA_AMA2.x_inverter.fingers = {}: {error}; the X inverter is {from_ts}", sizes.x_fingers))?;
    for &x in x_stage.gates.iter().chain(&x_stage.nodes) {
        slice.origins.push((x, "metal2.tS", template.t_s));
    }
    let con_x = x_stage.nodes[1];
    let x_gates = x_stage.gates.clone();
    let co_x = inverter.nodes[0];
    let co_drains: Vec<Coord> = inverter.nodes.iter().zip(&inverter.leads).skip(1).filter(|(_, lead)| lead.0 != Lead::Rail).map(|(x, _)| *x).collect();

    // the columns that tracks and drains take, then Sn and CI on the first free pitch columns right
    // of COn
    let clear = M2_A + M2_B;
    let mut taken = vec![
        Column { x: template.t_a, name: format!("metal2.tA = {} um", geom::um(template.t_a)) },
        Column { x: template.t_c, name: format!("metal2.tC = {} um", geom::um(template.t_c)) },
        Column { x: template.t_s, name: format!("metal2.tS = {} um", geom::um(template.t_s)) },
        Column { x: co_x, name: format!("the CO drain at {} um", geom::um(co_x)) },
        Column { x: con_x, name: format!("the COn drain at {} um, {from_ts}", geom::um(con_x)) },
    ];
    let sn_x = free_column("Sn", &from_ts, pitch, (con_x + clear, width - pitch), true, &taken)?;
    taken.push(Column { x: sn_x, name: format!("the Sn column at {} um", geom::um(sn_x)) });
    let ci_x = free_column("CI", &from_ts, pitch, (sn_x + clear, width - pitch), true, &taken)?;
    taken.push(Column { x: ci_x, name: format!("the CI column at {} um", geom::um(ci_x)) });
    // a track that moves the Sn column moves the sum stage, so its errors name that track too
    let tracks = [("metal2.tA", template.t_a), ("metal2.tC", template.t_c)];
    let pushed: Vec<(&'static str, Coord)> = tracks.into_iter().filter(|(_, track)| *track > con_x && *track < sn_x + clear).collect();
    let pushed_text: String = pushed.iter().map(|(key, value)| format!(", right of {key} = {} um", geom::um(*value))).collect();

    // top half: the sum stage, CI in series with COn and Y in parallel below Sn, and CI in parallel
    // with COn and Y in series above it, its Sn drain on the Sn column
    let sum_items = [
        Item::Node(Lead::Lane(LANE_A, "N1"), Lead::Lane(LANE_D, "SN")),
        gate(sizes.sum_con_y), // Y
        Item::Node(Lead::Rail, Lead::Lane(STUB, "P1")),
        gate(sizes.sum_con_y), // COn
        Item::Node(Lead::Lane(LANE_A, "N1"), Lead::Rail),
        gate(sizes.sum_ci), // CI
        Item::Node(Lead::Via("SN"), Lead::Via("SN")),
    ];
    let sn_offset = *mos::place(0, &sum_items)?.nodes.last().unwrap();
    let sum = mos::draw(&mut slice, top, sn_x - sn_offset, &sum_items, CHANNEL).map_err(|error| format!("{error}; the sum stage stands on the Sn column at {} um, {from_ts}{pushed_text}", geom::um(sn_x)))?;
    let mut placed_from = vec![("metal2.tS", template.t_s)];
    placed_from.extend(&pushed);
    for &x in sum.gates.iter().chain(&sum.nodes).chain([&sn_x, &ci_x]) {
        for &(key, value) in &placed_from {
            slice.origins.push((x, key, value));
        }
    }
    let [y_gate, con_gate, ci_gate] = sum.gates[..] else { return Err("the sum strip has three gates".into()) };

    // top half: the S inverter left of the sum stage, its S drain on the first free pitch column
    let s_items = [Item::Node(Lead::Via("S"), Lead::Via("S")), gate(sizes.s_inverter), rail];
    let s_length = mos::place(0, &s_items)?.right;
    let s_room = (NW_C + END, sum.left - ACT_B - s_length + END);
    let s_x = free_column("S", &format!("left of the sum stage, {from_ts}{pushed_text}"), pitch, s_room, false, &taken)?;
    taken.push(Column { x: s_x, name: format!("the S column at {} um", geom::um(s_x)) });
    let s_stage = mos::draw(&mut slice, top, s_x - END, &s_items, CHANNEL)?;
    let sn_gate = s_stage.gates[0];
    for &x in s_stage.gates.iter().chain(&s_stage.nodes) {
        for &(key, value) in &placed_from {
            slice.origins.push((x, key, value));
        }
    }

    // the VSS strap's Metal1 tabs reach the rails, clear of every NMOS lead that does not
    for placed in [&inverter, &x_stage, &sum, &s_stage] {
        for (&x, lead) in placed.nodes.iter().zip(&placed.leads) {
            if lead.0 != Lead::Rail {
                taken.push(Column { x, name: format!("the NMOS lead at {} um", geom::um(x)) });
            }
        }
    }
    let strap_x = free_column("the VSS strap", "the pitch columns inside the outline", pitch, (pitch, width - pitch), false, &taken)?;

    // bottom half: gate contacts and lanes; the X lane ends over tC, so that a lane that meets
    // another names the track
    for &x in &inverter.gates {
        slice.poly_contact("CON", bottom, x, LANE_C);
    }
    for &x in &x_gates {
        slice.poly_contact("X", bottom, x, LANE_B);
    }
    slice.origins.push((template.t_c, "metal2.tC", template.t_c));
    lane(&mut slice, "X", bottom, LANE_B, &[template.t_c], &x_gates);
    lane(&mut slice, "CON", bottom, LANE_C, &[con_x], &inverter.gates);
    if let Some(&last) = co_drains.iter().max() {
        for y in [LANE_A, LANE_D] {
            slice.metal1_line("CO", bottom, y, co_x - OVER_VIA, last + M1_A / 2, LANE);
            slice.via1("CO", bottom, co_x, y, true, false);
        }
    }

    // top half: gate contacts, lanes, and the N1 and Sn lines along the outer lanes; the Sn line
    // runs on to the S inverter's gate
    slice.poly_contact("Y", top, y_gate, LANE_B);
    slice.poly_contact("CON", top, con_gate, LANE_C);
    slice.poly_contact("CI", top, ci_gate, LANE_B);
    slice.poly_contact("SN", top, sn_gate, LANE_D);
    lane(&mut slice, "Y", top, LANE_B, &[template.t_s], &[y_gate]);
    lane(&mut slice, "CON", top, LANE_C, &[con_x], &[con_gate]);
    lane(&mut slice, "CI", top, LANE_B, &[ci_x], &[ci_gate]);
    let (first, n1_last) = (sum.nodes[0], sum.nodes[2]);
    slice.metal1_line("N1", top, LANE_A, first - M1_A / 2, n1_last + M1_A / 2, LANE);
    slice.metal1_line("SN", top, LANE_D, sn_gate - OVER_CONTACT, sn_x + OVER_VIA, LANE);
    slice.via1("SN", top, sn_x, LANE_D, true, false);

    // Metal2 columns and the Metal3 of CO, CI and S, in slice coordinates
    let reach = V1_A / 2 + M2_C1;
    let m3_reach = V2_A / 2 + M3_C1;
    let via_at = |placed: &mos::Placed, node: usize| match placed.contacts[node] {
        (Some(n), Some(p)) => Ok((n, p)),
        _ => Err(format!("the node at {} has no contact on NMOS or PMOS", placed.nodes[node])),
    };
    let (co_n, co_p) = via_at(&inverter, 0)?;
    let (con_n, _) = via_at(&x_stage, 1)?;
    let (sn_n, sn_p) = via_at(&sum, 3)?;
    let (s_n, _) = via_at(&s_stage, 0)?;
    let y_c = template.y_c;
    slice.metal2_wire("CO", co_x, (co_n - reach).min(y_c), (co_p + reach).max(y_c));
    slice.metal2_wire("CON", con_x, con_n - reach, slice.y(top, LANE_C) + reach);
    slice.metal2_wire("SN", sn_x, slice.y(top, sn_p) - reach, slice.y(top, sn_n) + reach);
    // a CI track near the top lane leaves a short column, which is drawn down to Metal2's least area
    let ci_top = (slice.y(top, LANE_B) + reach).max(y_c + V2_A / 2 + V2_C1);
    slice.metal2_wire("CI", ci_x, y_c.min(slice.y(top, LANE_B) - reach).min(ci_top - M2_D / M2_A), ci_top);
    slice.metal2_wire("S", s_x, S_JOG_Y - reach, slice.y(top, s_n) + reach);
    slice.metal2_wire("S", template.t_s, 0, (S_JOG_Y + reach).max(M2_D / M2_A));
    slice.metal2_wire("Y", template.t_s, slice.y(top, LANE_B) - reach, height);
    slice.metal2_wire("A", template.t_a, 0, height);
    slice.metal2_wire("X", template.t_c, 0, height);
    slice.via2("CO", co_x, y_c);
    slice.via2("CI", ci_x, y_c);
    slice.via2("S", s_x, S_JOG_Y);
    slice.via2("S", template.t_s, S_JOG_Y);
    let least = M3_D / M3_A;
    slice.metal3_wire("CO", y_c, 0, (co_x + m3_reach).max(least));
    slice.metal3_wire("CI", y_c, (ci_x - m3_reach).min(width - least), width);
    let (jog_left, jog_right) = (s_x.min(template.t_s) - m3_reach, s_x.max(template.t_s) + m3_reach);
    let short = (least - (jog_right - jog_left)).max(0);
    let each_side = (short + 2 * GRID - 1) / (2 * GRID) * GRID;
    slice.metal3_wire("S", S_JOG_Y, jog_left - each_side, jog_right + each_side);

    // pins
    let depth2 = template.metal2_pin_depth;
    let column = |x: Coord, y0: Coord, y1: Coord| Rect::new(METAL2, x - template.metal2_pin_width / 2, y0, x + template.metal2_pin_width / 2, y1);
    let row3 = |x0: Coord, x1: Coord| Rect::new(METAL3, x0, y_c - template.metal3_pin_width / 2, x1, y_c + template.metal3_pin_width / 2);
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::{self, gate_columns, with, SIZES};
    use crate::{sizing, template};

    fn sizes() -> FaAma2 {
        sizing::parse_fa_ama2(SIZES).unwrap()
    }

    fn checked_with<'a>(template: &'a Template, sizes: &FaAma2) -> Result<Slice<'a>, String> {
        testing::checked(draw(template, sizes))
    }

    fn group<'s>(sizes: &'s mut FaAma2, name: &str) -> &'s mut Pair {
        match name {
            "x_inverter" => &mut sizes.x_inverter,
            "co_inverter" => &mut sizes.co_inverter,
            "sum_ci" => &mut sizes.sum_ci,
            "sum_con_y" => &mut sizes.sum_con_y,
            "s_inverter" => &mut sizes.s_inverter,
            other => panic!("no group {other}"),
        }
    }

    #[test]
    fn the_committed_sizes_give_the_committed_lef() {
        let template = testing::committed();
        let sizes = sizes();
        let slice = checked_with(&template, &sizes).unwrap();
        assert!(testing::lef(&slice) == include_str!("../../../../lef/FA_AMA2.lef"), "the drawn LEF differs from lef/FA_AMA2.lef");
        // 6 gate columns of the 12 devices, and one more for each further finger
        assert_eq!(gate_columns(&slice) as i64, 6 + (sizes.x_fingers - 1) + (sizes.co_fingers - 1));
        assert_eq!(slice.width, 16 * template.pitch);
    }

    /// Each pin's shapes, as (layer, centre x, centre y, touches the left, right, bottom, top edge).
    fn pin_places(slice: &Slice, name: &str) -> Vec<(geom::Layer, Coord, Coord, [bool; 4])> {
        let pin = slice.pins.iter().find(|pin| pin.name == name).unwrap_or_else(|| panic!("no pin {name}"));
        let (width, height) = (slice.width, slice.template.height);
        pin.shapes.iter().map(|shape| (shape.layer, (shape.x0 + shape.x1) / 2, (shape.y0 + shape.y1) / 2, [shape.x0 == 0, shape.x1 == width, shape.y0 == 0, shape.y1 == height])).collect()
    }

    fn ports_follow(template: &Template) {
        let slice = checked_with(template, &sizes()).unwrap();
        let (t, depth) = (template, template.metal2_pin_depth);
        let (low, high) = (depth / 2, t.height - depth / 2);
        let left = t.metal3_pin_depth / 2;
        let right = slice.width - left;
        let bottom = [false, false, true, false];
        let top = [false, false, false, true];
        assert_eq!(pin_places(&slice, "A"), vec![(METAL2, t.t_a, low, bottom), (METAL2, t.t_a, high, top)]);
        assert_eq!(pin_places(&slice, "X"), vec![(METAL2, t.t_c, low, bottom), (METAL2, t.t_c, high, top)]);
        assert_eq!(pin_places(&slice, "Y"), vec![(METAL2, t.t_s, high, top)]);
        assert_eq!(pin_places(&slice, "S"), vec![(METAL2, t.t_s, low, bottom)]);
        assert_eq!(pin_places(&slice, "CI"), vec![(METAL3, right, t.y_c, [false, true, false, false])]);
        assert_eq!(pin_places(&slice, "CO"), vec![(METAL3, left, t.y_c, [true, false, false, false])]);
        let rails = pin_places(&slice, "VSS");
        assert_eq!(rails.iter().map(|place| (place.0, place.2)).collect::<Vec<_>>(), vec![(METAL1, 0), (METAL1, t.height)]);
        assert_eq!(pin_places(&slice, "VDD").iter().map(|place| (place.0, place.2, place.3)).collect::<Vec<_>>(), vec![(METAL1, t.middle(), [true, true, false, false])]);
        assert!(rails.iter().all(|place| place.3[0] && place.3[1]));
        let names: Vec<&str> = slice.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["A", "X", "Y", "CI", "S", "CO", "VDD", "VSS"]);
    }

    #[test]
    fn the_ports_lie_on_the_template_tracks() {
        ports_follow(&testing::committed());
        // moved tracks move the pins
        ports_follow(&template::parse(&with("tA", 1440)).unwrap());
        ports_follow(&template::parse(&with("tC", 3360)).unwrap());
        ports_follow(&template::parse(&with("tS", 4320)).unwrap());
        ports_follow(&template::parse(&with("yC", 2940)).unwrap());
    }

    #[test]
    fn each_width_one_grid_step_past_its_limit_is_refused_by_key() {
        let template = testing::committed();
        let names = ["x_inverter", "co_inverter", "sum_ci", "sum_con_y", "s_inverter"];
        testing::widths_past_their_limits(&names.map(|name| format!("FA_AMA2.{name}")), |index, side, value| {
            let mut sizes = sizes();
            testing::set(group(&mut sizes, names[index]), side, value);
            checked_with(&template, &sizes).map(|_| ())
        });
    }

    #[test]
    fn one_to_eight_co_fingers_draw_and_nine_are_refused_by_key() {
        let template = testing::committed();
        for x_fingers in 1..=2 {
            for fingers in 1..=8 {
                let sizes = FaAma2 { co_fingers: fingers, x_fingers, ..sizes() };
                let slice = checked_with(&template, &sizes).unwrap_or_else(|error| panic!("{fingers} CO and {x_fingers} X fingers: {error}"));
                assert_eq!(gate_columns(&slice), 4 + (fingers + x_fingers) as usize);
            }
            let error = checked_with(&template, &FaAma2 { co_fingers: 9, x_fingers, ..sizes() }).err().expect("9 CO fingers must be refused");
            assert!(error.starts_with("FA_AMA2.co_inverter.fingers = 9"), "{error}");
        }
    }

    #[test]
    fn three_x_fingers_are_refused_by_key() {
        let template = testing::committed();
        let error = checked_with(&template, &FaAma2 { x_fingers: 3, ..sizes() }).err().expect("3 X fingers must be refused");
        assert!(error.starts_with("FA_AMA2.x_inverter.fingers = 3:"), "{error}");
        let error = checked_with(&template, &FaAma2 { x_fingers: 0, ..sizes() }).err().expect("no X finger must be refused");
        assert!(error.starts_with("FA_AMA2.x_inverter.fingers = 0:"), "{error}");
    }

    #[test]
    fn every_track_position_draws_or_is_refused_by_name() {
        testing::every_track_position(&["yC"], |template| {
            [(1, 1), (2, 1), (3, 2)].map(|(co_fingers, x_fingers)| {
                let result = checked_with(template, &FaAma2 { co_fingers, x_fingers, ..sizes() });
                (format!("{co_fingers} CO and {x_fingers} X fingers"), result.map(|_| ()))
            }).into()
        });
    }

    #[test]
    fn the_slice_without_its_vss_strap_is_refused() {
        let template = testing::committed();
        testing::refused_without_its_vss_strap(draw(&template, &sizes()).unwrap(), "FA_AMA2");
    }
}

/// cells/FA_AMA2.cdl evaluated at switch level against the adder's truth table.
#[cfg(test)]
mod function {
    const CDL: &str = include_str!("../../../../cells/FA_AMA2.cdl");

    /// The truth table of the approximate mirror adder 2 (Exploring Techniques for Optimizing the
    /// Energy Efficiency of Multiplier Circuits, section 4.1): Cout = A, and Sum is 1 only for
    /// A B Cin = 001, 011 and 111.
    fn ama2(a: bool, b: bool, cin: bool) -> (bool, bool) {
        let sum = matches!((a, b, cin), (false, false, true) | (false, true, true) | (true, true, true));
        (sum, a)
    }

    struct Device {
        nmos: bool,
        drain: String,
        gate: String,
        source: String,
    }

    /// The devices and ports of the subcircuit, or the first line that does not parse.
    fn read(text: &str, cell: &str) -> Result<(Vec<String>, Vec<Device>), String> {
        let (mut ports, mut devices, mut inside, mut ended) = (None, Vec::new(), false, false);
        for (number, line) in text.lines().enumerate() {
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            let what = || format!("line {}: {line:?}", number + 1);
            if first.starts_with('*') {
                continue;
            }
            match first.to_ascii_uppercase().as_str() {
                ".SUBCKT" if words.get(1) == Some(&cell) && ports.is_none() => {
                    ports = Some(words[2..].iter().map(|word| word.to_string()).collect::<Vec<_>>());
                    inside = true;
                }
                ".ENDS" if inside => {
                    inside = false;
                    ended = true;
                }
                word if inside && word.starts_with('M') && words.len() >= 6 => {
                    let nmos = match words[5] {
                        "sg13_lv_nmos" => true,
                        "sg13_lv_pmos" => false,
                        other => return Err(format!("{}: no model {other}", what())),
                    };
                    if !words[6..].iter().all(|word| word.contains('=')) {
                        return Err(format!("{}: a parameter does not parse", what()));
                    }
                    devices.push(Device { nmos, drain: words[1].to_string(), gate: words[2].to_string(), source: words[3].to_string() });
                }
                _ => return Err(format!("{}: does not parse", what())),
            }
        }
        match ports {
            Some(ports) if ended => Ok((ports, devices)),
            Some(_) => Err(format!("{cell} has no .ENDS")),
            None => Err(format!("no subcircuit {cell}")),
        }
    }

    /// Every net's level with the given inputs, found by joining the nets that conducting devices
    /// join until nothing changes. A group that reaches both rails is a short.
    fn evaluate(devices: &[Device], inputs: &[(&str, bool)]) -> Result<std::collections::HashMap<String, bool>, String> {
        let mut level: std::collections::HashMap<String, bool> = inputs.iter().map(|(net, value)| (net.to_string(), *value)).collect();
        level.insert("VDD".into(), true);
        level.insert("VSS".into(), false);
        loop {
            let on: Vec<&Device> = devices.iter().filter(|device| level.get(&device.gate) == Some(&device.nmos)).collect();
            let mut changed = false;
            for device in &on {
                let mut group = vec![device.drain.clone(), device.source.clone()];
                let mut index = 0;
                while index < group.len() {
                    for other in &on {
                        for (a, b) in [(&other.drain, &other.source), (&other.source, &other.drain)] {
                            if *a == group[index] && !group.contains(b) {
                                group.push(b.clone());
                            }
                        }
                    }
                    index += 1;
                }
                let (high, low) = (group.iter().any(|net| net == "VDD"), group.iter().any(|net| net == "VSS"));
                if high && low {
                    return Err(format!("{} join VDD and VSS", group.join(", ")));
                }
                if high || low {
                    for net in group {
                        if level.insert(net.clone(), high).is_none() {
                            changed = true;
                        }
                    }
                }
            }
            if !changed {
                return Ok(level);
            }
        }
    }

    /// The CDL's S and CO over every input state, against the truth table with X, Y and CI as the
    /// adder's A, B and Cin.
    fn check(text: &str) -> Result<(), String> {
        let (ports, devices) = read(text, "FA_AMA2")?;
        if ports != ["A", "X", "Y", "CI", "S", "CO", "VDD", "VSS"] {
            return Err(format!("the ports are {ports:?}"));
        }
        for state in 0..16 {
            let bit = |n: u32| state & (1 << n) != 0;
            let (x, y, ci, a) = (bit(2), bit(1), bit(0), bit(3));
            let level = evaluate(&devices, &[("A", a), ("X", x), ("Y", y), ("CI", ci)])?;
            let (sum, carry) = ama2(x, y, ci);
            for (port, expected) in [("S", sum), ("CO", carry)] {
                match level.get(port) {
                    Some(value) if *value == expected => {}
                    Some(value) => return Err(format!("{port} = {} at X Y CI = {} {} {}, where the truth table gives {}", *value as u8, x as u8, y as u8, ci as u8, expected as u8)),
                    None => return Err(format!("{port} floats at X Y CI = {} {} {}", x as u8, y as u8, ci as u8)),
                }
            }
        }
        Ok(())
    }

    #[test]
    fn the_truth_table_gives_sum_for_001_011_and_111_and_carry_from_a() {
        let ones: Vec<u8> = (0..8u8).filter(|n| ama2(n & 4 != 0, n & 2 != 0, n & 1 != 0).0).collect();
        assert_eq!(ones, [0b001, 0b011, 0b111]);
        assert!((0..8u8).all(|n| ama2(n & 4 != 0, n & 2 != 0, n & 1 != 0).1 == (n & 4 != 0)));
    }

    #[test]
    fn the_cdl_does_what_the_truth_table_says() {
        check(CDL).unwrap();
    }

    /// The CDL with two nets exchanged on every device.
    fn exchanged(first: &str, second: &str) -> String {
        let lines = CDL.lines().map(|line| {
            if !line.starts_with('M') {
                return line.to_string();
            }
            let words: Vec<&str> = line.split_whitespace().map(|word| if word == first { second } else if word == second { first } else { word }).collect();
            words.join(" ")
        });
        lines.map(|line| line + "\n").collect()
    }

    #[test]
    fn the_cdl_with_x_and_ci_exchanged_on_its_devices_fails() {
        let swapped = exchanged("X", "CI");
        assert_ne!(swapped, CDL);
        let error = check(&swapped).unwrap_err();
        assert!(error.starts_with("S = 0 at X Y CI = 0 0 1"), "{error}");
    }

    #[test]
    fn a_cdl_with_y_on_the_wrong_sum_device_fails() {
        // Y and COn exchanged in the pull-down only: the stage is then no complement of its pull-up
        let broken = CDL.replace("MN_SUM_CI Sn CI n1", "MN_SUM_CI Sn Y n1").replace("MN_SUM_Y n1 Y VSS", "MN_SUM_Y n1 CI VSS");
        assert_ne!(broken, CDL);
        assert!(check(&broken).is_err());
    }

    #[test]
    fn a_floating_output_fails() {
        let open: String = CDL.lines().filter(|line| !line.starts_with("MP_S S ")).map(|line| format!("{line}\n")).collect();
        assert_eq!(open.lines().count() + 1, CDL.lines().count());
        let error = check(&open).unwrap_err();
        assert!(error.starts_with("S floats"), "{error}");
    }

    #[test]
    fn a_garbled_or_missing_cdl_is_refused() {
        let error = check(&CDL.replace("l=130n ng=1\nMP_XI", "l=130n ng=1\nXP_XI")).unwrap_err();
        assert!(error.contains("does not parse"), "{error}");
        let error = check(&CDL.replace("sg13_lv_pmos", "nokit_pmos")).unwrap_err();
        assert!(error.contains("no model nokit_pmos"), "{error}");
        let error = check(&CDL.replace(".ENDS FA_AMA2", "")).unwrap_err();
        assert!(error.contains("no .ENDS"), "{error}");
        assert!(check("").unwrap_err().contains("no subcircuit FA_AMA2"));
        let error = check(&CDL.replace("A X Y CI S CO VDD VSS\n*.PININFO", "X A Y CI S CO VDD VSS\n*.PININFO")).unwrap_err();
        assert!(error.contains("the ports are"), "{error}");
    }
}
