//! slicegen: draws the tunedslice slices from spec/template.toml and spec/sizes.toml into GDS and LEF,
//! and the 4x4 array of each slice that has one, with its CDL and Verilog.

mod arrays;
mod draw;
mod frame;
mod lefview;
mod mos;
mod sizing;
mod slices;
mod tech;
mod template;
#[cfg(test)]
mod testing;

use geom::{gds, lef, Library};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: slicegen views [--template spec/template.toml] [--sizes spec/sizes.toml] [--out build] [--cell NAME] [--no-arrays]\n       slicegen widths [--template spec/template.toml] [--sizes spec/sizes.toml]\n       slicegen vectors ARRAY\n       slicegen steps ARRAY\n       slicegen flat ARRAY --out FILE [--template spec/template.toml] [--sizes spec/sizes.toml]";

/// The slices that slicegen draws, in the order it writes them.
const CELLS: [&str; 4] = ["FA_MIRROR", "FA_AMA2", "PP_AND_FA", "PP_NAND_FA"];

fn draw_slice<'a>(name: &str, template: &'a template::Template, sizes: &sizing::All) -> Result<draw::Slice<'a>, String> {
    match name {
        "FA_MIRROR" => slices::fa_mirror::draw(template, &sizes.fa_mirror),
        "FA_AMA2" => slices::fa_ama2::draw(template, &sizes.fa_ama2),
        "PP_AND_FA" => slices::pp_fa::draw(template, sizes, slices::pp_fa::Variant::And),
        "PP_NAND_FA" => slices::pp_fa::draw(template, sizes, slices::pp_fa::Variant::Nand),
        other => Err(format!("no slice is named {other}; slicegen draws {}", CELLS.join(", "))),
    }
}

fn views(template_path: &Path, sizes_path: &Path, out: &Path, only: Option<&str>, with_arrays: bool) -> Result<(), String> {
    let template = template::read(template_path)?;
    let sizes = sizing::read(sizes_path)?;
    if let Some(name) = only.filter(|name| !CELLS.contains(name)) {
        return Err(format!("no slice is named {name}; slicegen draws {}", CELLS.join(", ")));
    }
    clear_arrays(out)?;
    let mut slices = Vec::new();
    for name in CELLS.iter().filter(|name| only.is_none_or(|only| only == **name)) {
        slices.push(draw_slice(name, &template, &sizes)?);
    }
    for slice in &slices {
        slice.check_wiring()?;
        let name = &slice.cell.name;
        let mut library = Library::new(name);
        library.cells.push(slice.cell.clone());
        gds::write(&library, &out.join("gds").join(format!("{name}.gds")))?;
        let text = lef::to_text(&[lefview::abstract_of(slice)], "slicegen from spec/template.toml")?;
        let path = out.join("lef").join(format!("{name}.lef"));
        std::fs::create_dir_all(path.parent().unwrap()).map_err(|error| format!("cannot make {}: {error}", path.display()))?;
        std::fs::write(&path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))?;
        println!("wrote {name}");
    }
    if with_arrays {
        for slice in &slices {
            if let Some(kind) = arrays::kind_of(&slice.cell.name) {
                write_array(kind, slice, out)?;
            }
        }
    }
    Ok(())
}

/// Every array's views under `out` are removed before any is written, so that a run that draws no
/// arrays, or stops on one, leaves no array of an earlier run to be judged.
fn clear_arrays(out: &Path) -> Result<(), String> {
    for kind in arrays::KINDS.iter() {
        let name = kind.array_name();
        for path in [out.join("gds").join(format!("{name}.gds")), out.join("lef").join(format!("{name}.lef")), out.join("cells").join(format!("{name}.cdl")), out.join("cells").join(format!("{name}.v"))] {
            match std::fs::remove_file(&path) {
                Ok(()) => {}
                Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
                Err(error) => return Err(format!("cannot remove {}: {error}", path.display())),
            }
        }
    }
    Ok(())
}

fn write_text(path: &Path, text: &str) -> Result<(), String> {
    std::fs::create_dir_all(path.parent().unwrap()).map_err(|error| format!("cannot make {}: {error}", path.display()))?;
    std::fs::write(path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))
}

