// Each test binary uses only part of this.
#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Output;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// An empty scratch folder of one test, under the test binaries' own folder.
pub fn scratch(suite: &str, name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(suite).join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

/// The command failed, and its error names every phrase.
pub fn fails_with(output: &Output, phrases: &[&str]) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "exit 0 with stderr {stderr}");
    for phrase in phrases {
        assert!(stderr.contains(phrase), "'{phrase}' not in: {stderr}");
    }
}

/// The command failed with every phrase in its error and wrote nothing at `out`.
pub fn fails_clearly(output: &Output, out: &Path, phrases: &[&str]) {
    fails_with(output, phrases);
    assert!(!out.exists(), "{} was written", out.display());
}
