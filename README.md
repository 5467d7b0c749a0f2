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

The lane trains itself: at each corner the `lane` bench measures the blocks, builds the model from their figures, runs the real logic (`rtl/`) in Icarus around that model until training ends, and then runs the transistor lane on exactly the codes that the logic found. Every figure below comes from one whole `signoff run signoff/lane.toml`, made by `.ci/run` on a clean clone of commit ac0f874 with an empty HOME. A figure says whether it comes from the model, the schematic or the logic on the model. Figures of the `blocks` rows come from the `blocks` bench, the trained codes and the transistor lane from the `lane` bench, and the offset from the `offset` bench.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| VGA gain range, dB | 20.80 | 20.96 | 20.69 | at least 20 | schematic |
| Largest gain step, dB | 0.336 | 0.337 | 0.337 | at most 0.35 | schematic |
| Detector ripple at the strobe instants, codes | 0.32 | 0.07 | 1.41 |  | schematic |
| Detector settling after a 3 dB step, ns | 19.5 | 30.3 | 13.0 | under 32 | schematic |
| Error level DAC top, mV | 217.0 | 202.0 | 241.8 | at least 1.25 h0 | schematic |
| VGA excess in mean power on PRBS7 at 560 mVppd, dB | 2.36 | 1.16 | 4.32 |  | schematic |
| AGC settling, worst launch step between 100 and 630 mVppd, µs | 1.648 | 1.552 | 1.776 | at most 2 | model (AGC loop with the logic's rules) |
| Statistical eye height at 1e-12, mV | 111.6 | 105.9 | 100.5 | at least 40 (the project's row) | model |
| Timing margin at 1e-12, UI | 0.233 | 0.229 | 0.225 | at least 0.15 (stretch) | model |
| Noise at the summer output, mV rms | 4.46 | 3.82 | 4.28 |  | schematic `.noise` |
| Input offset, mean plus 3 sigma over 100 samples, mV | 8.35 | 8.63 | 8.21 | at most 10 | schematic, `offset` bench |
| Trained AGC code, 100 mVppd | 50 | 47 | 53 |  | logic on the model |
| Detector decision flips within, codes of the trained code | 1 | 1 | 1 | at most 1 | schematic, three strobes a code at 100 mVppd |
| Trained AGC code at 630 mVppd | 0 | 0 | 0 |  | logic on the model |
| Trained tap code, 100 mVppd | 5 | 6 | 7 |  | logic on the model |
| Trained level code, 100 mVppd | 16 | 17 | 13 |  | logic on the model |
| Training time, 100 mVppd, µs | 2.99 | 2.81 | 3.00 |  | logic on the model |
| Bit errors, 100 mVppd, 254 bits | 0 | 0 | 0 | 0 | schematic |
| Bit errors, 630 mVppd, 127 bits | 0 | 0 | 0 | 0 | schematic |
| Eye height, worse summer, 100 mVppd, mV | 188.9 | 174.2 | 175.6 | at least 40 | schematic |
| Eye width, worse summer, 100 mVppd, UI | 0.927 | 0.890 | 0.931 | at least 0.4 | schematic |
| Model eye against transistors, 100 mVppd, % | 4.9 | 2.2 | 4.5 | at most 20 | model and schematic |
| Model eye against transistors, 630 mVppd, % | 18.3 | 4.6 | 40.8 |  | model and schematic |
| Energy, pJ/bit | 0.572 | 0.511 | 0.656 | at most 1.3 | schematic |
| CPU time of the transistor lane, 100 mVppd run, s a simulated bit | 1.84 | 1.97 | 1.81 |  | ngspice, one thread |
| Level DAC top over h0, 100 mVppd | 2.21 | 2.12 | 2.65 | at least 1.25 | schematic |
| Level DAC top over h0, 630 mVppd | 1.89 | 1.76 | 2.25 | at least 1.25 | schematic |

The model's statistical eye assumes the noise above, 1.0 ps rms of random jitter and 0.10 UI peak to peak of deterministic jitter for the transmitter and clock together, at the sampling phase of the pulse's peak. The transistor lane compares 254 PRBS7 bits at 100 mVppd (about 370 simulated) and 127 at 630 mVppd (about 240 simulated), started from its front end's operating point. ngspice's devices are silent in transient, and a run of a few hundred bits proves no low error rate.

At 630 mVppd the loop rests at its floor, code 0, at every corner, because the VGA's gain still expands at large signals (listed as `vga_large_signal`). At that launch the error level that the logic trains on the model can lie above every transistor sample of the summer, so the lane bench counts the error slicer's changes and pairs its errors only at 100 mVppd, where the rows `err_pairing` and `err_checked` hold.

The logic's self-checking bench (`logic`, cocotb on Icarus around the committed tt corner model in `tests/cases/lane_model_tt.json`) runs 9 cases with 0 failures and 0 unknown outputs after reset, including a launch of 10 mVppd that must fail at the AGC step and data stuck at 0 that must fail at the PRBS step.

Items that are not met or not built stand in `signoff/pending` with their causes. The datasheet in `doc/` gives the registers, the training sequence, the block figures and the plots.

## Running it

The project needs `signoff`, the sign-off command installed on these machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine (each first installs the Python packages of `requirements.txt`):

| Command | What it does |
|---|---|
| `make lane` | runs the `lane` bench at the typical corner through `signoff sim`, shows each step as it starts and each figure as it comes, and ends in success when the lane ran to its end, listing any row that the run did not measure |
| `make test` | runs the unit tests, then the whole `signoff run signoff/lane.toml` |

The lane bench at tt ran for 45 minutes of wall time in the clean-clone CI run of commit ac0f874, on an 8-core machine with the other corners and benches running beside it: its blocks and model took about 25 minutes, the training in Icarus about 3 seconds a launch, the lone bits about 3 minutes, and the two PRBS7 runs and the detector's strobe check, side by side, about 15 minutes. Expect `make lane` to take 35 to 45 minutes.

In that run the spec stage of `make test` took 48 minutes on 8 cores, with the lane bench at ff as the longest path (47 minutes: at ff the lone bit and the PRBS7 run at 630 mVppd lose their operating point under KLU and run once more with a 10 Gohm shunt). The faults stage then reruns the `blocks` bench at every corner for the planted CTLE fault, the `offset` bench at every corner for the planted summer fault, and the logic bench for the planted logic fault. The summer fault writes one device of the summer's main pair (`Ninp`) with 128 fins instead of 256. Each side of the pair has its own tail, so the narrow device carries the same current at twice the current density and the summer decides at a systematic input offset, 46.8 mV at tt against the row's 10 mV. All three were caught: the summer fault gave 46.8, 54.1 and 40.0 mV at tt, ss and ff, and the CTLE fault closed the model's eye to -9.7, -10.0 and -3.7 mV. The faults stage took 31 minutes and the whole `.ci/run` 81 minutes (it ended in SIGNOFF OPEN, the six flow rows being the open items). This misses the 30-minute aim. Each lane bench must measure again the blocks that its model is built from before its transistor runs, because benches share no results, and a simulated bit of the transistor lane costs about 1.8 to 2.0 CPU seconds in one ngspice thread. The planted CTLE fault reruns the whole blocks bench at every corner. On 2 cores expect about three times as long.

Other targets: `make blocks` runs the block benches at tt, `make channel` refits the channel and rewrites its SPICE ladder, `make agcfit` measures the 64-code gain law at tt, scales the AGC DAC's string tap by tap and rewrites its netlist, `make plots` redraws the datasheet's plots from the run folders of the last whole `make test`, `make wireload` runs the lane and offset benches at every corner with every wire load doubled (`JOBS=6` runs all six at once), and `make strobe_sweep` runs the lane bench with the detector's 16-decision sweep over seven codes at every corner (about 12 to 18 CPU hours).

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

The logic's flow and the layout fault are not built yet, and stand as rows of `signoff/pending`. The lane bench runs the detector's strobe check one code either side of the trained code beside its PRBS7 runs (row `agc_flip`); the review's longer sweep, 16 decisions at each of three codes either side, is `make strobe_sweep`, which was not run. `make wireload` runs the lane and offset benches at every corner with every wire load doubled and writes `doc/results/wire_load.txt`, whose figures the datasheet compares with the nominal loads. The crossings of process, temperature and passives that the locked corners do not hold were run once outside CI with the `blocks` bench. Three of them miss gain-law or eye rows, which stand in the pending list, and the datasheet's operating conditions list them. The VGA's gain still expands at large signals, so that the loop rests at its floor at 630 mVppd. These are listed with their causes too.

The channel is the project's own model of a host trace and edge connector. No compliance with any standard is claimed.
