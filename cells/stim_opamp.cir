.subckt stim_opamp VDD VSS INP INN OUT IBN PDH PDBH

* BIAS MIRROR
XMB IBN IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=4 $ 10 uA diode, one mirror unit
XMT tail IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=64 L=1 nf=8 $ 20 uA tail, two units
XM6 OUT IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=512 L=1 nf=64 $ 160 uA sink, sixteen units; the attenuator strings push up to 100 uA into OUT at the bottom of the range

* INPUT PAIR
XM1 x1 INP tail tail sky130_fd_pr__nfet_g5v0d10v5 W=80 L=2 nf=8 $ 160 um2 for offset, body on tail for a low input floor
XM2 d1 INN tail tail sky130_fd_pr__nfet_g5v0d10v5 W=80 L=2 nf=8 $ matched to XM1

* FIRST STAGE LOAD
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=48 L=3 nf=4 $ 10 uA mirror diode, L=3 for first-stage gain
XM4 x1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=48 L=3 nf=4 $ matched to XM3

* OUTPUT STAGE
XM5 OUT x1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=256 L=1 nf=32 $ W/L sixteen times XM3 for low systematic offset

* COMPENSATION
XRZ x1 cz VSS sky130_fd_pr__res_high_po W=2.85 L=12 $ about 1.5 kOhm, zero placed near the output pole
XCC cz OUT sky130_fd_pr__cap_mim_m3_1 W=44 L=44 $ 3.9 pF Miller cap, UGF about 7 MHz

* POWER-DOWN CLAMPS
XS1 IBN PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ bias gates and IBN to VSS
XS2 OUT PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ output to VSS
XS3 d1 PDBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 $ load gates to VDD
XS4 x1 PDBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 $ output pfet gate to VDD
XS5 tail PDBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 $ tail to VDD, so the pair is off and cannot conduct
.ends
