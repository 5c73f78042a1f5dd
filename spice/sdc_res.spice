* Converter resistor network
.subckt sdc_res vss sig_ls ref_ls vcm outp_i outn_i inp_p inn_p inp_n inn_n

* Every 200 kohm resistor of L 422 is drawn as four series units of L 105.5, interleaved with
* the other seven, so each is written here as the same four units. The three extra unit ends add
* about 1.6 kohm (0.8%) to each resistor alike and leave every ratio as it was.

* positive side, vcm + sig_ls - ref_ls
* The MIM across each R2 and its twin in the + divider put the converter's pole at 160 kHz.
* It keeps the feedback factor flat past the inverting-node capacitance, which alone would put
* a pole inside the loop crossover (about 35 degrees), and it filters the rise of tia - vrep
* above the TIA loop's crossover at the lowest codes.
xr1_pp_1 sig_ls r1_pp_1 vss sky130_fd_pr__res_high_po_0p69 l=105.5 $ 200 kohm in all, R1 of the + divider
xr1_pp_2 r1_pp_1 r1_pp_2 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr1_pp_3 r1_pp_2 r1_pp_3 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr1_pp_4 r1_pp_3 inp_p vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr2_pp_1 inp_p r2_pp_1 vss sky130_fd_pr__res_high_po_0p69 l=105.5 $ R2 of the + divider
xr2_pp_2 r2_pp_1 r2_pp_2 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr2_pp_3 r2_pp_2 r2_pp_3 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr2_pp_4 r2_pp_3 vcm vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr1_pn_1 ref_ls r1_pn_1 vss sky130_fd_pr__res_high_po_0p69 l=105.5 $ R1
xr1_pn_2 r1_pn_1 r1_pn_2 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr1_pn_3 r1_pn_2 r1_pn_3 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr1_pn_4 r1_pn_3 inn_p vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr2_pn_1 outp_i r2_pn_1 vss sky130_fd_pr__res_high_po_0p69 l=105.5 $ R2 equal to R1 for unity gain
xr2_pn_2 r2_pn_1 r2_pn_2 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr2_pn_3 r2_pn_2 r2_pn_3 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr2_pn_4 r2_pn_3 inn_p vss sky130_fd_pr__res_high_po_0p69 l=105.5
xc2_pp inp_p vcm sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ twin of xc2_pn, keeps the + divider flat
xc2_pn outp_i inn_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, feedback pole at 160 kHz

* negative side, vcm - sig_ls + ref_ls
xr1_np_1 ref_ls r1_np_1 vss sky130_fd_pr__res_high_po_0p69 l=105.5 $ R1 of the + divider
xr1_np_2 r1_np_1 r1_np_2 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr1_np_3 r1_np_2 r1_np_3 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr1_np_4 r1_np_3 inp_n vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr2_np_1 inp_n r2_np_1 vss sky130_fd_pr__res_high_po_0p69 l=105.5 $ R2 of the + divider
xr2_np_2 r2_np_1 r2_np_2 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr2_np_3 r2_np_2 r2_np_3 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr2_np_4 r2_np_3 vcm vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr1_nn_1 sig_ls r1_nn_1 vss sky130_fd_pr__res_high_po_0p69 l=105.5 $ R1
xr1_nn_2 r1_nn_1 r1_nn_2 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr1_nn_3 r1_nn_2 r1_nn_3 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr1_nn_4 r1_nn_3 inn_n vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr2_nn_1 outn_i r2_nn_1 vss sky130_fd_pr__res_high_po_0p69 l=105.5 $ R2
xr2_nn_2 r2_nn_1 r2_nn_2 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr2_nn_3 r2_nn_2 r2_nn_3 vss sky130_fd_pr__res_high_po_0p69 l=105.5
xr2_nn_4 r2_nn_3 inn_n vss sky130_fd_pr__res_high_po_0p69 l=105.5
xc2_np inp_n vcm sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ twin of xc2_nn
xc2_nn outn_i inn_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, feedback pole at 160 kHz
.ends sdc_res
