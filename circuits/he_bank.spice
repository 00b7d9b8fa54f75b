* Emmlox switched capacitor bank
.subckt he_bank out_p out_n band0 band1 band2 vcc gnd

* fixed tank capacitance
* 38 fF across the tank, as two halves with opposite plates so that each
* tank node carries one bottom plate. It sets code 0 of the extracted core
* at 31.6 GHz at tt.
XCf_a out_p out_n cap_cmim w=3.6u l=3.6u
XCf_b out_n out_p cap_cmim w=3.6u l=3.6u

* feed drivers
* The switch nodes follow the inverted bit, so an open switch has its
* junctions reverse biased at vcc and a closed one has full gate drive.
XMp0 band0_b band0 vcc vcc sg13_lv_pmos w=1u l=0.13u
XMn0 band0_b band0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMp1 band1_b band1 vcc vcc sg13_lv_pmos w=1u l=0.13u
XMn1 band1_b band1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMp2 band2_b band2 vcc vcc sg13_lv_pmos w=1u l=0.13u
XMn2 band2_b band2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* branch 0, about 99 fF per side
* Every switch has 4 um fingers. Wider switches raise the closed-branch Q
* but lower code 0, because each drawn switch node carries 75 to 96 fF of
* wiring beside the switch's own off-state capacitance. At 4 um code 0 of
* the extracted core sits at 30.76 GHz at slow, against the 30.5 GHz needed. The branch capacitors are sized on the extracted core for
* even steps in 1/f^2, so the LSB is larger than half of the next branch.
XC0_p out_p sw0_p cap_cmim w=11.49u l=11.49u
XC0_n out_n sw0_n cap_cmim w=11.49u l=11.49u
XM0 sw0_p band0 sw0_n gnd sg13_lv_nmos w=256u l=0.13u ng=64
XR0_p sw0_p band0_b gnd rppd w=0.5u l=19u
XR0_n sw0_n band0_b gnd rppd w=0.5u l=19u

* branch 1, about 192 fF per side
XC1_p out_p sw1_p cap_cmim w=16.0u l=16.0u
XC1_n out_n sw1_n cap_cmim w=16.0u l=16.0u
XM1 sw1_p band1 sw1_n gnd sg13_lv_nmos w=512u l=0.13u ng=128
XR1_p sw1_p band1_b gnd rppd w=0.5u l=19u
XR1_n sw1_n band1_b gnd rppd w=0.5u l=19u

* branch 2, about 386 fF per side
XC2_p out_p sw2_p cap_cmim w=22.7u l=22.7u
XC2_n out_n sw2_n cap_cmim w=22.7u l=22.7u
XM2 sw2_p band2 sw2_n gnd sg13_lv_nmos w=1024u l=0.13u ng=256
XR2_p sw2_p band2_b gnd rppd w=0.5u l=19u
XR2_n sw2_n band2_b gnd rppd w=0.5u l=19u

* estimated wiring, from the drawn channel's extraction
XCw_p out_p gnd cparasitic c=80f
XCw_n out_n gnd cparasitic c=80f
* switch nodes: the coupling across each open switch, and the rest to ground
XCw_s0 sw0_p sw0_n cparasitic c=17f
XCw_s0_p sw0_p gnd cparasitic c=75f
XCw_s0_n sw0_n gnd cparasitic c=75f
XCw_s1 sw1_p sw1_n cparasitic c=29f
XCw_s1_p sw1_p gnd cparasitic c=85f
XCw_s1_n sw1_n gnd cparasitic c=85f
XCw_s2 sw2_p sw2_n cparasitic c=59f
XCw_s2_p sw2_p gnd cparasitic c=96f
XCw_s2_n sw2_n gnd cparasitic c=96f
.ends he_bank
