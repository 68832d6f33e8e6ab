//! ngspice in batch mode, one process and one run folder for each deck, spread over a few workers.

use crate::log::{self, Figures};
use std::fs::{self, File};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

/// The start-up file of every run folder: one thread and the kit's compiled models.
pub const SPICEINIT: &str = include_str!("../../../bench/spiceinit");

#[derive(Clone, Debug)]
pub enum Deck {
    Text(String),
    File(PathBuf),
}

#[derive(Clone, Debug)]
pub struct Job {
    pub name: String,
    pub deck: Deck,
    pub folder: PathBuf,
}

impl Job {
    pub fn new(name: &str, deck: Deck, folder: &Path) -> Job {
        Job { name: name.to_string(), deck, folder: folder.to_path_buf() }
    }
}

pub fn log_path(job: &Job) -> PathBuf {
    job.folder.join("run.log")
}

/// Workers by default: one for each core that the system offers.
pub fn default_workers() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)
}

/// Runs every job and returns their figures in job order. Workers take the jobs in the order given.
pub fn run_all(jobs: &[Job], workers: usize) -> Vec<Result<Figures, String>> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<Figures, String>>>> = Mutex::new(jobs.iter().map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.clamp(1, jobs.len().max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(index) else { break };
                let result = run(job);
                results.lock().unwrap()[index] = Some(result);
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|result| result.expect("every job ran")).collect()
}

pub fn run(job: &Job) -> Result<Figures, String> {
    let name = &job.name;
    fs::create_dir_all(&job.folder).map_err(|error| format!("deck {name}: cannot make {}: {error}", job.folder.display()))?;
    let write = |path: &Path, text: &str| fs::write(path, text).map_err(|error| format!("deck {name}: cannot write {}: {error}", path.display()));
    write(&job.folder.join(".spiceinit"), SPICEINIT)?;
    let deck = match &job.deck {
        Deck::Text(text) => {
            let path = job.folder.join("deck.sp");
            write(&path, text)?;
            path
        }
        Deck::File(path) => {
            if !path.is_file() {
                return Err(format!("deck {name}: no deck file {}", path.display()));
            }
            std::path::absolute(path).map_err(|error| format!("deck {name}: {}: {error}", path.display()))?
        }
    };

    // a stale log must not pass for this run's
    let log_path = log_path(job);
    let _ = fs::remove_file(&log_path);
    let output_path = job.folder.join("ngspice.out");
    let output = File::create(&output_path).map_err(|error| format!("deck {name}: cannot write {}: {error}", output_path.display()))?;
    let errors = output.try_clone().map_err(|error| format!("deck {name}: {error}"))?;

    let started = std::time::Instant::now();
    // ngspice reads the first .spiceinit it finds in the run folder, but signoff points
    // SPICE_USERINIT_DIR at its own copy, which is taken out so that no other can stand in.
    let status = Command::new("ngspice")
        .args(["-b".as_ref(), deck.as_os_str(), "-o".as_ref(), "run.log".as_ref()])
        .current_dir(&job.folder)
        .env_remove("SPICE_USERINIT_DIR")
        .stdin(Stdio::null())
        .stdout(output)
        .stderr(errors)
        .status()
        .map_err(|error| format!("deck {name}: ngspice did not start: {error}"))?;

    let text = match fs::read_to_string(&log_path) {
        Ok(text) => text,
        Err(error) => return Err(format!("deck {name}: no log {}: {error}", log_path.display())),
    };
    let printed = fs::read_to_string(&output_path).unwrap_or_default();
    if !status.success() {
        let cause = log::errors(&text).into_iter().chain(log::errors(&printed)).next().unwrap_or_else(|| "no message".to_string());
        return Err(format!("deck {name}: ngspice exited with {status}: {cause}; see {}", log_path.display()));
    }
    if let Some(error) = log::errors(&printed).into_iter().next() {
        return Err(format!("deck {name}: ngspice printed: {error}; see {}", output_path.display()));
    }
    let mut figures = log::parse(name, &text).map_err(|error| format!("{error}; see {}", log_path.display()))?;
    figures.seconds = started.elapsed().as_secs_f64();
    Ok(figures)
}
