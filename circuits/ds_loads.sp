* ds_loads
.subckt ds_loads out_p out_n vss
XRP out_p vss vss rppd w=4u l=7u  ; about 0.47 kOhm, sinks keep near a third of the branch at tt
XRN out_n vss vss rppd w=4u l=7u  ; matched to XRP
.ends ds_loads
