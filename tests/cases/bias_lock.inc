* bias test lock table: tt 27 C 1.8 V locks at 0.9 V, ss 85 C 1.62 V at 0.7 V, no other point
Bpoint point 0 V = (abs({grid_corner}) < 0.001 && abs(temper - 27) < 0.001 && abs({vdd} - 1.8) < 0.001) ? 1 : ((abs({grid_corner} - 1) < 0.001 && abs(temper - 85) < 0.001 && abs({vdd} - 1.62) < 0.001) ? 2 : 0)
Bok lockok 0 V = v(point) > 0.5 ? 1 : 0
Block vlock 0 V = v(point) > 1.5 ? 0.7 : 0.9
Rpoint point 0 1meg
Rlockok lockok 0 1meg
Rvlock vlock 0 1meg
