magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -279 1123 2443 1147
rect -279 1089 -255 1123
rect -221 1089 -175 1123
rect -141 1089 -95 1123
rect -61 1089 -15 1123
rect 19 1089 65 1123
rect 99 1089 145 1123
rect 179 1089 225 1123
rect 259 1089 305 1123
rect 339 1089 385 1123
rect 419 1089 465 1123
rect 499 1089 545 1123
rect 579 1089 625 1123
rect 659 1089 705 1123
rect 739 1089 785 1123
rect 819 1089 865 1123
rect 899 1089 945 1123
rect 979 1089 1025 1123
rect 1059 1089 1105 1123
rect 1139 1089 1185 1123
rect 1219 1089 1265 1123
rect 1299 1089 1345 1123
rect 1379 1089 1425 1123
rect 1459 1089 1505 1123
rect 1539 1089 1585 1123
rect 1619 1089 1665 1123
rect 1699 1089 1745 1123
rect 1779 1089 1825 1123
rect 1859 1089 1905 1123
rect 1939 1089 1985 1123
rect 2019 1089 2065 1123
rect 2099 1089 2145 1123
rect 2179 1089 2225 1123
rect 2259 1089 2305 1123
rect 2339 1089 2385 1123
rect 2419 1089 2443 1123
rect -279 1065 2443 1089
rect -279 1043 -197 1065
rect -279 1009 -255 1043
rect -221 1009 -197 1043
rect -279 963 -197 1009
rect -279 929 -255 963
rect -221 929 -197 963
rect -279 883 -197 929
rect 2361 1043 2443 1065
rect 2361 1009 2385 1043
rect 2419 1009 2443 1043
rect 2361 963 2443 1009
rect 2361 929 2385 963
rect 2419 929 2443 963
rect -279 849 -255 883
rect -221 849 -197 883
rect -279 803 -197 849
rect -279 769 -255 803
rect -221 769 -197 803
rect -279 723 -197 769
rect -279 689 -255 723
rect -221 689 -197 723
rect -279 643 -197 689
rect -279 609 -255 643
rect -221 609 -197 643
rect -279 563 -197 609
rect -279 529 -255 563
rect -221 529 -197 563
rect -279 483 -197 529
rect -279 449 -255 483
rect -221 449 -197 483
rect -279 403 -197 449
rect -279 369 -255 403
rect -221 369 -197 403
rect -279 323 -197 369
rect -279 289 -255 323
rect -221 289 -197 323
rect -279 243 -197 289
rect -279 209 -255 243
rect -221 209 -197 243
rect -279 163 -197 209
rect -279 129 -255 163
rect -221 129 -197 163
rect -279 83 -197 129
rect -279 49 -255 83
rect -221 49 -197 83
rect -279 3 -197 49
rect -279 -31 -255 3
rect -221 -31 -197 3
rect -279 -77 -197 -31
rect -279 -111 -255 -77
rect -221 -111 -197 -77
rect -279 -157 -197 -111
rect -279 -191 -255 -157
rect -221 -191 -197 -157
rect -279 -237 -197 -191
rect -279 -271 -255 -237
rect -221 -271 -197 -237
rect -279 -317 -197 -271
rect -279 -351 -255 -317
rect -221 -351 -197 -317
rect -279 -397 -197 -351
rect -279 -431 -255 -397
rect -221 -431 -197 -397
rect -279 -477 -197 -431
rect -279 -511 -255 -477
rect -221 -511 -197 -477
rect -279 -557 -197 -511
rect -279 -591 -255 -557
rect -221 -591 -197 -557
rect -279 -637 -197 -591
rect -279 -671 -255 -637
rect -221 -671 -197 -637
rect -279 -717 -197 -671
rect -279 -751 -255 -717
rect -221 -751 -197 -717
rect -279 -797 -197 -751
rect -279 -831 -255 -797
rect -221 -831 -197 -797
rect -279 -877 -197 -831
rect -279 -911 -255 -877
rect -221 -911 -197 -877
rect -279 -957 -197 -911
rect 2361 883 2443 929
rect 2361 849 2385 883
rect 2419 849 2443 883
rect 2361 803 2443 849
rect 2361 769 2385 803
rect 2419 769 2443 803
rect 2361 723 2443 769
rect 2361 689 2385 723
rect 2419 689 2443 723
rect 2361 643 2443 689
rect 2361 609 2385 643
rect 2419 609 2443 643
rect 2361 563 2443 609
rect 2361 529 2385 563
rect 2419 529 2443 563
rect 2361 483 2443 529
rect 2361 449 2385 483
rect 2419 449 2443 483
rect 2361 403 2443 449
rect 2361 369 2385 403
rect 2419 369 2443 403
rect 2361 323 2443 369
rect 2361 289 2385 323
rect 2419 289 2443 323
rect 2361 243 2443 289
rect 2361 209 2385 243
rect 2419 209 2443 243
rect 2361 163 2443 209
rect 2361 129 2385 163
rect 2419 129 2443 163
rect 2361 83 2443 129
rect 2361 49 2385 83
rect 2419 49 2443 83
rect 2361 3 2443 49
rect 2361 -31 2385 3
rect 2419 -31 2443 3
rect 2361 -77 2443 -31
rect 2361 -111 2385 -77
rect 2419 -111 2443 -77
rect 2361 -157 2443 -111
rect 2361 -191 2385 -157
rect 2419 -191 2443 -157
rect 2361 -237 2443 -191
rect 2361 -271 2385 -237
rect 2419 -271 2443 -237
rect 2361 -317 2443 -271
rect 2361 -351 2385 -317
rect 2419 -351 2443 -317
rect 2361 -397 2443 -351
rect 2361 -431 2385 -397
rect 2419 -431 2443 -397
rect 2361 -477 2443 -431
rect 2361 -511 2385 -477
rect 2419 -511 2443 -477
rect 2361 -557 2443 -511
rect 2361 -591 2385 -557
rect 2419 -591 2443 -557
rect 2361 -637 2443 -591
rect 2361 -671 2385 -637
rect 2419 -671 2443 -637
rect 2361 -717 2443 -671
rect 2361 -751 2385 -717
rect 2419 -751 2443 -717
rect 2361 -797 2443 -751
rect 2361 -831 2385 -797
rect 2419 -831 2443 -797
rect 2361 -877 2443 -831
rect 2361 -911 2385 -877
rect 2419 -911 2443 -877
rect -279 -991 -255 -957
rect -221 -991 -197 -957
rect -279 -1013 -197 -991
rect 2361 -957 2443 -911
rect 2361 -991 2385 -957
rect 2419 -991 2443 -957
rect 2361 -1013 2443 -991
rect -279 -1037 2443 -1013
rect -279 -1071 -255 -1037
rect -221 -1071 -175 -1037
rect -141 -1071 -95 -1037
rect -61 -1071 -15 -1037
rect 19 -1071 65 -1037
rect 99 -1071 145 -1037
rect 179 -1071 225 -1037
rect 259 -1071 305 -1037
rect 339 -1071 385 -1037
rect 419 -1071 465 -1037
rect 499 -1071 545 -1037
rect 579 -1071 625 -1037
rect 659 -1071 705 -1037
rect 739 -1071 785 -1037
rect 819 -1071 865 -1037
rect 899 -1071 945 -1037
rect 979 -1071 1025 -1037
rect 1059 -1071 1105 -1037
rect 1139 -1071 1185 -1037
rect 1219 -1071 1265 -1037
rect 1299 -1071 1345 -1037
rect 1379 -1071 1425 -1037
rect 1459 -1071 1505 -1037
rect 1539 -1071 1585 -1037
rect 1619 -1071 1665 -1037
rect 1699 -1071 1745 -1037
rect 1779 -1071 1825 -1037
rect 1859 -1071 1905 -1037
rect 1939 -1071 1985 -1037
rect 2019 -1071 2065 -1037
rect 2099 -1071 2145 -1037
rect 2179 -1071 2225 -1037
rect 2259 -1071 2305 -1037
rect 2339 -1071 2385 -1037
rect 2419 -1071 2443 -1037
rect -279 -1095 2443 -1071
<< psubdiffcont >>
rect -255 1089 -221 1123
rect -175 1089 -141 1123
rect -95 1089 -61 1123
rect -15 1089 19 1123
rect 65 1089 99 1123
rect 145 1089 179 1123
rect 225 1089 259 1123
rect 305 1089 339 1123
rect 385 1089 419 1123
rect 465 1089 499 1123
rect 545 1089 579 1123
rect 625 1089 659 1123
rect 705 1089 739 1123
rect 785 1089 819 1123
rect 865 1089 899 1123
rect 945 1089 979 1123
rect 1025 1089 1059 1123
rect 1105 1089 1139 1123
rect 1185 1089 1219 1123
rect 1265 1089 1299 1123
rect 1345 1089 1379 1123
rect 1425 1089 1459 1123
rect 1505 1089 1539 1123
rect 1585 1089 1619 1123
rect 1665 1089 1699 1123
rect 1745 1089 1779 1123
rect 1825 1089 1859 1123
rect 1905 1089 1939 1123
rect 1985 1089 2019 1123
rect 2065 1089 2099 1123
rect 2145 1089 2179 1123
rect 2225 1089 2259 1123
rect 2305 1089 2339 1123
rect 2385 1089 2419 1123
rect -255 1009 -221 1043
rect -255 929 -221 963
rect 2385 1009 2419 1043
rect 2385 929 2419 963
rect -255 849 -221 883
rect -255 769 -221 803
rect -255 689 -221 723
rect -255 609 -221 643
rect -255 529 -221 563
rect -255 449 -221 483
rect -255 369 -221 403
rect -255 289 -221 323
rect -255 209 -221 243
rect -255 129 -221 163
rect -255 49 -221 83
rect -255 -31 -221 3
rect -255 -111 -221 -77
rect -255 -191 -221 -157
rect -255 -271 -221 -237
rect -255 -351 -221 -317
rect -255 -431 -221 -397
rect -255 -511 -221 -477
rect -255 -591 -221 -557
rect -255 -671 -221 -637
rect -255 -751 -221 -717
rect -255 -831 -221 -797
rect -255 -911 -221 -877
rect 2385 849 2419 883
rect 2385 769 2419 803
rect 2385 689 2419 723
rect 2385 609 2419 643
rect 2385 529 2419 563
rect 2385 449 2419 483
rect 2385 369 2419 403
rect 2385 289 2419 323
rect 2385 209 2419 243
rect 2385 129 2419 163
rect 2385 49 2419 83
rect 2385 -31 2419 3
rect 2385 -111 2419 -77
rect 2385 -191 2419 -157
rect 2385 -271 2419 -237
rect 2385 -351 2419 -317
rect 2385 -431 2419 -397
rect 2385 -511 2419 -477
rect 2385 -591 2419 -557
rect 2385 -671 2419 -637
rect 2385 -751 2419 -717
rect 2385 -831 2419 -797
rect 2385 -911 2419 -877
rect -255 -991 -221 -957
rect 2385 -991 2419 -957
rect -255 -1071 -221 -1037
rect -175 -1071 -141 -1037
rect -95 -1071 -61 -1037
rect -15 -1071 19 -1037
rect 65 -1071 99 -1037
rect 145 -1071 179 -1037
rect 225 -1071 259 -1037
rect 305 -1071 339 -1037
rect 385 -1071 419 -1037
rect 465 -1071 499 -1037
rect 545 -1071 579 -1037
rect 625 -1071 659 -1037
rect 705 -1071 739 -1037
rect 785 -1071 819 -1037
rect 865 -1071 899 -1037
rect 945 -1071 979 -1037
rect 1025 -1071 1059 -1037
rect 1105 -1071 1139 -1037
rect 1185 -1071 1219 -1037
rect 1265 -1071 1299 -1037
rect 1345 -1071 1379 -1037
rect 1425 -1071 1459 -1037
rect 1505 -1071 1539 -1037
rect 1585 -1071 1619 -1037
rect 1665 -1071 1699 -1037
rect 1745 -1071 1779 -1037
rect 1825 -1071 1859 -1037
rect 1905 -1071 1939 -1037
rect 1985 -1071 2019 -1037
rect 2065 -1071 2099 -1037
rect 2145 -1071 2179 -1037
rect 2225 -1071 2259 -1037
rect 2305 -1071 2339 -1037
rect 2385 -1071 2419 -1037
<< xpolycontact >>
rect -35 484 35 916
rect -35 -916 35 -484
rect 131 484 201 916
rect 131 -916 201 -484
rect 297 484 367 916
rect 297 -916 367 -484
rect 463 484 533 916
rect 463 -916 533 -484
rect 629 484 699 916
rect 629 -916 699 -484
rect 795 484 865 916
rect 795 -916 865 -484
rect 961 484 1031 916
rect 961 -916 1031 -484
rect 1127 484 1197 916
rect 1127 -916 1197 -484
rect 1293 484 1363 916
rect 1293 -916 1363 -484
rect 1459 484 1529 916
rect 1459 -916 1529 -484
rect 1625 484 1695 916
rect 1625 -916 1695 -484
rect 1791 484 1861 916
rect 1791 -916 1861 -484
rect 1957 484 2027 916
rect 1957 -916 2027 -484
rect 2123 484 2193 916
rect 2123 -916 2193 -484
<< ppolyres >>
rect -35 -484 35 484
rect 131 -484 201 484
rect 297 -484 367 484
rect 463 -484 533 484
rect 629 -484 699 484
rect 795 -484 865 484
rect 961 -484 1031 484
rect 1127 -484 1197 484
rect 1293 -484 1363 484
rect 1459 -484 1529 484
rect 1625 -484 1695 484
rect 1791 -484 1861 484
rect 1957 -484 2027 484
rect 2123 -484 2193 484
<< locali >>
rect -255 1123 -221 1139
rect 2385 1123 2419 1139
rect -271 1089 -255 1123
rect -221 1089 -175 1123
rect -141 1089 -95 1123
rect -61 1089 -15 1123
rect 19 1089 65 1123
rect 99 1089 145 1123
rect 179 1089 225 1123
rect 259 1089 305 1123
rect 339 1089 385 1123
rect 419 1089 465 1123
rect 499 1089 545 1123
rect 579 1089 625 1123
rect 659 1089 705 1123
rect 739 1089 785 1123
rect 819 1089 865 1123
rect 899 1089 945 1123
rect 979 1089 1025 1123
rect 1059 1089 1105 1123
rect 1139 1089 1185 1123
rect 1219 1089 1265 1123
rect 1299 1089 1345 1123
rect 1379 1089 1425 1123
rect 1459 1089 1505 1123
rect 1539 1089 1585 1123
rect 1619 1089 1665 1123
rect 1699 1089 1745 1123
rect 1779 1089 1825 1123
rect 1859 1089 1905 1123
rect 1939 1089 1985 1123
rect 2019 1089 2065 1123
rect 2099 1089 2145 1123
rect 2179 1089 2225 1123
rect 2259 1089 2305 1123
rect 2339 1089 2385 1123
rect 2419 1089 2435 1123
rect -255 1043 -221 1089
rect -255 963 -221 1009
rect -255 883 -221 929
rect 2385 1043 2419 1089
rect 2385 963 2419 1009
rect -255 803 -221 849
rect -255 723 -221 769
rect -255 643 -221 689
rect -255 563 -221 609
rect -255 483 -221 529
rect 2385 883 2419 929
rect 2385 803 2419 849
rect 2385 723 2419 769
rect 2385 643 2419 689
rect 2385 563 2419 609
rect -255 403 -221 449
rect -255 323 -221 369
rect -255 243 -221 289
rect -255 163 -221 209
rect -255 83 -221 129
rect -255 3 -221 49
rect -255 -77 -221 -31
rect -255 -157 -221 -111
rect -255 -237 -221 -191
rect -255 -317 -221 -271
rect -255 -397 -221 -351
rect -255 -477 -221 -431
rect 2385 483 2419 529
rect 2385 403 2419 449
rect 2385 323 2419 369
rect 2385 243 2419 289
rect 2385 163 2419 209
rect 2385 83 2419 129
rect 2385 3 2419 49
rect 2385 -77 2419 -31
rect 2385 -157 2419 -111
rect 2385 -237 2419 -191
rect 2385 -317 2419 -271
rect 2385 -397 2419 -351
rect 2385 -477 2419 -431
rect -255 -557 -221 -511
rect -255 -637 -221 -591
rect -255 -717 -221 -671
rect -255 -797 -221 -751
rect -255 -877 -221 -831
rect -255 -957 -221 -911
rect 2385 -557 2419 -511
rect 2385 -637 2419 -591
rect 2385 -717 2419 -671
rect 2385 -797 2419 -751
rect 2385 -877 2419 -831
rect -255 -1037 -221 -991
rect 2385 -957 2419 -911
rect 2385 -1037 2419 -991
rect -271 -1071 -255 -1037
rect -221 -1071 -175 -1037
rect -141 -1071 -95 -1037
rect -61 -1071 -15 -1037
rect 19 -1071 65 -1037
rect 99 -1071 145 -1037
rect 179 -1071 225 -1037
rect 259 -1071 305 -1037
rect 339 -1071 385 -1037
rect 419 -1071 465 -1037
rect 499 -1071 545 -1037
rect 579 -1071 625 -1037
rect 659 -1071 705 -1037
rect 739 -1071 785 -1037
rect 819 -1071 865 -1037
rect 899 -1071 945 -1037
rect 979 -1071 1025 -1037
rect 1059 -1071 1105 -1037
rect 1139 -1071 1185 -1037
rect 1219 -1071 1265 -1037
rect 1299 -1071 1345 -1037
rect 1379 -1071 1425 -1037
rect 1459 -1071 1505 -1037
rect 1539 -1071 1585 -1037
rect 1619 -1071 1665 -1037
rect 1699 -1071 1745 -1037
rect 1779 -1071 1825 -1037
rect 1859 -1071 1905 -1037
rect 1939 -1071 1985 -1037
rect 2019 -1071 2065 -1037
rect 2099 -1071 2145 -1037
rect 2179 -1071 2225 -1037
rect 2259 -1071 2305 -1037
rect 2339 -1071 2385 -1037
rect 2419 -1071 2435 -1037
rect -255 -1087 -221 -1071
rect 2385 -1087 2419 -1071
<< viali >>
rect -255 1089 -221 1123
rect -175 1089 -141 1123
rect -95 1089 -61 1123
rect -15 1089 19 1123
rect 65 1089 99 1123
rect 145 1089 179 1123
rect 225 1089 259 1123
rect 305 1089 339 1123
rect 385 1089 419 1123
rect 465 1089 499 1123
rect 545 1089 579 1123
rect 625 1089 659 1123
rect 705 1089 739 1123
rect 785 1089 819 1123
rect 865 1089 899 1123
rect 945 1089 979 1123
rect 1025 1089 1059 1123
rect 1105 1089 1139 1123
rect 1185 1089 1219 1123
rect 1265 1089 1299 1123
rect 1345 1089 1379 1123
rect 1425 1089 1459 1123
rect 1505 1089 1539 1123
rect 1585 1089 1619 1123
rect 1665 1089 1699 1123
rect 1745 1089 1779 1123
rect 1825 1089 1859 1123
rect 1905 1089 1939 1123
rect 1985 1089 2019 1123
rect 2065 1089 2099 1123
rect 2145 1089 2179 1123
rect 2225 1089 2259 1123
rect 2305 1089 2339 1123
rect 2385 1089 2419 1123
rect -255 1009 -221 1043
rect -255 929 -221 963
rect 2385 1009 2419 1043
rect 2385 929 2419 963
rect -255 849 -221 883
rect -255 769 -221 803
rect -255 689 -221 723
rect -255 609 -221 643
rect -255 529 -221 563
rect -19 501 19 898
rect 147 501 185 898
rect 313 501 351 898
rect 479 501 517 898
rect 645 501 683 898
rect 811 501 849 898
rect 977 501 1015 898
rect 1143 501 1181 898
rect 1309 501 1347 898
rect 1475 501 1513 898
rect 1641 501 1679 898
rect 1807 501 1845 898
rect 1973 501 2011 898
rect 2139 501 2177 898
rect 2385 849 2419 883
rect 2385 769 2419 803
rect 2385 689 2419 723
rect 2385 609 2419 643
rect 2385 529 2419 563
rect -255 449 -221 483
rect -255 369 -221 403
rect -255 289 -221 323
rect -255 209 -221 243
rect -255 129 -221 163
rect -255 49 -221 83
rect -255 -31 -221 3
rect -255 -111 -221 -77
rect -255 -191 -221 -157
rect -255 -271 -221 -237
rect -255 -351 -221 -317
rect -255 -431 -221 -397
rect -255 -511 -221 -477
rect 2385 449 2419 483
rect 2385 369 2419 403
rect 2385 289 2419 323
rect 2385 209 2419 243
rect 2385 129 2419 163
rect 2385 49 2419 83
rect 2385 -31 2419 3
rect 2385 -111 2419 -77
rect 2385 -191 2419 -157
rect 2385 -271 2419 -237
rect 2385 -351 2419 -317
rect 2385 -431 2419 -397
rect -255 -591 -221 -557
rect -255 -671 -221 -637
rect -255 -751 -221 -717
rect -255 -831 -221 -797
rect -255 -911 -221 -877
rect -19 -898 19 -501
rect 147 -898 185 -501
rect 313 -898 351 -501
rect 479 -898 517 -501
rect 645 -898 683 -501
rect 811 -898 849 -501
rect 977 -898 1015 -501
rect 1143 -898 1181 -501
rect 1309 -898 1347 -501
rect 1475 -898 1513 -501
rect 1641 -898 1679 -501
rect 1807 -898 1845 -501
rect 1973 -898 2011 -501
rect 2139 -898 2177 -501
rect 2385 -511 2419 -477
rect 2385 -591 2419 -557
rect 2385 -671 2419 -637
rect 2385 -751 2419 -717
rect 2385 -831 2419 -797
rect 2385 -911 2419 -877
rect -255 -991 -221 -957
rect 2385 -991 2419 -957
rect -255 -1071 -221 -1037
rect -175 -1071 -141 -1037
rect -95 -1071 -61 -1037
rect -15 -1071 19 -1037
rect 65 -1071 99 -1037
rect 145 -1071 179 -1037
rect 225 -1071 259 -1037
rect 305 -1071 339 -1037
rect 385 -1071 419 -1037
rect 465 -1071 499 -1037
rect 545 -1071 579 -1037
rect 625 -1071 659 -1037
rect 705 -1071 739 -1037
rect 785 -1071 819 -1037
rect 865 -1071 899 -1037
rect 945 -1071 979 -1037
rect 1025 -1071 1059 -1037
rect 1105 -1071 1139 -1037
rect 1185 -1071 1219 -1037
rect 1265 -1071 1299 -1037
rect 1345 -1071 1379 -1037
rect 1425 -1071 1459 -1037
rect 1505 -1071 1539 -1037
rect 1585 -1071 1619 -1037
rect 1665 -1071 1699 -1037
rect 1745 -1071 1779 -1037
rect 1825 -1071 1859 -1037
rect 1905 -1071 1939 -1037
rect 1985 -1071 2019 -1037
rect 2065 -1071 2099 -1037
rect 2145 -1071 2179 -1037
rect 2225 -1071 2259 -1037
rect 2305 -1071 2339 -1037
rect 2385 -1071 2419 -1037
<< metal1 >>
rect -261 1129 -215 1135
rect 2379 1129 2425 1135
rect -267 1123 2431 1129
rect -267 1089 -255 1123
rect -221 1089 -175 1123
rect -141 1089 -95 1123
rect -61 1089 -15 1123
rect 19 1089 65 1123
rect 99 1089 145 1123
rect 179 1089 225 1123
rect 259 1089 305 1123
rect 339 1089 385 1123
rect 419 1089 465 1123
rect 499 1089 545 1123
rect 579 1089 625 1123
rect 659 1089 705 1123
rect 739 1089 785 1123
rect 819 1089 865 1123
rect 899 1089 945 1123
rect 979 1089 1025 1123
rect 1059 1089 1105 1123
rect 1139 1089 1185 1123
rect 1219 1089 1265 1123
rect 1299 1089 1345 1123
rect 1379 1089 1425 1123
rect 1459 1089 1505 1123
rect 1539 1089 1585 1123
rect 1619 1089 1665 1123
rect 1699 1089 1745 1123
rect 1779 1089 1825 1123
rect 1859 1089 1905 1123
rect 1939 1089 1985 1123
rect 2019 1089 2065 1123
rect 2099 1089 2145 1123
rect 2179 1089 2225 1123
rect 2259 1089 2305 1123
rect 2339 1089 2385 1123
rect 2419 1089 2431 1123
rect -267 1083 2431 1089
rect -261 1043 -215 1083
rect -261 1009 -255 1043
rect -221 1009 -215 1043
rect -261 963 -215 1009
rect -261 929 -255 963
rect -221 929 -215 963
rect -261 883 -215 929
rect 2379 1043 2425 1083
rect 2379 1009 2385 1043
rect 2419 1009 2425 1043
rect 2379 963 2425 1009
rect 2379 929 2385 963
rect 2419 929 2425 963
rect -261 849 -255 883
rect -221 849 -215 883
rect -261 803 -215 849
rect -261 769 -255 803
rect -221 769 -215 803
rect -261 723 -215 769
rect -261 689 -255 723
rect -221 689 -215 723
rect -261 680 -215 689
rect -25 898 25 910
rect -25 680 -19 898
rect -272 643 -19 680
rect -272 612 -255 643
rect -261 609 -255 612
rect -221 612 -19 643
rect -221 609 -215 612
rect -261 563 -215 609
rect -261 529 -255 563
rect -221 529 -215 563
rect -261 483 -215 529
rect -25 501 -19 612
rect 19 680 25 898
rect 141 898 191 910
rect 141 680 147 898
rect 19 612 34 680
rect 132 612 147 680
rect 19 501 25 612
rect -25 489 25 501
rect 141 501 147 612
rect 185 680 191 898
rect 307 898 357 910
rect 307 680 313 898
rect 185 612 313 680
rect 185 501 191 612
rect 141 489 191 501
rect 307 501 313 612
rect 351 680 357 898
rect 473 898 523 910
rect 473 680 479 898
rect 351 612 479 680
rect 351 501 357 612
rect 307 489 357 501
rect 473 501 479 612
rect 517 680 523 898
rect 639 898 689 910
rect 639 680 645 898
rect 517 612 645 680
rect 517 501 523 612
rect 473 489 523 501
rect 639 501 645 612
rect 683 680 689 898
rect 805 898 855 910
rect 805 680 811 898
rect 683 612 811 680
rect 683 501 689 612
rect 639 489 689 501
rect 805 501 811 612
rect 849 680 855 898
rect 971 898 1021 910
rect 971 680 977 898
rect 849 612 977 680
rect 849 501 855 612
rect 805 489 855 501
rect 971 501 977 612
rect 1015 680 1021 898
rect 1137 898 1187 910
rect 1137 680 1143 898
rect 1015 612 1143 680
rect 1015 501 1021 612
rect 971 489 1021 501
rect 1137 501 1143 612
rect 1181 680 1187 898
rect 1303 898 1353 910
rect 1303 680 1309 898
rect 1181 612 1309 680
rect 1181 501 1187 612
rect 1137 489 1187 501
rect 1303 501 1309 612
rect 1347 680 1353 898
rect 1469 898 1519 910
rect 1469 680 1475 898
rect 1347 612 1475 680
rect 1347 501 1353 612
rect 1303 489 1353 501
rect 1469 501 1475 612
rect 1513 680 1519 898
rect 1635 898 1685 910
rect 1635 680 1641 898
rect 1513 612 1641 680
rect 1513 501 1519 612
rect 1469 489 1519 501
rect 1635 501 1641 612
rect 1679 680 1685 898
rect 1801 898 1851 910
rect 1801 680 1807 898
rect 1679 612 1807 680
rect 1679 501 1685 612
rect 1635 489 1685 501
rect 1801 501 1807 612
rect 1845 680 1851 898
rect 1967 898 2017 910
rect 1967 680 1973 898
rect 1845 612 1973 680
rect 1845 501 1851 612
rect 1801 489 1851 501
rect 1967 501 1973 612
rect 2011 680 2017 898
rect 2133 898 2183 910
rect 2133 680 2139 898
rect 2011 612 2026 680
rect 2124 612 2139 680
rect 2011 501 2017 612
rect 1967 489 2017 501
rect 2133 501 2139 612
rect 2177 680 2183 898
rect 2379 883 2425 929
rect 2379 849 2385 883
rect 2419 849 2425 883
rect 2379 803 2425 849
rect 2379 769 2385 803
rect 2419 769 2425 803
rect 2379 723 2425 769
rect 2379 689 2385 723
rect 2419 689 2425 723
rect 2379 680 2425 689
rect 2177 643 2436 680
rect 2177 612 2385 643
rect 2177 501 2183 612
rect 2133 489 2183 501
rect 2379 609 2385 612
rect 2419 612 2436 643
rect 2419 609 2425 612
rect 2379 563 2425 609
rect 2379 529 2385 563
rect 2419 529 2425 563
rect -261 449 -255 483
rect -221 449 -215 483
rect -261 403 -215 449
rect -261 369 -255 403
rect -221 369 -215 403
rect -261 323 -215 369
rect -261 289 -255 323
rect -221 289 -215 323
rect -261 243 -215 289
rect -261 209 -255 243
rect -221 209 -215 243
rect -261 163 -215 209
rect -261 129 -255 163
rect -221 129 -215 163
rect -261 83 -215 129
rect -261 49 -255 83
rect -221 49 -215 83
rect -261 3 -215 49
rect -261 -31 -255 3
rect -221 -31 -215 3
rect -261 -77 -215 -31
rect -261 -111 -255 -77
rect -221 -111 -215 -77
rect -261 -157 -215 -111
rect -261 -191 -255 -157
rect -221 -191 -215 -157
rect -261 -237 -215 -191
rect -261 -271 -255 -237
rect -221 -271 -215 -237
rect -261 -317 -215 -271
rect -261 -351 -255 -317
rect -221 -351 -215 -317
rect -261 -397 -215 -351
rect -261 -431 -255 -397
rect -221 -431 -215 -397
rect -261 -477 -215 -431
rect -261 -511 -255 -477
rect -221 -511 -215 -477
rect 2379 483 2425 529
rect 2379 449 2385 483
rect 2419 449 2425 483
rect 2379 403 2425 449
rect 2379 369 2385 403
rect 2419 369 2425 403
rect 2379 323 2425 369
rect 2379 289 2385 323
rect 2419 289 2425 323
rect 2379 243 2425 289
rect 2379 209 2385 243
rect 2419 209 2425 243
rect 2379 163 2425 209
rect 2379 129 2385 163
rect 2419 129 2425 163
rect 2379 83 2425 129
rect 2379 49 2385 83
rect 2419 49 2425 83
rect 2379 3 2425 49
rect 2379 -31 2385 3
rect 2419 -31 2425 3
rect 2379 -77 2425 -31
rect 2379 -111 2385 -77
rect 2419 -111 2425 -77
rect 2379 -157 2425 -111
rect 2379 -191 2385 -157
rect 2419 -191 2425 -157
rect 2379 -237 2425 -191
rect 2379 -271 2385 -237
rect 2419 -271 2425 -237
rect 2379 -317 2425 -271
rect 2379 -351 2385 -317
rect 2419 -351 2425 -317
rect 2379 -397 2425 -351
rect 2379 -431 2385 -397
rect 2419 -431 2425 -397
rect 2379 -477 2425 -431
rect -261 -557 -215 -511
rect -261 -591 -255 -557
rect -221 -591 -215 -557
rect -261 -612 -215 -591
rect -25 -501 25 -489
rect -25 -612 -19 -501
rect -272 -637 -19 -612
rect -272 -671 -255 -637
rect -221 -671 -19 -637
rect -272 -680 -19 -671
rect -261 -717 -215 -680
rect -261 -751 -255 -717
rect -221 -751 -215 -717
rect -261 -797 -215 -751
rect -261 -831 -255 -797
rect -221 -831 -215 -797
rect -261 -877 -215 -831
rect -261 -911 -255 -877
rect -221 -911 -215 -877
rect -25 -898 -19 -680
rect 19 -612 25 -501
rect 141 -501 191 -489
rect 141 -612 147 -501
rect 19 -680 34 -612
rect 132 -680 147 -612
rect 19 -898 25 -680
rect -25 -910 25 -898
rect 141 -898 147 -680
rect 185 -612 191 -501
rect 307 -501 357 -489
rect 307 -612 313 -501
rect 185 -680 313 -612
rect 185 -898 191 -680
rect 141 -910 191 -898
rect 307 -898 313 -680
rect 351 -612 357 -501
rect 473 -501 523 -489
rect 473 -612 479 -501
rect 351 -680 479 -612
rect 351 -898 357 -680
rect 307 -910 357 -898
rect 473 -898 479 -680
rect 517 -612 523 -501
rect 639 -501 689 -489
rect 639 -612 645 -501
rect 517 -680 645 -612
rect 517 -898 523 -680
rect 473 -910 523 -898
rect 639 -898 645 -680
rect 683 -612 689 -501
rect 805 -501 855 -489
rect 805 -612 811 -501
rect 683 -680 811 -612
rect 683 -898 689 -680
rect 639 -910 689 -898
rect 805 -898 811 -680
rect 849 -612 855 -501
rect 971 -501 1021 -489
rect 971 -612 977 -501
rect 849 -680 977 -612
rect 849 -898 855 -680
rect 805 -910 855 -898
rect 971 -898 977 -680
rect 1015 -612 1021 -501
rect 1137 -501 1187 -489
rect 1137 -612 1143 -501
rect 1015 -680 1143 -612
rect 1015 -898 1021 -680
rect 971 -910 1021 -898
rect 1137 -898 1143 -680
rect 1181 -612 1187 -501
rect 1303 -501 1353 -489
rect 1303 -612 1309 -501
rect 1181 -680 1309 -612
rect 1181 -898 1187 -680
rect 1137 -910 1187 -898
rect 1303 -898 1309 -680
rect 1347 -612 1353 -501
rect 1469 -501 1519 -489
rect 1469 -612 1475 -501
rect 1347 -680 1475 -612
rect 1347 -898 1353 -680
rect 1303 -910 1353 -898
rect 1469 -898 1475 -680
rect 1513 -612 1519 -501
rect 1635 -501 1685 -489
rect 1635 -612 1641 -501
rect 1513 -680 1641 -612
rect 1513 -898 1519 -680
rect 1469 -910 1519 -898
rect 1635 -898 1641 -680
rect 1679 -612 1685 -501
rect 1801 -501 1851 -489
rect 1801 -612 1807 -501
rect 1679 -680 1807 -612
rect 1679 -898 1685 -680
rect 1635 -910 1685 -898
rect 1801 -898 1807 -680
rect 1845 -612 1851 -501
rect 1967 -501 2017 -489
rect 1967 -612 1973 -501
rect 1845 -680 1973 -612
rect 1845 -898 1851 -680
rect 1801 -910 1851 -898
rect 1967 -898 1973 -680
rect 2011 -612 2017 -501
rect 2133 -501 2183 -489
rect 2133 -612 2139 -501
rect 2011 -680 2026 -612
rect 2124 -680 2139 -612
rect 2011 -898 2017 -680
rect 1967 -910 2017 -898
rect 2133 -898 2139 -680
rect 2177 -612 2183 -501
rect 2379 -511 2385 -477
rect 2419 -511 2425 -477
rect 2379 -557 2425 -511
rect 2379 -591 2385 -557
rect 2419 -591 2425 -557
rect 2379 -612 2425 -591
rect 2177 -637 2436 -612
rect 2177 -671 2385 -637
rect 2419 -671 2436 -637
rect 2177 -680 2436 -671
rect 2177 -898 2183 -680
rect 2133 -910 2183 -898
rect 2379 -717 2425 -680
rect 2379 -751 2385 -717
rect 2419 -751 2425 -717
rect 2379 -797 2425 -751
rect 2379 -831 2385 -797
rect 2419 -831 2425 -797
rect 2379 -877 2425 -831
rect -261 -957 -215 -911
rect -261 -991 -255 -957
rect -221 -991 -215 -957
rect -261 -1031 -215 -991
rect 2379 -911 2385 -877
rect 2419 -911 2425 -877
rect 2379 -957 2425 -911
rect 2379 -991 2385 -957
rect 2419 -991 2425 -957
rect 2379 -1031 2425 -991
rect -267 -1037 2431 -1031
rect -267 -1071 -255 -1037
rect -221 -1071 -175 -1037
rect -141 -1071 -95 -1037
rect -61 -1071 -15 -1037
rect 19 -1071 65 -1037
rect 99 -1071 145 -1037
rect 179 -1071 225 -1037
rect 259 -1071 305 -1037
rect 339 -1071 385 -1037
rect 419 -1071 465 -1037
rect 499 -1071 545 -1037
rect 579 -1071 625 -1037
rect 659 -1071 705 -1037
rect 739 -1071 785 -1037
rect 819 -1071 865 -1037
rect 899 -1071 945 -1037
rect 979 -1071 1025 -1037
rect 1059 -1071 1105 -1037
rect 1139 -1071 1185 -1037
rect 1219 -1071 1265 -1037
rect 1299 -1071 1345 -1037
rect 1379 -1071 1425 -1037
rect 1459 -1071 1505 -1037
rect 1539 -1071 1585 -1037
rect 1619 -1071 1665 -1037
rect 1699 -1071 1745 -1037
rect 1779 -1071 1825 -1037
rect 1859 -1071 1905 -1037
rect 1939 -1071 1985 -1037
rect 2019 -1071 2065 -1037
rect 2099 -1071 2145 -1037
rect 2179 -1071 2225 -1037
rect 2259 -1071 2305 -1037
rect 2339 -1071 2385 -1037
rect 2419 -1071 2431 -1037
rect -267 -1077 2431 -1071
rect -261 -1083 -215 -1077
rect 2379 -1083 2425 -1077
<< labels >>
rlabel metal1 156 -660 184 -632 0 r0
port 1 nsew
rlabel metal1 156 632 184 660 0 r1
port 2 nsew
rlabel metal1 1040 -1068 1068 -1040 0 b
port 3 nsew
<< end >>
