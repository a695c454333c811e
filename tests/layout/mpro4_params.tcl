# mpro4 sizes in the form veering netlist writes, for the layout tests
set stage_params(fet_w) 3.5
set stage_params(fet_l) 0.15
set stage_params(res_l) 4.75
set stage_params(cap_w) 2.35
set stage_params(cap_l) 2.35
set tail_params(unit_w) 2.0
set tail_params(unit_l) 0.5
set tail_params(unit_dev) sky130_fd_pr__nfet_01v8_lvt
set tail_params(sw_w) 12.0
set tail_params(sw_l) 0.15
set tail_params(pm_w) 6.75
set tail_params(pm_l) 0.9
