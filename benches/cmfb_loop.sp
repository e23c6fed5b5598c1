cmfb_loop: common-mode loop with the electrode at zero and full-scale drive, and the replica loops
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

* CM LOOP, OPEN AT THE CMFB PAIR'S GATE
Xcm vsup drive vp_cm sum_cm vp_cm sum_cm cms_cm t_cm rn_cm rn_cm rp_cm rp_cm loop_fixture
Lb_cm cms_cm t_cm 1e9
Cb_cm test t_cm 1

* NMOS REPLICA LOOP, OPEN AT THE SINK'S GATE
Xrn vsup drive vp_rn sum_rn vp_rn sum_rn cms_rn cms_rn rn_rn t_rn rp_rn rp_rn loop_fixture
Lb_rn rn_rn t_rn 1e9
Cb_rn test t_rn 1

* PMOS REPLICA LOOP, OPEN AT THE SOURCE'S GATE
Xrp vsup drive vp_rp sum_rp vp_rp sum_rp cms_rp cms_rp rn_rp rn_rp rp_rp t_rp loop_fixture
Lb_rp rp_rp t_rp 1e9
Cb_rp test t_rp 1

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
  let current = i(v.xcm.xload.vmeter)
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
  let current = i(v.xcm.xload.vmeter)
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
let t_gain = -v(cms_cm) / v(t_cm)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_cm_zero.txt t_re t_im
let t_gain = -v(rn_rn) / v(t_rn)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_rn_zero.txt t_re t_im
let t_gain = -v(rp_rp) / v(t_rp)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_rp_zero.txt t_re t_im

alter vdrive dc = $drive_pos
ac dec 20 1 1g
if $sim_status
  echo "Error: the loop gain at +2 mA did not run"
  quit 1
end
let t_gain = -v(cms_cm) / v(t_cm)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_cm_pos.txt t_re t_im
let t_gain = -v(rn_rn) / v(t_rn)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_rn_pos.txt t_re t_im
let t_gain = -v(rp_rp) / v(t_rp)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_rp_pos.txt t_re t_im

alter vdrive dc = $drive_neg
ac dec 20 1 1g
if $sim_status
  echo "Error: the loop gain at -2 mA did not run"
  quit 1
end
let t_gain = -v(cms_cm) / v(t_cm)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_cm_neg.txt t_re t_im
let t_gain = -v(rn_rn) / v(t_rn)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_rn_neg.txt t_re t_im
let t_gain = -v(rp_rp) / v(t_rp)
let t_re = real(t_gain)
let t_im = imag(t_gain)
wrdata loop_rp_neg.txt t_re t_im

.endc
.end
