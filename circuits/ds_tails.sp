* ds_tails
.subckt ds_tails tail_main tail_aux aux0 aux1 aux2 pbias vdd vss

* main tail
XTM tail_main pbias vdd vdd sg13_lv_pmos w=1350u l=0.5u ng=108  ; 2.65 mA at 2.0 uA/um, vdsat below the 0.22 V left at ss_hot

* bit drivers, aux high pulls the switch gate low
XI0P en0 aux0 vdd vdd sg13_lv_pmos w=1u l=0.13u               ; static code input, minimum size
XI0N en0 aux0 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; P/N 2 for a mid-rail trip point
XI1P en1 aux1 vdd vdd sg13_lv_pmos w=1u l=0.13u               ; static code input, minimum size
XI1N en1 aux1 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; P/N 2 for a mid-rail trip point
XI2P en2 aux2 vdd vdd sg13_lv_pmos w=1u l=0.13u               ; static code input, minimum size
XI2N en2 aux2 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; P/N 2 for a mid-rail trip point

* bit 0, one unit
XU0A d0 pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1  ; DAC unit, 20 uA at tt, fine enough that the cold optimum near 45 uA falls between codes
XS0A tail_aux en0 d0 vdd sg13_lv_pmos w=4u l=0.13u  ; switch, a few mV drop

* bit 1, two units
XU1A d1 pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1          ; same unit as XU0A, separate for matching
XU1B d1 pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1          ; same unit as XU0A, separate for matching
XS1A tail_aux en1 d1 vdd sg13_lv_pmos w=4u l=0.13u            ; same switch as XS0A, one per unit
XS1B tail_aux en1 d1 vdd sg13_lv_pmos w=4u l=0.13u            ; same switch as XS0A, one per unit

* bit 2, four units
XU2A d2 pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1          ; same unit as XU0A, separate for matching
XU2B d2 pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1          ; same unit as XU0A, separate for matching
XU2C d2 pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1          ; same unit as XU0A, separate for matching
XU2D d2 pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1          ; same unit as XU0A, separate for matching
XS2A tail_aux en2 d2 vdd sg13_lv_pmos w=4u l=0.13u            ; same switch as XS0A, one per unit
XS2B tail_aux en2 d2 vdd sg13_lv_pmos w=4u l=0.13u            ; same switch as XS0A, one per unit
XS2C tail_aux en2 d2 vdd sg13_lv_pmos w=4u l=0.13u            ; same switch as XS0A, one per unit
XS2D tail_aux en2 d2 vdd sg13_lv_pmos w=4u l=0.13u            ; same switch as XS0A, one per unit

* wire estimates
CWTM tail_main vss 10f
CWTA tail_aux vss 10f
.ends ds_tails
