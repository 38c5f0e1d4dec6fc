* temvc thd bench: unity-gain follower, 100 kHz sine of @HALF_MV@ mV about vcm, @KIT@
* Typed out by temvc netlist from benches/templates/thd.spice and @SIZING@.
* Five periods settle; the next eleven, a whole odd number, are written out on a uniform 10 ns
* grid for benches/thd.py, which prints thd_db. The amplitude is printed beside it.
* Time steps are held to 40 ns (250 a period): against 10 ns steps the THD moved by 0.004 dB at
* tt and ff_cold on the extracted SG13G2 top cell and at ff_cold on SKY130, in a quarter of the time.
.param vcm=@VCM@
.param dvcm=0
.param half=@HALF_MV@e-3
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias @IBIAS@
vinp inp 0 sin({vcm+dvcm} {half} 100k)
xota vdd vss inp out out ibias ota
cload out 0 {cload}

.control
tran 10n 160u 50u 40n
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata thd_wave.txt v(out)
let amplitude_mv = @HALF_MV@
echo "amplitude_mv = $&amplitude_mv"
.endc
.end
