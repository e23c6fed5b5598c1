* Shared bench pieces: supply meters, bias source, input source and electrode.

* SUPPLIES
* The macro's VDD, DVDD and IBIAS currents pass through meters, so the figures
* count exactly what the channel takes.
.subckt supplies VDD_PIN DVDD_PIN VSUP
Vsup VSUP 0 {vdd}
Vmeter_vdd VSUP VDD_PIN 0
Vdvdd dvdd_src 0 {dvdd}
Vmeter_dvdd dvdd_src DVDD_PIN 0
.ends supplies

* BIAS SOURCE
* A cascoded kit pMOS mirror on VDD sources 10 uA into IBIAS through a meter,
* scaled by ibias_scale for the rows at the bias current's tolerance. The
* cascode holds the copy at the reference whatever the pin's voltage (10.001 uA
* at ff with high passives, where a plain mirror gave 10.47 uA).
.subckt ibias_source VSUP IBIAS_PIN
Iref pcas 0 {10u * ibias_scale}
XMref pref pref VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMrefc pcas pcas pref VSUP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMout pmid pref VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMoutc pout pcas pmid VSUP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
Vmeter_ibias pout IBIAS_PIN 0
.ends ibias_source

* ELECTRODE
* 1 k in series with 1 uF, 100 pF from each lead to ground.
.subckt electrode PLUS MINUS
Vmeter PLUS tissue 0
Rtissue tissue mid 1k
Cblock mid MINUS 1u
Clead_p PLUS 0 100p
Clead_n MINUS 0 100p
.ends electrode

* ELECTRODE AT DC
* The 1 uF is replaced by a source that opposes the current, as the charged
* capacitor does at the end of a phase: 0.2 V at full scale, in proportion below.
.subckt electrode_dc PLUS MINUS SHAPE
Vmeter PLUS tissue 0
Rtissue tissue mid 1k
Bblock mid MINUS V = 0.2 * v(SHAPE)
Clead_p PLUS 0 100p
Clead_n MINUS 0 100p
.ends electrode_dc

* ELECTRODE IN A DC SWEEP
* Here the opposing source follows the current itself, 0.2 V at 2 mA, as the
* capacitor's charge at the end of a phase of that current.
.subckt electrode_sweep PLUS MINUS
Vmeter PLUS tissue 0
Rtissue tissue mid 1k
Bblock mid MINUS V = 0.2 * i(Vmeter) / 2m
Clead_p PLUS 0 100p
Clead_n MINUS 0 100p
.ends electrode_sweep

* ATTENUATOR STRING
* One of stim_gm's res_high_po strings: eleven units, the tap two units above
* the bias node.
.subckt attenuator_string TOP TAP BOTTOM BODY length=20
XR1 TOP u1 BODY sky130_fd_pr__res_high_po W=0.69 L={length}
XR2 u1 u2 BODY sky130_fd_pr__res_high_po W=0.69 L={length}
XR3 u2 u3 BODY sky130_fd_pr__res_high_po W=0.69 L={length}
XR4 u3 u4 BODY sky130_fd_pr__res_high_po W=0.69 L={length}
XR5 u4 u5 BODY sky130_fd_pr__res_high_po W=0.69 L={length}
XR6 u5 u6 BODY sky130_fd_pr__res_high_po W=0.69 L={length}
XR7 u6 u7 BODY sky130_fd_pr__res_high_po W=0.69 L={length}
XR8 u7 u8 BODY sky130_fd_pr__res_high_po W=0.69 L={length}
XR9 u8 TAP BODY sky130_fd_pr__res_high_po W=0.69 L={length}
XR10 TAP u9 BODY sky130_fd_pr__res_high_po W=0.69 L={length}
XR11 u9 BOTTOM BODY sky130_fd_pr__res_high_po W=0.69 L={length}
.ends attenuator_string

* ATTENUATOR LOAD
* What stim_gm hangs on one drive node (VP or VN): the nMOS and pMOS output
* strings, whose taps carry the output devices' gates, and the two replica
* strings, whose taps GNR and GPR the two drive nodes share.
.subckt attenuator_load DRIVE GNR GPR VBN CMC VBPR XN XP VDD VSS
Xn DRIVE gn VBN VSS attenuator_string length=20
Xp DRIVE gp CMC VSS attenuator_string length=10
Xnr DRIVE GNR VBN VSS attenuator_string length=20
Xpr DRIVE GPR VBPR VSS attenuator_string length=10
XMN XN gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=420 L=2 nf=42 ad=60.9 as=63.8 pd=432.18 ps=452.76
XMP XP gp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1160 L=2 nf=116 ad=168.2 as=171.1 pd=1193.64 ps=1214.22
Cw DRIVE VSS 30f
.ends attenuator_load

* REPLICA LEVELS
* VBN, CMC and VBPR where stim_gm's replica loops put them: each string's tap
* sits at the gate voltage of a 1/60 replica of its output device at 20 uA while
* the drive nodes are at VMID. The loops hold these nodes, so their source
* resistance is small.
.subckt replica_levels VMID VBN CMC VBPR VDD VSS
Irn VDD gn 20u
XMRN gn gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=7 L=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
Irp gp VSS 20u
XMRP gp gp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=2 nf=2 ad=2.83 as=5.66 pd=20.08 ps=40.16
Bvbn vbn_src VSS V = (11 * v(gn) - 2 * v(VMID)) / 9
Bvbp vbp_src VSS V = (11 * v(gp) - 2 * v(VMID)) / 9
Rvbn vbn_src VBN 10
Rcmc vbp_src CMC 10
Rvbpr vbp_src VBPR 10
.ends replica_levels

* OUTPUT STACK LEVELS
* The output devices' drains sit on their cascodes' sources, about 1 V from
* their rails, so that the gates load the strings as in saturation.
.subckt stack_levels XN XP VDD VSS
Vxn xn_src VSS 1
Rxn xn_src XN 10
Vxp VDD xp_src 1
Rxp xp_src XP 10
.ends stack_levels

* BIAS LOADS
* The input branch of each block that takes a copy of IBIAS, with a meter:
* stim_gm and stim_cmfb (IB1, IB2), the op-amps (IB3, IB4) and the trim DAC (IB5).
.subckt bias_loads IB1 IB2 IB3 IB4 IB5 VSS
Vmeter1 IB1 n1 0
XM1 n1 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Vmeter2 IB2 n2 0
XM2 n2 n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Vmeter3 IB3 n3 0
XM3 n3 n3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Vmeter4 IB4 n4 0
XM4 n4 n4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Vmeter5 IB5 n5 0
XR5 bias5 n5 VSS sky130_fd_pr__res_high_po W=0.69 L=100
XM5C bias5 n5 tail5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM5A tail5 bias5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5B tail5 bias5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bias_loads

* MUTE GATES
* SHH and SHBH drive the gates of stim_gm's mute switches, whose channels sit
* at the gate taps' levels, and the straps from stim_short to the core.
.subckt mute_gates SHH SHBH VDD VSS
Vtap_n tap_n_src VSS 1.2
Rtap_n tap_n_src tap_n 10
Vtap_p VDD tap_p_src 1.4
Rtap_p tap_p_src tap_p 10
XMUN tap_n SHH tap_n VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMUP tap_p SHBH tap_p VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cw_shh SHH VSS 100f
Cw_shbh SHBH VSS 100f
.ends mute_gates
