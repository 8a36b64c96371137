two-pole loop broken at the top level, driver and load of equal resistance (test case for loopgain.py)
* T(f) = 400 * 10k/(10k + 10k) / ((1 + jf/10kHz)(1 + jf/1MHz)) = 200 / ((1 + jf/10kHz)(1 + jf/1MHz))
* here Tv = Ti = 401 at DC: only their combination gives 200
g1 0 x n 0 1m
rx x 0 10k
cx x 0 1.59155n
g2 0 y x 0 1m
ry y 0 10k
cy y 0 15.9155p
e1 m 0 y 0 -4
rs m n 10k
rl n 0 10k
