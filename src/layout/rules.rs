//! Drawing rules of one kit, in integer nanometres. Only the tiler reads them.

use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::cell::RefCell;
use std::collections::{BTreeMap, BTreeSet};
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
    um: Option<f64>,
    rule: Option<String>,
    section: Option<String>,
    /// Why the kit has no such rule, in place of a value
    none: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RulesFile {
    grid: RuleEntry,
    layer_map: String,
    layers: BTreeMap<String, [i16; 2]>,
    lef_layers: BTreeMap<String, String>,
    stack: Stack,
    #[serde(default)]
    markers: BTreeMap<String, String>,
    rules: BTreeMap<String, RuleEntry>,
    drawing: BTreeMap<String, f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Stack {
    metals: Vec<String>,
    vias: Vec<String>,
    contact: String,
}

/// One cut of the stack from diffusion and poly up to metal1, with the metal that it lands on.
#[derive(Debug, Clone, Copy)]
pub struct ContactLevel {
    pub cut: Layer,
    pub metal: Layer,
    pub size: i64,
    pub space: i64,
    /// Enclosure of the cut by what lies under it: diffusion for the first, else the metal below.
    pub lower_enclosure: i64,
    pub metal_enclosure: i64,
    pub metal_endcap: i64,
    /// Width and space of the landing metal, where it is a local layer under metal1.
    pub metal_width: i64,
    pub metal_space: i64,
}

/// A threshold marker that a device model needs over its gates.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Marker {
    pub layer: Layer,
    pub gate_enclosure: i64,
    pub width: i64,
}

/// The second source/drain implant, on kits that draw one for each type.
#[derive(Debug, Clone, Copy)]
pub struct NImplant {
    pub layer: Layer,
    pub diff_enclosure: i64,
    pub tap_enclosure: i64,
    pub width: i64,
    pub pdiff_space: i64,
}

/// The poly-contact implant, on kits that have one.
#[derive(Debug, Clone, Copy)]
pub struct PolyContactImplant {
    pub layer: Layer,
    pub contact_enclosure: i64,
    pub gate_space: i64,
    pub width: i64,
}

#[derive(Debug, Clone)]
pub struct Layers {
    pub diff: Layer,
    pub tap: Layer,
    pub poly: Layer,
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
    /// Routing metals, lowest first, and the via above each but the last.
    pub metals: Vec<Layer>,
    pub vias: Vec<Layer>,
    /// The contact stack from diffusion and poly up to metal1, lowest cut first.
    pub contacts: Vec<ContactLevel>,
    /// Marker of each device model that needs one.
    pub markers: BTreeMap<String, Marker>,
    pub nimplant: Option<NImplant>,
    pub npc: Option<PolyContactImplant>,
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
    pub poly_contact_endcap: i64,
    pub poly_contact_to_diff: i64,
    /// Space from a poly contact to the p-implant, where the kit has that rule.
    pub poly_contact_to_pimplant: Option<i64>,
    pub diff_contact_to_gate: i64,
    pub metal1_width: i64,
    pub metal1_space: i64,
    pub metal1_wide_space: i64,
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
    pub pimplant_pgate_enclosure: Option<i64>,
    pub pimplant_ngate_space: Option<i64>,
    pub nwell_width: i64,
    pub nwell_pdiff_enclosure: i64,
    pub nwell_ntap_enclosure: i64,
    pub nwell_space: i64,
    pub nwell_space_other_net: i64,
    pub nwell_ptap_space: i64,
    pub tap_contact_extension: Option<i64>,
    /// Tap past a contact along a ring side, where the kit asks more than all round.
    pub tap_contact_endcap: Option<i64>,
    /// Farthest that n-type and p-type device diffusion may lie from a contacted tap of the
    /// other type, where the kit has those latch-up rules.
    pub latchup_ndiff_tap_distance: Option<i64>,
    pub latchup_pdiff_tap_distance: Option<i64>,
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

/// A length that may be zero (an enclosure that only asks for cover), as whole nm on the grid.
fn to_nm_or_zero(um: f64, what: &str, grid: i64) -> Result<i64> {
    if um == 0.0 {
        return Ok(0);
    }
    to_nm(um, what, grid)
}

/// Layer and datatype pairs that a KLayout layer-properties file lists, from its
/// `<source>L/D</source>` lines (an `@1` after them names the layout and is ignored).
pub fn layer_map_pairs(text: &str) -> Result<Vec<Layer>> {
    let mut pairs = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        let Some(rest) = line.strip_prefix("<source>") else { continue };
        let source = rest.strip_suffix("</source>").with_context(|| format!("layer map line {}: unclosed <source>", number + 1))?;
        let source = source.split('@').next().unwrap_or("");
        let pair = source.rsplit(' ').next().unwrap_or("");
        let parsed = pair.split_once('/').and_then(|(layer, datatype)| Some(Layer { layer: layer.parse().ok()?, datatype: datatype.parse().ok()? }));
        match parsed {
            Some(layer) => pairs.push(layer),
            None => bail!("layer map line {}: cannot read '{source}' as layer/datatype", number + 1),
        }
    }
    if pairs.is_empty() {
        bail!("the layer map lists no layer");
    }
    Ok(pairs)
}

