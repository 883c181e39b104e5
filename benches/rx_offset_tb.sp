DQ and strobe receiver offsets, DC swept both ways

* Supplies
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* Receiver references
* Both references are DC sources at half the pad swing. The DAC's own level is tabulated by
* dac_dc_tb.sp; with it on inn, the solutions below the trip point do not converge at ss_cold.
Vref vref 0 {vddq/4}

* Receivers and the byte bias
* The strobe pair sits at half the pad swing; each input is parked well past the trip point
* while the other receiver is swept, so that no solution starts on a balanced latch. The DQ
* receiver sits at the far end of the bias line as DQ0 and the strobe receiver at its centre.
Xbias ibias vdd 0 rx_bias
Xline ibias dq_bias vdd 0 bias_line
Vdq pad_dq 0 {vddq/2}
Xrx_dq pad_dq vref dq_out dq_outb dq_bias vdd 0 rx
Vt pad_dqs_t 0 {vddq/4+0.05}
Vc pad_dqs_c 0 {vddq/4}
Xrx_dqs pad_dqs_t pad_dqs_c dqs_out dqs_outb ibias vdd 0 rx

* Next-stage inputs; a DC solution carries no current into them
Xload_dq dq_out load_dq vdd 0 code_drive
Xload_dqb dq_outb load_dqb vdd 0 code_drive
Xload_dqs dqs_out load_dqs vdd 0 code_drive
Xload_dqsb dqs_outb load_dqsb vdd 0 code_drive

* Sweep 40 mV either side of each reference in 0.2 mV steps, up and then down
* Both trip points stay inside the span with 40 mV of DC hysteresis and up to 15 mV of offset.
* A crossed corner has shown 39 mV of hysteresis.
.control
op
let low = v(vref) - 0.04
let high = v(vref) + 0.04
set dq_low = $&low
set dq_high = $&high
let low = v(pad_dqs_c) - 0.04
let high = v(pad_dqs_c) + 0.04
set dqs_low = $&low
set dqs_high = $&high
dc vdq $dq_low $dq_high 0.0002
write rx_offset_dq_up.raw v(pad_dq) v(vref) v(dq_out) v(vdd)
dc vdq $dq_high $dq_low -0.0002
write rx_offset_dq_down.raw v(pad_dq) v(vref) v(dq_out) v(vdd)
dc vt $dqs_low $dqs_high 0.0002
write rx_offset_dqs_up.raw v(pad_dqs_t) v(pad_dqs_c) v(dqs_out) v(vdd)
dc vt $dqs_high $dqs_low -0.0002
write rx_offset_dqs_down.raw v(pad_dqs_t) v(pad_dqs_c) v(dqs_out) v(vdd)
quit
.endc

.end
