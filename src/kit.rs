use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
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
    pub w_max_um: f64,
    pub l_min_um: f64,
    pub l_max_um: f64,
    /// Table lengths of this device where they differ from [tables] l_um.
    #[serde(default)]
    pub table_l_um: Option<Vec<f64>>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Devices {
    pub supply_v: f64,
    pub w_grid_um: f64,
    /// End dummies included.
    pub row_fingers_max: u32,
    pub spice: Spice,
    pub tables: Tables,
    pub device: Vec<DeviceModel>,
}

/// How ngspice loads the kit's models.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spice {
    /// The kit's ngspice start-up file under PDK_ROOT, copied into each run folder as .spiceinit.
    pub init: String,
    /// PDK variable for the run (the start-up file may name $PDK).
    pub pdk: String,
    /// Model library line; {pdk_root} and {process} are filled in.
    pub lib: String,
    /// Model library line with the mismatch parameters switched on, at the typical process.
    pub lib_mismatch: String,
    /// Instance line; {name} {d} {g} {s} {b} {model} {w_um} {l_um} {fingers}.
    pub instance: String,
    /// Operating-point value of an instance; {name} (lower case) {model} {param}.
    pub op: String,
}

/// The grid and columns of the gm/ID tables.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Tables {
    pub w_um: f64,
    pub fingers: u32,
    pub vgs_step: f64,
    pub l_um: Vec<f64>,
    pub vds: Vec<f64>,
    pub vsb: Vec<f64>,
    /// Each column as a sum of operating-point values; a leading '-' subtracts one.
    pub columns: BTreeMap<String, Vec<String>>,
    pub noise: Noise,
    /// Corners swept beside those of the limits file, at the kit's supply, for the search to
    /// hold rows at crossings of process and temperature that the limits file does not pair.
    #[serde(default)]
    pub crossings: Vec<Crossing>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Crossing {
    pub name: String,
    pub process: String,
    pub temp: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(tag = "source", rename_all = "lowercase", deny_unknown_fields)]
pub enum Noise {
    /// The model gives both densities at the operating point.
    Op { thermal: String, flicker: String, flicker_exponent: f64 },
    /// Densities from .noise runs on a coarser VGS grid; {name} {model} {part} fill the vector name.
    Analysis { vgs_step: f64, vector: String, thermal: String, flicker: String },
}

/// Table columns formed from the operating point, in file order.
pub const OP_COLUMNS: [&str; 10] = ["id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb"];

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

    pub fn table_lengths<'a>(&'a self, device: &'a DeviceModel) -> &'a [f64] {
        device.table_l_um.as_deref().unwrap_or(&self.devices.tables.l_um)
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
    check(&devices).with_context(|| path.display().to_string())?;
    Ok(Kit { name: name.to_string(), dir, devices })
}

fn check(devices: &Devices) -> Result<()> {
    if devices.device.is_empty() {
        bail!("no [[device]] entries");
    }
    for device in &devices.device {
        let ranges = [
            ("w_min_um", device.w_min_um, "w_max_um", device.w_max_um),
            ("l_min_um", device.l_min_um, "l_max_um", device.l_max_um),
        ];
        for (least_key, least, greatest_key, greatest) in ranges {
            for (key, value) in [(least_key, least), (greatest_key, greatest)] {
                if !(value.is_finite() && value > 0.0) {
                    bail!("{}: {key} = {value} must be a positive finite number", device.model);
                }
            }
            if greatest < least {
                bail!("{}: {greatest_key} = {greatest} is under {least_key} = {least}", device.model);
            }
        }
    }
    if !(devices.w_grid_um.is_finite() && devices.w_grid_um > 0.0) {
        bail!("w_grid_um = {} must be a positive finite number", devices.w_grid_um);
    }
    if devices.row_fingers_max == 0 {
        bail!("row_fingers_max must be at least 1");
    }
    if !(devices.supply_v.is_finite() && devices.supply_v > 0.0) {
        bail!("supply_v = {} must be a positive finite number", devices.supply_v);
    }
    check_tables(&devices.tables, devices.supply_v)?;
    for device in &devices.device {
        let lengths = device.table_l_um.as_ref().unwrap_or(&devices.tables.l_um);
        if device.table_l_um.is_some() {
            check_axis(&format!("{}: table_l_um", device.model), lengths, f64::MIN_POSITIVE)?;
        }
        if let Some(bad) = lengths.iter().find(|l| **l < device.l_min_um - 1e-9 || **l > device.l_max_um + 1e-9) {
            bail!("{}: table length {bad} um is outside the model's {} to {} um", device.model, device.l_min_um, device.l_max_um);
        }
    }
    Ok(())
}

fn check_axis(key: &str, values: &[f64], least: f64) -> Result<()> {
    if values.len() < 2 {
        bail!("{key} needs at least two values");
    }
    if let Some(bad) = values.iter().find(|value| !(value.is_finite() && **value >= least)) {
        bail!("{key}: {bad} is not a finite value of at least {least}");
    }
    if values.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{key} must be strictly increasing: {values:?}");
    }
    Ok(())
}

