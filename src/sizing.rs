use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceSize {
    pub model: String,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    pub kit: String,
    pub device: BTreeMap<String, DeviceSize>,
}

impl Sizing {
    pub fn group(&self, name: &str) -> Result<&DeviceSize> {
        self.device
            .get(name)
            .with_context(|| format!("sizing has no [device.{name}]"))
    }
}

/// Reads a sizing file and holds it to the kit's device limits.
pub fn load(path: &Path, kit: &Kit) -> Result<Sizing> {
    let text = fs::read_to_string(path)
        .with_context(|| format!("cannot read sizing file {}", path.display()))?;
    let sizing: Sizing = toml::from_str(&text)
        .with_context(|| format!("cannot parse sizing file {}", path.display()))?;
    check(&sizing, kit).with_context(|| format!("sizing file {}", path.display()))?;
    Ok(sizing)
}

fn on_grid(value_um: f64, grid_um: f64) -> bool {
    let steps = value_um / grid_um;
    (steps - steps.round()).abs() < 1e-6
}

fn check(sizing: &Sizing, kit: &Kit) -> Result<()> {
    if sizing.kit != kit.name {
        bail!("written for kit '{}', not '{}'", sizing.kit, kit.name);
    }
    let grid = kit.devices.w_grid_um;
    for (name, size) in &sizing.device {
        let Some(model) = kit.model(&size.model) else {
            let known: Vec<&str> = kit.devices.device.iter().map(|d| d.model.as_str()).collect();
            bail!("{name}: unknown device '{}'; {} has {}", size.model, kit.name, known.join(", "));
        };
        if !(size.w_um >= model.w_min_um) {
            bail!("{name}: w_um = {} is under the least width {} of {}", size.w_um, model.w_min_um, model.model);
        }
        if !(size.l_um >= model.l_min_um) {
            bail!("{name}: l_um = {} is under the least length {} of {}", size.l_um, model.l_min_um, model.model);
        }
        if !on_grid(size.w_um, grid) || !on_grid(size.l_um, grid) {
            bail!("{name}: w_um = {} and l_um = {} must lie on the {} um grid", size.w_um, size.l_um, grid);
        }
        if size.fingers == 0 {
            bail!("{name}: fingers must be at least 1");
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn sg13g2() -> Kit {
        kit::open(&root().join("kits"), "sg13g2").unwrap()
    }

    fn parse(text: &str) -> Result<Sizing> {
        let sizing: Sizing = toml::from_str(text)?;
        check(&sizing, &sg13g2())?;
        Ok(sizing)
    }

    const GOOD: &str = "kit = \"sg13g2\"\n[device.N0]\nmodel = \"sg13_lv_nmos\"\nw_um = 1.0\nl_um = 0.5\nfingers = 4\n";

    #[test]
    fn committed_sizing_loads() {
        let sizing = load(&root().join("designs/sg13g2/sizing.toml"), &sg13g2()).unwrap();
        assert!(sizing.group("N0").is_ok());
        assert!(sizing.group("P3").is_ok());
    }

    #[test]
    fn good_sizing_parses() {
        parse(GOOD).unwrap();
    }

    #[test]
    fn width_just_under_least_fails() {
        let error = parse(&GOOD.replace("w_um = 1.0", "w_um = 0.145")).unwrap_err().to_string();
        assert!(error.contains("under the least width"), "{error}");
        parse(&GOOD.replace("w_um = 1.0", "w_um = 0.15")).unwrap();
    }

    #[test]
    fn length_just_under_least_fails() {
        let error = parse(&GOOD.replace("l_um = 0.5", "l_um = 0.125")).unwrap_err().to_string();
        assert!(error.contains("under the least length"), "{error}");
        parse(&GOOD.replace("l_um = 0.5", "l_um = 0.13")).unwrap();
    }

    #[test]
    fn negative_width_fails() {
        assert!(parse(&GOOD.replace("w_um = 1.0", "w_um = -1.0")).is_err());
    }

    #[test]
    fn off_grid_width_fails() {
        let error = parse(&GOOD.replace("w_um = 1.0", "w_um = 1.0025")).unwrap_err().to_string();
        assert!(error.contains("grid"), "{error}");
    }

    #[test]
    fn unknown_model_fails() {
        let error = parse(&GOOD.replace("sg13_lv_nmos", "nokit_nmos")).unwrap_err().to_string();
        assert!(error.contains("unknown device 'nokit_nmos'"), "{error}");
    }

    #[test]
    fn other_kit_fails() {
        let error = parse(&GOOD.replace("kit = \"sg13g2\"", "kit = \"nokit\"")).unwrap_err().to_string();
        assert!(error.contains("not 'sg13g2'"), "{error}");
    }

    #[test]
    fn zero_fingers_fail() {
        assert!(parse(&GOOD.replace("fingers = 4", "fingers = 0")).is_err());
    }

    #[test]
    fn unknown_key_fails() {
        assert!(parse(&GOOD.replace("fingers = 4", "fingers = 4\nnf = 2")).is_err());
    }
}
