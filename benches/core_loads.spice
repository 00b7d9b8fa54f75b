* Emmlox tanks, traps and mixer loads

* trap = 0 opens both legs of each trap inductor at the core's trap pins, which
* leaves the trap capacitors floating, for the trap's depth. Opening the centre
* tap alone is not enough, because the differential current does not use it.
Xtanki outi_p outi_n vtank tank_l
Xtankq outq_p outq_n vtank tank_l
Xtrapi trapi_lp trapi_ln vtrap trap_l q3f={trapq3f}
Xtrapq trapq_lp trapq_ln vtrap trap_l q3f={trapq3f}
Rtrapi_p trapi_p trapi_lp {trap > 0.5 ? 1u : 1g}
Rtrapi_n trapi_n trapi_ln {trap > 0.5 ? 1u : 1g}
Rtrapq_p trapq_p trapq_lp {trap > 0.5 ? 1u : 1g}
Rtrapq_n trapq_n trapq_ln {trap > 0.5 ? 1u : 1g}
Xmixi outi_p outi_n vmix 0 mixer_replica
Xmixq outq_p outq_n vmix 0 mixer_replica
