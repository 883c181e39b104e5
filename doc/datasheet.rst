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

The lane figures come from ``signoff run signoff/kouread.toml`` (bench lane), with four BL32 bursts of PRBS7 (128 bits) and the codes that the lane's scan chose at the corner.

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
     - 72
     - 0
   * - Setup margin (ps)
     - 25.2
     - 25.6
     - 23.9
     - 24.8
     - 26.1
     - 23.8
     - 24.5
   * - Hold margin (ps)
     - 22.2
     - 22.4
     - 22.2
     - 23.3
     - 22.6
     - 22.4
     - 21.1
   * - Eye height at the pad (mV)
     - 138.1
     - 107.0
     - 106.5
     - 153.8
     - 151.6
     - 102.6
     - 106.4
   * - Energy (pJ/bit)
     - 0.088
     - 0.074
     - 0.060
     - 0.137
     - 0.105
     - 0.076
     - 0.063
   * - Code-0 offset (ps)
     - -4.6
     - -13.5
     - -3.3
     - -7.1
     - -2.1
     - -15.8
     - -4.5
   * - DQ pad to sampler delay (ps)
     - 212.9
     - 299.8
     - 246.9
     - 193.8
     - 161.4
     - 331.7
     - 273.9

Margins are taken at the sampler pins against a setup time of 3.1 ps and a hold time of 3.0 ps, the larger of the sampler bench's tt and ss_cold figures. The eye height is measured at the DQ pad at the sampling instants, carried back through the median DQ path delay, about the trained VREF. Energy counts the DQ slice, its DAC and an eighth of the strobe path (bias included) over the burst windows.

With doubled wire the setup margin moves by -1.8 ps at ss_hot and +0.6 ps at ss_cold, the hold margin by 0.0 and -1.1 ps, and the eye height by -4.4 and -0.1 mV. These are one run each, so a change under about 1 ps is within the scan's one-code placement. At ss_hot with doubled wire the divider's /4 counter gives three word strobes a burst instead of four, so that point loses 72 bits although its sampler margins hold.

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
