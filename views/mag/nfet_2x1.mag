magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmos >>
rect 74 37 104 437
<< ndiff >>
rect 18 425 74 437
rect 18 49 29 425
rect 63 49 74 425
rect 18 37 74 49
rect 104 425 160 437
rect 104 49 115 425
rect 149 49 160 425
rect 104 37 160 49
<< ndiffc >>
rect 29 49 63 425
rect 115 49 149 425
<< psubdiff >>
rect -127 437 -77 461
rect 281 437 331 461
rect -127 37 -119 437
rect -85 37 -77 437
rect 281 37 289 437
rect 323 37 331 437
rect -127 13 -77 37
rect 281 13 331 37
<< psubdiffcont >>
rect -119 37 -85 437
rect 289 37 323 437
<< poly >>
rect 62 523 116 539
rect 62 489 72 523
rect 106 489 116 523
rect 62 463 116 489
rect 74 437 104 463
rect 74 11 104 37
rect 62 -15 116 11
rect 62 -49 72 -15
rect 106 -49 116 -15
rect 62 -65 116 -49
<< polycont >>
rect 72 489 106 523
rect 72 -49 106 -15
<< locali >>
rect 63 489 72 523
rect 106 489 149 523
rect -119 437 -85 453
rect -119 21 -85 37
rect 29 425 63 441
rect 29 33 63 49
rect 115 425 149 441
rect 115 33 149 49
rect 289 437 323 453
rect 289 21 323 37
rect 29 -49 72 -15
rect 106 -49 115 -15
<< viali >>
rect 29 489 63 523
rect -119 37 -85 437
rect 29 49 63 425
rect 115 49 149 425
rect 289 37 323 437
rect 115 -49 149 -15
<< metal1 >>
rect 18 612 160 680
rect 20 532 72 538
rect 20 474 72 480
rect -125 437 -79 449
rect -125 271 -119 437
rect -128 264 -119 271
rect -85 271 -79 437
rect 23 425 69 437
rect -85 264 -76 271
rect -128 205 -119 212
rect -125 37 -119 205
rect -85 205 -76 212
rect -85 37 -79 205
rect -125 25 -79 37
rect 23 49 29 425
rect 63 49 69 425
rect 23 -136 69 49
rect 109 425 155 612
rect 109 49 115 425
rect 149 49 155 425
rect 283 437 329 449
rect 283 271 289 437
rect 280 264 289 271
rect 323 271 329 437
rect 323 264 332 271
rect 280 205 289 212
rect 109 37 155 49
rect 283 37 289 205
rect 323 205 332 212
rect 323 37 329 205
rect 283 25 329 37
rect 106 -6 158 0
rect 106 -64 158 -58
rect 18 -204 160 -136
<< via1 >>
rect 20 523 72 532
rect 20 489 29 523
rect 29 489 63 523
rect 63 489 72 523
rect 20 480 72 489
rect -128 212 -119 264
rect -119 212 -85 264
rect -85 212 -76 264
rect 280 212 289 264
rect 289 212 323 264
rect 323 212 332 264
rect 106 -15 158 -6
rect 106 -49 115 -15
rect 115 -49 149 -15
rect 149 -49 158 -15
rect 106 -58 158 -49
<< metal2 >>
rect 20 532 158 538
rect 72 480 158 532
rect 20 474 158 480
rect -132 266 -72 284
rect -132 210 -130 266
rect -74 210 -72 266
rect -132 192 -72 210
rect 20 0 72 474
rect 106 0 158 474
rect 276 266 336 284
rect 276 210 278 266
rect 334 210 336 266
rect 276 192 336 210
rect 20 -6 158 0
rect 20 -58 106 -6
rect 20 -64 158 -58
<< via2 >>
rect -130 264 -74 266
rect -130 212 -128 264
rect -128 212 -76 264
rect -76 212 -74 264
rect -130 210 -74 212
rect 278 264 334 266
rect 278 212 280 264
rect 280 212 332 264
rect 332 212 334 264
rect 278 210 334 212
<< metal3 >>
rect -135 266 339 271
rect -135 210 -130 266
rect -74 210 278 266
rect 334 210 339 266
rect -135 205 339 210
<< labels >>
rlabel metal1 20 632 48 660 0 d
port 1 nsew
rlabel metal2 32 492 60 520 0 g
port 2 nsew
rlabel metal1 20 -184 48 -156 0 s
port 3 nsew
rlabel metal1 -116 156 -88 184 0 b
port 4 nsew
<< end >>
