//! Areas from the LEF views, and the inputs of the comparison that must be there.

use slicechar::compare::{self, Gate, Kind, Options};
use slicechar::lef;
use std::path::{Path, PathBuf};

fn kit_lef() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit's root, as make unit sets it");
    Path::new(&root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
}

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("slicechar-kit").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn kit_area(text: &str, kind: Kind) -> Result<f64, String> {
    lef::total_area(text, &kind.kit_cells(), &kit_lef())
}

#[test]
fn the_kit_adder_covers_50_80_um2() {
    let text = std::fs::read_to_string(kit_lef()).unwrap();
    for kind in [Kind::RippleAdder, Kind::Ama2] {
        let area = kit_area(&text, kind).unwrap();
        assert_eq!(format!("{area:.2}"), "50.80");
        assert!((area - (2.0 * 3.84 * 3.78 + 3.0 * 1.92 * 3.78)).abs() < 1e-9);
    }
}

#[test]
fn the_kit_adder_and_its_gate_cover_their_lef_sizes() {
    // sg13g2_and2_1 is 2.4 by 3.78 um and sg13g2_nand2_1 1.92 by 3.78 um in the kit's LEF
    let text = std::fs::read_to_string(kit_lef()).unwrap();
    let and = kit_area(&text, Kind::PartialProduct(Gate::And)).unwrap();
    assert!((and - (2.0 * 3.84 * 3.78 + 3.0 * 1.92 * 3.78 + 2.4 * 3.78)).abs() < 1e-9, "{and}");
    assert_eq!(format!("{and:.2}"), "59.88");
    let nand = kit_area(&text, Kind::PartialProduct(Gate::Nand)).unwrap();
    assert!((nand - (2.0 * 3.84 * 3.78 + 4.0 * 1.92 * 3.78)).abs() < 1e-9, "{nand}");
    assert_eq!(format!("{nand:.2}"), "58.06");
}

/// The kit LEF with the SIZE line of `cell` replaced.
fn with_size_line(text: &str, cell: &str, size: &str, replacement: &str) -> String {
    let start = text.find(&format!("MACRO {cell}\n")).unwrap();
    let line = start + text[start..].find(size).unwrap();
    format!("{}{replacement}{}", &text[..line], &text[line + size.len()..])
}

#[test]
fn a_garbled_or_missing_kit_size_fails() {
    let text = std::fs::read_to_string(kit_lef()).unwrap();
    let size = "  SIZE 1.92 BY 3.78 ;\n";

    let garbled = with_size_line(&text, "sg13g2_nand2_1", size, "  SIZE 1.92 BY ;\n");
    for kind in [Kind::RippleAdder, Kind::PartialProduct(Gate::Nand), Kind::PartialProduct(Gate::And)] {
        let error = kit_area(&garbled, kind).unwrap_err();
        assert!(error.ends_with("the SIZE line of macro sg13g2_nand2_1 is garbled: 'SIZE 1.92 BY ;'"), "{error}");
    }

    let missing = with_size_line(&text, "sg13g2_nand2_1", size, "");
    let error = kit_area(&missing, Kind::RippleAdder).unwrap_err();
    assert!(error.ends_with("no SIZE line for macro sg13g2_nand2_1"), "{error}");
}

#[test]
fn a_garbled_or_missing_and_gate_size_fails() {
    let text = std::fs::read_to_string(kit_lef()).unwrap();
    let size = "  SIZE 2.4 BY 3.78 ;\n";
    let garbled = with_size_line(&text, "sg13g2_and2_1", size, "  SIZE 2.4 BY 3.78\n");
    let error = kit_area(&garbled, Kind::PartialProduct(Gate::And)).unwrap_err();
    assert!(error.ends_with("the SIZE line of macro sg13g2_and2_1 is garbled: 'SIZE 2.4 BY 3.78'"), "{error}");
    // the other kinds do not read it
    assert!(kit_area(&garbled, Kind::PartialProduct(Gate::Nand)).is_ok());

    let missing = with_size_line(&text, "sg13g2_and2_1", size, "");
    let error = kit_area(&missing, Kind::PartialProduct(Gate::And)).unwrap_err();
    assert!(error.ends_with("no SIZE line for macro sg13g2_and2_1"), "{error}");
}

#[test]
fn the_drawn_slice_covers_its_lef_size() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../lef/FA_MIRROR.lef");
    let area = lef::area(&std::fs::read_to_string(&path).unwrap(), "FA_MIRROR", &path).unwrap();
    // the outline is the family width by two rows of the template
    let template = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("../../spec/template.toml")).unwrap();
    let value = |key: &str| -> f64 {
        let line = template.lines().find(|line| line.starts_with(&format!("{key} = "))).unwrap();
        line.split_whitespace().nth(2).unwrap().parse().unwrap()
    };
    assert_eq!(format!("{area:.4}"), format!("{:.4}", value("arithmetic") * 2.0 * value("row_height")));
}

