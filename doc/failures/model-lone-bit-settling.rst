Model pulse against the lone bit
================================

The model builds the pulse at the summer output from the AC responses of the block benches. At tt and the lane's code 49 its main cursor came within 1% of the transistor lone bit of the ``lane`` bench, but its first post-cursor was 8.9 mV against 19.6 mV. The ``model_noise`` deck runs an AC analysis of the whole front end at its operating point, and the model's cascade matched that chain within 0.5% of the pulse's peak. The cascade was right, so the difference lay in the transient.

Two causes were found with the lone-bit deck at tt. The run starts from zero with ``uic`` and the bit leaves at 3 ns, when the output common mode of both VGAs is 0.476 V against 0.4985 V at the operating point. The common-mode loop then creeps to 0.490 V at 8 ns and 0.492 V at 11 ns. A lone bit of a fifth of the launch, scaled back, gave a cascade gain 36% above the settled one at 3 ns and 20% above it at 8 ns. The error is in the VGAs alone: the pads, the CTLE and the summer matched the model stage by stage. The lone bit also steps the source by twice the launch from zero difference, so the summer swings to 228 mV, twice what a PRBS7 symbol gives. At that swing the peak compresses and the pulse widens, and h1/h0 rises from 0.10 to 0.17.

The model keeps the settled small-signal response, which is what a lane in steady operation sees. Nothing was changed in the lane bench. The lone bit gives a fair pulse only if it leaves after the VGAs' common mode has settled, or from an operating point, and at the swing of the data.
