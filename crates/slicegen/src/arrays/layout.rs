//! The array's layout: 16 copies of the slice on the pitch and row grid, one end-cap slice at the
//! right end of each row, and the array's pins over the edge pins of the slices and end caps.

use super::circuit::{Circuit, Direction as Way};
use super::{Family, COLUMNS, ROWS};
use crate::draw::{lef_layer, Half, Slice};
use crate::frame;
use crate::tech::*;
use crate::template::Template;
use geom::lef::{Direction, Macro, Pin, Use};
use geom::{Array, Cell, Coord, Layer, Library, Rect, Transform};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Top,
    Bottom,
    Left,
    Right,
}

impl Edge {
    fn word(self) -> &'static str {
        match self {
            Edge::Top => "top",
            Edge::Bottom => "bottom",
            Edge::Left => "left",
            Edge::Right => "right",
        }
    }
}

/// The edges of a cell of the given size that a shape lies on.
pub fn edges_of(shape: &Rect, width: Coord, height: Coord) -> Vec<Edge> {
    let mut found = Vec::new();
    if shape.y1 == height {
        found.push(Edge::Top);
    }
    if shape.y0 == 0 {
        found.push(Edge::Bottom);
    }
    if shape.x0 == 0 {
        found.push(Edge::Left);
    }
    if shape.x1 == width {
        found.push(Edge::Right);
    }
    found
}

/// The Metal3 tracks that the family's slices carry across their right edge, which the end cap
/// carries on to the array's edge: the slice port and its track.
fn right_tracks(family: Family, template: &Template) -> Vec<(&'static str, Way, Coord)> {
    match family {
        Family::Ripple => vec![("CI", Way::Input, template.y_c)],
        Family::PartialProduct => vec![("B", Way::Input, template.y_b), ("SO", Way::Output, template.y_s)],
    }
}

/// The end-cap slice: one pitch wide, the frame's rails, wells and substrate ties, a Metal2 strap on
/// its middle line that lands on the VDD rail through Via1 and reaches the top and bottom edges, so
/// that stacked end caps join the VDD rails of every row, and the family's right-edge Metal3 tracks
/// carried to its outer edge, with their pins there. It has no device.
pub fn endcap<'a>(family: Family, template: &'a Template) -> Slice<'a> {
    let width = template.pitch;
    let mut cap = Slice::new(family.endcap(), template, width);
    frame::draw(&mut cap);
    let x = width / 2;
    cap.via1("VDD", Half::Bottom, x, template.middle(), false, false);
    cap.metal2_wire("VDD", x, 0, template.height);
    let depth = template.metal3_pin_depth.min(width);
    for (net, way, y) in right_tracks(family, template) {
        cap.metal3_wire(net, y, 0, width);
        let direction = if way == Way::Input { Direction::Input } else { Direction::Output };
        let half = template.metal3_pin_width / 2;
        cap.pin(net, direction, Use::Signal, METAL3, &[Rect::new(METAL3, width - depth, y - half, width, y + half)]);
    }
    cap
}

/// The slice and an end cap at its right as one piece of wiring, checked as a slice is: the end
/// cap's Metal3 is under M3.d alone and holds it only joined to the slice's.
pub fn check_beside(slice: &Slice, cap: &Slice) -> Result<(), String> {
    let name = format!("{} beside {}", slice.cell.name, cap.cell.name);
    let mut both = Slice::new(&name, slice.template, slice.width + cap.width);
    let shift = Transform::at(slice.width, 0);
    for (wires, placement) in [(&slice.wires, Transform::at(0, 0)), (&cap.wires, shift)] {
        for wire in wires {
            let mut moved = wire.clone();
            moved.rect = wire.rect.transformed(&placement);
            both.cell.rect(moved.rect);
            both.wires.push(moved);
        }
    }
    for (pins, placement) in [(&slice.pins, Transform::at(0, 0)), (&cap.pins, shift)] {
        for pin in pins {
            let mut moved = pin.clone();
            moved.shapes = pin.shapes.iter().map(|shape| shape.transformed(&placement)).collect();
            both.pins.push(moved);
        }
    }
    both.check_wiring()
}

/// A port's pin of the array: its metal shapes, in array coordinates.
#[derive(Clone, Debug)]
pub struct ArrayPin {
    pub name: String,
    pub direction: Direction,
    pub usage: Use,
    pub shapes: Vec<Rect>,
}

