# kouread

kouread is the read path of an LPDDR-style memory controller PHY on the ASAP7 predictive FinFET kit. It receives eight single-ended DQ at 16 Gb/s against a forwarded 8 GHz differential strobe whose both edges sample, and hands each DQ to the logic as 8-bit words at 2 GHz. The core runs at 0.7 V and VDDQ at 0.5 V. One DQ slice and the whole strobe path are hand-written SPICE on BSIM-CMG devices, and the lane is simulated end to end in ngspice through the project's own channel model.

The design's distinguishing feature is a matched front end. The same receiver cell takes the DQ against its VREF and DQS_t against DQS_c, every DQ path carries a replica of the strobe path's fixed stages (gate, tap mux at tap 0, interpolator and clock buffer), and the strobe path carries a deskew cell at code 0. The strobe-to-data offset at strobe code 0 is then set by matching rather than by training range.

```
 DRAM model (bench)            channel (own RLGC)              kouread
 PRBS7 -> dram_tx --------> pkg + trace + pkg, 5 dB @ 8 GHz -> pad_esd, odt -> rx(DQ, VREF) -> dq_replica -> deskew -> sampler_r, sampler_f -> demux -> q[7:0]
                            aggressor, -25 dB FEXT                          ^ vref_dac                          ^ clk_r   ^ clk_f            ^ c2, c4
 DQS_t/c -> dram_tx x2 ---> pkg + trace + pkg ---------------> pad_esd, odt -> rx(DQS_t, DQS_c) -> deskew(0) -> dqs_gate -> dqs_delay -> pi -> clk_buf -> clk_div -> wstb
 gate_req -> gate_delay -> gate_en -> dqs_gate, clk_div; dqs_gate -> open -> clk_div -> close; clk_div -> q[7:0], fw, wstb -> rd_fifo; phy_rst -> dqs_gate, clk_div
```

## Getting started

