* ${key}: ${what}
* an ideal linear ramp on the pin; the cell's own VPWR source measures its supply current
V${key}_vpwr ${key}_vpwr 0 DC ${volts}
V${key}_in ${key}_in 0 PWL(0 ${v0} ${t0} ${v0} ${t1} ${v1})
X${key} ${ports} ${cell}
${loads}
