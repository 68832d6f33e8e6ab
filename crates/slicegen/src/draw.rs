//! Drawing on a slice: the two halves, wires, contacts and vias, and the record of pins.

use crate::tech::*;
use crate::template::Template;
use geom::lef::{Direction, Use};
use geom::{Cell, Coord, Layer, Rect};

/// A slice is two kit rows. The bottom half is drawn as it stands; the top half is drawn in the
/// same row coordinates (VSS at y = 0, VDD at the row height) and mirrored about the middle line.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Half {
    Bottom,
    Top,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub usage: Use,
    pub shapes: Vec<Rect>,
}

/// A piece of wiring (Metal1 to Metal3, Via1 or Via2) with the net it belongs to, and the template
/// key of the edge track it lies on, if any.
#[derive(Clone, Debug)]
pub struct Wire {
    pub net: &'static str,
    pub key: Option<(&'static str, Coord)>,
    pub rect: Rect,
}

pub struct Slice<'a> {
    pub template: &'a Template,
    pub width: Coord,
    pub cell: Cell,
    pub pins: Vec<Pin>,
    pub wires: Vec<Wire>,
    /// the edge tracks of the slice's family: layer, template key and position
    pub tracks: Vec<(Layer, &'static str, Coord)>,
    /// the device strips drawn so far: half, left and right end of the Activ
    pub strips: Vec<(Half, Coord, Coord)>,
    /// x positions placed from a template key, such as the gates of a strip placed from a track
    pub origins: Vec<(Coord, &'static str, Coord)>,
}

/// A Metal2 column that a track or the slice's own wiring takes, with the name an error gives it.
#[derive(Clone, Debug)]
pub struct Column {
    pub x: Coord,
    pub name: String,
}

/// The column on the pitch grid from lo to hi, searched upward or downward, whose Metal2 wire keeps
/// the least space from every taken column.
/// `range_from` says where the range comes from, for the error.
pub fn free_column(what: &str, range_from: &str, pitch: Coord, (lo, hi): (Coord, Coord), upward: bool, taken: &[Column]) -> Result<Coord, String> {
    let clear = M2_A + M2_B;
    let first = lo + (pitch - lo.rem_euclid(pitch)) % pitch;
    let mut candidates: Vec<Coord> = (0..).map(|step| first + step * pitch).take_while(|x| *x <= hi).collect();
    if !upward {
        candidates.reverse();
    }
    if let Some(x) = candidates.into_iter().find(|x| taken.iter().all(|column| (column.x - x).abs() >= clear)) {
        return Ok(x);
    }
    let near: Vec<&str> = taken.iter().filter(|column| column.x > lo - clear && column.x < hi + clear).map(|column| column.name.as_str()).collect();
    let blocked = if near.is_empty() { "no pitch column lies in that range".to_string() } else { format!("{} take the room", near.join(", ")) };
    Err(format!("no Metal2 column for {what} is free from x = {} to {} um ({range_from}): {blocked}", geom::um(lo), geom::um(hi)))
}

/// The layer's name and the kit's least space of metal on it (M1.b, Mn.b).
fn spacing_rule(layer: Layer) -> (&'static str, Coord) {
    match layer {
        METAL1 => ("M1", M1_B),
        METAL2 => ("M2", M2_B),
        _ => ("M3", M3_B),
    }
}

/// The layer's name and the kit's least area of a piece of metal on it (M1.d, Mn.d), in nm2.
fn area_rule(layer: Layer) -> (&'static str, Coord) {
    match layer {
        METAL1 => ("M1", M1_D),
        METAL2 => ("M2", M2_D),
        _ => ("M3", M3_D),
    }
}

/// The area that rectangles cover, overlaps counted once, in nm2: the covered length of each
/// vertical band between the rectangles' x edges, times its width.
fn covered_area(rects: &[&Rect]) -> Coord {
    let mut xs: Vec<Coord> = rects.iter().flat_map(|rect| [rect.x0, rect.x1]).collect();
    xs.sort();
    xs.dedup();
    let mut area = 0;
    for band in xs.windows(2) {
        let mut spans: Vec<(Coord, Coord)> = rects.iter().filter(|rect| rect.x0 <= band[0] && rect.x1 >= band[1]).map(|rect| (rect.y0, rect.y1)).collect();
        spans.sort();
        let mut reach = Coord::MIN;
        for (y0, y1) in spans {
            let start = y0.max(reach);
            if y1 > start {
                area += (y1 - start) * (band[1] - band[0]);
            }
            reach = reach.max(y1);
        }
    }
    area
}

fn root(piece: &mut [usize], mut index: usize) -> usize {
    while piece[index] != index {
        piece[index] = piece[piece[index]];
        index = piece[index];
    }
    index
}

/// The shapes grouped into pieces that join, each piece a list of indices.
fn pieces(shapes: &[&Rect]) -> Vec<Vec<usize>> {
    let mut piece: Vec<usize> = (0..shapes.len()).collect();
    for first in 0..shapes.len() {
        for second in first + 1..shapes.len() {
            if joined(shapes[first], shapes[second]) {
                let (a, b) = (root(&mut piece, first), root(&mut piece, second));
                piece[a] = b;
            }
        }
    }
    let mut groups: Vec<(usize, Vec<usize>)> = Vec::new();
    for index in 0..shapes.len() {
        let top = root(&mut piece, index);
        match groups.iter_mut().find(|(at, _)| *at == top) {
            Some((_, members)) => members.push(index),
            None => groups.push((top, vec![index])),
        }
    }
    groups.into_iter().map(|(_, members)| members).collect()
}

/// Whether two shapes of a net join: on one layer where they overlap or share a piece of edge, and
/// across a via where the via overlaps the metal below or above it.
fn joined(a: &Rect, b: &Rect) -> bool {
    let across_x = a.x1.min(b.x1) - a.x0.max(b.x0);
    let across_y = a.y1.min(b.y1) - a.y0.max(b.y0);
    if a.layer == b.layer {
        return across_x >= 0 && across_y >= 0 && (across_x > 0 || across_y > 0);
    }
    let stacked = |via: Layer, below: Layer, above: Layer| {
        (a.layer == via && (b.layer == below || b.layer == above)) || (b.layer == via && (a.layer == below || a.layer == above))
    };
    (stacked(VIA1, METAL1, METAL2) || stacked(VIA2, METAL2, METAL3)) && across_x > 0 && across_y > 0
}

/// An area in nm2 written in um2.
fn square_um(area: Coord) -> String {
    format!("{}", area as f64 / 1e6)
}

/// The square of the least distance between two rectangles, in nm2: 0 where they touch or overlap.
fn distance(a: &Rect, b: &Rect) -> f64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0) as f64;
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0) as f64;
    dx * dx + dy * dy
}

