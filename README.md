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

You need the tools of this machine image (ngspice 45, Icarus Verilog, Yosys, OpenROAD with the stock flow scripts in `$FLOW_HOME`, KLayout's Python module under `$PYTHON_EXE` for the layout plot, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and GNU make) and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failure is on the pending list. Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lane` | installs the Python packages, then runs the lane bench at the typical corner (the corner's committed parameter set, training of the RTL on the model, the transistor deck on the trained codes) and prints its figures; `CORNER=ss_hot WIRE=2` selects another corner |
| `make test` | installs the Python packages, runs pytest, then `signoff run signoff/kouread.toml` |

After a change to a cell, a block deck or kouread/blocks.py, run `make -j7 params` before the lane: it writes the seven committed parameter sets again, and `make params-check` tells whether they are current.

`make lane` prints the path of the plain deck it runs (benches/lane.sp, with its stimulus, code and step-pacer window files written beside it in the run folder), so you can open and rerun the lane in ngspice. CI runs `.ci/run`, which checks the tools and calls `make test`.

## Codes

Every code the lane uses comes from the logic. At each corner the lane bench first reads the link model's parameter set for that corner from kouread/model/sets/. `make params` writes these sets from the block simulations of kouread/blocks.py at each of the lane's seven corners, with the SHA-256 digest of every cell, block deck and measurement file they read beside each set, and the lane and offset benches refuse a set whose digest is not the tree's, so a changed circuit fails them until `make -j7 params` has run again (19 to 27 CPU minutes a set with the seven side by side). At tt the model bench runs the same block simulations in every sign-off run and prints how far its set lies from the committed one (row committed_set). The RTL (rtl/read_logic.sv) then trains in Icarus through cocotb against the bit-by-bit model at that corner, with the controller issuing a read every 6 ns. The trained VREF, deskew, strobe and gate codes, the gate_req edges of each read and the phy_rst width at bring-up go into the transistor deck. The words that the transistor run hands over at q, fw and wstb then pass through the RTL's FIFO, widening and alignment in Icarus, and rd_data is compared with the bits sent. No code is chosen on transistors.

The training sequence, its registers and failure causes are in doc/registers.rst, and the logic's self-checking bench in doc/logic_bench.rst.

## Results

Every figure below is from the schematic on transistors (no layout exists), or from the model where it says so, and names its run. The lane figures come from `make lane` at each point and the committed parameter sets from `make params`, both run here on the circuits of commit 2468683. Figures of the model, offset, ibis, logic and flow benches come from the whole `.ci/run` on a clean clone of commit d3b3f4c, before the byte's routes, unless they name another run, and the CPU table from that of commit 3d7f6ab; that run ended SIGNOFF OPEN with 72 of 74 spec items passed, the 2 that failed on the pending list (dqs_duty_mismatch, code0_offset), and all four planted faults caught. The datasheet gives the figures of the byte's routes and bias line, the DAC step, offset, margin-scan and crossed-corner benches and their runs. Rows of the specification that are not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons.

### Lane

