no_dvdd: VDD up and DVDD at 0 V, started from one state of the level shifters
.include benches/fixture.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

* SUPPLIES
* The unpowered 1.8 V domain holds DVDD and every control pin at 0 V.
Vsup vsup 0 {vdd}
Vdvdd dvdd 0 0
Xbias vsup ibias ibias_source

* INPUT AT VMID, THROUGH THE 1 K SOURCE RESISTANCE
Bvin vin_src 0 V = v(vmid)
Rvin vin_src vin 1k

* CONTROL PINS, UNDRIVEN
Rpd pd 0 100
Rshort short 0 100
Rtrim trim 0 100

Xdut vsup 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel

* ELECTRODE AT REST
* The bench electrode, whose 1 uF is held at zero charge through the operating
* point and let go at the first time step. Without the hold the operating
* point would charge it to wherever the outputs rail and show no current.
Vmeter outp tissue 0
Rtissue tissue mid 1k
Cblock mid outn 1u
Bhold mid outn I = time > 0 ? 0 : v(mid, outn)
Clead_p outp 0 100p
Clead_n outn 0 100p

* START
* Each latch is held through the operating point in the state that a 1 on its
* input leaves when its parameter is 1, and in the other state when it is 0.
* trim_latch sets the five bit latches and the sign latch together. The
* parameters are also voltages here, for the check that the start held.
Vstate_pd state_pd 0 {pd_latch}
Vstate_short state_short 0 {short_latch}
Vstate_trim state_trim 0 {trim_latch}
.ic
+ v(xdut.xcore.xbias.lb)={pd_latch * vdd} v(xdut.xcore.xbias.la)={(1 - pd_latch) * vdd}
+ v(xdut.xcore.xshort.ls)={short_latch * vdd} v(xdut.xcore.xshort.lsb)={(1 - short_latch) * vdd}
+ v(xdut.xcore.xtrim.bit[0])={trim_latch * vdd} v(xdut.xcore.xtrim.bitb[0])={(1 - trim_latch) * vdd}
+ v(xdut.xcore.xtrim.bit[1])={trim_latch * vdd} v(xdut.xcore.xtrim.bitb[1])={(1 - trim_latch) * vdd}
+ v(xdut.xcore.xtrim.bit[2])={trim_latch * vdd} v(xdut.xcore.xtrim.bitb[2])={(1 - trim_latch) * vdd}
+ v(xdut.xcore.xtrim.bit[3])={trim_latch * vdd} v(xdut.xcore.xtrim.bitb[3])={(1 - trim_latch) * vdd}
+ v(xdut.xcore.xtrim.bit[4])={trim_latch * vdd} v(xdut.xcore.xtrim.bitb[4])={(1 - trim_latch) * vdd}
+ v(xdut.xcore.xtrim.sign)={trim_latch * vdd} v(xdut.xcore.xtrim.signb)={(1 - trim_latch) * vdd}

.control
set before = $curplot
tran 50n 20u 0 0.5u
strcmp fresh $curplot $before
set ran = 0
if length(time) > 0
  if time[length(time) - 1] > 19.999u
    set ran = $fresh
  end
end
if $ran = 0
  echo "Error: the transient did not run to its end"
  quit 1
end

* STATE AT THE START
* The latches must hold the state that .ic gives them, or the run is not the
* case that it names.
let supply = v(vsup)[0]
let held_pd = v(xdut.xcore.xbias.lb)[0] - v(xdut.xcore.xbias.la)[0]
let held_short = v(xdut.xcore.xshort.ls)[0] - v(xdut.xcore.xshort.lsb)[0]
let held_trim = v(xdut.xcore.xtrim.sign)[0] - v(xdut.xcore.xtrim.signb)[0]
set held = 0
if abs(held_pd - (2 * v(state_pd)[0] - 1) * supply) lt 0.2 * supply
  if abs(held_short - (2 * v(state_short)[0] - 1) * supply) lt 0.2 * supply
    if abs(held_trim - (2 * v(state_trim)[0] - 1) * supply) lt 0.2 * supply
      set held = 1
    end
  end
end
if $held = 0
  echo "Error: the latches did not start in the state that .ic gives"
  quit 1
end

* ELECTRODE CURRENT
* Judged from 10 us on, after the latches have had time to settle.
let current = abs(i(vmeter))
meas tran peak max current from=10u to=20u
set measured = 0
if length(peak) > 0
  set measured = 1
end
if $measured = 0
  echo "Error: the electrode current was not measured"
  quit 1
end
let last = length(time) - 1
let first = 1e6 * current[0]
let microamps = 1e6 * peak
let pdh = v(xdut.xcore.pdh)[last]
let shh = v(xdut.xcore.shh)[last]
echo "# $&first uA at the start"
echo "pdh_v = $&pdh"
echo "shh_v = $&shh"
echo "electrode_ua = $&microamps"
.endc
.end
