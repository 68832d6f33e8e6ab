//! FA_MIRROR: the 28-transistor mirror adder as a ripple-carry slice.
//!
//! The bottom half holds the CO inverter's fingers, then the carry stage (CI, X', Y', Y, X) and the
//! inverter that drives S; the top half holds the sum stage, and any further CO fingers left of it.
//! Both stages are placed from the S drain on tS, or, where the CO fingers and the CI stack leave no
//! room for that, right of the CO inverter with S jogging back to tS. X, Y and CI enter on the
//! template's tracks, CO and S leave on them, and A passes straight through. The widths and fingers
//! come from spec/sizes.toml.

use crate::draw::{free_column, Column, Half, Slice};
use crate::frame;
use crate::mos::{self, Item, Lead, END};
use crate::sizing::{FaMirror, Pair};
use crate::tech::*;
use crate::template::Template;
use geom::lef::{Direction, Use};
use geom::{Coord, Rect};

/// Metal1 lanes of the channel between NMOS and PMOS, in row coordinates, from the NMOS side.
pub const LANE_A: Coord = 1150;
pub const LANE_B: Coord = 1540;
pub const LANE_C: Coord = 1930;
pub const LANE_D: Coord = 2320;
pub const LANE: Coord = M1_AT_VIA;
/// The channel's Metal1, from the bottom of lane A to the top of lane D.
pub const CHANNEL: (Coord, Coord) = (LANE_A - LANE / 2, LANE_D + LANE / 2);

/// Metal3 jogs of Sn and Y, on the Metal3 grid. The Metal2 columns are chosen from the template's
/// tracks and the strip placement.
pub const SN_JOG_Y: Coord = 4200;
pub const Y_JOG_Y: Coord = 6300;
/// S's Metal3 jog, where the S drain stands off tS: one Metal3 pitch up, below the S drain's Via1.
const S_JOG_Y: Coord = 420;

/// Half the length of Metal1 that covers a poly contact or a Via1 beyond its centre, along a lane.
pub const OVER_CONTACT: Coord = CNT_A / 2 + M1_C1;
pub const OVER_VIA: Coord = V1_A / 2 + V1_C1;

/// Draw the slice, or refuse the template or the sizes by key. The driver checks its wiring where
/// the S drain stands on tS; where the sizes move it off tS, the wiring is checked here, so that an
/// error names the keys that moved it.
pub fn draw<'a>(template: &'a Template, sizes: &FaMirror) -> Result<Slice<'a>, String> {
    let keys = sizing_keys(sizes);
    let keyed = |error: String| if error.starts_with(&keys) { error } else { format!("{keys}{error}") };
    let (slice, off_ts) = placed(template, sizes).map_err(keyed)?;
    if off_ts {
        slice.check_wiring().map_err(keyed)?;
    }
    Ok(slice)
}

/// The keys of spec/sizes.toml that move the carry stage off tS, for an error.
fn sizing_keys(sizes: &FaMirror) -> String {
    let mut keys = Vec::new();
    if sizes.ci_fingers > 1 {
        keys.push(format!("FA_MIRROR.carry.ci_fingers = {}", sizes.ci_fingers));
    }
    if sizes.co_bottom > 1 {
        keys.push(format!("FA_MIRROR.co_inverter.bottom_fingers = {}", sizes.co_bottom));
    }
    if keys.is_empty() { String::new() } else { format!("{}: ", keys.join(" and ")) }
}

/// The nets of the adder's inputs and outputs in the slice that holds it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Nets {
    pub x: &'static str,
    pub y: &'static str,
    pub ci: &'static str,
    pub co: &'static str,
    pub s: &'static str,
}

/// FA_MIRROR's own ports.
pub const RIPPLE: Nets = Nets { x: "X", y: "Y", ci: "CI", co: "CO", s: "S" };

/// FA_MIRROR's device strips, as `placed` draws them and PP_AND_FA measures them.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Strips {
    /// the bottom half's CO inverter fingers, from the CO drain rightward
    pub co_inverter: Vec<Item>,
    /// the carry stage and the S inverter, right of the CO inverter
    pub carry: Vec<Item>,
    /// the top half's further CO fingers, then the sum stage
    pub sum: Vec<Item>,
    /// how many items of `sum` the further CO fingers take
    pub top_co_items: usize,
}

/// The strips of the given sizes, CI fingers and CO fingers, or the key that cannot be drawn.
pub fn strips(sizes: &FaMirror) -> Result<Strips, String> {
    strips_of(sizes, RIPPLE)
}

