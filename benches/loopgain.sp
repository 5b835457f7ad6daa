* hueco-bias tuning-loop gain and phase margin
* ------------------------------------------------------------------------------
* loopgain.sp   detector slope by transient, integrator and V2 path by AC
* ------------------------------------------------------------------------------
* The loop gain is the detector's DC slope dVd/dvctrl, found from two short
* transients with vctrl held either side of lock, times the shapes of the
* paths that the slope lumps together: the ripple filter, the integrator, and
* vtune through the follower and the converter to the master's V2. The
* master's own phase response is faster than fref and is not included.
.include circuits/hueco_bias.spice

.param fref=20e6 vhold=1.4 lhold=1G fripple=700k
.include benches/band.inc
.csparam fref={fref} vsupply={vdd} fripple={fripple}
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies, bias and sources
* ------------------------------------------------------------------------------
Vdd     vdd   0  {vdd}
Vbench  vb    0  3.3
Iib     vb    ibias 10u
Rib     vb    ibias 10Meg
Vb1     band1 0  {vband1}
Vb0     band0 0  {vband0}
Vref    rs    0  dc 0 ac 0.2 sin(0 0.2 {fref})
Rref    rs    ref 50
Vsig    ss    0  sin(0 0.2 {fref})
Rsig    ss    sig_in 50
Vsum    sum   0  1.2                                      $ summing node of the next stage
Rsum    sig_out sum 50
Cvt     vtune 0  0.5p

* ------------------------------------------------------------------------------
* Circuit, vctrl held, and the AC current injected at the detector output
* ------------------------------------------------------------------------------
Xdut    vdd 0 ibias ref sig_in sig_out vtune band1 band0 hueco_bias
Lhold   xdut.vctrl hold {lhold}
Vhold   hold  0  {vhold}
Iinjp   0 xdut.dp dc 0 ac 0.5n
Iinjn   xdut.dn 0 dc 0 ac 0.5n

.control
* master at 90 degrees
.include benches/trim_secant.inc
let vlock = $vp

* detector slope, vctrl held hard on either side
let period = 1/fref
let tstop = 4u
let tfrom = tstop - 1u
let dv = 0.01
let vlow = vlock - dv
let vhigh = vlock + dv
alterparam lhold = 1n
alterparam vhold = $&vlow
reset
tran 0.5n $&tstop 0 1n
let vd = v(xdut.dp) - v(xdut.dn)
meas tran vdlow avg vd from=$&tfrom to=$&tstop
set vdlow = "$&vdlow"
destroy
alterparam vhold = $&vhigh
reset
tran 0.5n $&tstop 0 1n
let vd = v(xdut.dp) - v(xdut.dn)
meas tran vdhigh avg vd from=$&tfrom to=$&tstop
set vdhigh = "$&vdhigh"
destroy
let kdet = ($vdhigh - $vdlow)/(2*dv)
set kdet = "$&kdet"

* The ripple filter is taken as the single pole of the multiplier's drawn
* loads and ripple capacitor with the integrator's input (fripple). The AC
* analysis cannot give it, because at the zero-signal operating point the
* hard-switched quads show a spurious small-signal gain that swamps it.

* integrator and V2 path with vctrl free above a few hertz
* The reference's AC drive belongs to the trim search. Left on here, it
* reaches the detector through the preamps' reference filters and v2m
* through the core, and both corrupt the measured shapes.
alterparam lhold = 1G
alterparam vhold = $&vlock
reset
alter vref ac = 0
ac dec 40 1k 100meg
let vd = v(xdut.dp) - v(xdut.dn)
let integ = v(xdut.vctrl)/vd
let v2path = (v(xdut.xpair.v2m)/v(xdut.vctrl))/(v(xdut.xpair.v2m)[0]/v(xdut.vctrl)[0])
let filter = 1/(1 + j(frequency/fripple))
let ret = -$kdet*integ*filter*v2path
let mag = db(ret)
let pha = 180/pi*cph(ret)
meas ac fc when mag=0 fall=1
meas ac phc find pha at=$&fc
let pm = 180 + phc
let fc_khz = fc/1e3
echo "vlock_v = $&vlock"
echo "kdet_v_per_v = $kdet"
echo "fc_khz = $&fc_khz"
echo "pm_deg = $&pm"
.endc
.end
