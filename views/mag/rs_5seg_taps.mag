magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -279 835 1243 859
rect -279 801 -255 835
rect -221 801 -175 835
rect -141 801 -95 835
rect -61 801 -15 835
rect 19 801 65 835
rect 99 801 145 835
rect 179 801 225 835
rect 259 801 305 835
rect 339 801 385 835
rect 419 801 465 835
rect 499 801 545 835
rect 579 801 625 835
rect 659 801 705 835
rect 739 801 785 835
rect 819 801 865 835
rect 899 801 945 835
rect 979 801 1025 835
rect 1059 801 1105 835
rect 1139 801 1185 835
rect 1219 801 1243 835
rect -279 777 1243 801
rect -279 755 -197 777
rect -279 721 -255 755
rect -221 721 -197 755
rect -279 675 -197 721
rect -279 641 -255 675
rect -221 641 -197 675
rect -279 595 -197 641
rect 1161 755 1243 777
rect 1161 721 1185 755
rect 1219 721 1243 755
rect 1161 675 1243 721
rect 1161 641 1185 675
rect 1219 641 1243 675
rect -279 561 -255 595
rect -221 561 -197 595
rect -279 515 -197 561
rect -279 481 -255 515
rect -221 481 -197 515
rect -279 435 -197 481
rect -279 401 -255 435
rect -221 401 -197 435
rect -279 355 -197 401
rect -279 321 -255 355
rect -221 321 -197 355
rect -279 275 -197 321
rect -279 241 -255 275
rect -221 241 -197 275
rect -279 195 -197 241
rect -279 161 -255 195
rect -221 161 -197 195
rect -279 115 -197 161
rect -279 81 -255 115
rect -221 81 -197 115
rect -279 35 -197 81
rect -279 1 -255 35
rect -221 1 -197 35
rect -279 -45 -197 1
rect -279 -79 -255 -45
rect -221 -79 -197 -45
rect -279 -125 -197 -79
rect -279 -159 -255 -125
rect -221 -159 -197 -125
rect -279 -205 -197 -159
rect -279 -239 -255 -205
rect -221 -239 -197 -205
rect -279 -285 -197 -239
rect -279 -319 -255 -285
rect -221 -319 -197 -285
rect -279 -365 -197 -319
rect -279 -399 -255 -365
rect -221 -399 -197 -365
rect -279 -445 -197 -399
rect -279 -479 -255 -445
rect -221 -479 -197 -445
rect -279 -525 -197 -479
rect -279 -559 -255 -525
rect -221 -559 -197 -525
rect -279 -605 -197 -559
rect -279 -639 -255 -605
rect -221 -639 -197 -605
rect 1161 595 1243 641
rect 1161 561 1185 595
rect 1219 561 1243 595
rect 1161 515 1243 561
rect 1161 481 1185 515
rect 1219 481 1243 515
rect 1161 435 1243 481
rect 1161 401 1185 435
rect 1219 401 1243 435
rect 1161 355 1243 401
rect 1161 321 1185 355
rect 1219 321 1243 355
rect 1161 275 1243 321
rect 1161 241 1185 275
rect 1219 241 1243 275
rect 1161 195 1243 241
rect 1161 161 1185 195
rect 1219 161 1243 195
rect 1161 115 1243 161
rect 1161 81 1185 115
rect 1219 81 1243 115
rect 1161 35 1243 81
rect 1161 1 1185 35
rect 1219 1 1243 35
rect 1161 -45 1243 1
rect 1161 -79 1185 -45
rect 1219 -79 1243 -45
rect 1161 -125 1243 -79
rect 1161 -159 1185 -125
rect 1219 -159 1243 -125
rect 1161 -205 1243 -159
rect 1161 -239 1185 -205
rect 1219 -239 1243 -205
rect 1161 -285 1243 -239
rect 1161 -319 1185 -285
rect 1219 -319 1243 -285
rect 1161 -365 1243 -319
rect 1161 -399 1185 -365
rect 1219 -399 1243 -365
rect 1161 -445 1243 -399
rect 1161 -479 1185 -445
rect 1219 -479 1243 -445
rect 1161 -525 1243 -479
rect 1161 -559 1185 -525
rect 1219 -559 1243 -525
rect 1161 -605 1243 -559
rect -279 -685 -197 -639
rect -279 -719 -255 -685
rect -221 -719 -197 -685
rect -279 -741 -197 -719
rect 1161 -639 1185 -605
rect 1219 -639 1243 -605
rect 1161 -685 1243 -639
rect 1161 -719 1185 -685
rect 1219 -719 1243 -685
rect 1161 -741 1243 -719
rect -279 -765 1243 -741
rect -279 -799 -255 -765
rect -221 -799 -175 -765
rect -141 -799 -95 -765
rect -61 -799 -15 -765
rect 19 -799 65 -765
rect 99 -799 145 -765
rect 179 -799 225 -765
rect 259 -799 305 -765
rect 339 -799 385 -765
rect 419 -799 465 -765
rect 499 -799 545 -765
rect 579 -799 625 -765
rect 659 -799 705 -765
rect 739 -799 785 -765
rect 819 -799 865 -765
rect 899 -799 945 -765
rect 979 -799 1025 -765
rect 1059 -799 1105 -765
rect 1139 -799 1185 -765
rect 1219 -799 1243 -765
rect -279 -823 1243 -799
<< psubdiffcont >>
rect -255 801 -221 835
rect -175 801 -141 835
rect -95 801 -61 835
rect -15 801 19 835
rect 65 801 99 835
rect 145 801 179 835
rect 225 801 259 835
rect 305 801 339 835
rect 385 801 419 835
rect 465 801 499 835
rect 545 801 579 835
rect 625 801 659 835
rect 705 801 739 835
rect 785 801 819 835
rect 865 801 899 835
rect 945 801 979 835
rect 1025 801 1059 835
rect 1105 801 1139 835
rect 1185 801 1219 835
rect -255 721 -221 755
rect -255 641 -221 675
rect 1185 721 1219 755
rect 1185 641 1219 675
rect -255 561 -221 595
rect -255 481 -221 515
rect -255 401 -221 435
rect -255 321 -221 355
rect -255 241 -221 275
rect -255 161 -221 195
rect -255 81 -221 115
rect -255 1 -221 35
rect -255 -79 -221 -45
rect -255 -159 -221 -125
rect -255 -239 -221 -205
rect -255 -319 -221 -285
rect -255 -399 -221 -365
rect -255 -479 -221 -445
rect -255 -559 -221 -525
rect -255 -639 -221 -605
rect 1185 561 1219 595
rect 1185 481 1219 515
rect 1185 401 1219 435
rect 1185 321 1219 355
rect 1185 241 1219 275
rect 1185 161 1219 195
rect 1185 81 1219 115
rect 1185 1 1219 35
rect 1185 -79 1219 -45
rect 1185 -159 1219 -125
rect 1185 -239 1219 -205
rect 1185 -319 1219 -285
rect 1185 -399 1219 -365
rect 1185 -479 1219 -445
rect 1185 -559 1219 -525
rect -255 -719 -221 -685
rect 1185 -639 1219 -605
rect 1185 -719 1219 -685
rect -255 -799 -221 -765
rect -175 -799 -141 -765
rect -95 -799 -61 -765
rect -15 -799 19 -765
rect 65 -799 99 -765
rect 145 -799 179 -765
rect 225 -799 259 -765
rect 305 -799 339 -765
rect 385 -799 419 -765
rect 465 -799 499 -765
rect 545 -799 579 -765
rect 625 -799 659 -765
rect 705 -799 739 -765
rect 785 -799 819 -765
rect 865 -799 899 -765
rect 945 -799 979 -765
rect 1025 -799 1059 -765
rect 1105 -799 1139 -765
rect 1185 -799 1219 -765
<< xpolycontact >>
rect -35 184 35 616
rect -35 -616 35 -184
rect 131 184 201 616
rect 131 -616 201 -184
rect 297 184 367 616
rect 297 -616 367 -184
rect 463 184 533 616
rect 463 -616 533 -184
rect 629 184 699 616
rect 629 -616 699 -184
rect 795 184 865 616
rect 795 -616 865 -184
rect 961 184 1031 616
rect 961 -616 1031 -184
<< ppolyres >>
rect -35 -184 35 184
rect 131 -184 201 184
rect 297 -184 367 184
rect 463 -184 533 184
rect 629 -184 699 184
rect 795 -184 865 184
rect 961 -184 1031 184
<< locali >>
rect -255 835 -221 851
rect 1185 835 1219 851
rect -271 801 -255 835
rect -221 801 -175 835
rect -141 801 -95 835
rect -61 801 -15 835
rect 19 801 65 835
rect 99 801 145 835
rect 179 801 225 835
rect 259 801 305 835
rect 339 801 385 835
rect 419 801 465 835
rect 499 801 545 835
rect 579 801 625 835
rect 659 801 705 835
rect 739 801 785 835
rect 819 801 865 835
rect 899 801 945 835
rect 979 801 1025 835
rect 1059 801 1105 835
rect 1139 801 1185 835
rect 1219 801 1235 835
rect -255 755 -221 801
rect -255 675 -221 721
rect -255 595 -221 641
rect 1185 755 1219 801
rect 1185 675 1219 721
rect -255 515 -221 561
rect -255 435 -221 481
rect -255 355 -221 401
rect -255 275 -221 321
rect -255 195 -221 241
rect 1185 595 1219 641
rect 1185 515 1219 561
rect 1185 435 1219 481
rect 1185 355 1219 401
rect 1185 275 1219 321
rect 1185 195 1219 241
rect -255 115 -221 161
rect -255 35 -221 81
rect -255 -45 -221 1
rect -255 -125 -221 -79
rect -255 -205 -221 -159
rect 1185 115 1219 161
rect 1185 35 1219 81
rect 1185 -45 1219 1
rect 1185 -125 1219 -79
rect -255 -285 -221 -239
rect -255 -365 -221 -319
rect -255 -445 -221 -399
rect -255 -525 -221 -479
rect -255 -605 -221 -559
rect 1185 -205 1219 -159
rect 1185 -285 1219 -239
rect 1185 -365 1219 -319
rect 1185 -445 1219 -399
rect 1185 -525 1219 -479
rect 1185 -605 1219 -559
rect -255 -685 -221 -639
rect -255 -765 -221 -719
rect 1185 -685 1219 -639
rect 1185 -765 1219 -719
rect -271 -799 -255 -765
rect -221 -799 -175 -765
rect -141 -799 -95 -765
rect -61 -799 -15 -765
rect 19 -799 65 -765
rect 99 -799 145 -765
rect 179 -799 225 -765
rect 259 -799 305 -765
rect 339 -799 385 -765
rect 419 -799 465 -765
rect 499 -799 545 -765
rect 579 -799 625 -765
rect 659 -799 705 -765
rect 739 -799 785 -765
rect 819 -799 865 -765
rect 899 -799 945 -765
rect 979 -799 1025 -765
rect 1059 -799 1105 -765
rect 1139 -799 1185 -765
rect 1219 -799 1235 -765
rect -255 -815 -221 -799
rect 1185 -815 1219 -799
<< viali >>
rect -255 801 -221 835
rect -175 801 -141 835
rect -95 801 -61 835
rect -15 801 19 835
rect 65 801 99 835
rect 145 801 179 835
rect 225 801 259 835
rect 305 801 339 835
rect 385 801 419 835
rect 465 801 499 835
rect 545 801 579 835
rect 625 801 659 835
rect 705 801 739 835
rect 785 801 819 835
rect 865 801 899 835
rect 945 801 979 835
rect 1025 801 1059 835
rect 1105 801 1139 835
rect 1185 801 1219 835
rect -255 721 -221 755
rect -255 641 -221 675
rect 1185 721 1219 755
rect 1185 641 1219 675
rect -255 561 -221 595
rect -255 481 -221 515
rect -255 401 -221 435
rect -255 321 -221 355
rect -255 241 -221 275
rect -255 161 -221 195
rect -19 201 19 598
rect 147 201 185 598
rect 313 201 351 598
rect 479 201 517 598
rect 645 201 683 598
rect 811 201 849 598
rect 977 201 1015 598
rect 1185 561 1219 595
rect 1185 481 1219 515
rect 1185 401 1219 435
rect 1185 321 1219 355
rect 1185 241 1219 275
rect -255 81 -221 115
rect -255 1 -221 35
rect -255 -79 -221 -45
rect -255 -159 -221 -125
rect 1185 161 1219 195
rect 1185 81 1219 115
rect 1185 1 1219 35
rect 1185 -79 1219 -45
rect 1185 -159 1219 -125
rect -255 -239 -221 -205
rect -255 -319 -221 -285
rect -255 -399 -221 -365
rect -255 -479 -221 -445
rect -255 -559 -221 -525
rect -255 -639 -221 -605
rect -19 -598 19 -201
rect 147 -598 185 -201
rect 313 -598 351 -201
rect 479 -598 517 -201
rect 645 -598 683 -201
rect 811 -598 849 -201
rect 977 -598 1015 -201
rect 1185 -239 1219 -205
rect 1185 -319 1219 -285
rect 1185 -399 1219 -365
rect 1185 -479 1219 -445
rect 1185 -559 1219 -525
rect -255 -719 -221 -685
rect 1185 -639 1219 -605
rect 1185 -719 1219 -685
rect -255 -799 -221 -765
rect -175 -799 -141 -765
rect -95 -799 -61 -765
rect -15 -799 19 -765
rect 65 -799 99 -765
rect 145 -799 179 -765
rect 225 -799 259 -765
rect 305 -799 339 -765
rect 385 -799 419 -765
rect 465 -799 499 -765
rect 545 -799 579 -765
rect 625 -799 659 -765
rect 705 -799 739 -765
rect 785 -799 819 -765
rect 865 -799 899 -765
rect 945 -799 979 -765
rect 1025 -799 1059 -765
rect 1105 -799 1139 -765
rect 1185 -799 1219 -765
<< metal1 >>
rect -261 841 -215 847
rect 1179 841 1225 847
rect -267 835 1231 841
rect -267 801 -255 835
rect -221 801 -175 835
rect -141 801 -95 835
rect -61 801 -15 835
rect 19 801 65 835
rect 99 801 145 835
rect 179 801 225 835
rect 259 801 305 835
rect 339 801 385 835
rect 419 801 465 835
rect 499 801 545 835
rect 579 801 625 835
rect 659 801 705 835
rect 739 801 785 835
rect 819 801 865 835
rect 899 801 945 835
rect 979 801 1025 835
rect 1059 801 1105 835
rect 1139 801 1185 835
rect 1219 801 1231 835
rect -267 795 1231 801
rect -261 755 -215 795
rect -261 721 -255 755
rect -221 721 -215 755
rect -261 675 -215 721
rect -261 641 -255 675
rect -221 641 -215 675
rect -261 595 -215 641
rect 1179 755 1225 795
rect 1179 721 1185 755
rect 1219 721 1225 755
rect 1179 675 1225 721
rect 1179 641 1185 675
rect 1219 641 1225 675
rect -261 561 -255 595
rect -221 561 -215 595
rect -261 515 -215 561
rect -261 481 -255 515
rect -221 481 -215 515
rect -261 435 -215 481
rect -261 408 -255 435
rect -272 401 -255 408
rect -221 408 -215 435
rect -25 598 25 610
rect -25 408 -19 598
rect -221 401 -19 408
rect -272 355 -19 401
rect -272 340 -255 355
rect -261 321 -255 340
rect -221 340 -19 355
rect -221 321 -215 340
rect -261 275 -215 321
rect -261 241 -255 275
rect -221 241 -215 275
rect -261 195 -215 241
rect -261 161 -255 195
rect -221 161 -215 195
rect -25 201 -19 340
rect 19 408 25 598
rect 141 598 191 610
rect 141 408 147 598
rect 19 340 34 408
rect 132 340 147 408
rect 19 201 25 340
rect -25 189 25 201
rect 141 201 147 340
rect 185 408 191 598
rect 307 598 357 610
rect 307 408 313 598
rect 185 340 313 408
rect 185 201 191 340
rect 141 189 191 201
rect 307 201 313 340
rect 351 408 357 598
rect 473 598 523 610
rect 473 408 479 598
rect 351 340 366 408
rect 464 340 479 408
rect 351 201 357 340
rect 307 189 357 201
rect 473 201 479 340
rect 517 408 523 598
rect 639 598 689 610
rect 639 408 645 598
rect 517 340 645 408
rect 517 201 523 340
rect 473 189 523 201
rect 639 201 645 340
rect 683 408 689 598
rect 805 598 855 610
rect 805 408 811 598
rect 683 340 698 408
rect 746 340 811 408
rect 683 201 689 340
rect 639 189 689 201
rect 805 201 811 340
rect 849 408 855 598
rect 971 598 1021 610
rect 971 408 977 598
rect 849 340 864 408
rect 962 340 977 408
rect 849 201 855 340
rect 805 189 855 201
rect 971 201 977 340
rect 1015 408 1021 598
rect 1179 595 1225 641
rect 1179 561 1185 595
rect 1219 561 1225 595
rect 1179 515 1225 561
rect 1179 481 1185 515
rect 1219 481 1225 515
rect 1179 435 1225 481
rect 1179 408 1185 435
rect 1015 401 1185 408
rect 1219 408 1225 435
rect 1219 401 1236 408
rect 1015 355 1236 401
rect 1015 340 1185 355
rect 1015 201 1021 340
rect 971 189 1021 201
rect 1179 321 1185 340
rect 1219 340 1236 355
rect 1219 321 1225 340
rect 1179 275 1225 321
rect 1179 241 1185 275
rect 1219 241 1225 275
rect 1179 195 1225 241
rect -261 115 -215 161
rect -261 81 -255 115
rect -221 81 -215 115
rect -261 35 -215 81
rect -261 1 -255 35
rect -221 1 -215 35
rect -261 -45 -215 1
rect -261 -79 -255 -45
rect -221 -79 -215 -45
rect -261 -125 -215 -79
rect -261 -159 -255 -125
rect -221 -159 -215 -125
rect -261 -205 -215 -159
rect 1179 161 1185 195
rect 1219 161 1225 195
rect 1179 115 1225 161
rect 1179 81 1185 115
rect 1219 81 1225 115
rect 1179 35 1225 81
rect 1179 1 1185 35
rect 1219 1 1225 35
rect 1179 -45 1225 1
rect 1179 -79 1185 -45
rect 1219 -79 1225 -45
rect 1179 -125 1225 -79
rect 1179 -159 1185 -125
rect 1219 -159 1225 -125
rect -261 -239 -255 -205
rect -221 -239 -215 -205
rect -261 -285 -215 -239
rect -261 -319 -255 -285
rect -221 -319 -215 -285
rect -261 -340 -215 -319
rect -25 -201 25 -189
rect -25 -340 -19 -201
rect -272 -365 -19 -340
rect -272 -399 -255 -365
rect -221 -399 -19 -365
rect -272 -408 -19 -399
rect -261 -445 -215 -408
rect -261 -479 -255 -445
rect -221 -479 -215 -445
rect -261 -525 -215 -479
rect -261 -559 -255 -525
rect -221 -559 -215 -525
rect -261 -605 -215 -559
rect -261 -639 -255 -605
rect -221 -639 -215 -605
rect -25 -598 -19 -408
rect 19 -340 25 -201
rect 141 -201 191 -189
rect 141 -340 147 -201
rect 19 -408 34 -340
rect 132 -408 147 -340
rect 19 -598 25 -408
rect -25 -610 25 -598
rect 141 -598 147 -408
rect 185 -340 191 -201
rect 307 -201 357 -189
rect 307 -340 313 -201
rect 185 -408 250 -340
rect 298 -408 313 -340
rect 185 -598 191 -408
rect 141 -610 191 -598
rect 307 -598 313 -408
rect 351 -340 357 -201
rect 473 -201 523 -189
rect 473 -340 479 -201
rect 351 -408 479 -340
rect 351 -598 357 -408
rect 307 -610 357 -598
rect 473 -598 479 -408
rect 517 -340 523 -201
rect 639 -201 689 -189
rect 639 -340 645 -201
rect 517 -408 532 -340
rect 630 -408 645 -340
rect 517 -598 523 -408
rect 473 -610 523 -598
rect 639 -598 645 -408
rect 683 -340 689 -201
rect 805 -201 855 -189
rect 805 -340 811 -201
rect 683 -408 811 -340
rect 683 -598 689 -408
rect 639 -610 689 -598
rect 805 -598 811 -408
rect 849 -340 855 -201
rect 971 -201 1021 -189
rect 971 -340 977 -201
rect 849 -408 864 -340
rect 962 -408 977 -340
rect 849 -598 855 -408
rect 805 -610 855 -598
rect 971 -598 977 -408
rect 1015 -340 1021 -201
rect 1179 -205 1225 -159
rect 1179 -239 1185 -205
rect 1219 -239 1225 -205
rect 1179 -285 1225 -239
rect 1179 -319 1185 -285
rect 1219 -319 1225 -285
rect 1179 -340 1225 -319
rect 1015 -365 1236 -340
rect 1015 -399 1185 -365
rect 1219 -399 1236 -365
rect 1015 -408 1236 -399
rect 1015 -598 1021 -408
rect 971 -610 1021 -598
rect 1179 -445 1225 -408
rect 1179 -479 1185 -445
rect 1219 -479 1225 -445
rect 1179 -525 1225 -479
rect 1179 -559 1185 -525
rect 1219 -559 1225 -525
rect 1179 -605 1225 -559
rect -261 -685 -215 -639
rect -261 -719 -255 -685
rect -221 -719 -215 -685
rect -261 -759 -215 -719
rect 1179 -639 1185 -605
rect 1219 -639 1225 -605
rect 1179 -685 1225 -639
rect 1179 -719 1185 -685
rect 1219 -719 1225 -685
rect 1179 -759 1225 -719
rect -267 -765 1231 -759
rect -267 -799 -255 -765
rect -221 -799 -175 -765
rect -141 -799 -95 -765
rect -61 -799 -15 -765
rect 19 -799 65 -765
rect 99 -799 145 -765
rect 179 -799 225 -765
rect 259 -799 305 -765
rect 339 -799 385 -765
rect 419 -799 465 -765
rect 499 -799 545 -765
rect 579 -799 625 -765
rect 659 -799 705 -765
rect 739 -799 785 -765
rect 819 -799 865 -765
rect 899 -799 945 -765
rect 979 -799 1025 -765
rect 1059 -799 1105 -765
rect 1139 -799 1185 -765
rect 1219 -799 1231 -765
rect -267 -805 1231 -799
rect -261 -811 -215 -805
rect 1179 -811 1225 -805
<< labels >>
rlabel metal1 156 -388 184 -360 0 r0
port 1 nsew
rlabel metal1 156 360 184 388 0 r1
port 2 nsew
rlabel metal1 360 -388 388 -360 0 r2
port 3 nsew
rlabel metal1 496 360 524 388 0 r3
port 4 nsew
rlabel metal1 632 -388 660 -360 0 r4
port 5 nsew
rlabel metal1 768 360 796 388 0 r5
port 6 nsew
rlabel metal1 428 -796 456 -768 0 b
port 7 nsew
<< end >>
