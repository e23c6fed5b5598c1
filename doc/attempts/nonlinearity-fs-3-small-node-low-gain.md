# Nonlinearity at fs, attempt 3: a smaller node with a weaker detector

Change: D nodes at 0.8 pF, detectors lengthened from L = 8 to 16 µm to damp the loop.

Run: the linearity and overload_step decks at fs with the extracted core, netlist altered as stated.

Figure: the ramp departs by 10.3 µA from the operating points, so the sweep is refused again, and the step to VSS still rings. The clamp node must rest close to the detector's threshold (pre-biased) so that it enters and leaves within a few µA on this ramp, while its capacitance keeps the loop damped.