const XOR: &str = "* sg13g2_xor2_1\n.subckt sg13g2_xor2_1 X A B VDD VSS\n.ends\n";
const NAND: &str = "* sg13g2_nand2_1\n.subckt sg13g2_nand2_1 Y A B VDD VSS\n.ends\n";
const AND: &str = "* sg13g2_and2_1\n.subckt sg13g2_and2_1 X A B VDD VSS\n.ends\n";

#[test]
fn a_missing_kit_netlist_is_named() {
    let kit = folder("one_missing");
    std::fs::write(kit.join("sg13g2_xor2_1.spice"), XOR).unwrap();
    let error = compare::kit_netlists(&kit, Kind::RippleAdder).unwrap_err();
    assert_eq!(error, format!("the kit netlist {} is missing", kit.join("sg13g2_nand2_1.spice").display()));
    std::fs::write(kit.join("sg13g2_nand2_1.spice"), NAND).unwrap();
    assert_eq!(compare::kit_netlists(&kit, Kind::RippleAdder).unwrap().len(), 2);
    assert_eq!(compare::kit_netlists(&kit, Kind::PartialProduct(Gate::Nand)).unwrap().len(), 2);

    // the AND partial product needs the AND gate too
    let error = compare::kit_netlists(&kit, Kind::PartialProduct(Gate::And)).unwrap_err();
    assert_eq!(error, format!("the kit netlist {} is missing", kit.join("sg13g2_and2_1.spice").display()));
    std::fs::write(kit.join("sg13g2_and2_1.spice"), AND).unwrap();
    assert_eq!(compare::kit_netlists(&kit, Kind::PartialProduct(Gate::And)).unwrap().len(), 3);
}

#[test]
fn kit_ports_in_another_order_fail() {
    let kit = folder("reordered");
    std::fs::write(kit.join("sg13g2_xor2_1.spice"), XOR).unwrap();
    std::fs::write(kit.join("sg13g2_nand2_1.spice"), NAND.replace("Y A B", "A B Y")).unwrap();
    let error = compare::kit_netlists(&kit, Kind::RippleAdder).unwrap_err();
    assert!(error.ends_with("gives sg13g2_nand2_1 the ports A B Y VDD VSS, but the reference adder is written for Y A B VDD VSS"), "{error}");

    std::fs::write(kit.join("sg13g2_nand2_1.spice"), NAND).unwrap();
    std::fs::write(kit.join("sg13g2_and2_1.spice"), AND.replace("X A B", "A B X")).unwrap();
    let error = compare::kit_netlists(&kit, Kind::PartialProduct(Gate::And)).unwrap_err();
    assert!(error.ends_with("gives sg13g2_and2_1 the ports A B X VDD VSS, but the reference adder is written for X A B VDD VSS"), "{error}");
}

/// Options on a scratch folder with a header, kit netlists of the right ports and a LEF that
/// holds every slice at 2 by 3 um, given for FA_MIRROR's LEF too where the cell is FA_AMA2.
fn scratch(name: &str, cell: &str, netlist: &str) -> (PathBuf, Options) {
    let base = folder(name);
    let header = base.join("header.spice");
    std::fs::write(&header, ".temp 25\n.param vdd=1.2\n").unwrap();
    let kit = base.join("kit");
    std::fs::create_dir_all(&kit).unwrap();
    for (file, text) in [("sg13g2_xor2_1", XOR), ("sg13g2_nand2_1", NAND), ("sg13g2_and2_1", AND)] {
        std::fs::write(kit.join(format!("{file}.spice")), text).unwrap();
    }
    let lef = base.join("slices.lef");
    let macros: String = ["FA_MIRROR", "FA_AMA2", "PP_AND_FA", "PP_NAND_FA"].iter().map(|cell| format!("MACRO {cell}\n  SIZE 2 BY 3 ;\nEND {cell}\n")).collect();
    std::fs::write(&lef, macros).unwrap();
    std::fs::write(base.join("slice.spice"), netlist).unwrap();
    let options = Options {
        cell: Some(cell.to_string()),
        netlist: base.join("slice.spice"),
        header,
        out: base.join("out"),
        lef: Some(lef.clone()),
        kit: Some(kit),
        kit_lef: kit_lef(),
        mirror: None,
        mirror_lef: (cell == "FA_AMA2").then_some(lef),
        workers: 1,
    };
    (base, options)
}

const AMA2_NETLIST: &str = ".subckt FA_AMA2 A X Y CI S CO VDD VSS\n.ends\n";
const PP_NETLIST: &str = ".subckt PP_AND_FA A B CI SI SD CO SO VDD VSS\n.ends\n";

