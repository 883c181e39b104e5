Read logic: registers and training
==================================

read_logic (rtl/read_logic.sv) takes the 8-bit words that the demux hands over on the word strobe, builds one 32-bit word a DQ for each burst, aligns it and passes it to the controller on rd_data. It also trains the lane: the gate timing, VREF of each DQ, the strobe code and each DQ's deskew. Training uses the reads that the controller issues, so the logic has no read-request output. This guide gives what you need to drive it from a controller or a testbench.

Data path
---------

Each word strobe (a rising edge of wstb) writes q and fw into an 8-entry FIFO of 65-bit entries. Only the entry being written is clocked, through a clock gate whose enable comes straight from a one-hot copy of the write pointer, and the 4-bit Gray write pointer is the only control signal that crosses into clk, through two flops. The clk side reads the two entries of an aligned pair each cycle, so it takes up to two words a cycle and keeps up with a read every 3 cycles.

A burst starts at a word with fw high. When its fourth word has been placed, rd_valid is high for one cycle and rd_data holds the burst, DQ i at rd_data[32*i +: 32] with bit 0 first in time. rd_data is zero in every other cycle. A burst that gets a new fw before its fourth word, or no further word within 5 clk cycles, is dropped and counted in DROPS. rd_valid rises 3 to 4 clk cycles after the fourth word strobe.

Each DQ has a rotation r from 0 to 7 (register ROTATION). Bit k of the DQ's rd_data word is received bit (k + r) mod 32. Training sets r to 0 on every DQ that passes, since any other value means that bit 0 of the burst was not taken by the first rising strobe edge.

Clocks and reset
----------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - What the flow must know
   * - clk, wstb
     - Unrelated clocks. The paths between them are rd_fifo's wr_gray into wr_gray_meta, which takes a max delay of one wstb period, and the entries into the clk registers that read them, which take two clk periods; neither has a hold relation (flow/read_logic.sdc).
   * - gated_reg
     - A clock gate (rtl/clock_gate.sv) in front of a register: a latch and an AND in simulation, the kit's integrated clock gate ICGx1_ASAP7_75t_R in the flow (flow/clock_gate_asap7.sv), so that the latch and the AND share one clock pin. Eight are clocked by wstb (the FIFO entries) and 23 by clk (the four words of a burst, the first and last passing code of each of the nine lanes of sweep_track, and its register of 2-bit run counts).
   * - rst_n
     - Asserts asynchronously. The clk side is released through two flops. The write pointer on the wstb side is reset by rst_n directly, so you must release rst_n while no burst is arriving.
   * - phy_rst
     - High while in reset and for about 18 cycles after, for 17 cycles at the start of training, and while CTRL.phy_rst is 1. Never pulsed between bursts.

Register access
---------------

Addresses are byte addresses from 0x00 to 0x3C. Bits 1:0 of reg_addr are ignored, and addresses from 0x40 up read as zero and ignore writes. A write takes effect at the rising clk edge where reg_wr is high. reg_rdata shows the addressed register in the same cycle as reg_rd, so you sample it at the next rising edge; it is zero while reg_rd is low. Writes to the code registers (GATE to ROTATION) override the trained values at once, and training overwrites them again if it runs later, so write them only while STATUS.busy is 0.

.. list-table:: Register map
   :header-rows: 1
   :widths: 8 14 8 70

   * - Address
     - Name
     - Access
     - Contents
   * - 0x00
     - CTRL
     - RW
     - Start, PHY reset, termination, gating of every read
   * - 0x04
     - STATUS
     - RO
     - Busy, done, failed, pattern wanted, step, cause, failing DQ, clipped DQ
   * - 0x08
     - GATE
     - RW
     - gate_code and coarse cycle, with the measured period and back-off
   * - 0x0C
     - STROBE
     - RW
     - strobe_code, with the eye window and the VREF search offset
   * - 0x10, 0x14
     - VREF_A, VREF_B
     - RW
     - vref_code of DQ 0 to 3 and DQ 4 to 7, one byte each
   * - 0x18, 0x1C
     - DESKEW_A, DESKEW_B
     - RW
     - deskew_code of DQ 0 to 3 and DQ 4 to 7, one byte each
   * - 0x20
     - ROTATION
     - RW
     - Rotation of each DQ, 4 bits each
   * - 0x24
     - CHARACTER
     - RW
     - Training character
   * - 0x28
     - ERRORS
     - RO, write clears
     - PRBS error words of each DQ, 4 bits each
   * - 0x2C
     - DROPS
     - RO, write clears
     - Dropped bursts
   * - 0x30
     - TIMEOUT
     - WO
     - Step time-outs
   * - 0x34
     - TRIAL
     - RW
     - Settle, drain and reads of a trial
   * - 0x38
     - SWEEP
     - WO
     - Starting codes and the coarse range of gate training
   * - 0x3C
     - PRBS
     - WO
     - Wait and length of the PRBS check

