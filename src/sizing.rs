use crate::layout::arrays::{ArrayDef, ARRAYS};
use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use serde::de::{self, Deserializer, Visitor};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::Path;

/// arrays::row closes each row with one dummy finger at either end.
const END_DUMMIES: u32 = 2;

#[derive(Debug, Clone)]
pub struct DeviceSize {
    pub model: String,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
}

/// Bias point of the whole amplifier; the tiler does not read it.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Amplifier {
    /// Input common mode in V
    pub vcm: f64,
    /// Reference current into the ibias pin in uA
    pub ibias_ua: f64,
    /// Half the step, and the sine amplitude, of the follower benches about vcm, in mV; the
    /// optimiser holds every row this far off vcm
    pub swing_mv: Option<f64>,
}

#[derive(Debug)]
pub struct Sizing {
    pub amplifier: Option<Amplifier>,
    pub device: BTreeMap<String, DeviceSize>,
}

/// One device group as the file gives it, before the kit's limits are applied.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct WrittenSize {
    model: String,
    w_um: f64,
    l_um: f64,
    #[serde(deserialize_with = "whole_number")]
    fingers: i64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct WrittenSizing {
    kit: String,
    amplifier: Option<Amplifier>,
    device: BTreeMap<String, WrittenSize>,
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
    let written: WrittenSizing = toml::from_str(&text)
        .with_context(|| format!("cannot parse sizing file {}", path.display()))?;
    check(written, kit).with_context(|| format!("sizing file {}", path.display()))
}

/// Reads a sizing from text, as load does from a file.
pub fn parse_text(text: &str, kit: &Kit) -> Result<Sizing> {
    let written: WrittenSizing = toml::from_str(text).context("cannot parse the sizing")?;
    check(written, kit)
}

/// Finger counts are read as any integer so that a negative or huge one reaches the range
/// check and gets the group and the limit in its message, not the parser's "expected u32".
fn whole_number<'de, D: Deserializer<'de>>(deserializer: D) -> Result<i64, D::Error> {
    struct WholeNumber;

    impl Visitor<'_> for WholeNumber {
        type Value = i64;

        fn expecting(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
            formatter.write_str("a whole number of fingers")
        }

        fn visit_i64<E: de::Error>(self, value: i64) -> Result<i64, E> {
            Ok(value)
        }
    }

    deserializer.deserialize_i64(WholeNumber)
}

fn on_grid(value_um: f64, grid_um: f64) -> bool {
    let steps = value_um / grid_um;
    (steps - steps.round()).abs() < 1e-6
}

fn check(written: WrittenSizing, kit: &Kit) -> Result<Sizing> {
    if written.kit != kit.name {
        bail!("written for kit '{}', not '{}'", written.kit, kit.name);
    }
    let grid = kit.devices.w_grid_um;
    let row_max = kit.devices.row_fingers_max;
    let mut device = BTreeMap::new();
    for (name, size) in written.device {
        let Some(model) = kit.model(&size.model) else {
            let known: Vec<&str> = kit.devices.device.iter().map(|d| d.model.as_str()).collect();
            bail!("{name}: unknown device '{}'; {} has {}", size.model, kit.name, known.join(", "));
        };
        let dimensions = [
            ("w_um", size.w_um, "width", model.w_min_um, model.w_max_um),
            ("l_um", size.l_um, "length", model.l_min_um, model.l_max_um),
        ];

        for (key, value, what, least, greatest) in dimensions {
            if !value.is_finite() {
                bail!("{name}: {key} = {value} is not a finite number; the {what} of {} runs from {least} to {greatest} um", model.model);
            }
        }

        for (key, value, what, least, _) in dimensions {
            if value < least {
                bail!("{name}: {key} = {value} is under the least {what} {least} of {}", model.model);
            }
        }
        if size.fingers < 1 {
            bail!("{name}: fingers = {} is under the least count of 1", size.fingers);
        }

        for (key, value, what, _, greatest) in dimensions {
            if value > greatest {
                bail!("{name}: {key} = {value} is over the greatest {what} {greatest} of {}", model.model);
            }
        }
        if size.fingers > i64::from(row_max) {
            bail!(
                "{name}: fingers = {} is over the greatest {row_max} fingers of one {} row (row_fingers_max)",
                size.fingers, kit.name
            );
        }

        if !on_grid(size.w_um, grid) || !on_grid(size.l_um, grid) {
            bail!("{name}: w_um = {} and l_um = {} must lie on the {} um grid", size.w_um, size.l_um, grid);
        }

        let fingers = u32::try_from(size.fingers).expect("fingers checked against row_fingers_max");
        device.insert(name, DeviceSize { model: size.model, w_um: size.w_um, l_um: size.l_um, fingers });
    }
    if let Some(amplifier) = &written.amplifier {
        let supply = kit.devices.supply_v;
        if !(amplifier.vcm.is_finite() && amplifier.vcm > 0.0 && amplifier.vcm < supply) {
            bail!("amplifier: vcm = {} V is not inside 0 to {supply} V", amplifier.vcm);
        }
        if !(amplifier.ibias_ua.is_finite() && amplifier.ibias_ua > 0.0) {
            bail!("amplifier: ibias_ua = {} is not a positive current", amplifier.ibias_ua);
        }
        if let Some(swing) = amplifier.swing_mv {
            if !(swing.is_finite() && swing > 0.0 && swing < 1e3 * supply / 2.0) {
                bail!("amplifier: swing_mv = {swing} is not inside 0 to half the supply");
            }
        }
    }
    let sizing = Sizing { amplifier: written.amplifier, device };

    for array in ARRAYS {
        let Some(fingers) = row_fingers(array, &sizing) else {
            continue;
        };
        if fingers > row_max {
            let groups: Vec<String> =
                array.links.iter().map(|link| format!("{} {}", link.group, sizing.device[link.group].fingers)).collect();
            bail!(
                "{}: {} and {END_DUMMIES} end dummies make {fingers} fingers, over the greatest {row_max} of one {} row (row_fingers_max)",
                array.cell,
                groups.join(" + "),
                kit.name
            );
        }
    }
    Ok(sizing)
}

