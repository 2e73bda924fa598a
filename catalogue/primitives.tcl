# PRIMITIVE CATALOGUE
# Each entry is {cell generator params}.

set rfc_catalogue {
    {nfet_2x1            mos_array {device nfet_01v8 w 2 l 0.15 fingers 1 multiplier 1 dummies 0 ring none}}
    {nfet_2x2_d1         mos_array {device nfet_01v8 w 2 l 0.15 fingers 2 multiplier 1 dummies 1 ring none}}
    {nfet_2x4_d1         mos_array {device nfet_01v8 w 2 l 0.15 fingers 4 multiplier 1 dummies 1 ring none}}
    {nfet_2x6_d2         mos_array {device nfet_01v8 w 2 l 0.15 fingers 6 multiplier 1 dummies 2 ring none}}
    {pfet_2x1            mos_array {device pfet_01v8 w 2 l 0.15 fingers 1 multiplier 1 dummies 0 ring none}}
    {pfet_2x2_d1         mos_array {device pfet_01v8 w 2 l 0.15 fingers 2 multiplier 1 dummies 1 ring none}}
    {pfet_2x4_d1         mos_array {device pfet_01v8 w 2 l 0.15 fingers 4 multiplier 1 dummies 1 ring none}}
    {pfet_2x6_d2         mos_array {device pfet_01v8 w 2 l 0.15 fingers 6 multiplier 1 dummies 2 ring none}}
    {nfet_2x4_d1_ptap    mos_array {device nfet_01v8 w 2 l 0.15 fingers 4 multiplier 1 dummies 1 ring ptap}}
    {pfet_2x4_d1_nwell   mos_array {device pfet_01v8 w 2 l 0.15 fingers 4 multiplier 1 dummies 1 ring nwell}}
    {nfet_2x4m2_d1       mos_array {device nfet_01v8 w 2 l 0.15 fingers 4 multiplier 2 dummies 1 ring none}}
    {pfet_2x4m2_d1       mos_array {device pfet_01v8 w 2 l 0.15 fingers 4 multiplier 2 dummies 1 ring none}}
    {nfet_2x4_l1_d1      mos_array {device nfet_01v8 w 2 l 1 fingers 4 multiplier 1 dummies 1 ring none}}
    {pfet_2x4_l1_d1      mos_array {device pfet_01v8 w 2 l 1 fingers 4 multiplier 1 dummies 1 ring none}}
    {ptap_ring_10x5      ring_cell {ring ptap width 10 height 5}}
    {nwell_ring_10x5     ring_cell {ring nwell width 10 height 5}}
}

# LNA input-device units, repeated by the LNA slices
lappend rfc_catalogue \
    {lna_unit_nfet       mos_array {device nfet_01v8 w 2 l 0.15 fingers 8 multiplier 1 dummies 1 ring ptap}} \
    {lna_unit_pfet       mos_array {device pfet_01v8 w 2 l 0.15 fingers 8 multiplier 1 dummies 1 ring nwell}}

# matched pairs, mirrors and slices
lappend rfc_catalogue \
    {cc_nfet_2x20_l1     cc_pair {device nfet_01v8 w 2 l 1 fingers 20 multiplier 1 dummies 1 ring ptap pattern abba}} \
    {cc_pfet_2x20_l2     cc_pair {device pfet_01v8 w 2 l 2 fingers 20 multiplier 1 dummies 1 ring nwell pattern abba}}
lappend rfc_catalogue \
    {cm_nfet_1x4         cascode_mirror {device nfet_01v8 w 2 l 0.5 fingers 2 multiplier 1 dummies 1 ring ptap ratio 4 form plain}} \
    {cm_nfet_ws_1x2      cascode_mirror {device nfet_01v8 w 2 l 0.5 fingers 2 multiplier 1 dummies 1 ring ptap ratio 2 form wide}} \
    {cm_pfet_ws_1x2      cascode_mirror {device pfet_01v8 w 2 l 0.5 fingers 2 multiplier 1 dummies 1 ring nwell ratio 2 form wide}}

# The LNA slice set: per unit of weight the device is one 8-finger input unit of
# 2/0.15 and the pfet header 4 fingers of the same device.
lappend rfc_catalogue \
    {sw_pfet_112         switch_slices {device pfet_01v8 w 2 l 0.15 fingers 8 multiplier 1 dummies 1 ring nwell weights {1 1 2} switch_fingers 4}}

# MiM arrays of 11 x 11 um units, 248.645 fF each from the kit model
# (2 fF/um2 x (11 + 0.15 um)^2, the same at tt, ss and ff): 2 x 2 is 0.995 pF,
# 4 x 3 is 2.984 pF and 8 x 5 is 9.946 pF
lappend rfc_catalogue \
    {mim_1p              mim_array {device cap_mim_m3_1 w 11 l 11 fingers 2 multiplier 2 dummies 0 ring none}} \
    {mim_1p_d            mim_array {device cap_mim_m3_1 w 11 l 11 fingers 2 multiplier 2 dummies 1 ring ptap}} \
    {mim_3p              mim_array {device cap_mim_m3_1 w 11 l 11 fingers 4 multiplier 3 dummies 0 ring none}} \
    {mim_3p_d            mim_array {device cap_mim_m3_1 w 11 l 11 fingers 4 multiplier 3 dummies 1 ring ptap}} \
    {mim_10p             mim_array {device cap_mim_m3_1 w 11 l 11 fingers 8 multiplier 5 dummies 0 ring none}} \
    {mim_10p_d           mim_array {device cap_mim_m3_1 w 11 l 11 fingers 8 multiplier 5 dummies 1 ring ptap}}

# Poly-resistor strings of res_high_po_0p35. From the kit model at tt and 27 C a 5 um
# segment is 5.94 kohm, so twelve in parallel make the LNA feedback resistor of
# 495 ohm, and the bias resistor is one 4.06 um segment of 5.00 kohm.
lappend rfc_catalogue \
    {rf_lna              res_string {device res_high_po_0p35 w 0.35 l 5 fingers 12 multiplier 1 dummies 1 ring ptap connect parallel}} \
    {rb_lna              res_string {device res_high_po_0p35 w 0.35 l 4.06 fingers 1 multiplier 1 dummies 1 ring ptap connect series}} \
    {rs_5seg_taps        res_string {device res_high_po_0p35 w 0.35 l 2 fingers 5 multiplier 1 dummies 1 ring ptap connect series}}