Write-only registers read as zero.

.. list-table:: Fields
   :header-rows: 1
   :widths: 12 9 16 12 51

   * - Register
     - Bits
     - Field
     - Reset
     - Meaning
   * - CTRL
     - 0
     - start
     - 0
     - Write 1 to start training. Reads as 0.
   * - CTRL
     - 1
     - phy_rst
     - 0
     - Holds phy_rst high while 1, for recovery.
   * - CTRL
     - 2
     - odt_on
     - 0
     - Drives odt_en. Training sets it.
   * - CTRL
     - 3
     - read_on
     - 0
     - Every rd_cmd gets a gate_req at the GATE setting. Training clears it at start and sets it when it passes.
   * - STATUS
     - 0
     - busy
     - 0
     - Training runs.
   * - STATUS
     - 1
     - done
     - 0
     - Training passed. Also on the train_done pin.
   * - STATUS
     - 2
     - fail
     - 0
     - Training failed. Also on the train_fail pin.
   * - STATUS
     - 3
     - pattern
     - 0
     - 0: the DRAM sends the training character. 1: it sends PRBS7.
   * - STATUS
     - 7:4
     - step
     - 0
     - Step of the sequence (table of steps below).
   * - STATUS
     - 11:8
     - cause
     - 0
     - Failure cause (table of causes below). Also on the fail_cause pins.
   * - STATUS
     - 15:12
     - failed step
     - 0
     - Step that failed.
   * - STATUS
     - 23:16
     - DQ failed
     - 0
     - DQ named by the cause, one bit a DQ. Zero for causes of the whole byte.
   * - STATUS
     - 31:24
     - clipped
     - 0
     - DQ whose VREF pass range touched code 0 or 63 at the points of the latest VREF search.
   * - GATE
     - 3:0
     - code
     - 0
     - gate_code.
   * - GATE
     - 7:4
     - coarse
     - 0
     - gate_req rises this many clk cycles after the edge that samples rd_cmd.
   * - GATE
     - 11:8
     - period
     - 0
     - gate_delay codes in one clk period, as gate training measured it. 0 when not measured.
   * - GATE
     - 15:12
     - back-off
     - 0
     - Codes between the late edge and the setting.
   * - STROBE
     - 6:0
     - code
     - 36
     - strobe_code.
   * - STROBE
     - 15:8
     - window
     - 0
     - Width of the eye in strobe codes, from the coarse strobe step and then from the strobe step.
   * - STROBE
     - 22:16
     - offset
     - 0
     - Offset of the points of the latest VREF search from the strobe centre, in strobe codes.
   * - VREF_A, VREF_B
     - 8i+5:8i
     - DQ i, i+4
     - 31
     - vref_code of the DQ.
   * - DESKEW_A, DESKEW_B
     - 8i+4:8i
     - DQ i, i+4
     - 0
     - deskew_code of the DQ.
   * - ROTATION
     - 4i+2:4i
     - DQ i
     - 0
     - Rotation of the DQ.
   * - CHARACTER
     - 31:0
     - character
     - 0x526EB523
     - Burst pattern of training reads, bit 0 first in time.
   * - ERRORS
     - 4i+3:4i
     - DQ i
     - 0
     - Burst words of the DQ with a PRBS7 error, up to 15.
   * - DROPS
     - 7:0
     - drops
     - 0
     - Bursts dropped since training started, up to 255.
   * - TIMEOUT
     - 3:0
     - gate
     - 6
     - Time-out of a step is 2^(field + 8) clk cycles, fields above 11 counting as 11.
   * - TIMEOUT
     - 7:4
     - coarse strobe
     - 4
     -
   * - TIMEOUT
     - 11:8
     - alignment
     - 4
     -
   * - TIMEOUT
     - 15:12
     - VREF
     - 8
     - Applies to each of the two VREF searches.
   * - TIMEOUT
     - 19:16
     - strobe
     - 7
     -
   * - TIMEOUT
     - 23:20
     - PRBS
     - 5
     -
   * - TRIAL
     - 7:0
     - settle
     - 10
     - Cycles between a code change and the first read a trial takes, never less than 10. A write below 10 holds 10.
   * - TRIAL
     - 15:8
     - drain
     - 32
     - Cycles a trial waits for its bursts after its last read.
   * - TRIAL
     - 18:16
     - reads
     - 2
     - Reads a trial takes while the DRAM sends the character (0 counts as 1).
   * - TRIAL
     - 22:20
     - PRBS reads
     - 4
     - Reads a trial takes while the DRAM sends PRBS7 (0 counts as 1).
   * - SWEEP
     - 6:0
     - strobe start
     - 36
     - strobe_code during gate training and alignment, near half a UI.
   * - SWEEP
     - 13:8
     - VREF start
     - 31
     - vref_code of every DQ until the first VREF search, mid-swing.
   * - SWEEP
     - 19:16
     - coarse min
     - 1
     - First coarse cycle of gate training.
   * - SWEEP
     - 23:20
     - coarse max
     - 4
     - Last coarse cycle of gate training.
   * - PRBS
     - 7:0
     - wait
     - 32
     - Units of 16 cycles between the start of step 6 and its first trial, and between the start of the PRBS step and its check.
   * - PRBS
     - 15:8
     - bursts
     - 64
     - Bursts the PRBS check takes.

