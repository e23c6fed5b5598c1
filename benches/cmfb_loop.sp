cmfb_loop: common-mode loop with the electrode at zero and full-scale drive, and the replica loops
.include benches/fixture.inc
.include benches/loops.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Vsup vsup 0 {vdd}
Vtest test 0 dc 0 ac 1

* CM LOOP
Xcm_zero vsup vp_cm_zero sum_cm_zero vp_cm_zero sum_cm_zero cms_cm_zero t_cm_zero rn_cm_zero rn_cm_zero rp_cm_zero rp_cm_zero loop_fixture drive=0
Lb_cm_zero cms_cm_zero t_cm_zero 1e9
Cb_cm_zero test t_cm_zero 1
Xcm_pos vsup vp_cm_pos sum_cm_pos vp_cm_pos sum_cm_pos cms_cm_pos t_cm_pos rn_cm_pos rn_cm_pos rp_cm_pos rp_cm_pos loop_fixture drive=1
Lb_cm_pos cms_cm_pos t_cm_pos 1e9
Cb_cm_pos test t_cm_pos 1
Xcm_neg vsup vp_cm_neg sum_cm_neg vp_cm_neg sum_cm_neg cms_cm_neg t_cm_neg rn_cm_neg rn_cm_neg rp_cm_neg rp_cm_neg loop_fixture drive=-1
Lb_cm_neg cms_cm_neg t_cm_neg 1e9
Cb_cm_neg test t_cm_neg 1

* RN LOOP
Xrn_zero vsup vp_rn_zero sum_rn_zero vp_rn_zero sum_rn_zero cms_rn_zero cms_rn_zero rn_rn_zero t_rn_zero rp_rn_zero rp_rn_zero loop_fixture drive=0
Lb_rn_zero rn_rn_zero t_rn_zero 1e9
Cb_rn_zero test t_rn_zero 1
Xrn_pos vsup vp_rn_pos sum_rn_pos vp_rn_pos sum_rn_pos cms_rn_pos cms_rn_pos rn_rn_pos t_rn_pos rp_rn_pos rp_rn_pos loop_fixture drive=1
Lb_rn_pos rn_rn_pos t_rn_pos 1e9
Cb_rn_pos test t_rn_pos 1
Xrn_neg vsup vp_rn_neg sum_rn_neg vp_rn_neg sum_rn_neg cms_rn_neg cms_rn_neg rn_rn_neg t_rn_neg rp_rn_neg rp_rn_neg loop_fixture drive=-1
Lb_rn_neg rn_rn_neg t_rn_neg 1e9
Cb_rn_neg test t_rn_neg 1

* RP LOOP
Xrp_zero vsup vp_rp_zero sum_rp_zero vp_rp_zero sum_rp_zero cms_rp_zero cms_rp_zero rn_rp_zero rn_rp_zero rp_rp_zero t_rp_zero loop_fixture drive=0
Lb_rp_zero rp_rp_zero t_rp_zero 1e9
Cb_rp_zero test t_rp_zero 1
Xrp_pos vsup vp_rp_pos sum_rp_pos vp_rp_pos sum_rp_pos cms_rp_pos cms_rp_pos rn_rp_pos rn_rp_pos rp_rp_pos t_rp_pos loop_fixture drive=1
Lb_rp_pos rp_rp_pos t_rp_pos 1e9
Cb_rp_pos test t_rp_pos 1
Xrp_neg vsup vp_rp_neg sum_rp_neg vp_rp_neg sum_rp_neg cms_rp_neg cms_rp_neg rn_rp_neg rn_rp_neg rp_rp_neg t_rp_neg loop_fixture drive=-1
Lb_rp_neg rp_rp_neg t_rp_neg 1e9
Cb_rp_neg test t_rp_neg 1

.control
set wr_singlescale
ac dec 20 1 1g
let t_gain = -v(cms_cm_zero) / v(t_cm_zero)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_cm_zero.txt t_re t_im
let t_gain = -v(cms_cm_pos) / v(t_cm_pos)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_cm_pos.txt t_re t_im
let t_gain = -v(cms_cm_neg) / v(t_cm_neg)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_cm_neg.txt t_re t_im
let t_gain = -v(rn_rn_zero) / v(t_rn_zero)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_rn_zero.txt t_re t_im
let t_gain = -v(rn_rn_pos) / v(t_rn_pos)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_rn_pos.txt t_re t_im
let t_gain = -v(rn_rn_neg) / v(t_rn_neg)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_rn_neg.txt t_re t_im
let t_gain = -v(rp_rp_zero) / v(t_rp_zero)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_rp_zero.txt t_re t_im
let t_gain = -v(rp_rp_pos) / v(t_rp_pos)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_rp_pos.txt t_re t_im
let t_gain = -v(rp_rp_neg) / v(t_rp_neg)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_rp_neg.txt t_re t_im
.endc
.end
