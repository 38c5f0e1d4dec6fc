* load_row, extracted under another name
.subckt load_row_flat gate rail drain
Cw0 gate rail 1f
.ends load_row_flat
