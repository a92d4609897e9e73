second deck: pull-downs of base.spice measured at their feet
* ----------------------------------------------------------------------------
* second.sp    stacks of base.spice with ammeters to ground
* ----------------------------------------------------------------------------

.include header.spice

* Top nodes and gates are joined to the supply, and each stack returns to
* ground through a 0 V source of its own.
vsupply   vdd  0  {vdd}

* stage 2, two 1.26 um devices
xstage2_top     vdd  vdd  stage2_mid   0  sg13_lv_nmos  w=1.26u  l=0.13u  ng=1
xstage2_foot    stage2_mid  vdd  stage2_sink  0  sg13_lv_nmos  w=1.26u  l=0.13u  ng=1
vstage2         stage2_sink  0  0

* GI1, two 0.15 um devices
xgi1_top        vdd  vdd  gi1_mid      0  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
xgi1_foot       gi1_mid  vdd  gi1_sink  0  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
vgi1            gi1_sink  0  0

* stage 3, two 0.84 um devices
xstage3_top     vdd  vdd  stage3_mid   0  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1
xstage3_foot    stage3_mid  vdd  stage3_sink  0  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1
vstage3         stage3_sink  0  0

* GI2, two 0.3 um devices
xgi2_top        vdd  vdd  gi2_mid      0  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
xgi2_foot       gi2_mid  vdd  gi2_sink  0  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
vgi2            gi2_sink  0  0

.control
set num_threads=1
op
let second_stage2_ua = i(vstage2) * 1e6
let second_gi1_ua    = i(vgi1) * 1e6
let second_stage3_ua = i(vstage3) * 1e6
let second_gi2_ua    = i(vgi2) * 1e6
print second_stage2_ua second_gi1_ua second_stage3_ua second_gi2_ua
.endc

.end
