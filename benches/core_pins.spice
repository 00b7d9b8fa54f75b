* Emmlox core with its supplies, sources and pins

* supplies
* The tank inductors, the trap inductors and the PTAT reference have their own
* sources at vdd, so that each part of the power is read apart. The mixer
* replicas' source is not counted.
Vvcc vcc 0 {vdd}
Vtank vtank 0 {vdd}
Vtrap vtrap 0 {vdd}
Vref vref 0 {vdd}
Vmix vmix 0 {vdd}
Bptat vref iptat I = 50u*(temper + 273.15)/300.15

* oscillator I and Q
Xsrci ini_p ini_n 0 src_classf p1dbm={p1} f0={fdrive} toff={toff} acmag={acmag}
Xsrcq inq_p inq_n 0 src_classf p1dbm={p1} f0={fdrive} toff={toff} acmag={acmag} quarter=1

* control pins, bank code from the deck's code parameter
Xpin_b0 band0 0 digital_pin level={(code - 2*floor(code/2))*vdd}
Xpin_b1 band1 0 digital_pin level={(floor(code/2) - 2*floor(code/4))*vdd}
Xpin_b2 band2 0 digital_pin level={floor(code/4)*vdd}
Xpin_en en 0 digital_pin level={enable*vdd}
Xpin_qe qe_en 0 digital_pin level={qe*vdd}

Xcore ini_p ini_n inq_p inq_n outi_p outi_n outq_p outq_n trapi_p trapi_n trapq_p trapq_n band0 band1 band2 en qe_en iptat vcc 0 emmlox_core

* measured voltages
* The probes load nothing.
Bin_i in_i 0 V = v(ini_p) - v(ini_n)
Bin_q in_q 0 V = v(inq_p) - v(inq_n)
Bout_i out_i 0 V = v(outi_p) - v(outi_n)
Bout_q out_q 0 V = v(outq_p) - v(outq_n)

.options method=gear reltol=1e-4
