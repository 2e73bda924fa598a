* Cascode mirror output current against its ratio, output held at 0.9 V

.param vdd=1.8

* SUPPLY
Vdd vdd 0 {vdd}

* NFET PLAIN, RATIO 4
* 8 uA in, for a 32 uA bias line. The output cascode has the least headroom, and
* at ss and 85 C its vds - vdsat at 0.9 V out is 98 mV with 8 uA in, 46 mV with
* 12.5 uA and 14 mV with 16 uA (ngspice .op of the stand-ins in
* tests/cases/bench_cells.spice).
Iin_cm_nfet_1x4 vdd nin_cm_nfet_1x4 8u
Vin_cm_nfet_1x4 nin_cm_nfet_1x4 iin_cm_nfet_1x4 0
Vout_cm_nfet_1x4 iout_cm_nfet_1x4 0 0.9
Xcm_nfet_1x4 iin_cm_nfet_1x4 iout_cm_nfet_1x4 0 0 cm_nfet_1x4

* NFET WIDE-SWING, RATIO 2
* 25 uA in for the 50 uA of the charge pump. With vcas at 1.2 V the bottom devices
* keep at least 169 mV and the output cascode 377 mV above vdsat at tt, ss at 85 C
* and ff at -40 C (same runs).
Iin_cm_nfet_ws_1x2 vdd nin_cm_nfet_ws_1x2 25u
Vin_cm_nfet_ws_1x2 nin_cm_nfet_ws_1x2 iin_cm_nfet_ws_1x2 0
Vcas_cm_nfet_ws_1x2 vcas_cm_nfet_ws_1x2 0 1.2
Vout_cm_nfet_ws_1x2 iout_cm_nfet_ws_1x2 0 0.9
Xcm_nfet_ws_1x2 iin_cm_nfet_ws_1x2 iout_cm_nfet_ws_1x2 vcas_cm_nfet_ws_1x2 0 0 cm_nfet_ws_1x2

* PFET WIDE-SWING, RATIO 2
* 20 uA in for 40 uA out. With vcas at 0.1 V the bottom devices keep at least
* 111 mV and the output cascode 163 mV above vdsat at the same three corners. With
* 25 uA in they would keep only 60 mV at ff and -40 C (same runs).
Iin_cm_pfet_ws_1x2 nin_cm_pfet_ws_1x2 0 20u
Vin_cm_pfet_ws_1x2 iin_cm_pfet_ws_1x2 nin_cm_pfet_ws_1x2 0
Vcas_cm_pfet_ws_1x2 vcas_cm_pfet_ws_1x2 0 0.1
Vout_cm_pfet_ws_1x2 iout_cm_pfet_ws_1x2 0 0.9
Xcm_pfet_ws_1x2 iin_cm_pfet_ws_1x2 iout_cm_pfet_ws_1x2 vcas_cm_pfet_ws_1x2 vdd vdd cm_pfet_ws_1x2

.control
set num_threads=1
op

* RATIO ERRORS
compose ratio values 4 2 2
let index = 0
foreach cell cm_nfet_1x4 cm_nfet_ws_1x2 cm_pfet_ws_1x2
  let iin_ua = 1e6 * abs(i(vin_$cell))
  let iout_ua = 1e6 * abs(i(vout_$cell))
  let vin_v = v(iin_$cell)
  let ratio_error_pct = 100 * abs(iout_ua / (ratio[index] * iin_ua) - 1)
  echo "ratio_error_pct = $&ratio_error_pct"
  echo "iin_ua_$cell = $&iin_ua"
  echo "iout_ua_$cell = $&iout_ua"
  echo "vin_v_$cell = $&vin_v"
  let index = index + 1
end
.endc
.end