Training
--------

Starting
~~~~~~~~

After reset, write 1 to CTRL. Then issue a read (rd_cmd high for one clk cycle) every 3 clk cycles for as long as STATUS.busy is 1, and read STATUS at least every 64 cycles. Training ends with train_done or train_fail high and STATUS.busy low. Writing 1 to CTRL again restarts training from the first step.

At the start the logic sets strobe_code to the SWEEP strobe start, every vref_code to the SWEEP VREF start, every deskew code and rotation to 0, and clears DROPS. It then asserts phy_rst for 17 cycles and turns on termination (odt_en) 17 cycles before gate training.

Trials
~~~~~~

Every setting that a step tries is one trial. The logic changes the codes, waits TRIAL.settle cycles, then takes the next TRIAL.reads reads (TRIAL.PRBS reads while STATUS.pattern is 1), giving each a gate_req. It gives no gate_req to the other reads, which the DRAM still answers. The trial ends when each of its reads has returned a whole burst or a dropped one, or TRIAL.drain cycles after its last read. A read that returns nothing (no word with fw) therefore makes its trial fail after the drain.

TRIAL.settle has a floor of 10 cycles. flow/read_logic.sdc times the paths from the logic to the code outputs as a 10-cycle multicycle, which leaves the VREF DAC (the slowest block, 15.9 ns at ss_hot) its settling time before the first read of a trial. A shorter settle would let a read come before the code has settled while timing analysis still passes, so a write below 10 holds 10. TRIAL reads back the fields it holds, the floor included, so you can check what a write left.

A DQ passes a trial when every read of the trial returned a whole burst, no burst was dropped, and each burst on that DQ is correct. The gate, coarse strobe and alignment steps judge the training character: each burst must equal the reference in all 32 bits, and during alignment only bits 8 to 23 are compared. The VREF, strobe and deskew steps judge PRBS7: the checker of each DQ forgets its history between trials, takes it from the first seven bits of the trial's first burst, and then predicts every later bit of the trial's bursts, so the trial fails on any bit error and on a run of seven zeros, whatever the phase of the DRAM's sequence. At reset a PRBS7 trial takes four reads, 128 bits, so that every bit of the sequence's 127-bit period is sampled in each trial. The byte passes when at least 5 of the 8 DQ pass, so that one DQ with no eye does not stop the steps that use this vote (gate and coarse strobe).

