* RF pin bias
.subckt rf_bias rf_p rf_n vcm vss
* pins held at vcm for an AC-coupled source, matched to keep the offset down
XRP vcm rf_p vss rppd w=1u l=19u    ; 5 kOhm, 100x the source so noise and gain loss stay under 0.1 dB
XRN vcm rf_n vss rppd w=1u l=19u    ; 5 kOhm, matched pair
.ends rf_bias
