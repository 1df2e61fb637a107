* transconductor
.subckt transconductor in_p in_n out_p out_n aux0 aux1 aux2 pbias vdd vss
XPAIRS in_p in_n out_p out_n tail_main tail_aux vdd ds_pairs
XTAILS tail_main tail_aux aux0 aux1 aux2 pbias vdd vss ds_tails
XLOADS out_p out_n vss ds_loads
.ends transconductor
