Two switches in a subcircuit, one of them thick oxide
.lib cornerMOSlv.lib mos_tt
.include stress_cells.spice
vdd vdd 0 1.2
xtop in gate out vdd 0 pair
.control
tran 1p 1n
xnot a b c d e sg13_lv_nmos
.endc
xload out 0 cparasitic c=2f
.end
