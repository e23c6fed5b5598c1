drive_loop: loop gain of A1 and A2 in the channel at zero and full-scale drive
.include benches/fixture.inc
.include benches/loops.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Vsup vsup 0 {vdd}
Vtest test 0 dc 0 ac 1

* DRIVE
* One fixture per loop, run at the three drives in turn, so that only three
* copies of the channel are in memory at once.
Vdrive drive 0 0

* A1 LOOP, OPEN AT ITS INVERTING INPUT
Xa1 vsup drive t_a1 sum_a1 vp_a1 sum_a1 cms_a1 cms_a1 rn_a1 rn_a1 rp_a1 rp_a1 loop_fixture
Lb_a1 vp_a1 t_a1 1e9
Cb_a1 test t_a1 1

* A2 LOOP, OPEN AT ITS INVERTING INPUT
Xa2 vsup drive vp_a2 t_a2 vp_a2 sum_a2 cms_a2 cms_a2 rn_a2 rn_a2 rp_a2 rp_a2 loop_fixture
Lb_a2 sum_a2 t_a2 1e9
Cb_a2 test t_a2 1

.control
set wr_singlescale
alter vdrive dc = 0
ac dec 20 1 1g
let t_gain = -v(vp_a1) / v(t_a1)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a1_zero.txt t_re t_im
let t_gain = -v(sum_a2) / v(t_a2)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a2_zero.txt t_re t_im
alter vdrive dc = 1
ac dec 20 1 1g
let t_gain = -v(vp_a1) / v(t_a1)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a1_pos.txt t_re t_im
let t_gain = -v(sum_a2) / v(t_a2)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a2_pos.txt t_re t_im
alter vdrive dc = -1
ac dec 20 1 1g
let t_gain = -v(vp_a1) / v(t_a1)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a1_neg.txt t_re t_im
let t_gain = -v(sum_a2) / v(t_a2)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a2_neg.txt t_re t_im
.endc
.end
