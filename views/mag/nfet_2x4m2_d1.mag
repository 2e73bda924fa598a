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
rect 596 37 626 437
rect 682 37 712 437
rect 768 37 798 437
rect 854 37 884 437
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
rect 626 425 682 437
rect 626 49 637 425
rect 671 49 682 425
rect 626 37 682 49
rect 712 425 768 437
rect 712 49 723 425
rect 757 49 768 425
rect 712 37 768 49
rect 798 425 854 437
rect 798 49 809 425
rect 843 49 854 425
rect 798 37 854 49
rect 884 425 940 437
rect 884 49 895 425
rect 929 49 940 425
rect 884 37 940 49
<< ndiffc >>
rect 35 49 69 425
rect 121 49 155 425
rect 207 49 241 425
rect 293 49 327 425
rect 379 49 413 425
rect 465 49 499 425
rect 551 49 585 425
rect 637 49 671 425
rect 723 49 757 425
rect 809 49 843 425
rect 895 49 929 425
<< psubdiff >>
rect -127 437 -77 461
rect 1029 437 1079 461
rect -127 37 -119 437
rect -85 37 -77 437
rect 1029 37 1037 437
rect 1071 37 1079 437
rect -127 13 -77 37
rect 1029 13 1079 37
<< psubdiffcont >>
rect -119 37 -85 437
rect 1037 37 1071 437
<< poly >>
rect 68 631 122 647
rect 68 597 78 631
rect 112 597 122 631
rect 68 581 122 597
rect 842 631 896 647
rect 842 597 852 631
rect 886 597 896 631
rect 842 581 896 597
rect 80 437 110 581
rect 166 523 798 539
rect 166 489 176 523
rect 788 489 798 523
rect 166 463 798 489
rect 166 437 196 463
rect 252 437 282 463
rect 338 437 368 463
rect 424 437 454 463
rect 510 437 540 463
rect 596 437 626 463
rect 682 437 712 463
rect 768 437 798 463
rect 854 437 884 581
rect 80 -107 110 37
rect 166 11 196 37
rect 252 11 282 37
rect 338 11 368 37
rect 424 11 454 37
rect 510 11 540 37
rect 596 11 626 37
rect 682 11 712 37
rect 768 11 798 37
rect 166 -15 798 11
rect 166 -49 176 -15
rect 788 -49 798 -15
rect 166 -65 798 -49
rect 854 -107 884 37
rect 68 -123 122 -107
rect 68 -157 78 -123
rect 112 -157 122 -123
rect 68 -173 122 -157
rect 842 -123 896 -107
rect 842 -157 852 -123
rect 886 -157 896 -123
rect 842 -173 896 -157
<< polycont >>
rect 78 597 112 631
rect 852 597 886 631
rect 176 489 788 523
rect 176 -49 788 -15
rect 78 -157 112 -123
rect 852 -157 886 -123
<< locali >>
rect -119 631 122 647
rect -119 597 78 631
rect 112 597 122 631
rect -119 581 122 597
rect 842 631 1071 647
rect 842 597 852 631
rect 886 597 1071 631
rect 842 581 1071 597
rect -119 437 -85 581
rect -119 -107 -85 37
rect 35 425 69 581
rect 155 489 176 523
rect 788 489 809 523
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
rect 551 425 585 441
rect 551 33 585 49
rect 637 425 671 441
rect 637 33 671 49
rect 723 425 757 441
rect 723 33 757 49
rect 809 425 843 441
rect 809 33 843 49
rect 895 425 929 581
rect 121 -49 176 -15
rect 788 -49 843 -15
rect 895 -107 929 49
rect 1037 437 1071 581
rect 1037 -107 1071 37
rect -119 -123 122 -107
rect -119 -157 78 -123
rect 112 -157 122 -123
rect -119 -173 122 -157
rect 842 -123 1071 -107
rect 842 -157 852 -123
rect 886 -157 1071 -123
rect 842 -173 1071 -157
<< viali >>
rect -119 37 -85 437
rect 121 489 155 523
rect 293 489 327 523
rect 465 489 499 523
rect 637 489 671 523
rect 809 489 843 523
rect 121 49 155 425
rect 207 49 241 425
rect 293 49 327 425
rect 379 49 413 425
rect 465 49 499 425
rect 551 49 585 425
rect 637 49 671 425
rect 723 49 757 425
rect 809 49 843 425
rect 207 -49 241 -15
rect 379 -49 413 -15
rect 551 -49 585 -15
rect 723 -49 757 -15
rect 1037 37 1071 437
<< metal1 >>
rect 24 612 940 680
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
rect 373 49 379 425
rect 413 49 419 425
rect 373 37 419 49
rect 459 425 505 437
rect 459 49 465 425
rect 499 49 505 425
rect 370 -6 422 0
rect 370 -64 422 -58
rect 459 -136 505 49
rect 545 425 591 612
rect 628 532 680 538
rect 628 474 680 480
rect 545 49 551 425
rect 585 49 591 425
rect 545 37 591 49
rect 631 425 677 437
rect 631 49 637 425
rect 671 49 677 425
rect 542 -6 594 0
rect 542 -64 594 -58
rect 631 -136 677 49
rect 717 425 763 612
rect 800 532 852 538
rect 800 474 852 480
rect 1031 437 1077 449
rect 717 49 723 425
rect 757 49 763 425
rect 717 37 763 49
rect 803 425 849 437
rect 803 49 809 425
rect 843 49 849 425
rect 1031 271 1037 437
rect 1028 264 1037 271
rect 1071 271 1077 437
rect 1071 264 1080 271
rect 1028 205 1037 212
rect 714 -6 766 0
rect 714 -64 766 -58
rect 803 -136 849 49
rect 1031 37 1037 205
rect 1071 205 1080 212
rect 1071 37 1077 205
rect 1031 25 1077 37
rect 24 -204 940 -136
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
rect 370 -15 422 -6
rect 370 -49 379 -15
rect 379 -49 413 -15
rect 413 -49 422 -15
rect 370 -58 422 -49
rect 628 523 680 532
rect 628 489 637 523
rect 637 489 671 523
rect 671 489 680 523
rect 628 480 680 489
rect 542 -15 594 -6
rect 542 -49 551 -15
rect 551 -49 585 -15
rect 585 -49 594 -15
rect 542 -58 594 -49
rect 800 523 852 532
rect 800 489 809 523
rect 809 489 843 523
rect 843 489 852 523
rect 800 480 852 489
rect 1028 212 1037 264
rect 1037 212 1071 264
rect 1071 212 1080 264
rect 714 -15 766 -6
rect 714 -49 723 -15
rect 723 -49 757 -15
rect 757 -49 766 -15
rect 714 -58 766 -49
<< metal2 >>
rect 112 532 852 538
rect 164 480 284 532
rect 336 480 456 532
rect 508 480 628 532
rect 680 480 800 532
rect 112 474 852 480
rect -132 266 -72 284
rect -132 210 -130 266
rect -74 210 -72 266
rect -132 192 -72 210
rect 112 0 164 474
rect 800 0 852 474
rect 1024 266 1084 284
rect 1024 210 1026 266
rect 1082 210 1084 266
rect 1024 192 1084 210
rect 112 -6 852 0
rect 112 -58 198 -6
rect 250 -58 370 -6
rect 422 -58 542 -6
rect 594 -58 714 -6
rect 766 -58 852 -6
rect 112 -64 852 -58
<< via2 >>
rect -130 264 -74 266
rect -130 212 -128 264
rect -128 212 -76 264
rect -76 212 -74 264
rect -130 210 -74 212
rect 1026 264 1082 266
rect 1026 212 1028 264
rect 1028 212 1080 264
rect 1080 212 1082 264
rect 1026 210 1082 212
<< metal3 >>
rect -135 266 1087 271
rect -135 210 -130 266
rect -74 210 1026 266
rect 1082 210 1087 266
rect -135 205 1087 210
<< labels >>
rlabel metal1 428 632 456 660 0 d
port 1 nsew
rlabel metal2 124 492 152 520 0 g
port 2 nsew
rlabel metal1 428 -184 456 -156 0 s
port 3 nsew
rlabel metal1 -116 156 -88 184 0 b
port 4 nsew
<< end >>
