Design review
=============

The plan was read against the specification before any circuit was drawn, and each finding below was worked through with numbers from the plan and the ASAP7 model cards. A second reading added S1 to S4. The table gives the failing case, its severity, the fix that is now in the design, and the test or run that covers it with its status. A row stays pending until the named test or run exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by (status)
   * - R1
     - high
     - The last word of every burst needed strobe edges after the postamble, which never come.
     - Each 8-bit word is handed over by wstb, made from the strobe edge that completes it; the widening to 32 bits is on the clk side.
     - Lane bench: four BL32 bursts with released strobe between them, no flush bits, every bit compared from bit 0 of the first burst to the last bit of the last, and rd_data through the RTL's FIFO, widening and alignment (covered). cocotb case r1_last_word_without_strobe (covered).
   * - R2
     - high
     - A divider held in reset while the gate is closed loses the last delayed edges at long strobe codes, or makes a runt phase pulse.
     - clk_div is reset by a pulse at gate open, in the static preamble, and freezes after the 16th falling edge.
     - Capture bench (signoff bench capture) counts divider cycles against strobe cycles at every corner and flags a phase pulse under 0.9 of half its period, since duty distortion alone leaves the shortest at 0.93 (covered). Strobe-path bench through channel, receiver, gate, delay line and clock buffer at strobe codes 0 and 127 (``make strobe-path``): 16 divider cycles per burst at both codes at tt (covered at tt). The gate closing at both ends of its window, and ss_cold (pending).
   * - R3
     - high
     - The strobe path has about five more stages than the DQ path, so code 0 already samples late and bit 0 of each burst is lost.
     - dq_replica copies the gate, tap mux, interpolator and clock buffer into the DQ path, and a deskew cell at code 0 sits in the strobe path (S4).
     - Lane bench prints code0_offset_ps and bit0_edge_index at every corner, held by the project rows code0_offset and bit0_edge. Bit 0 lands on sampler_r at every corner on the RTL's codes. The offset misses its row at ss_hot (pending after three attempts, L3).
   * - R4
     - high
     - A gate enable on the 2 ns clock grid opens in the 500 ps preamble only a quarter of the time.
     - gate_delay (4 bits, about 125 ps a step at ff) times gate_req; gate_train sets it; the gate closes itself after the 16th falling edge.
     - gate_delay in transistors in the lane, its code and the gate_req times from the RTL trained on the model (covered). cocotb case r4_t1_phase_sweep_ss_hot_wire2: gate training at 16 round-trip phases over 2 ns with the ss_hot wire 2 gate table (covered).
   * - R5
     - high
     - With fixed even and odd mux outputs the interpolator weight goes to the later tap only on odd codes, so the delay steps back at tap boundaries.
     - pi takes the tap parity on code3 and reflects its weights; each mux changes only while its input has zero weight.
     - Model bench rows dqs_step and dqs_monotonic on the 128-code sweep at ss_hot and ss_cold, wire 1 and 2 (covered). Decode table test tests/test_strobe_decode.py (covered).
   * - R6
     - high
     - Eight taps of up to 24 ps at ss give a 3 ps mean step with no room for interpolator error or doubled wire.
     - 16 taps of about 7 ps at ff and at most 13 ps at ss, loaded with MOS gates; deskew budgeted for a 2.3 ps step at ss with doubled wire.
     - Model bench rows dqs_step, dqs_step_wire2, dqs_range, dqs_range_wire2, deskew_step, deskew_step_wire2, deskew_range and deskew_range_wire2 at their corners (covered).
   * - R7
     - high
     - The margin budget spread position errors over both sides and did not budget model placement or the DQS receiver offset.
     - Position errors count in full on one side, setup and hold each on their own side, 2 ps for model placement, 2 mV offset sigma for the shared receiver.
     - Lane at ss_hot and ss_cold, wire 1 and 2, in sign-off, on the RTL's codes (covered). The check that setup and hold differ by at most one strobe step plus the placement budget (pending).
   * - R8
     - high
     - The PRBS7 eye at the pad is wider than the DAC span, so a VREF search at the eye centre passes every code and cancels no offset.
     - vref_train searches away from the strobe centre on each side, moving outward while a pass range touches code 0 or 63 (in the first search, 63 only when the passes run unbroken up to it), keeps each DQ's run of passes around its own code, and averages the middles; a range still clipped at the outermost points reports the clipped cause.
     - Model test with a 170 mV eye and ±12 mV offset, tests/test_model_training.py (covered). cocotb case r8_clipped_eye_cause, RTL cases stray_vref_pass_ignored and vref_clipped_at_63_fails (covered). Offset bench (signoff bench offset, 32 seeds at each corner): every seed trains and the residual after training is at most 2.64 mV (run).
   * - R9
     - medium
     - An offset bench waiting 20 ns a code took over 100 CPU hours.
     - Two .dc runs a seed around a model search; block sweeps step codes inside one transient; a CPU table for every run.
     - Block sweeps step codes inside one transient (covered). The offset bench reads each trip from ramps both ways in two transient sessions a seed, since .dc does not converge through the latch's fold with the DAC on vref; its model reads the corner's committed parameter set, and one chained run gives the strobe's slope (run).
   * - R10
     - medium
     - The model margin included jitter that the silent transistor lane lacks, an 18 to 23 % error against a 20 % row.
     - The model is compared with jitter and noise off on the same bits and codes.
     - model_agreement row at every corner, and the jitter test in tests/test_model_jitter.py (covered).
   * - S1
     - high
     - Gate training that accepts openings in the idle time centres the gate before the preamble, where later noise is counted as edges.
     - gate_train sets the opening from the late edge of the passing window, half a preamble before it.
     - cocotb case s1_t3_toggling_idle_gate_in_preamble at the ss_hot wire 2 gate table (covered).
   * - S2
     - high
     - A short count leaves the gate open, so the next burst gets no open pulse and its first edge closes the gate.
     - The falling gate_en closes dqs_gate and freezes clk_div after every read, so a short count never leaves the gate open; rst serves bring-up only (T1).
     - Gate bench rows gate_short_burst, gate_clear and gate_after_clear, and capture bench rows capture_short_burst and capture_freeze, at every corner (covered). cocotb case s2_short_count_dropped (covered).
   * - S3
     - medium
     - A self-synchronising PRBS7 checker reports no error on a DQ stuck at zero, and a VREF search then runs to code 63.
     - prbs_check counts seven zeros in a row as an error, since PRBS7 never holds them.
     - cocotb cases s3_stuck_after_alignment_named and s3_stuck_in_prbs_check_counted (covered).
   * - S4
     - high
     - The deskew cell's code-0 delay was only in the DQ path, leaving 35 to 65 ps of offset at strobe code 0.
     - A deskew cell at code 0 sits in the strobe path between the receiver and the gate.
     - Lane bench prints code0_offset_ps at every corner (covered). The offset still misses 5 ps at ss_hot for another cause, listed under R3.

