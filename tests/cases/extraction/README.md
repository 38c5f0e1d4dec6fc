Cases of `temvc extraction` (src/extraction.rs, tests/extraction_cli.rs), written for these tests.
small.spice, ota.spice, schematic.csv, extracted.csv, limits.toml and config.toml read; each other
netlist and values file must fail.
