* ds_pairs
.subckt ds_pairs in_p in_n out_p out_n tail_main tail_aux vdd

* main pair
XMP out_n in_p tail_main vdd sg13_lv_pmos w=780u l=0.65u ng=78  ; 507 um^2 against flicker, first cut's W/L per mA at 1.33 mA
XMN out_p in_n tail_main vdd sg13_lv_pmos w=780u l=0.65u ng=78  ; matched to XMP

* auxiliary pair, cross-coupled so that its signal current subtracts
XAP out_p in_p tail_aux vdd sg13_lv_pmos w=175u l=0.3u ng=14  ; IC 0.2 to 0.3 at 80 uA, its a3 peaks near code 4 and matches the main pair's there
XAN out_n in_n tail_aux vdd sg13_lv_pmos w=175u l=0.3u ng=14  ; matched to XAP

* wire estimates
CWOP out_p vdd 20f
CWON out_n vdd 20f
CWTM tail_main vdd 10f
CWTA tail_aux vdd 10f
.ends ds_pairs
