* ------------------------------------------------------------------------------
* trim_illinois.inc   one section to 90 degrees, false position
* ------------------------------------------------------------------------------
* Control lines for a deck's .control block. The deck sets trim_out and
* trim_in (the section's nodes under xdut), trim_tol (relative error of f90)
* and the vector fref, and reads the trim from the vector mid. The search
* bisects until it has seen both signs, then takes Illinois steps. A search
* that has not converged voids the run, since it would leave the section
* off its 90-degree point, at the floor or the clamp.
let vlo = 0.4
let vhi = 2.8
let elo = 0
let ehi = 0
let known = 0
let side = 0
let count = 0
while count < 14
  if known = 3
    let mid = vlo - elo*(vhi - vlo)/(ehi - elo)
  else
    let mid = (vlo + vhi)/2
  end
  alterparam vhold = $&mid
  reset
  ac lin 1 $&fref $&fref
  let ph = cphase(v(xdut.$trim_out)/v(xdut.$trim_in))
  if ph > 0
    let ph = ph - 2*pi
  end
  set ph = "$&ph"
  destroy
  let emid = $&fref/tan(-$ph/2) - $&fref
  if abs(emid) < $trim_tol*$&fref
    break
  end
  if emid > 0
    let vhi = mid
    let ehi = emid
    if side = 1
      let elo = elo/2
    end
    let side = 1
    if known < 2
      let known = known + 2
    end
  else
    let vlo = mid
    let elo = emid
    if side = -1
      let ehi = ehi/2
    end
    let side = -1
    if known = 0
      let known = 1
    end
    if known = 2
      let known = 3
    end
  end
  let count = count + 1
end

* convergence
if count >= 14
  echo "Error: trim of $trim_out did not converge, f90 - fref = $&emid Hz at $&mid V"
  quit 1
end
