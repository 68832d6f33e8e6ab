//! Libraries written by the stream writer, read back with the gds21 crate and compared element by element.

use gds21::{GdsElement, GdsLibrary, GdsStrans};
use geom::{gds, Array, Cell, Instance, Label, Layer, Library, Path, Point, Rect, Rotation, Transform};

const METAL1: Layer = Layer::new(8, 0);
const METAL1_PIN: Layer = Layer::new(8, 2);
const METAL1_TEXT: Layer = Layer::new(8, 25);
const ACTIV: Layer = Layer::new(1, 0);

#[derive(Debug, PartialEq)]
enum Shape {
    Boundary(u16, u16, Vec<(i64, i64)>),
    Path(u16, u16, i64, Vec<(i64, i64)>),
    Text(u16, u16, String, i64, i64),
    Reference(String, i64, i64, bool, f64),
    Array(String, [(i64, i64); 3], u16, u16, bool, f64),
}

fn points(list: &[gds21::GdsPoint]) -> Vec<(i64, i64)> {
    list.iter().map(|point| (point.x as i64, point.y as i64)).collect()
}

fn turn(strans: &Option<GdsStrans>) -> (bool, f64) {
    match strans {
        Some(one) => (one.reflected, one.angle.unwrap_or(0.0)),
        None => (false, 0.0),
    }
}

/// What gds21 read, cell by cell.
fn read(bytes: Vec<u8>) -> (GdsLibrary, Vec<(String, Vec<Shape>)>) {
    let library = GdsLibrary::from_bytes(bytes).expect("gds21 reads the stream");
    let cells = library
        .structs
        .iter()
        .map(|cell| {
            let shapes = cell
                .elems
                .iter()
                .map(|element| match element {
                    GdsElement::GdsBoundary(one) => Shape::Boundary(one.layer as u16, one.datatype as u16, points(&one.xy)),
                    GdsElement::GdsPath(one) => Shape::Path(one.layer as u16, one.datatype as u16, one.width.unwrap_or(0) as i64, points(&one.xy)),
                    GdsElement::GdsTextElem(one) => Shape::Text(one.layer as u16, one.texttype as u16, one.string.clone(), one.xy.x as i64, one.xy.y as i64),
                    GdsElement::GdsStructRef(one) => {
                        let (mirror, angle) = turn(&one.strans);
                        Shape::Reference(one.name.clone(), one.xy.x as i64, one.xy.y as i64, mirror, angle)
                    }
                    GdsElement::GdsArrayRef(one) => {
                        let (mirror, angle) = turn(&one.strans);
                        let corners = points(&one.xy);
                        Shape::Array(one.name.clone(), [corners[0], corners[1], corners[2]], one.cols as u16, one.rows as u16, mirror, angle)
                    }
                    other => panic!("the writer wrote an element it never makes: {other:?}"),
                })
                .collect();
            (cell.name.clone(), shapes)
        })
        .collect();
    (library, cells)
}

