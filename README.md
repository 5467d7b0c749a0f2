# sunward-rx

sunward-rx is a 12.5 Gb/s NRZ receive lane for the host-facing electrical side of an optical module's retimer. It is a pre-layout design at transistor level on the ASAP7 predictive low-threshold FinFET models (`nmos_lvt`, `pmos_lvt`) with one 0.7 V supply, simulated in ngspice. The lane takes data from a lossy host channel (14 dB at 6.25 GHz) at 100 to 630 mVppd launch, sets its gain, equalises, decides on both phases of a 6.25 GHz clock with one direct DFE tap, and delivers bytes at 1.5625 GHz.

The gain control follows I.-H. Wang and S.-I. Liu, "A 0.18-µm CMOS 1.25-Gbps Automatic-Gain-Control Amplifier" (Sections II and III): two cascaded source-degenerated pairs whose triode degeneration makes the gain pseudo-exponential in the control voltage, so the gain is linear in dB and the loop settles in the same time at every input level. The paper's off-chip 10 µF capacitor and OTA integrator cannot sit on a FinFET die. Here a digital integrator in the logic drives a 6-bit resistor-string DAC with two wipers that both rise with the code, the second lagging the first, and unequal segments keep the cascade's gain a straight line in dB.

```
 bench TX -- channel -- pad_term -- vga1 -- vga2 --+-- ctle --+-- summer (even) -- slicer (even) -- dff on ck180 --+-- demux 1:2 x2 -- demux 1:2 x4 -- d[7:0]
 100-630 mVppd  14 dB at           ^       ^       |          |       ^ tap            |  error_slicer -- dff -- dff on ck1g5 -- err
                6.25 GHz           vc1     vc2     |          +-- summer (odd) --- slicer (odd) ---------------------+
                                   |       |       +-- pdet -- slicer as comparator on ckdet -- agcdec
                                   +-- agc_dac (6-bit string, two rising wipers) <-- agc[5:0]
```

## Results

All figures below come from the `signoff run signoff/lane.toml` that `.ci/run` made on a clean clone of commit 37fdd6c, which ended in SIGNOFF OPEN. Lane figures are from the transistor schematic (the `lane` bench), 254 compared PRBS7 bits at 100 mVppd launch and 127 at 630 mVppd, in runs of about 370 and 240 simulated bits. Block figures are from the schematic (the `blocks` bench). The channel figures are from the model and its ladder.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bit errors, PRBS7 at 100 mVppd (254 bits) | 0 | 0 | 0 | 0 |
| Bit errors, PRBS7 at 630 mVppd (127 bits) | 0 | 0 | 0 | 0 (the project's own row) |
| Launch swing, mVppd | 99.8 | 98.9 | 100.8 | at most 101 |
| Eye height at the summer outputs, mV | 208.5 | 179.8 | 197.8 | at least 40 at ss |
| Eye width at the summer outputs, UI | 0.93 | 0.85 | 0.93 | at least 0.4 at ss |
| Energy, pJ/bit | 0.573 | 0.512 | 0.654 | at most 1.3 at tt |
| Latency, launch to the word clock, UI | 35.4 | 35.7 | 35.2 | |
| VGA gain range, dB | 21.01 | **17.55** | 22.95 | at least 20 |
| Largest gain step, dB | 0.338 | 0.340 | **0.403** | at most 0.35 |
| Gain error from a straight line in dB, dB | 0.011 | 0.371 | 0.351 | at most 1.5 |
| Gain monotonic over the 64 codes | yes | yes | yes | |
| Channel loss at 6.25 GHz, dB (model) | 14.25 | 14.25 | 14.25 | 14.0 to 14.5 |
| Ladder pulse against the model's FFT pulse, % of peak | 0.18 | 0.18 | 0.18 | at most 5 |

Figures in bold miss their limit and stand in `signoff/pending`. The eye is the vertical opening of the worse summer, lowest one less highest zero at the best phase, with no noise: ngspice's devices are silent in transient, and so short a run proves no low error rate. The model's eye, its AGC loop, the offset bench, the logic and its flow are not built yet, so their rows are pending too. More figures, the energy split and plots are in the datasheet in `doc/`.

## Running it

The project needs `signoff`, the sign-off command installed on these machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine (each first installs the Python packages of `requirements.txt`):

| Command | What it does |
|---|---|
| `make lane` | runs the `lane` bench at the typical corner through `signoff sim` and prints its figures (about 30 minutes of CPU) |
| `make test` | runs the unit tests, then the whole `signoff run signoff/lane.toml` |

A whole `make test` took 36 minutes on 8 cores, where signoff runs the three corners of each bench side by side. On 2 cores expect about twice as long.

Other targets: `make blocks` runs the block benches at tt, `make channel` refits the channel and rewrites its SPICE ladder, and `make plots` redraws the datasheet's plots from the run folders of the last whole `make test`.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a leaf block, the lane top `rx_lane`, and the writers of the two DAC strings |
| `rtl/` | the lane's logic in SystemVerilog, one module a file, top `rx_logic` |
| `benches/` | the command benches (`rxbench.tcl blocks` and `rxbench.tcl lane`), their decks, the bench's own subcircuits (the constant-gm bias generator and the generated channel ladder), the AGC string's fit, and the logic's cocotb bench in `benches/logic/` |
| `model/sunward_rx/` | the lane model (channel, pulse responses, PRBS7 and statistical eyes, the corner model file, the AGC loop), the waveform measurements of the benches, and the code planner that is kept as a cross-check |
| `signoff/` | the configuration, the locked rows and the pending list |
| `tests/` | unit tests of every measurement the project writes, of the circuits' form and of the generated files; test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, notes on each design failure, and plots |

## Lane ports

| Port | Direction | Meaning |
|---|---|---|
| `rxp rxn` | in | pads, from the channel |
| `vcm` | in | termination common mode, 0.5 V from the bench |
| `ckp ckn` | in | 6.25 GHz clock from the bench, full swing through 50 Ω |
| `ckdet` | in | detector comparator strobe, 31.25 MHz |
| `vref` | in | detector threshold from the bench |
| `ib0` to `ib6` | in | 20 µA reference currents from the bench's constant-gm generator (vga1, vga2, agc_dac, ctle, even summer, odd summer, pdet) |
| `agc0` to `agc5` | in | VGA control code, `agc0` the least significant bit |
| `tap0` to `tap5` | in | DFE tap, sign and magnitude, `tap5` the sign |
| `elev0` to `elev4` | in | error slicer level |
| `d0` to `d7`, `ck1g5` | out | data at 1.5625 GHz, `d0` the earliest bit of each byte, and its clock; sample `d` on the falling edge of `ck1g5` |
| `err` | out | retimed error sample: the error slicer's decision on the even bit that arrives as `d0` of the next byte, one byte after `err` |
| `agcdec` | out | detector comparator decision, 1 when the signal is too large |
| `vdd vss` | supply | 0.7 V ±5% |

## What is not built yet

The logic (training sequencer, AGC integrator, LMS tap loop, PRBS7 checker, registers), the model's statistical eye and AGC loop, the mismatch bench, the logic's flow, the four planted faults and the wire-load study are not built yet. Each stands as a row of `signoff/pending` with its reason. Until the logic trains the lane, the `lane` bench chooses its codes from the block benches' figures and the model's pulse response.

The channel is the project's own model of a host trace and edge connector. No compliance with any standard is claimed.
