* MOS array drain current against the kit device, VGS = VDS = 0.9 V

* SUPPLIES
Vdd vdd 0 {vdd}
Vgn gn 0 0.9
Vgp gp 0 0.9
Vmid mid 0 0.9

* NFET LNA UNIT, EXTRACTED AND KIT
Vdn_arr mid dn_arr 0
Xn_arr dn_arr gn 0 0 lna_unit_nfet
Vdn_ref mid dn_ref 0
XRn1 dn_ref gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
XRn2 dn_ref gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
XRn3 dn_ref gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
XRn4 dn_ref gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
XRn5 dn_ref gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
XRn6 dn_ref gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
XRn7 dn_ref gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
XRn8 dn_ref gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15

* PFET LNA UNIT, EXTRACTED AND KIT
Vdp_arr dp_arr mid 0
Xp_arr dp_arr gp vdd vdd lna_unit_pfet
Vdp_ref dp_ref mid 0
XRp1 dp_ref gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XRp2 dp_ref gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XRp3 dp_ref gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XRp4 dp_ref gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XRp5 dp_ref gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XRp6 dp_ref gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XRp7 dp_ref gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XRp8 dp_ref gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* LONG-CHANNEL NFET, EXTRACTED AND KIT
Vdl_arr mid dl_arr 0
Xl_arr dl_arr gn 0 0 nfet_2x4_l1_d1
Vdl_ref mid dl_ref 0
XRl1 dl_ref gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XRl2 dl_ref gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XRl3 dl_ref gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XRl4 dl_ref gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.control
op
let in_arr = i(Vdn_arr)
let in_ref = i(Vdn_ref)
let ip_arr = i(Vdp_arr)
let ip_ref = i(Vdp_ref)
let il_arr = i(Vdl_arr)
let il_ref = i(Vdl_ref)
let err_n = 100 * abs(in_arr - in_ref) / abs(in_ref)
let err_p = 100 * abs(ip_arr - ip_ref) / abs(ip_ref)
let err_l = 100 * abs(il_arr - il_ref) / abs(il_ref)

echo "current_error_pct = $&err_n"
echo "current_error_pct = $&err_p"
echo "current_error_pct = $&err_l"
.endc
.end
