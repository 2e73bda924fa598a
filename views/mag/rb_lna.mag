magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -279 1031 603 1055
rect -279 997 -255 1031
rect -221 997 -175 1031
rect -141 997 -95 1031
rect -61 997 -15 1031
rect 19 997 65 1031
rect 99 997 145 1031
rect 179 997 225 1031
rect 259 997 305 1031
rect 339 997 385 1031
rect 419 997 465 1031
rect 499 997 545 1031
rect 579 997 603 1031
rect -279 973 603 997
rect -279 951 -197 973
rect -279 917 -255 951
rect -221 917 -197 951
rect -279 871 -197 917
rect -279 837 -255 871
rect -221 837 -197 871
rect -279 791 -197 837
rect 521 951 603 973
rect 521 917 545 951
rect 579 917 603 951
rect 521 871 603 917
rect 521 837 545 871
rect 579 837 603 871
rect -279 757 -255 791
rect -221 757 -197 791
rect -279 711 -197 757
rect -279 677 -255 711
rect -221 677 -197 711
rect -279 631 -197 677
rect -279 597 -255 631
rect -221 597 -197 631
rect -279 551 -197 597
rect -279 517 -255 551
rect -221 517 -197 551
rect -279 471 -197 517
rect -279 437 -255 471
rect -221 437 -197 471
rect -279 391 -197 437
rect -279 357 -255 391
rect -221 357 -197 391
rect -279 311 -197 357
rect -279 277 -255 311
rect -221 277 -197 311
rect -279 231 -197 277
rect -279 197 -255 231
rect -221 197 -197 231
rect -279 151 -197 197
rect -279 117 -255 151
rect -221 117 -197 151
rect -279 71 -197 117
rect -279 37 -255 71
rect -221 37 -197 71
rect -279 -9 -197 37
rect -279 -43 -255 -9
rect -221 -43 -197 -9
rect -279 -89 -197 -43
rect -279 -123 -255 -89
rect -221 -123 -197 -89
rect -279 -169 -197 -123
rect -279 -203 -255 -169
rect -221 -203 -197 -169
rect -279 -249 -197 -203
rect -279 -283 -255 -249
rect -221 -283 -197 -249
rect -279 -329 -197 -283
rect -279 -363 -255 -329
rect -221 -363 -197 -329
rect -279 -409 -197 -363
rect -279 -443 -255 -409
rect -221 -443 -197 -409
rect -279 -489 -197 -443
rect -279 -523 -255 -489
rect -221 -523 -197 -489
rect -279 -569 -197 -523
rect -279 -603 -255 -569
rect -221 -603 -197 -569
rect -279 -649 -197 -603
rect -279 -683 -255 -649
rect -221 -683 -197 -649
rect -279 -729 -197 -683
rect -279 -763 -255 -729
rect -221 -763 -197 -729
rect -279 -809 -197 -763
rect -279 -843 -255 -809
rect -221 -843 -197 -809
rect 521 791 603 837
rect 521 757 545 791
rect 579 757 603 791
rect 521 711 603 757
rect 521 677 545 711
rect 579 677 603 711
rect 521 631 603 677
rect 521 597 545 631
rect 579 597 603 631
rect 521 551 603 597
rect 521 517 545 551
rect 579 517 603 551
rect 521 471 603 517
rect 521 437 545 471
rect 579 437 603 471
rect 521 391 603 437
rect 521 357 545 391
rect 579 357 603 391
rect 521 311 603 357
rect 521 277 545 311
rect 579 277 603 311
rect 521 231 603 277
rect 521 197 545 231
rect 579 197 603 231
rect 521 151 603 197
rect 521 117 545 151
rect 579 117 603 151
rect 521 71 603 117
rect 521 37 545 71
rect 579 37 603 71
rect 521 -9 603 37
rect 521 -43 545 -9
rect 579 -43 603 -9
rect 521 -89 603 -43
rect 521 -123 545 -89
rect 579 -123 603 -89
rect 521 -169 603 -123
rect 521 -203 545 -169
rect 579 -203 603 -169
rect 521 -249 603 -203
rect 521 -283 545 -249
rect 579 -283 603 -249
rect 521 -329 603 -283
rect 521 -363 545 -329
rect 579 -363 603 -329
rect 521 -409 603 -363
rect 521 -443 545 -409
rect 579 -443 603 -409
rect 521 -489 603 -443
rect 521 -523 545 -489
rect 579 -523 603 -489
rect 521 -569 603 -523
rect 521 -603 545 -569
rect 579 -603 603 -569
rect 521 -649 603 -603
rect 521 -683 545 -649
rect 579 -683 603 -649
rect 521 -729 603 -683
rect 521 -763 545 -729
rect 579 -763 603 -729
rect 521 -809 603 -763
rect -279 -889 -197 -843
rect -279 -923 -255 -889
rect -221 -923 -197 -889
rect -279 -945 -197 -923
rect 521 -843 545 -809
rect 579 -843 603 -809
rect 521 -889 603 -843
rect 521 -923 545 -889
rect 579 -923 603 -889
rect 521 -945 603 -923
rect -279 -969 603 -945
rect -279 -1003 -255 -969
rect -221 -1003 -175 -969
rect -141 -1003 -95 -969
rect -61 -1003 -15 -969
rect 19 -1003 65 -969
rect 99 -1003 145 -969
rect 179 -1003 225 -969
rect 259 -1003 305 -969
rect 339 -1003 385 -969
rect 419 -1003 465 -969
rect 499 -1003 545 -969
rect 579 -1003 603 -969
rect -279 -1027 603 -1003
<< psubdiffcont >>
rect -255 997 -221 1031
rect -175 997 -141 1031
rect -95 997 -61 1031
rect -15 997 19 1031
rect 65 997 99 1031
rect 145 997 179 1031
rect 225 997 259 1031
rect 305 997 339 1031
rect 385 997 419 1031
rect 465 997 499 1031
rect 545 997 579 1031
rect -255 917 -221 951
rect -255 837 -221 871
rect 545 917 579 951
rect 545 837 579 871
rect -255 757 -221 791
rect -255 677 -221 711
rect -255 597 -221 631
rect -255 517 -221 551
rect -255 437 -221 471
rect -255 357 -221 391
rect -255 277 -221 311
rect -255 197 -221 231
rect -255 117 -221 151
rect -255 37 -221 71
rect -255 -43 -221 -9
rect -255 -123 -221 -89
rect -255 -203 -221 -169
rect -255 -283 -221 -249
rect -255 -363 -221 -329
rect -255 -443 -221 -409
rect -255 -523 -221 -489
rect -255 -603 -221 -569
rect -255 -683 -221 -649
rect -255 -763 -221 -729
rect -255 -843 -221 -809
rect 545 757 579 791
rect 545 677 579 711
rect 545 597 579 631
rect 545 517 579 551
rect 545 437 579 471
rect 545 357 579 391
rect 545 277 579 311
rect 545 197 579 231
rect 545 117 579 151
rect 545 37 579 71
rect 545 -43 579 -9
rect 545 -123 579 -89
rect 545 -203 579 -169
rect 545 -283 579 -249
rect 545 -363 579 -329
rect 545 -443 579 -409
rect 545 -523 579 -489
rect 545 -603 579 -569
rect 545 -683 579 -649
rect 545 -763 579 -729
rect -255 -923 -221 -889
rect 545 -843 579 -809
rect 545 -923 579 -889
rect -255 -1003 -221 -969
rect -175 -1003 -141 -969
rect -95 -1003 -61 -969
rect -15 -1003 19 -969
rect 65 -1003 99 -969
rect 145 -1003 179 -969
rect 225 -1003 259 -969
rect 305 -1003 339 -969
rect 385 -1003 419 -969
rect 465 -1003 499 -969
rect 545 -1003 579 -969
<< xpolycontact >>
rect -35 390 35 822
rect -35 -822 35 -390
rect 131 390 201 822
rect 131 -822 201 -390
rect 297 390 367 822
rect 297 -822 367 -390
<< ppolyres >>
rect -35 -390 35 390
rect 131 -390 201 390
rect 297 -390 367 390
<< locali >>
rect -255 1031 -221 1047
rect 545 1031 579 1047
rect -271 997 -255 1031
rect -221 997 -175 1031
rect -141 997 -95 1031
rect -61 997 -15 1031
rect 19 997 65 1031
rect 99 997 145 1031
rect 179 997 225 1031
rect 259 997 305 1031
rect 339 997 385 1031
rect 419 997 465 1031
rect 499 997 545 1031
rect 579 997 595 1031
rect -255 951 -221 997
rect -255 871 -221 917
rect -255 791 -221 837
rect 545 951 579 997
rect 545 871 579 917
rect -255 711 -221 757
rect -255 631 -221 677
rect -255 551 -221 597
rect -255 471 -221 517
rect -255 391 -221 437
rect 545 791 579 837
rect 545 711 579 757
rect 545 631 579 677
rect 545 551 579 597
rect 545 471 579 517
rect 545 391 579 437
rect -255 311 -221 357
rect -255 231 -221 277
rect -255 151 -221 197
rect -255 71 -221 117
rect -255 -9 -221 37
rect -255 -89 -221 -43
rect -255 -169 -221 -123
rect -255 -249 -221 -203
rect -255 -329 -221 -283
rect -255 -409 -221 -363
rect 545 311 579 357
rect 545 231 579 277
rect 545 151 579 197
rect 545 71 579 117
rect 545 -9 579 37
rect 545 -89 579 -43
rect 545 -169 579 -123
rect 545 -249 579 -203
rect 545 -329 579 -283
rect -255 -489 -221 -443
rect -255 -569 -221 -523
rect -255 -649 -221 -603
rect -255 -729 -221 -683
rect -255 -809 -221 -763
rect 545 -409 579 -363
rect 545 -489 579 -443
rect 545 -569 579 -523
rect 545 -649 579 -603
rect 545 -729 579 -683
rect 545 -809 579 -763
rect -255 -889 -221 -843
rect -255 -969 -221 -923
rect 545 -889 579 -843
rect 545 -969 579 -923
rect -271 -1003 -255 -969
rect -221 -1003 -175 -969
rect -141 -1003 -95 -969
rect -61 -1003 -15 -969
rect 19 -1003 65 -969
rect 99 -1003 145 -969
rect 179 -1003 225 -969
rect 259 -1003 305 -969
rect 339 -1003 385 -969
rect 419 -1003 465 -969
rect 499 -1003 545 -969
rect 579 -1003 595 -969
rect -255 -1019 -221 -1003
rect 545 -1019 579 -1003
<< viali >>
rect -255 997 -221 1031
rect -175 997 -141 1031
rect -95 997 -61 1031
rect -15 997 19 1031
rect 65 997 99 1031
rect 145 997 179 1031
rect 225 997 259 1031
rect 305 997 339 1031
rect 385 997 419 1031
rect 465 997 499 1031
rect 545 997 579 1031
rect -255 917 -221 951
rect -255 837 -221 871
rect 545 917 579 951
rect 545 837 579 871
rect -255 757 -221 791
rect -255 677 -221 711
rect -255 597 -221 631
rect -255 517 -221 551
rect -255 437 -221 471
rect -255 357 -221 391
rect -19 407 19 804
rect 147 407 185 804
rect 313 407 351 804
rect 545 757 579 791
rect 545 677 579 711
rect 545 597 579 631
rect 545 517 579 551
rect 545 437 579 471
rect -255 277 -221 311
rect -255 197 -221 231
rect -255 117 -221 151
rect -255 37 -221 71
rect -255 -43 -221 -9
rect -255 -123 -221 -89
rect -255 -203 -221 -169
rect -255 -283 -221 -249
rect -255 -363 -221 -329
rect 545 357 579 391
rect 545 277 579 311
rect 545 197 579 231
rect 545 117 579 151
rect 545 37 579 71
rect 545 -43 579 -9
rect 545 -123 579 -89
rect 545 -203 579 -169
rect 545 -283 579 -249
rect 545 -363 579 -329
rect -255 -443 -221 -409
rect -255 -523 -221 -489
rect -255 -603 -221 -569
rect -255 -683 -221 -649
rect -255 -763 -221 -729
rect -255 -843 -221 -809
rect -19 -804 19 -407
rect 147 -804 185 -407
rect 313 -804 351 -407
rect 545 -443 579 -409
rect 545 -523 579 -489
rect 545 -603 579 -569
rect 545 -683 579 -649
rect 545 -763 579 -729
rect -255 -923 -221 -889
rect 545 -843 579 -809
rect 545 -923 579 -889
rect -255 -1003 -221 -969
rect -175 -1003 -141 -969
rect -95 -1003 -61 -969
rect -15 -1003 19 -969
rect 65 -1003 99 -969
rect 145 -1003 179 -969
rect 225 -1003 259 -969
rect 305 -1003 339 -969
rect 385 -1003 419 -969
rect 465 -1003 499 -969
rect 545 -1003 579 -969
<< metal1 >>
rect -261 1037 -215 1043
rect 539 1037 585 1043
rect -267 1031 591 1037
rect -267 997 -255 1031
rect -221 997 -175 1031
rect -141 997 -95 1031
rect -61 997 -15 1031
rect 19 997 65 1031
rect 99 997 145 1031
rect 179 997 225 1031
rect 259 997 305 1031
rect 339 997 385 1031
rect 419 997 465 1031
rect 499 997 545 1031
rect 579 997 591 1031
rect -267 991 591 997
rect -261 951 -215 991
rect -261 917 -255 951
rect -221 917 -215 951
rect -261 871 -215 917
rect -261 837 -255 871
rect -221 837 -215 871
rect -261 791 -215 837
rect 539 951 585 991
rect 539 917 545 951
rect 579 917 585 951
rect 539 871 585 917
rect 539 837 545 871
rect 579 837 585 871
rect -261 757 -255 791
rect -221 757 -215 791
rect -261 711 -215 757
rect -261 677 -255 711
rect -221 677 -215 711
rect -261 631 -215 677
rect -261 612 -255 631
rect -272 597 -255 612
rect -221 612 -215 631
rect -25 804 25 816
rect -25 612 -19 804
rect -221 597 -19 612
rect -272 551 -19 597
rect -272 544 -255 551
rect -261 517 -255 544
rect -221 544 -19 551
rect -221 517 -215 544
rect -261 471 -215 517
rect -261 437 -255 471
rect -221 437 -215 471
rect -261 391 -215 437
rect -25 407 -19 544
rect 19 612 25 804
rect 141 804 191 816
rect 141 612 147 804
rect 19 544 34 612
rect 82 544 147 612
rect 19 407 25 544
rect -25 395 25 407
rect 141 407 147 544
rect 185 612 191 804
rect 307 804 357 816
rect 307 612 313 804
rect 185 544 200 612
rect 298 544 313 612
rect 185 407 191 544
rect 141 395 191 407
rect 307 407 313 544
rect 351 612 357 804
rect 539 791 585 837
rect 539 757 545 791
rect 579 757 585 791
rect 539 711 585 757
rect 539 677 545 711
rect 579 677 585 711
rect 539 631 585 677
rect 539 612 545 631
rect 351 597 545 612
rect 579 612 585 631
rect 579 597 596 612
rect 351 551 596 597
rect 351 544 545 551
rect 351 407 357 544
rect 307 395 357 407
rect 539 517 545 544
rect 579 544 596 551
rect 579 517 585 544
rect 539 471 585 517
rect 539 437 545 471
rect 579 437 585 471
rect -261 357 -255 391
rect -221 357 -215 391
rect -261 311 -215 357
rect -261 277 -255 311
rect -221 277 -215 311
rect -261 231 -215 277
rect -261 197 -255 231
rect -221 197 -215 231
rect -261 151 -215 197
rect -261 117 -255 151
rect -221 117 -215 151
rect -261 71 -215 117
rect -261 37 -255 71
rect -221 37 -215 71
rect -261 -9 -215 37
rect -261 -43 -255 -9
rect -221 -43 -215 -9
rect -261 -89 -215 -43
rect -261 -123 -255 -89
rect -221 -123 -215 -89
rect -261 -169 -215 -123
rect -261 -203 -255 -169
rect -221 -203 -215 -169
rect -261 -249 -215 -203
rect -261 -283 -255 -249
rect -221 -283 -215 -249
rect -261 -329 -215 -283
rect -261 -363 -255 -329
rect -221 -363 -215 -329
rect -261 -409 -215 -363
rect 539 391 585 437
rect 539 357 545 391
rect 579 357 585 391
rect 539 311 585 357
rect 539 277 545 311
rect 579 277 585 311
rect 539 231 585 277
rect 539 197 545 231
rect 579 197 585 231
rect 539 151 585 197
rect 539 117 545 151
rect 579 117 585 151
rect 539 71 585 117
rect 539 37 545 71
rect 579 37 585 71
rect 539 -9 585 37
rect 539 -43 545 -9
rect 579 -43 585 -9
rect 539 -89 585 -43
rect 539 -123 545 -89
rect 579 -123 585 -89
rect 539 -169 585 -123
rect 539 -203 545 -169
rect 579 -203 585 -169
rect 539 -249 585 -203
rect 539 -283 545 -249
rect 579 -283 585 -249
rect 539 -329 585 -283
rect 539 -363 545 -329
rect 579 -363 585 -329
rect -261 -443 -255 -409
rect -221 -443 -215 -409
rect -261 -489 -215 -443
rect -261 -523 -255 -489
rect -221 -523 -215 -489
rect -261 -544 -215 -523
rect -25 -407 25 -395
rect -25 -544 -19 -407
rect -272 -569 -19 -544
rect -272 -603 -255 -569
rect -221 -603 -19 -569
rect -272 -612 -19 -603
rect -261 -649 -215 -612
rect -261 -683 -255 -649
rect -221 -683 -215 -649
rect -261 -729 -215 -683
rect -261 -763 -255 -729
rect -221 -763 -215 -729
rect -261 -809 -215 -763
rect -261 -843 -255 -809
rect -221 -843 -215 -809
rect -25 -804 -19 -612
rect 19 -544 25 -407
rect 141 -407 191 -395
rect 141 -544 147 -407
rect 19 -612 34 -544
rect 132 -612 147 -544
rect 19 -804 25 -612
rect -25 -816 25 -804
rect 141 -804 147 -612
rect 185 -544 191 -407
rect 307 -407 357 -395
rect 307 -544 313 -407
rect 185 -612 250 -544
rect 298 -612 313 -544
rect 185 -804 191 -612
rect 141 -816 191 -804
rect 307 -804 313 -612
rect 351 -544 357 -407
rect 539 -409 585 -363
rect 539 -443 545 -409
rect 579 -443 585 -409
rect 539 -489 585 -443
rect 539 -523 545 -489
rect 579 -523 585 -489
rect 539 -544 585 -523
rect 351 -569 596 -544
rect 351 -603 545 -569
rect 579 -603 596 -569
rect 351 -612 596 -603
rect 351 -804 357 -612
rect 307 -816 357 -804
rect 539 -649 585 -612
rect 539 -683 545 -649
rect 579 -683 585 -649
rect 539 -729 585 -683
rect 539 -763 545 -729
rect 579 -763 585 -729
rect 539 -809 585 -763
rect -261 -889 -215 -843
rect -261 -923 -255 -889
rect -221 -923 -215 -889
rect -261 -963 -215 -923
rect 539 -843 545 -809
rect 579 -843 585 -809
rect 539 -889 585 -843
rect 539 -923 545 -889
rect 579 -923 585 -889
rect 539 -963 585 -923
rect -267 -969 591 -963
rect -267 -1003 -255 -969
rect -221 -1003 -175 -969
rect -141 -1003 -95 -969
rect -61 -1003 -15 -969
rect 19 -1003 65 -969
rect 99 -1003 145 -969
rect 179 -1003 225 -969
rect 259 -1003 305 -969
rect 339 -1003 385 -969
rect 419 -1003 465 -969
rect 499 -1003 545 -969
rect 579 -1003 591 -969
rect -267 -1009 591 -1003
rect -261 -1015 -215 -1009
rect 539 -1015 585 -1009
<< labels >>
rlabel metal1 156 -592 184 -564 0 r0
port 1 nsew
rlabel metal1 88 564 116 592 0 r1
port 2 nsew
rlabel metal1 88 -1000 116 -972 0 b
port 3 nsew
<< end >>
