* VREF DAC code sweep

* Supplies
vsupply vdd 0 {vdd}
vio vddq 0 {vddq}

* Code bits, inverted 20 ps edges through a 2+2 fin inverter each
* A staircase of 23 codes from 0 to 63 is held 25 ns a code, then come the full-scale jumps 63 to 0 and
* 0 to 63 and the mid-scale step 31 to 32. Steps between codes that are not adjacent are divided by their distance.
vbit0 bit0 0 pwl(
+ 0 {vdd} 25n {vdd} 25.02n 0 50n 0 50.02n {vdd} 75n {vdd} 75.02n 0 125n 0 125.02n {vdd}
+ 150n {vdd} 150.02n 0 175n 0 175.02n {vdd} 200n {vdd} 200.02n 0 225n 0 225.02n {vdd}
+ 275n {vdd} 275.02n 0 300n 0 300.02n {vdd} 325n {vdd} 325.02n 0 375n 0 375.02n {vdd}
+ 400n {vdd} 400.02n 0 425n 0 425.02n {vdd} 450n {vdd} 450.02n 0 475n 0 475.02n {vdd}
+ 500n {vdd} 500.02n 0 525n 0 525.02n {vdd} 550n {vdd} 550.02n 0 575n 0 575.02n {vdd}
+ 600n {vdd} 600.02n 0 650n 0 650.02n {vdd})
Ndriven0 code0 bit0 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndrivep0 code0 bit0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cbit0 code0 0 {0.15f*wire*cscale}
vbit1 bit1 0 pwl(
+ 0 {vdd} 50n {vdd} 50.02n 0 125n 0 125.02n {vdd} 150n {vdd} 150.02n 0 175n 0 175.02n {vdd}
+ 200n {vdd} 200.02n 0 225n 0 225.02n {vdd} 250n {vdd} 250.02n 0 300n 0 300.02n {vdd}
+ 350n {vdd} 350.02n 0 375n 0 375.02n {vdd} 400n {vdd} 400.02n 0 425n 0 425.02n {vdd}
+ 450n {vdd} 450.02n 0 475n 0 475.02n {vdd} 525n {vdd} 525.02n 0 575n 0 575.02n {vdd}
+ 600n {vdd} 600.02n 0 650n 0 650.02n {vdd})
Ndriven1 code1 bit1 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndrivep1 code1 bit1 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cbit1 code1 0 {0.15f*wire*cscale}
vbit2 bit2 0 pwl(
+ 0 {vdd} 100n {vdd} 100.02n 0 125n 0 125.02n {vdd} 150n {vdd} 150.02n 0 175n 0 175.02n {vdd}
+ 200n {vdd} 200.02n 0 225n 0 225.02n {vdd} 250n {vdd} 250.02n 0 300n 0 300.02n {vdd}
+ 350n {vdd} 350.02n 0 375n 0 375.02n {vdd} 400n {vdd} 400.02n 0 425n 0 425.02n {vdd}
+ 450n {vdd} 450.02n 0 475n 0 475.02n {vdd} 500n {vdd} 500.02n 0 575n 0 575.02n {vdd}
+ 600n {vdd} 600.02n 0 650n 0 650.02n {vdd})
Ndriven2 code2 bit2 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndrivep2 code2 bit2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cbit2 code2 0 {0.15f*wire*cscale}
vbit3 bit3 0 pwl(
+ 0 {vdd} 125n {vdd} 125.02n 0 175n 0 175.02n {vdd} 225n {vdd} 225.02n 0 300n 0 300.02n {vdd}
+ 375n {vdd} 375.02n 0 425n 0 425.02n {vdd} 475n {vdd} 475.02n 0 575n 0 575.02n {vdd}
+ 600n {vdd} 600.02n 0 650n 0 650.02n {vdd})
Ndriven3 code3 bit3 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndrivep3 code3 bit3 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cbit3 code3 0 {0.15f*wire*cscale}
vbit4 bit4 0 pwl(
+ 0 {vdd} 175n {vdd} 175.02n 0 300n 0 300.02n {vdd} 425n {vdd} 425.02n 0 575n 0 575.02n {vdd}
+ 600n {vdd} 600.02n 0 650n 0 650.02n {vdd})
Ndriven4 code4 bit4 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndrivep4 code4 bit4 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cbit4 code4 0 {0.15f*wire*cscale}
vbit5 bit5 0 pwl(
+ 0 {vdd} 300n {vdd} 300.02n 0 575n 0 575.02n {vdd} 600n {vdd} 600.02n 0 625n 0 625.02n {vdd}
+ 650n {vdd} 650.02n 0)
Ndriven5 code5 bit5 0 0 nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndrivep5 code5 bit5 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cbit5 code5 0 {0.15f*wire*cscale}

* DAC and the receiver input it drives
* The receiver is stood in for by its inn device (pmos_slvt, 48 fins) with source and drain at vdd, which
* loads vref with the whole gate capacitance. A complete rx here stalls the time step after the code edges.
xdac code5 code4 code3 code2 code1 code0 vref vdd vddq 0 vref_dac
Nreceiver vdd vref vdd vdd pmos_slvt l=20n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}

* Cap the step at 50 ps because the code edges are the only fast events
.tran 1p 675n 0 50p

.control
save v(vref) v(vddq) vio#branch
run

* Read every code at the end of its window
let codes_apart = vector(23)
compose codes_apart values 1 1 1 1 4 1 7 1 7 1 6 1 1 1 6 1 7 1 7 1 5 1 1
let previous = 0
let step_min = 1e9
let step_max = -1e9
let k = 0
while k < 23
  let sample = (25 * k + 24.5) * 1e-9
  meas tran value find v(vref) at=$&sample
  if k = 0
    let vref_low_mv = 1e3 * value
  else
    let step = 1e3 * (value - previous) / codes_apart[$&k]
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  end
  let previous = value
  let k = k + 1
end
let vref_high_mv = 1e3 * previous
let vref_step_min_mv = step_min
let vref_step_max_mv = step_max

* Settle to half a step after the mid-scale step 31 to 32
meas tran code31 find v(vref) at=649.5n
meas tran code32 find v(vref) at=674.5n
let middle = 0.5 * (code31 + code32)
meas tran crossing when v(vref)=$&middle rise=last td=650n
let vref_settle_mid_ns = (crossing - 650e-9) * 1e9

* Settle to half a step after the full-scale jumps
let half_step = 0.5 * (vref_high_mv - vref_low_mv) / 63 * 1e-3
let level = vref_low_mv * 1e-3 + half_step
meas tran falling when v(vref)=$&level fall=last td=575n
let vref_settle_down_ns = (falling - 575e-9) * 1e9
let level = vref_high_mv * 1e-3 - half_step
meas tran rising when v(vref)=$&level rise=last td=600n
let vref_settle_up_ns = (rising - 600e-9) * 1e9

* Ladder power
meas tran ladder avg i(vio) from=1n to=674n
let vref_ladder_uw = -1e6 * ladder * v(vddq)[0]
print vref_low_mv vref_high_mv vref_step_min_mv vref_step_max_mv vref_settle_mid_ns vref_settle_down_ns vref_settle_up_ns vref_ladder_uw
.endc

.end
