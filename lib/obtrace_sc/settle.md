# What keeps a run short, at ss_n40C_1v60

Made by `python -m char.settle --corner ss_n40C_1v60` (char/settle.py).  Each value as the characteriser has it and the long way;
agrees: within 0.1 ps (a time) or 0.1 %.

| choice | value | short | long way | agrees |
|---|---|---|---|---|
| search stop | latch setup, D rise, slew 0.01 ns | 0.051191 | 0.051191 | yes |
| search stop | latch hold, D rise, slew 0.01 ns | 0.038054 | 0.038054 | yes |
| search stop | latch setup, D fall, slew 0.01 ns | 0.496729 | 0.496847 | yes |
| search stop | latch hold, D fall, slew 0.01 ns | -0.398378 | -0.398374 | yes |
| search stop | latch setup, D rise, slew 1.5 ns | -0.281884 | -0.281884 | yes |
| search stop | latch hold, D rise, slew 1.5 ns | 0.359214 | 0.359214 | yes |
| search stop | latch setup, D fall, slew 1.5 ns | 0.763841 | 0.763841 | yes |
| search stop | latch hold, D fall, slew 1.5 ns | -0.634285 | -0.634288 | yes |
| search stop | latch pulse width | 0.501385 | 0.501385 | yes |
| search stop | gate passed setup, GATE rise, slew 0.01 ns | 0.380339 | 0.380339 | yes |
| search stop | gate blocked hold, GATE rise, slew 0.01 ns | -0.230259 | -0.230259 | yes |
| search stop | gate blocked setup, GATE fall, slew 0.01 ns | 0.427132 | 0.427132 | yes |
| search stop | gate passed hold, GATE fall, slew 0.01 ns | -0.373958 | -0.373957 | yes |
| search stop | gate passed setup, GATE rise, slew 1.5 ns | 0.559103 | 0.559103 | yes |
| search stop | gate blocked hold, GATE rise, slew 1.5 ns | -0.413684 | -0.413684 | yes |
| search stop | gate blocked setup, GATE fall, slew 1.5 ns | 1.94611 | 1.94611 | yes |
| search stop | gate passed hold, GATE fall, slew 1.5 ns | -1.89872 | -1.8987 | yes |
| search stop | gate high pulse | 0.260989 | 0.260989 | yes |
| search stop | gate low pulse | 0.388638 | 0.388638 | yes |
| search start | latch setup, D rise, slew 0.01 ns | 0.051191 | 0.051191 | yes |
| search start | latch hold, D rise, slew 0.01 ns | 0.038054 | 0.038054 | yes |
| search start | latch setup, D fall, slew 0.01 ns | 0.496729 | 0.496729 | yes |
| search start | latch hold, D fall, slew 0.01 ns | -0.398378 | -0.398378 | yes |
| search start | latch setup, D rise, slew 1.5 ns | -0.281884 | -0.281884 | yes |
| search start | latch hold, D rise, slew 1.5 ns | 0.359214 | 0.359214 | yes |
| search start | latch setup, D fall, slew 1.5 ns | 0.763841 | 0.763841 | yes |
| search start | latch hold, D fall, slew 1.5 ns | -0.634285 | -0.634285 | yes |
| search start | latch pulse width | 0.501385 | 0.501385 | yes |
| search start | gate passed setup, GATE rise, slew 0.01 ns | 0.380339 | 0.380339 | yes |
| search start | gate blocked hold, GATE rise, slew 0.01 ns | -0.230259 | -0.230259 | yes |
| search start | gate blocked setup, GATE fall, slew 0.01 ns | 0.427132 | 0.427132 | yes |
| search start | gate passed hold, GATE fall, slew 0.01 ns | -0.373958 | -0.373958 | yes |
| search start | gate passed setup, GATE rise, slew 1.5 ns | 0.559103 | 0.559103 | yes |
| search start | gate blocked hold, GATE rise, slew 1.5 ns | -0.413684 | -0.413684 | yes |
| search start | gate blocked setup, GATE fall, slew 1.5 ns | 1.94611 | 1.94611 | yes |
| search start | gate passed hold, GATE fall, slew 1.5 ns | -1.89872 | -1.89872 | yes |
| search start | gate high pulse | 0.260989 | 0.260989 | yes |
| search start | gate low pulse | 0.388638 | 0.388638 | yes |
| table step | D->Q slew 0.01 ns delay rise | 2.66351 | 2.66381 | yes |
| table step | D->Q slew 0.01 ns transition rise | 3.29114 | 3.29114 | yes |
| table step | D->Q slew 0.01 ns delay fall | 1.69679 | 1.69717 | yes |
| table step | D->Q slew 0.01 ns transition fall | 1.27129 | 1.27129 | yes |
| table step | D->Q slew 0.01 ns energy rise | 4.51656e-13 | 4.51647e-13 | yes |
| table step | D->Q slew 0.01 ns energy fall | 2.37009e-14 | 2.37041e-14 | yes |
| table step | D->Q slew 1.5 ns delay rise | 3.20829 | 3.20829 | yes |
| table step | D->Q slew 1.5 ns transition rise | 3.29115 | 3.29115 | yes |
| table step | D->Q slew 1.5 ns delay fall | 2.5768 | 2.5768 | yes |
| table step | D->Q slew 1.5 ns transition fall | 1.27132 | 1.27132 | yes |
| table step | D->Q slew 1.5 ns energy rise | 4.51288e-13 | 4.51288e-13 | yes |
| table step | D->Q slew 1.5 ns energy fall | 2.33451e-14 | 2.33451e-14 | yes |
| table step | enable->Q slew 0.01 ns delay rise | 2.81811 | 2.8184 | yes |
| table step | enable->Q slew 0.01 ns transition rise | 3.29114 | 3.29114 | yes |
| table step | enable->Q slew 0.01 ns delay fall | 1.71552 | 1.71582 | yes |
| table step | enable->Q slew 0.01 ns transition fall | 1.27129 | 1.27129 | yes |
| table step | enable->Q slew 0.01 ns energy rise | 4.58322e-13 | 4.58315e-13 | yes |
| table step | enable->Q slew 0.01 ns energy fall | 2.48602e-14 | 2.4855e-14 | yes |
| table step | enable->Q slew 1.5 ns delay rise | 3.30255 | 3.30255 | yes |
| table step | enable->Q slew 1.5 ns transition rise | 3.29115 | 3.29115 | yes |
| table step | enable->Q slew 1.5 ns delay fall | 2.19837 | 2.19837 | yes |
| table step | enable->Q slew 1.5 ns transition fall | 1.27132 | 1.27132 | yes |
| table step | enable->Q slew 1.5 ns energy rise | 4.57943e-13 | 4.57943e-13 | yes |
| table step | enable->Q slew 1.5 ns energy fall | 2.41952e-14 | 2.41952e-14 | yes |
| table step | input power slew 0.01 ns D rise | 5.50161e-16 | 5.50161e-16 | yes |
| table step | input power slew 0.01 ns D fall | 5.69691e-15 | 5.69691e-15 | yes |
| table step | input power slew 0.01 ns enable close, D = Q = 0 | 1.3349e-14 | 1.3349e-14 | yes |
| table step | input power slew 0.01 ns enable open, D = Q = 0 | 7.24698e-15 | 7.24698e-15 | yes |
| table step | input power slew 0.01 ns enable close, D = Q = 1 | 1.32374e-14 | 1.32374e-14 | yes |
| table step | input power slew 0.01 ns enable open, D = Q = 1 | 7.25021e-15 | 7.25021e-15 | yes |
| table step | input power slew 1.5 ns D rise | 2.3297e-16 | 2.32972e-16 | yes |
| table step | input power slew 1.5 ns D fall | 5.38333e-15 | 5.38497e-15 | yes |
| table step | input power slew 1.5 ns enable close, D = Q = 0 | 1.28947e-14 | 1.28947e-14 | yes |
| table step | input power slew 1.5 ns enable open, D = Q = 0 | 6.75505e-15 | 6.75492e-15 | yes |
| table step | input power slew 1.5 ns enable close, D = Q = 1 | 1.27706e-14 | 1.27706e-14 | yes |
| table step | input power slew 1.5 ns enable open, D = Q = 1 | 6.77334e-15 | 6.77289e-15 | yes |
| table step | CLK->GCLK slew 0.01 ns delay rise | 2.42399 | 2.42426 | yes |
| table step | CLK->GCLK slew 0.01 ns transition rise | 3.1244 | 3.1244 | yes |
| table step | CLK->GCLK slew 0.01 ns delay fall | 1.15289 | 1.15312 | yes |
| table step | CLK->GCLK slew 0.01 ns transition fall | 1.25633 | 1.25633 | yes |
| table step | CLK->GCLK slew 0.01 ns energy rise | 4.40931e-13 | 4.40894e-13 | yes |
| table step | CLK->GCLK slew 0.01 ns energy fall | 1.92005e-14 | 1.92105e-14 | yes |
| table step | CLK->GCLK slew 1.5 ns delay rise | 2.90441 | 2.90441 | yes |
| table step | CLK->GCLK slew 1.5 ns transition rise | 3.1244 | 3.1244 | yes |
| table step | CLK->GCLK slew 1.5 ns delay fall | 1.99194 | 1.99194 | yes |
| table step | CLK->GCLK slew 1.5 ns transition fall | 1.25636 | 1.25636 | yes |
| table step | CLK->GCLK slew 1.5 ns energy rise | 4.40187e-13 | 4.40187e-13 | yes |
| table step | CLK->GCLK slew 1.5 ns energy fall | 1.8458e-14 | 1.8458e-14 | yes |
| table step | input power slew 0.01 ns CLK rise, disabled | -2.34306e-15 | -2.34306e-15 | yes |
| table step | input power slew 0.01 ns CLK fall, disabled | 1.01286e-14 | 1.01286e-14 | yes |
| table step | input power slew 0.01 ns GATE rise, open | 1.29288e-14 | 1.29288e-14 | yes |
| table step | input power slew 0.01 ns GATE fall, open | 1.98648e-14 | 1.98648e-14 | yes |
| table step | input power slew 0.01 ns GATE fall, closed | 4.81131e-15 | 4.81131e-15 | yes |
| table step | input power slew 0.01 ns GATE rise, closed | -7.23512e-17 | -7.23512e-17 | yes |
| table step | input power slew 1.5 ns CLK rise, disabled | -2.71073e-15 | -2.71209e-15 | yes |
| table step | input power slew 1.5 ns CLK fall, disabled | 9.82589e-15 | 9.82398e-15 | yes |
| table step | input power slew 1.5 ns GATE rise, open | 1.2613e-14 | 1.26132e-14 | yes |
| table step | input power slew 1.5 ns GATE fall, open | 1.94953e-14 | 1.94986e-14 | yes |
| table step | input power slew 1.5 ns GATE fall, closed | 4.52234e-15 | 4.52237e-15 | yes |
| table step | input power slew 1.5 ns GATE rise, closed | -3.94868e-16 | -3.94896e-16 | yes |
| table settling | D->Q slew 0.01 ns delay rise | 2.66351 | 2.66351 | yes |
| table settling | D->Q slew 0.01 ns transition rise | 3.29114 | 3.29114 | yes |
| table settling | D->Q slew 0.01 ns delay fall | 1.69679 | 1.69679 | yes |
| table settling | D->Q slew 0.01 ns transition fall | 1.27129 | 1.27129 | yes |
| table settling | D->Q slew 0.01 ns energy rise | 4.51656e-13 | 4.51656e-13 | yes |
| table settling | D->Q slew 0.01 ns energy fall | 2.37009e-14 | 2.37015e-14 | yes |
| table settling | D->Q slew 1.5 ns delay rise | 3.20829 | 3.20829 | yes |
| table settling | D->Q slew 1.5 ns transition rise | 3.29115 | 3.29115 | yes |
| table settling | D->Q slew 1.5 ns delay fall | 2.5768 | 2.5768 | yes |
| table settling | D->Q slew 1.5 ns transition fall | 1.27132 | 1.27132 | yes |
| table settling | D->Q slew 1.5 ns energy rise | 4.51288e-13 | 4.51289e-13 | yes |
| table settling | D->Q slew 1.5 ns energy fall | 2.33451e-14 | 2.33457e-14 | yes |
| table settling | enable->Q slew 0.01 ns delay rise | 2.81811 | 2.81811 | yes |
| table settling | enable->Q slew 0.01 ns transition rise | 3.29114 | 3.29114 | yes |
| table settling | enable->Q slew 0.01 ns delay fall | 1.71552 | 1.71552 | yes |
| table settling | enable->Q slew 0.01 ns transition fall | 1.27129 | 1.27129 | yes |
| table settling | enable->Q slew 0.01 ns energy rise | 4.58322e-13 | 4.58323e-13 | yes |
| table settling | enable->Q slew 0.01 ns energy fall | 2.48602e-14 | 2.48608e-14 | yes |
| table settling | enable->Q slew 1.5 ns delay rise | 3.30255 | 3.30255 | yes |
| table settling | enable->Q slew 1.5 ns transition rise | 3.29115 | 3.29115 | yes |
| table settling | enable->Q slew 1.5 ns delay fall | 2.19837 | 2.19837 | yes |
| table settling | enable->Q slew 1.5 ns transition fall | 1.27132 | 1.27132 | yes |
| table settling | enable->Q slew 1.5 ns energy rise | 4.57943e-13 | 4.57944e-13 | yes |
| table settling | enable->Q slew 1.5 ns energy fall | 2.41952e-14 | 2.41957e-14 | yes |
| table settling | CLK->GCLK slew 0.01 ns delay rise | 2.42399 | 2.42399 | yes |
| table settling | CLK->GCLK slew 0.01 ns transition rise | 3.1244 | 3.1244 | yes |
| table settling | CLK->GCLK slew 0.01 ns delay fall | 1.15289 | 1.15289 | yes |
| table settling | CLK->GCLK slew 0.01 ns transition fall | 1.25633 | 1.25633 | yes |
| table settling | CLK->GCLK slew 0.01 ns energy rise | 4.40931e-13 | 4.40931e-13 | yes |
| table settling | CLK->GCLK slew 0.01 ns energy fall | 1.92005e-14 | 1.92012e-14 | yes |
| table settling | CLK->GCLK slew 1.5 ns delay rise | 2.90441 | 2.90441 | yes |
| table settling | CLK->GCLK slew 1.5 ns transition rise | 3.1244 | 3.1244 | yes |
| table settling | CLK->GCLK slew 1.5 ns delay fall | 1.99194 | 1.99194 | yes |
| table settling | CLK->GCLK slew 1.5 ns transition fall | 1.25636 | 1.25636 | yes |
| table settling | CLK->GCLK slew 1.5 ns energy rise | 4.40187e-13 | 4.40188e-13 | yes |
| table settling | CLK->GCLK slew 1.5 ns energy fall | 1.8458e-14 | 1.84587e-14 | yes |
