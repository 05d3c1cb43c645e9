* ---- ${k}: ${adder}
* sources: the adder's supply, one per last input buffer, one for the other buffers (bench),
* and the ideal ramps (their DC value is the input state of the .op runs)
Va${k} ${k}_vadder 0 DC ${volts}
Vb${k} ${k}_vbench 0 DC ${volts}
Vl${k}a ${k}_vlast_a 0 DC ${volts}
Vl${k}b ${k}_vlast_b 0 DC ${volts}
Vl${k}cin ${k}_vlast_cin 0 DC ${volts}
Vs${k}a ${k}_a0 0 DC ${a_dc} PWL(${a_pwl})
Vs${k}b ${k}_b0 0 DC ${b_dc} PWL(${b_pwl})
Vs${k}cin ${k}_cin0 0 DC ${cin_dc} PWL(${cin_pwl})
* three chained buffers on every input, the last on its own supply (buffer ports: A X VPWR VGND VPB VNB)
X${k}ia0 ${k}_a0 ${k}_a1 ${k}_vbench 0 ${k}_vbench 0 ${buffer}
X${k}ia1 ${k}_a1 ${k}_a2 ${k}_vbench 0 ${k}_vbench 0 ${buffer}
X${k}ia2 ${k}_a2 ${k}_a ${k}_vlast_a 0 ${k}_vlast_a 0 ${buffer}
X${k}ib0 ${k}_b0 ${k}_b1 ${k}_vbench 0 ${k}_vbench 0 ${buffer}
X${k}ib1 ${k}_b1 ${k}_b2 ${k}_vbench 0 ${k}_vbench 0 ${buffer}
X${k}ib2 ${k}_b2 ${k}_b ${k}_vlast_b 0 ${k}_vlast_b 0 ${buffer}
X${k}icin0 ${k}_cin0 ${k}_cin1 ${k}_vbench 0 ${k}_vbench 0 ${buffer}
X${k}icin1 ${k}_cin1 ${k}_cin2 ${k}_vbench 0 ${k}_vbench 0 ${buffer}
X${k}icin2 ${k}_cin2 ${k}_cin ${k}_vlast_cin 0 ${k}_vlast_cin 0 ${buffer}
* the adder on its own supply: A B CIN COUT SUM on ${k}_a ${k}_b ${k}_cin ${k}_cout ${k}_sum
X${k}adder ${adder_ports} ${adder}
* two chained buffers loading every output
X${k}ocout0 ${k}_cout ${k}_cout1 ${k}_vbench 0 ${k}_vbench 0 ${buffer}
X${k}ocout1 ${k}_cout1 ${k}_cout2 ${k}_vbench 0 ${k}_vbench 0 ${buffer}
X${k}osum0 ${k}_sum ${k}_sum1 ${k}_vbench 0 ${k}_vbench 0 ${buffer}
X${k}osum1 ${k}_sum1 ${k}_sum2 ${k}_vbench 0 ${k}_vbench 0 ${buffer}
