//! Areas from the LEF views, and the inputs of the comparison that must be there.

use slicechar::compare::{self, Options};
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

#[test]
fn the_kit_adder_covers_50_80_um2() {
    let path = kit_lef();
    let area = lef::kit_area(&std::fs::read_to_string(&path).unwrap(), &path).unwrap();
    assert_eq!(format!("{area:.2}"), "50.80");
    assert!((area - (2.0 * 3.84 * 3.78 + 3.0 * 1.92 * 3.78)).abs() < 1e-9);
}

#[test]
fn a_garbled_or_missing_kit_size_fails() {
    let path = kit_lef();
    let text = std::fs::read_to_string(&path).unwrap();
    let start = text.find("MACRO sg13g2_nand2_1\n").unwrap();
    let line = start + text[start..].find("  SIZE 1.92 BY 3.78 ;\n").unwrap();

    let garbled = format!("{}  SIZE 1.92 BY ;\n{}", &text[..line], &text[line + "  SIZE 1.92 BY 3.78 ;\n".len()..]);
    let error = lef::kit_area(&garbled, &path).unwrap_err();
    assert!(error.ends_with("the SIZE line of macro sg13g2_nand2_1 is garbled: 'SIZE 1.92 BY ;'"), "{error}");

    let missing = format!("{}{}", &text[..line], &text[line + "  SIZE 1.92 BY 3.78 ;\n".len()..]);
    let error = lef::kit_area(&missing, &path).unwrap_err();
    assert!(error.ends_with("no SIZE line for macro sg13g2_nand2_1"), "{error}");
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

#[test]
fn a_missing_kit_netlist_is_named() {
    let kit = folder("one_missing");
    std::fs::write(kit.join("sg13g2_xor2_1.spice"), XOR).unwrap();
    let error = compare::kit_netlists(&kit).unwrap_err();
    assert_eq!(error, format!("the kit netlist {} is missing", kit.join("sg13g2_nand2_1.spice").display()));
    std::fs::write(kit.join("sg13g2_nand2_1.spice"), NAND).unwrap();
    assert_eq!(compare::kit_netlists(&kit).unwrap().len(), 2);
}

#[test]
fn kit_ports_in_another_order_fail() {
    let kit = folder("reordered");
    std::fs::write(kit.join("sg13g2_xor2_1.spice"), XOR).unwrap();
    std::fs::write(kit.join("sg13g2_nand2_1.spice"), NAND.replace("Y A B", "A B Y")).unwrap();
    let error = compare::kit_netlists(&kit).unwrap_err();
    assert!(error.ends_with("gives sg13g2_nand2_1 the ports A B Y VDD VSS, but the reference adder is written for Y A B VDD VSS"), "{error}");
}

#[test]
fn a_missing_slice_netlist_is_named() {
    let base = folder("no_netlist");
    let header = base.join("header.spice");
    std::fs::write(&header, ".temp 25\n.param vdd=1.2\n").unwrap();
    let options = Options {
        cell: Some("FA_MIRROR".to_string()),
        netlist: base.join("absent.spice"),
        header,
        out: base.join("out"),
        lef: None,
        kit: Some(base.clone()),
        kit_lef: kit_lef(),
        workers: 1,
    };
    let error = compare::prepare(&options).err().unwrap();
    assert!(error.starts_with(&format!("cannot read the netlist {}", base.join("absent.spice").display())), "{error}");
}
