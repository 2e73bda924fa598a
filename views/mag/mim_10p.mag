magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< metal3 >>
rect -20 -264 19340 12000
<< mimcap >>
rect 20 11520 2220 11960
rect 20 10200 460 11520
rect 1780 10200 2220 11520
rect 20 9760 2220 10200
rect 2460 11520 4660 11960
rect 2460 10200 2900 11520
rect 4220 10200 4660 11520
rect 2460 9760 4660 10200
rect 4900 11520 7100 11960
rect 4900 10200 5340 11520
rect 6660 10200 7100 11520
rect 4900 9760 7100 10200
rect 7340 11520 9540 11960
rect 7340 10200 7780 11520
rect 9100 10200 9540 11520
rect 7340 9760 9540 10200
rect 9780 11520 11980 11960
rect 9780 10200 10220 11520
rect 11540 10200 11980 11520
rect 9780 9760 11980 10200
rect 12220 11520 14420 11960
rect 12220 10200 12660 11520
rect 13980 10200 14420 11520
rect 12220 9760 14420 10200
rect 14660 11520 16860 11960
rect 14660 10200 15100 11520
rect 16420 10200 16860 11520
rect 14660 9760 16860 10200
rect 17100 11520 19300 11960
rect 17100 10200 17540 11520
rect 18860 10200 19300 11520
rect 17100 9760 19300 10200
rect 20 9080 2220 9520
rect 20 7760 460 9080
rect 1780 7760 2220 9080
rect 20 7320 2220 7760
rect 2460 9080 4660 9520
rect 2460 7760 2900 9080
rect 4220 7760 4660 9080
rect 2460 7320 4660 7760
rect 4900 9080 7100 9520
rect 4900 7760 5340 9080
rect 6660 7760 7100 9080
rect 4900 7320 7100 7760
rect 7340 9080 9540 9520
rect 7340 7760 7780 9080
rect 9100 7760 9540 9080
rect 7340 7320 9540 7760
rect 9780 9080 11980 9520
rect 9780 7760 10220 9080
rect 11540 7760 11980 9080
rect 9780 7320 11980 7760
rect 12220 9080 14420 9520
rect 12220 7760 12660 9080
rect 13980 7760 14420 9080
rect 12220 7320 14420 7760
rect 14660 9080 16860 9520
rect 14660 7760 15100 9080
rect 16420 7760 16860 9080
rect 14660 7320 16860 7760
rect 17100 9080 19300 9520
rect 17100 7760 17540 9080
rect 18860 7760 19300 9080
rect 17100 7320 19300 7760
rect 20 6640 2220 7080
rect 20 5320 460 6640
rect 1780 5320 2220 6640
rect 20 4880 2220 5320
rect 2460 6640 4660 7080
rect 2460 5320 2900 6640
rect 4220 5320 4660 6640
rect 2460 4880 4660 5320
rect 4900 6640 7100 7080
rect 4900 5320 5340 6640
rect 6660 5320 7100 6640
rect 4900 4880 7100 5320
rect 7340 6640 9540 7080
rect 7340 5320 7780 6640
rect 9100 5320 9540 6640
rect 7340 4880 9540 5320
rect 9780 6640 11980 7080
rect 9780 5320 10220 6640
rect 11540 5320 11980 6640
rect 9780 4880 11980 5320
rect 12220 6640 14420 7080
rect 12220 5320 12660 6640
rect 13980 5320 14420 6640
rect 12220 4880 14420 5320
rect 14660 6640 16860 7080
rect 14660 5320 15100 6640
rect 16420 5320 16860 6640
rect 14660 4880 16860 5320
rect 17100 6640 19300 7080
rect 17100 5320 17540 6640
rect 18860 5320 19300 6640
rect 17100 4880 19300 5320
rect 20 4200 2220 4640
rect 20 2880 460 4200
rect 1780 2880 2220 4200
rect 20 2440 2220 2880
rect 2460 4200 4660 4640
rect 2460 2880 2900 4200
rect 4220 2880 4660 4200
rect 2460 2440 4660 2880
rect 4900 4200 7100 4640
rect 4900 2880 5340 4200
rect 6660 2880 7100 4200
rect 4900 2440 7100 2880
rect 7340 4200 9540 4640
rect 7340 2880 7780 4200
rect 9100 2880 9540 4200
rect 7340 2440 9540 2880
rect 9780 4200 11980 4640
rect 9780 2880 10220 4200
rect 11540 2880 11980 4200
rect 9780 2440 11980 2880
rect 12220 4200 14420 4640
rect 12220 2880 12660 4200
rect 13980 2880 14420 4200
rect 12220 2440 14420 2880
rect 14660 4200 16860 4640
rect 14660 2880 15100 4200
rect 16420 2880 16860 4200
rect 14660 2440 16860 2880
rect 17100 4200 19300 4640
rect 17100 2880 17540 4200
rect 18860 2880 19300 4200
rect 17100 2440 19300 2880
rect 20 1760 2220 2200
rect 20 440 460 1760
rect 1780 440 2220 1760
rect 20 0 2220 440
rect 2460 1760 4660 2200
rect 2460 440 2900 1760
rect 4220 440 4660 1760
rect 2460 0 4660 440
rect 4900 1760 7100 2200
rect 4900 440 5340 1760
rect 6660 440 7100 1760
rect 4900 0 7100 440
rect 7340 1760 9540 2200
rect 7340 440 7780 1760
rect 9100 440 9540 1760
rect 7340 0 9540 440
rect 9780 1760 11980 2200
rect 9780 440 10220 1760
rect 11540 440 11980 1760
rect 9780 0 11980 440
rect 12220 1760 14420 2200
rect 12220 440 12660 1760
rect 13980 440 14420 1760
rect 12220 0 14420 440
rect 14660 1760 16860 2200
rect 14660 440 15100 1760
rect 16420 440 16860 1760
rect 14660 0 16860 440
rect 17100 1760 19300 2200
rect 17100 440 17540 1760
rect 18860 440 19300 1760
rect 17100 0 19300 440
<< mimcapcontact >>
rect 460 10200 1780 11520
rect 2900 10200 4220 11520
rect 5340 10200 6660 11520
rect 7780 10200 9100 11520
rect 10220 10200 11540 11520
rect 12660 10200 13980 11520
rect 15100 10200 16420 11520
rect 17540 10200 18860 11520
rect 460 7760 1780 9080
rect 2900 7760 4220 9080
rect 5340 7760 6660 9080
rect 7780 7760 9100 9080
rect 10220 7760 11540 9080
rect 12660 7760 13980 9080
rect 15100 7760 16420 9080
rect 17540 7760 18860 9080
rect 460 5320 1780 6640
rect 2900 5320 4220 6640
rect 5340 5320 6660 6640
rect 7780 5320 9100 6640
rect 10220 5320 11540 6640
rect 12660 5320 13980 6640
rect 15100 5320 16420 6640
rect 17540 5320 18860 6640
rect 460 2880 1780 4200
rect 2900 2880 4220 4200
rect 5340 2880 6660 4200
rect 7780 2880 9100 4200
rect 10220 2880 11540 4200
rect 12660 2880 13980 4200
rect 15100 2880 16420 4200
rect 17540 2880 18860 4200
rect 460 440 1780 1760
rect 2900 440 4220 1760
rect 5340 440 6660 1760
rect 7780 440 9100 1760
rect 10220 440 11540 1760
rect 12660 440 13980 1760
rect 15100 440 16420 1760
rect 17540 440 18860 1760
<< metal4 >>
rect 459 11520 1781 11521
rect 459 10200 460 11520
rect 1780 10960 1781 11520
rect 2899 11520 4221 11521
rect 2899 10960 2900 11520
rect 1780 10760 2900 10960
rect 1780 10200 1781 10760
rect 459 10199 1781 10200
rect 2899 10200 2900 10760
rect 4220 10960 4221 11520
rect 5339 11520 6661 11521
rect 5339 10960 5340 11520
rect 4220 10760 5340 10960
rect 4220 10200 4221 10760
rect 2899 10199 4221 10200
rect 5339 10200 5340 10760
rect 6660 10960 6661 11520
rect 7779 11520 9101 11521
rect 7779 10960 7780 11520
rect 6660 10760 7780 10960
rect 6660 10200 6661 10760
rect 5339 10199 6661 10200
rect 7779 10200 7780 10760
rect 9100 10960 9101 11520
rect 9600 10960 9720 12296
rect 10219 11520 11541 11521
rect 10219 10960 10220 11520
rect 9100 10760 10220 10960
rect 9100 10200 9101 10760
rect 7779 10199 9101 10200
rect 10219 10200 10220 10760
rect 11540 10960 11541 11520
rect 12659 11520 13981 11521
rect 12659 10960 12660 11520
rect 11540 10760 12660 10960
rect 11540 10200 11541 10760
rect 10219 10199 11541 10200
rect 12659 10200 12660 10760
rect 13980 10960 13981 11520
rect 15099 11520 16421 11521
rect 15099 10960 15100 11520
rect 13980 10760 15100 10960
rect 13980 10200 13981 10760
rect 12659 10199 13981 10200
rect 15099 10200 15100 10760
rect 16420 10960 16421 11520
rect 17539 11520 18861 11521
rect 17539 10960 17540 11520
rect 16420 10760 17540 10960
rect 16420 10200 16421 10760
rect 15099 10199 16421 10200
rect 17539 10200 17540 10760
rect 18860 10200 18861 11520
rect 17539 10199 18861 10200
rect 1020 9081 1220 10199
rect 3460 9081 3660 10199
rect 5900 9081 6100 10199
rect 8340 9081 8540 10199
rect 10780 9081 10980 10199
rect 13220 9081 13420 10199
rect 15660 9081 15860 10199
rect 18100 9081 18300 10199
rect 459 9080 1781 9081
rect 459 7760 460 9080
rect 1780 8520 1781 9080
rect 2899 9080 4221 9081
rect 2899 8520 2900 9080
rect 1780 8320 2900 8520
rect 1780 7760 1781 8320
rect 459 7759 1781 7760
rect 2899 7760 2900 8320
rect 4220 8520 4221 9080
rect 5339 9080 6661 9081
rect 5339 8520 5340 9080
rect 4220 8320 5340 8520
rect 4220 7760 4221 8320
rect 2899 7759 4221 7760
rect 5339 7760 5340 8320
rect 6660 8520 6661 9080
rect 7779 9080 9101 9081
rect 7779 8520 7780 9080
rect 6660 8320 7780 8520
rect 6660 7760 6661 8320
rect 5339 7759 6661 7760
rect 7779 7760 7780 8320
rect 9100 8520 9101 9080
rect 10219 9080 11541 9081
rect 10219 8520 10220 9080
rect 9100 8320 10220 8520
rect 9100 7760 9101 8320
rect 7779 7759 9101 7760
rect 10219 7760 10220 8320
rect 11540 8520 11541 9080
rect 12659 9080 13981 9081
rect 12659 8520 12660 9080
rect 11540 8320 12660 8520
rect 11540 7760 11541 8320
rect 10219 7759 11541 7760
rect 12659 7760 12660 8320
rect 13980 8520 13981 9080
rect 15099 9080 16421 9081
rect 15099 8520 15100 9080
rect 13980 8320 15100 8520
rect 13980 7760 13981 8320
rect 12659 7759 13981 7760
rect 15099 7760 15100 8320
rect 16420 8520 16421 9080
rect 17539 9080 18861 9081
rect 17539 8520 17540 9080
rect 16420 8320 17540 8520
rect 16420 7760 16421 8320
rect 15099 7759 16421 7760
rect 17539 7760 17540 8320
rect 18860 7760 18861 9080
rect 17539 7759 18861 7760
rect 1020 6641 1220 7759
rect 3460 6641 3660 7759
rect 5900 6641 6100 7759
rect 8340 6641 8540 7759
rect 10780 6641 10980 7759
rect 13220 6641 13420 7759
rect 15660 6641 15860 7759
rect 18100 6641 18300 7759
rect 459 6640 1781 6641
rect 459 5320 460 6640
rect 1780 6080 1781 6640
rect 2899 6640 4221 6641
rect 2899 6080 2900 6640
rect 1780 5880 2900 6080
rect 1780 5320 1781 5880
rect 459 5319 1781 5320
rect 2899 5320 2900 5880
rect 4220 6080 4221 6640
rect 5339 6640 6661 6641
rect 5339 6080 5340 6640
rect 4220 5880 5340 6080
rect 4220 5320 4221 5880
rect 2899 5319 4221 5320
rect 5339 5320 5340 5880
rect 6660 6080 6661 6640
rect 7779 6640 9101 6641
rect 7779 6080 7780 6640
rect 6660 5880 7780 6080
rect 6660 5320 6661 5880
rect 5339 5319 6661 5320
rect 7779 5320 7780 5880
rect 9100 6080 9101 6640
rect 10219 6640 11541 6641
rect 10219 6080 10220 6640
rect 9100 5880 10220 6080
rect 9100 5320 9101 5880
rect 7779 5319 9101 5320
rect 10219 5320 10220 5880
rect 11540 6080 11541 6640
rect 12659 6640 13981 6641
rect 12659 6080 12660 6640
rect 11540 5880 12660 6080
rect 11540 5320 11541 5880
rect 10219 5319 11541 5320
rect 12659 5320 12660 5880
rect 13980 6080 13981 6640
rect 15099 6640 16421 6641
rect 15099 6080 15100 6640
rect 13980 5880 15100 6080
rect 13980 5320 13981 5880
rect 12659 5319 13981 5320
rect 15099 5320 15100 5880
rect 16420 6080 16421 6640
rect 17539 6640 18861 6641
rect 17539 6080 17540 6640
rect 16420 5880 17540 6080
rect 16420 5320 16421 5880
rect 15099 5319 16421 5320
rect 17539 5320 17540 5880
rect 18860 5320 18861 6640
rect 17539 5319 18861 5320
rect 1020 4201 1220 5319
rect 3460 4201 3660 5319
rect 5900 4201 6100 5319
rect 8340 4201 8540 5319
rect 10780 4201 10980 5319
rect 13220 4201 13420 5319
rect 15660 4201 15860 5319
rect 18100 4201 18300 5319
rect 459 4200 1781 4201
rect 459 2880 460 4200
rect 1780 3640 1781 4200
rect 2899 4200 4221 4201
rect 2899 3640 2900 4200
rect 1780 3440 2900 3640
rect 1780 2880 1781 3440
rect 459 2879 1781 2880
rect 2899 2880 2900 3440
rect 4220 3640 4221 4200
rect 5339 4200 6661 4201
rect 5339 3640 5340 4200
rect 4220 3440 5340 3640
rect 4220 2880 4221 3440
rect 2899 2879 4221 2880
rect 5339 2880 5340 3440
rect 6660 3640 6661 4200
rect 7779 4200 9101 4201
rect 7779 3640 7780 4200
rect 6660 3440 7780 3640
rect 6660 2880 6661 3440
rect 5339 2879 6661 2880
rect 7779 2880 7780 3440
rect 9100 3640 9101 4200
rect 10219 4200 11541 4201
rect 10219 3640 10220 4200
rect 9100 3440 10220 3640
rect 9100 2880 9101 3440
rect 7779 2879 9101 2880
rect 10219 2880 10220 3440
rect 11540 3640 11541 4200
rect 12659 4200 13981 4201
rect 12659 3640 12660 4200
rect 11540 3440 12660 3640
rect 11540 2880 11541 3440
rect 10219 2879 11541 2880
rect 12659 2880 12660 3440
rect 13980 3640 13981 4200
rect 15099 4200 16421 4201
rect 15099 3640 15100 4200
rect 13980 3440 15100 3640
rect 13980 2880 13981 3440
rect 12659 2879 13981 2880
rect 15099 2880 15100 3440
rect 16420 3640 16421 4200
rect 17539 4200 18861 4201
rect 17539 3640 17540 4200
rect 16420 3440 17540 3640
rect 16420 2880 16421 3440
rect 15099 2879 16421 2880
rect 17539 2880 17540 3440
rect 18860 2880 18861 4200
rect 17539 2879 18861 2880
rect 1020 1761 1220 2879
rect 3460 1761 3660 2879
rect 5900 1761 6100 2879
rect 8340 1761 8540 2879
rect 10780 1761 10980 2879
rect 13220 1761 13420 2879
rect 15660 1761 15860 2879
rect 18100 1761 18300 2879
rect 459 1760 1781 1761
rect 459 440 460 1760
rect 1780 1200 1781 1760
rect 2899 1760 4221 1761
rect 2899 1200 2900 1760
rect 1780 1000 2900 1200
rect 1780 440 1781 1000
rect 459 439 1781 440
rect 2899 440 2900 1000
rect 4220 1200 4221 1760
rect 5339 1760 6661 1761
rect 5339 1200 5340 1760
rect 4220 1000 5340 1200
rect 4220 440 4221 1000
rect 2899 439 4221 440
rect 5339 440 5340 1000
rect 6660 1200 6661 1760
rect 7779 1760 9101 1761
rect 7779 1200 7780 1760
rect 6660 1000 7780 1200
rect 6660 440 6661 1000
rect 5339 439 6661 440
rect 7779 440 7780 1000
rect 9100 1200 9101 1760
rect 10219 1760 11541 1761
rect 10219 1200 10220 1760
rect 9100 1000 10220 1200
rect 9100 440 9101 1000
rect 7779 439 9101 440
rect 10219 440 10220 1000
rect 11540 1200 11541 1760
rect 12659 1760 13981 1761
rect 12659 1200 12660 1760
rect 11540 1000 12660 1200
rect 11540 440 11541 1000
rect 10219 439 11541 440
rect 12659 440 12660 1000
rect 13980 1200 13981 1760
rect 15099 1760 16421 1761
rect 15099 1200 15100 1760
rect 13980 1000 15100 1200
rect 13980 440 13981 1000
rect 12659 439 13981 440
rect 15099 440 15100 1000
rect 16420 1200 16421 1760
rect 17539 1760 18861 1761
rect 17539 1200 17540 1760
rect 16420 1000 17540 1200
rect 16420 440 16421 1000
rect 15099 439 16421 440
rect 17539 440 17540 1000
rect 18860 440 18861 1760
rect 17539 439 18861 440
<< labels >>
rlabel metal4 9646 12222 9674 12250 0 top
port 1 nsew
rlabel metal3 9574 -218 9602 -190 0 bot
port 2 nsew
<< end >>
