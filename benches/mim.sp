* MiM array capacitance against units times the kit unit, by AC current at 1 MHz

* DRIVE
* The top plate is driven with 1 V AC and each bottom plate is held at ground through
* a zero-volt source, whose current gives the capacitance between the plates. In use
* the bottom plate goes to the low-impedance node, which carries the bottom plate's
* own capacitance to the substrate, so that is no part of the array's value. The
* top plate's capacitance to the substrate returns through the substrate (ground,
* or the ring's b) and not through the source. The arrays are extracted with
* capacitance only, so the frequency just scales the current.
Vtop top 0 dc 0 ac 1

* KIT UNIT, 11 x 11 um
Vbot_unit bot_unit 0 0
Xunit top bot_unit sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ARRAYS, EXTRACTED
Vbot_mim_1p bot_mim_1p 0 0
Xmim_1p top bot_mim_1p mim_1p
Vbot_mim_1p_d bot_mim_1p_d 0 0
Xmim_1p_d top bot_mim_1p_d 0 mim_1p_d
Vbot_mim_3p bot_mim_3p 0 0
Xmim_3p top bot_mim_3p mim_3p
Vbot_mim_3p_d bot_mim_3p_d 0 0
Xmim_3p_d top bot_mim_3p_d 0 mim_3p_d
Vbot_mim_10p bot_mim_10p 0 0
Xmim_10p top bot_mim_10p mim_10p
Vbot_mim_10p_d bot_mim_10p_d 0 0
Xmim_10p_d top bot_mim_10p_d 0 mim_10p_d

.control
set num_threads=1
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let unit_ff = 1e15 * abs(imag(i(vbot_unit))) / omega
echo "unit_ff = $&unit_ff"

* CAPACITANCE ERRORS
compose units values 4 4 12 12 40 40
let index = 0
foreach cell mim_1p mim_1p_d mim_3p mim_3p_d mim_10p mim_10p_d
  let array_ff = 1e15 * abs(imag(i(vbot_$cell))) / omega
  let cap_error_pct = 100 * abs(array_ff / (units[index] * unit_ff) - 1)
  let cap_pf = array_ff / 1000
  echo "cap_error_pct = $&cap_error_pct"
  echo "cap_pf_$cell = $&cap_pf"
  let index = index + 1
end
.endc
.end
