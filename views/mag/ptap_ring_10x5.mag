magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< psubdiff >>
rect -143 1115 2099 1139
rect -143 1081 -119 1115
rect -85 1081 -39 1115
rect -5 1081 41 1115
rect 75 1081 121 1115
rect 155 1081 201 1115
rect 235 1081 281 1115
rect 315 1081 361 1115
rect 395 1081 441 1115
rect 475 1081 521 1115
rect 555 1081 601 1115
rect 635 1081 681 1115
rect 715 1081 761 1115
rect 795 1081 841 1115
rect 875 1081 921 1115
rect 955 1081 1001 1115
rect 1035 1081 1081 1115
rect 1115 1081 1161 1115
rect 1195 1081 1241 1115
rect 1275 1081 1321 1115
rect 1355 1081 1401 1115
rect 1435 1081 1481 1115
rect 1515 1081 1561 1115
rect 1595 1081 1641 1115
rect 1675 1081 1721 1115
rect 1755 1081 1801 1115
rect 1835 1081 1881 1115
rect 1915 1081 1961 1115
rect 1995 1081 2041 1115
rect 2075 1081 2099 1115
rect -143 1057 2099 1081
rect -143 1035 -61 1057
rect -143 1001 -119 1035
rect -85 1001 -61 1035
rect -143 955 -61 1001
rect -143 921 -119 955
rect -85 921 -61 955
rect -143 875 -61 921
rect -143 841 -119 875
rect -85 841 -61 875
rect -143 795 -61 841
rect -143 761 -119 795
rect -85 761 -61 795
rect -143 715 -61 761
rect -143 681 -119 715
rect -85 681 -61 715
rect -143 635 -61 681
rect -143 601 -119 635
rect -85 601 -61 635
rect -143 555 -61 601
rect -143 521 -119 555
rect -85 521 -61 555
rect -143 475 -61 521
rect -143 441 -119 475
rect -85 441 -61 475
rect -143 395 -61 441
rect -143 361 -119 395
rect -85 361 -61 395
rect -143 315 -61 361
rect -143 281 -119 315
rect -85 281 -61 315
rect -143 235 -61 281
rect -143 201 -119 235
rect -85 201 -61 235
rect -143 155 -61 201
rect -143 121 -119 155
rect -85 121 -61 155
rect -143 75 -61 121
rect -143 41 -119 75
rect -85 41 -61 75
rect -143 -5 -61 41
rect -143 -39 -119 -5
rect -85 -39 -61 -5
rect -143 -61 -61 -39
rect 2017 1035 2099 1057
rect 2017 1001 2041 1035
rect 2075 1001 2099 1035
rect 2017 955 2099 1001
rect 2017 921 2041 955
rect 2075 921 2099 955
rect 2017 875 2099 921
rect 2017 841 2041 875
rect 2075 841 2099 875
rect 2017 795 2099 841
rect 2017 761 2041 795
rect 2075 761 2099 795
rect 2017 715 2099 761
rect 2017 681 2041 715
rect 2075 681 2099 715
rect 2017 635 2099 681
rect 2017 601 2041 635
rect 2075 601 2099 635
rect 2017 555 2099 601
rect 2017 521 2041 555
rect 2075 521 2099 555
rect 2017 475 2099 521
rect 2017 441 2041 475
rect 2075 441 2099 475
rect 2017 395 2099 441
rect 2017 361 2041 395
rect 2075 361 2099 395
rect 2017 315 2099 361
rect 2017 281 2041 315
rect 2075 281 2099 315
rect 2017 235 2099 281
rect 2017 201 2041 235
rect 2075 201 2099 235
rect 2017 155 2099 201
rect 2017 121 2041 155
rect 2075 121 2099 155
rect 2017 75 2099 121
rect 2017 41 2041 75
rect 2075 41 2099 75
rect 2017 -5 2099 41
rect 2017 -39 2041 -5
rect 2075 -39 2099 -5
rect 2017 -61 2099 -39
rect -143 -85 2099 -61
rect -143 -119 -119 -85
rect -85 -119 -39 -85
rect -5 -119 41 -85
rect 75 -119 121 -85
rect 155 -119 201 -85
rect 235 -119 281 -85
rect 315 -119 361 -85
rect 395 -119 441 -85
rect 475 -119 521 -85
rect 555 -119 601 -85
rect 635 -119 681 -85
rect 715 -119 761 -85
rect 795 -119 841 -85
rect 875 -119 921 -85
rect 955 -119 1001 -85
rect 1035 -119 1081 -85
rect 1115 -119 1161 -85
rect 1195 -119 1241 -85
rect 1275 -119 1321 -85
rect 1355 -119 1401 -85
rect 1435 -119 1481 -85
rect 1515 -119 1561 -85
rect 1595 -119 1641 -85
rect 1675 -119 1721 -85
rect 1755 -119 1801 -85
rect 1835 -119 1881 -85
rect 1915 -119 1961 -85
rect 1995 -119 2041 -85
rect 2075 -119 2099 -85
rect -143 -143 2099 -119
<< psubdiffcont >>
rect -119 1081 -85 1115
rect -39 1081 -5 1115
rect 41 1081 75 1115
rect 121 1081 155 1115
rect 201 1081 235 1115
rect 281 1081 315 1115
rect 361 1081 395 1115
rect 441 1081 475 1115
rect 521 1081 555 1115
rect 601 1081 635 1115
rect 681 1081 715 1115
rect 761 1081 795 1115
rect 841 1081 875 1115
rect 921 1081 955 1115
rect 1001 1081 1035 1115
rect 1081 1081 1115 1115
rect 1161 1081 1195 1115
rect 1241 1081 1275 1115
rect 1321 1081 1355 1115
rect 1401 1081 1435 1115
rect 1481 1081 1515 1115
rect 1561 1081 1595 1115
rect 1641 1081 1675 1115
rect 1721 1081 1755 1115
rect 1801 1081 1835 1115
rect 1881 1081 1915 1115
rect 1961 1081 1995 1115
rect 2041 1081 2075 1115
rect -119 1001 -85 1035
rect -119 921 -85 955
rect -119 841 -85 875
rect -119 761 -85 795
rect -119 681 -85 715
rect -119 601 -85 635
rect -119 521 -85 555
rect -119 441 -85 475
rect -119 361 -85 395
rect -119 281 -85 315
rect -119 201 -85 235
rect -119 121 -85 155
rect -119 41 -85 75
rect -119 -39 -85 -5
rect 2041 1001 2075 1035
rect 2041 921 2075 955
rect 2041 841 2075 875
rect 2041 761 2075 795
rect 2041 681 2075 715
rect 2041 601 2075 635
rect 2041 521 2075 555
rect 2041 441 2075 475
rect 2041 361 2075 395
rect 2041 281 2075 315
rect 2041 201 2075 235
rect 2041 121 2075 155
rect 2041 41 2075 75
rect 2041 -39 2075 -5
rect -119 -119 -85 -85
rect -39 -119 -5 -85
rect 41 -119 75 -85
rect 121 -119 155 -85
rect 201 -119 235 -85
rect 281 -119 315 -85
rect 361 -119 395 -85
rect 441 -119 475 -85
rect 521 -119 555 -85
rect 601 -119 635 -85
rect 681 -119 715 -85
rect 761 -119 795 -85
rect 841 -119 875 -85
rect 921 -119 955 -85
rect 1001 -119 1035 -85
rect 1081 -119 1115 -85
rect 1161 -119 1195 -85
rect 1241 -119 1275 -85
rect 1321 -119 1355 -85
rect 1401 -119 1435 -85
rect 1481 -119 1515 -85
rect 1561 -119 1595 -85
rect 1641 -119 1675 -85
rect 1721 -119 1755 -85
rect 1801 -119 1835 -85
rect 1881 -119 1915 -85
rect 1961 -119 1995 -85
rect 2041 -119 2075 -85
<< locali >>
rect -119 1115 -85 1131
rect 2041 1115 2075 1131
rect -135 1081 -119 1115
rect -85 1081 -39 1115
rect -5 1081 41 1115
rect 75 1081 121 1115
rect 155 1081 201 1115
rect 235 1081 281 1115
rect 315 1081 361 1115
rect 395 1081 441 1115
rect 475 1081 521 1115
rect 555 1081 601 1115
rect 635 1081 681 1115
rect 715 1081 761 1115
rect 795 1081 841 1115
rect 875 1081 921 1115
rect 955 1081 1001 1115
rect 1035 1081 1081 1115
rect 1115 1081 1161 1115
rect 1195 1081 1241 1115
rect 1275 1081 1321 1115
rect 1355 1081 1401 1115
rect 1435 1081 1481 1115
rect 1515 1081 1561 1115
rect 1595 1081 1641 1115
rect 1675 1081 1721 1115
rect 1755 1081 1801 1115
rect 1835 1081 1881 1115
rect 1915 1081 1961 1115
rect 1995 1081 2041 1115
rect 2075 1081 2091 1115
rect -119 1035 -85 1081
rect -119 955 -85 1001
rect -119 875 -85 921
rect -119 795 -85 841
rect -119 715 -85 761
rect -119 635 -85 681
rect -119 555 -85 601
rect -119 475 -85 521
rect -119 395 -85 441
rect -119 315 -85 361
rect -119 235 -85 281
rect -119 155 -85 201
rect -119 75 -85 121
rect -119 -5 -85 41
rect -119 -85 -85 -39
rect 2041 1035 2075 1081
rect 2041 955 2075 1001
rect 2041 875 2075 921
rect 2041 795 2075 841
rect 2041 715 2075 761
rect 2041 635 2075 681
rect 2041 555 2075 601
rect 2041 475 2075 521
rect 2041 395 2075 441
rect 2041 315 2075 361
rect 2041 235 2075 281
rect 2041 155 2075 201
rect 2041 75 2075 121
rect 2041 -5 2075 41
rect 2041 -85 2075 -39
rect -135 -119 -119 -85
rect -85 -119 -39 -85
rect -5 -119 41 -85
rect 75 -119 121 -85
rect 155 -119 201 -85
rect 235 -119 281 -85
rect 315 -119 361 -85
rect 395 -119 441 -85
rect 475 -119 521 -85
rect 555 -119 601 -85
rect 635 -119 681 -85
rect 715 -119 761 -85
rect 795 -119 841 -85
rect 875 -119 921 -85
rect 955 -119 1001 -85
rect 1035 -119 1081 -85
rect 1115 -119 1161 -85
rect 1195 -119 1241 -85
rect 1275 -119 1321 -85
rect 1355 -119 1401 -85
rect 1435 -119 1481 -85
rect 1515 -119 1561 -85
rect 1595 -119 1641 -85
rect 1675 -119 1721 -85
rect 1755 -119 1801 -85
rect 1835 -119 1881 -85
rect 1915 -119 1961 -85
rect 1995 -119 2041 -85
rect 2075 -119 2091 -85
rect -119 -135 -85 -119
rect 2041 -135 2075 -119
<< viali >>
rect -119 1081 -85 1115
rect -39 1081 -5 1115
rect 41 1081 75 1115
rect 121 1081 155 1115
rect 201 1081 235 1115
rect 281 1081 315 1115
rect 361 1081 395 1115
rect 441 1081 475 1115
rect 521 1081 555 1115
rect 601 1081 635 1115
rect 681 1081 715 1115
rect 761 1081 795 1115
rect 841 1081 875 1115
rect 921 1081 955 1115
rect 1001 1081 1035 1115
rect 1081 1081 1115 1115
rect 1161 1081 1195 1115
rect 1241 1081 1275 1115
rect 1321 1081 1355 1115
rect 1401 1081 1435 1115
rect 1481 1081 1515 1115
rect 1561 1081 1595 1115
rect 1641 1081 1675 1115
rect 1721 1081 1755 1115
rect 1801 1081 1835 1115
rect 1881 1081 1915 1115
rect 1961 1081 1995 1115
rect 2041 1081 2075 1115
rect -119 1001 -85 1035
rect -119 921 -85 955
rect -119 841 -85 875
rect -119 761 -85 795
rect -119 681 -85 715
rect -119 601 -85 635
rect -119 521 -85 555
rect -119 441 -85 475
rect -119 361 -85 395
rect -119 281 -85 315
rect -119 201 -85 235
rect -119 121 -85 155
rect -119 41 -85 75
rect -119 -39 -85 -5
rect 2041 1001 2075 1035
rect 2041 921 2075 955
rect 2041 841 2075 875
rect 2041 761 2075 795
rect 2041 681 2075 715
rect 2041 601 2075 635
rect 2041 521 2075 555
rect 2041 441 2075 475
rect 2041 361 2075 395
rect 2041 281 2075 315
rect 2041 201 2075 235
rect 2041 121 2075 155
rect 2041 41 2075 75
rect 2041 -39 2075 -5
rect -119 -119 -85 -85
rect -39 -119 -5 -85
rect 41 -119 75 -85
rect 121 -119 155 -85
rect 201 -119 235 -85
rect 281 -119 315 -85
rect 361 -119 395 -85
rect 441 -119 475 -85
rect 521 -119 555 -85
rect 601 -119 635 -85
rect 681 -119 715 -85
rect 761 -119 795 -85
rect 841 -119 875 -85
rect 921 -119 955 -85
rect 1001 -119 1035 -85
rect 1081 -119 1115 -85
rect 1161 -119 1195 -85
rect 1241 -119 1275 -85
rect 1321 -119 1355 -85
rect 1401 -119 1435 -85
rect 1481 -119 1515 -85
rect 1561 -119 1595 -85
rect 1641 -119 1675 -85
rect 1721 -119 1755 -85
rect 1801 -119 1835 -85
rect 1881 -119 1915 -85
rect 1961 -119 1995 -85
rect 2041 -119 2075 -85
<< metal1 >>
rect -125 1121 -79 1127
rect 2035 1121 2081 1127
rect -131 1115 2087 1121
rect -131 1081 -119 1115
rect -85 1081 -39 1115
rect -5 1081 41 1115
rect 75 1081 121 1115
rect 155 1081 201 1115
rect 235 1081 281 1115
rect 315 1081 361 1115
rect 395 1081 441 1115
rect 475 1081 521 1115
rect 555 1081 601 1115
rect 635 1081 681 1115
rect 715 1081 761 1115
rect 795 1081 841 1115
rect 875 1081 921 1115
rect 955 1081 1001 1115
rect 1035 1081 1081 1115
rect 1115 1081 1161 1115
rect 1195 1081 1241 1115
rect 1275 1081 1321 1115
rect 1355 1081 1401 1115
rect 1435 1081 1481 1115
rect 1515 1081 1561 1115
rect 1595 1081 1641 1115
rect 1675 1081 1721 1115
rect 1755 1081 1801 1115
rect 1835 1081 1881 1115
rect 1915 1081 1961 1115
rect 1995 1081 2041 1115
rect 2075 1081 2087 1115
rect -131 1075 2087 1081
rect -125 1035 -79 1075
rect -125 1001 -119 1035
rect -85 1001 -79 1035
rect -125 955 -79 1001
rect -125 921 -119 955
rect -85 921 -79 955
rect -125 875 -79 921
rect -125 841 -119 875
rect -85 841 -79 875
rect -125 795 -79 841
rect -125 761 -119 795
rect -85 761 -79 795
rect -125 715 -79 761
rect -125 681 -119 715
rect -85 681 -79 715
rect -125 635 -79 681
rect -125 601 -119 635
rect -85 601 -79 635
rect -125 555 -79 601
rect -125 521 -119 555
rect -85 521 -79 555
rect -125 475 -79 521
rect -125 441 -119 475
rect -85 441 -79 475
rect -125 395 -79 441
rect -125 361 -119 395
rect -85 361 -79 395
rect -125 315 -79 361
rect -125 281 -119 315
rect -85 281 -79 315
rect -125 235 -79 281
rect -125 201 -119 235
rect -85 201 -79 235
rect -125 155 -79 201
rect -125 121 -119 155
rect -85 121 -79 155
rect -125 75 -79 121
rect -125 41 -119 75
rect -85 41 -79 75
rect -125 -5 -79 41
rect -125 -39 -119 -5
rect -85 -39 -79 -5
rect -125 -79 -79 -39
rect 2035 1035 2081 1075
rect 2035 1001 2041 1035
rect 2075 1001 2081 1035
rect 2035 955 2081 1001
rect 2035 921 2041 955
rect 2075 921 2081 955
rect 2035 875 2081 921
rect 2035 841 2041 875
rect 2075 841 2081 875
rect 2035 795 2081 841
rect 2035 761 2041 795
rect 2075 761 2081 795
rect 2035 715 2081 761
rect 2035 681 2041 715
rect 2075 681 2081 715
rect 2035 635 2081 681
rect 2035 601 2041 635
rect 2075 601 2081 635
rect 2035 555 2081 601
rect 2035 521 2041 555
rect 2075 521 2081 555
rect 2035 475 2081 521
rect 2035 441 2041 475
rect 2075 441 2081 475
rect 2035 395 2081 441
rect 2035 361 2041 395
rect 2075 361 2081 395
rect 2035 315 2081 361
rect 2035 281 2041 315
rect 2075 281 2081 315
rect 2035 235 2081 281
rect 2035 201 2041 235
rect 2075 201 2081 235
rect 2035 155 2081 201
rect 2035 121 2041 155
rect 2075 121 2081 155
rect 2035 75 2081 121
rect 2035 41 2041 75
rect 2075 41 2081 75
rect 2035 -5 2081 41
rect 2035 -39 2041 -5
rect 2075 -39 2081 -5
rect 2035 -79 2081 -39
rect -131 -85 2087 -79
rect -131 -119 -119 -85
rect -85 -119 -39 -85
rect -5 -119 41 -85
rect 75 -119 121 -85
rect 155 -119 201 -85
rect 235 -119 281 -85
rect 315 -119 361 -85
rect 395 -119 441 -85
rect 475 -119 521 -85
rect 555 -119 601 -85
rect 635 -119 681 -85
rect 715 -119 761 -85
rect 795 -119 841 -85
rect 875 -119 921 -85
rect 955 -119 1001 -85
rect 1035 -119 1081 -85
rect 1115 -119 1161 -85
rect 1195 -119 1241 -85
rect 1275 -119 1321 -85
rect 1355 -119 1401 -85
rect 1435 -119 1481 -85
rect 1515 -119 1561 -85
rect 1595 -119 1641 -85
rect 1675 -119 1721 -85
rect 1755 -119 1801 -85
rect 1835 -119 1881 -85
rect 1915 -119 1961 -85
rect 1995 -119 2041 -85
rect 2075 -119 2087 -85
rect -131 -125 2087 -119
rect -125 -131 -79 -125
rect 2035 -131 2081 -125
<< labels >>
rlabel metal1 904 -116 932 -88 0 b
port 1 nsew
<< end >>
