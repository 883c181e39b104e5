Byte floorplan and routes
=========================

The byte is laid out as a row of ten pads at a 25 um pitch, with the strobe pads in the middle. Each DQ slice sits in a column behind its own pad, and the strobe path sits behind the two strobe pads, so every net that serves the whole byte starts at the byte centre and runs out along the row. Nothing is drawn yet; the route figures below are estimates that the benches carry as distributed RC.

Pads and columns
----------------

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 10 10 10 10 10 10 10

   * - Pad
     - DQ0
     - DQ1
     - DQ2
     - DQ3
     - DQS_t
     - DQS_c
     - DQ4
     - DQ5
     - DQ6
     - DQ7
   * - Centre (um from the byte centre)
     - -112.5
     - -87.5
     - -62.5
     - -37.5
     - -12.5
     - 12.5
     - 37.5
     - 62.5
     - 87.5
     - 112.5

From the pad inwards, a DQ column holds the pad and its ESD, the termination, the receiver with its VREF DAC, the replica and deskew, the two samplers and the demux. The strobe column holds the DQS receiver, rx_bias, gate_delay, dqs_gate, dqs_delay, pi, clk_buf and clk_div. The read logic (about 62 by 62 um after the stock flow) sits behind the strobe column, with its analog pins on the edge that faces the columns.

Routes
------

Wire figures start from the kit's minimum-width layer figures in $FLOW_HOME/platforms/asap7/setRC.tcl. A wider wire has its resistance scaled by width. Its capacitance keeps the part to its neighbours (taken as four fifths of the minimum-width figure, with VSS shields at minimum spacing) and scales the part to the layers above and below by width. Route resistance follows rscale and route capacitance follows wire and cscale, as every wire capacitance in the project does, so a route's RC doubles at wire 2.

.. list-table::
   :header-rows: 1
   :widths: 18 16 12 12 42

   * - Net
     - Layer and width
     - ohm/um
     - fF/um
     - Route
   * - clk_r, clk_f
     - M7, 0.16 um, shielded
     - 2.51
     - 0.27
     - From clk_buf, a 75 um trunk to the middle of each half, an inverting repeater there, then a tee of 12.5 um to the first slice and 25 um more to the second on each side. 300 um of wire a clock (81 fF, 162 fF at wire 2).
   * - c2_1, c2_0, c4_3 to c4_0
     - M6, 0.16 um, shielded
     - 2.37
     - 0.32
     - The same tree from clk_div, without repeaters.
   * - ibias
     - M5, 0.12 um
     - 3.86
     - 0.31
     - A spine both ways along the receiver row from rx_bias, tapped at each DQ receiver (cells/bias_line.sp).
   * - q[7:0] of DQ0
     - M7, 0.16 um, shielded
     - 2.51
     - 0.27
     - 100 um from the far slice's demux to the logic's pin edge, one line a bit (cells/fifo_load.sp). The nearer slices' lines are shorter.
   * - fw, wstb
     - M7, 0.16 um, shielded
     - 2.51
     - 0.27
     - 25 um straight back from clk_div to the logic. Inside the logic, wstb reaches the FIFO's 524 clock pins, which the lane puts at the pin edge.

The trunk-and-tee tree puts the two end slices of each half (DQ0, DQ3, DQ4 and DQ7) equally far down the wire, so the skew between slices is the last 25 um of a tee with one slice on it. DQ0 is the far slice. The lane's one DQ slice is DQ0 on every route, and the lane prints its clock arrival and 10-90 % rise against DQ1's, the first slice each edge reaches (far_slice_lag_ps, far_clock_edge_ps and near_clock_edge_ps). The chained run measures the same lag, and the model moves the sampling instant of DQ1, DQ2, DQ5 and DQ6 earlier by it.

Because each repeater inverts, the slices' clk_r is made from the clk_f trunk and the reverse. clk_div takes clk_r at the root of its trunk, beside clk_buf.

Benches and routes
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - What it carries
   * - lane, chained run, capture bench
     - Both clock trees and the six phase trees (cells/clock_load.sp, cells/demux_load.sp) with the other seven slices' pins on them, the lane's own slice at DQ0, the routes of DQ0's word, fw and wstb to the logic, and (lane and chained run) the bias spine with the other seven DQ receivers' tails.
   * - Receiver benches
     - The bias spine with the byte's other receivers' tails (cells/bias_line.sp), the DQ receiver at DQ0.
   * - Capture sweep
     - All eight slices, each on its own taps of every tree, each timed against its own clock pins, with DQ0's word routed to the logic.
   * - Bias line
     - All nine receivers on the bias spine, each at its own tap.
   * - Strobe sweep and tables, capture calibration
     - The clock trees with every slice's sampler clock pin.
