.subckt stim_cmfb VDD VSS OUTP OUTN VMID CMS CMI CMC IBN PDH PDBH

* COMMON-MODE SENSE
* CMS and CMI are one net in stim_channel; the cmfb_loop bench breaks the loop there.
XRSP1 OUTP RSP_1 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ 100 k, 0.5% of the differential load beside 1 k
XRSP2 RSP_1 RSP_2 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSP3 RSP_2 RSP_3 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSP4 RSP_3 RSP_4 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSP5 RSP_4 RSP_5 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSP6 RSP_5 RSP_6 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSP7 RSP_6 RSP_7 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSP8 RSP_7 RSP_8 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSP9 RSP_8 RSP_9 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSP10 RSP_9 CMS VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSN1 OUTN RSN_1 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ matched to RSP
XRSN2 RSN_1 RSN_2 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSN3 RSN_2 RSN_3 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSN4 RSN_3 RSN_4 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSN5 RSN_4 RSN_5 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSN6 RSN_5 RSN_6 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSN7 RSN_6 RSN_7 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSN8 RSN_7 RSN_8 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSN9 RSN_8 RSN_9 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRSN10 RSN_9 CMS VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit

* BIAS
XMB0 IBN IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 $ L=8 against lambda, 10 uA input diode
XMB1 PB IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 $ 10 uA into the pMOS diode
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 $ pMOS diode, 5 uA per 5 um

* DEGENERATED PAIR
* RDG sets the pair's transconductance near 3 uS, so the loop crosses near 0.5 MHz against the 100 pF leads.
* A pMOS pair is used because an output common mode stuck near VDD then still turns the correction fully on.
XMT1 S1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 $ 5 uA tail
XMT2 S2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 $ 5 uA tail
XM2 DN VMID S2 S2 sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 $ matched to XM1
XRDG1 S1 RDG_1 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ 600 k degeneration
XRDG2 RDG_1 RDG_2 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG3 RDG_2 RDG_3 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG4 RDG_3 RDG_4 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG5 RDG_4 RDG_5 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG6 RDG_5 RDG_6 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG7 RDG_6 RDG_7 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG8 RDG_7 RDG_8 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG9 RDG_8 RDG_9 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG10 RDG_9 RDG_10 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG11 RDG_10 RDG_11 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG12 RDG_11 RDG_12 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG13 RDG_12 RDG_13 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG14 RDG_13 RDG_14 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG15 RDG_14 RDG_15 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG16 RDG_15 RDG_16 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG17 RDG_16 RDG_17 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG18 RDG_17 RDG_18 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG19 RDG_18 RDG_19 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XRDG20 RDG_19 S2 VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ unit
XCZ S1 S2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 0.3 pF across the degeneration, a zero near 1 MHz for phase lead at crossover

* FOLDED OUTPUT INTO CMC
* CMC takes the difference of the two pair currents, so it is zero at balance and swings both ways.
XM1 DN1 CMI S1 S1 sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 $ 40 um2 for offset
XMN1 DN1 DN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 $ mirror diode
XMN2 CMC DN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 $ sinks the CMS side from CMC
XMN3 DN DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 $ mirror diode
XMN4 DP DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 $ 1:1
XMP1 DP DP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 $ mirror diode
XMP2 CMC DP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 $ sources the VMID side into CMC

* POWER-DOWN
XPD1 IBN PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ bias diode off
XPD2 PB PDBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 $ tails off
XPD3 DN PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ mirror off
XPD5 DN1 PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ mirror off
XPD4 DP PDBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 $ mirror off
.ends
