use crate::draw::Slice;
use crate::sizing::Pair;
use crate::tech::*;
use crate::template::{self, PortPlan, Template};
use geom::lef::Use;
use geom::{Coord, Rect};

pub const COMMITTED: &str = include_str!("../../../spec/template.toml");
pub const SIZES: &str = include_str!("../../../spec/sizes.toml");

pub fn committed() -> Template {
    template::parse(COMMITTED).unwrap()
}

/// The committed template text with one key set to a length.
pub fn with(key: &str, value: Coord) -> String {
    let line = COMMITTED.lines().find(|line| line.starts_with(&format!("{key} = "))).expect("the committed template has the key");
    COMMITTED.replace(line, &format!("{key} = {}", geom::um(value)))
}

/// A drawn slice, refused where its wiring check fails.
pub fn checked(drawn: Result<Slice<'_>, String>) -> Result<Slice<'_>, String> {
    let slice = drawn?;
    slice.check_wiring()?;
    Ok(slice)
}

/// The slice's LEF, as slicegen writes it from the committed template.
pub fn lef(slice: &Slice) -> String {
    geom::lef::to_text(&[crate::lefview::abstract_of(slice)], "slicegen from spec/template.toml").unwrap()
}

/// The full-height gate columns: one for each pair of NMOS and PMOS devices.
pub fn gate_columns(slice: &Slice) -> usize {
    let template = slice.template;
    let span = template.row_height - template.pmos_from_middle - template.nmos_from_edge + 2 * GAT_C;
    slice.cell.rects.iter().filter(|rect| rect.layer == GATPOLY && rect.x1 - rect.x0 == GAT_A && rect.y1 - rect.y0 == span).count()
}

pub fn set(pair: &mut Pair, side: &str, value: Coord) {
    match side {
        "nmos" => pair.nmos = value,
        "pmos" => pair.pmos = value,
        other => panic!("no side {other}"),
    }
}

/// Each group's NMOS, then its PMOS, at its least and greatest width and one grid step past each.
/// `draw` gives the slice's result with the group of that index at that width; the limits must draw,
/// and a width past them must be refused with its key first, such as `FA_AMA2.sum_ci.nmos = 0.295 um`
/// for the group `FA_AMA2.sum_ci`.
pub fn widths_past_their_limits(groups: &[String], mut draw: impl FnMut(usize, &str, Coord) -> Result<(), String>) {
    // a contacted node needs Cnt.c around one contact (300 nm); the NMOS stops at Cnt.e from the
    // lowest lane's poly contacts, the PMOS where a second contact would meet the lanes' Metal1
    for (index, group) in groups.iter().enumerate() {
        for (side, low, high) in [("nmos", 300, 450), ("pmos", 300, 635)] {
            for (value, draws) in [(low, true), (low - GRID, false), (high, true), (high + GRID, false)] {
                let key = format!("{group}.{side} = {} um", geom::um(value));
                match draw(index, side, value) {
                    Ok(()) => assert!(draws, "{key} must be refused"),
                    Err(error) => assert!(!draws && error.starts_with(&key), "{key}: {error}"),
                }
            }
        }
    }
}

/// The committed template with one track moved to each place on its pitch: tA, tC and tS across the
/// family width, then the named Metal3 tracks up the height. `draw` gives, for a template that
/// parses, each drawing's label and result; a refusal must name the moved track and its place, and
/// some places must draw and some be refused.
pub fn every_track_position(metal3: &[&str], mut draw: impl FnMut(&Template) -> Vec<(String, Result<(), String>)>) {
    let committed = committed();
    let metal2 = (1..committed.arithmetic_width / committed.pitch).flat_map(|step| ["tA", "tC", "tS"].map(|name| (name, "metal2", step * committed.pitch)));
    let metal3 = (1..committed.height / committed.metal3_pitch).flat_map(|step| metal3.iter().map(move |name| (*name, "metal3", step * committed.metal3_pitch)));
    let (mut drawn, mut refused) = (0, 0);
    for (name, layer, value) in metal2.chain(metal3).collect::<Vec<_>>() {
        let Ok(template) = template::parse(&with(name, value)) else { continue };
        let key = format!("{layer}.{name} = {} um", geom::um(value));
        for (label, result) in draw(&template) {
            match result {
                Ok(()) => drawn += 1,
                Err(error) => {
                    assert!(error.contains(&key), "{key}, {label}: {error}");
                    refused += 1;
                }
            }
        }
    }
    assert!(drawn > 0 && refused > 0, "{drawn} drawn, {refused} refused");
}

/// The slice with its VSS strap, the one Metal2 wire of VSS taller than a row, removed must fail its
/// wiring check with VSS in two pieces.
pub fn refused_without_its_vss_strap(mut slice: Slice, name: &str) {
    let row_height = slice.template.row_height;
    let strap: Vec<Rect> = slice.wires.iter().filter(|wire| wire.net == "VSS" && wire.rect.layer == METAL2 && wire.rect.y1 - wire.rect.y0 > row_height).map(|wire| wire.rect).collect();
    assert_eq!(strap.len(), 1);
    slice.wires.retain(|wire| wire.rect != strap[0]);
    slice.cell.rects.retain(|rect| *rect != strap[0]);
    let error = slice.check_wiring().unwrap_err();
    assert!(error.starts_with(&format!("{name}: the wiring of VSS falls into 2 pieces")), "{error}");
}

/// The signal pin shapes that the plan gives a slice of its family, by port: on the top and bottom
/// edges a Metal2 shape centred on each track, on the left and right edges a Metal3 one, each of the
/// template's pin width and depth.
pub fn planned_pins(plan: &PortPlan, template: &Template) -> Vec<(String, Rect)> {
    let (width, height) = (plan.width, template.height);
    let (metal2_half, metal2_depth) = (template.metal2_pin_width / 2, template.metal2_pin_depth);
    let (metal3_half, metal3_depth) = (template.metal3_pin_width / 2, template.metal3_pin_depth);
    let mut pins = Vec::new();
    for port in &plan.top {
        pins.push((port.port.clone(), Rect::new(METAL2, port.at - metal2_half, height - metal2_depth, port.at + metal2_half, height)));
    }
    for port in &plan.bottom {
        pins.push((port.port.clone(), Rect::new(METAL2, port.at - metal2_half, 0, port.at + metal2_half, metal2_depth)));
    }
    for port in &plan.left {
        pins.push((port.port.clone(), Rect::new(METAL3, 0, port.at - metal3_half, metal3_depth, port.at + metal3_half)));
    }
    for port in &plan.right {
        pins.push((port.port.clone(), Rect::new(METAL3, width - metal3_depth, port.at - metal3_half, width, port.at + metal3_half)));
    }
    pins.sort();
    pins
}

/// Every signal pin shape of the slice, by port.
pub fn signal_pins(slice: &Slice) -> Vec<(String, Rect)> {
    let mut pins: Vec<(String, Rect)> = slice.pins.iter().filter(|pin| pin.usage == Use::Signal).flat_map(|pin| pin.shapes.iter().map(|shape| (pin.name.clone(), *shape))).collect();
    pins.sort();
    pins
}

/// The slice's signal pins against its family's plan: every planned pin drawn, and no other.
pub fn follows_plan(slice: &Slice, plan: &PortPlan) -> Result<(), String> {
    let (planned, drawn) = (planned_pins(plan, slice.template), signal_pins(slice));
    let missing: Vec<String> = planned.iter().filter(|pin| !drawn.contains(pin)).map(|(port, shape)| format!("{port} at {shape:?}")).collect();
    let unplanned: Vec<String> = drawn.iter().filter(|pin| !planned.contains(pin)).map(|(port, shape)| format!("{port} at {shape:?}")).collect();
    if planned != drawn {
        return Err(format!("{} against ports.{}: missing {missing:?}, unplanned {unplanned:?}, {} planned and {} drawn", slice.cell.name, plan.family, planned.len(), drawn.len()));
    }
    Ok(())
}

mod tests {
    use super::*;

    #[test]
    #[should_panic(expected = "FA_AMA2.sum_ci.nmos = 0.295 um must be refused")]
    fn a_width_past_its_limit_that_draws_fails() {
        widths_past_their_limits(&["FA_AMA2.sum_ci".to_string()], |_, _, _| Ok(()));
    }

    #[test]
    #[should_panic(expected = "FA_AMA2.sum_ci.nmos = 0.295 um: FA_AMA2.sum_ci.pmos = 0.295 um")]
    fn a_refusal_by_another_key_fails() {
        widths_past_their_limits(&["FA_AMA2.sum_ci".to_string()], |_, _, value| if (300..=450).contains(&value) { Ok(()) } else { Err(format!("FA_AMA2.sum_ci.pmos = {} um", geom::um(value))) });
    }

    #[test]
    #[should_panic(expected = "0 refused")]
    fn track_positions_that_all_draw_fail() {
        every_track_position(&["yC"], |_| vec![("every".to_string(), Ok(()))]);
    }

    #[test]
    #[should_panic(expected = "metal2.tA = 0.48 um, every: refused")]
    fn a_track_refused_without_its_name_fails() {
        every_track_position(&["yC"], |_| vec![("every".to_string(), Err("refused".to_string()))]);
    }

    fn mirror(template: &Template) -> Slice<'_> {
        crate::slices::fa_mirror::draw(template, &crate::sizing::parse(SIZES).unwrap()).unwrap()
    }

    #[test]
    fn a_slice_off_its_plan_fails() {
        let template = committed();
        let plan = template.plan_of("FA_MIRROR").unwrap();
        follows_plan(&mirror(&template), plan).unwrap();
        // a pin one pitch off its track
        let mut slice = mirror(&template);
        let s = slice.pins.iter_mut().find(|pin| pin.name == "S").unwrap();
        s.shapes[0].x0 += template.pitch;
        s.shapes[0].x1 += template.pitch;
        let error = follows_plan(&slice, plan).unwrap_err();
        assert!(error.contains("missing [\"S at") && error.contains("unplanned [\"S at"), "{error}");
        // a pin of the plan left out
        let mut slice = mirror(&template);
        slice.pins.retain(|pin| pin.name != "CO");
        assert!(follows_plan(&slice, plan).unwrap_err().contains("missing [\"CO at"));
        // a planned shape twice
        let mut slice = mirror(&template);
        let ci = slice.pins.iter_mut().find(|pin| pin.name == "CI").unwrap();
        ci.shapes.push(ci.shapes[0]);
        assert!(follows_plan(&slice, plan).unwrap_err().contains("8 planned and 9 drawn"));
        // a pin renamed
        let mut slice = mirror(&template);
        slice.pins.iter_mut().find(|pin| pin.name == "Y").unwrap().name = "X".into();
        assert!(follows_plan(&slice, plan).is_err());
        // the other family's plan
        assert!(follows_plan(&mirror(&template), template.plan_of("PP_AND_FA").unwrap()).is_err());
    }
}