/// The strips with the adder's CO and S drains on the given nets.
pub fn strips_of(sizes: &FaMirror, nets: Nets) -> Result<Strips, String> {
    let (carry, sum_parallel, sum_con, sum_series) = (sizes.carry, sizes.sum_parallel, sizes.sum_con, sizes.sum_series);
    let (co_driver, s_driver) = (sizes.co_inverter, sizes.s_inverter);
    let gate = |size: Pair| Item::Gate(size.nmos, size.pmos);
    let ci_fingers = sizes.ci_fingers;
    if !(1..=2).contains(&ci_fingers) {
        return Err(format!("FA_MIRROR.carry.ci_fingers = {ci_fingers}: the carry strip holds one or two fingers of the CI stack"));
    }
    if sizes.co_bottom < 1 || sizes.co_bottom > sizes.co_fingers {
        return Err(format!("FA_MIRROR.co_inverter.bottom_fingers = {} must be from 1 to fingers = {}", sizes.co_bottom, sizes.co_fingers));
    }

    // bottom half: CO inverter, its drains alternating with rail nodes rightward, then carry stage and
    // S inverter
    let mut co_inverter = vec![Item::Node(Lead::Via(nets.co), Lead::Via(nets.co))];
    for finger in 0..sizes.co_bottom {
        let drain = if finger % 2 == 1 { Item::Node(Lead::Lane(LANE_A, nets.co), Lead::Lane(LANE_D, nets.co)) } else { Item::Node(Lead::Rail, Lead::Rail) };
        co_inverter.extend([gate(co_driver), drain]);
    }
    let jumper = Item::Node(Lead::Lane(LANE_A, "N1"), Lead::Lane(LANE_D, "P1"));
    let rail = Item::Node(Lead::Rail, Lead::Rail);
    let second = ci_fingers == 2;
    // a second CI finger stands left of the first, from a second COn drain, and the second X and Y
    // right of the first X, from a third N1 node
    let mut carry_items = Vec::new();
    if second {
        carry_items.extend([Item::Node(Lead::Via("CON"), Lead::Via("CON")), gate(carry)]);
    }
    carry_items.extend([
        jumper,
        gate(carry), // CI
        Item::Node(Lead::Via("CON"), Lead::Via("CON")),
        gate(carry), // X'
        Item::Shared(480),
        gate(carry), // Y'
        rail,
        gate(carry), // Y
        jumper,
        gate(carry), // X
        rail,
    ]);
    if second {
        carry_items.extend([gate(carry), jumper, gate(carry), rail]);
    }
    carry_items.extend([
        gate(s_driver), // Sn into the S inverter
        Item::Node(Lead::Via(nets.s), Lead::Via(nets.s)),
    ]);

    // top half: the CO inverter's further fingers, which share the sum stage's first rail node and
    // alternate rail and CO drains leftward, then the sum stage
    let fingers = sizes.co_fingers - sizes.co_bottom;
    let mut sum_items = Vec::new();
    for finger in 1..=fingers {
        let drain = if finger % 2 == 1 { Item::Node(Lead::Lane(LANE_A, nets.co), Lead::Lane(LANE_D, nets.co)) } else { Item::Node(Lead::Rail, Lead::Rail) };
        sum_items.splice(0..0, [drain, gate(co_driver)]);
    }
    let top_co_items = sum_items.len();
    let jumper = Item::Node(Lead::Lane(LANE_A, "N3"), Lead::Lane(LANE_D, "P3"));
    sum_items.extend([
        Item::Node(Lead::Rail, Lead::Rail),
        gate(sum_parallel), // CI of the parallel group
        jumper,
        gate(sum_con), // COn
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
    ]);
    Ok(Strips { co_inverter, carry: carry_items, sum: sum_items, top_co_items })
}

/// The adder's strips as `place` draws them, and the x of every gate and node that its wiring uses.
pub struct Adder {
    pub nets: Nets,
    pub inverter: mos::Placed,
    pub stage: mos::Placed,
    pub sum: mos::Placed,
    /// what the carry stage was placed from, for errors
    pub from: String,
    /// how many items of the sum strip the further CO fingers take
    pub co_items: usize,
    pub co_x: Coord,
    pub bottom_co_drains: Vec<Coord>,
    pub ci: Coord,
    pub x_prime: Coord,
    pub y_prime: Coord,
    pub y: Coord,
    pub x: Coord,
    pub sn_gate: Coord,
    pub n1_first: Coord,
    pub n1_last: Coord,
    pub con_x: Coord,
    pub y_bridge_node: Coord,
    pub s_node: Coord,
    pub second_ci: Option<Coord>,
    pub second_con: Option<Coord>,
    pub second_x: Option<Coord>,
    pub second_y: Option<Coord>,
    pub top_co_gates: Vec<Coord>,
    pub top_co_drains: Vec<Coord>,
    pub ci_parallel: Coord,
    pub con: Coord,
    pub ci_series: Coord,
    pub x_series: Coord,
    pub y_series: Coord,
    pub y_parallel: Coord,
    pub x_parallel: Coord,
    pub n3_first: Coord,
    pub sn_node: Coord,
    pub vss_middle: Coord,
    pub n3_second: Coord,
    /// the gates and nodes of the sum strip's tail
    pub tail_gates: Vec<Coord>,
    pub tail_nodes: Vec<Coord>,
}

