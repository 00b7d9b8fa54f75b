* Emmlox fundamental trap
.subckt he_trap out_p out_n trap_p trap_n gnd

* series capacitors, 9.14 pF per side
* With 35 pH per side of trap inductor the branch resonates at 8.9 GHz.
* Two 55.2 um squares per side keep each plate under the 75 um model range
* and give the layout a symmetric pair. The bottom plates sit on the trap
* nodes on both sides, so their substrate capacitance never loads a tank node.
XCt_pa out_p trap_p cap_cmim w=55.2u l=55.2u
XCt_pb out_p trap_p cap_cmim w=55.2u l=55.2u
XCt_na out_n trap_n cap_cmim w=55.2u l=55.2u
XCt_nb out_n trap_n cap_cmim w=55.2u l=55.2u

* estimated wiring, from the drawn channel's extraction
XCw_p trap_p gnd cparasitic c=68f
XCw_n trap_n gnd cparasitic c=68f
.ends he_trap
