* ds_loads
.subckt ds_loads out_p out_n vss
XRP out_p vss vss rppd w=4u l=7u  ; 0.69 kOhm at 260 ohm/sq, so RL_eff is 0.63 kOhm with the pairs and sinks
XRN out_n vss vss rppd w=4u l=7u  ; matched to XRP
.ends ds_loads
