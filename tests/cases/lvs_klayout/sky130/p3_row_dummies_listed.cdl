* Test case for checks/lvs_klayout.py, which must match in both passes: the p3_row CDL of
* tests/cases/rows/sky130/even.toml with its two end dummies listed. Every terminal of a dummy is on t,
* and the SKY130 deck keeps such a device in the extracted layout.
.SUBCKT p3_row xa xb inp inn t
MP3a xa inp t t sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4
MP3b xb inn t t sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4
Mdummy_left t t t t sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1
Mdummy_right t t t t sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1
.ENDS p3_row
