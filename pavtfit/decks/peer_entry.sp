* pavtfit peer study ${cell} pin ${pin} at ${vdd} V and ${temp} C

* MODELS
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include ${models}/continuous/parameters_fet_${process}.spice
.include ${models}/continuous/parameters_res_nom.spice
.include ${models}/continuous/parameters_cap_nom.spice
.include ${models}/continuous/models_global.spice
.include ${models}/continuous/models_fet.spice
.options reltol=${reltol} trtol=1 chgtol=1e-16
.temp ${temp}

* CELL
${netlist}

* SUPPLY
vpwr vpwr 0 ${vdd}

* INSTANCES, STIMULUS AND LOADS
${instances}

* ENTRIES
.control
${steps}
.endc
.end
