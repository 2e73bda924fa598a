magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< metal3 >>
rect 76 -264 9676 7120
<< mimcap >>
rect 116 6640 2316 7080
rect 116 5320 556 6640
rect 1876 5320 2316 6640
rect 116 4880 2316 5320
rect 2556 6640 4756 7080
rect 2556 5320 2996 6640
rect 4316 5320 4756 6640
rect 2556 4880 4756 5320
rect 4996 6640 7196 7080
rect 4996 5320 5436 6640
rect 6756 5320 7196 6640
rect 4996 4880 7196 5320
rect 7436 6640 9636 7080
rect 7436 5320 7876 6640
rect 9196 5320 9636 6640
rect 7436 4880 9636 5320
rect 116 4200 2316 4640
rect 116 2880 556 4200
rect 1876 2880 2316 4200
rect 116 2440 2316 2880
rect 2556 4200 4756 4640
rect 2556 2880 2996 4200
rect 4316 2880 4756 4200
rect 2556 2440 4756 2880
rect 4996 4200 7196 4640
rect 4996 2880 5436 4200
rect 6756 2880 7196 4200
rect 4996 2440 7196 2880
rect 7436 4200 9636 4640
rect 7436 2880 7876 4200
rect 9196 2880 9636 4200
rect 7436 2440 9636 2880
rect 116 1760 2316 2200
rect 116 440 556 1760
rect 1876 440 2316 1760
rect 116 0 2316 440
rect 2556 1760 4756 2200
rect 2556 440 2996 1760
rect 4316 440 4756 1760
rect 2556 0 4756 440
rect 4996 1760 7196 2200
rect 4996 440 5436 1760
rect 6756 440 7196 1760
rect 4996 0 7196 440
rect 7436 1760 9636 2200
rect 7436 440 7876 1760
rect 9196 440 9636 1760
rect 7436 0 9636 440
<< mimcapcontact >>
rect 556 5320 1876 6640
rect 2996 5320 4316 6640
rect 5436 5320 6756 6640
rect 7876 5320 9196 6640
rect 556 2880 1876 4200
rect 2996 2880 4316 4200
rect 5436 2880 6756 4200
rect 7876 2880 9196 4200
rect 556 440 1876 1760
rect 2996 440 4316 1760
rect 5436 440 6756 1760
rect 7876 440 9196 1760
<< metal4 >>
rect 555 6640 1877 6641
rect 555 5320 556 6640
rect 1876 6080 1877 6640
rect 2995 6640 4317 6641
rect 2995 6080 2996 6640
rect 1876 5880 2996 6080
rect 1876 5320 1877 5880
rect 555 5319 1877 5320
rect 2995 5320 2996 5880
rect 4316 6080 4317 6640
rect 4816 6080 4936 7328
rect 5435 6640 6757 6641
rect 5435 6080 5436 6640
rect 4316 5880 5436 6080
rect 4316 5320 4317 5880
rect 2995 5319 4317 5320
rect 5435 5320 5436 5880
rect 6756 6080 6757 6640
rect 7875 6640 9197 6641
rect 7875 6080 7876 6640
rect 6756 5880 7876 6080
rect 6756 5320 6757 5880
rect 5435 5319 6757 5320
rect 7875 5320 7876 5880
rect 9196 5320 9197 6640
rect 7875 5319 9197 5320
rect 1116 4201 1316 5319
rect 3556 4201 3756 5319
rect 5996 4201 6196 5319
rect 8436 4201 8636 5319
rect 555 4200 1877 4201
rect 555 2880 556 4200
rect 1876 3640 1877 4200
rect 2995 4200 4317 4201
rect 2995 3640 2996 4200
rect 1876 3440 2996 3640
rect 1876 2880 1877 3440
rect 555 2879 1877 2880
rect 2995 2880 2996 3440
rect 4316 3640 4317 4200
rect 5435 4200 6757 4201
rect 5435 3640 5436 4200
rect 4316 3440 5436 3640
rect 4316 2880 4317 3440
rect 2995 2879 4317 2880
rect 5435 2880 5436 3440
rect 6756 3640 6757 4200
rect 7875 4200 9197 4201
rect 7875 3640 7876 4200
rect 6756 3440 7876 3640
rect 6756 2880 6757 3440
rect 5435 2879 6757 2880
rect 7875 2880 7876 3440
rect 9196 2880 9197 4200
rect 7875 2879 9197 2880
rect 1116 1761 1316 2879
rect 3556 1761 3756 2879
rect 5996 1761 6196 2879
rect 8436 1761 8636 2879
rect 555 1760 1877 1761
rect 555 440 556 1760
rect 1876 1200 1877 1760
rect 2995 1760 4317 1761
rect 2995 1200 2996 1760
rect 1876 1000 2996 1200
rect 1876 440 1877 1000
rect 555 439 1877 440
rect 2995 440 2996 1000
rect 4316 1200 4317 1760
rect 5435 1760 6757 1761
rect 5435 1200 5436 1760
rect 4316 1000 5436 1200
rect 4316 440 4317 1000
rect 2995 439 4317 440
rect 5435 440 5436 1000
rect 6756 1200 6757 1760
rect 7875 1760 9197 1761
rect 7875 1200 7876 1760
rect 6756 1000 7876 1200
rect 6756 440 6757 1000
rect 5435 439 6757 440
rect 7875 440 7876 1000
rect 9196 440 9197 1760
rect 7875 439 9197 440
<< labels >>
rlabel metal4 4862 7254 4890 7282 0 top
port 1 nsew
rlabel metal3 4814 -218 4842 -190 0 bot
port 2 nsew
<< end >>