pub struct Drawn {
    pub library: Library,
    pub width: Coord,
    pub height: Coord,
    pub pins: Vec<ArrayPin>,
}

fn pin_purpose(metal: Layer) -> (Layer, Layer) {
    match metal {
        METAL1 => (METAL1_PIN, METAL1_TEXT),
        METAL2 => (METAL2_PIN, METAL2_TEXT),
        _ => (METAL3_PIN, METAL3_TEXT),
    }
}

/// Whether two edge shapes meet across an edge: same layer, same span along it.
fn facing(a: &Rect, b: &Rect, across_x: bool) -> bool {
    a.layer == b.layer && if across_x { (a.x0, a.x1) == (b.x0, b.x1) } else { (a.y0, a.y1) == (b.y0, b.y1) }
}

/// Every signal pin of the slice on one of its inner edges meets a pin of the neighbour on the same
/// layer and span, and the circuit puts both ports on one net.
fn check_inner_edges(circuit: &Circuit, slice: &Slice) -> Result<(), String> {
    let (width, height) = (slice.width, slice.template.height);
    let on = |edge: Edge| -> Vec<(&str, Rect)> {
        slice
            .pins
            .iter()
            .filter(|pin| pin.usage == Use::Signal)
            .flat_map(|pin| pin.shapes.iter().filter(move |shape| edges_of(shape, width, height).contains(&edge)).map(move |shape| (pin.name.as_str(), *shape)))
            .collect()
    };
    let pairs = [(Edge::Bottom, Edge::Top, true), (Edge::Left, Edge::Right, false)];
    for (near, far, across_x) in pairs {
        for (port, shape) in on(near) {
            let partner = on(far).into_iter().find(|(_, other)| facing(&shape, other, across_x));
            let Some((other_port, _)) = partner else {
                return Err(format!("{}: the {port} pin of {} on its {} edge meets no pin of the neighbour", circuit.name, slice.cell.name, near.word()));
            };
            for instance in &circuit.instances {
                let neighbour = match near {
                    Edge::Bottom if instance.row + 1 < ROWS => circuit.instance(instance.row + 1, instance.column),
                    Edge::Left if instance.column > 0 => circuit.instance(instance.row, instance.column - 1),
                    _ => continue,
                };
                if instance.net(port) != neighbour.net(other_port) {
                    return Err(format!(
                        "{}: the {port} pin of slice ({}, {}) meets the {other_port} pin of slice ({}, {}), and the circuit puts them on {} and {}",
                        circuit.name, instance.row, instance.column, neighbour.row, neighbour.column, instance.net(port), neighbour.net(other_port)
                    ));
                }
            }
        }
    }
    Ok(())
}