Bench lane, on the codes that the RTL found when trained on the model at the same corner, with the byte's routes and bias line (doc/floorplan.rst) and the lane's slice at DQ0, the far end of every route. These figures come from `make lane` at each point, run here side by side on the circuits of commit 2468683 with its committed parameter sets (the later commits change comments, docs, the SDC and the packing of the FIFO routes into cells/fifo_load.sp, not a device or a wire). Limits are the specification's, except the project rows named.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot wire 2 | ss_cold wire 2 | limit |
|---|---|---|---|---|---|---|---|---|
| bit errors in 128 bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| rd_data errors in 128 bits, through the RTL | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0, project row |
| setup margin at the sampler pins (ps) | 29.5 | 26.6 | 26.0 | 26.6 | 26.9 | 26.0 | 26.5 | at least 12.5 at ss; 18.75, project row |
| hold margin at the sampler pins (ps) | 24.4 | 24.2 | 24.6 | 25.3 | 24.6 | 20.8 | 24.1 | at least 12.5 at ss; 18.75, project row |
| capture chain setup taken off (ps) | 1.62 | 2.18 | 2.27 | 1.34 | 1.23 | 2.86 | 2.08 | at most 4, project row |
| capture chain hold taken off (ps) | -0.93 | -1.03 | -1.07 | 0.02 | -0.29 | -1.67 | -1.00 | at most 4, project row |
| eye height at the pad (mV) | 140.6 | 101.5 | 108.9 | 149.6 | 153.5 | 96.7 | 108.4 | at least 60 at ss |
| energy, window power over the line rate (pJ/bit) | 0.149 | 0.130 | 0.114 | 0.216 | 0.176 | 0.157 | 0.142 | at most 0.6 at tt |
| code-0 offset (ps) | -3.4 | -9.7 | -2.9 | -3.9 | -0.3 | -13.4 | -4.5 | within 5, project row |
| q setup margin against the FIFO flop (ps) | 74.6 | 90.8 | 75.6 | 74.2 | 62.0 | 71.4 | 56.5 | 0, project row |
| fw setup margin against the FIFO flop (ps) | 67.0 | 87.4 | 72.6 | 60.3 | 51.3 | 98.2 | 81.8 | 0, project row |
| DQ0's clock after DQ1's (ps) | 0.24 | 0.34 | 0.34 | 0.17 | 0.17 | 0.64 | 0.64 |  |
| DQ0's clock rise, 10 to 90 % (ps) | 9.7 | 15.7 | 12.1 | 8.2 | 6.4 | 26.1 | 20.3 |  |
| close lead over the falling gate_en (ps) | 1554 | 1154 | 1395 | 1572 | 1607 | 1181 | 1193 | at least 0, project row |
| model margin error, worse side (%) | 7.4 | 5.6 | 6.3 | 0.2 | 8.1 | 31.2 | 8.2 | 20 |
| model margins, jitter and noise off, setup (ps) | 29.9 | 29.4 | 26.2 | 27.5 | 26.7 | 28.3 | 27.0 | model |
| model margins, jitter and noise off, hold (ps) | 26.2 | 25.6 | 27.2 | 25.3 | 26.6 | 27.2 | 26.1 | model |
| codes: VREF, deskew, strobe, gate | 31, 0, 38, 10 | 30, 1, 34, 6 | 29, 1, 34, 8 | 30, 0, 42, 11 | 31, 1, 45, 13 | 29, 1, 32, 6 | 29, 1, 31, 7 |  |
| lane CPU minutes, seven points side by side | 15.9 | 16.1 | 16.7 | 16.4 | 17.2 | 16.2 | 16.6 |  |

All seven lane points carry PRBS7 without error on the RTL's codes, and every word also reaches rd_data intact through the RTL. Every margin is at least 20.8 ps (hold at ss_hot with doubled wire), against the 18.75 ps (0.3 UI) that the nominal byte keeps so that a real byte has 12.5 ps after its deskew step, trimmed duty error and far-slice skew; before the routes and the faster sampler it was 13.0 ps there. The capture chain takes at most 2.86 ps of setup and 0.02 ps of hold, against 4. The code-0 offset misses its project row at ss_hot (-9.7 ps) and the model's margin differs from the transistors' by 31 % at ss_hot with doubled wire, where no row applies; both are listed in signoff/pending, and so is each lane point's CPU (lane-cpu), measured here with seven points and other runs sharing the machine. Energy at tt is 0.149 pJ/bit (0.090 before the routes), against 0.6. It is the average power in windows from bit 0 at the DQ pad to each burst's last word strobe divided by the 16 Gb/s line rate. Each window is longer than its burst's 32 bits, so the energy per received bit is higher than this figure.

### Model bench

