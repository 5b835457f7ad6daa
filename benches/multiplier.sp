multiplier bench
* ------------------------------------------------------------------------------
* multiplier.sp   detector zero and slope behind two preamps
* ------------------------------------------------------------------------------

.include circuits/preamp.spice
.include circuits/multiplier.spice

.param fref = 20e6
.param lag  = 90
.csparam fref = {fref}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd_px   vdd_px   0    {vdd}
Vdd_py   vdd_py   0    {vdd}
Vdd_mul  vdd_mul  0    {vdd}

I_px     ib_px    0    10u
R_px     ib_px    0    10meg
I_py     ib_py    0    10u
R_py     ib_py    0    10meg
I_mul    ib_mul   0    10u
R_mul    ib_mul   0    10meg

* ------------------------------------------------------------------------------
* Section nodes
* ------------------------------------------------------------------------------
* The y node lags the x node by lag degrees. Both sources start on their own
* phase at t = 0, so no step is put into the slow networks.
V_x      src_x    0    SIN({vdd-0.85} 20m {fref} 0 0 0)
V_y      src_y    0    SIN({vdd-0.85} 20m {fref} 0 0 {-lag})
R_nx     src_x    nx   3k
C_nx     nx       0    0.3p
R_ny     src_y    ny   3k
C_ny     ny       0    0.3p

* ------------------------------------------------------------------------------
* Preamps and detector
* ------------------------------------------------------------------------------
Xpx      vdd_px   0    nx  xp  xn  ib_px  preamp
Xpy      vdd_py   0    ny  yp  yn  ib_py  preamp
Xmul     vdd_mul  0    xp  xn  yp  yn  outp  outn  ib_mul  multiplier

.control

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let preamp_ua = -i(vdd_px)*1e6
let mult_ua   = -i(vdd_mul)*1e6
let out_drop  = v(vdd_mul) - (v(outp) + v(outn))/2
echo "preamp_ua = $&preamp_ua"
echo "mult_ua = $&mult_ua"
echo "out_cm_drop_v = $&out_drop"

* ------------------------------------------------------------------------------
* Transients around lock
* ------------------------------------------------------------------------------
* Each run settles for 2 us (eight output time constants) and is averaged over
* the last microsecond, a whole number of periods at 5, 20 and 40 MHz.
let per   = 1/fref
let tstep = per/50
set per   = "$&per"
set tstep = "$&tstep"
set t_on  = 2u
set t_end = 3u

alterparam lag = 86
reset
tran $tstep $t_end 0 $tstep
let v_out = v(outp) - v(outn)
meas tran v_lo avg v_out from=$t_on to=$t_end
set v_lo = "$&v_lo"

alterparam lag = 94
reset
tran $tstep $t_end 0 $tstep
let v_out = v(outp) - v(outn)
meas tran v_hi avg v_out from=$t_on to=$t_end
set v_hi = "$&v_hi"

alterparam lag = 90
reset
tran $tstep $t_end 0 $tstep
let v_out  = v(outp) - v(outn)
let v_port = v(xp) - v(xn)
let v_gu   = v(xmul.axp) - v(xmul.axn)
let v_gl   = v(xmul.bxp) - v(xmul.bxn)
meas tran v_mid avg v_out  from=$t_on to=$t_end
meas tran x_pp  pp  v_port from=$t_on to=$t_end
meas tran n_pp  pp  v(nx)  from=$t_on to=$t_end
meas tran gu_pp pp  v_gu   from=$t_on to=$t_end
meas tran gl_pp pp  v_gl   from=$t_on to=$t_end

* ------------------------------------------------------------------------------
* Port skew
* ------------------------------------------------------------------------------
* x drives the cell A quad directly and the cell B lower pair, whose current
* is read as the difference of the two quad source nodes of cell B.
let v_low = v(xmul.sb2) - v(xmul.sb1)
meas tran t_up  when v_gu=0  rise=1 td=$t_on
meas tran t_low when v_low=0 rise=1 td=$t_on

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let v_lo     = $v_lo
let v_hi     = $v_hi
let per      = $per
let step_rad = 4*pi/180
let slope    = (v_hi - v_lo)/(2*step_rad)
let curve    = (v_hi - 2*v_mid + v_lo)/(2*step_rad*step_rad)
let shift    = -v_mid/slope
let shift    = -v_mid/(slope + curve*shift)
let skew     = t_low - t_up
let skew     = skew - per*floor(skew/per + 0.5)

let zero_err_pct = shift*100
let km_v_per_rad = -slope
let port_skew_ps = skew*1e12
let v_lock_mv    = v_mid*1e3
let port_amp_mv  = x_pp/2*1e3
let gate_up_mv   = gu_pp/2*1e3
let gate_low_mv  = gl_pp/2*1e3
let preamp_gain  = x_pp/n_pp

echo "zero_err_pct = $&zero_err_pct"
echo "km_v_per_rad = $&km_v_per_rad"
echo "port_skew_ps = $&port_skew_ps"
echo "v_at_lock_mv = $&v_lock_mv"
echo "port_amp_mv = $&port_amp_mv"
echo "gate_up_mv = $&gate_up_mv"
echo "gate_low_mv = $&gate_low_mv"
echo "preamp_gain = $&preamp_gain"

.endc

.end
