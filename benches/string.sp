* Resistor string tap ratios against the segment count, and the LNA resistors

.param vdd=1.8

* SUPPLY
Vdd vdd 0 {vdd}

* FIVE-SEGMENT STRING
* The string runs from vdd at r5 to ground at r0, with its taps left open.
Xrs rs_r0 rs_r1 rs_r2 rs_r3 rs_r4 rs_r5 0 rs_5seg_taps
Vtop_rs vdd rs_r5 0
Vbottom_rs rs_r0 0 0

* LNA FEEDBACK AND BIAS RESISTORS
Xrf r0_rf r1_rf 0 rf_lna
Vtop_rf vdd r1_rf 0
Vbottom_rf r0_rf 0 0
Xrb r0_rb r1_rb 0 rb_lna
Vtop_rb vdd r1_rb 0
Vbottom_rb r0_rb 0 0

.control
set num_threads=1
op

* TAP RATIOS
let span = v(rs_r5) - v(rs_r0)
foreach k 1 2 3 4
  let measured = abs(v(rs_r$k) - v(rs_r0)) / abs(span)
  let ratio_error_pct = 100 * abs(measured / ($k / 5) - 1)
  echo "ratio_error_pct = $&ratio_error_pct"
  echo "tap_ratio_r$k = $&measured"
end

* RESISTANCES
let rf_ohm = abs(v(r1_rf) - v(r0_rf)) / abs(i(vbottom_rf))
let rb_ohm = abs(v(r1_rb) - v(r0_rb)) / abs(i(vbottom_rb))
let rs_ohm = abs(span) / abs(i(vbottom_rs))
echo "rf_ohm = $&rf_ohm"
echo "rb_ohm = $&rb_ohm"
echo "rs_ohm = $&rs_ohm"
.endc
.end
