* hueco-bias master and slave 90-degree frequencies at one vtune
* ------------------------------------------------------------------------------
* pair.sp   slave against master with the loop held open
* ------------------------------------------------------------------------------
.include circuits/hueco_bias.spice

.param fref=20e6 vhold=1.4 trim=1 acref=0.2 acsig=0
.include benches/band.inc
.csparam fref={fref} trim={trim} vgiven={vhold}

* ------------------------------------------------------------------------------
* Supplies, bias and sources
* ------------------------------------------------------------------------------
Vdd     vdd   0  {vdd}
Vbench  vb    0  3.3
Iib     vb    ibias 10u
Rib     vb    ibias 10Meg
Vb1     band1 0  {vband1}
Vb0     band0 0  {vband0}
Vref    rs    0  dc 0 ac {acref}
Rref    rs    ref 50
Vsig    ss    0  dc 0 ac {acsig}
Rsig    ss    sig_in 50
Vsum    sum   0  1.2                                      $ summing node of the next stage
Rsum    sig_out sum 50
Cvt     vtune 0  0.5p

* ------------------------------------------------------------------------------
* Circuit, with vctrl held
* ------------------------------------------------------------------------------
* The 1 GH choke holds the integrator output at vhold for the operating point
* and is open at fref, so the loop is not run. Cquiet keeps the detector's
* linearized output at fref off vtune, where it would move the master alone.
Xdut    vdd 0 ibias ref sig_in sig_out vtune band1 band0 hueco_bias
Lhold   xdut.vctrl hold 1G
Vhold   hold  0  {vhold}
Cquiet  xdut.vctrl 0 1u

.control
* master to 90 degrees at fref, reference driven alone. The slave is compared
* with the master's own phase, so the trim need not be exact.
let mid = $&vgiven
if $&trim > 0
  set trim_out = mo
  set trim_in = mi
  set trim_tol = 1e-4
.include benches/trim_illinois.inc
end

* master phase at the final vhold
alterparam vhold = $&mid
reset
ac lin 1 $&fref $&fref
let phm = cphase(v(xdut.mo)/v(xdut.mi))
if phm > 0
  let phm = phm - 2*pi
end
let dphm = 1e3*(phm + pi/2)
set dphase_master = "$&dphm"
destroy

* slave at the same vtune, signal driven alone
alterparam acref = 0
alterparam acsig = 0.2
reset
ac lin 1 $&fref $&fref
let phs = cphase(v(xdut.so)/v(xdut.si))
if phs > 0
  let phs = phs - 2*pi
end
let dphs = 1e3*(phs + pi/2)
set dphase_slave = "$&dphs"
destroy

* A string keeps six digits, so the phases are carried as mrad from
* -90 degrees to hold the error's resolution near 1e-7 %.
let f90m = $&fref/tan((pi/2 - ($dphase_master)/1e3)/2)
let f90s = $&fref/tan((pi/2 - ($dphase_slave)/1e3)/2)
let err = 100*(f90s/f90m - 1)
echo "vhold_v = $&mid"
echo "pair_err_pct = $&err"
.endc
.end