Review of the first lane
------------------------

The first lane, its netlists, benches, lane script and recorded figures were read as at a design review. The findings L1 to L9 follow.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by (status)
   * - L1
     - high
     - The lane subtracted one sampler setup and hold, taken at tt and ss_cold only, at every corner, while the capture chain (sampler and demux) fails earlier.
     - Setup and hold are those of the capture chain, the word at the demux output going wrong, measured at the lane's own corner by a block simulation.
     - The capture sweep of the block simulations puts them in each corner's committed parameter set, and the lane subtracts its own corner's figures (covered). ``make margin-scan`` at ss_hot moves the trained strobe code by each printed margin and one step beyond (run, recorded in the datasheet): errors begin one step past the setup margin, as it says, but not one or two steps past the hold margin, which is pessimistic (listed in signoff/pending).
   * - L2
     - high
     - dq_replica, deskew, dqs_gate and gate_delay were written by a schematic writer.
     - All four are hand-written cells, a repeated stage as a small subcircuit in the same file, and the writer is gone.
     - tests/test_replica.py holds dq_replica's devices and fins equal to the strobe-path stages it copies (covered).
   * - L3
     - medium
     - The DQ and DQS receivers drive different loads in a different order, a second cause of the code-0 offset at ss_hot.
     - Both paths present the same loads in the same order from the receiver to the sampler pins.
     - The strobe path's order for the DQ path (receiver, deskew, replica, samplers, the replica's outputs carrying the clock buffer's loads) was built, and benches/replica_tb.sp drove each path from its own receiver at ss_hot and ff_hot: the stages after the receivers agreed within 1 ps, and the rest of the offset is the DQ receiver's lower overdrive. It was taken out because the model's margin error at ss_cold rose past its 20 % row (L3 and code0_offset pending).
   * - L4
     - medium
     - q, fw and wstb carried no load, and the words were read at the exact wstb crossing.
     - q, fw and wstb carry the FIFO flops' pin capacitance from the kit's Liberty (cells/fifo_load.sp), and each bit's setup and hold at wstb is measured against the flop's Liberty figures.
     - Capture bench rows capture_q_setup, capture_q_hold, capture_fw_setup and capture_fw_hold, and lane rows lane_q_setup, lane_q_hold, lane_fw_setup and lane_fw_hold at every corner (covered).
   * - L5
     - medium
     - Energy was averaged over windows timed at the DRAM, while the slice lags by about 330 ps.
     - Windows follow each burst through the slice to its last word strobe.
     - Energy at tt from the lane bench, and a measurement test in tests/test_lane.py that a window shifted by the path delay changes the figure (covered).
   * - L6
     - medium
     - The VREF DAC had never been stepped with the receiver on vref.
     - Step the DAC with the receiver attached at ss_cold, to settle to half a step in 20 ns.
     - benches/dac_step_tb.sp, signoff bench dac_step, row dac_settle at ss_hot, ss_cold and ff_cold (covered). The first run missed at every corner, so the pass tree went to 6 fins and the decoupling to 200 fF.
   * - L7
     - medium
     - The receiver bench's added jitter could come out negative.
     - Added jitter is the spread of the receiver's crossing delays over a PRBS7 period, which cannot be negative.
     - ``python3 -m kouread.rx_check`` at every corner, and tests/test_rx_check.py with a known answer and a negative case (covered). The figure misses its 5 ps block budget (listed in signoff/pending).
   * - L8
     - medium
     - The lane deck was composed as text inside the lane script.
     - benches/lane.sp is a plain deck that includes the stimulus and code files the script writes beside it.
     - The lane bench runs that deck, and ``make lane`` prints its path (covered).
   * - L9
     - medium
     - The DQS receiver's mismatch offset, at least 2.8 mV sigma, was budgeted at 2 mV, and a one-way .dc can miss the trip point of its cross-coupled pair.
     - Budget it, or size the receiver down to 2 mV.
     - Offset bench over 32 seeds at each corner, trips read both ways: the DQS offset is 4.3 to 5.6 mV sigma and its duty error 1.8 to 4.7 ps at 3 sigma against the 1.6 ps budget (row dqs_duty_mismatch, listed in signoff/pending).

