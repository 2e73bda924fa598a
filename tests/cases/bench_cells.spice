* Hand-written stand-ins of the generators' schematics, for bench development and tests

* NFET PAIR, ABBA IN ONE ROW
.subckt cc_nfet_2x20_l1 da db ga gb s b
XM1 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM2 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM3 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM4 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM5 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM6 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM7 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM8 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM9 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM10 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM11 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM12 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM13 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM14 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM15 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM16 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM17 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM18 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM19 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM20 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM21 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM22 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM23 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM24 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM25 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM26 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM27 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM28 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM29 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM30 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM31 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM32 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM33 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM34 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM35 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM36 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM37 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM38 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM39 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM40 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM41 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM42 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM43 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM44 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM45 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM46 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM47 da ga s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM48 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
.ends

* PFET PAIR, ABBA IN ONE ROW
.subckt cc_pfet_2x20_l2 da db ga gb s b
XM1 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM2 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM3 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM4 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM5 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM6 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM7 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM8 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM9 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM10 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM11 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM12 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM13 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM14 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM15 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM16 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM17 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM18 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM19 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM20 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM21 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM22 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM23 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM24 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM25 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM26 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM27 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM28 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM29 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM30 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM31 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM32 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM33 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM34 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM35 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM36 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM37 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM38 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM39 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM40 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM41 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM42 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM43 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM44 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM45 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM46 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM47 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM48 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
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
