* hueco-bias signal input stage: supply current, DC offset and output THD
* ------------------------------------------------------------------------------
* sig_input.sp   sig_input alone, output held at the section's input level
* ------------------------------------------------------------------------------
.include circuits/hueco_bias.spice

* itune defaults to its value at typ and 20 MHz. Pass the corner's own value
* with --at, since mid and the target peak both follow it.
.param fref=20e6 itune=33u amp=0.1 peak=2.85
.param ftone={fref/5} tsettle={1u+1/ftone} tstop={tsettle+3/ftone}
.csparam ftone={ftone} tstop={tstop} tsettle={tsettle} itune={itune} peak={peak}
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and replica level
* ------------------------------------------------------------------------------
* mid is made as in the converter, a quarter core M1 at Itune/4. The output is
* held at mid, because si is a full core M1 at Itune and sits at that level.
Vdd     vdd   0    {vdd}
Vcell   vddc  vdd  0
XMM     mid   mid  vdd  vdd  sg13_hv_pmos w=6u l=1u
Imid    mid   0    {itune/4}
Cmid    mid   vdd  1p
Eout    outh  0    mid  0  1
Vout    out   outh 0

* ------------------------------------------------------------------------------
* Source and cell
* ------------------------------------------------------------------------------
Vsig    ss    0    dc 0 sin(0 {amp} {ftone})
Rsig    ss    sig_in 50
Xsig    vddc  0  sig_in mid out sig_input

.control
* supply current and DC output current at 0 V in
op
let isup_ua = -i(vcell)*1e6
let idc_ua = i(vout)*1e6
set isup = "$&isup_ua"
set idc = "$&idc_ua"

* small-signal transconductance from a 20 mV DC step
dc vsig -10m 10m 20m
let gm_us = abs(i(vout)[1] - i(vout)[0])/20m*1e6
set gm = "$&gm_us"

* amplitude for a peak output current of peak times Itune, corrected once
setplot const
let amplitude = peak*itune/($gm*1e-6)
repeat 2
  set applied = "$&amplitude"
  alterparam amp = $applied
  reset
  tran 1n $&tstop $&tsettle 1n
  linearize i(vout)
  let y = i(vout) - mean(i(vout))
  let w = 2*pi*const.ftone*time
  let h1 = 2*sqrt(mean(y*cos(w))^2 + mean(y*sin(w))^2)
  let hsum = 0
  let n = 2
  while n < 8
    let hsum = hsum + 4*(mean(y*cos(n*w))^2 + mean(y*sin(n*w))^2)
    let n = n + 1
  end
  let thd = 100*sqrt(hsum)/h1
  let reached = h1/const.itune
  set thd = "$&thd"
  set reached = "$&reached"
  destroy
  setplot const
  let amplitude = amplitude*peak/$reached
end
let amp_mv = 1000*$applied
echo "isup_ua = $isup"
echo "idc_ua = $idc"
echo "gm_us = $gm"
echo "amp_mv = $&amp_mv"
echo "peak_itune = $reached"
echo "thd_pct = $thd"
.endc
.end
