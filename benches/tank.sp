Thorn-wren drawn tank, resistance of the two ranges
*-------------------------------------------------------------------------------
* tank.sp  parallel resistance and gain step of the tank at 2.45 GHz
*-------------------------------------------------------------------------------
* Ld stands beside the tank as in tw_lna, so the ratio reads as the step that
* the tank sets. The core's output and the mixer load are left out.
.include cells/tw_tank.sp
.include cells/tw_ind.sp

* supply and switch gate, bank switch off
Vdd   vdd 0 {vdd}
Vswb  swb 0 {vdd}

Xtank  outp outn swb vdd 0  tw_tank
XLd_p  vdd outp  tw_ind l=13.6n
XLd_n  vdd outn  tw_ind l=13.6n

* 1 A differential test current, so the voltage reads as impedance
Itest  outn outp dc 0 ac 1

.control
let rhg = -1
let rlg = -1

ac lin 21 2.35G 2.55G
let rp = 1 / real(1 / (v(outp) - v(outn)))
meas ac rhg find rp at=2.45e9

alter vswb dc=0
ac lin 21 2.35G 2.55G
let rp = 1 / real(1 / (v(outp) - v(outn)))
meas ac rlg find rp at=2.45e9

* a failed measure keeps the value set above, so no figure is printed
if rhg > 0 and rlg > 0
  let step_db = 20 * log10(rhg / rlg)
  echo "rhg_ohm = $&rhg"
  echo "rlg_ohm = $&rlg"
  echo "step_db = $&step_db"
else
  echo "tank.sp: a measure failed"
end
.endc
.end
