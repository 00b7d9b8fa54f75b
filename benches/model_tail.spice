Emmlox model block runs: gm2 tail of every code and the gm2 unit device
.include @HEADER@
.include @CELLS@
.include @ROOT@/benches/lib.spice
.include @ROOT@/circuits/he_sink.spice

* supply, reference and pins
Vsupply vcc 0 {vdd}
Bptat vcc iptat I = 50u*(temper + 273.15)/300.15
Ven en 0 {vdd}
Vqe qe_en 0 {vdd}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0

* tail drains at the pair emitter level, gm1 base current
Vtail1_i drain1_i 0 0.25
Vtail1_q drain1_q 0 0.25
Vtail2_i drain2_i 0 0.25
Vtail2_q drain2_q 0 0.25
Ibase vb1 0 30u

Xbias vcc 0 iptat en qe_en band0 band1 band2 vb1 vb2 gate1_i gate1_q gate2_i gate2_q he_bias
Xtail1_i drain1_i gate1_i 0 he_sink fingers=160
Xtail1_q drain1_q gate1_q 0 he_sink fingers=160
Xtail2_i drain2_i gate2_i 0 he_sink fingers=70
Xtail2_q drain2_q gate2_q 0 he_sink fingers=70

* gm2 unit device
* One Nx=1 npn13G2 at an eighth of the gm2 tail, emitter held for AC, base
* driven by the AC source: its collector current is the degenerated gm.
Vunit_collector unit_collector 0 {vdd}
Vunit_base unit_base 0 dc 0.9 ac 1
Xunit unit_collector unit_base unit_emitter 0 npn13G2 Nx=1
Iunit unit_emitter 0 0.15m
Cunit unit_emitter 0 1

.options method=gear reltol=1e-4

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  echo "model: gm2 tail of code $code"
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  let level0 = bit0*@VDD@
  let level1 = bit1*@VDD@
  let level2 = bit2*@VDD@
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  op
  let tail = -i(vtail2_i)
  echo "tail2_code{$code} $&tail" >> tail.txt
  let unit = tail/8
  alter iunit dc = $&unit
  ac lin 1 1e6 1e6
  let gm = real(-i(vunit_collector))
  echo "gm_unit_code{$code} $&gm" >> tail.txt
end
.endc
.end
