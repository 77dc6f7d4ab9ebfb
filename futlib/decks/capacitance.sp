* point ${index}: ${arc}, charge of ${output} with its driver off over a rising and a falling ramp of ${slew_ns} ns
${side}
alter ${load_name} = 0
alter ${pull_name} = ${pull_off}
alter @${hold_control}[pulse] = [ 1 1 0 1p 1p 1 2 ]
alter @${hold_source}[pulse] = [ 0 ${vdd} ${t0} ${ramp} ${ramp} ${width} 1 ]
tran ${tstep} ${tstop} 0 ${tmax}
meas tran q1_${index} integ i(${hold_source}) from=${t0} to=${t_second}
meas tran q2_${index} integ i(${hold_source}) from=${t_second} to=${tstop}
destroy all