#[test]
fn a_missing_slice_netlist_is_named() {
    let (base, mut options) = scratch("no_netlist", "FA_MIRROR", "");
    options.netlist = base.join("absent.spice");
    let error = compare::prepare(&options).err().unwrap();
    assert!(error.starts_with(&format!("cannot read the netlist {}", base.join("absent.spice").display())), "{error}");
}

#[test]
fn an_unknown_cell_fails() {
    let (_, options) = scratch("unknown_cell", "FA_AMA1", ".subckt FA_AMA1 A X Y CI S CO VDD VSS\n.ends\n");
    let error = compare::prepare(&options).err().unwrap();
    assert!(error.starts_with("slicechar compare knows no cell FA_AMA1;"), "{error}");

    // by the netlist's one subcircuit too
    let (_, mut options) = scratch("unknown_subcircuit", "HA", ".subckt HA X Y S CO VDD VSS\n.ends\n");
    options.cell = None;
    let error = compare::prepare(&options).err().unwrap();
    assert!(error.starts_with("slicechar compare knows no cell HA;"), "{error}");
}

#[test]
fn a_missing_mirror_netlist_or_lef_fails() {
    let (base, mut options) = scratch("no_mirror", "FA_AMA2", AMA2_NETLIST);
    options.mirror = Some(base.join("absent_mirror.spice"));
    let error = compare::prepare(&options).err().unwrap();
    assert!(error.starts_with(&format!("cannot read the FA_MIRROR netlist {}", base.join("absent_mirror.spice").display())), "{error}");

    // read before FA_MIRROR would be extracted
    options.mirror = None;
    options.mirror_lef = Some(base.join("absent.lef"));
    let error = compare::prepare(&options).err().unwrap();
    assert!(error.starts_with(&format!("cannot read the FA_MIRROR LEF {}", base.join("absent.lef").display())), "{error}");

    // a mirror netlist that does not hold FA_MIRROR
    let (base, mut options) = scratch("wrong_mirror", "FA_AMA2", AMA2_NETLIST);
    std::fs::write(base.join("mirror.spice"), AMA2_NETLIST).unwrap();
    options.mirror = Some(base.join("mirror.spice"));
    let error = compare::prepare(&options).err().unwrap();
    assert_eq!(error, format!("the netlist {} holds no subcircuit FA_MIRROR", base.join("mirror.spice").display()));
}

#[test]
fn mirror_flags_on_another_kind_fail() {
    let (base, mut options) = scratch("mirror_flag", "PP_AND_FA", PP_NETLIST);
    options.mirror = Some(base.join("slice.spice"));
    let error = compare::prepare(&options).err().unwrap();
    assert_eq!(error, "PP_AND_FA is not compared with FA_MIRROR, so --mirror and --mirror-lef do not apply");
}

#[test]
fn each_kind_writes_its_adders() {
    let (base, mut options) = scratch("ama2_adders", "FA_AMA2", AMA2_NETLIST);
    std::fs::write(base.join("mirror.spice"), ".subckt FA_MIRROR A X Y CI S CO VDD VSS\n.ends\n").unwrap();
    options.mirror = Some(base.join("mirror.spice"));
    let prepared = compare::prepare(&options).unwrap();
    let names: Vec<&str> = prepared.adders.iter().map(|adder| adder.name).collect();
    assert_eq!(names, ["slice", "kit", "mirror"]);
    let areas: Vec<f64> = prepared.adders.iter().map(|adder| adder.area).collect();
    assert_eq!((areas[0], areas[2]), (6.0, 6.0));
    assert!((areas[1] - (2.0 * 3.84 + 3.0 * 1.92) * 3.78).abs() < 1e-9, "{areas:?}");
    let mirror = std::fs::read_to_string(&prepared.adders[2].path).unwrap();
    assert!(mirror.contains("xslice VSS X Y CI S CO VDD VSS FA_MIRROR\n"), "{mirror}");
    assert_eq!(prepared.adders[0].function.name, "approximate mirror adder 2");
    assert_eq!(prepared.adders[2].function.name, "full adder");

    let (base, options) = scratch("pp_adders", "PP_AND_FA", PP_NETLIST);
    let prepared = compare::prepare(&options).unwrap();
    assert_eq!(prepared.adders.len(), 2);
    let kit = std::fs::read_to_string(&prepared.adders[1].path).unwrap();
    for cell in ["sg13g2_xor2_1", "sg13g2_nand2_1", "sg13g2_and2_1"] {
        assert!(kit.contains(&format!(".include \"{}\"\n", base.join("kit").join(format!("{cell}.spice")).display())), "{kit}");
    }
    assert!(kit.contains("xkit A B SI CI SO CO VDD VSS kit_and_adder\n"), "{kit}");
    let slice = std::fs::read_to_string(&prepared.adders[0].path).unwrap();
    assert!(slice.contains("xslice A B CI SI VSS CO SO VDD VSS PP_AND_FA\n"), "{slice}");
}
