* pavtfit ${ring}, ${description}, at ${vdd} V and ${temp} C

* MODELS
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include ${models}/continuous/parameters_fet_${process}.spice
.include ${models}/continuous/parameters_res_nom.spice
.include ${models}/continuous/parameters_cap_nom.spice
.include ${models}/continuous/models_global.spice
.include ${models}/continuous/models_fet.spice
.options reltol=${reltol} trtol=${trtol} chgtol=${chgtol}
.temp ${temp}

* CELLS
${netlists}

* SUPPLY
vpwr vpwr 0 ${vdd}

* RING
${stages}

* WIRES
${wires}

* START
* the operating point is solved with these levels held, so the ring starts away from mid-rail
.ic ${start}

* CROSSINGS
.control
${tran}
${measures}
.endc
.end
