//! The logical netlist of a 4x4 array, from its family's port plan alone: which net each port of
//! each slice instance joins, and which nets are the array's ports. Nothing here reads a layout.

use super::{Family, Kind, COLUMNS, ROWS};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Supply,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

/// One slice of the array: its row (from the top), its column (from the left) and the net of each
/// of its ports, in the slice's port order.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub row: usize,
    pub column: usize,
    pub nets: Vec<(&'static str, String)>,
}

impl Instance {
    pub fn name(&self) -> String {
        format!("XR{}C{}", self.row, self.column)
    }

    pub fn net(&self, port: &str) -> &str {
        self.nets.iter().find(|(name, _)| *name == port).map(|(_, net)| net.as_str()).unwrap_or_else(|| panic!("the slice has no port {port}"))
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Circuit {
    pub name: String,
    pub kind: Kind,
    /// signal ports, inputs first, then VDD and VSS
    pub ports: Vec<Port>,
    /// row by row from the top, each row from the left
    pub instances: Vec<Instance>,
}

impl Circuit {
    pub fn instance(&self, row: usize, column: usize) -> &Instance {
        &self.instances[row * COLUMNS + column]
    }

    pub fn inputs(&self) -> Vec<&str> {
        self.named(Direction::Input)
    }

    pub fn outputs(&self) -> Vec<&str> {
        self.named(Direction::Output)
    }

    fn named(&self, direction: Direction) -> Vec<&str> {
        self.ports.iter().filter(|port| port.direction == direction).map(|port| port.name.as_str()).collect()
    }

    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|port| port.name == name)
    }
}

fn numbered(stem: &str, range: std::ops::Range<usize>, direction: Direction) -> Vec<Port> {
    range.map(|index| Port { name: format!("{stem}{index}"), direction }).collect()
}

pub fn build(kind: Kind) -> Circuit {
    let (mut ports, instances) = match kind.family {
        Family::Ripple => ripple(),
        Family::PartialProduct => partial_product(),
    };
    ports.push(Port { name: "VDD".into(), direction: Direction::Supply });
    ports.push(Port { name: "VSS".into(), direction: Direction::Supply });
    Circuit { name: kind.array_name(), kind, ports, instances }
}

/// Ripple-carry family: A and X pass down each column, the S of row i is the Y of row i+1, and the
/// CO of a slice is the CI of its left neighbour.
fn ripple() -> (Vec<Port>, Vec<Instance>) {
    let mut ports = Vec::new();
    for stem in ["A", "X", "Y"] {
        ports.extend(numbered(stem, 0..COLUMNS, Direction::Input));
    }
    ports.extend(numbered("CI", 0..ROWS, Direction::Input));
    ports.extend(numbered("S", 0..COLUMNS, Direction::Output));
    ports.extend(numbered("CO", 0..ROWS, Direction::Output));

    let sum = |row: usize, column: usize| if row == ROWS - 1 { format!("S{column}") } else { format!("s{row}_{column}") };
    let carry = |row: usize, column: usize| if column == 0 { format!("CO{row}") } else { format!("c{row}_{column}") };
    let mut instances = Vec::new();
    for row in 0..ROWS {
        for column in 0..COLUMNS {
            let nets = vec![
                ("A", format!("A{column}")),
                ("X", format!("X{column}")),
                ("Y", if row == 0 { format!("Y{column}") } else { sum(row - 1, column) }),
                ("CI", if column == COLUMNS - 1 { format!("CI{row}") } else { carry(row, column + 1) }),
                ("S", sum(row, column)),
                ("CO", carry(row, column)),
                ("VDD", "VDD".into()),
                ("VSS", "VSS".into()),
            ];
            instances.push(Instance { row, column, nets });
        }
    }
    (ports, instances)
}

