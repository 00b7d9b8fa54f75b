* Emmlox tanks, traps and mixer loads, as the function bench places them
Xtanki outi_p outi_n vtank tank_l
Xtankq outq_p outq_n vtank tank_l
Xtrapi trapi_lp trapi_ln vtrap trap_l q3f={trapq3f}
Xtrapq trapq_lp trapq_ln vtrap trap_l q3f={trapq3f}
Rtrapi_p trapi_p trapi_lp 1u
Rtrapi_n trapi_n trapi_ln 1u
Rtrapq_p trapq_p trapq_lp 1u
Rtrapq_n trapq_n trapq_ln 1u
Xmixi outi_p outi_n vmix 0 mixer_replica
Xmixq outq_p outq_n vmix 0 mixer_replica