pub fn lef_layer(layer: Layer) -> Option<&'static str> {
    match layer {
        METAL1 | METAL1_PIN => Some("Metal1"),
        METAL2 | METAL2_PIN => Some("Metal2"),
        METAL3 | METAL3_PIN => Some("Metal3"),
        _ => None,
    }
}

fn pin_layer(metal: Layer) -> (Layer, Layer) {
    match metal {
        METAL1 => (METAL1_PIN, METAL1_TEXT),
        METAL2 => (METAL2_PIN, METAL2_TEXT),
        METAL3 => (METAL3_PIN, METAL3_TEXT),
        other => panic!("no pin purpose for layer {other}"),
    }
}

impl<'a> Slice<'a> {
    pub fn new(name: &str, template: &'a Template, width: Coord) -> Self {
        let mut cell = Cell::new(name);
        cell.rect(Rect::new(PR_BOUNDARY, 0, 0, width, template.height));
        Slice { template, width, cell, pins: Vec::new(), wires: Vec::new(), tracks: Vec::new(), strips: Vec::new(), origins: Vec::new() }
    }

    /// The ripple-carry family's edge tracks: A, X and Y or S on Metal2, CI and CO on Metal3.
    pub fn ripple_tracks(&mut self) {
        let template = self.template;
        self.tracks = vec![(METAL2, "metal2.tA", template.t_a), (METAL2, "metal2.tC", template.t_c), (METAL2, "metal2.tS", template.t_s), (METAL3, "metal3.yC", template.y_c)];
    }

    /// The partial-product family's edge tracks: A, CI or CO, and SI or SD on Metal2, B and SD or SO on
    /// Metal3.
    pub fn partial_product_tracks(&mut self) {
        let template = self.template;
        self.tracks = vec![(METAL2, "metal2.tA", template.t_a), (METAL2, "metal2.tC", template.t_c), (METAL2, "metal2.tS", template.t_s), (METAL3, "metal3.yB", template.y_b), (METAL3, "metal3.yS", template.y_s)];
    }

    /// The template key of the family's Metal2 track on x or Metal3 track on y, where a shape lies on
    /// one.
    fn track_key(&self, layer: Layer, x: Coord, y: Coord) -> Option<(&'static str, Coord)> {
        let along = if layer == METAL2 { x } else { y };
        self.tracks.iter().find(|(on, _, track)| *on == layer && *track == along).map(|(_, key, track)| (*key, *track))
    }

    /// A shape of a net's wiring in slice coordinates, recorded for the spacing check. `at` is the
    /// point whose track names the key: a via's centre or a wire's centre line.
    fn wire(&mut self, net: &'static str, rect: Rect, at: (Coord, Coord), key_layer: Layer) {
        let key = self.track_key(key_layer, at.0, at.1);
        self.cell.rect(rect);
        self.wires.push(Wire { net, key, rect });
    }

    /// A net's shape given in a half's row coordinates, not on any track.
    pub fn net_rect(&mut self, net: &'static str, half: Half, layer: Layer, x0: Coord, y0: Coord, x1: Coord, y1: Coord) {
        let (a, b) = (self.y(half, y0), self.y(half, y1));
        self.wire(net, Rect::new(layer, x0, a, x1, b), (Coord::MIN, Coord::MIN), layer);
    }

    /// y in the slice from y in a half's row coordinates.
    pub fn y(&self, half: Half, y: Coord) -> Coord {
        match half {
            Half::Bottom => y,
            Half::Top => self.template.height - y,
        }
    }

