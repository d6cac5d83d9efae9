opamp follower, saturation margins
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include KIT/libs.tech/combined/continuous/parameters_fet_ss.spice
.include KIT/libs.tech/combined/continuous/parameters_res_high.spice
.include KIT/libs.tech/combined/continuous/parameters_cap_high.spice
.include KIT/libs.tech/combined/continuous/models_global.spice
.include KIT/libs.tech/combined/continuous/models_fet.spice
.include KIT/libs.tech/combined/continuous/models_bjt.spice
.include KIT/libs.tech/combined/continuous/models_diodes.spice
.include KIT/libs.tech/combined/continuous/models_resistors.spice
.include KIT/libs.tech/combined/continuous/models_capacitors.spice
.include KIT/libs.tech/combined/corners/ss.spice
.include KIT/libs.tech/combined/corners/ss/specialized_cells.spice
.include KIT/libs.tech/combined/rescap/res_high__cap_high.spice
.include KIT/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp -40
.include opamp.spice
vdd vdd 0 3.3
ibias vdd ibias 5e-06
vinp inp 0 1.65
xdut vdd 0 inp out out ibias opamp
.control
op
print @m.xdut.xmtn_0.msky130_fd_pr__nfet_g5v0d10v5[vds]
print @m.xdut.xmop_0.msky130_fd_pr__pfet_g5v0d10v5[id]
.endc
.end
