* the transient (its first point is the DC operating point), its waveforms written as text
.control
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
${writes}
.endc
.end