    /// A rectangle given in a half's row coordinates.
    pub fn rect(&mut self, half: Half, layer: Layer, x0: Coord, y0: Coord, x1: Coord, y1: Coord) {
        let (a, b) = (self.y(half, y0), self.y(half, y1));
        self.cell.rect(Rect::new(layer, x0, a, x1, b));
    }

    /// A rectangle in slice coordinates.
    pub fn put(&mut self, layer: Layer, x0: Coord, y0: Coord, x1: Coord, y1: Coord) {
        self.cell.rect(Rect::new(layer, x0, y0, x1, y1));
    }

    /// A horizontal Metal1 line of a net, of the given height from x0 to x1 at row height y.
    pub fn metal1_line(&mut self, net: &'static str, half: Half, y: Coord, x0: Coord, x1: Coord, height: Coord) {
        self.net_rect(net, half, METAL1, x0, y - height / 2, x1, y + height / 2);
    }

    /// A contact on GatPoly at (x, y) with its poly landing and Metal1 cover.
    pub fn poly_contact(&mut self, net: &'static str, half: Half, x: Coord, y: Coord) {
        let half_pad = CNT_A / 2 + CNT_D;
        self.rect(half, GATPOLY, x - half_pad, y - half_pad, x + half_pad, y + half_pad);
        self.rect(half, CONT, x - CNT_A / 2, y - CNT_A / 2, x + CNT_A / 2, y + CNT_A / 2);
        let cover = CNT_A / 2 + M1_C1;
        self.net_rect(net, half, METAL1, x - cover, y - M1_AT_VIA / 2, x + cover, y + M1_AT_VIA / 2);
    }

    /// Via1 of a net at (x, y) in row coordinates, with Metal1 and Metal2 landings long in `along`.
    /// Both landings take the key of the Metal2 track on x.
    pub fn via1(&mut self, net: &'static str, half: Half, x: Coord, y: Coord, metal1_along_x: bool, metal2_along_x: bool) {
        let v = V1_A / 2;
        let at = (x, self.y(half, y));
        self.wire(net, Rect::new(VIA1, x - v, at.1 - v, x + v, at.1 + v), at, METAL2);
        let landing = |long: Coord, short: Coord, along_x: bool| if along_x { (long, short) } else { (short, long) };
        let (dx, dy) = landing(v + V1_C1, v + V1_C, metal1_along_x);
        let (a, b) = (self.y(half, y - dy), self.y(half, y + dy));
        self.wire(net, Rect::new(METAL1, x - dx, a, x + dx, b), at, METAL2);
        let (dx, dy) = landing(v + M2_C1, v + M2_C, metal2_along_x);
        let (a, b) = (self.y(half, y - dy), self.y(half, y + dy));
        self.wire(net, Rect::new(METAL2, x - dx, a, x + dx, b), at, METAL2);
    }

    /// Via2 of a net at (x, y) in slice coordinates, on a vertical Metal2 wire and a horizontal
    /// Metal3 wire.
    pub fn via2(&mut self, net: &'static str, x: Coord, y: Coord) {
        let v = V2_A / 2;
        self.wire(net, Rect::new(VIA2, x - v, y - v, x + v, y + v), (x, y), METAL2);
        self.wire(net, Rect::new(METAL2, x - M2_A / 2, y - v - V2_C1, x + M2_A / 2, y + v + V2_C1), (x, y), METAL2);
        self.wire(net, Rect::new(METAL3, x - v - M3_C1, y - M3_A / 2, x + v + M3_C1, y + M3_A / 2), (x, y), METAL3);
    }

    /// A vertical Metal2 wire of a net on x from y0 to y1, in slice coordinates.
    pub fn metal2_wire(&mut self, net: &'static str, x: Coord, y0: Coord, y1: Coord) {
        self.wire(net, Rect::new(METAL2, x - M2_A / 2, y0, x + M2_A / 2, y1), (x, y0), METAL2);
    }

    /// A horizontal Metal3 wire of a net on y from x0 to x1, in slice coordinates.
    pub fn metal3_wire(&mut self, net: &'static str, y: Coord, x0: Coord, x1: Coord) {
        self.wire(net, Rect::new(METAL3, x0, y - M3_A / 2, x1, y + M3_A / 2), (x0, y), METAL3);
    }

