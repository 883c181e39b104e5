* Receiver bias line

* 12.5 um of the ibias spine, M5 0.12 um wide
.subckt bias_route_section near far vss
Rspine near far {48.25*rscale} $ 3.86 ohm/um over 12.5 um
Cnear near vss {1.9375f*wire*cscale} $ half of 0.31 fF/um over 12.5 um
Cfar far vss {1.9375f*wire*cscale} $ the other half
.ends bias_route_section

* Tail mirrors of one receiver
* Each tail drains into a copy of the stage it feeds, so its drain follows the pair's VGS and the
* load drop at every corner and the tail current tracks the real one. The copied input pair takes
* its gate from a tap on its load, near VDDQ/4 at tt, in place of the pad and VREF.
.subckt rx_tail_load ibias vdd vss
Ntailp source ibias vdd vdd pmos_lvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ 20 fins, as the CTLE tail in rx
Ntailn source ibias vdd vdd pmos_lvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)} $ its twin
Ntailp2 gain_source ibias vdd vdd pmos_lvt l=20n nfin=72 asej={aj(72)} adej={aj(72)} psej={pj(72)} pdej={pj(72)} $ 72 fins, as the gain-stage tail in rx
Ntailn2 gain_source ibias vdd vdd pmos_lvt l=20n nfin=72 asej={aj(72)} adej={aj(72)} psej={pj(72)} pdej={pj(72)} $ its twin

* First-stage copy
Ninput load tap source vdd pmos_slvt l=20n nfin=96 asej={aj(96)} adej={aj(96)} psej={pj(96)} pdej={pj(96)} $ both 48-fin input devices at their own current density
Rupper load tap {220*rscale} $ with Rlower, the two 1.4 kohm loads in parallel
Rlower tap vss {480*rscale} $ tap at 0.69 of the load drop, 125 mV at tt

* Gain-stage copy
Ngain mirror load gain_source vdd pmos_slvt l=20n nfin=192 asej={aj(192)} adej={aj(192)} psej={pj(192)} pdej={pj(192)} $ the four 48-fin gain devices, gates on the first-stage load as in rx
Nmirror mirror mirror vss vss nmos_slvt l=20n nfin=96 asej={aj(96)} adej={aj(96)} psej={pj(96)} pdej={pj(96)} $ the four 24-fin mirror devices, same current density as the diodes
.ends rx_tail_load

* Spine from the byte centre to DQ0 and to DQ7, with the seven other DQ receivers' tails
* The centre (ibias) takes rx_bias and the DQS receiver, far takes DQ0's receiver at 112.5 um. Taps
* sit every 25 um from 37.5 um, behind the pads.
.subckt bias_line ibias far vdd vss

* Spine towards DQ0
Xleft1 ibias left1 vss bias_route_section
Xleft2 left1 left2 vss bias_route_section
Xleft3 left2 left3 vss bias_route_section
Xleft4 left3 left4 vss bias_route_section
Xleft5 left4 left5 vss bias_route_section
Xleft6 left5 left6 vss bias_route_section
Xleft7 left6 left7 vss bias_route_section
Xleft8 left7 left8 vss bias_route_section
Xleft9 left8 far vss bias_route_section

* Spine towards DQ7
Xright1 ibias right1 vss bias_route_section
Xright2 right1 right2 vss bias_route_section
Xright3 right2 right3 vss bias_route_section
Xright4 right3 right4 vss bias_route_section
Xright5 right4 right5 vss bias_route_section
Xright6 right5 right6 vss bias_route_section
Xright7 right6 right7 vss bias_route_section
Xright8 right7 right8 vss bias_route_section
Xright9 right8 right9 vss bias_route_section

* DQ3 to DQ1, then DQ4 to DQ7
Xdq3 left3 vdd vss rx_tail_load
Xdq2 left5 vdd vss rx_tail_load
Xdq1 left7 vdd vss rx_tail_load
Xdq4 right3 vdd vss rx_tail_load
Xdq5 right5 vdd vss rx_tail_load
Xdq6 right7 vdd vss rx_tail_load
Xdq7 right9 vdd vss rx_tail_load
.ends bias_line