Review of the revised plan
--------------------------

The plan revised for the logic, the model, the word handover and the CPU table was read against the specification and the first lane's figures. The findings T1 to T4 follow.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by (status)
   * - T1
     - high
     - A 2 ns phy_rst on the clk grid between bursts has no valid placement at about 30% of round-trip phases, and none at all at long gate codes at ss_hot with doubled wire.
     - gate_req is held two clk cycles, and the falling gate_en, through the same gate_delay, clears dqs_gate and freezes clk_div. phy_rst serves bring-up and recovery only, and the lane drives gate_req and phy_rst at the RTL's times.
     - Gate bench row gate_clear at every corner and capture bench row capture_freeze (covered). cocotb case r4_t1_phase_sweep_ss_hot_wire2 (covered).
   * - T2
     - high
     - Without a burst start in the FIFO, a three-word burst frames every later burst across two reads.
     - clk_div flags the first word (fw) beside q, FIFO entries are 65 bits, rd_widen starts a burst only on fw and drops an incomplete one, and a rotation of 8 or more is a framing cause.
     - Capture bench row capture_fw at every corner, and cocotb case t2_three_word_burst_framing (covered).
   * - T3
     - high
     - With a toggling idle, a late gate still counts four words, so the late edge is found 250 to 375 ps late.
     - A gate setting passes only when its flagged burst gives four words carrying the training character in order.
     - cocotb case s1_t3_toggling_idle_gate_in_preamble at the ss_hot wire 2 gate table (covered).
   * - T4
     - high
     - The CPU table left out the 128-code strobe sweep, which both benches would have run.
     - The full sweeps run only in the model bench at the four slow points, a 31-code table serves elsewhere, and every bench's CPU time is recorded.
     - One whole sign-off run on 8 cores with the CPU of every bench recorded in the README (run, 72.5 minutes against the 45-minute limit, pending).

