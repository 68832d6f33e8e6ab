//! Characterisation on a stub full adder of ideal switches and known capacitors, whose delays,
//! slews, energies, pin capacitances and leakage follow from its parts, and characterisation's
//! failures on missing or garbled input. These tests run ngspice.

use slicechar::characterise::{self, Cell, Characterised, Plan, CENTRE, LOADS_PF, SLEWS_NS};
use slicechar::function::{Slice, FULL_ADDER};
use slicechar::liberty;
use slicechar::log;
use slicechar::logic::Sense;
use slicechar::runner;
use std::path::{Path, PathBuf};

/// ngspice runs of one test at a time, since the machine is shared.
static NGSPICE: std::sync::Mutex<()> = std::sync::Mutex::new(());

const VDD: f64 = 1.2;

static STUB: Slice = Slice { name: "stub_states", function: FULL_ADDER, liberty: ["X^Y^CI", "(X&Y)|(CI&(X|Y))"], through: &[] };

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/slicechar").join(name)
}

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("characterise").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn stub_cell() -> Cell {
    let netlist = case("stub_states.spice");
    let text = std::fs::read_to_string(&netlist).unwrap();
    let ports = slicechar::spice::ports(&text, STUB.name, &netlist).unwrap();
    Cell::new(&STUB, netlist, ports, 1.0).unwrap()
}

/// Every deck of the stub at 1.2 V and 25 C, run once for all the tests, and collected into its tables.
fn characterised(_test: &str) -> (Characterised, Vec<runner::Job>) {
    static RUN: std::sync::OnceLock<(Characterised, Vec<runner::Job>)> = std::sync::OnceLock::new();
    RUN.get_or_init(|| run_stub("stub")).clone()
}

fn run_stub(name: &str) -> (Characterised, Vec<runner::Job>) {
    let folder = folder(name);
    let header = folder.join("header.spice");
    std::fs::write(&header, format!(".temp 25\n.param vdd={VDD}\n")).unwrap();
    let cell = stub_cell();
    let jobs = characterise::jobs(&cell, &header, VDD, &folder);
    let list: Vec<runner::Job> = jobs.iter().map(|(job, _)| job.clone()).collect();
    let results = runner::run_all(&list, 4);
    let figures: Vec<(Option<_>, log::Figures)> = jobs.into_iter().zip(results).map(|((_, arc), result)| (arc, result.unwrap())).collect();
    (characterise::collect(&cell, VDD, figures).unwrap(), list)
}

fn near(value: f64, expected: f64, share: f64) -> bool {
    (value - expected).abs() <= share * expected.abs()
}

/// ln 2 times the resistance times the 5 fF of the output and the load, in ns.
fn rc_delay_ns(ohms: f64, load_pf: f64) -> f64 {
    std::f64::consts::LN_2 * ohms * (5e-15 + load_pf * 1e-12) * 1e9
}

/// The pair of X to S, and its arcs by sense.
fn x_to_s(characterised: &Characterised) -> (&characterise::Measured, &characterise::Measured) {
    let (_, arcs) = characterised.pairs.iter().find(|(pair, _)| pair.pin == 2 && pair.output == 0).unwrap();
    let positive = arcs.iter().find(|arc| arc.arc.sense == Sense::Positive).unwrap();
    let negative = arcs.iter().find(|arc| arc.arc.sense == Sense::Negative).unwrap();
    (positive, negative)
}

#[test]
fn each_output_edge_takes_its_own_slowest_state_at_every_point() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let (characterised, _) = characterised("states");
    let (positive, negative) = x_to_s(&characterised);
    // the positive arc holds in Y CI = 00 (state 0) and 11 (state 3); S rises slowest with Y high
    // and falls slowest with Y low, so the slower state comes second for one edge and first for the other
    assert_eq!(positive.arc.states, [0b000, 0b011]);
    assert_eq!(negative.arc.states, [0b001, 0b010]);
    for slew in 0..5 {
        for load in 0..5 {
            let slow = rc_delay_ns(10e3, LOADS_PF[load]);
            let fast = rc_delay_ns(5e3, LOADS_PF[load]);
            assert_eq!(positive.rise.slowest[slew][load], 0b011);
            assert_eq!(positive.fall.slowest[slew][load], 0b000);
            assert_eq!(negative.rise.slowest[slew][load], 0b010);
            assert_eq!(negative.fall.slowest[slew][load], 0b001);
            for edge in [&positive.rise, &positive.fall, &negative.rise, &negative.fall] {
                assert!(near(edge.delay[slew][load], slow, 0.02), "{} ns against {slow} ns at {slew} {load}", edge.delay[slew][load]);
                // the other state's delay, kept beside it, is the fast path's
                let other = edge.states.iter().find(|(state, _)| *state != edge.slowest[slew][load]).unwrap().1[slew][load];
                assert!(near(other, fast, 0.02), "{other} ns against {fast} ns");
                // an RC edge takes ln 4 times RC from 20 to 80 %
                let slew_ns = slow / std::f64::consts::LN_2 * 4f64.ln();
                assert!(near(edge.slew[slew][load], slew_ns, 0.02), "slew {} ns against {slew_ns} ns", edge.slew[slew][load]);
            }
        }
    }
    // the carry arcs: 10 kohm up and 5 kohm down in every state
    let (_, carry) = characterised.pairs.iter().find(|(pair, _)| pair.pin == 0 && pair.output == 1).unwrap();
    assert!(near(carry[0].rise.delay[CENTRE][CENTRE], rc_delay_ns(10e3, LOADS_PF[CENTRE]), 0.02));
    assert!(near(carry[0].fall.delay[CENTRE][CENTRE], rc_delay_ns(5e3, LOADS_PF[CENTRE]), 0.02));
}

