he_bias bias figures and enable transient

* typical sections, replace with mos_ss hbt_wcs res_wcs cap_wcs for slow or mos_ff hbt_bcs res_bcs cap_bcs for fast
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/he_bias.spice
.include ../circuits/he_sink.spice

* supply, ramped from zero in 1 ns for the transient
Vsupply vcc 0 DC 1.2 PWL(0 0 1n 1.2)
Vpin vcc vcc_pin 0
Bptat vcc iptat I = 50u*(temper+273.15)/300.15

* digital pins through 1 kohm
Ven en_source 0 DC 1.2 PWL(0 1.2 2u 1.2 2.001u 0 2.5u 0 2.501u 1.2)
Vqe qe_source 0 DC 1.2 PWL(0 1.2 1.5u 1.2 1.501u 0 2u 0 2.001u 1.2)
Vband0 band0_source 0 DC 0 PWL(0 0 1u 0 1.001u 1.2)
Vband1 band1_source 0 DC 0 PWL(0 0 1u 0 1.001u 1.2)
Vband2 band2_source 0 DC 0 PWL(0 0 1u 0 1.001u 1.2)
Ren en_source en 1k
Rqe qe_source qe_en 1k
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k

* tail drains held at the emitter node level
Vtail1_i drain1_i 0 0.25
Vtail1_q drain1_q 0 0.25
Vtail2_i drain2_i 0 0.25
Vtail2_q drain2_q 0 0.25

* gm1 base current, 2 x 37 uA
Rbase vb1 0 14.5k

Xbias vcc_pin 0 iptat en qe_en band0 band1 band2 vb1 vb2 gate1_i gate1_q gate2_i gate2_q he_bias
* tail sinks, as he_input (gm1) and he_regen (gm2) place them
Xtail1_i drain1_i gate1_i 0 he_sink fingers=160
Xtail1_q drain1_q gate1_q 0 he_sink fingers=160
Xtail2_i drain2_i gate2_i 0 he_sink fingers=70
Xtail2_q drain2_q gate2_q 0 he_sink fingers=70

.options method=gear reltol=1e-4

.control
set num_threads=1

* nominal point
echo "running operating point at 27 C, 1.2 V"
set temp = 27
op
let tail1_i_ma = -i(vtail1_i)*1e3
let tail1_q_ma = -i(vtail1_q)*1e3
let tail2_i_ma = -i(vtail2_i)*1e3
let tail2_q_ma = -i(vtail2_q)*1e3
let base_ua = v(vb1)/14.5k*1e6
let en_ua = (v(en_source) - v(en))/1k*1e6
let bias_ma = i(vpin)*1e3 - base_ua*1e-3 + en_ua*1e-3
echo "tail1_i_ma = $&tail1_i_ma"
echo "tail1_q_ma = $&tail1_q_ma"
echo "tail2_i_ma = $&tail2_i_ma"
echo "tail2_q_ma = $&tail2_q_ma"
echo "vb1_v = $&v(vb1)"
echo "vb2_v = $&v(vb2)"
echo "base_ua = $&base_ua"
echo "en_ua = $&en_ua"
echo "bias_ma = $&bias_ma"

* band code 7
echo "running band code 7"
alter vband0 dc = 1.2
alter vband1 dc = 1.2
alter vband2 dc = 1.2
op
let tail2_i_ma_code7 = -i(vtail2_i)*1e3
let tail2_q_ma_code7 = -i(vtail2_q)*1e3
echo "tail2_i_ma_code7 = $&tail2_i_ma_code7"
echo "tail2_q_ma_code7 = $&tail2_q_ma_code7"
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0

* qe_en low
echo "running with qe_en low"
alter vqe dc = 0
op
let tail2_i_off_ua = abs(i(vtail2_i))*1e6
let tail2_q_off_ua = abs(i(vtail2_q))*1e6
let tail1_i_ma_qe_off = -i(vtail1_i)*1e3
echo "tail2_i_off_ua = $&tail2_i_off_ua"
echo "tail2_q_off_ua = $&tail2_q_off_ua"
echo "tail1_i_ma_qe_off = $&tail1_i_ma_qe_off"
echo "vb1_v_qe_off = $&v(vb1)"
alter vqe dc = 1.2

* en low
echo "running with en low"
alter ven dc = 0
op
let off_ua = (i(vpin) + abs(i(vtail1_i)) + abs(i(vtail1_q)) + abs(i(vtail2_i)) + abs(i(vtail2_q)))*1e6
echo "off_ua = $&off_ua"
echo "vb1_v_off = $&v(vb1)"
echo "vb2_v_off = $&v(vb2)"
alter ven dc = 1.2

