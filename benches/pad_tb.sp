Pad, termination and driver DC and small-signal bench

* Supplies
Vdd vd 0 {vdd}
Vq vq 0 {vddq}
Ven en 0 {vdd}

* Pad with clamps and termination at 125 mV
Vpad pad 0 dc 0.125 ac 1
Xesd pad vq 0 pad_esd
Xodt pad en 0 odt

* Pad with clamps alone
Vesd padesd 0 dc 0.125 ac 1
Xesdalone padesd vq 0 pad_esd

* Pad with clamps at the top of the swing
Vleak padleak 0 dc 0.25
Xesdleak padleak vq 0 pad_esd

* Termination alone
Vodt padodt 0 dc 0.125
Xodtalone padodt en 0 odt

* Driver with the pull-up at the high level and the pull-down at mid swing
* The pull-up holds the near pad at 260 mV, so that the far pad sees 250 mV after the 1.6 ohm line.
Vup padup 0 dc 0.26
Xup vd vd padup vq vd 0 dram_tx
Vdn paddn 0 dc 0.125
Xdn 0 vd paddn vq vd 0 dram_tx

* Driver levels into 40 ohm
Xhigh vd vd padhigh vq vd 0 dram_tx
Rhigh padhigh 0 40
Xlow 0 vd padlow vq vd 0 dram_tx
Rlow padlow 0 40
Xoff vd 0 padoff vq vd 0 dram_tx
Roff padoff 0 40

* Skip the first Newton pass and shunt every node with 1 Gohm. Without both, the held drivers report a
* singular BSIM-CMG thermal node (#t) at one corner or another, which the runner counts as a failure.
.option noopiter rshunt=1e9

.control
op
let r_odt = 0.125 / -i(Vodt)
let switch_share = v(xodtalone.mid) / 0.125
let r_pullup = (v(vq) - 0.26) / i(Vup)
let r_pulldown = 0.125 / -i(Vdn)
let v_high = v(padhigh)
let v_low = v(padlow)
let v_released = v(padoff)
* The shunts add about 1 nA here, so only the hot figures mean anything
let i_esd_250 = -i(Vleak)
print r_odt switch_share r_pullup r_pulldown v_high v_low v_released i_esd_250
ac lin 1 1e9 1e9
let c_pad_odt = -imag(i(Vpad)) / (2 * pi * 1e9)
let c_pad = -imag(i(Vesd)) / (2 * pi * 1e9)
print c_pad c_pad_odt
quit
.endc
.end
