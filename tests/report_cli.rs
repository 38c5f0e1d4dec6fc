use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;

use common::{fails_clearly, root};

const CASES: &str = "tests/cases/report";

fn scratch(name: &str) -> PathBuf {
    common::scratch("report_cli", name)
}

fn report(kit: &str, values: &str, limits: &str, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_temvc"))
        .current_dir(root())
        .args(["report", "--kit", kit, "--values", values, "--limits", limits])
        .args(["--config", &format!("{CASES}/config.toml"), "--run", "the report cases"])
        .arg("--out")
        .arg(out.join("report.md"))
        .output()
        .expect("temvc runs")
}

#[test]
fn cases_give_each_rows_worst() {
    let out = scratch("good");
    let output = report("sg13g2", &format!("{CASES}/values.csv"), &format!("{CASES}/limits.toml"), &out);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = fs::read_to_string(out.join("report.md")).unwrap();
    assert!(text.contains("| dc_gain | binding, schematic | >= 38 dB | 40.3300 dB | ss_hot cload=5e-12 | 2 | met |"), "{text}");
    assert!(text.contains("| gbw | binding, schematic | >= 20 MHz | not a number | ss_hot cload=5e-12 | 2 | missed, 1 of 2 outside |"), "{text}");
    assert!(text.contains("| offset_sigma | own, schematic | <= 3 mV | 1.2299 mV | tt cload=5e-12, sigma of 30 samples | 2 | met |"), "{text}");
    assert!(text.contains("the figures of the report cases"), "{text}");
}

#[test]
fn nokit_writes_nothing() {
    let out = scratch("nokit");
    fails_clearly(
        &report("nokit", &format!("{CASES}/values.csv"), &format!("{CASES}/limits.toml"), &out),
        &out,
        &["unknown kit 'nokit'", "known kits: sg13g2, sky130"],
    );
}

#[test]
fn missing_or_garbled_values_write_nothing() {
    for (file, phrase) in [("absent.csv", "cannot read signoff's figures"), ("short_line.csv", "cannot read the line")] {
        let out = scratch(file);
        fails_clearly(&report("sg13g2", &format!("{CASES}/{file}"), &format!("{CASES}/limits.toml"), &out), &out, &[phrase]);
    }
}

#[test]
fn a_row_without_figures_writes_nothing() {
    let out = scratch("psrr");
    fails_clearly(
        &report("sg13g2", &format!("{CASES}/values.csv"), &format!("{CASES}/limits_psrr.toml"), &out),
        &out,
        &["no figure of signoff for row 'psrr'"],
    );
}

#[test]
fn an_own_row_that_a_limits_file_holds_writes_nothing() {
    let out = scratch("twice");
    fails_clearly(
        &report("sg13g2", &format!("{CASES}/values.csv"), "signoff/ota_sg13g2.limits.toml", &out),
        &out,
        &["row offset_sigma is also in signoff/ota_sg13g2.limits.toml"],
    );
}
