* LNA supply current in HG, LG1 and LG2 with static enables

.param vdd=1.8

* The extracted netlist holds about 57000 resistors, which KLU solves several times
* faster than Sparse with the same figures.
.option klu

* SUPPLIES
* The bench's bias generator has a supply of its own, so that only the block's
* current is counted in vdd.
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* BIAS GENERATOR
* The receiver's bias generator as a pfet mirror fed from an ideal 20 uA, so its
* output stops when the block opens the ibias path. Vibias senses the current into ibias.
* mult gives the mismatch of four fingers, which the kit does not take from m.
Iref ref 0 20u
Xref ref ref vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4
Xmirror ibias_out ref vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4
Vibias ibias_out ibias 0

* ENABLES, HG
* lg[1] switches RF_LG1 in and lg[0] RF_LG2
Vbias_en bias_en 0 {vdd}
Vslice2 slice_en2 0 {vdd}
Vslice1 slice_en1 0 {vdd}
Vslice0 slice_en0 0 {vdd}
Vlg1 lg1 0 0
Vlg0 lg0 0 0

* SOURCE AND LOAD
Rsource rf_in 0 50
Cload rf_out 0 100f

Xdut rf_in rf_out ibias bias_en slice_en2 slice_en1 slice_en0 lg1 lg0 vdd 0 lna

.control
set num_threads=1
op
let high = v(vdd)
let idd_hg = 1e3 * (-i(vdd) + i(vibias))
set high = $&high
echo "idd_ma = $&idd_hg"

* HG bias of every Mp gate, for the LG2 comparison of design review R1
let pb_hg = v(xdut.pb)
let pg0_hg = v(xdut.pg0)
let pg1_hg = v(xdut.pg1)
let pg2_hg = v(xdut.pg2)
let pg3_hg = v(xdut.pg3)
set pb_hg = $&pb_hg
set pg0_hg = $&pg0_hg
set pg1_hg = $&pg1_hg
set pg2_hg = $&pg2_hg
set pg3_hg = $&pg3_hg

* LG1: slices 0 and 1, RF_LG1 switched in
alter vslice2 dc = 0
alter vlg1 dc = $high
op
let idd_lg1 = 1e3 * (-i(vdd) + i(vibias))
echo "idd_lg1_ma = $&idd_lg1"

* LG2: slice 0, RF_LG2 switched in
alter vslice1 dc = 0
alter vlg1 dc = 0
alter vlg0 dc = $high
op
let idd_lg2 = 1e3 * (-i(vdd) + i(vibias))
echo "idd_lg2_ma = $&idd_lg2"

* R1: with only slice 0 on, pb and the Mp gates of the off slices keep their HG values
let pb_shift = 1e3 * abs(v(xdut.pb) - $pb_hg)
let pg0_shift = 1e3 * abs(v(xdut.pg0) - $pg0_hg)
let pg1_shift = 1e3 * abs(v(xdut.pg1) - $pg1_hg)
let pg2_shift = 1e3 * abs(v(xdut.pg2) - $pg2_hg)
let pg3_shift = 1e3 * abs(v(xdut.pg3) - $pg3_hg)
compose pg_shifts values $&pg0_shift $&pg1_shift $&pg2_shift $&pg3_shift
let pg_shift = vecmax(pg_shifts)
echo "r1_pb_shift_mv = $&pb_shift"
echo "r1_pg_shift_mv = $&pg_shift"

setplot op1
let lg1_ratio = op2.idd_lg1 / idd_hg
let lg2_ratio = op3.idd_lg2 / idd_hg
echo "lg1_current_ratio = $&lg1_ratio"
echo "lg2_current_ratio = $&lg2_ratio"
.endc
.end
