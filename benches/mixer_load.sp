*-------------------------------------------------------------------------------
* mixer_load.sp  next stage's mixer input, 150 fF a side
*-------------------------------------------------------------------------------
* The load is an estimate of the next block, so benches pass it as the deck
* parameter cload and the sign-off also runs it 20 % either side.

.subckt mixer_load outp outn vss c=150f
Cload_p outp vss {c}
Cload_n outn vss {c}
.ends mixer_load
