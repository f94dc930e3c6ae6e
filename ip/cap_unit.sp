* anti-parallel integrating capacitor unit
.subckt cap_unit p n
xc1 p n cap_cmim w=12.9u l=12.9u               ; 0.25 pF each half, 0.5 pF a unit
xc2 n p cap_cmim w=12.9u l=12.9u               ; plates swapped so both sides carry one bottom plate
.ends cap_unit
