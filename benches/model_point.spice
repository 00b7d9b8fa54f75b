Emmlox model bench: the whole core at one check point
.include @HEADER@
.include @CELLS@
.include @ROOT@/benches/lib.spice
.include @ROOT@/benches/core_pins.spice
.include @ROOT@/benches/core_loads.spice
.param fdrive={@FOUT@/3} code=@CODE@ p1=@LEVEL@ toff=1 acmag=0 enable=1 qe=1 trap=1 trapq3f=40

.save v(in_i) v(in_q) v(out_i) v(out_q)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "model: transient on code @CODE@ at @FOUT@ Hz and @LEVEL@ dBm"
tran 0.5p 2.5n 0 0.5p
wrdata point.txt in_i in_q out_i out_q
.endc
.end
