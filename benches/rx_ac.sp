* Receiver CTLE small-signal gain

* Supplies
vsupply vdd 0 {vdd}
vio vddq 0 {vddq}

* Inputs near 125 mV, small signal on inp
* Hold inp 5 mV above inn so that the cross-coupled output pair rests at a clean operating point.
vdata data 0 dc 130m ac 1
Rdriver data inp 20
Rtop vddq vref 3k
Rbottom vref 0 1k
Cvref vref 0 100f

* Receiver and the byte bias
* The receiver sits at the far end of the bias line as DQ0, and the DQS receiver's tails at the centre.
xbias ibias vdd 0 rx_bias
xline ibias dq_bias vdd 0 bias_line
xdqs_tails ibias vdd 0 rx_tail_load
xrx inp vref out outb dq_bias vdd 0 rx

* Next-stage inverters
Nloadn1 next1 out 0 0 nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nloadp1 next1 out vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nloadn2 next2 outb 0 0 nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nloadp2 next2 outb vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

.ac dec 40 100meg 40g

.control
run

* Gain from inp to the differential first-stage output
let gain = db(v(xrx.an) - v(xrx.ap))
let gain_low = gain[0]
let gain_peak = vecmax(gain)
let peaking_db = gain_peak - gain_low
let peak_ghz = vecmax((gain ge gain_peak) * real(frequency)) / 1e9

* Read the first point at or above 8 GHz
let near8 = (real(frequency) ge 8e9) * (real(frequency) lt 8.47e9)
let peaking_8g_db = vecmax(near8 * gain + (1 - near8) * -1e3) - gain_low
print gain_low gain_peak peaking_db peak_ghz peaking_8g_db
.endc

.end
