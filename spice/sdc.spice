* Single-to-differential converter
.subckt sdc avdd vss en sig_ls ref_ls vcm outp_i outn_i ibp_p ibp_n outp_a outn_a

* The op-amp outputs (outp_a, outn_a) leave as ports of their own so that a
* testbench can break each loop. The level above ties them to outp_i and outn_i.
xres vss sig_ls ref_ls vcm outp_i outn_i inp_p inn_p inp_n inn_n sdc_res
xamp_p avdd vss en inp_p inn_p outp_a ibp_p sdc_opamp
xamp_n avdd vss en inp_n inn_n outn_a ibp_n sdc_opamp

* wire load between the network and the op-amps
cwire_outp outp_i vss 50f
cwire_outn outn_i vss 50f
cwire_vcm vcm vss 50f
.ends sdc
