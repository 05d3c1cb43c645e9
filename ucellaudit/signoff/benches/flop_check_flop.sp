* ${key}: ${what}
* every input on an ideal source: Q written by a clock edge, the inputs set, then the measured
* edges; the cell's own VPWR source measures its supply current
V${key}_vpwr ${key}_vpwr 0 DC ${volts}
${sources}
X${key} ${ports} ${cell}
${load}