/// The array's GDS and LEF beside the slices', and its CDL and Verilog under cells/.
fn write_array(kind: arrays::Kind, slice: &draw::Slice, out: &Path) -> Result<(), String> {
    let circuit = arrays::circuit::build(kind);
    let drawn = arrays::layout::draw(&circuit, slice)?;
    let name = &circuit.name;
    gds::write(&drawn.library, &out.join("gds").join(format!("{name}.gds")))?;
    let text = lef::to_text(&[arrays::layout::abstract_of(&drawn)?], "slicegen from spec/template.toml")?;
    write_text(&out.join("lef").join(format!("{name}.lef")), &text)?;
    write_text(&out.join("cells").join(format!("{name}.cdl")), &arrays::writers::cdl(&circuit))?;
    write_text(&out.join("cells").join(format!("{name}.v")), &arrays::writers::verilog(&circuit))?;
    println!("wrote {name}");
    Ok(())
}

fn array_kind(name: &str) -> Result<arrays::Kind, String> {
    arrays::kind_of_array(name).ok_or_else(|| {
        let known: Vec<String> = arrays::KINDS.iter().map(|kind| kind.array_name()).collect();
        format!("{name} is no array; the arrays are {}", known.join(", "))
    })
}

/// The array's vector list for signoff/tunedslice.toml, from the logic model.
fn vectors(name: &str) -> Result<(), String> {
    let circuit = arrays::circuit::build(array_kind(name)?);
    let rows = arrays::logic::generate(&circuit)?;
    let coverage = arrays::logic::check(&circuit, &rows)?;
    let depths: Vec<String> = coverage.depths.iter().map(|depth| depth.to_string()).collect();
    println!("# {name}: {} vectors; slice delays on the deepest path of each change after the first: {}", rows.len(), depths.join(" "));
    print!("{}", arrays::logic::toml_list(&rows));
    Ok(())
}

/// The states of the array's settling bench, one a line: T (timed) or S (set up), the inputs, then
/// after => the outputs that the logic model gives.
fn steps(name: &str) -> Result<(), String> {
    let circuit = arrays::circuit::build(array_kind(name)?);
    for step in arrays::logic::steps(&circuit)? {
        let words = |levels: &[(String, bool)]| levels.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ");
        println!("{} {} => {}", if step.timed { "T" } else { "S" }, words(&step.inputs), words(&step.outputs));
    }
    Ok(())
}

/// Every rectangle of the drawn array, flattened by geom, one a line: layer, datatype, x0 y0 x1 y1 in nm.
fn flat(name: &str, template_path: &Path, sizes_path: &Path, out: &Path) -> Result<(), String> {
    let kind = array_kind(name)?;
    let template = template::read(template_path)?;
    let sizes = sizing::read(sizes_path)?;
    let slice = draw_slice(kind.slice, &template, &sizes)?;
    let drawn = arrays::layout::draw(&arrays::circuit::build(kind), &slice)?;
    let lines: Vec<String> = drawn.library.flat_rects(name)?.iter().map(|rect| format!("{} {} {} {} {} {}", rect.layer.number, rect.layer.datatype, rect.x0, rect.y0, rect.x1, rect.y1)).collect();
    write_text(out, &(lines.join("\n") + "\n"))
}

