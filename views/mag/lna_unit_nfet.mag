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
rect -143 831 1139 855
rect -143 797 -119 831
rect -85 797 -39 831
rect -5 797 41 831
rect 75 797 121 831
rect 155 797 201 831
rect 235 797 281 831
rect 315 797 361 831
rect 395 797 441 831
rect 475 797 521 831
rect 555 797 601 831
rect 635 797 681 831
rect 715 797 761 831
rect 795 797 841 831
rect 875 797 921 831
rect 955 797 1001 831
rect 1035 797 1081 831
rect 1115 797 1139 831
rect -143 773 1139 797
rect -143 751 -61 773
rect -143 717 -119 751
rect -85 717 -61 751
rect -143 671 -61 717
rect -143 637 -119 671
rect -85 637 -61 671
rect 1057 751 1139 773
rect 1057 717 1081 751
rect 1115 717 1139 751
rect 1057 671 1139 717
rect -143 591 -61 637
rect -143 557 -119 591
rect -85 557 -61 591
rect 1057 637 1081 671
rect 1115 637 1139 671
rect 1057 591 1139 637
rect -143 511 -61 557
rect -143 477 -119 511
rect -85 477 -61 511
rect -143 431 -61 477
rect 1057 557 1081 591
rect 1115 557 1139 591
rect 1057 511 1139 557
rect 1057 477 1081 511
rect 1115 477 1139 511
rect -143 397 -119 431
rect -85 397 -61 431
rect -143 351 -61 397
rect -143 317 -119 351
rect -85 317 -61 351
rect -143 271 -61 317
rect -143 237 -119 271
rect -85 237 -61 271
rect -143 191 -61 237
rect -143 157 -119 191
rect -85 157 -61 191
rect -143 111 -61 157
rect -143 77 -119 111
rect -85 77 -61 111
rect -143 31 -61 77
rect 1057 431 1139 477
rect 1057 397 1081 431
rect 1115 397 1139 431
rect 1057 351 1139 397
rect 1057 317 1081 351
rect 1115 317 1139 351
rect 1057 271 1139 317
rect 1057 237 1081 271
rect 1115 237 1139 271
rect 1057 191 1139 237
rect 1057 157 1081 191
rect 1115 157 1139 191
rect 1057 111 1139 157
rect 1057 77 1081 111
rect 1115 77 1139 111
rect -143 -3 -119 31
rect -85 -3 -61 31
rect -143 -49 -61 -3
rect -143 -83 -119 -49
rect -85 -83 -61 -49
rect -143 -129 -61 -83
rect 1057 31 1139 77
rect 1057 -3 1081 31
rect 1115 -3 1139 31
rect 1057 -49 1139 -3
rect 1057 -83 1081 -49
rect 1115 -83 1139 -49
rect -143 -163 -119 -129
rect -85 -163 -61 -129
rect -143 -209 -61 -163
rect 1057 -129 1139 -83
rect 1057 -163 1081 -129
rect 1115 -163 1139 -129
rect -143 -243 -119 -209
rect -85 -243 -61 -209
rect -143 -265 -61 -243
rect 1057 -209 1139 -163
rect 1057 -243 1081 -209
rect 1115 -243 1139 -209
rect 1057 -265 1139 -243
rect -143 -289 1139 -265
rect -143 -323 -119 -289
rect -85 -323 -39 -289
rect -5 -323 41 -289
rect 75 -323 121 -289
rect 155 -323 201 -289
rect 235 -323 281 -289
rect 315 -323 361 -289
rect 395 -323 441 -289
rect 475 -323 521 -289
rect 555 -323 601 -289
rect 635 -323 681 -289
rect 715 -323 761 -289
rect 795 -323 841 -289
rect 875 -323 921 -289
rect 955 -323 1001 -289
rect 1035 -323 1081 -289
rect 1115 -323 1139 -289
rect -143 -347 1139 -323
<< psubdiffcont >>
rect -119 797 -85 831
rect -39 797 -5 831
rect 41 797 75 831
rect 121 797 155 831
rect 201 797 235 831
rect 281 797 315 831
rect 361 797 395 831
rect 441 797 475 831
rect 521 797 555 831
rect 601 797 635 831
rect 681 797 715 831
rect 761 797 795 831
rect 841 797 875 831
rect 921 797 955 831
rect 1001 797 1035 831
rect 1081 797 1115 831
rect -119 717 -85 751
rect -119 637 -85 671
rect 1081 717 1115 751
rect -119 557 -85 591
rect 1081 637 1115 671
rect -119 477 -85 511
rect 1081 557 1115 591
rect 1081 477 1115 511
rect -119 397 -85 431
rect -119 317 -85 351
rect -119 237 -85 271
rect -119 157 -85 191
rect -119 77 -85 111
rect 1081 397 1115 431
rect 1081 317 1115 351
rect 1081 237 1115 271
rect 1081 157 1115 191
rect 1081 77 1115 111
rect -119 -3 -85 31
rect -119 -83 -85 -49
rect 1081 -3 1115 31
rect 1081 -83 1115 -49
rect -119 -163 -85 -129
rect 1081 -163 1115 -129
rect -119 -243 -85 -209
rect 1081 -243 1115 -209
rect -119 -323 -85 -289
rect -39 -323 -5 -289
rect 41 -323 75 -289
rect 121 -323 155 -289
rect 201 -323 235 -289
rect 281 -323 315 -289
rect 361 -323 395 -289
rect 441 -323 475 -289
rect 521 -323 555 -289
rect 601 -323 635 -289
rect 681 -323 715 -289
rect 761 -323 795 -289
rect 841 -323 875 -289
rect 921 -323 955 -289
rect 1001 -323 1035 -289
rect 1081 -323 1115 -289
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
rect -119 831 -85 847
rect 1081 831 1115 847
rect -135 797 -119 831
rect -85 797 -39 831
rect -5 797 41 831
rect 75 797 121 831
rect 155 797 201 831
rect 235 797 281 831
rect 315 797 361 831
rect 395 797 441 831
rect 475 797 521 831
rect 555 797 601 831
rect 635 797 681 831
rect 715 797 761 831
rect 795 797 841 831
rect 875 797 921 831
rect 955 797 1001 831
rect 1035 797 1081 831
rect 1115 797 1131 831
rect -119 751 -85 797
rect -119 671 -85 717
rect 1081 751 1115 797
rect 1081 671 1115 717
rect -85 637 122 647
rect -119 631 122 637
rect -119 597 78 631
rect 112 597 122 631
rect -119 591 122 597
rect -85 581 122 591
rect 842 637 1081 647
rect 842 631 1115 637
rect 842 597 852 631
rect 886 597 1115 631
rect 842 591 1115 597
rect 842 581 1081 591
rect -119 511 -85 557
rect -119 431 -85 477
rect -119 351 -85 397
rect -119 271 -85 317
rect -119 191 -85 237
rect -119 111 -85 157
rect -119 31 -85 77
rect -119 -49 -85 -3
rect -119 -107 -85 -83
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
rect 1081 511 1115 557
rect 1081 431 1115 477
rect 1081 351 1115 397
rect 1081 271 1115 317
rect 1081 191 1115 237
rect 1081 111 1115 157
rect 1081 31 1115 77
rect 1081 -49 1115 -3
rect 1081 -107 1115 -83
rect -119 -123 122 -107
rect -119 -129 78 -123
rect -85 -157 78 -129
rect 112 -157 122 -123
rect -85 -163 122 -157
rect -119 -173 122 -163
rect 842 -123 1115 -107
rect 842 -157 852 -123
rect 886 -129 1115 -123
rect 886 -157 1081 -129
rect 842 -163 1081 -157
rect 842 -173 1115 -163
rect -119 -209 -85 -173
rect -119 -289 -85 -243
rect 1081 -209 1115 -173
rect 1081 -289 1115 -243
rect -135 -323 -119 -289
rect -85 -323 -39 -289
rect -5 -323 41 -289
rect 75 -323 121 -289
rect 155 -323 201 -289
rect 235 -323 281 -289
rect 315 -323 361 -289
rect 395 -323 441 -289
rect 475 -323 521 -289
rect 555 -323 601 -289
rect 635 -323 681 -289
rect 715 -323 761 -289
rect 795 -323 841 -289
rect 875 -323 921 -289
rect 955 -323 1001 -289
rect 1035 -323 1081 -289
rect 1115 -323 1131 -289
rect -119 -339 -85 -323
rect 1081 -339 1115 -323
<< viali >>
rect -119 797 -85 831
rect -39 797 -5 831
rect 41 797 75 831
rect 121 797 155 831
rect 201 797 235 831
rect 281 797 315 831
rect 361 797 395 831
rect 441 797 475 831
rect 521 797 555 831
rect 601 797 635 831
rect 681 797 715 831
rect 761 797 795 831
rect 841 797 875 831
rect 921 797 955 831
rect 1001 797 1035 831
rect 1081 797 1115 831
rect -119 717 -85 751
rect -119 637 -85 671
rect 1081 717 1115 751
rect -119 557 -85 591
rect 1081 637 1115 671
rect -119 477 -85 511
rect -119 397 -85 431
rect -119 317 -85 351
rect -119 237 -85 271
rect -119 157 -85 191
rect -119 77 -85 111
rect -119 -3 -85 31
rect -119 -83 -85 -49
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
rect 1081 557 1115 591
rect 1081 477 1115 511
rect 1081 397 1115 431
rect 1081 317 1115 351
rect 1081 237 1115 271
rect 1081 157 1115 191
rect 1081 77 1115 111
rect 1081 -3 1115 31
rect 1081 -83 1115 -49
rect -119 -163 -85 -129
rect 1081 -163 1115 -129
rect -119 -243 -85 -209
rect 1081 -243 1115 -209
rect -119 -323 -85 -289
rect -39 -323 -5 -289
rect 41 -323 75 -289
rect 121 -323 155 -289
rect 201 -323 235 -289
rect 281 -323 315 -289
rect 361 -323 395 -289
rect 441 -323 475 -289
rect 521 -323 555 -289
rect 601 -323 635 -289
rect 681 -323 715 -289
rect 761 -323 795 -289
rect 841 -323 875 -289
rect 921 -323 955 -289
rect 1001 -323 1035 -289
rect 1081 -323 1115 -289
<< metal1 >>
rect -125 837 -79 843
rect 1075 837 1121 843
rect -131 831 1127 837
rect -131 797 -119 831
rect -85 797 -39 831
rect -5 797 41 831
rect 75 797 121 831
rect 155 797 201 831
rect 235 797 281 831
rect 315 797 361 831
rect 395 797 441 831
rect 475 797 521 831
rect 555 797 601 831
rect 635 797 681 831
rect 715 797 761 831
rect 795 797 841 831
rect 875 797 921 831
rect 955 797 1001 831
rect 1035 797 1081 831
rect 1115 797 1127 831
rect -131 791 1127 797
rect -125 751 -79 791
rect -125 717 -119 751
rect -85 717 -79 751
rect -125 671 -79 717
rect 1075 751 1121 791
rect 1075 717 1081 751
rect 1115 717 1121 751
rect -125 637 -119 671
rect -85 637 -79 671
rect -125 591 -79 637
rect 24 612 940 680
rect 1075 671 1121 717
rect 1075 637 1081 671
rect 1115 637 1121 671
rect -125 557 -119 591
rect -85 557 -79 591
rect -125 511 -79 557
rect -125 477 -119 511
rect -85 477 -79 511
rect -125 431 -79 477
rect 112 532 164 538
rect 112 474 164 480
rect -125 397 -119 431
rect -85 397 -79 431
rect -125 351 -79 397
rect -125 317 -119 351
rect -85 317 -79 351
rect -125 271 -79 317
rect -125 237 -119 271
rect -85 237 -79 271
rect -125 191 -79 237
rect -125 157 -119 191
rect -85 157 -79 191
rect -125 111 -79 157
rect -125 77 -119 111
rect -85 77 -79 111
rect -125 31 -79 77
rect -125 -3 -119 31
rect -85 -3 -79 31
rect -125 -49 -79 -3
rect -125 -83 -119 -49
rect -85 -83 -79 -49
rect -125 -129 -79 -83
rect -125 -163 -119 -129
rect -85 -163 -79 -129
rect 115 425 161 437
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
rect 1075 591 1121 637
rect 1075 557 1081 591
rect 1115 557 1121 591
rect 800 532 852 538
rect 800 474 852 480
rect 1075 511 1121 557
rect 1075 477 1081 511
rect 1115 477 1121 511
rect 717 49 723 425
rect 757 49 763 425
rect 717 37 763 49
rect 803 425 849 437
rect 803 49 809 425
rect 843 49 849 425
rect 714 -6 766 0
rect 714 -64 766 -58
rect 803 -136 849 49
rect 1075 431 1121 477
rect 1075 397 1081 431
rect 1115 397 1121 431
rect 1075 351 1121 397
rect 1075 317 1081 351
rect 1115 317 1121 351
rect 1075 271 1121 317
rect 1075 237 1081 271
rect 1115 237 1121 271
rect 1075 191 1121 237
rect 1075 157 1081 191
rect 1115 157 1121 191
rect 1075 111 1121 157
rect 1075 77 1081 111
rect 1115 77 1121 111
rect 1075 31 1121 77
rect 1075 -3 1081 31
rect 1115 -3 1121 31
rect 1075 -49 1121 -3
rect 1075 -83 1081 -49
rect 1115 -83 1121 -49
rect 1075 -129 1121 -83
rect -125 -209 -79 -163
rect 24 -204 940 -136
rect 1075 -163 1081 -129
rect 1115 -163 1121 -129
rect -125 -243 -119 -209
rect -85 -243 -79 -209
rect -125 -283 -79 -243
rect 1075 -209 1121 -163
rect 1075 -243 1081 -209
rect 1115 -243 1121 -209
rect 1075 -283 1121 -243
rect -131 -289 1127 -283
rect -131 -323 -119 -289
rect -85 -323 -39 -289
rect -5 -323 41 -289
rect 75 -323 121 -289
rect 155 -323 201 -289
rect 235 -323 281 -289
rect 315 -323 361 -289
rect 395 -323 441 -289
rect 475 -323 521 -289
rect 555 -323 601 -289
rect 635 -323 681 -289
rect 715 -323 761 -289
rect 795 -323 841 -289
rect 875 -323 921 -289
rect 955 -323 1001 -289
rect 1035 -323 1081 -289
rect 1115 -323 1127 -289
rect -131 -329 1127 -323
rect -125 -335 -79 -329
rect 1075 -335 1121 -329
<< via1 >>
rect 112 523 164 532
rect 112 489 121 523
rect 121 489 155 523
rect 155 489 164 523
rect 112 480 164 489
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
rect 112 0 164 474
rect 800 0 852 474
rect 112 -6 852 0
rect 112 -58 198 -6
rect 250 -58 370 -6
rect 422 -58 542 -6
rect 594 -58 714 -6
rect 766 -58 852 -6
rect 112 -64 852 -58
<< labels >>
rlabel metal1 428 632 456 660 0 d
port 1 nsew
rlabel metal2 124 492 152 520 0 g
port 2 nsew
rlabel metal1 428 -184 456 -156 0 s
port 3 nsew
rlabel metal1 428 -320 456 -292 0 b
port 4 nsew
<< end >>
