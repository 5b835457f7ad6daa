bias start-up bench
* ------------------------------------------------------------------------------
* bias_startup.sp   constant-gm core from a supply ramp
* ------------------------------------------------------------------------------

.include circuits/bias.spice

.param t_ramp = 10u
.csparam t_ramp = {t_ramp}

* ------------------------------------------------------------------------------
* Supply ramp and bench current
* ------------------------------------------------------------------------------
* The start-up time is counted from the supply's 90 % point. The operating
* point is taken at 0 V, so the core begins with every node at
* vss and must be pulled out of its zero-current state.
V_dd     vdd      0    PWL(0 0 {t_ramp} {vdd})
I_bias   vdd      ibias  PWL(0 0 {t_ramp} 10u)

* ------------------------------------------------------------------------------
* Block inputs
* ------------------------------------------------------------------------------
* ib_pmi to ib_pso source current into preamp diodes; the other outputs sink
* it from PMOS diodes. The core's current is read from a copy of ib_int.
Xbias    vdd 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 bias
XMl1     ib1 ib1 0   0   sg13_hv_nmos w=4u  l=4u
XMl2     ib2 ib2 0   0   sg13_hv_nmos w=4u  l=4u
XMl3     ib3 ib3 0   0   sg13_hv_nmos w=4u  l=4u
XMl4     ib4 ib4 0   0   sg13_hv_nmos w=4u  l=4u
XMl5     ib5 ib5 vdd vdd sg13_hv_pmos w=8u  l=2u
XMl6     ib6 ib6 vdd vdd sg13_hv_pmos w=20u l=4u
XMl7     ib7 ib7 vdd vdd sg13_hv_pmos w=8u  l=2u
XMl8     ib8 ib8 vdd vdd sg13_hv_pmos w=8u  l=2u
XMl9     ib9 ib9 vdd vdd sg13_hv_pmos w=8u  l=2u
V_m1     vdd      vm1  0
XMs1     ib6s ib6 vm1 vm1 sg13_hv_pmos w=20u l=4u
R_s1     ib6s     0    10k

.control
set t_end = 30u
tran 10n $t_end
let i_core = i(v_m1)*1e6
meas tran i_end  avg i_core from=25u to=$t_end
let i_90 = 0.9*i_end
meas tran t_90 when i_core=i_90 rise=last
meas tran su_end find v(xbias.su) at=$t_end
meas tran idd_end avg i(v_dd) from=25u to=$t_end
let startup_us  = (t_90 - 0.9*t_ramp)*1e6
let core_out_ua = i_end
let bias_idd_ua = -idd_end*1e6
echo "startup_us = $&startup_us"
echo "core_out_ua = $&core_out_ua"
echo "su_end_v = $&su_end"
echo "bias_idd_ua = $&bias_idd_ua"
.endc

.end
