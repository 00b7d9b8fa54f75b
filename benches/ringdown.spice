Emmlox ring-down bench: input removed at 2 ns, one bank code
.include $ROOT/benches/lib.spice
.include $ROOT/circuits/he_channel.spice
.include $ROOT/circuits/emmlox_core.spice
.include $ROOT/benches/core_tb.spice
.param code={band} fdrive=9.33333333e9

.save v(out_i) v(out_q)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find the code's own peak
echo "ringdown: AC of the code"
alterparam acmag = 1
reset
ac lin 161 20e9 36e9
let response = mag(v(out_i))
meas ac peak max response > /dev/null
let fbelow = 0
let fabove = 0
meas ac fbelow when response=peak*0.999 cross=1 > /dev/null
meas ac fabove when response=peak*0.999 cross=2 > /dev/null
if (fbelow <= 0) | (fabove <= fbelow)
  echo "ringdown: error: the code shows no peak from 20 to 36 GHz"
  quit 1
end
let fcentre = (fbelow + fabove)/2
let fcentre_ghz = fcentre/1e9
echo "fcentre_ghz = $&fcentre_ghz"

* drive it at 0 dBm, then remove the input at 2 ns
* Removing the input earlier moves the figure by half a 3f period, because
* the envelope still drifts by 0.3 % between 1.2 and 2 ns.
let drive = fcentre/3
alterparam acmag = 0
alterparam fdrive = $&drive
alterparam p1 = 0
alterparam toff = 2e-9
echo "toff = 2e-9" > meta.txt
echo "ringdown: transient, input removed at 2 ns"
reset
tran 0.5p 5.1n 0 0.5p

* extend the record when the output has not died out
* A record to 3.1 ns after removal is kept only if both outputs stay under
* half the 1 mV level over its last 0.5 ns. The envelope of a stable tank
* only decays once the input is gone, so a longer record would add no later
* crossing of 1 mV. Otherwise it runs to 5.1 ns after removal, past the
* row's 5 ns limit, so that every settle time up to the limit ends inside it.
let tail_i = abs(out_i)
let tail_q = abs(out_q)
meas tran late_i max tail_i from=4.6n to=5.1n > /dev/null
meas tran late_q max tail_q from=4.6n to=5.1n > /dev/null
let late = late_i
if late_q > late_i
  let late = late_q
end
let late_mv = late*1e3
echo "late_mv = $&late_mv" >> meta.txt
if late >= 0.5e-3
  echo "ringdown: output still above 0.5 mV at the end, record extended to 7.1 ns"
  reset
  tran 0.5p 7.1n 0 0.5p
end
wrdata wave.txt out_i out_q
.endc
.end
