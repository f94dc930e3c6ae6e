.subckt dac7 ref_lo ref_hi iout m6 m5 m4 m3 m2 m1 m0 l3 l2 l1 l0 vcc gnd pdn

* REF_LO DIODE, 14 UNITS
xmdl1 ref_lo ref_lo sdl1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; W/L 4 puts the pin 1.07 V below vcc at slow_cold, 1.32 V at 2x current
xrdl1 vcc sdl1 gnd rppd w=0.5u l=160u   ; about 83 kohm, 0.12 V at 1.43 uA, 3.9 VT at 85 C
xmdl2 ref_lo ref_lo sdl2 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdl2 vcc sdl2 gnd rppd w=0.5u l=160u
xmdl3 ref_lo ref_lo sdl3 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdl3 vcc sdl3 gnd rppd w=0.5u l=160u
xmdl4 ref_lo ref_lo sdl4 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdl4 vcc sdl4 gnd rppd w=0.5u l=160u
xmdl5 ref_lo ref_lo sdl5 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdl5 vcc sdl5 gnd rppd w=0.5u l=160u
xmdl6 ref_lo ref_lo sdl6 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdl6 vcc sdl6 gnd rppd w=0.5u l=160u
xmdl7 ref_lo ref_lo sdl7 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdl7 vcc sdl7 gnd rppd w=0.5u l=160u
xmdl8 ref_lo ref_lo sdl8 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdl8 vcc sdl8 gnd rppd w=0.5u l=160u
xmdl9 ref_lo ref_lo sdl9 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdl9 vcc sdl9 gnd rppd w=0.5u l=160u
xmdl10 ref_lo ref_lo sdl10 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdl10 vcc sdl10 gnd rppd w=0.5u l=160u
xmdl11 ref_lo ref_lo sdl11 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdl11 vcc sdl11 gnd rppd w=0.5u l=160u
xmdl12 ref_lo ref_lo sdl12 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdl12 vcc sdl12 gnd rppd w=0.5u l=160u
xmdl13 ref_lo ref_lo sdl13 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdl13 vcc sdl13 gnd rppd w=0.5u l=160u
xmdl14 ref_lo ref_lo sdl14 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdl14 vcc sdl14 gnd rppd w=0.5u l=160u

