//! The walk and ripple decks on stub adders of ideal switches and known capacitors, whose supply
//! and input energies and delays follow from their capacitors and resistances. These tests run
//! ngspice.

use slicechar::bench::{self, Setup, Timestep};
use slicechar::function::{Function, AMA2, AND_FULL_ADDER, FULL_ADDER, NAND_FULL_ADDER};
use slicechar::runner::{self, Deck, Job};
use std::path::{Path, PathBuf};

/// ngspice runs of one test at a time, since the machine is shared.
static NGSPICE: std::sync::Mutex<()> = std::sync::Mutex::new(());

const VDD: f64 = 1.2;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/slicechar").join(name)
}

/// A scratch folder with a header at 1.2 V.
fn folder(name: &str) -> (PathBuf, PathBuf) {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("slicechar").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let header = folder.join("header.spice");
    std::fs::write(&header, format!(".temp 25\n.param vdd={VDD}\n")).unwrap();
    (folder, header)
}

fn job(name: &str, stub: &str, function: &Function, deck: fn(&Setup) -> String, timestep: Timestep) -> Job {
    let (folder, header) = folder(name);
    let adder = case(stub);
    let setup = Setup { title: name, header: &header, adder: &adder, function, vdd: VDD, timestep };
    Job::new(name, Deck::Text(deck(&setup)), &folder.join("run"))
}

fn walk_as(name: &str, stub: &str, function: &Function, timestep: Timestep) -> Result<bench::Walk, String> {
    let job = job(name, stub, function, bench::walk_deck, timestep);
    bench::walk_outcome(&job, runner::run(&job), VDD, function)
}

fn walk(name: &str, stub: &str, timestep: Timestep) -> Result<bench::Walk, String> {
    walk_as(name, stub, &FULL_ADDER, timestep)
}

fn ripple_job(name: &str, stub: &str) -> Job {
    job(name, stub, &FULL_ADDER, bench::ripple_deck, Timestep::Free)
}

fn near(value: f64, expected: f64, share: f64) -> bool {
    (value - expected).abs() <= share * expected.abs()
}

/// ln 2 times the pull resistance times the 5 fF inside the stub and the 5 fF load.
const RISE_PS: f64 = std::f64::consts::LN_2 * 20e3 * 10e-15 * 1e12;
const FALL_PS: f64 = std::f64::consts::LN_2 * 10e3 * 10e-15 * 1e12;

#[test]
fn walk_energy_equals_the_charged_capacitors() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let walk = walk("walk_energy", "stub_adder.spice", Timestep::Free).unwrap();

    // each input rises 4 times (10, 20 and 40 fF), S rises 12 times and CO 6 times (5 + 5 fF each)
    let charged_ff = 4.0 * (10.0 + 20.0 + 40.0) + 12.0 * 10.0 + 6.0 * 10.0;
    let expected = charged_ff * VDD * VDD / 24.0;
    assert!(near(walk.supply_energy_fj, expected, 0.02), "{} fJ per change, {expected} fJ calculated", walk.supply_energy_fj);
}

#[test]
fn walk_delays_equal_the_rc_of_each_direction() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let walk = walk("walk_delays", "stub_adder.spice", Timestep::Free).unwrap();
    assert_eq!(walk.changes.len(), 36);
    for change in &walk.changes {
        let expected = if change.rising { RISE_PS } else { FALL_PS };
        assert!(near(change.delay_ps, expected, 0.02), "{}: {} ps, {expected} ps calculated", change.describe(), change.delay_ps);
    }
    assert!(near(walk.slowest().delay_ps, RISE_PS, 0.02) && walk.slowest().rising);
    assert!(near(walk.fastest().delay_ps, FALL_PS, 0.02) && !walk.fastest().rising);
    assert!(near(walk.mean_ps(), (RISE_PS + FALL_PS) / 2.0, 0.02), "mean {} ps", walk.mean_ps());
}

#[test]
fn free_steps_agree_with_steps_capped_at_1_ps() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let free = walk("walk_free", "stub_adder.spice", Timestep::Free).unwrap();
    let capped = walk("walk_capped", "stub_adder.spice", Timestep::Capped).unwrap();
    for (one, other) in free.changes.iter().zip(&capped.changes) {
        assert_eq!((one.step, one.output, one.rising), (other.step, other.output, other.rising));
        assert!(near(one.delay_ps, other.delay_ps, 0.02), "{}: free {} ps, capped {} ps", one.describe(), one.delay_ps, other.delay_ps);
    }
}

