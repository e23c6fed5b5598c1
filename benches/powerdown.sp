powerdown: supply current with PD high, counting VDD, DVDD and the IBIAS source
.include benches/fixture.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Xsupplies vdd dvdd vsup supplies
Xbias vsup ibias ibias_source

* INPUT
* VIN sits offset above VMID, through 1 k.
Voffset offset 0 1
Bvin vin_src 0 V = v(vmid) + v(offset)
Rvin vin_src vin 1k

* CONTROL PINS
* PD and SHORT high as the sequencer leaves them asleep. The trim bits start
* high, which with VIN at VMID + 1 V is the worst case for leakage.
Vhigh high_src 0 {dvdd}
Rpd high_src pd 100
Rshort high_src short 100
Vtrim trim_src 0 {dvdd}
Rtrim trim_src trim 100

Xdut vdd 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel
Xload outp outn electrode

.control
* Both states are run, every trim bit high with VIN at VMID + 1 V and every bit
* low with VIN at VMID, and the larger current is the figure.
foreach state high low
  strcmp first "$state" "high"
  if $first
    alter vtrim dc = 0
    alter voffset dc = 0
  end
  tran 20n 20u
  if $sim_status
    echo "Error: the transient with the trim bits $state did not run to its end"
    quit 1
  end
  let total = i(v.xsupplies.vmeter_vdd) + i(v.xsupplies.vmeter_dvdd) + i(v.xbias.vmeter_ibias)
  let above_vmid = v(vin) - v(vmid)
  * A failed measure keeps the value that it had, so each starts from one that
  * no measure gives.
  let idd = -1
  let input = -1
  meas tran idd avg total from=15u to=20u
  meas tran input avg above_vmid from=15u to=20u
  if idd <= -1 | input <= -1
    echo "Error: a measure over the last 5 us failed"
    quit 1
  end
  echo "# trim bits $state, VIN - VMID $&input V: $&idd A"
  set current_$state = "$&idd"
end
let high = $current_high
let low = $current_low
let idd_ua = 1e6 * high
if low > high
  let idd_ua = 1e6 * low
end
echo "idd_ua = $&idd_ua"
.endc
.end
