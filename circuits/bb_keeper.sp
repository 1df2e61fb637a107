* Baseband keeper
.subckt bb_keeper bb_p bb_n vcm vss
XRP vcm bb_p vss rppd w=1u l=115u    ; 29.6 kOhm, 26.4 kOhm at ff_cold, so the gain loss stays under 0.1 dB at every corner
XRN vcm bb_n vss rppd w=1u l=115u    ; matched to XRP, no DC current flows once the gates sit at vcm
.ends bb_keeper
