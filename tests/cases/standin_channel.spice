* KNOBS
.param standin_gain = 2.5m      ; differential transfer (A/V)
.param standin_square = 0       ; even-order term (A/V^2)
.param standin_limit_pos = 2.8m ; current limit towards OUTP (A)
.param standin_limit_neg = 2.8m ; current limit towards OUTN (A)
.param standin_kick_pos = 0     ; extra current per volt of a rising step (A/V)
.param standin_kick_neg = 0     ; extra current per volt of a falling step (A/V)
.param standin_kick_tau = 100n  ; decay of the extra current (s)
.param standin_output_g = 0     ; output conductance across the leads (S)
.param standin_cm = 0           ; output common mode above VMID (V)
.param standin_tilt = 0         ; headroom slope against the drive current (V/A)
.param standin_n_shift = 0      ; margin taken from both nMOS pair devices (V)
.param standin_unsolvable = 0   ; 1 gives an operating point with no solution
.param standin_awake_ua = 40    ; electrode current, awake, open and every trim latch set (uA)
.param standin_shorted_ua = 1.5 ; the same with the short closed (uA)
.param standin_pd_release = 1e9 ; time after which the PD latch falls asleep (s)

* KIT DEVICES
* Level 1 devices with a threshold of 0.7 V, so that Vdsat is Vgs - 0.7 V.
.model standin_n nmos level=1 vto=0.7 kp=100u
.model standin_p pmos level=1 vto=-0.7 kp=40u
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_g5v0d10v5 d g s b standin_n w={w * 1u} l={l * 1u}
.ends sky130_fd_pr__nfet_g5v0d10v5
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_g5v0d10v5 d g s b standin_p w={w * 1u} l={l * 1u}
.ends sky130_fd_pr__pfet_g5v0d10v5

* CHANNEL
* The drive current is a voltage on the node current_a (1 V per A), pushed out
* of OUTP and back into OUTN around a common mode held through 1 G, so the
* electrode carries it within nanoamps. The latches add a current that follows
* their states: awake * trim * (open * awake_ua + shorted * shorted_ua), with
* trim taken from the sign latch.
.subckt stim_channel VDD VSS DVDD IBIAS VIN VMID OUTP OUTN PD SHORT
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_SIGN
Xcore VDD VSS VIN VMID OUTP OUTN standin_channel_core
Rvmid_top VDD VMID 100k
Rvmid_bottom VMID VSS 100k
Ribias IBIAS VSS 100k
.ends stim_channel

.subckt standin_channel_core VDD VSS VIN VMID OUTP OUTN
Bdrive drive 0 V = v(VIN) - v(VMID)
Ckick drive kick 1p
Rkick kick 0 {standin_kick_tau / 1p}
Bsteady steady 0 V = max(-standin_limit_neg, min(standin_limit_pos,
+ standin_gain * v(drive) + standin_square * v(drive) * v(drive)))
Bcurrent current_a 0 V = v(steady) + (v(kick) > 0 ? standin_kick_pos : standin_kick_neg) * v(kick)
Bout OUTN OUTP I = v(current_a) + standin_output_g * (v(OUTN) - v(OUTP))
Bcm cm 0 V = v(VMID) + standin_cm
Rcm_p OUTP cm 1G
Rcm_n OUTN cm 1G
Bunsolvable stuck 0 I = (v(stuck) > 0.5 ? 1m : -1m) * standin_unsolvable + 1n * v(stuck)

* Headroom nodes, named as in the extracted core. Each pair device has 0.3 V
* of overdrive and a margin set by standin_tilt against the drive current. The
* two cascodes of a half share its output node and one gate, so their margins
* follow from the others.
Xgmcore current_a VDD standin_headroom
Boutpi outpi 0 V = v(xgmcore.xgm_xnp) + 0.3 + v(xgmcore.margin_ncp)
Boutni outni 0 V = v(xgmcore.xgm_xnn) + 0.3 + v(xgmcore.margin_ncn)

Xbias VDD standin_bias
Xshort standin_short
Xtrim standin_trim
Bpdh pdh 0 V = v(xbias.lb)
Bshh shh 0 V = v(xshort.ls)
Blatched OUTN OUTP I = (1 - v(xbias.lb) / v(VDD)) * v(xtrim.sign) / v(VDD) * 1u
+ * ((1 - v(xshort.ls) / v(VDD)) * standin_awake_ua + v(xshort.ls) / v(VDD) * standin_shorted_ua)
.ends standin_channel_core

.subckt standin_headroom CURRENT_A VDD
Bmargin_np margin_np 0 V = 0.6 - standin_n_shift + standin_tilt * v(CURRENT_A)
Bmargin_nn margin_nn 0 V = 0.7 - standin_n_shift - standin_tilt * v(CURRENT_A)
Bmargin_pp margin_pp 0 V = 0.5 - 2 * standin_tilt * v(CURRENT_A)
Bmargin_pn margin_pn 0 V = 0.8 + 2 * standin_tilt * v(CURRENT_A)
Bmargin_pcp margin_pcp 0 V = 0.4 + 3 * standin_tilt * v(CURRENT_A)
Bmargin_pcn margin_pcn 0 V = 0.9 - 3 * standin_tilt * v(CURRENT_A)
Bmargin_ncp margin_ncp 0 V = v(VDD) - 1.2 - v(margin_np) - v(margin_pp) - v(margin_pcp)
Bmargin_ncn margin_ncn 0 V = v(VDD) - 1.2 - v(margin_nn) - v(margin_pn) - v(margin_pcn)
Bgnp xgm_gnp 0 V = 1.0
Bgnn xgm_gnn 0 V = 1.0
Bxnp xgm_xnp 0 V = 0.3 + v(margin_np)
Bxnn xgm_xnn 0 V = 0.3 + v(margin_nn)
Bvcn xgm_vcn 0 V = max(v(xgm_xnp), v(xgm_xnn)) + 1.0
Bgpp xgm_gpp 0 V = v(VDD) - 1.0
Bgpn xgm_gpn 0 V = v(VDD) - 1.0
Bxpp xgm_xpp 0 V = v(VDD) - 0.3 - v(margin_pp)
Bxpn xgm_xpn 0 V = v(VDD) - 0.3 - v(margin_pn)
Bvcp xgm_vcp 0 V = min(v(xgm_xpp), v(xgm_xpn)) - 1.0
.ends standin_headroom

* LEVEL SHIFTER LATCHES
* Each latch node is a capacitor that keeps the state that .ic gives it. The
* PD latch is pulled asleep from standin_pd_release on.
.subckt standin_latch HIGH LOW
Chigh HIGH 0 1p
Clow LOW 0 1p
Rhigh HIGH 0 1T
Rlow LOW 0 1T
.ends standin_latch

.subckt standin_bias VDD
Xlatch lb la standin_latch
Brelease lb 0 I = time > standin_pd_release ? -1m * (v(VDD) - v(lb)) : 0
.ends standin_bias

.subckt standin_short
Xlatch ls lsb standin_latch
.ends standin_short

.subckt standin_trim
Xbit0 bit[0] bitb[0] standin_latch
Xbit1 bit[1] bitb[1] standin_latch
Xbit2 bit[2] bitb[2] standin_latch
Xbit3 bit[3] bitb[3] standin_latch
Xbit4 bit[4] bitb[4] standin_latch
Xsign sign signb standin_latch
.ends standin_trim
