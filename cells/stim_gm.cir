.subckt stim_gm VDD VSS VP VN OUTP OUTN CMC IBN SHH SHBH PDH PDBH RNO RNI RPO RPI

* OUTPUT PAIRS
* Each device is W/L = 210 or 580 squares, so Kn = Kp = 9.3 mA/V2 and 1.2 mA at 0.36 V overdrive.
XMNP XNP GNP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=420 L=2 nf=42 $ Kn 9.3 mA/V2, L=2 for square law and low lambda
XMNN XNN GNN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=420 L=2 nf=42 $ matched to XMNP
XMPP XPP GPP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1160 L=2 nf=116 $ Kp matched to Kn, 2.76 times the nMOS width
XMPN XPN GPN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1160 L=2 nf=116 $ matched to XMPP
XMNCP OUTP VCN XNP VSS sky130_fd_pr__nfet_g5v0d10v5 W=280 L=0.5 nf=28 $ cascode, minimum L for 0.25 V overdrive at 2.2 mA
XMNCN OUTN VCN XNN VSS sky130_fd_pr__nfet_g5v0d10v5 W=280 L=0.5 nf=28 $ cascode, matched to XMNCP
XMPCP OUTP VCP XPP VDD sky130_fd_pr__pfet_g5v0d10v5 W=780 L=0.5 nf=78 $ cascode, minimum L for 0.25 V overdrive at 2.2 mA
XMPCN OUTN VCP XPN VDD sky130_fd_pr__pfet_g5v0d10v5 W=780 L=0.5 nf=78 $ cascode, matched to XMPCP

* BIAS TREE
XMB0 IBN IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 $ L=8 against lambda, 10 uA input diode, 0.34 V overdrive
XMB1 PB IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 $ 10 uA into the pMOS diode
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 $ pMOS diode, 5 uA per 5 um
XMB3 VCP IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 $ 10 uA for the pMOS cascode bias
XMB4 VCP VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=2 $ weak diode puts VCP 2.1 V under VDD
XMB5 VCN PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 $ 10 uA for the nMOS cascode bias
XMB6 VCN VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.65 L=6 $ weak diode puts VCN 1.9 V over VSS

* REPLICA REFERENCES
* A 1/60 copy of each output device carries 20 uA, so the loops below set 1.2 mA per device.
XMB7 R7 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=81.6 L=8 $ 20 uA into the nMOS reference
XMB7C REFN VCP R7 VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 $ cascode holds XMB7 near its diode's voltage, so the reference does not follow VDD
XMRN RNC REFN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=7 L=2 $ 1/60 of XMNP
XMRNC REFN VCN RNC VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.67 L=0.5 $ 1/60 of XMNCP, so the replica sees the output device's drain voltage
XMB8 REFP IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 $ 20 uA from the pMOS reference, first of two units
XMB8B REFP IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 $ second 10 uA unit
XMRP RPC REFP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=2 nf=2 $ 1/60 of XMPP
XMRPC REFP VCP RPC VDD sky130_fd_pr__pfet_g5v0d10v5 W=13 L=0.5 $ 1/60 of XMPCP, so the replica sees the output device's drain voltage