* temperature
foreach corner_temp -40 85
  echo "running operating points at $corner_temp C"
  if $corner_temp < 0
    set suffix = m40
  else
    set suffix = p85
  end
  set temp = $corner_temp
  op
  let tail1_i_ma = -i(vtail1_i)*1e3
  let tail1_q_ma = -i(vtail1_q)*1e3
  let tail2_i_ma = -i(vtail2_i)*1e3
  let bias_ma = i(vpin)*1e3 - v(vb1)/14.5k*1e3 + (v(en_source) - v(en))/1k*1e3
  echo "tail1_i_ma_$suffix = $&tail1_i_ma"
  echo "tail1_q_ma_$suffix = $&tail1_q_ma"
  echo "tail2_i_ma_$suffix = $&tail2_i_ma"
  echo "vb1_v_$suffix = $&v(vb1)"
  echo "bias_ma_$suffix = $&bias_ma"
  alter ven dc = 0
  op
  let off_ua = (i(vpin) + abs(i(vtail1_i)) + abs(i(vtail1_q)) + abs(i(vtail2_i)) + abs(i(vtail2_q)))*1e6
  echo "off_ua_$suffix = $&off_ua"
  alter ven dc = 1.2
end
set temp = 27

* tail1 drain sweep
echo "running tail1 drain sweep"
dc vtail1_i 0.15 0.40 0.01
let tail1_sweep = -i(vtail1_i)*1e3
let tail1_i_ma_d150 = tail1_sweep[0]
let tail1_i_ma_d180 = tail1_sweep[3]
let tail1_i_ma_d400 = tail1_sweep[25]
echo "tail1_i_ma_d150 = $&tail1_i_ma_d150"
echo "tail1_i_ma_d180 = $&tail1_i_ma_d180"
echo "tail1_i_ma_d400 = $&tail1_i_ma_d400"

* supply
foreach supply 1.14 1.26
  echo "running operating point at $supply V"
  if $supply < 1.2
    set suffix = v114
  else
    set suffix = v126
  end
  alter vsupply dc = $supply
  op
  let tail1_i_ma = -i(vtail1_i)*1e3
  let tail2_i_ma = -i(vtail2_i)*1e3
  echo "tail1_i_ma_$suffix = $&tail1_i_ma"
  echo "tail2_i_ma_$suffix = $&tail2_i_ma"
  echo "vb1_v_$suffix = $&v(vb1)"
end
alter vsupply dc = 1.2

* Startup and switching are checked on one transient. The supply ramps from zero,
* band goes to code 7 at 1 us, qe_en is low from 1.5 to 2 us and en from 2 to 2.5 us.
echo "running enable transient"
tran 1n 3.5u
let tail1_tran = -i(vtail1_i)*1e3
meas tran tail1_settled find tail1_tran at=0.9u > /dev/null
let tail1_near = 0.95*tail1_settled
meas tran startup_ns when tail1_tran=$&tail1_near rise=1 > /dev/null
let startup_ns = startup_ns*1e9
echo "startup_ns = $&startup_ns"
linearize v(vb1) i(vtail1_i) i(vtail2_i) i(vtail2_q) i(vtail1_q) i(vpin)
let tail1 = -i(vtail1_i)*1e3
let tail2 = -i(vtail2_i)*1e3
let off = (i(vpin) + abs(i(vtail1_i)) + abs(i(vtail1_q)) + abs(i(vtail2_i)) + abs(i(vtail2_q)))*1e6
let tran_tail1_i_ma = tail1[900]
let tran_tail2_i_ma = tail2[900]
let tran_vb1_v = v(vb1)[900]
let tran_tail2_i_ma_code7 = tail2[1450]
let tran_tail2_i_off_ua = tail2[1950]*1e3
let tran_off_ua = off[2450]
let tran_vb1_v_off = v(vb1)[2450]
let tran_tail1_i_ma_again = tail1[3450]
let tran_tail2_i_ma_again = tail2[3450]
let tran_vb1_v_again = v(vb1)[3450]
let tail2_window = tail2[2500,2800]
let tran_tail2_peak_ma = vecmax(tail2_window)
echo "tran_tail1_i_ma = $&tran_tail1_i_ma"
echo "tran_tail2_i_ma = $&tran_tail2_i_ma"
echo "tran_vb1_v = $&tran_vb1_v"
echo "tran_tail2_i_ma_code7 = $&tran_tail2_i_ma_code7"
echo "tran_tail2_i_off_ua = $&tran_tail2_i_off_ua"
echo "tran_off_ua = $&tran_off_ua"
echo "tran_vb1_v_off = $&tran_vb1_v_off"
echo "tran_tail1_i_ma_again = $&tran_tail1_i_ma_again"
echo "tran_tail2_i_ma_again = $&tran_tail2_i_ma_again"
echo "tran_vb1_v_again = $&tran_vb1_v_again"
echo "tran_tail2_peak_ma = $&tran_tail2_peak_ma"
.endc

.end
