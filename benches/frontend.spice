* DEVICE UNDER TEST
xdut vdd 0 pd range out scarlet_cone

* PHOTODIODE, 10 pF and a dark current of 20 pA at 70 C that doubles every 10 C
cpd pd 0 10p
bdark pd 0 i = 20p * pow(2, (temper - 70) / 10)

* SAMPLING LOAD, 2 pF of MIM
xload0 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