* ATTENUATORS, NMOS GATES
XRNPT1 VN RNP_1 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ 10k unit, 2 of 11 to the gate gives a 5.5:1 attenuator
XRNPT2 RNP_1 RNP_2 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNPT3 RNP_2 RNP_3 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNPT4 RNP_3 RNP_4 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNPT5 RNP_4 RNP_5 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNPT6 RNP_5 RNP_6 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNPT7 RNP_6 RNP_7 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNPT8 RNP_7 RNP_8 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNPT9 RNP_8 GNP VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNPB1 GNP RNP_b1 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNPB2 RNP_b1 VBN VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNNT1 VP RNN_1 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ matched to RNP
XRNNT2 RNN_1 RNN_2 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNNT3 RNN_2 RNN_3 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNNT4 RNN_3 RNN_4 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNNT5 RNN_4 RNN_5 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNNT6 RNN_5 RNN_6 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNNT7 RNN_6 RNN_7 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNNT8 RNN_7 RNN_8 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNNT9 RNN_8 GNN VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNNB1 GNN RNN_b1 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNNB2 RNN_b1 VBN VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
* ATTENUATORS, PMOS GATES
XRPPT1 VN RPP_1 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ 5k unit, half of the nMOS string for the larger pMOS gate
XRPPT2 RPP_1 RPP_2 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPPT3 RPP_2 RPP_3 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPPT4 RPP_3 RPP_4 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPPT5 RPP_4 RPP_5 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPPT6 RPP_5 RPP_6 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPPT7 RPP_6 RPP_7 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPPT8 RPP_7 RPP_8 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPPT9 RPP_8 GPP VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPPB1 GPP RPP_b1 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPPB2 RPP_b1 CMC VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPNT1 VP RPN_1 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ matched to RPP
XRPNT2 RPN_1 RPN_2 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPNT3 RPN_2 RPN_3 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPNT4 RPN_3 RPN_4 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPNT5 RPN_4 RPN_5 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPNT6 RPN_5 RPN_6 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPNT7 RPN_6 RPN_7 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPNT8 RPN_7 RPN_8 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPNT9 RPN_8 GPN VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPNB1 GPN RPN_b1 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPNB2 RPN_b1 CMC VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
* REPLICA ATTENUATORS, FED FROM BOTH DRIVES SO THE TAP SITS AT ZERO DRIVE
XRNRAT1 VP RNRA_1 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ copy of RNN
XRNRAT2 RNRA_1 RNRA_2 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRAT3 RNRA_2 RNRA_3 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRAT4 RNRA_3 RNRA_4 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRAT5 RNRA_4 RNRA_5 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRAT6 RNRA_5 RNRA_6 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRAT7 RNRA_6 RNRA_7 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRAT8 RNRA_7 RNRA_8 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRAT9 RNRA_8 GNR VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRAB1 GNR RNRA_b1 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRAB2 RNRA_b1 VBN VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRBT1 VN RNRB_1 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ copy of RNP
XRNRBT2 RNRB_1 RNRB_2 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRBT3 RNRB_2 RNRB_3 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRBT4 RNRB_3 RNRB_4 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRBT5 RNRB_4 RNRB_5 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRBT6 RNRB_5 RNRB_6 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRBT7 RNRB_6 RNRB_7 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRBT8 RNRB_7 RNRB_8 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRBT9 RNRB_8 GNR VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRBB1 GNR RNRB_b1 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRNRBB2 RNRB_b1 VBN VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRPRAT1 VP RPRA_1 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ copy of RPN
XRPRAT2 RPRA_1 RPRA_2 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRAT3 RPRA_2 RPRA_3 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRAT4 RPRA_3 RPRA_4 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRAT5 RPRA_4 RPRA_5 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRAT6 RPRA_5 RPRA_6 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRAT7 RPRA_6 RPRA_7 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRAT8 RPRA_7 RPRA_8 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRAT9 RPRA_8 GPR VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRAB1 GPR RPRA_b1 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRAB2 RPRA_b1 VBPR VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRBT1 VN RPRB_1 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ copy of RPP
XRPRBT2 RPRB_1 RPRB_2 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRBT3 RPRB_2 RPRB_3 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRBT4 RPRB_3 RPRB_4 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRBT5 RPRB_4 RPRB_5 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRBT6 RPRB_5 RPRB_6 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRBT7 RPRB_6 RPRB_7 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRBT8 RPRB_7 RPRB_8 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRBT9 RPRB_8 GPR VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRBB1 GPR RPRB_b1 VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit
XRPRBB2 RPRB_b1 VBPR VSS sky130_fd_pr__res_high_po W=0.69 L=10 $ unit

* NMOS REPLICA LOOP
* RNO and RNI are one net in stim_channel; the loop benches break the replica loops there.
* GNR sits where both nMOS gates sit at zero drive; the loop holds it on REFN by moving VBN.
XMTN TN PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 $ 5 uA tail
XMAN1 ODN GNR TN TN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 $ pair in weak inversion, low gm for a slow loop
XMAN2 RNO REFN TN TN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 $ matched to XMAN1
XMLN1 ODN ODN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 $ mirror load
XMLN2 RNO ODN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 $ mirror load
XCCN RNO VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF dominant pole of the replica loop
XMSF VBN IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=64 L=8 nf=4 $ fixed 40 uA of the 55 to 85 uA the strings need
XMSN VBN RNI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 $ controlled part, small for a low loop gain

