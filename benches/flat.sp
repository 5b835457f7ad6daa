* hueco-bias slave gain flatness at its own 90-degree point
* ------------------------------------------------------------------------------
* flat.sp   slave AC response from 10 kHz to fref
* ------------------------------------------------------------------------------
.include circuits/hueco_bias.spice

.param fref=20e6 vhold=1.4
.include benches/band.inc
.csparam fref={fref}

* ------------------------------------------------------------------------------
* Supplies, bias and sources
* ------------------------------------------------------------------------------
Vdd     vdd   0  {vdd}
Vbench  vb    0  3.3
Iib     vb    ibias 10u
Rib     vb    ibias 10Meg
Vb1     band1 0  {vband1}
Vb0     band0 0  {vband0}
Vref    rs    0  dc 0
Rref    rs    ref 50
Vsig    ss    0  dc 0 ac 0.2
Rsig    ss    sig_in 50
Vsum    sum   0  1.2                                      $ summing node of the next stage
Rsum    sig_out sum 50
Cvt     vtune 0  0.5p

* ------------------------------------------------------------------------------
* Circuit, with vctrl held for the trim search
* ------------------------------------------------------------------------------
* The 1 GH choke holds the integrator output at vhold for the operating point
* and is open at every frequency of interest, so the loop is simply not run.
Xdut    vdd 0 ibias ref sig_in sig_out vtune band1 band0 hueco_bias
Lhold   xdut.vctrl hold 1G
Vhold   hold  0  {vhold}

.control
* slave to 90 degrees at fref
set trim_out = so
set trim_in = si
set trim_tol = 1e-3
.include benches/trim_illinois.inc

alterparam vhold = $&mid
reset
ac dec 50 10k $&fref
let gain = db(v(xdut.so)/v(xdut.si))
let gmax = maximum(gain)
let gmin = minimum(gain)
let flatness = gmax - gmin
echo "vhold_v = $&mid"
echo "flatness_db = $&flatness"
.endc
.end
