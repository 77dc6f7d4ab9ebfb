alter @${driver}[pulse] = ${pulse}
${side}
alter @${hold_control}[pulse] = ${hold}
alter @${hold_source}[pulse] = ${hold_level}
alter ${pull_source} dc = ${pull_level}
alter ${pull_name} = ${pull}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran b${edge}_${index} find v(${output}) at=${t0}
${measure}
meas tran v${edge}_${index} find v(${output}) at=${t_last}
destroy all