Steps
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 16 40 12 12 14

   * - Step
     - Name
     - Sweep
     - Trials
     - Reads
     - Time-out (cycles)
   * - 1
     - reset
     - phy_rst for 17 cycles
     -
     - 6
     -
   * - 2
     - termination
     - odt_en on, 17 cycles
     -
     - 6
     -
   * - 3
     - gate
     - coarse from coarse min, gate_code 0 to 15 in each, byte vote, character
     - 32 to 64
     - 326
     - 16384
   * - 4
     - coarse strobe
     - strobe_code 0 to 124 in steps of 4, count of passing DQ, character
     - 32
     - 257
     - 4096
   * - 5
     - alignment
     - 32 rotations of the reference, each DQ, character
     - 32
     - 257
     - 4096
   * - 6
     - VREF
     - PRBS wait, then vref_code 0 to 63 at two strobe codes, at up to four pairs of strobe codes, each DQ, PRBS7
     - 2 to 512
     - 1,488
     - 65536
   * - 7
     - strobe and deskew
     - strobe_code 0 to 127, deskew steps, strobe_code 0 to 127 again, each DQ, PRBS7
     - 256 to 288
     - 2,733
     - 32768
   * - 8
     - VREF
     - as step 6 without the wait, about the final strobe code
     - 2 to 512
     - 1,950
     - 65536
   * - 9
     - PRBS
     - every read, PRBS wait, 64 bursts, PRBS7
     -
     - 235
     - 8192
   * - 10
     - done
     -
     -
     -
     -
   * - 11
     - failed
     -
     -
     -
     -

The reads are those the controller issues while the step runs in the case nominal_training_tt of the logic bench (doc/logic_bench.rst), at the reset settings on the link model at tt. At reset a trial of the character takes about 8 reads and a trial of PRBS7 about 10 when their reads return bursts, and about 16 when they return nothing. Together the steps of that case take about 7,300 reads, and its training takes 21,772 cycles (43.54 us) from the start to train_done. The VREF searches vary most, since each stops at the first pair of strobe codes where no range is clipped. If you change TRIAL, the coarse range or PRBS, keep each time-out above its step's worst length: a trial lasts at most settle + 3 x reads + drain + 4 cycles, the gate step has at most 16 trials for each coarse cycle of the range, the coarse strobe step 32, the strobe step 288, each VREF search 16 x wait cycles and four tries of 128 trials and 18 cycles, and the PRBS step 16 x wait + 3 x bursts + 40 cycles.

Gate
~~~~

gate_req rises coarse clk cycles after the rising clk edge that samples rd_cmd high (coarse 0 is that edge) and stays high for two cycles. The gate opens when gate_en rises inside the 500 ps preamble. It fails when gate_en rises after the first rising strobe edge, because the burst is then taken from a later edge and its bits are shifted, and when it rises in a toggling idle before the preamble, because idle edges fill the words. In a quiet idle an early opening passes too, which is why the setting is taken from the late edge of the passing window.

The sweep takes coarse cycles from SWEEP.coarse min upward, each with gate_code 0 to 15. In each coarse cycle the late edge is the last passing code whose next code fails. When a coarse cycle passes at code 15 and the next has no passing code at all, the late edge is code 15 of the first. The sweep stops one coarse cycle after the first one that shows a late edge, or after coarse max.

The gate_delay step is not known to the logic and runs from about 125 ps (ff) to about 220 ps (ss with doubled wire), so one clk period takes K of 9 to 16 codes. When the coarse cycle after the late edge shows the same edge again, K is the difference of the two codes (GATE.period). The late edge lies on average half a step after the last passing code g, so an opening half a preamble (250 ps) before it is at code g + 1/2 - K/8. The back-off B (GATE.back-off) is therefore floor(K/8), which is 1 for every measured K from 8 to 15, and 1 when K is not measured. The gate is set to coarse c and code g - B. If g is below B, it is set to code g - B + 16 one coarse cycle earlier, which holds because a late edge not seen there means K is 16 or more. For every step from 125 to 250 ps this opens the gate between one and two steps before the first strobe edge, inside the preamble.

