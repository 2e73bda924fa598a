* Common-centroid pair input offset at equal drain currents

.param vdd=1.8

* SUPPLY AND DIFFERENTIAL INPUT
* vid is ga - gb for both pairs.
Vdd vdd 0 {vdd}
Vid vid 0 0

* NFET PAIR
* 40 uA tail in both pairs, so 20 uA a side as on the bias lines
Vcm_n cm_n 0 1.1
Ega_n ga_n cm_n vid 0 0.5
Egb_n gb_n cm_n vid 0 -0.5
Itail_n s_n 0 40u
Vda_n d_n da_cc_nfet_2x20_l1 0
Vdb_n d_n db_cc_nfet_2x20_l1 0
Vd_n d_n 0 1.3
Xcc_nfet_2x20_l1 da_cc_nfet_2x20_l1 db_cc_nfet_2x20_l1 ga_n gb_n s_n 0 cc_nfet_2x20_l1

* PFET PAIR
Vcm_p cm_p 0 0.3
Ega_p ga_p cm_p vid 0 0.5
Egb_p gb_p cm_p vid 0 -0.5
Itail_p vdd s_p 40u
Vda_p da_cc_pfet_2x20_l2 d_p 0
Vdb_p db_cc_pfet_2x20_l2 d_p 0
Vd_p d_p 0 0.5
Xcc_pfet_2x20_l2 da_cc_pfet_2x20_l2 db_cc_pfet_2x20_l2 ga_p gb_p s_p vdd cc_pfet_2x20_l2

.control
set num_threads=1

* SWEEP
* 10 uV steps, with the crossing interpolated between them. The largest offset in
* 30 mismatch samples of the schematics at tt was 2.2 mV (signoff sim --schematic
* --samples 30 of 2026-12-22), well inside +-50 mV.
* The sweep stops at the first point past both crossings, where the n pair's unbalance has
* turned positive and the p pair's negative, because no later point is read. Each point
* starts from the one before, so the sweep still starts at -50 mV to keep the figures.
stop when vda_n#branch > vdb_n#branch when vda_p#branch < vdb_p#branch
dc Vid -50m 50m 10u
let unbalance_n = i(Vda_n) - i(Vdb_n)
let unbalance_p = i(Vda_p) - i(Vdb_p)
meas dc crossing_n when unbalance_n=0
meas dc crossing_p when unbalance_p=0

* OFFSETS
let signed_n = 1000 * crossing_n
let signed_p = 1000 * crossing_p
let offset_n = abs(signed_n)
let offset_p = abs(signed_p)
echo "offset_mv = $&offset_n"
echo "offset_mv = $&offset_p"
echo "offset_signed_mv_cc_nfet_2x20_l1 = $&signed_n"
echo "offset_signed_mv_cc_pfet_2x20_l2 = $&signed_p"

* A statistic takes one value a sample, so the larger of the two offsets stands for
* both. It keeps its sign, because three sigma of a magnitude would read low.
if offset_n > offset_p
  echo "offset_mc_mv = $&signed_n"
else
  echo "offset_mc_mv = $&signed_p"
end
.endc
.end
