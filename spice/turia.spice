* turia top level
.subckt turia avdd dvdd vss iin ibias vcm clk pd_n coarse0 coarse1 fine0 fine1 fine2 fine3
+ dcoc0 dcoc1 dcoc2 dcoc3 outp outn ready

* analog chain with its loops closed
Xafe avdd vss iin iin drive drive servo servo trip trip reg reg ibias vcm coarse0 coarse1 fine0 fine1 fine2 fine3 dcoc0 dcoc1 dcoc2 dcoc3
+ en_bias en_tia en_sdc clamp outp_i outn_i outp_i outn_i outp outn afe

* wake-up sequencer
Xseq clk pd_n en_bias en_tia en_sdc clamp ready dvdd vss turia_seq

* estimated wire loads
Cw_en_bias en_bias vss 10f
Cw_en_tia en_tia vss 10f
Cw_en_sdc en_sdc vss 10f
Cw_clamp clamp vss 10f
.ends turia
