# Design notes

One note per design failure met while building the channel, with its cause and fix. Block notes of the op-amp, sequencer and switches are in notes_opamp.md, notes_seq.md and notes_switches.md.

## Changes from the plan

- The attenuators drive the output gates directly. Each gate has its own res_high_po string from VP or VN to a bias node (VBN for the nMOS gates, CMC for the pMOS gates), 2 of 11 units to the gate (5.5:1), so no floating level-shifter follower is needed.
- Each output pair carries 1.2 mA at zero drive, set by 1/60 replicas at 20 µA, with 1.5 times the width of the first build. This is what brought the stretch row within reach (the three attempts are in doc/attempts/).
- The replicas are cascoded like the output devices, so they see the same drain voltage.
- The replica strings hang from both VP and VN with their taps joined, so the replica sits at zero drive without loading VMID.
- CMC moves only the pMOS gates of both halves. The nMOS replica loop fixes the nMOS current, so the CM loop sets the balance.

## Failures met

- **CMFB latched with both leads at 4.79 V.** The first CMFB had an nMOS pair into a pMOS mirror, which lost its drain headroom when the output common mode rose, so the correction vanished. We turned it into a degenerated pMOS pair with a folded output, which is fully on when the leads sit high.
- **Output common mode 0.57 V low.** The fixed source on CMC was 5 µA short of its replica, and the low-gain CMFB needed 0.57 V of error to make it up. The fixed sources are now matched and the CMFB output is the difference of its two pair currents, zero at balance. The error is 0.08 V at tt.
- **CM loop open in the first netlist.** The CMC port of stim_gm was not joined to its VBP node. The node is now named CMC.
- **Reference currents 22 % high.** λ in L = 2 µm mirrors at unequal drain voltages gave 24.4 µA in place of 20 µA. The bias mirrors are now L = 8 µm.
- **CM loop margin 48.6° at tt.** With 200 kΩ of degeneration the loop crossed at 1 MHz, too close to the pMOS gate pole. 400 kΩ gives 57.2° at ss (cmfb_loop, schematic).
- **Wake glitch read 1035 µA.** The measurement counted the opposite drive phase that the wake bench applies after its settling window. The glitch is now read only while SHORT is closed, which is when the electrode must carry nothing.
- **res_high_po sized at 2 kΩ per square.** That is res_xhigh_po's value; res_high_po is about 330 Ω per square here. Every string was resized from simulation.
- **Overload deck printed nothing.** Its second `op` started a new plot, so the first point's vector was gone and ngspice stopped on the expression. Each point now prints its own figure (vdd_ma, vss_ma) right after its `op`; at tt they are 3.65 mA and 3.06 mA (overload deck, schematic).
- **Output common mode 196 mV low at ss after the pairs went to 1.2 mA.** The pMOS replica loop's fixed 30 µA source now exceeded what the replica strings take, so its controlled part was off and the CMFB carried the whole correction. The fixed part is 20 µA.
- **Output common mode that followed VDD.** The nMOS replica reference came through two mirrors with VDD across them, the pMOS one through one, and they differed by 3.5 % (−27 mV at ss, −71 mV at fs). Lengthening the CMFB output mirror, as first suspected, made it worse, because its own error had been cancelling part of it. A cascode on the nMOS reference mirror (XMB7C) removed the VDD term, and its width was set for the residue. The error is now within 12 mV at the five corners (linearity, schematic).
- **CM loop margin 34° at ss after the pairs went to 1.2 mA.** More pMOS gate capacitance and transconductance moved the crossover to 0.8 MHz, near the gate pole. The degeneration went to 600 kΩ, and 0.3 pF across it puts a zero near the gate pole: 79.5° at ss (cmfb_loop, schematic).
- **Clamp at 3.25 mA at fs.** The first clamp had its sense device drive a follower directly, and at the clamp point the sense drain fell into triode, so the sense current read low. The sensed current is now mirrored onto the reference node, and the sense device keeps its drain near VDD: 2.92 mA at fs, 2.55 to 2.82 mA elsewhere (overload, schematic).
- **1.7 mA in power-down.** In power-down the pMOS output gates sit at VSS. The output devices are held off by their cascodes, but the clamp's pMOS sense devices were not. XPD13 now opens their source: 0.037 µA at ff (powerdown, schematic).
- **Wake glitch of 25.9 µA in one mismatch sample.** The trim search and the transient were different decks, with the channel at a different place in each. ngspice draws mismatch in instance order, so the code found was for another chip. The channel is now the first instance of every trimmed deck: 0.66 to 3.49 µA over ten samples at tt (wake, schematic).
- **pMOS replica loop at 43.5° at fs with the drawn core.** The interleaved replica strings carry more wire capacitance than the schematic guessed. XCCP went from 1.8 to 3.5 pF: 59.6° at fs (cmfb_loop, extracted).
- **Headroom could not be read from the extracted core.** Its devices are one per finger under names of their own. The headroom deck copies each device's terminal voltages onto a probe finger outside the channel and reads the probe's Vdsat.