/// Draw the adder's strips: the CO inverter from NW.c at the left side, the carry stage where
/// `stage_at` puts it, and the sum stage above the carry stage, with `sum_tail` after the sum stage's
/// last rail node, which the tail's first gate shares. `stage_at` is given the drawn CO inverter and
/// the S drain's offset in the carry strip, and returns the carry strip's left end with what it was
/// placed from; the strips' gates and nodes are recorded as placed from tS.
pub fn place(slice: &mut Slice, sizes: &FaMirror, nets: Nets, sum_tail: &[Item], stage_at: impl FnOnce(&mos::Placed, Coord) -> (Coord, String)) -> Result<Adder, String> {
    let template = slice.template;
    let channel = CHANNEL;
    let Strips { co_inverter, carry: carry_items, sum: mut sum_items, top_co_items: co_items } = strips_of(sizes, nets)?;
    sum_items.extend_from_slice(sum_tail);
    let ci_fingers = sizes.ci_fingers;
    let second = ci_fingers == 2;
    let inverter = mos::draw(slice, Half::Bottom, NW_C, &co_inverter, channel)?;
    let s_offset = *mos::place(0, &carry_items)?.nodes.last().unwrap();
    let (stage_left, from_ts) = stage_at(&inverter, s_offset);
    let stage = mos::draw(slice, Half::Bottom, stage_left, &carry_items, channel).map_err(|error| {
        let bottom = sizes.co_bottom;
        let mut keys = Vec::new();
        if second {
            keys.push(format!("FA_MIRROR.carry.ci_fingers = {ci_fingers}"));
        }
        if bottom > 1 {
            keys.push(format!("FA_MIRROR.co_inverter.bottom_fingers = {bottom}"));
        }
        if keys.is_empty() {
            format!("{error}; {from_ts}")
        } else {
            let plural = |count: Coord| if count == 1 { "finger" } else { "fingers" };
            let what = format!("{bottom} CO {} stand in the bottom half left of a carry stage of {ci_fingers} CI {}", plural(bottom), plural(ci_fingers));
            format!("{}: {what}: {error}; {from_ts}", keys.join(" and "))
        }
    })?;
    for &x in stage.gates.iter().chain(&stage.nodes) {
        slice.origins.push((x, "metal2.tS", template.t_s));
    }
    let co_x = inverter.nodes[0];
    let bottom_co_drains: Vec<Coord> = inverter.nodes.iter().zip(&inverter.leads).skip(1).filter(|(_, lead)| lead.0 != Lead::Rail).map(|(x, _)| *x).collect();
    let (gates, nodes) = if second { (&stage.gates[1..], &stage.nodes[1..]) } else { (&stage.gates[..], &stage.nodes[..]) };
    let [ci, x_prime, y_prime, y, x] = gates[..5] else { return Err("the carry strip has five gates of the first finger".into()) };
    let sn_gate = *gates.last().unwrap();
    let (n1_first, con_x, y_bridge_node, s_node) = (nodes[0], nodes[1], nodes[2], *nodes.last().unwrap());
    let n1_last = if second { nodes[5] } else { nodes[3] };
    let (second_ci, second_con, second_x, second_y) = if second { (Some(stage.gates[0]), Some(stage.nodes[0]), Some(gates[5]), Some(gates[6])) } else { (None, None, None, None) };

    let fingers = sizes.co_fingers - sizes.co_bottom;
    let top = Half::Top;
    // the sum stage's strip starts where a carry stage of one CI finger starts, two contacted pitches
    // left of the COn drain, which puts its Sn drain clear of the COn and Y columns; its first node
    // stands there whatever fingers stand left of it
    let first_node = mos::place(0, &sum_items)?.nodes[co_items / 2];
    let sum_left = con_x - END - 2 * mos::GATE_TO_CONTACT;
    let sum = mos::draw(slice, top, sum_left + END - first_node, &sum_items, channel).map_err(|error| {
        if fingers > 0 {
            let total = sizes.co_fingers;
            format!("FA_MIRROR.co_inverter.fingers = {total}: {fingers} fingers stand in the top half left of the sum stage: {error}; {from_ts}")
        } else {
            format!("{error}; {from_ts}")
        }
    })?;
    for &x in sum.gates.iter().chain(&sum.nodes) {
        slice.origins.push((x, "metal2.tS", template.t_s));
    }
    let top_co_gates = sum.gates[..co_items / 2].to_vec();
    let top_co_drains: Vec<Coord> = (0..co_items / 2).filter(|node| (co_items / 2 - node) % 2 == 1).map(|node| sum.nodes[node]).collect();
    let (sum_gates, sum_nodes) = (&sum.gates[co_items / 2..], &sum.nodes[co_items / 2..]);
    let [ci_parallel, con, ci_series, x_series, y_series, y_parallel, x_parallel] = sum_gates[..7] else {
        return Err("the sum strip has seven gates".into());
    };
    let (tail_gates, tail_nodes) = (sum_gates[7..].to_vec(), sum_nodes[6..].to_vec());
    let (n3_first, sn_node, vss_middle, n3_second) = (sum_nodes[1], sum_nodes[2], sum_nodes[3], sum_nodes[4]);
    Ok(Adder {
        nets,
        inverter,
        stage,
        sum,
        from: from_ts,
        co_items,
        co_x,
        bottom_co_drains,
        ci,
        x_prime,
        y_prime,
        y,
        x,
        sn_gate,
        n1_first,
        n1_last,
        con_x,
        y_bridge_node,
        s_node,
        second_ci,
        second_con,
        second_x,
        second_y,
        top_co_gates,
        top_co_drains,
        ci_parallel,
        con,
        ci_series,
        x_series,
        y_series,
        y_parallel,
        x_parallel,
        n3_first,
        sn_node,
        vss_middle,
        n3_second,
        tail_gates,
        tail_nodes,
    })
}

