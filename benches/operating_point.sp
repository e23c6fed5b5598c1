operating_point: output common mode at zero drive and headroom at +-2 mA and at +-1 V
.include benches/fixture.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Xsupplies vdd dvdd vsup supplies
Xbias vsup ibias ibias_source

* INPUT
* drive is VIN - VMID in volts, through the 1 k source resistance
Vdrive drive 0 0
Bvin vin_src 0 V = v(vmid) + v(drive)
Rvin vin_src vin 1k

* CONTROL PINS, AWAKE AND OPEN
Rpd pd 0 100
Rshort short 0 100
Rtrim trim 0 100

* The opposing source follows the current, 0.2 V at 2 mA, as the 1 uF charged
* by a 100 us phase of that current.
Xdut vdd 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel
Xload outp outn electrode_sweep

* PROBES
* The extracted core's devices carry names of their own, so each
* output and cascode device is copied by a probe of the same size, whose
* terminals follow the device's own through unity-gain sources. A probe loads
* nothing in the channel. Its mismatch draw is its own but has the whole
* device's spread, not one finger's.
Ed_mnp d_mnp 0 xdut.xcore.xgmcore.xgm_xnp 0 1
Eg_mnp g_mnp 0 xdut.xcore.xgmcore.xgm_gnp 0 1
Xp_mnp d_mnp g_mnp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=420 L=2 nf=42
+ ad=60.9 as=63.8 pd=432.18 ps=452.76

Ed_mnn d_mnn 0 xdut.xcore.xgmcore.xgm_xnn 0 1
Eg_mnn g_mnn 0 xdut.xcore.xgmcore.xgm_gnn 0 1
Xp_mnn d_mnn g_mnn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=420 L=2 nf=42
+ ad=60.9 as=63.8 pd=432.18 ps=452.76

Ed_mncp d_mncp 0 xdut.xcore.outpi 0 1
Eg_mncp g_mncp 0 xdut.xcore.xgmcore.xgm_vcn 0 1
Es_mncp s_mncp 0 xdut.xcore.xgmcore.xgm_xnp 0 1
Xp_mncp d_mncp g_mncp s_mncp 0 sky130_fd_pr__nfet_g5v0d10v5 W=280 L=0.5 nf=28
+ ad=40.6 as=43.5 pd=288.12 ps=308.7

Ed_mncn d_mncn 0 xdut.xcore.outni 0 1
Eg_mncn g_mncn 0 xdut.xcore.xgmcore.xgm_vcn 0 1
Es_mncn s_mncn 0 xdut.xcore.xgmcore.xgm_xnn 0 1
Xp_mncn d_mncn g_mncn s_mncn 0 sky130_fd_pr__nfet_g5v0d10v5 W=280 L=0.5 nf=28
+ ad=40.6 as=43.5 pd=288.12 ps=308.7

Ed_mpp d_mpp 0 xdut.xcore.xgmcore.xgm_xpp 0 1
Eg_mpp g_mpp 0 xdut.xcore.xgmcore.xgm_gpp 0 1
Xp_mpp d_mpp g_mpp vdd_probe vdd_probe sky130_fd_pr__pfet_g5v0d10v5 W=1160 L=2 nf=116
+ ad=168.2 as=171.1 pd=1193.64 ps=1214.22

Ed_mpn d_mpn 0 xdut.xcore.xgmcore.xgm_xpn 0 1
Eg_mpn g_mpn 0 xdut.xcore.xgmcore.xgm_gpn 0 1
Xp_mpn d_mpn g_mpn vdd_probe vdd_probe sky130_fd_pr__pfet_g5v0d10v5 W=1160 L=2 nf=116
+ ad=168.2 as=171.1 pd=1193.64 ps=1214.22

Ed_mpcp d_mpcp 0 xdut.xcore.outpi 0 1
Eg_mpcp g_mpcp 0 xdut.xcore.xgmcore.xgm_vcp 0 1
Es_mpcp s_mpcp 0 xdut.xcore.xgmcore.xgm_xpp 0 1
Xp_mpcp d_mpcp g_mpcp s_mpcp vdd_probe sky130_fd_pr__pfet_g5v0d10v5 W=780 L=0.5 nf=78
+ ad=113.1 as=116 pd=802.62 ps=823.2

