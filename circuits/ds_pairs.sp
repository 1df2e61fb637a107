* ds_pairs
.subckt ds_pairs in_p in_n out_p out_n tail_main tail_aux vdd

* main pair
XMP out_n in_p tail_main vdd sg13_lv_pmos w=780u l=0.65u ng=78  ; 507 um^2 against flicker, first cut's W/L per mA at 1.33 mA
XMN out_p in_n tail_main vdd sg13_lv_pmos w=780u l=0.65u ng=78  ; matched to XMP

* auxiliary pair, cross-coupled so that its signal current subtracts
XAP out_p in_p tail_aux vdd sg13_lv_pmos w=300u l=0.13u ng=30  ; short and wide to stay near weak inversion up to code 7 (118 uA at tt)
XAN out_n in_n tail_aux vdd sg13_lv_pmos w=300u l=0.13u ng=30  ; matched to XAP
.ends ds_pairs
