* The fitted model cards (cfd_ladder_fit, cfd_divider_fit, cfd_zcc_fit, cfd_arm_fit,
* cfd_delay_fit, cfd_latch_fit) come from the model bench, and the libraries from
* build/model. TEST clears the latch; the test switches are not modelled.
.subckt cfd_channel_model IN VBL OUT TEST CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ VDD VSS SGND
Nladder IN DEL SGND cfd_ladder_fit
Ndivider IN FRAC VBL SGND cfd_divider_fit
Nzcc FRAC DEL CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ ZC VDD VSS cfd_zcc_fit
Narm IN VBL ARM VDD VSS cfd_arm_fit
Ndelay ZC ZCD VDD VSS cfd_delay_fit
Nlatch ARM ZC ZCD TEST OUT ARMD VDD VSS cfd_latch_fit
.ends cfd_channel_model
