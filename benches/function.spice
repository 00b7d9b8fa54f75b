Emmlox function bench: both channels at 28 GHz and -5 dBm, best bank code
.include $ROOT/benches/lib.spice
.include $ROOT/circuits/he_channel.spice
.include $ROOT/circuits/emmlox_core.spice
.include $ROOT/benches/core_tb.spice
.param fdrive={28e9/3} code=0

* mismatch witness
* Two equal resistors differ only in a mismatch sample, which tells a sample
* from a nominal run whatever the I/Q symmetry of the core. They come last in
* the netlist, so the core keeps the draws it had without them.
Vwitness_a witness_a 0 1
Vwitness_b witness_b 0 1
Xwitness_a witness_a 0 0 rppd w=0.5u l=5u
Xwitness_b witness_b 0 0 rppd w=0.5u l=5u

.save v(in_i) v(in_q) v(out_i) v(out_q) v(vbc) i(vvcc) i(vtank) i(vtrap) i(vref)
.save i(vwitness_a) i(vwitness_b)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "fout = 28e9" > meta.txt
let centres = vector(8)
let currents = vector(8)

* find each code's AC centre, Q and supply current
alterparam acmag = 1
foreach code 0 1 2 3 4 5 6 7
  echo "function: operating point and AC of code $code"
  alterparam code = $code
  reset
  op
  let idc = -(i(vvcc) + i(vtank) + i(vtrap) + i(vref))
  let currents[$code] = idc
  if $code = 0
    let witness = abs(i(vwitness_a) - i(vwitness_b))/abs(i(vwitness_a))
    set witness = $&witness
  end
  echo "idc_code{$code} = $&idc" >> meta.txt
  ac lin 81 20e9 36e9
  let response = mag(v(out_i))
  meas ac peak max response > /dev/null
  let fbelow = 0
  let fabove = 0
  let fhalf_below = 0
  let fhalf_above = 0
  meas ac fbelow when response=peak*0.95 cross=1 > /dev/null
  meas ac fabove when response=peak*0.95 cross=2 > /dev/null
  meas ac fhalf_below when response=peak*0.70711 cross=1 > /dev/null
  meas ac fhalf_above when response=peak*0.70711 cross=2 > /dev/null
  if (fbelow <= 0) | (fabove <= fbelow) | (fhalf_below <= 0) | (fhalf_above <= fhalf_below)
    echo "function: error: code $code shows no whole peak from 20 to 36 GHz"
    quit 1
  end
  let fpeak = (fbelow + fabove)/2
  let centres[$code] = fpeak
  let fpeak_ghz = fpeak/1e9
  echo "code{$code}_fpeak_ghz = $&fpeak_ghz"
  echo "code{$code}_fpeak = $&fpeak" >> meta.txt
  let quality = fpeak/(fhalf_above - fhalf_below)
  echo "q_code{$code} = $&quality" >> meta.txt
end

* pick the code nearest 28 GHz and the hungriest code
set best = 0
set hungriest = 0
foreach code 1 2 3 4 5 6 7
  if abs(centres[$code] - 28e9) < abs(centres[$best] - 28e9)
    set best = $code
  end
  if currents[$code] > currents[$hungriest]
    set hungriest = $code
  end
end

* find the neighbour on 28 GHz's side and the local code step
* Code 0 is the highest frequency. Past either end of the bank the neighbour
* is taken on the other side.
if centres[$best] > 28e9
  let other = $best + 1
else
  let other = $best - 1
end
if other > 7
  let other = 6
end
if other < 0
  let other = 1
end
set other = $&other
let quarter_step = abs(centres[$best] - centres[$other])/4
let distance = abs(centres[$best] - 28e9)
echo "quarter_step = $&quarter_step" >> meta.txt
echo "distance = $&distance" >> meta.txt

* A code whose peak lies within a quarter of the local code step cannot lose
* to its neighbour, so the neighbour gets a transient only past that.
set candidates = $best
if distance > quarter_step
  set candidates = ( $best $other )
end
echo candidates = $candidates >> meta.txt
echo "power_code = $hungriest" >> meta.txt