The burst of each read must reach the gate within a window that the coarse range sets. With D(g) the delay from gate_req to gate_en at code g, the first rising strobe edge after the preamble must arrive at dqs_gate later than coarse min x 2 ns + D(1) after the edge that samples rd_cmd, and earlier than both coarse max x 2 ns + D(15) and (coarse min + 3) x 2 ns + D(0). The last bound keeps the gate of one read from passing on the burst of the read 6 ns before it. With the reset range of 1 to 4 this is from about 1 to about 4 clk cycles after the sampling edge. A burst earlier than the window is not reported, except that one later than coarse min x 2 ns + D(0) can show its late edge at code 0 of coarse min and give cause 2. A burst earlier than that passes at no code of its own read, and with a read every 3 clk cycles and the reset coarse range the burst of the next read, 6 ns later, lies within the gate's reach. The gate of each read then catches the burst of the read after it, training passes, and every read is paired with the next read's burst, so the read latency must bring the burst inside the window. A burst later than coarse max x 2 ns + D(15) gives cause 1, and one later than the last bound can be caught by the gate of the next read, after which every read would be paired with the burst of the read before it.

Other steps
~~~~~~~~~~~

The coarse strobe step reads the character at strobe codes 0, 4, 8 and so on up to 124 and counts the DQ that pass at each code. It takes the longest run of consecutive codes at the highest count, the earlier run if two are equally long, and sets strobe_code to the middle (f + l)/2 of that run's first and last codes f and l. With per-DQ skew the middle of the byte vote can lie outside the eye of a late or early DQ, while this run is where every DQ with an eye passes. A DQ that passes nowhere (a stuck one) only lowers the highest count, and alignment then names it. The step fails when no code passes on at least 5 DQ. The eye window W (STROBE.window) is the span of the codes that pass on at least 5 DQ, plus 4.

The alignment step compares each DQ with the character rotated left by k bits (reference bit i is character bit (i - k) mod 32) for k from 0 to 31. A DQ's rotation is the first k whose bits 8 to 23 match. A rotation of 8 or more is a framing cause, not a setting.

Each VREF search sets strobe_code to the strobe centre minus an offset d, and then plus d (held inside 0 to 127). At each point it sweeps one vref_code over all DQ from 0 to 63 and keeps each DQ's first and last passing codes, lo and hi. The middle of the lower range is written to vref_code at once. The DQ's vref_code then becomes (lo1 + hi1 + lo2 + hi2 + 2)/4, rounded down. The first try takes d as W/4, the quarter points of the eye. The equalised PRBS7 eye is taller than the DAC's span over most of its width, so near the centre both ranges often run from code 0 to 63 and their middles say nothing about the offset. While any DQ's range touches code 0 or 63, the search therefore tries again further out, at d of 12, 14 and then 15 32nds of W, rounded down. In the second search the last points lie W/32 inside the edges of the window common to all DQ, where every DQ passed in the strobe sweep at its own VREF. The first search takes W from the coarse step, before deskew, so its points can lie outside the eye of a skewed DQ. A try before the last stops at its first trial when a DQ passes at code 0, since that range is clipped. STROBE.offset gives the d of the latest try.

Near the edges of the eye a PRBS7 trial can pass a whole bit off, so a DQ's passes at one point can have gaps and stray passes near code 0 or 63 that change from trial to trial. The second search therefore takes lo and hi from the run of passes that holds the DQ's own vref_code (at the upper point, the middle of the lower range) and ignores passes outside it. The first fail past the code ends the run. A run that ends short of the code is kept only until a later run starts, so a DQ whose eye lies wholly below its code keeps the last run there, and one whose eye lies wholly above it keeps the first run past it. The first search keeps the first and last passes, because its points can lie outside a skewed DQ's eye, where every pass is a stray and a run would place vref_code far from mid-swing. Its range counts as touching code 63 only when the DQ passed at every code from its first pass up to 63, so a lone stray pass at 63 does not move the points out. A stray pass at code 0 still stops a try before the last, which only moves the points out. At tt the second search typically ends at 14 32nds (21 codes for a window of 48).

In the first search a DQ with a pass range at one point only takes that point's middle, and a DQ with none keeps its code, so the first search never fails. The second search fails on a DQ that has no pass range at one of the two points of its last try (cause 6), and on a run that still includes code 0 or 63 at the last points (cause 7). STATUS.clipped and STATUS bits 23:16 then name only the DQ whose ranges are clipped.