#[test]
fn internal_energy_equals_the_charged_capacitors() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let (characterised, _) = characterised("energy");
    let (positive, negative) = x_to_s(&characterised);
    let fj = |farads: f64| farads * VDD * VDD * 1e15;
    for slew in 0..5 {
        for load in 0..5 {
            let pj = |edge: &characterise::Edge| edge.energy[slew][load] * 1e3;
            // X rising with Y = CI: X's 10 fF and S's own 5 fF from the supply, the load left out;
            // X falling gives nothing from the supply
            assert!(near(pj(&positive.rise), fj(15e-15), 0.02), "{} fJ against {} fJ", pj(&positive.rise), fj(15e-15));
            assert!(pj(&positive.fall).abs() < 0.2, "{} fJ", pj(&positive.fall));
            // X rising with Y != CI: S falls and CO rises, X's 10 fF and CO's 5 fF, shared by two outputs;
            // X falling: S rises, its own 5 fF, shared with CO's fall
            assert!(near(pj(&negative.fall), fj(15e-15) / 2.0, 0.02), "{} fJ against {} fJ", pj(&negative.fall), fj(15e-15) / 2.0);
            assert!(near(pj(&negative.rise), fj(5e-15) / 2.0, 0.03), "{} fJ against {} fJ", pj(&negative.rise), fj(5e-15) / 2.0);
        }
    }
}

#[test]
fn pin_capacitance_and_leakage_equal_the_stub_parts() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let (characterised, _) = characterised("statics");
    for (port, rising, falling) in &characterised.statics.pins {
        for value in rising.iter().chain(falling) {
            assert!(near(*value, 0.002, 0.01), "{port}: {value} pF against 2 fF");
        }
        assert_eq!(rising.len(), 4, "{port}: one reading in each side state");
    }
    // 1 nA through 1.2 Gohm at 1.2 V, and a few pA through the open switches
    assert_eq!(characterised.statics.leakage.len(), 8);
    for watts in &characterised.statics.leakage {
        assert!(near(*watts, 1.2e-9, 0.01), "{watts} W against 1.2 nW");
    }
}

#[test]
fn the_written_library_reads_back_with_every_arc() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let (characterised, _) = characterised("library");
    let corner = characterise::Corner { name: "typ_1p20V_25C".to_string(), process: "tt".to_string(), vdd: VDD, temp: 25.0 };
    let text = liberty::library(&corner, std::slice::from_ref(&characterised), "the stub");
    let library = liberty::read(&text).unwrap();
    let cell = library.child("cell", "stub_states").unwrap();
    let sum = cell.child("pin", "S").unwrap();
    // two conditional arcs and the default arc for each of three inputs
    assert_eq!(sum.children("timing").count(), 9);
    assert_eq!(cell.child("pin", "CO").unwrap().children("timing").count(), 3);
    let default_x: Vec<_> = sum.children("timing").filter(|timing| timing.attribute("related_pin") == Some("X") && timing.attribute("when").is_none()).collect();
    assert_eq!(default_x.len(), 1);
    assert_eq!(default_x[0].attribute("timing_sense"), Some("non_unate"));
    let rise = liberty::at_centre(default_x[0].children("cell_rise").next().unwrap()).unwrap();
    assert!(near(rise, rc_delay_ns(10e3, LOADS_PF[CENTRE]), 0.02), "{rise}");
    let power = sum.children("internal_power").find(|group| group.attribute("related_pin") == Some("X") && group.attribute("when") == Some("(Y&CI)|(!Y&!CI)")).unwrap();
    let rise_power = liberty::at_centre(power.children("rise_power").next().unwrap()).unwrap();
    assert!(near(rise_power, 15e-15 * VDD * VDD * 1e12, 0.02), "{rise_power} pJ");
    assert_eq!(library.attribute("slew_lower_threshold_pct_rise"), Some("20"));
    let index: Vec<String> = SLEWS_NS.iter().map(|value| liberty::number(*value)).collect();
    assert!(text.contains(&format!("index_1 (\"{}\")", index.join(", "))));
}

/// The figures of the stub's run of X to S, positive, with one line changed.
fn changed_log(name: &str, change: impl Fn(&str) -> String) -> Result<(), String> {
    let (characterised, jobs) = characterised(name);
    let job = jobs.iter().find(|job| job.name.ends_with("X_S_pos")).unwrap();
    let text = std::fs::read_to_string(runner::log_path(job)).unwrap();
    let figures = log::parse(&job.name, &change(&text))?;
    let (positive, _) = x_to_s(&characterised);
    characterise::measured(&figures, &STUB, &positive.arc, VDD).map(|_| ())
}

