* tone_measure.inc on synthetic tones of known amplitude, THD and tap gain
* ------------------------------------------------------------------------------
* run.sp   test deck for benches/tone_measure.inc
* ------------------------------------------------------------------------------
* Currents are carried as voltages, 1 V for 1 A. The tap is gain times the input
* tone, shifted by phase degrees, with its own 3rd harmonic.
.param ftone=1e6 amp=0.1 h2=0 h3=0 ih3=0 gain=-0.98 phase=0 th3=0
.csparam ftone={ftone}

By      ny    0  V = 1.5 + {amp}*(sin(2*pi*{ftone}*time) + {h2}*sin(4*pi*{ftone}*time) + {h3}*sin(6*pi*{ftone}*time))
Bin     nin   0  V = 2e-6 + 1e-5*(sin(2*pi*{ftone}*time) + {ih3}*sin(6*pi*{ftone}*time))
Btap    ntap  0  V = 1e-6 + {gain}*1e-5*(sin(2*pi*{ftone}*time + pi*{phase}/180) + {th3}*sin(6*pi*{ftone}*time))
Ry      ny    0  1k
Rin     nin   0  1k
Rtap    ntap  0  1k

.control
tran 1n 5u 1u 1n
linearize
let w = 2*pi*ftone*time
let y = v(ny) - mean(v(ny))
let iin = v(nin) - mean(v(nin))
let itap = v(ntap) - mean(v(ntap))
.include benches/tone_measure.inc
echo "h1 = $&h1"
echo "thd = $&thd"
echo "ithd = $&ithd"
echo "tthd = $&tthd"
echo "tgain = $&tgain"
echo "tphase = $&tphase"
.endc
.end
