*-------------------------------------------------------------------------------
* tw_core.sp  drawn core: input pair and cascodes
*-------------------------------------------------------------------------------

.subckt tw_core sp sn gp gn outp outn vcas vss
Xpair    sp sn gp gn dp dn vss         tw_inpair
Xcascode dp dn outp outn vcas vss      tw_cascode
.ends tw_core
