use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;

use common::{fails_clearly, root};

const CASES: &str = "tests/cases/extraction";

fn scratch(name: &str) -> PathBuf {
    common::scratch("extraction_cli", name)
}

fn extraction(kit: &str, schematic: &str, extracted: &str, netlist: &str, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_temvc"))
        .current_dir(root())
        .args(["extraction", "--kit", kit])
        .args(["--schematic", &format!("{CASES}/{schematic}"), "--extracted", &format!("{CASES}/{extracted}")])
        .args(["--netlist", &format!("{CASES}/{netlist}")])
        .args(["--limits", &format!("{CASES}/limits.toml"), "--config", &format!("{CASES}/config.toml")])
        .args(["--run", "the extraction cases"])
        .arg("--out")
        .arg(out.join("extraction.md"))
        .output()
        .expect("temvc runs")
}

#[test]
fn cases_set_each_rows_worst_side_by_side() {
    let out = scratch("good");
    let output = extraction("sg13g2", "schematic.csv", "extracted.csv", "ota.spice", &out);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = fs::read_to_string(out.join("extraction.md")).unwrap();
    for line in [
        "| dc_gain | binding | >= 38 dB | 40.8728 dB | ss_hot cload=5e-12 | 40.5100 dB | ss_hot cload=5e-12 | met |",
        "| supply_current | binding | <= 250 uA | 114.9710 uA | ss_hot cload=5e-12 | 115.2000 uA | ss_hot cload=5e-12 | met |",
        "| fom | stretch | >= 1000 MHz pF/mW | 944.5450 MHz pF/mW | ss_hot cload=5e-12 | 900.7000 MHz pF/mW | ss_hot cload=5e-12 | missed, 1 of 2 outside |",
        "| input_noise | stretch | none | 12.8988 uVrms to 16.3130 uVrms | tt cload=5e-12 to ss_hot cload=5e-12 | 13.0100 uVrms to 16.5000 uVrms | tt cload=5e-12 to ss_hot cload=5e-12 | no limit |",
        "| gbw_mismatch | own | >= 20 MHz | 24.8542 MHz | ss_hot cload=5e-12 sample 2 | 19.9900 MHz | ss_hot cload=5e-12 sample 2 | missed, 1 of 2 outside |",
        "| xa / xb | 14.500 fF | 15.900 fF | 0.100 fF | -9.21 % |",
        "| da / db | 9.100 fF | 11.100 fF | 0.000 fF | -19.80 % |",
        "| inp / inn | 9.900 fF | 10.500 fF | 4.400 fF | -5.88 % |",
    ] {
        assert!(text.contains(line), "'{line}' not in:\n{text}");
    }
    assert!(text.contains("from the extraction cases."), "{text}");
    let first = text.find("| dc_gain |").unwrap();
    assert!(first < text.find("| fom |").unwrap() && text.find("| fom |").unwrap() < text.find("| gbw_mismatch |").unwrap(), "{text}");
}

#[test]
fn a_row_missing_after_extraction_writes_nothing() {
    let out = scratch("extracted_missing");
    let output = extraction("sg13g2", "schematic.csv", "extracted_missing_row.csv", "ota.spice", &out);
    fails_clearly(&output, &out, &["no figure for row gbw_mismatch in the extracted figures"]);
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(printed.contains("| gbw_mismatch | own | >= 20 MHz | 24.8542 MHz | ss_hot cload=5e-12 sample 2 | missing |  | missing |"), "{printed}");
}

#[test]
fn a_row_missing_on_the_schematic_writes_nothing() {
    let out = scratch("schematic_missing");
    let output = extraction("sg13g2", "schematic_missing_row.csv", "extracted.csv", "ota.spice", &out);
    fails_clearly(&output, &out, &["no figure for row dc_gain in the schematic figures"]);
    assert!(String::from_utf8_lossy(&output.stdout).contains("| dc_gain | binding | >= 38 dB | missing |  | 40.5100 dB |"));
}

#[test]
fn schematic_figures_as_extracted_write_nothing() {
    let out = scratch("on_schematic");
    fails_clearly(
        &extraction("sg13g2", "schematic.csv", "extracted_on_schematic.csv", "ota.spice", &out),
        &out,
        &["extracted_on_schematic.csv: row dc_gain at tt cload=5e-12 was simulated on 'schematic'"],
    );
}

#[test]
fn garbled_or_short_netlists_write_nothing() {
    for (netlist, phrase) in [
        ("garbled_line.spice", "is not 'Cname node node value'"),
        ("bad_value.spice", "value '2.5q' is not a number"),
        ("small.spice", "small.spice: no net 'da'"),
        ("absent.spice", "cannot read extracted netlist"),
    ] {
        let out = scratch(netlist);
        fails_clearly(&extraction("sg13g2", "schematic.csv", "extracted.csv", netlist, &out), &out, &[phrase]);
    }
}

#[test]
fn nokit_writes_nothing() {
    let out = scratch("nokit");
    fails_clearly(
        &extraction("nokit", "schematic.csv", "extracted.csv", "ota.spice", &out),
        &out,
        &["unknown kit 'nokit'", "known kits: sg13g2, sky130"],
    );
}
