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
