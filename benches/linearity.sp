linearity: DC sweep of the channel to +-2 mA, best-fit line
.include benches/fixture.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Xsupplies vdd dvdd vsup supplies
Xbias vsup ibias ibias_source

* INPUT
* sweep runs from -1 to +1 of full scale; VIN is referred to VMID through 1 k.
* one adds a fixed input, for the points at -1 V and +1 V.
Vsweep sweep 0 0
Vone one 0 0
Bvin vin_src 0 V = v(vmid) + v(one) + v(sweep) * {vfs27} * pow((temper + 273.15) / 300.15, 0.9)
Rvin vin_src vin 1k

* CONTROL PINS, AWAKE AND OPEN
Rpd pd 0 100
Rshort short 0 100
Rtrim trim 0 100

Xdut vdd 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel
Xload outp outn electrode_sweep

.control
dc vsweep -1 1 0.05
let vd = v(vin_src) - v(vmid)
let iel = i(v.xload.vmeter)
let vleads = v(outp) - v(outn)
wrdata linearity.txt vd iel vleads
alter vsweep dc = 0
dc vone -1 1 2
let iel = i(v.xload.vmeter)
wrdata onevolt.txt iel

* common mode at zero drive
alter vone dc = 0
op
let cm_error = 1e3 * abs((v(outp) + v(outn)) / 2 - v(vmid))
echo "cm_error_mv = $&cm_error"
.endc
.end
