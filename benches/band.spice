Emmlox band bench: 3f gain, suppression and flatness at fout, best bank code
.include $ROOT/benches/lib.spice
.include $ROOT/circuits/he_channel.spice
.include $ROOT/circuits/emmlox_core.spice
.include $ROOT/benches/core_tb.spice
.param fdrive={fout/3} code=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let fout = 3*v(fdrive_node)
set fout = $&fout

* find the code whose peak is nearest fout
alterparam acmag = 1
set best = 0
set bestdistance = 1e99
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  ac lin 161 20e9 36e9
  let response = mag(v(out_i))
  meas ac peak max response
  meas ac fbelow when response=peak*0.95 cross=1
  meas ac fabove when response=peak*0.95 cross=2
  let fpeak = (fbelow + fabove)/2
  let fpeak_ghz = fpeak/1e9
  echo "code{$code}_fpeak_ghz = $&fpeak_ghz"
  let distance = abs(fpeak - $fout)
  if distance < $bestdistance
    set best = $code
    set bestdistance = $&distance
    set bestfpeak = $&fpeak
  end
end

* neighbour across fout
if $bestfpeak > $fout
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
alterparam acmag = 0
alterparam p1 = 0
let window_start = 3e-9 - 27/$fout
set window_start = $&window_start

* compare the two codes at 0 dBm
* A code whose peak lies within a quarter of the 3.5 % code step cannot lose
* to its neighbour, so the comparison runs only past that. The 3f amplitude
* here only ranks the two codes, and the figures come from the post script.
if $bestdistance > 0.009*$fout
  set bestamplitude = 0
  foreach code $best $other
    alterparam code = $code
    reset
    tran 0.5p 3n 0 1p
    wrdata wave_code{$code}_level0.txt in_i in_q out_i out_q
    meas tran vbc_max max v(vbc) from=1n to=3n
    let in_phase = out_i*cos(6.28318530717959*$fout*time)
    let quadrature = out_i*sin(6.28318530717959*$fout*time)
    meas tran real3 integ in_phase from=$window_start to=3e-9
    meas tran imag3 integ quadrature from=$window_start to=3e-9
    let amplitude = sqrt(real3^2 + imag3^2)
    if amplitude > $bestamplitude
      set bestamplitude = $&amplitude
      set chosen = $code
      set vbc_level0 = $&vbc_max
    end
  end
  set best = $chosen
  shell cp wave_code{$best}_level0.txt wave_level0.txt
  set levels = ( -10 -5 )
else
  set levels = ( -10 -5 0 )
end
echo "band_code = $best" > meta.txt

* levels on the chosen code
alterparam code = $best
foreach level $levels
  alterparam p1 = $level
  reset
  tran 0.5p 3n 0 1p
  wrdata wave_level{$level}.txt in_i in_q out_i out_q
  meas tran vbc_max max v(vbc) from=1n to=3n
  set vbc_last = $&vbc_max
end

* V_BC of the input pair at 0 dBm on the chosen code
if $bestdistance <= 0.009*$fout
  set vbc_level0 = $vbc_last
end
echo "vbc_level0 = $vbc_level0" >> meta.txt
.endc
.end
