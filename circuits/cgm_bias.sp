* Constant-gm bias generator
.subckt cgm_bias pbias nbias vcm vdd vss

* Beta-multiplier core
XMP1 gate_p gate_p vdd vdd sg13_lv_pmos w=7u l=0.65u ng=1               ; K = 4 against MP2
XMP2 nbias gate_p source_deg vdd sg13_lv_pmos w=28u l=0.65u ng=4        ; replica of the main pair, its L and 1.7 uA/um density
XRdeg vdd source_deg vss rppd w=2u l=23.2u                             ; about 3.1 kOhm, sets gm(MP2) and 47 uA at tt
XRhold vdd gate_p vss rppd w=0.5u l=60u b=9                            ; about 300 kOhm, see note below
XMN1 gate_p nbias vss vss sg13_lv_nmos w=8u l=2u ng=2                  ; long-channel mirror, low offset
XMN2 nbias nbias vss vss sg13_lv_nmos w=8u l=2u ng=2                   ; bias diode watched by the start-up

* Note: XRhold holds gate_p at vdd while the core is off. Without it the NMOS leakage
* of MN1 beats the PMOS diode at low supply and the core starts by itself, which would
* hide a missing start-up device. It takes about 5% of the MP1 branch at tt.

* Tail reference diode
XMN3 pbias nbias vss vss sg13_lv_nmos w=8u l=2u ng=2                   ; copies the core current 1:1
XMP3 pbias pbias vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4                ; tail type at the tail density, 2 uA/um, main tail is 56x

* Input common-mode divider
XRtop vdd vcm vss rppd w=1u l=361u                                     ; 0.79 of VDD, about 10 uA
XRbot vcm vss vss rppd w=1u l=96u                                      ; 0.21 of VDD
XCvcm1 vcm vss cap_cmim w=30u l=30u                                    ; decoupling
XCvcm2 vcm vss cap_cmim w=30u l=30u                                    ; decoupling

* Start-up
XMSpull sense vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1               ; weak pull-up, 1.0 to 2.7 uA over the corners (oppoint)
XMSsense sense nbias vss vss sg13_lv_nmos w=2u l=2u ng=1               ; release sensor, same type and L as MN2
XMSkick gate_p sense vss vss sg13_lv_nmos w=1u l=0.5u ng=1             ; pulls the PMOS gates down while off

.ends cgm_bias
