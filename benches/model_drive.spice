Emmlox model block runs: switched pair currents against drive, tank nodes held at vcc
.include @HEADER@
.include @CELLS@
.include @ROOT@/benches/lib.spice
.include @ROOT@/benches/core_pins.spice
.param fdrive=9.33333333e9 code=3 p1=-5 toff=1 acmag=0 enable=1 qe=1 trap=1 trapq3f=40

* tank nodes held at vcc through meters, traps tied to vcc
Vhold_ip outi_p vtank 0
Vhold_in outi_n vtank 0
Vhold_qp outq_p vtank 0
Vhold_qn outq_n vtank 0
Vtie_ip trapi_p vtrap 0
Vtie_in trapi_n vtrap 0
Vtie_qp trapq_p vtrap 0
Vtie_qn trapq_n vtrap 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam qe = 0
foreach level @LEVELS@
  echo "model: switched pair at $level dBm"
  alterparam p1 = $level
  reset
  tran @STEP@ @STOP@ 0 @STEP@
  let drive_i = (i(vhold_ip) - i(vhold_in))/2
  let drive_q = (i(vhold_qp) - i(vhold_qn))/2
  wrdata drive_{$level}.txt in_i in_q drive_i drive_q
end
.endc
.end
