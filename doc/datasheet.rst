kouread read path datasheet
===========================

kouread receives one byte lane of an LPDDR-style interface on ASAP7: eight single-ended DQ at 16 Gb/s (UI 62.5 ps) and a forwarded 8 GHz differential strobe that samples on both edges. This release holds one DQ slice and the whole strobe path in transistors. The other seven DQ slices appear as sampler clock and demux phase loads on the byte's routes (doc/floorplan.rst) and as receiver tails on the shared bias line; the lane's own slice is DQ0, at the far end of every route. Every figure here is from the schematic with estimated wire loads and junction areas, since nothing is drawn, and names the run that produced it. Where a figure comes from a block bench rather than the lane, that is said.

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

The lane figures come from ``make lane`` at each point (bench lane), run here side by side on the circuits of commit 2468683, on the schematic, at the deck's converged time step (Time step below), with four BL32 bursts of PRBS7 (128 bits), the byte's routes and bias line (doc/floorplan.rst) and the lane's slice at DQ0. At each corner the RTL was first trained on the link model, whose parameters are the corner's committed set (kouread/model/sets/, written by ``make params`` from block simulations at that corner on the same circuits), and its codes, gate_req times and phy_rst width drive the deck.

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
   * - Setup margin (ps)
     - 29.5
     - 26.6
     - 26.0
     - 26.6
     - 26.9
     - 26.0
     - 26.5
   * - Hold margin (ps)
     - 24.4
     - 24.2
     - 24.6
     - 25.3
     - 24.6
     - 20.8
     - 24.1
   * - Capture chain setup, hold (ps)
     - 1.62, -0.93
     - 2.18, -1.03
     - 2.27, -1.07
     - 1.34, 0.02
     - 1.23, -0.29
     - 2.86, -1.67
     - 2.08, -1.00
   * - Eye height at the pad (mV)
     - 140.6
     - 101.5
     - 108.9
     - 149.6
     - 153.5
     - 96.7
     - 108.4
   * - Energy (pJ/bit)
     - 0.149
     - 0.130
     - 0.114
     - 0.216
     - 0.176
     - 0.157
     - 0.142
   * - Code-0 offset (ps)
     - -3.37
     - -9.67
     - -2.93
     - -3.85
     - -0.34
     - -13.41
     - -4.54
   * - DQ pad to sampler delay (ps)
     - 230.6
     - 326.9
     - 270.5
     - 208.4
     - 175.1
     - 370.1
     - 308.0
   * - q setup, hold margin at the FIFO flop (ps)
     - 74.6, 396.4
     - 90.8, 362.7
     - 75.6, 382.1
     - 74.2, 405.4
     - 62.0, 417.9
     - 71.4, 370.2
     - 56.5, 390.5
   * - fw setup, hold margin at the FIFO flop (ps)
     - 67.0, 408.0
     - 87.4, 374.7
     - 72.6, 389.6
     - 60.3, 421.0
     - 51.3, 429.8
     - 98.2, 365.1
     - 81.8, 381.3
   * - Close lead over the falling gate_en (ps)
     - 1554
     - 1154
     - 1395
     - 1572
     - 1607
     - 1181
     - 1193
   * - Model margin error (%)
     - 7.4
     - 5.6
     - 6.3
     - 0.2
     - 8.1
     - 31.2
     - 8.2
   * - Codes: VREF, deskew, strobe, gate
     - 31, 0, 38, 10
     - 30, 1, 34, 6
     - 29, 1, 34, 8
     - 30, 0, 42, 11
     - 31, 1, 45, 13
     - 29, 1, 32, 6
     - 29, 1, 31, 7

Margins are taken at the sampler pins, less the capture chain's setup and hold measured at the same corner by the capture sweep of the block simulations (the word at the demux output going wrong). The eye height is measured at the DQ pad at the sampling instants, carried back through the median DQ path delay, about the trained VREF. Energy is the average power of the DQ slice, its DAC and an eighth of the strobe path (bias included) in windows that follow each burst from bit 0 at the DQ pad through the slice to its last word strobe, divided by the 16 Gb/s line rate. Each window is longer than its burst's 32 bits, so the energy per received bit is higher than this figure. The q and fw margins are the worst setup and hold at wstb against the Liberty figures of DFFHQNx1_ASAP7_75t_R at the corner's process. The model margin error compares the model, with jitter and noise off and on the same bits, aggressor bits and codes, with the transistor margins on the worse side.

With doubled wire the setup margin moves by -0.6 ps at ss_hot and +0.5 ps at ss_cold and the hold margin by -3.5 and -0.5 ps; the capture chain's setup and hold move by under 1 ps (2.18 and -1.03 ps to 2.86 and -1.67 ps at ss_hot), and the hold loss at ss_hot is the eye's. The eye height moves by -4.8 and -0.5 mV. Each is one run on codes that training chose at that point.

Byte routes and bias line
-------------------------

The nets that serve the whole byte carry the route estimates of doc/floorplan.rst as distributed RC, with their capacitance doubled at wire 2, and the lane's slice is DQ0, at the far end of every route. The lane prints DQ0's sampler clock against DQ1's, the first slice each edge reaches, at both edges of every sampling cycle inside the bursts (``make lane`` at each point, here on the circuits of commit 2468683):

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
   * - DQ0's clock after DQ1's (ps)
     - 0.24
     - 0.34
     - 0.34
     - 0.17
     - 0.17
     - 0.64
     - 0.64
   * - DQ0's clock rise, 10 to 90 % (ps)
     - 9.7
     - 15.7
     - 12.1
     - 8.2
     - 6.4
     - 26.1
     - 20.3
   * - DQ1's clock rise, 10 to 90 % (ps)
     - 9.7
     - 15.7
     - 12.1
     - 8.2
     - 6.3
     - 26.0
     - 20.3

The trunk-and-tee tree puts DQ0 and DQ3 equally far down the wire, so DQ0 lags DQ1 only by the last 25 um of its tee. The chained run of each parameter set measures the same lag (0.24 ps at tt and 0.64 ps at ss_hot with doubled wire), and the model moves the sampling instant of DQ1, DQ2, DQ5 and DQ6 earlier by it. Each sampler turns its clock's edge into a sharp one on its tail through its own two-stage clock buffer.

