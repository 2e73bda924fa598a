magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< metal3 >>
rect 124 -264 4844 4680
<< mimcap >>
rect 164 4200 2364 4640
rect 164 2880 604 4200
rect 1924 2880 2364 4200
rect 164 2440 2364 2880
rect 2604 4200 4804 4640
rect 2604 2880 3044 4200
rect 4364 2880 4804 4200
rect 2604 2440 4804 2880
rect 164 1760 2364 2200
rect 164 440 604 1760
rect 1924 440 2364 1760
rect 164 0 2364 440
rect 2604 1760 4804 2200
rect 2604 440 3044 1760
rect 4364 440 4804 1760
rect 2604 0 4804 440
<< mimcapcontact >>
rect 604 2880 1924 4200
rect 3044 2880 4364 4200
rect 604 440 1924 1760
rect 3044 440 4364 1760
<< metal4 >>
rect 603 4200 1925 4201
rect 603 2880 604 4200
rect 1924 3640 1925 4200
rect 2424 3640 2544 4936
rect 3043 4200 4365 4201
rect 3043 3640 3044 4200
rect 1924 3440 3044 3640
rect 1924 2880 1925 3440
rect 603 2879 1925 2880
rect 3043 2880 3044 3440
rect 4364 2880 4365 4200
rect 3043 2879 4365 2880
rect 1164 1761 1364 2879
rect 3604 1761 3804 2879
rect 603 1760 1925 1761
rect 603 440 604 1760
rect 1924 1200 1925 1760
rect 3043 1760 4365 1761
rect 3043 1200 3044 1760
rect 1924 1000 3044 1200
rect 1924 440 1925 1000
rect 603 439 1925 440
rect 3043 440 3044 1000
rect 4364 440 4365 1760
rect 3043 439 4365 440
<< labels >>
rlabel metal4 2470 4862 2498 4890 0 top
port 1 nsew
rlabel metal3 2366 -218 2394 -190 0 bot
port 2 nsew
<< end >>
