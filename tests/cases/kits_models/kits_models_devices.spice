* two devices, of which the tests name the first
.subckt kits_nfet d g s b w=1 l=0.15
* body of the named device
m0 d g s b kits_nfet_model w={w} l={l}
.model kits_nfet_model nmos level=1 vto=case_vth
.ends kits_nfet

.subckt kits_pfet d g s b w=1 l=0.15
m0 d g s b kits_pfet_model w={w} l={l}
.model kits_pfet_model pmos level=1 vto=-0.5
.ends kits_pfet
