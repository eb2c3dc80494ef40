*-------------------------------------------------------------------------------
* tw_ind.sp  lumped inductor, Q of 10 at 2.45 GHz
*-------------------------------------------------------------------------------
* Series loss fixed at 2 pi (2.45 GHz) L / 10, so Q is exactly 10 at the band
* centre. The resistor is noisy on purpose: its noise belongs in the noise figure.

.subckt tw_ind p n l=10n
L1 p mid {l}
R1 mid n {2*3.14159265*2.45e9*l/10}
.ends tw_ind
