kouread read path datasheet
===========================

kouread receives one byte lane of an LPDDR-style interface on ASAP7: eight single-ended DQ at 16 Gb/s (UI 62.5 ps) and a forwarded 8 GHz differential strobe that samples on both edges. This release holds one DQ slice and the whole strobe path in transistors. The other seven DQ slices appear as sampler clock loads on the strobe. Every figure here is from the schematic with estimated wire loads and junction areas, since nothing is drawn, and names the run that produced it. Where a figure comes from a block bench rather than the lane, that is said.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - VDDQ (V)
     - Temperature (C)
     - R and C scale
   * - tt
     - tt
     - 0.700
     - 0.500
     - 25
     - 1.0
   * - ss_hot
     - ss
     - 0.665
     - 0.475
     - 125
     - 1.2
   * - ss_cold
     - ss
     - 0.665
     - 0.475
     - -40
     - 1.2
   * - ff_hot
     - ff
     - 0.735
     - 0.525
     - 125
     - 0.8
   * - ff_cold
     - ff
     - 0.735
     - 0.525
     - -40
     - 0.8

Every local net carries 0.15 fF of wire load times the corner's wire factor (1, or 2 for the doubled-wire rows) and cscale.

Lane
----

The lane figures come from one run of ``signoff run signoff/kouread.toml`` on a clean clone (bench lane), on the schematic, with four BL32 bursts of PRBS7 (128 bits). At each corner the RTL was first trained on the link model, whose parameters come from block simulations at the same corner, and its codes, gate_req times and phy_rst width drive the deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - ss_hot wire 2
     - ss_cold wire 2
   * - Bit errors in 128
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rd_data errors in 128
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Setup margin (ps)
     - 26.4
     - 22.5
     - 24.4
     - 25.6
     - 27.0
     - 15.2
     - 23.9
   * - Hold margin (ps)
     - 24.7
     - 20.5
     - 19.6
     - 25.0
     - 23.6
     - 14.2
     - 14.5
   * - Capture chain setup, hold (ps)
     - 1.98, 1.93
     - 4.60, 6.07
     - 3.46, 4.04
     - 1.27, 1.69
     - 1.26, 0.30
     - 9.44, 10.77
     - 6.00, 6.69
   * - Eye height at the pad (mV)
     - 134.5
     - 103.6
     - 108.2
     - 149.6
     - 159.6
     - 99.6
     - 106.0
   * - Energy (pJ/bit)
     - 0.090
     - 0.075
     - 0.062
     - 0.140
     - 0.109
     - 0.077
     - 0.064
   * - Code-0 offset (ps)
     - -2.3
     - -9.0
     - -2.1
     - -4.2
     - -0.2
     - -10.5
     - -2.6
   * - DQ pad to sampler delay (ps)
     - 214.6
     - 299.8
     - 248.5
     - 193.7
     - 161.4
     - 331.7
     - 273.9
   * - q setup, hold margin at the FIFO flop (ps)
     - 42.5, 429.4
     - 50.6, 401.5
     - 41.8, 416.4
     - 42.9, 437.7
     - 35.6, 445.4
     - 61.8, 387.2
     - 51.8, 403.9
   * - fw setup, hold margin at the FIFO flop (ps)
     - 23.3, 450.0
     - 24.9, 430.4
     - 18.9, 441.5
     - 25.9, 455.7
     - 20.9, 461.1
     - 32.8, 423.7
     - 25.5, 435.6
   * - Model margin error (%)
     - 3.8
     - 6.4
     - 18.1
     - 2.9
     - 9.6
     - 23.4
     - 26.1
   * - Codes: VREF, deskew, strobe, gate
     - 31, 1, 36, 10
     - 29, 0, 30, 6
     - 29, 1, 33, 8
     - 31, 0, 40, 11
     - 32, 0, 43, 13
     - 29, 0, 26, 6
     - 29, 0, 29, 7

Margins are taken at the sampler pins, less the capture chain's setup and hold measured at the same corner by the capture sweep of the block simulations (the word at the demux output going wrong). The eye height is measured at the DQ pad at the sampling instants, carried back through the median DQ path delay, about the trained VREF. Energy counts the DQ slice, its DAC and an eighth of the strobe path (bias included) over windows that follow each burst through the slice to its last word strobe. The q and fw margins are the worst setup and hold at wstb against the Liberty figures of DFFHQNx1_ASAP7_75t_R at the corner's process. The model margin error compares the model, with jitter and noise off and on the same bits, aggressor bits and codes, with the transistor margins on the worse side.

