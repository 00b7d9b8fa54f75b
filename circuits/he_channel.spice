* Emmlox channel
.subckt he_channel in_p in_n out_p out_n trap_p trap_n band0 band1 band2 vb1 vb2 gate1 gate2 vcc gnd
Xinput in_p in_n out_p out_n vb1 gate1 gnd he_input
Xregen out_p out_n vb2 gate2 gnd he_regen
Xbank out_p out_n band0 band1 band2 vcc gnd he_bank
Xtrap out_p out_n trap_p trap_n gnd he_trap
.ends he_channel