* PMOS REPLICA LOOP
* VBPR feeds only the replica strings; the matched source on CMC copies it and stim_cmfb trims CMC through CMC.
XMTP TP IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 $ 5 uA tail
XMAP1 ODP GPR TP TP sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 $ body on source for input headroom near VDD
XMAP2 RPO REFP TP TP sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 $ matched to XMAP1
XMLP1 ODP ODP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 $ mirror load
XMLP2 RPO ODP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 $ mirror load
XCCP RPO VDD sky130_fd_pr__cap_mim_m3_1 W=42 L=42 $ 3.5 pF dominant pole, low enough for the parasitic pole of the drawn replica strings
XMSFR VBPR PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=80 L=8 nf=2 $ fixed 20 uA of the 30 to 45 uA that the replica strings take
XMSPR VBPR RPI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 $ controlled part
XMSFM CMC PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=80 L=8 nf=2 $ matched to XMSFR
XMSPM CMC RPO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 $ matched to XMSPR

* DRIVE CLAMP
* A 1/120 copy of each output device is mirrored onto a 24.2 uA reference, so
* the strong device stops near 2.9 mA. Past that the K node swings to its rail
* and the clamp pulls the gate back.
XMKNP DKNP GNP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=2 $ 1/120 of XMNP
XMKNN DKNN GNN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=2 $ 1/120 of XMNN
XMDNP DKNP DKNP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 $ diode of the sensed current
XMDNN DKNN DKNN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 $ matched to XMDNP
XMMNP KNP DKNP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 $ 1:1 onto the K node
XMMNN KNN DKNN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 $ matched to XMMNP
XMLNP KNP IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=38.7 L=8 $ 24.2 uA reference, 2.9 mA in the output device
XMLNN KNN IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=38.7 L=8 $ matched to XMLNP
XMCNP GNP KNP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 $ sinks the surplus string current at overload
XMCNN GNN KNN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 $ matched to XMCNP
XCKNP KNP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF, dominant pole of the clamp loop
XCKNN KNN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ matched to XCKNP
XMKPP DKPP GPP SKP VDD sky130_fd_pr__pfet_g5v0d10v5 W=9.67 L=2 $ 1/120 of XMPP
XMKPN DKPN GPN SKP VDD sky130_fd_pr__pfet_g5v0d10v5 W=9.67 L=2 $ 1/120 of XMPN
XMDPP DKPP DKPP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 $ diode of the sensed current
XMDPN DKPN DKPN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 $ matched to XMDPP
XMMPP KPP DKPP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 $ 1:1 onto the K node
XMMPN KPN DKPN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 $ matched to XMMPP
XMLPP KPP PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=96.7 L=8 $ 24.2 uA reference, 2.9 mA in the output device
XMLPN KPN PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=96.7 L=8 $ matched to XMLPP
XMCPP GPP KPP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 $ sources the missing string current at overload
XMCPN GPN KPN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 $ matched to XMCPP
XCKPP KPP VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF, dominant pole of the clamp loop
XCKPN KPN VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ matched to XCKPP

* MUTE WHILE SHORTED
* Tying the two halves' gates together leaves both at their zero-drive value, so no drive reaches the electrode.
XMUN GNP SHH GNN VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 $ 100 ohm against the 22 k string
XMUP GPP SHBH GPN VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 $ 100 ohm against the 11 k string

* POWER-DOWN
XPD1 IBN PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ bias diode off
XPD2 PB PDBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 $ pMOS bias off
XPD3 RNO PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ nMOS sink off
XPD4 RPO PDBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 $ pMOS source off
XPD5 VCN PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ nMOS cascodes off
XPD6 VCP PDBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 $ pMOS cascodes off
XPD7 OUTP PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ lead held low
XPD8 OUTN PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ lead held low
XPD9 KNP PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ clamp off
XPD10 KNN PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ clamp off
XPD11 KPP PDBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 $ clamp off
XPD12 KPN PDBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 $ clamp off
XPD13 SKP PDH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 $ opens the pMOS sense path, whose gates sit at VSS in power-down
.ends
