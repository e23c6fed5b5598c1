opamp: loop gain of A1, the follower, with its real load at VIN - VMID = -1, 0 and +1 V
.include benches/fixture.inc
.include spice/stim_drive.spice

Xsupplies vdd dvdd vsup supplies
Xibias vsup ibias ibias_source
Vtest test 0 dc 0 ac 1

* BIAS AND VMID
Rpd pd 0 100
Xbias vdd 0 dvdd ibias pd vmid pdh pdbh ibgm ibcm iba1 iba2 ibtrim stim_bias
Xbias_loads ibgm ibcm spare1 spare2 ibtrim 0 bias_loads
Cw_vmid vmid 0 150f
Cw_pdh pdh 0 200f
Cw_pdbh pdbh 0 200f
Cw_iba1 iba1 0 30f
Cw_iba2 iba2 0 30f

* INPUT
Vdrive drive 0 0
Bvin vin_src 0 V = v(vmid) + v(drive)
Rvin vin_src vin 1k

* A1 OPEN AT ITS INVERTING INPUT
* A2 stays closed, so VP carries A2's input arm as well as its own strings.
Xdrive vdd 0 vin vmid vp vn iba1 iba2 pdh pdbh t_a1 sum sum stim_drive_core
Lb vp t_a1 1e9
Cb test t_a1 1

* LOAD
Xload_vp vp gnr gpr vbn cmc vbpr xn xp vdd 0 attenuator_load
Xload_vn vn gnr gpr vbn cmc vbpr xn xp vdd 0 attenuator_load
Xlevels vmid vbn cmc vbpr vdd 0 replica_levels
Xstacks xn xp vdd 0 stack_levels

.control
* Each table is written only when its sweep has every point, so a failed
* analysis leaves its table missing and the margin unread.
destroy all
alter vdrive dc = -1
ac dec 20 1 1g
if length(frequency) = 181
  let t_gain = -v(vp) / v(t_a1)
  let t_re = real(t_gain)
  let t_im = imag(t_gain)
  wrdata loop_a1_neg.txt t_re t_im
end
destroy all
alter vdrive dc = 0
ac dec 20 1 1g
if length(frequency) = 181
  let t_gain = -v(vp) / v(t_a1)
  let t_re = real(t_gain)
  let t_im = imag(t_gain)
  wrdata loop_a1_zero.txt t_re t_im
end
destroy all
alter vdrive dc = 1
ac dec 20 1 1g
if length(frequency) = 181
  let t_gain = -v(vp) / v(t_a1)
  let t_re = real(t_gain)
  let t_im = imag(t_gain)
  wrdata loop_a1_pos.txt t_re t_im
end
.endc
.end
