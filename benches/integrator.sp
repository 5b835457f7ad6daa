* integrator testbench
* ------------------------------------------------------------------------------
* integrator.sp   gain, unity-gain frequency, output current and offset
* ------------------------------------------------------------------------------

.include circuits/integrator.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd1    vdd1  0     {vdd}
Vdd2    vdd2  0     {vdd}
Vcm     cm    0     {vdd-0.6}
Vmid    mid   0     {vdd/2}

Iib1    ib1   0     10u
Rib1    ib1   0     10meg
Iib2    ib2   0     10u
Rib2    ib2   0     10meg

* ------------------------------------------------------------------------------
* Loop held at mid-supply for offset and AC gain
* ------------------------------------------------------------------------------
* The feedback is closed through 1 GH only at DC. Above a few mHz the 1 F
* capacitor grounds inn, so the AC response is open loop into the internal
* integrating capacitor.

Vinp    inp1  cm    dc 0 ac 1
Efb     fbo   cm    out1 mid 1
Lfb     fbo   inn1  1G
Cfb     inn1  0     1
X1      vdd1  0     inp1  inn1  out1  ib1   integrator

* ------------------------------------------------------------------------------
* Output held at mid-supply for the transfer curve
* ------------------------------------------------------------------------------

Vdiff   vd    0     0
Ep      inp2  cm    vd    0     0.5
En      inn2  cm    vd    0     -0.5
Vout    out2  mid   0
X2      vdd2  0     inp2  inn2  out2  ib2   integrator

.control
op
let offset_mv = 1000*(v(inp1)-v(inn1))
let idd_ua = -1e6*i(Vdd1)
let vhigh = v(vdd1)-0.4
let vhalf = v(vdd1)/2
let cmlow = v(vdd1)-0.9
let cmhigh = v(vdd1)-0.3
set vhigh = $&vhigh
set vhalf = $&vhalf
set cmlow = $&cmlow
set cmhigh = $&cmhigh
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"

* open-loop response
ac dec 20 0.1 10meg
meas ac dc_gain_db find vdb(out1) at=0.1
meas ac fu_hz when vdb(out1)=0
echo "dc_gain_db = $&dc_gain_db"
echo "fu_hz = $&fu_hz"

* transfer curve
dc Vdiff -0.5 0.5 0.005
let iout = 1e6*i(Vout)
let gm = deriv(iout)
meas dc iout_ua find iout at=0.4
meas dc iout_neg_ua find iout at=-0.4
meas dc gm_zero find gm at=0
meas dc gm_pos find gm at=0.2
meas dc gm_neg find gm at=-0.2
let gm_droop_pct = 100*(1-min(gm_pos, gm_neg)/gm_zero)
echo "iout_ua = $&iout_ua"
echo "iout_neg_ua = $&iout_neg_ua"
echo "gm_droop_pct = $&gm_droop_pct"

* gain at the ends of the output range
alter Vmid dc = 0.4
ac dec 20 0.1 10meg
meas ac gain_out_low_db find vdb(out1) at=0.1
echo "gain_out_low_db = $&gain_out_low_db"
alter Vmid dc = $vhigh
ac dec 20 0.1 10meg
meas ac gain_out_high_db find vdb(out1) at=0.1
echo "gain_out_high_db = $&gain_out_high_db"

* offset and gain at the ends of the input common-mode range
alter Vmid dc = $vhalf
alter Vcm dc = $cmlow
op
let offset_cm_low_mv = 1000*(v(inp1)-v(inn1))
echo "offset_cm_low_mv = $&offset_cm_low_mv"
alter Vcm dc = $cmhigh
op
let offset_cm_high_mv = 1000*(v(inp1)-v(inn1))
echo "offset_cm_high_mv = $&offset_cm_high_mv"
ac dec 20 0.1 10meg
meas ac gain_cm_high_db find vdb(out1) at=0.1
echo "gain_cm_high_db = $&gain_cm_high_db"
.endc

.end
