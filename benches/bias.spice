Emmlox bias bench: tails, start-up from zero supply, loop gain and gm2 transconductance
.include $ROOT/benches/lib.spice
.include $ROOT/circuits/he_sink.spice

* supply ramp and PTAT reference
* The reference has its own meter, so that the block's own current is read
* apart. The block also draws a little from the en pin, which is counted.
Vsupply vcc 0 dc 0 pwl(0 0 1n {vdd})
Vptat_meter vcc ptat_top 0
Bptat ptat_top iptat I = 50u*(temper + 273.15)/300.15

* control pins: enabled, gm2 on, code 0 until 2.2 us, then code 7
Xpin_en en_drive 0 digital_pin level={vdd}
Ven_meter en_drive en 0
Xpin_qe qe_en 0 digital_pin level={vdd}
Xpin_b0 band0 0 digital_pin level=0 final={vdd} tedge=2.2u
Xpin_b1 band1 0 digital_pin level=0 final={vdd} tedge=2.2u
Xpin_b2 band2 0 digital_pin level=0 final={vdd} tedge=2.2u

* tail drains at the pair emitter level, gm1 base current
Vtail1_i drain1_i 0 0.25
Vtail1_q drain1_q 0 0.25
Vtail2_i drain2_i 0 0.25
Vtail2_q drain2_q 0 0.25
Ibase vb1 0 30u

Xbias vcc 0 iptat en qe_en band0 band1 band2 vb1 vb2 gate1_i gate1_q gate2_i gate2_q he_bias
* tail sinks, as he_input (gm1) and he_regen (gm2) place them
Xtail1_i drain1_i gate1_i 0 he_sink fingers=160
Xtail1_q drain1_q gate1_q 0 he_sink fingers=160
Xtail2_i drain2_i gate2_i 0 he_sink fingers=70
Xtail2_q drain2_q gate2_q 0 he_sink fingers=70

* loop probes
* Each loop passes through a small resistor in the block. A voltage source
* across it inserts the test voltage in series, and a current source into its
* load side injects the test current (Middlebrook's double injection).
Vprobe_flat xbias.flat_gate xbias.flat_collector dc 0 ac 0
Iprobe_flat 0 xbias.flat_gate dc 0 ac 0
Vprobe_vb1 xbias.replica_sense xbias.replica_emitter dc 0 ac 0
Iprobe_vb1 0 xbias.replica_sense dc 0 ac 0

* gm2 unit device
* One Nx=1 npn13G2 at a quarter of the gm2 tail, emitter grounded for AC,
* base driven by the AC source: its collector current is the degenerated gm.
Vunit_collector unit_collector 0 {vdd}
Vunit_base unit_base 0 dc 0.9 ac 0
Xunit unit_collector unit_base unit_emitter 0 npn13G2 Nx=1
Iunit unit_emitter 0 0.31m
Cunit unit_emitter 0 1

.options method=gear reltol=1e-4

.control
set num_threads=1

* start-up from zero supply, code 7 from 2.2 us
echo "running start-up transient"
tran 1n 3u
let tail1_i = -i(vtail1_i)*1e3
let tail1_q = -i(vtail1_q)*1e3
let tail2_i = -i(vtail2_i)*1e3
let bias = (-i(vsupply) - i(vptat_meter) + i(ven_meter))*1e3 - 0.03
meas tran tail1_i_ma avg tail1_i from=1.9u to=2.1u
meas tran tail1_q_ma avg tail1_q from=1.9u to=2.1u
meas tran tail2_code0_ma avg tail2_i from=1.9u to=2.1u
meas tran tail2_code7_ma avg tail2_i from=2.8u to=3u
meas tran vb1_v avg v(vb1) from=1.9u to=2.1u
meas tran vb2_v avg v(vb2) from=1.9u to=2.1u
meas tran bias_ma avg bias from=1.9u to=2.1u
let tail1_ma = min(tail1_i_ma, tail1_q_ma)
echo "tail1_ma = $&tail1_ma"

* last time before the code step that either gm1 tail is more than 5 % off
* its final current
* In the drawn block the step to code 7 at 2.2 us moves the gm1 tails by more
* than 5 % for about 12 ns, so the start-up window ends before it.
let error_i = abs(tail1_i/tail1_i_ma - 1)
let error_q = abs(tail1_q/tail1_q_ma - 1)
let error = (error_i + error_q + abs(error_i - error_q))/2 - 0.05
let startup = -1
meas tran startup when error=0 fall=last to=2.1u
if startup < 0
  echo "bias: error: the gm1 tails never come within 5 % of their final current"
  quit 1
end
let startup_ns = startup*1e9
echo "startup_ns = $&startup_ns"
let vdd_final = v(vcc)[length(v(vcc)) - 1]
set tran_plot = $curplot

* loop gain of each loop at the code 0 operating point
alter vsupply dc = $&vdd_final
set worst_margin = 1000
set all_crossed = 1
set loops = ( flat vb1 )
set drivers = ( xbias.flat_collector xbias.replica_emitter )
set loads = ( xbias.flat_gate xbias.replica_sense )
foreach index 1 2
  set loop = $loops[$index]
  set driver = $drivers[$index]
  set load = $loads[$index]
  echo "running loop gain of the $loop loop"
  alter @vprobe_{$loop}[acmag] = 1
  alter @iprobe_{$loop}[acmag] = 0
  ac dec 20 1e3 1e10
  let voltage_ratio = -v($driver)/v($load)
  set voltage_plot = $curplot
  alter @vprobe_{$loop}[acmag] = 0
  alter @iprobe_{$loop}[acmag] = 1
  ac dec 20 1e3 1e10
  alter @iprobe_{$loop}[acmag] = 0
  let current_ratio = i(vprobe_$loop)/(1 - i(vprobe_$loop))
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let gain_db = db(loop_gain)
  let phase_deg = cph(loop_gain)*180/pi
  let dc_gain_db = gain_db[0]
  let dc_phase_deg = phase_deg[0]
  echo "loop_{$loop}_dc_gain_db = $&dc_gain_db"
  echo "loop_{$loop}_dc_phase_deg = $&dc_phase_deg"
  let crossover_hz = 0
  let crossover_phase = 0
  meas ac crossover_hz when gain_db=0 fall=1
  meas ac crossover_phase find phase_deg when gain_db=0 fall=1
  if crossover_hz > 0
    let margin = 180 + crossover_phase
    let crossover_mhz = crossover_hz/1e6
    echo "pm_{$loop}_deg = $&margin"
    echo "crossover_{$loop}_mhz = $&crossover_mhz"
    if margin < $worst_margin
      set worst_margin = $&margin
    end
  else
    echo "no unity-gain crossover in the $loop loop"
    set all_crossed = 0
  end
end

* worst margin, only when every loop crossed unity gain
if $all_crossed = 1
  echo "phase_margin_deg = $worst_margin"
end

* degenerated gm of one gm2 unit device at code 0 and code 7
foreach code 0 7
  let unit_current = {$tran_plot}.tail2_code{$code}_ma/4e3
  alter iunit dc = $&unit_current
  alter @vunit_base[acmag] = 1
  ac lin 1 1e9 1e9
  let gm_ms = mag(i(vunit_collector))*1e3
  echo "gm2_unit_code{$code}_ms = $&gm_ms"
end
.endc
.end