Bench model: block simulations on the schematic and the figures of the model rows. Steps and monotonicity come from the full 128-code strobe sweep and 32-code deskew sweep at a 2 ps cap, run at ss_hot and ss_cold with wire 1 and 2; at tt the 31-code strobe table and 12-code deskew table give the ranges, and at ff_hot and ff_cold the end codes of the strobe line and the deskew. The DAC runs at the wire 1 points only, where its rows are judged. The model bench runs every block, and the model's residual skew after strobe training with up to 15 ps injected per DQ, only at tt. The rows marked committed set come from the lane's seven parameter sets in kouread/model/sets/ (block simulations by `make params` on the same circuits), the residual skew there from the model on each set.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot wire 2 | ss_cold wire 2 | ff_hot wire 2 | ff_cold wire 2 | limit |
|---|---|---|---|---|---|---|---|---|---|---|
| strobe delay range (ps) | 126.2 | 174.0 | 147.5 | 113.8 | 97.5 | 199.8 | 169.8 | 123.3 | 106.1 | at least 70 at ff |
| largest strobe step (ps) |  | 1.68 | 1.50 |  |  | 1.95 | 1.60 |  |  | at most 3 at ss |
| smallest strobe step (ps) |  | 0.54 | 0.58 |  |  | 0.84 | 0.70 |  |  | above 0 at ss |
| 31-code table against the sweep (ps) |  | -0.81 | -0.70 |  |  | -0.89 | -0.82 |  |  |  |
| deskew range (ps) | 53.8 | 71.3 | 59.2 | 51.2 | 42.9 | 76.6 | 63.8 | 53.3 | 44.6 | at least 40 at ff |
| largest deskew step (ps) |  | 2.69 | 2.33 |  |  | 2.80 | 2.41 |  |  | at most 3 at ss |
| smallest deskew step (ps) |  | 1.62 | 1.59 |  |  | 1.69 | 1.69 |  |  | above 0 at ss |
| VREF at code 0 (mV) | 59.7 | 56.7 | 56.7 | 62.7 | 62.7 |  |  |  |  | at most 60 at tt |
| VREF at code 63 (mV) | 190.3 | 180.8 | 180.8 | 199.8 | 199.8 |  |  |  |  | at least 190 at tt |
| smallest VREF step (mV) | 2.072 | 1.958 | 1.969 | 2.162 | 2.176 |  |  |  |  | above 0 |
| residual skew, model (ps) | 1.11 |  |  |  |  |  |  |  |  | 2 at tt, stretch |
| committed set difference (%) | 0.000 |  |  |  |  |  |  |  |  | at most 0.1 at tt, project row |
| capture chain setup (ps), committed set | 1.62 | 2.18 | 2.27 | 1.34 | 1.23 | 2.86 | 2.08 |  |  | model from block simulations, commit 2468683 |
| capture chain hold (ps), committed set | -0.93 | -1.03 | -1.07 | 0.02 | -0.29 | -1.67 | -1.00 |  |  | model from block simulations, commit 2468683 |
| code-0 offset of the chained run (ps), committed set | -3.7 | -10.0 | -4.0 | -4.4 | -1.3 | -14.9 | -5.9 |  |  | model from block simulations, commit 2468683 |
| residual skew, model (ps), committed set | 1.11 | 1.85 | 1.33 | 1.34 | 1.31 | 2.06 | 2.04 |  |  | model, on the sets of commit d3b3f4c |

The logic bench (bench logic, `python3 -m kouread.logic.bench`, run here on the committed sets of commit 2468683) gives 11 cases and 0 failures with one listed miss, and 0 unknown output bits after reset. The miss is nominal_training_tt: it trains and reads PRBS7 exactly, but one DQ's VREF lands 2.09 codes from the model's eye centre against 2 and the residual skew is 3.13 ps against 2.99 (signoff/pending, logic-nominal-case). Training takes 21,739 clk cycles in that case, 43.5 us at 500 MHz. That is well inside the under 1 ms reported for the whole training sequence of 8 DQ and 2 DQS in "A 68.7-fJ/b/mm 375-GB/s/mm Single-Ended PAM-4 Interface with Per-Pin Training Sequence for the Next-Generation HBM Controller" (40 nm CMOS, 2022 Symposium on VLSI Technology and Circuits, abstract), whose sequence also calibrates its drivers and adapts an FFE. `make synth` (run here on this tree), with the project's own area script, maps the logic to 8,372 ASAP7 cells, and the stock flow's own synthesis to 9,069 against the architecture's 10,000.

