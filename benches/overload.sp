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

* CONTROL PINS, AWAKE AND OPEN
Rpd pd 0 100
Rshort short 0 100
Rtrim trim 0 100

* ELECTRODE
* The 1 uF is taken charged by a full-scale phase (0.2 V against the current)
* and discharged, as at the start of a phase, which the limit must meet too.
Vcharge charge 0 1
Xdut vdd 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel
Xload outp outn charge electrode_dc

.control
set worst = 0
foreach rail 1 0
  foreach charge 1 0
    alter vrail dc = $rail
    let level = $charge * (2 * $rail - 1)
    alter vcharge dc = $&level
    set before = $curplot
    op
    strcmp fresh $curplot $before
    set ran = 0
    if length(v(outp)) > 0
      set ran = $fresh
    end
    if $ran = 0
      echo "Error: the operating point with rail $rail and charge $charge did not run"
      quit 1
    end
    let current = 1e3 * abs(i(v.xload.vmeter))
    echo "# rail $rail, charge $charge: $&current mA, VIN $&v(vin) V"
    if current > $worst
      set worst = "$&current"
    end
  end
end
echo "worst_ma = $worst"
.endc
.end
