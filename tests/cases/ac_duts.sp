ac_duts.sp  two transconductor DUTs with parallel RLC tanks for measure.ac
.param gmh=20m gml=6.32455532m rin=200 boost=2 rt=500 lt=2n ct=2.09e-12 skew=0.9

* high-gain DUT
vhp h_inp 0 dc 0 ac 0.5
vhn h_inn 0 dc 0 ac 0.5 180
rhp h_inp 0 {rin}
rhn h_inn 0 {rin}
ehp h_gp 0 h_inp 0 {-boost}
ehn h_gn 0 h_inn 0 {-boost}
ghp 0 h_outp h_inp 0 {gmh}
ghn 0 h_outn h_inn 0 {gmh*skew}
rhtp h_outp 0 {rt}
lhtp h_outp 0 {lt}
chtp h_outp 0 {ct}
rhtn h_outn 0 {rt}
lhtn h_outn 0 {lt}
chtn h_outn 0 {ct}

* low-gain DUT
vlp l_inp 0 dc 0 ac 0.5
vln l_inn 0 dc 0 ac 0.5 180
rlp l_inp 0 {rin}
rln l_inn 0 {rin}
elp l_gp 0 l_inp 0 {-boost}
eln l_gn 0 l_inn 0 {-boost}
glp 0 l_outp l_inp 0 {gml}
gln 0 l_outn l_inn 0 {gml*skew}
rltp l_outp 0 {rt}
lltp l_outp 0 {lt}
cltp l_outp 0 {ct}
rltn l_outn 0 {rt}
lltn l_outn 0 {lt}
cltn l_outn 0 {ct}

.control
set num_threads=1
ac lin 181 2e9 2.9e9
let h_iinp = -i(vhp)
let h_iinn = -i(vhn)
let l_iinp = -i(vlp)
let l_iinn = -i(vln)
write ac.raw h_inp h_inn h_outp h_outn h_iinp h_iinn h_gp h_gn l_inp l_inn l_outp l_outn l_iinp l_iinn l_gp l_gn
.endc
.end
