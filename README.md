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

The lane at one corner takes about 25 CPU minutes of ngspice, and a whole sign-off run about 40 minutes on 8 cores. CI runs `.ci/run`, which checks the tools and calls `make test`.

## Results

Every figure below is from the schematic on transistors (no layout exists) and names its run. Rows of the specification that are not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons.

The lane figures come from `signoff run signoff/kouread.toml` (bench lane), on the schematic, with the codes that the lane's own scan chose at each corner. Limits are the specification's, except the two project rows.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot wire 2 | ss_cold wire 2 | limit |
|---|---|---|---|---|---|---|---|---|
| bit errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 72 / 128 | 0 / 128 | 0 errors, 127 bits |
| setup margin (ps) | 25.2 | 25.6 | 23.9 | 24.8 | 26.1 | 23.8 | 24.5 | 12.5 at ss |
| hold margin (ps) | 22.2 | 22.4 | 22.2 | 23.3 | 22.6 | 22.4 | 21.1 | 12.5 at ss |
| eye height at the pad (mV) | 138.1 | 107.0 | 106.5 | 153.8 | 151.6 | 102.6 | 106.4 | 60 at ss |
| energy (pJ/bit) | 0.088 | 0.074 | 0.060 | 0.137 | 0.105 | 0.076 | 0.063 | 0.6 at tt |
| code-0 offset (ps) | -4.6 | -13.5 | -3.3 | -7.1 | -2.1 | -15.8 | -4.5 | within 5, project row |
| edge index of bit 0 | 0 | 0 | 0 | 0 | 0 | 8 | 0 | 0, project row |
| codes: VREF, strobe, gate | 31, 36, 9 | 29, 31, 7 | 28, 30, 8 | 31, 41, 10 | 31, 44, 12 | 29, 27, 7 | 28, 27, 8 | |

The deskew stayed at code 0 at every corner. At ss_hot with doubled wire the margins at the sampler pins are fine, but the divider's /4 counter gives only three word strobes a burst, so 72 bits are lost; the row is pending. The code-0 offset misses 5 ps at ss_hot and ff_hot because the DQ receiver sees half the overdrive of the DQS receiver. Doubling the wire load moves the setup margin by -1.8 ps at ss_hot and +0.6 ps at ss_cold, the hold margin by 0.0 and -1.1 ps, and the eye height by -4.4 and -0.1 mV.

Block benches, all on the schematic:

| figure | value | run |
|---|---|---|
| channel loss and FEXT at 8 GHz, tt | -5.08 dB, -24.96 dB | `python3 -m kouread.channel` |
| strobe delay over 128 codes, tt | 126.2 ps range, steps 0.73 to 1.17 ps, monotonic | `make strobe-sweep` |
| divider cycles at strobe codes 0 and 127, tt | 16 c2 and 16 c4 edges per burst for 16 strobe cycles, narrowest phase pulse 0.95 of half its period | `make strobe-path` |
| gate bench, every corner | 16 edges per burst after a mid-rail and a toggling idle, none after close | signoff bench gate |
| capture bench, every corner | 0 errors in 64 bits, 16 divider cycles per burst | signoff bench capture |

The datasheet (doc/datasheet.rst) holds the block figures at their corners. Plots: doc/plots/channel.png (S21 and FEXT) and doc/plots/eye_tt.png (eyes at the DQ pad and at the sampler input, from the tt lane of that sign-off run, drawn by `python3 -m kouread.eyes`).

## Codes

The training logic is not built yet. Until it is, the lane script chooses its codes by a scan at the corner it runs, and prints them. The scan measures the strobe delay at the 16 tap codes and code 127, and the gate delay at four codes, in short block runs. It then runs one burst through the whole lane at first codes, centres the strobe between the worst setup and hold sides at the sampler pins, places gate_en in the preamble, and sets VREF midway between the lowest one and the highest zero at the pad at the sampling instants. The deskew stays at code 0 unless the strobe cannot reach the centre.

## Benches

| bench | run | what it measures |
|---|---|---|
| lane | `make lane`, signoff bench `lane` | PRBS7 through DRAM driver, channel, pads and the transistor lane; bit errors, margins, eye height, energy, code-0 offset |
| channel | `python3 -m kouread.channel --plot` | S21, FEXT and pulse response against an FFT of S21 |
| driver level | `python3 -m kouread.spice benches/far_pad_dc.sp --corner tt` | DRAM driver high level at the far pad through channel, pads and ODT |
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
