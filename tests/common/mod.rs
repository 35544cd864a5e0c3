//------------------------------------------------------------------------------
// mod.rs  helpers shared by the integration tests
//------------------------------------------------------------------------------

// Each test crate uses a part of these helpers.
#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

//---- paths -------------------------------------------------------------------

pub fn bin() -> &'static str {
    env!("CARGO_BIN_EXE_ibapixelsizer")
}

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// fresh empty folder under the target's test folder
pub fn scratch(name: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

pub fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"))
}

pub fn p(path: &Path) -> &str {
    path.to_str().unwrap()
}

//---- running the tool --------------------------------------------------------

// in the project root, with PDK_ROOT set
pub fn run(args: &[&str]) -> Output {
    Command::new(bin()).args(args).current_dir(root()).env("PDK_ROOT", pdk_root()).output().expect("the tool runs")
}

pub fn ok(out: &Output) {
    assert!(
        out.status.success(),
        "tool failed:\n{}{}",
        String::from_utf8_lossy(&out.stdout),
        String::from_utf8_lossy(&out.stderr)
    );
}

//---- default sizes -----------------------------------------------------------

// the kit's MIM coefficients and corners
pub fn mim() -> ibapixelsizer::size::MimCoefficients {
    use ibapixelsizer::size;
    let kit = pdk_root().join("ihp-sg13g2");
    let json = std::fs::read_to_string(kit.join(size::MIM_TECH_FILE)).unwrap();
    let lib = std::fs::read_to_string(kit.join(size::MIM_CORNER_FILE)).unwrap();
    size::mim_coefficients(&json, &lib).unwrap()
}

// default spec, committed tables and Pelgrom fit
pub fn sized_default() -> ibapixelsizer::size::Sizes {
    use ibapixelsizer::size;
    let mim = mim();
    let spec = ibapixelsizer::spec::default_spec();
    let tabs = size::SizingTables::load(&root().join("data/gmid"), &spec.sizing.corner).unwrap();
    let mm = size::Mismatch::load(&root().join("data/pelgrom.toml")).unwrap();
    size::size_pixel(&spec, &mim, &tabs, &mm).unwrap()
}

//---- tables ------------------------------------------------------------------

/// data/gmid linked file by file into a scratch folder, one file left out
pub fn tables_without(name: &str, left_out: &str) -> PathBuf {
    let dir = scratch(name);
    for e in std::fs::read_dir(root().join("data/gmid")).unwrap() {
        let e = e.unwrap();
        if e.file_name() != left_out {
            std::os::unix::fs::symlink(e.path(), dir.join(e.file_name())).unwrap();
        }
    }
    dir
}
