magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmos >>
rect 86 37 116 437
rect 172 37 202 437
rect 258 37 288 437
rect 344 37 374 437
rect 430 37 460 437
rect 516 37 546 437
rect 602 37 632 437
rect 688 37 718 437
rect 774 37 804 437
rect 860 37 890 437
<< ndiff >>
rect 30 425 86 437
rect 30 49 41 425
rect 75 49 86 425
rect 30 37 86 49
rect 116 425 172 437
rect 116 49 127 425
rect 161 49 172 425
rect 116 37 172 49
rect 202 425 258 437
rect 202 49 213 425
rect 247 49 258 425
rect 202 37 258 49
rect 288 425 344 437
rect 288 49 299 425
rect 333 49 344 425
rect 288 37 344 49
rect 374 425 430 437
rect 374 49 385 425
rect 419 49 430 425
rect 374 37 430 49
rect 460 425 516 437
rect 460 49 471 425
rect 505 49 516 425
rect 460 37 516 49
rect 546 425 602 437
rect 546 49 557 425
rect 591 49 602 425
rect 546 37 602 49
rect 632 425 688 437
rect 632 49 643 425
rect 677 49 688 425
rect 632 37 688 49
rect 718 425 774 437
rect 718 49 729 425
rect 763 49 774 425
rect 718 37 774 49
rect 804 425 860 437
rect 804 49 815 425
rect 849 49 860 425
rect 804 37 860 49
rect 890 425 946 437
rect 890 49 901 425
rect 935 49 946 425
rect 890 37 946 49
<< ndiffc >>
rect 41 49 75 425
rect 127 49 161 425
rect 213 49 247 425
rect 299 49 333 425
rect 385 49 419 425
rect 471 49 505 425
rect 557 49 591 425
rect 643 49 677 425
rect 729 49 763 425
rect 815 49 849 425
rect 901 49 935 425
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
rect 86 631 202 647
rect 86 597 96 631
rect 192 597 202 631
rect 86 581 202 597
rect 86 437 116 581
rect 172 437 202 581
rect 774 631 890 647
rect 774 597 784 631
rect 880 597 890 631
rect 774 581 890 597
rect 258 523 718 539
rect 258 489 268 523
rect 708 489 718 523
rect 258 463 718 489
rect 258 437 288 463
rect 344 437 374 463
rect 430 437 460 463
rect 516 437 546 463
rect 602 437 632 463
rect 688 437 718 463
rect 774 437 804 581
rect 860 437 890 581
rect 86 -107 116 37
rect 172 -107 202 37
rect 258 11 288 37
rect 344 11 374 37
rect 430 11 460 37
rect 516 11 546 37
rect 602 11 632 37
rect 688 11 718 37
rect 258 -15 718 11
rect 258 -49 268 -15
rect 708 -49 718 -15
rect 258 -65 718 -49
rect 86 -123 202 -107
rect 86 -157 96 -123
rect 192 -157 202 -123
rect 86 -173 202 -157
rect 774 -107 804 37
rect 860 -107 890 37
rect 774 -123 890 -107
rect 774 -157 784 -123
rect 880 -157 890 -123
rect 774 -173 890 -157
<< polycont >>
rect 96 597 192 631
rect 784 597 880 631
rect 268 489 708 523
rect 268 -49 708 -15
rect 96 -157 192 -123
rect 784 -157 880 -123
<< locali >>
rect -119 631 202 647
rect -119 597 96 631
rect 192 597 202 631
rect -119 581 202 597
rect 774 631 1071 647
rect 774 597 784 631
rect 880 597 1071 631
rect 774 581 1071 597
rect -119 437 -85 581
rect -119 -107 -85 37
rect 41 425 75 581
rect 41 -107 75 49
rect 127 425 161 581
rect 247 489 268 523
rect 708 489 729 523
rect 127 -107 161 49
rect 213 425 247 441
rect 213 33 247 49
rect 299 425 333 441
rect 299 33 333 49
rect 385 425 419 441
rect 385 33 419 49
rect 471 425 505 441
rect 471 33 505 49
rect 557 425 591 441
rect 557 33 591 49
rect 643 425 677 441
rect 643 33 677 49
rect 729 425 763 441
rect 729 33 763 49
rect 815 425 849 581
rect 213 -49 268 -15
rect 708 -49 763 -15
rect 815 -107 849 49
rect 901 425 935 581
rect 901 -107 935 49
rect 1037 437 1071 581
rect 1037 -107 1071 37
rect -119 -123 202 -107
rect -119 -157 96 -123
rect 192 -157 202 -123
rect -119 -173 202 -157
rect 774 -123 1071 -107
rect 774 -157 784 -123
rect 880 -157 1071 -123
rect 774 -173 1071 -157
<< viali >>
rect -119 37 -85 437
rect 213 489 247 523
rect 385 489 419 523
rect 557 489 591 523
rect 729 489 763 523
rect 213 49 247 425
rect 299 49 333 425
rect 385 49 419 425
rect 471 49 505 425
rect 557 49 591 425
rect 643 49 677 425
rect 729 49 763 425
rect 299 -49 333 -15
rect 471 -49 505 -15
rect 643 -49 677 -15
rect 1037 37 1071 437
<< metal1 >>
rect 30 612 946 680
rect 204 532 256 538
rect 204 474 256 480
rect -125 437 -79 449
rect -125 271 -119 437
rect -128 264 -119 271
rect -85 271 -79 437
rect 207 425 253 437
rect -85 264 -76 271
rect -128 205 -119 212
rect -125 37 -119 205
rect -85 205 -76 212
rect -85 37 -79 205
rect -125 25 -79 37
rect 207 49 213 425
rect 247 49 253 425
rect 207 -136 253 49
rect 293 425 339 612
rect 376 532 428 538
rect 376 474 428 480
rect 293 49 299 425
rect 333 49 339 425
rect 293 37 339 49
rect 379 425 425 437
rect 379 49 385 425
rect 419 49 425 425
rect 290 -6 342 0
rect 290 -64 342 -58
rect 379 -136 425 49
rect 465 425 511 612
rect 548 532 600 538
rect 548 474 600 480
rect 465 49 471 425
rect 505 49 511 425
rect 465 37 511 49
rect 551 425 597 437
rect 551 49 557 425
rect 591 49 597 425
rect 462 -6 514 0
rect 462 -64 514 -58
rect 551 -136 597 49
rect 637 425 683 612
rect 720 532 772 538
rect 720 474 772 480
rect 1031 437 1077 449
rect 637 49 643 425
rect 677 49 683 425
rect 637 37 683 49
rect 723 425 769 437
rect 723 49 729 425
rect 763 49 769 425
rect 1031 271 1037 437
rect 1028 264 1037 271
rect 1071 271 1077 437
rect 1071 264 1080 271
rect 1028 205 1037 212
rect 634 -6 686 0
rect 634 -64 686 -58
rect 723 -136 769 49
rect 1031 37 1037 205
rect 1071 205 1080 212
rect 1071 37 1077 205
rect 1031 25 1077 37
rect 30 -204 946 -136
<< via1 >>
rect 204 523 256 532
rect 204 489 213 523
rect 213 489 247 523
rect 247 489 256 523
rect 204 480 256 489
rect -128 212 -119 264
rect -119 212 -85 264
rect -85 212 -76 264
rect 376 523 428 532
rect 376 489 385 523
rect 385 489 419 523
rect 419 489 428 523
rect 376 480 428 489
rect 290 -15 342 -6
rect 290 -49 299 -15
rect 299 -49 333 -15
rect 333 -49 342 -15
rect 290 -58 342 -49
rect 548 523 600 532
rect 548 489 557 523
rect 557 489 591 523
rect 591 489 600 523
rect 548 480 600 489
rect 462 -15 514 -6
rect 462 -49 471 -15
rect 471 -49 505 -15
rect 505 -49 514 -15
rect 462 -58 514 -49
rect 720 523 772 532
rect 720 489 729 523
rect 729 489 763 523
rect 763 489 772 523
rect 720 480 772 489
rect 1028 212 1037 264
rect 1037 212 1071 264
rect 1071 212 1080 264
rect 634 -15 686 -6
rect 634 -49 643 -15
rect 643 -49 677 -15
rect 677 -49 686 -15
rect 634 -58 686 -49
<< metal2 >>
rect 204 532 772 538
rect 256 480 376 532
rect 428 480 548 532
rect 600 480 720 532
rect 204 474 772 480
rect -132 266 -72 284
rect -132 210 -130 266
rect -74 210 -72 266
rect -132 192 -72 210
rect 204 0 256 474
rect 720 0 772 474
rect 1024 266 1084 284
rect 1024 210 1026 266
rect 1082 210 1084 266
rect 1024 192 1084 210
rect 204 -6 772 0
rect 204 -58 290 -6
rect 342 -58 462 -6
rect 514 -58 634 -6
rect 686 -58 772 -6
rect 204 -64 772 -58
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
rlabel metal2 216 492 244 520 0 g
port 2 nsew
rlabel metal1 428 -184 456 -156 0 s
port 3 nsew
rlabel metal1 -116 156 -88 184 0 b
port 4 nsew
<< end >>
