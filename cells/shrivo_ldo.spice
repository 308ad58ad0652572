.subckt shrivo_ldo VIN GND VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3
xbias  VIN GND EN bgood ib_ea ib_buf ib_lim ib_ss shrivo_bias
xss    VIN GND bgood ib_ss VREF fb vea ss release start rampgate ramp shrivo_ss
xea    VIN GND bgood ib_ea VREF ss fb vea shrivo_ea
xbuf   VIN GND bgood ib_buf vea vg shrivo_buf
xpass  VIN vg VOUT rd shrivo_pass
xtrack VIN vg vea release shrivo_track
xilim  VIN GND bgood ib_lim VREF VOUT rd vea ramp_lim start rampgate shrivo_ilim
xfb    VIN GND VOUT start TRIM0 TRIM1 TRIM2 TRIM3 fb_div shrivo_fb
* loop probes
* zero-volt breaks for Tian's injection in the main loop (fb) and the limit loop (the limiter's
* sink on ss); wires in the layout
vprb_fb  fb_div fb 0
vprb_lim ramp_lim ramp 0
* wire estimates
* replace these with the drawn nets' extraction once vg and fb are routed
* vg: ~600 um of met2/met3 from the follower to the pass array and the replica
cw_vg  vg  GND 0.1p
* fb: ~300 um from the divider tree to the input pair
cw_fb  fb  GND 0.05p
.ends shrivo_ldo
