Emmlox function bench: both channels at 28 GHz and -5 dBm, best bank code
.include $ROOT/benches/lib.spice
.include $ROOT/circuits/he_channel.spice
.include $ROOT/circuits/emmlox_core.spice
.include $ROOT/benches/core_tb.spice
.param fdrive={28e9/3} code=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "fout = 28e9" > meta.txt

* find each code's peak and DC current
* The peak is the small-signal one. The DC current is the only part of the
* power that moves with the code.
alterparam acmag = 1
set best = 0
set bestdistance = 1e99
set nearest30 = 0
set distance30 = 1e99
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  op
  let idc = -(i(vvcc) + i(vtank) + i(vref))
  echo "idc_code{$code} = $&idc" >> meta.txt
  ac lin 161 20e9 36e9
  let response = mag(v(out_i))
  meas ac peak max response
  meas ac fbelow when response=peak*0.95 cross=1
  meas ac fabove when response=peak*0.95 cross=2
  let fpeak = (fbelow + fabove)/2
  let fpeak_ghz = fpeak/1e9
  echo "code{$code}_fpeak_ghz = $&fpeak_ghz"
  meas ac fhalf_below when response=peak*0.70711 cross=1
  meas ac fhalf_above when response=peak*0.70711 cross=2
  let quality = fpeak/(fhalf_above - fhalf_below)
  echo "q_code{$code} = $&quality" >> meta.txt
  let distance = abs(fpeak - 28e9)
  if distance < $bestdistance
    set best = $code
    set bestdistance = $&distance
    set bestfpeak = $&fpeak
  end
  let distance = abs(fpeak - 30e9)
  if distance < $distance30
    set nearest30 = $code
    set distance30 = $&distance
    set fpeak30 = $&fpeak
  end
end

* neighbour across 28 GHz
if $bestfpeak > 28e9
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

* A code whose peak lies within a quarter of the 3.5 % code step cannot lose
* to its neighbour, so the neighbour gets a transient only past that.
set candidates = $best
if $bestdistance > 0.009*28e9
  set candidates = ( $best $other )
end

* one transient per candidate code
alterparam acmag = 0
echo candidates = $candidates >> meta.txt
foreach code $candidates
  alterparam code = $code
  reset
  tran 0.5p 3n 0 1p
  let i_supply = -(i(vvcc) + i(vtank) + i(vref))
  let i_vcc = -i(vvcc)
  let i_tank = -i(vtank)
  let i_ptat = -i(vref)
  meas tran vbc_max max v(vbc) from=1n to=3n
  echo "vbc_code{$code} = $&vbc_max" >> meta.txt
  wrdata wave_code{$code}.txt in_i in_q out_i out_q i_supply i_vcc i_tank i_ptat
end

* phase at the code nearest 30 GHz and -10 dBm
let fdrive30 = $fpeak30/3
set edgedrive = $&fdrive30
alterparam fdrive = $edgedrive
alterparam p1 = -10
alterparam code = $nearest30
reset
tran 0.5p 3n 0 1p
wrdata wave_edge.txt in_i in_q out_i out_q
echo "edge_code = $nearest30" >> meta.txt
echo "edge_fdrive = $edgedrive" >> meta.txt
.endc
.end