Bench bias (``python3 -m kouread.bias_check``) puts the nine receivers on one rx_bias through the bias spine, every DQ receiver real at its own tap, with each pad through the pad network and the DQS pair toggling at 8 GHz. All eight DQ inputs switch together, from ones to zeros and back four times near strobe edges, against a quiet run (bench bias in the whole ``.ci/run`` of commit 23bd4a6 on a clean clone, whose lane and model benches then stopped on the FIFO route's subcircuit, doc/failures.rst; the receivers and the bias line have not changed since):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - limit
   * - DQS receiver's worst delay change (ps)
     - 0.114
     - 0.132
     - at most 1, project row bias_coupling
   * - Largest bias excursion on the spine (mV)
     - 2.56
     - 2.88
     -
   * - DQS receiver delay, quiet (ps)
     - 28.0
     - 15.2
     -

The change stays an order of magnitude under 1 ps, so ibias carries no decoupling at the receivers. Runs of the same bench outside sign-off gave 0.150 ps at tt, 0.246 ps at ss_cold and 0.091 ps at ss_hot with doubled wire. Every other bench that holds a receiver loads ibias with the byte's other receivers' tails (cells/bias_line.sp), each draining into a copy of the stage it feeds so that it draws its receiver's tail current at every corner (1.11 mA at tt).

Doubled wire
------------

Each figure below is from the whole ``.ci/run`` of commit 647aea6, before the byte's routes and the present sampler (the lane table above gives the present wire 2 points), at wire 1 and at wire 2, on the schematic: lane figures from bench lane, delay figures from bench model. A move is wire 2 less wire 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Corner
     - Wire 1
     - Wire 2
     - Move
   * - Setup margin (ps)
     - lane
     - ss_hot
     - 22.37
     - 14.31
     - -8.06
   * - Hold margin (ps)
     - lane
     - ss_hot
     - 20.76
     - 13.02
     - -7.74
   * - Capture chain setup, hold (ps)
     - lane
     - ss_hot
     - 4.60, 6.07
     - 9.44, 10.78
     - +4.84, +4.71
   * - Code-0 offset (ps)
     - lane
     - ss_hot
     - -9.31
     - -10.94
     - -1.62
   * - DQ pad to sampler delay (ps)
     - lane
     - ss_hot
     - 299.0
     - 331.1
     - +32.1
   * - Eye height at the pad (mV)
     - lane
     - ss_hot
     - 103.9
     - 98.1
     - -5.8
   * - Largest strobe step (ps)
     - model
     - ss_hot
     - 1.68
     - 1.95
     - +0.27
   * - Strobe delay range (ps)
     - model
     - ss_hot
     - 174.0
     - 199.8
     - +25.8
   * - Largest deskew step (ps)
     - model
     - ss_hot
     - 2.69
     - 2.80
     - +0.11
   * - Deskew range (ps)
     - model
     - ss_hot
     - 71.3
     - 76.6
     - +5.3
   * - Setup margin (ps)
     - lane
     - ss_cold
     - 23.92
     - 23.56
     - -0.36
   * - Hold margin (ps)
     - lane
     - ss_cold
     - 20.22
     - 14.81
     - -5.40
   * - Capture chain setup, hold (ps)
     - lane
     - ss_cold
     - 3.46, 4.03
     - 6.00, 6.69
     - +2.54, +2.66
   * - Code-0 offset (ps)
     - lane
     - ss_cold
     - -2.55
     - -3.01
     - -0.46
   * - DQ pad to sampler delay (ps)
     - lane
     - ss_cold
     - 247.5
     - 272.9
     - +25.4
   * - Eye height at the pad (mV)
     - lane
     - ss_cold
     - 108.9
     - 107.1
     - -1.8
   * - Largest strobe step (ps)
     - model
     - ss_cold
     - 1.50
     - 1.60
     - +0.11
   * - Strobe delay range (ps)
     - model
     - ss_cold
     - 147.5
     - 169.8
     - +22.2
   * - Largest deskew step (ps)
     - model
     - ss_cold
     - 2.33
     - 2.41
     - +0.08
   * - Deskew range (ps)
     - model
     - ss_cold
     - 59.2
     - 63.8
     - +4.6
   * - Strobe delay range (ps)
     - model
     - ff_hot
     - 113.8
     - 123.3
     - +9.5
   * - Deskew range (ps)
     - model
     - ff_hot
     - 51.2
     - 53.3
     - +2.1
   * - Strobe delay range (ps)
     - model
     - ff_cold
     - 97.5
     - 106.1
     - +8.5
   * - Deskew range (ps)
     - model
     - ff_cold
     - 42.9
     - 44.6
     - +1.7

Every wire 2 row of the specification is met: no bit errors at ss_hot and ss_cold, margins of at least 13.0 ps, strobe and deskew ranges of at least 106.1 and 44.6 ps at the fast corners, and steps of at most 1.95 and 2.80 ps at the slow corners. Most of the margin lost at ss_hot is the capture chain's slower decision.


Time step
---------

``make convergence`` runs the lane deck (benches/lane.sp) at tt and at ss_hot with doubled wire at its own settings and at fixed maximum steps of 0.5 (tt only), 1, 1.2 and 2 ps, then the chained run at tt and the full 128-code strobe and 32-code deskew sweeps at ss_hot at their own settings and at 0.5, 1 and 2 ps. Every lane row runs the same inputs: the corner's committed parameter set, the codes that the RTL found on the model and the same stimulus; only the deck's step control differs. The 1 ps row is the reference and the differences in brackets are from it; a row is within limits when its margins and code-0 offset lie within 0.5 ps, its eye within 0.5 mV and its energy within 2 % of the reference, with no bit error. Every figure is from the schematic.

The deck as it stands (row deck) holds every step to 1.19 ps inside each burst, the power-up, the phy_rst release and each gate_en edge, through a step pacer: three sources 120 degrees apart at 280 GHz into 1 fF each, on nodes of their own, switched on by a window source that the lane bench writes from the read timing (lane_pace.sp). The BSIM-CMG devices report no truncation error, so the pacer's charge sets the step there as a 1.2 ps cap would, with no rejected steps; between the windows only a 5 ps cap applies. Newton takes 0.1 mV and 1 nA, and 1 Tohm from every node to ground (rshunt) keeps the 1 ps run off a singular matrix at 9.86 ns, where it stopped without it (doc/failures.rst). The fixed-cap rows take the pacer out.

CPU minutes are each run's own ngspice analysis time, with two to eight simulations sharing the machine, so they read high against a quiet one and vary with the load; the Newton iterations do not, and the lane's CPU follows them (device evaluation is about 91 % of each run). The runs were made on the trees named under each table; the lane rows were then measured again by ``--reuse`` on commit 647aea6, which takes a finished run only where its inputs and its deck (comment lines aside) are byte for byte those of that commit.

Lane at tt (``python3 -m kouread.convergence lane --corner tt --wire 1 --reuse --settings deck,step_0p5,step_1p,step_1p2,step_2p``, commit 647aea6):

.. list-table::
   :header-rows: 1

   * - Setting
     - Max step
     - Options
     - Setup (ps)
     - Hold (ps)
     - Eye (mV)
     - Code-0 offset (ps)
     - Energy (pJ/bit)
     - Time points
     - Newton iterations
     - CPU minutes
     - Within limits
   * - deck
     - 5p
     - klu vntol=1e-4 abstol=1e-9 rshunt=1e12
     - 25.78 (+0.10)
     - 25.21 (-0.08)
     - 132.25 (+0.28)
     - -3.14 (+0.10)
     - 0.0900 (+0.02 %)
     - 19,139
     - 53,537
     - 30.6
     - yes
   * - step_0p5
     - 0.5p
     - klu
     - 25.50 (-0.18)
     - 25.45 (+0.16)
     - 131.37 (-0.60)
     - -3.42 (-0.18)
     - 0.0900 (-0.03 %)
     - 58,724
     - 154,513
     - 85.3
     - no
   * - step_1p
     - 1p
     - klu rshunt=1e12
     - 25.68 (+0.00)
     - 25.29 (+0.00)
     - 131.98 (+0.00)
     - -3.24 (+0.00)
     - 0.0900 (+0.00 %)
     - 29,861
     - 85,949
     - 57.3
     - yes
   * - step_1p2
     - 1.2p
     - klu vntol=1e-4 abstol=1e-9 rshunt=1e12
     - 25.78 (+0.10)
     - 25.20 (-0.10)
     - 132.29 (+0.32)
     - -3.13 (+0.11)
     - 0.0900 (+0.02 %)
     - 25,085
     - 64,829
     - 45.5
     - yes
   * - step_2p
     - 2p
     - klu
     - 26.46 (+0.78)
     - 24.67 (-0.63)
     - 134.86 (+2.89)
     - -2.29 (+0.95)
     - 0.0902 (+0.15 %)
     - 15,508
     - 49,398
     - 36.5
     - no

Lane at ss_hot with doubled wire (``python3 -m kouread.convergence lane --corner ss_hot --wire 2 --reuse --settings deck,step_1p,step_1p2,step_2p``, commit 647aea6):

.. list-table::
   :header-rows: 1

   * - Setting
     - Max step
     - Options
     - Setup (ps)
     - Hold (ps)
     - Eye (mV)
     - Code-0 offset (ps)
     - Energy (pJ/bit)
     - Time points
     - Newton iterations
     - CPU minutes
     - Within limits
   * - deck
     - 5p
     - klu vntol=1e-4 abstol=1e-9 rshunt=1e12
     - 14.31 (+0.04)
     - 13.02 (-0.04)
     - 98.08 (-0.00)
     - -10.94 (+0.03)
     - 0.0770 (+0.01 %)
     - 19,792
     - 53,383
     - 30.6
     - yes
   * - step_1p
     - 1p
     - klu rshunt=1e12
     - 14.27 (+0.00)
     - 13.06 (+0.00)
     - 98.09 (+0.00)
     - -10.97 (+0.00)
     - 0.0770 (+0.00 %)
     - 31,102
     - 163,190
     - 88.3
     - yes
   * - step_1p2
     - 1.2p
     - klu vntol=1e-4 abstol=1e-9 rshunt=1e12
     - 14.31 (+0.04)
     - 13.01 (-0.05)
     - 98.09 (+0.00)
     - -10.93 (+0.04)
     - 0.0770 (+0.01 %)
     - 24,874
     - 63,308
     - 45.2
     - yes
   * - step_2p
     - 2p
     - klu
     - 14.54 (+0.27)
     - 12.81 (-0.25)
     - 98.10 (+0.01)
     - -10.64 (+0.33)
     - 0.0770 (+0.03 %)
     - 15,440
     - 50,477
     - 37.3
     - yes

The deck lies within 0.10 ps, 0.3 mV and 0.1 % of the 1 ps reference at tt and within 0.05 ps at ss_hot with doubled wire, as the 1.2 ps cap does, for 17 and 16 % fewer Newton iterations than that cap (53,500 against 64,800 and 63,300). The 2 ps cap of the lane before this study was 0.78 ps (setup), 0.63 ps (hold), 2.9 mV and 0.95 ps (code-0 offset) from the reference at tt, and 0.33 ps at most at ss_hot with doubled wire. The 0.5 ps run lies within 0.18 ps of the reference on margins and code-0 offset and 0.6 mV on the eye, so the reference's own error is about a third of the limits on timing and just over the eye's 0.5 mV; against the 0.5 ps run the deck is 0.28 ps (setup), 0.24 ps (hold), 0.28 ps (code-0 offset) and 0.9 mV away.

Chained run at tt (``python3 -m kouread.convergence blocks --corner tt --wire 1 --which chain --settings deck,step_0p5,step_1p,step_2p``, commit 030851b with uncommitted changes to the study's own code; the chain deck and cells are those of 647aea6). Row deck is the chain deck's own 2 ps cap with Newton tolerances of 0.1 mV and 1 nA:

.. list-table::
   :header-rows: 1

   * - Setting
     - Code-0 offset (ps)
     - DQ pad to sampler (ps)
     - Strobe pad to clock (ps)
     - CPU minutes
   * - deck
     - -3.634
     - 212.690
     - 211.142
     - 3.1
   * - step_0p5
     - -3.901
     - 211.151
     - 209.289
     - 9.3
   * - step_1p
     - -3.858
     - 211.484
     - 209.665
     - 5.4
   * - step_2p
     - -3.636
     - 212.692
     - 211.142
     - 3.1

Full sweeps at ss_hot (``python3 -m kouread.convergence blocks --corner ss_hot --wire 1 --which sweeps --settings deck,step_0p5,step_1p,step_2p``, commit 4825d8f with uncommitted changes to the study's lane code only). Row deck is the sweeps' own 2 ps cap (``blocks.SWEEP_MAX_STEP``) with Newton tolerances:

.. list-table::
   :header-rows: 1

   * - Setting
     - Strobe range (ps)
     - Largest strobe step (ps)
     - Smallest strobe step (ps)
     - Deskew range (ps)
     - Largest deskew step (ps)
     - Smallest deskew step (ps)
     - CPU minutes
   * - deck
     - 174.020
     - 1.679
     - 0.544
     - 71.340
     - 2.688
     - 1.617
     - 13.7
   * - step_0p5
     - 172.546
     - 1.618
     - 0.555
     - 71.671
     - 2.619
     - 1.630
     - 39.5
   * - step_1p
     - 172.866
     - 1.621
     - 0.561
     - 71.599
     - 2.624
     - 1.627
     - 21.7
   * - step_2p
     - 174.092
     - 1.684
     - 0.561
     - 71.329
     - 2.692
     - 1.622
     - 15.4

The chained run's code-0 offset at its 2 ps cap lies 0.22 ps from the 1 ps run and 0.27 ps from the 0.5 ps run, so it keeps that cap. At a 2 ps cap the full sweeps' steps lie within 0.07 ps of the 1 ps run and their ranges within 1.3 ps (0.7 %), at 63 % of its CPU with the Newton tolerances, so the full sweeps take 2 ps; the 31-code strobe and 12-code deskew tables, which give the lane's delays, keep their 1 ps cap.


Margin scan
-----------

``make margin-scan`` runs the lane at ss_hot (wire 1) on the RTL's trained codes, then moves the strobe code by each printed margin and one step beyond, with every other code and time kept. It ran once, outside CI, on the schematic of commit a4f821d, whose front end is the present one (the VREF DAC has since grown, which the lane holds static). A lower code moves the sampling edge earlier and eats the setup margin. The row hold + 2 was one more deck run by hand.

.. list-table::
   :header-rows: 1

   * - Point
     - Strobe code
     - Edge shift, table / deck (ps)
     - Predicted
     - Bit errors in 128
     - Setup, hold margin left (ps)
   * - trained
     - 30
     - 0 / 0
     - inside
     - 0
     - 22.53, 20.50
   * - setup
     - 14
     - -22.29 / -21.78
     - inside by 0.24 ps
     - 0
     - 0.53, 42.05
   * - setup + 1
     - 13
     - -23.65 / -23.03
     - outside by 1.13 ps
     - 1
     - -0.73, 43.26
   * - hold
     - 45
     - +19.52 / +20.27
     - inside by 0.97 ps
     - 0
     - 42.80, 0.20
   * - hold + 1
     - 46
     - +20.83 / +21.51
     - outside by 0.33 ps
     - 0
     - 44.07, -1.01
   * - hold + 2
     - 47
     - / +22.72
     - outside
     - 0
     - , -2.29

On the setup side errors begin one step past the printed margin, as it says. On the hold side no error appears one or two steps past it: the printed hold margin is pessimistic by at least 2.3 ps, since the capture chain's hold (6.07 ps) is the worst over bit positions (5.3 to 6.6 ps at positions 2, 5 and 6, 1.1 to 2.6 ps at the others) and is taken off every edge. The same scan on the strobe path's order for the DQ path (commit 065bb9b, since reverted) gave its first setup error at 1.0 ps of printed margin and none one step past the hold margin. The hold miss is listed in signoff/pending. Each scan took about 100 CPU minutes.

Mismatch
--------

The offset bench (signoff bench offset, ``make offset``) draws delvtrand at 10 mV over the square root of the fin count on every device of both receivers, their bias and the VREF DAC, for 32 fixed seeds at each corner (four bytes of eight DQ). Each byte runs the logic's VREF sequence on the model with its receivers' offsets, and each DQ's trip point at its trained code is read from ramps swept both ways on the schematic. The residual is that trip point less the level the search aimed at. The DQS offset becomes duty error through the strobe's differential slope at the pads. The model behind the training is the corner's committed parameter set (kouread/model/sets/). Figures are from the whole ``.ci/run`` of commit 647aea6 (bench offset), on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Seeds trained of 32
     - 32
     - 32
     - 32
     - 32
     - 32
   * - Largest residual after training (mV)
     - 1.28
     - 2.11
     - 1.34
     - 2.65
     - 1.54
   * - DQ input offset, sigma (mV)
     - 5.52
     - 7.12
     - 5.47
     - 7.07
     - 5.60
   * - DQS input offset, sigma (mV)
     - 4.30
     - 5.62
     - 4.26
     - 5.43
     - 4.43
   * - DQS duty error, sigma (ps)
     - 0.85
     - 1.58
     - 1.15
     - 0.78
     - 0.61
   * - DQS duty error, 3 sigma (ps)
     - 2.56
     - 4.74
     - 3.46
     - 2.35
     - 1.83

Every seed trains, and training removes the DQ offset to within 2.7 mV against the 8 mV limit. The DQS receiver's duty error exceeds its 1.6 ps budget at every corner, which is listed in signoff/pending. Three sizing attempts on the receiver (doc/failures.rst) reached 4.19, 3.70 and 3.51 ps at ss_hot on the offset bench; the 3.70 ps design went through a whole sign-off run (commit 5d3ef22), where the lane's hold margin at ss_hot with doubled wire fell to 10.6 ps against 12.5, and it was taken out. Closing the row needs an offset or duty trim on the DQS receiver. The model in the lane bench takes the receiver's systematic duty error from the chained run, and the mismatch part above is not in the lane's margins.

Training under skew
-------------------

``make skew-bytes`` (python3 -m kouread.skew_bytes) trains 24 bytes at each of the lane's seven points on the link model with the point's committed parameter set, each DQ with its own skew drawn evenly within 15 ps and receiver offset drawn evenly within 12 mV (seeds 1 to 24 of the logic bench's cases.dq_spread, rounded to 0.01), through the logic's sequence as kouread/offset.py mirrors it: coarse strobe, VREF search, strobe and deskew, final VREF search. The residual skew is the spread of skew plus deskew delay over the eight DQ of the bytes that trained. Model only; one run of the command on commit bf0c295, 3.4 to 4.4 CPU minutes a point, seven points side by side.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Point
     - Bytes trained
     - Residual skew, median (ps)
     - Residual skew, largest (ps)
   * - tt
     - 23 of 24
     - 2.16
     - 3.41
   * - ss_hot
     - 20 of 24
     - 3.55
     - 5.76
   * - ss_cold
     - 23 of 24
     - 2.70
     - 3.75
   * - ff_hot
     - 23 of 24
     - 2.39
     - 3.32
   * - ff_cold
     - 24 of 24
     - 2.23
     - 3.43
   * - ss_hot wire 2
     - 6 of 24
     - 3.88
     - 6.58
   * - ss_cold wire 2
     - 24 of 24
     - 2.42
     - 5.04

Most misses end clipped in the final VREF search; six at ss_hot with doubled wire end in strobe training (five with the edge-index cause, one with no common window), and in the one looked at (seed 4, before the draws were rounded) the first search had left a DQ's VREF at code 62. The first VREF search takes its points from the coarse step, before deskew, where they can lie outside a skewed DQ's eye. A sequence that trains the strobe first at the reset VREF and again after the first VREF search trained 24 of 24 at every point (residual skew at most 2.84 ps; the same command on a tree with that sequence, which is not in this repository, before the draws were rounded), but on the lane (bench lane at all seven points on that tree, outside sign-off) it moved the strobe code at ss_cold by one step, where the model's margin error rose to 21.4 % against the 20 % row, so it is not in the design (doc/failures.rst; listed in signoff/pending). The lane's own byte trains at every point, and the logic bench's ss_hot cases with their skews train.

DAC step
--------

The DAC step bench (benches/dac_step_tb.sp, signoff bench dac_step) steps the VREF code 31 to 32 and back and 0 to 63 and back, 40 ns a code, with the DQ receiver on vref and PRBS7 at the pad through the channel. It reports the time from the code edge at the logic to vref staying within half a step of its final level. The deck takes a 4 ps maximum step (2 ps moves the figure by under 0.3 % at ss_hot) and Newton tolerances of 0.1 mV and 1 nA. In the whole ``.ci/run`` of commit 647aea6 (bench dac_step) it settles in 15.9 ns at ss_hot, 13.8 ns at ss_cold and 6.2 ns at ff_cold, all on the full-scale step, with 0.4 to 1.2 mV of kickback ripple; at tt and ff_hot, where the row is not judged, runs of the deck outside sign-off before those tolerances gave 9.9 and 7.1 ns; their commit is not recorded. The row holds 20 ns at ss_hot, ss_cold and ff_cold.

Crossed corners
---------------

The locked corners pair slow transistors with low supplies and high R and C, and fast ones with high supplies and low R and C. The specification's ranges also allow the crossings below, where each block's shortest bench was run once, outside CI, on the schematic, with ``make crossed`` (python3 -m kouread.crossed, its tables in build/crossed/table.md). The DAC, DAC step, deskew and receiver offset parts were rerun on the present DAC with ``python3 -m kouread.crossed --only dac --only dac_step --only deskew --only chained --only rx_step --only rx_offset``, and the chained and receiver step parts on the present front end with ``python3 -m kouread.crossed --only chained --only rx_step``. Each figure is held to the row or block budget that holds it at the locked corners. Rows stated at tt only are shown but not held.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (°C)
     - VDDQ (V)
     - rscale, cscale
   * - ss_cold_hv
     - ss
     - 0.735
     - -40
     - 0.525
     - 0.8
   * - ss_hot_hv
     - ss
     - 0.735
     - 125
     - 0.525
     - 0.8
   * - ff_hot_lv
     - ff
     - 0.665
     - 125
     - 0.475
     - 1.2

.. list-table::
   :header-rows: 1

   * - Part
     - Figure
     - Limit
     - ss_cold_hv
     - ss_hot_hv
     - ff_hot_lv
   * - gate
     - strobe edges passed, burst after a mid-rail idle
     - exactly 16 (row gate_edges_first)
     - 16, pass
     - 16, pass
     - 16, pass
   * - gate
     - strobe edges passed, burst after a toggling idle
     - exactly 16 (row gate_edges_second)
     - 16, pass
     - 16, pass
     - 16, pass
   * - gate
     - edges passed after close
     - at most 0 (row gate_no_reopen)
     - 0, pass
     - 0, pass
     - 0, pass
   * - gate
     - edges passed, 10-cycle burst
     - exactly 10 (row gate_short_burst)
     - 10, pass
     - 10, pass
     - 10, pass
   * - gate
     - edges passed after the clear
     - at most 0 (row gate_clear)
     - 0, pass
     - 0, pass
     - 0, pass
   * - gate
     - edges passed, burst after the clear
     - exactly 16 (row gate_after_clear)
     - 16, pass
     - 16, pass
     - 16, pass
   * - gate
     - opening ahead of the first edge (ps)
     - 0 to 500 (row gate_opens_in_preamble)
     - 201.2, pass
     - 145, pass
     - 195.2, pass
   * - gate
     - open pulse width, burst A (ps)
     - 40 to 60 (open pulse window)
     - 32.79, miss
     - 33.44, miss
     - 73.9, miss
   * - capture
     - bit errors
     - at most 0 (row capture_errors)
     - 0, pass
     - 0, pass
     - 0, pass
   * - capture
     - bits compared
     - at least 64 (row capture_bits)
     - 64, pass
     - 64, pass
     - 64, pass
   * - capture
     - divider cycles, first burst
     - exactly 16 (row divider_cycles)
     - 16, pass
     - 16, pass
     - 16, pass
   * - capture
     - divider cycles, second burst
     - exactly 16 (row divider_cycles_second)
     - 16, pass
     - 16, pass
     - 16, pass
   * - capture
     - narrowest phase pulse over half its period
     - at least 0.9 (row divider_runt)
     - 0.9895, pass
     - 0.9901, pass
     - 0.988, pass
   * - capture
     - q setup margin at the FIFO flop (ps)
     - at least 0 (row capture_q_setup)
     - 31.01, pass
     - 39.23, pass
     - 49.02, pass
   * - capture
     - q hold margin at the FIFO flop (ps)
     - at least 0 (row capture_q_hold)
     - 426.3, pass
     - 411.8, pass
     - 429.4, pass
   * - capture
     - fw setup margin at the FIFO flop (ps)
     - at least 0 (row capture_fw_setup)
     - 12.25, pass
     - 17.43, pass
     - 29.17, pass
   * - capture
     - fw hold margin at the FIFO flop (ps)
     - at least 0 (row capture_fw_hold)
     - 446.1, pass
     - 435.2, pass
     - 450.6, pass
   * - capture
     - fw errors
     - at most 0 (row capture_fw)
     - 0, pass
     - 0, pass
     - 0, pass
   * - capture
     - word strobes of a 10-cycle burst
     - exactly 2 (row capture_short_burst)
     - 2, pass
     - 2, pass
     - 2, pass
   * - capture
     - close pulses of a 10-cycle burst
     - at most 0 (row capture_short_close)
     - 0, pass
     - 0, pass
     - 0, pass
   * - capture
     - divider edges after the freeze
     - at most 0 (row capture_freeze)
     - 0, pass
     - 0, pass
     - 0, pass
   * - dac
     - VREF at code 0 (mV)
     - at most 60 (row vref_low, tt only, not held)
     - failed
     - 62.71, not held
     - 56.76, not held
   * - dac
     - VREF at code 63 (mV)
     - at least 190 (row vref_high, tt only, not held)
     - failed
     - 199.8, not held
     - 180.8, not held
   * - dac
     - smallest VREF step (mV)
     - at least 0 (row vref_monotonic)
     - failed
     - 2.168, pass
     - 1.95, pass
   * - dac_step
     - VREF settling to half a step, worst code step (ns)
     - at most 20 (DAC budget)
     - 7.697, pass
     - 8.893, pass
     - 12.38, pass
   * - dac_step
     - VREF kickback ripple, peak to peak (mV)
     -  
     - 0.8728
     - 0.7241
     - 0.8639
   * - dac_step
     - VREF step of the settling band (mV)
     -  
     - 2.176
     - 2.169
     - 1.951
   * - strobe
     - strobe delay range, codes 0 to 127 (ps)
     - at least 70 (row dqs_range)
     - 127.7, pass
     - 152.3, pass
     - 126.4, pass
   * - strobe
     - largest strobe step, codes 24 to 40 (ps)
     - at most 3 (row dqs_step)
     - 1.136, pass
     - 1.368, pass
     - 1.149, pass
   * - strobe
     - smallest strobe step between table codes (ps)
     - at least 0 (row dqs_monotonic)
     - 0.8331, pass
     - 0.679, pass
     - 0.7615, pass
   * - deskew
     - deskew range, codes 0 to 31 (ps)
     - at least 40 (row deskew_range)
     - 54.44, pass
     - 65.93, pass
     - 54.88, pass
   * - deskew
     - largest deskew step, codes 7 to 8, 15 to 16, 23 to 24 (ps)
     - at most 3 (row deskew_step)
     - 1.656, pass
     - 2.312, pass
     - 1.747, pass
   * - deskew
     - smallest deskew step between table codes (ps)
     - at least 0 (row deskew_monotonic)
     - 1.5, pass
     - 1.552, pass
     - 1.578, pass
   * - gate_table
     - gate delay, codes 0 to 15 (ps)
     -  
     - 2451
     - 2933
     - 2576
   * - gate_table
     - smallest gate delay step (ps)
     - at least 125 (gate_delay step aim)
     - 154.1, pass
     - 183.5, pass
     - 159.9, pass
   * - gate_table
     - largest gate delay step (ps)
     -  
     - 185.9
     - 229.5
     - 200.6
   * - gate_table
     - stray gate_en pulses after code changes
     -  
     - 1
     - 2
     - 2
   * - gate_clear
     - rising gate_en to the gate open (ps)
     -  
     - 57.13
     - 69.07
     - 58.47
   * - gate_clear
     - falling gate_en to the gate cleared (ps)
     -  
     - 47.68
     - 56.22
     - 47.13
   * - gate_clear
     - falling gate_en to the divider cleared (ps)
     -  
     - 62.12
     - 73.74
     - 62.32
   * - capture_chain
     - capture chain setup (ps)
     - at most 4 (capture chain budget)
     - 1.855, pass
     - 2.372, pass
     - 1.77, pass
   * - capture_chain
     - capture chain hold (ps)
     - at most 4 (capture chain budget)
     - 1.865, pass
     - 2.557, pass
     - 1.981, pass
   * - chained
     - code-0 offset of the chained run (ps)
     - -5 to 5 (row code0_offset)
     - -6.569, miss
     - -14.96, miss
     - -2.71, pass
   * - chained
     - DQ pad to sampler pins (ps)
     -  
     - 214.6
     - 271.1
     - 216.3
   * - chained
     - strobe pad to sampler clock (ps)
     -  
     - 212.2
     - 260.6
     - 213.2
   * - chained
     - strobe receiver duty error (ps)
     -  
     - 0.7143
     - 2.478
     - -2.703
   * - chained
     - duty error at the sampler clocks (ps)
     -  
     - 0.4581
     - 2.299
     - -2.888
   * - channel
     - single-bit pulse peak at the pad (mV)
     -  
     - 189.6
     - 187.9
     - 203.4
   * - channel
     - FEXT peak at the pad (mV)
     -  
     - 13.77
     - 12.5
     - 11.92
   * - rx_step
     - CTLE step peak over its final value
     -  
     - 1.239
     - 1.174
     - 1.287
   * - rx_offset
     - DQ receiver systematic offset (mV)
     -  
     - -0.0006421
     - -0.5037
     - 0.006725
   * - rx_offset
     - strobe receiver systematic offset (mV)
     -  
     - -0.0006421
     - -0.5037
     - 0.006725
   * - rx_offset
     - DQ receiver DC hysteresis (mV)
     -  
     - 16.6
     - 39.19
     - 3.79
   * - rx
     - receiver delay (ps)
     -  
     - 22.02
     - 40.49
     - 29.8
   * - rx
     - receiver added jitter (ps)
     - at most 5 (receiver budget)
     - 4.359, pass
     - 9.159, miss
     - 14.27, miss
   * - rx
     - receiver duty error on DQS (ps)
     - size at most 1 (receiver budget)
     - 1.445, miss
     - 3.213, miss
     - -2.478, miss
   * - sampler (the sampler before the byte's routes)
     - sampler setup (ps)
     - at most 3 (sampler budget)
     - 2.1, pass
     - 2.262, pass
     - 1.974, pass
   * - sampler
     - sampler hold (ps)
     -  
     - 1.4
     - -0.2621
     - 1.026
   * - sampler
     - sampler clock to q (ps)
     -  
     - 24.19
     - 28.42
     - 24.38

Every gate and capture row, the strobe and deskew tables, the capture chain and the DAC step hold at the three crossings. The receiver does not: its duty error on DQS (+1.4, +3.2 and -2.5 ps) and its added jitter at ss_hot_hv and ff_hot_lv (9.2 and 14.3 ps) exceed its block budgets, and its DC hysteresis reaches 39 mV at ss_hot_hv, because its load resistors and 8:3 output trim were balanced where the resistor spread moves with the process. The same cause moves the chained code-0 offset to -15.0 ps at ss_hot_hv. The gate's open pulse is 33 ps at the slow crossings and 74 ps at ff_hot_lv, outside its 40 to 60 ps window, because its width comes from a resistor charging MOS gate capacitance; every gate row still passes. The DAC's .dc code sweep finds no operating point above code 10 at ss_cold_hv, while the transient DAC step bench settles there in 7.7 ns. Each miss is listed in signoff/pending (crossed-rx, crossed-code0, crossed-open-pulse, crossed-dac-dc).

Logic through the stock flow
----------------------------

Bench flow (``python3 -m kouread.flow``, ``make flow``) runs the kit's stock OpenROAD flow in $FLOW_HOME on read_logic (flow/config.mk): synthesis by the flow's own Yosys script at the slow corner with its area ABC script, the pins on two opposite edges (the analog side's q, fw, wstb, codes, gate_req, phy_rst and odt_en on the left, the controller's on the right, flow/io_pins.tcl), 40 % core utilisation with every cell padded, global routing that keeps most nets off M2 (flow/fastroute.tcl), the clock tree, a timing repair after the tree with the SDC read again (flow/post_cts.tcl), global and detailed routing, extraction, and the worst setup and hold slack at each corner with the slow and fast Liberty of the kit loaded (flow/corner_slack.tcl, in the flow's final step). Four modules have a twin in flow/ that places kit cells in the flow: the clock gates of the FIFO entries and the burst and sweep registers are the kit's integrated clock gate ICGx1_ASAP7_75t_R (flow/clock_gate_asap7.sv; a latch and an AND in rtl/clock_gate.sv), the FIFO entries are DFFHQNx1_ASAP7_75t_R, the flop that the lane loads q and fw with and times them against (flow/fifo_entry_asap7.sv), the FIFO's pair read is an OA222 and an OAI21 a bit (flow/fifo_select_asap7.sv), and the data path's AND-ORs (the rotation on the two words read each cycle, the parity swap and the rotated word's join) are one AO22 a bit (flow/and_or_asap7.sv). tests/test_flow_twins.py simulates each twin on the kit's cell models against its RTL module in Icarus. The figures are read from the flow's own reports; a missing report or an unparsed line fails the bench.

The constraints (flow/read_logic.sdc, in ps) name where each number comes from:

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Constraint
     - Value
     - Source
   * - clk
     - 2000 ps
     - the controller clock, 500 MHz
   * - wstb
     - 500 ps, high 245.4 ps
     - one word of 8 bits at 16 Gb/s; the least high time over the capture bench's five corners (245.4 to 248.6 ps), whole run of commit aed7557
   * - wstb clock uncertainty
     - 22.22 ps
     - the DQS receiver's worst duty error (+3.21 ps at ss_hot_hv, ``make crossed``), its mismatch duty error at 3 sigma (4.74 ps at ss_hot, offset bench) and its worst added jitter (14.27 ps at ff_hot_lv, ``make crossed``), added in full
   * - q[*] input delay, max and min
     - 471.39 and 381.2 ps from wstb
     - the least q setup margin at wstb over the lane's seven points and the capture bench's five locked and three crossed corners, 31.01 ps (capture, ss_cold_hv), and the least hold margin, 387.4 ps (lane, ss_hot with doubled wire), against the FIFO flop's Liberty, with the flop's least setup (-2.4 ps) and hold (-6.2 ps) added back; runs named in flow/read_logic.sdc
   * - fw input delay, max and min
     - 490.15 and 417.6 ps from wstb
     - the least fw margins the same way, 12.25 ps (capture, ss_cold_hv) and 423.8 ps (lane, ss_hot with doubled wire)
   * - Gray pointer into the first synchroniser stage
     - at most 500 ps, no hold
     - one word strobe period, so that a clk edge sees at most one pointer bit in motion
   * - FIFO entries into clk registers
     - at most 4000 ps, no hold
     - an entry is read no earlier than two clk edges after its pointer reached the synchroniser
   * - rst_n
     - at most 2000 ps, no hold
     - asynchronous; released into clk by its own synchroniser and on the write side while the strobe is idle
   * - controller inputs and outputs (rd_cmd, register port, rd_data, rd_valid, training results)
     - 600 ps each way, from the mean clk arrival at the registers
     - 30 % of the period to the controller's clock-to-output or setup and wire; the register read flows from reg_addr to reg_rdata in one cycle and keeps 800 ps
   * - codes (VREF, deskew, strobe, gate_delay)
     - 15.9 ns output delay over 10 cycles
     - the settle count at reset (10 clk cycles) less the DAC's full-scale settling at ss_hot (DAC step bench, whole run of commit aed7557); the delay lines settle within 2.7 code-0 delays, under 1 ns
   * - gate_req, phy_rst, odt_en
     - within their cycle
     - gate training finds the gate_delay code for whatever fixed delay gate_req has; phy_rst and odt_en change only while reads are stopped
   * - derate
     - 0.95 early, 1.05 late
     - on every cell and net delay

Results of bench flow (``python3 -m kouread.flow --cores 4``) in the whole ``.ci/run`` of commit d3b3f4c, on the routed and extracted layout:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - cells of the flow's own synthesis
     - 9,069
     - 10,000 (architecture, project row logic_cells)
   * - FIFO entry flops in the final netlist, and those of another cell than DFFHQNx1
     - 520, 0
     - 0 (project row fifo_flop_cell)
   * - routing and DRC violations after detailed routing
     - 0
     - 0
   * - worst setup slack, slow corner (ns)
     - 0.068
     - at least 0
   * - worst hold slack, slow corner (ns)
     - 0.033
     - at least 0
   * - worst setup slack, fast corner (ns)
     - 0.033
     - at least 0
   * - worst hold slack, fast corner (ns)
     - 0.0045
     - at least 0
   * - derate (%)
     - 5.0
     - at least 5
   * - die
     - 61.7 x 61.7 um
     -
   * - CPU minutes (user and system; alone on the machine on a copy of the tree)
     - 50.3 (48.7)
     - 40 planned

The fast corner's worst setup path is fw into bit 64 of a FIFO entry, with the 22.22 ps of wstb uncertainty taken, and its worst hold path the write pointer's increment into its Gray code, both in a run of the same settings alone on the machine, which gave the same slacks. The stock flow's synthesis gives 9,069 cells (``make synth``, with the project's own ABC script, gives 8,372) against 11,048 in the run of commit 01ec713 (doc/failures.rst, Logic). The detailed router took 42.9 of the 50.3 CPU minutes (55.6 in the whole run of commit 76bf8de, with the same figures); its passes left 2,047, 259, 147, 1, 1 and 0 violations, and its first two reroute the whole die. The architecture planned 40 CPU minutes for this bench (signoff/pending, flow-cpu).

doc/plots/logic_routed.png shows the routed layers M2 to M7 of the run above (kouread/layout_plot.py as ``make flow-plot`` runs it, KLayout through $PYTHON_EXE: M2 blue, M3 red, M4 green, M5 orange, M6 violet, M7 black; the power grid is the wide M5 and M6 straps).

Two planted faults guard the logic and the constraints ([[fault]] in signoff/kouread.toml, patches in tests/cases/):

- prbs_seven_zeros: prbs_check without its seven-zero rule. Its test is the logic bench on the case s3_stuck_in_prbs_check_counted (``python3 -m kouread.logic.bench --case s3_stuck_in_prbs_check_counted --strict``): the stuck DQ predicts itself and is never counted, so the case fails; on the clean copy it passes (the fault check of that run).
- gray_bound_in_ns: the Gray pointer's bound written as 0.5, in ns, in the ps SDC. Its test is the stock flow through the clock tree and its timing repair (``python3 -m kouread.flow --through cts --strict``), which reads the slack at each corner from the same report script: -0.143 ns at the slow corner and -0.064 ns at the fast corner with the patch (3.9 CPU minutes), and 0.072 and 0.038 ns without it (3.6 CPU minutes), in the fault check of that run. It is not aimed at the flow rows, since a second whole flow would cost another 50 CPU minutes (signoff/pending, fault-flow-rows).

IBIS and IBIS-AMI views
-----------------------

The IBIS file kouread_dq.ibs describes the DQ pin as the board sees it: the pad and its ESD clamps (pad_esd), the 40 ohm termination (odt) and the DQ receiver's input (rx, with its bias and VREF at code 31). Its pin DQ takes one of two models through the selector DQ_IN: kouread_dq_odt40 with the termination on and kouread_dq_hiz with it off. Both are Model_type Input. Because the termination pulls down to ground, its current is in [GND Clamp], which with [POWER Clamp] spans -Vddq to 2 Vddq of the widest column, so that no simulator extrapolates a table. The package keywords are zero, since the package is part of the channel model. Vinl and Vinh lie 8 mV either side of VREF at mid-swing (Vddq/4), the receiver's residual offset limit after training. The terminated model carries the receiver's AMI model in [Algorithmic Model].

You build both views with ``make ibis`` (into build/ibis; ``CORNER`` picks the column that is judged). The file is generated and is not committed. kouread/ibis.py runs the transistors at tt, ss_hot and ff_cold for the typ, min and max columns:

* A ``.dc`` sweep of the pin from -0.6 to 1.1 V in 1 mV steps gives the current into the pin and the part of it that leaves through the clamps' own vddq supply, which is the [POWER Clamp] current. The rest is the [GND Clamp] current.
* The table rows are points of that sweep, chosen where linear interpolation misses most, until every column is followed within 0.5 % or the table holds 100 rows.
* An ``.ac`` run at mid-swing gives C_comp as the imaginary part of the pin admittance at 4 GHz. Each ``ac`` deck starts Newton from the sweep's solution at its bias.

The bench (``python3 -m kouread.ibis``, signoff bench ``ibis``) writes the file, reads it back with pyibis-ami's IBIS parser and judges its own corner's column against a second transistor run at points that the tables do not hold. The sweep is offset by half a step, and C is taken at 0, 1/4, 1/2, 3/4 and all of the swing (Vddq/2 terminated, Vddq open) and at 0.5 to 8 GHz in 0.5 GHz steps, the extraction point left out. A current is compared against the larger of its own size and 1 % of the table's largest current, so that the nA leakage of a clamp that is off counts as a small absolute error.

.. list-table:: IBIS tables and C_comp (schematic)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ (tt)
     - min (ss_hot)
     - max (ff_cold)
   * - C_comp, ODT on (fF)
     - 201.95
     - 241.54
     - 162.54
   * - C_comp, ODT off (fF)
     - 253.55
     - 293.53
     - 215.60
   * - Worst C error over bias and frequency (%), row ibis_cin, at most 10
     - 3.37
     - 5.63
     - 3.88
   * - Worst I-V error off the table rows (%), row ibis_iv, at most 10
     - 0.50
     - 0.55
     - 0.49

Rows: the terminated model's [GND Clamp] needs 9, its [POWER Clamp] 69 and the open model's [GND Clamp] 54. The largest C error, 5.6 %, is in the open model at ss_hot at 0.36 V and 0.5 GHz, where the termination's series resistor and its switch's junctions add 17.5 fF to C_comp's 293.5 fF. The terminated model is within 0.94 % at tt and ss_hot.

The AMI model (ami/kouread_rx.py, ami/kouread_rx.cpp.em) is the receiver's CTLE. Its configuration fits one zero and two poles to the committed parameter set's CTLE step at each of the three corners and writes kouread_rx.ami through pyibis-ami's mk_model, with the three frequencies as Corner parameters. ``make ami`` compiles the C++ model with g++ -O2 (never -march=native). AMI_Init filters every row of the impulse matrix through the fitted H(s) by the bilinear transform. The bench reads the .ami file back, takes its corner's column, runs the model's pad and FEXT pulses through AMIModel as the channel and one aggressor, and compares the eye width of the result with that of the link model's receiver for the same PRBS7 (254 bits after 16 that are left out) and aggressor bits, at the mid-swing threshold.

.. list-table:: IBIS-AMI receiver against the link model (model)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ (tt)
     - min (ss_hot)
     - max (ff_cold)
   * - CTLE zero (GHz)
     - 3.240
     - 2.267
     - 5.167
   * - CTLE poles (GHz)
     - 5.484, 16.10
     - 3.472, 18.49
     - 10.29, 13.35
   * - Worst fitted step error (% of the final value)
     - 3.09
     - 4.67
     - 2.20
   * - Eye width through AMIModel (ps)
     - 57.38
     - 56.93
     - 57.46
   * - Eye width of the link model (ps)
     - 57.28
     - 57.08
     - 57.46
   * - Error (%), row ibis_ami, at most 20
     - 0.18
     - 0.26
     - 0.004

Figures from the IBIS bench run on the tree of this section at each corner alone (1.3 CPU minutes a corner). The fit leaves out the CTLE's delay of under 0.7 ps, which moves every crossing alike.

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
     - 12 kohm ladder from VDDQ, 59.7 to 190.3 mV in 2.07 mV steps at tt, six-level tree of 6-fin NMOS pass devices, 200 fF on vref; settles to half a step within 16 ns of a full-scale code change with the receiver on vref.
   * - rx_bias
     - ibias vdd vss
     - Beta-multiplier reference with start-up, shared by the nine receivers of a byte.
   * - rx
     - inp inn out outb ibias vdd vss
     - PMOS slvt input pair of 48 fins with RC degeneration (CTLE), mirror-loaded gain pairs, inverters to rail. The same cell receives DQ against VREF and DQS_t against DQS_c.
   * - dq_replica
     - in out vdd vss
     - Copy of the gate's pass path, the delay line input and tap-0 mux, the interpolator at code 0, the clock buffer and both clock trees with every slice's clock pin, its output at the far tap of the tree on the clk_f trunk, device for device (tests/test_replica.py holds the devices, fins and route sections equal).
   * - deskew
     - in code4..code0 out outb vdd vss
     - slvt inverter chain with 31 switched inverter loads; the two MSBs are thermometer coded.
   * - sampler
     - clk inp inn q qb vdd vss
     - Data buffer (1 then 8 fins), local clock buffer (4 then 12 fins), SLVT StrongARM latch (16-fin tail, 8-fin pair, 6-fin latch), NAND SR latch with 6-fin input PMOS, and a q buffer. Clock pin of 8 fins of gate.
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
     - Complementary drivers aligned by cross-coupled pairs, 32-fin predrivers and 128-fin outputs into the two trunks of the clock trees.
   * - clk_div
     - clk open gate_en rst c2_1 c2_0 c4_3..c4_0 wstb fw close vdd vss
     - Toggle flop and Johnson counter reset by open, phase drivers tapered to 192 SLVT fins into the phase trees of the byte's eight demuxes, word strobe per 8 bits with the first-word flag fw beside q (both behind a 24-fin driver into their route to the logic), close after the 16th falling edge, frozen by the falling gate_en or rst until the next open.
   * - demux
     - dr df c2_1 c2_0 c4_3..c4_0 q7..q0 vdd vss
     - 17 static flops: 1:4 per sampler and an output register loaded once per word, each q bit behind a 6 and 24-fin driver into its route to the logic.
   * - dram_tx (bench)
     - in oe pad vddq vdd vss
     - N-over-N DRAM driver with output enable, predriven by NAND gates and inverters.
   * - channel (bench)
     - dq, agg, dqs_t, dqs_c near and far
     - Lossless 40 ohm line of 150 ps behind 12 RLGC sections with skin and dielectric branches. 5.08 dB at 8 GHz, FEXT -25.0 dB at tt.
   * - code_drive (bench)
     - in out vdd vss
     - Two inverters behind each code source.
   * - clock_load
     - trunk near far vdd vss
     - The tree of one sampler clock (doc/floorplan.rst): 75 um of M7 trunk to the middle of each half of the byte, a 96-fin inverting repeater there and a tee to four slices, in 12.5 um RC sections, with the other seven slices' sampler clock pins at their taps. far is DQ0, where the lane's samplers hang, and near is DQ1. The repeaters are part of the strobe path and draw from its supply in the lane.
   * - demux_load (bench)
     - c2_1 c2_0 c4_3..c4_0, the same six at the far tap, vdd vss
     - The trees of the six divider phases on M6, with the other seven demuxes' clock-pin devices at their taps.
   * - fifo_load (bench)
     - q7..q0 fw wstb at the demux and clk_div, the same ten at the pins, vss
     - The read FIFO's flop pins on q, fw and wstb, with the pin capacitance of DFFHQNx1_ASAP7_75t_R from the kit's Liberty at the corner's process, behind 100 um of M7 route from DQ0's demux and 25 um from clk_div.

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
     - 2.07, -0.57, 33.0
     - 2.60, -1.10, 39.3 (ss_cold)
     -
     - benches/sampler_tb.sp (``python3 -m kouread.spice``, here on commit b7febad)
   * - Replica minus strobe fixed path at code 0 (ps)
     - +0.18
     - +0.30 (ss_cold)
     - +0.18 (ff_hot)
     - benches/replica_tb.sp

The receiver figures are from the present cell, whose gain stage has twice the current of the first cut. The replica bench leaves out the receiver, which both paths share. Setup and hold are the data-to-clock times at the sampler pins where the latch fails, with its local clock buffer and q buffer inside; the clock to q counts both. The other rows of this table were measured before the byte's routes and the present sampler.
