* one transient over every window, its waveforms written as text; then one .op per input state
* (the ramps' DC values altered), each adder's supply current appended to leakage.txt
.save ${saves}
.control
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${max_step}
wrdata bench.txt ${saves}
set appendwrite
${state_ops}
quit
.endc
.end