With doubled wire the setup margin moves by -7.3 ps at ss_hot and -0.4 ps at ss_cold and the hold margin by -6.3 and -5.2 ps, mostly because the capture chain's setup and hold grow from 4.6 and 6.1 ps to 9.4 and 10.8 ps at ss_hot. The eye height moves by -4.0 and -2.1 mV. Each is one run on codes that training chose at that point.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Block
     - Ports
     - Function
   * - pad_esd
     - pad vddq vss
     - 40-fin NMOS and PMOS diode clamps and pad metal, 200 fF at 125 mV at tt.
   * - odt
     - pad en vss
     - 36.8 ohm resistor and an slvt switch, 40 ohm in all at tt, the switch 8 % of it.
   * - vref_dac
     - code5..code0 vref vdd vddq vss
     - 12 kohm ladder from VDDQ, 59.7 to 190.3 mV in 2.07 mV steps at tt, six-level NMOS pass tree, 100 fF on vref.
   * - rx_bias
     - ibias vdd vss
     - Beta-multiplier reference with start-up, shared by the nine receivers of a byte.
   * - rx
     - inp inn out outb ibias vdd vss
     - PMOS slvt input pair of 48 fins with RC degeneration (CTLE), mirror-loaded gain pairs, inverters to rail. The same cell receives DQ against VREF and DQS_t against DQS_c.
   * - dq_replica
     - in out vdd vss
     - Copy of the gate's pass path, the delay line input and tap-0 mux, the interpolator at code 0 and the clock buffer with its loads, device for device (tests/test_replica.py holds the devices and fins equal).
   * - deskew
     - in code4..code0 out outb vdd vss
     - slvt inverter chain with 31 switched inverter loads; the two MSBs are thermometer coded.
   * - sampler
     - clk inp inn q qb vdd vss
     - Data buffer, StrongARM latch and NAND SR latch. Clock pin of 8 fins of gate.
   * - gate_delay
     - in code3..code0 out vdd vss
     - Binary-weighted chain of gate-loaded inverters, 16 steps over at least one 2 ns clock period.
   * - dqs_gate
     - in gate_en close rst out open vdd vss
     - Edge-armed gate that opens only while the strobe is low, closes on close, on the falling gate_en or on rst, and gives a 50 ps open pulse.
   * - dqs_delay
     - in code3..code0 out_even out_odd vdd vss
     - 17 taps of slvt inverter pairs with tap buffers, two tri-state mux trees.
   * - pi
     - even odd code3..code0 out outb vdd vss
     - Eight-unit tri-state interpolator; code3 carries the tap parity and reflects the weights.
   * - clk_buf
     - in clk_r clk_f vdd vss
     - Complementary drivers aligned by cross-coupled pairs, 20-fin outputs.
   * - clk_div
     - clk open gate_en rst c2_1 c2_0 c4_3..c4_0 wstb fw close vdd vss
     - Toggle flop and Johnson counter reset by open, buffered phase drivers for the byte's eight demuxes, word strobe per 8 bits with the first-word flag fw beside q, close after the 16th falling edge, frozen by the falling gate_en or rst until the next open.
   * - demux
     - dr df c2_1 c2_0 c4_3..c4_0 q7..q0 vdd vss
     - 17 static flops: 1:4 per sampler and an output register loaded once per word.
   * - dram_tx (bench)
     - in oe pad vddq vdd vss
     - N-over-N DRAM driver with output enable, predriven by NAND gates and inverters.
   * - channel (bench)
     - dq, agg, dqs_t, dqs_c near and far
     - Lossless 40 ohm line of 150 ps behind 12 RLGC sections with skin and dielectric branches. 5.08 dB at 8 GHz, FEXT -25.0 dB at tt.
   * - code_drive, clock_load, demux_load, fifo_load (bench)
     - in out vdd vss; clk vdd vss; c2_1 c2_0 c4_3..c4_0 vdd vss; q7..q0 fw wstb vss
     - Two inverters behind each code source. Seven samplers' clock-pin devices as one load per strobe phase. Seven demuxes' clock-pin devices on the divider phases. The read FIFO's flop pins on q, fw and wstb, with the pin capacitance of DFFHQNx1_ASAP7_75t_R from the kit's Liberty at the corner's process.

