* follower testbench
* ------------------------------------------------------------------------------
* follower.sp   loop gain of the unity-gain tuning buffer
* ------------------------------------------------------------------------------

.include circuits/follower.spice
.include circuits/section_pair.spice

* ------------------------------------------------------------------------------
* Supply, bias and input
* ------------------------------------------------------------------------------

Vdd     vdd   0     {vdd}
Iib     ib    0     5u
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

* ------------------------------------------------------------------------------
* Load: both converters of the section pair, and eight further slaves
* ------------------------------------------------------------------------------
* The section nodes bias themselves, so the pair needs only its references,
* its band inputs and a summing node on sig_out.
Xpair   vdd   0 mi mo si so sig_out out band1 band0 midm mids ibm ibs ibpsi ibpso v2nm section_pair
Vb1     band1 0     {vdd}
Vb0     band0 0     0
Vsum    sum   0     1.2
Rsum    sig_out sum 50
Iibm    ibm   0     5u
Iibs    ibs   0     5u
Iibpsi  vdd   ibpsi 5.5u                               $ the replica preamps take their current in
Iibpso  vdd   ibpso 5.5u
XCl     out   0     cap_cmim w=25.8u l=25.8u                 $ 1 pF, eight further slaves and wiring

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
