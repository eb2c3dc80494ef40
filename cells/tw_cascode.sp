*-------------------------------------------------------------------------------
* tw_cascode.sp  cascode pair above the input pair
*-------------------------------------------------------------------------------

.subckt tw_cascode dp dn outp outn vcas vss

* cascodes
* 1.5 mA in 120 um is 12.5 uA/um (nmos tt, L 0.13 um): gm/ID 12, Vgs 0.57 V,
* 0.60 V at ss_hot and about 0.66 V at ss -20 C.
* Wide on purpose, because vcas sits near vdd and dp must stay above 0.25 V at
* 1.08 V and ss cold.
XM3 outp vcas dp vss sg13_lv_nmos w=120u l=0.13u ng=60
XM4 outn vcas dn vss sg13_lv_nmos w=120u l=0.13u ng=60

.ends tw_cascode
