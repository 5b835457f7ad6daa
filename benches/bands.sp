* hueco-bias tuning range of the master in each band
* ------------------------------------------------------------------------------
* bands.sp   master 90-degree frequency with vctrl at either rail
* ------------------------------------------------------------------------------
.include circuits/hueco_bias.spice

.param vhold=0 vb1=0 vb0=0
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Supplies, bias and sources
* ------------------------------------------------------------------------------
Vdd     vdd   0  {vdd}
Vbench  vb    0  3.3
Iib     vb    ibias 10u
Rib     vb    ibias 10Meg
Vb1     band1 0  {vb1}
Vb0     band0 0  {vb0}
Vref    rs    0  dc 0 ac 0.2
Rref    rs    ref 50
Vsig    ss    0  dc 0
Rsig    ss    sig_in 50
Vsum    sum   0  1.2                                      $ summing node of the next stage
Rsum    sig_out sum 50
Cvt     vtune 0  0.5p

* ------------------------------------------------------------------------------
* Circuit, with vctrl held
* ------------------------------------------------------------------------------
Xdut    vdd 0 ibias ref sig_in sig_out vtune band1 band0 hueco_bias
Lhold   xdut.vctrl hold 1G
Vhold   hold  0  {vhold}
Cquiet  xdut.vctrl 0 1u

.control
* f90 from the phase of mo against mi, interpolated in log f where it
* crosses -90 degrees. No crossing in the sweep fails the run.
let code = 0
while code < 4
  let b1 = vsupply*floor(code/2)
  let b0 = vsupply*(code - 2*floor(code/2))
  alterparam vb1 = $&b1
  alterparam vb0 = $&b0
  let side = 0
  while side < 2
    let vh = side*vsupply
    alterparam vhold = $&vh
    reset
    ac dec 200 0.5e6 200e6
    let ph = cphase(v(xdut.mo)/v(xdut.mi))
    let fr = real(frequency)
    let k = 1
    let found = 0
    while k < length(ph)
      if found = 0
        if ph[k] < -pi/2
          if ph[k-1] >= -pi/2
            let x = (-pi/2 - ph[k-1])/(ph[k] - ph[k-1])
            let f90 = exp(ln(fr[k-1]) + x*(ln(fr[k]) - ln(fr[k-1])))
            let found = 1
          end
        end
      end
      let k = k + 1
    end
    if found = 0
      echo "Error: no 90-degree point in band $&code at vctrl $&vh V"
      quit 1
    end
    let fmhz = f90/1e6
    let itune = 1e6*(@n.xdut.xpair.xconvm.xmrt1.nsg13_hv_pmos[ids] + @n.xdut.xpair.xconvm.xmrt2.nsg13_hv_pmos[ids])
    if side = 0
      echo "f90_low_b$&code = $&fmhz"
      if code = 0
        echo "itune_low_ua = $&itune"
      end
    else
      echo "f90_high_b$&code = $&fmhz"
      if code = 0
        echo "itune_high_ua = $&itune"
      end
    end
    destroy
    let side = side + 1
  end
  let code = code + 1
end
.endc
.end
