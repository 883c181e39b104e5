Design failures
===============

Each failure met while the lane was built, with its cause and the fix that is now in the design. Figures are from schematic runs at the corner named.

Channel and pads
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The skin and dielectric fit of the channel gave NaN element values.
     - An unconstrained least-squares fit drove branch weights to zero.
     - Fixed geometric weights (square root of frequency for skin, frequency for dielectric) with a scalar fit.
   * - FEXT came out at -38.8 dB at 8 GHz.
     - The first coupling guess (capacitive 0.094, inductive 0.047) was far too weak in the inductive part.
     - Capacitive coupling 0.04 and mutual inductance 0.135 per section, giving -25.0 dB at tt.
   * - The IFFT known-answer test of the pulse response failed.
     - About 1.5 % of ringing on the pulse top from the 100 GHz cut-off of the .ac sweep.
     - The test compares the 50 % crossing centre and the height within 2 %.
   * - Rising pad edges of the DRAM driver lagged falling ones by 5 to 6 ps.
     - Slow turn-off of the pull-down gate and late turn-on of the source-follower pull-up.
     - Larger pull-down NAND and predriver, and a 32-fin pull-up predriver.
   * - pad_tb stopped on a singular matrix at a BSIM-CMG internal node at the fast corners.
     - Held drivers leave internal nodes with no DC path in the operating point.
     - The bench uses .option noopiter and rshunt of 1 Gohm. Leakage is read only at the hot corners, where the shunt current is negligible.

Receiver and VREF
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The bias start-up stayed partly on and doubled the reference current.
     - A 1-fin PMOS pull-up at full gate drive held the kick device on.
     - A 100 kohm pull-up.
   * - A resistor-loaded gain stage lost bits at ff_hot.
     - Its output common mode is I times R and does not follow the inverter trip point.
     - Mirror-loaded gain pairs returned through 1.8 kohm to a shorted copy of the first inverter.
   * - The CTLE over-equalised (8.8 ps of output jitter at tt).
     - The zero sat at 1.9 GHz with 55 to 100 fF of degeneration capacitance.
     - 35 fF, which puts the zero near 3 GHz.
   * - ss_hot and ff_hot dropped bits with 2 kohm loads.
     - The bias current rises with temperature and pushed the CTLE pair into triode.
     - 1.4 kohm loads and an 8-fin output PMOS, which also brings the duty error back to -0.36 ps at tt.
   * - The DAC bench aborted with a time step too small a few ns after code edges.
     - Not found. It disappears when the whole receiver is not in the same deck.
     - The DAC bench loads vref with an equivalent 48-fin gate. The DAC step bench (benches/dac_step_tb.sp) now runs the whole receiver on vref at a 4 ps and a 2 ps maximum step without an abort.
   * - The receiver bench reported an added jitter of -1.1 ps at ff_hot.
     - The figure was the output crossings' spread on the bit grid less the input's, two figures that need not order.
     - Added jitter is the spread of the delays from each input crossing to its own output crossing over one whole PRBS7 period, measured in kouread/rx_check.py. It reads 4.3 ps at ff_hot, 8.5 ps at tt and 12.2 ps at ss_cold, above the 5 ps block budget (listed in signoff/pending), because a transition after a single bit reaches the receiver with less overdrive.

Strobe gate and gate delay
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The open pulse width varied 2.1 times over corners with an inverter delay.
     - rscale and cscale move with process, so an RC or a plain inverter chain spreads twice.
     - A MOS gate capacitor, a PMOS-heavy detector and a start delay subtracted from the width: 1.30 times over corners.
   * - Ideal load capacitors in gate_delay gave a slow-to-fast step ratio of 3.2.
     - cscale on top of the transistor spread.
     - MOS gate loads, which give about 1.7.
   * - A bench ran its transient twice.
     - In ngspice batch mode a .control block with run is followed by a second run of the netlist.
     - Every deck ends its control block with quit.
   * - Freezing the divider mid-word, by rst or the falling gate_en, gave an extra word strobe carrying a partial word (3 word strobes instead of 2 for a 10-cycle burst at tt).
     - The freeze raised c4_3, which the word strobe chain takes as a completed word.
     - An enable latch in clk_div lets wstb rise only for completed words, so wstb now idles low between bursts and stays high after the fourth word until the falling gate_en.
   * - A three-stage wstb buffer ending in 64 fins gave a 90 ps rise at tt and 166 ps at ss_hot.
     - The FIFO puts 524 flop clock pins, about 250 fF, on wstb.
     - A four-stage taper of 4, 16, 64 and 256/192 fins, giving a 20 to 38 ps rise over the corners.
   * - The Liberty reader stopped in the kit's RVT SEQ library.
     - The library has no semicolon after one area attribute (ICGx2p67DC_ASAP7_75t_R).
     - The reader takes a simple attribute to the end of its line.

Strobe delay, interpolator and clock buffer
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - lvt 2+2 taps ran 14.4 ps a tap at ss_hot with no load.
     - Too little drive for the 13 ps tap budget.
     - slvt 4+4 taps.
   * - The sweep showed false steps of -8.8 ps at tt.
     - With two cycles a code, edges passed the mux and interpolator while the code was changing.
     - Three cycles a code, and the last clk_r edge of each code is timed.
   * - out_odd lost edges at tap boundaries, with a -3 ps step at code 8 and about 18 ps of duty distortion at ss_hot with doubled wire.
     - 2-fin stacked tri-states could not swing fully at 8 GHz.
     - A tap buffer on every tap, mux stages of 4, 4 and 6 fins, and 6-fin output drivers.
   * - Slow code-select edges at ss.
     - 2+2 buffers drove a fan-out of 64 fins.
     - 3, 8 and 8-fin select buffers.
   * - Operating points stopped on a singular matrix.
     - Load devices with drain and source on one rail, and off tri-state stacks.
     - Gate loads are dummy inverters on a node of their own, and the benches start from zero with uic.

