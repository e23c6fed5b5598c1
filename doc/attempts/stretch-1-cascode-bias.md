# Stretch nonlinearity, attempt 1: share the headroom between pair and cascode

The first channel missed the stretch row (0.75 % of 2 mA) at 1.30 % (ff), and the nMOS cascode kept only 0.11 to 0.15 V of Vds at full scale (sf). We suspected the squeezed cascode first.

Change: the cascode bias diodes were resized so that the output device and its cascode share the margin. XMB6 went from W = 1 to 1.65 µm (VCN from 2.16 to 1.79 V at sf), XMB4 from W = 1 to 1.2 µm (VCP up by 0.14 V at sf). The least Vds − Vdsat over the output and cascode devices at ±2 mA rose from −0.12 V to 0.16 V at sf.

Run: `signoff sim signoff/stim.toml linearity --corner ff`, schematic.

Figure: 1.43 % at ff, worse than before. The residue from the best-fit line was odd and compressive (+28.7 µA at −2 mA, −28.4 µA at +2 mA), and the same in each half's own differential current while the gate voltages stayed linear within 0.07 mV. So the compression is in the output devices themselves (mobility loss at the strong device's overdrive), not in the cascode, the attenuators or the op-amps. The new biases were kept for their headroom.
