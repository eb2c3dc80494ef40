*-------------------------------------------------------------------------------
* tw_core.sp  drawn core: input pair and cascodes
*-------------------------------------------------------------------------------

.subckt tw_core sp sn gp gn outp outn vcas vss
Xpair    sp sn gp gn dp dn vss         tw_inpair
Xcascode dp dn outp outn vcas vss      tw_cascode

* cascode gate decoupling, beside the cascodes
* About 0.58 pF for both, 110 ohm at 2.45 GHz, so the cascode gates hold an AC
* ground on the core itself and not only through the route to tw_casbias.
XCv_p vcas vss cap_cmim w=32u l=6u
XCv_n vcas vss cap_cmim w=32u l=6u
.ends tw_core