/// What the model holds, in the same terms.
fn expected(library: &Library) -> Vec<(String, Vec<Shape>)> {
    library
        .cells
        .iter()
        .map(|cell| {
            let mut shapes = Vec::new();
            for rect in &cell.rects {
                let corners = vec![(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
                shapes.push(Shape::Boundary(rect.layer.number, rect.layer.datatype, corners));
            }
            for path in &cell.paths {
                shapes.push(Shape::Path(path.layer.number, path.layer.datatype, path.width, path.points.iter().map(|point| (point.x, point.y)).collect()));
            }
            for label in &cell.labels {
                shapes.push(Shape::Text(label.layer.number, label.layer.datatype, label.text.clone(), label.x, label.y));
            }
            for instance in &cell.instances {
                let placement = instance.placement;
                shapes.push(Shape::Reference(instance.cell.clone(), placement.x, placement.y, placement.mirror_x, placement.rotation.degrees()));
            }
            for array in &cell.arrays {
                let placement = array.placement;
                let columns_end = Point::new(placement.x + array.column_step * array.columns as i64, placement.y);
                let rows_end = Point::new(placement.x, placement.y + array.row_step * array.rows as i64);
                shapes.push(Shape::Array(
                    array.cell.clone(),
                    [(placement.x, placement.y), (columns_end.x, columns_end.y), (rows_end.x, rows_end.y)],
                    array.columns,
                    array.rows,
                    placement.mirror_x,
                    placement.rotation.degrees(),
                ));
            }
            (cell.name.clone(), shapes)
        })
        .collect()
}

fn round_trip(library: &Library) {
    let bytes = gds::to_bytes(library).expect("the writer accepts the library");
    let (read_back, cells) = read(bytes);
    assert_eq!(read_back.name, library.name);
    assert!((read_back.units.db_unit() - 1e-9).abs() < 1e-21, "database unit {}", read_back.units.db_unit());
    // gds21 gives the first UNITS number divided by the second
    let per_database_unit = read_back.units.user_unit() * read_back.units.db_unit();
    assert!((per_database_unit - 1e-3).abs() < 1e-15, "database units per user unit {per_database_unit}");
    assert_eq!(cells, expected(library));
}

#[test]
fn an_empty_cell() {
    let mut library = Library::new("EMPTY");
    library.cells.push(Cell::new("NOTHING"));
    round_trip(&library);
}

#[test]
fn a_cell_with_a_label() {
    let mut library = Library::new("LABELLED");
    let mut cell = Cell::new("PIN_CELL");
    cell.rect(Rect::new(METAL1, 0, -220, 5760, 220));
    cell.rect(Rect::new(METAL1_PIN, 0, -220, 5760, 220));
    cell.label(METAL1_TEXT, "VSS", 2880, 0);
    cell.label(METAL1_TEXT, "odd", 11, 13);
    library.cells.push(cell);
    round_trip(&library);
}

#[test]
fn a_cell_with_an_array() {
    let mut library = Library::new("ARRAYED");
    let mut unit = Cell::new("UNIT");
    unit.rect(Rect::new(ACTIV, 105, 420, 2000, 870));
    unit.paths.push(Path { layer: METAL1, width: 160, points: vec![Point::new(0, 0), Point::new(1000, 0), Point::new(1000, 500)] });
    let mut top = Cell::new("TOP");
    top.arrays.push(Array { cell: "UNIT".into(), placement: Transform::at(0, 0), columns: 4, rows: 4, column_step: 5760, row_step: 7560 });
    top.arrays.push(Array {
        cell: "UNIT".into(),
        placement: Transform { x: 50000, y: 7560, rotation: Rotation::R0, mirror_x: true },
        columns: 2,
        rows: 3,
        column_step: 5760,
        row_step: -7560,
    });
    top.instances.push(Instance { cell: "UNIT".into(), placement: Transform { x: -3000, y: 100, rotation: Rotation::R90, mirror_x: false } });
    top.instances.push(Instance { cell: "UNIT".into(), placement: Transform { x: 9000, y: 9000, rotation: Rotation::R270, mirror_x: true } });
    library.cells = vec![unit, top];
    round_trip(&library);
}

#[test]
fn every_element_kind_together() {
    let mut library = Library::new("ALL");
    let mut leaf = Cell::new("LEAF");
    leaf.rect(Rect::new(ACTIV, -5, -5, 5, 5));
    leaf.labels.push(Label { layer: METAL1_TEXT, text: "A".into(), x: 0, y: 0 });
    let mut mid = Cell::new("MID");
    mid.instances.push(Instance { cell: "LEAF".into(), placement: Transform { x: 480, y: 0, rotation: Rotation::R180, mirror_x: false } });
    let mut top = Cell::new("TOP");
    top.instances.push(Instance { cell: "MID".into(), placement: Transform::at(0, 7560) });
    top.arrays.push(Array { cell: "MID".into(), placement: Transform::at(0, 0), columns: 1, rows: 1, column_step: 480, row_step: 7560 });
    library.cells = vec![leaf, mid, top];
    round_trip(&library);
}