Samplers, divider and demux
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Sampler hold time of 12 to 14 ps.
     - The StrongARM latch decides about 10 ps after its clock crosses mid-rail.
     - Two inverters of data buffer inside the sampler move the sampling instant onto the clock edge at the pins.
   * - close stuck high after the burst.
     - The pulse chain had an odd number of inverters.
     - An even chain.
   * - q3 and q6 never loaded at tt.
     - The output register fired before the flops on c4_3 had settled.
     - The last df bit is taken on a late copy of c4_3 and the output register loads after it.
   * - q0 errors at ss_cold.
     - Capacitor-loaded delay chains slowed 2.5 times and the load came after the next word overwrote the bit.
     - Delay chains of gate-loaded inverters, which track logic delay.
   * - c2 gave 11 of 16 edges at ss_hot.
     - The 125 ps toggle loop did not close.
     - The toggle flop takes the clock and its complement directly, with 2-fin devices.
   * - With the byte's eight demuxes on its phases, the divider gave three word strobes a burst at ss_hot, and with doubled wire 11 of 16 c4 edges, two word strobes and no close.
     - The Johnson counter closed its 125 ps loop through the phase outputs, which now carried eight demuxes' clock pins.
     - The counter loop closes on its own slave nodes with 2-fin devices, and buffered phase drivers (12 fins, 24 for the phases that clock two flops) carry the demux pins. The capture bench loads the phases with the other seven demuxes' clock pins (cells/demux_load.sp) and passes at every corner and at ss_hot and ss_cold with doubled wire.
   * - With the byte's clock route (300 um of wire a clock from clk_buf to eight slices, 162 fF at wire 2), the far slices' clock at ss_hot with doubled wire never swung past 0.29 V with the 20-fin drivers, and reached only 0.45, 0.52 and 0.55 V of 0.665 V with drivers of 60, 100 and 140 fins (capture calibration bench).
     - The route's own RC: the 75 um trunk to the middle of each half and the tee beyond it, driven from one end, hold about 10 ps of time constant behind any driver.
     - An inverting repeater at the middle of each half, where the trunk meets the tee. With 64 and 96 fins the far slice's clock swings fully with 10 to 90 percent edges of 34 and 27 ps at ss_hot with doubled wire, and DQ0 lags DQ1 by 0.6 ps.
   * - A sampler with a local clock buffer on the byte's routes gave a capture-chain setup of -3.31 ps and hold of 10.32 ps at ss_hot with doubled wire (capture sweep), an aperture of 7 ps.
     - When the data turned just after the edge, the winning latch output stalled half way down while the pair device under it turned off; the NAND SR latch switched on it, then fell back at precharge.
     - SR latch input PMOS of 6 SLVT fins, which switch on that partial swing and hold, a 16-fin tail, an 8-fin pair, a 6-fin latch and a data buffer of 1 then 8 fins. Every point then came within 1.9 ps.
   * - With that sampler the far demux's phases sat only about 5 ps before the next change of dr at ss_hot with doubled wire.
     - The phases reach the far demux through 300 um of phase tree, later than the sampler outputs they clock.
     - A q buffer of 1 then 2 fins in the sampler, which delays dr and df by about 25 ps at ss_hot with doubled wire and 10 ps at ff_cold. The phases then sit 63 to 78 ps into the 125 ps window, and the capture sweep gives setup of 1.23 to 2.86 ps and hold of -1.67 to 0.02 ps at the seven lane points (make params). A data buffer of 7 fins gave a worst of 1.58 ps in a sweep outside the tree; it is not in the design, since the parameter sets and lane runs were made on the 8-fin buffer, which meets every point.
   * - The capture chain's block simulation on the byte's routes at ss_hot with doubled wire gave three word strobes in a burst, and the capture bench at tt found c2_0 at the far slice 0.5 ps after a change of its data and phase pulses at 0.51 of half their period.
     - The divider's 12 and 24-fin phase drivers, sized for pins and local wire, now drive 300 um of phase route each (96 fF at wire 1).
     - Each phase driver tapers by about four a stage into 192 SLVT fins (cells/clk_div.sp). The capture bench then passes at tt with the far demux's closest data change 42 ps after its clock.
   * - With the phase routes, the demux's late copy of c4_3 rose 8.0 ps before the next change of df at ss_hot with doubled wire (capture bench), inside the 13 ps race guard.
     - The faster sampler hands each bit to the demux sooner, while the late copy, four gate-loaded stages from the far slice's c4_3, gained the phase route's delay.
     - Two of the late chain's four stages lost their dummy loads, which gives 20.0 ps there and keeps at least 27 ps between df and the late copy on the other side at every locked corner.
   * - fw at the FIFO pins rose in 280 to 381 ps at ss_hot with doubled wire, outside the flop's Liberty slew table (5 to 320 ps), and the capture bench stopped.
     - The flag flop's 2-fin output stage now drove 25 um of route to the logic besides the eight D pins.
     - A driver of 6 and 24 fins behind the flop, as the demux has on each q bit.
   * - The capture bench at tt found the last word strobe of a burst falling across the split between the full bursts and the short burst, and stopped on an edge that did not swing from 10 to 90 percent.
     - With two more stages in the word-strobe chain and its route, the freeze's fall of wstb ends after the short burst's open pulse, where the bench splits the run.
     - The bench finds the word strobe's edges over the whole run and keeps those that rise inside the full bursts.
   * - In the whole sign-off run of commit 23bd4a6 every lane point and chained run stopped on an unknown subcircuit fifo_route, though the same decks ran through the project's own scripts.
     - signoff's netlist of a cell carries the subcircuit named after it and what that instantiates, and fifo_route stood beside fifo_load in its file rather than inside it.
     - fifo_load holds the routes and the pins, with ports at the demux end and at the pins.
   * - The capture sweep at ss_hot with doubled wire found no rising fw at the first word.
     - The first-word flag has no reset, and with its new driver it powered up high from the zero start, so it was already high at the first word.
     - The sweep starts the flag low, as every burst after the first leaves it.