* REF_HI DIODE, 141 UNITS
xmdh1 ref_hi ref_hi sdh1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdl1, so one unit carries ref_hi/141, one LSB
xrdh1 vcc sdh1 gnd rppd w=0.5u l=160u   ; same as xrdl1
xmdh2 ref_hi ref_hi sdh2 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh2 vcc sdh2 gnd rppd w=0.5u l=160u
xmdh3 ref_hi ref_hi sdh3 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh3 vcc sdh3 gnd rppd w=0.5u l=160u
xmdh4 ref_hi ref_hi sdh4 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh4 vcc sdh4 gnd rppd w=0.5u l=160u
xmdh5 ref_hi ref_hi sdh5 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh5 vcc sdh5 gnd rppd w=0.5u l=160u
xmdh6 ref_hi ref_hi sdh6 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh6 vcc sdh6 gnd rppd w=0.5u l=160u
xmdh7 ref_hi ref_hi sdh7 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh7 vcc sdh7 gnd rppd w=0.5u l=160u
xmdh8 ref_hi ref_hi sdh8 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh8 vcc sdh8 gnd rppd w=0.5u l=160u
xmdh9 ref_hi ref_hi sdh9 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh9 vcc sdh9 gnd rppd w=0.5u l=160u
xmdh10 ref_hi ref_hi sdh10 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh10 vcc sdh10 gnd rppd w=0.5u l=160u
xmdh11 ref_hi ref_hi sdh11 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh11 vcc sdh11 gnd rppd w=0.5u l=160u
xmdh12 ref_hi ref_hi sdh12 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh12 vcc sdh12 gnd rppd w=0.5u l=160u
xmdh13 ref_hi ref_hi sdh13 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh13 vcc sdh13 gnd rppd w=0.5u l=160u
xmdh14 ref_hi ref_hi sdh14 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh14 vcc sdh14 gnd rppd w=0.5u l=160u
xmdh15 ref_hi ref_hi sdh15 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh15 vcc sdh15 gnd rppd w=0.5u l=160u
xmdh16 ref_hi ref_hi sdh16 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh16 vcc sdh16 gnd rppd w=0.5u l=160u
xmdh17 ref_hi ref_hi sdh17 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh17 vcc sdh17 gnd rppd w=0.5u l=160u
xmdh18 ref_hi ref_hi sdh18 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh18 vcc sdh18 gnd rppd w=0.5u l=160u
xmdh19 ref_hi ref_hi sdh19 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh19 vcc sdh19 gnd rppd w=0.5u l=160u
xmdh20 ref_hi ref_hi sdh20 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh20 vcc sdh20 gnd rppd w=0.5u l=160u
xmdh21 ref_hi ref_hi sdh21 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh21 vcc sdh21 gnd rppd w=0.5u l=160u
xmdh22 ref_hi ref_hi sdh22 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh22 vcc sdh22 gnd rppd w=0.5u l=160u
xmdh23 ref_hi ref_hi sdh23 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh23 vcc sdh23 gnd rppd w=0.5u l=160u
xmdh24 ref_hi ref_hi sdh24 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh24 vcc sdh24 gnd rppd w=0.5u l=160u
xmdh25 ref_hi ref_hi sdh25 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh25 vcc sdh25 gnd rppd w=0.5u l=160u
xmdh26 ref_hi ref_hi sdh26 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh26 vcc sdh26 gnd rppd w=0.5u l=160u
xmdh27 ref_hi ref_hi sdh27 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh27 vcc sdh27 gnd rppd w=0.5u l=160u
xmdh28 ref_hi ref_hi sdh28 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh28 vcc sdh28 gnd rppd w=0.5u l=160u
xmdh29 ref_hi ref_hi sdh29 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh29 vcc sdh29 gnd rppd w=0.5u l=160u
xmdh30 ref_hi ref_hi sdh30 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh30 vcc sdh30 gnd rppd w=0.5u l=160u
xmdh31 ref_hi ref_hi sdh31 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh31 vcc sdh31 gnd rppd w=0.5u l=160u
xmdh32 ref_hi ref_hi sdh32 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh32 vcc sdh32 gnd rppd w=0.5u l=160u
xmdh33 ref_hi ref_hi sdh33 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh33 vcc sdh33 gnd rppd w=0.5u l=160u
xmdh34 ref_hi ref_hi sdh34 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh34 vcc sdh34 gnd rppd w=0.5u l=160u
xmdh35 ref_hi ref_hi sdh35 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh35 vcc sdh35 gnd rppd w=0.5u l=160u
xmdh36 ref_hi ref_hi sdh36 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh36 vcc sdh36 gnd rppd w=0.5u l=160u
xmdh37 ref_hi ref_hi sdh37 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh37 vcc sdh37 gnd rppd w=0.5u l=160u
xmdh38 ref_hi ref_hi sdh38 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh38 vcc sdh38 gnd rppd w=0.5u l=160u
xmdh39 ref_hi ref_hi sdh39 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh39 vcc sdh39 gnd rppd w=0.5u l=160u
xmdh40 ref_hi ref_hi sdh40 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh40 vcc sdh40 gnd rppd w=0.5u l=160u
xmdh41 ref_hi ref_hi sdh41 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh41 vcc sdh41 gnd rppd w=0.5u l=160u
xmdh42 ref_hi ref_hi sdh42 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh42 vcc sdh42 gnd rppd w=0.5u l=160u
xmdh43 ref_hi ref_hi sdh43 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh43 vcc sdh43 gnd rppd w=0.5u l=160u
xmdh44 ref_hi ref_hi sdh44 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh44 vcc sdh44 gnd rppd w=0.5u l=160u
xmdh45 ref_hi ref_hi sdh45 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh45 vcc sdh45 gnd rppd w=0.5u l=160u
xmdh46 ref_hi ref_hi sdh46 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh46 vcc sdh46 gnd rppd w=0.5u l=160u
xmdh47 ref_hi ref_hi sdh47 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh47 vcc sdh47 gnd rppd w=0.5u l=160u
xmdh48 ref_hi ref_hi sdh48 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh48 vcc sdh48 gnd rppd w=0.5u l=160u
xmdh49 ref_hi ref_hi sdh49 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh49 vcc sdh49 gnd rppd w=0.5u l=160u
xmdh50 ref_hi ref_hi sdh50 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh50 vcc sdh50 gnd rppd w=0.5u l=160u
xmdh51 ref_hi ref_hi sdh51 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh51 vcc sdh51 gnd rppd w=0.5u l=160u
xmdh52 ref_hi ref_hi sdh52 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh52 vcc sdh52 gnd rppd w=0.5u l=160u
xmdh53 ref_hi ref_hi sdh53 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh53 vcc sdh53 gnd rppd w=0.5u l=160u
xmdh54 ref_hi ref_hi sdh54 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh54 vcc sdh54 gnd rppd w=0.5u l=160u
xmdh55 ref_hi ref_hi sdh55 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh55 vcc sdh55 gnd rppd w=0.5u l=160u
xmdh56 ref_hi ref_hi sdh56 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh56 vcc sdh56 gnd rppd w=0.5u l=160u
xmdh57 ref_hi ref_hi sdh57 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh57 vcc sdh57 gnd rppd w=0.5u l=160u
xmdh58 ref_hi ref_hi sdh58 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh58 vcc sdh58 gnd rppd w=0.5u l=160u
xmdh59 ref_hi ref_hi sdh59 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh59 vcc sdh59 gnd rppd w=0.5u l=160u
xmdh60 ref_hi ref_hi sdh60 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh60 vcc sdh60 gnd rppd w=0.5u l=160u
xmdh61 ref_hi ref_hi sdh61 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh61 vcc sdh61 gnd rppd w=0.5u l=160u
xmdh62 ref_hi ref_hi sdh62 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh62 vcc sdh62 gnd rppd w=0.5u l=160u
xmdh63 ref_hi ref_hi sdh63 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh63 vcc sdh63 gnd rppd w=0.5u l=160u
xmdh64 ref_hi ref_hi sdh64 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh64 vcc sdh64 gnd rppd w=0.5u l=160u
xmdh65 ref_hi ref_hi sdh65 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh65 vcc sdh65 gnd rppd w=0.5u l=160u
xmdh66 ref_hi ref_hi sdh66 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh66 vcc sdh66 gnd rppd w=0.5u l=160u
xmdh67 ref_hi ref_hi sdh67 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh67 vcc sdh67 gnd rppd w=0.5u l=160u
xmdh68 ref_hi ref_hi sdh68 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh68 vcc sdh68 gnd rppd w=0.5u l=160u
xmdh69 ref_hi ref_hi sdh69 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh69 vcc sdh69 gnd rppd w=0.5u l=160u
xmdh70 ref_hi ref_hi sdh70 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh70 vcc sdh70 gnd rppd w=0.5u l=160u
xmdh71 ref_hi ref_hi sdh71 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh71 vcc sdh71 gnd rppd w=0.5u l=160u
xmdh72 ref_hi ref_hi sdh72 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh72 vcc sdh72 gnd rppd w=0.5u l=160u
xmdh73 ref_hi ref_hi sdh73 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh73 vcc sdh73 gnd rppd w=0.5u l=160u
xmdh74 ref_hi ref_hi sdh74 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh74 vcc sdh74 gnd rppd w=0.5u l=160u
xmdh75 ref_hi ref_hi sdh75 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh75 vcc sdh75 gnd rppd w=0.5u l=160u
xmdh76 ref_hi ref_hi sdh76 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh76 vcc sdh76 gnd rppd w=0.5u l=160u
xmdh77 ref_hi ref_hi sdh77 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh77 vcc sdh77 gnd rppd w=0.5u l=160u
xmdh78 ref_hi ref_hi sdh78 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh78 vcc sdh78 gnd rppd w=0.5u l=160u
xmdh79 ref_hi ref_hi sdh79 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh79 vcc sdh79 gnd rppd w=0.5u l=160u
xmdh80 ref_hi ref_hi sdh80 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh80 vcc sdh80 gnd rppd w=0.5u l=160u
xmdh81 ref_hi ref_hi sdh81 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh81 vcc sdh81 gnd rppd w=0.5u l=160u
xmdh82 ref_hi ref_hi sdh82 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh82 vcc sdh82 gnd rppd w=0.5u l=160u
xmdh83 ref_hi ref_hi sdh83 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh83 vcc sdh83 gnd rppd w=0.5u l=160u
xmdh84 ref_hi ref_hi sdh84 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh84 vcc sdh84 gnd rppd w=0.5u l=160u
xmdh85 ref_hi ref_hi sdh85 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh85 vcc sdh85 gnd rppd w=0.5u l=160u
xmdh86 ref_hi ref_hi sdh86 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh86 vcc sdh86 gnd rppd w=0.5u l=160u
xmdh87 ref_hi ref_hi sdh87 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh87 vcc sdh87 gnd rppd w=0.5u l=160u
xmdh88 ref_hi ref_hi sdh88 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh88 vcc sdh88 gnd rppd w=0.5u l=160u
xmdh89 ref_hi ref_hi sdh89 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh89 vcc sdh89 gnd rppd w=0.5u l=160u
xmdh90 ref_hi ref_hi sdh90 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh90 vcc sdh90 gnd rppd w=0.5u l=160u
xmdh91 ref_hi ref_hi sdh91 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh91 vcc sdh91 gnd rppd w=0.5u l=160u
xmdh92 ref_hi ref_hi sdh92 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh92 vcc sdh92 gnd rppd w=0.5u l=160u
xmdh93 ref_hi ref_hi sdh93 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh93 vcc sdh93 gnd rppd w=0.5u l=160u
xmdh94 ref_hi ref_hi sdh94 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh94 vcc sdh94 gnd rppd w=0.5u l=160u
xmdh95 ref_hi ref_hi sdh95 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh95 vcc sdh95 gnd rppd w=0.5u l=160u
xmdh96 ref_hi ref_hi sdh96 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh96 vcc sdh96 gnd rppd w=0.5u l=160u
xmdh97 ref_hi ref_hi sdh97 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh97 vcc sdh97 gnd rppd w=0.5u l=160u
xmdh98 ref_hi ref_hi sdh98 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh98 vcc sdh98 gnd rppd w=0.5u l=160u
xmdh99 ref_hi ref_hi sdh99 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh99 vcc sdh99 gnd rppd w=0.5u l=160u
xmdh100 ref_hi ref_hi sdh100 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh100 vcc sdh100 gnd rppd w=0.5u l=160u
xmdh101 ref_hi ref_hi sdh101 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh101 vcc sdh101 gnd rppd w=0.5u l=160u
xmdh102 ref_hi ref_hi sdh102 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh102 vcc sdh102 gnd rppd w=0.5u l=160u
xmdh103 ref_hi ref_hi sdh103 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh103 vcc sdh103 gnd rppd w=0.5u l=160u
xmdh104 ref_hi ref_hi sdh104 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh104 vcc sdh104 gnd rppd w=0.5u l=160u
xmdh105 ref_hi ref_hi sdh105 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh105 vcc sdh105 gnd rppd w=0.5u l=160u
xmdh106 ref_hi ref_hi sdh106 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh106 vcc sdh106 gnd rppd w=0.5u l=160u
xmdh107 ref_hi ref_hi sdh107 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh107 vcc sdh107 gnd rppd w=0.5u l=160u
xmdh108 ref_hi ref_hi sdh108 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh108 vcc sdh108 gnd rppd w=0.5u l=160u
xmdh109 ref_hi ref_hi sdh109 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh109 vcc sdh109 gnd rppd w=0.5u l=160u
xmdh110 ref_hi ref_hi sdh110 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh110 vcc sdh110 gnd rppd w=0.5u l=160u
xmdh111 ref_hi ref_hi sdh111 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh111 vcc sdh111 gnd rppd w=0.5u l=160u
xmdh112 ref_hi ref_hi sdh112 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh112 vcc sdh112 gnd rppd w=0.5u l=160u
xmdh113 ref_hi ref_hi sdh113 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh113 vcc sdh113 gnd rppd w=0.5u l=160u
xmdh114 ref_hi ref_hi sdh114 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh114 vcc sdh114 gnd rppd w=0.5u l=160u
xmdh115 ref_hi ref_hi sdh115 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh115 vcc sdh115 gnd rppd w=0.5u l=160u
xmdh116 ref_hi ref_hi sdh116 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh116 vcc sdh116 gnd rppd w=0.5u l=160u
xmdh117 ref_hi ref_hi sdh117 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh117 vcc sdh117 gnd rppd w=0.5u l=160u
xmdh118 ref_hi ref_hi sdh118 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh118 vcc sdh118 gnd rppd w=0.5u l=160u
xmdh119 ref_hi ref_hi sdh119 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh119 vcc sdh119 gnd rppd w=0.5u l=160u
xmdh120 ref_hi ref_hi sdh120 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh120 vcc sdh120 gnd rppd w=0.5u l=160u
xmdh121 ref_hi ref_hi sdh121 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh121 vcc sdh121 gnd rppd w=0.5u l=160u
xmdh122 ref_hi ref_hi sdh122 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh122 vcc sdh122 gnd rppd w=0.5u l=160u
xmdh123 ref_hi ref_hi sdh123 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh123 vcc sdh123 gnd rppd w=0.5u l=160u
xmdh124 ref_hi ref_hi sdh124 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh124 vcc sdh124 gnd rppd w=0.5u l=160u
xmdh125 ref_hi ref_hi sdh125 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh125 vcc sdh125 gnd rppd w=0.5u l=160u
xmdh126 ref_hi ref_hi sdh126 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh126 vcc sdh126 gnd rppd w=0.5u l=160u
xmdh127 ref_hi ref_hi sdh127 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh127 vcc sdh127 gnd rppd w=0.5u l=160u
xmdh128 ref_hi ref_hi sdh128 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh128 vcc sdh128 gnd rppd w=0.5u l=160u
xmdh129 ref_hi ref_hi sdh129 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh129 vcc sdh129 gnd rppd w=0.5u l=160u
xmdh130 ref_hi ref_hi sdh130 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh130 vcc sdh130 gnd rppd w=0.5u l=160u
xmdh131 ref_hi ref_hi sdh131 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh131 vcc sdh131 gnd rppd w=0.5u l=160u
xmdh132 ref_hi ref_hi sdh132 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh132 vcc sdh132 gnd rppd w=0.5u l=160u
xmdh133 ref_hi ref_hi sdh133 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh133 vcc sdh133 gnd rppd w=0.5u l=160u
xmdh134 ref_hi ref_hi sdh134 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh134 vcc sdh134 gnd rppd w=0.5u l=160u
xmdh135 ref_hi ref_hi sdh135 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh135 vcc sdh135 gnd rppd w=0.5u l=160u
xmdh136 ref_hi ref_hi sdh136 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh136 vcc sdh136 gnd rppd w=0.5u l=160u
xmdh137 ref_hi ref_hi sdh137 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh137 vcc sdh137 gnd rppd w=0.5u l=160u
xmdh138 ref_hi ref_hi sdh138 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh138 vcc sdh138 gnd rppd w=0.5u l=160u
xmdh139 ref_hi ref_hi sdh139 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh139 vcc sdh139 gnd rppd w=0.5u l=160u
xmdh140 ref_hi ref_hi sdh140 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh140 vcc sdh140 gnd rppd w=0.5u l=160u
xmdh141 ref_hi ref_hi sdh141 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdh141 vcc sdh141 gnd rppd w=0.5u l=160u

