//! A GDSII stream writer. Database unit 1 nm, user unit 1 um.

use crate::{Array, Cell, Instance, Label, Library, Path, Point, Rect, Transform};
use std::io::Write;

const HEADER: u8 = 0x00;
const BGNLIB: u8 = 0x01;
const LIBNAME: u8 = 0x02;
const UNITS: u8 = 0x03;
const ENDLIB: u8 = 0x04;
const BGNSTR: u8 = 0x05;
const STRNAME: u8 = 0x06;
const ENDSTR: u8 = 0x07;
const BOUNDARY: u8 = 0x08;
const PATH: u8 = 0x09;
const SREF: u8 = 0x0A;
const AREF: u8 = 0x0B;
const TEXT: u8 = 0x0C;
const LAYER: u8 = 0x0D;
const DATATYPE: u8 = 0x0E;
const WIDTH: u8 = 0x0F;
const XY: u8 = 0x10;
const ENDEL: u8 = 0x11;
const SNAME: u8 = 0x12;
const COLROW: u8 = 0x13;
const TEXTTYPE: u8 = 0x16;
const STRING: u8 = 0x19;
const STRANS: u8 = 0x1A;
const ANGLE: u8 = 0x1C;
const PATHTYPE: u8 = 0x21;

const NO_DATA: u8 = 0;
const BITS: u8 = 1;
const INT2: u8 = 2;
const INT4: u8 = 3;
const REAL8: u8 = 5;
const ASCII: u8 = 6;

/// A fixed stamp, so that the same library always gives the same bytes.
const STAMP: [i16; 12] = [2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0];

struct Stream {
    bytes: Vec<u8>,
}

impl Stream {
    fn record(&mut self, kind: u8, data_type: u8, data: &[u8]) -> Result<(), String> {
        let length = data.len() + 4;
        if length > 0xFFFF {
            return Err(format!("a GDS record of type {kind:#04x} would hold {length} bytes, over the 65535 allowed"));
        }
        self.bytes.extend_from_slice(&(length as u16).to_be_bytes());
        self.bytes.push(kind);
        self.bytes.push(data_type);
        self.bytes.extend_from_slice(data);
        Ok(())
    }

    fn empty(&mut self, kind: u8) -> Result<(), String> {
        self.record(kind, NO_DATA, &[])
    }

    fn int2(&mut self, kind: u8, values: &[i16]) -> Result<(), String> {
        let data: Vec<u8> = values.iter().flat_map(|value| value.to_be_bytes()).collect();
        self.record(kind, INT2, &data)
    }

    fn int4(&mut self, kind: u8, values: &[i32]) -> Result<(), String> {
        let data: Vec<u8> = values.iter().flat_map(|value| value.to_be_bytes()).collect();
        self.record(kind, INT4, &data)
    }

    fn real8(&mut self, kind: u8, values: &[f64]) -> Result<(), String> {
        let data: Vec<u8> = values.iter().flat_map(|value| real8(*value).to_be_bytes()).collect();
        self.record(kind, REAL8, &data)
    }

    fn ascii(&mut self, kind: u8, text: &str) -> Result<(), String> {
        if !text.is_ascii() {
            return Err(format!("GDS holds ASCII text only, and {text:?} is not"));
        }
        let mut data = text.as_bytes().to_vec();
        if data.len() % 2 == 1 {
            data.push(0);
        }
        self.record(kind, ASCII, &data)
    }

    fn points(&mut self, points: &[Point]) -> Result<(), String> {
        let mut values = Vec::with_capacity(points.len() * 2);
        for point in points {
            values.push(coordinate(point.x)?);
            values.push(coordinate(point.y)?);
        }
        self.int4(XY, &values)
    }

    fn layer(&mut self, number: u16, datatype: u16, datatype_kind: u8) -> Result<(), String> {
        self.int2(LAYER, &[number as i16])?;
        self.int2(datatype_kind, &[datatype as i16])
    }

