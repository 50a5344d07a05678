* switch pair
.subckt pair a g y vdd vss
xthin a g mid vss sg13_lv_nmos w=1u l=0.13u ; first switch
xthick mid g y
+ vss sg13_hv_nmos w=1u l=0.45u
xload y vss cparasitic c=1f
.ends pair
