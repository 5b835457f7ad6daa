* hueco-bias reference path: mi amplitude over tuning and harmonic suppression
* ------------------------------------------------------------------------------
* refpath.sp   ref_input and prefilter into the master, loop held open
* ------------------------------------------------------------------------------
.include circuits/hueco_bias.spice

.param fref=20e6 vhold=1.4 lhold=1G acref=0.2 h1=0.2 h3=0.005 h5=0.005 p3=117 p5=34
.include benches/band.inc
.param tsettle={1.5u + 10/fref} tstop={tsettle + 8/fref}
.csparam fref={fref} tstop={tstop} tsettle={tsettle} h3={h3} h5={h5}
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
Vref1   r1    0  dc 0 ac {acref} sin(0 {h1} {fref})
Vref3   r3    r1 sin(0 {h3*h1} {3*fref} 0 0 {p3})
Vref5   r5    r3 sin(0 {h5*h1} {5*fref} 0 0 {p5})
Rref    r5    ref 50
Vsig    ss    0  dc 0
Rsig    ss    sig_in 50
Vsum    sum   0  1.2                                      $ summing node of the next stage
Rsum    sig_out sum 50
Cvt     vtune 0  0.5p

* ------------------------------------------------------------------------------
* Circuit, with vctrl held
* ------------------------------------------------------------------------------
Xdut    vdd 0 ibias ref sig_in sig_out vtune band1 band0 hueco_bias
Lhold   xdut.vctrl hold {lhold}
Vhold   hold  0  {vhold}

.control
* mi against the pad over the tuning range, at fref
set mimin = 1e9
set mimax = 0
set vh = 0.8
repeat 8
  alterparam vhold = $vh
  reset
  ac lin 1 $&fref $&fref
  let gmi = 200*abs(v(xdut.mi)/v(ref))
  echo "mi at vhold $vh: $&gmi mV"
  if gmi < $mimin
    set mimin = "$&gmi"
  end
  if gmi > $mimax
    set mimax = "$&gmi"
  end
  let vn = $vh + 0.25
  set vh = "$&vn"
  destroy
end

* master to 90 degrees at fref
set lo = 0.4
set hi = 2.8
repeat 14
  let mid = ($lo + $hi)/2
  alterparam vhold = $&mid
  reset
  ac lin 1 $&fref $&fref
  let ph = cphase(v(xdut.mo)/v(xdut.mi))
  if ph > 0
    let ph = ph - 2*pi
  end
  if ph < -pi/2
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
  destroy
end
let mid = ($lo + $hi)/2
set vlock = "$&mid"
alterparam vhold = $&mid
reset

* small-signal suppression of the 3rd and 5th at lock
let f5 = 5*$&fref
ac lin 3 $&fref $&f5
let gain = abs(v(xdut.mi)/v(ref))
let s3 = gain[1]/gain[0]
let s5 = gain[2]/gain[0]
let mi = 200*gain[0]
set s3 = "$&s3"
set s5 = "$&s5"
set mimv = "$&mi"
destroy

* large signal at lock, vctrl held hard, first with a clean reference, then
* with its harmonics: the difference of the two phasors at mi is what the
* prefilter passes, apart from the distortion of the path itself
alterparam lhold = 1n
set h3given = "$&const.h3"
set h5given = "$&const.h5"
foreach run 0 1
  let hh3 = $run*$h3given
  let hh5 = $run*$h5given
  alterparam h3 = $&hh3
  alterparam h5 = $&hh5
  reset
  tran 0.5n $&tstop $&tsettle 0.5n
  linearize v(xdut.mi) v(ref)
  let w = 2*pi*const.fref*time
  let ym = v(xdut.mi) - mean(v(xdut.mi))
  let yp = v(ref) - mean(v(ref))
  let n = 1
  while n < 6
    let cm = mean(ym*cos(n*w))
    let sm = mean(ym*sin(n*w))
    let cp = mean(yp*cos(n*w))
    let sp = mean(yp*sin(n*w))
    set cm_$run$&n = "$&cm"
    set sm_$run$&n = "$&sm"
    set cp_$run$&n = "$&cp"
    set sp_$run$&n = "$&sp"
    let n = n + 2
  end
  destroy
end
let m1 = 2*sqrt(($cm_01)^2 + ($sm_01)^2)
let p1 = 2*sqrt(($cp_11)^2 + ($sp_11)^2)
let m3c = 2*sqrt(($cm_03)^2 + ($sm_03)^2)
let m5c = 2*sqrt(($cm_05)^2 + ($sm_05)^2)
let m3 = 2*sqrt((($cm_13) - ($cm_03))^2 + (($sm_13) - ($sm_03))^2)
let m5 = 2*sqrt((($cm_15) - ($cm_05))^2 + (($sm_15) - ($sm_05))^2)
let p3 = 2*sqrt(($cp_13)^2 + ($sp_13)^2)
let p5 = 2*sqrt(($cp_15)^2 + ($sp_15)^2)
let t3 = (m3/m1)/(p3/p1)
let t5 = (m5/m1)/(p5/p1)
let mi_tran_mv = 1000*m1
let hd3_mi_dbc = 20*log10(m3c/m1)
let hd5_mi_dbc = 20*log10(m5c/m1)

echo "vhold_v = $vlock"
echo "mi_mv = $mimv"
echo "mi_min_mv = $mimin"
echo "mi_max_mv = $mimax"
echo "supp3_ac = $s3"
echo "supp5_ac = $s5"
echo "mi_tran_mv = $&mi_tran_mv"
echo "hd3_mi_dbc = $&hd3_mi_dbc"
echo "hd5_mi_dbc = $&hd5_mi_dbc"
echo "supp3 = $&t3"
echo "supp5 = $&t5"
.endc
.end
