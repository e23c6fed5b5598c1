# Design notes

One note per design failure met while building the channel, with its cause and fix. Block notes of the op-amp, sequencer and switches are in notes_opamp.md, notes_seq.md and notes_switches.md.

## Changes from the plan

- The attenuators drive the output gates directly. Each gate has its own res_high_po string from VP or VN to a bias node (VBN for the nMOS gates, CMC for the pMOS gates), 3 of 11 units to the gate, so no floating level-shifter follower is needed.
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
