bias: IBIAS copies into their loads and VMID, awake
.include benches/fixture.inc

Xsupplies vdd dvdd vsup supplies
Xibias vsup ibias ibias_source

* POWER-DOWN PIN LOW
Rpd pd 0 100

Xbias vdd 0 dvdd ibias pd vmid pdh pdbh ib1 ib2 ib3 ib4 ib5 stim_bias
Xloads ib1 ib2 ib3 ib4 ib5 0 bias_loads
Cw_vmid vmid 0 150f
Cw_ibias ibias 0 50f

.control
* The table is written only when the operating point ran.
destroy all
op
if length(v(vmid)) = 1
  echo "ibias $&i(v.xibias.vmeter_ibias)" > bias.txt
  echo "copy1 $&i(v.xloads.vmeter1)" >> bias.txt
  echo "copy2 $&i(v.xloads.vmeter2)" >> bias.txt
  echo "copy3 $&i(v.xloads.vmeter3)" >> bias.txt
  echo "copy4 $&i(v.xloads.vmeter4)" >> bias.txt
  echo "copy5 $&i(v.xloads.vmeter5)" >> bias.txt
  echo "vmid $&v(vmid)" >> bias.txt
  echo "vdd $&v(vdd)" >> bias.txt
end
.endc
.end
