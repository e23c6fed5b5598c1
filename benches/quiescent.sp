quiescent: supply current awake at zero input, SHORT closed, trim at full code
.include benches/fixture.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Xsupplies vdd dvdd vsup supplies
Xbias vsup ibias ibias_source

* INPUT AT VMID
Rvin vmid vin 1k

* CONTROL PINS
* PD falls at 1 us with a 5 ns edge; SHORT and every trim bit stay high.
Vpd pd_src 0 PWL(0 {dvdd} 1u {dvdd} 1.005u 0)
Rpd pd_src pd 100
Vhigh high_src 0 {dvdd}
Rshort high_src short 100
Rtrim high_src trim 100

Xdut vdd 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel
Xload outp outn electrode

.control
tran 20n 30u
let total = i(v.xsupplies.vmeter_vdd) + i(v.xsupplies.vmeter_dvdd) + i(v.xbias.vmeter_ibias)
let idd = -1
meas tran idd avg total from=25u to=30u
if idd > 0
  let idd_ma = idd * 1e3
  echo "idd_ma = $&idd_ma"
end
.endc
.end