/// The array of the circuit's slice, drawn. The slice must be the one the circuit names.
pub fn draw(circuit: &Circuit, slice: &Slice) -> Result<Drawn, String> {
    let template = slice.template;
    let family = circuit.kind.family;
    if slice.cell.name != circuit.kind.slice {
        return Err(format!("{} is an array of {}, not of {}", circuit.name, circuit.kind.slice, slice.cell.name));
    }
    let cap = endcap(family, template);
    for pin in cap.pins.iter().filter(|pin| pin.usage == Use::Signal) {
        let right = |shape: &Rect| edges_of(shape, slice.width, template.height).contains(&Edge::Right) && (shape.y0, shape.y1) == (pin.shapes[0].y0, pin.shapes[0].y1);
        if !slice.pins.iter().any(|own| own.name == pin.name && own.shapes.iter().any(right)) {
            return Err(format!("{}: {} carries {} on its track, where {} has no right-edge pin of that name", circuit.name, cap.cell.name, pin.name, slice.cell.name));
        }
    }
    check_beside(slice, &cap)?;
    check_inner_edges(circuit, slice)?;
    let (step_x, step_y) = (slice.width, template.height);
    let width = COLUMNS as Coord * step_x + cap.width;
    let height = ROWS as Coord * step_y;
    let cap_x = COLUMNS as Coord * step_x;

    let mut top = Cell::new(&circuit.name);
    top.rect(Rect::new(PR_BOUNDARY, 0, 0, width, height));
    top.arrays.push(Array { cell: slice.cell.name.clone(), placement: Transform::at(0, 0), columns: COLUMNS as u16, rows: ROWS as u16, column_step: step_x, row_step: step_y });
    top.arrays.push(Array { cell: cap.cell.name.clone(), placement: Transform::at(cap_x, 0), columns: 1, rows: ROWS as u16, column_step: cap.width, row_step: step_y });
    let origin = |row: usize, column: usize| (column as Coord * step_x, (ROWS - 1 - row) as Coord * step_y);
    let endcaps: Vec<(usize, Coord, Coord)> = (0..ROWS).map(|row| (row, cap_x, origin(row, 0).1)).collect();

    // signal pins: the slices' pins on the top, bottom and left edges of the array, and the end
    // caps' pins on its right edge, each named by the net the circuit gives it there
    let mut found: Vec<(String, Rect)> = Vec::new();
    let mut place = |instance_net: &str, shape: Rect, what: String| -> Result<(), String> {
        match circuit.port(instance_net) {
            Some(port) if port.direction != Way::Supply => {
                found.push((port.name.clone(), shape));
                Ok(())
            }
            _ => Err(format!("{}: {what} lies on the array's edge, and its net {instance_net} is no port of the circuit", circuit.name)),
        }
    };
    for instance in &circuit.instances {
        let (x, y) = origin(instance.row, instance.column);
        let mut outer = Vec::new();
        if instance.row == 0 {
            outer.push(Edge::Top);
        }
        if instance.row == ROWS - 1 {
            outer.push(Edge::Bottom);
        }
        if instance.column == 0 {
            outer.push(Edge::Left);
        }
        for pin in slice.pins.iter().filter(|pin| pin.usage == Use::Signal) {
            for shape in &pin.shapes {
                if edges_of(shape, slice.width, step_y).iter().any(|edge| outer.contains(edge)) {
                    let what = format!("the {} pin of slice ({}, {})", pin.name, instance.row, instance.column);
                    place(instance.net(&pin.name), shape.transformed(&Transform::at(x, y)), what)?;
                }
            }
        }
    }
    for (row, x, y) in &endcaps {
        let instance = circuit.instance(*row, COLUMNS - 1);
        for pin in cap.pins.iter().filter(|pin| pin.usage == Use::Signal) {
            for shape in &pin.shapes {
                place(instance.net(&pin.name), shape.transformed(&Transform::at(*x, *y)), format!("the {} pin of the end cap of row {row}", pin.name))?;
            }
        }
    }

    let mut pins = Vec::new();
    for port in circuit.ports.iter().filter(|port| port.direction != Way::Supply) {
        let shapes: Vec<Rect> = found.iter().filter(|(name, _)| *name == port.name).map(|(_, shape)| *shape).collect();
        if shapes.is_empty() {
            return Err(format!("{}: the port {} has no pin on the array's edge", circuit.name, port.name));
        }
        let direction = if port.direction == Way::Input { Direction::Input } else { Direction::Output };
        pins.push(ArrayPin { name: port.name.clone(), direction, usage: Use::Signal, shapes });
    }

    // supply pins: each rail across the whole array
    let rail = template.rail_width / 2;
    let vdd = (0..ROWS).map(|row| Rect::new(METAL1, 0, origin(row, 0).1 + template.middle() - rail, width, origin(row, 0).1 + template.middle() + rail)).collect();
    let vss = (0..=ROWS).map(|edge| Rect::new(METAL1, 0, edge as Coord * step_y - rail, width, edge as Coord * step_y + rail)).collect();
    pins.push(ArrayPin { name: "VDD".into(), direction: Direction::Inout, usage: Use::Power, shapes: vdd });
    pins.push(ArrayPin { name: "VSS".into(), direction: Direction::Inout, usage: Use::Ground, shapes: vss });

    for pin in &pins {
        for shape in &pin.shapes {
            let (purpose, text) = pin_purpose(shape.layer);
            top.rect(shape.on(purpose));
            // a rail's label stands at the left end, a signal pin's on its middle
            let (x, y) = if pin.usage == Use::Signal { ((shape.x0 + shape.x1) / 2, (shape.y0 + shape.y1) / 2) } else { (template.metal2_pin_depth / 2, (shape.y0 + shape.y1) / 2) };
            top.label(text, &pin.name, x - x.rem_euclid(GRID), y - y.rem_euclid(GRID));
        }
    }

    let mut library = Library::new(&circuit.name);
    library.cells = vec![slice.cell.clone(), cap.cell.clone(), top];
    Ok(Drawn { library, width, height, pins })
}

