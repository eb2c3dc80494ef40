Thorn-wren small-signal gain in both ranges
*-------------------------------------------------------------------------------
* ac.sp  gain, flatness, step, imbalance and budget figures
*-------------------------------------------------------------------------------
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

* supply and reference
Vdd   vdd 0 {vdd}
Ireh  vdd h_iref 50u
Irel  vdd l_iref 50u

* high-gain DUT
* Floating 100 ohm source: the EMF sits between two noiseless 50 ohm halves.
Vh_emf h_ep h_en dc 0 ac 1
Rh_sp  h_ep h_sp 50 noisy=0
Rh_sn  h_en h_sn 50 noisy=0
Vh_ip  h_sp h_inp 0
Vh_in  h_sn h_inn 0
Vh_hg  h_hgsrc 0 {vdd}
Rh_hg  h_hgsrc h_hg 1k
Xh     h_inp h_inn h_outp h_outn h_hg h_iref vdd 0 tw_lna
Xh_ld  h_outp h_outn 0 mixer_load

* low-gain DUT
Vl_emf l_ep l_en dc 0 ac 1
Rl_sp  l_ep l_sp 50 noisy=0
Rl_sn  l_en l_sn 50 noisy=0
Vl_ip  l_sp l_inp 0
Vl_in  l_sn l_inn 0
Vl_hg  l_hgsrc 0 0
Rl_hg  l_hgsrc l_hg 1k
Xl     l_inp l_inn l_outp l_outn l_hg l_iref vdd 0 tw_lna
Xl_ld  l_outp l_outn 0 mixer_load

.control
ac lin 301 1G 4G
let h_iinp = i(vh_ip)
let h_iinn = i(vh_in)
let h_gp = v(xh.gp)
let h_gn = v(xh.gn)
let l_iinp = i(vl_ip)
let l_iinn = i(vl_in)
let l_gp = v(xl.gp)
let l_gn = v(xl.gn)
write ac.raw h_inp h_inn h_outp h_outn h_iinp h_iinn h_gp h_gn l_inp l_inn l_outp l_outn l_iinp l_iinn l_gp l_gn
.endc
.end