The strobe step first checks that every rotation is 0. It sweeps strobe_code over 0 to 127 and keeps each DQ's left edge L (first passing code) and right edge R (last passing code) of its run of passing codes from the reference on, the reference being f - 4 (0 when f is 0). The reference lies before f because a DQ's PRBS7 eye is narrower than its character eye, so the eye of an early DQ can end before the coarse code. A PRBS7 trial away from the eye can pass by chance, when the idle bits next to each burst happen to continue the sequence, so passes outside that run are ignored: a run that ends at or short of the reference is forgotten, and the first fail past it ends the DQ's run. A DQ whose passes all lie short of the reference therefore counts as having none (cause 8). A run of fewer than 4 codes (one coarse step) is a stray and is forgotten wherever it ends, so that a lone pass just before the eye, followed by a fail, does not end the DQ's run there. The step then parks the strobe one code before the latest left edge and adds one to the deskew code of every DQ that still passes there, trying again after each step, until each of them fails. It sweeps again in the same way and sets strobe_code to (max L + min R + 1)/2, rounded down, which is the centre of the window common to all DQ found with one more bit and rounded. W becomes min R - max L for the second VREF search.

What the DRAM returns
~~~~~~~~~~~~~~~~~~~~~

While STATUS.pattern is 0, every burst carries the training character on every DQ, bit 0 first in time. Its reset value 0x526EB523 has four different bytes (0x23, 0xB5, 0x6E, 0x52 in time order) and 21 transitions. No part of its start equals a part of its end, so a burst shifted by any number of bits does not match, and its 32 rotations all differ in bits 8 to 23. A character that you write must keep these properties.

Step 6 sets STATUS.pattern to 1, and it stays 1 through steps 7, 8 and 9. From then on each DQ must carry PRBS7 (x^7 + x^6 + 1, b[n] = b[n-6] xor b[n-7]) running on from burst to burst, 32 bits a burst, bit 0 first, for every read that the controller issues. Any seed and any phase on each DQ is accepted, since the checker takes its history from the data. Step 6 waits PRBS.wait x 16 cycles (512 at reset) before its first trial, so you must switch the DRAM to PRBS7 within 450 cycles of reading pattern 1 at the reset settings. Pattern reads 0 again once training ends, fails or restarts.

Step 9 gives every read a gate_req. It waits PRBS.wait x 16 cycles, so that the last VREF codes settle, clears ERRORS, then takes PRBS.bursts bursts. The first seven bits of the first burst seed the checker and every later bit is checked, so at reset 2,041 bits a DQ are checked. A burst word counts as an error when any bit differs from the two 6 and 7 bits before it, or when it ends in seven zeros, which PRBS7 never holds.

After training
~~~~~~~~~~~~~~

When training passes, CTRL.read_on is set and every read gets a gate_req at the trained GATE setting, so reads may then come at any spacing of 3 or more cycles. The trained codes stay on the outputs until training runs again, a register write changes them, or rst_n is asserted.

Failure causes
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 20 10 62

   * - Cause
     - Name
     - Step
     - Meaning
   * - 0
     - none
     -
     - Training has not failed.
   * - 1
     - gate none
     - 3
     - No late edge of a passing window in the coarse range.
   * - 2
     - gate range
     - 3
     - The late edge lies below the back-off at coarse min, so the burst comes too early for the range.
   * - 3
     - coarse none
     - 4
     - No strobe code of the coarse sweep passes the byte vote.
   * - 4
     - alignment none
     - 5
     - A DQ matches no rotation of the character.
   * - 5
     - framing
     - 5
     - A DQ's rotation is 8 or more.
   * - 6
     - VREF none
     - 8
     - A DQ has no VREF pass range at one of the points of the last try.
   * - 7
     - VREF clipped
     - 8
     - A DQ's VREF pass range still includes code 0 or 63 at the last points, 15/32 of the eye window from its centre.
   * - 8
     - strobe none
     - 7
     - A DQ passes at no strobe code.
   * - 9
     - edge index
     - 7
     - A DQ's rotation is not 0, so bit 0 is not taken by the first rising strobe edge.
   * - 10
     - deskew range
     - 7
     - A DQ still passes before the latest left edge at deskew code 31.
   * - 11
     - PRBS
     - 9
     - A DQ counted PRBS7 errors.
   * - 12
     - time-out
     - 3 to 9
     - The step ran longer than its time-out. STATUS bits 15:12 give the step.
   * - 13
     - no window
     - 7
     - After deskew no strobe code passes on every DQ.

For causes 4 to 11, STATUS bits 23:16 name the DQ.
