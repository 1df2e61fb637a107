* ds_pairs
.subckt ds_pairs in_p in_n out_p out_n tail_main tail_aux vdd

* The gate resistances assume 7 ohm/sq silicided poly, each finger contacted at the strap end only.

* main pair
XMP out_n in_p tail_main vdd sg13_lv_pmos w=780u l=0.65u ng=60  ; 507 um^2 against flicker, first cut's W/L per mA at 1.33 mA, gate 0.78 ohm (13 um fingers)
XMN out_p in_n tail_main vdd sg13_lv_pmos w=780u l=0.65u ng=60  ; matched to XMP, gate 0.78 ohm

* auxiliary pair, cross-coupled so that its signal current subtracts
XAP out_p in_p tail_aux vdd sg13_lv_pmos w=300u l=0.13u ng=24  ; short and wide to stay near weak inversion up to code 7 (118 uA at tt), gate 9.3 ohm (12.5 um fingers)
XAN out_n in_n tail_aux vdd sg13_lv_pmos w=300u l=0.13u ng=24  ; matched to XAP, gate 9.3 ohm
.ends ds_pairs
