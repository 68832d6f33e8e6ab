//! slicegen: draws the tunedslice slices from spec/template.toml and spec/sizes.toml into GDS and LEF.

mod draw;
mod frame;
mod lefview;
mod mos;
mod sizing;
mod slices;
mod tech;
mod template;

use geom::{gds, lef, Library};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: slicegen views [--template spec/template.toml] [--sizes spec/sizes.toml] [--out build] [--cell NAME]\n       slicegen widths [--template spec/template.toml] [--sizes spec/sizes.toml]";

/// The slices that slicegen draws, in the order it writes them.
const CELLS: [&str; 4] = ["FA_MIRROR", "FA_AMA2", "PP_AND_FA", "PP_NAND_FA"];

fn views(template_path: &Path, sizes_path: &Path, out: &Path, only: Option<&str>) -> Result<(), String> {
    let template = template::read(template_path)?;
    let sizes = sizing::read(sizes_path)?;
    if let Some(name) = only.filter(|name| !CELLS.contains(name)) {
        return Err(format!("no slice is named {name}; slicegen draws {}", CELLS.join(", ")));
    }
    let mut slices = Vec::new();
    for name in CELLS.iter().filter(|name| only.is_none_or(|only| only == **name)) {
        slices.push(match *name {
            "FA_MIRROR" => slices::fa_mirror::draw(&template, &sizes.fa_mirror)?,
            "FA_AMA2" => slices::fa_ama2::draw(&template, &sizes.fa_ama2)?,
            "PP_AND_FA" => slices::pp_fa::draw(&template, &sizes, slices::pp_fa::Variant::And)?,
            _ => slices::pp_fa::draw(&template, &sizes, slices::pp_fa::Variant::Nand)?,
        });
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
    Ok(())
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
    let Some(command) = arguments.first() else {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    };
    let mut rest = arguments[1..].iter();
    while let Some(flag) = rest.next() {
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
        "views" => views(&template, sizes.as_deref().unwrap_or(Path::new("spec/sizes.toml")), out.as_deref().unwrap_or(Path::new("build")), only.as_deref()),
        "widths" if out.is_none() && only.is_none() => widths(&template, sizes.as_deref().unwrap_or(Path::new("spec/sizes.toml"))),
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