/// The outline less the pin shapes of one layer, as rectangles: bands between the pins' y edges,
/// each cut where a pin crosses it, and bands of equal cuts merged.
fn outline_less(width: Coord, height: Coord, pins: &[Rect]) -> Vec<Rect> {
    let pins: Vec<Rect> = pins.iter().map(|pin| Rect::new(pin.layer, pin.x0.max(0), pin.y0.max(0), pin.x1.min(width), pin.y1.min(height))).filter(|pin| !pin.is_empty()).collect();
    let mut ys: Vec<Coord> = pins.iter().flat_map(|pin| [pin.y0, pin.y1]).chain([0, height]).collect();
    ys.sort();
    ys.dedup();
    let mut bands: Vec<(Coord, Coord, Vec<(Coord, Coord)>)> = Vec::new();
    for band in ys.windows(2) {
        let mut taken: Vec<(Coord, Coord)> = pins.iter().filter(|pin| pin.y0 <= band[0] && pin.y1 >= band[1]).map(|pin| (pin.x0, pin.x1)).collect();
        taken.sort();
        let mut free = Vec::new();
        let mut reach = 0;
        for (x0, x1) in taken {
            if x0 > reach {
                free.push((reach, x0));
            }
            reach = reach.max(x1);
        }
        if reach < width {
            free.push((reach, width));
        }
        match bands.last_mut() {
            Some((_, top, spans)) if *spans == free => *top = band[1],
            _ => bands.push((band[0], band[1], free)),
        }
    }
    let layer = pins.first().map_or(METAL1, |pin| pin.layer);
    bands.into_iter().flat_map(|(y0, y1, spans)| spans.into_iter().map(move |(x0, x1)| Rect::new(layer, x0, y0, x1, y1))).collect()
}