#[test]
fn a_wrong_carry_fails_naming_its_step() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let error = walk("walk_wrong", "stub_wrong_carry.spice", Timestep::Free).unwrap_err();
    assert!(error.starts_with("deck walk_wrong: wrong outputs of the full adder: after step "), "{error}");
    assert!(error.contains("after step 4 (CI rising from X=0 Y=1 CI=0), CO is 0.000 V where 1 is expected"), "{error}");
    assert!(error.contains("\ndeck walk_wrong: the measure t04_co, "), "{error}");
}

#[test]
fn ripple_delays_and_energy() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let job = ripple_job("ripple", "stub_adder.spice");
    let ripple = bench::ripple_outcome(&job, runner::run(&job), VDD).unwrap();

    // three carries with the stub's 5 fF, and CO3 with 5 fF more
    let stages = 3.0 * 5.0 + 10.0;
    let (rise, fall) = (std::f64::consts::LN_2 * 20e3 * stages * 1e-3, std::f64::consts::LN_2 * 10e3 * stages * 1e-3);
    assert!(near(ripple.rise_ps, rise, 0.02), "rise {} ps, {rise} ps calculated", ripple.rise_ps);
    assert!(near(ripple.fall_ps, fall, 0.02), "fall {} ps, {fall} ps calculated", ripple.fall_ps);

    // the rising edge charges four 40 fF CI capacitors and the carries, the falling one the four sums
    let expected = (4.0 * 40.0 + stages + 4.0 * 10.0) * VDD * VDD / 2.0;
    assert!(near(ripple.supply_energy_fj, expected, 0.02), "{} fJ per edge, {expected} fJ calculated", ripple.supply_energy_fj);
}

/// Input changes of the walk that charge each pin: X, Y and CI each rise 4 times.
const PINS_FF: f64 = 4.0 * (3.0 + 4.0 + 6.0);

#[test]
fn walk_input_energy_equals_the_pin_capacitors() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let pins = walk("walk_pins", "stub_adder_pins.spice", Timestep::Free).unwrap();

    let input = PINS_FF * VDD * VDD / 24.0;
    assert!(near(pins.input_energy_fj, input, 0.02), "{} fJ per change from the inputs, {input} fJ calculated", pins.input_energy_fj);

    // the ideal sources charge the pins, so the supply's share is that of the stub without pins
    let supply = (4.0 * (10.0 + 20.0 + 40.0) + 12.0 * 10.0 + 6.0 * 10.0) * VDD * VDD / 24.0;
    assert!(near(pins.supply_energy_fj, supply, 0.02), "{} fJ per change from the supply, {supply} fJ calculated", pins.supply_energy_fj);
    assert_eq!(pins.energy_fj(), pins.supply_energy_fj + pins.input_energy_fj);

    let without = walk("walk_no_pins", "stub_adder.spice", Timestep::Free).unwrap();
    assert_eq!(without.input_energy_fj, 0.0);
    assert!(near(pins.supply_energy_fj, without.supply_energy_fj, 0.001), "{} fJ with pins, {} fJ without", pins.supply_energy_fj, without.supply_energy_fj);
}

#[test]
fn ripple_counts_the_charge_of_ci0() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let job = ripple_job("ripple_pins", "stub_adder_pins.spice");
    let ripple = bench::ripple_outcome(&job, runner::run(&job), VDD).unwrap();

    // CI0's 6 fF pin once per two edges; the pins of CI1 to CI3 load the carries, which the supply charges
    let input = 6.0 * VDD * VDD / 2.0;
    assert!(near(ripple.input_energy_fj, input, 0.02), "{} fJ per edge from CI0, {input} fJ calculated", ripple.input_energy_fj);
    let stages = 3.0 * (5.0 + 6.0) + 10.0;
    let supply = (4.0 * 40.0 + stages + 4.0 * 10.0) * VDD * VDD / 2.0;
    assert!(near(ripple.supply_energy_fj, supply, 0.02), "{} fJ per edge from the supply, {supply} fJ calculated", ripple.supply_energy_fj);
    assert_eq!(ripple.energy_fj(), ripple.supply_energy_fj + ripple.input_energy_fj);

    let (rise, fall) = (std::f64::consts::LN_2 * 20e3 * stages * 1e-3, std::f64::consts::LN_2 * 10e3 * stages * 1e-3);
    assert!(near(ripple.rise_ps, rise, 0.02), "rise {} ps, {rise} ps calculated", ripple.rise_ps);
    assert!(near(ripple.fall_ps, fall, 0.02), "fall {} ps, {fall} ps calculated", ripple.fall_ps);
}

