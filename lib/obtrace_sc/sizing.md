# Sizing study (char/sizing.py, make sizing)

Each point is the cell's CDL (cells/<cell>.cdl) as it is (row CDL) or with the W of one group of devices changed (row 'group: device W / device W', um), drawn by obtrace build, Magic RC-extracted and timed by the second bench's timing runs (char/crosscheck.py): delay at 0.15 ns input slew and 5 fF load, setup and hold at 0.15 ns on the constrained pin and 0.15 ns on the related pin, 5 fF, at the corners of the committed Liberty files lib/obtrace_sc/obtrace_sc__<corner>.lib: tt_025C_1v80 (tt), ss_125C_1v60 (ss125), ss_n40C_1v60 (ss-40), ff_n40C_1v95 (ff-40).  The first row of each table is the kit's hd cell of the same function, extracted from the kit GDS and timed on the same bench.  Figures in ps; rise and fall are the output's edge (delay) or the constrained pin's (setup, hold).  Sites: the LEF SIZE width over our 0.48 um site (3.33 um tall); the hd cell's in its own unithd sites (0.46 x 2.72 um).

## ob_dlxtp_1

Delay D -> Q; setup and hold of D against GATE.

### ob_dlxtp_1 tt_025C_1v80 (tt)

| point | sites | setup rise | setup fall | hold rise | hold fall | delay rise | delay fall |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | 12 hd | 191.2 | 42.7 | -179.9 | -32.7 | 387.3 | 299.5 |
| CDL | 12 | 21.5 | 153.1 | 26.1 | -98.9 | 221.3 | 292.6 |
| input stage (D buffer): MMN2 0.36 / MMP2 0.50 | 12 | 15.4 | 206.3 | 32.5 | -142.8 | 218.1 | 354.9 |
| input stage (D buffer): MMN2 0.54 / MMP2 1.00 | 12 | 14.2 | 145.3 | 40.3 | -90.8 | 228.0 | 295.3 |
| input gate: MMN3 0.36 / MMP3 0.42 | 12 | 18.1 | 152.3 | 28.8 | -93.3 | 216.5 | 293.6 |
| input gate: MMN3 0.54 / MMP3 0.60 | 12 | 10.5 | 149.4 | 32.5 | -90.3 | 220.2 | 289.4 |
| forward inverter: MMN4 0.36 / MMP4 0.42 | 12 | 19.5 | 150.9 | 27.6 | -98.6 | 220.6 | 291.5 |
| forward inverter: MMN4 0.54 / MMP4 0.75 | 12 | 21.5 | 160.6 | 22.9 | -105.2 | 227.4 | 303.1 |
| feedback inverter: MMN5 0.42 / MMP5 0.50 | 12 | 21.5 | 155.0 | 26.1 | -100.3 | 222.7 | 294.6 |
| feedback inverter: MMN5 0.54 / MMP5 0.64 | 12 | 22.5 | 153.6 | 26.1 | -98.6 | 220.8 | 291.6 |
| keeper (feedback gate): MMN6 0.42 / MMP6 0.50 | 12 | 19.0 | 153.6 | 26.6 | -98.9 | 222.2 | 294.0 |
| keeper (feedback gate): MMN6 0.54 / MMP6 0.60 | 12 | 21.0 | 154.5 | 26.4 | -99.4 | 225.7 | 298.7 |
| output inverter: MMN7 0.42 / MMP7 0.84 | 12 | 22.0 | 147.7 | 30.0 | -95.2 | 228.7 | 292.3 |
| output inverter: MMN7 0.745 / MMP7 1.12 | 12 | 26.4 | 148.4 | 22.5 | -90.1 | 227.5 | 279.0 |

### ob_dlxtp_1 ss_125C_1v60 (ss125)

