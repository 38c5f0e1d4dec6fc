use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;

use common::{fails_clearly, root};

fn scratch(name: &str) -> PathBuf {
    common::scratch("netlist_cli", name)
}

fn netlist(kit: &str, sizing: &str, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_temvc"))
        .current_dir(root())
        .args(["netlist", "--kit", kit, "--sizing", sizing])
        .arg("--out")
        .arg(out.join("ota.spice"))
        .arg("--benches")
        .arg(out.join("benches"))
        .output()
        .expect("temvc runs")
}

#[test]
fn nokit_writes_nothing() {
    let out = scratch("nokit");
    fails_clearly(&netlist("nokit", "tests/cases/model/sg13g2_a.toml", &out), &out, &["unknown kit 'nokit'", "known kits: sg13g2, sky130"]);
}

#[test]
fn missing_sizing_writes_nothing() {
    let out = scratch("missing");
    fails_clearly(&netlist("sg13g2", "tests/cases/model/absent.toml", &out), &out, &["cannot read sizing file tests/cases/model/absent.toml"]);
}

#[test]
fn garbled_sizing_writes_nothing() {
    let out = scratch("garbled");
    fails_clearly(&netlist("sg13g2", "tests/cases/sizing/garbled.toml", &out), &out, &["cannot parse sizing file tests/cases/sizing/garbled.toml"]);
}

#[test]
fn missing_group_writes_nothing() {
    let out = scratch("no_p2");
    fails_clearly(&netlist("sg13g2", "tests/cases/model/missing_device.toml", &out), &out, &["sizing has no [device.P2]"]);
}

#[test]
fn committed_sizing_gives_the_subcircuit_and_four_benches() {
    let out = scratch("committed");
    let output = netlist("sg13g2", "designs/sg13g2/sizing.toml", &out);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = fs::read_to_string(out.join("ota.spice")).unwrap();
    assert!(text.contains(".subckt ota vdd vss inp inn out ibias\n") && text.ends_with(".ends ota\n"), "{text}");
    assert_eq!(text.lines().filter(|line| line.starts_with('X')).count(), 18, "{text}");
    assert!(!text.contains(" m="), "{text}");
    for bench in ["ac", "loop", "offset", "range"] {
        let deck = fs::read_to_string(out.join("benches").join(format!("{bench}.spice"))).unwrap();
        assert!(deck.starts_with(&format!("* temvc {bench} bench")), "{bench}");
    }
}

#[test]
fn floorplan_gives_the_subcircuit_of_the_rows() {
    let out = scratch("floorplan");
    let output = Command::new(env!("CARGO_BIN_EXE_temvc"))
        .current_dir(root())
        .args(["netlist", "--kit", "sg13g2", "--floorplan", "designs/sg13g2/floorplan.toml"])
        .arg("--out")
        .arg(out.join("ota.spice"))
        .arg("--benches")
        .arg(out.join("benches"))
        .output()
        .expect("temvc runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let spice = fs::read_to_string(out.join("ota.spice")).unwrap();
    let placed: Vec<&str> = spice.lines().filter(|line| line.starts_with('X')).collect();
    assert_eq!(placed, [
        "Xp2_row t pbias vdd p2_row",
        "Xp3_row xa xb inp inn t p3_row",
        "Xp1p0_row da db out ob vdd p1p0_row",
        "Xvc_row da db xa xb vdd inp inn vss vc_row",
        "Xn2_row xa xb ibias pbias vss n2_row",
        "Xn3_row out ob vss n3_row",
    ]);
    let cdl = fs::read_to_string(out.join("ota.cdl")).unwrap();
    assert!(cdl.contains(".SUBCKT ota vdd vss inp inn out ibias\nXp2_row t pbias vdd / p2_row\n"), "{cdl}");
    assert_eq!(cdl.lines().filter(|line| line.starts_with('X')).count(), 6);
}

#[test]
fn bad_floorplan_writes_no_netlist() {
    let out = scratch("floorplan_bad");
    let output = Command::new(env!("CARGO_BIN_EXE_temvc"))
        .current_dir(root())
        .args(["netlist", "--kit", "sg13g2", "--floorplan", "tests/cases/floorplan/row_left_out.toml"])
        .arg("--out")
        .arg(out.join("ota.spice"))
        .arg("--benches")
        .arg(out.join("benches"))
        .output()
        .expect("temvc runs");
    fails_clearly(&output, &out, &["rows left out: n2_row"]);
}
