* ${cell} input capacitance by ac analysis at ${vdd} V and ${temp} C

* MODELS
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include ${models}/continuous/parameters_fet_tt.spice
.include ${models}/continuous/parameters_res_nom.spice
.include ${models}/continuous/parameters_cap_nom.spice
.include ${models}/continuous/models_global.spice
.include ${models}/continuous/models_fet.spice
.temp ${temp}

* CELL
${netlist}

* SUPPLY
vpwr vpwr 0 ${vdd}

* INPUT HELD AT 0 AND AT VDD
xlow alow 0 0 vpwr vpwr ylow ${cell}
vlow alow 0 dc 0 ac 1
cllow ylow 0 ${load}p
xhigh ahigh 0 0 vpwr vpwr yhigh ${cell}
vhigh ahigh 0 dc ${vdd} ac 1
clhigh yhigh 0 ${load}p

* MEASURES
.control
ac lin 1 ${frequency} ${frequency}
let clow = -imag(i(vlow)) / (2 * pi * ${frequency})
let chigh = -imag(i(vhigh)) / (2 * pi * ${frequency})
print clow
print chigh
.endc
.end
