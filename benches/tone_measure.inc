* ------------------------------------------------------------------------------
* tone_measure.inc   tone, THD and tap gain from a transient
* ------------------------------------------------------------------------------
* Control lines for a deck's .control block, after a linearized transient over
* whole periods of the tone. The deck gives w (2 pi ftone time) and the vectors
* y (the output voltage), iin (the current into si) and itap (the current out
* of sig_out), each less its mean. The deck reads h1, the peak of y's
* fundamental, thd of y as a fraction, ithd and tthd of iin and itap in
* percent, tgain of the tap against the inverse of iin in percent, and
* tphase in degrees.
* Each sum starts from zero, so a missing vector leaves no earlier value behind.
foreach sig y iin itap
  let re = 0
  let im = 0
  let hsum = 0
  let re = mean($sig*cos(w))
  let im = mean($sig*sin(w))
  let n = 2
  while n < 8
    let hsum = hsum + 4*(mean($sig*cos(n*w))^2 + mean($sig*sin(n*w))^2)
    let n = n + 1
  end
  let re_$sig = re
  let im_$sig = im
  let thd_$sig = sqrt(hsum)/(2*sqrt(re^2 + im^2))
end
let h1 = 2*sqrt(re_y^2 + im_y^2)
let thd = thd_y
let ithd = 100*thd_iin
let tthd = 100*thd_itap

* A tap in phase with iin, not inverted, reads near -200 %.
let dot = re_itap*re_iin + im_itap*im_iin
let ratio = sqrt(re_itap^2 + im_itap^2)/sqrt(re_iin^2 + im_iin^2)
let tgain = 100*(-dot/abs(dot)*ratio - 1)
let tphase = 180/pi*atan((im_itap*re_iin - re_itap*im_iin)/dot)