Block figures
-------------

These figures come from the block benches named, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Figure
     - tt
     - slow
     - fast
     - Bench
   * - Channel S21 at 8 GHz (dB)
     - -5.08
     - -5.95 (ss_hot)
     - -4.02 (ff_cold)
     - ``python3 -m kouread.channel``
   * - FEXT at 8 GHz (dB)
     - -24.96
     - -25.63 (ss_hot)
     - -24.33 (ff_cold)
     - ``python3 -m kouread.channel``
   * - Pad and ESD capacitance at 125 mV (fF)
     - 200.0
     - 239.4 (ss_cold)
     - 160.7 (ff_hot)
     - benches/pad_tb.sp
   * - ODT resistance (ohm) and switch share
     - 40.0, 8.0 %
     - 48.6, 9.1 % (ss_hot)
     - 32.5, 9.3 % (ff_hot)
     - benches/pad_tb.sp
   * - DRAM driver far-pad high level (mV)
     - 250.4
     - 221.8 (ss_cold)
     - 274.5 (ff_hot)
     - benches/far_pad_dc.sp
   * - Receiver delay (ps)
     - 24.7
     - 40.7 (ss_hot)
     - 26.7 (ff_hot)
     - benches/rx_tb.sp
   * - Receiver added jitter, spread of the crossing delays over a PRBS7 period (ps)
     - 8.5
     - 12.2 (ss_cold)
     - 6.3 (ff_cold), 4.3 (ff_hot)
     - ``python3 -m kouread.rx_check``
   * - Receiver duty error on DQS (ps)
     - -0.41
     - +0.77 (ss_hot)
     - -1.32 (ff_cold)
     - benches/rx_tb.sp
   * - Receiver power (mW)
     - 0.83
     - 0.67 (ss_hot)
     - 1.38 (ff_hot)
     - benches/rx_tb.sp
   * - CTLE peaking (dB, at 8.4 GHz)
     - 3.28
     -
     -
     - benches/rx_ac.sp
   * - VREF DAC code 0 and 63 (mV), step (mV)
     - 59.71, 190.30, 2.07
     -
     -
     - benches/vref_dac_tb.sp
   * - Strobe delay range, code 0 to 127 (ps)
     - 126.2
     - 198.9 (ss_hot, wire 2)
     - 97.5 (ff_cold)
     - ``make strobe-sweep``
   * - Strobe step, largest and smallest (ps)
     - 1.17, 0.73
     - 2.07, 0.66 (ss_hot, wire 2)
     - 0.96, 0.27 (ff_cold)
     - ``make strobe-sweep``
   * - Deskew range (ps)
     - 53.8
     - 76.9 (ss_hot, wire 2)
     - 42.9 (ff_cold)
     - ``make deskew-sweep``
   * - Deskew step, largest (ps)
     - 1.99
     - 2.81 (ss_hot, wire 2)
     - 1.67 (ff_cold)
     - ``make deskew-sweep``
   * - Gate delay step, smallest and largest (ps)
     - 155.7, 193.2
     - 181.1, 217.4 (ss_cold)
     - 122.7, 152.4 (ff_cold)
     - benches/gate_delay_tb.sp
   * - Gate open pulse (ps)
     - 49.5
     - 55.8 (ss_cold)
     - 47.7 (ff_hot)
     - signoff bench gate
   * - Sampler setup, hold, clock to q (ps)
     - 2.0, 1.0, 24.2
     - 3.04, 0.46, 29.5 (ss_cold)
     -
     - benches/sampler_tb.sp
   * - Replica minus strobe fixed path at code 0 (ps)
     - +0.18
     - +0.30 (ss_cold)
     - +0.18 (ff_hot)
     - benches/replica_tb.sp

The receiver figures are from the present cell, whose gain stage has twice the current of the first cut. The replica bench leaves out the receiver, which both paths share. Setup and hold are the data-to-clock times at the sampler pins where the latch fails; under a 10 % growth of clock to q they are about 8.5 and 5.5 ps at tt.
