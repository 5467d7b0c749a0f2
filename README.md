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

The lane trains itself: at each corner the `lane` bench measures the blocks, builds the model from their figures, runs the real logic (`rtl/`) in Icarus around that model until training ends, and then runs the transistor lane on exactly the codes that the logic found. Each figure below names its run and whether it comes from the model, the schematic or the logic's bench. The figures of this tree were not all made by one whole `signoff run`: the runs named here are the ones that were made, and the first lane's whole run (commit 37fdd6c) is kept in the datasheet only where nothing newer exists.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| VGA gain range, dB | 21.00 | **17.54** | 22.93 | at least 20 | schematic, `blocks`, commit 851758b |
| Largest gain step, dB | 0.334 | 0.339 | **0.405** | at most 0.35 | schematic, `blocks`, commit 851758b |
| Detector ripple at the strobe instants, codes | 0.32 | 0.09 | 1.27 | | schematic, `blocks` step `pdet`, commit 851758b |
| Detector settling after a 3 dB step, ns | 19.4 | 31.3 | 12.8 | under 32 | schematic, `blocks` step `pdet`, commit 851758b |
| Error level DAC top, mV | 217.0 | 202.0 | 241.8 | at least 1.25 h0 | schematic, `blocks` step `slicer`, commit 851758b |
| AGC settling, worst launch step between 100 and 630 mVppd, µs | 1.616 | **2.032** | 1.520 | at most 2 | model (AGC loop with the logic's rules), `blocks`, commit 851758b |
| Statistical eye height at 1e-12, mV | 109.3 | 96.0 | 100.7 | at least 40 (the project's row) | model, `blocks`, commit 851758b |
| Timing margin at 1e-12, UI | 0.232 | 0.217 | 0.228 | at least 0.15 (stretch) | model, `blocks`, commit 851758b |
| Noise at the summer output, mV rms | 4.37 | 4.17 | 4.05 | | schematic `.noise`, `blocks`, commit 851758b |

At tt the `blocks` figures come from `signoff sim signoff/lane.toml blocks --corner tt` on the tree of commit 394123f, whose blocks are those of 851758b; at ss and ff from the blocks benches of a clean-clone `signoff run` of 851758b that was stopped after them. The model's statistical eye assumes the noise above, 1.0 ps rms of random jitter and 0.10 UI peak to peak of deterministic jitter for the transmitter and clock together, at the sampling phase of the pulse's peak.

The logic's self-checking bench (`logic`, cocotb on Icarus around the model of the tt corner in `tests/cases/lane_model_tt.json`) ran 9 cases with 0 failures and 0 unknown outputs after reset. It trained to done at 100 mVppd in 2.90 µs (AGC code 49, tap 4, level 15) and at 630 mVppd in 2.51 µs at the gain floor, settled after launch steps up and down in 1.57 and 1.64 µs, failed as it must at 10 mVppd (step AGC) and with the data stuck at 0 (step PRBS), and followed its Python mirror decision by decision.

On the tt corner of the `lane` bench (the lane stage of commit 567bc47, run on the blocks figures of the 851758b clean-clone run at tt), the logic trained to AGC code 49, tap 5 and level 16 at 100 mVppd (the model's balance code 48.8), and to code 0 at the gain floor, tap 4 and level 30 at 630 mVppd. The transistor lane on those codes at 100 mVppd (launch 99.8 mVppd), started from its front end's operating point, compared 254 PRBS7 bits (about 370 simulated) with 0 errors. The worse summer's eye was 185.8 mV and 0.93 UI, the model's PRBS7 eye on the same codes 194.5 mV (4.7% apart, limit 20%), 0.565 pJ/bit, the error level DAC's top 2.24 times the lone bit's main cursor of 96.9 mV, and 20 error samples checked with none disagreeing. The same stage at ss (on the blocks figures of that stopped run at ss) trained to AGC code 62, tap 9 and level 17, and the transistor lane compared 254 bits with 0 errors, an eye of 175.5 mV against the model's 187.8 mV (7.0% apart). The 630 mVppd run and the ff corner of the trained lane were not run on this tree.

Figures in bold miss their limit and stand in `signoff/pending` with their causes. ngspice's devices are silent in transient and a run of a few hundred bits proves no low error rate; the datasheet gives the bits simulated of each transistor run. More figures, the registers, the training sequence and the plots are in the datasheet in `doc/`.

## Running it

The project needs `signoff`, the sign-off command installed on these machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine (each first installs the Python packages of `requirements.txt`):

| Command | What it does |
|---|---|
| `make lane` | runs the `lane` bench at the typical corner through `signoff sim`, shows each step as it starts and each figure as it comes, and ends in success when the lane ran to its end, listing any row that the run did not measure |
| `make test` | runs the unit tests, then the whole `signoff run signoff/lane.toml` |

The run time of `make lane` was not measured as one whole run on this tree. Its steps were timed at tt on an 8-core machine with two other corners running beside them: the blocks that the model needs took 19 minutes of wall time, the training in Icarus about 3 seconds a launch, the lone bits and their settled starts about 4 minutes, and each PRBS7 run about 13 minutes of CPU (753 s at 100 mVppd). Expect about 45 minutes. At ff each PRBS7 run costs about twice that, because the AGC DAC's leakage-held nodes start at their true rest level and need more Newton iterations.

A whole `make test` runs the three corners of each bench side by side and is not yet within the 30-minute aim on 8 cores: the lane bench at ff, with its two PRBS7 runs of about 22 CPU minutes each, is the longest path, so expect 60 to 75 minutes. On 2 cores expect about three times as long.

Other targets: `make blocks` runs the block benches at tt, `make channel` refits the channel and rewrites its SPICE ladder, `make agcfit` measures the 64-code gain law at tt, scales the AGC DAC's string tap by tap and rewrites its netlist, and `make plots` redraws the datasheet's plots from the run folders of the last whole `make test`.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a leaf block, the lane top `rx_lane`, and the writers of the two DAC strings |
| `rtl/` | the lane's logic in SystemVerilog, one module a file, top `rx_logic` |
| `benches/` | the command benches (`rxbench.tcl blocks`, `rxbench.tcl lane` and `rxbench.tcl offset`), their decks, the bench's own subcircuits (the constant-gm bias generator and the generated channel ladder), the AGC string's fit, and the logic's cocotb bench in `benches/logic/` |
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

The logic's flow, the second circuit fault and the layout fault, and the eye's half of the study with every wire load doubled are not built yet. Each stands as a row of `signoff/pending` with its reason. The strobe bench that checks the detector's decision on transistors one code either side of the trained code converges now, but the lane bench does not call it yet: it ran only on the circuits before the replica-servo DAC, where the decision flipped two codes above the trained code at ff. The VGA's gain still expands at large signals, so that the loop rests at its floor at 630 mVppd. These are listed with their causes too.

The channel is the project's own model of a host trace and edge connector. No compliance with any standard is claimed.
