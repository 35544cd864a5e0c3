//------------------------------------------------------------------------------
// sim.rs  ngspice runs, worker pool and wrdata parsing
//------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Arc, Mutex};

//---- runs --------------------------------------------------------------------

/// One ngspice run
#[derive(Debug, Clone)]
pub struct Run {
    pub dir: PathBuf,
    pub deck_name: String,
    pub deck: String,
    /// Required outputs, relative to `dir`
    pub outputs: Vec<String>,
}

/// Kit's ngspice set-up file
pub fn spiceinit_path(kit_root: &Path) -> PathBuf {
    kit_root.join("libs.tech/ngspice/.spiceinit")
}

/// Batch run. A nonzero exit, an error line in the output or a missing output
/// file is an error naming the run's folder.
pub fn run_ngspice(run: &Run, kit_root: &Path, pdk_root: &Path) -> Result<(), String> {
    run_ngspice_with(run, kit_root, pdk_root, &[])
}

/// `run_ngspice` with extra files
pub fn run_ngspice_with(run: &Run, kit_root: &Path, pdk_root: &Path, files: &[(&str, &str)]) -> Result<(), String> {
    // fresh run folder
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

    // One thread a run, as the decks also set num_threads=1. There is no
    // timeout because every deck bounds itself by point and iteration counts.
    let out = Command::new("ngspice")
        .args(["-b", &run.deck_name])
        .current_dir(&run.dir)
        .env("PDK_ROOT", pdk_root)
        .env("PDK", kit_name)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("{where_}: ngspice could not start: {e}"))?;

    // log and checks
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

/// First error line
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

//---- worker pool -------------------------------------------------------------

/// Results come back in the jobs' order.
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

//---- wrdata ------------------------------------------------------------------

/// Columns of a wrdata file. The deck must set wr_singlescale and wr_vecnames.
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

/// A missing header, a short or long row, a token that is not a number, nan or
/// inf, or no rows at all is an error naming the file and line.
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

/// Default pool size
pub fn default_workers() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

//---- tests -------------------------------------------------------------------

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
