* stim_channel: the stimulator channel macro

* CHANNEL CORE WITH OPEN LOOP PINS
* FB1, FB2 (op-amp inputs), CMI (CMFB pair gate), RNI and RPI (replica sink and
* source gates) are tied to their drivers in stim_channel; the loop benches
* break each loop at one of these gates.
.subckt stim_channel_core VDD VSS DVDD IBIAS VIN VMID OUTP OUTN PD SHORT
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_SIGN VP SUM FB1 FB2 CMS CMI RNO RNI RPO RPI

* BIAS AND POWER-DOWN
Xbias VDD VSS DVDD IBIAS PD VMID PDH PDBH IBGM IBCM IBA1 IBA2 IBTRIM stim_bias

* DRIVE
Xdrive VDD VSS VIN VMID VP VN IBA1 IBA2 PDH PDBH FB1 FB2 SUM stim_drive_core

* TRANSCONDUCTOR AND COMMON-MODE LOOP
Xgmcore VDD VSS VP VN OUTPI OUTNI VMID IBGM IBCM SHH SHBH PDH PDBH RNO RNI RPO RPI CMS CMI stim_core

* SHORTING SWITCH AND TRIM
Xshort VDD VSS DVDD OUTPI OUTNI SHORT SHH SHBH stim_short
Xtrim VDD VSS DVDD OUTPI OUTNI IBTRIM PDH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_SIGN stim_trim_dac

* OUTPUT METAL
* 3 mA wide straps from the pairs to the pads, about 40 squares of metal 3 and 4.
Rw_outp OUTPI OUTP 2
Rw_outn OUTNI OUTN 2

* WIRE LOAD ESTIMATES
* The drawn core carries its own output metal, CMC and the CMFB sense node, so
* only the straps from the core to the switch, the DAC and the pads remain.
Cw_outp OUTPI VSS 150f
Cw_outn OUTNI VSS 150f
Cw_vmid VMID VSS 150f
Cw_pdh PDH VSS 200f
Cw_pdbh PDBH VSS 200f
Cw_shh SHH VSS 100f
Cw_shbh SHBH VSS 100f
Cw_ibgm IBGM VSS 30f
Cw_ibcm IBCM VSS 30f
Cw_iba1 IBA1 VSS 30f
Cw_iba2 IBA2 VSS 30f
Cw_ibtrim IBTRIM VSS 30f
Cw_ibias IBIAS VSS 50f
.ends stim_channel_core

* CHANNEL
.subckt stim_channel VDD VSS DVDD IBIAS VIN VMID OUTP OUTN PD SHORT
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_SIGN
Xcore VDD VSS DVDD IBIAS VIN VMID OUTP OUTN PD SHORT
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_SIGN VP SUM VP SUM CMS CMS RN RN RP RP stim_channel_core
.ends stim_channel
