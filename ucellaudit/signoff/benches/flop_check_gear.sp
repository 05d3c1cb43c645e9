* Gear integration for the leakage run: the trapezoidal rule rings in the capacitive currents, by
* microamperes, once the steps grow long, and the supply current is read at the end of the run
.option method=gear