### Logic through the stock flow

Bench flow runs the kit's stock OpenROAD flow on the logic (flow/config.mk, constraints in flow/read_logic.sdc with the source of every number; doc/datasheet.rst, Logic through the stock flow). The FIFO entries are the flop that the lane loads q and fw with and times them against (DFFHQNx1, flow/fifo_entry_asap7.sv), the pins sit on two opposite edges (the analog side's on the left, the controller's on the right, flow/io_pins.tcl), and a few data-path structures are placed as kit cells, each checked against its RTL module (tests/test_flow_twins.py). In that run (bench flow, `python3 -m kouread.flow --cores 4`; routed and extracted layout): 0 routing violations; worst setup and hold slack 0.068 and 0.033 ns at the slow corner and 0.033 and 0.0045 ns at the fast corner, with 5 % early and late derates and 22.2 ps of clock uncertainty on wstb; 9,069 cells from the flow's own synthesis against the architecture's 10,000 (project row logic_cells); 520 FIFO entry flops, none of another cell (project row fifo_flop_cell); 50.3 CPU minutes and 17.8 minutes of wall time (55.6 in the whole run of commit 76bf8de, and 48.7 in a run of the same settings alone on the machine, against the 40 planned; pending, flow-cpu). Two planted faults guard the logic and the constraints: prbs_check without its seven-zero rule fails the logic bench's case s3_stuck_in_prbs_check_counted, and the Gray pointer's bound written in ns in the ps SDC gives -0.143 ns of setup slack at the slow corner after the clock tree (its test stops there, 3.6 CPU minutes on the clean copy and 3.9 on the planted one in that run, rather than repeat the whole flow; pending, fault-flow-rows).

Plots: doc/plots/eye_tt.png (eyes at the DQ pad and the sampler input of the tt lane run of the whole `.ci/run` of commit 647aea6, `python3 -m kouread.eyes`), doc/plots/bathtub_ss_hot.png (the model's timing bathtub at the codes of that run's ss_hot lane with 1 ps rms jitter and 1 mV rms noise, the transistor margins marked, `python3 -m kouread.lane_bathtub`), doc/plots/training_tt.png (the training trace of the nominal cocotb case), doc/plots/channel.png (S21 and FEXT) and doc/plots/logic_routed.png (the routed logic of the flow run above, drawn by kouread/layout_plot.py as `make flow-plot` does).


## Benches

