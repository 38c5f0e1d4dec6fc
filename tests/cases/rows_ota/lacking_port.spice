* pair_row, extracted without its vdd port
.subckt pair_row xa inp
Cw0 xa inp 1f
.ends pair_row