/// The Metal2 columns that the adder's lanes end on.
pub struct Columns {
    pub ci: Coord,
    /// the column of X, which both X lanes reach, with the template key it stands on, if any
    pub x: Coord,
    pub x_key: Option<(&'static str, Coord)>,
    /// the column that the top half's Y lane reaches, and the one that the bottom half's reaches
    pub y_top: Coord,
    pub y_bottom: Coord,
    /// the column that brings Sn down to the S inverter's gate
    pub sn_down: Coord,
}

/// The adder's gate contacts, poly bridges and Metal1 lanes, with the Via1s where the lanes meet
/// their columns.
pub fn lanes(slice: &mut Slice, adder: &Adder, columns: &Columns) {
    let Adder { nets, ref inverter, co_x, ref bottom_co_drains, ci, x_prime, y_prime, y, x, sn_gate, n1_first, n1_last, con_x, y_bridge_node, .. } = *adder;
    let Adder { second_ci, second_x, second_y, ref top_co_gates, ref top_co_drains, ci_parallel, con, ci_series, x_series, y_series, y_parallel, x_parallel, n3_first, vss_middle, n3_second, .. } = *adder;
    let Columns { ci: ci_x, x: x_column, x_key, y_top, y_bottom: y_down_x, sn_down: sn_down_x } = *columns;
    let (net_ci, net_x, net_y, net_co) = (nets.ci, nets.x, nets.y, nets.co);

    // bottom half: gate contacts and lanes
    let bottom = Half::Bottom;
    for &x in inverter.gates.iter() {
        slice.poly_contact("CON", bottom, x, LANE_C);
    }
    slice.poly_contact(net_ci, bottom, ci, LANE_B);
    slice.poly_contact(net_x, bottom, x_prime, LANE_B);
    slice.poly_contact(net_x, bottom, x, LANE_B);
    slice.poly_contact("SN", bottom, sn_gate, LANE_A);
    // the bridge's contact stands left of the node, clear of the Via1 of the Y column beside it
    let bridge_contact = y_bridge_node - 130;
    bridge(slice, net_y, bottom, y_prime, y, LANE_C, bridge_contact);
    slice.metal1_line("N1", bottom, LANE_A, n1_first - M1_A / 2, n1_last + M1_A / 2, LANE);
    slice.metal1_line("P1", bottom, LANE_D, n1_first - M1_A / 2, n1_last + M1_A / 2, LANE);
    lane(slice, "SN", bottom, LANE_A, &[sn_down_x], &[sn_gate]);
    let ci_contacts: Vec<Coord> = second_ci.into_iter().chain([ci]).collect();
    let x_contacts: Vec<Coord> = [x_prime, x].into_iter().chain(second_x).collect();
    let y_contacts: Vec<Coord> = [bridge_contact].into_iter().chain(second_y).collect();
    if let Some(gate) = second_ci {
        slice.poly_contact(net_ci, bottom, gate, LANE_B);
    }
    if let (Some(x), Some(y)) = (second_x, second_y) {
        slice.poly_contact(net_x, bottom, x, LANE_B);
        slice.poly_contact(net_y, bottom, y, LANE_C);
    }
    lane(slice, net_ci, bottom, LANE_B, &[ci_x], &ci_contacts);
    // the X lanes end over their column, which names the track it stands on where a lane meets another
    if let Some((key, value)) = x_key {
        slice.origins.push((x_column, key, value));
    }
    lane(slice, net_x, bottom, LANE_B, &[x_column], &x_contacts);
    lane(slice, "CON", bottom, LANE_C, &[con_x], &inverter.gates);
    if let Some(&last) = bottom_co_drains.iter().max() {
        for y in [LANE_A, LANE_D] {
            slice.metal1_line(net_co, bottom, y, co_x - OVER_VIA, last + M1_A / 2, LANE);
            slice.via1(net_co, bottom, co_x, y, true, false);
        }
    }
    lane(slice, net_y, bottom, LANE_C, &[y_down_x], &y_contacts);

    // top half: gate contacts and lanes
    let top = Half::Top;
    slice.poly_contact(net_ci, top, ci_parallel, LANE_B);
    slice.poly_contact(net_ci, top, ci_series, LANE_B);
    slice.poly_contact("CON", top, con, LANE_C);
    slice.poly_contact(net_x, top, x_series, LANE_C);
    slice.poly_contact(net_x, top, x_parallel, LANE_C);
    bridge(slice, net_y, top, y_series, y_parallel, LANE_B, vss_middle);
    slice.metal1_line("N3", top, LANE_A, n3_first - M1_A / 2, n3_second + M1_A / 2, LANE);
    slice.metal1_line("P3", top, LANE_D, n3_first - M1_A / 2, n3_second + M1_A / 2, LANE);
    lane(slice, net_ci, top, LANE_B, &[ci_x], &[ci_parallel, ci_series]);
    lane(slice, net_y, top, LANE_B, &[y_top], &[vss_middle]);
    let con_contacts: Vec<Coord> = std::iter::once(con).chain(top_co_gates.iter().copied()).collect();
    lane(slice, "CON", top, LANE_C, &[con_x], &con_contacts);
    lane(slice, net_x, top, LANE_C, &[x_column], &[x_series, x_parallel]);

    // top half: the further CO fingers, their gates on the COn lane and their drains joined to the
    // CO column along the outer lanes
    for &x in top_co_gates.iter() {
        slice.poly_contact("CON", top, x, LANE_C);
    }
    if let Some(&last) = top_co_drains.iter().max() {
        for y in [LANE_A, LANE_D] {
            slice.metal1_line(net_co, top, y, co_x - OVER_VIA, last + M1_A / 2, LANE);
            slice.via1(net_co, top, co_x, y, true, false);
        }
    }
}

/// The slice, and whether its S drain stands off tS.
fn placed<'a>(template: &'a Template, sizes: &FaMirror) -> Result<(Slice<'a>, bool), String> {
    let channel = CHANNEL;
    for (key, pair) in sizes.groups() {
        for (side, nmos, width) in [("nmos", true, pair.nmos), ("pmos", false, pair.pmos)] {
            mos::width_fits(template, nmos, width, channel).map_err(|error| format!("{key}.{side} = {} um: {error}", geom::um(width)))?;
        }
    }
    let width = template.arithmetic_width;
    let height = template.height;
    let mut slice = Slice::new("FA_MIRROR", template, width);
    slice.ripple_tracks();
    let ci_fingers = sizes.ci_fingers;
    let second = ci_fingers == 2;
    // the S drain sits on tS, so that S runs straight down to its pin, unless the CO fingers and the
    // CI stack leave the carry stage no room there; then it stands as near right of them as Act.b
    // allows and S jogs back to tS on Metal3
    let adder = place(&mut slice, sizes, RIPPLE, &[], |inverter, s_offset| {
        let stage_left = (template.t_s - s_offset).max(inverter.right + ACT_B);
        let from_ts = if stage_left + s_offset == template.t_s {
            format!("the carry stage is placed from metal2.tS = {} um", geom::um(template.t_s))
        } else {
            format!("the carry stage is placed right of the CO inverter, {} um past metal2.tS = {} um", geom::um(stage_left + s_offset - template.t_s), geom::um(template.t_s))
        };
        (stage_left, from_ts)
    })?;
    let Adder { ref inverter, ref stage, ref sum, co_items, co_x, x_prime, n1_first, n1_last, con_x, s_node, second_con, ref top_co_drains, sn_node, vss_middle, .. } = adder;
    let (bottom, top) = (Half::Bottom, Half::Top);
    let from_ts = adder.from.clone();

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
    if let Some(x) = second_con {
        taken.push(Column { x, name: format!("the second COn drain at {} um, placed from metal2.tS = {} um", geom::um(x), geom::um(template.t_s)) });
    }
    // with two CI fingers CI comes down over the N1 node between them
    let ci_x = if second {
        let clash = taken.iter().find(|column| (column.x - n1_first).abs() < M2_A + M2_B);
        if let Some(column) = clash {
            return Err(format!("FA_MIRROR.carry.ci_fingers = 2: the CI column over the N1 node at {} um meets {}; {from_ts}", geom::um(n1_first), column.name));
        }
        n1_first
    } else {
        let ci_room = (co_end + M3_B + m3_reach, (x_prime - OVER_CONTACT).min(vss_middle - OVER_CONTACT) - M1_B - OVER_VIA);
        free_column("CI", &from_ts, pitch, ci_room, false, &taken)?
    };
    taken.push(Column { x: ci_x, name: format!("the CI column at {} um", geom::um(ci_x)) });
    let y_down_x = free_column("Y", &from_ts, pitch, (con_x + 2 * OVER_VIA + M1_B, width - pitch), true, &taken)?;
    taken.push(Column { x: y_down_x, name: format!("the Y column at {} um", geom::um(y_down_x)) });
    let sn_down_x = free_column("Sn", &from_ts, pitch, (n1_last + M1_A / 2 + M1_B + OVER_VIA, width - pitch), true, &taken)?;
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

    let columns = Columns { ci: ci_x, x: template.t_c, x_key: Some(("metal2.tC", template.t_c)), y_top: template.t_s, y_bottom: y_down_x, sn_down: sn_down_x };
    lanes(&mut slice, &adder, &columns);

    // Metal2 columns and Metal3 jogs, in slice coordinates
    let reach = V1_A / 2 + M2_C1;
    let via_at = |placed: &mos::Placed, node: usize| match placed.contacts[node] {
        (Some(n), Some(p)) => Ok((n, p)),
        _ => Err(format!("the node at {} has no contact on NMOS or PMOS", placed.nodes[node])),
    };
    let (co_n, co_p) = via_at(&inverter, 0)?;
    let (con_n, _) = via_at(&stage, 1)?;
    let (_, s_p) = via_at(&stage, 5)?;
    let (sn_n, _) = via_at(&sum, co_items / 2 + 2)?;
    let co_top = if top_co_drains.is_empty() { co_p + reach } else { slice.y(top, LANE_A) + reach };
    slice.metal2_wire("CO", co_x, co_n - reach, co_top);
    slice.metal2_wire("CI", ci_x, slice.y(bottom, LANE_B) - reach, slice.y(top, LANE_B) + reach);
    slice.metal2_wire("CON", con_x, con_n - reach, slice.y(top, LANE_C) + reach);
    if let Some(x) = second_con {
        // the second COn drain joins the COn lane, which passes over it to the CO gates
        let (n, p) = via_at(&stage, 0)?;
        slice.metal2_wire("CON", x, n - reach, p + reach);
        slice.via1("CON", bottom, x, LANE_C, true, false);
    }
    slice.metal2_wire("Y", y_down_x, slice.y(bottom, LANE_C) - reach, Y_JOG_Y + reach);
    slice.metal2_wire("SN", sn_down_x, slice.y(bottom, LANE_A) - reach, SN_JOG_Y + reach);
    slice.metal2_wire("SN", sn_node, SN_JOG_Y - reach, slice.y(top, sn_n) + reach);
    if s_node == template.t_s {
        slice.metal2_wire("S", s_node, 0, s_p + reach);
    } else if (s_node - template.t_s).abs() < M2_A + M2_B {
        // a drain nearer tS than the Metal2 space joins it in one piece, because the kit's decks
        // hold a net's own Metal2 and Via2 to their least space too
        let (left, right) = (template.t_s.min(s_node) - M2_A / 2, template.t_s.max(s_node) + M2_A / 2);
        slice.net_rect("S", Half::Bottom, METAL2, left, 0, right, s_p + reach);
    } else {
        // the jog's Metal3 is drawn out to its least area, and the stub on tS to Metal2's
        let (left, right) = (template.t_s.min(s_node) - m3_reach, template.t_s.max(s_node) + m3_reach);
        let short = (M3_D / M3_A - (right - left)).max(0);
        let each_side = (short + 2 * GRID - 1) / (2 * GRID) * GRID;
        let (left, right) = (left - each_side, right + each_side);
        slice.metal2_wire("S", template.t_s, 0, (S_JOG_Y + reach).max(M2_D / M2_A));
        slice.metal2_wire("S", s_node, S_JOG_Y - reach, s_p + reach);
        slice.via2("S", template.t_s, S_JOG_Y);
        slice.via2("S", s_node, S_JOG_Y);
        slice.metal3_wire("S", S_JOG_Y, left, right);
    }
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
    Ok((slice, s_node != template.t_s))
}

