# What keeps a run short, at ss_n40C_1v60

Made by `python -m char.settle --corner ss_n40C_1v60` (char/settle.py).  Each value as the characteriser has it and the long way;
agrees: within 0.1 ps (a time) or 0.1 %.

| choice | value | short | long way | agrees |
|---|---|---|---|---|
| search stop | latch setup, D rise, slew 0.01 ns | 0.0537703 | 0.0537703 | yes |
| search stop | latch hold, D rise, slew 0.01 ns | 0.0400923 | 0.0400882 | yes |
| search stop | latch setup, D fall, slew 0.01 ns | 0.448771 | 0.449019 | yes |
| search stop | latch hold, D fall, slew 0.01 ns | -0.352544 | -0.352544 | yes |
| search stop | latch setup, D rise, slew 1.5 ns | -0.288083 | -0.288083 | yes |
| search stop | latch hold, D rise, slew 1.5 ns | 0.370127 | 0.370127 | yes |
| search stop | latch setup, D fall, slew 1.5 ns | 0.729284 | 0.729284 | yes |
| search stop | latch hold, D fall, slew 1.5 ns | -0.598839 | -0.598839 | yes |
| search stop | latch pulse width | 0.475401 | 0.475401 | yes |
| search stop | gate passed setup, GATE rise, slew 0.01 ns | 0.361081 | 0.361081 | yes |
| search stop | gate blocked hold, GATE rise, slew 0.01 ns | -0.187649 | -0.187649 | yes |
| search stop | gate blocked setup, GATE fall, slew 0.01 ns | 0.393936 | 0.393936 | yes |
| search stop | gate passed hold, GATE fall, slew 0.01 ns | -0.349778 | -0.349779 | yes |
| search stop | gate passed setup, GATE rise, slew 1.5 ns | 0.542888 | 0.542888 | yes |
| search stop | gate blocked hold, GATE rise, slew 1.5 ns | -0.378007 | -0.378007 | yes |
| search stop | gate blocked setup, GATE fall, slew 1.5 ns | 1.89989 | 1.89989 | yes |
| search stop | gate passed hold, GATE fall, slew 1.5 ns | -1.85877 | -1.85877 | yes |
| search stop | gate high pulse | 0.245604 | 0.245604 | yes |
| search stop | gate low pulse | 0.347226 | 0.347226 | yes |
| search start | latch setup, D rise, slew 0.01 ns | 0.0537703 | 0.0537703 | yes |
| search start | latch hold, D rise, slew 0.01 ns | 0.0400923 | 0.0400923 | yes |
| search start | latch setup, D fall, slew 0.01 ns | 0.448771 | 0.448771 | yes |
| search start | latch hold, D fall, slew 0.01 ns | -0.352544 | -0.352544 | yes |
| search start | latch setup, D rise, slew 1.5 ns | -0.288083 | -0.288083 | yes |
| search start | latch hold, D rise, slew 1.5 ns | 0.370127 | 0.370127 | yes |
| search start | latch setup, D fall, slew 1.5 ns | 0.729284 | 0.729284 | yes |
| search start | latch hold, D fall, slew 1.5 ns | -0.598839 | -0.598839 | yes |
| search start | latch pulse width | 0.475401 | 0.475401 | yes |
| search start | gate passed setup, GATE rise, slew 0.01 ns | 0.361081 | 0.361081 | yes |
| search start | gate blocked hold, GATE rise, slew 0.01 ns | -0.187649 | -0.187649 | yes |
| search start | gate blocked setup, GATE fall, slew 0.01 ns | 0.393936 | 0.393936 | yes |
| search start | gate passed hold, GATE fall, slew 0.01 ns | -0.349778 | -0.349778 | yes |
| search start | gate passed setup, GATE rise, slew 1.5 ns | 0.542888 | 0.542888 | yes |
| search start | gate blocked hold, GATE rise, slew 1.5 ns | -0.378007 | -0.378007 | yes |
| search start | gate blocked setup, GATE fall, slew 1.5 ns | 1.89989 | 1.89989 | yes |
| search start | gate passed hold, GATE fall, slew 1.5 ns | -1.85877 | -1.85877 | yes |
| search start | gate high pulse | 0.245604 | 0.245604 | yes |
| search start | gate low pulse | 0.347226 | 0.347226 | yes |
| table step | D->Q slew 0.01 ns delay rise | 2.64015 | 2.64046 | yes |
| table step | D->Q slew 0.01 ns transition rise | 3.30782 | 3.30782 | yes |
| table step | D->Q slew 0.01 ns delay fall | 1.63293 | 1.63334 | yes |
| table step | D->Q slew 0.01 ns transition fall | 1.27114 | 1.27113 | yes |
| table step | D->Q slew 0.01 ns energy rise | 4.49686e-13 | 4.49678e-13 | yes |
| table step | D->Q slew 0.01 ns energy fall | 2.15028e-14 | 2.15082e-14 | yes |
| table step | D->Q slew 1.5 ns delay rise | 3.17654 | 3.17654 | yes |
| table step | D->Q slew 1.5 ns transition rise | 3.30782 | 3.30782 | yes |
| table step | D->Q slew 1.5 ns delay fall | 2.51065 | 2.51065 | yes |
| table step | D->Q slew 1.5 ns transition fall | 1.27113 | 1.27113 | yes |
| table step | D->Q slew 1.5 ns energy rise | 4.49587e-13 | 4.49587e-13 | yes |
| table step | D->Q slew 1.5 ns energy fall | 2.12628e-14 | 2.12628e-14 | yes |
| table step | enable->Q slew 0.01 ns delay rise | 2.82089 | 2.82118 | yes |
| table step | enable->Q slew 0.01 ns transition rise | 3.30782 | 3.30782 | yes |
| table step | enable->Q slew 0.01 ns delay fall | 1.68446 | 1.68476 | yes |
| table step | enable->Q slew 0.01 ns transition fall | 1.27114 | 1.27113 | yes |
| table step | enable->Q slew 0.01 ns energy rise | 4.58593e-13 | 4.58585e-13 | yes |
| table step | enable->Q slew 0.01 ns energy fall | 2.55798e-14 | 2.55718e-14 | yes |
| table step | enable->Q slew 1.5 ns delay rise | 3.29343 | 3.29343 | yes |
| table step | enable->Q slew 1.5 ns transition rise | 3.30783 | 3.30783 | yes |
| table step | enable->Q slew 1.5 ns delay fall | 2.1545 | 2.1545 | yes |
| table step | enable->Q slew 1.5 ns transition fall | 1.27109 | 1.27109 | yes |
| table step | enable->Q slew 1.5 ns energy rise | 4.5836e-13 | 4.5836e-13 | yes |
| table step | enable->Q slew 1.5 ns energy fall | 2.51847e-14 | 2.51847e-14 | yes |
| table step | input power slew 0.01 ns D rise | 2.23047e-16 | 2.23047e-16 | yes |
| table step | input power slew 0.01 ns D fall | 4.69022e-15 | 4.69022e-15 | yes |
| table step | input power slew 0.01 ns enable close, D = Q = 0 | 1.22259e-14 | 1.22259e-14 | yes |
| table step | input power slew 0.01 ns enable open, D = Q = 0 | 8.81213e-15 | 8.81213e-15 | yes |
| table step | input power slew 0.01 ns enable close, D = Q = 1 | 1.21103e-14 | 1.21103e-14 | yes |
| table step | input power slew 0.01 ns enable open, D = Q = 1 | 8.81813e-15 | 8.81813e-15 | yes |
| table step | input power slew 1.5 ns D rise | -9.77648e-17 | -9.77576e-17 | yes |
| table step | input power slew 1.5 ns D fall | 4.39807e-15 | 4.399e-15 | yes |
| table step | input power slew 1.5 ns enable close, D = Q = 0 | 1.17849e-14 | 1.17847e-14 | yes |
| table step | input power slew 1.5 ns enable open, D = Q = 0 | 8.36712e-15 | 8.36729e-15 | yes |
| table step | input power slew 1.5 ns enable close, D = Q = 1 | 1.16608e-14 | 1.16608e-14 | yes |
| table step | input power slew 1.5 ns enable open, D = Q = 1 | 8.38761e-15 | 8.3874e-15 | yes |
| table step | CLK->GCLK slew 0.01 ns delay rise | 2.41428 | 2.41456 | yes |
| table step | CLK->GCLK slew 0.01 ns transition rise | 3.13152 | 3.13152 | yes |
| table step | CLK->GCLK slew 0.01 ns delay fall | 1.13237 | 1.13264 | yes |
| table step | CLK->GCLK slew 0.01 ns transition fall | 1.25385 | 1.25384 | yes |
| table step | CLK->GCLK slew 0.01 ns energy rise | 4.40094e-13 | 4.40062e-13 | yes |
| table step | CLK->GCLK slew 0.01 ns energy fall | 1.88845e-14 | 1.88888e-14 | yes |
| table step | CLK->GCLK slew 1.5 ns delay rise | 2.88027 | 2.88027 | yes |
| table step | CLK->GCLK slew 1.5 ns transition rise | 3.13152 | 3.13152 | yes |
| table step | CLK->GCLK slew 1.5 ns delay fall | 1.96142 | 1.96142 | yes |
| table step | CLK->GCLK slew 1.5 ns transition fall | 1.25388 | 1.25388 | yes |
| table step | CLK->GCLK slew 1.5 ns energy rise | 4.39359e-13 | 4.39359e-13 | yes |
| table step | CLK->GCLK slew 1.5 ns energy fall | 1.81303e-14 | 1.81303e-14 | yes |
| table step | input power slew 0.01 ns CLK rise, disabled | -2.29299e-15 | -2.29299e-15 | yes |
| table step | input power slew 0.01 ns CLK fall, disabled | 1.06081e-14 | 1.06081e-14 | yes |
| table step | input power slew 0.01 ns GATE rise, open | 1.24845e-14 | 1.24845e-14 | yes |
| table step | input power slew 0.01 ns GATE fall, open | 1.71712e-14 | 1.71712e-14 | yes |
| table step | input power slew 0.01 ns GATE fall, closed | 4.82217e-15 | 4.82217e-15 | yes |
| table step | input power slew 0.01 ns GATE rise, closed | 9.78562e-17 | 9.78562e-17 | yes |
| table step | input power slew 1.5 ns CLK rise, disabled | -2.66338e-15 | -2.66383e-15 | yes |
| table step | input power slew 1.5 ns CLK fall, disabled | 1.02832e-14 | 1.02811e-14 | yes |
| table step | input power slew 1.5 ns GATE rise, open | 1.21556e-14 | 1.21569e-14 | yes |
| table step | input power slew 1.5 ns GATE fall, open | 1.67939e-14 | 1.67956e-14 | yes |
| table step | input power slew 1.5 ns GATE fall, closed | 4.52601e-15 | 4.52689e-15 | yes |
| table step | input power slew 1.5 ns GATE rise, closed | -2.25583e-16 | -2.25558e-16 | yes |
| table settling | D->Q slew 0.01 ns delay rise | 2.64015 | 2.64015 | yes |
| table settling | D->Q slew 0.01 ns transition rise | 3.30782 | 3.30782 | yes |
| table settling | D->Q slew 0.01 ns delay fall | 1.63293 | 1.63293 | yes |
| table settling | D->Q slew 0.01 ns transition fall | 1.27114 | 1.27114 | yes |
| table settling | D->Q slew 0.01 ns energy rise | 4.49686e-13 | 4.49687e-13 | yes |
| table settling | D->Q slew 0.01 ns energy fall | 2.15028e-14 | 2.15034e-14 | yes |
| table settling | D->Q slew 1.5 ns delay rise | 3.17654 | 3.17654 | yes |
| table settling | D->Q slew 1.5 ns transition rise | 3.30782 | 3.30782 | yes |
| table settling | D->Q slew 1.5 ns delay fall | 2.51065 | 2.51065 | yes |
| table settling | D->Q slew 1.5 ns transition fall | 1.27113 | 1.27113 | yes |
| table settling | D->Q slew 1.5 ns energy rise | 4.49587e-13 | 4.49588e-13 | yes |
| table settling | D->Q slew 1.5 ns energy fall | 2.12628e-14 | 2.12634e-14 | yes |
| table settling | enable->Q slew 0.01 ns delay rise | 2.82089 | 2.82089 | yes |
| table settling | enable->Q slew 0.01 ns transition rise | 3.30782 | 3.30782 | yes |
| table settling | enable->Q slew 0.01 ns delay fall | 1.68446 | 1.68446 | yes |
| table settling | enable->Q slew 0.01 ns transition fall | 1.27114 | 1.27114 | yes |
| table settling | enable->Q slew 0.01 ns energy rise | 4.58593e-13 | 4.58594e-13 | yes |
| table settling | enable->Q slew 0.01 ns energy fall | 2.55798e-14 | 2.55804e-14 | yes |
| table settling | enable->Q slew 1.5 ns delay rise | 3.29343 | 3.29343 | yes |
| table settling | enable->Q slew 1.5 ns transition rise | 3.30783 | 3.30783 | yes |
| table settling | enable->Q slew 1.5 ns delay fall | 2.1545 | 2.1545 | yes |
| table settling | enable->Q slew 1.5 ns transition fall | 1.27109 | 1.27109 | yes |
| table settling | enable->Q slew 1.5 ns energy rise | 4.5836e-13 | 4.58361e-13 | yes |
| table settling | enable->Q slew 1.5 ns energy fall | 2.51847e-14 | 2.51852e-14 | yes |
| table settling | CLK->GCLK slew 0.01 ns delay rise | 2.41428 | 2.41428 | yes |
| table settling | CLK->GCLK slew 0.01 ns transition rise | 3.13152 | 3.13152 | yes |
| table settling | CLK->GCLK slew 0.01 ns delay fall | 1.13237 | 1.13237 | yes |
| table settling | CLK->GCLK slew 0.01 ns transition fall | 1.25385 | 1.25385 | yes |
| table settling | CLK->GCLK slew 0.01 ns energy rise | 4.40094e-13 | 4.40095e-13 | yes |
| table settling | CLK->GCLK slew 0.01 ns energy fall | 1.88845e-14 | 1.88851e-14 | yes |
| table settling | CLK->GCLK slew 1.5 ns delay rise | 2.88027 | 2.88027 | yes |
| table settling | CLK->GCLK slew 1.5 ns transition rise | 3.13152 | 3.13152 | yes |
| table settling | CLK->GCLK slew 1.5 ns delay fall | 1.96142 | 1.96142 | yes |
| table settling | CLK->GCLK slew 1.5 ns transition fall | 1.25388 | 1.25388 | yes |
| table settling | CLK->GCLK slew 1.5 ns energy rise | 4.39359e-13 | 4.39359e-13 | yes |
| table settling | CLK->GCLK slew 1.5 ns energy fall | 1.81303e-14 | 1.81309e-14 | yes |
