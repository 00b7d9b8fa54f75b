* Emmlox core in its bench

.param p1=-5 toff=1 acmag=0 enable=1 qe=1 trap=1 trapq3f=40
.include $ROOT/benches/core_pins.spice
.include $ROOT/benches/core_loads.spice

* largest base-collector voltage of the two input pairs
Bvbc vbc 0 V = max(max(v(xcore.xchi.xinput.base_p) - v(outi_n), v(xcore.xchi.xinput.base_n) - v(outi_p)),
+ max(v(xcore.xchq.xinput.base_p) - v(outq_n), v(xcore.xchq.xinput.base_n) - v(outq_p)))

* drive frequency, readable from the control block
Vfdrive fdrive_node 0 {fdrive}
Rfdrive fdrive_node 0 1meg
