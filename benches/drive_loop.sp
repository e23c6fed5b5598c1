drive_loop: loop gain of A1 and A2 in the channel at zero and full-scale drive
.include benches/fixture.inc
.include benches/loops.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Vsup vsup 0 {vdd}
Vtest test 0 dc 0 ac 1

* DRIVE
* VIN - VMID in volts, shared by every fixture. One fixture per loop, run at the
* three drives in turn, so that only one copy of the channel per loop is in
* memory.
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

* INPUTS FOR +2 MA AND -2 MA
* A secant search on operating points of the channel itself, from a first guess
* of 0.8 V, to within 1 uA in at most six points. The search for -2 mA starts
* from the input found for +2 mA.
set drive = 0.8
set first = 1
repeat 6
  alter vdrive dc = $drive
  op
  if $sim_status
    echo "Error: an operating point of the search failed"
    quit 1
  end
  let current = i(v.xa1.xload.vmeter)
  if abs(current - (2m)) < 1u
    break
  end
  if $first
    let next = $drive * (2m) / current
    set first = 0
  else
    let next = $drive + ((2m) - current) * ($drive - $last_drive) / (current - $last_current)
  end
  set last_drive = $drive
  set last_current = "$&current"
  set drive = "$&next"
end
if abs(current - (2m)) >= 1u
  echo "Error: no input gives +2 mA"
  quit 1
end
set drive_pos = $drive
echo "# input for +2 mA: $drive_pos V"

let start = -$drive_pos
set drive = "$&start"
set first = 1
repeat 6
  alter vdrive dc = $drive
  op
  if $sim_status
    echo "Error: an operating point of the search failed"
    quit 1
  end
  let current = i(v.xa1.xload.vmeter)
  if abs(current - (-2m)) < 1u
    break
  end
  if $first
    let next = $drive * (-2m) / current
    set first = 0
  else
    let next = $drive + ((-2m) - current) * ($drive - $last_drive) / (current - $last_current)
  end
  set last_drive = $drive
  set last_current = "$&current"
  set drive = "$&next"
end
if abs(current - (-2m)) >= 1u
  echo "Error: no input gives -2 mA"
  quit 1
end
set drive_neg = $drive
echo "# input for -2 mA: $drive_neg V"

* LOOP GAIN AT ZERO AND FULL-SCALE DRIVE
alter vdrive dc = 0
ac dec 20 1 1g
if $sim_status
  echo "Error: the loop gain at zero drive did not run"
  quit 1
end
let t_gain = -v(vp_a1) / v(t_a1)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a1_zero.txt t_re t_im
let t_gain = -v(sum_a2) / v(t_a2)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a2_zero.txt t_re t_im

alter vdrive dc = $drive_pos
ac dec 20 1 1g
if $sim_status
  echo "Error: the loop gain at +2 mA did not run"
  quit 1
end
let t_gain = -v(vp_a1) / v(t_a1)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a1_pos.txt t_re t_im
let t_gain = -v(sum_a2) / v(t_a2)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_a2_pos.txt t_re t_im

alter vdrive dc = $drive_neg
ac dec 20 1 1g
if $sim_status
  echo "Error: the loop gain at -2 mA did not run"
  quit 1
end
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