#[test]
fn a_missing_empty_or_garbled_figure_fails() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    assert!(changed_log("unchanged", |text| text.to_string()).is_ok());
    let missing = changed_log("missing", |text| text.lines().filter(|line| !line.starts_with("p22s03_tr")).collect::<Vec<_>>().join("\n")).unwrap_err();
    assert!(missing.contains("holds no figure p22s03_tr"), "{missing}");
    let empty = changed_log("empty", |text| text.lines().map(|line| if line.starts_with("p22s03_tr") { "p22s03_tr = " } else { line }).collect::<Vec<_>>().join("\n")).unwrap_err();
    assert!(empty.contains("unparsed figure line"), "{empty}");
    let garbled = changed_log("garbled", |text| text.replacen("p22s03_ar", "p22s03_ar = 1e-9 x\nzz", 1)).unwrap_err();
    assert!(garbled.contains("unparsed figure line"), "{garbled}");
    let failed = changed_log("failed", |text| text.to_string() + "\nmeas tran p22s03_zz when v(s)=0.6 failed!\n").unwrap_err();
    assert!(failed.contains("the measure p22s03_zz failed"), "{failed}");
    // a level away from its rail names the output
    let level = changed_log("level", |text| {
        text.lines().map(|line| if line.starts_with("p22s03_lr_s ") { "p22s03_lr_s = 0.5".to_string() } else { line.to_string() }).collect::<Vec<_>>().join("\n")
    })
    .unwrap_err();
    assert!(level.contains("after the input rose, S is 0.500 V where 1 is expected"), "{level}");
    // within a tenth of the supply of its rail, which the logic allows, but not settled for the energy
    let unsettled = changed_log("unsettled", |text| {
        text.lines().map(|line| if line.starts_with("p22s03_lr_s ") { "p22s03_lr_s = 1.17".to_string() } else { line.to_string() }).collect::<Vec<_>>().join("\n")
    })
    .unwrap_err();
    assert!(unsettled.contains("S ends the window at 1.1700 V, more than 1 % from its rail"), "{unsettled}");
    let settled = changed_log("settled", |text| {
        text.lines().map(|line| if line.starts_with("p22s03_lr_s ") { "p22s03_lr_s = 1.189".to_string() } else { line.to_string() }).collect::<Vec<_>>().join("\n")
    });
    assert!(settled.is_ok(), "{settled:?}");
}

fn plan(netlists: &Path, lef: &Path) -> Plan {
    Plan {
        corners: vec![characterise::Corner { name: "typ_1p20V_25C".to_string(), process: "tt".to_string(), vdd: VDD, temp: 25.0 }],
        cells: vec![slicechar::function::slice("FA_MIRROR").unwrap()],
        netlists: netlists.to_path_buf(),
        lef: lef.to_path_buf(),
        pdk_root: PathBuf::from(std::env::var_os("PDK_ROOT").unwrap_or_else(|| "/opt/pdk".into())),
        work: folder("plan"),
    }
}

#[test]
fn a_missing_netlist_or_lef_fails_before_any_run() {
    let empty = folder("no_netlists");
    let lef = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../lef");
    let error = characterise::run(&plan(&empty, &lef), 1).err().unwrap();
    assert!(error.contains("cannot read the netlist") && error.contains("FA_MIRROR.spice"), "{error}");
    // a netlist that is there, with a LEF folder that is not
    std::fs::copy(case("standin_fa_ama2.spice"), empty.join("FA_MIRROR.spice")).unwrap();
    let text = std::fs::read_to_string(empty.join("FA_MIRROR.spice")).unwrap().replace("FA_AMA2", "FA_MIRROR");
    std::fs::write(empty.join("FA_MIRROR.spice"), text).unwrap();
    let error = characterise::run(&plan(&empty, &empty), 1).err().unwrap();
    assert!(error.contains("cannot read the LEF"), "{error}");
}

#[test]
fn a_netlist_with_other_ports_fails() {
    let netlist = case("stub_states.spice");
    let ports = |list: &[&str]| list.iter().map(|port| port.to_string()).collect::<Vec<_>>();
    let error = Cell::new(&STUB, netlist.clone(), ports(&["X", "Y", "CI", "S", "VDD", "VSS"]), 1.0).unwrap_err();
    assert!(error.ends_with("stub_states has no port CO"), "{error}");
    let error = Cell::new(&STUB, netlist.clone(), ports(&["X", "Y", "CI", "S", "CO", "B", "VDD", "VSS"]), 1.0).unwrap_err();
    assert!(error.contains("has the port B, which is none of"), "{error}");
    let error = Cell::new(&STUB, netlist, ports(&["X", "X", "Y", "CI", "S", "CO", "VDD", "VSS"]), 1.0).unwrap_err();
    assert!(error.ends_with("has the port X twice"), "{error}");
}
