* Shrivo bench fixture, included by every regulator deck (benches/*.sp) after the cells:
* the regulator with trim code 8, the ideal noiseless 1.2 V reference and the off-chip 1 uF with
* its ESR {esr}. Each deck adds its own VIN source (vvin), EN source (ven) and load.
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 shrivo_ldo
vref  VREF  0 dc 1.2
vtr0  TRIM0 0 dc 0
vtr1  TRIM1 0 dc 0
vtr2  TRIM2 0 dc 0
vtr3  TRIM3 0 dc {vdd}
cout  VOUT  vesr 1u
resr  vesr  0 {esr}
