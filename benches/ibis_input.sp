DQ input as the board sees it, DC and small-signal

* Supplies
* The clamps return to a vddq source of their own, so its current is the power clamp's alone.
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}
Vqpad vddq_pad 0 {vddq}

* Termination enable through its driver, from odt_src (stimulus)
Ren odt_src en_in 1k
Xen en_in en vdd 0 code_drive

* VREF at code 31 through the code drivers
Vv0 v0_src 0 {vdd}
Vv1 v1_src 0 {vdd}
Vv2 v2_src 0 {vdd}
Vv3 v3_src 0 {vdd}
Vv4 v4_src 0 {vdd}
Vv5 v5_src 0 0
Rv0 v0_src v0_in 1k
Rv1 v1_src v1_in 1k
Rv2 v2_src v2_in 1k
Rv3 v3_src v3_in 1k
Rv4 v4_src v4_in 1k
Rv5 v5_src v5_in 1k
Xv0 v0_in v0 vdd 0 code_drive
Xv1 v1_in v1 vdd 0 code_drive
Xv2 v2_in v2 vdd 0 code_drive
Xv3 v3_in v3 vdd 0 code_drive
Xv4 v4_in v4 vdd 0 code_drive
Xv5 v5_in v5 vdd 0 code_drive
Xdac v5 v4 v3 v2 v1 v0 vref vdd vddq 0 vref_dac

* Pad, clamps, termination and the DQ receiver's input
* Vpin sets the pin voltage; its current is the current into the pin, sign aside. The receiver
* sits at the far end of the bias line as DQ0, and the DQS receiver's tails at the centre.
Vpin pin 0 dc 0 ac 1
Xesd pin vddq_pad 0 pad_esd
Xodt pin en 0 odt
Xbias ibias vdd 0 rx_bias
Xline ibias dq_bias vdd 0 bias_line
Xdqs_tails ibias vdd 0 rx_tail_load
Xrx pin vref rx_out rx_outb dq_bias vdd 0 rx
Xload rx_out load vdd 0 code_drive
Xloadb rx_outb loadb vdd 0 code_drive

* Shunt every node with 1 Tohm, under 2 pA at the sweep's ends. Without it the held drivers report a
* singular BSIM-CMG thermal node (#t) at some operating points.
.options rshunt=1e12

* stimulus begin
* stimulus end

.end