impl Rules {
    /// The name of each drawn layer; where two names share one layer (Activ is both diff and
    /// tap on SG13G2), the first of them in alphabetical order.
    pub fn names_by_layer(&self) -> BTreeMap<Layer, String> {
        let mut names = BTreeMap::new();
        for (name, layer) in &self.layer_names {
            names.entry(*layer).or_insert_with(|| name.clone());
        }
        names
    }

    /// Reads a kit's rules and holds every drawn layer to the kit's layer map under PDK_ROOT.
    pub fn load(path: &Path) -> Result<Rules> {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let file: RulesFile =
            toml::from_str(&text).with_context(|| format!("cannot parse {}", path.display()))?;
        let map_path = crate::spice::pdk_root().join(&file.layer_map);
        let rules = Rules::from_file(file).with_context(|| format!("rules file {}", path.display()))?;
        let map = fs::read_to_string(&map_path).with_context(|| format!("rules file {}: cannot read the kit's layer map {}", path.display(), map_path.display()))?;
        let pairs = layer_map_pairs(&map).with_context(|| format!("rules file {}: layer map {}", path.display(), map_path.display()))?;
        rules.held_to_layer_map(&pairs).with_context(|| format!("rules file {}", path.display()))?;
        Ok(rules)
    }

    fn held_to_layer_map(&self, pairs: &[Layer]) -> Result<()> {
        for (name, layer) in &self.layer_names {
            if !pairs.contains(layer) {
                bail!("layer '{name}' = [{}, {}] is not in the kit's layer map", layer.layer, layer.datatype);
            }
        }
        Ok(())
    }

