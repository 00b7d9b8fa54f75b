Emmlox model bench: the whole core at given points
.include @HEADER@
.include @CELLS@
.include @ROOT@/benches/lib.spice
.include @ROOT@/benches/core_pins.spice
.include @ROOT@/benches/core_loads.spice
.param fdrive=9.33333333e9 code=0 p1=-5 toff=1 acmag=0 enable=1 qe=1 trap=1 trapq3f=40

.save v(in_i) v(in_q) v(out_i) v(out_q)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