fn widths(template_path: &Path, sizes_path: &Path) -> Result<(), String> {
    let template = template::read(template_path)?;
    let sizes = sizing::read(sizes_path)?;
    print!("{}", slices::pp_and_fa::table(&template, &sizes.fa_mirror)?);
    Ok(())
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let mut template = PathBuf::from("spec/template.toml");
    let mut sizes = None;
    let mut out = None;
    let mut only = None;
    let mut with_arrays = true;
    let Some(command) = arguments.first() else {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    };
    let mut rest = arguments[1..].iter().peekable();
    let target = match rest.peek() {
        Some(word) if !word.starts_with("--") => rest.next().cloned(),
        _ => None,
    };
    while let Some(flag) = rest.next() {
        if flag == "--no-arrays" {
            with_arrays = false;
            continue;
        }
        let value = rest.next();
        match (flag.as_str(), value) {
            ("--template", Some(value)) => template = PathBuf::from(value),
            ("--sizes", Some(value)) => sizes = Some(PathBuf::from(value)),
            ("--out", Some(value)) => out = Some(PathBuf::from(value)),
            ("--cell", Some(value)) => only = Some(value.clone()),
            _ => {
                eprintln!("{USAGE}");
                return ExitCode::from(2);
            }
        }
    }
    let result = match command.as_str() {
        "views" if target.is_none() => views(&template, sizes.as_deref().unwrap_or(Path::new("spec/sizes.toml")), out.as_deref().unwrap_or(Path::new("build")), only.as_deref(), with_arrays),
        "widths" if with_arrays && out.is_none() && target.is_none() && only.is_none() => widths(&template, sizes.as_deref().unwrap_or(Path::new("spec/sizes.toml"))),
        "vectors" if with_arrays && out.is_none() && sizes.is_none() && only.is_none() => match &target {
            Some(name) => vectors(name),
            None => Err(USAGE.to_string()),
        },
        "steps" if with_arrays && out.is_none() && sizes.is_none() && only.is_none() => match &target {
            Some(name) => steps(name),
            None => Err(USAGE.to_string()),
        },
        "flat" if with_arrays && only.is_none() => match (&target, &out) {
            (Some(name), Some(file)) => flat(name, &template, sizes.as_deref().unwrap_or(Path::new("spec/sizes.toml")), file),
            _ => Err(USAGE.to_string()),
        },
        _ => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("slicegen: {error}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_views_of_every_array_are_cleared_and_others_are_kept() {
        let out = std::env::temp_dir().join(format!("slicegen_clear_{}", std::process::id()));
        let names: Vec<String> = arrays::KINDS.iter().map(|kind| kind.array_name()).collect();
        let mut made = Vec::new();
        for name in &names {
            for (folder, suffix) in [("gds", "gds"), ("lef", "lef"), ("cells", "cdl"), ("cells", "v")] {
                made.push(out.join(folder).join(format!("{name}.{suffix}")));
            }
        }
        let slice = out.join("gds").join("FA_MIRROR.gds");
        for path in made.iter().chain([&slice]) {
            write_text(path, "x").unwrap();
        }
        clear_arrays(&out).unwrap();
        assert!(made.iter().all(|path| !path.exists()), "an array view is left");
        assert!(slice.exists(), "a slice's view was removed");
        clear_arrays(&out).unwrap();
        std::fs::remove_dir_all(&out).unwrap();
    }

    #[test]
    fn every_slice_draws_the_port_plan_of_its_family() {
        let template = testing::committed();
        let sizes = sizing::parse_all(testing::SIZES).unwrap();
        for name in CELLS {
            let plan = template.plan_of(name).unwrap_or_else(|| panic!("no family of the template holds {name}"));
            let slice = draw_slice(name, &template, &sizes).unwrap();
            assert_eq!(slice.width, plan.width, "{name}");
            testing::follows_plan(&slice, plan).unwrap_or_else(|error| panic!("{error}"));
        }
    }

    #[test]
    fn every_slice_is_in_one_family_of_the_template_and_of_its_array() {
        let template = testing::committed();
        for name in CELLS {
            let families: Vec<&str> = template.ports.iter().filter(|plan| plan.cells.iter().any(|cell| cell == name)).map(|plan| plan.family.as_str()).collect();
            assert_eq!(families.len(), 1, "{name} is in {families:?}");
            let family = match families[0] {
                "ripple_carry" => arrays::Family::Ripple,
                "partial_product" => arrays::Family::PartialProduct,
                other => panic!("{name} is in the family {other}, which no array kind has"),
            };
            assert_eq!(arrays::kind_of(name).map(|kind| kind.family), Some(family), "{name}");
        }
        for cell in template.ports.iter().flat_map(|plan| &plan.cells) {
            assert!(CELLS.contains(&cell.as_str()), "the template's cell {cell} is not drawn");
        }
    }
}
