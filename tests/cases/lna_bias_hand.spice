* Every device that the bias figures read sits in a branch of known current
.subckt lna_bias vdd vss ibias rf_out g pb vcas

* CORE
icore vdd x 1m
xmn x x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=30
rgate g x 1k
imc vdd rf_out 0.1m
xmc rf_out rf_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4
xmp mp_drain mp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=20
imp mp_drain vss 0.5m
xsh sp sp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=10
ish sp vss 0.2m

* BIAS
xmirror ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
ireplica vdd hb 20u
xsink_replica hb hb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
ipb vdd pb 30u
xsink_pb pb pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
xmp_replica replica_drain replica_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4
ireplica_drain replica_drain vss 50u
xcas_source cas_drain cas_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=3
icas_drain cas_drain vss 40u
icas vdd vcas 10u
xmc_replica vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1

* LOAD
* 1.8 V over 18 kohm
rload vdd vss 18k
.ends lna_bias
