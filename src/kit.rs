use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::fs;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Polarity {
    N,
    P,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceModel {
    pub model: String,
    pub polarity: Polarity,
    pub w_min_um: f64,
    pub l_min_um: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Devices {
    pub w_grid_um: f64,
    pub device: Vec<DeviceModel>,
}

#[derive(Debug)]
pub struct Kit {
    pub name: String,
    pub dir: PathBuf,
    pub devices: Devices,
}

impl Kit {
    pub fn model(&self, name: &str) -> Option<&DeviceModel> {
        self.devices.device.iter().find(|device| device.model == name)
    }
}

/// Kits are the folders under `kits_dir` that hold a devices.toml.
pub fn known_kits(kits_dir: &Path) -> Vec<String> {
    let mut names: Vec<String> = fs::read_dir(kits_dir)
        .map(|entries| {
            entries
                .filter_map(|entry| entry.ok())
                .filter(|entry| entry.path().join("devices.toml").is_file())
                .filter_map(|entry| entry.file_name().into_string().ok())
                .collect()
        })
        .unwrap_or_default();
    names.sort();
    names
}

pub fn open(kits_dir: &Path, name: &str) -> Result<Kit> {
    let known = known_kits(kits_dir);
    if !known.iter().any(|kit| kit == name) {
        if known.is_empty() {
            bail!("unknown kit '{name}': no kit found under {}", kits_dir.display());
        }
        bail!("unknown kit '{name}'; known kits: {}", known.join(", "));
    }
    let dir = kits_dir.join(name);
    let path = dir.join("devices.toml");
    let text = fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let devices: Devices =
        toml::from_str(&text).with_context(|| format!("cannot parse {}", path.display()))?;
    if devices.device.is_empty() {
        bail!("{}: no [[device]] entries", path.display());
    }
    for device in &devices.device {
        if !(device.w_min_um > 0.0 && device.l_min_um > 0.0) {
            bail!("{}: {} needs positive w_min_um and l_min_um", path.display(), device.model);
        }
    }
    if !(devices.w_grid_um > 0.0) {
        bail!("{}: w_grid_um must be positive", path.display());
    }
    Ok(Kit { name: name.to_string(), dir, devices })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kits() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("kits")
    }

    #[test]
    fn nokit_lists_known_kits() {
        let error = open(&kits(), "nokit").unwrap_err().to_string();
        assert!(error.contains("unknown kit 'nokit'"), "{error}");
        assert!(error.contains("sg13g2"), "{error}");
    }

    #[test]
    fn sg13g2_devices() {
        let kit = open(&kits(), "sg13g2").unwrap();
        assert_eq!(kit.model("sg13_lv_nmos").unwrap().polarity, Polarity::N);
        assert_eq!(kit.model("sg13_lv_pmos").unwrap().polarity, Polarity::P);
        assert!(kit.model("nfet_nokit").is_none());
    }
}
