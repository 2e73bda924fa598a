magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 56 1057 156 1457
rect 212 1057 312 1457
rect 368 1057 468 1457
rect 524 1057 624 1457
rect 940 1057 1040 1457
rect 1096 1057 1196 1457
rect 1252 1057 1352 1457
rect 1408 1057 1508 1457
rect 1564 1057 1664 1457
rect 1720 1057 1820 1457
rect 1876 1057 1976 1457
rect 2032 1057 2132 1457
rect 2188 1057 2288 1457
rect 2344 1057 2444 1457
rect 56 37 156 437
rect 212 37 312 437
rect 368 37 468 437
rect 524 37 624 437
rect 940 37 1040 437
rect 1096 37 1196 437
rect 1252 37 1352 437
rect 1408 37 1508 437
rect 1564 37 1664 437
rect 1720 37 1820 437
rect 1876 37 1976 437
rect 2032 37 2132 437
rect 2188 37 2288 437
rect 2344 37 2444 437
<< ndiff >>
rect 0 1445 56 1457
rect 0 1069 11 1445
rect 45 1069 56 1445
rect 0 1057 56 1069
rect 156 1445 212 1457
rect 156 1069 167 1445
rect 201 1069 212 1445
rect 156 1057 212 1069
rect 312 1445 368 1457
rect 312 1069 323 1445
rect 357 1069 368 1445
rect 312 1057 368 1069
rect 468 1445 524 1457
rect 468 1069 479 1445
rect 513 1069 524 1445
rect 468 1057 524 1069
rect 624 1445 680 1457
rect 624 1069 635 1445
rect 669 1069 680 1445
rect 624 1057 680 1069
rect 884 1445 940 1457
rect 884 1069 895 1445
rect 929 1069 940 1445
rect 884 1057 940 1069
rect 1040 1445 1096 1457
rect 1040 1069 1051 1445
rect 1085 1069 1096 1445
rect 1040 1057 1096 1069
rect 1196 1445 1252 1457
rect 1196 1069 1207 1445
rect 1241 1069 1252 1445
rect 1196 1057 1252 1069
rect 1352 1445 1408 1457
rect 1352 1069 1363 1445
rect 1397 1069 1408 1445
rect 1352 1057 1408 1069
rect 1508 1445 1564 1457
rect 1508 1069 1519 1445
rect 1553 1069 1564 1445
rect 1508 1057 1564 1069
rect 1664 1445 1720 1457
rect 1664 1069 1675 1445
rect 1709 1069 1720 1445
rect 1664 1057 1720 1069
rect 1820 1445 1876 1457
rect 1820 1069 1831 1445
rect 1865 1069 1876 1445
rect 1820 1057 1876 1069
rect 1976 1445 2032 1457
rect 1976 1069 1987 1445
rect 2021 1069 2032 1445
rect 1976 1057 2032 1069
rect 2132 1445 2188 1457
rect 2132 1069 2143 1445
rect 2177 1069 2188 1445
rect 2132 1057 2188 1069
rect 2288 1445 2344 1457
rect 2288 1069 2299 1445
rect 2333 1069 2344 1445
rect 2288 1057 2344 1069
rect 2444 1445 2500 1457
rect 2444 1069 2455 1445
rect 2489 1069 2500 1445
rect 2444 1057 2500 1069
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
rect 1664 425 1720 437
rect 1664 49 1675 425
rect 1709 49 1720 425
rect 1664 37 1720 49
rect 1820 425 1876 437
rect 1820 49 1831 425
rect 1865 49 1876 425
rect 1820 37 1876 49
rect 1976 425 2032 437
rect 1976 49 1987 425
rect 2021 49 2032 425
rect 1976 37 2032 49
rect 2132 425 2188 437
rect 2132 49 2143 425
rect 2177 49 2188 425
rect 2132 37 2188 49
rect 2288 425 2344 437
rect 2288 49 2299 425
rect 2333 49 2344 425
rect 2288 37 2344 49
rect 2444 425 2500 437
rect 2444 49 2455 425
rect 2489 49 2500 425
rect 2444 37 2500 49
<< ndiffc >>
rect 11 1069 45 1445
rect 167 1069 201 1445
rect 323 1069 357 1445
rect 479 1069 513 1445
rect 635 1069 669 1445
rect 895 1069 929 1445
rect 1051 1069 1085 1445
rect 1207 1069 1241 1445
rect 1363 1069 1397 1445
rect 1519 1069 1553 1445
rect 1675 1069 1709 1445
rect 1831 1069 1865 1445
rect 1987 1069 2021 1445
rect 2143 1069 2177 1445
rect 2299 1069 2333 1445
rect 2455 1069 2489 1445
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
rect 1675 49 1709 425
rect 1831 49 1865 425
rect 1987 49 2021 425
rect 2143 49 2177 425
rect 2299 49 2333 425
rect 2455 49 2489 425
<< psubdiff >>
rect -279 2111 2843 2135
rect -279 2077 -255 2111
rect -221 2077 -175 2111
rect -141 2077 -95 2111
rect -61 2077 -15 2111
rect 19 2077 65 2111
rect 99 2077 145 2111
rect 179 2077 225 2111
rect 259 2077 305 2111
rect 339 2077 385 2111
rect 419 2077 465 2111
rect 499 2077 545 2111
rect 579 2077 625 2111
rect 659 2077 705 2111
rect 739 2077 785 2111
rect 819 2077 865 2111
rect 899 2077 945 2111
rect 979 2077 1025 2111
rect 1059 2077 1105 2111
rect 1139 2077 1185 2111
rect 1219 2077 1265 2111
rect 1299 2077 1345 2111
rect 1379 2077 1425 2111
rect 1459 2077 1505 2111
rect 1539 2077 1585 2111
rect 1619 2077 1665 2111
rect 1699 2077 1745 2111
rect 1779 2077 1825 2111
rect 1859 2077 1905 2111
rect 1939 2077 1985 2111
rect 2019 2077 2065 2111
rect 2099 2077 2145 2111
rect 2179 2077 2225 2111
rect 2259 2077 2305 2111
rect 2339 2077 2385 2111
rect 2419 2077 2465 2111
rect 2499 2077 2545 2111
rect 2579 2077 2625 2111
rect 2659 2077 2705 2111
rect 2739 2077 2785 2111
rect 2819 2077 2843 2111
rect -279 2053 2843 2077
rect -279 2031 -197 2053
rect -279 1997 -255 2031
rect -221 1997 -197 2031
rect -279 1951 -197 1997
rect -279 1917 -255 1951
rect -221 1917 -197 1951
rect -279 1871 -197 1917
rect -279 1837 -255 1871
rect -221 1837 -197 1871
rect -279 1791 -197 1837
rect -279 1757 -255 1791
rect -221 1757 -197 1791
rect -279 1711 -197 1757
rect -279 1677 -255 1711
rect -221 1677 -197 1711
rect -279 1631 -197 1677
rect 2761 2031 2843 2053
rect 2761 1997 2785 2031
rect 2819 1997 2843 2031
rect 2761 1951 2843 1997
rect 2761 1917 2785 1951
rect 2819 1917 2843 1951
rect 2761 1871 2843 1917
rect 2761 1837 2785 1871
rect 2819 1837 2843 1871
rect 2761 1791 2843 1837
rect 2761 1757 2785 1791
rect 2819 1757 2843 1791
rect 2761 1711 2843 1757
rect 2761 1677 2785 1711
rect 2819 1677 2843 1711
rect -279 1597 -255 1631
rect -221 1597 -197 1631
rect -279 1551 -197 1597
rect -279 1517 -255 1551
rect -221 1517 -197 1551
rect -279 1471 -197 1517
rect -279 1437 -255 1471
rect -221 1437 -197 1471
rect -279 1391 -197 1437
rect -279 1357 -255 1391
rect -221 1357 -197 1391
rect -279 1311 -197 1357
rect -279 1277 -255 1311
rect -221 1277 -197 1311
rect -279 1231 -197 1277
rect -279 1197 -255 1231
rect -221 1197 -197 1231
rect -279 1151 -197 1197
rect -279 1117 -255 1151
rect -221 1117 -197 1151
rect -279 1071 -197 1117
rect -279 1037 -255 1071
rect -221 1037 -197 1071
rect -279 991 -197 1037
rect -127 1457 -77 1481
rect 757 1457 807 1481
rect 2761 1631 2843 1677
rect 2761 1597 2785 1631
rect 2819 1597 2843 1631
rect 2761 1551 2843 1597
rect 2761 1517 2785 1551
rect 2819 1517 2843 1551
rect 2593 1457 2643 1481
rect -127 1057 -119 1457
rect -85 1057 -77 1457
rect 757 1057 765 1457
rect 799 1057 807 1457
rect 2593 1057 2601 1457
rect 2635 1057 2643 1457
rect -127 1033 -77 1057
rect -279 957 -255 991
rect -221 957 -197 991
rect -279 911 -197 957
rect -279 877 -255 911
rect -221 877 -197 911
rect -279 831 -197 877
rect 757 1033 807 1057
rect 2593 1033 2643 1057
rect 2761 1471 2843 1517
rect 2761 1437 2785 1471
rect 2819 1437 2843 1471
rect 2761 1391 2843 1437
rect 2761 1357 2785 1391
rect 2819 1357 2843 1391
rect 2761 1311 2843 1357
rect 2761 1277 2785 1311
rect 2819 1277 2843 1311
rect 2761 1231 2843 1277
rect 2761 1197 2785 1231
rect 2819 1197 2843 1231
rect 2761 1151 2843 1197
rect 2761 1117 2785 1151
rect 2819 1117 2843 1151
rect 2761 1071 2843 1117
rect 2761 1037 2785 1071
rect 2819 1037 2843 1071
rect 2761 991 2843 1037
rect 2761 957 2785 991
rect 2819 957 2843 991
rect 2761 911 2843 957
rect 2761 877 2785 911
rect 2819 877 2843 911
rect -279 797 -255 831
rect -221 797 -197 831
rect -279 751 -197 797
rect -279 717 -255 751
rect -221 717 -197 751
rect -279 671 -197 717
rect -279 637 -255 671
rect -221 637 -197 671
rect 2761 831 2843 877
rect 2761 797 2785 831
rect 2819 797 2843 831
rect 2761 751 2843 797
rect 2761 717 2785 751
rect 2819 717 2843 751
rect 2761 671 2843 717
rect -279 591 -197 637
rect -279 557 -255 591
rect -221 557 -197 591
rect -279 511 -197 557
rect -279 477 -255 511
rect -221 477 -197 511
rect -279 431 -197 477
rect -279 397 -255 431
rect -221 397 -197 431
rect -279 351 -197 397
rect -279 317 -255 351
rect -221 317 -197 351
rect -279 271 -197 317
rect -279 237 -255 271
rect -221 237 -197 271
rect -279 191 -197 237
rect -279 157 -255 191
rect -221 157 -197 191
rect -279 111 -197 157
rect -279 77 -255 111
rect -221 77 -197 111
rect -279 31 -197 77
rect -279 -3 -255 31
rect -221 -3 -197 31
rect -127 437 -77 461
rect 757 437 807 461
rect 2761 637 2785 671
rect 2819 637 2843 671
rect 2761 591 2843 637
rect 2761 557 2785 591
rect 2819 557 2843 591
rect 2761 511 2843 557
rect 2761 477 2785 511
rect 2819 477 2843 511
rect 2593 437 2643 461
rect -127 37 -119 437
rect -85 37 -77 437
rect 757 37 765 437
rect 799 37 807 437
rect 2593 37 2601 437
rect 2635 37 2643 437
rect -127 13 -77 37
rect -279 -49 -197 -3
rect -279 -83 -255 -49
rect -221 -83 -197 -49
rect -279 -129 -197 -83
rect -279 -163 -255 -129
rect -221 -163 -197 -129
rect -279 -209 -197 -163
rect 757 13 807 37
rect 2593 13 2643 37
rect 2761 431 2843 477
rect 2761 397 2785 431
rect 2819 397 2843 431
rect 2761 351 2843 397
rect 2761 317 2785 351
rect 2819 317 2843 351
rect 2761 271 2843 317
rect 2761 237 2785 271
rect 2819 237 2843 271
rect 2761 191 2843 237
rect 2761 157 2785 191
rect 2819 157 2843 191
rect 2761 111 2843 157
rect 2761 77 2785 111
rect 2819 77 2843 111
rect 2761 31 2843 77
rect 2761 -3 2785 31
rect 2819 -3 2843 31
rect 2761 -49 2843 -3
rect 2761 -83 2785 -49
rect 2819 -83 2843 -49
rect 2761 -129 2843 -83
rect 2761 -163 2785 -129
rect 2819 -163 2843 -129
rect -279 -243 -255 -209
rect -221 -243 -197 -209
rect -279 -265 -197 -243
rect 2761 -209 2843 -163
rect 2761 -243 2785 -209
rect 2819 -243 2843 -209
rect 2761 -265 2843 -243
rect -279 -289 2843 -265
rect -279 -323 -255 -289
rect -221 -323 -175 -289
rect -141 -323 -95 -289
rect -61 -323 -15 -289
rect 19 -323 65 -289
rect 99 -323 145 -289
rect 179 -323 225 -289
rect 259 -323 305 -289
rect 339 -323 385 -289
rect 419 -323 465 -289
rect 499 -323 545 -289
rect 579 -323 625 -289
rect 659 -323 705 -289
rect 739 -323 785 -289
rect 819 -323 865 -289
rect 899 -323 945 -289
rect 979 -323 1025 -289
rect 1059 -323 1105 -289
rect 1139 -323 1185 -289
rect 1219 -323 1265 -289
rect 1299 -323 1345 -289
rect 1379 -323 1425 -289
rect 1459 -323 1505 -289
rect 1539 -323 1585 -289
rect 1619 -323 1665 -289
rect 1699 -323 1745 -289
rect 1779 -323 1825 -289
rect 1859 -323 1905 -289
rect 1939 -323 1985 -289
rect 2019 -323 2065 -289
rect 2099 -323 2145 -289
rect 2179 -323 2225 -289
rect 2259 -323 2305 -289
rect 2339 -323 2385 -289
rect 2419 -323 2465 -289
rect 2499 -323 2545 -289
rect 2579 -323 2625 -289
rect 2659 -323 2705 -289
rect 2739 -323 2785 -289
rect 2819 -323 2843 -289
rect -279 -347 2843 -323
<< psubdiffcont >>
rect -255 2077 -221 2111
rect -175 2077 -141 2111
rect -95 2077 -61 2111
rect -15 2077 19 2111
rect 65 2077 99 2111
rect 145 2077 179 2111
rect 225 2077 259 2111
rect 305 2077 339 2111
rect 385 2077 419 2111
rect 465 2077 499 2111
rect 545 2077 579 2111
rect 625 2077 659 2111
rect 705 2077 739 2111
rect 785 2077 819 2111
rect 865 2077 899 2111
rect 945 2077 979 2111
rect 1025 2077 1059 2111
rect 1105 2077 1139 2111
rect 1185 2077 1219 2111
rect 1265 2077 1299 2111
rect 1345 2077 1379 2111
rect 1425 2077 1459 2111
rect 1505 2077 1539 2111
rect 1585 2077 1619 2111
rect 1665 2077 1699 2111
rect 1745 2077 1779 2111
rect 1825 2077 1859 2111
rect 1905 2077 1939 2111
rect 1985 2077 2019 2111
rect 2065 2077 2099 2111
rect 2145 2077 2179 2111
rect 2225 2077 2259 2111
rect 2305 2077 2339 2111
rect 2385 2077 2419 2111
rect 2465 2077 2499 2111
rect 2545 2077 2579 2111
rect 2625 2077 2659 2111
rect 2705 2077 2739 2111
rect 2785 2077 2819 2111
rect -255 1997 -221 2031
rect -255 1917 -221 1951
rect -255 1837 -221 1871
rect -255 1757 -221 1791
rect -255 1677 -221 1711
rect 2785 1997 2819 2031
rect 2785 1917 2819 1951
rect 2785 1837 2819 1871
rect 2785 1757 2819 1791
rect 2785 1677 2819 1711
rect -255 1597 -221 1631
rect -255 1517 -221 1551
rect -255 1437 -221 1471
rect -255 1357 -221 1391
rect -255 1277 -221 1311
rect -255 1197 -221 1231
rect -255 1117 -221 1151
rect -255 1037 -221 1071
rect 2785 1597 2819 1631
rect 2785 1517 2819 1551
rect -119 1057 -85 1457
rect 765 1057 799 1457
rect 2601 1057 2635 1457
rect -255 957 -221 991
rect -255 877 -221 911
rect 2785 1437 2819 1471
rect 2785 1357 2819 1391
rect 2785 1277 2819 1311
rect 2785 1197 2819 1231
rect 2785 1117 2819 1151
rect 2785 1037 2819 1071
rect 2785 957 2819 991
rect 2785 877 2819 911
rect -255 797 -221 831
rect -255 717 -221 751
rect -255 637 -221 671
rect 2785 797 2819 831
rect 2785 717 2819 751
rect -255 557 -221 591
rect -255 477 -221 511
rect -255 397 -221 431
rect -255 317 -221 351
rect -255 237 -221 271
rect -255 157 -221 191
rect -255 77 -221 111
rect -255 -3 -221 31
rect 2785 637 2819 671
rect 2785 557 2819 591
rect 2785 477 2819 511
rect -119 37 -85 437
rect 765 37 799 437
rect 2601 37 2635 437
rect -255 -83 -221 -49
rect -255 -163 -221 -129
rect 2785 397 2819 431
rect 2785 317 2819 351
rect 2785 237 2819 271
rect 2785 157 2819 191
rect 2785 77 2819 111
rect 2785 -3 2819 31
rect 2785 -83 2819 -49
rect 2785 -163 2819 -129
rect -255 -243 -221 -209
rect 2785 -243 2819 -209
rect -255 -323 -221 -289
rect -175 -323 -141 -289
rect -95 -323 -61 -289
rect -15 -323 19 -289
rect 65 -323 99 -289
rect 145 -323 179 -289
rect 225 -323 259 -289
rect 305 -323 339 -289
rect 385 -323 419 -289
rect 465 -323 499 -289
rect 545 -323 579 -289
rect 625 -323 659 -289
rect 705 -323 739 -289
rect 785 -323 819 -289
rect 865 -323 899 -289
rect 945 -323 979 -289
rect 1025 -323 1059 -289
rect 1105 -323 1139 -289
rect 1185 -323 1219 -289
rect 1265 -323 1299 -289
rect 1345 -323 1379 -289
rect 1425 -323 1459 -289
rect 1505 -323 1539 -289
rect 1585 -323 1619 -289
rect 1665 -323 1699 -289
rect 1745 -323 1779 -289
rect 1825 -323 1859 -289
rect 1905 -323 1939 -289
rect 1985 -323 2019 -289
rect 2065 -323 2099 -289
rect 2145 -323 2179 -289
rect 2225 -323 2259 -289
rect 2305 -323 2339 -289
rect 2385 -323 2419 -289
rect 2465 -323 2499 -289
rect 2545 -323 2579 -289
rect 2625 -323 2659 -289
rect 2705 -323 2739 -289
rect 2785 -323 2819 -289
<< poly >>
rect 56 1651 156 1667
rect 56 1617 66 1651
rect 146 1617 156 1651
rect 56 1457 156 1617
rect 524 1651 624 1667
rect 524 1617 534 1651
rect 614 1617 624 1651
rect 212 1543 468 1559
rect 212 1509 222 1543
rect 458 1509 468 1543
rect 212 1483 468 1509
rect 212 1457 312 1483
rect 368 1457 468 1483
rect 524 1457 624 1617
rect 940 1651 1040 1667
rect 940 1617 950 1651
rect 1030 1617 1040 1651
rect 940 1457 1040 1617
rect 2344 1651 2444 1667
rect 2344 1617 2354 1651
rect 2434 1617 2444 1651
rect 1096 1543 2288 1559
rect 1096 1509 1106 1543
rect 2278 1509 2288 1543
rect 1096 1483 2288 1509
rect 1096 1457 1196 1483
rect 1252 1457 1352 1483
rect 1408 1457 1508 1483
rect 1564 1457 1664 1483
rect 1720 1457 1820 1483
rect 1876 1457 1976 1483
rect 2032 1457 2132 1483
rect 2188 1457 2288 1483
rect 2344 1457 2444 1617
rect 56 897 156 1057
rect 212 1031 312 1057
rect 368 1031 468 1057
rect 212 1005 468 1031
rect 212 971 222 1005
rect 458 971 468 1005
rect 212 955 468 971
rect 56 863 66 897
rect 146 863 156 897
rect 56 847 156 863
rect 524 897 624 1057
rect 524 863 534 897
rect 614 863 624 897
rect 524 847 624 863
rect 940 897 1040 1057
rect 1096 1031 1196 1057
rect 1252 1031 1352 1057
rect 1408 1031 1508 1057
rect 1564 1031 1664 1057
rect 1720 1031 1820 1057
rect 1876 1031 1976 1057
rect 2032 1031 2132 1057
rect 2188 1031 2288 1057
rect 1096 1005 2288 1031
rect 1096 971 1106 1005
rect 2278 971 2288 1005
rect 1096 955 2288 971
rect 940 863 950 897
rect 1030 863 1040 897
rect 940 847 1040 863
rect 2344 897 2444 1057
rect 2344 863 2354 897
rect 2434 863 2444 897
rect 2344 847 2444 863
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
rect 2344 631 2444 647
rect 2344 597 2354 631
rect 2434 597 2444 631
rect 1096 523 2288 539
rect 1096 489 1106 523
rect 2278 489 2288 523
rect 1096 463 2288 489
rect 1096 437 1196 463
rect 1252 437 1352 463
rect 1408 437 1508 463
rect 1564 437 1664 463
rect 1720 437 1820 463
rect 1876 437 1976 463
rect 2032 437 2132 463
rect 2188 437 2288 463
rect 2344 437 2444 597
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
rect 1408 11 1508 37
rect 1564 11 1664 37
rect 1720 11 1820 37
rect 1876 11 1976 37
rect 2032 11 2132 37
rect 2188 11 2288 37
rect 1096 -15 2288 11
rect 1096 -49 1106 -15
rect 2278 -49 2288 -15
rect 1096 -65 2288 -49
rect 940 -157 950 -123
rect 1030 -157 1040 -123
rect 940 -173 1040 -157
rect 2344 -123 2444 37
rect 2344 -157 2354 -123
rect 2434 -157 2444 -123
rect 2344 -173 2444 -157
<< polycont >>
rect 66 1617 146 1651
rect 534 1617 614 1651
rect 222 1509 458 1543
rect 950 1617 1030 1651
rect 2354 1617 2434 1651
rect 1106 1509 2278 1543
rect 222 971 458 1005
rect 66 863 146 897
rect 534 863 614 897
rect 1106 971 2278 1005
rect 950 863 1030 897
rect 2354 863 2434 897
rect 66 597 146 631
rect 534 597 614 631
rect 222 489 458 523
rect 950 597 1030 631
rect 2354 597 2434 631
rect 1106 489 2278 523
rect 222 -49 458 -15
rect 66 -157 146 -123
rect 534 -157 614 -123
rect 1106 -49 2278 -15
rect 950 -157 1030 -123
rect 2354 -157 2434 -123
<< locali >>
rect -255 2111 -221 2127
rect 2785 2111 2819 2127
rect -271 2077 -255 2111
rect -221 2077 -175 2111
rect -141 2077 -95 2111
rect -61 2077 -15 2111
rect 19 2077 65 2111
rect 99 2077 145 2111
rect 179 2077 225 2111
rect 259 2077 305 2111
rect 339 2077 385 2111
rect 419 2077 465 2111
rect 499 2077 545 2111
rect 579 2077 625 2111
rect 659 2077 705 2111
rect 739 2077 785 2111
rect 819 2077 865 2111
rect 899 2077 945 2111
rect 979 2077 1025 2111
rect 1059 2077 1105 2111
rect 1139 2077 1185 2111
rect 1219 2077 1265 2111
rect 1299 2077 1345 2111
rect 1379 2077 1425 2111
rect 1459 2077 1505 2111
rect 1539 2077 1585 2111
rect 1619 2077 1665 2111
rect 1699 2077 1745 2111
rect 1779 2077 1825 2111
rect 1859 2077 1905 2111
rect 1939 2077 1985 2111
rect 2019 2077 2065 2111
rect 2099 2077 2145 2111
rect 2179 2077 2225 2111
rect 2259 2077 2305 2111
rect 2339 2077 2385 2111
rect 2419 2077 2465 2111
rect 2499 2077 2545 2111
rect 2579 2077 2625 2111
rect 2659 2077 2705 2111
rect 2739 2077 2785 2111
rect 2819 2077 2835 2111
rect -255 2031 -221 2077
rect -255 1951 -221 1997
rect -255 1871 -221 1917
rect -255 1791 -221 1837
rect -255 1711 -221 1757
rect -255 1631 -221 1677
rect 2785 2031 2819 2077
rect 2785 1951 2819 1997
rect 2785 1871 2819 1917
rect 2785 1791 2819 1837
rect 2785 1711 2819 1757
rect -255 1551 -221 1597
rect -255 1471 -221 1517
rect -255 1391 -221 1437
rect -255 1311 -221 1357
rect -255 1231 -221 1277
rect -255 1151 -221 1197
rect -255 1071 -221 1117
rect -255 991 -221 1037
rect -255 911 -221 957
rect -255 831 -221 877
rect -119 1651 156 1667
rect -119 1617 66 1651
rect 146 1617 156 1651
rect -119 1601 156 1617
rect 524 1651 1040 1667
rect 524 1617 534 1651
rect 614 1617 950 1651
rect 1030 1617 1040 1651
rect 524 1601 1040 1617
rect 2344 1651 2635 1667
rect 2344 1617 2354 1651
rect 2434 1617 2635 1651
rect 2344 1601 2635 1617
rect -119 1457 -85 1601
rect -119 913 -85 1057
rect 11 1445 45 1601
rect 201 1509 222 1543
rect 458 1509 479 1543
rect 11 913 45 1069
rect 167 1445 201 1461
rect 167 1053 201 1069
rect 323 1445 357 1461
rect 323 1053 357 1069
rect 479 1445 513 1461
rect 479 1053 513 1069
rect 635 1445 669 1601
rect 167 971 222 1005
rect 458 971 513 1005
rect 635 913 669 1069
rect 765 1457 799 1601
rect 765 913 799 1057
rect 895 1445 929 1601
rect 1085 1509 1106 1543
rect 2278 1509 2299 1543
rect 895 913 929 1069
rect 1051 1445 1085 1461
rect 1051 1053 1085 1069
rect 1207 1445 1241 1461
rect 1207 1053 1241 1069
rect 1363 1445 1397 1461
rect 1363 1053 1397 1069
rect 1519 1445 1553 1461
rect 1519 1053 1553 1069
rect 1675 1445 1709 1461
rect 1675 1053 1709 1069
rect 1831 1445 1865 1461
rect 1831 1053 1865 1069
rect 1987 1445 2021 1461
rect 1987 1053 2021 1069
rect 2143 1445 2177 1461
rect 2143 1053 2177 1069
rect 2299 1445 2333 1461
rect 2299 1053 2333 1069
rect 2455 1445 2489 1601
rect 1051 971 1106 1005
rect 2278 971 2333 1005
rect 2455 913 2489 1069
rect 2601 1457 2635 1601
rect 2601 913 2635 1057
rect -119 897 156 913
rect -119 863 66 897
rect 146 863 156 897
rect -119 847 156 863
rect 524 897 1040 913
rect 524 863 534 897
rect 614 863 950 897
rect 1030 863 1040 897
rect 524 847 1040 863
rect 2344 897 2635 913
rect 2344 863 2354 897
rect 2434 863 2635 897
rect 2344 847 2635 863
rect 2785 1631 2819 1677
rect 2785 1551 2819 1597
rect 2785 1471 2819 1517
rect 2785 1391 2819 1437
rect 2785 1311 2819 1357
rect 2785 1231 2819 1277
rect 2785 1151 2819 1197
rect 2785 1071 2819 1117
rect 2785 991 2819 1037
rect 2785 911 2819 957
rect -255 751 -221 797
rect -255 671 -221 717
rect 2785 831 2819 877
rect 2785 751 2819 797
rect 2785 671 2819 717
rect -255 591 -221 637
rect -255 511 -221 557
rect -255 431 -221 477
rect -255 351 -221 397
rect -255 271 -221 317
rect -255 191 -221 237
rect -255 111 -221 157
rect -255 31 -221 77
rect -255 -49 -221 -3
rect -255 -129 -221 -83
rect -255 -209 -221 -163
rect -119 631 156 647
rect -119 597 66 631
rect 146 597 156 631
rect -119 581 156 597
rect 524 631 1040 647
rect 524 597 534 631
rect 614 597 950 631
rect 1030 597 1040 631
rect 524 581 1040 597
rect 2344 631 2635 647
rect 2344 597 2354 631
rect 2434 597 2635 631
rect 2344 581 2635 597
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
rect 2278 489 2299 523
rect 895 -107 929 49
rect 1051 425 1085 441
rect 1051 33 1085 49
rect 1207 425 1241 441
rect 1207 33 1241 49
rect 1363 425 1397 441
rect 1363 33 1397 49
rect 1519 425 1553 441
rect 1519 33 1553 49
rect 1675 425 1709 441
rect 1675 33 1709 49
rect 1831 425 1865 441
rect 1831 33 1865 49
rect 1987 425 2021 441
rect 1987 33 2021 49
rect 2143 425 2177 441
rect 2143 33 2177 49
rect 2299 425 2333 441
rect 2299 33 2333 49
rect 2455 425 2489 581
rect 1051 -49 1106 -15
rect 2278 -49 2333 -15
rect 2455 -107 2489 49
rect 2601 437 2635 581
rect 2601 -107 2635 37
rect -119 -123 156 -107
rect -119 -157 66 -123
rect 146 -157 156 -123
rect -119 -173 156 -157
rect 524 -123 1040 -107
rect 524 -157 534 -123
rect 614 -157 950 -123
rect 1030 -157 1040 -123
rect 524 -173 1040 -157
rect 2344 -123 2635 -107
rect 2344 -157 2354 -123
rect 2434 -157 2635 -123
rect 2344 -173 2635 -157
rect 2785 591 2819 637
rect 2785 511 2819 557
rect 2785 431 2819 477
rect 2785 351 2819 397
rect 2785 271 2819 317
rect 2785 191 2819 237
rect 2785 111 2819 157
rect 2785 31 2819 77
rect 2785 -49 2819 -3
rect 2785 -129 2819 -83
rect -255 -289 -221 -243
rect 2785 -209 2819 -163
rect 2785 -289 2819 -243
rect -271 -323 -255 -289
rect -221 -323 -175 -289
rect -141 -323 -95 -289
rect -61 -323 -15 -289
rect 19 -323 65 -289
rect 99 -323 145 -289
rect 179 -323 225 -289
rect 259 -323 305 -289
rect 339 -323 385 -289
rect 419 -323 465 -289
rect 499 -323 545 -289
rect 579 -323 625 -289
rect 659 -323 705 -289
rect 739 -323 785 -289
rect 819 -323 865 -289
rect 899 -323 945 -289
rect 979 -323 1025 -289
rect 1059 -323 1105 -289
rect 1139 -323 1185 -289
rect 1219 -323 1265 -289
rect 1299 -323 1345 -289
rect 1379 -323 1425 -289
rect 1459 -323 1505 -289
rect 1539 -323 1585 -289
rect 1619 -323 1665 -289
rect 1699 -323 1745 -289
rect 1779 -323 1825 -289
rect 1859 -323 1905 -289
rect 1939 -323 1985 -289
rect 2019 -323 2065 -289
rect 2099 -323 2145 -289
rect 2179 -323 2225 -289
rect 2259 -323 2305 -289
rect 2339 -323 2385 -289
rect 2419 -323 2465 -289
rect 2499 -323 2545 -289
rect 2579 -323 2625 -289
rect 2659 -323 2705 -289
rect 2739 -323 2785 -289
rect 2819 -323 2835 -289
rect -255 -339 -221 -323
rect 2785 -339 2819 -323
<< viali >>
rect -255 2077 -221 2111
rect -175 2077 -141 2111
rect -95 2077 -61 2111
rect -15 2077 19 2111
rect 65 2077 99 2111
rect 145 2077 179 2111
rect 225 2077 259 2111
rect 305 2077 339 2111
rect 385 2077 419 2111
rect 465 2077 499 2111
rect 545 2077 579 2111
rect 625 2077 659 2111
rect 705 2077 739 2111
rect 785 2077 819 2111
rect 865 2077 899 2111
rect 945 2077 979 2111
rect 1025 2077 1059 2111
rect 1105 2077 1139 2111
rect 1185 2077 1219 2111
rect 1265 2077 1299 2111
rect 1345 2077 1379 2111
rect 1425 2077 1459 2111
rect 1505 2077 1539 2111
rect 1585 2077 1619 2111
rect 1665 2077 1699 2111
rect 1745 2077 1779 2111
rect 1825 2077 1859 2111
rect 1905 2077 1939 2111
rect 1985 2077 2019 2111
rect 2065 2077 2099 2111
rect 2145 2077 2179 2111
rect 2225 2077 2259 2111
rect 2305 2077 2339 2111
rect 2385 2077 2419 2111
rect 2465 2077 2499 2111
rect 2545 2077 2579 2111
rect 2625 2077 2659 2111
rect 2705 2077 2739 2111
rect 2785 2077 2819 2111
rect -255 1997 -221 2031
rect -255 1917 -221 1951
rect -255 1837 -221 1871
rect -255 1757 -221 1791
rect -255 1677 -221 1711
rect 2785 1997 2819 2031
rect 2785 1917 2819 1951
rect 2785 1837 2819 1871
rect 2785 1757 2819 1791
rect 2785 1677 2819 1711
rect -255 1597 -221 1631
rect -255 1517 -221 1551
rect -255 1437 -221 1471
rect -255 1357 -221 1391
rect -255 1277 -221 1311
rect -255 1197 -221 1231
rect -255 1117 -221 1151
rect -255 1037 -221 1071
rect -255 957 -221 991
rect -255 877 -221 911
rect -119 1057 -85 1457
rect 167 1509 201 1543
rect 479 1509 513 1543
rect 167 1069 201 1445
rect 323 1069 357 1445
rect 479 1069 513 1445
rect 323 971 357 1005
rect 765 1057 799 1457
rect 1051 1509 1085 1543
rect 1363 1509 1397 1543
rect 1675 1509 1709 1543
rect 1987 1509 2021 1543
rect 2299 1509 2333 1543
rect 1051 1069 1085 1445
rect 1207 1069 1241 1445
rect 1363 1069 1397 1445
rect 1519 1069 1553 1445
rect 1675 1069 1709 1445
rect 1831 1069 1865 1445
rect 1987 1069 2021 1445
rect 2143 1069 2177 1445
rect 2299 1069 2333 1445
rect 1207 971 1241 1005
rect 1519 971 1553 1005
rect 1831 971 1865 1005
rect 2143 971 2177 1005
rect 2601 1057 2635 1457
rect 2785 1597 2819 1631
rect 2785 1517 2819 1551
rect 2785 1437 2819 1471
rect 2785 1357 2819 1391
rect 2785 1277 2819 1311
rect 2785 1197 2819 1231
rect 2785 1117 2819 1151
rect 2785 1037 2819 1071
rect 2785 957 2819 991
rect 2785 877 2819 911
rect -255 797 -221 831
rect -255 717 -221 751
rect -255 637 -221 671
rect 2785 797 2819 831
rect 2785 717 2819 751
rect -255 557 -221 591
rect -255 477 -221 511
rect -255 397 -221 431
rect -255 317 -221 351
rect -255 237 -221 271
rect -255 157 -221 191
rect -255 77 -221 111
rect -255 -3 -221 31
rect -255 -83 -221 -49
rect -255 -163 -221 -129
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
rect 1675 489 1709 523
rect 1987 489 2021 523
rect 2299 489 2333 523
rect 1051 49 1085 425
rect 1207 49 1241 425
rect 1363 49 1397 425
rect 1519 49 1553 425
rect 1675 49 1709 425
rect 1831 49 1865 425
rect 1987 49 2021 425
rect 2143 49 2177 425
rect 2299 49 2333 425
rect 1207 -49 1241 -15
rect 1519 -49 1553 -15
rect 1831 -49 1865 -15
rect 2143 -49 2177 -15
rect 2601 37 2635 437
rect 2785 637 2819 671
rect 2785 557 2819 591
rect 2785 477 2819 511
rect 2785 397 2819 431
rect 2785 317 2819 351
rect 2785 237 2819 271
rect 2785 157 2819 191
rect 2785 77 2819 111
rect 2785 -3 2819 31
rect 2785 -83 2819 -49
rect 2785 -163 2819 -129
rect -255 -243 -221 -209
rect 2785 -243 2819 -209
rect -255 -323 -221 -289
rect -175 -323 -141 -289
rect -95 -323 -61 -289
rect -15 -323 19 -289
rect 65 -323 99 -289
rect 145 -323 179 -289
rect 225 -323 259 -289
rect 305 -323 339 -289
rect 385 -323 419 -289
rect 465 -323 499 -289
rect 545 -323 579 -289
rect 625 -323 659 -289
rect 705 -323 739 -289
rect 785 -323 819 -289
rect 865 -323 899 -289
rect 945 -323 979 -289
rect 1025 -323 1059 -289
rect 1105 -323 1139 -289
rect 1185 -323 1219 -289
rect 1265 -323 1299 -289
rect 1345 -323 1379 -289
rect 1425 -323 1459 -289
rect 1505 -323 1539 -289
rect 1585 -323 1619 -289
rect 1665 -323 1699 -289
rect 1745 -323 1779 -289
rect 1825 -323 1859 -289
rect 1905 -323 1939 -289
rect 1985 -323 2019 -289
rect 2065 -323 2099 -289
rect 2145 -323 2179 -289
rect 2225 -323 2259 -289
rect 2305 -323 2339 -289
rect 2385 -323 2419 -289
rect 2465 -323 2499 -289
rect 2545 -323 2579 -289
rect 2625 -323 2659 -289
rect 2705 -323 2739 -289
rect 2785 -323 2819 -289
<< metal1 >>
rect -261 2117 -215 2123
rect 2779 2117 2825 2123
rect -267 2111 2831 2117
rect -267 2077 -255 2111
rect -221 2077 -175 2111
rect -141 2077 -95 2111
rect -61 2077 -15 2111
rect 19 2077 65 2111
rect 99 2077 145 2111
rect 179 2077 225 2111
rect 259 2077 305 2111
rect 339 2077 385 2111
rect 419 2077 465 2111
rect 499 2077 545 2111
rect 579 2077 625 2111
rect 659 2077 705 2111
rect 739 2077 785 2111
rect 819 2077 865 2111
rect 899 2077 945 2111
rect 979 2077 1025 2111
rect 1059 2077 1105 2111
rect 1139 2077 1185 2111
rect 1219 2077 1265 2111
rect 1299 2077 1345 2111
rect 1379 2077 1425 2111
rect 1459 2077 1505 2111
rect 1539 2077 1585 2111
rect 1619 2077 1665 2111
rect 1699 2077 1745 2111
rect 1779 2077 1825 2111
rect 1859 2077 1905 2111
rect 1939 2077 1985 2111
rect 2019 2077 2065 2111
rect 2099 2077 2145 2111
rect 2179 2077 2225 2111
rect 2259 2077 2305 2111
rect 2339 2077 2385 2111
rect 2419 2077 2465 2111
rect 2499 2077 2545 2111
rect 2579 2077 2625 2111
rect 2659 2077 2705 2111
rect 2739 2077 2785 2111
rect 2819 2077 2831 2111
rect -267 2071 2831 2077
rect -261 2031 -215 2071
rect -261 1997 -255 2031
rect -221 1997 -215 2031
rect -261 1951 -215 1997
rect -261 1917 -255 1951
rect -221 1917 -215 1951
rect -261 1871 -215 1917
rect -261 1837 -255 1871
rect -221 1837 -215 1871
rect -261 1791 -215 1837
rect -261 1757 -255 1791
rect -221 1757 -215 1791
rect -261 1711 -215 1757
rect -261 1677 -255 1711
rect -221 1677 -215 1711
rect -261 1631 -215 1677
rect -261 1597 -255 1631
rect -221 1597 -215 1631
rect -261 1551 -215 1597
rect -261 1517 -255 1551
rect -221 1517 -215 1551
rect -261 1471 -215 1517
rect -261 1437 -255 1471
rect -221 1437 -215 1471
rect -261 1391 -215 1437
rect -261 1357 -255 1391
rect -221 1357 -215 1391
rect -261 1311 -215 1357
rect -261 1277 -255 1311
rect -221 1277 -215 1311
rect -125 1457 -79 2071
rect 306 1760 374 1768
rect 306 1708 314 1760
rect 366 1708 374 1760
rect 306 1700 374 1708
rect 1658 1760 1726 1768
rect 1658 1708 1666 1760
rect 1718 1708 1726 1760
rect 1658 1700 1726 1708
rect 0 1632 680 1700
rect 884 1632 2500 1700
rect 158 1552 210 1632
rect 158 1494 210 1500
rect -125 1291 -119 1457
rect -261 1231 -215 1277
rect -261 1197 -255 1231
rect -221 1197 -215 1231
rect -128 1284 -119 1291
rect -85 1291 -79 1457
rect 161 1445 207 1457
rect -85 1284 -76 1291
rect -128 1225 -119 1232
rect -261 1151 -215 1197
rect -261 1117 -255 1151
rect -221 1117 -215 1151
rect -261 1071 -215 1117
rect -261 1037 -255 1071
rect -221 1037 -215 1071
rect -261 991 -215 1037
rect -261 957 -255 991
rect -221 957 -215 991
rect -261 911 -215 957
rect -261 877 -255 911
rect -221 877 -215 911
rect -261 831 -215 877
rect -261 797 -255 831
rect -221 797 -215 831
rect -261 751 -215 797
rect -261 717 -255 751
rect -221 717 -215 751
rect -261 671 -215 717
rect -261 637 -255 671
rect -221 637 -215 671
rect -261 591 -215 637
rect -261 557 -255 591
rect -221 557 -215 591
rect -261 511 -215 557
rect -261 477 -255 511
rect -221 477 -215 511
rect -261 431 -215 477
rect -261 397 -255 431
rect -221 397 -215 431
rect -261 351 -215 397
rect -261 317 -255 351
rect -221 317 -215 351
rect -261 271 -215 317
rect -125 1057 -119 1225
rect -85 1225 -76 1232
rect -85 1057 -79 1225
rect -125 437 -79 1057
rect 161 1069 167 1445
rect 201 1069 207 1445
rect 161 884 207 1069
rect 317 1445 363 1632
rect 470 1552 522 1558
rect 470 1494 522 1500
rect 1042 1552 1094 1558
rect 1042 1494 1094 1500
rect 759 1457 805 1469
rect 317 1069 323 1445
rect 357 1069 363 1445
rect 317 1057 363 1069
rect 473 1445 519 1457
rect 473 1069 479 1445
rect 513 1069 519 1445
rect 759 1291 765 1457
rect 756 1284 765 1291
rect 799 1291 805 1457
rect 1045 1445 1091 1457
rect 799 1284 808 1291
rect 756 1225 765 1232
rect 314 1014 366 1020
rect 314 956 366 962
rect 473 884 519 1069
rect 759 1057 765 1225
rect 799 1225 808 1232
rect 799 1057 805 1225
rect 0 816 680 884
rect 306 680 374 816
rect 0 612 680 680
rect 158 532 210 612
rect 158 474 210 480
rect -125 271 -119 437
rect -261 237 -255 271
rect -221 237 -215 271
rect -261 191 -215 237
rect -128 264 -119 271
rect -85 271 -79 437
rect 161 425 207 437
rect -85 264 -76 271
rect -128 205 -119 212
rect -261 157 -255 191
rect -221 157 -215 191
rect -261 111 -215 157
rect -261 77 -255 111
rect -221 77 -215 111
rect -261 31 -215 77
rect -261 -3 -255 31
rect -221 -3 -215 31
rect -261 -49 -215 -3
rect -261 -83 -255 -49
rect -221 -83 -215 -49
rect -261 -129 -215 -83
rect -261 -163 -255 -129
rect -221 -163 -215 -129
rect -261 -209 -215 -163
rect -261 -243 -255 -209
rect -221 -243 -215 -209
rect -261 -283 -215 -243
rect -125 37 -119 205
rect -85 205 -76 212
rect -85 37 -79 205
rect -125 -283 -79 37
rect 161 49 167 425
rect 201 49 207 425
rect 161 -136 207 49
rect 317 425 363 612
rect 470 532 522 538
rect 470 474 522 480
rect 759 437 805 1057
rect 1045 1069 1051 1445
rect 1085 1069 1091 1445
rect 1045 884 1091 1069
rect 1201 1445 1247 1632
rect 1354 1552 1406 1558
rect 1354 1494 1406 1500
rect 1201 1069 1207 1445
rect 1241 1069 1247 1445
rect 1201 1057 1247 1069
rect 1357 1445 1403 1457
rect 1357 1069 1363 1445
rect 1397 1069 1403 1445
rect 1198 1014 1250 1020
rect 1198 956 1250 962
rect 1357 884 1403 1069
rect 1513 1445 1559 1632
rect 1666 1552 1718 1558
rect 1666 1494 1718 1500
rect 1513 1069 1519 1445
rect 1553 1069 1559 1445
rect 1513 1057 1559 1069
rect 1669 1445 1715 1457
rect 1669 1069 1675 1445
rect 1709 1069 1715 1445
rect 1510 1014 1562 1020
rect 1510 956 1562 962
rect 1669 884 1715 1069
rect 1825 1445 1871 1632
rect 1978 1552 2030 1558
rect 1978 1494 2030 1500
rect 1825 1069 1831 1445
rect 1865 1069 1871 1445
rect 1825 1057 1871 1069
rect 1981 1445 2027 1457
rect 1981 1069 1987 1445
rect 2021 1069 2027 1445
rect 1822 1014 1874 1020
rect 1822 956 1874 962
rect 1981 884 2027 1069
rect 2137 1445 2183 1632
rect 2290 1552 2342 1558
rect 2290 1494 2342 1500
rect 2595 1457 2641 2071
rect 2137 1069 2143 1445
rect 2177 1069 2183 1445
rect 2137 1057 2183 1069
rect 2293 1445 2339 1457
rect 2293 1069 2299 1445
rect 2333 1069 2339 1445
rect 2595 1291 2601 1457
rect 2592 1284 2601 1291
rect 2635 1291 2641 1457
rect 2779 2031 2825 2071
rect 2779 1997 2785 2031
rect 2819 1997 2825 2031
rect 2779 1951 2825 1997
rect 2779 1917 2785 1951
rect 2819 1917 2825 1951
rect 2779 1871 2825 1917
rect 2779 1837 2785 1871
rect 2819 1837 2825 1871
rect 2779 1791 2825 1837
rect 2779 1757 2785 1791
rect 2819 1757 2825 1791
rect 2779 1711 2825 1757
rect 2779 1677 2785 1711
rect 2819 1677 2825 1711
rect 2779 1631 2825 1677
rect 2779 1597 2785 1631
rect 2819 1597 2825 1631
rect 2779 1551 2825 1597
rect 2779 1517 2785 1551
rect 2819 1517 2825 1551
rect 2779 1471 2825 1517
rect 2779 1437 2785 1471
rect 2819 1437 2825 1471
rect 2779 1391 2825 1437
rect 2779 1357 2785 1391
rect 2819 1357 2825 1391
rect 2779 1311 2825 1357
rect 2635 1284 2644 1291
rect 2592 1225 2601 1232
rect 2134 1014 2186 1020
rect 2134 956 2186 962
rect 2293 884 2339 1069
rect 2595 1057 2601 1225
rect 2635 1225 2644 1232
rect 2779 1277 2785 1311
rect 2819 1277 2825 1311
rect 2779 1231 2825 1277
rect 2635 1057 2641 1225
rect 884 816 2500 884
rect 1658 680 1726 816
rect 884 612 2500 680
rect 1042 532 1094 538
rect 1042 474 1094 480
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
rect 1201 49 1207 425
rect 1241 49 1247 425
rect 1201 37 1247 49
rect 1357 425 1403 437
rect 1357 49 1363 425
rect 1397 49 1403 425
rect 1198 -6 1250 0
rect 1198 -64 1250 -58
rect 1357 -136 1403 49
rect 1513 425 1559 612
rect 1666 532 1718 538
rect 1666 474 1718 480
rect 1513 49 1519 425
rect 1553 49 1559 425
rect 1513 37 1559 49
rect 1669 425 1715 437
rect 1669 49 1675 425
rect 1709 49 1715 425
rect 1510 -6 1562 0
rect 1510 -64 1562 -58
rect 1669 -136 1715 49
rect 1825 425 1871 612
rect 1978 532 2030 538
rect 1978 474 2030 480
rect 1825 49 1831 425
rect 1865 49 1871 425
rect 1825 37 1871 49
rect 1981 425 2027 437
rect 1981 49 1987 425
rect 2021 49 2027 425
rect 1822 -6 1874 0
rect 1822 -64 1874 -58
rect 1981 -136 2027 49
rect 2137 425 2183 612
rect 2290 532 2342 538
rect 2290 474 2342 480
rect 2595 437 2641 1057
rect 2137 49 2143 425
rect 2177 49 2183 425
rect 2137 37 2183 49
rect 2293 425 2339 437
rect 2293 49 2299 425
rect 2333 49 2339 425
rect 2595 271 2601 437
rect 2592 264 2601 271
rect 2635 271 2641 437
rect 2779 1197 2785 1231
rect 2819 1197 2825 1231
rect 2779 1151 2825 1197
rect 2779 1117 2785 1151
rect 2819 1117 2825 1151
rect 2779 1071 2825 1117
rect 2779 1037 2785 1071
rect 2819 1037 2825 1071
rect 2779 991 2825 1037
rect 2779 957 2785 991
rect 2819 957 2825 991
rect 2779 911 2825 957
rect 2779 877 2785 911
rect 2819 877 2825 911
rect 2779 831 2825 877
rect 2779 797 2785 831
rect 2819 797 2825 831
rect 2779 751 2825 797
rect 2779 717 2785 751
rect 2819 717 2825 751
rect 2779 671 2825 717
rect 2779 637 2785 671
rect 2819 637 2825 671
rect 2779 591 2825 637
rect 2779 557 2785 591
rect 2819 557 2825 591
rect 2779 511 2825 557
rect 2779 477 2785 511
rect 2819 477 2825 511
rect 2779 431 2825 477
rect 2779 397 2785 431
rect 2819 397 2825 431
rect 2779 351 2825 397
rect 2779 317 2785 351
rect 2819 317 2825 351
rect 2779 271 2825 317
rect 2635 264 2644 271
rect 2592 205 2601 212
rect 2134 -6 2186 0
rect 2134 -64 2186 -58
rect 2293 -136 2339 49
rect 2595 37 2601 205
rect 2635 205 2644 212
rect 2779 237 2785 271
rect 2819 237 2825 271
rect 2635 37 2641 205
rect 0 -204 2500 -136
rect 2595 -283 2641 37
rect 2779 191 2825 237
rect 2779 157 2785 191
rect 2819 157 2825 191
rect 2779 111 2825 157
rect 2779 77 2785 111
rect 2819 77 2825 111
rect 2779 31 2825 77
rect 2779 -3 2785 31
rect 2819 -3 2825 31
rect 2779 -49 2825 -3
rect 2779 -83 2785 -49
rect 2819 -83 2825 -49
rect 2779 -129 2825 -83
rect 2779 -163 2785 -129
rect 2819 -163 2825 -129
rect 2779 -209 2825 -163
rect 2779 -243 2785 -209
rect 2819 -243 2825 -209
rect 2779 -283 2825 -243
rect -267 -289 2831 -283
rect -267 -323 -255 -289
rect -221 -323 -175 -289
rect -141 -323 -95 -289
rect -61 -323 -15 -289
rect 19 -323 65 -289
rect 99 -323 145 -289
rect 179 -323 225 -289
rect 259 -323 305 -289
rect 339 -323 385 -289
rect 419 -323 465 -289
rect 499 -323 545 -289
rect 579 -323 625 -289
rect 659 -323 705 -289
rect 739 -323 785 -289
rect 819 -323 865 -289
rect 899 -323 945 -289
rect 979 -323 1025 -289
rect 1059 -323 1105 -289
rect 1139 -323 1185 -289
rect 1219 -323 1265 -289
rect 1299 -323 1345 -289
rect 1379 -323 1425 -289
rect 1459 -323 1505 -289
rect 1539 -323 1585 -289
rect 1619 -323 1665 -289
rect 1699 -323 1745 -289
rect 1779 -323 1825 -289
rect 1859 -323 1905 -289
rect 1939 -323 1985 -289
rect 2019 -323 2065 -289
rect 2099 -323 2145 -289
rect 2179 -323 2225 -289
rect 2259 -323 2305 -289
rect 2339 -323 2385 -289
rect 2419 -323 2465 -289
rect 2499 -323 2545 -289
rect 2579 -323 2625 -289
rect 2659 -323 2705 -289
rect 2739 -323 2785 -289
rect 2819 -323 2831 -289
rect -267 -329 2831 -323
rect -261 -335 -215 -329
rect 2779 -335 2825 -329
<< via1 >>
rect 314 1708 366 1760
rect 1666 1708 1718 1760
rect 158 1543 210 1552
rect 158 1509 167 1543
rect 167 1509 201 1543
rect 201 1509 210 1543
rect 158 1500 210 1509
rect -128 1232 -119 1284
rect -119 1232 -85 1284
rect -85 1232 -76 1284
rect 470 1543 522 1552
rect 470 1509 479 1543
rect 479 1509 513 1543
rect 513 1509 522 1543
rect 470 1500 522 1509
rect 1042 1543 1094 1552
rect 1042 1509 1051 1543
rect 1051 1509 1085 1543
rect 1085 1509 1094 1543
rect 1042 1500 1094 1509
rect 756 1232 765 1284
rect 765 1232 799 1284
rect 799 1232 808 1284
rect 314 1005 366 1014
rect 314 971 323 1005
rect 323 971 357 1005
rect 357 971 366 1005
rect 314 962 366 971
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
rect 1354 1543 1406 1552
rect 1354 1509 1363 1543
rect 1363 1509 1397 1543
rect 1397 1509 1406 1543
rect 1354 1500 1406 1509
rect 1198 1005 1250 1014
rect 1198 971 1207 1005
rect 1207 971 1241 1005
rect 1241 971 1250 1005
rect 1198 962 1250 971
rect 1666 1543 1718 1552
rect 1666 1509 1675 1543
rect 1675 1509 1709 1543
rect 1709 1509 1718 1543
rect 1666 1500 1718 1509
rect 1510 1005 1562 1014
rect 1510 971 1519 1005
rect 1519 971 1553 1005
rect 1553 971 1562 1005
rect 1510 962 1562 971
rect 1978 1543 2030 1552
rect 1978 1509 1987 1543
rect 1987 1509 2021 1543
rect 2021 1509 2030 1543
rect 1978 1500 2030 1509
rect 1822 1005 1874 1014
rect 1822 971 1831 1005
rect 1831 971 1865 1005
rect 1865 971 1874 1005
rect 1822 962 1874 971
rect 2290 1543 2342 1552
rect 2290 1509 2299 1543
rect 2299 1509 2333 1543
rect 2333 1509 2342 1543
rect 2290 1500 2342 1509
rect 2592 1232 2601 1284
rect 2601 1232 2635 1284
rect 2635 1232 2644 1284
rect 2134 1005 2186 1014
rect 2134 971 2143 1005
rect 2143 971 2177 1005
rect 2177 971 2186 1005
rect 2134 962 2186 971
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
rect 1198 -15 1250 -6
rect 1198 -49 1207 -15
rect 1207 -49 1241 -15
rect 1241 -49 1250 -15
rect 1198 -58 1250 -49
rect 1666 523 1718 532
rect 1666 489 1675 523
rect 1675 489 1709 523
rect 1709 489 1718 523
rect 1666 480 1718 489
rect 1510 -15 1562 -6
rect 1510 -49 1519 -15
rect 1519 -49 1553 -15
rect 1553 -49 1562 -15
rect 1510 -58 1562 -49
rect 1978 523 2030 532
rect 1978 489 1987 523
rect 1987 489 2021 523
rect 2021 489 2030 523
rect 1978 480 2030 489
rect 1822 -15 1874 -6
rect 1822 -49 1831 -15
rect 1831 -49 1865 -15
rect 1865 -49 1874 -15
rect 1822 -58 1874 -49
rect 2290 523 2342 532
rect 2290 489 2299 523
rect 2299 489 2333 523
rect 2333 489 2342 523
rect 2290 480 2342 489
rect 2592 212 2601 264
rect 2601 212 2635 264
rect 2635 212 2644 264
rect 2134 -15 2186 -6
rect 2134 -49 2143 -15
rect 2143 -49 2177 -15
rect 2177 -49 2186 -15
rect 2134 -58 2186 -49
<< metal2 >>
rect 216 1854 464 1918
rect 1568 1854 1816 1918
rect 308 1760 372 1854
rect 308 1708 314 1760
rect 366 1708 372 1760
rect 308 1702 372 1708
rect 1660 1760 1724 1854
rect 1660 1708 1666 1760
rect 1718 1708 1724 1760
rect 1660 1702 1724 1708
rect 310 1688 370 1702
rect 1662 1688 1722 1702
rect 158 1552 522 1558
rect 210 1500 470 1552
rect 158 1494 522 1500
rect -132 1286 -72 1304
rect -132 1230 -130 1286
rect -74 1230 -72 1286
rect -132 1212 -72 1230
rect 158 1020 210 1494
rect 470 1020 522 1494
rect 1042 1552 2342 1558
rect 1094 1500 1354 1552
rect 1406 1500 1666 1552
rect 1718 1500 1978 1552
rect 2030 1500 2290 1552
rect 1042 1494 2342 1500
rect 752 1286 812 1304
rect 752 1230 754 1286
rect 810 1230 812 1286
rect 752 1212 812 1230
rect 1042 1020 1094 1494
rect 2290 1020 2342 1494
rect 2588 1286 2648 1304
rect 2588 1230 2590 1286
rect 2646 1230 2648 1286
rect 2588 1212 2648 1230
rect 158 1014 2342 1020
rect 158 962 314 1014
rect 366 962 1198 1014
rect 1250 962 1510 1014
rect 1562 962 1822 1014
rect 1874 962 2134 1014
rect 2186 962 2342 1014
rect 158 956 2342 962
rect 158 532 522 538
rect 210 480 470 532
rect 158 474 522 480
rect -132 266 -72 284
rect -132 210 -130 266
rect -74 210 -72 266
rect -132 192 -72 210
rect 158 0 210 474
rect 470 0 522 474
rect 1042 532 2342 538
rect 1094 480 1354 532
rect 1406 480 1666 532
rect 1718 480 1978 532
rect 2030 480 2290 532
rect 1042 474 2342 480
rect 752 266 812 284
rect 752 210 754 266
rect 810 210 812 266
rect 752 192 812 210
rect 1042 0 1094 474
rect 2290 0 2342 474
rect 2588 266 2648 284
rect 2588 210 2590 266
rect 2646 210 2648 266
rect 2588 192 2648 210
rect 158 -6 2342 0
rect 158 -58 314 -6
rect 366 -58 1198 -6
rect 1250 -58 1510 -6
rect 1562 -58 1822 -6
rect 1874 -58 2134 -6
rect 2186 -58 2342 -6
rect 158 -64 2342 -58
<< via2 >>
rect -130 1284 -74 1286
rect -130 1232 -128 1284
rect -128 1232 -76 1284
rect -76 1232 -74 1284
rect -130 1230 -74 1232
rect 754 1284 810 1286
rect 754 1232 756 1284
rect 756 1232 808 1284
rect 808 1232 810 1284
rect 754 1230 810 1232
rect 2590 1284 2646 1286
rect 2590 1232 2592 1284
rect 2592 1232 2644 1284
rect 2644 1232 2646 1284
rect 2590 1230 2646 1232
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
rect 2590 264 2646 266
rect 2590 212 2592 264
rect 2592 212 2644 264
rect 2644 212 2646 264
rect 2590 210 2646 212
<< metal3 >>
rect -135 1286 2651 1291
rect -135 1230 -130 1286
rect -74 1230 754 1286
rect 810 1230 2590 1286
rect 2646 1230 2651 1286
rect -135 1225 2651 1230
rect -135 266 2651 271
rect -135 210 -130 266
rect -74 210 754 266
rect 810 210 2590 266
rect 2646 210 2651 266
rect -135 205 2651 210
<< labels >>
rlabel metal2 308 1872 336 1900 0 iin
port 1 nsew
rlabel metal2 1688 1872 1716 1900 0 iout
port 2 nsew
rlabel metal1 20 -184 48 -156 0 s
port 3 nsew
rlabel metal1 1244 -320 1272 -292 0 b
port 4 nsew
<< end >>