You need the tools of this machine image (ngspice 45, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and GNU make) and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failure is on the pending list. Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lane` | installs the Python packages, then runs the lane bench at the typical corner (the corner's committed parameter set, training of the RTL on the model, the transistor deck on the trained codes) and prints its figures; `CORNER=ss_hot WIRE=2` selects another corner |
| `make test` | installs the Python packages, runs pytest, then `signoff run signoff/kouread.toml` |

After a change to a cell, a block deck or kouread/blocks.py, run `make -j7 params` before the lane: it writes the seven committed parameter sets again, and `make params-check` tells whether they are current.

`make lane` prints the path of the plain deck it runs (benches/lane.sp, with its stimulus and code files written beside it in the run folder), so you can open and rerun the lane in ngspice. CI runs `.ci/run`, which checks the tools and calls `make test`.

## Codes

Every code the lane uses comes from the logic. At each corner the lane bench first reads the link model's parameter set for that corner from kouread/model/sets/. `make params` writes these sets from the block simulations of kouread/blocks.py at each of the lane's seven corners, with the SHA-256 digest of every cell, block deck and measurement file they read beside each set, and the lane and offset benches refuse a set whose digest is not the tree's, so a changed circuit fails them until `make -j7 params` has run again (19 to 27 CPU minutes a set with the seven side by side). At tt the model bench runs the same block simulations in every sign-off run and prints how far its set lies from the committed one (row committed_set). The RTL (rtl/read_logic.sv) then trains in Icarus through cocotb against the bit-by-bit model at that corner, with the controller issuing a read every 6 ns. The trained VREF, deskew, strobe and gate codes, the gate_req edges of each read and the phy_rst width at bring-up go into the transistor deck. The words that the transistor run hands over at q, fw and wstb then pass through the RTL's FIFO, widening and alignment in Icarus, and rd_data is compared with the bits sent. No code is chosen on transistors.

The training sequence, its registers and failure causes are in doc/registers.rst, and the logic's self-checking bench in doc/logic_bench.rst.

## Results

Every figure below is from the schematic on transistors (no layout exists), or from the model where it says so, and comes from one whole run of `signoff run signoff/kouread.toml` on a clean clone of commit a7952ab on 8 cores, unless it names another run. The datasheet gives the figures of the DAC step, offset, margin-scan and crossed-corner benches and their runs. Rows of the specification that are not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons.

### Lane

Bench lane, on the codes that the RTL found when trained on the model at the same corner. Limits are the specification's, except the project rows named.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot wire 2 | ss_cold wire 2 | limit |
|---|---|---|---|---|---|---|---|---|
| bit errors in 128 bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| rd_data errors in 128 bits, through the RTL | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0, project row |
| setup margin at the sampler pins (ps) | 26.5 | 22.6 | 24.4 | 25.6 | 28.2 | 14.5 | 24.0 | at least 12.5 at ss |
| hold margin at the sampler pins (ps) | 24.7 | 20.4 | 19.6 | 25.0 | 23.1 | 12.8 | 14.4 | at least 12.5 at ss |
| capture chain setup taken off (ps) | 1.98 | 4.60 | 3.46 | 1.27 | 1.26 | 9.44 | 6.00 |  |
| capture chain hold taken off (ps) | 1.93 | 6.07 | 4.04 | 1.69 | 0.30 | 10.77 | 6.69 |  |
| eye height at the pad (mV) | 134.8 | 103.6 | 108.0 | 149.8 | 158.0 | 98.1 | 105.7 | at least 60 at ss |
| energy (pJ/bit) | 0.090 | 0.075 | 0.062 | 0.140 | 0.109 | 0.077 | 0.064 | at most 0.6 at tt |
| code-0 offset (ps) | -2.3 | -9.0 | -2.1 | -4.2 | -0.1 | -10.6 | -2.6 | within 5, project row |
| q setup margin against the FIFO flop (ps) | 42.5 | 50.6 | 41.8 | 42.9 | 35.6 | 61.8 | 51.8 | 0, project row |
| fw setup margin against the FIFO flop (ps) | 23.3 | 24.9 | 18.9 | 25.9 | 20.9 | 32.8 | 25.5 | 0, project row |
| close lead over the falling gate_en (ps) | 1564 | 1170 | 1407 | 1581 | 1612 | 1207 | 1211 | at least 0, project row |
| model margin error, worse side (%) | 3.9 | 5.6 | 18.5 | 3.0 | 9.4 | 32.8 | 25.6 | 20 |
| model margins, jitter and noise off, setup (ps) | 25.7 | 24.4 | 23.3 | 26.2 | 27.0 | 17.7 | 23.0 | model |
| model margins, jitter and noise off, hold (ps) | 26.9 | 21.6 | 23.5 | 25.7 | 25.3 | 17.0 | 18.1 | model |
| codes: VREF, deskew, strobe, gate | 31, 1, 36, 10 | 29, 0, 30, 6 | 29, 1, 33, 8 | 31, 0, 40, 11 | 31, 0, 44, 13 | 30, 0, 26, 6 | 29, 0, 29, 7 | |
| lane CPU minutes | 26.2 | 26.0 | 24.5 | 28.6 | 27.9 | 22.4 | 21.7 | |

All seven lane points carry PRBS7 without error on the RTL's codes, and every word also reaches rd_data intact through the RTL. The code-0 offset misses its project row at ss_hot (-9.0 ps) and the model's margin differs from the transistors' by 33 and 26 % at ss_hot and ss_cold with doubled wire, where no row applies; both are listed in signoff/pending. The hold margins of the lane at ss_hot and ss_cold with doubled wire are the smallest, 12.8 and 14.4 ps, after 10.8 and 6.7 ps of capture-chain hold are taken off.

### Model bench

Bench model: block simulations on the schematic and the figures of the model rows. Steps and monotonicity come from the full 128-code strobe sweep and 32-code deskew sweep, run at ss_hot and ss_cold; elsewhere the 31-code strobe table and 12-code deskew table give the ranges. The model bench runs every block, and the model's residual skew after strobe training with up to 15 ps injected per DQ, only at tt. The rows marked committed set come from the lane's seven parameter sets in kouread/model/sets/ (block simulations by `make params` on the same circuits), the residual skew there from the model on each set.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot wire 2 | ss_cold wire 2 | ff_hot wire 2 | ff_cold wire 2 | limit |
|---|---|---|---|---|---|---|---|---|---|---|
| strobe delay range (ps) | 126.2 | 172.9 | 145.9 | 113.8 | 97.5 | 198.9 | 168.7 | 123.3 | 106.1 | at least 70 at ff |
| largest strobe step (ps) |  | 1.62 | 1.40 |  |  | 1.87 | 1.56 |  |  | at most 3 at ss |
| smallest strobe step (ps) |  | 0.56 | 0.60 |  |  | 0.81 | 0.69 |  |  | above 0 at ss |
| 31-code table against the sweep (ps) |  | -0.84 | -0.60 |  |  | -0.92 | -0.76 |  |  |  |
| deskew range (ps) | 53.8 | 71.6 | 59.4 | 51.2 | 42.9 | 76.9 | 64.0 | 53.3 | 44.7 | at least 40 at ff |
| largest deskew step (ps) |  | 2.62 | 2.23 |  |  | 2.81 | 2.38 |  |  | at most 3 at ss |
| smallest deskew step (ps) |  | 1.63 | 1.62 |  |  | 1.73 | 1.74 |  |  | above 0 at ss |
| VREF at code 0 (mV) | 59.7 | 56.7 | 56.7 | 62.7 | 62.7 | 56.7 | 56.7 | 62.7 | 62.7 | at most 60 at tt |
| VREF at code 63 (mV) | 190.3 | 180.8 | 180.8 | 199.8 | 199.8 | 180.8 | 180.8 | 199.8 | 199.8 | at least 190 at tt |
| smallest VREF step (mV) | 2.072 | 1.958 | 1.969 | 2.162 | 2.176 | 1.958 | 1.969 | 2.162 | 2.176 | above 0 |
| residual skew, model (ps) | 1.10 |  |  |  |  |  |  |  |  | 2 at tt, stretch |
| committed set difference (%) | 0.000 |  |  |  |  |  |  |  |  | at most 0.1 at tt, project row |
| capture chain setup (ps), committed set | 1.98 | 4.60 | 3.46 | 1.27 | 1.26 | 9.44 | 6.00 |  |  | model from block simulations |
| capture chain hold (ps), committed set | 1.93 | 6.07 | 4.04 | 1.69 | 0.30 | 10.77 | 6.69 |  |  | model from block simulations |
| code-0 offset of the chained run (ps), committed set | -3.6 | -10.0 | -4.2 | -4.7 | -1.3 | -10.6 | -4.6 |  |  | model from block simulations |
| residual skew, model (ps), committed set | 1.10 | 1.85 | 1.33 | 1.34 | 1.31 | 2.06 | 2.04 |  |  | model from block simulations |

The logic bench (bench logic) gives 10 cases and 0 failures with no listed misses, and 0 unknown output bits after reset. `make synth` maps the logic to 7,996 ASAP7 cells (1,645 flops) against 8,000.

Plots: doc/plots/eye_tt.png (eyes at the DQ pad and the sampler input of the tt lane run, `python3 -m kouread.eyes`), doc/plots/bathtub_ss_hot.png (the model's timing bathtub at the ss_hot lane run's codes with 1 ps rms jitter and 1 mV rms noise, the transistor margins marked, `python3 -m kouread.lane_bathtub`), doc/plots/training_tt.png (the training trace of the nominal cocotb case) and doc/plots/channel.png (S21 and FEXT).


## Benches

| bench | run | what it measures |
|---|---|---|
| lane | `make lane`, signoff bench `lane` | the corner's committed parameter set, training of the RTL on the model, then PRBS7 through DRAM driver, channel, pads and the transistor lane on the trained codes; bit errors, margins, eye height, energy, word handover against the FIFO flops' Liberty figures, code-0 offset, model agreement, rd_data through the RTL |
| model | `make model`, signoff bench `model` | at tt, every block simulation, the model's parameter set and the residual skew on the model; at ss_hot and ss_cold the full 128-code strobe and 32-code deskew sweeps; at ff_hot and ff_cold the end codes of the strobe line and the deskew, which give the ranges; the DAC at every wire 1 point, where its rows are judged |
| logic | `make logic`, signoff bench `logic` | cocotb cases of the RTL on the model and the Icarus reset test |
| gate | signoff bench `gate` | strobe edges passed per burst, no reopening after close, clear on the falling gate_en |
| capture | `make capture`, signoff bench `capture` | samplers, divider and demux over three bursts with the FIFO and demux loads, divider cycles, close pulses, word handover, fw, freeze |
| dac_step | signoff bench `dac_step` | VREF DAC codes stepped (31 to 32 and back, full scale both ways) with the receiver on vref and PRBS7 at the pad through the channel; settling to half a step and kickback ripple |
| synthesis | `make synth` | the logic mapped onto the ASAP7 cells, cell count |
| bathtub | `python3 -m kouread.lane_bathtub FOLDER PNG` | the model's timing bathtub at a lane run's codes, with its transistor margins marked |
| channel | `python3 -m kouread.channel --plot` | S21, FEXT and pulse response against an FFT of S21 |
| driver level | `python3 -m kouread.spice benches/far_pad_dc.sp --corner tt` | DRAM driver high level at the far pad through channel, pads and ODT |
| rx | `python3 -m kouread.rx_check --corner tt` | receiver delay, added jitter, duty error, power |
| rx peaking | `python3 -m kouread.spice benches/rx_ac.sp` | CTLE peaking |
| vref_dac | `python3 -m kouread.spice benches/vref_dac_tb.sp` | DAC span, steps and settling |
| strobe sweep | `make strobe-sweep CORNER=tt` | delay over all 128 strobe codes in one run |
| deskew sweep | `make deskew-sweep CORNER=tt` | delay over all 32 deskew codes |
| gate delay | `python3 -m kouread.spice benches/gate_delay_tb.sp` | gate_delay steps and range |
| sampler | `python3 -m kouread.spice benches/sampler_tb.sp` | sampler setup, hold and clock-to-q |
| replica | `python3 -m kouread.spice benches/replica_tb.sp` | each path driven by its own receiver from pad-level sources and loaded as in the lane; receiver, replica and deskew delays and the code-0 offset |
| convergence | `make convergence` | the lane deck at tt and at ss_hot with doubled wire at its own settings and at 0.5 (tt), 1 and 2 ps caps, the chained run at tt and the full sweeps at ss_hot likewise; margins, eye, code-0 offset, energy, time points, Newton iterations and CPU against the 1 ps reference (about 6 CPU hours; `python3 -m kouread.convergence table FOLDER` prints a finished study) |
| margin scan | `make margin-scan` (ss_hot unless `CORNER` is given) | the lane at the trained codes, then the strobe code moved by each printed margin and one step beyond; where bit errors begin |
| skew bytes | `make skew-bytes` | 24 bytes with per-DQ skew within 15 ps and offset within 12 mV trained through the logic's sequence on the model at the lane's seven points; bytes trained and residual skew (3.4 to 4.4 CPU minutes a point, seven side by side) |
| crossed corners | `make crossed` | each block's shortest bench at slow process and 0.735 V cold and hot, and fast process at 0.665 V hot, with R and C at the opposite spread |

### CPU time

CPU minutes of each bench in the whole run of `signoff run signoff/kouread.toml` on a clean clone of commit a7952ab, with nothing else on the machine: 52.6 minutes of wall time and 385 CPU minutes on 8 cores (pytest first, 2.1 minutes).

| bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot wire 2 | ss_cold wire 2 | ff_hot wire 2 | ff_cold wire 2 |
|---|---|---|---|---|---|---|---|---|---|
| lane: deck | 25.5 | 25.5 | 23.8 | 27.9 | 27.2 | 21.7 | 21.0 |  |  |
| lane: whole bench | 26.2 | 26.0 | 24.5 | 28.6 | 27.9 | 22.4 | 21.7 |  |  |
| model | 15.2 | 16.0 | 16.8 | 5.1 | 5.5 | 14.5 | 13.5 | 4.1 | 5.0 |
| offset | 10.6 | 8.8 | 9.3 | 9.7 | 9.8 | | | | |
| dac_step (wall minutes, one thread) | | 6.8 | 7.5 | | 7.7 | | | | |
| gate (wall minutes, one thread) | 2.5 | 2.6 | 2.5 | 2.1 | 2.3 | | | | |
| capture (wall minutes, one thread) | 3.4 | 3.3 | 3.3 | 3.5 | 4.1 | | | | |
| logic (no corner) | 8.4 | | | | | | | | |

The lane and offset benches read the committed parameter sets instead of repeating the block simulations (11 to 16 CPU minutes a corner before). The model bench runs every block and the model only at tt, and the strobe and deskew tables and the DAC alone elsewhere, with the full sweeps at the slow corners. The lane deck is about 2,300 BSIM-CMG devices for 28.5 ns at a 2 ps maximum step, which sets its time points throughout (about 560 a ns); the tt deck of commit 81c56fc rerun outside sign-off at a 3 and a 4 ps step had 30 and 43 % fewer points but margins 1 to 2 ps away; each deck took 21 to 28 CPU minutes in this run, with eight runs sharing the machine, and 16.4 at tt in a lane run of commit 930204b outside sign-off with fewer. On CI the whole .ci/run of commit 81c56fc took 42.3 minutes (2538 s), and on a clean clone here that of commit 240b104 took 41.2 minutes (305 CPU minutes, the same figures as the a7952ab run), under the 45-minute limit and over the 30-minute aim, which is listed in signoff/pending.


## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits |
| benches/ | plain ngspice decks |
| rtl/ | the read logic in SystemVerilog, one module a file, and its synthesis script |
| kouread/ | lane and model benches, block simulations, measurements, stimulus and channel scripts |
| kouread/model/ | the link model (kouread/model/README.md) |
| kouread/logic/ | the cocotb bench of the logic, the training used by the lane, synthesis and reset test runners |
| sizing/ | gm/ID and delay tables that fixed the device sizes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| tests/ | pytest tests; tests/cases holds inputs the project writes |

## Packages

The Python packages come from `requirements.txt`: numpy, scipy, matplotlib, pytest and cocotb.