#[test]
fn an_input_source_that_takes_charge_in_fails() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let error = walk("walk_gives", "stub_pin_gives.spice", Timestep::Free).unwrap_err();
    assert!(error.starts_with("deck walk_gives: step 1 (CI rising from X=0 Y=0 CI=0), the input source took in 3.6"), "{error}");

    let job = ripple_job("ripple_gives", "stub_pin_gives.spice");
    let error = bench::ripple_outcome(&job, runner::run(&job), VDD).unwrap_err();
    assert!(error.starts_with("deck ripple_gives: CI0 rising, the input source took in 3.6"), "{error}");
}

/// Every output change of a walk at the RC delay of its direction.
fn delays_match_the_rc(walk: &bench::Walk) {
    for change in &walk.changes {
        let expected = if change.rising { RISE_PS } else { FALL_PS };
        assert!(near(change.delay_ps, expected, 0.02), "{}: {} ps, {expected} ps calculated", change.describe(), change.delay_ps);
    }
}

#[test]
fn ama2_is_checked_against_its_own_function() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let walk = walk_as("ama2", "stub_ama2.spice", &AMA2, Timestep::Free).unwrap();
    // S changes on 5 edges of the cube and CO on the 4 of X, each in both directions
    assert_eq!(walk.changes.len(), 18);
    delays_match_the_rc(&walk);

    // the approximate stub where the exact adder is asked, and the exact stub where AMA2 is asked
    let error = walk_as("ama2_as_exact", "stub_ama2.spice", &FULL_ADDER, Timestep::Free).unwrap_err();
    assert!(error.starts_with("deck ama2_as_exact: wrong outputs of the full adder: after step "), "{error}");
    // X Y CI = 010 is the first state of the walk where the two differ
    assert!(error.contains(": after step 3 (Y rising from X=0 Y=0 CI=0), S is 0.000 V where 1 is expected; "), "{error}");
    let error = walk_as("exact_as_ama2", "stub_adder.spice", &AMA2, Timestep::Free).unwrap_err();
    assert!(error.starts_with("deck exact_as_ama2: wrong outputs of the approximate mirror adder 2: after step 3 (Y rising from X=0 Y=0 CI=0), S is 1.2"), "{error}");
}

#[test]
fn partial_products_are_checked_against_their_own_gate() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    for (stub, right, wrong) in [("stub_pp_and.spice", &AND_FULL_ADDER, &NAND_FULL_ADDER), ("stub_pp_nand.spice", &NAND_FULL_ADDER, &AND_FULL_ADDER)] {
        let name = stub.trim_end_matches(".spice");
        let walk = walk_as(name, stub, right, Timestep::Free).unwrap();
        assert_eq!(walk.changes.len(), 72, "{stub}");
        delays_match_the_rc(&walk);

        let wrong_name = format!("{name}_as_other");
        let error = walk_as(&wrong_name, stub, wrong, Timestep::Free).unwrap_err();
        assert!(error.starts_with(&format!("deck {wrong_name}: wrong outputs of the {}: before the first step, SO is ", wrong.name)), "{error}");
    }
}

#[test]
fn partial_product_energy_equals_the_charged_capacitors() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let walk = walk_as("pp_energy", "stub_pp_and.spice", &AND_FULL_ADDER, Timestep::Free).unwrap();

    // over the 64 steps each input rises 8 times (10, 20, 30 and 40 fF), SO rises 24 times and CO
    // 12 times (5 + 5 fF each); the sources charge the pins of 3, 4, 5 and 6 fF on the same rises
    let supply = (8.0 * (10.0 + 20.0 + 30.0 + 40.0) + 24.0 * 10.0 + 12.0 * 10.0) * VDD * VDD / 64.0;
    let input = 8.0 * (3.0 + 4.0 + 5.0 + 6.0) * VDD * VDD / 64.0;
    assert!(near(walk.supply_energy_fj, supply, 0.02), "{} fJ per change from the supply, {supply} fJ calculated", walk.supply_energy_fj);
    assert!(near(walk.input_energy_fj, input, 0.02), "{} fJ per change from the inputs, {input} fJ calculated", walk.input_energy_fj);
    assert!(near(walk.energy_fj(), supply + input, 0.02));
}