* OFFSET, 14 UNITS ON REF_LO
xmol1 iout ref_lo sol1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdl1, 14 of them copy ref_lo into iout
xrol1 vcc sol1 gnd rppd w=0.5u l=160u   ; same as xrdl1
xmol2 iout ref_lo sol2 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrol2 vcc sol2 gnd rppd w=0.5u l=160u
xmol3 iout ref_lo sol3 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrol3 vcc sol3 gnd rppd w=0.5u l=160u
xmol4 iout ref_lo sol4 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrol4 vcc sol4 gnd rppd w=0.5u l=160u
xmol5 iout ref_lo sol5 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrol5 vcc sol5 gnd rppd w=0.5u l=160u
xmol6 iout ref_lo sol6 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrol6 vcc sol6 gnd rppd w=0.5u l=160u
xmol7 iout ref_lo sol7 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrol7 vcc sol7 gnd rppd w=0.5u l=160u
xmol8 iout ref_lo sol8 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrol8 vcc sol8 gnd rppd w=0.5u l=160u
xmol9 iout ref_lo sol9 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrol9 vcc sol9 gnd rppd w=0.5u l=160u
xmol10 iout ref_lo sol10 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrol10 vcc sol10 gnd rppd w=0.5u l=160u
xmol11 iout ref_lo sol11 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrol11 vcc sol11 gnd rppd w=0.5u l=160u
xmol12 iout ref_lo sol12 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrol12 vcc sol12 gnd rppd w=0.5u l=160u
xmol13 iout ref_lo sol13 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrol13 vcc sol13 gnd rppd w=0.5u l=160u
xmol14 iout ref_lo sol14 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrol14 vcc sol14 gnd rppd w=0.5u l=160u