* add the hungriest code unless it is a candidate already
* The power row is judged on the nominal run alone, so a mismatch sample
* skips the power transient.
set transients = ( $candidates )
set present = 0
foreach code $candidates
  if $code = $hungriest
    set present = 1
  end
end
if $witness > 1e-9
  set present = 1
  echo "function: the witness resistors differ by $witness, a mismatch sample, so no power transient"
  echo "mismatch_sample = 1" >> meta.txt
else
  echo "mismatch_sample = 0" >> meta.txt
end
if $present = 0
  set transients = ( $candidates $hungriest )
end

* find the two codes nearest 30 GHz
set nearest30 = 0
foreach code 1 2 3 4 5 6 7
  if abs(centres[$code] - 30e9) < abs(centres[$nearest30] - 30e9)
    set nearest30 = $code
  end
end
if $nearest30 = 0
  set second30 = 1
else
  set second30 = 0
end
foreach code 0 1 2 3 4 5 6 7
  if ($code <> $nearest30) & (abs(centres[$code] - 30e9) < abs(centres[$second30] - 30e9))
    set second30 = $code
  end
end
let edge_drive = centres[$nearest30]/3
let between_drive = (centres[$nearest30] + centres[$second30])/6
set edge_drive = $&edge_drive
set between_drive = $&between_drive
echo "edge_code = $nearest30" >> meta.txt
echo "edge_fdrive = $edge_drive" >> meta.txt
echo "between_codes = $nearest30 $second30" >> meta.txt
echo "between_fdrive = $between_drive" >> meta.txt

* run 28 GHz and -5 dBm on the candidates and the hungriest code
alterparam acmag = 0
foreach code $transients
  echo "function: transient on code $code at 28 GHz and -5 dBm"
  alterparam code = $code
  reset

  * The figures come from the last 6 periods. Against the last 9 periods
  * of a 2.5 ns record they move by 0.006 dB and 0.009 deg at most, so
  * 2.2 ns is enough. A transient on the hungriest code alone stops at
  * 1.5 ns. Its power lies above the settled figure, because the gm1 sink
  * gates settle over about 100 ns after the drive starts, and a settled
  * run would cost minutes.
  set stop = 2.2n
  set candidate = 0
  foreach other $candidates
    if $other = $code
      set candidate = 1
    end
  end
  if $candidate = 0
    set stop = 1.5n
  end
  tran 0.5p $stop 0 0.5p
  let i_vcc = -i(vvcc)
  let i_tank = -i(vtank)
  let i_trap = -i(vtrap)
  let i_ptat = -i(vref)
  let i_supply = i_vcc + i_tank + i_trap + i_ptat
  meas tran vbc_max max v(vbc) from=1n > /dev/null
  echo "vbc_code{$code} = $&vbc_max" >> meta.txt
  wrdata wave_code{$code}.txt in_i in_q out_i out_q i_supply i_vcc i_tank i_trap i_ptat
end

* run 0 dBm on the hungriest code for the power at full drive
* The gm1 tails draw most at the top of the input range.
if $witness <= 1e-9
  echo "function: transient on code $hungriest at 28 GHz and 0 dBm, power at full drive"
  alterparam p1 = 0
  alterparam code = $hungriest
  reset
  tran 0.5p 1.5n 0 0.5p
  let i_vcc = -i(vvcc)
  let i_tank = -i(vtank)
  let i_trap = -i(vtrap)
  let i_ptat = -i(vref)
  let i_supply = i_vcc + i_tank + i_trap + i_ptat
  wrdata wave_full_drive.txt in_i in_q out_i out_q i_supply i_vcc i_tank i_trap i_ptat
end

* run -10 dBm on the code nearest 30 GHz for the phase
* once at its own centre, once halfway to the next nearest code's centre
alterparam p1 = -10
alterparam code = $nearest30
echo "function: transient on code $nearest30 at -10 dBm, its own centre"
alterparam fdrive = $edge_drive
reset
tran 0.5p 2.2n 0 0.5p
wrdata wave_edge.txt in_i in_q out_i out_q

echo "function: transient on code $nearest30 at -10 dBm, halfway to code $second30"
alterparam fdrive = $between_drive
reset
tran 0.5p 2.2n 0 0.5p
wrdata wave_between.txt in_i in_q out_i out_q
.endc
.end
