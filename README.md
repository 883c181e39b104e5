# kouread

kouread is the read path of an LPDDR-style memory controller PHY on the ASAP7 predictive FinFET kit. It receives eight single-ended DQ at 16 Gb/s against a forwarded 8 GHz differential strobe whose both edges sample, and hands each DQ to the logic as 8-bit words at 2 GHz. The core runs at 0.7 V and VDDQ at 0.5 V. One DQ slice and the whole strobe path are hand-written SPICE on BSIM-CMG devices, and the lane is simulated end to end in ngspice through the project's own channel model.

The design's distinguishing feature is a matched front end. The same receiver cell takes the DQ against its VREF and DQS_t against DQS_c, every DQ path carries a replica of the strobe path's fixed stages (gate, tap mux at tap 0, interpolator and clock buffer), and the strobe path carries a deskew cell at code 0. The strobe-to-data offset at strobe code 0 is then set by matching rather than by training range.

```
 DRAM model (bench)            channel (own RLGC)              kouread
 PRBS7 -> dram_tx --------> pkg + trace + pkg, 5 dB @ 8 GHz -> pad_esd, odt -> rx(DQ, VREF) -> dq_replica -> deskew -> sampler_r, sampler_f -> demux -> q[7:0]
                            aggressor, -25 dB FEXT                          ^ vref_dac                          ^ clk_r   ^ clk_f            ^ c2, c4
 DQS_t/c -> dram_tx x2 ---> pkg + trace + pkg ---------------> pad_esd, odt -> rx(DQS_t, DQS_c) -> deskew(0) -> dqs_gate -> dqs_delay -> pi -> clk_buf -> clk_div -> wstb
 gate_req -> gate_delay -> dqs_gate; clk_div -> close, open -> clk_div; rst -> dqs_gate, clk_div
```

## Getting started

You need the tools of this machine image (ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and GNU make) and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failure is on the pending list. Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lane` | installs the Python packages, then runs the whole transistor lane at the typical corner (scan, then four BL32 bursts) and prints its figures; `CORNER=ss_hot WIRE=2` selects another corner |
| `make test` | installs the Python packages, runs pytest, then `signoff run signoff/kouread.toml` |

The lane at one corner takes about CPU_MINUTES CPU minutes. CI runs `.ci/run`, which checks the tools and calls `make test`.

## Results

Every figure below is from the schematic on transistors (no layout exists) and names its run. Rows of the specification that are not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons.

RESULTS_TABLE

## Codes

The training logic is not built yet. Until it is, the lane script chooses its codes by a scan at the corner it runs, and prints them. The scan measures the strobe delay at the 16 tap codes and code 127, and the gate delay at four codes, in short block runs. It then runs one burst through the whole lane at first codes, centres the strobe between the worst setup and hold sides at the sampler pins, places gate_en in the preamble, and sets VREF midway between the lowest one and the highest zero at the pad at the sampling instants. The deskew stays at code 0 unless the strobe cannot reach the centre.

## Benches

| bench | run | what it measures |
|---|---|---|
| lane | `make lane`, signoff bench `lane` | PRBS7 through DRAM driver, channel, pads and the transistor lane; bit errors, margins, eye height, energy, code-0 offset |
| channel | `python3 -m kouread.channel --plot` | S21, FEXT and pulse response against an FFT of S21 |
| rx | `python3 -m kouread.spice benches/rx_tb.sp --corner tt` | receiver delay, added jitter, duty error, power |
| rx peaking | `python3 -m kouread.spice benches/rx_ac.sp` | CTLE peaking |
| vref_dac | `python3 -m kouread.spice benches/vref_dac_tb.sp` | DAC span, steps and settling |
| strobe sweep | `make strobe-sweep CORNER=tt` | delay over all 128 strobe codes, fails on a step that is not positive |
| deskew sweep | `make deskew-sweep CORNER=tt` | delay over all 32 deskew codes |
| gate | signoff bench `gate` | strobe edges passed per burst, no reopening after close |
| gate delay | `python3 -m kouread.spice benches/gate_delay_tb.sp` | gate_delay steps and range |
| capture | signoff bench `capture` | samplers, divider and demux over two bursts, divider cycle count and runt pulses |
| sampler | `python3 -m kouread.spice benches/sampler_tb.sp` | sampler setup, hold and clock-to-q |
| replica | `python3 -m kouread.spice benches/replica_tb.sp` | DQ replica against the strobe path's fixed stages |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits (cellgen/ writes a few of them) |
| benches/ | plain ngspice decks |
| kouread/ | lane runner, scan, measurements, stimulus and channel scripts |
| sizing/ | gm/ID and delay tables that fixed the device sizes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| tests/ | pytest tests; tests/cases holds inputs the project writes |

## Packages

The Python packages come from `requirements.txt`: numpy, scipy, matplotlib and pytest.
