//! ngspice runner ("ibapixelsizer: architecture", section 3): each run in its own
//! folder with its deck and the kit's .spiceinit, one thread (`set num_threads=1` in
//! every deck), output written by wrdata and parsed strictly. Runs go to a pool of
//! workers, one ngspice process each. No run is bounded by seconds; decks bound
//! themselves by count (points, iterations).

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Arc, Mutex};

/// One ngspice run: its folder, the deck's file name in it and the deck's text.
#[derive(Debug, Clone)]
pub struct Run {
    pub dir: PathBuf,
    pub deck_name: String,
    pub deck: String,
    /// Files the deck must write (relative to `dir`); a missing one is an error.
    pub outputs: Vec<String>,
}

/// The kit's ngspice set-up file, copied beside every deck.
pub fn spiceinit_path(kit_root: &Path) -> PathBuf {
    kit_root.join("libs.tech/ngspice/.spiceinit")
}

/// Write the run's folder and run ngspice in batch mode. An ngspice exit status other
/// than 0, an error line in its output, or a missing output file is an error naming
/// the run's folder.
pub fn run_ngspice(run: &Run, kit_root: &Path, pdk_root: &Path) -> Result<(), String> {
    run_ngspice_with(run, kit_root, pdk_root, &[])
}

/// As `run_ngspice`, with more files (name, text) written beside the deck.
pub fn run_ngspice_with(run: &Run, kit_root: &Path, pdk_root: &Path, files: &[(&str, &str)]) -> Result<(), String> {
    let where_ = run.dir.display().to_string();
    let _ = std::fs::remove_dir_all(&run.dir);
    std::fs::create_dir_all(&run.dir).map_err(|e| format!("{where_}: {e}"))?;
    for (name, text) in files {
        std::fs::write(run.dir.join(name), text).map_err(|e| format!("{where_}: {e}"))?;
    }
    let init = spiceinit_path(kit_root);
    std::fs::copy(&init, run.dir.join(".spiceinit")).map_err(|e| format!("{}: {e}", init.display()))?;
    std::fs::write(run.dir.join(&run.deck_name), &run.deck).map_err(|e| format!("{where_}: {e}"))?;
    let kit_name = kit_root
        .file_name()
        .and_then(|s| s.to_str())
        .ok_or_else(|| format!("{}: no kit name", kit_root.display()))?;
    let out = Command::new("ngspice")
        .args(["-b", &run.deck_name])
        .current_dir(&run.dir)
        .env("PDK_ROOT", pdk_root)
        .env("PDK", kit_name)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("{where_}: ngspice could not start: {e}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    std::fs::write(run.dir.join("ngspice.log"), &text).map_err(|e| format!("{where_}: {e}"))?;
    if !out.status.success() {
        return Err(format!("{where_}: ngspice exited with {}: {}", out.status, first_error(&text).unwrap_or("no error line")));
    }
    if let Some(e) = first_error(&text) {
        return Err(format!("{where_}: ngspice: {e}"));
    }
    for o in &run.outputs {
        let p = run.dir.join(o);
        if !p.is_file() {
            return Err(format!("{where_}: ngspice wrote no {o}"));
        }
    }
    Ok(())
}

/// The first line of ngspice's output that reports an error or a failed step.
pub fn first_error(text: &str) -> Option<&str> {
    text.lines().map(str::trim).find(|l| {
        let low = l.to_ascii_lowercase();
        low.starts_with("error")
            || low.contains("error:")
            || low.contains("could not find")
            || low.contains("unknown subckt")
            || low.contains("unknown model")
            || low.contains("singular matrix")
            || low.contains("timestep too small")
            || low.contains("no convergence")
            || low.contains("failed")
            || low.contains("fatal")
            || low.contains("aborted")
    })
}

/// Run every job on `workers` threads, one ngspice each. Results come back in the
/// jobs' order.
pub fn run_pool<T, F>(jobs: Vec<T>, workers: usize, f: F) -> Vec<Result<(), String>>
where
    T: Send + 'static,
    F: Fn(&T) -> Result<(), String> + Send + Sync + 'static,
{
    let n = jobs.len();
    let queue: Arc<Mutex<Vec<(usize, T)>>> = Arc::new(Mutex::new(jobs.into_iter().enumerate().rev().collect()));
    let results: Arc<Mutex<Vec<Option<Result<(), String>>>>> = Arc::new(Mutex::new((0..n).map(|_| None).collect()));
    let f = Arc::new(f);
    let mut handles = Vec::new();
    for _ in 0..workers.max(1).min(n.max(1)) {
        let (q, r, f) = (queue.clone(), results.clone(), f.clone());
        handles.push(std::thread::spawn(move || loop {
            let job = q.lock().unwrap().pop();
            let Some((i, job)) = job else { break };
            let res = f(&job);
            r.lock().unwrap()[i] = Some(res);
        }));
    }
    for h in handles {
        if h.join().is_err() {
            return (0..n).map(|_| Err("a worker thread panicked".to_string())).collect();
        }
    }
    let mut r = results.lock().unwrap();
    r.iter_mut().map(|x| x.take().unwrap_or_else(|| Err("job not run".to_string()))).collect()
}

/// Columns of a wrdata file written with `set wr_singlescale` and `set wr_vecnames`.
#[derive(Debug, Clone, PartialEq)]
pub struct WrData {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl WrData {
    pub fn column(&self, name: &str) -> Result<Vec<f64>, String> {
        let i = self
            .names
            .iter()
            .position(|n| n == name)
            .ok_or_else(|| format!("no vector {name}"))?;
        Ok(self.rows.iter().map(|r| r[i]).collect())
    }
}

/// Parse a wrdata file strictly: a header of vector names, then rows of as many
/// finite numbers. A missing header, a short or long row, a token that is not a
/// number, nan or inf, or no rows at all is an error naming the file and line.
pub fn parse_wrdata(text: &str, label: &str) -> Result<WrData, String> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
    let (_, head) = lines.next().ok_or_else(|| format!("{label}: empty"))?;
    let names: Vec<String> = head.split_whitespace().map(str::to_string).collect();
    if names.is_empty() || names[0].parse::<f64>().is_ok() {
        return Err(format!("{label}: line 1 is not a header of vector names"));
    }
    let mut rows = Vec::new();
    for (i, l) in lines {
        let toks: Vec<&str> = l.split_whitespace().collect();
        if toks.len() != names.len() {
            return Err(format!("{label}: line {}: {} values, the header names {}", i + 1, toks.len(), names.len()));
        }
        let mut row = Vec::with_capacity(toks.len());
        for t in toks {
            let v: f64 = t.parse().map_err(|_| format!("{label}: line {}: '{t}' is not a number", i + 1))?;
            if !v.is_finite() {
                return Err(format!("{label}: line {}: '{t}' is not finite", i + 1));
            }
            row.push(v);
        }
        rows.push(row);
    }
    if rows.is_empty() {
        return Err(format!("{label}: no data rows"));
    }
    Ok(WrData { names, rows })
}

pub fn read_wrdata(path: &Path) -> Result<WrData, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse_wrdata(&text, &path.display().to_string())
}

