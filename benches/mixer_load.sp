*-------------------------------------------------------------------------------
* mixer_load.sp  next stage's mixer input, 150 fF a side
*-------------------------------------------------------------------------------

.subckt mixer_load outp outn vss
Cload_p outp vss 150f
Cload_n outn vss 150f
.ends mixer_load
