magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmos >>
rect 94 37 294 437
rect 350 37 550 437
rect 606 37 806 437
rect 862 37 1062 437
rect 1118 37 1318 437
rect 1374 37 1574 437
<< ndiff >>
rect 38 425 94 437
rect 38 49 49 425
rect 83 49 94 425
rect 38 37 94 49
rect 294 425 350 437
rect 294 49 305 425
rect 339 49 350 425
rect 294 37 350 49
rect 550 425 606 437
rect 550 49 561 425
rect 595 49 606 425
rect 550 37 606 49
rect 806 425 862 437
rect 806 49 817 425
rect 851 49 862 425
rect 806 37 862 49
rect 1062 425 1118 437
rect 1062 49 1073 425
rect 1107 49 1118 425
rect 1062 37 1118 49
rect 1318 425 1374 437
rect 1318 49 1329 425
rect 1363 49 1374 425
rect 1318 37 1374 49
rect 1574 425 1630 437
rect 1574 49 1585 425
rect 1619 49 1630 425
rect 1574 37 1630 49
<< ndiffc >>
rect 49 49 83 425
rect 305 49 339 425
rect 561 49 595 425
rect 817 49 851 425
rect 1073 49 1107 425
rect 1329 49 1363 425
rect 1585 49 1619 425
<< psubdiff >>
rect -127 437 -77 461
rect 1709 437 1759 461
rect -127 37 -119 437
rect -85 37 -77 437
rect 1709 37 1717 437
rect 1751 37 1759 437
rect -127 13 -77 37
rect 1709 13 1759 37
<< psubdiffcont >>
rect -119 37 -85 437
rect 1717 37 1751 437
<< poly >>
rect 94 631 294 647
rect 94 597 104 631
rect 284 597 294 631
rect 94 437 294 597
rect 1374 631 1574 647
rect 1374 597 1384 631
rect 1564 597 1574 631
rect 350 523 1318 539
rect 350 489 360 523
rect 1308 489 1318 523
rect 350 463 1318 489
rect 350 437 550 463
rect 606 437 806 463
rect 862 437 1062 463
rect 1118 437 1318 463
rect 1374 437 1574 597
rect 94 -123 294 37
rect 350 11 550 37
rect 606 11 806 37
rect 862 11 1062 37
rect 1118 11 1318 37
rect 350 -15 1318 11
rect 350 -49 360 -15
rect 1308 -49 1318 -15
rect 350 -65 1318 -49
rect 94 -157 104 -123
rect 284 -157 294 -123
rect 94 -173 294 -157
rect 1374 -123 1574 37
rect 1374 -157 1384 -123
rect 1564 -157 1574 -123
rect 1374 -173 1574 -157
<< polycont >>
rect 104 597 284 631
rect 1384 597 1564 631
rect 360 489 1308 523
rect 360 -49 1308 -15
rect 104 -157 284 -123
rect 1384 -157 1564 -123
<< locali >>
rect -119 631 294 647
rect -119 597 104 631
rect 284 597 294 631
rect -119 581 294 597
rect 1374 631 1751 647
rect 1374 597 1384 631
rect 1564 597 1751 631
rect 1374 581 1751 597
rect -119 437 -85 581
rect -119 -107 -85 37
rect 49 425 83 581
rect 339 489 360 523
rect 1308 489 1329 523
rect 49 -107 83 49
rect 305 425 339 441
rect 305 33 339 49
rect 561 425 595 441
rect 561 33 595 49
rect 817 425 851 441
rect 817 33 851 49
rect 1073 425 1107 441
rect 1073 33 1107 49
rect 1329 425 1363 441
rect 1329 33 1363 49
rect 1585 425 1619 581
rect 305 -49 360 -15
rect 1308 -49 1363 -15
rect 1585 -107 1619 49
rect 1717 437 1751 581
rect 1717 -107 1751 37
rect -119 -123 294 -107
rect -119 -157 104 -123
rect 284 -157 294 -123
rect -119 -173 294 -157
rect 1374 -123 1751 -107
rect 1374 -157 1384 -123
rect 1564 -157 1751 -123
rect 1374 -173 1751 -157
<< viali >>
rect -119 37 -85 437
rect 305 489 339 523
rect 817 489 851 523
rect 1329 489 1363 523
rect 305 49 339 425
rect 561 49 595 425
rect 817 49 851 425
rect 1073 49 1107 425
rect 1329 49 1363 425
rect 561 -49 595 -15
rect 1073 -49 1107 -15
rect 1717 37 1751 437
<< metal1 >>
rect 38 612 1630 680
rect 296 532 348 538
rect 296 474 348 480
rect -125 437 -79 449
rect -125 271 -119 437
rect -128 264 -119 271
rect -85 271 -79 437
rect 299 425 345 437
rect -85 264 -76 271
rect -128 205 -119 212
rect -125 37 -119 205
rect -85 205 -76 212
rect -85 37 -79 205
rect -125 25 -79 37
rect 299 49 305 425
rect 339 49 345 425
rect 299 -136 345 49
rect 555 425 601 612
rect 808 532 860 538
rect 808 474 860 480
rect 555 49 561 425
rect 595 49 601 425
rect 555 37 601 49
rect 811 425 857 437
rect 811 49 817 425
rect 851 49 857 425
rect 552 -6 604 0
rect 552 -64 604 -58
rect 811 -136 857 49
rect 1067 425 1113 612
rect 1320 532 1372 538
rect 1320 474 1372 480
rect 1711 437 1757 449
rect 1067 49 1073 425
rect 1107 49 1113 425
rect 1067 37 1113 49
rect 1323 425 1369 437
rect 1323 49 1329 425
rect 1363 49 1369 425
rect 1711 271 1717 437
rect 1708 264 1717 271
rect 1751 271 1757 437
rect 1751 264 1760 271
rect 1708 205 1717 212
rect 1064 -6 1116 0
rect 1064 -64 1116 -58
rect 1323 -136 1369 49
rect 1711 37 1717 205
rect 1751 205 1760 212
rect 1751 37 1757 205
rect 1711 25 1757 37
rect 38 -204 1630 -136
<< via1 >>
rect 296 523 348 532
rect 296 489 305 523
rect 305 489 339 523
rect 339 489 348 523
rect 296 480 348 489
rect -128 212 -119 264
rect -119 212 -85 264
rect -85 212 -76 264
rect 808 523 860 532
rect 808 489 817 523
rect 817 489 851 523
rect 851 489 860 523
rect 808 480 860 489
rect 552 -15 604 -6
rect 552 -49 561 -15
rect 561 -49 595 -15
rect 595 -49 604 -15
rect 552 -58 604 -49
rect 1320 523 1372 532
rect 1320 489 1329 523
rect 1329 489 1363 523
rect 1363 489 1372 523
rect 1320 480 1372 489
rect 1708 212 1717 264
rect 1717 212 1751 264
rect 1751 212 1760 264
rect 1064 -15 1116 -6
rect 1064 -49 1073 -15
rect 1073 -49 1107 -15
rect 1107 -49 1116 -15
rect 1064 -58 1116 -49
<< metal2 >>
rect 296 532 1372 538
rect 348 480 808 532
rect 860 480 1320 532
rect 296 474 1372 480
rect -132 266 -72 284
rect -132 210 -130 266
rect -74 210 -72 266
rect -132 192 -72 210
rect 296 0 348 474
rect 1320 0 1372 474
rect 1704 266 1764 284
rect 1704 210 1706 266
rect 1762 210 1764 266
rect 1704 192 1764 210
rect 296 -6 1372 0
rect 296 -58 552 -6
rect 604 -58 1064 -6
rect 1116 -58 1372 -6
rect 296 -64 1372 -58
<< via2 >>
rect -130 264 -74 266
rect -130 212 -128 264
rect -128 212 -76 264
rect -76 212 -74 264
rect -130 210 -74 212
rect 1706 264 1762 266
rect 1706 212 1708 264
rect 1708 212 1760 264
rect 1760 212 1762 264
rect 1706 210 1762 212
<< metal3 >>
rect -135 266 1767 271
rect -135 210 -130 266
rect -74 210 1706 266
rect 1762 210 1767 266
rect -135 205 1767 210
<< labels >>
rlabel metal1 768 632 796 660 0 d
port 1 nsew
rlabel metal2 308 492 336 520 0 g
port 2 nsew
rlabel metal1 768 -184 796 -156 0 s
port 3 nsew
rlabel metal1 -116 156 -88 184 0 b
port 4 nsew
<< end >>
