* pavtfit ${design}, ${description}, at ${vdd} V and ${temp} C, sample ${sample}

* MODELS
.param MC_MM_SWITCH=${mismatch} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include ${models}/continuous/parameters_fet_${process}.spice
.include ${models}/continuous/parameters_res_nom.spice
.include ${models}/continuous/parameters_cap_nom.spice
.include ${models}/continuous/models_global.spice
.include ${models}/continuous/models_fet.spice
.options reltol=${reltol} trtol=${trtol} chgtol=${chgtol} ${seed_option}
.temp ${temp}

* CELLS
${netlists}

* SUPPLY
vpwr vpwr 0 ${vdd}

* PATH
${instances}

* SIDE INPUTS
${sides}

* INPUT RAMP
vin ${input} 0 pwl(${pwl})

* WIRES AND LOAD
${wires}
${load}

* CROSSINGS
.control
${tran}
${measures}
.endc
.end
