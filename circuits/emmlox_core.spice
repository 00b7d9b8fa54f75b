* Emmlox core
.subckt emmlox_core ini_p ini_n inq_p inq_n outi_p outi_n outq_p outq_n trapi_p trapi_n trapq_p trapq_n band0 band1 band2 en qe_en iptat vcc gnd
Xbias vcc gnd iptat en qe_en band0 band1 band2 vb1 vb2 gate1_i gate1_q gate2_i gate2_q he_bias
Xchi ini_p ini_n outi_p outi_n trapi_p trapi_n band0 band1 band2 vb1 vb2 gate1_i gate2_i vcc gnd he_channel
Xchq inq_p inq_n outq_p outq_n trapq_p trapq_n band0 band1 band2 vb1 vb2 gate1_q gate2_q vcc gnd he_channel
.ends emmlox_core