Ed_mpcn d_mpcn 0 xdut.xcore.outni 0 1
Eg_mpcn g_mpcn 0 xdut.xcore.xgmcore.xgm_vcp 0 1
Es_mpcn s_mpcn 0 xdut.xcore.xgmcore.xgm_xpn 0 1
Xp_mpcn d_mpcn g_mpcn s_mpcn vdd_probe sky130_fd_pr__pfet_g5v0d10v5 W=780 L=0.5 nf=78
+ ad=113.1 as=116 pd=802.62 ps=823.2

Evdd_probe vdd_probe 0 vdd 0 1

.control
* Every op is checked before its vectors are used, because a failed op leaves
* either the previous plot in place or a new one that is empty.

* COMMON MODE AT ZERO DRIVE
set before = $curplot
op
strcmp fresh $curplot $before
set ran = 0
if length(v(outp)) > 0
  set ran = $fresh
end
if $ran = 0
  echo "Error: the operating point at zero drive did not run"
  quit 1
end
let cm_error = 1e3 * abs((v(outp) + v(outn)) / 2 - v(vmid))
echo "# zero drive: electrode $&i(v.xload.vmeter) A, VMID $&v(vmid) V"
echo "cm_error_mv = $&cm_error"
let i_zero = i(v.xload.vmeter)
set current_zero = "$&i_zero"

* HEADROOM
* Full scale is the inputs for +2 mA and -2 mA, found by secant steps on
* operating points from the zero-drive point and a first slope of 2.5 mA/V,
* each within 0.1 uA. The range is VIN - VMID = +-1 V. A point below 0.5 in
* magnitude is a current to find, any other an input to apply.
set least_full_scale = 10
set least_range = 10
foreach point 2e-3 -2e-3 1 -1
  if abs($point) < 0.5
    set x_last = 0
    set i_last = $current_zero
    let x_new = ($point - ($i_last)) / 2.5e-3
    set x_next = "$&x_new"
    set steps = 8
  else
    set x_next = $point
    set steps = 1
  end
  set settled = 0
  repeat 8
    if abs($x_next) > 2
      echo "Error: the search for $point A left VIN - VMID = +-2 V"
      quit 1
    end
    set before = $curplot
    alter vdrive dc = $x_next
    op
    strcmp fresh $curplot $before
    set ran = 0
    if length(v(outp)) > 0
      set ran = $fresh
    end
    if $ran = 0
      echo "Error: the operating point at $x_next V did not run"
      quit 1
    end
    let i_now = i(v.xload.vmeter)
    echo "# $x_next V gives $&i_now A"
    if $steps = 1
      set settled = 1
      break
    end
    if abs(i_now - $point) < 1e-7
      set settled = 1
      break
    end
    let slope = (i_now - ($i_last)) / (($x_next) - ($x_last))
    let x_new = $x_next + ($point - i_now) / slope
    set x_last = $x_next
    set i_last = "$&i_now"
    set x_next = "$&x_new"
  end
  if $settled = 0
    echo "Error: no input gives $point A within 0.1 uA"
    quit 1
  end

  let least = 10
  foreach device mnp mnn mncp mncn
    unlet margin
    let margin = abs(@m.xp_{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - @m.xp_{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    set read = 0
    if length(margin) > 0
      set read = 1
    end
    if $read = 0
      echo "Error: the probe of $device was not read"
      quit 1
    end
    echo "#   $device $&margin V"
    if margin < least
      let least = margin
    end
  end
  foreach device mpp mpn mpcp mpcn
    unlet margin
    let margin = abs(@m.xp_{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xp_{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    set read = 0
    if length(margin) > 0
      set read = 1
    end
    if $read = 0
      echo "Error: the probe of $device was not read"
      quit 1
    end
    echo "#   $device $&margin V"
    if margin < least
      let least = margin
    end
  end
  if $steps = 1
    if least < $least_range
      set least_range = "$&least"
    end
  else
    if least < $least_full_scale
      set least_full_scale = "$&least"
    end
  end
end
echo "headroom_v = $least_full_scale"
echo "headroom_range_v = $least_range"
.endc
.end
