//! The ngspice runner: job order, run folders, and every way a run can fail. These tests run ngspice.

use slicechar::log;
use slicechar::runner::{self, Deck, Job};
use std::path::{Path, PathBuf};

/// ngspice runs of one test at a time, since the machine is shared.
static NGSPICE: std::sync::Mutex<()> = std::sync::Mutex::new(());

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("slicechar-runner").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/slicechar").join(name)
}

/// An RC deck that runs for `stop` and prints `index = N` besides its measures.
fn deck(index: usize, stop: &str, measures: &str) -> String {
    format!("* runner probe {index}\nv1 a 0 pwl(0 0 1n 0 1.04n 1)\nr1 a b 1k\nc1 b 0 100f\n.control\ntran 1p {stop}\n{measures}\necho \"index = {index}\"\nquit\n.endc\n.end\n")
}

fn one(name: &str, text: String) -> Result<log::Figures, String> {
    runner::run(&Job::new(name, Deck::Text(text), &folder(name)))
}

#[test]
fn results_come_back_in_job_order() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let base = folder("order");
    // the first job runs longest, so later jobs finish before it
    let jobs: Vec<Job> = (0..5)
        .map(|index| Job::new(&format!("order{index}"), Deck::Text(deck(index, if index == 0 { "200n" } else { "2n" }, "")), &base.join(format!("job{index}"))))
        .collect();
    let results = runner::run_all(&jobs, 2);
    for (index, result) in results.iter().enumerate() {
        let figures = result.as_ref().unwrap();
        assert_eq!(figures.deck, format!("order{index}"));
        assert_eq!(figures.get("index").unwrap(), index as f64);
    }
}

#[test]
fn every_run_folder_holds_the_project_spiceinit() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let base = folder("spiceinit");
    let jobs: Vec<Job> = (0..3).map(|index| Job::new(&format!("init{index}"), Deck::Text(deck(index, "2n", "")), &base.join(format!("job{index}")))).collect();
    for result in runner::run_all(&jobs, 3) {
        result.unwrap();
    }
    let project = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("../../bench/spiceinit")).unwrap();
    for job in &jobs {
        assert_eq!(std::fs::read_to_string(job.folder.join(".spiceinit")).unwrap(), project);
        assert!(job.folder.join("run.log").is_file());
    }
}

#[test]
fn a_deck_file_runs_from_its_own_place() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let base = folder("file");
    let path = base.join("probe.sp");
    std::fs::write(&path, deck(7, "2n", "meas tran late find v(b) at=1.5n")).unwrap();
    let figures = runner::run(&Job::new("file", Deck::File(path), &base.join("run"))).unwrap();
    assert_eq!(figures.get("index").unwrap(), 7.0);
    assert!(figures.get("late").unwrap() > 0.99);
}

#[test]
fn a_missing_deck_file_fails() {
    let base = folder("missing_deck");
    let error = runner::run(&Job::new("absent", Deck::File(base.join("absent.sp")), &base.join("run"))).unwrap_err();
    assert!(error.starts_with("deck absent: no deck file ") && error.ends_with("absent.sp"), "{error}");
}

#[test]
fn a_run_that_exits_non_zero_fails() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let text = "* runner probe\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\nquit\n.endc\n.end\n".to_string();
    let error = one("exits", text).unwrap_err();
    assert!(error.starts_with("deck exits: ngspice exited with exit status: 1: Error: unknown subckt"), "{error}");
}

#[test]
fn an_ngspice_error_in_the_log_fails() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let error = one("complains", deck(0, "2n", "let wrong = v(nosuchnode)")).unwrap_err();
    assert!(error.starts_with("deck complains: ngspice reported '"), "{error}");
}

#[test]
fn a_measure_that_found_nothing_fails() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let error = one("unmet", deck(0, "2n", "meas tran never when v(b)=5")).unwrap_err();
    assert!(error.starts_with("deck unmet: the measure never failed; see "), "{error}");
}

#[test]
fn a_garbled_log_fails() {
    let text = std::fs::read_to_string(case("garbled_log.txt")).unwrap();
    assert_eq!(log::parse("walk_slice", &text).unwrap_err(), "deck walk_slice: unparsed figure line 'l00_co              =  3.2e-0x5'");
}

#[test]
fn an_empty_log_fails() {
    let text = std::fs::read_to_string(case("empty_log.txt")).unwrap();
    assert_eq!(log::parse("walk_kit", &text).unwrap_err(), "deck walk_kit: the log is empty");
}

#[test]
fn a_figure_missing_from_the_log_fails() {
    let _ngspice = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let figures = one("short", deck(0, "2n", "")).unwrap();
    assert_eq!(figures.get("q_supply").unwrap_err(), "deck short: the log holds no figure q_supply");
}