/// Partial-product family: A passes down each column and B along each row, the CO of (i, j) is the
/// CI of (i+1, j), and the SO of (i, j) enters (i, j+1) on the left as SD, which leaves its bottom
/// and is the SI of (i+1, j+1). The SD that enters the left column passes down it in the same way.
fn partial_product() -> (Vec<Port>, Vec<Instance>) {
    let mut ports = Vec::new();
    ports.extend(numbered("A", 0..COLUMNS, Direction::Input));
    ports.extend(numbered("B", 0..ROWS, Direction::Input));
    ports.extend(numbered("CI", 0..COLUMNS, Direction::Input));
    ports.extend(numbered("SI", 0..COLUMNS, Direction::Input));
    ports.extend(numbered("SD", 0..ROWS, Direction::Input));
    ports.extend(numbered("CO", 0..COLUMNS, Direction::Output));
    ports.extend(numbered("SO", 0..ROWS, Direction::Output));
    ports.extend(numbered("SB", 1..COLUMNS, Direction::Output));

    // the sum of (i, j): out on the right edge from the last column, out at the bottom edge of the
    // next column from the bottom row
    let sum = |row: usize, column: usize| {
        if column == COLUMNS - 1 {
            format!("SO{row}")
        } else if row == ROWS - 1 {
            format!("SB{}", column + 1)
        } else {
            format!("so{row}_{column}")
        }
    };
    let through = |row: usize, column: usize| if column == 0 { format!("SD{row}") } else { sum(row, column - 1) };
    let carry = |row: usize, column: usize| if row == ROWS - 1 { format!("CO{column}") } else { format!("co{row}_{column}") };
    let mut instances = Vec::new();
    for row in 0..ROWS {
        for column in 0..COLUMNS {
            let nets = vec![
                ("A", format!("A{column}")),
                ("B", format!("B{row}")),
                ("CI", if row == 0 { format!("CI{column}") } else { carry(row - 1, column) }),
                ("SI", if row == 0 { format!("SI{column}") } else { through(row - 1, column) }),
                ("SD", through(row, column)),
                ("CO", carry(row, column)),
                ("SO", sum(row, column)),
                ("VDD", "VDD".into()),
                ("VSS", "VSS".into()),
            ];
            instances.push(Instance { row, column, nets });
        }
    }
    (ports, instances)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arrays::KINDS;

    fn kind(slice: &str) -> Kind {
        *KINDS.iter().find(|kind| kind.slice == slice).unwrap()
    }

    /// Every net and the instance ports on it.
    fn fanout(circuit: &Circuit) -> std::collections::BTreeMap<String, Vec<(usize, usize, &'static str)>> {
        let mut nets = std::collections::BTreeMap::<String, Vec<_>>::new();
        for instance in &circuit.instances {
            for (port, net) in &instance.nets {
                nets.entry(net.clone()).or_default().push((instance.row, instance.column, *port));
            }
        }
        nets
    }

    #[test]
    fn the_ripple_family_joins_s_to_the_y_below_and_co_to_the_ci_on_the_left() {
        for slice in ["FA_MIRROR", "FA_AMA2"] {
            let circuit = build(kind(slice));
            for row in 0..ROWS {
                for column in 0..COLUMNS {
                    let here = circuit.instance(row, column);
                    assert_eq!(here.net("A"), format!("A{column}"));
                    assert_eq!(here.net("X"), format!("X{column}"));
                    if row + 1 < ROWS {
                        assert_eq!(here.net("S"), circuit.instance(row + 1, column).net("Y"), "S of ({row}, {column})");
                    } else {
                        assert_eq!(here.net("S"), format!("S{column}"));
                    }
                    if column > 0 {
                        assert_eq!(here.net("CO"), circuit.instance(row, column - 1).net("CI"), "CO of ({row}, {column})");
                    } else {
                        assert_eq!(here.net("CO"), format!("CO{row}"));
                    }
                }
                assert_eq!(circuit.instance(row, COLUMNS - 1).net("CI"), format!("CI{row}"));
            }
            for column in 0..COLUMNS {
                assert_eq!(circuit.instance(0, column).net("Y"), format!("Y{column}"));
            }
        }
    }

    #[test]
    fn the_partial_product_family_hands_the_sum_right_and_down() {
        for slice in ["PP_AND_FA", "PP_NAND_FA"] {
            let circuit = build(kind(slice));
            for row in 0..ROWS {
                for column in 0..COLUMNS {
                    let here = circuit.instance(row, column);
                    assert_eq!(here.net("A"), format!("A{column}"));
                    assert_eq!(here.net("B"), format!("B{row}"));
                    if row + 1 < ROWS {
                        assert_eq!(here.net("CO"), circuit.instance(row + 1, column).net("CI"));
                        // the SD that leaves the bottom is the SI of the slice below
                        assert_eq!(here.net("SD"), circuit.instance(row + 1, column).net("SI"));
                    }
                    if column + 1 < COLUMNS {
                        assert_eq!(here.net("SO"), circuit.instance(row, column + 1).net("SD"));
                    }
                    if row + 1 < ROWS && column + 1 < COLUMNS {
                        assert_eq!(here.net("SO"), circuit.instance(row + 1, column + 1).net("SI"), "SO of ({row}, {column})");
                    }
                }
                assert_eq!(circuit.instance(row, 0).net("SD"), format!("SD{row}"));
                assert_eq!(circuit.instance(row, COLUMNS - 1).net("SO"), format!("SO{row}"));
            }
            assert_eq!(circuit.instance(ROWS - 1, 0).net("SD"), "SD3");
            for column in 1..COLUMNS {
                assert_eq!(circuit.instance(ROWS - 1, column).net("SD"), format!("SB{column}"));
                assert_eq!(circuit.instance(ROWS - 1, column - 1).net("SO"), format!("SB{column}"));
            }
        }
    }

    #[test]
    fn every_output_has_one_driver_and_every_net_a_reader() {
        for kind in KINDS {
            let circuit = build(*kind);
            let outputs = kind.family.slice_outputs();
            for (net, ends) in fanout(&circuit) {
                let drivers = ends.iter().filter(|(_, _, port)| outputs.contains(port)).count();
                let port = circuit.port(&net);
                match port.map(|port| port.direction) {
                    Some(Direction::Input) => assert_eq!(drivers, 0, "{} input {net}", circuit.name),
                    Some(Direction::Supply) => assert_eq!(drivers, 0),
                    _ => assert_eq!(drivers, 1, "{} net {net}", circuit.name),
                }
                if port.is_none() {
                    assert!(ends.len() >= 2, "{} inner net {net} reaches {ends:?}", circuit.name);
                }
            }
            for port in &circuit.ports {
                assert!(fanout(&circuit).contains_key(&port.name), "{} port {} joins no slice", circuit.name, port.name);
            }
        }
    }

    #[test]
    fn the_port_names_are_scalar_and_unique() {
        for kind in KINDS {
            let circuit = build(*kind);
            let mut names: Vec<&str> = circuit.ports.iter().map(|port| port.name.as_str()).collect();
            assert!(names.iter().all(|name| name.chars().all(|c| c.is_ascii_alphanumeric())));
            names.sort();
            names.dedup();
            assert_eq!(names.len(), circuit.ports.len());
        }
        assert_eq!(build(kind("FA_MIRROR")).ports.len(), 26);
        assert_eq!(build(kind("PP_AND_FA")).ports.len(), 33);
    }
}
