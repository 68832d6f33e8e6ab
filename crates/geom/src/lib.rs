//! Layout geometry in integer nanometres: rectangles, paths, labels, placed cells and arrays,
//! gathered into cells and libraries, written out as a GDSII stream or as a LEF abstract.

pub mod gds;
pub mod lef;

use std::fmt;

/// A length or a coordinate in nanometres.
pub type Coord = i64;

/// Nanometres from micrometres, rounded to the nearest nanometre.
pub fn nm(microns: f64) -> Coord {
    (microns * 1000.0).round() as Coord
}

/// Micrometres as LEF and reports print them: no trailing zeros.
pub fn um(value: Coord) -> String {
    let text = format!("{:.3}", value as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Layer {
    pub number: u16,
    pub datatype: u16,
}

impl Layer {
    pub const fn new(number: u16, datatype: u16) -> Self {
        Layer { number, datatype }
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{}/{}", self.number, self.datatype)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Point {
    pub x: Coord,
    pub y: Coord,
}

impl Point {
    pub const fn new(x: Coord, y: Coord) -> Self {
        Point { x, y }
    }
}

/// An axis-parallel rectangle on one layer, kept with x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub layer: Layer,
    pub x0: Coord,
    pub y0: Coord,
    pub x1: Coord,
    pub y1: Coord,
}

impl Rect {
    pub fn new(layer: Layer, x0: Coord, y0: Coord, x1: Coord, y1: Coord) -> Self {
        Rect { layer, x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn is_empty(&self) -> bool {
        self.x1 <= self.x0 || self.y1 <= self.y0
    }

    pub fn on(&self, layer: Layer) -> Rect {
        Rect { layer, ..*self }
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && other.x1 <= self.x1 && self.y0 <= other.y0 && other.y1 <= self.y1
    }

    pub fn transformed(&self, placement: &Transform) -> Rect {
        let a = placement.apply(Point::new(self.x0, self.y0));
        let b = placement.apply(Point::new(self.x1, self.y1));
        Rect::new(self.layer, a.x, a.y, b.x, b.y)
    }
}

/// A wire with flush ends (GDS path type 0).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Path {
    pub layer: Layer,
    pub width: Coord,
    pub points: Vec<Point>,
}

/// A text on a layer, which names the net of the shape under it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: Coord,
    pub y: Coord,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Rotation {
    R0,
    R90,
    R180,
    R270,
}

impl Rotation {
    pub fn degrees(self) -> f64 {
        match self {
            Rotation::R0 => 0.0,
            Rotation::R90 => 90.0,
            Rotation::R180 => 180.0,
            Rotation::R270 => 270.0,
        }
    }
}

/// Mirror about the x axis (when asked), then rotate counter-clockwise, then move: GDS's order.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub x: Coord,
    pub y: Coord,
    pub rotation: Rotation,
    pub mirror_x: bool,
}

impl Transform {
    pub const fn at(x: Coord, y: Coord) -> Self {
        Transform { x, y, rotation: Rotation::R0, mirror_x: false }
    }

    pub fn apply(&self, point: Point) -> Point {
        let (x, y) = if self.mirror_x { (point.x, -point.y) } else { (point.x, point.y) };
        let (x, y) = match self.rotation {
            Rotation::R0 => (x, y),
            Rotation::R90 => (-y, x),
            Rotation::R180 => (-x, -y),
            Rotation::R270 => (y, -x),
        };
        Point::new(x + self.x, y + self.y)
    }

    /// This placement applied after `inner`.
    pub fn then(&self, inner: &Transform) -> Transform {
        let origin = self.apply(Point::new(inner.x, inner.y));
        let quarter = |rotation: Rotation| match rotation {
            Rotation::R0 => 0,
            Rotation::R90 => 1,
            Rotation::R180 => 2,
            Rotation::R270 => 3,
        };
        // A mirror in self turns the inner rotation the other way.
        let inner_turn = if self.mirror_x { (4 - quarter(inner.rotation)) % 4 } else { quarter(inner.rotation) };
        let turns = (quarter(self.rotation) + inner_turn) % 4;
        Transform {
            x: origin.x,
            y: origin.y,
            rotation: [Rotation::R0, Rotation::R90, Rotation::R180, Rotation::R270][turns],
            mirror_x: self.mirror_x != inner.mirror_x,
        }
    }
}

/// One placed copy of a cell.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub placement: Transform,
}

/// A grid of copies of a cell: columns along the parent's x by column_step, rows along its y by row_step.
/// Each copy is placed as `placement`, moved by its step.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Array {
    pub cell: String,
    pub placement: Transform,
    pub columns: u16,
    pub rows: u16,
    pub column_step: Coord,
    pub row_step: Coord,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub rects: Vec<Rect>,
    pub paths: Vec<Path>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
    pub arrays: Vec<Array>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn rect(&mut self, rect: Rect) {
        if !rect.is_empty() {
            self.rects.push(rect);
        }
    }

    pub fn label(&mut self, layer: Layer, text: &str, x: Coord, y: Coord) {
        self.labels.push(Label { layer, text: text.to_string(), x, y });
    }
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn new(name: &str) -> Self {
        Library { name: name.to_string(), cells: Vec::new() }
    }

    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|cell| cell.name == name)
    }

    /// Every rectangle of the named cell and the cells under it, in the named cell's coordinates.
    pub fn flat_rects(&self, name: &str) -> Result<Vec<Rect>, String> {
        let mut found = Vec::new();
        self.collect(name, &Transform::at(0, 0), &mut found, 0)?;
        Ok(found)
    }

    fn collect(&self, name: &str, placement: &Transform, found: &mut Vec<Rect>, depth: usize) -> Result<(), String> {
        if depth > 32 {
            return Err(format!("the hierarchy under {name} is deeper than 32 levels, or places itself"));
        }
        let cell = self.cell(name).ok_or_else(|| format!("no cell {name} in library {}", self.name))?;
        found.extend(cell.rects.iter().map(|rect| rect.transformed(placement)));
        for instance in &cell.instances {
            self.collect(&instance.cell, &placement.then(&instance.placement), found, depth + 1)?;
        }
        for array in &cell.arrays {
            for row in 0..array.rows as Coord {
                for column in 0..array.columns as Coord {
                    let mut step = array.placement;
                    step.x += column * array.column_step;
                    step.y += row * array.row_step;
                    self.collect(&array.cell, &placement.then(&step), found, depth + 1)?;
                }
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const M1: Layer = Layer::new(8, 0);

    #[test]
    fn microns_print_without_trailing_zeros() {
        assert_eq!(um(480), "0.48");
        assert_eq!(um(7560), "7.56");
        assert_eq!(um(-220), "-0.22");
        assert_eq!(um(0), "0");
        assert_eq!(um(5), "0.005");
        assert_eq!(nm(0.48), 480);
    }

    #[test]
    fn mirror_then_rotate_then_move() {
        let placement = Transform { x: 100, y: 200, rotation: Rotation::R90, mirror_x: true };
        // (10, 20) mirrored is (10, -20), turned by 90 degrees is (20, 10)
        assert_eq!(placement.apply(Point::new(10, 20)), Point::new(120, 210));
    }

    #[test]
    fn nested_placements_compose() {
        let outer = Transform { x: 1000, y: 0, rotation: Rotation::R0, mirror_x: true };
        let inner = Transform { x: 0, y: 300, rotation: Rotation::R90, mirror_x: false };
        let point = Point::new(7, 11);
        assert_eq!(outer.then(&inner).apply(point), outer.apply(inner.apply(point)));
    }

    #[test]
    fn arrays_flatten_in_place() {
        let mut library = Library::new("test");
        let mut unit = Cell::new("unit");
        unit.rect(Rect::new(M1, 0, 0, 10, 10));
        let mut top = Cell::new("top");
        top.arrays.push(Array { cell: "unit".into(), placement: Transform::at(5, 5), columns: 3, rows: 2, column_step: 100, row_step: 50 });
        library.cells = vec![unit, top];
        let rects = library.flat_rects("top").unwrap();
        assert_eq!(rects.len(), 6);
        assert!(rects.contains(&Rect::new(M1, 205, 55, 215, 65)));
    }

    #[test]
    fn a_missing_cell_is_an_error() {
        let mut library = Library::new("test");
        let mut top = Cell::new("top");
        top.instances.push(Instance { cell: "absent".into(), placement: Transform::at(0, 0) });
        library.cells.push(top);
        assert!(library.flat_rects("top").unwrap_err().contains("absent"));
    }
}