    fn placement(&mut self, placement: &Transform) -> Result<(), String> {
        let turned = placement.rotation.degrees() != 0.0;
        if placement.mirror_x || turned {
            let flags: u16 = if placement.mirror_x { 0x8000 } else { 0 };
            self.record(STRANS, BITS, &flags.to_be_bytes())?;
            if turned {
                self.real8(ANGLE, &[placement.rotation.degrees()])?;
            }
        }
        Ok(())
    }
}

fn coordinate(value: i64) -> Result<i32, String> {
    i32::try_from(value).map_err(|_| format!("the coordinate {value} nm does not fit a GDS XY record"))
}

/// GDSII's eight-byte real: sign, excess-64 exponent of 16, 56-bit fraction.
pub fn real8(value: f64) -> u64 {
    if value == 0.0 {
        return 0;
    }
    let sign: u64 = if value < 0.0 { 1 << 63 } else { 0 };
    let mut fraction = value.abs();
    let mut exponent: i32 = 64;
    while fraction >= 1.0 {
        fraction /= 16.0;
        exponent += 1;
    }
    while fraction < 1.0 / 16.0 {
        fraction *= 16.0;
        exponent -= 1;
    }
    let mantissa = (fraction * (1u64 << 56) as f64).round() as u64;
    sign | ((exponent as u64) << 56) | (mantissa & ((1u64 << 56) - 1))
}

fn write_rect(stream: &mut Stream, rect: &Rect) -> Result<(), String> {
    stream.empty(BOUNDARY)?;
    stream.layer(rect.layer.number, rect.layer.datatype, DATATYPE)?;
    let corners = [
        Point::new(rect.x0, rect.y0),
        Point::new(rect.x1, rect.y0),
        Point::new(rect.x1, rect.y1),
        Point::new(rect.x0, rect.y1),
        Point::new(rect.x0, rect.y0),
    ];
    stream.points(&corners)?;
    stream.empty(ENDEL)
}

fn write_path(stream: &mut Stream, path: &Path) -> Result<(), String> {
    if path.points.len() < 2 {
        return Err(format!("a path on {} needs two points or more", path.layer));
    }
    stream.empty(PATH)?;
    stream.layer(path.layer.number, path.layer.datatype, DATATYPE)?;
    stream.int2(PATHTYPE, &[0])?;
    stream.int4(WIDTH, &[coordinate(path.width)?])?;
    stream.points(&path.points)?;
    stream.empty(ENDEL)
}

fn write_label(stream: &mut Stream, label: &Label) -> Result<(), String> {
    stream.empty(TEXT)?;
    stream.layer(label.layer.number, label.layer.datatype, TEXTTYPE)?;
    stream.points(&[Point::new(label.x, label.y)])?;
    stream.ascii(STRING, &label.text)?;
    stream.empty(ENDEL)
}

fn write_instance(stream: &mut Stream, instance: &Instance) -> Result<(), String> {
    stream.empty(SREF)?;
    stream.ascii(SNAME, &instance.cell)?;
    stream.placement(&instance.placement)?;
    stream.points(&[Point::new(instance.placement.x, instance.placement.y)])?;
    stream.empty(ENDEL)
}

fn write_array(stream: &mut Stream, array: &Array) -> Result<(), String> {
    if array.columns == 0 || array.rows == 0 || array.columns > 32767 || array.rows > 32767 {
        return Err(format!("an array of {} has {} columns and {} rows; each must be 1 to 32767", array.cell, array.columns, array.rows));
    }
    let origin = Point::new(array.placement.x, array.placement.y);
    let columns_end = Point::new(origin.x + array.column_step * array.columns as i64, origin.y);
    let rows_end = Point::new(origin.x, origin.y + array.row_step * array.rows as i64);
    stream.empty(AREF)?;
    stream.ascii(SNAME, &array.cell)?;
    stream.placement(&array.placement)?;
    stream.int2(COLROW, &[array.columns as i16, array.rows as i16])?;
    stream.points(&[origin, columns_end, rows_end])?;
    stream.empty(ENDEL)
}

