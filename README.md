# sunward-rx

sunward-rx is a 12.5 Gb/s NRZ receive lane for the host-facing electrical side of an optical module's retimer. It is a pre-layout design at transistor level on the ASAP7 predictive low-threshold FinFET models (`nmos_lvt`, `pmos_lvt`) with one 0.7 V supply, simulated in ngspice. The lane takes data from a lossy host channel (14 dB at 6.25 GHz) at 100 to 630 mVppd launch, sets its gain, equalises, decides on both phases of a 6.25 GHz clock with one direct DFE tap, and delivers bytes at 1.5625 GHz. Its logic, in SystemVerilog, trains the gain, the tap and the error level and then watches the link.

The gain control follows I.-H. Wang and S.-I. Liu, "A 0.18-µm CMOS 1.25-Gbps Automatic-Gain-Control Amplifier" (Sections II and III): two cascaded source-degenerated pairs whose triode degeneration makes the gain linear in dB, so the loop settles in the same time at every input level. The paper's off-chip 10 µF capacitor and OTA integrator cannot sit on a FinFET die, so a digital integrator in the logic drives a 6-bit resistor-string DAC whose replica servos hold the law at every corner.

```
 bench TX -- channel -- pad_term -- vga1 -- vga2 --+-- ctle --+-- summer (even) -- slicer (even) -- dff on ck180 --+-- demux 1:2 x2 -- demux 1:2 x4 -- d[7:0]
 100-630 mVppd  14 dB at           ^       ^       |          |       ^ tap, trim      |  error_slicer -- dff -- dff on ck1g5 -- err
                6.25 GHz           vc1     vc2     |          +-- summer (odd) --- slicer (odd) ---------------------+
                                   |       |       +-- pdet -- slicer as comparator on ckdet -- agcdec
                                   +-- agc_dac (6-bit string, two rising wipers) <-- agc[5:0]
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide: ports, registers, the training sequence, the results at each corner with the source of each figure, the energy, the wire-load study, and the limits of the work.

## Running it

The project needs `signoff`, the sign-off command installed on these machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine. Each first makes a virtual environment in `build/venv` from the `python3` first on PATH and installs the pinned packages of `requirements.txt` into it, and every script and bench then runs that interpreter. On Debian the set-up needs the `python3-venv` package, which `.ci/run` installs.

| Command | What it does |
|---|---|
| `make lane` | runs the `lane` bench at the typical corner through `signoff sim`, shows each step as it starts and each figure as it comes, and ends in success when the lane ran to its end, listing any row that the run did not measure |
| `make test` | runs the unit tests, then the whole `signoff run signoff/lane.toml` |

Expect `make lane` to take about 15 minutes of wall time for the `lane` bench at tt through `signoff sim` on an otherwise idle machine. The lane bench measures again every block that its model is built from, because benches share no results, and a simulated bit of the transistor lane cost 0.76 to 0.97 CPU seconds in one ngspice thread in the two-core CI run of d6043f6. The last two-core `.ci/run`, of commit 1ce302d on a clean clone with an empty HOME and a copy of the shared lock beside it, pinned to two cores (`taskset -c 0,1`), took 115.3 minutes and used 213.0 CPU minutes (GNU time, user and system), and ended green with SIGNOFF OPEN on the rows of `signoff/pending`. That is over the 100 minutes that the project allows on two cores (`signoff/pending`, item `ci_two_core_time`, with the two runs before it). The machine was not idle for all of it: from the run's 49th minute to its end, benches of the input attenuator ran on the other six cores for most of the time. The table gives that run's CPU minutes by bench, corner and fault, from each bench's own `bench_cpu_s` figure (`make cputable`). Against the run of d6043f6 (237.4 CPU minutes, 127.3 minutes of wall time), the offset bench draws five samples a deck with its held inputs as DC sources (46.2 CPU minutes against 77.7), the flow pads its cells by one site and holds back half the M2 and M3 tracks from global routing (14.8 against 25.5), and the lane's PRBS7 runs end 36 UI sooner. The lane took 85.4 CPU minutes against 66.5, because it ran while this machine was slow: the same ngspice deck took between 3.9 and 10.3 CPU seconds over one day with nothing else running, so a two-core time is the figure of one run (design note "Two-core CI over its time after the offset loop"). Each planted fault reruns a short bench: `eye` for the CTLE, `systematic` for the summer and the trim DAC, `logic` for the logic and `place` for the layout.

| Bench or fault | tt | ss | ff | CPU minutes |
|---|---|---|---|---|
| `lane` | 31.3 | 29.9 | 24.2 | 85.4 |
| `offset` | 16.0 | 15.1 | 15.1 | 46.2 |
| `blocks` | 12.8 | 6.3 | 8.3 | 27.4 |
| `law`, 18 crossings of 0.5 to 1.4 each | | | | 14.9 |
| `flow` (no corner) | | | | 14.8 |
| `logic` (no corner) | | | | 2.9 |
| `place` (no corner) | | | | 2.2 |
| `systematic` | 0.7 | 0.7 | 0.7 | 2.1 |
| `eye` | 0.5 | 0.3 | 0.6 | 1.5 |
| fault `logic_tap_vote_sign` on `logic` | | | | 4.3 |
| fault `summer_input_fins` on `systematic` | 1.2 | 1.1 | 0.9 | 3.1 |
| fault `trim_sign_reversed` on `systematic` | 0.8 | 0.7 | 0.8 | 2.3 |
| fault `layout_net_derate` on `place` | | | | 2.1 |
| fault `ctle_degeneration_cap` on `eye` | 0.5 | 0.3 | 0.6 | 1.3 |
| benches and faults | | | | 210.6 |

Other targets: `make blocks` runs the block benches at tt, `make channel` refits the channel and rewrites its SPICE ladder, `make agcfit` measures the 64-code gain law at tt and refits the AGC DAC's string, `make wireload` runs the lane and offset benches at every corner with every wire load doubled, `make crossed` runs the `blocks` bench at the five crossed corners of the design note "Crossed corners" and the `lane` bench at the one with the smallest statistical eye, and writes `doc/results/crossed.txt` (about 45 minutes on two cores), `make flow` runs `rx_logic` through the stock OpenROAD flow into `build/flow` (about 20 minutes), `make trimlane` runs the `offset` bench at tt (or takes a finished one, `OFFSET_RUN=<signoff sim folder>`), then the transistor lane at tt with the mismatch sample whose untrimmed offset was largest on its phase, trimmed with the code that the logic's calibration found, and writes `doc/results/trimmed_lane.txt` (about 40 minutes), `make strobe_sweep` runs the detector's 16-decision sweep over seven codes at every corner (about 12 to 18 CPU hours), `make plots RUN=<spec folder> NAME="<run name>"` redraws the plots below from one whole run, and `make cputable RUN=<run folder>` prints the CPU minutes of a whole run by bench, corner and fault from each bench's own `bench_cpu_s` figure.

## Status and plots

The two-core CI run of d6043f6 (`.ci/run` on a clean clone with an empty HOME, Debian's own Python first on PATH and a copy of the shared lock beside it) ended in SIGNOFF OPEN, with the spec stage at 72 of 81 items and all five planted faults caught. The rows that failed stand in `signoff/pending`: the AGC regulating at 630 mVppd (it rests at code 0 at every corner, because the VGAs' gain rises with a large signal) and the eight rows of the input attenuator, which was not built then. The attenuator is built since: a tap on the termination that PMOS pass devices select for vga1's gates. Its setting changes met `agc_setting_step` and `agc_setting_monotonic` at tt, ss and ff and at every crossing in single-bench runs of `blocks` and `law` through `signoff sim` on commits 299b911 and 3ad4aef, which share their circuits and benches (schematic), and the lane carried 254 and 127 PRBS7 bits without error at tt, ss and ff in the direct setting, with eyes at 100 mVppd of 191.0, 164.7 and 189.9 mV (`lane` through `signoff sim` on 3ad4aef and, at tt, on the same circuits and benches before that commit; schematic; design note "Input attenuator"). The logic does not switch it yet, so `agc_regulates_630` and the two rows of the amplitude-step test stay pending. The slicer offset loop is built: a trim DAC on each summer and the logic's calibration, which the `offset` bench replays on the transistors of 100 mismatch samples at each corner. The offset after calibration is 0.95, 1.24 and 0.74 mV at 3 sigma at tt, ss and ff against 2 mV, and the untrimmed offset 8.58, 9.04 and 8.26 mV against 10 mV (schematic). The bench holds the error slicer's references at a level of zero, and at the lane's level codes the error slicer's kickback brings the even phase's untrimmed figure close to 10 mV (datasheet, "Input offset"). `make trimlane` ran the lane at tt with the mismatch sample of the largest untrimmed offset (-6.83 mV) on the even phase at the code that its calibration found, and it carried both launches without error (`doc/results/trimmed_lane.txt`). These short runs prove no low error rate, and ngspice's devices are silent in transient. That two-core run took 127.3 minutes, and the run of 1ce302d, after the cuts above, 115.3 minutes, both over the 100 that the project allows (see `signoff/pending`, item `ci_two_core_time`). The datasheet's "Open items" lists what stays open.

Every plot names the run that made it. All but the routed logic come from the two-core CI run of d6043f6.

| Plot | Source |
|---|---|
| [Summer eyes at tt](doc/plots/eye_tt.png), [ss](doc/plots/eye_ss.png), [ff](doc/plots/eye_ff.png) | schematic, PRBS7 at 100 mVppd, 254 bits compared, the lane before the input attenuator |
| [Bathtub at 1e-12](doc/plots/bathtub.png) | model estimate with the noise of each corner, 1.0 ps rms random and 0.10 UI dual-Dirac jitter |
| [Training trace](doc/plots/training.png) | logic in Icarus on each corner's model, 100 mVppd |
| [Gain law](doc/plots/gain_law.png) | schematic, blocks bench |
| [Channel loss](doc/plots/channel_loss.png) | model |
| [Routed logic](doc/plots/logic_layout.png) | `flow` bench on commit b3ef88f, routed layout of `rx_logic` |

![Summer eyes at ss](doc/plots/eye_ss.png)

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a leaf block, the lane top `rx_lane`, and the writers of the two DAC strings |
| `rtl/` | the lane's logic in SystemVerilog, one module a file, top `rx_logic` |
| `flow/` | the logic's stock OpenROAD flow script, its `config.mk` and constraints |
| `benches/` | the command benches of `rxbench.tcl` (`blocks`, `lane`, `law`, `eye`, `offset` and `systematic`), their decks and subcircuits, the logic's cocotb bench in `benches/logic/`, the Icarus replay of the offset calibration in `benches/offset/`, and the `flow` and `place` benches of the logic's layout in `benches/flow/` |
| `benches/python/rxmeasure/` | the benches' waveform measurements, their plans and fits (the offset bench's mismatch samples, the AGC law and string fit), and the datasheet plots |
| `model/sunward_rx/` | the lane model (channel and its ladder, pulse responses, PRBS7 and statistical eyes, the front end and its limiter, the corner model file and its builder, the AGC loop) |
| `signoff/` | the configuration, the locked rows and the pending list |
| `tests/` | unit tests of every measurement the project writes, of the circuits' form and of the generated files, with test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, notes on each design failure, study results and plots |

The channel is the project's own model of a host trace and edge connector. No compliance with any standard is claimed.
