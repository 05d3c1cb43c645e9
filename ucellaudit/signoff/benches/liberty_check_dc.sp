* ${key}: ${what}
* inputs tied to the rails (ideal sources), outputs unloaded; the cell's own VPWR source
V${key}_vpwr ${key}_vpwr 0 DC ${volts}
X${key} ${ports} ${cell}
