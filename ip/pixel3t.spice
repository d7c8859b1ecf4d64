* 3T pixel
.subckt pixel3t vdda rst sel pd col vss

* reset
XMR vdda rst pd vss sg13_hv_nmos w=0.6u l=0.6u     $ minimum hv length, gate reaches the whole vdda

* source follower
XMS vdda pd follow vss sg13_hv_nmos w=2u l=0.6u    $ wide for a 3 uA Vgs near 0.9 V and low 1/f

* row select
XMT follow sel col vss sg13_hv_nmos w=2u l=0.6u    $ small drop at 3 uA, full vdda on the gate

.ends pixel3t
