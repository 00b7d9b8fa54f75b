* he_bias shared bias

.subckt he_bias vcc gnd iptat en qe_en band0 band1 band2 vb1 vb2 gate1_i gate1_q gate2_i gate2_q

* tail currents at tt
.param tail1=5.55m
.param tail2_base=1.07m tail2_step0=0.143m tail2_step1=0.286m tail2_step2=0.75m
.param tail2_ptat_share=0.68

* rails at tt
* The flat rail carries 10 uA of VBE/rppd and 11.7 uA of iptat, which holds
* the gm1 tail flat from -40 to 85 C.
.param ptat_rail=10.4u flat_rail=22.1u flat_ptat_share=0.54
.param w_unit=2u l_unit=1u

* sinks and their current gain from the feed at a 0.25 V drain
* The sinks sit beside their pairs: 160 fingers of w_sink by l_sink in
* he_input and 70 in he_regen, on the filtered gates gate1 and gate2. The
* masters below are one and two fingers of the same size.
.param w_sink=2.5u l_sink=0.3u
.param gain1=163 gain2=38 gain2_step=36.7

* feed widths
.param feed2={tail2_base/gain2}
.param feed2_flat={feed2*(1 - tail2_ptat_share)/(1 - flat_ptat_share)}
.param feed2_ptat={feed2 - feed2_flat}
.param w_feed1={5*w_unit*tail1/gain1/flat_rail}
.param w_feed2_flat={5*w_unit*feed2_flat/flat_rail}
.param w_feed2_ptat={5*w_unit*feed2_ptat/ptat_rail}
.param w_leg0={5*w_unit*tail2_step0/gain2_step/flat_rail}
.param w_leg1={5*w_unit*tail2_step1/gain2_step/flat_rail}
.param w_leg2={5*w_unit*tail2_step2/gain2_step/flat_rail}

* iptat master and vb1 reference
* The master and its copies stand on vref, so the iptat current also sets
* the regulator reference, PTAT times rppd. 4.7 kohm gives 0.34 V at tt.
Xptat_master iptat iptat vref gnd sg13_lv_nmos w=10u l=1u ng=5
Xvref_res vref gnd gnd rppd w=1u l=18.2u

* ptat rail, 10 uA
* 2.2u copy of the 2u master finger makes up for its lower drain voltage
Xptat_copy ptat_drain iptat vref gnd sg13_lv_nmos w=2.2u l=1u
Xptat_switch ptat_drain en ptat_rail gnd sg13_lv_nmos w=4u l=0.13u
Xptat_diode ptat_rail ptat_rail vcc vcc sg13_lv_pmos w={5*w_unit} l={l_unit} ng=5

* flat rail, VBE over rppd plus an iptat share
* The loop holds the npn base at its VBE, so the drive carries VBE/rppd plus
* the 11.7 uA that the iptat copy draws from the base node.
* The 70 kohm load hangs from en, so en low holds the collector low and the
* loop off, and en high lets the collector rise from zero. A load from vcc
* would start the gain device at full drive and the tails near twice their
* current for tens of ns. It takes about 6.5 uA from the en pin.
Xflat_load en flat_collector gnd rppd w=0.5u l=134u
Xflat_q flat_collector flat_base gnd gnd npn13G2 Nx=1
* 1 kohm break point for the loop-gain probe
Xflat_probe flat_collector flat_gate gnd rppd w=1u l=3.8u
* long gain device, low gm and a gate level that keeps the npn out of saturation
Xflat_gm flat_rail flat_gate gnd gnd sg13_lv_nmos w=1u l=2u
Xflat_diode flat_rail flat_rail vcc vcc sg13_lv_pmos w={5*w_unit} l={l_unit} ng=5
* holds the rail at vcc with en low, which keeps the copies' leakage out of the tails at 85 C
Xflat_off flat_rail en vcc vcc sg13_lv_pmos w=0.5u l=0.13u
Xflat_drive flat_base flat_rail vcc vcc sg13_lv_pmos w={5*w_unit} l={l_unit} ng=5
* 72.7 kohm, 10 uA at the VBE of 10 uA at tt
Xflat_res flat_base gnd gnd rppd w=0.5u l=140u
Xflat_ptat flat_base iptat vref gnd sg13_lv_nmos w=2.4u l=1u
* 1 pF Miller cap with 5 kohm in series, about 80 deg of margin
Xflat_comp flat_base flat_null cap_cmim w=26u l=26u
Xflat_null flat_null flat_collector gnd rppd w=1u l=19u

* tail1 master
Xfeed1 tail1_gate flat_rail vcc vcc sg13_lv_pmos w={w_feed1} l={l_unit} ng=10
* wide shift device in weak inversion holds the master drain near the sink drain
Xmaster1_shift tail1_gate tail1_gate master1_drain gnd sg13_lv_nmos w=200u l={l_sink} ng=20
Xmaster1 master1_drain tail1_gate gnd gnd sg13_lv_nmos w={w_sink} l={l_sink}

