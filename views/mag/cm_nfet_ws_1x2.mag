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
<< psubdiff >>
rect -415 2111 2227 2135
rect -415 2077 -391 2111
rect -357 2077 -311 2111
rect -277 2077 -231 2111
rect -197 2077 -151 2111
rect -117 2077 -71 2111
rect -37 2077 9 2111
rect 43 2077 89 2111
rect 123 2077 169 2111
rect 203 2077 249 2111
rect 283 2077 329 2111
rect 363 2077 409 2111
rect 443 2077 489 2111
rect 523 2077 569 2111
rect 603 2077 649 2111
rect 683 2077 729 2111
rect 763 2077 809 2111
rect 843 2077 889 2111
rect 923 2077 969 2111
rect 1003 2077 1049 2111
rect 1083 2077 1129 2111
rect 1163 2077 1209 2111
rect 1243 2077 1289 2111
rect 1323 2077 1369 2111
rect 1403 2077 1449 2111
rect 1483 2077 1529 2111
rect 1563 2077 1609 2111
rect 1643 2077 1689 2111
rect 1723 2077 1769 2111
rect 1803 2077 1849 2111
rect 1883 2077 1929 2111
rect 1963 2077 2009 2111
rect 2043 2077 2089 2111
rect 2123 2077 2169 2111
rect 2203 2077 2227 2111
rect -415 2053 2227 2077
rect -415 2031 -333 2053
rect -415 1997 -391 2031
rect -357 1997 -333 2031
rect -415 1951 -333 1997
rect -415 1917 -391 1951
rect -357 1917 -333 1951
rect -415 1871 -333 1917
rect -415 1837 -391 1871
rect -357 1837 -333 1871
rect -415 1791 -333 1837
rect -415 1757 -391 1791
rect -357 1757 -333 1791
rect -415 1711 -333 1757
rect -415 1677 -391 1711
rect -357 1677 -333 1711
rect -415 1631 -333 1677
rect 2145 2031 2227 2053
rect 2145 1997 2169 2031
rect 2203 1997 2227 2031
rect 2145 1951 2227 1997
rect 2145 1917 2169 1951
rect 2203 1917 2227 1951
rect 2145 1871 2227 1917
rect 2145 1837 2169 1871
rect 2203 1837 2227 1871
rect 2145 1791 2227 1837
rect 2145 1757 2169 1791
rect 2203 1757 2227 1791
rect 2145 1711 2227 1757
rect 2145 1677 2169 1711
rect 2203 1677 2227 1711
rect -415 1597 -391 1631
rect -357 1597 -333 1631
rect -415 1551 -333 1597
rect -415 1517 -391 1551
rect -357 1517 -333 1551
rect -415 1471 -333 1517
rect -415 1437 -391 1471
rect -357 1437 -333 1471
rect -415 1391 -333 1437
rect -415 1357 -391 1391
rect -357 1357 -333 1391
rect -415 1311 -333 1357
rect -415 1277 -391 1311
rect -357 1277 -333 1311
rect -415 1231 -333 1277
rect -415 1197 -391 1231
rect -357 1197 -333 1231
rect -415 1151 -333 1197
rect -415 1117 -391 1151
rect -357 1117 -333 1151
rect -415 1071 -333 1117
rect -415 1037 -391 1071
rect -357 1037 -333 1071
rect -415 991 -333 1037
rect -127 1457 -77 1481
rect 757 1457 807 1481
rect 2145 1631 2227 1677
rect 2145 1597 2169 1631
rect 2203 1597 2227 1631
rect 2145 1551 2227 1597
rect 2145 1517 2169 1551
rect 2203 1517 2227 1551
rect 1981 1457 2031 1481
rect -127 1057 -119 1457
rect -85 1057 -77 1457
rect 757 1057 765 1457
rect 799 1057 807 1457
rect 1981 1057 1989 1457
rect 2023 1057 2031 1457
rect -127 1033 -77 1057
rect -415 957 -391 991
rect -357 957 -333 991
rect -415 911 -333 957
rect -415 877 -391 911
rect -357 877 -333 911
rect -415 831 -333 877
rect 757 1033 807 1057
rect 1981 1033 2031 1057
rect 2145 1471 2227 1517
rect 2145 1437 2169 1471
rect 2203 1437 2227 1471
rect 2145 1391 2227 1437
rect 2145 1357 2169 1391
rect 2203 1357 2227 1391
rect 2145 1311 2227 1357
rect 2145 1277 2169 1311
rect 2203 1277 2227 1311
rect 2145 1231 2227 1277
rect 2145 1197 2169 1231
rect 2203 1197 2227 1231
rect 2145 1151 2227 1197
rect 2145 1117 2169 1151
rect 2203 1117 2227 1151
rect 2145 1071 2227 1117
rect 2145 1037 2169 1071
rect 2203 1037 2227 1071
rect 2145 991 2227 1037
rect 2145 957 2169 991
rect 2203 957 2227 991
rect 2145 911 2227 957
rect 2145 877 2169 911
rect 2203 877 2227 911
rect -415 797 -391 831
rect -357 797 -333 831
rect -415 751 -333 797
rect -415 717 -391 751
rect -357 717 -333 751
rect -415 671 -333 717
rect -415 637 -391 671
rect -357 637 -333 671
rect 2145 831 2227 877
rect 2145 797 2169 831
rect 2203 797 2227 831
rect 2145 751 2227 797
rect 2145 717 2169 751
rect 2203 717 2227 751
rect 2145 671 2227 717
rect -415 591 -333 637
rect -415 557 -391 591
rect -357 557 -333 591
rect -415 511 -333 557
rect -415 477 -391 511
rect -357 477 -333 511
rect -415 431 -333 477
rect -415 397 -391 431
rect -357 397 -333 431
rect -415 351 -333 397
rect -415 317 -391 351
rect -357 317 -333 351
rect -415 271 -333 317
rect -415 237 -391 271
rect -357 237 -333 271
rect -415 191 -333 237
rect -415 157 -391 191
rect -357 157 -333 191
rect -415 111 -333 157
rect -415 77 -391 111
rect -357 77 -333 111
rect -415 31 -333 77
rect -415 -3 -391 31
rect -357 -3 -333 31
rect -127 437 -77 461
rect 757 437 807 461
rect 2145 637 2169 671
rect 2203 637 2227 671
rect 2145 591 2227 637
rect 2145 557 2169 591
rect 2203 557 2227 591
rect 2145 511 2227 557
rect 2145 477 2169 511
rect 2203 477 2227 511
rect 1981 437 2031 461
rect -127 37 -119 437
rect -85 37 -77 437
rect 757 37 765 437
rect 799 37 807 437
rect 1981 37 1989 437
rect 2023 37 2031 437
rect -127 13 -77 37
rect -415 -49 -333 -3
rect -415 -83 -391 -49
rect -357 -83 -333 -49
rect -415 -129 -333 -83
rect -415 -163 -391 -129
rect -357 -163 -333 -129
rect -415 -209 -333 -163
rect 757 13 807 37
rect 1981 13 2031 37
rect 2145 431 2227 477
rect 2145 397 2169 431
rect 2203 397 2227 431
rect 2145 351 2227 397
rect 2145 317 2169 351
rect 2203 317 2227 351
rect 2145 271 2227 317
rect 2145 237 2169 271
rect 2203 237 2227 271
rect 2145 191 2227 237
rect 2145 157 2169 191
rect 2203 157 2227 191
rect 2145 111 2227 157
rect 2145 77 2169 111
rect 2203 77 2227 111
rect 2145 31 2227 77
rect 2145 -3 2169 31
rect 2203 -3 2227 31
rect 2145 -49 2227 -3
rect 2145 -83 2169 -49
rect 2203 -83 2227 -49
rect 2145 -129 2227 -83
rect 2145 -163 2169 -129
rect 2203 -163 2227 -129
rect -415 -243 -391 -209
rect -357 -243 -333 -209
rect -415 -265 -333 -243
rect 2145 -209 2227 -163
rect 2145 -243 2169 -209
rect 2203 -243 2227 -209
rect 2145 -265 2227 -243
rect -415 -289 2227 -265
rect -415 -323 -391 -289
rect -357 -323 -311 -289
rect -277 -323 -231 -289
rect -197 -323 -151 -289
rect -117 -323 -71 -289
rect -37 -323 9 -289
rect 43 -323 89 -289
rect 123 -323 169 -289
rect 203 -323 249 -289
rect 283 -323 329 -289
rect 363 -323 409 -289
rect 443 -323 489 -289
rect 523 -323 569 -289
rect 603 -323 649 -289
rect 683 -323 729 -289
rect 763 -323 809 -289
rect 843 -323 889 -289
rect 923 -323 969 -289
rect 1003 -323 1049 -289
rect 1083 -323 1129 -289
rect 1163 -323 1209 -289
rect 1243 -323 1289 -289
rect 1323 -323 1369 -289
rect 1403 -323 1449 -289
rect 1483 -323 1529 -289
rect 1563 -323 1609 -289
rect 1643 -323 1689 -289
rect 1723 -323 1769 -289
rect 1803 -323 1849 -289
rect 1883 -323 1929 -289
rect 1963 -323 2009 -289
rect 2043 -323 2089 -289
rect 2123 -323 2169 -289
rect 2203 -323 2227 -289
rect -415 -347 2227 -323
<< psubdiffcont >>
rect -391 2077 -357 2111
rect -311 2077 -277 2111
rect -231 2077 -197 2111
rect -151 2077 -117 2111
rect -71 2077 -37 2111
rect 9 2077 43 2111
rect 89 2077 123 2111
rect 169 2077 203 2111
rect 249 2077 283 2111
rect 329 2077 363 2111
rect 409 2077 443 2111
rect 489 2077 523 2111
rect 569 2077 603 2111
rect 649 2077 683 2111
rect 729 2077 763 2111
rect 809 2077 843 2111
rect 889 2077 923 2111
rect 969 2077 1003 2111
rect 1049 2077 1083 2111
rect 1129 2077 1163 2111
rect 1209 2077 1243 2111
rect 1289 2077 1323 2111
rect 1369 2077 1403 2111
rect 1449 2077 1483 2111
rect 1529 2077 1563 2111
rect 1609 2077 1643 2111
rect 1689 2077 1723 2111
rect 1769 2077 1803 2111
rect 1849 2077 1883 2111
rect 1929 2077 1963 2111
rect 2009 2077 2043 2111
rect 2089 2077 2123 2111
rect 2169 2077 2203 2111
rect -391 1997 -357 2031
rect -391 1917 -357 1951
rect -391 1837 -357 1871
rect -391 1757 -357 1791
rect -391 1677 -357 1711
rect 2169 1997 2203 2031
rect 2169 1917 2203 1951
rect 2169 1837 2203 1871
rect 2169 1757 2203 1791
rect 2169 1677 2203 1711
rect -391 1597 -357 1631
rect -391 1517 -357 1551
rect -391 1437 -357 1471
rect -391 1357 -357 1391
rect -391 1277 -357 1311
rect -391 1197 -357 1231
rect -391 1117 -357 1151
rect -391 1037 -357 1071
rect 2169 1597 2203 1631
rect 2169 1517 2203 1551
rect -119 1057 -85 1457
rect 765 1057 799 1457
rect 1989 1057 2023 1457
rect -391 957 -357 991
rect -391 877 -357 911
rect 2169 1437 2203 1471
rect 2169 1357 2203 1391
rect 2169 1277 2203 1311
rect 2169 1197 2203 1231
rect 2169 1117 2203 1151
rect 2169 1037 2203 1071
rect 2169 957 2203 991
rect 2169 877 2203 911
rect -391 797 -357 831
rect -391 717 -357 751
rect -391 637 -357 671
rect 2169 797 2203 831
rect 2169 717 2203 751
rect -391 557 -357 591
rect -391 477 -357 511
rect -391 397 -357 431
rect -391 317 -357 351
rect -391 237 -357 271
rect -391 157 -357 191
rect -391 77 -357 111
rect -391 -3 -357 31
rect 2169 637 2203 671
rect 2169 557 2203 591
rect 2169 477 2203 511
rect -119 37 -85 437
rect 765 37 799 437
rect 1989 37 2023 437
rect -391 -83 -357 -49
rect -391 -163 -357 -129
rect 2169 397 2203 431
rect 2169 317 2203 351
rect 2169 237 2203 271
rect 2169 157 2203 191
rect 2169 77 2203 111
rect 2169 -3 2203 31
rect 2169 -83 2203 -49
rect 2169 -163 2203 -129
rect -391 -243 -357 -209
rect 2169 -243 2203 -209
rect -391 -323 -357 -289
rect -311 -323 -277 -289
rect -231 -323 -197 -289
rect -151 -323 -117 -289
rect -71 -323 -37 -289
rect 9 -323 43 -289
rect 89 -323 123 -289
rect 169 -323 203 -289
rect 249 -323 283 -289
rect 329 -323 363 -289
rect 409 -323 443 -289
rect 489 -323 523 -289
rect 569 -323 603 -289
rect 649 -323 683 -289
rect 729 -323 763 -289
rect 809 -323 843 -289
rect 889 -323 923 -289
rect 969 -323 1003 -289
rect 1049 -323 1083 -289
rect 1129 -323 1163 -289
rect 1209 -323 1243 -289
rect 1289 -323 1323 -289
rect 1369 -323 1403 -289
rect 1449 -323 1483 -289
rect 1529 -323 1563 -289
rect 1609 -323 1643 -289
rect 1689 -323 1723 -289
rect 1769 -323 1803 -289
rect 1849 -323 1883 -289
rect 1929 -323 1963 -289
rect 2009 -323 2043 -289
rect 2089 -323 2123 -289
rect 2169 -323 2203 -289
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
rect 1720 1651 1820 1667
rect 1720 1617 1730 1651
rect 1810 1617 1820 1651
rect 1096 1543 1664 1559
rect 1096 1509 1106 1543
rect 1654 1509 1664 1543
rect 1096 1483 1664 1509
rect 1096 1457 1196 1483
rect 1252 1457 1352 1483
rect 1408 1457 1508 1483
rect 1564 1457 1664 1483
rect 1720 1457 1820 1617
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
rect 1096 1005 1664 1031
rect 1096 971 1106 1005
rect 1654 971 1664 1005
rect 1096 955 1664 971
rect 940 863 950 897
rect 1030 863 1040 897
rect 940 847 1040 863
rect 1720 897 1820 1057
rect 1720 863 1730 897
rect 1810 863 1820 897
rect 1720 847 1820 863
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
rect 1720 631 1820 647
rect 1720 597 1730 631
rect 1810 597 1820 631
rect 1096 523 1664 539
rect 1096 489 1106 523
rect 1654 489 1664 523
rect 1096 463 1664 489
rect 1096 437 1196 463
rect 1252 437 1352 463
rect 1408 437 1508 463
rect 1564 437 1664 463
rect 1720 437 1820 597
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
rect 1096 -15 1664 11
rect 1096 -49 1106 -15
rect 1654 -49 1664 -15
rect 1096 -65 1664 -49
rect 940 -157 950 -123
rect 1030 -157 1040 -123
rect 940 -173 1040 -157
rect 1720 -123 1820 37
rect 1720 -157 1730 -123
rect 1810 -157 1820 -123
rect 1720 -173 1820 -157
<< polycont >>
rect 66 1617 146 1651
rect 534 1617 614 1651
rect 222 1509 458 1543
rect 950 1617 1030 1651
rect 1730 1617 1810 1651
rect 1106 1509 1654 1543
rect 222 971 458 1005
rect 66 863 146 897
rect 534 863 614 897
rect 1106 971 1654 1005
rect 950 863 1030 897
rect 1730 863 1810 897
rect 66 597 146 631
rect 534 597 614 631
rect 222 489 458 523
rect 950 597 1030 631
rect 1730 597 1810 631
rect 1106 489 1654 523
rect 222 -49 458 -15
rect 66 -157 146 -123
rect 534 -157 614 -123
rect 1106 -49 1654 -15
rect 950 -157 1030 -123
rect 1730 -157 1810 -123
<< locali >>
rect -391 2111 -357 2127
rect 2169 2111 2203 2127
rect -407 2077 -391 2111
rect -357 2077 -311 2111
rect -277 2077 -231 2111
rect -197 2077 -151 2111
rect -117 2077 -71 2111
rect -37 2077 9 2111
rect 43 2077 89 2111
rect 123 2077 169 2111
rect 203 2077 249 2111
rect 283 2077 329 2111
rect 363 2077 409 2111
rect 443 2077 489 2111
rect 523 2077 569 2111
rect 603 2077 649 2111
rect 683 2077 729 2111
rect 763 2077 809 2111
rect 843 2077 889 2111
rect 923 2077 969 2111
rect 1003 2077 1049 2111
rect 1083 2077 1129 2111
rect 1163 2077 1209 2111
rect 1243 2077 1289 2111
rect 1323 2077 1369 2111
rect 1403 2077 1449 2111
rect 1483 2077 1529 2111
rect 1563 2077 1609 2111
rect 1643 2077 1689 2111
rect 1723 2077 1769 2111
rect 1803 2077 1849 2111
rect 1883 2077 1929 2111
rect 1963 2077 2009 2111
rect 2043 2077 2089 2111
rect 2123 2077 2169 2111
rect 2203 2077 2219 2111
rect -391 2031 -357 2077
rect -391 1951 -357 1997
rect -391 1871 -357 1917
rect -391 1791 -357 1837
rect -391 1711 -357 1757
rect -391 1631 -357 1677
rect 2169 2031 2203 2077
rect 2169 1951 2203 1997
rect 2169 1871 2203 1917
rect 2169 1791 2203 1837
rect 2169 1711 2203 1757
rect -391 1551 -357 1597
rect -391 1471 -357 1517
rect -391 1391 -357 1437
rect -391 1311 -357 1357
rect -391 1231 -357 1277
rect -391 1151 -357 1197
rect -391 1071 -357 1117
rect -391 991 -357 1037
rect -391 911 -357 957
rect -391 831 -357 877
rect -119 1651 156 1667
rect -119 1617 66 1651
rect 146 1617 156 1651
rect -119 1601 156 1617
rect 524 1651 1040 1667
rect 524 1617 534 1651
rect 614 1617 950 1651
rect 1030 1617 1040 1651
rect 524 1601 1040 1617
rect 1720 1651 2023 1667
rect 1720 1617 1730 1651
rect 1810 1617 2023 1651
rect 1720 1601 2023 1617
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
rect 1654 1509 1675 1543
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
rect 1831 1445 1865 1601
rect 1051 971 1106 1005
rect 1654 971 1709 1005
rect 1831 913 1865 1069
rect 1989 1457 2023 1601
rect 1989 913 2023 1057
rect -119 897 156 913
rect -119 863 66 897
rect 146 863 156 897
rect -119 847 156 863
rect 524 897 1040 913
rect 524 863 534 897
rect 614 863 950 897
rect 1030 863 1040 897
rect 524 847 1040 863
rect 1720 897 2023 913
rect 1720 863 1730 897
rect 1810 863 2023 897
rect 1720 847 2023 863
rect 2169 1631 2203 1677
rect 2169 1551 2203 1597
rect 2169 1471 2203 1517
rect 2169 1391 2203 1437
rect 2169 1311 2203 1357
rect 2169 1231 2203 1277
rect 2169 1151 2203 1197
rect 2169 1071 2203 1117
rect 2169 991 2203 1037
rect 2169 911 2203 957
rect -391 751 -357 797
rect -391 671 -357 717
rect 2169 831 2203 877
rect 2169 751 2203 797
rect 2169 671 2203 717
rect -391 591 -357 637
rect -391 511 -357 557
rect -391 431 -357 477
rect -391 351 -357 397
rect -391 271 -357 317
rect -391 191 -357 237
rect -391 111 -357 157
rect -391 31 -357 77
rect -391 -49 -357 -3
rect -391 -129 -357 -83
rect -391 -209 -357 -163
rect -119 631 156 647
rect -119 597 66 631
rect 146 597 156 631
rect -119 581 156 597
rect 524 631 1040 647
rect 524 597 534 631
rect 614 597 950 631
rect 1030 597 1040 631
rect 524 581 1040 597
rect 1720 631 2023 647
rect 1720 597 1730 631
rect 1810 597 2023 631
rect 1720 581 2023 597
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
rect 1654 489 1675 523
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
rect 1831 425 1865 581
rect 1051 -49 1106 -15
rect 1654 -49 1709 -15
rect 1831 -107 1865 49
rect 1989 437 2023 581
rect 1989 -107 2023 37
rect -119 -123 156 -107
rect -119 -157 66 -123
rect 146 -157 156 -123
rect -119 -173 156 -157
rect 524 -123 1040 -107
rect 524 -157 534 -123
rect 614 -157 950 -123
rect 1030 -157 1040 -123
rect 524 -173 1040 -157
rect 1720 -123 2023 -107
rect 1720 -157 1730 -123
rect 1810 -157 2023 -123
rect 1720 -173 2023 -157
rect 2169 591 2203 637
rect 2169 511 2203 557
rect 2169 431 2203 477
rect 2169 351 2203 397
rect 2169 271 2203 317
rect 2169 191 2203 237
rect 2169 111 2203 157
rect 2169 31 2203 77
rect 2169 -49 2203 -3
rect 2169 -129 2203 -83
rect -391 -289 -357 -243
rect 2169 -209 2203 -163
rect 2169 -289 2203 -243
rect -407 -323 -391 -289
rect -357 -323 -311 -289
rect -277 -323 -231 -289
rect -197 -323 -151 -289
rect -117 -323 -71 -289
rect -37 -323 9 -289
rect 43 -323 89 -289
rect 123 -323 169 -289
rect 203 -323 249 -289
rect 283 -323 329 -289
rect 363 -323 409 -289
rect 443 -323 489 -289
rect 523 -323 569 -289
rect 603 -323 649 -289
rect 683 -323 729 -289
rect 763 -323 809 -289
rect 843 -323 889 -289
rect 923 -323 969 -289
rect 1003 -323 1049 -289
rect 1083 -323 1129 -289
rect 1163 -323 1209 -289
rect 1243 -323 1289 -289
rect 1323 -323 1369 -289
rect 1403 -323 1449 -289
rect 1483 -323 1529 -289
rect 1563 -323 1609 -289
rect 1643 -323 1689 -289
rect 1723 -323 1769 -289
rect 1803 -323 1849 -289
rect 1883 -323 1929 -289
rect 1963 -323 2009 -289
rect 2043 -323 2089 -289
rect 2123 -323 2169 -289
rect 2203 -323 2219 -289
rect -391 -339 -357 -323
rect 2169 -339 2203 -323
<< viali >>
rect -391 2077 -357 2111
rect -311 2077 -277 2111
rect -231 2077 -197 2111
rect -151 2077 -117 2111
rect -71 2077 -37 2111
rect 9 2077 43 2111
rect 89 2077 123 2111
rect 169 2077 203 2111
rect 249 2077 283 2111
rect 329 2077 363 2111
rect 409 2077 443 2111
rect 489 2077 523 2111
rect 569 2077 603 2111
rect 649 2077 683 2111
rect 729 2077 763 2111
rect 809 2077 843 2111
rect 889 2077 923 2111
rect 969 2077 1003 2111
rect 1049 2077 1083 2111
rect 1129 2077 1163 2111
rect 1209 2077 1243 2111
rect 1289 2077 1323 2111
rect 1369 2077 1403 2111
rect 1449 2077 1483 2111
rect 1529 2077 1563 2111
rect 1609 2077 1643 2111
rect 1689 2077 1723 2111
rect 1769 2077 1803 2111
rect 1849 2077 1883 2111
rect 1929 2077 1963 2111
rect 2009 2077 2043 2111
rect 2089 2077 2123 2111
rect 2169 2077 2203 2111
rect -391 1997 -357 2031
rect -391 1917 -357 1951
rect -391 1837 -357 1871
rect -391 1757 -357 1791
rect -391 1677 -357 1711
rect 2169 1997 2203 2031
rect 2169 1917 2203 1951
rect 2169 1837 2203 1871
rect 2169 1757 2203 1791
rect 2169 1677 2203 1711
rect -391 1597 -357 1631
rect -391 1517 -357 1551
rect -391 1437 -357 1471
rect -391 1357 -357 1391
rect -391 1277 -357 1311
rect -391 1197 -357 1231
rect -391 1117 -357 1151
rect -391 1037 -357 1071
rect -391 957 -357 991
rect -391 877 -357 911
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
rect 1051 1069 1085 1445
rect 1207 1069 1241 1445
rect 1363 1069 1397 1445
rect 1519 1069 1553 1445
rect 1675 1069 1709 1445
rect 1207 971 1241 1005
rect 1519 971 1553 1005
rect 1989 1057 2023 1457
rect 2169 1597 2203 1631
rect 2169 1517 2203 1551
rect 2169 1437 2203 1471
rect 2169 1357 2203 1391
rect 2169 1277 2203 1311
rect 2169 1197 2203 1231
rect 2169 1117 2203 1151
rect 2169 1037 2203 1071
rect 2169 957 2203 991
rect 2169 877 2203 911
rect -391 797 -357 831
rect -391 717 -357 751
rect -391 637 -357 671
rect 2169 797 2203 831
rect 2169 717 2203 751
rect -391 557 -357 591
rect -391 477 -357 511
rect -391 397 -357 431
rect -391 317 -357 351
rect -391 237 -357 271
rect -391 157 -357 191
rect -391 77 -357 111
rect -391 -3 -357 31
rect -391 -83 -357 -49
rect -391 -163 -357 -129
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
rect 1051 49 1085 425
rect 1207 49 1241 425
rect 1363 49 1397 425
rect 1519 49 1553 425
rect 1675 49 1709 425
rect 1207 -49 1241 -15
rect 1519 -49 1553 -15
rect 1989 37 2023 437
rect 2169 637 2203 671
rect 2169 557 2203 591
rect 2169 477 2203 511
rect 2169 397 2203 431
rect 2169 317 2203 351
rect 2169 237 2203 271
rect 2169 157 2203 191
rect 2169 77 2203 111
rect 2169 -3 2203 31
rect 2169 -83 2203 -49
rect 2169 -163 2203 -129
rect -391 -243 -357 -209
rect 2169 -243 2203 -209
rect -391 -323 -357 -289
rect -311 -323 -277 -289
rect -231 -323 -197 -289
rect -151 -323 -117 -289
rect -71 -323 -37 -289
rect 9 -323 43 -289
rect 89 -323 123 -289
rect 169 -323 203 -289
rect 249 -323 283 -289
rect 329 -323 363 -289
rect 409 -323 443 -289
rect 489 -323 523 -289
rect 569 -323 603 -289
rect 649 -323 683 -289
rect 729 -323 763 -289
rect 809 -323 843 -289
rect 889 -323 923 -289
rect 969 -323 1003 -289
rect 1049 -323 1083 -289
rect 1129 -323 1163 -289
rect 1209 -323 1243 -289
rect 1289 -323 1323 -289
rect 1369 -323 1403 -289
rect 1449 -323 1483 -289
rect 1529 -323 1563 -289
rect 1609 -323 1643 -289
rect 1689 -323 1723 -289
rect 1769 -323 1803 -289
rect 1849 -323 1883 -289
rect 1929 -323 1963 -289
rect 2009 -323 2043 -289
rect 2089 -323 2123 -289
rect 2169 -323 2203 -289
<< metal1 >>
rect -397 2117 -351 2123
rect 2163 2117 2209 2123
rect -403 2111 2215 2117
rect -403 2077 -391 2111
rect -357 2077 -311 2111
rect -277 2077 -231 2111
rect -197 2077 -151 2111
rect -117 2077 -71 2111
rect -37 2077 9 2111
rect 43 2077 89 2111
rect 123 2077 169 2111
rect 203 2077 249 2111
rect 283 2077 329 2111
rect 363 2077 409 2111
rect 443 2077 489 2111
rect 523 2077 569 2111
rect 603 2077 649 2111
rect 683 2077 729 2111
rect 763 2077 809 2111
rect 843 2077 889 2111
rect 923 2077 969 2111
rect 1003 2077 1049 2111
rect 1083 2077 1129 2111
rect 1163 2077 1209 2111
rect 1243 2077 1289 2111
rect 1323 2077 1369 2111
rect 1403 2077 1449 2111
rect 1483 2077 1529 2111
rect 1563 2077 1609 2111
rect 1643 2077 1689 2111
rect 1723 2077 1769 2111
rect 1803 2077 1849 2111
rect 1883 2077 1929 2111
rect 1963 2077 2009 2111
rect 2043 2077 2089 2111
rect 2123 2077 2169 2111
rect 2203 2077 2215 2111
rect -403 2071 2215 2077
rect -397 2031 -351 2071
rect -397 1997 -391 2031
rect -357 1997 -351 2031
rect -397 1951 -351 1997
rect -397 1917 -391 1951
rect -357 1917 -351 1951
rect -397 1871 -351 1917
rect -397 1837 -391 1871
rect -357 1837 -351 1871
rect -397 1791 -351 1837
rect -397 1757 -391 1791
rect -357 1757 -351 1791
rect -397 1711 -351 1757
rect -397 1677 -391 1711
rect -357 1677 -351 1711
rect -397 1631 -351 1677
rect -397 1597 -391 1631
rect -357 1597 -351 1631
rect -397 1551 -351 1597
rect -397 1517 -391 1551
rect -357 1517 -351 1551
rect -397 1471 -351 1517
rect -397 1437 -391 1471
rect -357 1437 -351 1471
rect -397 1391 -351 1437
rect -397 1357 -391 1391
rect -357 1357 -351 1391
rect -397 1311 -351 1357
rect -397 1277 -391 1311
rect -357 1277 -351 1311
rect -125 1457 -79 2071
rect 6 1760 74 1768
rect 6 1708 14 1760
rect 66 1708 74 1760
rect 6 1700 74 1708
rect 306 1760 374 1768
rect 306 1708 314 1760
rect 366 1708 374 1760
rect 306 1700 374 1708
rect 1346 1760 1414 1768
rect 1346 1708 1354 1760
rect 1406 1708 1414 1760
rect 1346 1700 1414 1708
rect 0 1632 680 1700
rect 884 1632 1876 1700
rect 158 1552 210 1558
rect 158 1494 210 1500
rect -125 1291 -119 1457
rect -397 1231 -351 1277
rect -397 1197 -391 1231
rect -357 1197 -351 1231
rect -128 1284 -119 1291
rect -85 1291 -79 1457
rect 161 1445 207 1457
rect -85 1284 -76 1291
rect -128 1225 -119 1232
rect -397 1151 -351 1197
rect -397 1117 -391 1151
rect -357 1117 -351 1151
rect -397 1071 -351 1117
rect -397 1037 -391 1071
rect -357 1037 -351 1071
rect -397 991 -351 1037
rect -397 957 -391 991
rect -357 957 -351 991
rect -397 911 -351 957
rect -397 877 -391 911
rect -357 877 -351 911
rect -397 831 -351 877
rect -397 797 -391 831
rect -357 797 -351 831
rect -397 751 -351 797
rect -397 717 -391 751
rect -357 717 -351 751
rect -397 671 -351 717
rect -397 637 -391 671
rect -357 637 -351 671
rect -397 591 -351 637
rect -397 557 -391 591
rect -357 557 -351 591
rect -397 511 -351 557
rect -397 477 -391 511
rect -357 477 -351 511
rect -397 431 -351 477
rect -397 397 -391 431
rect -357 397 -351 431
rect -397 351 -351 397
rect -397 317 -391 351
rect -357 317 -351 351
rect -397 271 -351 317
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
rect 158 532 210 538
rect 158 474 210 480
rect -125 271 -119 437
rect -397 237 -391 271
rect -357 237 -351 271
rect -397 191 -351 237
rect -128 264 -119 271
rect -85 271 -79 437
rect 161 425 207 437
rect -85 264 -76 271
rect -128 205 -119 212
rect -397 157 -391 191
rect -357 157 -351 191
rect -397 111 -351 157
rect -397 77 -391 111
rect -357 77 -351 111
rect -397 31 -351 77
rect -397 -3 -391 31
rect -357 -3 -351 31
rect -397 -49 -351 -3
rect -397 -83 -391 -49
rect -357 -83 -351 -49
rect -397 -129 -351 -83
rect -397 -163 -391 -129
rect -357 -163 -351 -129
rect -397 -209 -351 -163
rect -397 -243 -391 -209
rect -357 -243 -351 -209
rect -397 -283 -351 -243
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
rect 1983 1457 2029 2071
rect 1513 1069 1519 1445
rect 1553 1069 1559 1445
rect 1513 1057 1559 1069
rect 1669 1445 1715 1457
rect 1669 1069 1675 1445
rect 1709 1069 1715 1445
rect 1983 1291 1989 1457
rect 1980 1284 1989 1291
rect 2023 1291 2029 1457
rect 2163 2031 2209 2071
rect 2163 1997 2169 2031
rect 2203 1997 2209 2031
rect 2163 1951 2209 1997
rect 2163 1917 2169 1951
rect 2203 1917 2209 1951
rect 2163 1871 2209 1917
rect 2163 1837 2169 1871
rect 2203 1837 2209 1871
rect 2163 1791 2209 1837
rect 2163 1757 2169 1791
rect 2203 1757 2209 1791
rect 2163 1711 2209 1757
rect 2163 1677 2169 1711
rect 2203 1677 2209 1711
rect 2163 1631 2209 1677
rect 2163 1597 2169 1631
rect 2203 1597 2209 1631
rect 2163 1551 2209 1597
rect 2163 1517 2169 1551
rect 2203 1517 2209 1551
rect 2163 1471 2209 1517
rect 2163 1437 2169 1471
rect 2203 1437 2209 1471
rect 2163 1391 2209 1437
rect 2163 1357 2169 1391
rect 2203 1357 2209 1391
rect 2163 1311 2209 1357
rect 2023 1284 2032 1291
rect 1980 1225 1989 1232
rect 1510 1014 1562 1020
rect 1510 956 1562 962
rect 1669 884 1715 1069
rect 1983 1057 1989 1225
rect 2023 1225 2032 1232
rect 2163 1277 2169 1311
rect 2203 1277 2209 1311
rect 2163 1231 2209 1277
rect 2023 1057 2029 1225
rect 884 816 1876 884
rect 1346 680 1414 816
rect 884 612 1876 680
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
rect 1983 437 2029 1057
rect 1513 49 1519 425
rect 1553 49 1559 425
rect 1513 37 1559 49
rect 1669 425 1715 437
rect 1669 49 1675 425
rect 1709 49 1715 425
rect 1983 271 1989 437
rect 1980 264 1989 271
rect 2023 271 2029 437
rect 2163 1197 2169 1231
rect 2203 1197 2209 1231
rect 2163 1151 2209 1197
rect 2163 1117 2169 1151
rect 2203 1117 2209 1151
rect 2163 1071 2209 1117
rect 2163 1037 2169 1071
rect 2203 1037 2209 1071
rect 2163 991 2209 1037
rect 2163 957 2169 991
rect 2203 957 2209 991
rect 2163 911 2209 957
rect 2163 877 2169 911
rect 2203 877 2209 911
rect 2163 831 2209 877
rect 2163 797 2169 831
rect 2203 797 2209 831
rect 2163 751 2209 797
rect 2163 717 2169 751
rect 2203 717 2209 751
rect 2163 671 2209 717
rect 2163 637 2169 671
rect 2203 637 2209 671
rect 2163 591 2209 637
rect 2163 557 2169 591
rect 2203 557 2209 591
rect 2163 511 2209 557
rect 2163 477 2169 511
rect 2203 477 2209 511
rect 2163 431 2209 477
rect 2163 397 2169 431
rect 2203 397 2209 431
rect 2163 351 2209 397
rect 2163 317 2169 351
rect 2203 317 2209 351
rect 2163 271 2209 317
rect 2023 264 2032 271
rect 1980 205 1989 212
rect 1510 -6 1562 0
rect 1510 -64 1562 -58
rect 1669 -136 1715 49
rect 1983 37 1989 205
rect 2023 205 2032 212
rect 2163 237 2169 271
rect 2203 237 2209 271
rect 2023 37 2029 205
rect 0 -204 1876 -136
rect 1983 -283 2029 37
rect 2163 191 2209 237
rect 2163 157 2169 191
rect 2203 157 2209 191
rect 2163 111 2209 157
rect 2163 77 2169 111
rect 2203 77 2209 111
rect 2163 31 2209 77
rect 2163 -3 2169 31
rect 2203 -3 2209 31
rect 2163 -49 2209 -3
rect 2163 -83 2169 -49
rect 2203 -83 2209 -49
rect 2163 -129 2209 -83
rect 2163 -163 2169 -129
rect 2203 -163 2209 -129
rect 2163 -209 2209 -163
rect 2163 -243 2169 -209
rect 2203 -243 2209 -209
rect 2163 -283 2209 -243
rect -403 -289 2215 -283
rect -403 -323 -391 -289
rect -357 -323 -311 -289
rect -277 -323 -231 -289
rect -197 -323 -151 -289
rect -117 -323 -71 -289
rect -37 -323 9 -289
rect 43 -323 89 -289
rect 123 -323 169 -289
rect 203 -323 249 -289
rect 283 -323 329 -289
rect 363 -323 409 -289
rect 443 -323 489 -289
rect 523 -323 569 -289
rect 603 -323 649 -289
rect 683 -323 729 -289
rect 763 -323 809 -289
rect 843 -323 889 -289
rect 923 -323 969 -289
rect 1003 -323 1049 -289
rect 1083 -323 1129 -289
rect 1163 -323 1209 -289
rect 1243 -323 1289 -289
rect 1323 -323 1369 -289
rect 1403 -323 1449 -289
rect 1483 -323 1529 -289
rect 1563 -323 1609 -289
rect 1643 -323 1689 -289
rect 1723 -323 1769 -289
rect 1803 -323 1849 -289
rect 1883 -323 1929 -289
rect 1963 -323 2009 -289
rect 2043 -323 2089 -289
rect 2123 -323 2169 -289
rect 2203 -323 2215 -289
rect -403 -329 2215 -323
rect -397 -335 -351 -329
rect 2163 -335 2209 -329
<< via1 >>
rect 14 1708 66 1760
rect 314 1708 366 1760
rect 1354 1708 1406 1760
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
rect 1980 1232 1989 1284
rect 1989 1232 2023 1284
rect 2023 1232 2032 1284
rect 1510 1005 1562 1014
rect 1510 971 1519 1005
rect 1519 971 1553 1005
rect 1553 971 1562 1005
rect 1510 962 1562 971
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
rect 1980 212 1989 264
rect 1989 212 2023 264
rect 2023 212 2032 264
rect 1510 -15 1562 -6
rect 1510 -49 1519 -15
rect 1519 -49 1553 -15
rect 1553 -49 1562 -15
rect 1510 -58 1562 -49
<< metal2 >>
rect 216 1854 464 1918
rect 1256 1854 1504 1918
rect 10 1766 70 1780
rect -224 1760 72 1766
rect -224 1708 14 1760
rect 66 1708 72 1760
rect -224 1702 72 1708
rect 308 1760 372 1854
rect 308 1708 314 1760
rect 366 1708 372 1760
rect 308 1702 372 1708
rect 1348 1760 1412 1854
rect 1348 1708 1354 1760
rect 1406 1708 1412 1760
rect 1348 1702 1412 1708
rect -224 0 -160 1702
rect 10 1688 70 1702
rect 310 1688 370 1702
rect 1350 1688 1410 1702
rect 158 1552 522 1558
rect 210 1500 470 1552
rect 158 1494 522 1500
rect -132 1286 -72 1304
rect -132 1230 -130 1286
rect -74 1230 -72 1286
rect -132 1212 -72 1230
rect 158 1020 210 1494
rect 470 1020 522 1494
rect 1042 1552 1718 1558
rect 1094 1500 1354 1552
rect 1406 1500 1666 1552
rect 1042 1494 1718 1500
rect 752 1286 812 1304
rect 752 1230 754 1286
rect 810 1230 812 1286
rect 752 1212 812 1230
rect 1042 1020 1094 1494
rect 1666 1020 1718 1494
rect 1976 1286 2036 1304
rect 1976 1230 1978 1286
rect 2034 1230 2036 1286
rect 1976 1212 2036 1230
rect 158 1014 1718 1020
rect 158 962 314 1014
rect 366 962 1198 1014
rect 1250 962 1510 1014
rect 1562 962 1718 1014
rect 158 956 1718 962
rect 290 842 354 956
rect 158 532 522 538
rect 210 480 470 532
rect 158 474 522 480
rect -132 266 -72 284
rect -132 210 -130 266
rect -74 210 -72 266
rect -132 192 -72 210
rect 158 0 210 474
rect 470 0 522 474
rect 1042 532 1718 538
rect 1094 480 1354 532
rect 1406 480 1666 532
rect 1042 474 1718 480
rect 752 266 812 284
rect 752 210 754 266
rect 810 210 812 266
rect 752 192 812 210
rect 1042 0 1094 474
rect 1666 0 1718 474
rect 1976 266 2036 284
rect 1976 210 1978 266
rect 2034 210 2036 266
rect 1976 192 2036 210
rect -224 -6 1718 0
rect -224 -58 314 -6
rect 366 -58 1198 -6
rect 1250 -58 1510 -6
rect 1562 -58 1718 -6
rect -224 -64 1718 -58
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
rect 1978 1284 2034 1286
rect 1978 1232 1980 1284
rect 1980 1232 2032 1284
rect 2032 1232 2034 1284
rect 1978 1230 2034 1232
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
rect 1978 264 2034 266
rect 1978 212 1980 264
rect 1980 212 2032 264
rect 2032 212 2034 264
rect 1978 210 2034 212
<< metal3 >>
rect -135 1286 2039 1291
rect -135 1230 -130 1286
rect -74 1230 754 1286
rect 810 1230 1978 1286
rect 2034 1230 2039 1286
rect -135 1225 2039 1230
rect -135 266 2039 271
rect -135 210 -130 266
rect -74 210 754 266
rect 810 210 1978 266
rect 2034 210 2039 266
rect -135 205 2039 210
<< labels >>
rlabel metal2 308 1872 336 1900 0 iin
port 1 nsew
rlabel metal2 1320 1872 1348 1900 0 iout
port 2 nsew
rlabel metal2 308 860 336 888 0 vcas
port 3 nsew
rlabel metal1 20 -184 48 -156 0 s
port 4 nsew
rlabel metal1 836 -320 864 -292 0 b
port 5 nsew
<< end >>
