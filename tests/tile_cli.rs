use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;

use common::{fails_with, root};

fn scratch(name: &str) -> PathBuf {
    common::scratch("tile_cli", name)
}

fn tile(kit: &str, sizing: Option<&Path>, out: &Path) -> Output {
    tile_with(kit, sizing, None, out)
}

fn tile_with(kit: &str, sizing: Option<&Path>, floorplan: Option<&str>, out: &Path) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_temvc"));
    command.current_dir(root()).args(["tile", "--kit", kit]);
    if let Some(sizing) = sizing {
        command.arg("--sizing").arg(sizing);
    }
    if let Some(floorplan) = floorplan {
        command.arg("--floorplan").arg(floorplan);
    }
    command.arg("--out").arg(out.join("gds")).arg("--lef-out").arg(out.join("lef"));
    command.output().expect("temvc runs")
}

fn files_under(dir: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    if let Ok(entries) = fs::read_dir(dir) {
        for entry in entries.flatten() {
            let path = entry.path();
            if path.is_dir() {
                found.extend(files_under(&path));
            } else {
                found.push(path);
            }
        }
    }
    found
}

fn fails_clearly(output: &Output, out: &Path, phrases: &[&str]) {
    fails_with(output, phrases);
    assert!(files_under(out).is_empty(), "files written: {:?}", files_under(out));
}

#[test]
fn nokit_lists_the_known_kits_and_writes_nothing() {
    let out = scratch("nokit");
    let output = tile("nokit", None, &out);
    fails_clearly(&output, &out, &["unknown kit 'nokit'", "known kits: sg13g2, sky130"]);
}

#[test]
fn sky130_draws_its_six_rows_with_li1_and_the_lvt_marker() {
    let out = scratch("sky130");
    let output = tile("sky130", None, &out);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for cell in ["p2_row", "p3_row", "p1p0_row", "vc_row", "n2_row", "n3_row"] {
        let gds = fs::read(out.join(format!("gds/{cell}.gds"))).unwrap();
        // li1 (67/20) and mcon (67/44) in every row, lvtn (125/44) only over the LVT rows
        // a boundary's LAYER record followed by its DATATYPE record
        let has = |layer: u8, datatype: u8| gds.windows(12).any(|records| records == [0x00, 0x06, 0x0d, 0x02, 0x00, layer, 0x00, 0x06, 0x0e, 0x02, 0x00, datatype]);
        assert!(has(67, 20) && has(67, 44), "{cell}: no li1 or mcon");
        let lvt = matches!(cell, "vc_row" | "p3_row");
        assert_eq!(has(125, 44), lvt, "{cell}: lvtn");
        let lef = fs::read_to_string(out.join(format!("lef/{cell}.lef"))).unwrap();
        assert!(lef.contains("LAYER li1"), "{cell}: li1 not blocked in its LEF");
    }
}

/// A copy of the SKY130 kit folder whose rules.toml has one edit.
fn kit_with_rules(name: &str, edit: impl Fn(&str) -> String) -> PathBuf {
    let kits = scratch(&format!("kits_{name}"));
    let dir = kits.join("sky130");
    fs::create_dir_all(&dir).unwrap();
    for file in ["devices.toml", "rules.toml"] {
        let text = fs::read_to_string(root().join("kits/sky130").join(file)).unwrap();
        let text = if file == "rules.toml" { edit(&text) } else { text };
        fs::write(dir.join(file), text).unwrap();
    }
    kits
}

#[test]
fn bad_sky130_rules_name_the_key_and_write_nothing() {
    let cases: [(&str, fn(&str) -> String, &[&str]); 4] = [
        ("missing", |text| text.lines().filter(|line| !line.starts_with("li1_space")).collect::<Vec<_>>().join("\n"), &["missing rule 'li1_space'"]),
        ("off_grid", |text| text.replace("um = 0.17, rule = \"li.3\"", "um = 0.172, rule = \"li.3\""), &["li1_space (li.3)", "off the 5 nm grid"]),
        ("unmapped", |text| text.replace("lvtn = [125, 44]", "lvtn = [125, 45]"), &["layer 'lvtn' = [125, 45] is not in the kit's layer map"]),
        ("garbled", |text| text.replace("[stack]", "[stack"), &["cannot parse"]),
    ];
    for (name, edit, phrases) in cases {
        let kits = kit_with_rules(name, edit);
        let out = scratch(&format!("bad_rules_{name}"));
        let output = Command::new(env!("CARGO_BIN_EXE_temvc"))
            .current_dir(root())
            .args(["tile", "--kit", "sky130", "--kits"])
            .arg(&kits)
            .arg("--out")
            .arg(out.join("gds"))
            .arg("--lef-out")
            .arg(out.join("lef"))
            .output()
            .unwrap();
        assert_eq!(output.status.code(), Some(1), "{name}");
        fails_clearly(&output, &out, phrases);
    }
}

#[test]
fn missing_sizing_writes_nothing() {
    let out = scratch("missing");
    let output = tile("sg13g2", Some(Path::new("tests/cases/sizing/absent.toml")), &out);
    fails_clearly(&output, &out, &["cannot read sizing file tests/cases/sizing/absent.toml"]);
}

#[test]
fn garbled_sizing_writes_nothing() {
    let out = scratch("garbled");
    let output = tile("sg13g2", Some(Path::new("tests/cases/sizing/garbled.toml")), &out);
    fails_clearly(&output, &out, &["cannot parse sizing file tests/cases/sizing/garbled.toml"]);
}