* CODE UNITS ON REF_HI
* m0, 16 units
xmm0u1 iout gm0 sm0u1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdh1
xrm0u1 vcc sm0u1 gnd rppd w=0.5u l=160u   ; same as xrdl1
xmm0u2 iout gm0 sm0u2 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u2 vcc sm0u2 gnd rppd w=0.5u l=160u
xmm0u3 iout gm0 sm0u3 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u3 vcc sm0u3 gnd rppd w=0.5u l=160u
xmm0u4 iout gm0 sm0u4 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u4 vcc sm0u4 gnd rppd w=0.5u l=160u
xmm0u5 iout gm0 sm0u5 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u5 vcc sm0u5 gnd rppd w=0.5u l=160u
xmm0u6 iout gm0 sm0u6 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u6 vcc sm0u6 gnd rppd w=0.5u l=160u
xmm0u7 iout gm0 sm0u7 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u7 vcc sm0u7 gnd rppd w=0.5u l=160u
xmm0u8 iout gm0 sm0u8 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u8 vcc sm0u8 gnd rppd w=0.5u l=160u
xmm0u9 iout gm0 sm0u9 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u9 vcc sm0u9 gnd rppd w=0.5u l=160u
xmm0u10 iout gm0 sm0u10 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u10 vcc sm0u10 gnd rppd w=0.5u l=160u
xmm0u11 iout gm0 sm0u11 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u11 vcc sm0u11 gnd rppd w=0.5u l=160u
xmm0u12 iout gm0 sm0u12 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u12 vcc sm0u12 gnd rppd w=0.5u l=160u
xmm0u13 iout gm0 sm0u13 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u13 vcc sm0u13 gnd rppd w=0.5u l=160u
xmm0u14 iout gm0 sm0u14 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u14 vcc sm0u14 gnd rppd w=0.5u l=160u
xmm0u15 iout gm0 sm0u15 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u15 vcc sm0u15 gnd rppd w=0.5u l=160u
xmm0u16 iout gm0 sm0u16 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm0u16 vcc sm0u16 gnd rppd w=0.5u l=160u
* m1, 16 units
xmm1u1 iout gm1 sm1u1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdh1
xrm1u1 vcc sm1u1 gnd rppd w=0.5u l=160u   ; same as xrdl1
xmm1u2 iout gm1 sm1u2 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u2 vcc sm1u2 gnd rppd w=0.5u l=160u
xmm1u3 iout gm1 sm1u3 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u3 vcc sm1u3 gnd rppd w=0.5u l=160u
xmm1u4 iout gm1 sm1u4 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u4 vcc sm1u4 gnd rppd w=0.5u l=160u
xmm1u5 iout gm1 sm1u5 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u5 vcc sm1u5 gnd rppd w=0.5u l=160u
xmm1u6 iout gm1 sm1u6 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u6 vcc sm1u6 gnd rppd w=0.5u l=160u
xmm1u7 iout gm1 sm1u7 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u7 vcc sm1u7 gnd rppd w=0.5u l=160u
xmm1u8 iout gm1 sm1u8 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u8 vcc sm1u8 gnd rppd w=0.5u l=160u
xmm1u9 iout gm1 sm1u9 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u9 vcc sm1u9 gnd rppd w=0.5u l=160u
xmm1u10 iout gm1 sm1u10 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u10 vcc sm1u10 gnd rppd w=0.5u l=160u
xmm1u11 iout gm1 sm1u11 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u11 vcc sm1u11 gnd rppd w=0.5u l=160u
xmm1u12 iout gm1 sm1u12 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u12 vcc sm1u12 gnd rppd w=0.5u l=160u
xmm1u13 iout gm1 sm1u13 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u13 vcc sm1u13 gnd rppd w=0.5u l=160u
xmm1u14 iout gm1 sm1u14 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u14 vcc sm1u14 gnd rppd w=0.5u l=160u
xmm1u15 iout gm1 sm1u15 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u15 vcc sm1u15 gnd rppd w=0.5u l=160u
xmm1u16 iout gm1 sm1u16 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm1u16 vcc sm1u16 gnd rppd w=0.5u l=160u
* m2, 16 units
xmm2u1 iout gm2 sm2u1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdh1
xrm2u1 vcc sm2u1 gnd rppd w=0.5u l=160u   ; same as xrdl1
xmm2u2 iout gm2 sm2u2 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u2 vcc sm2u2 gnd rppd w=0.5u l=160u
xmm2u3 iout gm2 sm2u3 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u3 vcc sm2u3 gnd rppd w=0.5u l=160u
xmm2u4 iout gm2 sm2u4 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u4 vcc sm2u4 gnd rppd w=0.5u l=160u
xmm2u5 iout gm2 sm2u5 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u5 vcc sm2u5 gnd rppd w=0.5u l=160u
xmm2u6 iout gm2 sm2u6 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u6 vcc sm2u6 gnd rppd w=0.5u l=160u
xmm2u7 iout gm2 sm2u7 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u7 vcc sm2u7 gnd rppd w=0.5u l=160u
xmm2u8 iout gm2 sm2u8 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u8 vcc sm2u8 gnd rppd w=0.5u l=160u
xmm2u9 iout gm2 sm2u9 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u9 vcc sm2u9 gnd rppd w=0.5u l=160u
xmm2u10 iout gm2 sm2u10 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u10 vcc sm2u10 gnd rppd w=0.5u l=160u
xmm2u11 iout gm2 sm2u11 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u11 vcc sm2u11 gnd rppd w=0.5u l=160u
xmm2u12 iout gm2 sm2u12 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u12 vcc sm2u12 gnd rppd w=0.5u l=160u
xmm2u13 iout gm2 sm2u13 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u13 vcc sm2u13 gnd rppd w=0.5u l=160u
xmm2u14 iout gm2 sm2u14 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u14 vcc sm2u14 gnd rppd w=0.5u l=160u
xmm2u15 iout gm2 sm2u15 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u15 vcc sm2u15 gnd rppd w=0.5u l=160u
xmm2u16 iout gm2 sm2u16 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm2u16 vcc sm2u16 gnd rppd w=0.5u l=160u
* m3, 16 units
xmm3u1 iout gm3 sm3u1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdh1
xrm3u1 vcc sm3u1 gnd rppd w=0.5u l=160u   ; same as xrdl1
xmm3u2 iout gm3 sm3u2 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u2 vcc sm3u2 gnd rppd w=0.5u l=160u
xmm3u3 iout gm3 sm3u3 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u3 vcc sm3u3 gnd rppd w=0.5u l=160u
xmm3u4 iout gm3 sm3u4 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u4 vcc sm3u4 gnd rppd w=0.5u l=160u
xmm3u5 iout gm3 sm3u5 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u5 vcc sm3u5 gnd rppd w=0.5u l=160u
xmm3u6 iout gm3 sm3u6 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u6 vcc sm3u6 gnd rppd w=0.5u l=160u
xmm3u7 iout gm3 sm3u7 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u7 vcc sm3u7 gnd rppd w=0.5u l=160u
xmm3u8 iout gm3 sm3u8 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u8 vcc sm3u8 gnd rppd w=0.5u l=160u
xmm3u9 iout gm3 sm3u9 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u9 vcc sm3u9 gnd rppd w=0.5u l=160u
xmm3u10 iout gm3 sm3u10 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u10 vcc sm3u10 gnd rppd w=0.5u l=160u
xmm3u11 iout gm3 sm3u11 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u11 vcc sm3u11 gnd rppd w=0.5u l=160u
xmm3u12 iout gm3 sm3u12 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u12 vcc sm3u12 gnd rppd w=0.5u l=160u
xmm3u13 iout gm3 sm3u13 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u13 vcc sm3u13 gnd rppd w=0.5u l=160u
xmm3u14 iout gm3 sm3u14 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u14 vcc sm3u14 gnd rppd w=0.5u l=160u
xmm3u15 iout gm3 sm3u15 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u15 vcc sm3u15 gnd rppd w=0.5u l=160u
xmm3u16 iout gm3 sm3u16 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm3u16 vcc sm3u16 gnd rppd w=0.5u l=160u
* m4, 16 units
xmm4u1 iout gm4 sm4u1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdh1
xrm4u1 vcc sm4u1 gnd rppd w=0.5u l=160u   ; same as xrdl1
xmm4u2 iout gm4 sm4u2 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u2 vcc sm4u2 gnd rppd w=0.5u l=160u
xmm4u3 iout gm4 sm4u3 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u3 vcc sm4u3 gnd rppd w=0.5u l=160u
xmm4u4 iout gm4 sm4u4 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u4 vcc sm4u4 gnd rppd w=0.5u l=160u
xmm4u5 iout gm4 sm4u5 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u5 vcc sm4u5 gnd rppd w=0.5u l=160u
xmm4u6 iout gm4 sm4u6 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u6 vcc sm4u6 gnd rppd w=0.5u l=160u
xmm4u7 iout gm4 sm4u7 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u7 vcc sm4u7 gnd rppd w=0.5u l=160u
xmm4u8 iout gm4 sm4u8 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u8 vcc sm4u8 gnd rppd w=0.5u l=160u
xmm4u9 iout gm4 sm4u9 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u9 vcc sm4u9 gnd rppd w=0.5u l=160u
xmm4u10 iout gm4 sm4u10 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u10 vcc sm4u10 gnd rppd w=0.5u l=160u
xmm4u11 iout gm4 sm4u11 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u11 vcc sm4u11 gnd rppd w=0.5u l=160u
xmm4u12 iout gm4 sm4u12 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u12 vcc sm4u12 gnd rppd w=0.5u l=160u
xmm4u13 iout gm4 sm4u13 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u13 vcc sm4u13 gnd rppd w=0.5u l=160u
xmm4u14 iout gm4 sm4u14 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u14 vcc sm4u14 gnd rppd w=0.5u l=160u
xmm4u15 iout gm4 sm4u15 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u15 vcc sm4u15 gnd rppd w=0.5u l=160u
xmm4u16 iout gm4 sm4u16 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm4u16 vcc sm4u16 gnd rppd w=0.5u l=160u
* m5, 16 units
xmm5u1 iout gm5 sm5u1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdh1
xrm5u1 vcc sm5u1 gnd rppd w=0.5u l=160u   ; same as xrdl1
xmm5u2 iout gm5 sm5u2 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u2 vcc sm5u2 gnd rppd w=0.5u l=160u
xmm5u3 iout gm5 sm5u3 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u3 vcc sm5u3 gnd rppd w=0.5u l=160u
xmm5u4 iout gm5 sm5u4 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u4 vcc sm5u4 gnd rppd w=0.5u l=160u
xmm5u5 iout gm5 sm5u5 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u5 vcc sm5u5 gnd rppd w=0.5u l=160u
xmm5u6 iout gm5 sm5u6 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u6 vcc sm5u6 gnd rppd w=0.5u l=160u
xmm5u7 iout gm5 sm5u7 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u7 vcc sm5u7 gnd rppd w=0.5u l=160u
xmm5u8 iout gm5 sm5u8 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u8 vcc sm5u8 gnd rppd w=0.5u l=160u
xmm5u9 iout gm5 sm5u9 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u9 vcc sm5u9 gnd rppd w=0.5u l=160u
xmm5u10 iout gm5 sm5u10 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u10 vcc sm5u10 gnd rppd w=0.5u l=160u
xmm5u11 iout gm5 sm5u11 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u11 vcc sm5u11 gnd rppd w=0.5u l=160u
xmm5u12 iout gm5 sm5u12 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u12 vcc sm5u12 gnd rppd w=0.5u l=160u
xmm5u13 iout gm5 sm5u13 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u13 vcc sm5u13 gnd rppd w=0.5u l=160u
xmm5u14 iout gm5 sm5u14 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u14 vcc sm5u14 gnd rppd w=0.5u l=160u
xmm5u15 iout gm5 sm5u15 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u15 vcc sm5u15 gnd rppd w=0.5u l=160u
xmm5u16 iout gm5 sm5u16 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm5u16 vcc sm5u16 gnd rppd w=0.5u l=160u
* m6, 16 units
xmm6u1 iout gm6 sm6u1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdh1
xrm6u1 vcc sm6u1 gnd rppd w=0.5u l=160u   ; same as xrdl1
xmm6u2 iout gm6 sm6u2 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u2 vcc sm6u2 gnd rppd w=0.5u l=160u
xmm6u3 iout gm6 sm6u3 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u3 vcc sm6u3 gnd rppd w=0.5u l=160u
xmm6u4 iout gm6 sm6u4 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u4 vcc sm6u4 gnd rppd w=0.5u l=160u
xmm6u5 iout gm6 sm6u5 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u5 vcc sm6u5 gnd rppd w=0.5u l=160u
xmm6u6 iout gm6 sm6u6 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u6 vcc sm6u6 gnd rppd w=0.5u l=160u
xmm6u7 iout gm6 sm6u7 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u7 vcc sm6u7 gnd rppd w=0.5u l=160u
xmm6u8 iout gm6 sm6u8 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u8 vcc sm6u8 gnd rppd w=0.5u l=160u
xmm6u9 iout gm6 sm6u9 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u9 vcc sm6u9 gnd rppd w=0.5u l=160u
xmm6u10 iout gm6 sm6u10 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u10 vcc sm6u10 gnd rppd w=0.5u l=160u
xmm6u11 iout gm6 sm6u11 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u11 vcc sm6u11 gnd rppd w=0.5u l=160u
xmm6u12 iout gm6 sm6u12 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u12 vcc sm6u12 gnd rppd w=0.5u l=160u
xmm6u13 iout gm6 sm6u13 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u13 vcc sm6u13 gnd rppd w=0.5u l=160u
xmm6u14 iout gm6 sm6u14 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u14 vcc sm6u14 gnd rppd w=0.5u l=160u
xmm6u15 iout gm6 sm6u15 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u15 vcc sm6u15 gnd rppd w=0.5u l=160u
xmm6u16 iout gm6 sm6u16 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrm6u16 vcc sm6u16 gnd rppd w=0.5u l=160u
* l3, 8 units
xml3u1 iout gl3 sl3u1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdh1
xrl3u1 vcc sl3u1 gnd rppd w=0.5u l=160u   ; same as xrdl1
xml3u2 iout gl3 sl3u2 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrl3u2 vcc sl3u2 gnd rppd w=0.5u l=160u
xml3u3 iout gl3 sl3u3 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrl3u3 vcc sl3u3 gnd rppd w=0.5u l=160u
xml3u4 iout gl3 sl3u4 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrl3u4 vcc sl3u4 gnd rppd w=0.5u l=160u
xml3u5 iout gl3 sl3u5 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrl3u5 vcc sl3u5 gnd rppd w=0.5u l=160u
xml3u6 iout gl3 sl3u6 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrl3u6 vcc sl3u6 gnd rppd w=0.5u l=160u
xml3u7 iout gl3 sl3u7 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrl3u7 vcc sl3u7 gnd rppd w=0.5u l=160u
xml3u8 iout gl3 sl3u8 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrl3u8 vcc sl3u8 gnd rppd w=0.5u l=160u
* l2, 4 units
xml2u1 iout gl2 sl2u1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdh1
xrl2u1 vcc sl2u1 gnd rppd w=0.5u l=160u   ; same as xrdl1
xml2u2 iout gl2 sl2u2 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrl2u2 vcc sl2u2 gnd rppd w=0.5u l=160u
xml2u3 iout gl2 sl2u3 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrl2u3 vcc sl2u3 gnd rppd w=0.5u l=160u
xml2u4 iout gl2 sl2u4 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrl2u4 vcc sl2u4 gnd rppd w=0.5u l=160u
* l1, 2 units
xml1u1 iout gl1 sl1u1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdh1
xrl1u1 vcc sl1u1 gnd rppd w=0.5u l=160u   ; same as xrdl1
xml1u2 iout gl1 sl1u2 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrl1u2 vcc sl1u2 gnd rppd w=0.5u l=160u
* l0, 1 unit
xml0u1 iout gl0 sl0u1 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdh1
xrl0u1 vcc sl0u1 gnd rppd w=0.5u l=160u   ; same as xrdl1