Block simulations
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The strobe table read codes 28 and 36 up to 0.86 ps early at ss_hot, and the tap codes 32, 64 and 96 up to 0.62 ps late.
     - One fixed settling time followed every code change, while a change of three bits or of a tap needs longer, and a change of the top tap bits switches a whole subtree of the mux.
     - The wait after each change scales with the corner's code-0 delay and with the bits that change (short, long and deep settles).
   * - The deskew sweep stopped in its operating point.
     - The samplers on the deskew output have no well-posed DC solution without gmin stepping.
     - The run starts from zero with uic, and its first code slot is left unmeasured while the bench settles.
   * - At ss_hot with doubled wire the capture sweep gave a hold time of 10.54 ps at the edge of its range.
     - Every hold test at word positions 2 and 6 failed across the range, and a pass at another position hid it, because the range was judged on all positions together.
     - The last test of every position must pass, or the range moves; setup and hold are both judged before one rerun. The hold time there is 10.77 ps.
   * - The model bench stopped at ss_hot with doubled wire when it trained the strobe for the residual skew figure.
     - The search started at strobe code 0, which lies inside the capture chain's aperture there, so the window around it was a few codes wide.
     - The search starts half a UI past code 0, as gate training does.
   * - A clean-clone run of a change that reworded one docstring in kouread/measure.py failed pytest: the seven committed parameter sets were refused, and with them every build of the AMI model.
     - The sets' digest covers the whole text of every module that the block simulations import, comments and docstrings included, so an edit there stales every set.
     - The docstring was put back. An edit to a module under the digest, a comment included, lands only with the sets that ``make -j7 params`` writes again.

Deskew and replica
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Load transistors with drain and source on one net stopped the operating point.
     - A zero drain-source voltage gives a singular internal node with this model.
     - The gate loads are inverters with their own output net.
   * - A slow-to-fast ratio of about 3 with 1-fin loads.
     - The wire capacitance, which scales with cscale, dominated the unit.
     - 9+9 fin loads, so the gate capacitance dominates.
   * - Steps of +4.6 ps at codes 16 and 24.
     - A loaded pair slowed the input edge of the next pair.
     - An edge-restoring inverter after each loaded pair.
   * - Steps grew with code.
     - A weak switch hid its load until the edges slowed.
     - Switch fins equal to load fins.
   * - A -5 ps then +9 ps step at code 8 at ss_hot in the sweep.
     - The decode settled too slowly after a code change.
     - 8-fin select drivers and 100 ps of settling in each 580 ps slot.

Lane
----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first whole-lane run stopped in the operating point (gmin and source stepping failed, time step too small at the DRAM predriver input).
     - About 2,300 BSIM-CMG devices with latches, MOS capacitors and held drivers have no well-posed DC solution from ngspice's start.
     - The lane starts from zero with uic while rst is high for the first nanosecond, and the first request comes at 2 ns. The DAC output starts at its programmed level (.ic), since its decoupling settles through the pass tree in several ns.
   * - A one-burst lane took 8 minutes, so four bursts would have taken over half an hour a corner.
     - Device evaluation dominates: 14 full dummy samplers, a free-running aggressor that kept the step small in the idle time, and a 1 ps step cap.
     - The other slices' samplers are their clock-pin devices (cells/clock_load.sp), the aggressor is driven from 250 ps before each preamble to 250 ps after each postamble, and the step cap is 2 ps (checked against 1 ps on the gate delay to 0.25 ps).
   * - The DRAM driver's far-pad high level was 221 mV at tt against the 250 mV swing.
     - The NMOS pull-up was sized for 40 ohm at mid swing and acts as a source follower near the top.
     - 476 pull-up fins, 38.4 ohm at the 260 mV near-pad level, giving 250.4 mV at the far pad at tt, with a 20-fin predriver to keep the edges within 1 ps.
   * - The strobe tap sweep of the scan read a 117 ps fall between taps 3 and 4.
     - A clk_r edge is paired with the last launch before it, so a path longer than one 125 ps period reads a period short.
     - The tap delays are unwrapped by whole periods.
   * - The lane at ss_hot with doubled wire stopped in the scan.
     - The gate delay at code 15 exceeds the 3.6 ns window of the gate sweep there.
     - A 5 ns window.
   * - The lane at ss_hot lost DQ transitions at the sampler input, and the script stopped without printing the bit count.
     - The receiver's gain stage swung only about 75 mV into slow inverters at ss_hot and added 13.5 ps of jitter. The script measured the eye before it printed the bits.
     - The gain stage has twice the current and pair width (72-fin tails, 48-fin pairs) and slvt first inverters: 3.1 ps of added jitter at ss_hot on benches/rx_tb.sp. The lane prints the bits first and names any figure that it cannot measure, which then fails its row.
   * - The code-0 offset read about -9 ps at tt and -17 ps at ff_hot.
     - It took the DQ crossing nearest the trained strobe edge, which sits near the middle of the eye, so the crossing flipped between the two sides.
     - Each edge is moved back to its code-0 time first, and the nearest crossing there is taken: -4.8 ps at tt from the same run.
   * - The replay of the transistor words through the RTL failed at tt, since the last word strobe of the last burst never fell in the record.
     - That word strobe falls only when the falling gate_en freezes the divider, 260 ps after it at tt and 450 ps at ss_hot with doubled wire, and the run stopped at the last postamble.
     - The run stops 1 ns after the last read's falling gate_en, or 300 ps after the last word strobe the model predicts if that is later.
   * - The lane deck with a 5 ps maximum step moved the hold margin by 2.9 ps and the model agreement from 11 to 29 % at tt, and 10 ps or no limit stopped on a time step too small.
     - The sampler and divider edges need the small step, and the run has no operating point to start from.
     - The 2 ps step stayed, until the time-step study in Time step and CPU below replaced it. Against a 1 ps reference it puts DQ crossings about 0.7 ps late a side at tt, and the chained block run, which the model takes its code-0 offset from, uses the same step.

