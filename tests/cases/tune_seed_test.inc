* tune test seed table: tt 27 C 1.8 V seeds at tx_seed (set by the stand-in), no other point
Bseedok seedok 0 V = (abs({grid_corner}) < 0.001 && abs(temper - 27) < 0.001 && abs({vdd} - 1.8) < 0.001) ? 1 : 0
Bseed vseed 0 V = tx_seed
Rseedok seedok 0 1meg
Rvseed vseed 0 1meg
