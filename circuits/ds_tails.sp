* ds_tails
.subckt ds_tails tail_main tail_aux aux0 aux1 aux2 pbias vdd vss

* main tail
XTM tail_main pbias vdd vdd sg13_lv_pmos w=1350u l=0.5u ng=108  ; 2.65 mA at 2.0 uA/um, vdsat below the 0.2 V left at ss_hot

* bit drivers, aux high pulls the switch gate low
XI0P en0 aux0 vdd vdd sg13_lv_pmos w=1u l=0.13u               ; static code input, minimum size
XI0N en0 aux0 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; P/N 2 for a mid-rail trip point
XI1P en1 aux1 vdd vdd sg13_lv_pmos w=1u l=0.13u               ; static code input, minimum size
XI1N en1 aux1 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; P/N 2 for a mid-rail trip point
XI2P en2 aux2 vdd vdd sg13_lv_pmos w=1u l=0.13u               ; static code input, minimum size
XI2N en2 aux2 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; P/N 2 for a mid-rail trip point

* base enable, low for every code but 000
XB0P nor_a aux0 vdd vdd sg13_lv_pmos w=3u l=0.13u             ; three in series, 3x the inverter PMOS
XB1P nor_b aux1 nor_a vdd sg13_lv_pmos w=3u l=0.13u           ; three in series, 3x the inverter PMOS
XB2P enb aux2 nor_b vdd sg13_lv_pmos w=3u l=0.13u             ; three in series, 3x the inverter PMOS
XB0N enb aux0 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; as the inverter NMOS
XB1N enb aux1 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; as the inverter NMOS
XB2N enb aux2 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; as the inverter NMOS

* base, two units
XUBA db pbias vdd vdd sg13_lv_pmos w=6.5u l=0.5u ng=1         ; DAC unit, 0.48% of the main tail at the tail density
XUBB db pbias vdd vdd sg13_lv_pmos w=6.5u l=0.5u ng=1         ; same unit, separate for matching
XSBA tail_aux enb db vdd sg13_lv_pmos w=4u l=0.13u            ; switch, 18 to 36 mV drop over the corners at code 4 (oppoint)
XSBB tail_aux enb db vdd sg13_lv_pmos w=4u l=0.13u            ; same switch, one per unit

* bit 0, one unit
XU0A d0 pbias vdd vdd sg13_lv_pmos w=6.5u l=0.5u ng=1         ; same unit
XS0A tail_aux en0 d0 vdd sg13_lv_pmos w=4u l=0.13u            ; same switch

* bit 1, two units
XU1A d1 pbias vdd vdd sg13_lv_pmos w=6.5u l=0.5u ng=1         ; same unit
XU1B d1 pbias vdd vdd sg13_lv_pmos w=6.5u l=0.5u ng=1         ; same unit
XS1A tail_aux en1 d1 vdd sg13_lv_pmos w=4u l=0.13u            ; same switch
XS1B tail_aux en1 d1 vdd sg13_lv_pmos w=4u l=0.13u            ; same switch

* bit 2, four units
XU2A d2 pbias vdd vdd sg13_lv_pmos w=6.5u l=0.5u ng=1         ; same unit
XU2B d2 pbias vdd vdd sg13_lv_pmos w=6.5u l=0.5u ng=1         ; same unit
XU2C d2 pbias vdd vdd sg13_lv_pmos w=6.5u l=0.5u ng=1         ; same unit
XU2D d2 pbias vdd vdd sg13_lv_pmos w=6.5u l=0.5u ng=1         ; same unit
XS2A tail_aux en2 d2 vdd sg13_lv_pmos w=4u l=0.13u            ; same switch
XS2B tail_aux en2 d2 vdd sg13_lv_pmos w=4u l=0.13u            ; same switch
XS2C tail_aux en2 d2 vdd sg13_lv_pmos w=4u l=0.13u            ; same switch
XS2D tail_aux en2 d2 vdd sg13_lv_pmos w=4u l=0.13u            ; same switch
.ends ds_tails
