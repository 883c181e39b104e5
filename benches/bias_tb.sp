Byte bias line with eight DQ receivers switching beside the DQS receiver

* Supplies
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}
Vodt odt_en 0 {vdd}
Vref vref 0 {vddq/4}

* Quiet or switching DQ
* bias_check.py runs the deck again with switching=0 for the quiet reference, so both runs keep
* the same source breakpoints and time steps up to the first DQ edge.
.param switching=1

* All eight DQ from ones to zeros and back, each edge on a DQS edge, 15 ps edges
* The edges sit on DQS edges 21, 34, 47 and 60, so the strobe falls at the first and rises at the second.
Vdata data 0 pwl(0 {vddq} 1512.5p {vddq} 1527.5p {vddq*(1-switching)}
+ 2325.0p {vddq*(1-switching)} 2340.0p {vddq}
+ 3137.5p {vddq} 3152.5p {vddq*(1-switching)}
+ 3950.0p {vddq*(1-switching)} 3965.0p {vddq})

* DQ pads with the DRAM driver (vddq behind 40 ohm), clamps and termination
* No channel sits between driver and pad, so the pad edges are faster than in the lane, which is
* the harsher case for the kick through the tails onto ibias.
Rdriver0 data pad_dq0 40
Rdriver1 data pad_dq1 40
Rdriver2 data pad_dq2 40
Rdriver3 data pad_dq3 40
Rdriver4 data pad_dq4 40
Rdriver5 data pad_dq5 40
Rdriver6 data pad_dq6 40
Rdriver7 data pad_dq7 40
Xesd0 pad_dq0 vddq 0 pad_esd
Xesd1 pad_dq1 vddq 0 pad_esd
Xesd2 pad_dq2 vddq 0 pad_esd
Xesd3 pad_dq3 vddq 0 pad_esd
Xesd4 pad_dq4 vddq 0 pad_esd
Xesd5 pad_dq5 vddq 0 pad_esd
Xesd6 pad_dq6 vddq 0 pad_esd
Xesd7 pad_dq7 vddq 0 pad_esd
Xodt0 pad_dq0 odt_en 0 odt
Xodt1 pad_dq1 odt_en 0 odt
Xodt2 pad_dq2 odt_en 0 odt
Xodt3 pad_dq3 odt_en 0 odt
Xodt4 pad_dq4 odt_en 0 odt
Xodt5 pad_dq5 odt_en 0 odt
Xodt6 pad_dq6 odt_en 0 odt
Xodt7 pad_dq7 odt_en 0 odt

* DQS pair at 8 GHz through the same network
vstrobet strobet 0 pulse(0 {vddq} 200p 15p 15p 47.5p 125p)
vstrobec strobec 0 pulse({vddq} 0 200p 15p 15p 47.5p 125p)
Rdrivet strobet pad_dqs_t 40
Rdrivec strobec pad_dqs_c 40
Xesd_t pad_dqs_t vddq 0 pad_esd
Xesd_c pad_dqs_c vddq 0 pad_esd
Xodt_t pad_dqs_t odt_en 0 odt
Xodt_c pad_dqs_c odt_en 0 odt

* Bias and its spine, as in bias_line with every DQ receiver real
Xbias ibias vdd 0 rx_bias
Xleft1 ibias left1 0 bias_route_section
Xleft2 left1 left2 0 bias_route_section
Xleft3 left2 left3 0 bias_route_section
Xleft4 left3 left4 0 bias_route_section
Xleft5 left4 left5 0 bias_route_section
Xleft6 left5 left6 0 bias_route_section
Xleft7 left6 left7 0 bias_route_section
Xleft8 left7 left8 0 bias_route_section
Xleft9 left8 far 0 bias_route_section
Xright1 ibias right1 0 bias_route_section
Xright2 right1 right2 0 bias_route_section
Xright3 right2 right3 0 bias_route_section
Xright4 right3 right4 0 bias_route_section
Xright5 right4 right5 0 bias_route_section
Xright6 right5 right6 0 bias_route_section
Xright7 right6 right7 0 bias_route_section
Xright8 right7 right8 0 bias_route_section
Xright9 right8 right9 0 bias_route_section

* Receivers at their taps, DQS at the centre
Xrx_dq0 pad_dq0 vref dq0_out dq0_outb far vdd 0 rx
Xrx_dq1 pad_dq1 vref dq1_out dq1_outb left7 vdd 0 rx
Xrx_dq2 pad_dq2 vref dq2_out dq2_outb left5 vdd 0 rx
Xrx_dq3 pad_dq3 vref dq3_out dq3_outb left3 vdd 0 rx
Xrx_dq4 pad_dq4 vref dq4_out dq4_outb right3 vdd 0 rx
Xrx_dq5 pad_dq5 vref dq5_out dq5_outb right5 vdd 0 rx
Xrx_dq6 pad_dq6 vref dq6_out dq6_outb right7 vdd 0 rx
Xrx_dq7 pad_dq7 vref dq7_out dq7_outb right9 vdd 0 rx
Xrx_dqs pad_dqs_t pad_dqs_c dqs_out dqs_outb ibias vdd 0 rx

* Next-stage inputs
Xload_dq0 dq0_out load_dq0 vdd 0 code_drive
Xload_dq0b dq0_outb load_dq0b vdd 0 code_drive
Xload_dq1 dq1_out load_dq1 vdd 0 code_drive
Xload_dq1b dq1_outb load_dq1b vdd 0 code_drive
Xload_dq2 dq2_out load_dq2 vdd 0 code_drive
Xload_dq2b dq2_outb load_dq2b vdd 0 code_drive
Xload_dq3 dq3_out load_dq3 vdd 0 code_drive
Xload_dq3b dq3_outb load_dq3b vdd 0 code_drive
Xload_dq4 dq4_out load_dq4 vdd 0 code_drive
Xload_dq4b dq4_outb load_dq4b vdd 0 code_drive
Xload_dq5 dq5_out load_dq5 vdd 0 code_drive
Xload_dq5b dq5_outb load_dq5b vdd 0 code_drive
Xload_dq6 dq6_out load_dq6 vdd 0 code_drive
Xload_dq6b dq6_outb load_dq6b vdd 0 code_drive
Xload_dq7 dq7_out load_dq7 vdd 0 code_drive
Xload_dq7b dq7_outb load_dq7b vdd 0 code_drive
Xload_dqs dqs_out load_dqs vdd 0 code_drive
Xload_dqsb dqs_outb load_dqsb vdd 0 code_drive

* Cap the step at 1 ps to resolve strobe delay changes well under 1 ps
* A 0.5 ps cap moves the worst change at ss_hot by 0.002 ps.
* Newton tolerances of 0.1 mV and 1 nA: timing moves by under 0.1 ps, and each time point takes fewer iterations
.options vntol=1e-4 abstol=1e-9
.tran 0.5p 4.8n 0 1p

.control
set num_threads=1
save v(data) v(pad_dq0) v(pad_dq7) v(vref) v(pad_dqs_t) v(pad_dqs_c) v(dqs_out) v(dq0_out) v(vdd) v(ibias) v(left3) v(left5) v(left7) v(far) v(right3) v(right5) v(right7) v(right9)
run
write bias_tb.raw
quit
.endc

.end
