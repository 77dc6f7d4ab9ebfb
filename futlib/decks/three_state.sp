* point ${index}: ${arc} slew ${slew_ns} ns load ${load_pf} pF, one transient an output edge
alter ${load_name} = ${load}
${first}
${second}
