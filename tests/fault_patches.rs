//------------------------------------------------------------------------------
// fault_patches.rs  every planted fault applies to the present tree
//------------------------------------------------------------------------------

mod common;
use common::*;
use std::process::Command;

// the patch files the sign-off's fault entries name
fn fault_patches() -> Vec<String> {
    let text = std::fs::read_to_string(root().join("signoff/pixel.toml")).unwrap();
    let table: toml::Table = text.parse().unwrap();
    let faults = table["fault"].as_array().expect("[[fault]] entries");
    faults.iter().map(|f| f["patch"].as_str().expect("a patch").to_string()).collect()
}

// A reformatted source leaves a patch that only applies with fuzz, or not at all,
// so the fault would test nothing.
#[test]
fn every_fault_patch_applies_without_fuzz_and_says_it_is_a_test_bug() {
    let patches = fault_patches();
    assert!(patches.len() >= 4, "{patches:?}");
    for p in patches {
        let path = root().join(&p);
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{p}: {e}"));
        assert!(text.starts_with("deliberate test bug"), "{p} does not open as a deliberate test bug");
        let out = Command::new("patch")
            .args(["-p1", "--dry-run", "-F0", "-s", "-i"])
            .arg(&path)
            .current_dir(root())
            .output()
            .unwrap();
        assert!(out.status.success(), "{p} does not apply:\n{}", String::from_utf8_lossy(&out.stdout));
    }
}
