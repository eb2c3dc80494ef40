Thorn-wren mode block, switch-gate edge into the bank switch
*-------------------------------------------------------------------------------
* mode.sp  swb edge, 10 to 90 %, into 75 fF after hg steps with en high
*-------------------------------------------------------------------------------
.include cells/tw_mode.sp

.param cswitch = 75f

* supply, enable held high
Vdd   vdd 0 {vdd}
Ven   en  0 {vdd}

* hg stepped up at 1 ns and down at 3 ns, 50 ps edges
Vhg   hg  0 pulse(0 {vdd} 1n 50p 50p 2n 10n)

Xdut  hg en swb pd vdd 0  tw_mode
Cswb  swb 0 {cswitch}

.options method=gear reltol=1e-4
.control
save v(vdd) v(hg) v(swb)
tran 1p 5n
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* A failed measure keeps the sentinel, and the run then stops with an error.
let rise_s = -1
let fall_s = -1
meas tran rise_s trig v(swb) val=$&low rise=1 targ v(swb) val=$&high rise=1
meas tran fall_s trig v(swb) val=$&high fall=1 targ v(swb) val=$&low fall=1
if rise_s < 0 or fall_s < 0
  echo "error: swb edge not measured"
  quit 1
end

let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
echo "swb_edge_ps = $&rise_ps"
echo "swb_edge_ps = $&fall_ps"
.endc
.end
