* ds_loads
.subckt ds_loads out_p out_n vss
* each load is two parallel units, drawn ABBA between dummies, so that the pair shares one centroid
XRPa out_p vss vss rppd w=3u l=10.6u  ; 0.47 kOhm with XRPb, sinks keep near a third of the branch at tt
XRPb out_p vss vss rppd w=3u l=10.6u  ; second unit of the out_p load
XRNa out_n vss vss rppd w=3u l=10.6u  ; matched to XRPa
XRNb out_n vss vss rppd w=3u l=10.6u  ; matched to XRPb
.ends ds_loads
