* ${title}
* Liberty check bench: ucellaudit/signoff/liberty_check.py fills these templates (benches/liberty_check_*.sp).
* corner ${corner}: models section ${section}, ${volts} V, ${celsius} C
.lib "${models}" ${section}
${includes}
.temp ${celsius}
* ngspice puts gmin across every junction: its default 1e-12 S draws 1.8 pA at 1.8 V, more than the
* leakage of an off nfet (the inverter's A=0 state: 1.9 pA with it, 0.12 pA without)
.option gmin=1e-15
* the shared rail: drivers and every body pin (VPB); each cell under test has its own VPWR source
Vvdd vdd 0 DC ${volts}
