*-------------------------------------------------------------------------------
* tw_indc.sp  centre-tapped coupled inductor pair, differential Q of 10
*-------------------------------------------------------------------------------
* Each half is l/(1+k), so the differential mode sees l a side and the common
* mode l(1-k)/(1+k). Each half keeps the series loss of a single tw_ind of
* value l, so the differential Q is exactly 10 and the DC drop is a single
* tw_ind's. The coupling lowers the common-mode impedance that the amplifier's
* inputs present, which a lattice balun in front needs to stay balanced.

.subckt tw_indc p n ct l=10n k=0.7

* half on p, dot at p
L1 p  x1 {l/(1+k)}
R1 x1 ct {2*3.14159265*2.45e9*l/10}

* half on n, dot at the centre-tap end, so a differential current adds flux
L2 x2 n  {l/(1+k)}
R2 x2 ct {2*3.14159265*2.45e9*l/10}

K1 L1 L2 {k}

.ends tw_indc
