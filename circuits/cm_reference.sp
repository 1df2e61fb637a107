* CMFB reference replica
.subckt cm_reference pbias vref vdd vss

* Replica branch
XMP4 vref pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1                  ; tail type, about 12 uA at tt
XRrep vref vss vss rppd w=1u l=215u                                    ; about 56 kOhm, sink share near a third at tt
XMclamp vss vss vref vref sg13_lv_pmos w=6u l=0.5u ng=1                ; follows |Vth| of the pair, holds vref near 0.37 V at ff, 85 C, 1.08 V, takes 20 to 25% of XMP4 at tt, ss_hot and ff_cold, under 1% at ss_cold (oppoint)

.ends cm_reference