#[test]
fn undrawable_input_row_writes_no_cell() {
    let out = scratch("double_n1");
    let output = tile("sg13g2", Some(Path::new("tests/cases/sizing/double_n1.toml")), &out);
    fails_clearly(&output, &out, &["vc_row", "N0a 1, N1a 2", "can't be drawn"]);
}

#[test]
fn diode_net_without_an_inner_column_writes_no_cell() {
    let out = scratch("p1_two_fingers");
    let output = tile("sg13g2", Some(Path::new("tests/cases/sizing/p1_two_fingers.toml")), &out);
    fails_clearly(&output, &out, &["p1p0_row", "db is a gate and a diffusion net", "P1 needs at least two fingers"]);
}

#[test]
fn four_odd_nets_in_a_mirror_row_write_no_cell() {
    let out = scratch("p1p0_four_odd_nets");
    let output = tile("sg13g2", Some(Path::new("tests/cases/sizing/p1p0_four_odd_nets.toml")), &out);
    fails_clearly(&output, &out, &["p1p0_row", "P1a 3, P0a 3, P1b 3, P0b 3", "the nets da, out, db, ob", "at most two"]);
}

#[test]
fn unequal_unit_fingers_in_one_row_are_refused() {
    let out = scratch("unequal_units");
    let output = tile("sg13g2", Some(Path::new("tests/cases/sizing/unequal_units.toml")), &out);
    fails_clearly(&output, &out, &["vc_row", "one unit finger", "N1"]);
}

#[test]
fn wrong_polarity_is_refused() {
    let out = scratch("nmos_as_p3");
    let output = tile("sg13g2", Some(Path::new("tests/cases/sizing/nmos_as_p3.toml")), &out);
    fails_clearly(&output, &out, &["p3_row", "P3"]);
}

#[test]
fn huge_width_is_refused_before_drawing() {
    let out = scratch("p3_width_huge");
    let output = tile("sg13g2", Some(Path::new("tests/cases/sizing/p3_width_huge.toml")), &out);
    fails_clearly(
        &output,
        &out,
        &["sizing file tests/cases/sizing/p3_width_huge.toml", "P3: w_um = 1000000000 is over the greatest width 10 of sg13_lv_pmos"],
    );
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
}

#[test]
fn huge_finger_count_is_refused() {
    let out = scratch("p3_fingers_huge");
    let output = tile("sg13g2", Some(Path::new("tests/cases/sizing/p3_fingers_huge.toml")), &out);
    fails_clearly(
        &output,
        &out,
        &["sizing file tests/cases/sizing/p3_fingers_huge.toml", "P3: fingers = 100000 is over the greatest 64 fingers"],
    );
}

#[test]
fn length_past_the_models_is_refused() {
    let out = scratch("n0_length_huge");
    let output = tile("sg13g2", Some(Path::new("tests/cases/sizing/n0_length_huge.toml")), &out);
    fails_clearly(
        &output,
        &out,
        &["sizing file tests/cases/sizing/n0_length_huge.toml", "N0: l_um = 1000 is over the greatest length 10 of sg13_lv_nmos"],
    );
}

#[test]
fn nan_length_is_not_called_short() {
    let out = scratch("n0_length_nan");
    let output = tile("sg13g2", Some(Path::new("tests/cases/sizing/n0_length_nan.toml")), &out);
    fails_clearly(
        &output,
        &out,
        &["sizing file tests/cases/sizing/n0_length_nan.toml", "N0: l_um = NaN is not a finite number", "from 0.13 to 10 um"],
    );
    assert!(!String::from_utf8_lossy(&output.stderr).contains("least"));
}

#[test]
fn committed_sizing_gives_the_same_files_twice() {
    let first = scratch("committed_first");
    let second = scratch("committed_second");
    for out in [&first, &second] {
        let output = tile("sg13g2", None, out);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    }
    let mut names = vec!["gds/layers.toml".to_string()];
    for cell in ["p2_row", "p3_row", "p1p0_row", "vc_row", "n2_row", "n3_row"] {
        names.push(format!("gds/{cell}.gds"));
        names.push(format!("lef/{cell}.lef"));
    }
    for name in &names {
        let a = fs::read(first.join(name)).expect(name);
        let b = fs::read(second.join(name)).expect(name);
        assert!(!a.is_empty() && a == b, "{name} differs between two runs");
    }
    assert!(files_under(&first).iter().all(|path| !path.to_string_lossy().ends_with(".partial")));
}

#[test]
fn bad_floorplans_write_nothing() {
    let cases = [
        ("unknown_row", "unknown row 'n4_row'"),
        ("row_left_out", "rows left out: n2_row"),
        ("gap_under_rule", "the gap under p1p0_row is 0.235 um, under the 0.24 um of NW.f"),
        ("band_too_wide", "wider than every row"),
        ("column_too_narrow", "Metal3 column width is 190 nm, under the 200 nm of M3.a"),
        ("pin_without_column", "pin outt has no column"),
        ("pin_on_both_edges", "pin vdd is at both the top and the bottom edge"),
        ("pin_off_grid", "pin length = 1.0025 um is not a positive whole number of nm"),
        ("absent", "cannot read floorplan"),
    ];
    for (case, phrase) in cases {
        let out = scratch(&format!("floorplan_{case}"));
        let floorplan = format!("tests/cases/floorplan/{case}.toml");
        fails_clearly(&tile_with("sg13g2", None, Some(&floorplan), &out), &out, &[phrase]);
    }
}

#[test]
fn committed_floorplan_gives_the_top_cell() {
    let out = scratch("floorplan_committed");
    let output = tile_with("sg13g2", None, Some("designs/sg13g2/floorplan.toml"), &out);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for file in ["gds/ota.gds", "lef/ota.lef"] {
        assert!(out.join(file).is_file(), "{file}");
    }
}
