Emmlox band bench: 3f gain, suppression and flatness at fout, best bank code
.include $ROOT/benches/lib.spice
.include $ROOT/circuits/he_channel.spice
.include $ROOT/circuits/emmlox_core.spice
.include $ROOT/benches/core_tb.spice
.param fdrive={fout/3} code=0

.save v(in_i) v(in_q) v(out_i) v(out_q) v(vbc) v(fdrive_node)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let centres = vector(8)
op
let fout = 3*v(fdrive_node)
set fout = $&fout

* find each code's AC centre
alterparam acmag = 1
foreach code 0 1 2 3 4 5 6 7
  echo "band: AC of code $code"
  alterparam code = $code
  reset
  ac lin 81 20e9 36e9
  let response = mag(v(out_i))
  meas ac peak max response > /dev/null
  let fbelow = 0
  let fabove = 0
  meas ac fbelow when response=peak*0.95 cross=1 > /dev/null
  meas ac fabove when response=peak*0.95 cross=2 > /dev/null
  if (fbelow <= 0) | (fabove <= fbelow)
    echo "band: error: code $code shows no whole peak from 20 to 36 GHz"
    quit 1
  end
  let fpeak = (fbelow + fabove)/2
  let centres[$code] = fpeak
  let fpeak_ghz = fpeak/1e9
  echo "code{$code}_fpeak_ghz = $&fpeak_ghz"
end

* pick the code nearest fout, its neighbour on fout's side and the local code step
* Code 0 is the highest frequency. Past either end of the bank the neighbour
* is taken on the other side.
set best = 0
foreach code 1 2 3 4 5 6 7
  if abs(centres[$code] - $fout) < abs(centres[$best] - $fout)
    set best = $code
  end
end
if centres[$best] > $fout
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
let distance = abs(centres[$best] - $fout)

* A code whose peak lies within a quarter of the local code step cannot lose
* to its neighbour, so the neighbour runs only past that. The post script
* keeps the candidate with the larger worst margin over gain and flatness.
set candidates = $best
if distance > quarter_step
  set candidates = ( $best $other )
end
echo "quarter_step = $&quarter_step" > meta.txt
echo "distance = $&distance" >> meta.txt
echo candidates = $candidates >> meta.txt

* run three levels on each candidate
alterparam acmag = 0
foreach code $candidates
  alterparam code = $code
  foreach level -10 -5 0
    echo "band: transient on code $code at $level dBm"
    alterparam p1 = $level
    reset
    tran 0.5p 2.2n 0 0.5p
    wrdata wave_code{$code}_level{$level}.txt in_i in_q out_i out_q
  end

  * record V_BC of the input pair at 0 dBm
  meas tran vbc_max max v(vbc) from=1n to=2.2n > /dev/null
  echo "vbc_code{$code} = $&vbc_max" >> meta.txt
end
.endc
.end
