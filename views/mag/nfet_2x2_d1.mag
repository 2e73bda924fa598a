magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmos >>
rect 80 37 110 437
rect 166 37 196 437
rect 252 37 282 437
rect 338 37 368 437
<< ndiff >>
rect 24 425 80 437
rect 24 49 35 425
rect 69 49 80 425
rect 24 37 80 49
rect 110 425 166 437
rect 110 49 121 425
rect 155 49 166 425
rect 110 37 166 49
rect 196 425 252 437
rect 196 49 207 425
rect 241 49 252 425
rect 196 37 252 49
rect 282 425 338 437
rect 282 49 293 425
rect 327 49 338 425
rect 282 37 338 49
rect 368 425 424 437
rect 368 49 379 425
rect 413 49 424 425
rect 368 37 424 49
<< ndiffc >>
rect 35 49 69 425
rect 121 49 155 425
rect 207 49 241 425
rect 293 49 327 425
rect 379 49 413 425
<< psubdiff >>
rect -127 437 -77 461
rect 485 437 535 461
rect -127 37 -119 437
rect -85 37 -77 437
rect 485 37 493 437
rect 527 37 535 437
rect -127 13 -77 37
rect 485 13 535 37
<< psubdiffcont >>
rect -119 37 -85 437
rect 493 37 527 437
<< poly >>
rect 68 631 122 647
rect 68 597 78 631
rect 112 597 122 631
rect 68 581 122 597
rect 326 631 380 647
rect 326 597 336 631
rect 370 597 380 631
rect 326 581 380 597
rect 80 437 110 581
rect 166 523 282 539
rect 166 489 176 523
rect 272 489 282 523
rect 166 463 282 489
rect 166 437 196 463
rect 252 437 282 463
rect 338 437 368 581
rect 80 -107 110 37
rect 166 11 196 37
rect 252 11 282 37
rect 166 -15 282 11
rect 166 -49 176 -15
rect 272 -49 282 -15
rect 166 -65 282 -49
rect 338 -107 368 37
rect 68 -123 122 -107
rect 68 -157 78 -123
rect 112 -157 122 -123
rect 68 -173 122 -157
rect 326 -123 380 -107
rect 326 -157 336 -123
rect 370 -157 380 -123
rect 326 -173 380 -157
<< polycont >>
rect 78 597 112 631
rect 336 597 370 631
rect 176 489 272 523
rect 176 -49 272 -15
rect 78 -157 112 -123
rect 336 -157 370 -123
<< locali >>
rect -119 631 122 647
rect -119 597 78 631
rect 112 597 122 631
rect -119 581 122 597
rect 326 631 527 647
rect 326 597 336 631
rect 370 597 527 631
rect 326 581 527 597
rect -119 437 -85 581
rect -119 -107 -85 37
rect 35 425 69 581
rect 155 489 176 523
rect 272 489 293 523
rect 35 -107 69 49
rect 121 425 155 441
rect 121 33 155 49
rect 207 425 241 441
rect 207 33 241 49
rect 293 425 327 441
rect 293 33 327 49
rect 379 425 413 581
rect 121 -49 176 -15
rect 272 -49 327 -15
rect 379 -107 413 49
rect 493 437 527 581
rect 493 -107 527 37
rect -119 -123 122 -107
rect -119 -157 78 -123
rect 112 -157 122 -123
rect -119 -173 122 -157
rect 326 -123 527 -107
rect 326 -157 336 -123
rect 370 -157 527 -123
rect 326 -173 527 -157
<< viali >>
rect -119 37 -85 437
rect 121 489 155 523
rect 293 489 327 523
rect 121 49 155 425
rect 207 49 241 425
rect 293 49 327 425
rect 207 -49 241 -15
rect 493 37 527 437
<< metal1 >>
rect 24 612 424 680
rect 112 532 164 538
rect 112 474 164 480
rect -125 437 -79 449
rect -125 203 -119 437
rect -128 196 -119 203
rect -85 203 -79 437
rect 115 425 161 437
rect -85 196 -76 203
rect -128 137 -119 144
rect -125 37 -119 137
rect -85 137 -76 144
rect -85 37 -79 137
rect -125 25 -79 37
rect 115 49 121 425
rect 155 49 161 425
rect 115 -136 161 49
rect 201 425 247 612
rect 284 532 336 538
rect 284 474 336 480
rect 487 437 533 449
rect 201 49 207 425
rect 241 49 247 425
rect 201 37 247 49
rect 287 425 333 437
rect 287 49 293 425
rect 327 49 333 425
rect 487 203 493 437
rect 484 196 493 203
rect 527 203 533 437
rect 527 196 536 203
rect 484 137 493 144
rect 198 -6 250 0
rect 198 -64 250 -58
rect 287 -136 333 49
rect 487 37 493 137
rect 527 137 536 144
rect 527 37 533 137
rect 487 25 533 37
rect 24 -204 424 -136
<< via1 >>
rect 112 523 164 532
rect 112 489 121 523
rect 121 489 155 523
rect 155 489 164 523
rect 112 480 164 489
rect -128 144 -119 196
rect -119 144 -85 196
rect -85 144 -76 196
rect 284 523 336 532
rect 284 489 293 523
rect 293 489 327 523
rect 327 489 336 523
rect 284 480 336 489
rect 484 144 493 196
rect 493 144 527 196
rect 527 144 536 196
rect 198 -15 250 -6
rect 198 -49 207 -15
rect 207 -49 241 -15
rect 241 -49 250 -15
rect 198 -58 250 -49
<< metal2 >>
rect 112 532 336 538
rect 164 480 284 532
rect 112 474 336 480
rect -132 198 -72 216
rect -132 142 -130 198
rect -74 142 -72 198
rect -132 124 -72 142
rect 112 0 164 474
rect 284 0 336 474
rect 480 198 540 216
rect 480 142 482 198
rect 538 142 540 198
rect 480 124 540 142
rect 112 -6 336 0
rect 112 -58 198 -6
rect 250 -58 336 -6
rect 112 -64 336 -58
<< via2 >>
rect -130 196 -74 198
rect -130 144 -128 196
rect -128 144 -76 196
rect -76 144 -74 196
rect -130 142 -74 144
rect 482 196 538 198
rect 482 144 484 196
rect 484 144 536 196
rect 536 144 538 196
rect 482 142 538 144
<< metal3 >>
rect -135 198 543 203
rect -135 142 -130 198
rect -74 142 482 198
rect 538 142 543 198
rect -135 137 543 142
<< labels >>
rlabel metal1 156 632 184 660 0 d
port 1 nsew
rlabel metal2 124 492 152 520 0 g
port 2 nsew
rlabel metal1 156 -184 184 -156 0 s
port 3 nsew
rlabel via1 -116 156 -88 184 0 b
port 4 nsew
<< end >>
