* futlib characterisation: ${cell} ${label}
${models}
.include "${netlist}"
.temp ${temperature}
${options}

Vvdd vdd 0 ${vdd}
${sources}
Xdut ${ports} ${cell}
${loads}

.control
set num_threads=1
${save}
${points}
.endc
.end
