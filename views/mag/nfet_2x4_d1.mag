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
rect 424 37 454 437
rect 510 37 540 437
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
rect 454 425 510 437
rect 454 49 465 425
rect 499 49 510 425
rect 454 37 510 49
rect 540 425 596 437
rect 540 49 551 425
rect 585 49 596 425
rect 540 37 596 49
<< ndiffc >>
rect 35 49 69 425
rect 121 49 155 425
rect 207 49 241 425
rect 293 49 327 425
rect 379 49 413 425
rect 465 49 499 425
rect 551 49 585 425
<< psubdiff >>
rect -127 437 -77 461
rect 689 437 739 461
rect -127 37 -119 437
rect -85 37 -77 437
rect 689 37 697 437
rect 731 37 739 437
rect -127 13 -77 37
rect 689 13 739 37
<< psubdiffcont >>
rect -119 37 -85 437
rect 697 37 731 437
<< poly >>
rect 68 631 122 647
rect 68 597 78 631
rect 112 597 122 631
rect 68 581 122 597
rect 498 631 552 647
rect 498 597 508 631
rect 542 597 552 631
rect 498 581 552 597
rect 80 437 110 581
rect 166 523 454 539
rect 166 489 176 523
rect 444 489 454 523
rect 166 463 454 489
rect 166 437 196 463
rect 252 437 282 463
rect 338 437 368 463
rect 424 437 454 463
rect 510 437 540 581
rect 80 -107 110 37
rect 166 11 196 37
rect 252 11 282 37
rect 338 11 368 37
rect 424 11 454 37
rect 166 -15 454 11
rect 166 -49 176 -15
rect 444 -49 454 -15
rect 166 -65 454 -49
rect 510 -107 540 37
rect 68 -123 122 -107
rect 68 -157 78 -123
rect 112 -157 122 -123
rect 68 -173 122 -157
rect 498 -123 552 -107
rect 498 -157 508 -123
rect 542 -157 552 -123
rect 498 -173 552 -157
<< polycont >>
rect 78 597 112 631
rect 508 597 542 631
rect 176 489 444 523
rect 176 -49 444 -15
rect 78 -157 112 -123
rect 508 -157 542 -123
<< locali >>
rect -119 631 122 647
rect -119 597 78 631
rect 112 597 122 631
rect -119 581 122 597
rect 498 631 731 647
rect 498 597 508 631
rect 542 597 731 631
rect 498 581 731 597
rect -119 437 -85 581
rect -119 -107 -85 37
rect 35 425 69 581
rect 155 489 176 523
rect 444 489 465 523
rect 35 -107 69 49
rect 121 425 155 441
rect 121 33 155 49
rect 207 425 241 441
rect 207 33 241 49
rect 293 425 327 441
rect 293 33 327 49
rect 379 425 413 441
rect 379 33 413 49
rect 465 425 499 441
rect 465 33 499 49
rect 551 425 585 581
rect 121 -49 176 -15
rect 444 -49 499 -15
rect 551 -107 585 49
rect 697 437 731 581
rect 697 -107 731 37
rect -119 -123 122 -107
rect -119 -157 78 -123
rect 112 -157 122 -123
rect -119 -173 122 -157
rect 498 -123 731 -107
rect 498 -157 508 -123
rect 542 -157 731 -123
rect 498 -173 731 -157
<< viali >>
rect -119 37 -85 437
rect 121 489 155 523
rect 293 489 327 523
rect 465 489 499 523
rect 121 49 155 425
rect 207 49 241 425
rect 293 49 327 425
rect 379 49 413 425
rect 465 49 499 425
rect 207 -49 241 -15
rect 379 -49 413 -15
rect 697 37 731 437
<< metal1 >>
rect 24 612 596 680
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
rect 201 49 207 425
rect 241 49 247 425
rect 201 37 247 49
rect 287 425 333 437
rect 287 49 293 425
rect 327 49 333 425
rect 198 -6 250 0
rect 198 -64 250 -58
rect 287 -136 333 49
rect 373 425 419 612
rect 456 532 508 538
rect 456 474 508 480
rect 691 437 737 449
rect 373 49 379 425
rect 413 49 419 425
rect 373 37 419 49
rect 459 425 505 437
rect 459 49 465 425
rect 499 49 505 425
rect 691 271 697 437
rect 688 264 697 271
rect 731 271 737 437
rect 731 264 740 271
rect 688 205 697 212
rect 370 -6 422 0
rect 370 -64 422 -58
rect 459 -136 505 49
rect 691 37 697 205
rect 731 205 740 212
rect 731 37 737 205
rect 691 25 737 37
rect 24 -204 596 -136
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
rect 198 -15 250 -6
rect 198 -49 207 -15
rect 207 -49 241 -15
rect 241 -49 250 -15
rect 198 -58 250 -49
rect 456 523 508 532
rect 456 489 465 523
rect 465 489 499 523
rect 499 489 508 523
rect 456 480 508 489
rect 688 212 697 264
rect 697 212 731 264
rect 731 212 740 264
rect 370 -15 422 -6
rect 370 -49 379 -15
rect 379 -49 413 -15
rect 413 -49 422 -15
rect 370 -58 422 -49
<< metal2 >>
rect 112 532 508 538
rect 164 480 284 532
rect 336 480 456 532
rect 112 474 508 480
rect -132 266 -72 284
rect -132 210 -130 266
rect -74 210 -72 266
rect -132 192 -72 210
rect 112 0 164 474
rect 456 0 508 474
rect 684 266 744 284
rect 684 210 686 266
rect 742 210 744 266
rect 684 192 744 210
rect 112 -6 508 0
rect 112 -58 198 -6
rect 250 -58 370 -6
rect 422 -58 508 -6
rect 112 -64 508 -58
<< via2 >>
rect -130 264 -74 266
rect -130 212 -128 264
rect -128 212 -76 264
rect -76 212 -74 264
rect -130 210 -74 212
rect 686 264 742 266
rect 686 212 688 264
rect 688 212 740 264
rect 740 212 742 264
rect 686 210 742 212
<< metal3 >>
rect -135 266 747 271
rect -135 210 -130 266
rect -74 210 686 266
rect 742 210 747 266
rect -135 205 747 210
<< labels >>
rlabel metal1 292 632 320 660 0 d
port 1 nsew
rlabel metal2 124 492 152 520 0 g
port 2 nsew
rlabel metal1 292 -184 320 -156 0 s
port 3 nsew
rlabel metal1 -116 156 -88 184 0 b
port 4 nsew
<< end >>
