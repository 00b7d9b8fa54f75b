* Emmlox regenerative pair
.subckt he_regen out_p out_n vb2 gate gnd

* cross-coupled pair
* Four Nx=1 per side, so that the emitter resistance degenerates little and
* four area draws average per side.
XQ_pa out_p base_p tail gnd npn13G2 Nx=1
XQ_pb out_p base_p tail gnd npn13G2 Nx=1
XQ_pc out_p base_p tail gnd npn13G2 Nx=1
XQ_pd out_p base_p tail gnd npn13G2 Nx=1
XQ_na out_n base_n tail gnd npn13G2 Nx=1
XQ_nb out_n base_n tail gnd npn13G2 Nx=1
XQ_nc out_n base_n tail gnd npn13G2 Nx=1
XQ_nd out_n base_n tail gnd npn13G2 Nx=1

* tail sink
* 70 fingers, 10 uA/um at code 7
Xtail tail gate gnd he_sink fingers=70

* base dividers
* Each base sees about two thirds of the opposite tank swing, so the pair
* compresses at 0 dBm and holds the 3f output flatter over level.
XCa_p out_n base_p cap_cmim w=8u l=8u
XCb_p base_p gnd cap_cmim w=4u l=4u
XCa_n out_p base_n cap_cmim w=8u l=8u
XCb_n base_n gnd cap_cmim w=4u l=4u

* base feeds
* 10 kohm keeps the feed loss far below the tank loss.
XRb_p vb2 base_p gnd rppd w=0.5u l=19u
XRb_n vb2 base_n gnd rppd w=0.5u l=19u

* estimated wiring, from the drawn channel's extraction
XCw_bp base_p gnd cparasitic c=20f
XCw_bn base_n gnd cparasitic c=20f
* The tail sink sits beside the pair. Strapped from the central bias the
* tail node measured about 290 fF, at which the pair stops limiting at 2f.
* Beside the pair it measures 32 fF.
XCw_e tail gnd cparasitic c=32f
.ends he_regen
