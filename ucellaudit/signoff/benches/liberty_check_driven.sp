* ${key}: ${what}
* the driver cell, fed by an ideal ramp, drives the pin through a 0 V source that measures
* the current it delivers; the cell's own VPWR source measures its supply current
V${key}_vpwr ${key}_vpwr 0 DC ${volts}
V${key}_src ${key}_src 0 PWL(0 ${v0} ${t0} ${v0} ${t1} ${v1})
X${key}_drv ${driver_ports} ${driver}
${net}
V${key}_pin ${key}_drv ${key}_in DC 0
X${key} ${ports} ${cell}
${loads}
