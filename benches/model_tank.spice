Emmlox model block runs: tank of every code, gm2 R and the impedance at the fundamental
.include @HEADER@
.include @CELLS@
.include @ROOT@/benches/lib.spice
.include @ROOT@/benches/core_pins.spice
.include @ROOT@/benches/core_loads.spice
.param fdrive=9.33333333e9 code=0 p1=-5 toff=1 acmag=0 enable=1 qe=1 trap=1 trapq3f=40

* test current into outi_p and out of outi_n
Itest outi_n outi_p dc 0 ac 1

* gm2 base swing of the I channel, for its divider ratio, by extracted net names
Bbase_i base_i 0 V = v(xcore.xchi_xregen_base_p) - v(xcore.xchi_xregen_base_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code

  * plain tank
  echo "model: AC of code $code, qe_en low"
  alterparam qe = 0
  reset
  ac lin 161 20e9 36e9
  let zr = real(v(out_i))
  let zi = imag(v(out_i))
  wrdata tank_code{$code}_qe0.txt zr zi

  * gm2 on, with its base divider
  echo "model: AC of code $code, qe_en high"
  alterparam qe = 1
  reset
  ac lin 161 20e9 36e9
  let zr = real(v(out_i))
  let zi = imag(v(out_i))
  let divider = mag(v(base_i)/v(out_i))
  wrdata tank_code{$code}_qe1.txt zr zi divider

  * impedance at the fundamental, trap in place
  ac lin 59 7.9e9 10.8e9
  let zmag = mag(v(out_i))
  wrdata fundamental_code{$code}.txt zmag
end
.endc
.end
