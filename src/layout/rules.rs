//! Drawing rules of one kit, in integer nanometres. Only the tiler reads them.

use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RuleEntry {
    um: f64,
    rule: String,
    section: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RulesFile {
    grid: RuleEntry,
    layers: BTreeMap<String, [i16; 2]>,
    lef_layers: BTreeMap<String, String>,
    stack: Stack,
    rules: BTreeMap<String, RuleEntry>,
    drawing: BTreeMap<String, f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Stack {
    metals: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Layers {
    pub diff: Layer,
    pub poly: Layer,
    pub contact: Layer,
    pub metal1: Layer,
    pub metal1_pin: Layer,
    pub metal1_text: Layer,
    pub via1: Layer,
    pub metal2: Layer,
    pub metal2_pin: Layer,
    pub metal2_text: Layer,
    pub via2: Layer,
    pub metal3: Layer,
    pub metal3_pin: Layer,
    pub metal3_text: Layer,
    pub pimplant: Layer,
    pub nwell: Layer,
}

/// Every value the tiler draws to, in nm.
#[derive(Debug, Clone)]
pub struct Rules {
    pub grid: i64,
    pub layers: Layers,
    pub layer_names: BTreeMap<String, Layer>,
    /// Technology LEF name of each drawn layer that a LEF abstract names.
    pub lef_names: BTreeMap<Layer, String>,
    /// Routing metals, lowest first.
    pub metals: Vec<Layer>,
    /// The kit's name of each rule, by its key in the file (pimplant_space is pSD.b).
    pub rule_names: BTreeMap<String, String>,
    pub diff_width: i64,
    pub diff_space: i64,
    pub diff_extension: i64,
    pub poly_width: i64,
    pub poly_space: i64,
    pub poly_endcap: i64,
    pub poly_to_diff: i64,
    pub contact_size: i64,
    pub contact_space: i64,
    pub diff_contact_enclosure: i64,
    pub poly_contact_enclosure: i64,
    pub poly_contact_to_diff: i64,
    pub diff_contact_to_gate: i64,
    pub metal1_width: i64,
    pub metal1_space: i64,
    pub metal1_wide_space: i64,
    pub metal1_contact_endcap: i64,
    pub via1_size: i64,
    pub via1_space: i64,
    pub metal1_via1_enclosure: i64,
    pub metal1_via1_endcap: i64,
    pub metal2_width: i64,
    pub metal2_space: i64,
    pub metal2_via1_enclosure: i64,
    pub metal2_via1_endcap: i64,
    pub via2_size: i64,
    pub via2_space: i64,
    pub metal2_via2_enclosure: i64,
    pub metal2_via2_endcap: i64,
    pub metal3_width: i64,
    pub metal3_wide_space: i64,
    pub metal3_via2_enclosure: i64,
    pub metal3_via2_endcap: i64,
    pub pimplant_width: i64,
    pub pimplant_space: i64,
    pub pimplant_diff_enclosure_well: i64,
    pub pimplant_tap_enclosure: i64,
    pub pimplant_ndiff_space: i64,
    pub pimplant_ntap_space: i64,
    pub pimplant_pgate_enclosure: i64,
    pub pimplant_ngate_space: i64,
    pub nwell_width: i64,
    pub nwell_pdiff_enclosure: i64,
    pub nwell_ntap_enclosure: i64,
    pub nwell_space: i64,
    pub nwell_space_other_net: i64,
    pub nwell_ptap_space: i64,
    pub tap_contact_extension: i64,
    pub track_width: i64,
    pub track_space: i64,
    pub ring_clearance: i64,
}

/// A positive length in um as whole nm on the grid (no grid check with grid 0).
pub fn to_nm(um: f64, what: &str, grid: i64) -> Result<i64> {
    let nm = (um * 1000.0).round();
    if !(um > 0.0) || (um * 1000.0 - nm).abs() > 1e-6 {
        bail!("{what} = {um} um is not a positive whole number of nm");
    }
    let nm = nm as i64;
    if grid > 0 && nm % grid != 0 {
        bail!("{what} = {um} um is off the {grid} nm grid");
    }
    Ok(nm)
}

impl Rules {
    pub fn load(path: &Path) -> Result<Rules> {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let file: RulesFile =
            toml::from_str(&text).with_context(|| format!("cannot parse {}", path.display()))?;
        Rules::from_file(file).with_context(|| format!("rules file {}", path.display()))
    }

    fn from_file(file: RulesFile) -> Result<Rules> {
        let grid = to_nm(file.grid.um, "grid", 0)?;
        let layer = |name: &str| -> Result<Layer> {
            let [layer, datatype] = *file
                .layers
                .get(name)
                .with_context(|| format!("missing layer '{name}'"))?;
            Ok(Layer { layer, datatype })
        };
        let rule = |name: &str| -> Result<i64> {
            let entry = file.rules.get(name).with_context(|| format!("missing rule '{name}'"))?;
            if entry.rule.is_empty() || entry.section.is_empty() {
                bail!("rule '{name}' needs its rule name and section");
            }
            to_nm(entry.um, &format!("{name} ({})", entry.rule), grid)
        };
        let drawing = |name: &str| -> Result<i64> {
            let um = *file.drawing.get(name).with_context(|| format!("missing drawing value '{name}'"))?;
            to_nm(um, name, grid)
        };
        let layers = Layers {
            diff: layer("diff")?,
            poly: layer("poly")?,
            contact: layer("contact")?,
            metal1: layer("metal1")?,
            metal1_pin: layer("metal1_pin")?,
            metal1_text: layer("metal1_text")?,
            via1: layer("via1")?,
            metal2: layer("metal2")?,
            metal2_pin: layer("metal2_pin")?,
            metal2_text: layer("metal2_text")?,
            via2: layer("via2")?,
            metal3: layer("metal3")?,
            metal3_pin: layer("metal3_pin")?,
            metal3_text: layer("metal3_text")?,
            pimplant: layer("pimplant")?,
            nwell: layer("nwell")?,
        };
        let layer_names = file
            .layers
            .iter()
            .map(|(name, [layer, datatype])| (name.clone(), Layer { layer: *layer, datatype: *datatype }))
            .collect();
        let mut lef_names = BTreeMap::new();
        for (name, lef_name) in &file.lef_layers {
            lef_names.insert(layer(name)?, lef_name.clone());
        }
        if file.stack.metals.is_empty() {
            bail!("the stack names no routing metal");
        }
        let mut metals = Vec::new();
        for name in &file.stack.metals {
            metals.push(layer(name)?);
        }
        for name in file.stack.metals.iter().map(String::as_str).chain(["via1", "via2"]) {
            if !file.lef_layers.contains_key(name) {
                bail!("missing LEF layer name for '{name}'");
            }
        }
        Ok(Rules {
            grid,
            layers,
            layer_names,
            lef_names,
            metals,
            rule_names: file.rules.iter().map(|(key, entry)| (key.clone(), entry.rule.clone())).collect(),
            diff_width: rule("diff_width")?,
            diff_space: rule("diff_space")?,
            diff_extension: rule("diff_extension")?,
            poly_width: rule("poly_width")?,
            poly_space: rule("poly_space")?,
            poly_endcap: rule("poly_endcap")?,
            poly_to_diff: rule("poly_to_diff")?,
            contact_size: rule("contact_size")?,
            contact_space: rule("contact_space")?,
            diff_contact_enclosure: rule("diff_contact_enclosure")?,
            poly_contact_enclosure: rule("poly_contact_enclosure")?,
            poly_contact_to_diff: rule("poly_contact_to_diff")?,
            diff_contact_to_gate: rule("diff_contact_to_gate")?,
            metal1_width: rule("metal1_width")?,
            metal1_space: rule("metal1_space")?,
            metal1_wide_space: rule("metal1_wide_space")?,
            metal1_contact_endcap: rule("metal1_contact_endcap")?,
            via1_size: rule("via1_size")?,
            via1_space: rule("via1_space")?,
            metal1_via1_enclosure: rule("metal1_via1_enclosure")?,
            metal1_via1_endcap: rule("metal1_via1_endcap")?,
            metal2_width: rule("metal2_width")?,
            metal2_space: rule("metal2_space")?,
            metal2_via1_enclosure: rule("metal2_via1_enclosure")?,
            metal2_via1_endcap: rule("metal2_via1_endcap")?,
            via2_size: rule("via2_size")?,
            via2_space: rule("via2_space")?,
            metal2_via2_enclosure: rule("metal2_via2_enclosure")?,
            metal2_via2_endcap: rule("metal2_via2_endcap")?,
            metal3_width: rule("metal3_width")?,
            metal3_wide_space: rule("metal3_wide_space")?,
            metal3_via2_enclosure: rule("metal3_via2_enclosure")?,
            metal3_via2_endcap: rule("metal3_via2_endcap")?,
            pimplant_width: rule("pimplant_width")?,
            pimplant_space: rule("pimplant_space")?,
            pimplant_diff_enclosure_well: rule("pimplant_diff_enclosure_well")?,
            pimplant_tap_enclosure: rule("pimplant_tap_enclosure")?,
            pimplant_ndiff_space: rule("pimplant_ndiff_space")?,
            pimplant_ntap_space: rule("pimplant_ntap_space")?,
            pimplant_pgate_enclosure: rule("pimplant_pgate_enclosure")?,
            pimplant_ngate_space: rule("pimplant_ngate_space")?,
            nwell_width: rule("nwell_width")?,
            nwell_pdiff_enclosure: rule("nwell_pdiff_enclosure")?,
            nwell_ntap_enclosure: rule("nwell_ntap_enclosure")?,
            nwell_space: rule("nwell_space")?,
            nwell_space_other_net: rule("nwell_space_other_net")?,
            nwell_ptap_space: rule("nwell_ptap_space")?,
            tap_contact_extension: rule("tap_contact_extension")?,
            track_width: drawing("track_width")?,
            track_space: drawing("track_space")?,
            ring_clearance: drawing("ring_clearance")?,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn sg13g2_text() -> String {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("kits/sg13g2/rules.toml");
        fs::read_to_string(path).unwrap()
    }

    fn parse(text: &str) -> Result<Rules> {
        Rules::from_file(toml::from_str(text)?)
    }

    #[test]
    fn sg13g2_rules_in_nm() {
        let rules = parse(&sg13g2_text()).unwrap();
        assert_eq!(rules.grid, 5);
        assert_eq!(rules.poly_space, 180);
        assert_eq!(rules.contact_size, 160);
        assert_eq!(rules.metal2_via1_enclosure, 5);
        assert_eq!(rules.layers.diff, Layer { layer: 1, datatype: 0 });
        assert_eq!(rules.layers.metal2_text, Layer { layer: 10, datatype: 25 });
    }

    #[test]
    fn off_grid_rule_fails() {
        let text = sg13g2_text().replace("um = 0.18, rule = \"Gat.b\"", "um = 0.182, rule = \"Gat.b\"");
        let error = format!("{:#}", parse(&text).unwrap_err());
        assert!(error.contains("Gat.b") && error.contains("grid"), "{error}");
    }

    #[test]
    fn missing_rule_fails() {
        let text: String = sg13g2_text().lines().filter(|line| !line.starts_with("poly_space")).collect::<Vec<_>>().join("\n");
        let error = format!("{:#}", parse(&text).unwrap_err());
        assert!(error.contains("missing rule 'poly_space'"), "{error}");
    }

    #[test]
    fn missing_layer_fails() {
        let text: String = sg13g2_text().lines().filter(|line| !line.starts_with("via1 =")).collect::<Vec<_>>().join("\n");
        let error = format!("{:#}", parse(&text).unwrap_err());
        assert!(error.contains("missing layer 'via1'"), "{error}");
    }

    #[test]
    fn rule_without_name_fails() {
        let text = sg13g2_text().replace("rule = \"Gat.b\"", "rule = \"\"");
        assert!(parse(&text).is_err());
    }
}