| bench | run | what it measures |
|---|---|---|
| lane | `make lane`, signoff bench `lane` | the corner's committed parameter set, training of the RTL on the model, then PRBS7 through DRAM driver, channel, pads and the transistor lane on the trained codes; bit errors, margins, eye height, energy, word handover against the FIFO flops' Liberty figures, code-0 offset, model agreement, rd_data through the RTL |
| model | `make model`, signoff bench `model` | at tt, every block simulation, the model's parameter set and the residual skew on the model; at ss_hot and ss_cold the full 128-code strobe and 32-code deskew sweeps; at ff_hot and ff_cold the end codes of the strobe line and the deskew, which give the ranges; the DAC at every wire 1 point, where its rows are judged |
| logic | `make logic`, signoff bench `logic` | cocotb cases of the RTL on the model and the Icarus reset test |
| gate | signoff bench `gate` | strobe edges passed per burst, no reopening after close, clear on the falling gate_en |
| capture | `make capture`, signoff bench `capture` | samplers, divider and demux over three bursts with the FIFO and demux loads, divider cycles, close pulses, word handover, fw, freeze |
| dac_step | signoff bench `dac_step` | VREF DAC codes stepped (31 to 32 and back, full scale both ways) with the receiver on vref and PRBS7 at the pad through the channel; settling to half a step and kickback ripple |
| flow | `make flow`, signoff bench `flow` | the logic through the kit's stock OpenROAD flow at the slow and fast corners with 5 % derates: routing violations, worst setup and hold slack at each corner, derate and cell count from the flow's reports, and the FIFO entry flops of another cell than the lane's from its final netlist (`python3 -m kouread.flow --through cts` stops after the clock tree and prints the slack there) |
| ibis | `make ibis`, signoff bench `ibis` | the IBIS file of the DQ input (pad, clamps, termination on and off, receiver input) from transistor `.dc` and `.ac` runs at tt, ss_hot and ff_cold, read back by pyibis-ami and judged off its table points; the IBIS-AMI model of the receiver's CTLE (`make ami`) through pyibis-ami's AMIModel against the link model's eye width |
| layout plot | `make flow-plot` | the routed layers of the last flow run into doc/plots/logic_routed.png, by KLayout |
| synthesis | `make synth` | the logic mapped onto the ASAP7 cells by the project's own script, cell count |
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
| convergence | `make convergence` | the lane deck at tt and at ss_hot with doubled wire at its own settings and at 0.5 (tt), 1, 1.2 and 2 ps caps, the chained run at tt and the full sweeps at ss_hot at their own settings and at 0.5, 1 and 2 ps; margins, eye, code-0 offset, energy, time points, Newton iterations and CPU against the 1 ps reference (about 9.5 CPU hours with five to eight runs side by side; `CONVERGENCE_REUSE=--reuse` measures finished lane runs of the same inputs and deck again; `python3 -m kouread.convergence table FOLDER` prints a finished study) |
| margin scan | `make margin-scan` (ss_hot unless `CORNER` is given) | the lane at the trained codes, then the strobe code moved by each printed margin and one step beyond; where bit errors begin |
| skew bytes | `make skew-bytes` | 24 bytes with per-DQ skew within 15 ps and offset within 12 mV trained through the logic's sequence on the model at the lane's seven points; bytes trained and residual skew (3.4 to 4.4 CPU minutes a point, seven side by side) |
| crossed corners | `make crossed` | each block's shortest bench at slow process and 0.735 V cold and hot, and fast process at 0.665 V hot, with R and C at the opposite spread |

### CPU time

