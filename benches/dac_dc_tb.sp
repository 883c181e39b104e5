VREF DAC at every code, DC

* Supplies
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* Code bits through 1 kohm and a code driver each, as the logic drives them
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0
Vc4 c4_src 0 0
Vc5 c5_src 0 0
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

* DAC with the DQ receiver on vref, its input held at the high pad level
* With the input low, the operating point needs gmin and source stepping above code 37. The
* receiver sits at the far end of the bias line as DQ0, and the DQS receiver's tails at the centre.
Xdac code5 code4 code3 code2 code1 code0 vref vdd vddq 0 vref_dac
Xbias ibias vdd 0 rx_bias
Xline ibias dq_bias vdd 0 bias_line
Xdqs_tails ibias vdd 0 rx_tail_load
Vpad pad 0 {vddq/2}
Xrx pad vref rx_out rx_outb dq_bias vdd 0 rx
Xload rx_out load vdd 0 code_drive
Xloadb rx_outb loadb vdd 0 code_drive

* Step every code, a DC solution each
* Every solution needs gmin stepping from zero, so skip the plain Newton attempt.
.option noopiter
.control
op
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let supply = v(vdd)
  let rest = $code
  let level = (rest - 2 * floor(rest / 2)) * supply
  alter vc0 = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * supply
  alter vc1 = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * supply
  alter vc2 = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * supply
  alter vc3 = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * supply
  alter vc4 = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * supply
  alter vc5 = $&level
  op
  let vref_mv = 1e3 * v(vref)
  echo "dac_code $code vref_mv $&vref_mv"
end
quit
.endc

.end
