* Emmlox input pair
.subckt he_input in_p in_n out_p out_n vb1 gate gnd

* AC coupling
* 2 pF is 8.5 ohm at 9.33 GHz, small beside the 50 ohm termination.
XCc_p in_p base_p cap_cmim w=36.5u l=36.5u
XCc_n in_n base_n cap_cmim w=36.5u l=36.5u

* termination, centre tap on vb1
* 50 ohm per side halves the base swing against an open input.
XRt_p base_p vb1 gnd rppd w=10u l=1.65u
XRt_n base_n vb1 gnd rppd w=10u l=1.65u

* gm1 switching pair
* Eight Nx=1 per side: 0.72 mA each at full switch. The low emitter
* resistance lets the pair switch at -10 dBm, which the flatness needs.
XQ_pa out_n base_p tail gnd npn13G2 Nx=1
XQ_pb out_n base_p tail gnd npn13G2 Nx=1
XQ_pc out_n base_p tail gnd npn13G2 Nx=1
XQ_pd out_n base_p tail gnd npn13G2 Nx=1
XQ_pe out_n base_p tail gnd npn13G2 Nx=1
XQ_pf out_n base_p tail gnd npn13G2 Nx=1
XQ_pg out_n base_p tail gnd npn13G2 Nx=1
XQ_ph out_n base_p tail gnd npn13G2 Nx=1
XQ_na out_p base_n tail gnd npn13G2 Nx=1
XQ_nb out_p base_n tail gnd npn13G2 Nx=1
XQ_nc out_p base_n tail gnd npn13G2 Nx=1
XQ_nd out_p base_n tail gnd npn13G2 Nx=1
XQ_ne out_p base_n tail gnd npn13G2 Nx=1
XQ_nf out_p base_n tail gnd npn13G2 Nx=1
XQ_ng out_p base_n tail gnd npn13G2 Nx=1
XQ_nh out_p base_n tail gnd npn13G2 Nx=1

* tail sink
* 160 fingers at 14 uA/um. From 0.25 to 0.18 V of drain the current falls
* about 7 %.
Xtail tail gate gnd he_sink fingers=160

* estimated wiring, from the drawn channel's extraction
XCw_bp base_p gnd cparasitic c=40f
XCw_bn base_n gnd cparasitic c=40f
* The tail sink sits beside the pair. Strapped from the central bias the
* tail node measured about 290 fF, at which the pair stops limiting at 2f.
* Beside the pair it measures 68 fF, a third of it the sink's own strips.
XCw_e tail gnd cparasitic c=68f
.ends he_input
