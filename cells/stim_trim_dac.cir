.subckt stim_trim_dac VDD VSS DVDD OUTP OUTN IBN PDH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_SIGN

* BIAS INPUT
* The cascode gate is the IBN pin itself and the resistor drops the sink gate by 0.5 V,
* so the bias needs no second branch and the sinks sit at about Vdsat + 0.2 V.
XR1 biasn IBN VSS sky130_fd_pr__res_high_po W=0.69 L=100 $ 10 uA x 50 kOhm sets the sink headroom
XM1 biasn IBN tailin VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=2 $ input cascode, two unit fingers
XM2 tailin biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ input unit, 5 uA, L=4 for matching
XM3 tailin biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ input unit, 5 uA, L=4 for matching

* POWER-DOWN CLAMPS
XM4 IBN PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ holds the node at VSS in power-down
XM5 biasn PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ holds the node at VSS in power-down
XM6 tailin PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ holds the node at VSS in power-down
XM7 tail0 PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ holds the node at VSS in power-down
XM8 tail1 PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ holds the node at VSS in power-down
XM9 tail2 PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ holds the node at VSS in power-down
XM10 tail3 PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ holds the node at VSS in power-down
XM11 tail4 PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ holds the node at VSS in power-down

* BIT 0 SINK, 5 UA
XM12 tail0 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM13 drain0 IBN tail0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 $ cascode, one finger per unit
XM14 steer bit0 drain0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 $ steers the bit to the output pair
XM15 VDD bitb0 drain0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ dumps an unused bit to VDD

* BIT 1 SINK, 10 UA
XM16 tail1 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM17 tail1 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM18 drain1 IBN tail1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=2 $ cascode, one finger per unit
XM19 steer bit1 drain1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 $ steers the bit to the output pair
XM20 VDD bitb1 drain1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ dumps an unused bit to VDD

* BIT 2 SINK, 20 UA
XM21 tail2 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM22 tail2 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM23 tail2 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM24 tail2 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM25 drain2 IBN tail2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=4 $ cascode, one finger per unit
XM26 steer bit2 drain2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 $ steers the bit to the output pair
XM27 VDD bitb2 drain2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ dumps an unused bit to VDD

* BIT 3 SINK, 40 UA
XM28 tail3 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM29 tail3 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM30 tail3 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM31 tail3 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM32 tail3 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM33 tail3 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM34 tail3 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM35 tail3 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM36 drain3 IBN tail3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=8 $ cascode, one finger per unit
XM37 steer bit3 drain3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 $ steers the bit to the output pair
XM38 VDD bitb3 drain3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ dumps an unused bit to VDD

* BIT 4 SINK, 80 UA
XM39 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM40 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM41 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM42 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM43 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM44 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM45 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM46 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM47 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM48 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM49 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM50 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM51 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM52 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM53 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM54 tail4 biasn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 $ unit sink, 5 uA, L=4 for matching
XM55 drain4 IBN tail4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=1 nf=16 $ cascode, one finger per unit
XM56 steer bit4 drain4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 $ steers the bit to the output pair
XM57 VDD bitb4 drain4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ dumps an unused bit to VDD

* SIGN SELECT
XM58 OUTP signb steer VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ 155 uA with small drop
XM59 OUTN sign steer VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ 155 uA with small drop

* LEVEL SHIFTER TRIM0
XM60 trim0_b TRIM0 DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 $ pull-up with 0.6 V overdrive at DVDD 1.62 V
XM61 trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ minimum pull-down, drives one gate
XM62 bitb0 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat the pfet at 1.62 V gate drive, fs 0 C
XM63 bit0 trim0_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat the pfet at 1.62 V gate drive, fs 0 C
XM64 bitb0 bit0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load
XM65 bit0 bitb0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load

* LEVEL SHIFTER TRIM1
XM66 trim1_b TRIM1 DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 $ pull-up with 0.6 V overdrive at DVDD 1.62 V
XM67 trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ minimum pull-down, drives one gate
XM68 bitb1 TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat the pfet at 1.62 V gate drive, fs 0 C
XM69 bit1 trim1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat the pfet at 1.62 V gate drive, fs 0 C
XM70 bitb1 bit1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load
XM71 bit1 bitb1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load

* LEVEL SHIFTER TRIM2
XM72 trim2_b TRIM2 DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 $ pull-up with 0.6 V overdrive at DVDD 1.62 V
XM73 trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ minimum pull-down, drives one gate
XM74 bitb2 TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat the pfet at 1.62 V gate drive, fs 0 C
XM75 bit2 trim2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat the pfet at 1.62 V gate drive, fs 0 C
XM76 bitb2 bit2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load
XM77 bit2 bitb2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load

* LEVEL SHIFTER TRIM3
XM78 trim3_b TRIM3 DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 $ pull-up with 0.6 V overdrive at DVDD 1.62 V
XM79 trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ minimum pull-down, drives one gate
XM80 bitb3 TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat the pfet at 1.62 V gate drive, fs 0 C
XM81 bit3 trim3_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat the pfet at 1.62 V gate drive, fs 0 C
XM82 bitb3 bit3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load
XM83 bit3 bitb3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load

* LEVEL SHIFTER TRIM4
XM84 trim4_b TRIM4 DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 $ pull-up with 0.6 V overdrive at DVDD 1.62 V
XM85 trim4_b TRIM4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ minimum pull-down, drives one gate
XM86 bitb4 TRIM4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat the pfet at 1.62 V gate drive, fs 0 C
XM87 bit4 trim4_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat the pfet at 1.62 V gate drive, fs 0 C
XM88 bitb4 bit4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load
XM89 bit4 bitb4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load

* LEVEL SHIFTER TRIM_SIGN
XM90 trim_sign_b TRIM_SIGN DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 $ pull-up with 0.6 V overdrive at DVDD 1.62 V
XM91 trim_sign_b TRIM_SIGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ minimum pull-down, drives one gate
XM92 signb TRIM_SIGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat the pfet at 1.62 V gate drive, fs 0 C
XM93 sign trim_sign_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat the pfet at 1.62 V gate drive, fs 0 C
XM94 signb sign VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load
XM95 sign signb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load
.ends
