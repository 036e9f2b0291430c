* a second definition of the named device
.subckt kits_nfet d g s b w=1 l=0.15
m0 d g s b kits_nfet_again_model w={w} l={l}
.model kits_nfet_again_model nmos level=1
.ends kits_nfet
