* res_high_po_0p35 segments and one cap_mim_m3_1 unit from the kit models

* SEGMENTS, 1 V ACROSS EACH
Vr0p5 a0p5 0 1
Xr0p5 a0p5 0 0 sky130_fd_pr__res_high_po_0p35 l=0.5
Vr2 a2 0 1
Xr2 a2 0 0 sky130_fd_pr__res_high_po_0p35 l=2
Vr5 a5 0 1
Xr5 a5 0 0 sky130_fd_pr__res_high_po_0p35 l=5

* MIM UNIT, 10 X 10 UM
* The kit's cap_mim_m3_1 is a single ideal capacitor, so the current of a 1 V ac
* source at one frequency gives it exactly, C = |Im(I)| / (2 pi f).
Vc top 0 dc 0 ac 1
Xc top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
set num_threads=1
op
let r_0p5 = abs(1 / i(vr0p5))
let r_2 = abs(1 / i(vr2))
let r_5 = abs(1 / i(vr5))
echo "r_seg_0p5um_ohm = $&r_0p5"
echo "r_seg_2um_ohm = $&r_2"
echo "r_seg_5um_ohm = $&r_5"
ac lin 1 1meg 1meg
let c_ff = 1e15 * abs(imag(i(vc))) / (2 * pi * 1e6)
let c_ff_per_um2 = c_ff / 100
echo "c_mim_ff = $&c_ff"
echo "c_mim_ff_per_um2 = $&c_ff_per_um2"
.endc
.end
