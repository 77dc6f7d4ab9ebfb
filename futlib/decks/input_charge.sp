* point ${index}: ${arc}, charge of ${input} over a rising and a falling ramp of ${slew_ns} ns, load ${load_pf} pF
${side}
alter @${driver}[pulse] = [ 0 ${vdd} ${t0} ${ramp} ${ramp} ${width} 1 ]
alter ${load_name} = ${load}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran q1_${index} integ i(${driver}) from=${t0} to=${t_second}
meas tran q2_${index} integ i(${driver}) from=${t_second} to=${tstop}
destroy all
