magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 56 37 156 437
rect 212 37 312 437
rect 368 37 468 437
rect 524 37 624 437
rect 940 37 1040 437
rect 1096 37 1196 437
rect 1252 37 1352 437
rect 1408 37 1508 437
rect 1824 37 1924 437
rect 1980 37 2080 437
rect 2136 37 2236 437
rect 2292 37 2392 437
rect 2708 37 2808 437
rect 2864 37 2964 437
rect 3020 37 3120 437
rect 3176 37 3276 437
<< ndiff >>
rect 0 425 56 437
rect 0 49 11 425
rect 45 49 56 425
rect 0 37 56 49
rect 156 425 212 437
rect 156 49 167 425
rect 201 49 212 425
rect 156 37 212 49
rect 312 425 368 437
rect 312 49 323 425
rect 357 49 368 425
rect 312 37 368 49
rect 468 425 524 437
rect 468 49 479 425
rect 513 49 524 425
rect 468 37 524 49
rect 624 425 680 437
rect 624 49 635 425
rect 669 49 680 425
rect 624 37 680 49
rect 884 425 940 437
rect 884 49 895 425
rect 929 49 940 425
rect 884 37 940 49
rect 1040 425 1096 437
rect 1040 49 1051 425
rect 1085 49 1096 425
rect 1040 37 1096 49
rect 1196 425 1252 437
rect 1196 49 1207 425
rect 1241 49 1252 425
rect 1196 37 1252 49
rect 1352 425 1408 437
rect 1352 49 1363 425
rect 1397 49 1408 425
rect 1352 37 1408 49
rect 1508 425 1564 437
rect 1508 49 1519 425
rect 1553 49 1564 425
rect 1508 37 1564 49
rect 1768 425 1824 437
rect 1768 49 1779 425
rect 1813 49 1824 425
rect 1768 37 1824 49
rect 1924 425 1980 437
rect 1924 49 1935 425
rect 1969 49 1980 425
rect 1924 37 1980 49
rect 2080 425 2136 437
rect 2080 49 2091 425
rect 2125 49 2136 425
rect 2080 37 2136 49
rect 2236 425 2292 437
rect 2236 49 2247 425
rect 2281 49 2292 425
rect 2236 37 2292 49
rect 2392 425 2448 437
rect 2392 49 2403 425
rect 2437 49 2448 425
rect 2392 37 2448 49
rect 2652 425 2708 437
rect 2652 49 2663 425
rect 2697 49 2708 425
rect 2652 37 2708 49
rect 2808 425 2864 437
rect 2808 49 2819 425
rect 2853 49 2864 425
rect 2808 37 2864 49
rect 2964 425 3020 437
rect 2964 49 2975 425
rect 3009 49 3020 425
rect 2964 37 3020 49
rect 3120 425 3176 437
rect 3120 49 3131 425
rect 3165 49 3176 425
rect 3120 37 3176 49
rect 3276 425 3332 437
rect 3276 49 3287 425
rect 3321 49 3332 425
rect 3276 37 3332 49
<< ndiffc >>
rect 11 49 45 425
rect 167 49 201 425
rect 323 49 357 425
rect 479 49 513 425
rect 635 49 669 425
rect 895 49 929 425
rect 1051 49 1085 425
rect 1207 49 1241 425
rect 1363 49 1397 425
rect 1519 49 1553 425
rect 1779 49 1813 425
rect 1935 49 1969 425
rect 2091 49 2125 425
rect 2247 49 2281 425
rect 2403 49 2437 425
rect 2663 49 2697 425
rect 2819 49 2853 425
rect 2975 49 3009 425
rect 3131 49 3165 425
rect 3287 49 3321 425
<< psubdiff >>
rect -279 1211 3643 1235
rect -279 1177 -255 1211
rect -221 1177 -175 1211
rect -141 1177 -95 1211
rect -61 1177 -15 1211
rect 19 1177 65 1211
rect 99 1177 145 1211
rect 179 1177 225 1211
rect 259 1177 305 1211
rect 339 1177 385 1211
rect 419 1177 465 1211
rect 499 1177 545 1211
rect 579 1177 625 1211
rect 659 1177 705 1211
rect 739 1177 785 1211
rect 819 1177 865 1211
rect 899 1177 945 1211
rect 979 1177 1025 1211
rect 1059 1177 1105 1211
rect 1139 1177 1185 1211
rect 1219 1177 1265 1211
rect 1299 1177 1345 1211
rect 1379 1177 1425 1211
rect 1459 1177 1505 1211
rect 1539 1177 1585 1211
rect 1619 1177 1665 1211
rect 1699 1177 1745 1211
rect 1779 1177 1825 1211
rect 1859 1177 1905 1211
rect 1939 1177 1985 1211
rect 2019 1177 2065 1211
rect 2099 1177 2145 1211
rect 2179 1177 2225 1211
rect 2259 1177 2305 1211
rect 2339 1177 2385 1211
rect 2419 1177 2465 1211
rect 2499 1177 2545 1211
rect 2579 1177 2625 1211
rect 2659 1177 2705 1211
rect 2739 1177 2785 1211
rect 2819 1177 2865 1211
rect 2899 1177 2945 1211
rect 2979 1177 3025 1211
rect 3059 1177 3105 1211
rect 3139 1177 3185 1211
rect 3219 1177 3265 1211
rect 3299 1177 3345 1211
rect 3379 1177 3425 1211
rect 3459 1177 3505 1211
rect 3539 1177 3585 1211
rect 3619 1177 3643 1211
rect -279 1153 3643 1177
rect -279 1131 -197 1153
rect -279 1097 -255 1131
rect -221 1097 -197 1131
rect -279 1051 -197 1097
rect -279 1017 -255 1051
rect -221 1017 -197 1051
rect -279 971 -197 1017
rect -279 937 -255 971
rect -221 937 -197 971
rect -279 891 -197 937
rect -279 857 -255 891
rect -221 857 -197 891
rect -279 811 -197 857
rect -279 777 -255 811
rect -221 777 -197 811
rect -279 731 -197 777
rect -279 697 -255 731
rect -221 697 -197 731
rect -279 651 -197 697
rect -279 617 -255 651
rect -221 617 -197 651
rect 3561 1131 3643 1153
rect 3561 1097 3585 1131
rect 3619 1097 3643 1131
rect 3561 1051 3643 1097
rect 3561 1017 3585 1051
rect 3619 1017 3643 1051
rect 3561 971 3643 1017
rect 3561 937 3585 971
rect 3619 937 3643 971
rect 3561 891 3643 937
rect 3561 857 3585 891
rect 3619 857 3643 891
rect 3561 811 3643 857
rect 3561 777 3585 811
rect 3619 777 3643 811
rect 3561 731 3643 777
rect 3561 697 3585 731
rect 3619 697 3643 731
rect 3561 651 3643 697
rect -279 571 -197 617
rect -279 537 -255 571
rect -221 537 -197 571
rect -279 491 -197 537
rect -279 457 -255 491
rect -221 457 -197 491
rect -279 411 -197 457
rect -279 377 -255 411
rect -221 377 -197 411
rect -279 331 -197 377
rect -279 297 -255 331
rect -221 297 -197 331
rect -279 251 -197 297
rect -279 217 -255 251
rect -221 217 -197 251
rect -279 171 -197 217
rect -279 137 -255 171
rect -221 137 -197 171
rect -279 91 -197 137
rect -279 57 -255 91
rect -221 57 -197 91
rect -279 11 -197 57
rect -127 437 -77 461
rect 757 437 807 461
rect 1641 437 1691 461
rect 2525 437 2575 461
rect 3561 617 3585 651
rect 3619 617 3643 651
rect 3561 571 3643 617
rect 3561 537 3585 571
rect 3619 537 3643 571
rect 3561 491 3643 537
rect 3409 437 3459 461
rect -127 37 -119 437
rect -85 37 -77 437
rect 757 37 765 437
rect 799 37 807 437
rect 1641 37 1649 437
rect 1683 37 1691 437
rect 2525 37 2533 437
rect 2567 37 2575 437
rect 3409 37 3417 437
rect 3451 37 3459 437
rect -127 13 -77 37
rect -279 -23 -255 11
rect -221 -23 -197 11
rect -279 -69 -197 -23
rect -279 -103 -255 -69
rect -221 -103 -197 -69
rect -279 -149 -197 -103
rect -279 -183 -255 -149
rect -221 -183 -197 -149
rect 757 13 807 37
rect 1641 13 1691 37
rect 2525 13 2575 37
rect 3409 13 3459 37
rect 3561 457 3585 491
rect 3619 457 3643 491
rect 3561 411 3643 457
rect 3561 377 3585 411
rect 3619 377 3643 411
rect 3561 331 3643 377
rect 3561 297 3585 331
rect 3619 297 3643 331
rect 3561 251 3643 297
rect 3561 217 3585 251
rect 3619 217 3643 251
rect 3561 171 3643 217
rect 3561 137 3585 171
rect 3619 137 3643 171
rect 3561 91 3643 137
rect 3561 57 3585 91
rect 3619 57 3643 91
rect 3561 11 3643 57
rect 3561 -23 3585 11
rect 3619 -23 3643 11
rect 3561 -69 3643 -23
rect 3561 -103 3585 -69
rect 3619 -103 3643 -69
rect 3561 -149 3643 -103
rect -279 -229 -197 -183
rect -279 -263 -255 -229
rect -221 -263 -197 -229
rect -279 -309 -197 -263
rect -279 -343 -255 -309
rect -221 -343 -197 -309
rect -279 -389 -197 -343
rect -279 -423 -255 -389
rect -221 -423 -197 -389
rect -279 -469 -197 -423
rect -279 -503 -255 -469
rect -221 -503 -197 -469
rect -279 -549 -197 -503
rect -279 -583 -255 -549
rect -221 -583 -197 -549
rect -279 -605 -197 -583
rect 3561 -183 3585 -149
rect 3619 -183 3643 -149
rect 3561 -229 3643 -183
rect 3561 -263 3585 -229
rect 3619 -263 3643 -229
rect 3561 -309 3643 -263
rect 3561 -343 3585 -309
rect 3619 -343 3643 -309
rect 3561 -389 3643 -343
rect 3561 -423 3585 -389
rect 3619 -423 3643 -389
rect 3561 -469 3643 -423
rect 3561 -503 3585 -469
rect 3619 -503 3643 -469
rect 3561 -549 3643 -503
rect 3561 -583 3585 -549
rect 3619 -583 3643 -549
rect 3561 -605 3643 -583
rect -279 -629 3643 -605
rect -279 -663 -255 -629
rect -221 -663 -175 -629
rect -141 -663 -95 -629
rect -61 -663 -15 -629
rect 19 -663 65 -629
rect 99 -663 145 -629
rect 179 -663 225 -629
rect 259 -663 305 -629
rect 339 -663 385 -629
rect 419 -663 465 -629
rect 499 -663 545 -629
rect 579 -663 625 -629
rect 659 -663 705 -629
rect 739 -663 785 -629
rect 819 -663 865 -629
rect 899 -663 945 -629
rect 979 -663 1025 -629
rect 1059 -663 1105 -629
rect 1139 -663 1185 -629
rect 1219 -663 1265 -629
rect 1299 -663 1345 -629
rect 1379 -663 1425 -629
rect 1459 -663 1505 -629
rect 1539 -663 1585 -629
rect 1619 -663 1665 -629
rect 1699 -663 1745 -629
rect 1779 -663 1825 -629
rect 1859 -663 1905 -629
rect 1939 -663 1985 -629
rect 2019 -663 2065 -629
rect 2099 -663 2145 -629
rect 2179 -663 2225 -629
rect 2259 -663 2305 -629
rect 2339 -663 2385 -629
rect 2419 -663 2465 -629
rect 2499 -663 2545 -629
rect 2579 -663 2625 -629
rect 2659 -663 2705 -629
rect 2739 -663 2785 -629
rect 2819 -663 2865 -629
rect 2899 -663 2945 -629
rect 2979 -663 3025 -629
rect 3059 -663 3105 -629
rect 3139 -663 3185 -629
rect 3219 -663 3265 -629
rect 3299 -663 3345 -629
rect 3379 -663 3425 -629
rect 3459 -663 3505 -629
rect 3539 -663 3585 -629
rect 3619 -663 3643 -629
rect -279 -687 3643 -663
<< psubdiffcont >>
rect -255 1177 -221 1211
rect -175 1177 -141 1211
rect -95 1177 -61 1211
rect -15 1177 19 1211
rect 65 1177 99 1211
rect 145 1177 179 1211
rect 225 1177 259 1211
rect 305 1177 339 1211
rect 385 1177 419 1211
rect 465 1177 499 1211
rect 545 1177 579 1211
rect 625 1177 659 1211
rect 705 1177 739 1211
rect 785 1177 819 1211
rect 865 1177 899 1211
rect 945 1177 979 1211
rect 1025 1177 1059 1211
rect 1105 1177 1139 1211
rect 1185 1177 1219 1211
rect 1265 1177 1299 1211
rect 1345 1177 1379 1211
rect 1425 1177 1459 1211
rect 1505 1177 1539 1211
rect 1585 1177 1619 1211
rect 1665 1177 1699 1211
rect 1745 1177 1779 1211
rect 1825 1177 1859 1211
rect 1905 1177 1939 1211
rect 1985 1177 2019 1211
rect 2065 1177 2099 1211
rect 2145 1177 2179 1211
rect 2225 1177 2259 1211
rect 2305 1177 2339 1211
rect 2385 1177 2419 1211
rect 2465 1177 2499 1211
rect 2545 1177 2579 1211
rect 2625 1177 2659 1211
rect 2705 1177 2739 1211
rect 2785 1177 2819 1211
rect 2865 1177 2899 1211
rect 2945 1177 2979 1211
rect 3025 1177 3059 1211
rect 3105 1177 3139 1211
rect 3185 1177 3219 1211
rect 3265 1177 3299 1211
rect 3345 1177 3379 1211
rect 3425 1177 3459 1211
rect 3505 1177 3539 1211
rect 3585 1177 3619 1211
rect -255 1097 -221 1131
rect -255 1017 -221 1051
rect -255 937 -221 971
rect -255 857 -221 891
rect -255 777 -221 811
rect -255 697 -221 731
rect -255 617 -221 651
rect 3585 1097 3619 1131
rect 3585 1017 3619 1051
rect 3585 937 3619 971
rect 3585 857 3619 891
rect 3585 777 3619 811
rect 3585 697 3619 731
rect -255 537 -221 571
rect -255 457 -221 491
rect -255 377 -221 411
rect -255 297 -221 331
rect -255 217 -221 251
rect -255 137 -221 171
rect -255 57 -221 91
rect 3585 617 3619 651
rect 3585 537 3619 571
rect -119 37 -85 437
rect 765 37 799 437
rect 1649 37 1683 437
rect 2533 37 2567 437
rect 3417 37 3451 437
rect -255 -23 -221 11
rect -255 -103 -221 -69
rect -255 -183 -221 -149
rect 3585 457 3619 491
rect 3585 377 3619 411
rect 3585 297 3619 331
rect 3585 217 3619 251
rect 3585 137 3619 171
rect 3585 57 3619 91
rect 3585 -23 3619 11
rect 3585 -103 3619 -69
rect -255 -263 -221 -229
rect -255 -343 -221 -309
rect -255 -423 -221 -389
rect -255 -503 -221 -469
rect -255 -583 -221 -549
rect 3585 -183 3619 -149
rect 3585 -263 3619 -229
rect 3585 -343 3619 -309
rect 3585 -423 3619 -389
rect 3585 -503 3619 -469
rect 3585 -583 3619 -549
rect -255 -663 -221 -629
rect -175 -663 -141 -629
rect -95 -663 -61 -629
rect -15 -663 19 -629
rect 65 -663 99 -629
rect 145 -663 179 -629
rect 225 -663 259 -629
rect 305 -663 339 -629
rect 385 -663 419 -629
rect 465 -663 499 -629
rect 545 -663 579 -629
rect 625 -663 659 -629
rect 705 -663 739 -629
rect 785 -663 819 -629
rect 865 -663 899 -629
rect 945 -663 979 -629
rect 1025 -663 1059 -629
rect 1105 -663 1139 -629
rect 1185 -663 1219 -629
rect 1265 -663 1299 -629
rect 1345 -663 1379 -629
rect 1425 -663 1459 -629
rect 1505 -663 1539 -629
rect 1585 -663 1619 -629
rect 1665 -663 1699 -629
rect 1745 -663 1779 -629
rect 1825 -663 1859 -629
rect 1905 -663 1939 -629
rect 1985 -663 2019 -629
rect 2065 -663 2099 -629
rect 2145 -663 2179 -629
rect 2225 -663 2259 -629
rect 2305 -663 2339 -629
rect 2385 -663 2419 -629
rect 2465 -663 2499 -629
rect 2545 -663 2579 -629
rect 2625 -663 2659 -629
rect 2705 -663 2739 -629
rect 2785 -663 2819 -629
rect 2865 -663 2899 -629
rect 2945 -663 2979 -629
rect 3025 -663 3059 -629
rect 3105 -663 3139 -629
rect 3185 -663 3219 -629
rect 3265 -663 3299 -629
rect 3345 -663 3379 -629
rect 3425 -663 3459 -629
rect 3505 -663 3539 -629
rect 3585 -663 3619 -629
<< poly >>
rect 56 631 156 647
rect 56 597 66 631
rect 146 597 156 631
rect 56 437 156 597
rect 524 631 624 647
rect 524 597 534 631
rect 614 597 624 631
rect 212 523 468 539
rect 212 489 222 523
rect 458 489 468 523
rect 212 463 468 489
rect 212 437 312 463
rect 368 437 468 463
rect 524 437 624 597
rect 940 631 1040 647
rect 940 597 950 631
rect 1030 597 1040 631
rect 940 437 1040 597
rect 1408 631 1508 647
rect 1408 597 1418 631
rect 1498 597 1508 631
rect 1096 523 1352 539
rect 1096 489 1106 523
rect 1342 489 1352 523
rect 1096 463 1352 489
rect 1096 437 1196 463
rect 1252 437 1352 463
rect 1408 437 1508 597
rect 1824 631 1924 647
rect 1824 597 1834 631
rect 1914 597 1924 631
rect 1824 437 1924 597
rect 2292 631 2392 647
rect 2292 597 2302 631
rect 2382 597 2392 631
rect 1980 523 2236 539
rect 1980 489 1990 523
rect 2226 489 2236 523
rect 1980 463 2236 489
rect 1980 437 2080 463
rect 2136 437 2236 463
rect 2292 437 2392 597
rect 2708 631 2808 647
rect 2708 597 2718 631
rect 2798 597 2808 631
rect 2708 437 2808 597
rect 3176 631 3276 647
rect 3176 597 3186 631
rect 3266 597 3276 631
rect 2864 523 3120 539
rect 2864 489 2874 523
rect 3110 489 3120 523
rect 2864 463 3120 489
rect 2864 437 2964 463
rect 3020 437 3120 463
rect 3176 437 3276 597
rect 56 -123 156 37
rect 212 11 312 37
rect 368 11 468 37
rect 212 -15 468 11
rect 212 -49 222 -15
rect 458 -49 468 -15
rect 212 -65 468 -49
rect 56 -157 66 -123
rect 146 -157 156 -123
rect 56 -173 156 -157
rect 524 -123 624 37
rect 524 -157 534 -123
rect 614 -157 624 -123
rect 524 -173 624 -157
rect 940 -123 1040 37
rect 1096 11 1196 37
rect 1252 11 1352 37
rect 1096 -15 1352 11
rect 1096 -49 1106 -15
rect 1342 -49 1352 -15
rect 1096 -65 1352 -49
rect 940 -157 950 -123
rect 1030 -157 1040 -123
rect 940 -173 1040 -157
rect 1408 -123 1508 37
rect 1408 -157 1418 -123
rect 1498 -157 1508 -123
rect 1408 -173 1508 -157
rect 1824 -123 1924 37
rect 1980 11 2080 37
rect 2136 11 2236 37
rect 1980 -15 2236 11
rect 1980 -49 1990 -15
rect 2226 -49 2236 -15
rect 1980 -65 2236 -49
rect 1824 -157 1834 -123
rect 1914 -157 1924 -123
rect 1824 -173 1924 -157
rect 2292 -123 2392 37
rect 2292 -157 2302 -123
rect 2382 -157 2392 -123
rect 2292 -173 2392 -157
rect 2708 -123 2808 37
rect 2864 11 2964 37
rect 3020 11 3120 37
rect 2864 -15 3120 11
rect 2864 -49 2874 -15
rect 3110 -49 3120 -15
rect 2864 -65 3120 -49
rect 2708 -157 2718 -123
rect 2798 -157 2808 -123
rect 2708 -173 2808 -157
rect 3176 -123 3276 37
rect 3176 -157 3186 -123
rect 3266 -157 3276 -123
rect 3176 -173 3276 -157
<< polycont >>
rect 66 597 146 631
rect 534 597 614 631
rect 222 489 458 523
rect 950 597 1030 631
rect 1418 597 1498 631
rect 1106 489 1342 523
rect 1834 597 1914 631
rect 2302 597 2382 631
rect 1990 489 2226 523
rect 2718 597 2798 631
rect 3186 597 3266 631
rect 2874 489 3110 523
rect 222 -49 458 -15
rect 66 -157 146 -123
rect 534 -157 614 -123
rect 1106 -49 1342 -15
rect 950 -157 1030 -123
rect 1418 -157 1498 -123
rect 1990 -49 2226 -15
rect 1834 -157 1914 -123
rect 2302 -157 2382 -123
rect 2874 -49 3110 -15
rect 2718 -157 2798 -123
rect 3186 -157 3266 -123
<< locali >>
rect -255 1211 -221 1227
rect 3585 1211 3619 1227
rect -271 1177 -255 1211
rect -221 1177 -175 1211
rect -141 1177 -95 1211
rect -61 1177 -15 1211
rect 19 1177 65 1211
rect 99 1177 145 1211
rect 179 1177 225 1211
rect 259 1177 305 1211
rect 339 1177 385 1211
rect 419 1177 465 1211
rect 499 1177 545 1211
rect 579 1177 625 1211
rect 659 1177 705 1211
rect 739 1177 785 1211
rect 819 1177 865 1211
rect 899 1177 945 1211
rect 979 1177 1025 1211
rect 1059 1177 1105 1211
rect 1139 1177 1185 1211
rect 1219 1177 1265 1211
rect 1299 1177 1345 1211
rect 1379 1177 1425 1211
rect 1459 1177 1505 1211
rect 1539 1177 1585 1211
rect 1619 1177 1665 1211
rect 1699 1177 1745 1211
rect 1779 1177 1825 1211
rect 1859 1177 1905 1211
rect 1939 1177 1985 1211
rect 2019 1177 2065 1211
rect 2099 1177 2145 1211
rect 2179 1177 2225 1211
rect 2259 1177 2305 1211
rect 2339 1177 2385 1211
rect 2419 1177 2465 1211
rect 2499 1177 2545 1211
rect 2579 1177 2625 1211
rect 2659 1177 2705 1211
rect 2739 1177 2785 1211
rect 2819 1177 2865 1211
rect 2899 1177 2945 1211
rect 2979 1177 3025 1211
rect 3059 1177 3105 1211
rect 3139 1177 3185 1211
rect 3219 1177 3265 1211
rect 3299 1177 3345 1211
rect 3379 1177 3425 1211
rect 3459 1177 3505 1211
rect 3539 1177 3585 1211
rect 3619 1177 3635 1211
rect -255 1131 -221 1177
rect -255 1051 -221 1097
rect -255 971 -221 1017
rect -255 891 -221 937
rect -255 811 -221 857
rect -255 731 -221 777
rect -255 651 -221 697
rect 3585 1131 3619 1177
rect 3585 1051 3619 1097
rect 3585 971 3619 1017
rect 3585 891 3619 937
rect 3585 811 3619 857
rect 3585 731 3619 777
rect 3585 651 3619 697
rect -255 571 -221 617
rect -255 491 -221 537
rect -255 411 -221 457
rect -255 331 -221 377
rect -255 251 -221 297
rect -255 171 -221 217
rect -255 91 -221 137
rect -255 11 -221 57
rect -255 -69 -221 -23
rect -255 -149 -221 -103
rect -119 631 156 647
rect -119 597 66 631
rect 146 597 156 631
rect -119 581 156 597
rect 524 631 1040 647
rect 524 597 534 631
rect 614 597 950 631
rect 1030 597 1040 631
rect 524 581 1040 597
rect 1408 631 1924 647
rect 1408 597 1418 631
rect 1498 597 1834 631
rect 1914 597 1924 631
rect 1408 581 1924 597
rect 2292 631 2808 647
rect 2292 597 2302 631
rect 2382 597 2718 631
rect 2798 597 2808 631
rect 2292 581 2808 597
rect 3176 631 3451 647
rect 3176 597 3186 631
rect 3266 597 3451 631
rect 3176 581 3451 597
rect -119 437 -85 581
rect -119 -107 -85 37
rect 11 425 45 581
rect 201 489 222 523
rect 458 489 479 523
rect 11 -107 45 49
rect 167 425 201 441
rect 167 33 201 49
rect 323 425 357 441
rect 323 33 357 49
rect 479 425 513 441
rect 479 33 513 49
rect 635 425 669 581
rect 167 -49 222 -15
rect 458 -49 513 -15
rect 635 -107 669 49
rect 765 437 799 581
rect 765 -107 799 37
rect 895 425 929 581
rect 1085 489 1106 523
rect 1342 489 1363 523
rect 895 -107 929 49
rect 1051 425 1085 441
rect 1051 33 1085 49
rect 1207 425 1241 441
rect 1207 33 1241 49
rect 1363 425 1397 441
rect 1363 33 1397 49
rect 1519 425 1553 581
rect 1051 -49 1106 -15
rect 1342 -49 1397 -15
rect 1519 -107 1553 49
rect 1649 437 1683 581
rect 1649 -107 1683 37
rect 1779 425 1813 581
rect 1969 489 1990 523
rect 2226 489 2247 523
rect 1779 -107 1813 49
rect 1935 425 1969 441
rect 1935 33 1969 49
rect 2091 425 2125 441
rect 2091 33 2125 49
rect 2247 425 2281 441
rect 2247 33 2281 49
rect 2403 425 2437 581
rect 1935 -49 1990 -15
rect 2226 -49 2281 -15
rect 2403 -107 2437 49
rect 2533 437 2567 581
rect 2533 -107 2567 37
rect 2663 425 2697 581
rect 2853 489 2874 523
rect 3110 489 3131 523
rect 2663 -107 2697 49
rect 2819 425 2853 441
rect 2819 33 2853 49
rect 2975 425 3009 441
rect 2975 33 3009 49
rect 3131 425 3165 441
rect 3131 33 3165 49
rect 3287 425 3321 581
rect 2819 -49 2874 -15
rect 3110 -49 3165 -15
rect 3287 -107 3321 49
rect 3417 437 3451 581
rect 3417 -107 3451 37
rect -119 -123 156 -107
rect -119 -157 66 -123
rect 146 -157 156 -123
rect -119 -173 156 -157
rect 524 -123 1040 -107
rect 524 -157 534 -123
rect 614 -157 950 -123
rect 1030 -157 1040 -123
rect 524 -173 1040 -157
rect 1408 -123 1924 -107
rect 1408 -157 1418 -123
rect 1498 -157 1834 -123
rect 1914 -157 1924 -123
rect 1408 -173 1924 -157
rect 2292 -123 2808 -107
rect 2292 -157 2302 -123
rect 2382 -157 2718 -123
rect 2798 -157 2808 -123
rect 2292 -173 2808 -157
rect 3176 -123 3451 -107
rect 3176 -157 3186 -123
rect 3266 -157 3451 -123
rect 3176 -173 3451 -157
rect 3585 571 3619 617
rect 3585 491 3619 537
rect 3585 411 3619 457
rect 3585 331 3619 377
rect 3585 251 3619 297
rect 3585 171 3619 217
rect 3585 91 3619 137
rect 3585 11 3619 57
rect 3585 -69 3619 -23
rect 3585 -149 3619 -103
rect -255 -229 -221 -183
rect -255 -309 -221 -263
rect -255 -389 -221 -343
rect -255 -469 -221 -423
rect -255 -549 -221 -503
rect -255 -629 -221 -583
rect 3585 -229 3619 -183
rect 3585 -309 3619 -263
rect 3585 -389 3619 -343
rect 3585 -469 3619 -423
rect 3585 -549 3619 -503
rect 3585 -629 3619 -583
rect -271 -663 -255 -629
rect -221 -663 -175 -629
rect -141 -663 -95 -629
rect -61 -663 -15 -629
rect 19 -663 65 -629
rect 99 -663 145 -629
rect 179 -663 225 -629
rect 259 -663 305 -629
rect 339 -663 385 -629
rect 419 -663 465 -629
rect 499 -663 545 -629
rect 579 -663 625 -629
rect 659 -663 705 -629
rect 739 -663 785 -629
rect 819 -663 865 -629
rect 899 -663 945 -629
rect 979 -663 1025 -629
rect 1059 -663 1105 -629
rect 1139 -663 1185 -629
rect 1219 -663 1265 -629
rect 1299 -663 1345 -629
rect 1379 -663 1425 -629
rect 1459 -663 1505 -629
rect 1539 -663 1585 -629
rect 1619 -663 1665 -629
rect 1699 -663 1745 -629
rect 1779 -663 1825 -629
rect 1859 -663 1905 -629
rect 1939 -663 1985 -629
rect 2019 -663 2065 -629
rect 2099 -663 2145 -629
rect 2179 -663 2225 -629
rect 2259 -663 2305 -629
rect 2339 -663 2385 -629
rect 2419 -663 2465 -629
rect 2499 -663 2545 -629
rect 2579 -663 2625 -629
rect 2659 -663 2705 -629
rect 2739 -663 2785 -629
rect 2819 -663 2865 -629
rect 2899 -663 2945 -629
rect 2979 -663 3025 -629
rect 3059 -663 3105 -629
rect 3139 -663 3185 -629
rect 3219 -663 3265 -629
rect 3299 -663 3345 -629
rect 3379 -663 3425 -629
rect 3459 -663 3505 -629
rect 3539 -663 3585 -629
rect 3619 -663 3635 -629
rect -255 -679 -221 -663
rect 3585 -679 3619 -663
<< viali >>
rect -255 1177 -221 1211
rect -175 1177 -141 1211
rect -95 1177 -61 1211
rect -15 1177 19 1211
rect 65 1177 99 1211
rect 145 1177 179 1211
rect 225 1177 259 1211
rect 305 1177 339 1211
rect 385 1177 419 1211
rect 465 1177 499 1211
rect 545 1177 579 1211
rect 625 1177 659 1211
rect 705 1177 739 1211
rect 785 1177 819 1211
rect 865 1177 899 1211
rect 945 1177 979 1211
rect 1025 1177 1059 1211
rect 1105 1177 1139 1211
rect 1185 1177 1219 1211
rect 1265 1177 1299 1211
rect 1345 1177 1379 1211
rect 1425 1177 1459 1211
rect 1505 1177 1539 1211
rect 1585 1177 1619 1211
rect 1665 1177 1699 1211
rect 1745 1177 1779 1211
rect 1825 1177 1859 1211
rect 1905 1177 1939 1211
rect 1985 1177 2019 1211
rect 2065 1177 2099 1211
rect 2145 1177 2179 1211
rect 2225 1177 2259 1211
rect 2305 1177 2339 1211
rect 2385 1177 2419 1211
rect 2465 1177 2499 1211
rect 2545 1177 2579 1211
rect 2625 1177 2659 1211
rect 2705 1177 2739 1211
rect 2785 1177 2819 1211
rect 2865 1177 2899 1211
rect 2945 1177 2979 1211
rect 3025 1177 3059 1211
rect 3105 1177 3139 1211
rect 3185 1177 3219 1211
rect 3265 1177 3299 1211
rect 3345 1177 3379 1211
rect 3425 1177 3459 1211
rect 3505 1177 3539 1211
rect 3585 1177 3619 1211
rect -255 1097 -221 1131
rect -255 1017 -221 1051
rect -255 937 -221 971
rect -255 857 -221 891
rect -255 777 -221 811
rect -255 697 -221 731
rect -255 617 -221 651
rect 3585 1097 3619 1131
rect 3585 1017 3619 1051
rect 3585 937 3619 971
rect 3585 857 3619 891
rect 3585 777 3619 811
rect 3585 697 3619 731
rect -255 537 -221 571
rect -255 457 -221 491
rect -255 377 -221 411
rect -255 297 -221 331
rect -255 217 -221 251
rect -255 137 -221 171
rect -255 57 -221 91
rect -255 -23 -221 11
rect -255 -103 -221 -69
rect -255 -183 -221 -149
rect -119 37 -85 437
rect 167 489 201 523
rect 479 489 513 523
rect 167 49 201 425
rect 323 49 357 425
rect 479 49 513 425
rect 323 -49 357 -15
rect 765 37 799 437
rect 1051 489 1085 523
rect 1363 489 1397 523
rect 1051 49 1085 425
rect 1207 49 1241 425
rect 1363 49 1397 425
rect 1207 -49 1241 -15
rect 1649 37 1683 437
rect 1935 489 1969 523
rect 2247 489 2281 523
rect 1935 49 1969 425
rect 2091 49 2125 425
rect 2247 49 2281 425
rect 2091 -49 2125 -15
rect 2533 37 2567 437
rect 2819 489 2853 523
rect 3131 489 3165 523
rect 2819 49 2853 425
rect 2975 49 3009 425
rect 3131 49 3165 425
rect 2975 -49 3009 -15
rect 3417 37 3451 437
rect 3585 617 3619 651
rect 3585 537 3619 571
rect 3585 457 3619 491
rect 3585 377 3619 411
rect 3585 297 3619 331
rect 3585 217 3619 251
rect 3585 137 3619 171
rect 3585 57 3619 91
rect 3585 -23 3619 11
rect 3585 -103 3619 -69
rect -255 -263 -221 -229
rect -255 -343 -221 -309
rect -255 -423 -221 -389
rect -255 -503 -221 -469
rect -255 -583 -221 -549
rect 3585 -183 3619 -149
rect 3585 -263 3619 -229
rect 3585 -343 3619 -309
rect 3585 -423 3619 -389
rect 3585 -503 3619 -469
rect 3585 -583 3619 -549
rect -255 -663 -221 -629
rect -175 -663 -141 -629
rect -95 -663 -61 -629
rect -15 -663 19 -629
rect 65 -663 99 -629
rect 145 -663 179 -629
rect 225 -663 259 -629
rect 305 -663 339 -629
rect 385 -663 419 -629
rect 465 -663 499 -629
rect 545 -663 579 -629
rect 625 -663 659 -629
rect 705 -663 739 -629
rect 785 -663 819 -629
rect 865 -663 899 -629
rect 945 -663 979 -629
rect 1025 -663 1059 -629
rect 1105 -663 1139 -629
rect 1185 -663 1219 -629
rect 1265 -663 1299 -629
rect 1345 -663 1379 -629
rect 1425 -663 1459 -629
rect 1505 -663 1539 -629
rect 1585 -663 1619 -629
rect 1665 -663 1699 -629
rect 1745 -663 1779 -629
rect 1825 -663 1859 -629
rect 1905 -663 1939 -629
rect 1985 -663 2019 -629
rect 2065 -663 2099 -629
rect 2145 -663 2179 -629
rect 2225 -663 2259 -629
rect 2305 -663 2339 -629
rect 2385 -663 2419 -629
rect 2465 -663 2499 -629
rect 2545 -663 2579 -629
rect 2625 -663 2659 -629
rect 2705 -663 2739 -629
rect 2785 -663 2819 -629
rect 2865 -663 2899 -629
rect 2945 -663 2979 -629
rect 3025 -663 3059 -629
rect 3105 -663 3139 -629
rect 3185 -663 3219 -629
rect 3265 -663 3299 -629
rect 3345 -663 3379 -629
rect 3425 -663 3459 -629
rect 3505 -663 3539 -629
rect 3585 -663 3619 -629
<< metal1 >>
rect -261 1217 -215 1223
rect 3579 1217 3625 1223
rect -267 1211 3631 1217
rect -267 1177 -255 1211
rect -221 1177 -175 1211
rect -141 1177 -95 1211
rect -61 1177 -15 1211
rect 19 1177 65 1211
rect 99 1177 145 1211
rect 179 1177 225 1211
rect 259 1177 305 1211
rect 339 1177 385 1211
rect 419 1177 465 1211
rect 499 1177 545 1211
rect 579 1177 625 1211
rect 659 1177 705 1211
rect 739 1177 785 1211
rect 819 1177 865 1211
rect 899 1177 945 1211
rect 979 1177 1025 1211
rect 1059 1177 1105 1211
rect 1139 1177 1185 1211
rect 1219 1177 1265 1211
rect 1299 1177 1345 1211
rect 1379 1177 1425 1211
rect 1459 1177 1505 1211
rect 1539 1177 1585 1211
rect 1619 1177 1665 1211
rect 1699 1177 1745 1211
rect 1779 1177 1825 1211
rect 1859 1177 1905 1211
rect 1939 1177 1985 1211
rect 2019 1177 2065 1211
rect 2099 1177 2145 1211
rect 2179 1177 2225 1211
rect 2259 1177 2305 1211
rect 2339 1177 2385 1211
rect 2419 1177 2465 1211
rect 2499 1177 2545 1211
rect 2579 1177 2625 1211
rect 2659 1177 2705 1211
rect 2739 1177 2785 1211
rect 2819 1177 2865 1211
rect 2899 1177 2945 1211
rect 2979 1177 3025 1211
rect 3059 1177 3105 1211
rect 3139 1177 3185 1211
rect 3219 1177 3265 1211
rect 3299 1177 3345 1211
rect 3379 1177 3425 1211
rect 3459 1177 3505 1211
rect 3539 1177 3585 1211
rect 3619 1177 3631 1211
rect -267 1171 3631 1177
rect -261 1131 -215 1171
rect -261 1097 -255 1131
rect -221 1097 -215 1131
rect -261 1051 -215 1097
rect -261 1017 -255 1051
rect -221 1017 -215 1051
rect -261 971 -215 1017
rect -261 937 -255 971
rect -221 937 -215 971
rect -261 891 -215 937
rect -261 857 -255 891
rect -221 857 -215 891
rect -261 811 -215 857
rect -261 777 -255 811
rect -221 777 -215 811
rect -261 731 -215 777
rect -261 697 -255 731
rect -221 697 -215 731
rect -261 651 -215 697
rect -261 617 -255 651
rect -221 617 -215 651
rect -261 571 -215 617
rect -261 537 -255 571
rect -221 537 -215 571
rect -261 491 -215 537
rect -261 457 -255 491
rect -221 457 -215 491
rect -261 411 -215 457
rect -261 377 -255 411
rect -221 377 -215 411
rect -261 331 -215 377
rect -261 297 -255 331
rect -221 297 -215 331
rect -261 251 -215 297
rect -125 437 -79 1171
rect 306 740 374 748
rect 306 688 314 740
rect 366 688 374 740
rect 306 680 374 688
rect 1190 740 1258 748
rect 1190 688 1198 740
rect 1250 688 1258 740
rect 1190 680 1258 688
rect 2074 740 2142 748
rect 2074 688 2082 740
rect 2134 688 2142 740
rect 2074 680 2142 688
rect 2958 740 3026 748
rect 2958 688 2966 740
rect 3018 688 3026 740
rect 2958 680 3026 688
rect 0 612 680 680
rect 884 612 1564 680
rect 1768 612 2448 680
rect 2652 612 3332 680
rect 158 532 210 538
rect 158 474 210 480
rect -125 271 -119 437
rect -261 217 -255 251
rect -221 217 -215 251
rect -261 171 -215 217
rect -128 264 -119 271
rect -85 271 -79 437
rect 161 425 207 437
rect -85 264 -76 271
rect -128 205 -119 212
rect -261 137 -255 171
rect -221 137 -215 171
rect -261 91 -215 137
rect -261 57 -255 91
rect -221 57 -215 91
rect -261 11 -215 57
rect -261 -23 -255 11
rect -221 -23 -215 11
rect -261 -69 -215 -23
rect -261 -103 -255 -69
rect -221 -103 -215 -69
rect -261 -149 -215 -103
rect -261 -183 -255 -149
rect -221 -183 -215 -149
rect -261 -229 -215 -183
rect -261 -263 -255 -229
rect -221 -263 -215 -229
rect -261 -309 -215 -263
rect -261 -343 -255 -309
rect -221 -343 -215 -309
rect -261 -389 -215 -343
rect -261 -423 -255 -389
rect -221 -423 -215 -389
rect -261 -469 -215 -423
rect -261 -503 -255 -469
rect -221 -503 -215 -469
rect -261 -549 -215 -503
rect -261 -583 -255 -549
rect -221 -583 -215 -549
rect -261 -623 -215 -583
rect -125 37 -119 205
rect -85 205 -76 212
rect -85 37 -79 205
rect -125 -623 -79 37
rect 161 49 167 425
rect 201 49 207 425
rect 161 -136 207 49
rect 317 425 363 612
rect 470 532 522 538
rect 470 474 522 480
rect 1042 532 1094 538
rect 1042 474 1094 480
rect 759 437 805 449
rect 317 49 323 425
rect 357 49 363 425
rect 317 37 363 49
rect 473 425 519 437
rect 473 49 479 425
rect 513 49 519 425
rect 759 271 765 437
rect 756 264 765 271
rect 799 271 805 437
rect 1045 425 1091 437
rect 799 264 808 271
rect 756 205 765 212
rect 314 -6 366 0
rect 314 -64 366 -58
rect 473 -136 519 49
rect 759 37 765 205
rect 799 205 808 212
rect 799 37 805 205
rect 759 25 805 37
rect 1045 49 1051 425
rect 1085 49 1091 425
rect 1045 -136 1091 49
rect 1201 425 1247 612
rect 1354 532 1406 538
rect 1354 474 1406 480
rect 1926 532 1978 538
rect 1926 474 1978 480
rect 1643 437 1689 449
rect 1201 49 1207 425
rect 1241 49 1247 425
rect 1201 37 1247 49
rect 1357 425 1403 437
rect 1357 49 1363 425
rect 1397 49 1403 425
rect 1643 271 1649 437
rect 1640 264 1649 271
rect 1683 271 1689 437
rect 1929 425 1975 437
rect 1683 264 1692 271
rect 1640 205 1649 212
rect 1198 -6 1250 0
rect 1198 -64 1250 -58
rect 1357 -136 1403 49
rect 1643 37 1649 205
rect 1683 205 1692 212
rect 1683 37 1689 205
rect 1643 25 1689 37
rect 1929 49 1935 425
rect 1969 49 1975 425
rect 1929 -136 1975 49
rect 2085 425 2131 612
rect 2238 532 2290 538
rect 2238 474 2290 480
rect 2810 532 2862 538
rect 2810 474 2862 480
rect 2527 437 2573 449
rect 2085 49 2091 425
rect 2125 49 2131 425
rect 2085 37 2131 49
rect 2241 425 2287 437
rect 2241 49 2247 425
rect 2281 49 2287 425
rect 2527 271 2533 437
rect 2524 264 2533 271
rect 2567 271 2573 437
rect 2813 425 2859 437
rect 2567 264 2576 271
rect 2524 205 2533 212
rect 2082 -6 2134 0
rect 2082 -64 2134 -58
rect 2241 -136 2287 49
rect 2527 37 2533 205
rect 2567 205 2576 212
rect 2567 37 2573 205
rect 2527 25 2573 37
rect 2813 49 2819 425
rect 2853 49 2859 425
rect 2813 -136 2859 49
rect 2969 425 3015 612
rect 3122 532 3174 538
rect 3122 474 3174 480
rect 3411 437 3457 1171
rect 2969 49 2975 425
rect 3009 49 3015 425
rect 2969 37 3015 49
rect 3125 425 3171 437
rect 3125 49 3131 425
rect 3165 49 3171 425
rect 3411 271 3417 437
rect 3408 264 3417 271
rect 3451 271 3457 437
rect 3579 1131 3625 1171
rect 3579 1097 3585 1131
rect 3619 1097 3625 1131
rect 3579 1051 3625 1097
rect 3579 1017 3585 1051
rect 3619 1017 3625 1051
rect 3579 971 3625 1017
rect 3579 937 3585 971
rect 3619 937 3625 971
rect 3579 891 3625 937
rect 3579 857 3585 891
rect 3619 857 3625 891
rect 3579 811 3625 857
rect 3579 777 3585 811
rect 3619 777 3625 811
rect 3579 731 3625 777
rect 3579 697 3585 731
rect 3619 697 3625 731
rect 3579 651 3625 697
rect 3579 617 3585 651
rect 3619 617 3625 651
rect 3579 571 3625 617
rect 3579 537 3585 571
rect 3619 537 3625 571
rect 3579 491 3625 537
rect 3579 457 3585 491
rect 3619 457 3625 491
rect 3579 411 3625 457
rect 3579 377 3585 411
rect 3619 377 3625 411
rect 3579 331 3625 377
rect 3579 297 3585 331
rect 3619 297 3625 331
rect 3451 264 3460 271
rect 3408 205 3417 212
rect 2966 -6 3018 0
rect 2966 -64 3018 -58
rect 3125 -136 3171 49
rect 3411 37 3417 205
rect 3451 205 3460 212
rect 3579 251 3625 297
rect 3579 217 3585 251
rect 3619 217 3625 251
rect 3451 37 3457 205
rect 0 -204 3332 -136
rect 3411 -623 3457 37
rect 3579 171 3625 217
rect 3579 137 3585 171
rect 3619 137 3625 171
rect 3579 91 3625 137
rect 3579 57 3585 91
rect 3619 57 3625 91
rect 3579 11 3625 57
rect 3579 -23 3585 11
rect 3619 -23 3625 11
rect 3579 -69 3625 -23
rect 3579 -103 3585 -69
rect 3619 -103 3625 -69
rect 3579 -149 3625 -103
rect 3579 -183 3585 -149
rect 3619 -183 3625 -149
rect 3579 -229 3625 -183
rect 3579 -263 3585 -229
rect 3619 -263 3625 -229
rect 3579 -309 3625 -263
rect 3579 -343 3585 -309
rect 3619 -343 3625 -309
rect 3579 -389 3625 -343
rect 3579 -423 3585 -389
rect 3619 -423 3625 -389
rect 3579 -469 3625 -423
rect 3579 -503 3585 -469
rect 3619 -503 3625 -469
rect 3579 -549 3625 -503
rect 3579 -583 3585 -549
rect 3619 -583 3625 -549
rect 3579 -623 3625 -583
rect -267 -629 3631 -623
rect -267 -663 -255 -629
rect -221 -663 -175 -629
rect -141 -663 -95 -629
rect -61 -663 -15 -629
rect 19 -663 65 -629
rect 99 -663 145 -629
rect 179 -663 225 -629
rect 259 -663 305 -629
rect 339 -663 385 -629
rect 419 -663 465 -629
rect 499 -663 545 -629
rect 579 -663 625 -629
rect 659 -663 705 -629
rect 739 -663 785 -629
rect 819 -663 865 -629
rect 899 -663 945 -629
rect 979 -663 1025 -629
rect 1059 -663 1105 -629
rect 1139 -663 1185 -629
rect 1219 -663 1265 -629
rect 1299 -663 1345 -629
rect 1379 -663 1425 -629
rect 1459 -663 1505 -629
rect 1539 -663 1585 -629
rect 1619 -663 1665 -629
rect 1699 -663 1745 -629
rect 1779 -663 1825 -629
rect 1859 -663 1905 -629
rect 1939 -663 1985 -629
rect 2019 -663 2065 -629
rect 2099 -663 2145 -629
rect 2179 -663 2225 -629
rect 2259 -663 2305 -629
rect 2339 -663 2385 -629
rect 2419 -663 2465 -629
rect 2499 -663 2545 -629
rect 2579 -663 2625 -629
rect 2659 -663 2705 -629
rect 2739 -663 2785 -629
rect 2819 -663 2865 -629
rect 2899 -663 2945 -629
rect 2979 -663 3025 -629
rect 3059 -663 3105 -629
rect 3139 -663 3185 -629
rect 3219 -663 3265 -629
rect 3299 -663 3345 -629
rect 3379 -663 3425 -629
rect 3459 -663 3505 -629
rect 3539 -663 3585 -629
rect 3619 -663 3631 -629
rect -267 -669 3631 -663
rect -261 -675 -215 -669
rect 3579 -675 3625 -669
<< via1 >>
rect 314 688 366 740
rect 1198 688 1250 740
rect 2082 688 2134 740
rect 2966 688 3018 740
rect 158 523 210 532
rect 158 489 167 523
rect 167 489 201 523
rect 201 489 210 523
rect 158 480 210 489
rect -128 212 -119 264
rect -119 212 -85 264
rect -85 212 -76 264
rect 470 523 522 532
rect 470 489 479 523
rect 479 489 513 523
rect 513 489 522 523
rect 470 480 522 489
rect 1042 523 1094 532
rect 1042 489 1051 523
rect 1051 489 1085 523
rect 1085 489 1094 523
rect 1042 480 1094 489
rect 756 212 765 264
rect 765 212 799 264
rect 799 212 808 264
rect 314 -15 366 -6
rect 314 -49 323 -15
rect 323 -49 357 -15
rect 357 -49 366 -15
rect 314 -58 366 -49
rect 1354 523 1406 532
rect 1354 489 1363 523
rect 1363 489 1397 523
rect 1397 489 1406 523
rect 1354 480 1406 489
rect 1926 523 1978 532
rect 1926 489 1935 523
rect 1935 489 1969 523
rect 1969 489 1978 523
rect 1926 480 1978 489
rect 1640 212 1649 264
rect 1649 212 1683 264
rect 1683 212 1692 264
rect 1198 -15 1250 -6
rect 1198 -49 1207 -15
rect 1207 -49 1241 -15
rect 1241 -49 1250 -15
rect 1198 -58 1250 -49
rect 2238 523 2290 532
rect 2238 489 2247 523
rect 2247 489 2281 523
rect 2281 489 2290 523
rect 2238 480 2290 489
rect 2810 523 2862 532
rect 2810 489 2819 523
rect 2819 489 2853 523
rect 2853 489 2862 523
rect 2810 480 2862 489
rect 2524 212 2533 264
rect 2533 212 2567 264
rect 2567 212 2576 264
rect 2082 -15 2134 -6
rect 2082 -49 2091 -15
rect 2091 -49 2125 -15
rect 2125 -49 2134 -15
rect 2082 -58 2134 -49
rect 3122 523 3174 532
rect 3122 489 3131 523
rect 3131 489 3165 523
rect 3165 489 3174 523
rect 3122 480 3174 489
rect 3408 212 3417 264
rect 3417 212 3451 264
rect 3451 212 3460 264
rect 2966 -15 3018 -6
rect 2966 -49 2975 -15
rect 2975 -49 3009 -15
rect 3009 -49 3018 -15
rect 2966 -58 3018 -49
<< metal2 >>
rect 152 842 3024 906
rect 308 740 372 842
rect 308 688 314 740
rect 366 688 372 740
rect 308 682 372 688
rect 1194 742 1254 760
rect 1194 686 1196 742
rect 1252 686 1254 742
rect 310 668 370 682
rect 1194 668 1254 686
rect 2078 742 2138 760
rect 2078 686 2080 742
rect 2136 686 2138 742
rect 2078 668 2138 686
rect 2960 740 3024 842
rect 2960 688 2966 740
rect 3018 688 3024 740
rect 2960 682 3024 688
rect 2962 668 3022 682
rect 158 532 522 538
rect 210 480 470 532
rect 158 474 522 480
rect -132 266 -72 284
rect -132 210 -130 266
rect -74 210 -72 266
rect -132 192 -72 210
rect 158 0 210 474
rect 470 0 522 474
rect 1042 532 1406 538
rect 1094 480 1354 532
rect 1042 474 1406 480
rect 752 266 812 284
rect 752 210 754 266
rect 810 210 812 266
rect 752 192 812 210
rect 1042 14 1094 474
rect 152 -6 522 0
rect 152 -58 314 -6
rect 366 -58 522 -6
rect 152 -64 522 -58
rect 1038 0 1098 14
rect 1354 0 1406 474
rect 1926 532 2290 538
rect 1978 480 2238 532
rect 1926 474 2290 480
rect 1636 266 1696 284
rect 1636 210 1638 266
rect 1694 210 1696 266
rect 1636 192 1696 210
rect 1926 14 1978 474
rect 1038 -4 1406 0
rect 1038 -60 1040 -4
rect 1096 -6 1406 -4
rect 1096 -58 1198 -6
rect 1250 -58 1406 -6
rect 1096 -60 1406 -58
rect 1038 -64 1406 -60
rect 1922 0 1982 14
rect 2238 0 2290 474
rect 2810 532 3174 538
rect 2862 480 3122 532
rect 2810 474 3174 480
rect 2520 266 2580 284
rect 2520 210 2522 266
rect 2578 210 2580 266
rect 2520 192 2580 210
rect 2810 0 2862 474
rect 3122 0 3174 474
rect 3404 266 3464 284
rect 3404 210 3406 266
rect 3462 210 3464 266
rect 3404 192 3464 210
rect 1922 -4 2290 0
rect 1922 -60 1924 -4
rect 1980 -6 2290 -4
rect 1980 -58 2082 -6
rect 2134 -58 2290 -6
rect 1980 -60 2290 -58
rect 1922 -64 2290 -60
rect 2804 -6 3174 0
rect 2804 -58 2966 -6
rect 3018 -58 3174 -6
rect 2804 -64 3174 -58
rect 152 -290 216 -64
rect 1038 -78 1098 -64
rect 1922 -78 1982 -64
rect 2804 -290 2868 -64
rect 152 -354 3024 -290
<< via2 >>
rect 1196 740 1252 742
rect 1196 688 1198 740
rect 1198 688 1250 740
rect 1250 688 1252 740
rect 1196 686 1252 688
rect 2080 740 2136 742
rect 2080 688 2082 740
rect 2082 688 2134 740
rect 2134 688 2136 740
rect 2080 686 2136 688
rect -130 264 -74 266
rect -130 212 -128 264
rect -128 212 -76 264
rect -76 212 -74 264
rect -130 210 -74 212
rect 754 264 810 266
rect 754 212 756 264
rect 756 212 808 264
rect 808 212 810 264
rect 754 210 810 212
rect 1638 264 1694 266
rect 1638 212 1640 264
rect 1640 212 1692 264
rect 1692 212 1694 264
rect 1638 210 1694 212
rect 1040 -60 1096 -4
rect 2522 264 2578 266
rect 2522 212 2524 264
rect 2524 212 2576 264
rect 2576 212 2578 264
rect 2522 210 2578 212
rect 3406 264 3462 266
rect 3406 212 3408 264
rect 3408 212 3460 264
rect 3460 212 3462 264
rect 3406 210 3462 212
rect 1924 -60 1980 -4
<< metal3 >>
rect 1036 988 2140 1052
rect 1192 747 1256 988
rect 2076 747 2140 988
rect 1191 742 1257 747
rect 1191 686 1196 742
rect 1252 686 1257 742
rect 1191 681 1257 686
rect 2075 742 2141 747
rect 2075 686 2080 742
rect 2136 686 2141 742
rect 2075 681 2141 686
rect -135 266 3467 271
rect -135 210 -130 266
rect -74 210 754 266
rect 810 210 1638 266
rect 1694 210 2522 266
rect 2578 210 3406 266
rect 3462 210 3467 266
rect -135 205 3467 210
rect 1035 -4 1101 1
rect 1035 -60 1040 -4
rect 1096 -60 1101 -4
rect 1035 -65 1101 -60
rect 1919 -4 1985 1
rect 1919 -60 1924 -4
rect 1980 -60 1985 -4
rect 1919 -65 1985 -60
rect 1036 -444 1100 -65
rect 1920 -444 1984 -65
rect 1036 -508 2140 -444
<< labels >>
rlabel metal2 216 860 244 888 0 da
port 1 nsew
rlabel metal3 1142 1006 1170 1034 0 db
port 2 nsew
rlabel metal2 216 -336 244 -308 0 ga
port 3 nsew
rlabel metal3 1142 -490 1170 -462 0 gb
port 4 nsew
rlabel metal1 20 -184 48 -156 0 s
port 5 nsew
rlabel metal1 1652 -660 1680 -632 0 b
port 6 nsew
<< end >>
