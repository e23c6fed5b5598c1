drive_error: error of both op-amps from ideal over VIN = VMID +- 1 V, on the drive alone
.include benches/fixture.inc
.include spice/stim_drive.spice

Xsupplies vdd dvdd vsup supplies
Xibias vsup ibias ibias_source

* BIAS AND VMID
* stim_bias feeds the op-amps and sets VMID; its other copies go to their loads.
Rpd pd 0 100
Xbias vdd 0 dvdd ibias pd vmid pdh pdbh ibgm ibcm iba1 iba2 ibtrim stim_bias
Xbias_loads ibgm ibcm spare1 spare2 ibtrim 0 bias_loads
Cw_vmid vmid 0 150f
Cw_pdh pdh 0 200f
Cw_pdbh pdbh 0 200f
Cw_iba1 iba1 0 30f
Cw_iba2 iba2 0 30f

* INPUT
* VIN is referred to VMID through 1 k; the sweep stops at the accepted range.
Vsweep sweep 0 0
Bvin vin_src 0 V = v(vmid) + v(sweep)
Rvin vin_src vin 1k

* DRIVE AND ITS LOAD
* Both drive nodes carry stim_gm's strings, whose bias ends sit where the
* replica loops hold them.
Xdrive vdd 0 vin vmid vp vn iba1 iba2 pdh pdbh stim_drive
Xload_vp vp gnr gpr vbn cmc vbpr xn xp vdd 0 attenuator_load
Xload_vn vn gnr gpr vbn cmc vbpr xn xp vdd 0 attenuator_load
Xlevels vmid vbn cmc vbpr vdd 0 replica_levels
Xstacks xn xp vdd 0 stack_levels

.control
save vin vmid vp vn
dc vsweep -1 1 0.02

* A sweep that stops early leaves short vectors, so the table is written only
* for the whole range.
if length(vp) = 101
  wrdata drive.txt v(vin) v(vmid) v(vp) v(vn)
end
.endc
.end