fn check_tables(tables: &Tables, supply_v: f64) -> Result<()> {
    for crossing in &tables.crossings {
        if !crossing.temp.is_finite() || crossing.name.is_empty() || crossing.process.is_empty() {
            bail!("tables.crossings: {} needs a name, a process and a finite temp", crossing.name);
        }
    }
    let axes = [("tables.l_um", &tables.l_um, f64::MIN_POSITIVE), ("tables.vds", &tables.vds, f64::MIN_POSITIVE), ("tables.vsb", &tables.vsb, 0.0)];
    for (key, values, least) in axes {
        check_axis(key, values, least)?;
    }
    if let Some(vds) = tables.vds.iter().find(|vds| **vds > supply_v + 1e-9) {
        bail!("tables.vds: {vds} V is above supply_v = {supply_v} V");
    }
    let steps = [("tables.vgs_step", tables.vgs_step), ("tables.w_um", tables.w_um)];
    for (key, value) in steps {
        if !(value.is_finite() && value > 0.0) {
            bail!("{key} = {value} must be a positive finite number");
        }
    }
    if tables.fingers == 0 {
        bail!("tables.fingers must be at least 1");
    }
    if let Noise::Analysis { vgs_step, .. } = &tables.noise {
        let ratio = vgs_step / tables.vgs_step;
        if !(ratio.is_finite() && ratio >= 1.0 && (ratio - ratio.round()).abs() < 1e-6) {
            bail!("tables.noise.vgs_step = {vgs_step} must be a whole multiple of tables.vgs_step = {}", tables.vgs_step);
        }
    }
    for column in OP_COLUMNS {
        match tables.columns.get(column) {
            None => bail!("tables.columns has no '{column}'"),
            Some(terms) if terms.is_empty() || terms.iter().any(|term| term.trim_start_matches('-').is_empty()) => {
                bail!("tables.columns.{column} = {terms:?} needs one or more operating-point names")
            }
            Some(_) => {}
        }
    }
    if let Some(extra) = tables.columns.keys().find(|key| !OP_COLUMNS.contains(&key.as_str())) {
        bail!("tables.columns.{extra} is not a column formed from the operating point ({})", OP_COLUMNS.join(", "));
    }
    Ok(())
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

    fn devices_text() -> String {
        fs::read_to_string(kits().join("sg13g2/devices.toml")).unwrap()
    }

    fn checked(text: &str) -> Result<()> {
        check(&toml::from_str(text)?)
    }

    #[test]
    fn sg13g2_limits() {
        let kit = open(&kits(), "sg13g2").unwrap();
        let pmos = kit.model("sg13_lv_pmos").unwrap();
        assert_eq!((pmos.w_max_um, pmos.l_max_um), (10.0, 10.0));
        assert_eq!(kit.devices.row_fingers_max, 64);
    }

    #[test]
    fn table_plans() {
        for name in ["sg13g2", "sky130"] {
            let kit = open(&kits(), name).unwrap();
            let tables = &kit.devices.tables;
            assert_eq!((tables.l_um.len(), tables.vds.len(), tables.vsb.len()), (6, 8, 3), "{name}");
            assert_eq!(*tables.vds.last().unwrap(), kit.devices.supply_v, "{name}");
            for device in &kit.devices.device {
                let lengths = kit.table_lengths(device);
                assert_eq!(lengths.len(), 6, "{}", device.model);
                assert!((lengths[0] - device.l_min_um).abs() < 1e-9, "{}", device.model);
            }
        }
        let sky130 = open(&kits(), "sky130").unwrap();
        assert_eq!(sky130.devices.device.len(), 4);
        assert!(matches!(sky130.devices.tables.noise, Noise::Analysis { .. }));
    }

    #[test]
    fn table_axis_out_of_order_fails() {
        let text = devices_text().replace("vds = [0.05, 0.1, 0.2,", "vds = [0.1, 0.05, 0.2,");
        let error = checked(&text).unwrap_err().to_string();
        assert!(error.contains("tables.vds must be strictly increasing"), "{error}");
    }

    #[test]
    fn table_vds_above_supply_fails() {
        let text = devices_text().replace("0.9, 1.2]", "0.9, 1.25]");
        let error = checked(&text).unwrap_err().to_string();
        assert!(error.contains("1.25 V is above supply_v = 1.2 V"), "{error}");
    }

    #[test]
    fn table_length_under_least_fails() {
        let text = devices_text().replace("l_um = [0.13,", "l_um = [0.12,");
        let error = checked(&text).unwrap_err().to_string();
        assert!(error.contains("sg13_lv_nmos: table length 0.12 um is outside the model's 0.13 to 10 um"), "{error}");
    }

    #[test]
    fn table_column_missing_or_unknown_fails() {
        let text = devices_text().replace("cdb = ", "cdx = ");
        let error = checked(&text).unwrap_err().to_string();
        assert!(error.contains("tables.columns has no 'cdb'"), "{error}");
    }

    #[test]
    fn greatest_under_least_fails() {
        let text = devices_text().replacen("l_max_um = 10.0", "l_max_um = 0.1", 1);
        let error = checked(&text).unwrap_err().to_string();
        assert!(error.contains("l_max_um = 0.1 is under l_min_um = 0.13"), "{error}");
    }

    #[test]
    fn limits_must_be_positive_and_finite() {
        for value in ["nan", "inf", "0.0", "-10.0"] {
            let text = devices_text().replacen("w_max_um = 10.0", &format!("w_max_um = {value}"), 1);
            let error = checked(&text).unwrap_err().to_string();
            assert!(error.contains("must be a positive finite number"), "{value}: {error}");
        }
        let text = devices_text().replace("row_fingers_max = 64", "row_fingers_max = 0");
        assert!(checked(&text).is_err());
    }

    #[test]
    fn missing_limit_fails() {
        let text = devices_text().replacen("w_max_um = 10.0\n", "", 1);
        assert!(toml::from_str::<Devices>(&text).is_err());
    }
}