fn write_cell(stream: &mut Stream, cell: &Cell) -> Result<(), String> {
    stream.int2(BGNSTR, &STAMP)?;
    stream.ascii(STRNAME, &cell.name)?;
    for rect in &cell.rects {
        write_rect(stream, rect)?;
    }
    for path in &cell.paths {
        write_path(stream, path)?;
    }
    for label in &cell.labels {
        write_label(stream, label)?;
    }
    for instance in &cell.instances {
        write_instance(stream, instance)?;
    }
    for array in &cell.arrays {
        write_array(stream, array)?;
    }
    stream.empty(ENDSTR)
}

/// The library as a GDSII stream. Every placed cell must be in the library, once.
pub fn to_bytes(library: &Library) -> Result<Vec<u8>, String> {
    let mut names = std::collections::BTreeSet::new();
    for cell in &library.cells {
        if !names.insert(cell.name.as_str()) {
            return Err(format!("the library {} holds two cells named {}", library.name, cell.name));
        }
    }
    for cell in &library.cells {
        let placed = cell.instances.iter().map(|one| &one.cell).chain(cell.arrays.iter().map(|one| &one.cell));
        for name in placed {
            if !names.contains(name.as_str()) {
                return Err(format!("{} places {}, which the library {} does not hold", cell.name, name, library.name));
            }
        }
    }
    let mut stream = Stream { bytes: Vec::new() };
    stream.int2(HEADER, &[600])?;
    stream.int2(BGNLIB, &STAMP)?;
    stream.ascii(LIBNAME, &library.name)?;
    stream.real8(UNITS, &[1e-3, 1e-9])?;
    for cell in &library.cells {
        write_cell(&mut stream, cell)?;
    }
    stream.empty(ENDLIB)?;
    Ok(stream.bytes)
}

pub fn write(library: &Library, path: &std::path::Path) -> Result<(), String> {
    let bytes = to_bytes(library)?;
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|error| format!("cannot make {}: {error}", folder.display()))?;
    }
    let mut file = std::fs::File::create(path).map_err(|error| format!("cannot write {}: {error}", path.display()))?;
    file.write_all(&bytes).map_err(|error| format!("cannot write {}: {error}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn decoded(bits: u64) -> f64 {
        let sign = if bits >> 63 == 1 { -1.0 } else { 1.0 };
        let exponent = ((bits >> 56) & 0x7F) as i32 - 64;
        let fraction = (bits & ((1u64 << 56) - 1)) as f64 / (1u64 << 56) as f64;
        sign * fraction * 16f64.powi(exponent)
    }

    #[test]
    fn reals_in_excess_64() {
        assert_eq!(real8(1.0), 0x4110_0000_0000_0000);
        assert_eq!(real8(90.0), 0x425A_0000_0000_0000);
        assert_eq!(real8(-1.0), 0xC110_0000_0000_0000);
        assert_eq!(real8(0.0), 0);
        for value in [1e-3, 1e-9, 270.0, 0.5, -2.5e-7] {
            assert!((decoded(real8(value)) - value).abs() <= value.abs() * 1e-15, "{value}");
        }
    }

    #[test]
    fn a_placed_cell_must_exist() {
        let mut library = Library::new("lib");
        let mut top = Cell::new("top");
        top.instances.push(Instance { cell: "missing".into(), placement: Transform::at(0, 0) });
        library.cells.push(top);
        assert!(to_bytes(&library).unwrap_err().contains("missing"));
    }

    #[test]
    fn two_cells_of_one_name_are_refused() {
        let mut library = Library::new("lib");
        library.cells.push(Cell::new("twin"));
        library.cells.push(Cell::new("twin"));
        assert!(to_bytes(&library).unwrap_err().contains("twin"));
    }

    #[test]
    fn odd_strings_are_padded() {
        let mut library = Library::new("abc");
        library.cells.push(Cell::new("x"));
        let bytes = to_bytes(&library).unwrap();
        // every record has an even length
        let mut at = 0;
        while at < bytes.len() {
            let length = u16::from_be_bytes([bytes[at], bytes[at + 1]]) as usize;
            assert_eq!(length % 2, 0);
            at += length;
        }
        assert_eq!(at, bytes.len());
    }
}
