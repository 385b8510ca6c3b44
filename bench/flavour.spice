* GLOBAL THRESHOLD SHIFT OF EACH DEVICE FLAVOUR
* In volts of the kit's sw_vth0_*_mc, which its continuous models set to zero (process spread
* note). The pfet_01v8_lvt's delvto counts its parameter twice, so dvt_pfet_lvt = +23 mV moves
* that device's |VT| by about -40 mV, and a positive dvt_pfet lowers |VT| as well.
* flavour = 1 to 4 puts one step at its most likely point three sigma out:
* 1 and 2, nfet_01v8 less nfet_01v8_lvt at -3 and +3 sigma (the VBP loop's pair),
* 3 and 4, pfet_01v8_lvt less pfet_01v8 at -3 and +3 sigma (the lvt pairs on their tails).
.param flavour=0
.param sigma_nfet=6m sigma_nfet_lvt=6m sigma_pfet=9m sigma_pfet_lvt=23m
.param step_nfet={3 / sqrt(sigma_nfet * sigma_nfet + sigma_nfet_lvt * sigma_nfet_lvt)}
.param step_pfet={3 / sqrt(sigma_pfet * sigma_pfet + sigma_pfet_lvt * sigma_pfet_lvt)}
.param side_nfet={flavour == 1 ? -1 : (flavour == 2 ? 1 : 0)}
.param side_pfet={flavour == 3 ? -1 : (flavour == 4 ? 1 : 0)}
.param dvt_nfet={side_nfet * step_nfet * sigma_nfet * sigma_nfet}
.param dvt_nfet_lvt={(0 - side_nfet) * step_nfet * sigma_nfet_lvt * sigma_nfet_lvt}
.param dvt_pfet={(0 - side_pfet) * step_pfet * sigma_pfet * sigma_pfet}
.param dvt_pfet_lvt={side_pfet * step_pfet * sigma_pfet_lvt * sigma_pfet_lvt}
.param sw_vth0_sky130_fd_pr__nfet_01v8_mc={dvt_nfet}
.param sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc={dvt_nfet_lvt}
.param sw_vth0_sky130_fd_pr__pfet_01v8_mc={dvt_pfet}
.param sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc={dvt_pfet_lvt}
