* ==============================================================================
* read_energy_free.sp : read energy with the cells left to find their own state
* ==============================================================================

.include bench/blocks.sp
.include bench/macro.sp
.include bench/drive_buffers.sp
.include bench/read_energy_free.stim
.csparam tstop={tstop}

* 0.1 ns steps at most. At 0.5 ns the solver flipped idle cells at the
* precharge edge with every wordline low (design notes, section 26).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p $&tstop 0 0.1n
wrdata waves.txt all
meas tran near_trip_cells find v(near_trip) at=3n
.endc
.end
