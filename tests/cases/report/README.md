Cases of signoff's spec/values.csv for `temvc report` (src/report.rs, tests/report_cli.rs),
written for these tests: values.csv reads, and each other file must fail.
