ac_se_lattice.sp  lossy LC lattice baluns before transconductor DUTs for measure.ac_se
* Arms of 70.7 ohm at 2.45 GHz with a Q of 10 match 50 ohm to the 100 ohm
* differential load. Both outn tanks are detuned and the low-gain lattice
* loads inn harder, so the balance figures are nonzero and differ.
.param lb=4.5935n cb=0.91870p rb=7.0711 rload=50 rload_lg=60
.param gmh=20m gml=6.32455532m rt=500 lt=2n ct=2.09e-12 detune=1.01 skew=1.1 detune_lg=0.995

* high-gain DUT
vhs  h_emf 0 dc 0 ac 1
rhs  h_emf h_src 50
vhrf h_src h_rfin 0
lhb  h_rfin h_lb {lb}
rhb  h_lb h_inp {rb}
chb1 h_rfin h_inn {cb}
chb2 h_inp 0 {cb}
lhb2 h_inn h_lb2 {lb}
rhb2 h_lb2 0 {rb}
rhp  h_inp 0 {rload}
rhn  h_inn 0 {rload}
ghp  0 h_outp h_inp 0 {gmh}
ghn  0 h_outn h_inn 0 {gmh}
rhtp h_outp 0 {rt}
lhtp h_outp 0 {lt}
chtp h_outp 0 {ct}
rhtn h_outn 0 {rt}
lhtn h_outn 0 {lt}
chtn h_outn 0 {ct*detune}

* low-gain DUT
vls  l_emf 0 dc 0 ac 1
rls  l_emf l_src 50
vlrf l_src l_rfin 0
llb  l_rfin l_lb {lb}
rlb  l_lb l_inp {rb}
clb1 l_rfin l_inn {cb}
clb2 l_inp 0 {cb}
llb2 l_inn l_lb2 {lb}
rlb2 l_lb2 0 {rb}
rlp  l_inp 0 {rload}
rln  l_inn 0 {rload_lg}
glp  0 l_outp l_inp 0 {gml}
gln  0 l_outn l_inn 0 {gml*skew}
rltp l_outp 0 {rt}
lltp l_outp 0 {lt}
cltp l_outp 0 {ct}
rltn l_outn 0 {rt}
lltn l_outn 0 {lt}
cltn l_outn 0 {ct*detune_lg}

.control
set num_threads=1
ac lin 3001 1e9 4e9
let h_irfin = i(vhrf)
let l_irfin = i(vlrf)
write ac_se.raw h_rfin h_inp h_inn h_outp h_outn h_irfin l_rfin l_inp l_inn l_outp l_outn l_irfin
.endc
.end