| point | sites | setup rise | setup fall | hold rise | hold fall | delay rise | delay fall |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | 12 hd | 326.2 | 105.0 | -303.0 | -82.0 | 593.6 | 452.4 |
| CDL | 12 | 63.0 | 238.5 | -2.0 | -173.8 | 341.6 | 428.0 |
| input stage (D buffer): MMN2 0.36 / MMP2 0.50 | 12 | 83.0 | 332.8 | -19.0 | -253.9 | 367.9 | 534.9 |
| input stage (D buffer): MMN2 0.54 / MMP2 1.00 | 12 | 47.9 | 226.6 | 25.1 | -159.7 | 340.3 | 432.5 |
| input gate: MMN3 0.36 / MMP3 0.42 | 12 | 75.7 | 262.9 | -12.2 | -192.9 | 351.7 | 457.0 |
| input gate: MMN3 0.54 / MMP3 0.60 | 12 | 41.3 | 224.9 | 12.5 | -158.9 | 332.3 | 413.5 |
| forward inverter: MMN4 0.36 / MMP4 0.42 | 12 | 59.6 | 237.1 | 0.2 | -171.6 | 339.5 | 423.1 |
| forward inverter: MMN4 0.54 / MMP4 0.75 | 12 | 70.3 | 250.7 | -7.8 | -184.3 | 352.5 | 446.2 |
| feedback inverter: MMN5 0.42 / MMP5 0.50 | 12 | 63.5 | 241.5 | -2.7 | -176.5 | 344.1 | 431.3 |
| feedback inverter: MMN5 0.54 / MMP5 0.64 | 12 | 63.0 | 238.5 | -2.4 | -173.6 | 340.7 | 426.4 |
| keeper (feedback gate): MMN6 0.42 / MMP6 0.50 | 12 | 71.3 | 241.9 | -3.2 | -177.5 | 343.8 | 431.1 |
| keeper (feedback gate): MMN6 0.54 / MMP6 0.60 | 12 | 79.3 | 246.3 | -5.1 | -181.2 | 350.2 | 439.6 |
| output inverter: MMN7 0.42 / MMP7 0.84 | 12 | 68.6 | 233.9 | 4.2 | -170.9 | 351.0 | 438.2 |
| output inverter: MMN7 0.745 / MMP7 1.12 | 12 | 71.3 | 230.2 | -8.1 | -164.8 | 351.9 | 406.1 |

### ob_dlxtp_1 ss_n40C_1v60 (ss-40)

| point | sites | setup rise | setup fall | hold rise | hold fall | delay rise | delay fall |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | 12 hd | 384.0 | 78.1 | -346.2 | -52.7 | 716.2 | 497.0 |
| CDL | 12 | 25.4 | 315.2 | 55.9 | -247.6 | 355.0 | 539.2 |
| input stage (D buffer): MMN2 0.36 / MMP2 0.50 | 12 | 39.8 | 441.9 | 45.4 | -356.0 | 375.5 | 679.5 |
| input stage (D buffer): MMN2 0.54 / MMP2 1.00 | 12 | 13.7 | 291.3 | 86.4 | -221.4 | 363.3 | 527.3 |
| input gate: MMN3 0.36 / MMP3 0.42 | 12 | 34.7 | 329.3 | 47.4 | -257.3 | 361.8 | 557.0 |
| input gate: MMN3 0.54 / MMP3 0.60 | 12 | -2.0 | 312.7 | 75.7 | -243.2 | 345.7 | 533.7 |
| forward inverter: MMN4 0.36 / MMP4 0.42 | 12 | 21.7 | 311.5 | 58.3 | -246.3 | 353.9 | 533.6 |
| forward inverter: MMN4 0.54 / MMP4 0.75 | 12 | 29.5 | 331.8 | 51.0 | -261.7 | 365.0 | 562.8 |
| feedback inverter: MMN5 0.42 / MMP5 0.50 | 12 | 25.4 | 320.8 | 55.4 | -252.2 | 358.0 | 544.3 |
| feedback inverter: MMN5 0.54 / MMP5 0.64 | 12 | 25.9 | 315.2 | 55.7 | -246.8 | 354.2 | 537.0 |
| keeper (feedback gate): MMN6 0.42 / MMP6 0.50 | 12 | 33.7 | 319.8 | 54.7 | -252.0 | 357.7 | 543.7 |
| keeper (feedback gate): MMN6 0.54 / MMP6 0.60 | 12 | 39.3 | 327.4 | 54.0 | -257.8 | 364.1 | 556.1 |
| output inverter: MMN7 0.42 / MMP7 0.84 | 12 | 36.4 | 309.8 | 63.5 | -245.6 | 373.4 | 545.4 |
| output inverter: MMN7 0.745 / MMP7 1.12 | 12 | 34.7 | 305.9 | 50.8 | -240.7 | 365.7 | 520.1 |

