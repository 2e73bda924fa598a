v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {nfet_2x4_d1.sym} 0 0 0 0 {name=xn}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=ng}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=nd}
C {lab_pin.sym} 80 20 0 1 {name=l3 lab=0}
C {lab_pin.sym} 80 40 0 1 {name=l4 lab=0}
C {pfet_2x4_d1.sym} 0 200 0 0 {name=xp}
C {lab_pin.sym} -80 200 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 80 200 0 1 {name=l6 lab=pd}
C {lab_pin.sym} 80 220 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 80 240 0 1 {name=l8 lab=vdd}
C {ptap_ring_10x5.sym} 0 400 0 0 {name=xr}
C {lab_pin.sym} 80 400 0 1 {name=l9 lab=0}
