* hueco-bias closed loop: lock, tracking, ripple and power at fref
* ------------------------------------------------------------------------------
* loop.sp   whole circuit locked to a sine reference
* ------------------------------------------------------------------------------
.include circuits/hueco_bias.spice

.param fref=20e6 vstart=-1 h3=0 h5=0 p3=0 p5=0 fstep=0 tstep=6u aref=0.2 vinit=1.4 rhold=1
* Locked runs read tracking from 7 to 11 us and rail runs from 30 to 34 us, or
* from 32 to 36 us before the probe. At slow_hot the loop still settles there
* with a time constant near 3.3 us, so shorter runs move the figures.
.param probe={(vstart >= 0 && fref < 6e6) ? 1 : 0}
.param tstop={vstart < 0 ? (fstep != 0 ? 20u : 11u) : (probe ? 41u : 34u)}
.param fprobe={probe ? 0.8*fref : 0} tswitch={probe ? tstop-5u : tstop} tmax={1/(25*fref)}
.include benches/band.inc
.option method=gear reltol=1e-4
.csparam fstep={fstep} tstep={tstep} vstart={vstart} fref={fref} fprobe={fprobe} tstop={tstop} tswitch={tswitch} vsupply={vdd} tmax={tmax}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd     vdd   0  {vdd}
Vbench  vb    0  3.3
Iib     vb    ibias 10u
Rib     vb    ibias 10Meg                                 $ source output resistance
Vb1     band1 0  {vband1}
Vb0     band0 0  {vband0}

* ------------------------------------------------------------------------------
* Reference and signal through 50 ohm
* ------------------------------------------------------------------------------
* The signal tone switches to the probe at tswitch, after the tracking window,
* so the probe's delay sidebands are free of intermodulation with fref. Only
* runs from a rail at 5 MHz carry the probe, and elsewhere fprobe is zero and
* the tracking window ends at tstop.
* h3 and h5 are the reference's harmonics relative to the fundamental, p3 and
* p5 their phases in degrees. fstep steps the reference frequency by that
* share at tstep, with its phase continuous, for the loop's step response.
Bref    rsb   0  V = {aref}*(sin(2*pi*fref*time + {2*pi*fref*fstep}*max(time - {tstep}, 0)) + {h3}*sin(3*2*pi*fref*time + pi*{p3}/180) + {h5}*sin(5*2*pi*fref*time + pi*{p5}/180))
Vrefac  rs    rsb dc 0 ac 0.2                              $ AC drive for the trim search only
Rref    rs    ref 50
Bsig    ss    0  V = 0.2*((time < tswitch || fprobe == 0) ? sin(2*pi*fref*time) : sin(2*pi*fprobe*time))
Rsig    ss    sig_in 50
Vsum    sum   0  1.2                                      $ summing node of the next stage
Rsum    sig_out sum 50
Cvt     vtune 0  0.5p                                     $ routing to further slaves

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xdut    vdd 0 ibias ref sig_in sig_out vtune band1 band0 hueco_bias
.ic v(xdut.vctrl)={vstart < 0 ? vinit : vstart*vdd}

* ------------------------------------------------------------------------------
* Hold for the trim search
* ------------------------------------------------------------------------------
* The choke holds vctrl at DC during the AC trim and is open at fref. For the
* transient its resistor is raised to 1 Pohm, so that it no longer loads vctrl.
Lhold   xdut.vctrl hl 1G
Rhold   hl    hold {rhold}
Vhold   hold  0  {vinit}

.control
* master at 90 degrees, when the run starts from lock
if vstart < 0
.include benches/trim_secant.inc
  let ferr = 100*($fb/fref - 1)
  echo "vtrim_v = $vp"
  echo "trim_err_pct = $&ferr"
  alterparam vinit = $vp
end
alterparam rhold = 1e15
reset

save v(xdut.si) v(xdut.so) v(xdut.vctrl) i(vdd)
tran $&tmax $&tstop 0 $&tmax
let si = v(xdut.si)
let so = v(xdut.so)
let vctrl = v(xdut.vctrl)
let isupply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata loop.dat si so vctrl isupply
echo "fref $&fref" > loop.par
echo "fprobe $&fprobe" >> loop.par
echo "tswitch $&tswitch" >> loop.par
echo "tstop $&tstop" >> loop.par
echo "vdd $&vsupply" >> loop.par
echo "fstep $&fstep" >> loop.par
echo "tstep $&tstep" >> loop.par
.endc
.end