Review of the trained lane at every corner
------------------------------------------

The landed lane, logic and model were read at every lane point from a clean-clone sign-off run, with the netlists alongside. The findings V1 to V8 follow.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by (status)
   * - V1
     - high
     - close comes back through the delay line, interpolator, clock buffer and divider 212 to 448 ps after the 16th falling edge, while the postamble lasts 125 ps. At ss_cold the idle pad differential rings through the DQS receiver's threshold and the open gate passes a rise and a fall that reach clk_r 14 ps before the burst's last word strobe.
     - A defined idle strobe and a gate shut inside the postamble, with the close latency taken into the model from block simulations.
     - Gate and capture benches with close from the real clk_div loop and the DQS receiver at +3 and -3 sigma; the lane's dqs_g edges after each postamble (pending).
   * - V2
     - medium
     - One 4-fin diode biases the byte's nine receivers, while the benches load ibias with two receivers or with the first-cut receiver's fins and current.
     - Every bench loads ibias with the byte's other receivers as they are, decoupled at the receivers if eight DQ switching together move the DQS receiver's delay by more than 1 ps.
     - Bench bias (python3 -m kouread.bias_check) with the nine receivers on the bias spine and the eight DQ inputs switching together against a quiet run: the DQS receiver's delay moves by 0.11 ps at ss_hot and 0.13 ps at ff_cold (0.25 ps at ss_cold), under the 1 ps of project row bias_coupling, so no decoupling was added. Every bench that holds a receiver now loads ibias with the byte's other receivers' tails (cells/bias_line.sp), the lane included (covered).
   * - V3
     - high
     - clk_r, clk_f and the divider phases span the byte but carry the wire of a local net; 20 fF lumped on each broke the capture chain at ss_hot with doubled wire.
     - A byte floorplan gives each byte-spanning net a distributed RC, the drivers are sized into it and the far slice's skew enters the model's placement.
     - doc/floorplan.rst places the ten pads at 25 um and routes clk_r and clk_f as a trunk to the middle of each half with an inverting repeater there and a tee to the slices, the six phases on the same tree, DQ0's word, fw and wstb to the logic and the bias spine, each as distributed RC whose capacitance doubles at wire 2. The lane at its seven points (on the circuits of commit 2468683) carries every route with its slice at DQ0 and prints DQ0's clock 0.17 to 0.64 ps behind DQ1's, with 10 to 90 percent edges of 6.4 to 26.1 ps; the chained run carries the same lag into the model, which moves DQ1, DQ2, DQ5 and DQ6 by it (covered).
   * - V4
     - high
     - The lane's margins moved 1 to 2 ps when the deck's maximum step went from 2 to 3 or 4 ps, and a 1 ps rerun moved the tt margins by -0.78 and +0.60 ps and the eye by -2.8 mV.
     - A convergence study of the lane deck chose its step: 1.19 ps inside each burst and gate_en edge, held by a step pacer, and a 5 ps cap between them, with Newton tolerances of 0.1 mV and 1 nA, within 0.10 ps and 0.3 mV of a 1 ps reference at tt and within 0.05 ps at ss_hot with doubled wire. The chained run keeps its 2 ps cap (code-0 offset within 0.3 ps of 1 ps), the full strobe and deskew sweeps take 2 ps (steps within 0.07 ps), the tables keep 1 ps.
     - ``make convergence`` (lane at tt and at ss_hot with doubled wire, chained run at tt, sweeps at ss_hot), tables in doc/datasheet.rst (covered).
   * - V5
     - high
     - The whole .ci/run took 298 CPU minutes on 8 cores before the flow, IBIS and faults, while a 2-core machine can run 220 inside CI's limit.
     - Idle between the lane's bursts runs at a 5 ps cap and costs no aggressor edges, the model bench runs only the block simulations that its rows use at each point, the offset bench takes the strobe slope from the committed set, and the block, gate, capture, DAC step and offset decks take looser Newton tolerances and, where their figures allow, a 2 ps cap.
     - One clean-clone .ci/run with every bench's CPU minutes in the README (run of commit 647aea6: 396 CPU minutes in all and 25.6 to 33.5 a lane point on 8 cores, against 150 and 10; the converged lane costs 8 % more Newton iterations than the 2 ps one, so both are missed and listed in signoff/pending, lane-cpu and ci-cpu). With the stock flow added, the run of commit 01ec713 took 382.7 CPU minutes, 117.1 of them the flow (flow-cpu), and 19.2 to 20.8 a lane point on the same deck.
   * - V6
     - high
     - Training fails skewed bytes at the slow corners (6 of 24 at ss_hot with doubled wire), the margins are off-centre at the cold corners, and the model gives the DQ receiver one delay for both edge directions.
     - The model takes the receiver's rising, falling and data-dependent delays from block simulations, then a sequence that trains skewed bytes goes in.
     - model_agreement with doubled wire, the balance check of R7 as a project row and skewed bytes at ss_hot with doubled wire (pending).
   * - V7
     - high
     - The DQS receiver's mismatch offset gives 4.74 ps of duty error at 3 sigma at ss_hot against 1.6 ps, and through the whole chain 5.8 ps either way; a -3 sigma byte at the slow corner does not train.
     - A duty trim in the strobe path, trained by the logic, and the offset bench's duty figure taken through the receiver.
     - dqs_duty_mismatch with the trim trained on the model, and the lane at ss_hot with doubled wire at +3 and -3 sigma (pending).
   * - V8
     - medium
     - The logic bench read parameter files written before two receiver redesigns, the sets' digest listed its inputs by hand and missed kouread/deskew_sweep.py, capture_check wrote 0.0 for a margin it could not measure, and the strobe sweep's measurement had no test.
     - The logic bench reads the committed sets after their digest check, the digest follows the imports of the block simulations, an unmeasured margin is left out, and the sweep's measurement is a function.
     - tests/test_sets.py (a changed imported module refuses the set), tests/test_logic_cases.py (the bench reads the committed sets and refuses a stale one), tests/test_capture_check.py (flat q leaves its figures out; the NaN case demands its error), tests/test_strobe_sweep.py (known answers) (covered).