* GATE SWITCHES
* The unit gates are switched rather than the drains, so an off unit carries nothing and the
* supply stays at ref_lo + ref_hi + iout. Each segment's inverter gives the pass gate its complement.
xmim0p m0b m0 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum size, drives one pass gate
xmim0n m0b m0 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum size
xmpm0 gm0 m0b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; carries gate charge only, never DC
xmum0 gm0 m0 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds an off segment's gates at vcc
xmim1p m1b m1 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmim1n m1b m1 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpm1 gm1 m1b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmum1 gm1 m1 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmim2p m2b m2 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmim2n m2b m2 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpm2 gm2 m2b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmum2 gm2 m2 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmim3p m3b m3 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmim3n m3b m3 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpm3 gm3 m3b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmum3 gm3 m3 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmim4p m4b m4 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmim4n m4b m4 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpm4 gm4 m4b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmum4 gm4 m4 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmim5p m5b m5 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmim5n m5b m5 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpm5 gm5 m5b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmum5 gm5 m5 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmim6p m6b m6 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmim6n m6b m6 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpm6 gm6 m6b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmum6 gm6 m6 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmil3p l3b l3 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmil3n l3b l3 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpl3 gl3 l3b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmul3 gl3 l3 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmil2p l2b l2 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmil2n l2b l2 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpl2 gl2 l2b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmul2 gl2 l2 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmil1p l1b l1 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmil1n l1b l1 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpl1 gl1 l1b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmul1 gl1 l1 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmil0p l0b l0 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmil0n l0b l0 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpl0 gl0 l0b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmul0 gl0 l0 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0

* POWER-DOWN
* Both reference pins are pulled to vcc, which turns off every unit and holds every gate.
xmpdl ref_lo pdn vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; overrides the diode bank if vi_conv still sinks
xmpdh ref_hi pdn vcc vcc sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; twice xmpdl for the larger reference

* WIRE LOADS, estimated
cwl ref_lo gnd 50f
cwh ref_hi gnd 200f
cwo iout gnd 100f
cwgm0 gm0 gnd 42f
cwgm1 gm1 gnd 42f
cwgm2 gm2 gnd 42f
cwgm3 gm3 gnd 42f
cwgm4 gm4 gnd 42f
cwgm5 gm5 gnd 42f
cwgm6 gm6 gnd 42f
cwgl3 gl3 gnd 26f
cwgl2 gl2 gnd 18f
cwgl1 gl1 gnd 14f
cwgl0 gl0 gnd 12f
.ends dac7
