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
     - Lane bench: four BL32 bursts with released strobe between them, no flush bits, every bit compared from bit 0 of the first burst to the last bit of the last (covered). cocotb case with the strobe stopped after each postamble (pending, logic not built).
   * - R2
     - high
     - A divider held in reset while the gate is closed loses the last delayed edges at long strobe codes, or makes a runt phase pulse.
     - clk_div is reset by a pulse at gate open, in the static preamble, and freezes after the 16th falling edge.
     - Capture bench (signoff bench capture) counts divider cycles against strobe cycles at every corner and flags a phase pulse under 0.9 of half its period, since duty distortion alone leaves the shortest at 0.93 (covered). Strobe-path bench through channel, receiver, gate, delay line and clock buffer at strobe codes 0 and 127 (``make strobe-path``): 16 divider cycles per burst at both codes at tt (covered at tt). The gate closing at both ends of its window, and ss_cold (pending).
   * - R3
     - high
     - The strobe path has about five more stages than the DQ path, so code 0 already samples late and bit 0 of each burst is lost.
     - dq_replica copies the gate, tap mux, interpolator and clock buffer into the DQ path, and a deskew cell at code 0 sits in the strobe path (S4).
     - Lane bench prints code0_offset_ps and bit0_edge_index at every corner, held by the project rows code0_offset and bit0_edge. Bit 0 lands on sampler_r at every corner. The offset is -4.6 ps at tt but -7.1 ps at ff_hot and -13.5 ps at ss_hot (pending).
   * - R4
     - high
     - A gate enable on the 2 ns clock grid opens in the 500 ps preamble only a quarter of the time.
     - gate_delay (4 bits, about 125 ps a step at ff) times gate_req; gate_train sets it; the gate closes itself after the 16th falling edge.
     - gate_delay in transistors in the lane, its code chosen by the lane scan (covered). cocotb phase sweep with gate training (pending, logic not built).
   * - R5
     - high
     - With fixed even and odd mux outputs the interpolator weight goes to the later tap only on odd codes, so the delay steps back at tap boundaries.
     - pi takes the tap parity on code3 and reflects its weights; each mux changes only while its input has zero weight.
     - Strobe sweep of all 128 codes (``make strobe-sweep``), failing on a step that is not positive: monotonic at tt, ss_hot wire 2 and ff_cold (covered at tt). Decode table test tests/test_strobe_decode.py (covered). Sweeps at ss_hot and ss_cold as model rows (pending, model bench not built).
   * - R6
     - high
     - Eight taps of up to 24 ps at ss give a 3 ps mean step with no room for interpolator error or doubled wire.
     - 16 taps of about 7 ps at ff and at most 13 ps at ss, loaded with MOS gates; deskew budgeted for a 2.3 ps step at ss with doubled wire.
     - Rows dqs_step, dqs_step_wire2, dqs_range, deskew_step_wire2 and deskew_range in the model bench (pending, model bench not built); block sweeps recorded in the datasheet.
   * - R7
     - high
     - The margin budget spread position errors over both sides and did not budget model placement or the DQS receiver offset.
     - Position errors count in full on one side, setup and hold each on their own side, 2 ps for model placement, 2 mV offset sigma for the shared receiver.
     - Lane at ss_hot and ss_cold, wire 1 and 2, in sign-off: setup and hold margins of 21.1 to 25.6 ps at all four points (covered). The check that setup and hold differ by at most one strobe step plus the placement budget (pending, needs the model).
   * - R8
     - high
     - The PRBS7 eye at the pad is wider than the DAC span, so a VREF search at the eye centre passes every code and cancels no offset.
     - vref_train searches at the two quarter points of the eye and averages; a pass range touching code 0 or 63 reports a clipped cause.
     - Offset bench, model test with a 170 mV eye and logic clipped-eye case (all pending, not built).
   * - R9
     - medium
     - An offset bench waiting 20 ns a code took over 100 CPU hours.
     - Two .dc runs a seed around a model search; block sweeps step codes inside one transient; a CPU table for every run.
     - Block sweeps step codes inside one transient (covered); offset bench (pending, not built).
   * - R10
     - medium
     - The model margin included jitter that the silent transistor lane lacks, an 18 to 23 % error against a 20 % row.
     - The model is compared with jitter and noise off on the same bits and codes.
     - model_agreement row (pending, model not built).
   * - S1
     - high
     - Gate training that accepts openings in the idle time centres the gate before the preamble, where later noise is counted as edges.
     - gate_train sets the opening from the late edge of the passing window, half a preamble before it.
     - Logic case with a toggling idle strobe (pending, logic not built). The lane scan places gate_en in the middle of the preamble from the measured arrival (covered).
   * - S2
     - high
     - A short count leaves the gate open, so the next burst gets no open pulse and its first edge closes the gate.
     - dqs_gate and clk_div take a rst that closes the gate and freezes the divider; it is asserted at power-up and between bursts.
     - Gate bench and capture bench with rst at power-up and between bursts (covered at tt); lane drives rst the same way (covered). Logic case with a short count (pending, logic not built).
   * - S3
     - medium
     - A self-synchronising PRBS7 checker reports no error on a DQ stuck at zero, and a VREF search then runs to code 63.
     - prbs_check counts seven zeros in a row as an error, since PRBS7 never holds them.
     - Logic case with one DQ stuck at zero after word alignment (pending, logic not built).
   * - S4
     - high
     - The deskew cell's code-0 delay was only in the DQ path, leaving 35 to 65 ps of offset at strobe code 0.
     - A deskew cell at code 0 sits in the strobe path between the receiver and the gate.
     - Lane bench prints code0_offset_ps at every corner (covered). The offset still misses 5 ps at ff_hot and ss_hot for another cause, listed under R3.