### ob_dlxtp_1 ff_n40C_1v95 (ff-40)

| point | sites | setup rise | setup fall | hold rise | hold fall | delay rise | delay fall |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | 12 hd | 120.4 | 22.0 | -113.3 | -16.4 | 274.2 | 226.7 |
| CDL | 12 | -1.2 | 103.5 | 36.1 | -53.7 | 162.3 | 214.9 |
| input stage (D buffer): MMN2 0.36 / MMP2 0.50 | 12 | -14.4 | 132.8 | 49.6 | -77.1 | 151.3 | 250.6 |
| input stage (D buffer): MMN2 0.54 / MMP2 1.00 | 12 | -8.5 | 101.1 | 45.9 | -49.1 | 170.5 | 219.3 |
| input gate: MMN3 0.36 / MMP3 0.42 | 12 | -5.9 | 88.4 | 39.8 | -41.7 | 157.5 | 208.5 |
| input gate: MMN3 0.54 / MMP3 0.60 | 12 | -7.1 | 101.3 | 39.8 | -48.6 | 163.2 | 215.6 |
| forward inverter: MMN4 0.36 / MMP4 0.42 | 12 | -0.5 | 98.9 | 37.1 | -53.7 | 162.0 | 214.9 |
| forward inverter: MMN4 0.54 / MMP4 0.75 | 12 | -2.9 | 107.7 | 33.7 | -58.1 | 166.4 | 221.6 |
| feedback inverter: MMN5 0.42 / MMP5 0.50 | 12 | 1.0 | 104.2 | 36.1 | -54.0 | 163.2 | 216.2 |
| feedback inverter: MMN5 0.54 / MMP5 0.64 | 12 | 2.9 | 104.5 | 36.1 | -53.2 | 162.0 | 214.2 |
| keeper (feedback gate): MMN6 0.42 / MMP6 0.50 | 12 | -5.1 | 101.6 | 37.4 | -49.8 | 162.6 | 215.4 |
| keeper (feedback gate): MMN6 0.54 / MMP6 0.60 | 12 | -4.6 | 101.1 | 37.6 | -49.3 | 164.9 | 218.3 |
| output inverter: MMN7 0.42 / MMP7 0.84 | 12 | -4.4 | 100.3 | 39.1 | -50.0 | 167.1 | 214.8 |
| output inverter: MMN7 0.745 / MMP7 1.12 | 12 | 1.7 | 99.9 | 33.0 | -49.3 | 166.7 | 207.1 |

### ob_dlxtp_1 summary

Worst (larger of rise and fall) in ps; * marks a figure over the hd cell's at that corner.

| point | sites | worst setup tt / ss125 / ss-40 / ff-40 | worst delay tt / ss125 / ss-40 / ff-40 |
|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1 | 12 hd | 191.2 / 326.2 / 384.0 / 120.4 | 387.3 / 593.6 / 716.2 / 274.2 |
| CDL | 12 | 153.1 / 238.5 / 315.2 / 103.5 | 292.6 / 428.0 / 539.2 / 214.9 |
| input stage (D buffer): MMN2 0.36 / MMP2 0.50 | 12 | 206.3* / 332.8* / 441.9* / 132.8* | 354.9 / 534.9 / 679.5 / 250.6 |
| input stage (D buffer): MMN2 0.54 / MMP2 1.00 | 12 | 145.3 / 226.6 / 291.3 / 101.1 | 295.3 / 432.5 / 527.3 / 219.3 |
| input gate: MMN3 0.36 / MMP3 0.42 | 12 | 152.3 / 262.9 / 329.3 / 88.4 | 293.6 / 457.0 / 557.0 / 208.5 |
| input gate: MMN3 0.54 / MMP3 0.60 | 12 | 149.4 / 224.9 / 312.7 / 101.3 | 289.4 / 413.5 / 533.7 / 215.6 |
| forward inverter: MMN4 0.36 / MMP4 0.42 | 12 | 150.9 / 237.1 / 311.5 / 98.9 | 291.5 / 423.1 / 533.6 / 214.9 |
| forward inverter: MMN4 0.54 / MMP4 0.75 | 12 | 160.6 / 250.7 / 331.8 / 107.7 | 303.1 / 446.2 / 562.8 / 221.6 |
| feedback inverter: MMN5 0.42 / MMP5 0.50 | 12 | 155.0 / 241.5 / 320.8 / 104.2 | 294.6 / 431.3 / 544.3 / 216.2 |
| feedback inverter: MMN5 0.54 / MMP5 0.64 | 12 | 153.6 / 238.5 / 315.2 / 104.5 | 291.6 / 426.4 / 537.0 / 214.2 |
| keeper (feedback gate): MMN6 0.42 / MMP6 0.50 | 12 | 153.6 / 241.9 / 319.8 / 101.6 | 294.0 / 431.1 / 543.7 / 215.4 |
| keeper (feedback gate): MMN6 0.54 / MMP6 0.60 | 12 | 154.5 / 246.3 / 327.4 / 101.1 | 298.7 / 439.6 / 556.1 / 218.3 |
| output inverter: MMN7 0.42 / MMP7 0.84 | 12 | 147.7 / 233.9 / 309.8 / 100.3 | 292.3 / 438.2 / 545.4 / 214.8 |
| output inverter: MMN7 0.745 / MMP7 1.12 | 12 | 148.4 / 230.2 / 305.9 / 99.9 | 279.0 / 406.1 / 520.1 / 207.1 |