Review of the flow, the views and the plan for a real byte
----------------------------------------------------------

The flow's constraints and netlist were read against the RTL and timed again after the stock synthesis, the IBIS file and the AMI model were built and loaded again, and the plan for the byte's shared nets, the strobe path and skewed bytes was worked through with the figures of a clean-clone sign-off run. The findings W1 to W9 follow.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by (status)
   * - W1
     - high
     - An idle offset on the DQS receiver, switched on while the gate is closed, does not mend V1 alone. close still comes from clk_div 212 to 448 ps after the 16th falling edge and the postamble ends at 125 ps, so the gate stays open on an undefined receiver for 87 to 323 ps. The ss_cold glitch of V1 (receiver flip near 290 ps, close at 328 ps) falls inside that gap.
     - close is counted at the gate's own input and reaches the gate inside the postamble at every corner, with doubled wire and at the crossed corners. An idle offset, if kept, is switched on by that count.
     - Gate and capture benches with close from the real clk_div loop and the DQS receiver at +3 and -3 sigma, and the lane's dqs_g edges after each postamble, as for V1 (pending).
   * - W2
     - high
     - The slow-corner budget does not close for a real byte. The capture chain takes 9.44 ps of setup and 10.78 ps of hold at ss_hot with doubled wire (6.00 and 6.69 ps at ss_cold with doubled wire) against 4 ps, and the nominal byte's lane keeps 13.0 ps of hold there. A real byte adds one deskew step (2.8 ps) and the trimmed duty error (1.6 ps), which leaves 8.6 ps against 12.5, and the far slice's later clock edge is in no budget line. The +15 mV DQS lane of V7 gave 9.2 ps and a bit error.
     - The capture chain meets 4 ps of setup and 4 ps of hold at every lane point with the byte's route and the far slice's clock edge, and the budget gets a far-slice line. The nominal byte's lane keeps at least 18.75 ps (0.3 UI) on each side at every point, which leaves a real byte 12.5 ps after the deskew step, the trimmed duty error and about 1 ps of far-slice skew. A capture sweep with the sampler at SLVT and twice the fins in its input pair, latch and tail gave 8.36 ps of setup and -3.18 ps of hold at ss_hot with doubled wire, an aperture of 5.2 ps against 20.2 that has yet to be centred.
     - The sampler is SLVT with a local clock buffer, a 16-fin tail, an 8-fin pair, a 6-fin latch, a wide-input SR latch and a q buffer, and the clock tree's drivers, repeaters and the divider's phase drivers are sized into the routes. The capture sweep on the byte's routes gives setup of 1.23 to 2.86 ps and hold of -1.67 to 0.02 ps at the seven lane points (make params), against 4 ps, and the lane (on the circuits of commit 2468683) keeps margins of 25.96 to 29.46 ps (setup) and 20.75 to 25.31 ps (hold), against the 18.75 ps of project rows margin_setup_byte and margin_hold_byte (run). The +3 and -3 sigma DQS lanes of V7 come with the duty trim (pending).
   * - W3
     - medium
     - R7's balance check is twice too tight. A strobe placed e off centre moves setup by +e and hold by -e, so the margins differ by 2e, and quantisation alone puts e near one strobe step. The check would fail at ss_cold (3.7 against 3.5 ps) and ff_cold (3.3 against about 3.0 ps) as well as at ss_cold with doubled wire (8.8 against 3.6 ps).
     - The setup and hold margins may differ, either way, by at most twice the sum of the largest strobe step and the 2 ps placement budget.
     - A project row at every lane point, which ss_cold with doubled wire still misses at 8.8 against 7.2 ps (pending).
   * - W4
     - medium
     - The stock flow's synthesis gives 11,048 cells against the 10,000 limit before the duty trim's training goes in. Of these, 800 are BUFx2 from its area script and 542 are inverters on the outputs of the kit's one resettable flop. Flops dominate, 520 in the FIFO entries and 256 in rd_widen, followed by word_align's 256-bit rotation and eight 32-bit comparators and the eight PRBS checkers.
     - The RTL is made smaller and judged on the stock flow's count. Registers written before use lose their reset, settings and codes are held inverted in the resettable flop, the rotation acts on the two words read each clk cycle ahead of the burst registers, the FIFO pair is read through a one-hot select, and the data path's AND-ORs are placed as one kit cell a bit in the flow, each checked against its RTL module. The word comparator and the PRBS checker stay one a DQ, because every trial judges the eight DQ at once and one shared checker would take a trial for each DQ.
     - Flow bench row logic_cells on the stock flow's own count (9,069 cells in the run of commit d3b3f4c), and the logic bench's figure training_us, the training time of the nominal case, unchanged at 43.5 us (covered).
   * - W5
     - medium
     - Every measured clean-clone run exceeds the plan's CPU table of 217 minutes (260.7, 382.7 and 532.9 CPU minutes), and the next work adds the +3 and -3 sigma gate and capture runs at every corner (about 30 CPU minutes), trim training in the offset bench and a bytes bench. On a 2-core machine CI's 120 minutes hold about 220 CPU minutes.
     - The CPU table is restated from measured figures, and each piece of work states its CPU allowance. The flow, the largest bench at 77.6 to 158 CPU minutes (63 of them in the detailed router's five passes), shrinks with the smaller logic of W4 and its pin placement.
     - The README's CPU table per bench from the clean-clone .ci/run of commit d3b3f4c: 233.3 CPU minutes in all against 220, the flow 50.3 against 40 after the smaller logic, its pin edges, cell padding and lighter M2 (doc/failures.rst). Both stay in signoff/pending (ci-cpu, flow-cpu) (run).
   * - W6
     - high
     - The flow's FIFO flops were not the flops that the lane times. The stock synthesis mapped all 1,111 plain flops, the 520 FIFO entry bits among them, onto DFFHQx4_ASAP7_75t_R, while the lane loads q and fw with DFFHQNx1_ASAP7_75t_R and takes their margins against that cell's setup and hold, and the SDC's q and fw input delays come from those margins. With ideal clocks at the slow corner the path from fw to an entry's bit 64 had 0.0 ps of slack. The capture bench's figures at ss_cold_hv (q 31.01 ps, fw 12.25 ps) lay 4.5 and 6.55 ps below the SDC's, and wstb was timed as an ideal 500 ps clock despite the DQS receiver's duty error and jitter.
     - The flow maps the FIFO entries onto DFFHQNx1, the cell that the lane loads q and fw with (flow/fifo_entry_asap7.sv). The SDC takes its q and fw figures from the worst of the lane and capture benches over every corner that ran, the crossed corners included, and gives wstb a clock uncertainty from the DQS receiver's measured duty error and jitter.
     - Flow bench project row fifo_flop_cell (figure flow.fifo_other_cells: 0 of 520 entry flops), the SDC's q, fw and wstb figures with their runs named, and slack closed at both corners with 22.2 ps of wstb uncertainty (covered).
   * - W7
     - medium
     - The SDC's 10-cycle multicycle on the codes held only at the reset value of TRIAL.settle, while the register took any value. With settle written to 5 the first read came 10 ns after a code change, the DAC needs 15.9 ns at ss_hot, and STA still passed.
     - A write of TRIAL.settle below 10 holds the floor and reads back 10, the count that the SDC's multicycle on the codes assumes.
     - Logic bench case w7_settle_floor, which fails on the logic without the floor (covered).
   * - W8
     - medium
     - The IBIS-AMI comparison cannot fail. The AMI model and the link model take the same pad and crosstalk pulses, bits and threshold, and the AMI CTLE is a fit of the link model's own CTLE step, so the 0.004 to 0.26 % difference measures the fit. Broken receivers all pass the 20 % row: no CTLE gives 4.0 to 14.6 %, a CTLE without peaking 6.8 to 16.7 %, another corner's column at most 2.5 % and every pole and zero at half frequency 2.5 to 11.1 %. The model is the CTLE alone, without the receiver's jitter (8.5 to 12.2 ps measured), duty error, sensitivity or the forwarded clock.
     - The AMI model carries the receiver's measured duty error, jitter and sensitivity in the reserved Rx parameters, and its eye is also compared with the transistor lane's eye at the sampler input at the same corner. A test shows that the comparison fails a model without its CTLE and a model with another corner's column.
     - Bench ibis prints the AMI eye against the transistor eye, and pytest cases run the broken models (pending).
   * - W9
     - medium
     - The IBIS file would draw warnings and mislead a board team. C_comp's min and max columns follow corner order, so min holds the largest values (ss_hot, 241.5 and 293.5 fF) where IBIS wants the smallest. Vinl and Vinh are fixed at 117 and 133 mV for both models and every column, while the trained VREF follows VDDQ over 60 to 190 mV, and the file has no [Receiver Thresholds]. The I-V figure equals the table-thinning target by construction (a target of 8 % gives 4.9 % and passes).
     - C_comp min and max are ordered by value with the corners named in [Notes], and [Receiver Thresholds] gives Vth at the trained VREF with its range and Reference_supply. The I-V tables and C_comp are also judged in a transient, with the IBIS model as table sources and C_comp in ngspice against the transistor pin under the DRAM driver through the channel.
     - The ibis bench prints the transient's pin-voltage difference, and pytest reads back C_comp's order and the thresholds (pending).