/// The number of cores, the pool's default size.
pub fn default_workers() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wrdata_strict() {
        let ok = " v-sweep  a  b\n 0.0 1e-3 2\n 0.005 2e-3 3\n";
        let d = parse_wrdata(ok, "x").unwrap();
        assert_eq!(d.column("a").unwrap(), vec![1e-3, 2e-3]);
        assert!(d.column("c").is_err());
        assert!(parse_wrdata("", "x").is_err());
        assert!(parse_wrdata(" v a\n", "x").is_err());
        assert!(parse_wrdata(" v a\n 1 2 3\n", "x").unwrap_err().contains("line 2"));
        assert!(parse_wrdata(" v a\n 1 nan\n", "x").is_err());
        assert!(parse_wrdata(" v a\n 1 x2\n", "x").is_err());
        assert!(parse_wrdata(" 0.1 0.2\n", "x").is_err());
    }

    #[test]
    fn error_lines_are_found() {
        assert!(first_error("Circuit: x\nError: unknown subckt: xm1 d g s b nokit_nmos\n").is_some());
        assert!(first_error("Note: Simulation executed from .control section\n").is_none());
        assert!(first_error("doAnalyses: TRAN:  Timestep too small\n").is_some());
    }

    #[test]
    fn pool_keeps_order_and_errors() {
        let r = run_pool(vec![1, 2, 3, 4, 5], 3, |&i| if i == 4 { Err(format!("job {i}")) } else { Ok(()) });
        assert_eq!(r.len(), 5);
        assert!(r[3].is_err() && r.iter().filter(|x| x.is_ok()).count() == 4);
    }
}