CPU minutes of each bench in the whole `.ci/run` on a clean clone of commit 3d7f6ab (`time bash .ci/run` with ../shared beside it and an empty HOME), with nothing else on the machine: 84.7 minutes of wall time and 532.7 CPU minutes (user 526.7 and system 6.0, `/usr/bin/time -v`) on 8 cores, pytest first (1123 tests, 2.6 minutes of wall time). signoff ran up to eight benches side by side, the flow with 4 threads, so the load stood near 10; the four planted faults ran after them (11.4 minutes of signoff's own count). The run ended SIGNOFF OPEN with 81 of 83 spec items passed, the 2 that failed on the pending list (dqs_duty_mismatch, code0_offset), and all four planted faults caught. The lane, model, offset, ibis, logic and flow benches print their own CPU minutes, and the bias bench the CPU seconds of its quiet and switching runs; the gate, capture and DAC step benches are one ngspice thread each, timed here by their files, so their figures are wall minutes, and so is the gate fault's.

| bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot wire 2 | ss_cold wire 2 | ff_hot wire 2 | ff_cold wire 2 | sum |
|---|---|---|---|---|---|---|---|---|---|---|
| lane: deck | 26.0 | 25.5 | 26.7 | 24.7 | 28.7 | 24.6 | 24.9 |  |  | 181.1 |
| lane: whole bench | 27.0 | 26.3 | 27.8 | 26.0 | 29.8 | 25.4 | 25.9 |  |  | 188.2 |
| model | 17.7 | 10.8 | 13.9 | 1.4 | 1.9 | 10.8 | 10.7 | 1.0 | 1.0 | 69.2 |
| offset | 10.1 | 9.3 | 9.3 | 8.7 | 8.8 | | | | | 46.2 |
| ibis | 1.7 | 1.7 | | | 1.5 | | | | | 5.0 |
| bias (quiet and switching runs) | | 1.9 | | | 1.7 | | | | | 3.6 |
| dac_step (wall minutes, one thread) | | 14.0 | 13.6 | | 14.3 | | | | | 41.9 |
| gate (wall minutes, one thread) | 1.6 | 1.8 | 1.8 | 1.7 | 1.8 | | | | | 8.7 |
| capture (wall minutes, one thread) | 3.6 | 3.6 | 3.8 | 4.1 | 3.5 | | | | | 18.6 |
| logic (no corner; 14.9 minutes of wall time) | 12.7 | | | | | | | | | 12.7 |
| flow (no corner; 4 threads, 42.8 minutes of wall time) | 118.4 | | | | | | | | | 118.4 |
| faults: deskew_unit_polarity, the model bench at ff_hot and ff_cold on a planted copy | | | | | | | | | | 3.7 |
| faults: gate_close_wired_to_fall, the gate deck at five corners on a planted copy (wall minutes) | 4.2 | | | | | | | | | 4.2 |
| faults: prbs_seven_zeros, the logic bench's one case on a clean and a planted copy | 1.2 | | | | | | | | | 1.2 |
| faults: gray_bound_in_ns, the flow through the clock tree on a clean and a planted copy | 14.7 | | | | | | | | | 14.7 |

The run is more than twice the 220 CPU minutes that a 2-core machine fits inside CI's 120 minutes, and over the 30-minute aim in wall time (signoff/pending, ci-cpu and ci-time). Part of the rise is the machine: the lane points ran the same deck on the same inputs as in the clean-clone run of commit b7febad, whose five wire 1 points took 17.1 to 18.1 CPU minutes against 26.0 to 29.8 here, and the flow, on the logic of commit d3b3f4c with only the SDC's figures changed, took 118.4 CPU minutes against 50.3 in the run of that commit. No bench was timed alone here to separate the machine from the design. The whole run of commit d3b3f4c, before the byte's routes, took 233.3 CPU minutes and 38.2 minutes (lane 93.3, flow 50.3, model 28.9, offset 16.5); those of fdf5d89 and 76bf8de, with the same figures, took 240.8 and 256.9, so a run's CPU moves by a tenth with what shares the machine. The lane is the largest part (lane-cpu): its deck is about 2,600 BSIM-CMG devices for 28.5 ns, device evaluation is about 91 % of its CPU, and its cost follows its Newton iterations (doc/datasheet.rst, Time step). The flow is next (flow-cpu), against the 40 CPU minutes planned; the smaller logic, cell padding and the global router keeping nets off M2 took it from 77.6 CPU minutes in a clean-clone run of commit 4083a28 and 117.1 in the run of commit 01ec713 (doc/failures.rst, Logic).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits |
| benches/ | plain ngspice decks |
| rtl/ | the read logic in SystemVerilog, one module a file, and its synthesis script |
| ami/ | the IBIS-AMI receiver model: its pyibis-ami configuration, which fits the CTLE, and its C++ template |
| flow/ | the stock OpenROAD flow's design configuration, the SDC, the kit's clock gate for the flow and the flow's two hook scripts |
| kouread/ | lane and model benches, block simulations, measurements, stimulus and channel scripts |
| kouread/model/ | the link model (kouread/model/README.md) |
| kouread/logic/ | the cocotb bench of the logic, the training used by the lane, synthesis and reset test runners |
| sizing/ | gm/ID and delay tables that fixed the device sizes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, byte floorplan, design review, design failures and plots |
| tests/ | pytest tests; tests/cases holds inputs the project writes, the planted faults' patches among them |

## Packages

The Python packages come from `requirements.txt`: numpy, scipy, matplotlib, pytest, cocotb and pyibis-ami (its IBIS parser, AMI configuration and AMIModel runner).
