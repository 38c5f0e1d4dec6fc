* Test case for checks/lvs_klayout.py, which must fail: p3_row_dummies_listed.cdl with 3 fingers on
* each P3 device at the drawn total width, so each finger is 6.67 um, not 5 um.
.SUBCKT p3_row xa xb inp inn t
MP3a xa inp t t sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=3
MP3b xb inn t t sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=3
Mdummy_left t t t t sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1
Mdummy_right t t t t sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1
.ENDS p3_row
