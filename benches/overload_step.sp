overload_step: peak electrode current on a step of VIN from VMID to either rail
.include benches/fixture.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Xsupplies vdd dvdd vsup supplies
Xbias vsup ibias ibias_source

* INPUT
* step rises from 0 to 1 in 10 ns at 4 us and takes VIN from VMID to the rail
* set by rail (1 for VDD, 0 for VSS), through the 1 k source resistance.
Vstep step 0 PWL(0 0 4u 0 4.01u 1)
Vrail rail 0 1
Bvin vin_src 0 V = v(vmid) + v(step) * (v(rail) * {vdd} - v(vmid))
Rvin vin_src vin 1k

* CONTROL PINS
* SHORT is held until 1 us so that the 1 uF starts discharged, then released
* 3 us ahead of the step.
Vshort short_src 0 PWL(0 {dvdd} 1u {dvdd} 1.005u 0)
Rshort short_src short 100
Rpd pd 0 100
Rtrim trim 0 100

Xdut vdd 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel
Xload outp outn electrode

.control
set worst = 0
foreach rail 1 0
  alter vrail dc = $rail
  set before = $curplot
  tran 5n 9u 0 20n
  strcmp fresh $curplot $before
  set ran = 0
  if length(time) > 0
    if time[length(time) - 1] > 8.999u
      set ran = $fresh
    end
  end
  if $ran = 0
    echo "Error: the transient to rail $rail did not run to its end"
    quit 1
  end
  let current = abs(i(v.xload.vmeter))
  meas tran peak max current from=4u to=9u
  meas tran tail_high max current from=8.5u to=9u
  meas tran tail_low min current from=8.5u to=9u
  set ran = 0
  if length(peak) > 0
    if length(tail_high) > 0
      if length(tail_low) > 0
        set ran = 1
      end
    end
  end
  if $ran = 0
    echo "Error: the peak of the step to rail $rail was not measured"
    quit 1
  end
  let peak_ma = 1e3 * peak
  let tail_ma = 1e3 * tail_high
  echo "# rail $rail: peak $&peak_ma mA, up to $&tail_ma mA over the last 0.5 us"
  * The run must hold the peak, so the current has to be settled within 0.5%
  * over its last half microsecond. The gate clamp and the replica loops take
  * about 3 us after a step to VSS, so the record runs 5 us past the step.
  if tail_high - tail_low > 0.005 * tail_low
    echo "Error: the step to rail $rail had not settled by the end of the run"
    quit 1
  end
  if peak_ma > $worst
    set worst = "$&peak_ma"
  end
end
echo "peak_ma = $worst"
.endc
.end