    fn from_file(file: RulesFile) -> Result<Rules> {
        let grid = to_nm(file.grid.um.context("grid needs um")?, "grid", 0)?;
        let layer = |name: &str| -> Result<Layer> {
            let [layer, datatype] = *file
                .layers
                .get(name)
                .with_context(|| format!("missing layer '{name}'"))?;
            Ok(Layer { layer, datatype })
        };
        // every rule of the file is read once at least, so a rule left over names what is missing
        let read: RefCell<BTreeSet<String>> = RefCell::new(BTreeSet::new());
        // a value with its rule name and section, or None where the file says why the kit has none
        let entry = |name: &str| -> Result<Option<(f64, &str)>> {
            let entry = file.rules.get(name).with_context(|| format!("missing rule '{name}'"))?;
            read.borrow_mut().insert(name.to_string());
            match (entry.um, entry.rule.as_deref(), entry.section.as_deref(), entry.none.as_deref()) {
                (Some(um), Some(rule), Some(section), None) if !rule.is_empty() && !section.is_empty() => Ok(Some((um, rule))),
                (None, None, None, Some(why)) if !why.is_empty() => Ok(None),
                _ => bail!("rule '{name}' needs um, its rule name and section, or none with the reason the kit has no such rule"),
            }
        };
        let rule = |name: &str| -> Result<i64> {
            let Some((um, rule)) = entry(name)? else {
                bail!("rule '{name}' is needed on every kit, but the file says the kit has none");
            };
            to_nm(um, &format!("{name} ({rule})"), grid)
        };
        let enclosure = |name: &str| -> Result<i64> {
            let Some((um, rule)) = entry(name)? else {
                bail!("rule '{name}' is needed on every kit, but the file says the kit has none");
            };
            to_nm_or_zero(um, &format!("{name} ({rule})"), grid)
        };
        let optional = |name: &str| -> Result<Option<i64>> {
            match entry(name)? {
                Some((um, rule)) => to_nm(um, &format!("{name} ({rule})"), grid).map(Some),
                None => Ok(None),
            }
        };
        let drawing = |name: &str| -> Result<i64> {
            let um = *file.drawing.get(name).with_context(|| format!("missing drawing value '{name}'"))?;
            to_nm(um, name, grid)
        };
        let layers = Layers {
            diff: layer("diff")?,
            tap: layer("tap")?,
            poly: layer("poly")?,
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

        // the stack: routing metals with the via above each, and the contacts up to metal1
        let stack = &file.stack;
        if stack.metals.is_empty() {
            bail!("the stack names no routing metal");
        }
        if stack.vias.len() + 1 != stack.metals.len() {
            bail!("the stack names {} vias between {} routing metals; it needs one between each two", stack.vias.len(), stack.metals.len());
        }
        let mut metals = Vec::new();
        for name in &stack.metals {
            metals.push(layer(name)?);
        }
        let mut vias = Vec::new();
        for name in &stack.vias {
            vias.push(layer(name)?);
        }
        for name in stack.metals.iter().chain(&stack.vias) {
            if !file.lef_layers.contains_key(name) {
                bail!("missing LEF layer name for '{name}'");
            }
        }
        let Some(top_contact) = stack.metals.iter().position(|name| name == "metal1") else {
            bail!("the stack's metals do not include metal1, which the rows' stripes and straps are drawn on");
        };
        for (index, name) in [(0, "via1"), (1, "via2")] {
            if stack.vias.get(top_contact + index).map(String::as_str) != Some(name) {
                bail!("the stack's vias above metal1 must be via1 and via2, in that order");
            }
        }
        let mut contacts = Vec::new();
        for level in 0..=top_contact {
            let cut = if level == 0 { stack.contact.as_str() } else { stack.vias[level - 1].as_str() };
            let metal = stack.metals[level].as_str();
            let lower = if level == 0 { "diff" } else { stack.metals[level - 1].as_str() };
            let local = level < top_contact;
            contacts.push(ContactLevel {
                cut: layer(cut)?,
                metal: layer(metal)?,
                size: rule(&format!("{cut}_size"))?,
                space: rule(&format!("{cut}_space"))?,
                lower_enclosure: enclosure(&format!("{lower}_{cut}_enclosure"))?,
                metal_enclosure: enclosure(&format!("{metal}_{cut}_enclosure"))?,
                metal_endcap: rule(&format!("{metal}_{cut}_endcap"))?,
                metal_width: if local { rule(&format!("{metal}_width"))? } else { rule("metal1_width")? },
                metal_space: if local { rule(&format!("{metal}_space"))? } else { rule("metal1_space")? },
            });
        }

        // markers by device model, each with its own rules
        let mut markers = BTreeMap::new();
        for (model, name) in &file.markers {
            let marker = Marker { layer: layer(name)?, gate_enclosure: rule(&format!("{name}_gate_enclosure"))?, width: rule(&format!("{name}_width"))? };
            markers.insert(model.clone(), marker);
        }
        let nimplant = match file.layers.contains_key("nimplant") {
            true => Some(NImplant {
                layer: layer("nimplant")?,
                diff_enclosure: rule("nimplant_diff_enclosure")?,
                tap_enclosure: rule("nimplant_tap_enclosure")?,
                width: rule("nimplant_width")?,
                pdiff_space: rule("nimplant_pdiff_space")?,
            }),
            false => None,
        };
        let npc = match file.layers.contains_key("npc") {
            true => Some(PolyContactImplant {
                layer: layer("npc")?,
                contact_enclosure: rule("npc_contact_enclosure")?,
                gate_space: rule("npc_gate_space")?,
                width: rule("npc_width")?,
            }),
            false => None,
        };

        let base = contacts[0];
        let rules = Rules {
            grid,
            layers,
            layer_names,
            lef_names,
            metals,
            vias,
            contacts,
            markers,
            nimplant,
            npc,
            rule_names: file.rules.iter().filter_map(|(key, entry)| Some((key.clone(), entry.rule.clone()?))).collect(),
            diff_width: rule("diff_width")?,
            diff_space: rule("diff_space")?,
            diff_extension: rule("diff_extension")?,
            poly_width: rule("poly_width")?,
            poly_space: rule("poly_space")?,
            poly_endcap: rule("poly_endcap")?,
            poly_to_diff: rule("poly_to_diff")?,
            contact_size: base.size,
            contact_space: base.space,
            diff_contact_enclosure: base.lower_enclosure,
            poly_contact_enclosure: rule("poly_contact_enclosure")?,
            poly_contact_endcap: rule("poly_contact_endcap")?,
            poly_contact_to_diff: rule("poly_contact_to_diff")?,
            poly_contact_to_pimplant: optional("poly_contact_to_pimplant")?,
            diff_contact_to_gate: rule("diff_contact_to_gate")?,
            metal1_width: rule("metal1_width")?,
            metal1_space: rule("metal1_space")?,
            metal1_wide_space: rule("metal1_wide_space")?,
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
            pimplant_pgate_enclosure: optional("pimplant_pgate_enclosure")?,
            pimplant_ngate_space: optional("pimplant_ngate_space")?,
            nwell_width: rule("nwell_width")?,
            nwell_pdiff_enclosure: rule("nwell_pdiff_enclosure")?,
            nwell_ntap_enclosure: rule("nwell_ntap_enclosure")?,
            nwell_space: rule("nwell_space")?,
            nwell_space_other_net: rule("nwell_space_other_net")?,
            nwell_ptap_space: rule("nwell_ptap_space")?,
            tap_contact_extension: optional("tap_contact_extension")?,
            tap_contact_endcap: optional("tap_contact_endcap")?,
            latchup_ndiff_tap_distance: optional("latchup_ndiff_tap_distance")?,
            latchup_pdiff_tap_distance: optional("latchup_pdiff_tap_distance")?,
            track_width: drawing("track_width")?,
            track_space: drawing("track_space")?,
            ring_clearance: drawing("ring_clearance")?,
        };
        let left: Vec<&String> = file.rules.keys().filter(|key| !read.borrow().contains(*key)).collect();
        if let Some(key) = left.first() {
            bail!("rule '{key}' is not read by the tiler: its layer, its level of the stack or its marker is missing, or the key is misspelt");
        }
        Ok(rules)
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

    fn sky130_text() -> String {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("kits/sky130/rules.toml");
        fs::read_to_string(path).unwrap()
    }

    fn parse(text: &str) -> Result<Rules> {
        Rules::from_file(toml::from_str(text)?)
    }

    fn without_line(text: &str, start: &str) -> String {
        let kept: Vec<&str> = text.lines().filter(|line| !line.starts_with(start)).collect();
        assert!(kept.len() + 1 == text.lines().count(), "{start}");
        kept.join("\n")
    }

    #[test]
    fn sky130_stack_from_licon_through_li1_and_mcon() {
        let rules = parse(&sky130_text()).unwrap();
        let names = rules.names_by_layer();
        let levels: Vec<(&str, &str)> = rules.contacts.iter().map(|level| (names[&level.cut].as_str(), names[&level.metal].as_str())).collect();
        assert_eq!(levels, vec![("contact", "li1"), ("mcon", "metal1")]);
        assert_eq!((rules.contacts[0].size, rules.contacts[0].space, rules.contacts[0].lower_enclosure), (170, 170, 60));
        assert_eq!((rules.contacts[0].metal_enclosure, rules.contacts[0].metal_endcap, rules.contacts[0].metal_width), (0, 80, 170));
        assert_eq!((rules.contacts[1].size, rules.contacts[1].space, rules.contacts[1].metal_enclosure, rules.contacts[1].metal_endcap), (170, 190, 30, 60));
        let metals: Vec<&str> = rules.metals.iter().map(|layer| names[layer].as_str()).collect();
        assert_eq!(metals, vec!["li1", "metal1", "metal2", "metal3"]);
        let vias: Vec<&str> = rules.vias.iter().map(|layer| names[layer].as_str()).collect();
        assert_eq!(vias, vec!["mcon", "via1", "via2"]);
        assert_eq!(rules.lef_names[&rules.metals[0]], "li1");
        let nimplant = rules.nimplant.unwrap();
        assert_eq!((nimplant.layer, nimplant.diff_enclosure), (Layer { layer: 93, datatype: 44 }, 125));
        assert_eq!(rules.npc.unwrap().contact_enclosure, 100);
        assert_eq!(rules.markers.len(), 2);
        assert_eq!(rules.markers["sky130_fd_pr__pfet_01v8_lvt"].layer, Layer { layer: 125, datatype: 44 });
        assert!(!rules.markers.contains_key("sky130_fd_pr__nfet_01v8"));
        assert_eq!(rules.poly_contact_to_pimplant, Some(110));
        assert_eq!(rules.pimplant_pgate_enclosure, None);
        // SG13G2 lands its contact on Metal1 and draws no second implant or marker
        let rules = parse(&sg13g2_text()).unwrap();
        assert_eq!(rules.contacts.len(), 1);
        assert!(rules.nimplant.is_none() && rules.npc.is_none() && rules.markers.is_empty());
        assert_eq!(rules.layers.tap, rules.layers.diff);
        assert_eq!(rules.names_by_layer()[&rules.layers.tap], "diff");
    }

    #[test]
    fn sky130_missing_keys_are_named() {
        for (line, phrase) in [
            ("mcon_space", "missing rule 'mcon_space'"),
            ("li1_contact_endcap", "missing rule 'li1_contact_endcap'"),
            ("nimplant_tap_enclosure", "missing rule 'nimplant_tap_enclosure'"),
            ("npc_gate_space", "missing rule 'npc_gate_space'"),
            ("lvtn_gate_enclosure", "missing rule 'lvtn_gate_enclosure'"),
            ("mcon = [", "missing layer 'mcon'"),
            ("tap = [", "missing layer 'tap'"),
        ] {
            let error = format!("{:#}", parse(&without_line(&sky130_text(), line)).unwrap_err());
            assert!(error.contains(phrase), "{line}: {error}");
        }
    }

    #[test]
    fn every_kit_states_each_rule_or_why_it_has_none() {
        // a rule of one kit only is still named on the other, with the reason
        let rules = parse(&sky130_text()).unwrap();
        assert_eq!((rules.pimplant_pgate_enclosure, rules.tap_contact_extension), (None, None));
        assert_eq!((rules.latchup_ndiff_tap_distance, rules.latchup_pdiff_tap_distance), (Some(15_000), Some(15_000)));
        let rules = parse(&sg13g2_text()).unwrap();
        assert_eq!((rules.poly_contact_to_pimplant, rules.tap_contact_endcap), (None, None));
        assert_eq!((rules.latchup_ndiff_tap_distance, rules.latchup_pdiff_tap_distance), (Some(20_000), Some(20_000)));
        for (kit, line) in [(sky130_text(), "latchup_ndiff_tap_distance"), (sky130_text(), "pimplant_pgate_enclosure"), (sg13g2_text(), "tap_contact_endcap")] {
            let error = format!("{:#}", parse(&without_line(&kit, line)).unwrap_err());
            assert!(error.contains(&format!("missing rule '{line}'")), "{error}");
        }
        // a misspelt key is left over
        let text = sky130_text().replace("latchup_pdiff_tap_distance", "latchup_pdiff_tap_distanse");
        let error = format!("{:#}", parse(&text).unwrap_err());
        assert!(error.contains("missing rule 'latchup_pdiff_tap_distance'"), "{error}");
        // a layer left out leaves its rules unread
        let error = format!("{:#}", parse(&without_line(&sky130_text(), "nimplant = [")).unwrap_err());
        assert!(error.contains("rule 'nimplant_diff_enclosure' is not read by the tiler"), "{error}");
        let error = format!("{:#}", parse(&sky130_text().replace("sky130_fd_pr__nfet_01v8_lvt = \"lvtn\"\nsky130_fd_pr__pfet_01v8_lvt = \"lvtn\"\n", "")).unwrap_err());
        assert!(error.contains("rule 'lvtn_gate_enclosure' is not read"), "{error}");
        // none in place of a rule the tiler needs, none beside a value, an empty reason
        for (old, new) in [
            ("poly_space = { um = 0.21, rule = \"poly.2\", section = \"poly.-\" }", "poly_space = { none = \"spaced by the contacts\" }"),
            ("{ um = 0.21, rule = \"poly.2\", section = \"poly.-\" }", "{ um = 0.21, rule = \"poly.2\", section = \"poly.-\", none = \"x\" }"),
            ("{ none = \"no rule asks psdm past a PMOS gate beyond psd.5a over the diffusion\" }", "{ none = \"\" }"),
        ] {
            let text = sky130_text().replace(old, new);
            assert_ne!(text, sky130_text());
            assert!(parse(&text).is_err(), "{new}");
        }
    }

    #[test]
    fn sky130_off_grid_and_garbled_values_fail() {
        let text = sky130_text().replace("um = 0.19, rule = \"ct.2\"", "um = 0.192, rule = \"ct.2\"");
        let error = format!("{:#}", parse(&text).unwrap_err());
        assert!(error.contains("mcon_space (ct.2)") && error.contains("grid"), "{error}");
        let text = sky130_text().replace("um = 0.08, rule = \"li.5\"", "um = \"0.08\", rule = \"li.5\"");
        assert!(parse(&text).is_err());
        // a negative enclosure is no cover at all
        let text = sky130_text().replace("um = 0.0, rule = \"ct.4\"", "um = -0.005, rule = \"ct.4\"");
        let error = format!("{:#}", parse(&text).unwrap_err());
        assert!(error.contains("li1_mcon_enclosure"), "{error}");
    }

    #[test]
    fn stack_without_a_via_between_two_metals_fails() {
        let text = sky130_text().replace("vias = [\"mcon\", \"via1\", \"via2\"]", "vias = [\"via1\", \"via2\"]");
        let error = format!("{:#}", parse(&text).unwrap_err());
        assert!(error.contains("2 vias between 4 routing metals"), "{error}");
    }

    #[test]
    fn marker_of_an_unknown_layer_fails() {
        let text = sky130_text().replace("sky130_fd_pr__nfet_01v8_lvt = \"lvtn\"", "sky130_fd_pr__nfet_01v8_lvt = \"hvtp\"");
        let error = format!("{:#}", parse(&text).unwrap_err());
        assert!(error.contains("missing layer 'hvtp'"), "{error}");
    }

    #[test]
    fn layer_map_holds_every_drawn_layer() {
        let map = "<layer-properties>\n <properties>\n  <source>65/20@1</source>\n </properties>\n <properties>\n  <source>li1.drawing 67/20@1</source>\n </properties>\n</layer-properties>\n";
        let pairs = layer_map_pairs(map).unwrap();
        assert_eq!(pairs, vec![Layer { layer: 65, datatype: 20 }, Layer { layer: 67, datatype: 20 }]);
        let rules = parse(&sky130_text()).unwrap();
        let error = format!("{:#}", rules.held_to_layer_map(&pairs).unwrap_err());
        assert!(error.contains("is not in the kit's layer map"), "{error}");
        // the kits' own maps hold every layer of their rules
        for (kit, map) in [("sky130", "sky130A/libs.tech/klayout/tech/sky130A.lyp"), ("sg13g2", "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")] {
            let text = fs::read_to_string(crate::spice::pdk_root().join(map)).unwrap();
            let rules = parse(&if kit == "sky130" { sky130_text() } else { sg13g2_text() }).unwrap();
            rules.held_to_layer_map(&layer_map_pairs(&text).unwrap()).unwrap();
        }
        assert!(layer_map_pairs("<source>65/x@1</source>").is_err());
        assert!(layer_map_pairs("<source>65/20@1").is_err());
        assert!(layer_map_pairs("no layers here").is_err());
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
