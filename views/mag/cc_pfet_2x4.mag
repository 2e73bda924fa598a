magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -383 -723 3691 1271
<< pmos >>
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
<< pdiff >>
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
<< pdiffc >>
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
<< nsubdiff >>
rect -347 1211 3655 1235
rect -347 1177 -323 1211
rect -289 1177 -243 1211
rect -209 1177 -163 1211
rect -129 1177 -83 1211
rect -49 1177 -3 1211
rect 31 1177 77 1211
rect 111 1177 157 1211
rect 191 1177 237 1211
rect 271 1177 317 1211
rect 351 1177 397 1211
rect 431 1177 477 1211
rect 511 1177 557 1211
rect 591 1177 637 1211
rect 671 1177 717 1211
rect 751 1177 797 1211
rect 831 1177 877 1211
rect 911 1177 957 1211
rect 991 1177 1037 1211
rect 1071 1177 1117 1211
rect 1151 1177 1197 1211
rect 1231 1177 1277 1211
rect 1311 1177 1357 1211
rect 1391 1177 1437 1211
rect 1471 1177 1517 1211
rect 1551 1177 1597 1211
rect 1631 1177 1677 1211
rect 1711 1177 1757 1211
rect 1791 1177 1837 1211
rect 1871 1177 1917 1211
rect 1951 1177 1997 1211
rect 2031 1177 2077 1211
rect 2111 1177 2157 1211
rect 2191 1177 2237 1211
rect 2271 1177 2317 1211
rect 2351 1177 2397 1211
rect 2431 1177 2477 1211
rect 2511 1177 2557 1211
rect 2591 1177 2637 1211
rect 2671 1177 2717 1211
rect 2751 1177 2797 1211
rect 2831 1177 2877 1211
rect 2911 1177 2957 1211
rect 2991 1177 3037 1211
rect 3071 1177 3117 1211
rect 3151 1177 3197 1211
rect 3231 1177 3277 1211
rect 3311 1177 3357 1211
rect 3391 1177 3437 1211
rect 3471 1177 3517 1211
rect 3551 1177 3597 1211
rect 3631 1177 3655 1211
rect -347 1153 3655 1177
rect -347 1131 -265 1153
rect -347 1097 -323 1131
rect -289 1097 -265 1131
rect -347 1051 -265 1097
rect -347 1017 -323 1051
rect -289 1017 -265 1051
rect -347 971 -265 1017
rect -347 937 -323 971
rect -289 937 -265 971
rect -347 891 -265 937
rect -347 857 -323 891
rect -289 857 -265 891
rect -347 811 -265 857
rect -347 777 -323 811
rect -289 777 -265 811
rect -347 731 -265 777
rect -347 697 -323 731
rect -289 697 -265 731
rect -347 651 -265 697
rect -347 617 -323 651
rect -289 617 -265 651
rect 3573 1131 3655 1153
rect 3573 1097 3597 1131
rect 3631 1097 3655 1131
rect 3573 1051 3655 1097
rect 3573 1017 3597 1051
rect 3631 1017 3655 1051
rect 3573 971 3655 1017
rect 3573 937 3597 971
rect 3631 937 3655 971
rect 3573 891 3655 937
rect 3573 857 3597 891
rect 3631 857 3655 891
rect 3573 811 3655 857
rect 3573 777 3597 811
rect 3631 777 3655 811
rect 3573 731 3655 777
rect 3573 697 3597 731
rect 3631 697 3655 731
rect 3573 651 3655 697
rect -347 571 -265 617
rect -347 537 -323 571
rect -289 537 -265 571
rect -347 491 -265 537
rect -347 457 -323 491
rect -289 457 -265 491
rect -347 411 -265 457
rect -347 377 -323 411
rect -289 377 -265 411
rect -347 331 -265 377
rect -347 297 -323 331
rect -289 297 -265 331
rect -347 251 -265 297
rect -347 217 -323 251
rect -289 217 -265 251
rect -347 171 -265 217
rect -347 137 -323 171
rect -289 137 -265 171
rect -347 91 -265 137
rect -347 57 -323 91
rect -289 57 -265 91
rect -347 11 -265 57
rect -127 437 -77 461
rect 757 437 807 461
rect 1641 437 1691 461
rect 2525 437 2575 461
rect 3573 617 3597 651
rect 3631 617 3655 651
rect 3573 571 3655 617
rect 3573 537 3597 571
rect 3631 537 3655 571
rect 3573 491 3655 537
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
rect -347 -23 -323 11
rect -289 -23 -265 11
rect -347 -69 -265 -23
rect -347 -103 -323 -69
rect -289 -103 -265 -69
rect -347 -149 -265 -103
rect -347 -183 -323 -149
rect -289 -183 -265 -149
rect 757 13 807 37
rect 1641 13 1691 37
rect 2525 13 2575 37
rect 3409 13 3459 37
rect 3573 457 3597 491
rect 3631 457 3655 491
rect 3573 411 3655 457
rect 3573 377 3597 411
rect 3631 377 3655 411
rect 3573 331 3655 377
rect 3573 297 3597 331
rect 3631 297 3655 331
rect 3573 251 3655 297
rect 3573 217 3597 251
rect 3631 217 3655 251
rect 3573 171 3655 217
rect 3573 137 3597 171
rect 3631 137 3655 171
rect 3573 91 3655 137
rect 3573 57 3597 91
rect 3631 57 3655 91
rect 3573 11 3655 57
rect 3573 -23 3597 11
rect 3631 -23 3655 11
rect 3573 -69 3655 -23
rect 3573 -103 3597 -69
rect 3631 -103 3655 -69
rect 3573 -149 3655 -103
rect -347 -229 -265 -183
rect -347 -263 -323 -229
rect -289 -263 -265 -229
rect -347 -309 -265 -263
rect -347 -343 -323 -309
rect -289 -343 -265 -309
rect -347 -389 -265 -343
rect -347 -423 -323 -389
rect -289 -423 -265 -389
rect -347 -469 -265 -423
rect -347 -503 -323 -469
rect -289 -503 -265 -469
rect -347 -549 -265 -503
rect -347 -583 -323 -549
rect -289 -583 -265 -549
rect -347 -605 -265 -583
rect 3573 -183 3597 -149
rect 3631 -183 3655 -149
rect 3573 -229 3655 -183
rect 3573 -263 3597 -229
rect 3631 -263 3655 -229
rect 3573 -309 3655 -263
rect 3573 -343 3597 -309
rect 3631 -343 3655 -309
rect 3573 -389 3655 -343
rect 3573 -423 3597 -389
rect 3631 -423 3655 -389
rect 3573 -469 3655 -423
rect 3573 -503 3597 -469
rect 3631 -503 3655 -469
rect 3573 -549 3655 -503
rect 3573 -583 3597 -549
rect 3631 -583 3655 -549
rect 3573 -605 3655 -583
rect -347 -629 3655 -605
rect -347 -663 -323 -629
rect -289 -663 -243 -629
rect -209 -663 -163 -629
rect -129 -663 -83 -629
rect -49 -663 -3 -629
rect 31 -663 77 -629
rect 111 -663 157 -629
rect 191 -663 237 -629
rect 271 -663 317 -629
rect 351 -663 397 -629
rect 431 -663 477 -629
rect 511 -663 557 -629
rect 591 -663 637 -629
rect 671 -663 717 -629
rect 751 -663 797 -629
rect 831 -663 877 -629
rect 911 -663 957 -629
rect 991 -663 1037 -629
rect 1071 -663 1117 -629
rect 1151 -663 1197 -629
rect 1231 -663 1277 -629
rect 1311 -663 1357 -629
rect 1391 -663 1437 -629
rect 1471 -663 1517 -629
rect 1551 -663 1597 -629
rect 1631 -663 1677 -629
rect 1711 -663 1757 -629
rect 1791 -663 1837 -629
rect 1871 -663 1917 -629
rect 1951 -663 1997 -629
rect 2031 -663 2077 -629
rect 2111 -663 2157 -629
rect 2191 -663 2237 -629
rect 2271 -663 2317 -629
rect 2351 -663 2397 -629
rect 2431 -663 2477 -629
rect 2511 -663 2557 -629
rect 2591 -663 2637 -629
rect 2671 -663 2717 -629
rect 2751 -663 2797 -629
rect 2831 -663 2877 -629
rect 2911 -663 2957 -629
rect 2991 -663 3037 -629
rect 3071 -663 3117 -629
rect 3151 -663 3197 -629
rect 3231 -663 3277 -629
rect 3311 -663 3357 -629
rect 3391 -663 3437 -629
rect 3471 -663 3517 -629
rect 3551 -663 3597 -629
rect 3631 -663 3655 -629
rect -347 -687 3655 -663
<< nsubdiffcont >>
rect -323 1177 -289 1211
rect -243 1177 -209 1211
rect -163 1177 -129 1211
rect -83 1177 -49 1211
rect -3 1177 31 1211
rect 77 1177 111 1211
rect 157 1177 191 1211
rect 237 1177 271 1211
rect 317 1177 351 1211
rect 397 1177 431 1211
rect 477 1177 511 1211
rect 557 1177 591 1211
rect 637 1177 671 1211
rect 717 1177 751 1211
rect 797 1177 831 1211
rect 877 1177 911 1211
rect 957 1177 991 1211
rect 1037 1177 1071 1211
rect 1117 1177 1151 1211
rect 1197 1177 1231 1211
rect 1277 1177 1311 1211
rect 1357 1177 1391 1211
rect 1437 1177 1471 1211
rect 1517 1177 1551 1211
rect 1597 1177 1631 1211
rect 1677 1177 1711 1211
rect 1757 1177 1791 1211
rect 1837 1177 1871 1211
rect 1917 1177 1951 1211
rect 1997 1177 2031 1211
rect 2077 1177 2111 1211
rect 2157 1177 2191 1211
rect 2237 1177 2271 1211
rect 2317 1177 2351 1211
rect 2397 1177 2431 1211
rect 2477 1177 2511 1211
rect 2557 1177 2591 1211
rect 2637 1177 2671 1211
rect 2717 1177 2751 1211
rect 2797 1177 2831 1211
rect 2877 1177 2911 1211
rect 2957 1177 2991 1211
rect 3037 1177 3071 1211
rect 3117 1177 3151 1211
rect 3197 1177 3231 1211
rect 3277 1177 3311 1211
rect 3357 1177 3391 1211
rect 3437 1177 3471 1211
rect 3517 1177 3551 1211
rect 3597 1177 3631 1211
rect -323 1097 -289 1131
rect -323 1017 -289 1051
rect -323 937 -289 971
rect -323 857 -289 891
rect -323 777 -289 811
rect -323 697 -289 731
rect -323 617 -289 651
rect 3597 1097 3631 1131
rect 3597 1017 3631 1051
rect 3597 937 3631 971
rect 3597 857 3631 891
rect 3597 777 3631 811
rect 3597 697 3631 731
rect -323 537 -289 571
rect -323 457 -289 491
rect -323 377 -289 411
rect -323 297 -289 331
rect -323 217 -289 251
rect -323 137 -289 171
rect -323 57 -289 91
rect 3597 617 3631 651
rect 3597 537 3631 571
rect -119 37 -85 437
rect 765 37 799 437
rect 1649 37 1683 437
rect 2533 37 2567 437
rect 3417 37 3451 437
rect -323 -23 -289 11
rect -323 -103 -289 -69
rect -323 -183 -289 -149
rect 3597 457 3631 491
rect 3597 377 3631 411
rect 3597 297 3631 331
rect 3597 217 3631 251
rect 3597 137 3631 171
rect 3597 57 3631 91
rect 3597 -23 3631 11
rect 3597 -103 3631 -69
rect -323 -263 -289 -229
rect -323 -343 -289 -309
rect -323 -423 -289 -389
rect -323 -503 -289 -469
rect -323 -583 -289 -549
rect 3597 -183 3631 -149
rect 3597 -263 3631 -229
rect 3597 -343 3631 -309
rect 3597 -423 3631 -389
rect 3597 -503 3631 -469
rect 3597 -583 3631 -549
rect -323 -663 -289 -629
rect -243 -663 -209 -629
rect -163 -663 -129 -629
rect -83 -663 -49 -629
rect -3 -663 31 -629
rect 77 -663 111 -629
rect 157 -663 191 -629
rect 237 -663 271 -629
rect 317 -663 351 -629
rect 397 -663 431 -629
rect 477 -663 511 -629
rect 557 -663 591 -629
rect 637 -663 671 -629
rect 717 -663 751 -629
rect 797 -663 831 -629
rect 877 -663 911 -629
rect 957 -663 991 -629
rect 1037 -663 1071 -629
rect 1117 -663 1151 -629
rect 1197 -663 1231 -629
rect 1277 -663 1311 -629
rect 1357 -663 1391 -629
rect 1437 -663 1471 -629
rect 1517 -663 1551 -629
rect 1597 -663 1631 -629
rect 1677 -663 1711 -629
rect 1757 -663 1791 -629
rect 1837 -663 1871 -629
rect 1917 -663 1951 -629
rect 1997 -663 2031 -629
rect 2077 -663 2111 -629
rect 2157 -663 2191 -629
rect 2237 -663 2271 -629
rect 2317 -663 2351 -629
rect 2397 -663 2431 -629
rect 2477 -663 2511 -629
rect 2557 -663 2591 -629
rect 2637 -663 2671 -629
rect 2717 -663 2751 -629
rect 2797 -663 2831 -629
rect 2877 -663 2911 -629
rect 2957 -663 2991 -629
rect 3037 -663 3071 -629
rect 3117 -663 3151 -629
rect 3197 -663 3231 -629
rect 3277 -663 3311 -629
rect 3357 -663 3391 -629
rect 3437 -663 3471 -629
rect 3517 -663 3551 -629
rect 3597 -663 3631 -629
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
rect -323 1211 -289 1227
rect 3597 1211 3631 1227
rect -339 1177 -323 1211
rect -289 1177 -243 1211
rect -209 1177 -163 1211
rect -129 1177 -83 1211
rect -49 1177 -3 1211
rect 31 1177 77 1211
rect 111 1177 157 1211
rect 191 1177 237 1211
rect 271 1177 317 1211
rect 351 1177 397 1211
rect 431 1177 477 1211
rect 511 1177 557 1211
rect 591 1177 637 1211
rect 671 1177 717 1211
rect 751 1177 797 1211
rect 831 1177 877 1211
rect 911 1177 957 1211
rect 991 1177 1037 1211
rect 1071 1177 1117 1211
rect 1151 1177 1197 1211
rect 1231 1177 1277 1211
rect 1311 1177 1357 1211
rect 1391 1177 1437 1211
rect 1471 1177 1517 1211
rect 1551 1177 1597 1211
rect 1631 1177 1677 1211
rect 1711 1177 1757 1211
rect 1791 1177 1837 1211
rect 1871 1177 1917 1211
rect 1951 1177 1997 1211
rect 2031 1177 2077 1211
rect 2111 1177 2157 1211
rect 2191 1177 2237 1211
rect 2271 1177 2317 1211
rect 2351 1177 2397 1211
rect 2431 1177 2477 1211
rect 2511 1177 2557 1211
rect 2591 1177 2637 1211
rect 2671 1177 2717 1211
rect 2751 1177 2797 1211
rect 2831 1177 2877 1211
rect 2911 1177 2957 1211
rect 2991 1177 3037 1211
rect 3071 1177 3117 1211
rect 3151 1177 3197 1211
rect 3231 1177 3277 1211
rect 3311 1177 3357 1211
rect 3391 1177 3437 1211
rect 3471 1177 3517 1211
rect 3551 1177 3597 1211
rect 3631 1177 3647 1211
rect -323 1131 -289 1177
rect -323 1051 -289 1097
rect -323 971 -289 1017
rect -323 891 -289 937
rect -323 811 -289 857
rect -323 731 -289 777
rect -323 651 -289 697
rect 3597 1131 3631 1177
rect 3597 1051 3631 1097
rect 3597 971 3631 1017
rect 3597 891 3631 937
rect 3597 811 3631 857
rect 3597 731 3631 777
rect 3597 651 3631 697
rect -323 571 -289 617
rect -323 491 -289 537
rect -323 411 -289 457
rect -323 331 -289 377
rect -323 251 -289 297
rect -323 171 -289 217
rect -323 91 -289 137
rect -323 11 -289 57
rect -323 -69 -289 -23
rect -323 -149 -289 -103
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
rect 3597 571 3631 617
rect 3597 491 3631 537
rect 3597 411 3631 457
rect 3597 331 3631 377
rect 3597 251 3631 297
rect 3597 171 3631 217
rect 3597 91 3631 137
rect 3597 11 3631 57
rect 3597 -69 3631 -23
rect 3597 -149 3631 -103
rect -323 -229 -289 -183
rect -323 -309 -289 -263
rect -323 -389 -289 -343
rect -323 -469 -289 -423
rect -323 -549 -289 -503
rect -323 -629 -289 -583
rect 3597 -229 3631 -183
rect 3597 -309 3631 -263
rect 3597 -389 3631 -343
rect 3597 -469 3631 -423
rect 3597 -549 3631 -503
rect 3597 -629 3631 -583
rect -339 -663 -323 -629
rect -289 -663 -243 -629
rect -209 -663 -163 -629
rect -129 -663 -83 -629
rect -49 -663 -3 -629
rect 31 -663 77 -629
rect 111 -663 157 -629
rect 191 -663 237 -629
rect 271 -663 317 -629
rect 351 -663 397 -629
rect 431 -663 477 -629
rect 511 -663 557 -629
rect 591 -663 637 -629
rect 671 -663 717 -629
rect 751 -663 797 -629
rect 831 -663 877 -629
rect 911 -663 957 -629
rect 991 -663 1037 -629
rect 1071 -663 1117 -629
rect 1151 -663 1197 -629
rect 1231 -663 1277 -629
rect 1311 -663 1357 -629
rect 1391 -663 1437 -629
rect 1471 -663 1517 -629
rect 1551 -663 1597 -629
rect 1631 -663 1677 -629
rect 1711 -663 1757 -629
rect 1791 -663 1837 -629
rect 1871 -663 1917 -629
rect 1951 -663 1997 -629
rect 2031 -663 2077 -629
rect 2111 -663 2157 -629
rect 2191 -663 2237 -629
rect 2271 -663 2317 -629
rect 2351 -663 2397 -629
rect 2431 -663 2477 -629
rect 2511 -663 2557 -629
rect 2591 -663 2637 -629
rect 2671 -663 2717 -629
rect 2751 -663 2797 -629
rect 2831 -663 2877 -629
rect 2911 -663 2957 -629
rect 2991 -663 3037 -629
rect 3071 -663 3117 -629
rect 3151 -663 3197 -629
rect 3231 -663 3277 -629
rect 3311 -663 3357 -629
rect 3391 -663 3437 -629
rect 3471 -663 3517 -629
rect 3551 -663 3597 -629
rect 3631 -663 3647 -629
rect -323 -679 -289 -663
rect 3597 -679 3631 -663
<< viali >>
rect -323 1177 -289 1211
rect -243 1177 -209 1211
rect -163 1177 -129 1211
rect -83 1177 -49 1211
rect -3 1177 31 1211
rect 77 1177 111 1211
rect 157 1177 191 1211
rect 237 1177 271 1211
rect 317 1177 351 1211
rect 397 1177 431 1211
rect 477 1177 511 1211
rect 557 1177 591 1211
rect 637 1177 671 1211
rect 717 1177 751 1211
rect 797 1177 831 1211
rect 877 1177 911 1211
rect 957 1177 991 1211
rect 1037 1177 1071 1211
rect 1117 1177 1151 1211
rect 1197 1177 1231 1211
rect 1277 1177 1311 1211
rect 1357 1177 1391 1211
rect 1437 1177 1471 1211
rect 1517 1177 1551 1211
rect 1597 1177 1631 1211
rect 1677 1177 1711 1211
rect 1757 1177 1791 1211
rect 1837 1177 1871 1211
rect 1917 1177 1951 1211
rect 1997 1177 2031 1211
rect 2077 1177 2111 1211
rect 2157 1177 2191 1211
rect 2237 1177 2271 1211
rect 2317 1177 2351 1211
rect 2397 1177 2431 1211
rect 2477 1177 2511 1211
rect 2557 1177 2591 1211
rect 2637 1177 2671 1211
rect 2717 1177 2751 1211
rect 2797 1177 2831 1211
rect 2877 1177 2911 1211
rect 2957 1177 2991 1211
rect 3037 1177 3071 1211
rect 3117 1177 3151 1211
rect 3197 1177 3231 1211
rect 3277 1177 3311 1211
rect 3357 1177 3391 1211
rect 3437 1177 3471 1211
rect 3517 1177 3551 1211
rect 3597 1177 3631 1211
rect -323 1097 -289 1131
rect -323 1017 -289 1051
rect -323 937 -289 971
rect -323 857 -289 891
rect -323 777 -289 811
rect -323 697 -289 731
rect -323 617 -289 651
rect 3597 1097 3631 1131
rect 3597 1017 3631 1051
rect 3597 937 3631 971
rect 3597 857 3631 891
rect 3597 777 3631 811
rect 3597 697 3631 731
rect -323 537 -289 571
rect -323 457 -289 491
rect -323 377 -289 411
rect -323 297 -289 331
rect -323 217 -289 251
rect -323 137 -289 171
rect -323 57 -289 91
rect -323 -23 -289 11
rect -323 -103 -289 -69
rect -323 -183 -289 -149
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
rect 3597 617 3631 651
rect 3597 537 3631 571
rect 3597 457 3631 491
rect 3597 377 3631 411
rect 3597 297 3631 331
rect 3597 217 3631 251
rect 3597 137 3631 171
rect 3597 57 3631 91
rect 3597 -23 3631 11
rect 3597 -103 3631 -69
rect -323 -263 -289 -229
rect -323 -343 -289 -309
rect -323 -423 -289 -389
rect -323 -503 -289 -469
rect -323 -583 -289 -549
rect 3597 -183 3631 -149
rect 3597 -263 3631 -229
rect 3597 -343 3631 -309
rect 3597 -423 3631 -389
rect 3597 -503 3631 -469
rect 3597 -583 3631 -549
rect -323 -663 -289 -629
rect -243 -663 -209 -629
rect -163 -663 -129 -629
rect -83 -663 -49 -629
rect -3 -663 31 -629
rect 77 -663 111 -629
rect 157 -663 191 -629
rect 237 -663 271 -629
rect 317 -663 351 -629
rect 397 -663 431 -629
rect 477 -663 511 -629
rect 557 -663 591 -629
rect 637 -663 671 -629
rect 717 -663 751 -629
rect 797 -663 831 -629
rect 877 -663 911 -629
rect 957 -663 991 -629
rect 1037 -663 1071 -629
rect 1117 -663 1151 -629
rect 1197 -663 1231 -629
rect 1277 -663 1311 -629
rect 1357 -663 1391 -629
rect 1437 -663 1471 -629
rect 1517 -663 1551 -629
rect 1597 -663 1631 -629
rect 1677 -663 1711 -629
rect 1757 -663 1791 -629
rect 1837 -663 1871 -629
rect 1917 -663 1951 -629
rect 1997 -663 2031 -629
rect 2077 -663 2111 -629
rect 2157 -663 2191 -629
rect 2237 -663 2271 -629
rect 2317 -663 2351 -629
rect 2397 -663 2431 -629
rect 2477 -663 2511 -629
rect 2557 -663 2591 -629
rect 2637 -663 2671 -629
rect 2717 -663 2751 -629
rect 2797 -663 2831 -629
rect 2877 -663 2911 -629
rect 2957 -663 2991 -629
rect 3037 -663 3071 -629
rect 3117 -663 3151 -629
rect 3197 -663 3231 -629
rect 3277 -663 3311 -629
rect 3357 -663 3391 -629
rect 3437 -663 3471 -629
rect 3517 -663 3551 -629
rect 3597 -663 3631 -629
<< metal1 >>
rect -329 1217 -283 1223
rect 3591 1217 3637 1223
rect -335 1211 3643 1217
rect -335 1177 -323 1211
rect -289 1177 -243 1211
rect -209 1177 -163 1211
rect -129 1177 -83 1211
rect -49 1177 -3 1211
rect 31 1177 77 1211
rect 111 1177 157 1211
rect 191 1177 237 1211
rect 271 1177 317 1211
rect 351 1177 397 1211
rect 431 1177 477 1211
rect 511 1177 557 1211
rect 591 1177 637 1211
rect 671 1177 717 1211
rect 751 1177 797 1211
rect 831 1177 877 1211
rect 911 1177 957 1211
rect 991 1177 1037 1211
rect 1071 1177 1117 1211
rect 1151 1177 1197 1211
rect 1231 1177 1277 1211
rect 1311 1177 1357 1211
rect 1391 1177 1437 1211
rect 1471 1177 1517 1211
rect 1551 1177 1597 1211
rect 1631 1177 1677 1211
rect 1711 1177 1757 1211
rect 1791 1177 1837 1211
rect 1871 1177 1917 1211
rect 1951 1177 1997 1211
rect 2031 1177 2077 1211
rect 2111 1177 2157 1211
rect 2191 1177 2237 1211
rect 2271 1177 2317 1211
rect 2351 1177 2397 1211
rect 2431 1177 2477 1211
rect 2511 1177 2557 1211
rect 2591 1177 2637 1211
rect 2671 1177 2717 1211
rect 2751 1177 2797 1211
rect 2831 1177 2877 1211
rect 2911 1177 2957 1211
rect 2991 1177 3037 1211
rect 3071 1177 3117 1211
rect 3151 1177 3197 1211
rect 3231 1177 3277 1211
rect 3311 1177 3357 1211
rect 3391 1177 3437 1211
rect 3471 1177 3517 1211
rect 3551 1177 3597 1211
rect 3631 1177 3643 1211
rect -335 1171 3643 1177
rect -329 1131 -283 1171
rect -329 1097 -323 1131
rect -289 1097 -283 1131
rect -329 1051 -283 1097
rect -329 1017 -323 1051
rect -289 1017 -283 1051
rect -329 971 -283 1017
rect -329 937 -323 971
rect -289 937 -283 971
rect -329 891 -283 937
rect -329 857 -323 891
rect -289 857 -283 891
rect -329 811 -283 857
rect -329 777 -323 811
rect -289 777 -283 811
rect -329 731 -283 777
rect -329 697 -323 731
rect -289 697 -283 731
rect -329 651 -283 697
rect -329 617 -323 651
rect -289 617 -283 651
rect -329 571 -283 617
rect -329 537 -323 571
rect -289 537 -283 571
rect -329 491 -283 537
rect -329 457 -323 491
rect -289 457 -283 491
rect -329 411 -283 457
rect -329 377 -323 411
rect -289 377 -283 411
rect -329 331 -283 377
rect -329 297 -323 331
rect -289 297 -283 331
rect -329 251 -283 297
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
rect -329 217 -323 251
rect -289 217 -283 251
rect -329 171 -283 217
rect -128 264 -119 271
rect -85 271 -79 437
rect 161 425 207 437
rect -85 264 -76 271
rect -128 205 -119 212
rect -329 137 -323 171
rect -289 137 -283 171
rect -329 91 -283 137
rect -329 57 -323 91
rect -289 57 -283 91
rect -329 11 -283 57
rect -329 -23 -323 11
rect -289 -23 -283 11
rect -329 -69 -283 -23
rect -329 -103 -323 -69
rect -289 -103 -283 -69
rect -329 -149 -283 -103
rect -329 -183 -323 -149
rect -289 -183 -283 -149
rect -329 -229 -283 -183
rect -329 -263 -323 -229
rect -289 -263 -283 -229
rect -329 -309 -283 -263
rect -329 -343 -323 -309
rect -289 -343 -283 -309
rect -329 -389 -283 -343
rect -329 -423 -323 -389
rect -289 -423 -283 -389
rect -329 -469 -283 -423
rect -329 -503 -323 -469
rect -289 -503 -283 -469
rect -329 -549 -283 -503
rect -329 -583 -323 -549
rect -289 -583 -283 -549
rect -329 -623 -283 -583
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
rect 3591 1131 3637 1171
rect 3591 1097 3597 1131
rect 3631 1097 3637 1131
rect 3591 1051 3637 1097
rect 3591 1017 3597 1051
rect 3631 1017 3637 1051
rect 3591 971 3637 1017
rect 3591 937 3597 971
rect 3631 937 3637 971
rect 3591 891 3637 937
rect 3591 857 3597 891
rect 3631 857 3637 891
rect 3591 811 3637 857
rect 3591 777 3597 811
rect 3631 777 3637 811
rect 3591 731 3637 777
rect 3591 697 3597 731
rect 3631 697 3637 731
rect 3591 651 3637 697
rect 3591 617 3597 651
rect 3631 617 3637 651
rect 3591 571 3637 617
rect 3591 537 3597 571
rect 3631 537 3637 571
rect 3591 491 3637 537
rect 3591 457 3597 491
rect 3631 457 3637 491
rect 3591 411 3637 457
rect 3591 377 3597 411
rect 3631 377 3637 411
rect 3591 331 3637 377
rect 3591 297 3597 331
rect 3631 297 3637 331
rect 3451 264 3460 271
rect 3408 205 3417 212
rect 2966 -6 3018 0
rect 2966 -64 3018 -58
rect 3125 -136 3171 49
rect 3411 37 3417 205
rect 3451 205 3460 212
rect 3591 251 3637 297
rect 3591 217 3597 251
rect 3631 217 3637 251
rect 3451 37 3457 205
rect 0 -204 3332 -136
rect 3411 -623 3457 37
rect 3591 171 3637 217
rect 3591 137 3597 171
rect 3631 137 3637 171
rect 3591 91 3637 137
rect 3591 57 3597 91
rect 3631 57 3637 91
rect 3591 11 3637 57
rect 3591 -23 3597 11
rect 3631 -23 3637 11
rect 3591 -69 3637 -23
rect 3591 -103 3597 -69
rect 3631 -103 3637 -69
rect 3591 -149 3637 -103
rect 3591 -183 3597 -149
rect 3631 -183 3637 -149
rect 3591 -229 3637 -183
rect 3591 -263 3597 -229
rect 3631 -263 3637 -229
rect 3591 -309 3637 -263
rect 3591 -343 3597 -309
rect 3631 -343 3637 -309
rect 3591 -389 3637 -343
rect 3591 -423 3597 -389
rect 3631 -423 3637 -389
rect 3591 -469 3637 -423
rect 3591 -503 3597 -469
rect 3631 -503 3637 -469
rect 3591 -549 3637 -503
rect 3591 -583 3597 -549
rect 3631 -583 3637 -549
rect 3591 -623 3637 -583
rect -335 -629 3643 -623
rect -335 -663 -323 -629
rect -289 -663 -243 -629
rect -209 -663 -163 -629
rect -129 -663 -83 -629
rect -49 -663 -3 -629
rect 31 -663 77 -629
rect 111 -663 157 -629
rect 191 -663 237 -629
rect 271 -663 317 -629
rect 351 -663 397 -629
rect 431 -663 477 -629
rect 511 -663 557 -629
rect 591 -663 637 -629
rect 671 -663 717 -629
rect 751 -663 797 -629
rect 831 -663 877 -629
rect 911 -663 957 -629
rect 991 -663 1037 -629
rect 1071 -663 1117 -629
rect 1151 -663 1197 -629
rect 1231 -663 1277 -629
rect 1311 -663 1357 -629
rect 1391 -663 1437 -629
rect 1471 -663 1517 -629
rect 1551 -663 1597 -629
rect 1631 -663 1677 -629
rect 1711 -663 1757 -629
rect 1791 -663 1837 -629
rect 1871 -663 1917 -629
rect 1951 -663 1997 -629
rect 2031 -663 2077 -629
rect 2111 -663 2157 -629
rect 2191 -663 2237 -629
rect 2271 -663 2317 -629
rect 2351 -663 2397 -629
rect 2431 -663 2477 -629
rect 2511 -663 2557 -629
rect 2591 -663 2637 -629
rect 2671 -663 2717 -629
rect 2751 -663 2797 -629
rect 2831 -663 2877 -629
rect 2911 -663 2957 -629
rect 2991 -663 3037 -629
rect 3071 -663 3117 -629
rect 3151 -663 3197 -629
rect 3231 -663 3277 -629
rect 3311 -663 3357 -629
rect 3391 -663 3437 -629
rect 3471 -663 3517 -629
rect 3551 -663 3597 -629
rect 3631 -663 3643 -629
rect -335 -669 3643 -663
rect -329 -675 -283 -669
rect 3591 -675 3637 -669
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
rlabel metal1 1584 -660 1612 -632 0 b
port 6 nsew
<< end >>
