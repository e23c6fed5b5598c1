core: drawn core alone swept past +-2 mA, best-fit line
.include benches/fixture.inc

Vsup vdd 0 {vdd}
Xbias_gm vdd ibgm ibias_source
Xbias_cm vdd ibcm ibias_source

* VMID FROM A DIVIDER ON VDD
Rmid_top vdd vmid 10k
Rmid_bottom vmid 0 10k

* DRIVE
* VP and VN move about VMID in opposition, each through 100 ohm. The ramp of
* 10 mV/us stands in for a DC sweep, whose every point falls back to gmin
* stepping here. It is checked against operating points at +-0.75 V, inside the
* clamp's knee, where its lag is a few uA.
Vramp ramp 0 dc 0 PWL(0 -1.3 260u 1.3)
Vstep step 0 0
Bvp vp_src 0 V = v(vmid) + v(ramp) + v(step)
Bvn vn_src 0 V = v(vmid) - v(ramp) - v(step)
Rvp vp_src vp 100
Rvn vn_src vn 100

* CONTROL PINS, AWAKE AND SWITCH OPEN
Rshh shh 0 100
Rshbh shbh vdd 100
Rpdh pdh 0 100
Rpdbh pdbh vdd 100

* LOOPS CLOSED AT THE PINS
Xdut vdd 0 vp vn outp outn vmid ibgm ibcm shh shbh pdh pdbh rn rn rp rp cm cm stim_core
Xload outp outn electrode_sweep

.control
* RAMP CHECK POINTS
dc vstep -0.75 0.75 1.5
if $sim_status
  echo "Error: the operating points at +-0.75 V failed"
  quit 1
end
let vd = v(vp) - v(vmid)
let iel = i(v.xload.vmeter)
wrdata rampcheck.txt vd iel

* TRANSFER
tran 0.5u 260u 0 0.5u
if $sim_status
  echo "Error: the sweep did not run to its end"
  quit 1
end
let vd = v(vp) - v(vmid)
let iel = i(v.xload.vmeter)
let vleads = v(outp) - v(outn)
wrdata core.txt vd iel vleads
.endc
.end
