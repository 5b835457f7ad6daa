* follower testbench
* ------------------------------------------------------------------------------
* follower.sp   loop gain of the unity-gain tuning buffer
* ------------------------------------------------------------------------------

.include circuits/follower.spice

* ------------------------------------------------------------------------------
* Supply, bias and input
* ------------------------------------------------------------------------------

Vdd     vdd   0     {vdd}
Iib     ib    0     10u
Rib     ib    0     10meg
Vin     inp   0     1.5

* ------------------------------------------------------------------------------
* Buffer with the loop broken for AC
* ------------------------------------------------------------------------------
* 1 GH closes the loop at DC. The test signal enters inn through 1 F, so the
* loop gain is -v(out)/v(inn).

X1      vdd   0     inp   inn   out   ib    follower
Lfb     out   inn   1G
Vinj    inj   0     dc 0 ac 1
Cinj    inj   inn   1

* stand-in for the converter gates and wiring, 1 pF
XCl     out   0     cap_cmim w=25.8u l=25.8u

.control
op
let idd_ua = -1e6*i(Vdd)
let offset_mv = 1000*(v(out)-v(inp))
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"

ac dec 50 1k 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac dc_loop_db find loop_db at=1k
meas ac ugf_hz when loop_db=0
meas ac crossing_ph find loop_ph when loop_db=0
meas ac loop_180_db find loop_db when loop_ph=-180
let pm_deg = 180+crossing_ph
let gain_margin_db = -loop_180_db
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "gain_margin_db = $&gain_margin_db"
.endc

.end
