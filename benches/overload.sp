overload: electrode current with VIN at either rail
.include benches/fixture.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Xsupplies vdd dvdd vsup supplies
Xbias vsup ibias ibias_source

* INPUT
* rail is 1 for VIN at VDD and 0 for VIN at VSS, through the 1 k source resistance.
Vrail rail 0 1
Bvin vin_src 0 V = v(rail) * {vdd}
Rvin vin_src vin 1k
Bshape shape 0 V = 2 * v(rail) - 1

* CONTROL PINS, AWAKE AND OPEN
Rpd pd 0 100
Rshort short 0 100
Rtrim trim 0 100

Xdut vdd 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel
Xload outp outn shape electrode_dc

.control
op
let at_vdd = 1e3 * abs(i(v.xload.vmeter))
echo "vdd_ma = $&at_vdd"
set first = "$&at_vdd"
alter vrail dc = 0
op
let at_vss = 1e3 * abs(i(v.xload.vmeter))
echo "vss_ma = $&at_vss"
let at_vdd = $first
let worst = at_vdd
if at_vss > at_vdd
  let worst = at_vss
end
echo "worst_ma = $&worst"
.endc
.end
