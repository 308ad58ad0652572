* shrivo_ldo: top cell of the Shrivo regulator -- wiring of the eight leaf cells only.
* Pins: VIN (3.0-3.6 V), GND, VOUT (1.8 V, 0.1-40 mA, off-chip 1 uF), VREF (1.2 V), EN, TRIM0..TRIM3
* (static 0 / VIN levels; code 8 = TRIM3 high is nominal).
* The leaf cells are not included here: a deck includes them (signoff supplies its own copies of
* the listed leaves) and then this file.
*
* Two 0 V sources are the loop's measurement points (Tian's injection, loading kept): vprb_fb between
* the divider's tap and the amplifier's fb input, vprb_lim between the limiter's output and vea.
* They are wires in the product (0 V, no AC) and in the layout.
*
* Wire loads are estimates until the core is drawn (ideal capacitors, removed once extracted):
*   vg  0.1 pF: ~600 um of met2/met3 from the follower to the pass array and the replica
*   vea 0.05 pF: ~300 um from the amplifier to the follower, the tracking branch and the limiter
*   fb  0.05 pF: ~300 um from the divider tree to the input pair
.subckt shrivo_ldo VIN GND VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3
xbias  VIN GND EN bgood ib_ea ib_buf ib_lim ib_ss shrivo_bias
xss    VIN GND bgood ib_ss VREF fb vea ss release start shrivo_ss
xea    VIN GND bgood ib_ea VREF ss fb vea shrivo_ea
xbuf   VIN GND bgood ib_buf vea vg shrivo_buf
xpass  VIN vg VOUT shrivo_pass
xtrack VIN vg vea release shrivo_track
xilim  VIN GND bgood ib_lim VREF vg VOUT vea_lim shrivo_ilim
xfb    VIN GND VOUT start TRIM0 TRIM1 TRIM2 TRIM3 fb_div shrivo_fb
vprb_fb  fb_div fb 0
vprb_lim vea_lim vea 0
* estimated wire loads (see above)
cw_vg  vg  GND 0.1p
cw_fb  fb  GND 0.05p
.ends shrivo_ldo
