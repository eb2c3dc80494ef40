cm_rlc.sp  parallel RLC on each input, kicked and driven in common mode, for measure.cm
* Each input sees 25 ohm in series with 3 kohm || 10 nH || 253.3 fF, which
* resonates at 10^9.5 Hz. The low-gain pass turns the 3 kohm negative, so its
* ring grows and the least real part is 25 - 3000 ohm.
vdd   vdd 0 1.2
vhg   hg 0 1.2

* floating source
rs    inp inn 100

* kick
vkick kick 0 pulse(0 0.5 5n 50p 50p 1 2)
ckp   kick inp 20f
ckn   kick inn 20f

* common-mode drive
iacp  0 ap dc 0 ac 1
iacn  0 an dc 0 ac 1
vap   ap inp 0
van   an inn 0

* networks
rsp   inp tp 25
rpp   tp 0 3k
lpp   tp 0 10n
cpp   tp 0 253.30296f
rsn   inn tn 25
rpn   tn 0 3k
lpn   tn 0 10n
cpn   tn 0 253.30296f

* outputs follow the inputs at half
eop   outp 0 inp 0 0.5
eon   outn 0 inn 0 0.5

.control
set num_threads=1
tran 2p 12n 0 2p
write kick.raw v(kick) v(inp) v(inn) v(outp) v(outn) v(hg) v(vdd)
alter ckp 1e-21
alter ckn 1e-21
ac dec 200 0.1G 10G
let iinp = i(vap)
let iinn = i(van)
write zin.raw v(inp) v(inn) iinp iinn

set appendwrite
alter vhg dc=0
alter rpp -3k
alter rpn -3k
alter ckp 20f
alter ckn 20f
tran 2p 12n 0 2p
write kick.raw v(kick) v(inp) v(inn) v(outp) v(outn) v(hg) v(vdd)
alter ckp 1e-21
alter ckn 1e-21
ac dec 200 0.1G 10G
let iinp = i(vap)
let iinn = i(van)
write zin.raw v(inp) v(inn) iinp iinn
.endc
.end