    /// Refuse wiring of two nets that touches or comes nearer than the kit's least space on its
    /// layer, a net whose wiring falls into pieces, a pin that is not inside its own net's metal, a
    /// piece of metal under the least area, two pieces of one net nearer than the least space, and
    /// vias nearer than theirs.
    /// Where a shape lies on an edge track, or was placed from a template key, the error names the
    /// key, so that a template whose track meets a slice's own wiring is refused by name.
    pub fn check_wiring(&self) -> Result<(), String> {
        // every piece of metal must carry its net, or the check would miss it
        let metal = [METAL1, METAL2, METAL3];
        let untagged = self.cell.rects.iter().find(|rect| metal.contains(&rect.layer) && !self.wires.iter().any(|wire| wire.rect == **rect));
        if let Some(rect) = untagged {
            return Err(format!("{}: metal on {} at ({}, {}) um is drawn without a net", self.cell.name, rect.layer, geom::um(rect.x0), geom::um(rect.y0)));
        }
        if let Some(path) = self.cell.paths.iter().find(|path| metal.contains(&path.layer)) {
            return Err(format!("{}: a path on {} is drawn without a net", self.cell.name, path.layer));
        }
        let wires: Vec<&Wire> = self.wires.iter().filter(|wire| metal.contains(&wire.rect.layer)).collect();
        for (index, first) in wires.iter().enumerate() {
            for second in &wires[index + 1..] {
                if first.net == second.net || first.rect.layer != second.rect.layer {
                    continue;
                }
                let (name, least) = spacing_rule(first.rect.layer);
                let squared = distance(&first.rect, &second.rect);
                if squared >= (least * least) as f64 {
                    continue;
                }
                let at = format!("({}, {}) um", geom::um(first.rect.x0.max(second.rect.x0)), geom::um(first.rect.y0.max(second.rect.y0)));
                let gap = if squared == 0.0 { "touch".to_string() } else { format!("come {} um apart", geom::um(squared.sqrt().floor() as Coord)) };
                let what = format!("{} and {} {gap} on {name} near {at}, where {name}.b needs {} um", first.net, second.net, geom::um(least));
                // a shape on a track names its key, and one placed from a track names where it was placed from
                let keys: Vec<(&str, Coord)> = [first, second].iter().flat_map(|wire| match wire.key {
                    Some(key) => vec![key],
                    None => self.origins_of(&wire.rect),
                }).collect();
                return Err(self.named(keys, &what));
            }
        }
        self.check_pins()?;
        self.check_joined()?;
        self.check_pieces()
    }

    /// The keys of the origins that a shape's left or right end stands on, within the reach of a via
    /// landing.
    fn origins_of(&self, rect: &Rect) -> Vec<(&'static str, Coord)> {
        let reach = V1_A / 2 + V1_C1;
        self.origins.iter().filter(|(x, _, _)| (rect.x0 - x).abs() <= reach || (rect.x1 - x).abs() <= reach).map(|(_, key, value)| (*key, *value)).collect()
    }

    /// An error that names its template keys, or the cell where none is known.
    fn named(&self, mut keys: Vec<(&str, Coord)>, what: &str) -> String {
        keys.sort();
        keys.dedup();
        if keys.is_empty() {
            return format!("{}: {what}", self.cell.name);
        }
        let named: Vec<String> = keys.iter().map(|(key, value)| format!("{key} = {} um", geom::um(*value))).collect();
        format!("{}: {what}", named.join(" and "))
    }

    /// Every pin shape lies inside one drawn shape of its own net on its layer.
    fn check_pins(&self) -> Result<(), String> {
        let template = self.template;
        for pin in &self.pins {
            for shape in &pin.shapes {
                if self.wires.iter().any(|wire| wire.net == pin.name && wire.rect.layer == shape.layer && wire.rect.contains(shape)) {
                    continue;
                }
                let keys = match shape.layer {
                    METAL2 => vec![("metal2.pin_width", template.metal2_pin_width), ("metal2.pin_depth", template.metal2_pin_depth)],
                    METAL3 => vec![("metal3.pin_width", template.metal3_pin_width), ("metal3.pin_depth", template.metal3_pin_depth)],
                    _ => vec![("rails.width", template.rail_width)],
                };
                let what = format!("the {} pin at ({}, {}) um is not inside {}'s drawn metal on {}", pin.name, geom::um(shape.x0), geom::um(shape.y0), pin.name, shape.layer);
                return Err(self.named(keys, &what));
            }
        }
        Ok(())
    }

    /// Every net's wiring one piece: shapes on one layer join where they overlap or share an edge,
    /// a via joins the metals below and above it where it overlaps them.
    fn check_joined(&self) -> Result<(), String> {
        let mut nets: Vec<&str> = self.wires.iter().map(|wire| wire.net).collect();
        nets.sort();
        nets.dedup();
        for net in nets {
            let shapes: Vec<&Rect> = self.wires.iter().filter(|wire| wire.net == net).map(|wire| &wire.rect).collect();
            let pieces = pieces(&shapes);
            if pieces.len() > 1 {
                let near: Vec<String> = pieces.iter().take(2).map(|piece| format!("({}, {}) um", geom::um(shapes[piece[0]].x0), geom::um(shapes[piece[0]].y0))).collect();
                let keys = self.wires.iter().filter(|wire| wire.net == net).filter_map(|wire| wire.key).collect();
                let what = format!("the wiring of {net} falls into {} pieces, one near {}", pieces.len(), near.join(" and one near "));
                return Err(self.named(keys, &what));
            }
        }
        Ok(())
    }

    /// The keys of the tracks that wires lie on, or of the origins they were placed from.
    fn keys_of(&self, wires: &[&Wire]) -> Vec<(&'static str, Coord)> {
        wires
            .iter()
            .flat_map(|wire| match wire.key {
                Some(key) => vec![key],
                None => self.origins_of(&wire.rect),
            })
            .collect()
    }