## ob_dlclkp_1

Delay CLK -> GCLK; setup and hold of GATE against CLK.

### ob_dlclkp_1 tt_025C_1v80 (tt)

| point | sites | setup rise | setup fall | hold rise | hold fall | delay rise | delay fall |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlclkp_1 | 14 hd | 135.3 | 189.2 | -76.4 | -160.9 | 178.0 | 185.8 |
| CDL | 13 | 188.5 | 249.8 | -101.8 | -233.4 | 168.7 | 181.3 |
| input stage (GATE buffer): MMN2 0.42 / MMP2 0.50 | 13 | 202.4 | 288.1 | -115.5 | -269.8 | 168.9 | 181.5 |
| input stage (GATE buffer): MMN2 0.745 / MMP2 1.12 | 13 | 185.5 | 233.6 | -92.5 | -217.5 | 168.9 | 181.6 |
| input gate: MMN3 0.36 / MMP3 0.42 | 13 | 183.3 | 251.7 | -94.7 | -234.6 | 170.6 | 183.0 |
| input gate: MMN3 0.54 / MMP3 0.60 | 13 | 187.0 | 248.5 | -98.1 | -230.5 | 168.6 | 181.2 |
| latch inverter (X -> M): MMN4 0.60 / MMP4 0.80 | 13 | 166.0 | 254.2 | -89.4 | -237.1 | 168.9 | 181.6 |
| latch inverter (X -> M): MMN4 0.745 / MMP4 1.12 | 13 | 158.0 | 260.0 | -89.1 | -242.7 | 169.2 | 181.9 |
| feedback inverter: MMN5 0.42 / MMP5 0.50 | 13 | 192.6 | 250.7 | -107.4 | -234.9 | 168.6 | 181.2 |
| feedback inverter: MMN5 0.54 / MMP5 0.64 | 13 | 199.5 | 252.2 | -114.0 | -236.1 | 168.7 | 181.3 |
| keeper (feedback gate): MMN6 0.42 / MMP6 0.50 | 13 | 188.5 | 249.5 | -100.3 | -231.9 | 168.5 | 181.1 |
| keeper (feedback gate): MMN6 0.54 / MMP6 0.60 | 13 | 198.0 | 254.4 | -106.0 | -233.9 | 169.1 | 181.7 |

### ob_dlclkp_1 ss_125C_1v60 (ss125)

