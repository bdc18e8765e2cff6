* inv_1 slew row in the earlier run form at ${vdd} V and ${temp} C, one instance a load in one transient

* MODELS
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include ${models}/continuous/parameters_fet_tt.spice
.include ${models}/continuous/parameters_res_nom.spice
.include ${models}/continuous/parameters_cap_nom.spice
.include ${models}/continuous/models_global.spice
.include ${models}/continuous/models_fet.spice
.options reltol=${reltol} trtol=${trtol} chgtol=${chgtol}
.temp ${temp}

* CELL
${netlist}

* SUPPLY
vpwr vpwr 0 ${vdd}

* STIMULUS AND LOADS
${instances}

* MEASURES
.control
tran ${print_step} ${stop} 0 ${max_step}
${measures}
.endc
.end
