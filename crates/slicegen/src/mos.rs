//! sg13_lv_nmos and sg13_lv_pmos drawn as strips: a row of gate columns whose poly runs from the
//! NMOS Activ through the channel to the PMOS Activ, with contacted or shared diffusion between them.
//! Row coordinates: NMOS Activ sits on the template's NMOS line, PMOS Activ hangs from its PMOS line.

use crate::draw::{Half, Slice};
use crate::tech::*;
use crate::template::Template;
use geom::Coord;

/// Where the Metal1 over a diffusion contact leads.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Lead {
    /// to the half's supply rail: VSS for NMOS, VDD for PMOS
    Rail,
    /// into the channel, up to (NMOS) or down to (PMOS) the Metal1 lane of the named net at this row
    /// height
    Lane(Coord, &'static str),
    /// a Via1 over the contact, for a Metal2 wire of the named net
    Via(&'static str),
    /// Metal1 over the contacts alone, as wide as under a Via1, for a node that joins nothing else
    /// (the inner node of a series stack)
    Stub(&'static str),
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Item {
    /// a contacted diffusion node: the leads of its NMOS and PMOS contacts
    Node(Lead, Lead),
    /// a gate column with its NMOS and PMOS widths
    Gate(Coord, Coord),
    /// shared, uncontacted diffusion to the next gate, whose centre lies this far on
    Shared(Coord),
}

/// The least distance from a gate's centre to a contact's centre.
pub const GATE_TO_CONTACT: Coord = GAT_A / 2 + CNT_F + CNT_A / 2;

/// The diffusion before the first contact and after the last.
pub const END: Coord = CNT_C + CNT_A / 2;

#[derive(Clone, Debug)]
pub struct Placed {
    pub gates: Vec<Coord>,
    pub nodes: Vec<Coord>,
    /// the row height of the middle of each node's NMOS and PMOS contacts, where they are drawn
    pub contacts: Vec<(Option<Coord>, Option<Coord>)>,
    /// the NMOS and PMOS leads of each node
    pub leads: Vec<(Lead, Lead)>,
    pub left: Coord,
    pub right: Coord,
}

/// The x of every gate and contacted node of a strip whose Activ starts at `left`.
pub fn place(left: Coord, items: &[Item]) -> Result<Placed, String> {
    let (mut gates, mut nodes) = (Vec::new(), Vec::new());
    let leads = items.iter().filter_map(|item| if let Item::Node(n, p) = item { Some((*n, *p)) } else { None }).collect();
    let mut x = left + END;
    let mut previous: Option<Item> = None;
    for item in items {
        match (previous, item) {
            (None, Item::Node(..)) => nodes.push(x),
            (Some(Item::Gate(..)), Item::Node(..)) => {
                x += GATE_TO_CONTACT;
                nodes.push(x);
            }
            (Some(Item::Node(..)), Item::Gate(..)) => {
                x += GATE_TO_CONTACT;
                gates.push(x);
            }
            (Some(Item::Gate(..)), Item::Shared(gap)) => {
                if *gap < GAT_A + GAT_B {
                    return Err(format!("a shared node of {gap} nm is under the least gate pitch {}", GAT_A + GAT_B));
                }
                x += gap;
            }
            (Some(Item::Shared(..)), Item::Gate(..)) => gates.push(x),
            (previous, item) => return Err(format!("a strip cannot hold {item:?} after {previous:?}")),
        }
        previous = Some(*item);
    }
    if !matches!(previous, Some(Item::Node(..))) {
        return Err("a strip must end with a contacted node".to_string());
    }
    Ok(Placed { gates, nodes, contacts: Vec::new(), leads, left, right: x + END })
}

/// Draw a strip in one half. `channel` holds the bottom of the lowest Metal1 lane and the top of
/// the highest, which leads that stop short of the channel keep clear of. Returns where its gates and
/// nodes lie.
pub fn draw(slice: &mut Slice, half: Half, left: Coord, items: &[Item], channel: (Coord, Coord)) -> Result<Placed, String> {
    let mut placed = place(left, items)?;
    let template = slice.template.clone();
    let n_base = template.nmos_from_edge;
    let p_top = template.row_height - template.pmos_from_middle;
    if channel.0 - M1_B <= n_base || channel.1 + M1_B >= p_top {
        return Err(format!("the channel {channel:?} leaves no room for leads over the diffusion"));
    }
    for item in items {
        if let Item::Gate(n, p) = *item {
            let broken = broken_rule(&template, true, n, channel).or(if p == 0 { None } else { broken_rule(&template, false, p, channel) });
            if let Some(rule) = broken {
                return Err(format!("a gate {n} nm wide on NMOS and {p} nm on PMOS breaks {rule}"));
            }
        }
    }
    if left < NW_C || placed.right > slice.width - NW_C {
        return Err(format!("the strip from {left} to {} nm comes nearer than NW.c to a side, where the NWell ends", placed.right));
    }
    if let Some((other_left, other_right)) = slice.strips.iter().filter(|strip| strip.0 == half).map(|strip| (strip.1, strip.2)).find(|(a, b)| left < b + ACT_B && *a < placed.right + ACT_B) {
        return Err(format!("the strip from {left} to {} nm comes nearer than Act.b to the strip from {other_left} to {other_right} nm", placed.right));
    }
    slice.strips.push((half, left, placed.right));

    // each gate's widths; gates that share a node without a contact must be alike, because a step
    // in that diffusion would stand nearer to the wider gate than Act.c allows
    let mut widths: Vec<(Coord, Coord)> = Vec::new();
    for pair in items.windows(3) {
        if let [Item::Gate(n0, p0), Item::Shared(_), Item::Gate(n1, p1)] = pair {
            if (n0, p0) != (n1, p1) {
                return Err(format!("gates of {n0}/{p0} nm and {n1}/{p1} nm share a node without a contact"));
            }
        }
    }
    for item in items {
        if let Item::Gate(n, p) = item {
            widths.push((*n, *p));
        }
    }

    // Activ: each gate's own rectangle, out to the middle of the nodes either side. Where a gate is
    // wider than its neighbour across a contact, its Activ reaches on past the middle, because the
    // step in the diffusion is a drain or source edge of the wider device.
    let mut edges = vec![placed.left];
    let mut gate_index = 0;
    let mut node_index = 0;
    let mut contacted = vec![];
    for item in items.iter() {
        match item {
            Item::Node(..) => {
                if node_index > 0 && node_index < placed.nodes.len() - 1 {
                    edges.push(placed.nodes[node_index]);
                    contacted.push(true);
                }
                node_index += 1;
            }
            Item::Shared(gap) => {
                let middle = placed.gates[gate_index - 1] + gap / 2;
                edges.push(middle - middle % GRID);
                contacted.push(false);
            }
            Item::Gate(..) => gate_index += 1,
        }
    }
    edges.push(placed.right);
    let reach = GAT_A / 2 + ACT_C;
    for (index, &(n, p)) in widths.iter().enumerate() {
        let x = placed.gates[index];
        for (width, pick) in [(n, 0usize), (p, 1usize)] {
            if width == 0 {
                continue;
            }
            let across = |other: Option<&(Coord, Coord)>, at: usize| {
                let other = other.map(|pair| if pick == 0 { pair.0 } else { pair.1 }).unwrap_or(0);
                at < contacted.len() && contacted[at] && width > other && other > 0
            };
            let x0 = if index > 0 && across(widths.get(index - 1), index - 1) { (x - reach).min(edges[index]) } else { edges[index] };
            let x1 = if across(widths.get(index + 1), index) { (x + reach).max(edges[index + 1]) } else { edges[index + 1] };
            if pick == 0 {
                slice.rect(half, ACTIV, x0, n_base, x1, n_base + width);
            } else {
                slice.rect(half, ACTIV, x0, p_top - width, x1, p_top);
            }
        }
    }

    // gates: poly from below the NMOS to above the PMOS
    let low = n_base - GAT_C;
    let high = p_top + GAT_C;
    for &x in &placed.gates {
        slice.rect(half, GATPOLY, x - GAT_A / 2, low, x + GAT_A / 2, high);
    }

    // contacts, each sized to the narrower diffusion beside it
    let mut node_index = 0;
    let mut gate_index = 0;
    for item in items {
        match item {
            Item::Gate(..) => gate_index += 1,
            Item::Shared(_) => {}
            Item::Node(n_lead, p_lead) => {
                let x = placed.nodes[node_index];
                let before = if gate_index > 0 { Some(widths[gate_index - 1]) } else { None };
                let after = widths.get(gate_index).copied();
                let n = [before, after].iter().flatten().map(|w| w.0).filter(|w| *w > 0).min();
                let p = [before, after].iter().flatten().map(|w| w.1).filter(|w| *w > 0).min();
                let mut centres = (None, None);
                if let Some(n) = n {
                    let (y0, y1) = (n_base, n_base + n);
                    centres.0 = Some(contact_column(slice, half, x, (y0, y1), *n_lead, true, metal1_room(&template, true, channel))?);
                }
                if let Some(p) = p {
                    let (y0, y1) = (p_top - p, p_top);
                    centres.1 = Some(contact_column(slice, half, x, (y0, y1), *p_lead, false, metal1_room(&template, false, channel))?);
                }
                placed.contacts.push(centres);
                node_index += 1;
            }
        }
    }
    Ok(placed)
}

/// The kit rule that a gate of this NMOS or PMOS width breaks in a strip whose lanes span `channel`,
/// if any.
fn broken_rule(template: &Template, nmos: bool, width: Coord, channel: (Coord, Coord)) -> Option<&'static str> {
    let n_base = template.nmos_from_edge;
    let p_top = template.row_height - template.pmos_from_middle;
    let well_edge = template.row_height - template.nwell_reach;
    let psd_edge = template.row_height - template.psd_outer;
    let contact_margin = (M1_AT_VIA - CNT_A) / 2;
    let rules = if nmos {
        [
            (n_base + width + NW_D <= well_edge, "NW.d, NMOS to the NWell"),
            (n_base + width + PSD_J <= psd_edge, "pSD.j, NMOS gate to the PMOS pSD"),
            (n_base + width + CNT_E <= channel.0 + contact_margin, "Cnt.e, NMOS to the lowest lane's poly contacts"),
        ]
    } else {
        [
            (p_top - width >= well_edge + NW_C, "NW.c, PMOS in the NWell"),
            (p_top - width >= psd_edge + PSD_I, "pSD.i, PMOS gate in its pSD"),
            (p_top - width >= channel.1 - contact_margin + CNT_E, "Cnt.e, PMOS to the highest lane's poly contacts"),
        ]
    };
    rules.iter().find(|(met, _)| !met).map(|(_, rule)| *rule)
}

/// The room for the Metal1 over an NMOS or PMOS node's contacts: clear of the rail and of the channel.
fn metal1_room(template: &Template, nmos: bool, channel: (Coord, Coord)) -> (Coord, Coord) {
    if nmos {
        (template.rail_width / 2 + M1_B, channel.0 - M1_B)
    } else {
        (channel.1 + M1_B, template.row_height - template.rail_width / 2 - M1_B)
    }
}

/// The first contact's bottom, the count and the height of the stack of contacts down a node of
/// diffusion from y0 to y1, whose Metal1 must stay inside `room`.
fn contact_stack(x: Coord, (y0, y1): (Coord, Coord), room: (Coord, Coord)) -> Result<(Coord, Coord, Coord), String> {
    let space = y1 - y0 - 2 * CNT_C;
    if space < CNT_A {
        return Err(format!("diffusion of {} nm at x = {x} is too narrow for a contact", y1 - y0));
    }
    let count = (space + CNT_B) / (CNT_A + CNT_B);
    let stack = count * CNT_A + (count - 1) * CNT_B;
    let first = y0 + CNT_C + (space - stack) / 2;
    let first = first - first % GRID;
    let (low, high) = (first - M1_C1, first + stack + M1_C1);
    if low < room.0 || high > room.1 {
        return Err(format!("the contacts at x = {x} reach past the room for Metal1 ({} to {} nm)", room.0, room.1));
    }
    Ok((first, count, stack))
}

/// Whether an NMOS or PMOS device of this width can stand in a strip whose lanes span `channel`,
/// with contacted nodes beside it: the rules that mos::draw checks on each gate, and the contacts
/// and their Metal1 between the rail and the channel.
pub fn width_fits(template: &Template, nmos: bool, width: Coord, channel: (Coord, Coord)) -> Result<(), String> {
    let kind = if nmos { "an NMOS" } else { "a PMOS" };
    if let Some(rule) = broken_rule(template, nmos, width, channel) {
        return Err(format!("{kind} {width} nm wide breaks {rule}"));
    }
    if width < CNT_A + 2 * CNT_C {
        return Err(format!("{kind} {width} nm wide is too narrow for a contact in its Cnt.c enclosure ({} nm)", CNT_A + 2 * CNT_C));
    }
    let n_base = template.nmos_from_edge;
    let p_top = template.row_height - template.pmos_from_middle;
    let diffusion = if nmos { (n_base, n_base + width) } else { (p_top - width, p_top) };
    let room = metal1_room(template, nmos, channel);
    contact_stack(0, diffusion, room).map_err(|_| {
        format!("{kind} {width} nm wide has no room for the Metal1 over its contacts, which M1.b keeps from {} to {} nm above the rail's middle", room.0, room.1)
    })?;
    Ok(())
}

/// Contacts down a node of diffusion from y0 to y1, and the Metal1 that leads from them. Leads that
/// join nothing else span `room`, which keeps them clear of the rail and the channel, because a
/// short piece of Metal1 falls under the least area. Returns the middle of the contacts.
fn contact_column(slice: &mut Slice, half: Half, x: Coord, (y0, y1): (Coord, Coord), lead: Lead, nmos: bool, room: (Coord, Coord)) -> Result<Coord, String> {
    let (first, count, stack) = contact_stack(x, (y0, y1), room)?;
    for n in 0..count {
        let y = first + n * (CNT_A + CNT_B);
        slice.rect(half, CONT, x - CNT_A / 2, y, x + CNT_A / 2, y + CNT_A);
    }
    let (low, high) = (first - M1_C1, first + stack + M1_C1);
    let half_width = M1_A / 2;
    match (lead, nmos) {
        (Lead::Rail, true) => slice.net_rect("VSS", half, METAL1, x - half_width, 0, x + half_width, high),
        (Lead::Rail, false) => slice.net_rect("VDD", half, METAL1, x - half_width, low, x + half_width, room.1 + 2 * M1_B),
        (Lead::Lane(y, net), true) => slice.net_rect(net, half, METAL1, x - half_width, room.0, x + half_width, y),
        (Lead::Lane(y, net), false) => slice.net_rect(net, half, METAL1, x - half_width, y, x + half_width, room.1),
        (Lead::Via(net), _) => {
            slice.net_rect(net, half, METAL1, x - M1_AT_VIA / 2, room.0, x + M1_AT_VIA / 2, room.1);
            slice.via1(net, half, x, first + stack / 2, false, false);
        }
        (Lead::Stub(net), _) => slice.net_rect(net, half, METAL1, x - M1_AT_VIA / 2, room.0, x + M1_AT_VIA / 2, room.1),
    }
    Ok(first + stack / 2)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn contacted_and_shared_pitches() {
        let items = [
            Item::Node(Lead::Rail, Lead::Rail),
            Item::Gate(300, 420),
            Item::Shared(480),
            Item::Gate(300, 420),
            Item::Node(Lead::Via("OUT"), Lead::Via("OUT")),
        ];
        let placed = place(1000, &items).unwrap();
        assert_eq!(placed.nodes, vec![1150, 1150 + 255 + 480 + 255]);
        assert_eq!(placed.gates, vec![1405, 1885]);
        assert_eq!(placed.right, 2140 + 150);
    }

    #[test]
    fn a_strip_must_begin_and_end_with_a_node() {
        assert!(place(0, &[Item::Gate(300, 420), Item::Node(Lead::Rail, Lead::Rail)]).is_err());
        assert!(place(0, &[Item::Node(Lead::Rail, Lead::Rail), Item::Gate(300, 420)]).is_err());
    }

    #[test]
    fn unlike_gates_across_a_shared_node_are_refused() {
        let template = crate::template::parse(include_str!("../../../spec/template.toml")).unwrap();
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        let items = [Item::Node(Lead::Rail, Lead::Rail), Item::Gate(300, 420), Item::Shared(480), Item::Gate(450, 630), Item::Node(Lead::Rail, Lead::Rail)];
        let error = draw(&mut slice, Half::Bottom, NW_C, &items, (1045, 2425)).unwrap_err();
        assert!(error.contains("share a node"), "{error}");
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        let alike = [Item::Node(Lead::Rail, Lead::Rail), Item::Gate(450, 630), Item::Shared(480), Item::Gate(450, 630), Item::Node(Lead::Rail, Lead::Rail)];
        assert!(draw(&mut slice, Half::Bottom, NW_C, &alike, (1045, 2425)).is_ok());
    }

    #[test]
    fn a_stub_lead_covers_its_contacts_and_carries_no_via() {
        let template = crate::template::parse(include_str!("../../../spec/template.toml")).unwrap();
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        let items = [Item::Node(Lead::Rail, Lead::Rail), Item::Gate(300, 300), Item::Node(Lead::Stub("INNER"), Lead::Rail), Item::Gate(300, 300), Item::Node(Lead::Rail, Lead::Rail)];
        let placed = draw(&mut slice, Half::Bottom, NW_C, &items, (1045, 2425)).unwrap();
        let inner: Vec<&geom::Rect> = slice.wires.iter().filter(|wire| wire.net == "INNER").map(|wire| &wire.rect).collect();
        assert_eq!(inner.len(), 1);
        let x = placed.nodes[1];
        assert_eq!((inner[0].layer, inner[0].x0, inner[0].x1), (METAL1, x - M1_AT_VIA / 2, x + M1_AT_VIA / 2));
        // clear of the rail and of the lowest lane by M1.b, and over the least area
        assert_eq!((inner[0].y0, inner[0].y1), (template.rail_width / 2 + M1_B, 1045 - M1_B));
        assert!((inner[0].x1 - inner[0].x0) * (inner[0].y1 - inner[0].y0) >= M1_D);
        assert!(!slice.cell.rects.iter().any(|rect| rect.layer == VIA1));
    }

    #[test]
    fn a_shared_node_under_the_gate_pitch_is_refused() {
        let items = [Item::Node(Lead::Rail, Lead::Rail), Item::Gate(300, 420), Item::Shared(305), Item::Gate(300, 420), Item::Node(Lead::Rail, Lead::Rail)];
        assert!(place(0, &items).is_err());
    }
}

#[cfg(test)]
mod neighbours {
    use super::*;

    fn strip_at(slice: &mut Slice, half: Half, left: Coord) -> Result<Placed, String> {
        let items = [Item::Node(Lead::Rail, Lead::Rail), Item::Gate(300, 420), Item::Node(Lead::Rail, Lead::Rail)];
        draw(slice, half, left, &items, (1045, 2425))
    }

    #[test]
    fn strips_of_one_half_keep_act_b_apart_on_each_side() {
        let template = crate::template::parse(include_str!("../../../spec/template.toml")).unwrap();
        let width = place(0, &[Item::Node(Lead::Rail, Lead::Rail), Item::Gate(300, 420), Item::Node(Lead::Rail, Lead::Rail)]).unwrap().right;
        let middle = 2000;
        for (left, apart) in [(middle + width + ACT_B, true), (middle + width + ACT_B - GRID, false), (middle - width - ACT_B, true), (middle - width - ACT_B + GRID, false)] {
            let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
            strip_at(&mut slice, Half::Bottom, middle).unwrap();
            assert_eq!(strip_at(&mut slice, Half::Bottom, left).is_ok(), apart, "second strip at {left}");
            assert!(strip_at(&mut slice, Half::Top, left).is_ok(), "the other half is free");
        }
    }
}
