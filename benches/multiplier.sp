detector bench
* ------------------------------------------------------------------------------
* multiplier.sp   detector zero and slope from the section nodes on
* ------------------------------------------------------------------------------

.include circuits/bias.spice
.include circuits/preamp.spice
.include circuits/multiplier.spice
.include circuits/integrator.spice

.param fref  = 20e6
.param lag   = 90
.param amp   = 80m
.param vnode = 0.9
.csparam fref = {fref}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd_b    vdd_b    0    {vdd}
Vdd_px   vdd_px   0    {vdd}
Vdd_py   vdd_py   0    {vdd}
Vdd_mul  vdd_mul  0    {vdd}
Vdd_int  vdd_int  0    {vdd}

I_bias   vdd_b    ibias  10u
Xbias    vdd_b    0    ibias ib_px ib_py ib_n1 ib_n2 ib_mul ib_int ib_n3 ib_n4 ib_n5 bias
XMl1     ib_n1    ib_n1  0     0     sg13_hv_nmos w=4u l=4u
XMl2     ib_n2    ib_n2  0     0     sg13_hv_nmos w=4u l=4u
XMl3     ib_n3    ib_n3  vdd_b vdd_b sg13_hv_pmos w=8u l=2u
XMl4     ib_n4    ib_n4  vdd_b vdd_b sg13_hv_pmos w=8u l=2u
XMl5     ib_n5    ib_n5  vdd_b vdd_b sg13_hv_pmos w=8u l=2u

* ------------------------------------------------------------------------------
* Section nodes
* ------------------------------------------------------------------------------
* Each node is the section's diode impedance, about 3 kOhm with 0.3 pF. The
* y node lags the x node by lag degrees. Both sources start on their own
* phase at t = 0, so no step is put into the coupling networks.
V_x      src_x    0    SIN({vdd-vnode} {amp} {fref} 0 0 0)
V_y      src_y    0    SIN({vdd-vnode} {amp} {fref} 0 0 {-lag})
R_nx     src_x    nx   3k
C_nx     nx       0    0.3p
R_ny     src_y    ny   3k
C_ny     ny       0    0.3p

* ------------------------------------------------------------------------------
* Detector and integrator
* ------------------------------------------------------------------------------
* The integrator's output is held at mid-supply, and its output current is
* the detector's error signal.
Xpx      vdd_px   0    nx  xp  xn  ib_px  preamp
Xpy      vdd_py   0    ny  yp  yn  ib_py  preamp
Xmul     vdd_mul  0    xp  xn  yp  yn  outp  outn  ib_mul  multiplier
Xint     vdd_int  0    outn outp vout ib_int integrator
V_out    vout     0    {vdd/2}

.control

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let bias_ua   = -i(vdd_b)*1e6
let preamp_ua = -i(vdd_px)*1e6
let mult_ua   = -i(vdd_mul)*1e6
let int_ua    = -i(vdd_int)*1e6
let out_drop  = v(vdd_mul) - (v(outp) + v(outn))/2
echo "bias_ua = $&bias_ua"
echo "preamp_ua = $&preamp_ua"
echo "mult_ua = $&mult_ua"
echo "int_ua = $&int_ua"
echo "out_cm_drop_v = $&out_drop"

* ------------------------------------------------------------------------------
* Transients around lock
* ------------------------------------------------------------------------------
* Each run settles for 5 us and is averaged over the last microsecond, a
* whole number of periods at 5, 20 and 40 MHz. The y source starts at its
* valley, so the lower-port coupling capacitors of cell A begin charged to
* the wrong level and need seven of their 0.7 us time constants. A 2 us
* settle left 0.5 % of false zero at 40 MHz.
let per   = 1/fref
let tstep = per/50
set per   = "$&per"
set tstep = "$&tstep"
set t_on  = 5u
set t_end = 6u

alterparam lag = 86
reset
tran $tstep $t_end 0 $tstep
let v_out = v(outp) - v(outn)
meas tran v_lo avg v_out from=$t_on to=$t_end
meas tran i_lo avg i(v_out) from=$t_on to=$t_end
set v_lo = "$&v_lo"
set i_lo = "$&i_lo"

alterparam lag = 94
reset
tran $tstep $t_end 0 $tstep
let v_out = v(outp) - v(outn)
meas tran v_hi avg v_out from=$t_on to=$t_end
meas tran i_hi avg i(v_out) from=$t_on to=$t_end
set v_hi = "$&v_hi"
set i_hi = "$&i_hi"

alterparam lag = 90
reset
tran $tstep $t_end 0 $tstep
let v_out  = v(outp) - v(outn)
let v_port = v(xp) - v(xn)
let v_gl   = v(xmul.bxp) - v(xmul.bxn)
meas tran v_mid avg v_out    from=$t_on to=$t_end
meas tran i_mid avg i(v_out) from=$t_on to=$t_end
meas tran x_pp  pp  v_port   from=$t_on to=$t_end
meas tran n_pp  pp  v(nx)    from=$t_on to=$t_end
meas tran gl_pp pp  v_gl     from=$t_on to=$t_end
meas tran rip_pp pp v_out    from=$t_on to=$t_end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The zero is taken from the integrator's output current, so that it holds
* the integrator's offset. The slope is read at the multiplier's output.
let v_lo     = $v_lo
let v_hi     = $v_hi
let i_lo     = $i_lo
let i_hi     = $i_hi
let step_rad = 4*pi/180
let slope    = (v_hi - v_lo)/(2*step_rad)
let curve    = (v_hi - 2*v_mid + v_lo)/(2*step_rad*step_rad)
let shift    = -v_mid/slope
let shift    = -v_mid/(slope + curve*shift)
let islope   = (i_hi - i_lo)/(2*step_rad)
let icurve   = (i_hi - 2*i_mid + i_lo)/(2*step_rad*step_rad)
let ishift   = -i_mid/islope
let ishift   = -i_mid/(islope + icurve*ishift)

let zero_err_pct  = ishift*100
let mult_zero_pct = shift*100
let km_v_per_rad  = -slope
let gm_int_us     = abs(islope/slope)*1e6
let v_lock_mv     = v_mid*1e3
let ripple_mv     = rip_pp/2*1e3
let port_amp_mv   = x_pp/2*1e3
let gate_low_mv   = gl_pp/2*1e3
let preamp_gain   = x_pp/n_pp

echo "zero_err_pct = $&zero_err_pct"
echo "mult_zero_pct = $&mult_zero_pct"
echo "km_v_per_rad = $&km_v_per_rad"
echo "gm_int_us = $&gm_int_us"
echo "v_at_lock_mv = $&v_lock_mv"
echo "ripple_mv = $&ripple_mv"
echo "port_amp_mv = $&port_amp_mv"
echo "gate_low_mv = $&gate_low_mv"
echo "preamp_gain = $&preamp_gain"

.endc

.end
