# What keeps a run short, at ss_n40C_1v60

Made by `python -m char.settle --corner ss_n40C_1v60` (char/settle.py).  Each value as the characteriser has it and the long way;
agrees: within 0.1 ps (a time) or 0.1 %.

| choice | value | short | long way | agrees |
|---|---|---|---|---|
| search stop | latch setup | 0.051191 | 0.051191 | yes |
| search stop | latch hold | 0.038054 | 0.038054 | yes |
| search stop | latch pulse width | 0.501084 | 0.501084 | yes |
| search stop | gate passed edge (setup) | 0.380339 | 0.380339 | yes |
| search stop | gate blocked edge (hold) | -0.230259 | -0.230259 | yes |
| search stop | gate high pulse | 0.260989 | 0.260989 | yes |
| search stop | gate low pulse | 0.3891 | 0.3891 | yes |
| search start | latch setup | 0.051191 | 0.051191 | yes |
| search start | latch hold | 0.038054 | 0.038054 | yes |
| search start | latch pulse width | 0.501084 | 0.501084 | yes |
| search start | gate passed edge (setup) | 0.380339 | 0.380339 | yes |
| search start | gate blocked edge (hold) | -0.230259 | -0.230259 | yes |
| search start | gate high pulse | 0.260989 | 0.260989 | yes |
| search start | gate low pulse | 0.3891 | 0.3891 | yes |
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
