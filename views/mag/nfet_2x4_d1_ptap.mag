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
rect -143 831 739 855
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
rect 715 797 739 831
rect -143 773 739 797
rect -143 751 -61 773
rect -143 717 -119 751
rect -85 717 -61 751
rect -143 671 -61 717
rect -143 637 -119 671
rect -85 637 -61 671
rect 657 751 739 773
rect 657 717 681 751
rect 715 717 739 751
rect 657 671 739 717
rect -143 591 -61 637
rect -143 557 -119 591
rect -85 557 -61 591
rect 657 637 681 671
rect 715 637 739 671
rect 657 591 739 637
rect -143 511 -61 557
rect -143 477 -119 511
rect -85 477 -61 511
rect -143 431 -61 477
rect 657 557 681 591
rect 715 557 739 591
rect 657 511 739 557
rect 657 477 681 511
rect 715 477 739 511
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
rect 657 431 739 477
rect 657 397 681 431
rect 715 397 739 431
rect 657 351 739 397
rect 657 317 681 351
rect 715 317 739 351
rect 657 271 739 317
rect 657 237 681 271
rect 715 237 739 271
rect 657 191 739 237
rect 657 157 681 191
rect 715 157 739 191
rect 657 111 739 157
rect 657 77 681 111
rect 715 77 739 111
rect -143 -3 -119 31
rect -85 -3 -61 31
rect -143 -49 -61 -3
rect -143 -83 -119 -49
rect -85 -83 -61 -49
rect -143 -129 -61 -83
rect 657 31 739 77
rect 657 -3 681 31
rect 715 -3 739 31
rect 657 -49 739 -3
rect 657 -83 681 -49
rect 715 -83 739 -49
rect -143 -163 -119 -129
rect -85 -163 -61 -129
rect -143 -209 -61 -163
rect 657 -129 739 -83
rect 657 -163 681 -129
rect 715 -163 739 -129
rect -143 -243 -119 -209
rect -85 -243 -61 -209
rect -143 -265 -61 -243
rect 657 -209 739 -163
rect 657 -243 681 -209
rect 715 -243 739 -209
rect 657 -265 739 -243
rect -143 -289 739 -265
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
rect 715 -323 739 -289
rect -143 -347 739 -323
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
rect -119 717 -85 751
rect -119 637 -85 671
rect 681 717 715 751
rect -119 557 -85 591
rect 681 637 715 671
rect -119 477 -85 511
rect 681 557 715 591
rect 681 477 715 511
rect -119 397 -85 431
rect -119 317 -85 351
rect -119 237 -85 271
rect -119 157 -85 191
rect -119 77 -85 111
rect 681 397 715 431
rect 681 317 715 351
rect 681 237 715 271
rect 681 157 715 191
rect 681 77 715 111
rect -119 -3 -85 31
rect -119 -83 -85 -49
rect 681 -3 715 31
rect 681 -83 715 -49
rect -119 -163 -85 -129
rect 681 -163 715 -129
rect -119 -243 -85 -209
rect 681 -243 715 -209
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
rect -119 831 -85 847
rect 681 831 715 847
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
rect 715 797 731 831
rect -119 751 -85 797
rect -119 671 -85 717
rect 681 751 715 797
rect 681 671 715 717
rect -85 637 122 647
rect -119 631 122 637
rect -119 597 78 631
rect 112 597 122 631
rect -119 591 122 597
rect -85 581 122 591
rect 498 637 681 647
rect 498 631 715 637
rect 498 597 508 631
rect 542 597 715 631
rect 498 591 715 597
rect 498 581 681 591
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
rect 681 511 715 557
rect 681 431 715 477
rect 681 351 715 397
rect 681 271 715 317
rect 681 191 715 237
rect 681 111 715 157
rect 681 31 715 77
rect 681 -49 715 -3
rect 681 -107 715 -83
rect -119 -123 122 -107
rect -119 -129 78 -123
rect -85 -157 78 -129
rect 112 -157 122 -123
rect -85 -163 122 -157
rect -119 -173 122 -163
rect 498 -123 715 -107
rect 498 -157 508 -123
rect 542 -129 715 -123
rect 542 -157 681 -129
rect 498 -163 681 -157
rect 498 -173 715 -163
rect -119 -209 -85 -173
rect -119 -289 -85 -243
rect 681 -209 715 -173
rect 681 -289 715 -243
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
rect 715 -323 731 -289
rect -119 -339 -85 -323
rect 681 -339 715 -323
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
rect -119 717 -85 751
rect -119 637 -85 671
rect 681 717 715 751
rect -119 557 -85 591
rect 681 637 715 671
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
rect 121 49 155 425
rect 207 49 241 425
rect 293 49 327 425
rect 379 49 413 425
rect 465 49 499 425
rect 207 -49 241 -15
rect 379 -49 413 -15
rect 681 557 715 591
rect 681 477 715 511
rect 681 397 715 431
rect 681 317 715 351
rect 681 237 715 271
rect 681 157 715 191
rect 681 77 715 111
rect 681 -3 715 31
rect 681 -83 715 -49
rect -119 -163 -85 -129
rect 681 -163 715 -129
rect -119 -243 -85 -209
rect 681 -243 715 -209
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
<< metal1 >>
rect -125 837 -79 843
rect 675 837 721 843
rect -131 831 727 837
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
rect 715 797 727 831
rect -131 791 727 797
rect -125 751 -79 791
rect -125 717 -119 751
rect -85 717 -79 751
rect -125 671 -79 717
rect 675 751 721 791
rect 675 717 681 751
rect 715 717 721 751
rect -125 637 -119 671
rect -85 637 -79 671
rect -125 591 -79 637
rect 24 612 596 680
rect 675 671 721 717
rect 675 637 681 671
rect 715 637 721 671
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
rect 675 591 721 637
rect 675 557 681 591
rect 715 557 721 591
rect 456 532 508 538
rect 456 474 508 480
rect 675 511 721 557
rect 675 477 681 511
rect 715 477 721 511
rect 373 49 379 425
rect 413 49 419 425
rect 373 37 419 49
rect 459 425 505 437
rect 459 49 465 425
rect 499 49 505 425
rect 370 -6 422 0
rect 370 -64 422 -58
rect 459 -136 505 49
rect 675 431 721 477
rect 675 397 681 431
rect 715 397 721 431
rect 675 351 721 397
rect 675 317 681 351
rect 715 317 721 351
rect 675 271 721 317
rect 675 237 681 271
rect 715 237 721 271
rect 675 191 721 237
rect 675 157 681 191
rect 715 157 721 191
rect 675 111 721 157
rect 675 77 681 111
rect 715 77 721 111
rect 675 31 721 77
rect 675 -3 681 31
rect 715 -3 721 31
rect 675 -49 721 -3
rect 675 -83 681 -49
rect 715 -83 721 -49
rect 675 -129 721 -83
rect -125 -209 -79 -163
rect 24 -204 596 -136
rect 675 -163 681 -129
rect 715 -163 721 -129
rect -125 -243 -119 -209
rect -85 -243 -79 -209
rect -125 -283 -79 -243
rect 675 -209 721 -163
rect 675 -243 681 -209
rect 715 -243 721 -209
rect 675 -283 721 -243
rect -131 -289 727 -283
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
rect 715 -323 727 -289
rect -131 -329 727 -323
rect -125 -335 -79 -329
rect 675 -335 721 -329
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
<< metal2 >>
rect 112 532 508 538
rect 164 480 284 532
rect 336 480 456 532
rect 112 474 508 480
rect 112 0 164 474
rect 456 0 508 474
rect 112 -6 508 0
rect 112 -58 198 -6
rect 250 -58 370 -6
rect 422 -58 508 -6
rect 112 -64 508 -58
<< labels >>
rlabel metal1 292 632 320 660 0 d
port 1 nsew
rlabel metal2 124 492 152 520 0 g
port 2 nsew
rlabel metal1 292 -184 320 -156 0 s
port 3 nsew
rlabel metal1 224 -320 252 -292 0 b
port 4 nsew
<< end >>