/// The LEF abstract: CLASS BLOCK, the pins as drawn, and each metal that the array holds obstructed
/// everywhere but under its pins.
pub fn abstract_of(drawn: &Drawn) -> Result<Macro, String> {
    let name = &drawn.library.cells.last().unwrap().name;
    let flat = drawn.library.flat_rects(name)?;
    let pins = drawn
        .pins
        .iter()
        .map(|pin| Pin { name: pin.name.clone(), direction: pin.direction, usage: pin.usage, shapes: pin.shapes.iter().map(|shape| (lef_layer(shape.layer).unwrap().to_string(), *shape)).collect() })
        .collect();
    let mut obstructions = Vec::new();
    for metal in [METAL1, METAL2, METAL3] {
        if !flat.iter().any(|rect| rect.layer == metal) {
            continue;
        }
        let under: Vec<Rect> = drawn.pins.iter().flat_map(|pin| pin.shapes.iter()).filter(|shape| shape.layer == metal).copied().collect();
        let mut pieces = outline_less(drawn.width, drawn.height, &under);
        for piece in &mut pieces {
            piece.layer = metal;
        }
        obstructions.extend(pieces.into_iter().map(|rect| (lef_layer(metal).unwrap().to_string(), rect)));
    }
    Ok(Macro { name: name.clone(), class: "BLOCK".into(), width: drawn.width, height: drawn.height, symmetry: String::new(), site: None, pins, obstructions })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arrays::{circuit, kind_of};
    use crate::{sizing, slices, template};

    const TEMPLATE: &str = include_str!("../../../../spec/template.toml");
    const SIZES: &str = include_str!("../../../../spec/sizes.toml");

    fn committed() -> Template {
        template::parse(TEMPLATE).unwrap()
    }

    fn mirror_array(template: &Template) -> (Circuit, Drawn) {
        let slice = slices::fa_mirror::draw(template, &sizing::parse(SIZES).unwrap()).unwrap();
        let circuit = circuit::build(kind_of("FA_MIRROR").unwrap());
        let drawn = draw(&circuit, &slice).unwrap();
        (circuit, drawn)
    }

    /// The origin of every copy of the named cell that the top cell places.
    fn placed(drawn: &Drawn, cell: &str) -> Vec<(Coord, Coord)> {
        let top = drawn.library.cells.last().unwrap();
        let mut found: Vec<(Coord, Coord)> = top
            .arrays
            .iter()
            .filter(|array| array.cell == cell)
            .flat_map(|array| (0..array.rows as Coord).flat_map(move |row| (0..array.columns as Coord).map(move |column| (array.placement.x + column * array.column_step, array.placement.y + row * array.row_step))))
            .collect();
        found.sort();
        found
    }

    #[test]
    fn slices_and_end_caps_stand_on_the_pitch_and_row_grid() {
        let template = committed();
        let (_, drawn) = mirror_array(&template);
        let (width, height) = (template.arithmetic_width, template.height);
        let mut slices: Vec<(Coord, Coord)> = (0..4).flat_map(|row| (0..4).map(move |column| (column * width, row * height))).collect();
        slices.sort();
        assert_eq!(placed(&drawn, "FA_MIRROR"), slices);
        assert_eq!(placed(&drawn, "ENDCAP_FA"), (0..4).map(|row| (4 * width, row * height)).collect::<Vec<_>>());
        for (x, y) in placed(&drawn, "FA_MIRROR").into_iter().chain(placed(&drawn, "ENDCAP_FA")) {
            assert_eq!((x % template.pitch, y % height), (0, 0));
        }
        assert_eq!((drawn.width, drawn.height), (4 * width + template.pitch, 4 * height));
        let top = drawn.library.cells.last().unwrap();
        assert!(top.instances.is_empty() && top.arrays.iter().all(|array| array.placement.rotation == geom::Rotation::R0 && !array.placement.mirror_x));
    }

    #[test]
    fn every_port_has_a_pin_on_its_edge_and_labels_sit_on_the_pins() {
        let template = committed();
        let (circuit, drawn) = mirror_array(&template);
        let top = drawn.library.cell("ARR4X4_FA_MIRROR").unwrap();
        for pin in &drawn.pins {
            assert!(circuit.port(&pin.name).is_some());
            for shape in &pin.shapes {
                let edges = edges_of(shape, drawn.width, drawn.height);
                if pin.usage == Use::Signal {
                    assert_eq!(edges.len(), 1, "{} at {shape:?}", pin.name);
                }
                let (purpose, text) = pin_purpose(shape.layer);
                assert!(top.rects.contains(&shape.on(purpose)));
                assert!(top.labels.iter().any(|label| label.text == pin.name && label.layer == text && shape.x0 <= label.x && label.x <= shape.x1 && shape.y0 <= label.y && label.y <= shape.y1), "{}", pin.name);
            }
        }
        let named = |name: &str| drawn.pins.iter().find(|pin| pin.name == name).unwrap().shapes.clone();
        // A and X on the top and bottom edges of their column, Y on top, S at the bottom
        assert_eq!(named("A0").len(), 2);
        assert_eq!(named("X3").len(), 2);
        assert_eq!(named("Y2")[0].y1, drawn.height);
        assert_eq!(named("S1")[0].y0, 0);
        // CO on the left edge, CI on the end cap's outer edge, row 0 at the top
        let co = named("CO0")[0];
        assert_eq!((co.x0, co.layer), (0, METAL3));
        assert_eq!(co.y0 + template.metal3_pin_width / 2, 3 * template.height + template.y_c);
        let ci = named("CI3")[0];
        assert_eq!((ci.x1, ci.y0 + template.metal3_pin_width / 2), (drawn.width, template.y_c));
        assert_eq!(named("VDD").len(), 4);
        assert_eq!(named("VSS").len(), 5);
    }

    #[test]
    fn the_end_cap_is_one_pitch_with_no_device() {
        let template = committed();
        for family in [Family::Ripple, Family::PartialProduct] {
            let cap = endcap(family, &template);
            assert_eq!(cap.width, template.pitch);
            assert!(!cap.cell.rects.iter().any(|rect| rect.layer == GATPOLY));
            let straps: Vec<&Rect> = cap.cell.rects.iter().filter(|rect| rect.layer == METAL2).collect();
            assert!(straps.iter().any(|rect| rect.y0 == 0 && rect.y1 == template.height), "a VDD strap edge to edge");
            assert!(cap.cell.rects.iter().any(|rect| rect.layer == VIA1 && rect.y0 < template.middle() && rect.y1 > template.middle()));
        }
    }

    #[test]
    fn the_end_cap_alone_is_refused_and_beside_the_slice_it_passes() {
        // alone, its VSS rails join only through the slices' straps, and its Metal3 is under M3.d
        let template = committed();
        let cap = endcap(Family::Ripple, &template);
        let error = cap.check_wiring().unwrap_err();
        assert!(error.contains("the wiring of VSS falls into 2 pieces"), "{error}");
        let slice = slices::fa_mirror::draw(&template, &sizing::parse(SIZES).unwrap()).unwrap();
        check_beside(&slice, &cap).unwrap();
    }

    #[test]
    fn an_end_cap_strap_too_near_the_slice_is_refused_beside_it() {
        // a Metal2 of the slice moved to its right edge comes within Mn.b of the strap
        let template = committed();
        let cap = endcap(Family::Ripple, &template);
        let mut slice = slices::fa_mirror::draw(&template, &sizing::parse(SIZES).unwrap()).unwrap();
        let edge = slice.width;
        slice.metal2_wire("A", edge - 100, 3000, 4000);
        assert!(check_beside(&slice, &cap).is_err());
    }

    #[test]
    fn a_pin_without_its_partner_across_an_inner_edge_is_refused() {
        let template = committed();
        let mut slice = slices::fa_mirror::draw(&template, &sizing::parse(SIZES).unwrap()).unwrap();
        let circuit = circuit::build(kind_of("FA_MIRROR").unwrap());
        // the S pin moved one pitch leaves it without the Y pin of the slice below
        let s = slice.pins.iter_mut().find(|pin| pin.name == "S").unwrap();
        s.shapes[0].x0 += template.pitch;
        s.shapes[0].x1 += template.pitch;
        let error = check_inner_edges(&circuit, &slice).unwrap_err();
        assert!(error.contains("the S pin of FA_MIRROR on its bottom edge meets no pin"), "{error}");
    }

    #[test]
    fn pins_that_meet_on_different_nets_are_refused() {
        // CI and CO swapped by name: the pins still meet, and the circuit tells the nets apart
        let template = committed();
        let mut slice = slices::fa_mirror::draw(&template, &sizing::parse(SIZES).unwrap()).unwrap();
        let circuit = circuit::build(kind_of("FA_MIRROR").unwrap());
        for pin in &mut slice.pins {
            pin.name = match pin.name.as_str() {
                "CI" => "CO".into(),
                "CO" => "CI".into(),
                other => other.into(),
            };
        }
        let error = check_inner_edges(&circuit, &slice).unwrap_err();
        assert!(error.contains("the CI pin of slice") && error.contains("meets the CO pin"), "{error}");
    }

    /// A partial-product slice without devices: the frame, A and B through, SD from its left pin down
    /// to its bottom pin, and a stub of Metal for every other port on its track, each with its pins.
    fn stub_product<'a>(template: &'a Template, name: &str, so_pin: bool) -> Slice<'a> {
        let (width, height, depth) = (template.arithmetic_width, template.height, template.metal2_pin_depth);
        let (t_a, t_c, t_s, y_b, y_s) = (template.t_a, template.t_c, template.t_s, template.y_b, template.y_s);
        let mut slice = Slice::new(name, template, width);
        let stub = 1000;
        slice.metal2_wire("A", t_a, 0, height);
        slice.metal3_wire("B", y_b, 0, width);
        slice.metal2_wire("CI", t_c, height - stub, height);
        slice.metal2_wire("CO", t_c, 0, stub);
        slice.metal2_wire("SI", t_s, height - stub, height);
        slice.metal3_wire("SD", y_s, 0, t_s + V2_A / 2 + M3_C1);
        slice.via2("SD", t_s, y_s);
        slice.metal2_wire("SD", t_s, 0, y_s);
        slice.metal3_wire("SO", y_s, width - 3 * stub / 2, width);
        let column = |x: Coord, top: bool| Rect::new(METAL2, x - 100, if top { height - depth } else { 0 }, x + 100, if top { height } else { depth });
        let row = |y: Coord, right: bool| Rect::new(METAL3, if right { width - depth } else { 0 }, y - 100, if right { width } else { depth }, y + 100);
        slice.pin("A", Direction::Input, Use::Signal, METAL2, &[column(t_a, false), column(t_a, true)]);
        slice.pin("B", Direction::Input, Use::Signal, METAL3, &[row(y_b, false), row(y_b, true)]);
        slice.pin("CI", Direction::Input, Use::Signal, METAL2, &[column(t_c, true)]);
        slice.pin("SI", Direction::Input, Use::Signal, METAL2, &[column(t_s, true)]);
        slice.pin("SD", Direction::Input, Use::Signal, METAL3, &[row(y_s, false)]);
        slice.pin("SD", Direction::Input, Use::Signal, METAL2, &[column(t_s, false)]);
        slice.pin("CO", Direction::Output, Use::Signal, METAL2, &[column(t_c, false)]);
        if so_pin {
            slice.pin("SO", Direction::Output, Use::Signal, METAL3, &[row(y_s, true)]);
        }
        frame::draw(&mut slice);
        frame::vss_strap(&mut slice, width - template.pitch);
        slice
    }

    #[test]
    fn a_partial_product_array_of_a_stub_slice_draws_its_port_plan() {
        let template = committed();
        for name in ["PP_AND_FA", "PP_NAND_FA"] {
            let slice = stub_product(&template, name, true);
            slice.check_wiring().unwrap();
            let circuit = circuit::build(kind_of(name).unwrap());
            let drawn = draw(&circuit, &slice).unwrap_or_else(|error| panic!("{error}"));
            let named = |port: &str| drawn.pins.iter().find(|pin| pin.name == port).unwrap().shapes.clone();
            let width = template.arithmetic_width;
            // SD3 leaves on the left of row 3 and at the bottom of column 0
            let sd3 = named("SD3");
            assert_eq!(sd3.len(), 2);
            assert!(sd3.iter().any(|shape| shape.layer == METAL3 && shape.x0 == 0 && shape.y0 + 100 == template.y_s));
            assert!(sd3.iter().any(|shape| shape.layer == METAL2 && shape.y0 == 0 && shape.x0 + 100 == template.t_s));
            for column in 1..4 {
                let sb = named(&format!("SB{column}"));
                assert_eq!((sb.len(), sb[0].x0 + 100, sb[0].y0), (1, column * width + template.t_s, 0), "SB{column}");
            }
            // B on both sides of its row, SO on the end cap's outer edge
            let b1 = named("B1");
            assert_eq!(b1.len(), 2);
            assert!(b1.iter().any(|shape| shape.x1 == drawn.width) && b1.iter().any(|shape| shape.x0 == 0));
            let so0 = named("SO0");
            assert_eq!((so0.len(), so0[0].x1, so0[0].y0 + 100), (1, drawn.width, 3 * template.height + template.y_s));
            assert_eq!(named("CO2")[0].y0, 0);
            assert_eq!(named("SI0")[0].y1, drawn.height);
            let text = geom::lef::to_text(&[abstract_of(&drawn).unwrap()], "test").unwrap();
            assert!(text.contains("MACRO ARR4X4_PP") && text.contains("PIN SB3"));
        }
    }

    #[test]
    fn an_end_cap_track_without_the_slice_pin_is_refused() {
        let template = committed();
        let slice = stub_product(&template, "PP_AND_FA", false);
        let circuit = circuit::build(kind_of("PP_AND_FA").unwrap());
        let error = draw(&circuit, &slice).err().expect("a slice without its SO pin must be refused");
        assert!(error.contains("ENDCAP_PP carries SO on its track"), "{error}");
    }

    #[test]
    fn obstructions_cover_the_outline_less_the_pins() {
        let pins = [Rect::new(METAL2, 100, 0, 300, 480), Rect::new(METAL2, 100, 920, 300, 1000)];
        let pieces = outline_less(1000, 1000, &pins);
        let area: Coord = pieces.iter().map(|rect| (rect.x1 - rect.x0) * (rect.y1 - rect.y0)).sum();
        assert_eq!(area, 1000 * 1000 - 200 * 480 - 200 * 80);
        for piece in &pieces {
            assert!(pins.iter().all(|pin| piece.x1 <= pin.x0 || piece.x0 >= pin.x1 || piece.y1 <= pin.y0 || piece.y0 >= pin.y1), "{piece:?}");
        }
        assert_eq!(outline_less(1000, 1000, &[]), vec![Rect::new(METAL1, 0, 0, 1000, 1000)]);
    }

    #[test]
    fn the_committed_lef_is_the_drawn_one() {
        let template = committed();
        let (_, drawn) = mirror_array(&template);
        let text = geom::lef::to_text(&[abstract_of(&drawn).unwrap()], "slicegen from spec/template.toml").unwrap();
        assert!(text == include_str!("../../../../lef/ARR4X4_FA_MIRROR.lef"), "the drawn LEF differs from lef/ARR4X4_FA_MIRROR.lef");
    }
}
