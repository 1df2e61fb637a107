* ds_tails
.subckt ds_tails tail_main tail_aux aux0 aux1 aux2 pbias vdd vss

* main tail
XTM tail_main pbias vdd vdd sg13_lv_pmos w=900u l=0.5u ng=75  ; 1.8 mA at 2.0 uA/um, vdsat below the 0.22 V left at ss_hot

* bit drivers, aux high pulls the switch gate low
XI0P en0 aux0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI0N en0 aux0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1P en1 aux1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI1N en1 aux1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI2P en2 aux2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2N en2 aux2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* bit 0, one unit
XU0A d0 pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2  ; DAC unit, 40 uA at tt so that code 4 is near the tt optimum
XS0A tail_aux en0 d0 vdd sg13_lv_pmos w=4u l=0.13u  ; switch, a few mV drop

* bit 1, two units
XU1A d1 pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XU1B d1 pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XS1A tail_aux en1 d1 vdd sg13_lv_pmos w=4u l=0.13u
XS1B tail_aux en1 d1 vdd sg13_lv_pmos w=4u l=0.13u

* bit 2, four units
XU2A d2 pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XU2B d2 pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XU2C d2 pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XU2D d2 pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XS2A tail_aux en2 d2 vdd sg13_lv_pmos w=4u l=0.13u
XS2B tail_aux en2 d2 vdd sg13_lv_pmos w=4u l=0.13u
XS2C tail_aux en2 d2 vdd sg13_lv_pmos w=4u l=0.13u
XS2D tail_aux en2 d2 vdd sg13_lv_pmos w=4u l=0.13u

* wire estimates
CWTM tail_main vss 10f
CWTA tail_aux vss 10f
.ends ds_tails
