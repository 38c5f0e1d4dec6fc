//! File writing shared by every step.

use anyhow::{Context, Result};
use std::fs;
use std::path::Path;

/// Writes through a temporary file and a rename, so an interrupted run leaves no file that looks whole.
pub fn write_atomic(path: &Path, bytes: &[u8]) -> Result<()> {
    let parent = path.parent().filter(|parent| !parent.as_os_str().is_empty());
    if let Some(parent) = parent {
        fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    }
    let mut temporary = path.as_os_str().to_owned();
    temporary.push(".partial");
    fs::write(&temporary, bytes).with_context(|| format!("cannot write {}", Path::new(&temporary).display()))?;
    fs::rename(&temporary, path).with_context(|| format!("cannot rename into {}", path.display()))?;
    Ok(())
}
