* hueco-bias slave dynamic range: input at 1 % THD against output noise
* ------------------------------------------------------------------------------
* dr.sp   THD search and .noise of the slave
* ------------------------------------------------------------------------------
.include circuits/hueco_bias.spice

.param fref=20e6 vhold=1.4 amp=0.2 lhold=1G
.param ftone={fref/5} tsettle={4/ftone+2u} tstop={tsettle+2/ftone}
.param vband1={fref >= 12.5e6 ? vdd : 0} vband0={fref < 12.5e6 && fref >= 7.8e6 ? vdd : 0}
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
* trim vhold so that the slave is at 90 degrees at fref
set lo = 0.4
set hi = 2.8
repeat 16
  let mid = ($lo + $hi)/2
  alterparam vhold = $&mid
  reset
  ac lin 1 $&fref $&fref
  let ph = cphase(v(xdut.so)/v(xdut.si))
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
alterparam vhold = $&mid
reset

* noise at so from 100 kHz to fref
noise v(xdut.so) Vsig dec 20 100k $&fref
setplot noise2
set vnoise = "$&onoise_total"

* input amplitude for 1 % THD at so, by bisection in log, with vctrl held
* hard: in a transient the choke would let the idle integrator drift
setplot const
alterparam lhold = 1n
set alo = 0.02
set ahi = 3.0
set hlast = 0
repeat 9
  let amid = sqrt($alo*$ahi)
  alterparam amp = $&amid
  reset
  tran 2n $&tstop $&tsettle
  linearize v(xdut.so)
  let y = v(xdut.so) - mean(v(xdut.so))
  let w = 2*pi*const.ftone*time
  let h1 = 2*sqrt(mean(y*cos(w))^2 + mean(y*sin(w))^2)
  let hsum = 0
  let n = 2
  while n < 8
    let hsum = hsum + 4*(mean(y*cos(n*w))^2 + mean(y*sin(n*w))^2)
    let n = n + 1
  end
  let thd = sqrt(hsum)/h1
  if thd > 0.01
    set ahi = "$&amid"
  else
    set alo = "$&amid"
    set hlast = "$&h1"
  end
  destroy
end
let dr = 20*log10($hlast/sqrt(2)/$vnoise)
let noise_uv = $vnoise*1e6
echo "thd_amp_v = $alo"
echo "noise_uv = $&noise_uv"
echo "dr_db = $&dr"
.endc
.end