/// Fingers of one drawn row, end dummies included; None while a group of the row is missing,
/// which the tiler reports when it reaches that row.
fn row_fingers(array: &ArrayDef, sizing: &Sizing) -> Option<u32> {
    let mut fingers = END_DUMMIES;
    for link in array.links {
        fingers += sizing.device.get(link.group)?.fingers;
    }
    Some(fingers)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit;
    use crate::layout::arrays;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn sg13g2() -> Kit {
        kit::open(&root().join("kits"), "sg13g2").unwrap()
    }

    fn parse(text: &str) -> Result<Sizing> {
        check(toml::from_str(text)?, &sg13g2())
    }

    fn arrays_case() -> String {
        fs::read_to_string(root().join("tests/cases/sizing/arrays_4_2_8.toml")).unwrap()
    }

    /// The arrays' test case with one group's fingers changed.
    fn with_fingers(group: &str, fingers: u32) -> String {
        let text = arrays_case();
        let start = text.find(&format!("[device.{group}]")).unwrap();
        let at = start + text[start..].find("fingers = ").unwrap();
        let end = at + text[at..].find('\n').unwrap();
        format!("{}fingers = {fingers}{}", &text[..at], &text[end..])
    }

    fn refusal(text: &str) -> String {
        parse(text).unwrap_err().to_string()
    }

    const GOOD: &str = "kit = \"sg13g2\"\n[device.N0]\nmodel = \"sg13_lv_nmos\"\nw_um = 1.0\nl_um = 0.5\nfingers = 4\n";

    #[test]
    fn committed_sizing_loads() {
        let sizing = load(&root().join("designs/sg13g2/sizing.toml"), &sg13g2()).unwrap();
        assert!(sizing.group("N0").is_ok());
        assert!(sizing.group("P3").is_ok());
    }

    #[test]
    fn amplifier_limits() {
        let with = |vcm: &str, ibias: &str| format!("{GOOD}\n[amplifier]\nvcm = {vcm}\nibias_ua = {ibias}\n");
        let sizing = parse(&with("0.55", "10")).unwrap();
        assert_eq!(sizing.amplifier.unwrap().vcm, 0.55);
        parse(&with("1.199", "0.001")).unwrap();
        for (text, phrase) in [
            (with("1.2", "10"), "vcm = 1.2 V is not inside 0 to 1.2 V"),
            (with("0", "10"), "vcm = 0 V is not inside"),
            (with("nan", "10"), "vcm = NaN V is not inside"),
            (with("0.55", "0"), "ibias_ua = 0 is not a positive current"),
            (with("0.55", "-10"), "ibias_ua = -10 is not a positive current"),
        ] {
            let error = parse(&text).unwrap_err().to_string();
            assert!(error.contains(phrase), "{error}");
        }
        assert!(parse(&format!("{GOOD}\n[amplifier]\nvcm = 0.55\n")).is_err());
        // k follows from P0's fingers; a sizing that still states it is refused
        let error = format!("{:#}", parse(&format!("{GOOD}\n[amplifier]\nvcm = 0.55\nk = 2\nibias_ua = 10\n")).unwrap_err());
        assert!(error.contains("unknown field `k`"), "{error}");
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

    #[test]
    fn width_just_over_greatest_fails() {
        let error = refusal(&GOOD.replace("w_um = 1.0", "w_um = 10.005"));
        assert!(error.contains("N0: w_um = 10.005 is over the greatest width 10 of sg13_lv_nmos"), "{error}");
        parse(&GOOD.replace("w_um = 1.0", "w_um = 10.0")).unwrap();
    }

    #[test]
    fn length_just_over_greatest_fails() {
        let error = refusal(&GOOD.replace("l_um = 0.5", "l_um = 10.005"));
        assert!(error.contains("N0: l_um = 10.005 is over the greatest length 10 of sg13_lv_nmos"), "{error}");
        parse(&GOOD.replace("l_um = 0.5", "l_um = 10.0")).unwrap();
    }

    #[test]
    fn group_fingers_just_over_greatest_fail() {
        let error = refusal(&GOOD.replace("fingers = 4", "fingers = 65"));
        assert!(error.contains("N0: fingers = 65 is over the greatest 64 fingers"), "{error}");
        parse(&GOOD.replace("fingers = 4", "fingers = 64")).unwrap();
    }

    #[test]
    fn rows_count_their_dummies() {
        let sizing = parse(&arrays_case()).unwrap();
        for (cell, count) in [("vc_row", 14), ("p3_row", 18)] {
            let array = arrays::find(cell).unwrap();
            let per_side: BTreeMap<&str, u32> =
                array.links.iter().map(|link| (link.group, sizing.device[link.group].fingers)).collect();
            assert_eq!(row_fingers(array, &sizing), Some(count), "{cell}");
            assert_eq!(arrays::row(array, &per_side).unwrap().len() as u32, count, "{cell}");
        }
    }

    #[test]
    fn vc_row_just_over_greatest_fails() {
        // every vc_row count is even, so 66 is the first one past 64
        let text = with_fingers("N1", 16).replace("fingers = 4", "fingers = 16");
        let error = refusal(&text);
        assert!(error.contains("vc_row: N0 16 + N1 16 + N1 16 + N0 16 and 2 end dummies make 66 fingers"), "{error}");
        assert!(error.contains("over the greatest 64"), "{error}");
        parse(&with_fingers("N1", 15).replace("fingers = 4", "fingers = 16")).unwrap();
    }

    #[test]
    fn p3_row_just_over_greatest_fails() {
        let error = refusal(&with_fingers("P3", 32));
        assert!(error.contains("p3_row: P3 32 + P3 32 and 2 end dummies make 66 fingers"), "{error}");
        assert!(error.contains("over the greatest 64"), "{error}");
        parse(&with_fingers("P3", 31)).unwrap();
    }

    #[test]
    fn fingers_beyond_u32_fail_on_the_limit() {
        let error = refusal(&GOOD.replace("fingers = 4", "fingers = 1000000000000"));
        assert!(error.contains("N0: fingers = 1000000000000 is over the greatest 64 fingers"), "{error}");
        let error = refusal(&GOOD.replace("fingers = 4", "fingers = -1"));
        assert!(error.contains("N0: fingers = -1 is under the least count of 1"), "{error}");
    }

    #[test]
    fn fractional_fingers_fail() {
        let error = format!("{:#}", parse(&GOOD.replace("fingers = 4", "fingers = 1e12")).unwrap_err());
        assert!(error.contains("expected a whole number of fingers"), "{error}");
    }

    #[test]
    fn width_not_finite_fails() {
        for value in ["nan", "inf", "-inf"] {
            let error = refusal(&GOOD.replace("w_um = 1.0", &format!("w_um = {value}")));
            assert!(error.contains("is not a finite number") && !error.contains("least"), "{value}: {error}");
        }
    }

    #[test]
    fn length_not_finite_fails() {
        for value in ["nan", "inf", "-inf"] {
            let error = refusal(&GOOD.replace("l_um = 0.5", &format!("l_um = {value}")));
            assert!(error.contains("is not a finite number") && !error.contains("least"), "{value}: {error}");
        }
        let error = refusal(&GOOD.replace("l_um = 0.5", "l_um = nan"));
        assert!(error.contains("N0: l_um = NaN is not a finite number"), "{error}");
    }
}
