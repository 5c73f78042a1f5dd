* Converter resistor network
.subckt sdc_res vss sig_ls ref_ls vcm outp_i outn_i inp_p inn_p inp_n inn_n

* positive side, vcm + sig_ls - ref_ls
* The MIM across each R2 and its twin in the + divider matches the input-pair
* capacitance on the inverting node. Without them the feedback factor gets a
* pole inside the loop crossover and the margin falls to about 35 degrees.
xr1_pp sig_ls inp_p vss sky130_fd_pr__res_high_po_0p69 l=422 $ 200 kohm, R1 of the + divider
xr2_pp inp_p vcm vss sky130_fd_pr__res_high_po_0p69 l=422 $ R2 of the + divider
xr1_pn ref_ls inn_p vss sky130_fd_pr__res_high_po_0p69 l=422 $ R1
xr2_pn outp_i inn_p vss sky130_fd_pr__res_high_po_0p69 l=422 $ R2 equal to R1 for unity gain
xc2_pp inp_p vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ twin of xc2_pn, keeps the + divider flat
xc2_pn outp_i inn_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, about the inverting-node capacitance

* negative side, vcm - sig_ls + ref_ls
xr1_np ref_ls inp_n vss sky130_fd_pr__res_high_po_0p69 l=422 $ R1 of the + divider
xr2_np inp_n vcm vss sky130_fd_pr__res_high_po_0p69 l=422 $ R2 of the + divider
xr1_nn sig_ls inn_n vss sky130_fd_pr__res_high_po_0p69 l=422 $ R1
xr2_nn outn_i inn_n vss sky130_fd_pr__res_high_po_0p69 l=422 $ R2
xc2_np inp_n vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ twin of xc2_nn
xc2_nn outn_i inn_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, about the inverting-node capacitance
.ends sdc_res