| point | sites | setup rise | setup fall | hold rise | hold fall | delay rise | delay fall |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlclkp_1 | 14 hd | 214.8 | 268.8 | -119.4 | -238.5 | 272.0 | 242.7 |
| CDL | 13 | 291.7 | 324.5 | -145.8 | -298.1 | 249.1 | 238.9 |
| input stage (GATE buffer): MMN2 0.42 / MMP2 0.50 | 13 | 320.1 | 391.1 | -172.6 | -358.4 | 249.4 | 239.2 |
| input stage (GATE buffer): MMN2 0.745 / MMP2 1.12 | 13 | 288.1 | 299.6 | -134.3 | -274.7 | 249.3 | 239.1 |
| input gate: MMN3 0.36 / MMP3 0.42 | 13 | 310.8 | 345.7 | -152.3 | -314.7 | 251.8 | 241.3 |
| input gate: MMN3 0.54 / MMP3 0.60 | 13 | 283.2 | 318.1 | -134.3 | -291.5 | 248.9 | 238.7 |
| latch inverter (X -> M): MMN4 0.60 / MMP4 0.80 | 13 | 246.8 | 330.3 | -129.6 | -303.0 | 249.3 | 239.1 |
| latch inverter (X -> M): MMN4 0.745 / MMP4 1.12 | 13 | 232.4 | 341.3 | -130.9 | -312.7 | 249.8 | 239.6 |
| feedback inverter: MMN5 0.42 / MMP5 0.50 | 13 | 299.6 | 328.4 | -153.3 | -301.0 | 248.9 | 238.8 |
| feedback inverter: MMN5 0.54 / MMP5 0.64 | 13 | 310.5 | 329.8 | -162.8 | -301.5 | 249.1 | 238.9 |
| keeper (feedback gate): MMN6 0.42 / MMP6 0.50 | 13 | 294.4 | 329.6 | -156.5 | -303.2 | 248.8 | 238.6 |
| keeper (feedback gate): MMN6 0.54 / MMP6 0.60 | 13 | 312.3 | 338.6 | -169.4 | -308.8 | 249.6 | 239.4 |

### ob_dlclkp_1 ss_n40C_1v60 (ss-40)

| point | sites | setup rise | setup fall | hold rise | hold fall | delay rise | delay fall |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlclkp_1 | 14 hd | 213.9 | 393.8 | -106.7 | -348.9 | 294.0 | 301.3 |
| CDL | 13 | 329.8 | 425.3 | -167.5 | -400.4 | 268.5 | 287.8 |
| input stage (GATE buffer): MMN2 0.42 / MMP2 0.50 | 13 | 353.8 | 510.0 | -191.9 | -479.2 | 268.8 | 288.2 |
| input stage (GATE buffer): MMN2 0.745 / MMP2 1.12 | 13 | 330.6 | 384.8 | -159.4 | -362.3 | 268.0 | 287.6 |
| input gate: MMN3 0.36 / MMP3 0.42 | 13 | 340.3 | 439.5 | -172.6 | -413.1 | 271.9 | 290.2 |
| input gate: MMN3 0.54 / MMP3 0.60 | 13 | 319.3 | 427.0 | -154.8 | -402.3 | 268.4 | 287.4 |
| latch inverter (X -> M): MMN4 0.60 / MMP4 0.80 | 13 | 275.6 | 432.6 | -147.9 | -405.5 | 268.0 | 287.6 |
| latch inverter (X -> M): MMN4 0.745 / MMP4 1.12 | 13 | 247.8 | 446.0 | -141.8 | -417.2 | 268.4 | 288.3 |
| feedback inverter: MMN5 0.42 / MMP5 0.50 | 13 | 338.6 | 430.9 | -176.0 | -403.8 | 268.3 | 287.5 |
| feedback inverter: MMN5 0.54 / MMP5 0.64 | 13 | 352.1 | 433.6 | -187.3 | -403.1 | 268.5 | 287.8 |
| keeper (feedback gate): MMN6 0.42 / MMP6 0.50 | 13 | 332.5 | 430.2 | -174.1 | -405.0 | 268.2 | 287.4 |
| keeper (feedback gate): MMN6 0.54 / MMP6 0.60 | 13 | 353.8 | 442.6 | -184.8 | -414.8 | 268.2 | 288.0 |

### ob_dlclkp_1 ff_n40C_1v95 (ff-40)

