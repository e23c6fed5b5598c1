drive_loop: loop gain of A1 and A2 in the channel at zero and full-scale drive
.include benches/fixture.inc
.include benches/loops.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Vsup vsup 0 {vdd}
Vtest test 0 dc 0 ac 1

* A1 LOOP
Xa1_zero vsup t_a1_zero sum_a1_zero vp_a1_zero sum_a1_zero cms_a1_zero cms_a1_zero rn_a1_zero rn_a1_zero rp_a1_zero rp_a1_zero loop_fixture drive=0
Lb_a1_zero vp_a1_zero t_a1_zero 1e9
Cb_a1_zero test t_a1_zero 1
Xa1_pos vsup t_a1_pos sum_a1_pos vp_a1_pos sum_a1_pos cms_a1_pos cms_a1_pos rn_a1_pos rn_a1_pos rp_a1_pos rp_a1_pos loop_fixture drive=1
Lb_a1_pos vp_a1_pos t_a1_pos 1e9
Cb_a1_pos test t_a1_pos 1
Xa1_neg vsup t_a1_neg sum_a1_neg vp_a1_neg sum_a1_neg cms_a1_neg cms_a1_neg rn_a1_neg rn_a1_neg rp_a1_neg rp_a1_neg loop_fixture drive=-1
Lb_a1_neg vp_a1_neg t_a1_neg 1e9
Cb_a1_neg test t_a1_neg 1

* A2 LOOP
Xa2_zero vsup vp_a2_zero t_a2_zero vp_a2_zero sum_a2_zero cms_a2_zero cms_a2_zero rn_a2_zero rn_a2_zero rp_a2_zero rp_a2_zero loop_fixture drive=0
Lb_a2_zero sum_a2_zero t_a2_zero 1e9
Cb_a2_zero test t_a2_zero 1
Xa2_pos vsup vp_a2_pos t_a2_pos vp_a2_pos sum_a2_pos cms_a2_pos cms_a2_pos rn_a2_pos rn_a2_pos rp_a2_pos rp_a2_pos loop_fixture drive=1
Lb_a2_pos sum_a2_pos t_a2_pos 1e9
Cb_a2_pos test t_a2_pos 1
Xa2_neg vsup vp_a2_neg t_a2_neg vp_a2_neg sum_a2_neg cms_a2_neg cms_a2_neg rn_a2_neg rn_a2_neg rp_a2_neg rp_a2_neg loop_fixture drive=-1
Lb_a2_neg sum_a2_neg t_a2_neg 1e9
Cb_a2_neg test t_a2_neg 1

.control
set wr_singlescale
ac dec 20 1 1g
let t_gain = -v(vp_a1_zero) / v(t_a1_zero)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a1_zero.txt t_re t_im
let t_gain = -v(vp_a1_pos) / v(t_a1_pos)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a1_pos.txt t_re t_im
let t_gain = -v(vp_a1_neg) / v(t_a1_neg)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a1_neg.txt t_re t_im
let t_gain = -v(sum_a2_zero) / v(t_a2_zero)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a2_zero.txt t_re t_im
let t_gain = -v(sum_a2_pos) / v(t_a2_pos)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a2_pos.txt t_re t_im
let t_gain = -v(sum_a2_neg) / v(t_a2_neg)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a2_neg.txt t_re t_im
.endc
.end
