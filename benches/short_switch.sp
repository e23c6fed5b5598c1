short_switch: on-resistance at VMID, leakage when open, and the charge left on the electrode as it opens
.include benches/fixture.inc

Xsupplies vdd dvdd vsup supplies
Vmid vmid 0 {vdd / 2}
Vclosed closed_src 0 {dvdd}
Vopen open_src 0 0

* ON-RESISTANCE
* SHORT high. OUTP is fed from VMID + 0.1 V through 1 k and OUTN is held at
* VMID, so the switch carries about 100 uA at VMID.
Rshort_on closed_src short_on 100
Vfeed feed 0 {vdd / 2 + 0.1}
Rfeed feed outp_on 1k
Vmeter_on outn_on vmid 0
Xon vdd 0 dvdd outp_on outn_on short_on shh_on shbh_on stim_short
Xon_gates shh_on shbh_on vdd 0 mute_gates

* LEAKAGE
* SHORT low, the leads at VMID + 1.1 V and VMID - 1.1 V, the charged blocking
* capacitor's swing at full scale, in both polarities.
Rshort_off open_src short_off 100
Vhigh high 0 {vdd / 2 + 1.1}
Vlow low 0 {vdd / 2 - 1.1}
Vmeter_pos high outp_pos 0
Vmeter_neg low outn_pos 0
Xpos vdd 0 dvdd outp_pos outn_pos short_off shh_pos shbh_pos stim_short
Xpos_gates shh_pos shbh_pos vdd 0 mute_gates
Vmeter_pos_r low outp_neg 0
Vmeter_neg_r high outn_neg 0
Xneg vdd 0 dvdd outp_neg outn_neg short_off shh_neg shbh_neg stim_short
Xneg_gates shh_neg shbh_neg vdd 0 mute_gates

* RELEASE
* SHORT falls at 1 us with a 5 ns edge. The core's outputs hold the leads at
* VMID through their output resistance, about 1 MOhm at zero drive.
Vrelease release_src 0 PWL(0 {dvdd} 1u {dvdd} 1.005u 0)
Rrelease release_src short_rel 100
Rhold_p vmid outp_rel 1meg
Rhold_n vmid outn_rel 1meg
Cw_outp outp_rel 0 150f
Cw_outn outn_rel 0 150f
Xrel vdd 0 dvdd outp_rel outn_rel short_rel shh_rel shbh_rel stim_short
Xrel_gates shh_rel shbh_rel vdd 0 mute_gates
Xload outp_rel outn_rel electrode

.control
* Each result is written only when its analysis ran.
destroy all
op
if length(v(outp_on)) = 1
  let across = v(outp_on) - v(outn_on)
  echo "vdd $&v(vdd)" > switch.txt
  echo "on_v $&across" >> switch.txt
  echo "on_a $&i(vmeter_on)" >> switch.txt
  echo "leak_a $&i(vmeter_pos) $&i(vmeter_neg) $&i(vmeter_pos_r) $&i(vmeter_neg_r)" >> switch.txt
  echo "open_gates $&v(xpos.gaten) $&v(xpos.gatep) $&v(xneg.gaten) $&v(xneg.gatep)" >> switch.txt
end
destroy all
tran 1n 4u 0 5n
if vecmax(time) >= 4u
  let iel = i(v.xload.vmeter)
  wrdata release.txt iel v(xrel.gaten) v(xrel.gatep)
end
.endc
.end
