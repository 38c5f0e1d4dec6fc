Cases of scripts/rows_ota.py (tests/checks/test_rows_ota.py), written for these tests. ota.spice
places pair_row and load_row, whose schematics are pair_row.spice and load_row.spice; the
extracted netlists list their ports in another order than the schematics, and load_row's ports
are not named after the amplifier's nets. no_subckt.spice and lacking_port.spice must fail.
