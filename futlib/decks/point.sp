* point ${index}: ${arc} slew ${slew_ns} ns load ${load_pf} pF
alter @${driver}[pulse] = [ 0 ${vdd} ${t0} ${ramp} ${ramp} ${width} 1 ]
${side}
alter ${load_name} = ${load}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran d1_${index} trig v(${input}) val=${vin} rise=1 targ v(${output}) val=${vout} ${out1}=1
meas tran s1_${index} trig v(${output}) val=${vstart1} ${out1}=1 targ v(${output}) val=${vend1} ${out1}=1
meas tran d2_${index} trig v(${input}) val=${vin} fall=1 targ v(${output}) val=${vout} ${out2}=1
meas tran s2_${index} trig v(${output}) val=${vstart2} ${out2}=1 targ v(${output}) val=${vend2} ${out2}=1
meas tran v0_${index} find v(${output}) at=${t0}
meas tran v1_${index} find v(${output}) at=${t_second}
meas tran v2_${index} find v(${output}) at=${t_last}
${charge}
destroy all
