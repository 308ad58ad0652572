Resistor into a capacitor, output noise
* writes rc_noise_binary.raw and rc_noise_ascii.raw (spectra, totals); tests/conftest.py runs it in a temporary folder
vin in 0 dc 0 ac 1
* 4kTR at 27 C is 4.07 nV/sqrt(Hz); corner 1.0000 kHz
r1 in out 1k
c1 out 0 159.15494n
.control
noise v(out) vin dec 10 10 100k
setplot noise1
write rc_noise_binary.raw
set appendwrite
setplot noise2
write rc_noise_binary.raw
set filetype=ascii
unset appendwrite
setplot noise1
write rc_noise_ascii.raw
set appendwrite
setplot noise2
write rc_noise_ascii.raw
.endc
.end
