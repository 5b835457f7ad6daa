* hueco-bias slave dynamic range: input at 1 % THD against output noise
* ------------------------------------------------------------------------------
* dr.sp   THD search and .noise of the slave
* ------------------------------------------------------------------------------
.include circuits/hueco_bias.spice

.param fref=20e6 vhold=1.4 amp=0.2 lhold=1G
.param ftone={fref/5} tsettle={1u+1/ftone} tstop={tsettle+3/ftone}
.include benches/band.inc
.csparam fref={fref} ftone={ftone} tstop={tstop} tsettle={tsettle}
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
Vref    rs    0  dc 0
Rref    rs    ref 50
Vsig    ss    0  dc 0 ac 1 sin(0 {amp} {ftone})
Rsig    ss    sig_in 50
Vsum    sum   0  1.2                                      $ summing node of the next stage
Rsum    sig_out sum 50
Cvt     vtune 0  0.5p

* ------------------------------------------------------------------------------
* Circuit, with vctrl held at the slave's 90-degree point
* ------------------------------------------------------------------------------
Xdut    vdd 0 ibias ref sig_in sig_out vtune band1 band0 hueco_bias
Lhold   xdut.vctrl hold {lhold}
Vhold   hold  0  {vhold}

.control
* slave to 90 degrees at fref
set trim_out = so
set trim_in = si
set trim_tol = 1e-3
.include benches/trim_illinois.inc
alterparam vhold = $&mid

* noise at so from 100 kHz to fref, vctrl held hard: with no reference tone in
* the linearized circuit, noise at mi would cross the multiplier at baseband,
* where a running detector moves it up to fref
alterparam lhold = 1n
reset
noise v(xdut.so) Vsig dec 20 100k $&fref 1
setplot noise2
set vnoise = "$&onoise_total"
print all > dr_noise.txt

* input amplitude for 1 % THD at so, by bisection in log, vctrl still held
* hard: in a transient the choke would let the idle integrator drift
* The tap current is read at the same amplitude against the current into si,
* which is the sum of sig_input's four output copies.
setplot const
set alo = 0.3
set ahi = 3.0
set hlast = 0
* If no amplitude meets 1 %, the tap is never read, and these start values
* fail both tap rows as hlast = 0 fails dr_db.
set tap_gain = 100
set tap_thd = 100
set tap_phase = 0
set in_thd = 100
repeat 5
  let amid = sqrt($alo*$ahi)
  alterparam amp = $&amid
  reset
  save v(xdut.so) i(vsum) @n.xdut.xsig.xmpo1.nsg13_hv_pmos[ids] @n.xdut.xsig.xmpo2.nsg13_hv_pmos[ids] @n.xdut.xsig.xmpo3.nsg13_hv_pmos[ids] @n.xdut.xsig.xmpo4.nsg13_hv_pmos[ids] @n.xdut.xsig.xmco1.nsg13_hv_nmos[ids] @n.xdut.xsig.xmco2.nsg13_hv_nmos[ids] @n.xdut.xsig.xmco3.nsg13_hv_nmos[ids] @n.xdut.xsig.xmco4.nsg13_hv_nmos[ids]
  tran 1n $&tstop $&tsettle 1n
  linearize
  let w = 2*pi*const.ftone*time
  let y = v(xdut.so) - mean(v(xdut.so))
  let iin = @n.xdut.xsig.xmpo1.nsg13_hv_pmos[ids] + @n.xdut.xsig.xmpo2.nsg13_hv_pmos[ids] + @n.xdut.xsig.xmpo3.nsg13_hv_pmos[ids] + @n.xdut.xsig.xmpo4.nsg13_hv_pmos[ids] - @n.xdut.xsig.xmco1.nsg13_hv_nmos[ids] - @n.xdut.xsig.xmco2.nsg13_hv_nmos[ids] - @n.xdut.xsig.xmco3.nsg13_hv_nmos[ids] - @n.xdut.xsig.xmco4.nsg13_hv_nmos[ids]
  let iin = iin - mean(iin)
  let itap = i(vsum) - mean(i(vsum))
.include benches/tone_measure.inc
  if thd > 0.01
    set ahi = "$&amid"
  else
    set alo = "$&amid"
    set hlast = "$&h1"
    set tap_gain = "$&tgain"
    set tap_thd = "$&tthd"
    set tap_phase = "$&tphase"
    set in_thd = "$&ithd"
  end
  destroy
end
let dr = 20*log10($hlast/sqrt(2)/$vnoise)
let noise_uv = $vnoise*1e6
let so_mv = $hlast*1000
let sig_mv = $alo*1000
echo "sig_peak_mv = $&sig_mv"
echo "so_peak_mv = $&so_mv"
echo "noise_uv = $&noise_uv"
echo "dr_db = $&dr"
echo "tap_gain_err_pct = $tap_gain"
echo "tap_thd_pct = $tap_thd"
echo "tap_phase_deg = $tap_phase"
echo "in_thd_pct = $in_thd"
.endc
.end