| point | sites | setup rise | setup fall | hold rise | hold fall | delay rise | delay fall |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlclkp_1 | 14 hd | 99.9 | 146.2 | -57.6 | -124.3 | 131.3 | 148.1 |
| CDL | 13 | 142.3 | 199.5 | -70.8 | -184.8 | 124.5 | 143.1 |
| input stage (GATE buffer): MMN2 0.42 / MMP2 0.50 | 13 | 153.3 | 222.4 | -81.5 | -206.3 | 124.6 | 143.2 |
| input stage (GATE buffer): MMN2 0.745 / MMP2 1.12 | 13 | 140.4 | 189.7 | -63.5 | -175.0 | 124.7 | 143.3 |
| input gate: MMN3 0.36 / MMP3 0.42 | 13 | 134.5 | 186.5 | -62.0 | -170.2 | 126.1 | 144.4 |
| input gate: MMN3 0.54 / MMP3 0.60 | 13 | 142.6 | 199.7 | -69.6 | -183.6 | 124.4 | 143.0 |
| latch inverter (X -> M): MMN4 0.60 / MMP4 0.80 | 13 | 132.6 | 199.7 | -63.2 | -184.3 | 124.7 | 143.3 |
| latch inverter (X -> M): MMN4 0.745 / MMP4 1.12 | 13 | 128.4 | 203.6 | -64.2 | -188.5 | 124.9 | 143.5 |
| feedback inverter: MMN5 0.42 / MMP5 0.50 | 13 | 144.8 | 198.0 | -76.9 | -185.1 | 124.4 | 143.0 |
| feedback inverter: MMN5 0.54 / MMP5 0.64 | 13 | 149.2 | 199.5 | -81.3 | -187.0 | 124.4 | 143.1 |
| keeper (feedback gate): MMN6 0.42 / MMP6 0.50 | 13 | 141.4 | 192.6 | -65.7 | -175.0 | 124.3 | 142.9 |
| keeper (feedback gate): MMN6 0.54 / MMP6 0.60 | 13 | 147.0 | 195.3 | -68.4 | -174.3 | 124.8 | 143.4 |

### ob_dlclkp_1 summary

Worst (larger of rise and fall) in ps; * marks a figure over the hd cell's at that corner.

| point | sites | worst setup tt / ss125 / ss-40 / ff-40 | worst delay tt / ss125 / ss-40 / ff-40 |
|---|---|---|---|
| sky130_fd_sc_hd__dlclkp_1 | 14 hd | 189.2 / 268.8 / 393.8 / 146.2 | 185.8 / 272.0 / 301.3 / 148.1 |
| CDL | 13 | 249.8* / 324.5* / 425.3* / 199.5* | 181.3 / 249.1 / 287.8 / 143.1 |
| input stage (GATE buffer): MMN2 0.42 / MMP2 0.50 | 13 | 288.1* / 391.1* / 510.0* / 222.4* | 181.5 / 249.4 / 288.2 / 143.2 |
| input stage (GATE buffer): MMN2 0.745 / MMP2 1.12 | 13 | 233.6* / 299.6* / 384.8 / 189.7* | 181.6 / 249.3 / 287.6 / 143.3 |
| input gate: MMN3 0.36 / MMP3 0.42 | 13 | 251.7* / 345.7* / 439.5* / 186.5* | 183.0 / 251.8 / 290.2 / 144.4 |
| input gate: MMN3 0.54 / MMP3 0.60 | 13 | 248.5* / 318.1* / 427.0* / 199.7* | 181.2 / 248.9 / 287.4 / 143.0 |
| latch inverter (X -> M): MMN4 0.60 / MMP4 0.80 | 13 | 254.2* / 330.3* / 432.6* / 199.7* | 181.6 / 249.3 / 287.6 / 143.3 |
| latch inverter (X -> M): MMN4 0.745 / MMP4 1.12 | 13 | 260.0* / 341.3* / 446.0* / 203.6* | 181.9 / 249.8 / 288.3 / 143.5 |
| feedback inverter: MMN5 0.42 / MMP5 0.50 | 13 | 250.7* / 328.4* / 430.9* / 198.0* | 181.2 / 248.9 / 287.5 / 143.0 |
| feedback inverter: MMN5 0.54 / MMP5 0.64 | 13 | 252.2* / 329.8* / 433.6* / 199.5* | 181.3 / 249.1 / 287.8 / 143.1 |
| keeper (feedback gate): MMN6 0.42 / MMP6 0.50 | 13 | 249.5* / 329.6* / 430.2* / 192.6* | 181.1 / 248.8 / 287.4 / 142.9 |
| keeper (feedback gate): MMN6 0.54 / MMP6 0.60 | 13 | 254.4* / 338.6* / 442.6* / 195.3* | 181.7 / 249.6 / 288.0 / 143.4 |