    /// Every piece of a net's metal on one layer holds the kit's least area (M1.d, Mn.d), two
    /// pieces of one net on a layer keep its least space, because the kit's decks measure merged
    /// metal whatever its net, and so do any two vias (V1.b, Vn.b).
    fn check_pieces(&self) -> Result<(), String> {
        let mut nets: Vec<&str> = self.wires.iter().map(|wire| wire.net).collect();
        nets.sort();
        nets.dedup();
        for layer in [METAL1, METAL2, METAL3] {
            let (name, least_area) = area_rule(layer);
            let (_, least_space) = spacing_rule(layer);
            for &net in &nets {
                let wires: Vec<&Wire> = self.wires.iter().filter(|wire| wire.net == net && wire.rect.layer == layer).collect();
                let shapes: Vec<&Rect> = wires.iter().map(|wire| &wire.rect).collect();
                let pieces = pieces(&shapes);
                for piece in &pieces {
                    let rects: Vec<&Rect> = piece.iter().map(|&index| shapes[index]).collect();
                    let area = covered_area(&rects);
                    if area < least_area {
                        let members: Vec<&Wire> = piece.iter().map(|&index| wires[index]).collect();
                        let (x, y) = (rects.iter().map(|rect| rect.x0).min().unwrap(), rects.iter().map(|rect| rect.y0).min().unwrap());
                        let what = format!("a piece of {net} on {name} near ({}, {}) um covers {} um2, where {name}.d needs {} um2", geom::um(x), geom::um(y), square_um(area), square_um(least_area));
                        return Err(self.named(self.keys_of(&members), &what));
                    }
                }
                for (index, first) in pieces.iter().enumerate() {
                    for second in &pieces[index + 1..] {
                        let pairs = first.iter().flat_map(|&a| second.iter().map(move |&b| (a, b)));
                        let Some((a, b)) = pairs.min_by(|x, y| distance(shapes[x.0], shapes[x.1]).total_cmp(&distance(shapes[y.0], shapes[y.1]))) else { continue };
                        let squared = distance(shapes[a], shapes[b]);
                        if squared >= (least_space * least_space) as f64 {
                            continue;
                        }
                        let at = format!("({}, {}) um", geom::um(shapes[a].x0.max(shapes[b].x0)), geom::um(shapes[a].y0.max(shapes[b].y0)));
                        let what = format!("two pieces of {net} come {} um apart on {name} near {at}, where {name}.b needs {} um", geom::um(squared.sqrt().floor() as Coord), geom::um(least_space));
                        return Err(self.named(self.keys_of(&[wires[a], wires[b]]), &what));
                    }
                }
            }
        }
        for (layer, name, least) in [(VIA1, "V1", V1_B), (VIA2, "Vn", V2_B)] {
            let vias: Vec<&Wire> = self.wires.iter().filter(|wire| wire.rect.layer == layer).collect();
            for (index, first) in vias.iter().enumerate() {
                for second in &vias[index + 1..] {
                    let squared = distance(&first.rect, &second.rect);
                    if first.rect == second.rect || squared >= (least * least) as f64 {
                        continue;
                    }
                    let at = format!("({}, {}) um", geom::um(first.rect.x0.max(second.rect.x0)), geom::um(first.rect.y0.max(second.rect.y0)));
                    let what = format!("vias of {} and {} come {} um apart on {layer} near {at}, where {name}.b needs {} um", first.net, second.net, geom::um(squared.sqrt().floor() as Coord), geom::um(least));
                    return Err(self.named(self.keys_of(&[first, second]), &what));
                }
            }
        }
        Ok(())
    }

    /// A pin whose shapes lie on more than one metal, each on its own layer: the pin purpose and a
    /// label on each, in slice coordinates.
    pub fn pin_on_layers(&mut self, name: &str, direction: Direction, usage: Use, shapes: &[Rect]) {
        for shape in shapes {
            let (pin_purpose, text) = pin_layer(shape.layer);
            self.cell.rect(shape.on(pin_purpose));
            let x = (shape.x0 + shape.x1) / 2;
            let y = (shape.y0 + shape.y1) / 2;
            self.cell.label(text, name, x - x % GRID, y - y % GRID);
        }
        self.pins.push(Pin { name: name.to_string(), direction, usage, shapes: shapes.to_vec() });
    }

