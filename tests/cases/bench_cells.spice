* Hand-written stand-ins of the generators' schematics, for bench development and tests

* NFET PAIR, ABBA IN ONE ROW
.subckt cc_nfet_2x4 da db ga gb s b
XM1 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM3 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM5 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM6 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM7 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM8 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM9 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM10 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends

* PFET PAIR, ABBA IN ONE ROW
.subckt cc_pfet_2x4 da db ga gb s b
XM1 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM2 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM3 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM4 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM5 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM6 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM7 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM8 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM9 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM10 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends

* PLAIN CASCODE MIRRORS
.subckt cm_nfet_1x4 iin iout s b
XM1D1 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM1_1 a a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM1_2 a a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2_1 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2_2 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2_3 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2_4 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2_5 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2_6 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2_7 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2_8 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM1D2 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM3D1 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM3_1 iin iin a b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM3_2 iin iin a b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4_1 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4_2 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4_3 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4_4 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4_5 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4_6 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4_7 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4_8 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM3D2 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends

* WIDE-SWING CASCODE MIRRORS
.subckt cm_nfet_ws_1x2 iin iout vcas s b
XM1D1 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM1_1 a iin s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM1_2 a iin s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2_1 o iin s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2_2 o iin s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2_3 o iin s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2_4 o iin s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM1D2 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM3D1 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM3_1 iin vcas a b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM3_2 iin vcas a b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4_1 iout vcas o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4_2 iout vcas o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4_3 iout vcas o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4_4 iout vcas o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM3D2 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends

.subckt cm_pfet_ws_1x2 iin iout vcas s b
XM1D1 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM1_1 a iin s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM1_2 a iin s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM2_1 o iin s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM2_2 o iin s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM2_3 o iin s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM2_4 o iin s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM1D2 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM3D1 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM3_1 iin vcas a b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM3_2 iin vcas a b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM4_1 iout vcas o b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM4_2 iout vcas o b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM4_3 iout vcas o b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM4_4 iout vcas o b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM3D2 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends
