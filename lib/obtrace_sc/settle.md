# What keeps a run short, at ss_n40C_1v60

Made by `python -m char.settle --corner ss_n40C_1v60` (char/settle.py).  Each value as the characteriser has it and the long way;
agrees: within 0.1 ps (a time) or 0.1 %.

| choice | value | short | long way | agrees |
|---|---|---|---|---|
| search stop | latch setup, D rise, slew 0.01 ns | 0.0517655 | 0.0517655 | yes |
| search stop | latch hold, D rise, slew 0.01 ns | 0.038734 | 0.038734 | yes |
| search stop | latch setup, D fall, slew 0.01 ns | 0.314694 | 0.314694 | yes |
| search stop | latch hold, D fall, slew 0.01 ns | -0.234198 | -0.234198 | yes |
| search stop | latch setup, D rise, slew 1.5 ns | -0.286828 | -0.286828 | yes |
| search stop | latch hold, D rise, slew 1.5 ns | 0.366753 | 0.366753 | yes |
| search stop | latch setup, D fall, slew 1.5 ns | 0.581526 | 0.581526 | yes |
| search stop | latch hold, D fall, slew 1.5 ns | -0.456073 | -0.456073 | yes |
| search stop | latch pulse width | 0.384583 | 0.384583 | yes |
| search stop | gate passed setup, GATE rise, slew 0.01 ns | 0.344295 | 0.344295 | yes |
| search stop | gate blocked hold, GATE rise, slew 0.01 ns | -0.166221 | -0.166221 | yes |
| search stop | gate blocked setup, GATE fall, slew 0.01 ns | 0.304331 | 0.304325 | yes |
| search stop | gate passed hold, GATE fall, slew 0.01 ns | -0.267415 | -0.267221 | yes |
| search stop | gate passed setup, GATE rise, slew 1.5 ns | 0.421152 | 0.421152 | yes |
| search stop | gate blocked hold, GATE rise, slew 1.5 ns | -0.257226 | -0.257226 | yes |
| search stop | gate blocked setup, GATE fall, slew 1.5 ns | 1.78239 | 1.78258 | yes |
| search stop | gate passed hold, GATE fall, slew 1.5 ns | -1.74386 | -1.74387 | yes |
| search stop | gate high pulse | 0.245166 | 0.245166 | yes |
| search stop | gate low pulse | 0.282649 | 0.282649 | yes |
| search start | latch setup, D rise, slew 0.01 ns | 0.0517655 | 0.0517655 | yes |
| search start | latch hold, D rise, slew 0.01 ns | 0.038734 | 0.038734 | yes |
| search start | latch setup, D fall, slew 0.01 ns | 0.314694 | 0.314694 | yes |
| search start | latch hold, D fall, slew 0.01 ns | -0.234198 | -0.234198 | yes |
| search start | latch setup, D rise, slew 1.5 ns | -0.286828 | -0.286828 | yes |
| search start | latch hold, D rise, slew 1.5 ns | 0.366753 | 0.366753 | yes |
| search start | latch setup, D fall, slew 1.5 ns | 0.581526 | 0.581526 | yes |
| search start | latch hold, D fall, slew 1.5 ns | -0.456073 | -0.456073 | yes |
| search start | latch pulse width | 0.384583 | 0.384583 | yes |
| search start | gate passed setup, GATE rise, slew 0.01 ns | 0.344295 | 0.344295 | yes |
| search start | gate blocked hold, GATE rise, slew 0.01 ns | -0.166221 | -0.166221 | yes |
| search start | gate blocked setup, GATE fall, slew 0.01 ns | 0.304331 | 0.304331 | yes |
| search start | gate passed hold, GATE fall, slew 0.01 ns | -0.267415 | -0.267415 | yes |
| search start | gate passed setup, GATE rise, slew 1.5 ns | 0.421152 | 0.421152 | yes |
| search start | gate blocked hold, GATE rise, slew 1.5 ns | -0.257226 | -0.257226 | yes |
| search start | gate blocked setup, GATE fall, slew 1.5 ns | 1.78239 | 1.78239 | yes |
| search start | gate passed hold, GATE fall, slew 1.5 ns | -1.74386 | -1.74386 | yes |
| search start | gate high pulse | 0.245166 | 0.245166 | yes |
| search start | gate low pulse | 0.282649 | 0.282649 | yes |
| table step | D->Q slew 0.01 ns delay rise | 2.50189 | 2.5022 | yes |
| table step | D->Q slew 0.01 ns transition rise | 3.13011 | 3.1301 | yes |
| table step | D->Q slew 0.01 ns delay fall | 1.451 | 1.45137 | yes |
| table step | D->Q slew 0.01 ns transition fall | 1.27148 | 1.27148 | yes |
| table step | D->Q slew 0.01 ns energy rise | 4.4948e-13 | 4.49466e-13 | yes |
| table step | D->Q slew 0.01 ns energy fall | 2.21524e-14 | 2.21584e-14 | yes |
| table step | D->Q slew 1.5 ns delay rise | 3.03936 | 3.03936 | yes |
| table step | D->Q slew 1.5 ns transition rise | 3.13011 | 3.13011 | yes |
| table step | D->Q slew 1.5 ns delay fall | 2.30682 | 2.30682 | yes |
| table step | D->Q slew 1.5 ns transition fall | 1.2715 | 1.2715 | yes |
| table step | D->Q slew 1.5 ns energy rise | 4.49259e-13 | 4.49259e-13 | yes |
| table step | D->Q slew 1.5 ns energy fall | 2.18595e-14 | 2.18595e-14 | yes |
| table step | enable->Q slew 0.01 ns delay rise | 2.68952 | 2.68981 | yes |
| table step | enable->Q slew 0.01 ns transition rise | 3.13011 | 3.1301 | yes |
| table step | enable->Q slew 0.01 ns delay fall | 1.5475 | 1.5478 | yes |
| table step | enable->Q slew 0.01 ns transition fall | 1.27148 | 1.27147 | yes |
| table step | enable->Q slew 0.01 ns energy rise | 4.59258e-13 | 4.59249e-13 | yes |
| table step | enable->Q slew 0.01 ns energy fall | 2.6112e-14 | 2.61037e-14 | yes |
| table step | enable->Q slew 1.5 ns delay rise | 3.15916 | 3.15916 | yes |
| table step | enable->Q slew 1.5 ns transition rise | 3.13011 | 3.13011 | yes |
| table step | enable->Q slew 1.5 ns delay fall | 2.01385 | 2.01385 | yes |
| table step | enable->Q slew 1.5 ns transition fall | 1.27149 | 1.27149 | yes |
| table step | enable->Q slew 1.5 ns energy rise | 4.59031e-13 | 4.59031e-13 | yes |
| table step | enable->Q slew 1.5 ns energy fall | 2.56428e-14 | 2.56428e-14 | yes |
| table step | input power slew 0.01 ns D rise | 1.2732e-16 | 1.2732e-16 | yes |
| table step | input power slew 0.01 ns D fall | 5.40258e-15 | 5.40258e-15 | yes |
| table step | input power slew 0.01 ns enable close, D = Q = 0 | 1.20177e-14 | 1.20177e-14 | yes |
| table step | input power slew 0.01 ns enable open, D = Q = 0 | 9.54036e-15 | 9.54036e-15 | yes |
| table step | input power slew 0.01 ns enable close, D = Q = 1 | 1.18998e-14 | 1.18998e-14 | yes |
| table step | input power slew 0.01 ns enable open, D = Q = 1 | 9.54615e-15 | 9.54615e-15 | yes |
| table step | input power slew 1.5 ns D rise | -3.33397e-16 | -3.33622e-16 | yes |
| table step | input power slew 1.5 ns D fall | 5.09111e-15 | 5.09183e-15 | yes |
| table step | input power slew 1.5 ns enable close, D = Q = 0 | 1.15739e-14 | 1.15739e-14 | yes |
| table step | input power slew 1.5 ns enable open, D = Q = 0 | 9.08927e-15 | 9.0894e-15 | yes |
| table step | input power slew 1.5 ns enable close, D = Q = 1 | 1.14484e-14 | 1.14484e-14 | yes |
| table step | input power slew 1.5 ns enable open, D = Q = 1 | 9.10989e-15 | 9.10972e-15 | yes |
| table step | CLK->GCLK slew 0.01 ns delay rise | 2.41405 | 2.41433 | yes |
| table step | CLK->GCLK slew 0.01 ns transition rise | 3.1314 | 3.1314 | yes |
| table step | CLK->GCLK slew 0.01 ns delay fall | 1.13201 | 1.13228 | yes |
| table step | CLK->GCLK slew 0.01 ns transition fall | 1.2538 | 1.2538 | yes |
| table step | CLK->GCLK slew 0.01 ns energy rise | 4.39931e-13 | 4.39895e-13 | yes |
| table step | CLK->GCLK slew 0.01 ns energy fall | 1.89318e-14 | 1.89373e-14 | yes |
| table step | CLK->GCLK slew 1.5 ns delay rise | 2.87968 | 2.87968 | yes |
| table step | CLK->GCLK slew 1.5 ns transition rise | 3.1314 | 3.1314 | yes |
| table step | CLK->GCLK slew 1.5 ns delay fall | 1.96081 | 1.96081 | yes |
| table step | CLK->GCLK slew 1.5 ns transition fall | 1.25383 | 1.25383 | yes |
| table step | CLK->GCLK slew 1.5 ns energy rise | 4.3919e-13 | 4.3919e-13 | yes |
| table step | CLK->GCLK slew 1.5 ns energy fall | 1.81769e-14 | 1.81769e-14 | yes |
| table step | input power slew 0.01 ns CLK rise, disabled | -2.44996e-15 | -2.44996e-15 | yes |
| table step | input power slew 0.01 ns CLK fall, disabled | 1.06781e-14 | 1.06781e-14 | yes |
| table step | input power slew 0.01 ns GATE rise, open | 1.26376e-14 | 1.26376e-14 | yes |
| table step | input power slew 0.01 ns GATE fall, open | 1.84209e-14 | 1.84209e-14 | yes |
| table step | input power slew 0.01 ns GATE fall, closed | 5.90119e-15 | 5.90119e-15 | yes |
| table step | input power slew 0.01 ns GATE rise, closed | 8.08782e-17 | 8.08782e-17 | yes |
| table step | input power slew 1.5 ns CLK rise, disabled | -2.81972e-15 | -2.82052e-15 | yes |
| table step | input power slew 1.5 ns CLK fall, disabled | 1.03542e-14 | 1.03519e-14 | yes |
| table step | input power slew 1.5 ns GATE rise, open | 1.21471e-14 | 1.21474e-14 | yes |
| table step | input power slew 1.5 ns GATE fall, open | 1.78801e-14 | 1.78825e-14 | yes |
| table step | input power slew 1.5 ns GATE fall, closed | 5.48544e-15 | 5.48721e-15 | yes |
| table step | input power slew 1.5 ns GATE rise, closed | -4.10208e-16 | -4.10009e-16 | yes |
| table settling | D->Q slew 0.01 ns delay rise | 2.50189 | 2.50189 | yes |
| table settling | D->Q slew 0.01 ns transition rise | 3.13011 | 3.13011 | yes |
| table settling | D->Q slew 0.01 ns delay fall | 1.451 | 1.451 | yes |
| table settling | D->Q slew 0.01 ns transition fall | 1.27148 | 1.27148 | yes |
| table settling | D->Q slew 0.01 ns energy rise | 4.4948e-13 | 4.49481e-13 | yes |
| table settling | D->Q slew 0.01 ns energy fall | 2.21524e-14 | 2.2153e-14 | yes |
| table settling | D->Q slew 1.5 ns delay rise | 3.03936 | 3.03936 | yes |
| table settling | D->Q slew 1.5 ns transition rise | 3.13011 | 3.13011 | yes |
| table settling | D->Q slew 1.5 ns delay fall | 2.30682 | 2.30682 | yes |
| table settling | D->Q slew 1.5 ns transition fall | 1.2715 | 1.2715 | yes |
| table settling | D->Q slew 1.5 ns energy rise | 4.49259e-13 | 4.4926e-13 | yes |
| table settling | D->Q slew 1.5 ns energy fall | 2.18595e-14 | 2.18601e-14 | yes |
| table settling | enable->Q slew 0.01 ns delay rise | 2.68952 | 2.68952 | yes |
| table settling | enable->Q slew 0.01 ns transition rise | 3.13011 | 3.13011 | yes |
| table settling | enable->Q slew 0.01 ns delay fall | 1.5475 | 1.5475 | yes |
| table settling | enable->Q slew 0.01 ns transition fall | 1.27148 | 1.27148 | yes |
| table settling | enable->Q slew 0.01 ns energy rise | 4.59258e-13 | 4.59258e-13 | yes |
| table settling | enable->Q slew 0.01 ns energy fall | 2.6112e-14 | 2.61126e-14 | yes |
| table settling | enable->Q slew 1.5 ns delay rise | 3.15916 | 3.15916 | yes |
| table settling | enable->Q slew 1.5 ns transition rise | 3.13011 | 3.13011 | yes |
| table settling | enable->Q slew 1.5 ns delay fall | 2.01385 | 2.01385 | yes |
| table settling | enable->Q slew 1.5 ns transition fall | 1.27149 | 1.27149 | yes |
| table settling | enable->Q slew 1.5 ns energy rise | 4.59031e-13 | 4.59031e-13 | yes |
| table settling | enable->Q slew 1.5 ns energy fall | 2.56428e-14 | 2.56434e-14 | yes |
| table settling | CLK->GCLK slew 0.01 ns delay rise | 2.41405 | 2.41405 | yes |
| table settling | CLK->GCLK slew 0.01 ns transition rise | 3.1314 | 3.1314 | yes |
| table settling | CLK->GCLK slew 0.01 ns delay fall | 1.13201 | 1.13201 | yes |
| table settling | CLK->GCLK slew 0.01 ns transition fall | 1.2538 | 1.2538 | yes |
| table settling | CLK->GCLK slew 0.01 ns energy rise | 4.39931e-13 | 4.39932e-13 | yes |
| table settling | CLK->GCLK slew 0.01 ns energy fall | 1.89318e-14 | 1.89325e-14 | yes |
| table settling | CLK->GCLK slew 1.5 ns delay rise | 2.87968 | 2.87968 | yes |
| table settling | CLK->GCLK slew 1.5 ns transition rise | 3.1314 | 3.1314 | yes |
| table settling | CLK->GCLK slew 1.5 ns delay fall | 1.96081 | 1.96081 | yes |
| table settling | CLK->GCLK slew 1.5 ns transition fall | 1.25383 | 1.25383 | yes |
| table settling | CLK->GCLK slew 1.5 ns energy rise | 4.3919e-13 | 4.39191e-13 | yes |
| table settling | CLK->GCLK slew 1.5 ns energy fall | 1.81769e-14 | 1.81775e-14 | yes |
