* Far-pad high level of the DRAM driver
* The DC high level through the channel, pads and ODT, with the idle lines terminated in 40 ohm
Vdd vd 0 {vdd}
Vq vq 0 {vddq}
Xtx vd vd dqn vq vd 0 dram_tx
Xdqnpad dqn vq 0 pad_esd
Xline dqn dqf aggn aggf dqstn dqstf dqscn dqscf 0 channel
Xdqfpad dqf vq 0 pad_esd
Xdqfodt dqf vd 0 odt
Raggn aggn 0 40
Raggf aggf 0 40
Rdqstn dqstn 0 40
Rdqstf dqstf 0 40
Rdqscn dqscn 0 40
Rdqscf dqscf 0 40
.option noopiter rshunt=1e9
.control
op
let far_high = v(dqf)
let near_high = v(dqn)
let i_line = -i(Vq)
let r_line = (v(dqn) - v(dqf)) / (-i(Vq))
let r_up_high = (v(vq) - v(dqn)) / (-i(Vq))
let r_odt_high = v(dqf) / (-i(Vq))
print far_high near_high i_line r_line r_up_high r_odt_high
quit
.endc
.end
