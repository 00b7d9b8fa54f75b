* Emmlox tail sink
.subckt he_sink drain gate gnd fingers=160

* fingers of the 2.5u by 0.3u master in he_bias
* The sink stands beside its pair, and its gate arrives filtered from the
* bias block.
XM drain gate gnd gnd sg13_lv_nmos w={fingers*2.5u} l=0.3u ng={fingers}
.ends he_sink
