powerdown: supply current with PD high, counting VDD, DVDD and the IBIAS source
.include benches/fixture.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Xsupplies vdd dvdd vsup supplies
Xbias vsup ibias ibias_source

* INPUT AT VMID
Rvin vmid vin 1k

* CONTROL PINS
* PD and SHORT high as the sequencer leaves them asleep; trim bits low.
Vhigh high_src 0 {dvdd}
Rpd high_src pd 100
Rshort high_src short 100
Rtrim trim 0 100

Xdut vdd 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel
Xload outp outn electrode

.control
tran 20n 20u
let total = i(v.xsupplies.vmeter_vdd) + i(v.xsupplies.vmeter_dvdd) + i(v.xbias.vmeter_ibias)
let idd = -1
meas tran idd avg total from=15u to=20u
if idd > -1
  let idd_ua = idd * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
