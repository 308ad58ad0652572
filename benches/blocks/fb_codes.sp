shrivo_fb at each trim code
.include cells/shrivo_fb.spice
VDD vin 0 {vdd}
VOUT vout 0 1.8 ac 1
* code to pin levels
VCODE code 0 8
BT0 t0 0 V = (floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2)) * v(vin)
BT1 t1 0 V = (floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4)) * v(vin)
BT2 t2 0 V = (floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8)) * v(vin)
BT3 t3 0 V = floor((v(code) + 0.5)/8) * v(vin)
* start low, as in regulation: the PMOS halves alone carry the taps
X1 vin 0 vout 0 t0 t1 t2 t3 fb shrivo_fb
* amplifier input pair, estimate
CEA fb 0 0.45p
.control
set num_threads=1
op
let idiv_ua = -1e6*i(VOUT)
let r8 = v(fb)/v(vout)
* operating-point check at code 8
if (idiv_ua < 3) | (idiv_ua > 6) | (abs(r8 - 0.6667) > 0.003) | (v(t3) < 0.9*v(vin))
  echo "ERROR: divider operating point out of band"
  print idiv_ua r8
  quit 1
end
let ratio8_err_ppm = 1e6*(r8*1.5 - 1)
print idiv_ua ratio8_err_ppm
* run one .op per code: a .dc sweep of the code left the tree's high-impedance nodes ~0.1 % short
* of convergence at some codes
set smin = 1
set smax = 0
* keep the counter a variable, not a vector: each op opens a new plot, where a vector is not found
set k = 0
while $k < 16
  alter VCODE dc = $k
  op
  let vo_pct = 100*(1.2*v(vout)/v(fb)/1.8 - 1)
  echo vout_code{$k}_pct = $&vo_pct
  if $k = 0
    set first = $&vo_pct
  else
    let st = $&vo_pct - $prev
    if st < $smin
      set smin = $&st
    end
    if st > $smax
      set smax = $&st
    end
  end
  set prev = $&vo_pct
  let kn = $k + 1
  set k = "$&kn"
end
let step_pct_min = $smin
let step_pct_max = $smax
let span_pct = $prev - $first
print step_pct_min step_pct_max span_pct
* flatness at code 8
alter VCODE dc = 8
ac dec 5 1k 100meg
let g = mag(v(fb))
meas ac fb_gain_1k find g at=1k
meas ac fb_gain_1meg find g at=1meg
meas ac fb_gain_10meg find g at=10meg
meas ac fb_gain_100meg find g at=100meg
.endc
.end
