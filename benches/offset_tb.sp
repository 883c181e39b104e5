DQ front end and strobe receiver trip points, inputs ramped down and up

* Supplies
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* stimulus begin
* DAC code 32; the DQ pad ramps 70 mV either side of 126 mV, DQS_t 70 mV either side of DQS_c
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0
Vc4 c4_src 0 0
Vc5 c5_src 0 {vdd}
Vdq pad_dq 0 pwl(0n 0.196 1n 0.196 3.8n 0.056 6.6n 0.196)
Vt pad_dqs_t 0 pwl(0n {vddq/4+0.07} 1n {vddq/4+0.07} 3.8n {vddq/4-0.07} 6.6n {vddq/4+0.07})
.save v(dq_out) v(dqs_out) v(pad_dq) v(pad_dqs_c) v(pad_dqs_t) v(vdd) v(vref)
.tran 1p 6.6n 0 5p
* stimulus end

* Code bits through 1 kohm and a code driver each, as the logic drives them
Rc0 c0_src c0_in {1k*rscale}
Rc1 c1_src c1_in {1k*rscale}
Rc2 c2_src c2_in {1k*rscale}
Rc3 c3_src c3_in {1k*rscale}
Rc4 c4_src c4_in {1k*rscale}
Rc5 c5_src c5_in {1k*rscale}
Xc0 c0_in code0 vdd 0 code_drive
Xc1 c1_in code1 vdd 0 code_drive
Xc2 c2_in code2 vdd 0 code_drive
Xc3 c3_in code3 vdd 0 code_drive
Xc4 c4_in code4 vdd 0 code_drive
Xc5 c5_in code5 vdd 0 code_drive

* Front end: the DAC on the DQ receiver's reference, the strobe receiver, one bias for both
* A mismatch run points Xdac, Xbias, Xrx_dq and Xrx_dqs at its own copies of their cells. The DQ
* receiver sits at the far end of the bias line as DQ0 and the strobe receiver at its centre.
Xdac code5 code4 code3 code2 code1 code0 vref vdd vddq 0 vref_dac
Xbias ibias vdd 0 rx_bias
Xline ibias dq_bias vdd 0 bias_line
Xrx_dq pad_dq vref dq_out dq_outb dq_bias vdd 0 rx
Xrx_dqs pad_dqs_t pad_dqs_c dqs_out dqs_outb ibias vdd 0 rx
Vc pad_dqs_c 0 {vddq/4}

* Next-stage inputs
Xload_dq dq_out load_dq vdd 0 code_drive
Xload_dqb dq_outb load_dqb vdd 0 code_drive
Xload_dqs dqs_out load_dqs vdd 0 code_drive
Xload_dqsb dqs_outb load_dqsb vdd 0 code_drive

* Ramps in place of a DC sweep
* A DC sweep must jump across the latch's fold at each trip point, where Newton, gmin stepping,
* source stepping and the transient operating point all fail for some seeds once the DAC sits on
* the input. A ramp carries the latch through its jump as the circuit itself does. Each trip is
* read at the receiver's own inputs, so the lag of vref behind the DQ ramp drops out. Steps of
* 20 ps or more miss the latch's jump and end in a time step too small. Newton takes 0.1 mV and 1 nA,
* which moves a trip point by far less than 0.01 mV.
.option method=gear vntol=1e-4 abstol=1e-9

.control
run
write offset_tb.raw
quit
.endc

.end