Logic
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first synthesis gave 11,480 cells against 8,000.
     - ASAP7 has no 2:1 mux cell, enable flops cost 2 to 4 cells, the only resettable flop has an inverted output, and two 8:1 FIFO read ports and a sweep counter per step added more.
     - Area mapping in ABC, clock-gated FIFO entries and burst registers, a pair read with a parity swap, one sweep engine and tracker for every step, no reset on data registers, write-only settings and 4-bit error counts: 7,484 cells.
   * - Yosys reported every output undriven after mapping.
     - The Liberty cells were unknown to its check.
     - read_liberty -lib before check.
   * - Icarus rejected a generate index inside a port expression.
     - A limitation of Icarus 13.
     - The expression is computed in a local wire first.
   * - Every sweep after gate training ended at value 15.
     - Gate training's stop signal was not limited to its own step.
     - The stop is qualified by the step.
   * - Gate training failed with 125 ps steps at a round-trip phase of 625 ps.
     - Sixteen codes made exactly one clk period, so the late edge fell between code 15 of one coarse cycle and code 0 of the next and no cycle showed a pass-to-fail step.
     - A cycle that ends passing, followed by one with no pass at all, marks the late edge at code 15.
   * - VREF training stopped with the clipped cause on every DQ at tt.
     - A quarter of the strobe window from the centre, the equalised PRBS7 eye still spans beyond the DAC's 60 to 190 mV, so both pass ranges touched codes 0 and 63.
     - The search points move outward while a range is clipped, to 12, 14 and 15 thirty-seconds of the window, and the clipped cause is set only at the last pair.
   * - The trained strobe sat 2 to 3 codes early of the PRBS7 eye centre, 29.5 ps setup against 20.6 ps hold on transistors at tt.
     - Strobe, deskew and VREF trials were judged on the training character, whose longest run is 3 bits, so its eye is wider on one side than that of PRBS7.
     - Those trials are judged on PRBS7 read data, with the checker reseeded on each trial; gate training and alignment stay on the training character.
   * - A PRBS7 strobe trial passed a whole bit off in about one case in four.
     - When the idle bit beside a burst happens to continue the sequence, a read shifted by one bit still checks clean.
     - Each DQ keeps only the run of passing codes that holds the coarse strobe code.
   * - The VREF pass ranges moved by several codes from one trial to the next.
     - Two reads (64 bits) cover half the PRBS7 period, so the worst pattern was not always in the trial.
     - Four reads a trial (128 bits).
   * - Training took 12,700 reads with the outward VREF search.
     - Four tries of 128 VREF trials each.
     - A try before the last stops at its first trial once any DQ passes at code 0; training now takes about 7,100 reads at tt.
   * - Word alignment failed on one DQ at ss_hot with doubled wire, with 13.5 ps of skew on it.
     - The coarse strobe step took the middle of the codes where at least five of eight DQ read the training character, which follows the majority and left the late DQ outside its own eye.
     - The coarse step reads the character every 4 codes and takes the middle of the longest run of codes at the highest count of passing DQ.
   * - After that change the strobe sweep found no common window after deskew.
     - Each DQ kept only its run of passes through the coarse code, while a PRBS7 eye is narrower than the character's and one DQ's ended just before it.
     - Each DQ's run is kept from one coarse step before the common run.
   * - At ss_hot with wire 1 the round-trip phase sweep, with the bench's per-DQ skew and offset, trained at 9 of 16 phases, the others stopping with the VREF clipped cause.
     - At the outer search points each DQ's VREF passes had gaps, and stray passes near code 0 or 63 came and went with the PRBS7 data of each trial, while the search took the first and last pass.
     - The second VREF search keeps, for each DQ, only the run of passes that holds its own current code. The first search keeps the first and last pass, because its points can lie outside a skewed DQ's eye, where every pass is a stray and a kept run would sit far from mid-swing. All 16 phases train.
   * - In the kit's stock OpenROAD flow (runs here while the flow was built), after the clock tree, eight of the FIFO entries' clock gates missed their gating check by up to 30.5 ps at the slow corner (flow/read_logic.sdc, post_cts.tcl's repair could not mend it).
     - gated_reg's latch and AND were two cells on two branches of the tree: the latches took wstb 212 ps after the port and the ANDs 57 ps, so a latch still open passed a new enable into a clock that was already high at its AND, a glitch on the gated clock and not only a failed check.
     - The flow maps the gate onto the kit's integrated clock gate ICGx1_ASAP7_75t_R (flow/clock_gate_asap7.sv), whose latch and AND share one CLK pin; rtl/clock_gate.sv keeps the latch and AND as the gate's function for simulation and `make synth`.
   * - With the integrated gate, its enable met setup at the slow corner by 2.4 ps after the tree.
     - Each entry's enable was decoded from wr_bin through the half adders that synthesis shared with the pointer's increment, 280 ps after wr_bin's clock at the slow corner, against the gate's 72 ps setup.
     - A one-hot copy of the write pointer (wr_slot in rtl/rd_fifo.sv) drives each enable straight from a flop: 107 ps of slack there after the tree.
   * - reg_rdata missed setup by up to 28.6 ps at the slow corner after the tree.
     - The controller-side delays counted from the clk port, so the flow took 0 ps of input delay as arriving before the 170 to 250 ps of tree latency and put hold buffers on reg_addr, inside the register read, which flows from reg_addr to reg_rdata in one cycle; 40 % of the period on each side left that path 400 ps.
     - The controller-side delays count from the mean arrival of clk at the registers (the controller's clock is balanced with the block's), and the controller takes 30 % of the period each way, which leaves the register read 800 ps.
   * - The stock flow's detailed router took 30 CPU minutes for its first pass alone at half utilisation (3,132 violations left, 2 threads), and again 27 minutes at 30 % (2,447 left); the whole flow took 121.9 CPU minutes at 40 %, 104.4 of them in detailed routing.
     - Not congestion (15 to 18 % of the tracks used after global routing): the kit's first pass leaves about one violation for every four cells, as on the flow's own 291-cell example design here (63 violations, 18 CPU seconds), and the next two passes reroute the whole die; pin access takes another 6 to 7 CPU minutes in each of global and detailed routing.
     - None in the flow: 40 % utilisation, 4 threads. The constraint fault's test stops after the clock tree (5.9 CPU minutes clean and 8.0 planted in the whole run of commit 01ec713) instead of a second whole flow; the CPU is listed in signoff/pending (flow-cpu).
   * - The stock flow's own synthesis gave 11,005 cells with its area ABC script and 11,112 with its speed script (flow runs here before the integrated clock gate; 11,048 in the run of commit 01ec713) against the architecture's 10,000, where `make synth` gives about 8,000.
     - The flow's area script ends in a buffering pass (800 BUFx2 then), which the project's own script (strash, dch, amap) has not; each of the 542 resettable registers is the kit's one resettable flop, whose output is inverted; and the flow's mapper built each 2:1 mux of the data path (the 256-bit rotation after the burst registers, the FIFO's pair read) from two or three cells.
     - The rotation on the two words read each clk cycle, the FIFO pair read by a one-hot select on entries held inverted, the data path's AND-ORs placed as one kit cell a bit in the flow (flow/and_or_asap7.sv, flow/fifo_select_asap7.sv, each checked against its RTL module by tests/test_flow_twins.py), no reset on registers written before use, and settings and codes held inverted in the resettable flop: 9,069 cells on the flow's own synthesis (make synth: 8,372). Every logic bench case trains to the same codes as before.
   * - With the rotation moved onto the two words read each clk cycle the flow's synthesis still gave 10,814 cells (11,035 before), although the rotation had a third of the muxes.
     - Each 2:1 mux behind the FIFO's parity swap was mapped as two to three cells, as the swap's select and the rotation's stages were merged into one cone.
     - The rotation runs on the FIFO's pair before the parity swap (10,250 cells), and every AND-OR of the data path is one AO22 cell in the flow.
   * - With the pins on two opposite edges (flow/io_pins.tcl: the analog side's on the left, the controller's on the right) and the placement as before (40 % utilisation, density 0.50), the detailed router's first pass left 2,980 violations after 15.3 CPU minutes on 11,035 cells and 2,989 after 15.7 on 10,070 cells (2 threads, flow runs here on copies of the tree). Most were end-of-line keep-outs on M2 (1,044 and 1,269). The flow took 7.3 and 8.8 CPU minutes before detailed routing, and pin access took 3.1 and 3.7 of them in global routing and as long again in detailed routing.
     - The pin edges do not change the router's work. Pin access searches groups of abutting cells (7,080 to 7,832 groups here), which costs minutes on the kit's M1 pins.
     - The pins stay on their edges. The 11,035-cell run was stopped by mistake in its second pass, together with the padded 11,035-cell run below, and the 10,070-cell run was stopped there to free its threads, so neither gives a total or a slack.
   * - With every cell padded (one site on each side in detailed placement, two in global placement, density 0.55) the first pass left 3,243 violations after 14.8 CPU minutes on 11,035 cells. On 10,070 cells its passes left 3,096, 437, 239, 3 and 0 violations after 15.0, 18.5, 11.3, 5.8 and 0.0 CPU minutes, 58.6 CPU minutes in all (31.4 minutes of wall time on 2 threads), 50.7 of them in detailed routing. On 9,069 cells they left 2,825, 412, 300, 15 and 0 after 13.2, 19.6, 9.9, 4.9 and 0.0, 54.4 CPU minutes in all (29.1 minutes of wall time), 48.4 of them in detailed routing.
     - Padding took pin access from 3 to 4 CPU minutes down to 0.3 in each of global and detailed routing, since no cell abuts another. The passes cost as before: the first three reroute the whole die, and the second costs the most.
     - Padding is kept (flow/config.mk). Both whole runs held every flow row: 0 violations, setup and hold slack of 0.068 and 0.029 ns at the slow corner and 0.033 and 0.005 ns at the fast corner on 10,070 cells, and 0.069, 0.033, 0.033 and 0.004 ns on 9,069 cells, with 520 FIFO entry flops, none of another cell. The 11,035-cell run was stopped after its first pass.
   * - At 55 % utilisation (density 0.70, one site of padding each way, 10,070 cells) the first pass left 3,121 violations after 16.8 CPU minutes.
     - A smaller die does not shorten the pass, as at 30 and 50 % before.
     - Not kept. The run was stopped after its first pass.
   * - With routing capped at M5 (MAX_ROUTING_LAYER, padded, 9,069 cells) the first pass left 2,961 violations after 13.2 CPU minutes, the same as with M7 (2,825 after 13.2).
     - Little wire goes above M5 in any case (307 of 56,772 um on M6 after the first pass of the first run above), so the router's cost does not come from those layers.
     - Not kept. The run was stopped after its first pass.
   * - With 70 % of M2's tracks taken off global routing (flow/fastroute.tcl, padded, 9,069 cells) the passes left 2,047, 259, 147, 1 and 0 violations after 11.7, 18.8, 7.5, 3.4 and 0.0 CPU minutes, 49.3 CPU minutes in all (26.4 minutes of wall time on 2 threads), 43.2 of them in detailed routing, against 54.4 and 48.4 on the same cells without it. With 85 % taken off, the first pass left 1,939 violations after 12.2 CPU minutes, no gain, and that run was stopped in its second pass.
     - Global routing put half as much wire on M2 (19,871 against 41,881 track units) and twice as much on M4, and the first pass left 819 end-of-line keep-outs on M2 instead of 1,176. The second pass still reroutes the whole die and costs as much as before.
     - Kept at 70 % (flow/config.mk). The same settings on 4 threads, as the bench runs them, took 48.7 CPU minutes (15.6 minutes of wall time) with the same violations after each pass, 42.2 CPU minutes in detailed routing. Every flow row held in both runs: 0 violations, setup and hold slack of 0.068 and 0.033 ns at the slow corner and 0.033 and 0.004 ns at the fast corner, 520 FIFO entry flops, none of another cell. The flow is still over the architecture's 40 CPU minutes, so it stays in signoff/pending (flow-cpu).

Corners, doubled wire and mismatch
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The code-0 offset was -10.2 ps at ss_hot in the chained run (-9.0 ps on the lane).
     - The DQ receiver switches 5 to 8 ps later than the strobe receiver at ss_hot (4 to 5 ps at ff_hot), since it sees half the overdrive and its gain stage swings about 90 mV against 150 mV into the first inverters. Unequal loads and order after the receivers gave only 0.1 to 0.4 ps of it.
     - Not fixed. Three attempts: the DQ path in the strobe path's order and loads (rx, deskew, replica, samplers), -9.7 ps at ss_hot in the chained run and -8.7 ps on the lane, taken out again because it moved the model's margin error at ss_cold from 18.1 to 20.1 % against the 20 % row; DQS_t received against the midpoint of DQS_t and DQS_c, which met the row at every corner but doubled the strobe receiver's hysteresis and mismatch duty error and pushed its systematic duty error past 2 ps, so it was removed; stronger first inverters, more gain-stage swing or a limiter stage, 3.7 to 9.95 ps with twice the rise and fall asymmetry. Listed in signoff/pending.
   * - dq_replica's copy of the divider's clock pin has 2+2 fins against 7+7 on clk_div.
     - clk_div was rebuilt after the replica was written.
     - A device-for-device copy was built with the strobe path's order and taken out with it; listed in signoff/pending with L3.
   * - The VREF DAC took 17.8 ns at ss_cold, 20.7 ns at ss_hot and 35 ns at the fast corners to settle to half a step with the receiver on vref and PRBS7 at the pad.
     - The 2-fin pass tree (about 20 kohm) into about 150 fF is a 3.5 ns time constant at ss_hot, and at the fast corners the receiver's kickback ripple exceeded a whole step.
     - 6-fin pass devices and 200 fF of decoupling: 13.8 ns at ss_cold, 15.9 ns at ss_hot, 6.3 ns at ff_cold. With 8 fins the operating point of the DAC and receiver at mid-scale no longer converged at ss_cold.
   * - The first DAC step bench gave 21 ns and 1.8 mV of ripple at ss_cold.
     - The pad was driven straight from the DRAM driver, with edges three times steeper than through the channel.
     - The bench drives the pad through the channel, as the lane does; its ripple then matches the lane's vref during bursts.
   * - At the crossed corner ss_hot_hv the receiver offset bench stopped.
     - The DC hysteresis of the receiver's cross-coupled pair reached 39 mV there, with R and C at 0.8 of nominal, and its down trip lay outside the bench's 20 mV sweep.
     - The sweep covers 40 mV either side. The hysteresis itself is listed in signoff/pending.
   * - At the crossed corners the receiver's duty error reached +3.2 ps (ss_hot_hv) and -2.5 ps (ff_hot_lv) and its added jitter 14.3 ps (ff_hot_lv).
     - The receiver's loads and its 8:3 output trim were balanced only where the resistor spread moves with the process; the first-stage and gain-stage swings follow the resistors.
     - Not fixed; listed in signoff/pending.
   * - The offset bench's .dc sweeps with the DAC on vref did not converge where the receiver's latch flips (4 of 8 seeds at tt).
     - The cross-coupled pair and the DAC tree have no smooth DC path through the fold, and raising the iteration limit, finer source stepping and a 1 Gohm shunt did not help.
     - Both inputs are ramped down and then up at 50 mV/ns over 70 mV either side, and each trip is read at the receiver's own inputs; 25 and 50 mV/ns agree within 0.08 mV.
   * - Those ramps ended in "timestep too small" at the latch's jump with a 20 ps or larger maximum step, on nominal cells too.
     - The jump is a few ps long.
     - A 5 ps maximum step and the gear method.
   * - The operating point from zero failed on some mismatch seeds (gmin stepping on seed 11, source stepping on seed 2).
     - Latches and the DAC tree with shifted thresholds start from a poor guess.
     - Nodesets from the nominal front end's operating point at the same code.
   * - At ss_hot 16 of 32 mismatch seeds did not train.
     - In the logic's first VREF search a stray coarse vote widens the window to 36 to 44 codes, a stray pass at code 63 counts as clipping, and the search moves out until both points leave every eye; strobe training then narrows the window and the final search clips.
     - The first search counts a range as touching code 63 only when the DQ passed at every code from its first pass up (rtl/vref_train.sv marks a fail after a pass in each sweep, eight flops; the model mirrors it). Of four variants compared on the model, one try with no move-out and runs kept as in the second search both broke skewed bytes, and taking the clip from the kept run cost about 100 cells. Every seed now trains at every corner.
   * - The DQS receiver's duty error from mismatch is 1.8 to 4.7 ps at 3 sigma against the 1.6 ps budget.
     - Its offset is 4.3 to 5.6 mV sigma, twice the 2.8 mV estimate. Shifting each device by one sigma at ss_hot puts 27 % of the variance in the gain-stage mirrors, 25 % in the first inverters, 21 % in the split tails, 13 % in the input pair and 11 % in the gain pairs. Everything after the first stage is divided by its DC gain, only 0.8 at ss_hot, because the CTLE trades DC gain for peaking. The row needs 1.9 mV, less than the 48-fin input pair alone gives (2.04 mV).
     - Three sizing attempts, each run on the offset bench at ss_hot (32 seeds) and rx_check at tt and ss_hot. (1) One 46-fin tail shared through two 680 ohm degeneration resistors: 4.19 ps, 24 seeds trained (before the VREF search mend). (2) That, with 7:9 first inverters, a 2-fin cross-coupled pair and 6:3 outputs: 3.70 ps, 32 seeds, lower delay, jitter, duty error and hysteresis at tt, ss_hot, ss_cold and ff_cold, 7 % more receiver power, 4.80 ps jitter at ff_hot. (3) That, with a 96-fin input pair and a 60-fin tail: 3.51 ps, 24 seeds, 5.68 ps jitter at ff_hot against the 5 ps budget. Attempt 2 was taken into the design and run through a whole sign-off run, where the lane's hold margin at ss_hot with doubled wire fell from 14.2 to 10.6 ps against the 12.5 ps row (the transistor eye there narrowed by 3.7 ps while the model's moved by 1 ps, model error 54 %), so the receiver went back to its split tails. Sizing reaches about a quarter less sigma; the row needs two thirds less, which takes an offset or duty trim on the DQS receiver. Listed in signoff/pending.
   * - The first margin scan measured an edge move of -12.4 ps where the strobe table gave -22.3 ps.
     - The circuits changed in the working tree between its base run and its shifted decks, and every deck reads the cells when it starts.
     - The scan compares each deck and the cells with the base run's and reports a miss if any differ; it was rerun on a fixed tree.
   * - The offset bench's strobe slope window caught 17 of 20 pad edges.
     - It ignored the channel's delay of about 225 ps.
     - The window runs to the burst end plus 250 ps and must hold exactly 20 edges.
   * - The lane at ff_hot stopped in training with no common strobe window, after the DQ path went back to receiver, replica, deskew with the 6-fin DAC; before the stop the lane had been run on that tree at ss_cold only.
     - In the second strobe sweep DQ 0 passed alone at code 9, at its eye's edge, failed at 10 and passed from 11 to 67. The sweep tracker closes a DQ at its first fail past run_start (8), so DQ 0's range was 9 to 9.
     - In the strobe sweeps a run shorter than one coarse step (four codes) is forgotten wherever it ends (rtl/sweep_track.sv, and run_edges in the model). The trained codes at the other six lane corners did not change. Every change to the circuits or the logic is now followed by a whole sign-off run.
   * - The first form of that rule, a 7-bit subtract and compare of each DQ's first and last pass, took the logic to 8,236 cells against the 8,000 limit.
     - Eight subtractors.
     - A 2-bit saturating count of each run's passes behind one clock gate: 7,996 cells, with the same trained codes and logic bench figures.
   * - A whole sign-off run made while other simulations shared the machine ended with the lane and offset benches timed out.
     - The bench time-outs of signoff/kouread.toml are wall-clock minutes, and 25 jobs on 8 cores stretched every run past them.
     - Whole runs are made on an otherwise idle machine.
   * - The lane and offset benches repeated at every corner the block simulations that the model bench also ran, about 11 CPU minutes a corner (16 with doubled wire), and a whole run took 74 minutes.
     - Sign-off benches share no files, so each bench built its own parameter set.
     - The lane's seven parameter sets are committed in kouread/model/sets/ with a digest of their inputs (``make params``), the lane and offset benches refuse a stale one, and the model bench compares its own tt set with the committed one.
   * - On the model, bytes with skews within 15 ps and offsets within 12 mV per DQ train 6 of 24 at ss_hot with doubled wire and 20 of 24 at ss_hot (``make skew-bytes``; 23 or 24 of 24 elsewhere).
     - The first VREF search takes its points from the coarse step's code and window, before deskew, so they can lie outside a skewed DQ's eye, and one clipped DQ moves every point out. A DQ can leave it with its VREF near code 62 and no strobe window (edge-index cause), or with a VREF several codes off that narrows the common strobe window, so that the final search still clips at its outermost points.
     - Not fixed. One attempt: strobe training first at the reset VREF, then the VREF search, strobe and deskew again from deskew code 0, then the final VREF search, the first search's own rules removed (7,972 cells). It trained 24 of 24 bytes at every point on the model (before the draws were rounded to 0.01, when the present sequence trained 19 of 24 at ss_hot), residual skew 1.5 to 2.0 ps median and at most 2.84 ps, and every RTL case and logic bench case passed. On the lane it moved one or two trained codes by one step at six of the seven points; at ss_cold the strobe code went from 33 to 34 and the model's margin error from 18.5 to 21.4 % against the 20 % row (hold 22.3 ps on the model against 18.4 ps on transistors; the chained run's code-0 offset there, -4.2 ps, is 2.1 ps from the lane's), so the sequence was kept out of the design. It needs the model's timing at ss_cold first. Listed in signoff/pending.

Time step and CPU
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - The lane deck at its 2 ps cap put the tt margins 0.78 ps (setup) and 0.63 ps (hold), the eye 2.9 mV and the code-0 offset 0.95 ps away from a 1 ps cap, and 0.96, 0.78 ps, 3.5 mV and 1.13 ps from a 0.5 ps cap (``make convergence``).
     - Trapezoidal integration at 2 ps adds about 0.07 ps to every fast CMOS stage. Traced edge by edge against the 1 ps run over the first burst at tt: 0.05 ps at the DQ pad, 0.08 ps at the receiver output, 1.3 ps at the sampler data pins and 2.1 ps at clk_r, so the strobe path's extra stages move the sampling edges against the data.
     - Steps of 1.19 ps inside each burst and gate_en edge (step pacer below), within 0.10 ps and 0.3 mV of the 1 ps cap at tt and 0.05 ps at ss_hot with doubled wire (doc/datasheet.rst, Time step).
   * - The lane deck at a 1 ps cap stopped at 9.86 ns at tt on "timestep too small" (trouble with vq#branch), with the default and with 0.1 mV and 1 nA Newton tolerances alike.
     - Newton failed at a time point in the idle after the first burst and every smaller step failed too; ngspice 45 with the kit's OSDI model cannot say why.
     - The 1 ps reference carries 1 Tohm from every node to ground (rshunt), which ran to the end; a run with a 0.5 ps suggested step and no shunt also ran, and the two agree within 0.003 ps. The lane deck carries the same shunt.
   * - Truncation-error control on the wires' charge (chgtol 1e-17 or 3e-17, trtol 7 to 50) with a 5 or 20 ps cap left idle nearly free, but the runs with trtol 20 to 50 stopped on "timestep too small" (tt at 15.8 ns with trtol 20, within 1 ns with 40 or 50, also with itl4=50 or gshunt), the 5 ps cap left the hold margin at ss_hot with doubled wire 0.47 ps from the 1 ps cap, and a 2 ps cap with chgtol 3e-17 gained nothing at ss_hot with doubled wire (hold 0.27 ps away) for 19 % more Newton iterations than a 2 ps cap.
     - The kit's OSDI devices report no truncation error, so only the 0.15 fF wire capacitors steer the step, and the burst edges still need about 1 ps steps.
     - Not taken. A 1.2 ps cap (64,800 Newton iterations at tt against 49,400 at 2 ps) was the converged deck until the step pacer below.
   * - A first step pacer, two sources in quadrature at 115 GHz into 1 pF inside the burst and gate_en windows with a 5 ps cap outside, was as accurate as the 1.2 ps cap (tt margins within 0.06 ps of the 1 ps cap) but took 72,800 Newton iterations at tt and 73,500 at ss_hot with doubled wire, more than the cap's 64,800 and 63,300, with 6,466 and 6,994 rejected steps.
     - The pacer's charge lay above chgtol, so its tolerance followed its own charge over the step, and the step that its truncation error allowed swung with the phase of the two sources; each swing below 0.9 of the last step rejected a point (760 rejected of 2,502 in a bench of the pacer alone).
     - Three sources 120 degrees apart at 280 GHz into 1 fF: their charge lies below chgtol, so the tolerance is constant and the step is 1.19 ps throughout each window (1 rejected point in the same bench). On the lane: 53,500 Newton iterations at tt and 53,400 at ss_hot with doubled wire (17 and 16 % fewer than the 1.2 ps cap), 23 and 14 rejected steps, margins and code-0 offset within 0.012 ps and the eye within 0.04 mV of the 1.2 ps cap.
   * - In the whole .ci/run of commit 647aea6 on 8 cores each lane point took 25.6 to 33.5 CPU minutes against the 10-minute aim, and the whole run 396 CPU minutes against 150.
     - Device evaluation is 91 % of every lane run and does not shrink with the step; the bursts need about 1,000 points a ns at the converged step, and eight runs side by side cost more CPU each than lone runs.
     - Not met after three attempts: a 2 ps cap with a quiet aggressor between bursts and Newton tolerances of 0.1 mV and 1 nA (44,400 Newton iterations at tt, 24 % less CPU, but not converged); truncation-error control with 5 to 20 ps caps (above: not robust, or 0.47 ps off); the step pacer (above: 53,500 iterations, 17 % fewer than the converged 1.2 ps cap, 8 % more than the 2 ps cap). Elsewhere the model bench now runs only the block simulations its rows use (68.8 CPU minutes against 95.7 in the whole run of commit a7952ab) and the gate and capture decks take a 2 ps cap (1.2 to 2.3 wall minutes a corner against 2.1 to 4.1); the offset and DAC step benches cost what they did (README, CPU time). Listed in signoff/pending (lane-cpu, ci-cpu).
   * - Between bursts the aggressor's predriver toggled on every bit slot with its driver off, and each PWL corner cut the step.
     - The aggressor ran on the DQ bit grid for the whole run.
     - It toggles only inside its driven windows, with the same bits there, and changes level once halfway between them.
   * - CI's run of commit 4825d8f ended SIGNOFF FAIL with the spec check failed after 5076 s; the part of its output on record shows only the verdict's last lines, not the failed item.
     - Most likely the logic bench's time-out. Run one bench at a time with ``signoff sim`` here, on a core of its own while other simulations used the rest, the logic bench took 14.8 minutes of wall time against its own 15-minute time-out, its phase sweep's 16 trainings at ss_hot with doubled wire taking 10 of them on the committed sets, so it cannot finish when it shares a core. Capture and gate at ff_hot and ff_cold, the DAC step at ff_cold and the offset bench at ss_hot met every row in the same way.
     - The logic bench's time-out is 30 minutes (signoff/kouread.toml); its cases are unchanged.

IBIS views
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The small-signal runs of the IBIS bench, each an ``alter`` of the pin bias and an ``ac``, stopped on "gmin stepping failed" at 62.5 mV at tt, and at ff_cold source stepping failed after 5.6 minutes.
     - Each ``ac`` solves its operating point from zero. Dynamic gmin stepping failed at some pin biases and recovered through true gmin or source stepping, which the runner counts as a failure, and ``noopiter`` sent every solve straight into gmin stepping.
     - The pin is swept by ``.dc`` first, and each bias gets its own ``ac`` deck with ``.nodeset`` on every node from the sweep's nearest point; Newton then converges at once (0.1 s a bias at tt, ss_hot and ff_cold).
   * - C_comp read back 0.05 fF below the value written.
     - It was written in pF with four decimals.
     - It is written in fF with two.
