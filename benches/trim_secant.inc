* ------------------------------------------------------------------------------
* trim_secant.inc   master to 90 degrees, secant on f90
* ------------------------------------------------------------------------------
* Control lines for a deck's .control block. The deck gives the vectors fref
* and vsupply and a source vhold that holds vctrl, and reads the trim from $vp.
* f90 = fref / tan(-phase/2) is nearly linear in vctrl, so few operating points
* are needed, and each costs seconds of gmin stepping. A phase beyond
* -180 degrees counts as f90 = fref/10, which still drives the search upward.
* Near a band top f90 bends over and the secant creeps up from below, so
* 40 MHz at typ takes eight points. A search that has not converged voids the
* run, since the master would then start at the floor or the clamp instead of
* its 90-degree point.
let vnext = 0.4*vsupply
set vp = "$&vnext"
set va = 0
set fa = 0
set vb = 0
set fb = 0
set count = 0
repeat 10
  alter vhold dc = $vp
  ac lin 1 $&fref $&fref
  let ph = cphase(v(xdut.mo)/v(xdut.mi))
  if ph > 0
    let ph = ph - 2*pi
  end
  let fp = fref/10
  if ph > -pi
    let fp = fref/tan(-ph/2)
  end
  set fp = "$&fp"
  destroy
  set va = "$vb"
  set fa = "$fb"
  set vb = "$vp"
  set fb = "$fp"
  let vnext = 0.5*vsupply
  if $count > 0
    let vnext = $vb + 0.2
    if abs($fb - $fa) > 1e-6*fref
      let vnext = $vb + (fref - $fb)*($vb - $va)/($fb - $fa)
    end
  end
  * Once converged, two equal points would take the step above.
  if abs($fb - fref) < 1e-4*fref
    let vnext = $vb
  end
  if vnext < 0.1
    let vnext = 0.1
  end
  if vnext > vsupply - 0.1
    let vnext = vsupply - 0.1
  end
  set vp = "$&vnext"
  let count = $count + 1
  set count = "$&count"

  * Once converged, every further point repeats the last one.
  if abs($fb - fref) < 1e-4*fref
    break
  end
end

* convergence
if abs($fb - fref) >= 1e-4*fref
  echo "Error: trim did not converge, f90 = $fb Hz at $vb V"
  quit 1
end
