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
rect -125 271 -119 437
rect -128 264 -119 271
rect -85 271 -79 437
rect 115 425 161 437
rect -85 264 -76 271
rect -128 205 -119 212
rect -125 37 -119 205
rect -85 205 -76 212
rect -85 37 -79 205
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
rect 487 271 493 437
rect 484 264 493 271
rect 527 271 533 437
rect 527 264 536 271
rect 484 205 493 212
rect 198 -6 250 0
rect 198 -64 250 -58
rect 287 -136 333 49
rect 487 37 493 205
rect 527 205 536 212
rect 527 37 533 205
rect 487 25 533 37
rect 24 -204 424 -136
<< via1 >>
rect 112 523 164 532
rect 112 489 121 523
rect 121 489 155 523
rect 155 489 164 523
rect 112 480 164 489
rect -128 212 -119 264
rect -119 212 -85 264
rect -85 212 -76 264
rect 284 523 336 532
rect 284 489 293 523
rect 293 489 327 523
rect 327 489 336 523
rect 284 480 336 489
rect 484 212 493 264
rect 493 212 527 264
rect 527 212 536 264
rect 198 -15 250 -6
rect 198 -49 207 -15
rect 207 -49 241 -15
rect 241 -49 250 -15
rect 198 -58 250 -49
<< metal2 >>
rect 112 532 336 538
rect 164 480 284 532
rect 112 474 336 480
rect -132 266 -72 284
rect -132 210 -130 266
rect -74 210 -72 266
rect -132 192 -72 210
rect 112 0 164 474
rect 284 0 336 474
rect 480 266 540 284
rect 480 210 482 266
rect 538 210 540 266
rect 480 192 540 210
rect 112 -6 336 0
rect 112 -58 198 -6
rect 250 -58 336 -6
rect 112 -64 336 -58
<< via2 >>
rect -130 264 -74 266
rect -130 212 -128 264
rect -128 212 -76 264
rect -76 212 -74 264
rect -130 210 -74 212
rect 482 264 538 266
rect 482 212 484 264
rect 484 212 536 264
rect 536 212 538 264
rect 482 210 538 212
<< metal3 >>
rect -135 266 543 271
rect -135 210 -130 266
rect -74 210 482 266
rect 538 210 543 266
rect -135 205 543 210
<< labels >>
rlabel metal1 156 632 184 660 0 d
port 1 nsew
rlabel metal2 124 492 152 520 0 g
port 2 nsew
rlabel metal1 156 -184 184 -156 0 s
port 3 nsew
rlabel metal1 -116 156 -88 184 0 b
port 4 nsew
<< end >>
