model bench: the Verilog-A model, both ranges swept over two decades
.include header.spice
.include model_parameters.spice

* SUPPLY AND RANGE
vdd vdd 0 {vdd}
vrange_l range_src_l 0 0
rrange_l range_src_l range_l 1k
vrange_h range_src_h 0 {vdd}
rrange_h range_src_h range_h 1k

* RANGE L FROM 1 NA, RANGE H FROM 10 NA
vdecade decade 0 0
ndut_l vdd 0 pd_l range_l out_l scmodel
bphoto_l pd_l 0 i = 1n * pow(10, v(decade))
ndut_h vdd 0 pd_h range_h out_h scmodel
bphoto_h pd_h 0 i = 10n * pow(10, v(decade))

* PHOTODIODES AND SAMPLING LOADS
cpd_l pd_l 0 10p
bdark_l pd_l 0 i = 20p * pow(2, (temper - 70) / 10)
cout_l out_l 0 2p
cpd_h pd_h 0 10p
bdark_h pd_h 0 i = 20p * pow(2, (temper - 70) / 10)
cout_h out_h 0 2p

.control
set wr_singlescale
dc vdecade 0 2 0.05
wrdata model.txt v(out_l) v(pd_l) v(out_h) v(pd_h)
.endc
.end
