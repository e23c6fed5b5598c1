drive_loop: loop gain of A1 and A2 in stim_drive at zero and full-scale drive
.include spice/stim_drive.spice

* ONE DRIVE STAGE WITH ITS SURROUNDINGS
* drive is -1, 0 or +1 times the full-scale input swing.
.subckt drive_fixture VDD FB1 FB2 VP SUM drive=0

* MID-SUPPLY DIVIDER
XRM1 VDD vmid 0 sky130_fd_pr__res_high_po W=2.85 L=440
XRM2 vmid 0 0 sky130_fd_pr__res_high_po W=2.85 L=440
XCM1 vmid 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCM2 vmid 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* INPUT SOURCE
* Full scale tracks the transconductor, which scales as (T/300.15 K)^0.75.
Bvin vin_source 0 V = v(vmid) + {drive}*0.87*pow((temper+273.15)/300.15, 0.75)
Rvin vin_source vin 1k

* BIAS MIRROR
* The 10 uA reference is ideal. The kit pfet mirror gives each op-amp a real output impedance.
Iref pbias 0 10u
XMPR pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
XMP1 ibn1 pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
XMP2 ibn2 pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0

* POWER-DOWN PINS
Rpdbh VDD pdbh 1k

* TRANSCONDUCTOR STAND-IN
* Each output sees 40k to each rail (20k to half supply) and 5 pF.
XRLP1 VDD VP 0 sky130_fd_pr__res_high_po W=5.73 L=700
XRLP2 VP 0 0 sky130_fd_pr__res_high_po W=5.73 L=700
XCLP VP 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XRLN1 VDD vn 0 sky130_fd_pr__res_high_po W=5.73 L=700
XRLN2 vn 0 0 sky130_fd_pr__res_high_po W=5.73 L=700
XCLN vn 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* DRIVE UNDER TEST
Xdrive VDD 0 vin vmid VP vn ibn1 ibn2 0 pdbh FB1 FB2 SUM stim_drive_core
.ends drive_fixture

* SUPPLY AND TEST SIGNAL
Vdd vdd 0 {vdd}
Vtest test 0 dc 0 ac 1

* A1 LOOPS
* Broken at the INN gate of A1. The inductor holds the gate at the VP level and
* the 1 F capacitor injects the test signal.
Xa1_zero vdd t_a1_zero sum_a1_zero vp_a1_zero sum_a1_zero drive_fixture drive=0
Lb_a1_zero vp_a1_zero t_a1_zero 1e9
Cb_a1_zero test t_a1_zero 1
Xa1_pos vdd t_a1_pos sum_a1_pos vp_a1_pos sum_a1_pos drive_fixture drive=1
Lb_a1_pos vp_a1_pos t_a1_pos 1e9
Cb_a1_pos test t_a1_pos 1
Xa1_neg vdd t_a1_neg sum_a1_neg vp_a1_neg sum_a1_neg drive_fixture drive=-1
Lb_a1_neg vp_a1_neg t_a1_neg 1e9
Cb_a1_neg test t_a1_neg 1

* A2 LOOPS
* Broken at the INN gate of A2, with SUM as the return node.
Xa2_zero vdd vp_a2_zero t_a2_zero vp_a2_zero sum_a2_zero drive_fixture drive=0
Lb_a2_zero sum_a2_zero t_a2_zero 1e9
Cb_a2_zero test t_a2_zero 1
Xa2_pos vdd vp_a2_pos t_a2_pos vp_a2_pos sum_a2_pos drive_fixture drive=1
Lb_a2_pos sum_a2_pos t_a2_pos 1e9
Cb_a2_pos test t_a2_pos 1
Xa2_neg vdd vp_a2_neg t_a2_neg vp_a2_neg sum_a2_neg drive_fixture drive=-1
Lb_a2_neg sum_a2_neg t_a2_neg 1e9
Cb_a2_neg test t_a2_neg 1

.control
set wr_singlescale
ac dec 20 1 1e9

* LOOP GAINS
let t_a1_zero = -v(vp_a1_zero)/v(t_a1_zero)
let t_a1_pos = -v(vp_a1_pos)/v(t_a1_pos)
let t_a1_neg = -v(vp_a1_neg)/v(t_a1_neg)
let t_a2_zero = -v(sum_a2_zero)/v(t_a2_zero)
let t_a2_pos = -v(sum_a2_pos)/v(t_a2_pos)
let t_a2_neg = -v(sum_a2_neg)/v(t_a2_neg)

wrdata loop_a1_zero.txt real(t_a1_zero) imag(t_a1_zero)
wrdata loop_a1_pos.txt real(t_a1_pos) imag(t_a1_pos)
wrdata loop_a1_neg.txt real(t_a1_neg) imag(t_a1_neg)
wrdata loop_a2_zero.txt real(t_a2_zero) imag(t_a2_zero)
wrdata loop_a2_pos.txt real(t_a2_pos) imag(t_a2_pos)
wrdata loop_a2_neg.txt real(t_a2_neg) imag(t_a2_neg)
.endc
.end