/// A Metal1 line of a net along a lane, over its Via1s (drawn here) and its poly contacts.
pub fn lane(slice: &mut Slice, net: &'static str, half: Half, y: Coord, vias: &[Coord], contacts: &[Coord]) {
    let ends = vias.iter().map(|x| (x - OVER_VIA, x + OVER_VIA)).chain(contacts.iter().map(|x| (x - OVER_CONTACT, x + OVER_CONTACT)));
    let (x0, x1) = ends.fold((Coord::MAX, Coord::MIN), |(low, high), (a, b)| (low.min(a), high.max(b)));
    slice.metal1_line(net, half, y, x0, x1, LANE);
    for &x in vias {
        slice.via1(net, half, x, y, true, false);
    }
}

/// Poly joining two neighbouring gates across the channel at a lane, with a contact on it.
pub fn bridge(slice: &mut Slice, net: &'static str, half: Half, left_gate: Coord, right_gate: Coord, lane: Coord, contact: Coord) {
    let half_pad = CNT_A / 2 + CNT_D;
    slice.rect(half, GATPOLY, left_gate - GAT_A / 2, lane - half_pad, right_gate + GAT_A / 2, lane + half_pad);
    slice.poly_contact(net, half, contact, lane);
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::{self, gate_columns, with, COMMITTED, SIZES};
    use crate::{sizing, template};

    fn sizes() -> FaMirror {
        sizing::parse(SIZES).unwrap()
    }

    /// The committed widths with one finger of the CI stack and of the CO inverter, the layout
    /// whose limits the tests below probe.
    fn one_finger() -> FaMirror {
        FaMirror { ci_fingers: 1, co_fingers: 1, co_bottom: 1, ..sizes() }
    }

    fn checked(template: &Template) -> Result<Slice<'_>, String> {
        checked_with(template, &sizes())
    }

    fn checked_with<'a>(template: &'a Template, sizes: &FaMirror) -> Result<Slice<'a>, String> {
        testing::checked(draw(template, sizes))
    }

    fn pitches(count: Coord) -> Template {
        let template = testing::committed();
        template::parse(&with("arithmetic", count * template.pitch)).unwrap()
    }

    fn group<'s>(sizes: &'s mut FaMirror, name: &str) -> &'s mut Pair {
        match name {
            "carry" => &mut sizes.carry,
            "co_inverter" => &mut sizes.co_inverter,
            "sum_parallel" => &mut sizes.sum_parallel,
            "sum_con" => &mut sizes.sum_con,
            "sum_series" => &mut sizes.sum_series,
            "s_inverter" => &mut sizes.s_inverter,
            other => panic!("no group {other}"),
        }
    }

    #[test]
    fn the_committed_sizes_give_the_committed_lef() {
        let template = testing::committed();
        let slice = checked(&template).unwrap();
        assert!(testing::lef(&slice) == include_str!("../../../../lef/FA_MIRROR.lef"), "the drawn LEF differs from lef/FA_MIRROR.lef");
        // 14 gate columns of the 28 devices, and one more for each further finger of CI, X, Y and CO
        let sizes = sizes();
        assert_eq!(gate_columns(&slice) as i64, 14 + 3 * (sizes.ci_fingers - 1) + (sizes.co_fingers - 1));
    }

    #[test]
    fn each_width_one_grid_step_past_its_limit_on_each_side() {
        let template = pitches(12);
        let names = ["carry", "co_inverter", "sum_parallel", "sum_con", "sum_series", "s_inverter"];
        testing::widths_past_their_limits(&names.map(|name| format!("FA_MIRROR.{name}")), |index, side, value| {
            let mut sizes = one_finger();
            testing::set(group(&mut sizes, names[index]), side, value);
            checked_with(&template, &sizes).map(|_| ())
        });
    }

    #[test]
    fn one_to_three_co_fingers_draw_and_four_are_refused_by_key() {
        for count in [12, 16] {
            let template = pitches(count);
            for fingers in 1..=3 {
                let sizes = FaMirror { co_fingers: fingers, ..one_finger() };
                let slice = checked_with(&template, &sizes).unwrap_or_else(|error| panic!("{fingers} fingers at {count} pitches: {error}"));
                assert_eq!(gate_columns(&slice), 13 + fingers as usize, "{fingers} fingers at {count} pitches");
            }
            let error = checked_with(&template, &FaMirror { co_fingers: 4, ..one_finger() }).err().expect("4 fingers must be refused");
            assert!(error.starts_with("FA_MIRROR.co_inverter.fingers = 4:"), "{error}");
        }
    }

    /// The S drain's x, and whether S jogs on Metal3 from it to tS.
    fn s_drain(slice: &Slice) -> (Coord, bool) {
        let jog = slice.wires.iter().any(|wire| wire.net == "S" && wire.rect.layer == METAL3);
        let drain = slice.wires.iter().filter(|wire| wire.net == "S" && wire.rect.layer == VIA1).map(|wire| (wire.rect.x0 + wire.rect.x1) / 2).next().unwrap();
        (drain, jog)
    }

    #[test]
    fn one_or_two_co_fingers_draw_in_the_bottom_half_and_three_are_refused_by_key() {
        // each finger past the first takes 510 nm of the 500 nm between the CO inverter and the
        // carry stage, which then stands right of tS, and S jogs back to it on Metal3
        let template = pitches(16);
        for bottom in 1..=2 {
            for top in 0..=2 {
                let sizes = FaMirror { co_fingers: bottom + top, co_bottom: bottom, ..one_finger() };
                let slice = checked_with(&template, &sizes).unwrap_or_else(|error| panic!("{bottom} + {top} fingers: {error}"));
                assert_eq!(gate_columns(&slice), 13 + (bottom + top) as usize, "{bottom} + {top} fingers");
                // the second finger moves the S drain 220 nm past tS, nearer than the Metal2 space
                let (drain, jog) = s_drain(&slice);
                assert_eq!((drain - template.t_s, jog), (220 * (bottom - 1), false), "{bottom} + {top} fingers");
                let metal2: Vec<&Rect> = slice.wires.iter().filter(|wire| wire.net == "S" && wire.rect.layer == METAL2).map(|wire| &wire.rect).collect();
                for (index, first) in metal2.iter().enumerate() {
                    for second in &metal2[index + 1..] {
                        let gap = (second.x0 - first.x1).max(first.x0 - second.x1);
                        let apart = (second.y0 - first.y1).max(first.y0 - second.y1);
                        assert!(gap <= 0 && apart <= 0 || gap >= M2_B || apart >= M2_B, "S Metal2 {first:?} and {second:?}");
                    }
                }
            }
        }
        for bottom in 3..=6 {
            let sizes = FaMirror { co_fingers: bottom, co_bottom: bottom, ..one_finger() };
            let error = checked_with(&template, &sizes).err().expect("three or more bottom fingers must be refused");
            assert!(error.starts_with(&format!("FA_MIRROR.co_inverter.bottom_fingers = {bottom}: ")), "{error}");
        }
        // at 12 pitches the sum stage, placed with the carry stage, meets the right side
        let error = checked_with(&pitches(12), &FaMirror { co_fingers: 2, co_bottom: 2, ..one_finger() }).err().expect("2 bottom fingers at 12 pitches");
        assert!(error.starts_with("FA_MIRROR.co_inverter.bottom_fingers = 2: "), "{error}");
    }

    #[test]
    fn two_ci_fingers_draw_beside_one_co_finger_and_three_are_refused_by_key() {
        let template = pitches(16);
        let slice = checked_with(&template, &FaMirror { ci_fingers: 2, ..one_finger() }).unwrap();
        assert_eq!(gate_columns(&slice), 17);
        let (drain, jog) = s_drain(&slice);
        assert!(drain > template.t_s && jog, "the S drain at {drain} nm");
        let error = checked_with(&template, &FaMirror { ci_fingers: 2, co_fingers: 2, co_bottom: 2, ..one_finger() }).err().expect("2 CI and 2 bottom CO fingers");
        assert!(error.starts_with("FA_MIRROR.carry.ci_fingers = 2 and FA_MIRROR.co_inverter.bottom_fingers = 2: "), "{error}");
        for top in 1..=2 {
            let sizes = FaMirror { ci_fingers: 2, co_fingers: 1 + top, ..one_finger() };
            let slice = checked_with(&template, &sizes).unwrap_or_else(|error| panic!("2 CI fingers and {top} top CO fingers: {error}"));
            assert_eq!(gate_columns(&slice), 17 + top as usize);
        }
        let error = checked_with(&pitches(15), &FaMirror { ci_fingers: 2, ..one_finger() }).err().expect("2 CI fingers at 15 pitches");
        assert!(error.starts_with("FA_MIRROR.carry.ci_fingers = 2: "), "{error}");
        let error = checked_with(&template, &FaMirror { ci_fingers: 3, ..one_finger() }).err().expect("3 CI fingers must be refused");
        assert!(error.starts_with("FA_MIRROR.carry.ci_fingers = 3: "), "{error}");
    }

    /// The carry stage's NMOS width with its PMOS 1.4 times as wide, on the grid.
    fn carry(nmos: Coord) -> Pair {
        let pmos = (nmos as f64 * sizing::P_OVER_N).round() as Coord;
        Pair { nmos, pmos: pmos - pmos % GRID }
    }

    #[test]
    fn every_variant_of_the_sweep_list_draws_at_12_and_16_pitches() {
        for count in [12, 16] {
            let template = pitches(count);
            for nmos in [300, 375, 450] {
                for fingers in 1..=3 {
                    let sizes = FaMirror { carry: carry(nmos), co_fingers: fingers, ..one_finger() };
                    if let Err(error) = checked_with(&template, &sizes) {
                        panic!("carry {nmos} nm, {fingers} CO fingers, {count} pitches: {error}");
                    }
                }
            }
        }
        let template = pitches(16);
        for nmos in [300, 375, 450] {
            for (ci_fingers, fingers) in [(1, 2), (2, 1)] {
                let sizes = FaMirror { carry: carry(nmos), ci_fingers, co_fingers: fingers, co_bottom: fingers, ..one_finger() };
                if let Err(error) = checked_with(&template, &sizes) {
                    panic!("carry {nmos} nm, {ci_fingers} CI fingers, {fingers} CO fingers in the bottom half: {error}");
                }
            }
        }
    }

    #[test]
    fn every_carry_width_and_finger_count_draws_at_12_to_17_pitches() {
        for count in 12..=17 {
            let template = pitches(count);
            for nmos in (300..=450).step_by(GRID as usize) {
                for fingers in 1..=3 {
                    let sizes = FaMirror { carry: carry(nmos), co_fingers: fingers, ..one_finger() };
                    if let Err(error) = checked_with(&template, &sizes) {
                        panic!("carry {nmos} nm, {fingers} CO fingers, {count} pitches: {error}");
                    }
                }
            }
        }
    }

    #[test]
    fn the_committed_template_draws() {
        let template = testing::committed();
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
    fn a_y_lane_under_the_least_metal1_area_is_refused_by_key() {
        // at tS = 4.32 um the top half's Y lane runs only from its bridge contact to tS
        let template = template::parse(&with("tS", 4320)).unwrap();
        let error = checked(&template).err().expect("tS = 4.32 um must be refused");
        assert!(error.contains("metal2.tS = 4.32 um: a piece of Y on M1") && error.contains("covers 0.0735 um2, where M1.d needs 0.09 um2"), "{error}");
    }

    #[test]
    fn every_track_position_draws_or_is_refused_by_name() {
        testing::every_track_position(&["yC"], |template| {
            [(1, 1, 1), (1, 2, 1), (1, 3, 1), (1, 2, 2), (2, 1, 1)].map(|(ci_fingers, fingers, co_bottom)| {
                let result = checked_with(template, &FaMirror { ci_fingers, co_fingers: fingers, co_bottom, ..one_finger() });
                (format!("{ci_fingers} CI and {fingers} CO fingers"), result.map(|_| ()))
            }).into()
        });
    }

    #[test]
    fn the_slice_without_its_vss_strap_is_refused() {
        let template = testing::committed();
        testing::refused_without_its_vss_strap(draw(&template, &sizes()).unwrap(), "FA_MIRROR");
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