    /// A pin: its shapes on the pin purpose and a label on the first, all in slice coordinates.
    pub fn pin(&mut self, name: &str, direction: Direction, usage: Use, metal: Layer, shapes: &[Rect]) {
        let (pin_purpose, text) = pin_layer(metal);
        for shape in shapes {
            self.cell.rect(shape.on(pin_purpose));
            let x = (shape.x0 + shape.x1) / 2;
            let y = (shape.y0 + shape.y1) / 2;
            self.cell.label(text, name, x - x % GRID, y - y % GRID);
        }
        self.pins.push(Pin {
            name: name.to_string(),
            direction,
            usage,
            shapes: shapes.iter().map(|shape| shape.on(metal)).collect(),
        });
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn template() -> Template {
        crate::template::parse(include_str!("../../../spec/template.toml")).unwrap()
    }

    /// Two vertical Metal2 wires of nets P and Q whose facing edges stand `gap` apart, drawn in
    /// either order, with Q on the left or on the right.
    fn metal2_pair(template: &Template, gap: Coord, q_left: bool, q_first: bool) -> Result<(), String> {
        let mut slice = Slice::new("TEST", template, template.arithmetic_width);
        let p_x = 2000;
        let q_x = if q_left { p_x - M2_A - gap } else { p_x + M2_A + gap };
        let draws = if q_first { [("Q", q_x), ("P", p_x)] } else { [("P", p_x), ("Q", q_x)] };
        for (net, x) in draws {
            slice.metal2_wire(net, x, 1000, 3000);
        }
        slice.check_wiring()
    }

    #[test]
    fn metal2_of_two_nets_at_the_least_space_passes_and_one_step_nearer_fails() {
        let template = template();
        for q_left in [false, true] {
            for q_first in [false, true] {
                assert!(metal2_pair(&template, M2_B, q_left, q_first).is_ok());
                let error = metal2_pair(&template, M2_B - GRID, q_left, q_first).unwrap_err();
                assert!(error.contains("come 0.205 um apart on M2") && error.contains("M2.b needs 0.21 um"), "{error}");
            }
        }
    }

    #[test]
    fn metal3_above_and_below_and_metal1_beside() {
        let template = template();
        for below in [false, true] {
            for gap in [M3_B, M3_B - GRID] {
                let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
                let y = 4000;
                let other = if below { y - M3_A - gap } else { y + M3_A + gap };
                slice.metal3_wire("P", y, 1000, 3000);
                slice.metal3_wire("Q", other, 1000, 3000);
                assert_eq!(slice.check_wiring().is_ok(), gap == M3_B, "Metal3 {gap} nm {}", if below { "below" } else { "above" });
            }
        }
        for gap in [M1_B, M1_B - GRID] {
            let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
            slice.metal1_line("P", Half::Bottom, 1500, 1000, 2000, 210);
            slice.metal1_line("Q", Half::Bottom, 1500, 2000 + gap, 3000, 210);
            assert_eq!(slice.check_wiring().is_ok(), gap == M1_B, "Metal1 {gap} nm");
        }
    }

    #[test]
    fn corners_are_measured_straight_across() {
        let template = template();
        // 150 nm each way is 212 nm across, 145 nm each way is 205 nm
        for (step, passes) in [(150, true), (145, false)] {
            let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
            slice.metal2_wire("P", 2000, 1000, 2000);
            slice.metal2_wire("Q", 2000 + M2_A + step, 2000 + step, 3000);
            assert_eq!(slice.check_wiring().is_ok(), passes, "{step} nm each way");
        }
    }

    #[test]
    fn one_net_may_touch_itself_and_a_track_is_named() {
        let template = template();
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        slice.ripple_tracks();
        slice.metal2_wire("X", template.t_c, 0, template.height);
        slice.via2("X", template.t_c, 3000);
        slice.metal3_wire("X", 3000, template.t_c, template.t_c + 1000);
        assert!(slice.check_wiring().is_ok());
        slice.metal2_wire("CI", template.t_c + M2_A, 1000, 2000);
        let error = slice.check_wiring().unwrap_err();
        assert!(error.starts_with("metal2.tC = 3.84 um: X and CI touch on M2"), "{error}");
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        slice.ripple_tracks();
        slice.metal3_wire("CO", template.y_c, 0, 1000);
        slice.metal3_wire("SN", template.y_c + M3_A, 500, 1500);
        let error = slice.check_wiring().unwrap_err();
        assert!(error.contains("metal3.yC = 2.52 um"), "{error}");
    }

    #[test]
    fn metal_without_a_net_is_refused() {
        let template = template();
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        slice.metal2_wire("P", 1000, 0, 2000);
        slice.put(METAL1, 0, 0, 500, 500);
        assert!(slice.check_wiring().unwrap_err().contains("without a net"));
    }

    #[test]
    fn a_metal_path_is_refused() {
        let template = template();
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        slice.cell.paths.push(geom::Path { layer: METAL2, width: 200, points: vec![geom::Point::new(0, 0), geom::Point::new(0, 1000)] });
        assert!(slice.check_wiring().unwrap_err().contains("a path on 10/0"));
    }

    #[test]
    fn a_pin_inside_its_net_passes_and_one_step_out_fails_on_each_side() {
        let template = template();
        let pin = |x0: Coord, x1: Coord| {
            let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
            slice.metal3_wire("CO", template.y_c, 0, 720);
            slice.metal3_wire("CI", template.y_c, 1295, 2015);
            let shape = Rect::new(METAL3, x0, template.y_c - 100, x1, template.y_c + 100);
            slice.pin("CO", Direction::Output, Use::Signal, METAL3, &[shape]);
            slice.check_wiring()
        };
        assert!(pin(0, 720).is_ok());
        let error = pin(0, 725).unwrap_err();
        assert!(error.contains("the CO pin") && error.contains("metal3.pin_depth = 0.48 um"), "{error}");
        assert!(pin(-5, 480).is_err());
        // a pin of one net on another net's metal
        assert!(pin(1295, 1500).is_err());
    }

    #[test]
    fn a_pin_on_the_wrong_net_is_refused() {
        let template = template();
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        slice.metal2_wire("S", template.t_s, 0, 1000);
        let shape = Rect::new(METAL2, template.t_s - 100, 0, template.t_s + 100, 480);
        slice.pin("Y", Direction::Input, Use::Signal, METAL2, &[shape]);
        assert!(slice.check_wiring().unwrap_err().contains("not inside Y's drawn metal"));
    }

    #[test]
    fn a_conflict_off_the_tracks_names_the_key_its_shapes_were_placed_from() {
        let template = template();
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        slice.origins.push((2000, "metal2.tS", template.t_s));
        slice.metal2_wire("P", 2000, 0, 1000);
        slice.metal2_wire("Q", 2300, 0, 1000);
        let error = slice.check_wiring().unwrap_err();
        assert!(error.starts_with("metal2.tS = 4.8 um: P and Q come 0.1 um apart"), "{error}");
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        slice.metal2_wire("P", 2000, 0, 1000);
        slice.metal2_wire("Q", 2300, 0, 1000);
        assert!(slice.check_wiring().unwrap_err().starts_with("TEST: P and Q"));
    }

    #[test]
    fn a_net_in_two_pieces_is_refused() {
        let template = template();
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        slice.metal2_wire("P", 1000, 0, 2000);
        slice.metal2_wire("P", 1000, 2000, 4000);
        assert!(slice.check_wiring().is_ok(), "wires that share an edge are one piece");
        slice.metal2_wire("P", 1000, 4005, 5000);
        assert!(slice.check_wiring().unwrap_err().contains("P falls into 2 pieces"));
    }

    #[test]
    fn vias_join_the_metals_they_overlap_and_corners_do_not() {
        let template = template();
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        slice.via1("P", Half::Bottom, 1000, 1500, true, false);
        slice.metal2_wire("P", 1000, 1500, 3000);
        slice.via2("P", 1000, 3000);
        slice.metal3_wire("P", 3000, 1000, 2000);
        slice.metal1_line("P", Half::Bottom, 1500, 400, 1000, 210);
        assert!(slice.check_wiring().is_ok());

        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        slice.metal2_wire("P", 1000, 0, 1000);
        slice.net_rect("P", Half::Bottom, METAL2, 1100, 1000, 1300, 2000);
        assert!(slice.check_wiring().unwrap_err().contains("2 pieces"), "shapes that meet at a corner only are two pieces");
    }

    #[test]
    fn a_piece_at_the_least_area_passes_and_one_step_under_fails_on_each_metal() {
        let template = template();
        // 200 nm wide: 450 nm long is 0.09 um2, 720 nm is 0.144 um2
        for (layer, name, length) in [(METAL1, "M1", 450), (METAL2, "M2", 720), (METAL3, "M3", 720)] {
            for (long, passes) in [(length, true), (length - GRID, false)] {
                let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
                slice.net_rect("P", Half::Bottom, layer, 1000, 1000, 1200, 1000 + long);
                match slice.check_wiring() {
                    Ok(()) => assert!(passes, "{name} of {long} nm must be refused"),
                    Err(error) => assert!(!passes && error.starts_with(&format!("TEST: a piece of P on {name}")) && error.contains(&format!("{name}.d needs")), "{name} of {long} nm: {error}"),
                }
            }
        }
    }

    #[test]
    fn overlapping_shapes_count_their_overlap_once_in_both_orders() {
        // two 200 x 400 nm shapes overlapping by 80 nm cover 200 x 720 nm; by 85 nm, 200 x 715
        let template = template();
        for (overlap, passes) in [(80, true), (85, false)] {
            for lower_first in [true, false] {
                let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
                let (lower, upper) = ((1000, 1400), (1400 - overlap, 1800 - overlap));
                let order = if lower_first { [lower, upper] } else { [upper, lower] };
                for (y0, y1) in order {
                    slice.metal2_wire("P", 1000, y0, y1);
                }
                assert_eq!(slice.check_wiring().is_ok(), passes, "overlap {overlap} nm");
            }
        }
        let square = Rect::new(METAL2, 0, 0, 400, 400);
        let inside = Rect::new(METAL2, 100, 100, 300, 300);
        assert_eq!(covered_area(&[&square, &inside]), 160_000);
        assert_eq!(covered_area(&[&inside, &square]), 160_000);
        assert_eq!(covered_area(&[&square, &Rect::new(METAL2, 400, 0, 800, 200)]), 240_000);
        assert_eq!(covered_area(&[]), 0);
    }

    #[test]
    fn a_small_piece_on_a_track_names_the_key() {
        let template = template();
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        slice.ripple_tracks();
        slice.metal2_wire("Y", template.t_s, 0, 700);
        let error = slice.check_wiring().unwrap_err();
        assert!(error.starts_with("metal2.tS = 4.8 um: a piece of Y on M2 near (4.7, 0) um covers 0.14 um2"), "{error}");
    }

    /// Two Metal2 wires of net P whose facing edges stand `gap` apart, joined through Metal1.
    fn own_metal2_pair(template: &Template, gap: Coord, left_first: bool) -> Result<(), String> {
        let mut slice = Slice::new("TEST", template, template.arithmetic_width);
        let (left, right) = (1000, 1000 + M2_A + gap);
        let order = if left_first { [(left, 300), (right, 700)] } else { [(right, 700), (left, 300)] };
        for (x, y) in order {
            slice.metal2_wire("P", x, 0, 1000);
            slice.via1("P", Half::Bottom, x, y, true, false);
        }
        slice.net_rect("P", Half::Bottom, METAL1, 800, 100, 2000, 900);
        slice.check_wiring()
    }

    #[test]
    fn two_pieces_of_one_net_keep_the_least_space() {
        let template = template();
        for left_first in [true, false] {
            assert!(own_metal2_pair(&template, M2_B, left_first).is_ok());
            let error = own_metal2_pair(&template, M2_B - GRID, left_first).unwrap_err();
            assert!(error.contains("two pieces of P come 0.205 um apart on M2") && error.contains("M2.b needs 0.21 um"), "{error}");
        }
    }

    #[test]
    fn vias_keep_the_least_space_whatever_their_net() {
        let template = template();
        for (layer, least) in [(VIA1, V1_B), (VIA2, V2_B)] {
            for (gap, passes) in [(least, true), (least - GRID, false)] {
                let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
                let (below, above) = if layer == VIA1 { (METAL1, METAL2) } else { (METAL2, METAL3) };
                for metal in [below, above] {
                    slice.net_rect("P", Half::Bottom, metal, 500, 500, 2500, 1500);
                }
                for x in [1000, 1000 + V1_A + gap] {
                    if layer == VIA1 {
                        slice.via1("P", Half::Bottom, x, 1000, true, false);
                    } else {
                        slice.via2("P", x, 1000);
                    }
                }
                match slice.check_wiring() {
                    Ok(()) => assert!(passes, "{layer} {gap} nm apart must be refused"),
                    Err(error) => assert!(!passes && error.contains(&format!("vias of P and P come {} um apart on {layer}", geom::um(gap))), "{layer} {gap} nm: {error}"),
                }
            }
        }
    }

    #[test]
    fn a_pin_on_two_metals_puts_each_shape_on_its_own_pin_purpose() {
        let template = template();
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        slice.metal2_wire("SD", template.t_s, 0, 3000);
        slice.via2("SD", template.t_s, template.y_s);
        slice.metal3_wire("SD", template.y_s, 0, template.t_s + 145);
        let shapes = [Rect::new(METAL2, template.t_s - 100, 0, template.t_s + 100, 480), Rect::new(METAL3, 0, template.y_s - 100, 480, template.y_s + 100)];
        slice.pin_on_layers("SD", Direction::Input, Use::Signal, &shapes);
        assert!(slice.check_wiring().is_ok());
        assert_eq!(slice.pins.len(), 1);
        assert_eq!(slice.pins[0].shapes, shapes.to_vec());
        assert!(slice.cell.rects.contains(&shapes[0].on(METAL2_PIN)) && slice.cell.rects.contains(&shapes[1].on(METAL3_PIN)));
        let labels: Vec<Layer> = slice.cell.labels.iter().map(|label| label.layer).collect();
        assert_eq!(labels, [METAL2_TEXT, METAL3_TEXT]);
        // a shape outside its net's metal on either layer is refused
        let mut slice = Slice::new("TEST", &template, template.arithmetic_width);
        slice.metal2_wire("SD", template.t_s, 0, 3000);
        slice.pin_on_layers("SD", Direction::Input, Use::Signal, &shapes);
        assert!(slice.check_wiring().unwrap_err().contains("the SD pin at (0, 2.42) um is not inside SD's drawn metal"));
    }

    fn columns(xs: &[Coord]) -> Vec<Column> {
        xs.iter().map(|&x| Column { x, name: format!("taken at {x}") }).collect()
    }

    #[test]
    fn a_free_column_keeps_the_least_space_on_each_side() {
        let clear = M2_A + M2_B;
        // a taken column exactly clear of the candidate leaves it free, one grid step nearer takes it
        assert_eq!(free_column("T", "a test range", 480, (1440, 1440), true, &columns(&[1440 - clear])), Ok(1440));
        assert_eq!(free_column("T", "a test range", 480, (1440, 1440), true, &columns(&[1440 + clear])), Ok(1440));
        assert!(free_column("T", "a test range", 480, (1440, 1440), true, &columns(&[1440 - clear + GRID])).is_err());
        assert!(free_column("T", "a test range", 480, (1440, 1440), true, &columns(&[1440 + clear - GRID])).is_err());
    }

    #[test]
    fn the_search_runs_from_the_end_it_is_given() {
        assert_eq!(free_column("T", "a test range", 480, (900, 2000), true, &[]), Ok(960));
        assert_eq!(free_column("T", "a test range", 480, (900, 2000), false, &[]), Ok(1920));
        assert_eq!(free_column("T", "a test range", 480, (900, 2000), true, &columns(&[960])), Ok(1440));
        assert_eq!(free_column("T", "a test range", 480, (900, 2000), false, &columns(&[1920])), Ok(1440));
    }

    #[test]
    fn no_free_column_names_what_takes_the_room() {
        let error = free_column("CI", "a test range", 480, (1075, 2080), false, &columns(&[960, 1440, 2280])).unwrap_err();
        assert!(error.contains("no Metal2 column for CI") && error.contains("taken at 1440") && error.contains("taken at 2280"), "{error}");
        let error = free_column("CI", "a test range", 480, (1000, 1400), false, &[]).unwrap_err();
        assert!(error.contains("no pitch column"), "{error}");
    }
}
