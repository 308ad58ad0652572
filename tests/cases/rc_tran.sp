RC low-pass, step response and dc transfer
* writes rc_tran_binary.raw and rc_tran_ascii.raw (dc, then tran); tests/conftest.py runs it in a temporary folder
vin in 0 dc 1
* time constant R C = 1 ms
r1 in out 1k
c1 out 0 1u
.ic v(out)=0
.control
dc vin 0 1 0.25
write rc_tran_binary.raw v(in) v(out)
set appendwrite
tran 50u 3m uic
write rc_tran_binary.raw v(out)
set filetype=ascii
unset appendwrite
setplot dc1
write rc_tran_ascii.raw v(in) v(out)
set appendwrite
setplot tran1
write rc_tran_ascii.raw v(out)
.endc
.end
