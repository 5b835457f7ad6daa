* hueco-bias start-up from a supply ramp to lock
* ------------------------------------------------------------------------------
* startup.sp   supply and bias ramp, then the loop locks
* ------------------------------------------------------------------------------
.include circuits/hueco_bias.spice

* vctrl still creeps at slow_hot after its lock near 21 us, and the final level
* is the mean of the last 5 us, so a run shorter than 34 us moves lock_us.
.param fref=20e6 tramp=2u tstop=34u tmax={1/(25*fref)}
.param share1={fref > 8.2e6 ? 1 : 0} share0={(fref > 13e6 || (fref > 5.2e6 && fref <= 8.2e6)) ? 1 : 0}
.csparam fref={fref} tstop={tstop} tramp={tramp} vsupply={vdd} tmax={tmax}
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply ramp with the bias current following it
* ------------------------------------------------------------------------------
Vdd     vdd   0  pwl(0 0 {tramp} {vdd})
Bib     vdd   ibias I = 10u*min(1, max(0, v(vdd)/{vdd}))
Rib     vdd   ibias 10Meg
Bb1     band1 0  V = v(vdd)*{share1}
Bb0     band0 0  V = v(vdd)*{share0}

* ------------------------------------------------------------------------------
* Reference and signal through 50 ohm
* ------------------------------------------------------------------------------
Vref    rs    0  sin(0 0.2 {fref})
Rref    rs    ref 50
Vsig    ss    0  sin(0 0.2 {fref})
Rsig    ss    sig_in 50
Bsum    sum   0  V = min(1.2, 0.4*v(vdd))
Rsum    sig_out sum 50
Cvt     vtune 0  0.5p

Xdut    vdd 0 ibias ref sig_in sig_out vtune band1 band0 hueco_bias

.control
save v(xdut.si) v(xdut.so) v(xdut.vctrl) i(vdd)
tran $&tmax $&tstop 0 $&tmax uic
let si = v(xdut.si)
let so = v(xdut.so)
let vctrl = v(xdut.vctrl)
let isupply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat si so vctrl isupply
let t90 = 0.9*tramp
echo "t90 $&t90" > startup.par
echo "tstop $&tstop" >> startup.par
.endc
.end
