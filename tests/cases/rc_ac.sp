RC low-pass, ac response and operating point
* writes rc_ac_binary.raw and rc_ac_ascii.raw (op, then ac); tests/conftest.py runs it in a temporary folder
vin in 0 dc 1 ac 1
* corner 1/(2 pi R C) = 1.0000 kHz, a point of the dec 10 grid
r1 in out 1k
c1 out 0 159.15494n
.control
op
* v(in) is also the op plot's scale, so ngspice writes it twice; the reader takes one
write rc_ac_binary.raw v(in) v(out) i(vin)
set appendwrite
ac dec 10 100 10k
write rc_ac_binary.raw v(out) i(vin)
set filetype=ascii
unset appendwrite
setplot op1
write rc_ac_ascii.raw v(in) v(out) i(vin)
set appendwrite
setplot ac1
write rc_ac_ascii.raw v(out) i(vin)
.endc
.end
