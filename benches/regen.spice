Emmlox regeneration bench: small-signal gm2*R of every code
.include $ROOT/benches/lib.spice
.include $ROOT/circuits/he_channel.spice
.include $ROOT/circuits/emmlox_core.spice
.include $ROOT/benches/core_tb.spice
.param fdrive=9.33333333e9 code=0

* test current across the I tank
Itest outi_p outi_n dc 0 ac 1

.control
set num_threads=1
set worst = -1e99
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code

  * plain tank: find its peak
  alterparam qe = 0
  reset
  ac lin 321 20e9 36e9
  let zoff = mag(v(out_i))
  meas ac zpeak max zoff
  meas ac fbelow when zoff=zpeak*0.999 cross=1
  meas ac fabove when zoff=zpeak*0.999 cross=2
  let fpeak = (fbelow + fabove)/2
  let fpeak_ghz = fpeak/1e9
  set fpeak_ghz = $&fpeak_ghz
  let fstart = fpeak - 20e6
  let fstop = fpeak + 20e6
  set fstart = $&fstart
  set fstop = $&fstop
  ac lin 5 $fstart $fstop
  let yoff = real(1/v(out_i))
  let goff = yoff[2]
  set goff = $&goff

  * gm2 on, at the same frequency
  * Conductances are compared, so that a code past oscillation reads above 1.
  alterparam qe = 1
  reset
  ac lin 5 $fstart $fstop
  let yon = real(1/v(out_i))
  let gon = yon[2]
  let loop = 1 - gon/$goff
  echo "code{$code}_fpeak_ghz = $fpeak_ghz"
  echo "code{$code}_loop_gain = $&loop"
  if loop > $worst
    set worst = $&loop
  end
end
echo "loop_gain = $worst"
.endc
.end
