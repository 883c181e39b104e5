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
| `make lane` | installs the Python packages, then runs the lane bench at the typical corner (block simulations, training of the RTL on the model, the transistor deck on the trained codes) and prints its figures; `CORNER=ss_hot WIRE=2` selects another corner |
| `make test` | installs the Python packages, runs pytest, then `signoff run signoff/kouread.toml` |

`make lane` prints the path of the plain deck it runs (benches/lane.sp, with its stimulus and code files written beside it in the run folder), so you can open and rerun the lane in ngspice. CI runs `.ci/run`, which checks the tools and calls `make test`.

## Codes

Every code the lane uses comes from the logic. At each corner the lane bench first runs the block simulations that the link model needs (kouread/blocks.py) and writes the model's parameter set. The RTL (rtl/read_logic.sv) then trains in Icarus through cocotb against the bit-by-bit model at that corner, with the controller issuing a read every 6 ns. The trained VREF, deskew, strobe and gate codes, the gate_req edges of each read and the phy_rst width at bring-up go into the transistor deck. The words that the transistor run hands over at q, fw and wstb then pass through the RTL's FIFO, widening and alignment in Icarus, and rd_data is compared with the bits sent. No code is chosen on transistors.

The training sequence, its registers and failure causes are in doc/registers.rst, and the logic's self-checking bench in doc/logic_bench.rst.

@RESULTS@

## Benches

| bench | run | what it measures |
|---|---|---|
| lane | `make lane`, signoff bench `lane` | block simulations, training of the RTL on the model, then PRBS7 through DRAM driver, channel, pads and the transistor lane on the trained codes; bit errors, margins, eye height, energy, word handover against the FIFO flops' Liberty figures, code-0 offset, model agreement, rd_data through the RTL |
| model | `make model`, signoff bench `model` | every block simulation of one corner, the model's parameter set, the strobe, deskew and VREF rows, the capture chain's setup and hold and the residual skew; full 128-code strobe and 32-code deskew sweeps at ss_hot and ss_cold |
| logic | `make logic`, signoff bench `logic` | cocotb cases of the RTL on the model and the Icarus reset test |
| gate | signoff bench `gate` | strobe edges passed per burst, no reopening after close, clear on the falling gate_en |
| capture | `make capture`, signoff bench `capture` | samplers, divider and demux over three bursts with the FIFO and demux loads, divider cycles, word handover, fw, freeze |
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
| replica | `python3 -m kouread.spice benches/replica_tb.sp` | DQ replica against the strobe path's fixed stages |

@CPU@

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