* tail1 sink gates
* 5 kohm per gate keeps the 2f ripple of one channel off the other. The
* drive lifts the tail node by about 0.12 V at 0 dBm, which the sink's
* gate-drain capacitance couples into its gate for tens of ns. 6 pF against
* the sink's own 1.2 pF cuts that lift to a third of what 1 pF allowed.
* The sinks themselves are in he_input.
Xgate1_i_res tail1_gate gate1_i gnd rppd w=0.5u l=9.6u
Xgate1_q_res tail1_gate gate1_q gnd rppd w=0.5u l=9.6u
Xgate1_i_cap gate1_i gnd cap_cmim w=64u l=64u
Xgate1_q_cap gate1_q gnd cap_cmim w=64u l=64u

* tail2 feed, base and band legs
Xfeed2_flat feed2 flat_rail vcc vcc sg13_lv_pmos w={w_feed2_flat} l={l_unit} ng=7
Xfeed2_ptat feed2 ptat_rail vcc vcc sg13_lv_pmos w={w_feed2_ptat} l={l_unit} ng=3
Xleg0 leg0 flat_rail vcc vcc sg13_lv_pmos w={w_leg0} l={l_unit}
Xleg1 leg1 flat_rail vcc vcc sg13_lv_pmos w={w_leg1} l={l_unit} ng=2
Xleg2 leg2 flat_rail vcc vcc sg13_lv_pmos w={w_leg2} l={l_unit} ng=4
* The legs enter the master below its shift device, where the band switches
* see a source near 0.2 V and full gate drive even at the slow corner.
Xleg0_switch leg0 band0 legs gnd sg13_lv_nmos w=2u l=0.13u
Xleg1_switch leg1 band1 legs gnd sg13_lv_nmos w=2u l=0.13u
Xleg2_switch leg2 band2 legs gnd sg13_lv_nmos w=2u l=0.13u
Xqe_legs_switch legs qe_en master2_drain gnd sg13_lv_nmos w=4u l=0.13u
* wide, its source sits at the master gate near 0.5 V
Xqe_switch feed2 qe_en tail2_gate gnd sg13_lv_nmos w=10u l=0.13u ng=2

* tail2 master
Xmaster2_shift tail2_gate tail2_gate master2_drain gnd sg13_lv_nmos w=200u l={l_sink} ng=20
Xmaster2 master2_drain tail2_gate gnd gnd sg13_lv_nmos w={2*w_sink} l={l_sink} ng=2

* tail2 sink gates
* The sinks themselves are in he_regen.
Xgate2_i_res tail2_gate gate2_i gnd rppd w=0.5u l=9.6u
Xgate2_q_res tail2_gate gate2_q gnd rppd w=0.5u l=9.6u
Xgate2_i_cap gate2_i gnd cap_cmim w=18u l=18u
Xgate2_q_cap gate2_q gnd cap_cmim w=18u l=18u

* vb1 shunt regulator
* A PMOS source feeds vb1 and an NMOS shunt takes what the load leaves. The
* source runs in weak inversion, so it still delivers with 40 mV across it
* at the slow corner, where vb1 comes within 0.04 V of vcc.
* 150 uA covers the replica and the base current of both channels, except at
* ss and 85 C with 1.14 V, where vb1 stays about 40 mV under its target.
Xsupply1 vb1 ptat_rail vcc vcc sg13_lv_pmos w=150u l={l_unit} ng=50
Xreplica vb1 vb1 replica_emitter gnd npn13G2 Nx=1
* 17 kohm, 20 uA at vref
Xreplica_res replica_emitter gnd gnd rppd w=0.5u l=32.7u
Xreplica_probe replica_emitter replica_sense gnd rppd w=1u l=3.8u
Xota_tail ota_tail ptat_rail vcc vcc sg13_lv_pmos w={5*w_unit} l={l_unit} ng=5
Xota_sense ota_mirror replica_sense ota_tail ota_tail sg13_lv_pmos w=4u l=1u ng=2
Xota_ref shunt_gate vref ota_tail ota_tail sg13_lv_pmos w=4u l=1u ng=2
Xota_diode ota_mirror ota_mirror gnd gnd sg13_lv_nmos w=2u l=2u
Xota_out shunt_gate ota_mirror gnd gnd sg13_lv_nmos w=2u l=2u
Xshunt vb1 shunt_gate gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2
* 1.5 pF Miller cap across the shunt
Xshunt_comp shunt_gate vb1 cap_cmim w=32u l=32u
* 4 pF at the termination centre taps
Xvb1_cap vb1 gnd cap_cmim w=51.6u l=51.6u

* vb2 through an isolation resistor
* 2 kohm and 2 pF, corner near 40 MHz
Xvb2_res vb1 vb2 gnd rppd w=1u l=7.7u
Xvb2_cap vb2 gnd cap_cmim w=36.5u l=36.5u

.ends he_bias
