* Common-mode feedback amplifier
.subckt cmfb out_p out_n sink_p sink_n vref nbias vdd vss

* Output sense and divider
XRsense_p out_p sense vss rppd w=1u l=76u                    ; about 20 kOhm, light load on RL
XRsense_n out_n sense vss rppd w=1u l=76u                    ; about 20 kOhm, light load on RL
XRsense_b sense vss vss rppd w=1u l=47.5u                    ; divides the output CM by 0.555

* Reference divider
XRref_t vref ref_div vss rppd w=0.5u l=152u                  ; same ratio as the sense divider
XRref_b ref_div vss vss rppd w=0.5u l=190u                   ; 180 kOhm in all, light load on vref

* Error pair tail bias
XMNbias tail_gate nbias vss vss sg13_lv_nmos w=4u l=2u ng=1  ; half the core current
XMPdiode tail_gate tail_gate vdd vdd sg13_lv_pmos w=16u l=1u ng=4      ; mirror input for XMPtail, long L for matching
XMPtail tail tail_gate vdd vdd sg13_lv_pmos w=16u l=1u ng=4   ; 1:1, about 23 uA at tt, wide so that it stays saturated at ss_hot

* Error pair
XMPsense mirror sense tail vdd sg13_lv_pmos w=8u l=0.5u ng=2        ; bulk at vdd raises the sources for drain headroom
XMPref sink_gate ref_div tail vdd sg13_lv_pmos w=8u l=0.5u ng=2     ; drives the sinks, so sense up pulls them up
XMNload mirror mirror vss vss sg13_lv_nmos w=6u l=2u ng=1         ; sink L, 1.9 against the sinks' 2.9 uA/um at tt, a few mV of CM offset
XMNout sink_gate mirror vss vss sg13_lv_nmos w=6u l=2u ng=1       ; matched to XMNload

* Output sinks
XMsink_p sink_p sink_gate vss vss sg13_lv_nmos w=160u l=2u ng=8     ; 8x the first cut's area against flicker, 20 um fingers (ng=32 before) for fewer extracted devices, gate 0.33 to 0.37 V, 14 to 37% of the branch current over the corners (oppoint)
XMsink_n sink_n sink_gate vss vss sg13_lv_nmos w=160u l=2u ng=8     ; 8x the first cut's area against flicker, 20 um fingers (ng=32 before) for fewer extracted devices, gate 0.33 to 0.37 V, 14 to 37% of the branch current over the corners (oppoint)

.ends cmfb
